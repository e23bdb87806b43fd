# flopmux__mux8_1

8:1 routing mux X = A[S2S1S0] (tristate inverters on the data, two CMOS transmission-gate levels, output inverter; every input drives gates only)

## Function

- `X = (A0&!S2&!S1&!S0)|(A1&!S2&!S1&S0)|(A2&!S2&S1&!S0)|(A3&!S2&S1&S0)|(A4&S2&!S1&!S0)|(A5&S2&!S1&S0)|(A6&S2&S1&!S0)|(A7&S2&S1&S0)` (cell.yaml)
- `X = ((A0&!S2&!S1&!S0)|(A1&!S2&!S1&S0)|(A2&!S2&S1&!S0)|(A3&!S2&S1&S0)|(A4&S2&!S1&!S0)|(A5&S2&!S1&S0)|(A6&S2&S1&!S0)|(A7&S2&S1&S0))` (Liberty tt_025C_1v80)

## Pins

| pin | direction | C tt_025C_1v80 (pF) | C ss_100C_1v60 (pF) | C ff_n40C_1v95 (pF) |
|---|---|---|---|---|
| A0 | input | 0.001712 | 0.001668 | 0.001745 |
| A1 | input | 0.001631 | 0.001576 | 0.001659 |
| A2 | input | 0.001614 | 0.001567 | 0.001645 |
| A3 | input | 0.001651 | 0.001612 | 0.001690 |
| A4 | input | 0.001713 | 0.001662 | 0.001743 |
| A5 | input | 0.001612 | 0.001564 | 0.001650 |
| A6 | input | 0.001721 | 0.001670 | 0.001754 |
| A7 | input | 0.001711 | 0.001669 | 0.001752 |
| S0 | input | 0.013375 | 0.013118 | 0.013546 |
| S1 | input | 0.009327 | 0.009176 | 0.009422 |
| S2 | input | 0.006449 | 0.006347 | 0.006524 |
| X | output | - | - | - |
| VPWR, VGND | power, ground (met1 rails) | | | |
| VPB, VNB | nwell, pwell | | | |

## Area

- 34 sites x 2 rows (unithd 0.46 x 2.72 um): 15.640 x 5.440 um = 85.0816 um2 (GDS prBoundary)
- Liberty area: tt_025C_1v80 85.0816 um2, ss_100C_1v60 85.0816 um2, ff_n40C_1v95 85.0816 um2

## Timing

Tables read at input transition 0.05 ns and output load 0.005 pF (bilinear interpolation; `*` = point outside the table index, nearest index used). Times in ns.

