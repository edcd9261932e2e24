# Lane measurements

import numpy as np

STREAMS = 12
SLOTS = 4
DATA_STREAMS = 8
EVEN_STREAMS = range(0, 4)
ODD_STREAMS = range(4, 8)
ERROR_STREAMS = range(8, 12)


class MeasurementError(RuntimeError):
    """A waveform or a record that cannot give the figure asked for."""


def _finite(name, array, dims=1):
    array = np.asarray(array, dtype=float)
    if array.ndim != dims or array.size == 0:
        raise MeasurementError(f"{name}: expected a non-empty {dims}-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds NaN or infinite values")
    return array


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, by linear interpolation."""
    time = _finite("time", time)
    signal = _finite("signal", signal)
    if time.shape != signal.shape:
        raise MeasurementError("time and signal differ in length")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, instants):
    """The signal at the given instants, by linear interpolation; instants outside the record fail."""
    time = _finite("time", time)
    signal = _finite("signal", signal)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sampling instant lies outside the record")
    return np.interp(instants, time, signal)


def words(time, outputs, clock, threshold, after=0.0):
    """48-bit words, each output read at the falling edge of the word clock (mid-word, since q moves on the rising one)."""
    outputs = _finite("outputs", outputs, dims=2)
    if outputs.shape[0] != STREAMS * SLOTS:
        raise MeasurementError(f"expected {STREAMS * SLOTS} outputs, got {outputs.shape[0]}")
    edges = crossings(time, clock, threshold, rising=False)
    edges = edges[edges >= after]
    if edges.size == 0:
        raise MeasurementError("the word clock has no falling edge after settling")
    return np.array([sample(time, output, edges) > threshold for output in outputs]).T.astype(np.uint8)


def streams(word_array):
    """The twelve 1.25 Gb/s streams: stream k's bit s of word w is q[4k+s], s = 0 the earliest."""
    word_array = np.asarray(word_array)
    if word_array.ndim != 2 or word_array.shape[1] != STREAMS * SLOTS:
        raise MeasurementError(f"words must be N x {STREAMS * SLOTS}, got shape {word_array.shape}")
    return [word_array[:, SLOTS * k:SLOTS * (k + 1)].reshape(-1) for k in range(STREAMS)]


def align_stream(bits, pattern, step):
    """Best offset of a decimated stream in a periodic pattern: bits[j] ~ pattern[(offset + step*j) % period].

    Returns (offset, errors) with the fewest mismatches; the lower offset wins a tie.
    """
    bits = np.asarray(bits, dtype=np.uint8)
    pattern = np.asarray(pattern, dtype=np.uint8)
    period = pattern.size
    if bits.size == 0 or period == 0:
        raise MeasurementError("nothing to align")
    if np.gcd(step, period) != 1:
        raise MeasurementError(f"step {step} is not coprime with the period {period}")
    indices = (np.arange(period)[:, None] + step * np.arange(bits.size)[None, :]) % period
    mismatches = (pattern[indices] != bits[None, :]).sum(axis=1)
    offset = int(np.argmin(mismatches))
    return offset, int(mismatches[offset])


def align_lane(word_array, pattern):
    """Align the eight data streams with the pattern sent and count the errors.

    Each data stream carries every eighth bit. Within each phase the four streams must sit two bits apart in
    time order (q0 the earliest), and the odd group must lie an odd number of bits from the even group;
    otherwise the streams are in the wrong order and the lane fails however few errors each stream shows
    alone. How far the two groups lie apart follows the dividers' start state and only moves the word frame.
    """
    pattern = np.asarray(pattern, dtype=np.uint8)
    period = pattern.size
    all_streams = streams(word_array)
    offsets, errors = [], []
    for k in range(DATA_STREAMS):
        offset, count = align_stream(all_streams[k], pattern, DATA_STREAMS)
        offsets.append(offset)
        errors.append(count)

    def distance(later, earlier):
        step = (later - earlier) % period
        return step if step <= period // 2 else step - period

    in_time_order = all(distance(offsets[group[k]], offsets[group[0]]) == 2 * k
                        for group in (EVEN_STREAMS, ODD_STREAMS) for k in range(len(group)))
    group_step = distance(offsets[ODD_STREAMS[0]], offsets[EVEN_STREAMS[0]])
    ordered = in_time_order and group_step % 2 == 1
    bits = sum(len(all_streams[k]) for k in range(DATA_STREAMS))
    return {"offsets": offsets, "group_step": group_step, "ordered": bool(ordered),
            "errors": int(sum(errors)), "stream_errors": errors, "bits": int(bits)}


def error_path_mismatches(error_bits, margins, guard):
    """Error-latch decisions against the sign of (even summer output - dLev) where that is clear of the guard band."""
    error_bits = np.asarray(error_bits, dtype=np.uint8)
    margins = _finite("margins", margins)
    if error_bits.shape != margins.shape:
        raise MeasurementError("error bits and margins differ in length")
    clear = np.abs(margins) > guard
    return int(((margins[clear] > 0).astype(np.uint8) != error_bits[clear]).sum()), int(clear.sum())


def eye_height(values, bits):
    """Vertical opening at one sampling instant: the lowest one less the highest zero."""
    values = _finite("values", values)
    bits = np.asarray(bits)
    if bits.shape != values.shape:
        raise MeasurementError("values and bits differ in length")
    ones, zeros = values[bits > 0], values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasurementError("an eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def eye_width(time, signal, instants, bits, unit_interval, steps=101):
    """Horizontal opening at the zero threshold around the sampling instants, in unit intervals.

    The instants are shifted together over one unit interval; the width is the contiguous span around
    the nominal instant in which every one stays above zero and every zero below, counted in grid steps.
    """
    offsets = np.linspace(-unit_interval / 2, unit_interval / 2, steps)
    open_at = np.array([eye_height(sample(time, signal, np.asarray(instants) + offset), bits) > 0
                        for offset in offsets])
    centre = steps // 2
    if not open_at[centre]:
        return 0.0
    left = centre
    while left > 0 and open_at[left - 1]:
        left -= 1
    right = centre
    while right < steps - 1 and open_at[right + 1]:
        right += 1
    step = offsets[1] - offsets[0]
    return float((right - left + 1) * step / unit_interval)


def worst(figures):
    """The smallest of named figures and its name."""
    if not figures:
        raise MeasurementError("no figure to pick from")
    name = min(figures, key=lambda key: figures[key])
    return name, figures[name]


def energy_per_bit(time, supplies, start, stop, bit_rate):
    """Energy a bit in pJ from supply records: each (voltage, current into the source's plus node).

    A supply that delivers power shows a negative current in ngspice, so the power is -V*I.
    """
    time = _finite("time", time)
    if not supplies:
        raise MeasurementError("no supply given")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("the averaging window lies outside the record")
    span = (time >= start) & (time <= stop)
    total = 0.0
    for voltage, current in supplies:
        current = _finite("supply current", current)
        if current.shape != time.shape:
            raise MeasurementError("supply current and time differ in length")
        power = -voltage * current[span]
        total += np.trapezoid(power, time[span]) / (time[span][-1] - time[span][0])
    if total <= 0:
        raise MeasurementError("the supplies deliver no power")
    return total / bit_rate * 1e12
