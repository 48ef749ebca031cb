# ----------------------------------------------------------------------------
# test_detector_bench.py: trip of the start-up detector's sweep
# ----------------------------------------------------------------------------
"""The detector bench's trip current from its sweep table."""
import numpy as np
import pytest

from cedaro.detector_bench import trip_current
from cedaro.measure import MeasureError


def sweep(trip, vdd=1.8, step=5e-9, n=120, falls=False):
    """wrdata table (x, st, x, vdd, x, i(vout), x, iy): st low below trip,
    at the supply above it; with falls, the other way round."""
    x = np.arange(n, dtype=float)
    iy = x * step
    high = iy >= trip
    st = np.where(high != falls, vdd, 0.01)
    return np.column_stack([x, st, x, np.full(n, vdd), x, np.full(n, -10e-6), x, iy])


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


@pytest.mark.parametrize("bad", [np.zeros((0, 8)), np.zeros((10, 6)), np.zeros((2, 8))])
def test_garbled_table_fails(bad):
    with pytest.raises(MeasureError):
        trip_current(bad)


def test_nan_fails():
    d = sweep(300e-9)
    d[5, 1] = np.nan
    with pytest.raises(MeasureError):
        trip_current(d)


def test_released_one_deck_where_the_point_holds(monkeypatch):
    from cedaro import detector_bench as db, sim
    calls = []
    monkeypatch.setattr(db, "one_deck", lambda *a: calls.append("one") or 10.0e-6)
    monkeypatch.setattr(db, "two_decks", lambda *a: calls.append("two") or 10.0e-6)
    monkeypatch.setattr(sim, "table", lambda name: sweep(400e-9))
    i_op, _ = db.released(44, 32, 125.0)
    assert i_op == 10.0e-6 and calls == ["one"]


def test_released_two_decks_where_the_sweep_starts_off(monkeypatch, capsys):
    from cedaro import detector_bench as db, sim
    calls = []
    monkeypatch.setattr(db, "one_deck", lambda *a: calls.append("one") or 10.1e-6)
    monkeypatch.setattr(db, "two_decks", lambda *a: calls.append("two") or 10.0e-6)
    monkeypatch.setattr(sim, "table", lambda name: sweep(400e-9))      # i(vout) = -10 uA
    i_op, _ = db.released(44, 32, 125.0)
    assert i_op == 10.0e-6 and calls == ["one", "two"]
    assert "off the verified point" in capsys.readouterr().err


def test_released_fails_where_both_ways_disagree(monkeypatch):
    from cedaro import detector_bench as db, sim
    monkeypatch.setattr(db, "one_deck", lambda *a: 10.1e-6)
    monkeypatch.setattr(db, "two_decks", lambda *a: 10.1e-6)
    monkeypatch.setattr(sim, "table", lambda name: sweep(400e-9))
    with pytest.raises(sim.NotEquilibrium, match="off the verified point"):
        db.released(44, 32, 125.0)


def test_sweep_not_from_zero_fails(monkeypatch):
    from cedaro import detector_bench as db, sim
    d = sweep(400e-9)
    d[:, 7] += 50e-9
    monkeypatch.setattr(sim, "table", lambda name: d)
    with pytest.raises(sim.SimError, match="does not start at zero"):
        db.sweep_from(10.0e-6)
