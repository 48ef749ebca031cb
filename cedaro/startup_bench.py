"""Bench 'startup': start-up of the whole circuit at this corner's trimmed
codes. Prints, as 'name = value':

  (the trim procedure's lines, from trim_bench.trim_part: c_star, l_star ...)
  idc_ua            DC output at (c*, L*), the corner's temperature and supply:
                    the reference of the 1% band (must be within 2% of 10 uA)
  ramp_final_ua     output at the end of the ramp run
  settle_ramp_us    supply ramped 0 -> vdd in 10 us through 10 ohm, every node
                    at 0 at t = 0 (supply off): time after the ramp's end
                    until the output stays within 1% of idc
  release_settle_us supply static at vdd, the circuit released at t = 0 from
                    its zero-current state (.ic: vgp, vgc, vgl at vdd, the
                    rest of the circuit at 0): time until within 1% of idc
  settle_us         the larger of the two (the 'startup' row)

The band is taken from the DC operating point, never from the run's own last
point, so a circuit that rests at zero (or at a wrong current) fails. Exits
non-zero, and prints no settle figure, when a simulation fails, a loop loses
its operating point, idc is more than 2% off 10 uA, or the output never stays
in the band.

Test conditions: the supply source has 10 ohm of series resistance (a bond
wire and a pad ring's share of rail) and no decoupling capacitor, so the
supply pin follows the ramp; the six plus six code pins are driven through
1 k from sources that ramp with the supply (the code register shares it);
the output node is held at 0.9 V through 1 k throughout (the load).
"""
import re
import sys
import time

import numpy as np

from cedaro import sim
from cedaro.measure import MeasureError, settle_time
from cedaro.trim_bench import trim_part

TARGET = 10e-6        # A, nominal output
IDC_TOL = 0.02        # idc must be within this share of TARGET
BAND = 0.01           # settling band, share of idc
T_RAMP = 10e-6        # s, supply ramp 0 -> vdd
T_AFTER = 40e-6       # s, simulated after the ramp
T_RELEASE = 40e-6     # s, release run
T_MAX = 50e-9         # s, largest time step (200 steps over the ramp)
R_SUPPLY = 10         # ohm, series resistance of the supply source

# transient options: gear integration (no trapezoidal ringing on the stiff
# start from 0 V); the deck's KLU, itl2 and reltol (sim.OPTIONS) stay. For
# the first cut at tt (before the steered trim mirrors) the ramp's settling
# time came out 33.2 us at reltol 1e-3, 32.3 us at 1e-5 (sim.OPTIONS) and
# 32.2 us at 1e-4 with a 10 ns step: the 50 ns step is not what limits it.
TRAN_OPTIONS = [".option method=gear"]
SAVE = [".save i(vout) v(vdd) v(xdut.vgp) v(xdut.vgc) v(xdut.vcp) v(xdut.xstart.st)"]
WAVES = "-i(vout) v(vdd) v(xdut.vgp) v(xdut.vgc) v(xdut.vcp) v(xdut.xstart.st)"
N_WAVES = 6


def dc_reference(c, l, temp):
    """Output current (A) at codes (c, l) at temp, reached by continuation
    from 27 C in 1 C steps (the solver's starting guess holds at 27 C); made
    again by transient operating points if a loop was lost."""
    return sim.with_retry(lambda first: _dc_reference(c, l, temp, first))


def _dc_reference(c, l, temp, first):
    step = 1 if temp >= 27 else -1
    control = list(first) + [f"dc temp 27 {temp:g} {step}",
                             f"wrdata startup_dc.txt {sim.PROBES}"]
    sim.run("startup_dc", sim.dut(c, l), control)
    d = sim.table("startup_dc.txt").reshape(-1, 6)
    if abs(d[-1, 0] - temp) > 1e-6:
        raise sim.SimError(f"DC sweep ends at {d[-1, 0]} C, not {temp:g} C")
    sim.check_loops(d[-1:], "DC reference")
    return -d[-1, 1]


def _no_nodeset(lines):
    return [x for x in lines if not x.startswith(".nodeset")]


def ramp_deck(c, l):
    """sim.dut with the supply and the code-pin sources ramped from 0 to
    their values in T_RAMP, the supply through R_SUPPLY."""
    out, n_sup, n_pin = [], 0, 0
    for line in _no_nodeset(sim.dut(c, l)):
        m = re.fullmatch(r"(v[sl]\d) (\S+) 0 \{(\S+)\}", line)
        if line == "vdd vdd 0 {vdd}":
            out += [f"vsup sup 0 pwl(0 0 {T_RAMP:g} {{vdd}})", f"rsup sup vdd {R_SUPPLY}"]
            n_sup += 1
        elif m:
            out.append(f"{m[1]} {m[2]} 0 pwl(0 0 {T_RAMP:g} {{{m[3]}}})")
            n_pin += 1
        else:
            out.append(line)
    if (n_sup, n_pin) != (1, 12):
        raise sim.SimError(f"ramp deck: found {n_sup} supply and {n_pin} code-pin sources "
                           "in sim.dut, expected 1 and 12")
    return out + TRAN_OPTIONS + SAVE


