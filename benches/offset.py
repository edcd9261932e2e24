# Offset bench

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from benches import cpu, rig
from benches.rig import CLOCK_PERIOD, PAD_METAL, clock, supplies
from model import limits, spice

TRIM_CODES = np.arange(-32, 32)
ZERO_INDEX = int(np.flatnonzero(TRIM_CODES == 0)[0])

# static staircase
CODE_HOLD = 3e-9
LONG_HOLD = 8e-9
CAL_HOLD = 60e-9
CODE_EDGE = 100e-12
SETTLE_SHARE = 0.6
GAIN_STEP = 10e-3
STATIC_MAX_STEP = 500e-12
STATIC_TOLERANCE = "reltol=3e-5 vntol=1e-8 abstol=1e-14"
SETTLE_TOLERANCE = 20e-6
GAIN_SETTLE_SHARE = 0.05
REPEAT_TOLERANCE = 5e-6
GAIN_FLOOR = 0.05

# clocked ramp
FALLING_EDGE = 50e-12
SETTLE = 2e-9
FLAT_CYCLES = 3
FLAT_TOLERANCE = 0.1e-3
RAMP_LEAD = 0.3e-9
ARRIVAL_MARGIN = 0.4e-9
RAW_CYCLES = 12
TRIMMED_CYCLES = 10
READ_LEAD = 10e-12
DECISION_DELAY = 90e-12
RAW_SPAN = 8e-3
TRIMMED_SPAN = 3e-3
WIDE_SPAN = 24e-3
WIDE_CYCLES = 14
TAIL_SHARE = 0.15
SPAN_GROWTH = 3
RAMP_TRIES = 3
LINEAR_SHARE = 0.5
# An 8 ps step takes about 40 % fewer iterations than 4 ps and moves the thresholds by tens of microvolts. A 5 ps
# step once stopped on a time step too small at xbias.xqbh in two of twenty mismatch samples at tt.
CLOCKED_MAX_STEP = 8e-12
# The nominal raw run at fast_hot stopped on a time step too small at xbias.xqcd at the first clock edge (56 ps)
# at 8 ps, so a clocked run that stops so runs once more at the 4 ps step of the probes.
CLOCKED_RETRY_STEP = 4e-12
CLOCKED_TOLERANCE = "reltol=3e-4 vntol=1e-7 abstol=1e-13"

# offset loop hold
# A switch closed through the staircase's first operating point holds the loop's low-pass output at zero difference,
# and the transient, which takes its own operating point, runs with it open.
LOOP_HOLD = ("* hold the offset loop for the first operating point\n.model loop_hold sw vt=0.5 vh=0.2 ron=1 roff=1e15\n"
             "vhold hold 0 dc 1\nshold xfe.xol.lp xfe.xol.ln hold 0 loop_hold\n")

# odd path
# The even summer takes the odd master's decision through its h1 tap, which still carries about 0.45 mV at code 0.
# With the offset loop the odd summer's input sits near zero, so the odd master would decide on noise and toggle
# that trickle at the even summer output. Its trim at the top code keeps it on one decision.
ODD_TRIM = 31

# latch start
KICK = 100e-6
KICK_END = 20e-12

# rows that need the clocked runs
LIMITS = spice.ROOT / "signoff" / "lane.limits.toml"
CLOCKED_ROWS = ("offset_raw", "offset_trimmed")

# search in rx_cal
RX_CAL = spice.ROOT / "rtl" / "rx_cal.sv"
RX_REGS = spice.ROOT / "rtl" / "rx_regs.sv"
NOISE_RMS = 1e-3
LAG_WORDS = 4
DISCARD_DEFAULT = 8
SEARCH_CYCLES = 2000

SUMMER = ("v(xslice_e.sp)", "v(xslice_e.sn)")
MASTER = ("v(me_p)", "v(me_n)")
LATCHES = ("mo", "qe", "qx")
STAGES = (("stage 1 followers", "v(xfe.xs1.fp)", "v(xfe.xs1.fn)"), ("stage 1", "v(xfe.midp)", "v(xfe.midn)"),
          ("stage 2 followers", "v(xfe.xs2.fp)", "v(xfe.xs2.fn)"), ("stage 2", "v(xfe.out2p)", "v(xfe.out2n)"),
          ("buffer", "v(fep)", "v(fen)"), ("summer", *SUMMER))
PAIRS = (("stage 1 followers", ("xfe.xs1.xqfpa", "xfe.xs1.xqfpb"), ("xfe.xs1.xqfna", "xfe.xs1.xqfnb")),
         ("stage 1 G1", ("xfe.xs1.xq1pa", "xfe.xs1.xq1pb"), ("xfe.xs1.xq1na", "xfe.xs1.xq1nb")),
         ("stage 1 substitute", ("xfe.xs1.xqdp",), ("xfe.xs1.xqdn",)),
         ("stage 1 G2", ("xfe.xs1.xg2.xqp",), ("xfe.xs1.xg2.xqn",)),
         ("stage 1 G3", ("xfe.xs1.xg3.xqp",), ("xfe.xs1.xg3.xqn",)),
         ("stage 2 followers", ("xfe.xs2.xqfpa", "xfe.xs2.xqfpb"), ("xfe.xs2.xqfna", "xfe.xs2.xqfnb")),
         ("stage 2 G1", ("xfe.xs2.xq1pa", "xfe.xs2.xq1pb"), ("xfe.xs2.xq1na", "xfe.xs2.xq1nb")),
         ("stage 2 G2", ("xfe.xs2.xg2.xqp",), ("xfe.xs2.xg2.xqn",)),
         ("stage 2 G3", ("xfe.xs2.xg3.xqp",), ("xfe.xs2.xg3.xqn",)),
         ("buffer", ("xfe.xbuf.xqp",), ("xfe.xbuf.xqn",)),
         ("summer", ("xslice_e.xsum.xqdp",), ("xslice_e.xsum.xqdn",)),
         ("latch", ("xslice_e.xmaster.xqdp",), ("xslice_e.xmaster.xqdn",)),
         ("latch regeneration", ("xslice_e.xmaster.xqrp",), ("xslice_e.xmaster.xqrn",)))
