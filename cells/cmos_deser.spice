* CMOS 4:1 deserialiser

.subckt cmos_deser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 ck ck312
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 vddl gnd
* Each bit is caught by a transmission-gate latch opened for one ck-low phase in four,
* instead of by the kit's sg13g2_dfrbpq_1, whose 32 PSP devices each made the lane too slow
* to simulate. The latches close on the rising edge of ck, mid-bit, and their nodes are
* dynamic for up to 3.2 ns.

* invert the clock
xmnck ckb ck gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpck ckb ck vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* count the bits of the word
* Two flip-flops copy the word clock one and two ck periods late. Being local and lightly
* loaded, they settle well before ck falls, and their Gray sequence keeps the phase decode
* free of glitches while ck is low. The word clock itself only has to be stable at ck rising.
xmpfama fam_p ck312 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmpfamb fa_m ck fam_p vddl sg13_lv_pmos w=0.3u l=0.13u
xmnfamb fa_m ckb fam_n gnd sg13_lv_nmos w=0.15u l=0.13u
xmnfama fam_n ck312 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpfasa fas_p fa_m vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmpfasb fa_s ckb fas_p vddl sg13_lv_pmos w=0.3u l=0.13u
xmnfasb fa_s ck fas_n gnd sg13_lv_nmos w=0.15u l=0.13u
xmnfasa fas_n fa_m gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmnfao ab fa_s gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpfao ab fa_s vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xcfa fa_s gnd cap_cmim w=1.2u l=1.2u          $ halves the clock's kick, which took the held node 0.26 V past vddl at ff
xmna a ab gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpa a ab vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmpfbma fbm_p a vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmpfbmb fb_m ck fbm_p vddl sg13_lv_pmos w=0.3u l=0.13u
xmnfbmb fb_m ckb fbm_n gnd sg13_lv_nmos w=0.15u l=0.13u
xmnfbma fbm_n a gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpfbsa fbs_p fb_m vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmpfbsb fb_s ckb fbs_p vddl sg13_lv_pmos w=0.3u l=0.13u
xmnfbsb fb_s ck fbs_n gnd sg13_lv_nmos w=0.15u l=0.13u
xmnfbsa fbs_n fb_m gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmnfbo bb fb_s gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpfbo bb fb_s vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xcfb fb_s gnd cap_cmim w=1.2u l=1.2u
xmnb b bb gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpb b bb vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* decode the four ck-low phases
* Phase 3 is the ck-low half just after ck312 rises. It catches bit 3 and loads the word.
xmns0a sel0 a s0_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmns0b s0_1 bb gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmps0a sel0 a vddl vddl sg13_lv_pmos w=0.15u l=0.13u
xmps0b sel0 bb vddl vddl sg13_lv_pmos w=0.15u l=0.13u
xmnp0a p0 ck gnd gnd sg13_lv_nmos w=0.30u l=0.13u    $ closes the latches at ck rising
xmnp0b p0 sel0 gnd gnd sg13_lv_nmos w=0.30u l=0.13u
xmpp0a p0_1 ck vddl vddl sg13_lv_pmos w=0.60u l=0.13u
xmpp0b p0 sel0 p0_1 vddl sg13_lv_pmos w=0.60u l=0.13u
xmnpb0 pb0 p0 gnd gnd sg13_lv_nmos w=0.30u l=0.13u    $ turns the gates' pmos off soon after the nmos
xmppb0 pb0 p0 vddl vddl sg13_lv_pmos w=0.60u l=0.13u
xmns1a sel1 a s1_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmns1b s1_1 b gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmps1a sel1 a vddl vddl sg13_lv_pmos w=0.15u l=0.13u
xmps1b sel1 b vddl vddl sg13_lv_pmos w=0.15u l=0.13u
xmnp1a p1 ck gnd gnd sg13_lv_nmos w=0.30u l=0.13u
xmnp1b p1 sel1 gnd gnd sg13_lv_nmos w=0.30u l=0.13u
xmpp1a p1_1 ck vddl vddl sg13_lv_pmos w=0.60u l=0.13u
xmpp1b p1 sel1 p1_1 vddl sg13_lv_pmos w=0.60u l=0.13u
xmnpb1 pb1 p1 gnd gnd sg13_lv_nmos w=0.30u l=0.13u
xmppb1 pb1 p1 vddl vddl sg13_lv_pmos w=0.60u l=0.13u
xmns2a sel2 ab s2_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmns2b s2_1 b gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmps2a sel2 ab vddl vddl sg13_lv_pmos w=0.15u l=0.13u
xmps2b sel2 b vddl vddl sg13_lv_pmos w=0.15u l=0.13u
xmnp2a p2 ck gnd gnd sg13_lv_nmos w=0.30u l=0.13u
xmnp2b p2 sel2 gnd gnd sg13_lv_nmos w=0.30u l=0.13u
xmpp2a p2_1 ck vddl vddl sg13_lv_pmos w=0.60u l=0.13u
xmpp2b p2 sel2 p2_1 vddl sg13_lv_pmos w=0.60u l=0.13u
xmnpb2 pb2 p2 gnd gnd sg13_lv_nmos w=0.30u l=0.13u
xmppb2 pb2 p2 vddl vddl sg13_lv_pmos w=0.60u l=0.13u
xmns3a sel3 ab s3_1 gnd sg13_lv_nmos w=0.45u l=0.13u
xmns3b s3_1 bb gnd gnd sg13_lv_nmos w=0.45u l=0.13u
xmps3a sel3 ab vddl vddl sg13_lv_pmos w=0.45u l=0.13u    $ three times the other decodes, so p3's edges do not kick sel3 0.28 V below gnd
xmps3b sel3 bb vddl vddl sg13_lv_pmos w=0.45u l=0.13u
xmnp3a p3 ck gnd gnd sg13_lv_nmos w=0.90u l=0.13u    $ loads all 48 outputs
xmnp3b p3 sel3 gnd gnd sg13_lv_nmos w=0.90u l=0.13u
xmpp3a p3_1 ck vddl vddl sg13_lv_pmos w=1.80u l=0.13u
xmpp3b p3 sel3 p3_1 vddl sg13_lv_pmos w=1.80u l=0.13u
xmnpb3 pb3 p3 gnd gnd sg13_lv_nmos w=0.90u l=0.13u
xmppb3 pb3 p3 vddl vddl sg13_lv_pmos w=1.80u l=0.13u

