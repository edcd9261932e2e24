# Lane measurements on signals with known answers

import numpy as np
import pytest

from model import measure
from model.measure import MeasurementError
from model.prbs import prbs

PATTERN = prbs(7, 127, seed=1)


def lane_words(count, base=5, positions=None, flip=()):
    """Words as the deserialiser gives them: even streams at 0, 2, 4, 6 of each group of eight, odd at 1, 3, 5, 7."""
    positions = positions or [0, 2, 4, 6, 1, 3, 5, 7]
    words = np.zeros((count, 48), dtype=np.uint8)
    for k, position in enumerate(positions):
        for w in range(count):
            for s in range(4):
                words[w, 4 * k + s] = PATTERN[(base + position + 8 * (4 * w + s)) % 127]
    for w, q in flip:
        words[w, q] ^= 1
    return words


def test_clean_lane_aligns_with_no_error():
    print("alignment: clean words give zero errors, in time order, with the odd group one bit after the even")
    result = measure.align_lane(lane_words(6), PATTERN)
    assert result["errors"] == 0
    assert result["bits"] == 6 * 32
    assert result["ordered"]
    assert result["group_step"] == 1


def test_divider_start_states_keep_the_order():
    print("alignment: groups moved apart by the dividers' start state stay in order")
    for odd_start in (-1, 3, 5, -3):
        positions = [0, 2, 4, 6] + [odd_start + 2 * k for k in range(4)]
        result = measure.align_lane(lane_words(6, positions=positions), PATTERN)
        assert result["errors"] == 0 and result["ordered"], odd_start
        assert result["group_step"] == odd_start


def test_each_flipped_bit_counts_once():
    print("alignment: two flipped data bits are two errors; a flipped error bit is none")
    result = measure.align_lane(lane_words(6, flip=[(2, 5), (4, 30), (3, 40)]), PATTERN)
    assert result["errors"] == 2
    assert result["stream_errors"][1] == 1 and result["stream_errors"][7] == 1


def test_swapped_streams_are_out_of_order():
    print("alignment: swapped streams are caught although no bit is wrong")
    for positions in ([0, 1, 4, 6, 2, 3, 5, 7], [0, 4, 2, 6, 1, 3, 5, 7], [0, 2, 4, 6, 1, 5, 3, 7],
                      [6, 4, 2, 0, 7, 5, 3, 1], [0, 2, 4, 6, 4, 6, 8, 10]):
        result = measure.align_lane(lane_words(6, positions=positions), PATTERN)
        assert result["errors"] == 0
        assert not result["ordered"], positions


def test_wrong_words_fail():
    print("alignment: words of the wrong width fail")
    with pytest.raises(MeasurementError):
        measure.align_lane(np.zeros((4, 47), dtype=np.uint8), PATTERN)
    with pytest.raises(MeasurementError):
        measure.align_stream([], PATTERN, 8)
    with pytest.raises(MeasurementError):
        measure.align_stream([1, 0, 1], PATTERN[:126], 8)


def test_words_read_on_the_falling_word_clock_edge():
    print("words: outputs read mid-word at each falling edge of the word clock")
    time = np.linspace(0, 12.8e-9, 12801)
    clock = (np.sin(2 * np.pi * 312.5e6 * time) > 0).astype(float) * 1.2
    word_index = np.floor(time * 312.5e6)
    outputs = np.array([((word_index + q) % 3 == 0) * 1.2 for q in range(48)])
    result = measure.words(time, outputs, clock, 0.6)
    assert result.shape == (4, 48)
    assert list(result[:, 0]) == [1, 0, 0, 1]
    assert list(result[:, 1]) == [0, 0, 1, 0]
    with pytest.raises(MeasurementError):
        measure.words(time, outputs[:47], clock, 0.6)
    garbled = outputs.copy()
    garbled[3, 100] = np.nan
    with pytest.raises(MeasurementError):
        measure.words(time, garbled, clock, 0.6)


def test_eye_height_known_answer():
    print("eye height: ones at 50 mV less 8 mV ripple, zeros at -50 mV plus 5 mV give 87 mV")
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    values = np.where(bits > 0, 0.050, -0.050)
    values[2] -= 0.008
    values[5] += 0.005
    assert measure.eye_height(values, bits) == pytest.approx(0.087)
    assert measure.eye_height(-values, 1 - bits) == pytest.approx(0.087)
    swapped = measure.eye_height(values, 1 - bits)
    assert swapped < 0
    with pytest.raises(MeasurementError):
        measure.eye_height(values, bits[:-1])
    with pytest.raises(MeasurementError):
        measure.eye_height(values, np.ones(8))


