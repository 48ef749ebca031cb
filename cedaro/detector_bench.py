# ----------------------------------------------------------------------------
# detector_bench.py: start-up detector's margin, released state
# ----------------------------------------------------------------------------
"""Bench 'detector'. A bench current pulled out of the detector's
comparison node y stands for a loss of the I_C copy. It is swept up from
zero by continuation from the released operating point, and the sweep
stops at the first point with st above half the supply. 'trip_na' is the
current at which st crosses half the supply: what the I_C copy can lose
before the kick comes back. The codes are fixed, since the detector sees
the cores only.

The sweep's point at zero must be the circuit's verified equilibrium (the
kick of sim.dut returns within sim.EQ_TOL) with st low all along.
"""
from cedaro import sim, trim
from cedaro.measure import MeasureError, equilibrium_shift, first_high

CODES = (44, 32)                # the detector sees the cores only
I_TO, I_STEP = 2.0e-6, 5e-9     # A, bench current swept from zero
T_KICK = 12e-6                  # s, kicked transient

# The project's start-up file, not signoff's ngbehavior=hsa: under hsa every
# point of this sweep went through gmin stepping (7 min against ~7 s).
SWEEP = "v(xdut.xstart.st) v(vdd) i(vout)"


def trip_current(d):
    """Bench current (A) at which st rises through half the supply, from
    the sweep's wrdata table (iy, st, iy, vdd, iy, i(vout)). Raises
    MeasureError where st is high at the sweep's start or never rises."""
    if d.ndim != 2 or d.shape[1] != 6 or d.shape[0] < 3:
        raise MeasureError(f"sweep table of shape {d.shape}, expected 6 columns and 3 rows or more")
    iy, st, vdd = d[:, 0], d[:, 1], d[:, 3]
    if st[0] > vdd[0] / 2:
        raise MeasureError(f"st is high at the sweep's start ({iy[0] * 1e9:.0f} nA): "
                           "the kick is on at the operating point")
    return iy[0] + first_high(iy, st, vdd, iy[0])


def main():
    temp = float(sim.env("SIGNOFF_TEMP"))
    c, l = CODES
    vdd = float(sim.env("SIGNOFF_VDD"))
    control = [f"stop when v(xdut.xstart.st) > {vdd / 2:g}",
               f"dc iy 0 {I_TO:g} {I_STEP:g}",
               "wrdata detector_dc.txt " + SWEEP,
               "delete all",
               "alter iy dc = 0",
               f"option temp={temp:g}",
               f"tran 0.2u {T_KICK:g} 0 0.5u",
               "wrdata detector_tr.txt i(vout) v(xdut.xstart.st) v(vdd)"]
    body = sim.dut(c, l, temp, kick=True) + ["iy xdut.xstart.y 0 dc 0"]
    sim.run("detector", body, control)

    d, tr = sim.table("detector_dc.txt"), sim.table("detector_tr.txt")
    if tr.ndim != 2 or tr.shape[1] != 6 or abs(tr[-1, 0] - T_KICK) > 1e-9:
        raise sim.SimError(f"kicked transient of shape {tr.shape}, ends at {tr[-1, 0]:g} s")
    i_op = -tr[0, 1]
    try:
        equilibrium_shift(i_op, -tr[:, 1], sim.EQ_TOL)
        trip = trip_current(d)
    except MeasureError as e:
        raise sim.SimError(f"detector: {e}") from None
    st_max = float((tr[:, 3] / tr[:, 5]).max())
    if st_max > 0.5:
        raise sim.SimError(f"detector: st rose to {st_max:.3f} of the supply in the kicked run")
    if abs(d[0, 0]) > I_STEP / 10:
        raise sim.SimError(f"detector: the sweep starts at {d[0, 0] * 1e9:g} nA, not at zero")
    trim.check_common_points([("verified point", 0, i_op), ("sweep at zero", 0, -d[0, 5])],
                             sim.EQ_TOL, unit="nA of bench current")
    print(f"iout_ua = {i_op * 1e6:.5f}")
    print(f"st_max = {st_max:.5f}")
    print(f"trip_na = {trip * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "detector")
