# Supply current by block

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from model import spice

ASSEMBLIES = ("rx_lane", "rx_frontend", "slicer", "cml_div", "cml_demux4")
SUPPLIES = ("vcc", "vddl")
TOP_INSTANCE = "xlane"
TOP_ASSEMBLY = "rx_lane"
WORD_PERIOD = 3.2e-9
WINDOW_START = 4e-9
WINDOW_WORDS = 2
# (maximum step, solver) of each attempt at the lane bench's 4 ps step. With the meters in place KLU's true gmin
# stepping failed at tt where Sparse's converged, so Sparse comes first and the lane bench's KLU second.
ATTEMPTS = ((4e-12, "sparse"), (4e-12, "klu"))


class PowerError(RuntimeError):
    """A lane deck, netlist or record from which the block currents cannot be taken."""


# Netlist text

def logical_lines(text):
    """Lines of a SPICE file with every continuation joined to the line it continues."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subckt_names(text):
    return [line.split()[1] for line in logical_lines(text) if line.lower().startswith(".subckt")]


def instance_parts(line):
    """Name, nodes, subcircuit and parameters of an X line."""
    words = line.split("$")[0].split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if len(plain) < 3:
        raise PowerError(f"unreadable instance line: {line.strip()}")
    last = plain[-1]
    return words[0], words[1:last], words[last], words[last + 1:]


def meter_assembly(text, cells):
    """The assembly file with every leaf-cell instance fed through a 0 V source on each of its supply nodes.

    Returns (text, meters) where meters lists (subcircuit, instance, cell, supply, source name).
    """
    lines, meters, inside = [], [], None
    for line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = line.split()[1]
        elif lowered.startswith(".ends"):
            inside = None
        if inside is None or not lowered.startswith("x"):
            lines.append(line)
            continue
        name, nodes, cell, parameters = instance_parts(line)
        if cell not in cells:
            lines.append(line)
            continue

        # move each supply node of the instance behind its own meter
        fed = []
        for supply in SUPPLIES:
            if supply in nodes:
                source = f"vm_{name}_{supply}"
                nodes = [f"{supply}_{name}" if node == supply else node for node in nodes]
                fed.append(f"{source} {supply} {supply}_{name} 0")
                meters.append((inside, name, cell, supply, source))
        lines += fed + [" ".join([name, *nodes, cell, *parameters])]
    return "\n".join(lines) + "\n", meters


def assembly_instances(text):
    """(subcircuit, instance, assembly) for every instance of an assembly inside another."""
    found, inside = [], None
    for line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = line.split()[1]
        elif lowered.startswith(".ends"):
            inside = None
        elif inside and lowered.startswith("x"):
            name, _, cell, _ = instance_parts(line)
            if cell in ASSEMBLIES:
                found.append((inside, name, cell))
    return found


def meter_paths(meters, children, top_instance=TOP_INSTANCE, top=TOP_ASSEMBLY):
    """Every meter of the hierarchy under the top instance, as (instance path, cell, supply, ngspice vector)."""
    paths = []

    def walk(prefix, assembly, depth):
        if depth > len(ASSEMBLIES):
            raise PowerError("the assemblies include each other in a loop")
        for inside, name, cell, supply, source in meters:
            if inside == assembly:
                paths.append((f"{prefix}.{name}", cell, supply, f"i(v.{prefix}.{source})"))
        for inside, name, child in children:
            if inside == assembly:
                walk(f"{prefix}.{name}", child, depth + 1)

    walk(top_instance, top, 0)
    if not paths:
        raise PowerError(f"no leaf cell found under {top}")
    return paths


# Deck

_INCLUDE = re.compile(r"^\.include\s+(\S+)", re.I)
_TRAN = re.compile(r"^(\s*tran\s+\S+\s+)(\S+)(.*)$", re.I)


def metered_deck(lane_deck, folder, stop, max_step):
    """The lane bench's own deck, cut to stop, with its assemblies metered and only the supply currents written.

    Returns (deck, metered paths). The metered assembly files are written into folder.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = logical_lines(lane_deck)
    includes = [Path(match[1]) for match in map(_INCLUDE.match, lines) if match]
    cells = set()
    for path in includes:
        if path.stem not in ASSEMBLIES:
            if not path.exists():
                raise PowerError(f"{path} is missing")
            cells.update(subckt_names(path.read_text()))
    if not cells:
        raise PowerError("the deck includes no cell netlist")

    # meter every assembly that the deck includes
    meters, children, found = [], [], set()
    for index, line in enumerate(lines):
        match = _INCLUDE.match(line)
        if not match or Path(match[1]).stem not in ASSEMBLIES:
            continue
        source = Path(match[1])
        if not source.exists():
            raise PowerError(f"{source} is missing")
        text, own = meter_assembly(source.read_text(), cells)
        target = folder / f"{source.stem}_metered.spice"
        target.write_text(f"* {source.stem} with 0 V meters on its cells' supplies, written by model.block_power\n"
                          + text)
        lines[index] = f".include {target}"
        meters += own
        children += assembly_instances(text)
        found.add(source.stem)
    if TOP_ASSEMBLY not in found:
        raise PowerError(f"the deck does not include {TOP_ASSEMBLY}")
    paths = meter_paths(meters, children)
    vectors = ["i(vvcc)", "i(vvddl)"] + [vector for *_, vector in paths]

    # cut the run and write only the currents
    out, tran = [], 0
    for line in lines:
        lowered = line.strip().lower()
        if lowered.startswith(".save"):
            out.append(".save " + " ".join(vectors))
        elif lowered.startswith("wrdata"):
            out.append("wrdata power.dat " + " ".join(vectors))
        elif _TRAN.match(line):
            words = line.split()
            if len(words) < 5:
                raise PowerError(f"the tran line gives no maximum step: {line.strip()}")
            out.append(f"tran {words[1]} {stop:.6e} {words[3]} {max_step:.6e}")
            tran += 1
        else:
            out.append(line)
    if tran != 1:
        raise PowerError(f"the lane deck holds {tran} tran lines; one is needed")
    if not any(line.strip().lower().startswith("wrdata") for line in lines):
        raise PowerError("the lane deck writes no record")
    return "\n".join(out) + "\n", paths


