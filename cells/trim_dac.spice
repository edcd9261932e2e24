* Offset trim DAC

.subckt trim_dac t0 t1 t2 t3 t4 t5 iref ip in vddl vcc gnd
* vcc is not used since the cascodes became sg13_hv NMOS, and stays unconnected.

* mirror the reference
* iref enters through xmh, a diode like the cascodes, so the cascode gate costs no current of its own.
xmh iref iref ng gnd sg13_hv_nmos w=0.8u l=0.5u       $ at 25 uA, as dense as a cascode at about 100 uA
xmr ng ng gnd gnd sg13_lv_nmos w=1u l=2u m=6          $ unit source is 1/6 of 28 uA, 1.8 mV a step on 215 ohm
xcg iref gnd cap_cmim w=10u l=10u                     $ holds the cascode gate through code steps

* invert the code bits
xip0 t0b t0 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin0 t0b t0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip1 t1b t1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin1 t1b t1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip2 t2b t2 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin2 t2b t2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip3 t3b t3 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin3 t3b t3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip4 t4b t4 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin4 t4b t4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip5 t5b t5 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin5 t5b t5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* drive each switch, on before off
* Each switch gate has its own inverter with a strong pull-up and a weak pull-down, so the switch that turns on
* leads the one that turns off and no source node collapses. Breaking first let every source fall to 0 V on a
* code step that flips all bits, and recharging them dipped both summer outputs by 0.1 V for 20 ps.
xpp0 g0p t0 vddl vddl sg13_lv_pmos w=1u l=0.13u
xpn0 g0p t0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xnp0 g0n t0b vddl vddl sg13_lv_pmos w=1u l=0.13u
xnn0 g0n t0b gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xpp1 g1p t1 vddl vddl sg13_lv_pmos w=1u l=0.13u
xpn1 g1p t1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xnp1 g1n t1b vddl vddl sg13_lv_pmos w=1u l=0.13u
xnn1 g1n t1b gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xpp2 g2p t2 vddl vddl sg13_lv_pmos w=1u l=0.13u
xpn2 g2p t2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xnp2 g2n t2b vddl vddl sg13_lv_pmos w=1u l=0.13u
xnn2 g2n t2b gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xpp3 g3p t3 vddl vddl sg13_lv_pmos w=1u l=0.13u
xpn3 g3p t3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xnp3 g3n t3b vddl vddl sg13_lv_pmos w=1u l=0.13u
xnn3 g3n t3b gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xpp4 g4p t4 vddl vddl sg13_lv_pmos w=1u l=0.13u
xpn4 g4p t4 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xnp4 g4n t4b vddl vddl sg13_lv_pmos w=1u l=0.13u
xnn4 g4n t4b gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xpp5 g5p t5 vddl vddl sg13_lv_pmos w=1u l=0.13u
xpn5 g5p t5 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xnp5 g5n t5b vddl vddl sg13_lv_pmos w=1u l=0.13u
xnn5 g5n t5b gnd gnd sg13_lv_nmos w=0.15u l=0.13u

* weight the sources
xm0 s0 ng gnd gnd sg13_lv_nmos w=1u l=2u m=1
xm1 s1 ng gnd gnd sg13_lv_nmos w=1u l=2u m=2
xm2 s2 ng gnd gnd sg13_lv_nmos w=1u l=2u m=4
xm3 s3 ng gnd gnd sg13_lv_nmos w=1u l=2u m=8
xm4 s4 ng gnd gnd sg13_lv_nmos w=1u l=2u m=16
xm5 s5 ng gnd gnd sg13_lv_nmos w=1u l=2u m=32
xmf sf ng gnd gnd sg13_lv_nmos w=1u l=2u m=1         $ half-step offset of the two's complement code

* steer each bit, a set bit pulls outn down
xsn0 xn g0n s0 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsp0 xp g0p s0 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsn1 xn g1n s1 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsp1 xp g1p s1 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsn2 xn g2n s2 gnd sg13_lv_nmos w=1u l=0.13u m=2
xsp2 xp g2p s2 gnd sg13_lv_nmos w=1u l=0.13u m=2
xsn3 xn g3n s3 gnd sg13_lv_nmos w=1u l=0.13u m=4
xsp3 xp g3p s3 gnd sg13_lv_nmos w=1u l=0.13u m=4
xsn4 xn g4n s4 gnd sg13_lv_nmos w=1u l=0.13u m=8
xsp4 xp g4p s4 gnd sg13_lv_nmos w=1u l=0.13u m=8

* hold the offset source at the switched drains' level
xsf xp vddl sf gnd sg13_lv_nmos w=1u l=0.13u m=1

* steer the sign bit the other way
xsn5 xn g5p s5 gnd sg13_lv_nmos w=1u l=0.13u m=16
xsp5 xp g5n s5 gnd sg13_lv_nmos w=1u l=0.13u m=16

* cascode the outputs
* The sg13_hv NMOS cascodes take the summer outputs' 2.6 V and hold the switched drains near 0.6 V at every
* corner. npn13G2 cascodes based two V_BE below vcc put those drains at 1.71 V when hot and their own V_CE at
* 1.53 V when cold, and an all-bit code step kicked their weak base bias up by 0.13 V.
xmcp ip iref xp gnd sg13_hv_nmos w=4u l=0.5u
xmcn in iref xn gnd sg13_hv_nmos w=4u l=0.5u
.ends