STAGE_DEVICE = re.compile(r"(xfe\.xs[12]\.)(.+)")


class OffsetError(RuntimeError):
    """A figure of the offset bench that cannot be taken from what the simulation gave."""


class CalibrationFailure(OffsetError):
    """rx_cal ended in its failure code: the decisions kept one sign over the whole trim range."""

    def __init__(self, code, cycles):
        super().__init__(f"rx_cal reported a calibration failure at code {code} after {cycles} clocks")
        self.code = code


# Model header

def model_header(corner):
    """The corner's header with the npn13G2 family's self-heating off, and whether it asks for mismatch.

    The operating point of this path fails with self-heating on, as the lane's does.
    """
    sections = [line.split()[2] for line in corner.header.read_text().splitlines()
                if line.split()[:1] == [".lib"] and "cornerHBT" in line and len(line.split()) == 3]
    return rig.without_self_heating(corner), any("mismatch" in section.lower() for section in sections)


# Deck

def source(value):
    """Source value: a constant, or a list of (time, value) corners."""
    if np.isscalar(value):
        return f"dc {value:.6e}"
    corners = " ".join(f"{moment:.6e} {level:.6e}" for moment, level in value)
    return f"dc {value[0][1]:.6e} pwl({corners})"


def held(values, holds, edge=CODE_EDGE):
    """Corners of a level that takes each value in turn for its hold, with linear edges."""
    ends = np.cumsum(holds)
    corners = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            corners += [(ends[index - 1], values[index - 1]), (ends[index - 1] + edge, values[index])]
    corners.append((ends[-1], values[-1]))
    return corners


def code_bits(codes, vddl, width):
    """Bit levels of a code, or of each code in a list, lowest bit first."""
    if np.isscalar(codes):
        return [vddl if (int(codes) >> bit) & 1 else 0.0 for bit in range(width)]
    return [[vddl if (int(code) >> bit) & 1 else 0.0 for code in codes] for bit in range(width)]


def circuit(corner, header, drive, trim, cal, boost, clocked, holds=None):
    """The even path from the pads to its master latch, as in rx_lane, with the odd and error slicers beside it.

    drive is the differential at the far end's sources, trim and cal are constants or lists held in turn. Every run
    of one sample lists the same instances in the same order, so the kit's mismatch draws fall on the same devices
    in each run. Only the sources differ between runs.
    """
    bits = code_bits(trim, corner.vddl, 6)
    if not np.isscalar(trim):
        bits = [held(levels, holds) for levels in bits]
    cal = corner.vddl * cal if np.isscalar(cal) else held([corner.vddl * flag for flag in cal], holds)
    half = drive / 2 if np.isscalar(drive) else [(moment, value / 2) for moment, value in drive]
    minus = -half if np.isscalar(half) else [(moment, -value) for moment, value in half]
    lines = [f".include {header}", f".include {corner.netlist}",
             f".option {CLOCKED_TOLERANCE if clocked else STATIC_TOLERANCE}",
             f".include {spice.ROOT / 'blocks' / 'rx_frontend.spice'}",
             f".include {spice.ROOT / 'blocks' / 'slicer.spice'}", supplies(corner).rstrip()]

    # drive the pads from the idle far end
    # The far end's sources reach the pads through their own 50 ohm, without the channel. At zero input the
    # channel adds only a few ohm of matched series resistance, while its 4 ns delay would lengthen every run.
    lines += [f"vdrvp drv_sp drv_cm {source(half)}", f"vdrvn drv_sn drv_cm {source(minus)}",
              "vdrvcm drv_cm vcc -0.4", "rdrvp drv_sp padp 50", "rdrvn drv_sn padn 50",
              f"cdrvp padp 0 {PAD_METAL}", f"cdrvn padn 0 {PAD_METAL}"]

    # stop the bench clock with ckp high, or run it
    if clocked:
        lines.append(clock(corner, FALLING_EDGE).rstrip())
    else:
        lines += ["vclkp clk_sp vcc dc 0", "vclkn clk_sn vcc dc -0.3", "rclkp clk_sp clkp 50",
                  "rclkn clk_sn clkn 50"]

    # set the register levels
    lines.append(f"vcal cal0 0 {source(cal)}")
    lines += [f"vb{bit} b{bit} 0 {source(level)}" for bit, level in enumerate(code_bits(boost, corner.vddl, 3))]
    lines += [f"vte{bit} te{bit} 0 {source(level)}" for bit, level in enumerate(bits)]
    lines += [f"vto{bit} to{bit} 0 dc {level:.6e}" for bit, level in enumerate(code_bits(ODD_TRIM, corner.vddl, 6))]

    # place the front end and the slicers
    lines += ["xfe padp padn fep fen cal0 b0 b1 b2 ibc ibias ir_boost vddl vcc 0 rx_frontend",
              "cw_fep fep 0 12f", "cw_fen fen 0 12f",
              "xbias iref ibias ibc ir_boost ir_trim0 ir_trim1 ir_trim2 ir_tap0 ir_tap1 ir_tap2 ir_dlev vddl vcc 0 "
              "bias",
              "xck_e clkp clkn cke_p cke_n ibias vcc 0 clk_buf",
              "xck_o clkp clkn cko_p cko_n ibias vcc 0 clk_buf",
              "cw_cke_p cke_p 0 6f", "cw_cke_n cke_n 0 6f", "cw_cko_p cko_p 0 6f", "cw_cko_n cko_n 0 6f",
              "xslice_e fep fen mo_p mo_n cke_p cke_n me_p me_n qe_p qe_n itap_e itrim_ep itrim_en ibias vcc 0 "
              "slicer",
              "xslice_o fep fen me_p me_n cko_n cko_p mo_p mo_n qo_p qo_n itap_o itrim_op itrim_on ibias vcc 0 "
              "slicer",
              "xslice_x fep fen mo_p mo_n cke_p cke_n mx_p mx_n qx_p qx_n itap_x itrim_xp itrim_xn ibias vcc 0 "
              "slicer legs=8",
              "cw_me_p me_p 0 8f", "cw_me_n me_n 0 8f", "cw_mo_p mo_p 0 12f", "cw_mo_n mo_n 0 12f",
              "xtrim_e te0 te1 te2 te3 te4 te5 ir_trim0 itrim_ep itrim_en vddl vcc 0 trim_dac",
              "xtrim_o to0 to1 to2 to3 to4 to5 ir_trim1 itrim_op itrim_on vddl vcc 0 trim_dac",
              "xtrim_x z z z z z z ir_trim2 itrim_xp itrim_xn vddl vcc 0 trim_dac",
              "xtap_e z z z z z ir_tap0 itap_e vddl vddl vcc 0 tap_dac",
              "xtap_o z z z z z ir_tap1 itap_o vddl vddl vcc 0 tap_dac",
              "xtap_x z z z z z ir_tap2 itap_x vddl vddl vcc 0 tap_dac",
              "xdlev z z z z z z ir_dlev itrim_xp itrim_xn vddl vcc 0 dlev_dac",
              "vzero z 0 0"]

    # start the regenerating latches on one side
    # With ckp high the even slave, odd master and error slave regenerate, and the operating point can leave them
    # on their metastable points, from which they drift during the run. The odd master's state moves the even
    # summer output through the h1 tap's trickle, so every run starts them with the positive output high. A bench
    # current that draws on each negative output until 20 ps holds the operating point there, and the latches keep
    # their state once it stops. Holding the outputs by .ic instead makes ngspice's dynamic gmin stepping fail,
    # and true gmin stepping took three times as long.
    lines += [f"ikick_{node} {node}_n 0 pwl(0 {KICK:g} {KICK_END:g} {KICK:g} {2 * KICK_END:g} 0)" for node in LATCHES]
    return "\n".join(lines) + "\n"


