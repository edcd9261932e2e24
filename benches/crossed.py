# Crossed corners

import argparse
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import limits as stress
from benches import model as model_bench
from benches import cpu, offset, probe_frontend, probe_slicer, rig, sampling
from benches.rig import without_self_heating
from model import channel, pda, spice
from model import limits as device_limits

ROOT = spice.ROOT
KIT_NAME = stress.KIT.name
SPECIFICATION = ROOT / "signoff" / "lane.limits.toml"
CONFIGURATION = ROOT / "signoff" / "lane.toml"
OUT = ROOT / "build" / "crossed"
EXTRACTED = "extracted"
PARALLEL = 2
STEPS = ("peaking", "rl", "limits", "frontend", "slicer", "model")
VCC_RANGE = (2.375, 2.625)
VDDL_RANGE = (1.14, 1.26)
TEMP_RANGE = (0.0, 105.0)


class CrossedError(RuntimeError):
    """A crossing, a run or a result that the crossed corners cannot use."""


@dataclass(frozen=True)
class Crossing:
    name: str
    mos: str
    res: str
    cap: str
    hbt: str
    temp: float
    vcc: float
    vddl: float
    reason: str


# Slow and cold at low supply and fast and hot at high supply are the locked corners slow_cold and fast_hot,
# which signoff runs with every bench, so they are not repeated here.
CROSSINGS = (
    Crossing("fast_hot_low", "ff", "bcs", "bcs", "bcs", 105, 2.375, 1.14,
             "the hot ΔV_BE/R core's largest drops and the shortest R·C on low supplies press forward V_BC and "
             "loop gain together, where fast_hot is at high supply"),
    Crossing("fast_hot_split", "ff", "bcs", "bcs", "bcs", 105, 2.625, 1.14,
             "vcc high against vddl low puts the CML nodes that sg13_lv drains and cml2cmos hold at their highest "
             "while the CMOS levels sit at their lowest, where every locked corner moves both supplies together"),
    Crossing("ff_passives_wcs", "ff", "wcs", "wcs", "bcs", 27, 2.5, 1.2,
             "fast transistors on high-valued rppd and MIM give the largest drops of fixed currents and the "
             "longest R·C, a pairing that ff's bcs passives never meet"),
    Crossing("ss_passives_bcs", "ss", "bcs", "bcs", "wcs", 27, 2.5, 1.2,
             "slow transistors on low-valued rppd and MIM give the least Gm·R from fixed currents and put the "
             "devices' own poles closest to the shortest R·C"),
)


def crossing_named(name):
    found = [crossing for crossing in CROSSINGS if crossing.name == name]
    if not found:
        raise CrossedError(f"no crossing {name} ({', '.join(crossing.name for crossing in CROSSINGS)})")
    return found[0]


def locked_corner(crossing, path=SPECIFICATION):
    """The locked corner that a crossing repeats, or None where no corner of the limits file covers it."""
    for corner in tomllib.loads(Path(path).read_text())["corner"]:
        passive = "typ" if corner["process"] == "tt" else None
        settings = (corner["process"], corner.get("res", passive), corner.get("cap", passive),
                    corner.get("hbt", passive), float(corner["temp"]), float(corner["vdd"]),
                    float(corner.get("params", {}).get("vddl", math.nan)))
        if settings == (crossing.mos, crossing.res, crossing.cap, crossing.hbt, float(crossing.temp),
                        float(crossing.vcc), float(crossing.vddl)):
            return corner["name"]
    return None


def check_not_locked(crossing, path=SPECIFICATION):
    corner = locked_corner(crossing, path)
    if corner:
        raise CrossedError(f"{crossing.name} is the locked corner {corner}, which signoff already runs")


# Model header

def kit_sections(library):
    """The section names of one of the kit's corner libraries."""
    if not library.exists():
        raise CrossedError(f"{library} does not exist")
    names = set()
    for line in library.read_text(encoding="latin-1").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            names.add(words[1])
    return names


def sections(crossing):
    """The kit's corner sections of a crossing, as (library, section) pairs."""
    return [("cornerMOSlv", f"mos_{crossing.mos}"), ("cornerMOShv", f"mos_{crossing.mos}"),
            ("cornerRES", f"res_{crossing.res}"), ("cornerCAP", f"cap_{crossing.cap}"),
            ("cornerHBT", f"hbt_{crossing.hbt}"), ("cornerDIO", f"dio_{crossing.mos}")]


def check_ranges(crossing):
    for label, value, (low, high) in (("vcc", crossing.vcc, VCC_RANGE), ("vddl", crossing.vddl, VDDL_RANGE),
                                      ("temperature", crossing.temp, TEMP_RANGE)):
        if not low <= value <= high:
            raise CrossedError(f"{crossing.name}: {label} {value:g} lies outside {low:g} to {high:g}")


