# Offset bench measurements on inputs with known answers

from types import SimpleNamespace

import numpy as np
import pytest

from benches import cpu, offset
from benches.offset import OffsetError, TRIM_CODES

MV = 1e-3


def staircase(down_step, up_step, zero=0.0):
    """Levels of codes -32 to 31 with one step size below code 0 and another above it."""
    return np.where(TRIM_CODES < 0, TRIM_CODES * down_step, TRIM_CODES * up_step) + zero


def latch_decisions(values, level, memory=0.0, first=-1.0):
    """Decisions of a latch whose threshold rises by memory after a one and falls by it after a zero."""
    decisions, previous = [], first
    for value in values:
        previous = 1.0 if value - level - memory * previous > 0 else -1.0
        decisions.append(previous)
    return np.array(decisions)


def test_offset_follows_a_linear_response_and_its_sign():
    print("offset: 1.8 mV a code and +6 mV at code 0 give +0.6 mV at -3 and +11.4 mV at +3")
    levels = staircase(1.8 * MV, 1.8 * MV, zero=10 * MV)
    assert offset.offset_at(levels, 6 * MV, -3) == pytest.approx(0.6 * MV, abs=1e-9)
    assert offset.offset_at(levels, 6 * MV, 3) == pytest.approx(11.4 * MV, abs=1e-9)
    assert offset.offset_at(levels, -6 * MV, 3) == pytest.approx(-0.6 * MV, abs=1e-9)
    with pytest.raises(OffsetError):
        offset.offset_at(levels, 6 * MV, 32)


def test_trim_range_takes_the_weaker_direction_in_both_orders():
    print("trim range: 1.0 mV steps below code 0 and 1.25 above reach 32 and 38.75 mV, so 32 mV, either way round")
    assert offset.trim_range(staircase(1.0 * MV, 1.25 * MV, zero=7 * MV)) == pytest.approx(32 * MV)
    assert offset.trim_range(staircase(1.25 * MV, 1.0 * MV, zero=-7 * MV)) == pytest.approx(31 * MV)
    assert offset.trim_range(staircase(2.0 * MV, 1.0 * MV)) == pytest.approx(31 * MV)


def test_largest_step_is_found_wherever_it_lies():
    print("trim step: one 2.5 mV step among 1.7 mV ones is found early, late, on a falling staircase and backwards")
    for code in (-30, 20):
        levels = staircase(1.7 * MV, 1.7 * MV)
        levels[TRIM_CODES > code] += 0.8 * MV
        assert offset.largest_step(levels) == (pytest.approx(2.5 * MV), code)
        assert offset.largest_step(-levels) == (pytest.approx(2.5 * MV), code)
    levels = staircase(1.7 * MV, 1.7 * MV)
    levels[TRIM_CODES > 5] -= 4.2 * MV
    assert offset.largest_step(levels) == (pytest.approx(2.5 * MV), 5)


def test_garbled_staircases_fail():
    print("trim levels: a short or not-finite staircase fails")
    with pytest.raises(OffsetError):
        offset.trim_range(np.zeros(63))
    levels = staircase(1.7 * MV, 1.7 * MV)
    levels[10] = np.nan
    with pytest.raises(OffsetError):
        offset.largest_step(levels)


def test_ramp_crossing_gives_the_threshold_in_both_directions():
    print("ramp: a latch at +1.3 mV flips between the samples at 1.0 and 1.5 mV, rising or falling")
    values = np.arange(-5, 5.01, 0.5) * MV
    level, memory, changes = offset.threshold(values, latch_decisions(values, 1.3 * MV))
    assert level == pytest.approx(1.25 * MV) and memory == 0.0 and changes == 1
    level, memory, changes = offset.threshold(values[::-1], latch_decisions(values[::-1], 1.3 * MV, first=1.0))
    assert level == pytest.approx(1.25 * MV) and changes == 1


