# ----------------------------------------------------------------------------
# trim_bench.py: trim procedure on the whole circuit
# ----------------------------------------------------------------------------
"""Bench 'trim': the trim procedure on the transistors at one corner or
mismatch sample, then a final temperature sweep at the chosen codes.
Bench 'trim_chuck' (argument chuck) runs the one-temperature trim
(trim.run_one_temp, with the shapes of cedaro/trim_shape.csv and their
envelope) on the same part three times, with its "27 C" points taken at
27 C and, as on a tester whose chuck is 2 C off, at 25 and at 29 C, and
sweeps each programmed part (one_*, one25_*, one29_* figures).
The 27 C current of each measured code is a verified operating point
(sim.verify_lines); its -40 and 125 C currents come from the two halves of
a sweep started at 27 C, which must agree with the verified point there.
A part that the procedure refuses is run at its nearest codes and printed
with trim_refused = 1. Exits non-zero when a simulation fails or the
procedure finds its data bad.
"""
import sys

import numpy as np

from cedaro import sim, trim
from cedaro.measure import peak_to_peak_pct

C1, C2, L0, C_MID = 16, 48, 32, 32
ONE_C1 = 0                     # the one-temperature chord's first code
SHAPE = sim.ROOT / "cedaro" / "trim_shape.csv"
ENVELOPE = sim.ROOT / "cedaro" / "trim_envelope.csv"
CHUCK = (27.0, 25.0, 29.0)     # C, the tester's "27 C": right, and 2 C off
TARGET = 10e-6
REFINE_RUNS = 4

# Sweeps go out from 27 C by continuation, 2 C up and 1 C down: with 5-7 C
# steps Newton sometimes failed and gmin stepping landed on unstable states.
UP = (27, 125, 2)
DOWN = (27, -40, -1)
N_POINTS = 50 + 68 - 1

# Output range. A verified 27 C point under START_MIN of the target is taken
# for a circuit that did not start: the zero-current state can hold through
# the kick with no loop error, so the verification cannot tell it from a
# part. A sweep point off SWEEP_SPAN of its own verified 27 C point ran away
# from it. Both are failures of the bench. A verified point far from the
# target is a part all the same (its sink copying ten times over, say):
# the procedure refuses it by its codes and the benches measure it there.
START_MIN = 0.3
SWEEP_SPAN = (0.3, 3.0)

# The start-up detector's st over every temperature sweep (sim.st_share);
# the highest is printed.
ST_SEEN = []

# Verified 27 C currents of this part, {(c, l): A}, for the one-temperature
# trim to reuse
AT27 = {}


def measure(tag_codes, sweep=None, temp=27.0, store=AT27):
    """One run: for each (tag, c, l), the verified operating point at temp
    (27 C unless told) and, for every tag (or the tags in sweep), the two
    halves of a -40..125 C sweep, each starting at 27 C and checked there
    against the verified point. Returns {tag:
    {"points": {T: A}, "curve": (temps, amps, up27) or None}}; the
    verified currents also go to store, {(c, l): A}."""
    if sweep != () and temp != 27.0:
        raise ValueError("sweeps are checked against a verified point at 27 C")
    out = sim.with_retry(lambda first: _measure(tag_codes, sweep, first, temp))
    for tag, c, l in tag_codes:
        store[(c, l)] = out[tag]["points"][temp]
    return out


def _measure(tag_codes, sweep, first, temp=27.0):
    # All sweeps first, then the kicked transients: a dc sweep that came
    # after a transient in the same run gave 8-9 % too much (tt, 27 C). The
    # codes change by the pin sources' gains (sim.alter_codes), no reparse.
    control, now = list(first), tag_codes[0][1:]

    def codes(c, l):
        nonlocal now
        if (c, l) != now:
            control.extend(sim.alter_codes(c, l))
            now = (c, l)

    for tag, c, l in tag_codes:
        if sweep is None or tag in sweep:
            codes(c, l)
            for half, (a, b, step) in (("dn", DOWN), ("up", UP)):
                control += [f"dc temp {a} {b} {step}", f"wrdata {tag}_{half}.txt {sim.PROBES}",
                            f"wrdata {tag}_{half}_st.txt {sim.ST}"]
    for tag, c, l in tag_codes:
        codes(c, l)
        control += sim.verify_lines(f"{tag}_27", temp)
    tag0, c0, l0 = tag_codes[0]
    sim.run("trim_" + tag0, sim.dut(c0, l0, follow=True, kick=True), control)

    out = {}
    for tag, _, _ in tag_codes:
        i27 = sim.check_verified(f"{tag}_27")
        points, curve = {temp: i27}, None
        if sweep is None or tag in sweep:
            curve = read_sweep(tag)
            trim.check_common_points([(f"{tag} verified", 27, i27),
                                      (f"{tag} down sweep", 27, at(curve, 27)),
                                      (f"{tag} up sweep", 27, curve[2])], sim.EQ_TOL)
            points = {t: at(curve, t) for t in trim.TEMPS}
            points[27.0] = i27
        check_range(tag, i27, () if curve is None else curve[1])
        out[tag] = {"points": points, "curve": curve}
    return out


