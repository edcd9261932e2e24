# Peaking bench deck

import sys
from pathlib import Path

# Put the project root on the path, so the script also runs as benches/generate/peaking.py.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.generate.deck import read_template, write_deck


def main():
    # write the template with its generated mark
    write_deck("peaking", read_template("peaking.sp.in"))


if __name__ == "__main__":
    main()
