# Front-end probe arithmetic on signals with known answers

import numpy as np
import pytest

from benches import probe_frontend as probe
from benches.probe_frontend import ProbeError
from model.measure import MeasurementError
from model.prbs import prbs

UI = 100e-12
RAMP = 20e-12 / 0.6
STEP = 2e-12


def ramp_integral(t, tau):
    """Integral of a single pole's step response, zero before t = 0."""
    return np.where(t > 0, t - tau * (1 - np.exp(-np.maximum(t, 0) / tau)), 0.0)


def single_pole_pulse(t, amplitude, pole, delay):
    """A single pole's response to one bit with linear edges, the bit starting at the delay."""
    tau = 1 / (2 * np.pi * pole)
    t = t - delay
    return amplitude / RAMP * (ramp_integral(t + RAMP / 2, tau) - ramp_integral(t - RAMP / 2, tau)
                               - ramp_integral(t - UI + RAMP / 2, tau) + ramp_integral(t - UI - RAMP / 2, tau))


def single_pole_transfer(pole=5e9, delay=1e-9, gain=1.0):
    frequency = np.arange(1601) * 25e6
    return frequency, gain * np.exp(-2j * np.pi * frequency * delay) / (1 + 1j * frequency / pole)


# Pulse from the ac response

def test_single_pole_pulse_matches_its_known_form():
    print("pulse: a 5 GHz single pole behind 1 ns of delay gives the known pulse on the right time axis")
    frequency, response = single_pole_transfer()
    time_axis, pulse = probe.pulse_from_response(frequency, response)
    known = single_pole_pulse(time_axis, 0.8, 5e9, 1e-9)
    window = (time_axis > 0.5e-9) & (time_axis < 3e-9)
    error = np.max(np.abs(pulse[window] - known[window]))
    print(f"pulse: peak {known.max() * 1e3:.1f} mV, largest error {error * 1e3:.3f} mV")
    assert error < 0.005 * known.max()

    # show that one time step of shift or a factor of 2 would fail the same bound
    shifted = single_pole_pulse(time_axis - STEP, 0.8, 5e9, 1e-9)
    assert np.max(np.abs(shifted[window] - known[window])) > 0.005 * known.max()
    assert np.max(np.abs(2 * pulse[window] - known[window])) > 0.005 * known.max()


def test_pulse_area_is_the_dc_gain_times_the_bit():
    print("pulse: the pulse's area is the dc gain times the driver bit's 0.8 V x 100 ps")
    frequency, response = single_pole_transfer(gain=0.4)
    time_axis, pulse = probe.pulse_from_response(frequency, response)
    assert np.sum(pulse) * STEP == pytest.approx(0.4 * 0.8 * UI, rel=1e-6)


def test_transfer_not_sampled_from_zero_fails():
    print("pulse: a sweep that starts above 0 Hz or is not uniform is refused")
    frequency, response = single_pole_transfer()
    with pytest.raises(MeasurementError):
        probe.pulse_from_response(frequency[1:], response[1:])
    uneven = frequency.copy()
    uneven[100] += 1e6
    with pytest.raises(MeasurementError):
        probe.pulse_from_response(uneven, response)
    broken = response.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        probe.pulse_from_response(frequency, broken)


def test_bandwidth_of_a_single_pole():
    print("bandwidth: a 14 GHz single pole reads 14 GHz")
    frequency, response = single_pole_transfer(pole=14e9, delay=0, gain=1.05)
    assert probe.bandwidth(frequency, response) == pytest.approx(14e9, rel=2e-3)
    flat = np.ones_like(frequency)
    with pytest.raises(ProbeError):
        probe.bandwidth(frequency, flat)


# Noise and jitter

def test_flat_noise_integrates_to_its_band():
    print("noise: 10 nV/rtHz, flat, over 1 MHz to 40 GHz")
    frequency = 1e6 * 10 ** (np.arange(94) / 20)
    density = np.full(frequency.size, 10e-9)
    expected = 10e-9 * np.sqrt(40e9 - 1e6)
    assert probe.integrated_noise(frequency, density) == pytest.approx(expected, rel=1e-9)
    assert probe.integrated_noise(frequency, density, band=(1e6, 10e9)) == pytest.approx(
        10e-9 * np.sqrt(10e9 - 1e6), rel=1e-9)


def test_noise_sweep_short_of_the_band_fails():
    print("noise: a sweep that stops short of the band, or a negative density, is refused")
    frequency = 1e6 * 10 ** (np.arange(90) / 20)
    with pytest.raises(ProbeError):
        probe.integrated_noise(frequency, np.full(frequency.size, 1e-9))
    frequency = 1e6 * 10 ** (np.arange(94) / 20)
    density = np.full(frequency.size, 1e-9)
    density[5] = -1e-9
    with pytest.raises(ProbeError):
        probe.integrated_noise(frequency, density)


