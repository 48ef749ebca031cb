# ----------------------------------------------------------------------------
# detector_bench.py: start-up detector's margin, released state
# ----------------------------------------------------------------------------
"""Bench 'detector'. A bench current pulled out of the detector's
comparison node y stands for a loss of the I_C copy. It is swept up from
zero by continuation from the released operating point, and the sweep
stops at the first point with st above half the supply. 'trip_na' is the
current at which st crosses half the supply: what the I_C copy can lose
before the kick comes back. The codes are fixed, since the detector sees
the cores only. As a command bench it runs under the project's start-up
file: as a plain deck under signoff's ngbehavior=hsa every point of the
sweep went through gmin stepping (7 min against ~7 s).

The released state is a verified operating point (sim.verify_lines, with
sim.with_retry's ways) with st low all along, and the sweep's point at zero
must agree with it within sim.EQ_TOL. The sweep runs from the operating
point, before the transient; where that point is no equilibrium, the point
is found by sim.with_retry's ways and the sweep runs in a second deck from
its node voltages.
"""
import sys

from cedaro import sim
from cedaro.measure import MeasureError, first_high

CODES = (44, 32)                # the detector sees the cores only
# The bench current rises by 25 nA a step to 250 nA, then by 5 nA to
# 2 uA: each point costs 0.1-0.25 s of Newton iterations, and every trip
# at 125 C lies above 290 nA.
COARSE, FINE, KNEE = 25e-9, 5e-9, 10
N_STEPS = KNEE + 350

SWEEP = "v(xdut.xstart.st) v(vdd) i(vout) i(vy)"
BENCH = ["vsw sw 0 dc 0",
         f"biy xdut.xstart.y ym i = v(sw) <= {KNEE} ? {COARSE:g}*v(sw) : "
         f"{COARSE * KNEE:g} + {FINE:g}*(v(sw) - {KNEE})",
         "vy ym 0 0"]


def trip_current(d):
    """Bench current (A) at which st rises through half the supply, from
    the sweep's wrdata table (x, st, x, vdd, x, i(vout), x, iy), x the
    sweep's own variable. Raises MeasureError where st is high at the
    sweep's start or never rises."""
    if d.ndim != 2 or d.shape[1] != 8 or d.shape[0] < 3:
        raise MeasureError(f"sweep table of shape {d.shape}, expected 8 columns and 3 rows or more")
    iy, st, vdd = d[:, 7], d[:, 1], d[:, 3]
    if st[0] > vdd[0] / 2:
        raise MeasureError(f"st is high at the sweep's start ({iy[0] * 1e9:.0f} nA): "
                           "the kick is on at the operating point")
    return iy[0] + first_high(iy, st, vdd, iy[0])


def one_deck(c, l, temp, first):
    """The sweep from the operating point, then the kicked transient from
    the operating point at zero bench current. A stopped sweep leaves its
    source at the last value, so it is set back to zero first."""
    sim.run("detector", body(c, l, temp), list(first) + sweep_lines(temp) +
            ["delete all", "alter vsw dc = 0"] + verify_lines(temp))
    return sim.check_verified("detector_op")


def two_decks(c, l, temp):
    """The verified point by sim.with_retry's ways (the transient settle
    included), its node voltages kept, then the sweep in a deck started
    from them: a dc sweep after a transient in one run starts off its
    state."""
    def job(first):
        sim.run("detector_op", body(c, l, temp), list(first) + verify_lines(temp) +
                ["wrnodev detector_op.ic"])
        return sim.check_verified("detector_op")

    i_op = sim.with_retry(job)
    start = sim.guess_lines(sim.Path(sim.env("SIGNOFF_DIR")) / "detector_op.ic", skip=())
    sim.run("detector", body(c, l, temp, start), sweep_lines(temp))
    return i_op


def body(c, l, temp, guess=None):
    return sim.dut(c, l, temp, kick=True, guess=guess) + BENCH


def sweep_lines(temp):
    vdd = float(sim.env("SIGNOFF_VDD"))
    return [f"option temp={temp:g}", f"stop when v(xdut.xstart.st) > {vdd / 2:g}",
            f"dc vsw 0 {N_STEPS} 1", "wrdata detector_dc.txt " + SWEEP]


def verify_lines(temp):
    return sim.verify_lines("detector_op", temp) + [f"wrdata detector_op_st.txt {sim.ST}"]


def released(c, l, temp):
    """The verified released state at zero bench current and the sweep
    from it: its output current (A) and the sweep table. One deck where
    the operating point holds; else two_decks. The sweep's point at zero
    must agree with the verified point."""
    try:
        i_op = one_deck(c, l, temp, [])
        d = sweep_from(i_op)
    except (sim.LoopLost, sim.NotEquilibrium) as e:
        print(f"note: {e}; the point again by sim.with_retry, the sweep from its state",
              file=sys.stderr)
        i_op = two_decks(c, l, temp)
        d = sweep_from(i_op)
    return i_op, d


def sweep_from(i_op):
    """The sweep table, whose point at zero must lie within sim.EQ_TOL of
    the verified i_op (A)."""
    d = sim.table("detector_dc.txt")
    if d.ndim != 2 or d.shape[1] != 8 or abs(d[0, 7]) > FINE / 10:
        raise sim.SimError(f"detector: sweep table of shape {d.shape} does not start at zero")
    moved = abs(-d[0, 5] / i_op - 1)
    if not moved <= sim.EQ_TOL:
        raise sim.NotEquilibrium(f"detector: the sweep starts {moved:.3%} off the verified "
                                 f"point ({-d[0, 5] * 1e6:.4f} against {i_op * 1e6:.4f} uA)", moved)
    return d


def main():
    temp = float(sim.env("SIGNOFF_TEMP"))
    c, l = CODES
    i_op, d = released(c, l, temp)
    st_max = sim.st_share("detector kicked run", [sim.table("detector_op_st.txt")], "s")
    try:
        trip = trip_current(d)
    except MeasureError as e:
        raise sim.SimError(f"detector: {e}") from None
    print(f"iout_ua = {i_op * 1e6:.5f}")
    print(f"st_max = {st_max:.5f}")
    print(f"trip_na = {trip * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "detector")
