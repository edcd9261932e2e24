# LMS cases (cocotb)

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

MAIN = 0.100
H1 = 0.040
H1_STEP = 0.003
DLEV_STEP = 0.0032
NOISE = 0.003


async def adapt(dut, delay, discard, dwell=4, length=128, seed=1):
    """Run rx_lms on a one-tap channel where `delay` words after a code change still see the old code."""
    rng = np.random.default_rng(seed)
    Clock(dut.clk, 6.4, unit="ns").start()
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.h1_load.value = 0
    dut.dlev_load.value = 0
    dut.load_value.value = 0
    dut.valid.value = 0
    dut.data.value = 0
    dut.error.value = 0
    dut.discard.value = discard
    dut.dwell.value = dwell
    dut.length.value = length
    await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0

    codes = [(0, 0)] * (delay + 1)
    last = rng.integers(0, 2)
    cycles = 0
    while int(dut.busy.value) and cycles < 20000:
        h1_code, dlev_code = codes[-delay - 1]
        bits = rng.integers(0, 2, 64)
        symbols = 2 * bits - 1
        previous = np.concatenate(([2 * last - 1], symbols[:-1]))
        summer = MAIN * symbols + (H1 - h1_code * H1_STEP) * previous + rng.normal(0, NOISE, 64)
        errors = summer[0::2] > dlev_code * DLEV_STEP
        last = bits[63]
        dut.data.value = int(sum(int(bit) << i for i, bit in enumerate(bits)))
        dut.error.value = int(sum(int(bit) << m for m, bit in enumerate(errors)))
        dut.valid.value = 1
        await FallingEdge(dut.clk)
        codes.append((int(dut.h1.value), int(dut.dlev.value)))
        cycles += 1
    dut.valid.value = 0
    h1_final, dlev_final = codes[-1]
    dut._log.info("delay %d words, discard %d: h1 %d (ideal %.1f), dLev %d (ideal %.1f) after %d words",
                  delay, discard, h1_final, H1 / H1_STEP, dlev_final, MAIN / DLEV_STEP, cycles)
    assert int(dut.done.value) == 1
    return h1_final, dlev_final, [code[0] for code in codes[-100:]]


@cocotb.test()
async def converges_at_the_delay(dut):
    h1, dlev, tail = await adapt(dut, delay=3, discard=8)
    assert abs(h1 - H1 / H1_STEP) <= 2
    assert abs(dlev - MAIN / DLEV_STEP) <= 2


@cocotb.test()
async def converges_with_discard_equal_to_delay(dut):
    h1, dlev, tail = await adapt(dut, delay=8, discard=8, seed=2)
    assert abs(h1 - H1 / H1_STEP) <= 2
    assert abs(dlev - MAIN / DLEV_STEP) <= 2


@cocotb.test()
async def ends_within_one_code_over_seeds(dut):
    misses = []
    for seed in range(1, 9):
        h1, dlev, tail = await adapt(dut, delay=3, discard=8, seed=seed)
        dut._log.info("seed %d: the walk spans h1 %d to %d over its last 100 words and ends on h1 %d, dLev %d",
                      seed, min(tail[:-1]), max(tail[:-1]), h1, dlev)
        if abs(h1 - H1 / H1_STEP) > 1 or abs(dlev - MAIN / DLEV_STEP) > 1:
            misses.append(seed)
    assert not misses, f"seeds {misses} end more than one code from h1 {H1 / H1_STEP:.2f}, dLev {MAIN / DLEV_STEP:.2f}"


@cocotb.test()
async def short_discard_cycles_h1(dut):
    h1, dlev, tail = await adapt(dut, delay=8, discard=0, dwell=0, length=255, seed=3)
    dut._log.info("discard 0 at a delay of 8 words: h1 spans %d to %d over the last 100 words", min(tail), max(tail))
    h1, dlev, settled = await adapt(dut, delay=8, discard=8, dwell=0, length=255, seed=3)
    dut._log.info("discard 8 at a delay of 8 words: h1 spans %d to %d over the last 100 words", min(settled), max(settled))
    assert max(tail) - min(tail) > max(settled) - min(settled)


@cocotb.test()
async def seeds_load_and_length_zero_is_done(dut):
    Clock(dut.clk, 6.4, unit="ns").start()
    dut.rst_n.value = 0
    await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.load_value.value = 45
    dut.h1_load.value = 1
    dut.dlev_load.value = 1
    await FallingEdge(dut.clk)
    dut.h1_load.value = 0
    dut.dlev_load.value = 0
    dut.length.value = 0
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    dut._log.info("seeded h1 %d, dLev %d", int(dut.h1.value), int(dut.dlev.value))
    assert int(dut.h1.value) == 45 % 32 and int(dut.dlev.value) == 45
    assert int(dut.done.value) == 1 and int(dut.busy.value) == 0