def control(stop, max_step, table, vectors, sides, held_first=False):
    """Run the transient, print the sample's emitter areas and write the vectors.

    held_first takes an operating point with the offset loop held before the transient and prints the front-end
    and summer outputs there; the deck must then hold the loop with LOOP_HOLD, which the transient releases.
    """
    lines = [".control"]
    if held_first:
        lines += ["op", "let fe = v(fep) - v(fen)", f"let sum = {SUMMER[0]} - {SUMMER[1]}", 'echo "unlooped $&fe $&sum"',
                  "alter vhold dc = 0"]
    lines += ["set wr_singlescale", "set wr_vecnames", f"tran 10p {stop:.6e} 0 {max_step:.6e}"]
    for device in dict.fromkeys(unit for units in sides.values() for unit in units):
        lines += [f"let area = @q.{device}.qnpn13g2[area]", f'echo "area {device} $&area"']
    lines += [f"wrdata {table} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_areas(log, sides):
    """Emitter-area ratio less one of each listed pair, its units summed, from the areas that the run's log gave."""
    areas = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "area":
            try:
                areas[words[1]] = float(words[2])
            except ValueError:
                raise OffsetError(f"unreadable area line: {line.strip()}") from None
    missing = [unit for units in sides.values() for unit in units if unit not in areas]
    if missing:
        raise OffsetError(f"no area printed for {', '.join(missing)}")
    return {name: sum(areas[unit] for unit in sides[positive]) / sum(areas[unit] for unit in sides[negative]) - 1
            for name, positive, negative in PAIRS}


def stage_devices(text):
    """Each npn13G2 of one ctle_stage in a netlist, as {name: (collector, base, emitter)} in flat net names."""
    ports = next((card.split()[2:] for card in text.lower().replace("\n+", " ").splitlines()
                  if card.split()[:2] == [".subckt", "ctle_stage"]), None)
    if ports is None:
        raise OffsetError("the netlist defines no ctle_stage")
    deck = f"one stage\n{text}\nxs {' '.join(ports)} ctle_stage\n"
    try:
        found = limits.devices(deck)
    except limits.LimitError as error:
        raise OffsetError(f"ctle_stage can't be flattened: {error}") from None

    def flat(node):
        return node.removeprefix("xs.").replace(".", "_")

    return {device.name.removeprefix("xs."): tuple(map(flat, device.nodes)) for device in found
            if device.kind == "npn13G2"}


def simulated_units(netlist, schematic=spice.ROOT / "cells" / "ctle_stage.spice"):
    """The simulated npn13G2 of each side of PAIRS.

    An extracted ctle_stage renames devices that share their nets, and may merge parallel units into one device,
    so each of the stage's units is found by its collector, base and emitter nets. Other devices keep their names.
    """
    drawn = stage_devices(Path(schematic).read_text())
    placed = {}
    for name, nets in stage_devices(Path(netlist).read_text()).items():
        placed.setdefault(nets, []).append(name)
    sides = {}
    for _, positive, negative in PAIRS:
        for side in (positive, negative):
            units = []
            for device in side:
                match = STAGE_DEVICE.fullmatch(device)
                if not match:
                    units.append(device)
                    continue
                prefix, inner = match.groups()
                if inner not in drawn:
                    raise OffsetError(f"{device} is not in the schematic of ctle_stage")
                found = placed.get(drawn[inner])
                if not found:
                    raise OffsetError(f"no npn13G2 of the simulated ctle_stage sits on the nets of {device}")
                units += [prefix + name for name in found]
            sides[side] = tuple(dict.fromkeys(units))
    return sides


# Static staircase

def staircase_plan(cal_mode):
    """Codes, cal, drive and hold of each step of the static run, and the index where each part begins.

    The trim staircase comes first, then code 0 once more, in cal_mode 1 a settling hold at code -32 with cal
    asserted and the staircase again, and last code 0 with the drive at plus and minus GAIN_STEP. The drive steps
    are held longer because the front end settles slowly after a step at its input. Code -31 and the return to
    code 0 are held longer as well. At code -32 no unit source feeds trim_dac's negative output and at code 31 only
    the half-step source feeds its positive one, and the first units take about 3 ns to slew such a node. Code 0
    after code -1, where every bit flips, is held longer because the largest step of a faulty DAC settles there.
    """
    count = TRIM_CODES.size
    trim = list(TRIM_CODES) + [0]
    cal = [0] * (count + 1)
    holds = [CODE_HOLD] * (count + 1)
    holds[1] = holds[ZERO_INDEX] = holds[count] = LONG_HOLD
    if cal_mode == 1:
        trim += [TRIM_CODES[0]] + list(TRIM_CODES)
        cal += [1] * (count + 1)
        holds += [CAL_HOLD] + [LONG_HOLD] * 2 + [CODE_HOLD] * (count - 2)
    drive = [0.0] * len(trim) + [GAIN_STEP, -GAIN_STEP]
    places = {"repeat": count, "cal": count + 2 if cal_mode == 1 else None, "gain": len(trim)}
    trim += [0, 0]
    cal += [0, 0]
    holds += [LONG_HOLD] * 2
    return trim, cal, drive, np.array(holds), places


def hold_values(time_axis, signal, holds):
    """The signal at the end of each hold, and how far it still moved over the last part of the hold."""
    ends = np.cumsum(holds)
    reads = ends - 2 * CODE_EDGE
    middles = ends - holds + SETTLE_SHARE * holds
    if time_axis[-1] < reads[-1]:
        raise OffsetError(f"the record ends at {time_axis[-1] * 1e9:.1f} ns, before the last hold")
    final = np.interp(reads, time_axis, signal)
    return final, np.abs(final - np.interp(middles, time_axis, signal))


def checked_levels(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != TRIM_CODES.shape or not np.all(np.isfinite(levels)):
        raise OffsetError(f"expected {TRIM_CODES.size} finite trim levels, got {levels.size}")
    return levels


def trim_range(levels):
    """Reach of the trim from code 0 in the weaker direction, from the levels of codes -32 to 31."""
    levels = checked_levels(levels)
    zero = levels[ZERO_INDEX]
    return float(min(levels[-1] - zero, zero - levels[0]))


def largest_step(levels):
    """Largest change between neighbouring codes in either sense, and the lower code of that step."""
    steps = np.abs(np.diff(checked_levels(levels)))
    return float(steps.max()), int(TRIM_CODES[np.argmax(steps)])


def track_threshold(summer, master):
    """Summer output at which the tracking master's output crosses zero over the trim staircase, or None.

    None means the master keeps one sign over the whole range, so its threshold lies beyond the staircase.
    """
    summer, master = checked_levels(summer), checked_levels(master)
    changes = np.flatnonzero(np.sign(master[1:]) != np.sign(master[:-1]))
    if changes.size == 0:
        return None
    index = changes[0]
    share = master[index] / (master[index] - master[index + 1])
    return float(summer[index] + share * (summer[index + 1] - summer[index]))


def extrapolated_threshold(summer, master, codes=8):
    """Tracking master's threshold beyond the staircase, from the slope over the codes at the nearer end, or None.

    At that end the master must stay below LINEAR_SHARE of its largest output over the staircase and keep at least
    LINEAR_SHARE of its steepest slope, so that it is still linear there; otherwise it has saturated and the
    threshold is too far out to place.
    """
    summer, master = checked_levels(summer), checked_levels(master)
    slopes = np.diff(master) / np.diff(summer)
    nearest = -1 if abs(master[-1]) < abs(master[0]) else 0
    end = slice(-codes, None) if nearest == -1 else slice(None, codes)
    slope = np.polyfit(summer[end], master[end], 1)[0]
    if (not np.all(np.isfinite(slopes)) or abs(master[nearest]) > LINEAR_SHARE * np.abs(master).max()
            or slope < LINEAR_SHARE * slopes.max()):
        return None
    return float(summer[nearest] - master[nearest] / slope)


def threshold_slope(first, level, code):
    """The clocked threshold's change a code (V), from its level at code 0 and at another code."""
    if code == 0 or code not in TRIM_CODES:
        raise OffsetError(f"a threshold slope needs a second code from -32 to 31, not {code}")
    return (level - first) / code


def offset_at(levels, offset_zero, code):
    """Offset at the latch input at a code: the staircase's change from code 0 added to the offset at code 0."""
    levels = checked_levels(levels)
    if code not in TRIM_CODES:
        raise OffsetError(f"code {code} is outside -32 to 31")
    return float(levels[ZERO_INDEX + code] - levels[ZERO_INDEX] + offset_zero)


# Clocked ramp

def ramp_plan(centre, span, cycles=TRIMMED_CYCLES, back=0.0):
    """Drive corners and read windows of a clocked run: zero input, then a quick step, then a slow ramp.

    The ramp crosses centre - span - back to centre + span at the far end's sources over the cycles of its read
    window, moving away from the zero-input side. The step takes the drive to where the ramp is at the step's end,
    ARRIVAL_MARGIN before the read window opens.
    """
    direction = 1.0 if centre >= 0 else -1.0
    rate = (2 * span + back) / (cycles * CLOCK_PERIOD)
    step_start = SETTLE + FLAT_CYCLES * CLOCK_PERIOD
    step_end = step_start + RAMP_LEAD
    read_start = step_end + ARRIVAL_MARGIN
    read_end = read_start + cycles * CLOCK_PERIOD
    start = centre - direction * (span + back + rate * ARRIVAL_MARGIN)
    return {"cycles": cycles,
            "corners": [(0.0, 0.0), (step_start, 0.0), (step_end, start), (read_end, centre + direction * span)],
            "flat": (SETTLE, step_start), "ramp": (read_start, read_end),
            "stop": read_end + DECISION_DELAY + 2 * READ_LEAD}


def clock_edges(start, stop):
    """The bench clock's falling edges from start to stop, where the even master samples."""
    first = np.ceil((start - FALLING_EDGE) / CLOCK_PERIOD)
    last = np.floor((stop - FALLING_EDGE) / CLOCK_PERIOD)
    return FALLING_EDGE + np.arange(first, last + 1) * CLOCK_PERIOD


def threshold(values, decisions):
    """Latch input at which the decisions change sign along a slow ramp, and the latch's memory of its last decision.

    Each change is placed halfway between the two samples around it. The samples are grouped by the decision
    before them, and the change within each group gives the threshold after a one and after a zero. The threshold
    is their mean and the memory half their difference, positive when a one raises the next threshold. Where one
    group never changes, the other group's threshold stands alone and the memory is taken as zero.
    Returns (threshold, memory, number of changes).
    """
    values = np.asarray(values, dtype=float)
    decisions = np.sign(np.asarray(decisions, dtype=float))
    if values.size != decisions.size or values.size < 2 or not np.all(np.isfinite(values)):
        raise OffsetError("the ramp record is empty, short or not finite")
    if np.any(decisions == 0):
        raise OffsetError("a decision was not resolved at the read instant")
    changes = np.flatnonzero(decisions[1:] != decisions[:-1])
    if changes.size == 0:
        raise OffsetError(f"the decisions never change sign between {values.min() * 1e3:.2f} and "
                          f"{values.max() * 1e3:.2f} mV")

    # split the samples by the decision before them
    after = {}
    for previous in (1.0, -1.0):
        members = np.flatnonzero(decisions[:-1] == previous) + 1
        inner = np.flatnonzero(decisions[members][1:] != decisions[members][:-1])
        if inner.size:
            after[previous] = float(np.mean((values[members][inner] + values[members][inner + 1]) / 2))

    if len(after) == 2:
        return (after[1.0] + after[-1.0]) / 2, (after[1.0] - after[-1.0]) / 2, int(changes.size)
    if after:
        return next(iter(after.values())), 0.0, int(changes.size)
    return float(np.mean((values[changes] + values[changes + 1]) / 2)), 0.0, int(changes.size)


def clocked_offset(time_axis, data, plan):
    """Offset at the latch input: the mean summer output at zero input less the threshold found on the ramp.

    Returns (offset, threshold, memory, zero-input summer output, number of changes).
    """
    summer = data["sp"] - data["sn"]
    master = data["mp"] - data["mn"]
    flat = clock_edges(*plan["flat"])
    ramp = clock_edges(*plan["ramp"])
    if flat.size < FLAT_CYCLES or ramp.size < plan["cycles"] // 2:
        raise OffsetError(f"the run gives {flat.size} flat and {ramp.size} ramp cycles")
    if time_axis[-1] < ramp[-1] + DECISION_DELAY:
        raise OffsetError(f"the record ends at {time_axis[-1] * 1e9:.2f} ns, before the last decision")

    # read the summer just before each edge and the master late in its hold
    # The clock edge kicks the summer output by about 1 mV within 10 ps after it, so the reading is taken while
    # the master still tracks.
    readings = np.interp(flat - READ_LEAD, time_axis, summer)
    if np.ptp(readings) > FLAT_TOLERANCE:
        raise OffsetError(f"the summer output at zero input still moved {np.ptp(readings) * 1e6:.1f} uV over the "
                          f"{flat.size} flat cycles from {flat[0] * 1e9:.2f} ns")
    zero = float(np.mean(readings))
    values = np.interp(ramp - READ_LEAD, time_axis, summer)
    decisions = np.interp(ramp + DECISION_DELAY, time_axis, master)
    level, memory, changes = threshold(values, decisions)
    return zero - level, level, memory, zero, changes


# Search in rx_cal

TESTBENCH = """\
`timescale 1ns/1ps
module offset_tb;
  logic clk = 0, rst_n = 0, start = 0, word_valid = 0, previous = 0;
  logic [31:0] decisions;
  logic signed [5:0] trim;
  logic busy, done, failed;
  integer response [0:63];
  integer seed, noise, cycles, lag, discard, sigma, memory;
  logic signed [5:0] applied [0:15];

  rx_cal dut (.clk, .rst_n, .start, .discard(discard[7:0]), .word_valid, .decisions, .trim, .busy, .done, .failed);

  always #3.2 clk = ~clk;

  initial begin
    $readmemh("response.hex", response);
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no seed");
    if (!$value$plusargs("lag=%d", lag)) $fatal(1, "no lag");
    if (!$value$plusargs("discard=%d", discard)) $fatal(1, "no discard");
    if (!$value$plusargs("sigma=%d", sigma)) $fatal(1, "no sigma");
    if (!$value$plusargs("memory=%d", memory)) $fatal(1, "no memory");
    for (int i = 0; i < 16; i++) applied[i] = 0;
    repeat (4) @(posedge clk);
    rst_n = 1;
    @(posedge clk);
    start <= 1;
    @(posedge clk);
    start <= 0;
    for (cycles = 0; cycles < SEARCH_CYCLES; cycles++) begin
      @(posedge clk);
      if (done || failed) break;
    end
    $display("search trim %0d done %0d failed %0d busy %0d cycles %0d", trim, done, failed, busy, cycles);
    $finish;
  end

  // Draw each word from the code applied lag words earlier
  always @(negedge clk) begin
    for (int i = 15; i > 0; i--) applied[i] = applied[i - 1];
    applied[0] = trim;
    word_valid = rst_n;
    for (int i = 0; i < 32; i++) begin
      noise = $dist_normal(seed, 0, sigma);
      decisions[i] = response[applied[lag] + 32] + noise - (previous ? memory : -memory) > 0;
      previous = decisions[i];
    end
  end
endmodule
"""


def register_reset(path, name, default):
    """Reset value of a register from its localparam in rx_regs, or the default while rx_regs is not written."""
    path = Path(path)
    if not path.exists():
        return default, f"{path.name} not written yet"
    found = re.search(rf"localparam\b[^;]*?\b{name}\s*=\s*(\d*)'s?([dhb])([0-9a-fA-F_]+)\s*[;,]", path.read_text())
    if not found:
        raise OffsetError(f"{path.name} declares no localparam {name}")
    return int(found.group(3).replace("_", ""), {"d": 10, "h": 16, "b": 2}[found.group(2)]), path.name


def search(response, folder, seed, discard, memory=0.0, lag=LAG_WORDS, noise=NOISE_RMS):
    """rx_cal's own search in Icarus on the offset at each code -32 to 31 (V); returns the code and the clocks taken.

    Each decision of a word is a one where the offset at the code applied lag words before, plus seeded Gaussian
    noise, less the latch's memory of its previous decision, is above zero.
    """
    response = checked_levels(response)
    if not RX_CAL.exists():
        raise OffsetError(f"{RX_CAL.name} is not written")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "response.hex").write_text(
        "\n".join(f"{round(value * 1e6) & 0xFFFFFFFF:08x}" for value in response) + "\n")
    (folder / "offset_tb.sv").write_text(TESTBENCH.replace("SEARCH_CYCLES", str(SEARCH_CYCLES)))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "offset_tb.vvp", "-s", "offset_tb", "offset_tb.sv",
                               str(RX_CAL)], cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise OffsetError(f"iverilog failed: {compiled.stderr.strip()[:500]}")
    ran = subprocess.run(["vvp", "-n", "offset_tb.vvp", f"+seed={seed}", f"+lag={lag}", f"+discard={discard}",
                          f"+sigma={round(noise * 1e6)}", f"+memory={round(memory * 1e6)}"],
                         cwd=folder, capture_output=True, text=True)
    found = re.search(r"search trim (-?\d+) done (\d) failed (\d) busy (\d) cycles (\d+)", ran.stdout)
    if ran.returncode != 0 or not found:
        raise OffsetError(f"the search gave no result: {(ran.stdout + ran.stderr).strip()[-500:]}")
    code, done, failed, _, cycles = (int(value) for value in found.groups())
    if failed:
        raise CalibrationFailure(code, cycles)
    if not done:
        raise OffsetError(f"rx_cal did not finish in {cycles} clocks")
    return code, cycles