def test_ramp_gives_the_latch_memory():
    print("ramp: a latch at -0.8 mV with 2 mV of memory alternates over 4 mV and reads -0.8 and 2 mV back")
    values = np.arange(-6, 6.01, 0.1) * MV
    level, memory, changes = offset.threshold(values, latch_decisions(values, -0.8 * MV, 2 * MV))
    assert level == pytest.approx(-0.8 * MV, abs=0.1 * MV)
    assert memory == pytest.approx(2 * MV, abs=0.1 * MV)
    assert changes > 30


def test_clocked_offset_reads_the_summer_at_each_edge():
    print("clocked run: +5 mV at zero input and a latch at +2 mV give an offset of +3 mV; +2 at -4 mV gives -6")
    for zero, level in ((5 * MV, 2 * MV), (-4 * MV, 2 * MV)):
        centre = (level - zero) / 0.5
        plan = offset.ramp_plan(centre, 4 * MV / 0.5)
        time_axis = np.arange(0, plan["stop"] + 1e-12, 1e-12)
        drive = np.interp(time_axis, *zip(*plan["corners"]))
        summer = zero + 0.5 * drive
        edges = offset.clock_edges(0, plan["stop"])
        held_input = np.interp(np.floor((time_axis - offset.FALLING_EDGE) / offset.CLOCK_PERIOD)
                               * offset.CLOCK_PERIOD + offset.FALLING_EDGE - offset.READ_LEAD, time_axis, summer)
        master = np.where(held_input > level, 0.2, -0.2)
        data = {"sp": summer / 2, "sn": -summer / 2, "mp": master / 2, "mn": -master / 2}
        found, threshold, memory, flat, changes = offset.clocked_offset(time_axis, data, plan)
        assert changes >= 1 and memory == 0.0
        assert edges.size > offset.FLAT_CYCLES + offset.TRIMMED_CYCLES
        assert flat == pytest.approx(zero, abs=1e-6)
        assert threshold == pytest.approx(level, abs=0.25 * MV)
        assert found == pytest.approx(zero - level, abs=0.25 * MV)


def test_ramp_read_window_spans_the_centre_both_ways():
    print("ramp: the read edges run from centre - span to centre + span, away from zero input, either sign")
    for centre in (0.2, -0.2):
        plan = offset.ramp_plan(centre, 0.01, cycles=10)
        edges = offset.clock_edges(*plan["ramp"])
        drive = np.interp(edges, *zip(*plan["corners"]))
        step = 0.02 / 10
        assert edges.size == 10
        assert abs(drive[0] - (centre - np.sign(centre) * 0.01)) <= step
        assert abs(drive[-1] - (centre + np.sign(centre) * 0.01)) <= step
        assert np.all(np.sign(np.diff(drive)) == np.sign(centre))
        assert np.interp(offset.clock_edges(*plan["flat"]), *zip(*plan["corners"])) == pytest.approx(0.0, abs=1e-12)


def test_ramp_starts_further_back_by_the_tail():
    print("ramp: 6 mV more back reaches centre - span - back at the first read edge, on both sides of zero")
    for centre in (0.2, -0.2):
        plan = offset.ramp_plan(centre, 0.01, cycles=10, back=0.006)
        edges = offset.clock_edges(*plan["ramp"])
        drive = np.interp(edges, *zip(*plan["corners"]))
        step = 0.026 / 10
        assert abs(drive[0] - (centre - np.sign(centre) * 0.016)) <= step
        assert abs(drive[-1] - (centre + np.sign(centre) * 0.01)) <= step


