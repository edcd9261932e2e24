# Bench rig helpers on decks and steps with known answers

import pytest

from benches import rig
from model import spice

LIBRARY = """* two latch cells and an amplifier
.subckt latchy dp dn qp qn vcc gnd
xqdp qn dp ed gnd npn13G2 Nx=1
xqxp qp dp dp gnd npn13G2 Nx=1
xqxn qn
+ dn dn gnd npn13G2 Nx=1
xqe vcc dn ed gnd npn13G2 Nx=1 $ emitter follower, base and emitter apart
.ends
.subckt pair inp inn outp outn vcc gnd
xmaster inp inn mp mn vcc gnd latchy
xslave mp mn outp outn vcc gnd latchy
xr vcc outp gnd rppd w=1u l=3u
.ends
"""

DECK = """shorted devices
.include {library}
xpair a b c d vcc 0 pair
xone c d e f vcc 0 latchy units=6
.save v(a)
.control
op
.endc
.end
"""


def test_shorted_npn_are_found_through_the_hierarchy(tmp_path):
    print("dummies: the base-emitter shorts of two latch cells are named through both levels, the others not")
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    names = rig.shorted_npn(DECK.format(library=library), rig.subcircuits([library]))
    assert names == ["q.xpair.xmaster.xqxp.qnpn13g2", "q.xpair.xmaster.xqxn.qnpn13g2",
                     "q.xpair.xslave.xqxp.qnpn13g2", "q.xpair.xslave.xqxn.qnpn13g2",
                     "q.xone.xqxp.qnpn13g2", "q.xone.xqxn.qnpn13g2"]


def test_dummies_start_off_in_the_control_block(tmp_path):
    print("dummies: each shorted device is altered off before the first analysis, and the header is not read")
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    header = tmp_path / "header_noheat.spice"
    header.write_text(".subckt npn13G2 c b e bn\n.ends\n")
    deck = DECK.format(library=library).replace(".include", f".include {header}\n.include", 1)
    lines = rig.dummies_off(deck).splitlines()
    start = lines.index(".control")
    assert lines[start + 1] == "alter @q.xpair.xmaster.xqxp.qnpn13g2[off]=1"
    assert lines[start + 6] == "alter @q.xone.xqxn.qnpn13g2[off]=1"
    assert lines[start + 7] == "op"
    with pytest.raises(spice.SimulationError):
        rig.dummies_off(deck.replace(".control\n", ""))


def test_ledger_prints_each_step_also_when_it_fails(capsys):
    print("ledger: a step's CPU time is printed and kept when it ends and when it raises")
    ledger = rig.Ledger()
    assert ledger.run("bench", "first step", lambda value: value + 1, 1) == 2
    with pytest.raises(ValueError):
        ledger.run("bench", "second step", lambda: int("x"))
    text = capsys.readouterr().out
    assert "bench: first step took" in text and "bench: second step failed after" in text
    assert list(ledger.spent) == ["first step", "second step"]
    assert all(value >= 0 for value in ledger.spent.values())
    assert ledger.summary().startswith("first step ")