# Runs

def run_static(corner, header, boost, cal_mode, sides):
    """Trim staircase, gain and tracking threshold from one transient with the clock stopped and the codes held,
    after an operating point with the offset loop held."""
    trim, cal, drive, holds, places = staircase_plan(cal_mode)
    vectors = [node for _, *nodes in STAGES for node in nodes] + list(MASTER)
    deck = "offset bench, trim staircase with the clock stopped\n"
    deck += circuit(corner, header, held(drive, holds), trim, cal, boost, clocked=False, holds=holds) + LOOP_HOLD
    deck += control(holds.sum(), STATIC_MAX_STEP, "staircase.dat", vectors, sides, held_first=True)
    log = spice.run(rig.dummies_off(deck), corner.folder, "staircase")
    found = [line.split()[1:] for line in log.splitlines() if line.split()[:1] == ["unlooped"]]
    try:
        held_front_end, held_summer = (float(word) for word in found[-1])
    except (IndexError, ValueError):
        raise OffsetError("the held-loop operating point printed no front-end and summer outputs") from None
    names = [f"{name}:{side}" for name in [name for name, *_ in STAGES] + ["master"] for side in "pn"]
    time_axis, data = spice.read_table(corner.folder / "staircase.dat", names)
    differences = {name: data[f"{name}:p"] - data[f"{name}:n"] for name, *_ in STAGES}
    levels, moved = hold_values(time_axis, differences["summer"], holds)

    # check the settling and the return to code 0
    still = np.array(drive) == 0
    if places["cal"] is not None:
        still[places["cal"] - 1] = False
    if moved[still].max() > SETTLE_TOLERANCE:
        worst = int(np.argmax(np.where(still, moved, 0)))
        raise OffsetError(f"the summer output still moved {moved[worst] * 1e6:.1f} uV late in hold {worst} "
                          f"(code {trim[worst]})")
    swing = abs(levels[places["gain"]] - levels[places["gain"] + 1])
    if moved[~still].max() > GAIN_SETTLE_SHARE * swing:
        raise OffsetError(f"the summer output still moved {moved[~still].max() * 1e6:.1f} uV late in a drive step "
                          f"of {swing * 1e3:.2f} mV")
    repeat = levels[places["repeat"]] - levels[ZERO_INDEX]
    if abs(repeat) > REPEAT_TOLERANCE:
        raise OffsetError(f"code 0 came back {repeat * 1e6:+.1f} uV away from its first level")

    count = TRIM_CODES.size
    master = hold_values(time_axis, data["master:p"] - data["master:n"], holds)[0]
    return {"live": levels[:count],
            "substitute": levels[places["cal"]:places["cal"] + count] if cal_mode == 1 else None,
            "gain": (levels[places["gain"]] - levels[places["gain"] + 1]) / (2 * GAIN_STEP),
            "stages": {name: hold_values(time_axis, signal, holds)[0][ZERO_INDEX]
                       for name, signal in differences.items()},
            "track": track_threshold(levels[:count], master[:count]),
            "beyond": extrapolated_threshold(levels[:count], master[:count]), "areas": read_areas(log, sides),
            "held": (held_front_end, held_summer), "first": levels[0]}


