"""Measurement definitions, written once. Every bench, the Liberty writer and the re-simulation use these.

Thresholds follow the kit's sky130_fd_sc_hd__tt_025C_1v80.lib header:
  input/output_threshold_pct_rise/fall 50      -> delays are 50 % input to 50 % output
  slew_lower/upper_threshold_pct_rise/fall 20/80, slew_derate_from_library 1.0
                                               -> a transition value is the raw 20-80 % time
Input stimulus: an ideal linear ramp whose 20-80 % time is the table slew (0-100 % = slew / 0.6), the same
ramp as the kit's driver_model "ramp" / normalized_driver_waveform.
Internal power (pJ): energy drawn from VPWR (VPB tied to it) over the edge window minus 1/2 C_load VDD^2;
this reproduces the kit's convention (its inv_1 rise_power -> +C V^2/2, fall_power -> -C V^2/2 at large load).
"""
from __future__ import annotations
import functools
import re
from ..tools import KIT_LIB, ToolError

# thresholds (fractions of VDD) and derate, as in the kit lib header
DELAY_TH = 0.50
SLEW_LO, SLEW_HI = 0.20, 0.80
SLEW_DERATE = 1.0
LIB_THRESHOLDS = {"input_threshold_pct_fall": 50.0, "input_threshold_pct_rise": 50.0,
                  "output_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
                  "slew_derate_from_library": SLEW_DERATE,
                  "slew_lower_threshold_pct_fall": 100 * SLEW_LO, "slew_lower_threshold_pct_rise": 100 * SLEW_LO,
                  "slew_upper_threshold_pct_fall": 100 * SLEW_HI, "slew_upper_threshold_pct_rise": 100 * SLEW_HI}

# table axes (ns, pF)
N_AXIS = 7
SLEW_MIN, SLEW_MAX = 0.01, 1.5
LOAD_MIN = 0.0005
INPUT_MAX_TRANSITION = 1.5          # input pins, as the kit


def geometric(lo, hi, n=N_AXIS):
    return [lo * (hi / lo) ** (k / (n - 1)) for k in range(n)]


def slew_axis():
    return geometric(SLEW_MIN, SLEW_MAX)


def load_axis(max_cap):
    return geometric(LOAD_MIN, max_cap)


def ramp(slew):
    """0-100 % duration (ns) of the linear input ramp whose 20-80 % time, derated, is `slew`."""
    return slew * SLEW_DERATE / (SLEW_HI - SLEW_LO)


# input pin capacitance: charge drawn from the ideal input source over a whole edge window / VDD,
# at this (slew index, load index) point of the timing deck (Miller charge included)
CAP_POINT = (3, 0)

# The worst case wherever Liberty keeps one number (the file says min_pulse_width_mode max):
# - a pin's capacitance: the largest over every state it sees (characterize._merge keeps the largest any bench
#   gives): a combinational input over every side state of each of its arcs (at CAP_POINT); a stored cell's
#   input over its quiet states (sequential.seq_pins: rise and fall each on its own), a latch's data pin also in
#   its transparent state (the data -> Q arc, sequential.clk_to_q); input internal power per slew likewise;
# - min_pulse_width: per pulse (clock high and low for a ff, the open level for a latch, the clear / preset
#   active level) and slew the larger of the two data values, each written over the opposite stored value
#   (clear / preset: q the opposite of the forced value), with the pulse of MPW_* (below the bisection's);
# - combinational arcs: every side state of the arc's candidate set (logic.arc_side_states: the other inputs'
#   states in which the output follows, or inverts, the input); each table point stores the largest value over
#   those states (delays, transitions, internal power). A non-unate arc (a binary mux's select)
# is written as two timing groups, positive_unate (output follows the input) and negative_unate (inverts it),
# as the kit writes its mux2 / mux4 select arcs: each is the worst over its own side states, so no edge pairing
# is lost and STA picks the sense it needs; no `when` conditions, since a fabric's selects come from
# configuration bits the timing run does not know. An arc with at most ARC_FULL_STATES side states gets full
# tables in every state; one with more is screened: every state at the SCREEN_POINTS (table corners, centre and
# CAP_POINT; SCREEN_DECK instances per deck), then full tables for the states that are the largest in any table
# at any screening point (up to SCREEN_TOL: relative, and absolute in ns / pJ: a smallest set of states such that
# one of them is within it of the largest screened value everywhere), and the Liberty table is the point-wise max
# over those full tables.
ARC_FULL_STATES = 2
SCREEN_TOL = (0.01, 0.001, 0.0002)
SCREEN_POINTS = ((0, 0), (0, 6), (6, 0), (6, 6), (3, 3), CAP_POINT)
SCREEN_DECK = 12

