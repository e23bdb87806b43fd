"""netgen LVS with the strict pass rule of ../shared/design/toolchain.md, counted from netgen -json, and
the exact device sizes of flopmux/devsizes.py (netgen's kit setup allows 1 % on W and L)."""
import json
from pathlib import Path
from . import devsizes
from .tools import run, NETGEN_SETUP, ToolError

FAIL_TEXT = ("Property errors", "do not match", "failed pin matching")


def lvs(layout: Path, layout_cell: str, schematic: Path, sch_cell: str, workdir: Path, cell: str):
    """netgen LVS of `layout_cell` in `layout` against `sch_cell` in `schematic`. 'netgen_match' is netgen's
    strict pass; 'sizes' is devsizes.compare (merged W and L equal to the nanometre); 'match' needs both."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / "lvs.out"
    js = workdir / "lvs.json"
    for f in (out, js):
        if f.exists():
            f.unlink()
    run(["netgen", "-batch", "lvs", f"{layout} {layout_cell}", f"{schematic} {sch_cell}",
         str(NETGEN_SETUP), str(out), "-json"], cell, "netgen-lvs", cwd=workdir, timeout=600, check=False)
    if not out.exists() or not js.exists():
        raise ToolError(cell, "netgen-lvs", "netgen wrote no report")
    text = out.read_text()
    data = json.loads(js.read_text())
    last = data[-1] if isinstance(data, list) and data else {}
    res = {
        "unique_match": "Circuits match uniquely." in text,
        "fail_text": [t for t in FAIL_TEXT if t in text],
        "badnets": len(last.get("badnets", [])),
        "badelements": len(last.get("badelements", [])),
        "properties": len(last.get("properties", [])) if "properties" in last else 0,
        "pins_unmatched": _pin_mismatch(last),
        "devices": last.get("devices", []),
        "nets": last.get("nets", []),
        "report": str(out),
    }
    res["netgen_match"] = (res["unique_match"] and not res["fail_text"] and not res["badnets"]
                           and not res["badelements"] and "properties" not in last and not res["pins_unmatched"])
    res["sizes"] = devsizes.compare(layout, layout_cell, schematic, sch_cell, cell)
    res["match"] = res["netgen_match"] and res["sizes"]["sizes_match"]
    return res


def _pin_mismatch(last):
    pins = last.get("pins")
    if not pins or len(pins) != 2:
        return 0
    a, b = pins
    bad = 0
    for x, y in zip(a, b):
        if x != y and not (str(x).lower() == str(y).lower()):
            bad += 1
    return bad + abs(len(a) - len(b))
