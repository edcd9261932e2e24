# Demux bench deck

import sys
from pathlib import Path

# Put the project root on the path, so the script also runs as benches/generate/demux.py.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.generate import cells
from benches.generate.deck import fill, read_template, write_deck

START = 340e-12
UNIT_INTERVAL = 200e-12
EDGE = 20e-12
BIT_COUNT = 56

# latches as (instance, dp, dn, ckp, ckn, qp, qn)
LATCHES = [
    ("xdiv.xm1", "xdiv.s1n", "xdiv.s1p", "ckkp", "ckkn", "xdiv.m1p", "xdiv.m1n"),
    ("xdiv.xs1", "xdiv.m1p", "xdiv.m1n", "ckkn", "ckkp", "xdiv.s1p", "xdiv.s1n"),
    ("xdiv.xm2", "xdiv.s2n", "xdiv.s2p", "ckip", "ckin", "ck4dp", "ck4dn"),
    ("xdiv.xs2", "ck4dp", "ck4dn", "ckin", "ckip", "xdiv.s2p", "xdiv.s2n"),
    ("xdemux.xa1", "dp", "dn", "ckip", "ckin", "xdemux.a1p", "xdemux.a1n"),
    ("xdemux.xa2", "xdemux.a1p", "xdemux.a1n", "ckin", "ckip", "xdemux.ap", "xdemux.an"),
    ("xdemux.xb1", "dp", "dn", "ckin", "ckip", "xdemux.b1p", "xdemux.b1n"),
    ("xdemux.xb2", "xdemux.b1p", "xdemux.b1n", "ckip", "ckin", "xdemux.b2p", "xdemux.b2n"),
    ("xdemux.xb3", "xdemux.b2p", "xdemux.b2n", "ckin", "ckip", "xdemux.bp", "xdemux.bn"),
    ("xdemux.xc1", "xdemux.bp", "xdemux.bn", "ck4n", "ck4p", "xdemux.c1p", "xdemux.c1n"),
    ("xdemux.xc2", "xdemux.c1p", "xdemux.c1n", "ck4p", "ck4n", "xdemux.c2p", "xdemux.c2n"),
    ("xdemux.xc3", "xdemux.c2p", "xdemux.c2n", "ck4n", "ck4p", "q0p", "q0n"),
    ("xdemux.xe1", "xdemux.bp", "xdemux.bn", "ck4p", "ck4n", "xdemux.e1p", "xdemux.e1n"),
    ("xdemux.xe2", "xdemux.e1p", "xdemux.e1n", "ck4n", "ck4p", "q2p", "q2n"),
    ("xdemux.xf1", "xdemux.ap", "xdemux.an", "ck4n", "ck4p", "xdemux.f1p", "xdemux.f1n"),
    ("xdemux.xf2", "xdemux.f1p", "xdemux.f1n", "ck4p", "ck4n", "xdemux.f2p", "xdemux.f2n"),
    ("xdemux.xf3", "xdemux.f2p", "xdemux.f2n", "ck4n", "ck4p", "q1p", "q1n"),
    ("xdemux.xg1", "xdemux.ap", "xdemux.an", "ck4p", "ck4n", "xdemux.g1p", "xdemux.g1n"),
    ("xdemux.xg2", "xdemux.g1p", "xdemux.g1n", "ck4n", "ck4p", "q3p", "q3n"),
]

# divider clock buffers as (instance, inp, inn, outp, outn)
BUFFERS = [
    ("xdiv.xbi", "xdiv.m1p", "xdiv.m1n", "ckip", "ckin"),
    ("xdiv.xbq", "xdiv.s1p", "xdiv.s1n", "ckqp", "ckqn"),
    ("xdiv.xb4", "ck4dp", "ck4dn", "ck4p", "ck4n"),
]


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


def buffer(x, inp, inn, outp, outn):
    return [(f"{x}.cn", inp, f"{x}.e"), (f"{x}.cp", inn, f"{x}.e"), (f"{x}.e", "nb", f"{x}.et"),
            ("vccdiv", f"{x}.cp", outp), ("vccdiv", f"{x}.cn", outn),
            (outp, "nb", f"{x}.etp"), (outn, "nb", f"{x}.etn")]


def unique(pairs):
    kept = []
    for pair in pairs:
        if pair not in kept and pair[0] != pair[1]:
            kept.append(pair)
    return kept


def worst_block(pairs, worst):
    lines = []
    for high, low in pairs:
        lines.append(f"let t = vecmax(v({high})-v({low}))")
        lines.append(f"let {worst} = 0.5*({worst} + t + abs({worst} - t))")
    return "\n".join(lines)


def main():
    # take the pattern from PRBS7
    bits = prbs7()[10:10 + BIT_COUNT]

    # collect the npn13G2 devices
    devices = []
    for instance in LATCHES:
        devices += cells.latch(*instance)
    for instance in BUFFERS:
        devices += buffer(*instance)
    vce = unique([(c, e) for c, b, e in devices])
    vbc = unique([(b, c) for c, b, e in devices])
    print(f"demux: {len(bits)} pattern bits, {len(vce)} V_CE and {len(vbc)} V_BC checks")

    # fill the template
    text = fill(read_template("demux.sp.in"),
                bits=" ".join(map(str, bits)),
                nbits=str(BIT_COUNT),
                datap=pwl_source("vdatap", "dsp", bits, "{vdd}", "{vdd-0.3}", 0),
                datan=pwl_source("vdatan", "dsn", bits, "{vdd}", "{vdd-0.3}", 1),
                vce=worst_block(vce, "vce_worst"),
                vbc=worst_block(vbc, "vbc_worst"))
    write_deck("demux", text)


if __name__ == "__main__":
    main()
