# ----------------------------------------------------------------------------
# measure.py: measurements of the bench results
# ----------------------------------------------------------------------------
"""Measurements for the Cedaro benches' post scripts.

The benches write ngspice `wrdata` files: whitespace-separated columns, each
saved vector as a (scale, value) pair, and in AC a complex vector as
(scale, real, imag). Every bad input raises MeasureError with the reason.
"""
import numpy as np


class MeasureError(ValueError):
    """A measurement cannot be made from its input; the text says why."""


def _vec(name, x, dtype=float):
    x = np.asarray(x, dtype=dtype)
    if x.ndim != 1 or x.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array")
    if not np.isfinite(x).all():
        raise MeasureError(f"{name} contains NaN or inf")
    return x


def _pair(xn, x, yn, y, ydtype=float):
    x, y = _vec(xn, x), _vec(yn, y, ydtype)
    if x.size != y.size:
        raise MeasureError(f"{xn} and {yn} differ in length ({x.size} vs {y.size})")
    return x, y


def settle_time(t, y, t0, y_ref, tol_rel=0.01):
    """Settling time after t0, in seconds from t0.

    The band is |y - y_ref| <= tol_rel |y_ref|. The answer is the last exit
    from the band, t_exit - t0, with t_exit interpolated linearly between the
    last sample outside and the first inside; 0.0 if every sample from t0 on
    is inside. The last sample must be inside (else the signal never settles).
    """
    t, y = _pair("t", t, "y", y)
    if np.any(np.diff(t) < 0):
        raise MeasureError("t is not monotonic")
    if not np.isfinite(y_ref) or y_ref == 0:
        raise MeasureError(f"y_ref = {y_ref!r}: must be finite and non-zero")
    if not (np.isfinite(tol_rel) and tol_rel > 0):
        raise MeasureError(f"tol_rel = {tol_rel!r}: must be > 0")
    if not t[0] <= t0 <= t[-1]:
        raise MeasureError(f"t0 = {t0:g} outside the time range {t[0]:g}..{t[-1]:g}")
    band = tol_rel * abs(y_ref)
    err = y - y_ref
    out = np.abs(err) > band
    if out[-1]:
        raise MeasureError(f"y ends {err[-1]:.3g} from y_ref, outside the {tol_rel:g} band: never settles")
    idx = np.nonzero(out & (t >= t0))[0]
    if idx.size == 0:
        return 0.0
    i = idx[-1]                                   # last sample outside; i + 1 is inside
    edge = y_ref + np.copysign(band, err[i])      # the band edge it crosses
    frac = (edge - y[i]) / (y[i + 1] - y[i])
    return float(t[i] + frac * (t[i + 1] - t[i]) - t0)


