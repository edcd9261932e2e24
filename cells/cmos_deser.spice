* CMOS 4:1 deserialiser

.subckt cmos_deser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 ck ck312
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 vddl gnd
* Each bit is caught by a static transmission-gate latch opened for one ck-low phase in four,
* instead of by the kit's sg13g2_dfrbpq_1, whose 32 PSP devices each made the lane too slow
* to simulate. The latches close on the rising edge of ck, mid-bit.

* invert the clock
xmnck ckb ck gnd gnd sg13_lv_nmos w=0.6u l=0.13u    $ drives the phase decode
xmpck ckb ck vddl vddl sg13_lv_pmos w=1.2u l=0.13u

* count the bits of the word
* Two flip-flops copy the word clock one and two ck periods late. Being local and lightly
* loaded, they settle well before ck falls, and their Gray sequence keeps the phase decode
* free of glitches while ck is low. The word clock itself only has to be stable at ck rising.
xmnfamt fa_m ckb ck312 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpfamt fa_m ck ck312 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnfam fa_mb fa_m gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpfam fa_mb fa_m vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnfamk fa_m fa_mb gnd gnd sg13_lv_nmos w=0.15u l=1u    $ weak, so that a minimum gate overrides it at ss
xmpfamk fa_m fa_mb vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnfast ab ck fa_mb gnd sg13_lv_nmos w=0.15u l=0.13u
xmpfast ab ckb fa_mb vddl sg13_lv_pmos w=0.15u l=0.13u
xmnfas a ab gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpfas a ab vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnfask ab a gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpfask ab a vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnfbmt fb_m ckb a gnd sg13_lv_nmos w=0.15u l=0.13u
xmpfbmt fb_m ck a vddl sg13_lv_pmos w=0.15u l=0.13u
xmnfbm fb_mb fb_m gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpfbm fb_mb fb_m vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnfbmk fb_m fb_mb gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpfbmk fb_m fb_mb vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnfbst bb ck fb_mb gnd sg13_lv_nmos w=0.15u l=0.13u
xmpfbst bb ckb fb_mb vddl sg13_lv_pmos w=0.15u l=0.13u
xmnfbs b bb gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpfbs b bb vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnfbsk bb b gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpfbsk bb b vddl vddl sg13_lv_pmos w=0.15u l=1u

* decode the four ck-low phases
* Phase 3 is the ck-low half just after ck312 rises. It catches bit 3 and loads the word.
* Transmission-gate multiplexers steer ckb to one phase and ground to the rest. Unlike stacked
* gates they leave no node that only a device in subthreshold defines, which kept ngspice's
* operating point from converging directly.
xmnbb1t ck_b1 b ckb gnd sg13_lv_nmos w=0.3u l=0.13u
xmpbb1t ck_b1 bb ckb vddl sg13_lv_pmos w=0.3u l=0.13u
xmnbb1g ck_b1 bb gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmnbb0t ck_b0 bb ckb gnd sg13_lv_nmos w=0.9u l=0.13u    $ carries phases 0 and 3
xmpbb0t ck_b0 b ckb vddl sg13_lv_pmos w=0.9u l=0.13u
xmnbb0g ck_b0 b gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmnpp0t p0 a ck_b0 gnd sg13_lv_nmos w=0.30u l=0.13u
xmppp0t p0 ab ck_b0 vddl sg13_lv_pmos w=0.30u l=0.13u
xmnpp0g p0 ab gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmnpb0 pb0 p0 gnd gnd sg13_lv_nmos w=0.30u l=0.13u    $ turns the gates' pmos off soon after the nmos
xmppb0 pb0 p0 vddl vddl sg13_lv_pmos w=0.60u l=0.13u
xmnpp1t p1 a ck_b1 gnd sg13_lv_nmos w=0.30u l=0.13u
xmppp1t p1 ab ck_b1 vddl sg13_lv_pmos w=0.30u l=0.13u
xmnpp1g p1 ab gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmnpb1 pb1 p1 gnd gnd sg13_lv_nmos w=0.30u l=0.13u
xmppb1 pb1 p1 vddl vddl sg13_lv_pmos w=0.60u l=0.13u
xmnpp2t p2 ab ck_b1 gnd sg13_lv_nmos w=0.30u l=0.13u
xmppp2t p2 a ck_b1 vddl sg13_lv_pmos w=0.30u l=0.13u
xmnpp2g p2 a gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmnpb2 pb2 p2 gnd gnd sg13_lv_nmos w=0.30u l=0.13u
xmppb2 pb2 p2 vddl vddl sg13_lv_pmos w=0.60u l=0.13u
xmnpp3t p3 ab ck_b0 gnd sg13_lv_nmos w=0.90u l=0.13u    $ loads all 48 outputs
xmppp3t p3 a ck_b0 vddl sg13_lv_pmos w=0.90u l=0.13u
xmnpp3g p3 a gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmnpb3 pb3 p3 gnd gnd sg13_lv_nmos w=0.90u l=0.13u
xmppb3 pb3 p3 vddl vddl sg13_lv_pmos w=1.80u l=0.13u

