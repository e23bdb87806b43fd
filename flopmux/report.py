"""`make report-cells`: reports/cells.md, each library cell against the kit's cell of the same function:
area, and delays read from both Liberty files at one stated table point (bilinear interpolation)."""
import sys
from pathlib import Path
from . import cells
from .tools import KIT_LIB, ToolError
from .views.datasheet import Lib, cell_data, DS_SLEW, DS_LOAD
from .characterize import definitions as D, logic

CORNER = "tt_025C_1v80"


def _kit_tree_verilog(n):
    """Kit binary mux tree for n = 4, 8, 16 data inputs D0.., selects S0.. (the kit tile's, tile.kit_mux_tree)."""
    from .tile import kit_mux_tree
    wires = []

    def wire(w):
        wires.append(w)
        return w
    nsel = {4: 2, 8: 3, 16: 4}[n]
    d, sl = [f"D{i}" for i in range(n)], [f"S{j}" for j in range(nsel)]
    insts = [f"  sky130_fd_sc_hd__{c} {nm} (" + ", ".join(f".{p}({v})" for p, v in pins.items()) + ");"
             for c, nm, pins in kit_mux_tree("m", d, sl, "X", wire)]
    return ("module kit_tree (" + ", ".join(d + sl + ["X"]) + ");\n  input " + ", ".join(d + sl) + ";\n  output X;\n"
            + "".join(f"  wire {w};\n" for w in wires) + "\n".join(insts) + "\nendmodule\n"), nsel


def kit_tree_delays(n, workdir):
    """{'D<i>' | 'S<j>': (rise, fall)} ns: OpenSTA on the kit's tt Liberty, the tree of _kit_tree_verilog, input
    transition DS_SLEW (as a 20-80 % slew: the kit's thresholds are the same) on every input, DS_LOAD on X."""
    import re
    from .tools import run
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    v, nsel = _kit_tree_verilog(n)
    (workdir / "tree.v").write_text(v)
    pins = [f"D{i}" for i in range(n)] + [f"S{j}" for j in range(nsel)]
    tcl = [f"read_liberty {KIT_LIB / f'sky130_fd_sc_hd__{CORNER}.lib'}", f"read_verilog {workdir / 'tree.v'}",
           "link_design kit_tree", f"set_input_transition {DS_SLEW} [all_inputs]", f"set_load {DS_LOAD} [get_ports X]"]
    for p in pins:
        for e in ("rise", "fall"):
            tcl += [f'puts "Q {p} {e}"', f"report_checks -unconstrained -from [get_ports {p}] -{e}_to [get_ports X] "
                    "-path_delay max -digits 4"]
    tcl.append('puts "END"')
    (workdir / "tree.tcl").write_text("\n".join(tcl) + "\n")
    r = run(["sta", "-no_init", "-no_splash", "-exit", str(workdir / "tree.tcl")], "kit-tree", "sta", cwd=workdir,
            check=False)
    out = {}
    for ch in r.stdout.split("Q ")[1:]:
        head, _, rest = ch.partition("\n")
        p, e = head.split()[:2]
        m = re.search(r"^\s*([-0-9.]+)\s+data arrival time", rest, re.M)
        out.setdefault(p, {})[e] = float(m.group(1)) if m else None
    if "END" not in r.stdout or not out:
        raise ToolError("kit-tree", "sta", r.stdout[-1500:] + r.stderr[-500:])
    return {p: (d.get("rise"), d.get("fall")) for p, d in out.items()}


def kit_name(spec):
    """The kit cell doing our cell's job: KIT_EQUIV, or the kit cell of the same family name (mux4_1)."""
    if spec.family in D.KIT_EQUIV:
        return D.kit_cell(spec)
    k = D.kit_cell(spec)
    return k if f'cell ("{k}")' in (KIT_LIB / f"sky130_fd_sc_hd__{CORNER}.lib").read_text() else None


_TREES = {}


def _tree(n):
    if n not in _TREES:
        _TREES[n] = kit_tree_delays(n, cells.BUILD / "report" / f"kit_tree{n}")
    return _TREES[n]


def _tree_data(spec):
    sel = set(logic.onehot(spec)) | set((logic.binsel(spec) or ([], []))[0])
    return [p for p in logic.inputs(spec) if p not in sel]


def _tree_pin(spec, pin):
    """The kit tree's input doing our pin's job: data k -> D<k>, binary select S<j> -> S<j>; a one-hot select has
    none."""
    data = _tree_data(spec)
    if pin in data:
        return f"D{data.index(pin)}"
    b = logic.binsel(spec)
    return f"S{b[0].index(pin)}" if b and pin in b[0] else None


