* Offset trim DAC

.subckt trim_dac t0 t1 t2 t3 t4 t5 iref ip in vddl vcc gnd
* mirror the reference
xmr iref iref gnd gnd sg13_lv_nmos w=1u l=2u m=6     $ unit source is 1/6 of 25 uA, 1.8 mV a step on 215 ohm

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

* weight the sources
xm0 s0 iref gnd gnd sg13_lv_nmos w=1u l=2u m=1
xm1 s1 iref gnd gnd sg13_lv_nmos w=1u l=2u m=2
xm2 s2 iref gnd gnd sg13_lv_nmos w=1u l=2u m=4
xm3 s3 iref gnd gnd sg13_lv_nmos w=1u l=2u m=8
xm4 s4 iref gnd gnd sg13_lv_nmos w=1u l=2u m=16
xm5 s5 iref gnd gnd sg13_lv_nmos w=1u l=2u m=32
xmf sf iref gnd gnd sg13_lv_nmos w=1u l=2u m=1       $ half-step offset of the two's complement code

* steer each bit, a set bit pulls outn down
xsn0 xn t0 s0 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsp0 xp t0b s0 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsn1 xn t1 s1 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsp1 xp t1b s1 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsn2 xn t2 s2 gnd sg13_lv_nmos w=1u l=0.13u m=2
xsp2 xp t2b s2 gnd sg13_lv_nmos w=1u l=0.13u m=2
xsn3 xn t3 s3 gnd sg13_lv_nmos w=1u l=0.13u m=4
xsp3 xp t3b s3 gnd sg13_lv_nmos w=1u l=0.13u m=4
xsn4 xn t4 s4 gnd sg13_lv_nmos w=1u l=0.13u m=8
xsp4 xp t4b s4 gnd sg13_lv_nmos w=1u l=0.13u m=8

* hold the offset source at the switched drains' level
xsf xp vddl sf gnd sg13_lv_nmos w=1u l=0.13u m=1

* steer the sign bit the other way
xsn5 xn t5b s5 gnd sg13_lv_nmos w=1u l=0.13u m=16
xsp5 xp t5 s5 gnd sg13_lv_nmos w=1u l=0.13u m=16

* bias the cascodes two V_BE below vcc
xqb1 vcc vcc vb1 gnd npn13G2 Nx=1
xqb2 vb1 vb1 vb2 gnd npn13G2 Nx=1
xmb vb2 iref gnd gnd sg13_lv_nmos w=1u l=2u m=1

* cascode the outputs
xqcp ip vb1 xp gnd npn13G2 Nx=1
xqcn in vb1 xn gnd npn13G2 Nx=1
.ends
