# Device limits of the lane's blocks

import argparse
import os
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

from benches.rig import without_self_heating
from model import limits, spice

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["frontend", "clocking"]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STANDARD_CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
LABELS = {"vce": "V_CE", "vbc": "forward V_BC", "vds": "|V_DS|", "vgs": "|V_GS|", "vgd": "|V_GD|", "vdb": "|V_DB|"}

# The deserialiser's and divider's latches store on transmission gates, so their inner nodes float in DC and the
# operating point fails. They are held at 0 V through it and take their state from the clocks, as in the lane.
DYNAMIC_CELLS = ("cmos_deser", "cmos_div")

# Find the start state by a transient one step long, because an op analysis ignores the .ic that the dynamic
# cells need.
START = "tran 1p 1p"

# Leave out the start of a deck whose blocks begin from forced states (the divider and those floating nodes).
SETTLE = {"clocking": 1e-9}

OUTPUT = threading.Lock()


def say(text):
    with OUTPUT:
        print(text, flush=True)


def corner_header(name):
    """The kit's model sections, temperature and supplies of one corner of the locked limits."""
    table = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in table["corner"]}
    if name not in corners:
        raise SystemExit(f"limits: corner {name} is not in signoff/lane.limits.toml ({', '.join(corners)})")
    corner = corners[name]
    process = corner["process"]
    passive = {"tt": "typ"}.get(process, None)
    sections = [("cornerMOSlv", f"mos_{process}"), ("cornerMOShv", f"mos_{process}"),
                ("cornerRES", f"res_{corner.get('res', passive)}"), ("cornerCAP", f"cap_{corner.get('cap', passive)}"),
                ("cornerHBT", f"hbt_{corner.get('hbt', passive)}"), ("cornerDIO", f"dio_{process}")]
    if any(section.endswith("_None") for _, section in sections):
        raise SystemExit(f"limits: corner {name} does not name its passive and HBT corners")
    lines = [f".lib {MODELS / library}.lib {section}" for library, section in sections]
    lines += [f".include {MODELS / 'sg13g2_bondpad.lib'}", f".include {STANDARD_CELLS}", ".option seed=1 warn=1",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines)


def signoff_header():
    """The header and netlist that signoff gives a command bench, when it runs this one."""
    if not os.environ.get("SIGNOFF_HEADER"):
        return None
    corner = spice.Corner()
    return corner.header, corner.netlist, corner.name, corner.folder


def dynamic_state(devices):
    """Initial conditions of 0 V on every inner node of the cells that store on floating nodes."""
    nodes = set()
    for device in devices:
        for depth, model in enumerate(device.chain):
            if model in DYNAMIC_CELLS:
                prefix = ".".join(device.name.split(".")[:depth + 1]) + "."
                nodes.update(node for node in device.nodes if node.startswith(prefix))
    entries = [f"v({node})=0" for node in sorted(nodes)]
    return "\n".join(("+ " if index else ".ic ") + " ".join(entries[index:index + 8])
                     for index in range(0, len(entries), 8))


def saved_nodes(devices):
    """A .save card of every node that a checked device touches, which keeps the raw files small."""
    nodes = sorted({node for device in devices for node in device.nodes if node != "0"})
    return "\n".join(("+ " if index else ".save ") + " ".join(f"v({node})" for node in nodes[index:index + 8])
                     for index in range(0, len(nodes), 8))


def deck_path(deck, source=None):
    """A stress deck's file: benches/stress/DECK.sp, or a rewritten copy of it that a caller names."""
    return Path(source) if source is not None else ROOT / "benches" / "stress" / f"{deck}.sp"


def build(deck, header, devices, block, extra="", source=None):
    """The deck behind the corner's header, with its includes made absolute and its control block replaced."""
    lines = deck_path(deck, source).read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            if not (ROOT / words[1]).exists():
                raise SystemExit(f"limits: {deck} includes {words[1]}, which does not exist (make build)")
            line = f".include {ROOT / words[1]}"
        body.append(line)
    text = "\n".join([lines[0], header, dynamic_state(devices), saved_nodes(devices), extra] + body) + "\n"
    return text[:text.index(".control")] + block


