latch pair behind clk_buf at 5 GHz
.include cells/clk_buf.spice
.include cells/cml_latch.spice
.include cells/bias.spice

.param tck=200p
.param tedge=20p

* supplies
* The bias has its own supply, so that latch_icc_ma counts the latches and the buffer alone.
vcc vcc gnd dc {vdd}
vbias vcc_bias gnd dc {vdd}
vddl vddl gnd dc {vddl}

* bias the tails from 100 uA, as the lane does
iref_bias vcc_bias iref 100u
xbias iref nb ibc irb irt0 irt1 irt2 irh0 irh1 irh2 ird vddl vcc_bias gnd bias

* drive the clock, 50 ohm a side
vckp ckp_src gnd pulse({vdd-0.3} {vdd} 50p {tedge} {tedge} {tck/2-tedge} {tck})
vckn ckn_src gnd pulse({vdd} {vdd-0.3} 50p {tedge} {tedge} {tck/2-tedge} {tck})
rckp ckp_src ckp_in 50
rckn ckn_src ckn_in 50
xbuf ckp_in ckn_in ck ckb nb vcc gnd clk_buf
cw_ck ck gnd 20f $ estimated route, 100 um
cw_ckb ckb gnd 20f $ estimated route, 100 um

* drive master a with a 5 Gb/s PRBS7 run at level S, 50 ohm a side
vdpa dpa_src gnd pwl(0 {vdd-0.25-0.1} 110p {vdd-0.25-0.1} 130p {vdd-0.25+0.1}
+ 310p {vdd-0.25+0.1} 330p {vdd-0.25-0.1} 410p {vdd-0.25-0.1} 430p {vdd-0.25+0.1}
+ 510p {vdd-0.25+0.1} 530p {vdd-0.25-0.1} 610p {vdd-0.25-0.1} 630p {vdd-0.25+0.1}
+ 810p {vdd-0.25+0.1} 830p {vdd-0.25-0.1} 910p {vdd-0.25-0.1} 930p {vdd-0.25+0.1}
+ 1310p {vdd-0.25+0.1} 1330p {vdd-0.25-0.1} 1410p {vdd-0.25-0.1} 1430p {vdd-0.25+0.1}
+ 1610p {vdd-0.25+0.1} 1630p {vdd-0.25-0.1} 1910p {vdd-0.25-0.1} 1930p {vdd-0.25+0.1}
+ 2110p {vdd-0.25+0.1} 2130p {vdd-0.25-0.1})
vdna dna_src gnd pwl(0 {vdd-0.25+0.1} 110p {vdd-0.25+0.1} 130p {vdd-0.25-0.1}
+ 310p {vdd-0.25-0.1} 330p {vdd-0.25+0.1} 410p {vdd-0.25+0.1} 430p {vdd-0.25-0.1}
+ 510p {vdd-0.25-0.1} 530p {vdd-0.25+0.1} 610p {vdd-0.25+0.1} 630p {vdd-0.25-0.1}
+ 810p {vdd-0.25-0.1} 830p {vdd-0.25+0.1} 910p {vdd-0.25+0.1} 930p {vdd-0.25-0.1}
+ 1310p {vdd-0.25-0.1} 1330p {vdd-0.25+0.1} 1410p {vdd-0.25+0.1} 1430p {vdd-0.25-0.1}
+ 1610p {vdd-0.25-0.1} 1630p {vdd-0.25+0.1} 1910p {vdd-0.25+0.1} 1930p {vdd-0.25-0.1}
+ 2110p {vdd-0.25-0.1} 2130p {vdd-0.25+0.1})
rdpa dpa_src dpa 50
rdna dna_src dna 50

* drive master b with 5 mV that changes sign every clock period
vdpb dpb_src gnd pulse({vdd-0.2475} {vdd-0.2525} 90p {tedge} {tedge} {tck-tedge} {2*tck})
vdnb dnb_src gnd pulse({vdd-0.2525} {vdd-0.2475} 90p {tedge} {tedge} {tck-tedge} {2*tck})
rdpb dpb_src dpb 50
rdnb dnb_src dnb 50

* master tracks while ck is high, slave while ckb is high
xma dpa dna ck ckb qma qmab nb vcc gnd cml_latch units=6
xsa qma qmab ckb ck qsa qsab nb vcc gnd cml_latch units=6
xmb dpb dnb ck ckb qmb qmbb nb vcc gnd cml_latch units=6
xsb qmb qmbb ckb ck qsb qsbb nb vcc gnd cml_latch units=6

* load the slaves with a latch input each
xla qsa qsab ckb ck la lab nb vcc gnd cml_latch units=6
xlb qsb qsbb ckb ck lb lbb nb vcc gnd cml_latch units=6

* keep the vectors that the figures read
.save i(vcc) v(ck) v(ckb) v(dpa) v(dna) v(dpb) v(dnb) v(qmb) v(qmbb) v(qsa) v(qsab)

.tran 0.25p 2.4n
.control
run
write limits.raw
echo "latch bench: transient done, measuring"

* sum the supply current
let latch_icc_ma = -1e3*mean(i(vcc))

* step through each sampling edge
let vck = v(ck)-v(ckb)
let vq = v(qmb)-v(qmbb)
let vs = v(qsa)-v(qsab)
let vin = v(dpb)-v(dnb)
let vina = v(dpa)-v(dna)
let npts = length(time)
let regen = 0
let clkq = 0
let errors = 0
let edges = 0
let k = 1
while k < npts - 1
  if vck[k-1] > 0
    if vck[k] <= 0
      let tc = time[k-1] + vck[k-1]*(time[k]-time[k-1])/(vck[k-1]-vck[k])
      if tc > 300p and tc < 2.2n
        let edges = edges + 1
        let sgn = 2*(vin[k] gt 0) - 1
        let sgna = 2*(vina[k] gt 0) - 1
        let j = k
        let found = 0
        while found = 0
          if sgn*vq[j] >= 0.15
            let found = 1
          else
            let j = j + 1
          end
          if j >= npts - 1
            let found = 1
          end
        end
        let t150 = time[j-1] + (0.15 - sgn*vq[j-1])*(time[j]-time[j-1])/(sgn*vq[j]-sgn*vq[j-1])
        if t150 - tc > regen
          let regen = t150 - tc
        end
        if t150 - tc > 100p
          let errors = errors + 1
        end
        let j = k
        let found = 0
        while found = 0
          if sgna*vs[j] >= 0
            let found = 1
          else
            let j = j + 1
          end
          if j >= npts - 1
            let found = 1
          end
        end
        if j > k
          let ts = time[j-1] - vs[j-1]*(time[j]-time[j-1])/(vs[j]-vs[j-1])
          if ts - tc > clkq
            let clkq = ts - tc
          end
        end
        if time[j] - tc > 100p
          let errors = errors + 1
        end
      end
    end
  end
  let k = k + 1
end
echo "latch bench: $&edges sampling edges checked"

* print the figures
let latch_regen_ps = 1e12*regen
let latch_clk_q_ps = 1e12*clkq
let latch_decision_errors = errors
print latch_regen_ps latch_clk_q_ps latch_decision_errors latch_icc_ma
.endc
.end
