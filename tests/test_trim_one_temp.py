# ----------------------------------------------------------------------------
# test_trim_one_temp.py: one-temperature trim from 27 C and a shape
# ----------------------------------------------------------------------------
"""Slope and level codes from 27 C alone on the shapes and currents of
tests/cases/one_temp_*.csv (make_one_temp_cases.py), the refinement on
the slope array's INL, and shapes or data that must fail."""
import sys
from pathlib import Path

import numpy as np
import pytest

from cedaro import trim
from cedaro.trim import (Refused, Shape, TrimError, load_curves_27, load_shape, main,
                         refine_one_temp, run_one_temp, solve_slope_one_temp)

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_one_temp_cases as gen  # noqa: E402

A27, B27 = gen.A27, gen.B27
TARGET = 10e-6


def shape(name):
    return load_shape(CASES / f"one_temp_shape_{name}.csv")


def part():
    return load_curves_27(CASES / "one_temp_part.csv")


def fit(name, **kw):
    return solve_slope_one_temp(part(), shape(name), **kw)


def i27_of(inl=lambda c: 0.0):
    """27 C current at L0 of a part whose code c weighs c + inl(c)."""
    return lambda c: A27 + (c + inl(c)) * B27


def levels_of(i27_at, inl=lambda level: 0.0, l0=32):
    calls = []

    def levels_at(c, levels):
        calls.append((c, list(levels)))
        return {x: i27_at(c) * trim.g(x) / trim.g(l0) * (1 + inl(x)) for x in levels}
    return levels_at, calls


# ---- slope from 27 C ----
@pytest.mark.parametrize("name, c_true, c_star", [
    ("c40", 40.0, 40),          # A rising, B falling
    ("c20p7", 20.7, 21),        # A falling, B rising; rounds up, not down
    ("parabola_c40", 40.0, 40),
])
def test_known_code(name, c_true, c_star):
    f = fit(name)
    assert f.c_star == c_star and isinstance(f.c_star, int)
    assert abs(f.c_real - c_true) < 1e-3
    assert f.a27 == pytest.approx(A27, rel=1e-9) and f.b27 == pytest.approx(B27, rel=1e-9)


def test_exact_case_has_no_drift():
    assert fit("c40").drift_pp_pct < 1e-6


def test_parabola_drift_hand_computed():
    # At c0 = 40 the curve is A27 + 40 B27 + A27 p ((T - 42.5)^2 - 15.5^2) on
    # T = -40..125 by 1 C: (T - 42.5)^2 runs 0.25..6806.25 with mean
    # (166^2 - 1)/12 = 2296.25, so p-p = A27 p 6806 and
    # mean = A27 + 40 B27 + A27 p 2056.
    p = 1.5e-6
    pp = A27 * p * 6806
    mean = A27 + 40 * B27 + A27 * p * 2056
    assert fit("parabola_c40").drift_pp_pct == pytest.approx(pp / mean * 100, rel=1e-6)   # 0.4531 %


def test_falling_case_drift_at_21():
    # 0.3 code off c0: p-p = 0.3 B27 |beta| 165, over the mean at 21
    beta = gen.beta_for(20.7, -1e-3)
    f = fit("c20p7")
    u = np.arange(-40, 126) - 27
    mean = np.mean(A27 * (1 - 1e-3 * u) + 21 * B27 * (1 + beta * u))
    assert f.drift_pp_pct == pytest.approx(0.3 * B27 * beta * 165 / mean * 100, rel=1e-6)


def test_codes_swapped_give_same_fit():
    a = solve_slope_one_temp(part(), shape("c20p7"), 16, 48)
    b = solve_slope_one_temp(part(), shape("c20p7"), 48, 16)
    assert (a.c_star, a.c_real, a.drift_pp_pct, a.a27, a.b27) == (b.c_star, b.c_real, b.drift_pp_pct,
                                                                    b.a27, b.b27)


