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


CASES = sim.ROOT / "tests" / "cases"


def test_block_guess_leaves_out_the_mirror_and_the_pins():
    out = blocks.block_guess(CASES / "block_guess_level.ic", "xlevel.", "l")
    assert len(out) == 24
    assert ".nodeset v(vgl)=1.27" in out and ".nodeset v(isin)=0.5833" in out
    assert ".nodeset v(xsink.n3)=0.53" in out
    assert not any("xlevel." in x or "v(l0)" in x or "v(l5d)" in x for x in out)


def test_block_guess_keeps_another_benchs_pins():
    # the slope bench's pins are s0 .. s5: l0 is a node like any other there
    out = blocks.block_guess(CASES / "block_guess_level.ic", "xslope.", "s")
    assert ".nodeset v(l0)=0" in out and ".nodeset v(xlevel.h0)=1.2" in out


def test_block_guess_too_few_nodes_fails(tmp_path):
    f = tmp_path / "few.ic"
    f.write_text("".join(f".ic v(n{k}) = 0.5\n" for k in range(blocks.GUESS_MIN - 1)))
    with pytest.raises(sim.SimError):
        blocks.block_guess(f, "xlevel.", "l")


def test_block_guess_garbled_value_fails(tmp_path):
    f = tmp_path / "bad.ic"
    text = (CASES / "block_guess_level.ic").read_text().replace("= 1.27", "= 1.2.7")
    f.write_text(text)
    with pytest.raises(ValueError):
        blocks.block_guess(f, "xlevel.", "l")


def test_block_guess_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.block_guess(tmp_path / "none.ic", "xlevel.", "l")


def test_indexed_pins_hold_each_measured_code():
    """At vidx = k the six pin tables give the bits of MEASURED[k], and the
    code sweep reaches every index."""
    lines = [x for x in blocks._indexed_pins("s", 1.8) if x.startswith("es")]
    assert len(lines) == 6
    for b, line in enumerate(lines):
        assert line.startswith(f"es{b} s{b}d 0 TABLE {{V(idx)}} = ")
        points = [tuple(map(float, p.strip("()").split(","))) for p in line.split(" = ")[1].split()]
        assert [x for x, _ in points] == list(range(len(blocks.MEASURED)))
        assert [y for _, y in points] == [1.8 * ((c >> b) & 1) for c in blocks.MEASURED]
    start, stop, step = map(float, blocks.code_sweep().split()[2:])
    assert (start, step) == (0, 1)
    assert len(blocks.MEASURED) - 1 < stop < len(blocks.MEASURED)
