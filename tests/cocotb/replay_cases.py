# Replay of lane words through the gearbox and the checker

import json
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

LEAD_WORDS = 8
TAIL_WORDS = 8
ALL_ERRORS = (1 << 32) - 1


@cocotb.test()
async def replay(dut):
    """Feed recorded words between idle words and count what the checker did on the recorded ones alone.

    The error streams of the recorded words are set to ones and those of the idle words to zeros, so that the
    gearbox's error output marks each 64-bit word built only from recorded words. A word whose odd bits come
    partly from a neighbour (slip not zero) counts only when that neighbour is recorded too.
    """
    options = json.loads(Path(cocotb.plusargs["settings"]).read_text())
    recorded = [int(line, 16) for line in Path(options["words"]).read_text().split()]
    marked = [(word & ((1 << 32) - 1)) | (0xFFFF << 32) for word in recorded]
    stream = [0] * LEAD_WORDS + marked + [0] * TAIL_WORDS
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

    # drive one word each rising edge of ck312
    async def drive():
        for word in stream:
            await RisingEdge(dut.ck312)
            dut.q.value = word

    cocotb.start_soon(drive())

    # watch each word the checker takes, and the counts it leaves after it
    seen = []
    for _ in range(len(stream) // 2 + 6):
        await FallingEdge(dut.clk)
        seen.append((int(dut.valid.value), int(dut.error.value) == ALL_ERRORS, int(dut.locked.value),
                     int(dut.error_count.value), int(dut.bits_checked.value)))

    errors = bits = words = 0
    locked = True
    for index in range(len(seen) - 1):
        valid, own, _, error_count, bits_checked = seen[index]
        neighbour = seen[index - 1][1] if slip > 0 else seen[index + 1][1] if slip < 0 else True
        if not (valid and own and neighbour):
            continue
        words += 1
        errors += seen[index + 1][3] - error_count
        bits += seen[index + 1][4] - bits_checked
        locked = bool(seen[index][2])
    result = {"locked": locked and words > 0 and bits > 0, "bits": bits, "errors": errors, "words": words,
              "recorded": len(recorded)}
    Path(options["result"]).write_text(json.dumps(result))