def test_jitter_from_a_known_slope():
    print("jitter: a 5 GHz sine of 0.24 V has a crossing slope of 2 pi f A")
    time_axis = np.arange(0, 2e-9, 0.5e-12)
    clock = 0.24 * np.sin(2 * np.pi * 5e9 * time_axis + 0.3)
    slope = probe.crossing_slope(time_axis, clock)
    assert slope == pytest.approx(2 * np.pi * 5e9 * 0.24, rel=1e-3)
    assert probe.jitter(1e-3, slope) == pytest.approx(1e-3 / (2 * np.pi * 5e9 * 0.24), rel=1e-3)
    assert probe.jitter(1e-3, 25e9) == pytest.approx(40e-15, rel=1e-12)
    with pytest.raises(ProbeError):
        probe.jitter(1e-3, 0.0)


def test_the_slower_edge_sets_the_slope():
    print("jitter: rising twice as fast as falling, and the reverse, both give the slower edge")
    time_axis = np.arange(0, 4e-9, 0.25e-12)
    phase = (time_axis % 200e-12) / 200e-12
    fast_rise = np.where(phase < 1 / 3, -0.24 + 0.48 * phase * 3, 0.24 - 0.48 * (phase - 1 / 3) * 1.5)
    slow = 0.48 / (200e-12 * 2 / 3)
    assert probe.crossing_slope(time_axis, fast_rise) == pytest.approx(slow, rel=1e-6)
    assert probe.crossing_slope(time_axis, -fast_rise) == pytest.approx(slow, rel=1e-6)
    with pytest.raises(ProbeError):
        probe.crossing_slope(time_axis, np.abs(fast_rise) + 0.01)


# Summer curve

def test_compression_point_of_a_tanh():
    print("compression: 0.3 tanh(x / 0.25) reaches 1 dB at 0.6125 x 0.25 V")
    x = np.round(np.arange(-100, 101) * 5e-3, 12)
    known = 0.6124646942437492 * 0.25
    point, gain = probe.compression_point(x, 0.3 * np.tanh(x / 0.25))
    assert point == pytest.approx(known, rel=5e-3)
    assert gain == pytest.approx(0.3 / 0.25, rel=1e-3)


def test_compression_point_takes_the_worse_side():
    print("compression: the side that compresses first sets the point, either way round")
    x = np.round(np.arange(-100, 101) * 5e-3, 12)
    known = 0.6124646942437492 * 0.25
    early_high = np.where(x > 0, 0.3 * np.tanh(x / 0.25), 0.6 * np.tanh(x / 0.5))
    early_low = np.where(x < 0, 0.3 * np.tanh(x / 0.25), 0.6 * np.tanh(x / 0.5))
    assert probe.compression_point(x, early_high)[0] == pytest.approx(known, rel=5e-3)
    assert probe.compression_point(x, early_low)[0] == pytest.approx(known, rel=5e-3)


def test_curve_without_zero_or_compression_fails():
    print("compression: a sweep without zero input, or one that never compresses, is refused")
    x = np.arange(-100, 101) * 5e-3 + 2.5e-3
    with pytest.raises(ProbeError):
        probe.compression_point(x, np.tanh(x))
    x = np.round(np.arange(-100, 101) * 5e-3, 12)
    with pytest.raises(ProbeError):
        probe.compression_point(x, 1.05 * x)


# Swing against the pattern

def piecewise_pulse(cursors):
    """A pulse through the given cursors at whole unit intervals, linear between them."""
    time_axis = np.arange(0, (len(cursors) + 1) * UI, STEP)
    points = (np.arange(len(cursors)) + 0.5) * UI
    return time_axis, np.interp(time_axis, points, cursors, left=0, right=0)


def test_swing_of_known_cursors():
    print("swing: cursors 0.02, 0.1, 0.05, -0.02 give 0.15 long run, 0.19 bound, 0.19 in PRBS7, 0.01 in 1010")
    time_axis, pulse = piecewise_pulse([0.0, 0.02, 0.1, 0.05, -0.02, 0.0])
    symbols = 2.0 * prbs(7, 127, seed=0x41) - 1
    long_run, bound, excursion = probe.swing(time_axis, pulse, symbols)
    assert long_run == pytest.approx(0.15, abs=1e-9)
    assert bound == pytest.approx(0.19, abs=1e-9)
    assert excursion == pytest.approx(0.19, abs=1e-9)
    assert probe.swing(time_axis, pulse, np.array([1.0, -1.0]))[2] == pytest.approx(0.01, abs=1e-9)


