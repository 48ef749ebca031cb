# ----------------------------------------------------------------------------
# model.py: error model of the trimmed Cedaro output
# ----------------------------------------------------------------------------
"""The output as the blocks make it:

    I_out(T) = 2 g(L, T) I_sum(T)
    I_P      = (VBE(a1 I_P) - VBE(I_P / 8) + Vos1) / R_P(T)
    I_C      = (VBE(a3 I_P) + Vos2) / R_C(T)         Q3 on a copy of I_P
    I_sum    = aS I_P + k(c, T) I_C + I_K
    I_K      = sH max(0, I_P - bH I_C) + sL max(0, bL I_C - I_P)
    R(T)     = R_body (1 + tc1 dT + tc2 dT^2) + R_head (1 + th1 dT + th2 dT^2),  dT = T - 30
    VBE(T,I) = VG0 (1 - T/Tr) + V_r T/Tr - eta VT ln(T/Tr) + n(T) VT ln(I/1uA) + q(T) ln(I/1uA)^2

a1, a3 and aS are the vgp copies' ratios to R_P's branch (Q1's source, Q3's
source and the sink's PTAT copy). The first two drain into nodes at R_P's
own level, so they are 1 at a corner; aS, whose drain sits at the sum's
level, is measured and quadratic in T. make yield draws all three from the
mismatch record. k(c, T) and g(L, T) are the trim mirrors' measured ratios (ideally c/32
and (96 + L)/128); Vos1, Vos2, n, q, k and g are quadratics in T through
the three block-bench temperatures. I_K is the curvature correction
(cells/cedaro_curve.spice): two hinges that add a current above the
temperature where I_P/I_C passes bH and below the one where it passes bL,
each with its gain s. sH, bH, sL and bL are quadratics in T, fitted from the
hinge bench (cedaro.blocks) and zero gains for a circuit without it. Every parameter comes from
cedaro.blocks at one corner (fit()); the heads' temperature coefficients
th1, th2 are zero in the kit's ngspice model and -4.3e-4, 12e-6 in its
reference model (design review R3-10), so the model runs with either.
"""
import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from cedaro import trim

K_B, Q_E = 1.380649e-23, 1.602176634e-19
T_REF    = 300.15                  # K, VBE's reference temperature
T_RES    = 30.0                    # C, centre of the resistor TCs
KELVIN   = 273.15

# res_high_po heads (kit model: 345.8312 ohm over w + 0.1558 um, one
# element a resistor) and their TCs in the kit's reference model
HEAD_OHM_UM = 345.8312
HEAD_DW     = 0.1558
HEAD_TC_NGSPICE   = (0.0, 0.0)
HEAD_TC_REFERENCE = (-4.3e-4, 12e-6)

C1, C2, L0 = 16, 48, 32
C1_ONE = 0                         # the one-temperature chord's first code
TARGET = 10e-6
SWEEP = np.arange(-40.0, 125.5, 1.0)
HINGE_NONE = {"s_hot": [0.0, 0.0, 0.0], "b_hot": [0.0, 0.0, 1.0],
              "s_cold": [0.0, 0.0, 0.0], "b_cold": [0.0, 0.0, 1.0]}


class ModelError(ValueError):
    """Parameters missing, garbled or outside what a working block gives."""


def vt(t_c):
    return K_B * (t_c + KELVIN) / Q_E


