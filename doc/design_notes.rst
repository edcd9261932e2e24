Design notes
============

Each failure met while the lane was designed is kept here with its cause and its fix, so that you do not meet it
again. Open items are marked as such and stand in ``signoff/pending`` as well.

Equaliser and bias
------------------

- The ΔV_BE/R core's collector sat at 0.09 V. Its sg13_hv PMOS mirrors (w=2u l=2u) needed ``|V_GS|`` ≈ 1.95 V.
  They are now w=10u l=1u.
- The first stage gave 0.5 dB of boost at code 7, because its nodes carried only about 20 fF against 400 Ω, far
  below the 32 ps per node that the peaking needs. A cross cap_cmim on each peaking node sets R·C.
- G1's tail cannot be an npn13G2 on the 1 V tail line: G1's emitters sit near 0.6 V, so its V_BC would be 0.4 V
  forward. G1's tail is an sg13_lv NMOS mirrored from ``ibc``, and the cal pair shares its node.
- The loop gain first spanned only 1.16 to 2.15 over the codes. Less degeneration in G2, G3 and Gf brought it to
  1.55 to 2.99.
- The bias cell's follower sat at V_CE 1.5 V at tt. A 4 kΩ rppd in its collector took the rest, but under the
  lane's base current (all tails of the lane) that drop saturated the follower, with 0.82 V of forward V_BC. The
  collector resistor is now 1 kΩ, and a 180 µA bleed on the tail line keeps its drop above 0.18 V with no load.
- The feedback cell Gf was a plain pair on its 100 to 275 µA tail, which saturates at a few tens of millivolts
  of stage output. In the lane's first transient the front end clipped to 0.6 V differential with one side at
  vcc. Gf is now a translinear current-gain cell behind followers, so the fed-back current stays linear in the
  output swing while its gain still follows the DAC current. G1 is degenerated to −9 dB and G2 and G3 to 100 Ω.
- At ff the peaking bench reads 6.5 dB of boost at code 7 and a falling step (−0.003 dB) at the top codes,
  because the stage's R·C is short there. No row binds boost at ff, and the model picks code 0 at every corner,
  so this is open and listed.
- At ff the stage-1 input followers' tails reached V_CE 1.60 V through the channel (1.68 V driven straight at the
  pads), because they sit one V_BE below pads that swing ±0.2 V about vcc − 0.2 V. Gf's follower tails reached
  1.55 V. A series rppd in each tail collector, as in clk_buf, drops 0.23 V in the input followers and 0.15 V in
  Gf's. A first 1 kΩ in Gf's tails gave 0.23 V of forward V_BC at ss.
- The device-limit measurement then showed G3 at 0.26 V of forward V_BC at ff, because a long run at code 0 swings
  the stage output ±0.17 V a side, not ±0.1 V, and the G1 node falls about 0.1 V from code 0 to code 7 as ifb
  flows in its load. Common-mode resistors that the differential signal does not see (41 Ω on the G1 loads,
  70 Ω on the G2 loads) lower those nodes by 0.05 and 0.1 V.
- Node levels scale with absolute temperature, because PTAT currents flow in rppd, so they sit about 26 % lower
  at ss. That put the G1 cascode at 0.29 V of forward V_BC at ss. Half of the cascode base's drop now comes from
  a tail on the ibias line, so the base sits 0.24 V below vcc at ff and 0.27 V at ss. A first version of that
  tail under two diodes saturated (0.35 V forward); it now sits under one.
- The model found the 1e-12 eye closed at every boost code at tt, ss and ff (−0.086 UI at ss). Besides the
  noise below, the channel's skin and dielectric loss droops about 2 dB an octave up to 1 GHz and left a tail
  of 30 to 55 mV past h4 at ss, which the peaking loop, shaping only the band edge, and the one DFE tap cannot
  cancel. A series branch of 19 kΩ and 31 fF across a longer G1 degeneration (2.6 kΩ) lowers the gain below
  0.1 GHz by 1.8 dB with the band edge unchanged, and brings the tail past h4 to 10 to 18 mV. The model's margin
  at ss went to +0.287 UI at code 0, and the step adds about 2 dB to the boost at every code.
- The front end's noise at the summer output is 3.9 to 4.5 mV rms (worst code, 1 MHz to 40 GHz, extracted stage), against the
  1 mV that the plan budgeted. Half of it comes from Gf's translinear output pair and diodes, which inject at
  the G1 node where the signal is 9 dB below the stage input. The summer and trim DAC alone give 0.86 mV, so
  1 mV would take about 70 times the front end's noise power. A study on copies that doubled G1, its node load
  and Gf's output pair, and ran Gf's input side at four times the current, gave 2.5 to 3.1 mV for 7 mA more, but
  together with the low-frequency step it puts the ss code-0 boost over 3 dB, so it is not used. The margin row
  is met with the measured noise, and the target stays open and listed.

Peaking stage layout
--------------------

``layout/ctle_stage.py`` (``make layout``) draws ctle_stage with the kit's PCells in nine rows mirrored about
the stage's axis. Each pin leaves its row on a Metal3 stub to the channel beside it. Each net takes one Metal2
track a channel, and each differential pair runs on two adjacent tracks between gnd shields, with equal lengths
on both halves. Nets that reach more than one channel run on Metal4 spines, mirrored at the two edges. The
followers and G1 are two units a side, placed ABBA about the axis. The script places and wires by its own fixed
rules and tables. It never searches for a route, and it stops if two stubs of different nets would clash.
``signoff run signoff/ctle_stage.toml`` checks DRC, LVS and the stage's own row (one stage's boost at code 7 at
ss, ``benches/ctle_stage.sp``). The drawn stage is 138.0 × 189.2 µm (26,117 µm²).

- The first drawing failed DRC on duplicate top cells (each PCell made twice), shapes off the 5 nm grid, implant
  and block slivers between rppd segments (pSD.b, EXTB.b and Sal.b at a segment pitch of w + 0.5 µm), Via2 widths
  where two stubs landed on one track, TGO.e between thick-oxide devices 0.6 µm apart, and LU.a, NBL.b and NW.e1
  at the sg13_hv PMOS. Each PCell is now made once, every coordinate is snapped, the segment pitch is w + 0.18 µm,
  near stubs share one landing, thick-oxide devices sit 1 µm apart, and one NWell and one ThickGateOx box cover
  each PMOS with its 1 µm ntap1.
- The first wiring put 16 to 20 fF on each loop node, 3.5 fF more on outn than on outp, 12 fF more on e1n than on
  e1p, and 4.4 to 5.2 fF between nodes in anti-phase across a gain cell (n1p to n2n, n2p to outn), where the Miller
  effect multiplies them about four times. Shielded pairs of equal length with 0.8 µm gaps beside the loop nodes
  brought every pair within 0.7 fF and every anti-phase coupling under 0.4 fF.
- With the extracted stage in both places, the front end gave 3.98 dB of boost at code 0 at ss against the 3 dB
  limit (2.20 dB on the schematic). G1's emitters and Gf's input emitters ran on spines down to their NMOS tails
  four rows below and carried 34 to 35 fF on half-circuits of 1.3 and 1.15 kΩ, a zero near 3.6 to 4 GHz. The
  tails now sit in the followers row, next to the emitters they sink, and the four nets stay in one channel at
  16.7 and 8.0 fF.
- That exposed the loop nodes' own wiring, 13 to 16 fF each (about 7 fF to gnd and 2.8 fF between the halves),
  which lengthened R·C by about a fifth and left 7.15 dB at code 7 at ss. The load capacitors are now 4.0 µm on a
  side in place of 4.5 µm, sized with the drawn wiring. A sweep on the extracted netlist gave 11.84, 12.78 and
  13.44 dB at code 7 and 0.53, 1.42 and 2.11 dB at code 0 for 4.2/4.05, 4.1/4.0 and 4.0/4.0 µm (loop/output
  loads), and 3.9 µm gave 3.12 dB at code 0. The schematic alone now runs with R·C about a fifth short, so its
  boost is not the stage's: judge boost on the extracted stage.
- On the extracted stage the lane's eye at ss is 10 % lower (146.8 against 162.5 mV) and the model's margin 24 %
  lower (0.238 against 0.314 UI) than on the schematic before drawing. The trained h1 rises from tap code 20 to
  26, because the front end's pulse at code 0 now carries a first post-cursor of 110.8 mV against its 132.8 mV
  main cursor, and the budget's noise rises from 4.24 to 4.49 mV rms. The wiring outside the loop (27.8 fF on
  each follower output, 19.8 fF on each input, 15 fF on each G1 cascode node) narrows the band ahead of the
  peaking loop, which is the likely cause. No run has separated it from the loop's own change.
- Magic writes each rppd body as a node of its own that only capacitors reach (106 nodes, 137 fF), and signoff
  ties each with 1e15 Ω. The operating point then took about 20 times longer (10 minutes for the peaking deck at
  ss). A 1e12 Ω shunt on every node (``rshunt`` in both configurations) gives the same figures within 0.01 dB in
  27 s.
- The extraction merges the two parallel units of each G1 side into one device, so each side gets one mismatch
  draw in simulation although it is drawn as two. The followers keep their two units.

Slicer and clocks
-----------------

- The master latch was biased by its own slave: the slave's output step reached the master's outputs through the
  track pair's C_BC. An npn13G2 dummy (base tied to emitter) from each data input to the opposite output cancels
  it. Those dummies had two emitters and over-compensated, so each master carried a threshold of 2.2 to 3.2 mV
  against its own previous decision, the largest part of the latch's dynamic offset. One emitter brings that
  memory to 0.16 mV. The model uses the latch's measured sensitivity in the DFE loop (the smallest input whose
  h1 tap is still 98 % settled at the opposite latch's sampling instant), 5.9, 1.8 and 0.85 mV at tt, ss and ff.
- The latch bench's own bias put two V_BE on its reference's collector, past V_CE 1.6 V at tt and ff, and ran the
  tails 8 to 10 % above the lane's 250 µA, which pushed forward V_BC to 0.31 V at ss. With the lane's ``bias``
  cell the bench reads 18.6 and 13.9 ps at tt and ff for 5 mV to 150 mV, where the stand-in gave 13.5 and 13.3 ps.
- At ss, with the lane's bias and self-heating on, the latch does not resolve ±5 mV: master b tracks −5 to
  −8.3 mV at the sampling edge and then regenerates to the decision it held at the operating point, 5 of 10 edges
  wrong. The regeneration pair keeps a thermal memory of the held decision (npn13G2 at Nx=1, about 4.9 ns), and a
  static slave gives the same errors, so the kickback is not the cause. ±10 mV resolves in 23.4 ps, and with
  selft=0 5 mV resolves in 29.9 ps. The bench starts from a decision held since the operating point, which is
  longer than any run of PRBS7. Open and listed.
- The h1 tap overshoots its settled value by 1.3 to 2 % at the odd latch's sampling instant at tt, which makes
  the tt sensitivity move with small changes. A tap held for 300 ps is still a few per cent short after 3 ns,
  because ``itap`` settles slowly, and ``tap_dac`` takes 2.1 to 3.2 ns to settle after a carry. Listed.
- ``dlev_dac`` spans about 140 mV at the even summer output (2.2 mV a code), not the 200 mV of the plan. Listed.
- At 275 to 300 mV of single-ended swing, the next latch's pair reached 0.31 to 0.33 V of forward V_BC at clock
  crossings. The latch loads now give 240 mV (level D).
- clk_buf's tail collector followed the input's common mode, near 1.54 V of V_CE at tt. A series rppd in the tail
  collector takes part of it. The tail still reads 1.53 V in the divider bench, which is open for ff.
- tap_dac's npn13G2 cascode with its base on vddl would be 0.36 V forward at the collector, because ``itap`` sits
  two V_BE below vcc. It is an sg13_lv NMOS cascode, which is allowed because ``itap`` never rises above vddl.
