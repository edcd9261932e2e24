# Bit-by-bit link model

import bisect
import math
from dataclasses import asdict, dataclass

import numpy as np

from model.blocks import BOOST_CODES, DLEV_CODES, TAP_CODES, TRIM_CODES, Blocks, BlocksError
from model.pda import AnalysisError, SummerCurve, summer_pole
from model.prbs import POLYNOMIALS, prbs

WORD_BITS = 32
WORD_PERIOD = 3.2e-9
SLOTS = 4
STREAMS = 12
PRE_CURSORS = 3
POST_CURSORS = 30
PATHS = ("even", "odd", "error")


class BitwiseError(ValueError):
    """An input that the bit-by-bit model cannot run on."""


def signed(value, bits=6):
    """Two's complement field as a signed integer."""
    value = int(value) & ((1 << bits) - 1)
    return value - (1 << bits) if value >> (bits - 1) else value


@dataclass(frozen=True)
class Codes:
    """The codes on rx_core's outputs that the lane sees, trims signed."""

    boost: int = 0
    trim_even: int = 0
    trim_odd: int = 0
    trim_error: int = 0
    h1_even: int = 0
    h1_odd: int = 0
    h1_error: int = 0
    dlev: int = 0
    cal: int = 0
    far_idle: int = 0

    def __post_init__(self):
        limits = {"boost": (0, BOOST_CODES - 1), "dlev": (0, DLEV_CODES - 1), "cal": (0, 1), "far_idle": (0, 1)}
        limits.update({f"trim_{path}": (-TRIM_CODES // 2, TRIM_CODES // 2 - 1) for path in PATHS})
        limits.update({f"h1_{path}": (0, TAP_CODES - 1) for path in PATHS})
        for name, (low, high) in limits.items():
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
                raise BitwiseError(f"code {name} = {value!r} is outside {low}..{high}")


# Pulse at the summer output

def one_pole(time, signal, bandwidth):
    """A signal through one pole at the bandwidth, from rest at its first value, as the peak-distortion model takes it."""
    try:
        return summer_pole(time, signal, bandwidth)
    except AnalysisError as failure:
        raise BitwiseError(str(failure)) from failure


def loop_high_pass(signal, corner_hz, step, correction=0.0):
    """A signal held over each step, less the offset loop's correction, a one-pole low-pass of the signal.

    The correction starts from the value given, so that the filter runs on across calls. Returns the output and
    the correction after the last sample.
    """
    if not corner_hz > 0 or not step > 0:
        raise BitwiseError("the offset loop's corner and the step must be positive")
    decay = math.exp(-2 * math.pi * corner_hz * step)
    output = np.empty(len(signal))
    for index, value in enumerate(signal):
        output[index] = value - correction
        correction = value + (correction - value) * decay
    return output, correction


class Model:
    """The measured blocks of one corner in the form that the bit-by-bit model uses."""

    def __init__(self, blocks):
        if not isinstance(blocks, Blocks):
            raise BitwiseError("the model is built from a model.blocks.Blocks")
        try:
            blocks.check()
        except BlocksError as failure:
            raise BitwiseError(f"unusable blocks: {failure}") from failure
        self.blocks = blocks
        self.unit = blocks.unit_interval
        self.time = np.asarray(blocks.pulse_time, dtype=float)
        if np.any(np.diff(self.time) <= 0):
            raise BitwiseError("pulse_time must rise strictly")
        self.curve_in = np.asarray(blocks.summer_curve_in, dtype=float)
        if np.any(np.diff(self.curve_in) <= 0):
            raise BitwiseError("summer_curve_in must rise strictly")
        self.curve_out = {"data": np.asarray(blocks.summer_curve_out, dtype=float),
                          "error": np.asarray(blocks.error_curve_out, dtype=float)}
        if self.curve_in[0] >= 0 or self.curve_in[-1] <= 0:
            raise BitwiseError("the summer curves must span zero input")
        # check each curve as the peak-distortion model does, which allows a wobble at the ends of the sweep
        for name, curve in self.curve_out.items():
            try:
                SummerCurve(self.curve_in, curve)
            except AnalysisError as failure:
                raise BitwiseError(f"the {name} summer curve: {failure}") from failure
        if blocks.noise_rms < 0 or not 0 <= blocks.h1_residual < 1:
            raise BitwiseError("noise_rms and h1_residual are out of range")
        if blocks.code_to_q < 0:
            raise BitwiseError("code_to_q must not be negative")
        if not blocks.loop_corner_hz > 0:
            raise BitwiseError("loop_corner_hz, the offset loop's high-pass corner, must be positive")
        self.tap = {"data": np.asarray(blocks.tap_level), "error": np.asarray(blocks.error_tap_level)}
        self.trim = {"data": np.asarray(blocks.trim_level), "error": np.asarray(blocks.error_trim_level)}
        self.dlev = np.asarray(blocks.dlev_level)
        self._filtered = {}
        self._cursors = {}

    def summer_pulse(self, boost):
        """The front end's pulse through the summer's pole, before its static curve."""
        if boost not in self._filtered:
            self._filtered[boost] = one_pole(self.time, np.asarray(self.blocks.pulse[boost], dtype=float),
                                             self.blocks.summer_bandwidth_hz)
        return self._filtered[boost]

    def cursors(self, boost, phase):
        """Cursors -3 to the last in the record at the given phase: returns (first index, values)."""
        if (boost, phase) in self._cursors:
            return self._cursors[boost, phase]
        last = math.floor((self.time[-1] - phase) / self.unit + 1e-9)
        if phase - PRE_CURSORS * self.unit < self.time[0] or last < POST_CURSORS:
            raise BitwiseError(f"the pulse record does not hold {PRE_CURSORS} pre-cursors and {POST_CURSORS} "
                               f"post-cursors around {phase * 1e12:.1f} ps")
        index = np.arange(-PRE_CURSORS, last + 1)
        found = -PRE_CURSORS, np.interp(phase + index * self.unit, self.time, self.summer_pulse(boost))
        self._cursors[boost, phase] = found
        return found

    def gain(self, kind="data"):
        """Small-signal slope of a summer curve at zero input."""
        return float(np.interp(1e-4, self.curve_in, self.curve_out[kind])
                     - np.interp(-1e-4, self.curve_in, self.curve_out[kind])) / 2e-4

    def curve(self, kind, x):
        return np.interp(x, self.curve_in, self.curve_out[kind])

    def threshold(self, path, offsets):
        return self.blocks.offset[path] + offsets.get(path, 0.0)


# Streaming lane

class Source:
    """Symbols sent by the far end: a PRBS that runs on, given bits held at both ends, or "idle" (zero)."""

    def __init__(self, pattern=7, seed=1):
        self.order = self.bits = None
        self.idle = False
        if isinstance(pattern, str):
            if pattern != "idle":
                raise BitwiseError(f"no source {pattern!r}; a source is 7, 31, 'idle' or a bit pattern")
            self.idle = True
        elif isinstance(pattern, (int, np.integer)) and not isinstance(pattern, bool):
            if pattern not in POLYNOMIALS:
                raise BitwiseError(f"no PRBS{pattern}; orders are {sorted(POLYNOMIALS)}")
            self.order, self.state = int(pattern), seed
        else:
            try:
                self.bits = np.asarray(pattern, dtype=np.uint8)
            except (TypeError, ValueError) as failure:
                raise BitwiseError(f"no source {pattern!r}") from failure
            if self.bits.ndim != 1 or self.bits.size == 0 or np.any(self.bits > 1):
                raise BitwiseError("a bit pattern is a non-empty sequence of 0 and 1")
        self.sent = 0

    def take(self, count):
        """The next count bits."""
        if self.idle:
            bits = np.zeros(count, dtype=np.uint8)
        elif self.order is not None:
            bits = prbs(self.order, count, seed=self.state)
            if count >= self.order:
                self.state = int("".join(str(bit) for bit in bits[-self.order:]), 2)
            else:
                self.state = ((self.state << count) | int("".join(str(bit) for bit in bits), 2)) \
                    & ((1 << self.order) - 1) if count else self.state
        else:
            index = np.clip(np.arange(self.sent, self.sent + count), 0, self.bits.size - 1)
            bits = self.bits[index]
        self.sent += count
        return bits

    def before(self):
        """The symbol assumed before the first bit: the first given bit, or idle for the others."""
        return 0.0 if self.bits is None else 2.0 * self.bits[0] - 1.0


class Lane:
    """The lane bit by bit: far end, front end, three summers and latches, and the deserialiser's word format.

    Bit n is sampled at phase + n UI after the start of the first bit at the driver; even bits go to the even
    latch and the error latch, odd bits to the odd latch. A bit takes the codes of the word that carries it.
    Word w carries even bits 32w + 8s + 2k in stream k (k = 0..3), odd bits 32w + g + 8s + 2k in stream 4 + k
    and the error decisions at the even bits in stream 8 + k, slot s at q[4 stream + s].

    With offset_loop the summer input passes the offset loop's high-pass, whose correction starts at zero as the
    loop's low-pass is held at its zero-input value through the operating point. The front end's offset
    (input_offset) is inside the loop, so the loop cancels it too.
    """

    def __init__(self, blocks, phase, pattern=7, seed=1, group_step=1, offsets=None, input_offset=0.0,
                 noise=True, noise_seed=1, record=False, offset_loop=False):
        self.model = blocks if isinstance(blocks, Model) else Model(blocks)
        if group_step % 2 != 1 or abs(group_step) > WORD_BITS - 1:
            raise BitwiseError("the odd group must lie an odd number of bits, under a word, from the even group")
        self.phase = phase
        self.group_step = group_step
        self.offsets = dict(offsets or {})
        if set(self.offsets) - set(PATHS):
            raise BitwiseError(f"offsets are injected on {PATHS} only")
        self.input_offset = input_offset
        self.offset_loop = offset_loop
        self.correction = 0.0
        self.source = Source(pattern, seed)
        self.noise = self.model.blocks.noise_rms if noise else 0.0
        self.random = np.random.default_rng(noise_seed)
        self.record = record
        self.model.cursors(0, phase)

        size = 4096
        self.symbols = np.zeros(size)
        self.decisions = np.zeros(size, dtype=np.int8)
        self.errors = np.zeros(size, dtype=np.uint8)
        self.corrections = np.zeros(size)
        self.values = {path: np.zeros(size) for path in PATHS} if record else None
        self.symbol_count = 0
        self.decided = 0
        self.history = (self.source.before(), self.source.before())
        self.codes_of = None
        self.word_index = 0

    def word_of(self, bit):
        """The word that carries a bit (even bits from 0, odd bits from the group step)."""
        start = 0 if bit % 2 == 0 else self.group_step
        return max((bit - start) // WORD_BITS, 0)

    def last_bit(self, word):
        return WORD_BITS * word + max(WORD_BITS - 2, self.group_step + WORD_BITS - 2)

    def _codes_by_word(self, span):
        """The codes of each bit, asked once for each word."""
        asked = {}
        codes = []
        for bit in span.tolist():
            word = self.word_of(bit)
            if word not in asked:
                asked[word] = self.codes_of(word)
            codes.append(asked[word])
        return codes

    def _grow(self, needed):
        size = self.symbols.size
        if needed < size:
            return
        while size <= needed:
            size *= 2
        for name in ("symbols", "decisions", "errors", "corrections"):
            array = getattr(self, name)
            grown = np.zeros(size, dtype=array.dtype)
            grown[:array.size] = array
            setattr(self, name, grown)
        if self.record:
            for path in PATHS:
                grown = np.zeros(size)
                grown[:self.values[path].size] = self.values[path]
                self.values[path] = grown

    def _send(self, upto):
        if upto < self.symbol_count:
            return
        self._grow(upto + 1)
        count = upto + 1 - self.symbol_count
        span = np.arange(self.symbol_count, upto + 1)
        bits = self.source.take(count)
        codes = self._codes_by_word(span)
        idle = np.array([code.far_idle or self.source.idle for code in codes], dtype=bool)
        self.symbols[span] = np.where(idle, 0.0, 2.0 * bits - 1.0)
        self.symbol_count = upto + 1

    def _decide(self, upto):
        """Decide every bit up to the given one in time order."""
        if upto < self.decided:
            return
        model = self.model
        self._send(upto + PRE_CURSORS)
        span = np.arange(self.decided, upto + 1)
        codes = self._codes_by_word(span)

        # front-end output at each instant
        x = np.empty(span.size)
        before = self.source.before()
        for boost in {code.boost for code in codes}:
            first, cursors = model.cursors(boost, self.phase)
            last = first + cursors.size - 1
            low, high = span[0] - last, span[-1] - first
            window = np.full(high - low + 1, before)
            inside = np.arange(low, high + 1)
            known = inside >= 0
            window[known] = self.symbols[inside[known]]
            full = np.convolve(window, cursors, mode="valid")
            chosen = np.array([code.boost == boost for code in codes])
            x[chosen] = full[chosen]
        cal = np.array([code.cal for code in codes], dtype=bool)
        x = np.where(cal, 0.0, x + self.input_offset)

        # subtract the offset loop's correction
        if self.offset_loop:
            sensed = x
            x, self.correction = loop_high_pass(sensed, model.blocks.loop_corner_hz, model.unit, self.correction)
            self.corrections[span] = sensed - x

        # summer outputs before the taps
        data = model.curve("data", x)
        error = model.curve("error", x)
        noise = self.random.normal(0.0, 1.0, (span.size, 2)) * self.noise
        thresholds = {path: model.threshold(path, self.offsets) for path in PATHS}
        residual = model.blocks.h1_residual

        # decisions with the h1 tap from the previous one
        previous, earlier = self.history
        for index, bit in enumerate(span):
            code = codes[index]
            tap = previous - residual * (previous - earlier)
            path = "even" if bit % 2 == 0 else "odd"
            trim_code = code.trim_even if path == "even" else code.trim_odd
            h1_code = code.h1_even if path == "even" else code.h1_odd
            value = data[index] + model.trim["data"][trim_code + TRIM_CODES // 2] - model.tap["data"][h1_code] * tap
            decision = 1 if value + noise[index, 0] > thresholds[path] else -1
            if path == "even":
                error_value = (error[index] + model.trim["error"][code.trim_error + TRIM_CODES // 2]
                               - model.tap["error"][code.h1_error] * tap - model.dlev[code.dlev])
                self.errors[bit] = error_value + noise[index, 1] > thresholds["error"]
                if self.record:
                    self.values["error"][bit] = error_value
            if self.record:
                self.values[path][bit] = value
            self.decisions[bit] = decision
            previous, earlier = decision, previous
        self.history = (previous, earlier)
        self.decided = upto + 1

    def word(self, codes_of=None):
        """The next 48-bit word as an integer, q0 the least significant bit.

        codes_of(w) gives the codes under which word w's decisions were taken; a fixed Codes serves as well.
        """
        if codes_of is not None:
            self.codes_of = codes_of if callable(codes_of) else (lambda word, fixed=codes_of: fixed)
        if self.codes_of is None:
            raise BitwiseError("the lane needs codes")
        bits = self.word_bits(self.word_index)
        self.word_index += 1
        return sum(int(bit) << q for q, bit in enumerate(bits))

    def word_bits(self, word):
        """The 48 bits of a word, q0 first."""
        self._decide(self.last_bit(word))
        base = WORD_BITS * word
        slot = np.arange(SLOTS)
        bits = np.zeros(STREAMS * SLOTS, dtype=np.uint8)
        for k in range(4):
            even = base + 8 * slot + 2 * k
            odd = base + self.group_step + 8 * slot + 2 * k
            bits[4 * k:4 * k + 4] = self.decisions[even] > 0
            bits[4 * (4 + k):4 * (4 + k) + 4] = np.where(odd >= 0, self.decisions[np.maximum(odd, 0)] > 0, 0)
            bits[4 * (8 + k):4 * (8 + k) + 4] = self.errors[even]
        return bits


def word_bits(word):
    """A 48-bit word as an array of bits, q0 first."""
    return np.array([(int(word) >> q) & 1 for q in range(STREAMS * SLOTS)], dtype=np.uint8)


# Batch runs

def summer_samples(blocks, bits, phase, codes, offsets=None, noise=False, noise_seed=1):
    """Summer outputs at each latch's instants for the given bits sent from time zero, without noise by default.

    The bits before the first and after the last are held, as by a driver that starts and ends on them. Returns the
    differential output of the even summer at bits 0, 2, 4 ..., of the odd summer at bits 1, 3, 5 ... and of the
    error summer (dLev included) at the even bits, so that an eye is taken from them as from the transistor
    samples, and the decisions of both data latches in bit order.
    """
    bits = np.asarray(bits, dtype=np.uint8)
    lane = Lane(blocks, phase, pattern=bits, offsets=offsets, noise=noise, noise_seed=noise_seed, record=True)
    lane.codes_of = lambda word, fixed=codes: fixed
    lane._decide(bits.size - 1)
    count = bits.size
    return {"even": lane.values["even"][0:count:2].copy(), "odd": lane.values["odd"][1:count:2].copy(),
            "error": lane.values["error"][0:count:2].copy(),
            "decisions": (lane.decisions[:count] > 0).astype(np.uint8)}


def words(blocks, phase, codes, count, pattern=7, seed=1, group_step=1, offsets=None, input_offset=0.0, noise=True,
          noise_seed=1, offset_loop=False):
    """count words at fixed codes, as an N x 48 array of bits."""
    lane = Lane(blocks, phase, pattern=pattern, seed=seed, group_step=group_step, offsets=offsets,
                input_offset=input_offset, noise=noise, noise_seed=noise_seed, offset_loop=offset_loop)
    lane.codes_of = lambda word, fixed=codes: fixed
    return np.array([lane.word_bits(word) for word in range(count)])


# Codes that the model expects the loops to find

def nearest(levels, target):
    return int(np.argmin(np.abs(np.asarray(levels) - target)))


def cancelling_codes(blocks, boost, phase, offsets=None, input_offset=0.0, cal_mode=0, pattern=7, bits=2032):
    """Codes that cancel the latch thresholds, the channel's h1 and the one level, as the loops should find them.

    The trims are the codes nearest the threshold of each latch with the input that calibration sees. h1 and dLev
    are the sign-sign fixed points on the sent bits: half the difference of the error summer's medians after a
    one and after a zero, and the median less the tap, over the even bits that are ones.
    """
    model = blocks if isinstance(blocks, Model) else Model(blocks)
    offsets = dict(offsets or {})
    found = {}
    seen = 0.0 if cal_mode else input_offset
    for path in PATHS:
        kind = "error" if path == "error" else "data"
        level = model.curve(kind, seen) + model.trim[kind]
        found[f"trim_{path}"] = nearest(level, model.threshold(path, offsets)) - TRIM_CODES // 2

    # medians over a PRBS at the found trims
    sent = prbs(pattern, bits, seed=1)
    first, cursors = model.cursors(boost, phase)
    symbols = 2.0 * sent - 1.0
    x = np.convolve(symbols, cursors)[-first:-first + bits] + input_offset
    valid = (np.arange(bits) >= cursors.size) & (np.arange(bits) < bits - PRE_CURSORS)
    previous = np.roll(symbols, 1)
    for kind, paths in (("error", ["error"]), ("data", ["even", "odd"])):
        trimmed = model.curve(kind, x)
        parity = np.zeros(bits, dtype=bool)
        for path in paths:
            own = (np.arange(bits) % 2 == (1 if path == "odd" else 0))
            trimmed = np.where(own, trimmed + model.trim[kind][found[f"trim_{path}"] + TRIM_CODES // 2]
                               - model.threshold(path, offsets), trimmed)
            parity |= own
        ones = valid & parity & (sent == 1)
        after_one = np.median(trimmed[ones & (previous > 0)])
        after_zero = np.median(trimmed[ones & (previous < 0)])
        h1 = (after_one - after_zero) / 2
        code = nearest(model.tap[kind], h1)
        found["h1" if kind == "error" else "h1_data"] = code
        if kind == "error":
            level = np.median(trimmed[ones] - model.tap["error"][code] * previous[ones])
            found["dlev"] = nearest(model.dlev, level)
    return found


# Codes in time

class Schedule:
    """Codes against time: a code changed at time t first reaches the word at q at or after t + code_to_q.

    Word w is at q from first_word + w word periods, and every decision in it was taken under the codes in effect
    code_to_q earlier, which counts the data's own latency from the latches to q in the word's time.
    """

    def __init__(self, codes, delay, first_word=0.0, period=WORD_PERIOD):
        if delay < 0:
            raise BitwiseError("the code-to-q delay must not be negative")
        self.delay = delay
        self.first_word = first_word
        self.period = period
        self.times = [-math.inf]
        self.codes = [codes]

    def change(self, time, codes):
        """Codes on rx_core's outputs from the given time on."""
        if time < self.times[-1]:
            raise BitwiseError("code changes must come in time order")
        if codes != self.codes[-1]:
            self.times.append(time)
            self.codes.append(codes)

    def at(self, time):
        """The codes on rx_core's outputs at a time."""
        return self.codes[bisect.bisect_right(self.times, time + 1e-15) - 1]

    def word_time(self, word):
        return self.first_word + word * self.period

    def codes_of(self, word):
        """The codes under which word w's decisions were taken."""
        return self.at(self.word_time(word) - self.delay)


def add_cursor(blocks, phase, cursor, volts):
    """Blocks whose pulses carry the given change of one cursor at the summer's input, at every boost code.

    A triangle one UI wide each way is added at that cursor's instant, so the neighbouring cursors keep their
    values before the summer's pole; after it the change spreads a little into the next cursor.
    """
    time = np.asarray(blocks.pulse_time)
    centre = phase + cursor * blocks.unit_interval
    triangle = volts * np.clip(1 - np.abs(time - centre) / blocks.unit_interval, 0, None)
    changed = {code: list(np.asarray(values) + triangle) for code, values in blocks.pulse.items()}
    return Blocks(**{**asdict(blocks), "pulse": changed})
