# ----------------------------------------------------------------------------
# model_bench.py: error model against the transistors
# ----------------------------------------------------------------------------
"""Bench 'model'. At one corner: the block benches (cedaro.blocks) give the
model's parameters; the model is trimmed by the trim procedure; the whole
circuit is trimmed on the transistors (trim_bench.trim_part) and run at its
codes from -40 to 125 C; err_max_pct is the model's worst error against it
at -40, 27 and 125 C, at the transistors' codes. The parameters are written
to model_params.json in the run folder.

    python3 -m cedaro.model_bench          the bench 'model'
    python3 -m cedaro.model_bench blocks   block benches and the model
                                           alone (bench 'model_blocks', no
                                           row; make yield and make sweep)
"""
import sys
from pathlib import Path

from cedaro import blocks, model, sim, trim
from cedaro.trim_bench import measure, trim_part


def block_params(corner):
    dev = blocks.devices()
    est = model.first_guess(blocks.TEMPS, dev, blocks.R_P_WL[0], blocks.R_C_WL[0])
    loop = blocks.loops(est)
    return model.fit(corner, blocks.TEMPS, dev, loop, blocks.R_P_WL[0], blocks.R_C_WL[0])


def report_model(p):
    """The model trimmed alone, its untrimmed figures and the share of each
    error term in its trimmed drift (the drift less that with the term
    removed, both trimmed)."""
    refused = model.trim_model(p).refused
    print(f"model_trim_refused = {int(bool(refused))}")
    for reason in refused:
        print(f"note: the model's own trim refuses the part: {reason}", file=sys.stderr)
    c_m, l_m, err_m, drift_m = model.trimmed(p, carry=True)
    print(f"model_c_star = {c_m}")
    print(f"model_l_star = {l_m}")
    print(f"model_err27_pct = {err_m:.4f}")
    print(f"model_drift_pp_pct = {drift_m:.4f}")
    print(f"model_untrim_err27_pct = {(model.i_out(p, 27.0, 32, 32) / model.TARGET - 1) * 100:.4f}")
    print(f"model_untrim_drift_pp_pct = {model.drift_pp_pct(p, 32, 32):.4f}")
    report_shares(p, drift_m, l_m, "")

    # the same shares with the curvature correction taken out: "before" it,
    # trimmed as a circuit without the hinges would be
    q = model.without(p, "curvature")
    _, l_q, _, drift_q = model.trimmed(q, carry=True, hinge=None)
    print(f"nocurve_drift_pp_pct = {drift_q:.4f}")
    report_shares(q, drift_q, l_q, "nocurve_")


def report_shares(p, drift, level, prefix):
    print(f"{prefix}share_quantisation_pp_pct = {drift - model.drift_pp_pct_real(p, level):.4f}")
    for term in model.TERMS:
        if prefix and term == "curvature":
            continue
        hinge = None if prefix or term == "curvature" else trim.HINGE_TABLE
        try:
            q = model.without(p, term)
            print(f"{prefix}share_{term}_pp_pct = {drift - model.trimmed(q, hinge=hinge)[3]:.4f}")
        except trim.TrimError as e:
            print(f"note: the model without its {term} term does not trim: {e}")


def report_hinges(p):
    for key in model.HINGE_NONE:
        print(f"{key}_27 = {model.np.polyval(getattr(p, key), 27.0):.5f}")


def main():
    corner = sim.env("SIGNOFF_CORNER")
    p = block_params(corner)
    Path(sim.env("SIGNOFF_DIR"), "model_params.json").write_text(p.to_json())
    report_hinges(p)
    report_model(p)
    if sys.argv[1:] == ["blocks"]:
        return 0

    # the transistors, trimmed, at their codes
    part = trim_part(report=lambda line: print("tr_" + line))
    fin = measure([("final", part.c_star, part.l_star)])["final"]
    err = model.agreement(p, part.c_star, part.l_star, fin["points"])
    for t, e in sorted(err.items()):
        print(f"err_{blocks.tag(t)}_pct = {e:.4f}")
    print(f"err_max_pct = {max(abs(e) for e in err.values()):.4f}")

    # parameters, for the record
    print(f"r_p_kohm = {p.r_p(27.0) / 1e3:.4f}")
    print(f"r_c_kohm = {p.r_c(27.0) / 1e3:.4f}")
    print(f"r_p_tc1_ppm = {p.r_p.tc1 * 1e6:.2f}")
    print(f"r_p_tc2_ppm = {p.r_p.tc2 * 1e6:.4f}")
    print(f"r_c_tc1_ppm = {p.r_c.tc1 * 1e6:.2f}")
    print(f"r_c_tc2_ppm = {p.r_c.tc2 * 1e6:.4f}")
    print(f"pnp_vg0_v = {p.pnp.vg0:.4f}")
    print(f"pnp_eta = {p.pnp.eta:.3f}")
    for k, coef in (("vos1", p.vos1), ("vos2", p.vos2)):
        print(f"{k}_27_mv = {model.np.polyval(coef, 27.0) * 1e3:.4f}")
    print(f"i_p27_ua = {model.i_ptat(p, 27.0) * 1e6:.5f}")
    print(f"i_c27_ua = {model.i_ctat(p, 27.0) * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["blocks"]):
        sys.exit("usage: python3 -m cedaro.model_bench [blocks]")
    sim.bench_main(main, "model")
