# ----------------------------------------------------------------------------
# blocks.py: block benches behind the Cedaro error model
# ----------------------------------------------------------------------------
"""Each block of the reference is simulated alone at this corner, at -40,
27 and 125 C, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

  devices  res_high_po at R_P's and R_C's sizes (design values, not read
           from the cores), and one pnp_05v5 at five emitter currents
  loops    each OTA with its own compensation, its offset read where its
           output sits at the gate voltage of the mirror it drives; the
           slope-trim mirror (the listed cell, extracted where drawn)
           against its 32-unit reference, and the sink's PTAT copy against
           R_P's source; the sink with the level-trim mirror. The mirrors
           are simulated at codes 0, 1, 2, .., 32 and 63 (all_codes)
  hinges   the curvature correction on the same two references, with
           I_C swept so that I_P/I_C runs over CURVE_RATIOS; each hinge's
           gain and knee ratio are fitted where it conducts (hinge_fit)

The loops run is fed by the devices run: its reference currents are the
I_P and I_C that the devices give (model.first_guess).
"""
import re

import numpy as np

from cedaro import sim

TEMPS   = (-40.0, 27.0, 125.0)
PNP_UA  = (0.2, 0.5, 1.0, 2.5, 5.0)     # emitter currents, uA: Q2 at I_P/8 to Q1 at 1.5 I_P
I_R_P   = 2.6e-6                        # A, resistor bench currents near the cores' own
I_R_C   = 1.7e-6
V_PR    = 0.70                          # V, R_P's low end (the Q2 group's emitter)
VOS_MAX = 0.02                          # V, an OTA further off is not balanced
CODES   = 64
MEASURED = (0, 1, 2, 4, 8, 16, 32, 63)  # codes simulated; the rest add up (all_codes)
SUM_TOL = 2e-3                          # the level sink node moves with the code: 0.06 % at 63, -40 C
CURVE_RATIOS = (0.85, 3.0)               # I_P/I_C span of the hinge bench
CURVE_POINTS = 25                        # its I_C steps, linear in I_C
HINGE_ON = 0.3                          # fit where a hinge gives over this share of its largest output

# The design, as the model assumes it (cells/cedaro_ptat.spice,
# cells/cedaro_ctat.spice, cells/cedaro.spice): a core that differs from it
# disagrees with the model.
R_P_WL  = (1.0, 63.0)
R_C_WL  = (1.0, 1239.0)
OTA1    = "ccw=40 ccl=40 rzl=1100 rdl=60"
OTA2    = "ccw=60 ccl=60 rzl=450 rdl=3000"

PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
RES = "sky130_fd_pr__res_high_po"


def tag(t):
    return f"m{-t:g}" if t < 0 else f"p{t:g}"


PRINTED = re.compile(r"^(\w+) = (\S+)$")


def printed(log):
    """{name: value} of the `print` lines of an ngspice log."""
    out = {}
    for line in log.splitlines():
        m = PRINTED.match(line.strip())
        if m:
            try:
                out[m[1].lower()] = float(m[2])
            except ValueError:
                raise sim.SimError(f"unreadable value in {line.strip()!r}") from None
    return out


def _need(values, name):
    if name not in values:
        raise sim.SimError(f"block bench printed no {name}")
    return values[name]


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def devices(temps=TEMPS):
    """{T: {"r_p": ohm, "r_c": ohm, "pnp": [(A, V), ...]}}."""
    body = ["vdd vdd 0 {vdd}",
            f"vpr pr 0 {V_PR}",
            f"irp 0 pb {I_R_P:g}",
            f"xrp pb pr 0 {RES} w={R_P_WL[0]:g} l={R_P_WL[1]:g}",
            f"irc 0 cb {I_R_C:g}",
            f"xrc cb 0 0 {RES} w={R_C_WL[0]:g} l={R_C_WL[1]:g}"]
    for k, ua in enumerate(PNP_UA):
        body += [f"ie{k} 0 e{k} {ua:g}u", f"xq{k} 0 0 e{k} {PNP}"]
    control = ["set numdgt=10"]
    for t in temps:
        s = tag(t)
        control += [f"option temp={t:g}", "op",
                    f"let rp_{s} = (v(pb)-v(pr))/{I_R_P:g}",
                    f"let rc_{s} = v(cb)/{I_R_C:g}"]
        control += [f"let ve{k}_{s} = v(e{k})" for k in range(len(PNP_UA))]
        control.append("print " + " ".join([f"rp_{s}", f"rc_{s}"] +
                                           [f"ve{k}_{s}" for k in range(len(PNP_UA))]))
    values = printed(sim.run("blocks_devices", body, control))
    out = {}
    for t in temps:
        s = tag(t)
        out[t] = {"r_p": _need(values, f"rp_{s}"), "r_c": _need(values, f"rc_{s}"),
                  "pnp": [(ua * 1e-6, _need(values, f"ve{k}_{s}")) for k, ua in enumerate(PNP_UA)]}
        if not (5e3 < out[t]["r_p"] < 80e3 and 1e5 < out[t]["r_c"] < 2e6):
            raise sim.SimError(f"resistor bench at {t:g} C: R_P {out[t]['r_p']:.4g}, "
                               f"R_C {out[t]['r_c']:.4g} ohm")
    return out


