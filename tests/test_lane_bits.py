# Bits sent by the lane bench, its CPU log and its runs without a wall-clock limit

import inspect
import math
import subprocess

import numpy as np
import pytest

from benches import cpu, lane, limits, logic, rig
from model import measure, spice
from model.prbs import prbs

UI = lane.UNIT_INTERVAL
PATTERN = prbs(7, 127, seed=lane.PRBS_SEED)
POSITIONS = (0, 2, 4, 6, 1, 3, 5, 7)


# Bits needed in every word frame

def test_replayed_bits_of_known_word_counts():
    print("bits: 4 clean words replay 121 bits, 4 with an unsent slot in the first 57, 5 drop the first and give 121")
    assert lane.replayed_bits(4, 0) == 121
    assert lane.replayed_bits(4, 5) == 57
    assert lane.replayed_bits(5, 5) == 121
    assert lane.replayed_bits(6, 14) == 121
    assert lane.replayed_bits(3, 0) == 57
    assert lane.replayed_bits(2, 1) == 0


def test_last_needed_bit_is_set_by_the_worst_frame():
    print("bits: a first word with 21 slots before bit 0 needs a sixth word, whose newest bit is 170")
    assert 5 * 32 - 21 < math.ceil(lane.COMPARED_FLOOR * lane.FLOOR_MARGIN) <= 5 * 32 - 20
    assert lane.last_needed_bit() == 6 * 32 - 21 - 1


def test_bits_sent_follow_the_phase_and_settling():
    print("bits: at 4.105 ns the lane sends 244 bits; at 0.5 ns SETTLE drops 35 bits first and it sends 242")
    assert lane.lane_bits(4.105e-9) == 244
    assert lane.lane_bits(0.5e-9) == 242
    assert lane.lane_bits(4.105e-9 + 10 * UI) == 254
    with pytest.raises(ValueError):
        lane.lane_bits(float("nan"))


def ideal_record(phase, early, latency, stop):
    """Words of a lane that decides every bit right in the frame whose first word holds early bits before bit 0.

    The newest bit of each word is read latency after its sampling instant; only words read from SETTLE to stop
    are kept, as the bench reads them from its record.
    """
    sent = prbs(7, int(round(stop / UI)), seed=lane.PRBS_SEED)
    words, times = [], []
    start = -early - 32 * 4
    while True:
        read = phase + (start + 31) * UI + latency
        if read > stop:
            break
        word = np.zeros(48, dtype=np.uint8)
        for k, position in enumerate(POSITIONS):
            for slot in range(4):
                n = start + 8 * slot + position
                word[4 * k + slot] = sent[min(max(n, 0), sent.size - 1)]
                if k < 4:
                    word[32 + 4 * k + slot] = word[4 * k + slot]
        if read >= lane.SETTLE:
            words.append(word)
            times.append(read)
        start += 32
    return np.array(words), np.array(times), sent.size


@pytest.mark.parametrize("early", [0, 1, 14, 20, 21, 31])
@pytest.mark.parametrize("latency", [1.77e-9, lane.READ_LATENCY])
def test_every_frame_meets_both_floors_with_margin(early, latency, tmp_path):
    print(f"bits: {early} slots before bit 0, newest slot read {latency * 1e9:.2f} ns late: at least 140 bits "
          "compared and 88 replayed")
    phase = 4.105e-9
    stop = lane.lane_bits(phase) * UI
    words, times, sent = ideal_record(phase, early, latency, stop)
    result = measure.compare_sent(words, times, PATTERN, phase, UI, sent, first_instant=lane.SETTLE,
                                  align_words=lane.ALIGN_WORDS)
    compared = result["counted"][:, :32].any(axis=1)
    figures = {"compared_words": words[compared], "compared_index": result["index"][compared],
               "compared_counted": result["counted"][compared]}
    replayed_words, index, counted = lane.replay_words(figures)
    replayed = logic.replay_run(replayed_words, 0, folder=tmp_path)
    print(f"bits: {result['bits']} compared in {compared.sum()} words, {replayed['bits']} replayed")
    assert result["errors"] == 0 and result["bits"] >= 140
    assert replayed["locked"] and replayed["bits"] >= 88 and replayed["errors"] == 0


def test_one_word_less_misses_a_floor_in_the_worst_frame():
    print("bits: the worst frame's record one word shorter compares 139 bits, under the 140 asked")
    phase = 4.105e-9
    stop = lane.lane_bits(phase) * UI - 3.2e-9
    words, times, sent = ideal_record(phase, 21, lane.READ_LATENCY, stop)
    result = measure.compare_sent(words, times, PATTERN, phase, UI, sent, first_instant=lane.SETTLE,
                                  align_words=lane.ALIGN_WORDS)
    assert result["bits"] == 139


# CPU time in the log

def test_a_failed_step_prints_its_cpu_time(capsys):
    print("cpu: a step that raises still prints its CPU time")
    with pytest.raises(RuntimeError):
        with cpu.step("lane", "probe"):
            raise RuntimeError("stopped")
    assert "lane: probe took" in capsys.readouterr().out


def test_a_failed_bench_prints_its_total(monkeypatch, capsys):
    print("cpu: a bench whose simulation fails prints its failure and its total CPU time, and exits 1")

    def fail(corner, stop_after=None):
        raise spice.SimulationError("lane: ngspice exit 1; timestep too small")

    monkeypatch.setattr(lane, "run", fail)
    monkeypatch.setattr(lane.spice, "Corner", lambda: None)
    assert lane.main([]) == 1
    captured = capsys.readouterr()
    assert "CPU s" in captured.out.splitlines()[-1] and "timestep too small" in captured.err


# Runs limited by count alone

def test_ngspice_runs_have_no_wall_clock_limit(monkeypatch, tmp_path):
    print("runs: spice.run, rig.run_attempts and the limits runner pass no timeout and take no minutes")
    calls = []

    def record(*arguments, **options):
        calls.append(options)
        return subprocess.CompletedProcess(arguments, 0)

    monkeypatch.setattr(subprocess, "run", record)
    spice.run("* empty\n.end\n", tmp_path, "empty")
    limits.ngspice(tmp_path, "empty")
    assert calls and all("timeout" not in options for options in calls)
    for function in (spice.run, rig.run_attempts, limits.ngspice):
        assert "minutes" not in inspect.signature(function).parameters


# Numerics of the lane deck

def test_lane_deck_runs_klu_at_the_lane_step(monkeypatch):
    print("deck: the lane deck asks for KLU and gmin steps of 100, and runs at the first of the lane's maximum steps")
    monkeypatch.setattr(lane, "header", lambda corner, names: "")
    monkeypatch.setattr(lane, "dynamic_state", lambda corner: ".ic v(xlane.xdes.a)=0\n")
    monkeypatch.setattr(lane, "supplies", lambda corner: "")
    monkeypatch.setattr(lane, "driver", lambda bits, corner: "")
    monkeypatch.setattr(lane, "clock", lambda corner, edge: "")
    bits = prbs(7, 244, seed=lane.PRBS_SEED)
    deck = lane.lane_deck(None, bits, lane.pin_codes({"boost": 0, "trim_even": 0, "trim_odd": 0, "trim_error": 0,
                                                      "h1": 9, "dlev": 29}), 0.0, 244 * UI)
    lines = deck.splitlines()
    assert ".option klu" in lines and ".option gminfactor=100" in lines
    assert f"tran {rig.SAMPLE_STEP} {244 * UI} 0 {lane.LANE_STEPS[0]}" in lines
    assert lane.LANE_STEPS[0] >= lane.LANE_STEPS[-1]
