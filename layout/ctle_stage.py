# Peaking stage layout

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
PORTS = "inp inn outp outn cal ibias ifb vcc gnd".split()

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "topmetal1": (126, 0), "m2.label": (10, 25), "m2.pin": (10, 2)}

VIA, STUB, TRACK, SUPPLY, PITCH = 0.19, 0.2, 0.3, 0.8, 0.7
LOOP = ("n1p", "n1n", "n2p", "n2n", "outp", "outn")
LOOP_GAP = 0.8
LOCAL_GAP = 1.2

# The degenerated emitters of G1 and of Gf's input pair must stay in the channel under the emitters row, because
# each femtofarad of wire there sets a zero that lifts the boost at the lowest code. They take the lowest pair
# tracks in this order, which keeps G1's seven stubs short.
LOCAL = ("xgf.eip", "xgf.ein", "e1p", "e1n")
SUPPLIES = ("gnd", "vcc")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ctle_stage")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Schematic connectivity

def flatten(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    subckts, body = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            body = subckts.setdefault(words[1], {"ports": words[2:], "lines": []})
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None:
            body["lines"].append(words)

    devices = {}

    def expand(name, nets, prefix):
        for words in subckts[name]["lines"]:
            pins = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            mapped = [nets.get(n, n if n in ("gnd", "vcc") else prefix + n) for n in pins[:-1]]
            if pins[-1] in subckts:
                expand(pins[-1], dict(zip(subckts[pins[-1]]["ports"], mapped)), prefix + words[0] + ".")
            else:
                devices[prefix + words[0]] = (pins[-1], mapped, params)

    expand("ctle_stage", {p: p for p in subckts["ctle_stage"]["ports"]}, "")
    return devices


SCHEMATIC = flatten(ROOT / "cells/ctle_stage.spice")


def um(value):
    return float(value.rstrip("u"))


# Device templates

TEMPLATES = {}


def template(device):
    if device not in TEMPLATES:
        TEMPLATES[device] = draw_template(device)
    return TEMPLATES[device]


def draw_template(device):
    """Return the PCell, its pins as {terminal: [(x, y, layer)]} and whether it is drawn upside down."""
    model, nets, params = SCHEMATIC[device.split("#")[0]]
    flip = False
    if model == "npn13G2":
        nx = int(params.get("Nx", 1))
        cell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
        right = 0.925 + 1.85 * (nx - 1)
        pins = {"c": [(-0.45, 1.13, "m1")], "e": [((right - 0.925) / 2, 0.0, "m2")], "b": [(right - 0.45, -1.14, "m1")]}
    elif model == "rppd":
        w, length = um(params["w"]), um(params["l"])
        first, second = (goes_up(device, net) for net in nets[:2])
        segments = max(1, round(length / 9.9 + 0.49))
        while (first == second) != (segments % 2 == 0) or round(length * 1000 / segments) % 5:
            segments += 1
        flip = first if segments % 2 else first and second
        cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{length / segments:.3f}u", "b": 0,
                                                       "NumberOfSegments": segments, "SegmentConnection": "Serial",
                                                       "SegmentSpacing": f"{w + 0.18}u"})
        last = (segments - 1) * (w + 0.18) + w / 2
        end = length / segments + 0.28 if segments % 2 else -0.28
        pins = {"a": [(w / 2, -0.28, "m1")], "b": [(last, end, "m1")]}
    elif model == "cap_cmim":
        side = um(params["w"])
        cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
        pins = {"top": [(side / 2 - 0.8, side + 1.6, "m5")], "bot": [(side / 2 + 0.8, -0.3, "m5")]}
    else:
        kind = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
        w, length = um(params["w"]), um(params["l"])
        fingers = max(1, round(w / 5 + 0.49))
        pitch, height = length + 0.38, w / fingers
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{length}u", "ng": fingers})
        if kind == "pmosHV":
            # tie the well beside the last strip
            # Well and thick oxide are drawn as one box over device and tap, since a step in either is a notch.
            device, cell = cell, layout.create_cell(f"{device}_tied")
            tap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": f"{height}u"})
            right = fingers * pitch + 0.3
            cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
            cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(right + 0.6, 0)))
            for layer in ((31, 0), (44, 0)):
                cell.shapes(layout.layer(*layer)).insert(pya.DBox(-0.62, -0.62, right + 2.22, height + 0.62))
        strips = [0.15 + k * pitch for k in range(fingers + 1)]
        pins = {"s": [(x, height / 2, "m1") for x in strips[0::2]], "d": [(x, height / 2, "m1") for x in strips[1::2]],
                "g": [(0.34 + length / 2, height + 0.36, "m1")]}
        if kind == "pmosHV":
            pins["b"] = [(right + 1.1, height / 2, "m1")]
    return cell, pins, flip


