# Logic bench

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import cpu
from model import bitwise, pda
from model.blocks import Blocks
from model.spice import ROOT

BLOCKS = ROOT / "tests" / "cases" / "blocks_logic.json"
LANE_WORDS = ROOT / "tests" / "cases" / "lane_words_tt.txt"
CASES_FOLDER = ROOT / "tests" / "cocotb"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CORE_CASES = ["bring_up_prbs7", "bring_up_prbs31", "prbs31_through_offset_loop", "calibration_cannot_succeed",
              "lock_time_out", "boost_write_recalibrates", "trims_and_h1_find_injected_values",
              "injected_errors_are_counted"]
REPLAY_WORDS = 40
REPLAY_MIN_BITS = 80


class BenchError(RuntimeError):
    """A part of the logic bench that could not run."""


# Icarus through cocotb's runner

_built = {}


def runner_for(toplevel, sources, folder):
    """A cocotb runner with the toplevel built once in its own folder for each process."""
    from cocotb_tools.runner import get_runner

    key = (toplevel, str(Path(folder).resolve()))
    if key in _built:
        return _built[key]
    if not sources:
        raise BenchError("no RTL found in rtl/")
    for path in (str(ROOT), str(CASES_FOLDER)):
        if path not in sys.path:
            sys.path.insert(0, path)
    folder = Path(folder).resolve()
    build = folder / f"icarus_{toplevel}"
    runner = get_runner("icarus")
    try:
        runner.build(sources=[str(path) for path in sources], hdl_toplevel=toplevel, build_dir=str(build),
                     build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                     log_file=str(folder / f"icarus_{toplevel}.log"))
    except (RuntimeError, subprocess.SubprocessError) as failure:
        raise BenchError(f"Icarus could not build {toplevel}: {failure}; see icarus_{toplevel}.log") from failure
    _built[key] = runner, build
    return runner, build


def run_case(runner, build, toplevel, module, case, options, folder, tag):
    """Run one cocotb test with its settings file; returns the result that the test wrote."""
    folder = Path(folder).resolve()
    result = folder / f"{case}{tag}.json"
    result.unlink(missing_ok=True)
    settings = folder / f"{case}{tag}.settings.json"
    settings.write_text(json.dumps({**options, "result": str(result)}))
    try:
        runner.test(test_module=module, hdl_toplevel=toplevel, testcase=case, build_dir=str(build),
                    test_dir=str(folder), plusargs=[f"+settings={settings}"],
                    results_xml=str(folder / f"{case}{tag}.xml"), log_file=str(folder / f"{case}{tag}.log"))
    except (RuntimeError, subprocess.SubprocessError) as failure:
        raise BenchError(f"{case}: the simulation stopped: {failure}; see {case}{tag}.log") from failure
    if not result.exists():
        raise BenchError(f"{case}: wrote no result; see {case}{tag}.log")
    return json.loads(result.read_text())


# Replay

