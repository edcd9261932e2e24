# Front-end, summer and clock probes

import argparse
import sys
from pathlib import Path

import numpy as np

from benches import cpu
from benches.cpu import Ledger
from benches.rig import (CLOCK_PERIOD, PAD_METAL, SAMPLE_STEP, UNIT_INTERVAL, clock, code_sources, driver,
                         dummies_off, loop_hold, run_attempts, slicer_rig, supplies, transient, without_self_heating)
from benches.sampling import best_phase
from model import channel, spice
from model.blocks import BOOST_CODES
from model.measure import MeasurementError, high_pass_corner, sample
from model.prbs import prbs
from model.pulse import pulse_from_response

# A 50 MHz step gives a 20 ns window, which holds the pulse's record and moves no cursor by more than 20 uV.
LOOP_BAND = (1e3, 100e6)
LOOP_POINTS = 20
LOOP_REFERENCE = 10e6
FREQUENCY_STEP = 50e6
FREQUENCY_TOP = 40e9
GMIN_FALLBACK = "Starting true gmin stepping"
PRE_CURSORS = 3
POST_CURSORS = 30
RECORD_BEFORE = 5
RECORD_AFTER = 125
NOISE_BAND = (1e6, 40e9)
NOISE_POINTS = 20
NOISE_SWEEP = f"dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1] * 1.15:g}"
COMPRESSION_DB = 1.0
CURVE_SPAN = 0.5
CURVE_STEP = 5e-3
# The bit leaves the driver at 1.2 ns and reaches the front end about 4 ns later, so the all -1 level is read at
# 1 ns, and the record ends 0.4 ns after the last post-cursor compared.
PULSE_LEAD = 12
PULSE_TAIL = 74
PULSE_QUIET = 1e-9
PULSE_ATTEMPTS = ((4e-12, ""), (3e-12, ""))
LANE_PATTERN = (7, 0x41)
CLOCK_PERIODS = 6
CLOCK_SETTLE = 2
FRONTEND_ROUTE = "12f"
CLOCK_ROUTE = "6f"
FIELDS = ("pulse_time", "pulse", "summer_gain", "summer_bandwidth_hz", "summer_curve_in", "summer_curve_out",
          "error_curve_out", "noise_rms", "clock_jitter_rms", "common_mode", "loop_corner_hz")


class ProbeError(RuntimeError):
    """A probe whose simulation or record cannot give its figure."""


def report(text):
    print(f"frontend: {text}", flush=True)


# Records

def read_table(path, names, rows=None):
    """Columns of a wrdata table (wr_singlescale, wr_vecnames): the scale, then one column a vector."""
    path = Path(path)
    if not path.exists():
        raise ProbeError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][1:] != list(names):
        raise ProbeError(f"{path.name}: expected the columns {' '.join(names)} after the scale")
    if any(len(line) != len(names) + 1 for line in lines[1:]):
        raise ProbeError(f"{path.name}: rows of unequal length")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]], dtype=float).reshape(-1, len(names) + 1)
    except ValueError as failure:
        raise ProbeError(f"{path.name}: unreadable number ({failure})") from failure
    expected = rows if rows is not None else max(data.shape[0], 2)
    if data.shape[0] != expected:
        raise ProbeError(f"{path.name}: {data.shape[0]} rows where {expected} were expected")
    if not np.all(np.isfinite(data)):
        raise ProbeError(f"{path.name}: values that are not finite")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def clear(folder, names):
    """Remove the tables that a run will write, so that a run which fails to write one cannot leave an old one."""
    for name in names:
        (Path(folder) / name).unlink(missing_ok=True)


# Signal arithmetic

