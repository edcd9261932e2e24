# Channel model tests

import re
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from model import channel as model

BIT = 100e-12
EDGE = 20e-12
VCC = 2.5
LEAK_LIMIT = 1e-6


def run_ngspice(folder, body):
    """Run one deck on one thread and return its output."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "channel.spice").write_text(model.netlist())
    (folder / "deck.sp").write_text("channel test\n.include channel.spice\n" + body + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def printed(text, names):
    """Values of ngspice print lines 'name = value'; a missing or repeated name fails."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"ngspice printed {len(found)} values of {name}")
        values[name] = float(found[0])
    return values


def differential_drive(positive, negative):
    """Sources into both pins through 50 ohm, 50 ohm loads at the far end, and a meter on the channel's ground."""
    return f"""vsp sp 0 {positive}
vsn sn 0 {negative}
rsp sp ap 50
rsn sn an 50
xch ap an bp bn cgnd channel
vgnd cgnd 0 0
rlp bp 0 50
rln bn 0 50"""


def test_ac_matches_rlgc_reference(tmp_path):
    # run the pair's differential ac
    print("running ngspice ac of the pair, differential")
    run_ngspice(tmp_path, differential_drive("dc 0 ac 1", "dc 0 ac 1 180") + """
.control
ac lin 200 50meg 10g
let sdd21 = v(bp) - v(bn)
wrdata out.txt sdd21
.endc""")
    table = np.loadtxt(tmp_path / "out.txt")
    f = table[:, 0]
    spice = table[:, 1] + 1j * table[:, 2]
    reference = model.s21(f)

    # compare magnitude and phase at every point
    error_db = 20 * np.log10(np.abs(spice / reference))
    error_deg = np.degrees(np.angle(spice / reference))
    for at in (0.5e9, 2.5e9, 5e9, 10e9):
        row = np.argmin(np.abs(f - at))
        print(f"{f[row] / 1e9:5.1f} GHz: ladder {20 * np.log10(abs(spice[row])):7.2f} dB, "
              f"RLGC {20 * np.log10(abs(reference[row])):7.2f} dB, phase difference {error_deg[row]:5.2f} deg")
    worst = np.argmax(np.abs(error_db))
    print(f"largest difference {error_db[worst]:.3f} dB at {f[worst] / 1e9:.2f} GHz, "
          f"{np.abs(error_deg).max():.2f} deg in phase")
    assert len(f) == 200
    assert np.abs(error_db).max() < 0.1
    assert np.abs(error_deg).max() < 3


def test_pulse_matches_inverse_fft(tmp_path):
    # run a one-bit differential pulse through the pair
    print("running ngspice transient of a one-bit pulse")
    shape = f"100p {EDGE} {EDGE} {BIT - EDGE} 100n"
    run_ngspice(tmp_path, differential_drive(f"pulse(0 0.5 {shape})", f"pulse(0 -0.5 {shape})") + """
.control
tran 1p 8n
linearize
let difference = v(bp) - v(bn)
wrdata out.txt difference
.endc""")
    table = np.loadtxt(tmp_path / "out.txt")
    time, spice = table[:, 0], table[:, 1]

    # build the same response from S21
    step = 1e-12
    count = 2 ** 15
    f = np.fft.rfftfreq(count, step)
    w = 2 * np.pi * f
    edge = np.ones_like(w, dtype=complex)
    edge[1:] = (1 - np.exp(-1j * w[1:] * EDGE)) / (1j * w[1:] * EDGE)
    source = edge * (1 - np.exp(-1j * w * BIT)) * np.exp(-1j * w * 100e-12)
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


def operating_point(folder, extra=""):
    """Pads, ground current and supply current with the lane's termination and a driver 0.4 V below vcc.

    The driver also holds 0.4 V of differential DC, as a long run of equal bits does.
    """
    output = run_ngspice(folder, f"""vcc vcc 0 {VCC}
vsp sp 0 {VCC - 0.2}
vsn sn 0 {VCC - 0.6}
rsp sp ap 50
rsn sn an 50
xch ap an bp bn cgnd channel
vgnd cgnd 0 0
rtp vcc bp 50
rtn vcc bn 50
{extra}
.control
op
let pad_common = (v(bp) + v(bn)) / 2
let ground_current = i(vgnd)
let supply_current = -i(vcc)
print pad_common
print ground_current
print supply_current
.endc""")
    return printed(output, ["pad_common", "ground_current", "supply_current"])


def test_no_dc_leaves_to_ground(tmp_path):
    print("running the ngspice operating point of the pair between the driver and the termination")
    point = operating_point(tmp_path)
    drop = VCC - point["pad_common"]
    print(f"pads {drop * 1e3:.1f} mV below vcc, {point['supply_current'] * 1e3:.3f} mA from vcc, "
          f"{point['ground_current'] * 1e9:.3g} nA to ground through the channel")
    assert abs(point["ground_current"]) < LEAK_LIMIT

    # The common mode sees each section's bridge in parallel with its two arms, and both pins.
    parts = model.ladder_parts(model.Channel())
    series = 2 * model.Connector().pin_resistance + parts["count"] * parts["series"] * 100 / (parts["series"] + 100)
    print(f"common-mode series resistance {series:.3f} ohm a conductor")
    assert 0.19 < drop < 0.2
    assert drop == pytest.approx(0.4 * 50 / (100 + series), abs=1e-4)
    assert point["supply_current"] == pytest.approx(0.8 / (100 + series), rel=1e-3)


def test_dc_meter_sees_a_leak(tmp_path):
    print("checking that 20 kohm from the far p pin to the channel's ground reads as a leak")
    point = operating_point(tmp_path, "rleak bp cgnd 20k")
    print(f"{point['ground_current'] * 1e6:.2f} uA to ground")
    assert point["ground_current"] > LEAK_LIMIT
    assert point["ground_current"] == pytest.approx(2.403 / 20e3, rel=0.02)


def test_missing_print_line_fails():
    print("checking that a missing or repeated print line is refused")
    with pytest.raises(ValueError):
        printed("pad_common = 2.3\n", ["pad_common", "ground_current"])
    with pytest.raises(ValueError):
        printed("ground_current = 1e-9\nground_current = 2e-9\n", ["ground_current"])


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