def write_words(words, path):
    """One 48-bit word a line as 12 hex digits, q0 the least significant bit."""
    lines = [f"{sum(int(bit) << q for q, bit in enumerate(word)):012x}" for word in np.asarray(words)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_words(path):
    """Words of a word file; lines that begin with # are comments."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    try:
        values = [int(line, 16) for line in lines if line and not line.startswith("#")]
    except ValueError as failure:
        raise BenchError(f"{path}: a line is not a hex word") from failure
    if not values or any(value >> 48 for value in values):
        raise BenchError(f"{path}: no 48-bit words")
    return np.array([[(value >> q) & 1 for q in range(48)] for value in values], dtype=np.uint8)


def swap_groups(words):
    """Words with the even streams (q0-q15) and the odd streams (q16-q31) exchanged."""
    words = np.asarray(words)
    return np.concatenate([words[:, 16:32], words[:, 0:16], words[:, 32:]], axis=1)


def replay_run(words, slip, prbs31=False, folder=None):
    """Recorded 48-bit words through rx_gearbox and rx_prbs alone in Icarus.

    Only the 64-bit words built from recorded words count, so the bits compared are the recording's own. Returns
    locked, bits, errors, the 64-bit words counted, lock_word (the record's index of the first 48-bit word of the
    64-bit word that gave lock, None when lock came before the first counted word), and first_slot and last_slot, the record's data slots (32 a word, in time order)
    of the first and last bit compared.
    """
    folder = Path(folder or ROOT / "build" / "logic" / "replay").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [path for path in RTL if path.stem in ("rx_gearbox", "rx_prbs")] + [CASES_FOLDER / "replay_top.sv"]
    if len(sources) != 3:
        raise BenchError("rx_gearbox.sv or rx_prbs.sv is missing from rtl/")
    runner, build = runner_for("replay_top", sources, folder)
    path = folder / "replay_words.txt"
    write_words(words, path)
    return run_case(runner, build, "replay_top", "replay_cases", "replay",
                    {"words": str(path), "slip": int(slip), "prbs31": int(bool(prbs31))}, folder, "")


def replay(words, slip, prbs31=False, folder=None):
    """The replay's (locked, bits, errors)."""
    result = replay_run(words, slip, prbs31, folder)
    return result["locked"], result["bits"], result["errors"]


# Cases

def lane_slip():
    """The slip that rx_regs resets to, which must follow the lane's own stream order."""
    text = (ROOT / "rtl" / "rx_regs.sv").read_text()
    found = re.findall(r"SlipReset\s*=\s*(-?)\s*5'sd(\d+)\s*;", text)
    if len(found) != 1:
        raise BenchError("rx_regs.sv holds no single SlipReset value")
    sign, value = found[0]
    return -int(value) if sign else int(value)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    outcomes = []

    # read the blocks and place the sampling phase
    with cpu.step("logic", "blocks and sampling phase"):
        blocks = Blocks.load(BLOCKS)
        phase = pda.analyse(blocks).codes[0].best_phase
    delays = [blocks.code_to_q, blocks.code_to_q + bitwise.WORD_PERIOD]
    print(f"logic: blocks {BLOCKS.relative_to(ROOT)} ({blocks.notes.get('generator', 'no generator named')}), "
          f"phase {phase * 1e12:.1f} ps at boost 0, code-to-q {delays[0] * 1e9:.1f} ns", flush=True)

    # run rx_core on the bit-by-bit model at both delays
    with cpu.step("logic", "Icarus build of rx_core"):
        runner, build = runner_for("rx_core", RTL, folder)
    for delay in delays:
        options = {"blocks": str(BLOCKS), "delay": delay, "phase": phase}
        for case in CORE_CASES:
            tag = f"_{delay * 1e12:.0f}ps"
            name = f"{case} at {delay * 1e9:.1f} ns"
            with cpu.step("logic", name):
                result = run_case(runner, build, "rx_core", "logic_cases", case, options, folder, tag)
            outcomes.append((name, result["passed"]))
            print(f"logic: {name}: {'pass' if result['passed'] else 'FAIL'}: "
                  f"{result['summary']}", flush=True)

    # replay words through the gearbox and the checker at rx_regs' own slip
    slip = lane_slip()
    expected = bitwise.cancelling_codes(blocks, 0, phase)
    codes = bitwise.Codes(h1_even=expected["h1_data"], h1_odd=expected["h1_data"], h1_error=expected["h1"],
                          dlev=expected["dlev"])
    model_words = bitwise.words(blocks, phase, codes, REPLAY_WORDS, pattern=7, seed=0x41, group_step=2 * slip + 1)
    replays = [("replay of model words", model_words, True),
               ("replay of model words, groups swapped", swap_groups(model_words), False)]
    if LANE_WORDS.exists():
        lane_words = read_words(LANE_WORDS)
        replays += [("replay of the tt lane's words", lane_words, True),
                    ("replay of the tt lane's words, groups swapped", swap_groups(lane_words), False)]
    else:
        print(f"logic: {LANE_WORDS.relative_to(ROOT)} is not there yet, so the replay uses the model's words only",
              flush=True)
    for name, words, should_lock in replays:
        with cpu.step("logic", name):
            result = replay_run(words, slip, folder=folder / "replay")
        locked, bits, errors = result["locked"], result["bits"], result["errors"]
        good = locked and bits >= REPLAY_MIN_BITS and errors == 0
        passed = good if should_lock else not good
        outcomes.append((name, passed))
        span = (f", record slots {result['first_slot']} to {result['last_slot']}, lock on the 64-bit word from "
                f"record word {result['lock_word']}" if bits else "")
        rule = f"must lock and compare {REPLAY_MIN_BITS} bits or more" if should_lock else "must fail"
        print(f"logic: {name}: {'pass' if passed else 'FAIL'}: {len(words)} words at slip {slip}, locked {locked}, "
              f"{bits} bits compared, {errors} errors{span} ({rule})", flush=True)

    # run the reset test
    with cpu.step("logic", "reset test"):
        unknowns = reset_unknowns()

    failed = [name for name, passed in outcomes if not passed]
    for name in failed:
        print(f"logic: failed case: {name}", flush=True)
    print(f"cases = {len(outcomes)}")
    print(f"failures = {len(failed)}")
    print(f"reset_unknowns = {unknowns}")


def reset_unknowns():
    """The unknown output bits that the Icarus reset test counts; it fails the bench when it cannot run."""
    run = subprocess.run(["make", "-s", "reset-test"], cwd=ROOT, capture_output=True, text=True)
    found = re.findall(r"^reset_unknowns = (\d+)\s*$", run.stdout, re.M)
    if len(found) != 1:
        raise BenchError(f"make reset-test printed no reset_unknowns line (exit {run.returncode}): "
                         f"{(run.stdout + run.stderr).strip()[-400:]}")
    print(f"logic: make reset-test: {found[0]} unknown output bits after reset (exit {run.returncode})", flush=True)
    return int(found[0])


if __name__ == "__main__":
    try:
        with cpu.step("logic", "the whole bench"):
            main()
    except (BenchError, bitwise.BitwiseError, pda.AnalysisError, OSError, ValueError) as failure:
        print(f"logic: could not run: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)
