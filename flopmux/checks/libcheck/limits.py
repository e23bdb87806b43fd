"""Tolerances of the independent Liberty check (flopmux.checks.libcheck), stated once.

A Liberty value `lib` agrees with the independent bench's `sim` when |lib - sim| <= tol(kind, sim), where
tol = max(REL x |sim|, ABS of the kind). For the constraints (setup, hold, recovery, removal, min_pulse_width)
the bench does not search the limit: it brackets it, simulating the cell at the two ends of bracket(kind, lib)
(the low end must fail, the high end pass), which is the same gate with the true limit in the place of sim.
timing_sense, timing_type, function, three_state and the scalar transitions of three_state_disable (0) must be
equal. Damaged Liberty copies in tests/test_libcheck.py are made just past these limits (1.1 x tol).
"""

SEED = 15                 # the sample: random.Random(f"{SEED}:{cell}:{corner}:{what}")
SIDE_RANDOM = 1           # side states per sampled arc point drawn at random besides the characteriser's own
CAP_SCAN = 16            # an input's capacitance: all its sensitising states up to this many, else this many
ENUMERATE_MAX = 4096      # a state space up to this size is enumerated; a larger one is sampled
SAMPLE_TRIES = 20000      # random draws when sampling side states from a large space (a count, not a time)

# kind: (relative, absolute, unit of the absolute part)
TOL = {
    "delay": (0.10, 0.001, "ns"),
    "transition": (0.10, 0.001, "ns"),
    "three_state_enable": (0.10, 0.001, "ns"),
    "three_state_disable": (0.10, 0.001, "ns"),
    "setup": (0.10, 0.005, "ns"),
    "hold": (0.10, 0.005, "ns"),
    "recovery": (0.10, 0.005, "ns"),
    "removal": (0.10, 0.005, "ns"),
    "min_pulse_width": (0.10, 0.005, "ns"),
    "capacitance": (0.10, 0.00002, "pF"),
    "internal_power": (0.10, 0.0002, "pJ"),
    "leakage": (0.10, 0.00002, "nW"),
}
EXACT = ("timing_sense", "timing_type", "function", "three_state", "structure")
KINDS = tuple(TOL) + EXACT


def tol(kind, ref):
    rel, ab, _ = TOL[kind]
    return max(rel * abs(ref), ab)


def agrees(kind, lib, sim):
    return abs(lib - sim) <= tol(kind, sim)


def bracket(kind, lib):
    """(lo, hi): the Liberty constraint value `lib` agrees with the true limit T, |lib - T| <= tol(kind, T) (the
    value gate above, relative to the true value, not to lib), exactly when T lies in (lo, hi] (the closed end
    aside): the union of [lib / (1 + REL), lib / (1 - REL)] (|lib - T| <= REL |T|; the ends swapped for a
    negative lib) and [lib - ABS, lib + ABS]. The bench simulates at lo (must fail: T > lo) and at hi (must pass:
    T <= hi). Not lib -+ tol(kind, lib): that bracket is centred on the damaged value, so a value written 1.11 x
    the true one would still hold (its low end 1.11 x 0.9 = 0.999 x T lies below T and fails); with these ends
    it fails, its low end 1.11 / 1.1 x T lies above T (and passes). Where ABS dominates (|T| <= ABS / (1.1 REL):
    45 ps for the constraints) a value 1.1 x REL off lies within ABS of T and holds, as it does in agrees()."""
    rel, ab, _ = TOL[kind]
    a, b = sorted((lib / (1 + rel), lib / (1 - rel)))
    return min(a, lib - ab), max(b, lib + ab)
