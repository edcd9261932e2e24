# Datasheet measurements on inputs with known answers

import json
import math
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import datasheet
from benches.datasheet import CORNERS, DatasheetError, NotMeasured, rescaled_blocks
from model import block_power, channel, pda
from model.block_power import PowerError
from model.blocks import Blocks
from model.pulse import pulse_from_response

CASES = Path(__file__).parent / "cases"
UI = 100e-12
SHOWN_LOSSES = (8, 10, 12, 14, 16, 18, 20, 22, 24)


def peaking_log(codes=range(8)):
    lines = ["Using SPARSE 1.3 as Direct Linear Solver"]
    for code in codes:
        lines.append(f"code {code} boost {2 + code:.4f} dB, dc gain -9.0 dB, L {1.5 + 0.2 * code} "
                     f"{1.4 + 0.2 * code}, margin {90 - 5 * code} {80 - 5 * code} deg, ideal 85 deg")
    return "\n".join(lines + ["boost_top_db = 9.0"])


# Peaking log

def test_peaking_codes_read_each_code():
    codes = datasheet.peaking_codes(peaking_log())
    assert [row["boost"] for row in codes] == [2 + code for code in range(8)]
    assert codes[3]["margin"] == [75.0, 65.0]
    assert min(codes[3]["margin"]) == 65.0


def test_peaking_codes_fail_on_a_missing_code():
    with pytest.raises(DatasheetError, match="codes"):
        datasheet.peaking_codes(peaking_log(range(7)))


def test_peaking_codes_fail_on_a_garbled_line():
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.peaking_codes(peaking_log().replace("code 5 boost 7.0000 dB", "code 5 boost seven dB"))
    with pytest.raises(DatasheetError, match="unreadable"):
        datasheet.peaking_codes(peaking_log().replace(", ideal 85 deg", "", 1))


def test_peaking_codes_fail_on_a_repeated_code():
    with pytest.raises(DatasheetError, match="twice"):
        datasheet.peaking_codes(peaking_log([*range(8), 4]))


# Printed figures

def test_figures_read_the_named_ones():
    text = "lane: eye 1 = 2\nbits = 242\neye_height_mv = 196.44\nother = 3\n"
    assert datasheet.figures(text, ["bits", "eye_height_mv"], "lane") == {"bits": 242.0, "eye_height_mv": 196.44}


def test_figures_fail_when_one_is_missing_or_garbled():
    with pytest.raises(DatasheetError, match="no eye_width_ui"):
        datasheet.figures("bits = 242\n", ["bits", "eye_width_ui"], "lane")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.figures("bits = many\n", ["bits"], "lane")
    with pytest.raises(DatasheetError, match="twice"):
        datasheet.figures("bits = 1\nbits = 2\n", ["bits"], "lane")


# Channel of another loss

def test_length_for_loss_gives_that_loss():
    for target in (8.0, 16.31, 24.0):
        length = datasheet.length_for_loss(target)
        assert channel.loss_db(datasheet.with_length(length)) == pytest.approx(target, abs=0.01)
    assert datasheet.length_for_loss(8.0) < datasheet.length_for_loss(24.0)


def test_length_for_loss_fails_out_of_range():
    with pytest.raises(DatasheetError, match="outside"):
        datasheet.length_for_loss(400.0)


def test_channel_ratio_is_one_on_the_own_channel_and_carries_the_extra_loss():
    frequency = np.array([0.0, 1e9, 5e9])
    own = channel.Channel().trace.length
    assert np.allclose(datasheet.channel_ratio(frequency, own), 1.0)
    longer = datasheet.length_for_loss(22.0)
    ratio = datasheet.channel_ratio(frequency, longer)
    extra = 22.0 - channel.loss_db()
    assert 20 * math.log10(abs(ratio[2])) == pytest.approx(-extra, abs=0.3)
    assert abs(ratio[0]) == pytest.approx(1.0, abs=0.05)


def test_rescaled_blocks_scale_every_pulse():
    from benches.probe_frontend import pulse_from_response

    blocks = Blocks.load(CASES / "blocks_logic.json")
    frequency = np.arange(1601) * 25e6
    response = 0.5 / (1 + 1j * frequency / 8e9)
    transfers = {code: (frequency, response * (1 + 0.1 * code)) for code in range(8)}
    whole = datasheet.rescaled_blocks(blocks, transfers, np.ones(frequency.size), pulse_from_response, UI)
    half = datasheet.rescaled_blocks(blocks, transfers, np.full(frequency.size, 0.5), pulse_from_response, UI)
    assert np.allclose(np.array(half.pulse[3]), 0.5 * np.array(whole.pulse[3]))
    assert max(whole.pulse[7]) == pytest.approx(1.7 * max(whole.pulse[0]), rel=1e-6)
    assert whole.pulse_time == half.pulse_time


def test_held_spans_keep_a_gap_apart():
    sweep = [{"loss": loss, "margin": margin} for loss, margin in
             ((12, 0.05), (8, 0.2), (10, 0.15), (14, 0.3), (16.31, 0.1), (18, 0.02), (20, 0.12))]
    assert datasheet.held_spans(sweep, 0.1) == [(8, 10), (14, 16.31), (20, 20)]
    assert datasheet.held_spans(sweep, 0.5) == []


# Bathtub

