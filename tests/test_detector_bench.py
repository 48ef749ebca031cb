# ----------------------------------------------------------------------------
# test_detector_bench.py: trip of the start-up detector's ramp
# ----------------------------------------------------------------------------
"""The detector bench's trip current from its ramp table, its knee and its
bench current's points."""
import numpy as np
import pytest

from cedaro import detector_bench as db
from cedaro.measure import MeasureError

T0 = 60e-6                              # the ramp's start, s
KNEE = 200e-9


def ramp_table(trip, vdd=1.8, falls=False, st0=0.01, n=400, rate=1e-3):
    """wrdata table (t, st, t, vdd, t, iy): iy zero to T0, then rising by
    rate (A/s) from KNEE; st low below trip, at the supply above it; with
    falls, the other way round after T0."""
    t = np.linspace(0.0, T0 + 600e-6, n)
    iy = np.where(t <= T0, 0.0, KNEE + rate * (t - T0))
    high = (iy >= trip) & (t > T0)
    st = np.where(high != falls, vdd, st0)
    st[t <= T0] = st0
    return np.column_stack([t, st, t, np.full(n, vdd), t, iy])


def test_known_trip_within_one_sample():
    for trip in (301e-9, 420e-9):
        got = db.trip_current(ramp_table(trip), T0, KNEE)
        assert got == pytest.approx(trip, abs=1.6e-9)        # one sample is 1.5 nA


def test_trip_at_any_supply_and_order():
    for vdd in (1.62, 1.98):
        assert db.trip_current(ramp_table(400e-9, vdd=vdd), T0, KNEE) == \
            pytest.approx(400e-9, abs=1.6e-9)
    assert db.trip_current(ramp_table(600e-9), T0, KNEE) > \
        1.5 * db.trip_current(ramp_table(300e-9), T0, KNEE)


def test_high_at_the_ramp_start_fails():
    with pytest.raises(MeasureError, match="within 30 nA"):
        db.trip_current(ramp_table(400e-9, st0=1.0), T0, KNEE)


def test_falling_st_is_no_trip():
    with pytest.raises(MeasureError, match="slow ramp's start"):
        db.trip_current(ramp_table(400e-9, falls=True), T0, KNEE)


def test_no_rise_fails():
    with pytest.raises(MeasureError, match="never above"):
        db.trip_current(ramp_table(1.0), T0, KNEE)


def test_trip_near_the_knee_fails():
    with pytest.raises(MeasureError, match="within 30 nA"):
        db.trip_current(ramp_table(215e-9), T0, KNEE)
    assert db.trip_current(ramp_table(240e-9), T0, KNEE) == pytest.approx(240e-9, abs=1.6e-9)


def test_table_not_spanning_the_start_fails():
    d = ramp_table(400e-9)
    with pytest.raises(MeasureError, match="span"):
        db.trip_current(d[d[:, 0] < 50e-6], T0, KNEE)


@pytest.mark.parametrize("bad", [np.zeros((0, 6)), np.zeros((10, 8)), np.zeros((2, 6))])
def test_garbled_table_fails(bad):
    with pytest.raises(MeasureError):
        db.trip_current(bad, T0, KNEE)


def test_nan_fails():
    d = ramp_table(300e-9)
    d[5, 1] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        db.trip_current(d, T0, KNEE)


def test_knee_by_temperature():
    assert db.knee(125) == pytest.approx(200e-9)
    assert db.knee(-40) == pytest.approx(420e-9)
    assert db.knee(42.5) == pytest.approx(310e-9)
    assert db.knee(150) == pytest.approx(200e-9)             # clamped
    assert db.knee(-40) > db.knee(27) > db.knee(125)


def test_ramp_points():
    pts = [float(x) for x in db.ramp(60e-6, 125).split()]
    t, i = pts[0::2], pts[1::2]
    assert t[:3] == [0.0, 60e-6, 100e-6] and i[:3] == [0.0, 0.0, 200e-9]
    assert i[3] == pytest.approx(db.I_END)
    assert (i[3] - i[2]) / (t[3] - t[2]) == pytest.approx(0.1e-9 / 1e-6)   # 0.1 nA/us
