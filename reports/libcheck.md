# The Liberty against the independent bench

Written by `make report-libcheck` (python -m flopmux.checks.libcheck); do not edit. The bench: flopmux/checks/libcheck (own decks and measurements, sharing only the definitions with the characteriser); tolerances: flopmux/checks/libcheck/limits.py; the same rows are `make test`'s tests/test_libcheck.py.

23 cells x 3 corners, 8057 rows, 0 failed. Per entry kind and corner: rows compared: the largest |lib - sim| / |sim|, and the largest |lib - sim| as a share of the tolerance (constraints: `make test` holds the bracket limits.bracket(kind, lib); here sim is the bench's own limit, bisected to 0.5 ps; exact kinds: rows equal).

| kind | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| delay | 209: 0.34 % / 0.03 tol | 209: 0.30 % / 0.03 tol | 209: 0.22 % / 0.02 tol |
| transition | 209: 4.87 % / 0.49 tol | 209: 3.23 % / 0.32 tol | 209: 4.73 % / 0.47 tol |
| three_state_enable | 12: 0.03 % / 0.00 tol | 12: 0.06 % / 0.01 tol | 12: 0.11 % / 0.01 tol |
| three_state_disable | 12: 0.79 % / 0.08 tol | 12: 2.23 % / 0.22 tol | 12: 0.55 % / 0.06 tol |
| setup | 10: 0.57 % / 0.06 tol | 10: 0.81 % / 0.08 tol | 10: 1.05 % / 0.11 tol |
| hold | 10: 0.73 % / 0.07 tol | 10: 0.49 % / 0.05 tol | 10: 3.49 % / 0.16 tol |
| recovery | 1: 0.12 % / 0.01 tol | 1: 0.20 % / 0.02 tol | 1: 0.57 % / 0.06 tol |
| removal | 1: 0.34 % / 0.03 tol | 1: 0.20 % / 0.02 tol | 1: 0.36 % / 0.04 tol |
| min_pulse_width | 10: 0.75 % / 0.07 tol | 10: 0.44 % / 0.04 tol | 10: 0.61 % / 0.06 tol |
| capacitance | 304: 1.05 % / 0.11 tol | 304: 1.57 % / 0.16 tol | 304: 0.92 % / 0.09 tol |
| internal_power | 229: 1.76 % / 0.18 tol | 229: 6.97 % / 0.70 tol | 229: 2.96 % / 0.16 tol |
| leakage | 357: 180.54 % / 0.09 tol | 357: 14.29 % / 0.00 tol | 357: 1.28 % / 0.13 tol |
| timing_sense | 117: 117 equal | 117: 117 equal | 117: 117 equal |
| timing_type | 135: 135 equal | 135: 135 equal | 135: 135 equal |
| function | 1039: 1039 equal | 1015: 1015 equal | 1026: 1026 equal |
| three_state | 20: 20 equal | 20: 20 equal | 20: 20 equal |
| structure | 23: 23 equal | 23: 23 equal | 23: 23 equal |

Per kind, the row nearest its tolerance (values in ns, pF, pJ, nW):

- muxoh8_1 tt_025C_1v80 delay A2->X positive_unate cell_rise[4][0]: lib 0.232821 sim 0.233608 tol 0.0233608 ok worst of 3 states (0.03 tol)
- tcffr_1 tt_025C_1v80 transition CLK->Q rising_edge rise_transition[0][0]: lib 0.0514756 sim 0.0490832 tol 0.00490832 ok (0.49 tol)
- rbtri_1 ff_n40C_1v95 three_state_enable EN->Z enable fall_transition[3][6] (data 0): lib 0.70188 sim 0.702643 tol 0.0702643 ok (0.01 tol)
- trkbuf_1 ss_100C_1v60 three_state_disable ENBA->A disable cell_rise[5][1] (data 0): lib -0.0131018 sim -0.0134009 tol 0.00134009 ok (0.22 tol)
- tgff_1 ff_n40C_1v95 setup D setup_rising rise_constraint[2][2]: lib 0.114746 sim 0.113551 tol 0.0113551 ok ref 5.500: d=0.2927; 0.1275: pass d=0.3027; 0.1043: fail d=0.3430 (pushed out 1.17x); sim: the limit bisected to 0.5 ps (0.11 tol)
- tgff_1 ff_n40C_1v95 hold D hold_rising rise_constraint[0][0]: lib -0.0216146 sim -0.0223958 tol 0.005 ok ref 3.017: d=0.2802; -0.0166: pass d=0.2763; -0.0266: fail (Q ends at 1.00 VDD); sim: the limit bisected to 0.5 ps (0.16 tol)
- tcffr_1 ff_n40C_1v95 recovery RESET_B recovery_rising rise_constraint[0][1]: lib 0.385156 sim 0.387375 tol 0.0387375 ok ref 3.425: d=0.1785; 0.4280: pass d=0.1695; 0.3501: fail d=0.2353 (pushed out 1.32x); sim: the limit bisected to 0.5 ps (0.06 tol)
- tcffr_1 ff_n40C_1v95 removal RESET_B removal_rising rise_constraint[2][1]: lib -0.786719 sim -0.789544 tol 0.0789544 ok ref 4.667: d=-; -0.7152: pass; -0.8741: fail (Q ends at 1.00 VDD); sim: the limit bisected to 0.5 ps (0.04 tol)
- tcff_1 tt_025C_1v80 min_pulse_width CLK min_pulse_width fall_constraint[1]: lib 0.696224 sim 0.701471 tol 0.0701471 ok ref 2.833: d=0.3319, 0.3550; 0.7736: pass d=0.2690, pass d=0.3448; 0.6329: fail (Q ends at 0.00 VDD), fail d=0.4030 (pushed out 1.14x); sim: the limit bisected to 0.5 ps (0.07 tol)
- mux8_1 ss_100C_1v60 capacitance S1 rise_capacitance: lib 0.00917638 sim 0.00903459 tol 0.000903459 ok worst of 16 states (0.16 tol)
- muxoh16_1 ss_100C_1v60 internal_power S1->X fall_power[0][4]: lib 0.00272096 sim 0.00254366 tol 0.000254366 ok worst of 3 states (0.70 tol)
- muxoh16_1 ff_n40C_1v95 leakage leakage when !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!A8&!A9&!A10&!A11&!A12&!A13&A14&!A15&!S0&!S1&!S2&!S3&!S4&!S5&!S6&!S7&!S8&!S9&!S10&!S11&!S12&!S13&S14&!S15: lib 0.00048113 sim 0.000475068 tol 4.75068e-05 ok DC operating point (0.13 tol)

Bench time: 247 s wall on 8 workers, 27.4 CPU-min (Python and ngspice; runs found in build/libcheck-cache cost nothing: clear it to time a cold run).
Most expensive (CPU, Python and ngspice): muxoh16_1 ff_n40C_1v95 285 s, muxoh16_1 ss_100C_1v60 263 s, muxoh16_1 tt_025C_1v80 256 s, mux8_1 tt_025C_1v80 63 s, muxoh8_1 ff_n40C_1v95 62 s.
