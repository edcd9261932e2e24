# Block decks and their device limits

# Every deck in benches/ that this runs keeps these rules, so that its devices are checked here and not in the deck.
# Its .include paths are relative to the project root, and it feeds vcc and vddl from {vdd} and {vddl}, which the
# corner's header sets. The runner adds a .save card of every node that an npn13G2 or sg13_lv device of the deck
# touches. Any .save stops ngspice from saving every vector, so a figure that reads something else (a current, or a
# node of resistors alone) needs its own .save card in the deck. The control block writes each analysis to be
# checked with `write limits_NAME.raw` into its working folder, and writes at least one. A deck whose record
# begins with a supply ramp or forced states sets `.param limits_start=4n` (its own time) to leave that part out.
# The deck prints its own figures as `name = value` and checks no device limit itself.

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.limits import KIT, LABELS, OSDI, STANDARD_CELLS, block_of, corner_header, ngspice, report, saved_nodes
from model import limits, spice

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["frontend_tran", "summer", "clock", "latch", "latch_memory", "dfe_loop", "demux", "deser", "offset_loop"]


def flatten(text):
    return limits.devices(text, libraries=[STANDARD_CELLS.read_text(errors="replace")])


def build(path, header, devices):
    """The deck behind the corner's header and the .save card of its devices, with its includes made absolute."""
    lines = Path(path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            if not (ROOT / words[1]).exists():
                raise limits.LimitError(f"{Path(path).name} includes {words[1]}, which does not exist (make build)")
            line = f".include {ROOT / words[1]}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", saved_nodes(devices)] + body) + "\n"


def figures(log):
    """The lines of a deck's log that print a figure as name = value."""
    found = []
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].replace("_", "").isalnum():
            try:
                found.append((words[0], float(words[2])))
            except ValueError:
                continue
    return found


def measure(folder, devices, start=None, cells=()):
    """Worst value of each block and quantity over every limits*.raw in the folder, with its record's name."""
    records = sorted(Path(folder).glob("limits*.raw"))
    if not records:
        raise limits.LimitError(f"{folder} holds no limits*.raw")
    blocks = {}
    for device in devices:
        blocks.setdefault(block_of(device, cells), []).append(device)
    table = {}
    for path in records:
        record = limits.read_raw(path)
        case = path.stem.removeprefix("limits").lstrip("_") or "-"
        print(f"decks: {path.name}, {len(record.time)} points, {len(record.voltages)} nodes, "
              f"{path.stat().st_size / 1e6:.1f} MB", flush=True)
        for block, members in blocks.items():
            for (_, quantity), item in limits.worst(members, record, start).items():
                key = (block, quantity)
                if key not in table or item.value > table[key][0].value:
                    table[key] = (item, case)
    return table


def run(deck, header, folder, cells):
    """Run one deck, then return its figures, its worst values and every failure."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("limits*.raw"):
        stale.unlink()
    osdi = [f"osdi {KIT / 'libs.tech' / 'ngspice' / 'osdi' / model}.osdi" for model in OSDI]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck"] + osdi) + "\n")

    # flatten the deck and write its run
    path = ROOT / "benches" / f"{deck}.sp"
    try:
        text = limits.read_deck(path, search=[ROOT])
        devices = flatten(text)
        start = limits.start_time(text)
        (folder / "run.sp").write_text(build(path, header, devices))
    except limits.LimitError as error:
        return [], {}, [f"{deck}: {error}"]
    span = "the whole record" if start is None else f"{start * 1e9:g} ns on"
    print(f"decks: {deck}: {len(devices)} devices, checked over {span}, ngspice in {folder}", flush=True)

    # simulate
    code, log = ngspice(folder, "run")
    failures = [f"{deck}: range warning: {line}" for line in limits.range_warnings(log)]
    failures += [f"{deck}: {line}" for line in spice.log_errors(log) if "has exceeded" not in line]
    if code != 0:
        failures.insert(0, f"{deck}: ngspice exit {code}")
    print(f"decks: {deck}: ngspice done, {len(failures)} failures in its log", flush=True)

    # read the voltages against the devices
    try:
        table = measure(folder, devices, start, cells)
    except limits.LimitError as error:
        return figures(log), {}, failures + [f"{deck}: {error}"]
    for (block, quantity), (item, _) in table.items():
        if item.value > item.limit:
            failures.append(f"{deck}: {item.device} {LABELS[quantity]} {item.value:.3f} V over {item.limit} V "
                            f"at {item.time * 1e9:.3f} ns")
    return figures(log), table, failures


def main():
    parser = argparse.ArgumentParser(description="block decks at one corner, with the worst voltage of every device")
    parser.add_argument("decks", nargs="*", default=DECKS)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args()

    # write the corner's header
    out = Path(arguments.out or ROOT / "build" / "decks" / arguments.corner).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    header.write_text(corner_header(arguments.corner) + "\n")
    cells = {path.stem for path in (ROOT / "cells").glob("*.spice")}
    print(f"decks: corner {arguments.corner}, {', '.join(arguments.decks)}", flush=True)

    # run two decks at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda deck: run(deck, header, out / deck, cells), arguments.decks))

    # print each deck's figures and limits, then the failures
    failures = []
    for deck, (found, table, problems) in zip(arguments.decks, results):
        print(f"\n{deck} figures")
        for name, value in found:
            print(f"{name} = {value:.6g}")
        if table:
            report(table, deck)
        failures += problems
    print()
    for line in failures:
        print(f"decks: FAIL {line}")
    print(f"decks: {len(arguments.decks)} decks at {arguments.corner}, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
