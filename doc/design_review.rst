Design review
=============

The plan of the lane was reviewed before design work. Each finding below came with a failing case, and each
has a fix in the design and a test or run that covers it. A row marked *pending* names the part that will
bring its test. The same table is kept for later changes to the architecture.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With fixed tails, Gm·R moves by 1.11 to 1.43 from ss to ff, so code 7 reaches a loop gain of 3.5 to 4.5
       at ff and only 22 to 34 degrees of phase margin, while ss needs L ≥ 3.14 for 12 dB.
     - serious
     - A ΔV_BE/R core in ``bias`` feeds G2, G3, Gf and ``boost_dac``, so that L depends on ratios. A fixed part
       plus three bits spans L ≈ 1.5 to 3.0.
     - ``peaking`` bench at tt, ss and ff (``make peaking CORNER=...``): phase margin 52.9°, 45.5° and 54.6° at
       the worst code, boost 12.93 and 2.20 dB at ss. The crossed corners found 29.4° at ff, 105 °C and low
       supply, and the code span was cut to hold 37.8° there. ``make budget`` gives L 1.45 to 2.81 and stage 1's
       margin within 1.5° of the ideal three-pole margin at every code and corner. ``make sweep-temp`` gives 39.7°
       at ff, 105 °C (a run voided by a range warning) and 42.7° at tt, 105 °C. The fault ``boost_reference``
       (boost reference doubled in ``bias``) fails ``boost_bottom``: 11.07 dB at code 0 against 3 dB at ss
       (peaking deck on a patched copy, extracted stage). Before it was aimed at the peaking deck it failed
       ``timing_margin`` at tt and ss, 0.093 and −0.086 UI (model bench).
   * - R2
     - G1's emitter sits two V_BE below the input, so G1 has V_CE ≈ 1.7 V at rest and 2.0 V at full swing at ff.
     - serious
     - G1 gets a common-base cascode outside the loop, and the G1 node and Gf stay at vcc − 0.3 V.
     - ``make limits CORNER=ff``: stress decks with codes at zero and full scale and an 800 mVppd long run
       through the channel, worst V_CE 1.488 V and forward V_BC 0.19 V in ``ctle_stage``, no range warning. The
       lane bench runs at ff with no range warning.
   * - R3
     - With the summer's data pair off during calibration, the followers, G1 pairs and the summer pair are
       outside the loop, 9 to 20 mV worst case against 6 mV.
     - serious
     - ``cal`` steers stage 1's G1 tail into a matched pair on one bias, so everything after G1 runs as in
       operation. Boost is set before calibration, and a boost write recalibrates.
     - The logic bench's case ``boost_write_recalibrates`` passes. The ``offset`` bench runs, and the rows fail:
       see L9 and the findings below. The planted fault ``trim_lsb`` (trim DAC bit 0 at twice its weight) moves
       the largest trim step to 3.36 to 3.77 mV, so ``trim_step`` fails at every corner (offset bench, nominal
       sample).
   * - R4
     - Subtracting offset, sensitivity and noise once from the whole eye, and timing at zero height, gives
       0.27 UI where the parabolic eye gives 0.03 UI.
     - serious
     - Each half of the eye is budgeted at the decision level, and the timing margin is the width of the 1e-12
       contour at the offset-shifted threshold, less jitter, duty error and skew.
     - ``tests/test_pda.py``: a synthetic eye with a hand-worked margin fails if any of its eight terms is taken
       at twice or half its value. ``model.timing_margin_ui`` at every corner (0.314 UI at ss).
   * - R5
     - The h1 tap reaches only 88 % at the receiving latch's sampling instant, a residual of 14 to 28 mV.
     - serious
     - The summer is built for ≥ 14 GHz on low loads and the tap is ≥ 98 % settled at the sampling instant.
     - The slicer probe of the model bench: 0.34, 0.24 and 0.61 % of h1 unsettled at tt, ss and ff, carried in
       the model. ``lane.eye_height_mv`` at ss: 162.5 mV.
   * - R6
     - Calibration and LMS that decide on the next word after a code change see the old code, so the
       trimmed offset ends at 25 to 37 mV and h1 cycles by ±3.5 codes.
     - serious
     - The code-to-q delay is measured on transistors and put in the bit-by-bit model, and ``rx_cal`` and
       ``rx_lms`` discard a register-set number of words after each change.
     - The slicer probe measures the code-to-q delay (9.1, 9.8 and 8.6 ns at tt, ss and ff) and the bit-by-bit
       model applies it. The logic bench runs every case at that delay and one word more, and the discard count
       resets to 8 words. ``tests/rtl/lms_cases.py`` shows h1 wandering with too short a discard.
   * - R7
     - The model's best phase is a time at the summer output, but the bench delays the clock source, and
       ``clk_buf`` adds 12 to 20 ps before the latch.
     - serious
     - The lane bench measures the clock insertion delay (bench source to the latch's effective sampling
       instant, by a data step swept against the clock) and sets the bench clock to the model phase less it.
     - The lane bench places its clock by the model's best phase less the measured insertion delay, and prints
       where each eye is centred against the sampling instant (+8 to +9 ps at tt).
   * - R8
     - DAC outputs on CML nodes put sg13_lv drains at 1.67 to 2.47 V, above the kit's 1.6 V.
     - serious
     - Every DAC output that can rise above vddl is cascoded by an npn13G2.
     - ``make limits CORNER=ff`` at full-scale codes: worst sg13_lv voltage 1.41 V in ``dlev_dac``, 1.40 V in
       ``trim_dac`` and 1.27 V in ``tap_dac``, no range warning.
   * - R9
     - Tap bases at vcc forward-bias the summer's tap pair by 0.35 to 0.5 V at the linear limit and with dLev.
     - moderate
     - The tap pairs are driven through followers, dLev stops at 200 mV, and the error summer's load current
       is fixed.
     - ``make limits CORNER=ff`` and ``CORNER=ss`` with h1 and dLev at zero and full scale: worst forward V_BC
       0.13 V in the summer at ff and 0.29 V in ``cml_latch`` at ss, no range warning.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - case
     - failing case
     - state
   * - 1
     - A swapped or late error stream passes every row, because only data bits are compared.
     - Built. The lane bench maps each error bit to its even sampling instant and counts the error decisions
       that disagree with the even summer output less dLev where they differ by more than 10 mV: 0 of 103 at tt
       and ss, 0 of 104 at ff (row ``error_path``). On the tt record, the error streams shifted one slot late
       give 43 of 85 mismatches.
   * - 2
     - The timing from ``cmos_deser`` to ``rx_core`` is not defined, so the flow's slack can pass on default
       input delays while the word is corrupted.
     - ``rx_gearbox`` captures ``q`` on the falling edge of ``ck312``. Its unit test fails three of four cases
       when the capture moves to the rising edge. ``flow/rx_core.sdc`` times ``q`` against ``ck312`` with the
       deserialiser's clock-to-q measured on its schematic (608.4 ps at ss, 522.1 ps at ff), and the routed
       ``rx_core`` captures it with 1.06 ns of setup slack at slow and 1.89 ns of hold slack at fast (OpenSTA on the
       routed layout and its SPEF from ``make flow``, one corner's Liberty at a time).
   * - 3
     - A sign-and-magnitude DAC under a two's-complement search leaves 15 mV of offset.
     - The offset bench applies the code that ``rx_cal``'s own RTL finds in Icarus on each sample's transistor
       response (two's complement, positive raises outp − outn).
   * - 4
     - Calibration trims the substitute pair, and the live G1 pair and the followers are left out.
     - The offset bench measures ``trimmed_mv`` with ``cal`` released, in a clocked run, with mismatch in every
       device. ``rx_core`` calibrates the live path with the far end idle by default (see L9).

Findings on the first lane
--------------------------

The landed lane and the plan of the work that followed were read once more. Each finding below has its failing
case, its fix and the run or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - At ff the stage-1 input follower's tail reaches V_CE 1.601 V through the channel, and the range warning
       voids every ff run.
     - serious
     - A series rppd in each follower tail's collector (0.23 V in the input followers, 0.15 V in Gf's), common-
       mode resistors on the G1 and G2 loads, and a cascode base that tracks temperature.
     - ``make limits CORNER=ff``: 1.488 V and 0.19 V worst in ``ctle_stage``. The lane at ff: 246 bits, no
       error, no range warning.
   * - L2
     - The return-loss deck drove a stand-in of the input followers on a bench bias whose own npn13G2 exceed
       V_CE 1.6 V.
     - serious
     - ``benches/rl.sp`` runs the real ``rx_frontend`` and ``bias`` cells with a summer load, at codes 0 and 7.
     - ``make rl``: 15.28, 14.45 and 15.40 dB at tt, ss and ff, no range warning.
   * - L3
     - The lane bench does not count the error path.
     - serious
     - As case 1 above.
     - Row ``error_path`` in ``signoff/lane.toml``, with tests in ``tests/test_lane_timing.py``.
   * - L4
     - The lane runs with the npn13G2's self-heating off and the difference is not measured.
     - moderate
     - Two more attempts with self-heating on failed (see the design notes). The difference was measured on
       short benches.
     - Summer-output pulse at code 0: 104.0 against 107.9 mV main cursor at tt, 122.2 against 124.7 mV at ss.
       Latch regeneration at ss: 27.5 against 26.9 ps. Listed as ``self_heating``.
   * - L5
     - ``cml_latch`` resolves 5 mV in 39 ps at tt against 25 ps at ss, and the model's 5 mV is not the latch's.
     - moderate
     - The latch's C_BC dummies are cut to one emitter, which removed a 2.2 to 3.2 mV decision memory. The model
       takes the sensitivity from the DFE loop (L11).
     - ``benches/latch.sp`` on the lane's ``bias`` cell: 18.6 ps at tt and 13.9 ps at ff; at ss, with
       self-heating on, ±5 mV is not resolved, listed as ``latch_regeneration``. The model's margin holds with the
       sensitivity measured in the DFE loop.
   * - L6
     - At ff the boost at code 7 is 6.4 dB and falls at the top codes.
     - moderate
     - The model prints its eye and margin at every code at every corner, and picks code 0 everywhere.
     - ``model.eye_mv_code0`` to ``code7`` at tt, ss and ff. The logic applies code 0 at ff, where the model
       gives 137.6 mV and 0.334 UI. Listed as ``boost_ff``.
   * - L7
     - Five block decks unroll a limit check for every device.
     - moderate
     - ``model/limits.py`` is one tested measurement over every device of a deck. ``benches/decks.py`` runs each
       block deck and reads the voltages that the deck writes to ``limits*.raw``, so the decks hold the stimulus,
       the load and the figures (89 to 464 lines, from up to 1,980). The stress decks of ``benches/stress/`` use
       the same measurement.
     - ``tests/test_limits.py``, ``tests/test_decks.py`` and ``make decks`` (schematic): every deck's devices
       stay within their limits at ss, and all but the summer deck's at tt and ff, where trim_dac's code-step
       glitch is listed as ``trim_dac_code_glitch``. Removing the checks left each deck's own figures unchanged;
       the bench repairs that followed are in the design notes.
   * - L8
     - The pulse is taken at the summer output, which is compressed, so its cursors cannot be summed.
     - serious
     - Pulses are taken at the front-end output from an ac at every code with the channel, checked against one
       transient. The summer is applied as its measured curve to the summed worst levels.
     - ``tests/test_pda.py`` (a compressive curve on the sum), ``model.pulse_check_mv`` (5.0 mV at ss, code 0),
       and ``lane.model_eye_error_pct``: 7.5, 3.3 and 10.7 % at tt, ss and ff.
   * - L9
     - Calibration on the substitute pair leaves the followers, the live G1 pair and the dummy outside the loop.
     - serious
     - ``rx_core`` calibrates the live path with the far end idle (``cal_mode`` 0, ``far_idle`` asserted). The
       substitute pair remains as ``cal_mode`` 1.
     - Offset bench on four tt samples: trimmed 0.46, 1.09, 0.45 and 0.55 mV in ``cal_mode`` 0 against 6.2, 8.5,
       7.7 and 14.2 mV in ``cal_mode`` 1.
   * - L10
     - The replay can pass with the checker never locked, and counts over other bits than the lane's.
     - moderate
     - The replay must lock and compare at least 80 bits, and reports which slots it compared, so that the lane
       sets its own count over exactly those bits. The checker locks on its first self-consistent word.
     - Rows ``replay_locked``, ``replay_bits`` and ``replay_agreement``: 185 bits, 0 errors, difference 0 at every
       corner. The logic bench's replay of the groups swapped fails, as it must.
   * - L11
     - The latch's sensitivity against its half period hides the real limit set by the DFE loop.
     - moderate
     - The slicer probe sweeps the master's input in a DFE-loop transient and takes the smallest input whose h1
       tap is still 98 % settled at the opposite latch's next sampling instant.
     - 5.88, 1.76 and 0.85 mV at tt, ss and ff in the model bench's runs, in the model's budget. At tt the
       figure is set by the tap's overshoot at the 98 % bound, so it moves with small changes (listed as
       ``tap_settling``).
   * - L12
     - Operating points cannot show the latch's dynamic offset.
     - moderate
     - The offset bench and the slicer probe take each latch's threshold from a clocked run with a slow ramp.
     - The clocked threshold differs from the tracking one by 5.1 mV rms at tt and 7.9 mV at ss, and the search
       uses the clocked one.
   * - L13
     - The equaliser leaves a long tail that one DFE tap cannot cancel.
     - serious
     - A branch of 19 kΩ and 31 fF across a longer G1 degeneration lowers the gain below 0.1 GHz by 1.8 dB.
     - ``model.timing_margin_ui`` at code 0: 0.317, 0.314 and 0.334 UI at tt, ss and ff, where every
       code's margin was closed before (−0.086 UI at ss).
   * - L14
     - The eye width ignores the latch threshold, and a fixed settling time lets unsent slots into the count.
     - serious
     - The width is taken at the latch threshold, and only slots whose bit was sent, placed from the phase and
       the measured latency, are compared.
     - ``tests/test_measure.py`` (a case where the two widths differ, a closed eye) and
       ``tests/test_lane_timing.py`` (a longer channel).

