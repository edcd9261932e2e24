# Peaking bench

import sys

from benches import cpu
from benches.crossed import CrossedError, deck_text
from benches.rig import without_self_heating
from model import spice

DECK = spice.ROOT / "benches" / "peaking.sp"
# ngspice prints OSDI debug lines for every rppd beyond its vmax, megabytes of them, and splits some of them
QUIET = "vmax"


def main():
    corner = spice.Corner()
    print(f"peaking: corner {corner.name}, npn13G2 self-heating off as in the lane", flush=True)

    # put the lane's header and the cells' netlist in place of the deck's own includes, as signoff does
    try:
        deck = deck_text(DECK, without_self_heating(corner), corner.netlist)
    except (CrossedError, spice.SimulationError) as failure:
        print(f"peaking: failed: {failure}", flush=True)
        return 1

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
