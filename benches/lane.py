# Transistor lane bench

import argparse
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from benches.rig import (BIT_RATE, CLOCK_PERIOD, LANE_PORTS, MAX_STEPS, RAMP, UNIT_INTERVAL, clock, code_sources,
                         driver, dynamic_state, header, run_retried, slicer_rig, supplies, transient)
from model import channel, measure, spice
from model.prbs import prbs, pwl_card

CODES = spice.ROOT / "benches" / "lane_codes.toml"
LANE_BITS = 260
PRBS_SEED = 0x41
ALIGN_WORDS = 4
ERROR_GUARD = 0.010
DLEV_BAND = 0.050
CURSORS = (2, 10)

# The lane starts from its operating point, and its clocks and deserialiser hold valid words from the second
# word clock on (slots sampled from 0.4 ns in the tt record). Decisions sampled before SETTLE are not compared.
SETTLE = 4e-9


# Register codes

CODE_RANGES = {"boost": (0, 7), "dlev": (0, 63), "h1": (0, 31), "trim": (-32, 31)}
PATHS = {"even": "e", "odd": "o", "error": "x"}


def lane_codes(path=CODES):
    """The register codes of the lane, as the committed file sets them."""
    table = tomllib.loads(Path(path).read_text())
    return table, pin_codes(table)


def pin_codes(table):
    """Levels of the lane's code pins from register codes (boost, dlev, and h1 and trim for each path).

    The table is the form of benches/lane_codes.toml, which the trained codes take as well. A missing or
    out-of-range code fails.
    """
    try:
        values = {"boost": table["boost"], "dlev": table["dlev"]}
        for phase in PATHS:
            values[f"h1.{phase}"] = table["h1"][phase]
            values[f"trim.{phase}"] = table["trim"][phase]
    except (KeyError, TypeError) as missing:
        raise KeyError(f"the lane's codes lack {missing}") from missing
    for name, value in values.items():
        low, high = CODE_RANGES[name.split(".")[0]]
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise ValueError(f"code {name} = {value!r} is not an integer from {low} to {high}")
    codes = {"b": (table["boost"], 3), "cal": (0, 1), "dl": (table["dlev"], 6)}
    for phase, key in PATHS.items():
        codes[f"t{key}"] = (table["trim"][phase] & 0x3F, 6)
        codes[f"h{key}"] = (table["h1"][phase], 5)
    return codes


def describe_codes(table):
    h1, trim = table["h1"], table["trim"]
    return (f"boost {table['boost']}, h1 {h1['even']} {h1['odd']} {h1['error']}, dLev {table['dlev']}, "
            f"trims {trim['even']} {trim['odd']} {trim['error']}")



# Front end and slicers without the demultiplexers

PULSE_LEAD = 20
PULSE_TAIL = 80


def pulse_response(corner, boost):
    """Pulse response at the even summer output with every tap at zero: one bit of +1 in a run of zeros.

    Returns (time from the start of the pulse's bit at the driver, response to a +-1 unit pulse, common mode
    of the front end's output).
    """
    bits = np.zeros(PULSE_LEAD + 1 + PULSE_TAIL, dtype=np.uint8)
    bits[PULSE_LEAD] = 1
    codes = {"b": (boost, 3), "cal": (0, 1)}
    vectors = ["v(xslice_e.sp)", "v(xslice_e.sn)", "v(fep)", "v(fen)"]

    def build(max_step):
        deck = "front-end pulse response\n" + header(corner, ["rx_frontend", "slicer"])
        deck += supplies(corner) + driver(bits, corner) + clock(corner, 0.0) + code_sources(codes, corner)
        deck += "xfe padp padn fep fen cal0 b0 b1 b2 ibc ir_boost vddl vcc 0 rx_frontend\n"
        deck += slicer_rig(corner, ("fep", "fen"))
        return deck + transient(len(bits) * UNIT_INTERVAL, "pulse.dat", vectors, max_step)

    run_retried(build, corner, "pulse")
    time_axis, data = spice.read_table(corner.folder / "pulse.dat", ["sp", "sn", "fep", "fen"])
    signal = data["sp"] - data["sn"]
    quiet = [PULSE_LEAD * UNIT_INTERVAL - 1e-9]
    baseline = measure.sample(time_axis, signal, quiet)[0]
    common = float(measure.sample(time_axis, (data["fep"] + data["fen"]) / 2, quiet)[0])
    return time_axis - PULSE_LEAD * UNIT_INTERVAL, (signal - baseline) / 2, common


