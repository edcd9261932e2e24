deserialiser behind thirteen converters at 1.25 Gb/s
.include cells/cml2cmos.spice
.include cells/cmos_div.spice
.include cells/cmos_deser.spice
.include cells/bias.spice

* supplies, one source a block
vcc vcc gnd dc {vdd}
vcconv vcc_conv gnd dc {vdd}
vconv vddl_conv gnd dc {vddl}
vdiv vddl_div gnd dc {vddl}
vdes vddl_des gnd dc {vddl}
vbias vddl_bias gnd dc {vddl}

* bias from 100 uA
iref_bias vcc iref 100u
xbias iref nb ibc irb irt0 irt1 irt2 irh0 irh1 irh2 ird vddl_bias vcc gnd bias

* drive the 1.25 GHz clock at level D, 50 ohm a side, rising at 200 ps + n * 800 ps
vckp ckp_src gnd pulse({vdd-0.3} {vdd} 190p 20p 20p 380p 800p)
vckn ckn_src gnd pulse({vdd} {vdd-0.3} 190p 20p 20p 380p 800p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* convert the clock with its inputs swapped, so that ck rises mid-bit
xck ckn ckp ck nb vcc_conv vddl_conv gnd cml2cmos
cw_ck ck gnd 20f $ estimated route, 100 um

* drive twelve known streams at level D, 50 ohm a side, each changing 45 ps after a clock rising edge
vdp0 dp0_src gnd pwl(0 {vdd} 1835p {vdd} 1855p {vdd-0.3} 2635p {vdd-0.3} 2655p {vdd} 5835p {vdd} 5855p {vdd-0.3} 6635p {vdd-0.3} 6655p {vdd} 8235p {vdd} 8255p {vdd-0.3}
+ 10635p {vdd-0.3} 10655p {vdd} 12235p {vdd} 12255p {vdd-0.3} 13035p {vdd-0.3} 13055p {vdd} 13835p {vdd} 13855p {vdd-0.3} 15435p {vdd-0.3} 15455p {vdd} 16235p {vdd} 16255p {vdd-0.3}
+ 17035p {vdd-0.3} 17055p {vdd})
vdn0 dn0_src gnd pwl(0 {vdd-0.3} 1835p {vdd-0.3} 1855p {vdd} 2635p {vdd} 2655p {vdd-0.3} 5835p {vdd-0.3} 5855p {vdd} 6635p {vdd} 6655p {vdd-0.3} 8235p {vdd-0.3} 8255p {vdd}
+ 10635p {vdd} 10655p {vdd-0.3} 12235p {vdd-0.3} 12255p {vdd} 13035p {vdd} 13055p {vdd-0.3} 13835p {vdd-0.3} 13855p {vdd} 15435p {vdd} 15455p {vdd-0.3} 16235p {vdd-0.3} 16255p {vdd}
+ 17035p {vdd} 17055p {vdd-0.3})
rdp0 dp0_src dp0 50
rdn0 dn0_src dn0 50
vdp1 dp1_src gnd pwl(0 {vdd-0.3} 1035p {vdd-0.3} 1055p {vdd} 1835p {vdd} 1855p {vdd-0.3} 2635p {vdd-0.3} 2655p {vdd} 3435p {vdd} 3455p {vdd-0.3} 5035p {vdd-0.3} 5055p {vdd}
+ 9035p {vdd} 9055p {vdd-0.3} 9835p {vdd-0.3} 9855p {vdd} 10635p {vdd} 10655p {vdd-0.3} 13835p {vdd-0.3} 13855p {vdd} 16235p {vdd} 16255p {vdd-0.3})
vdn1 dn1_src gnd pwl(0 {vdd} 1035p {vdd} 1055p {vdd-0.3} 1835p {vdd-0.3} 1855p {vdd} 2635p {vdd} 2655p {vdd-0.3} 3435p {vdd-0.3} 3455p {vdd} 5035p {vdd} 5055p {vdd-0.3}
+ 9035p {vdd-0.3} 9055p {vdd} 9835p {vdd} 9855p {vdd-0.3} 10635p {vdd-0.3} 10655p {vdd} 13835p {vdd} 13855p {vdd-0.3} 16235p {vdd-0.3} 16255p {vdd})
rdp1 dp1_src dp1 50
rdn1 dn1_src dn1 50
vdp2 dp2_src gnd pwl(0 {vdd-0.3} 1835p {vdd-0.3} 1855p {vdd} 4235p {vdd} 4255p {vdd-0.3} 6635p {vdd-0.3} 6655p {vdd} 7435p {vdd} 7455p {vdd-0.3} 9035p {vdd-0.3} 9055p {vdd}
+ 9835p {vdd} 9855p {vdd-0.3} 11435p {vdd-0.3} 11455p {vdd} 13035p {vdd} 13055p {vdd-0.3} 13835p {vdd-0.3} 13855p {vdd} 15435p {vdd} 15455p {vdd-0.3} 16235p {vdd-0.3} 16255p {vdd}
+ 17035p {vdd} 17055p {vdd-0.3})
vdn2 dn2_src gnd pwl(0 {vdd} 1835p {vdd} 1855p {vdd-0.3} 4235p {vdd-0.3} 4255p {vdd} 6635p {vdd} 6655p {vdd-0.3} 7435p {vdd-0.3} 7455p {vdd} 9035p {vdd} 9055p {vdd-0.3}
+ 9835p {vdd-0.3} 9855p {vdd} 11435p {vdd} 11455p {vdd-0.3} 13035p {vdd-0.3} 13055p {vdd} 13835p {vdd} 13855p {vdd-0.3} 15435p {vdd-0.3} 15455p {vdd} 16235p {vdd} 16255p {vdd-0.3}
+ 17035p {vdd-0.3} 17055p {vdd})
rdp2 dp2_src dp2 50
rdn2 dn2_src dn2 50
vdp3 dp3_src gnd pwl(0 {vdd-0.3} 4235p {vdd-0.3} 4255p {vdd} 5835p {vdd} 5855p {vdd-0.3} 9035p {vdd-0.3} 9055p {vdd} 9835p {vdd} 9855p {vdd-0.3} 10635p {vdd-0.3} 10655p {vdd}
+ 11435p {vdd} 11455p {vdd-0.3} 13835p {vdd-0.3} 13855p {vdd} 17035p {vdd} 17055p {vdd-0.3})
vdn3 dn3_src gnd pwl(0 {vdd} 4235p {vdd} 4255p {vdd-0.3} 5835p {vdd-0.3} 5855p {vdd} 9035p {vdd} 9055p {vdd-0.3} 9835p {vdd-0.3} 9855p {vdd} 10635p {vdd} 10655p {vdd-0.3}
+ 11435p {vdd-0.3} 11455p {vdd} 13835p {vdd} 13855p {vdd-0.3} 17035p {vdd-0.3} 17055p {vdd})
rdp3 dp3_src dp3 50
rdn3 dn3_src dn3 50
vdp4 dp4_src gnd pwl(0 {vdd-0.3} 1835p {vdd-0.3} 1855p {vdd} 2635p {vdd} 2655p {vdd-0.3} 4235p {vdd-0.3} 4255p {vdd} 5035p {vdd} 5055p {vdd-0.3} 6635p {vdd-0.3} 6655p {vdd}
+ 8235p {vdd} 8255p {vdd-0.3} 9035p {vdd-0.3} 9055p {vdd} 10635p {vdd} 10655p {vdd-0.3} 11435p {vdd-0.3} 11455p {vdd} 12235p {vdd} 12255p {vdd-0.3} 13035p {vdd-0.3} 13055p {vdd}
+ 14635p {vdd} 14655p {vdd-0.3} 15435p {vdd-0.3} 15455p {vdd})
vdn4 dn4_src gnd pwl(0 {vdd} 1835p {vdd} 1855p {vdd-0.3} 2635p {vdd-0.3} 2655p {vdd} 4235p {vdd} 4255p {vdd-0.3} 5035p {vdd-0.3} 5055p {vdd} 6635p {vdd} 6655p {vdd-0.3}
+ 8235p {vdd-0.3} 8255p {vdd} 9035p {vdd} 9055p {vdd-0.3} 10635p {vdd-0.3} 10655p {vdd} 11435p {vdd} 11455p {vdd-0.3} 12235p {vdd-0.3} 12255p {vdd} 13035p {vdd} 13055p {vdd-0.3}
+ 14635p {vdd-0.3} 14655p {vdd} 15435p {vdd} 15455p {vdd-0.3})
rdp4 dp4_src dp4 50
rdn4 dn4_src dn4 50
vdp5 dp5_src gnd pwl(0 {vdd-0.3} 1035p {vdd-0.3} 1055p {vdd} 1835p {vdd} 1855p {vdd-0.3} 2635p {vdd-0.3} 2655p {vdd} 4235p {vdd} 4255p {vdd-0.3} 5035p {vdd-0.3} 5055p {vdd}
+ 8235p {vdd} 8255p {vdd-0.3} 9035p {vdd-0.3} 9055p {vdd} 10635p {vdd} 10655p {vdd-0.3} 13035p {vdd-0.3} 13055p {vdd} 14635p {vdd} 14655p {vdd-0.3} 15435p {vdd-0.3} 15455p {vdd}
+ 16235p {vdd} 16255p {vdd-0.3})
vdn5 dn5_src gnd pwl(0 {vdd} 1035p {vdd} 1055p {vdd-0.3} 1835p {vdd-0.3} 1855p {vdd} 2635p {vdd} 2655p {vdd-0.3} 4235p {vdd-0.3} 4255p {vdd} 5035p {vdd} 5055p {vdd-0.3}
+ 8235p {vdd-0.3} 8255p {vdd} 9035p {vdd} 9055p {vdd-0.3} 10635p {vdd-0.3} 10655p {vdd} 13035p {vdd} 13055p {vdd-0.3} 14635p {vdd-0.3} 14655p {vdd} 15435p {vdd} 15455p {vdd-0.3}
+ 16235p {vdd-0.3} 16255p {vdd})
rdp5 dp5_src dp5 50
rdn5 dn5_src dn5 50
vdp6 dp6_src gnd pwl(0 {vdd} 3435p {vdd} 3455p {vdd-0.3} 5035p {vdd-0.3} 5055p {vdd} 5835p {vdd} 5855p {vdd-0.3} 8235p {vdd-0.3} 8255p {vdd} 9035p {vdd} 9055p {vdd-0.3}
+ 9835p {vdd-0.3} 9855p {vdd} 11435p {vdd} 11455p {vdd-0.3} 13035p {vdd-0.3} 13055p {vdd} 15435p {vdd} 15455p {vdd-0.3} 16235p {vdd-0.3} 16255p {vdd} 17035p {vdd} 17055p {vdd-0.3})
vdn6 dn6_src gnd pwl(0 {vdd-0.3} 3435p {vdd-0.3} 3455p {vdd} 5035p {vdd} 5055p {vdd-0.3} 5835p {vdd-0.3} 5855p {vdd} 8235p {vdd} 8255p {vdd-0.3} 9035p {vdd-0.3} 9055p {vdd}
+ 9835p {vdd} 9855p {vdd-0.3} 11435p {vdd-0.3} 11455p {vdd} 13035p {vdd} 13055p {vdd-0.3} 15435p {vdd-0.3} 15455p {vdd} 16235p {vdd} 16255p {vdd-0.3} 17035p {vdd-0.3} 17055p {vdd})
rdp6 dp6_src dp6 50
rdn6 dn6_src dn6 50
vdp7 dp7_src gnd pwl(0 {vdd} 1035p {vdd} 1055p {vdd-0.3} 1835p {vdd-0.3} 1855p {vdd} 5035p {vdd} 5055p {vdd-0.3} 5835p {vdd-0.3} 5855p {vdd} 7435p {vdd} 7455p {vdd-0.3}
+ 9835p {vdd-0.3} 9855p {vdd} 11435p {vdd} 11455p {vdd-0.3} 12235p {vdd-0.3} 12255p {vdd} 13035p {vdd} 13055p {vdd-0.3} 14635p {vdd-0.3} 14655p {vdd} 15435p {vdd} 15455p {vdd-0.3}
+ 16235p {vdd-0.3} 16255p {vdd})
vdn7 dn7_src gnd pwl(0 {vdd-0.3} 1035p {vdd-0.3} 1055p {vdd} 1835p {vdd} 1855p {vdd-0.3} 5035p {vdd-0.3} 5055p {vdd} 5835p {vdd} 5855p {vdd-0.3} 7435p {vdd-0.3} 7455p {vdd}
+ 9835p {vdd} 9855p {vdd-0.3} 11435p {vdd-0.3} 11455p {vdd} 12235p {vdd} 12255p {vdd-0.3} 13035p {vdd-0.3} 13055p {vdd} 14635p {vdd} 14655p {vdd-0.3} 15435p {vdd-0.3} 15455p {vdd}
+ 16235p {vdd} 16255p {vdd-0.3})
rdp7 dp7_src dp7 50
rdn7 dn7_src dn7 50
vdp8 dp8_src gnd pwl(0 {vdd} 1035p {vdd} 1055p {vdd-0.3} 3435p {vdd-0.3} 3455p {vdd} 6635p {vdd} 6655p {vdd-0.3} 8235p {vdd-0.3} 8255p {vdd} 9035p {vdd} 9055p {vdd-0.3}
+ 11435p {vdd-0.3} 11455p {vdd} 12235p {vdd} 12255p {vdd-0.3} 13035p {vdd-0.3} 13055p {vdd} 14635p {vdd} 14655p {vdd-0.3} 16235p {vdd-0.3} 16255p {vdd})
vdn8 dn8_src gnd pwl(0 {vdd-0.3} 1035p {vdd-0.3} 1055p {vdd} 3435p {vdd} 3455p {vdd-0.3} 6635p {vdd-0.3} 6655p {vdd} 8235p {vdd} 8255p {vdd-0.3} 9035p {vdd-0.3} 9055p {vdd}
+ 11435p {vdd} 11455p {vdd-0.3} 12235p {vdd-0.3} 12255p {vdd} 13035p {vdd} 13055p {vdd-0.3} 14635p {vdd-0.3} 14655p {vdd} 16235p {vdd} 16255p {vdd-0.3})
rdp8 dp8_src dp8 50
rdn8 dn8_src dn8 50
vdp9 dp9_src gnd pwl(0 {vdd} 1035p {vdd} 1055p {vdd-0.3} 1835p {vdd-0.3} 1855p {vdd} 2635p {vdd} 2655p {vdd-0.3} 5835p {vdd-0.3} 5855p {vdd} 8235p {vdd} 8255p {vdd-0.3}
+ 10635p {vdd-0.3} 10655p {vdd} 11435p {vdd} 11455p {vdd-0.3} 13035p {vdd-0.3} 13055p {vdd} 13835p {vdd} 13855p {vdd-0.3} 15435p {vdd-0.3} 15455p {vdd} 17035p {vdd} 17055p {vdd-0.3})
vdn9 dn9_src gnd pwl(0 {vdd-0.3} 1035p {vdd-0.3} 1055p {vdd} 1835p {vdd} 1855p {vdd-0.3} 2635p {vdd-0.3} 2655p {vdd} 5835p {vdd} 5855p {vdd-0.3} 8235p {vdd-0.3} 8255p {vdd}
+ 10635p {vdd} 10655p {vdd-0.3} 11435p {vdd-0.3} 11455p {vdd} 13035p {vdd} 13055p {vdd-0.3} 13835p {vdd-0.3} 13855p {vdd} 15435p {vdd} 15455p {vdd-0.3} 17035p {vdd-0.3} 17055p {vdd})
rdp9 dp9_src dp9 50
rdn9 dn9_src dn9 50
vdp10 dp10_src gnd pwl(0 {vdd} 1835p {vdd} 1855p {vdd-0.3} 3435p {vdd-0.3} 3455p {vdd} 4235p {vdd} 4255p {vdd-0.3} 5035p {vdd-0.3} 5055p {vdd} 5835p {vdd} 5855p {vdd-0.3}
+ 6635p {vdd-0.3} 6655p {vdd} 7435p {vdd} 7455p {vdd-0.3} 8235p {vdd-0.3} 8255p {vdd} 13835p {vdd} 13855p {vdd-0.3})
vdn10 dn10_src gnd pwl(0 {vdd-0.3} 1835p {vdd-0.3} 1855p {vdd} 3435p {vdd} 3455p {vdd-0.3} 4235p {vdd-0.3} 4255p {vdd} 5035p {vdd} 5055p {vdd-0.3} 5835p {vdd-0.3} 5855p {vdd}
+ 6635p {vdd} 6655p {vdd-0.3} 7435p {vdd-0.3} 7455p {vdd} 8235p {vdd} 8255p {vdd-0.3} 13835p {vdd-0.3} 13855p {vdd})
rdp10 dp10_src dp10 50
rdn10 dn10_src dn10 50
vdp11 dp11_src gnd pwl(0 {vdd-0.3} 1035p {vdd-0.3} 1055p {vdd} 3435p {vdd} 3455p {vdd-0.3} 4235p {vdd-0.3} 4255p {vdd} 6635p {vdd} 6655p {vdd-0.3} 8235p {vdd-0.3} 8255p {vdd}
+ 9835p {vdd} 9855p {vdd-0.3} 11435p {vdd-0.3} 11455p {vdd} 12235p {vdd} 12255p {vdd-0.3} 13035p {vdd-0.3} 13055p {vdd} 13835p {vdd} 13855p {vdd-0.3} 14635p {vdd-0.3} 14655p {vdd}
+ 15435p {vdd} 15455p {vdd-0.3} 16235p {vdd-0.3} 16255p {vdd})
vdn11 dn11_src gnd pwl(0 {vdd} 1035p {vdd} 1055p {vdd-0.3} 3435p {vdd-0.3} 3455p {vdd} 4235p {vdd} 4255p {vdd-0.3} 6635p {vdd-0.3} 6655p {vdd} 8235p {vdd} 8255p {vdd-0.3}
+ 9835p {vdd-0.3} 9855p {vdd} 11435p {vdd} 11455p {vdd-0.3} 12235p {vdd-0.3} 12255p {vdd} 13035p {vdd} 13055p {vdd-0.3} 13835p {vdd-0.3} 13855p {vdd} 14635p {vdd} 14655p {vdd-0.3}
+ 15435p {vdd-0.3} 15455p {vdd} 16235p {vdd} 16255p {vdd-0.3})
rdp11 dp11_src dp11 50
rdn11 dn11_src dn11 50

* convert the streams
xc0 dp0 dn0 d0 nb vcc_conv vddl_conv gnd cml2cmos
cw_d0 d0 gnd 10f $ estimated route, 50 um
xc1 dp1 dn1 d1 nb vcc_conv vddl_conv gnd cml2cmos
cw_d1 d1 gnd 10f $ estimated route, 50 um
xc2 dp2 dn2 d2 nb vcc_conv vddl_conv gnd cml2cmos
cw_d2 d2 gnd 10f $ estimated route, 50 um
xc3 dp3 dn3 d3 nb vcc_conv vddl_conv gnd cml2cmos
cw_d3 d3 gnd 10f $ estimated route, 50 um
xc4 dp4 dn4 d4 nb vcc_conv vddl_conv gnd cml2cmos
cw_d4 d4 gnd 10f $ estimated route, 50 um
xc5 dp5 dn5 d5 nb vcc_conv vddl_conv gnd cml2cmos
cw_d5 d5 gnd 10f $ estimated route, 50 um
xc6 dp6 dn6 d6 nb vcc_conv vddl_conv gnd cml2cmos
cw_d6 d6 gnd 10f $ estimated route, 50 um
xc7 dp7 dn7 d7 nb vcc_conv vddl_conv gnd cml2cmos
cw_d7 d7 gnd 10f $ estimated route, 50 um
xc8 dp8 dn8 d8 nb vcc_conv vddl_conv gnd cml2cmos
cw_d8 d8 gnd 10f $ estimated route, 50 um
xc9 dp9 dn9 d9 nb vcc_conv vddl_conv gnd cml2cmos
cw_d9 d9 gnd 10f $ estimated route, 50 um
xc10 dp10 dn10 d10 nb vcc_conv vddl_conv gnd cml2cmos
cw_d10 d10 gnd 10f $ estimated route, 50 um
xc11 dp11 dn11 d11 nb vcc_conv vddl_conv gnd cml2cmos
cw_d11 d11 gnd 10f $ estimated route, 50 um

* divide and deserialise
xdiv ck ck312 vddl_div gnd cmos_div
xdes d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 ck ck312
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 vddl_des gnd cmos_deser

* load each output with a flip-flop's input and its route
cq0 q0 gnd 5f
cq1 q1 gnd 5f
cq2 q2 gnd 5f
cq3 q3 gnd 5f
cq4 q4 gnd 5f
cq5 q5 gnd 5f
cq6 q6 gnd 5f
cq7 q7 gnd 5f
cq8 q8 gnd 5f
cq9 q9 gnd 5f
cq10 q10 gnd 5f
cq11 q11 gnd 5f
cq12 q12 gnd 5f
cq13 q13 gnd 5f
cq14 q14 gnd 5f
cq15 q15 gnd 5f
cq16 q16 gnd 5f
cq17 q17 gnd 5f
cq18 q18 gnd 5f
cq19 q19 gnd 5f
cq20 q20 gnd 5f
cq21 q21 gnd 5f
cq22 q22 gnd 5f
cq23 q23 gnd 5f
cq24 q24 gnd 5f
cq25 q25 gnd 5f
cq26 q26 gnd 5f
cq27 q27 gnd 5f
cq28 q28 gnd 5f
cq29 q29 gnd 5f
cq30 q30 gnd 5f
cq31 q31 gnd 5f
cq32 q32 gnd 5f
cq33 q33 gnd 5f
cq34 q34 gnd 5f
cq35 q35 gnd 5f
cq36 q36 gnd 5f
cq37 q37 gnd 5f
cq38 q38 gnd 5f
cq39 q39 gnd 5f
cq40 q40 gnd 5f
cq41 q41 gnd 5f
cq42 q42 gnd 5f
cq43 q43 gnd 5f
cq44 q44 gnd 5f
cq45 q45 gnd 5f
cq46 q46 gnd 5f
cq47 q47 gnd 5f

* start both counters from zero
* Without this ngspice's operating point fails at tt and ss (gmin and source stepping, then the transient op).
.ic v(xdiv.f1_m)=0 v(xdiv.f1_s)=0 v(xdiv.f2_m)=0 v(xdiv.f2_s)=0 v(xdes.fa_m)=0 v(xdes.fa_s)=0 v(xdes.fb_m)=0 v(xdes.fb_s)=0

* keep the vectors that the figures read
.save v(ck) v(ck312) v(ckp) v(ckn) v(dp0) v(dn0) v(vddl_conv) i(vcconv) i(vconv) i(vdiv) i(vdes)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
.save v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23)
.save v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35)
.save v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47)

