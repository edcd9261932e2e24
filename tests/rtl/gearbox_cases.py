# Gearbox cases (cocotb)

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

WORDS = 40


def lane_words(bits, errors, lateness):
    """48-bit words in the lane's format for a time-ordered bit stream, the odd group `lateness` bits late."""
    words = []
    for word in range(WORDS):
        value = 0
        for stream in range(12):
            for slot in range(4):
                index = 16 * word + 4 * slot + stream % 4
                if stream < 4:
                    bit = bits[2 * index]
                elif stream < 8:
                    bit = bits[2 * index + lateness]
                else:
                    bit = errors[index]
                value |= int(bit) << (4 * stream + slot)
        words.append(value)
    return words


async def drive(dut, words):
    """Hold each word only around the falling edge of ck312, with garbage at its rising edges."""
    garbage = np.random.default_rng(5)
    for word in words:
        await RisingEdge(dut.ck312)
        dut.q.value = int(garbage.integers(0, 1 << 48))
        await Timer(0.8, unit="ns")
        dut.q.value = word
        await Timer(1.6, unit="ns")
        dut.q.value = int(garbage.integers(0, 1 << 48))


async def check_order(dut, slip):
    lateness = 2 * slip + 1
    rng = np.random.default_rng(100 + slip)
    bits = rng.integers(0, 2, 2 * 16 * WORDS + 64)
    errors = rng.integers(0, 2, 16 * WORDS)

    Clock(dut.ck312, 3.2, unit="ns").start()
    Clock(dut.clk, 6.4, unit="ns").start()
    dut.rst_n.value = 0
    dut.slip.value = slip
    dut.q.value = 0
    for _ in range(2):
        await RisingEdge(dut.clk)
    await Timer(0.2, unit="ns")
    dut.rst_n.value = 1
    cocotb.start_soon(drive(dut, lane_words(bits, errors, lateness)))

    # Collect the words and find their place in the stream
    outputs = []
    for _ in range(WORDS // 2 - 2):
        await FallingEdge(dut.clk)
        if int(dut.valid.value):
            outputs.append((dut.data.value.to_unsigned(), dut.error.value.to_unsigned()))
    dut._log.info("slip %+d (odd group %+d bits): %d words out", slip, lateness, len(outputs))
    assert len(outputs) >= WORDS // 2 - 8

    matched = 0
    for data, error in outputs[2:]:
        data_bits = np.array([(data >> i) & 1 for i in range(64)])
        error_bits = np.array([(error >> i) & 1 for i in range(32)])
        starts = [start for start in range(0, len(bits) - 64, 2)
                  if np.array_equal(bits[start:start + 64], data_bits)]
        assert len(starts) == 1, f"word {data:016x} is not in time order"
        assert np.array_equal(errors[starts[0] // 2:starts[0] // 2 + 32], error_bits)
        matched += 1
    dut._log.info("slip %+d: %d words in time order, errors aligned", slip, matched)


@cocotb.test()
async def odd_group_one_bit_late(dut):
    await check_order(dut, 0)


@cocotb.test()
async def odd_group_one_bit_early(dut):
    await check_order(dut, -1)


@cocotb.test()
async def odd_group_three_bits_late(dut):
    await check_order(dut, 1)


@cocotb.test()
async def wrong_slip_breaks_the_order(dut):
    """Words built with the odd group 3 bits late must not read in time order at slip 0."""
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 2 * 16 * WORDS + 64)
    errors = rng.integers(0, 2, 16 * WORDS)
    Clock(dut.ck312, 3.2, unit="ns").start()
    Clock(dut.clk, 6.4, unit="ns").start()
    dut.rst_n.value = 0
    dut.slip.value = 0
    await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    cocotb.start_soon(drive(dut, lane_words(bits, errors, 3)))
    found = 0
    for _ in range(WORDS // 2 - 2):
        await FallingEdge(dut.clk)
        if int(dut.valid.value):
            data = dut.data.value.to_unsigned()
            data_bits = np.array([(data >> i) & 1 for i in range(64)])
            found += any(np.array_equal(bits[start:start + 64], data_bits) for start in range(0, len(bits) - 64, 2))
    dut._log.info("slip 0 on a 3-bit lateness: %d words in time order", found)
    assert found == 0
