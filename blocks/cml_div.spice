* CML clock divider

* The divider has no reset. Each ÷2 stage starts in either of its two states, so ck4 can rise on any one of
* the four rising edges of ck in a period of ck4, and the demultiplexers' groups of four shift by 0 to 3 bits.
* The output order within a group stays in time order in every state.
.subckt cml_div ckp ckn ckip ckin ckqp ckqn ck4p ck4n ck4dp ck4dn ibias vcc gnd
* ckip ckin: 2.5 GHz I, level K, toggles on the rising edge of ckp
* ckqp ckqn: 2.5 GHz Q, level K, toggles on the falling edge of ckp (I delayed by a quarter period, 100 ps)
* ck4p ck4n: 1.25 GHz, level K, toggles on the rising edge of ckip
* ck4dp ck4dn: 1.25 GHz, level D, in phase with ck4p (for cml2cmos)

* divide the 5 GHz clock
xm1 s1n s1p ckp ckn m1p m1n ibias vcc gnd cml_latch units=6
xs1 m1p m1n ckn ckp s1p s1n ibias vcc gnd cml_latch units=6

* buffer I and Q to level K
xbi m1p m1n ckip ckin ibias vcc gnd clk_buf
xbq s1p s1n ckqp ckqn ibias vcc gnd clk_buf

* divide I
xm2 s2n s2p ckip ckin ck4dp ck4dn ibias vcc gnd cml_latch units=2
xs2 ck4dp ck4dn ckin ckip s2p s2n ibias vcc gnd cml_latch units=2

* buffer the 1.25 GHz clock to level K
xb4 ck4dp ck4dn ck4p ck4n ibias vcc gnd clk_buf
.ends
