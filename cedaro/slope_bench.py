# ----------------------------------------------------------------------------
# cedaro/slope_bench.py: slope-trim mirror linearity over all codes
# ----------------------------------------------------------------------------
# Unit sigma, stated here because one sample cannot show it. The kit gives
# pfet_01v8_lvt one mismatch term, delvto = sw_mm_vth0 AGAUSS(0, 1, 1) /
# sqrt(w l) with sw_mm_vth0 = 10.89 mV um (combined/continuous/
# models_global.spice), so a 1.14/6 unit has sigma(VT) = 4.16 mV. Its gm/Id,
# from a 2 % current step on one unit diode at 65 nA and -40 C, is 14.3 /V
# (tt), 14.8 /V (ss) and 13.9 /V (ff): sigma(I) = 6.0, 6.1 and 5.8 % a unit.
from pathlib import Path

from cedaro import sim
from cedaro.dac_measure import CODES, chord_inl, chord_lsb, dnl, refine_inl

ROOT  = Path(__file__).resolve().parent.parent
UNITS = 32
R_PIN = "1k"
DATA  = "slope_codes.txt"

# wrdata columns: (x, value) for each probe
PROBES = "i(vsum) v(vgc) v(vcp) v(isum)"
NCOLS  = 8


# ----------------------------------------------------------------------------
# Bench levels at temperature t (C)
# ----------------------------------------------------------------------------
def core_current(t):
    """I_C = VBE3 / R_C as the core makes it: VBE3 0.706 V at 27 C falling
    1.8 mV/C, R_C 410 k with res_high_po's tc1 and tc2 around 30 C."""
    vbe = 0.706 - 1.8e-3 * (t - 27)
    r_c = 410e3 * (1 + 514e-6 * (t - 30) + 1.22e-6 * (t - 30) ** 2)
    return vbe / r_c


def ptat_current(t, at27):
    return at27 * (t + 273.15) / 300.15


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(t):
    i_c = core_current(t)
    lines = ["* supply",
             "vdd vdd 0 {vdd}",
             "",
             "* vgc reference: 32 units as in cedaro_ctat, diode-connected through",
             "* their cascodes, fed I_C by a source of 100 M"]
    for u in range(UNITS):
        lines.append(sim.mos(f"xmr_{u}", f"nr_{u}", "vgc", "vdd", "pfet_01v8_lvt", 1.14, 6))
        lines.append(sim.mos(f"xcr_{u}", "vgc", "vcp", f"nr_{u}", "pfet_01v8_lvt", 0.42, 1))
    lines += [f"iic   vgc 0   {i_c:.5e}",
              "ric   vgc 0   100meg",
              "",
              "* vcp as cedaro_bias makes it: PMOS diode at 0.3 uA/sq plus 0.5 uA PTAT",
              "* through 400 k of res_high_po (vdd - 0.78 V at tt, 27 C)",
              sim.mos("xpd", "pd", "pd", "vdd", "pfet_01v8_lvt", 10, 6),
              "xrcp  pd vcp 0 sky130_fd_pr__res_high_po w=1 l=1200",
              f"icp   vcp 0   {ptat_current(t, 0.5e-6):.5e}",
              "",
              "* isum held at the sink's diode voltage: a replica of its nfet_01v8 40/4 at",
              "* I_P + 1.4 I_C (~5 uA), copied through 10 ohm; vsum reads the output",
              sim.mos("xsk", "sk", "sk", "0", "nfet_01v8", 40, 4),
              f"isk   0 sk    {ptat_current(t, 2.7e-6) + 1.4 * i_c:.5e}",
              "esum  sv 0    sk 0 1",
              "vsum  sd sv   0",
              "rsum  isum sd 10",
              "",
              "* code pins, 1 k from vdd or 0"]
    for b in range(6):
        lines += [f".param s{b}v=0",
                  f"vs{b} s{b}d 0 {{s{b}v*vdd}}",
                  f"rs{b} s{b}d s{b} {R_PIN}"]
    lines += ["",
              "xdut vdd 0 vgc vcp isum s0 s1 s2 s3 s4 s5 cedaro_slope_dac",
              ".option reltol=1e-6"]
    return lines


def control():
    """One operating point a code, 0..63, appended to DATA. The pin sources
    are altered in place: a reset a code re-read the whole netlist and took
    most of the run's time."""
    vdd = float(sim.env("SIGNOFF_VDD"))
    out = ["set appendwrite"]
    for code in range(CODES):
        if code:
            out += [f"alter vs{b} dc = {vdd * ((code >> b) & 1):g}" for b in range(6)]
        out += ["op", f"wrdata {DATA} {PROBES}"]
    return out


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def measure():
    """The 64 output currents (A) of this sample and the bias of its first
    point; raises if the run or the mirror's operating point is bad."""
    t = float(sim.env("SIGNOFF_TEMP"))
    data = Path(sim.env("SIGNOFF_DIR")) / DATA
    data.unlink(missing_ok=True)
    sim.run("slope", deck(t), control())
    d = sim.table(DATA)
    if d.shape != (CODES, NCOLS):
        raise sim.SimError(f"{DATA}: expected {CODES} rows of {NCOLS} columns, got {d.shape}")
    amps = d[:, 1]

    # Saturated mirror: code 63 carries 63/32 of the reference within 20 %
    # (mismatch alone moves it ~1 %); a cascode out of saturation shows here.
    ratio = amps[-1] / (63 / UNITS * core_current(t))
    if not 0.8 < ratio < 1.2:
        raise sim.SimError(f"code 63 gives {amps[-1] * 1e6:.4f} uA, {ratio:.3f} of 63/32 I_C")
    return amps, d[0, [3, 5, 7]]


def source():
    """'schematic' when the cell netlist of the run holds every device line
    of cells/cedaro_slope_dac.spice, else 'extracted layout'."""
    run = Path(sim.env("SIGNOFF_NETLIST")).read_text().splitlines()
    drawn = (ROOT / "cells" / "cedaro_slope_dac.spice").read_text().splitlines()
    devices = {line.split(";")[0].strip() for line in drawn if line.startswith("x")}
    used = {line.split(";")[0].strip() for line in run}
    return "schematic" if devices <= used else "extracted layout"


def main():
    amps, (vgc, vcp, visum) = measure()
    inl, chord, step = refine_inl(amps), chord_inl(amps), dnl(amps)
    print(f"inl_lsb = {inl.lsb:.4f}")
    print(f"chord_inl_lsb = {chord.lsb:.4f}")
    print(f"dnl_lsb = {step.lsb:.4f}")
    print(f"lsb_na = {chord_lsb(amps) * 1e9:.4f}")
    print(f"i63_ua = {amps[-1] * 1e6:.5f}")
    print(f"note: figures from the {source()} of cedaro_slope_dac")
    print(f"note: worst model error from code {inl.code} by {inl.step:+d}, chord error at "
          f"code {chord.code}, worst step {step.code} to {step.code + 1}")
    print(f"note: at code 0, vgc {vgc:.3f} V, vcp {vcp:.3f} V, isum {visum:.3f} V")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "slope")