* catch stream 0
xmnc0_0t m0_0 p0 d0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc0_0t m0_0 pb0 d0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc0_0 a0_0 m0_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc0_0 a0_0 m0_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc0_1t m0_1 p1 d0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc0_1t m0_1 pb1 d0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc0_1 a0_1 m0_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc0_1 a0_1 m0_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc0_2t m0_2 p2 d0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc0_2t m0_2 pb2 d0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc0_2 a0_2 m0_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc0_2 a0_2 m0_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc0_3 a0_3 d0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc0_3 a0_3 d0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 0
xmnl0_0t n0_0 p3 a0_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_0t n0_0 pb3 a0_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl0_0 q0 n0_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_0 q0 n0_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl0_1t n0_1 p3 a0_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_1t n0_1 pb3 a0_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl0_1 q1 n0_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_1 q1 n0_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl0_2t n0_2 p3 a0_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_2t n0_2 pb3 a0_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl0_2 q2 n0_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_2 q2 n0_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl0_3t n0_3 p3 a0_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_3t n0_3 pb3 a0_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl0_3 q3 n0_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl0_3 q3 n0_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* catch stream 1
xmnc1_0t m1_0 p0 d1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc1_0t m1_0 pb0 d1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc1_0 a1_0 m1_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc1_0 a1_0 m1_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc1_1t m1_1 p1 d1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc1_1t m1_1 pb1 d1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc1_1 a1_1 m1_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc1_1 a1_1 m1_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc1_2t m1_2 p2 d1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc1_2t m1_2 pb2 d1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc1_2 a1_2 m1_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc1_2 a1_2 m1_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc1_3 a1_3 d1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc1_3 a1_3 d1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 1
xmnl1_0t n1_0 p3 a1_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_0t n1_0 pb3 a1_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl1_0 q4 n1_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_0 q4 n1_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl1_1t n1_1 p3 a1_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_1t n1_1 pb3 a1_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl1_1 q5 n1_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_1 q5 n1_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl1_2t n1_2 p3 a1_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_2t n1_2 pb3 a1_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl1_2 q6 n1_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_2 q6 n1_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl1_3t n1_3 p3 a1_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_3t n1_3 pb3 a1_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl1_3 q7 n1_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl1_3 q7 n1_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* catch stream 2
xmnc2_0t m2_0 p0 d2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc2_0t m2_0 pb0 d2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc2_0 a2_0 m2_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc2_0 a2_0 m2_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc2_1t m2_1 p1 d2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc2_1t m2_1 pb1 d2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc2_1 a2_1 m2_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc2_1 a2_1 m2_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc2_2t m2_2 p2 d2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc2_2t m2_2 pb2 d2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc2_2 a2_2 m2_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc2_2 a2_2 m2_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc2_3 a2_3 d2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc2_3 a2_3 d2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 2
xmnl2_0t n2_0 p3 a2_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_0t n2_0 pb3 a2_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl2_0 q8 n2_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_0 q8 n2_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl2_1t n2_1 p3 a2_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_1t n2_1 pb3 a2_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl2_1 q9 n2_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_1 q9 n2_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl2_2t n2_2 p3 a2_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_2t n2_2 pb3 a2_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl2_2 q10 n2_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_2 q10 n2_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl2_3t n2_3 p3 a2_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_3t n2_3 pb3 a2_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl2_3 q11 n2_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl2_3 q11 n2_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* catch stream 3
xmnc3_0t m3_0 p0 d3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc3_0t m3_0 pb0 d3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc3_0 a3_0 m3_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc3_0 a3_0 m3_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc3_1t m3_1 p1 d3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc3_1t m3_1 pb1 d3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc3_1 a3_1 m3_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc3_1 a3_1 m3_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc3_2t m3_2 p2 d3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc3_2t m3_2 pb2 d3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc3_2 a3_2 m3_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc3_2 a3_2 m3_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc3_3 a3_3 d3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc3_3 a3_3 d3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 3
xmnl3_0t n3_0 p3 a3_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_0t n3_0 pb3 a3_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl3_0 q12 n3_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_0 q12 n3_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl3_1t n3_1 p3 a3_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_1t n3_1 pb3 a3_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl3_1 q13 n3_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_1 q13 n3_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl3_2t n3_2 p3 a3_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_2t n3_2 pb3 a3_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl3_2 q14 n3_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_2 q14 n3_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl3_3t n3_3 p3 a3_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_3t n3_3 pb3 a3_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl3_3 q15 n3_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl3_3 q15 n3_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* catch stream 4
xmnc4_0t m4_0 p0 d4 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc4_0t m4_0 pb0 d4 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc4_0 a4_0 m4_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc4_0 a4_0 m4_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc4_1t m4_1 p1 d4 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc4_1t m4_1 pb1 d4 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc4_1 a4_1 m4_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc4_1 a4_1 m4_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc4_2t m4_2 p2 d4 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc4_2t m4_2 pb2 d4 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc4_2 a4_2 m4_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc4_2 a4_2 m4_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc4_3 a4_3 d4 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc4_3 a4_3 d4 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 4
xmnl4_0t n4_0 p3 a4_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_0t n4_0 pb3 a4_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl4_0 q16 n4_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_0 q16 n4_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl4_1t n4_1 p3 a4_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_1t n4_1 pb3 a4_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl4_1 q17 n4_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_1 q17 n4_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl4_2t n4_2 p3 a4_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_2t n4_2 pb3 a4_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl4_2 q18 n4_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_2 q18 n4_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl4_3t n4_3 p3 a4_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_3t n4_3 pb3 a4_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl4_3 q19 n4_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl4_3 q19 n4_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* catch stream 5
xmnc5_0t m5_0 p0 d5 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc5_0t m5_0 pb0 d5 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc5_0 a5_0 m5_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc5_0 a5_0 m5_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc5_1t m5_1 p1 d5 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc5_1t m5_1 pb1 d5 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc5_1 a5_1 m5_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc5_1 a5_1 m5_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc5_2t m5_2 p2 d5 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc5_2t m5_2 pb2 d5 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc5_2 a5_2 m5_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc5_2 a5_2 m5_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc5_3 a5_3 d5 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc5_3 a5_3 d5 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 5
xmnl5_0t n5_0 p3 a5_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_0t n5_0 pb3 a5_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl5_0 q20 n5_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_0 q20 n5_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl5_1t n5_1 p3 a5_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_1t n5_1 pb3 a5_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl5_1 q21 n5_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_1 q21 n5_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl5_2t n5_2 p3 a5_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_2t n5_2 pb3 a5_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl5_2 q22 n5_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_2 q22 n5_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl5_3t n5_3 p3 a5_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_3t n5_3 pb3 a5_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl5_3 q23 n5_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl5_3 q23 n5_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* catch stream 6
xmnc6_0t m6_0 p0 d6 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc6_0t m6_0 pb0 d6 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc6_0 a6_0 m6_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc6_0 a6_0 m6_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc6_1t m6_1 p1 d6 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc6_1t m6_1 pb1 d6 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc6_1 a6_1 m6_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc6_1 a6_1 m6_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc6_2t m6_2 p2 d6 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc6_2t m6_2 pb2 d6 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc6_2 a6_2 m6_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc6_2 a6_2 m6_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc6_3 a6_3 d6 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc6_3 a6_3 d6 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 6
xmnl6_0t n6_0 p3 a6_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_0t n6_0 pb3 a6_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl6_0 q24 n6_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_0 q24 n6_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl6_1t n6_1 p3 a6_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_1t n6_1 pb3 a6_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl6_1 q25 n6_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_1 q25 n6_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl6_2t n6_2 p3 a6_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_2t n6_2 pb3 a6_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl6_2 q26 n6_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_2 q26 n6_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl6_3t n6_3 p3 a6_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_3t n6_3 pb3 a6_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl6_3 q27 n6_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl6_3 q27 n6_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* catch stream 7
xmnc7_0t m7_0 p0 d7 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc7_0t m7_0 pb0 d7 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc7_0 a7_0 m7_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc7_0 a7_0 m7_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc7_1t m7_1 p1 d7 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc7_1t m7_1 pb1 d7 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc7_1 a7_1 m7_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc7_1 a7_1 m7_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc7_2t m7_2 p2 d7 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc7_2t m7_2 pb2 d7 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc7_2 a7_2 m7_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc7_2 a7_2 m7_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc7_3 a7_3 d7 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc7_3 a7_3 d7 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 7
xmnl7_0t n7_0 p3 a7_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_0t n7_0 pb3 a7_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl7_0 q28 n7_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_0 q28 n7_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl7_1t n7_1 p3 a7_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_1t n7_1 pb3 a7_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl7_1 q29 n7_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_1 q29 n7_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl7_2t n7_2 p3 a7_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_2t n7_2 pb3 a7_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl7_2 q30 n7_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_2 q30 n7_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl7_3t n7_3 p3 a7_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_3t n7_3 pb3 a7_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl7_3 q31 n7_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl7_3 q31 n7_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* catch stream 8
xmnc8_0t m8_0 p0 d8 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc8_0t m8_0 pb0 d8 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc8_0 a8_0 m8_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc8_0 a8_0 m8_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc8_1t m8_1 p1 d8 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc8_1t m8_1 pb1 d8 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc8_1 a8_1 m8_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc8_1 a8_1 m8_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc8_2t m8_2 p2 d8 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc8_2t m8_2 pb2 d8 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc8_2 a8_2 m8_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc8_2 a8_2 m8_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc8_3 a8_3 d8 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc8_3 a8_3 d8 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 8
xmnl8_0t n8_0 p3 a8_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_0t n8_0 pb3 a8_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl8_0 q32 n8_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_0 q32 n8_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl8_1t n8_1 p3 a8_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_1t n8_1 pb3 a8_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl8_1 q33 n8_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_1 q33 n8_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl8_2t n8_2 p3 a8_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_2t n8_2 pb3 a8_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl8_2 q34 n8_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_2 q34 n8_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl8_3t n8_3 p3 a8_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_3t n8_3 pb3 a8_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl8_3 q35 n8_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl8_3 q35 n8_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* catch stream 9
xmnc9_0t m9_0 p0 d9 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc9_0t m9_0 pb0 d9 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc9_0 a9_0 m9_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc9_0 a9_0 m9_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc9_1t m9_1 p1 d9 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc9_1t m9_1 pb1 d9 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc9_1 a9_1 m9_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc9_1 a9_1 m9_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc9_2t m9_2 p2 d9 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc9_2t m9_2 pb2 d9 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc9_2 a9_2 m9_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc9_2 a9_2 m9_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc9_3 a9_3 d9 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc9_3 a9_3 d9 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 9
xmnl9_0t n9_0 p3 a9_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_0t n9_0 pb3 a9_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl9_0 q36 n9_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_0 q36 n9_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl9_1t n9_1 p3 a9_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_1t n9_1 pb3 a9_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl9_1 q37 n9_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_1 q37 n9_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl9_2t n9_2 p3 a9_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_2t n9_2 pb3 a9_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl9_2 q38 n9_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_2 q38 n9_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl9_3t n9_3 p3 a9_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_3t n9_3 pb3 a9_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl9_3 q39 n9_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl9_3 q39 n9_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* catch stream 10
xmnc10_0t m10_0 p0 d10 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc10_0t m10_0 pb0 d10 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc10_0 a10_0 m10_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc10_0 a10_0 m10_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc10_1t m10_1 p1 d10 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc10_1t m10_1 pb1 d10 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc10_1 a10_1 m10_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc10_1 a10_1 m10_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc10_2t m10_2 p2 d10 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc10_2t m10_2 pb2 d10 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc10_2 a10_2 m10_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc10_2 a10_2 m10_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc10_3 a10_3 d10 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc10_3 a10_3 d10 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 10
xmnl10_0t n10_0 p3 a10_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_0t n10_0 pb3 a10_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl10_0 q40 n10_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_0 q40 n10_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl10_1t n10_1 p3 a10_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_1t n10_1 pb3 a10_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl10_1 q41 n10_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_1 q41 n10_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl10_2t n10_2 p3 a10_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_2t n10_2 pb3 a10_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl10_2 q42 n10_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_2 q42 n10_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl10_3t n10_3 p3 a10_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_3t n10_3 pb3 a10_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl10_3 q43 n10_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl10_3 q43 n10_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* catch stream 11
xmnc11_0t m11_0 p0 d11 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc11_0t m11_0 pb0 d11 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc11_0 a11_0 m11_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc11_0 a11_0 m11_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc11_1t m11_1 p1 d11 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc11_1t m11_1 pb1 d11 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc11_1 a11_1 m11_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc11_1 a11_1 m11_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc11_2t m11_2 p2 d11 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc11_2t m11_2 pb2 d11 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnc11_2 a11_2 m11_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc11_2 a11_2 m11_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnc11_3 a11_3 d11 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpc11_3 a11_3 d11 vddl vddl sg13_lv_pmos w=0.3u l=0.13u

* load stream 11
xmnl11_0t n11_0 p3 a11_0 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_0t n11_0 pb3 a11_0 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl11_0 q44 n11_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_0 q44 n11_0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl11_1t n11_1 p3 a11_1 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_1t n11_1 pb3 a11_1 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl11_1 q45 n11_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_1 q45 n11_1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl11_2t n11_2 p3 a11_2 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_2t n11_2 pb3 a11_2 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl11_2 q46 n11_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_2 q46 n11_2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmnl11_3t n11_3 p3 a11_3 gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_3t n11_3 pb3 a11_3 vddl sg13_lv_pmos w=0.15u l=0.13u
xmnl11_3 q47 n11_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmpl11_3 q47 n11_3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
.ends
