# Peak-distortion analysis on eyes with known answers

import json
import math

import numpy as np
import pytest

from model import pda
from model.blocks import Blocks, BlocksError
from model.pda import AnalysisError

UI = 100e-12
PEAK = 1.0e-9
TIME = np.arange(0, 4201) * 1e-12
TOLERANCE_UI = 0.002


def triangle_pulse(height=25e-3, h1=10.75e-3):
    """A 25 mV triangle 50 ps wide each side, then h1 flat over the next UI, then nothing."""
    knots = np.array([0, PEAK - 50e-12, PEAK, PEAK + 50e-12, PEAK + 51e-12, PEAK + 150e-12, PEAK + 151e-12, 5e-9])
    values = np.array([0, 0, height, 0, h1, h1, 0, 0])
    return np.interp(TIME, knots, values)


def synthetic_blocks(pulses=None, **changes):
    curve_in = np.linspace(-0.5, 0.5, 101)
    figures = dict(
        corner="ss", pulse_time=TIME.tolist(),
        pulse={code: (pulses[code] if pulses else triangle_pulse()).tolist() for code in range(8)},
        summer_gain=2.0, summer_bandwidth_hz=1e14,
        summer_curve_in=curve_in.tolist(), summer_curve_out=(2 * curve_in).tolist(),
        error_curve_out=(1.25 * curve_in).tolist(),
        noise_rms=1e-3, clock_jitter_rms=0.3e-12, duty_error=2e-12, skew=3e-12, sensitivity=3e-3,
        h1_residual=0.05, tap_level=[2e-3 * k for k in range(32)], trim_level=[1.5e-3 * c for c in range(-32, 32)],
        error_tap_level=[1.25e-3 * k for k in range(32)], error_trim_level=[1e-3 * c for c in range(-32, 32)],
        dlev_level=[3e-3 * k for k in range(64)], offset={"even": 1e-3, "odd": -1e-3, "error": 0.5e-3},
        code_to_q=20e-9, insertion_delay=8.5e-12, loop_corner_hz=1e6)
    figures.update(changes)
    return Blocks(**figures)


# Hand-worked margin
#
# The summer is linear with a gain of 2 and its pole is far away. At a phase delta from the peak the cursors
# are a main of 25 - 0.5|delta| mV (delta in ps) and h1 = 10.75 mV, and nothing else. At the summer output
# h1 is 21.5 mV, so the nearest tap is code 11 (22 mV), which leaves 0.5 mV. The worst one is then
# 2 * (25 - 0.5|delta|) - 0.5 = 49.5 - |delta| mV and the worst zero its negative, so the eye is 99 mV at the
# peak. Each half must hold, in mV:
#   noise      7.03 * 1       = 7.03
#   offset                      6
#   sensitivity                 3
#   thermal                     2
#   half step  2 / 2          = 1
#   residual   0.05 * 22      = 1.1
#   droop      2 * (25 + 10.75) * (1 - exp(-2 pi * 1 MHz * 31 * 100 ps)) = 71.5 * 0.019289 = 1.379
#   total                       21.509
# The droop is that of PRBS31's run of 31 ones through the offset loop's 1 MHz high-pass, on the settled level
# (the sum of the cursors at the summer output). The contour is where 49.5 - |delta| >= 21.509, so
# |delta| <= 27.991 ps and it is 55.98 ps wide. From that go
#   jitter     2 * 7.03 * sqrt(0.5^2 + 0.3^2) = 8.198 ps
#   duty       2 ps
#   skew       3 ps
# which leaves 42.784 ps, a margin of 0.4278 UI.

HAND = {"noise": 7.03, "offset": 6.0, "sensitivity": 3.0, "thermal": 2.0, "half_step": 1.0, "residual": 1.1,
        "droop": 1.379, "clock_jitter": 0.3, "bench_jitter": 0.5, "duty": 2.0, "skew": 3.0}
MEMORY = {"ss": HAND["thermal"]}
VOLTAGE_TERMS = ("noise", "offset", "sensitivity", "thermal", "half_step", "residual", "droop")