def run_clocked(corner, header, boost, code, centre, span, cycles, name, sides, back=0.0):
    """Clocked transient at one trim code with cal released: zero input, then a slow ramp from the far end."""
    for attempt in range(RAMP_TRIES):
        plan = ramp_plan(centre, span, cycles, back)

        def build(max_step, plan=plan):
            deck = f"offset bench, clocked latch at trim code {code}\n"
            deck += circuit(corner, header, plan["corners"], code, 0, boost, clocked=True)
            deck += control(plan["stop"], max_step, f"{name}.dat", [*SUMMER, *MASTER], sides)
            return rig.dummies_off(deck)

        log = rig.run_attempts(build, corner, name, [(CLOCKED_MAX_STEP, None), (CLOCKED_RETRY_STEP, None)],
                               prefix="offset")
        time_axis, data = spice.read_table(corner.folder / f"{name}.dat", ["sp", "sn", "mp", "mn"])
        try:
            return (*clocked_offset(time_axis, data, plan), read_areas(log, sides))
        except OffsetError as missed:
            if attempt == RAMP_TRIES - 1 or "never change sign" not in str(missed):
                raise
            print(f"offset: {name}: {missed}; widening the ramp {SPAN_GROWTH} times", flush=True)
            span *= SPAN_GROWTH


