# Logic bench cases on the bit-by-bit model

import json
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import bitwise, pda
from model.blocks import Blocks
from model.prbs import rewind

# Registers of rx_core
CONTROL, BOOST, H1, DLEV, TRIM_EVEN, TRIM_ODD, TRIM_ERROR = 0, 1, 2, 3, 4, 5, 6
STATUS, ERROR_COUNT, BITS_CHECKED = 8, 9, 10
PRBS31, CAL_MODE = 1 << 1, 1 << 2

# States and failure codes of rx_seq: a time-out carries its state's number, a failed search 8 plus its path
STATE_NAMES = ["reset", "bias wait", "boost", "calibrate even", "calibrate odd", "calibrate error", "adapt",
               "PRBS lock", "ready", "fail"]
LOCK = 7
NO_CROSSING = {"even": 8, "odd": 9, "error": 10}

BRING_UP_CYCLES = 12000
CHECK_WORDS = 200

# PRBS31 through the offset loop: its run of 31 ones ends at RUN_END, inside the checked words
LOOP_CHECK_WORDS = 60
RUN_END = 99500


def settings():
    path = cocotb.plusargs.get("settings")
    if not path:
        raise RuntimeError("no +settings= file given")
    return json.loads(Path(path).read_text())


def report(values):
    """Write the case's result where the bench reads it, then fail the cocotb test on a miss."""
    Path(settings()["result"]).write_text(json.dumps(values, indent=1))
    assert values["passed"], values["summary"]


def status_fields(value):
    return {"state": value & 0xF, "failure": (value >> 4) & 0xF, "ready": (value >> 8) & 1,
            "locked": (value >> 9) & 1, "fail": (value >> 10) & 1}


