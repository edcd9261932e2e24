# Training of rx_core on the bit-by-bit model

import argparse
import sys
from pathlib import Path

import numpy as np

from benches import logic
from model import bitwise, pda
from model.blocks import Blocks, BlocksError
from model.spice import ROOT

TRACE_NAMES = ["word", "trim_even", "trim_odd", "trim_error", "h1", "dlev"]


def train(blocks, boost, phase, delay, pattern=7, offsets=None, input_offset=0.0, cal_mode=0, folder=None):
    """Bring rx_core up on the bit-by-bit model of one corner's blocks, with q delayed by delay after each code.

    Returns the codes found (boost, three trims, h1, dLev), whether it got ready, the failure code if a state
    failed, and the trace of trims, h1 and dLev against the 48-bit words fed (one row each time a code moved).
    """
    folder = Path(folder or ROOT / "build" / "train").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    blocks_path = folder / "train_blocks.json"
    blocks.save(blocks_path)
    runner, build = logic.runner_for("rx_core", logic.RTL, folder)
    options = {"blocks": str(blocks_path), "delay": float(delay), "phase": float(phase), "boost": int(boost),
               "pattern": int(pattern), "offsets": dict(offsets or {}), "input_offset": float(input_offset),
               "cal_mode": int(bool(cal_mode))}
    result = logic.run_case(runner, build, "rx_core", "logic_cases", "train", options, folder, "")
    codes = {name: result[name] for name in ("boost", "trim_even", "trim_odd", "trim_error", "h1", "dlev")}
    return {**codes, "ready": bool(result["ready"]), "failure": result["failure"] if result["fail"] else None,
            "state": result["state_name"], "cycles": result["cycles"],
            "trace": np.array(result["trace"], dtype=int).reshape(-1, len(TRACE_NAMES))}


def codes_file(found, path):
    """The codes in the layout of the lane's codes file."""
    text = (f"# Codes found by rx_core on the bit-by-bit model (python3 -m benches.train)\n"
            f"boost = {found['boost']}\ndlev = {found['dlev']}\n\n[h1]\neven = {found['h1']}\nodd = {found['h1']}\n"
            f"error = {found['h1']}\n\n[trim]\neven = {found['trim_even']}\nodd = {found['trim_odd']}\n"
            f"error = {found['trim_error']}\n")
    Path(path).write_text(text)


def plot(found, corner, source, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    trace = found["trace"]
    figure, axes = pyplot.subplots(figsize=(6.0, 3.2), dpi=100)
    for column, label in ((1, "trim even"), (2, "trim odd"), (3, "trim error"), (4, "h1"), (5, "dLev")):
        axes.step(trace[:, 0], trace[:, column], where="post", label=label, linewidth=1.0)
    axes.set_xlabel("48-bit words at q")
    axes.set_ylabel("code")
    axes.set_title(f"Bring-up of rx_core at {corner} on the bit-by-bit model ({source})", fontsize=9)
    axes.legend(fontsize=7, ncol=5, loc="lower right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="train rx_core on the bit-by-bit model of one corner")
    parser.add_argument("--blocks", required=True, help="blocks.json of the corner")
    parser.add_argument("--boost", type=int, help="boost code; the model's pick by default")
    parser.add_argument("--phase", type=float, help="sampling phase in s; the model's best at that code by default")
    parser.add_argument("--delay", type=float, help="code-to-q delay in s; the blocks' own by default")
    parser.add_argument("--out", default=str(ROOT / "build" / "train"))
    parser.add_argument("--plot", help="PNG of the trims, h1 and dLev against words")
    arguments = parser.parse_args()

    # read the blocks and pick the code and phase
    path = Path(arguments.blocks)
    blocks = Blocks.load(path)
    standin = path.resolve() == logic.BLOCKS.resolve()
    source = "stand-in blocks" if standin else f"blocks of the model bench at {blocks.corner}"
    print(f"train: {path} ({source})", flush=True)
    analysis = pda.analyse(blocks)
    boost = analysis.pick if arguments.boost is None else arguments.boost
    phase = analysis.codes[boost].best_phase if arguments.phase is None else arguments.phase
    delay = blocks.code_to_q if arguments.delay is None else arguments.delay
    print(f"train: boost {boost}, phase {phase * 1e12:.1f} ps, code-to-q {delay * 1e9:.2f} ns", flush=True)

    # bring rx_core up
    found = train(blocks, boost, phase, delay, folder=arguments.out)
    expected = bitwise.cancelling_codes(blocks, boost, phase)
    print(f"train: {found['state']} after {found['cycles']} cycles, failure code {found['failure']}", flush=True)
    print(f"train: found trims {found['trim_even']:+d} {found['trim_odd']:+d} {found['trim_error']:+d}, "
          f"h1 {found['h1']}, dLev {found['dlev']}; the model cancels with trims {expected['trim_even']:+d} "
          f"{expected['trim_odd']:+d} {expected['trim_error']:+d}, h1 {expected['h1']}, dLev {expected['dlev']}",
          flush=True)

    # write the codes and the trace
    out = Path(arguments.out)
    codes_file(found, out / "codes.toml")
    np.savetxt(out / "trace.txt", found["trace"], fmt="%d", header=" ".join(TRACE_NAMES))
    print(f"train: wrote {out / 'codes.toml'} and {out / 'trace.txt'}", flush=True)
    if arguments.plot:
        plot(found, blocks.corner, source, arguments.plot)
        print(f"train: drew {arguments.plot}", flush=True)
    if not found["ready"]:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (logic.BenchError, bitwise.BitwiseError, pda.AnalysisError, BlocksError, OSError) as failure:
        print(f"train: could not run: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)
