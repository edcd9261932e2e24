# Reading the temperature sweep's runs

import pytest

from benches import sweep_temp
from benches.sweep_temp import SweepError
from model import latch_memory

OUTPUT = """\
peaking ss temp=55.0: ngspice: Error: Transient op failed, timestep too small; see build/x/run.log
peaking tt temp=55.0: g_dc=-14.958..-9.0288, boost_top_db=14.536, boost_bottom_db=5.909, phase_margin_min_deg=49.037
peaking ff temp=55.0: boost_top_db=12.079, boost_bottom_db=7.3164, phase_margin_min_deg=46.343
row boost_top, not measured: 1 of 1 runs gave no value: at ss temp=55.0, ngspice: Error
row phase_margin, met on the schematic: 46.343 deg (at least 35) at ff temp=55.0; 2 values from 46.343 to 49.037
row timing_margin_stretch, missed on the schematic: 0.15 UI (at least 0.2) at ss temp=55.0
Not a sign-off. Schematic of bias, boost_dac, rx_pad, rx_term; runs in build/x/spec
"""


# signoff's printed output

def test_summary_of_figures_and_of_a_fault():
    print("sweep: summary lines of a run that ran and of one that stopped")
    figures = sweep_temp.parse_summary("g_dc=-14.9..-9.02, boost_top_db=14.5, pick=none and 3 more")
    assert figures == {"g_dc": "-14.9..-9.02", "boost_top_db": "14.5", "pick": "none"}
    assert sweep_temp.parse_summary("ngspice: Error: The operating point could not be simulated") is None
    assert sweep_temp.parse_summary("boost_top_db=14.5, see run.log") is None
    assert sweep_temp.parse_summary("") is None


def test_output_gives_each_corner_and_row():
    points, rows = sweep_temp.read_output(OUTPUT, "peaking")
    assert sorted(points) == ["ff", "ss", "tt"]
    assert points["ss"].fault.startswith("ngspice: Error: Transient op failed")
    assert points["ss"].temp == 55.0
    assert points["tt"].fault == ""
    assert points["tt"].figures["boost_top_db"] == "14.536"
    assert rows["boost_top"].failed
    assert not rows["phase_margin"].failed
    rows["timing_margin_stretch"].stretch = True
    assert not rows["timing_margin_stretch"].failed


@pytest.mark.parametrize("text, message", [
    ("", "no peaking run"),
    ("signoff: there is no bench peaking\n", "no peaking run"),
    (OUTPUT + "peaking tt temp=55.0: boost_top_db=1\n", "reported twice"),
    (OUTPUT + "row phase_margin, met: 40 deg\n", "reported twice"),
])
def test_missing_or_repeated_output_fails(text, message):
    with pytest.raises(SweepError, match=message):
        sweep_temp.read_output(text, "peaking")


def test_records_keep_the_last_run(tmp_path):
    path = tmp_path / "runs.txt"
    path.write_text("model temp 0 exit 1 wall 1210 s\npeaking temp 55 exit 1 wall 80 s\n"
                    "model temp 0 exit 0 wall 990 s\n")
    assert sweep_temp.read_records(path) == {("model", 0): (0, 990), ("peaking", 55): (1, 80)}
    path.write_text("model temp 0 exit 1\n")
    with pytest.raises(SweepError, match="garbled"):
        sweep_temp.read_records(path)


# Folders and order

def test_point_folder_matches_the_temperature(tmp_path):
    spec = sweep_temp.run_folder(tmp_path, "model", 55) / "spec" / "model"
    for name in ("ss_temp_55.0", "ss_temp_5.0", "ff_temp_55.0"):
        (spec / name).mkdir(parents=True)
    assert sweep_temp.point_folder(tmp_path, "model", 55, "ss").name == "ss_temp_55.0"
    assert sweep_temp.point_folder(tmp_path, "model", 55, "tt") is None


def test_ends_of_the_range_run_first():
    assert sweep_temp.run_order([0, 27, 55, 80, 105]) == [0, 105, 27, 55, 80]
    assert sweep_temp.command("model", 105, "out")[3:8] == ["model", "--at", "temp=105", "-j", "2"]


# Failures

