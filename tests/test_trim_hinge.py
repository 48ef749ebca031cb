# ----------------------------------------------------------------------------
# test_trim_hinge.py: three-temperature prediction with the hinges
# ----------------------------------------------------------------------------
"""The trim's predicted curve on the hinged parts and tables of
tests/cases/hinge_*.csv (make_hinge_cases.py), on the model with hinges,
and tables that must fail."""
import sys
from pathlib import Path

import numpy as np
import pytest

from cedaro import model, trim
from cedaro.trim import (Refused, TrimError, best_measured, load_curves, load_hinge, refine_slope,
                         solve_slope)

from test_curve import hinged

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_hinge_cases as gen  # noqa: E402


def table(name="table"):
    return load_hinge(CASES / f"hinge_{name}.csv")


def part(name="part"):
    return load_curves(CASES / f"hinge_{name}.csv")


def points(codes, gain=1.0):
    return {c: {t: float(gen.current(t, c, gain)) for t in trim.TEMPS} for c in codes}


# ---- prediction ----
def test_known_drift_predicted_within_a_percent():
    f = solve_slope(part(), hinge=table())
    code, drift = gen.best()
    assert f.c_star == code == 39
    assert f.drift_pp_pct == pytest.approx(drift, rel=0.01)          # 0.372 %
    assert f.drift_pp_pct == pytest.approx(gen.drift(f.c_star), rel=0.01)


def test_quadratics_alone_read_low():
    # what R5-2 found: without the hinges the prediction misses the knees
    smooth = solve_slope(part())
    assert smooth.drift_pp_pct < 0.9 * gen.drift(smooth.c_star)


def test_steep_part_refused():
    # 2.2 % p-p at its best code, over the 2 % bound
    assert gen.best(gen.STEEP) == (40, pytest.approx(2.2, abs=0.02))
    with pytest.raises(Refused, match=r"drift 2\.2\d* % p-p at code 40") as e:
        solve_slope(part("part_steep"), hinge=table("table_steep"))
    assert e.value.result.drift_pp_pct == pytest.approx(gen.drift(40, gen.STEEP), rel=0.01)


def test_refusal_guard_banded_under_the_row(tmp_path):
    # 1.33 % p-p is inside the 2 % row but over the guard-banded bound,
    # 0.80 % is programmed
    assert trim.REFUSE_PCT <= trim.DRIFT_ROW * trim.RATIO_LOW
    for gain, refused in ((2.0, True), (1.5, False)):
        path = tmp_path / f"hinge_{gain:g}.csv"
        path.write_text("\n".join(gen.table_rows(gain=gain)) + "\n")
        code, drift = gen.best(gain)
        if refused:
            with pytest.raises(Refused, match=r"exceeds 1\.15 %") as e:
                solve_slope(points((16, 48), gain), hinge=load_hinge(path))
            assert e.value.result.drift_pp_pct == pytest.approx(drift, rel=0.01)      # 1.33 %
        else:
            f = solve_slope(points((16, 48), gain), hinge=load_hinge(path))
            assert (f.c_star, f.drift_pp_pct) == (code, pytest.approx(drift, rel=0.01))


def test_refine_and_best_measured_with_hinges():
    f = solve_slope(part(), hinge=table())
    for start in (36, 42):
        code, real = refine_slope(f.b_coef, points([start]), start, table())
        assert code == 39 and abs(real - f.c_real) < 0.5
    pts = points([38, 39, 40])
    rev = dict(reversed(list(pts.items())))
    for order in (pts, rev):
        code, drift = best_measured(order, b_coef=f.b_coef, hinge=table())
        assert code == 39 and drift == pytest.approx(gen.drift(39), rel=0.01)
    with pytest.raises(TrimError, match="chord's B"):
        best_measured(pts, hinge=table())
    with pytest.raises(Refused, match="exceeds 0.3 %"):
        best_measured(pts, 0.3, f.b_coef, table())


def test_procedure_carries_the_hinges():
    t = trim.run_procedure(points([16, 48]), lambda c: points([c])[c],
                           lambda c, levels: {x: 1e-5 * trim.g(x) / trim.g(32) for x in levels},
                           hinge=table())
    assert t.c_star == 39 and t.refused == ()
    assert t.drift_pp_pct == pytest.approx(gen.drift(39), rel=0.01)


def test_model_prediction_with_its_own_hinges():
    # a hinged model part, trimmed on a table of its own: the template holds
    # its smooth currents, so the prediction is the model's drift
    p = hinged()
    t = model.trim_model(p, hinge=model.hinges_of(p))
    assert t.drift_pp_pct == pytest.approx(model.drift_pp_pct(p, t.c_star, t.l_star), rel=0.02)


def test_hinge_inversion_known_answer():
    # A = P + sH (P - bH C) above the hot knee: P = (A + sH bH C)/(1 + sH)
    h = table()
    c = np.array([1.0, 1.0, 1.0])
    a = np.array([1.0, 1.5, 2.0 + 0.04 * (2.0 - 1.75)])
    p = h.ptat(a, c)
    assert p[0] == pytest.approx((1.0 - 0.05 * 1.35) / (1 - 0.05))     # cold side
    assert p[1] == pytest.approx(1.5) and p[2] == pytest.approx(2.0)


def test_cli_with_and_without_the_table(capsys):
    part_csv, table_csv = str(CASES / "hinge_part.csv"), str(CASES / "hinge_table.csv")
    assert trim.main([part_csv, "--hinge", table_csv]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "c_star = 39"
    assert float(out[2].split("=")[1]) == pytest.approx(gen.drift(39), rel=0.01)
    assert trim.main([part_csv, "--hinge", str(CASES / "hinge_table_nan.csv")]) == 1
    assert "s_hot is nan" in capsys.readouterr().err


# ---- tables ----
def test_committed_table_loads():
    h = load_hinge()
    assert h.temps[0] == -40 and h.temps[-1] == 125 and h.fp[h.rows[1]] == pytest.approx(1.0)


@pytest.mark.parametrize("name, msg", [
    ("table_nan", "s_hot is nan"),
    ("table_text", "not numeric"),
    ("table_columns", "7 columns"),
    ("table_cold_gain", "hinge s_cold is 1 at -40 C"),
    ("table_knees_crossed", "hinge b_cold is 1.8 at 125 C"),
    ("table_no_27", "row at 27 C"),
    ("table_short", "span -40..120 C"),
    ("table_header", "header"),
])
def test_bad_tables_fail(name, msg):
    with pytest.raises(TrimError, match=msg):
        table(name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        load_hinge(tmp_path / "none.csv")
    (tmp_path / "empty.csv").write_text("temp_c,a_s,s_hot,b_hot,s_cold,b_cold,fp,fc\n")
    with pytest.raises(TrimError, match="no data"):
        load_hinge(tmp_path / "empty.csv")