class Rig:
    """rx_core on its two clocks, fed by the bit-by-bit lane that takes its codes from rx_core's outputs."""

    def __init__(self, dut, blocks=None, pattern=7, offsets=None, input_offset=0.0, seed=0x41, noise_seed=1,
                 offset_loop=False):
        self.dut = dut
        self.settings = settings()
        self.blocks = blocks or Blocks.load(self.settings["blocks"])
        self.model = bitwise.Model(self.blocks)
        self.lane = bitwise.Lane(self.model, self.settings["phase"], pattern=pattern, seed=seed,
                                 group_step=self.settings.get("group_step", 1), offsets=offsets,
                                 input_offset=input_offset, noise_seed=noise_seed, offset_loop=offset_loop)
        self.schedule = bitwise.Schedule(bitwise.Codes(), self.settings["delay"])
        self.flips = {}
        self.words = 0
        self.trace = []
        self.calibrations = 0

    async def start(self, boost=None, control=0):
        """Start the clocks, reset rx_core, set the registers that precede bring-up, and feed q."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.q.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        Clock(dut.ck312, 3.2, unit="ns").start()
        Clock(dut.clk, 6.4, unit="ns").start()
        cocotb.start_soon(self.feed())
        for _ in range(3):
            await RisingEdge(dut.clk)

        # release reset just after a rising edge of clk
        await Timer(0.2, unit="ns")
        dut.rst_n.value = 1
        if boost is not None:
            await self.write(BOOST, boost)
        if control:
            await self.write(CONTROL, control)

    async def feed(self):
        dut = self.dut
        calibrating = False
        last = None
        self.outputs = [dut.boost, dut.trim_even, dut.trim_odd, dut.trim_error, dut.h1_even, dut.h1_odd, dut.h1_error,
                        dut.dlev, dut.cal, dut.far_idle]
        while True:
            await RisingEdge(dut.ck312)
            edge = get_sim_time(unit="ps") * 1e-12
            if self.words == 0:
                self.schedule.first_word = edge
            dut.q.value = self.lane.word(self.schedule.codes_of) ^ self.flips.pop(self.words, 0)
            self.words += 1

            # read the codes half a word after each rising edge of clk, the only edges that move them
            await FallingEdge(dut.ck312)
            if not int(dut.rst_n.value) or not int(dut.clk.value):
                continue
            raw = tuple(int(signal.value) for signal in self.outputs)
            if raw == last:
                continue
            last = raw
            codes = self.codes()
            self.schedule.change(edge, codes)
            now_calibrating = bool(codes.cal or codes.far_idle)
            self.calibrations += now_calibrating and not calibrating
            calibrating = now_calibrating
            point = [self.words, codes.trim_even, codes.trim_odd, codes.trim_error, codes.h1_error, codes.dlev]
            if not self.trace or self.trace[-1][1:] != point[1:]:
                self.trace.append(point)

    def codes(self):
        dut = self.dut
        return bitwise.Codes(
            boost=int(dut.boost.value), trim_even=bitwise.signed(int(dut.trim_even.value)),
            trim_odd=bitwise.signed(int(dut.trim_odd.value)), trim_error=bitwise.signed(int(dut.trim_error.value)),
            h1_even=int(dut.h1_even.value), h1_odd=int(dut.h1_odd.value), h1_error=int(dut.h1_error.value),
            dlev=int(dut.dlev.value), cal=int(dut.cal.value), far_idle=int(dut.far_idle.value))

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk)
        dut.reg_write.value = 0

    async def read(self, address):
        # Wait for the clk edge that registers the read
        self.dut.reg_addr.value = address
        await RisingEdge(self.dut.clk)
        await Timer(0.1, unit="ns")
        return int(self.dut.reg_rdata.value)

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def until_settled(self, cycles=BRING_UP_CYCLES):
        """Wait until ready or fail, for at most the given clk cycles; returns the cycles taken."""
        for cycle in range(cycles):
            await FallingEdge(self.dut.clk)
            if int(self.dut.ready.value) or int(self.dut.fail.value):
                return cycle + 1
        return None

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk)

    async def registers(self):
        found = {"boost": await self.read(BOOST), "h1": await self.read(H1), "dlev": await self.read(DLEV)}
        for name, address in (("trim_even", TRIM_EVEN), ("trim_odd", TRIM_ODD), ("trim_error", TRIM_ERROR)):
            found[name] = bitwise.signed(await self.read(address))
        return found

    async def outcome(self, taken):
        state = await self.status()
        codes = await self.registers()
        counts = {"errors": await self.read(ERROR_COUNT), "bits": await self.read(BITS_CHECKED)}
        return {"cycles": taken, **state, "state_name": STATE_NAMES[state["state"]], **codes, **counts,
                "words": self.words}


def codes_line(found):
    return (f"boost {found['boost']}, trims {found['trim_even']:+d} {found['trim_odd']:+d} {found['trim_error']:+d}, "
            f"h1 {found['h1']}, dLev {found['dlev']}")


async def ready_and_cleared(dut, rig, control):
    """Bring rx_core up and clear its error count; a bring-up that does not end ready is reported as a miss.

    Returns the cycles that bring-up took, or None after such a report.
    """
    await rig.start(control=control)
    taken = await rig.until_settled()
    if taken is None or not int(dut.ready.value):
        found = await rig.outcome(taken)
        report({"passed": False, **found,
                "summary": f"not ready: state {found['state_name']}, failure code {found['failure']}"})
        return None
    await rig.write(ERROR_COUNT, 0)
    return taken


async def bring_up_and_check(dut, pattern, control):
    rig = Rig(dut, pattern=pattern)
    taken = await ready_and_cleared(dut, rig, control)
    if taken is None:
        return
    await rig.cycles(CHECK_WORDS)
    found = await rig.outcome(taken)
    passed = found["locked"] == 1 and found["errors"] == 0 and found["bits"] >= 64 * (CHECK_WORDS - 4)
    report({"passed": passed, **found,
            "summary": f"ready after {taken} cycles, locked {found['locked']}, {found['errors']} errors in "
                       f"{found['bits']} bits; {codes_line(found)}"})


@cocotb.test()
async def bring_up_prbs7(dut):
    await bring_up_and_check(dut, 7, 0)


@cocotb.test()
async def bring_up_prbs31(dut):
    await bring_up_and_check(dut, 31, PRBS31)


@cocotb.test()
async def prbs31_through_offset_loop(dut):
    """Bring-up and a short PRBS31 check with the offset loop's high-pass on, over the pattern's run of 31 ones.

    The seed puts the run's last bit at RUN_END, so that a short check holds it. The run's droop at the summer
    input must agree with the closed form that the peak-distortion analysis budgets.
    """
    ones = (1 << 31) - 1
    rig = Rig(dut, pattern=31, seed=rewind(31, ones, RUN_END + 1), offset_loop=True)
    taken = await ready_and_cleared(dut, rig, PRBS31)
    if taken is None:
        return
    first_bit = bitwise.WORD_BITS * rig.words
    await rig.cycles(LOOP_CHECK_WORDS)
    last_bit = bitwise.WORD_BITS * (rig.words - 4)
    found = await rig.outcome(taken)

    # compare the run's droop with the closed form
    lane = rig.lane
    run = np.arange(RUN_END - 30, RUN_END + 1)
    inside = bool(first_bit <= run[0] and run[-1] + 1 < min(last_bit, lane.decided))
    droop = float(lane.corrections[run[-1] + 1] - lane.corrections[run[0]]) if inside else float("nan")
    settled = float(rig.model.cursors(found["boost"], rig.settings["phase"])[1].sum())
    expected = pda.run_droop(settled, rig.blocks.loop_corner_hz, rig.model.unit, run=run.size)
    agrees = inside and bool(np.all(lane.symbols[run] > 0)) and abs(droop - expected) <= 0.25 * expected
    wander = float(np.abs(lane.corrections[first_bit:min(last_bit, lane.decided)]).max())
    passed = bool(found["locked"] == 1 and found["errors"] == 0 and found["bits"] >= 64 * (LOOP_CHECK_WORDS - 4)
                  and agrees)
    report({"passed": passed, **found, "droop": droop, "expected_droop": expected, "wander": wander,
            "summary": f"ready after {taken} cycles, locked {found['locked']}, {found['errors']} errors in "
                       f"{found['bits']} bits; the run of 31 ones at bits {run[0]} to {run[-1]} "
                       f"{'lies inside' if inside else 'lies OUTSIDE'} the checked bits {first_bit} to {last_bit} "
                       f"and droops {droop * 1e3:.2f} mV at the summer input against {expected * 1e3:.2f} mV from "
                       f"the closed form; the loop's correction reached {wander * 1e3:.2f} mV over the check; "
                       f"{codes_line(found)}"})


@cocotb.test()
async def calibration_cannot_succeed(dut):
    """An odd latch offset of 200 mV lies far beyond the trim range, so its decision never changes sign."""
    rig = Rig(dut, offsets={"odd": 0.200})
    await rig.start()
    taken = await rig.until_settled()
    found = await rig.outcome(taken)
    passed = found["fail"] == 1 and found["failure"] == NO_CROSSING["odd"] and found["ready"] == 0
    report({"passed": passed, **found,
            "summary": f"state {found['state_name']}, failure code {found['failure']} "
                       f"(expected {NO_CROSSING['odd']}, odd path without a crossing) after {taken} cycles"})


@cocotb.test()
async def lock_time_out(dut):
    """The far end sends PRBS31 while the checker expects PRBS7, so the lock state runs out of time."""
    rig = Rig(dut, pattern=31)
    await rig.start()
    taken = await rig.until_settled()
    found = await rig.outcome(taken)
    passed = found["fail"] == 1 and found["failure"] == LOCK
    report({"passed": passed, **found,
            "summary": f"state {found['state_name']}, failure code {found['failure']} (expected {LOCK}, "
                       f"PRBS lock time-out) after {taken} cycles"})


@cocotb.test()
async def boost_write_recalibrates(dut):
    rig = Rig(dut)
    await rig.start()
    first = await rig.until_settled()
    before = rig.calibrations
    await rig.write(BOOST, 2)
    await rig.cycles(2)
    left_ready = not int(dut.ready.value)
    second = await rig.until_settled()
    await rig.write(ERROR_COUNT, 0)
    await rig.cycles(CHECK_WORDS)
    found = await rig.outcome(second)
    recalibrated = rig.calibrations - before
    passed = (first is not None and left_ready and found["ready"] == 1 and found["boost"] == 2
              and int(dut.boost.value) == 2 and recalibrated >= 1 and found["errors"] == 0 and found["bits"] > 0)
    report({"passed": passed, **found, "recalibrations": recalibrated,
            "summary": f"ready, then boost 2 written: ready dropped {left_ready}, {recalibrated} calibration run(s), "
                       f"ready again after {second} cycles with {found['errors']} errors in {found['bits']} bits; "
                       f"{codes_line(found)}"})


@cocotb.test()
async def trims_and_h1_find_injected_values(dut):
    """Latch offsets, a front-end offset and 8 mV more h1 at the summer input, against the model's codes."""
    options = settings()
    offsets = {"even": 0.012, "odd": -0.021, "error": 0.0075}
    input_offset = 0.004
    blocks = bitwise.add_cursor(Blocks.load(options["blocks"]), options["phase"], 1, 0.008)
    rig = Rig(dut, blocks=blocks, offsets=offsets, input_offset=input_offset)
    expected = bitwise.cancelling_codes(rig.model, 0, options["phase"], offsets=offsets, input_offset=input_offset)
    await rig.start()
    taken = await rig.until_settled()
    found = await rig.outcome(taken)
    misses = [f"{name} {found[name]:+d} against {expected[name]:+d}"
              for name in ("trim_even", "trim_odd", "trim_error") if abs(found[name] - expected[name]) > 1]
    if abs(found["h1"] - expected["h1"]) > 2:
        misses.append(f"h1 {found['h1']} against {expected['h1']}")
    passed = found["ready"] == 1 and not misses
    report({"passed": passed, **found, "expected": expected,
            "summary": f"found {codes_line(found)}; the model cancels with trims {expected['trim_even']:+d} "
                       f"{expected['trim_odd']:+d} {expected['trim_error']:+d}, h1 {expected['h1']} (data paths "
                       f"{expected['h1_data']}), dLev {expected['dlev']}"
                       + (f"; outside one trim step or two h1 codes: {', '.join(misses)}" if misses else "")})


