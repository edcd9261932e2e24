# rx_core bring-up cases on a behavioural lane (cocotb)

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.prbs import prbs

MAIN = 0.100
H1 = 0.040
H1_STEP = 0.003
DLEV_STEP = 0.0032
TRIM_STEP = 0.001
NOISE = 0.002
CODE_TO_Q_NS = 19.2

STATUS, ERROR_COUNT, BITS_CHECKED = 8, 9, 10
STATES = {0: "reset", 1: "bias wait", 2: "boost", 3: "calibrate even", 4: "calibrate odd", 5: "calibrate error",
          6: "adapt", 7: "PRBS lock", 8: "ready", 9: "fail"}


class Lane:
    """Half-rate slicers with one DFE tap behind a one-tap channel.

    A q word sent at a rising edge of ck312 uses the codes that have been at the pins for at least code_to_q.
    """

    def __init__(self, dut, offsets, order=7, code_to_q=CODE_TO_Q_NS, seed=11):
        self.dut = dut
        self.offsets = offsets
        self.code_to_q = code_to_q
        self.bits = prbs(order, 127 * 31 * 4 if order == 7 else 40000, seed=1)
        self.position = 0
        self.rng = np.random.default_rng(seed)
        self.history = [(-1e9, self.read_codes())]
        self.last_symbol = 1

    def read_codes(self):
        dut = self.dut
        return dict(even=dut.trim_even.value.to_signed(), odd=dut.trim_odd.value.to_signed(),
                    error=dut.trim_error.value.to_signed(), h1=int(dut.h1_even.value), dlev=int(dut.dlev.value),
                    idle=int(dut.far_idle.value) or int(dut.cal.value))

    def word(self, codes):
        if codes["idle"]:
            symbols = np.zeros(32)
        else:
            chunk = np.take(self.bits, range(self.position, self.position + 32), mode="wrap")
            self.position = (self.position + 32) % len(self.bits)
            symbols = 2.0 * chunk - 1
        previous = np.concatenate(([self.last_symbol], symbols[:-1]))
        self.last_symbol = symbols[-1]
        summer = MAIN * symbols + (H1 - codes["h1"] * H1_STEP) * previous + self.rng.normal(0, NOISE, 32)
        even = summer[0::2] + self.offsets["even"] + codes["even"] * TRIM_STEP > 0
        odd = summer[1::2] + self.offsets["odd"] + codes["odd"] * TRIM_STEP > 0
        error = summer[0::2] + self.offsets["error"] + codes["error"] * TRIM_STEP - codes["dlev"] * DLEV_STEP > 0
        value = 0
        for index in range(16):
            stream, slot = index % 4, index // 4
            value |= int(even[index]) << (4 * stream + slot)
            value |= int(odd[index]) << (4 * (stream + 4) + slot)
            value |= int(error[index]) << (4 * (stream + 8) + slot)
        return value

    async def track(self):
        # Codes move at the rising edge of clk, so record them half a period later
        while True:
            await FallingEdge(self.dut.clk)
            self.history.append((get_sim_time("ns") - 3.2, self.read_codes()))
            self.history = self.history[-64:]

    async def run(self):
        cocotb.start_soon(self.track())
        while True:
            await RisingEdge(self.dut.ck312)
            sent = get_sim_time("ns")
            codes = [codes for moved, codes in self.history if moved <= sent - self.code_to_q + 1e-3][-1]
            self.dut.q.value = self.word(codes)


async def start(dut, offsets, order=7, code_to_q=CODE_TO_Q_NS):
    Clock(dut.ck312, 3.2, unit="ns").start()
    Clock(dut.clk, 6.4, unit="ns").start()
    dut.rst_n.value = 0
    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.q.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    await Timer(0.5, unit="ns")
    dut.rst_n.value = 1
    lane = Lane(dut, offsets, order, code_to_q)
    cocotb.start_soon(lane.run())
    return lane


