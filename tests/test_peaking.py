# Peaking bench

from benches import peaking
from benches.crossed import deck_text
from model import spice
from tests.test_model_bench import run_outside_signoff


def test_bench_exits_non_zero_outside_signoff():
    print("peaking bench: run without signoff's environment, the command exits non-zero")
    result = run_outside_signoff("benches.peaking")
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr


def test_deck_keeps_the_stage_parts_and_the_lane_load(tmp_path):
    print("peaking deck: header and netlist first, ctle_stage's parts kept, the slicers and their DACs in place")
    text = deck_text(peaking.DECK, tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert ".subckt ctle_load" in text and ".subckt ctle_stage" not in text and ".subckt summer" not in text
    assert f".include {spice.ROOT / 'blocks' / 'slicer.spice'}" in lines
    for instance in ("xslice_e outp outn", "xslice_o outp outn", "xslice_x outp outn", "xtrim_x ", "xtap_x ",
                     "xdlev ", "cw_fep outp 0 12f"):
        assert any(line.startswith(instance) for line in lines), instance
