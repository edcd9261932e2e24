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


def read_times(time, clock, threshold, after=0.0):
    """Falling edges of the word clock at or after a time, where rx_gearbox captures q."""
    edges = crossings(time, clock, threshold, rising=False)
    edges = edges[edges >= after]
    if edges.size == 0:
        raise MeasurementError("the word clock has no falling edge after settling")
    return edges


def words(time, outputs, clock, threshold, after=0.0):
    """48-bit words, each output read at the falling edge of the word clock (mid-word, since q moves on the rising one)."""
    outputs = _finite("outputs", outputs, dims=2)
    if outputs.shape[0] != STREAMS * SLOTS:
        raise MeasurementError(f"expected {STREAMS * SLOTS} outputs, got {outputs.shape[0]}")
    edges = read_times(time, clock, threshold, after)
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


def compare_sent(word_array, times, pattern, phase, unit_interval, sent, first_instant=0.0, align_words=4):
    """Compare every data slot with the bit sampled into it, counting only bits that were sent.

    Bit n leaves the driver at n*UI and is sampled at phase + n*UI, so the phase carries the channel's delay.
    The latest words place each stream in the pattern. The latency from the sampling instant of a word's newest
    slot to the read of that word is taken within one pattern period, which fixes n for every slot. A slot
    counts when 0 <= n < sent and its instant is not before first_instant. Error stream 8 + k samples at the
    instants of even stream k.
    """
    word_array = np.asarray(word_array)
    if word_array.ndim != 2 or word_array.shape[1] != STREAMS * SLOTS:
        raise MeasurementError(f"words must be N x {STREAMS * SLOTS}, got shape {word_array.shape}")
    count = word_array.shape[0]
    times = _finite("read times", times)
    pattern = np.asarray(pattern, dtype=np.uint8)
    period = pattern.size
    if times.size != count:
        raise MeasurementError("one read time is needed for each word")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("read times must increase")
    if not 0 < align_words <= count:
        raise MeasurementError(f"{count} words cannot give the {align_words} words to align on")
    if not (unit_interval > 0 and np.isfinite(phase) and sent > 0):
        raise MeasurementError("unit interval, phase and bits sent must be positive and finite")

    # place the streams on the latest words
    latest = count - align_words
    aligned = align_lane(word_array[latest:], pattern)

    # index every slot
    index = np.zeros(word_array.shape, dtype=int)
    position = SLOTS * (np.arange(count)[:, None] - latest) + np.arange(SLOTS)[None, :]
    for k in range(DATA_STREAMS):
        newest = aligned["offsets"][k] + DATA_STREAMS * (SLOTS - 1)
        wraps = int(np.floor((times[latest] - phase - newest * unit_interval) / (period * unit_interval)))
        index[:, SLOTS * k:SLOTS * (k + 1)] = aligned["offsets"][k] + period * wraps + DATA_STREAMS * position
    for k, error_stream in zip(EVEN_STREAMS, ERROR_STREAMS):
        index[:, SLOTS * error_stream:SLOTS * (error_stream + 1)] = index[:, SLOTS * k:SLOTS * (k + 1)]

    # check the latencies
    instants = phase + index * unit_interval
    latency = times[:, None] - instants
    spread = latency.max(axis=0) - latency.min(axis=0)
    if spread.max() > unit_interval / 2:
        raise MeasurementError(f"the word reads are not periodic: a slot's latency moves by {spread.max():.3e} s")
    if latency.min() <= 0:
        raise MeasurementError("a slot would be read before it was sampled")

    # count the slots of sent bits
    counted = (index >= 0) & (index < sent) & (instants >= first_instant)
    data = slice(0, DATA_STREAMS * SLOTS)
    wrong = (word_array[:, data] != pattern[index[:, data] % period]) & counted[:, data]
    bits = int(counted[:, data].sum())
    if bits == 0:
        raise MeasurementError("no compared slot holds a bit that was sent")
    stream_errors = [int(wrong[:, SLOTS * k:SLOTS * (k + 1)].sum()) for k in range(DATA_STREAMS)]
    return {"offsets": [int(index[0, SLOTS * k] % period) for k in range(DATA_STREAMS)],
            "group_step": aligned["group_step"], "ordered": aligned["ordered"], "index": index,
            "instants": instants, "latency": latency, "counted": counted, "bits": bits,
            "errors": int(sum(stream_errors)), "stream_errors": stream_errors,
            "first_bit": int(index[:, data][counted[:, data]].min()),
            "last_bit": int(index[:, data][counted[:, data]].max())}


def dlev_threshold(even_values, error_values, band):
    """dLev referred to the even summer output, from both summers sampled at the same instants.

    The error summer has its own gain, so its output is fitted as gain * (even - dLev) on the samples where it
    lies within the band around zero, where its latch decides. Returns (dLev, gain).
    """
    even_values = _finite("even summer samples", even_values)
    error_values = _finite("error summer samples", error_values)
    if even_values.shape != error_values.shape:
        raise MeasurementError("even and error summer samples differ in length")
    near = np.abs(error_values) <= band
    if near.sum() < 3 or np.ptp(even_values[near]) == 0:
        raise MeasurementError("too few samples near the error summer's zero to fit dLev")
    gain, intercept = np.polyfit(even_values[near], error_values[near], 1)
    if gain <= 0:
        raise MeasurementError("the error summer does not follow the even summer")
    return float(-intercept / gain), float(gain)


