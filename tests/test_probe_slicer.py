# Slicer probe measurements on signals with known answers

import numpy as np
import pytest

from benches import probe_slicer as probe
from benches import rig
from model import spice
from model.measure import MeasurementError

PERIOD = rig.CLOCK_PERIOD


def clock_wave(time_axis, rises, falls, swing=0.24, ramp=20e-12):
    """A differential clock whose zero crossings fall exactly at the given rising and falling times."""
    edges = sorted([(time, 1.0) for time in rises] + [(time, -1.0) for time in falls])
    level = -edges[0][1]
    times, values = [time_axis[0]], [level]
    for time, direction in edges:
        times += [time - ramp / 2, time + ramp / 2]
        values += [-direction, direction]
    times.append(time_axis[-1])
    values.append(edges[-1][1])
    return swing * np.interp(time_axis, times, values)


def test_unsettled_share_of_an_exponential():
    print("loop: a step with a 20 ps time constant is e^-5 short of its end after 100 ps, and overshoot counts")
    tau = 20e-12
    before, final = -0.06, 0.06
    at_instant = final - (final - before) * np.exp(-100e-12 / tau)
    assert probe.unsettled(before, at_instant, final) == pytest.approx(np.exp(-5), rel=1e-9)
    assert probe.unsettled(final, -at_instant, before) == pytest.approx(np.exp(-5), rel=1e-9)
    assert probe.unsettled(before, final + 0.03 * (final - before), final) == pytest.approx(0.03)


def test_unsettled_share_without_a_step_fails():
    print("loop: no step, or a value that is not a number, fails")
    with pytest.raises(MeasurementError):
        probe.unsettled(0.05, 0.05, 0.05)
    with pytest.raises(MeasurementError):
        probe.unsettled(0.0, float("nan"), 0.1)


def test_smallest_passing_amplitude_of_a_monotonic_sweep():
    print("loop: 2 mV fails at 4 %, 4 mV passes at 1 %, so 2 % is crossed at 2^(5/3) mV in log amplitude")
    amplitudes = [1e-3, 2e-3, 4e-3, 8e-3]
    shares = [0.10, 0.04, 0.01, 0.001]
    found, bounded = probe.smallest_passing(amplitudes, shares)
    assert found == pytest.approx(2 ** (5 / 3) * 1e-3, rel=1e-9)
    assert not bounded
    shuffled = probe.smallest_passing(amplitudes[::-1], shares[::-1])
    assert shuffled == (found, False)


def test_smallest_passing_amplitude_when_every_one_passes_is_a_bound():
    print("loop: a sweep that settles everywhere returns its smallest amplitude as a bound")
    assert probe.smallest_passing([0.5e-3, 1e-3, 2e-3], [0.015, 0.01, 0.005]) == (0.5e-3, True)


def test_smallest_passing_amplitude_counts_from_the_largest_failure():
    print("loop: a pass at 1 mV below a failure at 2 mV does not count; 2 % is crossed above 2 mV")
    found, bounded = probe.smallest_passing([1e-3, 2e-3, 4e-3, 8e-3], [0.01, 0.04, 0.01, 0.001])
    assert found == pytest.approx(2 ** (5 / 3) * 1e-3, rel=1e-9)
    assert not bounded


def test_smallest_passing_amplitude_of_a_bad_sweep_fails():
    print("loop: a sweep whose largest amplitude fails, or one with a NaN, fails")
    with pytest.raises(MeasurementError):
        probe.smallest_passing([1e-3, 2e-3, 4e-3], [0.2, 0.1, 0.05])
    with pytest.raises(MeasurementError):
        probe.smallest_passing([1e-3, 2e-3, 4e-3], [0.05, float("nan"), 0.001])
    with pytest.raises(MeasurementError):
        probe.smallest_passing([1e-3], [0.001])


def synthetic_latch(offset, memory, span=2.5e-3, periods=20, gain=0.9):
    """A ramp up and down through a latch that decides 1 above offset, less memory after a previous 1."""
    driven = np.r_[np.linspace(-span, span, periods), np.linspace(span, -span, periods)]
    inputs = gain * driven
    decisions, previous = [], False
    for value in inputs:
        previous = value > offset - (memory if previous else -memory)
        decisions.append(previous)
    return inputs, driven, np.array(decisions)


def test_ramp_gives_a_known_offset_with_its_sign():
    print("offset: a latch deciding at +0.70 mV reads +0.70 mV, one at -0.45 mV reads -0.45 mV")
    step = 0.9 * 2 * 2.5e-3 / 19
    for offset in (0.7e-3, -0.45e-3):
        found = probe.latch_threshold(*synthetic_latch(offset, 0.0))
        assert found["offset"] == pytest.approx(offset, abs=step / 2)
        assert found["memory"] == pytest.approx(0.0, abs=step / 2)
        assert found["gain"] == pytest.approx(0.9)
        assert found["input_threshold"] == pytest.approx(offset / 0.9, abs=step / 2)


