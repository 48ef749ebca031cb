# ----------------------------------------------------------------------------
# test_sim_codes.py: code pins, guesses, retries and verified points
# ----------------------------------------------------------------------------
"""sim.alter_codes: each pin source's gain by its bit, LSB first, codes
outside 0..63 refused; sim.guess_lines: the trim mirrors' nodes left out,
a garbled file refused; sim.with_retry: plain, tighter, by optran, then
settled by transient from the point that moved least; sim.check_verified on
the kicked transients of tests/cases (make_verify_cases.py), also where the
run goes on past them."""
import shutil
from pathlib import Path

import numpy as np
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
    assert seen == [[], sim.OPTRAN, sim.SETTLE]


def moving(moved, settles=True, optran_fails=False):
    """A job whose operating points are no equilibria, each having moved by
    moved[k] at the k-th attempt; its settled point passes if settles."""
    seen = []

    def job(first):
        seen.append(list(first))
        if sim.SETTLE[0] in first:
            if settles:
                return "settled"
            raise sim.NotEquilibrium("settled point moved", 1e-3)
        if optran_fails and first == sim.OPTRAN:
            raise sim.SimError("optran: ngspice failed: timestep too small")
        raise sim.NotEquilibrium("no", moved[len(seen) - 1])
    return job, seen


@pytest.mark.parametrize("moved, best", [((3e-3, 1e-3, 2e-3), sim.TIGHT),
                                         ((1e-3, 3e-3, 2e-3), []),
                                         ((3e-3, 2e-3, 1e-3), sim.OPTRAN)])
def test_settled_from_the_point_that_moved_least(moved, best):
    job, seen = moving(moved)
    assert sim.with_retry(job) == "settled"
    assert seen == [[], sim.TIGHT, sim.OPTRAN, best + sim.SETTLE]


def test_settled_after_lost_loops():
    seen = []

    def job(first):
        seen.append(list(first))
        if sim.SETTLE[0] not in first:
            raise sim.LoopLost("lost")
        return "settled"
    assert sim.with_retry(job) == "settled"
    assert seen == [[], sim.OPTRAN, sim.SETTLE]


def test_settled_after_optran_failed():
    job, seen = moving((2e-3, 1e-3), optran_fails=True)
    assert sim.with_retry(job) == "settled"
    assert seen == [[], sim.TIGHT, sim.OPTRAN, sim.TIGHT + sim.SETTLE]
    job, seen = moving((2e-3, 1e-3), optran_fails=True)
    with pytest.raises(sim.SimError, match="timestep"):
        sim.with_retry(job, settle=False)


def test_every_way_fails():
    job, seen = moving((3e-3, 1e-3, 2e-3), settles=False)
    with pytest.raises(sim.NotEquilibrium, match="settled point"):
        sim.with_retry(job)
    assert len(seen) == 4
    job, seen = moving((3e-3, 1e-3, 2e-3))
    with pytest.raises(sim.NotEquilibrium):
        sim.with_retry(job, settle=False)
    assert seen == [[], sim.TIGHT, sim.OPTRAN]


CASES = Path(__file__).resolve().parent / "cases"


def verified(case, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    shutil.copy(CASES / f"verify_{case}_tr.txt", tmp_path / "p_tr.txt")
    return sim.check_verified("p")


@pytest.mark.parametrize("case", ["plain", "settled"])
def test_verified_point_is_the_first_sample(case, tmp_path, monkeypatch):
    assert verified(case, tmp_path, monkeypatch) == pytest.approx(9.8736e-6, rel=1e-9)


def test_settled_point_that_moves_fails(tmp_path, monkeypatch):
    with pytest.raises(sim.NotEquilibrium) as e:
        verified("settled_drift", tmp_path, monkeypatch)
    assert e.value.moved == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("case", ["settled_short", "settled_late"])
def test_settled_span_checked(case, tmp_path, monkeypatch):
    with pytest.raises(sim.SimError, match="spans"):
        verified(case, tmp_path, monkeypatch)


def test_missing_transient_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        sim.check_verified("p")


def test_settled_verification_lines():
    lines = sim.verify_lines("p", 125, ["alter vdd dc = 1.62"])
    assert lines[:3] == ["option temp=125", "alter vdd dc = 1.62", "if $?settle"]
    branch = lines[3:lines.index("else")]
    assert branch == ["alter @ikickp[pulse] = [ 0 0.3u 0.000301 0.1u 0.1u 1u 1 ]",
                      "alter @ikickc[pulse] = [ 0 0.3u 0.000301 0.1u 0.1u 1u 1 ]",
                      "tran 0.2u 0.00036 0.0003 5e-07"]
    assert lines[lines.index("else") + 1:] == ["tran 0.2u 6e-05 0 5e-07", "end",
                                              f"wrdata p_tr.txt {sim.PROBES}"]
    assert sim.SETTLE == ["set settle"]


def run_on(case, tmp_path, monkeypatch, rows):
    """A case's verification table with rows appended after it, as a bench
    that runs its transient on past the verification writes it."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    d = np.loadtxt(CASES / f"verify_{case}_tr.txt")
    np.savetxt(tmp_path / "p_tr.txt", np.vstack([d] + rows))
    return d


@pytest.mark.parametrize("case", ["plain", "settled"])
def test_run_on_judges_the_verification_only(case, tmp_path, monkeypatch):
    d = run_on(case, tmp_path, monkeypatch, [])
    later = d[-1:].copy()
    later[0, 0] += 100e-6
    later[0, 1] *= 1.2                  # the output moved by the bench's stimulus
    run_on(case, tmp_path, monkeypatch, [later])
    assert sim.check_verified("p") == pytest.approx(9.8736e-6, rel=1e-9)


def test_run_on_stopped_inside_the_verification_fails(tmp_path, monkeypatch):
    d = np.loadtxt(CASES / "verify_plain_tr.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    np.savetxt(tmp_path / "p_tr.txt", d[d[:, 0] < 50e-6])
    with pytest.raises(sim.SimError, match="spans"):
        sim.check_verified("p")


def test_run_on_lines():
    lines = sim.verify_lines("p", 125, more=1e-3, step=5e-6)
    assert "tran 0.2u 0.00106 0 5e-06" in lines
    assert "tran 0.2u 0.00136 0.0003 5e-06" in lines