# per-edge simulation window (ns): input ramp + EDGE_SETTLE; the output must be within SETTLE_TOL*VDD of its
# rail at the window's end or the bench raises (window too short)
EDGE_SETTLE = {"tt": 8.0, "ss": 12.0, "ff": 10.0, "sf": 10.0, "fs": 10.0}   # ff_n40C: hvt pull-ups are slow cold
SETTLE_TOL = 0.02
EDGE_START = 0.1
# transient maximum step and options of the stored-cell decks (sequential.py: clock -> Q, pins, bisections) and the
# functional check. Criterion (tests/test_char_ngspice.py::test_tran_step_accuracy): every delay and transition
# within max(3 %, 1.5 ps), every internal power within max(3 %, 0.5 fJ), every pin capacitance within 3 % of the
# same deck at the reference settings REF_TRAN_STEP / REF_TRAN_OPTIONS. 20p at ngspice's default chgtol meets it
# on tgff_1 CLK->Q s0/s6 (0.71 / 0.82 of the limit); ARC_TRAN_* below would cost the stored cells more (tgff_1 at
# tt: 237 CPU-s against 135: their programming sequences hold many more resolved edges).
TRAN_STEP = "20p"
TRAN_OPTIONS = "trtol=1 reltol=1e-4"
# combinational arcs (benches.arc_job) and three-state arcs (sequential._tristate_job). chgtol: ngspice's
# truncation-error control ignores charge changes below chgtol (default 1e-14 C). A 0.5-5 fF output swinging
# 1.8 V moves 1-10 fC, so at the default the step through a fast output edge was bounded only by the maximum
# step: with 20p, transitions of ~30-50 ps edges came out up to 3 ps (6 %) long -- muxoh4_1 S1->X fall_transition
# slew 5 load 0: 50.3 ps against 47.2 ps (2.0x the limit); inv_4, tgff_1, muxoh8_1, buf_4 at 0.4-1.0 of it.
# With chgtol=1e-16 the step control resolves every edge and the maximum step only bounds the quiet stretches:
# 100p meets the criterion on every deck type measured (inv_4 rows s0/s3 tt, s0 ss/ff; inv_1 slow-input rows
# s5/s6 tt, s5 ss; muxoh8_1 s0/s6; muxoh4_1 S1 s5 tt / s0 ff; rbtri_1 enable/disable s3 tt, s0 ss; buf_4 s0) at
# <= 0.29 of the limit except inv_4 s0 ss fall_power (0.78: the quiet stretches' integration); 200p misses it
# there (1.55). A muxoh4_1 row deck takes ~40 % fewer time points than at 20p / default chgtol.
ARC_TRAN_STEP = "100p"
ARC_TRAN_OPTIONS = "trtol=1 reltol=1e-4 chgtol=1e-16"
# reference settings of the criterion: within 0.02 of its limits of a 0.5 ps / chgtol 1e-17 run (muxoh4_1 rows)
REF_TRAN_STEP = "2p"
REF_TRAN_OPTIONS = "trtol=1 reltol=1e-4 chgtol=1e-17"

# area: sites x 0.46 um x 2.72 um (unithd) per row
SITE_W, SITE_H = 0.46, 2.72


def area(spec):
    """sites x 0.46 um x the cell height (2.72 um per row: double-height cells count both rows)."""
    return round(int(spec.params["sites"]) * SITE_W * SITE_H * spec.rows, 6)


# tie cells: DC level check with a resistive load of TIE_LOAD_R to the opposite rail on each output
TIE_LOAD_R = 1e6
TIE_HI_MIN, TIE_LO_MAX = 0.99, 0.01

# leakage: DC operating point per input state, gmin lowered so it does not swamp pA-level currents
LEAK_GMIN = 1e-16

# functional check: vector period, input slew, output load, sample point, logic thresholds
FUNC_PERIOD = 2.0          # ns
FUNC_SLEW = 0.05           # ns (20-80 %)
FUNC_LOAD = 0.010          # pF on every output
FUNC_SAMPLE = 0.9          # fraction of the period after the vector is applied
FUNC_VIL, FUNC_VIH = 0.2, 0.8
# stored cells: retention holds of the functional check (ns); a node held only by its charge decays in ~1 ms
# through leakage and the deck's rshunt (1e12 Ohm to ground on every node)
FUNC_RETENTION = 5e6

