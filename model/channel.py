# Board channel model

import argparse
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import nnls

Z_REF = 50.0
F_LOSS = 5e9
F_FIT = np.logspace(7, np.log10(20e9), 200)
BRIDGE_CORNERS = np.logspace(7.5, 11, 8)
DEBYE_BAND = (1e7, 1e11)


@dataclass(frozen=True)
class Trace:
    length: float = 0.605        # m
    impedance: float = 50.0      # ohm, each conductor to the planes
    permittivity: float = 3.8    # relative, at 1 GHz, stripline
    loss_tangent: float = 0.02   # at 1 GHz
    rdc: float = 7.6             # ohm/m, 125 um by 18 um copper
    rskin: float = 45.0          # ohm/m at 1 GHz, strip and return, roughness included


@dataclass(frozen=True)
class Connector:
    pin_inductance: float = 0.45e-9   # H
    pin_resistance: float = 0.1       # ohm
    via_capacitance: float = 0.12e-12  # F, at each side of the pin


@dataclass(frozen=True)
class Channel:
    trace: Trace = Trace()
    connector: Connector = Connector()
    sections: int = 12           # keeps each section's phase small, so the bridge stays positive real

    def segment_count(self):
        return self.sections

    def delay(self):
        return self.trace.length * np.sqrt(self.trace.permittivity) / 299792458.0


def check(channel):
    """Raise ValueError on any parameter that is missing, not a number or out of range."""
    for part in (channel.trace, channel.connector):
        for field in fields(part):
            value = getattr(part, field.name)
            if value is None or not np.isfinite(float(value)):
                raise ValueError(f"{field.name} is missing or not a number")
            if value <= 0 and field.name not in ("pin_resistance",):
                raise ValueError(f"{field.name} must be positive, got {value}")
            if value < 0:
                raise ValueError(f"{field.name} must not be negative, got {value}")
    if channel.trace.permittivity < 1:
        raise ValueError("permittivity must be at least 1")
    if channel.sections < 1:
        raise ValueError("sections must be at least 1")


# Per-length line parameters

def line_lc(trace):
    velocity = 299792458.0 / np.sqrt(trace.permittivity)
    return trace.impedance / velocity, 1.0 / (trace.impedance * velocity)


def permittivity(trace, f):
    """Wideband Debye dielectric, causal, with tan(delta) nearly flat over DEBYE_BAND."""
    low, high = 2 * np.pi * np.array(DEBYE_BAND)

    def shape(w):
        return np.log10((high + 1j * w) / (low + 1j * w)) / np.log10(high / low)

    at_ref = shape(2 * np.pi * 1e9)
    step = trace.loss_tangent * trace.permittivity / -at_ref.imag
    high_limit = trace.permittivity - step * at_ref.real
    return high_limit + step * shape(2 * np.pi * np.asarray(f, dtype=float)), high_limit


def series_impedance(trace, f):
    """Z per metre: dc resistance, skin term rskin*sqrt(2j f/1 GHz) and the external inductance."""
    inductance, _ = line_lc(trace)
    s = 2j * np.pi * f
    return trace.rdc + trace.rskin * np.sqrt(s / (np.pi * 1e9)) + s * inductance


def shunt_admittance(trace, f):
    _, capacitance = line_lc(trace)
    relative, _ = permittivity(trace, f)
    return 2j * np.pi * f * capacitance * relative / trace.permittivity


# Reference S21 from RLGC

def abcd_line(z, y, length):
    gamma = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    gl = gamma * length
    return np.array([[np.cosh(gl), zc * np.sinh(gl)], [np.sinh(gl) / zc, np.cosh(gl)]]).transpose(2, 0, 1)


def abcd_series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]]).transpose(2, 0, 1)


def abcd_shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]]).transpose(2, 0, 1)


def abcd_connector(connector, f):
    s = 2j * np.pi * f
    via = abcd_shunt(s * connector.via_capacitance)
    pin = abcd_series(connector.pin_resistance + s * connector.pin_inductance)
    return via @ pin @ via


def network(channel, f):
    """Single-ended S parameters, pad to pad, in 50 ohm. Sdd21 of the uncoupled pair is the same."""
    check(channel)
    f = np.asarray(f, dtype=float)
    trace = channel.trace
    line = abcd_line(series_impedance(trace, f), shunt_admittance(trace, f), trace.length)
    connector = abcd_connector(channel.connector, f)
    abcd = connector @ line @ connector
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=skrf.network.a2s(abcd, Z_REF),
                        z0=Z_REF, name="channel model")


