# Blocks of the logic bench

import argparse
import json
import math
from dataclasses import asdict
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from model import bitwise, pda
from model.blocks import BOOST_CODES, DLEV_CODES, TAP_CODES, TRIM_CODES, Blocks

OUTPUT = Path(__file__).with_name("blocks_logic.json")
COMMAND = "python3 -m tests.cases.blocks_logic"

# Figures of the tt lane bench on the landed codes (schematic)
PHASE = 4.1e-9
MAIN = 110.7e-3
H1 = 41.2e-3
PEAK_DISTORTION_EYES = [147e-3, 100e-3, 77e-3, 72e-3, 61e-3, 56e-3, 52e-3, 48e-3]
TAP_STEP = 3.7e-3
ERROR_TAP_STEP = 2.33e-3
TRIM_STEP = 1.8e-3
DLEV_STEP = 3.6e-3
ERROR_GAIN = 5 / 8
INSERTION_DELAY = 8.5e-12

# Assumed where the lane has no figure yet
SUMMER_GAIN = 1.0
SUMMER_LIMIT = 0.33
BANDWIDTH = 16e9
PRE = [0.5e-3, 1.5e-3, 4.0e-3]
TAIL_RATIO = 0.6
CODE_TO_Q = 4 * bitwise.WORD_PERIOD

# Case input, not a measurement
# The offset loop's corner lies inside offset_loop's target of 1 MHz or less, so the PRBS31 case sees a droop
# that the cell may have.
LOOP_CORNER = 0.5e6

UI = 100e-12
TIME_STEP = 5e-12
RECORD = 8e-9


def cursors_of(code):
    """Summer-output cursors -3 to 40 of one boost code: the recorded main and h1, the rest scaled to its eye."""
    residual = MAIN - PEAK_DISTORTION_EYES[code] / 2
    scale = residual / (MAIN - PEAK_DISTORTION_EYES[0] / 2)
    tail = TAIL_RATIO ** np.arange(bitwise.POST_CURSORS - 1)
    post = tail / tail.sum() * (MAIN - PEAK_DISTORTION_EYES[0] / 2 - sum(PRE))
    values = np.concatenate([np.array(PRE) * scale, [MAIN, H1], post * scale,
                             np.zeros(40 - bitwise.POST_CURSORS)])
    return np.arange(-3, 41), values


def front_end_pulse(time, index, values):
    """The front end's pulse whose small-signal summer output through the pole has the given cursors."""
    knots = np.concatenate([[-8, -6, -4], index, [44, 48]])
    levels = np.concatenate([[0, 0, 0], values, [0, 0]]) / SUMMER_GAIN
    shape = PchipInterpolator(PHASE + knots * UI, levels, extrapolate=False)
    settled = np.nan_to_num(shape(time))
    slope = np.nan_to_num(shape.derivative()(time))
    return settled + slope / (2 * math.pi * BANDWIDTH)


def pulses(time):
    """Pulses of every boost code, corrected twice for the pole's error between the record's points."""
    found = {}
    for code in range(BOOST_CODES):
        index, target = cursors_of(code)
        aimed = target.copy()
        for _ in range(3):
            pulse = front_end_pulse(time, index, aimed)
            through = bitwise.one_pole(time, pulse, BANDWIDTH)
            achieved = np.interp(PHASE + index * UI, time, through) * SUMMER_GAIN
            aimed = aimed + target - achieved
        found[code] = list(pulse)
    return found


