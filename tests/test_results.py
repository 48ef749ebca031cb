# ----------------------------------------------------------------------------
# test_results.py: README's results section from a run's logs
# ----------------------------------------------------------------------------
"""tools/results.py: a start-up row from a bench log (known answer, a
release that the corner does not run), and missing or garbled input,
which must fail."""
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("results", Path(__file__).parent.parent / "tools" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

LOG = """untrim_err27_pct = -22.3007
peak_idd_ua = 438.306
peak_out_ratio = 17.862
ramp_settle_us = 10.6182
release_1v62_settle_us = 18.4570
release_1v98_settle_us = 19.6958
settle_us = 19.6958
"""


def write_logs(root, text):
    for c in results.CORNERS:
        d = root / "startup" / c
        d.mkdir(parents=True)
        (d / "command.log").write_text(text)


def test_startup_row_known_answer(tmp_path):
    write_logs(tmp_path, LOG)
    rows = results.startup_rows(tmp_path)
    assert rows[2] == "| tt | 10.6 | 18.5 | not run | 19.7 | 19.7 | 438 | 17.9 |"
    assert len(rows) == 2 + len(results.CORNERS)


def test_missing_log_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.startup_rows(tmp_path)


def test_missing_figure_fails(tmp_path):
    write_logs(tmp_path, LOG.replace("peak_idd_ua", "peak_idd"))
    with pytest.raises(results.ResultsError):
        results.startup_rows(tmp_path)


def test_garbled_log_fails(tmp_path):
    write_logs(tmp_path, "startup failed: no convergence\n")
    with pytest.raises(results.ResultsError):
        results.startup_rows(tmp_path)


VALUES = """row,where,value,unit,netlist
trimmed_accuracy,tt,-0.1817,%,schematic
trimmed_accuracy,ss_cold,-0.0943,%,schematic
trimmed_accuracy,ff_hot,-0.3355,%,schematic
line,tt temp=-40,0.02,%,schematic
line,tt temp=125,0.09,%,schematic
"""


def test_characteristics_known_answer(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    rows = results.characteristics(tmp_path)
    acc = next(r for r in rows if r.startswith("| After trim, output error from 10 uA at 27 C, every corner"))
    assert acc.split(" | ")[1:5] == ["-0.1817", "-0.0943", "-0.3355", "-2 .. 2"]
    line = next(r for r in rows if r.startswith("| Output change over"))
    assert line.split(" | ")[1:5] == ["0.02 .. 0.09", "", "", "<= 1"]


def test_characteristics_garbled_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES.replace("-0.0943", "n/a"))
    with pytest.raises(results.ResultsError):
        results.characteristics(tmp_path)


MODEL = """err_m40_pct = 0.1101
err_p27_pct = -0.0631
err_p125_pct = 0.0493
err_max_pct = 0.1101
tr_c_star = 44
tr_l_star = 31
model_c_star = 45
model_l_star = 30
model_untrim_err27_pct = -12.5
model_untrim_drift_pp_pct = 7.6
model_err27_pct = 0.21
model_drift_pp_pct = 0.86
share_tc2_pp_pct = 0.40
nocurve_share_tc2_pp_pct = 0.70
nocurve_drift_pp_pct = 0.9
"""


def test_model_rows_known_answer_and_missing_share(tmp_path):
    for c in results.CORNERS:
        (tmp_path / "model" / c).mkdir(parents=True)
        (tmp_path / "model" / c / "command.log").write_text(MODEL)
    rows = results.model_rows(tmp_path)
    assert rows[2] == ("| tt | 44 / 31 | +0.11 / -0.06 / +0.05 % | 0.11 % | 45 / 30 | -12.50 % / 7.60 % "
                       "| +0.21 % / 0.86 % |")
    shares = results.share_rows(tmp_path)
    assert "| resistor TC2 | +0.70 / +0.40 | +0.70 / +0.40 | +0.70 / +0.40 |" in shares
    assert "| OTA offsets | no trim / no trim | no trim / no trim | no trim / no trim |" in shares


def test_model_rows_missing_figure_fails(tmp_path):
    for c in results.CORNERS:
        (tmp_path / "model" / c).mkdir(parents=True)
        (tmp_path / "model" / c / "command.log").write_text(MODEL.replace("err_max_pct", "err_max"))
    with pytest.raises(results.ResultsError):
        results.model_rows(tmp_path)


def test_param_rows_known_answer_and_missing(tmp_path):
    import numpy as np
    from cedaro import model
    codes = np.arange(64)
    p = model.Params("tt", model.Resistor(20e3, 0.0, 0.0, 0.0), model.Resistor(400e3, 0.0, 0.0, 0.0),
                     model.Pnp(1.2, 0.62, 3.5, np.array([0.0, 0.0, 1.0]), np.zeros(3)),
                     np.array([0.0, 0.0, 1e-4]), np.zeros(3),
                     np.vstack([np.zeros((2, 64)), codes / 32]), np.vstack([np.zeros((2, 64)), (96 + codes) / 128]))
    with pytest.raises(results.ResultsError):
        results.param_rows(tmp_path)
    for c in results.CORNERS:
        (tmp_path / "model" / c).mkdir(parents=True)
        (tmp_path / "model" / c / "model_params.json").write_text(p.to_json())
    rows = results.param_rows(tmp_path)
    assert "| R_P at 27 C, kohm | 20.000 | 20.000 | 20.000 |" in rows
    assert any(r.startswith("| OTA1 offset at -40 / 27 / 125 C, mV | +0.100 / +0.100 / +0.100 |") for r in rows)
    (tmp_path / "model" / "tt" / "model_params.json").write_text("{garbled")
    with pytest.raises(results.ResultsError):
        results.param_rows(tmp_path)


DETECTOR = "row,where,value,unit,netlist\n" + "".join(
    f"detector_margin,{c} temp=125.0 sample {k},{v},nA,schematic\n"
    for c, vals in (("tt", (400, 410, 420)), ("ss_cold", (380, 390)), ("ff_hot", (430, 410)))
    for k, v in enumerate(vals, 1)) + "trimmed_accuracy,tt,-0.18,%,schematic\n"


def test_detector_rows_known_answer(tmp_path):
    (tmp_path / "values.csv").write_text(DETECTOR)
    rows = results.detector_rows(tmp_path)
    assert rows[2] == "| tt | 3 | 410.0 | 10.00 | 400.0 | 41 |"
    assert rows[4] == "| ff_hot | 2 | 420.0 | 14.14 | 410.0 | 30 |"


def test_detector_rows_need_each_corner_and_numbers(tmp_path):
    (tmp_path / "values.csv").write_text(DETECTOR.replace("ss_cold temp=125.0 sample 2", "tt temp=125.0 sample 9"))
    with pytest.raises(results.ResultsError, match="ss_cold"):
        results.detector_rows(tmp_path)
    (tmp_path / "values.csv").write_text(DETECTOR.replace(",410,", ",4x0,"))
    with pytest.raises(results.ResultsError, match="4x0"):
        results.detector_rows(tmp_path)
    (tmp_path / "values.csv").unlink()
    with pytest.raises(results.ResultsError):
        results.detector_rows(tmp_path)


TRIM = """c_star = 45
l_star = 30
err27_pct = 0.1151
drift_pp_pct = 0.2968
pred_drift_pp_pct = 0.2800
one_c_star = 44
one_l_star = 31
one_pred_drift_pp_pct = 0.2501
one_err27_pct = -0.1807
one_drift_pp_pct = 0.3140
"""


def write_trim(root, names, text):
    for n in names:
        d = root / "trim" / n
        d.mkdir(parents=True)
        (d / "command.log").write_text(text)


def test_prediction_row_known_answer(tmp_path):
    write_trim(tmp_path, results.CORNERS, TRIM)
    rows = results.prediction_rows(tmp_path)
    assert rows[2] == "| tt | 45 / 30 | 0.28 % | 0.30 % | 0.94 |"


def test_prediction_row_missing_figure_fails(tmp_path):
    write_trim(tmp_path, results.CORNERS, TRIM.replace("pred_drift_pp_pct", "pred_drift"))
    with pytest.raises(results.ResultsError):
        results.prediction_rows(tmp_path)


def test_sample_rows_in_sample_order_with_both_extremes(tmp_path):
    # samples 2 and 10: numeric order, not text order; the worst drift and
    # the worst ratio come from different samples
    write_trim(tmp_path, ["tt_sample_10"], TRIM)
    write_trim(tmp_path, ["tt_sample_2"], TRIM.replace("0.2968", "0.5500").replace("0.2800", "0.6000"))
    rows = results.sample_rows(tmp_path)
    assert [r.split(" | ")[0] for r in rows[2:4]] == ["| 2", "| 10"]
    assert rows[-1] == "| least / greatest | | | | 0.30 / 0.55 % | 0.94 / 1.09 |"


def test_sample_rows_without_samples_fail(tmp_path):
    write_trim(tmp_path, results.CORNERS, TRIM)
    with pytest.raises(results.ResultsError):
        results.sample_rows(tmp_path)


def test_share_rows_before_and_after(tmp_path):
    log = "".join(f"share_{k}_pp_pct = 0.10\nnocurve_share_{k}_pp_pct = 0.50\n" for k, _ in results.TERMS)
    log += "model_drift_pp_pct = 0.3200\nnocurve_drift_pp_pct = 0.8600\n"
    for c in results.CORNERS:
        d = tmp_path / "model" / c
        d.mkdir(parents=True)
        (d / "command.log").write_text(log.replace("nocurve_share_tc2_pp_pct = 0.50", "nocurve_share_tc2_pp_pct = 0.76"))
    rows = results.share_rows(tmp_path)
    tc2 = next(r for r in rows if r.startswith("| resistor TC2"))
    assert tc2.split(" | ")[1] == "+0.76 / +0.10"
    assert next(r for r in rows if r.startswith("| curvature")).split(" | ")[1] == " / +0.10"
    assert rows[-1].split(" | ")[1] == "0.86 / 0.32"
