# flopmux__muxoh8_1

One-hot 8:1 switch-box mux, X = A[k] while S[k] is the only select high (static CMOS AOI2222/NAND tree; no select high -> X = 0, several high -> OR of their inputs)

## Function

- `X = (A0&S0)|(A1&S1)|(A2&S2)|(A3&S3)|(A4&S4)|(A5&S5)|(A6&S6)|(A7&S7)` (cell.yaml)
- `X = ((A0&S0)|(A1&S1)|(A2&S2)|(A3&S3)|(A4&S4)|(A5&S5)|(A6&S6)|(A7&S7))` (Liberty tt_025C_1v80)

## Pins

| pin | direction | C tt_025C_1v80 (pF) | C ss_100C_1v60 (pF) | C ff_n40C_1v95 (pF) |
|---|---|---|---|---|
| A0 | input | 0.001803 | 0.001769 | 0.001837 |
| A1 | input | 0.001836 | 0.001794 | 0.001860 |
| A2 | input | 0.001843 | 0.001796 | 0.001873 |
| A3 | input | 0.001919 | 0.001875 | 0.001956 |
| A4 | input | 0.001815 | 0.001769 | 0.001843 |
| A5 | input | 0.001822 | 0.001787 | 0.001854 |
| A6 | input | 0.001841 | 0.001797 | 0.001870 |
| A7 | input | 0.001920 | 0.001884 | 0.001952 |
| S0 | input | 0.001916 | 0.001880 | 0.001945 |
| S1 | input | 0.001872 | 0.001832 | 0.001902 |
| S2 | input | 0.001891 | 0.001848 | 0.001927 |
| S3 | input | 0.001929 | 0.001878 | 0.001953 |
| S4 | input | 0.001917 | 0.001872 | 0.001939 |
| S5 | input | 0.001879 | 0.001816 | 0.001902 |
| S6 | input | 0.001898 | 0.001855 | 0.001926 |
| S7 | input | 0.001924 | 0.001881 | 0.001949 |
| X | output | - | - | - |
| VPWR, VGND | power, ground (met1 rails) | | | |
| VPB, VNB | nwell, pwell | | | |

## Area

- 28 sites x 1 row (unithd 0.46 x 2.72 um): 12.880 x 2.720 um = 35.0336 um2 (GDS prBoundary)
- Liberty area: tt_025C_1v80 35.0336 um2, ss_100C_1v60 35.0336 um2, ff_n40C_1v95 35.0336 um2

## Timing

Tables read at input transition 0.05 ns and output load 0.005 pF (bilinear interpolation; `*` = point outside the table index, nearest index used). Times in ns.

