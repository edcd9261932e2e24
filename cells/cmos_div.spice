* CMOS divide by four

.subckt cmos_div ck out312 vddl gnd
* Hand-written static flip-flops replace the kit's sg13g2_dfrbpq_1, whose 32 PSP devices
* made the lane too slow to simulate.

* invert the clock
xmnck ckb ck gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpck ckb ck vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* count through all four states on the rising edge
* The second flip-flop's output, inverted, feeds the first, which makes a two-stage Johnson
* counter. It has no unused state, so it divides from any start state without a reset.
xmnf1mt f1_m ckb out312 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpf1mt f1_m ck out312 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnf1m f1_mb f1_m gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpf1m f1_mb f1_m vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnf1mk f1_m f1_mb gnd gnd sg13_lv_nmos w=0.15u l=1u    $ weak, so that a minimum gate overrides it at ss
xmpf1mk f1_m f1_mb vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnf1st f1_s ck f1_mb gnd sg13_lv_nmos w=0.15u l=0.13u
xmpf1st f1_s ckb f1_mb vddl sg13_lv_pmos w=0.15u l=0.13u
xmnf1s f1_sb f1_s gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpf1s f1_sb f1_s vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnf1sk f1_s f1_sb gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpf1sk f1_s f1_sb vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnf2mt f2_m ckb f1_sb gnd sg13_lv_nmos w=0.15u l=0.13u
xmpf2mt f2_m ck f1_sb vddl sg13_lv_pmos w=0.15u l=0.13u
xmnf2m f2_mb f2_m gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpf2m f2_mb f2_m vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnf2mk f2_m f2_mb gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpf2mk f2_m f2_mb vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnf2st f2_s ck f2_mb gnd sg13_lv_nmos w=0.15u l=0.13u
xmpf2st f2_s ckb f2_mb vddl sg13_lv_pmos w=0.15u l=0.13u
xmnf2s f2_sb f2_s gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpf2s f2_sb f2_s vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnf2sk f2_s f2_sb gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpf2sk f2_s f2_sb vddl vddl sg13_lv_pmos w=0.15u l=1u

* drive the word clock
* The word clock also closes the counter loop, so that every gate in the loop takes its data
* from a driven node and never from a storage node held only by its keeper.
xmno out312 f2_sb gnd gnd sg13_lv_nmos w=0.3u l=0.13u    $ word clock leaves the cell
xmpo out312 f2_sb vddl vddl sg13_lv_pmos w=0.6u l=0.13u
.ends
