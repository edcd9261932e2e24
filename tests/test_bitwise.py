# Bit-by-bit model on blocks with known answers

import json
import math
from dataclasses import asdict

import numpy as np
import pytest

from model import bitwise, measure
from model.bitwise import BitwiseError, Codes
from model.blocks import Blocks, BlocksError
from model.prbs import prbs

UI = 100e-12
PHASE = 2.05e-9
PATTERN = prbs(7, 127, seed=1)


def synthetic(cursors=(0.100,), bandwidth=1e17, noise=0.0, offsets=None, code_to_q=12.8e-9, **changes):
    """Blocks whose pulse is a train of triangles through the given cursors from cursor 0 at PHASE.

    The pole sits far above the data rate and the summers are linear (the error summer at 5/8), so the summer
    output at each instant is the sum of the cursors times the symbols.
    """
    time = np.arange(0.0, 6e-9, 5e-12)
    pulse = np.zeros_like(time)
    for index, value in enumerate(cursors):
        pulse += value * np.clip(1 - np.abs(time - PHASE - index * UI) / UI, 0, None)
    curve = np.linspace(-1.0, 1.0, 5)
    trims = np.arange(64) - 32
    fields = dict(
        corner="tt", pulse_time=list(time), pulse={code: list(pulse) for code in range(8)},
        summer_gain=1.0, summer_bandwidth_hz=bandwidth, summer_curve_in=list(curve), summer_curve_out=list(curve),
        error_curve_out=list(curve * 5 / 8), noise_rms=noise, clock_jitter_rms=0.3e-12, duty_error=0.0, skew=0.0,
        sensitivity=5e-3, h1_residual=0.0, tap_level=list(4e-3 * np.arange(32)), trim_level=list(2e-3 * trims),
        error_tap_level=list(2.5e-3 * np.arange(32)), error_trim_level=list(2e-3 * trims),
        dlev_level=list(2.5e-3 * np.arange(64)), offset=offsets or {"even": 0.0, "odd": 0.0, "error": 0.0},
        code_to_q=code_to_q, insertion_delay=8.5e-12, loop_corner_hz=1e6)
    fields.update(changes)
    return Blocks(**fields)


def test_one_pole_known_answers():
    print("one pole: a step reaches 1 - 1/e at one time constant, and a ramp lags by one time constant")
    time = np.linspace(0, 1e-9, 1001)
    bandwidth = 1e9 / (2 * math.pi) * 10
    tau = 1 / (2 * math.pi * bandwidth)
    step = bitwise.one_pole(np.array([0.0, 1e-15, 1e-9]), np.array([0.0, 1.0, 1.0]), bandwidth)
    assert step[-1] == pytest.approx(1.0, abs=1e-4)
    coarse = bitwise.one_pole(np.array([0.0, 1e-15, tau]), np.array([0.0, 1.0, 1.0]), bandwidth)
    assert coarse[-1] == pytest.approx(1 - math.exp(-1), rel=1e-3)
    ramp = bitwise.one_pole(time, time / 1e-9, bandwidth)
    assert ramp[-1] == pytest.approx(1.0 - tau / 1e-9 * (1 - math.exp(-1e-9 / tau)), rel=1e-9)
    with pytest.raises(BitwiseError):
        bitwise.one_pole(time, time, 0.0)


# Offset loop

def test_offset_loop_step_falls_exponentially():
    print("offset loop: a 100 mV step falls as exp(-2 pi f t), twice as fast in the exponent at twice the corner")
    step = np.full(3000, 0.100)
    slow, _ = bitwise.loop_high_pass(step, 0.5e6, UI)
    fast, _ = bitwise.loop_high_pass(step, 1e6, UI)
    elapsed = np.arange(3000) * UI
    assert slow == pytest.approx(0.100 * np.exp(-2 * math.pi * 0.5e6 * elapsed), rel=1e-9)
    assert np.log(fast[1:] / 0.100) == pytest.approx(2 * np.log(slow[1:] / 0.100), rel=1e-9)
    assert fast[31] == pytest.approx(0.100 * (1 - 0.019289), rel=1e-5)
    assert slow[31] == pytest.approx(0.100 * (1 - 0.009692), rel=1e-5)


def test_offset_loop_state_carries_across_calls():
    print("offset loop: a PRBS7 level filtered in three calls equals one call")
    levels = 0.1 * (2.0 * prbs(7, 300, seed=5) - 1) + 0.02
    whole, last = bitwise.loop_high_pass(levels, 1e6, UI)
    first, state = bitwise.loop_high_pass(levels[:7], 1e6, UI)
    second, state = bitwise.loop_high_pass(levels[7:130], 1e6, UI, state)
    third, state = bitwise.loop_high_pass(levels[130:], 1e6, UI, state)
    assert np.concatenate([first, second, third]) == pytest.approx(whole, abs=1e-15)
    assert state == pytest.approx(last, abs=1e-15)
    with pytest.raises(BitwiseError):
        bitwise.loop_high_pass(levels, 0.0, UI)


