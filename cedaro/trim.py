# ----------------------------------------------------------------------------
# trim.py: trim procedure, slope code then level code
# ----------------------------------------------------------------------------
"""Output model:
    I_out(T, c, L) = 2 g(L) (I_P(T) + k(c) I_C(T)),  k(c) = c/32,  g(L) = (96 + L)/128
    with c, L = 0..63.

Slope step, at level L0, from I(T, c) measured at T = -40, 27, 125 C for two
codes c1 < c2. The output is affine in c at each T:
    I(T, c) = A(T) + c B(T),  B = (I(c2) - I(c1)) / (c2 - c1),  A = I(c1) - c1 B
The curvature hinges put knees into A(T) (near 10 and 55 C) that no
quadratic through three points sees, so the predicted curve carries them
(Hinge, from cedaro/trim_hinge.csv, load_hinge). In currents through the
level path, with P and C the PTAT and CTAT currents,
    A = a_s P + I_K(P, C),  I_K = sH max(0, P - bH C) + sL max(0, bL C - P),  B = C/32
with the typical part's a_s, sH, bH, sL and bL. At each trim temperature
C = 32 B, and P is solved from A (the sum rises with P in each region).
Over the table's grid (-40..125 C by 1 C) P and C are the typical
smooth currents fp(T), fc(T) times quadratics through the three points,
and A is rebuilt with the hinges, its knees where the part's own P/C
passes bH and bL. The real code
    c_real = argmin_c  pp(c),  pp(c) = max_T - min_T of A(T) + c B(T)
is exact: pp is convex and piecewise linear in c on the grid, its minimum
at a kink. c_real must lie in -0.5..63.5; c* = round(c_real). The
predicted drift is
    pp(c*) / mean_T(A + c* B) * 100 %,
and a part above max_drift_pct is refused. Without a Hinge (a circuit
without the correction), A and B are the quadratics through the three
points, and pp is exact from their ends and vertex on -40..125 C.

Refinement: the chord's interpolation carries the array's INL, so the code
c* itself is measured, the best code near it is solved from that curve and
the chord's B (refine_slope), steps across a multiple of 8 stop at the next
block (block_step), and the code programmed is the measured one of least
drift on its own three points (best_measured). Both predict as the slope
step does, with the measured code's curve in place of A.

Level step, from I27 measured at (c*, L0):
    L_solved = round(128 g(L0) I_target / I27 - 96),  which must lie in 0..63,
then the 27 C current is measured at L_solved and at its neighbour toward
the target (L_solved + 1 under it, L_solved - 1 over it, inside 0..63), and
the code nearest the target is kept (refine_level). Where the two
straddle the target, the 27 C error is then at most half their measured
step, and the level mirror's INL no longer enters through the prediction.

One-temperature mode (run_one_temp), from I27 measured at codes c1, c2
and L0 alone, the temperature behaviour being taken from the error model as
a shape fa(T) = A(T)/A(27), fb(T) = B(T)/B(27) on a grid over -40..125 C:
    B27 = (I27(c2) - I27(c1)) / (c2 - c1),  A27 = I27(c1) - c1 B27
    I(T, c) = A27 fa(T) + c B27 fb(T)
The product takes c1 = 0, so that A27 is measured and the array's INL at
c1 does not move it. The shape is one table (load_shape), or a family
(ShapeFamily, load_family) over the 27 C ratio r = I_C/I_P = 32 B27/A27,
taken linearly between its nodes at the part's r. The family's envelope
names the nodes that the model's draws vouch for (ten draws or more near
the node, every one predicted within 10 % of its drift), and a part whose
r lies outside the nodes or next to one not vouched for is refused.
pp(c) on the grid is convex and piecewise linear in c, so c_real is taken
exactly at a kink of its upper or lower envelope. The range and drift rules
are those of the slope step, with the mean taken over the grid. The slope
array's INL moves the real weight of a code, and 27 C alone shows it as
    c_eff = (I27(c) - A27) / B27,
so c* is measured, and while the last code measured lies more than half a
code from c_real its neighbour toward c_real is measured too
(refine_one_temp). The measured code of c_eff nearest c_real is kept, its
predicted drift is taken at its c_eff, and the level step follows as above.

A part whose solved code lies outside 0..63, whose best code drifts over
max_drift_pct, or whose 27 C ratio the family does not vouch for, raises
Refused, which holds the result at the nearest code:
the procedure (run_procedure) goes on there and lists the reason, so that
the part is measured as a failed part. Two measurements of one point that
disagree (check_common_points) refuse the data, not the part: one of them
is a false state. Every rejection raises TrimError (a ValueError) with the
reason in its text. Rounding is half up.
"""
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

TEMPS = (-40.0, 27.0, 125.0)   # trim temperatures, C
T_LO, T_HI = TEMPS[0], TEMPS[-1]
CODE_MAX = 63                  # 6-bit slope and level codes

# Refusal of the three-temperature trim, on its predicted drift. Hinge
# gains and knees differ from part to part, which three temperatures cannot
# show, so the prediction reads RATIO_LOW to 1.68 of the part's drift over
# the model's mismatch draws (make yield). The bound lies under the 2 % row
# times RATIO_LOW, so that no part over 2 % is programmed.
DRIFT_ROW = 2.0                # %, the specification's drift row
RATIO_LOW = 0.67               # least predicted over measured drift, model draws
REFUSE_PCT = 1.15              # %, under DRIFT_ROW * RATIO_LOW
SHAPE_TOL = 1e-9               # tables' ends and 27 C rows, and fa, fb at 27 C
HINGE_TABLE = Path(__file__).with_name("trim_hinge.csv")


class TrimError(ValueError):
    """The part or its data cannot be trimmed; the text says why."""


class Refused(TrimError):
    """A failed part: its solved code lies outside 0..63 or its drift is
    over the bound. result is what the function returns at the nearest
    code, for a caller that runs the part there."""

    def __init__(self, text, result):
        super().__init__(text)
        self.result = result


def _clamp(code):
    return min(max(_round(code), 0), CODE_MAX)


def g(L):
    """Level gain g(L) = (96 + L)/128: 0.75..1.242, 1.0 at L = 32."""
    return (96 + L) / 128


