# Crossed corners: headers, printed figures and the worst crossing

import json
import math
import os
from dataclasses import replace
from pathlib import Path

import pytest

from benches import crossed
from benches.crossed import CrossedError, Crossing

FAST_HOT_LOW = crossed.crossing_named("fast_hot_low")
PASSIVES = crossed.crossing_named("ff_passives_wcs")
SCHEMATIC = crossed.ROOT / "cells" / "ctle_stage.spice"


def header_cards(text):
    return [line.split() for line in text.splitlines()]


def fake_extraction(ports=None):
    ports = crossed.subckt_ports(SCHEMATIC.read_text(), "ctle_stage") if ports is None else ports
    return (f"* ctle_stage, extracted by Magic\n.subckt ctle_stage {' '.join(ports)}\n"
            f"X0 vcc outp gnd rppd l=3.1u w=1u b=0\nCw0 outp gnd 3.3e-15\n.ends ctle_stage\n")


EXTRACTED = {"ctle_stage": fake_extraction()}


def test_header_names_the_sections_temperature_and_supplies():
    print("crossed: fast_hot_low takes ff MOS, bcs passives and HBT, dio_ff, 105 C, 2.375 V and 1.14 V")
    cards = header_cards(crossed.header(FAST_HOT_LOW))
    libraries = [(card[1].rsplit("/", 1)[-1], card[2]) for card in cards if card[0] == ".lib"]
    assert libraries == [("cornerMOSlv.lib", "mos_ff"), ("cornerMOShv.lib", "mos_ff"), ("cornerRES.lib", "res_bcs"),
                         ("cornerCAP.lib", "cap_bcs"), ("cornerHBT.lib", "hbt_bcs"), ("cornerDIO.lib", "dio_ff")]
    assert [".temp", "105"] in cards
    assert [".param", "vdd=2.375"] in cards
    assert [".param", "vddl=1.14"] in cards


def test_header_carries_the_configuration_spice_options():
    print("crossed: the header adds [spice] options (rshunt=1e12 for the extraction's rppd bodies)")
    options = crossed.spice_options()
    assert "rshunt=1e12" in options.split()
    assert [".option", *options.split()] in header_cards(crossed.header(FAST_HOT_LOW))


def test_header_crosses_passives_against_transistors():
    print("crossed: ff_passives_wcs takes ff MOS and HBT bcs against wcs rppd and MIM at 27 C and nominal supplies")
    cards = header_cards(crossed.header(PASSIVES))
    sections = [card[2] for card in cards if card[0] == ".lib"]
    assert sections == ["mos_ff", "mos_ff", "res_wcs", "cap_wcs", "hbt_bcs", "dio_ff"]
    assert [".temp", "27"] in cards and [".param", "vdd=2.5"] in cards and [".param", "vddl=1.2"] in cards


def test_every_crossing_lies_inside_the_ranges_and_differs_from_the_others():
    print("crossed: four crossings, each with its reason, none a copy of another")
    assert len({(item.mos, item.res, item.cap, item.hbt, item.temp, item.vcc, item.vddl)
                for item in crossed.CROSSINGS}) == len(crossed.CROSSINGS) == 4
    for item in crossed.CROSSINGS:
        crossed.check_ranges(item)
        assert item.reason


def test_no_crossing_repeats_a_locked_corner():
    print("crossed: slow_cold, fast_hot and tt are locked corners; fast_hot at low vddl alone is not")
    for item in crossed.CROSSINGS:
        assert crossed.locked_corner(item) is None
        crossed.check_not_locked(item)
    slow_cold = Crossing("copy", "ss", "wcs", "wcs", "wcs", 0, 2.375, 1.14, "a copy")
    fast_hot = Crossing("copy", "ff", "bcs", "bcs", "bcs", 105, 2.625, 1.26, "a copy")
    typical = Crossing("copy", "tt", "typ", "typ", "typ", 27, 2.5, 1.2, "a copy")
    assert crossed.locked_corner(slow_cold) == "slow_cold"
    assert crossed.locked_corner(fast_hot) == "fast_hot"
    assert crossed.locked_corner(typical) == "tt"
    assert crossed.locked_corner(replace(fast_hot, vddl=1.14)) is None
    assert crossed.locked_corner(replace(slow_cold, temp=105)) == "ss"
    with pytest.raises(CrossedError, match="fast_hot"):
        crossed.check_not_locked(fast_hot)


