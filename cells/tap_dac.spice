* h1 tap DAC

.subckt tap_dac h0 h1 h2 h3 h4 iref itap vbcas vddl vcc gnd
* mirror the reference
* xrd holds xmr's drain near the sources' V_DS of about 0.2 V, so the steps keep their 18 uA although the
* cascode leaves the sources little room. Each source's drain moves about 0.25 V when its bit is steered, which
* kicks the shared gate through C_GD; the gate capacitor keeps the level within 70 uV of its final value 3 ns on.
xrd iref r gnd rppd w=0.5u l=15u              $ 0.2 V at 25 uA
xmr r iref gnd gnd sg13_lv_nmos w=0.9u l=0.5u m=3   $ 18 uA a step, 3.7 mV on 215 ohm
xcg iref gnd cap_cmim w=26u l=26u

* bias the cascode gate
* vb is 0.79 of vbcas (0.9 V at slow_cold), which puts the sources near 0.2 V at full scale and keeps xmc
* saturated down to itap 0.45 V. With the gate on vddl xmc was in triode at slow_cold, and the sources' and
* switches' capacitance reached itap through it: each step that the tap pair's emitters take at a decision drew
* current through the on side of the pair for about 100 ps, an h1 overshoot of 2 to 9 %.
xrbt vbcas vb gnd rppd w=0.5u l=10u           $ 47 uA from vbcas, vddl at every instance
xrbb vb gnd gnd rppd w=0.5u l=37u
xcb vb gnd cap_cmim w=16u l=16u               $ holds vb within 2 mV against xmc's C_GD at a 0.1 V step of itap

* buffer the code bits
* Small inverters slow the switch edges to about 60 ps and turn the dump path on before the tail path turns off.
* Code edges straight onto the switches inject a glitch of about 0.3 V into the summer output.
xip0 h0b h0 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin0 h0b h0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xjp0 h0d h0b vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xjn0 h0d h0b gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip1 h1b h1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin1 h1b h1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xjp1 h1d h1b vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xjn1 h1d h1b gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip2 h2b h2 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin2 h2b h2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xjp2 h2d h2b vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xjn2 h2d h2b gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip3 h3b h3 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin3 h3b h3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xjp3 h3d h3b vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xjn3 h3d h3b gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip4 h4b h4 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin4 h4b h4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xjp4 h4d h4b vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xjn4 h4d h4b gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* weight the sources
xm0 s0 iref gnd gnd sg13_lv_nmos w=1u l=0.5u m=2
xm1 s1 iref gnd gnd sg13_lv_nmos w=1u l=0.5u m=4
xm2 s2 iref gnd gnd sg13_lv_nmos w=1u l=0.5u m=8
xm3 s3 iref gnd gnd sg13_lv_nmos w=1u l=0.5u m=16
xm4 s4 iref gnd gnd sg13_lv_nmos w=1u l=0.5u m=32

* keep the tail alive at code 0
* A trickle of about 1 uA holds itap defined when every bit is off, so the operating point converges. It adds
* 0.25 mV of h1 at code 0.
xmk x iref gnd gnd sg13_lv_nmos w=0.5u l=2u

* steer each bit to the tail or to vddl
* Every source stays on so that its drain holds still. Switching the sources off instead kicks the shared gate
* through C_GD, and the reference takes tens of ns to recover.
xs0 x h0d s0 gnd sg13_lv_nmos w=1u l=0.13u m=1
xd0 vddl h0b s0 gnd sg13_lv_nmos w=1u l=0.13u m=1
xs1 x h1d s1 gnd sg13_lv_nmos w=1u l=0.13u m=2
xd1 vddl h1b s1 gnd sg13_lv_nmos w=1u l=0.13u m=2
xs2 x h2d s2 gnd sg13_lv_nmos w=1u l=0.13u m=4
xd2 vddl h2b s2 gnd sg13_lv_nmos w=1u l=0.13u m=4
xs3 x h3d s3 gnd sg13_lv_nmos w=1u l=0.13u m=8
xd3 vddl h3b s3 gnd sg13_lv_nmos w=1u l=0.13u m=8
xs4 x h4d s4 gnd sg13_lv_nmos w=1u l=0.13u m=16
xd4 vddl h4b s4 gnd sg13_lv_nmos w=1u l=0.13u m=16

* cascode the tail
* An sg13_lv NMOS is used here, not an npn13G2. itap sits two V_BE and 0.1 V below vcc (0.45 V at slow_cold,
* never above vddl), and an npn13G2 would be forward-biased at the collector.
* Charge held on itap flows into the tap pair whenever its emitters move, so the cascode is no wider than its
* V_DS at slow_cold needs.
xmc itap vb x gnd sg13_lv_nmos w=16u l=0.13u
.ends
