# Release 1 proof (written by `make report-release1`)

Cells: sky130_fd_sc_hd__dfxtp_1, flopmux__tcff_1, flopmux__tcff_2, flopmux__tcffr_1, flopmux__tgff_1. Every storage cell of families tcff, tcffr, tgff present in cells/*/cell.yaml at run time, and the kit's dfxtp_1; all extracted from GDS by the same Magic flow (`magic.extract`, parasitic capacitance) and simulated by the same benches in one ngspice pool of 8 processes. Run time 194 s. Measurement definitions: `flopmux/characterize/definitions.py` (delays 50 %-50 %, slews 20-80 %, setup / hold = offset pushing CLK->Q out by 10 %).

## 1. Clock-connected transistors

Counted by `flopmux/clocknets.py` from the netlists: a transistor is clock-connected when its gate is on CLK or on a net that is a logic function of CLK only (found by topology).

| cell | schematic netlist | extracted netlist | clock nets (extracted) | paper |
|---|---|---|---|---|
| dfxtp_1 | 12 of 24 | 12 of 24 | a_193_47#, a_27_47#, clk | - |
| tcff_1 | 3 of 23 | 3 of 23 | clk | 3 |
| tcff_2 | 3 of 25 | 3 of 25 | clk | 3 |
| tcffr_1 | 3 of 26 | 3 of 26 | clk | - |
| tgff_1 | 12 of 24 | 12 of 24 | a_27_47#, a_291_285#, clk | 12 |

(dfxtp_1: schematic netlist = the kit's sky130_fd_sc_hd.spice subcircuit.)

## 2. Timing after extraction

CLK capacitance: charge from the CLK source over an edge / VDD at slew 0.1225 ns (the Liberty definition, bench seq_pins), mean of rise and fall. CLK->Q at CLK slew 0.05 ns and Q load 0.005 pF. Setup / hold: clock and data slew 0.05 ns, Q load 0.003434554 pF, for D rising / falling.

### tt_025C_1v80

| cell | CLK cap fF | CLK->Q rise ns | CLK->Q fall ns | setup rise/fall ns | hold rise/fall ns |
|---|---|---|---|---|---|
| dfxtp_1 | 2.041 | 0.323 | 0.324 | 0.069 / 0.115 | -0.033 / -0.038 |
| tcff_1 | 2.533 | 0.228 | 0.258 | 0.440 / 0.419 | -0.296 / -0.131 |
| tcff_2 | 2.533 | 0.227 | 0.270 | 0.430 / 0.417 | -0.296 / -0.127 |
| tcffr_1 | 2.694 | 0.304 | 0.342 | 0.469 / 0.428 | -0.309 / -0.129 |
| tgff_1 | 1.676 | 0.356 | 0.438 | 0.102 / 0.096 | -0.036 / -0.021 |

### ss_100C_1v60

| cell | CLK cap fF | CLK->Q rise ns | CLK->Q fall ns | setup rise/fall ns | hold rise/fall ns |
|---|---|---|---|---|---|
| dfxtp_1 | 1.996 | 0.523 | 0.537 | 0.138 / 0.213 | -0.069 / -0.052 |
| tcff_1 | 2.472 | 0.390 | 0.429 | 0.684 / 0.707 | -0.449 / -0.196 |
| tcff_2 | 2.472 | 0.395 | 0.446 | 0.663 / 0.705 | -0.449 / -0.190 |
| tcffr_1 | 2.633 | 0.536 | 0.581 | 0.732 / 0.718 | -0.494 / -0.188 |
| tgff_1 | 1.628 | 0.605 | 0.747 | 0.188 / 0.177 | -0.067 / -0.017 |

## 3. Energy per clock cycle

tt_025C_1v80, clock 100 MHz (10 ns), CLK and D slew 0.05 ns, Q load 0.005 pF, window of 20 cycles after 2 warm-up cycles. VDD: energy drawn from VPWR. CLK: VDD x the charge the CLK source delivers on its rising half-periods (C V^2 of the clock pin, paid by the clock driver). 0 % activity: mean of D held 0 and D held 1; 10 %: D toggles on that fraction of the cycles. Comparison only, no pass mark.

| cell | activity | D toggles | from VDD fJ | from CLK fJ | total fJ | total vs dfxtp_1 | total vs tgff_1 | paper (TCFF vs TGFF) |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | 0% | 0 | 41.869 | 6.593 | 48.462 | 1.00 (0% less) | 1.07 (7% more) | - |
| dfxtp_1 | 10% | 2 | 46.412 | 6.593 | 53.005 | 1.00 (0% less) | 1.07 (7% more) | - |
| tcff_1 | 0% | 0 | -0.001 | 8.196 | 8.195 | 0.17 (83% less) | 0.18 (82% less) | 75% less |
| tcff_1 | 10% | 2 | 7.924 | 8.209 | 16.133 | 0.30 (70% less) | 0.33 (67% less) | 66% less |
| tcff_2 | 0% | 0 | 0.001 | 8.191 | 8.192 | 0.17 (83% less) | 0.18 (82% less) | 75% less |
| tcff_2 | 10% | 2 | 8.420 | 8.204 | 16.624 | 0.31 (69% less) | 0.34 (66% less) | 66% less |
| tcffr_1 | 0% | 0 | -0.008 | 8.714 | 8.706 | 0.18 (82% less) | 0.19 (81% less) | - |
| tcffr_1 | 10% | 2 | 8.458 | 8.725 | 17.183 | 0.32 (68% less) | 0.35 (65% less) | - |
| tgff_1 | 0% | 0 | 39.954 | 5.406 | 45.360 | 0.94 (6% less) | 1.00 (0% less) | - |
| tgff_1 | 10% | 2 | 44.199 | 5.406 | 49.606 | 0.94 (6% less) | 1.00 (0% less) | - |

## 4. Minimum working supply

Lowest VDD at which the functional walk of `functional.vectors` (data bits (1, 0, 1, 1, 0, 0, 1, 0): D set, CLK up, D toggled, CLK down: captured and held at every bit, expected values from the Verilog model) reads right at every sample, 100 ns per vector = clock period 400 ns (2.5 MHz), slews 0.05 ns, 0.01 pF on Q; bisection from [0.2, nominal] V to 5 mV, 7 supplies per round (assumes a single pass/fail threshold; every round's verdicts are kept).

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | tt_n40C_1v80 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| dfxtp_1 | 0.750 | 0.692 | 0.815 | 0.904 | 0.991 |
| tcff_1 | 0.979 | 0.769 | 1.111 | 1.200 | 1.283 |
| tcff_2 | 0.963 | 0.765 | 1.111 | 1.200 | 1.283 |
| tcffr_1 | 0.938 | 0.816 | 1.107 | 1.196 | 1.305 |
| tgff_1 | 0.754 | 0.721 | 0.811 | 0.908 | 0.995 |

(V; the corner names give process and temperature, their nominal supply is the bisection's upper end.)

## 5. CLK slew sweep

CLK slew 0.01 .. 1.5 ns (`definitions.slew_axis`), Q load 0.005 pF, extracted netlists: at every slew the cell captures 1 then 0 (Q checked settled before and after each edge by `sequential._edge_arc_job`; a failed capture is an error above). CLK->Q rise / fall ns.

### tt_025C_1v80

| cell | 0.010 | 0.023 | 0.053 | 0.122 | 0.282 | 0.651 | 1.500 | captures |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | 0.309 / 0.310 | 0.314 / 0.315 | 0.325 / 0.326 | 0.350 / 0.351 | 0.396 / 0.395 | 0.458 / 0.455 | 0.531 / 0.523 | 14 of 14 |
| tcff_1 | 0.213 / 0.245 | 0.219 / 0.250 | 0.229 / 0.259 | 0.250 / 0.279 | 0.295 / 0.320 | 0.378 / 0.389 | 0.492 / 0.475 | 14 of 14 |
| tcff_2 | 0.213 / 0.257 | 0.218 / 0.261 | 0.229 / 0.271 | 0.250 / 0.290 | 0.295 / 0.331 | 0.383 / 0.400 | 0.509 / 0.487 | 14 of 14 |
| tcffr_1 | 0.290 / 0.328 | 0.295 / 0.333 | 0.306 / 0.343 | 0.327 / 0.362 | 0.373 / 0.405 | 0.467 / 0.483 | 0.611 / 0.589 | 14 of 14 |
| tgff_1 | 0.342 / 0.423 | 0.346 / 0.428 | 0.357 / 0.439 | 0.382 / 0.463 | 0.427 / 0.508 | 0.487 / 0.568 | 0.552 / 0.631 | 14 of 14 |

![CLK->Q against CLK slew, tt_025C_1v80](release1_sweep_tt_025C_1v80.png)

x: CLK slew ns (log scale), y: CLK->Q ns (mean of rise and fall). Colours: dfxtp_1 blue, tcff_1 orange, tcff_2 green, tcffr_1 red, tgff_1 purple

### ss_100C_1v60

| cell | 0.010 | 0.023 | 0.053 | 0.122 | 0.282 | 0.651 | 1.500 | captures |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | 0.506 / 0.521 | 0.512 / 0.527 | 0.525 / 0.539 | 0.555 / 0.568 | 0.623 / 0.635 | 0.746 / 0.756 | 0.940 / 0.943 | 14 of 14 |
| tcff_1 | 0.372 / 0.412 | 0.378 / 0.418 | 0.392 / 0.431 | 0.420 / 0.457 | 0.477 / 0.511 | 0.603 / 0.629 | 0.841 / 0.839 | 14 of 14 |
| tcff_2 | 0.378 / 0.429 | 0.384 / 0.435 | 0.398 / 0.448 | 0.426 / 0.474 | 0.483 / 0.528 | 0.610 / 0.646 | 0.858 / 0.856 | 14 of 14 |
| tcffr_1 | 0.520 / 0.565 | 0.525 / 0.571 | 0.538 / 0.583 | 0.566 / 0.609 | 0.623 / 0.663 | 0.751 / 0.785 | 1.015 / 1.015 | 14 of 14 |
| tgff_1 | 0.588 / 0.730 | 0.594 / 0.736 | 0.608 / 0.749 | 0.637 / 0.778 | 0.703 / 0.845 | 0.823 / 0.966 | 1.010 / 1.151 | 14 of 14 |

![CLK->Q against CLK slew, ss_100C_1v60](release1_sweep_ss_100C_1v60.png)

x: CLK slew ns (log scale), y: CLK->Q ns (mean of rise and fall). Colours: dfxtp_1 blue, tcff_1 orange, tcff_2 green, tcffr_1 red, tgff_1 purple

## 6. Planted cut

A copy of the layout per CLK-gated transistor with that transistor's gate poly cut off on both sides of its channel (`flopmux/checks/damage.py: cut_clock_gate`), put through the checks (`flopmux/checks/plantedcut.py`): Magic and KLayout DRC of the cell between kit taps (error counts), strict netgen LVS, and the extracted netlist's functional walk against the Verilog model at tt_025C_1v80 and ss_100C_1v60. `make test` runs the same (tests/test_planted_cut.py).

| cell | cut channel (x0, y0, x1, y1 um) | Magic DRC | KLayout DRC | LVS | sim tt_025C_1v80 | sim ss_100C_1v60 |
|---|---|---|---|---|---|---|
| tcff_1 | (7.005, 0.235, 7.155, 0.655) | 14 | 3 | caught | caught: 1 wrong samples | caught: 1 wrong samples |
| tcff_1 | (7.005, 1.485, 7.155, 2.485) | 5 | 4 | caught | missed | missed |
| tcff_1 | (7.465, 0.235, 7.615, 0.655) | 14 | 3 | caught | caught: 14 wrong samples | caught: 14 wrong samples |
| tgff_1 | (0.415, 0.235, 0.565, 0.655) | 19 | 6 | caught | caught: 17 wrong samples | caught: 16 wrong samples |
| tgff_1 | (0.415, 2.065, 0.565, 2.485) | 4 | 3 | caught | missed | missed |

## 7. Monte Carlo (local mismatch)

Models of the corner's `<process>_mm` section of sky130.lib.spice (MC_MM_SWITCH=1: per-device AGAUSS mismatch), 200 samples per cell and corner in decks of 20 (one random seed per deck). Each sample writes 0, 1, 0, 1 (CLK->Q of each write after the first) then holds with D at the opposite value; a failure is a wrong or unsettled Q at any check.

| corner | cell | samples | failures | Q | CLK->Q mean ns | sd ns | min ns | max ns |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | tcff_1 | 200 | 0 | rise | 0.2285 | 0.0119 | 0.1949 | 0.2635 |
| tt_025C_1v80 | tcff_1 | 200 | 0 | fall | 0.2588 | 0.0090 | 0.2359 | 0.2824 |
| tt_025C_1v80 | tcff_2 | 200 | 0 | rise | 0.2280 | 0.0133 | 0.1955 | 0.2845 |
| tt_025C_1v80 | tcff_2 | 200 | 0 | fall | 0.2698 | 0.0088 | 0.2481 | 0.2944 |
| ss_100C_1v60 | tcff_1 | 200 | 0 | rise | 0.3922 | 0.0275 | 0.3193 | 0.4796 |
| ss_100C_1v60 | tcff_1 | 200 | 0 | fall | 0.4307 | 0.0198 | 0.3840 | 0.4802 |
| ss_100C_1v60 | tcff_2 | 200 | 0 | rise | 0.3978 | 0.0309 | 0.3252 | 0.5372 |
| ss_100C_1v60 | tcff_2 | 200 | 0 | fall | 0.4471 | 0.0194 | 0.3988 | 0.5058 |