def header(crossing, kit=KIT_NAME):
    """The model header of a crossing, built as the locked corners' are, from the kit's corner sections."""
    check_ranges(crossing)
    root = stress.KIT.parent / kit
    models = root / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise CrossedError(f"kit {kit} has no ngspice models under {root}")
    lines = []
    for library, section in sections(crossing):
        path = models / f"{library}.lib"
        if section not in kit_sections(path):
            raise CrossedError(f"{crossing.name}: {library}.lib of {kit} has no section {section}")
        lines.append(f".lib {path} {section}")
    standard_cells = root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    for path in (models / "sg13g2_bondpad.lib", standard_cells):
        if not path.exists():
            raise CrossedError(f"kit {kit} has no {path.name}")
        lines.append(f".include {path}")
    lines += [".option seed=1 warn=1"]
    options = spice_options()
    if options:
        lines.append(f".option {options}")
    lines += [f".temp {crossing.temp:g}", f".param vdd={crossing.vcc:g}", f".param vddl={crossing.vddl:g}"]
    return "\n".join(lines) + "\n"


def spice_options():
    """The [spice] options that signoff adds to every header of the lane's configuration."""
    return tomllib.loads(CONFIGURATION.read_text()).get("spice", {}).get("options", "")


# Cells, with the drawn ones extracted

def lane_library():
    return tomllib.loads(CONFIGURATION.read_text())["library"]


def schematic_path(cell):
    return ROOT / lane_library()["schematic"].format(cell=cell)


def drawn_cells():
    """The cells of the lane's configuration that have a layout, as {cell: layout path}."""
    found = {}
    for cell in tomllib.loads(CONFIGURATION.read_text()).get("cell", []):
        if cell.get("layout"):
            found[cell["name"]] = ROOT / cell["layout"]
    return found