async def write(dut, address, value):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_write.value = 1
    await FallingEdge(dut.clk)
    dut.reg_write.value = 0


async def read(dut, address):
    # Wait for the clk edge that registers the read
    dut.reg_addr.value = address
    await RisingEdge(dut.clk)
    await Timer(0.1, unit="ns")
    return dut.reg_rdata.value.to_unsigned()


async def wait_for_end(dut, limit):
    """Clock until ready or fail, returning the cycle count and the states passed through."""
    path = []
    for cycle in range(limit):
        await FallingEdge(dut.clk)
        state = await read(dut, STATUS) & 0xF
        if not path or path[-1] != state:
            path.append(state)
        if int(dut.ready.value) or int(dut.fail.value):
            # Read the final state too, since the read trails the pins by one edge
            state = await read(dut, STATUS) & 0xF
            if path[-1] != state:
                path.append(state)
            return cycle + 1, path
    return limit, path


def describe(path):
    return " -> ".join(STATES.get(state, str(state)) for state in path)


OFFSETS = {"even": 0.0073, "odd": -0.0126, "error": 0.0031}


@cocotb.test()
async def brings_up_and_checks(dut):
    await start(dut, OFFSETS)
    cycles, path = await wait_for_end(dut, 6000)
    dut._log.info("bring-up: %s in %d clk cycles", describe(path), cycles)
    assert int(dut.ready.value) == 1
    assert path == [0, 1, 2, 3, 4, 5, 6, 7, 8] or path == [1, 2, 3, 4, 5, 6, 7, 8]

    trims = {name: getattr(dut, f"trim_{name}").value.to_signed() for name in OFFSETS}
    for name, offset in OFFSETS.items():
        dut._log.info("trim_%s %d (ideal %.1f)", name, trims[name], -offset / TRIM_STEP)
        assert abs(trims[name] + offset / TRIM_STEP) <= 1
    h1, dlev = int(dut.h1_even.value), int(dut.dlev.value)
    dut._log.info("h1 %d (ideal %.1f), dLev %d (ideal %.1f)", h1, H1 / H1_STEP, dlev, MAIN / DLEV_STEP)
    assert abs(h1 - H1 / H1_STEP) <= 1
    assert abs(dlev - MAIN / DLEV_STEP) <= 1
    assert int(dut.h1_odd.value) == h1 and int(dut.h1_error.value) == h1

    for _ in range(100):
        await FallingEdge(dut.clk)
    errors, checked = await read(dut, ERROR_COUNT), await read(dut, BITS_CHECKED)
    status = await read(dut, STATUS)
    dut._log.info("after ready: %d errors in %d bits, locked %d", errors, checked, (status >> 9) & 1)
    assert errors == 0 and checked >= 64 * 100 and (status >> 9) & 1


@cocotb.test()
async def boost_write_recalibrates(dut):
    await start(dut, OFFSETS)
    cycles, path = await wait_for_end(dut, 6000)
    assert int(dut.ready.value) == 1
    await write(dut, 1, 5)
    assert int(dut.boost.value) == 5
    cycles, path = await wait_for_end(dut, 6000)
    dut._log.info("after a boost write: %s in %d clk cycles", describe(path), cycles)
    assert int(dut.ready.value) == 1 and path[0] == 2 and 3 in path and 5 in path


@cocotb.test()
async def substitute_pair_in_cal_mode_1(dut):
    await start(dut, OFFSETS)
    await write(dut, 0, 0b100)
    seen = {"cal": 0, "far_idle": 0}
    for _ in range(6000):
        await FallingEdge(dut.clk)
        seen["cal"] |= int(dut.cal.value)
        seen["far_idle"] |= int(dut.far_idle.value)
        if int(dut.ready.value) or int(dut.fail.value):
            break
    dut._log.info("cal_mode 1: cal seen %d, far_idle seen %d, ready %d", seen["cal"], seen["far_idle"],
                  int(dut.ready.value))
    assert seen == {"cal": 1, "far_idle": 0} and int(dut.ready.value) == 1


