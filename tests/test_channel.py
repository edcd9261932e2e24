# Channel model tests

import subprocess
from dataclasses import replace

import numpy as np
import pytest

from model import channel as model

FREQUENCIES = [0.5e9, 2.5e9, 5e9, 10e9]
BIT = 100e-12
EDGE = 20e-12


def run_ngspice(folder, body):
    """Run one deck on one thread and return its printed table as columns."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "channel.spice").write_text(model.netlist())
    (folder / "deck.sp").write_text("channel test\n.include channel.spice\n" + body + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return np.loadtxt(folder / "out.txt")


def test_ac_matches_scikit_rf(tmp_path):
    # run the ladder's ac
    print("running ngspice ac of the ladder")
    table = run_ngspice(tmp_path, f"""vs s 0 dc 0 ac 2
rs s a 50
x1 a b 0 channel_conductor
rl b 0 50
.control
ac lin 200 50meg 10g
wrdata out.txt v(b)
.endc""")
    rows = [np.argmin(np.abs(table[:, 0] - f)) for f in FREQUENCIES]
    spice = table[rows, 1] + 1j * table[rows, 2]
    reference = model.s21(np.array(FREQUENCIES))

    # compare magnitude and phase
    for f, a, b in zip(FREQUENCIES, spice, reference):
        print(f"{f / 1e9:5.1f} GHz: ladder {20 * np.log10(abs(a)):7.2f} dB, scikit-rf {20 * np.log10(abs(b)):7.2f} dB, "
              f"phase difference {np.degrees(np.angle(a / b)):6.1f} deg")
        assert abs(20 * np.log10(abs(a / b))) < 0.5
        assert abs(np.angle(a / b)) < np.radians(10)


def test_pulse_matches_inverse_fft(tmp_path):
    # run a one-bit pulse through the ladder
    print("running ngspice transient of a one-bit pulse")
    table = run_ngspice(tmp_path, f"""vs s 0 pulse(0 1 100p {EDGE} {EDGE} {BIT - EDGE} 100n)
rs s a 50
x1 a b 0 channel_conductor
rl b 0 50
.control
tran 1p 8n
linearize
wrdata out.txt v(b)
.endc""")
    time, spice = table[:, 0], table[:, 1]

    # build the same response from S21
    step = 1e-12
    count = 2 ** 15
    f = np.fft.rfftfreq(count, step)
    w = 2 * np.pi * f
    shape = np.ones_like(w, dtype=complex)
    shape[1:] = (1 - np.exp(-1j * w[1:] * EDGE)) / (1j * w[1:] * EDGE)
    source = shape * (1 - np.exp(-1j * w * BIT)) * np.exp(-1j * w * 100e-12)
    source[1:] /= 1j * w[1:]
    source[0] = BIT
    response = np.concatenate([[model.s21(np.array([1e3]))[0].real], model.s21(f[1:])])
    fft_pulse = np.fft.irfft(source * response / 2, count) / step
    fft_time = np.arange(count) * step

    # compare peak and its time
    peak_spice, peak_fft = spice.max(), fft_pulse.max()
    at_spice, at_fft = time[spice.argmax()], fft_time[fft_pulse.argmax()]
    print(f"peak: ngspice {peak_spice * 1e3:.2f} mV at {at_spice * 1e9:.4f} ns, "
          f"inverse FFT {peak_fft * 1e3:.2f} mV at {at_fft * 1e9:.4f} ns")
    assert abs(peak_spice / peak_fft - 1) < 0.05
    assert abs(at_spice - at_fft) < 10e-12


def test_loss_at_5_ghz():
    loss = model.loss_db()
    print(f"checking the 5 GHz loss: {loss:.2f} dB")
    assert 16.0 <= loss <= 16.5


@pytest.mark.parametrize("trace, connector", [
    ({"length": -0.1}, {}),
    ({"rdc": None}, {}),
    ({"loss_tangent": float("nan")}, {}),
    ({"permittivity": 0.5}, {}),
    ({}, {"pin_inductance": -1e-9}),
])
def test_bad_parameters_raise(trace, connector):
    print(f"checking that {trace or connector} is refused")
    channel = model.Channel(trace=replace(model.Trace(), **trace),
                            connector=replace(model.Connector(), **connector))
    with pytest.raises(ValueError):
        model.loss_db(channel)


def test_missing_parameter_raises():
    print("checking that a trace without a length is refused")
    with pytest.raises(TypeError):
        model.Channel(trace=model.Trace(**{"lenght": 0.6}))