@cocotb.test()
async def injected_errors_are_counted(dut):
    """25 data bits flipped in q, one a word ten words apart, and 10 error-stream bits that must not count."""
    rig = Rig(dut)
    await rig.start()
    taken = await rig.until_settled()
    if not int(dut.ready.value):
        found = await rig.outcome(taken)
        report({"passed": False, **found, "summary": f"not ready: state {found['state_name']}"})
        return
    await rig.write(ERROR_COUNT, 0)
    await rig.cycles(20)
    clean = await rig.read(ERROR_COUNT)
    start = rig.words + 10
    data_flips = 25
    for index in range(data_flips):
        rig.flips[start + 10 * index] = 1 << ((7 * index) % 32)
    for index in range(10):
        rig.flips[start + 10 * index + 5] = 1 << (32 + index)
    await rig.cycles(5 * data_flips + 40)
    found = await rig.outcome(taken)
    passed = clean == 0 and found["errors"] == data_flips and found["locked"] == 1
    report({"passed": passed, **found, "flipped": data_flips,
            "summary": f"{data_flips} data bits and 10 error bits flipped: counted {found['errors']} errors in "
                       f"{found['bits']} bits (none before the flips: {clean == 0})"})


@cocotb.test()
async def train(dut):
    """Bring-up at a given boost code, for the lane: the codes found and their trace against words."""
    options = settings()
    rig = Rig(dut, pattern=options.get("pattern", 7), offsets=options.get("offsets"),
              input_offset=options.get("input_offset", 0.0))
    control = (PRBS31 if options.get("pattern", 7) == 31 else 0) | (CAL_MODE if options.get("cal_mode") else 0)
    await rig.start(boost=options["boost"], control=control)
    taken = await rig.until_settled()
    found = await rig.outcome(taken)
    rig.trace.append([rig.words] + rig.trace[-1][1:])
    report({"passed": found["ready"] == 1, **found, "trace": rig.trace,
            "summary": f"state {found['state_name']}, failure code {found['failure']} after {taken} cycles; "
                       f"{codes_line(found)}"})
