# Library cells against the kit's (written by `make report-cells`)

Delays from `lib/flopmux__tt_025C_1v80.lib` and the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, at input transition 0.05 ns and output load 0.005 pF (bilinear interpolation).

| cell | sites | area um2 | kit cell | kit area um2 | area ratio | arc | rise ns (kit) | fall ns (kit) |
|---|---|---|---|---|---|---|---|---|
| flopmux__buf_1 | 5 | 6.256 | sky130_fd_sc_hd__buf_1 | 3.754 | 1.67 | A->X | 0.1054 (0.1000) | 0.1136 (0.1002) |
| flopmux__buf_2 | 6 | 7.507 | sky130_fd_sc_hd__buf_2 | 5.005 | 1.50 | A->X | 0.0926 (0.1013) | 0.1191 (0.1230) |
| flopmux__buf_4 | 8 | 10.010 | sky130_fd_sc_hd__buf_4 | 7.507 | 1.33 | A->X | 0.0965 (0.0991) | 0.1404 (0.1316) |
| flopmux__inv_1 | 3 | 3.754 | sky130_fd_sc_hd__inv_1 | 3.754 | 1.00 | A->Y | 0.0767 (0.0634) | 0.0431 (0.0448) |
| flopmux__inv_2 | 4 | 5.005 | sky130_fd_sc_hd__inv_2 | 3.754 | 1.33 | A->Y | 0.0545 (0.0499) | 0.0319 (0.0327) |
| flopmux__inv_4 | 6 | 7.507 | sky130_fd_sc_hd__inv_4 | 6.256 | 1.20 | A->Y | 0.0451 (0.0457) | 0.0260 (0.0273) |
| flopmux__tie_1 | 6 | 7.507 | sky130_fd_sc_hd__conb_1 | 3.754 | 2.00 | - | - | - |