def test_unknown_section_fails():
    print("crossed: a process corner that the kit does not hold, res_xyz, fails")
    with pytest.raises(CrossedError, match="res_xyz"):
        crossed.header(replace(FAST_HOT_LOW, res="xyz"))
    with pytest.raises(CrossedError, match="mos_sx"):
        crossed.header(replace(FAST_HOT_LOW, mos="sx"))


def test_unknown_kit_fails():
    print("crossed: the made-up kit nokit fails")
    with pytest.raises(CrossedError, match="nokit"):
        crossed.header(FAST_HOT_LOW, kit="nokit")


def test_supply_or_temperature_outside_the_ranges_fails():
    print("crossed: vcc 2.3 V, vddl 1.3 V and 125 C lie outside the specification's ranges")
    for change in ({"vcc": 2.3}, {"vddl": 1.3}, {"temp": 125}):
        with pytest.raises(CrossedError):
            crossed.header(replace(FAST_HOT_LOW, **change))


def test_self_heating_copy_builds_from_the_crossing_header(tmp_path):
    print("crossed: the selft=0 copy of the HBT section replaces hbt_bcs and keeps the rest of the header")
    corner = crossed.prepare(FAST_HOT_LOW, tmp_path / "fast_hot_low", EXTRACTED)
    copy = (corner.folder / "header_noheat.spice").read_text()
    assert "hbt_bcs" not in copy and f".include {corner.folder / 'hbt_noheat.lib'}" in copy
    assert "res_bcs" in copy and ".temp 105" in copy
    section = (corner.folder / "hbt_noheat.lib").read_text().splitlines()
    copies = [Path(line.split()[1]) for line in section if line.startswith(".include") and corner.folder.as_posix()
              in line]
    assert copies and all("+selft=1" not in path.read_text(encoding="latin-1") for path in copies)
    assert any("+selft=0" in path.read_text(encoding="latin-1") for path in copies)
    assert corner.vdd == 2.375 and corner.vddl == 1.14 and corner.temp == 105 and corner.name == "fast_hot_low"
    assert "Cw0 outp gnd 3.3e-15" in corner.netlist.read_text()


# Extraction of the drawn cell

def drawn(tmp_path, layout_time=1000.0, netlist_time=2000.0, text=None):
    """A drawn ctle_stage with its layout and extraction written at the given times (schematic older)."""
    layout = tmp_path / "ctle_stage.gds"
    layout.write_bytes(b"gds")
    os.utime(layout, (layout_time, layout_time))
    folder = tmp_path / "extracted"
    folder.mkdir(exist_ok=True)
    netlist = folder / "ctle_stage.spice"
    if text is not False:
        netlist.write_text(fake_extraction() if text is None else text)
        os.utime(netlist, (netlist_time, netlist_time))
    return folder, {"ctle_stage": layout}


def test_fresh_extraction_is_read(tmp_path, monkeypatch):
    print("crossed: an extraction newer than its layout and schematic, with the schematic's ports, is read")
    schematic = SCHEMATIC.stat().st_mtime
    folder, cells = drawn(tmp_path, layout_time=schematic - 10, netlist_time=schematic + 10)
    assert crossed.extraction(folder, cells) == {"ctle_stage": fake_extraction()}


def test_missing_extraction_fails(tmp_path):
    print("crossed: a drawn cell without its extraction fails instead of falling back to the schematic")
    folder, cells = drawn(tmp_path, text=False)
    with pytest.raises(CrossedError, match="does not exist"):
        crossed.extraction(folder, cells)


def test_stale_extraction_fails(tmp_path):
    print("crossed: an extraction older than its layout, or older than its schematic, fails")
    schematic = SCHEMATIC.stat().st_mtime
    folder, cells = drawn(tmp_path, layout_time=schematic + 20, netlist_time=schematic + 10)
    with pytest.raises(CrossedError, match="older than ctle_stage.gds"):
        crossed.extraction(folder, cells)
    folder, cells = drawn(tmp_path, layout_time=schematic - 20, netlist_time=schematic - 10)
    with pytest.raises(CrossedError, match="older than ctle_stage.spice"):
        crossed.extraction(folder, cells)