TERMINALS = {"npn13G2": "cbe", "rppd": ("a", "b"), "cap_cmim": ("top", "bot")}


def terminals(model):
    return TERMINALS.get(model, "dgsb" if model == "sg13_hv_pmos" else "dgs")


def goes_up(device, net):
    """Tell whether a pin leaves its row upwards: by its row's rule, unless FLIP names the pin."""
    row = ROWS[row_index(device)][0]
    return (net in UP[row]) != (f"{device.split('#')[0]}:{net}" in FLIP)


# Placement and pins

placed = {}
pins = []


def place(name, x, y, mirror=False):
    """Place one drawn device with its box's bottom at y and its centre at x."""
    model, nets, params = SCHEMATIC[name.split("#")[0]]
    cell, pin_map, flip = template(name)
    shape = pya.DCplxTrans(1, 180 if mirror else 0, mirror != flip, 0, 0)
    bbox = cell.dbbox().transformed(shape)
    trans = pya.DCplxTrans(1, 0, False, snap(x - bbox.center().x), snap(y - bbox.bottom)) * shape
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    placed[name] = (model, trans, cell.dbbox().transformed(trans))
    for terminal, net in zip(terminals(model), nets):
        for px, py, layer in pin_map[terminal]:
            point = trans * pya.DPoint(px, py)
            pins.append({"device": name, "terminal": terminal, "net": net, "x": point.x, "y": point.y, "layer": layer})
    extra(model, params, trans, pin_map)


def extra(model, params, trans, pin_map):
    """Draw what the PCell leaves out: gate contacts, strip landings and the MIM top plate exit."""
    if model in ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_hv_pmos"):
        length = um(params["l"])
        fingers = max(1, round(um(params["w"]) / 5 + 0.49))
        height = um(params["w"]) / fingers
        pitch = length + 0.38
        gates = [0.34 + k * pitch for k in range(fingers)]
        shapes = [("poly", gates[0], height + 0.18, gates[-1] + length, height + 0.52),
                  ("m1", gates[0] - 0.05, height + 0.21, gates[-1] + length + 0.05, height + 0.51)]
        shapes += [("cont", g + length / 2 - 0.08, height + 0.26, g + length / 2 + 0.08, height + 0.42) for g in gates]
        shapes += [("m1", x - 0.145, height / 2 - 0.25, x + 0.145, height / 2 + 0.25)
                   for x in [0.15 + k * pitch for k in range(fingers + 1)]]
    elif model == "cap_cmim":
        side = um(params["w"])
        x = side / 2 - 0.8
        shapes = [("topmetal1", x - 0.82, side - 0.5, x + 0.82, side + 2.45),
                  ("m5", x - 0.45, side + 1.15, x + 0.45, side + 2.05), ("topvia1", x - 0.21, side + 1.39, x + 0.21, side + 1.81)]
    else:
        return
    for layer, x1, y1, x2, y2 in shapes:
        corner1, corner2 = trans * pya.DPoint(x1, y1), trans * pya.DPoint(x2, y2)
        box(layer, corner1.x, corner1.y, corner2.x, corner2.y)


# Rows from the top, each from the axis outwards: a centred device, then left and right pairs

def devices(name):
    model, nets, params = SCHEMATIC[name]
    return [f"{name}#{k}" for k in range(int(params.get("m", 1)))] if "m" in params else [name]