* catch stream 0
xmnc0_0t m0_0 p0 d0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc0_0t m0_0 pb0 d0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc0_0 a0_0 m0_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc0_0 a0_0 m0_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc0_0k m0_0 a0_0 gnd gnd sg13_lv_nmos w=0.15u l=1u    $ weak, so that a minimum gate overrides it at ss
xmpc0_0k m0_0 a0_0 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc0_1t m0_1 p1 d0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc0_1t m0_1 pb1 d0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc0_1 a0_1 m0_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc0_1 a0_1 m0_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc0_1k m0_1 a0_1 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc0_1k m0_1 a0_1 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc0_2t m0_2 p2 d0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc0_2t m0_2 pb2 d0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc0_2 a0_2 m0_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc0_2 a0_2 m0_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc0_2k m0_2 a0_2 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc0_2k m0_2 a0_2 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc0_3 a0_3 d0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc0_3 a0_3 d0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 0
xmnl0_0t n0_0 p3 a0_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_0t n0_0 pb3 a0_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl0_0 q0 n0_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_0 q0 n0_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl0_0k n0_0 q0 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl0_0k n0_0 q0 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl0_1t n0_1 p3 a0_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_1t n0_1 pb3 a0_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl0_1 q1 n0_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_1 q1 n0_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl0_1k n0_1 q1 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl0_1k n0_1 q1 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl0_2t n0_2 p3 a0_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_2t n0_2 pb3 a0_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl0_2 q2 n0_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_2 q2 n0_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl0_2k n0_2 q2 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl0_2k n0_2 q2 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl0_3t n0_3 p3 a0_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_3t n0_3 pb3 a0_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl0_3 q3 n0_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_3 q3 n0_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl0_3k n0_3 q3 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl0_3k n0_3 q3 vddl vddl sg13_lv_pmos w=0.15u l=1u

* catch stream 1
xmnc1_0t m1_0 p0 d1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc1_0t m1_0 pb0 d1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc1_0 a1_0 m1_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc1_0 a1_0 m1_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc1_0k m1_0 a1_0 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc1_0k m1_0 a1_0 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc1_1t m1_1 p1 d1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc1_1t m1_1 pb1 d1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc1_1 a1_1 m1_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc1_1 a1_1 m1_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc1_1k m1_1 a1_1 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc1_1k m1_1 a1_1 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc1_2t m1_2 p2 d1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc1_2t m1_2 pb2 d1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc1_2 a1_2 m1_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc1_2 a1_2 m1_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc1_2k m1_2 a1_2 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc1_2k m1_2 a1_2 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc1_3 a1_3 d1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc1_3 a1_3 d1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 1
xmnl1_0t n1_0 p3 a1_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_0t n1_0 pb3 a1_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl1_0 q4 n1_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_0 q4 n1_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl1_0k n1_0 q4 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl1_0k n1_0 q4 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl1_1t n1_1 p3 a1_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_1t n1_1 pb3 a1_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl1_1 q5 n1_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_1 q5 n1_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl1_1k n1_1 q5 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl1_1k n1_1 q5 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl1_2t n1_2 p3 a1_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_2t n1_2 pb3 a1_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl1_2 q6 n1_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_2 q6 n1_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl1_2k n1_2 q6 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl1_2k n1_2 q6 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl1_3t n1_3 p3 a1_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_3t n1_3 pb3 a1_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl1_3 q7 n1_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_3 q7 n1_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl1_3k n1_3 q7 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl1_3k n1_3 q7 vddl vddl sg13_lv_pmos w=0.15u l=1u

