# Peaking bench

import re
import sys

from benches import cpu
from benches.rig import without_self_heating
from model import spice

DECK = spice.ROOT / "benches" / "peaking.sp"
STAGE = spice.ROOT / "cells" / "ctle_stage.spice"
# ngspice prints OSDI debug lines for every rppd beyond its vmax, megabytes of them, and splits some of them
QUIET = "vmax"


class PeakingError(RuntimeError):
    """A peaking deck that cannot be put together."""


def stage_parts(text):
    """ctle_stage's own subcircuits (load, gain, feedback) without ctle_stage itself.

    The netlist carries the drawn stage, flat, and the deck's loop copies need the schematic's parts.
    """
    found = re.search(r"^\.subckt ctle_stage\b.*?^\.ends\b[^\n]*\n", text, flags=re.M | re.S | re.I)
    if not found:
        raise PeakingError("the schematic of ctle_stage has no subcircuit ctle_stage")
    parts = text[:found.start()] + text[found.end():]
    if not re.search(r"^\.subckt ctle_load\b", parts, flags=re.M):
        raise PeakingError("the schematic of ctle_stage has no subcircuit ctle_load")
    return parts


def assemble(deck, header, netlist, parts):
    """The deck behind the model header, the cells' netlist, the stage's parts and the assemblies.

    The deck's own includes name the cells' schematics, which the netlist replaces, and the blocks, which are
    included from the project.
    """
    title, body = deck.split("\n", 1)
    includes = [line.split()[1] for line in body.splitlines() if line.startswith(".include ")]
    blocks = [name for name in includes if name.startswith("blocks/")]
    if not blocks or any(not name.startswith(("cells/", "blocks/")) for name in includes):
        raise PeakingError("the deck's includes are not the cells and blocks alone")
    lines = [title, f".include {header}", f".include {netlist}", f".include {parts}"]
    lines += [f".include {spice.ROOT / name}" for name in blocks]
    lines += [line for line in body.splitlines() if not line.startswith(".include ")]
    return "\n".join(lines) + "\n"


def main():
    corner = spice.Corner()
    print(f"peaking: corner {corner.name}, npn13G2 self-heating off as in the lane", flush=True)
    parts = corner.folder / "ctle_parts.spice"
    parts.write_text(stage_parts(STAGE.read_text()))
    deck = assemble(DECK.read_text(), without_self_heating(corner), corner.netlist, parts)

    # run the deck and print what it printed
    started = cpu.seconds()
    try:
        log = spice.run(deck, corner.folder, "peaking")
    except spice.SimulationError as failure:
        print(f"peaking: failed: {failure}", flush=True)
        return 1
    for line in log.splitlines():
        if QUIET not in line:
            print(line, flush=True)
    print(f"peaking: {cpu.seconds() - started:.0f} CPU s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
