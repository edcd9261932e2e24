* Error threshold DAC

.subckt dlev_dac d0 d1 d2 d3 d4 d5 iref ip in vddl vcc gnd
* mirror the reference
xmr iref iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u m=13    $ 7.7 uA a unit, 2.2 mV a step on the error summer's 133 ohm

* invert the code bits
xip0 d0b d0 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin0 d0b d0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip1 d1b d1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin1 d1b d1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip2 d2b d2 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin2 d2b d2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip3 d3b d3 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin3 d3b d3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip4 d4b d4 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin4 d4b d4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip5 d5b d5 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xin5 d5b d5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* weight the sources
xm0 s0 iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u m=4
xm1 s1 iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u m=8
xm2 s2 iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u m=16
xm3 s3 iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u m=32
xm4 s4 iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u m=64
xm5 s5 iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u m=128

* offset outp by half the range
* The fixed source sits behind an always-on switch so that its drain matches the switched sources.
xmf sf iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u m=252    $ 63 units hold ip = in at code 0
xsf xp vddl sf gnd sg13_lv_nmos w=1u l=0.13u m=63

* steer each bit, a set bit pulls outp down
xsp0 xp d0 s0 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsn0 xn d0b s0 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsp1 xp d1 s1 gnd sg13_lv_nmos w=1u l=0.13u m=2
xsn1 xn d1b s1 gnd sg13_lv_nmos w=1u l=0.13u m=2
xsp2 xp d2 s2 gnd sg13_lv_nmos w=1u l=0.13u m=4
xsn2 xn d2b s2 gnd sg13_lv_nmos w=1u l=0.13u m=4
xsp3 xp d3 s3 gnd sg13_lv_nmos w=1u l=0.13u m=8
xsn3 xn d3b s3 gnd sg13_lv_nmos w=1u l=0.13u m=8
xsp4 xp d4 s4 gnd sg13_lv_nmos w=1u l=0.13u m=16
xsn4 xn d4b s4 gnd sg13_lv_nmos w=1u l=0.13u m=16
xsp5 xp d5 s5 gnd sg13_lv_nmos w=1u l=0.13u m=32
xsn5 xn d5b s5 gnd sg13_lv_nmos w=1u l=0.13u m=32

* bias the cascodes two V_BE below vcc
xqb1 vcc vcc vb1 gnd npn13G2 Nx=1
xqb2 vb1 vb1 vb2 gnd npn13G2 Nx=1
xmb vb2 iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u m=1

* cascode the outputs
xqcp ip vb1 xp gnd npn13G2 Nx=2                     $ 2 emitters for 1.0 mA at full code
xqcn in vb1 xn gnd npn13G2 Nx=2
.ends
