# flopmux__tgff_1

Transmission-gate master-slave D flip-flop, positive edge (local clock inverters, clocked feedback)

## Function

- `Q = IQ` (cell.yaml)
- `Q = IQ` (Liberty tt_025C_1v80)

## Pins

| pin | direction | C tt_025C_1v80 (pF) | C ss_100C_1v60 (pF) | C ff_n40C_1v95 (pF) |
|---|---|---|---|---|
| D | input | 0.001652 | 0.001611 | 0.001690 |
| CLK | input | 0.001676 | 0.001628 | 0.001714 |
| Q | output | - | - | - |
| VPWR, VGND | power, ground (met1 rails) | | | |
| VPB, VNB | nwell, pwell | | | |

## Area

- 16 sites x 1 row (unithd 0.46 x 2.72 um): 7.360 x 2.720 um = 20.0192 um2 (GDS prBoundary)
- Liberty area: tt_025C_1v80 20.0192 um2, ss_100C_1v60 20.0192 um2, ff_n40C_1v95 20.0192 um2

## Timing

Tables read at input transition 0.05 ns and output load 0.005 pF (bilinear interpolation; `*` = point outside the table index, nearest index used). Times in ns.

| corner | arc | type | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | CLK -> CLK | min_pulse_width | 0.1702 | 0.3046 | - | - |
| tt_025C_1v80 | CLK -> D | setup_rising | 0.1062 | 0.1037 | - | - |
| tt_025C_1v80 | CLK -> D | hold_rising | -0.0375 | -0.0234 | - | - |
| tt_025C_1v80 | CLK -> Q | rising_edge non_unate | 0.3558 | 0.4365 | 0.0731 | 0.0520 |
| ss_100C_1v60 | CLK -> CLK | min_pulse_width | 0.3110 | 0.5153 | - | - |
| ss_100C_1v60 | CLK -> D | setup_rising | 0.1912 | 0.1846 | - | - |
| ss_100C_1v60 | CLK -> D | hold_rising | -0.0704 | -0.0211 | - | - |
| ss_100C_1v60 | CLK -> Q | rising_edge non_unate | 0.6049 | 0.7455 | 0.1040 | 0.0810 |
| ff_n40C_1v95 | CLK -> CLK | min_pulse_width | 0.1063 | 0.2145 | - | - |
| ff_n40C_1v95 | CLK -> D | setup_rising | 0.0723 | 0.0716 | - | - |
| ff_n40C_1v95 | CLK -> D | hold_rising | -0.0242 | -0.0268 | - | - |
| ff_n40C_1v95 | CLK -> Q | rising_edge non_unate | 0.2485 | 0.2985 | 0.0629 | 0.0380 |

## Power

Leakage in nW; internal energy per output transition in pJ (capacitive_load_unit x voltage_unit^2) at the same table point.

| corner | leakage (average) | leakage by state | internal energy rise / fall |
|---|---|---|---|
| tt_025C_1v80 | 0.017930 | !D&!CLK&!Q: 0.0192327, !D&!CLK&Q: 0.0166322, !D&CLK&!Q: 0.0150751, !D&CLK&Q: 0.0127405, D&!CLK&!Q: 0.0192878, D&!CLK&Q: 0.0165704, D&CLK&!Q: 0.0231782, D&CLK&Q: 0.0207265 | CLK(-): 0.01544 / 0.02532; D(-): 0.01231 / 0.01598; Q(CLK): 0.04052 / 0.02808 |
| ss_100C_1v60 | 0.023649 | !D&!CLK&!Q: 0.0219834, !D&!CLK&Q: 0.0256451, !D&CLK&!Q: 0.0211709, !D&CLK&Q: 0.0245105, D&!CLK&!Q: 0.0219132, D&!CLK&Q: 0.0250527, D&CLK&!Q: 0.0230477, D&CLK&Q: 0.0258656 | CLK(-): 0.01240 / 0.02004; D(-): 0.00996 / 0.01286; Q(CLK): 0.03256 / 0.02242 |
| ff_n40C_1v95 | 0.042009 | !D&!CLK&!Q: 0.0468644, !D&!CLK&Q: 0.0371558, !D&CLK&!Q: 0.0373088, !D&CLK&Q: 0.0281457, D&!CLK&!Q: 0.0468656, D&!CLK&Q: 0.0371525, D&CLK&!Q: 0.0558752, D&CLK&Q: 0.0467069 | CLK(-): 0.01787 / 0.02976; D(-): 0.01407 / 0.01847; Q(CLK): 0.04693 / 0.03262 |

## Layout

![flopmux__tgff_1 layout](flopmux__tgff_1.png)

Layers: nwell light green, diff green, poly red, licon dark brown, li1 blue (pin shapes darker), mcon black, met1 purple, prBoundary black outline.

Sources: `flopmux__tt_025C_1v80.lib`, `flopmux__ss_100C_1v60.lib`, `flopmux__ff_n40C_1v95.lib`, `flopmux__tgff_1.gds`.