def trapezoid_eye(unit, level=0.0, count=40):
    """Eye that crosses zero 0.2 UI from each bit boundary and flattens at +-1, moved up by level."""
    time = np.linspace(0, count * unit, count * 1000 + 1)
    bits = prbs(7, count, seed=3)
    phase = (time / unit) % 1.0
    shape = np.clip((np.minimum(phase, 1 - phase) - 0.2) / 0.3, -1, 1)
    index = np.minimum((time / unit).astype(int), count - 1)
    signal = np.where(bits[index] > 0, 1.0, -1.0) * np.maximum(shape, 0) - 0.01 * (shape < 0) + level
    instants = (np.arange(2, count - 2) + 0.5) * unit
    return time, signal, instants, bits[2:count - 2]


def test_eye_width_of_a_trapezoid_eye():
    print("eye width: an eye open for 0.6 UI at zero reads 0.6 UI from any instant inside it, and 0 from outside")
    unit = 100e-12
    time, signal, instants, bits = trapezoid_eye(unit)
    width = measure.eye_width(time, signal, instants, bits, unit, 0.0)
    assert width == pytest.approx(0.6, abs=0.005)
    assert measure.eye_width(time, signal, instants + 0.2 * unit, bits, unit, 0.0) == pytest.approx(width, abs=1e-3)
    assert measure.eye_width(time, signal, instants + 0.35 * unit, bits, unit, 0.0) == 0.0


def test_eye_width_is_taken_at_the_threshold():
    print("eye width: at 0.5 of the swing the trapezoid is 0.3 UI wide, at -0.5 as wide, at the middle 0.6 UI")
    unit = 100e-12
    time, signal, instants, bits = trapezoid_eye(unit)
    # the ones' edge binds above the middle and the zeros' edge below it
    assert measure.eye_width(time, signal, instants, bits, unit, 0.5) == pytest.approx(0.3, abs=0.005)
    assert measure.eye_width(time, signal, instants, bits, unit, -0.5) == pytest.approx(0.3, abs=0.005)
    assert measure.eye_width(time, -signal, instants, 1 - bits, unit, 0.5) == pytest.approx(0.3, abs=0.005)


def test_eye_width_of_an_eye_moved_off_the_threshold():
    print("eye width: an eye moved up by 0.5 is 0.3 UI wide at zero, though it is 0.6 UI wide at its middle")
    unit = 100e-12
    time, signal, instants, bits = trapezoid_eye(unit, level=0.5)
    assert measure.eye_width(time, signal, instants, bits, unit, 0.0) == pytest.approx(0.3, abs=0.005)
    assert measure.eye_width(time, signal, instants, bits, unit, 0.5) == pytest.approx(0.6, abs=0.005)


def test_eye_width_of_a_closed_eye_is_zero():
    print("eye width: an eye that is open only above the latch threshold has no width at the threshold")
    unit = 100e-12
    time, signal, instants, bits = trapezoid_eye(unit, level=1.2)
    assert measure.eye_height(measure.sample(time, signal, instants), bits) > 0
    assert measure.eye_width(time, signal, instants, bits, unit, 0.0) == 0.0
    assert measure.eye_width(time, signal, instants, bits, unit, 1.2) == pytest.approx(0.6, abs=0.005)


def test_eye_span_finds_the_centre_either_side():
    print("eye span: instants 0.2 UI late or early see the same 0.6 UI eye centred 0.2 UI the other way")
    unit = 100e-12
    time, signal, instants, bits = trapezoid_eye(unit)
    early, late = measure.eye_span(time, signal, instants + 0.2 * unit, bits, unit, 0.0)
    assert (early + late) / 2 == pytest.approx(-0.2 * unit, abs=0.005 * unit)
    assert late - early == pytest.approx(0.6 * unit, abs=0.005 * unit)
    early, late = measure.eye_span(time, signal, instants - 0.25 * unit, bits, unit, 0.0)
    assert (early + late) / 2 == pytest.approx(0.25 * unit, abs=0.005 * unit)
    assert measure.eye_span(time, signal, instants + 0.35 * unit, bits, unit, 0.0) is None


