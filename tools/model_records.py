#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_records.py: trim yield and drift sweeps on the error model
# ----------------------------------------------------------------------------
"""make params: each corner's model parameters (bench model_blocks),
               cedaro/params/CORNER.json
make shape:  the trim's tables from cedaro/params: the typical hinges and
               smooth currents (cedaro/trim_hinge.csv), and the one-temperature
               shapes over I_C/I_P with the ratios that the draws vouch for
               (cedaro/trim_shape.csv, cedaro/trim_envelope.csv)
make yield:  Monte Carlo of the trimmed part on the error model, each
               corner's parameters with the mismatch of doc/mismatch.csv
               drawn a sample, trimmed at three temperatures and at 27 C
               alone; doc/yield.md, doc/yield.csv
make sweep:  trimmed drift and 27 C error against one parameter at a time,
               tt; doc/sweep.md, doc/sweep.csv

    python3 tools/model_records.py yield|sweep|shape|params [-n SAMPLES] [--params DIR]
"""
import argparse
import csv
import dataclasses
import datetime
import json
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
DRIFT_OVER = (0.5, 0.8, 1.0, 2.0)   # %, drift counts: corrected_drift 0.8, stretch 1, row 2
PRED_REL = 0.10                     # printed drift off the part's by more than this
MODES   = ("three_temp", "one_temp")
SHAPE   = ROOT / "cedaro" / "trim_shape.csv"
ENVELOPE = ROOT / "cedaro" / "trim_envelope.csv"
PARAMS  = ROOT / "cedaro" / "params"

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


def committed_params(corners=CORNERS, folder=PARAMS):
    """{corner: Params} of cedaro/params, each file's `generated` line
    naming the run that made it."""
    params = {}
    for corner in corners:
        path = folder / f"{corner}.json"
        if not path.is_file():
            raise SystemExit(f"missing {path}: run make params")
        text = path.read_text()
        if '"generated"' not in text:
            raise SystemExit(f"{path}: no generated line")
        params[corner] = model.Params.from_json(text)
        if params[corner].corner != corner:
            raise SystemExit(f"{path}: parameters of corner {params[corner].corner!r}")
    return params


def sigmas(path=ROOT / "doc" / "mismatch.csv"):
    """{quantity: sigma at 27 C} of the mismatch record, in its units."""
    rows = [r for r in csv.DictReader(x for x in path.open() if not x.startswith("#"))]
    out = {r["quantity"]: float(r["sigma"]) for r in rows if r["temp_c"] == "27"}
    need = ("OTA1 input offset", "OTA2 input offset", "vgp copy ratio, ptat xm2 against xm1",
            "R_C/R_P ratio", "pnp delta-VBE, 1:8 pair", "slope unit current, 1.14/6 at I_C/32",
            "level unit current, pfet_01v8 0.8/6 at isum/128") + tuple(HINGES.values())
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
    q.g = units(p.g, s["level unit current, pfet_01v8 0.8/6 at isum/128"] / 100, 96, 128, rng)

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


def trim_draw(q, family=None):
    """The three-temperature trim, or with a family the one-temperature
    trim, of one draw: (reasons of a refusal, c*, L*, 27 C error %, drift %,
    predicted drift %), a refused draw at its nearest codes."""
    t = model.trim_model(q) if family is None else model.trim_model_one_temp(q, family)
    c, l = t.c_star, t.l_star
    err = (float(model.i_out(q, 27.0, c, l)) / model.TARGET - 1) * 100
    return "; ".join(t.refused), c, l, err, model.drift_pp_pct(q, c, l), t.drift_pp_pct


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def header(kind, cmd=None):
    sha = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                         capture_output=True, text=True).stdout.strip()
    source = (f"parameters from `{cmd}` (block benches of the schematic, extracted slope array)"
              if cmd else "parameters of cedaro/params (make params)")
    return f"generated by tools/model_records.py {kind} (make {kind}) on {sha}, {datetime.date.today()}; {source}; do not edit"


def write_csv(name, text, columns, rows):
    with (ROOT / "doc" / name).open("w", newline="") as f:
        f.write(f"# {text}\n")
        w = csv.writer(f)
        w.writerow(columns)
        w.writerows(rows)