- ``itap`` floated with every tap bit off, and the operating point did not converge. A trickle of about 1.4 µA
  keeps the tail defined, which adds about 0.3 mV of h1.
- The fixed offset sources in trim_dac and dlev_dac sat at another V_DS than the switched ones, which left a
  15 mV dLev error at code 0. Each now sits behind an always-on switch.
- ``xbias.xqcd`` stopped ngspice with a time step too small at clock edges at ss, because the bias reference
  node carried no capacitance at all. The bench's reference now enters through a pad (``rx_pad``), as it would
  on the chip, and the ss insertion deck runs at the 5 ps step.

Summer
------

- The data pair reached 0.55 V of forward V_BC with level-E inputs and full h1 and dLev, and the tap pair's V_CE
  reached 1.70 V. A bypassed rppd divider shifts the data inputs down 0.15 V, and the tap pair is cascoded from a
  base at vcc − 0.3 V.
- The error summer's common mode sat 0.1 V low under dlev_dac's constant current. The error slicer takes
  ``legs=8``, a lower load that absorbs that current, so its common mode matches the data summers' at any dLev.
- Switching tap sources off kicked the mirror gate, and the tap current took tens of nanoseconds to recover.
  Unused tap current now goes to vddl instead.

Deserialiser
------------

- cml2cmos first took 290 to 320 ps at tt. The input divider attenuated the swing to 0.48 and the mirror slewed
  through a high inverter threshold. A ratio of 0.58 at 0.9 V with bypass capacitors across the upper legs brought
  it to 195 ps at tt and 252 ps at ss.
- Larger comparator devices made cml2cmos slower, because capacitance, not gm, set its speed.
- The kit's ``sg13g2_dfrbpq_1`` costs about 0.14 CPU s a time step for the 98 flip-flops of the deserialiser,
  which alone would take over 1,000 CPU s of a lane run. The deserialiser and divider are hand-written
  transmission-gate latches and C2MOS flip-flops (426 and 28 transistors), which cost 0.012 CPU s a step.
- Those latches float in DC, and ngspice's operating point of the whole lane then fails. The lane bench holds
  their inner nodes at 0 V through the operating point (``.ic``), and the clocks set them in the first words.
  A static version with a keeper on every node converged but lost every word at ss, because a minimum
  transmission gate could not overwrite its keeper. It is not used.

Offset
------

- The kit draws the npn13G2's mismatch once per instance (10 % σ of emitter area), whatever its ``Nx`` or ``m``,
  so a pair has about 3.7 mV σ of ΔV_BE at 27 °C and only separate instances average. The comment that four
  emitters held the input followers under 2 mV σ was wrong, and is gone.
- The raw offset at the latch input came out near 53 mV rms at tt, against 4 to 10 mV in the plan. Every offset
  inside a peaking stage reaches its output with a gain near one, while the stage's DC gain is 0.15 to 0.37, and
  the translinear Gf cell turns its ΔV_BE into an input offset about 23 times larger. Gf contributes 30 to 34 mV
  σ a stage, G2 12 to 14 mV, and the rest of the path 21 mV. Degenerating Gf's diodes and output pair alike makes
  its current gain stop following ifb, so the ss boost at code 0 rose to 5.3 dB (150 Ω) and 6.8 dB (300 Ω).
  Splitting Gf into four instances and G2 into two took the ss phase margin to 26.8°. Degenerating the diodes
  alone by 100 Ω with ifb halved keeps the gain proportional to ifb and lowers Gf's offset 1.6 times, which
  projects about 40 mV rms, still far from the 12 mV σ that the worst of 20 samples needs. This is open.
- Operating points put the latch's threshold 5.1 mV rms (tt) and 7.9 mV rms (ss) from its clocked threshold, so
  the offset bench takes the latch's threshold from a clocked ramp before ``rx_cal`` searches.
- The selft=0 copy of the model header swapped the HBT section's include for the plain model file, which under a
  mismatch header dropped every npn13G2's mismatch. The copy now keeps whichever file the section includes.
- Under mismatch the largest trim step, at the major carry, exceeds 2 mV in 10 of 20 samples at tt (worst
  2.56 mV) and 14 of 20 at ss, although it is 1.8 to 1.9 mV at the nominal sample. Listed.
- Two mismatch samples stopped on a time step too small at ``xbias.xqbh`` in the offset bench's clocked run at
  a 5 ps step. The clocked runs take 4 ps.

Logic
-----

- The gearbox's shifter first sat right behind the flip-flops that capture ``q`` on the falling edge of
  ``ck312``, which left half a word clock for it. The word pair is now registered first, so only wiring follows
  those flip-flops. This costs one word of latency.
- A self-synchronising checker counted each wrong bit three times. Once locked, it now runs on its own sequence.
- The checker needed a word of history and two clean words before it counted, so the six words that a 260-bit
  transistor lane yields locked nothing. It now locks on the first 64-bit word whose bits all follow from the
  bits before them in the same word, and counts that word's predicted bits. The lane sends 244 bits at tt, so
  its replay compares 121 bits.
- Sign-sign LMS ended wherever the last step of its walk fell, up to 1.5 codes from the fixed point. It now ends
  on the rounded mean of the codes over the last quarter of its updates.
- The previous path's trim showed on the next path's pins for one clock at the start of each calibration state.
  A select from ``rx_seq`` gates it.

Logic flow
----------

- The floorplan's repair first stalled at −4.6 ns on the recovery of ``rst_n`` at ``rx_gearbox``'s 96 falling-edge
  flip-flops: ``rst_n`` is released just after a rising edge of ``clk``, and the next falling edge of ``ck312``
  comes 1.6 ns later across a reset net of about 1,100 sinks. Those words are discarded until ``data_valid``
  rises, so the SDC gives the release two ``ck312`` cycles. The recovery slack is now 2.58 ns at the slow corner.
- Setup at the kit's slow Liberty first missed by 4.48 ns after routing, because ``rx_prbs``'s error count (a
  popcount of 64 bits and a 33-bit saturating add), ``rx_lms``'s updates and ``rx_cal``'s search were 42 to 49
  cells deep, about 10.5 ns in one 6.4 ns cycle. Neither a tighter synthesis target (the kit's ABC script ignores
  it) nor 30 % utilisation with more repair moved it by more than 0.1 ns. rx_cal and
  rx_lms now register each word's counts and decide one cycle later on the same words, because they drop the word
  that arrives with ``start``. rx_prbs registers the next word's prediction, the mismatches of each quarter and the
  counts of the judged word, and rx_seq registers the trim select. Setup at the slow corner now passes by 0.25 ns
  after routing, and the worst path is the register write from ``reg_addr``.
- With that extra cycle, each decision first fell on the next word, and retraining on the CI run's blocks moved
  ``trim_odd`` from −1 to +1 at every corner. Dropping the word that arrives with ``start``, and ending rx_cal's
  search inside its check of the highest code, brings back exactly the codes that the lane ran with.
- After the clock tree the trim outputs missed their 2 ns output budget by 0.59 ns, because the trim select was
  decoded from the state and a 16-bit timer compare behind about 1 ns of clock insertion delay. rx_seq now
  registers ``trim_select`` and ``entry`` from the next state.
- The combinational register read missed by 0.31 ns at the slow corner with 2 ns outside on each side. The read is now
  registered, so ``reg_rdata`` follows ``reg_addr`` by one ``clk`` edge.
- Detailed routing took about 30 of the flow's 36 minutes on two cores, most of it on Metal2 shorts and spacing in
  the first three passes (3,233 markers after the first, none after the fifth).
- The kit's slow Liberty (1.08 V, 125 °C) is harsher than the lane's ss corner (1.14 V, 105 °C), and the kit has no
  Liberty at the lane's own corners, so the flow's slow figures are pessimistic for the lane.

Model
-----

- The pulse was taken at the summer output, which is compressed (−283 mV against a ±200 mV linear range on the
  long run), so its cursors could not be summed. The pulses are now taken at the front end's output from an ac
  of pads, channel and front end at every code, and the summer is applied as its measured curve on the summed
  worst levels. The ac pulse agrees with a transient within 1.4 to 2.1 mV at codes 4 and 7 and within 5 to
  8 mV at code 0, where the front end runs past its linear range.
- At code 0 the front end's largest PRBS7 excursion reached the summer's 1 dB input range at tt (279 against
  278 mV) and passed it at ff (271 against 241 mV). The low-frequency step in G1 lowers it.

Temperature sweep
-----------------

- The DFE-loop probe needs the h1 tap settled within 2 %, and the tap overshoots more as the temperature falls: at
  ss the overshoot at full swing is 0.26 % at 105 °C, 1.9 to 2.8 % at 27 °C and 2.4 % at 0 °C. The sensitivity at
  ss is then 1.76 mV at 105 °C, 6.61 mV at 80 °C and 25.6 mV at 55 °C, where the model's margin is −0.019 UI, and
  undefined at 27 and 0 °C. At tt it is 29.2 mV at 0 °C. The fix belongs in the summer's tap path. Open.
- At ff and 105 °C the bias helper ``xqbh`` reaches V_CE 1.618 V, because the ibias line falls with V_BE when hot
  and the 180 µA floor leaves the 1 kΩ drop too small at vcc 2.625 V. The bleed of about 250 µA found at the
  crossed corners is the likely fix. Open.
- The peaking deck's operating point fails at ss, 55 °C, code 6 (a singular matrix, then NaN, with self-heating on),
  and converges at 54 and 56 °C and with selft=0. Seeding each code from the previous code's solution is the
  likely fix. Open.
- The model bench's insertion and pipeline probes fail their first attempt at ff, 55 and 80 °C (time step too small
  at ``xbias.xqcd`` and ``xqref``) and pass on the retry, but the bench's output repeats ngspice's error text, so
  signoff voids the run. The probes should report a retried attempt without that text. Open.

Crossed corners
---------------

The locked corners pair slow with hot and low supply, and fast with cold and high supply. Before the corners
count as closed, each block's shortest bench runs once at the crossings that the supply and temperature ranges
also allow. You run them with ``make crossed`` (about 25 CPU minutes a crossing, two at a time). CI never runs
them. Every figure is the schematic's, except the eye and the margin, which come from the model.

================  ====  ====  ====  ====  ======  =====  ======  ===============================================
Crossing          MOS   res   cap   hbt   °C      vcc    vddl    What failed
================  ====  ====  ====  ====  ======  =====  ======  ===============================================
slow_cold         ss    wcs   wcs   wcs   0       2.375  1.14    cml_latch tail 0.52 V forward V_BC, clk_buf
                                                                 0.30 V, h1 tap 2.4 % unsettled, so no model
fast_hot_low      ff    bcs   bcs   bcs   105     2.375  1.14    phase margin 29.4° at code 7 (mended)
fast_hot_high     ff    bcs   bcs   bcs   105     2.625  1.26    bias helper V_CE 1.61 V voids every run,
                                                                 trim_dac and dlev_dac switches at 1.71 V
ff_passives_wcs   ff    wcs   wcs   bcs   27      2.5    1.2     latch data pair 0.315 V forward V_BC, trim
                                                                 step 2.06 mV, sensitivity 33.7 mV
ss_passives_bcs   ss    bcs   bcs   wcs   27      2.5    1.2     error-path trim reach 29.95 mV
================  ====  ====  ====  ====  ======  =====  ======  ===============================================

- The loop gain at code 7 rises with temperature at ff (2.96 at 0 °C, 3.80 at 105 °C), so fast_hot_low missed
  the 35° margin. ``boost_dac``'s code mirrors are now m = 2, 4 and 8 instead of 3, 6 and 12 (350 µA of code
  span instead of 525 µA), which gives 37.8° there. At ss the boost is 12.93 dB at code 7 and 2.20 dB at code 0
  with 45.5° of margin, and code 0, which the logic applies, is unchanged.
