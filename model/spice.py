# ngspice runs

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                    r"could not find|unknown subckt|has exceeded", re.I)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left a log that voids its results."""


class Corner:
    """The corner that signoff gives a command bench, read from its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_VDDL", "SIGNOFF_TEMP") if not environment.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.name = environment["SIGNOFF_CORNER"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.vddl = float(environment["SIGNOFF_VDDL"])
        self.temp = float(environment["SIGNOFF_TEMP"])


def log_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def run(deck, folder, name):
    """Run one ngspice deck in batch mode in its own folder; raise on any failure.

    No wall-clock limit is set, because a loaded machine only slows a run. ngspice ends a transient that cannot
    go on by its own counts (minimum step, iterations a time point), and that failure is in its log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    print(f"lane: ngspice {path.name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}; " + "; ".join(errors[:5]))
    return text


def read_table(path, names):
    """Columns written by `wrdata` with wr_singlescale and wr_vecnames: time, then one column a vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if len(header) != len(names) + 1 or data.shape[1] != len(header):
        raise SimulationError(f"{path.name}: expected {len(names) + 1} columns, got {data.shape[1]}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: empty or not finite")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}
