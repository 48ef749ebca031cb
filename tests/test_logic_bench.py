"""Tests of cedaro.logic_bench: expected results, vectors and the bench log."""
from pathlib import Path

import pytest

from cedaro import logic_bench
from cedaro.logic_bench import LogicBenchError, cases, decode, parse_log, vector_text
from cedaro.trim import otp_bytes

CASES = Path(__file__).resolve().parent / "cases"


def log(name):
    return (CASES / f"logic_{name}.log").read_text()


def test_decode_known_words():
    # otp_word(45, 24) = 0x262D (test_otp_word.py)
    assert decode(0x2D, 0x26) == (45, 24, 0)
    # swapped bytes fail the check (rotated nibbles)
    assert decode(0x26, 0x2D) == (31, 32, 1)
    assert decode(0x00, 0x00) == (31, 32, 1)
    assert decode(0xFF, 0xFF) == (31, 32, 1)
    assert decode(0x2D, 0x26 ^ 0x80) == (31, 32, 1)


def test_decode_slope_and_level_not_swapped():
    assert decode(*otp_bytes(1, 40)) == (1, 40, 0)
    assert decode(*otp_bytes(40, 1)) == (40, 1, 0)


def test_vector_line_known_answer():
    assert vector_text([(0, 0x2D, 0x66, 18, 39, 0, 45, 24, 0)]) == "00 2d 66 12 27 00 2d 18 00\n"


def test_cases():
    rows = cases()
    # first row: the typical corner's codes, which the reset test reads
    assert rows[0][:3] == (0, *otp_bytes(44, 31)) and rows[0][6:] == (44, 31, 0)
    assert len(rows) == 200
    good = [r for r in rows if r[0] == 0 and r[5] == 0 and r[8] == 0]
    assert {(r[6], r[7]) for r in good} >= {(0, 0), (63, 63), (31, 32), (44, 31), (46, 11)}
    assert {r[6] for r in good} == set(range(64)) and {r[7] for r in good} == set(range(64))
    # each of the 16 single-bit flips of 44/31 and 0/0 fails, as do blank and all ones
    byte0, byte1 = otp_bytes(44, 31)
    for bit in range(16):
        flipped = (byte0 | byte1 << 8) ^ 1 << bit
        assert decode(flipped & 0xFF, flipped >> 8) == (31, 32, 1)
    faults = [r for r in rows if r[0] == 0 and r[5] == 0 and r[8] == 1]
    assert len(faults) == 2 + 2 * 16 + 6          # blank, all ones, flips, six swapped words
    # off pin mode the pins differ from the expected codes in every bit
    assert all(r[3] == r[6] ^ 0x3F and r[4] == r[7] ^ 0x3F for r in rows if r[0] == 0)
    assert {r[5] for r in rows} == set(range(10))


def test_log_known_answer():
    figures = parse_log(log("pass"), 3)
    assert figures == {"cases": 3, "checks": 120, "read_cycles": 7, "failures": 0,
                       "reset_samples": 40, "unknown_outputs": 0}
    figures = parse_log(log("failures"), 3)
    assert (figures["failures"], figures["unknown_outputs"], figures["read_cycles"]) == (2, 5, 9)


@pytest.mark.parametrize("name", ["no_unknown", "twice", "garbled", "fail_count", "error",
                                  "no_checks", "empty"])
def test_bad_logs_fail(name):
    with pytest.raises(LogicBenchError):
        parse_log(log(name), 3)


def test_cases_not_all_run_fail():
    with pytest.raises(LogicBenchError):
        parse_log(log("pass"), 4)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicBenchError):
        logic_bench.run(["iverilog", "-V"], tmp_path, "iverilog")


def test_tool_error_fails(tmp_path):
    with pytest.raises(LogicBenchError):
        logic_bench.run(["python3", "-c", "import sys; sys.exit(3)"], tmp_path, "exit")