def test_lane_shows_the_droop_of_a_run():
    print("offset loop: a held run of ones droops at the summer input as exp(-2 pi f t), and not with the loop open")
    bits = np.ones(400, dtype=np.uint8)
    for corner in (1e6, 2e6):
        lane = bitwise.Lane(synthetic(loop_corner_hz=corner), PHASE, pattern=bits, noise=False, record=True,
                            offset_loop=True)
        lane.codes_of = lambda word: Codes()
        lane._decide(399)
        elapsed = np.arange(0, 400, 2) * UI
        assert lane.values["even"][0:400:2] == pytest.approx(0.100 * np.exp(-2 * math.pi * corner * elapsed),
                                                             rel=1e-9)
    opened = bitwise.summer_samples(synthetic(), bits, PHASE, Codes())
    assert opened["even"] == pytest.approx(0.100, rel=1e-12)


def test_offset_loop_cancels_the_front_end_offset():
    print("offset loop: a 20 mV front-end offset under an idle far end falls to 20 mV * exp(-2 pi f t)")
    lane = bitwise.Lane(synthetic(), PHASE, pattern="idle", input_offset=0.020, noise=False, record=True,
                        offset_loop=True)
    lane.codes_of = lambda word: Codes()
    lane._decide(9999)
    assert lane.values["even"][9998] == pytest.approx(0.020 * math.exp(-2 * math.pi * 1e6 * 9998 * UI), rel=1e-9)
    assert lane.corrections[9998] == pytest.approx(0.020 - lane.values["even"][9998], rel=1e-12)


def test_missing_or_bad_loop_corner_fails(tmp_path):
    print("offset loop: blocks without loop_corner_hz, or with a corner that is not positive, fail")
    figures = asdict(synthetic())
    del figures["loop_corner_hz"]
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(BlocksError, match="no loop_corner_hz"):
        Blocks.load(path)
    with pytest.raises(TypeError, match="loop_corner_hz"):
        Blocks(**figures)
    for corner in (0.0, -1e6):
        with pytest.raises(BitwiseError, match="loop_corner_hz"):
            bitwise.Model(synthetic(loop_corner_hz=corner))
    with pytest.raises(BlocksError, match="loop_corner_hz"):
        synthetic(loop_corner_hz=float("nan"))


def test_one_cursor_gives_the_bits_back():
    print("samples: one 100 mV cursor gives +-100 mV at every instant and the bits back; one UI later, the next bits")
    bits = prbs(7, 200, seed=3)
    result = bitwise.summer_samples(synthetic(), bits, PHASE, Codes())
    assert np.allclose(result["even"], np.where(bits[0::2] > 0, 0.100, -0.100), atol=1e-7)
    assert np.allclose(result["odd"], np.where(bits[1::2] > 0, 0.100, -0.100), atol=1e-7)
    assert np.array_equal(result["decisions"], bits)
    assert measure.eye_height(result["even"], bits[0::2]) == pytest.approx(0.200)
    late = bitwise.summer_samples(synthetic(), bits, PHASE + UI, Codes())
    assert np.array_equal(late["decisions"][:-1], bits[1:])


def test_h1_is_cancelled_by_its_code():
    print("samples: 40 mV of h1 closes the eye to 120 mV; tap code 10 (4 mV steps) opens it to 200 mV")
    blocks = synthetic(cursors=(0.100, 0.040))
    bits = prbs(7, 254, seed=5)
    open_codes = Codes(h1_even=10, h1_odd=10)
    for codes, eye in ((Codes(), 0.120), (open_codes, 0.200), (Codes(h1_even=20, h1_odd=20), 0.120)):
        result = bitwise.summer_samples(blocks, bits, PHASE, codes)
        for path, parity in (("even", 0), ("odd", 1)):
            assert measure.eye_height(result[path][1:], bits[parity::2][1:]) == pytest.approx(eye, abs=1e-7), codes
    found = bitwise.cancelling_codes(blocks, 0, PHASE)
    assert found["h1"] == 10 and found["h1_data"] == 10
    assert found["dlev"] == 25


def test_h1_residual_leaves_a_pattern_dependent_part():
    print("samples: a 10 % unsettled tap leaves 4 mV where the previous two decisions differ")
    blocks = synthetic(cursors=(0.100, 0.040), h1_residual=0.1)
    bits = prbs(7, 254, seed=5)
    result = bitwise.summer_samples(blocks, bits, PHASE, Codes(h1_even=10, h1_odd=10))
    values = np.empty(bits.size)
    values[0::2], values[1::2] = result["even"], result["odd"]
    symbols = 2.0 * bits - 1
    expected = 0.100 * symbols[2:] + 0.1 * 0.040 * (symbols[1:-1] - symbols[:-2])
    assert np.allclose(values[2:], expected, atol=1e-7)


