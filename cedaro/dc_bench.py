"""Benches 'line' and 'outv': DC sweeps of the whole circuit at the corner's
temperature, at fixed codes c = 45, L = 24 (the trim bench's codes at tt for
the first cut; the circuit as it now stands trims to c* = 44, L* = 31 at tt). They run through cedaro.sim (ngspice's own compatibility
mode: under the tool's ngbehavior=hsa most sweep points of this circuit fell
back to gmin stepping, 5-7x slower, and some landed on unstable equilibria).

  line: supply swept 1.8 -> 1.98 V and 1.8 -> 1.62 V (continuation from the
        operating point at 1.8 V);  dev_pct = (max - min) / i(1.8 V) * 100
  outv: output node swept 0.9 -> 1.2 V and 0.9 -> 0.4 V;
        dev_pct = max |i - i(0.9 V)| / i(0.9 V) * 100

Each also prints the output current at the reference point and the largest
OTA input error over the sweep; a sweep on which a loop lost its operating
point (error over 50 mV) is made again with transient operating points, and
fails the bench if it is lost again.
    python3 -m cedaro.dc_bench line|outv
"""
import sys

import numpy as np

from cedaro import sim

CODES = (45, 24)
SWEEPS = {
    "line": ("vdd", 1.8, [(1.98, 0.02), (1.62, -0.02)]),
    "outv": ("vout", 0.9, [(1.2, 0.05), (0.4, -0.05)]),
}
def run(name):
    sim.with_retry(lambda first: _run(name, first))


def _run(name, first):
    src, ref, halves = SWEEPS[name]
    control = list(first)
    for k, (end, step) in enumerate(halves):
        control += [f"dc {src} {ref} {end} {step}",
                    f"wrdata {name}_{k}.txt {sim.PROBES}"]
    sim.run(name, sim.dut(*CODES, t=float(sim.env('SIGNOFF_TEMP'))), control)
    d = np.vstack([sim.table(f"{name}_{k}.txt") for k in range(len(halves))])
    x, amps = d[:, 0], -d[:, 1]
    if abs(x[0] - ref) > 1e-9:
        raise sim.SimError(f"{name}: the sweep does not start at {ref} V")
    i_ref = amps[0]
    if not np.all(np.isfinite(amps)) or i_ref <= 0:
        raise sim.SimError(f"{name}: no usable output current")
    err = sim.check_loops(d, name)
    print(f"iref_ua = {i_ref * 1e6:.5f}")
    print(f"loop_err_mv = {err * 1e3:.4f}")
    if name == "line":
        dev = (amps.max() - amps.min()) / i_ref * 100
    else:
        dev = np.abs(amps - i_ref).max() / i_ref * 100
    print(f"dev_pct = {dev:.5f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in SWEEPS:
        raise sim.SimError("usage: python3 -m cedaro.dc_bench line|outv")
    run(sys.argv[1])
    return 0


if __name__ == "__main__":
    sim.bench_main(main, " ".join(sys.argv[1:]) or "dc_bench")