def standin():
    """Blocks built from the tt lane figures, with the assumptions above where the lane has none."""
    time = np.arange(0.0, RECORD + TIME_STEP / 2, TIME_STEP)
    curve_in = np.linspace(-0.6, 0.6, 121)
    curve_out = SUMMER_LIMIT * np.tanh(SUMMER_GAIN * curve_in / SUMMER_LIMIT)
    codes = np.arange(TRIM_CODES) - TRIM_CODES // 2
    notes = {
        "generator": COMMAND,
        "source": "stand-in built from the tt lane figures (schematic): 110.7 mV main cursor and 41.2 mV h1 at the "
                  "summer output at boost 0 and 4100 ps, the peak-distortion eyes of boost codes 0 to 7, a 3.7 mV "
                  "tap step on the data summers and 2.33 mV on the error summer, a trim step near 1.8 mV, a dLev "
                  "step near 3.6 mV referred to the data summer, 8.5 ps of clock insertion delay",
        "assumed": "summer gain 1 with a tanh curve limiting at 330 mV, error summer at 5/8 of it, one pole at 16 GHz, "
                   "pre-cursors of 0.5, 1.5 and 4 mV and a tail falling by 0.6 a UI scaled to each code's eye, noise "
                   "1 mV rms, the timing budget's jitter, duty error and skew, 2 % h1 residual, code-to-q four "
                   "words, no systematic offsets",
        "loop_corner_hz": "case input of 0.5 MHz, inside the offset loop's target corner of 1 MHz or less, not a "
                          "measurement",
    }
    return Blocks(
        corner="tt", pulse_time=list(time),
        pulse=pulses(time),
        summer_gain=SUMMER_GAIN, summer_bandwidth_hz=BANDWIDTH,
        summer_curve_in=list(curve_in), summer_curve_out=list(curve_out),
        error_curve_out=list(ERROR_GAIN * curve_out),
        noise_rms=1.0e-3, clock_jitter_rms=0.3e-12, duty_error=2e-12, skew=3e-12, sensitivity=5e-3,
        h1_residual=0.02,
        tap_level=list(TAP_STEP * np.arange(TAP_CODES)),
        trim_level=list(TRIM_STEP * codes),
        error_tap_level=list(ERROR_TAP_STEP * np.arange(TAP_CODES)),
        error_trim_level=list(TRIM_STEP * codes),
        dlev_level=list(DLEV_STEP * ERROR_GAIN * np.arange(DLEV_CODES)),
        offset={"even": 0.0, "odd": 0.0, "error": 0.0},
        code_to_q=CODE_TO_Q, insertion_delay=INSERTION_DELAY, loop_corner_hz=LOOP_CORNER, notes=notes)


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value


def write(blocks, path):
    """Write the blocks compactly, and read them back to check that the model can use them."""
    Path(path).write_text(json.dumps(rounded(asdict(blocks)), separators=(",", ":")) + "\n")
    return Blocks.load(path)


def main():
    parser = argparse.ArgumentParser(description="write the blocks that the logic bench runs on")
    parser.add_argument("--blocks", help="a blocks.json from the model bench; without it the stand-in is built")
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args()

    # build or read the blocks
    if arguments.blocks:
        print(f"blocks_logic: reading {arguments.blocks}", flush=True)
        blocks = Blocks.load(arguments.blocks)
        blocks.notes = {**blocks.notes, "generator": f"{COMMAND} --blocks {Path(arguments.blocks).name}"}
    else:
        print("blocks_logic: building the stand-in from the tt lane figures", flush=True)
        blocks = standin()

    # write and check
    blocks = write(blocks, arguments.out)
    model = bitwise.Model(blocks)
    gain = model.gain()
    analysis = pda.analyse(blocks)
    for code in range(BOOST_CODES):
        first, values = model.cursors(code, PHASE)
        values = values[:bitwise.POST_CURSORS - first + 1] * gain
        eye = 2 * (values[-first] - np.abs(np.delete(values, [-first, 1 - first])).sum())
        print(f"blocks_logic: boost {code} at {PHASE * 1e12:.0f} ps: small-signal main {values[-first] * 1e3:.1f} mV, "
              f"h1 {values[1 - first] * 1e3:.1f} mV, peak-distortion eye {eye * 1e3:.1f} mV; the model's best phase "
              f"{analysis.codes[code].best_phase * 1e12:.0f} ps", flush=True)
    print(f"blocks_logic: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
