"""Test rows for DRC: a cell between two kit tap cells, and abutment arrays with alternately flipped rows.

The array visits every ordered pair of its members (library cells and kit cells) as left/right neighbours at
least once, by an Euler circuit of the complete directed graph with self-loops, so each cell stands beside
itself and beside every other cell, in upright and flipped rows.

Double-height cells (5.44 um, VGND - VPWR - VGND) span an upright row and the flipped row above it, so they
stand on even rows only; a row list names such a cell in both of its rows at the same x, and it is placed
once (from the even row). With double-height members the array is built of row pairs whose two rows hold the
same sequence, so every single-height cell stands beside every double-height one in an upright and in a
flipped row; the double-height cells alternate between R0 and MX (mirrored about their middle rail).
"""
from __future__ import annotations
from pathlib import Path
from .. import template as T
from ..tools import KIT_GDS

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_NEIGHBOURS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", TAP)
MAX_RUN_UM = 12.0           # kit tap cells at most this far apart along a row
# the widest run of cells between two kit taps in a placed row (flow/common/tapcell.tcl: aligned columns every
# 27.6 um, a tap 0.46 wide): two cells wider together never stand side by side, so the array does not pair them
TAP_GAP_UM = 27.6 - 0.46


def euler_sequence(nodes):
    """Sequence in which every ordered pair (a, b) of nodes, a == b included, appears adjacent once."""
    n = len(nodes)
    out_edges = {i: list(range(n)) for i in range(n)}
    stack, seq = [0], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            seq.append(stack.pop())
    return [nodes[i] for i in reversed(seq)]


def item_name(item):
    """A row item is a cell name, or (cell name, True) for the cell mirrored in x (FN in an upright row)."""
    return item[0] if isinstance(item, tuple) else item


def item_mirrored(item):
    return isinstance(item, tuple) and bool(item[1])


def _load(gds_files):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(KIT_GDS))
    for g in gds_files:
        ly.read(str(g))
    return ly


def _place_rows(ly, top, rows):
    import klayout.db as db
    spans = {}          # (row, x) -> name of a double-height cell placed from the row below
    ndbl = 0
    for r, names in enumerate(rows):
        x = 0.0
        flipped = r % 2 == 1
        for item in names:
            name, fx = item_name(item), item_mirrored(item)
            c = ly.cell(name)
            if c is None:
                raise KeyError(name)
            if _rows_of(c) == 2:
                if fx:
                    raise ValueError(f"{name}: double-height cells are not mirrored in x here")
                if flipped:
                    if spans.pop((r, round(x, 3)), None) != name:
                        raise ValueError(f"{name} in flipped row {r} at x={x} without its lower half in row {r - 1}")
                else:
                    if r + 1 >= len(rows):
                        raise ValueError(f"{name} in the top row {r}: no row above for its upper half")
                    spans[(r + 1, round(x, 3))] = name
                    mx = ndbl % 2 == 1
                    ndbl += 1
                    t = db.DCplxTrans(1, 0, mx, x, (r + 2) * T.ROW_H if mx else r * T.ROW_H)
                    top.insert(db.DCellInstArray(c.cell_index(), t))
                x += _width(c)
                continue
            w = _width(c)
            if flipped:     # mirror about the row's middle: rows r and r+1 share a rail
                t = (db.DCplxTrans(1, 180, False, x + w, (r + 1) * T.ROW_H) if fx
                     else db.DCplxTrans(1, 0, True, x, (r + 1) * T.ROW_H))
            else:
                t = db.DCplxTrans(1, 180, True, x + w, r * T.ROW_H) if fx else db.DCplxTrans(1, 0, False, x, r * T.ROW_H)
            top.insert(db.DCellInstArray(c.cell_index(), t))
            x += _width(c)
    if spans:
        raise ValueError(f"double-height cells without their upper half: {spans}")
    return top


