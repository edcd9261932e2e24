# Peaking bench deck

import sys
from pathlib import Path

# Put the project root on the path, so the script also runs as benches/generate/peaking.py.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.generate.deck import fill, read_template, write_deck

CODES = 8


def steps():
    """Control lines that keep the smallest boost step and the smallest margin over the codes."""
    lines = []
    for code in range(1, CODES):
        lines += [f"let step = $boost_{code} - $boost_{code - 1}",
                  "if step < boost_step_min_db", "  let boost_step_min_db = step", "end",
                  f"if $margin_{code} < phase_margin_min_deg", f"  let phase_margin_min_deg = $margin_{code}", "end"]
    return "\n".join(lines)


def main():
    # fill the template with the per-code comparisons
    write_deck("peaking", fill(read_template("peaking.sp.in"), steps=steps()))


if __name__ == "__main__":
    main()
