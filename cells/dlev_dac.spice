* Error threshold DAC

.subckt dlev_dac d0 d1 d2 d3 d4 d5 iref ip in vddl vcc gnd
* mirror the reference
xmr iref iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u m=13    $ 7.7 uA a unit, 2.2 mV a step on the error summer's 133 ohm

* drive both switch gates of each bit
* Each gate gets its own inverter, fed through a small inverter on one path and an always-on pass gate on the
* other, so the two gates of a bit cross together. The drivers grow with the switches they drive.
xap0 d0a d0 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xan0 d0a d0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpp0 d0p gnd d0 vddl sg13_lv_pmos w=0.5u l=0.13u
xpn0 d0p vddl d0 gnd sg13_lv_nmos w=0.3u l=0.13u
xdp0 d0d d0a vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xdn0 d0d d0a gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xbp0 d0b d0p vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xbn0 d0b d0p gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xap1 d1a d1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xan1 d1a d1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpp1 d1p gnd d1 vddl sg13_lv_pmos w=0.5u l=0.13u
xpn1 d1p vddl d1 gnd sg13_lv_nmos w=0.3u l=0.13u
xdp1 d1d d1a vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xdn1 d1d d1a gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xbp1 d1b d1p vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xbn1 d1b d1p gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xap2 d2a d2 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xan2 d2a d2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpp2 d2p gnd d2 vddl sg13_lv_pmos w=0.5u l=0.13u
xpn2 d2p vddl d2 gnd sg13_lv_nmos w=0.3u l=0.13u
xdp2 d2d d2a vddl vddl sg13_lv_pmos w=1u l=0.13u
xdn2 d2d d2a gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xbp2 d2b d2p vddl vddl sg13_lv_pmos w=1u l=0.13u
xbn2 d2b d2p gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xap3 d3a d3 vddl vddl sg13_lv_pmos w=1u l=0.13u
xan3 d3a d3 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xpp3 d3p gnd d3 vddl sg13_lv_pmos w=1u l=0.13u
xpn3 d3p vddl d3 gnd sg13_lv_nmos w=0.6u l=0.13u
xdp3 d3d d3a vddl vddl sg13_lv_pmos w=2u l=0.13u
xdn3 d3d d3a gnd gnd sg13_lv_nmos w=1.2u l=0.13u
xbp3 d3b d3p vddl vddl sg13_lv_pmos w=2u l=0.13u
xbn3 d3b d3p gnd gnd sg13_lv_nmos w=1.2u l=0.13u
xap4 d4a d4 vddl vddl sg13_lv_pmos w=2u l=0.13u
xan4 d4a d4 gnd gnd sg13_lv_nmos w=1.2u l=0.13u
xpp4 d4p gnd d4 vddl sg13_lv_pmos w=2u l=0.13u
xpn4 d4p vddl d4 gnd sg13_lv_nmos w=1.2u l=0.13u
xdp4 d4d d4a vddl vddl sg13_lv_pmos w=4u l=0.13u
xdn4 d4d d4a gnd gnd sg13_lv_nmos w=2.4u l=0.13u
xbp4 d4b d4p vddl vddl sg13_lv_pmos w=4u l=0.13u
xbn4 d4b d4p gnd gnd sg13_lv_nmos w=2.4u l=0.13u
xap5 d5a d5 vddl vddl sg13_lv_pmos w=4u l=0.13u
xan5 d5a d5 gnd gnd sg13_lv_nmos w=2.4u l=0.13u
xpp5 d5p gnd d5 vddl sg13_lv_pmos w=4u l=0.13u
xpn5 d5p vddl d5 gnd sg13_lv_nmos w=2.4u l=0.13u
xdp5 d5d d5a vddl vddl sg13_lv_pmos w=8u l=0.13u
xdn5 d5d d5a gnd gnd sg13_lv_nmos w=4.8u l=0.13u
xbp5 d5b d5p vddl vddl sg13_lv_pmos w=8u l=0.13u
xbn5 d5b d5p gnd gnd sg13_lv_nmos w=4.8u l=0.13u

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
xsp0 xp d0d s0 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsn0 xn d0b s0 gnd sg13_lv_nmos w=1u l=0.13u m=1
xsp1 xp d1d s1 gnd sg13_lv_nmos w=1u l=0.13u m=2
xsn1 xn d1b s1 gnd sg13_lv_nmos w=1u l=0.13u m=2
xsp2 xp d2d s2 gnd sg13_lv_nmos w=1u l=0.13u m=4
xsn2 xn d2b s2 gnd sg13_lv_nmos w=1u l=0.13u m=4
xsp3 xp d3d s3 gnd sg13_lv_nmos w=1u l=0.13u m=8
xsn3 xn d3b s3 gnd sg13_lv_nmos w=1u l=0.13u m=8
xsp4 xp d4d s4 gnd sg13_lv_nmos w=1u l=0.13u m=16
xsn4 xn d4b s4 gnd sg13_lv_nmos w=1u l=0.13u m=16
xsp5 xp d5d s5 gnd sg13_lv_nmos w=1u l=0.13u m=32
xsn5 xn d5b s5 gnd sg13_lv_nmos w=1u l=0.13u m=32

* cancel the gate coupling
* Each drain node is coupled to the opposite gate of every bit by a capacitor the size of the switch's C_GD
* overlap (0.6 fF a micron). A code step that flips every bit then leaves the drains still, where it took
* the off side to 1.8 V and dipped both summer outputs by 0.1 V. Switches of 2 um and less get none.
xcp2 xp d2b cap_cmim w=1.21u l=1.21u
xcn2 xn d2d cap_cmim w=1.21u l=1.21u
xcp3 xp d3b cap_cmim w=1.74u l=1.74u
xcn3 xn d3d cap_cmim w=1.74u l=1.74u
xcp4 xp d4b cap_cmim w=2.48u l=2.48u
xcn4 xn d4d cap_cmim w=2.48u l=2.48u
xcp5 xp d5b cap_cmim w=3.52u l=3.52u
xcn5 xn d5d cap_cmim w=3.52u l=3.52u

* keep both cascodes on at every code
* Code 63 leaves the n side with no current, and its emitter would float up towards the cascode base. One unit
* on each side holds both emitters near vddl and leaves the differential current as it was.
xmkp skp iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u m=4
xmkn skn iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u m=4
xskp xp vddl skp gnd sg13_lv_nmos w=1u l=0.13u m=1
xskn xn vddl skn gnd sg13_lv_nmos w=1u l=0.13u m=1

* bias the cascodes one V_BE above vddl
* The diode's V_BE and the cascodes' cancel, so the switch drains sit near vddl at every corner and code, where
* a base two V_BE below vcc put them at 1.71 V when hot. At slow_cold the mirrors keep 0.3 V and the switches
* 0.4 V above their saturation voltage.
xrb vcc vb gnd rppd w=0.5u l=24u             $ about 40 uA at tt
xqb vb vb vddl gnd npn13G2 Nx=1
xcb vcc vb cap_cmim w=20u l=20u             $ holds vb when a code step kicks the cascode emitters

* cascode the outputs
xcxp xp gnd cap_cmim w=8u l=8u                $ 0.1 pF takes the rest of the code-63-to-0 kick
xcxn xn gnd cap_cmim w=8u l=8u
xqcp ip vb xp gnd npn13G2 Nx=2                     $ 2 emitters for 1.0 mA at full code
xqcn in vb xn gnd npn13G2 Nx=2
.ends
