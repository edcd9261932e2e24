# Lint, synthesis, reset test and unit benches of rx_core

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed, so this check cannot run"
    return path


def run(command, cwd=ROOT):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, f"no single '{name} = N' line in:\n{output}"
    return int(found[0])


def test_lint_is_clean():
    print("lint: verilator --lint-only -Wall on rx_core")
    tool("make"), tool("verilator")
    code, output = run(["make", "-s", "lint"])
    assert code == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


def test_synthesis_leaves_no_latch(tmp_path):
    print("synth: yosys read_slang and synth on rx_core")
    tool("make"), tool("yosys")
    code, output = run(["make", "-s", "synth", f"RTL_BUILD={tmp_path}"])
    print(output.strip())
    assert code == 0, output
    assert figure(output, "latches") == 0
    assert figure(output, "cells") > 1000


def test_synthesis_check_catches_a_latch(tmp_path):
    print("synth: a module with a latch must fail")
    tool("make"), tool("yosys")
    code, output = run(["make", "-s", "synth", f"RTL_BUILD={tmp_path}", "RTL=tests/cases/rtl_latch.sv",
                        "SYNTH_TOP=latch_case"])
    assert code != 0
    assert figure(output, "latches") == 2


def test_reset_leaves_no_unknown_output(tmp_path):
    print("reset test: every output of rx_core after reset")
    tool("make"), tool("iverilog"), tool("vvp")
    code, output = run(["make", "-s", "reset-test", f"RTL_BUILD={tmp_path}"])
    print(output.strip().splitlines()[-3:])
    assert code == 0, output
    assert figure(output, "reset_checks") == 10
    assert figure(output, "reset_unknowns") == 0

    # Skip the reset and expect the test to fail
    print("reset test: without reset the outputs are unknown and the test fails")
    code, output = run(["vvp", "-n", str(tmp_path / "tb_reset.vvp"), "+no_reset"])
    assert code != 0
    assert figure(output, "reset_unknowns") > 1000


def test_reset_test_fails_to_build_on_bad_source(tmp_path):
    print("reset test: a source that does not compile fails the target")
    tool("make"), tool("iverilog")
    broken = tmp_path / "broken.sv"
    broken.write_text("module rx_core (input logic clk\nendmodule\n")
    code, output = run(["make", "-s", "reset-test", f"RTL_BUILD={tmp_path}", f"RTL={broken}"])
    assert code != 0


def test_offset_search(tmp_path):
    print("rx_cal: search across the range, failures beyond it, and the discard count")
    tool("iverilog"), tool("vvp")
    image = tmp_path / "tb_cal.vvp"
    code, output = run(["iverilog", "-g2012", "-o", str(image), "tests/rtl/tb_cal.sv", "rtl/rx_cal.sv"])
    assert code == 0, output
    code, output = run(["vvp", "-n", str(image)])
    print("\n".join(line for line in output.splitlines() if "MISS" in line or line.startswith("cal_")))
    assert code == 0, output
    assert figure(output, "cal_cases") == 43
    assert figure(output, "cal_errors") == 0


def cocotb_cases(module, top, sources, build_dir, count):
    tool("iverilog")
    from cocotb_tools.runner import get_results, get_runner

    for path in (str(ROOT), str(ROOT / "tests" / "rtl")):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=top, build_dir=build_dir, timescale=("1ns", "1ps"), always=True)
    results = Path(build_dir) / "results.xml"

    # Read the results file, which the runner also writes when it exits on a failed case
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=build_dir, test_dir=build_dir,
                    results_xml=str(results))
    except SystemExit as stop:
        print(f"{module}: the runner stopped with {stop.code}")
    assert results.exists(), f"{module}: no results file, so the simulation did not run"
    tests, failures = get_results(results)
    print(f"{module}: {tests} cases, {failures} failed")
    assert tests == count
    assert failures == 0, f"{failures} of {tests} cases of {module} failed"


def test_prbs_checker(tmp_path):
    print("rx_prbs: lock on the first clean word, exact counts, no lock on a flipped bit, a wrong pattern or idle, "
          "resync, clear and saturation")
    cocotb_cases("prbs_cases", "rx_prbs", [ROOT / "rtl" / "rx_prbs.sv"], tmp_path, 6)


def test_gearbox_order(tmp_path):
    print("rx_gearbox: time order at an odd-group lateness of +1, -1 and +3 bits, capture on the falling edge")
    cocotb_cases("gearbox_cases", "rx_gearbox", [ROOT / "rtl" / "rx_gearbox.sv"], tmp_path, 4)


def test_lms(tmp_path):
    print("rx_lms: convergence at the pipeline delay, a settled end over eight seeds, and h1 cycling when the discard "
          "is too short")
    cocotb_cases("lms_cases", "rx_lms", [ROOT / "rtl" / "rx_lms.sv"], tmp_path, 5)


def test_core_bring_up(tmp_path):
    print("rx_core: bring-up, recalibration on boost, cal_mode 1, calibration failure, time-outs and restart")
    cocotb_cases("core_cases", "rx_core", RTL, tmp_path, 9)
