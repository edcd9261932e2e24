# PRBS checker cases (cocotb)

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from model.prbs import prbs

FULL = (1 << 32) - 1


def words_of(bits):
    """64-bit words with the earliest bit in bit 0."""
    weights = 1 << np.arange(64, dtype=object)
    return [int(np.dot(bits[start:start + 64].astype(object), weights)) for start in range(0, len(bits) - 63, 64)]


def counts(dut):
    return int(dut.locked.value), int(dut.error_count.value), int(dut.bits_checked.value)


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

    # Let the checker take up the pattern, which drops any word of that cycle
    await RisingEdge(dut.clk)


async def send(dut, word):
    await FallingEdge(dut.clk)
    dut.data.value = word
    dut.valid.value = 1


async def pause(dut):
    await FallingEdge(dut.clk)
    dut.valid.value = 0

    # Let the last word's lock decision and counts land, two cycles after the word
    for _ in range(2):
        await FallingEdge(dut.clk)


async def pulse(dut, signal):
    await FallingEdge(dut.clk)
    signal.value = 1
    await FallingEdge(dut.clk)
    signal.value = 0


async def lock_and_count(dut, order, seed):
    await start(dut, order == 31)
    words = words_of(prbs(order, 64 * 60, seed=seed))
    predicted = 64 - order

    # Lock on the first word
    await send(dut, words[0])
    await pause(dut)
    locked, errors, bits = counts(dut)
    dut._log.info("PRBS%d seed %#x: after the first word locked %d, %d errors in %d bits", order, seed, locked,
                  errors, bits)
    assert (locked, errors, bits) == (1, 0, predicted)

    # Inject single, adjacent and boundary errors
    flips = {12: [5], 15: [0, 1, 2], 20: [63], 21: [0], 30: list(range(10)), 41: [31, 32]}
    injected = sum(len(bits) for bits in flips.values())
    for index in range(1, len(words)):
        word = words[index]
        for bit in flips.get(index, []):
            word ^= 1 << bit
        await send(dut, word)
    await pause(dut)
    expected_bits = predicted + 64 * (len(words) - 1)
    locked, errors, bits = counts(dut)
    dut._log.info("PRBS%d: %d errors injected, %d counted, %d bits checked (expected %d)", order, injected, errors,
                  bits, expected_bits)
    assert (locked, errors, bits) == (1, injected, expected_bits)


@cocotb.test()
async def prbs7_locks_and_counts(dut):
    await lock_and_count(dut, 7, seed=0x35)


@cocotb.test()
async def prbs31_locks_and_counts(dut):
    await lock_and_count(dut, 31, seed=0x1234567)


@cocotb.test()
async def a_word_with_an_error_does_not_lock(dut):
    await start(dut, long_pattern=False)
    for order, seed in ((7, 0x11), (31, 0x2345)):
        dut.prbs31.value = int(order == 31)
        words = words_of(prbs(order, 64 * 4, seed=seed))
        for bit in (0, order - 1, order, 40, 63):
            # Send one flipped word after a resync, then the clean word after it
            await pulse(dut, dut.resync)
            await send(dut, words[1] ^ (1 << bit))
            await pause(dut)
            after_error = counts(dut)
            await send(dut, words[2])
            await pause(dut)
            after_clean = counts(dut)
            dut._log.info("PRBS%d, bit %d flipped: %s after it, %s after the next clean word", order, bit,
                          after_error, after_clean)
            assert after_error == (0, 0, 0)
            assert after_clean == (1, 0, 64 - order)


@cocotb.test()
async def wrong_pattern_and_idle_never_lock(dut):
    await start(dut, long_pattern=False)
    for setting, order, name in ((0, 31, "PRBS31 words on the PRBS7 setting"),
                                 (1, 7, "PRBS7 words on the PRBS31 setting"),
                                 (0, None, "all-zero words"), (1, None, "all-one words")):
        dut._log.info("%s", name)
        dut.prbs31.value = setting
        await pulse(dut, dut.resync)
        if order is None:
            words = [0 if name.startswith("all-zero") else (1 << 64) - 1] * 8
        else:
            words = words_of(prbs(order, 64 * 40, seed=99))
        for word in words:
            await send(dut, word)
            await RisingEdge(dut.clk)
            assert counts(dut) == (0, 0, 0)
        await pause(dut)


@cocotb.test()
async def resync_and_clear_drop_the_counts(dut):
    await start(dut, long_pattern=False)
    words = words_of(prbs(7, 64 * 20, seed=3))
    for index, word in enumerate(words[:12]):
        await send(dut, word ^ (1 if index == 8 else 0))
    await pause(dut)
    dut._log.info("before clear: %d errors, %d bits", int(dut.error_count.value), int(dut.bits_checked.value))
    assert counts(dut) == (1, 1, 57 + 11 * 64)

    # Clear both counts
    await pulse(dut, dut.clear)
    assert counts(dut) == (1, 0, 0)

    # Resync drops lock, then the checker locks on the next word
    await pulse(dut, dut.resync)
    assert counts(dut) == (0, 0, 0)
    for word in words[12:14]:
        await send(dut, word)
    await pause(dut)
    dut._log.info("after resync and two words: locked %d, %d bits", int(dut.locked.value),
                  int(dut.bits_checked.value))
    assert counts(dut) == (1, 0, 57 + 64)


@cocotb.test()
async def counts_saturate_and_lock_is_lost(dut):
    await start(dut, long_pattern=False)
    words = words_of(prbs(7, 64 * 8, seed=7))
    await send(dut, words[0])
    await pause(dut)

    # Start both counts near the top, then send 5 errors
    dut.error_count.value = FULL - 2
    dut.bits_checked.value = FULL - 10
    await send(dut, words[1] ^ 0b11111)
    await pause(dut)
    dut._log.info("near full scale: %s", counts(dut))
    assert counts(dut) == (1, FULL, FULL)

    # Lose lock on a word with 16 errors, keeping the counts
    await pulse(dut, dut.clear)
    await send(dut, words[2] ^ 0xFFFF)
    await pause(dut)
    dut._log.info("16 errors: %s", counts(dut))
    assert counts(dut) == (0, 16, 64)
