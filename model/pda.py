# Peak-distortion analysis

import argparse
import math
from dataclasses import dataclass, field

import numpy as np

from model import latch_memory
from model.blocks import Blocks

Q_1E12 = 7.03
TRIMMED_OFFSET = 6e-3
PHASE_STEP = 1e-12
PRE_CURSORS = 3
POST_CURSORS = 30
GAIN_AGREEMENT = 1.25
CURVE_FALL = 0.02
MARGIN_TIE_UI = 1e-4
LONGEST_RUN = 31


class AnalysisError(ValueError):
    """Block figures that the analysis cannot use, or a result that it cannot decide."""


@dataclass
class CodeEye:
    """The eye of one boost code at the summer output."""

    code: int
    best_phase: float
    eye_height: float
    tap_code: int
    h1: float
    phases: np.ndarray
    one: np.ndarray
    zero: np.ndarray
    margin: np.ndarray
    budget: dict
    width: float
    timing_margin: float
    cursors: np.ndarray
    pre: int
    settled: float

    def voltage_margin(self):
        """Largest margin of the worse half over the phases, after the budget."""
        return float(self.margin.max())


@dataclass
class Analysis:
    corner: str
    codes: list
    pick: int
    jitter_rms: float
    noise_rms: float
    unit_interval: float
    loop_corner_hz: float
    offset: float = TRIMMED_OFFSET
    timing_terms: dict = field(default_factory=dict)

    @property
    def chosen(self):
        return self.eye(self.pick)

    def eye(self, code):
        """The eye of a boost code; a code that the blocks hold no pulse for fails."""
        for eye in self.codes:
            if eye.code == code:
                return eye
        raise AnalysisError(f"the analysis holds no eye at boost code {code}")


# Summer small-signal pole

