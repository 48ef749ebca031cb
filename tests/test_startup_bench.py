# ----------------------------------------------------------------------------
# test_startup_bench.py: start-up bench measures
# ----------------------------------------------------------------------------
"""The start-up bench's own measures: final core ratios, the worst ratio,
the peak supply current, the pins that follow the supply, the code load
from the read path and the read path's deck lines."""
import re

import numpy as np
import pytest

from cedaro import sim
from cedaro.startup_bench import (FALLBACK, N_LOGIC, T_RAMP, _pins_follow, _swap_sources,
                                  code_load, final_ratios, otp_lines, peak_output, peak_supply, read_path,
                                  worst)


def waves(n=100, isup_peak_at=50, vrp_end=0.05, vrc_end=0.7):
    t = np.linspace(0, 40e-6, n)
    w = np.zeros((n, 9))
    w[:, 0] = t
    w[:, 2] = 20e-6
    w[isup_peak_at, 2] = 300e-6
    w[:, 7], w[:, 8] = vrp_end, vrc_end
    return w


def test_final_ratios_known_and_not_swapped():
    rp, rc = final_ratios(waves(vrp_end=0.027, vrc_end=0.7), 0.054, 0.7)
    assert rp == pytest.approx(0.5) and rc == pytest.approx(1.0)


def test_worst_ratio_either_side_both_orders():
    assert worst([0.99, 1.03]) == 1.03 and worst([1.03, 0.99]) == 1.03
    assert worst([0.95, 1.01]) == 0.95 and worst([1.01, 0.95]) == 0.95


def test_peak_output_is_the_output_column_after_t_from():
    w = waves()
    w[:, 1] = 10e-6
    w[1, 1], w[60, 1] = 500e-6, 30e-6        # spike at 0.4 us, overshoot at 24 us
    assert peak_output(w, 1e-6) == pytest.approx(30e-6)
    assert peak_output(w, 0.0) == pytest.approx(500e-6)


def test_peak_supply_skips_before_t_from():
    w = waves(isup_peak_at=1)                   # spike at 0.4 us
    assert peak_supply(w, 0.0) == pytest.approx(300e-6)
    assert peak_supply(w, 1e-6) == pytest.approx(20e-6)


def test_pins_follow_supply():
    lines = sim.dut(44, 31)
    out = _pins_follow(lines, "{vdd}")
    assert "vsup vdd 0 {vdd}" in out
    assert "es0 s0d 0 vdd 0 {s0v}" in out and not any(x.startswith("vs0 ") for x in out)


def test_pins_follow_refuses_a_changed_deck():
    lines = [x for x in sim.dut(44, 31) if not x.startswith("vl5 ")]
    with pytest.raises(sim.SimError):
        _pins_follow(lines, "{vdd}")


def test_ramp_pins_from_buffers():
    out = _swap_sources(sim.dut(44, 31), ["vsup sup 0 {vdd}"],
                        lambda name, node, _: f"x{name} {name}in 0 0 vdd vdd {node} buf")
    assert "xs0 s0in 0 0 vdd vdd s0d buf" in out and "rs0 s0d s0 1k" in out
    assert not any(x.startswith(("vs0 ", "vdd ")) for x in out)


# ---- code load from the ramp run's logic table ----
VDD = 1.8
DT = 10e-9
T_LOG = np.arange(0, 50e-6 + DT / 2, DT)


def logic_table(c, l, t_pins, t_done, fault_at=None, start=FALLBACK):
    """A LOGIC table in wrdata pairs: pins step from the codes in start to
    (c, l) crossing half the supply at T_RAMP + t_pins, done rises through
    half at T_RAMP + t_done, both linear over one sample."""
    vdd = np.clip(T_LOG / T_RAMP, 0, 1) * VDD

    def edge(t_cross):
        return np.clip((T_LOG - (T_RAMP + t_cross)) / DT + 0.5, 0, 1)

    up = edge(t_pins)
    pins = []
    for before, after in zip(sim.bits(start[0]) + sim.bits(start[1]), sim.bits(c) + sim.bits(l)):
        pins.append(vdd * (before + (after - before) * up))
    fault = np.zeros_like(T_LOG) if fault_at is None else VDD * edge(fault_at - T_RAMP)
    cols = [vdd, VDD * edge(t_done), fault] + pins
    assert len(cols) == N_LOGIC
    return np.column_stack([x for v in cols for x in (T_LOG, v)])


