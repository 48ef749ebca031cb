#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py: datasheet curves from a sign-off run's folders
# ----------------------------------------------------------------------------
"""Reads the run folders that `signoff run signoff/cedaro.toml` leaves in
build/signoff/cedaro/spec (trim and startup at each corner) and the model's
parameters of a model run, and draws the datasheet's curves into doc/:

  cedaro_trimmed.png    trimmed output against temperature, each corner
  cedaro_untrimmed.png  output at slope codes 16 and 48 (level 32), each corner
  cedaro_startup.png    supply ramp and output at each corner
  cedaro_model.png      model against transistors at the trimmed codes
  cedaro_curvature.png  trimmed output before and after the curvature
                        correction, and with the one-temperature trim
                        (only with --before)

    python3 tools/plots.py SPEC_DIR [LABEL] [--before SPEC_DIR LABEL]

SPEC_DIR is a run's spec folder; LABEL names the run in each title. The
--before run is one of the circuit without the correction.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cedaro import model  # noqa: E402
from cedaro.measure import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.6)


def sweep(folder, tag):
    """Temperatures and output (uA) of a trim run's two sweep halves."""
    up, dn = read_wrdata(folder / f"{tag}_up.txt"), read_wrdata(folder / f"{tag}_dn.txt")
    d = np.vstack([dn[::-1], up[1:]])
    return d[:, 0], -d[:, 1] * 1e6


def figures(folder):
    """name = value lines of a bench's command.log."""
    out = {}
    for line in (folder / "command.log").read_text().splitlines():
        w = line.split(" = ")
        if len(w) == 2:
            try:
                out[w[0].strip()] = float(w[1])
            except ValueError:
                pass
    return out


def save(fig, name):
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / name, dpi=110)
    plt.close(fig)
    print(f"doc/{name}")


def trimmed(spec, label):
    fig, ax = plt.subplots(figsize=SIZE)
    for c in CORNERS:
        f = spec / "trim" / c
        t, i = sweep(f, "final")
        v = figures(f)
        ax.plot(t, i, color=COLOURS[c],
                label=f"{c}: c* {v['c_star']:.0f}, L* {v['l_star']:.0f}, {v['drift_pp_pct']:.2f} % p-p")
    ax.axhspan(9.8, 10.2, color="0.92", zorder=0)
    ax.set(xlabel="temperature (C)", ylabel="output (uA)", title=f"Trimmed output, schematic ({label})")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    save(fig, "cedaro_trimmed.png")


def untrimmed(spec, label):
    fig, ax = plt.subplots(figsize=SIZE)
    for c in CORNERS:
        f = spec / "trim" / c
        for tag, style in (("c1", "--"), ("c2", "-")):
            t, i = sweep(f, tag)
            ax.plot(t, i, style, color=COLOURS[c], label=f"{c}, slope code {16 if tag == 'c1' else 48}")
    ax.set(xlabel="temperature (C)", ylabel="output (uA)",
           title=f"Untrimmed output, level code 32, schematic ({label})")
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    save(fig, "cedaro_untrimmed.png")


def startup(spec, label):
    fig, ax = plt.subplots(figsize=SIZE)
    ax2 = ax.twinx()
    for c in CORNERS:
        f = spec / "startup" / c
        d = read_wrdata(f / "startup_ramp.txt")
        t = d[:, 0] * 1e6
        ax.plot(t, d[:, 1] * 1e6, color=COLOURS[c], label=f"{c} output")
        ax2.plot(t, d[:, 5], ":", color=COLOURS[c], lw=0.8)
    ax.set(xlabel="time (us)", ylabel="output (uA)", ylim=(0, 14),
           title=f"Start-up from a 10 us supply ramp, schematic ({label})")
    ax2.set_ylabel("supply (V), dotted")
    ax.legend(fontsize=8, loc="lower right")
    ax.grid(alpha=0.3)
    save(fig, "cedaro_startup.png")


def model_curve(spec, label):
    fig, ax = plt.subplots(figsize=SIZE)
    temps = np.arange(-40.0, 125.5, 1.0)
    for c in CORNERS:
        f = spec / "model" / c
        p = model.Params.from_json((f / "model_params.json").read_text())
        t, i = sweep(f, "final")
        v = figures(f)
        ax.plot(t, i, color=COLOURS[c], label=f"{c} transistors")
        ax.plot(temps, model.i_out(p, temps, int(v["tr_c_star"]), int(v["tr_l_star"])) * 1e6, "--",
                color=COLOURS[c], label=f"{c} model, worst {v['err_max_pct']:.2f} %")
    ax.set(xlabel="temperature (C)", ylabel="output (uA)",
           title=f"Error model against transistors, same codes ({label})")
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    save(fig, "cedaro_model.png")


def deviation(t, i):
    """Output in % off its value at 27 C."""
    return (i / i[int(np.argmin(abs(t - 27.0)))] - 1) * 100


def curvature(spec, label, before, before_label):
    fig, axes = plt.subplots(1, 3, figsize=(9.0, 3.4), sharey=True)
    for ax, c in zip(axes, CORNERS):
        t, i = sweep(before / "trim" / c, "final")
        ax.plot(t, deviation(t, i), "--", color="0.5",
                label=f"before, {figures(before / 'trim' / c)['drift_pp_pct']:.2f} %")
        f = spec / "trim" / c
        v = figures(f)
        t, i = sweep(f, "final")
        ax.plot(t, deviation(t, i), color=COLOURS[c], label=f"after, {v['drift_pp_pct']:.2f} %")
        t, i = sweep(f, "one" if (f / "one_up.txt").is_file() else "final")
        ax.plot(t, deviation(t, i), ":", color=COLOURS[c], label=f"one-temp., {v['one_drift_pp_pct']:.2f} %")
        ax.set(title=c, xlabel="temperature (C)")
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("output off its 27 C value (%)")
    fig.suptitle(f"Trimmed output: before ({before_label}), after ({label})", fontsize=9)
    save(fig, "cedaro_curvature.png")


def main():
    args = sys.argv[1:]
    before = None
    if "--before" in args:
        k = args.index("--before")
        if len(args) != k + 3:
            sys.exit(__doc__)
        before, before_label = Path(args[k + 1]), args[k + 2]
        args = args[:k]
    if len(args) not in (1, 2):
        sys.exit(__doc__)
    spec = Path(args[0])
    label = args[1] if len(args) == 2 else spec.name
    trimmed(spec, label)
    untrimmed(spec, label)
    startup(spec, label)
    model_curve(spec, label)
    if before is not None:
        curvature(spec, label, before, before_label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
