"""The committed characterisation records (lib/char, flopmux/characterize/records.py) stand for a full
characterisation: each record's keys equal the keys of the cell's current netlist, spec and code, its numbers
match the digest `make` wrote beside them, and a sample of every cell's decks re-simulated now gives the
recorded numbers. The sample (one bench group per cell, at one corner) is drawn with a seed from the commit
being tested (FLOPMUX_RECORD_SEED overrides it), so successive commits check different decks."""
import hashlib
import os
import subprocess
from pathlib import Path
import pytest
from flopmux import cells, characterize, ngspice
from flopmux.characterize import keys, plan, records
from flopmux.names import LIB_CORNERS
from char_support import netlists, TMP  # noqa: F401 (fixture)

REL, ABS = 1e-4, 1e-9          # numbers re-simulated by the same ngspice on the same netlist agree to far better


def _seed():
    s = os.environ.get("FLOPMUX_RECORD_SEED")
    if s:
        return s
    try:
        return subprocess.run(["git", "rev-parse", "HEAD"], cwd=cells.ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no-git"


def _pick(n, *salt):
    return int(hashlib.sha256("|".join((_seed(),) + salt).encode()).hexdigest(), 16) % n


def _leaves(d, path=()):
    if isinstance(d, dict):
        for k, v in d.items():
            yield from _leaves(v, path + (k,))
    else:
        yield path, d


def _at(d, path):
    for k in path:
        d = d[k]
    return d


# leaves that characterize.assemble derives from the whole cell (limits from every table of the pin), or moves
# (a cell without inputs has one leakage state, written as cell_leakage_power): the tables they come from are
# compared themselves
DERIVED = {"max_capacitance", "max_transition"}
# leaves that several benches measure, of which characterize._merge keeps the largest (a latch's data pin: closed
# in seq_pins, transparent on the data -> Q arc): one group's value is at most the recorded one
WORST = set(characterize.WORST)
MOVED = {("leakage", ""): ("cell_leakage_power",)}


def mismatches(fragment, record):
    """Leaves of `fragment` whose value differs from the record's at the same path (numbers beyond REL/ABS)."""
    bad = []
    for p, v in _leaves(fragment):
        if p[-1] in DERIVED:
            continue
        p = MOVED.get(p, p)
        try:
            r = _at(record, p)
        except (KeyError, TypeError, IndexError):
            bad.append((p, v, "missing"))
            continue
        if isinstance(v, list):
            flat = lambda x: [z for y in x for z in (flat(y) if isinstance(y, list) else [y])]
            vs, rs = flat(v), flat(r) if isinstance(r, list) else None
            if rs is None or len(vs) != len(rs) or any(not _close(a, b) for a, b in zip(vs, rs)):
                bad.append((p, v, r))
        elif p[-1] in WORST:          # the record holds the largest any bench gave: this group's is at most it
            if not (isinstance(r, float) and v <= r + ABS + REL * abs(r)):
                bad.append((p, v, r))
        elif not _close(v, r):
            bad.append((p, v, r))
    return bad


def _close(a, b):
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return abs(a - b) <= ABS + REL * max(abs(a), abs(b))
    return a == b


def test_every_record_matches_the_current_source(netlists):
    specs = cells.all_specs()
    now = keys(specs, LIB_CORNERS, netlists)
    stale = [(s.name, c) for s in specs for c in LIB_CORNERS
             if records.load(s).get(c, {}).get("key") != now[(c, s.short)]]
    assert not stale, f"lib/char records differ from the source (run `make`): {stale}"


def test_mismatch_detects_a_changed_number():
    rec = {"pins": {"X": {"timing": {"A": {"cell_rise": [[0.1, 0.2], [0.3, 0.4]]}}}}}
    same = {"pins": {"X": {"timing": {"A": {"cell_rise": [[0.1, 0.2], [0.3, 0.4]]}}}}}
    moved = {"pins": {"X": {"timing": {"A": {"cell_rise": [[0.1, 0.2], [0.3, 0.41]]}}}}}
    assert mismatches(same, rec) == [] and mismatches(moved, rec) and mismatches({"pins": {"Y": 1.0}}, rec)
    cap = {"pins": {"D": {"rise_capacitance": 0.0018}}}
    assert mismatches({"pins": {"D": {"rise_capacitance": 0.0013}}}, cap) == []       # another bench gave the max
    assert mismatches({"pins": {"D": {"rise_capacitance": 0.0018}}}, cap) == []
    assert mismatches({"pins": {"D": {"rise_capacitance": 0.00181}}}, cap)            # above the recorded max


def test_every_record_matches_its_digest():
    edited = {s.name: records.edited(s) for s in cells.all_specs()}
    assert not any(edited.values()), f"lib/char records edited after `make` wrote them: {edited}"


def test_an_edited_record_is_refused(netlists, tmp_path, monkeypatch):
    """A value changed by 1e-6 (with the key kept) fails the digest, and the lookup that `make test` takes the
    data from refuses it with the cell's name, so lib/ cannot be regenerated from it (run_all, which write_views
    calls, stops); the record as written passes."""
    import json
    from flopmux import characterize
    from flopmux.tools import ToolError
    s = cells.get("inv_1")
    d = json.loads(records.path(s).read_text())
    monkeypatch.setattr(records, "DIR", tmp_path)
    records.path(s).write_text(json.dumps(d))
    corner = LIB_CORNERS[0]
    key = d["corners"][corner]["key"]
    assert records.edited(s) == [] and records.lookup(s, corner, key) == d["corners"][corner]["data"]
    t = d["corners"][corner]["data"]["pins"]["Y"]["timing"]["A"]
    t["cell_rise"][3][3] += 1e-6
    records.path(s).write_text(json.dumps(d))
    assert records.edited(s) == [corner]
    with pytest.raises(ToolError, match=r"\[inv_1\] char-records: .*do not match their digest"):
        records.lookup(s, corner, key)
    monkeypatch.setattr(characterize, "CACHE", tmp_path / "cache")          # nothing cached: the record is read
    assert records.enabled() and characterize.keys([s], [corner], netlists)[(corner, "inv_1")] == key
    with pytest.raises(ToolError, match=r"\[inv_1\] char-records"):
        characterize.run_all([s], [corner], jobs=1, workdir=tmp_path / "char", netlists=netlists)


@pytest.mark.parametrize("short", [s.short for s in cells.all_specs()])
def test_record_resimulated(netlists, short):
    s = cells.get(short)
    corner = LIB_CORNERS[_pick(len(LIB_CORNERS), short, "corner")]
    rec = records.load(s).get(corner)
    assert rec, f"{s.name}: no record at {corner} (run `make`)"
    groups = plan(s, netlists[short], corner)
    k = _pick(len(groups), short, "group")
    job, collect = groups[k]
    jobs = job if isinstance(job, list) else [job]
    res = ngspice.run_many(jobs, [TMP / "records" / short] * len(jobs), 1)
    frag = collect(res if isinstance(job, list) else res[0])
    assert list(_leaves(frag)), "the sampled group measured nothing"
    bad = mismatches(frag, rec["data"])
    assert not bad, f"{s.name} {corner} group {k} ({[j.name for j in jobs]}): {bad[:5]}"