def k(c):
    """Slope weight k(c) = c/32 of the CTAT branch: 0..1.97, 1.0 at c = 32."""
    return c / 32


def _round(x):
    return int(math.floor(x + 0.5))


def _extremes(p):
    """(min, max) of polynomial p (degree <= 2) on T_LO..T_HI: ends or vertex."""
    ts = [T_LO, T_HI]
    if len(p) == 3 and p[0] != 0:
        tv = -p[1] / (2 * p[0])
        if T_LO < tv < T_HI:
            ts.append(tv)
    v = np.polyval(p, ts)
    return float(v.min()), float(v.max())


def _mean(p):
    """Mean of polynomial p over T_LO..T_HI."""
    ip = np.polyint(p)
    return float((np.polyval(ip, T_HI) - np.polyval(ip, T_LO)) / (T_HI - T_LO))


# ----------------------------------------------------------------------------
# Predicted curve
# ----------------------------------------------------------------------------
HINGE_TERMS = ("a_s", "s_hot", "b_hot", "s_cold", "b_cold", "fp", "fc")


@dataclass
class Hinge:
    """The typical part's curvature hinges, PTAT copy and smooth currents
    on a grid over -40..125 C."""
    temps: np.ndarray    # C, strictly increasing, exactly -40..125 with 27 C
    a_s: np.ndarray      # sink's PTAT copy over R_P's branch
    s_hot: np.ndarray    # hot hinge gain
    b_hot: np.ndarray    # hot knee, I_P/I_C
    s_cold: np.ndarray   # cold hinge gain
    b_cold: np.ndarray   # cold knee, I_P/I_C
    fp: np.ndarray       # I_P(T)/I_P(27), with the level path's own TC
    fc: np.ndarray       # I_C(T)/I_C(27), likewise
    rows: list = field(init=False, repr=False)   # grid rows of TEMPS

    def __post_init__(self):
        names = ("temps",) + HINGE_TERMS
        try:
            for name in names:
                setattr(self, name, np.array(getattr(self, name), dtype=float))
        except (TypeError, ValueError):
            raise TrimError("hinge table is not numeric") from None
        t = self.temps
        for name in names:
            x = getattr(self, name)
            if x.ndim != 1 or x.shape != t.shape:
                raise TrimError(f"hinge {name} has shape {x.shape}, temperatures {t.shape}")
            bad = np.flatnonzero(~np.isfinite(x))
            if bad.size:
                raise TrimError(f"hinge {name} is {float(x[bad[0]])!r} in row {bad[0] + 1}: must be finite")
        if len(t) < 3 or np.any(np.diff(t) <= 0):
            raise TrimError("hinge temperatures must be 3 or more, strictly increasing")
        self.rows = [np.flatnonzero(np.abs(t - x) <= SHAPE_TOL) for x in TEMPS]
        if abs(t[0] - T_LO) > SHAPE_TOL or abs(t[-1] - T_HI) > SHAPE_TOL or not all(r.size for r in self.rows):
            raise TrimError(f"hinge temperatures span {t[0]:g}..{t[-1]:g} C: must be exactly "
                            f"{T_LO:g}..{T_HI:g} C with a row at 27 C")
        self.rows = [int(r[0]) for r in self.rows]
        checks = (("a_s", self.a_s > 0), ("s_hot", self.s_hot >= 0),
                  ("s_cold", (self.s_cold >= 0) & (self.s_cold < self.a_s)),
                  ("b_cold", (self.b_cold > 0) & (self.b_cold < self.b_hot)),
                  ("fp", self.fp > 0), ("fc", self.fc > 0))
        for name, good in checks:
            if not good.all():
                k = int(np.argmin(good))
                raise TrimError(f"hinge {name} is {getattr(self, name)[k]:.4g} at {t[k]:g} C: need "
                                "a_s, fp, fc > 0, 0 <= s_cold < a_s, s_hot >= 0, 0 < b_cold < b_hot")

    def kink(self, p, c):
        """I_K of PTAT and CTAT currents p, c on the grid."""
        return self.s_hot * np.maximum(0.0, p - self.b_hot * c) + self.s_cold * np.maximum(0.0, self.b_cold * c - p)

    def ptat(self, a, c):
        """P at TEMPS from A = a_s P + I_K(P, C) there, C the CTAT current
        in the same scale: the sum rises with P in each region."""
        r = self.rows
        a_s, s_hot, b_hot, s_cold, b_cold = (getattr(self, x)[r] for x in HINGE_TERMS[:5])
        p = a / a_s
        p = np.where(p > b_hot * c, (a + s_hot * b_hot * c) / (a_s + s_hot), p)
        return np.where(p < b_cold * c, (a - s_cold * b_cold * c) / (a_s - s_cold), p)

    def curves(self, a, b):
        """A(T) and B(T) on the grid from their values at TEMPS. The part's
        PTAT and CTAT currents are the typical fp and fc times quadratics
        through the three points, and the hinges are added back with knees
        where their own ratio passes b_hot and b_cold."""
        c = 32 * np.asarray(b, float)
        p = self.ptat(np.asarray(a, float), c)
        if not (np.all(p > 0) and np.all(c > 0)):
            raise TrimError("PTAT or CTAT current under the hinges is not > 0 at a trim temperature")
        pg, cg = (f * np.polyval(np.polyfit(TEMPS, x / f[self.rows], 2), self.temps)
                  for x, f in ((p, self.fp), (c, self.fc)))
        return self.a_s * pg + self.kink(pg, cg), cg / 32


def load_hinge(path=HINGE_TABLE):
    """Read `temp_c,a_s,s_hot,b_hot,s_cold,b_cold,fp,fc` CSV (# comments
    allowed) into a checked Hinge."""
    try:
        return Hinge(*np.array(_float_rows(path, ["temp_c", *HINGE_TERMS])).T)
    except TrimError as e:
        raise TrimError(f"{path}: {e}") from None


def _float_rows(path, header, finite=False):
    """The rows of a CSV table (_csv_rows) as floats; a field that is no
    number, or with finite one that is not finite, or no row fails."""
    rows = []
    for n, fields, s in _csv_rows(path, header):
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise TrimError(f"{path}:{n}: not numeric: {s!r}") from None
        if finite and not all(map(math.isfinite, values)):
            raise TrimError(f"{path}:{n}: not finite: {s!r}")
        rows.append(values)
    if not rows:
        raise TrimError(f"{path}: no data")
    return rows