def test_failures_list_stops_warnings_and_missed_rows():
    print("sweep: failures of one temperature's peaking runs")
    points, rows = sweep_temp.read_output(OUTPUT, "peaking")
    rows["timing_margin_stretch"].stretch = True
    points["ff"].warnings = ["Instance: q.xb.xqbh Model: x Time: 0 |Vce|=1.61 has exceeded Vce_max=1.6"]
    results = {("peaking", 55): (points, rows), ("model", 80): "model was not run at 80 °C"}
    failures = sweep_temp.failures_of(results)
    assert len(failures) == 4
    assert any(line.startswith("peaking at ss, 55 °C stopped: ngspice") for line in failures)
    assert any("1 range warnings: Instance: q.xb.xqbh" in line for line in failures)
    assert "peaking at 55 °C: row boost_top not measured at ss" in failures
    assert not any("stretch" in line for line in failures)
    assert "model was not run at 80 °C" in failures[-1]


# Verdicts

def test_verdict_cells_give_signoff_word_worst_and_corner():
    _, rows = sweep_temp.read_output(OUTPUT, "peaking")
    assert sweep_temp.verdict_cell(rows["phase_margin"]) == "met, 46.34 at ff"
    assert sweep_temp.verdict_cell(rows["boost_top"]) == "not measured at ss"
    assert sweep_temp.verdict_cell(rows["timing_margin_stretch"]) == "missed, 0.15 at ss"


def test_limit_text_of_each_bound():
    assert sweep_temp.limit_text({"min": 35, "unit": "deg"}) == "≥ 35 deg"
    assert sweep_temp.limit_text({"max": 3, "unit": "dB", "corners": ["ss"]}) == "≤ 3 dB at ss"
    assert sweep_temp.limit_text({"min": 0.2, "unit": "UI", "stretch": True}) == "≥ 0.2 UI (stretch)"


# Details from the run folders

WARNING = "Instance: q.xb.xqbh.qnpn13g2 Model: xb.xqbh:npn13g2_nx_vbic |Vce|=1.61763 has exceeded Vce_max=1.6"


def test_peaking_details_read_loop_gain_and_warnings(tmp_path):
    from tests.test_budget import peaking_log

    print("sweep: a peaking run folder with one range warning")
    (tmp_path / "command.log").write_text(WARNING + "\n" + peaking_log())
    point = sweep_temp.Point("peaking", "ff", 105.0)
    sweep_temp.peaking_details(point, tmp_path)
    assert point.warnings == [WARNING]
    assert point.figures["loop_bottom"] == pytest.approx(1.5)
    assert point.figures["loop_top"] == pytest.approx(2.9)
    assert point.figures["ideal_top"] == pytest.approx(51.0)


def test_model_details_count_ngspice_logs_alone(tmp_path):
    (tmp_path / "probe_frontend.log").write_text(WARNING + "\n")
    (tmp_path / "command.log").write_text(f"lane: ngspice probe_frontend.sp\n"
                                          f"model: failed: probe_frontend: ngspice exit 0; {WARNING}\n")
    point = sweep_temp.Point("model", "ff", 105.0, fault="the command of bench model exited with 1: model: "
                                                          "failed; see build/x/command.log")
    sweep_temp.model_details(point, tmp_path)
    assert point.warnings == [WARNING]
    assert point.notes == ["no blocks.json"]
    assert point.cause.startswith("model: failed: probe_frontend")
    failures = sweep_temp.failures_of({("model", 105): ({"ff": point}, {})})
    assert failures[0].startswith("model at ff, 105 °C stopped: model: failed: probe_frontend")
    assert failures[0].endswith("(see build/x/command.log)")


def test_model_details_of_a_known_eye(tmp_path):
    from tests.test_pda import synthetic_blocks

    # take the committed thermal term of ss, which the budget adds to each half
    thermal = latch_memory.load()["ss"]
    synthetic_blocks().save(tmp_path / "blocks.json")
    point = sweep_temp.Point("model", "ss", 55.0)
    sweep_temp.model_details(point, tmp_path)
    assert point.figures["eye_mv"] == pytest.approx(99.0, abs=0.05)
    assert point.figures["left_mv"] == pytest.approx(29.99 - thermal, abs=0.05)
    assert point.figures["sensitivity_mv"] == pytest.approx(3.0)
    assert point.figures["timing_ui"] == pytest.approx(0.4678 - 2 * thermal / 100, abs=0.002)
    assert point.warnings == [] and point.notes == []