- At ff, 105 °C and 2.625 V the bias cell's helper reaches V_CE 1.61 V with only the bleed current flowing. A
  bleed of about 250 µA clears it in the peaking and return-loss decks, but it is not yet checked for the
  helper's saturation under the whole lane at ss. Open.
- The CML stack of clock follower, clock pair and tail needs about three V_BE. At 0 °C and 2.375 V this
  forward-biases the latch tails by 0.52 V. Open.
- CML swings are a fixed current in rppd loads, so they run about 10 % high with wcs resistors and at cold. The
  slave latch swings 0.34 V at ff_passives_wcs against 0.29 V at tt. Open.
- The h1 tap's step at the receiving summer overshoots about 30 % and decays within 100 ps. At slow_cold and
  ff_passives_wcs 2.4 to 4 % is left at the sampling instant. Open.
- The trim DACs' cascode base sits two V_BE below vcc, so their switched drains reach 1.71 V when hot at high
  supply. Open.
- The boost rows bind only at ss. Like tt and ff, fast_hot_low and ss_passives_bcs miss them, and so does
  ff_passives_wcs at the bottom code.

Channel
-------

- A distributed RLGC ladder of 197 segments with skin and dielectric branches took 168 CPU s for 30 ns of
  transient. The loss now sits in 12 constant-resistance bridged-T sections fitted to the RLGC model's S21, with a
  lossless line for the delay, which takes 5.4 CPU s.
- With three or four sections, each section's phase made the bridge impedance unrealisable and the fit missed by
  1 to 4 dB above 5 GHz. Twelve sections hold 0.12 dB to 15 GHz.
- A constant loss tangent is not causal, so the ladder could not follow the reference's phase. The reference uses a
  wideband Debye dielectric, and the two agree within 1°.
- Each constant-resistance bridged T holds its shunt branch (``rss`` and the R-C branches) to ground, as a
  resistive attenuator does, so the channel also carries the trace's loss at DC to ground. Metered by cell on the
  tt lane deck (``make datasheet``, extracted ctle_stage), about 5.3 mA of the termination's 10.4 mA leaves
  through the two conductors' shunts. The lane's energy figure carries about 1.3 pJ/bit of it, and the pads sit
  about 0.26 V below vcc where 0.2 V is meant. Both conductors' shunt branches now return to one node in each
  section (Channel DC path, below).

Benches
-------

- ngspice's operating point does not converge on the front end with the slicers while the npn13G2's
  self-heating is on: its temperature limiter receives NaN. Starting vcc at 1.0 to 1.5 V and ramping it up, or
  powering up from zero with ``uic``, got past the operating point, but the transient then stopped with a time
  step too small at the first clock edge, at the arrival of the ramp through the channel, or at the first data
  edge, on a device that moved with every change of option (``reltol``, ``method=gear``, ``itl4``, ``rshunt``,
  KLU, the maximum step). Ramps also put reference npns past V_CE 1.6 V while the bias lines came up. With
  self-heating off, the operating point converges at the corner's vcc and the whole lane runs. The lane bench
  therefore writes a copy of the corner's HBT model section whose only change is ``selft=0``, and uses it in its
  own decks. The block decks that signoff runs keep the kit's model. This is listed in ``signoff/pending``.
- The bench clock's ``pulse`` source starts at its high level, so the first clock placed its rising edge where the
  falling edge was meant, and the insertion-delay vernier read the new value at every offset. The delay now
  counts from the falling edge, and a unit test checks it.
- ``.tran TSTEP TSTOP`` also caps the time step at TSTEP, which made a 1 ps grid cost a 1 ps step. The decks give
  the maximum step (10 ps) apart from the output grid and ``linearize`` to 1 ps.
- The kit's ``sg13g2_dfrbpq_1`` costs about 0.14 CPU s a time step for the 98 flip-flops of the deserialiser, which
  alone would take over 1,000 CPU s of a 40 ns lane.
- The lane was tried once more with the npn13G2's self-heating on, at tt. The selft=0 solution after one time
  step, written by ``wrnodev`` and loaded as ``.nodeset``, did not help the operating point: the temperature
  limiter received NaN, and gmin stepping, source stepping and the transient operating point all failed. The same
  solution as ``.ic`` under ``uic`` ran 5 ns in 177 CPU s, but a range warning at 20 fs (``|V_BE|`` 1.61 V on
  ``xfe.xs2.xgf.xqdp``) voids it, because the VBIC devices' own internal nodes start at zero under ``uic``. The
  lane keeps selft=0. Measured on short benches, self-heating changes the summer-output pulse at code 0 from
  107.9 to 104.0 mV (main cursor) and 44.9 to 40.7 mV (h1) at tt, and from 124.7 to 122.2 mV and 51.2 to
  52.0 mV at ss, and the latch's regeneration from 26.9 to 27.5 ps at ss. Listed.
- The eye width counted the span where the lowest one stays above the highest zero at any threshold, so it read
  0.74 UI at tt where the width at the latch threshold was 0.52 UI. It is now taken at the latch threshold.
- The lane compared words from a fixed 8 ns, so a longer channel would have let slots sampled before the first
  bit arrived into the count. Each compared slot's bit is now placed from the sampling phase (which holds the
  channel's delay) and the latency measured in the record, and only bits that were sent count.
- The first bits after the driver's held level (about 40 bits of one level while the channel fills, a run that
  PRBS7 never sends) set both worst eyes and differed from the model by up to 25 mV. The eye is taken from
  bit 30 on, the model's post-cursor count, while every compared bit still counts for errors.
- The operating point of the stress decks with self-heating on failed at tt and ss. Each case starts from its own
  operating point found with self-heating off, through a one-step transient because ``op`` ignores ``.ic``.
- The offset bench stops, instead of printing a figure, when the trim DAC's step between codes −1 and 0 is large:
  code 0 is held 3 ns after code −1, and a 16 mV step leaves about 20 µV of settling against the 5 µV check of the
  return to code 0. Met with a trim fault that gave bit 4 twice its weight, which therefore could not serve as a
  planted fault. Holding code 0 for the long hold in the first staircase would cost 5 ns a run. Open.
- The DFE-loop probe of the model bench fails, instead of reporting a margin, when tap_dac's step at the probe's
  h1 code falls below about half, because the tap's overshoot then exceeds 2 % of the smaller step. A fault that
  halves the tap range shows as a probe that was not measured, not as a missed row.
- The DFE-loop deck ramped vcc from 1.0 V over 1 ns. The ramp put ``xbias.xqch`` past V_CE 1.6 V at tt and stopped
  the transient at ff, and at ss it measured before thermal equilibrium (52.8 ps against 47.9 ps). The deck now
  starts at the corner's vcc, whose operating point converges at all three corners.
- The deserialiser deck's operating point failed at tt and ss (NaN in the temperature limiter, then gmin and source
  stepping). An ``.ic`` of 0 V on the eight master and slave nodes of the two counters lets it converge; holding
  the divider's nodes alone did not.
- The demultiplexer deck's word loop measured past the last ck4 edge, which left an out-of-interval measure error in
  every log. It now counts the edges first.
- The block decks unrolled a limit check for every device, about 1,000 to 2,000 lines a deck. Each deck now saves
  the nodes that the check needs as ``limits*.raw``, and ``make decks`` reads them against every device of the
  deck's netlist with ``model/limits.py``. The old checks had missed the demultiplexer's clk_buf tails, which sit
  at other nodes than the deck named.
- The block decks' own checks covered only |V_DS| of the sg13_lv devices, and the front end's pointed at nodes
  that the cells no longer have, which ngspice skipped as invalid.
- The front-end transient deck tied its load summers' trim ports to ground. Those ports are short rsil routes to
  the summer outputs, so the outputs were shorted and the data pairs saturated, the bias helper ``xb.xqbh`` reached
  0.64 V of forward V_BC at ss, and the eye read −38 to +7 mV. The summers are now wired as in ``rx_lane``, with
  their DACs at code zero and the 12 fF route.
- The same deck ramped vcc from 1.0 V in 1 ns. The channel model's dielectric branches settle its common mode over
  several ns, so the pads fell up to 0.7 V below vcc, stage 1's input followers passed V_CE 1.6 V near vcc = 1.9 V,
  and the swing was still falling through the measurement window. vcc now starts at 2.0 V, where the operating
  point with self-heating still converges at ss, and rises over 4 ns.
- The front-end deck never printed its eye figures, because vectors made in a transient's plot are lost when the
  loop returns to the first plot. They are now made in the constants plot first.
- The summer deck's 1 ns supply ramp took the bias cell's ``xqch`` to V_CE 1.655 V at ff. vcc now ramps over 4 ns,
  and the limits are read from 8 ns.
- The clock deck's own tail stand-in reached V_CE 1.632 V at tt and 1.678 V at ff, so those runs were void. The
  deck now biases from the ``bias`` cell, as the lane does.
- A trim code step that flips every bit kicks trim_dac's cascode base ``vb1``, which sits on about 4 µA, up by
  0.13 V. The off side's drain reaches 1.728 V for about 80 ps at ff, and both summer outputs dip 0.1 V for 20 ps.
  It happens only while ``rx_cal`` steps a trim. Decoupling ``vb1`` or giving it more current is the likely fix.
  Open and listed.

Channel DC path
---------------

- Each loss section of the channel now holds one node of its own, ``ret``, to which the shunt branches (``rss``
  and the R-C branches) of both conductors return. A differential signal holds ``ret`` at zero by symmetry, so
  Sdd21 is still each bridged T's S21. The common mode sees no shunt in the loss sections, so the pair carries DC
  only through its series resistance. A blocking capacitor in each ``rss`` was the other choice, but it breaks the
  constant-resistance match below its corner and leaves a common-mode time constant of microseconds.
- With the driver at vcc − 0.4 V through 50 Ω a side and 50 Ω to vcc at the far end, the channel's operating
  point sends 1e-17 A to ground (the test's limit is 1 µA), and the pads sit 193.8 mV below vcc, which is what the
  3.18 Ω of common-mode series resistance a conductor gives. The old netlist sent 5.30 mA to ground in the same
  deck and held the pads 260.1 mV below vcc (``tests/test_channel.py``).
- ngspice ties every node named ``gnd`` to ground, also inside a subcircuit. The channel's reference port was named
  ``gnd``, so it was ground whatever its instance line connected, and a meter in series with it read nothing. The
  port is now named ``planes``.
- The ladder fit weighed each frequency by 1/|za| and missed the RLGC reference by 0.12 dB near 5 GHz. A section's
  S21 is Z_REF/(Z_REF + za), so the fit now weighs by 1/|Z_REF + za|. The same seven R-L blocks then hold 0.07 dB
  to 15 GHz, and the written netlist in ngspice holds 0.04 dB and 1.1° to 10 GHz.
- The termination's current no longer leaves through the channel, so the lane's energy figure, the datasheet's
  split by cell and every operating point behind the channel move. The lane must be rerun at every corner.


Lane bench run time
-------------------

- The lane sent 324 bits where its rows ask for 127 compared and 80 replayed. It now sends what gives 10 % more of
  each in the worst word frame: a first word with 21 slots before bit 0 needs six words read, so the record must
  hold lane bit 170 and its read, 3.2 ns after its sampling instant at most. That is 244 bits at tt, which compare
  178 bits and replay 121.
- ngspice factored the lane's 14,244 equations with Sparse. The lane deck now asks for KLU, whose factoring takes
  about a tenth of each transient iteration, and the transient at tt runs at 1.2 to 1.5 CPU s a bit, where the
  whole Sparse deck took 969 CPU s for 324 bits.
- A 10 ps maximum step stops the lane deck with a time step too small at 101 ps, on the bias cell's ``xqcd`` at
  the first clock edge (tt, KLU), so the step stays at 5 ps.
- The transient's operating point takes about 5,900 Newton iterations (dynamic gmin stepping fails after most of
  them, and true gmin stepping converges), and each iteration costs six times a transient one. ngspice zeroes the
  matrix row of each node held by ``.ic`` with a search over every node, on every iteration. Holding fewer of the
  deserialiser's and divider's 196 inner nodes does not converge: the 108 stored levels alone (transmission gates
  and clocked inverters) and the counters' 24 alone both end in failed true gmin stepping, and ``.nodeset`` in
  place of ``.ic`` fails every method. Spice3 gmin stepping, source stepping and ``gshunt=1e-12`` fail as well.
  With ``gminfactor=100`` dynamic gmin stepping fails in half the iterations and true gmin stepping still
  converges, so the operating point at tt takes 3,200 iterations and 215 CPU s. It is still over a third of the
  lane deck's time and is open.