def bandwidth(frequency, ratio):
    """-3 dB frequency of a transfer against its value at the first point (0 Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(ratio)))
    target = level[0] - 20 * np.log10(np.sqrt(2))
    below = np.nonzero(level < target)[0]
    if below.size == 0:
        raise ProbeError("the transfer stays within 3 dB over the whole sweep")
    index = below[0]
    fraction = (target - level[index - 1]) / (level[index] - level[index - 1])
    return float(frequency[index - 1] + fraction * (frequency[index] - frequency[index - 1]))


def compression_point(curve_in, curve_out, drop_db=COMPRESSION_DB):
    """Smallest input magnitude, on either side of zero, at which the output falls drop_db under its small-signal line.

    Returns that input and the small-signal gain, the slope across the points next to zero input.
    """
    x = np.asarray(curve_in, dtype=float)
    y = np.asarray(curve_out, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 5 or np.any(np.diff(x) <= 0):
        raise ProbeError("the curve needs matching inputs in rising order")
    zero = np.nonzero(np.isclose(x, 0, atol=1e-12))[0]
    if zero.size != 1 or zero[0] in (0, x.size - 1):
        raise ProbeError("the curve needs an input of zero inside the sweep")
    middle = zero[0]
    gain = (y[middle + 1] - y[middle - 1]) / (x[middle + 1] - x[middle - 1])
    limit = 10 ** (-drop_db / 20)

    # walk out from zero on each side, where the ratio to the line starts at 1
    sides = []
    for indices in (np.arange(middle + 1, x.size), np.arange(middle - 1, -1, -1)):
        inputs = np.concatenate([[0.0], x[indices]])
        ratio = np.concatenate([[1.0], y[indices] / (gain * x[indices])])
        below = np.nonzero(ratio < limit)[0]
        if below.size == 0:
            raise ProbeError(f"the curve does not compress by {drop_db:g} dB within the sweep")
        found = below[0]
        fraction = (limit - ratio[found - 1]) / (ratio[found] - ratio[found - 1])
        sides.append(abs(inputs[found - 1] + fraction * (inputs[found] - inputs[found - 1])))
    return float(min(sides)), float(gain)


def integrated_noise(frequency, density, band=NOISE_BAND):
    """rms of a noise density (V/sqrt(Hz)) over the band, by trapezoids on the power density."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ProbeError("the noise density needs matching frequency and density arrays")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)) or np.any(np.diff(frequency) <= 0):
        raise ProbeError("the noise density must be finite and not negative, on rising frequencies")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ProbeError(f"the noise sweep does not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    power = np.interp(points, frequency, density ** 2)
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(points))))


def crossing_slope(time_axis, signal):
    """Slope at the zero crossings of a differential clock: the slower of the rising and falling edges' means."""
    time_axis = np.asarray(time_axis, dtype=float)
    signal = np.asarray(signal, dtype=float)
    index = np.nonzero(np.sign(signal[:-1]) != np.sign(signal[1:]))[0]
    slopes = (signal[index + 1] - signal[index]) / (time_axis[index + 1] - time_axis[index])
    rising, falling = slopes[slopes > 0], -slopes[slopes < 0]
    if rising.size == 0 or falling.size == 0:
        raise ProbeError("the clock needs both a rising and a falling crossing")
    return float(min(rising.mean(), falling.mean()))


def jitter(noise_rms, slope):
    """Timing jitter of a crossing from the voltage noise on it and its slope."""
    if not (np.isfinite(noise_rms) and noise_rms >= 0 and np.isfinite(slope) and slope > 0):
        raise ProbeError("jitter needs a finite noise and a positive slope")
    return float(noise_rms / slope)


def cursor_sets(time_axis, pulse, unit_interval=UNIT_INTERVAL, step=SAMPLE_STEP):
    """Cursors of the pulse at every phase of one unit interval around its peak, one row a phase."""
    time_axis = np.asarray(time_axis, dtype=float)
    peak = time_axis[np.argmax(pulse)]
    phases = peak + np.arange(-unit_interval / 2, unit_interval / 2, step)
    first = int(np.ceil((time_axis[0] - phases[0]) / unit_interval))
    last = int(np.floor((time_axis[-1] - phases[-1]) / unit_interval))
    offsets = np.arange(first, last + 1) * unit_interval
    return np.interp(phases[:, None] + offsets[None, :], time_axis, pulse)


def swing(time_axis, pulse, symbols):
    """Long-run level, sum of |cursors| and largest excursion in the periodic pattern, each the largest over phase."""
    cursors = cursor_sets(time_axis, pulse)
    long_run = float(np.max(np.abs(cursors.sum(axis=1))))
    bound = float(np.max(np.abs(cursors).sum(axis=1)))
    symbols = np.asarray(symbols, dtype=float)

    # fold cursors further apart than the pattern's period onto it
    folded = np.zeros((cursors.shape[0], symbols.size))
    for index in range(cursors.shape[1]):
        folded[:, index % symbols.size] += cursors[:, index]
    outputs = np.fft.irfft(np.fft.rfft(folded, axis=1) * np.fft.rfft(symbols)[None, :], n=symbols.size, axis=1)
    return long_run, bound, float(np.max(np.abs(outputs)))


