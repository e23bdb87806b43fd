# flopmux__muxoh4_1

One-hot 4:1 switch-box mux, X = A[k] while S[k] is the only select high (static CMOS AOI22/NAND tree; no select high -> X = 0, several high -> OR of their inputs)

## Function

- `X = (A0&S0)|(A1&S1)|(A2&S2)|(A3&S3)` (cell.yaml)
- `X = ((A0&S0)|(A1&S1)|(A2&S2)|(A3&S3))` (Liberty tt_025C_1v80)

## Pins

| pin | direction | C tt_025C_1v80 (pF) | C ss_100C_1v60 (pF) | C ff_n40C_1v95 (pF) |
|---|---|---|---|---|
| A0 | input | 0.001770 | 0.001731 | 0.001797 |
| A1 | input | 0.001882 | 0.001839 | 0.001919 |
| A2 | input | 0.001769 | 0.001734 | 0.001806 |
| A3 | input | 0.001882 | 0.001839 | 0.001918 |
| S0 | input | 0.001725 | 0.001682 | 0.001763 |
| S1 | input | 0.001856 | 0.001812 | 0.001888 |
| S2 | input | 0.001724 | 0.001678 | 0.001757 |
| S3 | input | 0.001860 | 0.001817 | 0.001892 |
| X | output | - | - | - |
| VPWR, VGND | power, ground (met1 rails) | | | |
| VPB, VNB | nwell, pwell | | | |

## Area

- 20 sites x 1 row (unithd 0.46 x 2.72 um): 9.200 x 2.720 um = 25.0240 um2 (GDS prBoundary)
- Liberty area: tt_025C_1v80 25.0240 um2, ss_100C_1v60 25.0240 um2, ff_n40C_1v95 25.0240 um2

## Timing

Tables read at input transition 0.05 ns and output load 0.005 pF (bilinear interpolation; `*` = point outside the table index, nearest index used). Times in ns.

| corner | arc | type | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | A0 -> X | combinational positive_unate | 0.1931 | 0.2518 | 0.0984 | 0.0719 |
| tt_025C_1v80 | A1 -> X | combinational positive_unate | 0.1718 | 0.2174 | 0.0961 | 0.0719 |
| tt_025C_1v80 | A2 -> X | combinational positive_unate | 0.2064 | 0.2534 | 0.1090 | 0.0648 |
| tt_025C_1v80 | A3 -> X | combinational positive_unate | 0.1846 | 0.2190 | 0.1069 | 0.0648 |
| tt_025C_1v80 | S0 -> X | combinational positive_unate | 0.1972 | 0.2725 | 0.0984 | 0.0731 |
| tt_025C_1v80 | S1 -> X | combinational positive_unate | 0.1763 | 0.2387 | 0.0961 | 0.0731 |
| tt_025C_1v80 | S2 -> X | combinational positive_unate | 0.2106 | 0.2741 | 0.1090 | 0.0655 |
| tt_025C_1v80 | S3 -> X | combinational positive_unate | 0.1891 | 0.2402 | 0.1069 | 0.0655 |
| ss_100C_1v60 | A0 -> X | combinational positive_unate | 0.3185 | 0.3861 | 0.1457 | 0.1150 |
| ss_100C_1v60 | A1 -> X | combinational positive_unate | 0.2783 | 0.3350 | 0.1416 | 0.1150 |
| ss_100C_1v60 | A2 -> X | combinational positive_unate | 0.3389 | 0.3885 | 0.1589 | 0.1054 |
| ss_100C_1v60 | A3 -> X | combinational positive_unate | 0.2977 | 0.3374 | 0.1551 | 0.1054 |
| ss_100C_1v60 | S0 -> X | combinational positive_unate | 0.3288 | 0.4159 | 0.1457 | 0.1164 |
| ss_100C_1v60 | S1 -> X | combinational positive_unate | 0.2894 | 0.3657 | 0.1416 | 0.1164 |
| ss_100C_1v60 | S2 -> X | combinational positive_unate | 0.3491 | 0.4182 | 0.1589 | 0.1062 |
| ss_100C_1v60 | S3 -> X | combinational positive_unate | 0.3087 | 0.3681 | 0.1552 | 0.1062 |
| ff_n40C_1v95 | A0 -> X | combinational positive_unate | 0.1375 | 0.1820 | 0.0784 | 0.0505 |
| ff_n40C_1v95 | A1 -> X | combinational positive_unate | 0.1237 | 0.1555 | 0.0770 | 0.0505 |
| ff_n40C_1v95 | A2 -> X | combinational positive_unate | 0.1480 | 0.1845 | 0.0879 | 0.0450 |
| ff_n40C_1v95 | A3 -> X | combinational positive_unate | 0.1337 | 0.1580 | 0.0866 | 0.0450 |
| ff_n40C_1v95 | S0 -> X | combinational positive_unate | 0.1392 | 0.1975 | 0.0785 | 0.0518 |
| ff_n40C_1v95 | S1 -> X | combinational positive_unate | 0.1255 | 0.1713 | 0.0770 | 0.0518 |
| ff_n40C_1v95 | S2 -> X | combinational positive_unate | 0.1496 | 0.2000 | 0.0879 | 0.0459 |
| ff_n40C_1v95 | S3 -> X | combinational positive_unate | 0.1354 | 0.1737 | 0.0866 | 0.0459 |

