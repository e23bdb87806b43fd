# flopmux__mux8_1

8:1 routing mux X = A[S2S1S0] (tristate inverters on the data, two CMOS transmission-gate levels, output inverter; every input drives gates only)

## Function

- `X = (A0&!S2&!S1&!S0)|(A1&!S2&!S1&S0)|(A2&!S2&S1&!S0)|(A3&!S2&S1&S0)|(A4&S2&!S1&!S0)|(A5&S2&!S1&S0)|(A6&S2&S1&!S0)|(A7&S2&S1&S0)` (cell.yaml)
- `X = ((A0&!S2&!S1&!S0)|(A1&!S2&!S1&S0)|(A2&!S2&S1&!S0)|(A3&!S2&S1&S0)|(A4&S2&!S1&!S0)|(A5&S2&!S1&S0)|(A6&S2&S1&!S0)|(A7&S2&S1&S0))` (Liberty tt_025C_1v80)

## Pins

| pin | direction | C tt_025C_1v80 (pF) | C ss_100C_1v60 (pF) | C ff_n40C_1v95 (pF) |
|---|---|---|---|---|
| A0 | input | 0.001711 | 0.001668 | 0.001743 |
| A1 | input | 0.001621 | 0.001576 | 0.001659 |
| A2 | input | 0.001611 | 0.001567 | 0.001645 |
| A3 | input | 0.001651 | 0.001612 | 0.001690 |
| A4 | input | 0.001713 | 0.001662 | 0.001743 |
| A5 | input | 0.001612 | 0.001564 | 0.001647 |
| A6 | input | 0.001719 | 0.001670 | 0.001754 |
| A7 | input | 0.001711 | 0.001669 | 0.001749 |
| S0 | input | 0.013350 | 0.013158 | 0.013569 |
| S1 | input | 0.009327 | 0.009156 | 0.009419 |
| S2 | input | 0.006449 | 0.006347 | 0.006511 |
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
| tt_025C_1v80 | A0 -> X | combinational positive_unate | 0.4181 | 0.7319 | 0.1046 | 0.1651 |
| tt_025C_1v80 | A1 -> X | combinational positive_unate | 0.4178 | 0.7420 | 0.1046 | 0.1659 |
| tt_025C_1v80 | A2 -> X | combinational positive_unate | 0.4195 | 0.7526 | 0.1049 | 0.1663 |
| tt_025C_1v80 | A3 -> X | combinational positive_unate | 0.4208 | 0.7662 | 0.1049 | 0.1673 |
| tt_025C_1v80 | A4 -> X | combinational positive_unate | 0.4077 | 0.7125 | 0.1035 | 0.1673 |
| tt_025C_1v80 | A5 -> X | combinational positive_unate | 0.4075 | 0.7227 | 0.1035 | 0.1684 |
| tt_025C_1v80 | A6 -> X | combinational positive_unate | 0.4240 | 0.7735 | 0.1060 | 0.1703 |
| tt_025C_1v80 | A7 -> X | combinational positive_unate | 0.4251 | 0.7875 | 0.1060 | 0.1711 |
| tt_025C_1v80 | S0 -> X | combinational non_unate | 0.3884 | 0.5885 | 0.1048 | 0.1621 |
| tt_025C_1v80 | S1 -> X | combinational non_unate | 0.3341 | 0.5495 | 0.1048 | 0.1414 |
| tt_025C_1v80 | S2 -> X | combinational non_unate | 0.2399 | 0.3565 | 0.1022 | 0.1021 |
| ss_100C_1v60 | A0 -> X | combinational positive_unate | 0.7647 | 1.3055 | 0.1713 | 0.1956 |
| ss_100C_1v60 | A1 -> X | combinational positive_unate | 0.7647 | 1.3237 | 0.1713 | 0.1963 |
| ss_100C_1v60 | A2 -> X | combinational positive_unate | 0.7697 | 1.3445 | 0.1719 | 0.1976 |
| ss_100C_1v60 | A3 -> X | combinational positive_unate | 0.7726 | 1.3684 | 0.1719 | 0.1983 |
| ss_100C_1v60 | A4 -> X | combinational positive_unate | 0.7482 | 1.2827 | 0.1695 | 0.1957 |
| ss_100C_1v60 | A5 -> X | combinational positive_unate | 0.7482 | 1.3007 | 0.1696 | 0.1963 |
| ss_100C_1v60 | A6 -> X | combinational positive_unate | 0.7814 | 1.3865 | 0.1736 | 0.2001 |
| ss_100C_1v60 | A7 -> X | combinational positive_unate | 0.7839 | 1.4111 | 0.1737 | 0.2002 |
| ss_100C_1v60 | S0 -> X | combinational non_unate | 0.7062 | 1.0881 | 0.1715 | 0.1954 |
| ss_100C_1v60 | S1 -> X | combinational non_unate | 0.6049 | 0.9920 | 0.1716 | 0.1881 |
| ss_100C_1v60 | S2 -> X | combinational non_unate | 0.4191 | 0.6180 | 0.1677 | 0.1615 |
| ff_n40C_1v95 | A0 -> X | combinational positive_unate | 0.2658 | 0.4336 | 0.0720 | 0.1112 |
| ff_n40C_1v95 | A1 -> X | combinational positive_unate | 0.2655 | 0.4396 | 0.0719 | 0.1116 |
| ff_n40C_1v95 | A2 -> X | combinational positive_unate | 0.2659 | 0.4453 | 0.0722 | 0.1131 |
| ff_n40C_1v95 | A3 -> X | combinational positive_unate | 0.2665 | 0.4536 | 0.0721 | 0.1135 |
| ff_n40C_1v95 | A4 -> X | combinational positive_unate | 0.2584 | 0.4203 | 0.0712 | 0.1089 |
| ff_n40C_1v95 | A5 -> X | combinational positive_unate | 0.2581 | 0.4263 | 0.0712 | 0.1093 |
| ff_n40C_1v95 | A6 -> X | combinational positive_unate | 0.2677 | 0.4553 | 0.0728 | 0.1162 |
| ff_n40C_1v95 | A7 -> X | combinational positive_unate | 0.2682 | 0.4639 | 0.0728 | 0.1167 |
| ff_n40C_1v95 | S0 -> X | combinational non_unate | 0.2480 | 0.3374 | 0.0721 | 0.1019 |
| ff_n40C_1v95 | S1 -> X | combinational non_unate | 0.2143 | 0.3264 | 0.0720 | 0.0913 |
| ff_n40C_1v95 | S2 -> X | combinational non_unate | 0.1578 | 0.2245 | 0.0702 | 0.0658 |

