"""LEF antenna figures against Magic's extraction of the same GDS.

For every signal pin of a cell, ANTENNAGATEAREA and ANTENNADIFFAREA of the library LEF (written from the
GDS by flopmux.views.cellgeom, klayout.db net tracing) are compared with figures read from Magic's .ext
file of that GDS (build/<cell>/mg/<full>.ext, written by flopmux.magic.extract), so the connectivity,
the device recognition and the area sums of the two come from different tools:

  gate area  sum of W*L over the `device` lines whose gate terminal is the pin's node; Magic writes one
             device line per gate finger (no m/nf), W and L in the .ext linear unit
  diff area  the pin's `node` line: its area in the resistance classes of source/drain diffusion
             (sky130A ngspice style classes 4-7: (*ndiff,nsd) (*pdiff,*psd) and their mv kin; contacts
             included, gates excluded; the tap types nsd/psd share these classes, and no signal net
             reaches a tap). A node is one net, so diffusion shared by several fingers is counted once
             (the per-device terminal areas of `device` lines split it between the devices)
  unit       the .ext linear unit is lscale * 1e-8 um (`scale` line: lscale is the tech file's `lambda 1E6`
             times Magic's internal unit in centimicrons, 500000 -> 0.005 um); areas are in unit^2.
             expected() checks it: W and L of every device times the unit equal ext2spice's w= and
             l= in the LVS netlist of the same extraction.

Both figures are exact multiples of 0.005^2 = 2.5e-5 um2, which the LEF's six decimals hold exactly.
TOL_UM2: the largest difference allowed, one unit of the LEF's last decimal (1e-6 um2); values are
compared as integers of 1e-6 um2. A figure that is zero must be absent from the LEF, one that is not
zero must be present.
"""
from __future__ import annotations
import re
import shlex
from pathlib import Path

TOL_UM2 = 1e-6
_Q = 1e-6                                   # LEF resolution, um2
DIFF_CLASSES = (4, 5, 6, 7)                 # resistclasses indices of source/drain diffusion
DIFF_SHEET = (120000, 197000, 114000, 191000)   # their sheet resistances (mOhm/sq), guarding the indices
FIGURES = ("ANTENNAGATEAREA", "ANTENNADIFFAREA")


def ext_path(art) -> Path:
    """The .ext file that Magic wrote beside the LVS netlist of a build.Artifacts."""
    return Path(art.lvs_spice).with_name(f"{art.spec.name}.ext")


def read_ext(path) -> dict:
    """{'unit': um, 'nodes': {name: [a0, p0, a1, p1, ...]}, 'alias': {name: node}, 'devices': [(gate, w, l)]}
    of a flat .ext file (w, l in .ext units). A hierarchical .ext (use/merge lines) is refused."""
    unit, classes, nodes, alias, devices = None, None, {}, {}, []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        t = shlex.split(line)
        if not t:
            continue
        k = t[0]
        if k == "scale":
            unit = float(t[3]) * 1e-8
        elif k == "resistclasses":
            classes = [int(v) for v in t[1:]]
        elif k in ("node", "substrate"):
            nodes[t[1]] = [int(v) for v in t[7:7 + 2 * len(classes)]]
        elif k == "equiv":
            alias[t[2]] = t[1]
        elif k == "device":
            params = {}
            i = 7
            while "=" in t[i]:
                key, v = t[i].split("=", 1)
                params[key] = int(v)
                i += 1
            # t[i] substrate, t[i+1..i+3] gate triple, then source/drain triples
            devices.append((t[i + 1], params["w"], params["l"]))
        elif k in ("use", "merge", "killnode", "fet"):
            raise ValueError(f"{path}:{n}: unsupported .ext line ({k}): only flat cells are read")
    if unit is None or classes is None:
        raise ValueError(f"{path}: no scale or resistclasses line")
    if tuple(classes[i] for i in DIFF_CLASSES) != DIFF_SHEET:
        raise ValueError(f"{path}: resistclasses {classes} do not have the sky130A diffusion classes at {DIFF_CLASSES}")
    for a, b in list(alias.items()):
        while b in alias:
            b = alias[b]
        alias[a] = b
    return {"unit": unit, "nodes": nodes, "alias": alias, "devices": devices}


def _spice_wl(spice) -> list:
    out = []
    for line in Path(spice).read_text().splitlines():
        if line.startswith("X"):
            kv = dict(re.findall(r"(\w+)=(\S+)", line))
            if "m" in kv or "nf" in kv:
                raise ValueError(f"{spice}: device with m/nf, not read here: {line}")
            out.append((round(float(kv["w"]), 4), round(float(kv["l"]), 4)))
    return sorted(out)


def expected(art) -> dict:
    """{pin: (gate_um2, diff_um2)} for every signal pin of art.spec (a build.Artifacts), from Magic's .ext."""
    ext = read_ext(ext_path(art))
    u = ext["unit"]
    wl = sorted((round(w * u, 4), round(l * u, 4)) for _, w, l in ext["devices"])
    if wl != _spice_wl(art.lvs_spice):
        raise ValueError(f"{art.spec.short}: device W/L of {ext_path(art)} at {u} um per unit differ from "
                         f"ext2spice's {art.lvs_spice}")
    out = {}
    for pin in art.spec.pins:
        node = ext["alias"].get(pin, pin)
        if node not in ext["nodes"]:
            raise ValueError(f"{art.spec.short}: pin {pin} is no node of {ext_path(art)}")
        a = ext["nodes"][node]
        gate = sum(w * l for g, w, l in ext["devices"] if ext["alias"].get(g, g) == node) * u * u
        diff = sum(a[2 * c] for c in DIFF_CLASSES) * u * u
        out[pin] = (round(gate, 6), round(diff, 6))
    return out


def problems(macro: dict, expected: dict, tol: float = TOL_UM2) -> list[str]:
    """Differences between a LEF macro (lefcheck.parse(...)['macros'][name]) and expected() of its cell:
    '<cell> <pin> <FIGURE>: LEF <value|absent>, expected <value|absent>'. A pin of `expected` missing
    from the macro is a problem too."""
    out = []
    name = macro["name"]
    for pin in sorted(expected):
        if pin not in macro["pins"]:
            out.append(f"{name} {pin}: no PIN in the LEF")
            continue
        props = macro["pins"][pin]["props"]
        for fig, want in zip(FIGURES, expected[pin]):
            have = props.get(fig)
            w = round(want / _Q)
            if have is None:
                bad = w != 0
            else:
                bad = w == 0 or abs(round(float(have.split()[0]) / _Q) - w) > round(tol / _Q)
            if bad:
                out.append(f"{name} {pin} {fig}: LEF {have if have is not None else 'absent'}, "
                           f"expected {f'{want:.6f}' if w else 'absent'}")
    return out
