# Sampling phase and clock insertion delay on signals with known answers

import re
from pathlib import Path

import numpy as np
import pytest

from benches import lane, rig, sampling
from model import measure
from model.measure import MeasurementError
from model.prbs import prbs

UI = lane.UNIT_INTERVAL


def synthetic_vernier(instant, summer_delay=12e-12, offsets=sampling.INSERTION_OFFSETS, shift=0.0):
    """Summer steps of a vernier and a latch that decides at edge + instant, as the deck would record them."""
    edges = 10e-9 + shift + 2 * sampling.CLOCK_PERIOD * np.arange(len(offsets))
    time_axis = np.arange(9e-9, edges[-1] + 1e-9, 0.5e-12)
    summer = np.full_like(time_axis, -0.02)
    master = np.full_like(time_axis, -0.2)
    level = -1.0
    for edge, offset in zip(edges, offsets):
        crossing = edge - shift + offset + summer_delay
        after = time_axis >= crossing
        summer[after] = -level * 0.02 * np.minimum(1.0, (time_axis[after] - crossing) / 5e-12 + 0.01)
        decided = (time_axis >= edge + instant)
        new_value = -level if crossing < edge + instant else level
        master[decided] = new_value * 0.2
        level = -level
    return time_axis, summer, master, edges


def test_vernier_finds_the_instant():
    print("vernier: a latch deciding 25 ps after the edge reads 25 ps within the 4 ps step")
    time_axis, summer, master, edges = synthetic_vernier(25e-12)
    found = sampling.vernier(time_axis, summer, master, edges, sampling.INSERTION_OFFSETS)
    assert found == pytest.approx(25e-12, abs=3e-12)
    time_axis, summer, master, edges = synthetic_vernier(-10e-12)
    assert sampling.vernier(time_axis, summer, master, edges, sampling.INSERTION_OFFSETS) == pytest.approx(-10e-12, abs=3e-12)


def test_bench_clock_delay_moves_the_instant_by_as_much():
    print("vernier: 10 ps more in the bench clock moves the latch's instant 10 ps against the data")
    time_axis, summer, master, edges = synthetic_vernier(25e-12)
    before = sampling.vernier(time_axis, summer, master, edges, sampling.INSERTION_OFFSETS)
    time_axis, summer, master, edges = synthetic_vernier(25e-12, shift=10e-12)
    after = sampling.vernier(time_axis, summer, master, edges, sampling.INSERTION_OFFSETS)
    assert (after + edges[0]) - (before + edges[0] - 10e-12) == pytest.approx(10e-12, abs=3e-12)


def test_vernier_that_never_turns_fails():
    print("vernier: a latch outside the swept span, or one that turns twice, fails")
    time_axis, summer, master, edges = synthetic_vernier(200e-12)
    with pytest.raises(MeasurementError):
        sampling.vernier(time_axis, summer, master, edges, sampling.INSERTION_OFFSETS)
    time_axis, summer, master, edges = synthetic_vernier(25e-12)
    master[time_axis > edges[-3]] *= -1
    with pytest.raises(MeasurementError):
        sampling.vernier(time_axis, summer, master, edges, sampling.INSERTION_OFFSETS)


