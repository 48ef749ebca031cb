#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_records.py: trim yield and drift sweeps on the error model
# ----------------------------------------------------------------------------
"""make yield:  Monte Carlo of the trimmed part on the error model, each
               corner's parameters (bench model_blocks) with the mismatch of
               doc/mismatch.csv drawn a sample, trimmed at three temperatures
               and at 27 C alone; doc/yield.md, doc/yield.csv
make sweep:  trimmed drift and 27 C error against one parameter at a time,
               tt; doc/sweep.md, doc/sweep.csv
make shape:  the one-temperature trim's shape from the typical corner's
               model, cedaro/trim_shape.csv

    python3 tools/model_records.py yield|sweep|shape [-n SAMPLES] [--params DIR]
"""
import argparse
import csv
import dataclasses
import datetime
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cedaro import model, trim  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
OUT     = ROOT / "build" / "model_records"
SEED    = 2026
ERR_MAX, DRIFT_MAX = 2.0, 2.0       # %, the specification's rows
DRIFT_OVER = (0.5, 0.8, 1.0)        # %, drift counts: corrected_drift is 0.8, 1 the stretch
MODES   = ("three_temp", "one_temp")
SHAPE   = ROOT / "cedaro" / "trim_shape.csv"

# hinge parameters and their rows in doc/mismatch.csv (sigma over mean, %)
HINGES = {"s_hot":  "hinge gain, hot (sH)",
          "b_hot":  "hinge knee ratio, hot (bH)",
          "s_cold": "hinge gain, cold (sL)",
          "b_cold": "hinge knee ratio, cold (bL)"}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def run_blocks(out, corners=CORNERS):
    cmd = ["signoff", "sim", "signoff/cedaro.toml", "model_blocks", "--corner", ",".join(corners),
           "-j", str(len(corners)), "--out", str(out)]
    print(" ".join(cmd), flush=True)
    subprocess.run(cmd, cwd=ROOT, check=True)
    return " ".join(cmd[:-2] + ["--out", str(out.relative_to(ROOT))])


def load_params(out, corners=CORNERS):
    params = {}
    for corner in corners:
        path = out / "spec" / "model_blocks" / corner / "model_params.json"
        if not path.is_file():
            raise SystemExit(f"missing {path}: the model_blocks run failed at {corner}")
        params[corner] = model.Params.from_json(path.read_text())
    return params


def sigmas(path=ROOT / "doc" / "mismatch.csv"):
    """{quantity: sigma at 27 C} of the mismatch record, in its units."""
    rows = [r for r in csv.DictReader(x for x in path.open() if not x.startswith("#"))]
    out = {r["quantity"]: float(r["sigma"]) for r in rows if r["temp_c"] == "27"}
    need = ("OTA1 input offset", "OTA2 input offset", "vgp copy ratio, ptat xm2 against xm1",
            "R_C/R_P ratio", "pnp delta-VBE, 1:8 pair", "slope unit current, 1.14/6 at I_C/32",
            "level unit current, 0.8/6 at isum/128") + tuple(HINGES.values())
    missing = [q for q in need if q not in out]
    if missing:
        raise SystemExit(f"{path}: no 27 C sigma for {missing}")
    return out


# ----------------------------------------------------------------------------
# One sample
# ----------------------------------------------------------------------------
def draw(p, s, rng):
    """p with one draw of local mismatch. Copy and unit errors are drawn a
    device (a pair's sigma over sqrt 2) and held over temperature, as are
    the hinges' gains and knee ratios (each quadratic scaled as a whole)."""
    dev = s["vgp copy ratio, ptat xm2 against xm1"] / 100 / np.sqrt(2)
    e1, e2, e3, ep = rng.normal(0, dev, 4)
    vos1 = np.hypot(s["OTA1 input offset"], s["pnp delta-VBE, 1:8 pair"]) * 1e-3
    q = dataclasses.replace(p, vos1=p.vos1 + [0, 0, rng.normal(0, vos1)],
                            vos2=p.vos2 + [0, 0, rng.normal(0, s["OTA2 input offset"] * 1e-3)],
                            a1=(1 + e1) / (1 + e2), a3=(1 + e3) / (1 + e2), a_s=p.a_s * ((1 + ep) / (1 + e2)))
    q.r_c = dataclasses.replace(p.r_c, body=p.r_c.body * (1 + rng.normal(0, s["R_C/R_P ratio"] / 100)))
    q.k = units(p.k, s["slope unit current, 1.14/6 at I_C/32"] / 100, 0, 32, rng)
    q.g = units(p.g, s["level unit current, 0.8/6 at isum/128"] / 100, 96, 128, rng)

    # drawn last, so that the draws above keep their order
    for name, quantity in HINGES.items():
        setattr(q, name, getattr(p, name) * (1 + rng.normal(0, s[quantity] / 100)))
    return q