# Currents

def mean_current(time, current, start, stop):
    """Average of a current over [start, stop] by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise PowerError("the current record is empty, not finite or not the length of its time axis")
    if np.any(np.diff(time) <= 0):
        raise PowerError("the time axis must rise")
    if not time[0] <= start < stop <= time[-1]:
        raise PowerError("the averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (stop - start))


def block_table(paths, time, columns, start, stop, voltages):
    """Mean supply current of each metered instance, with its power.

    A meter's current flows from the supply into the cell, so it is positive where the cell draws current.
    Returns rows of (path, cell, supply, current in A, power in W).
    """
    rows = []
    for path, cell, supply, vector in paths:
        if vector not in columns:
            raise PowerError(f"the record holds no {vector}")
        current = mean_current(time, columns[vector], start, stop)
        rows.append((path, cell, supply, current, current * voltages[supply]))
    return rows


def by_cell(rows):
    """Instances, vcc and vddl current and power of each cell, in the order first met."""
    table = {}
    for path, cell, supply, current, power in rows:
        entry = table.setdefault(cell, {"instances": set(), "vcc": 0.0, "vddl": 0.0, "power": 0.0})
        entry["instances"].add(path)
        entry[supply] += current
        entry["power"] += power
    return {cell: {**entry, "instances": len(entry["instances"])} for cell, entry in table.items()}


def supply_voltages(deck):
    """vcc and vddl from the lane deck's own supply sources."""
    found = {}
    for line in logical_lines(deck):
        words = line.split()
        if len(words) >= 4 and words[0].lower() in ("vvcc", "vvddl") and words[2] == "0":
            try:
                found[words[1]] = float(words[3])
            except ValueError as failure:
                raise PowerError(f"unreadable supply line: {line.strip()}") from failure
    if sorted(found) != sorted(SUPPLIES):
        raise PowerError("the lane deck does not set both vcc and vddl")
    return found


