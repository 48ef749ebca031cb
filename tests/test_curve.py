# ----------------------------------------------------------------------------
# test_curve.py: curvature hinges in the model, bench fit, one-temp shape
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cedaro import blocks, model, sim, trim, trim_bench
from cedaro.model import Params

from test_model import TEMPS, ideal, ideal_pnp


def hinged(s_hot=0.04, b_hot=1.75, s_cold=0.05, b_cold=1.35):
    p = ideal()
    p.s_hot, p.b_hot = np.array([0.0, 0.0, s_hot]), np.array([0.0, 0.0, b_hot])
    p.s_cold, p.b_cold = np.array([0.0, 0.0, s_cold]), np.array([0.0, 0.0, b_cold])
    return p


# ----------------------------------------------------------------------------
# Model term
# ----------------------------------------------------------------------------
def test_hinges_known_answer():
    p = hinged()
    i_p, i_c = 3.0e-6, 1.2e-6          # I_P/I_C = 2.5: hot conducts, cold does not
    assert model.i_curve(p, 100.0, i_p, i_c) == pytest.approx(0.04 * (3.0e-6 - 1.75 * 1.2e-6), rel=1e-12)
    i_p, i_c = 2.0e-6, 2.0e-6          # 1.0: cold conducts
    assert model.i_curve(p, -40.0, i_p, i_c) == pytest.approx(0.05 * (1.35 - 1.0) * 2.0e-6, rel=1e-12)
    assert model.i_curve(p, 27.0, 2.6e-6, 1.75e-6) == 0.0     # 1.49 lies between the knees


def test_hinges_add_to_the_sum_and_go_with_the_term():
    p = hinged(s_hot=0.1, b_hot=0.5)   # hot hinge on at every temperature
    i_p = model.i_ptat(p, 27.0)
    i_c = model.i_ctat(p, 27.0, i_p)
    base = model.i_out(model.without(p, "curvature"), 27.0, 40, 32)
    assert model.i_out(p, 27.0, 40, 32) - base == pytest.approx(2 * 0.1 * (i_p - 0.5 * i_c), rel=1e-9)
    assert model.without(p, "curvature").s_hot.tolist() == [0.0, 0.0, 0.0]
    assert "curvature" in model.TERMS


def test_hinge_params_round_trip_and_old_files():
    p = hinged()
    q = Params.from_json(p.to_json())
    assert model.i_out(q, 110.0, 44, 31) == model.i_out(p, 110.0, 44, 31)
    # a parameter file written before the hinges reads as a circuit without them
    old = Params.from_json(ideal().to_json().replace('"s_hot"', '"x_hot"'))
    assert old.s_hot.tolist() == [0.0, 0.0, 0.0]


def test_fit_needs_the_hinge_bench():
    pnp = ideal_pnp()
    dev = {t: {"r_p": 20e3 + model.head_ohm(1.0), "r_c": 400e3 + model.head_ohm(1.0),
               "pnp": [(i, float(pnp(t, i))) for i in (0.2e-6, 0.5e-6, 1e-6, 2.5e-6, 5e-6)]} for t in TEMPS}
    loop = {t: {"vos1": 0.0, "vos2": 0.0, "k": np.arange(64) / 32, "g": (96 + np.arange(64)) / 128,
                "a_s": 1.0} for t in TEMPS}
    with pytest.raises(model.ModelError, match="curve"):
        model.fit("tt", TEMPS, dev, loop)
    for t in TEMPS:
        loop[t]["curve"] = {"s_hot": 0.04, "b_hot": 1.75, "s_cold": 0.05, "b_cold": 1.35}
    p = model.fit("tt", TEMPS, dev, loop)
    assert np.polyval(p.b_hot, 60.0) == pytest.approx(1.75, rel=1e-9)


# ----------------------------------------------------------------------------
# Hinge bench fit
# ----------------------------------------------------------------------------
def bench_table(s_hot=0.042, b_hot=1.75, s_cold=0.046, b_cold=1.35, soft=2e-9):
    lo, hi = blocks.CURVE_RATIOS
    i_p = np.full(blocks.CURVE_POINTS, 2.6e-6)
    i_c = np.linspace(2.6e-6 / hi, 2.6e-6 / lo, blocks.CURVE_POINTS)
    # a rounded knee: softplus of width `soft`
    hot = s_hot * soft * np.logaddexp(0.0, (i_p - b_hot * i_c) / soft)
    cold = s_cold * soft * np.logaddexp(0.0, (b_cold * i_c - i_p) / soft)
    return i_p, i_c, hot, cold


def test_hinge_fit_known_answer():
    got = blocks.hinge_fit(*bench_table())
    assert got["s_hot"] == pytest.approx(0.042, rel=1e-3)
    assert got["b_hot"] == pytest.approx(1.75, rel=1e-3)
    assert got["s_cold"] == pytest.approx(0.046, rel=1e-3)
    assert got["b_cold"] == pytest.approx(1.35, rel=1e-3)


