# Flow bench

import json
import math
import os
import subprocess
import sys
from pathlib import Path

from benches import cpu

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("ihp-sg13g2") / "rx_core" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CELL_METRIC = "finish__design__instance__count__stdcell"
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# A slack this large is OpenSTA's infinity, which means that no path was timed.
UNTIMED_NS = 1e6


class FlowError(RuntimeError):
    """A flow result that is missing or cannot be read."""


# Report reading

def read_corner_slack(text):
    """Worst slack in ns of each check at each corner, from lines 'CORNER CHECK SLACK'."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise FlowError(f"corner slack, line {number}: cannot read '{line.strip()}'")
        try:
            slack = float(words[2])
        except ValueError:
            raise FlowError(f"corner slack, line {number}: '{words[2]}' is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise FlowError(f"corner slack: {words[0]} {words[1]} is {words[2]}, so no path was timed")
        if (words[0], words[1]) in found:
            raise FlowError(f"corner slack: {words[0]} {words[1]} is given twice")
        found[(words[0], words[1])] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowError(f"corner slack: no {', '.join(missing)}")
    return found


DERATE_KINDS = ("-cell_delay", "-net_delay")
DERATE_PATHS = ("-clock", "-data")
DERATE_SIDES = ("-early", "-late")
DERATE_FLAGS = set(DERATE_KINDS + DERATE_PATHS + DERATE_SIDES + ("-cell_check", "-rise", "-fall"))


def read_derate(text):
    """The smallest timing derate in percent that covers cells and nets, clock and data, early and late.

    Only derates on the whole design count. A combination that no set_timing_derate covers counts as 0 %.
    """
    factors = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:] if word.startswith("-")]
        others = [word for word in words[1:] if not word.startswith("-")]
        unknown = [flag for flag in flags if flag not in DERATE_FLAGS]
        if len(others) > 1:
            continue
        if unknown or not others:
            raise FlowError(f"SDC line {number}: cannot read '{line.strip()}'")
        try:
            factor = float(others[0])
        except ValueError:
            raise FlowError(f"SDC line {number}: '{others[0]}' is not a derate factor") from None
        if "-cell_check" in flags:
            continue
        sides = [side for side in DERATE_SIDES if side in flags]
        if len(sides) != 1:
            raise FlowError(f"SDC line {number}: a derate needs exactly one of -early and -late")
        kinds = [kind for kind in DERATE_KINDS if kind in flags] or list(DERATE_KINDS)
        paths = [path for path in DERATE_PATHS if path in flags] or list(DERATE_PATHS)
        for kind in kinds:
            for path in paths:
                factors[(kind, path, sides[0])] = factor
    margins = []
    for kind in DERATE_KINDS:
        for path in DERATE_PATHS:
            for side in DERATE_SIDES:
                factor = factors.get((kind, path, side))
                if factor is None:
                    margins.append(0.0)
                else:
                    margins.append(1.0 - factor if side == "-early" else factor - 1.0)
    return 100.0 * min(margins)


def read_route_violations(metrics):
    """Violations left by detailed routing (DRC markers and nets that break the antenna rule), from its metrics."""
    try:
        values = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: not JSON ({error})") from None
    if not isinstance(values, dict):
        raise FlowError("route metrics: not a table of metrics")
    total = 0
    for key in ROUTE_METRICS:
        count = values.get(key)
        if type(count) is not int or count < 0:
            raise FlowError(f"route metrics: no count {key}")
        total += count
    return total


# Flow run

def read_results(work):
    """The six figures of a finished flow under work."""
    reports = work / "reports" / DESIGN
    results = work / "results" / DESIGN
    logs = work / "logs" / DESIGN
    paths = {"corner slack": reports / "6_corner_slack.rpt", "final SDC": results / "6_1_fill.sdc",
             "route metrics": logs / "5_2_route.json", "final database": results / "6_final.odb"}
    missing = [f"{name} ({path})" for name, path in paths.items() if not path.exists()]
    if missing:
        raise FlowError("missing " + ", ".join(missing))
    slack = read_corner_slack(paths["corner slack"].read_text())
    return {
        "setup_slack_slow_ns": slack[("slow", "setup")],
        "hold_slack_slow_ns": slack[("slow", "hold")],
        "setup_slack_fast_ns": slack[("fast", "setup")],
        "hold_slack_fast_ns": slack[("fast", "hold")],
        "derate_pct": read_derate(paths["final SDC"].read_text()),
        "route_violations": read_route_violations(paths["route metrics"].read_text()),
    }


def final_cells(work):
    """The final standard-cell count, which is printed for the record and judged by no row."""
    try:
        return json.loads((work / "logs" / DESIGN / "6_report.json").read_text())[CELL_METRIC]
    except (OSError, ValueError, KeyError):
        return None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "flow"))
    with cpu.step("flow", "the whole bench"):
        return run(folder.resolve() / "orfs")


def run(work):
    print(f"flow: running {SCRIPT.relative_to(ROOT)} into {work}", flush=True)

    # run the flow, passing its progress lines through
    code = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT).returncode
    if code != 0:
        print(f"flow: FAIL the flow script stopped with exit {code}", flush=True)
        return 1

    # read the final reports
    print("flow: reading the final reports", flush=True)
    try:
        figures = read_results(work)
    except FlowError as error:
        print(f"flow: FAIL {error}", flush=True)
        return 1
    cells = final_cells(work)
    print(f"flow: {cells} standard cells in the final design" if cells else "flow: no cell count in 6_report.json")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
