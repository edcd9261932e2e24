# Demux bench deck

import sys
from pathlib import Path

# Put the project root on the path, so the script also runs as benches/generate/demux.py.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.generate.deck import fill, read_template, write_deck

START = 340e-12
UNIT_INTERVAL = 200e-12
EDGE = 20e-12
BIT_COUNT = 56


def prbs7():
    state = 0x7f
    bits = []
    for _ in range(127):
        bits.append(state & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7f
    return bits


def pwl_source(name, node, bits, high, low, invert):
    # list the corners, one pair an edge
    level = lambda bit: high if bit ^ invert else low
    previous = level(bits[0])
    points = [f"0 {previous}"]
    for k in range(1, len(bits)):
        value = level(bits[k])
        if value != previous:
            edge = START + k * UNIT_INTERVAL
            points.append(f"{(edge - EDGE / 2) * 1e12:.0f}p {previous}")
            points.append(f"{(edge + EDGE / 2) * 1e12:.0f}p {value}")
            previous = value

    # wrap six corners a line
    lines = [f"{name} {node} 0 pwl("]
    for k in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[k:k + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def main():
    # take the pattern from PRBS7
    bits = prbs7()[10:10 + BIT_COUNT]
    print(f"demux: {len(bits)} pattern bits")

    # fill the template
    text = fill(read_template("demux.sp.in"),
                bits=" ".join(map(str, bits)),
                nbits=str(BIT_COUNT),
                datap=pwl_source("vdatap", "dsp", bits, "{vdd}", "{vdd-0.3}", 0),
                datan=pwl_source("vdatan", "dsn", bits, "{vdd}", "{vdd-0.3}", 1))
    write_deck("demux", text)


if __name__ == "__main__":
    main()