def best_phase(time_axis, response, pre=3, post=30):
    """Sampling phase that opens the eye most when h1 is cancelled: peak distortion over the other cursors."""
    peak = time_axis[np.argmax(response)]
    candidates = np.arange(peak - 0.5 * UNIT_INTERVAL, peak + 0.5 * UNIT_INTERVAL, 1e-12)
    candidates = candidates[(candidates - pre * UNIT_INTERVAL >= time_axis[0])
                            & (candidates + post * UNIT_INTERVAL <= time_axis[-1])]
    if candidates.size == 0:
        raise measure.MeasurementError("the pulse record is too short for its cursors")
    best = None
    for phase in candidates:
        cursors = measure.sample(time_axis, response, phase + UNIT_INTERVAL * np.arange(-pre, post + 1))
        main, h1 = cursors[pre], cursors[pre + 1]
        residual = np.abs(np.delete(cursors, [pre, pre + 1])).sum()
        eye = main - residual
        if best is None or eye > best[1]:
            best = (phase, eye, main, h1)
    return best


INSERTION_STEP = 0.05
INSERTION_START = 2e-9
INSERTION_OFFSETS = np.arange(-90e-12, 51e-12, 4e-12)


def insertion_delay(corner, common):
    """Bench clock edge to the latch's effective sampling instant, referred to the summer output.

    A data step at the summer input moves against the bench clock's falling edge by 4 ps from one event to the
    next (a vernier, so that one transient serves every offset). For each event the even master's decision in its
    hold phase shows whether the step came before the sampling instant; the instant is the summer-output crossing
    where the decisions turn from the new value to the old one.
    """
    edges = INSERTION_START + 2 * CLOCK_PERIOD * np.arange(len(INSERTION_OFFSETS))
    level = -1.0
    times, values = [0.0], [level]
    for edge, offset in zip(edges, INSERTION_OFFSETS):
        times += [edge + offset - RAMP / 2, edge + offset + RAMP / 2]
        values += [level, -level]
        level = -level
    times.append(edges[-1] + 2 * CLOCK_PERIOD)
    values.append(level)
    times, values = np.array(times), np.array(values) * INSERTION_STEP / 2
    vectors = ["v(xslice_e.sp)", "v(xslice_e.sn)", "v(me_p)", "v(me_n)"]

    def build(max_step):
        deck = "clock insertion delay\n" + header(corner, ["slicer"], channel_file=False)
        deck += supplies(corner) + clock(corner, INSERTION_START)
        deck += pwl_card("vstp", "stp_s", "stp_cm", times, values) + "\n"
        deck += pwl_card("vstn", "stn_s", "stp_cm", times, -values) + "\n"
        deck += f"vstcm stp_cm vcc {common - corner.vdd}\nrstp stp_s ep 50\nrstn stn_s en 50\n"
        deck += slicer_rig(corner, ("ep", "en"))
        return deck + transient(times[-1], "insertion.dat", vectors, max_step)

    run_retried(build, corner, "insertion")
    time_axis, data = spice.read_table(corner.folder / "insertion.dat", ["sp", "sn", "mp", "mn"])
    return vernier(time_axis, data["sp"] - data["sn"], data["mp"] - data["mn"], edges, INSERTION_OFFSETS)