def summarise(corner, mode, n, draws):
    """The record's row of one corner and mode; draws as trim_draw gives
    them. Counts and drift figures are of the programmed parts."""
    done = [x for x in draws if not x[0]]
    errs, drifts = np.array([x[3] for x in done]), np.array([x[4] for x in done])
    off = int(sum(abs(x[5] / x[4] - 1) > PRED_REL for x in done))
    row = dict(corner=corner, mode=mode, n=n, refused=n - len(done), programmed=len(done), off=off,
               over=[int(np.sum(drifts > x)) for x in DRIFT_OVER])
    if done:
        row.update(good=int(np.sum((np.abs(errs) <= ERR_MAX) & (drifts <= DRIFT_MAX))),
                   err=f"{errs.min():.3f} / {errs.max():.3f}", err_sigma=f"{errs.std():.3f}",
                   d50=f"{np.percentile(drifts, 50):.3f}", d99=f"{np.percentile(drifts, 99):.3f}",
                   dmax=f"{drifts.max():.3f}")
    else:
        row.update(good=0, err="-", err_sigma="-", d50="-", d99="-", dmax="-")
    return row


def do_yield(params, s, n, cmd):
    rng = np.random.default_rng(SEED)
    families = {"three_temp": None, "one_temp": trim.load_family(SHAPE, ENVELOPE)}
    rows, summary = [], []
    for corner, p in params.items():
        got = {mode: [] for mode in MODES}
        for k in range(n):
            q = draw(p, s, rng)
            for mode in MODES:
                r = trim_draw(q, families[mode])
                got[mode].append(r)
                reason, c, l, e, d, pred = r
                rows.append([corner, mode, k, c, l, f"{e:.4f}", f"{d:.4f}", f"{pred:.4f}", reason])
        for mode in MODES:
            r = summarise(corner, mode, n, got[mode])
            summary.append(r)
            print(f"{corner}, {mode}: {r['programmed']} programmed, {r['refused']} refused, "
                  f"{r['good']} within both rows, drift worst {r['dmax']} %, over 1 % {r['over'][2]}, "
                  f"over 2 % {r['over'][3]}, prediction off over {PRED_REL:.0%} {r['off']}", flush=True)

    text = header("yield", cmd)
    write_csv("yield.csv", text, ["corner", "mode", "sample", "c_star", "l_star", "err27_pct", "drift_pp_pct",
                                  "pred_drift_pp_pct", "refused"], rows)

    titles = {"three_temp": "Three-temperature trim", "one_temp": "One-temperature trim"}
    over = " | ".join(f"drift over {x:g} %" for x in DRIFT_OVER)
    lines = ["# Cedaro trim yield on the error model", "", f"<!-- {text} -->", "",
             "## 1. Yield", "",
             f"Each corner's model parameters were drawn {n} times with the local mismatch of "
             "the mismatch record (27 C sigmas, held over temperature), and each draw was trimmed "
             "twice on the model: by the three-temperature procedure (-40, 27 and 125 C, its "
             "prediction carrying the hinges of `cedaro/trim_hinge.csv`) and by the "
             "one-temperature trim at 27 C, whose shape is taken from `cedaro/trim_shape.csv` at "
             "the part's I_C/I_P and which refuses a part outside the ratios that "
             "`cedaro/trim_envelope.csv` vouches for. A refused part is not programmed. A "
             f"programmed part counts when its trimmed 27 C error lies within +-{ERR_MAX:g} % and "
             f"its drift from -40 to 125 C is at most {DRIFT_MAX:g} % p-p. The drift counts give "
             "the programmed parts over 0.5 %, over the project's corrected-drift bound of 0.8 %, "
             "over the stretch goal of 1 % and over the 2 % row, whose aim is none. The last "
             f"column counts programmed parts whose printed drift is off their drift by more than "
             f"{PRED_REL:.0%}. Every figure below is from the model.", ""]
    for mode in MODES:
        lines += [f"### 1.{MODES.index(mode) + 1} {titles[mode]}", "",
                  f"The table gives each corner's draws under the {titles[mode].lower()}.", "",
                  "| corner | samples | refused by the trim | programmed | within both rows "
                  "| 27 C error, least / greatest % | 27 C error sigma % | drift median % "
                  f"| drift 99th percentile % | drift worst % | {over} | prediction off over "
                  f"{PRED_REL:.0%} |",
                  "|---|---|---|---|---|---|---|---|---|---|" + "---|" * (len(DRIFT_OVER) + 1)]
        for r in summary:
            if r["mode"] != mode:
                continue
            counts = " | ".join(str(x) for x in r["over"])
            share = f" ({r['good'] / r['n']:.2%})"
            lines.append(f"| {r['corner']} | {r['n']} | {r['refused']} | {r['programmed']} | {r['good']}{share} "
                         f"| {r['err']} | {r['err_sigma']} | {r['d50']} | {r['d99']} | {r['dmax']} | {counts} "
                         f"| {r['off']} |")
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
              "the same draw. Every draw is in `doc/yield.csv` with its codes, drift and "
              "printed drift, and a refused one with the trim's reasons.", ""]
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
            reason, c, l, e, d, pred = trim_draw(move(p, float(x)))
            rows.append([name, f"{x:g}", c, l, f"{e:.4f}", f"{d:.4f}", f"{pred:.4f}", reason])
    text = header("sweep", cmd)
    write_csv("sweep.csv", text, ["parameter", "value", "c_star", "l_star", "err27_pct", "drift_pp_pct",
                                  "pred_drift_pp_pct", "refused"], rows)
    lines = ["# Cedaro trimmed drift against each parameter", "", f"<!-- {text} -->", "",
             "## 1. Sweeps", "",
             "The model at the typical corner is moved one parameter at a time, trimmed by the "
             "three-temperature procedure run on the model, and its trimmed drift (-40 to 125 C), "
             "the drift that the trim printed and the 27 C error are given. Every figure is from "
             "the model. A refused part is given at its nearest codes with the trim's reason.", ""]
    for name, xs, _ in SWEEPS:
        lines += [f"### {name}", "", "| value | c* | L* | 27 C error % | drift % p-p | printed drift % p-p "
                  "| refused |", "|---|---|---|---|---|---|---|"]
        lines += [f"| {' | '.join(str(v) for v in r[1:])} |" for r in rows if r[0] == name]
        lines.append("")
    (ROOT / "doc" / "sweep.md").write_text("\n".join(lines))