def test_extraction_with_other_ports_fails(tmp_path):
    print("crossed: an extraction whose ports differ from the schematic's, or that defines no cell, fails")
    ports = crossed.subckt_ports(SCHEMATIC.read_text(), "ctle_stage")
    future = SCHEMATIC.stat().st_mtime + 10
    folder, cells = drawn(tmp_path, layout_time=future - 20, netlist_time=future,
                          text=fake_extraction([ports[1], ports[0], *ports[2:]]))
    with pytest.raises(CrossedError, match="differ"):
        crossed.extraction(folder, cells)
    folder, cells = drawn(tmp_path, layout_time=future - 20, netlist_time=future, text="* empty\n")
    with pytest.raises(CrossedError, match="0 times"):
        crossed.extraction(folder, cells)


def test_failed_extract_leaves_no_netlist(tmp_path, monkeypatch):
    print("crossed: signoff extract exiting 1 fails, and the earlier netlist is gone")
    (tmp_path / "ctle_stage.spice").write_text(fake_extraction())
    monkeypatch.setattr(crossed.shutil, "which", lambda name: "/usr/bin/signoff")
    monkeypatch.setattr(crossed.subprocess, "run", lambda *arguments, **options: crossed.subprocess.CompletedProcess(
        arguments, 1, stdout="lvs: ctle_stage does not match\n"))
    with pytest.raises(CrossedError, match="does not match"):
        crossed.extract(tmp_path, ["ctle_stage"])
    assert not (tmp_path / "ctle_stage.spice").exists()


def test_cells_take_the_extraction_of_the_drawn_cell():
    print("crossed: cells.spice holds the extracted ctle_stage and the other cells' schematics")
    text = crossed.cells_text(EXTRACTED)
    assert "Cw0 outp gnd 3.3e-15" in text
    assert ".subckt ctle_gain" not in text and text.count(".subckt ctle_stage") == 1
    assert ".subckt bias " in text and ".subckt cml_latch " in text
    with pytest.raises(CrossedError, match="ctle_stage is drawn"):
        crossed.cells_text({})


def test_deck_takes_the_crossing_cells_and_keeps_the_drawn_cell_helpers(tmp_path):
    print("crossed: a deck's own ctle_stage and bias give way to cells.spice, ctle_gain stays for the loop copies")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/ctle_stage.spice\n.include cells/bias.spice\n"
                    ".include blocks/rx_frontend.spice\nvcc vcc 0 2.5\n")
    title, body = crossed.deck_body(deck, tmp_path / "cells.spice")
    text = "\n".join(body)
    assert title == "title" and body[0] == f".include {tmp_path / 'cells.spice'}"
    assert ".subckt ctle_gain" in text and ".subckt ctle_load" in text
    assert ".subckt ctle_stage" not in text and ".subckt bias" not in text
    assert f".include {crossed.ROOT / 'blocks' / 'rx_frontend.spice'}" in body and body[-1] == "vcc vcc 0 2.5"
    deck.write_text("title\n.include cells/nocell.spice\n")
    with pytest.raises(CrossedError, match="does not exist"):
        crossed.deck_body(deck, tmp_path / "cells.spice")


def test_subckt_without_ends_fails():
    with pytest.raises(CrossedError, match="no .ends"):
        crossed.without_subckts(".subckt bias a b\nr1 a b 1k\n", {"bias"})


# Printed figures

LOG = """code 7 boost 13.2703 dB
boost_top_db = 1.3270300000e+01
boost_bottom_db = 4.9942300000e-01
"""


def test_printed_figures_are_read():
    print("crossed: two printed figures are read with their values")
    found = crossed.printed_figures(LOG, ("boost_top_db", "boost_bottom_db"))
    assert found == {"boost_top_db": pytest.approx(13.2703), "boost_bottom_db": pytest.approx(0.499423)}


def test_missing_or_garbled_printed_figure_fails():
    print("crossed: a figure that is not printed, printed twice, or not a number fails")
    with pytest.raises(CrossedError, match="phase_margin_min_deg"):
        crossed.printed_figures(LOG, ("boost_top_db", "phase_margin_min_deg"))
    with pytest.raises(CrossedError, match="twice"):
        crossed.printed_figures(LOG + "boost_top_db = 1.0\n", ("boost_top_db",))
    with pytest.raises(CrossedError, match="not a number"):
        crossed.printed_figures("boost_top_db = 1.2.3\n", ("boost_top_db",))
    with pytest.raises(CrossedError, match="not finite"):
        crossed.printed_figures("boost_top_db = nan\n", ("boost_top_db",))