class _Smooth:
    """I(T, c) = A(T) + c B(T), A and B quadratics: pp exact from the
    ends and vertex."""

    def __init__(self, a, b):
        self.a, self.b = (np.polyfit(TEMPS, x, 2) for x in (a, b))

    def pp(self, c):
        lo, hi = _extremes(self.a + c * self.b)
        return hi - lo

    def mean(self, c):
        return _mean(self.a + c * self.b)

    def best(self, bracket):
        return float(minimize_scalar(self.pp, bracket=bracket, method="brent",
                                     options={"xtol": 1e-10}).x)


class _Hinged:
    """I(T, c) = A(T) + c B(T) on the hinge table's grid: pp is convex and
    piecewise linear in c, its minimum at a kink."""

    def __init__(self, a, b, hinge):
        self.a, self.b = hinge.curves(a, b)

    def pp(self, c):
        return float(np.ptp(self.a + c * self.b))

    def mean(self, c):
        return float(np.mean(self.a + c * self.b))

    def best(self, bracket):
        return _flattest(self.a, self.b)


def _predicted(a, b, hinge):
    return _Smooth(a, b) if hinge is None else _Hinged(a, b, hinge)


def _drift_of(curve, c):
    mean = curve.mean(c)
    if mean <= 0:
        raise TrimError(f"mean output at code {c:.2f} is {mean:.3g} A: must be > 0")
    return curve.pp(c) / mean * 100


@dataclass
class SlopeFit:
    c_real: float        # unbounded optimum of the drift over c
    c_star: int          # code to program
    drift_pp_pct: float  # predicted p-p drift at c_star, % of mean
    a_coef: np.ndarray   # A(T) = polyval(a_coef, T), highest power first, A
    b_coef: np.ndarray   # B(T), A per code
    temps: tuple         # trim temperatures, C
    hinge: object = None # Hinge of the prediction, None for a smooth part


def _positive(value, what):
    """value as a float, finite and > 0, else TrimError naming what."""
    try:
        i = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what} is not a number") from None
    if not math.isfinite(i) or i <= 0:
        raise TrimError(f"{what} is {i!r}: must be finite and > 0")
    return i


def _current(data, code, temp):
    what = f"current at code {code}, {temp:g} C"
    try:
        value = data[code][temp]
    except KeyError:
        if code not in data:
            raise TrimError(f"no data for code {code}") from None
        raise TrimError(f"no data at {temp:g} C for code {code}") from None
    except TypeError:
        raise TrimError(f"{what} is not a number") from None
    return _positive(value, what)


def solve_slope(data, c1=16, c2=48, max_drift_pct=REFUSE_PCT, flat_b_rel=0.01, hinge=None):
    """Slope step: data = {code: {temp_C: current_A}} at level L0.

    flat_b_rel is the noise floor on B's slope: |B(125) - B(-40)| must be at
    least flat_b_rel times the mean of B over -40..125 C, else c only scales
    the output and its optimum is set by measurement noise. hinge (a Hinge)
    gives the predicted curve its curvature hinges; None predicts a part
    without them by the quadratics alone.
    """
    c1, c2 = sorted((c1, c2))
    if c1 == c2:
        raise TrimError(f"the two slope codes are equal ({c1}): need two distinct codes")
    if not (0 <= c1 and c2 <= CODE_MAX):
        raise TrimError(f"slope codes {c1}, {c2} outside 0..{CODE_MAX}")
    i1 = np.array([_current(data, c1, t) for t in TEMPS])
    i2 = np.array([_current(data, c2, t) for t in TEMPS])
    b = (i2 - i1) / (c2 - c1)
    a = i1 - c1 * b
    a_coef, b_coef = np.polyfit(TEMPS, a, 2), np.polyfit(TEMPS, b, 2)

    b_min, _ = _extremes(b_coef)
    if b_min <= 0:
        raise TrimError(f"B(T) = dI/dc falls to {b_min:.3g} A/code on -40..125 C: must be > 0")
    db, b_mean = np.polyval(b_coef, T_HI) - np.polyval(b_coef, T_LO), _mean(b_coef)
    if abs(db) < flat_b_rel * b_mean:
        raise TrimError(f"B(T) is flat: |B(125) - B(-40)| = {abs(db):.3g} A/code is under "
                        f"{flat_b_rel:g} of its mean {b_mean:.3g}; the slope code has no lever")

    curve = _predicted(a, b, hinge)
    c_real = curve.best((c1, c2))
    c_star = _clamp(c_real)
    drift = _drift_of(curve, c_star)
    fit = SlopeFit(c_real, c_star, drift, a_coef, b_coef, TEMPS, hinge)
    if not -0.5 <= c_real <= CODE_MAX + 0.5:
        raise Refused(f"optimal slope code {c_real:.2f} outside -0.5..{CODE_MAX + 0.5}", fit)
    if drift > max_drift_pct:
        raise Refused(f"predicted drift {drift:.3f} % p-p at code {c_star} exceeds "
                      f"{max_drift_pct:g} %: part refused", fit)
    return fit


def _drift_pct(coef):
    lo, hi = _extremes(coef)
    mean = _mean(coef)
    if mean <= 0:
        raise TrimError(f"mean output {mean:.3g} A: must be > 0")
    return (hi - lo) / mean * 100


def _curve(points, code):
    """Quadratic in T through the currents measured at one code."""
    return np.polyfit(TEMPS, [_current(points, code, t) for t in TEMPS], 2)


def _at_code(points, code, b_coef, hinge):
    """The predicted curve I(T, code + d) = M(T) + d B(T) from the three
    points measured at code and the chord's B."""
    m = np.array([_current(points, code, t) for t in TEMPS])
    b = np.polyval(np.asarray(b_coef, dtype=float), TEMPS)
    return _predicted(m - code * b, b, hinge)