def units(coef, sigma, fixed, reference, rng):
    """A trim mirror's ratios with each bit group, the fixed units and the
    reference drawn: groups of 2^b units, sigma / sqrt(units) each."""
    codes = np.arange(64)
    base = coef[:, 0] * (1 + rng.normal(0, sigma / np.sqrt(fixed))) if fixed else coef[:, 0]
    out = np.repeat(base[:, None], 64, axis=1)
    for b in range(6):
        group = (coef[:, 1 << b] - coef[:, 0]) * (1 + rng.normal(0, sigma / np.sqrt(1 << b)))
        out += np.outer(group, (codes >> b) & 1)
    return out / (1 + rng.normal(0, sigma / np.sqrt(reference)))


def trimmed_or_refused(q, shape=None):
    """The three-temperature trim, or with a shape the one-temperature
    trim: (c*, L*, 27 C error %, drift %), or the reason of a refusal."""
    try:
        return model.trimmed(q) if shape is None else model.trimmed_one_temp(q, shape)
    except trim.TrimError as e:
        return str(e)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def header(kind, cmd):
    sha = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                         capture_output=True, text=True).stdout.strip()
    return (f"generated by tools/model_records.py {kind} (make {kind}) on {sha}, "
            f"{datetime.date.today()}; parameters from `{cmd}` (block benches of the schematic, "
            "extracted slope array); do not edit")


def write_csv(name, text, keys, rows):
    with (ROOT / "doc" / name).open("w", newline="") as f:
        f.write(f"# {text}\n")
        w = csv.writer(f)
        w.writerow(list(keys) + ["c_star", "l_star", "err27_pct", "drift_pp_pct", "refused"])
        w.writerows(rows)


def summarise(corner, mode, n, errs, drifts, refused):
    errs, drifts = np.array(errs), np.array(drifts)
    if not errs.size:
        raise SystemExit(f"{corner}, {mode}: the trim refused all {n} draws")
    good = int(np.sum((np.abs(errs) <= ERR_MAX) & (drifts <= DRIFT_MAX)))
    return dict(corner=corner, mode=mode, n=n, refused=refused, good=good,
                err_lo=errs.min(), err_hi=errs.max(), err_sigma=errs.std(),
                d50=np.percentile(drifts, 50), d99=np.percentile(drifts, 99), dmax=drifts.max(),
                over=[int(np.sum(drifts > x)) for x in DRIFT_OVER])