def summer_pole(time, signal, bandwidth):
    """The signal through a single pole of unit DC gain, exact for a piecewise-linear input on any time grid."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if bandwidth <= 0:
        raise AnalysisError("the summer bandwidth must be positive")
    if np.any(np.diff(time) <= 0):
        raise AnalysisError("the pulse's time axis must rise")
    tau = 1 / (2 * math.pi * bandwidth)
    output = np.empty_like(signal)
    output[0] = signal[0]
    for i in range(len(time) - 1):
        h = time[i + 1] - time[i]
        decay = math.exp(-h / tau)
        slope = (signal[i + 1] - signal[i]) / h
        output[i + 1] = signal[i + 1] - slope * tau + (output[i] - signal[i] + slope * tau) * decay
    return output


# Summer static curve

class SummerCurve:
    """The data summer's static transfer from the front-end output difference to its own output difference.

    A saturated summer's curve can wobble by a fraction of a millivolt at the ends of the sweep. The worst one is
    therefore read from the curve's lower envelope (its least value at or above a level) and the worst zero from
    its upper envelope, which is exact for a rising curve and pessimistic for any other.
    """

    def __init__(self, curve_in, curve_out):
        self.curve_in = np.asarray(curve_in, dtype=float)
        self.curve_out = np.asarray(curve_out, dtype=float)
        if np.any(np.diff(self.curve_in) <= 0):
            raise AnalysisError("the summer curve's input points must rise")
        if not self.curve_in[0] < 0 < self.curve_in[-1]:
            raise AnalysisError("the summer curve must span zero input")
        fall = -np.minimum(np.diff(self.curve_out), 0).sum()
        span = self.curve_out[-1] - self.curve_out[0]
        if span <= 0 or fall > CURVE_FALL * span:
            raise AnalysisError(f"the summer curve falls by {fall * 1e3:.2f} mV over a {span * 1e3:.1f} mV span; "
                                "it must rise")
        self.lower_out = np.minimum.accumulate(self.curve_out[::-1])[::-1]
        self.upper_out = np.maximum.accumulate(self.curve_out)

    def _inside(self, level):
        level = np.asarray(level, dtype=float)
        if level.size and (level.min() < self.curve_in[0] or level.max() > self.curve_in[-1]):
            worst = max(-level.min(), level.max())
            raise AnalysisError(f"a level of {worst * 1e3:.1f} mV at the front-end output lies outside the summer "
                                f"curve ({self.curve_in[0] * 1e3:.0f} to {self.curve_in[-1] * 1e3:.0f} mV)")
        return level

    def __call__(self, level):
        return np.interp(self._inside(level), self.curve_in, self.curve_out)

    def lower(self, level):
        return np.interp(self._inside(level), self.curve_in, self.lower_out)

    def upper(self, level):
        return np.interp(self._inside(level), self.curve_in, self.upper_out)

    def slope_at_zero(self):
        return float(np.interp(0.0, self.curve_in[:-1], np.diff(self.curve_out) / np.diff(self.curve_in)))


# Cursors

def cursor_counts(time, pulse, unit_interval):
    """Pre- and post-cursors that the record holds around the pulse's peak."""
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise AnalysisError("the pulse has no positive peak; its sign may be swapped")
    pre = int((time[peak] - time[0]) // unit_interval)
    post = int((time[-1] - time[peak]) // unit_interval)
    if pre < PRE_CURSORS or post < POST_CURSORS:
        raise AnalysisError(f"the pulse record holds {pre} pre-cursors and {post} post-cursors around its peak; "
                            f"{PRE_CURSORS} and {POST_CURSORS} are needed")
    return time[peak], pre, post


def cursors(time, pulse, phases, unit_interval, pre, post):
    """Cursor k of each phase in column k + pre. A cursor beyond the record counts as zero."""
    offsets = unit_interval * np.arange(-pre, post + 1)
    instants = np.asarray(phases, dtype=float)[:, None] + offsets[None, :]
    return np.interp(instants, time, pulse, left=0.0, right=0.0)


# Peak distortion

def summer_h1(curve, main, h1):
    """h1 as the tap must cancel it at the summer output, where sign-sign LMS on e * d[n-1] settles."""
    return (curve(main + h1) - curve(main - h1)) / 2


def nearest_tap(h1, tap_level):
    return int(np.argmin(np.abs(np.asarray(tap_level) - h1)))


def worst_levels(curve, main, h1, distortion, tap):
    """Lowest one and highest zero at the summer output.

    The cursors add at the front-end output, which is linear, and the summer's curve acts on their sum. The tap
    subtracts at the summer output, so with a compressive curve its cancellation depends on the level.
    """
    one = np.minimum(curve.lower(main + h1 - distortion) - tap, curve.lower(main - h1 - distortion) + tap)
    zero = np.maximum(curve.upper(-main + h1 + distortion) - tap, curve.upper(-main - h1 + distortion) + tap)
    return one, zero


def peak_distortion(cursor_table, pre):
    """Main cursor, first post-cursor, and the sum of the magnitudes of every other cursor."""
    main = cursor_table[:, pre]
    h1 = cursor_table[:, pre + 1]
    others = np.abs(cursor_table).sum(axis=1) - np.abs(main) - np.abs(h1)
    return main, h1, others


# Budget and contour

def tap_step(tap_level, code):
    """The larger of the two DAC steps beside a tap code."""
    levels = np.asarray(tap_level)
    steps = [abs(levels[k + 1] - levels[k]) for k in (code - 1, code) if 0 <= k < len(levels) - 1]
    return max(steps)


def run_droop(level, corner_hz, unit_interval, run=LONGEST_RUN):
    """Fall of a run's settled level through the offset loop's first-order high-pass by the run's last bit.

    Every cursor adds during a long run, so the level that droops is the sum of the cursors (the settled step),
    not the main cursor alone. The loop's correction is taken as zero when the run starts.
    """
    if corner_hz <= 0:
        raise AnalysisError("loop_corner_hz must be positive")
    return level * (1 - math.exp(-2 * math.pi * corner_hz * run * unit_interval))


def voltage_budget(blocks, tap_code, droop, memory):
    """What each half of the eye must hold at the decision level.

    The sensitivity is measured with the npn13G2's self-heating off, so the latch's thermal memory after a run of
    equal decisions, measured with it on, is added as a term of its own.
    """
    try:
        thermal = latch_memory.thermal_term(blocks.corner, memory)
    except latch_memory.LatchMemoryError as failure:
        raise AnalysisError(str(failure)) from failure
    return {
        "noise": Q_1E12 * blocks.noise_rms,
        "offset": TRIMMED_OFFSET,
        "sensitivity": blocks.sensitivity,
        "thermal": thermal,
        "half_step": tap_step(blocks.tap_level, tap_code) / 2,
        "residual": blocks.h1_residual * blocks.tap_level[tap_code],
        "droop": droop,
    }


def half_margin(one, zero, budget):
    """Margin of the worse half of the eye after the budget, with the threshold moved by the offset either way."""
    return np.minimum(one, -zero) - sum(budget.values())


def contour_width(phases, margin):
    """Width of the contiguous span of phases around the largest margin where the margin is not negative."""
    phases = np.asarray(phases, dtype=float)
    margin = np.asarray(margin, dtype=float)
    centre = int(np.argmax(margin))
    if margin[centre] < 0:
        return 0.0
    left = centre
    while left > 0 and margin[left - 1] >= 0:
        left -= 1
    right = centre
    while right < len(margin) - 1 and margin[right + 1] >= 0:
        right += 1
    if left == 0 or right == len(margin) - 1:
        raise AnalysisError("the eye's contour reaches the end of the phase sweep")
    before, after = left - 1, right + 1
    start = phases[before] - (phases[left] - phases[before]) * margin[before] / (margin[left] - margin[before])
    stop = phases[right] + (phases[after] - phases[right]) * margin[right] / (margin[right] - margin[after])
    return stop - start


def timing_terms(blocks):
    jitter = math.hypot(blocks.bench_jitter_rms, blocks.clock_jitter_rms)
    return {"jitter": 2 * Q_1E12 * jitter, "duty": blocks.duty_error, "skew": blocks.skew}


# Checks on the block figures

def check_blocks(blocks, curve):
    for name in ("noise_rms", "summer_bandwidth_hz", "summer_gain", "loop_corner_hz"):
        if getattr(blocks, name) <= 0:
            raise AnalysisError(f"{name} must be positive")
    for name in ("sensitivity", "h1_residual", "clock_jitter_rms", "bench_jitter_rms", "duty_error", "skew"):
        if getattr(blocks, name) < 0:
            raise AnalysisError(f"{name} must not be negative")
    if blocks.tap_level[-1] <= blocks.tap_level[0]:
        raise AnalysisError("the tap levels must rise with the code")
    ratio = curve.slope_at_zero() / blocks.summer_gain
    if not 1 / GAIN_AGREEMENT <= ratio <= GAIN_AGREEMENT:
        raise AnalysisError(f"the summer curve's slope at zero is {ratio:.2f} times summer_gain")


# Analysis of one corner

def code_eye(blocks, curve, code, memory):
    unit = blocks.unit_interval
    time = np.asarray(blocks.pulse_time, dtype=float)

    # apply the summer pole
    pulse = summer_pole(time, blocks.pulse[code], blocks.summer_bandwidth_hz)
    peak, pre, post = cursor_counts(time, pulse, unit)

    # sweep the phase over a UI each side
    phases = peak + PHASE_STEP * np.arange(-round(unit / PHASE_STEP), round(unit / PHASE_STEP) + 1)
    table = cursors(time, pulse, phases, unit, pre, post)
    main, h1, others = peak_distortion(table, pre)

    # follow the adapted tap with the phase
    h1_out = summer_h1(curve, main, h1)
    taps = np.array([nearest_tap(value, blocks.tap_level) for value in h1_out])
    one, zero = worst_levels(curve, main, h1, others, np.asarray(blocks.tap_level)[taps])
    best = int(np.argmax(one - zero))

    # hold the tap of the best phase
    tap_code = int(taps[best])
    one, zero = worst_levels(curve, main, h1, others, blocks.tap_level[tap_code])

    # take the longest run's droop at the summer output
    # The small-signal slope is the largest of a compressive curve, so the droop is not underestimated.
    settled = abs(float(table[best].sum())) * curve.slope_at_zero()
    droop = run_droop(settled, blocks.loop_corner_hz, unit)
    budget = voltage_budget(blocks, tap_code, droop, memory)
    margin = half_margin(one, zero, budget)

    # take the contour and the timing margin
    width = contour_width(phases, margin)
    timing = (width - sum(timing_terms(blocks).values())) / unit
    return CodeEye(code=code, best_phase=float(phases[best]), eye_height=float(one[best] - zero[best]),
                   tap_code=tap_code, h1=float(h1_out[best]), phases=phases, one=one, zero=zero, margin=margin,
                   budget=budget, width=width, timing_margin=timing, cursors=table[best], pre=pre,
                   settled=settled)


def pick_code(eyes):
    """The code of the widest margin. Margins within MARGIN_TIE_UI tie, and the taller eye wins."""
    widest = max(eye.timing_margin for eye in eyes)
    tied = [eye for eye in eyes if eye.timing_margin >= widest - MARGIN_TIE_UI]
    return max(tied, key=lambda eye: eye.eye_height).code


def analyse(blocks, memory=None):
    """The eye of every boost code; memory maps a corner to its latch thermal memory in mV (the table if None)."""
    curve = SummerCurve(blocks.summer_curve_in, blocks.summer_curve_out)
    check_blocks(blocks, curve)
    if memory is None:
        try:
            memory = latch_memory.load()
        except latch_memory.LatchMemoryError as failure:
            raise AnalysisError(str(failure)) from failure
    eyes = [code_eye(blocks, curve, code, memory) for code in sorted(blocks.pulse)]
    return Analysis(corner=blocks.corner, codes=eyes, pick=pick_code(eyes),
                    jitter_rms=math.hypot(blocks.bench_jitter_rms, blocks.clock_jitter_rms),
                    noise_rms=blocks.noise_rms, unit_interval=blocks.unit_interval,
                    loop_corner_hz=blocks.loop_corner_hz, timing_terms=timing_terms(blocks))


# Report

def assumptions(analysis):
    return (f"the 1e-12 estimate assumes noise {analysis.noise_rms * 1e3:.3f} mV rms at the summer output "
            f"(Q of {Q_1E12}), a trimmed offset of {analysis.offset * 1e3:.0f} mV (the specification's bound, assumed, "
            f"not measured) and jitter {analysis.jitter_rms * 1e12:.3f} ps rms; a rate from the model is an estimate")


def cursor_line(eye):
    """The cursors of the best phase at the front-end output from h-3 to h4, and the others summed by magnitude."""
    first = eye.pre - PRE_CURSORS
    shown = eye.cursors[first:eye.pre + 5]
    names = [f"h{k}" if k else "main" for k in range(-PRE_CURSORS, 5)]
    rest = np.abs(eye.cursors).sum() - np.abs(shown).sum()
    return ", ".join(f"{name} {value * 1e3:.1f}" for name, value in zip(names, shown)) + f", others {rest * 1e3:.1f}"


def summary(analysis):
    lines = []
    for eye in analysis.codes:
        lines.append(f"code {eye.code}: eye {eye.eye_height * 1e3:.1f} mV at {eye.best_phase * 1e12:.0f} ps, "
                     f"h1 {eye.h1 * 1e3:.1f} mV on tap code {eye.tap_code}, 1e-12 width {eye.width * 1e12:.1f} ps "
                     f"({eye.voltage_margin() * 1e3:+.1f} mV a side at best), margin {eye.timing_margin:.3f} UI")
    chosen = analysis.chosen
    lines.append(f"cursors of code {chosen.code} at the front-end output (mV): {cursor_line(chosen)}")
    terms = ", ".join(f"{name} {value * 1e3:.2f}" for name, value in chosen.budget.items())
    lines.append(f"budget a side at code {chosen.code} (mV): {terms}")
    fraction = run_droop(1.0, analysis.loop_corner_hz, analysis.unit_interval)
    lines.append(f"droop of a {LONGEST_RUN}-bit run at code {chosen.code} through the offset loop's "
                 f"{analysis.loop_corner_hz * 1e-6:.3g} MHz high-pass: {chosen.budget['droop'] * 1e3:.2f} mV, "
                 f"{fraction * 100:.2f} % of the settled {chosen.settled * 1e3:.1f} mV at the summer output")
    terms = ", ".join(f"{name} {value * 1e12:.2f}" for name, value in analysis.timing_terms.items())
    lines.append(f"timing deductions (ps): {terms}")
    lines.append(f"pick: boost code {analysis.pick}")
    return lines


def plot_margin(analysis, path):
    """Voltage margin of the worse half against phase, each code thin and the chosen one bold."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from model.plots import save_small

    chosen = analysis.chosen
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=90)
    others = [eye for eye in analysis.codes if eye.code != chosen.code]
    for index, eye in enumerate(others):
        axes.plot(eye.phases * 1e12, eye.margin * 1e3, color="0.7", linewidth=0.6,
                  label="other boost codes" if index == 0 else None)
    if chosen.width > 0:
        label = f"boost {chosen.code}, {chosen.width * 1e12:.1f} ps wide, margin {chosen.timing_margin:.3f} UI"
    else:
        label = f"boost {chosen.code}, closed by {-chosen.voltage_margin() * 1e3:.1f} mV a side"
    axes.plot(chosen.phases * 1e12, chosen.margin * 1e3, color="tab:blue", linewidth=1.5, label=label)
    axes.axhline(0, color="tab:red", linewidth=0.8)
    top = max(eye.margin.max() for eye in analysis.codes) * 1e3
    axes.set_ylim(min(top, 0.0) - 50.0, max(top, 0.0) + 10.0)
    span = 0.6 * analysis.unit_interval
    axes.set_xlim((chosen.best_phase - span) * 1e12, (chosen.best_phase + span) * 1e12)
    axes.set_xlabel("sampling phase after the bit's start at the driver (ps)")
    axes.set_ylabel("margin at 1e-12 (mV)")
    axes.set_title(f"Eye margin against phase, {analysis.corner} (model)", fontsize=10)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(True, linewidth=0.3)
    save_small(figure, path)


def main():
    parser = argparse.ArgumentParser(description="peak-distortion analysis of one corner's block figures")
    parser.add_argument("blocks", help="blocks.json written by the model bench")
    parser.add_argument("--plot", help="write the margin against phase here")
    arguments = parser.parse_args()
    print(f"pda: reading {arguments.blocks}", flush=True)
    analysis = analyse(Blocks.load(arguments.blocks))
    print(f"pda: {assumptions(analysis)}")
    for line in summary(analysis):
        print(f"pda: {line}")
    if arguments.plot:
        plot_margin(analysis, arguments.plot)
        print(f"pda: wrote {arguments.plot}")


if __name__ == "__main__":
    main()
