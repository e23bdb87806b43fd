"""A small placed and routed block of every library cell, through OpenROAD-flow-scripts (sky130hd platform,
library added with ADDITIONAL_LEFS/LIBS/GDS, kit taps and kit fill in the rows).

block_verilog(specs)  structural Verilog instantiating every cell (COPIES each), chained port to port
run_block(...)        ORFS to 6_final.gds; results: routing DRVs from the detailed route report, paths
"""
from __future__ import annotations
import os
import re
from pathlib import Path
from . import cells
from .tools import run, ToolError

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
COPIES = 2


def block_verilog(specs, name="flopmux_block"):
    """Each instance takes its inputs from a pool of driven nets (ports first, then earlier outputs);
    outputs nobody consumed become output ports. Clock-like inputs (spec 'clock' pins) go to port clk."""
    pool, used, insts, wires = [], set(), [], []
    n_in = 0
    def take():
        nonlocal n_in
        for n in pool:
            if n not in used:
                used.add(n)
                return n
        n = f"in[{n_in}]"
        n_in += 1
        return n
    k = 0
    for rep in range(COPIES):
        for s in specs:
            conns = []
            for pin, d in s.pins.items():
                if d == "input":
                    net = "clk" if pin in s.data.get("clocks", []) else take()
                else:
                    net = f"n{k}_{pin}"
                    wires.append(net)
                    pool.append(net)
                conns.append(f".{pin}({net})")
            insts.append(f"  {s.name} u{k} ({', '.join(conns)});")
            k += 1
    outs = [n for n in pool if n not in used]
    lines = [f"module {name} (clk, in, out);", "  input clk;", f"  input [{max(n_in, 1) - 1}:0] in;",
             f"  output [{len(outs) - 1}:0] out;"]
    lines += [f"  wire {w};" for w in wires]
    lines += insts
    lines += [f"  assign out[{i}] = {n};" for i, n in enumerate(outs)]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write_config(workdir: Path, lib_dir: Path, gds_files, utilization=30, name="flopmux_block"):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cfg = workdir / "config.mk"
    cfg.write_text("\n".join([
        f"export DESIGN_NAME = {name}",
        "export PLATFORM = sky130hd",
        f"export VERILOG_FILES = {workdir / 'block.v'}",
        f"export SDC_FILE = {cells.ROOT / 'flow' / 'block' / 'constraint.sdc'}",
        f"export ADDITIONAL_LEFS = {Path(lib_dir).resolve() / 'flopmux.lef'}",
        f"export ADDITIONAL_LIBS = {Path(lib_dir).resolve() / 'flopmux__tt_025C_1v80.lib'}",
        f"export ADDITIONAL_GDS = {' '.join(str(Path(g).resolve()) for g in gds_files)}",
        f"export CORE_UTILIZATION = {utilization}",
        "export PLACE_DENSITY = 0.6",
        "export SYNTH_HIERARCHICAL = 0",
        "export SKIP_INCREMENTAL_REPAIR = 1",
        "",
    ]))
    return cfg


def run_orfs(cfg: Path, workdir: Path, target="finish", timeout=2400):
    workdir = Path(workdir).resolve()
    env = {"WORK_HOME": str(workdir), "NUM_CORES": str(len(os.sched_getaffinity(0))), "TMPDIR": "/tmp"}
    p = run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={cfg}", target], "block", f"orfs-{target}",
            cwd=str(FLOW_HOME), timeout=timeout, env=env, check=False)
    (workdir / "orfs.log").write_text(p.stdout[-200000:] + p.stderr[-50000:])
    if p.returncode != 0:
        tail = "\n".join((p.stdout + p.stderr).splitlines()[-25:])
        raise ToolError("block", f"orfs-{target}", f"exit {p.returncode}\n{tail}")
    return p