def test_code_load_known_answer_both_orders():
    assert code_load(logic_table(44, 31, 2.8e-6, 2.5e-6), 44, 31, VDD) == pytest.approx(2.8e-6, abs=1e-12)
    assert code_load(logic_table(44, 31, 2.5e-6, 2.8e-6), 44, 31, VDD) == pytest.approx(2.8e-6, abs=1e-12)


def test_code_load_fails_late_wrong_or_faulted():
    with pytest.raises(sim.SimError, match="later than 4 us"):
        code_load(logic_table(44, 31, 4.2e-6, 2.5e-6), 44, 31, VDD)
    with pytest.raises(sim.SimError, match=r"pins end at \(s, l\) = \(44, 31\), expected \(45, 31\)"):
        code_load(logic_table(44, 31, 2.8e-6, 2.5e-6), 45, 31, VDD)
    with pytest.raises(sim.SimError, match="fault rose at 12.8[01]0 us"):
        code_load(logic_table(44, 31, 2.8e-6, 2.5e-6, fault_at=12.8e-6), 44, 31, VDD)
    with pytest.raises(sim.SimError, match="not the fallback"):
        code_load(logic_table(44, 31, 2.8e-6, 2.5e-6, start=(44, 31)), 44, 31, VDD)
    with pytest.raises(sim.SimError, match="never above"):
        code_load(logic_table(44, 31, 2.8e-6, 60e-6), 44, 31, VDD)


def test_code_load_garbled_fails():
    d = logic_table(44, 31, 2.8e-6, 2.5e-6)
    with pytest.raises(sim.SimError, match="columns"):
        code_load(d[:, :-2], 44, 31, VDD)
    d[100, 5] = np.nan                      # the fault column
    with pytest.raises(sim.SimError, match="NaN"):
        code_load(d, 44, 31, VDD)


# ---- read path deck ----
def test_otp_holds_the_trim_bytes():
    # (44, 31): byte 0 = 0xEC, byte 1 = 0xA7
    bits = {int(m[1]): m[2] for m in (re.fullmatch(r"aotp(\d) (\S+) otp_rd .*", x)
                                      for x in otp_lines(44, 31)) if m}
    assert bits == {7: "otp_1", 6: "otp_na", 5: "otp_na", 4: "otp_0",
                    3: "otp_na", 2: "otp_1", 1: "otp_a", 0: "otp_a"}


def test_read_path_vectors_match_the_wrapper(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    lines = read_path(44, 31, "x.vvp")
    text = (sim.ROOT / "benches" / "otp_read_cosim.v").read_text()
    width = {m[2]: int(m[1]) + 1 for m in re.finditer(r"(?:input|output)\s+wire\s+\[(\d+):0\]\s+(\w+)", text)}
    aread = next(x for x in lines if x.startswith("aread "))
    ins, outs = re.fullmatch(r"aread \[([^]]*)\] \[([^]]*)\] read_path", aread).groups()
    assert (len(ins.split()), len(outs.split())) == (width["in"], width["out"]) == (23, 16)
    abin = next(x for x in lines if x.startswith("abin "))
    # clock, reset, pin mode tied low, s_pin = 63 - 44 = 010011 and l_pin = 63 - 31 = 100000
    assert abin.split("]")[0] == ("abin [clk rst 0 0 tie 0 0 tie tie tie 0 0 0 0 0 "
                                  "od7 od6 od5 od4 od3 od2 od1 od0")
    about = next(x for x in lines if x.startswith("about "))
    assert about.split("] [")[1].startswith("rd addr s5in s4in s3in s2in s1in s0in l5in")


def test_compiled_logic_named_from_the_run_folder(monkeypatch):
    # ngspice lowercases sim_args: a full path with capitals was not found
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    model = next(x for x in read_path(44, 31, "/tmp/Run.Ab/otp_read_cosim.vvp") if "d_cosim" in x)
    assert 'sim_args=["otp_read_cosim.vvp"]' in model
    with pytest.raises(sim.SimError):
        read_path(44, 31, "/tmp/run/Otp.vvp")