# ----------------------------------------------------------------------------
# Loops: OTA offsets, slope and level mirrors
# ----------------------------------------------------------------------------
def _bias():
    return ["vdd vdd 0 {vdd}",
            "",
            "* bias: the core PMOS as a diode at I_P sets vgp, from which",
            "* cedaro_bias makes the OTA tails, vcp and vcn as in the circuit",
            "iref vgpf 0 2.6u",
            sim.mos("xref", "vgpf", "vgpf", "vdd", "pfet_01v8_lvt", 54, 6),
            "xbias vdd 0 vgpf vcp vcn ib1 ib2 ibo2 cedaro_bias"]


def _ota_deck():
    """Each OTA's input held by a bench loop that sets vid = target - out:
    with the OTA's gain over 70 dB the output sits within ~Vos of the
    target, so vid is the offset to ~Vos/A."""
    return _bias() + [
        "",
        "* OTA1 and OTA2 at the sensed VBE, outputs at their mirror's gate",
        "vcm  cm 0 0.7",
        "evid1 in1 cm vgpf out1 1",
        "evid2 in2 cm vgc out2 1",
        f"xo1 vdd 0 in1 cm out1 ib1 ib1 cedaro_ota {OTA1}",
        f"xo2 vdd 0 in2 cm out2 ib2 ibo2 cedaro_ota {OTA2}",
        "",
        "* vgc target: the slope reference's 32 units as one diode at I_C",
        sim.mos("xrefc", "vgc", "vgc", "vdd", "pfet_01v8_lvt", 36.48, 6),
        "iic vgc 0 1.7u",
        ".option reltol=1e-6"]


def _pins(names):
    out = ["", "* code pins through 1 k"]
    for name in names:
        for b in range(6):
            out += [f"v{name}{b} {name}{b}d 0 0", f"r{name}{b} {name}{b}d {name}{b} {sim.R_PIN}"]
    return out


def _indexed_pins(name, vdd):
    """Code pins through 1 k, each bit a table of the index source vidx:
    at vidx = k the pins hold MEASURED[k], so that one DC sweep of vidx
    (code_sweep) steps the codes by continuation. The slope bench's eight
    codes took 2,357 Newton steps swept against 5,452 as an op each, every
    op through dynamic gmin stepping (tt, 27 C); the mirror's code steps
    agreed within 4e-6 at -40, 27 and 125 C. Not for the level bench: there
    every swept point fell back to gmin stepping, and at 125 C the swept
    points sat 57e-6 off the ops, its code steps up to 0.55 % (guessed_runs
    serves it)."""
    out = ["", "* code pins through 1 k, stepped by the index vidx", "vidx idx 0 0"]
    for b in range(6):
        table = " ".join(f"({k},{vdd * ((code >> b) & 1):g})" for k, code in enumerate(MEASURED))
        out += [f"e{name}{b} {name}{b}d 0 TABLE {{V(idx)}} = {table}",
                f"r{name}{b} {name}{b}d {name}{b} {sim.R_PIN}"]
    return out


def code_sweep():
    """The DC sweep of vidx over MEASURED; the stop lies half a step past
    the last index, as rounding of the step could drop it."""
    return f"dc vidx 0 {len(MEASURED) - 0.5:g} 1"