def clocked_record(zero, level, drift=0.0):
    """A clocked run whose summer output drifts linearly until the ramp, with a latch at level."""
    plan = offset.ramp_plan((level - zero) / 0.5, 4 * MV / 0.5)
    time_axis = np.arange(0, plan["stop"] + 1e-12, 1e-12)
    drive = np.interp(time_axis, *zip(*plan["corners"]))
    summer = zero + 0.5 * drive + drift * np.minimum(time_axis, plan["flat"][1]) / plan["flat"][1]
    held_input = np.interp(np.floor((time_axis - offset.FALLING_EDGE) / offset.CLOCK_PERIOD)
                           * offset.CLOCK_PERIOD + offset.FALLING_EDGE - offset.READ_LEAD, time_axis, summer)
    master = np.where(held_input > level, 0.2, -0.2)
    return time_axis, {"sp": summer / 2, "sn": -summer / 2, "mp": master / 2, "mn": -master / 2}, plan


def test_flat_cycles_must_have_settled():
    print("clocked run: 20 uV of drift over the flat cycles passes, 0.8 mV fails, rising or falling")
    time_axis, data, plan = clocked_record(3 * MV, 1 * MV, drift=0.05 * MV)
    assert offset.clocked_offset(time_axis, data, plan)[0] == pytest.approx(2 * MV, abs=0.3 * MV)
    for drift in (0.8 * MV, -0.8 * MV):
        time_axis, data, plan = clocked_record(3 * MV, 1 * MV, drift=drift)
        with pytest.raises(OffsetError, match="still moved"):
            offset.clocked_offset(time_axis, data, plan)


def test_threshold_beyond_the_staircase_comes_from_the_end_slope():
    print("tracking master: 2.1 times (summer + 19 mV) over -143 to -30 mV gives -19 mV; above the range +70 mV")
    summer = staircase(1.8 * MV, 1.8 * MV, zero=-86 * MV)
    assert offset.track_threshold(summer, 2.1 * (summer + 19 * MV)) is None
    assert offset.extrapolated_threshold(summer, 2.1 * (summer + 19 * MV)) == pytest.approx(-19 * MV, abs=1e-6)
    summer = staircase(1.8 * MV, 1.8 * MV, zero=10 * MV)
    assert offset.extrapolated_threshold(summer, 2.1 * (summer - 70 * MV)) == pytest.approx(70 * MV, abs=1e-6)


def test_saturated_master_places_no_threshold():
    print("tracking master: a master clipped at -0.22 V near the staircase's end gives no threshold")
    summer = staircase(1.8 * MV, 1.8 * MV, zero=-86 * MV)
    master = np.clip(2.1 * (summer - 120 * MV), -0.22, 0.22)
    master[-8:] = -0.22 + 1e-4 * np.arange(8)
    assert offset.extrapolated_threshold(summer, master) is None
    with pytest.raises(OffsetError):
        offset.extrapolated_threshold(summer[:40], master[:40])


def test_cpu_time_is_printed_when_a_step_fails(capsys):
    print("cpu: a step prints its CPU time when it ends and when it raises")
    with cpu.step("offset", "quiet step"):
        sum(range(1000))
    with pytest.raises(OffsetError):
        with cpu.step("offset", "failing step"):
            raise OffsetError("stopped")
    printed = capsys.readouterr().out
    assert "offset: quiet step took" in printed and "offset: failing step took" in printed
    assert cpu.seconds() > 0


def test_code_zero_after_the_major_carry_is_held_long():
    print("staircase: code 0 after code -1, code -31 and the return to code 0 are held long, the rest short")
    trim, cal, drive, holds, places = offset.staircase_plan(0)
    long = [index for index, hold in enumerate(holds) if hold == offset.LONG_HOLD]
    assert trim[offset.ZERO_INDEX] == 0 and trim[offset.ZERO_INDEX - 1] == -1
    assert {offset.ZERO_INDEX, 1, places["repeat"]} <= set(long)
    assert holds[2] == offset.CODE_HOLD < offset.LONG_HOLD