## Power

Leakage in nW; internal energy per output transition in pJ (capacitive_load_unit x voltage_unit^2) at the same table point.

| corner | leakage (average) | leakage by state | internal energy rise / fall |
|---|---|---|---|
| tt_025C_1v80 | 0.004618 | !A0&!A1&!A2&!A3&!S0&!S1&!S2&!S3: 0.00529382, !A0&!A1&!A2&!A3&!S0&!S1&!S2&S3: 0.005343, !A0&!A1&!A2&!A3&!S0&!S1&S2&!S3: 0.005343, !A0&!A1&!A2&!A3&!S0&S1&!S2&!S3: 0.005343, !A0&!A1&!A2&!A3&S0&!S1&!S2&!S3: 0.00534285, !A0&!A1&!A2&A3&!S0&!S1&!S2&S3: 0.00540691, !A0&!A1&A2&!A3&!S0&!S1&S2&!S3: 0.000441445, !A0&A1&!A2&!A3&!S0&S1&!S2&!S3: 0.00545335, !A0&A1&A2&A3&S0&!S1&!S2&!S3: 0.00545586, A0&!A1&!A2&!A3&S0&!S1&!S2&!S3: 0.000489383, A0&!A1&A2&A3&!S0&S1&!S2&!S3: 0.00545569, A0&A1&!A2&A3&!S0&!S1&S2&!S3: 0.00545571, A0&A1&A2&!A3&!S0&!S1&!S2&S3: 0.00545581, A0&A1&A2&A3&!S0&!S1&!S2&!S3: 0.00544382, A0&A1&A2&A3&!S0&!S1&!S2&S3: 0.0054819, A0&A1&A2&A3&!S0&!S1&S2&!S3: 0.00317242, A0&A1&A2&A3&!S0&S1&!S2&!S3: 0.00552883, A0&A1&A2&A3&S0&!S1&!S2&!S3: 0.00322007 | X(A0): 0.02079 / 0.01066; X(A1): 0.01645 / 0.00884; X(A2): 0.02201 / 0.01243; X(A3): 0.01760 / 0.01057; X(S0): 0.02080 / 0.01266; X(S1): 0.01647 / 0.01085; X(S2): 0.02202 / 0.01444; X(S3): 0.01760 / 0.01264 |
| ss_100C_1v60 | 0.016026 | !A0&!A1&!A2&!A3&!S0&!S1&!S2&!S3: 0.00916783, !A0&!A1&!A2&!A3&!S0&!S1&!S2&S3: 0.00918069, !A0&!A1&!A2&!A3&!S0&!S1&S2&!S3: 0.00918081, !A0&!A1&!A2&!A3&!S0&S1&!S2&!S3: 0.00918075, !A0&!A1&!A2&!A3&S0&!S1&!S2&!S3: 0.00918075, !A0&!A1&!A2&A3&!S0&!S1&!S2&S3: 0.0156732, !A0&!A1&A2&!A3&!S0&!S1&S2&!S3: 0.0219273, !A0&A1&!A2&!A3&!S0&S1&!S2&!S3: 0.0140565, !A0&A1&A2&A3&S0&!S1&!S2&!S3: 0.0156529, A0&!A1&!A2&!A3&S0&!S1&!S2&!S3: 0.0203111, A0&!A1&A2&A3&!S0&S1&!S2&!S3: 0.0156531, A0&A1&!A2&A3&!S0&!S1&S2&!S3: 0.0156532, A0&A1&A2&!A3&!S0&!S1&!S2&S3: 0.015653, A0&A1&A2&A3&!S0&!S1&!S2&!S3: 0.0177977, A0&A1&A2&A3&!S0&!S1&!S2&S3: 0.019988, A0&A1&A2&A3&!S0&!S1&S2&!S3: 0.0267306, A0&A1&A2&A3&!S0&S1&!S2&!S3: 0.0183713, A0&A1&A2&A3&S0&!S1&!S2&!S3: 0.025114 | X(A0): 0.01711 / 0.00865; X(A1): 0.01337 / 0.00728; X(A2): 0.01830 / 0.00998; X(A3): 0.01449 / 0.00858; X(S0): 0.01710 / 0.01021; X(S1): 0.01338 / 0.00886; X(S2): 0.01822 / 0.01156; X(S3): 0.01453 / 0.01023 |
| ff_n40C_1v95 | 0.014055 | !A0&!A1&!A2&!A3&!S0&!S1&!S2&!S3: 0.0169521, !A0&!A1&!A2&!A3&!S0&!S1&!S2&S3: 0.0169544, !A0&!A1&!A2&!A3&!S0&!S1&S2&!S3: 0.0169544, !A0&!A1&!A2&!A3&!S0&S1&!S2&!S3: 0.0169544, !A0&!A1&!A2&!A3&S0&!S1&!S2&!S3: 0.0169544, !A0&!A1&!A2&A3&!S0&!S1&!S2&S3: 0.0162531, !A0&!A1&A2&!A3&!S0&!S1&S2&!S3: 0.000474202, !A0&A1&!A2&!A3&!S0&S1&!S2&!S3: 0.0162542, !A0&A1&A2&A3&S0&!S1&!S2&!S3: 0.0169613, A0&!A1&!A2&!A3&S0&!S1&!S2&!S3: 0.000475557, A0&!A1&A2&A3&!S0&S1&!S2&!S3: 0.0169614, A0&A1&!A2&A3&!S0&!S1&S2&!S3: 0.0169614, A0&A1&A2&!A3&!S0&!S1&!S2&S3: 0.0169612, A0&A1&A2&A3&!S0&!S1&!S2&!S3: 0.0169613, A0&A1&A2&A3&!S0&!S1&!S2&S3: 0.0162569, A0&A1&A2&A3&!S0&!S1&S2&!S3: 0.00871637, A0&A1&A2&A3&!S0&S1&!S2&!S3: 0.0162588, A0&A1&A2&A3&S0&!S1&!S2&!S3: 0.00871773 | X(A0): 0.02349 / 0.01215; X(A1): 0.01872 / 0.00987; X(A2): 0.02466 / 0.01430; X(A3): 0.01978 / 0.01203; X(S0): 0.02354 / 0.01447; X(S1): 0.01869 / 0.01222; X(S2): 0.02470 / 0.01662; X(S3): 0.01981 / 0.01437 |

## Layout

![flopmux__muxoh4_1 layout](flopmux__muxoh4_1.png)

Layers: nwell light green, diff green, poly red, licon dark brown, li1 blue (pin shapes darker), mcon black, met1 purple, prBoundary black outline.

Sources: `flopmux__tt_025C_1v80.lib`, `flopmux__ss_100C_1v60.lib`, `flopmux__ff_n40C_1v95.lib`, `flopmux__muxoh4_1.gds`.