def main(out=cells.ROOT / "reports" / "cells.md"):
    ours = Lib(cells.ROOT / "lib" / f"flopmux__{CORNER}.lib")
    kit = Lib(KIT_LIB / f"sky130_fd_sc_hd__{CORNER}.lib")
    rows = ["# Library cells against the kit's (written by `make report-cells`)", "",
            f"Delays from `lib/flopmux__{CORNER}.lib` and the kit's `sky130_fd_sc_hd__{CORNER}.lib`, "
            f"at input transition {DS_SLEW} ns and output load {DS_LOAD} pF (bilinear interpolation). For a mux whose "
            "kit equivalent is a tree of mux4_1 / mux2_1, the kit delay is OpenSTA's through that tree (same input "
            "transition and load); a one-hot select has no counterpart in the binary tree.", "",
            "| cell | sites | area um2 | kit cell | kit area um2 | area ratio | arc | rise ns (kit) | fall ns (kit) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for s in cells.all_specs():
        d = cell_data(ours, s.name)
        k = kit_name(s)
        kd = cell_data(kit, k) if k else None
        arcs = [a for a in d["arcs"] if "cell_rise" in a or "cell_fall" in a] or [None]
        for n, a in enumerate(arcs):
            ka = None
            if a and kd:
                same = [x for x in kd["arcs"] if (x["from"], x["to"]) == D.kit_arc(s, a["from"], a["to"])
                        and ("cell_rise" in x or "cell_fall" in x)]
                ka = next((x for x in same if x["sense"] == a["sense"]), same[0] if same else None)
            fmt = lambda v: f"{v[0]:.4f}" if v else "-"
            if s.family in D.KIT_TREE:       # a tree's delay: OpenSTA through the kit tree (kit_tree_delays)
                ka = None
                tp = _tree_pin(s, a["from"]) if a else None
                if tp:
                    r, f = _tree(len(_tree_data(s)))[tp]
                    ka = {"cell_rise": [r], "cell_fall": [f]}
            if s.family in D.KIT_TREE:
                kname, karea = "+".join(f"{cnt}x {f}_{s.drive}" for f, cnt in D.KIT_TREE[s.family]), D.kit_area(s)
            elif s.family in D.KIT_COUNT:
                kname, karea = f"{D.KIT_COUNT[s.family]}x {k}", D.kit_area(s)
            else:
                kname, karea = k, (kd["area"] if kd else None)
            rise = f"{fmt(a.get('cell_rise'))} ({fmt(ka.get('cell_rise')) if ka else '-'})" if a else "-"
            fall = f"{fmt(a.get('cell_fall'))} ({fmt(ka.get('cell_fall')) if ka else '-'})" if a else "-"
            head = (f"| {s.name} | {s.params['sites']} | {d['area']:.3f} | {kname or '-'} | "
                    f"{karea:.3f} | {d['area'] / karea:.2f} |" if kd else
                    f"| {s.name} | {s.params['sites']} | {d['area']:.3f} | - | - | - |") if n == 0 else "| | | | | | |"
            two = a and sum((x["from"], x["to"]) == (a["from"], a["to"]) for x in arcs) > 1     # one group per sense
            label = (a["from"] + "->" + a["to"] + (f" ({a['sense'].split('_')[0]})" if two else "")) if a else "-"
            rows.append(f"{head} {label} | {rise} | {fall} |")
    rows += ["", "## Input pin capacitance against the kit's equivalent pin", "",
             "| cell | pin | C pF | kit pin | kit C pF | ratio |", "|---|---|---|---|---|---|"]
    for s in cells.all_specs():
        k = kit_name(s)
        for p in logic.inputs(s):
            c = cell_data(ours, s.name)["pins"][p]["capacitance"]
            kc = D.kit_attr(D.kit_input_cell(s), D.kit_pin(s, p), "capacitance", CORNER) if k else None
            rows.append(f"| {s.name} | {p} | {c:.5f} | {D.kit_pin(s, p) if k else '-'} | "
                        f"{f'{kc:.5f}' if kc else '-'} | {f'{c / kc:.2f}' if kc else '-'} |")
    Path(out).parent.mkdir(exist_ok=True)
    Path(out).write_text("\n".join(rows) + "\n")
    print(Path(out).read_text())


if __name__ == "__main__":
    sys.exit(main())