def pulse_difference(time_axis, pulse, other_time, other):
    """Largest difference between two pulses over 3 pre-cursors and 30 post-cursors around the first one's peak."""
    time_axis = np.asarray(time_axis, dtype=float)
    peak = time_axis[np.argmax(pulse)]
    start, stop = peak - PRE_CURSORS * UNIT_INTERVAL, peak + POST_CURSORS * UNIT_INTERVAL
    if start < max(time_axis[0], other_time[0]) or stop > min(time_axis[-1], other_time[-1]):
        raise ProbeError("the pulse records do not both span the cursors compared")
    grid = np.arange(start, stop, SAMPLE_STEP)
    return float(np.max(np.abs(np.interp(grid, time_axis, pulse) - np.interp(grid, other_time, other))))


# Deck pieces

def deck_header(corner, names, heating=False, channel_file=True):
    """Model header and assemblies; heating=True keeps the kit's own npn13G2 (selft=1) in place of the lane's."""
    model = corner.header if heating else without_self_heating(corner)
    lines = [f".include {model}", f".include {corner.netlist}", ".option warn=1"]
    lines += [f".include {spice.ROOT / 'blocks' / name}.spice" for name in names]
    if channel_file:
        lines.append(f".include {corner.folder / 'channel.spice'}")
    return "\n".join(lines) + "\n"


def ac_driver():
    """The bench driver with a 1 V differential ac source behind the lane's 50 ohm, pad and channel."""
    return f"""vdrvp drv_sp drv_cm dc 0 ac 0.5
vdrvn drv_sn drv_cm dc 0 ac 0.5 180
vdrvcm drv_cm vcc -0.4
rdrvp drv_sp drv_pp 50
rdrvn drv_sn drv_pn 50
cdrvp drv_pp 0 {PAD_METAL}
cdrvn drv_pn 0 {PAD_METAL}
xchannel drv_pp drv_pn padp padn 0 channel
"""


def still_clock():
    """Bench clock held with ck high, so that the even and error masters track."""
    return """vclkp clk_sp vcc dc 0
vclkn clk_sn vcc dc -0.3
rclkp clk_sp clkp 50
rclkn clk_sn clkn 50
"""


def frontend(code_lines, released=True):
    """rx_frontend behind its code sources, with the lane's route to the three slicers and the loop's hold."""
    return (code_lines + "xfe padp padn fep fen cal0 b0 b1 b2 ibc ibias ir_boost vddl vcc 0 rx_frontend\n"
            + f"cw_fep fep 0 {FRONTEND_ROUTE}\ncw_fen fen 0 {FRONTEND_ROUTE}\n" + loop_hold("xfe", released))


# Front end over the boost codes

def frontend_deck(corner, codes):
    count = int(round(FREQUENCY_TOP / FREQUENCY_STEP))
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "op",
             "let common = (v(fep) + v(fen)) / 2", "let pads = (v(padp) + v(padn)) / 2",
             "wrdata frontend_common.dat common pads"]
    for code in codes:
        lines += [f"alter vb{bit} dc = {corner.vddl if (code >> bit) & 1 else 0}" for bit in range(3)]
        if code == codes[0]:
            lines += ["alter lhold_xfe = 1e12", "alter chold_xfe = 1e-21",
                      f"ac dec {LOOP_POINTS} {LOOP_BAND[0]:g} {LOOP_BAND[1]:g}", "let loop = mag(v(fep) - v(fen))",
                      "wrdata frontend_loop.dat loop", "alter lhold_xfe = 1e3", "alter chold_xfe = 1"]
        lines += [f"ac lin {count + 1} 0 {FREQUENCY_STEP * count:g}",
                  "let fe = v(fep) - v(fen)",
                  "let sum = v(xslice_e.sp) - v(xslice_e.sn)",
                  "let fe_re = real(fe)", "let fe_im = imag(fe)",
                  "let sum_re = real(sum)", "let sum_im = imag(sum)",
                  f"wrdata frontend_ac{code}.dat fe_re fe_im sum_re sum_im"]
        lines += [f"noise v(xslice_e.sp, xslice_e.sn) vdrvp {NOISE_SWEEP}",
                  "setplot previous",
                  f"wrdata frontend_noise{code}.dat onoise_spectrum",
                  "destroy all"]
    lines += [".endc", ".end"]

    # The code sources are stepped by alter, so each is referred to ground.
    sources = "".join(f"vb{bit} b{bit} 0 dc 0\n" for bit in range(3)) + "vcal0 cal0 0 0\n"
    deck = "front end on the slicers, ac and noise over the boost codes\n"
    deck += deck_header(corner, ["rx_frontend", "slicer"])
    deck += "* KLU breaks .noise\n.option sparse\n"
    deck += supplies(corner) + ac_driver() + still_clock() + frontend(sources, released=False)
    deck += slicer_rig(corner, ("fep", "fen"))
    return dummies_off(deck + "\n".join(lines) + "\n")