| corner | arc | type | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | A0 -> X | combinational positive_unate | 0.4182 | 0.7322 | 0.1046 | 0.1651 |
| tt_025C_1v80 | A1 -> X | combinational positive_unate | 0.4181 | 0.7423 | 0.1046 | 0.1659 |
| tt_025C_1v80 | A2 -> X | combinational positive_unate | 0.4198 | 0.7531 | 0.1049 | 0.1663 |
| tt_025C_1v80 | A3 -> X | combinational positive_unate | 0.4213 | 0.7667 | 0.1049 | 0.1673 |
| tt_025C_1v80 | A4 -> X | combinational positive_unate | 0.4077 | 0.7127 | 0.1035 | 0.1673 |
| tt_025C_1v80 | A5 -> X | combinational positive_unate | 0.4075 | 0.7228 | 0.1035 | 0.1684 |
| tt_025C_1v80 | A6 -> X | combinational positive_unate | 0.4246 | 0.7741 | 0.1060 | 0.1703 |
| tt_025C_1v80 | A7 -> X | combinational positive_unate | 0.4259 | 0.7883 | 0.1060 | 0.1711 |
| tt_025C_1v80 | S0 -> X | combinational negative_unate | 0.6518 | 0.8866 | 0.1065 | 0.1709 |
| tt_025C_1v80 | S0 -> X | combinational positive_unate | 0.4367 | 0.8100 | 0.1117 | 0.1683 |
| tt_025C_1v80 | S1 -> X | combinational negative_unate | 0.5094 | 0.5148 | 0.1052 | 0.1648 |
| tt_025C_1v80 | S1 -> X | combinational positive_unate | 0.3383 | 0.5786 | 0.1057 | 0.1414 |
| tt_025C_1v80 | S2 -> X | combinational negative_unate | 0.3633 | 0.3156 | 0.1031 | 0.1270 |
| tt_025C_1v80 | S2 -> X | combinational positive_unate | 0.2421 | 0.3565 | 0.1047 | 0.1021 |
| ss_100C_1v60 | A0 -> X | combinational positive_unate | 0.7648 | 1.3058 | 0.1713 | 0.1956 |
| ss_100C_1v60 | A1 -> X | combinational positive_unate | 0.7651 | 1.3240 | 0.1713 | 0.1963 |
| ss_100C_1v60 | A2 -> X | combinational positive_unate | 0.7700 | 1.3450 | 0.1719 | 0.1976 |
| ss_100C_1v60 | A3 -> X | combinational positive_unate | 0.7731 | 1.3688 | 0.1719 | 0.1983 |
| ss_100C_1v60 | A4 -> X | combinational positive_unate | 0.7482 | 1.2828 | 0.1696 | 0.1957 |
| ss_100C_1v60 | A5 -> X | combinational positive_unate | 0.7482 | 1.3009 | 0.1696 | 0.1963 |
| ss_100C_1v60 | A6 -> X | combinational positive_unate | 0.7821 | 1.3870 | 0.1736 | 0.2001 |
| ss_100C_1v60 | A7 -> X | combinational positive_unate | 0.7849 | 1.4116 | 0.1737 | 0.2002 |
| ss_100C_1v60 | S0 -> X | combinational negative_unate | 1.1443 | 1.5662 | 0.1740 | 0.2016 |
| ss_100C_1v60 | S0 -> X | combinational positive_unate | 0.8158 | 1.4491 | 0.1815 | 0.1990 |
| ss_100C_1v60 | S1 -> X | combinational negative_unate | 0.8878 | 0.9789 | 0.1718 | 0.1971 |
| ss_100C_1v60 | S1 -> X | combinational positive_unate | 0.6135 | 1.0296 | 0.1719 | 0.1881 |
| ss_100C_1v60 | S2 -> X | combinational negative_unate | 0.6211 | 0.5785 | 0.1687 | 0.1799 |
| ss_100C_1v60 | S2 -> X | combinational positive_unate | 0.4227 | 0.6169 | 0.1719 | 0.1615 |
| ff_n40C_1v95 | A0 -> X | combinational positive_unate | 0.2659 | 0.4340 | 0.0720 | 0.1112 |
| ff_n40C_1v95 | A1 -> X | combinational positive_unate | 0.2657 | 0.4400 | 0.0720 | 0.1116 |
| ff_n40C_1v95 | A2 -> X | combinational positive_unate | 0.2662 | 0.4458 | 0.0722 | 0.1131 |
| ff_n40C_1v95 | A3 -> X | combinational positive_unate | 0.2670 | 0.4541 | 0.0721 | 0.1135 |
| ff_n40C_1v95 | A4 -> X | combinational positive_unate | 0.2584 | 0.4205 | 0.0712 | 0.1089 |
| ff_n40C_1v95 | A5 -> X | combinational positive_unate | 0.2582 | 0.4265 | 0.0712 | 0.1093 |
| ff_n40C_1v95 | A6 -> X | combinational positive_unate | 0.2683 | 0.4562 | 0.0728 | 0.1162 |
| ff_n40C_1v95 | A7 -> X | combinational positive_unate | 0.2690 | 0.4647 | 0.0728 | 0.1167 |
| ff_n40C_1v95 | S0 -> X | combinational negative_unate | 0.4334 | 0.5301 | 0.0734 | 0.1164 |
| ff_n40C_1v95 | S0 -> X | combinational positive_unate | 0.2741 | 0.4828 | 0.0763 | 0.1146 |
| ff_n40C_1v95 | S1 -> X | combinational negative_unate | 0.3423 | 0.2813 | 0.0727 | 0.1141 |
| ff_n40C_1v95 | S1 -> X | combinational positive_unate | 0.2169 | 0.3497 | 0.0725 | 0.0918 |
| ff_n40C_1v95 | S2 -> X | combinational negative_unate | 0.2468 | 0.1773 | 0.0709 | 0.0841 |
| ff_n40C_1v95 | S2 -> X | combinational positive_unate | 0.1591 | 0.2245 | 0.0718 | 0.0658 |

