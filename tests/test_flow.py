# Flow bench report reading on cut-down flow reports

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import flow
from benches.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_corner_slack_keeps_each_corner_and_check_apart():
    print("corner slack: four unequal values land under their own corner and check")
    slack = flow.read_corner_slack(text("corner_slack.rpt"))
    assert slack[("slow", "setup")] == pytest.approx(-0.3125)
    assert slack[("slow", "hold")] == pytest.approx(0.1875)
    assert slack[("fast", "setup")] == pytest.approx(2.5)
    assert slack[("fast", "hold")] == pytest.approx(0.0625)


def test_corner_slack_order_of_lines_does_not_matter():
    print("corner slack: the same lines in reverse order give the same values")
    lines = text("corner_slack.rpt").splitlines()
    assert flow.read_corner_slack("\n".join(reversed(lines))) == flow.read_corner_slack("\n".join(lines))


@pytest.mark.parametrize("name", ["corner_slack_no_fast_hold.rpt", "corner_slack_untimed.rpt"])
def test_corner_slack_missing_or_untimed_fails(name):
    print(f"corner slack: {name} must fail")
    with pytest.raises(FlowError):
        flow.read_corner_slack(text(name))


@pytest.mark.parametrize("garbled", ["slow setup", "slow setup 0.1x", "typical setup 0.1", "slow setup 0.1 ns"])
def test_corner_slack_garbled_line_fails(garbled):
    print(f"corner slack: '{garbled}' must fail")
    with pytest.raises(FlowError):
        flow.read_corner_slack(text("corner_slack.rpt") + garbled + "\n")


def test_corner_slack_repeated_line_fails():
    print("corner slack: a second slow setup line must fail")
    with pytest.raises(FlowError):
        flow.read_corner_slack(text("corner_slack.rpt") + "slow setup 1.0\n")


