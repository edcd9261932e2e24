# Transistor lane bench

import argparse
import json
import math
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from benches import cpu, logic, train
from benches import model as model_bench
from benches.rig import (BIT_RATE, LANE_PORTS, UNIT_INTERVAL, clock, code_sources, driver, dummies_off, dynamic_state,
                         header, loop_hold, run_attempts, supplies, transient)
from model import bitwise, channel, measure, pda, spice
from model.blocks import Blocks, BlocksError
from model.prbs import prbs

PRBS_SEED = 0x41
ALIGN_WORDS = 4
ERROR_GUARD = 0.010
DLEV_BAND = 0.050
CURSORS = (2, 10)
REPLAY_MIN_BITS = logic.REPLAY_MIN_BITS
REPLAY_PAIR_SLOTS = 64
HISTORY_BITS = bitwise.POST_CURSORS

# The lane starts from its operating point, and its clocks and deserialiser hold valid words from the second
# word clock on (slots sampled from 0.4 ns in the tt record). Decisions sampled before SETTLE are not compared.
SETTLE = 4e-9


# The lane.bits row asks for 127 compared bits and the replay_bits row for 80, and the bench sends enough for 10 %
# more of each in every word frame. The replay pairs the compared words from the first (the first goes if their
# count is odd), and rx_prbs locks on the first pair that holds sent bits alone: 57 bits on that pair, 64 on each
# after it. READ_LATENCY bounds the time from a word's newest slot to its read at ck312 falling (1.77 ns at tt).
COMPARED_FLOOR = 127
FLOOR_MARGIN = 1.1
WORD_SLOTS = 32
LOCK_BITS = 57
PAIR_BITS = 64
READ_LATENCY = 3.2e-9


class TrainingError(RuntimeError):
    """Training of rx_core on the model that did not end ready on the code asked for."""


# Bits simulated

def replayed_bits(words, early):
    """Bits that the replay compares on a count of compared words whose first holds early slots not compared."""
    pairs = words // 2
    if words % 2 == 0 and early:
        pairs -= 1
    return 0 if pairs < 1 else LOCK_BITS + PAIR_BITS * (pairs - 1)


def last_needed_bit():
    """The latest lane bit, counted from the first compared one, that the record must hold in any word frame."""
    compared_floor = math.ceil(COMPARED_FLOOR * FLOOR_MARGIN)
    replay_floor = math.ceil(REPLAY_MIN_BITS * FLOOR_MARGIN)
    latest = 0
    for early in range(WORD_SLOTS):
        words = 1
        while words * WORD_SLOTS - early < compared_floor or replayed_bits(words, early) < replay_floor:
            words += 1
        latest = max(latest, words * WORD_SLOTS - early - 1)
    return latest


def lane_bits(phase):
    """Bits to send so that the word holding the last needed bit is read before the transient stops."""
    first = max(0, math.ceil((SETTLE - phase) / UNIT_INTERVAL - 1e-9))
    stop = phase + (first + last_needed_bit()) * UNIT_INTERVAL + READ_LATENCY
    return math.ceil(stop / UNIT_INTERVAL - 1e-9)


# Register codes

CODE_RANGES = {"boost": (0, 7), "trim_even": (-32, 31), "trim_odd": (-32, 31), "trim_error": (-32, 31),
               "h1": (0, 31), "dlev": (0, 63)}
PATHS = {"even": "e", "odd": "o", "error": "x"}


