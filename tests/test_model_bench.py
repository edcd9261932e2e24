# Model bench on stand-in probes

import re
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from model import spice
from model.blocks import Blocks

TIME = np.arange(0, 4201) * 1e-12
UI = 100e-12


def probe_results(heights=None):
    """Stand-in figures of the two probes: a triangle pulse at each code, taller where heights says."""
    heights = heights or {}
    curve_in = np.linspace(-0.5, 0.5, 101)
    pulses = {code: np.interp(TIME, [0.95e-9, 1e-9, 1.05e-9], [0, heights.get(code, 25e-3), 0]).tolist()
              for code in range(8)}
    frontend = dict(pulse_time=TIME.tolist(), pulse=pulses, summer_gain=2.0, summer_bandwidth_hz=14e9,
                    summer_curve_in=curve_in.tolist(), summer_curve_out=(2 * curve_in).tolist(),
                    error_curve_out=(1.25 * curve_in).tolist(), noise_rms=1e-3, clock_jitter_rms=0.3e-12,
                    loop_corner_hz=0.8e6, common_mode=2.17)
    slicer = dict(duty_error=2e-12, skew=3e-12, sensitivity=3e-3, h1_residual=0.02,
                  tap_level=[2e-3 * k for k in range(32)], trim_level=[1.5e-3 * c for c in range(-32, 32)],
                  error_tap_level=[1.25e-3 * k for k in range(32)],
                  error_trim_level=[1e-3 * c for c in range(-32, 32)], dlev_level=[3e-3 * k for k in range(64)],
                  offset={"even": 1e-3, "odd": -1e-3, "error": 0.5e-3}, code_to_q=20e-9, insertion_delay=8.5e-12,
                  code_to_q_words=3)
    return frontend, slicer


class StandIn:
    """Probe modules that return fixed figures and record what they were asked."""

    def __init__(self, frontend, slicer, failure=None):
        self.frontend, self.slicer, self.failure = frontend, slicer, failure
        self.calls = []

    def measure_frontend(self, corner, codes=None, ledger=None):
        self.calls.append(("frontend", corner.name, codes))
        if self.failure:
            raise self.failure
        return self.frontend

    def measure_slicer(self, corner, common_mode, ledger=None):
        self.calls.append(("slicer", common_mode))
        ledger.run("probe_slicer", "stand-in slicer probe", lambda: None)
        return self.slicer

    def check_pulse(self, corner, code, pulse_time, pulse):
        self.calls.append(("check", code))
        return 1.5e-3


@pytest.fixture
def environment(tmp_path, monkeypatch):
    def install(corner="tt", heights=None, failure=None, registers="  localparam logic [2:0] BoostReset = 3'd0;\n"):
        stand_in = StandIn(*probe_results(heights), failure=failure)
        monkeypatch.setattr(bench.probe_frontend, "measure", stand_in.measure_frontend, raising=False)
        monkeypatch.setattr(bench.probe_frontend, "check_pulse", stand_in.check_pulse, raising=False)
        monkeypatch.setattr(bench.probe_slicer, "measure", stand_in.measure_slicer, raising=False)
        folder = tmp_path / corner
        folder.mkdir()
        for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                            ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_CORNER", corner),
                            ("SIGNOFF_VDD", "2.5"), ("SIGNOFF_VDDL", "1.2"), ("SIGNOFF_TEMP", "27")):
            monkeypatch.setenv(name, str(value))
        registers_file = tmp_path / "rx_regs.sv"
        registers_file.write_text(registers)
        monkeypatch.setattr(bench, "REGISTERS", registers_file)
        return stand_in, folder
    return install


def printed_figures(text):
    """Every name = number line; a progress line holding an equals sign would be read as a figure too, so it fails."""
    found = {}
    for line in text.splitlines():
        if "=" in line and not line.startswith("model bench:"):
            match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line)
            assert match, line
            found[match[1]] = float(match[2])
    return found


# Whole bench

def test_bench_prints_every_figure(environment, capsys):
    print("model bench: stand-in probes at tt give every figure as name = number")
    stand_in, folder = environment("tt", heights={4: 30e-3})
    bench.main()
    figures = printed_figures(capsys.readouterr().out)
    names = ["eye_height_mv", "timing_margin_ui", "jitter_rms_ps", "channel_loss_db", "best_phase_ps", "boost_pick",
             "voltage_margin_mv", "loop_corner_khz", "run_droop_mv", "pulse_check_mv"]
    names += [f"eye_mv_code{code}" for code in range(8)] + [f"margin_ui_code{code}" for code in range(8)]
    assert sorted(figures) == sorted(names)
    assert figures["boost_pick"] == 4
    assert figures["eye_height_mv"] == figures["eye_mv_code4"] > figures["eye_mv_code3"]
    assert figures["jitter_rms_ps"] == pytest.approx(0.583, abs=1e-3)
    assert figures["pulse_check_mv"] == pytest.approx(1.5)
    assert ("slicer", 2.17) in stand_in.calls and ("check", 4) in stand_in.calls
    assert Blocks.load(folder / "blocks.json").corner == "tt"
    assert (folder / "channel.spice").read_text().startswith("*")


@pytest.mark.parametrize("reset, mismatch", [(2, 0), (5, 1)])
def test_slow_corner_compares_the_reset_value(environment, capsys, reset, mismatch):
    print(f"model bench: at ss a pick of 2 against a reset value of {reset} is a mismatch of {mismatch}")
    environment("ss", heights={2: 30e-3}, registers=f"localparam logic [2:0] BoostReset = 3'd{reset};\n")
    bench.main()
    figures = printed_figures(capsys.readouterr().out)
    assert figures["boost_pick"] == 2
    assert figures["boost_reset_mismatch"] == mismatch