def do_params(params, cmd):
    PARAMS.mkdir(exist_ok=True)
    for corner, p in params.items():
        d = json.loads(p.to_json())
        text = json.dumps({"generated": header("params", cmd), **d}, indent=1)
        (PARAMS / f"{corner}.json").write_text(text + "\n")
        print(f"wrote {(PARAMS / f'{corner}.json').relative_to(ROOT)}")


# ----------------------------------------------------------------------------
# Trim tables
# ----------------------------------------------------------------------------
HINGE_NOTE = ("# the curvature hinges, PTAT copy and smooth currents (fp, fc: over 27 C) of the "
              "typical corner's model, on which the three-temperature trim predicts its curve")


def hinge_rows(p):
    """The data lines of cedaro/trim_hinge.csv from the parameters p."""
    h = model.hinges_of(p)
    cols = [h.temps] + [getattr(h, x) for x in trim.HINGE_TERMS]
    return [",".join(["temp_c", *trim.HINGE_TERMS])] + [
        f"{row[0]:g}," + ",".join(f"{x:.9g}" for x in row[1:]) for row in zip(*cols)]


# One-temperature family: draws a corner (with its nominal part) for the
# fit and as many again for the check, nodes over the fit's ratios, the
# prediction's bound and the draws a node needs to be vouched for
FAMILY_DRAWS = 60
FAMILY_NODES = 9
FAMILY_SEED  = 2027
VOUCH_REL    = 0.10
VOUCH_LEAST  = 10


def ratio27(q):
    """I_C/I_P = 32 B(27)/A(27) of the one-temperature chord."""
    a = float(model.i_out(q, 27.0, model.C1_ONE, model.L0))
    b = (float(model.i_out(q, 27.0, model.C2, model.L0)) - a) / (model.C2 - model.C1_ONE)
    return 32 * b / a


def family_draws(params, s, rng):
    for corner, p in params.items():
        yield corner, p
        for _ in range(FAMILY_DRAWS):
            yield corner, draw(p, s, rng)