def flatten(deck, library, source=None):
    text = limits.read_deck(deck_path(deck, source), search=[ROOT])
    return limits.devices(text, libraries=[library])


def cases(deck, text=None, source=None):
    """Each case of a deck's control block: its name, the parameter changes that lead to it and its analysis.

    A case ends at each `write NAME.raw`, and its parameters are every alterparam before that line.
    """
    text = text if text is not None else deck_path(deck, source).read_text()
    block = text[text.index(".control") + len(".control"):text.index(".endc")]
    found, changes, analysis = [], [], None
    for line in block.splitlines():
        line = line.strip()
        words = line.split()
        if not words or line.startswith("*") or words[0] == "reset":
            continue
        if words[0] == "alterparam":
            changes.append(line)
        elif words[0] in ("tran", "op"):
            analysis = line
        elif words[0] == "write" and len(words) == 2 and words[1].endswith(".raw") and analysis:
            found.append((words[1][:-4], list(changes), analysis))
        else:
            raise SystemExit(f"limits: {deck}: the control line '{line}' is not a case step")
    if not found:
        raise SystemExit(f"limits: {deck}: no case writes a raw file")
    return found


def control(changes, lines):
    return "\n".join([".control"] + changes + (["reset"] if changes else []) + lines + [".endc", ".end", ""])


def ngspice(folder, name):
    """Run one deck in batch mode with no wall-clock limit; return its exit code and log."""
    with open(folder / f"{name}.log", "w") as handle:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    return code, (folder / f"{name}.log").read_text(errors="replace")