def hand_margin(terms):
    width = 2 * (49.5 - sum(terms[name] for name in VOLTAGE_TERMS))
    jitter = 2 * 7.03 * math.hypot(terms["bench_jitter"], terms["clock_jitter"])
    return (width - jitter - terms["duty"] - terms["skew"]) / 100


def test_hand_worked_margin():
    print("pda: synthetic eye, margin worked by hand")
    analysis = pda.analyse(synthetic_blocks(), MEMORY)
    eye = analysis.chosen
    assert hand_margin(HAND) == pytest.approx(0.42784, abs=1e-5)
    assert eye.tap_code == 11
    assert eye.best_phase == pytest.approx(PEAK, abs=0.5e-12)
    assert eye.eye_height == pytest.approx(99e-3, abs=0.05e-3)
    assert {name: value * 1e3 for name, value in eye.budget.items()} == pytest.approx(
        {name: HAND[name] for name in VOLTAGE_TERMS}, abs=1e-3)
    assert eye.width == pytest.approx(55.98e-12, abs=0.2e-12)
    assert eye.timing_margin == pytest.approx(hand_margin(HAND), abs=TOLERANCE_UI)
    assert analysis.jitter_rms == pytest.approx(math.hypot(0.5e-12, 0.3e-12), rel=1e-9)


@pytest.mark.parametrize("term", sorted(HAND))
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_hand_worked_margin_sees_each_term(term, factor):
    print(f"pda: {term} taken at {factor} times its value moves the margin out of tolerance")
    changed = dict(HAND, **{term: HAND[term] * factor})
    assert abs(hand_margin(changed) - hand_margin(HAND)) > 2 * TOLERANCE_UI


# Droop of the longest run

def test_run_droop_known_figures():
    print("pda: 100 mV settled, 31 bits of 100 ps through 1 MHz droop 1.929 mV, and 3.821 mV at 2 MHz")
    assert pda.LONGEST_RUN == 31
    assert pda.run_droop(0.100, 1e6, UI) == pytest.approx(1.9289e-3, abs=0.1e-6)
    assert pda.run_droop(0.100, 2e6, UI) == pytest.approx(3.8206e-3, abs=0.1e-6)
    assert pda.run_droop(0.100, 1e6, UI, run=7) == pytest.approx(0.4388e-3, abs=0.1e-6)
    with pytest.raises(AnalysisError, match="loop_corner_hz"):
        pda.run_droop(0.100, 0.0, UI)


def test_droop_takes_every_cursor_and_is_printed():
    print("pda: the budget's droop takes the settled level of main and h1 (71.5 mV) and is printed with the budget")
    analysis = pda.analyse(synthetic_blocks(loop_corner_hz=0.5e6), MEMORY)
    eye = analysis.chosen
    assert eye.settled == pytest.approx(71.5e-3, abs=0.05e-3)
    assert eye.budget["droop"] == pytest.approx(71.5e-3 * (1 - math.exp(-2 * math.pi * 0.5e6 * 31 * UI)), rel=1e-3)
    lines = pda.summary(analysis)
    assert any(line.startswith("budget a side at code ") and line.endswith(f"droop {eye.budget['droop'] * 1e3:.2f}")
               for line in lines)
    assert (f"droop of a 31-bit run at code {eye.code} through the offset loop's 0.5 MHz high-pass: 0.69 mV, "
            "0.97 % of the settled 71.5 mV at the summer output") in lines


# Latch thermal memory

def test_thermal_term_of_the_corner():
    print("pda: the budget takes the latch thermal memory of its own corner, and a corner missing fails")
    memory = {"tt": 1.0, "ss": 4.0}
    eye = pda.analyse(synthetic_blocks(), memory).chosen
    assert eye.budget["thermal"] == pytest.approx(4.0e-3)
    assert eye.timing_margin == pytest.approx(hand_margin(dict(HAND, thermal=4.0)), abs=TOLERANCE_UI)
    with pytest.raises(AnalysisError, match="no corner ss"):
        pda.analyse(synthetic_blocks(), {"tt": 1.0})
    with pytest.raises(AnalysisError, match="no corner warm"):
        pda.analyse(synthetic_blocks(corner="warm"))


# Peak distortion