def probe_frontend(corner, codes=None):
    """Pulses at the codes (every code unless given), the summer's small-signal transfer and the noise at the even
    summer output."""
    codes = list(range(BOOST_CODES)) if codes is None else sorted(set(codes))
    if not codes or not set(codes) <= set(range(BOOST_CODES)):
        raise ProbeError(f"boost codes {codes} are not a set of the {BOOST_CODES} codes")
    folder = corner.folder
    clear(folder, ["frontend_common.dat", "frontend_loop.dat"] + [f"frontend_{kind}{code}.dat" for kind in ("ac", "noise")
                                             for code in range(BOOST_CODES)])
    log = spice.run(frontend_deck(corner, codes), folder, "probe_frontend")
    report(f"{log.count(GMIN_FALLBACK)} of the deck's {2 * len(codes) + 1} operating points fell back to true gmin "
           "stepping")

    # read every code's sweep
    _, common = read_table(folder / "frontend_common.dat", ["common", "pads"], rows=1)
    report(f"pads' common mode {common['pads'][0]:.4f} V, {corner.vdd - common['pads'][0]:.4f} V below vcc, "
           f"front-end output common mode {common['common'][0]:.4f} V")
    # The hold is opened for this sweep alone, so it gives the closed loop's corner.
    frequency, data = read_table(folder / "frontend_loop.dat", ["loop"])
    loop_corner = high_pass_corner(frequency, data["loop"], LOOP_REFERENCE)
    report(f"offset loop closed: high-pass corner {loop_corner / 1e3:.1f} kHz at code {codes[0]}")
    rows = int(round(FREQUENCY_TOP / FREQUENCY_STEP)) + 1
    transfers, noises = {}, {}
    for code in codes:
        frequency, data = read_table(folder / f"frontend_ac{code}.dat", ["fe_re", "fe_im", "sum_re", "sum_im"],
                                     rows=rows)
        transfers[code] = frequency, data["fe_re"] + 1j * data["fe_im"], data["sum_re"] + 1j * data["sum_im"]
        noise_frequency, noise = read_table(folder / f"frontend_noise{code}.dat", ["onoise_spectrum"])
        noises[code] = integrated_noise(noise_frequency, noise["onoise_spectrum"])

    # turn each transfer into its pulse on a common window
    pulses = {code: pulse_from_response(frequency, fe)[1] for code, (frequency, fe, _) in transfers.items()}
    time_axis = pulse_from_response(*transfers[codes[0]][:2])[0]
    peaks = [time_axis[np.argmax(values)] for values in pulses.values()]
    keep = ((time_axis >= min(peaks) - RECORD_BEFORE * UNIT_INTERVAL)
            & (time_axis <= max(peaks) + RECORD_AFTER * UNIT_INTERVAL))
    if time_axis[-1] < max(peaks) + RECORD_AFTER * UNIT_INTERVAL:
        raise ProbeError("the frequency step gives a pulse window shorter than the record")
    # take the summer's transfer from the first code's sweep
    frequency, fe, summed = transfers[codes[0]]
    ratio = summed / fe
    return {
        "common_mode": float(common["common"][0]),
        "pulse_time": time_axis[keep],
        "pulse": {code: values[keep] for code, values in pulses.items()},
        "dc_gain": {code: float(response[0].real) for code, (_, response, _) in transfers.items()},
        "summer_gain": float(ratio[0].real),
        "summer_bandwidth_hz": bandwidth(frequency, ratio),
        "noise_by_code": noises,
        "loop_corner_hz": loop_corner,
    }


# Summer's static curve

