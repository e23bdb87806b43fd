"""One-page datasheet per cell: lib/datasheets/<name>.md and <name>.png.

write(spec, gds_path, lib_paths, out_dir) -> (md_path, png_path)
    lib_paths: {corner name: Liberty path}, e.g. {'tt_025C_1v80': lib/flopmux__tt_025C_1v80.lib, ...}

Contents, every number read from the shipped views:
  function (cell.yaml and each Liberty output's `function`), pins (direction; input capacitance per
  corner from Liberty), area (sites from the GDS prBoundary width / 0.46, um2 from the prBoundary and
  the Liberty `area`), key delays: cell_rise / cell_fall / rise_transition / fall_transition of every
  timing arc, bilinearly interpolated at input transition DS_SLEW ns and output load DS_LOAD pF (the
  point is stated on the page; outside a table's index range the nearest index is used and the page
  says so), leakage (cell_leakage_power and each `when` state) and internal energy per output
  transition at the same point, for each corner.
The PNG is the layout drawn by KLayout's LayoutView (klayout.lay), fixed layer colours, 600 px wide.
"""
from __future__ import annotations
import os
from pathlib import Path
from .. import template as T
from . import cellgeom

DS_SLEW = 0.05        # ns, input transition of the stated table point
DS_LOAD = 0.005       # pF, output load of the stated table point
PNG_W = 600

# (layer, datatype): (name, fill, frame, dither pattern index, transparent)
STYLE = [
    ((64, 20), "nwell", 0xc8e6c9, 0x388e3c, 1),
    ((65, 20), "diff", 0x66bb6a, 0x1b5e20, 2),
    ((66, 20), "poly", 0xe53935, 0xb71c1c, 9),
    ((66, 44), "licon1", 0x3e2723, 0x3e2723, 0),
    ((67, 20), "li1", 0x64b5f6, 0x0d47a1, 13),
    ((67, 16), "li1.pin", 0x1565c0, 0x0d47a1, 2),
    ((67, 44), "mcon", 0x212121, 0x000000, 0),
    ((68, 20), "met1", 0xba68c8, 0x4a148c, 7),
    ((67, 5), "li1.label", 0x000000, 0x000000, 1),
    ((68, 5), "met1.label", 0x4a148c, 0x4a148c, 1),
    ((235, 4), "prBoundary", 0x000000, 0x000000, 1),
]


def _s(v):
    return str(v).strip('"') if v is not None else None


# ------------------------------------------------------------------------------------------ Liberty
def _unit(u):
    """'1ns' -> 'ns', '1pf' -> 'pF', '10ps' stays '10ps'."""
    if u is None:
        return None
    u = u.strip()
    if u.lower().endswith("f") and len(u) >= 2 and u[-2].isalpha():
        u = u[:-1] + "F"
    return u[1:] if u.startswith("1") and len(u) > 1 and u[1].isalpha() else u


class Lib:
    def __init__(self, path):
        from liberty.parser import parse_liberty
        self.path = Path(path)
        self.lib = parse_liberty(self.path.read_text())
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for g in self.lib.get_groups(kind):
                self.templates[_s(g.args[0])] = [_s(g["variable_1"]), _s(g["variable_2"])]
        self.time_unit = _unit(_s(self.lib["time_unit"]))
        self.leak_unit = _unit(_s(self.lib["leakage_power_unit"]))
        cu = self.lib["capacitive_load_unit"]
        self.cap_unit = _unit(f"{float(cu[0]):g}{_s(cu[1])}") if cu is not None else None

    def cell(self, name):
        for c in self.lib.get_groups("cell"):
            if _s(c.args[0]) == name:
                return c
        raise KeyError(f"{self.path}: no cell {name}")


def _interp(xs, ys, table, x, y):
    """Bilinear interpolation in table[i][j] over xs (index of rows) and ys; clamps to the index range.
    Returns (value, clamped)."""
    import bisect

    def locate(idx, v):
        if len(idx) == 1:
            return 0, 0, 0.0, v != idx[0]
        if v <= idx[0]:
            return 0, 0, 0.0, v < idx[0]
        if v >= idx[-1]:
            n = len(idx) - 1
            return n, n, 0.0, v > idx[-1]
        k = bisect.bisect_right(idx, v) - 1
        return k, k + 1, (v - idx[k]) / (idx[k + 1] - idx[k]), False

    i0, i1, fx, cx = locate(xs, x)
    j0, j1, fy, cy = locate(ys, y)
    v = (table[i0][j0] * (1 - fx) * (1 - fy) + table[i1][j0] * fx * (1 - fy)
         + table[i0][j1] * (1 - fx) * fy + table[i1][j1] * fx * fy)
    return float(v), cx or cy


