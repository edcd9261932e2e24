# Loop lines and budgets with known answers

import pytest

from benches import budget
from benches.budget import BudgetError
from tests.test_pda import MEMORY, synthetic_blocks


def code_line(code, loop2=None, margin2=None):
    """A peaking line whose every figure differs, so that a swapped or shifted field shows."""
    loop1 = 1.5 + 0.2 * code
    loop2 = loop1 - 0.01 if loop2 is None else loop2
    margin2 = 95.0 - 6 * code if margin2 is None else margin2
    return (f"code {code} boost {2 + 1.5 * code:g} dB, dc gain {-9 - 0.8 * code:g} dB, L {loop1:g} {loop2:g}, "
            f"margin {94 - 6 * code:g} {margin2:g} deg, ideal {93 - 6 * code:g} deg")


def peaking_log(lines=None):
    lines = [code_line(code) for code in range(8)] if lines is None else lines
    return "\n".join(["Doing analysis at TEMP = 27.000000", "g_dc = -9.1", *lines, "boost_top_db = 1.2e+01"]) + "\n"


# Peaking lines

def test_peaking_lines_are_read_in_place():
    print("budget: eight loop lines with distinct fields")
    loops = budget.read_peaking(peaking_log())
    assert [loop.code for loop in loops] == list(range(8))
    third = loops[3]
    assert third.boost_db == pytest.approx(6.5)
    assert third.dc_gain_db == pytest.approx(-11.4)
    assert third.loop_gain == pytest.approx((2.1, 2.09))
    assert third.margin_deg == pytest.approx((76.0, 77.0))
    assert third.ideal_deg == pytest.approx(75.0)


def test_peaking_lines_in_any_order():
    lines = [code_line(code) for code in reversed(range(8))]
    loops = budget.read_peaking(peaking_log(lines))
    assert loops[7].loop_gain[0] == pytest.approx(2.9)
    assert loops[0].loop_gain[0] == pytest.approx(1.5)


@pytest.mark.parametrize("lines, message", [
    ([code_line(code) for code in range(7)], "no line for code 7"),
    ([code_line(code) for code in range(8)] + [code_line(4)], "printed twice"),
    ([code_line(code) for code in range(8)] + [code_line(8)], "not a boost code"),
    ([code_line(code) for code in range(7)] + ["code 7 boost 13 dB, dc gain -15 dB, L 2.5 2.4, margin  deg, "
                                               "ideal 52 deg"], "garbled"),
    ([code_line(code) for code in range(7)] + [code_line(7, loop2=float("nan"))], "garbled"),
    ([], "no line for code 0"),
])
def test_missing_or_garbled_peaking_lines_fail(lines, message):
    with pytest.raises(BudgetError, match=message):
        budget.read_peaking(peaking_log(lines))


def test_missing_peaking_log_fails(tmp_path):
    with pytest.raises(BudgetError, match="does not exist"):
        budget.read_peaking_log(tmp_path / "run.log")


# Model budget

def test_budget_of_the_hand_worked_eye():
    """The eye of test_pda: each half is 49.5 mV at the peak and must hold 21.509 mV, so 27.991 mV is left."""
    print("budget: decision-level budget of a synthetic eye")
    found = budget.corner_budget(synthetic_blocks(), MEMORY)
    assert found.levels["upper"] == pytest.approx(49.5e-3, abs=0.05e-3)
    assert found.levels["lower"] == pytest.approx(49.5e-3, abs=0.05e-3)
    assert found.terms["noise"] == pytest.approx(7.03e-3)
    assert found.terms["thermal"] == pytest.approx(2.0e-3)
    assert found.terms["residual"] == pytest.approx(1.1e-3)
    assert found.terms["droop"] == pytest.approx(1.379e-3, abs=1e-6)
    assert found.left["upper"] == pytest.approx(27.991e-3, abs=0.05e-3)
    assert found.phase == pytest.approx(1.0e-9, abs=0.5e-12)
    assert found.width == pytest.approx(55.98e-12, abs=0.2e-12)
    assert found.deductions["jitter"] == pytest.approx(8.198e-12, abs=0.01e-12)
    assert found.timing_margin == pytest.approx(0.4278, abs=0.002)
    rows = budget.timing_rows([found])
    assert rows[0][6] == "42.78"
    row = budget.voltage_rows([found])[0]
    assert row[budget.VOLTAGE_HEADER.index("thermal memory (mV)")] == "2.00"
    assert row[budget.VOLTAGE_HEADER.index("droop (mV)")] == "1.38"