# Reductions of the slicer probe

def test_dac_steps_of_a_known_ladder():
    print("crossed: a ladder of 1 mV steps below code 0 and 1.5 mV above has a 1.5 mV largest step")
    levels = [3e-3 + (1.0e-3 if code < 0 else 1.5e-3) * code for code in range(-32, 32)]
    largest, dnl = crossed.level_steps(levels)
    assert largest == pytest.approx(1.5e-3)
    assert dnl == pytest.approx(1.0e-3 / (78.5e-3 / 63) - 1)


def test_lowest_dnl_finds_a_short_step():
    print("crossed: one step of a quarter LSB in a 4-code ladder gives a DNL near -0.7")
    levels = [0.0, 1.0, 2.0, 2.25, 4.0]
    largest, dnl = crossed.level_steps(levels)
    assert largest == pytest.approx(1.75)
    assert dnl == pytest.approx(0.25 - 1)


def test_flat_or_falling_dac_has_the_lowest_dnl():
    print("crossed: a DAC that does not rise is given a DNL of -1 LSB")
    assert crossed.level_steps([1.0, 1.0, 1.0])[1] == -1.0
    assert crossed.level_steps([2.0, 1.0, 0.0])[1] == -1.0
    with pytest.raises(CrossedError):
        crossed.level_steps([1.0])


def test_limit_figures_keep_each_block_worst_over_decks_and_quantities():
    print("crossed: bias appears in both decks, and its lv figure is the worst of |V_DS| and |V_GS|")

    class Item:
        def __init__(self, value):
            self.value = value

    frontend = {("bias", "vds"): (Item(1.1), "zero"), ("bias", "vgs"): (Item(1.3), "full"),
                ("ctle_stage", "vce"): (Item(1.5), "full")}
    clocking = {("bias", "vds"): (Item(1.2), "run"), ("cml2cmos", "vbc"): (Item(0.1), "run")}
    assert crossed.limit_figures([frontend, clocking]) == {"bias.lv": 1.3, "ctle_stage.vce": 1.5,
                                                           "cml2cmos.vbc": 0.1}
    assert crossed.limit_figures([clocking, frontend]) == crossed.limit_figures([frontend, clocking])


# Results and the worst crossing

def results(name, **figures):
    steps = {"peaking": {"figures": {}, "error": "", "cpu_s": 1.0}, "limits": {"figures": {}, "error": "", "cpu_s": 2.0}}
    for key, value in figures.items():
        step, figure = key.split("__")
        steps[step]["figures"][figure.replace("_dot_", ".")] = value
    return {"crossing": name, "extraction": {"ctle_stage": "0123456789abcdef"}, "steps": steps}


def test_worst_crossing_of_a_min_row_in_both_orders():
    print("crossed: phase margins of 50 and 30 deg: the 30 deg crossing is worst whichever comes first")
    criterion = next(item for item in crossed.criteria() if item.figure == "phase_margin_min_deg")
    assert criterion.bound == "min" and criterion.limit == 35
    good = results("a", peaking__phase_margin_min_deg=50.0)
    bad = results("b", peaking__phase_margin_min_deg=30.0)
    for order in ([good, bad], [bad, good]):
        verdicts = [crossed.judge(item, criterion) for item in order]
        assert crossed.worst(verdicts).crossing == "b"
    assert crossed.judge(good, criterion).passed and not crossed.judge(bad, criterion).passed


def test_worst_crossing_of_a_max_limit_in_both_orders():
    print("crossed: V_CE of 1.2 and 1.7 V on ctle_stage: 1.7 V is worst and over the kit's 1.6 V")
    first = results("a", limits__ctle_stage_dot_vce=1.2)
    second = results("b", limits__ctle_stage_dot_vce=1.7)
    figures = [item["steps"]["limits"]["figures"] for item in (first, second)]
    criterion = next(item for item in crossed.criteria(figures) if item.figure == "ctle_stage.vce")
    assert criterion.limit == 1.6 and criterion.bound == "max"
    for order in ([first, second], [second, first]):
        assert crossed.worst([crossed.judge(item, criterion) for item in order]).crossing == "b"
    assert crossed.judge(first, criterion).passed and not crossed.judge(second, criterion).passed


