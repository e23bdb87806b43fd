"""Pins reached with room (flopmux/checks/pinroom.py): every signal pin of the library LEF has at least two met1
track crossings where an L1M1 via and its met1 pad fit clear of the rails and the met1 OBS; damaged LEFs just past
each limit must fail."""
import re
import pytest
from flopmux import cells, template as T
from flopmux.checks import lefcheck, pinroom

LIB_LEF = cells.ROOT / "lib" / "flopmux.lef"


def test_via_pads_from_the_kit():
    assert pinroom.via_pads() == (0.085, [(0.115, 0.145), (0.145, 0.115)])


def test_every_pin_has_room(specs):
    counts = pinroom.counts(LIB_LEF)
    assert set(counts) == {s.name for s in specs}
    assert sum(len(v) for v in counts.values()) == sum(len(s.pins) for s in specs)
    low = min((n, c, p) for c, v in counts.items() for p, n in v.items())
    print(f"\nfewest usable crossings: {low[0]} ({low[1]}/{low[2]}); "
          f"{sum(n for v in counts.values() for n in v.values())} over {sum(len(v) for v in counts.values())} pins")
    assert pinroom.problems(LIB_LEF) == []


def test_no_obs_over_a_usable_crossing():
    """Where a pin counts a crossing, no met1 OBS lies under its mcon (the pad test would not allow it)."""
    for name, m in lefcheck.parse(LIB_LEF)["macros"].items():
        obs = [r for layer, r in m["obs"] if layer == "met1"]
        for p in m["pins"]:
            if m["pins"][p].get("use", "SIGNAL") != "SIGNAL":
                continue
            for x, y, ok in pinroom.crossings(m, p):
                if ok:
                    assert not any(r[0] < x < r[2] and r[1] < y < r[3] for r in obs), (name, p, x, y)


# ---------------------------------------------------------------- damaged copies
def _exactly_two(lib):
    """(macro, pin, [(x, y) usable]) of the first pin (by name) with exactly MIN_CROSSINGS usable crossings."""
    for name in sorted(lib):
        for p in sorted(lib[name]["pins"]):
            if lib[name]["pins"][p].get("use", "SIGNAL") != "SIGNAL":
                continue
            u = [(x, y) for x, y, ok in pinroom.crossings(lib[name], p) if ok]
            if len(u) == pinroom.MIN_CROSSINGS:
                return name, p, u
    raise AssertionError("no pin with exactly two usable crossings")


def _with_obs(text, cell, rect):
    """LEF text with a met1 OBS rectangle added to `cell`."""
    i = text.index(f"MACRO {cell}\n")
    j = text.index(f"END {cell}\n", i)
    add = "      LAYER met1 ;\n        RECT " + " ".join(f"{v:.3f}" for v in rect) + " ;\n"
    k = text.find("\n  OBS\n", i, j)
    if k < 0:
        return text[:j] + "  OBS\n" + add + "  END\n" + text[j:]
    k += len("\n  OBS\n")
    return text[:k] + add + text[k:]


@pytest.mark.parametrize("gap,caught", [(0.135, True), (0.14, False), (None, True)])
def test_obs_over_a_crossing(gap, caught):
    """A met1 OBS as wide as the flat pad (0.29 x 0.23), `gap` beyond it on the side away from the pin's other
    crossing (so `gap` - 0.03 from the upright pad): below m1.2 (0.14) the crossing is lost and the pin with two
    falls to one. None: the OBS lies on the crossing."""
    text = LIB_LEF.read_text()
    lib = lefcheck.parse(text)["macros"]
    cell, pin, usable = _exactly_two(lib)
    (ox, oy), (x, y) = usable
    if gap is None:
        rect = (x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    elif oy > y:                      # the other crossing above: the OBS below
        rect = (x - 0.145, round(y - 0.115 - gap - 0.14, 3), x + 0.145, round(y - 0.115 - gap, 3))
    else:
        rect = (x - 0.145, round(y + 0.115 + gap, 3), x + 0.145, round(y + 0.115 + gap + 0.14, 3))
    rect = tuple(round(v, 3) for v in rect)
    bad = _with_obs(text, cell, rect)
    assert lefcheck.parse(bad)["macros"][cell]["obs"].count(("met1", rect)) == 1
    probs = pinroom.problems(bad, [cell])
    assert bool([p for p in probs if p.startswith(f"{cell}/{pin}:")]) == caught, probs


@pytest.mark.parametrize("cut,caught", [(0.005, True), (0.0, False)])
def test_pin_cut_to_one_crossing(cut, caught):
    """The pin's li1 rectangles clipped so that one usable crossing's mcon square sticks out by `cut`."""
    text = LIB_LEF.read_text()
    lib = lefcheck.parse(text)["macros"]
    cell, pin, usable = _exactly_two(lib)
    x, y = usable[-1]
    # clip every rectangle of the pin holding that mcon square on the side facing away from the other crossing
    ox, oy = usable[0]
    i = text.index(f"MACRO {cell}\n")
    a = text.index(f"  PIN {pin}\n", i)
    b = text.index(f"  END {pin}\n", a)

    def clip(m):
        r = [float(v) for v in m.groups()]
        if not (r[0] <= x - 0.085 + 1e-9 and x + 0.085 <= r[2] + 1e-9 and r[1] <= y - 0.085 + 1e-9
                and y + 0.085 <= r[3] + 1e-9):
            return m.group(0)
        if (x, y) != (ox, oy) and abs(x - ox) >= abs(y - oy):
            side = 2 if x > ox else 0
        else:
            side = 3 if y > oy else 1
        edge = {0: x - 0.085 + cut, 1: y - 0.085 + cut, 2: x + 0.085 - cut, 3: y + 0.085 - cut}[side]
        r[side] = max(r[side], edge) if side < 2 else min(r[side], edge)
        return "RECT " + " ".join(f"{v:.3f}" for v in r) + " ;"
    bad = text[:a] + re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", clip, text[a:b]) + text[b:]
    probs = pinroom.problems(bad, [cell])
    assert bool([p for p in probs if p.startswith(f"{cell}/{pin}:")]) == caught, probs