def test_two_cursor_pulse():
    print("pda: a main cursor of 100 mV and a second post-cursor of 30 mV leave a 140 mV eye, either sign")
    curve = pda.SummerCurve(np.linspace(-0.5, 0.5, 11), np.linspace(-0.5, 0.5, 11))
    for second in (30e-3, -30e-3):
        table = np.array([[0.0, 100e-3, 0.0, second, 0.0]])
        main, h1, others = pda.peak_distortion(table, pre=1)
        one, zero = pda.worst_levels(curve, main, h1, others, 0.0)
        assert one[0] == pytest.approx(70e-3)
        assert zero[0] == pytest.approx(-70e-3)


def tanh_curve():
    curve_in = np.linspace(-0.6, 0.6, 1201)
    return pda.SummerCurve(curve_in, 0.2 * np.tanh(curve_in / 0.2))


def test_curve_acts_on_the_sum():
    print("pda: a compressive curve acts on the summed worst level, not on each cursor")
    curve = tanh_curve()
    one, zero = pda.worst_levels(curve, np.array([0.1]), np.array([0.0]), np.array([0.03]), 0.0)
    assert (one - zero)[0] == pytest.approx(0.4 * math.tanh(0.35), abs=0.02e-3)
    cursor_by_cursor = 0.4 * (math.tanh(0.5) - math.tanh(0.15))
    assert abs((one - zero)[0] - cursor_by_cursor) > 5e-3


@pytest.mark.parametrize("top", [True, False])
def test_wobbling_curve_is_read_pessimistically(top):
    print(f"pda: a 0.5 mV dip at the {'top' if top else 'bottom'} of the summer curve costs the one or the zero")
    curve_in = [-0.5, -0.49, -0.48, 0, 0.48, 0.49, 0.5]
    if top:
        curve_out = [-0.2500, -0.2495, -0.2490, 0, 0.2490, 0.2500, 0.2495]
    else:
        curve_out = [-0.2495, -0.2500, -0.2490, 0, 0.2490, 0.2495, 0.2500]
    curve = pda.SummerCurve(curve_in, curve_out)
    one, zero = pda.worst_levels(curve, np.array([0.49]), np.array([0.0]), np.array([0.0]), 0.0)
    assert one[0] == pytest.approx(0.2495, abs=1e-9)
    assert zero[0] == pytest.approx(-0.2495, abs=1e-9)
    assert curve(0.49 if top else -0.49) == pytest.approx(0.25 if top else -0.25, abs=1e-9)


@pytest.mark.parametrize("miss", [3e-3, -3e-3])
def test_worst_previous_bit_either_way(miss):
    print(f"pda: the tap {miss * 1e3:+.0f} mV off the summer's h1 costs that much on each level")
    curve = tanh_curve()
    main, h1 = np.array([0.1]), np.array([0.04])
    h1_out = pda.summer_h1(curve, main, h1)
    mean = (curve(0.14) + curve(0.06)) / 2
    one, zero = pda.worst_levels(curve, main, h1, np.array([0.0]), h1_out + miss)
    assert one[0] == pytest.approx(mean - 3e-3, abs=1e-6)
    assert zero[0] == pytest.approx(-mean + 3e-3, abs=1e-6)


def test_nearest_tap_either_side():
    print("pda: the nearest tap code is taken from below and from above")
    levels = [2e-3 * k for k in range(32)]
    assert pda.nearest_tap(21.5e-3, levels) == 11
    assert pda.nearest_tap(20.5e-3, levels) == 10
    assert pda.nearest_tap(-4e-3, levels) == 0
    assert pda.nearest_tap(90e-3, levels) == 31


def test_tap_step_takes_the_larger_neighbour():
    print("pda: the h1 step at a code is the larger of its two neighbouring steps, either side")
    assert pda.tap_step([0, 1e-3, 4e-3, 5e-3], 1) == pytest.approx(3e-3)
    assert pda.tap_step([0, 3e-3, 4e-3, 5e-3], 1) == pytest.approx(3e-3)
    assert pda.tap_step([0, 3e-3, 4e-3, 5e-3], 0) == pytest.approx(3e-3)
    assert pda.tap_step([0, 3e-3, 4e-3, 6e-3], 3) == pytest.approx(2e-3)


