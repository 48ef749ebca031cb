"""Tests of cedaro.measure on analytic signals."""
import math

import numpy as np
import pytest

from cedaro.measure import (MeasureError, equilibrium_shift, first_high, logic_settle_time,
                             peak_to_peak_pct, phase_margin, read_wrdata, settle_time)

TAU = 1e-6
T = np.linspace(0, 10 * TAU, 2001)


def test_settle_first_order_rising():
    y = 1 - np.exp(-T / TAU)
    assert settle_time(T, y, 0.0, 1.0) == pytest.approx(TAU * math.log(100), rel=0.01)


def test_settle_falling_and_negative():
    # 3 -> 1: |2 exp(-t/tau)| <= 0.01 at tau ln 200
    assert settle_time(T, 1 + 2 * np.exp(-T / TAU), 0.0, 1.0) == pytest.approx(TAU * math.log(200), rel=0.01)
    # 0 -> -1: the band is relative to |y_ref|
    assert settle_time(T, np.exp(-T / TAU) - 1, 0.0, -1.0) == pytest.approx(TAU * math.log(100), rel=0.01)


def test_settle_from_t0():
    t0 = 2 * TAU
    y = np.where(T < t0, 0.0, 1 - np.exp(-(T - t0) / TAU))
    assert settle_time(T, y, t0, 1.0) == pytest.approx(TAU * math.log(100), rel=0.01)


def test_settle_ringing_last_exit():
    # enters the band at ~1, leaves above at 2, back in at 3, leaves below at 4,
    # back in at 4 + 0.02/0.03: that last exit is the answer
    t = np.arange(7.0)
    y = [0.0, 1.0, 1.05, 1.0, 0.97, 1.0, 1.0]
    assert settle_time(t, y, 0.0, 1.0) == pytest.approx(4 + 2 / 3, rel=1e-9)
    y = [0.0, 1.0, 0.95, 1.0, 1.03, 1.0, 1.0]    # mirrored
    assert settle_time(t, y, 0.0, 1.0) == pytest.approx(4 + 2 / 3, rel=1e-9)


def test_settle_already_and_never():
    assert settle_time(T, np.full_like(T, 1.005), 0.0, 1.0) == 0.0
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(T, 1 - np.exp(-T / (10 * TAU)), 0.0, 1.0)


@pytest.mark.parametrize("t, y, t0, y_ref", [
    ([], [], 0.0, 1.0),
    ([0, 1, 2], [1, 1], 0.0, 1.0),
    ([0, 2, 1], [1, 1, 1], 0.0, 1.0),
    ([0, 1, 2], [1, np.nan, 1], 0.0, 1.0),
    ([0, 1, 2], [1, 1, 1], 0.0, 0.0),
    ([0, 1, 2], [1, 1, 1], 0.0, np.nan),
    ([0, 1, 2], [1, 1, 1], 3.0, 1.0),
    ([0, 1, 2], [1, 1, 1], -1.0, 1.0),
])
def test_settle_bad_input(t, y, t0, y_ref):
    with pytest.raises(MeasureError):
        settle_time(t, y, t0, y_ref)


# logic_settle_time, first_high: lines against half the supply
TL = np.arange(0, 10.01, 1.0)
VS = np.full(TL.size, 2.0)


def step(t_cross, up):
    """A line that crosses 1 V (half of 2 V) at t_cross, linear between samples."""
    v = np.clip((TL - t_cross) + 1.0, 0.0, 2.0)
    return v if up else 2.0 - v


def test_logic_settle_known_answer_both_orders():
    rise, fall = step(3.5, True), step(6.25, False)
    lines = np.column_stack([rise, fall])
    assert logic_settle_time(TL, lines, VS, [1, 0], 1.0) == pytest.approx(5.25)
    assert logic_settle_time(TL, lines[:, ::-1], VS, [0, 1], 1.0) == pytest.approx(5.25)
    assert logic_settle_time(TL, lines, VS, [1, 0], 7.0) == 0.0


def test_logic_settle_swapped_level_fails():
    lines = np.column_stack([step(3.5, True), step(6.25, False)])
    with pytest.raises(MeasureError, match="end off"):
        logic_settle_time(TL, lines, VS, [0, 1], 1.0)


def test_logic_settle_follows_the_supply():
    # 1.2 V is high against a 2 V supply, low against a 3 V one
    lines = np.full((TL.size, 1), 1.2)
    assert logic_settle_time(TL, lines, VS, [1], 0.0) == 0.0
    with pytest.raises(MeasureError):
        logic_settle_time(TL, lines, VS * 1.5, [1], 0.0)


@pytest.mark.parametrize("lines, expected, t0", [
    (np.full((TL.size, 2), np.nan), [1, 1], 0.0),
    (np.full((TL.size - 1, 2), 2.0), [1, 1], 0.0),
    (np.full((TL.size, 2), 2.0), [1], 0.0),
    (np.full((TL.size, 2), 2.0), [1, 2], 0.0),
    (np.full((TL.size, 2), 2.0), [1, 1], 11.0),
    (np.full(TL.size, 2.0), [1], 0.0),
])
def test_logic_settle_bad_input(lines, expected, t0):
    with pytest.raises(MeasureError):
        logic_settle_time(TL, lines, VS, expected, t0)


def test_first_high_known_answer():
    assert first_high(TL, step(3.5, True), VS, 1.0) == pytest.approx(2.5)
    assert first_high(TL, step(3.5, True), VS, 5.0) == 0.0
    with pytest.raises(MeasureError, match="never"):
        first_high(TL, step(3.5, False), VS, 5.0)
    with pytest.raises(MeasureError):
        first_high(TL, np.full(TL.size, np.nan), VS, 0.0)
    with pytest.raises(MeasureError):
        first_high(TL[::-1], step(3.5, True), VS, 0.0)