.tran 2p 18.4n 0 10p
.control
run
write limits.raw
linearize
let dt = time[1] - time[0]
let npts = length(time)
let tend = time[npts-1]
let half = mean(v(vddl_conv))/2

* find the crossings of every timing signal
let sig_ckin = v(ckn) - v(ckp)
let sig_ck = v(ck) - half
let sig_cki = v(ck) - half
let sig_cld = v(ck312) - half
let sig_in0 = v(dp0) - v(dn0)
foreach s d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
  let sig_$s = v($s) - half
end
foreach s ckin ck cki cld in0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
  let y = sig_$s
  let up = y gt 0
  let change = up[1,npts-1] - up[0,npts-2]
  let tx = vector(64)
  let dx = vector(64)
  let nx = 0
  let i = 0
  while i < npts - 1
    if change[i] ne 0
      if nx < 64
        let tx[nx] = time[i] - y[i]*(time[i+1] - time[i])/(y[i+1] - y[i])
        let dx[nx] = change[i]
        let nx = nx + 1
      end
    end
    let i = i + 1
  end
  let tx_$s = tx
  let dx_$s = dx
  let nx_$s = nx
end

* measure the converter delay on the clock and on stream 0
let delay = 0
let j = 0
while j < nx_ck
  let tout = tx_ck[j]
  if tout > 1.5e-9
    let tin = 0
    let k = 0
    while k < nx_ckin
      if tx_ckin[k] < tout
        let tin = tx_ckin[k]
      end
      let k = k + 1
    end
    if tout - tin > delay
      let delay = tout - tin
    end
  end
  let j = j + 1
