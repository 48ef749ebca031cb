# ---------------------------------------------------------------------------
# startup_bench.py: start-up of the trimmed Cedaro at one corner
# ---------------------------------------------------------------------------
"""Bench 'startup'. The trimmed circuit is started by a 10 us supply ramp
through 10 ohm and released from its zero-current state at a static supply
of the corner's vdd, 1.62 V and 1.98 V. Each run settles into the 1 % band
of the DC output at its own supply, and must end with both core currents on.
'settle_us' is the longest settling time, after the ramp's end or from the
release.

In the ramp run the code pins come from the OTP read path (rtl/), run by
Icarus inside ngspice (d_cosim), through sky130_fd_sc_hd__buf_2 cells on
vdd. Reset is released 2 us after the ramp's end with an 8 MHz clock, the
latest release and slowest clock that the read path allows, and the bench's
OTP holds the two bytes of the trimmed codes (trim.otp_bytes). The pins
show the fallback codes until the read ends and step to the trimmed codes
by 'codes_loaded_us' after the ramp's end, which must be 4 us or less,
with the fault flag never raised. The clock runs for 40 cycles from 1 us
before the release only: the logic ignores it in reset and is idle after
the read, and each cycle cost the whole circuit ~26 time steps (a clock
over the whole run took the ramp run from 51 to 202 s at tt).

The release runs start from a steady supply after the read has ended, so
their pins stay static at the trimmed codes."""
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from cedaro import sim
from cedaro.measure import MeasureError, first_high, logic_settle_time, settle_time
from cedaro.trim import otp_bytes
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
T_SKIP = 1e-6         # s, left out of a release run's peaks, and of the ramp's peak output

# Gear integration: no trapezoidal ringing on the stiff start from 0 V.
TRAN_OPTIONS = [".option method=gear"]
SAVE = [".save i(vout) i(vsup) v(vdd) v(xdut.vgp) v(xdut.vgc) v(xdut.xstart.st) "
        "v(xdut.pb) v(xdut.xptat.pr) v(xdut.cb)"]
WAVES = "iout isup v(vdd) v(xdut.vgp) v(xdut.vgc) v(xdut.xstart.st) vrp vrc"
N_WAVES = 8
CORE = "v(xdut.pb)-v(xdut.xptat.pr) v(xdut.cb)"   # drops across R_P and R_C


# ---------------------------------------------------------------------------
# Read path
# ---------------------------------------------------------------------------
F_CLOCK = 8e6         # Hz, slowest clock of the read path
T_RESET = 2e-6        # s, reset release after the ramp's end, the latest allowed
T_LOADED = 4e-6       # s, latest code load after the ramp's end
T_CLOCK_LEAD = 1e-6   # s, clock start before the reset release
N_CLOCK = 40          # clock cycles, 8 before the reset release
T_EDGE = 3e-9         # s, clock and reset edges
R_SOURCE = 100        # ohm, clock and reset source resistance
T_ACCESS = 40e-9      # s, OTP access time from its strobe or address
FALLBACK = (31, 32)   # codes until the read ends
RTL = ("benches/otp_read_cosim.v", "rtl/cedaro_otp_read.sv")
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PINS = [f"{name}{b}" for name in "sl" for b in range(6)]
LOGIC = "v(vdd) v(done) v(fault) " + " ".join(f"v({x})" for x in PINS)
N_LOGIC = 3 + len(PINS)

# Input bridges switch at half the supply with no unknown band: a clock
# edge through X would be two edges to the logic. d_cosim's outputs follow
# an input by 'delay'. Where SPICE's step after an input is longer, d_cosim
# cuts the step back after the logic has moved on, and a retry rejected
# again can land behind the logic's time (ivlng: time reversal), as at tt
# with 0.5 ns. 5 ns is a slow clock-to-output but 4 % of the cycle.
# ngspice lowercases the netlist, sim_args too, so the compiled logic is
# named relative to the run's folder, ngspice's working directory: by its
# full path it was not found in a folder with capitals in its name.
MODELS = [
    ".model read_path d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=5n",
    ".model logic_in  adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=0.1n fall_delay=0.1n",
    ".model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-12 "
    "t_rise=0.2n t_fall=0.2n",
    ".model otp_out   dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-12 "
    "t_rise=2n t_fall=2n",
    ".model otp_cell  d_dlatch data_delay={access} enable_delay={access} set_delay=0.1n "
    "reset_delay=0.1n ic=0 rise_delay=0.1n fall_delay=0.1n",
    ".model otp_not   d_inverter rise_delay=0.1n fall_delay=0.1n",
    ".model otp_one   d_pullup load=1e-12",
    ".model otp_zero  d_pulldown load=1e-12",
]


