latch pair behind clk_buf at 5 GHz
.include cells/clk_buf.spice
.include cells/cml_latch.spice

.param tck=200p
.param tedge=20p

* supply
vcc vcc gnd dc {vdd}

* tail line stand-in, one unit at 250 uA
iref_tail vcc nref 250u
xqref nref nb eref gnd npn13G2 Nx=1
xrref eref gnd gnd rppd w=1u l=2u
xqbh vcc nref nb gnd npn13G2 Nx=1
xrbh nb gnd gnd rppd w=1u l=40u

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

.tran 0.25p 2.4n
.control
run
echo "latch bench: transient done, measuring"

* sum the supply current
let latch_icc_ma = -1e3*mean(i(vcc))

* find the device limits over the run
let latch_vce_max = 0
let latch_vbc_max = -9
let latch_vce_max = max(latch_vce_max, vecmax(v(qmab)-v(xma.ed)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(dpa)-v(qmab)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qma)-v(xma.ed)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(dna)-v(qma)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qma)-v(dpa)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(dpa)-v(qma)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qmab)-v(dna)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(dna)-v(qmab)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qmab)-v(xma.er)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qma)-v(qmab)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qma)-v(xma.er)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qmab)-v(qma)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xma.ed)-v(xma.ct)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(ck)-v(xma.ed)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xma.er)-v(xma.ct)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(ckb)-v(xma.er)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xma.ct)-v(xma.et)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(nb)-v(xma.ct)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qsab)-v(xsa.ed)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qma)-v(qsab)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qsa)-v(xsa.ed)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qmab)-v(qsa)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qsa)-v(qma)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qma)-v(qsa)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qsab)-v(qmab)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qmab)-v(qsab)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qsab)-v(xsa.er)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qsa)-v(qsab)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qsa)-v(xsa.er)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qsab)-v(qsa)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xsa.ed)-v(xsa.ct)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(ckb)-v(xsa.ed)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xsa.er)-v(xsa.ct)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(ck)-v(xsa.er)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xsa.ct)-v(xsa.et)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(nb)-v(xsa.ct)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qmbb)-v(xmb.ed)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(dpb)-v(qmbb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qmb)-v(xmb.ed)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(dnb)-v(qmb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qmb)-v(dpb)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(dpb)-v(qmb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qmbb)-v(dnb)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(dnb)-v(qmbb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qmbb)-v(xmb.er)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qmb)-v(qmbb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qmb)-v(xmb.er)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qmbb)-v(qmb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xmb.ed)-v(xmb.ct)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(ck)-v(xmb.ed)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xmb.er)-v(xmb.ct)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(ckb)-v(xmb.er)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xmb.ct)-v(xmb.et)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(nb)-v(xmb.ct)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qsbb)-v(xsb.ed)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qmb)-v(qsbb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qsb)-v(xsb.ed)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qmbb)-v(qsb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qsb)-v(qmb)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qmb)-v(qsb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qsbb)-v(qmbb)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qmbb)-v(qsbb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qsbb)-v(xsb.er)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qsb)-v(qsbb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(qsb)-v(xsb.er)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qsbb)-v(qsb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xsb.ed)-v(xsb.ct)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(ckb)-v(xsb.ed)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xsb.er)-v(xsb.ct)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(ck)-v(xsb.er)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xsb.ct)-v(xsb.et)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(nb)-v(xsb.ct)))
let latch_vce_max = max(latch_vce_max, vecmax(v(lab)-v(xla.ed)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qsa)-v(lab)))
let latch_vce_max = max(latch_vce_max, vecmax(v(la)-v(xla.ed)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qsab)-v(la)))
let latch_vce_max = max(latch_vce_max, vecmax(v(la)-v(qsa)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qsa)-v(la)))
let latch_vce_max = max(latch_vce_max, vecmax(v(lab)-v(qsab)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qsab)-v(lab)))
let latch_vce_max = max(latch_vce_max, vecmax(v(lab)-v(xla.er)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(la)-v(lab)))
let latch_vce_max = max(latch_vce_max, vecmax(v(la)-v(xla.er)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(lab)-v(la)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xla.ed)-v(xla.ct)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(ckb)-v(xla.ed)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xla.er)-v(xla.ct)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(ck)-v(xla.er)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xla.ct)-v(xla.et)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(nb)-v(xla.ct)))
let latch_vce_max = max(latch_vce_max, vecmax(v(lbb)-v(xlb.ed)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qsb)-v(lbb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(lb)-v(xlb.ed)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qsbb)-v(lb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(lb)-v(qsb)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qsb)-v(lb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(lbb)-v(qsbb)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(qsbb)-v(lbb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(lbb)-v(xlb.er)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(lb)-v(lbb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(lb)-v(xlb.er)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(lbb)-v(lb)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xlb.ed)-v(xlb.ct)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(ckb)-v(xlb.ed)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xlb.er)-v(xlb.ct)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(ck)-v(xlb.er)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xlb.ct)-v(xlb.et)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(nb)-v(xlb.ct)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xbuf.cn)-v(xbuf.e)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(ckp_in)-v(xbuf.cn)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xbuf.cp)-v(xbuf.e)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(ckn_in)-v(xbuf.cp)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xbuf.ct)-v(xbuf.et)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(nb)-v(xbuf.ct)))
let latch_vce_max = max(latch_vce_max, vecmax(v(vcc)-v(ck)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(xbuf.cp)-v(vcc)))
let latch_vce_max = max(latch_vce_max, vecmax(v(vcc)-v(ckb)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(xbuf.cn)-v(vcc)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xbuf.ctp)-v(xbuf.etp)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(nb)-v(xbuf.ctp)))
let latch_vce_max = max(latch_vce_max, vecmax(v(xbuf.ctn)-v(xbuf.etn)))
let latch_vbc_max = max(latch_vbc_max, vecmax(v(nb)-v(xbuf.ctn)))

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
print latch_regen_ps latch_clk_q_ps latch_decision_errors latch_icc_ma latch_vce_max latch_vbc_max
.endc
.end
