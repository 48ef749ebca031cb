# ----------------------------------------------------------------------------
# test_mismatch.py: mismatch record from the benches' run logs
# ----------------------------------------------------------------------------
"""tools/mismatch.py: figures of a run log, sample collection, sigma of a
row (known answers), and missing or garbled runs, which must fail."""
import importlib.util
import math
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("mismatch", Path(__file__).parent.parent / "tools" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)

CASES = Path(__file__).parent / "cases" / "mismatch" / "spec"


# ---- run logs ----
def test_figures_of_a_log():
    text = "Doing analysis at TEMP = 27.000000\nrc_rp = 19.3\ndvbe_mv = -1.5e-01\nnote: x = 2\n"
    assert mismatch.figures(text, "log") == {"rc_rp": 19.3, "dvbe_mv": -0.15}


@pytest.mark.parametrize("sample", [1, 2, 3])
def test_garbled_log_fails(sample):
    path = CASES / "garbled" / f"tt_temp_27.0_sample_{sample}" / "run.log"
    with pytest.raises(mismatch.MismatchError):
        mismatch.figures(path.read_text(), path)


def test_collect_in_sample_order():
    got = mismatch.collect(CASES / "passives", 27, 3, ("rc_rp", "dvbe_mv"))
    assert got == {"rc_rp": [19.0, 19.2, 19.4], "dvbe_mv": [54.0, 54.2, 54.6]}
    assert mismatch.collect(CASES / "passives", -40, 3, ("rc_rp",)) == {"rc_rp": [20.0, 22.0, 24.0]}


def test_missing_sample_fails():
    with pytest.raises(mismatch.MismatchError, match="sample 4"):
        mismatch.collect(CASES / "passives", 27, 4, ("rc_rp",))


def test_missing_temperature_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.collect(CASES / "mirrors", -40, 1, ("slope_pair0_pct",))


def test_missing_figure_fails():
    with pytest.raises(mismatch.MismatchError, match="no figure rc_kohm"):
        mismatch.collect(CASES / "passives", 27, 3, ("rc_rp", "rc_kohm"))
    path = CASES / "garbled" / "tt_temp_27.0_sample_4" / "run.log"
    assert "rc_rp" not in mismatch.figures(path.read_text(), path)


def test_missing_bench_fails():
    with pytest.raises(mismatch.MismatchError, match="no runs"):
        mismatch.collect(CASES / "nobench", 27, 1, ("rc_rp",))


# ---- statistics ----
def test_sigma_is_the_sample_deviation():
    mu, s = mismatch.statistic("sigma", [[54.0, 54.2, 54.6]])
    assert mu == pytest.approx(54.2667, abs=1e-4)
    assert s == pytest.approx(0.305505, abs=1e-5)         # n - 1, not n (0.2494)


def test_relative_sigma_in_percent():
    mu, s = mismatch.statistic("relative", [[19.0, 19.2, 19.4]])
    assert s == pytest.approx(0.2 / 19.2 * 100, rel=1e-9)
    assert mismatch.statistic("relative", [[24.0, 20.0, 22.0]])[1] == pytest.approx(2 / 22 * 100)


def test_unit_sigma_from_pairs():
    got = mismatch.collect(CASES / "mirrors", 27, 2, ("slope_pair0_pct", "slope_pair1_pct"))
    mu, s = mismatch.statistic("unit", [got["slope_pair0_pct"], got["slope_pair1_pct"]])
    assert mu == pytest.approx(0)
    assert s == pytest.approx(math.sqrt(16 / 3) / math.sqrt(2))   # 1.633, a pair's 2.309 / sqrt 2


@pytest.mark.parametrize("kind, lists", [("sigma", [[1.0]]), ("relative", [[-1.0, -2.0]]),
                                         ("sigma", [[]]), ("spread", [[1.0, 2.0]])])
def test_no_statistic_fails(kind, lists):
    with pytest.raises(mismatch.MismatchError):
        mismatch.statistic(kind, lists)


def test_run_folders_read_with_sign():
    logs = mismatch.run_logs(CASES / "passives")
    assert set(logs) == {(27.0, 1), (27.0, 2), (27.0, 3), (-40.0, 1), (-40.0, 2), (-40.0, 3)}