def test_ramp_separates_the_memory_of_the_last_decision():
    print("offset: a latch that favours its last decision by 0.8 mV reads +0.8 mV of memory, the opposite -0.8 mV")
    step = 0.9 * 2 * 2.5e-3 / 19
    for memory in (0.8e-3, -0.8e-3):
        found = probe.latch_threshold(*synthetic_latch(0.2e-3, memory))
        assert found["memory"] == pytest.approx(memory, abs=step)
        assert found["offset"] == pytest.approx(0.2e-3, abs=step)


def test_ramp_that_misses_the_threshold_fails():
    print("offset: a ramp that never reaches the threshold fails")
    with pytest.raises(MeasurementError):
        probe.latch_threshold(*synthetic_latch(5e-3, 0.0))
    with pytest.raises(MeasurementError):
        probe.decision_threshold([1e-3, float("nan")], [0, 1])


def test_duty_error_of_a_synthetic_clock():
    print("clock: a clock high for 104 ps and low for 96 ps has a duty error of 4 ps, either way round")
    time_axis = np.arange(0.0, 2e-9, 0.25e-12)
    rises = np.arange(0.1e-9, 1.9e-9, PERIOD)
    clock = clock_wave(time_axis, rises, rises + 104e-12)
    assert probe.clock_duty(time_axis, clock) == pytest.approx(4e-12, abs=0.05e-12)
    assert probe.clock_duty(time_axis, -clock) == pytest.approx(4e-12, abs=0.05e-12)


def test_worst_duty_error_over_the_slicers_in_either_order():
    print("clock: of clocks with 1 ps and 3 ps of duty error the worst is 3 ps, in either order")
    time_axis = np.arange(0.0, 2e-9, 0.25e-12)
    rises = np.arange(0.1e-9, 1.9e-9, PERIOD)
    narrow = clock_wave(time_axis, rises, rises + 101e-12)
    wide = clock_wave(time_axis, rises, rises + 103e-12)
    for clocks in ({"even": narrow, "odd": wide}, {"even": wide, "odd": narrow}):
        duty, skew = probe.clock_figures(time_axis, clocks)
        assert duty == pytest.approx(3e-12, abs=0.05e-12)
        assert skew == pytest.approx(2e-12, abs=0.05e-12)


def test_duty_error_of_a_garbled_clock_fails():
    print("clock: a record with one edge fails")
    time_axis = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        probe.clock_duty(time_axis, np.where(time_axis > 0.5e-9, 0.2, -0.2))


def test_skew_takes_the_worst_edge_in_either_order():
    print("clock: one clock late by 2 ps on its rising edges and early by 1 ps on its falling ones gives 2 ps")
    time_axis = np.arange(0.0, 2e-9, 0.25e-12)
    rises = np.arange(0.1e-9, 1.9e-9, PERIOD)
    reference = clock_wave(time_axis, rises, rises + 100e-12)
    shifted = clock_wave(time_axis, rises + 2e-12, rises + 99e-12)
    other = clock_wave(time_axis, rises + 0.5e-12, rises + 100.5e-12)
    clocks = {"even": reference, "odd": shifted, "error": other}
    assert probe.edge_skew(time_axis, clocks, PERIOD) == pytest.approx(2e-12, abs=0.05e-12)
    reordered = {"odd": shifted, "error": other, "even": reference}
    assert probe.edge_skew(time_axis, reordered, PERIOD) == pytest.approx(2e-12, abs=0.05e-12)
    assert probe.edge_skew(time_axis, {"even": reference, "odd": other}, PERIOD) == pytest.approx(
        0.5e-12, abs=0.05e-12)


def test_skew_of_a_clock_half_a_period_off_fails():
    print("clock: a clock that crosses half a period away is not the same edge and fails")
    time_axis = np.arange(0.0, 2e-9, 0.25e-12)
    rises = np.arange(0.1e-9, 1.9e-9, PERIOD)
    reference = clock_wave(time_axis, rises, rises + 100e-12)
    with pytest.raises(MeasurementError):
        probe.edge_skew(time_axis, {"even": reference, "odd": -reference}, PERIOD)