def do_yield(params, s, n, cmd):
    rng = np.random.default_rng(SEED)
    shapes = {"three_temp": None, "one_temp": trim.load_shape(SHAPE)}
    rows, summary = [], []
    for corner, p in params.items():
        got = {mode: ([], [], 0) for mode in MODES}
        for k in range(n):
            q = draw(p, s, rng)
            for mode in MODES:
                errs, drifts, refused = got[mode]
                r = trimmed_or_refused(q, shapes[mode])
                if isinstance(r, str):
                    got[mode] = (errs, drifts, refused + 1)
                    rows.append([corner, mode, k, "", "", "", "", r])
                    continue
                c, l, e, d = r
                errs.append(e), drifts.append(d)
                rows.append([corner, mode, k, c, l, f"{e:.4f}", f"{d:.4f}", ""])
        for mode in MODES:
            r = summarise(corner, mode, n, *got[mode])
            summary.append(r)
            print(f"{corner}, {mode}: {r['good']} of {n} within both rows, {r['refused']} refused, "
                  f"drift worst {r['dmax']:.3f} %, over 0.8 % {r['over'][1]}", flush=True)

    text = header("yield", cmd)
    write_csv("yield.csv", text, ("corner", "mode", "sample"), rows)

    titles = {"three_temp": "Three-temperature trim", "one_temp": "One-temperature trim"}
    over = " | ".join(f"drift over {x:g} %" for x in DRIFT_OVER)
    lines = ["# Cedaro trim yield on the error model", "", f"<!-- {text} -->", "",
             "## 1. Yield", "",
             f"Each corner's model parameters were drawn {n} times with the local mismatch of "
             "the mismatch record (27 C sigmas, held over temperature), and each draw was trimmed "
             "twice on the model: by the three-temperature procedure (-40, 27 and 125 C) and by "
             "the one-temperature trim at 27 C with the shape of `cedaro/trim_shape.csv`. A part "
             f"counts when its trimmed 27 C error lies within +-{ERR_MAX:g} % and its drift from "
             f"-40 to 125 C is at most {DRIFT_MAX:g} % p-p. The drift counts give the parts over "
             "0.5 %, over the project's corrected-drift bound of 0.8 % and over the stretch goal "
             "of 1 %. Every figure below is from the model.", ""]
    for mode in MODES:
        lines += [f"### 1.{MODES.index(mode) + 1} {titles[mode]}", "",
                  f"The table gives each corner's draws under the {titles[mode].lower()}.", "",
                  "| corner | samples | refused by the trim | within both rows | 27 C error, least / greatest % "
                  "| 27 C error sigma % | drift median % | drift 99th percentile % | drift worst % "
                  f"| {over} |",
                  "|---|---|---|---|---|---|---|---|---|" + "---|" * len(DRIFT_OVER)]
        for r in summary:
            if r["mode"] != mode:
                continue
            counts = " | ".join(str(x) for x in r["over"])
            lines.append(f"| {r['corner']} | {r['n']} | {r['refused']} | {r['good']} ({r['good'] / r['n']:.2%}) "
                         f"| {r['err_lo']:.3f} / {r['err_hi']:.3f} | {r['err_sigma']:.3f} | {r['d50']:.3f} "
                         f"| {r['d99']:.3f} | {r['dmax']:.3f} | {counts} |")
        lines.append("")
    lines += ["## 2. What the draw holds and leaves out", "",
              "Drawn: OTA1 offset with the pnp pair's delta-VBE, OTA2 offset, the vgp copies "
              "(Q1's source, Q3's source and the sink's PTAT copy against R_P's), R_C against R_P, "
              "each bit group, fixed block and reference of both trim mirrors, and the gain and "
              "knee ratio of each curvature hinge (sH, bH, sL, bL of `cedaro_curve`, each scaled "
              "as a whole over temperature). Not drawn: the "
              "sink's NMOS mirrors (40/4 devices), the heads' temperature coefficient that the "
              "kit's ngspice model leaves out (design review R3-10, a term of its own in the "
              "model), and process spread beyond the three corners. Both trims of a part see "
              "the same draw. Failures, if any, are in "
              "`doc/yield.csv` with the trim's reason and mode.", ""]
    (ROOT / "doc" / "yield.md").write_text("\n".join(lines))


