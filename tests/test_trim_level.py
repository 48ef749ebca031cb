# ----------------------------------------------------------------------------
# test_trim_level.py: level refinement and refused parts
# ----------------------------------------------------------------------------
"""The level code kept between the solved code and its neighbour, on the
currents of tests/cases/level_*.csv (make_level_cases.py), and a part
that the procedure refuses, carried on at its nearest codes."""
import sys
from pathlib import Path

import numpy as np
import pytest

from cedaro import sim, trim, trim_bench
from cedaro.trim import (Refused, TrimError, level_neighbour, load_levels, measure_levels,
                         refine_level, run_procedure)

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_level_cases as levels_gen  # noqa: E402
import make_trim_cases as slope_gen    # noqa: E402

TARGET = 10e-6


def pair(name):
    return load_levels(CASES / f"level_{name}.csv")


# ---- neighbour and choice ----
def test_neighbour_toward_target():
    assert level_neighbour(30, 9.99e-6) == 31
    assert level_neighbour(30, 10.01e-6) == 29
    assert level_neighbour(63, 9.9e-6) is None and level_neighbour(0, 10.1e-6) is None
    assert level_neighbour(63, 10.1e-6) == 62 and level_neighbour(0, 9.9e-6) == 1


@pytest.mark.parametrize("name, solved, kept", [
    ("pair_under_keep_next", 30, 31),
    ("pair_under_keep_solved", 30, 30),
    ("pair_over_keep_next", 40, 39),
    ("pair_over_keep_solved", 40, 40),
    ("pair_top_alone", 63, 63),
    ("pair_bottom_alone", 0, 0),
])
def test_kept_code_in_both_orders(name, solved, kept):
    d = pair(name)
    assert refine_level(d, solved) == kept
    assert refine_level(dict(reversed(list(d.items()))), solved) == kept


def test_target_is_an_argument():
    # 30 at 9.930 and 31 at 10.012 uA: against 9.95 uA, 30 is nearer
    assert refine_level(pair("pair_under_keep_next"), 30, 9.95e-6) == 30


@pytest.mark.parametrize("name, solved, msg", [
    ("pair_wrong_side", 40, "wrong side"),
    ("pair_apart", 40, "not the solved code 40 and a neighbour"),
    ("pair_no_neighbour", 40, "no 27 C current at level code 39"),
    ("pair_over_keep_next", 41, "no 27 C current at level code 41"),
])
def test_bad_pairs_fail(name, solved, msg):
    with pytest.raises(TrimError, match=msg):
        refine_level(pair(name), solved)


@pytest.mark.parametrize("currents, msg", [
    ({30: float("nan"), 31: 10.0e-6}, "nan"),
    ({30: -9.9e-6, 31: 10.0e-6}, "must be finite and > 0"),
    ({30: 0.0, 31: 10.0e-6}, "must be finite and > 0"),
    ({30: "ten", 31: 10.0e-6}, "not a number"),
    ({30: None, 31: 10.0e-6}, "not a number"),
    ({30: 9.9e-6, 31: float("inf")}, "inf"),
    ({63: 9.9e-6, 64: 10.0e-6}, "64"),
    ({-1: 9.9e-6, 0: 10.0e-6}, "-1"),
    ({30.0: 9.9e-6, 31: 10.0e-6}, "30.0"),
])
def test_bad_currents_fail(currents, msg):
    with pytest.raises(TrimError, match=msg):
        refine_level(currents, next(iter(currents)))


@pytest.mark.parametrize("name, msg", [
    ("garbled", ":5: not numeric"),
    ("fraction", "not an integer"),
    ("duplicate", ":5: second current"),
    ("columns", "3 columns, expected 2"),
    ("header", "header"),
    ("empty", "no data"),
])
def test_load_levels_refuses(name, msg):
    with pytest.raises(TrimError, match=msg):
        load_levels(CASES / f"level_{name}.csv")


@pytest.mark.parametrize("name, solved", [("nan", 30), ("negative", 30), ("zero", 30), ("beyond_63", 63)])
def test_loaded_bad_values_fail(name, solved):
    with pytest.raises(TrimError):
        refine_level(load_levels(CASES / f"level_{name}.csv"), solved)


def test_missing_file_fails():
    with pytest.raises(OSError):
        load_levels(CASES / "level_nothere.csv")


# ---- level step on a whole part ----
def recorder(currents):
    calls = []

    def levels_at(c, levels):
        calls.append(list(levels))
        return {x: currents[x] for x in levels}
    return levels_at, calls