| corner | arc | type | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | A0 -> X | combinational positive_unate | 0.2541 | 0.5148 | 0.1065 | 0.1096 |
| tt_025C_1v80 | A1 -> X | combinational positive_unate | 0.2376 | 0.4923 | 0.1019 | 0.1095 |
| tt_025C_1v80 | A2 -> X | combinational positive_unate | 0.2165 | 0.4459 | 0.0989 | 0.1095 |
| tt_025C_1v80 | A3 -> X | combinational positive_unate | 0.1861 | 0.3499 | 0.0971 | 0.1093 |
| tt_025C_1v80 | A4 -> X | combinational positive_unate | 0.2685 | 0.5147 | 0.1166 | 0.0917 |
| tt_025C_1v80 | A5 -> X | combinational positive_unate | 0.2511 | 0.4921 | 0.1122 | 0.0917 |
| tt_025C_1v80 | A6 -> X | combinational positive_unate | 0.2295 | 0.4458 | 0.1092 | 0.0916 |
| tt_025C_1v80 | A7 -> X | combinational positive_unate | 0.1984 | 0.3498 | 0.1076 | 0.0915 |
| tt_025C_1v80 | S0 -> X | combinational positive_unate | 0.2512 | 0.4792 | 0.1066 | 0.1070 |
| tt_025C_1v80 | S1 -> X | combinational positive_unate | 0.2341 | 0.4556 | 0.1019 | 0.1071 |
| tt_025C_1v80 | S2 -> X | combinational positive_unate | 0.2131 | 0.4095 | 0.0989 | 0.1070 |
| tt_025C_1v80 | S3 -> X | combinational positive_unate | 0.1819 | 0.3110 | 0.0971 | 0.1065 |
| tt_025C_1v80 | S4 -> X | combinational positive_unate | 0.2654 | 0.4789 | 0.1166 | 0.0898 |
| tt_025C_1v80 | S5 -> X | combinational positive_unate | 0.2476 | 0.4554 | 0.1122 | 0.0898 |
| tt_025C_1v80 | S6 -> X | combinational positive_unate | 0.2262 | 0.4093 | 0.1092 | 0.0898 |
| tt_025C_1v80 | S7 -> X | combinational positive_unate | 0.1942 | 0.3106 | 0.1076 | 0.0894 |
| ss_100C_1v60 | A0 -> X | combinational positive_unate | 0.4356 | 0.8117 | 0.1574 | 0.1722 |
| ss_100C_1v60 | A1 -> X | combinational positive_unate | 0.4023 | 0.7795 | 0.1504 | 0.1722 |
| ss_100C_1v60 | A2 -> X | combinational positive_unate | 0.3630 | 0.7094 | 0.1456 | 0.1722 |
| ss_100C_1v60 | A3 -> X | combinational positive_unate | 0.3067 | 0.5606 | 0.1426 | 0.1720 |
| ss_100C_1v60 | A4 -> X | combinational positive_unate | 0.4570 | 0.8094 | 0.1701 | 0.1433 |
| ss_100C_1v60 | A5 -> X | combinational positive_unate | 0.4225 | 0.7770 | 0.1631 | 0.1433 |
| ss_100C_1v60 | A6 -> X | combinational positive_unate | 0.3824 | 0.7069 | 0.1586 | 0.1433 |
| ss_100C_1v60 | A7 -> X | combinational positive_unate | 0.3252 | 0.5582 | 0.1556 | 0.1431 |
| ss_100C_1v60 | S0 -> X | combinational positive_unate | 0.4274 | 0.7597 | 0.1575 | 0.1696 |
| ss_100C_1v60 | S1 -> X | combinational positive_unate | 0.3932 | 0.7259 | 0.1504 | 0.1696 |
| ss_100C_1v60 | S2 -> X | combinational positive_unate | 0.3542 | 0.6561 | 0.1456 | 0.1696 |
| ss_100C_1v60 | S3 -> X | combinational positive_unate | 0.2964 | 0.5029 | 0.1426 | 0.1691 |
| ss_100C_1v60 | S4 -> X | combinational positive_unate | 0.4487 | 0.7569 | 0.1701 | 0.1416 |
| ss_100C_1v60 | S5 -> X | combinational positive_unate | 0.4135 | 0.7232 | 0.1631 | 0.1416 |
| ss_100C_1v60 | S6 -> X | combinational positive_unate | 0.3737 | 0.6535 | 0.1586 | 0.1416 |
| ss_100C_1v60 | S7 -> X | combinational positive_unate | 0.3149 | 0.5000 | 0.1557 | 0.1413 |
| ff_n40C_1v95 | A0 -> X | combinational positive_unate | 0.1740 | 0.3657 | 0.0845 | 0.0789 |
| ff_n40C_1v95 | A1 -> X | combinational positive_unate | 0.1647 | 0.3474 | 0.0813 | 0.0789 |
| ff_n40C_1v95 | A2 -> X | combinational positive_unate | 0.1516 | 0.3122 | 0.0790 | 0.0788 |
| ff_n40C_1v95 | A3 -> X | combinational positive_unate | 0.1324 | 0.2410 | 0.0779 | 0.0784 |
| ff_n40C_1v95 | A4 -> X | combinational positive_unate | 0.1850 | 0.3679 | 0.0935 | 0.0669 |
| ff_n40C_1v95 | A5 -> X | combinational positive_unate | 0.1751 | 0.3496 | 0.0905 | 0.0669 |
| ff_n40C_1v95 | A6 -> X | combinational positive_unate | 0.1617 | 0.3144 | 0.0883 | 0.0669 |
| ff_n40C_1v95 | A7 -> X | combinational positive_unate | 0.1419 | 0.2433 | 0.0872 | 0.0666 |
| ff_n40C_1v95 | S0 -> X | combinational positive_unate | 0.1730 | 0.3397 | 0.0845 | 0.0759 |
| ff_n40C_1v95 | S1 -> X | combinational positive_unate | 0.1633 | 0.3206 | 0.0812 | 0.0759 |
| ff_n40C_1v95 | S2 -> X | combinational positive_unate | 0.1503 | 0.2856 | 0.0790 | 0.0759 |
| ff_n40C_1v95 | S3 -> X | combinational positive_unate | 0.1307 | 0.2132 | 0.0779 | 0.0752 |
| ff_n40C_1v95 | S4 -> X | combinational positive_unate | 0.1839 | 0.3418 | 0.0935 | 0.0646 |
| ff_n40C_1v95 | S5 -> X | combinational positive_unate | 0.1737 | 0.3228 | 0.0904 | 0.0646 |
| ff_n40C_1v95 | S6 -> X | combinational positive_unate | 0.1604 | 0.2878 | 0.0882 | 0.0646 |
| ff_n40C_1v95 | S7 -> X | combinational positive_unate | 0.1402 | 0.2152 | 0.0872 | 0.0641 |