## Power

Leakage in nW; internal energy per output transition in pJ (capacitive_load_unit x voltage_unit^2) at the same table point.

| corner | leakage (average) | leakage by state | internal energy rise / fall |
|---|---|---|---|
| tt_025C_1v80 | 0.021542 | !A0&!A1&!A2&!A3&!A4&!A5&!A6&A7&S0&S1&S2: 0.019166, !A0&!A1&!A2&!A3&!A4&!A5&A6&!A7&!S0&S1&S2: 0.0168152, !A0&!A1&!A2&!A3&!A4&A5&!A6&!A7&S0&!S1&S2: 0.0151696, !A0&!A1&!A2&!A3&A4&!A5&!A6&!A7&!S0&!S1&S2: 0.012818, !A0&!A1&!A2&A3&!A4&!A5&!A6&!A7&S0&S1&!S2: 0.0151693, !A0&!A1&A2&!A3&!A4&!A5&!A6&!A7&!S0&S1&!S2: 0.0128179, !A0&A1&!A2&!A3&!A4&!A5&!A6&!A7&S0&!S1&!S2: 0.0111704, !A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2: 0.023919, A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2: 0.00882243, A0&!A1&A2&A3&A4&A5&A6&A7&S0&!S1&!S2: 0.0262666, A0&A1&!A2&A3&A4&A5&A6&A7&!S0&S1&!S2: 0.0279155, A0&A1&A2&!A3&A4&A5&A6&A7&S0&S1&!S2: 0.0302659, A0&A1&A2&A3&!A4&A5&A6&A7&!S0&!S1&S2: 0.0279152, A0&A1&A2&A3&A4&!A5&A6&A7&S0&!S1&S2: 0.0302667, A0&A1&A2&A3&A4&A5&!A6&A7&!S0&S1&S2: 0.0319117, A0&A1&A2&A3&A4&A5&A6&!A7&S0&S1&S2: 0.0342638 | X(A0): 0.03847 / 0.03216; X(A1): 0.03691 / 0.03459; X(A2): 0.03647 / 0.03620; X(A3): 0.03505 / 0.03870; X(A4): 0.03482 / 0.03224; X(A5): 0.03329 / 0.03463; X(A6): 0.03545 / 0.03899; X(A7): 0.03388 / 0.04170; X(S0): 0.09952 / 0.09651; X(S1): 0.05958 / 0.04813; X(S2): 0.04092 / 0.02683 |
| ss_100C_1v60 | 0.068589 | !A0&!A1&!A2&!A3&!A4&!A5&!A6&A7&S0&S1&S2: 0.0731901, !A0&!A1&!A2&!A3&!A4&!A5&A6&!A7&!S0&S1&S2: 0.0698217, !A0&!A1&!A2&!A3&!A4&A5&!A6&!A7&S0&!S1&S2: 0.0726872, !A0&!A1&!A2&!A3&A4&!A5&!A6&!A7&!S0&!S1&S2: 0.06932, !A0&!A1&!A2&A3&!A4&!A5&!A6&!A7&S0&S1&!S2: 0.0724931, !A0&!A1&A2&!A3&!A4&!A5&!A6&!A7&!S0&S1&!S2: 0.0691251, !A0&A1&!A2&!A3&!A4&!A5&!A6&!A7&S0&!S1&!S2: 0.0719913, !A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2: 0.0638543, A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2: 0.0686221, A0&!A1&A2&A3&A4&A5&A6&A7&S0&!S1&!S2: 0.0664709, A0&A1&!A2&A3&A4&A5&A6&A7&!S0&S1&!S2: 0.064867, A0&A1&A2&!A3&A4&A5&A6&A7&S0&S1&!S2: 0.0674826, A0&A1&A2&A3&!A4&A5&A6&A7&!S0&!S1&S2: 0.0650608, A0&A1&A2&A3&A4&!A5&A6&A7&S0&!S1&S2: 0.0676773, A0&A1&A2&A3&A4&A5&!A6&A7&!S0&S1&S2: 0.0660707, A0&A1&A2&A3&A4&A5&A6&!A7&S0&S1&S2: 0.068685 | X(A0): 0.03100 / 0.02512; X(A1): 0.02988 / 0.02697; X(A2): 0.02955 / 0.02830; X(A3): 0.02857 / 0.03025; X(A4): 0.02823 / 0.02524; X(A5): 0.02716 / 0.02711; X(A6): 0.02890 / 0.03049; X(A7): 0.02777 / 0.03261; X(S0): 0.08138 / 0.07707; X(S1): 0.04824 / 0.03856; X(S2): 0.03316 / 0.02129 |
| ff_n40C_1v95 | 0.053574 | !A0&!A1&!A2&!A3&!A4&!A5&!A6&A7&S0&S1&S2: 0.0457867, !A0&!A1&!A2&!A3&!A4&!A5&A6&!A7&!S0&S1&S2: 0.0390529, !A0&!A1&!A2&!A3&!A4&A5&!A6&!A7&S0&!S1&S2: 0.0365043, !A0&!A1&!A2&!A3&A4&!A5&!A6&!A7&!S0&!S1&S2: 0.0297705, !A0&!A1&!A2&A3&!A4&!A5&!A6&!A7&S0&S1&!S2: 0.0365065, !A0&!A1&A2&!A3&!A4&!A5&!A6&!A7&!S0&S1&!S2: 0.0297733, !A0&A1&!A2&!A3&!A4&!A5&!A6&!A7&S0&!S1&!S2: 0.0272244, !A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2: 0.0613578, A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2: 0.0204879, A0&!A1&A2&A3&A4&A5&A6&A7&S0&!S1&!S2: 0.0680935, A0&A1&!A2&A3&A4&A5&A6&A7&!S0&S1&!S2: 0.0706414, A0&A1&A2&!A3&A4&A5&A6&A7&S0&S1&!S2: 0.0773748, A0&A1&A2&A3&!A4&A5&A6&A7&!S0&!S1&S2: 0.0706449, A0&A1&A2&A3&A4&!A5&A6&A7&S0&!S1&S2: 0.077379, A0&A1&A2&A3&A4&A5&!A6&A7&!S0&S1&S2: 0.0799252, A0&A1&A2&A3&A4&A5&A6&!A7&S0&S1&S2: 0.0866544 | X(A0): 0.04420 / 0.03856; X(A1): 0.04225 / 0.04143; X(A2): 0.04170 / 0.04328; X(A3): 0.03994 / 0.04619; X(A4): 0.03973 / 0.03838; X(A5): 0.03783 / 0.04125; X(A6): 0.04036 / 0.04652; X(A7): 0.03839 / 0.04970; X(S0): 0.11446 / 0.11247; X(S1): 0.06891 / 0.05645; X(S2): 0.04732 / 0.03154 |

## Layout

![flopmux__mux8_1 layout](flopmux__mux8_1.png)

Layers: nwell light green, diff green, poly red, licon dark brown, li1 blue (pin shapes darker), mcon black, met1 purple, prBoundary black outline.

Sources: `flopmux__tt_025C_1v80.lib`, `flopmux__ss_100C_1v60.lib`, `flopmux__ff_n40C_1v95.lib`, `flopmux__mux8_1.gds`.
