# rx_core

rx_core is the lane's logic. It widens the deserialiser's 48-bit words at 312.5 MHz into 64 data bits at
156.25 MHz, brings the lane up (boost, offset calibration of the even, odd and error latches, sign-sign LMS on
h1 and dLev), checks a PRBS7 or PRBS31 pattern and holds the register block. Everything except the capture of
q runs on clk, and every register of the design is reset asynchronously by rst_n.

| module | function |
|---|---|
| rx_gearbox | captures q on the falling edge of ck312, puts two words into time order at clk |
| rx_seq | bring-up sequencer with a time-out in every state |
| rx_cal | binary search of one path's trim, with a check of both ends of the range |
| rx_lms | sign-sign LMS on h1 and dLev |
| rx_prbs | self-synchronising PRBS7 and PRBS31 checker |
| rx_regs | register block |

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| ck312, clk, rst_n | in | 1 | word clocks (every rising edge of clk falls on a rising edge of ck312) and reset, asserted asynchronously and released just after a rising edge of clk |
| q | in | 48 | deserialiser word, stream k's slot s in q[4k+s], s = 0 the earliest; streams 0 to 3 even data, 4 to 7 odd data, 8 to 11 error |
| reg_write, reg_addr, reg_wdata | in | 1, 5, 32 | register write, taken at the rising edge of clk where reg_write is high |
| reg_rdata | out | 32 | the register at reg_addr, registered at the rising edge of clk (one cycle of read latency) |
| boost | out | 3 | boost code, straight from its register |
| cal | out | 1 | stage 1's substitute pair, asserted in the three calibration states when cal_mode is 1 |
| far_idle | out | 1 | asks the far end for zero differential output, asserted in the three calibration states when cal_mode is 0 |
| trim_even, trim_odd, trim_error | out | 6 each | two's complement trims (the search code while that path is calibrated) |
| h1_even, h1_odd, h1_error | out | 5 each | the one adapted h1, zero until calibration ends |
| dlev | out | 6 | error threshold, zero until calibration ends |
| data | out | 64 | data bits in time order, data[0] the earliest, data[2m] even and data[2m+1] odd |
| data_valid | out | 1 | data holds a new word; high in every clk cycle from the sixth after reset |
| ready, fail | out | 1 | state ready; state fail |

## Registers

All registers are 32 bits wide. Bits not listed read as 0 and are ignored on a write. A read is registered, so
reg_rdata shows the register that reg_addr selected at the last rising edge of clk, with the contents it had
just before that edge. Hold reg_addr for one rising edge and take reg_rdata after it.

| addr | name | fields | reset |
|---|---|---|---|
| 0 | control | [0] restart (write 1 to run bring-up again, reads 0), [1] prbs31 (0 selects PRBS7), [2] cal_mode, [3] adapt_off | 0 |
| 1 | boost | [2:0] boost code; a write in states boost to ready recalibrates | 0 |
| 2 | h1 | [4:0] adapted value; a write seeds it | 0 |
| 3 | dlev | [5:0] adapted value; a write seeds it | 0 |
| 4, 5, 6 | trim_even, trim_odd, trim_error | [5:0] two's complement, written by calibration or by you | 0 |
| 7 | discard | [7:0] words discarded after each code change | 8 |
| 8 | status | [3:0] state, [7:4] failure code, [8] ready, [9] locked, [10] fail | 0 |
| 9 | error_count | [31:0] saturating count of PRBS errors since lock; a write clears it and bits_checked | 0 |
| 10 | bits_checked | [31:0] saturating count of bits compared since lock | 0 |
| 11 | timeout | [15:0] clk cycles allowed in each state | 4096 |
| 12 | lms | [3:0] dwell (at least 2^dwell samples a vote), [15:8] adaptation length in votes | dwell 4, length 128 |
| 13 | slip | [4:0] signed r, where the odd streams lie g = 2r + 1 bits after the even streams | 0 |

A write to control sets prbs31, cal_mode and adapt_off together with restart, so a restart write must carry the
mode bits that you want. The reset values of boost, discard and slip are single localparams in rx_regs.sv
(BoostReset, DiscardReset, SlipReset). Boost must become the model's pick (the code with the widest ss eye), and
slip must follow the lane's own stream order.

## Bring-up