def test_unreadable_ramps_fail():
    print("ramp: no change, an unresolved decision or a short record fails")
    values = np.arange(-5, 5.01, 0.5) * MV
    with pytest.raises(OffsetError, match="never change sign"):
        offset.threshold(values, np.ones_like(values))
    decisions = latch_decisions(values, 0.0)
    decisions[3] = 0.0
    with pytest.raises(OffsetError):
        offset.threshold(values, decisions)
    with pytest.raises(OffsetError):
        offset.threshold(values[:1], decisions[:1])
    plan = offset.ramp_plan(0.0, 1 * MV)
    time_axis = np.linspace(0, plan["stop"] / 2, 100)
    data = {key: np.zeros_like(time_axis) for key in ("sp", "sn", "mp", "mn")}
    with pytest.raises(OffsetError):
        offset.clocked_offset(time_axis, data, plan)


def test_code_levels_and_holds():
    print("codes: -1, -32 and 31 set the expected bits, and a held level has its edges at the hold ends")
    assert offset.code_bits(-1, 1.2, 6) == [1.2] * 6
    assert offset.code_bits(-32, 1.2, 6) == [0.0] * 5 + [1.2]
    assert offset.code_bits(31, 1.2, 6) == [1.2] * 5 + [0.0]
    corners = offset.held([0, 1, 1, 0], np.array([1e-9, 1e-9, 1e-9, 2e-9]), edge=0.1e-9)
    assert np.array(corners) == pytest.approx(np.array([[0, 0], [1e-9, 0], [1.1e-9, 1], [3e-9, 1], [3.1e-9, 0],
                                                         [5e-9, 0]]), abs=1e-15)


def test_hold_values_read_each_end_and_flag_a_late_move():
    print("staircase: levels are read at each hold's end, and a drift late in a hold is measured")
    holds = np.array([3e-9, 3e-9, 8e-9])
    time_axis = np.linspace(0, holds.sum(), 1401)
    signal = np.select([time_axis < 3e-9, time_axis < 6e-9], [1 * MV, 2 * MV], 3 * MV + (time_axis - 6e-9) * 1e5)
    final, moved = offset.hold_values(time_axis, signal, holds)
    assert final[:2] == pytest.approx([1 * MV, 2 * MV])
    assert moved[:2] == pytest.approx([0, 0], abs=1e-9)
    assert moved[2] == pytest.approx((8e-9 - 2 * offset.CODE_EDGE - 0.6 * 8e-9) * 1e5, rel=1e-3)
    with pytest.raises(OffsetError):
        offset.hold_values(time_axis[:700], signal[:700], holds)


def test_tracking_threshold_interpolates_the_crossing():
    print("tracking master: 4 times (summer - 8.4 mV) crosses at 8.4 mV, or at -8.4 mV; none inside gives None")
    summer = staircase(1.7 * MV, 1.7 * MV)
    assert offset.track_threshold(summer, 4 * (summer - 8.4 * MV)) == pytest.approx(8.4 * MV)
    assert offset.track_threshold(summer, 4 * (summer + 8.4 * MV)) == pytest.approx(-8.4 * MV)
    assert offset.track_threshold(summer, 4 * (summer - 80 * MV)) is None


def named_sides():
    """Each side of the listed pairs simulated under its own schematic names."""
    return {side: side for _, positive, negative in offset.PAIRS for side in (positive, negative)}


def test_areas_are_read_and_a_missing_one_fails():
    print("areas: ratios less one come from the log, and a missing or garbled line fails")
    sides = named_sides()
    values = {"xfe.xs1.xq1pa": 1.2, "xfe.xs1.xq1pb": 1.0, "xfe.xs1.xq1na": 1.0, "xfe.xs1.xq1nb": 1.0}
    lines = [f"area {device} {values.get(device, 1.1 if device.endswith('p') else 1.0)}"
             for units in sides.values() for device in units]
    areas = offset.read_areas("\n".join(lines), sides)
    assert areas["latch"] == pytest.approx(0.1)
    assert areas["stage 1 G1"] == pytest.approx(0.1)
    assert areas["stage 2 G1"] == pytest.approx(0.0)
    with pytest.raises(OffsetError, match="no area"):
        offset.read_areas("\n".join(lines[1:]), sides)
    with pytest.raises(OffsetError, match="unreadable"):
        offset.read_areas("\n".join(lines + ["area xfe.xs1.xqfpa nan-ish"]), sides)