- The lane deck starts the latches' shorted C_BC dummies off, as the probes do. Its operating point at tt then
  took 179 CPU s against 210 (both through true gmin stepping, a standalone run of the operating point at a load
  of 3).
- Every ngspice run had a wall-clock time-out, so a loaded machine could fail a run that was only slow. Runs now
  end by ngspice's own counts alone.
- The lane bench printed its CPU time only when it passed. Each step now prints its CPU time as it ends, failed or
  not, and the bench prints its total however it ends.


Fast, hot end and swings
------------------------

- Every CML load is rppd and every tail on the ibias line is an npn13G2 with an rppd emitter resistor, so a swing
  is the tail's emitter voltage times a resistor ratio. That voltage was the bench's fixed 100 µA times an rppd,
  so the swings followed the rppd corner: 147 mV at slow_cold and 116 mV at fast_hot against 133 mV at tt, and
  cml_latch reached 0.315 V of forward V_BC at ff with wcs passives. The reference transistor's emitter resistor
  now carries a PTAT current from a Widlar pair on iref, plus V_BE over a resistor from the tail line, and the
  two cancel in temperature while both scale as 1/R. The tails' emitter voltage is 128.6 to 131.2 mV at all
  five corners (frontend stress deck, operating point, schematic). Only the logarithm of the Widlar pair still
  sees the rppd corner, about 2 % of the swing.
- The DAC references come from the same line, so the trim, h1 and dLev steps now hold their millivolts over the
  rppd corner as the swings do. The offset bench at tt still reads a trim range of 55.3 mV and a largest step of
  1.80 mV.
- The bias helper ``xqbh`` sat under a fixed 1 kΩ with a resistive bleed, whose current falls with the line when
  hot, so at fast_hot it reached V_CE 1.618 V. A bigger bleed resistor would have saturated it under the whole
  lane's base current at slow_cold. The bleed is now a replica of two unit tails, and ``xrbh`` drops 0.32 V at
  every corner, which leaves the helper at V_CE 1.40 V at fast_hot and 0.15 V of reverse V_BC at slow_cold. The
  ctle line's helper ``xqch`` (V_CE 1.552 V at ff) got a replica of one PTAT tail, whose drop grows as V_BE
  falls when hot.
- The C2MOS slaves of cmos_div and cmos_deser float while held, and the clocked PMOS's edge took them 0.26 V
  past vddl at ff (|V_GS| 1.525 V). A 1.2 µm cap_cmim on each held node halves that kick. The deserialiser's
  load decode ``sel3`` drives three times the gate width of the others, and p3's edges pushed it 0.28 V below
  gnd, so its NAND is three times wider. At fast_hot the worst sg13_lv figure of both cells is 1.430 V.
- trim_dac and dlev_dac cascode their switch drains with npn13G2 based two V_BE below vcc, so the drains reach
  1.71 V when hot and the cascodes V_CE 1.53 V when cold, and no single base level fits both ends with margin.
  sg13_hv NMOS cascodes on a diode stacked over the mirror's input held the drains at 0.3 to 0.5 V at every
  corner, and with each switch gate on its own inverter (strong pull-up, weak pull-down, so the switch that
  turns on leads) the all-bit trim step no longer dipped the summer outputs: the master latch's clock pair stayed
  at 0.257 V at tt. The DACs then settled too slowly, because their drains moved about 0.1 V with the code
  against the large gate node of the mirror. The offset bench stopped on 53.5 µV of late movement at code 31 and
  the model bench on −154 µV at dLev 63, and the insertion probe's first attempt stopped on a time step too
  small at ``itrim_ep`` at fast_hot. The DACs are back on their npn13G2 cascodes. Open.
- The new tail-line reference made the frontend stress deck's operating point fragile at slow_cold: with the
  sg13_hv DACs in place it failed once (gmin stepping, source stepping and the transient operating point) and
  converged after a change of one diode's width. Check every operating point at all five corners after any change
  in the bias cell.

Crossed corners on the extraction
---------------------------------

- ``make crossed`` simulated the schematic of every cell, while every signoff bench simulates the extracted
  ctle_stage. It now runs ``signoff extract`` once for the drawn cells and gives each crossing the same cells
  that signoff gives its benches (the extracted netlist with its 1e15 Ω ties and the ``rshunt=1e12`` option, and
  the other cells' schematics). The decks' own includes of a listed cell give way to these cells, as under
  signoff, and the stress decks of ``benches/limits.py`` take their device list from the same netlist. A
  netlist that is missing, older than its GDS or schematic, or whose ports differ from the schematic's stops the
  run, and each crossing's ``results.json`` records a digest of the netlist it ran on, so that the report fails
  results made on another extraction. The figures in the table of the section Crossed corners above are the
  schematic's.
- slow_cold and fast_hot are now locked corners, so the crossings are fast_hot_low, fast_hot_split (vcc 2.625 V
  against vddl 1.14 V at ff and 105 °C), ff_passives_wcs and ss_passives_bcs.
- At one swept temperature slow_cold is the same point as ss and fast_hot the same as ff, so ``make sweep-temp``
  names ``--corner tt,ss,ff``. That option takes the place of every row's own corners, so signoff then judges
  the boost rows at tt and ff too. The sweep reads those rows from the figures printed at ss instead.
- The model bench's code-to-q probe (``pipeline.sp``) fails two of its three attempts at ff, 55 °C, with vcc
  2.625 V. With KLU at a 5 ps maximum step, dynamic gmin stepping, true gmin stepping, source stepping and the
  transient operating point all fail (singular matrix at the internal node of ``xc2c_e0.xrtn``, then NaN). With
  the sparse solver at 5 ps the transient stops at 2.40583 ns with a time step of 6.25e-24 s at ``xbias.xqcd``,
  22.5 ps into a 33 ps bench clock edge. The 3 ps attempt runs to the end. The bench prints the failed attempts'
  ngspice errors, so signoff voids a run that finished (margin 0.400 UI at code 0, model). The earlier sweep's
  insertion failures at ff, 55 and 80 °C fell at the same point of a clock edge on the same device, and so did the
  insertion probe's 5 ps attempt at fast_hot_low (7.10583 ns). The
  reference node ``iref`` holds only the diode ``xqcd``, the helper's base and 200 fF, which is the likely reason
  that a clock edge's load step on the ibias line upsets it (not tested). Decoupling ``iref`` in the bias cell, or
  dropping the KLU attempt and starting the probe at 3 ps, is the likely fix. Decoupling did not mend it, and the
  probes now start at 4 ps, as the section Block probes at the first attempt describes.
- fast_hot_low on the extraction (``python3 -m benches.crossed --crossings fast_hot_low``, 2,590 CPU s) meets
  every criterion but three. Stage 1's G1 device ``x150`` (``xq1na`` and ``xq1nb`` merged by the extraction)
  reaches 0.305 V of forward V_BC at full input swing, the front end's output common mode sits 0.406 V below vcc
  against the level table's 0.4 V, and the boost at code 0 is 7.98 dB, where the boost rows bind at the slow
  corners alone. Open.


Boost over corners and the drawn loop's margin
----------------------------------------------

The peaking deck measures each stage's loop on the drawn stage itself. G1 sits outside the loop and drives
the G1 node with a current that the stage's input alone sets. One run takes the G1 node's response over the
stage input with the loop closed, a second takes it with 1 F across the Gf output pair's bases (``xgf_dp`` to
``xgf_dn``), which opens the loop at the same operating point. By Blackman's formula the ratio of the two,
opened over closed, is one plus the loop gain, so the margin carries every femtofarad of the drawn wiring. The
schematic copies of each loop stay in the deck as the project's own figure ``phase_margin_copy_min_deg``. A
differential current injected into the G1 node in place of G1's drive gives margins within 0.3° of it at tt,
at twice the cost.

- The copies' Gf input tails and G1 cascode currents ran on fixed ideal sources (250 µA and 500 µA), where the
  stage's own come from its mirror on the tail line and follow the ΔV_BE/R core. The copies' loop gain at code
  7 therefore rose from 2.28 at slow_cold to 3.15 at fast_hot, and their 39.7° at fast_hot was the copies'
  artefact: the drawn stage's loop gain at code 7 stays between 2.34 (ff) and 2.57 (ss) at all five corners,
  with 51.2° at ss as the worst margin. The copies now sink those currents through a copy of the stage's mirror,
  and their worst code reads 0.4 to 1.5° below the drawn stage's.
- The drawn wiring costs 0.35, 0.95, 0.0, 0.64 and 0.25° of margin at tt, ss, ff, slow_cold and fast_hot,
  measured by the same probe on the schematic stage (``--schematic``, with the schematic's net names
  ``xgf.dp`` and ``xgf.dn``) and on its extraction. On the schematic stage the copies
  read about 1.1° below the probe, which is the difference between breaking the loop at the G1 node with a
  copied load and opening it at Gf's output pair.
- The probe's first form substituted the stage number into ``@iw$stage[acmag]``, which ngspice reads as an
  index into a variable, so the injection source took a DC value and the operating point failed. The probe now
  takes G1's own drive and needs no injection source.

The boost at code 0 moves with the stage's R·C and not with its loop gain. With the extracted stage at tt
(5.92 dB at code 0, 14.33 dB at code 7), each part of the kit's corners was moved alone:

==============  ===============  ===============
Part moved      code 0 (dB)      code 7 (dB)
==============  ===============  ===============
rppd wcs        4.76             14.89
rppd bcs        6.62             13.12
MIM wcs         4.64             14.08
MIM bcs         6.98             14.16
HBT wcs         5.15             13.97
HBT bcs         6.50             14.18
MOS ss, ff      5.92, 5.91       14.37, 14.28
105 °C, 0 °C    5.84, 5.91       14.90, 14.12
vcc −5 %, +5 %  6.31, 5.63       14.77, 13.98
==============  ===============  ===============

Resistor sheet, MIM capacitance and the HBT corner together move the bottom code by 3.2 dB down (wcs) and
2.4 dB up (bcs). The stage's three poles roll off at 5 GHz at code 0, where each 10 % of R·C moves two stages' boost
by about 1.2 dB, while the top code sits near the peak and moves less. The rppd temperature coefficient
(170 ppm/K) moves R·C by under 2 % over 0 to 105 °C, and temperature leaves the bottom code within 0.1 dB.
The loop gain holds: the tails and Gf's current both follow the ΔV_BE/R core against rppd loads, so the drawn
stage's loop gain at code 0 stays between 1.38 (ff) and 1.52 (ss). The G1 shelf's depth is a ratio of rppd, and its step near 0.2 GHz lies well
between the 10 MHz and 5 GHz points of the boost, so the corners move its position and not its share.

