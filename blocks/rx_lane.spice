* Receiver lane

.subckt rx_lane padp padn clkp clkn iref cal0 b0 b1 b2 te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 tx0 tx1 tx2 tx3 tx4 tx5 he0 he1 he2 he3 he4 ho0 ho1 ho2 ho3 ho4 hx0 hx1 hx2 hx3 hx4 dl0 dl1 dl2 dl3 dl4 dl5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ ck312 vddl vcc gnd

* bias every block
xbias iref ibias ibc ir_boost ir_trim0 ir_trim1 ir_trim2 ir_tap0 ir_tap1 ir_tap2 ir_dlev vddl vcc gnd bias

* equalise
xfe padp padn fep fen cal0 b0 b1 b2 ibc ibias ir_boost vddl vcc gnd rx_frontend
cw_fep fep gnd 12f $ estimated route, 60 um to the three summers
cw_fen fen gnd 12f $ estimated route, 60 um to the three summers

* buffer the bench clock
* The odd slicer takes its buffer's outputs crossed, so its master tracks while ck is low.
xck_e clkp clkn cke_p cke_n ibias vcc gnd clk_buf
xck_o clkp clkn cko_p cko_n ibias vcc gnd clk_buf
xck_d clkp clkn ckd_p ckd_n ibias vcc gnd clk_buf
cw_cke_p cke_p gnd 6f $ estimated route, 30 um
cw_cke_n cke_n gnd 6f $ estimated route, 30 um
cw_cko_p cko_p gnd 6f $ estimated route, 30 um
cw_cko_n cko_n gnd 6f $ estimated route, 30 um

* slice even, odd and error
* Each tap takes the opposite phase's master directly, so a previous one lowers outp less outn by h1.
xslice_e fep fen mo_p mo_n cke_p cke_n me_p me_n qe_p qe_n itap_e itrim_ep itrim_en ibias vcc gnd slicer
xslice_o fep fen me_p me_n cko_n cko_p mo_p mo_n qo_p qo_n itap_o itrim_op itrim_on ibias vcc gnd slicer
xslice_x fep fen mo_p mo_n cke_p cke_n mx_p mx_n qx_p qx_n itap_x itrim_xp itrim_xn ibias vcc gnd slicer legs=8
cw_me_p me_p gnd 8f $ estimated route, 40 um to the odd tap
cw_me_n me_n gnd 8f $ estimated route, 40 um to the odd tap
cw_mo_p mo_p gnd 12f $ estimated route, 60 um to the even and error taps
cw_mo_n mo_n gnd 12f $ estimated route, 60 um to the even and error taps

* trim, tap and threshold DACs
xtrim_e te0 te1 te2 te3 te4 te5 ir_trim0 itrim_ep itrim_en vddl vcc gnd trim_dac
xtrim_o to0 to1 to2 to3 to4 to5 ir_trim1 itrim_op itrim_on vddl vcc gnd trim_dac
xtrim_x tx0 tx1 tx2 tx3 tx4 tx5 ir_trim2 itrim_xp itrim_xn vddl vcc gnd trim_dac
xtap_e he0 he1 he2 he3 he4 ir_tap0 itap_e vddl vddl vcc gnd tap_dac
xtap_o ho0 ho1 ho2 ho3 ho4 ir_tap1 itap_o vddl vddl vcc gnd tap_dac
xtap_x hx0 hx1 hx2 hx3 hx4 ir_tap2 itap_x vddl vddl vcc gnd tap_dac
xdlev dl0 dl1 dl2 dl3 dl4 dl5 ir_dlev itrim_xp itrim_xn vddl vcc gnd dlev_dac

* divide the clock
xdiv ckd_p ckd_n ck2i_p ck2i_n ck2q_p ck2q_n ck4_p ck4_n ck4d_p ck4d_n ibias vcc gnd cml_div

* demultiplex each phase to four streams
xdmx_e qe_p qe_n ck2i_p ck2i_n ck4_p ck4_n de0p de0n de1p de1n de2p de2n de3p de3n ibias vcc gnd cml_demux4
xdmx_o qo_p qo_n ck2q_p ck2q_n ck4_p ck4_n do0p do0n do1p do1n do2p do2n do3p do3n ibias vcc gnd cml_demux4
xdmx_x qx_p qx_n ck2i_p ck2i_n ck4_p ck4_n dx0p dx0n dx1p dx1n dx2p dx2n dx3p dx3n ibias vcc gnd cml_demux4

* convert to CMOS
* The word clock's converter takes ck4d uncrossed, so the deserialiser shifts on the rising edge of ck4,
* mid-bit, because the demultiplexers move on its falling edge.
xc2c_e0 de0p de0n d0 ibias vcc vddl gnd cml2cmos
xc2c_e1 de1p de1n d1 ibias vcc vddl gnd cml2cmos
xc2c_e2 de2p de2n d2 ibias vcc vddl gnd cml2cmos
xc2c_e3 de3p de3n d3 ibias vcc vddl gnd cml2cmos
xc2c_o0 do0p do0n d4 ibias vcc vddl gnd cml2cmos
xc2c_o1 do1p do1n d5 ibias vcc vddl gnd cml2cmos
xc2c_o2 do2p do2n d6 ibias vcc vddl gnd cml2cmos
xc2c_o3 do3p do3n d7 ibias vcc vddl gnd cml2cmos
xc2c_x0 dx0p dx0n d8 ibias vcc vddl gnd cml2cmos
xc2c_x1 dx1p dx1n d9 ibias vcc vddl gnd cml2cmos
xc2c_x2 dx2p dx2n d10 ibias vcc vddl gnd cml2cmos
xc2c_x3 dx3p dx3n d11 ibias vcc vddl gnd cml2cmos
xc2c_ck ck4d_p ck4d_n ckw ibias vcc vddl gnd cml2cmos

* deserialise to 48 bits
xcdiv ckw ck312 vddl gnd cmos_div
xdes d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 ckw ck312
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ vddl gnd cmos_deser
.ends