def test_q_factor_at_known_rates():
    assert datasheet.q_factor(1e-12) == pytest.approx(7.034, abs=0.002)
    assert datasheet.q_factor(0.5 * math.erfc(3 / math.sqrt(2))) == pytest.approx(3.0, abs=1e-9)
    with pytest.raises(DatasheetError):
        datasheet.q_factor(0.0)


def test_contour_edges_find_each_side():
    phases = np.linspace(-1, 1, 2001)
    margin = np.where(phases < 0.1, 1 + (phases - 0.1) / 0.3, 1 - (phases - 0.1) / 0.3)
    start, stop = datasheet.contour_edges(phases, margin)
    assert start == pytest.approx(-0.2, abs=1e-9)
    assert stop == pytest.approx(0.4, abs=1e-9)


def test_contour_edges_of_a_closed_eye_and_of_bad_input():
    phases = np.linspace(-1, 1, 201)
    assert datasheet.contour_edges(phases, -1 - np.abs(phases)) is None
    with pytest.raises(DatasheetError, match="end of the phase sweep"):
        datasheet.contour_edges(phases, 1 - 0.5 * np.abs(phases))
    with pytest.raises(DatasheetError, match="rise"):
        datasheet.contour_edges(phases[::-1], 1 - 2 * np.abs(phases))


def synthetic_eye(one_height, zero_height, noise=1e-3):
    """Eye halves falling 1 mV a ps from their heights at phase 0, with 5 mV of fixed budget."""
    phases = np.arange(-100, 101) * 1e-12
    return SimpleNamespace(phases=phases, one=one_height - 1e9 * np.abs(phases),
                           zero=-(zero_height - 1e9 * np.abs(phases)),
                           budget={"noise": pda.Q_1E12 * noise, "offset": 3e-3, "sensitivity": 2e-3})


def test_bathtub_widths_follow_the_budget():
    eye = synthetic_eye(40e-3, 40e-3)
    rates = [1e-12, 1e-6]
    left, right = datasheet.bathtub(eye, 1e-3, 0.5e-12, 2e-12, rates)
    for index, rate in enumerate(rates):
        q = datasheet.q_factor(rate)
        half = (40e-3 - 5e-3 - q * 1e-3) / 1e9
        assert right[index] - left[index] == pytest.approx(2 * half - 2 * q * 0.5e-12 - 2e-12, abs=1e-15)
        assert left[index] == pytest.approx(-(right[index]), abs=1e-15)


def test_bathtub_takes_the_worse_half_in_either_order():
    low_one = datasheet.bathtub(synthetic_eye(30e-3, 40e-3), 1e-3, 0.5e-12, 0.0, [1e-12])
    low_zero = datasheet.bathtub(synthetic_eye(40e-3, 30e-3), 1e-3, 0.5e-12, 0.0, [1e-12])
    expected = 2 * (30e-3 - 5e-3 - datasheet.q_factor(1e-12) * 1e-3) / 1e9 - 2 * datasheet.q_factor(1e-12) * 0.5e-12
    for left, right in (low_one, low_zero):
        assert right[0] - left[0] == pytest.approx(expected, abs=1e-15)


def test_bathtub_closes_where_the_budget_exceeds_the_eye():
    left, right = datasheet.bathtub(synthetic_eye(8e-3, 8e-3), 1e-3, 0.5e-12, 0.0, [1e-12])
    assert np.isnan(left[0]) and np.isnan(right[0])


def test_bathtub_at_the_model_q_gives_the_model_margin():
    analysis = pda.analyse(Blocks.load(CASES / "blocks_logic.json"))
    eye = analysis.chosen
    fixed = analysis.timing_terms["duty"] + analysis.timing_terms["skew"]
    rate = 0.5 * math.erfc(pda.Q_1E12 / math.sqrt(2))
    left, right = datasheet.bathtub(eye, analysis.noise_rms, analysis.jitter_rms, fixed, [rate])
    assert (right[0] - left[0]) / UI == pytest.approx(eye.timing_margin, abs=1e-6)


# Block currents

ASSEMBLY = """* test assembly
.subckt pair a b vddl vcc gnd
xone a m vcc gnd leaf
xtwo m b
+ vddl vcc gnd leaf k=2
xin a b vddl vcc gnd inner
cw m gnd 4f
.ends
"""


def test_meter_assembly_feeds_each_cell_through_its_own_meters():
    text, meters = block_power.meter_assembly(ASSEMBLY, {"leaf"})
    assert [(meter[1], meter[3]) for meter in meters] == [("xone", "vcc"), ("xtwo", "vcc"), ("xtwo", "vddl")]
    lines = text.splitlines()
    assert "vm_xone_vcc vcc vcc_xone 0" in lines
    assert "xtwo m b vddl_xtwo vcc_xtwo gnd leaf k=2" in lines
    assert "xin a b vddl vcc gnd inner" in lines


def test_meter_paths_walk_the_hierarchy():
    meters = [("top", "xa", "leaf", "vcc", "vm_xa_vcc"), ("mid", "xb", "leaf", "vddl", "vm_xb_vddl")]
    children = [("top", "xm", "mid")]
    paths = block_power.meter_paths(meters, children, top_instance="xlane", top="top")
    assert paths == [("xlane.xa", "leaf", "vcc", "i(v.xlane.vm_xa_vcc)"),
                     ("xlane.xm.xb", "leaf", "vddl", "i(v.xlane.xm.vm_xb_vddl)")]
    with pytest.raises(PowerError):
        block_power.meter_paths(meters, children, top="none")


