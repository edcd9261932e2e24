demux bench, 5 Gb/s PRBS7 into cml_div and cml_demux4
* written by benches/generate/demux.py
.include cells/cml_latch.spice
.include cells/clk_buf.spice
.include cells/cml2cmos.spice
.include cells/bias.spice
.include blocks/cml_div.spice
.include blocks/cml_demux4.spice

.param ckdelay=0

* supplies
vcc vcc 0 {vdd}
vccdiv vccdiv 0 {vdd}
vccdemux vccdemux 0 {vdd}
vddl vddl 0 {vddl}

* bias the tails from 100 uA, as the lane does
iref_bias vcc iref 100u
xbias iref nb ibc irb irt0 irt1 irt2 irh0 irh1 irh2 ird vddl vcc 0 bias

* drive the 5 GHz clock through 50 ohm a side
vckp cksp 0 pulse({vdd-0.3} {vdd} {190p+ckdelay} 20p 20p 80p 200p)
vckn cksn 0 pulse({vdd} {vdd-0.3} {190p+ckdelay} 20p 20p 80p 200p)
rckp cksp ckdp 50
rckn cksn ckdn 50
xbuf ckdp ckdn ckkp ckkn nb vcc 0 clk_buf

* drive the even stream through 50 ohm a side
* Bit k occupies 340 ps + 200 k ps, which puts its edges 40 ps after the falling edges of the source clock,
* as a slicer slave behind its clock buffer would deliver them.
vdatap dsp 0 pwl(
+ 0 {vdd-0.3} 930p {vdd-0.3} 950p {vdd} 1330p {vdd} 1350p {vdd-0.3} 2130p {vdd-0.3}
+ 2150p {vdd} 2330p {vdd} 2350p {vdd-0.3} 2530p {vdd-0.3} 2550p {vdd} 2730p {vdd}
+ 2750p {vdd-0.3} 3330p {vdd-0.3} 3350p {vdd} 4130p {vdd} 4150p {vdd-0.3} 4530p {vdd-0.3}
+ 4550p {vdd} 4730p {vdd} 4750p {vdd-0.3} 5330p {vdd-0.3} 5350p {vdd} 5530p {vdd}
+ 5550p {vdd-0.3} 5730p {vdd-0.3} 5750p {vdd} 6130p {vdd} 6150p {vdd-0.3} 6530p {vdd-0.3}
+ 6550p {vdd} 7130p {vdd} 7150p {vdd-0.3} 7330p {vdd-0.3} 7350p {vdd} 7530p {vdd}
+ 7550p {vdd-0.3} 7730p {vdd-0.3} 7750p {vdd} 7930p {vdd} 7950p {vdd-0.3} 8330p {vdd-0.3}
+ 8350p {vdd} 9330p {vdd} 9350p {vdd-0.3} 9530p {vdd-0.3} 9550p {vdd} 9730p {vdd}
+ 9750p {vdd-0.3} 10530p {vdd-0.3} 10550p {vdd} 11130p {vdd} 11150p {vdd-0.3}
+ )
vdatan dsn 0 pwl(
+ 0 {vdd} 930p {vdd} 950p {vdd-0.3} 1330p {vdd-0.3} 1350p {vdd} 2130p {vdd}
+ 2150p {vdd-0.3} 2330p {vdd-0.3} 2350p {vdd} 2530p {vdd} 2550p {vdd-0.3} 2730p {vdd-0.3}
+ 2750p {vdd} 3330p {vdd} 3350p {vdd-0.3} 4130p {vdd-0.3} 4150p {vdd} 4530p {vdd}
+ 4550p {vdd-0.3} 4730p {vdd-0.3} 4750p {vdd} 5330p {vdd} 5350p {vdd-0.3} 5530p {vdd-0.3}
+ 5550p {vdd} 5730p {vdd} 5750p {vdd-0.3} 6130p {vdd-0.3} 6150p {vdd} 6530p {vdd}
+ 6550p {vdd-0.3} 7130p {vdd-0.3} 7150p {vdd} 7330p {vdd} 7350p {vdd-0.3} 7530p {vdd-0.3}
+ 7550p {vdd} 7730p {vdd} 7750p {vdd-0.3} 7930p {vdd-0.3} 7950p {vdd} 8330p {vdd}
+ 8350p {vdd-0.3} 9330p {vdd-0.3} 9350p {vdd} 9530p {vdd} 9550p {vdd-0.3} 9730p {vdd-0.3}
+ 9750p {vdd} 10530p {vdd} 10550p {vdd-0.3} 11130p {vdd-0.3} 11150p {vdd}
+ )
rdp dsp dp 50
rdn dsn dn 50