def test_other_code_pair():
    d = {c: A27 + c * B27 for c in (8, 40)}
    f = solve_slope_one_temp(d, shape("c20p7"), 8, 40)
    assert f.c_star == 21 and abs(f.c_real - 20.7) < 1e-3


def test_solver_against_brute_force():
    f = fit("parabola_c40")
    cs = np.linspace(38, 42, 4001)
    a, b = A27 * f.shape.fa, B27 * f.shape.fb
    pp = [np.ptp(a + c * b) for c in cs]
    assert abs(cs[int(np.argmin(pp))] - f.c_real) < 1e-3


def test_flat_bottom_gives_its_middle():
    # pp = 1 on -0.5..0.5: max is 1 + c, min is c there
    assert trim._flattest(np.array([0.0, 1.0, 0.5]), np.array([1.0, 1.0, 2.0])) == pytest.approx(0.0)
    # one line above, one below: the minimum is at their single crossing
    assert trim._flattest(np.array([0.0, 3.0]), np.array([2.0, -1.0])) == pytest.approx(1.0)


def test_drift_bound():
    assert fit("parabola_c40", max_drift_pct=0.46).c_star == 40
    with pytest.raises(Refused, match="drift 0.453") as e:
        fit("parabola_c40", max_drift_pct=0.45)
    assert e.value.result.c_star == 40
    with pytest.raises(Refused, match="drift 2.99"):
        fit("curved_bad")


@pytest.mark.parametrize("name, c_real, nearest", [("c70", 70.0, 63), ("cm3", -3.0, 0)])
def test_outside_range_refused_at_nearest_code(name, c_real, nearest):
    with pytest.raises(Refused, match="outside -0.5") as e:
        fit(name)
    assert e.value.result.c_star == nearest and abs(e.value.result.c_real - c_real) < 1e-3


# ---- refinement at 27 C ----
def solved(name="c40", c_real=None):
    try:
        f = fit(name)
    except Refused as e:
        f = e.result
    if c_real is not None:
        f.c_real, f.c_star = c_real, trim._clamp(c_real)
    return f


def test_refine_without_inl_measures_c_star_alone():
    calls = []

    def i27_at(c):
        calls.append(c)
        return i27_of()(c)
    assert refine_one_temp(solved(c_real=40.3), i27_at) == (40, {40: pytest.approx(i27_of()(40))})
    assert calls == [40]


def test_refine_steps_down_on_high_inl():
    # codes from 40 up weigh 0.6 more: 40 reads 40.6, 0.9 off 39.7, and 39 is 0.7 off
    code, measured = refine_one_temp(solved(c_real=39.7), i27_of(lambda c: 0.6 if c >= 40 else 0.0))
    assert code == 39 and list(measured) == [40, 39]


def test_refine_steps_up_on_low_inl():
    # codes to 40 weigh 0.6 less: 40 reads 39.4, 0.9 off 40.3, and 41 is 0.7 off
    code, measured = refine_one_temp(solved(c_real=40.3), i27_of(lambda c: -0.6 if c <= 40 else 0.0))
    assert code == 41 and list(measured) == [40, 41]


def test_refine_stops_after_steps():
    # codes 38..42 weigh 1.7 less: 40, 41, 42 read 38.3, 39.3, 40.3
    low = i27_of(lambda c: -1.7 if 38 <= c <= 42 else 0.0)
    code, measured = refine_one_temp(solved(c_real=40.0), low)
    assert code == 42 and list(measured) == [40, 41, 42]
    code, measured = refine_one_temp(solved(c_real=40.0), low, steps=1)
    assert code == 41 and list(measured) == [40, 41]
    code, measured = refine_one_temp(solved(c_real=40.0), low, steps=0)
    assert code == 40 and list(measured) == [40]


def test_refine_tie_keeps_first_measured():
    f = trim.OneTempFit(40.0, 40, 0.0, 0.0, 1.0, shape("c40"))     # c_eff = I27 in A
    code, measured = refine_one_temp(f, {40: 40.75, 39: 39.25}.get)
    assert code == 40 and list(measured) == [40, 39]