ROWS = [
    ("loads", "xl1.xcl", [("xl1.xrlp", "xl1.xrln"), ("xl2.xcl", "xl3.xcl"), ("xl2.xrlp", "xl2.xrln"),
                          ("xl3.xrlp", "xl3.xrln"), ("xrm1", "xrm2")]),
    ("peaking", None, [("xqc1p", "xqc1n"), ("xg2.xqp", "xg2.xqn"), ("xgf.xqop", "xgf.xqon"), ("xg3.xqp", "xg3.xqn"),
                       ("xgf.xqfp", "xgf.xqfn")]),
    ("emitters", "xgf.xrx", [("xq1nb", "xq1na"), ("xq1pa", "xq1pb"), ("xqdp", "xqdn"), ("xgf.xqip", "xgf.xqin"),
                             ("xg2.xrep", "xg2.xren"), ("xg3.xrep", "xg3.xren"), ("xgf.xqdp", "xgf.xqdn"),
                             ("xgf.xrcp", "xgf.xrcn")]),
    ("followers", "xcz1", [("xrz1", "xrz2"), ("xre1", None), ("xmt1p#0", "xmt1n#0"), ("xmt1p#1", "xmt1n#1"),
                           ("xgf.xmip", "xgf.xmin"), ("xqfnb", "xqfna"), ("xqfpa", "xqfpb"), ("xrcfp", "xrcfn"),
                           ("xccb", None)]),
    ("tails", None, [("xg2.xqt#0", "xg2.xqt#1"), ("xg3.xqt#0", "xg3.xqt#1"), ("xg2.xqt#2", "xg2.xqt#3"),
                     ("xg3.xqt#2", "xg3.xqt#3"), ("xg2.xqt#4", "xg2.xqt#5"), ("xg3.xqt#4", "xg3.xqt#5")]),
    ("tail resistors", None, [("xg2.xrt#0", "xg2.xrt#1"), ("xg3.xrt#0", "xg3.xrt#1"), ("xg2.xrt#2", "xg2.xrt#3"),
                              ("xg3.xrt#2", "xg3.xrt#3"), ("xg2.xrt#4", "xg2.xrt#5"), ("xg3.xrt#4", "xg3.xrt#5"),
                              ("xrtfp#0", "xrtfn#0"), ("xrtfp#1", "xrtfn#1"), ("xgf.xrtp", "xgf.xrtn"),
                              ("xrrg", "xrcb3")]),
    ("bias", None, [("xqtfp#0", "xqtfn#0"), ("xqtfp#1", "xqtfn#1"), ("xgf.xqtp", "xgf.xqtn"), ("xqrg", "xqcb3"),
                    ("xqcb1", "xrcb1")]),
    ("mirror", None, [("xmg", "xmcal1"), ("xmpd", "xmpm"), ("xrcb2", "xmcal2")]),
    ("calibration", None, [("xrd1", "xrcal"), ("xrd2", None)]),
]

# Nets whose pins leave a row upwards; every other pin leaves downwards
UP = {
    "loads": {"t1", "t2", "vcc"},
    "peaking": {"n1p", "n1n", "n2p", "n2n", "outp", "outn", "vcc"},
    "emitters": {"c1p", "c1n", "xg2.ep", "xg2.en", "xg3.ep", "xg3.en", "xgf.dp", "xgf.dn", "vcc", "dummy", "xgf.fp",
                 "xgf.fn", "xgf.ctp", "xgf.ctn"},
    "followers": {"e1p", "e1n", "fp", "fn", "xgf.eip", "xgf.ein"},
    "tails": {"xg2.tail", "xg3.tail"},
    "tail resistors": {"xg2.et", "xg3.et", "etfp", "etfn", "xgf.etp", "xgf.etn", "erg", "ecb"},
    "bias": {"ctfp", "ctfn", "xgf.ctp", "xgf.ctn", "pg", "cb2", "vcb", "etfp", "etfn", "xgf.etp", "xgf.etn", "erg", "ecb",
             "vcc"},
    "mirror": {"gn", "pg", "vcc", "cb2", "dummy", "calb", "cal"},
    "calibration": {"vcc", "dummy", "calb"},
}

# Pins that leave against their row's rule
FLIP = {"xrm1:vcc", "xrm2:vcc"}

GAP, MARGIN = 1.0, 1.0


def row_devices(center, pairs):
    return ([center] if center else []) + [n for pair in pairs for n in pair if n]