@pytest.mark.parametrize("name, solved, kept", [
    ("part_up", 39, 40),       # solved code reads 0.82 % low: the code above
    ("part_down", 40, 39),     # 0.82 % high: the code below
    ("part_ideal", 39, 39),
])
def test_part_levels_known_answer(name, solved, kept):
    d = pair(name)
    assert trim.pick_level(d[32]) == solved
    levels_at, calls = recorder(d)
    guess = d[32] * trim.g(solved) / trim.g(32)
    got = measure_levels(44, solved, guess, levels_at)
    want = level_neighbour(solved, d[solved])
    assert calls == [[solved, want]]              # one run, neighbour on the right side
    assert refine_level(got, solved) == kept
    assert abs(d[kept] / TARGET - 1) < 0.006      # within the INL, not a step off


def test_part_levels_wrong_guess_measures_the_other_side():
    d = pair("part_up")                           # 39 measured under 10 uA
    levels_at, calls = recorder(d)
    got = measure_levels(44, 39, 10.1e-6, levels_at)
    assert calls == [[39, 38], [40]]
    assert refine_level({x: got[x] for x in (39, 40)}, 39) == 40
    with pytest.raises(TrimError, match="not the solved code"):
        refine_level(got, 39)                     # all three are no pair


# ---- whole procedure, refused parts carried on ----
C_REF = 32      # the slope code trimmed on make_trim_cases.realistic


def part_of(case, scale=1.0, c_shift=0.0):
    """The slope model of make_trim_cases, scaled so that at code C_REF
    its 27 C currents are those of a level case, times scale."""
    levels = pair(case)

    def current(t, c, level):
        shape = slope_gen.realistic(t, c - c_shift, 32) / slope_gen.realistic(27.0, C_REF, 32)
        return scale * levels[level] * shape

    def points_at(c):
        return {t: current(t, c, 32) for t in trim.TEMPS}

    def levels_at(c, wanted):
        return {x: current(27.0, c, x) for x in wanted}

    chord = {16: points_at(16), 48: points_at(48)}
    return chord, points_at, levels_at, current


def best_slope(current):
    temps = np.linspace(-40, 125, 166)

    def drift(c):
        i = np.array([current(t, c, 32) for t in temps])
        return np.ptp(i) / i.mean()
    return min(range(64), key=drift)


def test_procedure_trims_a_good_part():
    chord, points_at, levels_at, current = part_of("part_ideal")
    t = run_procedure(chord, points_at, levels_at)
    assert t.refused == () and t.c_star == C_REF
    assert abs(t.c_star - best_slope(current)) <= 1
    nearest = min(range(64), key=lambda x: abs(current(27.0, t.c_star, x) - TARGET))
    assert t.l_star == nearest and abs(t.l_star - t.l_solved) <= 1
    step = 1 / (96 + t.l_star)
    assert abs(current(27.0, t.c_star, t.l_star) / TARGET - 1) <= step / 2 + 1e-9


@pytest.mark.parametrize("case, solved, kept", [("part_up", 39, 40), ("part_down", 40, 39)])
def test_procedure_keeps_the_nearest_level(case, solved, kept):
    chord, points_at, levels_at, current = part_of(case)
    t = run_procedure(chord, points_at, levels_at)
    assert (t.c_star, t.l_solved, t.l_star) == (C_REF, solved, kept)
    nearest = min(range(64), key=lambda x: abs(current(27.0, t.c_star, x) - TARGET))
    assert t.l_star == nearest


def test_ten_times_high_part_runs_at_level_0():
    chord, points_at, levels_at, current = part_of("part_ideal", scale=10.0)
    good = run_procedure(*part_of("part_ideal")[:3])
    t = run_procedure(chord, points_at, levels_at)
    assert (t.c_star, t.l_solved, t.l_star) == (good.c_star, 0, 0)
    assert len(t.refused) == 1 and "level code" in t.refused[0] and "outside 0..63" in t.refused[0]
    assert t.levels == {0: pytest.approx(current(27.0, t.c_star, 0))}


def test_low_part_runs_at_level_63():
    t = run_procedure(*part_of("part_ideal", scale=0.7)[:3])
    assert t.l_star == 63 and len(t.refused) == 1 and "level code" in t.refused[0]


def test_slope_beyond_63_runs_at_63():
    chord, points_at, levels_at, current = part_of("part_ideal", c_shift=40.0)
    with pytest.raises(Refused) as e:
        trim.solve_slope(chord)
    assert e.value.result.c_star == 63
    t = run_procedure(chord, points_at, levels_at)
    assert t.c_star == 63 and t.c_real > 63.5
    assert any("slope code" in r for r in t.refused)
    assert 63 in t.measured