def two_pole(a0, f1, f2, f):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def pm_closed_form(a0, f1, f2):
    # |T|^2 = 1: x^2/(f1 f2)^2 + x (1/f1^2 + 1/f2^2) + 1 - a0^2 = 0, x = f_u^2
    qa, qb, qc = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    fu = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    return 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2)), fu


@pytest.mark.parametrize("a0, f1, f2", [(1000, 100, 1e6), (1000, 100, 1e5), (3000, 10, 1e5)])
def test_phase_margin_two_pole(a0, f1, f2):
    f = np.logspace(0, 9, 9 * 20 + 1)
    pm, fu = phase_margin(f, two_pole(a0, f1, f2, f))
    pm_ref, fu_ref = pm_closed_form(a0, f1, f2)
    assert abs(pm - pm_ref) < 0.5
    assert fu == pytest.approx(fu_ref, rel=0.01)


def test_phase_margin_first_downward_crossing():
    # log|T| falls through 0 at 100 Hz, rises back at ~560 Hz, falls again at 10 kHz
    f = np.logspace(0, 6, 601)
    x = np.log10(f)
    lm = np.interp(x, [0, 2.5, 3, 6], [2, -0.5, 1, -2])
    ph = np.interp(x, [0, 6], [0, -180])
    pm, fu = phase_margin(f, 10 ** lm * np.exp(1j * np.radians(ph)))
    assert fu == pytest.approx(100, rel=1e-6) and pm == pytest.approx(120, abs=1e-6)


def test_phase_margin_refuses():
    f = np.logspace(0, 9, 181)
    t = two_pole(1000, 100, 1e5, f)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(f, t / 2000)                 # |T| < 1 everywhere
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(f[:20], t[:20])              # |T| > 1 everywhere
    with pytest.raises(MeasureError, match="phase"):
        phase_margin(f, -t)                       # loop gain given instead of return ratio
    bad = t.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        phase_margin(f, bad)
    with pytest.raises(MeasureError, match="length"):
        phase_margin(f[:-1], t)
    with pytest.raises(MeasureError, match="increasing"):
        phase_margin(f[::-1], t)
    with pytest.raises(MeasureError):
        phase_margin([], [])


def test_peak_to_peak_pct():
    assert peak_to_peak_pct([9, 10, 11]) == pytest.approx(20.0)
    assert peak_to_peak_pct([11, 9, 10]) == pytest.approx(20.0)
    assert peak_to_peak_pct([10, 10.5]) == pytest.approx(0.5 / 10.25 * 100)
    for bad in ([], [1, np.nan], [-1, -2], [1, -1]):
        with pytest.raises(MeasureError):
            peak_to_peak_pct(bad)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0e+00  1.0e-05  0.0e+00  2.0e+00\n"
                    " 1.0e-09  1.1e-05  1.0e-09  2.1e+00\n\n"
                    " 2.0e-09  1.2e-05  2.0e-09 -2.2e+00\n")
    d = read_wrdata(good, ncols=4)
    assert d.shape == (3, 4) and d[2, 3] == -2.2 and d[1, 1] == 1.1e-05
    with pytest.raises(MeasureError, match="expected 2"):
        read_wrdata(good, ncols=2)
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "missing.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1 x2\n")
    with pytest.raises(MeasureError, match="bad.txt:2"):
        read_wrdata(bad)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("0 1\n1 2 3\n")
    with pytest.raises(MeasureError, match="ragged.txt:2: 3 columns"):
        read_wrdata(ragged)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(MeasureError, match="no data"):
        read_wrdata(empty)


# equilibrium_shift: a kicked transient from an operating point
def kicked(i_op, i_end, n=200):
    t = np.linspace(0, 60e-6, n)
    y = i_end + (i_op - i_end) * np.exp(-t / 5e-6)
    y[10:20] += 0.05 * i_op                 # the kick, 1-2 us
    y[0] = i_op
    return y


def test_equilibrium_known_shift():
    s = equilibrium_shift(10e-6, kicked(10e-6, 10.0005e-6))
    assert s == pytest.approx(5e-5, rel=0.05)


def test_equilibrium_r3_3_case_refused():
    # the design review's case R3-3: an operating point at 8.381 uA that a
    # transient takes to 8.414 uA (its CTAT loop error was 22.6 mV)
    with pytest.raises(MeasureError, match="not an equilibrium"):
        equilibrium_shift(8.381e-6, kicked(8.381e-6, 8.414e-6))


def test_equilibrium_shift_sign_and_both_directions():
    assert equilibrium_shift(10e-6, kicked(10e-6, 10.001e-6)) > 0
    assert equilibrium_shift(10e-6, kicked(10e-6, 9.999e-6)) < 0
    with pytest.raises(MeasureError):
        equilibrium_shift(10e-6, kicked(10e-6, 10.01e-6))
    with pytest.raises(MeasureError):
        equilibrium_shift(10e-6, kicked(10e-6, 9.99e-6))


def test_equilibrium_without_kick_refused():
    with pytest.raises(MeasureError, match="kick"):
        equilibrium_shift(10e-6, np.full(50, 10e-6))


@pytest.mark.parametrize("i_op, y", [(float("nan"), np.ones(5)), (0.0, np.ones(5)),
                                     (1e-5, np.array([1e-5, np.nan])), (1e-5, np.array([]))])
def test_equilibrium_garbled_fails(i_op, y):
    with pytest.raises(MeasureError):
        equilibrium_shift(i_op, y)
