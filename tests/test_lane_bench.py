# Trained codes, replay count and model comparison of the lane bench

import numpy as np
import pytest

from benches import lane, logic, rig
from model import bitwise, measure
from model.blocks import Blocks
from model.measure import MeasurementError
from model.prbs import prbs

UI = lane.UNIT_INTERVAL
PATTERN = prbs(7, 127, seed=lane.PRBS_SEED)
FOUND = {"boost": 0, "trim_even": -2, "trim_odd": 5, "trim_error": -32, "h1": 9, "dlev": 29, "ready": True,
         "failure": None, "state": "ready", "cycles": 1494}


# Codes on the lane's pins

def test_trims_go_to_the_pins_in_twos_complement():
    print("pins: trims -2, +5 and -32 become 0x3e, 0x05 and 0x20 on six pins; h1 goes to all three taps")
    pins = lane.pin_codes(FOUND)
    assert pins["te"] == (0x3E, 6) and pins["to"] == (0x05, 6) and pins["tx"] == (0x20, 6)
    assert pins["he"] == pins["ho"] == pins["hx"] == (9, 5)
    assert pins["b"] == (0, 3) and pins["dl"] == (29, 6) and pins["cal"] == (0, 1)
    assert sorted(pins) == ["b", "cal", "dl", "he", "ho", "hx", "te", "to", "tx"]
    assert lane.pin_codes({**FOUND, "trim_even": 31, "trim_odd": -1})["te"] == (31, 6)
    assert lane.pin_codes({**FOUND, "trim_even": 31, "trim_odd": -1})["to"] == (0x3F, 6)


def test_pin_levels_in_the_deck():
    print("pins: trim -2 holds te0 at ground and te1 to te5 at vddl; dLev 29 sets dl0, dl2, dl3 and dl4")
    cards = rig.code_sources(lane.pin_codes(FOUND), None).splitlines()
    levels = {card.split()[1]: card.split()[2] for card in cards}
    assert [levels[f"te{bit}"] for bit in range(6)] == ["0"] + ["vddl"] * 5
    assert [levels[f"dl{bit}"] for bit in range(6)] == ["vddl", "0", "vddl", "vddl", "vddl", "0"]
    assert levels["cal0"] == "0" and len(levels) == 3 + 1 + 6 + 3 * 6 + 3 * 5


def test_model_takes_the_same_codes():
    print("codes: the model gets the signed trims and the one h1 on every path")
    codes = lane.model_codes(FOUND)
    assert (codes.trim_even, codes.trim_odd, codes.trim_error) == (-2, 5, -32)
    assert (codes.h1_even, codes.h1_odd, codes.h1_error, codes.dlev, codes.boost) == (9, 9, 9, 29, 0)


def test_codes_out_of_range_fail():
    print("codes: a trim of -33 or 32, h1 32, dLev 64 or -1, boost 8, a float or a bool fails; a missing code too")
    for name, value in (("trim_even", -33), ("trim_error", 32), ("h1", 32), ("dlev", 64), ("dlev", -1),
                        ("boost", 8), ("trim_odd", 1.0), ("h1", True)):
        with pytest.raises(ValueError):
            lane.pin_codes({**FOUND, name: value})
    with pytest.raises(KeyError):
        lane.pin_codes({name: value for name, value in FOUND.items() if name != "trim_odd"})


# Training result

def test_training_without_ready_fails_with_its_code():
    print("training: a run that ends in failure code 3, or stops without one, fails and names it")
    with pytest.raises(lane.TrainingError, match="failure code 3"):
        lane.ready_codes({**FOUND, "ready": False, "failure": 3, "state": "fail"}, 0)
    with pytest.raises(lane.TrainingError, match="failure code none"):
        lane.ready_codes({**FOUND, "ready": False, "state": "adapt"}, 0)


def test_training_on_another_boost_fails():
    print("training: codes found at boost 2 do not serve a phase chosen at boost 0")
    with pytest.raises(lane.TrainingError):
        lane.ready_codes({**FOUND, "boost": 2}, 0)
    assert lane.ready_codes(FOUND, 0) == {name: FOUND[name] for name in lane.CODE_RANGES}


