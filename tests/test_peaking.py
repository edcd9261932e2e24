# Peaking bench

import pytest

from benches import peaking
from benches.peaking import PeakingError

STAGE = """* Peaking stage

.subckt ctle_load outp outn top gnd
xr top outp gnd rppd w=2u l=2.8u
.ends

.subckt ctle_stage inp inn outp outn cal ibias ifb vcc gnd
xl1 n1p n1n t1 gnd ctle_load
.ends

.subckt ctle_gain inp inn outp outn ibias gnd
xqp outn inp ep gnd npn13G2 Nx=2
.ends
"""

DECK = """Peaking stages
.include cells/bias.spice
.include cells/ctle_stage.spice
.include blocks/rx_frontend.spice
.include blocks/slicer.spice

vcc vcc 0 {vdd}
.end
"""


def test_stage_parts_drop_the_stage_and_keep_its_parts():
    print("stage parts: ctle_stage goes, ctle_load and ctle_gain stay, in their order")
    parts = peaking.stage_parts(STAGE)
    assert ".subckt ctle_stage" not in parts
    assert "xl1 n1p" not in parts
    assert parts.index(".subckt ctle_load") < parts.index(".subckt ctle_gain")


def test_stage_parts_fail_without_the_stage_or_its_load():
    print("stage parts: a schematic without ctle_stage or without ctle_load fails")
    with pytest.raises(PeakingError, match="no subcircuit ctle_stage"):
        peaking.stage_parts(STAGE.replace("ctle_stage", "other_stage"))
    with pytest.raises(PeakingError, match="no subcircuit ctle_load"):
        peaking.stage_parts(STAGE.replace(".subckt ctle_load", ".subckt other_load"))


def test_assemble_puts_the_header_and_netlist_in_place_of_the_cells():
    print("assemble: title first, then header, netlist, parts and the blocks; no cell schematic is included")
    text = peaking.assemble(DECK, "/run/header.spice", "/run/cells.spice", "/run/parts.spice")
    lines = text.splitlines()
    assert lines[0] == "Peaking stages"
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".include /run/parts.spice"]
    assert lines[4].endswith("blocks/rx_frontend.spice") and lines[5].endswith("blocks/slicer.spice")
    assert "cells/bias.spice" not in text and "vcc vcc 0 {vdd}" in text


def test_assemble_fails_on_a_foreign_include_or_no_block():
    print("assemble: an include outside cells/ and blocks/, or no block, fails")
    with pytest.raises(PeakingError, match="not the cells and blocks"):
        peaking.assemble(DECK.replace("cells/bias.spice", "/elsewhere/models.lib"), "h", "n", "p")
    with pytest.raises(PeakingError, match="not the cells and blocks"):
        peaking.assemble(DECK.replace(".include blocks/rx_frontend.spice\n", "").replace(
            ".include blocks/slicer.spice\n", ""), "h", "n", "p")