def test_offset_takes_the_worse_half():
    print("pda: the smaller half of an uneven eye sets the margin, whichever half it is")
    budget = {"noise": 7e-3, "offset": 6e-3}
    assert pda.half_margin(np.array([50e-3]), np.array([-30e-3]), budget)[0] == pytest.approx(17e-3)
    assert pda.half_margin(np.array([30e-3]), np.array([-50e-3]), budget)[0] == pytest.approx(17e-3)


# Contour

def test_contour_width_of_a_triangle():
    print("pda: a margin triangle of 10 mV falling 1 mV a ps is 20 ps wide")
    phases = np.arange(-50, 51) * 1e-12
    margin = 10e-3 - 1e-3 * np.abs(phases * 1e12)
    assert pda.contour_width(phases, margin) == pytest.approx(20e-12, abs=1e-15)
    assert pda.contour_width(phases, margin - 20e-3) == 0.0


@pytest.mark.parametrize("side", [-1, 1])
def test_contour_keeps_to_the_widest_margin(side):
    print(f"pda: a smaller open span on the {'left' if side < 0 else 'right'} is not counted")
    phases = np.arange(-50, 51) * 1e-12
    margin = 10e-3 - 1e-3 * np.abs(phases * 1e12)
    margin += np.maximum(0, 4e-3 - 1e-3 * np.abs(phases * 1e12 - side * 30)) * 5
    assert pda.contour_width(phases, margin) == pytest.approx(20e-12, abs=1e-15)


def test_contour_at_the_sweep_end_fails():
    print("pda: a contour that reaches the end of the sweep cannot be measured")
    phases = np.arange(0, 51) * 1e-12
    with pytest.raises(AnalysisError):
        pda.contour_width(phases, 10e-3 - 1e-3 * np.abs(phases * 1e12))


# Summer pole

def test_summer_pole_step():
    print("pda: a step through the summer pole reaches 1 - exp(-t / tau), on an uneven grid")
    bandwidth = 14e9
    tau = 1 / (2 * math.pi * bandwidth)
    time = np.concatenate([np.linspace(0, 10e-12, 11), np.linspace(10.5e-12, 100e-12, 40)])
    step = np.interp(time, [0, 10e-12, 10.001e-12, 1], [0, 0, 1, 1])
    out = pda.summer_pole(time, step, bandwidth)
    for after in (tau, 2 * tau, 4 * tau):
        expected = 1 - math.exp(-after / tau)
        assert np.interp(10.001e-12 + after, time, out) == pytest.approx(expected, abs=0.01)
    assert np.interp(10e-12 + tau, time, pda.summer_pole(time, step, 2 * bandwidth)) > 0.8


def test_cursor_line_names_each_cursor():
    print("pda: the cursor report names h-3 to h4 and sums the rest by magnitude")
    eye = eye_stub(0, 0.1, 50e-3)
    eye.pre = 4
    eye.cursors = np.array([-1, 0, 0, 2, 100, 40, -10, 5, 3, -2, 1]) * 1e-3
    line = pda.cursor_line(eye)
    assert line == "h-3 0.0, h-2 0.0, h-1 2.0, main 100.0, h1 40.0, h2 -10.0, h3 5.0, h4 3.0, others 4.0"


# Boost pick

def eye_stub(code, margin, height):
    return pda.CodeEye(code=code, best_phase=0.0, eye_height=height, tap_code=0, h1=0.0, phases=None, one=None,
                       zero=None, margin=None, budget={}, width=0.0, timing_margin=margin, cursors=None,
                       pre=3, settled=0.0)


def test_pick_widest_margin_either_order():
    print("pda: the widest margin wins in either order, and a tie goes to the taller eye")
    assert pda.pick_code([eye_stub(2, 0.20, 50e-3), eye_stub(5, 0.15, 90e-3)]) == 2
    assert pda.pick_code([eye_stub(2, 0.15, 90e-3), eye_stub(5, 0.20, 50e-3)]) == 5
    assert pda.pick_code([eye_stub(2, 0.20, 50e-3), eye_stub(5, 0.20, 60e-3)]) == 5
    assert pda.pick_code([eye_stub(2, 0.20, 60e-3), eye_stub(5, 0.20, 50e-3)]) == 2