def test_offsets_trims_and_their_cancelling_codes():
    print("offsets: +10 mV on the even latch needs trim +5 (2 mV steps); -150 mV on the odd makes every odd bit 1")
    blocks = synthetic()
    bits = prbs(7, 200, seed=3)
    offsets = {"even": 0.010, "odd": -0.150}
    result = bitwise.summer_samples(blocks, bits, PHASE, Codes(), offsets=offsets)
    assert np.all(result["decisions"][1::2] == 1)
    assert np.array_equal(result["decisions"][0::2], bits[0::2])
    found = bitwise.cancelling_codes(blocks, 0, PHASE, offsets={"even": 0.010, "error": -0.007})
    assert (found["trim_even"], found["trim_odd"], found["trim_error"]) == (5, 0, -4)
    idle = Codes(far_idle=1)
    for trim, expected in ((4, 0), (6, 1)):
        words = bitwise.words(blocks, PHASE, Codes(far_idle=1, trim_even=trim), 3, offsets={"even": 0.010},
                              noise=False)
        assert np.all(words[:, 0:16] == expected), trim
    assert bitwise.words(blocks, PHASE, idle, 2, noise=False).shape == (2, 48)


def test_cal_removes_the_signal_and_the_input_offset():
    print("cal: with the substitute pair the summer sees no signal and no front-end offset")
    blocks = synthetic()
    with_cal = bitwise.words(blocks, PHASE, Codes(cal=1, trim_even=-1), 4, input_offset=0.020, noise=False)
    assert np.all(with_cal[:, 0:16] == 0)
    live = bitwise.words(blocks, PHASE, Codes(far_idle=1, trim_even=-1), 4, input_offset=0.020, noise=False)
    assert np.all(live[:, 0:16] == 1)
    idle = bitwise.words(blocks, PHASE, Codes(trim_even=-11), 4, pattern="idle", input_offset=0.020, noise=False)
    assert np.all(idle[:, 0:16] == 0)
    found = bitwise.cancelling_codes(blocks, 0, PHASE, input_offset=0.020)
    assert found["trim_even"] == -10
    assert bitwise.cancelling_codes(blocks, 0, PHASE, input_offset=0.020, cal_mode=1)["trim_even"] == 0


def test_words_match_the_lane_format():
    print("words: the model's words align with PRBS7 in time order, odd group 1, -1 and 3 bits after the even")
    codes = Codes(dlev=20)
    for group_step in (1, -1, 3):
        words = bitwise.words(synthetic(), PHASE, codes, 8, pattern=7, seed=1, group_step=group_step, noise=False)
        result = measure.align_lane(words[1:], PATTERN)
        assert result["errors"] == 0 and result["ordered"], group_step
        assert result["group_step"] == group_step
        assert result["offsets"][0] == 32 % 127
    words = bitwise.words(synthetic(), PHASE, codes, 6, pattern=7, seed=1, noise=False)
    for k in range(4):
        for s in range(4):
            assert words[2, 4 * k + s] == PATTERN[64 + 8 * s + 2 * k]
            assert words[2, 4 * (4 + k) + s] == PATTERN[65 + 8 * s + 2 * k]
            assert words[2, 4 * (8 + k) + s] == words[2, 4 * k + s]
    high = bitwise.words(synthetic(), PHASE, Codes(dlev=41), 6, noise=False)
    assert not high[:, 32:].any()


def test_streaming_words_equal_the_batch_ones():
    print("words: PRBS31 one word at a time equals the batch run and the generator's own bits")
    lane = bitwise.Lane(synthetic(), PHASE, pattern=31, seed=0x1234, noise=False)
    streamed = [lane.word(Codes()) for _ in range(5)]
    batch = bitwise.words(synthetic(), PHASE, Codes(), 5, pattern=31, seed=0x1234, noise=False)
    assert [bitwise.word_bits(word).tolist() for word in streamed] == batch.tolist()
    sent = prbs(31, 160, seed=0x1234)
    assert np.array_equal(batch[1:, 0:4], sent[32:160].reshape(4, 32)[:, 0:32:8])


def test_noise_is_seeded():
    print("noise: one seed gives the same words, another seed other words")
    blocks = synthetic(noise=0.080)
    first = bitwise.words(blocks, PHASE, Codes(), 20, noise_seed=7)
    again = bitwise.words(blocks, PHASE, Codes(), 20, noise_seed=7)
    other = bitwise.words(blocks, PHASE, Codes(), 20, noise_seed=8)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    quiet = bitwise.words(synthetic(noise=0.0), PHASE, Codes(), 20)
    wrong = (first[:, :32] != quiet[:, :32]).mean()
    assert 0.05 < wrong < 0.2


