# Datasheet measurements on inputs with known answers

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import block_power, channel, datasheet, pda
from model.block_power import PowerError
from model.blocks import Blocks
from model.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"
UI = 100e-12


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