def test_mean_current_of_a_ramp_and_a_window_outside():
    time = np.linspace(0, 10e-9, 101)
    current = 1e-3 * time / 10e-9
    assert block_power.mean_current(time, current, 2e-9, 6e-9) == pytest.approx(0.4e-3, rel=1e-9)
    assert block_power.mean_current(time, current, 2.05e-9, 6.05e-9) == pytest.approx(0.405e-3, rel=1e-9)
    with pytest.raises(PowerError, match="outside"):
        block_power.mean_current(time, current, 2e-9, 12e-9)
    with pytest.raises(PowerError):
        block_power.mean_current(time, current[:-1], 2e-9, 6e-9)


def test_block_table_counts_a_drawn_current_as_positive_power():
    time = np.linspace(0, 1e-9, 11)
    paths = [("x.a", "leaf", "vcc", "i(a)"), ("x.b", "leaf", "vddl", "i(b)"), ("x.c", "other", "vcc", "i(c)")]
    columns = {"i(a)": np.full(11, 2e-3), "i(b)": np.full(11, 1e-3), "i(c)": np.full(11, 4e-3)}
    rows = block_power.block_table(paths, time, columns, 0, 1e-9, {"vcc": 2.5, "vddl": 1.2})
    cells = block_power.by_cell(rows)
    assert cells["leaf"]["instances"] == 2
    assert cells["leaf"]["power"] == pytest.approx(2e-3 * 2.5 + 1e-3 * 1.2)
    assert cells["other"]["vcc"] == pytest.approx(4e-3)
    with pytest.raises(PowerError, match="no i\\(d\\)"):
        block_power.block_table([("x.d", "leaf", "vcc", "i(d)")], time, columns, 0, 1e-9, {"vcc": 2.5})


def test_supply_voltages_need_both_supplies():
    assert block_power.supply_voltages("t\nvvcc vcc 0 2.375\nvvddl vddl 0 1.14\n") == {"vcc": 2.375, "vddl": 1.14}
    with pytest.raises(PowerError, match="both"):
        block_power.supply_voltages("t\nvvcc vcc 0 2.5\n")


