# Sampling phase and clock insertion delay

import numpy as np

from benches.rig import (CLOCK_PERIOD, CLOCKED_ATTEMPTS, RAMP, UNIT_INTERVAL, clock, dummies_off, header, run_attempts,
                         slicer_rig, supplies, transient)
from model import spice
from model.measure import MeasurementError, crossings, sample
from model.prbs import pwl_card


# Best phase of a pulse

def best_phase(time_axis, response, pre=3, post=30):
    """Sampling phase that opens the eye most when h1 is cancelled: peak distortion over the other cursors."""
    peak = time_axis[np.argmax(response)]
    candidates = np.arange(peak - 0.5 * UNIT_INTERVAL, peak + 0.5 * UNIT_INTERVAL, 1e-12)
    candidates = candidates[(candidates - pre * UNIT_INTERVAL >= time_axis[0])
                            & (candidates + post * UNIT_INTERVAL <= time_axis[-1])]
    if candidates.size == 0:
        raise MeasurementError("the pulse record is too short for its cursors")
    best = None
    for phase in candidates:
        cursors = sample(time_axis, response, phase + UNIT_INTERVAL * np.arange(-pre, post + 1))
        main, h1 = cursors[pre], cursors[pre + 1]
        residual = np.abs(np.delete(cursors, [pre, pre + 1])).sum()
        eye = main - residual
        if best is None or eye > best[1]:
            best = (phase, eye, main, h1)
    return best


# Clock insertion delay

# The decisions turn within 5 ps of a zero offset at tt and ss (the summer adds about 9 ps before its crossing),
# so the vernier spans 30 ps either way, and each event lasts one clock period because the summer settles in far
# less. The first event stays at 2 ns, because from 1 ns the ss run stopped on a time step too small in the bias.
INSERTION_STEP = 0.05
INSERTION_START = 2e-9
INSERTION_OFFSETS = np.arange(-30e-12, 31e-12, 4e-12)


def insertion_delay(corner, common):
    """Bench clock edge to the latch's effective sampling instant, referred to the summer output.

    A data step at the summer input moves against the bench clock's falling edge by 4 ps from one event to the
    next (a vernier, so that one transient serves every offset). For each event the even master's decision in its
    hold phase shows whether the step came before the sampling instant; the instant is the summer-output crossing
    where the decisions turn from the new value to the old one.
    """
    edges = INSERTION_START + CLOCK_PERIOD * np.arange(len(INSERTION_OFFSETS))
    level = -1.0
    times, values = [0.0], [level]
    for edge, offset in zip(edges, INSERTION_OFFSETS):
        times += [edge + offset - RAMP / 2, edge + offset + RAMP / 2]
        values += [level, -level]
        level = -level
    times.append(edges[-1] + CLOCK_PERIOD)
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
        return dummies_off(deck + transient(times[-1], "insertion.dat", vectors, max_step))

    run_attempts(build, corner, "insertion", CLOCKED_ATTEMPTS, "probe_slicer")
    time_axis, data = spice.read_table(corner.folder / "insertion.dat", ["sp", "sn", "mp", "mn"])
    return vernier(time_axis, data["sp"] - data["sn"], data["mp"] - data["mn"], edges, INSERTION_OFFSETS)


def vernier(time_axis, summer, master, edges, offsets, hold=90e-12):
    """Effective sampling instant after each clock edge from a vernier of data steps; see insertion_delay."""
    took_new, crossing = [], []
    for index, edge in enumerate(edges):
        new_sign = 1 if index % 2 == 0 else -1
        decision = sample(time_axis, master, [edge + hold])[0]
        took_new.append(decision * new_sign > 0)
        window = (time_axis > edge + offsets[index] - CLOCK_PERIOD / 2) & (time_axis < edge + CLOCK_PERIOD)
        found = crossings(time_axis[window], new_sign * summer[window], 0.0, rising=True)
        if found.size == 0:
            raise MeasurementError(f"no summer crossing for the step at edge {index}")
        crossing.append(found[0] - edge)
    took_new = np.array(took_new)
    if not took_new[0] or took_new[-1]:
        raise MeasurementError("the vernier does not span the sampling instant")
    turn = int(np.argmin(took_new))
    if took_new[turn:].any():
        raise MeasurementError("the decisions turn more than once across the vernier")
    return (crossing[turn - 1] + crossing[turn]) / 2
