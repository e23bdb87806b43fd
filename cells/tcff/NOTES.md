# tcff — notes (work in progress: NOT a library cell yet)

Status: tcff_1 is drawn, routed and LVS-clean but fails the extracted robustness bench at ss -40C. `cell.yaml` stays parked as `cell.yaml.wip`
(flopmux/cells.py builds every `cells/*/cell.yaml`; tests/test_robustness.py would fail on it).

## Circuit
Connectivity: `bench/devices.py` (21 transistors; P2 drawn as two 1.0 fingers, so 22 devices in the schematic).
Clock-gated transistors: N5, N9, P6 = 3. `flopmux__tcff_1.sch` is written by `bench/sch_tcff.py` from
`cell.yaml.wip` (the writer is now self-contained: `cells/tgff/bench/sch_tgff.py`, which it imported, is gone);
xschem netlists it to 22 X devices.

## Schematic-level sizing (bench/bench.py sch, ngspice 45, combined models, 5 fF load, CLK slew 50 ps)
15 cases = tt ss ff sf fs x -40/25/100 C at nominal supply (ss 1.60, tt/sf/fs 1.80, ff 1.95 V). Widths in um,
L 0.15; N all 0.42 except N6 = N12 = 0.65. CLK C = CLK charge per rising edge / VDD at tt 25C.

| p sizing | result | tt25 CLK->Q | worst (ss) | CLK C |
|---|---|---|---|---|
| P2 2.0 P3 P5 P7 1.0, P6 0.5, P1 P4 P8 0.42, P9 1.0 (previous) | 15/15 | 255 ps | 439 ps | 1.57 fF |
| every p 1.0 (P2 2 x 1.0), P6 0.5 | 15/15 | 198 ps | 329 ps (ss 100C) | 1.58 fF |
| every p 1.0 (P2 2 x 1.0), P6 1.0 (cell.yaml.wip) | 15/15 | 203 ps | 338 ps (ss 100C) | 2.08 fF |
| every p 1.0, P2 a single 1.0 | ss -40C FAIL (bit 2) | 222 ps | - | 2.08 fF |

Uniform 1.0 um p devices (all p diffusion 1.485..2.485) keep one gate-contact row (template PC_Y) under every
device and pass all 15 points; P2 needs both fingers.

## Layout (layout.py): hand-drawn and routed, 25 sites = 11.50 x 2.72 = 31.28 um2
Placement and wiring are in layout.py's docstring: three n islands and seven p islands, the m -> mb inverter
beside the master, li1 for every column and the dn band, met1 on six horizontal levels (no met2). Checked with
`bench/mk.py [--array]` and FLOPMUX_BUILD=/work/build_tcff3:
- Magic full DRC 0 and KLayout kit deck (feol/beol/offgrid) 0 between taps; the same 0 / 0 in rows.array with the
  kit cells (no other flopmux cell was built in that build folder); flopmux/checks/implant.py 0 (11 poly contacts).
- netgen LVS against the xschem schematic (22 devices, P2 as two 1.0 fingers): unique match, no property errors,
  no unmatched pins.
- Pins: D (2.89, 0.85)/(3.23, 0.85), CLK (6.97, 0.85)/(6.97, 1.19), Q on its strip at x 11.05 (six hits).
  OpenROAD pin_access on a LEF of this cell alone (flopmux.openroad.pin_access, 2 copies, both row
  orientations): 12 of 12 pins with access points, no failures.

## Extracted netlist (Magic, cthresh 0), bench/bench.py net, 5 fF load, CLK slew 50 ps
| corner | V | -40C | 25C | 100C |
|---|---|---|---|---|
| tt | 1.80 | pass 250ps | pass 258ps | pass 269ps |
| ss | 1.60 | FAIL bits 0, 3, 6, 8 | pass 425ps | pass 429ps |
| ff | 1.95 | pass 180ps | pass 189ps | pass 203ps |
| sf | 1.80 | pass 250ps | pass 248ps | pass 251ps |
| fs | 1.80 | pass 261ps | pass 278ps | pass 295ps |