* catch stream 2
xmnc2_0t m2_0 p0 d2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc2_0t m2_0 pb0 d2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc2_0 a2_0 m2_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc2_0 a2_0 m2_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc2_0k m2_0 a2_0 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc2_0k m2_0 a2_0 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc2_1t m2_1 p1 d2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc2_1t m2_1 pb1 d2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc2_1 a2_1 m2_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc2_1 a2_1 m2_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc2_1k m2_1 a2_1 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc2_1k m2_1 a2_1 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc2_2t m2_2 p2 d2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc2_2t m2_2 pb2 d2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc2_2 a2_2 m2_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc2_2 a2_2 m2_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc2_2k m2_2 a2_2 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc2_2k m2_2 a2_2 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc2_3 a2_3 d2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc2_3 a2_3 d2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 2
xmnl2_0t n2_0 p3 a2_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_0t n2_0 pb3 a2_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl2_0 q8 n2_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_0 q8 n2_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl2_0k n2_0 q8 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl2_0k n2_0 q8 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl2_1t n2_1 p3 a2_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_1t n2_1 pb3 a2_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl2_1 q9 n2_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_1 q9 n2_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl2_1k n2_1 q9 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl2_1k n2_1 q9 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl2_2t n2_2 p3 a2_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_2t n2_2 pb3 a2_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl2_2 q10 n2_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_2 q10 n2_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl2_2k n2_2 q10 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl2_2k n2_2 q10 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl2_3t n2_3 p3 a2_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_3t n2_3 pb3 a2_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl2_3 q11 n2_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_3 q11 n2_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl2_3k n2_3 q11 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl2_3k n2_3 q11 vddl vddl sg13_lv_pmos w=0.15u l=1u

* catch stream 3
xmnc3_0t m3_0 p0 d3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc3_0t m3_0 pb0 d3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc3_0 a3_0 m3_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc3_0 a3_0 m3_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc3_0k m3_0 a3_0 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc3_0k m3_0 a3_0 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc3_1t m3_1 p1 d3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc3_1t m3_1 pb1 d3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc3_1 a3_1 m3_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc3_1 a3_1 m3_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc3_1k m3_1 a3_1 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc3_1k m3_1 a3_1 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc3_2t m3_2 p2 d3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc3_2t m3_2 pb2 d3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc3_2 a3_2 m3_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc3_2 a3_2 m3_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc3_2k m3_2 a3_2 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc3_2k m3_2 a3_2 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc3_3 a3_3 d3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc3_3 a3_3 d3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 3
xmnl3_0t n3_0 p3 a3_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_0t n3_0 pb3 a3_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl3_0 q12 n3_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_0 q12 n3_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl3_0k n3_0 q12 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl3_0k n3_0 q12 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl3_1t n3_1 p3 a3_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_1t n3_1 pb3 a3_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl3_1 q13 n3_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_1 q13 n3_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl3_1k n3_1 q13 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl3_1k n3_1 q13 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl3_2t n3_2 p3 a3_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_2t n3_2 pb3 a3_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl3_2 q14 n3_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_2 q14 n3_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl3_2k n3_2 q14 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl3_2k n3_2 q14 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl3_3t n3_3 p3 a3_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_3t n3_3 pb3 a3_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl3_3 q15 n3_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_3 q15 n3_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl3_3k n3_3 q15 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl3_3k n3_3 q15 vddl vddl sg13_lv_pmos w=0.15u l=1u

* catch stream 4
xmnc4_0t m4_0 p0 d4 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc4_0t m4_0 pb0 d4 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc4_0 a4_0 m4_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc4_0 a4_0 m4_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc4_0k m4_0 a4_0 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc4_0k m4_0 a4_0 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc4_1t m4_1 p1 d4 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc4_1t m4_1 pb1 d4 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc4_1 a4_1 m4_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc4_1 a4_1 m4_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc4_1k m4_1 a4_1 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc4_1k m4_1 a4_1 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc4_2t m4_2 p2 d4 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc4_2t m4_2 pb2 d4 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc4_2 a4_2 m4_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc4_2 a4_2 m4_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc4_2k m4_2 a4_2 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc4_2k m4_2 a4_2 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc4_3 a4_3 d4 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc4_3 a4_3 d4 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 4
xmnl4_0t n4_0 p3 a4_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_0t n4_0 pb3 a4_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl4_0 q16 n4_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_0 q16 n4_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl4_0k n4_0 q16 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl4_0k n4_0 q16 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl4_1t n4_1 p3 a4_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_1t n4_1 pb3 a4_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl4_1 q17 n4_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_1 q17 n4_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl4_1k n4_1 q17 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl4_1k n4_1 q17 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl4_2t n4_2 p3 a4_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_2t n4_2 pb3 a4_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl4_2 q18 n4_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_2 q18 n4_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl4_2k n4_2 q18 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl4_2k n4_2 q18 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl4_3t n4_3 p3 a4_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_3t n4_3 pb3 a4_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl4_3 q19 n4_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_3 q19 n4_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl4_3k n4_3 q19 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl4_3k n4_3 q19 vddl vddl sg13_lv_pmos w=0.15u l=1u

