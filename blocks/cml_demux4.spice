* CML 1:4 demultiplexer

* q0 to q3 change together on the falling edge of ck4p, one latch clock-to-q later, and hold for 800 ps.
* Sample them on the rising edge of ck4p (ck4dp of cml_div), which falls mid-bit.
* ck2 is ckip of cml_div for the even and error streams and ckqp for the odd stream, so that both of its
* edges fall mid-bit. q_j at a rising edge of ck4p holds the bit that the 1:2 rank captured 1200 - 200 j ps before.
.subckt cml_demux4 dp dn ck2p ck2n ck4p ck4n q0p q0n q1p q1n q2p q2n q3p q3n ibias vcc gnd

* capture the later bit of each pair on the falling edge of ck2
xa1 dp dn ck2p ck2n a1p a1n ibias vcc gnd cml_latch units=2
xa2 a1p a1n ck2n ck2p ap an ibias vcc gnd cml_latch units=2

* capture the earlier bit on the rising edge and delay it by half a period
xb1 dp dn ck2n ck2p b1p b1n ibias vcc gnd cml_latch units=2
xb2 b1p b1n ck2p ck2n b2p b2n ibias vcc gnd cml_latch units=2
xb3 b2p b2n ck2n ck2p bp bn ibias vcc gnd cml_latch units=2

* split the earlier bits into q0 and q2
xc1 bp bn ck4n ck4p c1p c1n ibias vcc gnd cml_latch units=1
xc2 c1p c1n ck4p ck4n c2p c2n ibias vcc gnd cml_latch units=1
xc3 c2p c2n ck4n ck4p q0p q0n ibias vcc gnd cml_latch units=1
xe1 bp bn ck4p ck4n e1p e1n ibias vcc gnd cml_latch units=1
xe2 e1p e1n ck4n ck4p q2p q2n ibias vcc gnd cml_latch units=1

* split the later bits into q1 and q3
xf1 ap an ck4n ck4p f1p f1n ibias vcc gnd cml_latch units=1
xf2 f1p f1n ck4p ck4n f2p f2n ibias vcc gnd cml_latch units=1
xf3 f2p f2n ck4n ck4p q1p q1n ibias vcc gnd cml_latch units=1
xg1 ap an ck4p ck4n g1p g1n ibias vcc gnd cml_latch units=1
xg2 g1p g1n ck4n ck4p q3p q3n ibias vcc gnd cml_latch units=1
.ends
