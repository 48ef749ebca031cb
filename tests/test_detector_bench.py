# ----------------------------------------------------------------------------
# test_detector_bench.py: trip of the start-up detector's sweep
# ----------------------------------------------------------------------------
"""The detector bench's trip current from its sweep table."""
import numpy as np
import pytest

from cedaro.detector_bench import trip_current
from cedaro.measure import MeasureError


def sweep(trip, vdd=1.8, step=5e-9, n=120, falls=False):
    """wrdata table (iy, st, iy, vdd, iy, i(vout)): st low below trip, at
    the supply above it; with falls, the other way round."""
    iy = np.arange(n) * step
    high = iy >= trip
    st = np.where(high != falls, vdd, 0.01)
    return np.column_stack([iy, st, iy, np.full(n, vdd), iy, np.full(n, -10e-6)])


def test_known_trip_within_one_step():
    for trip in (203e-9, 420e-9):
        assert trip_current(sweep(trip)) == pytest.approx(trip, abs=5e-9)


def test_trip_at_any_supply():
    for vdd in (1.62, 1.98):
        assert trip_current(sweep(400e-9, vdd=vdd)) == pytest.approx(400e-9, abs=5e-9)
    assert trip_current(sweep(400e-9)) > 2 * trip_current(sweep(190e-9))


def test_high_at_start_fails():
    with pytest.raises(MeasureError, match="operating point"):
        trip_current(sweep(0.0))


def test_falling_st_is_no_trip():
    with pytest.raises(MeasureError, match="operating point"):
        trip_current(sweep(400e-9, falls=True))


def test_no_rise_fails():
    with pytest.raises(MeasureError, match="never above"):
        trip_current(sweep(1.0))


@pytest.mark.parametrize("bad", [np.zeros((0, 6)), np.zeros((10, 4)), np.zeros((2, 6))])
def test_garbled_table_fails(bad):
    with pytest.raises(MeasureError):
        trip_current(bad)


def test_nan_fails():
    d = sweep(300e-9)
    d[5, 1] = np.nan
    with pytest.raises(MeasureError):
        trip_current(d)