def s21(f, channel=Channel()):
    return network(channel, f).s[:, 1, 0]


def loss_db(channel=Channel(), f=F_LOSS):
    return float(-20 * np.log10(np.abs(s21(np.atleast_1d(f), channel))[0]))


# Ladder synthesis

def loss_exponent(channel, f):
    """ln(1/S21) of the bare trace with the delay at the high-frequency permittivity taken out."""
    trace = channel.trace
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gamma = np.sqrt(series_impedance(trace, f) * shunt_admittance(trace, f))
    return trace.length * gamma - s * bare_delay(trace)


def bare_delay(trace):
    inductance, capacitance = line_lc(trace)
    _, high_limit = permittivity(trace, 1e9)
    return trace.length * np.sqrt(inductance * capacitance * high_limit / trace.permittivity)


def ladder_parts(channel):
    """Element values of the equal bridged-T sections that carry the loss, and the delay line behind them."""
    count = channel.segment_count()
    s = 2j * np.pi * F_FIT
    target = Z_REF * (np.exp(loss_exponent(channel, F_FIT) / count) - 1)
    basis = np.hstack([np.ones((len(s), 1)), (s[:, None] / (2 * np.pi * BRIDGE_CORNERS))
                       / (1 + s[:, None] / (2 * np.pi * BRIDGE_CORNERS))])
    # Weigh each point by 1/|Z_REF + za|, because a section's S21 is Z_REF/(Z_REF + za) and so moves by that
    # much for an error in za. A weight of 1/|za| missed the reference by 0.12 dB near 5 GHz.
    weight = 1 / np.abs(Z_REF + target)[:, None]
    a = np.vstack([(basis * weight).real, (basis * weight).imag])
    b = np.concatenate([(target * weight[:, 0]).real, (target * weight[:, 0]).imag])
    resistance, _ = nnls(a, b)
    keep = resistance[1:] > 0
    return {
        "count": count,
        "series": resistance[0],
        "block_r": resistance[1:][keep],
        "block_l": resistance[1:][keep] / (2 * np.pi * BRIDGE_CORNERS[keep]),
        "td": bare_delay(channel.trace),
    }


def bridge_impedance(parts, s):
    return parts["series"] + sum(r * s * l / (r + s * l) for r, l in zip(parts["block_r"], parts["block_l"]))


def abcd_bridge(za):
    """ABCD of a bridged T with Z_REF arms and the dual shunt Z_REF^2/za, by eliminating the middle node."""
    ya, yr, yb = 1 / za, np.full_like(za, 1 / Z_REF), za / Z_REF ** 2
    y11 = ya + yr
    y12 = -ya - yr * yr / (2 * yr + yb)
    y11 = y11 - yr * yr / (2 * yr + yb)
    a = -y11 / y12
    b = -1 / y12
    c = -(y11 * y11 - y12 * y12) / y12
    return np.array([[a, b], [c, a]]).transpose(2, 0, 1)


def abcd_ladder(channel, f):
    """ABCD of one conductor of the written netlist under a differential signal, to check the synthesis."""
    parts = ladder_parts(channel)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    theta = s * parts["td"]
    line = np.array([[np.cosh(theta), Z_REF * np.sinh(theta)],
                     [np.sinh(theta) / Z_REF, np.cosh(theta)]]).transpose(2, 0, 1)
    sections = np.linalg.matrix_power(abcd_bridge(bridge_impedance(parts, s)), parts["count"])
    connector = abcd_connector(channel.connector, f)
    return connector @ sections @ line @ connector


def ladder_s21(channel, f):
    return skrf.network.a2s(abcd_ladder(channel, f), Z_REF)[:, 1, 0]


