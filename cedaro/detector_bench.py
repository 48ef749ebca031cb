# ----------------------------------------------------------------------------
# detector_bench.py: start-up detector's margin, released state
# ----------------------------------------------------------------------------
"""Bench 'detector'. A bench current pulled out of the detector's
comparison node y stands for a loss of the I_C copy. 'trip_na' is the
bench current at which st rises through half the supply: what the I_C copy
can lose before the kick comes back. The codes are fixed, since the
detector sees the cores only.

One transient does it all. Its first T_VERIFY is the kicked verification
of the released operating point (sim.verify_lines, sim.with_retry's ways,
the settled one included); st must stay low there. From the verified state
the bench current then rises, fast to a knee (200 nA at 125 C, 420 nA at
-40 C) and by 0.1 nA/us beyond, and the run stops when st passes half the
supply. In scratch decks of the schematic leaves (outside the project) the
slow ramp read the trip 1.3-1.5 nA above the fold of a 0.25 nA DC sweep
(397.1 against 395.6 nA at tt, 125 C, sample 1; 301.3 against 299.9 nA at
ff, high R, 1.98 V, 125 C), and 0.25 nA/us read 3.6 nA above: the lag of
node y, whose current imbalance is small near the trip. The 5 nA DC sweep
that this replaces read within 2.5 nA either side of the fold at twice the
cost: ngspice solved its first three points and the fold afresh by gmin
stepping (Design failures, start-up overshoot).

A trip within GUARD of the slow ramp's start fails the run, since the fast
ramp before it lags by tens of nA. As a command bench it runs under the
project's start-up file, not signoff's ngbehavior=hsa.
"""
import numpy as np

from cedaro import sim
from cedaro.measure import MeasureError, first_high

CODES = (44, 32)                # the detector sees the cores only
# End of the fast ramp (A) at -40 and at 125 C, linear between: about two
# thirds of the least trip at the crossings (632 nA at -40 C, 297 nA at
# 125 C, both at ff, high R: make crossings with the swept bench on
# 21949a3; 633.6 and 301.3 nA with this bench on a5fe01f).
KNEE = {-40.0: 420e-9, 125.0: 200e-9}
T_FAST = 40e-6                  # fast ramp, 5-10.5 nA/us
RATE = 0.1e-9 / 1e-6            # slow ramp, A/s
I_END = 1.5e-6                  # the ramp's end: no trip below it fails the run
STEP = 10e-6                    # largest time step: the trip moved < 0.01 nA from 1 to 5 us and
                                # from 5 to 10 us (tt, 125 C), with a quarter fewer Newton steps
GUARD = 30e-9                   # least trip above the knee


def knee(temp):
    """End of the fast ramp (A) at temp (C), clamped to KNEE's range."""
    (t1, i1), (t2, i2) = sorted(KNEE.items())
    return float(np.interp(temp, [t1, t2], [i1, i2]))


def t_ramp(temp):
    return T_FAST + (I_END - knee(temp)) / RATE


def ramp(t0, temp):
    """PWL points of the bench current, the ramp starting at t0 (s)."""
    pts = [(0, 0), (t0, 0), (t0 + T_FAST, knee(temp)), (t0 + t_ramp(temp), I_END)]
    return " ".join(f"{t:g} {i:g}" for t, i in pts)


def bench(temp):
    """The bench current source and its ammeter, and st gated by the bench
    current (stw), which stops the run: the kicks of the verification
    never stop it."""
    vdd = float(sim.env("SIGNOFF_VDD"))
    return [f"ib xdut.xstart.y ym pwl({ramp(sim.T_VERIFY, temp)})",
            "vy ym 0 0",
            "bstw stw 0 v = i(vy) > 1e-9 ? v(xdut.xstart.st) : 0"], vdd


def control(temp, vdd):
    pre = ["if $?settle", f"alter @ib[pwl] = [ {ramp(sim.T_SETTLE + sim.T_VERIFY, temp)} ]",
           "end", f"stop when v(stw) > {vdd / 2:g}"]
    return (sim.verify_lines("detector_op", temp, pre, more=t_ramp(temp), step=STEP) +
            [f"wrdata detector_ramp.txt {sim.ST} i(vy)"])


def trip_current(d, t0, i_knee):
    """Bench current (A) at which st rises through half the supply, from
    the ramp's wrdata table (t, st, t, vdd, t, iy), the ramp starting at t0
    (s). Raises MeasureError where st never rises, or rises within GUARD of
    i_knee (A), the end of the fast ramp (so also where st is high at t0)."""
    if d.ndim != 2 or d.shape[1] != 6 or d.shape[0] < 3:
        raise MeasureError(f"ramp table of shape {d.shape}, expected 6 columns and 3 rows or more")
    if not np.all(np.isfinite(d)):
        raise MeasureError("ramp table holds a NaN")
    t, st, vdd, iy = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"the ramp table does not span its start at {t0:g} s")
    trip = float(np.interp(t0 + first_high(t, st, vdd, t0), t, iy))
    if trip < i_knee + GUARD:
        raise MeasureError(f"trip at {trip * 1e9:.1f} nA, within {GUARD * 1e9:.0f} nA of the "
                           f"slow ramp's start ({i_knee * 1e9:.0f} nA)")
    return trip


def main():
    temp = float(sim.env("SIGNOFF_TEMP"))
    c, l = CODES
    lines, vdd = bench(temp)
    starts = []

    def job(first):
        starts.append(sim.T_SETTLE + sim.T_VERIFY if sim.SETTLE[0] in first else sim.T_VERIFY)
        sim.run("detector", sim.dut(c, l, temp, kick=True) + lines,
                list(first) + control(temp, vdd))
        return sim.check_verified("detector_op", step=STEP)

    i_op = sim.with_retry(job)
    d = sim.table("detector_ramp.txt")
    st_max = sim.st_share("detector kicked run", [d[d[:, 0] <= starts[-1], :4]], "s")
    try:
        trip = trip_current(d, starts[-1], knee(temp))
    except MeasureError as e:
        raise sim.SimError(f"detector: {e}") from None
    print(f"iout_ua = {i_op * 1e6:.5f}")
    print(f"st_max = {st_max:.5f}")
    print(f"trip_na = {trip * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "detector")