* divide and demultiplex
xdiv ckkp ckkn ckip ckin ckqp ckqn ck4p ck4n ck4dp ck4dn nb vccdiv 0 cml_div
xdemux dp dn ckip ckin ck4p ck4n q0p q0n q1p q1n q2p q2n q3p q3n nb vccdemux 0 cml_demux4

* load the clocks as the lane does
* Each dummy latch stands for the clock inputs of the other two demultiplexers' ranks (m multiplies its clock pair).
vstatic dstatic 0 {vdd-0.3}
xloadi vcc dstatic ckip ckin li1 li2 nb vcc 0 cml_latch units=2 m=5
xloadq vcc dstatic ckqp ckqn lq1 lq2 nb vcc 0 cml_latch units=2 m=5
xload4 vcc dstatic ck4p ck4n l41 l42 nb vcc 0 cml_latch units=1 m=20
xconv4 ck4dp ck4dn out4 nb vcc vddl 0 cml2cmos

* load the outputs with the converters
xconv0 q0p q0n out0 nb vcc vddl 0 cml2cmos
xconv1 q1p q1n out1 nb vcc vddl 0 cml2cmos
xconv2 q2p q2n out2 nb vcc vddl 0 cml2cmos
xconv3 q3p q3n out3 nb vcc vddl 0 cml2cmos

* start the divider in its nominal state
* Without this the symmetric operating point can hold the divider at its metastable balance.
.ic v(xdiv.m1p)={vdd} v(xdiv.m1n)={vdd-0.28} v(xdiv.s1p)={vdd-0.28} v(xdiv.s1n)={vdd}
+ v(ck4dp)={vdd} v(ck4dn)={vdd-0.28} v(xdiv.s2p)={vdd-0.28} v(xdiv.s2n)={vdd}

* keep the vectors that the figures read
.save i(vccdiv) i(vccdemux) v(ck4p) v(ck4n) v(q0p) v(q0n) v(q1p) v(q1n) v(q2p) v(q2n) v(q3p) v(q3n)

.control
set noaskquit
compose pattern values 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0
let nbits = 56

* check the operating point
op
write limits_op.raw
let div_current_ma = -1000*i(vccdiv)
let demux_current_ma = -1000*i(vccdemux)
print div_current_ma demux_current_ma

* run the pattern
tran 0.5p 12.4n
write limits_tran.raw
let vck4 = v(ck4p)-v(ck4n)
let vq0 = v(q0p)-v(q0n)
let vq1 = v(q1p)-v(q1n)
let vq2 = v(q2p)-v(q2n)
let vq3 = v(q3p)-v(q3n)

* count the rising edges of ck4
* A measurement past the last edge would fail, and a failed measurement voids the run's log.
let npts = length(time)
let high = vck4 gt 0
let rising = high[1,npts-1] gt high[0,npts-2]
let rises = floor(mean(rising)*(npts-1) + 0.5)

* compare the decided bits with the pattern
* q_j at a rising edge of ck4 holds the bit captured 1200 - 200 j ps before, which the 1:2 rank takes
* about 55 ps after the source clock's rising edge (clk_buf, divider latch and clk_buf).
let errors = 0
let words = 0
let n = 1
while n le rises
  meas tran tck when vck4=0 rise=$&n > /dev/null
  let first = floor((tck - 1200p - 50p - 340p)/200p)
  if first ge 0 and first + 3 lt nbits
    meas tran d0 find vq0 at=$&tck > /dev/null
    meas tran d1 find vq1 at=$&tck > /dev/null
    meas tran d2 find vq2 at=$&tck > /dev/null
    meas tran d3 find vq3 at=$&tck > /dev/null
    let errors = errors + abs((d0 gt 0) - pattern[first]) + abs((d1 gt 0) - pattern[first+1])
    let errors = errors + abs((d2 gt 0) - pattern[first+2]) + abs((d3 gt 0) - pattern[first+3])
    let words = words + 1
  end
  let n = n + 1
end
let demux_errors = errors
let demux_bits = 4*words
print demux_bits demux_errors
.endc
.end