def test_refine_stays_inside_codes():
    code, measured = refine_one_temp(solved("c70"), i27_of())
    assert code == 63 and list(measured) == [63]


@pytest.mark.parametrize("value, msg", [(float("nan"), "nan"), (0.0, "must be finite and > 0"),
                                        (-1e-6, "must be finite and > 0"), (None, "not a number")])
def test_refine_bad_current_fails(value, msg):
    with pytest.raises(TrimError, match=msg):
        refine_one_temp(solved(), lambda c: value)


def test_refine_bad_steps_fails():
    with pytest.raises(TrimError, match="steps"):
        refine_one_temp(solved(), i27_of(), steps=-1)


# ---- whole one-temperature procedure ----
def test_run_known_codes():
    # I27(40, 32) = 11.25 uA solves level 128 * 10 / 11.25 - 96 = 17.78, so 18
    # at 10.0195 uA; 17 reads 9.9316 uA
    i27_at = i27_of()
    levels_at, calls = levels_of(i27_at)
    t = run_one_temp(part(), i27_at, levels_at, shape("c40"))
    assert (t.c_star, t.l_solved, t.l_star, t.refused) == (40, 18, 18, ())
    assert t.drift_pp_pct < 1e-6 and list(t.measured) == [40]
    assert calls == [(40, [18, 17])]
    nearest = min(range(64), key=lambda x: abs(i27_at(40) * trim.g(x) / trim.g(32) - TARGET))
    assert t.l_star == nearest


def test_run_keeps_level_neighbour_on_level_inl():
    i27_at = i27_of()
    levels_at, _ = levels_of(i27_at, lambda x: 0.01 if x == 18 else 0.0)    # 18 reads 10.12 uA
    t = run_one_temp(part(), i27_at, levels_at, shape("c40"))
    assert (t.c_star, t.l_solved, t.l_star) == (40, 18, 17)


def test_run_levels_at_the_kept_slope_code():
    # c0 = 20.7, codes from 21 up weigh 0.6 more: 21 reads 21.6, 20 is kept
    i27_at = i27_of(lambda c: 0.6 if c >= 21 else 0.0)
    levels_at, calls = levels_of(i27_at)
    t = run_one_temp(part(), i27_at, levels_at, shape("c20p7"))
    assert t.c_star == 20 and list(t.measured) == [21, 20] and t.refused == ()
    assert all(c == 20 for c, _ in calls)
    assert t.l_solved == trim.pick_level(i27_at(20))
    u = np.arange(-40, 126) - 27
    curve = A27 * (1 - 1e-3 * u) + 20 * B27 * (1 + gen.beta_for(20.7, -1e-3) * u)
    assert t.drift_pp_pct == pytest.approx(np.ptp(curve) / curve.mean() * 100, rel=1e-6)


def test_run_drift_at_the_measured_weight():
    # c0 = 20.7: 21 reads 21.6 and 20 reads 19.7, so 21 is kept at 0.9 off
    i27_at = i27_of(lambda c: 0.6 if c >= 21 else -0.3)
    t = run_one_temp(part(), i27_at, levels_of(i27_at)[0], shape("c20p7"))
    assert t.c_star == 21 and list(t.measured) == [21, 20]
    beta = gen.beta_for(20.7, -1e-3)
    u = np.arange(-40, 126) - 27
    mean = np.mean(A27 * (1 - 1e-3 * u) + 21.6 * B27 * (1 + beta * u))
    assert t.drift_pp_pct == pytest.approx(0.9 * B27 * beta * 165 / mean * 100, rel=1e-6)


@pytest.mark.parametrize("name, c_star, l_star", [
    ("c70", 63, 0),     # 14.84 uA at code 63 solves level -9.77
    ("cm3", 0, 63),     # 5 uA at code 0 solves level 160
])
def test_run_carries_a_slope_outside_range(name, c_star, l_star):
    i27_at = i27_of()
    t = run_one_temp(part(), i27_at, levels_of(i27_at)[0], shape(name))
    assert (t.c_star, t.l_solved, t.l_star) == (c_star, l_star, l_star)
    assert len(t.refused) == 2 and "slope code" in t.refused[0] and "outside -0.5" in t.refused[0]
    assert "level code" in t.refused[1]