def logic_settle_time(t, lines, supply, expected, t0):
    """Time from t0 after which every logic line stays on its expected side
    of half the supply, in seconds from t0.

    lines has one column a line (V), supply is the supply voltage at each
    sample and expected the level (0 or 1) of each column. Each line's last
    crossing into its level is interpolated linearly in its distance from
    half the supply; 0.0 if every line is at its level at every sample from
    t0 on. Every line must end at its level.
    """
    t, vs = _pair("t", t, "supply", supply)
    v = np.asarray(lines, dtype=float)
    if v.ndim != 2 or v.shape[0] != t.size or v.shape[1] == 0:
        raise MeasureError(f"lines of shape {v.shape}: expected ({t.size}, n > 0)")
    if not np.isfinite(v).all():
        raise MeasureError("lines contain NaN or inf")
    bits = np.asarray(expected)
    if bits.shape != (v.shape[1],) or not np.isin(bits, (0, 1)).all():
        raise MeasureError(f"expected must be {v.shape[1]} levels of 0 or 1, got {list(bits)}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("t is not monotonic")
    if not t[0] <= t0 <= t[-1]:
        raise MeasureError(f"t0 = {t0:g} outside the time range {t[0]:g}..{t[-1]:g}")
    d = (v - vs[:, None] / 2) * np.where(bits == 1, 1.0, -1.0)   # > 0 at its level
    wrong = d <= 0
    if wrong[-1].any():
        raise MeasureError(f"lines {[int(j) for j in np.nonzero(wrong[-1])[0]]} end off their expected levels")
    last = t0
    for j in range(v.shape[1]):
        idx = np.nonzero(wrong[:, j] & (t >= t0))[0]
        if idx.size:
            i = idx[-1]
            frac = d[i, j] / (d[i, j] - d[i + 1, j])
            last = max(last, t[i] + frac * (t[i + 1] - t[i]))
    return float(last - t0)


def first_high(t, v, supply, t0):
    """First time from t0 at which v rises above half the supply, in
    seconds from t0, interpolated linearly; 0.0 if v is high at t0."""
    t, v = _pair("t", t, "v", v)
    _, vs = _pair("t", t, "supply", supply)
    if np.any(np.diff(t) < 0):
        raise MeasureError("t is not monotonic")
    if not t[0] <= t0 <= t[-1]:
        raise MeasureError(f"t0 = {t0:g} outside the time range {t[0]:g}..{t[-1]:g}")
    d = v - vs / 2
    k = t >= t0
    high = np.nonzero(k & (d > 0))[0]
    if high.size == 0:
        raise MeasureError(f"never above half the supply from {t0:g} s")
    i = high[0]
    if i == np.argmax(k):
        return 0.0
    frac = d[i - 1] / (d[i - 1] - d[i])
    return float(t[i - 1] + frac * (t[i] - t[i - 1]) - t0)


def phase_margin(f, loop_gain_complex):
    """Phase margin (deg) and unity-gain frequency (Hz) of a loop.

    Input: the return ratio T(f) as complex numbers, T = -v_return/v_inject,
    which is positive real at low frequency for a negative-feedback loop
    (its phase starts near 0 and lags). At the first frequency where |T|
    falls through 1, with the phase unwrapped from the lowest frequency,
        PM = 180 + angle(T)   (deg),
    i.e. 180 less the phase lag. |T| and the phase are interpolated linearly
    in log f. If |T| crosses 1 several times, the first downward crossing is
    used. A phase beyond +-120 deg at the lowest frequency means T has the
    wrong sign (the loop gain -T was given) and raises.
    """
    f, T = _pair("f", f, "T", loop_gain_complex, complex)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("f must be positive and strictly increasing")
    ph = np.degrees(np.unwrap(np.angle(T)))
    if abs(ph[0]) > 120:
        raise MeasureError(f"T has phase {ph[0]:.0f} deg at {f[0]:g} Hz: give the return ratio, "
                           "positive real at DC for negative feedback")
    lm = np.log10(np.abs(T))
    down = np.nonzero((lm[:-1] >= 0) & (lm[1:] < 0))[0]
    if down.size == 0:
        raise MeasureError(f"|T| never falls through 1 (|T| spans {10 ** lm.min():.3g}..{10 ** lm.max():.3g})")
    i = down[0]
    lf = np.log10(f)
    w = lm[i] / (lm[i] - lm[i + 1])               # 0..1 from sample i to i + 1
    ugf = 10 ** (lf[i] + w * (lf[i + 1] - lf[i]))
    return float(180 + ph[i] + w * (ph[i + 1] - ph[i])), float(ugf)


def peak_to_peak_pct(y):
    """(max - min) / mean * 100."""
    y = _vec("y", y)
    m = y.mean()
    if not m > 0:
        raise MeasureError(f"mean {m:.3g} is not positive")
    return float((y.max() - y.min()) / m * 100)


def read_wrdata(path, ncols=None):
    """Read an ngspice wrdata file into a 2-D float array (rows x columns).

    Blank lines are skipped; any other line must be numbers, all lines the
    same count, and that count equal to ncols when given.
    """
    rows = []
    try:
        with open(path) as fh:
            for n, line in enumerate(fh, 1):
                if not line.strip():
                    continue
                try:
                    row = [float(x) for x in line.split()]
                except ValueError:
                    raise MeasureError(f"{path}:{n}: not numeric: {line.strip()!r}") from None
                if rows and len(row) != len(rows[0]):
                    raise MeasureError(f"{path}:{n}: {len(row)} columns, earlier lines {len(rows[0])}")
                rows.append(row)
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    if ncols is not None and len(rows[0]) != ncols:
        raise MeasureError(f"{path}: {len(rows[0])} columns, expected {ncols}")
    return np.array(rows)


def equilibrium_shift(i_op, i_tran, tol_rel=2e-4, kick_rel=0.01):
    """Relative move of a kicked transient from its operating point.

    i_tran is the output over a transient started at the operating point
    i_op, with a short current kick on the loops early in the run. The kick
    must show (some sample at least kick_rel away from i_op), and the last
    sample must be back within tol_rel of i_op; the point is then the
    circuit's equilibrium. Returns (i_tran[-1] - i_op) / i_op.
    """
    y = _vec("i_tran", i_tran)
    if not (np.isfinite(i_op) and i_op > 0):
        raise MeasureError(f"i_op = {i_op!r}: must be finite and > 0")
    rel = (y - i_op) / i_op
    if np.abs(rel).max() < kick_rel:
        raise MeasureError(f"the kick moved the output by only {np.abs(rel).max():.2%}: "
                           "the run did not perturb the loops")
    if abs(rel[-1]) > tol_rel:
        raise MeasureError(f"not an equilibrium: the output moved {rel[-1]:+.4%} from the "
                           f"operating point ({i_op * 1e6:.4f} -> {y[-1] * 1e6:.4f} uA)")
    return float(rel[-1])