Findings met while closing the corners
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - N1
     - The raw offset at the latch input is 109.8 mV and 117.3 mV for the worst of 20 samples at tt and ss, and
       several samples fail calibration. The kit draws npn13G2 mismatch once per instance whatever its emitter
       count, and the Gf translinear cells pass theirs on with a gain near 23.
     - serious
     - Three mends were tried (see the design notes), none within the other rows. An offset cancellation loop or
       a front-end trim needs an architecture review.
     - Offset bench at tt and ss, listed as ``offset_raw`` and ``offset_trimmed``.
   * - N2
     - The front end's noise at the summer output is 3.9 to 4.5 mV rms against the 1 mV of the plan.
     - serious
     - None adopted: the margin row is met with the measured noise, and the quieter stage studied costs the ss
       code-0 boost.
     - ``model.timing_margin_ui`` with the measured noise. Listed as ``frontend_noise``.

Findings on the drawn peaking stage
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The followers and G1 were one device a side, so they could only be mirrored about the axis, not placed in
       common centroid.
     - moderate
     - Each is two units a side, placed ABBA.
     - LVS in ``signoff run signoff/ctle_stage.toml``, and ``tests/test_layout.py`` (every device placed once).
   * - S2
     - The first wiring left the differential halves 3.5 fF (outp, outn) and 12 fF (e1p, e1n) apart, and joined
       nodes in anti-phase across a gain cell with 4.4 to 5.2 fF.
     - moderate
     - Each pair runs on adjacent tracks of equal length between gnd shields, with wider gaps beside the loop
       nodes.
     - The extraction (``signoff extract signoff/ctle_stage.toml ctle_stage``), and ``tests/test_layout.py`` (pair
       adjacency, shields, mirrored spans).
   * - S3
     - On the extracted stage the code-0 boost at ss was 3.98 dB against 3 dB, from 34 to 35 fF on G1's and Gf's
       emitter nodes.
     - serious
     - The NMOS tails sit next to the emitters, and those nets stay in one channel.
     - Peaking deck at ss on the extracted stage (``boost_bottom``), and ``tests/test_layout.py`` (the emitter nets
       stay in one channel).
   * - S4
     - With short emitters, the loop nodes' 13 to 16 fF of wiring left 7.15 dB of boost at code 7 at ss against
       12 dB.
     - serious
     - The load capacitors are sized with the drawn wiring (4.0 µm in place of 4.5 µm).
     - Peaking deck at ss on the extracted stage (``boost_top``), and the stage's own row ``stage_boost``.
   * - S5
     - The rppd bodies extract as nodes that only capacitors reach, and the operating point took about 20 times
       longer.
     - minor
     - A 1e12 Ω shunt on every node in both configurations.
     - The peaking deck at ss gives the same figures within 0.01 dB with and without it.

