"""Bench 'trim': the trim procedure on the whole circuit at one corner (or one
mismatch sample), then a final temperature sweep of the transistors at the
chosen codes. Prints, as 'name = value':

  untrim_err27_pct, untrim_drift_pp_pct  at mid codes c = 32, L = 32
  c_real, c_star, pred_drift_pp_pct      the slope step (a prediction)
  l_star                                 the level step
  iout_m40_ua, iout27_ua, iout_125_ua    the final sweep at (c*, L*)
  err27_pct, drift_pp_pct                the final sweep: error from 10 uA at
                                         27 C and (max - min)/mean, -40..125 C

Every trimmed figure comes from the final sweep, never from the prediction.
Exits non-zero when a simulation or the procedure fails.
"""

import numpy as np

from cedaro import sim, trim
from cedaro.measure import peak_to_peak_pct

C1, C2, L0, C_MID = 16, 48, 32, 32
# Each sweep starts at 27 C, where the solver's starting guess holds, and goes
# out to each end by continuation in small steps (27..125 by 2 C, 27..-40 by
# 1 C): with 5-7 C steps Newton sometimes failed, and the fallback (gmin
# stepping) could land on an unstable equilibrium; small steps converge in a
# few iterations each and cost less in all.
UP = (27, 125, 2)
DOWN = (27, -40, -1)
N_POINTS = 50 + 68 - 1
TARGET = 10e-6


def sweep_lines(tag, at27=False):
    """At 27 C alone, or both halves of a temperature sweep, each with the output current and
    the two loops' input errors (a loop that lost its operating point shows
    there)."""
    out = []
    halves = (("op", (27, 27, 1)),) if at27 else (("up", UP), ("dn", DOWN))
    for half, (a, b, step) in halves:
        out += [f"dc temp {a} {b} {step}",
                f"wrdata {tag}_{half}.txt {sim.PROBES}"]
    return out


def read_sweep(tag, at27=False):
    """Temperatures and output currents (A, positive when sinking), -40..125 C
    (or 27 C alone)."""
    if at27:
        d = sim.table(f"{tag}_op.txt").reshape(-1, 6)
        n, lo, hi = 1, 27, 27
    else:
        up, dn = sim.table(f"{tag}_up.txt"), sim.table(f"{tag}_dn.txt")
        d = np.vstack([dn[::-1], up[1:]])
        n, lo, hi = N_POINTS, -40, 125
    temps, amps = d[:, 0], -d[:, 1]
    if len(temps) != n or abs(temps[0] - lo) > 1e-6 or abs(temps[-1] - hi) > 1e-6:
        raise sim.SimError(f"{tag}: sweep has {len(temps)} points from {temps[0]} to {temps[-1]} C")
    sim.check_loops(d, tag)
    return temps, amps


def sweep(tag_codes, at27=False):
    """One run: a temperature sweep for each (tag, c, l) in turn; the mismatch
    draw is the same for all of them (one sample, kept across reset). Made
    again by transient operating points if a loop was lost."""
    return sim.with_retry(lambda first: _sweep(tag_codes, at27, first))


def _sweep(tag_codes, at27, first):
    tag0, c0, l0 = tag_codes[0]
    control = list(first)
    for i, (tag, c, l) in enumerate(tag_codes):
        if i:
            control += sim.alter_codes(c, l)
        control += sweep_lines(tag, at27)
    sim.run("trim_" + tag0, sim.dut(c0, l0), control)
    out = {}
    for tag, _, _ in tag_codes:
        temps, amps = read_sweep(tag, at27)
        if np.any(amps < 0.3 * TARGET) or np.any(amps > 3 * TARGET):
            raise sim.SimError(f"{tag}: output off its range ({amps.min():.3e} .. {amps.max():.3e} A): "
                               "the circuit did not start or runs away")
        out[tag] = (temps, amps)
    return out


def at(curve, t):
    temps, amps = curve
    i = int(np.argmin(abs(temps - t)))
    if abs(temps[i] - t) > 1e-6:
        raise sim.SimError(f"no point at {t} C")
    return amps[i]


def trim_part(report=print):
    """The trim procedure on this corner's transistors: returns (fit, l_star)
    and reports the untrimmed figures and the procedure's results."""
    runs = sweep([("c1", C1, L0), ("c2", C2, L0), ("mid", C_MID, L0)])
    mid = runs["mid"]
    report(f"untrim_err27_pct = {(at(mid, 27) / TARGET - 1) * 100:.4f}")
    report(f"untrim_drift_pp_pct = {peak_to_peak_pct(mid[1]):.4f}")
    data = {C1: {t: at(runs['c1'], t) for t in trim.TEMPS},
            C2: {t: at(runs['c2'], t) for t in trim.TEMPS}}
    fit = trim.solve_slope(data, C1, C2)
    report(f"c_real = {fit.c_real:.4f}")
    report(f"c_star = {fit.c_star}")
    report(f"pred_drift_pp_pct = {fit.drift_pp_pct:.4f}")
    lvl = sweep([("level", fit.c_star, L0)], at27=True)["level"]
    l_star = trim.pick_level(at(lvl, 27), L0, TARGET)
    report(f"l_star = {l_star}")
    return fit, l_star


def main():
    fit, l_star = trim_part()
    fin = sweep([("final", fit.c_star, l_star)])["final"]
    for t, name in ((-40, "_m40"), (27, "27"), (125, "_125")):
        print(f"iout{name}_ua = {at(fin, t) * 1e6:.5f}")
    print(f"err27_pct = {(at(fin, 27) / TARGET - 1) * 100:.4f}")
    print(f"drift_pp_pct = {peak_to_peak_pct(fin[1]):.4f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "trim")
