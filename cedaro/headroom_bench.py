# ----------------------------------------------------------------------------
# headroom_bench.py: VSD of each mirror's reference and copy
# ----------------------------------------------------------------------------
"""Bench 'headroom' (design review R5-6): for each mirror of the circuit,
the drain-source voltage of its reference's main device and of a copy, the
copy's current over the reference's, and the saturation margin of every
main device and cascode listed, at -40 and 125 C and at the two ends of the
trim range that a part may use (codes 4/4 and 59/59). Every figure comes
from the first sample of a kicked transient that shows the operating point
to be an equilibrium (sim.verify_lines).

The bench runs at fixed codes, not at a trimmed part's. Slope codes 40 and
52 bracket every trimmed part of the corners, crossings and samples (44 to
51), and level codes 4 and 59 are the ends that a part may use with 4
codes spare, so a trimmed part's currents lie between the two points.
"""
import sys
from dataclasses import dataclass

import numpy as np

from cedaro import sim

CODES = ((40, 4), (52, 59))
VT_PER_K = 1.380649e-23 / 1.602176634e-19
TEMPS = (-40.0, 125.0)
PMOS, NMOS, PMOS_HV = "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8"


@dataclass(frozen=True)
class Device:
    """A main device of a mirror and its cascode: main is the instance
    path under xdut, node the main's drain under xdut, cascode_out the
    cascode's drain (a node of the bench)."""
    main: str
    model: str
    node: str
    cascode_out: str

    @property
    def pmos(self):
        return "pfet" in self.model

    def vsd(self):
        """ngspice expression of the main's |VDS|."""
        return f"v(vdd)-v(xdut.{self.node})" if self.pmos else f"v(xdut.{self.node})"

    def cascode_vsd(self):
        a, b = f"v(xdut.{self.node})", f"v({self.cascode_out})"
        return f"{a}-{b}" if self.pmos else f"{b}-{a}"

    def current(self):
        return f"@m.xdut.{self.main}.msky130_fd_pr__{self.model}[id]"


# Mirrors: the reference and one copy of each, every pair of equal size.
# The hot hinge's slope units and vgp copy, and the cold hinge's vgp copy,
# are switched off by their own knee over part of the range, so the vgc
# line is read at the cold hinge's units, which always conduct.
MIRRORS = {
    "vgp":  (Device("xptat.xm1",   PMOS,    "xptat.c1",    "xdut.pa"),
             Device("xsink.xmp",   PMOS,    "xsink.cp",    "xdut.isum")),
    "vgc":  (Device("xctat.xmr_0", PMOS,    "xctat.nr_0",  "xdut.cb"),
             Device("xcurve.xmc0", PMOS,    "xcurve.nc0",  "xdut.xcurve.nc")),
    "vgl":  (Device("xsink.xmr_0", PMOS_HV, "xsink.nr_0",  "xdut.vgl"),
             Device("xlevel.xmf_0", PMOS_HV, "xlevel.nf_0", "xdut.isnk")),
    "isum": (Device("xsink.xna",   NMOS,    "xsink.na",    "xdut.isum"),
             Device("xsink.xnb",   NMOS,    "xsink.nb",    "xdut.vgl")),
    "isnk": (Device("xsink.xnc",   NMOS,    "xsink.nc",    "xdut.isnk"),
             Device("xsink.xnd1",  NMOS,    "xsink.nd1",   "out")),
    "hot":  (Device("xcurve.xnp",  NMOS,    "xcurve.npm",  "xdut.xcurve.np"),
             Device("xcurve.xnh",  NMOS,    "xcurve.khm",  "xdut.xcurve.kh")),
    "cold": (Device("xcurve.xnc",  NMOS,    "xcurve.ncm",  "xdut.xcurve.nc"),
             Device("xcurve.xnl",  NMOS,    "xcurve.kcm",  "xdut.xcurve.kc")),
}


def columns():
    """(name, expression) of every value read, in wrdata's order."""
    out = []
    for mirror, pair in MIRRORS.items():
        for role, dev in zip(("ref", "copy"), pair):
            out += [(f"{mirror}_{role}_vsd", dev.vsd()),
                    (f"{mirror}_{role}_casc", dev.cascode_vsd()),
                    (f"{mirror}_{role}_id", dev.current())]
    return out


