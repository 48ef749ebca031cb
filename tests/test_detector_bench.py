# ----------------------------------------------------------------------------
# test_detector_bench.py: the detector bench's held current
# ----------------------------------------------------------------------------
"""The detector bench's margin from its kicked run: known answer, the
sign of the held current, st rising at any sample, garbled tables."""
import numpy as np
import pytest

from cedaro.detector_bench import held_current
from cedaro.measure import MeasureError


def run(i0=400e-9, st=0.01, vdd=1.8, n=50, st_at=None):
    """wrdata table (t, i(vyh), t, st, t, vdd) of a kicked run."""
    t = np.linspace(0, 60e-6, n)
    i = np.full(n, i0)
    i[5:8] = i0 * 1.3                      # the kick moves it
    s = np.full(n, st)
    if st_at is not None:
        s[st_at] = vdd
    return np.column_stack([t, i, t, s, t, np.full(n, vdd)])


def test_known_answer_is_the_first_sample():
    trip, share = held_current(run(412e-9))
    assert trip == pytest.approx(412e-9) and share == pytest.approx(0.01 / 1.8)


def test_st_share_at_any_supply():
    assert held_current(run(st=0.018, vdd=1.62))[1] == pytest.approx(0.018 / 1.62)
    assert held_current(run(st=0.018, vdd=1.98))[1] == pytest.approx(0.018 / 1.98)


@pytest.mark.parametrize("k", [0, 20, 49])
def test_st_high_at_any_sample_fails(k):
    with pytest.raises(MeasureError, match="kick is on"):
        held_current(run(st_at=k))


@pytest.mark.parametrize("i0", [0.0, -50e-9])
def test_copy_losing_to_its_sinks_fails(i0):
    with pytest.raises(MeasureError, match="does not beat"):
        held_current(run(i0))


@pytest.mark.parametrize("bad", [np.zeros((0, 6)), np.zeros((10, 4)), np.zeros((2, 6))])
def test_garbled_table_fails(bad):
    with pytest.raises(MeasureError):
        held_current(bad)


def test_nan_fails():
    d = run()
    d[3, 3] = np.nan
    with pytest.raises(MeasureError):
        held_current(d)
