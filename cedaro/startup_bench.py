# ---------------------------------------------------------------------------
# startup_bench.py: start-up of the trimmed Cedaro at one corner
# ---------------------------------------------------------------------------
"""Bench 'startup'. The trimmed circuit is started by a 10 us supply ramp
through 10 ohm and released from its zero-current state at a static supply
of the corner's vdd, 1.62 V and 1.98 V. Each run settles into the 1 % band
of the DC output at its own supply, and must end with both core currents on.
'settle_us' is the longest settling time, after the ramp's end or from the
release."""
import re
import sys
import time

import numpy as np

from cedaro import sim
from cedaro.measure import MeasureError, settle_time
from cedaro.trim_bench import trim_part

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
TARGET = 10e-6        # A, nominal output
IDC_TOL = 0.02        # idc must be within this share of TARGET
BAND = 0.01           # settling band, share of idc
CORE_ON = 0.5         # a core current under this share of its DC value is off
T_RAMP = 10e-6        # s, supply ramp 0 -> vdd
T_AFTER = 40e-6       # s, simulated after the ramp
T_RELEASE = 40e-6     # s, release runs
T_MAX = 50e-9         # s, largest time step
R_SUPPLY = 10         # ohm, series resistance of the supply source
SUPPLIES = (1.62, 1.98)   # V, release supplies besides the corner's vdd
T_SKIP = 1e-6         # s, left out of a release run's peak supply current

# Gear integration: no trapezoidal ringing on the stiff start from 0 V.
TRAN_OPTIONS = [".option method=gear"]
SAVE = [".save i(vout) i(vsup) v(vdd) v(xdut.vgp) v(xdut.vgc) v(xdut.xstart.st) "
        "v(xdut.pb) v(xdut.xptat.pr) v(xdut.cb)"]
WAVES = "iout isup v(vdd) v(xdut.vgp) v(xdut.vgc) v(xdut.xstart.st) vrp vrc"
N_WAVES = 8
CORE = "v(xdut.pb)-v(xdut.xptat.pr) v(xdut.cb)"   # drops across R_P and R_C


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def _no_nodeset(lines):
    return [x for x in lines if not x.startswith(".nodeset")]


def _pins_follow(lines, supply):
    """sim.dut with its supply source renamed vsup at `supply` and each code
    pin driven from v(vdd) by its bit, so that a sweep or a ramp of the
    supply carries the pins along."""
    out, n_sup, n_pin = [], 0, 0
    for line in lines:
        m = re.fullmatch(r"v([sl]\d) (\S+) 0 \{([sl]\dv)\*vdd\}", line)
        if line == "vdd vdd 0 {vdd}":
            out.append(f"vsup vdd 0 {supply}")
            n_sup += 1
        elif m:
            out.append(f"e{m[1]} {m[2]} 0 vdd 0 {{{m[3]}}}")
            n_pin += 1
        else:
            out.append(line)
    if (n_sup, n_pin) != (1, 12):
        raise sim.SimError(f"found {n_sup} supply and {n_pin} code-pin sources in sim.dut, "
                           "expected 1 and 12")
    return out


def ramp_deck(c, l):
    """Supply ramped from 0 to vdd in T_RAMP through R_SUPPLY, pins with it."""
    out = []
    for line in _pins_follow(_no_nodeset(sim.dut(c, l)), "{vdd}"):
        if line.startswith("vsup "):
            out += [f"vsup sup 0 pwl(0 0 {T_RAMP:g} {{vdd}})", f"rsup sup vdd {R_SUPPLY}"]
        else:
            out.append(line)
    return out + TRAN_OPTIONS + SAVE


def release_deck(c, l, supply):
    """Static supply; initial conditions of the zero-current state: the PMOS
    gate lines vgp, vgc and vgl at the supply (every PMOS mirror off), pins
    and output at their sources' values, every other node at 0 (uic)."""
    ic = [f"v(vdd)={supply:g}", "v(outd)=0.9", "v(out)=0.9",
          f"v(xdut.vgp)={supply:g}", f"v(xdut.vgc)={supply:g}", f"v(xdut.vgl)={supply:g}"]
    for name in "sl":
        for b in range(6):
            ic += [f"v({name}{b}d)={{{name}{b}v*{supply:g}}}",
                   f"v({name}{b})={{{name}{b}v*{supply:g}}}"]
    body = _pins_follow(_no_nodeset(sim.dut(c, l)), f"{supply:g}")
    return body + TRAN_OPTIONS + SAVE + [".ic " + " ".join(ic)]


# ---------------------------------------------------------------------------
# DC reference
# ---------------------------------------------------------------------------
def dc_reference(c, l, temp, vdd, supplies):
    """{supply: (iout, vrp, vrc)} at codes (c, l) and temp, each a verified
    operating point (sim.verify_lines) at that supply."""
    return sim.with_retry(lambda first: _dc_reference(c, l, temp, vdd, supplies, first))


def _dc_reference(c, l, temp, vdd, supplies, first):
    volts = [vdd] + list(supplies)
    control = list(first)
    for k, v in enumerate(volts):
        control += sim.verify_lines(f"ref{k}", temp, [f"alter vsup dc = {v:g}"])
        control.append(f"wrdata ref{k}_core.txt {CORE}")
    sim.run("startup_dc", _pins_follow(sim.dut(c, l, temp, kick=True), "{vdd}"), control)
    out = {}
    for k, v in enumerate(volts):
        i = sim.check_verified(f"ref{k}")
        core = sim.table(f"ref{k}_core.txt")
        out[v] = (i, core[0, 1], core[0, 3])
    return out


