"""Tests of cedaro.trim on the curves in tests/cases (see make_trim_cases.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

from cedaro.trim import TrimError, g, k, load_curves, main, pick_level, solve_slope

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_trim_cases as gen  # noqa: E402


def fit(name, **kw):
    return solve_slope(load_curves(CASES / f"trim_{name}.csv"), **kw)


def test_helpers():
    assert g(32) == 1.0 and g(0) == 0.75 and g(63) == 159 / 128
    assert k(32) == 1.0 and k(16) == 0.5


@pytest.mark.parametrize("name, c_true, c_star", [
    ("lin_rising_c37", 37.0, 37),       # A rising, B falling
    ("lin_falling_c20p7", 20.7, 21),    # A falling, B rising; rounds up, not down
    ("parabola_c29", 29.0, 29),
    ("edge_c63p4", 63.4, 63),
    ("edge_cm0p4", -0.4, 0),
])
def test_known_code(name, c_true, c_star):
    f = fit(name)
    assert f.c_star == c_star and isinstance(f.c_star, int)
    assert abs(f.c_real - c_true) < 0.05


def test_codes_swapped_give_same_fit():
    d = load_curves(CASES / "trim_lin_falling_c20p7.csv")
    a, b = solve_slope(d, 16, 48), solve_slope(d, 48, 16)
    assert (a.c_star, a.c_real, a.drift_pp_pct) == (b.c_star, b.c_real, b.drift_pp_pct)


def test_parabola_drift_hand_computed():
    # At c = 29: A + cB = a0 + 29 b0 + a2 u^2 on u = -82.5..82.5: p-p = a2 82.5^2,
    # mean = a0 + 29 b0 + a2 82.5^2 / 3.
    pp = 5e-12 * 82.5 ** 2
    mean = 5e-6 + 29 * 0.15625e-6 + pp / 3
    f = fit("parabola_c29")
    assert f.drift_pp_pct == pytest.approx(pp / mean * 100, rel=1e-3)   # 0.3566 %
    assert f.temps == (-40.0, 27.0, 125.0)
    assert np.polyval(f.a_coef, 42.5) == pytest.approx(5e-6, rel=1e-9)
    assert np.polyval(f.b_coef, 42.5) == pytest.approx(0.15625e-6, rel=1e-9)


def test_drift_bound():
    assert fit("parabola_c29", max_drift_pct=0.4).c_star == 29
    with pytest.raises(TrimError, match="drift"):
        fit("parabola_c29", max_drift_pct=0.3)
    with pytest.raises(TrimError, match="drift 3.5"):
        fit("curved_bad")


def test_realistic_against_true_model():
    """The quadratic fits predict the true curves: code within 1 of the best, drift within 0.1 %."""
    f = fit("realistic")
    t = np.linspace(-40, 125, 1651)
    def drift(c):
        i = np.array([gen.realistic(x, c) for x in t])
        return (i.max() - i.min()) / i.mean() * 100
    best = min(range(64), key=drift)
    assert 28 <= f.c_star <= 36 and abs(f.c_star - best) <= 1
    assert abs(f.drift_pp_pct - drift(f.c_star)) < 0.1
    # brute force over c on the fitted quadratics agrees with the solver
    cs = np.linspace(f.c_real - 2, f.c_real + 2, 4001)
    a, b = np.polyval(f.a_coef, t), np.polyval(f.b_coef, t)
    pp = [np.ptp(a + c * b) for c in cs]
    assert abs(cs[int(np.argmin(pp))] - f.c_real) < 0.01


def test_other_code_pair():
    # the model is affine in c, so codes 16 and 40 give the same fit as 16 and 48
    f = fit("codes_16_40", c1=16, c2=40)
    assert abs(f.c_real - fit("realistic").c_real) < 1e-4


@pytest.mark.parametrize("name, kw, msg", [
    ("beyond_63", {}, "outside -0.5"),
    ("below_zero", {}, "outside -0.5"),
    ("flat_b", {}, "flat"),
    ("flat_b_small", {}, "flat"),
    ("b_negative", {}, "B\\(T\\).*> 0"),
    ("b_dips", {}, "B\\(T\\).*> 0"),       # positive at -40, 27, 125 C, negative between
    ("missing_temp", {}, "125 C for code 48"),
    ("codes_16_40", {}, "no data for code 48"),
    ("realistic", {"c1": 16, "c2": 16}, "equal"),
    ("realistic", {"c1": 16, "c2": 64}, "outside 0..63"),
    ("nan_current", {}, "code 16, 27 C is nan"),
    ("negative_current", {}, "code 48, -40 C is -1e-06"),
])
def test_refused(name, kw, msg):
    with pytest.raises(TrimError, match=msg):
        fit(name, **kw)


def test_flat_floor_is_an_argument():
    # B changes 0.5 % of its mean: passes the flat check at 0.1 %, then fails on range
    with pytest.raises(TrimError, match="outside -0.5"):
        fit("flat_b_small", flat_b_rel=0.001)


def test_trim_error_is_value_error():
    assert issubclass(TrimError, ValueError)


def test_pick_level():
    assert pick_level(10.5e-6) == 26          # 128 * 10 / 10.5 - 96 = 25.90
    assert pick_level(10e-6) == 32
    assert pick_level(7.5e-6, l0=0) == 32     # 128 * 0.75 * 10 / 7.5 - 96 = 32
    assert pick_level(9.5e-6) == 39           # 134.74 - 96 = 38.74
    for bad in (7.9e-6, 14e-6, 0.0, -10e-6, float("nan")):
        with pytest.raises(TrimError):
            pick_level(bad)
    with pytest.raises(TrimError, match="L0"):
        pick_level(10e-6, l0=64)


@pytest.mark.parametrize("name, msg", [
    ("garbled", "trim_garbled.csv:5: not numeric"),
    ("wrong_columns", "trim_wrong_columns.csv:6: 4 columns"),
    ("empty", "no data"),
    ("header_only", "no data"),
    ("bad_header", "header"),
    ("duplicate", ":5: second point"),
])
def test_load_refuses(name, msg):
    with pytest.raises(TrimError, match=msg):
        load_curves(CASES / f"trim_{name}.csv")


def test_load_good():
    d = load_curves(CASES / "trim_realistic.csv")
    assert sorted(d) == [16, 48] and sorted(d[16]) == [-40, 27, 125]
    assert d[48][27] == pytest.approx(1.245753285e-05)


def test_cli(capsys):
    # a part without the hinges, so the quadratics alone
    assert main([str(CASES / "trim_lin_rising_c37.csv"), "--i27", "10.5e-6", "--hinge", "none"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "c_star = 37" and out[-1] == "l_solved = 26"
    assert out[1].startswith("c_real = 37.0") and out[2].startswith("predicted_drift_pp_pct = ")
    assert main([str(CASES / "trim_beyond_63.csv")]) == 1
    assert "outside -0.5" in capsys.readouterr().err
    assert main([str(CASES / "trim_nothere.csv")]) == 1


def test_cli_levels(capsys):
    # 10.06 uA at (c*, 32) solves level 31.24, so 31; 31 reads 9.930 uA, 32 reads 10.012 uA
    curves = str(CASES / "trim_lin_rising_c37.csv")
    assert main([curves, "--i27", "10.06e-6", "--levels", str(CASES / "level_cli_31_32.csv")]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["l_solved = 31", "l_star = 32"]
    assert main([curves, "--i27", "10.06e-6", "--levels", str(CASES / "level_pair_over_keep_next.csv")]) == 1
    assert "no 27 C current at level code 31" in capsys.readouterr().err
    assert main([curves, "--levels", str(CASES / "level_cli_31_32.csv")]) == 1
    assert "needs --i27" in capsys.readouterr().err
