* Offset trim DAC

.subckt trim_dac t0 t1 t2 t3 t4 t5 iref ip in vddl vcc gnd
* mirror the reference
xmr iref iref gnd gnd sg13_lv_nmos w=1u l=2u m=6     $ unit source is 1/6 of 25 uA, 1.8 mV a step on 215 ohm

* drive both switch gates of each bit
* Each gate gets its own inverter, fed through a small inverter on one path and an always-on pass gate on the
* other, so the two gates of a bit cross together. The drivers grow with the switches they drive.
xap0 t0a t0 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xan0 t0a t0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpp0 t0p gnd t0 vddl sg13_lv_pmos w=0.5u l=0.13u
xpn0 t0p vddl t0 gnd sg13_lv_nmos w=0.3u l=0.13u
xdp0 t0d t0a vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xdn0 t0d t0a gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xbp0 t0b t0p vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xbn0 t0b t0p gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xap1 t1a t1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xan1 t1a t1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpp1 t1p gnd t1 vddl sg13_lv_pmos w=0.5u l=0.13u
xpn1 t1p vddl t1 gnd sg13_lv_nmos w=0.3u l=0.13u
xdp1 t1d t1a vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xdn1 t1d t1a gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xbp1 t1b t1p vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xbn1 t1b t1p gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xap2 t2a t2 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xan2 t2a t2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpp2 t2p gnd t2 vddl sg13_lv_pmos w=0.5u l=0.13u
xpn2 t2p vddl t2 gnd sg13_lv_nmos w=0.3u l=0.13u
xdp2 t2d t2a vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xdn2 t2d t2a gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xbp2 t2b t2p vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xbn2 t2b t2p gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xap3 t3a t3 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xan3 t3a t3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpp3 t3p gnd t3 vddl sg13_lv_pmos w=0.5u l=0.13u
xpn3 t3p vddl t3 gnd sg13_lv_nmos w=0.3u l=0.13u
xdp3 t3d t3a vddl vddl sg13_lv_pmos w=1u l=0.13u
xdn3 t3d t3a gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xbp3 t3b t3p vddl vddl sg13_lv_pmos w=1u l=0.13u
xbn3 t3b t3p gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xap4 t4a t4 vddl vddl sg13_lv_pmos w=1u l=0.13u
xan4 t4a t4 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xpp4 t4p gnd t4 vddl sg13_lv_pmos w=1u l=0.13u
xpn4 t4p vddl t4 gnd sg13_lv_nmos w=0.6u l=0.13u
xdp4 t4d t4a vddl vddl sg13_lv_pmos w=2u l=0.13u
xdn4 t4d t4a gnd gnd sg13_lv_nmos w=1.2u l=0.13u
xbp4 t4b t4p vddl vddl sg13_lv_pmos w=2u l=0.13u
xbn4 t4b t4p gnd gnd sg13_lv_nmos w=1.2u l=0.13u
xap5 t5a t5 vddl vddl sg13_lv_pmos w=2u l=0.13u
xan5 t5a t5 gnd gnd sg13_lv_nmos w=1.2u l=0.13u
xpp5 t5p gnd t5 vddl sg13_lv_pmos w=2u l=0.13u
xpn5 t5p vddl t5 gnd sg13_lv_nmos w=1.2u l=0.13u
xdp5 t5d t5a vddl vddl sg13_lv_pmos w=4u l=0.13u
xdn5 t5d t5a gnd gnd sg13_lv_nmos w=2.4u l=0.13u
xbp5 t5b t5p vddl vddl sg13_lv_pmos w=4u l=0.13u
xbn5 t5b t5p gnd gnd sg13_lv_nmos w=2.4u l=0.13u

* weight the sources
xm0 s0 iref gnd gnd sg13_lv_nmos w=1u l=2u m=1
xm1 s1 iref gnd gnd sg13_lv_nmos w=1u l=2u m=2
xm2 s2 iref gnd gnd sg13_lv_nmos w=1u l=2u m=4
xm3 s3 iref gnd gnd sg13_lv_nmos w=1u l=2u m=8
xm4 s4 iref gnd gnd sg13_lv_nmos w=1u l=2u m=16
xm5 s5 iref gnd gnd sg13_lv_nmos w=1u l=2u m=32
xmf sf iref gnd gnd sg13_lv_nmos w=1u l=2u m=1       $ half-step offset of the two's complement code

* steer each bit, a set bit pulls outn down
xsn0 xn t0d s0 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsp0 xp t0b s0 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsn1 xn t1d s1 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsp1 xp t1b s1 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsn2 xn t2d s2 gnd sg13_lv_nmos w=1u l=0.13u m=2
xsp2 xp t2b s2 gnd sg13_lv_nmos w=1u l=0.13u m=2
xsn3 xn t3d s3 gnd sg13_lv_nmos w=1u l=0.13u m=4
xsp3 xp t3b s3 gnd sg13_lv_nmos w=1u l=0.13u m=4
xsn4 xn t4d s4 gnd sg13_lv_nmos w=1u l=0.13u m=8
xsp4 xp t4b s4 gnd sg13_lv_nmos w=1u l=0.13u m=8

* hold the offset source at the switched drains' level
xsf xp vddl sf gnd sg13_lv_nmos w=1u l=0.13u m=1

* steer the sign bit the other way
xsn5 xn t5b s5 gnd sg13_lv_nmos w=1u l=0.13u m=16
xsp5 xp t5d s5 gnd sg13_lv_nmos w=1u l=0.13u m=16

* cancel the gate coupling
* Each drain node is coupled to the opposite gate of every bit by a capacitor the size of the switch's C_GD
* overlap (0.6 fF a micron). A code step that flips every bit then leaves the drains still, where it took
* the off side to 1.8 V and dipped both summer outputs by 0.1 V. Switches of 2 um and less get none.
xcp3 xp t3d cap_cmim w=1.21u l=1.21u
xcn3 xn t3b cap_cmim w=1.21u l=1.21u
xcp4 xp t4d cap_cmim w=1.74u l=1.74u
xcn4 xn t4b cap_cmim w=1.74u l=1.74u
xcp5 xp t5b cap_cmim w=2.48u l=2.48u
xcn5 xn t5d cap_cmim w=2.48u l=2.48u

* keep both cascodes on at every code
* Code -32 leaves the n side with no current, and its emitter would float up towards the cascode base. Two units
* on each side hold both emitters near vddl, settle the weak side sooner and leave the differential current as it was.
xmkp skp iref gnd gnd sg13_lv_nmos w=1u l=2u m=2
xmkn skn iref gnd gnd sg13_lv_nmos w=1u l=2u m=2
xskp xp vddl skp gnd sg13_lv_nmos w=1u l=0.13u m=1
xskn xn vddl skn gnd sg13_lv_nmos w=1u l=0.13u m=1

* bias the cascodes one V_BE above vddl
* The diode's V_BE and the cascodes' cancel, so the switch drains sit near vddl at every corner and code, where
* a base two V_BE below vcc put them at 1.71 V when hot. At slow_cold the mirrors keep 0.3 V and the switches
* 0.4 V above their saturation voltage.
xrb vcc vb gnd rppd w=0.5u l=48u             $ about 20 uA at tt
xqb vb vb vddl gnd npn13G2 Nx=1
xcb vcc vb cap_cmim w=20u l=20u             $ holds vb when a code step kicks the cascode emitters

* cascode the outputs
xqcp ip vb xp gnd npn13G2 Nx=1
xqcn in vb xn gnd npn13G2 Nx=1
.ends
