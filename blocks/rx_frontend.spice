* Receiver front end

.subckt rx_frontend padp padn outp outn cal b0 b1 b2 ibc ibias ir_boost vddl vcc gnd
* protect and terminate the pads
xpadp padp vcc gnd rx_pad
xpadn padn vcc gnd rx_pad
xterm padp padn vcc gnd rx_term

* route the pads to stage 1
xrwp padp inp gnd rsil w=4u l=1u              $ kit resistor as the short pad route
xrwn padn inn gnd rsil w=4u l=1u
cw_inp inp gnd 10f $ estimated route, 50 um
cw_inn inn gnd 10f $ estimated route, 50 um

* equalise in two stages
xs1 inp inn midp midn cal ibc ifb1 vcc gnd ctle_stage
cw_midp midp gnd 4f $ estimated route, 20 um
cw_midn midn gnd 4f $ estimated route, 20 um
xs2 midp midn out2p out2n gnd ibc ifb2 vcc gnd ctle_stage
cw_out2p out2p gnd 2f $ estimated route, 10 um
cw_out2n out2n gnd 2f $ estimated route, 10 um

* drive the summers
* Stage 2's outputs are loop nodes, and the three summers would add about 70 fF to each. The buffer keeps them
* off the loop.
xbuf out2p out2n outp outn ibc vcc gnd ctle_buffer
cw_outp outp gnd 6f $ estimated route, 30 um
cw_outn outn gnd 6f $ estimated route, 30 um

* cancel the stages' offset
* The loop senses the summers' input and sinks from the net between the stages, which is the lane's own net.
xol outp outn midp midn ibias vcc gnd offset_loop

* set the boost
xdac b0 b1 b2 ir_boost ifb1 ifb2 vddl vcc gnd boost_dac
cw_ifb1 ifb1 gnd 4f $ estimated route, 20 um
cw_ifb2 ifb2 gnd 4f $ estimated route, 20 um
.ends
