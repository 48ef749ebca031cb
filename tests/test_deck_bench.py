# ----------------------------------------------------------------------------
# test_deck_bench.py: deck runner of the bench decks
# ----------------------------------------------------------------------------
"""deck_bench.split_deck and broken_top: the codes set, garbled decks
refused, the top broken at both OTA outputs."""
import pytest

from cedaro import sim
from cedaro.deck_bench import split_deck

DECK = """* title
.include ../cells/cedaro.spice
.param sc=45 lc=24
vdd vdd 0 {vdd}
.control
op
echo "iout_ua = 1"
.endc
.end
"""


def test_codes_and_top_set():
    body, control = split_deck(DECK, 44, 31)
    assert ".param sc=44 lc=31" in body and ".param sc=45 lc=24" not in body
    assert f".include {sim.ROOT}/cells/cedaro.spice" in body
    assert control == ["op", 'echo "iout_ua = 1"']
    assert not any(x.strip() == ".end" for x in body)
    assert sum(x.startswith("ikick") for x in body) == 2


@pytest.mark.parametrize("bad", [DECK.replace(".param sc=45 lc=24\n", ""),
                                 DECK.replace(".control\n", ""),
                                 DECK.replace(".include ../cells/cedaro.spice\n", ""),
                                 DECK + ".param sc=1 lc=2\n"])
def test_garbled_deck_fails(bad):
    with pytest.raises(sim.SimError):
        split_deck(bad, 44, 31)


TOP = """* top
.subckt cedaro vdd vss iout
xota1  vdd vss pb pa vgp ib1 ib1 cedaro_ota ccw=40
xota2  vdd vss cb ca vgc ib2 ibo2 cedaro_ota ccw=70
cw_vgp vgp vss 60f
.ends cedaro
"""


def test_broken_top():
    from cedaro.deck_bench import broken_top
    out = broken_top(TOP)
    assert out[0] == ".subckt cedaro_brk vdd vss iout"
    assert "xota1 vdd vss pb pa vgp_o ib1 ib1 cedaro_ota ccw=40" in out
    assert "xota2 vdd vss cb ca vgc_o ib2 ibo2 cedaro_ota ccw=70" in out
    assert out[-1] == ".ends cedaro_brk" and "vbp vgp vgp_o dc 0 ac 0" in out


@pytest.mark.parametrize("bad", [TOP.replace("pa vgp ib1", "pa vgq ib1"),
                                 TOP.replace(".ends cedaro\n", ""),
                                 TOP.replace("xota2", "xotb2")])
def test_broken_top_garbled(bad):
    from cedaro.deck_bench import broken_top
    with pytest.raises(sim.SimError):
        broken_top(bad)
