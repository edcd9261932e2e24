* CML to CMOS converter

.subckt cml2cmos inp inn out ibias vcc vddl gnd
* The followers and rppd dividers put the comparator's gates near 0.9 V, so no sg13_lv
* terminal sees the CML rail. ibias is not needed and stays unconnected.

* follow the inputs
xqfp vcc inp ep gnd npn13G2 Nx=1
xqfn vcc inn en gnd npn13G2 Nx=1

* divide down to the comparator's common mode
xrtp ep xp gnd rppd w=1u l=30u              $ 8 kohm over 11 kohm, 80 uA a side
xrbp xp gnd gnd rppd w=1u l=42u
xrtn en xn gnd rppd w=1u l=30u
xrbn xn gnd gnd rppd w=1u l=42u

* bypass the upper legs
* Make the bypass larger than the lower leg's parasitics need. Each edge then overdrives the
* comparator for about 150 ps, which cuts the delay by a third and settles well inside a bit.
xcbp ep xp cap_cmim w=5u l=5u
xcbn en xn cap_cmim w=5u l=5u

* compare on a mirror load
xmnp dp xp cs gnd sg13_lv_nmos w=1.5u l=0.13u
xmnn do xn cs gnd sg13_lv_nmos w=1.5u l=0.13u
xmpp dp dp vddl vddl sg13_lv_pmos w=1.5u l=0.13u
xmpn do dp vddl vddl sg13_lv_pmos w=1.5u l=0.13u
xrcs cs gnd gnd rppd w=1u l=14u             $ about 70 uA tail

* restore the edges
xinv1 o1 do vddl gnd sg13g2_inv_1
xinv2 out o1 vddl gnd sg13g2_inv_2
.ends