# sequential cells: setup/hold = data-to-clock offset that pushes CLK->Q out by 10 %
SETUP_HOLD_PUSHOUT = 0.10
# Precisely (sequential.Probe): a constraint (setup, hold, recovery, removal; min_pulse_width with the pulse
# width as offset) is the smallest offset, 50 % to 50 %, at which the cell stores the right value and the
# delay to the output (clock -> Q for a ff, data -> Q for a latch's setup, the pulse's capturing / forcing edge
# for a pulse) is at most (1 + SETUP_HOLD_PUSHOUT) x its value at the relaxed offset of the same deck-set.
# Wrong capture, an output crossing 50 % the wrong way, or no output edge count as failure; where the output
# must not move (latch hold, removal) only those count. Written as Liberty violation_delay_degrade_pct.
VIOLATION_DELAY_DEGRADE_PCT = 100 * SETUP_HOLD_PUSHOUT
# bisection: BISECT_POINTS offsets per deck (one ngspice process), rounds narrow the bracket [largest failing,
# smallest passing] until it is at most BISECT_RES ns wide; the result is its passing end. The first round's
# span (sequential.constraint_probes) is widened by its own width up to BISECT_WIDEN times to find a bracket
BISECT_POINTS = 3
BISECT_RES = 0.002
BISECT_MAX_ROUNDS = 8
BISECT_WIDEN = 3
# bisection decks' maximum time step: delays within 0.2 % of TRAN_STEP's (the pass/fail verdict compares
# delays of one deck), at half the cost
BISECT_TRAN_STEP = "50p"
# min_pulse_width pulse (sequential.Wave.pulse): width w 50 % to 50 %, each edge at the table slew's slope (20-80 %
# time = slew, 0-100 % ramp r = ramp(slew)); for w < r the ramps meet and the pulse is a truncated triangle of
# peak min(VDD, VDD/2 + VDD w / (2 r)) away from the rest level (w <= 0: no pulse). The pulse passes under
# the Probe definition above: the new value stored, the delay from the capturing / forcing edge (50 %) within
# SETUP_HOLD_PUSHOUT of the relaxed pulse's (width r + MPW_RELAXED_ABOVE_RAMP); a pulse that never switches
# the cell leaves q as it was and fails. Bisection (BISECT_*) over [MPW_WIDTH_LO, r + MPW_SPAN_ABOVE_RAMP]
# (widened as any Probe's), the width not floored at r: the table holds the measured limit at every slew, > 0
# since a width <= 0 never passes. A cell that switches below VDD/2 may pass at any width that crosses 50 %
# with a slow ramp (cfglat_1 writing 0 at ff_n40C_1v95, slew 1.5 ns: 0.001 ns); the table then holds the
# other data value's limit.
MPW_WIDTH_LO = 0.005
MPW_SPAN_ABOVE_RAMP = 1.5
MPW_RELAXED_ABOVE_RAMP = 2.0
# relaxed offset (the push-out reference): both ramps complete plus this margin (ns). The reference must be the
# settled delay: tcff_1's CLK->Q at ss_100C grows from 0.296 ns with D 1.2 ns before CLK to 0.349 ns with D
# 2.6 ns or more before it (internal nodes still settling), so with a 0.6 ns margin every later offset "pushed
# out" past 10 % and the bisection found no bracket. 3 ns: the same reference for every other cell.
RELAXED_MARGIN = 3.0
# clock -> Q (sequential._edge_arc_job, kind 'edge'): D changes (50 %) at least this long before every measured
# clock / enable edge (50 %), or the corner's EDGE_SETTLE where that is longer, so the delay is the settled one:
# at least twice the largest setup of any storage cell at any corner (the TCFF cells need up to 2.3 ns at
# ss -40 C; at ss_100C_1v60 D changing 0.6 ns before CLK pushed tcff_1's CLK->Q fall from 0.372 to 0.502 ns)
CLK_Q_DATA_LEAD = 5.0
# constraint tables: 3x3 over (related pin transition, constrained pin transition), the kit's vio_3_3_1 /
# constraint_3_0_1 axes; output load while measuring them (pF)
CONSTRAINT_AXIS = (0.01, 0.5, 1.5)
CONSTRAINT_LOAD = 0.0034345540
CONSTRAINT_SETTLE = {"tt": 1.2, "ss": 2.0, "ff": 1.0, "sf": 1.6, "fs": 1.6}   # ns after the last edge
# programming of a stored value before each measurement (logic.program): one edge per PROG_STEP at PROG_SLEW
PROG_STEP = 0.6
PROG_SLEW = 0.02
# input pins of stored cells: energy / charge window after an input edge besides its ramp (ns)
INPUT_SETTLE = 2.0
# three-state outputs (sequential._tristate_job): enable arc: a switch (1 Ohm) holds the output at the opposite
# rail until TRI_RELEASE ns before the enable edge, then it floats and is driven (50 %-50 % delay, 20-80 %
# transition); disable arc: the output held at VDD/2 by an ideal source, delay = enable-pin 50 % to the driver's
# current into it falling to TRI_DISABLE_FRAC of its enabled value (load-independent); transitions 0 (scalar),
# as the kit writes them
TRI_RELEASE = 0.2
TRI_DISABLE_FRAC = 0.1
# functional check of a three-state output: two instances, output pulled by FUNC_TRI_R to VDD in one and to
# ground in the other, no other load; both high -> 1, both low -> 0, following the pulls -> z. 200 kOhm: a
# floating output (its own few fF) passes 80 % within the sample time (R C < FUNC_PERIOD * FUNC_SAMPLE / ln 5
# for up to ~5 fF); a driver of up to ~50 kOhm on-resistance stays above 80 % against it
FUNC_TRI_R = 200e3
# functional check of an inout pin: the testbench drives it through a switch of this on-resistance (Ohm) and
# opens the switch to release it (value z)
FUNC_DRIVE_R = 100
# a vector in which an inout floats (released by the cell and the testbench) lasts this long (ns): an inout
# carries its input gates and both drivers' diffusions (~5-8 fF, R C ~ 1.6 ns with FUNC_TRI_R), more than the
# few fF FUNC_PERIOD is sized for; sampled FUNC_PERIOD * (1 - FUNC_SAMPLE) before its end like every vector
FUNC_RELEASE_PERIOD = 6.0

