# ----------------------------------------------------------------------------
# test_sim_codes.py: code pins and starting guesses
# ----------------------------------------------------------------------------
"""sim.alter_codes: each pin source's gain by its bit, LSB first, codes
outside 0..63 refused; sim.guess_lines: the trim mirrors' nodes left out,
a garbled file refused; sim.with_retry: plain, tighter, then by transient."""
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


def test_guess_lines_skips_the_trim_mirrors(tmp_path):
    p = tmp_path / "g.ic"
    lines = [".ic v(vdd) = 1.8", ".ic v(xdut.xslope.n1) = 1.7", ".ic v(xdut.xlevel.n2) = 0.1"]
    lines += [f".ic v(xdut.n{k}) = {k / 100}" for k in range(60)]
    p.write_text("\n".join(lines))
    out = sim.guess_lines(p)
    assert len(out) == 60 and out[0] == ".nodeset v(xdut.n0)=0.0"
    assert not any("xslope" in x or "xlevel" in x for x in out)
    assert len(sim.guess_lines(p, skip=())) == 62
    p.write_text("garbled\n.ic v(xdut.n1)\n")
    with pytest.raises(sim.SimError):
        sim.guess_lines(p)


def fails_until(good, error):
    """A job that raises error until it is given the control lines good."""
    seen = []

    def job(first):
        seen.append(list(first))
        if list(first) != good:
            raise error("no")
        return len(seen)
    return job, seen


def test_retry_order():
    job, seen = fails_until(sim.TIGHT, sim.NotEquilibrium)
    assert sim.with_retry(job) == 2 and seen == [[], sim.TIGHT]
    job, seen = fails_until(sim.OPTRAN, sim.NotEquilibrium)
    assert sim.with_retry(job) == 3 and seen == [[], sim.TIGHT, sim.OPTRAN]
    job, seen = fails_until(sim.OPTRAN, sim.LoopLost)
    assert sim.with_retry(job) == 2 and seen == [[], sim.OPTRAN]
    job, seen = fails_until(["never"], sim.LoopLost)
    with pytest.raises(sim.LoopLost):
        sim.with_retry(job)