def test_a_code_change_shows_after_the_delay():
    print("schedule: a dLev change at 20 ns reaches the word at q from 32.8 ns on, with 12.8 ns of delay, not before")
    blocks = synthetic(code_to_q=12.8e-9)
    schedule = bitwise.Schedule(Codes(dlev=20), blocks.code_to_q, first_word=0.0)
    schedule.change(20e-9, Codes(dlev=41))
    lane = bitwise.Lane(blocks, PHASE, noise=False)
    words = [bitwise.word_bits(lane.word(schedule.codes_of)) for _ in range(16)]
    shown = [bool(word[32:].any()) for word in words]
    first_new = (20e-9 + 12.8e-9) / bitwise.WORD_PERIOD
    assert shown == [word * bitwise.WORD_PERIOD < 20e-9 + 12.8e-9 - 1e-12 for word in range(16)]
    assert shown.index(False) == math.ceil(first_new - 1e-9)
    late = bitwise.Schedule(Codes(dlev=20), blocks.code_to_q + bitwise.WORD_PERIOD)
    late.change(20e-9, Codes(dlev=41))
    assert late.codes_of(11).dlev == 20 and late.codes_of(12).dlev == 41
    assert schedule.codes_of(10).dlev == 20 and schedule.codes_of(11).dlev == 41
    exact = bitwise.Schedule(Codes(dlev=20), 12.8e-9)
    exact.change(22.4e-9, Codes(dlev=41))
    assert exact.codes_of(10).dlev == 20 and exact.codes_of(11).dlev == 41
    with pytest.raises(BitwiseError):
        schedule.change(10e-9, Codes())


def test_injected_h1_moves_the_cancelling_code():
    print("h1: 20 mV more at the summer input moves the cancelling tap code by 5 (4 mV steps)")
    blocks = synthetic(cursors=(0.100, 0.040))
    changed = bitwise.add_cursor(blocks, PHASE, 1, 0.020)
    assert bitwise.cancelling_codes(changed, 0, PHASE)["h1_data"] == 15
    assert bitwise.cancelling_codes(bitwise.add_cursor(blocks, PHASE, 1, -0.020), 0, PHASE)["h1_data"] == 5


def test_garbled_blocks_fail():
    print("blocks: garbled or short blocks, codes out of range and a wrong group step all fail")
    good = asdict(synthetic())
    with pytest.raises(BitwiseError):
        bitwise.Model(asdict(synthetic()))
    with pytest.raises(BlocksError):
        Blocks(**{**good, "tap_level": good["tap_level"][:-1]})
    with pytest.raises(BlocksError):
        Blocks(**{**good, "noise_rms": float("nan")})
    reversed_time = {**good, "pulse_time": good["pulse_time"][::-1]}
    with pytest.raises(BitwiseError):
        bitwise.Model(Blocks(**reversed_time))
    falling = {**good, "summer_curve_out": good["summer_curve_out"][::-1]}
    with pytest.raises(BitwiseError):
        bitwise.Model(Blocks(**falling))
    short = synthetic(pulse_time=list(np.arange(0.0, 3e-9, 5e-12)),
                      pulse={code: [0.0] * 600 for code in range(8)})
    with pytest.raises(BitwiseError):
        bitwise.Lane(short, PHASE)
    with pytest.raises(BitwiseError):
        bitwise.Lane(synthetic(), PHASE, group_step=2)
    for pattern in (9, "quiet", [0, 2, 1], []):
        with pytest.raises(BitwiseError):
            bitwise.Lane(synthetic(), PHASE, pattern=pattern)
    with pytest.raises(BitwiseError):
        bitwise.Lane(synthetic(), PHASE, offsets={"evn": 0.01})
    for bad in ({"boost": 8}, {"trim_even": 32}, {"h1_odd": -1}, {"dlev": 64}, {"cal": True}):
        with pytest.raises(BitwiseError):
            Codes(**bad)
    with pytest.raises(BitwiseError):
        bitwise.Lane(synthetic(), PHASE).word()


def test_committed_blocks_load_and_keep_the_lane_figures():
    print("blocks_logic.json: loads, says which generator made it, and keeps 110.7 and 41.2 mV at 4100 ps")
    from tests.cases import blocks_logic
    blocks = Blocks.load(blocks_logic.OUTPUT)
    assert blocks.notes["generator"].startswith(blocks_logic.COMMAND)
    model = bitwise.Model(blocks)
    first, values = model.cursors(0, 4.1e-9)
    assert values[-first] * model.gain() == pytest.approx(0.1107, abs=0.2e-3)
    assert values[1 - first] * model.gain() == pytest.approx(0.0412, abs=0.2e-3)