def test_drift_over_bound_is_carried():
    chord, points_at, levels_at, _ = part_of("part_ideal")
    t = run_procedure(chord, points_at, levels_at, max_drift_pct=0.01)
    good = run_procedure(chord, points_at, levels_at)
    assert (t.c_star, t.l_star) == (good.c_star, good.l_star)
    assert len(t.refused) == 1 and "drift" in t.refused[0]


def test_disagreeing_measurements_still_raise():
    chord, points_at, levels_at, _ = part_of("part_ideal")

    def false_state(c):
        p = points_at(c)
        trim.check_common_points([("verified", 27, p[27.0]), ("sweep", 27, p[27.0] * 1.003)])
        return p

    with pytest.raises(TrimError, match="false state") as e:
        run_procedure(chord, false_state, levels_at)
    assert not isinstance(e.value, Refused)


def test_bad_level_data_still_raise():
    chord, points_at, _, _ = part_of("part_ideal")
    with pytest.raises(TrimError, match="must be finite"):
        run_procedure(chord, points_at, lambda c, wanted: {x: float("nan") for x in wanted})
    with pytest.raises(TrimError, match="no 27 C current"):
        run_procedure(chord, points_at, lambda c, wanted: {})


# ---- trim bench: range check and the refused part carried on ----
def test_range_far_off_but_verified_is_a_part():
    trim_bench.check_range("x", 100e-6, np.linspace(90e-6, 110e-6, 5))
    trim_bench.check_range("x", 5e-6)


@pytest.mark.parametrize("i27, amps, msg", [
    (1e-6, (), "did not start"),
    (float("nan"), (), "did not start"),
    (10e-6, [9e-6, 31e-6], "ran away"),
    (10e-6, [2.9e-6, 10e-6], "ran away"),
    (10e-6, [10e-6, float("nan")], "ran away"),
])
def test_range_failures_are_bench_errors(i27, amps, msg):
    with pytest.raises(sim.SimError, match=msg):
        trim_bench.check_range("x", i27, amps)


def fake_bench(monkeypatch, current, bad_sweep=False):
    """trim_bench with its simulator replaced by current(t, c, l)."""
    runs = []

    def measure(tag_codes, sweep=None):
        runs.append([tag for tag, _, _ in tag_codes])
        swept = [tag for tag, _, _ in tag_codes if sweep is None or tag in sweep]
        assert not any(tag.startswith("l") for tag in swept), "level codes need no sweep"
        trim_bench.ST_SEEN.extend(0.01 for _ in swept)
        out = {}
        for tag, c, l in tag_codes:
            points = {t: current(t, c, l) for t in trim.TEMPS}
            if bad_sweep and tag == "c1":
                trim.check_common_points([("verified", 27, points[27.0]),
                                          ("sweep", 27, points[27.0] * 1.01)], sim.EQ_TOL)
            out[tag] = {"points": points, "curve": None}
        return out

    monkeypatch.setattr(trim_bench, "measure", measure)
    monkeypatch.setattr(sim, "seed_guess", lambda *a, **k: None)
    return runs


def test_trim_part_carries_a_refused_part(monkeypatch, capsys):
    current = part_of("part_ideal", scale=10.0)[3]
    runs = fake_bench(monkeypatch, current)
    lines = []
    part = trim_bench.trim_part(report=lines.append)
    assert part.l_star == 0 and 0 <= part.c_star <= 63 and part.refused
    assert "trim_refused = 1" in lines and "l_star = 0" in lines and "l_solved = 0" in lines
    assert "st_max_trim = 0.0100" in lines
    assert not any(x.startswith("l_neighbour") for x in lines)
    assert "note: trim refused the part" in capsys.readouterr().err
    assert runs[-1] == ["l0"]                     # level 0 alone: no code below


def test_trim_part_measures_level_pair_in_one_run(monkeypatch):
    current = part_of("part_up")[3]
    runs = fake_bench(monkeypatch, current)
    lines = []
    part = trim_bench.trim_part(report=lines.append)
    assert part.refused == () and "trim_refused = 0" in lines
    assert runs[-1] == [f"l{part.l_solved}", f"l{level_neighbour(part.l_solved, part.levels[part.l_solved])}"]
    assert "l_solved = 39" in lines and "l_neighbour = 40" in lines and "l_star = 40" in lines
    assert (part.l_solved, part.l_star) == (39, 40)


def test_trim_part_false_state_is_a_bench_failure(monkeypatch):
    fake_bench(monkeypatch, part_of("part_ideal")[3], bad_sweep=True)
    with pytest.raises(TrimError, match="false state"):
        trim_bench.trim_part(report=lambda line: None)

    def main():
        trim_bench.trim_part(report=lambda line: None)
    with pytest.raises(SystemExit) as e:
        sim.bench_main(main, "trim")
    assert e.value.code == 1
