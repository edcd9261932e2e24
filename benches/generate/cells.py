# Device lists of the CML cells

def node(name):
    return "0" if name == "0" else f"v({name})"


# list npn13G2 devices as (collector, base, emitter)
def latch(x, dp, dn, ckp, ckn, qp, qn, tail="nb"):
    return [(qn, dp, f"{x}.ed"), (qp, dn, f"{x}.ed"), (qp, dp, dp), (qn, dn, dn),
            (qn, qp, f"{x}.er"), (qp, qn, f"{x}.er"), (f"{x}.ed", ckp, f"{x}.ct"),
            (f"{x}.er", ckn, f"{x}.ct"), (f"{x}.ct", tail, f"{x}.et")]


def summer(x, out_p, out_n, tap, hp="hp", hn="hn"):
    return [(out_n, f"{x}.bp", f"{x}.edp"), (out_p, f"{x}.bn", f"{x}.edn"),
            (f"{x}.edp", "nb", f"{x}.etp"), (f"{x}.edn", "nb", f"{x}.etn"),
            ("vcc", hp, f"{x}.fp"), ("vcc", hn, f"{x}.fn"),
            (f"{x}.gp", "nb", f"{x}.esp"), (f"{x}.gn", "nb", f"{x}.esn"),
            (f"{x}.cp", f"{x}.gp", tap), (f"{x}.cn", f"{x}.gn", tap),
            (out_p, f"{x}.ncb", f"{x}.cp"), (out_n, f"{x}.ncb", f"{x}.cn"),
            (f"{x}.dcr", f"{x}.dcr", f"{x}.dcb"), (f"{x}.dcb", "nb", f"{x}.ecb")]


def summer_pairs(x, out_p, out_n, tap):
    devices = summer(x, out_p, out_n, tap)
    return devices[0:2] + devices[8:12]


def steer(x, ip, i_n):
    return [("vcc", "vcc", f"{x}.vb1"), (f"{x}.vb1", f"{x}.vb1", f"{x}.vb2"),
            (ip, f"{x}.vb1", f"{x}.xp"), (i_n, f"{x}.vb1", f"{x}.xn")]


# list sg13_lv devices as (drain, source)
def steer_mos(x, iref, bits, switch):
    devices = [(iref, "0"), (f"{x}.sf", "0"), (f"{x}.xp", f"{x}.sf"), (f"{x}.vb2", "0")]
    for k in range(bits):
        devices += [(f"{x}.s{k}", "0"), (f"{x}.xp", f"{x}.s{k}"), (f"{x}.xn", f"{x}.s{k}"),
                    (f"{x}.{switch}{k}b", "0"), ("vddl", f"{x}.{switch}{k}b")]
    return devices


def tap_mos(x, iref, tap):
    devices = [(iref, "0"), (tap, f"{x}.x")]
    for k in range(5):
        devices += [(f"{x}.s{k}", "0"), (f"{x}.x", f"{x}.s{k}"), ("vddl", f"{x}.s{k}"),
                    (f"{x}.h{k}b", "0"), ("vddl", f"{x}.h{k}b"), (f"{x}.h{k}d", "0"), ("vddl", f"{x}.h{k}d")]
    return devices


def stress_checks(npns, pairs=(), mosfets=()):
    """Control lines that keep the worst stress seen after the vector `after` turns true."""
    lines = []

    # check every npn13G2
    for c, b, e in npns:
        lines.append(f"let t = maximum(({node(c)}-{node(e)})*after)\nif t > vce_worst\n  let vce_worst = t\nend")
        lines.append(f"let t = maximum(({node(b)}-{node(c)})*after)\nif t > vbc_worst\n  let vbc_worst = t\nend")

    # check the switching pairs
    for c, b, e in pairs:
        lines.append(f"let t = maximum(({node(b)}-{node(c)})*after)\nif t > vbc_pair\n  let vbc_pair = t\nend")

    # check every sg13_lv device
    for d, s in mosfets:
        lines.append(f"let t = maximum(abs({node(d)}-{node(s)})*after)\nif t > vds_worst\n  let vds_worst = t\nend")
    return "\n".join(lines)