def read_point(path):
    """{name: value} from the first row of a wrdata table of columns():
    the operating point that the kicked transient verified."""
    names = [n for n, _ in columns()]
    d = sim.read_wrdata(path)
    if d.ndim != 2 or d.shape[1] != 2 * len(names) or d.shape[0] < 1:
        raise sim.SimError(f"{path}: expected {2 * len(names)} columns, got shape {d.shape}")
    row = d[0, 1::2]
    if not np.all(np.isfinite(row)):
        raise sim.SimError(f"{path}: a value is NaN or infinite")
    return dict(zip(names, row))


def judge(points):
    """Figures over points, a list of (temp C, {name: value}):
    per mirror the largest |VSD copy - VSD ref| (V) and |I copy / I ref - 1|,
    and the least main and cascode VSD over VT of every device."""
    out, sat_main, sat_casc = {}, [], []
    for mirror in MIRRORS:
        dv, err = [], []
        for t, p in points:
            vt = VT_PER_K * (t + 273.15)
            ref_i, copy_i = p[f"{mirror}_ref_id"], p[f"{mirror}_copy_id"]
            if ref_i == 0 or np.sign(ref_i) != np.sign(copy_i):
                raise sim.SimError(f"{mirror}: reference {ref_i:g} A against copy {copy_i:g} A")
            dv.append(p[f"{mirror}_copy_vsd"] - p[f"{mirror}_ref_vsd"])
            err.append(copy_i / ref_i - 1)
            for role in ("ref", "copy"):
                sat_main.append((p[f"{mirror}_{role}_vsd"] / vt, f"{mirror} {role} main at {t:g} C"))
                sat_casc.append((p[f"{mirror}_{role}_casc"] / vt, f"{mirror} {role} cascode at {t:g} C"))
        k = int(np.argmax(np.abs(dv)))
        j = int(np.argmax(np.abs(err)))
        out[f"{mirror}_dvsd_mv"] = dv[k] * 1e3
        out[f"{mirror}_ratio_pct"] = err[j] * 100
    out["dvsd_mv"] = max(abs(out[f"{m}_dvsd_mv"]) for m in MIRRORS)
    out["ratio_pct"] = max(abs(out[f"{m}_ratio_pct"]) for m in MIRRORS)
    out["main_vsd_vt"], worst_main = min(sat_main)
    out["casc_vsd_vt"], worst_casc = min(sat_casc)
    return out, worst_main, worst_casc


def guess_at(t, c, l):
    """.nodeset lines of the state at t (C), reached by a temperature sweep
    from 27 C at codes c, l, as the trim's sweeps reach it. A fresh
    operating point at 125 C (ss_cold) lost a loop, and the ones after it
    were no equilibrium until a 300 us settling transient."""
    tag = f"walk_{t:g}"
    step = 2 if t > 27 else -1
    sim.run(tag, sim.dut(c, l, 27.0, follow=True), [f"dc temp 27 {t:g} {step}", f"wrnodev {tag}.ic"])
    return sim.guess_lines(sim.Path(sim.env("SIGNOFF_DIR")) / f"{tag}.ic", skip=())


def run_codes():
    """Verified points at each code pair and temperature: [(temp, {name: value})].
    Each temperature has its own deck, started from a state that a
    temperature sweep from 27 C reached at the first code pair."""
    names = " ".join(e for _, e in columns())
    saves = " ".join(d.current() for pair in MIRRORS.values() for d in pair)
    c0, l0 = CODES[0]

    def job(t, guess, first):
        control = list(first) + [f"save all {saves}"]
        for k, (c, l) in enumerate(CODES):
            if k:
                control += sim.alter_codes(c, l)
            tag = f"hr_{c}_{l}_{t:g}"
            control += sim.verify_lines(tag, t) + [f"wrdata {tag}.txt {names}"]
        sim.run(f"headroom_{t:g}", sim.dut(c0, l0, t, follow=True, kick=True, guess=guess), control)
        points = []
        for c, l in CODES:
            tag = f"hr_{c}_{l}_{t:g}"
            sim.check_verified(tag)
            points.append((t, read_point(sim.Path(sim.env("SIGNOFF_DIR")) / f"{tag}.txt")))
        return points

    sim.seed_guess(c0, l0)
    out = []
    for t in TEMPS:
        guess = guess_at(t, c0, l0)
        out += sim.with_retry(lambda first, t=t, guess=guess: job(t, guess, first))
    return out


def main():
    figures, worst_main, worst_casc = judge(run_codes())
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"note: least main VSD at {worst_main}, least cascode VSD at {worst_casc}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "headroom")