@pytest.mark.parametrize("better", [3, 5])
def test_analysis_picks_the_open_code(better):
    print(f"pda: a pulse 20 % taller at code {better} is the pick")
    pulses = {code: triangle_pulse(height=30e-3 if code == better else 25e-3) for code in range(8)}
    analysis = pda.analyse(synthetic_blocks(pulses))
    assert analysis.pick == better
    assert analysis.codes[better].timing_margin > analysis.codes[better ^ 1].timing_margin + 0.05


# Garbled input

@pytest.mark.parametrize("change, message", [
    ({"summer_curve_out": (2 * np.linspace(-0.5, 0.5, 101))[::-1].tolist()}, "must rise"),
    ({"summer_curve_out": (2 * np.linspace(-0.5, 0.5, 101) + 0.03 * (np.arange(101) % 2)).tolist()}, "must rise"),
    ({"summer_curve_in": np.linspace(0.5, -0.5, 101).tolist()}, "input points"),
    ({"summer_curve_in": np.linspace(-0.02, 0.02, 101).tolist(),
      "summer_curve_out": (2 * np.linspace(-0.02, 0.02, 101)).tolist()}, "outside the summer curve"),
    ({"summer_gain": 4.0}, "slope at zero"),
    ({"noise_rms": 0.0}, "noise_rms"),
    ({"summer_bandwidth_hz": -1e9}, "summer_bandwidth_hz"),
    ({"loop_corner_hz": 0.0}, "loop_corner_hz"),
    ({"loop_corner_hz": -1e6}, "loop_corner_hz"),
    ({"sensitivity": -1e-3}, "sensitivity"),
    ({"tap_level": [-2e-3 * k for k in range(32)]}, "tap levels"),
    ({"pulse": {code: (-triangle_pulse()).tolist() for code in range(8)}}, "swapped"),
    ({"pulse_time": TIME[:3000].tolist(), "pulse": {code: triangle_pulse()[:3000].tolist() for code in range(8)}},
     "post-cursors"),
])
def test_garbled_blocks_fail(change, message):
    print(f"pda: garbled figures fail ({message})")
    with pytest.raises(AnalysisError, match=message):
        pda.analyse(synthetic_blocks(**change))


def test_garbled_file_fails(tmp_path):
    print("pda: a missing, truncated or incomplete blocks.json fails")
    path = tmp_path / "blocks.json"
    with pytest.raises(FileNotFoundError):
        pda.analyse(Blocks.load(path))
    synthetic_blocks().save(path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(BlocksError):
        Blocks.load(path)
    for name in ("noise_rms", "loop_corner_hz"):
        figures = json.loads(text)
        del figures[name]
        path.write_text(json.dumps(figures))
        with pytest.raises(BlocksError, match=f"no {name}"):
            Blocks.load(path)
    figures = json.loads(text)
    figures["pulse"]["3"][100] = float("nan")
    path.write_text(json.dumps(figures))
    with pytest.raises(BlocksError):
        Blocks.load(path)


def test_analysis_of_one_code_holds_that_code_alone():
    print("pda: blocks with code 3's pulse alone give code 3's eye, the pick 3, and no eye at another code")
    pulses = {code: triangle_pulse() for code in range(8)}
    every = pda.analyse(synthetic_blocks(pulses))
    one = pda.analyse(synthetic_blocks(pulses, pulse={3: triangle_pulse().tolist()}))
    assert [eye.code for eye in one.codes] == [3] and one.pick == 3 and one.chosen.code == 3
    assert one.eye(3).eye_height == pytest.approx(every.eye(3).eye_height, rel=1e-12)
    assert every.eye(5).code == 5
    with pytest.raises(AnalysisError):
        one.eye(4)


@pytest.mark.parametrize("pulse", [{}, {8: triangle_pulse().tolist()}])
def test_blocks_without_a_valid_code_fail(pulse):
    print(f"blocks: pulses at codes {sorted(pulse)} are refused")
    with pytest.raises(BlocksError):
        synthetic_blocks(pulse=pulse)
