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
- At ff the peaking bench reads 6.4 dB of boost at code 7 and a falling step at the top codes. No row binds
  boost at ff, so this is open.

Slicer and clocks
-----------------

- The master latch was biased by its own slave: the slave's output step reached the master's outputs through the
  track pair's C_BC. An npn13G2 dummy (base tied to emitter) from each data input to the opposite output cancels
  it. The 5 mV regeneration is still 39 ps at tt against the 25 ps budget at ss, which is open.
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

Channel
-------

- A distributed RLGC ladder of 197 segments with skin and dielectric branches took 168 CPU s for 30 ns of
  transient. The loss now sits in 12 constant-resistance bridged-T sections fitted to the RLGC model's S21, with a
  lossless line for the delay, which takes 5.4 CPU s.
- With three or four sections, each section's phase made the bridge impedance unrealisable and the fit missed by
  1 to 4 dB above 5 GHz. Twelve sections hold 0.12 dB to 15 GHz.
- A constant loss tangent is not causal, so the ladder could not follow the reference's phase. The reference uses a
  wideband Debye dielectric, and the two agree within 1°.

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