## Power

Leakage in nW; internal energy per output transition in pJ (capacitive_load_unit x voltage_unit^2) at the same table point.

| corner | leakage (average) | leakage by state | internal energy rise / fall |
|---|---|---|---|
| tt_025C_1v80 | 0.021542 | !A0&!A1&!A2&!A3&!A4&!A5&!A6&A7&S0&S1&S2: 0.019166, !A0&!A1&!A2&!A3&!A4&!A5&A6&!A7&!S0&S1&S2: 0.0168152, !A0&!A1&!A2&!A3&!A4&A5&!A6&!A7&S0&!S1&S2: 0.0151696, !A0&!A1&!A2&!A3&A4&!A5&!A6&!A7&!S0&!S1&S2: 0.012818, !A0&!A1&!A2&A3&!A4&!A5&!A6&!A7&S0&S1&!S2: 0.0151693, !A0&!A1&A2&!A3&!A4&!A5&!A6&!A7&!S0&S1&!S2: 0.0128179, !A0&A1&!A2&!A3&!A4&!A5&!A6&!A7&S0&!S1&!S2: 0.0111704, !A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2: 0.023919, A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2: 0.00882243, A0&!A1&A2&A3&A4&A5&A6&A7&S0&!S1&!S2: 0.0262666, A0&A1&!A2&A3&A4&A5&A6&A7&!S0&S1&!S2: 0.0279155, A0&A1&A2&!A3&A4&A5&A6&A7&S0&S1&!S2: 0.0302659, A0&A1&A2&A3&!A4&A5&A6&A7&!S0&!S1&S2: 0.0279152, A0&A1&A2&A3&A4&!A5&A6&A7&S0&!S1&S2: 0.0302667, A0&A1&A2&A3&A4&A5&!A6&A7&!S0&S1&S2: 0.0319117, A0&A1&A2&A3&A4&A5&A6&!A7&S0&S1&S2: 0.0342638 | X(A0): 0.03847 / 0.02774; X(A1): 0.03691 / 0.03020; X(A2): 0.03647 / 0.03128; X(A3): 0.03505 / 0.03374; X(A4): 0.03482 / 0.02984; X(A5): 0.03329 / 0.03224; X(A6): 0.03545 / 0.03388; X(A7): 0.03388 / 0.03663; X(S0): 0.06261 / 0.07668; X(S1): 0.03647 / 0.04160; X(S2): 0.01927 / 0.02658 |
| ss_100C_1v60 | 0.068589 | !A0&!A1&!A2&!A3&!A4&!A5&!A6&A7&S0&S1&S2: 0.0731901, !A0&!A1&!A2&!A3&!A4&!A5&A6&!A7&!S0&S1&S2: 0.0698217, !A0&!A1&!A2&!A3&!A4&A5&!A6&!A7&S0&!S1&S2: 0.0726872, !A0&!A1&!A2&!A3&A4&!A5&!A6&!A7&!S0&!S1&S2: 0.06932, !A0&!A1&!A2&A3&!A4&!A5&!A6&!A7&S0&S1&!S2: 0.0724931, !A0&!A1&A2&!A3&!A4&!A5&!A6&!A7&!S0&S1&!S2: 0.0691251, !A0&A1&!A2&!A3&!A4&!A5&!A6&!A7&S0&!S1&!S2: 0.0719913, !A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2: 0.0638543, A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2: 0.0686221, A0&!A1&A2&A3&A4&A5&A6&A7&S0&!S1&!S2: 0.0664709, A0&A1&!A2&A3&A4&A5&A6&A7&!S0&S1&!S2: 0.064867, A0&A1&A2&!A3&A4&A5&A6&A7&S0&S1&!S2: 0.0674826, A0&A1&A2&A3&!A4&A5&A6&A7&!S0&!S1&S2: 0.0650608, A0&A1&A2&A3&A4&!A5&A6&A7&S0&!S1&S2: 0.0676773, A0&A1&A2&A3&A4&A5&!A6&A7&!S0&S1&S2: 0.0660707, A0&A1&A2&A3&A4&A5&A6&!A7&S0&S1&S2: 0.068685 | X(A0): 0.03100 / 0.02163; X(A1): 0.02988 / 0.02349; X(A2): 0.02955 / 0.02441; X(A3): 0.02857 / 0.02633; X(A4): 0.02823 / 0.02341; X(A5): 0.02716 / 0.02526; X(A6): 0.02890 / 0.02645; X(A7): 0.02777 / 0.02856; X(S0): 0.05188 / 0.06296; X(S1): 0.02989 / 0.03364; X(S2): 0.01581 / 0.02128 |
| ff_n40C_1v95 | 0.053574 | !A0&!A1&!A2&!A3&!A4&!A5&!A6&A7&S0&S1&S2: 0.0457867, !A0&!A1&!A2&!A3&!A4&!A5&A6&!A7&!S0&S1&S2: 0.0390529, !A0&!A1&!A2&!A3&!A4&A5&!A6&!A7&S0&!S1&S2: 0.0365043, !A0&!A1&!A2&!A3&A4&!A5&!A6&!A7&!S0&!S1&S2: 0.0297705, !A0&!A1&!A2&A3&!A4&!A5&!A6&!A7&S0&S1&!S2: 0.0365065, !A0&!A1&A2&!A3&!A4&!A5&!A6&!A7&!S0&S1&!S2: 0.0297733, !A0&A1&!A2&!A3&!A4&!A5&!A6&!A7&S0&!S1&!S2: 0.0272244, !A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2: 0.0613578, A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2: 0.0204879, A0&!A1&A2&A3&A4&A5&A6&A7&S0&!S1&!S2: 0.0680935, A0&A1&!A2&A3&A4&A5&A6&A7&!S0&S1&!S2: 0.0706414, A0&A1&A2&!A3&A4&A5&A6&A7&S0&S1&!S2: 0.0773748, A0&A1&A2&A3&!A4&A5&A6&A7&!S0&!S1&S2: 0.0706449, A0&A1&A2&A3&A4&!A5&A6&A7&S0&!S1&S2: 0.077379, A0&A1&A2&A3&A4&A5&!A6&A7&!S0&S1&S2: 0.0799252, A0&A1&A2&A3&A4&A5&A6&!A7&S0&S1&S2: 0.0866544 | X(A0): 0.04420 / 0.03339; X(A1): 0.04225 / 0.03628; X(A2): 0.04170 / 0.03749; X(A3): 0.03994 / 0.04040; X(A4): 0.03973 / 0.03563; X(A5): 0.03783 / 0.03845; X(A6): 0.04036 / 0.04054; X(A7): 0.03839 / 0.04373; X(S0): 0.07015 / 0.08702; X(S1): 0.04150 / 0.04812; X(S2): 0.02190 / 0.03130 |

## Layout

![flopmux__mux8_1 layout](flopmux__mux8_1.png)

Layers: nwell light green, diff green, poly red, licon dark brown, li1 blue (pin shapes darker), mcon black, met1 purple, prBoundary black outline.

Sources: `flopmux__tt_025C_1v80.lib`, `flopmux__ss_100C_1v60.lib`, `flopmux__ff_n40C_1v95.lib`, `flopmux__mux8_1.gds`.