def partner(net):
    """Name the other half of a differential net, or None."""
    if net.endswith("p"):
        return net[:-1] + "n"
    if net.endswith("n"):
        return net[:-1] + "p"
    return None


def net_of(track):
    return track.split("#")[0]


def channel_nets():
    """List the tracks of each channel, channel k lying above row k, from the top track down.

    Nets reached only from the row above take the upper tracks and nets reached only from below the lower ones,
    so that two stubs at one x from opposite sides never overlap. Each differential pair takes two adjacent
    tracks between two ground shields (gnd#k), so that its halves see the same neighbours and no other signal.
    """
    sides = [defaultdict(set) for _ in range(len(ROWS) + 1)]
    for index, (name, center, pairs) in enumerate(ROWS):
        for device in row_devices(center, pairs):
            model, connections, params = SCHEMATIC[device.split("#")[0]]
            for net in connections[:len(terminals(model))]:
                if goes_up(device, net):
                    sides[index][net].add("below")
                else:
                    sides[index + 1][net].add("above")
    order = []
    for group in sides:
        group["gnd"] |= set()
        ranks = ([], ["above"], ["above", "below"], ["below"])
        tracks = []
        for rank in ranks:
            nets = sorted(net for net in group if sorted(group[net]) == rank)
            pairs = [net for net in nets if net.endswith("p") and partner(net) in group]
            pairs.sort(key=lambda net: LOCAL.index(net) if net in LOCAL else -1)
            for net in pairs:
                if sorted(group[net] | group[partner(net)]) != rank:
                    raise SystemExit(f"ctle_stage: {net} and {partner(net)} reach the channel from different sides")
            halves = set(pairs) | {partner(net) for net in pairs}
            tracks += [net for net in nets if net in SUPPLIES]

            # The n half takes the upper track, which offsets the top-plate exit that every load MIM adds
            # to its p net.
            for net in pairs:
                tracks += ["gnd#", partner(net), net, "gnd#"]
            tracks += [net for net in nets if net not in SUPPLIES and net not in halves]
        merged = []
        for track in tracks:
            if not (track == "gnd#" and merged and merged[-1] == "gnd#"):
                merged.append(track)
        count = iter(range(1, len(merged) + 1))
        order.append([f"gnd#{next(count)}" if track == "gnd#" else track for track in merged])
    return order


def gap(upper, lower):
    """Space two neighbouring tracks, twice as far on either side of a peaking loop node, three times beside an emitter.

    The wider gap takes about a fifth off each loop node's wiring, which sets the loop's R*C together with the
    load MIMs. At the emitters it also cuts the coupling between the two halves, which counts twice differentially.
    """
    if upper in LOCAL or lower in LOCAL:
        return LOCAL_GAP
    return LOOP_GAP if upper in LOOP or lower in LOOP else PITCH - TRACK


def track_width(track):
    return SUPPLY if track in SUPPLIES else TRACK


def draw_rows(channels):
    """Place the rows from the top down under their channels; return each channel's track heights."""
    y, heights = 0.0, []
    for index, (name, center, pairs) in enumerate(ROWS + [(None, None, [])]):
        tracks = {}
        y -= MARGIN
        previous = None
        for track in channels[index] or ["gnd"]:
            y -= track_width(track) / 2 + (gap(previous, track) if previous else 0.0)
            tracks[track] = y
            y -= track_width(track) / 2
            previous = track
        y -= PITCH - TRACK
        heights.append(tracks)
        y -= MARGIN
        if name is None:
            break
        boxes = {}
        for device in row_devices(center, pairs):
            boxes[device] = template(device)[0].dbbox()
        bottom = y - max(b.height() for b in boxes.values())
        edge = boxes[center].width() / 2 if center else 0.0
        if center:
            place(center, 0.0, bottom)
        for left, right in pairs:
            width = max(boxes[d].width() for d in (left, right) if d)
            x = edge + GAP + width / 2
            place(left, -x, bottom, mirror=True)
            if right:
                place(right, x, bottom)
            edge = x + width / 2
        y = bottom
    return heights