Holding the boost would take a loop gain that follows R·C, and no static reference follows it. The MIM
capacitance and each resistor's sheet are independent in the kit's statistical model, so a reference built on
another resistor (rhigh or rsil beside rppd) would follow the kit's corners only because they move every
resistor together. The external iref can carry rppd's sheet: a boost reference that follows rppd's sheet in
proportion, scaled to hold ss, gave 4.63 dB at code 0 at tt and 5.36 dB at ff (13.26 and 10.83 dB at code 7),
with ss and slow_cold still meeting their rows (2.12 and 2.26 dB at code 0, 13.46 and 12.89 dB at code 7, steps
of at least 1.19 dB). Its operating point did not converge at fast_hot. To
reach 3 dB at ff the reference would have to fall to 0.64 of its ss value, which gave 3.45 dB at code 0 and
9.54 dB at code 7 there. The bottom code therefore stays near 3 dB only at the slow corners, and the rest of
the spread is left to the boost search at bring-up. These runs fed the front end's boost reference from an
ideal current-controlled source and are not in the design. Open and listed.

Offset bench cost
-----------------

- The offset bench cost 104 CPU s for the nominal sample at tt and up to 6.5 CPU minutes for a mismatch sample
  in CI, most of it in clocked transients of 7.5 and 9.5 ns at a 4 ps step. The raw ramp crossed 48 mV in
  30 cycles wherever it was centred, and it was widened three times whenever the tracking master's threshold lay
  beyond the staircase (seeds 1 and 2 at tt, about 20 mV past code 31). The ramps now cross ±5 mV (raw) and
  ±3 mV (trimmed) in 10 cycles each, centred on the tracking master's threshold, which is extrapolated from the
  slope at the staircase's end where the staircase does not reach it. The settling before the flat cycles is
  2.0 ns, and the flat readings must agree within 0.1 mV.
- A DC sweep in place of the staircase transient failed. A code step that flips several bits, even in eight
  smaller steps, stops ngspice's continuation, and each stop restarts gmin stepping (about 1,000 iterations).
  The restart can leave the regenerating latches on their metastable points, after which every later step fails:
  one sweep took 446 CPU s. The staircase stays a transient.
- Turning the bench clock over in DC steps leaves the nominal sample's latches at their metastable points,
  because the circuit is exactly symmetric there, so a DC sweep cannot give the latches their decisions.
- Starting a clocked run's latches on the side of their inputs at zero input (a .nodeset from the staircase)
  settled seed 1 at tt within 0.05 mV by 1 ns, but it gave the nominal sample a 1.6 mV kick at the first edges
  and 0.13 mV of drift over the flat cycles, and its operating point fell to true gmin stepping. The runs keep
  the .ic that starts every latch high.
- Holds of 2 ns with a 1 ns maximum step failed the 20 µV settling check in each of three mismatch samples at tt
  (24.5, 20.7 and 22.6 µV late in a hold), so every code is still held 3 ns at a 500 ps maximum step.
- With reltol 1e-4 the staircase took 28 % fewer iterations, but its levels moved by up to 25 µV and code 0 came
  back 32 µV away, against the 5 µV check, so reltol stays 3e-5.
- Code 0 after code -1 was held 3 ns, so a trim DAC with a 16 mV step there stopped the bench on the 5 µV return
  check (20.5 µV of settling). Every bit flips at that step, so code 0 is now held 8 ns, as code -31 and the
  return to code 0 are.
- The clocked runs step at 8 ps. On the nominal raw run at tt this took 3,972 transient iterations against 6,722
  at 4 ps, and it moved the zero-input summer output by 16 µV and the latch threshold by 30 µV. A 12 ps step
  took as many iterations (3,950, with 56 rejected points), so 8 ps is kept.
- The raw and trimmed ramps were run in one transient, paused after the raw ramp while rx_cal searched, then
  switched to the code found with the drive back at zero (ngspice in pipe mode, stop, alter and resume). After the
  raw ramp the latch decisions at zero input toggled, and each toggle moved the summer output by about 0.35 mV,
  so the 0.1 mV flat check failed by 705 µV on the nominal sample at tt. A run from its own operating point starts
  every latch from the .ic side instead, so the trimmed ramp stays a run of its own.
- A .nodeset of all 1,513 nodes from a converged operating point made the clocked run's operating point slower
  (2,072 iterations at about 4.5 times the CPU time an iteration) and it still fell to dynamic gmin stepping.
  Starting the transient from the same values with uic stopped on a time step too small at the first point,
  because the models' internal nodes are not in the list.
- With KLU the clocked transient factored and solved in 2.4 s against 4.2 s, but its operating point fell to true
  gmin stepping with range warnings from the rppd models. gminfactor 30 and 100 gave no shorter operating point
  (1,068 and 1,159 iterations against 1,008), and noopiter took 2,942.
- For the staircase, trtol 25 took a third fewer iterations but moved the levels by up to 185 µV and code 0 came
  back 9.2 µV away. A 400 ps code edge and Gear integration both took more points (1,999 and 2,224 against
  1,875), and bypass stopped on a time step too small at the first point. The staircase is unchanged.
- Every run of a sample held the regenerating latches' outputs by ``.ic`` through the operating point, and the
  forced nodes made ngspice's dynamic gmin stepping fail each time, so true gmin stepping took 2,441 iterations
  (16.9 CPU s) where a free operating point took 730. A bench current of 100 µA now draws on each latch's negative
  output until 20 ps, which holds the same side through the operating point, and the latches keep it once the
  current stops. The shorted C_BC dummies start off as in the probes. The nominal run at tt then took 105 CPU s
  at a load of 6 where it took 157, with the same figures (trim range 55.304 mV, largest step 1.802 mV, raw
  0.049 against 0.050 mV, trimmed 0.480 against 0.479 mV).

Block probes
------------

- At tt every operating point of the front-end probe failed ngspice's dynamic gmin stepping and fell back to true
  gmin stepping, about 16 CPU s each and 17 of them a run. The cause is the C_BC dummies of ``cml_latch``
  (npn13G2 with base tied to emitter). From ngspice's junction start, which puts V_BE at its critical voltage,
  direct Newton fails on such a device, alone in a deck too, with or without self-heating. A converged point
  written with ``wrnodev`` and loaded as ``.nodeset`` did not help, because the devices still start from their
  junction voltages, and it made each operating point about five times slower. The probes now mark every shorted
  npn13G2 ``off`` by ``alter`` (``benches/rig.py``), so it starts at the zero V_BE where it ends. The front-end
  probe at tt fell from 283 to 58 CPU s, and its ac, noise and pulses moved by less than 9 µV.
- With the dummies started off, the slave latches that the still clock holds settle to a decision, where they
  sat at their balance point before. Nothing that the probes measure moved with them.
- Direct Newton still fails on the front end as soon as it holds the two extracted ctle_stage, so each of the
  front-end probe's operating points still takes dynamic gmin stepping, about 3 to 8 CPU s. Open.
- Each ``ac`` and each ``noise`` solves its own operating point, so a sweep of its own costs one more. The
  summer's bandwidth is read from the code-0 sweep for that reason.
- Doubling the transient's maximum step to 10 ps in the insertion-delay deck moved the sampling instant by 4 ps
  and saved nothing, because the iterations a point rose by as much as the points fell.
- The insertion-delay vernier now spans 30 ps either way of a zero offset in events of one clock period. Started
  at 1 ns instead of 2 ns, its 5 ps run at ss stopped with a time step too small in the bias cell's ``xqcd``
  (2.81 ns), and the 3 ps retry voided the bench, so the first event stays at 2 ns.

Flow routing run time
---------------------

Detailed routing took 2,194 of the stock flow's 2,523 CPU s on two cores. Its first pass ended with 2,801
violations, and four more passes were needed before it was clean. Nearly all of them were Metal2 shorts and
spacing faults, and after the second pass 90 % of those lay over a signal pin of a cell or within 0.5 µm of
one. The custom tracks are not the cause, and they are kept. They lie on the technology LEF's own pitches
(0.48 µm on Metal2 and Metal4, 0.42 µm on Metal1, Metal3 and Metal5), the floorplan snaps the core's lower left
corner to (17.76, 18.90) µm, which is on both grids, and a Metal2 track runs through 275 of the library's 283
signal pins with room for a whole wire. The platform's own file puts Metal2 on a 0.42 µm pitch, which would
take many pins off their tracks, so it was not tried.

Two things crowded Metal2 where the pins are:

- At 15 % overall usage, global routing put 31 % of Metal2's capacity to use and only 4 % of Metal4's, and the
  detailed router kept 47 % of its wire on Metal2 over the rows. Every access via lands there as well, with a
  min-area patch (0.144 µm², 0.72 µm of a 0.2 µm wire), so vertical wire and access stubs met on the same
  tracks and jogged the wrong way into each other.
- Abutting cells put the access vias of their edge pins on adjacent tracks. Pin access chooses the access
  points of each run of abutting cells together (4,257 groups for 8,155 instances), which cost about 140 CPU s in
  global routing and the same again in detailed routing.

``flow/fastroute.tcl`` now derates Metal2 by 70 % (the other layers stay at 30 %), so that global routing
takes vertical wire to Metal4, and ``flow/config.mk`` pads every cell with one free site on each side in global
and detailed placement. Note that ``FASTROUTE_TCL`` is sourced in the floorplan step and its adjustments are
kept in the database, so a change to it takes effect only when the flow is run again from the floorplan.

Each trial below ran the flow from the floorplan with the same synthesis (NUM_CORES=2, load average 5 to 7),
and the first row is the flow as it was. Route CPU covers global and detailed routing.

=================================  ============  ==================================
Setting                            Route CPU s   Violations after each pass
=================================  ============  ==================================
As before (the figures on main)    2,194         2,801, 1,322, 1,223, 6, 0
Metal2 derated by 70 %             1,134         1,638, 370, 334, 13, 0
One site of padding                1,314         2,539, 845, 736, 28, 1, 1, 0
Both                               628           1,573, 243, 181, 1, 0
=================================  ============  ==================================

With both, padding cut pin access from 139 to 26 CPU s, and Metal4 now carries 19 % of the routed wire against
7 % before. ``make flow`` took 1,015 CPU s and 10.3 minutes of wall time on two cores at a load average of 5 to
6 (synth 73, floorplan 18, place 95, cts 35, route 744, finish 50 CPU s). The same routing, pass for pass,
cost 628 CPU s in the trial, so the route's CPU time varies by about a fifth between runs on a shared machine.
Every row still holds with the SDC unchanged:

=========================  ======  ========
Figure                     Before  Now
=========================  ======  ========
Setup slack, slow (ns)     0.25    0.5946
Hold slack, slow (ns)      0.32    0.2993
Setup slack, fast (ns)     0.97    0.9751
Hold slack, fast (ns)      0.0988  0.0889
Derate (%)                 5       5
Routing violations         0       0
=========================  ======  ========


DAC cascodes and the trim glitch
--------------------------------

- trim_dac and dlev_dac based their npn13G2 cascodes two V_BE below vcc, so the switch drains sat at
  vcc − 2·V_BE. V_BE is small when hot, and at fast_hot the drains reached 1.71 V against the sg13_lv limit of
  1.6 V. The cascode base now sits one V_BE above vddl, on a diode from vddl fed by a resistor from vcc, and the
  diode's V_BE cancels the cascode's. The drains hold between 1.02 and 1.42 V at every corner, code and signal peak
  of the summer deck, and at slow_cold the mirrors still keep 0.3 V and the switches 0.4 V above their saturation
  voltage.
- At trim code −32 and at dLev code 63 one side of the DAC carries no current, so its cascode turns off and its
  emitter floats up towards the base. A keep-alive source on each side (two units in trim_dac, one in dlev_dac)
  keeps both cascodes on and leaves the differential current unchanged.
