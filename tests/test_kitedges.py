"""Every cell beside every kind of kit edge (flopmux/checks/kitedges.py): the kit's edge types from its own GDS and
LEF, each cell in rows beside one representative of each type on both sides, upright and flipped, between kit rows,
both DRC decks 0; the template's edge geometry kept; damaged copies just past the limits."""
import pytest
from pathlib import Path
from flopmux import magic, klayout, template as T
from flopmux.checks import kitedges, rows

CONB = "sky130_fd_sc_hd__conb_1"


def test_kit_edge_types():
    kit = kitedges.kit_core_cells()
    types = kitedges.edge_types()
    cover = kitedges.cover()
    left_out = kitedges.left_out()
    print(f"\n{len(kit)} kit single-height core cells ({len(left_out)} left out: {', '.join(left_out)}), "
          f"{len(types)} edge types, {len(cover)} cells hold them all")
    assert len(kit) >= 400
    assert set(left_out) == {"sky130_fd_sc_hd__probe_p_8", "sky130_fd_sc_hd__probec_p_8"}
    sides = [s for t in types for s in t.sides]
    assert len(sides) == len(set(sides)) == 2 * (len(kit) - len(left_out))    # every side in exactly one type
    assert {i for i, t in enumerate(types) for s in t.sides if s[0] in cover} == set(range(len(types)))
    # the common edge (the template's npc band at the edge) and conb_1's edge (npc 0.255 inside it) are types
    common = types[0]
    assert dict(common.profile)["npc"] == ((0, 975, 269, 1345),) and len(common.sides) > 500
    conb = {i for i, t in enumerate(types) for s in t.sides if s[0] == CONB}
    assert any(r[0] == 255 for i in conb for r in dict(types[i].profile)["npc"])


def _decks(g, top, wd):
    return magic.drc(g, top, wd / "mg"), klayout.drc(g, top, wd / "kl")


def test_cell_beside_every_kit_edge(artifacts, cell):
    a = artifacts[cell]
    wd = a.spec.build / "kitedges"
    top = f"kitedges_{cell}"
    g, rr = kitedges.array(a.gds, a.spec.name, wd / "kitedges.gds", top_name=top)
    n = len(kitedges.edge_types())
    assert kitedges.faced(rr, a.spec.name) == {(i, s) for i in range(n) for s in ("left", "right")}
    body = [i for i, r in enumerate(rr) if a.spec.name in r]
    assert any(i % 2 == 0 for i in body) and any(i % 2 == 1 for i in body)    # in upright and in flipped rows
    assert a.spec.name not in rr[0] + rr[1] + rr[-1] + rr[-2]           # kit rows below and above
    m, k = _decks(g, top, wd)
    print(f"\n{cell}: beside {n} kit edge types on both sides ({len(rr)} rows): magic {m['count']} klayout {k['count']}")
    assert m["count"] == 0, m["rules"]
    assert k["count"] == 0, k["rules"]


def test_cell_keeps_template_edges(artifacts, cell):
    assert kitedges.keep_violations(artifacts[cell].gds) == []


# ---------------------------------------------------------------- damaged copies
def _damaged(gds, out, layer, rects):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    for r in rects:
        top.shapes(ly.layer(*T.L[layer])).insert(db.DBox(*r))
    ly.write(str(out))
    return out


def _npc_raised(a, out, top_y):
    """npc at both edges raised from the band's top (NPC_Y[1]) to top_y, over the edge zone."""
    W = a.layout.width
    e = T.NPC_EDGE
    return _damaged(a.gds, out, "npc", [(0, T.NPC_Y[1], e, top_y), (W - e, T.NPC_Y[1], W, top_y)])


@pytest.mark.parametrize("top_y,fails", [(1.725, True), (1.72, False)])
def test_npc_raised_to_conb_notch(artifacts, tmp_path, top_y, fails):
    """conb_1 draws npc from 0.255 inside its edge, y 1.81 up. An edge npc of ours raised to 1.725 comes 0.2688
    from it (npc.2: 0.27) and must fail beside conb_1; raised to 1.72 (0.2704) the deck passes, while the template
    check flags both (its edge band is the kit's common one). rbtri_1: no diffusion contact near its edges, so the
    raised npc meets no other rule (licon.4)."""
    a = artifacts["rbtri_1"]
    bad = _npc_raised(a, tmp_path / "bad.gds", top_y)
    assert [v[0] for v in kitedges.keep_violations(bad)] == ["npc", "npc"]
    ly = rows._load([bad])
    top = ly.create_cell("T")
    rows._place_rows(ly, top, [[rows.TAP, CONB, a.spec.name, CONB, rows.TAP],
                               [rows.TAP, (CONB, True), a.spec.name, (CONB, True), rows.TAP]])
    g = rows._write(ly, top, tmp_path / "t.gds")
    k = klayout.drc(g, "T", tmp_path / "kl")
    assert (k["rules"].get("npc.2", 0) > 0) == fails, k
    assert k["count"] == k["rules"].get("npc.2", 0)


def test_npc_raised_fails_the_kit_edge_array(artifacts, tmp_path):
    a = artifacts["rbtri_1"]
    bad = _npc_raised(a, tmp_path / "bad.gds", 1.725)
    g, _ = kitedges.array(bad, a.spec.name, tmp_path / "a.gds", top_name="A")
    k = klayout.drc(g, "A", tmp_path / "kl")
    assert k["rules"].get("npc.2", 0) > 0, k


@pytest.mark.parametrize("layer,gap,flagged", [("li1", T.EDGE_KEEP["li1"] - 0.005, True),
                                               ("li1", T.EDGE_KEEP["li1"], False),
                                               ("diff", T.EDGE_KEEP["diff"] - 0.005, True),
                                               ("diff", T.EDGE_KEEP["diff"], False),
                                               ("met1", T.EDGE_KEEP["met1"] - 0.005, True)])
def test_keep_out_just_past_the_limit(artifacts, tmp_path, layer, gap, flagged):
    """A shape `gap` from the right edge, mid-row (clear of the rails): flagged inside EDGE_KEEP only."""
    a = artifacts["inv_1"]
    W = a.layout.width
    bad = _damaged(a.gds, tmp_path / "bad.gds", layer, [(W - gap - 0.17, 1.2, W - gap, 1.37)])
    v = kitedges.keep_violations(bad)
    assert bool([x for x in v if x[0] == layer]) == flagged, v


def test_template_cuts_edge_npc(tmp_path):
    """A cell source that draws a tall npc band out past its sides (as ten cells once did) gets the template band
    at both edges from flopmux.layout, and keeps its own npc inside."""
    import importlib.util
    from flopmux import cells
    from flopmux.layout import Cell
    spec = cells.get("inv_2")
    m = importlib.util.spec_from_file_location("inv_layout", spec.dir / "layout.py")
    mod = importlib.util.module_from_spec(m)
    m.loader.exec_module(mod)
    c = Cell(spec.name, int(spec.params["sites"]), rows=spec.rows)
    mod.build(c, spec.params)
    c.rect("npc", -0.1, 0.745, c.width + 0.1, 1.93)
    c.draw().write_gds(tmp_path / "c.gds")
    assert kitedges.keep_violations(tmp_path / "c.gds") == []
    import klayout.db as db
    npc = db.Region([db.DBox(*r).to_itype(0.001) for r in c.shapes["npc"]])
    inner = db.DBox(T.NPC_EDGE, 0.745, c.width - T.NPC_EDGE, 1.93).to_itype(0.001)
    assert (db.Region(inner) - npc).is_empty(), c.shapes["npc"]