def checked_codes(found):
    """The codes that rx_core found, as plain integers; a missing, out-of-range or non-integer code fails."""
    codes = {}
    for name, (low, high) in CODE_RANGES.items():
        if name not in found:
            raise KeyError(f"the trained codes lack {name}")
        value = found[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
            raise ValueError(f"code {name} = {value!r} is not an integer from {low} to {high}")
        codes[name] = int(value)
    return codes


def ready_codes(found, boost):
    """The codes of a training run that ended ready on the boost code asked for; any other ending fails."""
    if not found.get("ready"):
        failure = "none" if found.get("failure") is None else found["failure"]
        raise TrainingError(f"rx_core did not get ready on the model: it stopped in state {found.get('state')} "
                            f"with failure code {failure}")
    codes = checked_codes(found)
    if codes["boost"] != boost:
        raise TrainingError(f"rx_core trained at boost {codes['boost']}, not at the {boost} that its phase is for")
    return codes


def pin_codes(found):
    """Levels of the lane's code pins: the trims in two's complement, the one h1 on all three taps, cal0 low."""
    codes = checked_codes(found)
    pins = {"b": (codes["boost"], 3), "cal": (0, 1), "dl": (codes["dlev"], 6)}
    for path, key in PATHS.items():
        pins[f"t{key}"] = (codes[f"trim_{path}"] & 0x3F, 6)
        pins[f"h{key}"] = (codes["h1"], 5)
    return pins


def model_codes(found):
    """The same codes as the bit-by-bit model takes them."""
    codes = checked_codes(found)
    return bitwise.Codes(boost=codes["boost"], trim_even=codes["trim_even"], trim_odd=codes["trim_odd"],
                         trim_error=codes["trim_error"], h1_even=codes["h1"], h1_odd=codes["h1"],
                         h1_error=codes["h1"], dlev=codes["dlev"])


def describe_codes(found):
    return (f"boost {found['boost']}, trims {found['trim_even']:+d} {found['trim_odd']:+d} "
            f"{found['trim_error']:+d}, h1 {found['h1']}, dLev {found['dlev']}")


def error_threshold(blocks, code):
    """dLev at a code, referred to the even summer output where the error latch's decision turns.

    The error summer's gain is a fraction of the even summer's, so its dLev shift is divided by that fraction.
    Calibration puts each summer's zero at its own latch's threshold, so the even latch's offset is added.
    """
    model = bitwise.Model(blocks)
    ratio = model.gain("error") / model.gain("data")
    if not np.isfinite(ratio) or ratio <= 0:
        raise measure.MeasurementError("the error summer's gain is not a positive fraction of the even summer's")
    return blocks.offset["even"] + blocks.dlev_level[code] / ratio


# Lane deck

# A 10 ps maximum step stops the lane with a time step too small at the first clock edge, and a 5 ps step stops
# the probes on the bias cell's diode npn13G2 at clock edges at ff and fast_hot.
LANE_STEPS = (4e-12, 3e-12)
SUMMERS = {"even": "xlane.xslice_e", "odd": "xlane.xslice_o", "error": "xlane.xslice_x"}


def lane_names():
    """Names of the lane record's columns, in the order that lane_deck writes them."""
    names = ["q" + str(bit) for bit in range(48)] + ["ck312", "ivcc", "ivddl"]
    return names + [f"{phase}_{side}" for phase in SUMMERS for side in "pn"]


def lane_deck(corner, bits, codes, falling_edge, stop, max_step=LANE_STEPS[0]):
    vectors = [f"v(q{bit})" for bit in range(48)] + ["v(ck312)", "i(vvcc)", "i(vvddl)"]
    for summer in SUMMERS.values():
        vectors += [f"v({summer}.sp)", f"v({summer}.sn)"]
    deck = "transistor lane, PRBS7 through the channel\n"
    deck += header(corner, ["rx_frontend", "slicer", "cml_div", "cml_demux4", "rx_lane"])
    deck += "* KLU factors the lane's 14,244 equations faster than Sparse\n.option klu\n"
    deck += ("* Dynamic gmin stepping fails on the lane before true gmin stepping converges, and it fails in half the\n"
             "* iterations when its steps start a hundred times apart.\n.option gminfactor=100\n")
    deck += supplies(corner) + driver(bits, corner) + clock(corner, falling_edge)
    deck += code_sources(codes, corner)
    deck += f"xlane {LANE_PORTS[:-len('gnd')]}0 rx_lane\n"
    deck += loop_hold("xlane.xfe")
    deck += "\n".join(f"cq{bit} q{bit} 0 5f" for bit in range(48)) + "\n"
    deck += dynamic_state(corner)
    return dummies_off(deck + transient(stop, "lane.dat", vectors, max_step))


def run(corner, stop_after=None):
    """The lane bench at one corner: model, training, transistor lane, replay and comparison.

    Returns (figures, failures); stop_after ("model" or "train") ends the run after that step.
    """
    print(f"lane: corner {corner.name}, channel loss {channel.loss_db():.2f} dB at 5 GHz (model)", flush=True)

    # The lane trains and compares at rx_regs' reset boost alone, so it characterises that code's pulse and noise
    # only; the model bench keeps every code, its pick and its pulse check.
    with cpu.step("lane", "block probes and analysis", places=0):
        boost = model_bench.reset_boost()
        blocks, analysis = model_bench.characterise(corner, codes=[boost])
        blocks.save(corner.folder / "blocks.json")
        chosen = analysis.eye(boost)
        phase = chosen.best_phase
        print(f"lane: rx_regs resets boost to {boost}; at that code the peak-distortion eye is "
              f"{chosen.eye_height * 1e3:.1f} mV at {phase * 1e12:.1f} ps (model)", flush=True)
        (corner.folder / "phase.txt").write_text(f"{phase:.6e}\n")
        falling_edge = phase - blocks.insertion_delay
        print(f"lane: clock insertion delay {blocks.insertion_delay * 1e12:.1f} ps, bench clock falls at "
              f"{falling_edge * 1e12:.1f} ps modulo 200 ps", flush=True)
    if stop_after == "model":
        return {}, []

    # train rx_core on the bit-by-bit model
    with cpu.step("lane", "training", places=0):
        found = train.train(blocks, boost, phase, blocks.code_to_q, folder=corner.folder / "train")
        print(f"lane: training on the bit-by-bit model ended in state {found['state']} after {found['cycles']} "
              f"cycles, failure code {'none' if found['failure'] is None else found['failure']}", flush=True)
        codes = ready_codes(found, boost)
        expected = bitwise.cancelling_codes(blocks, boost, phase)
        print(f"lane: trained codes {describe_codes(codes)}; the model cancels with trims "
              f"{expected['trim_even']:+d} {expected['trim_odd']:+d} {expected['trim_error']:+d}, "
              f"h1 {expected['h1']}, dLev {expected['dlev']}", flush=True)
        (corner.folder / "codes.json").write_text(json.dumps(codes) + "\n")
    if stop_after == "train":
        return {}, []

    # run the whole lane
    count = lane_bits(phase)
    bits = prbs(7, count, seed=PRBS_SEED)
    stop = count * UNIT_INTERVAL
    pins = pin_codes(codes)
    print(f"lane: {count} bits sent, so that {math.ceil(COMPARED_FLOOR * FLOOR_MARGIN)} are compared and "
          f"{math.ceil(REPLAY_MIN_BITS * FLOOR_MARGIN)} replayed in any word frame", flush=True)
    with cpu.step("lane", f"transistor lane of {count} bits", places=0):
        run_attempts(lambda max_step: lane_deck(corner, bits, pins, falling_edge, stop, max_step), corner, "lane",
                     [(max_step, "") for max_step in LANE_STEPS])
    lane_time, data = spice.read_table(corner.folder / "lane.dat", lane_names())
    figures, failures = evaluate(corner, lane_time, data, phase, blocks, codes, corner.folder / "replay",
                                 pda_eye=chosen.eye_height)
    write_words(corner.folder / "words.txt", figures, [f"lane bench at {corner.name}, codes {describe_codes(codes)}"])
    return figures, failures


# Measurements of a lane record

def eye_bits(phase, end):
    """Bits of each phase whose sampling instant, one UI either way, lies after SETTLE and inside the record.

    The eye starts at bit HISTORY_BITS, because the post-cursors of earlier bits reach back into the level that the
    driver holds before bit 0, a run that PRBS7 never sends.
    """
    first = max(HISTORY_BITS, int(np.ceil((SETTLE - phase) / UNIT_INTERVAL)))
    last = int(np.floor((end - phase) / UNIT_INTERVAL)) - 1
    index = np.arange(first, last + 1)
    return {"even": index[index % 2 == 0], "odd": index[index % 2 == 1]}


def report(corner, time_axis, data, bits, phase, thresholds=None, dlev=None):
    """Measure a lane record and print what it shows; returns its figures.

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
    print(f"lane: compared bits {result['first_bit']} to {result['last_bit']} of the {len(bits)} sent in "
          f"{compared.sum()} words, read {latency.min() * 1e9:.2f} to {latency.max() * 1e9:.2f} ns after their "
          f"sampling instants", flush=True)
    figures.update(offsets=[int(start % pattern.size) for start in starts], group_step=result["group_step"],
                   latency_min_ns=float(latency.min() * 1e9), latency_max_ns=float(latency.max() * 1e9),
                   first_bit=result["first_bit"], last_bit=result["last_bit"], phase_ps=phase * 1e12,
                   first_read_ns=float(read[compared][0] * 1e9), word_period_ns=float(np.diff(read).mean() * 1e9),
                   words=[word_value(word) for word in word_array[compared]],
                   skipped_slots=int((~result["counted"][compared][:, :32]).sum()),
                   compared_words=word_array[compared], compared_index=result["index"][compared],
                   compared_counted=result["counted"][compared], sent=len(bits))

    # check the error path
    counted = result["counted"][:, 32:]
    instants = result["instants"][:, 32:][counted]
    even_values = measure.sample(time_axis, data["even_p"] - data["even_n"], instants)
    error_values = measure.sample(time_axis, data["error_p"] - data["error_n"], instants)
    try:
        fitted, gain = measure.dlev_threshold(even_values, error_values, DLEV_BAND)
        fit = f"{fitted * 1e3:.1f} mV fitted from the error summer (gain {gain:.3f} of the even summer's)"
    except measure.MeasurementError as failure:
        if dlev is None:
            raise
        fitted, fit = None, f"no fit from the error summer ({failure})"
    if dlev is None:
        dlev = fitted
        print(f"lane: dLev {dlev * 1e3:.1f} mV at the even summer output, {fit}", flush=True)
    else:
        print(f"lane: dLev {dlev * 1e3:.1f} mV at the even summer output from the blocks, {fit}", flush=True)
    mismatches, clear = measure.error_path_mismatches(word_array[:, 32:][counted], even_values - dlev,
                                                      ERROR_GUARD)
    print(f"lane: error decisions checked on {clear} of {counted.sum()} bits clear of "
          f"{ERROR_GUARD * 1e3:.0f} mV", flush=True)
    order = np.argsort(result["index"][:, 32:][counted])
    figures.update(dlev_mv=dlev * 1e3,
                   summers=[(int(result["index"][:, 32:][counted][k]), float(even_values[k]), float(error_values[k]))
                            for k in order])

    # eye at the summer outputs
    heights, widths = {}, {}
    indices = eye_bits(phase, time_axis[-1])
    for phase_name, index in indices.items():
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
    print(f"lane: worst eye height on {height_name}, width on {width_name}", flush=True)

    # energy
    energy = measure.energy_per_bit(time_axis, [(corner.vdd, data["ivcc"]), (corner.vddl, data["ivddl"])],
                                    SETTLE, time_axis[-1], BIT_RATE)

    errors = result["errors"] + (0 if result["ordered"] else result["bits"])
    figures.update(heights=heights, eye_indices=indices,
                   printed={"bits": result["bits"], "errors": errors, "eye_height_mv": round(height * 1e3, 2),
                            "eye_width_ui": round(width, 3), "energy_pj_per_bit": round(energy, 2),
                            "error_path_mismatches": mismatches, "error_path_bits": clear})
    return figures


# Replay of the lane's words through rx_gearbox and rx_prbs

def replay_words(figures):
    """The compared words for the replay, an even count because rx_gearbox pairs them; the first goes if odd.

    Returns (words, their slot indices, their counted slots).
    """
    words = figures["compared_words"]
    skip = len(words) % 2
    return words[skip:], figures["compared_index"][skip:], figures["compared_counted"][skip:]


def slot_position(slot, slip):
    """The replayed word and q bit of a record data slot (32 a word, in time order) as rx_gearbox orders it.

    rx_gearbox pairs the words from the first, so slot 64p + j is data bit j of the 64-bit word built from words
    2p and 2p + 1. Its bit 2m is the pair's even bit m, and its bit 2m + 1 the odd bit m - slip, counted from the
    pair's first odd bit, so a slip reaches into the neighbouring pairs. Bit m of a word's group is stream m % 4,
    slot m // 4.
    """
    pair, bit = divmod(int(slot), REPLAY_PAIR_SLOTS)
    m, odd = divmod(bit, 2)
    if odd:
        m -= slip
    word, within = 2 * pair + m // 16, m % 16
    return word, 16 * odd + 4 * (within % 4) + within // 4


def replay_comparison(replayed, words, index, counted, pattern, slip):
    """The lane's own count over the bits that the replay compared, and the difference between the two counts.

    replayed is logic.replay_run's result. Every data slot from its first_slot to its last_slot is placed in the
    replayed words, its lane bit read from the slot index, and the lane's decision compared with the pattern sent.
    """
    first, last = replayed.get("first_slot"), replayed.get("last_slot")
    if not replayed.get("bits") or first is None or last is None:
        raise measure.MeasurementError("the replay compared no bit, so its count cannot be set against the lane's")
    if last - first + 1 != replayed["bits"]:
        raise measure.MeasurementError(f"the replay counted {replayed['bits']} bits on slots {first} to {last}")
    positions = np.array([slot_position(slot, slip) for slot in range(first, last + 1)])
    word, q = positions[:, 0], positions[:, 1]
    if word.min() < 0 or word.max() >= len(words):
        raise measure.MeasurementError(f"slots {first} to {last} lie outside the {len(words)} words replayed")
    bits = np.asarray(index)[word, q]
    wrong = np.asarray(words)[word, q] != np.asarray(pattern)[bits % len(pattern)]
    lane_errors = int(wrong.sum())
    return {"lane_errors": lane_errors, "mismatch": abs(int(replayed["errors"]) - lane_errors),
            "first_bit": int(bits[0]), "last_bit": int(bits[-1]),
            "in_order": bool(np.array_equal(bits, np.arange(bits[0], bits[0] + bits.size))),
            "uncounted": int((~np.asarray(counted)[word, q]).sum())}


def replay(figures, folder):
    """Replay the compared words at rx_regs' own slip and set its count against the lane's.

    Returns (printed figures, failures).
    """
    slip = logic.lane_slip()
    words, index, counted = replay_words(figures)
    replayed = logic.replay_run(words, slip, folder=folder)
    printed = {"replay_locked": int(bool(replayed["locked"])), "replay_bits": int(replayed["bits"]),
               "replay_errors": int(replayed["errors"])}
    failures = []
    try:
        comparison = replay_comparison(replayed, words, index, counted, prbs(7, 127, seed=PRBS_SEED), slip)
    except measure.MeasurementError as failure:
        print(f"lane: replay of {len(words)} words at slip {slip}: locked {bool(replayed['locked'])}, "
              f"{replayed['bits']} bits; {failure}", flush=True)
        return printed, [str(failure)]
    print(f"lane: replay of {len(words)} words at slip {slip}: locked {bool(replayed['locked'])} on the 64-bit "
          f"word from record word {replayed['lock_word']}, slots {replayed['first_slot']} to "
          f"{replayed['last_slot']} (lane bits {comparison['first_bit']} to {comparison['last_bit']}, "
          f"{'in' if comparison['in_order'] else 'out of'} order, {comparison['uncounted']} of them outside the "
          f"lane's own count), {replayed['errors']} errors where the lane has {comparison['lane_errors']}",
          flush=True)
    printed["replay_mismatch"] = comparison["mismatch"]
    if not replayed["locked"]:
        failures.append("the replay's checker never locked")
    if replayed["bits"] < REPLAY_MIN_BITS:
        failures.append(f"the replay compared {replayed['bits']} bits, fewer than {REPLAY_MIN_BITS}")
    if comparison["mismatch"]:
        failures.append(f"the replay counts {replayed['errors']} errors where the lane counts "
                        f"{comparison['lane_errors']} on the same bits")
    return printed, failures


# Model against transistors

def model_eyes(blocks, bits, phase, codes, indices):
    """Eye heights of the bit-by-bit model's summer outputs at the given bits of each phase."""
    samples = bitwise.summer_samples(blocks, bits, phase, codes)
    return {name: measure.eye_height(samples[name][index // 2], bits[index]) for name, index in indices.items()}


def compare_model(blocks, codes, bits, phase, figures, pda_eye=None):
    """The bit-by-bit model's eyes on the lane's bits, phase and codes beside the transistors'; printed figures."""
    heights = model_eyes(blocks, bits, phase, model_codes(codes), figures["eye_indices"])
    worst, error, errors = measure.model_eye_error(heights, figures["heights"])
    print(f"lane: codes {describe_codes(codes)}", flush=True)
    if pda_eye is not None:
        print(f"lane: peak-distortion eye at boost {codes['boost']} over every pattern, h1 cancelled: "
              f"{pda_eye * 1e3:.1f} mV (model)", flush=True)
    print("lane: eye height    bit-by-bit model    transistors    error", flush=True)
    for name in ("even", "odd"):
        print(f"lane: {name:<4}           {heights[name] * 1e3:8.1f} mV       {figures['heights'][name] * 1e3:7.1f} mV"
              f"    {errors[name]:5.1f} %", flush=True)
    print(f"lane: the model is furthest from the transistors on the {worst} eye", flush=True)
    return {"model_eye_error_pct": round(error, 1)}


def evaluate(corner, time_axis, data, phase, blocks, codes, folder, pda_eye=None):
    """Every measurement of a lane record: returns (figures, failures). Without blocks or codes the model is left out.

    The bits sent are read from the record's length, because the bench stops the transient at the last one.
    """
    sent = int(round(time_axis[-1] / UNIT_INTERVAL))
    bits = prbs(7, sent, seed=PRBS_SEED)
    thresholds = None if blocks is None else {path: blocks.offset[path] for path in ("even", "odd")}
    dlev = None if blocks is None or codes is None else error_threshold(blocks, codes["dlev"])
    figures = report(corner, time_axis, data, bits, phase, thresholds, dlev)

    # replay the words
    with cpu.step("lane", "replay"):
        printed, failures = replay(figures, folder)
        figures["printed"].update(printed)

    # compare the model
    if blocks is None or codes is None:
        print("lane: the record holds no blocks.json or codes.json, so the model is not compared", flush=True)
    else:
        with cpu.step("lane", "model comparison"):
            figures["printed"].update(compare_model(blocks, codes, bits, phase, figures, pda_eye))
    return figures, failures


# Words and cases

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


def remeasure(folder, cases=None, source=None):
    """Measure a finished lane run again without simulating, and write its cases to a folder if asked.

    The blocks and the trained codes are read from the run's folder where the bench saved them.
    """
    folder = Path(folder)
    corner = recorded_corner(folder)
    print(f"lane: measuring the record in {folder} at {corner.name}", flush=True)
    time_axis, data = spice.read_table(folder / "lane.dat", lane_names())
    phase = float((folder / "phase.txt").read_text())
    blocks = Blocks.load(folder / "blocks.json") if (folder / "blocks.json").exists() else None
    codes = checked_codes(json.loads((folder / "codes.json").read_text())) \
        if (folder / "codes.json").exists() else None
    with tempfile.TemporaryDirectory(prefix="lane_replay_") as scratch:
        figures, failures = evaluate(corner, time_axis, data, phase, blocks, codes, Path(scratch))
    if cases:
        described = "not recorded" if codes is None else describe_codes(codes)
        header = [f"made by python3 -m benches.lane --record RUN --cases {cases}",
                  f"RUN: {source or folder}, at {corner.name}, codes {described}"]
        words = Path(cases) / f"lane_words_{corner.name}.txt"
        summers = Path(cases) / f"lane_summers_{corner.name}.txt"
        write_words(words, figures, header)
        write_summers(summers, figures, header)
        print(f"lane: wrote {len(figures['words'])} words to {words} and {len(figures['summers'])} summer samples "
              f"to {summers}", flush=True)
    return figures, failures


def main(arguments=None):
    """Run the bench or measure a record again; returns the exit code. The CPU time is printed however it ends."""
    parser = argparse.ArgumentParser(description="the transistor lane bench")
    parser.add_argument("--stop-after", choices=["model", "train"], help="stop after a short step")
    parser.add_argument("--record", help="measure a finished run's folder again instead of simulating")
    parser.add_argument("--cases", help="with --record, write the run's words and summer samples to this folder")
    parser.add_argument("--source", help="with --cases, the run named in the cases' header")
    arguments = parser.parse_args(arguments)
    expected = (TrainingError, spice.SimulationError, measure.MeasurementError, logic.BenchError,
                bitwise.BitwiseError, pda.AnalysisError, BlocksError, model_bench.BenchError, KeyError, ValueError,
                FileNotFoundError)
    started = time.time()
    try:
        if arguments.record:
            figures, failures = remeasure(arguments.record, arguments.cases, arguments.source)
        else:
            figures, failures = run(spice.Corner(), stop_after=arguments.stop_after)
        for name, value in figures.get("printed", {}).items():
            print(f"{name} = {value}", flush=True)
    except expected as failure:
        failures = [str(failure)]
    finally:
        print(f"lane: wall {time.time() - started:.0f} s, {cpu.seconds():.0f} CPU s", flush=True)
    for failure in failures:
        print(f"lane: failed: {failure}", file=sys.stderr, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
