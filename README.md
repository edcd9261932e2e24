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

The datasheet, `doc/datasheet.rst`, is written for you as the designer who integrates the lane: supplies, ports,
bias and clocks, bring-up, boost against code, eye and margin against channel loss, the bathtub and power by cell.
`make datasheet` generates it from the output of `signoff run signoff/lane.toml`, and it names the run of each
figure. `doc/budget.rst` and `doc/sweep_temp.rst` hold the loop and margin budgets and the temperature sweep.

The lane trains itself. At each corner the lane bench measures the blocks on transistors (the front end's pulse at
every boost code, the summer's transfer, noise, the latches' sensitivity and offsets, the DAC levels, the clocks
and the code-to-q delay), runs the peak-distortion model on them, trains `rx_core` on the bit-by-bit model in
Icarus, and then runs the whole transistor lane on the codes that `rx_core` found: about 244 bits of PRBS7 from the
bench driver through the channel, compared at the 48-bit output wherever a slot holds a bit that was sent. The
lane's words are then replayed through `rx_gearbox` and `rx_prbs` in Icarus, and the model's eye is compared with
the transistors' on the same bits and phase.

Every figure below names the run that made it and says whether it comes from the model, the schematic or an
extracted layout. Both peaking stages are drawn (`layout/ctle_stage.py`, below), and every bench that uses them
simulates their extraction, so "extracted" in the table means the lane with the extracted ctle_stage and every
other block on its schematic. No other block is drawn.

<!-- results table: make datasheet writes the lines up to the end marker -->
| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| PRBS7 bits compared, errors | 242, 0 | 244, 0 | 246, 0 | at least 127, none | lane bench, extracted |
| summer-output eye height at the sampling instant (worse phase) | 196.4 mV | 146.8 mV | 174.5 mV | at least 40 mV at ss | lane bench, extracted |
| summer-output eye width at the latch threshold | 0.852 UI | 0.924 UI | 0.816 UI | at least 0.35 UI at ss | lane bench, extracted |
| energy, both supplies, bench sources excluded | 21.27 pJ/bit | 20.20 pJ/bit | 22.65 pJ/bit | at most 35 pJ/bit at tt | lane bench, extracted |
| error decisions against the even summer less dLev (clear bits) | 0 of 101 | 0 of 102 | 0 of 102 | none | lane bench, extracted |
| replay through rx_gearbox and rx_prbs: bits, errors, difference from the lane's count | 185, 0, 0 | 185, 0, 0 | 185, 0, 0 | at least 80, none | lane bench, extracted |
| model eye against the transistor eye, same bits and phase | 4.7 % | 2.5 % | 9.9 % | at most 20 % | lane bench, model and extracted |
| codes found by rx_core: boost, trims even/odd/error, h1, dLev | 0, 0/−1/0, 15, 42 | 0, 0/−1/+1, 26, 33 | 0, 0/−1/0, 14, 42 | | lane bench, bit-by-bit model |
| timing margin at an estimated 1e-12, boost 0 | 0.376 UI | 0.238 UI | 0.413 UI | at least 0.1 UI | model bench, model on extracted probes |
| worst-case eye height, boost 0, best phase | 180.1 mV | 129.5 mV | 170.3 mV | | model bench, model on extracted probes |
| rms jitter assumed (bench 0.5 ps and clk_buf from .noise) | 0.502 ps | 0.503 ps | 0.502 ps | at least 0.5 ps | model bench, model |
| channel loss at 5 GHz, pad to pad | 16.31 dB | 16.31 dB | 16.31 dB | at least 16 dB | model bench, model |
| boost at 5 GHz over DC, code 7 and code 0 | 14.33, 5.92 dB | 13.46, 2.12 dB | 11.71, 7.19 dB | at least 12 and at most 3 dB at ss | peaking deck, extracted |
| smallest boost step | 0.76 dB | 1.30 dB | 0.27 dB | at least 0.1 dB at ss | peaking deck, extracted |
| open-loop phase margin, worst code and stage | 53.1° | 45.4° | 54.9° | at least 35° | peaking deck, schematic loop copies |
| differential return loss, 0.1 to 5 GHz, codes 0 and 7 | 14.30 dB | 13.52 dB | 14.50 dB | at least 10 dB | rl deck, extracted |
| offset at the latch input before trim, worst of 20 samples | 140.6 mV | 153.7 mV | | at most 30 mV | offset bench, extracted |
| samples of 20 that rx_cal calibrates, and their worst offset after trim | 13, 1.28 mV | 13, 1.62 mV | | 20, at most 6 mV | offset bench, extracted |
| trim reach in the weaker direction, largest step | 55.4 mV, 1.81 mV | 58.3 mV, 1.90 mV | 52.0 mV, 1.70 mV | at least 30 mV, at most 2 mV | offset bench, extracted |
| one stage's boost at code 7 (drawn stage alone) | 7.22 dB | 6.04 dB | 6.18 dB | at least 6 dB at ss | stage deck, extracted |
| logic bench: cases, failures, unknown outputs after reset | 18, 0, 0 | | | at least 5, none, none | logic bench, bit-by-bit model |
| logic through the stock flow: setup and hold slack at the kit's slow and fast Liberty, 5 % derate; routing violations | slow 0.25, 0.32 ns; fast 0.97, 0.10 ns; derate 5 %; 0 violations | | | at least 0 ns, at least 5 %, none | flow bench, routed rx_core (8,189 cells) |