def same_sample(first, second, name):
    if first.keys() != second.keys() or any(first[key] != second[key] for key in first):
        raise OffsetError(f"the {name} run drew other mismatch than the staircase run, so it is another sample")


def clocked_corners(path=LIMITS, rows=CLOCKED_ROWS):
    """The corners at which the rows that take the clocked runs' figures bind."""
    try:
        table = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise OffsetError(f"{path}: {failure}") from None
    missing = [name for name in rows if name not in table]
    if missing:
        raise OffsetError(f"{Path(path).name} holds no row {', '.join(missing)}")
    if any("corners" not in table[name] for name in rows):
        return None
    return set().union(*(table[name]["corners"] for name in rows))


def measure(arguments, corner, seed):
    """Run the sample's steps; returns the code found, or None where rx_cal fails, and the figures in V."""
    # read the sample and the registers
    header, sampled = model_header(corner)
    sides = simulated_units(corner.netlist)
    boost, boost_source = register_reset(RX_REGS, "BoostReset", 0)
    discard, discard_source = register_reset(RX_REGS, "DiscardReset", DISCARD_DEFAULT)
    print(f"offset: corner {corner.name}, seed {seed or 'none (nominal)'}, cal_mode {arguments.cal_mode}, "
          f"boost {boost} and discard {discard} ({boost_source}, {discard_source})", flush=True)

    # measure the staircase with the clock stopped
    with cpu.step("offset", "staircase"):
        static = run_static(corner, header, boost, arguments.cal_mode, sides)
    live, gain, track, beyond = static["live"], static["gain"], static["track"], static["beyond"]
    print("offset: emitter area ratio less one: "
          + ", ".join(f"{name} {value * 100:+.2f} %" for name, value in static["areas"].items()), flush=True)
    if sampled and not any(static["areas"].values()):
        raise OffsetError("the header asks for mismatch but every listed pair is matched")
    print("offset: differences at zero input and code 0, clock stopped: "
          + ", ".join(f"{name} {value * 1e3:+.3f} mV" for name, value in static["stages"].items()), flush=True)
    if not gain > GAIN_FLOOR:
        raise OffsetError(f"the gain from the far end's sources to the latch input is {gain:.3f}")

    # take the front end's own offset with the loop held
    # The held operating point is at the staircase's first code, so it is set against that code's level.
    held_front_end, held_summer = static["held"]
    removed = held_summer - static["first"]
    print(f"offset: with the offset loop held at zero difference: front end {held_front_end * 1e3:+.3f} mV, summer "
          f"{held_summer * 1e3:+.3f} mV; closed, the loop removes {removed * 1e3:+.3f} mV at the summer output",
          flush=True)
    reach = trim_range(live)
    step, step_code = largest_step(live)
    if track is not None:
        placed = f"{track * 1e3:+.3f} mV"
    elif beyond is not None:
        placed = f"beyond the trim range, {beyond * 1e3:+.3f} mV from the slope at its end"
    else:
        placed = "beyond the trim range, where the master has saturated"
    print(f"offset: gain from the far end's sources to the latch input {gain:.3f}; summer output "
          f"{live[0] * 1e3:+.2f}, {live[ZERO_INDEX] * 1e3:+.2f} and {live[-1] * 1e3:+.2f} mV at codes -32, 0 and 31, "
          f"largest step {step * 1e3:.3f} mV from code {step_code}; tracking master's threshold {placed}", flush=True)
    figures = {"raw_mv": None, "trim_range_mv": reach, "trim_step_max_mv": step}

    # leave the clocked runs out where no row takes their figures
    binding = clocked_corners()
    if binding is not None and corner.name not in binding:
        print(f"offset: the raw and trimmed offset rows bind at {', '.join(sorted(binding))} alone, so the clocked "
              f"runs are left out at {corner.name}", flush=True)
        del figures["raw_mv"]
        return None, figures

    # find the clocked latch's threshold at code 0
    # The ramp is centred on the tracking master's threshold and crosses the clocked latch's own offset against
    # it. A threshold from the slope at the staircase's end, or one too far out to place, gets a wide ramp, on a
    # zero summer output in the second case. The peaking stages carry a step beyond their DC gain for
    # nanoseconds, so the ramp starts further back by a share of the step.
    expected = track if track is not None else beyond
    span, cycles = (RAW_SPAN, RAW_CYCLES) if track is not None else (WIDE_SPAN, WIDE_CYCLES)
    centre = ((expected or 0.0) - live[ZERO_INDEX]) / gain
    with cpu.step("offset", "raw clocked run"):
        raw, level, memory, zero, changes, areas = run_clocked(
            corner, header, boost, 0, centre, span / gain, cycles, "raw", sides, TAIL_SHARE * abs(centre))
        same_sample(static["areas"], areas, "raw")
    print(f"offset: code 0 clocked: summer output {zero * 1e3:+.3f} mV at zero input, latch threshold "
          f"{level * 1e3:+.3f} mV, memory {memory * 1e3:+.3f} mV ({changes} sign changes), offset {raw * 1e3:+.3f} mV",
          flush=True)
    first_threshold = level
    figures["raw_mv"] = abs(raw)
    figures["raw_unlooped_mv"] = abs(raw + removed)
    print(f"offset: without the loop's correction the offset would be {(raw + removed) * 1e3:+.3f} mV (clocked "
          f"offset plus what the loop removes at the operating point)", flush=True)

    # search with rx_cal on the combined response
    # The search assumes 1 mV rms of decision noise, the front end's target at the summer output, and 4 words of
    # lag from a code change to its first decisions. The latch's memory comes from the ramp above.
    searched = static["substitute"] if arguments.cal_mode == 1 else live
    response = searched - live[ZERO_INDEX] + raw
    try:
        with cpu.step("offset", "search in rx_cal"):
            code, cycles = search(response, corner.folder / "search", seed, discard, memory)
    except CalibrationFailure as failure:
        print(f"offset: {failure}. The offset at code 0 lies outside the trim range, so this sample has no "
              f"trimmed offset and trimmed_mv is not printed.", flush=True)
        return None, figures
    predicted = offset_at(live, raw, code)
    print(f"offset: rx_cal found code {code} in {cycles} word clocks (cal_mode {arguments.cal_mode}); predicted "
          f"offset with cal released {predicted * 1e3:+.3f} mV", flush=True)

    # measure the trimmed offset with cal released
    def trimmed_run(code, predicted, name, step_name):
        with cpu.step("offset", f"{step_name} clocked run"):
            trimmed, level, memory, zero, changes, areas = run_clocked(
                corner, header, boost, code, -predicted / gain, TRIMMED_SPAN / gain, TRIMMED_CYCLES, name, sides)
            same_sample(static["areas"], areas, step_name)
        print(f"offset: code {code} clocked: summer output {zero * 1e3:+.3f} mV at zero input, latch threshold "
              f"{level * 1e3:+.3f} mV, memory {memory * 1e3:+.3f} mV ({changes} sign changes), offset "
              f"{trimmed * 1e3:+.3f} mV", flush=True)
        return trimmed, level

    trimmed, level = trimmed_run(code, predicted, "trimmed", "trimmed")

    # search once more where the clocked threshold moved with the code
    # In the lane rx_cal decides on the clocked latch, so a threshold that moves as the trim shifts the summer
    # output is part of what it converges on. The first search takes the threshold of code 0, so where the trimmed
    # run misses by more than the largest trim step, the threshold is taken as linear in the code between the two
    # runs, and the search and the trimmed run are made once more.
    if code != 0 and abs(trimmed) > step:
        slope = threshold_slope(first_threshold, level, code)
        print(f"offset: the clocked threshold moved {(level - first_threshold) * 1e3:+.3f} mV from code 0 to code "
              f"{code}, so rx_cal searches again with it moving {slope * 1e3:+.3f} mV a code", flush=True)
        try:
            with cpu.step("offset", "second search in rx_cal"):
                code, cycles = search(response - slope * TRIM_CODES, corner.folder / "search2", seed, discard,
                                      memory)
        except CalibrationFailure as failure:
            print(f"offset: {failure} in the second search, so this sample has no trimmed offset and trimmed_mv "
                  f"is not printed.", flush=True)
            return None, figures
        predicted = offset_at(live, raw, code) - slope * code
        print(f"offset: rx_cal found code {code} in {cycles} word clocks; predicted offset with cal released "
              f"{predicted * 1e3:+.3f} mV", flush=True)
        trimmed, level = trimmed_run(code, predicted, "trimmed2", "second trimmed")
    return code, {**figures, "trimmed_mv": abs(trimmed)}


def main():
    parser = argparse.ArgumentParser(description="offset of the even path at one corner and mismatch sample")
    parser.add_argument("--cal-mode", type=int, choices=(0, 1), default=0,
                        help="0: live path with the far end idle (the design's default), 1: stage 1's substitute pair")
    arguments = parser.parse_args()
    corner = spice.Corner()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    started = time.time()
    try:
        code, figures = measure(arguments, corner, seed)
    finally:
        print(f"offset: the whole run took {cpu.seconds():.1f} CPU s, {time.time() - started:.0f} s of wall time",
              flush=True)

    # print the figures
    if code is not None:
        print(f"trim_code = {code}")
    for name in ("raw_mv", "raw_unlooped_mv", "trimmed_mv", "trim_range_mv", "trim_step_max_mv"):
        if name in figures:
            print(f"{name} = {figures[name] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OffsetError) as failure:
        print(f"offset: failed: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)