def _slope_deck(vdd):
    lines = _bias() + ["",
                       "* vgc: the slope reference, 32 units as in cedaro_ctat, their",
                       "* cascodes' drains held at VBE3 as R_C's top is (vcb). A bench loop",
                       "* (hgc, 10 M) sets vgc near I_C; the reference current itself is",
                       "* I_C plus what vcb carries. A diode-connected reference had its",
                       "* cascodes at 0.55 V instead of ~1 V and read the ratio 1.7 % high",
                       "* at ff, 1.98 V, 125 C. With a gain of 1e10 Newton took the gate to",
                       "* -17 kV at ss, -40 C, where the model gives almost no current."]
    for u in range(32):
        lines.append(sim.mos(f"xmr_{u}", f"nr_{u}", "vgc", "vdd", "pfet_01v8_lvt", 1.14, 6))
        lines.append(sim.mos(f"xcr_{u}", "cbr", "vcp", f"nr_{u}", "pfet_01v8_lvt", 0.42, 1))
    lines += ["vcb  cbr 0 0.7",
              "iic  cbr 0 1.7u",
              "vgr  gr  vdd -0.55",
              "hgc  vgc gr vcb 1e7",
              "",
              "* the sink's PTAT copy against R_P's source: both 54/6 with their",
              "* cascodes, R_P's drain held at pb (vpb) and set near I_P by a bench",
              "* loop (hgp, as hgc), the copy's drain at the sum's level (vcopy)",
              sim.mos("xm2",  "c2",  "vgpc", "vdd", "pfet_01v8_lvt", 54, 6),
              sim.mos("xm2c", "pbr", "vcp",  "c2",  "pfet_01v8_lvt", 18, 2),
              sim.mos("xmp",  "cp",  "vgpc", "vdd", "pfet_01v8_lvt", 54, 6),
              sim.mos("xmpc", "cpi", "vcp",  "cp",  "pfet_01v8_lvt", 18, 2),
              "vpb  pbr 0 0.7",
              "ipb  pbr 0 2.6u",
              "vgr2 gr2 vdd -0.6",
              "hgp  vgpc gr2 vpb 1e7",
              "vcopy cpi sv 0",
              "",
              "* slope mirror into isum held at the sink diode's voltage (replica",
              "* nfet_01v8 40/4 at the sum), read by vsum",
              sim.mos("xsk", "sk", "sk", "0", "nfet_01v8", 40, 4),
              "isk 0 sk 5u",
              "esum sv 0 sk 0 1",
              "vsum sd sv 0",
              "rsum isum sd 10",
              "xslope vdd 0 vgc vcp isum s0 s1 s2 s3 s4 s5 cedaro_slope_dac",
              "",
              "* curvature hinges on the same references, outputs at the sum's level",
              "xcurve vdd 0 vgpc vgc vcp vcn ihot icold cedaro_curve",
              "vhot ihot sv 0",
              "vcold icold sv 0"]
    return lines + _indexed_pins("s", vdd) + [".option reltol=1e-6"]


def _level_deck():
    lines = _bias() + ["",
                       "* sink and level mirror: the sum fed by a source, the sink's own",
                       "* PTAT copy held off 0.3 V beyond its source. With its gate at vdd",
                       "* the 54/6 lvt copy leaked ~25 nA into the sum at ff, 125 C, and the",
                       "* ratio read 0.45 % high. Output held at 0.9 V.",
                       "iis 0 isin 5u",
                       "vgoff goff vdd 0.3",
                       "xsink vdd 0 goff vcp vcn isin vgl isnk iout cedaro_sink",
                       "xlevel vdd 0 vgl vcp isnk l0 l1 l2 l3 l4 l5 cedaro_level_dac",
                       "vout outd 0 0.9",
                       "rout outd iout 1k"]
    return lines + _pins("l") + [".option reltol=1e-6"]


GUESS_MIN = 20                          # nodes a block bench's guess must hold


def guessed_runs(name, body, steps, mirror, pins):
    """A mirror bench run a temperature from a guess of its own. steps:
    (tag, set-up lines, measuring lines) a temperature. A first run solves
    the deck at each temperature after its set-up, the pins at code 0, and
    keeps its node voltages; each temperature's run then starts every
    operating point from them (block_guess). From nothing each code's
    operating point went through dynamic gmin stepping: the level bench's 24
    took 21,110 Newton steps at tt, from the guess 3,072 in all, the output
    currents within 1e-7 and every code step within 3e-7 of the former at
    -40, 27 and 125 C. Not for the slope bench, whose code sweep
    (code_sweep) went through gmin stepping more often from such a guess."""
    first = []
    for t, setup, _ in steps:
        first += setup + ["op", f"wrnodev {name}_{t}.ic"]
    sim.run(f"{name}_guess", body, first)
    for t, setup, measure in steps:
        guess = block_guess(sim.Path(sim.env("SIGNOFF_DIR")) / f"{name}_{t}.ic", mirror, pins)
        sim.run(f"{name}_{t}", body + guess, ["set appendwrite"] + setup + measure)


