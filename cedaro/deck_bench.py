# ----------------------------------------------------------------------------
# deck_bench.py: a plain bench deck at the trimmed codes
# ----------------------------------------------------------------------------
"""Benches 'stab', 'noise' and 'idd': trims the circuit at this corner
(trim_bench.trim_part), sets the deck's `.param sc=.. lc=..` line to the
codes found (a refused part's nearest codes), verifies its operating point
(sim.verify_lines) and runs the deck's own control block after it. The
deck's `name = value` lines are printed as they come; its `iout_ua` must
equal the verified point.

    python3 -m cedaro.deck_bench stab|noise|idd
"""
import re
import sys

from cedaro import sim
from cedaro.trim_bench import trim_part

DECKS = ("stab", "noise", "idd")
T_SETTLE = 200e-6
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


BREAKS = ["vbp vgp vgp_o dc 0 ac 0", "ibp vss vgp dc 0 ac 0",
          "vbc vgc vgc_o dc 0 ac 0", "ibc vss vgc dc 0 ac 0"]


def broken_top(text):
    """The top subcircuit `cedaro` renamed cedaro_brk, with OTA1's output on
    vgp_o and OTA2's on vgc_o and the break elements to vgp and vgc."""
    lines = text.splitlines()
    starts = [k for k, x in enumerate(lines) if x.split()[:2] == [".subckt", "cedaro"]]
    if len(starts) != 1:
        raise sim.SimError("the top has no single '.subckt cedaro'")
    end = next((k for k in range(starts[0], len(lines)) if lines[k].split()[:1] == [".ends"]), None)
    if end is None:
        raise sim.SimError("the top's subcircuit has no .ends")
    out, seen = [], set()
    for x in lines[starts[0]:end]:
        words = x.split()
        if words[:1] == [".subckt"]:
            x = " ".join([".subckt", "cedaro_brk"] + words[2:])
        elif words[:1] in (["xota1"], ["xota2"]):
            net = {"xota1": "vgp", "xota2": "vgc"}[words[0]]
            if len(words) < 6 or words[5] != net:
                raise sim.SimError(f"{words[0]} does not drive {net} as its fifth node")
            words[5] = net + "_o"
            x = " ".join(words)
            seen.add(words[0])
        out.append(x)
    if seen != {"xota1", "xota2"}:
        raise sim.SimError("the top has no xota1 and xota2")
    return out + BREAKS + [".ends cedaro_brk"]


def split_deck(text, c, l):
    """(body, control) of a bench deck, its title dropped, the top included
    by its full path and the codes set."""
    lines = text.splitlines()[1:]
    if ".control" not in lines or ".endc" not in lines:
        raise sim.SimError("deck has no .control block")
    a, b = lines.index(".control"), lines.index(".endc")
    body, control = lines[:a] + lines[b + 1:], lines[a + 1:b]
    codes = [k for k, x in enumerate(body) if re.fullmatch(r"\.param sc=\d+ lc=\d+", x.strip())]
    tops = [k for k, x in enumerate(body) if x.strip() == ".include ../cells/cedaro.spice"]
    if len(codes) != 1 or len(tops) != 1:
        raise sim.SimError("deck needs one '.param sc=N lc=N' line and one include of the top")
    body[codes[0]] = f".param sc={int(c)} lc={int(l)}"
    brk = [k for k, x in enumerate(body) if x.strip() == "* @cedaro_brk"]
    if brk:
        body[brk[0]:brk[0] + 1] = broken_top((sim.ROOT / "cells" / "cedaro.spice").read_text())
    body[tops[0]] = f".include {sim.ROOT}/cells/cedaro.spice"
    body = [x for x in body if x.strip() != ".end"] + sim.KICKS
    return body, control


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in DECKS:
        raise sim.SimError("usage: python3 -m cedaro.deck_bench " + "|".join(DECKS))
    name = sys.argv[1]
    part = trim_part()
    c_star, l_star = part.c_star, part.l_star
    temp = float(sim.env("SIGNOFF_TEMP"))
    body, control = split_deck((sim.ROOT / "benches" / f"{name}.sp").read_text(), c_star, l_star)

    # Run 1 settles the circuit by a transient and saves every node; run 2
    # starts the deck from that state, verifies its operating point and
    # runs the deck's own block. From the coarse guess alone, the .noise
    # analysis's own operating point failed gmin and source stepping at
    # ss_cold, and an operating point by optran had not settled in 300 us.
    sim.seed_guess(c_star, l_star, temp)
    if temp in sim.GUESS:
        body = [x for x in body if not x.startswith(".nodeset")] + sim.GUESS[temp]
    sim.run(f"{name}_settle", body, [f"option temp={temp:g}", f"tran 0.5u {T_SETTLE:g} 0 1u",
                                      "wrnodev settle.ic"])
    guess = sim.guess_lines(sim.Path(sim.env("SIGNOFF_DIR")) / "settle.ic", skip=())
    body = [x for x in body if not x.startswith(".nodeset")] + guess
    log = sim.run(name, body, sim.verify_lines("deck_op", temp) + ["reset"] + control)
    i_op = sim.check_verified("deck_op")
    figures = dict(m.groups() for m in map(FIGURE.match, log.splitlines()) if m)
    if "iout_ua" not in figures:
        raise sim.SimError(f"{name}: the deck printed no iout_ua")
    if abs(float(figures["iout_ua"]) * 1e-6 / i_op - 1) > sim.EQ_TOL:
        raise sim.SimError(f"{name}: the deck's operating point ({figures['iout_ua']} uA) is not the "
                           f"verified one ({i_op * 1e6:.5f} uA)")
    print(f"iout_verified_ua = {i_op * 1e6:.5f}")
    for k, v in figures.items():
        print(f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, " ".join(sys.argv[1:]) or "deck_bench")