- A decoupling capacitor from the cascode base to vddl charged through the bias resistor in about 15 ns, so the
  summer deck's 4 ns vcc ramp left the cascode at V_CE 1.614 V at 8 ns (ff). The capacitor now goes to vcc, and
  the diode holds the base while vcc ramps.
- A trim step that flips every bit kicked the cascode base, and the drain of the side turning on rose to 1.73 V.
  A stiff base alone made it worse (1.81 V at ff), because the kick is the switch gates' coupling into the drain
  nodes, which the cascodes cannot pull down. 0.1 pF on each drain halved it, but the master latch's clock pair
  still reached 0.297 V of forward V_BC at slow_cold, and it slowed the weak side's settling. Coupling each drain
  to the opposite gates, driven straight from the code pins, made it worse (0.386 V at ff), because the inverted
  gates switch an inverter delay later. Each switch gate now has its own driver, one path through an inverter and
  the other through a pass gate, so that both gates of a bit cross together, and each drain is coupled to the
  opposite gate of every bit of 4 um and more by a capacitor the size of the switch's C_GD overlap.
- The coupling was first drawn as half-width sg13_lv dummies with source tied to drain. With them in dlev_dac the
  summer deck's operating point at fast_hot failed every method (gmin stepping, source stepping and the transient
  operating point), and in trim_dac alone dynamic gmin stepping failed. cap_cmim carries no DC, and the operating
  point converges on dynamic gmin stepping again.
- dlev_dac keeps 0.1 pF on each drain, because its 63 to 0 step, where every switch of one side turns on at once,
  took that side to 1.43 V at ff without it while the coupling was drawn as dummies.

Block probes at the first attempt
---------------------------------

signoff voids a command bench whose output shows a failed attempt, so every probe deck must run on its first
attempt at every corner and swept temperature. The clocked decks (insertion delay, offsets and clocks, DFE loop,
code to q, the pulse check) and the lane deck now start at a 4 ps maximum step.

- At a 5 ps maximum step ngspice stopped the clocked decks with a time step too small on the bias cell's diode
  npn13G2 ``xqcd`` (once on ``xqw1`` under Gear), always 22.5 ps into a 33 ps bench clock edge. That point is the
  fourth full step after the edge's breakpoint (0.5, 1, 2 and 4 ps, then 5 ps steps). With the new bias cell the
  insertion deck stopped so at fast_hot (0.81 ns) and at ff and 55 °C (2.41 ns). At 4 ps and at 3 ps the same
  decks ran to the end.
- The stops follow from the tail line. At ff and 55 °C the insertion deck at 4 ps takes 7.2 Newton iterations a
  time point and rejects 92 points, where tt takes 3.2 and rejects 3. With ``ibias`` held by an ideal source the
  same deck takes 3.5 and rejects 3, while holding ``nref`` or the Widlar mirror's gate, or putting a resistor in
  place of the bleed diode ``xqbl``, changes nothing. The tail line couples every tail of the rig, it moves by
  about 7 mV at each clock edge at fast_hot, and a point that needs more than ngspice's ten iterations has its
  step cut. At 5 ps some of those cut steps at an edge never converge again.
- None of these mended the 5 ps runs: decoupling ``nref`` to gnd (150 and 600 fF), ``nrc`` to gnd (600 fF) or
  ``nref`` to ``nrc`` (150 fF), four times the tail line's capacitor, KLU, Gear, ``itl4=40``, ``trtol=20``,
  ``chgtol=1e-12`` and ``reltol=1e-4`` (which ran ff at 55 °C and stopped at fast_hot). A decoupling capacitor
  only moved the stop to another edge or temperature, so ``cells/bias.spice`` is unchanged.
- The 4 ps step costs no more than the 5 ps one, because the 5 ps runs cut and reject more steps. The insertion
  deck took 16.6 CPU s at 4 ps and 19.5 at 5 ps at tt, and 35.8 against 51 to 72 at ff and 55 °C. The offsets
  deck took 23 CPU s at tt against 40 before. The figures at tt moved by less than the probes resolve: the
  insertion delay by 0.006 ps, the sensitivity by 0.02 mV, the h1 residual by 0.0005 %, each latch offset by
  under 3 µV, the skew by 0.04 ps, and the timing margin from 0.3746 to 0.3751 UI, with the eye unchanged.
- The code-to-q deck's operating point under KLU failed at ff and 55 °C (a singular matrix at a cml2cmos
  resistor, then NaN, and every stepping method after it, 159 CPU s). With ``gminfactor=100``, as in the lane
  deck, true gmin stepping converges there in 2,262 iterations. On Sparse the same deck costs about 1.7 times as
  much (199 CPU s at tt), so it stays on KLU.
