* Boost current DAC

.subckt boost_dac b0 b1 b2 iref ifb1 ifb2 vddl vcc gnd
* take the reference
xmr iref iref gnd gnd sg13_lv_nmos w=2u l=2u

* mirror stage 1's feedback tail
* The switches drain straight into ifb because the translinear Gf holds it near vcc-1.65 V, below vddl at
* every corner. An npn cascode with its base at vddl would be forward-biased there.
xmf1 sf1 iref gnd gnd sg13_lv_nmos w=2u l=2u m=13     $ 325 uA fixed and 350 uA of code span hold 35 deg of margin at code 7 up to 105 C at ff
xsf1 ifb1 vddl sf1 gnd sg13_lv_nmos w=2u l=0.13u m=13
xm01 s01 iref gnd gnd sg13_lv_nmos w=2u l=2u m=2
xs01 ifb1 b0 s01 gnd sg13_lv_nmos w=2u l=0.13u m=2
xm11 s11 iref gnd gnd sg13_lv_nmos w=2u l=2u m=4
xs11 ifb1 b1 s11 gnd sg13_lv_nmos w=2u l=0.13u m=4
xm21 s21 iref gnd gnd sg13_lv_nmos w=2u l=2u m=8
xs21 ifb1 b2 s21 gnd sg13_lv_nmos w=2u l=0.13u m=8

* mirror stage 2's feedback tail
xmf2 sf2 iref gnd gnd sg13_lv_nmos w=2u l=2u m=13
xsf2 ifb2 vddl sf2 gnd sg13_lv_nmos w=2u l=0.13u m=13
xm02 s02 iref gnd gnd sg13_lv_nmos w=2u l=2u m=2
xs02 ifb2 b0 s02 gnd sg13_lv_nmos w=2u l=0.13u m=2
xm12 s12 iref gnd gnd sg13_lv_nmos w=2u l=2u m=4
xs12 ifb2 b1 s12 gnd sg13_lv_nmos w=2u l=0.13u m=4
xm22 s22 iref gnd gnd sg13_lv_nmos w=2u l=2u m=8
xs22 ifb2 b2 s22 gnd sg13_lv_nmos w=2u l=0.13u m=8
.ends
