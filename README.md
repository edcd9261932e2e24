# didymo-rx

didymo-rx is a 10 Gb/s NRZ receiver lane in IHP SG13G2 for card-to-card links on one board. It takes the
differential signal at two pads, equalises it with two inductor-less third-order peaking stages, decides it in
half-rate slicers with a direct first DFE tap, and delivers the data as 48-bit words at 312.5 MHz (32 data and
16 error bits), which the logic widens to 64 bits at 156.25 MHz. npn13G2 CML at 2.5 V carries the data, and
sg13_lv CMOS at 1.2 V carries the bias, the trim DACs and the deserialiser.

```
 driver ─ channel ─ rx_pad ─ rx_term ─ ctle_stage ─ ctle_stage ─┬ slicer (even)  ─ cml_demux4 ─┐
 800 mVppd, 16 dB   200 fF    100 Ω     ^ boost_dac (3 b)       ├ slicer (odd)   ─ cml_demux4 ─┤ 13 cml2cmos ─ cmos_deser ─ q[47:0]
                                                                └ slicer (error) ─ cml_demux4 ─┘        cmos_div ─ ck312
 bench 5 GHz clock ─ clk_buf ×3 ─ slicers (h1 taken from the opposite phase's master) and cml_div (2.5 GHz I/Q, 1.25 GHz)
 bench iref 100 µA ─ bias (tail line, ΔV_BE/R line for the peaking stages, DAC references)
```

The equaliser follows the gain-peaking scheme of "A 10-Gb/s inductor-less variable gain amplifier with a
linear-in-dB characteristic and DC-offset cancellation" (Journal of Semiconductors 33(8), 2012), section 3.3:
each stage is G1 followed by a loop of G2, G3 and a feedback cell Gf, so that
H(s) = Gm³R³/((1+sRC)³ + Gm²·Gmf·R³), and the boost is the feedback cell's current, set by a 3-bit DAC.

## Results

Every figure below comes from the schematic (no block is drawn yet), at the corner named, from the command
given. The lane bench simulates the whole transistor lane in ngspice: 260 bits of PRBS7 from the bench driver
through the channel, and 160 of them compared at the 48-bit output after the first 8 ns. At ff the lane bench
stops on a range warning (the first stage's follower tail at V_CE 1.601 V), so the ff rows stay open in
`signoff/pending`. The specification binds the eye and the boost on the extracted peaking stages, which are not
drawn yet, so those figures are the schematic's.

| figure | result | limit | corner | source |
|---|---|---|---|---|
| PRBS7 bits compared, errors | 160, 0 | at least 127, none | tt | `make lane CORNER=tt` |
| PRBS7 bits compared, errors | 160, 0 | at least 127, none | ss | `make lane CORNER=ss` |
| summer-output eye height at the sampling instant (worse phase) | 88.1 mV, 104.6 mV | at least 40 mV at ss | tt, ss | `make lane CORNER=...` |
| summer-output eye width at the latch threshold | 0.74 UI, 0.80 UI | at least 0.35 UI at ss | tt, ss | `make lane CORNER=...` |
| energy, both supplies, bench sources excluded | 21.2 pJ/bit | at most 35 pJ/bit | tt | `make lane CORNER=tt` |
| boost at 5 GHz over DC, code 7 and code 0 | 13.9 dB, 0.18 dB | at least 12, at most 3 | ss | `make peaking CORNER=ss` |
| smallest boost step | 1.19 dB | at least 0.1 dB | ss | `make peaking CORNER=ss` |
| open-loop phase margin, worst code and stage | 44.2°, 37.2°, 45.7° | at least 35° | tt, ss, ff | `make peaking CORNER=...` |
| differential return loss, 0.1 to 5 GHz | 15.7 dB, 14.8 dB, 15.8 dB | at least 10 dB | tt, ss, ff | `make rl CORNER=...` |
| channel loss at 5 GHz, pad to pad | 16.31 dB | at least 16 dB | — | `make channel` (model) |

The lane bench picks its sampling phase from the front end's pulse response (4.100 ns after the driver's bit),
measures the clock insertion delay to the latch's effective sampling instant (8.5 ps), and places the bench clock
by both. The register codes come from `benches/lane_codes.toml` (boost 0, h1 11, dLev 31, trims 0), which says
how they were chosen, until the logic trains them. Note that the lane bench runs the npn13G2 with its
self-heating off, because ngspice's operating point and transient fail on the whole lane with it on; the block
decks keep it. `doc/eye_tt.png` shows the summer-output eyes of that run.

The rows that are not met yet, and every part of the specification that is not built yet, stand in
`signoff/pending`, which CI prints at the end of each run.

## Use

You need the machine's ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which is the
project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`. The Python packages are in `requirements.txt` (numpy,
scipy, scikit-rf, matplotlib with pillow, pytest).

```
make lane CORNER=tt      # the whole transistor lane at one corner, through signoff's bench runner
make test                # the unit tests, then signoff run on signoff/lane.toml
```

`make lane` prints every row of the lane bench and exits non-zero while one of them is not measured yet (the
model's agreement row, until the model exists). A run takes about 13 minutes of one core at tt. `make peaking`
and `make rl` run the peaking and return-loss decks at `CORNER`, and `make plots` redraws `doc/eye_tt.png` from
the last lane run. `make channel` redraws
`doc/channel_loss.png`. The targets `budget`, `train`, `layout`, `datasheet` and `sweep-temp` belong to parts that
are not built yet and stop with a message that says so.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf blocks, one hand-written ngspice subcircuit a file |
| `blocks/` | assemblies of the leaf blocks (front end, slicer, divider, demultiplexer, whole lane) |
| `benches/` | ngspice decks of the block benches, and the lane's register codes |
| `model/` | the channel model, the lane bench and its measurements (Python) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the project's own measurement code |
| `doc/` | design review, design notes and plots |