end
let j = 0
while j < nx_d0
  let tout = tx_d0[j]
  if tout > 1.5e-9
    let tin = 0
    let k = 0
    while k < nx_in0
      if tx_in0[k] < tout
        let tin = tx_in0[k]
      end
      let k = k + 1
    end
    if tout - tin > delay
      let delay = tout - tin
    end
  end
  let j = j + 1
end
if nx_ck < 8
  let delay = 1
end
if nx_d0 < 4
  let delay = 1
end
let cml2cmos_delay_ps = 1e12*delay

* measure the worst duty of ck
let duty = 50
let cycles = 0
let j = 0
while j < nx_ck - 2
  if dx_ck[j] > 0
    if tx_ck[j] > 1.5e-9
      let dd = 100*(tx_ck[j+1] - tx_ck[j])/(tx_ck[j+2] - tx_ck[j])
      let cycles = cycles + 1
      if abs(dd - 50) > abs(duty - 50)
        let duty = dd
      end
    end
  end
  let j = j + 1
end
if cycles < 4
  let duty = 0
end
let cml2cmos_duty_pct = duty

* measure the data window around every shift edge at the flip-flop pins
let setup = 1
let hold = 1
let edges = 0
foreach s d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
  let txs = tx_$s
  let j = 0
  while j < nx_cki
    let tc = tx_cki[j]
    if dx_cki[j] > 0
      if tc > 1.5e-9
        let before = 0
        let after = 1
        let k = 0
        while k < nx_$s
          let tk = txs[k]
          if tk < tc
            let before = tk
          else
            if tk < after
              let after = tk
            end
          end
          let k = k + 1
        end
        let edges = edges + 1
        if tc - before < setup
          let setup = tc - before
        end
        if after - tc < hold
          let hold = after - tc
        end
      end
    end
    let j = j + 1
  end