def test_pulse_difference_over_the_cursors():
    print("pulse check: a 1 mV step inside the compared cursors reads 1 mV; a short record is refused")
    frequency, response = single_pole_transfer()
    time_axis, pulse = probe.pulse_from_response(frequency, response)
    other = pulse + np.where((time_axis > 2e-9) & (time_axis < 2.5e-9), 1e-3, 0.0)
    assert probe.pulse_difference(time_axis, pulse, time_axis, other) == pytest.approx(1e-3, rel=1e-6)
    short = time_axis < 2e-9
    with pytest.raises(ProbeError):
        probe.pulse_difference(time_axis, pulse, time_axis[short], pulse[short])


# ngspice tables

def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_its_columns(tmp_path):
    print("table: a wrdata table gives its scale and columns")
    path = write(tmp_path / "ok.dat", " frequency fe_re fe_im\n 0 1.5 0\n 25e6 1.4 -0.1\n")
    scale, data = probe.read_table(path, ["fe_re", "fe_im"], rows=2)
    assert list(scale) == [0, 25e6]
    assert list(data["fe_im"]) == [0, -0.1]


@pytest.mark.parametrize("name, text, rows", [
    ("missing", None, None),
    ("garbled", " frequency fe_re fe_im\n 0 1.5 0\n 25e6 1.4x -0.1\n", None),
    ("short row", " frequency fe_re fe_im\n 0 1.5 0\n 25e6 1.4\n", None),
    ("wrong names", " frequency fe_im fe_re\n 0 1.5 0\n 25e6 1.4 -0.1\n", None),
    ("not finite", " frequency fe_re fe_im\n 0 nan 0\n 25e6 1.4 -0.1\n", None),
    ("too few rows", " frequency fe_re fe_im\n 0 1.5 0\n 25e6 1.4 -0.1\n", 3),
    ("header only", " frequency fe_re fe_im\n", None),
    ("empty", "", None),
])
def test_bad_table_fails(tmp_path, name, text, rows):
    print(f"table: {name} is refused")
    path = tmp_path / "table.dat"
    if text is not None:
        write(path, text)
    with pytest.raises(ProbeError):
        probe.read_table(path, ["fe_re", "fe_im"], rows=rows)


# Front-end deck

class Corner:
    name, vdd, vddl = "tt", 2.5, 1.2


def test_deck_sweeps_the_codes_asked_for(monkeypatch):
    print("deck: code 5 alone gets its code levels, one 801-point sweep, one loop sweep and one noise run")
    monkeypatch.setattr(probe, "deck_header", lambda *arguments, **options: ".include header.spice\n")
    deck = probe.frontend_deck(Corner(), [5])
    assert "alter vb0 dc = 1.2\nalter vb1 dc = 0\nalter vb2 dc = 1.2\n" in deck
    assert deck.count("\nac lin 801 0 4e+10\n") == 1 and deck.count("\nac dec 20 1000 1e+08\n") == 1
    assert deck.count("\nac ") == 2 and deck.index("ac dec 20") < deck.index("ac lin 801")
    assert deck.count("\nnoise ") == 1 and "wrdata frontend_ac5.dat" in deck and "frontend_ac0" not in deck
    assert deck.count("lhold_xfe xfe.xol.lp xfe.xol.ln 1k\n") == 1 and "shold_xfe" not in deck
    assert "chold_xfe xfe.xol.lp xfe.xol.ln 1\n" in deck and "alter chold_xfe = 1e-21\n" in deck
    assert deck.index("alter lhold_xfe = 1e12") < deck.index("ac dec 20") < deck.index("alter lhold_xfe = 1e3")
    every = probe.frontend_deck(Corner(), list(range(8)))
    assert every.count("\nac lin 801 ") == 8 and every.count("\nnoise ") == 8 and every.count("\nop\n") == 1
    assert every.count("\nac dec 20 ") == 1 and every.count("wrdata frontend_loop.dat loop\n") == 1


def test_pulse_window_holds_the_record():
    print("deck: the 50 MHz step gives a 20 ns window, longer than the record after a pulse at 6 ns")
    frequency = np.arange(probe.FREQUENCY_TOP / probe.FREQUENCY_STEP + 1) * probe.FREQUENCY_STEP
    time_axis, _ = probe.pulse_from_response(frequency, np.ones_like(frequency, dtype=complex))
    assert time_axis[-1] > 6e-9 + probe.RECORD_AFTER * UI


@pytest.mark.parametrize("codes", [[], [8], [-1, 2]])
def test_codes_outside_the_eight_fail(codes):
    print(f"deck: boost codes {codes} are refused before anything runs")
    with pytest.raises(ProbeError):
        probe.probe_frontend(Corner(), codes)
