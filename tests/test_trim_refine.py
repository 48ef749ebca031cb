# ----------------------------------------------------------------------------
# test_trim_refine.py: trim refinement and common points
# ----------------------------------------------------------------------------
"""Refinement at the solved code, choice among measured codes, and the
common-point check of cedaro.trim."""
from pathlib import Path

import numpy as np
import pytest

from cedaro import trim
from cedaro.trim import (TEMPS, TrimError, best_measured, check_common_points,
                         load_points, refine_slope)

CASES = Path(__file__).resolve().parent / "cases"


def truth(c_true, sign=1):
    """I = A + c B with the linear parts cancelling at c_true."""
    u = np.array(TEMPS) - 42.5
    b = 0.15e-6 - sign * (0.02e-6 / c_true) * u / 82.5 * 1.0
    a = 5e-6 + sign * 0.02e-6 * u / 82.5 + 1e-12 * u ** 2
    return a, b


def measured(c_true, codes, sign=1):
    a, b = truth(c_true, sign)
    return {c: dict(zip(TEMPS, a + c * b)) for c in codes}, np.polyfit(TEMPS, b, 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_refine_known_code_from_below_and_above(sign):
    for c_at in (40, 47):
        pts, b = measured(43.3, [c_at], sign)
        code, real = refine_slope(b, pts, c_at)
        assert code == 43 and real == pytest.approx(43.3, abs=1e-3)


def test_refine_at_the_code_is_immune_to_the_chord():
    pts, b = measured(43.3, [43])
    for scale in (0.7, 1.0, 2.0):         # chord slope 30 % low, or twice too high
        code, real = refine_slope(b * scale, pts, 43)
        assert code == 43 and abs(real - 43) < 0.5


def test_refine_outside_range_fails():
    pts, b = measured(70.0, [60])
    with pytest.raises(TrimError, match="outside"):
        refine_slope(b, pts, 60)


def test_best_measured_in_both_orders():
    pts, _ = measured(43.3, [42, 43, 44])
    rev = dict(reversed(list(pts.items())))
    assert best_measured(pts)[0] == 43 and best_measured(rev)[0] == 43
    assert best_measured(pts)[1] < best_measured({42: pts[42]})[1]


def test_best_measured_refuses_drift_and_missing_data():
    pts, _ = measured(43.3, [20])
    with pytest.raises(TrimError, match="refused"):
        best_measured(pts, max_drift_pct=0.01)
    with pytest.raises(TrimError):
        best_measured({})
    with pytest.raises(TrimError):
        best_measured({43: {27.0: 1e-5, 125.0: 1e-5}})


def test_sweeps_of_r3_7_refused():
    with pytest.raises(TrimError, match="disagree at 27 C"):
        check_common_points(load_points(CASES / "sweeps_r3_7.csv"))


def test_sweeps_that_agree_pass_in_both_orders():
    pts = load_points(CASES / "sweeps_agree.csv")
    assert check_common_points(pts) == 2
    assert check_common_points(pts[::-1]) == 2


def test_common_point_tolerance_is_relative():
    assert check_common_points([("a", 27, 10e-6), ("b", 27, 10.0015e-6)]) == 1
    with pytest.raises(TrimError):
        check_common_points([("a", 27, 10.003e-6), ("b", 27, 10e-6)])


@pytest.mark.parametrize("bad", [float("nan"), -1e-6, 0.0])
def test_common_point_bad_current_fails(bad):
    with pytest.raises(TrimError):
        check_common_points([("a", 27, 1e-5), ("b", 27, bad)])


@pytest.mark.parametrize("text", ["", "sweep,temp_c\nup,27\n", "a,b,c\nup,27,1e-5\n",
                                  "sweep,temp_c,current_a\nup,hot,1e-5\n"])
def test_load_points_garbled_fails(tmp_path, text):
    p = tmp_path / "s.csv"
    p.write_text(text)
    with pytest.raises(TrimError):
        load_points(p)


@pytest.mark.parametrize("c_at, c_next, want", [
    (44, 46, 46), (44, 44, 44),          # inside a block of 8
    (44, 49, 48), (44, 60, 48),          # up across a carry: the block's first code
    (41, 38, 39), (41, 30, 39),          # down across a carry
    (48, 47, 47), (47, 48, 48),          # one code across, either way
])
def test_block_step(c_at, c_next, want):
    from cedaro.trim import block_step
    assert block_step(c_at, c_next) == want


def test_common_points_name_their_unit():
    with pytest.raises(TrimError, match="disagree at 1.8 V"):
        check_common_points([("verified", 1.8, 9.8736e-6), ("sweep", 1.8, 9.8759e-6)], 2e-4, unit="V")


def test_refine_search_steps_and_stops():
    # I(T, c) = A(T) + c B(T) + a bow: the flattest code is 40.3 and the
    # chord's guess 37; the search measures 37, then 40, and stops there
    temps = trim.TEMPS
    b = np.polyfit(temps, [1e-8 * (1 - t / 100) for t in temps], 2)
    calls = []

    def points_at(c):
        calls.append(c)
        return {t: 1e-5 + (c - 40.3) * 1e-8 * (1 - t / 100) + 1e-10 * (t - 42.5) ** 2 / 100 for t in temps}

    measured, c_real = trim.refine_search(b, 37, points_at, runs=4)
    assert calls == [37, 40] and set(measured) == {37, 40}
    assert c_real == pytest.approx(40.3, abs=0.01)
    one, _ = trim.refine_search(b, 37, points_at, runs=1)
    assert set(one) == {37}