<!-- end of the results table -->

The lane runs come from `signoff sim signoff/lane.toml lane --corner C` (`make lane CORNER=C`), the model rows from
`signoff sim signoff/lane.toml model --corner C`, the peaking and return-loss rows from `make peaking` and `make rl`,
the offset rows from `signoff sim signoff/lane.toml offset --corner C`, the stage row from `make stage`, the
logic row from `make logic` and the flow row from `make flow` (OpenROAD-flow-scripts on rx_core, two cores, about
22 minutes). The flow times `q` against `ck312` with the deserialiser's clock-to-q measured on its schematic,
608.4 ps at ss and 522.1 ps at ff (`python3 -m flow.deser_lag --corner ss`, then `ff`). The figures come from the CI runs of this change (`signoff run` on both
configurations). The lane takes 26 to 39 CPU minutes a corner with the extracted stages, of which 7 to 13 go to the
block probes and 19 to 25 to the transistor lane.

### The drawn peaking stage

`layout/ctle_stage.py` draws ctle_stage with the kit's PCells: 138.0 × 189.2 µm (26,117 µm²), 1,170 fF of
extracted wiring in all (shields and rppd bodies included). The halves are mirror images about the stage's axis,
the followers and G1 are two units a side in common centroid (ABBA), and each differential pair runs on adjacent
tracks of equal length between gnd shields. Each loop node carries 12.4 to 16.3 fF of wiring, the halves of
each pair within 0.3 fF. `doc/layout_ctle_stage.png` shows it. Its own configuration, `signoff/ctle_stage.toml`,
checks DRC, LVS and one row on the stage alone, and plants a forgotten well tie as its layout fault.

Four planted faults in `tests/faults/` come with the parts that they test, and each must fail its row under
`signoff run`. `boost_reference` doubles the boost DAC's reference in `bias`, so that code 0 peaks like code 7,
and the model's timing margin falls from 0.376, 0.238 and 0.413 UI to 0.093, −0.086 and 0.155 UI at tt, ss and ff
(model bench on a patched copy, model on extracted probes). `trim_lsb` gives the trim DAC's bit 0 the weight of
bit 1, and the largest trim step at the nominal sample rises from 1.81, 1.90 and 1.70 mV to 3.58, 3.77 and
3.36 mV (offset bench, extracted). `lms_sign` flips the h1 vote in `rx_lms`, and `ctle_layout` removes a well tie
from the drawn stage.

The load capacitors are sized with the drawn wiring (4.0 µm in place of the 4.5 µm that the schematic needed
alone), so the schematic without its wiring no longer gives the stage's boost. The table compares the
schematic before the stage was drawn (4.5 µm loads, the CI run of 17e2a74), the schematic as it stands, and the
extraction.

| figure at ss | schematic before drawing | schematic now | extracted |
|---|---|---|---|
| boost at code 7, code 0 | 12.94, 2.20 dB | 12.99, 6.06 dB | 13.46, 2.12 dB |
| smallest boost step | 1.13 dB | 0.50 dB | 1.30 dB |
| return loss | 14.45 dB | 14.45 dB | 13.52 dB |
| PRBS7 bits, errors | 244, 0 | | 244, 0 |
| eye height, width | 162.5 mV, 0.919 UI | | 146.8 mV, 0.924 UI |
| timing margin at 1e-12 (model) | 0.314 UI | | 0.238 UI |
| one stage's boost at code 7 | | 6.62 dB | 6.04 dB |

The eye height at ss falls by 10 % and the model's margin by 24 % on the extracted stage. The extracted front
end's pulse at code 0 carries a first post-cursor of 110.8 mV against a 132.8 mV main cursor at its output, which
the trained DFE tap cancels at code 26 of 31 (20 on the schematic), and the noise in the budget rises from 4.24 to
4.49 mV rms. `doc/design_notes.rst` gives the cause as far as it was traced.

The model picks boost code 0 at every corner, because the low-frequency shelf in G1 already cancels most of the
channel's mid-band loss and the higher codes over-equalise the 16 dB channel. Code 0 is `rx_regs`' reset value,
so the logic applies it at ff as well, where the model gives 170.3 mV of worst-case eye and 0.413 UI of margin.
The 1e-12 estimates assume the measured front-end noise (4.49 mV rms at the summer output at ss, worst code), the specification's
6 mV for the trimmed offset, the latch sensitivity measured in the DFE loop, and the jitter above.