def refine_slope(b_coef, points, c_at, hinge=None):
    """Refinement step: points = {code: {temp_C: current_A}} holds the three
    temperatures measured at code c_at itself. With M(T) the curve through
    them and B(T) the slope of the chord, the best code near c_at is
        c_at + round(argmin_d pp(M + d B)),
    so the chord's INL only enters through the step d, never through the
    interpolation to c_at. Returns (code, real code)."""
    c_real = _at_code(points, c_at, b_coef, hinge).best((c_at - 1.0, c_at + 1.0))
    if not -0.5 <= c_real <= CODE_MAX + 0.5:
        raise Refused(f"refined slope code {c_real:.2f} outside -0.5..{CODE_MAX + 0.5}",
                      (_clamp(c_real), c_real))
    return _clamp(c_real), c_real


def block_step(c_at, c_next, block=8):
    """The next slope code to measure after refine_slope proposed c_next.
    A step across a multiple of block swaps the unit groups of the top bits,
    whose mismatch reaches 1.5 LSB at the 47/48 carry (slope-array bench,
    20 samples, schematic): such a step goes only to the first code of the
    next block, and the search goes on from a measurement there."""
    if c_next // block == c_at // block:
        return c_next
    return (c_at // block + 1) * block if c_next > c_at else (c_at // block) * block - 1


def refine_search(b_coef, c_start, points_at, runs=4, hinge=None):
    """The refinement of the slope code: measures c_start, steps by
    refine_slope and block_step, and stops at a code measured before or
    after `runs` measurements. points_at(code) gives {temp_C: current_A} at
    that code. Returns ({code: points}, the last real code); where that
    lies outside 0..63, raises Refused with them, the search having gone
    on at the nearest code."""
    measured, c_at, c_real, refusal = {}, c_start, float(c_start), None
    for _ in range(runs):
        if c_at in measured:
            break
        measured[c_at] = points_at(c_at)
        try:
            c_next, c_real = refine_slope(b_coef, measured, c_at, hinge)
            refusal = None
        except Refused as e:
            refusal = e
            c_next, c_real = e.result
        c_at = block_step(c_at, c_next)
    if refusal is not None:
        raise Refused(str(refusal), (measured, c_real))
    return measured, c_real


def best_measured(points, max_drift_pct=REFUSE_PCT, b_coef=None, hinge=None):
    """The measured code of least drift, each from its own three points
    (and with a Hinge, the chord's B placing the knees): returns (code,
    predicted drift % p-p). A part whose best code drifts more than
    max_drift_pct is refused."""
    if not points:
        raise TrimError("no measured slope code")
    if hinge is None:
        drifts = {c: _drift_pct(_curve(points, c)) for c in sorted(points)}
    elif b_coef is None:
        raise TrimError("the hinged prediction needs the chord's B")
    else:
        drifts = {c: _drift_of(_at_code(points, c, b_coef, hinge), c) for c in sorted(points)}
    code = min(drifts, key=drifts.get)
    if drifts[code] > max_drift_pct:
        raise Refused(f"predicted drift {drifts[code]:.3f} % p-p at code {code} exceeds "
                      f"{max_drift_pct:g} %: part refused", (code, drifts[code]))
    return code, drifts[code]


def check_common_points(points, tol_rel=2e-4, unit="C"):
    """points = [(label, temp_C, current_A)]: every two measurements of the
    same circuit at one temperature must agree within tol_rel, else one of
    them sits on a false state and the part is refused. The line bench
    passes supplies in place of temperatures, with unit "V"."""
    groups = {}
    for label, temp, cur in points:
        cur = float(cur)
        if not math.isfinite(cur) or cur <= 0:
            raise TrimError(f"{label} at {temp:g} {unit}: current {cur!r} must be finite and > 0")
        groups.setdefault(float(temp), []).append((label, cur))
    for temp, row in groups.items():
        lo, hi = min(row, key=lambda x: x[1]), max(row, key=lambda x: x[1])
        if hi[1] / lo[1] - 1 > tol_rel:
            raise TrimError(f"measurements disagree at {temp:g} {unit}: {lo[0]} {lo[1] * 1e6:.4f} uA "
                            f"against {hi[0]} {hi[1] * 1e6:.4f} uA (limit {tol_rel:.2%}): "
                            "one of them is a false state")
    return len(groups)


def _csv_rows(path, header):
    """(line number, fields, text) of each data line of a CSV whose first
    line is header (# comments and blank lines skipped)."""
    seen = False
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            fields = [x.strip() for x in s.split(",")]
            if not seen:
                if fields != header:
                    raise TrimError(f"{path}:{n}: header {s!r}, expected {','.join(header)!r}")
                seen = True
                continue
            if len(fields) != len(header):
                raise TrimError(f"{path}:{n}: {len(fields)} columns, expected {len(header)}: {s!r}")
            yield n, fields, s


def load_points(path):
    """Read `sweep,temp_c,current_a` CSV (# comments allowed) into a list of
    (sweep, temp, current) for check_common_points."""
    out = []
    for n, fields, s in _csv_rows(path, ["sweep", "temp_c", "current_a"]):
        try:
            temp, cur = float(fields[1]), float(fields[2])
        except ValueError:
            raise TrimError(f"{path}:{n}: not numeric: {s!r}") from None
        out.append((fields[0], temp, cur))
    if not out:
        raise TrimError(f"{path}: no data")
    return out


def pick_level(i27, l0=32, target=10e-6):
    """Level step: L* = round(128 g(L0) target / I27 - 96), which must lie in 0..63."""
    i27 = float(i27)
    if not math.isfinite(i27) or i27 <= 0:
        raise TrimError(f"I(27 C) is {i27!r}: must be finite and > 0")
    if not 0 <= l0 <= CODE_MAX:
        raise TrimError(f"level code L0 = {l0} outside 0..{CODE_MAX}")
    x = 128 * g(l0) * target / i27 - 96
    if not -0.5 <= x < CODE_MAX + 0.5:
        raise Refused(f"level code {x:.2f} for I(27 C) = {i27:.4g} A is outside 0..{CODE_MAX}", _clamp(x))
    return _round(x)


def level_neighbour(level, i27, target=10e-6):
    """The level code next to level toward the target: level + 1 where
    i27 is under it, else level - 1; None outside 0..63."""
    nxt = level + 1 if i27 < target else level - 1
    return nxt if 0 <= nxt <= CODE_MAX else None


def _value(table, key, what, missing=None):
    """table[key] as a finite current > 0, else TrimError naming what."""
    try:
        value = table[key]
    except KeyError:
        raise TrimError(missing or f"no {what}") from None
    except TypeError:
        raise TrimError(f"{what} is not a number") from None
    return _positive(value, what)


def _level_current(currents, level):
    return _value(currents, level, f"27 C current at level code {level}")


def refine_level(currents, l_solved, target=10e-6):
    """Level refinement: currents = {level: A at 27 C} holds the solved
    level code and its neighbour toward the target (level_neighbour of the
    current measured at the solved code), or the solved code alone where
    that neighbour is outside 0..63. Returns the code whose current is
    nearest the target, the solved one on a tie."""
    for level in currents:
        if not (isinstance(level, (int, np.integer)) and 0 <= level <= CODE_MAX):
            raise TrimError(f"level code {level!r} is not an integer in 0..{CODE_MAX}")
    i_solved = _level_current(currents, l_solved)
    want = level_neighbour(l_solved, i_solved, target)
    others = sorted(set(currents) - {l_solved})
    if len(others) > 1 or any(abs(x - l_solved) != 1 for x in others):
        raise TrimError(f"level codes {sorted(currents)} are not the solved code {l_solved} and a neighbour")
    if others and others != [want]:
        raise TrimError(f"level code {others[0]} is on the wrong side: {i_solved * 1e6:.4f} uA at "
                        f"{l_solved} calls for {want}")
    if want is None:
        return int(l_solved)
    i_next = _level_current(currents, want)
    return int(want) if abs(i_next - target) < abs(i_solved - target) else int(l_solved)


def measure_levels(c, l_solved, i_guess, levels_at, target=10e-6):
    """{level: A at 27 C} at slope code c: the solved level code and the
    neighbour toward the target that i_guess, its predicted current, calls
    for, measured together by levels_at(c, levels); where the current
    measured at the solved code calls for the other neighbour, that one is
    measured after."""
    guess = level_neighbour(l_solved, i_guess, target)
    levels = dict(levels_at(c, [l_solved] + ([guess] if guess is not None else [])))
    want = level_neighbour(l_solved, _level_current(levels, l_solved), target)
    if want is not None and want not in levels:
        levels.update(levels_at(c, [want]))
    return levels


def level_step(c, i27, levels_at, l0, target, refused):
    """The level step at slope code c from its 27 C current i27 at l0:
    (solved level, {level: A} measured, level to program). A solved level
    outside 0..63 is carried at the nearest code, its reason appended to
    refused."""
    try:
        l_solved = pick_level(i27, l0, target)
    except Refused as e:
        refused.append(str(e))
        l_solved = e.result
    levels = measure_levels(c, l_solved, i27 * g(l_solved) / g(l0), levels_at, target)
    want = level_neighbour(l_solved, _level_current(levels, l_solved), target)
    pair = {x: levels[x] for x in (l_solved, want) if x in levels}
    return l_solved, levels, refine_level(pair, l_solved, target)


@dataclass
class Trim:
    fit: SlopeFit          # the chord's solution
    measured: dict         # {slope code: {temp_C: A}} at L0
    c_real: float          # last real code of the refinement
    c_star: int            # slope code to program
    drift_pp_pct: float    # predicted, from c_star's own three points
    l_solved: int          # level code from c_star's 27 C current
    levels: dict           # {level code: A at 27 C} measured at c_star
    l_star: int            # level code to program
    refused: tuple         # reasons; empty for a trimmed part


def run_procedure(chord, points_at, levels_at, c1=16, c2=48, l0=32, target=10e-6,
                  runs=4, max_drift_pct=REFUSE_PCT, hinge=None):
    """The whole procedure on one part. chord = {c1: points, c2: points}
    at level l0; points_at(c) gives {temp_C: A} at (c, l0); levels_at(c,
    levels) gives {level: A at 27 C} at slope code c; hinge as in
    solve_slope (the product passes load_hinge()). A refused part is
    carried on at its nearest codes with the reasons in Trim.refused, so
    that it can be measured; bad data still raise TrimError."""
    refused = []
    try:
        fit = solve_slope(chord, c1, c2, max_drift_pct, hinge=hinge)
    except Refused as e:
        # The chord only guides: the refinement measures the code and
        # judges the part, so a chord beyond 63 starts it at 63.
        fit = e.result
    try:
        measured, c_real = refine_search(fit.b_coef, fit.c_star, points_at, runs, hinge)
    except Refused as e:
        refused.append(str(e))
        measured, c_real = e.result
    try:
        c_star, drift = best_measured(measured, max_drift_pct, fit.b_coef, hinge)
    except Refused as e:
        refused.append(str(e))
        c_star, drift = e.result

    # level
    i27 = _current(measured, c_star, 27.0)
    l_solved, levels, l_star = level_step(c_star, i27, levels_at, l0, target, refused)
    return Trim(fit, measured, c_real, c_star, drift, l_solved, levels, l_star, tuple(refused))


def load_levels(path):
    """Read `level,current_a` CSV (# comments allowed) into {level: current}."""
    data = {}
    for n, fields, s in _csv_rows(path, ["level", "current_a"]):
        try:
            level, cur = float(fields[0]), float(fields[1])
        except ValueError:
            raise TrimError(f"{path}:{n}: not numeric: {s!r}") from None
        if not level.is_integer():
            raise TrimError(f"{path}:{n}: level {fields[0]!r} is not an integer")
        if int(level) in data:
            raise TrimError(f"{path}:{n}: second current for level {int(level)}")
        data[int(level)] = cur
    if not data:
        raise TrimError(f"{path}: no data")
    return data


def load_curves(path):
    """Read `code,temp_c,current_a` CSV (# comments allowed) into {code: {temp: current}}."""
    data = {}
    for n, fields, s in _csv_rows(path, ["code", "temp_c", "current_a"]):
        try:
            code, temp, cur = (float(x) for x in fields)
        except ValueError:
            raise TrimError(f"{path}:{n}: not numeric: {s!r}") from None
        if not code.is_integer():
            raise TrimError(f"{path}:{n}: code {fields[0]!r} is not an integer")
        row = data.setdefault(int(code), {})
        if temp in row:
            raise TrimError(f"{path}:{n}: second point for code {int(code)} at {temp:g} C")
        row[temp] = cur
    if not data:
        raise TrimError(f"{path}: no data")
    return data


# ----------------------------------------------------------------------------
# One-temperature mode
# ----------------------------------------------------------------------------
@dataclass
class Shape:
    temps: np.ndarray    # grid over -40..125 C, strictly increasing, C
    fa: np.ndarray       # A(T)/A(27)
    fb: np.ndarray       # B(T)/B(27)

    def __post_init__(self):
        try:
            self.temps, self.fa, self.fb = (np.array(x, dtype=float) for x in (self.temps, self.fa, self.fb))
        except (TypeError, ValueError):
            raise TrimError("shape table is not numeric") from None
        self.check()

    def check(self):
        """TrimError unless the table is a shape: finite, 3 rows or more,
        strictly increasing from exactly -40 to 125 C with a row at 27 C,
        fa and fb > 0 and 1 at 27 C."""
        t, fa, fb = self.temps, self.fa, self.fb
        if not (t.ndim == 1 and t.shape == fa.shape == fb.shape):
            raise TrimError(f"shape columns of sizes {t.shape}, {fa.shape}, {fb.shape}: "
                            "need one value a row in each")
        if len(t) < 3:
            raise TrimError(f"shape table has {len(t)} rows: need 3 or more")
        for name, x in (("temp_c", t), ("fa", fa), ("fb", fb)):
            bad = np.flatnonzero(~np.isfinite(x))
            if bad.size:
                raise TrimError(f"shape {name} is {float(x[bad[0]])!r} in row {bad[0] + 1}: must be finite")
        step = np.flatnonzero(np.diff(t) <= 0)
        if step.size:
            raise TrimError(f"shape temperatures not strictly increasing: {t[step[0] + 1]:g} C "
                            f"after {t[step[0]]:g} C")
        if abs(t[0] - T_LO) > SHAPE_TOL or abs(t[-1] - T_HI) > SHAPE_TOL:
            raise TrimError(f"shape temperatures span {t[0]:g}..{t[-1]:g} C: must be exactly "
                            f"{T_LO:g}..{T_HI:g} C")
        row = np.flatnonzero(np.abs(t - 27.0) <= SHAPE_TOL)
        if not row.size:
            raise TrimError("shape table has no row at 27 C")
        for name, x in (("fa", fa), ("fb", fb)):
            low = int(np.argmin(x))
            if x[low] <= 0:
                raise TrimError(f"shape {name} is {x[low]:g} at {t[low]:g} C: must be > 0")
            if abs(x[row[0]] - 1) > SHAPE_TOL:
                raise TrimError(f"shape {name} at 27 C is {float(x[row[0]])!r}: must be 1")


def load_shape(path):
    """Read `temp_c,fa,fb` CSV (# comments allowed) into a checked Shape."""
    rows = _float_rows(path, ["temp_c", "fa", "fb"], finite=True)
    try:
        return Shape(*np.array(rows).T)
    except TrimError as e:
        raise TrimError(f"{path}: {e}") from None


@dataclass
class ShapeFamily:
    """Shapes indexed by the 27 C ratio r = I_C/I_P = 32 B(27)/A(27), each
    node vouched for or not by the model draws near it."""
    ratios: np.ndarray   # nodes, strictly increasing
    shapes: list         # a Shape a node, on one grid
    vouched: np.ndarray  # bool a node

    def __post_init__(self):
        self.ratios = np.asarray(self.ratios, dtype=float)
        self.vouched = np.asarray(self.vouched, dtype=bool)
        n = len(self.ratios)
        if n < 2 or len(self.shapes) != n or self.vouched.shape != (n,):
            raise TrimError(f"shape family of {n} ratios, {len(self.shapes)} shapes and "
                            f"{self.vouched.size} vouched flags: need two nodes or more, one of each a node")
        if not np.all(np.isfinite(self.ratios)) or np.any(np.diff(self.ratios) <= 0):
            raise TrimError(f"shape ratios {self.ratios.tolist()} are not finite and strictly increasing")
        for x in self.shapes:
            x.check()
            if x.temps.shape != self.shapes[0].temps.shape or np.any(x.temps != self.shapes[0].temps):
                raise TrimError("the family's shapes are on different grids")

    def at(self, ratio):
        """(Shape at ratio, linear between the nodes, the end node beyond
        them; the reason a part of this ratio is not vouched for, or None)."""
        r = self.ratios
        if not math.isfinite(ratio):
            raise TrimError(f"27 C ratio I_C/I_P is {ratio!r}")
        k = int(np.clip(np.searchsorted(r, ratio) - 1, 0, len(r) - 2))
        w = float(np.clip((ratio - r[k]) / (r[k + 1] - r[k]), 0.0, 1.0))
        lo, hi = self.shapes[k], self.shapes[k + 1]
        shape = Shape(lo.temps, (1 - w) * lo.fa + w * hi.fa, (1 - w) * lo.fb + w * hi.fb)
        if not r[0] <= ratio <= r[-1]:
            return shape, (f"27 C ratio I_C/I_P {ratio:.4f} outside the shapes' "
                           f"{r[0]:.4f}..{r[-1]:.4f}: part refused")
        if not (self.vouched[k] and self.vouched[k + 1]):
            return shape, (f"27 C ratio I_C/I_P {ratio:.4f} lies where the model draws are not all "
                           "predicted within 10 %: part refused")
        return shape, None


def load_family(path, envelope):
    """Read `ratio,temp_c,fa,fb` CSV (the shape at each ratio) and the
    envelope `ratio,draws,within,vouched` CSV into a ShapeFamily."""
    rows = {}
    for values in _float_rows(path, ["ratio", "temp_c", "fa", "fb"], finite=True):
        rows.setdefault(values[0], []).append(values[1:])
    vouched = {}
    for n, fields, s in _csv_rows(envelope, ["ratio", "draws", "within", "vouched"]):
        try:
            ratio, draws, within, flag = float(fields[0]), int(fields[1]), int(fields[2]), int(fields[3])
        except ValueError:
            raise TrimError(f"{envelope}:{n}: not numeric: {s!r}") from None
        if ratio not in rows:
            raise TrimError(f"{envelope}:{n}: ratio {fields[0]} has no shape in {path}")
        if not (0 <= within <= draws and flag in (0, 1)) or (flag and within < draws):
            raise TrimError(f"{envelope}:{n}: counts {draws}, {within}, vouched {flag} do not agree")
        vouched[ratio] = bool(flag)
    missing = sorted(set(rows) - set(vouched))
    if missing:
        raise TrimError(f"{envelope}: no row for ratio {missing[0]:g}")
    ratios = sorted(rows)
    try:
        shapes = [Shape(*np.array(rows[r]).T) for r in ratios]
        return ShapeFamily(ratios, shapes, [vouched[r] for r in ratios])
    except TrimError as e:
        raise TrimError(f"{path}: {e}") from None


def load_curves_27(path):
    """Read `code,temp_c,current_a` CSV of 27 C rows alone into {code: current}."""
    curves = load_curves(path)
    for code, row in curves.items():
        other = sorted(set(row) - {27.0})
        if other:
            raise TrimError(f"{path}: code {code} at {other[0]:g} C: the one-temperature "
                            "mode takes 27 C alone")
    return {code: row[27.0] for code, row in curves.items()}


@dataclass
class OneTempFit:
    c_real: float        # exact optimum of the predicted drift over c
    c_star: int          # code to program
    drift_pp_pct: float  # predicted p-p drift at c_star, % of mean over the grid
    a27: float           # A(27 C), A
    b27: float           # B(27 C), A per code
    shape: Shape         # fa, fb of the error model
    ratio: float = math.nan   # 32 B(27)/A(27), I_C/I_P


def _kinks(a, b):
    """c at the kinks of max_i (a_i + c b_i), from the upper hull of the lines."""
    def cross(i, j):
        return (a[i] - a[j]) / (b[j] - b[i])

    hull = []
    for i in np.lexsort((a, b)):
        if hull and b[hull[-1]] == b[i]:
            hull.pop()
        while len(hull) > 1 and cross(hull[-2], i) <= cross(hull[-2], hull[-1]):
            hull.pop()
        hull.append(i)
    return [cross(i, j) for i, j in zip(hull, hull[1:])]


def _flattest(a, b):
    """argmin over c of max_i - min_i (a_i + c b_i). The minimum of this
    convex, piecewise linear function lies at a kink of either envelope;
    on a flat bottom the middle is taken, so that rounding stays on it."""
    cands = np.array(_kinks(a, b) + _kinks(-a, -b))
    if not cands.size:
        raise TrimError("all temperatures have one B: the slope code has no lever")
    pp = np.ptp(a[None, :] + cands[:, None] * b[None, :], axis=1)
    best = int(np.argmin(pp))
    tol = 1e-12 * np.abs(a + cands[best] * b).max()
    flat = cands[pp <= pp[best] + tol]
    return float(flat.min() + flat.max()) / 2


def _one_temp_drift(fit, c):
    """Predicted p-p drift at real code c, % of the mean over the grid."""
    i = fit.a27 * fit.shape.fa + c * fit.b27 * fit.shape.fb
    mean = float(i.mean())
    if mean <= 0:
        raise TrimError(f"mean output at code {c:.2f} is {mean:.3g} A: must be > 0")
    return float(np.ptp(i)) / mean * 100


def _current27(data, code):
    return _value(data, code, f"27 C current at code {code}", f"no 27 C data for code {code}")


def solve_slope_one_temp(data27, shape, c1=16, c2=48, max_drift_pct=2.0, flat_b_rel=0.01):
    """Slope step from 27 C alone: data27 = {code: current_A at 27 C} at
    level L0, shape the error model's Shape, or a ShapeFamily from which
    the shape at the part's ratio is taken (a part outside the vouched
    nodes is refused). fb must vary over the grid by at least flat_b_rel of
    its mean, else c only scales the output."""
    family = shape if isinstance(shape, ShapeFamily) else None
    if family is None:
        shape.check()
    c1, c2 = sorted((c1, c2))
    if c1 == c2:
        raise TrimError(f"the two slope codes are equal ({c1}): need two distinct codes")
    if not (0 <= c1 and c2 <= CODE_MAX):
        raise TrimError(f"slope codes {c1}, {c2} outside 0..{CODE_MAX}")
    i1, i2 = _current27(data27, c1), _current27(data27, c2)
    b27 = (i2 - i1) / (c2 - c1)
    a27 = i1 - c1 * b27
    if b27 <= 0:
        raise TrimError(f"B(27 C) = dI/dc is {b27:.3g} A/code: must be > 0")
    if a27 <= 0:
        raise TrimError(f"A(27 C) = I27 at code 0 is {a27:.3g} A: must be > 0")
    ratio, outside = 32 * b27 / a27, None
    if family is not None:
        shape, outside = family.at(ratio)
    if np.ptp(shape.fb) < flat_b_rel * shape.fb.mean():
        raise TrimError(f"fb(T) is flat: it varies {np.ptp(shape.fb):.3g} over the grid, under "
                        f"{flat_b_rel:g} of its mean; the slope code has no lever")

    c_real = _flattest(a27 * shape.fa, b27 * shape.fb)
    c_star = _clamp(c_real)
    fit = OneTempFit(c_real, c_star, 0.0, a27, b27, shape, ratio)
    fit.drift_pp_pct = _one_temp_drift(fit, c_star)
    if not -0.5 <= c_real <= CODE_MAX + 0.5:
        raise Refused(f"optimal slope code {c_real:.2f} outside -0.5..{CODE_MAX + 0.5}", fit)
    if outside:
        raise Refused(outside, fit)
    if fit.drift_pp_pct > max_drift_pct:
        raise Refused(f"predicted drift {fit.drift_pp_pct:.3f} % p-p at code {c_star} exceeds "
                      f"{max_drift_pct:g} %: part refused", fit)
    return fit


def _weight(fit, i27):
    return (i27 - fit.a27) / fit.b27


def refine_one_temp(fit, i27_at, steps=2):
    """The slope code from 27 C measurements at L0, i27_at(code) giving the
    current. c_star is measured, and while the last code's effective code
    c_eff = (I27 - A27)/B27 lies more than half a code from c_real, up to
    `steps` further codes toward c_real inside 0..63. The code's INL is
    what moves c_eff off the code, and it enters the drift as a code error
    would. Returns (the measured code of c_eff nearest c_real, the first
    measured on a tie, {code: I27})."""
    if not (isinstance(steps, (int, np.integer)) and steps >= 0):
        raise TrimError(f"steps {steps!r} is not an integer >= 0")
    measured, code = {}, fit.c_star
    for _ in range(steps + 1):
        measured[code] = _positive(i27_at(code), f"27 C current at slope code {code}")
        weight = _weight(fit, measured[code])
        if abs(weight - fit.c_real) <= 0.5:
            break
        code += 1 if weight < fit.c_real else -1
        if code in measured or not 0 <= code <= CODE_MAX:
            break
    best = min(measured, key=lambda c: abs(_weight(fit, measured[c]) - fit.c_real))
    return best, measured


@dataclass
class OneTempTrim:
    fit: OneTempFit        # the 27 C chord's solution
    measured: dict         # {slope code: A at 27 C} at L0
    c_star: int            # slope code to program
    drift_pp_pct: float    # predicted at c_star's effective code
    l_solved: int          # level code from c_star's 27 C current
    levels: dict           # {level code: A at 27 C} measured at c_star
    l_star: int            # level code to program
    refused: tuple         # reasons; empty for a trimmed part


def run_one_temp(chord27, i27_at, levels_at, shape, c1=16, c2=48, l0=32, target=10e-6,
                 steps=2, max_drift_pct=2.0):
    """The one-temperature procedure on one part. chord27 = {c1: A, c2: A}
    at 27 C and level l0; i27_at(c) gives A at (c, l0, 27 C); levels_at(c,
    levels) gives {level: A at 27 C} at slope code c. A refused part is
    carried on at its nearest codes with the reasons in refused; bad data
    still raise TrimError."""
    refused = []
    try:
        # The drift is judged at the code kept below, on its measured weight.
        fit = solve_slope_one_temp(chord27, shape, c1, c2, math.inf)
    except Refused as e:
        refused.append(str(e))
        fit = e.result
    c_star, measured = refine_one_temp(fit, i27_at, steps)
    drift = _one_temp_drift(fit, _weight(fit, measured[c_star]))
    if drift > max_drift_pct:
        refused.append(f"predicted drift {drift:.3f} % p-p at code {c_star} exceeds "
                       f"{max_drift_pct:g} %: part refused")

    # level
    i27 = measured[c_star]
    l_solved, levels, l_star = level_step(c_star, i27, levels_at, l0, target, refused)
    return OneTempTrim(fit, measured, c_star, drift, l_solved, levels, l_star, tuple(refused))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m cedaro.trim", description="Cedaro trim: slope code, then level code.")
    ap.add_argument("csv", help="code,temp_c,current_a at -40, 27, 125 C for codes c1, c2 at L0")
    ap.add_argument("--c1", type=int, default=16)
    ap.add_argument("--c2", type=int, default=48)
    ap.add_argument("--l0", type=int, default=32)
    ap.add_argument("--max-drift", type=float, default=REFUSE_PCT, help="refuse above this predicted p-p drift, %%")
    ap.add_argument("--i27", type=float, help="I(27 C) measured at (c*, L0), A: also solve the level")
    ap.add_argument("--levels", help="level,current_a at 27 C and c*, the solved level and its "
                                     "neighbour toward 10 uA: also keep the nearest (needs --i27)")
    ap.add_argument("--hinge", default=str(HINGE_TABLE), help="the hinge table of the predicted curve, "
                    "or none for a circuit without the correction (default %(default)s)")
    ap.add_argument("--one-temp", metavar="SHAPE_CSV", help="temp_c,fa,fb of the error model: solve "
                    "the slope from 27 C alone, the csv holding 27 C rows only")
    args = ap.parse_args(argv)
    try:
        if args.one_temp is None:
            hinge = None if args.hinge == "none" else load_hinge(args.hinge)
            fit = solve_slope(load_curves(args.csv), args.c1, args.c2, args.max_drift, hinge=hinge)
        else:
            fit = solve_slope_one_temp(load_curves_27(args.csv), load_shape(args.one_temp),
                                       args.c1, args.c2, args.max_drift)
        print(f"c_star = {fit.c_star}")
        print(f"c_real = {fit.c_real:.4f}")
        print(f"predicted_drift_pp_pct = {fit.drift_pp_pct:.4f}")
        if args.levels is not None and args.i27 is None:
            raise TrimError("--levels needs --i27, the current that solves the level")
        if args.i27 is not None:
            l_solved = pick_level(args.i27, args.l0)
            print(f"l_solved = {l_solved}")
            if args.levels is not None:
                print(f"l_star = {refine_level(load_levels(args.levels), l_solved)}")
    except (TrimError, OSError) as e:
        print(f"trim: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())


def _rol(nibble):
    return ((nibble << 1) | (nibble >> 3)) & 0xF


CHECK_SEED = 0b0111


def otp_word(c, l):
    """The 16-bit OTP word (doc/otp_read_path.md): s in bits 5:0, l in 11:6,
    check in 15:12 = W[3:0] ^ rol(W[7:4]) ^ rol(W[11:8]) ^ 0111, rol a
    rotation left by one. The rotations make a word read with its bytes
    swapped fail, and the seed a blank or all-ones array."""
    for name, v in (("slope", c), ("level", l)):
        if not (isinstance(v, (int, np.integer)) and 0 <= v <= CODE_MAX):
            raise TrimError(f"{name} code {v!r} is not an integer in 0..{CODE_MAX}")
    w = int(c) | (int(l) << 6)
    check = (w & 0xF) ^ _rol((w >> 4) & 0xF) ^ _rol((w >> 8) & 0xF) ^ CHECK_SEED
    return w | (check << 12)


def otp_bytes(c, l):
    """(byte 0, byte 1) = (W[7:0], W[15:8]) of the OTP word."""
    w = otp_word(c, l)
    return w & 0xFF, w >> 8
