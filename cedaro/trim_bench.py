# ----------------------------------------------------------------------------
# trim_bench.py: trim procedure on the whole circuit
# ----------------------------------------------------------------------------
"""Bench 'trim': the trim procedure on the transistors at one corner or
mismatch sample, then a final temperature sweep at the chosen codes.
The 27 C current of each measured code is a verified operating point
(sim.verify_lines); its -40 and 125 C currents come from the two halves of
a sweep started at 27 C, which must agree with the verified point there. Exits non-zero when a simulation or the procedure fails.
"""
import dataclasses

import numpy as np

from cedaro import sim, trim
from cedaro.measure import peak_to_peak_pct

C1, C2, L0, C_MID = 16, 48, 32, 32
TARGET = 10e-6
REFINE_RUNS = 4

# Sweeps go out from 27 C by continuation, 2 C up and 1 C down: with 5-7 C
# steps Newton sometimes failed and gmin stepping landed on unstable states.
UP = (27, 125, 2)
DOWN = (27, -40, -1)
N_POINTS = 50 + 68 - 1


def measure(tag_codes, sweep=None):
    """One run: for each (tag, c, l), the verified operating point at 27 C
    and, for every tag (or the tags in sweep), the two halves of a
    -40..125 C sweep, each starting at 27 C and checked there against the
    verified point. Returns {tag:
    {"points": {T: A}, "curve": (temps, amps, up27) or None}}."""
    return sim.with_retry(lambda first: _measure(tag_codes, sweep, first))


def _measure(tag_codes, sweep, first):
    # All sweeps first, then the kicked transients: a dc sweep that came
    # after a transient in the same run gave 8-9 % too much (tt, 27 C). The
    # codes change by the pin sources' gains (sim.alter_codes), no reparse.
    control, now = list(first), tag_codes[0][1:]

    def codes(c, l):
        nonlocal now
        if (c, l) != now:
            control.extend(sim.alter_codes(c, l))
            now = (c, l)

    for tag, c, l in tag_codes:
        if sweep is None or tag in sweep:
            codes(c, l)
            for half, (a, b, step) in (("dn", DOWN), ("up", UP)):
                control += [f"dc temp {a} {b} {step}", f"wrdata {tag}_{half}.txt {sim.PROBES}"]
    for tag, c, l in tag_codes:
        codes(c, l)
        control += sim.verify_lines(f"{tag}_27", 27)
    tag0, c0, l0 = tag_codes[0]
    sim.run("trim_" + tag0, sim.dut(c0, l0, follow=True, kick=True), control)

    out = {}
    for tag, _, _ in tag_codes:
        i27 = sim.check_verified(f"{tag}_27")
        points, curve, amps = {27.0: i27}, None, [i27]
        if sweep is None or tag in sweep:
            curve = read_sweep(tag)
            trim.check_common_points([(f"{tag} verified", 27, i27),
                                      (f"{tag} down sweep", 27, at(curve, 27)),
                                      (f"{tag} up sweep", 27, curve[2])], sim.EQ_TOL)
            points = {t: at(curve, t) for t in trim.TEMPS}
            points[27.0] = i27
            amps = np.append(amps, curve[1])
        amps = np.asarray(amps)
        if np.any(amps < 0.3 * TARGET) or np.any(amps > 3 * TARGET):
            raise sim.SimError(f"{tag}: output off its range ({amps.min():.3e} .. {amps.max():.3e} A): "
                               "the circuit did not start or runs away")
        out[tag] = {"points": points, "curve": curve}
    return out


def read_sweep(tag):
    """Temperatures and output currents (A, sinking positive), -40..125 C
    (27 C from the down half), and the up half's own 27 C current."""
    up, dn = sim.table(f"{tag}_up.txt"), sim.table(f"{tag}_dn.txt")
    d = np.vstack([dn[::-1], up[1:]])
    temps, amps = d[:, 0], -d[:, 1]
    if len(temps) != N_POINTS or abs(temps[0] + 40) > 1e-6 or abs(temps[-1] - 125) > 1e-6:
        raise sim.SimError(f"{tag}: sweep has {len(temps)} points from {temps[0]} to {temps[-1]} C")
    if abs(up[0, 0] - 27) > 1e-6 or abs(dn[0, 0] - 27) > 1e-6:
        raise sim.SimError(f"{tag}: sweep halves do not start at 27 C")
    sim.check_loops(d, tag)
    return temps, amps, -up[0, 1]


def at(curve, t):
    temps, amps = curve[:2]
    i = int(np.argmin(abs(temps - t)))
    if abs(temps[i] - t) > 1e-6:
        raise sim.SimError(f"no point at {t} C")
    return amps[i]


def trim_part(report=print):
    """The trim procedure on this corner's transistors: returns (fit,
    l_star), fit.c_star being the code chosen, and reports the untrimmed
    figures and each step."""
    sim.seed_guess(C1, L0)
    runs = measure([("c1", C1, L0), ("c2", C2, L0), ("mid", C_MID, L0)], sweep=("c1", "c2"))
    report(f"untrim_err27_pct = {(runs['mid']['points'][27.0] / TARGET - 1) * 100:.4f}")

    # slope: chord through c1, c2, then refined at the solved code
    fit = trim.solve_slope({C1: runs["c1"]["points"], C2: runs["c2"]["points"]}, C1, C2)
    mid = np.polyval(fit.a_coef + C_MID * fit.b_coef, np.arange(-40, 126))
    report(f"untrim_drift_pp_pct = {peak_to_peak_pct(mid):.4f}")
    report(f"c_chord = {fit.c_star}")
    report(f"c_real = {fit.c_real:.4f}")
    measured, c_real = trim.refine_search(
        fit.b_coef, fit.c_star, lambda c: measure([(f"s{c}", c, L0)])[f"s{c}"]["points"], REFINE_RUNS)
    c_star, drift = trim.best_measured(measured)
    report(f"c_refined_real = {c_real:.4f}")
    report(f"c_star = {c_star}")
    report(f"slope_codes_measured = {len(measured)}")
    report(f"pred_drift_pp_pct = {drift:.4f}")

    # level, from the verified 27 C point at (c*, L0)
    l_star = trim.pick_level(measured[c_star][27.0], L0, TARGET)
    report(f"l_star = {l_star}")
    return dataclasses.replace(fit, c_star=c_star, drift_pp_pct=drift), l_star


def main():
    fit, l_star = trim_part()
    fin = measure([("final", fit.c_star, l_star)])["final"]
    for t, name in ((-40, "_m40"), (27, "27"), (125, "_125")):
        print(f"iout{name}_ua = {fin['points'][float(t)] * 1e6:.5f}")
    print(f"err27_pct = {(fin['points'][27.0] / TARGET - 1) * 100:.4f}")
    print(f"drift_pp_pct = {peak_to_peak_pct(fin['curve'][1]):.4f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "trim")