def test_areas_of_merged_units_are_read_in_both_orders():
    print("areas: stage 1 G1 as one merged device a side reads +0.2 with 1.2 against 1.0, and -1/6 the other way")
    sides = named_sides()
    sides[("xfe.xs1.xq1pa", "xfe.xs1.xq1pb")] = ("xfe.xs1.x158",)
    sides[("xfe.xs1.xq1na", "xfe.xs1.xq1nb")] = ("xfe.xs1.x141",)
    merged = ("xfe.xs1.x158", "xfe.xs1.x141")
    base = [f"area {unit} 1.0" for units in sides.values() for unit in units if unit not in merged]
    areas = offset.read_areas("\n".join(base + ["area xfe.xs1.x158 1.2", "area xfe.xs1.x141 1.0"]), sides)
    assert areas["stage 1 G1"] == pytest.approx(0.2)
    areas = offset.read_areas("\n".join(base + ["area xfe.xs1.x158 1.0", "area xfe.xs1.x141 1.2"]), sides)
    assert areas["stage 1 G1"] == pytest.approx(1 / 1.2 - 1)


FLAT_STAGE = """* ctle_stage, extracted
.subckt ctle_stage inp inn outp outn cal ibias ifb vcc gnd
X7 vcc inp fp gnd npn13g2 nx=2
X8 vcc inp fp gnd npn13g2 nx=2
X9 vcc inn fn gnd npn13g2 nx=2
X10 vcc inn fn gnd npn13g2 nx=2
X11 c1n fp e1p gnd npn13g2 nx=2
X12 c1p fn e1n gnd npn13g2 nx=2
Xqdp c1n dummy e1p gnd npn13g2 nx=2
Xqdn c1p dummy e1n gnd npn13g2 nx=2
Xg2_xqp n2n n1p xg2_ep gnd npn13g2 nx=2
Xg2_xqn n2p n1n xg2_en gnd npn13g2 nx=2
Xg3_xqp outn n2p xg3_ep gnd npn13g2 nx=2
Xg3_xqn outp n2n xg3_en gnd npn13g2 nx=2
Cw0 fp gnd 1f
.ends ctle_stage
"""


def test_units_are_found_by_their_nets_in_an_extracted_stage(tmp_path):
    print("units: the schematic names itself; a flat stage gives renumbered and merged units by their nets")
    schematic = offset.simulated_units(offset.spice.ROOT / "cells" / "ctle_stage.spice")
    assert schematic[("xfe.xs2.xq1na", "xfe.xs2.xq1nb")] == ("xfe.xs2.xq1na", "xfe.xs2.xq1nb")
    assert schematic[("xfe.xs1.xg2.xqp",)] == ("xfe.xs1.xg2.xqp",)
    flat = tmp_path / "cells.spice"
    flat.write_text(FLAT_STAGE)
    extracted = offset.simulated_units(flat)
    assert extracted[("xfe.xs1.xqfpa", "xfe.xs1.xqfpb")] == ("xfe.xs1.x7", "xfe.xs1.x8")
    assert extracted[("xfe.xs2.xq1pa", "xfe.xs2.xq1pb")] == ("xfe.xs2.x11",)
    assert extracted[("xfe.xs2.xq1na", "xfe.xs2.xq1nb")] == ("xfe.xs2.x12",)
    assert extracted[("xfe.xs1.xg2.xqp",)] == ("xfe.xs1.xg2_xqp",)
    assert extracted[("xfe.xs1.xg3.xqn",)] == ("xfe.xs1.xg3_xqn",)
    assert extracted[("xslice_e.xsum.xqdp",)] == ("xslice_e.xsum.xqdp",)