# Replay against the lane's own count

def test_slots_of_the_replay_in_the_words():
    print("replay: slot 0 is q0 of word 0, slot 1 q16, slot 2 q4, slot 8 q1, slot 32 q0 of word 1; a slip of +1 "
          "takes odd slot 1 from word -1, q31")
    assert lane.slot_position(0, 0) == (0, 0)
    assert lane.slot_position(1, 0) == (0, 16)
    assert lane.slot_position(2, 0) == (0, 4)
    assert lane.slot_position(8, 0) == (0, 1)
    assert lane.slot_position(31, 0) == (0, 16 + 15)
    assert lane.slot_position(32, 0) == (1, 0)
    assert lane.slot_position(65, 0) == (2, 16)
    assert lane.slot_position(1, 1) == (-1, 31)
    assert lane.slot_position(1, -1) == (0, 20)


def recorded_words():
    """The words of the tt record with the slot index and the counted slots that the lane gives them."""
    comments = [line for line in (logic.LANE_WORDS).read_text().splitlines() if line.startswith("#")]
    timing = next(line for line in comments if "sampling phase" in line)
    phase = float(timing.split("sampling phase ")[1].split(" ps")[0]) * 1e-12
    first = float(timing.split("first word read at ")[1].split(" ns")[0]) * 1e-9
    words = logic.read_words(logic.LANE_WORDS)
    times = first + 3.2e-9 * np.arange(len(words))
    result = measure.compare_sent(words, times, PATTERN, phase, UI, 260, first_instant=lane.SETTLE,
                                  align_words=lane.ALIGN_WORDS)
    return words, result["index"], result["counted"]


def test_replay_slots_are_lane_bits_of_the_tt_record():
    print("replay: the tt record's slots 71 to 191 are its lane bits 59 to 179, in order, all counted by the lane")
    words, index, counted = recorded_words()
    replayed = {"locked": True, "bits": 121, "errors": 0, "first_slot": 71, "last_slot": 191}
    found = lane.replay_comparison(replayed, words, index, counted, PATTERN, 0)
    assert (found["first_bit"], found["last_bit"], found["in_order"]) == (59, 179, True)
    assert (found["lane_errors"], found["mismatch"], found["uncounted"]) == (0, 0, 0)


def test_a_flipped_bit_counts_once_on_both_sides():
    print("replay: one flipped bit at slot 191 is one lane error; a range one slot early misses it")
    words, index, counted = recorded_words()
    word, q = lane.slot_position(191, 0)
    words[word, q] ^= 1
    replayed = {"locked": True, "bits": 121, "errors": 1, "first_slot": 71, "last_slot": 191}
    found = lane.replay_comparison(replayed, words, index, counted, PATTERN, 0)
    assert (found["lane_errors"], found["mismatch"]) == (1, 0)
    early = {**replayed, "first_slot": 70, "last_slot": 190}
    found = lane.replay_comparison(early, words, index, counted, PATTERN, 0)
    print(f"replay: one slot early, the lane counts {found['lane_errors']} and the mismatch is {found['mismatch']}")
    assert found["mismatch"] == 1


def test_replay_in_icarus_agrees_with_the_lane():
    print("replay: in Icarus a flipped bit at slot 150 is one error for rx_prbs and one for the lane")
    words, index, counted = recorded_words()
    word, q = lane.slot_position(150, 0)
    words[word, q] ^= 1
    figures = {"compared_words": words, "compared_index": index, "compared_counted": counted}
    replayed_words, replayed_index, replayed_counted = lane.replay_words(figures)
    replayed = logic.replay_run(replayed_words, 0, folder=lane.spice.ROOT / "build" / "tests" / "lane_replay")
    found = lane.replay_comparison(replayed, replayed_words, replayed_index, replayed_counted, PATTERN, 0)
    print(f"replay: locked {replayed['locked']}, {replayed['bits']} bits, {replayed['errors']} errors, lane "
          f"{found['lane_errors']}")
    assert replayed["locked"] and replayed["errors"] == 1 and found["lane_errors"] == 1 and found["mismatch"] == 0