def _rows_of(c):
    """Cell height in rows (1 or 2) from its areaid.sc box."""
    ly = c.layout()
    li = ly.find_layer(*T.L["areaid.sc"])
    h = round(c.dbbox_per_layer(li).height(), 3)
    n = round(h / T.ROW_H)
    if n not in (1, 2) or abs(n * T.ROW_H - h) > 1e-6:
        raise ValueError(f"{c.name}: height {h} is neither one nor two rows")
    return n


def _width(c):
    """Cell width from its areaid.sc (81/4) box, which kit cells and ours both carry."""
    ly = c.layout()
    li = ly.find_layer(*T.L["areaid.sc"])
    if li is None or c.bbox_per_layer(li).empty():
        raise ValueError(f"{c.name}: no areaid.sc cell boundary")
    return round(c.dbbox_per_layer(li).width(), 3)


def _write(ly, top, out: Path):
    import klayout.db as db
    opt = db.SaveLayoutOptions()
    opt.add_cell(top.cell_index())
    opt.write_context_info = False
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), opt)
    return out


def between_taps(gds: Path, name: str, out: Path, top_name=None):
    ly = _load([gds])
    top = ly.create_cell(top_name or f"taps_{name}")
    rows = [[TAP, name, TAP]]
    if _rows_of(ly.cell(name)) == 2:            # taps in both rows the cell spans
        rows = rows * 2
    _place_rows(ly, top, rows)
    return _write(ly, top, out)


def _chunks(ly, seq):
    """The sequence cut into rows of at most MAX_RUN_UM between taps; each row after the first repeats the last
    cell of the one before, so no neighbour pair is lost."""
    rows, cur, run = [], [TAP], 0.0
    for name in seq:
        w = _width(ly.cell(item_name(name)))
        if run + w > MAX_RUN_UM:
            # close the row with a tap; the next row repeats the last cell so no neighbour pair is lost, unless
            # the two are too wide to stand together between taps (never_adjacent)
            last = cur[-1]
            cur.append(TAP)
            rows.append(cur)
            wl = 0.0 if last == TAP else _width(ly.cell(item_name(last)))
            cur, run = ([TAP, last], wl) if wl + w <= TAP_GAP_UM else ([TAP], 0.0)
        cur.append(name)
        run = 0.0 if name == TAP else run + w
    cur.append(TAP)
    rows.append(cur)
    return rows


def array(gds_by_name: dict, out: Path, top_name="flopmux_array"):
    ly = _load(list(gds_by_name.values()))
    nodes = list(gds_by_name) + list(KIT_NEIGHBOURS)
    seq = euler_sequence(nodes)
    if any(_rows_of(ly.cell(n)) == 2 for n in gds_by_name):
        return _array_pairs(ly, seq, out, top_name)
    rows = _chunks(ly, seq)
    # last row of a flipped pair must not leave an odd row count unchecked: duplicate row 0 flipped if needed
    if len(rows) % 2:
        rows.append(list(reversed(rows[0])))
    top = ly.create_cell(top_name)
    _place_rows(ly, top, rows)
    _write(ly, top, out)
    return out, rows


def never_adjacent(gds_by_name: dict):
    """Ordered pairs of library cells wider together than TAP_GAP_UM: no legal row puts them side by side."""
    ly = _load(list(gds_by_name.values()))
    w = {n: _width(ly.cell(n)) for n in gds_by_name}
    return {(a, b) for a in w for b in w if w[a] + w[b] > TAP_GAP_UM}


def pairs_in(rows):
    """Ordered neighbour pairs present in the rows (for the test that the array covers every pair)."""
    s = set()
    for r in rows:
        s.update(zip(r, r[1:]))
    return s


def _array_pairs(ly, seq, out, top_name):
    """Row pairs (upright row, flipped row above it) holding the same chunk of the sequence: double-height
    cells span the pair, single-height cells stand in both rows, every row starts and ends with a tap."""
    chunks = _chunks(ly, seq)
    rows = []
    for ch in chunks:
        rows += [list(ch), list(ch)]
    top = ly.create_cell(top_name)
    _place_rows(ly, top, rows)
    _write(ly, top, out)
    return out, rows