def test_missing_figure_or_step_fails_and_is_worst():
    print("crossed: a figure that a crossing lacks fails, and counts as worse than any value")
    criterion = next(item for item in crossed.criteria() if item.figure == "boost_top_db")
    present = results("a", peaking__boost_top_db=14.0)
    absent = results("b")
    absent["steps"]["peaking"]["error"] = "SimulationError: peaking: ngspice exit 1"
    verdict = crossed.judge(absent, criterion)
    assert not verdict.passed and "ngspice" in verdict.note
    assert crossed.worst([crossed.judge(present, criterion), verdict]).crossing == "b"
    assert crossed.worst([verdict, crossed.judge(present, criterion)]).crossing == "b"
    no_step = {"crossing": "c", "steps": {}}
    assert not crossed.judge(no_step, criterion).passed


def test_unknown_limit_figure_fails():
    print("crossed: a limits figure of an unknown quantity fails")
    with pytest.raises(CrossedError):
        crossed.criteria([{"ctle_stage.vxy": 1.0}])


def test_results_file_is_read(tmp_path):
    print("crossed: a well-formed results.json is read back")
    path = tmp_path / "results.json"
    path.write_text(json.dumps(results("a", peaking__boost_top_db=14.0)))
    assert crossed.load_results(path)["steps"]["peaking"]["figures"]["boost_top_db"] == 14.0


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps({"steps": {}}),
    json.dumps({"crossing": "a", "steps": {"peaking": {"figures": {"boost_top_db": "high"}, "error": "",
                                                        "cpu_s": 1}}}),
    json.dumps({"crossing": "a", "steps": {"peaking": {"figures": {"boost_top_db": math.inf}, "error": "",
                                                        "cpu_s": 1}}}),
    json.dumps({"crossing": "a", "steps": {"peaking": {"figures": {}, "cpu_s": 1}}}),
    json.dumps({"crossing": "a", "steps": {"sweep": {"figures": {}, "error": "", "cpu_s": 1}}}),
    json.dumps({"crossing": "a", "steps": {"peaking": {"figures": {}, "error": "", "cpu_s": 1}}}),
    json.dumps({"crossing": "a", "extraction": {"ctle_stage": ""}, "steps": {}}),
])
def test_garbled_results_file_fails(tmp_path, text):
    print("crossed: an empty, broken or incomplete results.json fails")
    path = tmp_path / "results.json"
    path.write_text(text)
    with pytest.raises(CrossedError):
        crossed.load_results(path)


def test_missing_results_file_fails(tmp_path):
    print("crossed: a crossing that wrote no results.json fails")
    with pytest.raises(CrossedError):
        crossed.load_results(tmp_path / "results.json")


# Slicer probe in parts