def test_an_eye_that_never_closes_fails():
    print("eye span: instants 4 UI apart on levels held 4 UI stay open past one UI, which fails")
    unit = 100e-12
    time = np.linspace(0, 40 * unit, 40001)
    bits = prbs(7, 10, seed=3)
    held = bits[np.clip(np.floor((time / unit + 1.5) / 4).astype(int), 0, 9)]
    signal = np.where(held > 0, 1.0, -1.0)
    instants = (4 * np.arange(1, 9) + 0.5) * unit
    with pytest.raises(MeasurementError):
        measure.eye_span(time, signal, instants, bits[1:9], unit, 0.0)


def test_eye_width_fails_on_garbled_input():
    print("eye width: a missing threshold, a NaN threshold, unequal lengths or one symbol alone fail")
    unit = 100e-12
    time, signal, instants, bits = trapezoid_eye(unit)
    with pytest.raises(TypeError):
        measure.eye_width(time, signal, instants, bits, unit)
    with pytest.raises(MeasurementError):
        measure.eye_width(time, signal, instants, bits, unit, float("nan"))
    with pytest.raises(MeasurementError):
        measure.eye_width(time, signal, instants, bits[:-1], unit, 0.0)
    with pytest.raises(MeasurementError):
        measure.eye_width(time, signal, instants, np.ones_like(bits), unit, 0.0)
    with pytest.raises(MeasurementError):
        measure.eye_width(time, signal, instants - 2.4 * unit, bits, unit, 0.0)


def test_worst_picks_the_smaller_in_both_orders():
    print("worst: the smaller figure wins whichever comes first")
    assert measure.worst({"even": 0.040, "odd": 0.030}) == ("odd", 0.030)
    assert measure.worst({"odd": 0.030, "even": 0.040}) == ("odd", 0.030)
    assert measure.worst({"even": 0.020, "odd": 0.030}) == ("even", 0.020)
    with pytest.raises(MeasurementError):
        measure.worst({})


def test_energy_known_answer():
    print("energy: 100 mA at 2.5 V and 5 mA at 1.2 V at 10 Gb/s give 25.6 pJ/bit")
    time = np.linspace(0, 10e-9, 1001)
    vcc = np.full_like(time, -0.100)
    vddl = np.full_like(time, -0.005)
    figure = measure.energy_per_bit(time, [(2.5, vcc), (1.2, vddl)], 1e-9, 9e-9, 10e9)
    assert figure == pytest.approx(25.6, rel=1e-6)
    assert measure.energy_per_bit(time, [(2.5, vcc)], 1e-9, 9e-9, 10e9) == pytest.approx(25.0)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit(time, [(2.5, -vcc)], 1e-9, 9e-9, 10e9)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit(time, [(2.5, vcc[:-1])], 1e-9, 9e-9, 10e9)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit(time, [(2.5, vcc)], 1e-9, 11e-9, 10e9)


def test_error_path_against_threshold():
    print("error path: decisions checked against sign(even - dLev) outside a 10 mV guard")
    margins = np.array([0.030, -0.020, 0.005, -0.040, 0.015])
    right = np.array([1, 0, 0, 0, 1])
    assert measure.error_path_mismatches(right, margins, 0.010) == (0, 4)
    swapped = np.array([1, 1, 1, 1, 1])
    assert measure.error_path_mismatches(swapped, margins, 0.010) == (2, 4)
    with pytest.raises(MeasurementError):
        measure.error_path_mismatches(right[:-1], margins, 0.010)


def test_error_path_fails_on_a_garbled_margin():
    print("error path: a NaN margin fails")
    with pytest.raises(MeasurementError):
        measure.error_path_mismatches(np.array([1, 0]), np.array([0.03, np.nan]), 0.010)


def test_dlev_threshold_known_answer():
    print("dLev: an error summer at 5/8 gain and 110 mV threshold, compressed far from zero, reads 110 mV")
    even = np.linspace(-0.25, 0.25, 101)
    error = 0.625 * (even - 0.110)
    error = np.where(error < -0.1, -0.1 + 0.3 * (error + 0.1), error)
    dlev, gain = measure.dlev_threshold(even, error, 0.050)
    assert dlev == pytest.approx(0.110, abs=1e-4)
    assert gain == pytest.approx(0.625, rel=1e-3)
    low, _ = measure.dlev_threshold(even, 0.625 * (even + 0.040), 0.050)
    assert low == pytest.approx(-0.040, abs=1e-4)