def symbol_history(bits, index, pre, post):
    """Symbols (+-1) of bits index - k for k = -pre..post, one row an index.

    Before the first bit and after the last the driver holds its level, as the bench driver does.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasurementError("no bits")
    lags = np.arange(-pre, post + 1)
    positions = np.clip(np.asarray(index)[:, None] - lags[None, :], 0, bits.size - 1)
    return np.where(bits[positions] > 0, 1.0, -1.0)


def cursor_fit(values, history):
    """Least-squares cursors of sampled values on their symbol history: values ~ level + history @ cursors."""
    values = _finite("values", values)
    history = _finite("symbol history", history, dims=2)
    if history.shape[0] != values.size:
        raise MeasurementError("one row of symbols is needed for each value")
    if values.size < 2 * (history.shape[1] + 1):
        raise MeasurementError("too few values for the cursors asked for")
    design = np.hstack([np.ones((values.size, 1)), history])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasurementError("the pattern cannot separate the cursors")
    solution = np.linalg.lstsq(design, values, rcond=None)[0]
    return solution[1:], float(solution[0])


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


def eye_span(time, signal, instants, bits, unit_interval, threshold, steps=401):
    """Opening at the latch threshold around the sampling instants: (earliest, latest) shift, in s.

    The instants are shifted together over one unit interval either way, so that an eye sampled off its centre
    is still measured whole. The span is where every one stays above the threshold and every zero below it,
    with its ends interpolated between grid steps. An eye that is shut at the nominal instant returns None.
    """
    if not np.isfinite(threshold):
        raise MeasurementError("the threshold is not finite")
    bits = np.asarray(bits)
    instants = np.asarray(instants, dtype=float)
    if bits.shape != instants.shape:
        raise MeasurementError("instants and bits differ in length")
    if not (bits > 0).any() or (bits > 0).all():
        raise MeasurementError("an eye needs both ones and zeros")
    offsets = np.linspace(-unit_interval, unit_interval, steps)
    margin = []
    for offset in offsets:
        values = sample(time, signal, instants + offset)
        margin.append(min(values[bits > 0].min() - threshold, threshold - values[bits == 0].max()))
    margin = np.array(margin)
    centre = steps // 2
    if margin[centre] <= 0:
        return None

    def edge(direction):
        step = centre
        while 0 <= step + direction < steps and margin[step + direction] > 0:
            step += direction
        outside = step + direction
        if not 0 <= outside < steps:
            raise MeasurementError("the eye stays open a whole unit interval from the sampling instant")
        fraction = margin[step] / (margin[step] - margin[outside])
        return offsets[step] + fraction * (offsets[outside] - offsets[step])

    return float(edge(-1)), float(edge(1))


def eye_width(time, signal, instants, bits, unit_interval, threshold, steps=401):
    """Horizontal opening at the latch threshold, in unit intervals; an eye shut at its instants has none."""
    span = eye_span(time, signal, instants, bits, unit_interval, threshold, steps)
    return 0.0 if span is None else (span[1] - span[0]) / unit_interval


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


def model_eye_error(model, transistor):
    """Error of the model's eye heights against the transistors' in percent of the transistors', phase by phase.

    Returns (the phase furthest apart, its error, every phase's error). A transistor eye that is not open gives
    no ratio, so it fails.
    """
    if not transistor or sorted(model) != sorted(transistor):
        raise MeasurementError("the model and the transistors must give the same phases")
    errors = {}
    for name, height in transistor.items():
        if not (np.isfinite(height) and np.isfinite(model[name])):
            raise MeasurementError(f"the {name} eye heights are not finite")
        if height <= 0:
            raise MeasurementError(f"the transistors' {name} eye is shut, so the model's error has no scale")
        errors[name] = 100.0 * abs(model[name] - height) / height
    name = max(errors, key=lambda key: errors[key])
    return name, errors[name], errors


def high_pass_corner(frequency, magnitude, reference):
    """Frequency in Hz below reference where the magnitude falls to 1/sqrt(2) of its value at reference.

    The sweep must rise in frequency and hold reference. The crossing is interpolated on log frequency.
    """
    frequency = _finite("frequency", frequency)
    magnitude = _finite("magnitude", magnitude)
    if frequency.size != magnitude.size or frequency.size < 2:
        raise MeasurementError("the sweep needs one magnitude for each of two or more frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("the sweep's frequencies must be positive and rising")
    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasurementError(f"the sweep does not hold the reference {reference:g} Hz")
    level = np.interp(np.log(reference), np.log(frequency), magnitude) / np.sqrt(2)
    below = np.flatnonzero((frequency <= reference) & (magnitude < level))
    if below.size == 0:
        raise MeasurementError("the magnitude never falls 3 dB below its value at the reference")
    index = below[-1]
    lower, upper = magnitude[index], magnitude[index + 1]
    share = (level - lower) / (upper - lower)
    return float(np.exp(np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))))
