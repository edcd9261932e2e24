* Equaliser output buffer

.subckt ctle_buffer inp inn outp outn ibias vcc gnd
* load the outputs
* The outputs sit about 0.1 V above the inputs, so the pair's forward V_BC stays near 0.25 V at full swing.
xrlp vcc outp gnd rppd w=4u l=1.5u           $ 110 ohm puts the pole near 16 GHz on the three summers
xrln vcc outn gnd rppd w=4u l=1.5u

* amplify near 0 dB, split tails
xqp outn inp ep gnd npn13G2 Nx=1             $ one emitter, near the summer pair the stage was sized to drive
xqn outp inn en gnd npn13G2 Nx=1
xre ep en gnd rppd w=2u l=0.8u
xce ep en cap_cmim w=6u l=6u                 $ 54 fF puts the zero on the output pole, flat to 5 GHz

* sink the tails
xrcp ep ctp gnd rppd w=2u l=1u               $ drops 0.25 V so the tails stay under V_CE 1.5 V at fast_hot
xrcn en ctn gnd rppd w=2u l=1u
xqtp ctp ibias etp gnd npn13G2 Nx=1 m=7      $ 1.75 mA a side on the ctle line
xrtp etp gnd gnd rppd w=1u l=2u m=7
xqtn ctn ibias etn gnd npn13G2 Nx=1 m=7
xrtn etn gnd gnd rppd w=1u l=2u m=7
.ends