def test_best_phase_of_a_known_pulse():
    print("phase: a triangular pulse peaking at 130 ps with a 30 % post-cursor is sampled at its peak")
    time_axis = np.arange(-1e-9, 4e-9, 1e-12)
    response = np.interp(time_axis, [-1e-9, 30e-12, 130e-12, 230e-12, 330e-12, 4e-9], [0, 0, 0.1, 0.03, 0, 0])
    phase, eye, main, h1 = sampling.best_phase(time_axis, response)
    assert phase == pytest.approx(130e-12, abs=2e-12)
    assert main == pytest.approx(0.1, rel=0.02)
    assert h1 == pytest.approx(0.03, rel=0.05)
    assert eye == pytest.approx(0.1, rel=0.02)
    later = np.interp(time_axis - 50e-12, time_axis, response)
    assert sampling.best_phase(time_axis, later)[0] == pytest.approx(180e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        sampling.best_phase(time_axis[:200], response[:200])


def test_bench_clock_falls_where_asked():
    print("clock: the bench clock's p side crosses its middle falling at the time asked, modulo 200 ps")
    for falling in (0.0, 37e-12, 4078e-12):
        card = rig.clock(type("Corner", (), {"vdd": 2.5})(), falling).splitlines()[0]
        v1, v2, delay, rise, fall, width, period = (float(word) for word in card.split("pulse(")[1].rstrip(")").split())
        assert v1 > v2
        middle = delay + rise / 2
        assert (middle - falling) % period == pytest.approx(0.0, abs=1e-16) or \
            (middle - falling) % period == pytest.approx(period, abs=1e-16)
        assert period == pytest.approx(200e-12) and width + rise == pytest.approx(100e-12)


def test_internal_nodes_of_a_subcircuit(tmp_path):
    print("dynamic state: inner nodes of a subcircuit, ports and ground left out; a missing cell fails")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(""".subckt other a b
r1 a b 1k
.ends
.subckt latchy d ck q
+ vdd gnd
xm1 s d ck gnd sg13_lv_nmos w=1u l=0.13u
xm2 q s vdd vdd sg13_lv_pmos w=1u l=0.13u
c1 s gnd 1f $ estimated route
.ends
""")
    assert rig.internal_nodes(netlist, "latchy") == ["s"]
    with pytest.raises(rig.spice.SimulationError):
        rig.internal_nodes(netlist, "nothere")


# Bits compared by the lane

PATTERN = prbs(7, 127, seed=lane.PRBS_SEED)
SENT = prbs(7, 324, seed=lane.PRBS_SEED)
POSITIONS = (0, 2, 4, 6, 1, 3, 5, 7)


def ideal_lane(phase, latency, first_bit, count, error_late=0):
    """Words of a lane that decides every bit right, and the times at which they are read.

    Word w holds bits first_bit + 32*w onwards: stream k's slot s the bit 8*s + POSITIONS[k], and error stream
    8 + k the error decision at even stream k's instant. The newest bit of a word is sampled latency before the
    word is read. Before bit 0 the driver holds bit 0's level, so the lane decides that.
    """
    words = np.zeros((count, 48), dtype=np.uint8)
    times = np.zeros(count)
    for w in range(count):
        start = first_bit + 32 * w
        times[w] = phase + (start + 31) * UI + latency
        for k, position in enumerate(POSITIONS):
            for s in range(4):
                n = start + 8 * s + position
                words[w, 4 * k + s] = SENT[max(n, 0)]
                if k < 4:
                    late = max(n - 8 * error_late, 0)
                    words[w, 32 + 4 * k + s] = SENT[late] & SENT[max(late - 1, 0)]
    return words, times


def test_slots_are_placed_by_the_latency():
    print("compare: an ideal lane read 1.8 ns after its newest bit gives every slot's bit and a 1.8 to 4.9 ns "
          "latency")
    words, times = ideal_lane(4.1e-9, 1.8e-9, -12, 6)
    result = measure.compare_sent(words, times, PATTERN, 4.1e-9, UI, len(SENT))
    assert result["errors"] == 0 and result["ordered"] and result["group_step"] == 1
    assert result["index"][0, :32:4].tolist() == [-12 + p for p in POSITIONS]
    assert result["index"][2, 32:48].tolist() == result["index"][2, 0:16].tolist()
    assert result["latency"][:, :32].min() == pytest.approx(1.8e-9, abs=1e-15)
    assert result["latency"][:, :32].max() == pytest.approx(1.8e-9 + 31 * UI, abs=1e-15)
    assert (result["first_bit"], result["last_bit"], result["bits"]) == (0, 179, 180)


def test_a_longer_channel_brings_no_unsent_slot_into_the_count():
    print("compare: with 5 ns more channel delay the words read after 8 ns hold 30 unsent slots; the fixed "
          "settling time counts them, the sent-bit rule does not")
    phase = 9.1e-9
    words, times = ideal_lane(phase, 1.8e-9, -62, 7)
    late = times >= 8e-9
    assert late.sum() == 6
    fixed = measure.align_lane(words[late], PATTERN)
    assert fixed["errors"] > 0 or not fixed["ordered"]
    result = measure.compare_sent(words[late], times[late], PATTERN, phase, UI, len(SENT))
    assert result["errors"] == 0 and result["ordered"]
    assert result["first_bit"] == 0
    assert result["bits"] == 32 * 6 - 30
    assert not result["counted"][0, :32][result["index"][0, :32] < 0].any()


def test_settling_time_and_bits_sent_bound_the_count():
    print("compare: slots sampled before the settling time or after the last bit sent are not counted")
    words, times = ideal_lane(4.1e-9, 1.8e-9, 20, 5)
    result = measure.compare_sent(words, times, PATTERN, 4.1e-9, UI, len(SENT), first_instant=4.1e-9 + 40 * UI)
    assert result["first_bit"] == 40 and result["bits"] == 160 - 20
    result = measure.compare_sent(words, times, PATTERN, 4.1e-9, UI, 150)
    assert result["last_bit"] == 149 and result["bits"] == 130


def test_only_counted_slots_carry_errors():
    print("compare: a flipped sent bit is one error, a flipped unsent bit none, a flipped error bit none")
    words, times = ideal_lane(4.1e-9, 1.8e-9, -12, 6)
    words[3, 9] ^= 1
    words[0, 0] ^= 1
    words[4, 40] ^= 1
    result = measure.compare_sent(words, times, PATTERN, 4.1e-9, UI, len(SENT))
    assert result["errors"] == 1 and result["stream_errors"][2] == 1


def test_compare_fails_on_garbled_input():
    print("compare: words of the wrong width, times out of order or NaN, too few words, a jumping word clock fail")
    words, times = ideal_lane(4.1e-9, 1.8e-9, -12, 6)
    with pytest.raises(MeasurementError):
        measure.compare_sent(words[:, :47], times, PATTERN, 4.1e-9, UI, len(SENT))
    with pytest.raises(MeasurementError):
        measure.compare_sent(words, times[::-1], PATTERN, 4.1e-9, UI, len(SENT))
    with pytest.raises(MeasurementError):
        measure.compare_sent(words, np.where(np.arange(6) == 2, np.nan, times), PATTERN, 4.1e-9, UI, len(SENT))
    with pytest.raises(MeasurementError):
        measure.compare_sent(words[:3], times[:3], PATTERN, 4.1e-9, UI, len(SENT))
    with pytest.raises(MeasurementError):
        measure.compare_sent(words, times[:-1], PATTERN, 4.1e-9, UI, len(SENT))
    jumped = times.copy()
    jumped[1] += 3 * UI
    with pytest.raises(MeasurementError):
        measure.compare_sent(words, jumped, PATTERN, 4.1e-9, UI, len(SENT))
    with pytest.raises(MeasurementError):
        measure.compare_sent(words, times, PATTERN, 4.1e-9, UI, len(SENT), first_instant=1e-6)


# Error path on the tt record

CASES = Path(__file__).parent / "cases"


def read_case(name):
    """Comment lines and data lines of a committed case."""
    lines = (CASES / name).read_text().splitlines()
    return [line[2:] for line in lines if line.startswith("#")], [line for line in lines if not line.startswith("#")]


def recorded_lane():
    comments, lines = read_case("lane_words_tt.txt")
    timing = next(line for line in comments if "sampling phase" in line)
    phase = float(re.search(r"sampling phase ([0-9.]+) ps", timing).group(1)) * 1e-12
    first = float(re.search(r"first word read at ([0-9.]+) ns", timing).group(1)) * 1e-9
    period = float(re.search(r"one word each ([0-9.]+) ns", timing).group(1)) * 1e-9
    values = [int(line, 16) for line in lines]
    words = np.array([[(value >> q) & 1 for q in range(48)] for value in values], dtype=np.uint8)
    _, lines = read_case("lane_summers_tt.txt")
    summers = {int(bit): (float(even) * 1e-3, float(error) * 1e-3)
               for bit, even, error in (line.split() for line in lines)}
    return words, first + period * np.arange(len(values)), phase, summers


def error_path(words, times, phase, summers):
    result = measure.compare_sent(words, times, PATTERN, phase, UI, len(SENT), first_instant=lane.SETTLE,
                                  align_words=lane.ALIGN_WORDS)
    counted = result["counted"][:, 32:]
    bits = result["index"][:, 32:][counted]
    even = np.array([summers[bit][0] for bit in bits])
    error = np.array([summers[bit][1] for bit in bits])
    dlev, gain = measure.dlev_threshold(even, error, lane.DLEV_BAND)
    return result, dlev, measure.error_path_mismatches(words[:, 32:][counted], even - dlev, lane.ERROR_GUARD)


def test_words_of_the_tt_record_read_right():
    print("record: the tt words give bits 0 to 179 with no error, streams in order, odd group one bit later")
    words, times, phase, _ = recorded_lane()
    result = measure.compare_sent(words, times, PATTERN, phase, UI, len(SENT), first_instant=lane.SETTLE,
                                  align_words=lane.ALIGN_WORDS)
    assert (result["bits"], result["errors"], result["first_bit"]) == (180, 0, 0)
    assert result["ordered"] and result["group_step"] == 1


def test_error_path_of_the_tt_record():
    print("record: at tt every clear error decision agrees with the even summer less dLev")
    result, dlev, (mismatches, clear) = error_path(*recorded_lane())
    print(f"record: dLev {dlev * 1e3:.1f} mV, {mismatches} of {clear} clear bits disagree")
    assert 0.09 < dlev < 0.13
    assert clear > 60
    assert mismatches == 0


def test_a_late_or_swapped_error_stream_is_caught():
    print("record: error streams one slot late, or two of them swapped, disagree on many clear bits")
    words, times, phase, summers = recorded_lane()
    late = words.copy()
    for stream in range(8, 12):
        decisions = words[:, 4 * stream:4 * stream + 4].reshape(-1)
        late[:, 4 * stream:4 * stream + 4] = np.concatenate([decisions[:1], decisions[:-1]]).reshape(-1, 4)
    _, _, (mismatches, clear) = error_path(late, times, phase, summers)
    print(f"record: one slot late, {mismatches} of {clear} clear bits disagree")
    assert mismatches > clear // 5
    swapped = words.copy()
    swapped[:, 32:36], swapped[:, 36:40] = words[:, 36:40], words[:, 32:36]
    _, _, (mismatches, clear) = error_path(swapped, times, phase, summers)
    print(f"record: streams 8 and 9 swapped, {mismatches} of {clear} clear bits disagree")
    assert mismatches > 3


# Words and records

def test_words_are_written_q0_first(tmp_path):
    print("words: q0 is the least significant bit of 12 hex digits, below the comment lines")
    word = np.zeros(48, dtype=np.uint8)
    word[[0, 5, 47]] = 1
    assert lane.word_value(word) == (1 << 47) | (1 << 5) | 1
    figures = {"words": [lane.word_value(word), 0xABC], "phase_ps": 4100.0, "first_read_ns": 7.77,
               "word_period_ns": 3.2, "first_bit": 0, "last_bit": 179, "skipped_slots": 12}
    lane.write_words(tmp_path / "words.txt", figures, ["a test"])
    lines = (tmp_path / "words.txt").read_text().splitlines()
    assert [line for line in lines if not line.startswith("#")] == ["800000000021", "000000000abc"]
    assert "# a test" in lines


def test_corner_of_a_record(tmp_path):
    print("record: the corner comes from the run's model header; a header without supplies fails")
    (tmp_path / "header.spice").write_text("* ss\n.lib x.lib mos_ss\n.temp 105\n.param vdd=2.375\n"
                                           ".param vddl=1.14\n")
    corner = lane.recorded_corner(tmp_path)
    assert (corner.name, corner.vdd, corner.vddl, corner.temp) == ("ss", 2.375, 1.14, 105.0)
    (tmp_path / "header.spice").write_text("* ss\n.temp 105\n.param vdd=2.375\n")
    with pytest.raises(MeasurementError):
        lane.recorded_corner(tmp_path)
