# Link model bench

import re
import sys
import time

from benches import cpu, probe_frontend, probe_slicer
from benches.cpu import Ledger
from model import channel, measure, pda, spice
from model.blocks import BOOST_CODES, Blocks, BlocksError

REGISTERS = spice.ROOT / "rtl" / "rx_regs.sv"
SLOW_CORNER = "ss"
FRONTEND_FIGURES = ("pulse_time", "pulse", "summer_gain", "summer_bandwidth_hz", "summer_curve_in",
                    "summer_curve_out", "error_curve_out", "noise_rms", "clock_jitter_rms", "loop_corner_hz")
SLICER_FIGURES = ("duty_error", "skew", "sensitivity", "h1_residual", "tap_level", "trim_level", "error_tap_level",
                  "error_trim_level", "dlev_level", "offset", "code_to_q", "insertion_delay")


class BenchError(RuntimeError):
    """A probe result or a project file that the model bench cannot use."""


# Block figures

def fill_blocks(corner_name, frontend, slicer):
    """A Blocks from the two probes' dictionaries. A missing figure fails, and other keys are left out."""
    missing = [name for name in FRONTEND_FIGURES if name not in frontend]
    missing += [name for name in SLICER_FIGURES if name not in slicer]
    if missing:
        raise BenchError(f"the probes gave no {', '.join(missing)}")
    figures = {name: frontend[name] for name in FRONTEND_FIGURES}
    figures.update({name: slicer[name] for name in SLICER_FIGURES})
    return Blocks(corner=corner_name, **figures)


def characterise(corner, codes=None, ledger=None):
    """Run the block probes at the corner and the peak-distortion analysis on what they measure.

    The front end is characterised at the boost codes given, or at every code. Returns (blocks, analysis). The
    channel is written into the corner's folder first, because the pulse decks include it.
    """
    ledger = Ledger() if ledger is None else ledger
    (corner.folder / "channel.spice").write_text(channel.netlist())

    # measure the front end and the slicers
    print(f"model: front-end probes at {corner.name}", flush=True)
    frontend = probe_frontend.measure(corner, codes, ledger)
    if "common_mode" not in frontend:
        raise BenchError("the front-end probe gave no common_mode for the slicer probes")
    print(f"model: slicer probes at a {frontend['common_mode']:.3f} V common mode", flush=True)
    slicer = probe_slicer.measure(corner, frontend["common_mode"], ledger)

    # analyse
    blocks = fill_blocks(corner.name, frontend, slicer)
    print("model: peak-distortion analysis", flush=True)
    return blocks, pda.analyse(blocks)


# Register reset value

_LOCALPARAM = re.compile(r"\blocalparam\b([^;]*);", re.S)
_DECLARATION = re.compile(r"(\w+)\s*=\s*([^,]+?)\s*$", re.S)
_LITERAL = re.compile(r"^(?:\d*'s?([bodh]))?([0-9a-f_]+)$", re.I)
_BASES = {"b": 2, "o": 8, "d": 10, "h": 16, None: 10}


def reset_boost(path=None):
    """rx_regs' reset value of the boost register: the one localparam whose name holds both boost and reset."""
    path = REGISTERS if path is None else path
    if not path.exists():
        raise BenchError(f"{path.name} is missing, so the boost register's reset value is unknown")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    found = []
    for statement in _LOCALPARAM.findall(text):
        for part in statement.split(","):
            declaration = _DECLARATION.search(part)
            if declaration and re.search("boost", declaration[1], re.I) and re.search("reset", declaration[1], re.I):
                found.append(declaration.groups())
    if len(found) != 1:
        raise BenchError(f"{path.name} holds {len(found)} localparams of the boost reset value; one is needed")
    name, literal = found[0]
    match = _LITERAL.match(literal.replace(" ", ""))
    if not match:
        raise BenchError(f"{name} = {literal} is not a plain number")
    value = int(match[2].replace("_", ""), _BASES[match[1] and match[1].lower()])
    if not 0 <= value < BOOST_CODES:
        raise BenchError(f"{name} = {value} is not a boost code")
    return value


# Figures

def figures(analysis, channel_loss):
    chosen = analysis.chosen
    lines = [("eye_height_mv", chosen.eye_height * 1e3, 2), ("timing_margin_ui", chosen.timing_margin, 4),
             ("jitter_rms_ps", analysis.jitter_rms * 1e12, 3), ("channel_loss_db", channel_loss, 2),
             ("best_phase_ps", chosen.best_phase * 1e12, 1), ("boost_pick", analysis.pick, 0),
             ("voltage_margin_mv", chosen.voltage_margin() * 1e3, 2),
             ("loop_corner_khz", analysis.loop_corner_hz * 1e-3, 1), ("run_droop_mv", chosen.budget["droop"] * 1e3, 2)]
    lines += [(f"eye_mv_code{eye.code}", eye.eye_height * 1e3, 2) for eye in analysis.codes]
    lines += [(f"margin_ui_code{eye.code}", eye.timing_margin, 4) for eye in analysis.codes]
    return lines


def print_figures(lines):
    for name, value, digits in lines:
        print(f"{name} = {value:.{digits}f}", flush=True)


def main():
    corner = spice.Corner()
    started = time.time()
    ledger = Ledger()
    try:
        run(corner, ledger)
    finally:
        print(f"model: CPU s by probe: {ledger.summary() or 'none ran'}", flush=True)
        print(f"model: {cpu.seconds():.0f} CPU s and {time.time() - started:.0f} s of wall time in all", flush=True)


def run(corner, ledger):
    loss = channel.loss_db()
    print(f"model: corner {corner.name}, channel loss {loss:.2f} dB at 5 GHz (model)", flush=True)

    # measure and analyse
    blocks, analysis = characterise(corner, ledger=ledger)
    blocks.save(corner.folder / "blocks.json")
    print(f"model: wrote {corner.folder / 'blocks.json'}", flush=True)
    print(f"model: {pda.assumptions(analysis)}", flush=True)
    for line in pda.summary(analysis):
        print(f"model: {line}", flush=True)

    # check the chosen code's pulse against a transient
    chosen = analysis.chosen
    difference = ledger.run("model", "pulse check", probe_frontend.check_pulse, corner, chosen.code,
                            blocks.pulse_time, blocks.pulse[chosen.code])
    main_cursor = max(blocks.pulse[chosen.code])
    print(f"model: the ac-derived pulse at code {chosen.code} differs from a transient pulse by "
          f"{difference * 1e3:.2f} mV at most (pulse peak {main_cursor * 1e3:.1f} mV)", flush=True)

    # print the figures
    lines = figures(analysis, loss) + [("pulse_check_mv", difference * 1e3, 2)]
    if corner.name == SLOW_CORNER:
        reset = reset_boost()
        print(f"model: rx_regs resets boost to {reset}, the model picks {analysis.pick}", flush=True)
        lines.append(("boost_reset_mismatch", int(reset != analysis.pick), 0))
    print_figures(lines)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, BlocksError, pda.AnalysisError, BenchError,
            probe_frontend.ProbeError, KeyError, FileNotFoundError) as failure:
        print(f"model: failed: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)