@cocotb.test()
async def offset_beyond_the_trim_fails(dut):
    await start(dut, dict(OFFSETS, odd=0.045))
    cycles, path = await wait_for_end(dut, 6000)
    status = await read(dut, STATUS)
    dut._log.info("odd offset 45 mV: %s, failure code %d", describe(path), (status >> 4) & 0xF)
    assert int(dut.fail.value) == 1 and (status >> 4) & 0xF == 9 and (status >> 10) & 1


@cocotb.test()
async def timeout_and_restart(dut):
    await start(dut, OFFSETS)
    await write(dut, 11, 40)
    cycles, path = await wait_for_end(dut, 6000)
    status = await read(dut, STATUS)
    dut._log.info("time-out 40: %s, failure code %d", describe(path), (status >> 4) & 0xF)
    assert int(dut.fail.value) == 1 and (status >> 4) & 0xF == 1

    await write(dut, 11, 4096)
    await write(dut, 0, 1)
    cycles, path = await wait_for_end(dut, 6000)
    status = await read(dut, STATUS)
    dut._log.info("after restart: %s, failure code %d", describe(path), (status >> 4) & 0xF)
    assert int(dut.ready.value) == 1 and (status >> 4) & 0xF == 0


@cocotb.test()
async def wrong_pattern_times_out_in_lock(dut):
    await start(dut, OFFSETS)
    await write(dut, 0, 0b010)
    cycles, path = await wait_for_end(dut, 12000)
    status = await read(dut, STATUS)
    dut._log.info("PRBS31 setting on PRBS7 data: %s, failure code %d", describe(path), (status >> 4) & 0xF)
    assert int(dut.fail.value) == 1 and (status >> 4) & 0xF == 7


@cocotb.test()
async def adapt_off_keeps_the_seeds(dut):
    await start(dut, OFFSETS)
    await write(dut, 2, 10)
    await write(dut, 3, 30)
    await write(dut, 0, 0b1000)
    cycles, path = await wait_for_end(dut, 6000)
    dut._log.info("adapt_off: %s in %d clk cycles, h1 %d, dLev %d", describe(path), cycles,
                  int(dut.h1_even.value), int(dut.dlev.value))
    assert int(dut.ready.value) == 1 and 6 not in path
    assert int(dut.h1_even.value) == 10 and int(dut.dlev.value) == 30


@cocotb.test()
async def brings_up_on_prbs31(dut):
    await start(dut, OFFSETS, order=31)
    await write(dut, 0, 0b010)
    cycles, path = await wait_for_end(dut, 6000)
    for _ in range(50):
        await FallingEdge(dut.clk)
    errors, checked = await read(dut, ERROR_COUNT), await read(dut, BITS_CHECKED)
    dut._log.info("PRBS31: %s in %d clk cycles, %d errors in %d bits", describe(path), cycles, errors, checked)
    assert int(dut.ready.value) == 1 and errors == 0 and checked >= 64 * 50


@cocotb.test()
async def discard_covers_the_delay_plus_four_words(dut):
    offsets = {"even": 0.0173, "odd": -0.0226, "error": 0.0091}
    await start(dut, offsets, code_to_q=12.8)
    await write(dut, 0, 0b1000)
    results = {}
    for discard in (6, 5):
        await write(dut, 7, discard)
        await write(dut, 0, 0b1001)
        cycles, path = await wait_for_end(dut, 6000)
        trims = {name: getattr(dut, f"trim_{name}").value.to_signed() for name in offsets}
        results[discard] = int(dut.ready.value) and all(
            abs(trims[name] + offsets[name] / TRIM_STEP) <= 1 for name in offsets)
        dut._log.info("code_to_q 12.8 ns, discard %d: %s, trims %s", discard, describe(path), trims)
    assert results == {6: True, 5: False}
