# PRBS patterns and the bench driver

import numpy as np

POLYNOMIALS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=1):
    """Bits of the PRBS of the given order (x^a + x^b + 1), from a non-zero seed state."""
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS{order}; orders are {sorted(POLYNOMIALS)}")
    if count < 0:
        raise ValueError("bit count must not be negative")
    width = order
    state = seed & ((1 << width) - 1)
    if state == 0:
        raise ValueError("a PRBS seed must be non-zero")
    first, second = POLYNOMIALS[order]
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        feedback = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | feedback) & ((1 << width) - 1)
        bits[index] = feedback
    return bits


def rewind(order, state, count):
    """The state count bits before the given one, so that prbs(order, count, seed=rewound) ends in that state."""
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS{order}; orders are {sorted(POLYNOMIALS)}")
    if count < 0:
        raise ValueError("bit count must not be negative")
    first, second = POLYNOMIALS[order]
    state &= (1 << order) - 1
    if state == 0:
        raise ValueError("a PRBS state must be non-zero")
    for _ in range(count):
        top = (state ^ (state >> second)) & 1
        state = (state >> 1) | (top << (first - 1))
    return state


def pwl_points(bits, unit_interval, edge_10_90=None, edge_20_80=None, low=0.0, high=1.0, start=0.0):
    """Corners of a PWL waveform for an NRZ bit sequence with linear edges.

    A linear ramp's 20-80 % time is 0.6 of its whole length, so a 20 ps (20-80 %) edge is a 33.3 ps ramp.
    """
    if (edge_10_90 is None) == (edge_20_80 is None):
        raise ValueError("give exactly one edge time")
    ramp = edge_20_80 / 0.6 if edge_20_80 is not None else edge_10_90 / 0.8
    if ramp >= unit_interval:
        raise ValueError("edge longer than a unit interval")
    levels = np.where(np.asarray(bits) > 0, high, low)
    times = [0.0]
    values = [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = start + index * unit_interval
            times += [edge - ramp / 2, edge + ramp / 2]
            values += [levels[index - 1], levels[index]]
    times.append(start + len(levels) * unit_interval)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def pwl_card(name, plus, minus, times, values):
    """An ngspice PWL voltage source, one corner a continuation line."""
    lines = [f"{name} {plus} {minus} pwl("]
    lines += [f"+ {time:.6e} {value:.6f}" for time, value in zip(times, values)]
    lines.append("+ )")
    return "\n".join(lines)