SWEEPS = (
    ("OTA1 offset, mV",          np.linspace(-3, 3, 7),     lambda p, x: dataclasses.replace(p, vos1=p.vos1 + [0, 0, x * 1e-3])),
    ("OTA2 offset, mV",          np.linspace(-15, 15, 7),   lambda p, x: dataclasses.replace(p, vos2=p.vos2 + [0, 0, x * 1e-3])),
    ("R_C over R_P, % change",   np.linspace(-10, 10, 5),   lambda p, x: dataclasses.replace(p, r_c=dataclasses.replace(p.r_c, body=p.r_c.body * (1 + x / 100)))),
    ("resistor TC1, x nominal",  np.linspace(0.8, 1.2, 5),  lambda p, x: dataclasses.replace(p, r_p=dataclasses.replace(p.r_p, tc1=p.r_p.tc1 * x), r_c=dataclasses.replace(p.r_c, tc1=p.r_c.tc1 * x))),
    ("resistor TC2, x nominal",  np.linspace(0.0, 2.0, 5),  lambda p, x: dataclasses.replace(p, r_p=dataclasses.replace(p.r_p, tc2=p.r_p.tc2 * x), r_c=dataclasses.replace(p.r_c, tc2=p.r_c.tc2 * x))),
    ("VBE curvature eta, x nominal", np.linspace(0.5, 1.5, 5), lambda p, x: dataclasses.replace(p, pnp=dataclasses.replace(p.pnp, eta=p.pnp.eta * x))),
    ("Q1 source over R_P's, % error", np.linspace(-3, 3, 7), lambda p, x: dataclasses.replace(p, a1=1 + x / 100)),
    ("Q3 source over R_P's, % error", np.linspace(-3, 3, 7), lambda p, x: dataclasses.replace(p, a3=1 + x / 100)),
    ("head TC, 0 = ngspice, 1 = reference model", np.array([0.0, 0.5, 1.0]),
     lambda p, x: dataclasses.replace(p, r_p=dataclasses.replace(p.r_p, head_tc=tuple(x * np.array(model.HEAD_TC_REFERENCE))),
                                      r_c=dataclasses.replace(p.r_c, head_tc=tuple(x * np.array(model.HEAD_TC_REFERENCE))))),
    ("hot knee ratio bH, x nominal",  np.linspace(0.95, 1.05, 5), lambda p, x: dataclasses.replace(p, b_hot=p.b_hot * x)),
    ("hot gain sH, x nominal",        np.linspace(0.5, 1.5, 5),   lambda p, x: dataclasses.replace(p, s_hot=p.s_hot * x)),
    ("cold knee ratio bL, x nominal", np.linspace(0.95, 1.05, 5), lambda p, x: dataclasses.replace(p, b_cold=p.b_cold * x)),
    ("cold gain sL, x nominal",       np.linspace(0.5, 1.5, 5),   lambda p, x: dataclasses.replace(p, s_cold=p.s_cold * x)),
)


def do_sweep(params, cmd):
    p = params["tt"]
    rows = []
    for name, xs, move in SWEEPS:
        for x in xs:
            r = trimmed_or_refused(move(p, float(x)))
            rows.append([name, f"{x:g}"] + (["", "", "", "", r] if isinstance(r, str) else
                                              [r[0], r[1], f"{r[2]:.4f}", f"{r[3]:.4f}", ""]))
    text = header("sweep", cmd)
    write_csv("sweep.csv", text, ("parameter", "value"), rows)
    lines = ["# Cedaro trimmed drift against each parameter", "", f"<!-- {text} -->", "",
             "## 1. Sweeps", "",
             "The model at the typical corner is moved one parameter at a time, trimmed by the "
             "trim procedure run on the model, and its trimmed drift (-40 to 125 C) and 27 C error "
             "are given. Every figure is from the model; a refused trim is listed with its reason.", ""]
    for name, xs, _ in SWEEPS:
        lines += [f"### {name}", "", "| value | c* | L* | 27 C error % | drift % p-p | refused |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {' | '.join(str(v) for v in r[1:])} |" for r in rows if r[0] == name]
        lines.append("")
    (ROOT / "doc" / "sweep.md").write_text("\n".join(lines))


def do_shape(p, cmd):
    shape = model.shape(p)
    lines = [f"# {header('shape', cmd)}",
             f"# A(T)/A(27 C) and B(T)/B(27 C) of the chord through slope codes {model.C1} and "
             f"{model.C2} at level {model.L0}, model of the typical corner",
             "temp_c,fa,fb"]
    lines += [f"{t:g},{a:.9f},{b:.9f}" for t, a, b in zip(shape.temps, shape.fa, shape.fb)]
    SHAPE.write_text("\n".join(lines) + "\n")
    trim.load_shape(SHAPE)
    print(f"wrote {SHAPE.relative_to(ROOT)}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("kind", choices=("yield", "sweep", "shape"))
    ap.add_argument("-n", type=int, default=2000, help="samples a corner (yield)")
    ap.add_argument("--params", help="an earlier model_blocks run folder; default: run it now")
    a = ap.parse_args()
    corners = ("tt",) if a.kind == "shape" else CORNERS
    out = Path(a.params).resolve() if a.params else OUT / a.kind
    cmd = (f"signoff sim signoff/cedaro.toml model_blocks --corner {','.join(corners)}"
           if a.params else run_blocks(out, corners))
    params = load_params(out, corners)
    if a.kind == "shape":
        do_shape(params["tt"], cmd)
    elif a.kind == "yield":
        do_yield(params, sigmas(), a.n, cmd)
    else:
        do_sweep(params, cmd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