def subckt_ports(text, cell):
    """The ports of one .subckt in a netlist; a cell defined twice or not at all fails."""
    found = [line.split()[2:] for line in text.splitlines()
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(found) != 1:
        raise CrossedError(f"the netlist defines {cell} {len(found)} times")
    return [word for word in found[0] if "=" not in word]


def extract(folder, cells=None):
    """Ask signoff for the extracted netlist of every drawn cell, the one that its benches simulate."""
    cells = sorted(drawn_cells()) if cells is None else cells
    if not cells:
        return
    if shutil.which("signoff") is None:
        raise CrossedError("signoff is not installed, so the drawn cells cannot be extracted")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Remove the earlier netlists first, so that a failed extraction cannot leave one behind.
    for cell in cells:
        (folder / f"{cell}.spice").unlink(missing_ok=True)
    command = ["signoff", "extract", str(CONFIGURATION.relative_to(ROOT)), *cells, "--out", str(folder / "run"),
               "--to", str(folder)]
    print(f"crossed: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "extract.log").write_text(result.stdout)
    if result.returncode != 0:
        last = result.stdout.strip().splitlines()[-1] if result.stdout.strip() else "no output"
        raise CrossedError(f"signoff extract exited with {result.returncode}: {last}")


def extraction(folder, drawn=None):
    """The extracted netlist of every drawn cell, as {cell: text}.

    A netlist that is missing, older than its layout or schematic, or whose ports differ from the schematic's
    fails, because the crossings must simulate what the signoff benches simulate.
    """
    drawn = drawn_cells() if drawn is None else drawn
    found = {}
    for cell, layout in drawn.items():
        path = Path(folder) / f"{cell}.spice"
        schematic = schematic_path(cell)
        for needed in (layout, schematic):
            if not needed.exists():
                raise CrossedError(f"{cell}: {needed} does not exist (make build)")
        if not path.exists():
            raise CrossedError(f"{cell} is drawn, and its extraction {path} does not exist (make crossed writes it)")
        newer = [source.name for source in (layout, schematic) if source.stat().st_mtime > path.stat().st_mtime]
        if newer:
            raise CrossedError(f"the extraction {path} is older than {' and '.join(newer)}")
        text = path.read_text()
        ports = subckt_ports(text, cell)
        if ports != subckt_ports(schematic.read_text(), cell):
            raise CrossedError(f"{path} gives {cell} the ports {' '.join(ports)}, which differ from its schematic's")
        found[cell] = text
    return found


def fingerprint(extracted):
    """A short digest of each extracted netlist, which ties a crossing's results to one extraction."""
    return {cell: hashlib.sha256(text.encode()).hexdigest()[:16] for cell, text in sorted(extracted.items())}


def cells_text(extracted):
    """The cells of [library], each drawn one as extracted and the others as schematics, as signoff gives them."""
    parts = ["* The cells of the crossed corners"]
    for cell in lane_library()["cells"]:
        if cell in extracted:
            parts.append(extracted[cell])
            continue
        path = schematic_path(cell)
        if not path.exists():
            raise CrossedError(f"cell {cell} has no schematic {path.relative_to(ROOT)}")
        parts.append(path.read_text())
    missing = sorted(set(drawn_cells()) - set(extracted))
    if missing:
        raise CrossedError(f"{', '.join(missing)} is drawn, and no extraction of it was given")
    return "\n".join(parts)


def without_subckts(text, names):
    """A netlist's text less the .subckt blocks of the given names."""
    kept, skipping = [], None
    for line in text.splitlines():
        words = line.split()
        if skipping is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1] in names:
            skipping = words[1]
        elif skipping is not None and words[:1] and words[0].lower() == ".ends":
            skipping = None
        elif skipping is None:
            kept.append(line)
    if skipping is not None:
        raise CrossedError(f".subckt {skipping} has no .ends")
    return "\n".join(kept)


def deck_body(path, cells_path):
    """A deck's lines after its title, with the crossing's cells in place of its own copies of them.

    As signoff does, an include of a listed cell's file keeps only the subcircuits that the cells do not define
    (the peaking deck's loop copies use ctle_stage's schematic parts), and other includes are made absolute.
    """
    listed = set(lane_library()["cells"])
    lines = Path(path).read_text().splitlines()
    body = [f".include {cells_path}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            included = ROOT / words[1]
            if not included.exists():
                raise CrossedError(f"{Path(path).name} includes {words[1]}, which does not exist")
            if included.parent == ROOT / "cells" and included.stem in listed:
                body.append(without_subckts(included.read_text(), listed))
                continue
            line = f".include {included}"
        body.append(line)
    return lines[0], body


def prepare(crossing, folder, extracted):
    """The crossing's run folder with its header, cells and start-up file, as a model.spice.Corner."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* {crossing.name}\n" + header(crossing))
    (folder / "cells.spice").write_text(cells_text(extracted))
    osdi = [f"osdi {stress.KIT / 'libs.tech' / 'ngspice' / 'osdi' / name}.osdi" for name in stress.OSDI]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                                                  "set numdgt=10"] + osdi) + "\n")
    corner = spice.Corner({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                           "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": crossing.name,
                           "SIGNOFF_VDD": str(crossing.vcc), "SIGNOFF_VDDL": str(crossing.vddl),
                           "SIGNOFF_TEMP": str(crossing.temp)})

    # The lane's benches run the npn13G2 without self-heating, so the copy must build from this header.
    without_self_heating(corner)
    return corner


# Deck benches

def deck_text(path, header_path, cells_path):
    """A bench deck behind a header, on the crossing's cells."""
    title, body = deck_body(path, cells_path)
    return "\n".join([title, f".include {header_path}"] + body) + "\n"


def printed_figures(log, names):
    """The values that a deck printed as `name = number`. A missing, repeated or garbled one fails."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            if words[0] in found:
                raise CrossedError(f"{words[0]} is printed twice")
            try:
                value = float(words[2])
            except ValueError as error:
                raise CrossedError(f"{words[0]} = {words[2]} is not a number") from error
            if not math.isfinite(value):
                raise CrossedError(f"{words[0]} = {words[2]} is not finite")
            found[words[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossedError(f"the log prints no {', '.join(missing)}")
    return found


DECK_FIGURES = {
    "peaking": ("boost_top_db", "boost_bottom_db", "boost_step_min_db", "phase_margin_min_deg"),
    "rl": ("return_loss_min_db",),
}


def deck_bench(corner, name):
    folder = corner.folder / name
    # run the peaking deck on the lane's header, as its bench does
    header = without_self_heating(corner) if name == "peaking" else corner.header
    log = spice.run(deck_text(ROOT / "benches" / f"{name}.sp", header, corner.netlist), folder, name)
    for line in log.splitlines():
        if line.startswith(("code ", "return loss:")):
            print(f"crossed: {name}: {line.strip()}", flush=True)
    return printed_figures(log, DECK_FIGURES[name])


# Device limits

LIMIT_GROUPS = {"vce": "vce", "vbc": "vbc", "vds": "lv", "vgs": "lv", "vgd": "lv", "vdb": "lv"}


def limit_figures(tables):
    """The worst V_CE, forward V_BC and sg13_lv voltage of each block over every deck's table."""
    figures = {}
    for table in tables:
        for (block, quantity), (item, _) in table.items():
            key = f"{block}.{LIMIT_GROUPS[quantity]}"
            figures[key] = max(figures.get(key, -math.inf), item.value)
    return figures


def device_stress(corner):
    """The stress decks of benches/limits.py at the crossing, one case after another."""
    unheated = corner.folder / "header_noheat.spice"
    headers = (f".include {corner.header}", f".include {unheated}")
    cells = {path.stem for path in (ROOT / "cells").glob("*.spice")}
    standard_cells = stress.STANDARD_CELLS.read_text(errors="replace")
    tables, figures, failures = [], {}, []
    for deck in stress.DECKS:
        # write the deck on the crossing's cells, so that its devices are the extraction's
        source = corner.folder / "limits" / f"{deck}.sp"
        source.parent.mkdir(parents=True, exist_ok=True)
        title, body = deck_body(stress.deck_path(deck), corner.netlist)
        source.write_text("\n".join([title] + body) + "\n")
        devices = stress.flatten(deck, standard_cells, source=source)
        warnings = 0
        for case in stress.cases(deck, source=source):
            found, errors = stress.simulate(deck, case, headers, devices, corner.folder / "limits" / deck / case[0],
                                            source=source)
            warnings += len(found)
            failures += [f"{deck}: {line}" for line in errors]
            for line in found[:5]:
                print(f"crossed: limits: {deck}: range warning: {line}", flush=True)
        figures[f"{deck}.range_warnings"] = warnings
        table = stress.measure(deck, corner.folder / "limits" / deck, devices, cells)
        stress.report(table, deck)
        tables.append(table)
    figures.update(limit_figures(tables))
    if failures:
        raise CrossedError("; ".join(failures[:5]), figures)
    return figures


# Probes and model

def level_steps(levels):
    """Largest step and lowest DNL (in LSB, from the mean step) of a DAC's levels against code."""
    steps = np.diff(np.asarray(levels, dtype=float))
    if steps.size < 1 or not np.all(np.isfinite(steps)):
        raise CrossedError("a DAC needs at least two finite levels")
    lsb = (levels[-1] - levels[0]) / steps.size
    lowest = float(np.min(steps) / lsb - 1) if lsb > 0 else -1.0
    return float(np.max(np.abs(steps))), lowest


def frontend_figures(frontend, vcc):
    return {"summer_bandwidth_ghz": frontend["summer_bandwidth_hz"] / 1e9,
            "clock_jitter_fs": frontend["clock_jitter_rms"] * 1e15,
            "common_mode_drop_v": vcc - frontend["common_mode"],
            "noise_mv": frontend["noise_rms"] * 1e3}


def slicer_probe(corner, common_mode):
    """The slicer probe's runs one after another, as probe_slicer.measure() makes them.

    A run that fails leaves the figures of the others, and the runs that need its result are skipped. Returns
    the dictionary that measure() gives where every run succeeds, and a list of failures.
    """
    found, failures = {}, []

    def part(name, work, *needs):
        missing = [need for need in needs if need not in found]
        if missing:
            failures.append(f"{name} skipped for want of {', '.join(missing)}")
            return
        started = cpu.seconds()
        print(f"crossed: slicer: {name}", flush=True)
        try:
            found[name] = work()
        except Exception as failure:
            failures.append(f"{name}: {type(failure).__name__}: {failure}")
            print(f"crossed: slicer: {name} failed: {str(failure)[:600]}", flush=True)
        print(f"crossed: slicer: {name} took {cpu.seconds() - started:.0f} CPU s", flush=True)

    # run each part
    part("insertion", lambda: sampling.insertion_delay(corner, common_mode))
    part("levels", lambda: probe_slicer.levels(corner, common_mode))
    part("latches", lambda: probe_slicer.offsets_and_clocks(corner, common_mode))
    part("loop", lambda: probe_slicer.loop_settling(
        corner, common_mode, found["latches"][0]["even"]["input_threshold"], found["latches"][0]["even"]["gain"],
        found["latches"][0]["even"]["offset"], found["insertion"]), "latches", "insertion")
    part("pipeline", lambda: probe_slicer.pipeline_latency(corner, common_mode, found["insertion"]), "insertion")

    # gather the Blocks fields
    slicer = {}
    if "insertion" in found:
        slicer["insertion_delay"] = found["insertion"]
    if "levels" in found:
        slicer.update(found["levels"][0])
    if "latches" in found:
        latches, slicer["duty_error"], slicer["skew"] = found["latches"]
        slicer["offset"] = {path: item["offset"] for path, item in latches.items()}
    if "loop" in found:
        slicer["sensitivity"], _, slicer["h1_residual"], _ = found["loop"]
    if "levels" in found and "pipeline" in found:
        settling, latency = found["levels"][1], found["pipeline"][0]
        slicer["code_to_q"] = max(settling.values()) + latency + probe_slicer.WORD_PERIOD + rig.UNIT_INTERVAL
    return slicer, failures


def slicer_figures(slicer):
    """The judged figures of whatever the slicer probe measured."""
    figures = {}
    scaled = {"sensitivity": ("sensitivity_mv", 1e3), "h1_residual": ("h1_residual_pct", 100),
              "duty_error": ("duty_error_ps", 1e12), "skew": ("skew_ps", 1e12), "code_to_q": ("code_to_q_ns", 1e9),
              "insertion_delay": ("insertion_delay_ps", 1e12)}
    for name, (figure, scale) in scaled.items():
        if name in slicer:
            figures[figure] = slicer[name] * scale
    if "offset" in slicer:
        figures["latch_offset_max_mv"] = max(abs(value) for value in slicer["offset"].values()) * 1e3
    for prefix, name in (("", "trim_level"), ("error_", "error_trim_level")):
        if name in slicer:
            figures[f"{prefix}trim_reach_mv"] = offset.trim_range(slicer[name]) * 1e3
            figures[f"{prefix}trim_step_max_mv"] = offset.largest_step(slicer[name])[0] * 1e3
    for name in ("tap_level", "error_tap_level", "dlev_level"):
        if name in slicer:
            figures[f"{name.replace('_level', '')}_dnl_lsb"] = level_steps(slicer[name])[1]
    return figures


def model_figures(blocks, analysis):
    chosen = analysis.chosen
    pulse = np.asarray(blocks.pulse[chosen.code])
    return {"eye_height_mv": chosen.eye_height * 1e3, "timing_margin_ui": chosen.timing_margin,
            "boost_pick": analysis.pick, "pulse_peak_mv": float(pulse.max()) * 1e3}


# One crossing

def run_crossing(crossing, folder, extracted_folder, steps=STEPS):
    """Run the chosen steps at one crossing, one ngspice at a time, and write results.json after each."""
    check_not_locked(crossing)
    extracted = extraction(extracted_folder)
    corner = prepare(crossing, folder, extracted)
    digests = fingerprint(extracted)
    print(f"crossed: {crossing.name} in {corner.folder}, "
          f"{', '.join(sorted(extracted)) or 'no cell'} extracted ({Path(extracted_folder).resolve()})", flush=True)

    # Point every ngspice run, in any subfolder, at the crossing's start-up file.
    os.environ["SPICE_USERINIT_DIR"] = str(corner.folder)
    os.environ["PDK"] = KIT_NAME
    path = corner.folder / "results.json"
    kept = {}

    # keep the steps that this run does not repeat
    results = {"crossing": crossing.name, "extraction": digests, "steps": {}}
    if path.exists():
        try:
            earlier = load_results(path)
            if earlier["extraction"] != digests:
                raise CrossedError("they were made on another extraction")
            results = earlier
        except CrossedError as error:
            print(f"crossed: {crossing.name}: the earlier results are dropped: {error}", flush=True)

    def step(name, work):
        started = cpu.seconds()
        print(f"crossed: {crossing.name}: {name}", flush=True)
        entry = {"figures": {}, "error": ""}
        # Record any failure, limits.py's SystemExit among them, so that the later steps still run.
        try:
            entry["figures"] = {key: float(value) for key, value in work().items()}
        except (Exception, SystemExit) as failure:
            partial = failure.args[1] if len(failure.args) > 1 and isinstance(failure.args[1], dict) else {}
            entry["figures"] = {key: float(value) for key, value in partial.items()}
            entry["error"] = f"{type(failure).__name__}: {failure.args[0] if failure.args else ''}"[:2000]
            print(f"crossed: {crossing.name}: {name} failed: {entry['error'][:600]}", flush=True)
        entry["cpu_s"] = round(cpu.seconds() - started, 1)
        results["steps"][name] = entry
        results["steps"] = {key: results["steps"][key] for key in STEPS if key in results["steps"]}
        path.write_text(json.dumps(results, indent=1))
        shown = ", ".join(f"{key} {value:.4g}" for key, value in entry["figures"].items())
        print(f"crossed: {crossing.name}: {name} took {entry['cpu_s']:.0f} CPU s; {shown}", flush=True)

    def frontend():
        (corner.folder / "channel.spice").write_text(channel.netlist())
        kept["frontend"] = probe_frontend.measure(corner)
        return frontend_figures(kept["frontend"], crossing.vcc)

    def slicer():
        if "frontend" not in kept:
            raise CrossedError("the front-end probe gave no common mode for the slicer probes")
        kept["slicer"], failures = slicer_probe(corner, kept["frontend"]["common_mode"])
        figures = slicer_figures(kept["slicer"])
        if failures:
            raise CrossedError("; ".join(failures), figures)
        return figures

    def model():
        if "frontend" not in kept or "slicer" not in kept:
            raise CrossedError("the probes did not finish, so there is nothing to analyse")
        blocks = model_bench.fill_blocks(crossing.name, kept["frontend"], kept["slicer"])
        blocks.save(corner.folder / "blocks.json")
        analysis = pda.analyse(blocks)
        for line in pda.summary(analysis):
            print(f"crossed: {crossing.name}: model: {line}", flush=True)
        return model_figures(blocks, analysis)

    work = {"peaking": lambda: deck_bench(corner, "peaking"), "rl": lambda: deck_bench(corner, "rl"),
            "limits": lambda: device_stress(corner), "frontend": frontend, "slicer": slicer, "model": model}
    for name in steps:
        step(name, work[name])
    return results


# Criteria

@dataclass(frozen=True)
class Criterion:
    block: str
    step: str
    figure: str
    label: str
    bound: str
    limit: float
    unit: str
    source: str

    def passes(self, value):
        return value >= self.limit if self.bound == "min" else value <= self.limit

    def text(self):
        return f"{'≥' if self.bound == 'min' else '≤'} {self.limit:g} {self.unit}".strip()


# block, step, figure, locked row, label
ROW_FIGURES = (
    ("front end", "peaking", "boost_top_db", "boost_top", "boost at code 7"),
    ("front end", "peaking", "boost_bottom_db", "boost_bottom", "boost at code 0"),
    ("front end", "peaking", "boost_step_min_db", "boost_monotonic", "smallest boost step"),
    ("front end", "peaking", "phase_margin_min_deg", "phase_margin", "phase margin, every code"),
    ("front end", "rl", "return_loss_min_db", "return_loss", "return loss"),
    ("slicers", "slicer", "latch_offset_max_mv", "offset_raw", "latch's own offset, worst path"),
    ("trim_dac", "slicer", "trim_reach_mv", "trim_range", "trim reach, data summer"),
    ("trim_dac", "slicer", "trim_step_max_mv", "trim_step", "largest trim step, data summer"),
    ("trim_dac", "slicer", "error_trim_reach_mv", "trim_range", "trim reach, error summer"),
    ("trim_dac", "slicer", "error_trim_step_max_mv", "trim_step", "largest trim step, error summer"),
    ("model", "model", "timing_margin_ui", "timing_margin", "timing margin at 1e-12"),
)

# block, step, figure, label, bound, limit, unit, source
WORKING = (
    ("summer", "frontend", "summer_bandwidth_ghz", "summer bandwidth with its latch", "min", 14.0, "GHz",
     "h1 settling budget"),
    ("clk_buf", "frontend", "clock_jitter_fs", "clock jitter from .noise", "max", 300.0, "fs", "clk_buf budget"),
    ("front end", "frontend", "common_mode_drop_v", "output common mode below vcc", "min", 0.2, "V",
     "level table"),
    ("front end", "frontend", "common_mode_drop_v", "output common mode below vcc", "max", 0.4, "V",
     "level table"),
    ("cml_latch", "slicer", "sensitivity_mv", "sensitivity for 98 % h1 settling", "max", 5.0, "mV",
     "margin budget"),
    ("summer", "slicer", "h1_residual_pct", "h1 tap unsettled at the sampling instant", "max", 2.0, "%",
     "h1 settling budget"),
    ("clk_buf", "slicer", "duty_error_ps", "duty error at the latches", "max", 2.0, "ps", "clk_buf budget"),
    ("clk_buf", "slicer", "skew_ps", "skew between the slicers", "max", 3.0, "ps", "clk_buf budget"),
    ("tap_dac", "slicer", "tap_dnl_lsb", "lowest DNL, data summer", "min", -0.5, "LSB", "monotonic DAC"),
    ("tap_dac", "slicer", "error_tap_dnl_lsb", "lowest DNL, error summer", "min", -0.5, "LSB", "monotonic DAC"),
    ("dlev_dac", "slicer", "dlev_dnl_lsb", "lowest DNL", "min", -0.5, "LSB", "monotonic DAC"),
    # rx_regs discards 8 words after a code change, which covers a delay of (8 - 4) words of 6.4 ns.
    ("slicers", "slicer", "code_to_q_ns", "code change to q", "max", 25.6, "ns", "discard reset value"),
    ("model", "model", "eye_height_mv", "eye height at the pick", "min", 40.0, "mV", "eye floor"),
)

LIMIT_LABELS = {"vce": "worst V_CE", "vbc": "worst forward V_BC", "lv": "worst sg13_lv voltage"}


def criteria(figures_by_crossing=()):
    """Every fixed criterion, then the device limits of each block that a limits step reported."""
    rows = {row["name"]: row for row in tomllib.loads(SPECIFICATION.read_text())["spec"]}
    found = []
    for block, step, figure, name, label in ROW_FIGURES:
        row = rows[name]
        bound = "min" if "min" in row else "max"
        found.append(Criterion(block, step, figure, label, bound, float(row[bound]), row.get("unit", ""),
                               f"row {name}"))
    found += [Criterion(block, step, figure, label, bound, limit, unit, source)
              for block, step, figure, label, bound, limit, unit, source in WORKING]
    keys = sorted({key for figures in figures_by_crossing for key in figures})
    for key in keys:
        owner, quantity = key.rsplit(".", 1)
        if quantity == "range_warnings":
            found.append(Criterion(f"{owner} deck", "limits", key, "range warnings", "max", 0, "", "no warning"))
        elif quantity in LIMIT_LABELS:
            limit = device_limits.LIMITS["vds" if quantity == "lv" else quantity]
            found.append(Criterion(owner, "limits", key, LIMIT_LABELS[quantity], "max", limit, "V", "kit limit"))
        else:
            raise CrossedError(f"the limits step gave an unknown figure {key}")
    return found


# Results

def load_results(path):
    """One crossing's results.json, checked: every step holds finite figures, an error text and its CPU time."""
    path = Path(path)
    if not path.exists():
        raise CrossedError(f"{path} was not written")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CrossedError(f"{path}: {error}") from error
    if not isinstance(results, dict) or not isinstance(results.get("crossing"), str) \
            or not isinstance(results.get("steps"), dict):
        raise CrossedError(f"{path}: no crossing name or steps")
    digests = results.get("extraction")
    if not isinstance(digests, dict) or not all(isinstance(value, str) and value for value in digests.values()):
        raise CrossedError(f"{path}: no record of the extraction that the crossing simulated")
    for name, entry in results["steps"].items():
        if name not in STEPS or not isinstance(entry, dict) or not isinstance(entry.get("error"), str) \
                or not isinstance(entry.get("figures"), dict) or not isinstance(entry.get("cpu_s"), (int, float)):
            raise CrossedError(f"{path}: step {name} is garbled")
        for key, value in entry["figures"].items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CrossedError(f"{path}: {name}.{key} = {value!r} is not a finite number")
    return results


@dataclass(frozen=True)
class Verdict:
    criterion: Criterion
    crossing: str
    value: float | None
    note: str

    @property
    def passed(self):
        return self.value is not None and self.criterion.passes(self.value)


def judge(results, criterion):
    """One criterion at one crossing; a step that failed or a figure that is missing fails."""
    entry = results["steps"].get(criterion.step)
    if entry is None:
        return Verdict(criterion, results["crossing"], None, f"{criterion.step} did not run")
    value = entry["figures"].get(criterion.figure)
    if value is None:
        return Verdict(criterion, results["crossing"], None, entry["error"][:120] or "missing")
    return Verdict(criterion, results["crossing"], float(value), entry["error"][:120])


def worst(verdicts):
    """The verdict furthest on the wrong side of its criterion; a missing value is the worst of all."""
    if not verdicts:
        raise CrossedError("no verdicts to compare")
    missing = [verdict for verdict in verdicts if verdict.value is None]
    if missing:
        return missing[0]
    sign = 1 if verdicts[0].criterion.bound == "min" else -1
    return min(verdicts, key=lambda verdict: sign * verdict.value)


def table(all_results):
    """Verdicts of every criterion at every crossing, in the order of the criteria."""
    limit_figures_seen = [results["steps"].get("limits", {}).get("figures", {}) for results in all_results]
    rows = []
    for criterion in criteria(limit_figures_seen):
        rows.append([judge(results, criterion) for results in all_results])
    return rows


def value_text(verdict):
    if verdict.value is None:
        return "none"
    return f"{verdict.value:.4g}"


def print_table(rows, names):
    print(f"\n{'block':<16} {'figure':<40} {'criterion':<12} " + " ".join(f"{name:>16}" for name in names)
          + f"  {'worst':<16}")
    for verdicts in rows:
        criterion = verdicts[0].criterion
        cells = [f"{value_text(verdict) + (' ok' if verdict.passed else ' FAIL'):>16}" for verdict in verdicts]
        print(f"{criterion.block:<16} {criterion.label:<40} {criterion.text():<12} " + " ".join(cells)
              + f"  {worst(verdicts).crossing}")


def print_long(rows):
    print(f"\n{'block':<16} {'crossing':<16} {'figure':<40} {'measured':>10} {'criterion':<12} {'source':<22} result")
    for verdicts in rows:
        for verdict in verdicts:
            criterion = verdict.criterion
            result = "pass" if verdict.passed else "FAIL" + (f" ({verdict.note})" if verdict.value is None else "")
            print(f"{criterion.block:<16} {verdict.crossing:<16} {criterion.label:<40} {value_text(verdict):>10} "
                  f"{criterion.text():<12} {criterion.source:<22} {result}")


# Runner

def run_child(crossing, out, steps):
    """Run one crossing in its own process and print its CPU time, ngspice included."""
    folder = Path(out) / crossing.name
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "benches.crossed", "--one", crossing.name, "--out", str(out),
               "--steps", *steps]
    environment = dict(os.environ, PYTHONUNBUFFERED="1")
    with open(folder / "run.log", "a") as log:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            print(f"[{crossing.name}] {line}", end="", flush=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    print(f"crossed: {crossing.name} ended with exit {process.returncode} after "
          f"{usage.ru_utime + usage.ru_stime:.0f} CPU s", flush=True)


def run_all(crossings, out, steps):
    slots = threading.Semaphore(PARALLEL)

    def one(crossing):
        with slots:
            run_child(crossing, out, steps)

    threads = [threading.Thread(target=one, args=(crossing,)) for crossing in crossings]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def report(crossings, out):
    """Judge the results of every crossing; return the count of failing verdicts."""
    current = fingerprint(extraction(Path(out) / EXTRACTED))
    loaded, failures = [], 0
    for crossing in crossings:
        try:
            results = load_results(Path(out) / crossing.name / "results.json")
            if results["extraction"] != current:
                raise CrossedError(f"its results were made on another extraction than {Path(out) / EXTRACTED}")
            loaded.append(results)
        except CrossedError as error:
            print(f"crossed: FAIL {crossing.name}: {error}", flush=True)
            failures += 1
    if not loaded:
        return failures
    print(f"\ncrossed: {', '.join(sorted(current)) or 'no cell'} extracted, the other cells schematic; the eye "
          f"height and timing margin come from the model", flush=True)
    names = [results["crossing"] for results in loaded]
    rows = table(loaded)
    print_long(rows)
    print_table(rows, names)
    print()
    for results in loaded:
        spent = ", ".join(f"{name} {entry['cpu_s']:.0f}" for name, entry in results["steps"].items())
        whole = sum(entry["cpu_s"] for entry in results["steps"].values())
        print(f"crossed: {results['crossing']}: {whole:.0f} CPU s ({spent})")
    failed = [verdict for verdicts in rows for verdict in verdicts if not verdict.passed]
    for verdict in failed:
        print(f"crossed: FAIL {verdict.crossing}: {verdict.criterion.block}: {verdict.criterion.label} "
              f"{value_text(verdict)} against {verdict.criterion.text()}"
              + (f" ({verdict.note})" if verdict.note else ""))
    print(f"crossed: {len(failed)} of {sum(len(verdicts) for verdicts in rows)} verdicts fail", flush=True)
    return failures + len(failed)


def main():
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossed corners")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--crossings", nargs="*", default=[crossing.name for crossing in CROSSINGS])
    parser.add_argument("--steps", nargs="*", default=list(STEPS), choices=STEPS,
                        help="steps to run; the results of the others are kept")
    parser.add_argument("--report", action="store_true", help="judge the results already in --out, on a new extraction")
    parser.add_argument("--one", help=argparse.SUPPRESS)
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()

    # run one crossing in this process
    if arguments.one:
        run_crossing(crossing_named(arguments.one), out / arguments.one, out / EXTRACTED, arguments.steps)
        return 0

    # list the crossings
    crossings = [crossing_named(name) for name in arguments.crossings]
    for crossing in crossings:
        print(f"crossed: {crossing.name}: MOS {crossing.mos}, res {crossing.res}, cap {crossing.cap}, "
              f"hbt {crossing.hbt}, {crossing.temp:g} °C, vcc {crossing.vcc:g} V, vddl {crossing.vddl:g} V "
              f"({crossing.reason})", flush=True)

    # Extract the drawn cells also before a report alone, so that results made on another layout fail.
    for crossing in crossings:
        check_not_locked(crossing)
    extract(out / EXTRACTED)

    # run the crossings two at a time, then judge
    if not arguments.report:
        run_all(crossings, out, arguments.steps)
    return 1 if report(crossings, out) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossedError as failure:
        print(f"crossed: failed: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)
