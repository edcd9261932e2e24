# Block deck runner

import numpy as np
import pytest

from benches import decks
from model import limits
from model.limits import LimitError

DECK = """follower and switch
.include cells/cell.spice
.param limits_start=0.5n
.subckt cell a b d vcc gnd
xq1 vcc a e gnd npn13G2 Nx=1
xm1 d b e gnd sg13_lv_nmos w=1u l=0.13u
.ends
xq0 vcc bias e0 0 npn13G2 Nx=1
x1 in1 in2 out vcc 0 cell
.control
tran 1p 3n
write limits_run.raw
.endc
.end
"""

TIMES = [0.0, 1e-9, 2e-9, 3e-9]


def record(**changes):
    """Node voltages over four points; each change replaces one node's row."""
    nodes = {
        "vcc": [2.5, 2.5, 2.5, 2.5],
        "bias": [0.9, 0.9, 0.9, 0.9],
        "e0": [0.1, 0.1, 0.1, 0.1],
        "in1": [1.7, 1.9, 1.7, 1.7],
        "x1.e": [0.9, 1.0, 0.8, 0.9],
        "in2": [1.2, 1.2, 1.2, 1.5],
        "out": [1.0, 1.6, 1.1, 1.0],
    }
    nodes.update(changes)
    return nodes