def family(params, s):
    """(ShapeFamily, [(ratio, draws, within)]): fa and fb linear in the
    27 C ratio over the fit draws of every corner, at FAMILY_NODES ratios,
    and each node's check draws, with how many of them the family predicts
    within VOUCH_REL of their drift on the model."""
    rng = np.random.default_rng(FAMILY_SEED)
    ratios, fa, fb = [], [], []
    for _, q in family_draws(params, s, rng):
        shape = model.shape(q, c1=model.C1_ONE)
        ratios.append(ratio27(q)), fa.append(shape.fa), fb.append(shape.fb)
    ratios = np.array(ratios)
    x = np.column_stack([np.ones_like(ratios), ratios])
    coef_a, coef_b = (np.linalg.lstsq(x, np.array(f), rcond=None)[0] for f in (fa, fb))
    nodes = np.round(np.linspace(ratios.min(), ratios.max(), FAMILY_NODES), 6)
    shapes = [trim.Shape(shape.temps, np.array([1, r]) @ coef_a, np.array([1, r]) @ coef_b) for r in nodes]
    open_family = trim.ShapeFamily(nodes, shapes, np.ones(FAMILY_NODES, bool))

    draws, within = np.zeros(FAMILY_NODES, int), np.zeros(FAMILY_NODES, int)
    for _, q in family_draws(params, s, rng):
        t = model.trim_model_one_temp(q, open_family)
        if t.refused:
            continue
        node = int(np.argmin(np.abs(nodes - t.fit.ratio)))
        true = model.drift_pp_pct(q, t.c_star, t.l_star)
        draws[node] += 1
        within[node] += abs(t.drift_pp_pct / true - 1) <= VOUCH_REL
    vouched = (within == draws) & (draws >= VOUCH_LEAST)
    return trim.ShapeFamily(nodes, shapes, vouched), list(zip(nodes, draws, within))


def family_rows(fam, counts):
    """The data lines of cedaro/trim_shape.csv and cedaro/trim_envelope.csv."""
    shape = ["ratio,temp_c,fa,fb"] + [f"{r:.6f},{t:g},{a:.9f},{b:.9f}" for r, x in zip(fam.ratios, fam.shapes)
                                      for t, a, b in zip(x.temps, x.fa, x.fb)]
    envelope = ["ratio,draws,within,vouched"] + [f"{r:.6f},{n},{k},{int(v)}"
                                                 for (r, n, k), v in zip(counts, fam.vouched)]
    return shape, envelope


def do_shape(params):
    text = header("shape")
    lines = [f"# {text}", HINGE_NOTE] + hinge_rows(params["tt"])
    trim.HINGE_TABLE.write_text("\n".join(lines) + "\n")
    trim.load_hinge()
    print(f"wrote {trim.HINGE_TABLE.relative_to(ROOT)}")

    fam, counts = family(params, sigmas())
    shape, envelope = family_rows(fam, counts)
    note = (f"# A(T)/A(27 C) and B(T)/B(27 C) of the chord through slope codes {model.C1_ONE} and "
            f"{model.C2} at level {model.L0}, linear in the 27 C ratio I_C/I_P over {FAMILY_DRAWS} "
            "draws a corner and the nominal parts of " + ", ".join(params))
    SHAPE.write_text("\n".join([f"# {text}", note] + shape) + "\n")
    note = (f"# each ratio's check draws (another {FAMILY_DRAWS} a corner, nearest node), those "
            f"predicted within {VOUCH_REL:.0%} of their model drift, and whether all of them and "
            f"{VOUCH_LEAST} or more are")
    ENVELOPE.write_text("\n".join([f"# {text}", note] + envelope) + "\n")
    trim.load_family(SHAPE, ENVELOPE)
    print(f"wrote {SHAPE.relative_to(ROOT)}, {ENVELOPE.relative_to(ROOT)}: "
          f"{int(fam.vouched.sum())} of {FAMILY_NODES} ratios vouched for")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("kind", choices=("yield", "sweep", "shape", "params"))
    ap.add_argument("-n", type=int, default=2000, help="samples a corner (yield)")
    ap.add_argument("--params", help="a model_blocks run folder; default: run it now (params) or "
                    "read cedaro/params (yield, sweep)")
    a = ap.parse_args()
    if a.kind == "shape":
        do_shape(committed_params())
        return 0
    corners = CORNERS
    if a.kind == "params" or a.params:
        out = Path(a.params).resolve() if a.params else OUT / a.kind
        cmd = (f"signoff sim signoff/cedaro.toml model_blocks --corner {','.join(corners)}"
               if a.params else run_blocks(out, corners))
        params = load_params(out, corners)
    else:
        cmd, params = None, committed_params()
    if a.kind == "params":
        do_params(params, cmd)
    elif a.kind == "yield":
        do_yield(params, sigmas(), a.n, cmd)
    else:
        do_sweep(params, cmd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