The offset rows are not met. The kit draws npn13G2 mismatch once per instance whatever its emitter count, and the
peaking stages' translinear feedback cells carry their mismatch to the latch with a gain near 23, so the raw
offset is far above the trim DAC's reach and several samples end in rx_cal's calibration failure. This stands in
`signoff/pending` with its analysis and the attempts made.

The lane bench runs the npn13G2 with its self-heating off, because ngspice's operating point fails on the whole
lane with it on. On short benches self-heating moves the summer-output pulse by 2 to 4 mV, and with it on the latch
deck on the lane's bias does not resolve ±5 mV at ss (`benches/latch.sp`, schematic), which is listed.
`doc/eye_tt.png` shows the summer-output eyes of the tt lane run, `doc/training_tt.png` the bring-up of `rx_core` on
the tt blocks of the CI run of bb26c82 (model), and `doc/margin_ss.png` the model's margin against phase at ss.

The rows that are not met yet, and every part of the specification that is not built yet, stand in
`signoff/pending`, which CI prints at the end of each run.

## Use

You need the machine's ngspice 45, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which is the project's
sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The Python packages are in
`requirements.txt` (numpy, scipy, scikit-rf, matplotlib with pillow, pytest, cocotb, klayout, and psutil, which the
kit's layout cells import). Every make target that runs Python installs them with pip on its first run and again
whenever `requirements.txt` changes, so the two commands below also set up a fresh machine.

```
make lane CORNER=tt      # model, training and the whole transistor lane at one corner
make test                # the layout and unit tests, then signoff run on every configuration
```

| target | what it runs |
|---|---|
| `make lane`, `make peaking`, `make rl` | one signoff bench at `CORNER` |
| `make layout`, `make layout-plot` | draws ctle_stage into `build/gds/ctle_stage.gds`, and redraws `doc/layout_ctle_stage.png` |
| `make stage CORNER=ss` | the one-stage deck of the drawn stage's own configuration |
| `make logic` | the logic bench: cocotb on Icarus around the bit-by-bit model, and the reset test |
| `make train CORNER=tt` | the model bench at `CORNER`, then rx_core's bring-up on its blocks; at tt it redraws `doc/training_tt.png` |
| `make offset CORNER=tt` | the offset bench's 20 mismatch samples |
| `make lint`, `make synth`, `make reset-test` | Verilator lint, Yosys synthesis of rx_core (no latch), the Icarus reset test |
| `make limits CORNER=ff` | every block's worst V_CE, forward V_BC and sg13_lv voltages on short stress decks |
| `make decks CORNER=ss` | the block decks (front end on its channel, summers with their DACs, clock buffer, latch, DFE loop, demultiplexer, deserialiser) with the worst V_CE, forward V_BC and sg13_lv voltages of every device, read from the raw files that each deck writes; `DECKS="latch deser"` picks decks |
| `make flow` | the kit's stock OpenROAD flow on rx_core at its slow and fast Liberty, and the six flow figures |
| `make datasheet` | writes `doc/datasheet.rst` and `doc/datasheet_*.png` from a signoff run's output (`DATASHEET_RUN`, by default `build/signoff/lane`), metering the tt lane deck by cell first (one ngspice run, about 20 CPU minutes) when `build/datasheet/power` holds no metered run of it |
| `make budget`, `make sweep-temp` | loop gain, ideal margin and the model's voltage and timing budgets of a signoff run into `doc/budget.rst` (`BUDGET_RUN=folder`); the peaking deck and the model bench at 0, 27, 55, 80 and 105 °C into `doc/sweep_temp.rst` (about 130 minutes; `make sweep-temp-report` rebuilds the page) |
| `make crossed` | the blocks' shortest benches, on the extracted ctle_stage, at the crossings that no locked corner covers, outside CI |
| `make margin-plot`, `make plots`, `make channel` | `doc/margin_ss.png`, `doc/eye_tt.png`, `doc/channel_loss.png` |

The logic's ports, registers, states and failure codes are in `rtl/README.md`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf blocks, one hand-written ngspice subcircuit a file |
| `blocks/` | assemblies of the leaf blocks (front end, slicer, divider, demultiplexer, whole lane) |
| `benches/` | ngspice decks, the command benches (lane, model, offset, logic, flow), their block probes, the stress decks and the deck, budget and temperature runners |
| `model/` | the channel model, the peak-distortion and bit-by-bit models, and the measurements (Python) |
| `rtl/` | rx_core in SystemVerilog |
| `layout/` | the klayout.db script that draws ctle_stage |
| `flow/` | the OpenROAD-flow-scripts configuration, SDC and script for rx_core, and the deserialiser delay that its SDC uses |
| `signoff/` | the configurations (the lane, and the drawn stage alone), the locked limits and the pending list |
| `tests/` | pytest and cocotb tests, own test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, budgets, temperature sweep, design review, design notes and plots |
