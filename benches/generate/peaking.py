# Peaking bench deck

import sys
from pathlib import Path

# Put the project root on the path, so the script also runs as benches/generate/peaking.py.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.generate.deck import fill, read_template, write_deck
from benches.generate.netlist import frontend_checks


def main():
    # fill the template with the flattened checks
    text = fill(read_template("peaking.sp.in"), limits=frontend_checks())
    write_deck("peaking", text)


if __name__ == "__main__":
    main()
