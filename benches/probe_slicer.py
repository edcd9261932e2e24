# Slicer, DAC and clock probes

import numpy as np

from benches import cpu, rig, sampling
from model import spice
from model.prbs import pwl_card
from model.blocks import DLEV_CODES, TAP_CODES, TRIM_CODES
from model.measure import MeasurementError, crossings, sample

LATCH_SWING = 0.24
DAC_PINS = {"xtrim_e": "te", "xtrim_o": "to", "xtrim_x": "tx", "xtap_e": "he", "xtap_o": "ho", "xtap_x": "hx",
            "xdlev": "dl"}
PIN_WIDTHS = {"te": 6, "to": 6, "tx": 6, "he": 5, "ho": 5, "hx": 5, "dl": 6}
SUMMERS = {"even": "xslice_e", "odd": "xslice_o", "error": "xslice_x"}


# Deck pieces

def wired_codes(rig_text):
    """The slicer rig with each DAC's code inputs on pins of their own (te0, he3, dl5 as in rx_lane)."""
    lines = rig_text.splitlines()
    for instance, prefix in DAC_PINS.items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(found) != 1:
            raise spice.SimulationError(f"the slicer rig has no single {instance}")
        words = lines[found[0]].split()
        width = PIN_WIDTHS[prefix]
        if words[1:width + 1] != ["z"] * width:
            raise spice.SimulationError(f"{instance} in the slicer rig does not tie its {width} code inputs to z")
        words[1:width + 1] = [f"{prefix}{bit}" for bit in range(width)]
        lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def code_pins():
    return [f"{prefix}{bit}" for prefix, width in PIN_WIDTHS.items() for bit in range(width)]


def code_sources():
    """Every code input held at 0."""
    return "".join(f"vc{pin} {pin} 0 0\n" for pin in code_pins())


def static_inputs(corner, common_mode):
    """Both summer inputs held at the front end's output common mode through 50 ohm."""
    return f"vincm in_cm vcc {common_mode - corner.vdd:.6f}\nrinp in_cm inp 50\nrinn in_cm inn 50\n"


def route_loads(rig_text):
    """The estimated routes of rx_lane on the clock and tap nets, where the rig does not carry them."""
    routes = {"cw_cke_p": ("cke_p", "6f"), "cw_cke_n": ("cke_n", "6f"), "cw_cko_p": ("cko_p", "6f"),
              "cw_cko_n": ("cko_n", "6f"), "cw_me_p": ("me_p", "8f"), "cw_me_n": ("me_n", "8f"),
              "cw_mo_p": ("mo_p", "12f"), "cw_mo_n": ("mo_n", "12f")}
    present = {line.split()[0] for line in rig_text.splitlines() if line.split()}
    return "".join(f"{name} {node} 0 {value} $ estimated route as in rx_lane\n"
                   for name, (node, value) in routes.items() if name not in present)


def slicers(corner):
    rig_text = rig.slicer_rig(corner, ("inp", "inn"))
    return wired_codes(rig_text) + route_loads(rig_text)


def lane_clock_load():
    """The divider's clock buffer, which loads the bench clock in rx_lane beside the slicers' own."""
    return "xck_d clkp clkn ckd_p ckd_n ibias vcc 0 clk_buf\n"


def static_clock():
    """The bench clock held with ck high, so that the even and error masters track and the odd master holds."""
    return "vclkp clk_sp vcc 0\nvclkn clk_sn vcc -0.3\nrclkp clk_sp clkp 50\nrclkn clk_sn clkn 50\n"


# Runs

def run_with_steps(build, corner, name, attempts):
    """Run a deck built by build(max_step) with its shorted npn13G2 started off, by rig.run_attempts."""
    return rig.run_attempts(lambda max_step: rig.dummies_off(build(max_step)), corner, name, attempts, "probe_slicer")


# Stimulus

CODE_EDGE = 100e-12


def stepped_source(name, plus, minus, start, changes, ramp):
    """A PWL source that holds each level and moves to the next in a linear ramp centred on its time."""
    times, values = [0.0], [start]
    level = start
    for time, value in sorted(changes):
        if value == level:
            continue
        times += [time - ramp / 2, time + ramp / 2]
        values += [level, value]
        level = value
    return pwl_card(name, plus, minus, times, values) + "\n"


def clock_source(rises, falls):
    """The bench clock, 50 ohm a side with 20 ps edges, starting low (ck low) and moving at the given times."""
    changes = [(time, 0.0) for time in rises] + [(time, -0.3) for time in falls]
    inverse = [(time, -0.3 - value) for time, value in changes]
    return (stepped_source("vclkp", "clk_sp", "vcc", -0.3, changes, rig.RAMP)
            + stepped_source("vclkn", "clk_sn", "vcc", 0.0, inverse, rig.RAMP)
            + "rclkp clk_sp clkp 50\nrclkn clk_sn clkn 50\n")


def code_bits(code, width):
    """Bits of a code, two's complement when negative."""
    if not -(1 << (width - 1)) <= code < (1 << width):
        raise ValueError(f"code {code} does not fit {width} bits")
    return [((code % (1 << width)) >> bit) & 1 for bit in range(width)]