def test_derate_of_the_written_sdc():
    print("derate: early 0.95 and late 1.05 on everything give 5 %")
    assert flow.read_derate(text("derate_both.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("name", ["derate_early_smaller.sdc", "derate_late_smaller.sdc"])
def test_derate_takes_the_smaller_side_in_both_orders(name):
    print(f"derate: {name} has 3 % on one side and 5 % on the other, so 3 %")
    assert flow.read_derate(text(name)) == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["derate_cells_only.sdc", "derate_none.sdc"])
def test_derate_that_leaves_nets_or_everything_out_is_zero(name):
    print(f"derate: {name} leaves wires underated, so 0 %")
    assert flow.read_derate(text(name)) == 0.0


def test_derate_garbled_factor_fails():
    print("derate: a factor of '1.05x' must fail")
    with pytest.raises(FlowError):
        flow.read_derate(text("derate_garbled.sdc"))


def test_instance_derate_does_not_count_for_the_design():
    print("derate: a 10 % derate on one instance leaves the design at 5 %")
    extra = "set_timing_derate -cell_delay -late 1.1000 [get_cells {u1}]\n"
    assert flow.read_derate(text("derate_both.sdc") + extra) == pytest.approx(5.0)


def test_route_violations_add_drc_and_antenna_counts():
    print("route: 0 and 0 in the clean run, 3 DRC and 2 antenna nets in the edited copy")
    assert flow.read_route_violations(text("route_clean.json")) == 0
    assert flow.read_route_violations(text("route_left.json")) == 5


@pytest.mark.parametrize("metrics", [text("route_no_drc_count.json"), "{\"detailedroute__route__drc_errors\": 0",
                                     "[0, 0]", "{\"detailedroute__route__drc_errors\": 0.5, "
                                     "\"detailedroute__antenna__violating__nets\": 0}"])
def test_route_violations_missing_or_garbled_fails(metrics):
    print(f"route: '{metrics[:50]}' must fail")
    with pytest.raises(FlowError):
        flow.read_route_violations(metrics)


def finished_run(folder):
    """A run folder that holds the files the bench reads, taken from the cases."""
    reports = folder / "reports" / flow.DESIGN
    results = folder / "results" / flow.DESIGN
    logs = folder / "logs" / flow.DESIGN
    for path in (reports, results, logs):
        path.mkdir(parents=True)
    shutil.copy(CASES / "corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "derate_late_smaller.sdc", results / "6_1_fill.sdc")
    shutil.copy(CASES / "route_left.json", logs / "5_2_route.json")
    (results / "6_final.odb").write_bytes(b"")
    return folder


def test_results_of_a_finished_run(tmp_path):
    print("results: the six figures come from their own files")
    figures = flow.read_results(finished_run(tmp_path))
    assert figures == {"setup_slack_slow_ns": pytest.approx(-0.3125), "hold_slack_slow_ns": pytest.approx(0.1875),
                       "setup_slack_fast_ns": pytest.approx(2.5), "hold_slack_fast_ns": pytest.approx(0.0625),
                       "derate_pct": pytest.approx(3.0), "route_violations": 5}


@pytest.mark.parametrize("missing", ["reports/ihp-sg13g2/rx_core/base/6_corner_slack.rpt",
                                     "results/ihp-sg13g2/rx_core/base/6_1_fill.sdc",
                                     "logs/ihp-sg13g2/rx_core/base/5_2_route.json",
                                     "results/ihp-sg13g2/rx_core/base/6_final.odb"])
def test_results_of_an_unfinished_run_fail(tmp_path, missing):
    print(f"results: a run without {missing.split('/')[-1]} must fail")
    folder = finished_run(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(FlowError):
        flow.read_results(folder)


def test_deserialiser_figures_are_read_by_name():
    from flow import deser_lag

    print("deser_lag: word_lag_ps and the word check are read from the deck's print lines")
    log = "deser_errors = 0.00000e+00\ndeser_bits = 1.92000e+02\nword_lag_ps = 6.08421e+02\nlatency_ps = 2.7e+03\n"
    assert deser_lag.figures(log) == {"word_lag_ps": pytest.approx(608.421), "deser_errors": 0.0,
                                      "deser_bits": 192.0}
    with pytest.raises(deser_lag.spice.SimulationError):
        deser_lag.figures(log.replace("word_lag_ps", "word_lag"))


# CPU lines

BURN = 0.3


def fake_flow(folder, monkeypatch, burn, fail=None):
    """A flow home whose stages do nothing, except one that spends BURN CPU s and one that may fail."""
    folder.mkdir()
    (folder / "burn.py").write_text(f"import time\nwhile time.process_time() < {BURN}:\n    pass\n")
    (folder / "Makefile").write_text(
        "synth floorplan place cts route finish:\n"
        f"\t@if [ \"$@\" = \"{burn}\" ]; then {sys.executable} {folder / 'burn.py'}; fi\n"
        f"\t@if [ \"$@\" = \"{fail}\" ]; then exit 3; fi\n")
    monkeypatch.setenv("FLOW_HOME", str(folder))


def stage_cpu(output):
    """CPU seconds of each stage line of the flow script."""
    found = {}
    for stage, seconds in re.findall(r"^flow: (\w+) (?:done in \d+ s, |took )([\d.]+) CPU s", output, re.M):
        assert stage not in found, f"{stage} is given twice"
        found[stage] = float(seconds)
    return found


def bench_cpu(output):
    found = re.findall(r"^flow: the whole bench took ([\d.]+) CPU s", output, re.M)
    assert len(found) == 1, "no single CPU line of the whole bench"
    return float(found[0])


@pytest.mark.parametrize("burn", ["synth", "route"])
def test_each_stage_prints_its_own_cpu_time(tmp_path, monkeypatch, capfd, burn):
    print(f"cpu: {BURN} CPU s spent in {burn} lands on {burn}'s line and in the bench's total")
    fake_flow(tmp_path / "flow_home", monkeypatch, burn)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    output = capfd.readouterr().out
    assert "flow: FAIL missing" in output
    spent = stage_cpu(output)
    assert list(spent) == ["synth", "floorplan", "place", "cts", "route", "finish"]
    assert BURN <= spent[burn] < 2 * BURN
    assert all(seconds < BURN / 2 for stage, seconds in spent.items() if stage != burn)
    assert BURN <= bench_cpu(output) < 2 * BURN + 1


def test_failed_stage_prints_its_cpu_time(tmp_path, monkeypatch, capfd):
    print(f"cpu: a place stage that spends {BURN} CPU s and fails prints both, and the bench its total")
    fake_flow(tmp_path / "flow_home", monkeypatch, "place", fail="place")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    output = capfd.readouterr().out
    assert re.search(r"^flow: place took [\d.]+ CPU s, failed$", output, re.M)
    assert "flow: FAIL the flow script stopped" in output
    spent = stage_cpu(output)
    assert list(spent) == ["synth", "floorplan", "place"]
    assert BURN <= spent["place"] < 2 * BURN
    assert BURN <= bench_cpu(output) < 2 * BURN + 1


def test_step_prints_its_cpu_time_also_when_it_raises(capsys):
    from benches import cpu

    print("cpu: a step that raises still prints its CPU line, marked failed")
    with pytest.raises(RuntimeError):
        with cpu.step("bench", "broken step"):
            raise RuntimeError("stop")
    assert re.search(r"^bench: broken step took [\d.]+ CPU s, failed$", capsys.readouterr().out, re.M)


def test_step_counts_the_cpu_time_of_children(capsys):
    from benches import cpu

    print(f"cpu: a child that spends {BURN} CPU s is counted once")
    with cpu.step("bench", "child"):
        subprocess.run([sys.executable, "-c", f"import time\nwhile time.process_time() < {BURN}:\n    pass\n"],
                       check=True)
    seconds = float(re.search(r"^bench: child took ([\d.]+) CPU s$", capsys.readouterr().out, re.M).group(1))
    assert BURN <= seconds < 2 * BURN