end

if edges < 12
  let setup = -1
  let hold = -1
end

* subtract the latch's own setup and hold at tt
* They were found by moving ideal streams against ck in 30 ps steps until bits were lost.
* The latches close on the phase gates, which lag ck, so the hold time is positive.
let tsetup_latch = 0
let thold_latch = 90e-12
let setup_margin_ps = 1e12*(setup - tsetup_latch)
let hold_margin_ps = 1e12*(hold - thold_latch)

* sample q at every falling edge of ck312, as the lane does
let words = vector(480)
let tload = vector(10)
let nw = 0
let lag = 0
let j = 0
while j < nx_cld - 1
  let tl = tx_cld[j]
  let tf = tx_cld[j+1]
  if dx_cld[j] > 0
    if tl > 3e-9
      if tf < tend - 0.2e-9
        if nw < 10
          let idx = floor(tf/dt)
          let w0 = floor(tl/dt)
          let w1 = floor((tl + 3.2e-9)/dt)
          if w1 > npts - 1
            let w1 = npts - 1
          end
          let tload[nw] = tl
          let qbit = 0
          foreach q q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
            let level = v($q)
            let words[nw*48 + qbit] = level[idx] gt half
            let up = level gt half
            let moved = abs(up[w0+1,w1] - up[w0,w1-1])
            let when = moved*time[w0+1,w1]
            if vecmax(when) - tl > lag
              let lag = vecmax(when) - tl
            end
            let qbit = qbit + 1
          end
          let nw = nw + 1
        end
      end
    end
  end
  let j = j + 1
