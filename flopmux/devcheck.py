"""Development check of one cell family, including a parked one (cell.yaml.wip): build it, run both DRC decks
between kit taps (with the Magic error boxes in cell coordinates), the implant check, strict LVS and the pin
track hits; with --array also both decks on the abutment array with every built library cell.

    .venv/bin/python -m flopmux.devcheck <family> [drive] [--array] [--nolvs]

Not part of `make` / `make test` (those run the same checks through tests/); this is the per-cell bench the
cell notes refer to. Output under $FLOPMUX_BUILD/<cell>/chk/."""
from __future__ import annotations
import sys
import yaml
from . import cells, build, magic, klayout, netgen, template as T
from .checks import rows, implant


def spec(family, drive):
    d = cells.ROOT / "cells" / family
    f = d / "cell.yaml" if (d / "cell.yaml").exists() else d / "cell.yaml.wip"
    if not f.exists():
        raise SystemExit(f"devcheck: no cells/{family}/cell.yaml or cell.yaml.wip")
    data = yaml.safe_load(f.read_text())
    return cells.Spec(data["family"], drive, data, data["drives"][drive])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    words = [a for a in argv if not a.startswith("--")]
    if not words:
        raise SystemExit(__doc__)
    family, drive = words[0], int(words[1]) if len(words) > 1 else 1
    s = spec(family, drive)
    a = build.build_cell(s)
    out = s.build / "chk"
    out.mkdir(parents=True, exist_ok=True)
    top = f"{s.short}_taps"
    tg = rows.between_taps(a.gds, s.name, out / "taps.gds", top_name=top)
    md = magic.drc(tg, top, out / "mag", s.short, boxes=True)
    print("magic drc:", md["count"], md["rules"])
    for why, x0, y0, x1, y1 in md["boxes"]:      # the cell stands right of one tap (one site)
        print(f"  {why[:70]:70s} x {x0 - T.SITE_W:.3f}..{x1 - T.SITE_W:.3f} y {y0:.3f}..{y1:.3f}")
    print("klayout drc:", klayout.drc(tg, top, out / "kl", s.short))
    print("implant:", implant.check(a.gds))
    if "--nolvs" not in argv:
        l = netgen.lvs(a.lvs_spice, s.name, a.sch_spice, s.name, out / "lvs", s.short)
        print("lvs match:", l["match"], {k: l.get(k) for k in ("netgen_match", "unique_match", "fail_text", "badnets",
                                                                  "badelements", "properties", "pins_unmatched")})
        print("lvs sizes:", {k: l["sizes"][k] for k in ("layout_only", "schematic_only")})
    for n, rs in a.layout.pin_rects.items():
        print("pin", n, "hits", T.track_hits(rs))
    if "--array" in argv:
        gds = {sp.name: build.paths(sp).gds for sp in cells.all_specs() if build.paths(sp).gds.exists()}
        gds[s.name] = a.gds
        ar, _ = rows.array(gds, out / "array.gds")
        print("array magic:", magic.drc(ar, "flopmux_array", out / "amag", s.short))
        print("array klayout:", klayout.drc(ar, "flopmux_array", out / "akl", s.short))


if __name__ == "__main__":
    main()
