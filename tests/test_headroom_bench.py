# ----------------------------------------------------------------------------
# test_headroom_bench.py: mirror VSD and ratio figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cedaro import headroom_bench as hb
from cedaro import sim

CASES = hb.sim.ROOT / "tests" / "cases"
VT125 = hb.VT_PER_K * (125 + 273.15)


def point(vsd=0.2, casc=0.3, current=1e-6, **over):
    """{name: value} of one operating point: every main at vsd, every
    cascode at casc, every current equal, but for the names in over."""
    p = {}
    for name, _ in hb.columns():
        p[name] = current if name.endswith("_id") else casc if name.endswith("_casc") else vsd
    p.update(over)
    return p


def test_level_reference_out_of_headroom():
    # R5-6 at fs, 125 C: reference 0.214 V, copy 0.354 V, copy +3.35 %
    bad = point(vgl_ref_vsd=0.214, vgl_copy_vsd=0.354, vgl_copy_id=1.0335e-6)
    got, _, _ = hb.judge([(-40.0, point()), (125.0, bad)])
    assert got["vgl_dvsd_mv"] == pytest.approx(140.0, abs=1e-6)
    assert got["vgl_ratio_pct"] == pytest.approx(3.35, abs=1e-6)
    assert got["dvsd_mv"] == pytest.approx(140.0, abs=1e-6)
    assert got["ratio_pct"] == pytest.approx(3.35, abs=1e-6)
    assert got["isum_dvsd_mv"] == 0 and got["isum_ratio_pct"] == 0


def test_sign_kept_and_worst_in_both_orders():
    low = point(isum_copy_vsd=0.195, isum_copy_id=0.99e-6)       # copy under its reference
    high = point(isum_copy_vsd=0.202, isum_copy_id=1.002e-6)
    for points in ([(125.0, low), (125.0, high)], [(125.0, high), (125.0, low)]):
        got, _, _ = hb.judge(points)
        assert got["isum_dvsd_mv"] == pytest.approx(-5.0, abs=1e-6)
        assert got["isum_ratio_pct"] == pytest.approx(-1.0, abs=1e-6)
        assert got["dvsd_mv"] == pytest.approx(5.0, abs=1e-6)


def test_saturation_margin_in_thermal_voltages():
    got, main, casc = hb.judge([(125.0, point(hot_copy_vsd=0.1)), (-40.0, point(cold_ref_casc=0.05))])
    assert got["main_vsd_vt"] == pytest.approx(0.1 / VT125, rel=1e-9)
    assert "hot copy main at 125 C" in main
    vt_cold = hb.VT_PER_K * (-40 + 273.15)
    assert got["casc_vsd_vt"] == pytest.approx(0.05 / vt_cold, rel=1e-9)
    assert "cold ref cascode at -40 C" in casc
    # the colder point of the same voltage has the larger margin
    got, _, _ = hb.judge([(-40.0, point(vsd=0.15)), (125.0, point(vsd=0.15))])
    assert got["main_vsd_vt"] == pytest.approx(0.15 / VT125, rel=1e-9)


def test_currents_of_opposite_sign_or_zero_fail():
    with pytest.raises(sim.SimError):
        hb.judge([(27.0, point(vgp_copy_id=-1e-6))])
    with pytest.raises(sim.SimError):
        hb.judge([(27.0, point(vgp_ref_id=0.0))])


def test_read_point_takes_the_first_row(tmp_path):
    names = [n for n, _ in hb.columns()]
    assert len(names) == 6 * len(hb.MIRRORS)
    rows = [[x for k in range(len(names)) for x in (t, 0.1 * (k + 1) + t * 1e6)] for t in (0.0, 1e-6)]
    path = tmp_path / "hr.txt"
    path.write_text("\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows) + "\n")
    got = hb.read_point(path)
    assert got[names[0]] == pytest.approx(0.1) and got[names[-1]] == pytest.approx(0.1 * len(names))


def test_garbled_or_short_table_fails():
    with pytest.raises(sim.SimError):
        hb.read_point(CASES / "headroom_nan.txt")
    with pytest.raises(sim.SimError):
        hb.read_point(CASES / "headroom_short.txt")
    with pytest.raises(ValueError):
        hb.read_point(CASES / "no_such_headroom.txt")
