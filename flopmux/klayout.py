"""KLayout wrapper: the kit's sky130A_mr.drc deck with feol, beol and offgrid all on; errors counted from the lyrdb."""
import xml.etree.ElementTree as ET
from pathlib import Path
from .tools import run, KLAYOUT_DRC, ToolError


def drc(gds: Path, top: str, workdir: Path, cell=None, timeout=900):
    cell = cell or top
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    rep = workdir / f"{top}.lyrdb"
    if rep.exists():
        rep.unlink()
    run(["klayout", "-b", "-r", str(KLAYOUT_DRC), "-rd", f"input={Path(gds).resolve()}", "-rd", f"top_cell={top}",
         "-rd", f"report={rep}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"],
        cell, "klayout-drc", cwd=workdir, timeout=timeout)
    if not rep.exists():
        raise ToolError(cell, "klayout-drc", "no report written")
    root = ET.parse(rep).getroot()
    rules = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip("'")
        rules[cat] = rules.get(cat, 0) + 1
    return {"count": sum(rules.values()), "rules": rules}
