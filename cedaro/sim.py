# ----------------------------------------------------------------------------
# sim.py: ngspice runs of the whole Cedaro circuit
# ----------------------------------------------------------------------------
"""Decks of the command benches include the corner's header
($SIGNOFF_HEADER) and the leaves ($SIGNOFF_NETLIST), then cells/cedaro.spice.

ngspice runs with the project's start-up file (cedaro/ngspice/.spiceinit):
ngbehavior=spe, which keeps only each kit device's own model bin (a parse of
2 s in place of 10-17 s), and not the tool's ngbehavior=hsa, under which the
temperature sweeps of this circuit took 16x more Newton iterations.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from cedaro.measure import MeasureError, equilibrium_shift, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
R_PIN = "1k"      # source impedance of every code pin
V_OUT = 0.9       # output node, V (the specification's reference point)

# KLU, reltol 1e-5: at 1e-3 successive sweep points alternated by 0.2-0.5 %
# (ss, -40 C), and at 1e-4 an operating point at ss_cold sat 0.05 % off its
# equilibrium (I_P rests on a 42-54 mV difference). ngspice's default Newton
# limit: with 200 steps a sweep point every fresh operating point took
# twice as long in gmin stepping.
OPTIONS = [".option klu reltol=1e-5"]


# A loop has lost its operating point when an OTA's input error exceeds this:
# far above any offset (OTA2's sigma is ~5 mV with its 1 M degeneration, so
# a mismatch sample can show 10-15 mV), far below the hundreds of mV of an
# open loop.
LOOP_LOST_V = 0.05

# Where the first operating point lands on an unstable equilibrium (a loop
# lost), a run is made again with ngspice's optran: the operating point of
# each analysis then comes from a 300 us transient from zero, in which the
# start-up circuit brings the loops up as on the chip.
OPTRAN = ["optran 0 0 0 100n 300u 0"]


class SimError(RuntimeError):
    """ngspice failed or gave no usable data."""


class LoopLost(SimError):
    """A loop of the circuit lost its operating point in a run."""


# What a DC run writes for each point (wrdata): the output current and the
# two OTAs' input errors, columns (x, i(vout), x, pb-pa, x, cb-ca).
PROBES = "i(vout) v(xdut.pb)-v(xdut.pa) v(xdut.cb)-v(xdut.ca)"


def check_loops(d, what):
    """The largest OTA input error (V) over the rows of a PROBES table;
    raises LoopLost where a loop lost its operating point."""
    if d.ndim != 2 or d.shape[0] == 0 or d.shape[1] != 6:
        raise SimError(f"{what}: expected rows of 6 columns, got shape {d.shape}")
    err = float(abs(d[:, [3, 5]]).max())
    if not err <= LOOP_LOST_V:          # also a NaN
        raise LoopLost(f"{what}: a loop lost its operating point ({err * 1e3:.1f} mV at its OTA input)")
    return err


# The start-up detector's st as a share of the supply (wrdata pairs of ST).
# A point with st above half the supply has the kick on (design review
# R4-1) and fails the run.
ST = "v(xdut.xstart.st) v(vdd)"


def st_share(tag, tables, scale="C"):
    """Highest st over the supply in st tables (x, st, x, vdd), x a
    temperature (C) or time (s) as scale says; SimError where st is above
    half the supply at any point."""
    worst = None
    for d in tables:
        if d.ndim != 2 or d.shape[1] != 4 or d.shape[0] < 2:
            raise SimError(f"{tag}: st table of shape {d.shape}")
        share = d[:, 1] / d[:, 3]
        k = int(np.argmax(share))
        if worst is None or share[k] > worst[0]:
            worst = (float(share[k]), float(d[k, 0]))
    if not worst[0] <= 0.5:
        raise SimError(f"{tag}: st at {worst[0]:.2f} of the supply at {worst[1]:g} {scale}: "
                       "the start-up kick is on")
    return worst[0]


# Where an operating point is no equilibrium, it is solved again at reltol
# 1e-6: at a crossing of slow FETs, low resistors and 1.98 V the operating
# point at 1e-5 sat 0.035-0.05 % off the state that a transient from it
# settles to (OTA1's mirror node md 1 mV off), and at 1e-6 on it.
TIGHT = ["option reltol=1e-6"]

# Where every operating point fails, the point is settled by transient: each
# verification runs T_SETTLE from the operating point of the attempt that
# moved least, then kicks, and the state at T_SETTLE is the point (R4-4:
# plain, tight and optran points 0.17 % above the state that a transient
# reached). The line of SETTLE only sets the variable that verify_lines
# tests, so a job passes it on with its other first lines.
SETTLE = ["set settle"]
T_SETTLE = 300e-6


def with_retry(job, settle=True):
    """job(first_control_lines) once plainly; where a point was no
    equilibrium, once more at a tighter tolerance; where a loop was lost or
    the point is still no equilibrium, once more by optran; where that fails
    too (or ngspice fails in it), once more settled by transient from the
    best of them. The last error is raised where every way fails."""
    failed = []

    def attempt(first):
        try:
            return True, job(first)
        except (LoopLost, NotEquilibrium) as e:
            failed.append((first, e))
            return False, None

    done, out = attempt([])
    if not done and isinstance(failed[-1][1], NotEquilibrium):
        print(f"note: {failed[-1][1]}; operating point again at reltol 1e-6", file=sys.stderr)
        done, out = attempt(TIGHT)
    if done:
        return out
    print(f"note: {failed[-1][1]}; operating point again by transient", file=sys.stderr)
    try:
        done, out = attempt(OPTRAN)
    except SimError as e:
        if not settle:
            raise
        failed.append((OPTRAN, e))
    if done:
        return out
    if not settle:
        raise failed[-1][1]

    first = best_start(failed)
    print(f"note: {failed[-1][1]}; settled by a {T_SETTLE * 1e6:g} us transient from "
          f"the operating point {START_NAMES[tuple(first)]}", file=sys.stderr)
    return job(first + SETTLE)


START_NAMES = {(): "solved plainly", tuple(TIGHT): "at reltol 1e-6", tuple(OPTRAN): "by optran"}


def best_start(failed):
    """The first control lines of the attempt whose point moved least in its
    kicked transient; the plain attempt's where no point held its loops."""
    moved = [(e.moved, first) for first, e in failed if isinstance(e, NotEquilibrium)]
    return min(moved, key=lambda x: x[0])[1] if moved else []


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"${name} is not set: run this bench through signoff")
    return value