def test_settling_of_a_known_exponential():
    print("levels: a 10 mV step with a 50 ps time constant settles to 0.1 mV in 50 ps times ln 100")
    time_axis = np.arange(0.0, 2e-9, 0.1e-12)
    start, tau = 0.2e-9, 50e-12
    signal = np.where(time_axis < start, 0.0, 0.01 * (1 - np.exp(-(time_axis - start) / tau)))
    found = probe.settling_time(time_axis, signal, start, 1.9e-9, 1e-4)
    assert found == pytest.approx(tau * np.log(100), abs=0.2e-12)
    assert probe.settling_time(time_axis, -signal, start, 1.9e-9, 1e-4) == pytest.approx(found)


def test_settling_outside_the_record_fails():
    print("levels: a window outside the record, or a NaN in it, fails")
    time_axis = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        probe.settling_time(time_axis, np.zeros_like(time_axis), 0.5e-9, 2e-9, 1e-4)
    signal = np.zeros_like(time_axis)
    signal[10] = np.nan
    with pytest.raises(MeasurementError):
        probe.settling_time(time_axis, signal, 0.0, 0.9e-9, 1e-4)


def even_word(ordered):
    """q[15:0] from 16 decisions in time order (decision 4s+k is stream k's slot s, q[4k+s])."""
    word = np.zeros(16, dtype=int)
    for index, value in enumerate(ordered):
        slot, stream = divmod(index, 4)
        word[4 * stream + slot] = value
    return word


def test_word_latency_of_a_known_frame():
    print("code to q: a flip at decision 5 of a word that starts at q 3.0 ns after it reads 3.0 ns plus 5 decisions")
    flip = 10e-9
    starts = np.array([9e-9, 12.2e-9, 15.4e-9, 18.6e-9])
    words = [even_word(np.zeros(16)), even_word(np.zeros(16)),
             even_word(np.r_[np.zeros(5), np.ones(11)]), even_word(np.ones(16))]
    latency = probe.word_latency(starts, words, flip)
    assert latency == pytest.approx(15.4e-9 - (flip - 5 * PERIOD))


def test_word_latency_of_a_garbled_record_fails():
    print("code to q: a word out of time order, a change in the first word, or an old bit after it, fails")
    starts = np.array([9e-9, 12.2e-9, 15.4e-9])
    mixed = even_word(np.r_[np.ones(5), np.zeros(11)])
    with pytest.raises(MeasurementError):
        probe.word_latency(starts, [even_word(np.zeros(16)), mixed, even_word(np.ones(16))], 10e-9)
    with pytest.raises(MeasurementError):
        probe.word_latency(starts, [even_word(np.ones(16))] * 3, 10e-9)
    late = even_word(np.r_[np.ones(15), np.zeros(1)])
    with pytest.raises(MeasurementError):
        probe.word_latency(starts, [even_word(np.zeros(16)), even_word(np.ones(16)), late], 10e-9)


def test_code_bits_in_twos_complement():
    print("codes: -32 is 100000, -1 is 111111, 31 is 011111, 63 is 111111, and 64 or -33 do not fit six bits")
    assert probe.code_bits(-32, 6) == [0, 0, 0, 0, 0, 1]
    assert probe.code_bits(-1, 6) == [1] * 6
    assert probe.code_bits(31, 6) == [1, 1, 1, 1, 1, 0]
    assert probe.code_bits(63, 6) == [1] * 6
    for code in (64, -33):
        with pytest.raises(ValueError):
            probe.code_bits(code, 6)


def test_rig_gets_its_code_pins():
    print("codes: the rig's DAC inputs move from z to pins of their own, and a rig without them fails")
    text = probe.wired_codes(rig.slicer_rig(None, ("inp", "inn")))
    assert "xtrim_e te0 te1 te2 te3 te4 te5 ir_trim0" in text
    assert "xtap_o ho0 ho1 ho2 ho3 ho4 ir_tap1" in text
    assert "xdlev dl0 dl1 dl2 dl3 dl4 dl5 ir_dlev" in text
    with pytest.raises(spice.SimulationError):
        probe.wired_codes(text)


def test_level_figures_keep_the_summer_signs():
    print("levels: h1 of 3 mV a code, trim of 2 mV a code on a 0.5 mV offset, dLev of 2.2 mV a code come out so")
    offset, error_offset = 0.5e-3, -0.3e-3
    readings = {"tap": {}, "trim": {}, "dlev": {}}
    for code in range(32):
        for decision in (1, -1):
            readings["tap"][(code, decision)] = (offset - 3e-3 * code * decision,
                                                 error_offset - 2e-3 * code * decision)
    for code in range(-32, 32):
        readings["trim"][(code, 1)] = (offset + 2e-3 * code, error_offset + 1.2e-3 * code)
    for code in range(64):
        readings["dlev"][(code, 1)] = (offset, error_offset - 2.2e-3 * code)
    figures = probe.level_figures(readings)
    assert figures["tap_level"][5] == pytest.approx(15e-3)
    assert figures["error_tap_level"][5] == pytest.approx(10e-3)
    assert figures["trim_level"][32 + 7] == pytest.approx(offset + 14e-3)
    assert figures["trim_level"][0] == pytest.approx(offset - 64e-3)
    assert figures["error_trim_level"][32] == pytest.approx(error_offset)
    assert figures["dlev_level"][10] == pytest.approx(22e-3)
    assert figures["dlev_level"][0] == 0.0