def test_metered_deck_needs_its_netlists_and_one_tran(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt leaf a vcc gnd\nr1 a vcc 1k\n.ends\n")
    lane = tmp_path / "rx_lane.spice"
    lane.write_text(".subckt rx_lane a vcc gnd\nxl a vcc gnd leaf\n.ends\n")
    deck = (f"lane\n.include {cells}\n.include {lane}\nvvcc vcc 0 2.5\nxlane a vcc 0 rx_lane\n.save v(a)\n"
            ".control\ntran 2e-12 3e-8 0 5e-12\nwrdata lane.dat v(a)\n.endc\n.end\n")
    text, paths = block_power.metered_deck(deck, tmp_path / "run", 1e-8, 3e-12)
    assert paths == [("xlane.xl", "leaf", "vcc", "i(v.xlane.vm_xl_vcc)")]
    assert "tran 2e-12 1.000000e-08 0 3.000000e-12" in text.splitlines()
    assert "wrdata power.dat i(vvcc) i(vvddl) i(v.xlane.vm_xl_vcc)" in text.splitlines()
    with pytest.raises(PowerError, match="tran"):
        block_power.metered_deck(deck.replace("tran 2e-12 3e-8 0 5e-12\n", ""), tmp_path / "run", 1e-8, 3e-12)
    lane.unlink()
    with pytest.raises(PowerError, match="missing"):
        block_power.metered_deck(deck, tmp_path / "run", 1e-8, 3e-12)


def test_power_rows_keep_the_termination_apart():
    rows = [["x.t", "rx_term", "vcc", 8e-3, 20e-3], ["x.s", "ctle_stage", "vcc", 6e-3, 15e-3]]
    cells, termination = datasheet.power_rows({"rows": rows})
    assert list(cells) == ["ctle_stage"]
    assert termination["vcc"] == pytest.approx(8e-3)
    with pytest.raises(DatasheetError, match="rx_term"):
        datasheet.power_rows({"rows": rows[1:]})
    with pytest.raises(DatasheetError):
        datasheet.power_rows({})


def test_rst_table_rejects_a_short_row():
    assert datasheet.rst_table(["a", "bb"], [["1", "2"]]).splitlines()[1] == "a  bb"
    with pytest.raises(DatasheetError):
        datasheet.rst_table(["a", "b"], [["1"]])


def test_reset_boost_read_from_the_lane_log():
    text = "lane: rx_regs resets boost to 3 and the model picks 0; at boost 3 the eye\n"
    assert datasheet.reset_boost(text) == 3
    with pytest.raises(DatasheetError):
        datasheet.reset_boost("lane: codes boost 0\n")
    with pytest.raises(DatasheetError):
        datasheet.reset_boost(text + text.replace("to 3", "to 2"))


# Failure lines

def test_last_failure_takes_the_last_failure_line():
    text = ("probe_slicer: DFE loop failed after 64.8 CPU s\nfrontend: failed: first\nmodel: CPU s by probe\n"
            "model: failed: the largest amplitude of the sweep does not settle\nmodel: 263 CPU s in all\n")
    assert datasheet.last_failure(text) == "model: failed: the largest amplitude of the sweep does not settle"
    assert datasheet.last_failure("flow: FAIL the flow script stopped with exit 2\n").startswith("flow: FAIL")
    assert datasheet.last_failure("Error: Transient op failed, timestep too small\n").startswith("Error:")


def test_last_failure_of_a_log_without_one_is_none():
    assert datasheet.last_failure("probe_slicer: DFE loop failed after 64.8 CPU s\nerror_path_bits = 101\n") is None
    assert datasheet.last_failure("") is None


# Five-corner run folder
FREQUENCY = np.arange(1601) * 25e6
STOP = "model: failed: the largest amplitude of the sweep does not settle"


def corner_gain(corner):
    return 1.0 + 0.1 * CORNERS.index(corner)


def transfers(corner):
    # The 4 ns delay puts the pulse's peak well inside the record, with pre-cursors before it.
    response = 0.15 * corner_gain(corner) / (1 + 1j * FREQUENCY / 8e9) * np.exp(-2j * np.pi * FREQUENCY * 4e-9)
    return {code: (FREQUENCY, response * (1 - 0.05 * code)) for code in range(8)}


def peaking_lines(corner):
    shift = CORNERS.index(corner)
    lines = ["Doing analysis at TEMP = 27.000000"]
    for code in range(8):
        lines.append(f"code {code} boost {2 + code + 0.1 * shift:.4f} dB, dc gain -9.0 dB, L {1.5 + 0.2 * code} "
                     f"{1.4 + 0.2 * code}, margin {90 - 5 * code - shift} {80 - 5 * code - shift} deg, ideal 85 deg")
    lines += [f"boost_top_db = {9 + 0.1 * shift:.4f}", f"boost_bottom_db = {2 + 0.1 * shift:.4f}",
              "boost_step_min_db = 1.0", f"phase_margin_min_deg = {45 - shift:.1f}",
              f"loop_corner_hz = {75000 + 1000 * shift:.1f}", "loop_gain_error_db = 0.150"]
    return "\n".join(lines) + "\n"


def write_model(folder, corner):
    base = Blocks.load(CASES / "blocks_logic.json")
    found = transfers(corner)
    blocks = rescaled_blocks(base, found, np.ones(FREQUENCY.size), pulse_from_response, base.unit_interval)
    blocks.corner = corner
    blocks.insertion_delay = (8 + CORNERS.index(corner)) * 1e-12
    blocks.save(folder / "blocks.json")
    for code, (frequency, response) in found.items():
        rows = ["frequency fe_re fe_im sum_re sum_im"]
        rows += [f"{f:.6e} {r.real:.9e} {r.imag:.9e} 0 0" for f, r in zip(frequency, response)]
        (folder / f"frontend_ac{code}.dat").write_text("\n".join(rows) + "\n")
    analysis = pda.analyse(blocks)
    (folder / "command.log").write_text(
        f"model: corner {corner}\nmodel: rx_regs resets boost to 0, the model picks {analysis.pick}\n"
        f"eye_height_mv = {analysis.chosen.eye_height * 1e3:.2f}\n"
        f"timing_margin_ui = {analysis.chosen.timing_margin:.4f}\njitter_rms_ps = 0.503\n"
        f"channel_loss_db = 16.31\nboost_pick = {analysis.pick}\n"
        f"run_droop_mv = {analysis.chosen.budget['droop'] * 1e3:.2f}\n")
    return analysis


def lane_log(corner):
    shift = CORNERS.index(corner)
    return (f"lane: corner {corner}\nlane: rx_regs resets boost to 0; at that code\n"
            f"bits = {242 + shift}\nerrors = 0\neye_height_mv = {196.4 - 10 * shift:.2f}\n"
            f"eye_width_ui = {0.85 + 0.01 * shift:.3f}\nenergy_pj_per_bit = {21.27 + shift:.2f}\n"
            f"error_path_mismatches = 0\nerror_path_bits = {101 + shift}\nreplay_locked = 1\n"
            f"replay_bits = 185\nreplay_errors = 0\nreplay_mismatch = 0\nmodel_eye_error_pct = {4.7 + shift:.1f}\n")


def write_run(root, stopped=(), power=True):
    """A signoff output folder at every corner; the model and lane benches stop at the corners named."""
    root = Path(root)
    analyses = {}
    for corner in CORNERS:
        shift = CORNERS.index(corner)
        folders = {bench: root / "spec" / bench / corner for bench in ("peaking", "model", "lane", "rl", "offset")}
        for folder in folders.values():
            folder.mkdir(parents=True)
        (folders["peaking"] / "command.log").write_text(peaking_lines(corner))
        (folders["rl"] / "run.log").write_text(f"return_loss_min_db = {14.3 - 0.1 * shift:.2f}\n")
        (folders["offset"] / "command.log").write_text(
            f"offset: corner {corner}\ntrim_range_mv = {55.4 - shift:.3f}\ntrim_step_max_mv = 1.8{shift}\n")
        if corner in stopped:
            (folders["model"] / "command.log").write_text(f"model: corner {corner}\nprobe_slicer: DFE loop at "
                                                          f"{corner}\n{STOP}\n")
            (folders["lane"] / "command.log").write_text(f"lane: corner {corner}\n{STOP.replace('model', 'lane')}\n")
            continue
        analyses[corner] = write_model(folders["model"], corner)
        (folders["lane"] / "command.log").write_text(lane_log(corner))
        (folders["lane"] / "codes.json").write_text(json.dumps(
            {"boost": 0, "trim_even": 0, "trim_odd": -1, "trim_error": shift, "h1": 15 + shift, "dlev": 42}))
    lane_tt = root / "spec" / "lane" / "tt"
    (lane_tt / "lane.sp").write_text("lane deck\n")
    (lane_tt / "train").mkdir()
    (lane_tt / "train" / "train.json").write_text(json.dumps(
        {"ready": True, "cycles": 1502, "trim_even": 0, "trim_odd": -1, "trim_error": 0, "h1": 15, "dlev": 42,
         "trace": [[0, 0, 0, 0, 0, 0], [100, 0, -1, 0, 8, 30], [200, 0, -1, 0, 15, 42]]}))

    # offset samples at tt and ss, the third at ss outside the trim range
    for corner in ("tt", "ss"):
        for sample in (1, 2, 3):
            folder = root / "spec" / "offset" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            raw = 10.0 * sample + (5 if corner == "ss" else 0)
            lines = [f"offset: corner {corner}, seed {sample}", f"raw_mv = {raw:.3f}",
                     f"raw_unlooped_mv = {8 * raw:.3f}"]
            if corner == "ss" and sample == 3:
                lines.insert(1, "offset: rx_cal reported a calibration failure at code 31 after 900 clocks. The "
                                "offset at code 0 lies outside the trim range")
            else:
                lines.append(f"trimmed_mv = {0.5 * sample:.3f}")
            (folder / "command.log").write_text("\n".join(lines) + "\n")

    # logic and flow, once
    for bench, text in (("logic", "cases = 18\nfailures = 0\nreset_unknowns = 0\n"),
                        ("flow", "flow: 8189 standard cells in the final design\nsetup_slack_slow_ns = 0.2500\n"
                                 "hold_slack_slow_ns = 0.3200\nsetup_slack_fast_ns = 0.9700\n"
                                 "hold_slack_fast_ns = 0.1000\nderate_pct = 5\nroute_violations = 0\n")):
        folder = root / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return analyses


def write_stage(root):
    folder = Path(root) / "spec" / "ctle_stage" / "ss"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("boost_top_db = 6.0298\n")


def write_power(folder, run):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows = [["xlane.xterm", "rx_term", "vcc", 8e-3, 20e-3], ["xlane.xs1", "ctle_stage", "vcc", 6e-3, 15e-3],
            ["xlane.xs2", "ctle_stage", "vcc", 6e-3, 15e-3], ["xlane.xd", "cmos_deser", "vddl", 2e-3, 2.4e-3]]
    (folder / "power.json").write_text(json.dumps(
        {"deck": str(Path(run) / "spec" / "lane" / "tt" / "lane.sp"), "start": 20e-9, "stop": 26.4e-9,
         "voltages": {"vcc": 2.5, "vddl": 1.2}, "supply_current": {"vcc": 12.2e-3, "vddl": 2.1e-3}, "rows": rows}))


@pytest.fixture(scope="module")
def five_corners(tmp_path_factory):
    """A run with slow_cold's model and lane benches stopped in the DFE loop, written out by the generator."""
    print("datasheet: five-corner run with slow_cold stopped")
    root = tmp_path_factory.mktemp("five")
    analyses = write_run(root / "run", stopped=("slow_cold",))
    write_stage(root / "stage")
    write_power(root / "power", root / "run")
    source = datasheet.Source.open(root / "run")
    data = datasheet.write(source, root / "power", root / "doc", "a test", losses=SHOWN_LOSSES,
                           sweep_page=root / "sweep_temp.rst")
    return {"root": root, "source": source, "data": data, "analyses": analyses,
            "text": (root / "doc" / "datasheet.rst").read_text()}


def table_lines(text, first):
    """The cells of each rst table row that starts with the words given, split on runs of two spaces."""
    return [re.split(r"\s{2,}", line.strip()) for line in text.splitlines() if line.startswith(first + "  ")]


def table_rows(text, first):
    found = table_lines(text, first)
    assert len(found) == 1, first
    return found[0]


def test_five_corners_in_every_table(five_corners):
    text = five_corners["text"]
    assert [row[1:] for row in table_lines(text, "figure")] == [list(CORNERS)] * 3
    assert table_rows(text, "code")[1:] == list(CORNERS)
    assert table_rows(text, "loss (dB)")[1:] == list(CORNERS)
    for corner, temperature in (("slow_cold", "0 °C"), ("fast_hot", "105 °C")):
        assert table_rows(text, corner)[-1] == temperature


def test_each_corner_keeps_its_own_column(five_corners):
    analyses = five_corners["analyses"]
    margins = table_rows(five_corners["text"], "timing margin at an estimated 1e-12, model (UI)")[1:]
    expected = [f"{analyses[corner].chosen.timing_margin:.3f}" if corner in analyses else "not measured"
                for corner in CORNERS]
    assert margins == expected
    assert len(set(margins)) == len(margins)
    assert table_rows(five_corners["text"], "bit errors")[1:] == ["0", "0", "0", "not measured", "0"]
    boost = table_rows(five_corners["text"], "7")[1:]
    assert boost == ["9.00, 45.0", "9.10, 44.0", "9.20, 43.0", "9.30, 42.0", "9.40, 41.0"]


def test_a_stopped_corner_is_not_measured_with_its_reason(five_corners):
    text = five_corners["text"]
    assert table_rows(text, "16.31")[4] == "not measured"
    assert table_rows(text, "eye width at 1e-12 (UI)")[4] == "not measured"
    assert f"spec/model/slow_cold/command.log) ends in “{STOP}”" in text
    assert "spec/lane/slow_cold/command.log" in text
    assert "0 at fast_hot. The model bench gave no pick at slow_cold." in text
    assert "not measured at slow_cold, model bench in" in text


def test_the_mismatch_samples_are_told_in_the_limits(five_corners):
    text = five_corners["text"]
    assert ("at tt the raw offset reaches 30.0 mV and rx_cal calibrates 3 of the 3 samples and at ss the raw offset "
            "reaches 35.0 mV and rx_cal calibrates 2 of the 3 samples, against a raw offset of at most 30 mV") in text


def test_the_plots_are_written_small(five_corners):
    for name in ("boost", "loss", "bathtub", "power", "training"):
        path = five_corners["root"] / "doc" / f"datasheet_{name}.png"
        assert 0 < path.stat().st_size <= datasheet.PNG_LIMIT


def test_the_supply_section_names_the_swept_and_crossed_corners(five_corners):
    text = five_corners["text"]
    assert "signed off at the five corners below" in text
    assert "``make sweep-temp`` moves tt, ss and ff" in text
    assert "through 0, 27, 55, 80 and 105 °C" in text
    assert "fast_hot_split" in text and "benches/crossed.py" in text
    assert "has not been run on this design yet: sweep_temp.rst does not exist" in text
    assert "below about 80 °C" not in text
    assert table_rows(text, "eye_height, eye_width")[1] == "ss, slow_cold"


def test_a_stopped_model_log_without_a_failure_line_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "slow_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model: corner slow_cold\nprobe_slicer: DFE loop failed after 64.8 CPU s\n")
    source = datasheet.Source(tmp_path, "")
    with pytest.raises(DatasheetError, match="no failure line"):
        datasheet.model_corner(source, "slow_cold")
    (folder / "command.log").write_text(f"{STOP}\n")
    stop = datasheet.model_corner(source, "slow_cold")
    assert isinstance(stop, NotMeasured) and stop.reason == STOP and stop.corner == "slow_cold"