* catch stream 5
xmnc5_0t m5_0 p0 d5 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc5_0t m5_0 pb0 d5 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc5_0 a5_0 m5_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc5_0 a5_0 m5_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc5_0k m5_0 a5_0 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc5_0k m5_0 a5_0 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc5_1t m5_1 p1 d5 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc5_1t m5_1 pb1 d5 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc5_1 a5_1 m5_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc5_1 a5_1 m5_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc5_1k m5_1 a5_1 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc5_1k m5_1 a5_1 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc5_2t m5_2 p2 d5 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc5_2t m5_2 pb2 d5 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc5_2 a5_2 m5_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc5_2 a5_2 m5_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc5_2k m5_2 a5_2 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc5_2k m5_2 a5_2 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc5_3 a5_3 d5 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc5_3 a5_3 d5 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 5
xmnl5_0t n5_0 p3 a5_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_0t n5_0 pb3 a5_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl5_0 q20 n5_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_0 q20 n5_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl5_0k n5_0 q20 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl5_0k n5_0 q20 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl5_1t n5_1 p3 a5_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_1t n5_1 pb3 a5_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl5_1 q21 n5_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_1 q21 n5_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl5_1k n5_1 q21 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl5_1k n5_1 q21 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl5_2t n5_2 p3 a5_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_2t n5_2 pb3 a5_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl5_2 q22 n5_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_2 q22 n5_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl5_2k n5_2 q22 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl5_2k n5_2 q22 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl5_3t n5_3 p3 a5_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_3t n5_3 pb3 a5_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl5_3 q23 n5_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_3 q23 n5_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl5_3k n5_3 q23 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl5_3k n5_3 q23 vddl vddl sg13_lv_pmos w=0.15u l=1u

* catch stream 6
xmnc6_0t m6_0 p0 d6 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc6_0t m6_0 pb0 d6 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc6_0 a6_0 m6_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc6_0 a6_0 m6_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc6_0k m6_0 a6_0 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc6_0k m6_0 a6_0 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc6_1t m6_1 p1 d6 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc6_1t m6_1 pb1 d6 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc6_1 a6_1 m6_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc6_1 a6_1 m6_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc6_1k m6_1 a6_1 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc6_1k m6_1 a6_1 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc6_2t m6_2 p2 d6 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc6_2t m6_2 pb2 d6 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc6_2 a6_2 m6_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc6_2 a6_2 m6_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc6_2k m6_2 a6_2 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc6_2k m6_2 a6_2 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc6_3 a6_3 d6 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc6_3 a6_3 d6 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 6
xmnl6_0t n6_0 p3 a6_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_0t n6_0 pb3 a6_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl6_0 q24 n6_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_0 q24 n6_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl6_0k n6_0 q24 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl6_0k n6_0 q24 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl6_1t n6_1 p3 a6_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_1t n6_1 pb3 a6_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl6_1 q25 n6_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_1 q25 n6_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl6_1k n6_1 q25 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl6_1k n6_1 q25 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl6_2t n6_2 p3 a6_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_2t n6_2 pb3 a6_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl6_2 q26 n6_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_2 q26 n6_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl6_2k n6_2 q26 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl6_2k n6_2 q26 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl6_3t n6_3 p3 a6_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_3t n6_3 pb3 a6_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl6_3 q27 n6_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_3 q27 n6_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl6_3k n6_3 q27 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl6_3k n6_3 q27 vddl vddl sg13_lv_pmos w=0.15u l=1u