def check_range(tag, i27, amps=()):
    """SimError where the verified 27 C current i27 (A) shows a circuit
    that did not start, or a sweep's currents amps ran away from it."""
    if not i27 >= START_MIN * TARGET:
        raise sim.SimError(f"{tag}: {i27:.4g} A at 27 C, under {START_MIN:g} of "
                           f"{TARGET * 1e6:g} uA: the circuit did not start")
    amps = np.asarray(amps, float)
    lo, hi = SWEEP_SPAN
    if amps.size and not np.all((amps >= lo * i27) & (amps <= hi * i27)):
        raise sim.SimError(f"{tag}: sweep spans {np.nanmin(amps):.4g} .. {np.nanmax(amps):.4g} A, "
                           f"off {lo:g}..{hi:g} of its verified {i27:.4g} A at 27 C: it ran away")


def read_sweep(tag):
    """Temperatures and output currents (A, sinking positive), -40..125 C
    (27 C from the down half), and the up half's own 27 C current."""
    up, dn = sim.table(f"{tag}_up.txt"), sim.table(f"{tag}_dn.txt")
    d = np.vstack([dn[::-1], up[1:]])
    temps, amps = d[:, 0], -d[:, 1]
    if len(temps) != N_POINTS or abs(temps[0] + 40) > 1e-6 or abs(temps[-1] - 125) > 1e-6:
        raise sim.SimError(f"{tag}: sweep has {len(temps)} points from {temps[0]} to {temps[-1]} C")
    if abs(up[0, 0] - 27) > 1e-6 or abs(dn[0, 0] - 27) > 1e-6:
        raise sim.SimError(f"{tag}: sweep halves do not start at 27 C")
    sim.check_loops(d, tag)
    ST_SEEN.append(sim.st_share(tag, [sim.table(f"{tag}_{half}_st.txt") for half in ("dn", "up")]))
    return temps, amps, -up[0, 1]


def at(curve, t):
    temps, amps = curve[:2]
    i = int(np.argmin(abs(temps - t)))
    if abs(temps[i] - t) > 1e-6:
        raise sim.SimError(f"no point at {t} C")
    return amps[i]


def trim_part(report=print):
    """The trim procedure on this corner's transistors: returns a
    trim.Trim, whose c_star and l_star are the codes to run at, and
    reports the untrimmed figures and each step. A part that the procedure
    refuses comes back at its nearest codes (clamped into 0..63) with
    trim_refused = 1 and each reason as a note, so that the bench's own
    figures judge it as a failed part."""
    sim.seed_guess(C1, L0)
    ST_SEEN.clear()
    runs = measure([("c1", C1, L0), ("c2", C2, L0), ("mid", C_MID, L0)], sweep=("c1", "c2"))
    report(f"untrim_err27_pct = {(runs['mid']['points'][27.0] / TARGET - 1) * 100:.4f}")

    # Slope from the chord through c1 and c2, refined at the solved code;
    # level from the verified 27 C point at (c*, L0), then the solved level
    # and its neighbour toward 10 uA measured as verified points in one run.
    def levels_at(c, levels):
        got = measure([(f"l{x}", c, x) for x in levels], sweep=())
        return {x: got[f"l{x}"]["points"][27.0] for x in levels}

    part = trim.run_procedure({C1: runs["c1"]["points"], C2: runs["c2"]["points"]},
                              lambda c: measure([(f"s{c}", c, L0)])[f"s{c}"]["points"],
                              levels_at, C1, C2, L0, TARGET, REFINE_RUNS, hinge=trim.load_hinge())

    fit = part.fit
    mid = np.polyval(fit.a_coef + C_MID * fit.b_coef, np.arange(-40, 126))
    report(f"untrim_drift_pp_pct = {peak_to_peak_pct(mid):.4f}")
    report(f"c_chord = {fit.c_star}")
    report(f"c_real = {fit.c_real:.4f}")
    report(f"c_refined_real = {part.c_real:.4f}")
    report(f"c_star = {part.c_star}")
    report(f"slope_codes_measured = {len(part.measured)}")
    report(f"pred_drift_pp_pct = {part.drift_pp_pct:.4f}")

    # level codes measured and kept
    i_solved = part.levels[part.l_solved]
    report(f"l_solved = {part.l_solved}")
    report(f"i27_l_solved_ua = {i_solved * 1e6:.5f}")
    neighbour = trim.level_neighbour(part.l_solved, i_solved, TARGET)
    if neighbour is not None:
        report(f"l_neighbour = {neighbour}")
        report(f"i27_l_neighbour_ua = {part.levels[neighbour] * 1e6:.5f}")
    report(f"level_codes_measured = {len(part.levels)}")
    report(f"l_star = {part.l_star}")

    report(f"st_max_trim = {max(ST_SEEN):.4f}")
    report(f"trim_refused = {int(bool(part.refused))}")
    for reason in part.refused:
        print(f"note: trim refused the part, run at codes {part.c_star}/{part.l_star}: {reason}",
              file=sys.stderr)
    return part


def load_family():
    return trim.load_family(SHAPE, ENVELOPE)