def mos(name, d, g, s, model, w, l):
    """A bench MOSFET line with its junctions (0.29 um of diffusion), body
    on vdd for a PMOS and on ground for an NMOS."""
    a, p = round(0.29 * w, 4), round(2 * (w + 0.29), 4)
    return (f"{name} {d} {g} {s} {'vdd' if 'pfet' in model else '0'} sky130_fd_pr__{model} "
            f"w={w:g} l={l:g} ad={a:g} as={a:g} pd={p:g} ps={p:g}")


def bits(code):
    if not 0 <= int(code) <= 63:
        raise SimError(f"code {code} outside 0..63")
    return [(int(code) >> b) & 1 for b in range(6)]


def nodeset(t=27.0):
    """Starting guess for the DC solver: the tt operating point at 27 C
    moved to temperature t (VBE falls ~1.8 mV/C, the PMOS VSG grows
    ~1.1 mV/C as it cools). It only guides the solver: every figure comes
    from a point that verify_lines shows to be an equilibrium."""
    vbe = 0.706 - 1.8e-3 * (t - 27)
    vsg = 1.1e-3 * (27 - t)
    return [f".nodeset v(xdut.vgp)={{vdd-{0.565 + vsg:.3f}}} v(xdut.vgc)={{vdd-{0.535 + vsg:.3f}}} "
            f"v(xdut.vcp)={{vdd-{0.78 + vsg:.3f}}} v(xdut.vcn)=0.79 v(xdut.vgl)={{vdd-{0.53 + vsg:.3f}}} "
            f"v(xdut.pa)={vbe:.3f} v(xdut.pb)={vbe:.3f} v(xdut.ca)={vbe:.3f} v(xdut.cb)={vbe:.3f} "
            "v(xdut.isum)=0.583 v(xdut.isnk)=0.583"]


