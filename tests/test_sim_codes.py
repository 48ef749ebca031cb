# ----------------------------------------------------------------------------
# test_sim_codes.py: code pins set in a running deck
# ----------------------------------------------------------------------------
"""sim.alter_codes: each pin source's gain by its bit, LSB first; sim.bits
refuses codes outside 0..63."""
import pytest

from cedaro import sim


def test_alter_codes_known_answer():
    out = sim.alter_codes(44, 1)       # 44 = 0b101100
    assert out[:6] == [f"alter es{b} gain={v}" for b, v in enumerate([0, 0, 1, 1, 0, 1])]
    assert out[6:] == [f"alter el{b} gain={v}" for b, v in enumerate([1, 0, 0, 0, 0, 0])]
    assert "reset" not in out


def test_alter_codes_range():
    for bad in (-1, 64):
        with pytest.raises(sim.SimError):
            sim.alter_codes(bad, 0)
        with pytest.raises(sim.SimError):
            sim.alter_codes(0, bad)