@pytest.mark.parametrize("upper, lower, worse", [(10e-3, 20e-3, "upper"), (20e-3, 10e-3, "lower")])
def test_worse_half_either_order(upper, lower, worse):
    found = budget.corner_budget(synthetic_blocks(), MEMORY)
    found.left = {"upper": upper, "lower": lower}
    assert found.worse_half == worse
    marked = [row[2] for row in budget.voltage_rows([found])]
    assert marked == ["upper (worse)" if worse == "upper" else "upper",
                      "lower (worse)" if worse == "lower" else "lower"]


def test_garbled_blocks_fail(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text('{"corner": "ss", "pulse_time": [0, 1]')
    with pytest.raises(BudgetError, match="blocks.json"):
        budget.read_blocks(path)


# Run folder

def test_run_folder_reports_what_it_cannot_read(tmp_path):
    print("budget: a run folder with ss's blocks.json missing")
    for corner in ("tt", "ss"):
        folder = tmp_path / "spec" / "peaking" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(peaking_log())
    model = tmp_path / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    synthetic_blocks(corner="tt").save(model / "blocks.json")
    loops, budgets, failures = budget.read_run(tmp_path, ("tt", "ss"))
    assert sorted(loops) == ["ss", "tt"]
    assert list(budgets) == ["tt"]
    assert len(failures) == 1 and failures[0].startswith("model at ss")
    text = budget.document(loops, budgets, failures, "a test run", None)
    assert text.splitlines()[0] == budget.GENERATED
    assert "model at ss" in text


# Five corners

STOP = "model: failed: the largest amplitude of the sweep does not settle"


def five_corner_run(root, stopped=()):
    """Peaking lines and blocks at every corner; the benches at the corners named stop in the DFE loop."""
    for corner in budget.CORNERS:
        peaking = root / "spec" / "peaking" / corner
        model = root / "spec" / "model" / corner
        peaking.mkdir(parents=True)
        model.mkdir(parents=True)
        if corner in stopped:
            (peaking / "command.log").write_text(peaking_log([code_line(code) for code in range(3)])
                                             .replace("boost_top_db = 1.2e+01", "Error: Transient op failed"))
            (model / "command.log").write_text(f"probe_slicer: DFE loop failed after 64.8 CPU s\n{STOP}\n")
            continue
        (peaking / "command.log").write_text(peaking_log())
        synthetic_blocks(corner=corner).save(model / "blocks.json")


def test_five_corners_with_one_stopped(tmp_path):
    print("budget: five corners, slow_cold stopped in the DFE loop")
    five_corner_run(tmp_path, stopped=("slow_cold",))
    loops, budgets, failures = budget.read_run(tmp_path)
    assert failures == []
    assert list(loops) == list(budget.CORNERS) and list(budgets) == list(budget.CORNERS)
    assert budgets["slow_cold"].reason == STOP
    assert loops["slow_cold"].reason == "Error: Transient op failed"
    assert budgets["fast_hot"].corner == "fast_hot"
    rows = budget.timing_rows(budgets.values())
    assert [row[0] for row in rows] == list(budget.CORNERS)
    assert rows[3][:2] == ["slow_cold", "not measured"]
    assert rows[4][7] == f"{budgets['fast_hot'].timing_margin:.3f}"
    text = budget.document(loops, budgets, failures, "a test run", None, tmp_path)
    assert f"(spec/model/slow_cold/command.log) ends in “{STOP}”" in text.replace("\n", " ")
    assert "At slow_cold the loop lines are not measured." in text
    assert "slow_cold  not measured" in text
    assert "At fast_hot:" in text


def test_a_stopped_corner_without_a_failure_line_fails(tmp_path):
    five_corner_run(tmp_path, stopped=("slow_cold",))
    (tmp_path / "spec" / "model" / "slow_cold" / "command.log").write_text("probe_slicer: DFE loop failed\n")
    (tmp_path / "spec" / "peaking" / "ss" / "command.log").unlink()
    _, budgets, failures = budget.read_run(tmp_path)
    assert "slow_cold" not in budgets
    assert failures == ["peaking at ss: " + f"{tmp_path}/spec/peaking/ss/command.log does not exist",
                        "model at slow_cold: " + f"{tmp_path}/spec/model/slow_cold/blocks.json does not exist, and "
                        f"{tmp_path}/spec/model/slow_cold/command.log holds no failure line"]
    (tmp_path / "spec" / "model" / "slow_cold" / "command.log").unlink()
    _, _, failures = budget.read_run(tmp_path, ("slow_cold",))
    assert failures[-1].endswith("command.log does not exist")


def test_a_garbled_line_of_a_stopped_deck_still_fails(tmp_path):
    five_corner_run(tmp_path, stopped=("ss",))
    log = tmp_path / "spec" / "peaking" / "ss" / "command.log"
    log.write_text(log.read_text().replace("margin 94 95 deg", "margin  deg"))
    _, _, failures = budget.read_run(tmp_path, ("ss",))
    assert len(failures) == 1 and "garbled" in failures[0]