def summer_deck(corner, common):
    count = int(round(CURVE_SPAN / CURVE_STEP))
    deck = "data and error summers, dc sweep of the input difference at the front end's output common mode\n"
    deck += deck_header(corner, ["slicer"], channel_file=False)
    deck += ".option sparse\n" + supplies(corner) + still_clock()

    # The floating source sets the difference exactly, and the two 50 ohm hold its middle at the common mode.
    deck += f"vcm cm vcc {common - corner.vdd:.6f}\nrcp cm ep 50\nrcn cm en 50\nvdiff ep en dc 0\n"
    deck += slicer_rig(corner, ("ep", "en"))
    return deck + f""".control
set wr_singlescale
set wr_vecnames
dc vdiff {-count * CURVE_STEP:g} {count * CURVE_STEP:g} {CURVE_STEP:g}
let data = v(xslice_e.sp) - v(xslice_e.sn)
let error = v(xslice_x.sp) - v(xslice_x.sn)
wrdata frontend_summer_dc.dat data error
.endc
.end
"""


def probe_summer(corner, common):
    """Static curves of the data and error summers, each less its output at zero input."""
    clear(corner.folder, ["frontend_summer_dc.dat"])
    spice.run(dummies_off(summer_deck(corner, common)), corner.folder, "probe_frontend_summer")
    count = int(round(CURVE_SPAN / CURVE_STEP))
    curve_in, data = read_table(corner.folder / "frontend_summer_dc.dat", ["data", "error"], rows=2 * count + 1)
    if not np.allclose(curve_in, np.arange(-count, count + 1) * CURVE_STEP, rtol=0, atol=1e-9):
        raise ProbeError("the summer sweep's inputs are not the ones asked for")
    return {"summer_curve_in": np.arange(-count, count + 1) * CURVE_STEP,
            "summer_curve_out": data["data"] - data["data"][count],
            "error_curve_out": data["error"] - data["error"][count]}


# Clock buffer jitter

def clock_deck(corner, common):
    stop = (CLOCK_PERIODS + CLOCK_SETTLE) * CLOCK_PERIOD
    deck = "clock buffer on its slicer load, noise at the crossing and edge slope\n"
    deck += deck_header(corner, ["slicer"], channel_file=False)
    deck += "* KLU breaks .noise\n.option sparse\n" + supplies(corner)

    # hold both clock inputs at the crossing for the noise, and run the bench clock for the slope
    sources = clock(corner, CLOCK_PERIOD / 2).splitlines()[:2]
    deck += sources[0].replace(" pulse(", " dc -0.15 ac 1 pulse(") + "\n"
    deck += sources[1].replace(" pulse(", " dc -0.15 pulse(") + "\n"

    # The bench clock's own 50 ohm are noiseless here, because the bench's jitter is counted apart.
    deck += "rclkp clk_sp clkp 50 noisy=0\nrclkn clk_sn clkn 50 noisy=0\n"
    deck += f"vcm cm vcc {common - corner.vdd:.6f}\nrcp cm ep 50\nrcn cm en 50\n"
    deck += f"cw_cke_p cke_p 0 {CLOCK_ROUTE}\ncw_cke_n cke_n 0 {CLOCK_ROUTE}\n"
    deck += slicer_rig(corner, ("ep", "en"))
    return deck + f""".control
set wr_singlescale
set wr_vecnames
noise v(cke_p, cke_n) vclkp {NOISE_SWEEP}
setplot previous
wrdata frontend_clock_noise.dat onoise_spectrum
destroy all
tran 0.5p {stop:.6e} 0 1p
linearize v(cke_p) v(cke_n)
let ck = v(cke_p) - v(cke_n)
wrdata frontend_clock_tran.dat ck
.endc
.end
"""


def probe_clock(corner, common):
    """clk_buf's noise at the crossing, its slope there and the jitter that they give."""
    clear(corner.folder, ["frontend_clock_noise.dat", "frontend_clock_tran.dat"])
    spice.run(dummies_off(clock_deck(corner, common)), corner.folder, "probe_frontend_clock")
    frequency, noise = read_table(corner.folder / "frontend_clock_noise.dat", ["onoise_spectrum"])
    noise_rms = integrated_noise(frequency, noise["onoise_spectrum"])
    time_axis, data = read_table(corner.folder / "frontend_clock_tran.dat", ["ck"])
    settled = time_axis >= CLOCK_SETTLE * CLOCK_PERIOD
    slope = crossing_slope(time_axis[settled], data["ck"][settled])
    return {"clock_noise_rms": noise_rms, "clock_slope": slope, "clock_jitter_rms": jitter(noise_rms, slope)}