# kit equivalents (family -> kit family): max_capacitance per drive is read from the kit lib of the same corner
KIT_EQUIV = {"inv": "inv", "buf": "buf", "tie": "conb", "tcff": "dfxtp", "tgff": "dfxtp", "tcffr": "dfrtp",
             "cfglat": "dlxtp", "rbtri": "ebufn", "lut2": "mux4",
             "trkbuf": "ebufn",
             "muxoh4": "mux4", "muxoh8": "mux2", "muxoh16": "mux4",
             "mux8": "mux2", "mux16": "mux4", "lut4": "mux4"}
# families whose kit equivalent is a tree of kit cells: (kit family, count), the input (leaf) cell first. KIT_EQUIV
# names the tree's output cell (its max_capacitance applies to our output), kit_input_cell the leaf whose pins
# our inputs map to (KIT_PIN), kit_area the whole tree: 8:1 = 2 mux4 + 1 mux2, 16:1 = 5 mux4
KIT_TREE = {"muxoh8": (("mux4", 2), ("mux2", 1)), "muxoh16": (("mux4", 5),),
            "mux8": (("mux4", 2), ("mux2", 1)), "mux16": (("mux4", 5),), "lut4": (("mux4", 5),)}

# families whose kit equivalent is several copies of one kit cell (its delay is one copy's): the track buffer
# does the job of two ebufn (one per direction)
KIT_COUNT = {"trkbuf": 2}


# our pin -> the kit equivalent's pin where the names differ (rbtri's EN is active high, ebufn's TE_B low)
KIT_PIN = {"cfglat": {"WE": "GATE"}, "rbtri": {"EN": "TE_B"},
           "trkbuf": {"A": "Z", "B": "Z", "ENAB": "TE_B", "ENBA": "TE_B"},     # each direction one ebufn
           "lut2": {"C0": "A0", "C1": "A1", "C2": "A2", "C3": "A3", "Y": "X"},
           # one-hot muxes: data A<k> -> the leaf mux4's A<k mod 4>, select S<k> -> its S<k mod 2> (the kit's
           # binary selects have no one-to-one counterpart)
           **{f"muxoh{n}": {**{f"A{k}": f"A{k % 4}" for k in range(n)}, **{f"S{k}": f"S{k % 2}" for k in range(n)}}
              for n in (4, 8, 16)},
           # binary select trees: data k -> the leaf mux4's A<k mod 4>, select S<j> -> S<j mod 2> (S2, S3 select
           # among the leaves in the kit tree); lut4 names its data C and its output Y
           **{f"mux{n}": {**{f"A{k}": f"A{k % 4}" for k in range(n)}, **{f"S{j}": f"S{j % 2}" for j in range(4)}}
              for n in (8, 16)},
           "lut4": {**{f"C{k}": f"A{k % 4}" for k in range(16)}, **{f"S{j}": f"S{j % 2}" for j in range(4)}, "Y": "X"}}


