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
     - ``peaking`` bench at tt, ss and ff (``make peaking CORNER=...``), present: phase margin 44.2°, 37.2° and
       45.7° at the worst code, boost 13.9 and 0.18 dB at ss. ``make budget`` and ``make sweep-temp`` are
       pending.
   * - R2
     - G1's emitter sits two V_BE below the input, so G1 has V_CE ≈ 1.7 V at rest and 2.0 V at full swing at ff.
     - serious
     - G1 gets a common-base cascode outside the loop, and the G1 node and Gf stay at vcc − 0.3 V.
     - Every deck runs with ``warn=1``, and the lane bench fails on a range warning (present). The peaking deck
       prints the worst V_CE at each corner. The ff run with codes 0 and 7 and an 800 mVppd long run is pending.
   * - R3
     - With the summer's data pair off during calibration, the followers, G1 pairs and the summer pair are
       outside the loop, 9 to 20 mV worst case against 6 mV.
     - serious
     - ``cal`` steers stage 1's G1 tail into a matched pair on one bias, so everything after G1 runs as in
       operation. Boost is set before calibration, and a boost write recalibrates.
     - ``offset`` bench and the logic case of a boost write: pending (offset bench, logic issue).
   * - R4
     - Subtracting offset, sensitivity and noise once from the whole eye, and timing at zero height, gives
       0.27 UI where the parabolic eye gives 0.03 UI.
     - serious
     - Each half of the eye is budgeted at the decision level, and the timing margin is the width of the 1e-12
       contour at the offset-shifted threshold, less jitter, duty error and skew.
     - Model unit test on a synthetic eye and ``model.timing_margin_ui``: pending (model issue).
   * - R5
     - The h1 tap reaches only 88 % at the receiving latch's sampling instant, a residual of 14 to 28 mV.
     - serious
     - The summer is built for ≥ 14 GHz on low loads and the tap is ≥ 98 % settled at the sampling instant.
     - ``dfe_loop`` deck (``benches/dfe_loop.sp``), present: 102.3 % settled at tt and 101.2 % at ss.
       ``lane.eye_height_mv`` at ss is pending with the slow corner.
   * - R6
     - Calibration and LMS that decide on the next word after a code change see the old code, so the
       trimmed offset ends at 25 to 37 mV and h1 cycles by ±3.5 codes.
     - serious
     - The code-to-q delay is measured on transistors and put in the bit-by-bit model, and ``rx_cal`` and
       ``rx_lms`` discard a register-set number of words after each change.
     - Pending (logic and model issues).
   * - R7
     - The model's best phase is a time at the summer output, but the bench delays the clock source, and
       ``clk_buf`` adds 12 to 20 ps before the latch.
     - serious
     - The lane bench measures the clock insertion delay (bench source to the latch's effective sampling
       instant, by a data step swept against the clock) and sets the bench clock to the model phase less it.
     - Present: the lane bench prints the insertion delay and places its clock by it.
   * - R8
     - DAC outputs on CML nodes put sg13_lv drains at 1.67 to 2.47 V, above the kit's 1.6 V.
     - serious
     - Every DAC output that can rise above vddl is cascoded by an npn13G2.
     - The block benches print the worst sg13_lv ``|V_DS|`` (1.37 V in the summer deck at tt). The ff run at
       full-scale codes is pending.
   * - R9
     - Tap bases at vcc forward-bias the summer's tap pair by 0.35 to 0.5 V at the linear limit and with dLev.
     - moderate
     - The tap pairs are driven through followers, dLev stops at 200 mV, and the error summer's load current
       is fixed.
     - ``summer`` deck, present: worst forward V_BC 0.22 V at tt and 0.18 V at ss with h1 and dLev at zero and
       full scale. ff is pending.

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
     - Not built yet. The measurement exists (``model.measure.error_path_mismatches``, with its tests), but the
       lane bench does not yet map each error bit to its sampling instant, so it does not count the mismatches.
       Listed in ``signoff/pending``.
   * - 2
     - The timing from ``cmos_deser`` to ``rx_core`` is not defined, so the flow's slack can pass on default
       input delays while the word is corrupted.
     - Not built yet. ``rx_gearbox`` will capture ``q`` on the falling edge of ``ck312``, and the flow's input
       delays will come from the deserialiser's measured clock-to-q. Listed in ``signoff/pending``.
   * - 3
     - A sign-and-magnitude DAC under a two's-complement search leaves 15 mV of offset.
     - The format is fixed as two's complement in ``trim_dac`` (positive code raises outp − outn). The offset
       bench that applies ``rx_core``'s own codes is pending with the logic.
   * - 4
     - Calibration trims the substitute pair, and the live G1 pair and the followers are left out.
     - The offset bench must measure ``trimmed_mv`` with ``cal`` released and mismatch in the followers and
       both pairs. Pending with the offset bench.
