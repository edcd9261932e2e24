* CMOS divide by four

.subckt cmos_div ck out312 vddl gnd
* Hand-written C2MOS flip-flops replace the kit's sg13g2_dfrbpq_1, whose 32 PSP devices
* made the lane too slow to simulate.

* invert the clock
xmnck ckb ck gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpck ckb ck vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* count through all four states on the rising edge
* Three inversions round the loop make a two-stage Johnson counter, which has no unused
* state, so it divides from any start state without a reset.
xmpf1ma f1m_p rb vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmpf1mb f1_m ck f1m_p vddl sg13_lv_pmos w=0.3u l=0.13u
xmnf1mb f1_m ckb f1m_n gnd sg13_lv_nmos w=0.15u l=0.13u
xmnf1ma f1m_n rb gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpf1sa f1s_p f1_m vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmpf1sb f1_s ckb f1s_p vddl sg13_lv_pmos w=0.3u l=0.13u
xmnf1sb f1_s ck f1s_n gnd sg13_lv_nmos w=0.15u l=0.13u
xmnf1sa f1s_n f1_m gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmnf1o a f1_s gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpf1o a f1_s vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xcf1 f1_s gnd cap_cmim w=1.2u l=1.2u          $ halves the clock's kick, which took the held node 0.26 V past vddl at ff
xmpf2ma f2m_p a vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmpf2mb f2_m ck f2m_p vddl sg13_lv_pmos w=0.3u l=0.13u
xmnf2mb f2_m ckb f2m_n gnd sg13_lv_nmos w=0.15u l=0.13u
xmnf2ma f2m_n a gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpf2sa f2s_p f2_m vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmpf2sb f2_s ckb f2s_p vddl sg13_lv_pmos w=0.3u l=0.13u
xmnf2sb f2_s ck f2s_n gnd sg13_lv_nmos w=0.15u l=0.13u
xmnf2sa f2s_n f2_m gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmnf2o r f2_s gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpf2o r f2_s vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xcf2 f2_s gnd cap_cmim w=1.2u l=1.2u
xmnrb rb r gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmprb rb r vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* drive the output
xmnb1 ab a gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpb1 ab a vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnb2 out312 ab gnd gnd sg13_lv_nmos w=0.3u l=0.13u    $ word clock leaves the cell
xmpb2 out312 ab vddl vddl sg13_lv_pmos w=0.6u l=0.13u
.ends