def test_hinge_fit_tells_the_hinges_apart():
    # unequal hinges, given in both orders: each keeps its own figures
    i_p, i_c, hot, cold = bench_table(s_hot=0.03, s_cold=0.06)
    a = blocks.hinge_fit(i_p, i_c, hot, cold)
    assert a["s_hot"] == pytest.approx(0.03, rel=1e-3) and a["s_cold"] == pytest.approx(0.06, rel=1e-3)
    # swapped outputs: a hinge that grows with I_C read as the hot one is refused
    with pytest.raises(sim.SimError):
        blocks.hinge_fit(i_p, i_c, cold, hot)


@pytest.mark.parametrize("fault", ["nan", "short", "dead", "double"])
def test_hinge_fit_bad_tables_fail(fault):
    i_p, i_c, hot, cold = bench_table()
    if fault == "nan":
        hot[3] = np.nan
    elif fault == "short":
        cold = cold[:-1]
    elif fault == "dead":
        hot = np.zeros_like(hot)
    else:
        hot = hot * 20                  # a gain of 0.84: no working hinge
    with pytest.raises(sim.SimError):
        blocks.hinge_fit(i_p, i_c, hot, cold)


# ----------------------------------------------------------------------------
# One-temperature shape from the model
# ----------------------------------------------------------------------------
def test_shape_is_the_chord_over_27():
    p = hinged()
    shape = model.shape(p)
    t = 100.0
    i1, i2 = model.i_out(p, t, model.C1, model.L0), model.i_out(p, t, model.C2, model.L0)
    j1, j2 = model.i_out(p, 27.0, model.C1, model.L0), model.i_out(p, 27.0, model.C2, model.L0)
    b, b27 = (i2 - i1) / 32, (j2 - j1) / 32
    k = int(np.flatnonzero(shape.temps == t)[0])
    assert shape.fb[k] == pytest.approx(b / b27, rel=1e-9)
    assert shape.fa[k] == pytest.approx((i1 - 16 * b) / (j1 - 16 * b27), rel=1e-9)
    assert shape.fa[67] == shape.fb[67] == 1.0            # 27 C
    with pytest.raises(model.ModelError):
        model.shape(p, temps=np.arange(-40.0, 126.0, 2.0))  # no 27 C point


def test_one_temp_on_its_own_shape_matches_the_three_temp_code():
    # with the part's own shape, 27 C alone finds the code of least drift
    p = hinged()
    c3, l3, _, d3 = model.trimmed(p)
    c1, l1, e1, d1 = model.trimmed_one_temp(p, model.shape(p))
    assert abs(c1 - c3) <= 1 and abs(l1 - l3) <= 1
    assert d1 <= d3 + 0.1 and abs(e1) < 1.0


# ----------------------------------------------------------------------------
# The bench's guess of the one-temperature points
# ----------------------------------------------------------------------------
def test_one_temp_guess(monkeypatch, tmp_path):
    # a linear part: A27 = 5 uA, B27 = 0.1 uA a code, A rising 0.2 %/C, B
    # falling 0.5 %/C: zero drift at c = 5 * 0.2 / (0.1 * 0.5) = 20; one
    # shape at both ratios around the part's 32 * 0.1 / 5 = 0.64
    temps = np.arange(-40.0, 125.5, 1.0)
    rows = [f"{r},{t:g},{1 + 0.002 * (t - 27)},{1 - 0.005 * (t - 27)}" for r in (0.6, 0.7) for t in temps]
    shape, envelope = tmp_path / "shape.csv", tmp_path / "envelope.csv"
    shape.write_text("ratio,temp_c,fa,fb\n" + "\n".join(rows) + "\n")
    envelope.write_text("ratio,draws,within,vouched\n0.6,10,10,1\n0.7,10,10,1\n")
    monkeypatch.setattr(trim_bench, "SHAPE", shape)
    monkeypatch.setattr(trim_bench, "ENVELOPE", envelope)
    monkeypatch.setattr(trim_bench, "AT27", {(16, 32): 5e-6 + 16 * 0.1e-6, (48, 32): 5e-6 + 48 * 0.1e-6})
    # at c = 20 the chord gives 7 uA at L0 = 32: level 128 * 10/7 - 96 = 86.9,
    # refused at 63; code 0 is the one-temperature chord's first point
    assert trim_bench.one_temp_guess() == [(0, 32), (20, 32), (20, 63), (20, 62)]
    trim_bench.AT27[(20, 32)] = 7e-6
    assert trim_bench.one_temp_guess() == [(0, 32), (20, 63), (20, 62)]
    # no chord points: nothing guessed
    monkeypatch.setattr(trim_bench, "AT27", {})
    assert trim_bench.one_temp_guess() == []