def test_a_stage_without_a_unit_or_a_stage_fails(tmp_path):
    print("units: a flat stage with G1's positive side missing fails, and so does a netlist with no ctle_stage")
    flat = tmp_path / "cells.spice"
    flat.write_text(FLAT_STAGE.replace("X11 c1n fp e1p gnd npn13g2 nx=2\n", ""))
    with pytest.raises(OffsetError, match="xq1pa"):
        offset.simulated_units(flat)
    flat.write_text(FLAT_STAGE.replace("ctle_stage", "other_stage"))
    with pytest.raises(OffsetError, match="no ctle_stage"):
        offset.simulated_units(flat)


def test_register_reset_values(tmp_path):
    print("registers: sized decimal, hex and binary localparams are read; a missing one fails")
    regs = tmp_path / "rx_regs.sv"
    regs.write_text("  localparam logic [2:0] BoostReset = 3'd5;\n  localparam logic [7:0] DiscardReset = 8'h1c;\n"
                    "  localparam logic [3:0] DwellReset = 4'b0110;\n")
    assert offset.register_reset(regs, "BoostReset", 0) == (5, "rx_regs.sv")
    assert offset.register_reset(regs, "DiscardReset", 8) == (28, "rx_regs.sv")
    assert offset.register_reset(regs, "DwellReset", 0) == (6, "rx_regs.sv")
    assert offset.register_reset(tmp_path / "absent.sv", "BoostReset", 0)[0] == 0
    with pytest.raises(OffsetError):
        offset.register_reset(regs, "SlipReset", 0)


def test_model_header_keeps_the_mismatch_file(tmp_path):
    print("model header: the HBT section's own file is copied with selft=0, mismatch or not")
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models_mismatch.lib").write_text("* mismatch\n+selft=1\n")
    (kit / "models.lib").write_text("* plain\n+selft=1\n")
    (kit / "cornerHBT.lib").write_text(".LIB hbt_typ\n.include models.lib\n.ENDL hbt_typ\n"
                                       ".LIB hbt_typ_mismatch\n.param x = 1\n.include models_mismatch.lib\n"
                                       ".ENDL hbt_typ_mismatch\n")
    cases = (("hbt_typ_mismatch", "models_mismatch.lib", True), ("hbt_typ", "models.lib", False))
    for section, model, sampled in cases:
        folder = tmp_path / section
        folder.mkdir()
        header = folder / "header.spice"
        header.write_text(f"* tt\n.lib {kit / 'cornerHBT.lib'} {section}\n.option seed=1\n")
        path, asked = offset.model_header(SimpleNamespace(header=header, folder=folder))
        assert asked is sampled
        assert (folder / f"noheat_{model}").read_text().count("+selft=0") == 1
        assert f"noheat_{model}" in (folder / "hbt_noheat.lib").read_text()
        assert path.read_text().split("\n")[1] == f".include {folder / 'hbt_noheat.lib'}"
    header.write_text("* tt\n.option seed=1\n")
    with pytest.raises(Exception, match="HBT"):
        offset.model_header(SimpleNamespace(header=header, folder=folder))
    (kit / "models.lib").write_text("* plain, no default\n")
    header.write_text(f"* tt\n.lib {kit / 'cornerHBT.lib'} hbt_typ\n")
    with pytest.raises(Exception, match="selft"):
        offset.model_header(SimpleNamespace(header=header, folder=folder))


def test_search_in_rx_cal_lands_next_to_the_crossing(tmp_path):
    print("rx_cal: 1.8 mV a code crossing zero at -7.4 and at 12.6 gives codes -7 and 13, with lag and no noise")
    response = 1.8 * MV * (TRIM_CODES + 7.4)
    code, cycles = offset.search(response, tmp_path / "linear", seed=3, discard=8, noise=0.0)
    assert code == -7
    assert cycles < offset.SEARCH_CYCLES
    response = 1.8 * MV * (TRIM_CODES - 12.6)
    code, _ = offset.search(response, tmp_path / "high", seed=3, discard=8, noise=0.0)
    assert code == 13


