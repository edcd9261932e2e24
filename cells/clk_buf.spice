* CML clock buffer

* Output at level K: high one follower V_BE below vcc (about vcc-0.86 V), 240 mV single-ended.
.subckt clk_buf inp inn outp outn ibias vcc gnd

* load the pair
xrlp vcc cp gnd rppd w=1u l=3.5u m=4        $ 240 mV at 1 mA
xrln vcc cn gnd rppd w=1u l=3.5u m=4

* switch the pair
xqp cn inp e gnd npn13G2 Nx=2
xqn cp inn e gnd npn13G2 Nx=2
xrc e ct gnd rppd w=1u l=2u m=2             $ drops 0.29 V so the tail stays under V_CE 1.6 V at ff
xqt ct ibias et gnd npn13G2 Nx=1 m=4
xrt et gnd gnd rppd w=1u l=2u m=4

* follow to level K
xqfp vcc cp outp gnd npn13G2 Nx=2
xqfn vcc cn outn gnd npn13G2 Nx=2
xrcp outp ctp gnd rppd w=1u l=2u m=4        $ drops 0.29 V for the same reason
xrcn outn ctn gnd rppd w=1u l=2u m=4
xqtp ctp ibias etp gnd npn13G2 Nx=1 m=8
xrtp etp gnd gnd rppd w=1u l=2u m=8
xqtn ctn ibias etn gnd npn13G2 Nx=1 m=8
xrtn etn gnd gnd rppd w=1u l=2u m=8
.ends