def release_deck(c, l):
    """sim.dut (static supply) with initial conditions of the zero-current
    state: the PMOS gate lines vgp, vgc and vgl at vdd (every PMOS mirror
    off), supply, code pins and output at their sources' values, every other
    node at 0 (uic)."""
    ic = ["v(vdd)={vdd}", "v(outd)=0.9", "v(out)=0.9",
          "v(xdut.vgp)={vdd}", "v(xdut.vgc)={vdd}", "v(xdut.vgl)={vdd}"]
    for name in "sl":
        for b in range(6):
            ic += [f"v({name}{b}d)={{{name}{b}v*vdd}}", f"v({name}{b})={{{name}{b}v*vdd}}"]
    return _no_nodeset(sim.dut(c, l)) + TRAN_OPTIONS + SAVE + [".ic " + " ".join(ic)]


def transient(name, body, t_stop):
    """Runs a transient from the deck's initial conditions; returns the
    waves as columns (t, iout, vdd, vgp, vgc, vcp, st), iout in A, sinking
    positive."""
    sim.run(name, body, [f"tran {T_MAX:g} {t_stop:g} 0 {T_MAX:g} uic",
                         f"wrdata {name}.txt {WAVES}"])
    d = sim.table(f"{name}.txt")
    if d.shape[1] != 2 * N_WAVES:
        raise sim.SimError(f"{name}: {d.shape[1]} columns, expected {2 * N_WAVES}")
    t = d[:, 0]
    if t[0] > 1e-9 or abs(t[-1] - t_stop) > 1e-9 or len(t) < t_stop / T_MAX:
        raise sim.SimError(f"{name}: run spans {t[0]:g}..{t[-1]:g} s with {len(t)} points")
    return np.column_stack([t] + [d[:, 2 * k + 1] for k in range(N_WAVES)])


def describe(w, t_from):
    """A line of waveform facts for a failure message."""
    t, i, vdd, vgp, vgc, vcp, st = w.T
    k = t >= t_from
    return (f"from {t_from * 1e6:g} us: iout {i[k].min() * 1e6:.3f}..{i[k].max() * 1e6:.3f} uA, "
            f"end: iout {i[-1] * 1e6:.3f} uA, vdd {vdd[-1]:.3f}, vgp {vgp[-1]:.3f}, "
            f"vgc {vgc[-1]:.3f}, vcp {vcp[-1]:.3f}, st {st[-1]:.3f} V")


def settle(name, w, t0, idc):
    try:
        return settle_time(w[:, 0], w[:, 1], t0, idc, BAND)
    except MeasureError as e:
        raise sim.SimError(f"{name}: {e}; {describe(w, t0)}") from None


def main():
    temp = float(sim.env("SIGNOFF_TEMP"))
    t_start = time.time()
    fit, l_star = trim_part()
    c_star = fit.c_star
    idc = dc_reference(c_star, l_star, temp)
    print(f"idc_ua = {idc * 1e6:.5f}")
    if not abs(idc / TARGET - 1) <= IDC_TOL:
        raise sim.SimError(f"idc = {idc * 1e6:.4f} uA at (c, L) = ({c_star}, {l_star}), "
                           f"{temp:g} C: more than {IDC_TOL:.0%} off {TARGET * 1e6:g} uA")
    t_dc = time.time()
    ramp = transient("startup_ramp", ramp_deck(c_star, l_star), T_RAMP + T_AFTER)
    print(f"ramp_final_ua = {ramp[-1, 1] * 1e6:.5f}")
    t_ramp = time.time()
    rel = transient("startup_release", release_deck(c_star, l_star), T_RELEASE)
    t_rel = time.time()
    print(f"startup: trim and DC {t_dc - t_start:.0f} s, ramp {t_ramp - t_dc:.0f} s, "
          f"release {t_rel - t_ramp:.0f} s", file=sys.stderr)
    if abs(rel[0, 1]) > BAND * idc:
        raise sim.SimError(f"release run starts at {rel[0, 1] * 1e6:.3f} uA, not at zero")
    found, errors = {}, []
    for name, w, t0 in (("ramp", ramp, T_RAMP), ("release", rel, rel[0, 0])):
        try:                                   # release: from its first point (<= 1 ns)
            found[name] = settle(name, w, t0, idc)
        except sim.SimError as e:
            errors.append(str(e))
    if errors:                                 # no figure; the other run's result in words
        errors += [f"{k} alone settles in {v * 1e6:.2f} us" for k, v in found.items()]
        raise sim.SimError("; ".join(errors))
    s_ramp, s_rel = found["ramp"], found["release"]
    print(f"settle_ramp_us = {s_ramp * 1e6:.4f}", flush=True)
    print(f"release_settle_us = {s_rel * 1e6:.4f}")
    print(f"settle_us = {max(s_ramp, s_rel) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "startup")
