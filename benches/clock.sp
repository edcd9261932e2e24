clk_buf driving four latch clock inputs at 5 GHz
.include cells/clk_buf.spice
.include cells/cml_latch.spice
.include cells/bias.spice

.param tck=200p
.param tedge=20p

* supplies
vcc vcc gnd dc {vdd}
vddl vddl gnd dc {vddl}

* bias the tails from the bench reference
* The DAC reference outputs have no DAC here, so they return their current into vddl.
iref vcc iref 100u
xbias iref nb ibc vddl vddl vddl vddl vddl vddl vddl vddl vddl vcc gnd bias

* drive the clock, 50 ohm a side
vckp ckp_src gnd pulse({vdd-0.3} {vdd} 50p {tedge} {tedge} {tck/2-tedge} {tck})
vckn ckn_src gnd pulse({vdd} {vdd-0.3} 50p {tedge} {tedge} {tck/2-tedge} {tck})
rckp ckp_src ckp_in 50
rckn ckn_src ckn_in 50
xbuf ckp_in ckn_in ck ckb nb vcc gnd clk_buf
cw_ck ck gnd 30f $ estimated route, 150 um
cw_ckb ckb gnd 30f $ estimated route, 150 um

* hold the latch data at level D
vdp dp gnd dc {vdd}
vdn dn gnd dc {vdd-0.24}

* load with four latch clock inputs, two on each phase
xl1 dp dn ck ckb q1 q1b nb vcc gnd cml_latch units=6
xl2 dp dn ckb ck q2 q2b nb vcc gnd cml_latch units=6
xl3 dp dn ck ckb q3 q3b nb vcc gnd cml_latch units=6
xl4 dp dn ckb ck q4 q4b nb vcc gnd cml_latch units=6

* keep the vectors that the figures read
.save v(ck) v(ckb) v(xbuf.et) v(xbuf.etp) v(xbuf.etn)

.tran 0.25p 1.4n
.control
run
write limits.raw
echo "clock bench: transient done, measuring"

* sum the buffer current
let clock_icc_ma = 1e3*(mean(v(xbuf.et))/580*4 + mean(v(xbuf.etp))/580*8 + mean(v(xbuf.etn))/580*8)

* time the last full clock period
let vck = v(ck)-v(ckb)
let npts = length(time)
let amp = vecmax(vck)
let trise = vector(4)
let tfall = vector(4)
let t20 = 0
let nr = 0
let nf = 0
let k = 1
while k < npts
  if time[k] > 700p
    if vck[k-1] < -0.6*amp and vck[k] >= -0.6*amp
      let t20 = time[k-1] + (-0.6*amp - vck[k-1])*(time[k]-time[k-1])/(vck[k]-vck[k-1])
    end
    if vck[k-1] < 0.6*amp and vck[k] >= 0.6*amp
      let t80 = time[k-1] + (0.6*amp - vck[k-1])*(time[k]-time[k-1])/(vck[k]-vck[k-1])
      let rise = t80 - t20
    end
    if vck[k-1] < 0 and vck[k] >= 0
      let trise[nr] = time[k-1] - vck[k-1]*(time[k]-time[k-1])/(vck[k]-vck[k-1])
      let nr = nr + 1
    end
    if vck[k-1] >= 0 and vck[k] < 0
      let tfall[nf] = time[k-1] - vck[k-1]*(time[k]-time[k-1])/(vck[k]-vck[k-1])
      let nf = nf + 1
    end
  end
  let k = k + 1
end
echo "clock bench: $&nr rising and $&nf falling crossings"

* print the figures
let thigh = tfall[1] - trise[0]
let tlow = trise[1] - tfall[1]
if tfall[0] > trise[0]
  let thigh = tfall[0] - trise[0]
  let tlow = trise[1] - tfall[0]
end
let clock_duty_error_ps = 1e12*abs(thigh - tlow)/2
let clock_rise_ps = 1e12*rise
let clock_swing_mv = 1e3*amp
print clock_duty_error_ps clock_rise_ps clock_swing_mv clock_icc_ma
.endc
.end