* catch stream 7
xmnc7_0t m7_0 p0 d7 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc7_0t m7_0 pb0 d7 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc7_0 a7_0 m7_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc7_0 a7_0 m7_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc7_0k m7_0 a7_0 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc7_0k m7_0 a7_0 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc7_1t m7_1 p1 d7 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc7_1t m7_1 pb1 d7 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc7_1 a7_1 m7_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc7_1 a7_1 m7_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc7_1k m7_1 a7_1 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc7_1k m7_1 a7_1 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc7_2t m7_2 p2 d7 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc7_2t m7_2 pb2 d7 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc7_2 a7_2 m7_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc7_2 a7_2 m7_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc7_2k m7_2 a7_2 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc7_2k m7_2 a7_2 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc7_3 a7_3 d7 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc7_3 a7_3 d7 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 7
xmnl7_0t n7_0 p3 a7_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_0t n7_0 pb3 a7_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl7_0 q28 n7_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_0 q28 n7_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl7_0k n7_0 q28 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl7_0k n7_0 q28 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl7_1t n7_1 p3 a7_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_1t n7_1 pb3 a7_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl7_1 q29 n7_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_1 q29 n7_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl7_1k n7_1 q29 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl7_1k n7_1 q29 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl7_2t n7_2 p3 a7_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_2t n7_2 pb3 a7_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl7_2 q30 n7_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_2 q30 n7_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl7_2k n7_2 q30 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl7_2k n7_2 q30 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl7_3t n7_3 p3 a7_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_3t n7_3 pb3 a7_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl7_3 q31 n7_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_3 q31 n7_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl7_3k n7_3 q31 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl7_3k n7_3 q31 vddl vddl sg13_lv_pmos w=0.15u l=1u

* catch stream 8
xmnc8_0t m8_0 p0 d8 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc8_0t m8_0 pb0 d8 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc8_0 a8_0 m8_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc8_0 a8_0 m8_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc8_0k m8_0 a8_0 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc8_0k m8_0 a8_0 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc8_1t m8_1 p1 d8 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc8_1t m8_1 pb1 d8 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc8_1 a8_1 m8_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc8_1 a8_1 m8_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc8_1k m8_1 a8_1 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc8_1k m8_1 a8_1 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc8_2t m8_2 p2 d8 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc8_2t m8_2 pb2 d8 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc8_2 a8_2 m8_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc8_2 a8_2 m8_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc8_2k m8_2 a8_2 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc8_2k m8_2 a8_2 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc8_3 a8_3 d8 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc8_3 a8_3 d8 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 8
xmnl8_0t n8_0 p3 a8_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_0t n8_0 pb3 a8_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl8_0 q32 n8_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_0 q32 n8_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl8_0k n8_0 q32 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl8_0k n8_0 q32 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl8_1t n8_1 p3 a8_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_1t n8_1 pb3 a8_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl8_1 q33 n8_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_1 q33 n8_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl8_1k n8_1 q33 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl8_1k n8_1 q33 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl8_2t n8_2 p3 a8_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_2t n8_2 pb3 a8_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl8_2 q34 n8_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_2 q34 n8_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl8_2k n8_2 q34 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl8_2k n8_2 q34 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl8_3t n8_3 p3 a8_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_3t n8_3 pb3 a8_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl8_3 q35 n8_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_3 q35 n8_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl8_3k n8_3 q35 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl8_3k n8_3 q35 vddl vddl sg13_lv_pmos w=0.15u l=1u

* catch stream 9
xmnc9_0t m9_0 p0 d9 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc9_0t m9_0 pb0 d9 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc9_0 a9_0 m9_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc9_0 a9_0 m9_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc9_0k m9_0 a9_0 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc9_0k m9_0 a9_0 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc9_1t m9_1 p1 d9 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc9_1t m9_1 pb1 d9 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc9_1 a9_1 m9_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc9_1 a9_1 m9_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc9_1k m9_1 a9_1 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc9_1k m9_1 a9_1 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc9_2t m9_2 p2 d9 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc9_2t m9_2 pb2 d9 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc9_2 a9_2 m9_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc9_2 a9_2 m9_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc9_2k m9_2 a9_2 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc9_2k m9_2 a9_2 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc9_3 a9_3 d9 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc9_3 a9_3 d9 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 9
xmnl9_0t n9_0 p3 a9_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_0t n9_0 pb3 a9_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl9_0 q36 n9_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_0 q36 n9_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl9_0k n9_0 q36 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl9_0k n9_0 q36 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl9_1t n9_1 p3 a9_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_1t n9_1 pb3 a9_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl9_1 q37 n9_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_1 q37 n9_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl9_1k n9_1 q37 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl9_1k n9_1 q37 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl9_2t n9_2 p3 a9_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_2t n9_2 pb3 a9_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl9_2 q38 n9_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_2 q38 n9_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl9_2k n9_2 q38 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl9_2k n9_2 q38 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl9_3t n9_3 p3 a9_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_3t n9_3 pb3 a9_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl9_3 q39 n9_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_3 q39 n9_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl9_3k n9_3 q39 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl9_3k n9_3 q39 vddl vddl sg13_lv_pmos w=0.15u l=1u