# an inout as the input of a timing arc, where it maps to another kit pin than as an output (KIT_PIN)
KIT_ARC_FROM = {"trkbuf": {"A": "A", "B": "A"}}


def kit_pin(spec, pin):
    return KIT_PIN.get(spec.family, {}).get(pin, pin)


def kit_arc(spec, frm, to):
    """(from, to) of the kit equivalent's timing arc matching our arc frm -> to."""
    return KIT_ARC_FROM.get(spec.family, {}).get(frm, kit_pin(spec, frm)), kit_pin(spec, to)


def kit_cell(spec):
    return f"sky130_fd_sc_hd__{KIT_EQUIV.get(spec.family, spec.family)}_{spec.drive}"


def kit_input_cell(spec):
    """The kit cell whose input pins ours map to: the leaf of a KIT_TREE, else kit_cell."""
    if spec.family in KIT_TREE:
        return f"sky130_fd_sc_hd__{KIT_TREE[spec.family][0][0]}_{spec.drive}"
    return kit_cell(spec)


def kit_area(spec, corner_name="tt_025C_1v80"):
    """Area of the kit equivalent (the whole tree for KIT_TREE families, KIT_COUNT copies), from the kit lib."""
    parts = KIT_TREE.get(spec.family, ((KIT_EQUIV.get(spec.family, spec.family), KIT_COUNT.get(spec.family, 1)),))
    t = _kit_text(corner_name)
    total = 0.0
    for fam, n in parts:
        cell = f"sky130_fd_sc_hd__{fam}_{spec.drive}"
        s = t.find(f'cell ("{cell}")')
        m = re.compile(r"^\s*area : ([-0-9.eE+]+);", re.M).search(t, s) if s >= 0 else None
        if not m:
            raise ToolError(cell, "definitions", f"kit lib {corner_name}: no area of {cell}")
        total += n * float(m.group(1))
    return total


@functools.lru_cache(maxsize=None)
def _kit_text(corner_name):
    p = KIT_LIB / f"sky130_fd_sc_hd__{corner_name}.lib"
    if not p.exists():
        raise ToolError("kit", "definitions", f"no kit lib for corner {corner_name}: {p}")
    return p.read_text()


def kit_attr(cell, pin, attr, corner_name):
    """A numeric attribute of `pin` of kit `cell` in the kit lib of `corner_name`."""
    t = _kit_text(corner_name)
    s = t.find(f'cell ("{cell}")')
    if s < 0:
        raise ToolError(cell, "definitions", f"kit lib {corner_name} has no cell {cell}")
    e = t.find("\n    cell (", s + 1)
    body = t[s:e if e > 0 else len(t)]
    p = body.find(f'pin ("{pin}")')
    m = re.compile(rf"^\s*{attr} : ([-0-9.eE+]+);", re.M).search(body, p) if p >= 0 else None
    if not m:
        raise ToolError(cell, "definitions", f"kit lib {corner_name}: no {attr} on pin {pin} of {cell}")
    return float(m.group(1))


def max_capacitance(spec, pin, corner_name):
    return kit_attr(kit_cell(spec), kit_pin(spec, pin), "max_capacitance", corner_name)


def transition_limited_load(timings):
    """max_capacitance of an output: the largest load at which no output transition in any of its arcs'
    tables (any input slew) exceeds INPUT_MAX_TRANSITION, so a driven pin never exceeds its input limit.
    Linear interpolation between load points; None when the whole table stays within the limit."""
    lim = INPUT_MAX_TRANSITION
    best = None
    for t in timings:
        loads = t["index_2"]
        for key in ("rise_transition", "fall_transition"):
            if not isinstance(t.get(key), list):          # one-sided arc (clear) or scalar (three_state_disable)
                continue
            worst = [max(row[j] for row in t[key]) for j in range(len(loads))]
            if worst[-1] <= lim:
                continue
            j = next(j for j, w in enumerate(worst) if w > lim)
            if j == 0:
                cap = loads[0]
            else:
                f = (lim - worst[j - 1]) / (worst[j] - worst[j - 1])
                cap = loads[j - 1] + f * (loads[j] - loads[j - 1])
            cap = float(f"{cap:.6f}")
            best = cap if best is None else min(best, cap)
    return best

