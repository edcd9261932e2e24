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

RESULTS_TABLE

The rows that are not met yet, and every part of the specification that is not built yet, stand in
`signoff/pending`, which CI prints at the end of each run.

## Use

You need the machine's ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which is the
project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`. The Python packages are in `requirements.txt` (numpy,
scipy, scikit-rf, matplotlib, pytest).

```
make lane CORNER=tt      # the whole transistor lane at one corner, through signoff's bench runner
make test                # the unit tests, then signoff run on signoff/lane.toml
```

`make peaking` and `make rl` run the peaking and return-loss decks at `CORNER`. `make channel` redraws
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
