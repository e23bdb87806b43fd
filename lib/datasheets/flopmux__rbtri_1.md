# flopmux__rbtri_1

Readback tri-state driver (Z = A while EN is high, high impedance otherwise)

## Function

- `Z = A` (cell.yaml)
- `Z = (A)` (Liberty tt_025C_1v80)

## Pins

| pin | direction | C tt_025C_1v80 (pF) | C ss_100C_1v60 (pF) | C ff_n40C_1v95 (pF) |
|---|---|---|---|---|
| A | input | 0.001907 | 0.001862 | 0.001928 |
| EN | input | 0.002787 | 0.002708 | 0.002835 |
| Z | output | - | - | - |
| VPWR, VGND | power, ground (met1 rails) | | | |
| VPB, VNB | nwell, pwell | | | |

## Area

- 7 sites x 1 row (unithd 0.46 x 2.72 um): 3.220 x 2.720 um = 8.7584 um2 (GDS prBoundary)
- Liberty area: tt_025C_1v80 8.7584 um2, ss_100C_1v60 8.7584 um2, ff_n40C_1v95 8.7584 um2

## Timing

Tables read at input transition 0.05 ns and output load 0.005 pF (bilinear interpolation; `*` = point outside the table index, nearest index used). Times in ns.

| corner | arc | type | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | A -> Z | combinational positive_unate | 0.2200 | 0.1359 | 0.2138 | 0.0662 |
| tt_025C_1v80 | EN -> Z | three_state_enable positive_unate | 0.2067 | 0.0701 | 0.2139 | 0.0644 |
| tt_025C_1v80 | EN -> Z | three_state_disable negative_unate | 0.0140 | 0.0947 | 0.0000 | 0.0000 |
| ss_100C_1v60 | A -> Z | combinational positive_unate | 0.3343 | 0.2076 | 0.3181 | 0.1107 |
| ss_100C_1v60 | EN -> Z | three_state_enable positive_unate | 0.3120 | 0.1128 | 0.3181 | 0.1090 |
| ss_100C_1v60 | EN -> Z | three_state_disable negative_unate | 0.0200 | 0.1329 | 0.0000 | 0.0000 |
| ff_n40C_1v95 | A -> Z | combinational positive_unate | 0.1581 | 0.0990 | 0.1585 | 0.0452 |
| ff_n40C_1v95 | EN -> Z | three_state_enable positive_unate | 0.1478 | 0.0487 | 0.1587 | 0.0442 |
| ff_n40C_1v95 | EN -> Z | three_state_disable negative_unate | 0.0102 | 0.0728 | 0.0000 | 0.0000 |

## Power

Leakage in nW; internal energy per output transition in pJ (capacitive_load_unit x voltage_unit^2) at the same table point.

| corner | leakage (average) | leakage by state | internal energy rise / fall |
|---|---|---|---|
| tt_025C_1v80 | 0.003341 | !A&!EN: 0.000188424, !A&EN: 0.00520886, A&!EN: 0.00269832, A&EN: 0.00526642 | Z(A): 0.01348 / 0.00335; Z(EN, !A): 0.00559 / -0.00303; Z(EN, A): 0.01333 / 0.00608 |
| ss_100C_1v60 | 0.008681 | !A&!EN: 0.00766636, !A&EN: 0.0085191, A&!EN: 0.0088343, A&EN: 0.00970556 | Z(A): 0.01092 / 0.00275; Z(EN, !A): 0.00460 / -0.00224; Z(EN, A): 0.01075 / 0.00492 |
| ff_n40C_1v95 | 0.009079 | !A&!EN: 6.2242e-06, !A&EN: 0.0144095, A&!EN: 0.00734798, A&EN: 0.0145504 | Z(A): 0.01536 / 0.00372; Z(EN, !A): 0.00639 / -0.00376; Z(EN, A): 0.01537 / 0.00694 |

## Layout

![flopmux__rbtri_1 layout](flopmux__rbtri_1.png)

Layers: nwell light green, diff green, poly red, licon dark brown, li1 blue (pin shapes darker), mcon black, met1 purple, prBoundary black outline.

Sources: `flopmux__tt_025C_1v80.lib`, `flopmux__ss_100C_1v60.lib`, `flopmux__ff_n40C_1v95.lib`, `flopmux__rbtri_1.gds`.