def vernier(time_axis, summer, master, edges, offsets, hold=90e-12):
    """Effective sampling instant after each clock edge from a vernier of data steps; see insertion_delay."""
    took_new, crossing = [], []
    for index, edge in enumerate(edges):
        new_sign = 1 if index % 2 == 0 else -1
        decision = measure.sample(time_axis, master, [edge + hold])[0]
        took_new.append(decision * new_sign > 0)
        window = (time_axis > edge + offsets[index] - CLOCK_PERIOD / 2) & (time_axis < edge + CLOCK_PERIOD)
        found = measure.crossings(time_axis[window], new_sign * summer[window], 0.0, rising=True)
        if found.size == 0:
            raise measure.MeasurementError(f"no summer crossing for the step at edge {index}")
        crossing.append(found[0] - edge)
    took_new = np.array(took_new)
    if not took_new[0] or took_new[-1]:
        raise measure.MeasurementError("the vernier does not span the sampling instant")
    turn = int(np.argmin(took_new))
    if took_new[turn:].any():
        raise measure.MeasurementError("the decisions turn more than once across the vernier")
    return (crossing[turn - 1] + crossing[turn]) / 2


# Lane deck

SUMMERS = {"even": "xlane.xslice_e", "odd": "xlane.xslice_o", "error": "xlane.xslice_x"}


def lane_names():
    """Names of the lane record's columns, in the order that lane_deck writes them."""
    names = ["q" + str(bit) for bit in range(48)] + ["ck312", "ivcc", "ivddl"]
    return names + [f"{phase}_{side}" for phase in SUMMERS for side in "pn"]


def lane_deck(corner, bits, codes, falling_edge, stop, max_step=MAX_STEPS[0]):
    vectors = [f"v(q{bit})" for bit in range(48)] + ["v(ck312)", "i(vvcc)", "i(vvddl)"]
    for summer in SUMMERS.values():
        vectors += [f"v({summer}.sp)", f"v({summer}.sn)"]
    deck = "transistor lane, PRBS7 through the channel\n"
    deck += header(corner, ["rx_frontend", "slicer", "cml_div", "cml_demux4", "rx_lane"])
    deck += supplies(corner) + driver(bits, corner) + clock(corner, falling_edge)
    deck += code_sources(codes, corner)
    deck += f"xlane {LANE_PORTS[:-len('gnd')]}0 rx_lane\n"
    deck += "\n".join(f"cq{bit} q{bit} 0 5f" for bit in range(48)) + "\n"
    deck += dynamic_state(corner)
    return deck + transient(stop, "lane.dat", vectors, max_step)


def run(corner, table, thresholds=None, dlev=None, stop_after=None):
    """The lane bench at one corner on the given register codes; returns report()'s figures.

    thresholds and dlev go to report(). stop_after ("pulse" or "insertion") ends the run after that step.
    """
    codes = pin_codes(table)

    # write the channel
    print(f"lane: corner {corner.name}, channel loss {channel.loss_db():.2f} dB at 5 GHz (model)", flush=True)
    (corner.folder / "channel.spice").write_text(channel.netlist())
    print(f"lane: codes {describe_codes(table)}", flush=True)

    # pick the sampling phase from the pulse response
    time_axis, response, common = pulse_response(corner, table["boost"])
    phase, eye, main_cursor, h1 = best_phase(time_axis, response)
    arrival = measure.crossings(time_axis, response, main_cursor / 2, rising=True)
    if arrival.size == 0:
        raise measure.MeasurementError("the pulse never reaches half its main cursor")
    print(f"lane: pulse main cursor {main_cursor * 1e3:.1f} mV, h1 {h1 * 1e3:.1f} mV, "
          f"peak-distortion eye {eye * 2e3:.1f} mV at {phase * 1e12:.1f} ps, front-end common mode {common:.3f} V",
          flush=True)
    print(f"lane: the pulse reaches half its main cursor {arrival[0] * 1e12:.1f} ps after its bit leaves the driver "
          f"(channel {channel.Channel().delay() * 1e12:.1f} ps of it, model)", flush=True)
    (corner.folder / "phase.txt").write_text(f"{phase:.6e}\n")
    if stop_after == "pulse":
        return {}

    # place the clock by the insertion delay
    insertion = insertion_delay(corner, common)
    falling_edge = phase - insertion
    print(f"lane: clock insertion delay {insertion * 1e12:.1f} ps, bench clock falls at {falling_edge * 1e12:.1f} ps"
          " modulo 200 ps", flush=True)
    if stop_after == "insertion":
        return {}

    # run the whole lane
    bits = prbs(7, LANE_BITS, seed=PRBS_SEED)
    stop = LANE_BITS * UNIT_INTERVAL
    run_retried(lambda max_step: lane_deck(corner, bits, codes, falling_edge, stop, max_step), corner, "lane",
                minutes=28)
    lane_time, data = spice.read_table(corner.folder / "lane.dat", lane_names())
    figures = report(corner, lane_time, data, bits, phase, thresholds, dlev)
    write_words(corner.folder / "words.txt", figures,
                [f"lane bench at {corner.name}, codes {describe_codes(table)}"])
    return figures