def test_a_missing_or_garbled_lane_log_fails(tmp_path):
    source = datasheet.Source(tmp_path, "")
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.bench_figures(source, "lane", "ss", datasheet.LANE_FIGURES)
    folder = tmp_path / "spec" / "lane" / "ss"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(lane_log("ss").replace("errors = 0", "errors = none") + f"{STOP}\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.bench_figures(source, "lane", "ss", datasheet.LANE_FIGURES)
    (folder / "command.log").write_text(lane_log("ss").replace("bits = 243\n", ""))
    with pytest.raises(DatasheetError, match="no bits"):
        datasheet.bench_figures(source, "lane", "ss", datasheet.LANE_FIGURES)


def test_a_lane_that_stopped_late_keeps_what_it_printed(tmp_path):
    folder = tmp_path / "spec" / "lane" / "ss"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(lane_log("ss").replace("model_eye_error_pct = 5.7\n", "")
                                        + "lane: failed: the model is not compared\n")
    found = datasheet.bench_figures(datasheet.Source(tmp_path, ""), "lane", "ss", datasheet.LANE_FIGURES)
    assert found["bits"] == 243 and found["eye_height_mv"] == pytest.approx(186.4)
    assert found["model_eye_error_pct"].reason == "lane: failed: the model is not compared"


def test_a_corner_table_of_other_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 2.5\ntemp = 27\n')
    with pytest.raises(DatasheetError, match="corners tt"):
        datasheet.locked_corners(path)
    assert [corner["name"] for corner in datasheet.locked_corners()] == list(CORNERS)


def test_corner_rows_read_the_passives():
    corners = [{"name": "x", "process": "ss", "vdd": 2.375, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "bcs",
                "params": {"vddl": 1.14}}]
    assert datasheet.corner_rows(corners) == [["x", "slow, resistors worst case, capacitors worst case, npn13G2 "
                                                     "best case", "2.375 V", "1.14 V", "0 °C"]]
    with pytest.raises(DatasheetError, match="vddl"):
        datasheet.corner_rows([{**corners[0], "params": {}}])


# Temperature sweep

SWEEP_PAGE = """.. Generated

Temperature sweep
=================

Peaking stages
--------------

======  ===  ================  ==============  ===========================
corner  °C   worst margin (°)  range warnings  run
======  ===  ================  ==============  ===========================
ss      0    59.1              0               ran
ss      55   –                 0               stopped: ngspice: Error: op
ff      105  39.7              2               ran
======  ===  ================  ==============  ===========================

Model
-----

======  ===  ==================  ==============  =======================================
corner  °C   timing margin (UI)  range warnings  run
======  ===  ==================  ==============  =======================================
tt      0    0.207               0               ran
tt      105  0.362               0               ran
ss      0    –                   0               stopped: model: failed: the largest amp
ss      55   -0.019              0               ran
ss      105  0.238               0               ran
======  ===  ==================  ==============  =======================================

Failures
--------

Every row missed, run stopped and range warning of the sweep is listed here.

- model at ss, 0 °C stopped: model: failed: the largest amplitude of the sweep does not settle (see
  build/sweep-temp/model/temp_0/spec/model/ss_temp_0.0/command.log)
- peaking at ff, 105 °C: 2 range warnings
"""


def sweep_of(text):
    tables = datasheet.simple_tables(text)
    return {"stale": None, "model": tables["Model"], "peaking": tables["Peaking stages"],
            "failures": datasheet.bullets(text, "Failures")}


def test_simple_tables_read_each_cell_under_its_section():
    tables = datasheet.simple_tables(SWEEP_PAGE)
    assert list(tables) == ["Peaking stages", "Model"]
    assert tables["Model"][2] == {"corner": "ss", "°C": "0", "timing margin (UI)": "–", "range warnings": "0",
                                  "run": "stopped: model: failed: the largest amp"}
    assert tables["Peaking stages"][2]["range warnings"] == "2"
    with pytest.raises(DatasheetError, match="does not end"):
        datasheet.simple_tables(SWEEP_PAGE.split("Failures")[0].rsplit("======  ===", 1)[0])


def test_sweep_sentences_tell_what_the_page_shows():
    print("datasheet: sweep page with a short, a stopped and a warned point")
    text = " ".join(datasheet.sweep_sentences(sweep_of(SWEEP_PAGE), 0.1))
    assert "At tt the model's timing margin at 1e-12 holds 0.1 UI from 0 to 105 °C (0.207 to 0.362 UI)." in text
    assert ("At ss the model's timing margin at 1e-12 holds 0.1 UI at 105 °C (0.238 UI), falls short at 55 °C "
            "(-0.019 UI) and is not measured at 0 °C, where the model bench stopped (“model: failed: the largest "
            "amplitude of the sweep does not settle”).") in text
    assert "worst phase margin over the sweep is 39.7° (ff at 105 °C)" in text
    assert "gave no figure at ss at 55 °C" in text
    assert "range warnings at ff at 105 °C" in text
    assert "lists 2 failures in all" in text


def test_a_higher_floor_moves_a_point_from_met_to_short():
    text = " ".join(datasheet.sweep_sentences(sweep_of(SWEEP_PAGE), 0.3))
    assert "At tt the model's timing margin at 1e-12 holds 0.3 UI at 105 °C (0.362 UI) and falls short at 0 °C " \
        "(0.207 UI)." in text


def commit_all(root, message):
    subprocess.run(["git", "-C", str(root), "add", "-A"], check=True, capture_output=True)
    subprocess.run(["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@invalid", "commit", "-q",
                    "-m", message], check=True, capture_output=True)
    return subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], check=True, capture_output=True,
                          text=True).stdout.strip()


