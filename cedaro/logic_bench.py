# ----------------------------------------------------------------------------
# logic_bench.py: OTP read path in Icarus, cases and reset test
# ----------------------------------------------------------------------------
"""Bench 'logic'. The OTP words come from cedaro.trim.otp_bytes: good words
over many codes and corrupted ones (blank, all ones, each single-bit flip,
swapped bytes). They are written as vectors.txt in $SIGNOFF_DIR, and
benches/otp_read_tb.sv runs them on rtl/cedaro_otp_read.sv in Icarus. The
expected result of a word is its own codes when otp_word gives back the
same word, else the fallback with fault.

    python3 -m cedaro.logic_bench
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cedaro import sim
from cedaro.trim import otp_bytes, otp_word

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cedaro_otp_read.sv"
BENCH = ROOT / "benches" / "otp_read_tb.sv"
FALLBACK = (31, 32)
TIMEOUT = 300                  # s, compile and run each

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
# Corner-trimmed codes from the README, then the extremes and the fallback.
NAMED = [(44, 31), (44, 47), (46, 11), (43, 49), (45, 13), (0, 0), (63, 63), (31, 32)]
FLIPPED = [(44, 31), (0, 0)]
SWAPPED = [(44, 31), (46, 11), (0, 0), (63, 63), (31, 32), (5, 58)]
PINS = [(17, 46), (0, 63), (63, 0)]
CUTS = range(1, 10)            # cycles after release to the next reset, within and after the read
FIGURES = ("cases", "checks", "read_cycles", "failures", "reset_samples", "unknown_outputs")


class LogicBenchError(ValueError):
    pass


def decode(byte0, byte1):
    """(s, l, fault) that the read path must give for the two bytes."""
    word = byte0 | byte1 << 8
    c, l = word & 0x3F, (word >> 6) & 0x3F
    if otp_word(c, l) == word:
        return c, l, 0
    return FALLBACK + (1,)


def good_codes():
    """Named codes, every slope code and every level code once."""
    codes = list(NAMED)
    codes += [(c, (37 * c + 5) % 64) for c in range(64)]
    codes += [((29 * l + 11) % 64, l) for l in range(64)]
    return codes


def cases():
    """Rows (pin_mode, byte0, byte1, s_pin, l_pin, cut, s, l, fault)."""
    rows = []

    def add(byte0, byte1, pin_mode=0, pins=None, cut=0, must_fail=False):
        s, l, fault = decode(byte0, byte1)
        if must_fail and not fault:
            raise LogicBenchError(f"corrupted bytes {byte0:02x} {byte1:02x} pass the check")
        # off pin mode the pins carry the complement, so a leak shows
        s_pin, l_pin = pins if pins else (~s & 0x3F, ~l & 0x3F)
        rows.append((pin_mode, byte0, byte1, s_pin, l_pin, cut, s, l, fault))

    for c, l in good_codes():
        byte0, byte1 = otp_bytes(c, l)
        if decode(byte0, byte1) != (c, l, 0):
            raise LogicBenchError(f"the word of codes {c}/{l} fails the check")
        add(byte0, byte1)

    add(0x00, 0x00, must_fail=True)
    add(0xFF, 0xFF, must_fail=True)
    for c, l in FLIPPED:
        word = otp_word(c, l)
        for bit in range(16):
            flipped = word ^ (1 << bit)
            add(flipped & 0xFF, flipped >> 8, must_fail=True)
    for c, l in SWAPPED:
        byte0, byte1 = otp_bytes(c, l)
        add(byte1, byte0, must_fail=byte0 != byte1)

    for pins in PINS:
        add(*otp_bytes(44, 31), pin_mode=1, pins=pins)
        add(0x00, 0x00, pin_mode=1, pins=pins)
    for cut in CUTS:
        add(*otp_bytes(44, 31), cut=cut)
        add(0xFF, 0xFF, cut=cut)
    return rows


def vector_text(rows):
    return "".join(" ".join(f"{v:02x}" for v in row) + "\n" for row in rows)


# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------
def parse_log(text, n_cases):
    """The bench's figures, checked: each once, integers, every case run,
    one FAIL line for each failure."""
    if re.search(r"^ERROR", text, re.M):
        raise LogicBenchError("bench error: " + re.search(r"^ERROR.*$", text, re.M).group(0))
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(found) != 1:
            raise LogicBenchError(f"'{name} = N' found {len(found)} times in the bench log")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise LogicBenchError(f"'{name} = {found[0]}' is no count")
        figures[name] = int(found[0])
    if figures["cases"] != n_cases:
        raise LogicBenchError(f"{figures['cases']} cases run of {n_cases} written")
    if figures["checks"] == 0 or figures["reset_samples"] == 0:
        raise LogicBenchError("the bench made no checks")
    fail_lines = len(re.findall(r"^FAIL ", text, re.M))
    if fail_lines != figures["failures"]:
        raise LogicBenchError(f"{fail_lines} FAIL lines for failures = {figures['failures']}")
    return figures


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def run(args, work, name):
    if shutil.which(args[0]) is None:
        raise LogicBenchError(f"{args[0]} is not on PATH")
    p = subprocess.run(args, cwd=work, capture_output=True, text=True, timeout=TIMEOUT)
    log = p.stdout + p.stderr
    (work / f"{name}.log").write_text(log)
    if p.returncode != 0:
        raise LogicBenchError(f"{args[0]} exited {p.returncode}: {log.strip()[-400:]}")
    return log


def main():
    work = Path(sim.env("SIGNOFF_DIR"))
    rows = cases()
    (work / "vectors.txt").write_text(vector_text(rows))

    run(["iverilog", "-g2012", "-Wall", "-o", "otp_read_tb.vvp", str(BENCH), str(RTL)],
        work, "iverilog")
    log = run(["vvp", "-n", "otp_read_tb.vvp", "+vectors=vectors.txt"], work, "vvp")
    figures = parse_log(log, len(rows))

    for line in re.findall(r"^FAIL .*$", log, re.M)[:20]:
        print(line)
    for name in ("cases", "read_cycles", "failures", "unknown_outputs"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "logic")