def model_record(slip, count=8):
    """Words of the bit-by-bit model with the odd group 2 slip + 1 bits after the even group, and their slot index."""
    group_step = 2 * slip + 1
    codes = lane.model_codes({"boost": 0, "trim_even": 0, "trim_odd": 0, "trim_error": 0, "h1": 0, "dlev": 0})
    words = bitwise.words(triangle_blocks(cursors=(0.100,)), PHASE, codes, count, seed=lane.PRBS_SEED,
                          group_step=group_step, noise=False)
    index = np.zeros((count, 48), dtype=int)
    for word in range(count):
        for k in range(4):
            for s in range(4):
                index[word, 4 * k + s] = index[word, 32 + 4 * k + s] = 32 * word + 8 * s + 2 * k
                index[word, 16 + 4 * k + s] = 32 * word + group_step + 8 * s + 2 * k
    return words, index, index >= 0


@pytest.mark.parametrize("slip", [-1, 0, 1])
def test_replay_slots_follow_the_slip(slip):
    print(f"replay: at slip {slip} the replayed slots are consecutive lane bits, and a flipped bit counts once "
          "on both sides")
    words, index, counted = model_record(slip)
    word, q = lane.slot_position(150, slip)
    words[word, q] ^= 1
    replayed = logic.replay_run(words, slip, folder=lane.spice.ROOT / "build" / "tests" / f"lane_replay_{slip + 1}")
    found = lane.replay_comparison(replayed, words, index, counted, PATTERN, slip)
    print(f"replay: slots {replayed['first_slot']} to {replayed['last_slot']} are lane bits {found['first_bit']} "
          f"to {found['last_bit']}; {replayed['errors']} errors, the lane {found['lane_errors']}")
    assert replayed["locked"] and found["in_order"] and found["first_bit"] == replayed["first_slot"]
    assert replayed["errors"] == found["lane_errors"] == 1 and found["mismatch"] == 0


def test_an_odd_count_of_words_drops_the_first():
    print("replay: seven compared words replay as the last six")
    figures = {"compared_words": np.arange(7 * 48).reshape(7, 48), "compared_index": np.zeros((7, 48)),
               "compared_counted": np.ones((7, 48), dtype=bool)}
    words, index, counted = lane.replay_words(figures)
    assert len(words) == 6 and words[0, 0] == 48


def test_a_replay_without_bits_or_with_a_gap_fails():
    print("replay: no bits, a range longer than its count, or slots past the words fail")
    words, index, counted = recorded_words()
    for replayed in ({"locked": False, "bits": 0, "errors": 0, "first_slot": None, "last_slot": None},
                     {"locked": True, "bits": 120, "errors": 0, "first_slot": 71, "last_slot": 191},
                     {"locked": True, "bits": 129, "errors": 0, "first_slot": 71, "last_slot": 199}):
        with pytest.raises(MeasurementError):
            lane.replay_comparison(replayed, words, index, counted, PATTERN, 0)


# Model against transistors

def test_model_eye_error_in_both_orders():
    print("model: 90 against 100 mV and 110 against 100 mV are both 10 %; 200 against 100 mV is 100 %")
    for model in (0.090, 0.110):
        name, error, errors = measure.model_eye_error({"even": model, "odd": 0.1}, {"even": 0.1, "odd": 0.1})
        assert name == "even" and error == pytest.approx(10.0)
    assert measure.model_eye_error({"even": 0.2, "odd": 0.1}, {"even": 0.1, "odd": 0.1})[1] == pytest.approx(100.0)
    assert measure.model_eye_error({"even": 0.1, "odd": 0.2}, {"even": 0.2, "odd": 0.1})[1] == pytest.approx(100.0)


def test_model_eye_error_picks_the_worse_phase_either_way():
    print("model: 20 % on one phase and 10 % on the other gives 20 % on that phase, whichever it is")
    transistor = {"even": 0.1, "odd": 0.1}
    assert measure.model_eye_error({"even": 0.08, "odd": 0.11}, transistor)[:2] == ("even", pytest.approx(20.0))
    assert measure.model_eye_error({"even": 0.11, "odd": 0.08}, transistor)[:2] == ("odd", pytest.approx(20.0))