def code_steps(corner, schedule):
    """Code sources for every DAC input from a schedule of (time, prefix, code)."""
    starts = {pin: 0.0 for pin in code_pins()}
    changes = {pin: [] for pin in code_pins()}
    for time, prefix, code in schedule:
        for bit, value in enumerate(code_bits(code, PIN_WIDTHS[prefix])):
            if time > 0:
                changes[f"{prefix}{bit}"].append((time, value * corner.vddl))
            else:
                starts[f"{prefix}{bit}"] = value * corner.vddl
    return "".join(stepped_source(f"vc{pin}", pin, "0", starts[pin], changes[pin], CODE_EDGE) for pin in code_pins())


# DAC levels

WALK_HOLD = {"dlev": 3e-9, "trim": 3e-9, "tap": 4e-9}
CARRY_HOLD = 4e-9
FIRST_HOLD = 6e-9
READ_GAP = 100e-12
SETTLE_WINDOW = 1e-9
SETTLED = 100e-6
LEVEL_START = 1e-9
LEVEL_STEPS = ((500e-12, "method=gear"), (200e-12, "method=gear"), (50e-12, ""))
LEVEL_GRID = 10e-12


def level_walks(decision):
    """The code walks of a level run: (name, DAC inputs stepped together, codes). The taps are walked with both
    decisions of the odd master, the others with one."""
    walks = [("tap", ("he", "hx"), range(TAP_CODES))]
    if decision > 0:
        walks = [("dlev", ("dl",), range(DLEV_CODES)),
                 ("trim", ("te", "tx"), range(-TRIM_CODES // 2, TRIM_CODES // 2))] + walks
    return walks


def level_schedule(decision):
    """Code changes, code events and read instants of a level run with the odd master holding a decision.

    Each walk starts with every other DAC at code 0. Its first code, and every code that toggles three bits or
    more, is held longer because the DACs' mirrors take nanoseconds to recover from such a step.
    """
    schedule, events, reads = [], [], []
    time, codes_now = LEVEL_START, {prefix: 0 for prefix in PIN_WIDTHS}
    for name, prefixes, codes in level_walks(decision):
        for index, code in enumerate(codes):
            changed = {prefix: code for prefix in prefixes}
            if index == 0:
                changed |= {prefix: 0 for prefix in ("te", "tx", "he", "hx", "dl") if prefix not in prefixes}
            toggled = max(sum(a != b for a, b in zip(code_bits(codes_now[prefix], PIN_WIDTHS[prefix]),
                                                      code_bits(value, PIN_WIDTHS[prefix])))
                          for prefix, value in changed.items())
            schedule += [(time, prefix, value) for prefix, value in changed.items()]
            events.append((time, name, code))
            codes_now |= changed
            time += WALK_HOLD[name] + (FIRST_HOLD if index == 0 else CARRY_HOLD if toggled >= 3 else 0.0)
            reads.append((name, code, time - READ_GAP, decision, SETTLE_WINDOW))
    return schedule, events, reads, time


def held_latches(corner, decision):
    """Initial conditions of the latches that hold in the ck-high state: the odd master at the decision, the
    slaves at one."""
    high, low = corner.vdd, corner.vdd - LATCH_SWING
    odd = (high, low) if decision > 0 else (low, high)
    return (f".ic v(mo_p)={odd[0]:.4f} v(mo_n)={odd[1]:.4f}\n"
            f".ic v(qe_p)={high:.4f} v(qe_n)={low:.4f} v(qx_p)={high:.4f} v(qx_n)={low:.4f}\n")


def levels(corner, common_mode):
    """Summer-output levels of every DAC code, and each DAC's settling, from transients that walk the codes.

    An operating point of this rig costs seconds, so the codes are walked in a transient instead, each held for
    nanoseconds, and a level counts only once it has stopped moving. The clock is held with ck high, so the odd
    master keeps the decision that its initial condition gives it, with no clock edge, and the even and error
    masters track.
    Clock edges during a walk with steps of hundreds of picoseconds stop ngspice at the bias cell's diode npn.
    """
    # walk the codes with each decision held
    readings, records = {}, []
    for decision in (1, -1):
        schedule, events, reads, stop = level_schedule(decision)
        name = "levels_high" if decision > 0 else "levels_low"
        vectors = ["v(xslice_e.sp)", "v(xslice_e.sn)", "v(xslice_x.sp)", "v(xslice_x.sn)", "v(mo_p)", "v(mo_n)"]

        def build(max_step):
            deck = "DAC levels, codes walked with the clock held\n"
            deck += rig.header(corner, ["slicer"], channel_file=False) + rig.supplies(corner) + static_clock()
            deck += static_inputs(corner, common_mode) + slicers(corner) + lane_clock_load()
            deck += code_steps(corner, schedule) + held_latches(corner, decision)
            return deck + rig.transient(stop, f"{name}.dat", vectors, max_step, step=LEVEL_GRID)

        run_with_steps(build, corner, name, LEVEL_STEPS)
        time_axis, data = spice.read_table(corner.folder / f"{name}.dat", ["ep", "en", "xp", "xn", "op", "on"])
        for walk, found in read_levels(time_axis, data, reads).items():
            readings.setdefault(walk, {}).update(found)
        records.append((time_axis, {"even": data["ep"] - data["en"], "error": data["xp"] - data["xn"]},
                        events, reads))
    figures = level_figures(readings)

    # time the settling to half a trim step of each summer
    tolerances = {"even": abs(np.diff(figures["trim_level"]).mean()) / 2,
                  "error": abs(np.diff(figures["error_trim_level"]).mean()) / 2}
    settling = {}
    for record in records:
        for walk, value in dac_settling(*record, tolerances).items():
            settling[walk] = max(settling.get(walk, 0.0), value)
    return figures, settling


def read_levels(time_axis, data, reads):
    """Levels at the read instants of a level run, {walk: {(code, decision): (even, error)}}, each checked."""
    even, error, held = data["ep"] - data["en"], data["xp"] - data["xn"], data["op"] - data["on"]
    found = {}
    for name, code, instant, decision, window in reads:
        if sample(time_axis, held, [instant])[0] * decision < LATCH_SWING / 2:
            raise MeasurementError(f"{name} code {code}: the odd master does not hold its decision {decision:+d}")
        values = []
        for signal in (even, error):
            early, late = sample(time_axis, signal, [instant - window, instant])
            if abs(late - early) > SETTLED:
                raise MeasurementError(f"{name} code {code}: the summer output still moves "
                                       f"{(late - early) * 1e6:.0f} uV in its last {window * 1e12:.0f} ps")
            values.append(float(late))
        found.setdefault(name, {})[(code, decision)] = tuple(values)
    return found


def level_figures(readings):
    """Blocks fields from the readings: the summer output is f(x) + trim - tap_level * d."""
    taps = readings["tap"]
    tap_level = [(taps[(code, -1)][0] - taps[(code, 1)][0]) / 2 for code in range(TAP_CODES)]
    error_tap_level = [(taps[(code, -1)][1] - taps[(code, 1)][1]) / 2 for code in range(TAP_CODES)]
    trims = range(-TRIM_CODES // 2, TRIM_CODES // 2)
    trim_level = [readings["trim"][(code, 1)][0] + tap_level[0] for code in trims]
    error_trim_level = [readings["trim"][(code, 1)][1] + error_tap_level[0] for code in trims]
    dlev = readings["dlev"]
    dlev_level = [dlev[(0, 1)][1] - dlev[(code, 1)][1] for code in range(DLEV_CODES)]
    return {"tap_level": tap_level, "error_tap_level": error_tap_level, "trim_level": trim_level,
            "error_trim_level": error_trim_level, "dlev_level": dlev_level}


def settling_time(time_axis, signal, start, stop, tolerance):
    """Time after start at which the signal enters, for good, the band of tolerance around its value at stop."""
    time_axis, signal = np.asarray(time_axis, dtype=float), np.asarray(signal, dtype=float)
    if time_axis.shape != signal.shape or time_axis.size < 2 or not np.all(np.isfinite(signal)):
        raise MeasurementError("a settling record needs matching, finite time and signal")
    if not time_axis[0] <= start < stop <= time_axis[-1] or tolerance <= 0:
        raise MeasurementError("the settling window lies outside the record")
    final = sample(time_axis, signal, [stop])[0]
    window = (time_axis >= start) & (time_axis <= stop)
    outside = np.nonzero(np.abs(signal[window] - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    return float(time_axis[window][outside[-1]] - start)


def dac_settling(time_axis, signals, events, reads, tolerances):
    """Longest settling of each DAC kind at the summer outputs, each to its tolerance of the level it reaches."""
    instants = np.array([read[2] for read in reads])
    worst = {}
    for time, name, code in events:
        following = instants[instants > time]
        if following.size == 0:
            raise MeasurementError(f"{name} code {code} is never read")
        for summer, signal in signals.items():
            settle = settling_time(time_axis, signal, time, following[0], tolerances[summer])
            worst[name] = max(worst.get(name, 0.0), settle)
    return worst


# Latch offsets and clocks

RAMP_SPAN = 2.5e-3
RAMP_PERIODS = 16
CLOCKED_STEPS = rig.CLOCKED_ATTEMPTS
RAMP_START = 1e-9
DECISION_HOLD = 90e-12
CLOCKS = {"even": ("cke_p", "cke_n"), "odd": ("cko_n", "cko_p"), "error": ("cke_p", "cke_n")}
MASTERS = {"even": ("me_p", "me_n"), "odd": ("mo_p", "mo_n"), "error": ("mx_p", "mx_n")}


def decision_threshold(inputs, decisions):
    """Latch threshold from inputs at its sampling instants and the decisions taken (1 above).

    The threshold is placed midway between the highest input decided 0 and the lowest decided 1. The gap
    between them is returned too; it is negative where the two overlap.
    """
    inputs, decisions = np.asarray(inputs, dtype=float), np.asarray(decisions)
    if inputs.shape != decisions.shape or inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
        raise MeasurementError("inputs and decisions must be finite and of one length")
    ones, zeros = inputs[decisions > 0], inputs[decisions <= 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasurementError("the ramp never moved the decision across the threshold")
    return float((zeros.max() + ones.min()) / 2), float(ones.min() - zeros.max())


def sampling_instants(time_axis, clock, after=0.0):
    """Falling crossings of a latch's ckp - ckn, where its master stops tracking."""
    found = crossings(time_axis, clock, 0.0, rising=False)
    return found[found > after]


def clock_duty(time_axis, clock):
    """Duty error of a clock pair, half the difference of its high and low times, averaged over whole periods."""
    rises = crossings(time_axis, clock, 0.0, rising=True)
    falls = crossings(time_axis, clock, 0.0, rising=False)
    if rises.size < 2 or falls.size < 2:
        raise MeasurementError("a duty figure needs two whole clock periods")
    highs = [fall - rise for rise in rises for fall in falls[falls > rise][:1] if fall < rises[-1]]
    lows = [rise - fall for fall in falls for rise in rises[rises > fall][:1]]
    if not highs or not lows:
        raise MeasurementError("a duty figure needs two whole clock periods")
    return float(abs(np.mean(highs) - np.mean(lows)) / 2)


def edge_skew(time_axis, clocks, period):
    """Worst spread of one bench edge's crossing over the given clock pairs (all in the buffer's polarity).

    Each pair's crossings are taken modulo the period against the first pair's, so that only the arrival of the
    same edge is compared.
    """
    names = list(clocks)
    if len(names) < 2:
        raise MeasurementError("a skew needs two clocks")
    worst = 0.0
    for rising in (True, False):
        reference = crossings(time_axis, clocks[names[0]], 0.0, rising=rising)
        if reference.size == 0:
            raise MeasurementError(f"{names[0]} has no crossing")
        arrivals = [0.0]
        for name in names[1:]:
            found = crossings(time_axis, clocks[name], 0.0, rising=rising)
            if found.size == 0:
                raise MeasurementError(f"{name} has no crossing")
            lags = [(edge - reference[np.argmin(np.abs(reference - edge))]) for edge in found]
            if max(abs(lag) for lag in lags) > period / 4:
                raise MeasurementError(f"{name} crosses a quarter period or more away from {names[0]}")
            arrivals.append(float(np.mean(lags)))
        worst = max(worst, max(arrivals) - min(arrivals))
    return worst


def ramp_source(corner, common_mode, times, values):
    """A differential input ramp on the summer inputs around the common mode, 50 ohm a side."""
    values = np.asarray(values)
    return (pwl_card("vinp", "inp_s", "in_cm", times, values / 2) + "\n"
            + pwl_card("vinn", "inn_s", "in_cm", times, -values / 2) + "\n"
            + f"vincm in_cm vcc {common_mode - corner.vdd:.6f}\nrinp inp_s inp 50\nrinn inn_s inn 50\n")


def offsets_and_clocks(corner, common_mode):
    """Each latch's own threshold at its input, its memory, the clock duty error and the skew, from one clocked
    transient.

    The summer inputs ramp slowly up and down again over the latches' thresholds with every code at zero. Each
    master's decisions are split by the decision before, and a threshold is read at its input (the summer
    output) at its sampling instants for each part. The offset is their mean, and the memory is half the
    amount by which a previous one lowers the threshold.
    """
    half = RAMP_PERIODS * rig.CLOCK_PERIOD
    times = [0.0, RAMP_START, RAMP_START + half, RAMP_START + 2 * half]
    values = [-RAMP_SPAN, -RAMP_SPAN, RAMP_SPAN, -RAMP_SPAN]
    stop = times[-1] + rig.CLOCK_PERIOD
    nets = ["cke_p", "cke_n", "cko_p", "cko_n", "me_p", "me_n", "mo_p", "mo_n", "mx_p", "mx_n"]
    summers = [f"{instance}.{side}" for instance in SUMMERS.values() for side in ("sp", "sn")]
    names = nets + summers + ["inp_s", "inn_s"]

    def build(max_step):
        deck = "latch offsets and clocks\n" + rig.header(corner, ["slicer"], channel_file=False)
        deck += rig.supplies(corner) + rig.clock(corner, rig.CLOCK_PERIOD / 2)
        deck += ramp_source(corner, common_mode, times, values)
        deck += slicers(corner) + lane_clock_load() + code_sources()
        return deck + rig.transient(stop, "offsets.dat", [f"v({name})" for name in names], max_step)

    run_with_steps(build, corner, "offsets", CLOCKED_STEPS)
    time_axis, data = spice.read_table(corner.folder / "offsets.dat", names)

    # read each master's decisions against its input
    source = data["inp_s"] - data["inn_s"]
    found = {}
    for path, instance in SUMMERS.items():
        clock = data[CLOCKS[path][0]] - data[CLOCKS[path][1]]
        master = data[MASTERS[path][0]] - data[MASTERS[path][1]]
        summer = data[f"{instance}.sp"] - data[f"{instance}.sn"]
        instants = sampling_instants(time_axis, clock, after=RAMP_START)
        instants = instants[instants + DECISION_HOLD < time_axis[-1]]
        found[path] = latch_threshold(sample(time_axis, summer, instants), sample(time_axis, source, instants),
                                      sample(time_axis, master, instants + DECISION_HOLD) > 0)

    # time the clocks at the latches
    settled = time_axis > RAMP_START
    buffered = {"even": data["cke_p"] - data["cke_n"], "odd": data["cko_p"] - data["cko_n"],
                "error": data["cke_p"] - data["cke_n"]}
    duty, skew = clock_figures(time_axis[settled], {name: clock[settled] for name, clock in buffered.items()})
    return found, duty, skew


def clock_figures(time_axis, clocks):
    """The worst duty error over the slicers' clock pairs and the skew between them, all in the buffer's polarity."""
    duty = max(clock_duty(time_axis, clock) for clock in clocks.values())
    return duty, edge_skew(time_axis, clocks, rig.CLOCK_PERIOD)


def latch_threshold(inputs, driven, decisions):
    """A latch's offset and memory from the inputs at its sampling instants, the ramp that drove them and its
    decisions. The slope from ramp to input and the ramp level at the offset are kept for aiming the loop run;
    the slope is low because the h1 trickle of code 0 turns with the decisions."""
    inputs, driven, decisions = np.asarray(inputs), np.asarray(driven), np.asarray(decisions)
    previous = decisions[:-1]
    after_zero = decision_threshold(inputs[1:][~previous], decisions[1:][~previous])
    after_one = decision_threshold(inputs[1:][previous], decisions[1:][previous])
    offset = (after_zero[0] + after_one[0]) / 2
    gain, intercept = np.polyfit(driven, inputs, 1)
    return {"offset": float(offset), "memory": float((after_zero[0] - after_one[0]) / 2), "gain": float(gain),
            "input_threshold": float((offset - intercept) / gain)}


# DFE loop settling

UNSETTLED_LIMIT = 0.02
LOOP_H1_CODE = 11
DRIVE_FLOOR = 0.1e-3
LOOP_LEAD = 250e-12
LOOP_HOLD = 3e-9
LOOP_READ_GAP = 20e-12
LOOP_STEPS = rig.CLOCKED_ATTEMPTS
FULL_TRIM = 31
OVERDRIVES = (16e-3, 6e-3, 3e-3, 1.5e-3, 0.75e-3)


def unsettled(before, at_instant, final):
    """Share of a step from before to final still missing at the instant, either way (overshoot counts too)."""
    values = np.array([before, at_instant, final], dtype=float)
    if not np.isfinite(values).all() or final == before:
        raise MeasurementError("an unsettled share needs a finite step")
    return float(abs(final - at_instant) / abs(final - before))


def smallest_passing(amplitudes, shares, limit=UNSETTLED_LIMIT):
    """Smallest amplitude above which every swept amplitude has its unsettled share within the limit.

    Returns (amplitude, bounded). The answer is interpolated in the logarithm of the amplitude between the
    largest failing point and the next larger one. A pass below a failure does not count, because a tap that
    overshoots can pass its final value just at the sampling instant. Where every amplitude passes, the
    smallest swept one is returned as a bound and bounded is true. The largest amplitude must pass.
    """
    amplitudes, shares = np.asarray(amplitudes, dtype=float), np.asarray(shares, dtype=float)
    if amplitudes.shape != shares.shape or amplitudes.ndim != 1 or amplitudes.size < 2:
        raise MeasurementError("a sweep needs two or more amplitudes with one share each")
    if not np.all(np.isfinite(amplitudes)) or np.isnan(shares).any() or np.any(amplitudes <= 0):
        raise MeasurementError("the sweep holds an amplitude that is not a positive number, or a share that is none")
    order = np.argsort(amplitudes)
    amplitudes, shares = amplitudes[order], shares[order]
    passing = shares <= limit
    if not passing[-1]:
        raise MeasurementError("the largest amplitude of the sweep does not settle")
    if passing.all():
        return float(amplitudes[0]), True
    first = int(np.nonzero(~passing)[0][-1]) + 1
    low, high = np.log(amplitudes[first - 1]), np.log(amplitudes[first])
    failing = min(shares[first - 1], 1.0)
    share = (failing - limit) / (failing - shares[first])
    return float(np.exp(low + share * (high - low))), False


def loop_schedule(threshold, gain):
    """Input levels, trim codes and clock edges of the DFE loop run, one decision of the even master an event.

    The clock rests low between events, so the even master holds each decision until the h1 tap at the odd
    summer has settled, and that value ends the event's step. Each event sets the input or the even trim first,
    then clocks the even master once. The full-swing decisions come from the even trim at its ends, so that
    the odd summer's input stays still and shows the tap alone. The test decisions follow on both sides of the
    threshold at falling overdrives, from the input.
    """
    plan = [("full", 0.0, sign) for sign in (1, -1, 1)]
    plan += [("test", overdrive, sign) for overdrive in OVERDRIVES for sign in (-1, 1)]
    times, values, schedule, rises, falls, events = [0.0], [threshold], [(0.0, "ho", LOOP_H1_CODE)], [], [], []
    time = 1e-9
    for index, (kind, overdrive, sign) in enumerate(plan):
        if kind == "full":
            schedule.append((time, "te", FULL_TRIM if sign > 0 else -FULL_TRIM - 1))
        else:
            if plan[index - 1][0] == "full":
                schedule.append((time, "te", 0))
            times += [time - rig.RAMP / 2, time + rig.RAMP / 2]
            values += [values[-1], threshold + sign * overdrive / gain]
        rise = time + LOOP_LEAD
        fall = rise + rig.UNIT_INTERVAL
        rises.append(rise)
        falls.append(fall)
        time = fall + LOOP_HOLD
        events.append((kind, overdrive, sign, rise, fall, time - LOOP_READ_GAP))
    times.append(time)
    values.append(values[-1])
    return np.array(times), np.array(values), schedule, rises, falls, events, time


def loop_settling(corner, common_mode, threshold, gain, offset, insertion):
    """Sensitivity and h1 residual of the even master driving the odd summer's h1 tap.

    Each decision's tap step at the odd summer output is followed from the moment the even master starts to
    track to the value that it holds at the end of the event, and the share still missing at the odd master's
    next effective sampling instant (one UI after the even master's, each the bench edge plus the insertion
    delay) is taken.
    """
    times, values, schedule, rises, falls, events, stop = loop_schedule(threshold, gain)
    names = ["xslice_o.sp", "xslice_o.sn", "xslice_e.sp", "xslice_e.sn", "me_p", "me_n"]

    def build(max_step):
        deck = "DFE loop settling\n" + rig.header(corner, ["slicer"], channel_file=False)
        deck += rig.supplies(corner) + clock_source(rises, falls)
        deck += ramp_source(corner, common_mode, times, values)
        deck += slicers(corner) + lane_clock_load() + code_steps(corner, schedule)
        return deck + rig.transient(stop, "loop.dat", [f"v({name})" for name in names], max_step)

    run_with_steps(build, corner, "loop", LOOP_STEPS)
    time_axis, data = spice.read_table(corner.folder / "loop.dat", names)
    odd = data["xslice_o.sp"] - data["xslice_o.sn"]
    even = data["xslice_e.sp"] - data["xslice_e.sn"]
    master = data["me_p"] - data["me_n"]
    return loop_figures(time_axis, odd, even, master, events, offset, insertion)


def loop_figures(time_axis, odd, even, master, events, offset, insertion):
    """Sensitivity, its bound flag, the h1 residual and the h1 step from the records of a DFE loop run.

    Each side of the threshold is swept on its own and the worse side is taken. A test decision counts at the
    input that the master saw, less its offset; one that the master saw below DRIVE_FLOOR is left out, because
    the offset is known no better than that, and so is one that found the master already holding its sign
    after a missed decision.
    """
    # read each event's tap step at the odd summer
    rows = []
    for kind, overdrive, sign, rise, fall, end in events:
        before, at_instant, final = sample(time_axis, odd, [rise, fall + rig.UNIT_INTERVAL + insertion, end])
        held, decided = np.sign(sample(time_axis, master, [rise, end]))
        drive = sign * (sample(time_axis, even, [fall + insertion])[0] - offset)
        rows.append((kind, overdrive, sign, held, decided, drive, before, at_instant, final))

    # take the residual from the last two full-swing decisions
    full = [row for row in rows if row[0] == "full" and row[4] == row[2]]
    if len(full) < 2:
        raise MeasurementError("the even master did not follow the full-swing decisions")
    reference = np.median([abs(row[8] - row[6]) for row in full])
    residual = max(unsettled(*row[6:]) for row in full[-2:])

    # sweep each side of the threshold, the first decision left out
    sides = {1: ([], []), -1: ([], [])}
    for index, (kind, overdrive, sign, held, decided, drive, before, at_instant, final) in enumerate(rows):
        if index == 0 or held == sign:
            continue
        flipped = decided == sign and abs(final - before) > reference / 2
        share = unsettled(before, at_instant, final) if flipped else np.inf
        late = flipped and abs(at_instant - before) < abs(final - before)
        asked = "full swing" if kind == "full" else f"{overdrive * 1e3:.2f} mV"
        print(f"probe_slicer: loop {'+' if sign > 0 else '-'}{asked} asked, {drive * 1e3:.2f} mV at the master, "
              + (f"{share * 100:.2f} % {'short' if late else 'over'}" if flipped else "no decision"), flush=True)
        if drive >= DRIVE_FLOOR:
            sides[sign][0].append(drive)
            sides[sign][1].append(share)
    found = [smallest_passing(*sides[sign]) for sign in sides]
    sensitivity = max(value for value, _ in found)
    bounded = all(bound for value, bound in found if value == sensitivity)
    return sensitivity, bounded, residual, reference / 2


# Code-to-q delay

WORD_PERIOD = 16 * rig.CLOCK_PERIOD
# The first word of new decisions alone is read near 11.1 ns at tt and ss, so the run stops 0.9 ns after it.
STEP_TIME = 4.8e-9
STEP_STOP = 12e-9
# KLU factors this deck about 1.5 times faster than Sparse. Its operating point at ff and 55 C needs true gmin
# stepping, which converges when the dynamic steps start a hundred times apart, as in the lane deck.
PIPELINE_STEPS = ((4e-12, "klu gminfactor=100"), (3e-12, ""))
EVEN_BITS = 16


def pipeline_deck(corner, common_mode, falling_edge, stop, max_step):
    """The even slicer, the divider, the even cml_demux4, the converters and the deserialiser, wired as in rx_lane.

    The tap inputs sit at a held decision behind the odd master's load resistance, the odd and error inputs of
    the deserialiser are tied low, and the even trim steps from -32 to 31 at STEP_TIME.
    """
    names = ["slicer", "cml_div", "cml_demux4"]
    deck = "code-to-q delay through the even path\n" + rig.header(corner, names, channel_file=False)
    deck += rig.supplies(corner) + rig.clock(corner, falling_edge) + static_inputs(corner, common_mode)

    # slice the even phase
    deck += "xbias iref ibias ibc ir_boost ir_trim0 ir_trim1 ir_trim2 ir_tap0 ir_tap1 ir_tap2 ir_dlev vddl vcc 0 bias\n"
    deck += "xck_e clkp clkn cke_p cke_n ibias vcc 0 clk_buf\nxck_d clkp clkn ckd_p ckd_n ibias vcc 0 clk_buf\n"
    deck += "cw_cke_p cke_p 0 6f\ncw_cke_n cke_n 0 6f\n"
    deck += f"vhp hp_s vcc 0\nvhn hn_s vcc {-LATCH_SWING}\nrhp hp_s hp 160\nrhn hn_s hn 160\n"
    deck += "xslice_e inp inn hp hn cke_p cke_n me_p me_n qe_p qe_n itap_e itrim_ep itrim_en ibias vcc 0 slicer\n"
    deck += "cw_me_p me_p 0 8f\ncw_me_n me_n 0 8f\n"
    deck += "xtrim_e te0 te1 te2 te3 te4 te5 ir_trim0 itrim_ep itrim_en vddl vcc 0 trim_dac\n"
    deck += "xtap_e he0 he1 he2 he3 he4 ir_tap0 itap_e vddl vddl vcc 0 tap_dac\n"
    deck += code_steps(corner, [(0.0, "te", -32), (STEP_TIME, "te", 31)])

    # demultiplex, convert and deserialise
    deck += "xdiv ckd_p ckd_n ck2i_p ck2i_n ck2q_p ck2q_n ck4_p ck4_n ck4d_p ck4d_n ibias vcc 0 cml_div\n"
    deck += ("xdmx_e qe_p qe_n ck2i_p ck2i_n ck4_p ck4_n de0p de0n de1p de1n de2p de2n de3p de3n ibias vcc 0 "
             "cml_demux4\n")
    deck += "".join(f"xc2c_e{k} de{k}p de{k}n d{k} ibias vcc vddl 0 cml2cmos\n" for k in range(4))
    deck += "xc2c_ck ck4d_p ck4d_n ckw ibias vcc vddl 0 cml2cmos\n"
    deck += "xcdiv ckw ck312 vddl 0 cmos_div\n"
    deck += ("xdes d0 d1 d2 d3 " + " ".join(["0"] * 8) + " ckw ck312 "
             + " ".join(f"q{bit}" for bit in range(48)) + " vddl 0 cmos_deser\n")
    deck += "".join(f"cq{bit} q{bit} 0 5f\n" for bit in range(48))
    deck += held_state(corner, {"cmos_deser": "xdes", "cmos_div": "xcdiv"})
    vectors = [f"v(q{bit})" for bit in range(EVEN_BITS)] + ["v(ck312)", "v(me_p)", "v(me_n)"]
    return deck + rig.transient(stop, "pipeline.dat", vectors, max_step)


def held_state(corner, instances):
    """Initial conditions that hold the dynamic CMOS cells' inner nodes low through the operating point."""
    entries = [f"v({instance}.{node})=0" for cell, instance in instances.items()
               for node in rig.internal_nodes(corner.netlist, cell)]
    return "".join(".ic " + " ".join(entries[index:index + 8]) + "\n" for index in range(0, len(entries), 8))


def time_order(word):
    """The 16 even decisions of a word in time order: stream k's slot s is q[4k+s], decision 4s+k."""
    word = np.asarray(word)
    return np.array([word[4 * stream + slot] for slot in range(4) for stream in range(4)])


def word_latency(word_starts, even_words, flip_instant, spacing=rig.CLOCK_PERIOD):
    """Latency from the earliest decision of a word to the start of that word at q.

    even_words holds the even bits q[15:0] of the words that start at word_starts. The decisions change once,
    from all 0 to all 1, at flip_instant. The first word holding new decisions shows how many old ones precede
    the flip within it, and so the instant of its earliest decision.
    """
    even_words = np.asarray(even_words)
    if even_words.ndim != 2 or even_words.shape[1] != EVEN_BITS or len(word_starts) != len(even_words):
        raise MeasurementError("each word start needs the 16 even bits of its word")
    ordered = np.array([time_order(word) for word in even_words])
    changed = np.nonzero(ordered.any(axis=1))[0]
    if changed.size == 0:
        raise MeasurementError("no word holds a new decision")
    first = int(changed[0])
    if first == 0:
        raise MeasurementError("no word of old decisions precedes the change, so the frame is not known")
    old = int(np.count_nonzero(ordered[first] == 0))
    if not np.array_equal(ordered[first], np.r_[np.zeros(old), np.ones(EVEN_BITS - old)]):
        raise MeasurementError("the word with the change does not turn from old to new decisions in time order")
    if not ordered[first + 1:].all():
        raise MeasurementError("an old decision follows the change")
    if first + 1 >= len(ordered) and old:
        raise MeasurementError("the record ends before the first word of new decisions alone")
    return float(word_starts[first] - (flip_instant - old * spacing))


def pipeline_latency(corner, common_mode, insertion):
    """Latency from a word's earliest even decision to the start of the word at q, and the delay from the trim
    step to the first word of new decisions alone in this run."""
    falling_edge = rig.CLOCK_PERIOD / 2
    run_with_steps(lambda max_step: pipeline_deck(corner, common_mode, falling_edge, STEP_STOP, max_step),
                   corner, "pipeline", PIPELINE_STEPS)
    names = [f"q{bit}" for bit in range(EVEN_BITS)] + ["ck312", "me_p", "me_n"]
    time_axis, data = spice.read_table(corner.folder / "pipeline.dat", names)

    # find the flip of the even master
    edges = falling_edge + rig.CLOCK_PERIOD * np.arange(int(time_axis[-1] / rig.CLOCK_PERIOD) - 1)
    decisions = sample(time_axis, data["me_p"] - data["me_n"], edges + DECISION_HOLD) > 0
    before = edges < STEP_TIME
    if decisions[before & (edges > STEP_TIME / 2)].any() or not decisions[~before].any():
        raise MeasurementError("the even master does not turn from 0 to 1 with the trim step")
    flip = int(np.nonzero(decisions & ~before)[0][0])
    if not decisions[flip:].all():
        raise MeasurementError("the even master turns back after the trim step")
    flip_instant = edges[flip] + insertion

    # read the words
    threshold = corner.vddl / 2
    starts = crossings(time_axis, data["ck312"], threshold, rising=True)
    reads = crossings(time_axis, data["ck312"], threshold, rising=False)
    reads = reads[(reads > starts[0]) & (reads > STEP_TIME / 2)]
    starts = np.array([starts[starts < read][-1] for read in reads])
    words = np.array([[sample(time_axis, data[f"q{bit}"], [read])[0] > threshold for bit in range(EVEN_BITS)]
                      for read in reads])
    latency = word_latency(starts, words, flip_instant)
    whole = [start for start, word in zip(starts, words) if word.all()]
    return latency, whole[0] - STEP_TIME


# Probe

def measure(corner, common_mode, ledger=None):
    """The slicer, DAC and clock figures of model.blocks.Blocks at one corner, from transistor runs.

    code_to_q is the worst case over the phase of a code change against the word frame: the slowest settling of
    any DAC at its summer output (to half a trim step, over every one-code step of the level run and the walks'
    first steps), plus the latency from the earliest even decision of a word to the start of that word at q
    (one trim step from -32 to 31 at zero input through the even slicer, cml_demux4, the divider, the converters
    and the deserialiser, with its other inputs tied), plus one word for a change that just misses a word's
    first decision, plus one UI because a word's odd decisions may lead its even ones.

    Besides the Blocks fields, the dictionary holds each latch's memory (half the drop of its threshold after a
    one), each DAC kind's settling, whether the sensitivity is only a bound, and the CPU seconds of each probe.
    """
    figures = {}
    ledger = cpu.Ledger() if ledger is None else ledger
    spent = {}

    def timed(name, function, *arguments):
        print(f"probe_slicer: {name} at {corner.name}", flush=True)
        result = ledger.run("probe_slicer", name, function, *arguments)
        spent[name] = ledger.spent[name]
        return result

    # place the sampling instant
    insertion = timed("insertion delay", sampling.insertion_delay, corner, common_mode)
    figures["insertion_delay"] = insertion
    print(f"probe_slicer: insertion delay {insertion * 1e12:.1f} ps", flush=True)

    # walk the DAC codes
    levels_found, settling = timed("DAC levels", levels, corner, common_mode)
    figures.update(levels_found)
    print(f"probe_slicer: trim {figures['trim_level'][0] * 1e3:.1f} to {figures['trim_level'][-1] * 1e3:.1f} mV, "
          f"h1 {figures['tap_level'][0] * 1e3:.2f} to {figures['tap_level'][-1] * 1e3:.1f} mV, "
          f"dLev to {figures['dlev_level'][-1] * 1e3:.1f} mV, settling "
          + ", ".join(f"{name} {value * 1e12:.0f} ps" for name, value in settling.items()), flush=True)

    # ramp over the latches' thresholds
    latches, duty, skew = timed("offsets and clocks", offsets_and_clocks, corner, common_mode)
    figures["offset"] = {path: found["offset"] for path, found in latches.items()}
    figures["duty_error"], figures["skew"] = duty, skew
    for path, found in latches.items():
        print(f"probe_slicer: {path} latch offset {found['offset'] * 1e3:+.3f} mV, memory "
              f"{found['memory'] * 1e3:+.3f} mV", flush=True)
    print(f"probe_slicer: duty error {duty * 1e12:.2f} ps, skew {skew * 1e12:.2f} ps", flush=True)

    # close the h1 loop
    even = latches["even"]
    sensitivity, bounded, residual, h1 = timed("DFE loop", loop_settling, corner, common_mode,
                                               even["input_threshold"], even["gain"], even["offset"], insertion)
    figures["sensitivity"], figures["h1_residual"] = sensitivity, residual
    print(f"probe_slicer: sensitivity {sensitivity * 1e3:.2f} mV"
          + (" (every swept input settled, so this is a bound)" if bounded else "")
          + f", h1 residual {residual * 100:.2f} % of a {h1 * 1e3:.1f} mV h1", flush=True)

    # follow a trim step to q
    latency, direct = timed("code to q", pipeline_latency, corner, common_mode, insertion)
    figures["code_to_q"] = max(settling.values()) + latency + WORD_PERIOD + rig.UNIT_INTERVAL
    print(f"probe_slicer: decision to word latency {latency * 1e9:.2f} ns, this run's step to its first whole "
          f"word {direct * 1e9:.2f} ns, code to q {figures['code_to_q'] * 1e9:.2f} ns", flush=True)

    print(f"probe_slicer: {sum(spent.values()):.0f} CPU s at {corner.name} ("
          + ", ".join(f"{name} {value:.0f}" for name, value in spent.items()) + ")", flush=True)
    figures["memory"] = {path: found["memory"] for path, found in latches.items()}
    figures["dac_settling"] = settling
    figures["sensitivity_bounded"] = bounded
    figures["cpu_seconds"] = spent
    return figures