def report(corner, time_axis, data, bits, phase, thresholds=None, dlev=None):
    """Measure a lane record, print its figures and return them.

    thresholds holds each data latch's threshold at its summer output ("even", "odd"; V, zero if not given).
    The recorded summer output already carries the summer's offset and the trim, so this is the latch's own
    offset. dlev is the error threshold referred to the even summer output (V); without it, it is fitted from the
    error summer's record.
    """
    thresholds = {"even": 0.0, "odd": 0.0} if thresholds is None else thresholds
    figures = {}

    # read the words
    level = corner.vddl / 2
    outputs = np.array([data[f"q{bit}"] for bit in range(48)])
    read = measure.read_times(time_axis, data["ck312"], level, after=SETTLE)
    word_array = measure.words(time_axis, outputs, data["ck312"], level, after=SETTLE)
    pattern = prbs(7, 127, seed=PRBS_SEED)
    result = measure.compare_sent(word_array, read, pattern, phase, UNIT_INTERVAL, len(bits),
                                  first_instant=SETTLE, align_words=ALIGN_WORDS)
    latency = result["latency"][:, :32]
    compared = result["counted"][:, :32].any(axis=1)
    starts = [int(start) for start in result["index"][compared][0, 0:32:4]]
    print(f"lane: streams start at bits {starts} in the first compared word, group step "
          f"{result['group_step']}, ordered {result['ordered']}", flush=True)
    print(f"lane: compared bits {result['first_bit']} to {result['last_bit']} of the pattern sent, read "
          f"{latency.min() * 1e9:.2f} to {latency.max() * 1e9:.2f} ns after their sampling instants", flush=True)
    figures.update(offsets=[int(start % pattern.size) for start in starts], group_step=result["group_step"],
                   latency_min_ns=float(latency.min() * 1e9), latency_max_ns=float(latency.max() * 1e9),
                   first_bit=result["first_bit"], last_bit=result["last_bit"], phase_ps=phase * 1e12,
                   first_read_ns=float(read[compared][0] * 1e9), word_period_ns=float(np.diff(read).mean() * 1e9),
                   words=[word_value(word) for word in word_array[compared]],
                   skipped_slots=int((~result["counted"][compared][:, :32]).sum()))

    # check the error path
    counted = result["counted"][:, 32:]
    instants = result["instants"][:, 32:][counted]
    even = data["even_p"] - data["even_n"]
    even_values = measure.sample(time_axis, even, instants)
    error_values = measure.sample(time_axis, data["error_p"] - data["error_n"], instants)
    if dlev is None:
        dlev, gain = measure.dlev_threshold(even_values, error_values, DLEV_BAND)
        print(f"lane: dLev {dlev * 1e3:.1f} mV at the even summer output, fitted from the error summer "
              f"(gain {gain:.3f} of the even summer's)", flush=True)
    mismatches, clear = measure.error_path_mismatches(word_array[:, 32:][counted], even_values - dlev,
                                                      ERROR_GUARD)
    print(f"lane: error decisions checked on {clear} of {counted.sum()} bits clear of "
          f"{ERROR_GUARD * 1e3:.0f} mV", flush=True)
    order = np.argsort(result["index"][:, 32:][counted])
    figures.update(dlev_mv=dlev * 1e3,
                   summers=[(int(result["index"][:, 32:][counted][k]), float(even_values[k]), float(error_values[k]))
                            for k in order])

    # eye at the summer outputs
    first = max(0, int(np.ceil((SETTLE - phase) / UNIT_INTERVAL)))
    last = int(np.floor((time_axis[-1] - phase) / UNIT_INTERVAL)) - 1
    heights, widths = {}, {}
    for phase_name, parity in (("even", 0), ("odd", 1)):
        index = np.arange(first, last + 1)
        index = index[index % 2 == parity]
        instants = phase + index * UNIT_INTERVAL
        signal = data[f"{phase_name}_p"] - data[f"{phase_name}_n"]
        values = measure.sample(time_axis, signal, instants)
        heights[phase_name] = measure.eye_height(values, bits[index])
        span = measure.eye_span(time_axis, signal, instants, bits[index], UNIT_INTERVAL, thresholds[phase_name])
        widths[phase_name] = 0.0 if span is None else (span[1] - span[0]) / UNIT_INTERVAL
        centre = "shut" if span is None else f"centred {(span[0] + span[1]) / 2 * 1e12:+.1f} ps from the instant"
        cursors, _ = measure.cursor_fit(values, measure.symbol_history(bits, index, *CURSORS))
        pre = CURSORS[0]
        print(f"lane: {phase_name} eye {heights[phase_name] * 1e3:.1f} mV, {widths[phase_name]:.3f} UI at "
              f"{thresholds[phase_name] * 1e3:.1f} mV, {centre}; fitted main cursor {cursors[pre] * 1e3:.1f} mV, "
              f"h1 left {cursors[pre + 1] * 1e3:.1f} mV, pre-cursor {cursors[pre - 1] * 1e3:.1f} mV", flush=True)
        figures[f"{phase_name}_h1_left_mv"] = float(cursors[pre + 1] * 1e3)
        if span is not None:
            figures[f"{phase_name}_eye_centre_ps"] = (span[0] + span[1]) / 2 * 1e12
    height_name, height = measure.worst(heights)
    width_name, width = measure.worst(widths)

    # energy
    energy = measure.energy_per_bit(time_axis, [(corner.vdd, data["ivcc"]), (corner.vddl, data["ivddl"])],
                                    SETTLE, time_axis[-1], BIT_RATE)

    errors = result["errors"] + (0 if result["ordered"] else result["bits"])
    print(f"lane: worst eye height on {height_name}, width on {width_name}")
    printed = {"bits": result["bits"], "errors": errors, "eye_height_mv": round(height * 1e3, 2),
               "eye_width_ui": round(width, 3), "energy_pj_per_bit": round(energy, 2),
               "error_path_mismatches": mismatches, "error_path_bits": clear}
    for name, value in printed.items():
        print(f"{name} = {value}", flush=True)
    figures.update(printed)
    return figures


