"""Runs the whole Cedaro circuit in ngspice for the command benches (trim,
startup). Each deck includes the corner's header ($SIGNOFF_HEADER: models,
temperature, seed, vdd) and the leaves ($SIGNOFF_NETLIST) that the sign-off
tool wrote, then the top, cells/cedaro.spice. A failed simulation raises.
"""
import os
import re
import subprocess
from pathlib import Path

from cedaro.measure import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
R_PIN = "1k"      # source impedance of every code pin
V_OUT = 0.9       # output node, V (the specification's reference point)


class SimError(RuntimeError):
    """ngspice failed or gave no usable data."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"${name} is not set: run this bench through signoff")
    return value


def bits(code):
    if not 0 <= int(code) <= 63:
        raise SimError(f"code {code} outside 0..63")
    return [(int(code) >> b) & 1 for b in range(6)]


def dut(c, l):
    """The whole circuit at slope code c and level code l: supply from {vdd},
    code pins driven to vdd or 0 through 1 k, output held at 0.9 V through
    1 k (v_out measures the output current, positive when sinking)."""
    lines = [f".include {ROOT}/cells/cedaro.spice",
             "vdd vdd 0 {vdd}"]
    for name, code in (("s", c), ("l", l)):
        for b, on in enumerate(bits(code)):
            lines.append(f".param {name}{b}v={on}")
            lines.append(f"v{name}{b} {name}{b}d 0 {{{name}{b}v*vdd}}")
            lines.append(f"r{name}{b} {name}{b}d {name}{b} {R_PIN}")
    lines += [f"vout outd 0 {V_OUT}", "rout outd out 1k",
              "xdut vdd 0 out s0 s1 s2 s3 s4 s5 l0 l1 l2 l3 l4 l5 cedaro"]
    return lines + NODESET + OPTIONS


# KLU and up to 200 Newton steps a sweep point: the two high-gain loops need
# more than the default 50 when a temperature sweep moves their VBE levels.
OPTIONS = [".option klu itl2=200"]


# Starting guess for the DC solver (tt, 27 C values, vdd-relative where a node
# hangs from vdd). Without it the first operating point of a cold or hot sweep
# can land on an unstable equilibrium of the two loops (a transient from there
# leaves it in ~50 us: doc/failures.md). It only guides the solver; the
# start-up bench shows that the circuit reaches this state by itself.
NODESET = [".nodeset v(xdut.vgp)={vdd-0.565} v(xdut.vgc)={vdd-0.535} "
           "v(xdut.vcp)={vdd-0.78} v(xdut.vcn)=0.79 v(xdut.vgl)={vdd-0.53} "
           "v(xdut.pa)=0.706 v(xdut.pb)=0.706 v(xdut.ca)=0.706 v(xdut.cb)=0.706 "
           "v(xdut.isum)=0.583 v(xdut.isnk)=0.583"]


def alter_codes(c, l):
    """ngspice control lines that set new codes in a running deck."""
    out = []
    for name, code in (("s", c), ("l", l)):
        out += [f"alterparam {name}{b}v={on}" for b, on in enumerate(bits(code))]
    return out + ["reset"]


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


def table(name):
    """A wrdata file of $SIGNOFF_DIR as an array."""
    return read_wrdata(Path(env("SIGNOFF_DIR")) / name)