def test_model_eye_error_fails_on_a_shut_or_garbled_eye():
    print("model: a shut transistor eye, a missing phase or a NaN fails")
    with pytest.raises(MeasurementError):
        measure.model_eye_error({"even": 0.05, "odd": 0.1}, {"even": -0.01, "odd": 0.1})
    with pytest.raises(MeasurementError):
        measure.model_eye_error({"even": 0.05}, {"even": 0.05, "odd": 0.1})
    with pytest.raises(MeasurementError):
        measure.model_eye_error({"even": float("nan"), "odd": 0.1}, {"even": 0.05, "odd": 0.1})


PHASE = 2.05e-9


def triangle_blocks(cursors=(0.100, 0.040), offsets=None):
    """Blocks whose summer output is the sum of the cursors times the symbols: linear summers, a far pole."""
    time = np.arange(0.0, 6e-9, 5e-12)
    pulse = sum(value * np.clip(1 - np.abs(time - PHASE - index * UI) / UI, 0, None)
                for index, value in enumerate(cursors))
    curve = np.linspace(-1.0, 1.0, 5)
    trims = np.arange(64) - 32
    return Blocks(corner="tt", pulse_time=list(time), pulse={code: list(pulse) for code in range(8)},
                  summer_gain=1.0, summer_bandwidth_hz=1e17, summer_curve_in=list(curve),
                  summer_curve_out=list(curve), error_curve_out=list(curve * 5 / 8), noise_rms=0.0,
                  clock_jitter_rms=0.3e-12, duty_error=0.0, skew=0.0, sensitivity=5e-3, h1_residual=0.0,
                  tap_level=list(4e-3 * np.arange(32)), trim_level=list(2e-3 * trims),
                  error_tap_level=list(2.5e-3 * np.arange(32)), error_trim_level=list(2e-3 * trims),
                  dlev_level=list(2.5e-3 * np.arange(64)), offset=offsets or {"even": 0.0, "odd": 0.0, "error": 0.0},
                  code_to_q=12.8e-9, insertion_delay=8.5e-12, loop_corner_hz=1e6)


def test_eye_bits_start_after_the_held_level():
    print("eye: at 4.1 ns the eye takes bits 30 to 282 of a 32.4 ns record; at 0.5 ns SETTLE starts it at bit 35")
    found = lane.eye_bits(4.1e-9, 32.4e-9)
    assert (found["even"][0], found["odd"][0], found["odd"][-1], found["even"][-1]) == (30, 31, 281, 282)
    assert np.all(np.diff(found["even"]) == 2) and np.all(np.diff(found["odd"]) == 2)
    found = lane.eye_bits(0.5e-9, 32.4e-9)
    assert (found["odd"][0], found["even"][0]) == (35, 36)


def test_model_eyes_of_a_known_pulse():
    print("model: 100 mV main and 40 mV h1 give a 120 mV eye at h1 code 0 and 200 mV at code 10 (4 mV steps)")
    bits = prbs(7, 254, seed=lane.PRBS_SEED)
    indices = {"even": np.arange(2, 250, 2), "odd": np.arange(3, 250, 2)}
    codes = {"boost": 0, "trim_even": 0, "trim_odd": 0, "trim_error": 0, "dlev": 0}
    for h1, eye in ((0, 0.120), (10, 0.200)):
        heights = lane.model_eyes(triangle_blocks(), bits, PHASE, lane.model_codes({**codes, "h1": h1}), indices)
        assert heights["even"] == pytest.approx(eye, abs=1e-7) and heights["odd"] == pytest.approx(eye, abs=1e-7)


def test_error_threshold_is_referred_to_the_even_summer():
    print("dLev: code 20 of 2.5 mV on an error summer at 5/8 gain is 80 mV at the even summer, 83 mV with a "
          "3 mV even latch offset")
    assert lane.error_threshold(triangle_blocks(), 20) == pytest.approx(0.080, rel=1e-6)
    offsets = {"even": 0.003, "odd": -0.002, "error": 0.004}
    assert lane.error_threshold(triangle_blocks(offsets=offsets), 20) == pytest.approx(0.083, rel=1e-6)