# Transient pulse

def transient_pulse(corner, code, heating=False):
    """Front-end and even summer-output pulses from one transient: one bit of +1 among -1 bits, halved."""
    bits = np.zeros(PULSE_LEAD + 1 + PULSE_TAIL, dtype=np.uint8)
    bits[PULSE_LEAD] = 1
    vectors = ["v(fep)", "v(fen)", "v(xslice_e.sp)", "v(xslice_e.sn)"]
    name = f"frontend_pulse{code}_{'selft1' if heating else 'selft0'}"

    def build(max_step):
        deck = "front end and summer pulse, transient\n" + deck_header(corner, ["rx_frontend", "slicer"], heating)
        deck += supplies(corner) + driver(bits, corner) + clock(corner, 0.0)
        deck += frontend(code_sources({"b": (code, 3), "cal": (0, 1)}, corner))
        deck += slicer_rig(corner, ("fep", "fen"))
        return dummies_off(deck + transient(len(bits) * UNIT_INTERVAL, f"{name}.dat", vectors, max_step))

    # Start at 4 ps: at ss the extracted stages stop the 5 ps run near its end with a time step too small.
    clear(corner.folder, [f"{name}.dat"])
    run_attempts(build, corner, name, PULSE_ATTEMPTS, "frontend")
    time_axis, data = read_table(corner.folder / f"{name}.dat", vectors)

    # subtract the all -1 level before the bit arrives
    quiet = PULSE_QUIET
    fe = data["v(fep)"] - data["v(fen)"]
    summed = data["v(xslice_e.sp)"] - data["v(xslice_e.sn)"]
    fe = (fe - sample(time_axis, fe, [quiet])[0]) / 2
    summed = (summed - sample(time_axis, summed, [quiet])[0]) / 2
    return time_axis - PULSE_LEAD * UNIT_INTERVAL, fe, summed


def check_pulse(corner, code, pulse_time, pulse):
    """Largest difference in V between a pulse from the ac and one transient pulse at the code."""
    time_axis, fe, _ = transient_pulse(corner, code)
    return pulse_difference(pulse_time, pulse, time_axis, fe)


# Whole probe

def probe(corner, codes=None, ledger=None):
    """Every figure of the three probes at the boost codes (every code unless given), with the details that the
    gain plan prints."""
    ledger = Ledger() if ledger is None else ledger
    (corner.folder / "channel.spice").write_text(channel.netlist())
    figures = {}
    for name, run in (("front end", lambda: probe_frontend(corner, codes)),
                      ("summer curve", lambda: probe_summer(corner, figures["common_mode"])),
                      ("clock buffer", lambda: probe_clock(corner, figures["common_mode"]))):
        report(f"{name} probe at {corner.name}")
        figures.update(ledger.run("frontend", f"{name} probe", run))

    # The model gets the noisiest code's figure, because it carries one noise for every code.
    figures["noise_rms"] = max(figures["noise_by_code"].values())
    return figures


def measure(corner, codes=None, ledger=None):
    """The Blocks fields of the front end, summer and clock buffer at the corner, as plain lists and floats.

    common_mode, the front end's output common mode in V, is added for the slicer probes.
    """
    figures = probe(corner, codes, ledger)
    result = {}
    for name in FIELDS:
        value = figures[name]
        if name == "pulse":
            result[name] = {code: [float(number) for number in values] for code, values in value.items()}
        elif isinstance(value, np.ndarray):
            result[name] = [float(number) for number in value]
        else:
            result[name] = float(value)
    return result


# Gain plan

def gain_plan(figures):
    """Front-end swing at each code against the summer's 1 dB input range: (code, long run, bound, excursion, range)."""
    linear_range, _ = compression_point(figures["summer_curve_in"], figures["summer_curve_out"])
    order, seed = LANE_PATTERN
    symbols = 2.0 * prbs(order, 2 ** order - 1, seed=seed) - 1
    return [(code, *swing(figures["pulse_time"], pulse, symbols), linear_range)
            for code, pulse in figures["pulse"].items()]


