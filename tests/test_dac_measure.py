# ----------------------------------------------------------------------------
# tests/test_dac_measure.py: trim mirror linearity on known arrays
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cedaro.dac_measure import chord_inl, chord_lsb, dnl, refine_inl
from cedaro.measure import MeasureError

UNIT = 57e-9
CODE = np.arange(64)


def ramp(offset=0.0):
    return UNIT * CODE + offset


def bumped(bumps):
    i = ramp()
    for code, lsb in bumps.items():
        i[code] += lsb * UNIT
    return i


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_straight_ramp_is_exact():
    i = ramp(offset=3e-9)
    assert chord_lsb(i) == pytest.approx(UNIT, rel=1e-12)
    assert refine_inl(i).lsb == pytest.approx(0, abs=1e-9)
    assert chord_inl(i).lsb == pytest.approx(0, abs=1e-9)
    assert dnl(i).lsb == pytest.approx(0, abs=1e-9)


def test_bow():
    # I = u (c + a (c - 32)^2): the 16/48 chord has slope u.
    # chord: a ((c - 32)^2 - 256), worst at c = 36: -240 a
    # refine: a (2 d (c - 32) + d^2), worst at c = 52, d = 3: 129 a
    # dnl: step u (1 + a (2c - 63)) against u (1 - a): 62 a / (1 - a)
    a = 1e-3
    i = UNIT * (CODE + a * (CODE - 32.0) ** 2)
    assert chord_inl(i) == (pytest.approx(0.240, rel=1e-9), 36, 0)
    assert refine_inl(i) == (pytest.approx(0.129, rel=1e-9), 52, 3)
    assert dnl(i).lsb == pytest.approx(62 * a / (1 - a), rel=1e-9)


def test_chord_through_a_bumped_end():
    # +0.32 u at code 48 makes the chord's LSB 1.01 u.
    # refine: |I(51) - I(48) - 3 LSB| = 0.35 u; chord at 52: 0.36 u
    i = bumped({48: 0.32})
    assert chord_lsb(i) == pytest.approx(1.01 * UNIT, rel=1e-12)
    assert refine_inl(i).lsb == pytest.approx(0.35 / 1.01, rel=1e-9)
    assert chord_inl(i) == (pytest.approx(0.36 / 1.01, rel=1e-9), 52, 0)


# ----------------------------------------------------------------------------
# Worst of unequal errors, both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("bumps, big", [
    ({40: 0.2, 45: -0.3}, 45),
    ({40: -0.3, 45: 0.2}, 40),
])
def test_near_trim_worst(bumps, big):
    i = bumped(bumps)
    worst = refine_inl(i)
    assert worst.lsb == pytest.approx(0.3, rel=1e-9)
    assert big in (worst.code, worst.code + worst.step)
    assert chord_inl(i) == (pytest.approx(0.3, rel=1e-9), big, 0)


@pytest.mark.parametrize("bumps, big", [
    ({10: 0.3, 50: -0.5}, 50),
    ({10: -0.5, 50: 0.3}, 10),
])
def test_dnl_worst(bumps, big):
    worst = dnl(bumped(bumps))
    assert worst.lsb == pytest.approx(0.5, rel=1e-9)
    assert worst.code in (big - 1, big)


def test_dnl_beyond_one_lsb_is_measured():
    # A falling step inside the range (-0.5 u at 31 -> 32) is a result
    worst = dnl(bumped({32: -1.5}))
    assert worst.lsb == pytest.approx(1.5, rel=1e-9)
    assert worst.code in (31, 32)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
BAD = [
    ramp()[:63],
    np.append(ramp(), 64 * UNIT),
    ramp().reshape(64, 1),
    np.where(CODE == 20, np.nan, ramp()),
    np.where(CODE == 63, np.inf, ramp()),
    ["garbled"] * 64,
    [],
]


@pytest.mark.parametrize("i", BAD)
@pytest.mark.parametrize("figure", [chord_lsb, refine_inl, chord_inl, dnl])
def test_bad_input_raises(figure, i):
    with pytest.raises(MeasureError):
        figure(i)


@pytest.mark.parametrize("figure", [chord_lsb, refine_inl, chord_inl])
def test_chord_must_rise(figure):
    i = ramp()
    i[48] = i[16]
    with pytest.raises(MeasureError, match="does not rise"):
        figure(i)
    with pytest.raises(MeasureError, match="does not rise"):
        figure(ramp()[::-1])


def test_end_points_must_rise():
    i = ramp()
    i[63] = i[0]
    with pytest.raises(MeasureError, match="does not rise"):
        dnl(i)


def test_step_out_of_range_raises():
    with pytest.raises(MeasureError, match="not a move"):
        refine_inl(ramp(), codes=range(58, 64))


def test_carry_steps_left_out_only_with_blocks():
    # group 16 heavy by 0.6 u: the 47 -> 48 carry step is 0.6 u off; steps
    # inside the blocks of 8 see nothing of it
    i = ramp()
    for c in range(64):
        if c & 16:
            i[c] += 0.6 * UNIT
    assert refine_inl(i, block=None).lsb > 0.5
    assert refine_inl(i).lsb < 0.5 * refine_inl(i, block=None).lsb