end

* time the latest change of q after the rising edge of ck312
let word_lag_ps = 1e12*lag

* compare the words with the patterns at the best word boundary
compose pattern values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1
let nbits = 22
let best = 480
let first = 0
let c = 0
while c < nbits
  if c + 4*nw - 1 < nbits
    let err = 0
    let n = 0
    while n < nw
      let k = 0
      while k < 12
        let bit = 0
        while bit < 4
          let err = err + abs(words[n*48 + 4*k + bit] - pattern[k*nbits + c + 4*n + bit])
          let bit = bit + 1
        end
        let k = k + 1
      end
      let n = n + 1
    end
    if err < best
      let best = err
      let first = c
    end
  end
  let c = c + 1
end
if nw < 3
  let best = 480
end
let deser_errors = best
let deser_bits = 48*nw

* time the earliest bit of the first word from its edge at the bench source to a settled q
let latency_ps = 1e12*(tload[0] + lag - 1045e-12 - 800e-12*(first - 1))

* average the supply currents over four words
let i0 = floor(4e-9/dt)
let i1 = floor(16.8e-9/dt)
let icc = -i(vcconv)
let iconv = -i(vconv)
let idiv = -i(vdiv)
let ides = -i(vdes)
let cml2cmos_vcc_ma = 1e3*mean(icc[i0,i1])
let cml2cmos_vddl_ma = 1e3*mean(iconv[i0,i1])
let cmos_div_ma = 1e3*mean(idiv[i0,i1])
let cmos_deser_ma = 1e3*mean(ides[i0,i1])

print deser_errors deser_bits cml2cmos_delay_ps cml2cmos_duty_pct setup_margin_ps hold_margin_ps word_lag_ps latency_ps
print cml2cmos_vcc_ma cml2cmos_vddl_ma cmos_div_ma cmos_deser_ma
.endc
.end