def table_at(lib: Lib, g, slew=DS_SLEW, load=DS_LOAD):
    """Value of a timing/power table group at (input transition, output load); (value, clamped)."""
    import numpy as np
    vals = np.atleast_2d(np.array(g.get_array("values"), dtype=float))
    tname = _s(g.args[0]) if g.args else None
    var = lib.templates.get(tname, [None, None])
    idx1 = [float(v) for v in np.ravel(g.get_array("index_1"))] if g["index_1"] is not None else None
    idx2 = [float(v) for v in np.ravel(g.get_array("index_2"))] if g["index_2"] is not None else None
    if tname == "scalar" or idx1 is None:
        return float(vals.ravel()[0]), False
    want = {"input_net_transition": slew, "input_transition_time": slew, "related_pin_transition": slew,
            "total_output_net_capacitance": load, "constrained_pin_transition": slew}
    x = want.get(var[0], slew)
    if idx2 is None:
        return _interp(idx1, [0.0], vals.reshape(len(idx1), 1), x, 0.0)
    y = want.get(var[1], load)
    return _interp(idx1, idx2, vals.reshape(len(idx1), len(idx2)), x, y)


def cell_data(lib: Lib, name):
    c = lib.cell(name)
    d = {"area": float(c["area"]) if c["area"] is not None else None,
         "leakage": float(c["cell_leakage_power"]) if c["cell_leakage_power"] is not None else None,
         "leakage_when": [(_s(g["when"]), float(g["value"])) for g in c.get_groups("leakage_power")],
         "pins": {}, "arcs": [], "energy": []}
    for p in c.get_groups("pin"):
        pn = _s(p.args[0])
        d["pins"][pn] = {"direction": _s(p["direction"]),
                         "capacitance": float(p["capacitance"]) if p["capacitance"] is not None else None,
                         "function": _s(p["function"])}
        for t in p.get_groups("timing"):
            arc = {"from": _s(t["related_pin"]), "to": pn, "type": _s(t["timing_type"]) or "combinational",
                   "sense": _s(t["timing_sense"])}
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "rise_constraint", "fall_constraint"):
                g = t.get_group(k) if any(x.group_name == k for x in t.groups) else None
                if g is not None:
                    arc[k] = table_at(lib, g)
            d["arcs"].append(arc)
        for ip in p.get_groups("internal_power"):
            e = {"pin": pn, "related": _s(ip["related_pin"]), "when": _s(ip["when"])}
            for k in ("rise_power", "fall_power"):
                g = ip.get_group(k) if any(x.group_name == k for x in ip.groups) else None
                if g is not None:
                    e[k] = table_at(lib, g)
            d["energy"].append(e)
    return d


# ------------------------------------------------------------------------------------------ image
def render_png(gds_path, cell_name, png_path, width=PNG_W):
    import klayout.db as db
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.set_config("text-visible", "true")
    lv.set_config("text-font", "0")
    lv.set_config("text-color", "#000000")
    lv.set_config("bitmap-oversampling", "1")
    idx = lv.load_layout(str(gds_path), False)
    cv = lv.cellview(idx)
    ly = cv.layout()
    top = ly.cell(cell_name)
    if top is None:
        raise ValueError(f"{gds_path}: no cell {cell_name}")
    cv.cell = top
    lv.clear_layers()
    for (ln, dt), name, fill, frame, dither in STYLE:
        if ly.find_layer(ln, dt) is None:
            continue
        lp = lay.LayerProperties()
        lp.source = f"{ln}/{dt}@{idx + 1}"
        lp.name = name
        lp.fill_color = fill
        lp.frame_color = frame
        lp.dither_pattern = dither
        lp.width = 1
        lv.insert_layer(lv.end_layers(), lp)
    lv.max_hier()
    b = top.dbbox()
    margin = 0.1
    box = db.DBox(b.left - margin, b.bottom - margin, b.right + margin, b.top + margin)
    height = int(round(width * box.height() / box.width()))
    lv.zoom_box(box)
    tmp = Path(str(png_path) + f".tmp{os.getpid()}.png")
    lv.save_image_with_options(str(tmp), width, height, 1, 1, 0, box, False)
    tmp.replace(png_path)
    return png_path


# ------------------------------------------------------------------------------------------ page
def _f(v, nd=4):
    return "-" if v is None else f"{v:.{nd}f}"