* catch stream 10
xmnc10_0t m10_0 p0 d10 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc10_0t m10_0 pb0 d10 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc10_0 a10_0 m10_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc10_0 a10_0 m10_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc10_0k m10_0 a10_0 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc10_0k m10_0 a10_0 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc10_1t m10_1 p1 d10 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc10_1t m10_1 pb1 d10 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc10_1 a10_1 m10_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc10_1 a10_1 m10_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc10_1k m10_1 a10_1 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc10_1k m10_1 a10_1 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc10_2t m10_2 p2 d10 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc10_2t m10_2 pb2 d10 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc10_2 a10_2 m10_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc10_2 a10_2 m10_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc10_2k m10_2 a10_2 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc10_2k m10_2 a10_2 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc10_3 a10_3 d10 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc10_3 a10_3 d10 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 10
xmnl10_0t n10_0 p3 a10_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_0t n10_0 pb3 a10_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl10_0 q40 n10_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_0 q40 n10_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl10_0k n10_0 q40 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl10_0k n10_0 q40 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl10_1t n10_1 p3 a10_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_1t n10_1 pb3 a10_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl10_1 q41 n10_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_1 q41 n10_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl10_1k n10_1 q41 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl10_1k n10_1 q41 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl10_2t n10_2 p3 a10_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_2t n10_2 pb3 a10_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl10_2 q42 n10_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_2 q42 n10_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl10_2k n10_2 q42 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl10_2k n10_2 q42 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl10_3t n10_3 p3 a10_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_3t n10_3 pb3 a10_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl10_3 q43 n10_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_3 q43 n10_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl10_3k n10_3 q43 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl10_3k n10_3 q43 vddl vddl sg13_lv_pmos w=0.15u l=1u

* catch stream 11
xmnc11_0t m11_0 p0 d11 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc11_0t m11_0 pb0 d11 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc11_0 a11_0 m11_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc11_0 a11_0 m11_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc11_0k m11_0 a11_0 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc11_0k m11_0 a11_0 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc11_1t m11_1 p1 d11 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc11_1t m11_1 pb1 d11 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc11_1 a11_1 m11_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc11_1 a11_1 m11_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc11_1k m11_1 a11_1 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc11_1k m11_1 a11_1 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc11_2t m11_2 p2 d11 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc11_2t m11_2 pb2 d11 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc11_2 a11_2 m11_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc11_2 a11_2 m11_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc11_2k m11_2 a11_2 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpc11_2k m11_2 a11_2 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnc11_3 a11_3 d11 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc11_3 a11_3 d11 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 11
xmnl11_0t n11_0 p3 a11_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_0t n11_0 pb3 a11_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl11_0 q44 n11_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_0 q44 n11_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl11_0k n11_0 q44 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl11_0k n11_0 q44 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl11_1t n11_1 p3 a11_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_1t n11_1 pb3 a11_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl11_1 q45 n11_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_1 q45 n11_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl11_1k n11_1 q45 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl11_1k n11_1 q45 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl11_2t n11_2 p3 a11_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_2t n11_2 pb3 a11_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl11_2 q46 n11_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_2 q46 n11_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl11_2k n11_2 q46 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl11_2k n11_2 q46 vddl vddl sg13_lv_pmos w=0.15u l=1u
xmnl11_3t n11_3 p3 a11_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_3t n11_3 pb3 a11_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl11_3 q47 n11_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_3 q47 n11_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl11_3k n11_3 q47 gnd gnd sg13_lv_nmos w=0.15u l=1u
xmpl11_3k n11_3 q47 vddl vddl sg13_lv_pmos w=0.15u l=1u
.ends
