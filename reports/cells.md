# Library cells against the kit's (written by `make report-cells`)

Delays from `lib/flopmux__tt_025C_1v80.lib` and the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, at input transition 0.05 ns and output load 0.005 pF (bilinear interpolation).

| cell | sites | area um2 | kit cell | kit area um2 | area ratio | arc | rise ns (kit) | fall ns (kit) |
|---|---|---|---|---|---|---|---|---|
| flopmux__buf_1 | 5 | 6.256 | sky130_fd_sc_hd__buf_1 | 3.754 | 1.67 | A->X | 0.1054 (0.1000) | 0.1136 (0.1002) |
| flopmux__buf_2 | 6 | 7.507 | sky130_fd_sc_hd__buf_2 | 5.005 | 1.50 | A->X | 0.0926 (0.1013) | 0.1191 (0.1230) |
| flopmux__buf_4 | 8 | 10.010 | sky130_fd_sc_hd__buf_4 | 7.507 | 1.33 | A->X | 0.0965 (0.0991) | 0.1404 (0.1316) |
| flopmux__cfglat_1 | 10 | 12.512 | sky130_fd_sc_hd__dlxtp_1 | 15.014 | 0.83 | D->Q | 0.2087 (0.3371) | 0.2679 (0.2346) |
| | | | | | | WE->Q | 0.2078 (0.3197) | 0.2956 (0.2777) |
| flopmux__inv_1 | 3 | 3.754 | sky130_fd_sc_hd__inv_1 | 3.754 | 1.00 | A->Y | 0.0767 (0.0634) | 0.0431 (0.0448) |
| flopmux__inv_2 | 4 | 5.005 | sky130_fd_sc_hd__inv_2 | 3.754 | 1.33 | A->Y | 0.0545 (0.0499) | 0.0319 (0.0327) |
| flopmux__inv_4 | 6 | 7.507 | sky130_fd_sc_hd__inv_4 | 6.256 | 1.20 | A->Y | 0.0451 (0.0457) | 0.0260 (0.0273) |
| flopmux__rbtri_1 | 7 | 8.758 | sky130_fd_sc_hd__ebufn_1 | 10.010 | 0.87 | A->Z | 0.2200 (0.1398) | 0.1359 (0.1253) |
| | | | | | | EN->Z | 0.2067 (0.1133) | 0.0701 (0.1027) |
| | | | | | | EN->Z | 0.0140 (0.1133) | 0.0947 (0.1027) |
| flopmux__tgff_1 | 16 | 20.019 | sky130_fd_sc_hd__dfxtp_1 | 20.019 | 1.00 | CLK->Q | 0.3558 (0.3162) | 0.4364 (0.3024) |
| flopmux__tie_1 | 6 | 7.507 | sky130_fd_sc_hd__conb_1 | 3.754 | 2.00 | - | - | - |

## Input pin capacitance against the kit's equivalent pin

| cell | pin | C pF | kit pin | kit C pF | ratio |
|---|---|---|---|---|---|
| flopmux__buf_1 | A | 0.00172 | A | 0.00210 | 0.82 |
| flopmux__buf_2 | A | 0.00202 | A | 0.00173 | 1.17 |
| flopmux__buf_4 | A | 0.00244 | A | 0.00240 | 1.02 |
| flopmux__cfglat_1 | D | 0.00131 | D | 0.00177 | 0.74 |
| flopmux__cfglat_1 | WE | 0.00500 | GATE | 0.00175 | 2.86 |
| flopmux__inv_1 | A | 0.00241 | A | 0.00230 | 1.05 |
| flopmux__inv_2 | A | 0.00469 | A | 0.00446 | 1.05 |
| flopmux__inv_4 | A | 0.00926 | A | 0.00900 | 1.03 |
| flopmux__rbtri_1 | A | 0.00191 | A | 0.00181 | 1.06 |
| flopmux__rbtri_1 | EN | 0.00279 | TE_B | 0.00313 | 0.89 |
| flopmux__tgff_1 | D | 0.00165 | D | 0.00168 | 0.98 |
| flopmux__tgff_1 | CLK | 0.00168 | CLK | 0.00179 | 0.93 |
