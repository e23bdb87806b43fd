# flopmux__tcff_1

Topologically compressed flip-flop (TCFF), positive edge, 21 transistors of which three on CLK

## Function

- `Q = IQ` (cell.yaml)
- `Q = IQ` (Liberty tt_025C_1v80)

## Pins

| pin | direction | C tt_025C_1v80 (pF) | C ss_100C_1v60 (pF) | C ff_n40C_1v95 (pF) |
|---|---|---|---|---|
| D | input | 0.002225 | 0.002187 | 0.002258 |
| CLK | input | 0.002533 | 0.002472 | 0.002572 |
| Q | output | - | - | - |
| VPWR, VGND | power, ground (met1 rails) | | | |
| VPB, VNB | nwell, pwell | | | |

## Area

- 26 sites x 1 row (unithd 0.46 x 2.72 um): 11.960 x 2.720 um = 32.5312 um2 (GDS prBoundary)
- Liberty area: tt_025C_1v80 32.5312 um2, ss_100C_1v60 32.5312 um2, ff_n40C_1v95 32.5312 um2

## Timing

Tables read at input transition 0.05 ns and output load 0.005 pF (bilinear interpolation; `*` = point outside the table index, nearest index used). Times in ns.

| corner | arc | type | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | CLK -> CLK | min_pulse_width | 0.1684 | 0.5237 | - | - |
| tt_025C_1v80 | CLK -> D | setup_rising | 0.4493 | 0.4368 | - | - |
| tt_025C_1v80 | CLK -> D | hold_rising | -0.3037 | -0.1434 | - | - |
| tt_025C_1v80 | CLK -> Q | rising_edge non_unate | 0.2266 | 0.2573 | 0.0831 | 0.0432 |
| ss_100C_1v60 | CLK -> CLK | min_pulse_width | 0.2949 | 0.8452 | - | - |
| ss_100C_1v60 | CLK -> D | setup_rising | 0.6959 | 0.7173 | - | - |
| ss_100C_1v60 | CLK -> D | hold_rising | -0.4652 | -0.2095 | - | - |
| ss_100C_1v60 | CLK -> Q | rising_edge non_unate | 0.3882 | 0.4279 | 0.1243 | 0.0653 |
| ff_n40C_1v95 | CLK -> CLK | min_pulse_width | 0.1092 | 0.3789 | - | - |
| ff_n40C_1v95 | CLK -> D | setup_rising | 0.3305 | 0.3113 | - | - |
| ff_n40C_1v95 | CLK -> D | hold_rising | -0.2235 | -0.1118 | - | - |
| ff_n40C_1v95 | CLK -> Q | rising_edge non_unate | 0.1571 | 0.1803 | 0.0684 | 0.0328 |

## Power

Leakage in nW; internal energy per output transition in pJ (capacitive_load_unit x voltage_unit^2) at the same table point.

| corner | leakage (average) | leakage by state | internal energy rise / fall |
|---|---|---|---|
| tt_025C_1v80 | 0.008967 | !D&!CLK&!Q: 0.00855107, !D&!CLK&Q: 0.0060767, !D&CLK&!Q: 0.00853857, !D&CLK&Q: 0.00762771, D&!CLK&!Q: 0.0124268, D&!CLK&Q: 0.00989638, D&CLK&!Q: 0.00872948, D&CLK&Q: 0.00988555 | CLK(-): -0.00366 / 0.00379; D(-): 0.03621 / 0.04724; Q(CLK): 0.03305 / 0.01685 |
| ss_100C_1v60 | 0.026784 | !D&!CLK&!Q: 0.0242021, !D&!CLK&Q: 0.0303426, !D&CLK&!Q: 0.0239653, !D&CLK&Q: 0.035872, D&!CLK&!Q: 0.0232234, D&!CLK&Q: 0.0227417, D&CLK&!Q: 0.0313429, D&CLK&Q: 0.0225848 | CLK(-): -0.00287 / 0.00296; D(-): 0.02791 / 0.03768; Q(CLK): 0.02667 / 0.01368 |
| ff_n40C_1v95 | 0.027271 | !D&!CLK&!Q: 0.0283509, !D&!CLK&Q: 0.0189156, !D&CLK&!Q: 0.0283508, !D&CLK&Q: 0.0196182, D&!CLK&!Q: 0.0376303, D&!CLK&Q: 0.0281913, D&CLK&!Q: 0.0289163, D&CLK&Q: 0.0281906 | CLK(-): -0.00432 / 0.00446; D(-): 0.04297 / 0.05463; Q(CLK): 0.03790 / 0.01926 |

## Layout

![flopmux__tcff_1 layout](flopmux__tcff_1.png)

Layers: nwell light green, diff green, poly red, licon dark brown, li1 blue (pin shapes darker), mcon black, met1 purple, prBoundary black outline.

Sources: `flopmux__tt_025C_1v80.lib`, `flopmux__ss_100C_1v60.lib`, `flopmux__ff_n40C_1v95.lib`, `flopmux__tcff_1.gds`.
