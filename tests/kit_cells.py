"""The kit's own sequential / three-state cells as characterisation test vehicles (tests only).

Each is a cell.yaml-style dict (the keys of cells/<family>/cell.yaml, see flopmux/characterize/logic.py) wrapped
in a Spec whose subcircuit name is the kit's; `netlist(short, dir)` writes that one subcircuit of the kit's
sky130_fd_sc_hd.spice (schematic-level, no parasitics) to a file of its own.
"""
import re
from pathlib import Path
from flopmux.cells import Spec
from flopmux.tools import KIT_SPICE

KIT = {
    "dfxtp": {"family": "dfxtp", "description": "kit D flip-flop (reference)",
              "pins": {"CLK": "input", "D": "input", "Q": "output"},
              "function": {"Q": "IQ"}, "ff": {"clocked_on": "CLK", "next_state": "D"}, "clocks": ["CLK"],
              "drives": {1: {"sites": 16}}},
    "dfrtp": {"family": "dfrtp", "description": "kit D flip-flop with async active-low reset (reference)",
              "pins": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
              "function": {"Q": "IQ"}, "ff": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
              "clocks": ["CLK"], "drives": {1: {"sites": 20}}},
    "dlxtp": {"family": "dlxtp", "description": "kit latch, transparent while GATE high (reference)",
              "pins": {"D": "input", "GATE": "input", "Q": "output"},
              "function": {"Q": "IQ"}, "latch": {"enable": "GATE", "data_in": "D"}, "clocks": ["GATE"],
              "drives": {1: {"sites": 12}}},
    "ebufn": {"family": "ebufn", "description": "kit tri-state buffer, enable active low (reference)",
              "pins": {"A": "input", "TE_B": "input", "Z": "output"},
              "function": {"Z": "A"}, "three_state": {"Z": "TE_B"}, "drives": {1: {"sites": 8}}},
}


class KitSpec(Spec):
    @property
    def name(self):
        return f"sky130_fd_sc_hd__{self.family}_{self.drive}"


def spec(family, drive=1):
    d = KIT[family]
    return KitSpec(family, drive, d, d["drives"][drive])


def netlist(s, out_dir):
    """The kit's subcircuit of spec `s`, alone in out_dir/<name>.spice."""
    text = KIT_SPICE.read_text()
    m = re.search(rf"^\.subckt {re.escape(s.name)} .*?^\.ends\s*$", text, re.M | re.S)
    if not m:
        raise KeyError(s.name)
    p = Path(out_dir) / f"{s.name}.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(f"* {s.name} from {KIT_SPICE}\n" + m.group(0) + "\n")
    return p


# ------------------------------------------------------------------ characterisation, once per source state
import fcntl
import hashlib
import json
import tempfile

_SRC = Path(__file__).resolve().parent.parent / "flopmux"


def _key():
    h = hashlib.sha256()
    for p in sorted((_SRC / "characterize").glob("*.py")) + [_SRC / "ngspice.py", Path(__file__)]:
        h.update(p.read_bytes())
    return h.hexdigest()[:16]


CACHE = Path(tempfile.gettempdir()) / f"flopmux-kit-{_key()}"


def characterized(family, corner, families=tuple(KIT)):
    """characterize() of the kit cell at `corner`; every kit cell of `families` is characterised in one pool
    (run_all), once per source state, shared by the pytest workers through a file lock (JSON under CACHE)."""
    from flopmux.characterize import run_all
    CACHE.mkdir(parents=True, exist_ok=True)
    out = CACHE / f"{family}_{corner}.json"
    with open(CACHE / f"{corner}.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if not out.exists():
            specs = [spec(f) for f in families]
            nl = {s.short: netlist(s, CACHE / "netlists") for s in specs}
            data = run_all(specs, [corner], workdir=CACHE / "char", netlists=nl)[corner]
            for s in specs:
                tmp = CACHE / f"{s.family}_{corner}.tmp"
                tmp.write_text(json.dumps(data[s.name]))
                tmp.replace(CACHE / f"{s.family}_{corner}.json")
    return json.loads(out.read_text())
