# flopmux__tcffr_1

Topologically compressed flip-flop (TCFF) with asynchronous active-low reset, positive edge, 25 transistors of which three on CLK

## Function

- `Q = IQ` (cell.yaml)
- `Q = IQ` (Liberty tt_025C_1v80)

## Pins

| pin | direction | C tt_025C_1v80 (pF) | C ss_100C_1v60 (pF) | C ff_n40C_1v95 (pF) |
|---|---|---|---|---|
| D | input | 0.002231 | 0.002187 | 0.002261 |
| CLK | input | 0.002694 | 0.002633 | 0.002734 |
| RESET_B | input | 0.002966 | 0.002867 | 0.003041 |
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
| tt_025C_1v80 | CLK -> CLK | min_pulse_width | 0.2326 | 0.5141 | - | - |
| tt_025C_1v80 | CLK -> D | setup_rising | 0.4793 | 0.4445 | - | - |
| tt_025C_1v80 | CLK -> D | hold_rising | -0.3198 | -0.1383 | - | - |
| tt_025C_1v80 | CLK -> Q | rising_edge non_unate | 0.3027 | 0.3406 | 0.0984 | 0.0530 |
| tt_025C_1v80 | RESET_B -> Q | clear positive_unate | - | 0.3636 | - | 0.0832 |
| tt_025C_1v80 | CLK -> RESET_B | recovery_rising | 0.4803 | - | - | - |
| tt_025C_1v80 | CLK -> RESET_B | removal_rising | -0.3982 | - | - | - |
| tt_025C_1v80 | RESET_B -> RESET_B | min_pulse_width | - | 0.3594 | - | - |
| ss_100C_1v60 | CLK -> CLK | min_pulse_width | 0.4196 | 0.8276 | - | - |
| ss_100C_1v60 | CLK -> D | setup_rising | 0.7460 | 0.7251 | - | - |
| ss_100C_1v60 | CLK -> D | hold_rising | -0.5093 | -0.1991 | - | - |
| ss_100C_1v60 | CLK -> Q | rising_edge non_unate | 0.5343 | 0.5794 | 0.1518 | 0.0798 |
| ss_100C_1v60 | RESET_B -> Q | clear positive_unate | - | 0.5923 | - | 0.1282 |
| ss_100C_1v60 | CLK -> RESET_B | recovery_rising | 0.7452 | - | - | - |
| ss_100C_1v60 | CLK -> RESET_B | removal_rising | -0.6235 | - | - | - |
| ss_100C_1v60 | RESET_B -> RESET_B | min_pulse_width | - | 0.5777 | - | - |
| ff_n40C_1v95 | CLK -> CLK | min_pulse_width | 0.1476 | 0.3733 | - | - |
| ff_n40C_1v95 | CLK -> D | setup_rising | 0.3479 | 0.3208 | - | - |
| ff_n40C_1v95 | CLK -> D | hold_rising | -0.2289 | -0.1101 | - | - |
| ff_n40C_1v95 | CLK -> Q | rising_edge non_unate | 0.2030 | 0.2339 | 0.0778 | 0.0401 |
| ff_n40C_1v95 | RESET_B -> Q | clear positive_unate | - | 0.2560 | - | 0.0619 |
| ff_n40C_1v95 | CLK -> RESET_B | recovery_rising | 0.3490 | - | - | - |
| ff_n40C_1v95 | CLK -> RESET_B | removal_rising | -0.2860 | - | - | - |
| ff_n40C_1v95 | RESET_B -> RESET_B | min_pulse_width | - | 0.2589 | - | - |

## Power

Leakage in nW; internal energy per output transition in pJ (capacitive_load_unit x voltage_unit^2) at the same table point.

| corner | leakage (average) | leakage by state | internal energy rise / fall |
|---|---|---|---|
| tt_025C_1v80 | 0.011844 | !D&!CLK&!RESET_B&!Q: 0.00846543, !D&!CLK&RESET_B&!Q: 0.00855129, !D&!CLK&RESET_B&Q: 0.0101305, !D&CLK&!RESET_B&!Q: 0.00848949, !D&CLK&RESET_B&!Q: 0.00853904, !D&CLK&RESET_B&Q: 0.0156617, D&!CLK&!RESET_B&!Q: 0.00850307, D&!CLK&RESET_B&!Q: 0.01648, D&!CLK&RESET_B&Q: 0.0180025, D&CLK&!RESET_B&!Q: 0.00852698, D&CLK&RESET_B&!Q: 0.0127835, D&CLK&RESET_B&Q: 0.0179912 | CLK(-): -0.00368 / 0.00410; D(-): 0.03958 / 0.04494; Q(CLK): 0.04082 / 0.02102; Q(RESET_B): - / 0.07399; RESET_B(-): 0.03883 / 0.04786 |
| ss_100C_1v60 | 0.028178 | !D&!CLK&!RESET_B&!Q: 0.0238724, !D&!CLK&RESET_B&!Q: 0.0238876, !D&!CLK&RESET_B&Q: 0.0344315, !D&CLK&!RESET_B&!Q: 0.023632, !D&CLK&RESET_B&!Q: 0.023643, !D&CLK&RESET_B&Q: 0.0390974, D&!CLK&!RESET_B&!Q: 0.0264807, D&!CLK&RESET_B&!Q: 0.024831, D&!CLK&RESET_B&Q: 0.0287526, D&CLK&!RESET_B&!Q: 0.0262305, D&CLK&RESET_B&!Q: 0.0347088, D&CLK&RESET_B&Q: 0.0285659 | CLK(-): -0.00288 / 0.00323; D(-): 0.03042 / 0.03559; Q(CLK): 0.03315 / 0.01706; Q(RESET_B): - / 0.05865; RESET_B(-): 0.02984 / 0.03773 |
| ff_n40C_1v95 | 0.034581 | !D&!CLK&!RESET_B&!Q: 0.0283469, !D&!CLK&RESET_B&!Q: 0.0283515, !D&!CLK&RESET_B&Q: 0.0281992, !D&CLK&!RESET_B&!Q: 0.028349, !D&CLK&RESET_B&!Q: 0.0283513, !D&CLK&RESET_B&Q: 0.0380374, D&!CLK&!RESET_B&!Q: 0.0283492, D&!CLK&RESET_B&!Q: 0.0469145, D&!CLK&RESET_B&Q: 0.0467579, D&CLK&!RESET_B&!Q: 0.0283511, D&CLK&RESET_B&!Q: 0.0382, D&CLK&RESET_B&Q: 0.0467588 | CLK(-): -0.00434 / 0.00482; D(-): 0.04710 / 0.05234; Q(CLK): 0.04682 / 0.02407; Q(RESET_B): - / 0.08618; RESET_B(-): 0.04629 / 0.05583 |

## Layout

![flopmux__tcffr_1 layout](flopmux__tcffr_1.png)

Layers: nwell light green, diff green, poly red, licon dark brown, li1 blue (pin shapes darker), mcon black, met1 purple, prBoundary black outline.

Sources: `flopmux__tt_025C_1v80.lib`, `flopmux__ss_100C_1v60.lib`, `flopmux__ff_n40C_1v95.lib`, `flopmux__tcffr_1.gds`.
