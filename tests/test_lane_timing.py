# Sampling phase and clock insertion delay on signals with known answers

import numpy as np
import pytest

from benches import lane, rig
from model.measure import MeasurementError

UI = lane.UNIT_INTERVAL


def synthetic_vernier(instant, summer_delay=12e-12, offsets=lane.INSERTION_OFFSETS, shift=0.0):
    """Summer steps of a vernier and a latch that decides at edge + instant, as the deck would record them."""
    edges = 10e-9 + shift + 2 * lane.CLOCK_PERIOD * np.arange(len(offsets))
    time_axis = np.arange(9e-9, edges[-1] + 1e-9, 0.5e-12)
    summer = np.full_like(time_axis, -0.02)
    master = np.full_like(time_axis, -0.2)
    level = -1.0
    for edge, offset in zip(edges, offsets):
        crossing = edge - shift + offset + summer_delay
        after = time_axis >= crossing
        summer[after] = -level * 0.02 * np.minimum(1.0, (time_axis[after] - crossing) / 5e-12 + 0.01)
        decided = (time_axis >= edge + instant)
        new_value = -level if crossing < edge + instant else level
        master[decided] = new_value * 0.2
        level = -level
    return time_axis, summer, master, edges


def test_vernier_finds_the_instant():
    print("vernier: a latch deciding 25 ps after the edge reads 25 ps within the 4 ps step")
    time_axis, summer, master, edges = synthetic_vernier(25e-12)
    found = lane.vernier(time_axis, summer, master, edges, lane.INSERTION_OFFSETS)
    assert found == pytest.approx(25e-12, abs=3e-12)
    time_axis, summer, master, edges = synthetic_vernier(-10e-12)
    assert lane.vernier(time_axis, summer, master, edges, lane.INSERTION_OFFSETS) == pytest.approx(-10e-12, abs=3e-12)


def test_bench_clock_delay_moves_the_instant_by_as_much():
    print("vernier: 10 ps more in the bench clock moves the latch's instant 10 ps against the data")
    time_axis, summer, master, edges = synthetic_vernier(25e-12)
    before = lane.vernier(time_axis, summer, master, edges, lane.INSERTION_OFFSETS)
    time_axis, summer, master, edges = synthetic_vernier(25e-12, shift=10e-12)
    after = lane.vernier(time_axis, summer, master, edges, lane.INSERTION_OFFSETS)
    assert (after + edges[0]) - (before + edges[0] - 10e-12) == pytest.approx(10e-12, abs=3e-12)


def test_vernier_that_never_turns_fails():
    print("vernier: a latch outside the swept span, or one that turns twice, fails")
    time_axis, summer, master, edges = synthetic_vernier(200e-12)
    with pytest.raises(MeasurementError):
        lane.vernier(time_axis, summer, master, edges, lane.INSERTION_OFFSETS)
    time_axis, summer, master, edges = synthetic_vernier(25e-12)
    master[time_axis > edges[-3]] *= -1
    with pytest.raises(MeasurementError):
        lane.vernier(time_axis, summer, master, edges, lane.INSERTION_OFFSETS)


def test_best_phase_of_a_known_pulse():
    print("phase: a triangular pulse peaking at 130 ps with a 30 % post-cursor is sampled at its peak")
    time_axis = np.arange(-1e-9, 4e-9, 1e-12)
    response = np.interp(time_axis, [-1e-9, 30e-12, 130e-12, 230e-12, 330e-12, 4e-9], [0, 0, 0.1, 0.03, 0, 0])
    phase, eye, main, h1 = lane.best_phase(time_axis, response)
    assert phase == pytest.approx(130e-12, abs=2e-12)
    assert main == pytest.approx(0.1, rel=0.02)
    assert h1 == pytest.approx(0.03, rel=0.05)
    assert eye == pytest.approx(0.1, rel=0.02)
    later = np.interp(time_axis - 50e-12, time_axis, response)
    assert lane.best_phase(time_axis, later)[0] == pytest.approx(180e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        lane.best_phase(time_axis[:200], response[:200])


def test_bench_clock_falls_where_asked():
    print("clock: the bench clock's p side crosses its middle falling at the time asked, modulo 200 ps")
    for falling in (0.0, 37e-12, 4078e-12):
        card = rig.clock(type("Corner", (), {"vdd": 2.5})(), falling).splitlines()[0]
        v1, v2, delay, rise, fall, width, period = (float(word) for word in card.split("pulse(")[1].rstrip(")").split())
        assert v1 > v2
        middle = delay + rise / 2
        assert (middle - falling) % period == pytest.approx(0.0, abs=1e-16) or \
            (middle - falling) % period == pytest.approx(period, abs=1e-16)
        assert period == pytest.approx(200e-12) and width + rise == pytest.approx(100e-12)


def test_internal_nodes_of_a_subcircuit(tmp_path):
    print("dynamic state: inner nodes of a subcircuit, ports and ground left out; a missing cell fails")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(""".subckt other a b
r1 a b 1k
.ends
.subckt latchy d ck q
+ vdd gnd
xm1 s d ck gnd sg13_lv_nmos w=1u l=0.13u
xm2 q s vdd vdd sg13_lv_pmos w=1u l=0.13u
c1 s gnd 1f $ estimated route
.ends
""")
    assert rig.internal_nodes(netlist, "latchy") == ["s"]
    with pytest.raises(rig.spice.SimulationError):
        rig.internal_nodes(netlist, "nothere")
