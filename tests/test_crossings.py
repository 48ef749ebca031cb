# ----------------------------------------------------------------------------
# test_crossings.py: verdicts and ratios of the crossings record
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings as cx  # noqa: E402

TRIM = {"c_star": "44", "l_star": "13", "err27_pct": "0.29", "drift_pp_pct": "0.524",
        "pred_drift_pp_pct": "0.448"}
CHUCK = {f"{p}{k}": v for p in ("one_", "one25_", "one29_")
         for k, v in (("refused", "1"), ("pred_drift_pp_pct", "0.31"), ("drift_pp_pct", "0.48"))}
HEADROOM = {"ratio_pct": "0.07", "main_vsd_vt": "6.5", "casc_vsd_vt": "4.7"}


def test_ratio_known_answer_and_missing_figure():
    got = cx.derive(dict(TRIM))
    assert got["pred_over_measured"] == "0.855"
    assert "one_pred_over_measured" not in got
    assert "pred_over_measured" not in cx.derive({"pred_drift_pp_pct": "0.4", "drift_pp_pct": "0"})


def test_trim_verdicts():
    assert cx.verdict("trim", dict(TRIM)) == "met; aim missed: prediction off by more than 10 %"
    assert cx.verdict("trim", dict(TRIM, pred_drift_pp_pct="0.50")) == "met"
    assert cx.verdict("trim", dict(TRIM, drift_pp_pct="0.81")).startswith("missed")
    assert cx.verdict("trim", dict(TRIM, l_star="3")).startswith("missed")
    assert cx.verdict("trim", {"error": "exited"}) == "failed"


def test_one_temp_vouches_or_refuses_in_either_chuck():
    assert cx.verdict("trim_chuck", dict(CHUCK)) == "met"
    # programmed, printed 0.31 against 0.48: wrong by 35 %, at 25 C alone
    wrong = dict(CHUCK, one25_refused="0")
    assert cx.verdict("trim_chuck", wrong) == "missed at one25"
    right = dict(CHUCK, one29_refused="0", one29_pred_drift_pp_pct="0.46")
    assert cx.verdict("trim_chuck", right) == "met"
    over = dict(right, one29_pred_drift_pp_pct="2.1", one29_drift_pp_pct="2.2")
    assert cx.verdict("trim_chuck", over) == "missed at one29"


def test_headroom_verdicts_each_bound():
    assert cx.verdict("headroom", dict(HEADROOM)) == "met"
    assert cx.verdict("headroom", dict(HEADROOM, ratio_pct="0.25")) == "missed"
    assert cx.verdict("headroom", dict(HEADROOM, main_vsd_vt="3.9")) == "missed"
    assert cx.verdict("headroom", dict(HEADROOM, casc_vsd_vt="3.8")) == "missed"
    assert cx.verdict("headroom", {"ratio_pct": "0.07"}).startswith("no figure")


def test_once_benches_run_at_125_c_alone():
    names = ["fs_rl_162_m40", "fs_rl_162_125", "ss_rh_198_m40", "ss_rh_198_125"]
    assert cx.rows("trim", names) == ["fs_rl_162_125", "ss_rh_198_125"]
    assert cx.rows("startup", names) == names