def test_a_sweep_page_older_than_the_design_is_not_read(tmp_path):
    print("datasheet: sweep page against design commits")
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "cells").mkdir()
    (tmp_path / "doc").mkdir()
    (tmp_path / "cells" / "summer.spice").write_text("* summer\n")
    page = tmp_path / "doc" / "sweep_temp.rst"
    page.write_text(SWEEP_PAGE)
    swept = commit_all(tmp_path, "sweep")
    (tmp_path / "README.md").write_text("words\n")
    words = commit_all(tmp_path, "words")
    assert datasheet.design_change(tmp_path, page, datasheet.Source(tmp_path, words[:7], words)) is None
    assert datasheet.design_change(tmp_path, page, datasheet.Source(tmp_path, swept[:7], swept)) is None
    (tmp_path / "cells" / "summer.spice").write_text("* summer, wider tail\n")
    design = commit_all(tmp_path, "design")
    source = datasheet.Source(tmp_path, design[:7], design)
    stale = datasheet.design_change(tmp_path, page, source)
    assert stale.startswith(f"its page (doc/sweep_temp.rst) was written at commit {swept[:7]}")
    assert datasheet.sweep_status(page, source, tmp_path) == {"stale": stale}
    page.write_text(SWEEP_PAGE + "\n")
    assert datasheet.design_change(tmp_path, page, datasheet.Source(tmp_path, "", design, changed=True)) is None
    assert "names no commit" in datasheet.design_change(tmp_path, page, datasheet.Source(tmp_path, ""))


