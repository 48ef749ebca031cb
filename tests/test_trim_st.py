# ----------------------------------------------------------------------------
# test_trim_st.py: start-up detector's st over the trim's sweeps
# ----------------------------------------------------------------------------
"""sim.st_share: the highest st over the supply in a sweep, in
both orders, and a sweep point with the kick on, which must fail."""
import numpy as np
import pytest

from cedaro import sim
from cedaro.sim import st_share


def table(st, vdd=1.8, temps=None):
    temps = np.linspace(27, 125, len(st)) if temps is None else temps
    return np.column_stack([temps, st, temps, np.full(len(st), vdd)])


def test_known_share_in_both_orders():
    a, b = table([0.01, 0.018, 0.009]), table([0.02, 0.036, 0.03], vdd=1.62)
    assert st_share("t", [a, b]) == pytest.approx(0.036 / 1.62)
    assert st_share("t", [b, a]) == pytest.approx(0.036 / 1.62)


def test_kick_on_at_one_point_fails_with_its_temperature():
    d = table([0.01, 1.2, 0.01], temps=np.array([27.0, 91.0, 125.0]))
    with pytest.raises(sim.SimError, match="91 C"):
        st_share("t", [table([0.01, 0.01]), d])


@pytest.mark.parametrize("bad", [np.zeros((0, 4)), np.zeros((5, 2)), np.zeros(4)])
def test_garbled_table_fails(bad):
    with pytest.raises(sim.SimError):
        st_share("t", [bad])


def test_nan_fails():
    with pytest.raises(sim.SimError):
        st_share("t", [table([0.01, np.nan, 0.01])])