def netlist(channel=Channel()):
    check(channel)
    parts = ladder_parts(channel)
    if parts["series"] <= 0:
        raise ValueError("the ladder fit left no series resistance, so the sections' return nodes would float")
    count = parts["count"]
    lines = ["* Board channel, written by model.channel", ""]

    # one loss section of the pair
    lines += [".subckt channel_section ap an bp bn",
              "* The shunt branches of both conductors return to the section's own node ret, never to ground.",
              "* A differential signal holds ret at zero by symmetry, so Sdd21 is each bridged T's S21, and",
              "* the common mode sees no shunt here, so the pair carries DC only through its series resistance."]
    for side in ("p", "n"):
        lines.append(f"* {side} conductor")
        lines += bridge(side, f"a{side}", f"b{side}", "ret", parts)
    lines += [".ends", ""]

    # the pair between its connectors
    # The reference port is not named gnd, because ngspice ties every node of that name to ground.
    lines += [".subckt channel ap an bp bn planes"]
    for side in ("p", "n"):
        lines.append(f"* {side} launch connector")
        lines += connector(channel.connector, f"{side}a", f"a{side}", f"s{side}0")
    for k in range(count):
        lines.append(f"xs{k + 1} sp{k} sn{k} sp{k + 1} sn{k + 1} channel_section")
    for side in ("p", "n"):
        lines += [f"* {side} delay, lossless",
                  f"tdelay{side} s{side}{count} planes l{side} planes z0={Z_REF:g} td={parts['td']:.6g} rel=10",
                  f"* {side} receive connector"]
        lines += connector(channel.connector, f"{side}b", f"b{side}", f"l{side}")
    lines += [".ends", ""]
    return "\n".join(lines)


def connector(part, name, pad, line):
    """Pin between two via capacitances to the planes; the vias carry no DC."""
    return [f"cv{name}o {pad} planes {part.via_capacitance:.6g}",
            f"rp{name} {pad} p{name} {part.pin_resistance:.6g}",
            f"lp{name} p{name} {line} {part.pin_inductance:.6g}",
            f"cv{name}i {line} planes {part.via_capacitance:.6g}"]


def bridge(side, start, end, ret, parts):
    """Constant-resistance bridged T: Z_REF arms, bridge za as R||L blocks, shunt Z_REF^2/za as R-C branches."""
    z2 = Z_REF ** 2
    middle = f"m{side}"
    out = [f"rma{side} {start} {middle} {Z_REF:g}", f"rmb{side} {middle} {end} {Z_REF:g}"]
    blocks = list(zip(parts["block_r"], parts["block_l"]))
    after = f"k{side}0" if blocks else end
    out.append(f"rbs{side} {start} {after} {parts['series']:.6g}")
    out.append(f"rss{side} {middle} {ret} {z2 / parts['series']:.6g}")
    node = after
    for j, (r, l) in enumerate(blocks):
        after = end if j + 1 == len(blocks) else f"k{side}{j + 1}"
        out.append(f"rb{side}{j} {node} {after} {r:.6g}")
        out.append(f"lb{side}{j} {node} {after} {l:.6g}")
        out.append(f"rsh{side}{j} {middle} h{side}{j} {z2 / r:.6g}")
        out.append(f"csh{side}{j} h{side}{j} {ret} {l / z2:.6g}")
        node = after
    return out


# Plot

def plot(path, channel=Channel()):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(7, np.log10(20e9), 400)
    magnitude = 20 * np.log10(np.abs(s21(f, channel)))
    at5 = -loss_db(channel)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogx(f / 1e9, magnitude, color="tab:blue")
    axes.plot([F_LOSS / 1e9], [at5], "o", color="tab:red")
    axes.annotate(f"{at5:.1f} dB at 5 GHz", (F_LOSS / 1e9, at5), textcoords="offset points", xytext=(-95, -14))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|Sdd21| (dB)")
    axes.set_title("Channel loss, pad to pad (model)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="channel model")
    parser.add_argument("--out", help="write the ngspice subcircuit here")
    parser.add_argument("--plot", help="write the loss plot here")
    args = parser.parse_args()
    channel = Channel()

    # report the loss
    for f in (1e9, 2.5e9, 5e9, 10e9):
        print(f"loss at {f / 1e9:g} GHz: {loss_db(channel, f):.2f} dB")
    print(f"delay {channel.delay() * 1e9:.3f} ns, {channel.segment_count()} loss sections")

    # write the ladder
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(netlist(channel))
        print(f"wrote {args.out}")

    # draw the plot
    if args.plot:
        plot(args.plot, channel)
        print(f"wrote {args.plot}")


if __name__ == "__main__":
    main()
