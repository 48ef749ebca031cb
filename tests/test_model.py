"""Error model: known answers, signs, round trip, and bad parameters."""
import math

import numpy as np
import pytest

from cedaro import model, trim
from cedaro.model import ModelError, Params, Pnp, Resistor

TEMPS = (-40.0, 27.0, 125.0)


def ideal_pnp(vg0=1.20, v_ref=0.62, eta=3.5):
    return Pnp(vg0, v_ref, eta, np.array([0.0, 0.0, 1.0]), np.zeros(3))


def ideal(r_p=20e3, r_c=400e3, vos1=0.0, vos2=0.0):
    codes = np.arange(64)
    return Params("tt", Resistor(r_p, 0.0, 0.0, 0.0), Resistor(r_c, 0.0, 0.0, 0.0), ideal_pnp(),
                  np.array([0.0, 0.0, vos1]), np.array([0.0, 0.0, vos2]),
                  np.vstack([np.zeros((2, 64)), codes / 32]),
                  np.vstack([np.zeros((2, 64)), (96 + codes) / 128]))


def test_ptat_current_is_vt_ln8_over_r():
    p = ideal()
    assert model.i_ptat(p, 27.0) == pytest.approx(model.vt(27.0) * math.log(8) / 20e3, rel=1e-9)
    # 53.75 mV / 20 k at 27 C
    assert model.i_ptat(p, 27.0) == pytest.approx(2.6877e-6, rel=1e-3)


def test_offset_sign():
    # OTA1 holds pb - pa = Vos1: a positive offset adds to VT ln8
    up, down = ideal(vos1=1e-3), ideal(vos1=-1e-3)
    base = model.i_ptat(ideal(), 27.0)
    assert model.i_ptat(up, 27.0) == pytest.approx(base + 1e-3 / 20e3, rel=1e-6)
    assert model.i_ptat(down, 27.0) == pytest.approx(base - 1e-3 / 20e3, rel=1e-6)
    assert model.i_ctat(ideal(vos2=5e-3), 27.0) > model.i_ctat(ideal(), 27.0)


def test_output_equation():
    p = ideal()
    i_p, i_c = model.i_ptat(p, 27.0), model.i_ctat(p, 27.0)
    assert model.i_out(p, 27.0, 40, 32) == pytest.approx(2 * 1.0 * (i_p + 40 / 32 * i_c), rel=1e-12)
    assert model.i_out(p, 27.0, 0, 0) == pytest.approx(2 * 0.75 * i_p, rel=1e-12)


def test_resistor_fit_recovers_tcs():
    true = Resistor(20e3, 514e-6, 1.22e-6, model.head_ohm(1.0))
    r = Resistor.fit(TEMPS, [true(t) for t in TEMPS], 1.0)
    assert r.body == pytest.approx(20e3, rel=1e-9)
    assert r.tc1 == pytest.approx(514e-6, rel=1e-6)
    assert r.tc2 == pytest.approx(1.22e-6, rel=1e-6)
    # the heads' reference TCs add head * (tc1 dT + tc2 dT^2): +6.7 % of ~299 ohm at 125 C
    ref = Resistor(**{**r.__dict__, "head_tc": model.HEAD_TC_REFERENCE})
    assert ref(125.0) - r(125.0) == pytest.approx(r.head * (-4.3e-4 * 95 + 12e-6 * 95 ** 2), rel=1e-9)
    assert ref(30.0) == pytest.approx(r(30.0), rel=1e-12)


def test_pnp_fit_recovers_law():
    true = Pnp(1.18, 0.61, 3.2, np.array([1e-7, -2e-5, 1.02]), np.array([0.0, 1e-7, 2e-4]))
    curves = [[(i, float(true(t, i))) for i in (0.2e-6, 0.5e-6, 1e-6, 2.5e-6, 5e-6)] for t in TEMPS]
    p = Pnp.fit(TEMPS, curves)
    assert (p.vg0, p.v_ref, p.eta) == pytest.approx((1.18, 0.61, 3.2), rel=1e-6)
    for t in (-40.0, 0.0, 60.0, 125.0):
        assert p(t, 3e-6) == pytest.approx(true(t, 3e-6), abs=1e-9)


def test_agreement_sign_and_worst():
    p = ideal()
    i = {t: float(model.i_out(p, t, 40, 32)) for t in TEMPS}
    hi = {t: v / 1.004 for t, v in i.items()}     # transistors 0.4 % below the model
    err = model.agreement(p, 40, 32, hi)
    assert all(e == pytest.approx(0.4, abs=1e-9) for e in err.values())
    lo = dict(i)
    lo[125.0] = i[125.0] * 1.01
    err = model.agreement(p, 40, 32, lo)
    assert min(err, key=err.get) == 125.0 and err[125.0] == pytest.approx(-0.990099, rel=1e-5)


def test_trim_finds_the_flattest_code():
    p = ideal()
    t = model.trim_model(p)
    c, l = t.c_star, t.l_star
    assert t.refused == ()
    around = [model.drift_pp_pct(p, x, l) for x in (c - 3, c + 3)]
    assert model.drift_pp_pct(p, c, l) < min(around)
    assert abs(model.i_out(p, 27.0, c, l) / 10e-6 - 1) < 0.01


