# Flattened device limit checks

from benches.generate.deck import ROOT

FRONTEND_FILES = ["cells/ctle_stage.spice", "cells/boost_dac.spice", "cells/bias.spice", "blocks/rx_frontend.spice"]
FRONTEND_NODES = "padp padn outp outn cal b0 b1 b2 ibc irb vddl vcc 0"
BIAS_NODES = "iref ibias ibc irb it0 it1 it2 ih0 ih1 ih2 idl vddl vcc 0"


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in (ROOT / path).read_text(encoding="utf-8").splitlines():
            # drop comments
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue

            # sort the cards into their subcircuits
            tokens = line.split()
            if tokens[0].lower() == ".subckt":
                current = tokens[1]
                subcircuits[current] = {"ports": [t for t in tokens[2:] if "=" not in t], "lines": []}
            elif tokens[0].lower() == ".ends":
                current = None
            elif current:
                subcircuits[current]["lines"].append(tokens)
    return subcircuits


def flatten(subcircuits, name, prefix, mapping, devices):
    """Append every npn13G2 as ("npn", [c, b, e]) and every sg13_lv device as ("lv", [d, g, s, b])."""
    for tokens in subcircuits[name]["lines"]:
        instance = tokens[0].lower()
        if not instance.startswith("x"):
            continue

        # map the instance's nodes to the top level
        def node(n):
            if n in mapping:
                return mapping[n]
            if n in ("0", "gnd"):
                return "0"
            return prefix + n
        arguments = [t for t in tokens[1:] if "=" not in t]
        model, nodes = arguments[-1], arguments[:-1]

        # descend into subcircuits, keep the devices
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], [node(n) for n in nodes]))
            flatten(subcircuits, model, prefix + instance + ".", inner, devices)
        elif model == "npn13G2":
            devices.append(("npn", [node(n) for n in nodes[:3]]))
        elif model.startswith("sg13_lv"):
            devices.append(("lv", [node(n) for n in nodes[:4]]))
    return devices


def limit_checks(subcircuits, name, prefix, top_nodes):
    mapping = dict(zip(subcircuits[name]["ports"], top_nodes.split()))
    devices = flatten(subcircuits, name, prefix, mapping, [])
    voltage = lambda n: "0" if n == "0" else f"v({n})"
    lines = []
    seen = set()

    def check(kind, expression):
        if (kind, expression) in seen:
            return
        seen.add((kind, expression))
        lines.append(f"  let lim_t = vecmax({expression})")
        lines.append(f"  if lim_t > lim_{kind}\n    let lim_{kind} = lim_t\n  end")

    # check V_CE and forward V_BC of each npn13G2, V_DS, V_GS, V_GD and V_DB of each MOSFET
    for kind, nodes in devices:
        if kind == "npn":
            c, b, e = nodes
            check("vce", f"{voltage(c)}-{voltage(e)}")
            if b != c:
                check("vbc", f"{voltage(b)}-{voltage(c)}")
        else:
            d, g, s, bulk = nodes
            for high, low in ((d, s), (g, s), (g, d), (d, bulk)):
                if high != low:
                    check("vds", f"abs({voltage(high)}-{voltage(low)})")
    return "\n".join(lines)


def frontend_checks():
    # check the front end and its bias
    subcircuits = read_subcircuits(FRONTEND_FILES)
    frontend = limit_checks(subcircuits, "rx_frontend", "xfe.", FRONTEND_NODES)
    bias = limit_checks(subcircuits, "bias", "xb.", BIAS_NODES)
    print(f"front end: {frontend.count('lim_t =') + bias.count('lim_t =')} limit checks")
    return frontend + "\n" + bias