def copy_settings(lane_folder, out):
    """Take the signoff run's own .spiceinit, which loads the kit's OSDI models, into the run folder."""
    settings = Path(lane_folder).resolve().parents[2] / "spice" / ".spiceinit"
    if not settings.exists():
        raise PowerError(f"{settings} is missing, so the kit's models cannot be loaded as the lane bench loads them")
    text = settings.read_text()
    if "set num_threads=1" not in text.splitlines():
        raise PowerError(f"{settings} does not hold ngspice to one thread")
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(text)


def run(lane_folder, out):
    lane_folder, out = Path(lane_folder), Path(out)
    source = lane_folder / "lane.sp"
    if not source.exists():
        raise PowerError(f"{source} is missing; the lane bench has not run there")
    deck_text = source.read_text()
    voltages = supply_voltages(deck_text)
    copy_settings(lane_folder, out)
    start, stop = WINDOW_START, WINDOW_START + WINDOW_WORDS * WORD_PERIOD
    print(f"block_power: metering {source} from {start * 1e9:g} to {stop * 1e9:g} ns", flush=True)

    # clear the last run's results
    for name in ("power.dat", "power.json"):
        (out / name).unlink(missing_ok=True)

    # run the metered lane, on the other solver where the first fails
    failures, paths, ran = [], None, False
    for max_step, solver in ATTEMPTS:
        deck, paths = metered_deck(deck_text, out, stop, max_step)
        if solver != "klu":
            if ".option klu\n" not in deck:
                raise PowerError(f"the lane deck has no .option klu line to drop for the {solver} attempt")
            deck = deck.replace(".option klu\n", "", 1)
        print(f"block_power: {len(paths)} meters, maximum step {max_step * 1e12:g} ps, {solver}", flush=True)
        try:
            spice.run(deck, out, "power")
            ran = True
            break
        except spice.SimulationError as failure:
            print(f"block_power: failed: {str(failure)[:300]}", flush=True)
            failures.append(str(failure))
            if "has exceeded" in str(failure):
                break
    if not ran:
        raise PowerError("the metered lane failed: " + " | ".join(failures))

    # average each meter over whole word periods
    names = ["i(vvcc)", "i(vvddl)"] + [vector for *_, vector in paths]
    time, columns = spice.read_table(out / "power.dat", names)
    rows = block_table(paths, time, columns, start, stop, voltages)
    totals = {supply: -mean_current(time, columns[f"i(v{supply})"], start, stop) for supply in SUPPLIES}
    result = {"deck": str(source), "start": start, "stop": stop, "voltages": voltages, "supply_current": totals,
              "rows": [list(row) for row in rows]}
    (out / "power.json").write_text(json.dumps(result, indent=1))
    for cell, entry in by_cell(rows).items():
        print(f"block_power: {cell:11s} x{entry['instances']:<3d} vcc {entry['vcc'] * 1e3:7.3f} mA, "
              f"vddl {entry['vddl'] * 1e3:7.3f} mA, {entry['power'] * 1e3:7.2f} mW", flush=True)
    print(f"block_power: supplies vcc {totals['vcc'] * 1e3:.3f} mA, vddl {totals['vddl'] * 1e3:.3f} mA", flush=True)
    print(f"block_power: wrote {out / 'power.json'}", flush=True)
    return result


def main():
    parser = argparse.ArgumentParser(description="supply current of every cell of the lane, from the lane's deck")
    parser.add_argument("--lane", required=True, help="a lane bench's run folder (spec/lane/<corner>)")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    run(arguments.lane, arguments.out)


if __name__ == "__main__":
    try:
        main()
    except (PowerError, spice.SimulationError, OSError) as failure:
        print(f"block_power: failed: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)