def block_guess(path, mirror, pins):
    """.nodeset lines from a wrnodev file (sim.guess_lines), the nodes under
    the prefix mirror and the code pins (pins0 .. pins5, pins0d .. pins5d)
    left out: they follow the code."""
    return sim.guess_lines(path, skip=(mirror,), nodes=rf"(?!{pins}[0-5]d?\))[^)\s]+",
                           least=GUESS_MIN)


def loops(est, temps=TEMPS):
    """est: {T: (I_P, I_C, VBE3, I_sum)} from the devices run. Returns
    {T: {"vos1": V, "vos2": V, "k": 64 ratios of the slope mirror's output
    to its reference current, "g": 64 ratios of iout to twice the sum,
    "a_s": the sink's PTAT copy over R_P's source}}."""
    vdd = float(sim.env("SIGNOFF_VDD"))
    slope = ["set appendwrite"]
    level = []                              # (tag, set-up lines, measuring lines) a temperature
    for t in temps:
        i_p, i_c, vbe, i_sum = est[t]
        s = tag(t)
        slope += [f"option temp={t:g}",
                  f"alter iref dc = {i_p:.6e}", f"alter iic dc = {i_c:.6e}",
                  f"alter ipb dc = {i_p:.6e}", f"alter vpb dc = {vbe:.6f}", f"alter vcb dc = {vbe:.6f}",
                  f"alter isk dc = {i_sum:.6e}",
                  code_sweep(), f"wrdata slope_{s}.txt i(vsum) i(vcopy) i(vcb) i(vpb)"]
        set_l = [f"option temp={t:g}", f"alter iref dc = {i_p:.6e}", f"alter iis dc = {i_sum:.6e}"]
        run_l = []
        for code in MEASURED:
            run_l += [f"alter vl{b} dc = {vdd * ((code >> b) & 1):g}" for b in range(6)]
            run_l += ["op", f"wrdata level_{s}.txt i(vout) v(isin)"]
        # one DC sweep: a fresh operating point a step cost ~1 s each. The
        # stop lies half a step past the last point, which rounding of the
        # step otherwise dropped (ss_cold, 27 C).
        lo, hi = i_p / CURVE_RATIOS[1], i_p / CURVE_RATIOS[0]
        step = (hi - lo) / (CURVE_POINTS - 1)
        slope += [f"dc iic {lo:.6e} {hi + step / 2:.6e} {step:.6e}",
                  f"wrdata curve_{s}.txt i(vhot) i(vcold) i(vcb) i(vpb)"]
        level.append((s, set_l, run_l))
    sim.run("blocks_slope", _slope_deck(vdd), slope)
    guessed_runs("blocks_level", _level_deck(), level, "xlevel.", "l")

    ota = ["set numdgt=10"]
    for t in temps:
        i_p, i_c, vbe, _ = est[t]
        s = tag(t)
        ota += [f"option temp={t:g}",
                f"alter iref dc = {i_p:.6e}", f"alter iic dc = {i_c:.6e}",
                f"alter vcm dc = {vbe:.6f}", "op",
                f"let vos1_{s} = v(in1)-v(cm)", f"let vos2_{s} = v(in2)-v(cm)",
                f"let err1_{s} = v(out1)-v(vgpf)", f"let err2_{s} = v(out2)-v(vgc)",
                f"print vos1_{s} vos2_{s} err1_{s} err2_{s}"]
    values = printed(sim.run("blocks_ota", _ota_deck(), ota))

    out = {}
    for t in temps:
        i_p, i_c, vbe, i_sum = est[t]
        s = tag(t)
        d, e = sim.table(f"slope_{s}.txt"), sim.table(f"level_{s}.txt")
        if d.shape != (len(MEASURED), 8) or e.shape != (len(MEASURED), 4):
            raise sim.SimError(f"{t:g} C: mirror tables of shape {d.shape}, {e.shape}, expected "
                               f"({len(MEASURED)}, 8) and ({len(MEASURED)}, 4)")
        i_ref, i_r_p = i_c + d[:, 5], i_p + d[:, 7]
        if np.abs(d[:, 5]).max() > 0.05 * i_c or np.abs(d[:, 7]).max() > 0.05 * i_p:
            raise sim.SimError(f"{t:g} C: a reference loop missed its current by "
                               f"{np.abs(d[:, 5]).max():.3g}, {np.abs(d[:, 7]).max():.3g} A")
        k = all_codes(d[:, 1] / i_ref, f"slope mirror at {t:g} C")
        g = all_codes(-e[:, 1] / (2 * i_sum), f"level mirror at {t:g} C")
        a_s = d[:, 3] / i_r_p
        if np.ptp(a_s) > 1e-4 or not 0.9 < a_s[0] < 1.1:
            raise sim.SimError(f"copy bench at {t:g} C: sink copy {a_s.min():.5f}..{a_s.max():.5f} of I_P")
        h = sim.table(f"curve_{s}.txt")
        if h.shape != (CURVE_POINTS, 8):
            raise sim.SimError(f"{t:g} C: hinge table of shape {h.shape}, expected ({CURVE_POINTS}, 8)")
        curve = hinge_fit(i_p + h[:, 7], h[:, 0] + h[:, 5], h[:, 1], h[:, 3])
        row = {"k": k, "g": g, "a_s": float(a_s[0]), "curve": curve}
        for j in (1, 2):
            vos, err = _need(values, f"vos{j}_{s}"), _need(values, f"err{j}_{s}")
            if not (abs(vos) < VOS_MAX and abs(err) < VOS_MAX):
                raise sim.SimError(f"OTA{j} at {t:g} C: input {vos * 1e3:.3f} mV, output "
                                   f"{err * 1e3:.1f} mV off its target: not balanced")
            row[f"vos{j}"] = vos
        out[t] = row
        _check_mirrors(t, k, g)
    return out