Findings on the drawn lane
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - CI cost about 7.6 CPU hours: the offset bench 186 CPU minutes, the lane bench about 42 a corner, the
       model bench 11 to 19 a corner, the flow 44, and the faults reran the model and offset benches at every
       corner. The budget is 200 CPU minutes for the whole of ``.ci/run`` with five corners.
     - serious
     - The lane sends the bits that its compared and replayed floors need (244 at tt) and factors with KLU; the
       probes start the C_BC dummies off and characterise the reset boost code alone; the offset bench runs
       narrow ramps at an 8 ps step and tips its latches with a bench current; the flow derates Metal2 in
       global routing; the boost_reference fault judges ``boost_bottom``, a row of two corners on the peaking
       deck, in place of the model's margin at five. Every bench prints its CPU time.
     - The CI run of 4b56cac on a clean clone with an empty HOME (``/usr/bin/time -v bash .ci/run``): 196.5 CPU
       minutes (user plus system) and 31.8 minutes of wall time on 8 cores, by bench and corner in the README.
   * - D2
     - Wall-clock limits of the project's own (run_retried's 40 minutes) failed runs that a loaded machine
       only slowed.
     - serious
     - Every ngspice run ends by its own counts; the benches hold no time-out.
     - ``tests/test_lane_bits.py::test_ngspice_runs_have_no_wall_clock_limit``.
   * - D3
     - The lane failed between its three corners: latch tails forward-biased at slow, cold and low supply, the
       h1 tap unsettled there, the bias helper and the DAC cascodes past V_CE 1.6 V at fast, hot and high
       supply.
     - serious
     - slow_cold and fast_hot are locked corners. The tails follow a replica of the load resistor, the bias
       helpers have tracking bleeds, the DAC cascodes sit one V_BE above vddl, and tap_dac's cascode stays
       saturated (design notes: Fast, hot end and swings; DAC cascodes and the trim glitch; h1 tap settling).
       The latch tails at slow_cold are still open (``crossed_latch_tail``), and so is stage 1's G1 at 0.317 V
       of forward V_BC at fast_hot (``fast_hot_g1_forward``).
     - ``signoff run signoff/lane.toml`` of this change at the five corners: PRBS7 with no error at every
       corner (178 to 182 bits compared), the DFE loop within 0.81 to 0.94 % of its h1 at every corner.
       ``make limits`` and ``make decks`` at the five corners: V_CE at most 1.489 V and sg13_lv at most
       1.538 V, and no reading over a limit but the two listed.
   * - D4
     - At ss and boost 0 the h1 tap ran at code 26 of 31.
     - serious
     - The tap is given room (tap_dac's cascode, the summer's level shift), and rx_seq is unchanged: the
       trained h1 codes are 13, 25, 13, 24 and 11 of 31 at tt, ss, ff, slow_cold and fast_hot, and the tap
       reaches 110.6 mV at slow_cold and 114.4 mV at ss.
     - Lane bench of ``signoff run signoff/lane.toml`` at the five corners (trained codes and the DAC-levels
       probe, schematic DACs on the extracted front end).
   * - D5
     - Boost at code 0 moves from 2.1 dB at ss to 5.9 dB at tt and 7.2 dB at ff.
     - moderate
     - Not fixed. Moving each part of the kit's corner alone shows that the bottom code follows the stage's R·C
       (rppd sheet, MIM capacitance and HBT corner), not its loop gain, which holds within 1.38 to 1.52 at code
       0; a boost reference that followed the rppd sheet was tried and left out (design notes: Boost over
       corners and the drawn loop's margin). Listed as ``boost_ff``.
     - Peaking deck at the five corners, extracted stage.
   * - D6
     - The channel model's bridged-T sections returned their shunt branches to ground, so 5.3 mA of the
       termination's 10.4 mA left through the channel at tt, and the pads sat 0.26 V below vcc.
     - moderate
     - The shunt branches of both conductors return to one node in each loss section, which carries no DC to
       ground. The channel's reference port is no longer named ``gnd``, which ngspice ties to ground.
     - ``tests/test_channel.py``: the operating point between the driver and the termination sends under 1 µA to
       ground with the pads 193.8 mV below vcc (5.30 mA and 260.1 mV before), and Sdd21 stays within 0.1 dB of the
       RLGC reference to 10 GHz. Lane bench of ``signoff run signoff/lane.toml`` of this change: pads 0.184 to
       0.204 V below vcc at the five corners.
   * - D7
     - benches/lane.py, model.py, probe_frontend.py, probe_slicer.py, logic.py and train.py imported each other
       in a circle, and model/plots.py imported benches.lane.
     - minor
     - The helpers that the probes took from the lane bench moved down: the sampling helpers (best phase,
       insertion delay) to ``benches/sampling.py``, the pulse helpers to ``model/pulse.py``, the plots to
       ``benches/plots.py``, and the datasheet generator among the benches whose outputs it reads.
     - ``tests/test_layers.py``: no circle over benches/ and model/ (with a planted circle that the finder finds),
       no model module imports a bench, and the probes stand below the benches that run them.
   * - D8
     - The offset before trim was set by the peaking stages' Gf cells, which carry their mismatch to the latch
       with a gain near 23, so 6 of 20 samples at tt and ss could not be calibrated.
     - serious
     - ``cells/offset_loop.spice`` senses the front-end output through a low-pass and sinks a current from each
       side of the net between the stages through an expansive mirror, so the stages' offset falls to the loop's
       own while the net keeps its common mode (design notes: Offset canceller). The benches that start from a
       static input hold its low-pass at zero difference with a bench switch, and the offset bench prints each
       sample with the loop held. The raw offset at ss is still set by the slicer's own mismatch, which the
       loop's sense point cannot reach (``offset_raw`` in the pending list).
     - Offset bench of ``signoff run signoff/lane.toml`` in the CI run of 5f774fb (extracted stages): every sample
       calibrates at tt and ss; worst raw offset 25.6 mV at tt and 34.7 mV at ss (2 of 20 over 30 mV), worst
       trimmed 0.97 and 2.00 mV; without the loop's correction the worst would be 129.5 and 143.4 mV. Peaking deck
       of the same run: the loop's corner 83 to 192 kHz at code 0 and its 10 MHz gain within 0.08 dB. ``make
       decks DECKS=offset_loop`` at the five corners (schematic).
   * - D10
     - With the npn13G2's self-heating on (selft=1, the kit's default), cml_latch did not resolve ±5 mV at ss
       after a held decision, while the lane and the model run with selft=0 and the voltage budget held no
       thermal term.
     - moderate
     - ``benches/latch_memory.sp`` measures the master's smallest input that reaches 150 mV within 25 ps of its
       sampling edge after 1, 4 and 16 equal decisions of the other sign, with self-heating on and off. The
       difference after 16 decisions is 2.25 to 2.5 mV, under the 5 mV that would call for a mend, and the
       model's voltage budget carries it per corner as ``thermal`` from ``model/latch_memory.json``. A copy with
       Nx=2 pairs gave 2.0 mV at ss but regenerated more slowly and was not taken (design notes: Latch thermal
       memory).
     - ``make decks DECKS=latch_memory CORNER=C`` at the five corners, schematic: 2.50, 2.50, 2.50, 2.25 and
       2.50 mV at tt, ss, ff, slow_cold and fast_hot (±0.25 mV), 287 to 368 CPU s a corner. ``make
       latch-memory`` writes the table, and ``tests/test_latch_memory.py`` and ``tests/test_pda.py`` test it and
       the budget term. The model bench at ss with the term: 0.217 UI (``signoff sim signoff/lane.toml model
       --corner ss --samples 0``).
   * - D11
     - The phase-margin row was judged on schematic copies of each loop, without the drawn wiring.
     - moderate
     - The peaking deck opens each stage's loop on the drawn stage itself, with 1 F across Gf's output pair, and
       takes one plus the loop gain from the closed and opened responses (Blackman's formula), so the margin
       carries the extracted wiring. The row reads that figure; the copies print theirs beside it as
       ``phase_margin_copy_min_deg``.
     - Peaking deck of ``signoff run signoff/lane.toml`` of this change, worst code and stage, drawn loop and
       copies: 55.2 and 54.0° at tt, 51.2 and 50.8° at ss, 58.0 and 56.5° at ff, 53.5 and 52.7° at
       slow_cold, 55.3 and 54.0° at fast_hot (extracted stage).
   * - D12
     - ``make lane`` and ``make test`` needed Python packages that only ``.ci/run`` installed.
     - moderate
     - Every make target that runs Python depends on ``build/requirements.stamp``, which runs pip on
       ``requirements.txt`` when the file is newer. ``.ci/run`` calls ``make test`` without a pip line of its own.
     - ``make build`` with the Python of an empty venv (``PYTHON=...``) installs the packages and builds, and
       ``make -n test`` shows pip only while the stamp is missing or older than ``requirements.txt``.
   * - D13
     - Three summers load stage 2's loop outputs: code 7 gave 8.05 dB at ss.
     - serious
     - ``ctle_buffer`` drives the summers.
     - Peaking bench loaded as rx_lane, CI run of 1e4eb70: 13.61 and 13.44 dB at ss and slow_cold.