After reset, or after a write of 1 to control bit 0, rx_seq walks through the states below. Each state counts
clk cycles from its entry, and a state that has not finished when the count reaches the timeout register ends
in fail with the state's own number as failure code. Reset, ready and fail have no time-out. A write to the
boost register in any state from boost to ready returns to boost, so that the new code settles and all three
paths are calibrated again.

| code | state | what happens | leaves when |
|---|---|---|---|
| 0 | reset | one cycle | always |
| 1 | bias wait | waits for the bias to settle (BiasCycles = 64 in rx_seq.sv) | 64 cycles have passed |
| 2 | boost | the boost register is on the pins, the taps stay at zero | discard + 1 words have arrived |
| 3 | calibrate even | rx_cal searches trim_even on data[2m] | the search ends |
| 4 | calibrate odd | rx_cal searches trim_odd on data[2m+1] | the search ends |
| 5 | calibrate error | rx_cal searches trim_error on the error bits, dLev at 0 | the search ends; adapt_off skips adapt |
| 6 | adapt | rx_lms runs the adaptation length from the h1 and dlev registers | the last vote is taken |
| 7 | PRBS lock | rx_prbs drops lock and both counts, then searches | rx_prbs locks |
| 8 | ready | ready is asserted, rx_prbs counts | a boost write or a restart |
| 9 | fail | fail is asserted, the codes are held | a restart |

Through states 3 to 5, far_idle is asserted when cal_mode is 0 and cal when cal_mode is 1. h1 and dLev stay at
0 from reset until calibration ends, and their registers drive the pins in adapt and every later state.

| failure code | meaning |
|---|---|
| 0 | none |
| 1 to 7 | time-out in the state of that code |
| 8 | even path calibration failed: its decision did not change sign over the whole trim range |
| 9 | odd path calibration failed |
| 10 | error path calibration failed |

With the default registers, a lane that delivers words from the first cycle is ready about 1,500 clk cycles
after reset is released: 64 in bias wait, about 230 in boost and the three searches, about 1,200 in adapt and a few in
PRBS lock. The run that made this figure is `brings_up_and_checks` in tests/rtl/core_cases.py (behavioural
lane, 3 mV h1 steps on a 40 mV first post-cursor, 1,505 cycles). adapt dominates, so set a shorter adaptation
length in register 12 when you need a faster bring-up.

## Bit order

Even bit m of a 48-bit word comes from stream m mod 4, slot m div 4, and the odd and error streams follow the
same rule. Error bit m is sampled at the instant of even bit m. The odd group's position against the even group
depends on the dividers' start state. When the odd streams lie g = 2r + 1 bits after the even streams, write r
to slip, and rx_gearbox will place odd bit m − r after even bit m (data[2m+1]). It takes the odd bits from the
words on either side where needed, so its latency is one clk word longer than the pairing alone needs, at every
slip. r runs from −16 to 15.

## Calibration

rx_cal starts at code −1, the middle of the range, and halves the interval around the point where the path's
decision changes sign. A strict majority of ones in a word (17 of 32) calls the path high and a lower code.
After six steps it checks that code −32 reads low and code 31 reads high, and a path that fails either check
ends with failed. Of the two codes on either side of the crossing it keeps the one whose word is nearer to 16
ones. A search takes eight decisions of discard + 1 words each. rx_cal registers the count of ones of each
word, so it decides one clk cycle after the word arrives. It drops the word that arrives with start, so the
words that it decides on are the same as with a count in the same cycle, and only the code changes later.

You can drive rx_cal alone. start is a one-cycle pulse, and trim is valid when busy has fallen with done high.

| port | dir | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | word clock and reset |
| start | in | 1 | one-cycle pulse that starts a search from the middle of the range |
| discard | in | 8 | words ignored after each trim change |
| word_valid | in | 1 | decisions holds a new word of this path |
| decisions | in | 32 | the path's 32 decisions of that word (1: outp above outn at the latch) |
| trim | out | 6 | two's complement code on the path's trim_dac |
| busy, done, failed | out | 1 | searching; finished with trim valid; the decision never changed sign over the whole range |

## Adaptation

