# flopmux__tie_1

Tie-high and tie-low outputs

## Function

- `HI = 1'b1` (cell.yaml)
- `LO = 1'b0` (cell.yaml)
- `HI = 1` (Liberty tt_025C_1v80)
- `LO = 0` (Liberty tt_025C_1v80)

## Pins

| pin | direction | C tt_025C_1v80 (pF) | C ss_100C_1v60 (pF) | C ff_n40C_1v95 (pF) |
|---|---|---|---|---|
| HI | output | - | - | - |
| LO | output | - | - | - |
| VPWR, VGND | power, ground (met1 rails) | | | |
| VPB, VNB | nwell, pwell | | | |

## Area

- 6 sites x 1 row (unithd 0.46 x 2.72 um): 2.760 x 2.720 um = 7.5072 um2 (GDS prBoundary)
- Liberty area: tt_025C_1v80 7.5072 um2, ss_100C_1v60 7.5072 um2, ff_n40C_1v95 7.5072 um2

## Timing

Tables read at input transition 0.05 ns and output load 0.005 pF (bilinear interpolation; `*` = point outside the table index, nearest index used). Times in ns.

| corner | arc | type | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| - | no timing arcs (no inputs) | | | | | |

## Power

Leakage in nW; internal energy per output transition in pJ (capacitive_load_unit x voltage_unit^2) at the same table point.

| corner | leakage (average) | leakage by state | internal energy rise / fall |
|---|---|---|---|
| tt_025C_1v80 | 0.000000 | - | - |
| ss_100C_1v60 | 0.000000 | - | - |
| ff_n40C_1v95 | 0.000000 | - | - |

## Layout

![flopmux__tie_1 layout](flopmux__tie_1.png)

Layers: nwell light green, diff green, poly red, licon dark brown, li1 blue (pin shapes darker), mcon black, met1 purple, prBoundary black outline.

Sources: `flopmux__tt_025C_1v80.lib`, `flopmux__ss_100C_1v60.lib`, `flopmux__ff_n40C_1v95.lib`, `flopmux__tie_1.gds`.
