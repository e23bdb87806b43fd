# flopmux__buf_4

Buffer

## Function

- `X = A` (cell.yaml)
- `X = (A)` (Liberty tt_025C_1v80)

## Pins

| pin | direction | C tt_025C_1v80 (pF) | C ss_100C_1v60 (pF) | C ff_n40C_1v95 (pF) |
|---|---|---|---|---|
| A | input | 0.002438 | 0.002390 | 0.002482 |
| X | output | - | - | - |
| VPWR, VGND | power, ground (met1 rails) | | | |
| VPB, VNB | nwell, pwell | | | |

## Area

- 8 sites x 1 row (unithd 0.46 x 2.72 um): 3.680 x 2.720 um = 10.0096 um2 (GDS prBoundary)
- Liberty area: tt_025C_1v80 10.0096 um2, ss_100C_1v60 10.0096 um2, ff_n40C_1v95 10.0096 um2

## Timing

Tables read at input transition 0.05 ns and output load 0.005 pF (bilinear interpolation; `*` = point outside the table index, nearest index used). Times in ns.

| corner | arc | type | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | A -> X | combinational positive_unate | 0.0965 | 0.1404 | 0.0302 | 0.0301 |
| ss_100C_1v60 | A -> X | combinational positive_unate | 0.1406 | 0.1981 | 0.0443 | 0.0424 |
| ff_n40C_1v95 | A -> X | combinational positive_unate | 0.0730 | 0.1150 | 0.0246 | 0.0256 |

## Power

Leakage in nW; internal energy per output transition in pJ (capacitive_load_unit x voltage_unit^2) at the same table point.

| corner | leakage (average) | leakage by state | internal energy rise / fall |
|---|---|---|---|
| tt_025C_1v80 | 0.007280 | !A: 0.011034, A: 0.00352623 | X(A): 0.03081 / 0.02216 |
| ss_100C_1v60 | 0.019273 | !A: 0.0133384, A: 0.0252067 | X(A): 0.02496 / 0.01761 |
| ff_n40C_1v95 | 0.023627 | !A: 0.0377836, A: 0.00947028 | X(A): 0.03527 / 0.02612 |

## Layout

![flopmux__buf_4 layout](flopmux__buf_4.png)

Layers: nwell light green, diff green, poly red, licon dark brown, li1 blue (pin shapes darker), mcon black, met1 purple, prBoundary black outline.

Sources: `flopmux__tt_025C_1v80.lib`, `flopmux__ss_100C_1v60.lib`, `flopmux__ff_n40C_1v95.lib`, `flopmux__buf_4.gds`.