rx_lms uses only even bits n with d[n] = 1. Each such bit gives a dLev vote of +1 when its error bit is 1
(summer output above dLev) and −1 otherwise, and an h1 vote of e · d[n−1] with both as ±1, where d[n−1] is the
odd bit before it (the previous word's data[63] for n = 0). Once at least 2^dwell bits have voted, each code
moves one step in the direction of its majority, saturating at 0 to 31 for h1 and 0 to 63 for dLev. A vote that
moves either code is followed by discard words that are not used.

A walk in single steps keeps dithering around its fixed point, so the last step alone can leave h1 or dLev more
than one code away. rx_lms therefore sums the codes that the updates of the tail leave, and ends on their mean,
rounded to the nearest code. The tail holds the last 2^k updates, where 2^k is the largest power of two not above
a quarter of the adaptation length (32 updates at the reset length of 128, the last update alone below a length
of 8). No discard follows the move to the mean, so the PRBS lock state can take a word decided with the walk's
last codes, which lie within two codes of the mean. The counts of each word are registered before they are
used, and the mean is written one clk cycle after the last vote, when done rises.

## Discard count and the pipeline delay

A code change reaches rx_cal and rx_lms through the lane's code-to-q delay, the gearbox and the count
register of each block. The word that a decision uses is clean when discard ≥ ceil(code_to_q / 6.4 ns) + 4.
The reset value of 8 therefore covers a code-to-q delay of up to 25.6 ns. The case
`discard_covers_the_delay_plus_four_words` in tests/rtl/core_cases.py holds this rule at a delay of 12.8 ns
(discard 6 calibrates, 5 does not).

## PRBS checker

While unlocked, rx_prbs tests each word on its own. It predicts bits 7 to 63 of the word from the bits before
them for PRBS7 (b[t−7] ⊕ b[t−6]), and bits 31 to 63 for PRBS31 (b[t−31] ⊕ b[t−28]). The first
word whose predicted bits all agree and which is not all zeros gives lock, and its predicted bits (57 for PRBS7,
33 for PRBS31) count as compared. From then on the checker runs on its own sequence, seeded by the last 31 bits of
that word, so every wrong bit counts exactly once. A word with 16 or more errors drops lock and the checker
searches again, keeping both counts. Both counts saturate at 2^32 − 1. The lock decision on a word shows on
locked one clk cycle after the word leaves data, and its counts one cycle after that. A change of pattern, the
entry to the PRBS lock state and a write to error_count clear both counts.

A word of random data passes the lock test with a probability of (2^k − 1)/2^64 for PRBS order k, which is
below 2^−33 a word for PRBS31 and below 2^−57 for PRBS7. After a false lock the checker meets about 32 errors in
the next word and drops lock again, but the lock word's bits and those errors stay in the counts.

## Pipeline

Every path of clk must fit 6.4 ns at the kit's slow Liberty with the flow's 5 % derate, so no count of a
whole word meets an accumulator or a decision in the same cycle. The registers below hold the counts between
the two. rx_cal and rx_lms decide on the same words as a count in the same cycle would, one cycle later, so
their codes change one cycle later. The discard rule above includes that cycle.

| register | module | holds | delay it adds |
|---|---|---|---|
| ones_first, ones_second | rx_cal | ones of each half of the word | one cycle to every decision |
| used_count, dlev_lead, h1_lead | rx_lms | bits used, and each vote's lead over half of them | one cycle to every vote |
| needed | rx_lms | samples still missing from the dwell | none |
| quarter_errors, consistent_judged | rx_prbs | mismatches of each quarter against the prediction, and the lock test | one cycle to locked |
| prediction | rx_prbs | the next word's free-running sequence | none |
| pending_errors, pending_compared | rx_prbs | counts of the judged word | two cycles to both counts |
| reg_rdata | rx_regs | the register at reg_addr | one cycle to every read |
| entry, trim_select | rx_seq | the first cycle of a state, and which trim shows the search code | none |

## Checks

| command | what it checks | result |
|---|---|---|
| `make lint` | Verilator 5.046, `--lint-only -Wall` on rx_core | no warning |
| `make synth` | Yosys 0.69 with read_slang, generic `synth -top rx_core`, fails on any latch | 0 latches, 5,945 generic cells |
| `make reset-test` | tests/rtl/tb_reset.sv in Icarus 13: every output and every register read at 10 points during and after reset | reset_unknowns = 0 |
| `python3 -m pytest tests/rtl` | the three targets above, a latch case and a no-reset case that must fail, and the unit benches of rx_cal (tb_cal.sv), rx_prbs, rx_gearbox, rx_lms and rx_core (cocotb) | 10 passed |

The cell count is Yosys's generic cells, not the kit's standard cells, which the flow script reports. The one
lint waiver covers reg_wdata[31:16] in rx_regs, which no register uses.
