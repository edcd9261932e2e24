# Lane plots

import argparse
from pathlib import Path

import numpy as np

from benches import lane
from model import spice
from model.plots import save_small


def eye_plot(folder, path, corner_name):
    """Summer-output eyes of the even and odd phases, folded on two unit intervals, from a lane run's record."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = lane.lane_names()
    time_axis, data = spice.read_table(Path(folder) / "lane.dat", names)
    phase = float((Path(folder) / "phase.txt").read_text())
    first = min(index[0] for index in lane.eye_bits(phase, time_axis[-1]).values())
    keep = time_axis >= phase + (first - 1) * lane.UNIT_INTERVAL
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=80, sharey=True)
    for axis, phase_name, parity in ((axes[0], "even", 0), (axes[1], "odd", 1)):
        signal = (data[f"{phase_name}_p"] - data[f"{phase_name}_n"])[keep] * 1e3
        centre = phase + parity * lane.UNIT_INTERVAL
        folded = ((time_axis[keep] - centre + lane.UNIT_INTERVAL) % (2 * lane.UNIT_INTERVAL)) - lane.UNIT_INTERVAL
        order = np.argsort(time_axis[keep])
        breaks = np.nonzero(np.diff(folded[order]) < 0)[0] + 1
        for piece_time, piece_value in zip(np.split(folded[order], breaks), np.split(signal[order], breaks)):
            axis.plot(piece_time[::4] * 1e12, piece_value[::4], color="tab:blue", linewidth=0.5)
        axis.axvline(0, color="tab:red", linewidth=0.8)
        axis.set_title(f"{phase_name} summer, {corner_name} (schematic)", fontsize=9)
        axis.set_xlabel("time from the sampling instant (ps)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("outp - outn (mV)")
    save_small(figure, path)


def main():
    parser = argparse.ArgumentParser(description="lane plots")
    parser.add_argument("--lane", required=True, help="a lane run's folder")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    print(f"plots: eye from {arguments.lane}")
    eye_plot(arguments.lane, arguments.out, arguments.corner)
    print(f"plots: wrote {arguments.out}")


if __name__ == "__main__":
    main()
