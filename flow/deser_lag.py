# Deserialiser clock-to-q at one corner

import argparse
import re
import sys
from pathlib import Path

from benches.limits import KIT, OSDI, corner_header
from model import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "deser.sp"
FIGURES = ("word_lag_ps", "deser_errors", "deser_bits")


def build(corner):
    """The deck behind the corner's header, with its includes made absolute."""
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {ROOT / words[1]}"
        body.append(line)
    return "\n".join([lines[0], corner_header(corner)] + body) + "\n"


def figures(log):
    """The deck's printed figures; raise if one is missing."""
    found = {}
    for name in FIGURES:
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise spice.SimulationError(f"deser.sp printed no {name}")
        found[name] = float(match.group(1))
    return found


def main():
    parser = argparse.ArgumentParser(description="latest change of q after the rising edge of ck312, deser.sp")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args()
    folder = Path(arguments.out or ROOT / "build" / "flow" / "deser" / arguments.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # write the kit's models into the run folder
    osdi = [f"osdi {KIT / 'libs.tech' / 'ngspice' / 'osdi' / model}.osdi" for model in OSDI]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck"] + osdi) + "\n")

    # run the deck and check its words
    print(f"deser_lag: {arguments.corner}, ngspice in {folder}", flush=True)
    try:
        result = figures(spice.run(build(arguments.corner), folder, "deser"))
    except spice.SimulationError as failure:
        print(f"deser_lag: FAIL {failure}", flush=True)
        return 1
    if result["deser_bits"] < 48 or result["deser_errors"] != 0:
        print(f"deser_lag: FAIL {result['deser_errors']:g} errors in {result['deser_bits']:g} bits", flush=True)
        return 1
    print(f"deser_bits = {result['deser_bits']:g}")
    print(f"word_lag_ps = {result['word_lag_ps']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