# ---------------------------------------------------------------------------
# Runs and measures
# ---------------------------------------------------------------------------
def transient(name, body, t_stop):
    """Columns (t, iout, isup, vdd, vgp, vgc, st, vrp, vrc), currents in A,
    positive into the circuit."""
    sim.run(name, body, [f"tran {T_MAX:g} {t_stop:g} 0 {T_MAX:g} uic",
                         "let iout = -i(vout)", "let isup = -i(vsup)",
                         "let vrp = v(xdut.pb)-v(xdut.xptat.pr)", "let vrc = v(xdut.cb)",
                         f"wrdata {name}.txt {WAVES}"])
    d = sim.table(f"{name}.txt")
    if d.ndim != 2 or d.shape[1] != 2 * N_WAVES:
        raise sim.SimError(f"{name}: data of shape {d.shape}, expected {2 * N_WAVES} columns")
    t = d[:, 0]
    if t[0] > 1e-9 or abs(t[-1] - t_stop) > 1e-9 or len(t) < t_stop / T_MAX:
        raise sim.SimError(f"{name}: run spans {t[0]:g}..{t[-1]:g} s with {len(t)} points")
    return np.column_stack([t] + [d[:, 2 * k + 1] for k in range(N_WAVES)])


def final_ratios(w, vrp_dc, vrc_dc):
    """Final drops across R_P and R_C of a run over their DC values."""
    return w[-1, 7] / vrp_dc, w[-1, 8] / vrc_dc


def describe(w, t_from):
    """A line of waveform facts for a failure message."""
    t, i, _, vdd, vgp, vgc, st, vrp, vrc = w.T
    k = t >= t_from
    return (f"from {t_from * 1e6:g} us: iout {i[k].min() * 1e6:.3f}..{i[k].max() * 1e6:.3f} uA, "
            f"end: iout {i[-1] * 1e6:.3f} uA, vdd {vdd[-1]:.3f}, vgp {vgp[-1]:.3f}, "
            f"vgc {vgc[-1]:.3f}, st {st[-1]:.3f} V, R_P {vrp[-1] * 1e3:.2f} mV, "
            f"R_C {vrc[-1] * 1e3:.1f} mV")


def judge(name, w, t0, ref):
    """Settling time from t0 and the final core ratios of one run."""
    idc, vrp_dc, vrc_dc = ref
    rp, rc = final_ratios(w, vrp_dc, vrc_dc)
    if not (rp >= CORE_ON and rc >= CORE_ON):
        raise sim.SimError(f"{name}: a core current ends off (I_P {rp:.3f}, I_C {rc:.3f} "
                           f"of DC); {describe(w, t0)}")
    try:
        s = settle_time(w[:, 0], w[:, 1], t0, idc, BAND)
    except MeasureError as e:
        raise sim.SimError(f"{name}: {e}; {describe(w, t0)}") from None
    return s, rp, rc


def peak_supply(w, t_from):
    """Largest supply current (A) of a run from t_from on."""
    return float(w[w[:, 0] >= t_from, 2].max())


def worst(ratios):
    """The ratio farthest from 1."""
    return max(ratios, key=lambda r: abs(r - 1))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    temp = float(sim.env("SIGNOFF_TEMP"))
    t_start = time.time()
    fit, l_star = trim_part()
    c_star = fit.c_star
    vdd = float(sim.env("SIGNOFF_VDD"))
    others = [v for v in SUPPLIES if abs(v - vdd) > 1e-6]
    sim.seed_guess(c_star, l_star, temp)
    ref = dc_reference(c_star, l_star, temp, vdd, others)
    idc = ref[vdd][0]
    print(f"idc_ua = {idc * 1e6:.5f}")
    if not abs(idc / TARGET - 1) <= IDC_TOL:
        raise sim.SimError(f"idc = {idc * 1e6:.4f} uA at (c, L) = ({c_star}, {l_star}), "
                           f"{temp:g} C: more than {IDC_TOL:.0%} off {TARGET * 1e6:g} uA")
    runs = [("ramp", transient("startup_ramp", ramp_deck(c_star, l_star), T_RAMP + T_AFTER),
             T_RAMP, ref[vdd])]
    for v in sorted([vdd] + others):
        name = f"release_{v:.2f}".replace(".", "v")
        w = transient(f"startup_{name}", release_deck(c_star, l_star, v), T_RELEASE)
        if abs(w[0, 1]) > BAND * idc:
            raise sim.SimError(f"{name} starts at {w[0, 1] * 1e6:.3f} uA, not at zero")
        runs.append((name, w, w[0, 0], ref[v]))
    print(f"startup: {time.time() - t_start:.0f} s from the trim to the last run", file=sys.stderr)

    found, errors = {}, []
    for name, w, t0, r in runs:
        try:
            found[name] = judge(name, w, t0, r)
        except sim.SimError as e:
            errors.append(str(e))
    # The uic start of a release charges every node capacitor at once, a
    # spike of 1-2 mA in the first 0.1 us that no supply ramp makes.
    peak = max(peak_supply(w, 0.0 if name == "ramp" else T_SKIP) for name, w, _, _ in runs)
    print(f"peak_idd_ua = {peak * 1e6:.3f}")
    if errors:
        errors += [f"{k} alone settles in {v[0] * 1e6:.2f} us" for k, v in found.items()]
        raise sim.SimError("; ".join(errors))
    for name, (s, rp, rc) in found.items():
        print(f"{name}_settle_us = {s * 1e6:.4f}")
        print(f"{name}_ip_ratio = {rp:.5f}")
        print(f"{name}_ic_ratio = {rc:.5f}")
    print(f"ip_final_ratio = {worst([v[1] for v in found.values()]):.5f}")
    print(f"ic_final_ratio = {worst([v[2] for v in found.values()]):.5f}")
    print(f"settle_us = {max(v[0] for v in found.values()) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "startup")
