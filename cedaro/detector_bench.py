# ----------------------------------------------------------------------------
# detector_bench.py: start-up detector's margin, released state
# ----------------------------------------------------------------------------
"""Bench 'detector'. A bench source holds the detector's comparison node y
at Y_HELD, inside the range where the I_C copy and its sinks are all in
saturation and the y switch is on, so the current it takes out of y is the
I_C copy's current less the sinks': what the copy can lose before y falls
and st rises. 'trip_na' is that current at the verified released operating
point. The codes are fixed, since the detector sees the cores only.

Against a DC sweep of a bench current out of the free node, stopped where
st rose (tt, ss_cold, ff_hot, 125 C), the held current read 391.6 / 382.2 /
418.0 nA where the sweep tripped at 392.5 / 382.5 / 422.5 nA (5 nA steps);
with y held at 0.6 V it reads 0.3 % more. The sweep took 25-45 s a run,
twice the whole of this bench.
"""
import numpy as np

from cedaro import sim
from cedaro.measure import MeasureError

CODES = (44, 32)       # the detector sees the cores only
Y_HELD = 0.9           # V, y switch on at every corner
PROBES = "i(vyh) v(xdut.xstart.st) v(vdd)"


def held_current(d):
    """Current (A) that the source holding y takes out of it at the run's
    first sample (the operating point), from the kicked run's wrdata table
    (t, i(vyh), t, st, t, vdd). MeasureError where st rises above half the
    supply at any sample, or the table is garbled."""
    if d.ndim != 2 or d.shape[1] != 6 or d.shape[0] < 3:
        raise MeasureError(f"table of shape {d.shape}, expected 6 columns and 3 rows or more")
    if not np.isfinite(d).all():
        raise MeasureError("table holds NaN or inf")
    share = d[:, 3] / d[:, 5]
    k = int(np.argmax(share))
    if share[k] > 0.5:
        raise MeasureError(f"st at {share[k]:.2f} of the supply at {d[k, 0] * 1e6:g} us: "
                           "the kick is on with y held")
    if d[0, 1] <= 0:
        raise MeasureError(f"the held source takes {d[0, 1] * 1e9:.1f} nA: the I_C copy "
                           "does not beat its sinks")
    return float(d[0, 1]), float(share.max())


def main():
    temp = float(sim.env("SIGNOFF_TEMP"))
    c, l = CODES
    body = sim.dut(c, l, temp, kick=True) + [f"vyh xdut.xstart.y 0 dc {Y_HELD:g}"]

    def job(first):
        sim.run("detector", body, list(first) + sim.verify_lines("detector", temp) +
                [f"wrdata detector_y.txt {PROBES}"])
        return sim.check_verified("detector")

    i_op = sim.with_retry(job)
    try:
        trip, st_max = held_current(sim.table("detector_y.txt"))
    except MeasureError as e:
        raise sim.SimError(f"detector: {e}") from None
    print(f"iout_ua = {i_op * 1e6:.5f}")
    print(f"st_max = {st_max:.5f}")
    print(f"trip_na = {trip * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "detector")