def test_slow_corner_without_registers_fails(environment):
    print("model bench: at ss an rx_regs without the boost reset value fails")
    environment("ss", registers="module rx_regs; endmodule\n")
    with pytest.raises(bench.BenchError):
        bench.main()


def test_failed_probe_fails(environment):
    print("model bench: a probe's simulation failure ends the bench")
    environment("tt", failure=spice.SimulationError("pulse: ngspice exit 1"))
    with pytest.raises(spice.SimulationError):
        bench.main()


def test_bench_prints_its_cpu_time(environment, capsys):
    print("model bench: the log gives the CPU time of each probe run and of the whole bench")
    stand_in, _ = environment("tt")
    bench.main()
    text = capsys.readouterr().out
    assert re.search(r"^probe_slicer: stand-in slicer probe took \d+\.\d CPU s$", text, re.M)
    assert re.search(r"^model: pulse check took \d+\.\d CPU s$", text, re.M)
    assert re.search(r"^model: CPU s by probe: stand-in slicer probe \d+\.\d, pulse check \d+\.\d$", text, re.M)
    assert re.search(r"^model: \d+ CPU s and \d+ s of wall time in all$", text, re.M)
    assert ("frontend", "tt", None) in stand_in.calls


def test_failed_bench_still_prints_its_cpu_time(environment, capsys):
    print("model bench: a probe that fails still leaves the bench's CPU time in the log")
    environment("tt", failure=spice.SimulationError("pulse: ngspice exit 1"))
    with pytest.raises(spice.SimulationError):
        bench.main()
    text = capsys.readouterr().out
    assert "model: CPU s by probe: none ran" in text
    assert re.search(r"^model: \d+ CPU s and \d+ s of wall time in all$", text, re.M)


def run_outside_signoff(module):
    """Run a command bench's module without signoff's environment."""
    import subprocess
    environment = {"PATH": "/usr/bin:/bin", "HOME": str(Path.home())}
    return subprocess.run([sys.executable, "-m", module], cwd=spice.ROOT, env=environment, capture_output=True,
                          text=True)


def test_bench_exits_non_zero_outside_signoff(monkeypatch):
    print("model bench: run without signoff's environment, the command exits non-zero")
    result = run_outside_signoff("benches.model")
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr


# Probe results

def test_probe_interfaces():
    print("model bench: the probes take the arguments that the bench passes")
    import inspect
    assert list(inspect.signature(bench.probe_frontend.measure).parameters) == ["corner", "codes", "ledger"]
    assert list(inspect.signature(bench.probe_frontend.check_pulse).parameters)[:4] == ["corner", "code",
                                                                                        "pulse_time", "pulse"]
    assert list(inspect.signature(bench.probe_slicer.measure).parameters) == ["corner", "common_mode", "ledger"]


def test_missing_probe_figure_fails():
    print("model bench: a probe result without a figure fails, and extra keys are left out")
    frontend, slicer = probe_results()
    blocks = bench.fill_blocks("tt", frontend, slicer)
    assert blocks.noise_rms == 1e-3 and blocks.insertion_delay == 8.5e-12
    for results, name in ((frontend, "noise_rms"), (frontend, "loop_corner_hz"), (slicer, "h1_residual")):
        saved = results.pop(name)
        with pytest.raises(bench.BenchError, match=name):
            bench.fill_blocks("tt", frontend, slicer)
        results[name] = saved


# Reset value

@pytest.mark.parametrize("literal, value", [("3'd5", 5), ("3'b101", 5), ("3'h6", 6), ("3 'd 1", 1), ("4", 4),
                                            ("3'B1_1_1", 7), ("3'sd2", 2)])
def test_reset_value_literals(tmp_path, literal, value):
    print(f"model bench: BoostReset = {literal} reads as {value}")
    path = tmp_path / "rx_regs.sv"
    path.write_text(f"  localparam logic [2:0] BoostReset = {literal};\n"
                    "  localparam logic [4:0] Control = 5'd0, Boost = 5'd1;\n")
    assert bench.reset_boost(path) == value


def test_reset_value_in_a_list(tmp_path):
    print("model bench: the reset value is found among other declarations and past comments")
    path = tmp_path / "rx_regs.sv"
    path.write_text("// localparam logic [2:0] BoostReset = 3'd7;\n"
                    "localparam logic [7:0] DiscardReset = 8'd8, BoostReset = 3'd3,\n  TimeoutReset = 16'd4096;\n")
    assert bench.reset_boost(path) == 3


@pytest.mark.parametrize("text", [
    "localparam logic [4:0] Boost = 5'd1;\n",
    "localparam logic [2:0] BoostReset = 3'd1;\nlocalparam logic [2:0] ResetBoost = 3'd2;\n",
    "localparam logic [2:0] BoostReset = 3'd9;\n",
    "localparam logic [2:0] BoostReset = Default + 1;\n",
    "localparam logic [2:0] BoostReset = 3'dx;\n",
])
def test_reset_value_garbled_fails(tmp_path, text):
    print(f"model bench: {text.strip()!r} gives no single boost reset value")
    path = tmp_path / "rx_regs.sv"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.reset_boost(path)


def test_reset_value_missing_file_fails(tmp_path):
    print("model bench: a missing rx_regs fails")
    with pytest.raises(bench.BenchError):
        bench.reset_boost(tmp_path / "rx_regs.sv")


def test_project_reset_value_is_a_code():
    print("model bench: the project's rx_regs holds one boost reset value")
    assert 0 <= bench.reset_boost() < 8