def test_a_current_sweep_page_without_its_tables_fails(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    page = tmp_path / "sweep_temp.rst"
    page.write_text(SWEEP_PAGE.replace("timing margin (UI)", "margin (UI)       "))
    head = commit_all(tmp_path, "sweep")
    source = datasheet.Source(tmp_path, head[:7], head)
    with pytest.raises(DatasheetError, match="no Model table"):
        datasheet.sweep_status(page, source, tmp_path)
    page.write_text(SWEEP_PAGE)
    head = commit_all(tmp_path, "sweep again")
    found = datasheet.sweep_status(page, datasheet.Source(tmp_path, head[:7], head), tmp_path)
    assert found["stale"] is None and len(found["model"]) == 5 and len(found["failures"]) == 2


# Results table of the README

def results_of(root):
    return datasheet.results_table(datasheet.Source.open(root / "run"),
                                   datasheet.Source.open(root / "stage", "signoff/ctle_stage.toml"))


def markdown_row(text, label):
    found = [line for line in text.splitlines() if line.startswith(f"| {label} |")]
    assert len(found) == 1, label
    return [cell.strip() for cell in found[0].strip("|").split(" | ")]


def test_results_table_at_five_corners(five_corners):
    print("datasheet: README table of the five-corner run")
    text = results_of(five_corners["root"])
    assert text.startswith("Generated by `make datasheet`")
    assert markdown_row(text, "figure")[1:6] == list(CORNERS)
    bits = markdown_row(text, "PRBS7 bits compared, errors")
    assert bits[1:6] == ["242, 0", "243, 0", "244, 0", "not measured", "246, 0"]
    assert bits[6:] == ["at least 127, none", "lane bench, extracted", "`signoff run signoff/lane.toml`"]
    eye = markdown_row(text, "summer-output eye height at the sampling instant (worse phase)")
    assert eye[6] == "at least 40 mV at ss and slow_cold"
    margin = markdown_row(text, "timing margin at an estimated 1e-12, on the boost code picked")
    analyses = five_corners["analyses"]
    assert margin[5] == f"{analyses['fast_hot'].chosen.timing_margin:.3f} UI at code {analyses['fast_hot'].pick}"
    stage = markdown_row(text, "one stage's boost at code 7 (drawn stage alone)")
    assert stage[1:6] == ["", "6.03 dB", "", "", ""]
    assert stage[-1] == "`signoff run signoff/ctle_stage.toml`"
    assert f"- the model bench at slow_cold, whose log (spec/model/slow_cold/command.log) ends in `{STOP}`" in text


def test_results_table_reads_the_mismatch_samples(five_corners):
    text = results_of(five_corners["root"])
    raw = markdown_row(text, "offset at the latch input before trim, worst mismatch sample")
    assert raw[1:6] == ["30.0 mV (3 samples)", "35.0 mV (3 samples)", "", "", ""]
    calibrated = markdown_row(text, "samples that rx_cal calibrates, and their worst offset after trim")
    assert calibrated[1:3] == ["3 of 3, 1.50 mV", "2 of 3, 1.00 mV"]
    flow = markdown_row(text, "logic through the stock flow: setup and hold slack at the kit's slow and fast "
                              "Liberty, derate; routing violations")
    assert flow[1] == "slow 0.25, 0.32 ns; fast 0.97, 0.10 ns; derate 5 %; 0 violations"
    assert flow[7] == "flow bench, routed rx_core (8,189 cells)"


def test_a_stopped_mismatch_sample_is_counted(tmp_path):
    folder = tmp_path / "spec" / "offset" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("offset: failed: the summer output still moved 24.5 uV late in hold 34\n")
    second = tmp_path / "spec" / "offset" / "tt_sample_2"
    second.mkdir(parents=True)
    (second / "command.log").write_text("raw_mv = 12.500\nraw_unlooped_mv = 98.250\ntrimmed_mv = 0.750\n")
    samples = datasheet.offset_samples(datasheet.Source(tmp_path, ""), "tt")
    assert isinstance(samples[0], NotMeasured) and samples[0].corner == "tt_sample_1"
    assert datasheet.sample_cells(samples) == ("98.2 mV (2 samples, 1 stopped)", "12.5 mV (2 samples, 1 stopped)",
                                               "1 of 2, 0.75 mV")
    (second / "command.log").write_text("raw_mv = 12.500\nraw_unlooped_mv = 98.250\n")
    with pytest.raises(DatasheetError, match="no trimmed_mv"):
        datasheet.offset_samples(datasheet.Source(tmp_path, ""), "tt")
    (second / "command.log").write_text("raw_mv = 12.500\ntrimmed_mv = 0.750\n")
    with pytest.raises(DatasheetError, match="no raw_mv or raw_unlooped_mv"):
        datasheet.offset_samples(datasheet.Source(tmp_path, ""), "tt")


def test_results_table_fails_without_the_flow_log(tmp_path):
    write_run(tmp_path / "run", stopped=CORNERS[1:])
    write_stage(tmp_path / "stage")
    (tmp_path / "run" / "spec" / "flow" / "tt" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="missing"):
        results_of(tmp_path)
    (tmp_path / "run" / "spec" / "flow" / "tt" / "command.log").write_text("flow: running\n")
    with pytest.raises(DatasheetError, match="no failure line"):
        results_of(tmp_path)


def test_limit_text_of_bounds_and_corners():
    assert datasheet.limit_text({"min": 40, "unit": "mV", "corners": ["ss", "slow_cold"]}) == \
        "at least 40 mV at ss and slow_cold"
    assert datasheet.limit_text({"max": 0}) == "none"
    assert datasheet.limit_text({"min": 35, "unit": "deg"}) == "at least 35°"
    assert datasheet.limit_text({"max": 2, "unit": "mV", "corners": list(CORNERS)}) == "at most 2 mV"


def test_readme_table_is_replaced_between_its_markers():
    begin, end = datasheet.README_BEGIN, datasheet.README_END
    text = f"prose\n\n{begin}\n| old |\n{end}\n\nmore prose\n"
    assert datasheet.replace_between(text, "| new |\n") == f"prose\n\n{begin}\n| new |\n\n{end}\n\nmore prose\n"
    for broken in (text.replace(end, ""), text + begin, f"{end}\n{begin}\n"):
        with pytest.raises(DatasheetError, match="marker"):
            datasheet.replace_between(broken, "| new |\n")


def test_the_readme_holds_its_markers():
    text = (Path(__file__).parent.parent / "README.md").read_text()
    assert text.count(datasheet.README_BEGIN) == 1 and text.count(datasheet.README_END) == 1
    assert text.index(datasheet.README_BEGIN) < text.index(datasheet.README_END)