def one_temp_guess(at=None, chord=(C1, C2)):
    """The 27 C points that the one-temperature trim will most likely ask
    for, from two chord points already measured (at: {(c, l): A}, AT27
    unless told): code ONE_C1 and its slope code at level L0, and that
    code at the level the chord predicts and either neighbour. Bench
    trim_chuck measures them in one run after the chord, in place of a run
    for each point that the trim asks for. Nothing is guessed from bad
    data."""
    at = AT27 if at is None else at
    c1, c2 = chord
    try:
        family = load_family()
        try:
            fit = trim.solve_slope_one_temp({c1: at[(c1, L0)], c2: at[(c2, L0)]}, family,
                                            c1, c2, float("inf"))
        except trim.Refused as e:
            fit = e.result
        c = fit.c_star
        try:
            level = trim.pick_level(fit.a27 + c * fit.b27, L0, TARGET)
        except trim.Refused as e:
            level = e.result
    except (KeyError, trim.TrimError):
        return []
    want = [(ONE_C1, L0), (c, L0)] + [(c, x) for x in (level, level - 1, level + 1)
                                      if 0 <= x <= trim.CODE_MAX]
    return [x for x in dict.fromkeys(want) if x not in at]


def one_temp(report=print, prefix="one_", temp=27.0, at=None):
    """The one-temperature trim on the part whose points at temp (the
    tester's 27 C) are in at ({(c, l): A}, AT27 unless told): those are
    reused and only the missing ones are run."""
    at = AT27 if at is None else at
    family = load_family()
    runs = []

    def levels_at(c, levels):
        need = [x for x in levels if (c, x) not in at]
        if need:
            runs.append(len(need))
            measure([(f"o{c}_{x}", c, x) for x in need], sweep=(), temp=temp, store=at)
        return {x: at[(c, x)] for x in levels}

    chord = {c: levels_at(c, [L0])[L0] for c in (ONE_C1, C2)}
    part = trim.run_one_temp(chord, lambda c: levels_at(c, [L0])[L0], levels_at, family,
                             ONE_C1, C2, L0, TARGET)
    report(f"{prefix}ratio27 = {part.fit.ratio:.5f}")
    report(f"{prefix}c_real = {part.fit.c_real:.4f}")
    report(f"{prefix}c_star = {part.c_star}")
    report(f"{prefix}pred_drift_pp_pct = {part.drift_pp_pct:.4f}")
    report(f"{prefix}l_star = {part.l_star}")
    report(f"{prefix}points_run = {sum(runs)}")
    report(f"{prefix}refused = {int(bool(part.refused))}")
    for reason in part.refused:
        print(f"note: the one-temperature trim ({temp:g} C) refused the part, run at codes "
              f"{part.c_star}/{part.l_star}: {reason}", file=sys.stderr)
    return part


def report_final(fin, prefix=""):
    for t, name in ((-40, "_m40"), (27, "27"), (125, "_125")):
        print(f"{prefix}iout{name}_ua = {fin['points'][float(t)] * 1e6:.5f}")
    print(f"{prefix}err27_pct = {(fin['points'][27.0] / TARGET - 1) * 100:.4f}")
    print(f"{prefix}drift_pp_pct = {peak_to_peak_pct(fin['curve'][1]):.4f}")


def chuck_prefix(temp):
    return "one_" if temp == 27.0 else f"one{temp:g}_"


def main_chuck():
    """The one-temperature trim with the chuck at 27, 25 and 29 C: the
    chord at each temperature in one run, its likely points in a second,
    what it still asks for after; then the programmed parts swept in one
    deck."""
    sim.seed_guess(C2, L0)
    parts = {}
    for temp in CHUCK:
        at, tag = {}, f"{temp:g}"
        measure([(f"t{tag}_{c}", c, L0) for c in (ONE_C1, C2)], sweep=(), temp=temp, store=at)
        guess = one_temp_guess(at, (ONE_C1, C2))
        if guess:
            measure([(f"t{tag}_{c}_{x}", c, x) for c, x in guess], sweep=(), temp=temp, store=at)
        parts[temp] = one_temp(prefix=chuck_prefix(temp), temp=temp, at=at)

    codes = list(dict.fromkeys((p.c_star, p.l_star) for p in parts.values()))
    ST_SEEN.clear()
    got = measure([(f"p{c}_{l}", c, l) for c, l in codes])
    print(f"st_max_final = {max(ST_SEEN):.4f}")
    for temp, p in parts.items():
        report_final(got[f"p{p.c_star}_{p.l_star}"], chuck_prefix(temp))
    return 0


def main():
    AT27.clear()
    part = trim_part()
    ST_SEEN.clear()
    got = measure([("final", part.c_star, part.l_star)])
    print(f"st_max_final = {max(ST_SEEN):.4f}")
    report_final(got["final"])
    return 0


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["chuck"]):
        sys.exit("usage: python3 -m cedaro.trim_bench [chuck]")
    sim.bench_main(main_chuck if sys.argv[1:] == ["chuck"] else main,
                   "trim_chuck" if sys.argv[1:] == ["chuck"] else "trim")
