# flopmux__tcff_2

Topologically compressed flip-flop (TCFF), positive edge, 21 transistors of which three on CLK

## Function

- `Q = IQ` (cell.yaml)
- `Q = IQ` (Liberty tt_025C_1v80)

## Pins

| pin | direction | C tt_025C_1v80 (pF) | C ss_100C_1v60 (pF) | C ff_n40C_1v95 (pF) |
|---|---|---|---|---|
| D | input | 0.002225 | 0.002187 | 0.002255 |
| CLK | input | 0.002533 | 0.002472 | 0.002576 |
| Q | output | - | - | - |
| VPWR, VGND | power, ground (met1 rails) | | | |
| VPB, VNB | nwell, pwell | | | |

## Area

- 27 sites x 1 row (unithd 0.46 x 2.72 um): 12.420 x 2.720 um = 33.7824 um2 (GDS prBoundary)
- Liberty area: tt_025C_1v80 33.7824 um2, ss_100C_1v60 33.7824 um2, ff_n40C_1v95 33.7824 um2

## Timing

Tables read at input transition 0.05 ns and output load 0.005 pF (bilinear interpolation; `*` = point outside the table index, nearest index used). Times in ns.

| corner | arc | type | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | CLK -> CLK | min_pulse_width | 0.1888 | 0.5212 | - | - |
| tt_025C_1v80 | CLK -> D | setup_rising | 0.4390 | 0.4335 | - | - |
| tt_025C_1v80 | CLK -> D | hold_rising | -0.3037 | -0.1374 | - | - |
| tt_025C_1v80 | CLK -> Q | rising_edge non_unate | 0.2268 | 0.2691 | 0.0602 | 0.0362 |
| ss_100C_1v60 | CLK -> CLK | min_pulse_width | 0.3322 | 0.8405 | - | - |
| ss_100C_1v60 | CLK -> D | setup_rising | 0.6755 | 0.7124 | - | - |
| ss_100C_1v60 | CLK -> D | hold_rising | -0.4651 | -0.2015 | - | - |
| ss_100C_1v60 | CLK -> Q | rising_edge non_unate | 0.3940 | 0.4448 | 0.0943 | 0.0531 |
| ff_n40C_1v95 | CLK -> CLK | min_pulse_width | 0.1220 | 0.3764 | - | - |
| ff_n40C_1v95 | CLK -> D | setup_rising | 0.3253 | 0.3080 | - | - |
| ff_n40C_1v95 | CLK -> D | hold_rising | -0.2235 | -0.1077 | - | - |
| ff_n40C_1v95 | CLK -> Q | rising_edge non_unate | 0.1531 | 0.1905 | 0.0470 | 0.0288 |

## Power

Leakage in nW; internal energy per output transition in pJ (capacitive_load_unit x voltage_unit^2) at the same table point.

| corner | leakage (average) | leakage by state | internal energy rise / fall |
|---|---|---|---|
| tt_025C_1v80 | 0.010422 | !D&!CLK&!Q: 0.0112571, !D&!CLK&Q: 0.00628068, !D&CLK&!Q: 0.011245, !D&CLK&Q: 0.00783136, D&!CLK&!Q: 0.0151331, D&!CLK&Q: 0.0101001, D&CLK&!Q: 0.0114359, D&CLK&Q: 0.0100888 | CLK(-): -0.00367 / 0.00379; D(-): 0.03617 / 0.04724; Q(CLK): 0.03785 / 0.02192 |
| ss_100C_1v60 | 0.028401 | !D&!CLK&!Q: 0.0235589, !D&!CLK&Q: 0.0342186, !D&CLK&!Q: 0.0233223, !D&CLK&Q: 0.0397478, D&!CLK&!Q: 0.0225797, D&!CLK&Q: 0.026617, D&CLK&!Q: 0.0306998, D&CLK&Q: 0.0264606 | CLK(-): -0.00288 / 0.00296; D(-): 0.02791 / 0.03768; Q(CLK): 0.03049 / 0.01747 |
| ff_n40C_1v95 | 0.031996 | !D&!CLK&!Q: 0.0377954, !D&!CLK&Q: 0.0189229, !D&CLK&!Q: 0.0377953, !D&CLK&Q: 0.0196253, D&!CLK&!Q: 0.0470749, D&!CLK&Q: 0.0281973, D&CLK&!Q: 0.0383611, D&CLK&Q: 0.028197 | CLK(-): -0.00432 / 0.00447; D(-): 0.04284 / 0.05463; Q(CLK): 0.04371 / 0.02542 |

## Layout

![flopmux__tcff_2 layout](flopmux__tcff_2.png)

Layers: nwell light green, diff green, poly red, licon dark brown, li1 blue (pin shapes darker), mcon black, met1 purple, prBoundary black outline.

Sources: `flopmux__tt_025C_1v80.lib`, `flopmux__ss_100C_1v60.lib`, `flopmux__ff_n40C_1v95.lib`, `flopmux__tcff_2.gds`.