def test_search_with_latch_memory_stays_inside_its_band(tmp_path):
    print("rx_cal: with 2 mV of latch memory the words alternate near balance, and the code lands within the band")
    response = 1.8 * MV * (TRIM_CODES - 3.3)
    code, _ = offset.search(response, tmp_path, seed=5, discard=8, memory=2 * MV, noise=0.5 * MV)
    assert abs(response[offset.ZERO_INDEX + code]) <= 2 * MV + 1.8 * MV


def test_search_fails_where_the_response_never_changes_sign(tmp_path):
    print("rx_cal: a path that stays high or low over the whole range ends in its calibration failure")
    for level in (40 * MV, -40 * MV):
        with pytest.raises(offset.CalibrationFailure) as failure:
            offset.search(np.full(TRIM_CODES.size, level), tmp_path, seed=1, discard=8, noise=0.0)
        print(f"rx_cal: left at code {failure.value.code} for a path at {level * 1e3:+.0f} mV")
    with pytest.raises(OffsetError):
        offset.search(np.zeros(10), tmp_path, seed=1, discard=8)


def test_clocked_runs_step_at_eight_picoseconds():
    print("control: the clocked runs step at 8 ps and the staircase at 500 ps, and every listed unit prints its area")
    sides = named_sides()
    clocked = offset.control(5.41e-9, offset.CLOCKED_MAX_STEP, "raw.dat", ["v(a)"], sides)
    static = offset.control(226e-9, offset.STATIC_MAX_STEP, "staircase.dat", ["v(a)"], sides)
    assert "tran 10p 5.410000e-09 0 8.000000e-12" in clocked.splitlines()
    assert "tran 10p 2.260000e-07 0 5.000000e-10" in static.splitlines()
    units = {unit for units in sides.values() for unit in units}
    assert {line.split()[2] for line in clocked.splitlines() if line.startswith('echo "area')} == units


# Corners of the clocked runs

def test_clocked_runs_bind_where_the_offset_rows_do(tmp_path):
    print("offset: the raw and trimmed rows of the locked limits bind at tt and ss, so the clocked runs run there")
    assert offset.clocked_corners() == {"tt", "ss"}
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "offset_raw"\ncorners = ["ss"]\n[[spec]]\nname = "offset_trimmed"\n'
                    'corners = ["ff"]\n')
    assert offset.clocked_corners(path) == {"ss", "ff"}
    path.write_text('[[spec]]\nname = "offset_raw"\ncorners = ["ss"]\n[[spec]]\nname = "offset_trimmed"\n')
    assert offset.clocked_corners(path) is None


@pytest.mark.parametrize("text", ['[[spec]]\nname = "offset_raw"\ncorners = ["tt"]\n', "[[spec]\nname = 1\n"])
def test_clocked_corners_fail_on_a_limits_file_without_the_rows(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(offset.OffsetError):
        offset.clocked_corners(path)


def test_threshold_slope_follows_the_code_and_fails_at_code_0():
    print("threshold slope: -27.6 mV at code 0 and -19.1 mV at code -15 move -0.57 mV a code; code 0 fails")
    assert offset.threshold_slope(-27.6 * MV, -19.1 * MV, -15) == pytest.approx(-8.5 * MV / 15)
    assert offset.threshold_slope(-19.1 * MV, -27.6 * MV, 15) == pytest.approx(-8.5 * MV / 15)
    assert offset.threshold_slope(1 * MV, 3 * MV, 4) == pytest.approx(0.5 * MV)
    with pytest.raises(OffsetError, match="second code"):
        offset.threshold_slope(1 * MV, 3 * MV, 0)
    with pytest.raises(OffsetError, match="second code"):
        offset.threshold_slope(1 * MV, 3 * MV, 40)
