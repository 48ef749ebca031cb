# ----------------------------------------------------------------------------
# dc_bench.py: line and output-compliance benches at trimmed codes
# ----------------------------------------------------------------------------
"""Benches 'line' and 'outv'. Each trims the circuit at its own corner first
(trim_bench.trim_part) and runs at those codes, a refused part at its
nearest codes, with the code pins driven from the supply node. Exits
non-zero when a simulation or a check fails.

    python3 -m cedaro.dc_bench line|outv
"""
import sys

import numpy as np

from cedaro import sim, trim
from cedaro.measure import MeasureError, equilibrium_shift
from cedaro.trim_bench import trim_part

# ---- line ----
# The three supplies of the range are verified points; the supply is then
# swept out from 1.8 V both ways, started from the node voltages of the
# verified state at 1.8 V, and the sweep must agree with the points. From
# the starting guess alone, at slow FETs, low resistors, 1.98 V and 125 C
# the sweep's first point sat 0.15 % low and later points alternated by
# up to 0.5 % (the sink's cascode line vcn); from the verified state each
# end lay within 0.01 % of its verified point and the curve was smooth.
V_NOM, V_LO, V_HI, V_STEP = 1.8, 1.62, 1.98, 0.02

# ---- outv ----
# The output node is ramped slowly in a transient from the verified state
# at 0.9 V, so that no DC solve can land on a false state: 0.9 V held while
# a kick shows the point is an equilibrium, then down to 0.4 V, up to
# 1.2 V, back to 0.9 V, each ramp far slower than the loops (~10 us).
T_HOLD = 80e-6
T_SETTLED = 30e-6
RAMP = [(0, 0.9), (T_HOLD, 0.9), (180e-6, 0.4), (380e-6, 1.2), (480e-6, 0.9), (540e-6, 0.9)]
L_TOP = 63


def line_points(c, l, temp):
    """Verified output currents at V_NOM, V_LO, V_HI (A); the state at
    V_NOM is left in line_180.ic."""
    def job(first):
        control = list(first)
        for v in (V_NOM, V_LO, V_HI):
            control += sim.verify_lines(f"line_{v * 100:.0f}", temp, [f"alter vdd dc = {v}"])
            if v == V_NOM:
                control.append("wrnodev line_180.ic")
        sim.run("line_points", supply_body(c, l, temp, kick=True), control)
        return [sim.check_verified(f"line_{v * 100:.0f}") for v in (V_NOM, V_LO, V_HI)]

    return sim.with_retry(job)


def supply_body(c, l, temp, **dut):
    return [x if x != "vdd vdd 0 {vdd}" else f"vdd vdd 0 dc {V_NOM}"
            for x in sim.dut(c, l, temp, follow=True, **dut)]


def line(c, l, temp):
    verified = line_points(c, l, temp)
    start = sim.guess_lines(sim.Path(sim.env("SIGNOFF_DIR")) / "line_180.ic", skip=())
    control = [f"option temp={temp:g}"]
    for k, end in enumerate((V_HI, V_LO)):
        step = V_STEP if end > V_NOM else -V_STEP
        control += [f"dc vdd {V_NOM} {end} {step}", f"wrdata line_{k}.txt {sim.PROBES}"]
    sim.run("line", supply_body(c, l, temp, guess=start), control)

    d = np.vstack([sim.table(f"line_{k}.txt") for k in range(2)])
    sim.check_loops(d, "line")
    volts, amps = d[:, 0], -d[:, 1]
    shared = [("verified", v, i) for v, i in zip((V_NOM, V_LO, V_HI), verified)]
    for v in (V_NOM, V_LO, V_HI):
        k = np.nonzero(np.abs(volts - v) < 1e-6)[0]
        if k.size == 0:
            raise sim.SimError(f"line: the sweep has no point at {v} V")
        shared += [("sweep", v, amps[j]) for j in k]
    trim.check_common_points(shared, sim.EQ_TOL, unit="V")
    i_ref = verified[0]
    print(f"iref_ua = {i_ref * 1e6:.5f}")
    print(f"dev_pct = {(amps.max() - amps.min()) / i_ref * 100:.5f}")


def pwl(points):
    return "pwl(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")"


def outv_run(c, l, temp, tag):
    """Output current along the ramp, A (sinking positive): returns (t, v,
    i) and the verified current at 0.9 V."""
    def job(first):
        body = [x if not x.startswith("vout ") else f"vout outd 0 dc 0.9 {pwl(RAMP)}"
                for x in sim.dut(c, l, temp, follow=True, kick=True)]
        control = list(first) + [f"option temp={temp:g}", f"tran 0.2u {RAMP[-1][0]:g} 0 0.5u",
                                 f"wrdata {tag}.txt i(vout) v(outd) {sim.PROBES.split(' ', 1)[1]}"]
        sim.run(tag, body, control)
        d = sim.table(f"{tag}.txt")
        t, v, i = d[:, 0], d[:, 3], -d[:, 1]
        loops = np.column_stack([t, -i, t, d[:, 5], t, d[:, 7]])
        sim.check_loops(loops[(t == 0) | (t >= T_SETTLED)], tag)    # not during the kick
        hold = t <= T_HOLD
        try:
            equilibrium_shift(i[0], i[hold], sim.EQ_TOL)
        except MeasureError as e:
            raise sim.NotEquilibrium(f"{tag}: {e}") from None
        return t, v, i

    # the hold of the ramp run is its own check, with no settled step
    t, v, i = sim.with_retry(job, settle=False)
    i_ref = i[0]
    ramp = (t > T_HOLD) & (t <= RAMP[-2][0])
    if abs(v[ramp].min() - 0.4) > 5e-3 or abs(v[ramp].max() - 1.2) > 5e-3:
        raise sim.SimError(f"{tag}: output node spans {v[ramp].min():.3f}..{v[ramp].max():.3f} V")
    dev = np.abs(i[ramp] - i_ref).max() / i_ref * 100
    back = (i[-1] - i_ref) / i_ref * 100
    return i_ref, dev, back


def outv(c, l, temp, process):
    i_ref, dev, back = outv_run(c, l, temp, "outv")
    print(f"iref_ua = {i_ref * 1e6:.5f}")
    print(f"return_pct = {back:.5f}")
    print(f"dev_pct = {dev:.5f}")
    if process == "ss":
        _, dev63, _ = outv_run(c, L_TOP, temp, "outv63")
        print(f"dev_l63_pct = {dev63:.5f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("line", "outv"):
        raise sim.SimError("usage: python3 -m cedaro.dc_bench line|outv")
    part = trim_part()
    temp = float(sim.env("SIGNOFF_TEMP"))
    sim.seed_guess(part.c_star, part.l_star, temp)
    if sys.argv[1] == "line":
        line(part.c_star, part.l_star, temp)
    else:
        outv(part.c_star, part.l_star, temp, sim.env("SIGNOFF_PROCESS"))
    return 0


if __name__ == "__main__":
    sim.bench_main(main, " ".join(sys.argv[1:]) or "dc_bench")