tt 25C: CLK->Q 258 ps, CLK pin C 2.55 fF. 14 of 15 points pass; ss -40C fails every captured 1 that follows a 0:
the master write (m 0 -> 1) stalls near m = 0.8 V, mb falls from 1.6 V to 0.9 V in about 1.5 ns, and the edge
comes first (1.5 ns setup in the bench).

What was measured on the way (same bench, ss -40 / ss 25 / sf -40 unless noted):
- First routed version (20 -> 22 sites, inverter at the left end, mb on one met1 level beside m for about 5 um):
  extracted m-mb coupling 0.69 fF, fails ss -40, sf -40 (and ss 25 after a reroute). The xschem netlist passes
  all three; the Magic LVS netlist without any C (device ad/as/pd/ps only) fails ss -40 at bit 2.
- Sensitivity on that netlist: scaling every C of m (or of mb) by 0.3 passes all three; m and mb both by 0.75
  passes; the m-mb coupling alone cut to 0.2 fF passes; pm, sh, dn or nc1 by 0.3 does not help.
- Sizing tried on the extracted netlist (W edited, not re-laid out), none passes all three: P4 0.42 / 0.55 / 0.7,
  P3 x2, P6 x2 (would add a CLK transistor), P1 x2, P5 x2, N1 / N2 0.65, N6 0.84 or 1.3, N3 and/or N4 at
  L 0.25 (worse: fails everywhere), P2 1.5 + 1.5 alone. N6 1.3 with P4 0.42 fails ss -40 at bit 0 only (older
  layout and present one). N6 1.3, P4 0.42 and P2 1.5 + 1.5 together pass the three on the older layout
  (ss -40 480 ps): three P2 fingers and two N6 fingers, not drawn, not swept at schematic level.
- Present layout: m-mb coupling 0.55 fF (m on M over mb on N2 from the inverter to g7, G empty between; with
  either route cut the pair still couples 0.41-0.43 fF). With that one C set to 0.30 / 0.40 / 0.45 fF ss -40
  fails at bit 0 / bits 0,3,6,8 / bits 0,3,6,8; at 0.20 fF it passes (513 ps on the previous version).

Next: get m and mb (about 3 fF and 2 fF of wiring) apart or shorter where both cross the CLK region (m to N8,
mb to N10), e.g. a slave order that puts N8 and N10 at the master side, or met2 for one of them once the LEF
writer emits met2 obstructions; or a sizing that writes the master faster at ss -40 (re-run the schematic sweep).

## Session 2, last attempt at ss -40C (layout restored; numbers from bench.py on extracted netlists)
- Base layout: m-mb coupling 0.546 fF; 14/15 (ss -40C fails bits 0, 3, 6, 8).
- nc1 moved between m and mb (m-mb 0.409 fF): ss -40C still fails and ss 25C newly fails bit 2 (nc1 falls while
  m rises, so m-nc1 coupling hurts as much as it removed).
- Master block shifted left 0.34 um (m-mb 0.503 fF): ss -40C fails one more bit.
- Of the coupling, 0.17-0.19 fF is inside the m -> mb inverter (mb drain strip beside the m gate); the mb route
  adds ~0.31 fF, tightest where mb steps from N2 up to level G at x 7.58 under m's contact.
- Netlist edits (ss corners only): with P4 1.0, ss -40C passes only at m-mb ~0.15 fF; with P4 0.42-0.7 all three
  ss points pass at 0.25 fF (P4 0.42: also at 0.30 fF); >= 0.35 fF fails for every P4 tried.
- Next: P4 0.42 (layout and .sch), m-mb <= 0.30 fF by a supply strap or a net that rises with m between them, or
  a slave order with N8/N10 next to the inverter; then the full 15-point sweep.