def hinge_fit(i_p, i_c, hot, cold, on=HINGE_ON):
    """Gains and knee ratios of the two hinges from their outputs (A, into
    the sum) at reference currents i_p and i_c:
        hot  = sH (I_P - bH I_C),  cold = sL (bL I_C - I_P)
    each fitted by least squares where it gives over `on` of its largest
    output, since the knee itself is rounded by the diode's weak inversion.
    Returns {"s_hot", "b_hot", "s_cold", "b_cold"}."""
    i_p, i_c, hot, cold = (np.asarray(x, float) for x in (i_p, i_c, hot, cold))
    if not (i_p.shape == i_c.shape == hot.shape == cold.shape and i_p.ndim == 1):
        raise sim.SimError("hinge bench: columns of unequal length")
    if not all(np.all(np.isfinite(x)) for x in (i_p, i_c, hot, cold)):
        raise sim.SimError("hinge bench: a current is NaN or infinite")
    out = {}
    for name, y, sign in (("hot", hot, 1.0), ("cold", cold, -1.0)):
        use = y > on * y.max()
        if use.sum() < 3 or not y.max() > 0:
            raise sim.SimError(f"hinge bench: the {name} hinge conducts at {use.sum()} of {len(y)} points")
        # y = sign s (I_P - b I_C): solve for s and s b
        m = np.column_stack([sign * i_p[use], -sign * i_c[use]])
        (gain, gain_b), *_ = np.linalg.lstsq(m, y[use], rcond=None)
        if not (0.005 < gain < 0.5 and 0.5 < gain_b / gain < 4.0):
            raise sim.SimError(f"hinge bench: the {name} hinge's gain {gain:.4g}, knee ratio "
                               f"{gain_b / gain:.4g} are not those of a working hinge")
        out[f"s_{name}"], out[f"b_{name}"] = float(gain), float(gain_b / gain)
    return out


def all_codes(measured, what):
    """The 64 codes' outputs from those at MEASURED (codes 0, 1, 2, 4, ..,
    32, 63): each switched unit conducts at every code and is only steered,
    so a code's output is code 0's plus its bit groups'. Code 63, measured,
    must equal its sum within SUM_TOL."""
    y = np.asarray(measured, float)
    if y.shape != (len(MEASURED),) or not np.all(np.isfinite(y)):
        raise sim.SimError(f"{what}: expected {len(MEASURED)} finite outputs")
    groups = y[1:7] - y[0]
    codes = np.arange(CODES)
    out = y[0] + sum(((codes >> b) & 1) * groups[b] for b in range(6))
    if abs(out[63] / y[7] - 1) > SUM_TOL:
        raise sim.SimError(f"{what}: code 63 gives {y[7]:.6g}, its groups add to {out[63]:.6g}")
    return out


def _check_mirrors(t, k, g):
    """Codes 63 of both mirrors near their design ratios: a cascode out of
    saturation or a swapped bit shows here."""
    if not 0.8 < k[63] / (63 / 32) < 1.2:
        raise sim.SimError(f"slope mirror at {t:g} C: code 63 gives {k[63]:.4f} of I_C")
    if not 0.8 < g[63] / (159 / 128) < 1.2 or not 0.8 < g[0] / 0.75 < 1.2:
        raise sim.SimError(f"level mirror at {t:g} C: codes 0, 63 give {g[0]:.4f}, {g[63]:.4f}")
