"""sim.check_loops: the largest OTA input error of a DC table, and a lost loop."""
import numpy as np
import pytest

from cedaro import sim


def table(e_ptat, e_ctat):
    n = len(e_ptat)
    x = np.arange(n, dtype=float)
    return np.column_stack([x, -1e-5 * np.ones(n), x, e_ptat, x, e_ctat])


def test_worst_of_either_loop_in_both_orders():
    assert sim.check_loops(table([1e-3, -4e-3], [2e-3, 0.0]), "t") == pytest.approx(4e-3)
    assert sim.check_loops(table([2e-3, 0.0], [1e-3, -4e-3]), "t") == pytest.approx(4e-3)


@pytest.mark.parametrize("bad", ["ptat", "ctat"])
def test_lost_loop_raises(bad):
    lost = [1e-3, 0.3]                    # an open loop: hundreds of mV
    d = table(lost, [1e-3, 1e-3]) if bad == "ptat" else table([1e-3, 1e-3], lost)
    with pytest.raises(sim.LoopLost):
        sim.check_loops(d, "t")


def test_offset_is_not_a_lost_loop():
    # 15 mV: a 3-sigma OTA2 offset in a mismatch sample, under the 50 mV bound
    assert sim.check_loops(table([0.0], [0.015]), "t") == pytest.approx(0.015)


@pytest.mark.parametrize("d", [np.zeros((0, 6)), np.zeros((3, 4)),
                               table([np.nan], [0.0])])
def test_garbled_table_fails(d):
    with pytest.raises(sim.SimError):
        sim.check_loops(d, "t")
