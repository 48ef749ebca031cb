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
    assert rows[2] == "| tt | 10.6 | 18.5 | not run | 19.7 | 19.7 | 438 |"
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
