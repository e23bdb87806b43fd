"""The characterisation's speed-up (definitions.ARC_TRAN_STEP / ARC_TRAN_OPTIONS: chgtol, a 100p maximum step) keeps
the Liberty tables within the accuracy criterion: the library data (char_data, the run `make` writes to lib/) of two
representative cells at tt against the same table rows re-simulated at the reference settings (REF_TRAN_STEP /
REF_TRAN_OPTIONS). muxoh4_1: a data and a select arc (slow-input row 5 is where the former 20p step drew
transitions 6 % long); buf_4: its one arc. Rows 0 (fastest input), 3 (CAP_POINT: pin capacitance) and 5 / 6."""
from pathlib import Path
import pytest
from flopmux import cells, ngspice
from flopmux.characterize import definitions as D, logic
from flopmux.characterize.benches import Ctx, arc_job
from char_support import netlists, char_data, TMP  # noqa: F401 (fixtures)
from test_char_ngspice import step_violations, with_settings

CORNER = "tt_025C_1v80"
CASES = [("muxoh4_1", "A0", (0, 3, 5)), ("muxoh4_1", "S1", (0, 3, 5)), ("buf_4", "A", (0, 3, 6))]


def _lib_points(r, out, inp, rows):
    """{(i, j): values} of the library tables of arc inp -> out in the shape of arc_job's parse."""
    t, pw, pin = r["pins"][out]["timing"][inp], r["pins"][out]["internal_power"][inp], r["pins"][inp]
    pts = {}
    for i in rows:
        for j in range(D.N_AXIS):
            p = {k: t[k][i][j] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            p.update({k: pw[k][i][j] for k in ("rise_power", "fall_power")})
            if (i, j) == D.CAP_POINT:
                p.update({k: pin[k] for k in ("rise_capacitance", "fall_capacitance")})
            pts[(i, j)] = p
    return pts


@pytest.mark.parametrize("cname, inp, rows", CASES)
def test_library_tables_within_criterion_of_reference(netlists, char_data, cname, inp, rows):
    """The reference: the same side states as the library's tables (their `side_states`), the worst of them."""
    s = cells.get(cname)
    arc = next(a for a in logic.combinational_arcs(s) if a[1] == inp)
    sides = [logic.parse_when(w) for w in char_data[CORNER][s.name]["pins"][arc[0]]["timing"][inp]["side_states"]]
    assert sides and all(logic.evaluate(s.data["function"][arc[0]], {**sd, inp: 1}) for sd in sides)
    ctx = Ctx(s, Path(netlists[cname]), CORNER)
    jobs = [arc_job(ctx, (arc[0], inp, sd, arc[3]), [(i, j) for j in range(D.N_AXIS)], tag=f"_n{m}_s{i}_ref")
            for m, sd in enumerate(sides) for i in rows]
    res = ngspice.run_many([with_settings(j[0], D.REF_TRAN_STEP, D.REF_TRAN_OPTIONS) for j in jobs],
                           [TMP / "fast"] * len(jobs), 2)
    ref = {}
    for (_, parse, *_), r in zip(jobs, res):
        for pt, p in parse(r).items():
            p = {k: v for k, v in p.items() if pt == D.CAP_POINT or not k.endswith("capacitance")}
            ref[pt] = {k: max(v, ref.get(pt, {}).get(k, v)) for k, v in p.items()}
    lib = _lib_points(char_data[CORNER][s.name], arc[0], inp, rows)
    assert set(ref) == set(lib) and all(set(ref[p]) == set(lib[p]) for p in ref)
    bad = step_violations(ref, lib)
    assert not bad, bad