def dut(c, l, t=27.0, follow=False, kick=False, guess=None):
    """The whole circuit at slope code c and level code l: supply from
    {vdd}, output held at 0.9 V through 1 k (the output current is
    -i(vout)). Code pins through 1 k from sources at 0 or {vdd}; with
    follow, from sources that follow the supply node, as logic on the same
    supply would drive them. With kick, two current pulses pull 0.3 uA
    from vgp and vgc for 1 us at 1 us into a transient (zero in DC): the
    perturbation of verify_lines. guess: .nodeset lines in place of the
    starting guess kept for t."""
    lines = [f".include {ROOT}/cells/cedaro.spice",
             "vdd vdd 0 {vdd}"]
    for name, code in (("s", c), ("l", l)):
        for b, on in enumerate(bits(code)):
            lines.append(f".param {name}{b}v={on}")
            if follow:
                lines.append(f"e{name}{b} {name}{b}d 0 vdd 0 {{{name}{b}v}}")
            else:
                lines.append(f"v{name}{b} {name}{b}d 0 {{{name}{b}v*vdd}}")
            lines.append(f"r{name}{b} {name}{b}d {name}{b} {R_PIN}")
    lines += [f"vout outd 0 {V_OUT}", "rout outd out 1k",
              "xdut vdd 0 out s0 s1 s2 s3 s4 s5 l0 l1 l2 l3 l4 l5 cedaro"]
    if kick:
        lines += KICKS
    if guess is None:
        guess = GUESS.get(float(t), nodeset(t))
    return lines + list(guess) + OPTIONS


# ---- starting guess ----
# ngspice solves every operating point, and the first points of every dc
# sweep, afresh from the .nodeset lines. From the coarse guess of nodeset()
# an operating point took ~3,300 Newton iterations of gmin and source
# stepping (7 s) and the start of each temperature sweep ~10,000 (23 s);
# from the node voltages of a solved point of the same part at another
# code, the trim mirrors' own nodes left out (their switches follow the
# code's bits), 19 and ~450 (tt, 27 C, code 16 to 44, the same currents).
GUESS = {}                                  # temperature, C -> .nodeset lines
GUESS_SKIP = ("xdut.xslope.", "xdut.xlevel.")


def guess_lines(path, skip=GUESS_SKIP, nodes=r"xdut\.[^)\s]+", least=50):
    """The node voltages that wrnodev wrote, as .nodeset lines: the nodes
    whose names match the pattern nodes (the circuit's, by default), those
    under the prefixes in skip left out. Fewer than least nodes, or a value
    that is no number, fails."""
    out = []
    for x in Path(path).read_text().splitlines():
        m = re.fullmatch(rf"\.ic v\(({nodes})\) = (\S+)", x.strip())
        if m and not m[1].startswith(tuple(skip)):
            float(m[2])                     # ValueError on a garbled value
            out.append(f".nodeset v({m[1]})={m[2]}")
    if len(out) < least:
        raise SimError(f"{Path(path).name}: only {len(out)} circuit nodes")
    return out


def seed_guess(c, l, temp=27.0):
    """Unless there is a guess at temp already: solves (c, l) at temp from
    the guess in use, verifies it (verify_lines) and keeps its node voltages
    as the guess of every later deck of this process at temp (with_retry's
    ways if the first fails).
    Only a guess: each figure still comes from its own verified point. A
    point that fails them all leaves the guess as it was, with a note."""
    if float(temp) in GUESS:
        return
    tag = f"guess_{temp:g}"

    def job(first):
        run(tag, dut(c, l, temp, follow=True, kick=True),
            list(first) + verify_lines(tag, temp) + [f"wrnodev {tag}.ic"])
        check_verified(tag)

    try:
        with_retry(job)
    except (LoopLost, NotEquilibrium) as e:
        print(f"note: no starting guess at {temp:g} C: {e}", file=sys.stderr)
        return
    GUESS[float(temp)] = guess_lines(Path(env("SIGNOFF_DIR")) / f"{tag}.ic")


# ---- verified operating points ----
# An operating point counts only once a kicked transient from it returns to
# it: 60 us of transient from the operating point (its first sample), in
# which the kick of dut() moves the output by several %, and whose last
# sample must lie within 0.02 % of the first.
# An unstable equilibrium, or a point the solver left unconverged (design
# review R3-3: 8.381 uA with a 22.6 mV CTAT loop error, 8.414 uA after a
# transient), fails. The loop-error bound of check_loops is a first screen.
KICK_A = "0.3u"


def kick_pulse(delay):
    return f"0 {KICK_A} {delay:g} 0.1u 0.1u 1u 1"


KICKS = [f"ikick{x} xdut.vg{x} 0 dc 0 pulse({kick_pulse(1e-6)})" for x in "pc"]
T_VERIFY = 60e-6
T_STEP = 0.5e-6
EQ_TOL = 2e-4


class NotEquilibrium(SimError):
    """An operating point that the circuit does not hold; moved is how far
    its kicked transient ended from it (relative)."""

    def __init__(self, message, moved=float("inf")):
        super().__init__(message)
        self.moved = moved