## Power

Leakage in nW; internal energy per output transition in pJ (capacitive_load_unit x voltage_unit^2) at the same table point.

| corner | leakage (average) | leakage by state | internal energy rise / fall |
|---|---|---|---|
| tt_025C_1v80 | 0.004266 | !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.00531582, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&S7: 0.00535339, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&S6&!S7: 0.00535294, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&S5&!S6&!S7: 0.00535294, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&S4&!S5&!S6&!S7: 0.00535289, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&S3&!S4&!S5&!S6&!S7: 0.00535289, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&S2&!S3&!S4&!S5&!S6&!S7: 0.00535289, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.00535294, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.00535274, !A0&!A1&!A2&!A3&!A4&!A5&!A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&S7: 0.00545318, !A0&!A1&!A2&!A3&!A4&!A5&A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&S6&!S7: 0.000451173, !A0&!A1&!A2&!A3&!A4&A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&S5&!S6&!S7: 0.000401092, !A0&!A1&!A2&!A3&A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&S4&!S5&!S6&!S7: 0.000381479, !A0&!A1&!A2&A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&S3&!S4&!S5&!S6&!S7: 0.00549903, !A0&!A1&A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&S2&!S3&!S4&!S5&!S6&!S7: 0.000495527, !A0&A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.000444619, !A0&A1&A2&A3&A4&A5&A6&A7&S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.00570131, A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.00042523, A0&!A1&A2&A3&A4&A5&A6&A7&!S0&S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.00570122, A0&A1&!A2&A3&A4&A5&A6&A7&!S0&!S1&S2&!S3&!S4&!S5&!S6&!S7: 0.00570121, A0&A1&A2&!A3&A4&A5&A6&A7&!S0&!S1&!S2&S3&!S4&!S5&!S6&!S7: 0.00570142, A0&A1&A2&A3&!A4&A5&A6&A7&!S0&!S1&!S2&!S3&S4&!S5&!S6&!S7: 0.00570136, A0&A1&A2&A3&A4&!A5&A6&A7&!S0&!S1&!S2&!S3&!S4&S5&!S6&!S7: 0.00570151, A0&A1&A2&A3&A4&A5&!A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&S6&!S7: 0.00570171, A0&A1&A2&A3&A4&A5&A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&S7: 0.00570156, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0057141, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&S7: 0.00565243, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&S6&!S7: 0.00332094, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&!S4&S5&!S6&!S7: 0.00342835, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&S4&!S5&!S6&!S7: 0.00352142, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&S3&!S4&!S5&!S6&!S7: 0.0056979, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&S2&!S3&!S4&!S5&!S6&!S7: 0.00336778, A0&A1&A2&A3&A4&A5&A6&A7&!S0&S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0034725, A0&A1&A2&A3&A4&A5&A6&A7&S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.00356552 | X(A0): 0.02721 / 0.02188; X(A1): 0.02387 / 0.01867; X(A2): 0.02106 / 0.01548; X(A3): 0.01732 / 0.01222; X(A4): 0.02829 / 0.02369; X(A5): 0.02485 / 0.02051; X(A6): 0.02213 / 0.01732; X(A7): 0.01831 / 0.01399; X(S0): 0.02723 / 0.02012; X(S1): 0.02393 / 0.01688; X(S2): 0.02114 / 0.01367; X(S3): 0.01729 / 0.01029; X(S4): 0.02823 / 0.02191; X(S5): 0.02489 / 0.01863; X(S6): 0.02221 / 0.01549; X(S7): 0.01832 / 0.01207 |
| ss_100C_1v60 | 0.017180 | !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0112495, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&S7: 0.0127118, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&S6&!S7: 0.0127113, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&S5&!S6&!S7: 0.0127113, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&S4&!S5&!S6&!S7: 0.0127113, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&S3&!S4&!S5&!S6&!S7: 0.0127113, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&S2&!S3&!S4&!S5&!S6&!S7: 0.0127113, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0127113, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0127114, !A0&!A1&!A2&!A3&!A4&!A5&!A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&S7: 0.0160865, !A0&!A1&!A2&!A3&!A4&!A5&A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&S6&!S7: 0.0213442, !A0&!A1&!A2&!A3&!A4&A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&S5&!S6&!S7: 0.0238952, !A0&!A1&!A2&!A3&A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&S4&!S5&!S6&!S7: 0.0303047, !A0&!A1&!A2&A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&S3&!S4&!S5&!S6&!S7: 0.0144722, !A0&!A1&A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&S2&!S3&!S4&!S5&!S6&!S7: 0.0197305, !A0&A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0222826, !A0&A1&A2&A3&A4&A5&A6&A7&S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0128381, A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0286916, A0&!A1&A2&A3&A4&A5&A6&A7&!S0&S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0128383, A0&A1&!A2&A3&A4&A5&A6&A7&!S0&!S1&S2&!S3&!S4&!S5&!S6&!S7: 0.0128382, A0&A1&A2&!A3&A4&A5&A6&A7&!S0&!S1&!S2&S3&!S4&!S5&!S6&!S7: 0.0128382, A0&A1&A2&A3&!A4&A5&A6&A7&!S0&!S1&!S2&!S3&S4&!S5&!S6&!S7: 0.0128382, A0&A1&A2&A3&A4&!A5&A6&A7&!S0&!S1&!S2&!S3&!S4&S5&!S6&!S7: 0.0128382, A0&A1&A2&A3&A4&A5&!A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&S6&!S7: 0.0128389, A0&A1&A2&A3&A4&A5&A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&S7: 0.0128382, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0113947, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&S7: 0.0161592, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&S6&!S7: 0.0218887, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&!S4&S5&!S6&!S7: 0.0244541, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&S4&!S5&!S6&!S7: 0.0308693, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&S3&!S4&!S5&!S6&!S7: 0.0145444, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&S2&!S3&!S4&!S5&!S6&!S7: 0.0202725, A0&A1&A2&A3&A4&A5&A6&A7&!S0&S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0228407, A0&A1&A2&A3&A4&A5&A6&A7&S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0292568 | X(A0): 0.02254 / 0.01729; X(A1): 0.01964 / 0.01488; X(A2): 0.01722 / 0.01251; X(A3): 0.01397 / 0.00997; X(A4): 0.02357 / 0.01867; X(A5): 0.02069 / 0.01626; X(A6): 0.01826 / 0.01384; X(A7): 0.01490 / 0.01132; X(S0): 0.02255 / 0.01592; X(S1): 0.01969 / 0.01343; X(S2): 0.01732 / 0.01104; X(S3): 0.01398 / 0.00847; X(S4): 0.02359 / 0.01728; X(S5): 0.02074 / 0.01480; X(S6): 0.01826 / 0.01241; X(S7): 0.01496 / 0.00983 |
| ff_n40C_1v95 | 0.012681 | !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0169556, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&S7: 0.0169582, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&S6&!S7: 0.0169588, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&S5&!S6&!S7: 0.0169587, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&S4&!S5&!S6&!S7: 0.0169588, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&S3&!S4&!S5&!S6&!S7: 0.0169583, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&S2&!S3&!S4&!S5&!S6&!S7: 0.0169588, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0169583, !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0169587, !A0&!A1&!A2&!A3&!A4&!A5&!A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&S7: 0.0169596, !A0&!A1&!A2&!A3&!A4&!A5&A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&S6&!S7: 0.000481003, !A0&!A1&!A2&!A3&!A4&A5&!A6&!A7&!S0&!S1&!S2&!S3&!S4&S5&!S6&!S7: 0.000352857, !A0&!A1&!A2&!A3&A4&!A5&!A6&!A7&!S0&!S1&!S2&!S3&S4&!S5&!S6&!S7: 0.000314912, !A0&!A1&!A2&A3&!A4&!A5&!A6&!A7&!S0&!S1&!S2&S3&!S4&!S5&!S6&!S7: 0.0169599, !A0&!A1&A2&!A3&!A4&!A5&!A6&!A7&!S0&!S1&S2&!S3&!S4&!S5&!S6&!S7: 0.000479562, !A0&A1&!A2&!A3&!A4&!A5&!A6&!A7&!S0&S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.000353507, !A0&A1&A2&A3&A4&A5&A6&A7&S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0169751, A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.000315568, A0&!A1&A2&A3&A4&A5&A6&A7&!S0&S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0169753, A0&A1&!A2&A3&A4&A5&A6&A7&!S0&!S1&S2&!S3&!S4&!S5&!S6&!S7: 0.0169753, A0&A1&A2&!A3&A4&A5&A6&A7&!S0&!S1&!S2&S3&!S4&!S5&!S6&!S7: 0.0169753, A0&A1&A2&A3&!A4&A5&A6&A7&!S0&!S1&!S2&!S3&S4&!S5&!S6&!S7: 0.0169755, A0&A1&A2&A3&A4&!A5&A6&A7&!S0&!S1&!S2&!S3&!S4&S5&!S6&!S7: 0.0169753, A0&A1&A2&A3&A4&A5&!A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&S6&!S7: 0.0169753, A0&A1&A2&A3&A4&A5&A6&!A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&S7: 0.0169753, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0169755, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&!S6&S7: 0.0169695, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&!S4&!S5&S6&!S7: 0.00907625, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&!S4&S5&!S6&!S7: 0.00926989, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&!S3&S4&!S5&!S6&!S7: 0.00944303, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&!S2&S3&!S4&!S5&!S6&!S7: 0.0169699, A0&A1&A2&A3&A4&A5&A6&A7&!S0&!S1&S2&!S3&!S4&!S5&!S6&!S7: 0.0090796, A0&A1&A2&A3&A4&A5&A6&A7&!S0&S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.00927012, A0&A1&A2&A3&A4&A5&A6&A7&S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7: 0.0094424 | X(A0): 0.03066 / 0.02565; X(A1): 0.02695 / 0.02175; X(A2): 0.02392 / 0.01786; X(A3): 0.01978 / 0.01379; X(A4): 0.03162 / 0.02784; X(A5): 0.02791 / 0.02392; X(A6): 0.02485 / 0.02004; X(A7): 0.02062 / 0.01596; X(S0): 0.03067 / 0.02357; X(S1): 0.02701 / 0.01954; X(S2): 0.02397 / 0.01569; X(S3): 0.01979 / 0.01154; X(S4): 0.03165 / 0.02573; X(S5): 0.02797 / 0.02172; X(S6): 0.02489 / 0.01788; X(S7): 0.02068 / 0.01373 |

## Layout

![flopmux__muxoh8_1 layout](flopmux__muxoh8_1.png)

Layers: nwell light green, diff green, poly red, licon dark brown, li1 blue (pin shapes darker), mcon black, met1 purple, prBoundary black outline.

Sources: `flopmux__tt_025C_1v80.lib`, `flopmux__ss_100C_1v60.lib`, `flopmux__ff_n40C_1v95.lib`, `flopmux__muxoh8_1.gds`.