def stack(x, y, layer_from, layer_to):
    """Stack vias from one metal up to another with small landings between."""
    order = ["m1", "m2", "m3", "m4", "m5"]
    vias = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}
    for lower in order[order.index(layer_from):order.index(layer_to)]:
        square(vias[lower], x, y, VIA)
        upper = order[order.index(lower) + 1]
        if upper == layer_to:
            continue
        if upper == "m2":
            box("m2", x - 0.3, y - 0.125, x + 0.3, y + 0.125)
        else:
            square(upper, x, y, 0.4)


def extent():
    """Left and right edges of the placed devices."""
    return min(b.left for _, _, b in placed.values()), max(b.right for _, _, b in placed.values())


def row_index(device):
    return next(k for k, (name, center, pairs) in enumerate(ROWS) if device in row_devices(center, pairs))


def draw_stubs(heights):
    """Run every pin up or down on Metal3 to its net's track."""
    spans, landings = defaultdict(list), defaultdict(list)
    stubs = []
    for pin in pins:
        index = row_index(pin["device"])
        channel = index if goes_up(pin["device"], pin["net"]) else index + 1
        track = heights[channel][pin["net"]]
        x, y = pin["x"], pin["y"]
        if pin["layer"] == "m5":
            stack(x, y, "m3", "m5")
        else:
            stack(x, y, pin["layer"], "m3")
        low, high = sorted((y, track))
        box("m3", x - STUB / 2, low - 0.15, x + STUB / 2, max(high + 0.15, low + 0.6))
        near = [v for v in landings[(channel, pin["net"])] if abs(v - x) < 0.45]
        if near:
            box("m3", min(near[0], x) - STUB / 2, track - 0.15, max(near[0], x) + STUB / 2, track + 0.15)
        else:
            square("via2", x, track, VIA)
            landings[(channel, pin["net"])].append(x)
        spans[(channel, pin["net"])].append(x)
        stubs.append((x, low - 0.15, high + 0.15, pin["net"], pin["device"], STUB / 2))
    return spans, stubs


def check_stubs(stubs):
    """Stop on two Metal3 shapes of different nets closer than the Metal3 space."""
    stubs = sorted(stubs)
    clashes = []
    for i, (x, low, high, net, device, half) in enumerate(stubs):
        for other in stubs[i + 1:]:
            if other[0] - x >= 0.4 + 0.21:
                break
            near = other[0] - other[5] < x + half + 0.21
            if near and other[3] != net and other[1] < high + 0.21 and low < other[2] + 0.21:
                clashes.append(f"{device}:{net} and {other[4]}:{other[3]} at x={x:.2f}")
    return clashes


def spread_locals(users):
    """List the nets that must stay in one channel but reach more than one."""
    return [f"{net} in channels {users[net]}" for net in LOCAL if len(users.get(net, [])) > 1]


def spine_sides(users, spans):
    """Give each net that uses more than one channel its Metal4 spines, outwards from the rows.

    A differential pair takes the same slot on both sides, the half whose pins lie further left on the left.
    Single nets go outside the pairs, one slot further out, so that every pair spine has mirrored neighbours.
    """
    left, right = extent()
    left, right = left - 1.5, right + 1.5
    slots = {"left": 0.0, "right": 0.0}

    def take(side, step):
        offset = slots[side] + step / 2
        slots[side] += step
        return left - offset if side == "left" else right + offset

    def mean(net):
        xs = [x for c in users[net] for x in spans.get((c, net), [])]
        return sum(xs) / len(xs) if xs else 0.0

    # supplies on both sides
    spines = {net: [take("left", 1.6), take("right", 1.6)] for net in SUPPLIES}

    # pairs in mirrored slots
    spread = [net for net in sorted(users) if net not in spines and len(users[net]) > 1]
    pairs = sorted({min(net, partner(net)) for net in spread if partner(net) in users})
    for first in pairs:
        second = partner(first)
        slots["left"] = slots["right"] = max(slots.values())
        outer = {"left": take("left", 1.2), "right": take("right", 1.2)}
        near, far = ("left", "right") if mean(first) <= mean(second) else ("right", "left")
        spines[first], spines[second] = [outer[near]], [outer[far]]

    # single nets beyond an empty slot
    slots["left"] = slots["right"] = max(slots.values()) + 1.2
    for net in spread:
        if net not in spines:
            spines[net] = [take("left" if mean(net) < 0 else "right", 1.2)]
    return spines