def self_heating(corner, code):
    """Transient pulses with the lane's npn13G2 (selft=0) and the kit's own (selft=1), side by side."""
    results = {}
    for heating in (False, True):
        label = "selft=1" if heating else "selft=0"
        started = cpu.seconds()
        try:
            results[label] = transient_pulse(corner, code, heating)
        except spice.SimulationError as failure:
            report(f"self-heating: {label} failed: {str(failure)[:600]}")
            continue
        report(f"self-heating: {label} pulse took {cpu.seconds() - started:.1f} CPU s")

    # print the cursors at each pulse's own best phase
    for label, (time_axis, fe, summed) in results.items():
        phase, _, main_cursor, h1 = best_phase(time_axis, summed)
        fe_phase, _, fe_main, fe_h1 = best_phase(time_axis, fe)
        report(f"self-heating: {label}: summer main {main_cursor * 1e3:.2f} mV, h1 {h1 * 1e3:.2f} mV at "
               f"{phase * 1e12:.0f} ps; front end main {fe_main * 1e3:.2f} mV, h1 {fe_h1 * 1e3:.2f} mV at "
               f"{fe_phase * 1e12:.0f} ps")
    if len(results) == 2:
        (time_off, fe_off, sum_off), (time_on, fe_on, sum_on) = results.values()
        fe_change = pulse_difference(time_off, fe_off, time_on, fe_on)
        sum_change = pulse_difference(time_off, sum_off, time_on, sum_on)
        report(f"self-heating: largest difference, front end {fe_change * 1e3:.2f} mV, "
               f"summer {sum_change * 1e3:.2f} mV")


def main():
    parser = argparse.ArgumentParser(description="front-end, summer and clock probes at one corner")
    parser.add_argument("--check-code", type=int, default=0, help="boost code of the transient pulse check")
    parser.add_argument("--self-heating", action="store_true", help="compare selft=0 and selft=1 transient pulses")
    arguments = parser.parse_args()
    corner = spice.Corner()
    started = cpu.seconds()
    figures = probe(corner)
    report(f"probes took {cpu.seconds() - started:.1f} CPU s in all")

    # print the figures
    report(f"front-end output common mode {figures['common_mode']:.3f} V")
    low, high = NOISE_BAND
    for code, pulse in figures["pulse"].items():
        peak = np.argmax(pulse)
        report(f"code {code}: dc gain {figures['dc_gain'][code]:.3f}, pulse peak {pulse[peak] * 1e3:.1f} mV at "
               f"{figures['pulse_time'][peak] * 1e12:.0f} ps, noise {figures['noise_by_code'][code] * 1e3:.3f} mV rms "
               f"from {low / 1e6:g} MHz to {high / 1e9:g} GHz")
    print(f"summer_gain = {figures['summer_gain']:.4f}")
    print(f"summer_bandwidth_ghz = {figures['summer_bandwidth_hz'] / 1e9:.2f}")
    print(f"noise_rms_mv = {figures['noise_rms'] * 1e3:.3f}")
    print(f"clock_noise_rms_mv = {figures['clock_noise_rms'] * 1e3:.3f}")
    print(f"clock_slope_mv_per_ps = {figures['clock_slope'] * 1e-9:.2f}")
    print(f"clock_jitter_rms_ps = {figures['clock_jitter_rms'] * 1e12:.3f}")

    # compare the swing with the summer's range
    report("gain plan: code, long-run level, sum of |cursors|, largest PRBS7 excursion, summer 1 dB input range (mV)")
    for code, long_run, bound, excursion, linear_range in gain_plan(figures):
        verdict = "inside" if excursion <= linear_range else "beyond"
        report(f"gain plan: code {code}: {long_run * 1e3:.1f}, {bound * 1e3:.1f}, {excursion * 1e3:.1f} against "
               f"{linear_range * 1e3:.1f}, {verdict}")
    error_range, error_gain = compression_point(figures["summer_curve_in"], figures["error_curve_out"])
    report(f"error summer: gain {error_gain:.3f}, 1 dB input range {error_range * 1e3:.1f} mV")

    # check one pulse by transient
    started = cpu.seconds()
    code = arguments.check_code
    difference = check_pulse(corner, code, figures["pulse_time"], figures["pulse"][code])
    report(f"pulse check at code {code} took {cpu.seconds() - started:.1f} CPU s")
    print(f"pulse_check_mv = {difference * 1e3:.2f}")

    if arguments.self_heating:
        self_heating(corner, code)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ProbeError) as failure:
        print(f"frontend: failed: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)