def test_finished_run_that_signoff_refused_is_voided(tmp_path):
    from tests.test_pda import synthetic_blocks

    synthetic_blocks().save(tmp_path / "blocks.json")
    point = sweep_temp.Point("model", "ff", 55.0, fault="the command of bench model printed: lane: insertion failed")
    sweep_temp.model_details(point, tmp_path)
    assert sweep_temp.run_cell(point).startswith("voided: the command")
    assert sweep_temp.failures_of({("model", 55): ({"ff": point}, {})})[0].startswith("model at ff, 55 °C voided")
    point.figures = {}
    assert sweep_temp.run_cell(point).startswith("stopped: the command")


# Values that a row left unjudged

def finished(corner, **figures):
    return sweep_temp.Point("model", corner, 55.0, figures={name: str(value) for name, value in figures.items()})


@pytest.mark.parametrize("status, hidden", [("not measured", True), ("missed on the schematic", False)])
def test_miss_behind_an_unmeasured_corner(status, hidden):
    print("sweep: a miss at ss behind a corner that signoff left unmeasured")
    entries = {"timing_margin": {"figure": "model.timing_margin_ui", "min": 0.1},
               "boost_reset": {"figure": "model.boost_reset_mismatch", "max": 0, "corners": ["ss"]}}
    rows = {"timing_margin": sweep_temp.Row("timing_margin", status, "1 of 3 runs gave no value: at ff temp=55.0"),
            "boost_reset": sweep_temp.Row("boost_reset", "met", "0 (at most 0) at ss temp=55.0")}
    points = {"ss": finished("ss", timing_margin_ui=-0.0187, boost_reset_mismatch=0),
              "tt": finished("tt", timing_margin_ui=0.39, boost_reset_mismatch=1),
              "ff": sweep_temp.Point("model", "ff", 55.0, fault="voided", figures={"timing_margin_ui": "-1"})}
    found = sweep_temp.hidden_misses(rows, points, entries)
    assert found == ([("timing_margin", "ss", -0.0187)] if hidden else [])


def test_either_end_of_a_printed_range_misses():
    entries = {"phase_margin": {"figure": "peaking.phase_margin_min_deg", "min": 35}}
    rows = {"phase_margin": sweep_temp.Row("phase_margin", "not measured", "")}
    points = {"tt": finished("tt", phase_margin_min_deg="34.2..50"),
              "ss": finished("ss", phase_margin_min_deg="40..36")}
    assert sweep_temp.hidden_misses(rows, points, entries) == [("phase_margin", "tt", 34.2)]


def test_stretch_row_hides_nothing():
    rows = {"timing_margin_stretch": sweep_temp.Row("timing_margin_stretch", "not measured", "", stretch=True)}
    points = {"ss": finished("ss", timing_margin_ui=0.15)}
    entries = {"timing_margin_stretch": {"figure": "model.timing_margin_ui", "min": 0.2}}
    assert sweep_temp.hidden_misses(rows, points, entries) == []


def test_corner_without_a_run_is_a_failure():
    print("sweep: signoff printed tt and ff but no ss run at 55 C, so ss is listed")
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("peaking ss"))
    points, rows = sweep_temp.read_output(text, "peaking")
    failures = sweep_temp.failures_of({("peaking", 55): (points, rows)})
    assert "peaking at ss, 55 °C: signoff reported no run" in failures
    assert not any(line.startswith(("peaking at tt", "peaking at ff")) for line in failures)


def test_nonzero_exit_with_nothing_read_is_a_failure():
    print("sweep: a run that exited 1 with every corner ran and every row met is still listed")
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(("peaking ss", "row ")))
    text += "\npeaking ss temp=55.0: boost_top_db=13.1, boost_bottom_db=2.4, phase_margin_min_deg=45.0\n"
    points, rows = sweep_temp.read_output(text, "peaking")
    assert sweep_temp.failures_of({("peaking", 55): (points, rows)}, {("peaking", 55): (0, 80)}) == []
    failures = sweep_temp.failures_of({("peaking", 55): (points, rows)}, {("peaking", 55): (1, 80)})
    assert failures == ["peaking at 55 °C: signoff sim exited with 1, and its output shows no failure"]


