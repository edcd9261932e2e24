# PRBS checker cases (cocotb)

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from model.prbs import prbs


def words_of(bits):
    """64-bit words with the earliest bit in bit 0."""
    weights = 1 << np.arange(64, dtype=object)
    return [int(np.dot(bits[start:start + 64].astype(object), weights)) for start in range(0, len(bits) - 63, 64)]


async def start(dut, long_pattern):
    Clock(dut.clk, 6.4, unit="ns").start()
    dut.rst_n.value = 0
    dut.prbs31.value = int(long_pattern)
    dut.resync.value = 0
    dut.clear.value = 0
    dut.valid.value = 0
    dut.data.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1


async def send(dut, word):
    await FallingEdge(dut.clk)
    dut.data.value = word
    dut.valid.value = 1


async def lock_and_count(dut, order, seed):
    await start(dut, order == 31)
    words = words_of(prbs(order, 64 * 60, seed=seed))

    # Lock on clean words
    lock_word = None
    for index, word in enumerate(words[:10]):
        await send(dut, word)
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.valid.value = 0
        if lock_word is None and int(dut.locked.value):
            lock_word = index
    dut._log.info("PRBS%d seed %d: locked after word %s", order, seed, lock_word)
    assert lock_word is not None and lock_word <= 3
    assert int(dut.error_count.value) == 0

    # Inject single, adjacent and boundary errors
    flips = {12: [5], 15: [0, 1, 2], 20: [63], 21: [0], 30: list(range(10)), 41: [31, 32]}
    injected = sum(len(bits) for bits in flips.values())
    for index in range(10, len(words)):
        word = words[index]
        for bit in flips.get(index, []):
            word ^= 1 << bit
        await send(dut, word)
    await FallingEdge(dut.clk)
    dut.valid.value = 0
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    checked_words = len(words) - 1 - lock_word
    dut._log.info("PRBS%d: %d errors injected, %d counted, %d bits checked (expected %d)", order, injected,
                  int(dut.error_count.value), int(dut.bits_checked.value), 64 * checked_words)
    assert int(dut.locked.value) == 1
    assert int(dut.error_count.value) == injected
    assert int(dut.bits_checked.value) == 64 * checked_words


@cocotb.test()
async def prbs7_locks_and_counts(dut):
    await lock_and_count(dut, 7, seed=0x35)


@cocotb.test()
async def prbs31_locks_and_counts(dut):
    await lock_and_count(dut, 31, seed=0x1234567)


@cocotb.test()
async def wrong_pattern_never_locks(dut):
    await start(dut, long_pattern=False)
    dut._log.info("PRBS31 words on the PRBS7 setting")
    for word in words_of(prbs(31, 64 * 40, seed=99)):
        await send(dut, word)
        await RisingEdge(dut.clk)
        assert int(dut.locked.value) == 0
    assert int(dut.bits_checked.value) == 0


@cocotb.test()
async def resync_and_clear_drop_the_counts(dut):
    await start(dut, long_pattern=False)
    words = words_of(prbs(7, 64 * 20, seed=3))
    for index, word in enumerate(words[:12]):
        await send(dut, word ^ (1 if index == 8 else 0))
    await FallingEdge(dut.clk)
    dut.valid.value = 0
    dut._log.info("before clear: %d errors, %d bits", int(dut.error_count.value), int(dut.bits_checked.value))
    assert int(dut.error_count.value) == 1

    # Clear both counts
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 0
    assert int(dut.error_count.value) == 0 and int(dut.bits_checked.value) == 0

    # Resync drops lock, then the checker locks again
    dut.resync.value = 1
    await FallingEdge(dut.clk)
    dut.resync.value = 0
    assert int(dut.locked.value) == 0
    for word in words[12:18]:
        await send(dut, word)
    await FallingEdge(dut.clk)
    dut._log.info("after resync: locked %d, %d bits", int(dut.locked.value), int(dut.bits_checked.value))
    assert int(dut.locked.value) == 1
