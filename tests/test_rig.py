# Bench rig helpers on decks and steps with known answers

import pytest

from benches import cpu, rig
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
    ledger = cpu.Ledger()
    assert ledger.run("bench", "first step", lambda value: value + 1, 1) == 2
    with pytest.raises(ValueError):
        ledger.run("bench", "second step", lambda: int("x"))
    text = capsys.readouterr().out
    assert "bench: first step took" in text and "bench: second step failed after" in text
    assert list(ledger.spent) == ["first step", "second step"]
    assert all(value >= 0 for value in ledger.spent.values())
    assert ledger.summary().startswith("first step ")


# Attempts of a deck

def scripted_runs(monkeypatch, outcomes):
    """Make spice.run write a log and then pass or raise, one outcome an attempt; return the decks it got."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        outcome = outcomes[len(decks) - 1]
        (folder / f"{name}.log").write_text(f"attempt {len(decks)}: {outcome or 'ran'}\n")
        if outcome:
            raise spice.SimulationError(f"{name}: ngspice exit 1; {outcome}")
        return "ran"

    monkeypatch.setattr(rig.spice, "run", run)
    return decks


class Folder:
    def __init__(self, path):
        self.folder = path


def build(max_step):
    return f"deck\n.control\ntran 1p 1n 0 {max_step:g}\n.endc\n.end\n"


def test_first_attempt_that_runs_prints_nothing_more(monkeypatch, tmp_path, capsys):
    print("attempts: a deck that runs first time runs once, at the first step, and prints no attempt line")
    decks = scripted_runs(monkeypatch, [None])
    capsys.readouterr()
    assert rig.run_attempts(build, Folder(tmp_path), "probe", rig.CLOCKED_ATTEMPTS, "bench") == "ran"
    assert len(decks) == 1 and "0 4e-12\n" in decks[0]
    assert capsys.readouterr().out == ""
    assert not list(tmp_path.glob("*.attempt*.log"))


def test_recovered_attempt_keeps_its_log_and_prints_no_error(monkeypatch, tmp_path, capsys):
    print("attempts: a stopped first run is kept as NAME.attempt1.log, and only its name reaches the output")
    error = "doAnalyses: TRAN:  Timestep too small; time = 2.40583e-09: trouble with xbias.xqcd"
    decks = scripted_runs(monkeypatch, [error, None])
    capsys.readouterr()
    rig.run_attempts(build, Folder(tmp_path), "probe", ((4e-12, ""), (3e-12, "method=gear")), "bench")
    assert "0 3e-12\n" in decks[1] and "\n.option method=gear\n.control\n" in decks[1]
    assert "Timestep too small" in (tmp_path / "probe.attempt1.log").read_text()
    assert "ran" in (tmp_path / "probe.log").read_text()
    text = capsys.readouterr().out
    assert "probe.attempt1.log" in text and "3 ps" in text
    assert not any(word in text.lower() for word in ("too small", "trouble", "fail", "error"))


def test_range_warning_ends_the_attempts(monkeypatch, tmp_path):
    print("attempts: a range warning fails at once, because a smaller step cannot mend the circuit")
    decks = scripted_runs(monkeypatch, ["|Vce|=1.7 has exceeded Vce_max=1.6", None])
    with pytest.raises(spice.SimulationError, match="has exceeded"):
        rig.run_attempts(build, Folder(tmp_path), "probe", rig.CLOCKED_ATTEMPTS, "bench")
    assert len(decks) == 1


def test_last_attempt_that_stops_fails_with_every_error(monkeypatch, tmp_path):
    print("attempts: when every attempt stops, the failure names each one's step and error")
    scripted_runs(monkeypatch, ["Timestep too small at 1", "Timestep too small at 2"])
    with pytest.raises(spice.SimulationError) as failure:
        rig.run_attempts(build, Folder(tmp_path), "probe", rig.CLOCKED_ATTEMPTS, "bench")
    assert "4 ps" in str(failure.value) and "3 ps" in str(failure.value) and "at 2" in str(failure.value)
    with pytest.raises(spice.SimulationError):
        rig.run_attempts(lambda step: "no control block\n.end\n", Folder(tmp_path), "probe", ((4e-12, "klu"),))


def test_clocked_decks_start_below_five_picoseconds():
    print("attempts: every clocked probe and the lane start at 4 ps, where 5 ps stopped on the bias cell's diode npn")
    from benches import lane, probe_frontend, probe_slicer
    for attempts in (rig.CLOCKED_ATTEMPTS, probe_slicer.CLOCKED_STEPS, probe_slicer.LOOP_STEPS,
                     probe_slicer.PIPELINE_STEPS, probe_frontend.PULSE_ATTEMPTS):
        assert attempts[0][0] == 4e-12 and "method" not in attempts[0][1]
        assert [step for step, _ in attempts] == sorted((step for step, _ in attempts), reverse=True)
    assert lane.LANE_STEPS[0] == 4e-12
    assert probe_slicer.PIPELINE_STEPS[0][1] == "klu gminfactor=100"


# Offset loop hold

def test_loop_hold_in_a_transient_is_a_switch_that_opens():
    print("rig: a transient's hold is a switch across the loop's low-pass output, closed at t = 0 and open after 1 ps")
    lines = rig.loop_hold("xlane.xfe").splitlines()
    assert lines[0] == ".model loop_hold sw vt=0.5 vh=0.2 ron=1 roff=1e15"
    assert lines[1] == "vhold_xlane_xfe hold_xlane_xfe 0 dc 1 pwl(0 1 1p 0)"
    assert lines[2] == "shold_xlane_xfe xlane.xfe.xol.lp xlane.xfe.xol.ln hold_xlane_xfe 0 loop_hold"
    assert not any(line.startswith(("l", "c")) for line in lines)


def test_loop_hold_for_ac_shorts_dc_and_ac():
    print("rig: an ac run's hold is 1 kH for DC and the 0 Hz point and 1 F above it, with no switch")
    lines = rig.loop_hold("xfe", released=False).splitlines()
    assert lines == ["lhold_xfe xfe.xol.lp xfe.xol.ln 1k", "chold_xfe xfe.xol.lp xfe.xol.ln 1"]