def test_run_carries_drift_over_bound():
    i27_at = i27_of()
    good = run_one_temp(part(), i27_at, levels_of(i27_at)[0], shape("curved_bad"), max_drift_pct=3.5)
    t = run_one_temp(part(), i27_at, levels_of(i27_at)[0], shape("curved_bad"))
    assert good.refused == () and (t.c_star, t.l_star) == (good.c_star, good.l_star) == (40, 18)
    assert len(t.refused) == 1 and "drift 2.99" in t.refused[0]


def test_run_bad_data_still_raise():
    i27_at = i27_of()
    levels_at = levels_of(i27_at)[0]
    with pytest.raises(TrimError, match="no 27 C data for code 48") as e:
        run_one_temp({16: 7.5e-6}, i27_at, levels_at, shape("c40"))
    assert not isinstance(e.value, Refused)
    with pytest.raises(TrimError, match="27 C current at slope code 40"):
        run_one_temp(part(), lambda c: float("nan"), levels_at, shape("c40"))
    with pytest.raises(TrimError, match="no 27 C current at level code"):
        run_one_temp(part(), i27_at, lambda c, wanted: {}, shape("c40"))


# ---- data that must fail ----
@pytest.mark.parametrize("data, kw, msg", [
    ({16: 7.5e-6}, {}, "no 27 C data for code 48"),
    ({16: float("nan"), 48: 12.5e-6}, {}, "code 16 is nan"),
    ({16: 7.5e-6, 48: float("inf")}, {}, "code 48 is inf"),
    ({16: 0.0, 48: 12.5e-6}, {}, "code 16 is 0.0"),
    ({16: 7.5e-6, 48: -12.5e-6}, {}, "code 48 is -1.25e-05"),
    ({16: "a lot", 48: 12.5e-6}, {}, "not a number"),
    ({16: 7.5e-6, 48: 7.5e-6}, {}, "B\\(27 C\\).*> 0"),
    ({16: 12.5e-6, 48: 7.5e-6}, {}, "B\\(27 C\\).*> 0"),
    ({16: 7.5e-6, 48: 12.5e-6}, {"c1": 16, "c2": 16}, "equal"),
    ({16: 7.5e-6, 64: 12.5e-6}, {"c2": 64}, "outside 0..63"),
    ({-1: 7.5e-6, 48: 12.5e-6}, {"c1": -1}, "outside 0..63"),
])
def test_bad_data_fails(data, kw, msg):
    with pytest.raises(TrimError, match=msg) as e:
        solve_slope_one_temp(data, shape("c40"), **kw)
    assert not isinstance(e.value, Refused)


def test_flat_fb_fails():
    with pytest.raises(TrimError, match="flat"):
        fit("flat_b")


# ---- shape tables ----
def test_load_shape_good():
    s = shape("c40")
    assert len(s.temps) == 166 and s.temps[0] == -40 and s.temps[-1] == 125
    assert s.fa[67] == 1.0 and s.fb[67] == 1.0 and s.temps[67] == 27.0
    assert s.fa[0] == pytest.approx(0.866) and s.fb[-1] == pytest.approx(0.8432)


@pytest.mark.parametrize("name, msg", [
    ("bad_header", ":3: header 'temp,fa,fb'"),
    ("columns", ":7: 4 columns"),
    ("empty", "no data"),
    ("non_numeric", ":5: not numeric"),
    ("nan", ":7: not finite"),
    ("inf", ":8: not finite"),
    ("no_27", "no row at 27 C"),
    ("fa_27_off", "fa at 27 C is 1.001"),
    ("fb_27_off", "fb at 27 C is 0.999"),
    ("fa_zero", "fa is 0 at -40 C"),
    ("fb_negative", "fb is -0.1 at 125 C"),
    ("not_increasing", "not strictly increasing: 27 C after 80 C"),
    ("repeated", "not strictly increasing: 0 C after 0 C"),
    ("short_hot", "span -40..120 C"),
    ("short_cold", "span -30..125 C"),
    ("wide", "span -45..125 C"),
    ("two_rows", "2 rows: need 3"),
])
def test_load_shape_refuses(name, msg):
    with pytest.raises(TrimError, match=msg) as e:
        shape(name)
    assert f"one_temp_shape_{name}.csv" in str(e.value)