def track_span(channel, track, tracks, spans, spines):
    """Return the ends of one track: a shield runs between the ground spines, a pair's halves over mirrored spans."""
    if track != net_of(track):
        return min(spines["gnd"]), max(spines["gnd"])
    xs = list(spans.get((channel, track), [])) + spines.get(track, [])
    if partner(track) in tracks:
        xs += [-x for x in spans.get((channel, partner(track)), []) + spines.get(partner(track), [])]
    return (min(xs), max(xs)) if xs else None


def draw_tracks(heights, spans):
    """Draw each track over its stubs and out to its spine when the net uses more than one channel.

    The two tracks of a pair cover mirrored spans, each the hull of its own ends and its partner's mirrored
    ones, so that both halves carry the same length of wire.
    """
    users = defaultdict(list)
    for channel, tracks in enumerate(heights):
        for net in tracks:
            if spans.get((channel, net)) or net == "gnd":
                users[net].append(channel)
    for problem in spread_locals(users):
        raise SystemExit(f"ctle_stage: {problem}, which would need a spine")
    spines = spine_sides(users, spans)

    # signal and supply tracks
    for channel, tracks in enumerate(heights):
        for track, y in tracks.items():
            span = track_span(channel, track, tracks, spans, spines)
            if not span:
                continue
            half = track_width(track) / 2
            box("m2", span[0] - 0.3, y - half, span[1] + 0.3, y + half)
            for x in spines.get(net_of(track), []):
                stack(x, y, "m2", "m4")

    # spines
    for net, xs in spines.items():
        ys = [y for tracks in heights for track, y in tracks.items() if net_of(track) == net]
        half = 0.6 if net in SUPPLIES else 0.2
        for x in xs:
            box("m4", x - half, min(ys) - 0.3, x + half, max(ys) + 0.3)
    return spines


def draw_taps(heights):
    """Tap the substrate under the ground track of every channel."""
    left, right = extent()
    for tracks in heights:
        y = tracks["gnd"]
        cell = layout.create_cell("ptap1", "SG13_dev", {"w": f"{snap(right - left):.3f}u", "l": "0.6u"})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(left), snap(y - 0.3))))
        x = left + 0.5
        while x < right - 0.4:
            square("via1", x, y, VIA)
            x += 0.6


def draw_labels(heights, spans, spines):
    """Label every port on its Metal2 track."""
    for net in PORTS:
        channel, xs = next(((c, xs) for (c, n), xs in sorted(spans.items()) if n == net), (None, None))
        if net in spines:
            x, channel = spines[net][0], next(c for c, t in enumerate(heights) if net in t)
        elif channel is None:
            raise SystemExit(f"ctle_stage: port {net} has no track")
        else:
            x = xs[0]
        y = heights[channel][net]
        top.shapes(layout.layer(*LAYERS["m2.label"])).insert(pya.DText(net, x, y))
        box("m2.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/gds/ctle_stage.gds"))
    parser.add_argument("--plot")
    args = parser.parse_args()

    # place rows under their channels
    print("ctle_stage: placing devices")
    channels = channel_nets()
    heights = draw_rows(channels)
    print(f"ctle_stage: {len(placed)} devices in {len(ROWS)} rows, {sum(len(c) for c in channels)} tracks")

    # run stubs and tracks
    spans, stubs = draw_stubs(heights)
    spines = draw_tracks(heights, spans)
    clashes = check_stubs(stubs)
    for clash in clashes:
        print("ctle_stage: stub clash", clash)
    draw_taps(heights)
    draw_labels(heights, spans, spines)

    # write the GDS
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            cell.prune_cell()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    bbox = top.dbbox()
    print(f"ctle_stage: wrote {args.out}, {bbox.width():.1f} x {bbox.height():.1f} um")
    if clashes:
        raise SystemExit(1)

    # render the top view
    if args.plot:
        view = pya.LayoutView()
        view.load_layout(args.out, False)
        view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
        view.max_hier()
        view.zoom_fit()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
        view.save_image(args.plot, 800, round(800 * bbox.height() / bbox.width()))
        print(f"ctle_stage: wrote {args.plot}")


if __name__ == "__main__":
    main()
