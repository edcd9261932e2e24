Divider, demultiplexers, converters and deserialiser on long runs and toggles
.include cells/bias.spice
.include cells/clk_buf.spice
.include cells/cml_latch.spice
.include cells/cml2cmos.spice
.include cells/cmos_div.spice
.include cells/cmos_deser.spice
.include blocks/cml_div.spice
.include blocks/cml_demux4.spice

* supplies and the bench reference
vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}
iiref vcc iref 100u
xbias iref ibias ibc ir_boost it0 it1 it2 ih0 ih1 ih2 idl vddl vcc 0 bias
xmt0 it0 it0 0 0 sg13_lv_nmos w=2u l=2u m=7
vt1 it1 it0 0
vt2 it2 it0 0
vh0 ih0 it0 0
vh1 ih1 it0 0
vh2 ih2 it0 0
vdl idl it0 0

* clock at 5 GHz, 50 ohm a side
vckp cksp vcc pulse(0 -0.3 0 33p 33p 67p 200p)
vckn cksn vcc pulse(-0.3 0 0 33p 33p 67p 200p)
rckp cksp clkp 50
rckn cksn clkn 50
xck_d clkp clkn ckd_p ckd_n ibias vcc 0 clk_buf

* Drive the three streams at level D, 50 ohm a side, changing 40 ps after the clock falls: the even stream
* toggles every bit, the odd one holds 2 ns runs and the error one 600 ps runs.
vep esp vcc pulse(0 -0.24 140p 20p 20p 180p 400p)
ven esn vcc pulse(-0.24 0 140p 20p 20p 180p 400p)
vop osp vcc pulse(0 -0.24 140p 20p 20p 1980p 4n)
von osn vcc pulse(-0.24 0 140p 20p 20p 1980p 4n)
vxp xsp vcc pulse(0 -0.24 140p 20p 20p 580p 1.2n)
vxn xsn vcc pulse(-0.24 0 140p 20p 20p 580p 1.2n)
rep esp qe_p 50
ren esn qe_n 50
rop osp qo_p 50
ron osn qo_n 50
rxp xsp qx_p 50
rxn xsn qx_n 50

* the lane's clock and data chain, as in rx_lane
xdiv ckd_p ckd_n ck2i_p ck2i_n ck2q_p ck2q_n ck4_p ck4_n ck4d_p ck4d_n ibias vcc 0 cml_div
xdmx_e qe_p qe_n ck2i_p ck2i_n ck4_p ck4_n de0p de0n de1p de1n de2p de2n de3p de3n ibias vcc 0 cml_demux4
xdmx_o qo_p qo_n ck2q_p ck2q_n ck4_p ck4_n do0p do0n do1p do1n do2p do2n do3p do3n ibias vcc 0 cml_demux4
xdmx_x qx_p qx_n ck2i_p ck2i_n ck4_p ck4_n dx0p dx0n dx1p dx1n dx2p dx2n dx3p dx3n ibias vcc 0 cml_demux4
xc2c_e0 de0p de0n d0 ibias vcc vddl 0 cml2cmos
xc2c_e1 de1p de1n d1 ibias vcc vddl 0 cml2cmos
xc2c_e2 de2p de2n d2 ibias vcc vddl 0 cml2cmos
xc2c_e3 de3p de3n d3 ibias vcc vddl 0 cml2cmos
xc2c_o0 do0p do0n d4 ibias vcc vddl 0 cml2cmos
xc2c_o1 do1p do1n d5 ibias vcc vddl 0 cml2cmos
xc2c_o2 do2p do2n d6 ibias vcc vddl 0 cml2cmos
xc2c_o3 do3p do3n d7 ibias vcc vddl 0 cml2cmos
xc2c_x0 dx0p dx0n d8 ibias vcc vddl 0 cml2cmos
xc2c_x1 dx1p dx1n d9 ibias vcc vddl 0 cml2cmos
xc2c_x2 dx2p dx2n d10 ibias vcc vddl 0 cml2cmos
xc2c_x3 dx3p dx3n d11 ibias vcc vddl 0 cml2cmos
xc2c_ck ck4d_p ck4d_n ckw ibias vcc vddl 0 cml2cmos
xcdiv ckw ck312 vddl 0 cmos_div
xdes d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 ckw ck312
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 vddl 0 cmos_deser

* start the divider in one of its states, away from its metastable balance
.ic v(xdiv.m1p)={vdd} v(xdiv.m1n)={vdd-0.28} v(xdiv.s1p)={vdd-0.28} v(xdiv.s1n)={vdd}

.control
tran 2p 8n
write run.raw
.endc
.end