def test_missing_shape_file_fails():
    with pytest.raises(OSError):
        shape("nothere")


GOOD = ([-40.0, 27.0, 125.0], [0.9, 1.0, 1.1], [1.2, 1.0, 0.8])


@pytest.mark.parametrize("column, value, msg", [
    (0, [-40.0, 27.0, 120.0], "span"),
    (0, [-40.0, 26.0, 125.0], "no row at 27 C"),
    (1, [0.9, 1.0 + 1e-8, 1.1], "fa at 27 C"),
    (2, [1.2, 1.0, 0.0], "fb is 0 at 125 C"),
    (1, [0.9, 1.0, float("nan")], "fa is nan in row 3"),
    (2, [1.2, 1.0], "sizes"),
    (1, ["a", 1.0, 1.1], "not numeric"),
])
def test_shape_in_memory_is_checked(column, value, msg):
    columns = list(GOOD)
    columns[column] = value
    with pytest.raises(TrimError, match=msg):
        Shape(*columns)


def test_shape_tolerance_at_27():
    s = Shape(GOOD[0], [0.9, 1.0 + 1e-10, 1.1], GOOD[2])
    assert s.fa[1] == 1.0 + 1e-10


def test_shape_changed_after_check_fails():
    s = shape("c40")
    s.fb[67] = 1.01
    with pytest.raises(TrimError, match="fb at 27 C"):
        solve_slope_one_temp(part(), s)


# ---- command line ----
def test_cli(capsys):
    args = [str(CASES / "one_temp_part.csv"), "--one-temp", str(CASES / "one_temp_shape_c20p7.csv")]
    assert main(args + ["--i27", "10.5e-6"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "c_star = 21" and out[1] == "c_real = 20.7000" and out[-1] == "l_solved = 26"
    assert out[2] == f"predicted_drift_pp_pct = {fit('c20p7').drift_pp_pct:.4f}"


def test_cli_levels(capsys):
    args = [str(CASES / "one_temp_part.csv"), "--one-temp", str(CASES / "one_temp_shape_c40.csv")]
    assert main(args + ["--i27", "10.06e-6", "--levels", str(CASES / "level_cli_31_32.csv")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "c_star = 40", "c_real = 40.0000", "predicted_drift_pp_pct = 0.0000", "l_solved = 31", "l_star = 32"]


@pytest.mark.parametrize("data, shape_name, msg", [
    ("part_hot", "c40", "code 16 at -40 C: the one-temperature mode takes 27 C alone"),
    ("part_nan", "c40", "code 48 is nan"),
    ("part_no_48", "c40", "no 27 C data for code 48"),
    ("part", "fa_27_off", "fa at 27 C is 1.001"),
    ("part", "c70", "outside -0.5"),
    ("part", "nothere", "No such file"),
    ("nothere", "c40", "No such file"),
])
def test_cli_bad_input(capsys, data, shape_name, msg):
    args = [str(CASES / f"one_temp_{data}.csv"), "--one-temp", str(CASES / f"one_temp_shape_{shape_name}.csv")]
    assert main(args) == 1
    captured = capsys.readouterr()
    assert msg in captured.err and captured.out == ""


def test_cli_three_temperature_file_refused(capsys):
    args = [str(CASES / "trim_realistic.csv"), "--one-temp", str(CASES / "one_temp_shape_c40.csv")]
    assert main(args) == 1
    assert "takes 27 C alone" in capsys.readouterr().err