def test_params_round_trip():
    p = ideal(vos1=2e-4)
    q = Params.from_json(p.to_json())
    assert model.i_out(q, 60.0, 44, 31) == model.i_out(p, 60.0, 44, 31)


@pytest.mark.parametrize("text", ["", "{", '{"corner": "tt"}', '{"corner": "tt", "r_p": 5}'])
def test_garbled_params_fail(text):
    with pytest.raises(ModelError):
        Params.from_json(text)


def test_missing_or_bad_block_values_fail():
    dev = {t: {"r_p": 20e3, "r_c": 4e5, "pnp": [(1e-6, 0.6), (2e-6, 0.62), (4e-6, 0.64)]} for t in TEMPS}
    loop = {t: {"vos1": 0.0, "vos2": 0.0, "k": np.arange(64) / 32, "g": (96 + np.arange(64)) / 128}
            for t in TEMPS}
    del dev[125.0]
    with pytest.raises(ModelError):
        model.fit("tt", TEMPS, dev, loop)
    dev[125.0] = {"r_p": float("nan"), "r_c": 4e5, "pnp": dev[27.0]["pnp"]}
    with pytest.raises(ModelError):
        model.fit("tt", TEMPS, dev, loop)
    with pytest.raises(ModelError):
        model.ratio(np.zeros((3, 64)), 64, 27.0)
    with pytest.raises(ModelError):
        model.agreement(ideal(), 40, 32, {27.0: -1e-6})


def test_curvature_removed_keeps_the_ends():
    p = ideal()
    q = model.without(p, "vbe_curvature")
    assert q.pnp.eta == 0.0
    for t in (-40.0, 125.0):
        assert q.pnp(t, 1e-6) == pytest.approx(p.pnp(t, 1e-6), abs=1e-12)
    # the bow is gone: VBE(1 uA) is now linear in T
    mid = q.pnp(42.5, 1e-6)
    assert mid == pytest.approx((q.pnp(-40.0, 1e-6) + q.pnp(125.0, 1e-6)) / 2, abs=1e-9)
    with pytest.raises(ModelError):
        model.without(p, "nonsense")


def test_first_guess_from_devices_alone():
    pnp = ideal_pnp()
    dev = {t: {"r_p": 20e3 + model.head_ohm(1.0), "r_c": 400e3 + model.head_ohm(1.0),
               "pnp": [(i, float(pnp(t, i))) for i in (0.2e-6, 0.5e-6, 1e-6, 2.5e-6, 5e-6)]} for t in TEMPS}
    est = model.first_guess(TEMPS, dev)
    for t in TEMPS:
        i_p, i_c, vbe, i_sum = est[t]
        assert i_p == pytest.approx(model.vt(t) * math.log(8) / dev[t]["r_p"], rel=1e-6)
        assert vbe == pytest.approx(float(pnp(t, i_p)), abs=1e-9)
        assert i_c == pytest.approx(vbe / dev[t]["r_c"], rel=1e-6) and i_sum == pytest.approx(i_p + 1.4 * i_c)
    del dev[27.0]
    with pytest.raises(ModelError):
        model.first_guess(TEMPS, dev)


def test_real_code_drift_no_worse_than_integer_codes():
    p = ideal()
    l = model.trim_model(p).l_star
    real = model.drift_pp_pct_real(p, l)
    assert real <= min(model.drift_pp_pct(p, x, l) for x in range(64)) + 1e-12
    assert real > 0


def level_inl(p, share, codes):
    """p with its level mirror off by share (0.006 = +0.6 %) at codes."""
    g = p.g.copy()
    g[2, list(codes)] *= 1 + share
    return Params(**{**p.__dict__, "g": g})


@pytest.mark.parametrize("share, step", [(-0.009, 1), (0.013, -1), (0.004, 0)])
def test_level_refined_past_the_mirror_inl(share, step):
    # The ideal part solves level 21 at -0.13 %, a level step being 0.85 %.
    # With the mirror 0.9 % low at code 21 alone the code above is nearer,
    # 1.3 % high the code below, 0.4 % high the solved code still.
    p = ideal()
    base = model.trim_model(p)
    c, solved = base.c_star, base.l_solved
    assert (c, solved, base.l_star) == (55, 21, 21)
    q = level_inl(p, share, [solved])
    t = model.trim_model(q)
    assert (t.c_star, t.l_solved, t.l_star) == (c, solved, solved + step)
    errs = {x: model.i_out(q, 27.0, c, x) / 10e-6 - 1 for x in range(64)}
    pair = (solved, solved + (1 if errs[solved] < 0 else -1))
    assert t.l_star == min(pair, key=lambda x: abs(errs[x]))
    c2, l2, err27, _ = model.trimmed(q)
    assert (c2, l2) == (c, t.l_star) and err27 == pytest.approx(errs[t.l_star] * 100)
    if step:
        assert abs(err27) < abs(errs[solved]) * 100 - 0.05


def test_refused_model_part_raises_or_carries():
    p = ideal(r_p=4e3, r_c=80e3)          # five times the current: level below 0
    with pytest.raises(trim.TrimError, match="level code"):
        model.trimmed(p)
    c, l, err27, _ = model.trimmed(p, carry=True)
    assert l == 0 and err27 > 100
    assert model.trim_model(p).refused