def synthetic_loop(shares, drives, offset=0.2e-3, insertion=9e-12, h1=0.045, decided=None):
    """Records of a DFE loop run whose tap misses its final value by the given shares at the odd instant."""
    events = probe.loop_schedule(0.0, 1.0)[5]
    knots, odd_values, even_knots, even_values, master_knots, master_values = [], [], [], [], [], []
    level, held = h1, -0.2
    for index, (kind, overdrive, sign, rise, fall, end) in enumerate(events):
        target = -h1 * sign if decided is None or decided[index] == sign else level
        share = shares[index]
        knots += [rise, fall + PERIOD / 2 + insertion, end]
        odd_values += [level, target - share * (target - level), target]
        even_knots += [fall - 50e-12, fall + insertion, fall + 50e-12]
        even_values += [offset + sign * drives[index]] * 3
        new = 0.2 * (sign if decided is None else decided[index])
        master_knots += [rise, fall + 60e-12, end]
        master_values += [held, new, new]
        held, level = new, target
    time_axis = np.arange(0.0, events[-1][5] + 1e-9, 1e-12)
    return (time_axis, np.interp(time_axis, knots, odd_values), np.interp(time_axis, even_knots, even_values),
            np.interp(time_axis, master_knots, master_values), events, offset, insertion)


def loop_sweep():
    """Shares and drives of the schedule's events: three full-swing, then each overdrive on either side."""
    events = probe.loop_schedule(0.0, 1.0)[5]
    shares = [0.5, 0.003, 0.001]
    drives = [0.057, 0.057, 0.057]
    for kind, overdrive, sign, *_ in events[3:]:
        shares.append({16e-3: 0.005, 6e-3: 0.01, 3e-3: 0.015 if sign > 0 else 0.03, 1.5e-3: 0.04,
                       0.75e-3: 0.08}[overdrive])
        drives.append(overdrive)
    return shares, drives


def test_loop_takes_the_worse_side_and_the_full_swing_residual():
    print("loop: the side failing at 3 mV and passing at 6 mV sets the sensitivity; the full-swing miss is 0.3 %")
    shares, drives = loop_sweep()
    sensitivity, bounded, residual, h1 = probe.loop_figures(*synthetic_loop(shares, drives))
    expected = 3e-3 * 2 ** ((0.03 - 0.02) / (0.03 - 0.01))
    assert sensitivity == pytest.approx(expected, rel=1e-3)
    assert not bounded
    assert residual == pytest.approx(0.003, abs=1e-4)
    assert h1 == pytest.approx(0.045, rel=1e-3)


def test_loop_leaves_out_drives_under_the_floor_and_fails_missed_decisions():
    print("loop: a drive under the floor is left out, a missed decision fails its point, missed full swings fail")
    shares, drives = loop_sweep()
    drives[-1] = 0.05e-3
    shares[-1] = 0.9
    sensitivity, _, _, _ = probe.loop_figures(*synthetic_loop(shares, drives))
    assert sensitivity == pytest.approx(3e-3 * 2 ** 0.5, rel=1e-3)
    events = probe.loop_schedule(0.0, 1.0)[5]
    decided = [event[2] for event in events]
    decided[3] = -decided[3]
    shares, drives = loop_sweep()
    sensitivity, _, _, _ = probe.loop_figures(*synthetic_loop(shares, drives, decided=decided))
    assert 16e-3 < sensitivity < 57e-3
    decided = [event[2] for event in events]
    decided[1], decided[2] = -decided[1], -decided[2]
    with pytest.raises(MeasurementError):
        probe.loop_figures(*synthetic_loop(shares, drives, decided=decided))


def test_loop_skips_a_decision_that_finds_its_sign_already_held():
    print("loop: after a missed decision at -0.75 mV, the +0.75 mV event finds + held and is left out")
    events = probe.loop_schedule(0.0, 1.0)[5]
    shares = [0.5, 0.003, 0.001] + [0.01] * (len(events) - 3)
    drives = [0.057] * 3 + [event[1] for event in events[3:]]
    decided = [event[2] for event in events]
    decided[-2] = -decided[-2]
    sensitivity, bounded, _, _ = probe.loop_figures(*synthetic_loop(shares, drives, decided=decided))
    assert sensitivity == pytest.approx(1.5e-3)
    assert bounded