def word_value(word):
    """A 48-bit word as an integer, q0 the least significant bit."""
    return int(sum(int(bit) << position for position, bit in enumerate(word)))


def write_words(path, figures, header):
    """The compared words, one a line as 12 hex digits, q0 the least significant bit, below comment lines."""
    lines = ["# transistor lane words, one 48-bit word a line as 12 hex digits, q0 the least significant bit"]
    lines += [f"# {line}" for line in header]
    lines.append(f"# PRBS7 seed 0x{PRBS_SEED:02x} from bit 0, sampling phase {figures['phase_ps']:.1f} ps, "
                 f"first word read at {figures['first_read_ns']:.3f} ns, one word each "
                 f"{figures['word_period_ns']:.3f} ns")
    lines.append(f"# compared data bits {figures['first_bit']} to {figures['last_bit']}; the words also hold "
                 f"{figures['skipped_slots']} data slots sampled before bit 0 arrived or before the lane settled")
    lines += [f"{value:012x}" for value in figures["words"]]
    Path(path).write_text("\n".join(lines) + "\n")


def write_summers(path, figures, header):
    """Even and error summer outputs at the even sampling instants of the compared error bits, in mV."""
    lines = ["# even and error summer outputs (mV) at the sampling instant of each compared even bit"]
    lines += [f"# {line}" for line in header]
    lines.append("# bit even_mv error_mv")
    lines += [f"{bit} {even * 1e3:.3f} {error * 1e3:.3f}" for bit, even, error in figures["summers"]]
    Path(path).write_text("\n".join(lines) + "\n")