- Each clocked deck keeps one 3 ps attempt (the code-to-q deck's on Sparse) and the level walks keep their 200 ps
  and 50 ps attempts, because the 4 ps step has been run at the five corners and the swept temperatures only,
  and the stop depends on where the steps fall against the clock edges. The log of an attempt that a later one
  replaces stays in the run folder as NAME.attempt1.log, and the bench prints only that file's name, never
  ngspice's error lines.
- Every operating point of the front-end probe goes into dynamic gmin stepping after direct Newton ends in NaN
  (the DACs from ngspice's junction start). Skipping the direct attempt (``noopiter``) took each operating point
  from 672 to 578 iterations at tt, but at ss dynamic gmin stepping then failed and true gmin stepping took over
  in 14 of the first 15, so the direct attempt stays. A ``.nodeset`` of every node from ``wrnodev`` made each
  operating point take 5,455 iterations at tt, because dynamic gmin stepping failed there too.
- At ss, at ss and 55 °C and at tt and 105 °C the front-end probe's operating points fail dynamic gmin stepping
  and fall back to true gmin stepping, so the probe costs 423 to 455 CPU s there against 81 at tt. Dynamic gmin stepping's success moves
  erratically with its factor: ``gminfactor=3`` converged at ss in 1,177 iterations and failed at tt, and
  ``gminfactor=5`` did the reverse (818 iterations at tt). Open.
- At slow_cold (and so at ss and 0 °C) the model bench stops at the DFE loop, because the h1 tap at the odd summer
  passes its settled value by 2 to 8 % at the odd master's instant for every input, the full-swing decisions
  included, so the largest amplitude of the sweep does not settle. The decks before it ran on their first
  attempt, and the code-to-q and pulse-check decks, run alone there, did too. Open, in the slicer's settling.
- The pulse of the 50 MHz ac step folds the response beyond 20 ns onto the record. At tt the pulse reads about
  10 µV in the 3 ns before the bit arrives, where it must be zero, which is that fold.

The model bench ran on the final probes as below (``signoff sim signoff/lane.toml model --corner C [--at
temp=T]``, schematic cells with the extracted ctle_stage). Every deck ran on its first attempt, and no run folder
holds an attempt log. The CPU time is user plus system of the whole ``signoff sim`` with a load average of 1.6 to
6.9 on the machine. The first tt run, ff and fast_hot ran the code-to-q deck on Sparse and the front end without
its direct Newton attempt, and the code-to-q deck then ran alone on KLU at ff (162.6 CPU s). At one swept
temperature fast_hot is the point ff at 105 °C.

==================  ==========  ===================================================
Corner              CPU s       Note
==================  ==========  ===================================================
tt                  485         472 before, at a load average of 3.8 to 6.6
ss                  893         front end 455 in true gmin stepping
ff                  457         code to q on Sparse
fast_hot            571         code to q on Sparse
slow_cold           (stops)     DFE loop does not settle
tt, 0 °C            418
ff, 55 °C           515         760 in the earlier sweep, with two attempts stopped
ff, 105 °C          502
tt, 55 °C           449
tt, 105 °C          780         front end 423 in true gmin stepping
ss, 55 °C           725         front end 448 in true gmin stepping
==================  ==========  ===================================================

h1 tap settling
---------------

The overshoot of the h1 tap came from ``tap_dac``, not from the summer's followers or the master's edge. The
tap pair's emitters (``itap``) follow the higher of the two tap bases, so ``itap`` steps by about 80 mV whenever
the master goes from tracking, near balance, to a decision. The DAC's cascode had its gate on vddl, and at
slow_cold ``itap`` sat at 0.34 to 0.42 V, two V_BE and 0.25 V below vcc, where that cascode is in triode. Its
output then showed the sources' and switches' capacitance through a few kilohms: 0.4 mS of conductance at 1 GHz
and 0.9 mS at 5 GHz at 0.42 V, against 0.05 and 0.1 mS at 0.8 V. Each step of ``itap`` drew that charge through
the on side of the pair for about 100 ps. V_BE rises as the die cools, which lowers ``itap`` by twice its change,
so the overshoot grew when cold. At ss and 105 °C ``itap`` sat at 0.53 to 0.60 V and the conductance was a third
of the slow_cold figure. The master's output settled within 1.3 mV of its final level in 50 ps and was not the
cause. With the DAC's current copied into ``itap`` by an ideal source (a diagnosis deck only), the dfe_loop deck
at slow_cold rose without overshoot.

The fix gives the cascode room to stay saturated:

- ``xmc`` takes its gate from a divider at 0.79 of vbcas (0.9 V at slow_cold) and is 16 µm wide, so the sources
  sit near 0.2 V at full scale and ``xmc`` stays saturated down to ``itap`` 0.45 V.
- The summer's tap level shift drops 0.1 V instead of 0.25 V, which raises ``itap`` by 0.13 V. The tap pair's
  forward V_BC rises from about 0.07 V to 0.23 V.
- ``xrd`` puts the mirror's own drain near the sources' V_DS. The full-scale current is 2 to 6 % above the old
  one from slow_cold to fast_hot (DAC alone at each corner's ``itap``), and the probe's tap range at slow_cold is
  0.50 to 110.6 mV against 0.48 to 107.0 mV.

Three steps on the way did not work:

- A replica of the cascode in the mirror's reference leg, gated by the cascode's own bias, closed a loop through
  the reference, and the summer deck's operating point at ss failed in dynamic gmin, true gmin and source
  stepping.
- A cascode bias made as a V_GS plus a drop on a PMOS copy of the reference moved the bias by about 8 times any
  disturbance of the mirror gate. The DAC-levels probe at slow_cold then found the summer output still moving
  105 to 233 µV in the last nanosecond of a code, against 100 µV.
- With the divider alone, each source's drain moves 0.25 V when its bit is steered between the tail and the dump
  path, and the kick on the shared mirror gate took about 2 ns to recover (101 to 114 µV in the last nanosecond).
  1 pF on the mirror gate (``xcg``) brings it to 64 µV, and the tap's settling to half a trim step falls from
  3.07 to 1.11 ns.

A bleed of about 40 µA in each tap cascode, tried against the off side's slow turn-off, turned the remaining
shortfall into an overshoot of up to 6.4 % at 0.7 mV of drive, and was left out.

The smaller level shift raised the followers' sinks by 0.13 V, to V_CE 1.65 V at fast_hot with the tap bases
high, which voids the run. A 0.78 kΩ rppd in each sink's collector (``xrqp``, ``xrqn``) takes 0.2 V off them
(1.47 V) and leaves the level shift as it was, because the sinks are current sources.

The dfe_loop deck's operating point failed at fast_hot in every stepping method, with the old cells too. The
deck now shunts every node with 1e12 Ω, as the probes do, and converges at all five corners.


Slow, cold corner: latch tails
------------------------------

- At slow_cold (ss, 0 °C, vcc 2.375 V) every cml_latch tail in the slicers and the divider sits about 0.5 V
  forward, because clock follower, clock pair and an npn13G2 tail with its degeneration need about three V_BE,
  and V_BE is near 0.95 V there. The data pair's emitter bounds the clock's high level, so no clock level or
  follower change opens the window. The lane still carries PRBS7 there with no error (lane bench in the signoff
  run of this change). Open and listed as ``crossed_latch_tail``.
- An sg13_lv NMOS tail, mirrored from a reference npn13G2 on the ibias line, held the headroom (ct 0.57 V above
  ground at slow_cold). With 2 µm by 1 µm fingers its 60 fF on ct overshot the next latch to 0.34 V of forward
  V_BC; 1 µm by 0.3 µm fingers kept it at 0.28 V. With these tails the DFE-loop deck's operating point failed
  at tt, ss and fast_hot with self-heating on and off (gmin, source stepping and the transient operating point
  all lost their way between the held latches and the tail mirrors), a vcc ramp in the deck was needed to start
  it, and the demultiplexer deck drew 2.3 and 1.1 mA more in the divider and demultiplexer than the references
  explain. The NMOS tail was not taken into the lane.


Offset bench at the five corners
--------------------------------

- The nominal raw run at fast_hot stopped on a time step too small at ``xbias.xqcd`` at the first clock edge
  (56 ps) at the 8 ps step, so trim_range and trim_step had no value there. A clocked run that stops so now runs
  once more at the probes' 4 ps step, and its first log stays as ``NAME.attempt1.log``. At fast_hot both the raw
  and the trimmed run take the second attempt; the nominal run then gives a trim reach of 56.64 mV and a largest
  step of 1.844 mV (``signoff sim signoff/lane.toml offset --corner fast_hot --samples 0``, extracted).
- tt sample 19 stops on the bench's own flat check: over the flat cycles its summer output alternates by about
  0.35 mV on alternate clock edges, growing from about 1 ns, while the even master holds its decision. The
  alternation is not the front end settling, so a longer settle would not pass it. The error summer's h1 tap
  takes the odd master's decision, and the tap at code 0 still carries about 0.45 mV (DAC-levels probe), so an
  odd master that toggles would give this pattern; the odd master was not recorded, so this cause is not
  tested. It stays a sample without a figure under ``offset_raw``.


Block decks
-----------

- The dfe_loop deck's operating point failed at tt and fast_hot under ``make decks`` (time step too small at
  the initial point, at the bias cell's Widlar device ``xbias.xqw1``). Starting the shorted C_BC dummies off, as
  the probes do, let it converge at tt but not at fast_hot, and ``klu`` or ``gminsteps=100`` did not help there.
  Gmin steps a hundred times apart (``gminfactor=100``, as in the lane deck) let true gmin stepping converge at
  all five corners, and the dummies keep ngspice's default start. The deck runs with self-heating on, and its
  figures depend on the decisions that the latches hold from the operating point: at ss the dummies started off
  gave a loop of 55.2 ps (100.7 % settled), the default start 109.5 ps (86.0 %), the thermal memory of
  ``latch_regeneration``.


Planted faults and run time
---------------------------

- ``boost_reference`` was judged on the model's timing margin, so signoff ran the model bench at five corners
  on the patched copy. It now fails ``boost_bottom``, which the peaking deck gives at ss and slow_cold: the
  fault raises code 0 from 2.12 to 11.07 dB at ss (peaking deck on a patched copy, extracted stage).
- With other runs sharing the machine (a load of 10 to 16 on 8 cores), the same offset staircase took 70 to
  85 CPU s where it took 40 CPU s on a quieter machine, so CPU figures taken on a loaded machine run high.


Crossed corners of the five-corner design
-----------------------------------------

``make crossed`` on the extracted ctle_stage (``python3 -m benches.crossed``, two crossings at a time, about 27
CPU minutes a crossing) finds, against the crossings of the earlier design:

- The replica-referenced tails hold the swings: cml_latch's worst forward V_BC at ff_passives_wcs is 0.283 V
  (0.315 V before), and the data summer's largest trim step there 1.89 mV (2.06 mV). The error summer's trim
  reaches 32.9 mV at ss_passives_bcs (29.95 mV).
- At ss_passives_bcs the divider's and the error slicer's latch tails sit 0.303 to 0.304 V forward, the slow
  device's share of ``crossed_latch_tail``.
- At fast_hot_low and fast_hot_split stage 1's G1 reaches 0.304 and 0.324 V of forward V_BC at full swing, and
  the front end's output common mode sits 0.406 and 0.412 V below vcc against 0.4 V.
- The code-0 boost is 4.07 to 7.99 dB at every crossing, as ``boost_ff`` describes; the model's timing margin is
  0.348 to 0.384 UI there.


Offset loop in the model
------------------------

- The peak-distortion analysis budgets the droop of PRBS31's run of 31 ones on the settled level (the sum of the
  cursors), which on the logic bench's stand-in blocks (187.4 mV at the summer input) is 1.82 mV at a 0.5 MHz
  corner and 3.61 mV at 1 MHz. The baseline wander of PRBS31 as a whole is several times larger, because the
  loop's correction follows the running disparity over about 3200 bits at 0.5 MHz rather than over one run.
  Over 4 million bits of PRBS31 (seed 0x41) on the same blocks, the correction is 2.85 mV rms and 18.2 mV at
  most at 0.5 MHz, and 3.87 mV rms and 29.1 mV at most at 1 MHz (model, the loop's low-pass on the summed
  cursors), and the logic case's 60-word check already sees 4.28 mV. The run droop therefore does not bound
  the wander. The wander falls as the square root of the corner, so either a lower corner or a wander term at
  1e-12 in the voltage budget would cover it; the budget holds the run droop alone until that is chosen.


Offset canceller
----------------

- A differential current into the net between the stages reaches the front-end output through stage 1's output
  impedance, lowered by its own peaking loop, and stage 2's DC gain. With ideal sources at the drawn stages this
  is 121 to 142 mV for each mA of difference at code 0 over the five corners and 53 to 66 mV at code 7
  (schematic stages, ``/work`` experiment decks of this change). ±250 mV at the output therefore needs 1.8 to
  2.1 mA of difference at code 0.
- A plain steering pair draws half its tail from each side of that net, whose common-mode resistance is 397 Ω
  (tt) to 437 Ω (ss). 250 µA a side lowered the net 0.1 V and raised the code-0 boost at ss by 0.44 dB, and
  500 µA a side by 1.6 dB, because Gf's tails and stage 2's G1 tails lose V_DS. Sourcing the common-mode current
  back from sg13_lv PMOS at the net's 0.3 V of headroom took about 0.4 mA a side from a 20 µm device, whose
  output resistance and drain capacitance lowered the boost by 1 dB. The loop therefore sinks from each side
  through an expansive mirror that idles near 7 µA and rises only with the offset it cancels. A sample that
  needs the whole range lowers the net's common mode by about 1.5 times its correction, which moves that sample's
  boost at code 0 by 0.6 to 1.2 dB (schematic, ±144 mV at the output).
- The gain ahead of the sinks is placed before the dominant pole, so that the sense pair's and the load
  resistors' noise reaches the front end only below about 17 kHz. A pole at the sense input alone would pass the
  sense amplifier's noise to the stages with the loop's full gain.
- The first sink stood 2.1 V between the net and ground, over V_CE 1.6 V, so each sink has a cascode. A cascode
  base 0.9 V below vcc on the ibias line saturated the sinks at ss, where the line's tail ran 50 µA, and a base two
  V_BE above ground put one sink's forward V_BC at 0.39 V at ss with 220 mV to cancel. The base is now two V_BE and
  0.3 V above ground and the sinks have two emitters. Two-emitter cascodes behind 200 Ω had cost 0.62 dB of
  boost at code 7 at ss on the extracted stage (12.81 against 13.43 dB without the loop, peaking deck), because
  their collector capacitance loads the stage-1 output. One-emitter cascodes straight on that node cost about
  0.35 dB. The isolating resistor only added its own capacitance (200 Ω, 12.81 dB; 1 kΩ, 12.72 dB; none,
  12.85 dB, with two-emitter cascodes), and it is gone.
- With these sizes the block deck (``make decks DECKS=offset_loop``, schematic stages) cancels a stand-in
  offset of 142 to 167 mV at the front-end output to 5.4 to 8.8 mV at the five corners with every device inside
  its limits (worst V_CE 1.54 V at fast_hot on the idle sink, worst forward V_BC 0.297 V on stage 2's G2 at ss).
  With a static difference at the pads in its place, the loop's own devices hold their limits to about 210 mV at
  ss and 220 mV elsewhere, but stage 1's G2 reaches 0.312 V of forward V_BC at ss and its G1 0.320 V at fast_hot
  (the listed ``fast_hot_g1_forward``), so the plan's ±250 mV is not reached inside the limits. Listed as
  ``offset_loop_range``.
- A 1 kH inductor across the low-pass output held the operating point, but a matrix entry of L/dt stopped the
  pulse probe's transient on a time step too small at the sense tail at 1.18 ns at tt. The benches now hold it
  with a switch that opens 1 ps into a transient. ngspice takes that switch as open in ac, so the decks that
  must see the equaliser alone in ac add 1 F across the same nodes.
- The peaking deck at ss lost code 2's operating point at the bias cell's Widlar device with the loop in place
  (dynamic and true gmin stepping and source stepping all failed). The same deck without the loop also starts
  every code in dynamic gmin stepping, so the loop only moved it across the edge. Gmin steps a hundred times
  apart, as in the lane deck, converge at every code.
- The loop's passives set its drawn area: 4.4 pF of the dominant pole (2,916 µm² of MIM), 0.15 pF on the cascode
  base (100 µm²), two 1.1 MΩ load and two 100 kΩ filter resistors and a 145 kΩ tail in rhigh (about 460 µm² with
  their heads), and 0.03 mm of rppd. With the hv MOS pairs and mirrors (about 1,300 µm² of gate) and spacing, the
  cell should draw in about 80 × 80 µm.


Latch thermal memory
--------------------

With the npn13G2's self-heating on, the device that conducts in cml_latch warms, and for the same current its
V_BE falls. After a run of equal decisions the track device and the regenerating device on the side of that
decision are both warmer, so the master favours the decision that it has been making. The kit's thermal time
constant (about 4.9 ns for Nx=1) spans tens of decisions, so the memory grows with the length of the run.

``benches/latch_memory.sp`` measures it. The deck is written by ``benches/generate/latch_memory.py`` and run by
``make decks DECKS=latch_memory CORNER=C``. Three masters share one clk_buf, each with its own slave, as in
``benches/latch.sp``. Each master sees alternating decisions of ±200 mV at 5 Gb/s, then a run of 1, 4 or 16
negative decisions, then a positive test level at the same sampling edge. The deck searches the smallest test
level that the master takes to 150 mV within 25 ps of its sampling edge by 9 bisection steps from 0 to 128 mV,
after checking that 128 mV resolves and zero does not. Each search runs once with self-heating on and once with
it off (``alterparam npn13G2 selft``), and the thermal term is the difference. The figures below are the upper
end of the last interval, so each is known to 0.25 mV.

The clock must start high. With the clock low at the operating point, each master holds a decision there, and
the operating point puts that decision's thermal state in place as if it had been held forever. The latch deck
starts that way, which is the likely cause of its decision errors at tt and fast_hot (``latch_regeneration``),
although this deck does not test it. Here every master tracks a zero input at the operating point, so both
sides start at the same temperature.

Smallest input resolved in 25 ps, in mV (``make decks DECKS=latch_memory``, schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - after 1, self-heating on
     - after 4
     - after 16
     - self-heating off
     - thermal term after 1, 4, 16
     - CPU s
   * - tt
     - 2.00
     - 2.50
     - 4.25
     - 1.75
     - 0.25, 0.75, 2.50
     - 292
   * - ss
     - 11.00
     - 11.50
     - 13.25
     - 10.75
     - 0.25, 0.75, 2.50
     - 368
   * - ff
     - 0.25
     - 1.00
     - 2.75
     - 0.25
     - 0.00, 0.75, 2.50
     - 308
   * - slow_cold
     - 3.50
     - 4.00
     - 5.50
     - 3.25
     - 0.25, 0.75, 2.25
     - 287
   * - fast_hot
     - 2.25
     - 2.75
     - 4.50
     - 2.00
     - 0.25, 0.75, 2.50
     - 324

- Without self-heating the figure is the same after 1, 4 and 16 decisions at every corner, so the electrical
  memory of the latch is gone within one decision and the whole difference is thermal.
- The thermal term after 16 decisions is 2.25 to 2.5 mV at every corner, under the 5 mV at which the latch
  would need a mend, so ``cells/cml_latch.spice`` is unchanged. A run longer than 16 decisions (PRBS31 holds runs
  of 31 bits, about 16 decisions a phase) or a decision held indefinitely will give more, and this was not
  measured.
- One lower current density was tried at ss on a copy of the latch, with Nx=2 on the track, dummy and
  regenerating pairs. The thermal term after 16 decisions fell to 2.0 mV, but the larger devices slowed the
  regeneration, so the figure without self-heating rose to 12.25 mV and the one after 16 decisions with it to
  14.25 mV (13.25 mV on the cell as it is). The copy was not taken.
- At ss the master needs 10.75 mV to reach 150 mV in 25 ps even without self-heating, so the 5 mV in 25 ps of
  the latch's own budget is not met there by the master behind clk_buf. This is part of
  ``latch_regeneration``. The model takes its sensitivity from the DFE loop instead.
- The model's voltage budget adds the 16-decision term of its corner as ``thermal``, read from
  ``model/latch_memory.json``. At ss the model bench now gives a timing margin of 0.217 UI and 21.4 mV a side
  at best on boost code 0 (model, ``signoff sim signoff/lane.toml model --corner ss --samples 0``, extracted
  ctle_stage), against 0.244 UI in the CI run of 4b56cac before the term. ``make latch-memory`` writes that file from the five logs, and the model fails on
  a corner that the file lacks. The crossings of ``make crossed`` are not in the file, so their model step
  fails until the deck is run there. The temperature sweep uses the term of the corner at every temperature.
- At slow_cold the deck's device check reads 0.489 V of forward V_BC on a slave's tail (``xs4.xqt``), the latch
  tails of ``crossed_latch_tail``. Every run prints the temperature limiter's NaN message once at the first
  operating point with self-heating on, and then converges, as in ``self_heating``.


Offset bench with the loop
--------------------------

- With the loop in place the front end's output sits within a few mV of zero, so the odd summer's input sits near
  the odd master's threshold and the odd master decided on noise. Its decisions reach the even summer output
  through the h1 tap's 0.45 mV at code 0, and tt sample 17 stopped on the flat check with the summer output
  alternating by 1.3 mV (CI run of fb512f0). The bench now holds the odd path's trim at the top code, which keeps
  the odd master on one decision (the flat readings of that sample then agree within 5 µV).
- The front-end probe's ac sweep starts at 0 Hz. A switch across the loop's low-pass output, which ngspice takes
  as open in ac, and 1 F, which is open at 0 Hz, left the loop closed at that point, so every pulse from the ac
  lost its DC level and the model's margin fell below zero at every corner in the same CI run. The ac decks now
  hold the loop with 1 kH and 1 F, which short it at 0 Hz and above.
- That CI run took 211.9 CPU minutes, 4,823 CPU s of them in the offset bench at tt and ss. Every sample now
  calibrates, so each runs its trimmed clocked run, and 9 and 16 raw ramps at tt and ss were widened because the
  clocked threshold lay beyond ±5 mV of the tracking master's. The raw ramp now crosses ±8 mV in 12 cycles (1.3 mV a
  cycle against 1 mV), the held-loop operating point is taken in the staircase's own ngspice run before its
  transient, and the clocked runs are left out where neither offset row binds (ff, slow_cold, fast_hot), where
  they gave a nominal raw offset that no row judged.
- The CI run of 131eb76 took 193.2 CPU minutes and met every locked row but ``offset_raw`` at ss, but two planted
  faults were not caught. The PRBS31 case wrote numpy booleans into its result when it failed, so the logic bench
  under ``lms_sign`` stopped with an error in place of counting a failure; the case now writes plain values. Under
  ``boost_reference`` the peaking deck lost code 2's operating point at ss at the bias cell's Widlar device, where
  the unpatched deck converges only with gmin steps a hundred times apart and the patched one only without them.
  10 MΩ beside each of the deck's ideal 100 µA references gives that diode's node a path while the operating
  point is stepped (0.08 µA), and both decks then converge at every code (the patched one gives 10.72 dB at code
  0 at ss, ``signoff sim`` on a patched copy).
- With both mends the CI run of 5f774fb took 195.6 CPU minutes (4,442 CPU s in the offset bench's 42 runs at tt
  and ss, 149 at the other three corners, and 313 in the trim_lsb fault), caught all three planted faults, and left
  only ``offset_raw`` open (34.7 mV worst at ss).
- The raw offset left at ss is the slicer's own. Two instances in the summer's data pair and in the master
  latch's track, dummy and regeneration pairs (branch h-exp, b7e5840, not merged) took the summer's share at ss
  from 11.4 to 7.6 mV rms and the latch's from 12.7 to 5.9 mV rms, and the worst raw offset of the 17 samples that
  gave one to 26.1 mV (``signoff sim signoff/lane.toml offset --corner ss`` on that branch). Three samples stopped
  on the staircase's 20 µV settling checks, because the larger pairs settle more slowly, and the lane with the
  larger devices was not run, so the change is not taken yet.


Front-end load and the output buffer
------------------------------------

The front end drives the three summers through ``ctle_buffer``, a degenerated pair on the ctle line between
stage 2's outputs and ``fep``/``fen``. Stage 2's outputs are loop nodes, because Gf senses them, so whatever
they drive sets part of the loop's R·C.

- The peaking deck loaded the front end with a copy of one summer's data pair, its bases straight on the
  output, while the lane hangs three summers and 12 fF of route there. Each summer's input is its level-shift
  divider, the 10 µm MIM bypass in series with the small MIM and the data pair's base. An ac probe of the three
  slicers read 68 fF a side at 5 GHz (differential, ss), against about 12 fF for the copy pair. With the lane's
  load the loop's peak moved from 4.47 to 3.98 GHz, and boost at code 7 fell to 8.05 dB at ss and 8.07 dB at
  slow_cold (−2.60 and −2.13 dB at code 0), against 13.10 and 12.87 dB on the copy pair (peaking deck loaded as
  rx_lane, extracted stage, selft=1, before the buffer).
- The peaking deck now loads the front end as rx_lane does: the three slicers with their trim, tap and dLev DACs
  and two clock buffers on a static clock, and the 12 fF route.
- Removing stage 2's output cross capacitor was not taken. It gives each output about 48 fF differentially,
  less than the summers add, and stage 1, drawn from the same cell, would need the capacitor back on its own
  outputs. Smaller summer dividers save only the bottom MIM, about 9 of the 23 fF a summer.
- ``ctle_buffer`` puts one degenerated npn13G2 pair on each stage-2 output, close to the copy pair that the stage
  was sized for. Its 110 Ω loads put the output pole near 16 GHz on the summers, and 54 fF across its
  degeneration puts a zero on that pole, so it is flat to 5 GHz (−0.89 dB at 10 MHz and −0.93 dB at 5 GHz at
  ss). 2, 3 and 4 µm capacitors left 0.3 to 0.4 dB of roll-off at 5 GHz and 12.46 to 12.53 dB at code 7 at ss,
  and 8 µm peaked by 0.5 dB, which put code 0 at 2.63 dB at slow_cold. The buffer draws 3.77 mA (9.4 mW at tt, metered in the tt lane of the CI run of 1e4eb70).
- The buffer's outputs sit about 0.1 V above its inputs, so its pair keeps a forward V_BC near 0.25 V at full
  swing. The summers' dividers therefore shift by 0.25 V in place of 0.15 V (10k over 82k, 3.3 µm bottom MIM),
  and the data pairs' bases stay where they were, within 4 mV at ss and 32 mV lower at slow_cold.
- With the slicers' DACs in the deck, gmin stepping with the npn13G2's self-heating on sent the bias cell's Widlar
  diode to NaN at ff and fast_hot, and the operating point then failed by every method. Source stepping from a
  0.8 V nodeset on iref converged at ff and failed at tt. With self-heating off, as the lane and its probes run,
  dynamic gmin stepping converges at all five corners, so the peaking bench is now a command bench
  (``benches/peaking.py``) that runs the same deck on the lane's model header. Each operating point takes about
  1,000 iterations of dynamic gmin stepping, and the DACs' 406 MOSFETs double the cost of each, so the deck takes
  113 to 186 CPU s a corner against about 40 s on the copy pair.
- The first divider for the 0.25 V shift, 10k over 82k, raised the data pair's base node from 0.85 to 1.5 ns, and
  every mismatch sample at ss stopped on the offset bench's 20 µV settling check after the return from trim code
  31 (24 to 34 µV). 6k over 47k keeps 0.85 ns, and each divider draws 44 µA from the buffer.
- ngspice draws mismatch in netlist order, so the buffer's devices give every device after them, the slicers'
  among them, another draw, and the 20 samples at tt and ss are a new set. On it ss sample 12 (latch regeneration
  pair +39 %) gave 8.59 mV after trim. Its clocked threshold moved 8.6 mV between codes 0 and −15, which the
  bench's search did not see, because it is made on the static staircase and the threshold at code 0. rx_cal in
  the lane decides on the clocked latch, so where the trimmed run misses by more than a trim step the bench now
  takes the threshold as linear in the code between its two runs, searches once more and runs the new code:
  code −12 and 2.96 mV. Sample 14 (summer data pair −38 %) gives the worst raw offset at ss, 49.7 mV
  (``signoff sim signoff/lane.toml offset --corner ss``, extracted stage).
- With a 3.3 µm bottom MIM the divider's bypassed ratio sat 7.8 % above its DC ratio at ss, where the data pair's
  base loads the divider most (0.79 at DC against 0.85 at tt). An input step then left a tail of about 0.9 ns at
  the summer output, the DFE-loop probe read 2.01 % of the h1 step unsettled for a 16 mV decision at ss, the
  model took 17.56 mV of latch sensitivity, and its margin at ss fell to −0.037 UI (CI run of 21efe52). A 3.6 µm
  MIM keeps the bypassed ratio within 6 % of the DC ratio at every corner (+5.9 % at ss, as the former divider
  had there). The probe then reads 0.96 mV at ss and the model 0.169 UI at code 0 (``signoff sim
  signoff/lane.toml model --corner ss``, extracted stage).
- In the CI run of 1e4eb70 (extracted stage, schematic buffer) the peaking bench gives 13.61 and 13.44 dB at code 7
  and 1.93 and 2.33 dB at code 0 at ss and slow_cold, a smallest step of 1.23 dB and a worst phase margin of
  50.1°. The lane carries PRBS7 with no error at the five corners (178 to 182 bits), with an eye of 149.0 and
  158.3 mV and 0.804 and 0.814 UI at ss and slow_cold and 21.07 pJ/bit at tt, and the model's margin is 0.169 UI
  at ss. The ss margin was 0.203 UI on the loaded front end without the buffer. Code 0 now has the peaking that
  the stage was sized for, and its larger pre-cursor is what the margin gives up.
- The peaking bench took 824 CPU s at the five corners in that run (298 s at fast_hot, where every operating
  point fell back from dynamic to true gmin stepping) against 40 to 50 s a corner for the lighter deck, and the whole of
  ``.ci/run`` 232 CPU minutes against the 200 budgeted. The model bench's front-end probe took 272 CPU s at
  fast_hot against 66 to 141 s elsewhere for the same fallback, and the offset bench's new sample set 5,121 CPU s
  against 4,591. Open, see the README's run-time section.

