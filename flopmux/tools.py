"""Running the EDA tools: one place for timeouts, missing tools and crashes, each error naming cell and step."""
from __future__ import annotations
import os
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
TECH = PDK_ROOT / PDK / "libs.tech"
REF = PDK_ROOT / PDK / "libs.ref"
KIT_GDS = REF / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
KIT_LEF = REF / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
KIT_TLEF = REF / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
KIT_SPICE = REF / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
KIT_LIB = REF / "sky130_fd_sc_hd" / "lib"
MAGICRC = TECH / "magic" / f"{PDK}.magicrc"
NETGEN_SETUP = TECH / "netgen" / f"{PDK}_setup.tcl"
XSCHEMRC = TECH / "xschem" / "xschemrc"
MODELS = TECH / "combined" / "sky130.lib.spice"
KLAYOUT_DRC = TECH / "klayout" / "drc" / f"{PDK}_mr.drc"


class ToolError(RuntimeError):
    def __init__(self, cell, step, msg):
        super().__init__(f"[{cell}] {step}: {msg}")
        self.cell, self.step = cell, step


def need(tool, cell, step):
    p = shutil.which(tool)
    if not p:
        raise ToolError(cell, step, f"tool '{tool}' not found on PATH")
    return p


def run(cmd, cell, step, cwd=None, timeout=600, env=None, check=True, stdin=None):
    need(cmd[0], cell, step)
    e = dict(os.environ)
    e.update(env or {})
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=e, input=stdin)
    except subprocess.TimeoutExpired:
        raise ToolError(cell, step, f"{cmd[0]} timed out after {timeout} s")
    if check and p.returncode != 0:
        tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-15:])
        raise ToolError(cell, step, f"{cmd[0]} exited {p.returncode}:\n{tail}")
    return p