def quad(temps, values):
    """Coefficients (highest first) of the quadratic in T through three points."""
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    if temps.shape != (3,) or values.shape[0] != 3:
        raise ModelError(f"need values at three temperatures, got {temps.shape} and {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ModelError("a block value is NaN or infinite")
    return np.polyfit(temps, values, 2)


def head_ohm(w_um):
    return HEAD_OHM_UM / (w_um + HEAD_DW)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Resistor:
    body: float                    # ohm at 30 C
    tc1: float                     # 1/C
    tc2: float                     # 1/C^2
    head: float                    # ohm
    head_tc: tuple = HEAD_TC_NGSPICE

    def __call__(self, t):
        d = np.asarray(t, float) - T_RES
        th1, th2 = self.head_tc
        return self.body * (1 + self.tc1 * d + self.tc2 * d * d) + self.head * (1 + th1 * d + th2 * d * d)

    @classmethod
    def fit(cls, temps, ohms, width_um):
        """Body and its TCs from the total resistance at three temperatures."""
        head = head_ohm(width_um)
        a, b, c = np.polyfit(np.asarray(temps, float) - T_RES, np.asarray(ohms, float) - head, 2)
        if not c > 0:
            raise ModelError(f"resistor body {c:.4g} ohm at {T_RES:g} C")
        return cls(body=float(c), tc1=float(b / c), tc2=float(a / c), head=head)


@dataclasses.dataclass
class Pnp:
    vg0: float                     # V, extrapolated bandgap
    v_ref: float                   # V, VBE at 1 uA and T_REF
    eta: float                     # VBE's curvature exponent
    n_coef: np.ndarray             # ideality n(T), quadratic in T (C)
    q_coef: np.ndarray             # V, second-order log term, quadratic in T

    def __call__(self, t, i):
        tk = np.asarray(t, float) + KELVIN
        x = np.log(np.asarray(i, float) / 1e-6)
        a = self.vg0 * (1 - tk / T_REF) + self.v_ref * tk / T_REF - self.eta * vt(t) * np.log(tk / T_REF)
        return a + np.polyval(self.n_coef, t) * vt(t) * x + np.polyval(self.q_coef, t) * x * x

    @classmethod
    def fit(cls, temps, curves):
        """curves: for each temperature, [(emitter current A, VBE V), ...]."""
        a, n, q = [], [], []
        for t, pts in zip(temps, curves):
            pts = np.asarray(pts, float)
            if pts.ndim != 2 or pts.shape[0] < 3 or pts.shape[1] != 2 or np.any(pts[:, 0] <= 0):
                raise ModelError(f"pnp at {t:g} C: need three or more (current, VBE) points")
            c2, c1, c0 = np.polyfit(np.log(pts[:, 0] / 1e-6), pts[:, 1], 2)
            a.append(c0), n.append(c1 / vt(t)), q.append(c2)
        tk = np.asarray(temps, float) + KELVIN
        # a(T) = vg0 (1 - T/Tr) + v_ref T/Tr - eta VT ln(T/Tr): linear in the three
        m = np.column_stack([1 - tk / T_REF, tk / T_REF, -vt(np.asarray(temps, float)) * np.log(tk / T_REF)])
        vg0, v_ref, eta = np.linalg.solve(m, np.asarray(a))
        if not (0.9 < vg0 < 1.5 and 0.3 < v_ref < 0.9 and all(0.9 < x < 1.2 for x in n)):
            raise ModelError(f"pnp fit off: VG0 {vg0:.3f} V, VBE(1 uA) {v_ref:.3f} V, n {n}")
        return cls(float(vg0), float(v_ref), float(eta), quad(temps, n), quad(temps, q))


@dataclasses.dataclass
class Params:
    corner: str
    r_p: Resistor
    r_c: Resistor
    pnp: Pnp
    vos1: np.ndarray               # V, OTA1 offset, quadratic in T
    vos2: np.ndarray               # V, OTA2 offset
    k: np.ndarray                  # (3, 64): slope-mirror ratio, quadratic in T a code
    g: np.ndarray                  # (3, 64): level path iout / (2 I_sum)
    a1: float = 1.0                # Q1's source over R_P's
    a3: float = 1.0                # Q3's source over R_P's
    a_s: np.ndarray = dataclasses.field(default_factory=lambda: np.array([0.0, 0.0, 1.0]))
                                   # the sink's PTAT copy over R_P's, quadratic in T
    s_hot: np.ndarray = dataclasses.field(default_factory=lambda: np.array(HINGE_NONE["s_hot"]))
    b_hot: np.ndarray = dataclasses.field(default_factory=lambda: np.array(HINGE_NONE["b_hot"]))
    s_cold: np.ndarray = dataclasses.field(default_factory=lambda: np.array(HINGE_NONE["s_cold"]))
    b_cold: np.ndarray = dataclasses.field(default_factory=lambda: np.array(HINGE_NONE["b_cold"]))
                                   # curvature hinges: gains and knee ratios, quadratic in T

    def to_json(self):
        d = dataclasses.asdict(self)
        return json.dumps(d, default=lambda x: x.tolist() if isinstance(x, np.ndarray) else x)

    @classmethod
    def from_json(cls, text):
        try:
            d = json.loads(text)
            return cls(corner=d["corner"], r_p=Resistor(**{**d["r_p"], "head_tc": tuple(d["r_p"]["head_tc"])}),
                       r_c=Resistor(**{**d["r_c"], "head_tc": tuple(d["r_c"]["head_tc"])}),
                       pnp=Pnp(**{k: (np.asarray(v) if k.endswith("coef") else v) for k, v in d["pnp"].items()}),
                       vos1=np.asarray(d["vos1"], float), vos2=np.asarray(d["vos2"], float),
                       k=np.asarray(d["k"], float), g=np.asarray(d["g"], float),
                       a1=float(d.get("a1", 1.0)), a3=float(d.get("a3", 1.0)),
                       a_s=np.asarray(d.get("a_s", [0.0, 0.0, 1.0]), float),
                       **{key: np.asarray(d.get(key, default), float) for key, default in HINGE_NONE.items()})
        except (KeyError, TypeError, json.JSONDecodeError) as e:
            raise ModelError(f"garbled parameters: {e}") from None


def fit(corner, temps, dev, loop, r_p_w=1.0, r_c_w=1.0):
    """Params from the block benches: dev and loop as cedaro.blocks returns
    them ({T: {...}})."""
    temps = tuple(float(t) for t in temps)
    try:
        r_p = Resistor.fit(temps, [dev[t]["r_p"] for t in temps], r_p_w)
        r_c = Resistor.fit(temps, [dev[t]["r_c"] for t in temps], r_c_w)
        pnp = Pnp.fit(temps, [dev[t]["pnp"] for t in temps])
        vos1 = quad(temps, [loop[t]["vos1"] for t in temps])
        vos2 = quad(temps, [loop[t]["vos2"] for t in temps])
        k = quad(temps, np.array([loop[t]["k"] for t in temps]))
        g = quad(temps, np.array([loop[t]["g"] for t in temps]))
        a_s = quad(temps, [loop[t]["a_s"] for t in temps])
        hinges = {key: quad(temps, [loop[t]["curve"][key] for t in temps]) for key in HINGE_NONE}
    except KeyError as e:
        raise ModelError(f"block value missing: {e}") from None
    if k.shape != (3, 64) or g.shape != (3, 64):
        raise ModelError(f"mirror ratios of shape {k.shape}, {g.shape}, expected (3, 64)")
    return Params(corner, r_p, r_c, pnp, vos1, vos2, k, g, a_s=a_s, **hinges)


def first_guess(temps, dev, r_p_w=1.0, r_c_w=1.0):
    """{T: (I_P, I_C, VBE3, I_sum)} from the devices run alone, offsets
    nil and mirrors ideal: the reference currents of the loops run."""
    temps = tuple(float(t) for t in temps)
    try:
        r_p = Resistor.fit(temps, [dev[t]["r_p"] for t in temps], r_p_w)
        r_c = Resistor.fit(temps, [dev[t]["r_c"] for t in temps], r_c_w)
        pnp = Pnp.fit(temps, [dev[t]["pnp"] for t in temps])
    except KeyError as e:
        raise ModelError(f"block value missing: {e}") from None
    p = without(Params("guess", r_p, r_c, pnp, np.zeros(3), np.zeros(3),
                       np.zeros((3, 64)), np.zeros((3, 64))), "mirrors")
    out = {}
    for t in temps:
        i_p = float(i_ptat(p, t))
        out[t] = (i_p, float(i_ctat(p, t, i_p)), float(p.pnp(t, i_p)), i_p + 1.4 * float(i_ctat(p, t, i_p)))
    return out


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------
def i_ptat(p, t):
    """I_P (A) at temperature t (C): solved by iteration, ~1e-12 A in 30 steps."""
    t = np.asarray(t, float)
    r = p.r_p(t)
    vos = np.polyval(p.vos1, t)
    i = vt(t) * math.log(8) / r
    for _ in range(30):
        i = (p.pnp(t, p.a1 * i) - p.pnp(t, i / 8) + vos) / r
    return i


def i_ctat(p, t, i_p=None):
    t = np.asarray(t, float)
    i_p = i_ptat(p, t) if i_p is None else i_p
    return (p.pnp(t, p.a3 * i_p) + np.polyval(p.vos2, t)) / p.r_c(t)


def ratio(coef, code, t):
    """A mirror's ratio at an integer code and temperature(s)."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= 63):
        raise ModelError(f"code {code!r} is not an integer in 0..63")
    return np.polyval(coef[:, code], np.asarray(t, float))


def i_curve(p, t, i_p, i_c):
    """The curvature correction's two hinges (A) into the sum."""
    t = np.asarray(t, float)
    hot = np.polyval(p.s_hot, t) * np.maximum(0.0, i_p - np.polyval(p.b_hot, t) * i_c)
    cold = np.polyval(p.s_cold, t) * np.maximum(0.0, np.polyval(p.b_cold, t) * i_c - i_p)
    return hot + cold


def i_out(p, t, c, l):
    """Output current (A) at slope code c, level code l and temperature(s) t."""
    i_p = i_ptat(p, t)
    i_c = i_ctat(p, t, i_p)
    a_s = np.polyval(p.a_s, np.asarray(t, float))
    return 2 * ratio(p.g, l, t) * (a_s * i_p + ratio(p.k, c, t) * i_c + i_curve(p, t, i_p, i_c))


# ----------------------------------------------------------------------------
# Trim, as cedaro.trim_bench does it on the transistors
# ----------------------------------------------------------------------------
def points(p, c, l=L0):
    return {t: float(i_out(p, t, c, l)) for t in trim.TEMPS}


def hinges_of(p, temps=SWEEP):
    """The trim's Hinge of parameters p on temps: their hinges, PTAT copy,
    and the smooth PTAT and CTAT currents as the level path delivers them
    (the CTAT one as the chord through codes C1 and C2 sees it)."""
    temps = np.asarray(temps, float)
    i_p = i_ptat(p, temps)
    ctat = (i_out(p, temps, C2, L0) - i_out(p, temps, C1, L0)) * 32 / (C2 - C1)
    ptat = 2 * ratio(p.g, L0, temps) * i_p
    at27 = np.flatnonzero(np.abs(temps - 27.0) < 1e-9)
    if at27.size != 1:
        raise ModelError("the hinge's temperatures hold no single 27 C point")
    return trim.Hinge(temps, *(np.polyval(getattr(p, x), temps) for x in trim.HINGE_TERMS[:5]),
                      ptat / ptat[at27[0]], ctat / ctat[at27[0]])


def trim_model(p, refine_runs=4, hinge=trim.HINGE_TABLE):
    """The trim procedure run on the model: a trim.Trim, whose refused
    lists the reasons of a part that the trim refuses. The prediction
    carries the hinges of a table (cedaro/trim_hinge.csv, as on the
    tester) or a Hinge, or none."""
    if isinstance(hinge, (str, Path)):
        hinge = trim.load_hinge(hinge)
    return trim.run_procedure({C1: points(p, C1), C2: points(p, C2)}, lambda c: points(p, c),
                              lambda c, levels: {x: float(i_out(p, 27.0, c, x)) for x in levels},
                              C1, C2, L0, TARGET, refine_runs, hinge=hinge)


def shape(p, c1=C1, c2=C2, l=L0, temps=SWEEP):
    """The one-temperature trim's shape: A(T) and B(T) of the chord
    through codes c1 and c2 at level l, each over its value at 27 C."""
    temps = np.asarray(temps, float)
    i1, i2 = i_out(p, temps, c1, l), i_out(p, temps, c2, l)
    b = (i2 - i1) / (c2 - c1)
    a = i1 - c1 * b
    at27 = np.flatnonzero(np.abs(temps - 27.0) < 1e-9)
    if at27.size != 1:
        raise ModelError("the shape's temperatures hold no single 27 C point")
    return trim.Shape(temps, a / a[at27[0]], b / b[at27[0]])


def trim_model_one_temp(p, shape, steps=2, c1=C1_ONE):
    """The one-temperature trim run on the model with a given Shape or
    ShapeFamily, its chord through codes c1 and C2: a trim.OneTempTrim."""
    def at27(c):
        return float(i_out(p, 27.0, c, L0))

    return trim.run_one_temp({c1: at27(c1), C2: at27(C2)}, at27,
                             lambda c, levels: {x: float(i_out(p, 27.0, c, x)) for x in levels},
                             shape, c1, C2, L0, TARGET, steps)


def trimmed_one_temp(p, shape, carry=False):
    """As trimmed(), with the model trimmed at 27 C alone."""
    return _judged(p, trim_model_one_temp(p, shape), carry)


def drift_pp_pct(p, c, l, temps=SWEEP):
    y = i_out(p, temps, c, l)
    return float((y.max() - y.min()) / y.mean() * 100)


def drift_pp_pct_real(p, l, temps=SWEEP):
    """Least drift over real slope codes at level l, each between the
    output curves of its two neighbouring codes: the trimmed drift less its
    quantisation."""
    curves = np.array([i_out(p, temps, c, l) for c in range(64)])

    def pp(c):
        lo = min(int(c), 62)
        y = curves[lo] + (c - lo) * (curves[lo + 1] - curves[lo])
        return (y.max() - y.min()) / y.mean() * 100

    return float(min(pp(c) for c in np.arange(0.0, 63.001, 0.01)))


def agreement(p, c, l, transistor):
    """{T: model error %} against the transistors' {T: A} at the same codes."""
    out = {}
    for t, i_tr in transistor.items():
        if not (math.isfinite(i_tr) and i_tr > 0):
            raise ModelError(f"transistor current {i_tr!r} at {t:g} C")
        out[float(t)] = float((i_out(p, t, c, l) / i_tr - 1) * 100)
    if not out:
        raise ModelError("no transistor currents to compare")
    return out


# ----------------------------------------------------------------------------
# Error terms
# ----------------------------------------------------------------------------
def without(p, term):
    """The parameters with one error term removed; for "heads", with the
    heads' temperature coefficients of the kit's reference model added."""
    q = dataclasses.replace(p)
    if term == "tc2":
        q.r_p = dataclasses.replace(p.r_p, tc2=0.0)
        q.r_c = dataclasses.replace(p.r_c, tc2=0.0)
    elif term == "heads":
        q.r_p = dataclasses.replace(p.r_p, head_tc=HEAD_TC_REFERENCE)
        q.r_c = dataclasses.replace(p.r_c, head_tc=HEAD_TC_REFERENCE)
    elif term == "vbe_curvature":
        # eta = 0 with VG0 and V_r moved so that VBE(1 uA) keeps its values
        # at -40 and 125 C: the chord in place of the bow
        ends = np.array([-40.0, 125.0])
        tk = ends + KELVIN
        m = np.column_stack([1 - tk / T_REF, tk / T_REF])
        a = p.pnp(ends, 1e-6)
        vg0, v_ref = np.linalg.solve(m, a)
        q.pnp = dataclasses.replace(p.pnp, vg0=float(vg0), v_ref=float(v_ref), eta=0.0)
    elif term == "ota_offset":
        q.vos1 = np.zeros(3)
        q.vos2 = np.zeros(3)
    elif term == "curvature":
        q.s_hot = np.zeros(3)
        q.s_cold = np.zeros(3)
    elif term == "mirrors":
        q.a1 = q.a3 = 1.0
        q.a_s = np.array([0.0, 0.0, 1.0])
        codes = np.arange(64)
        q.k = np.vstack([np.zeros((2, 64)), codes / 32])
        q.g = np.vstack([np.zeros((2, 64)), (96 + codes) / 128])
    else:
        raise ModelError(f"no error term {term!r}")
    return q


TERMS = ("tc2", "vbe_curvature", "ota_offset", "mirrors", "heads", "curvature")


def trimmed(p, carry=False, hinge=trim.HINGE_TABLE):
    """(c*, L*, error at 27 C %, drift %) of the model trimmed as the part
    is, hinge as in trim_model. A part that the trim refuses raises
    TrimError, or with carry is given at its nearest codes."""
    return _judged(p, trim_model(p, hinge=hinge), carry)


def _judged(p, t, carry):
    """(c, L, error at 27 C %, drift %) of the model at the codes of trim
    result t; a refused t raises TrimError unless carry."""
    if t.refused and not carry:
        raise trim.TrimError("; ".join(t.refused))
    c, l = t.c_star, t.l_star
    return c, l, float((i_out(p, 27.0, c, l) / TARGET - 1) * 100), drift_pp_pct(p, c, l)