def verify_lines(tag, temp, pre=(), more=0.0, step=T_STEP):
    """Control lines: the kicked transient at temp from its operating point
    (after the lines in pre, e.g. an alter of the supply), or, where SETTLE
    came first in the run, from the state T_SETTLE after it, the kicks
    moved there. A separate op command would cost a second solve: ngspice
    starts every operating point afresh from the .nodeset guess. A dc sweep
    must not follow these lines in the same run without a reset: after a
    transient, a temperature sweep started 8 % high (tt, 27 C, codes 16 and
    44); sweeps come first. more (s) runs the transient on past the
    verification, for a bench's own stimulus; step is the largest time step
    (s), which the bench must then pass to check_verified too."""
    settled = [f"alter @ikick{x}[pulse] = [ {kick_pulse(T_SETTLE + 1e-6)} ]" for x in "pc"]
    return ([f"option temp={temp:g}"] + list(pre) +
            ["if $?settle"] + settled +
            [f"tran 0.2u {T_SETTLE + T_VERIFY + more:g} {T_SETTLE:g} {step:g}",
             "else",
             f"tran 0.2u {T_VERIFY + more:g} 0 {step:g}",
             "end",
             f"wrdata {tag}_tr.txt {PROBES}"])


def check_verified(tag, step=T_STEP):
    """Reads what verify_lines wrote: the output current (A, sinking
    positive) at a verified operating point, or NotEquilibrium / LoopLost.
    A settled run's first sample lies within one step after T_SETTLE. Where
    the transient ran on past the verification (verify_lines' more), only
    its first T_VERIFY is judged, and a sample must fall at its end."""
    tr = table(f"{tag}_tr.txt")
    if tr.ndim == 2 and tr.shape[0] > 0:
        start = T_SETTLE if tr[0, 0] >= T_SETTLE else 0.0
        tr = tr[tr[:, 0] <= start + T_VERIFY + 1e-12]
    if tr.ndim != 2 or tr.shape[0] == 0:
        raise SimError(f"{tag}: no kicked transient in its table")
    check_loops(tr[:1], f"{tag} operating point")
    check_loops(tr[-1:], f"{tag} end of the kicked transient")
    t0, t1 = tr[0, 0], tr[-1, 0]
    if tr.shape[0] < 20 or not 0 <= t0 - start < step or abs(t1 - start - T_VERIFY) > 1e-9:
        raise SimError(f"{tag}: kicked transient spans {t0:g}..{t1:g} s, {tr.shape[0]} points")
    try:
        equilibrium_shift(-tr[0, 1], -tr[:, 1], EQ_TOL)
    except MeasureError as e:
        moved = float(abs(tr[-1, 1] / tr[0, 1] - 1)) if tr[0, 1] else float("inf")
        raise NotEquilibrium(f"{tag}: {e}", moved if moved >= 0 else float("inf")) from None
    return -tr[0, 1]


def alter_codes(c, l):
    """ngspice control lines that set new codes in a running deck whose
    pins follow the supply (dut with follow): each pin source's gain. No
    reset, which reparses the deck (9-13 s of subcircuit and parameter
    expansion with the kit's models)."""
    out = []
    for name, code in (("s", c), ("l", l)):
        out += [f"alter e{name}{b} gain={on}" for b, on in enumerate(bits(code))]
    return out


def run(name, body, control):
    """Writes NAME.sp in $SIGNOFF_DIR and runs it; returns the log text."""
    work = Path(env("SIGNOFF_DIR"))
    deck = [f"* cedaro {name}", f".include {env('SIGNOFF_HEADER')}",
            f".include {env('SIGNOFF_NETLIST')}"] + body + \
        [".control", "set num_threads=1"] + control + [".endc", ".end"]
    path = work / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    p = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True,
                       text=True, timeout=1800,
                       env=dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "cedaro" / "ngspice")))
    log = p.stdout + p.stderr
    (work / f"{name}.log").write_text(log)
    bad = re.search(r"^.*(error|singular|timestep too small|no convergence).*$", log,
                    re.I | re.M)
    if p.returncode != 0 or bad:
        raise SimError(f"{name}: ngspice failed: {bad.group(0) if bad else p.returncode}")
    return log


def bench_main(main, name):
    """Runs a command bench's main(): exit 1 with the reason on any failure of
    a simulation, a measurement or the trim procedure (all ValueError or
    SimError), never a figure then."""
    try:
        sys.exit(main())
    except (SimError, ValueError) as e:
        print(f"{name} failed: {e}", file=sys.stderr)
        sys.exit(1)


def table(name):
    """A wrdata file of $SIGNOFF_DIR as an array."""
    return read_wrdata(Path(env("SIGNOFF_DIR")) / name)