def test_slicer_probe_keeps_the_parts_that_ran(monkeypatch, tmp_path):
    print("crossed: the DFE loop run fails, so sensitivity is missing while levels, offsets and code-to-q remain")
    corner = crossed.prepare(FAST_HOT_LOW, tmp_path / "fast_hot_low", EXTRACTED)
    levels = {"trim_level": [1.5e-3 * code for code in range(-32, 32)], "tap_level": [4e-3 * k for k in range(32)],
              "error_trim_level": [1e-3 * code for code in range(-32, 32)],
              "error_tap_level": [2.5e-3 * k for k in range(32)], "dlev_level": [2.5e-3 * k for k in range(64)]}
    latches = {path: {"offset": offset, "input_threshold": 0.0, "gain": 0.9, "memory": 0.0}
               for path, offset in (("even", 1e-3), ("odd", -2e-3), ("error", 0.5e-3))}

    def loop(*arguments):
        raise crossed.probe_slicer.MeasurementError("the largest amplitude of the sweep does not settle")

    monkeypatch.setattr(crossed.sampling, "insertion_delay", lambda *arguments: 9e-12)
    monkeypatch.setattr(crossed.probe_slicer, "levels", lambda *arguments: (levels, {"trim": 1e-9, "tap": 3e-9}))
    monkeypatch.setattr(crossed.probe_slicer, "offsets_and_clocks", lambda *arguments: (latches, 0.1e-12, 1.5e-12))
    monkeypatch.setattr(crossed.probe_slicer, "loop_settling", loop)
    monkeypatch.setattr(crossed.probe_slicer, "pipeline_latency", lambda *arguments: (3.2e-9, 4.5e-9))
    slicer, failures = crossed.slicer_probe(corner, 2.0)
    figures = crossed.slicer_figures(slicer)

    assert len(failures) == 1 and "does not settle" in failures[0]
    assert "sensitivity_mv" not in figures and "h1_residual_pct" not in figures
    assert figures["latch_offset_max_mv"] == pytest.approx(2.0)
    assert figures["skew_ps"] == pytest.approx(1.5) and figures["duty_error_ps"] == pytest.approx(0.1)
    assert figures["trim_reach_mv"] == pytest.approx(46.5) and figures["error_trim_reach_mv"] == pytest.approx(31.0)
    assert figures["trim_step_max_mv"] == pytest.approx(1.5) and figures["error_trim_step_max_mv"] == pytest.approx(1.0)
    assert figures["code_to_q_ns"] == pytest.approx(3.0 + 3.2 + 3.2 + 0.1)
    assert figures["tap_dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


def rerun(monkeypatch, tmp_path, digest):
    """Rerun rl at fast_hot_low over earlier rl and peaking results made on the extraction of the given digest."""
    schematic = SCHEMATIC.stat().st_mtime
    extracted, cells = drawn(tmp_path, layout_time=schematic - 10, netlist_time=schematic + 10)
    monkeypatch.setattr(crossed, "drawn_cells", lambda: cells)
    folder = tmp_path / "fast_hot_low"
    folder.mkdir()
    earlier = {"crossing": "fast_hot_low", "extraction": {"ctle_stage": digest},
               "steps": {"rl": {"figures": {"return_loss_min_db": 9.0}, "error": "", "cpu_s": 1.0},
                         "peaking": {"figures": {"boost_top_db": 14.0}, "error": "", "cpu_s": 8.0}}}
    (folder / "results.json").write_text(json.dumps(earlier))
    monkeypatch.setattr(crossed, "deck_bench", lambda corner, name: {"return_loss_min_db": 15.0})
    # run_crossing points ngspice at the crossing's start-up file, so restore both variables afterwards
    for name in ("SPICE_USERINIT_DIR", "PDK"):
        monkeypatch.setenv(name, os.environ.get(name, ""))
    crossed.run_crossing(FAST_HOT_LOW, folder, extracted, steps=["rl"])
    return crossed.load_results(folder / "results.json")


def test_rerun_of_one_step_keeps_the_others(monkeypatch, tmp_path):
    print("crossed: rerunning rl keeps the earlier peaking figures and writes the steps in their order")
    digest = crossed.fingerprint(EXTRACTED)["ctle_stage"]
    found = rerun(monkeypatch, tmp_path, digest)
    assert list(found["steps"]) == ["peaking", "rl"]
    assert found["steps"]["peaking"]["figures"] == {"boost_top_db": 14.0}
    assert found["steps"]["rl"]["figures"] == {"return_loss_min_db": 15.0}
    assert found["extraction"] == {"ctle_stage": digest}


def test_rerun_drops_results_of_another_extraction(monkeypatch, tmp_path):
    print("crossed: peaking figures made on an earlier extraction are dropped when rl is rerun on this one")
    found = rerun(monkeypatch, tmp_path, "fedcba9876543210")
    assert list(found["steps"]) == ["rl"]
    assert found["extraction"] == crossed.fingerprint(EXTRACTED)


def test_report_fails_results_of_another_extraction(monkeypatch, tmp_path, capsys):
    print("crossed: the report fails a crossing whose results were made on another extraction than the current")
    schematic = SCHEMATIC.stat().st_mtime
    extracted, cells = drawn(tmp_path, layout_time=schematic - 10, netlist_time=schematic + 10)
    monkeypatch.setattr(crossed, "drawn_cells", lambda: cells)
    (tmp_path / "fast_hot_low").mkdir()
    (tmp_path / "fast_hot_low" / "results.json").write_text(json.dumps(results("fast_hot_low")))
    assert crossed.report([FAST_HOT_LOW], tmp_path) == 1
    assert "another extraction" in capsys.readouterr().out