def test_dlev_threshold_fails_on_garbled_input():
    print("dLev: unequal lengths, no sample near zero, an inverted error summer or NaN fail")
    even = np.linspace(-0.25, 0.25, 101)
    with pytest.raises(MeasurementError):
        measure.dlev_threshold(even, even[:-1], 0.050)
    with pytest.raises(MeasurementError):
        measure.dlev_threshold(even, np.where(even > 0, 0.2, -0.2), 0.050)
    with pytest.raises(MeasurementError):
        measure.dlev_threshold(even, -0.625 * (even - 0.11), 0.050)
    garbled = even.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasurementError):
        measure.dlev_threshold(garbled, 0.625 * even, 0.050)


def test_cursor_fit_known_answer():
    print("cursors: 130 mV main, 20 mV h1 and -8 mV pre-cursor on PRBS7 come back exactly, h1 apart from main")
    bits = prbs(7, 200, seed=5)
    index = np.arange(10, 190)
    history = measure.symbol_history(bits, index, 2, 6)
    truth = np.array([0.0, -0.008, 0.130, 0.020, 0.006, 0.0, 0.0, 0.0, 0.003])
    values = 0.004 + history @ truth
    cursors, level = measure.cursor_fit(values, history)
    assert cursors == pytest.approx(truth, abs=1e-9)
    assert level == pytest.approx(0.004, abs=1e-9)
    assert cursors[3] == pytest.approx(0.020, abs=1e-9) and cursors[2] == pytest.approx(0.130, abs=1e-9)
    flipped, _ = measure.cursor_fit(0.004 + history @ (truth * [1, 1, 1, -1, 1, 1, 1, 1, 1]), history)
    assert flipped[3] == pytest.approx(-0.020, abs=1e-9)


def test_symbol_history_holds_the_driver_level_outside_the_pattern():
    print("cursors: before the first bit the history repeats the first bit's symbol, as the driver holds it")
    bits = np.array([1, 0, 0, 1, 1])
    history = measure.symbol_history(bits, np.array([0, 3]), 1, 2)
    assert history.tolist() == [[-1, 1, 1, 1], [1, 1, -1, -1]]


def test_cursor_fit_fails_on_garbled_input():
    print("cursors: too few values, a constant pattern or NaN fail")
    bits = prbs(7, 200, seed=5)
    history = measure.symbol_history(bits, np.arange(10, 190), 2, 6)
    values = history @ np.linspace(0.1, 0.0, 9)
    with pytest.raises(MeasurementError):
        measure.cursor_fit(values[:10], history[:10])
    with pytest.raises(MeasurementError):
        measure.cursor_fit(values, np.ones_like(history))
    with pytest.raises(MeasurementError):
        measure.cursor_fit(values[:-1], history)
    garbled = values.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasurementError):
        measure.cursor_fit(garbled, history)
    with pytest.raises(MeasurementError):
        measure.symbol_history([], np.arange(3), 1, 1)


# High-pass corner

def first_order(frequency, corner):
    return frequency / np.sqrt(frequency ** 2 + corner ** 2)


def test_high_pass_corner_of_a_first_order_response():
    frequency = np.logspace(3, 8, 101)
    assert measure.high_pass_corner(frequency, first_order(frequency, 1e5), 1e7) == pytest.approx(1e5, rel=0.01)
    assert measure.high_pass_corner(frequency, first_order(frequency, 2e5), 1e7) == pytest.approx(2e5, rel=0.01)


def test_high_pass_corner_is_taken_below_the_reference():
    frequency = np.logspace(3, 8, 101)
    magnitude = first_order(frequency, 1e5) * np.where(frequency > 3e7, 0.1, 1.0)
    assert measure.high_pass_corner(frequency, magnitude, 1e7) == pytest.approx(1e5, rel=0.01)


@pytest.mark.parametrize("frequency, magnitude, reference", [
    (np.logspace(3, 8, 11), np.ones(11), 1e7),
    (np.logspace(3, 8, 11), first_order(np.logspace(3, 8, 11), 1e5), 1e9),
    (np.logspace(8, 3, 11), first_order(np.logspace(8, 3, 11), 1e5), 1e7),
    (np.logspace(3, 8, 11), np.full(11, np.nan), 1e7),
    (np.logspace(3, 8, 11), np.ones(10), 1e7)])
def test_high_pass_corner_fails_on_a_sweep_without_one(frequency, magnitude, reference):
    with pytest.raises(measure.MeasurementError):
        measure.high_pass_corner(frequency, magnitude, reference)