def page(spec, g: cellgeom.Geom, libs: dict, png_name: str) -> str:
    name = spec.name
    W, H = g.box[2] - g.box[0], g.box[3] - g.box[1]
    sites = round(W / T.SITE_W, 3)
    rows = round(H / T.ROW_H, 3)
    data = {corner: cell_data(lib, name) for corner, lib in libs.items()}
    first = next(iter(libs.values()))
    L = [f"# {name}", "", f"{spec.data.get('description', '')}".strip(), ""]
    L += ["## Function", ""]
    for out, fn in spec.data.get("function", {}).items():
        L.append(f"- `{out} = {fn}` (cell.yaml)")
    for corner, d in data.items():
        for pn, p in d["pins"].items():
            if p["function"]:
                L.append(f"- `{pn} = {p['function']}` (Liberty {corner})")
        break
    L += ["", "## Pins", "", "| pin | direction | " + " | ".join(f"C {c} ({first.cap_unit})" for c in libs) + " |",
          "|---|---|" + "---|" * len(libs)]
    for pn, dirn in spec.pins.items():
        caps = [_f(d["pins"].get(pn, {}).get("capacitance"), 6) for d in data.values()]
        L.append(f"| {pn} | {dirn} | " + " | ".join(caps) + " |")
    L.append("| VPWR, VGND | power, ground (met1 rails) |" + " |" * len(libs))
    L.append("| VPB, VNB | nwell, pwell |" + " |" * len(libs))
    L += ["", "## Area", "",
          f"- {sites:g} sites x {rows:g} row{'s' if rows != 1 else ''} ({T.SITE} {T.SITE_W} x {T.ROW_H} um): "
          f"{W:.3f} x {H:.3f} um = {W * H:.4f} um2 (GDS prBoundary)",
          "- Liberty area: " + ", ".join(f"{c} {_f(d['area'])} um2" for c, d in data.items())
          + ("" if all(d["area"] is not None and abs(d["area"] - W * H) < 1e-4 for d in data.values())
             else " (DIFFERS from the GDS area)"), ""]
    L += ["## Timing", "",
          f"Tables read at input transition {DS_SLEW} {first.time_unit} and output load {DS_LOAD} {first.cap_unit} "
          f"(bilinear interpolation; `*` = point outside the table index, nearest index used). "
          f"Times in {first.time_unit}.", ""]
    L += ["| corner | arc | type | cell_rise | cell_fall | rise_transition | fall_transition |",
          "|---|---|---|---|---|---|---|"]
    any_arc = False
    for c, d in data.items():
        for a in d["arcs"]:
            any_arc = True
            cells = []
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                v = a.get(k)
                if k.startswith("cell") and v is None and a.get(k.replace("cell_", "") + "_constraint"):
                    v = a[k.replace("cell_", "") + "_constraint"]
                cells.append("-" if v is None else f"{v[0]:.4f}{'*' if v[1] else ''}")
            L.append(f"| {c} | {a['from']} -> {a['to']} | {a['type']}{' ' + a['sense'] if a['sense'] else ''} | "
                     + " | ".join(cells) + " |")
    if not any_arc:
        L.append("| - | no timing arcs (no inputs) | | | | | |")
    L += ["", "## Power", "",
          f"Leakage in {first.leak_unit}; internal energy per output transition in pJ "
          f"(capacitive_load_unit x voltage_unit^2) at the same table point.", "",
          "| corner | leakage (average) | leakage by state | internal energy rise / fall |", "|---|---|---|---|"]
    for c, d in data.items():
        states = ", ".join(f"{w}: {v:.6g}" for w, v in d["leakage_when"]) or "-"
        en = "; ".join(f"{e['pin']}({e['related'] or '-'}{', ' + e['when'] if e['when'] else ''}): "
                       f"{_f(e.get('rise_power', (None,))[0], 5)} / {_f(e.get('fall_power', (None,))[0], 5)}"
                       for e in d["energy"]) or "-"
        L.append(f"| {c} | {_f(d['leakage'], 6)} | {states} | {en} |")
    L += ["", "## Layout", "", f"![{name} layout]({png_name})", "",
          "Layers: nwell light green, diff green, poly red, licon dark brown, li1 blue (pin shapes darker), "
          "mcon black, met1 purple, prBoundary black outline.", "",
          "Sources: " + ", ".join(f"`{Path(l.path).name}`" for l in libs.values()) + f", `{name}.gds`.", ""]
    return "\n".join(L)


def write(spec, gds_path, lib_paths: dict, out_dir) -> tuple[Path, Path]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for c, p in lib_paths.items():
        if not Path(p).is_file():
            raise FileNotFoundError(f"{spec.name}: Liberty file for {c} missing: {p}")
    libs = {c: Lib(p) for c, p in lib_paths.items()}
    g = cellgeom.read(gds_path, spec.name)
    png = out_dir / f"{spec.name}.png"
    md = out_dir / f"{spec.name}.md"
    render_png(gds_path, spec.name, png)
    tmp = md.with_name(md.name + f".tmp{os.getpid()}")
    tmp.write_text(page(spec, g, libs, png.name))
    tmp.replace(md)
    return md, png
