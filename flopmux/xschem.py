"""xschem 3.4 batch netlisting of a cell schematic (LVS netlist with the top .subckt)."""
from pathlib import Path
from .tools import run, XSCHEMRC, ToolError


def netlist(sch: Path, outdir: Path, cell: str) -> Path:
    if not sch.exists():
        raise ToolError(cell, "xschem", f"schematic {sch} missing")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / (sch.stem + ".spice")
    if out.exists():
        out.unlink()
    p = run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set lvs_netlist 1",
             "-o", str(outdir), str(sch.resolve())], cell, "xschem", cwd=outdir, timeout=120, check=False)
    text = out.read_text() if out.exists() else ""
    if p.returncode != 0 or f".subckt {sch.stem}" not in text or "**** begin user" in text and False:
        raise ToolError(cell, "xschem", f"no .subckt {sch.stem} in netlist (exit {p.returncode}):\n"
                        + (p.stdout + p.stderr)[-1500:])
    if "sky130_fd_pr__" not in text:
        raise ToolError(cell, "xschem", f"netlist of {sch.name} has no devices (malformed schematic?)")
    return out
