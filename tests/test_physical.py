"""Per-cell physical checks: both DRC decks between kit taps and in the abutment array, strict LVS (netgen and
exact device sizes, tests/test_lvs_sizes.py), two met1 track hits per pin; and damaged copies of real cells
that each check must catch."""
import pytest
from pathlib import Path
from flopmux import cells, magic, klayout, netgen, template as T
from flopmux.checks import rows, damage, implant, railband


def _drc_both(gds, top, wd):
    return magic.drc(gds, top, wd / "mg"), klayout.drc(gds, top, wd / "kl")


def test_drc_between_taps(artifacts, cell):
    a = artifacts[cell]
    wd = a.spec.build / "taps"
    g = rows.between_taps(a.gds, a.spec.name, wd / "taps.gds", top_name=f"taps_{cell}")
    m, k = _drc_both(g, f"taps_{cell}", wd)
    assert m["count"] == 0, m["rules"]
    assert k["count"] == 0, k["rules"]


def test_drc_abutment_array(artifacts, specs):
    gds = {a.spec.name: a.gds for a in artifacts.values()}
    wd = cells.BUILD / "array"
    g, rr = rows.array(gds, wd / "array.gds")
    pairs = rows.pairs_in(rr)
    names = list(gds) + list(rows.KIT_NEIGHBOURS)
    never = rows.never_adjacent(gds)
    missing = [(x, y) for x in names for y in names if (x, y) not in pairs and (x, y) not in never]
    assert not missing
    assert any(i % 2 for i in range(len(rr)))     # flipped rows exist
    m, k = _drc_both(g, "flopmux_array", wd)
    assert m["count"] == 0, m["rules"]
    assert k["count"] == 0, k["rules"]


def test_lvs(artifacts, cell):
    a = artifacts[cell]
    r = netgen.lvs(a.lvs_spice, a.spec.name, a.sch_spice, a.spec.name, a.spec.build / "lvs", cell)
    assert r["match"], r
    # the exact size compare (flopmux/devsizes.py) saw every transistor: W and L equal to the nanometre
    assert r["sizes"]["merged"]["layout"] == r["sizes"]["merged"]["schematic"] > 0, r["sizes"]


def test_pins_have_two_track_hits(artifacts, cell):
    lay = artifacts[cell].layout
    assert set(lay.pins) == set(artifacts[cell].spec.pins)
    for pin, rects in lay.pin_rects.items():
        assert len(T.track_hits(rects)) >= 2, pin


def test_no_metal_in_rail_via_bands(artifacts, cell):
    """No met2 (or higher) where the power grid's via stacks land on the rails (flopmux/checks/railband.py)."""
    a = artifacts[cell]
    assert railband.violations(a.gds, a.spec.rows) == []


def test_rail_band_check_catches_met2_across_a_rail(artifacts, tmp_path):
    import klayout.db as db
    a = artifacts["inv_1"]
    ly = db.Layout()
    ly.read(str(a.gds))
    ly.top_cell().shapes(ly.layer(69, 20)).insert(db.DBox(0.2, 2.5, 0.46, 2.9))
    ly.write(str(tmp_path / "bad.gds"))
    assert [v[:2] for v in railband.violations(tmp_path / "bad.gds", 1)] == [("met2", T.ROW_H)]


def test_poly_contact_implants(artifacts, cell):
    """licon.9 (poly licon 0.11 from psdm) and licon.15 (npc encloses it by 0.1): checked by neither deck."""
    r = implant.check(artifacts[cell].gds)
    assert r["poly_licons"] > 0
    assert r["count"] == 0, r["violations"]


def test_devices_are_kit_allowed(artifacts, cell):
    text = artifacts[cell].lvs_spice.read_text()
    models = {l.split()[-7] if False else [w for w in l.split() if w.startswith("sky130_fd_pr__")][0]
              for l in text.splitlines() if l.startswith("X")}
    assert models and models <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}, models


# ---------------------------------------------------------------- damaged copies
DRC_DAMAGE = [(c, l) for c in ("inv_1", "buf_2", "tie_1", "inv_4") for l in ("li1", "poly", "diff")
              if not (c == "inv_1" and l == "poly")]      # inv_1 has a single poly shape


@pytest.mark.parametrize("short,layer", DRC_DAMAGE)
def test_damage_spacing_caught_by_both_decks(artifacts, short, layer, tmp_path):
    a = artifacts[short]
    bad, (was, now) = damage.spacing_cut(a.gds, tmp_path / "bad.gds", layer)
    assert now < damage.SPACING[layer] <= was
    g = rows.between_taps(bad, a.spec.name, tmp_path / "t.gds", top_name="T")
    m, k = _drc_both(g, "T", tmp_path)
    assert m["count"] > 0
    assert k["count"] > 0


LVS_DAMAGE = [(c, d) for c in ("inv_1", "buf_2", "tie_1", "buf_4") for d in ("contact", "swap", "cut")]


@pytest.mark.parametrize("short,kind", LVS_DAMAGE)
def test_damage_caught_by_lvs(artifacts, short, kind, tmp_path):
    a = artifacts[short]
    pins = list(a.spec.pins)
    out = tmp_path / "bad.gds"
    if kind == "contact":
        damage.remove_only_contact(a.gds, out)
    elif kind == "swap":
        damage.swap_pin_labels(a.gds, out, pins[0], pins[1])
    else:
        damage.cut_inner_node(a.gds, out)
    ex = magic.extract(out, a.spec.name, tmp_path / "ext", short)
    r = netgen.lvs(ex, a.spec.name, a.sch_spice, a.spec.name, tmp_path / "lvs", short)
    assert not r["match"]


IMPLANT_DAMAGE = [(c, d) for c in ("inv_1", "buf_2", "tie_1", "cfglat_1")
                  for d in ("psdm_near", "psdm_onto", "npc_short")]


@pytest.mark.parametrize("short,kind", IMPLANT_DAMAGE)
def test_damage_caught_by_implant_check(artifacts, short, kind, tmp_path):
    a = artifacts[short]
    assert implant.check(a.gds)["count"] == 0
    out = tmp_path / "bad.gds"
    if kind == "npc_short":
        damage.npc_cut_back(a.gds, out, short=0.005)
        rule = "licon.15"
    else:
        damage.psdm_onto_poly_contact(a.gds, out, gap=0.105 if kind == "psdm_near" else -0.05)
        rule = "licon.9"
    r = implant.check(out)
    assert r["count"] > 0 and {v[0] for v in r["violations"]} == {rule}, r
