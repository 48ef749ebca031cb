# ----------------------------------------------------------------------------
# test_startup_bench.py: start-up bench measures
# ----------------------------------------------------------------------------
"""The start-up bench's own measures: final core ratios, the worst ratio,
the peak supply current, and the pins that follow the supply."""
import numpy as np
import pytest

from cedaro import sim
from cedaro.startup_bench import _pins_follow, final_ratios, peak_supply, worst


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