def compile_read_path():
    """The read path and its d_cosim wrapper compiled by Icarus into
    $SIGNOFF_DIR; returns the vvp file."""
    work = Path(sim.env("SIGNOFF_DIR"))
    vvp = work / "otp_read_cosim.vvp"
    sources = [sim.ROOT / f for f in RTL]
    missing = [str(f.relative_to(sim.ROOT)) for f in sources if not f.is_file()]
    if missing:
        raise sim.SimError(f"read path: {', '.join(missing)} missing")
    try:
        p = subprocess.run(["iverilog", "-g2012", "-s", "otp_read_cosim", "-o", str(vvp)] +
                           [str(f) for f in sources], capture_output=True, text=True, timeout=300)
    except OSError as e:
        raise sim.SimError(f"iverilog: {e}") from None
    (work / "otp_read_cosim.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not vvp.is_file():
        raise sim.SimError(f"iverilog failed ({p.returncode}): {(p.stdout + p.stderr).strip()}")
    return vvp


def otp_lines(c, l):
    """The bench's OTP: each data bit a latch that is open while otp_rd is
    high and holds after, T_ACCESS behind its strobe or address, driving
    od7..od0 through 2 ns edges. It answers only a strobed read, so a read
    path that skipped the strobe would see the blank array (all 0)."""
    byte0, byte1 = otp_bytes(c, l)
    source = {(0, 0): "otp_0", (1, 1): "otp_1", (0, 1): "otp_a", (1, 0): "otp_na"}
    lines = ["aotpin [rd addr] [otp_rd otp_a] logic_in",
             "aotpnot otp_a otp_na otp_not",
             "aotpone otp_1 otp_one",
             "aotpzero otp_0 otp_zero"]
    for i in range(7, -1, -1):
        bit = source[(byte0 >> i) & 1, (byte1 >> i) & 1]
        lines.append(f"aotp{i} {bit} otp_rd null null otp_q{i} null otp_cell")
    q = " ".join(f"otp_q{i}" for i in range(7, -1, -1))
    d = " ".join(f"od{i}" for i in range(7, -1, -1))
    return lines + [f"aotpout [{q}] [{d}] otp_out"]


def read_path(c, l, vvp):
    """Deck lines of the read path driving the pin buffers' inputs (s0in
    ...), its clock, reset and static inputs, and the bench's OTP holding
    the bytes of codes (c, l). The logic's ports in vector order are
    listed in benches/otp_read_cosim.v."""
    period = 1 / F_CLOCK
    t_release = T_RAMP + T_RESET
    delay = t_release - T_CLOCK_LEAD + period / 2     # rising edges half a period off the reset edge
    lines = [f".include {Path(sim.env('PDK_ROOT')) / STD_CELLS}",
             f"vclk clks 0 pulse(0 {{vdd}} {delay:g} {T_EDGE:g} {T_EDGE:g} "
             f"{period / 2 - T_EDGE:g} {period:g} {N_CLOCK})",
             f"rclk clks clk {R_SOURCE}",
             f"vrst rsts 0 pwl(0 0 {t_release:g} 0 {t_release + T_EDGE:g} {{vdd}})",
             f"rrst rsts rst {R_SOURCE}",
             "vtie tie 0 {vdd}"]

    # pin mode off. The static pins hold the complement of the codes, so
    # that a read path passing them through would load wrong codes.
    msb = [f"{name}{b}" for name in "sl" for b in range(5, -1, -1)]
    ties = ["tie" if on else "0" for on in sim.bits(63 - c)[::-1] + sim.bits(63 - l)[::-1]]
    inputs = ["clk", "rst", "0"] + ties + [f"od{i}" for i in range(7, -1, -1)]
    outputs = ["rd", "addr"] + [f"{x}in" for x in msb] + ["fault", "done"]
    digital_in = [f"din{k}" for k in range(len(inputs))]
    digital_out = [f"dout{k}" for k in range(len(outputs))]
    lines += [f"abin [{' '.join(inputs)}] [{' '.join(digital_in)}] logic_in",
              f"aread [{' '.join(digital_in)}] [{' '.join(digital_out)}] read_path",
              f"about [{' '.join(digital_out)}] [{' '.join(outputs)}] logic_out"]
    name = Path(vvp).name
    if name != name.lower():
        raise sim.SimError(f"{name}: ngspice would lowercase the compiled logic's name")
    models = [m.format(vvp=name, access=f"{T_ACCESS:g}") for m in MODELS]
    return lines + otp_lines(c, l) + models


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def _no_nodeset(lines):
    return [x for x in lines if not x.startswith(".nodeset")]


def _swap_sources(lines, supply, pin):
    """sim.dut with its supply source replaced by the lines in supply and
    each code pin source by pin(name, node, bit parameter)."""
    out, n_sup, n_pin = [], 0, 0
    for line in lines:
        m = re.fullmatch(r"v([sl]\d) (\S+) 0 \{([sl]\dv)\*vdd\}", line)
        if line == "vdd vdd 0 {vdd}":
            out += supply
            n_sup += 1
        elif m:
            out.append(pin(m[1], m[2], m[3]))
            n_pin += 1
        else:
            out.append(line)
    if (n_sup, n_pin) != (1, 12):
        raise sim.SimError(f"found {n_sup} supply and {n_pin} code-pin sources in sim.dut, "
                           "expected 1 and 12")
    return out


def _pins_follow(lines, supply):
    """sim.dut with its supply source renamed vsup at `supply` and each code
    pin driven from v(vdd) by its bit, so that a sweep or a ramp of the
    supply carries the pins along."""
    return _swap_sources(lines, [f"vsup vdd 0 {supply}"],
                         lambda name, node, bit: f"e{name} {node} 0 vdd 0 {{{bit}}}")


def ramp_deck(c, l, vvp):
    """Supply ramped from 0 to vdd in T_RAMP through R_SUPPLY; each code pin
    from the read path through a buf_2 cell and its 1 k. The cells take
    vdd through vbuf, so that the circuit's own supply current is
    -i(vsup) - i(vbuf)."""
    supply = [f"vsup sup 0 pwl(0 0 {T_RAMP:g} {{vdd}})", f"rsup sup vdd {R_SUPPLY}",
              "vbuf vdd vddb 0"]
    body = _swap_sources(_no_nodeset(sim.dut(c, l)), supply,
                         lambda name, node, _: f"x{name} {name}in 0 0 vddb vddb {node} "
                                               "sky130_fd_sc_hd__buf_2")
    return body + read_path(c, l, vvp) + TRAN_OPTIONS + SAVE + [".save i(vbuf) " + LOGIC]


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
def transient(name, body, t_stop, isup="-i(vsup)", more=()):
    """Columns (t, iout, isup, vdd, vgp, vgc, st, vrp, vrc), currents in A,
    positive into the circuit; more control lines run after the run's own."""
    sim.run(name, body, [f"tran {T_MAX:g} {t_stop:g} 0 {T_MAX:g} uic",
                         "let iout = -i(vout)", f"let isup = {isup}",
                         "let vrp = v(xdut.pb)-v(xdut.xptat.pr)", "let vrc = v(xdut.cb)",
                         f"wrdata {name}.txt {WAVES}"] + list(more))
    d = sim.table(f"{name}.txt")
    if d.ndim != 2 or d.shape[1] != 2 * N_WAVES:
        raise sim.SimError(f"{name}: data of shape {d.shape}, expected {2 * N_WAVES} columns")
    t = d[:, 0]
    if t[0] > 1e-9 or abs(t[-1] - t_stop) > 1e-9 or len(t) < t_stop / T_MAX:
        raise sim.SimError(f"{name}: run spans {t[0]:g}..{t[-1]:g} s with {len(t)} points")
    return np.column_stack([t] + [d[:, 2 * k + 1] for k in range(N_WAVES)])


def pin_codes(levels):
    """(s, l) from 12 pin levels in PINS order."""
    return tuple(sum(int(b) << k for k, b in enumerate(levels[j:j + 6])) for j in (0, 6))


def code_load(d, c, l, vdd):
    """Time of the code load after the ramp's end (s) from the ramp run's
    LOGIC table (wrdata pairs): the later of done's rise and the last pin's
    step to codes (c, l). Pins switch at half of v(vdd), done and fault at
    half the corner's vdd (their bridges' level). Raises SimError where the
    fault flag rose, the pins did not hold the fallback codes up to the
    reset release, or the codes came wrong or later than T_LOADED."""
    if d.ndim != 2 or d.shape[1] != 2 * N_LOGIC or d.shape[0] < 2:
        raise sim.SimError(f"logic table of shape {d.shape}, expected {2 * N_LOGIC} columns")
    if not np.isfinite(d).all():
        raise sim.SimError("logic table holds NaN or inf")
    t, v = d[:, 0], d[:, 1::2]
    supply, done, fault, pins = v[:, 0], v[:, 1], v[:, 2], v[:, 3:]
    high = pins > supply[:, None] / 2
    raised = np.nonzero(fault > vdd / 2)[0]
    if raised.size:
        raise sim.SimError(f"read path: fault rose at {t[raised[0]] * 1e6:.3f} us")
    t_release = T_RAMP + T_RESET
    k = np.nonzero((t >= T_RAMP) & (t < t_release))[0]
    if k.size == 0:
        raise sim.SimError("logic table holds no sample between the ramp's end and the reset release")
    held = {pin_codes(high[i]) for i in k}
    if held != {FALLBACK}:
        raise sim.SimError(f"read path: pins showed (s, l) = {sorted(held)} before the reset "
                           f"release, not the fallback {FALLBACK}")
    try:
        t_done = first_high(t, done, np.full_like(t, vdd), T_RAMP)
        t_pins = logic_settle_time(t, pins, supply, sim.bits(c) + sim.bits(l), T_RAMP)
    except MeasureError as e:
        raise sim.SimError(f"read path: {e}; pins end at (s, l) = {pin_codes(high[-1])}, "
                           f"expected ({c}, {l})") from None
    loaded = max(t_done, t_pins)
    if not loaded <= T_LOADED:
        raise sim.SimError(f"read path: codes loaded {loaded * 1e6:.3f} us after the ramp, "
                           f"later than {T_LOADED * 1e6:g} us")
    return loaded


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


def peak_output(w, t_from):
    """Largest output current (A) of a run from t_from on."""
    return float(w[w[:, 0] >= t_from, 1].max())


def worst(ratios):
    """The ratio farthest from 1."""
    return max(ratios, key=lambda r: abs(r - 1))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    temp = float(sim.env("SIGNOFF_TEMP"))
    t_start = time.time()
    vvp = compile_read_path()
    part = trim_part()
    c_star, l_star = part.c_star, part.l_star
    vdd = float(sim.env("SIGNOFF_VDD"))
    others = [v for v in SUPPLIES if abs(v - vdd) > 1e-6]
    sim.seed_guess(c_star, l_star, temp)
    ref = dc_reference(c_star, l_star, temp, vdd, others)
    idc = ref[vdd][0]
    print(f"idc_ua = {idc * 1e6:.5f}")

    # A refused part is far off 10 uA by what it is, not by a failed run;
    # it still settles into the band of its own DC output.
    if not abs(idc / TARGET - 1) <= IDC_TOL:
        text = (f"idc = {idc * 1e6:.4f} uA at (c, L) = ({c_star}, {l_star}), "
                f"{temp:g} C: more than {IDC_TOL:.0%} off {TARGET * 1e6:g} uA")
        if not part.refused:
            raise sim.SimError(text)
        print(f"note: {text}, a part the trim refused", file=sys.stderr)
    ramp = transient("startup_ramp", ramp_deck(c_star, l_star, vvp), T_RAMP + T_AFTER,
                     "-i(vsup)-i(vbuf)", [f"wrdata startup_ramp_logic.txt {LOGIC}"])
    runs = [("ramp", ramp, T_RAMP, ref[vdd])]
    for v in sorted([vdd] + others):
        name = f"release_{v:.2f}".replace(".", "v")
        w = transient(f"startup_{name}", release_deck(c_star, l_star, v), T_RELEASE)
        if abs(w[0, 1]) > BAND * idc:
            raise sim.SimError(f"{name} starts at {w[0, 1] * 1e6:.3f} uA, not at zero")
        runs.append((name, w, w[0, 0], ref[v]))
    print(f"startup: {time.time() - t_start:.0f} s from the trim to the last run", file=sys.stderr)

    found, errors = {}, []
    try:
        loaded = code_load(sim.table("startup_ramp_logic.txt"), c_star, l_star, vdd)
    except sim.SimError as e:
        errors.append(str(e))
    for name, w, t0, r in runs:
        try:
            found[name] = judge(name, w, t0, r)
        except sim.SimError as e:
            errors.append(str(e))
    # The uic start of a release charges every node capacitor at once, a
    # spike of 1-2 mA in the first 0.1 us that no supply ramp makes. The
    # ramp's leaves the pin cells out (1.2 mA at the code step, tt), but
    # not the circuit's own trim switches, which then add ~0.9 mA for less
    # than 1 ns and set the ramp's peak.
    peak = max(peak_supply(w, 0.0 if name == "ramp" else T_SKIP) for name, w, _, _ in runs)
    print(f"peak_idd_ua = {peak * 1e6:.3f}")
    # The ramp's first sample is an operating point at 0 V of supply with
    # the output node held at 0.9 V, not a start-up current.
    peaks = {name: peak_output(w, T_SKIP) for name, w, _, _ in runs}
    for name, value in peaks.items():
        print(f"{name}_peak_out_ua = {value * 1e6:.3f}")
    print(f"peak_out_ratio = {max(peaks.values()) / idc:.3f}")
    if errors:
        errors += [f"{k} alone settles in {v[0] * 1e6:.2f} us" for k, v in found.items()]
        raise sim.SimError("; ".join(errors))
    print(f"codes_loaded_us = {loaded * 1e6:.4f}")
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