def recorded_corner(folder):
    """The corner of a finished lane run, read from the model header that signoff wrote in its folder."""
    folder = Path(folder)
    header = (folder / "header.spice").read_text().splitlines()
    found = {}
    for line in header:
        words = line.replace("=", " ").split()
        if words[:2] in ([".param", "vdd"], [".param", "vddl"]):
            found[words[1]] = words[2]
        elif words[:1] == [".temp"]:
            found["temp"] = words[1]
    if not header or not header[0].startswith("*") or sorted(found) != ["temp", "vdd", "vddl"]:
        raise measure.MeasurementError(f"{folder / 'header.spice'} names no corner, supplies and temperature")
    return spice.Corner({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                         "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": header[0][1:].strip(),
                         "SIGNOFF_VDD": found["vdd"], "SIGNOFF_VDDL": found["vddl"], "SIGNOFF_TEMP": found["temp"]})


def remeasure(folder, table, cases=None, source=None):
    """Measure a finished lane run again without simulating, and write its cases to a folder if asked."""
    corner = recorded_corner(folder)
    print(f"lane: measuring the record in {folder} at {corner.name}", flush=True)
    time_axis, data = spice.read_table(Path(folder) / "lane.dat", lane_names())
    phase = float((Path(folder) / "phase.txt").read_text())
    figures = report(corner, time_axis, data, prbs(7, LANE_BITS, seed=PRBS_SEED), phase)
    if cases:
        header = [f"made by python3 -m benches.lane --record RUN --cases {cases}",
                  f"RUN: {source or folder}, at {corner.name}, codes {describe_codes(table)}"]
        words = Path(cases) / f"lane_words_{corner.name}.txt"
        summers = Path(cases) / f"lane_summers_{corner.name}.txt"
        write_words(words, figures, header)
        write_summers(summers, figures, header)
        print(f"lane: wrote {len(figures['words'])} words to {words} and {len(figures['summers'])} summer samples "
              f"to {summers}", flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description="the transistor lane bench")
    parser.add_argument("--codes", default=str(CODES))
    parser.add_argument("--stop-after", choices=["pulse", "insertion"], help="stop after a short bench")
    parser.add_argument("--record", help="measure a finished run's folder again instead of simulating")
    parser.add_argument("--cases", help="with --record, write the run's words and summer samples to this folder")
    parser.add_argument("--source", help="with --cases, the run named in the cases' header")
    arguments = parser.parse_args()
    table, _ = lane_codes(arguments.codes)
    started = time.time()
    if arguments.record:
        remeasure(arguments.record, table, arguments.cases, arguments.source)
    else:
        run(spice.Corner(), table, stop_after=arguments.stop_after)
    print(f"lane: wall {time.time() - started:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, KeyError, ValueError, FileNotFoundError) as failure:
        print(f"lane: failed: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)