def simulate(deck, case, headers, devices, folder, source=None):
    name, changes, analysis = case
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("*.raw")) + list(folder.glob("*.ns")):
        stale.unlink()
    if not (folder / ".spiceinit").exists():
        osdi = [f"osdi {KIT / 'libs.tech' / 'ngspice' / 'osdi' / model}.osdi" for model in OSDI]
        (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck"] + osdi) + "\n")
    heated, unheated = headers

    # Find the operating point without self-heating first and start the run from it. With self-heating on,
    # ngspice's operating point of the front end with the slicers fails at tt and ss (its temperature limiter
    # gets NaN), and a start state found for one code does not carry the others.
    say(f"limits: {deck} {name}: start state without self-heating in {folder}")
    (folder / "start.sp").write_text(build(deck, unheated, devices, control(changes, [START, "wrnodev start.ns"]),
                                           source=source))
    code, log = ngspice(folder, "start")
    if code != 0 or not (folder / "start.ns").exists():
        return [], [f"{name}: start state without self-heating failed (exit {code})"] + spice.log_errors(log)[:5]
    nodeset = [line.replace(".ic ", ".nodeset ", 1) for line in (folder / "start.ns").read_text().splitlines()
               if line.startswith(".ic ")]
    (folder / "nodeset.ns").write_text("\n".join(nodeset) + "\n")

    # run the case with the kit's model
    (folder / "run.sp").write_text(build(deck, heated, devices, control(changes, [analysis, f"write {name}.raw"]),
                                         extra=f".include {folder / 'nodeset.ns'}", source=source))
    say(f"limits: {deck} {name}: ngspice in {folder}")
    code, log = ngspice(folder, "run")
    warnings = limits.range_warnings(log)
    errors = [f"{name}: {line}" for line in spice.log_errors(log) if "has exceeded" not in line]
    if code != 0:
        errors.insert(0, f"{name}: ngspice exit {code}")
    say(f"limits: {deck} {name}: done, {len(warnings)} range warnings, {len(errors)} errors")
    return warnings, errors


def block_of(device, cells):
    """The leaf cell that holds a device, or the bench for the deck's own devices."""
    return next((name for name in device.chain if name in cells), "bench")


def measure(deck, folder, devices, cells):
    """Worst values of each block over every case that the deck wrote."""
    records = sorted(folder.glob("*/*.raw"))
    if not records:
        raise limits.LimitError(f"{deck} wrote no raw file")
    blocks = {}
    for device in devices:
        blocks.setdefault(block_of(device, cells), []).append(device)
    table = {}
    for case in records:
        record = limits.read_raw(case)
        print(f"limits: {deck}: {case.stem}, {len(record.time)} points, {len(devices)} devices, "
              f"from {SETTLE.get(deck, 0.0) * 1e9:g} ns", flush=True)
        for block, members in blocks.items():
            for (kind, quantity), item in limits.worst(members, record, SETTLE.get(deck)).items():
                key = (block, quantity)
                if key not in table or item.value > table[key][0].value:
                    table[key] = (item, case.stem)
    return table


def report(table, deck):
    print(f"\n{deck}")
    print(f"{'block':<12} {'quantity':<13} {'worst':>8} {'limit':>6}  {'device':<34} {'case':<5} {'time':>8}")
    for block in sorted({block for block, _ in table}):
        for quantity in LABELS:
            if (block, quantity) not in table:
                continue
            item, case = table[(block, quantity)]
            flag = "  over" if item.value > item.limit else "  within 0.1 V" if item.value > item.limit - 0.1 else ""
            print(f"{block:<12} {LABELS[quantity]:<13} {item.value:>7.3f}V {item.limit:>5.1f}V  {item.device:<34} "
                  f"{case:<5} {item.time * 1e9:>6.3f}ns{flag}")


def main():
    parser = argparse.ArgumentParser(description="worst device voltages of the lane's blocks at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ff"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--decks", nargs="*", default=DECKS)
    parser.add_argument("--no-self-heating", action="store_true", help="run the cases with selft=0, as the lane does")
    arguments = parser.parse_args()

    # write the corner's header, with and without self-heating
    under_signoff = signoff_header()
    if under_signoff:
        header, netlist, corner, out = under_signoff
        cells_line = f"\n.include {netlist}"
    else:
        corner = arguments.corner
        out = Path(arguments.out or ROOT / "build" / "limits" / corner).resolve()
        out.mkdir(parents=True, exist_ok=True)
        header = out / "header.spice"
        header.write_text(corner_header(corner) + "\n")
        cells_line = ""
    out = Path(out)
    unheated = without_self_heating(SimpleNamespace(header=Path(header), folder=out))
    headers = (f".include {header}{cells_line}", f".include {unheated}{cells_line}")
    if arguments.no_self_heating:
        headers = (headers[1], headers[1])
    cells = {path.stem for path in (ROOT / "cells").glob("*.spice")}
    library = STANDARD_CELLS.read_text(errors="replace")
    heating = "off" if arguments.no_self_heating else "on"
    print(f"limits: corner {corner}, decks {', '.join(arguments.decks)}, self-heating {heating}", flush=True)

    # flatten each deck, then run two cases at a time
    devices = {deck: flatten(deck, library) for deck in arguments.decks}
    runs = [(deck, case) for deck in arguments.decks for case in cases(deck)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda run: simulate(run[0], run[1], headers, devices[run[0]],
                                                     out / run[0] / run[1][0]), runs))

    # measure and report
    failures, worst, warnings = [], {}, 0
    for (deck, case), (found, errors) in zip(runs, results):
        warnings += len(found)
        failures += [f"{deck}: range warning: {line}" for line in found]
        failures += [f"{deck}: {line}" for line in errors]
    for deck in arguments.decks:
        try:
            table = measure(deck, out / deck, devices[deck], cells)
        except limits.LimitError as error:
            failures.append(f"{deck}: {error}")
            continue
        report(table, deck)
        for (block, quantity), (item, _) in table.items():
            if item.value > item.limit:
                failures.append(f"{deck}: {item.device} {LABELS[quantity]} {item.value:.3f} V over {item.limit} V")
            group = "lv" if quantity in ("vds", "vgs", "vgd", "vdb") else quantity
            worst[group] = max(worst.get(group, -9.0), item.value)

    # print the figures and the failures
    print()
    print(f"vce_max_v = {worst.get('vce', float('nan')):.4f}")
    print(f"vbc_forward_max_v = {worst.get('vbc', float('nan')):.4f}")
    print(f"lv_max_v = {worst.get('lv', float('nan')):.4f}")
    print(f"range_warnings = {warnings}")
    for line in failures[:40]:
        print(f"limits: FAIL {line}")
    if len(failures) > 40:
        print(f"limits: FAIL and {len(failures) - 40} more")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