def write_raw(path, nodes, names=None):
    names = ["time"] + (names or list(nodes))
    header = ["Title: deck test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(TIMES)}", "Variables:"]
    header += [f"\t{index}\t{'time' if name == 'time' else f'v({name})'}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.array([[time] + [nodes[name][index] for name in names[1:]] for index, time in enumerate(TIMES)])
    path.write_bytes(("\n".join(header) + "\n").encode() + data.astype("<f8").tobytes())
    return path


def devices(text=DECK):
    return limits.devices(text)


def test_known_answer(tmp_path):
    print("decks: V_CE, forward V_BC and |V_DS| of a known record, with device, block and time")
    write_raw(tmp_path / "limits_run.raw", record())
    table = decks.measure(tmp_path, devices(), cells={"cell"})
    vce, case = table[("cell", "vce")]
    assert vce.device == "x1.xq1" and vce.value == pytest.approx(1.7) and vce.time == pytest.approx(2e-9)
    assert case == "run"
    assert table[("bench", "vce")][0].value == pytest.approx(2.4)
    assert table[("bench", "vce")][0].device == "xq0"
    vbc = table[("cell", "vbc")][0]
    assert vbc.value == pytest.approx(-0.6) and vbc.time == pytest.approx(1e-9)
    vds = table[("cell", "vds")][0]
    assert vds.value == pytest.approx(0.6) and vds.time == pytest.approx(1e-9)
    assert table[("cell", "vgs")][0].value == pytest.approx(0.6) and table[("cell", "vgs")][0].time == pytest.approx(3e-9)


def test_column_order_does_not_matter(tmp_path):
    print("decks: a record with its columns reversed gives the same answer")
    nodes = record()
    write_raw(tmp_path / "limits_run.raw", nodes, list(reversed(list(nodes))))
    vce = decks.measure(tmp_path, devices(), cells={"cell"})[("cell", "vce")][0]
    assert vce.value == pytest.approx(1.7) and vce.time == pytest.approx(2e-9)


def test_swapped_collector_and_emitter_caught(tmp_path):
    print("decks: a deck whose npn13G2 has collector and emitter swapped reads another V_CE")
    write_raw(tmp_path / "limits_run.raw", record(vcc=[0.5, 0.5, 0.5, 0.5]))
    right = decks.measure(tmp_path, devices(), cells={"cell"})[("cell", "vce")][0]
    swapped = decks.measure(tmp_path, devices(DECK.replace("xq1 vcc a e", "xq1 e a vcc")), cells={"cell"})
    assert right.value == pytest.approx(-0.3)
    assert swapped[("cell", "vce")][0].value == pytest.approx(0.5)


def test_worst_record_in_both_orders(tmp_path):
    print("decks: of two records the one with the larger V_CE wins, whichever it is")
    low, high = record(), record(vcc=[2.5, 2.5, 2.8, 2.5])
    write_raw(tmp_path / "limits_a.raw", high)
    write_raw(tmp_path / "limits_b.raw", low)
    item, case = decks.measure(tmp_path, devices(), cells={"cell"})[("cell", "vce")]
    assert case == "a" and item.value == pytest.approx(2.0)
    write_raw(tmp_path / "limits_a.raw", low)
    write_raw(tmp_path / "limits_b.raw", high)
    item, case = decks.measure(tmp_path, devices(), cells={"cell"})[("cell", "vce")]
    assert case == "b" and item.value == pytest.approx(2.0)


def test_start_time_from_the_deck(tmp_path):
    print("decks: the deck's limits_start leaves out the bench npn's early peak")
    nodes = record(e0=[-0.5, 0.1, 0.1, 0.1])
    write_raw(tmp_path / "limits_run.raw", nodes)
    start = limits.start_time(DECK)
    assert start == pytest.approx(0.5e-9)
    assert decks.measure(tmp_path, devices(), cells={"cell"})[("bench", "vce")][0].value == pytest.approx(3.0)
    late = decks.measure(tmp_path, devices(), start, cells={"cell"})[("bench", "vce")][0]
    assert late.value == pytest.approx(2.4) and late.time == pytest.approx(1e-9)


def test_start_time_forms():
    print("decks: limits_start takes SPICE suffixes, and a second one or a word fails")
    assert limits.start_time("t\n.param limits_start = 4n\n") == pytest.approx(4e-9)
    assert limits.start_time("t\n.PARAM limits_start=250ps\n") == pytest.approx(250e-12)
    assert limits.start_time("t\nr1 a 0 1k\n") is None
    with pytest.raises(LimitError):
        limits.start_time("t\n.param limits_start=4n\n.param limits_start=5n\n")
    with pytest.raises(LimitError):
        limits.start_time("t\n.param limits_start={settle}\n")


def test_missing_raw_fails(tmp_path):
    print("decks: a run folder without limits*.raw fails, and another raw name is not read")
    with pytest.raises(LimitError, match="limits"):
        decks.measure(tmp_path, devices())
    write_raw(tmp_path / "run.raw", record())
    with pytest.raises(LimitError, match="limits"):
        decks.measure(tmp_path, devices())


def test_record_without_a_device_node_fails(tmp_path):
    print("decks: a record that lacks a node of a checked device fails")
    nodes = record()
    write_raw(tmp_path / "limits_run.raw", nodes, [name for name in nodes if name != "x1.e"])
    with pytest.raises(LimitError, match="x1.e"):
        decks.measure(tmp_path, devices())


def test_truncated_raw_fails(tmp_path):
    print("decks: a raw file cut short fails")
    path = write_raw(tmp_path / "limits_run.raw", record())
    path.write_bytes(path.read_bytes()[:-24])
    with pytest.raises(LimitError, match="bytes"):
        decks.measure(tmp_path, devices())


def test_figures_from_the_log():
    print("decks: the deck's printed figures are read, its echo lines are not")
    log = "code 3 eye 61.2 mV at offset 4012 ps\nfrontend_eye_mv_code3 = 6.120000e+01\nvce = \nx = word\n"
    assert decks.figures(log) == [("frontend_eye_mv_code3", 61.2)]


def test_run_deck_gets_header_saves_and_absolute_includes(tmp_path):
    print("decks: the run deck keeps its title, then the header, the device nodes' .save card and the deck")
    path = tmp_path / "test.sp"
    path.write_text(DECK.replace("cells/cell.spice", "cells/summer.spice"))
    text = decks.build(path, tmp_path / "header.spice", devices()).splitlines()
    assert text[0] == "follower and switch"
    assert text[1] == f".include {tmp_path / 'header.spice'}"
    assert text[2].startswith(".save ") and "v(x1.e)" in text[2] and "v(0)" not in " ".join(text)
    assert f".include {decks.ROOT / 'cells' / 'summer.spice'}" in text
    path.write_text(DECK.replace("cells/cell.spice", "cells/nokit_cell.spice"))
    with pytest.raises(LimitError, match="nokit_cell"):
        decks.build(path, tmp_path / "header.spice", devices())