def test_sweep_runs_the_three_process_corners():
    print("sweep: every signoff sim names tt, ss and ff, which slow_cold and fast_hot repeat at a swept temperature")
    words = sweep_temp.command("peaking", 55, "out")
    assert words[words.index("--corner") + 1] == "tt,ss,ff"


# Rows that bind at fewer corners than the sweep runs

def test_own_corners_map_the_locked_corners_onto_the_swept_ones():
    print("sweep: ss and slow_cold are one swept corner, ss; tt alone is tt; no corners is all three")
    assert sweep_temp.own_corners({"corners": ["ss", "slow_cold"]}) == ["ss"]
    assert sweep_temp.own_corners({"corners": ["fast_hot"]}) == ["ff"]
    assert sweep_temp.own_corners({"corners": ["tt"]}) == ["tt"]
    assert sweep_temp.own_corners({}) == ["tt", "ss", "ff"]
    with pytest.raises(SweepError, match="nocorner"):
        sweep_temp.own_corners({"name": "x", "corners": ["nocorner"]})


RESTRICTED = """\
peaking tt temp=27.0: boost_top_db=14.3, boost_bottom_db=5.9, boost_step_min_db=0.76, phase_margin_min_deg=53.1
peaking ss temp=27.0: boost_top_db=SS_TOP, boost_bottom_db=2.45, boost_step_min_db=1.22, phase_margin_min_deg=55.1
peaking ff temp=27.0: boost_top_db=FF_TOP, boost_bottom_db=7.25, boost_step_min_db=0.28, phase_margin_min_deg=50.5
row boost_bottom, missed on the extracted layout: 7.25 dB (at most 3) at ff temp=27.0; 3 values from 2.45 to 7.25
row boost_top, STATUS on the extracted layout: LOW dB (at least 12) at CORNER temp=27.0
"""


@pytest.mark.parametrize("ss_top, ff_top, status, low, corner, missed", [
    ("13.3", "11.88", "missed", "11.88", "ff", False),
    ("11.88", "13.3", "missed", "11.88", "ss", True),
])
def test_rows_of_the_slow_corners_are_read_at_ss_alone(ss_top, ff_top, status, low, corner, missed):
    print(f"sweep: boost_top {ss_top} dB at ss and {ff_top} dB at ff; a miss counts only at ss")
    text = (RESTRICTED.replace("SS_TOP", ss_top).replace("FF_TOP", ff_top).replace("STATUS", status)
            .replace("LOW", low).replace("CORNER", corner))
    points, rows = sweep_temp.read_output(text, "peaking")
    failures = sweep_temp.failures_of({("peaking", 27): (points, rows)})
    assert not any("boost_bottom" in line for line in failures)
    assert any("row boost_top reads 11.88" in line and "at ss" in line for line in failures) == missed
    assert len(failures) == int(missed)
    entries = sweep_temp.limit_rows()
    assert sweep_temp.own_cell(entries["boost_bottom"], points) == "2.45 at ss"
    assert sweep_temp.own_cell(entries["boost_top"], points) == f"{float(ss_top):.4g} at ss"


def test_row_of_the_slow_corners_unmeasured_at_ss_is_a_failure():
    print("sweep: ss stopped, so boost_top is not measured at ss, whatever signoff judged at tt and ff")
    text = RESTRICTED.replace("SS_TOP", "1").replace("FF_TOP", "13").replace("STATUS", "met").replace(
        "LOW", "13").replace("CORNER", "ff")
    text = "\n".join("peaking ss temp=27.0: ngspice: Error: singular matrix; see x/run.log"
                     if line.startswith("peaking ss") else line for line in text.splitlines())
    points, rows = sweep_temp.read_output(text, "peaking")
    failures = sweep_temp.failures_of({("peaking", 27): (points, rows)})
    assert "peaking at 27 °C: row boost_top not measured at ss" in failures
    assert "peaking at 27 °C: row boost_bottom not measured at ss" in failures
