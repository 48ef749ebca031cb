"""Block benches of the error model: superposition of the mirrors' bit
groups, the parsing of printed values, and bad input, which must fail."""
import numpy as np
import pytest

from cedaro import blocks, sim


def measured(y0, lsb, bend=0.0):
    return np.array([y0 + c * lsb + bend * (c == 63) for c in blocks.MEASURED], float)


def test_all_codes_known_answer():
    out = blocks.all_codes(measured(0.1, 0.03125), "slope")
    assert out.shape == (64,)
    assert out[44] == pytest.approx(0.1 + 44 * 0.03125, rel=1e-12)
    assert out[0] == pytest.approx(0.1) and out[63] == pytest.approx(0.1 + 63 * 0.03125)


def test_all_codes_uses_each_bit_group():
    # group 8 carries 10 % more than its share: codes with bit 3 set move
    y = measured(0.0, 1.0)
    y[blocks.MEASURED.index(8)] = 8.8
    y[-1] += 0.8
    out = blocks.all_codes(y, "level")
    assert out[8] == pytest.approx(8.8) and out[7] == pytest.approx(7.0) and out[15] == pytest.approx(15.8)


def test_code_63_off_its_groups_fails():
    with pytest.raises(sim.SimError):
        blocks.all_codes(measured(0.0, 1.0, bend=0.5), "slope")


@pytest.mark.parametrize("y", [[1.0] * 7, [np.nan] + [1.0] * 7])
def test_all_codes_bad_input_fails(y):
    with pytest.raises(sim.SimError):
        blocks.all_codes(y, "slope")


def test_printed_values():
    log = "Circuit: x\nrp_m40 = 2.0258006983e+04\n  vos1_p125 = -1.5e-04\nnote = text\n"
    with pytest.raises(sim.SimError):
        blocks.printed(log)
    v = blocks.printed(log.replace("note = text\n", ""))
    assert v == {"rp_m40": 2.0258006983e4, "vos1_p125": -1.5e-4}
    assert blocks.tag(-40.0) == "m40" and blocks.tag(125.0) == "p125" and blocks.tag(27.0) == "p27"


def test_missing_printed_value_fails():
    with pytest.raises(sim.SimError):
        blocks._need({"rp_p27": 1.0}, "rc_p27")
