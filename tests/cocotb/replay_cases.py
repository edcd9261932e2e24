# Replay of lane words through the gearbox and the checker

import json
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

LEAD_WORDS = 9
TAIL_WORDS = 8

# clk cycles from a word on data to its lock decision on locked, and to its counts
LOCK_DELAY = 1
COUNT_DELAY = 2
RECORDED = 1 << 15
SLOTS = 32


def marked(word, index):
    """The word with its error streams replaced by a mark that the gearbox unfolds to 0x8000 + index."""
    mark = RECORDED | index
    error = 0
    for m in range(16):
        error |= ((mark >> m) & 1) << (4 * (m % 4) + m // 4)
    return (word & ((1 << 32) - 1)) | (error << 32)


@cocotb.test()
async def replay(dut):
    """Feed recorded words between idle words and count what the checker did on the recorded ones alone.

    The error streams of the recorded words carry their index in the record and those of the idle words zeros,
    so the gearbox's error output names the two recorded words that built each 64-bit word. A word whose odd bits
    come partly from a neighbour (slip not zero) counts only when that neighbour is recorded too.
    """
    options = json.loads(Path(cocotb.plusargs["settings"]).read_text())
    recorded = [int(line, 16) for line in Path(options["words"]).read_text().split()]
    if len(recorded) >= RECORDED:
        raise ValueError(f"{len(recorded)} words are more than the mark can number")
    stream = [0] * LEAD_WORDS + [marked(word, index) for index, word in enumerate(recorded)] + [0] * TAIL_WORDS
    slip = options["slip"]

    # start the clocks and reset
    dut.rst_n.value = 0
    dut.q.value = 0
    dut.slip.value = slip
    dut.prbs31.value = options.get("prbs31", 0)
    Clock(dut.ck312, 3.2, unit="ns").start()
    Clock(dut.clk, 6.4, unit="ns").start()
    for _ in range(2):
        await RisingEdge(dut.clk)
    await Timer(0.2, unit="ns")
    dut.rst_n.value = 1

    # Drive one word each rising edge of ck312. Reset is released just after a rising edge of clk, so an odd count
    # of lead words puts the first recorded word on a rising edge of clk, where it begins a 64-bit word.
    async def drive():
        for word in stream:
            await RisingEdge(dut.ck312)
            dut.q.value = word

    cocotb.start_soon(drive())

    # watch each word the checker takes, and the counts it leaves after it
    seen = []
    for _ in range(len(stream) // 2 + 6 + COUNT_DELAY):
        await FallingEdge(dut.clk)
        error = int(dut.error.value)
        first, last = error & 0xFFFF, error >> 16
        own = bool(first & RECORDED) and last == first + 1
        seen.append((int(dut.valid.value), own, first & (RECORDED - 1), int(dut.locked.value),
                     int(dut.error_count.value), int(dut.bits_checked.value)))

    # add up the counts over the words built from recorded words alone
    errors = bits = words = 0
    locked = False
    lock_word = first_slot = last_slot = None
    for index in range(len(seen) - 1 - COUNT_DELAY):
        valid, own, first = seen[index][:3]
        neighbour = seen[index - 1][1] if slip > 0 else seen[index + 1][1] if slip < 0 else True
        if not (valid and own and neighbour):
            continue
        words += 1
        before, after = seen[index + COUNT_DELAY], seen[index + COUNT_DELAY + 1]
        counted = after[5] - before[5]
        errors += after[4] - before[4]
        bits += counted
        was_locked = seen[index + LOCK_DELAY][3]
        locked = bool(seen[index + LOCK_DELAY + 1][3])
        if lock_word is None and not was_locked and locked:
            lock_word = first
        if counted:
            first_slot = SLOTS * first + 64 - counted if first_slot is None else first_slot
            last_slot = SLOTS * first + 63
    result = {"locked": locked and bits > 0, "bits": bits, "errors": errors, "words": words,
              "recorded": len(recorded), "lock_word": lock_word, "first_slot": first_slot, "last_slot": last_slot}
    Path(options["result"]).write_text(json.dumps(result))
