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
SETTLE = 8e-9
PRBS_SEED = 0x41


# Register codes

def lane_codes(path=CODES):
    """The register codes of the lane, as the committed file sets them."""
    table = tomllib.loads(Path(path).read_text())
    codes = {"b": (table["boost"], 3), "cal": (0, 1), "dl": (table["dlev"], 6)}
    for phase, key in (("even", "e"), ("odd", "o"), ("error", "x")):
        codes[f"t{key}"] = (table["trim"][phase] & 0x3F, 6)
        codes[f"h{key}"] = (table["h1"][phase], 5)
    return table, codes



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


def main():
    parser = argparse.ArgumentParser(description="the transistor lane bench")
    parser.add_argument("--codes", default=str(CODES))
    parser.add_argument("--stop-after", choices=["pulse", "insertion"], help="stop after a short bench")
    arguments = parser.parse_args()
    corner = spice.Corner()
    started = time.time()

    # write the channel
    print(f"lane: corner {corner.name}, channel loss {channel.loss_db():.2f} dB at 5 GHz (model)", flush=True)
    (corner.folder / "channel.spice").write_text(channel.netlist())

    # read the codes
    table, codes = lane_codes(arguments.codes)
    print(f"lane: codes boost {table['boost']}, h1 {table['h1']}, dLev {table['dlev']}, trim {table['trim']}",
          flush=True)

    # pick the sampling phase from the pulse response
    time_axis, response, common = pulse_response(corner, table["boost"])
    phase, eye, main_cursor, h1 = best_phase(time_axis, response)
    print(f"lane: pulse main cursor {main_cursor * 1e3:.1f} mV, h1 {h1 * 1e3:.1f} mV, "
          f"peak-distortion eye {eye * 2e3:.1f} mV at {phase * 1e12:.1f} ps, front-end common mode {common:.3f} V",
          flush=True)

    (corner.folder / "phase.txt").write_text(f"{phase:.6e}\n")
    if arguments.stop_after == "pulse":
        return

    # place the clock by the insertion delay
    insertion = insertion_delay(corner, common)
    falling_edge = phase - insertion
    print(f"lane: clock insertion delay {insertion * 1e12:.1f} ps, bench clock falls at {falling_edge * 1e12:.1f} ps"
          " modulo 200 ps", flush=True)

    if arguments.stop_after == "insertion":
        return

    # run the whole lane
    bits = prbs(7, LANE_BITS, seed=PRBS_SEED)
    stop = LANE_BITS * UNIT_INTERVAL
    run_retried(lambda max_step: lane_deck(corner, bits, codes, falling_edge, stop, max_step), corner, "lane",
                minutes=28)
    lane_time, data = spice.read_table(corner.folder / "lane.dat", lane_names())
    report(corner, lane_time, data, bits, phase)
    print(f"lane: wall {time.time() - started:.0f} s", flush=True)


def report(corner, time_axis, data, bits, phase):
    threshold = corner.vddl / 2
    outputs = np.array([data[f"q{bit}"] for bit in range(48)])
    word_array = measure.words(time_axis, outputs, data["ck312"], threshold, after=SETTLE)
    pattern = prbs(7, 127, seed=PRBS_SEED)
    result = measure.align_lane(word_array, pattern)
    print(f"lane: stream offsets {result['offsets']}, ordered {result['ordered']}", flush=True)

    # eye at the summer outputs
    first = int(np.ceil((SETTLE / 2) / UNIT_INTERVAL))
    last = int((time_axis[-1] - phase) / UNIT_INTERVAL) - 1
    heights, widths = {}, {}
    for phase_name, parity in (("even", 0), ("odd", 1)):
        index = np.arange(first + ((first + parity) % 2), last, 2)
        instants = index * UNIT_INTERVAL + phase
        signal = data[f"{phase_name}_p"] - data[f"{phase_name}_n"]
        values = measure.sample(time_axis, signal, instants)
        heights[phase_name] = measure.eye_height(values, bits[index])
        widths[phase_name] = measure.eye_width(time_axis, signal, instants, bits[index], UNIT_INTERVAL)
    height_name, height = measure.worst(heights)
    width_name, width = measure.worst(widths)

    # energy
    energy = measure.energy_per_bit(time_axis, [(corner.vdd, data["ivcc"]), (corner.vddl, data["ivddl"])],
                                    SETTLE / 3, time_axis[-1], BIT_RATE)

    errors = result["errors"] + (0 if result["ordered"] else result["bits"])
    print(f"lane: worst eye height on {height_name}, width on {width_name}")
    print(f"bits = {result['bits']}")
    print(f"errors = {errors}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.3f}")
    print(f"energy_pj_per_bit = {energy:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, KeyError, FileNotFoundError) as failure:
        print(f"lane: failed: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)
