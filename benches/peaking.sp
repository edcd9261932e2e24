Peaking stages, boost and loop margin over the boost codes
* written by benches/generate/peaking.py
.include cells/rx_pad.spice
.include cells/rx_term.spice
.include cells/ctle_stage.spice
.include cells/boost_dac.spice
.include cells/bias.spice
.include blocks/rx_frontend.spice

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* bias from the bench reference
iref vcc iref 100u
xb iref ibias ibc irb it0 it1 it2 ih0 ih1 ih2 idl vddl vcc 0 bias

* load the other DAC references with input diodes
xmt0 it0 it0 0 0 sg13_lv_nmos w=2u l=2u
xmt1 it1 it1 0 0 sg13_lv_nmos w=2u l=2u
xmt2 it2 it2 0 0 sg13_lv_nmos w=2u l=2u
xmh0 ih0 ih0 0 0 sg13_lv_nmos w=2u l=2u
xmh1 ih1 ih1 0 0 sg13_lv_nmos w=2u l=2u
xmh2 ih2 ih2 0 0 sg13_lv_nmos w=2u l=2u
xmdl idl idl 0 0 sg13_lv_nmos w=2u l=2u

* set the boost code, stepped in the control block
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vcal cal 0 0

* drive the pads, 50 ohm a side
* The open-circuit level vcc-0.3 V puts the pads at vcc-0.2 V against the 50 ohm termination.
vsp sp 0 dc {vdd-0.3} ac 0.5
vsn sn 0 dc {vdd-0.3} ac -0.5
rsp sp padp 50
rsn sn padn 50
xfe padp padn outp outn cal b0 b1 b2 ibc irb vddl vcc 0 rx_frontend

* load with a copy of the summer's data pair
xqsp sop outp esp 0 npn13G2 Nx=1
xqsn son outn esn 0 npn13G2 Nx=1
xrse esp esn 0 rppd w=1u l=1.35u
xqtp esp ibias etp 0 npn13G2 Nx=1 m=3
xrtp etp 0 0 rppd w=1u l=2u m=3
xqtn esn ibias etn 0 npn13G2 Nx=1 m=3
xrtn etn 0 0 rppd w=1u l=2u m=3
xrlp vcc sop 0 rppd w=1u l=4.4u m=5
xrln vcc son 0 rppd w=1u l=4.4u m=5

* Open each stage's loop at the G1 node with the same cells: the AC source drives G2 through 1 F while
* 1 kH closes the loop at DC, and Gf returns into a copy of the G1 node's load (its rppd, the cascode
* collectors and a G2 input). A second bias and DAC keep the probes off the front end's own lines.
xbp irefp ibiasp ibcp irbp pt0 pt1 pt2 ph0 ph1 ph2 pdl vddl vcc 0 bias
irefp vcc irefp 100u
xmpt pt0 pt0 0 0 sg13_lv_nmos w=2u l=2u m=7
vpt1 pt1 pt0 0
vpt2 pt2 pt0 0
vph0 ph0 pt0 0
vph1 ph1 pt0 0
vph2 ph2 pt0 0
vpdl pdl pt0 0
xdacp b0 b1 b2 irbp pfb1 pfb2 vddl vcc 0 boost_dac
vcbp vcbp 0 {vdd-0.24}
ipgn vcc pgn 250u
xmpgn pgn pgn 0 0 sg13_lv_nmos w=8u l=0.5u

* probe stage 1, loaded by a copy of stage 2
vac1 ac1 0 dc 0 ac 1
lb1p q1p a1p 1k
lb1n q1n a1n 1k
cb1p ac1 a1p 1
vac1n ac1n 0 dc 0 ac 1 180
cb1n ac1n a1n 1
xg21 a1p a1n m21p m21n ibcp 0 ctle_gain
xl21 m21p m21n vcc 0 ctle_load
xg31 m21p m21n o1p o1n ibcp 0 ctle_gain
xl31 o1p o1n vcc 0 ctle_load
xf1 o1p o1n q1p q1n pfb1 ibcp pgn vcc 0 ctle_feedback
xnext1 o1p o1n x1p x1n 0 ibcp nfb1 vcc 0 ctle_stage
inext1 nfb1 0 200u
xl11 q1p q1n vcc 0 ctle_load
xqc1p q1p vcbp c1p 0 npn13G2 Nx=2
xqc1n q1n vcbp c1n 0 npn13G2 Nx=2
ic1p c1p 0 500u
ic1n c1n 0 500u
xg2d1 q1p q1n d1p d1n ibcp 0 ctle_gain
xl2d1 d1p d1n vcc 0 ctle_load

* probe stage 2, loaded by the summer pair copy
vac2 ac2 0 dc 0 ac 1
lb2p q2p a2p 1k
lb2n q2n a2n 1k
cb2p ac2 a2p 1
vac2n ac2n 0 dc 0 ac 1 180
cb2n ac2n a2n 1
xg22 a2p a2n m22p m22n ibcp 0 ctle_gain
xl22 m22p m22n vcc 0 ctle_load
xg32 m22p m22n o2p o2n ibcp 0 ctle_gain
xl32 o2p o2n vcc 0 ctle_load
xf2 o2p o2n q2p q2n pfb2 ibcp pgn vcc 0 ctle_feedback
xqs2p s2p o2p e2p 0 npn13G2 Nx=1
xqs2n s2n o2n e2n 0 npn13G2 Nx=1
xrs2e e2p e2n 0 rppd w=1u l=1.35u
xqs2tp e2p ibiasp e2tp 0 npn13G2 Nx=1 m=3
xrs2tp e2tp 0 0 rppd w=1u l=2u m=3
xqs2tn e2n ibiasp e2tn 0 npn13G2 Nx=1 m=3
xrs2tn e2tn 0 0 rppd w=1u l=2u m=3
xrs2lp vcc s2p 0 rppd w=1u l=4.4u m=5
xrs2ln vcc s2n 0 rppd w=1u l=4.4u m=5
xl12 q2p q2n vcc 0 ctle_load
xqc2p q2p vcbp c2p 0 npn13G2 Nx=2
xqc2n q2n vcbp c2n 0 npn13G2 Nx=2
ic2p c2p 0 500u
ic2n c2n 0 500u
xg2d2 q2p q2n d2p d2n ibcp 0 ctle_gain
xl2d2 d2p d2n vcc 0 ctle_load

.control
set units=degrees
op
let vl = v(vddl)
set vlow = "$&vl"
set lim_vce = 0
set lim_vbc = -1
set lim_vds = 0

foreach code 0 1 2 3 4 5 6 7
  * apply the code
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  let lv0 = $vlow*bit0
  let lv1 = $vlow*bit1
  let lv2 = $vlow*bit2
  alter vb0 dc = $&lv0
  alter vb1 dc = $&lv1
  alter vb2 dc = $&lv2

  * check the device limits at this code
  op
  let lim_vce = $lim_vce
  let lim_vbc = $lim_vbc
  let lim_vds = $lim_vds
  let lim_t = vecmax(v(vcc)-v(xfe.xs1.fp))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.inp)-v(vcc))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(vcc)-v(xfe.xs1.fn))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.inn)-v(vcc))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.fp)-v(xfe.xs1.etfp))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xfe.xs1.fp))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.fn)-v(xfe.xs1.etfn))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xfe.xs1.fn))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.c1n)-v(xfe.xs1.e1p))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.fp)-v(xfe.xs1.c1n))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.c1p)-v(xfe.xs1.e1n))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.fn)-v(xfe.xs1.c1p))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.n1p)-v(xfe.xs1.c1p))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.vcb)-v(xfe.xs1.n1p))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.n1n)-v(xfe.xs1.c1n))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.vcb)-v(xfe.xs1.n1n))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.dummy)-v(xfe.xs1.c1n))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.dummy)-v(xfe.xs1.c1p))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs1.e1p)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs1.gn)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs1.gn)-v(xfe.xs1.e1p)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs1.e1n)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs1.gn)-v(xfe.xs1.e1n)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.pg)-v(xfe.xs1.erg))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xfe.xs1.pg))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.vcb)-v(xfe.xs1.cb2))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.cb2)-v(xfe.xs1.cb3))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.n2n)-v(xfe.xs1.xg2.ep))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.n1p)-v(xfe.xs1.n2n))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.n2p)-v(xfe.xs1.xg2.en))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.n1n)-v(xfe.xs1.n2p))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.xg2.tail)-v(xfe.xs1.xg2.et))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xfe.xs1.xg2.tail))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.midn)-v(xfe.xs1.xg3.ep))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.n2p)-v(xfe.midn))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.midp)-v(xfe.xs1.xg3.en))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.n2n)-v(xfe.midp))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.xg3.tail)-v(xfe.xs1.xg3.et))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xfe.xs1.xg3.tail))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(vcc)-v(xfe.xs1.xgf.fp))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.midp)-v(vcc))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(vcc)-v(xfe.xs1.xgf.fn))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.midn)-v(vcc))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.xgf.fp)-v(xfe.xs1.xgf.etp))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xfe.xs1.xgf.fp))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.xgf.fn)-v(xfe.xs1.xgf.etn))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xfe.xs1.xgf.fn))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.xgf.dp)-v(xfe.xs1.xgf.eip))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.xgf.fp)-v(xfe.xs1.xgf.dp))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.xgf.dn)-v(xfe.xs1.xgf.ein))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.xgf.fn)-v(xfe.xs1.xgf.dn))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs1.xgf.eip)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs1.gn)-v(xfe.xs1.xgf.eip)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs1.xgf.ein)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs1.gn)-v(xfe.xs1.xgf.ein)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(v(vcc)-v(xfe.xs1.xgf.dp))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(vcc)-v(xfe.xs1.xgf.dn))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.n1n)-v(xfe.ifb1))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.xgf.dp)-v(xfe.xs1.n1n))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.n1p)-v(xfe.ifb1))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs1.xgf.dn)-v(xfe.xs1.n1p))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(vcc)-v(xfe.xs2.fp))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(vcc)-v(xfe.xs2.fn))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.fp)-v(xfe.xs2.etfp))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xfe.xs2.fp))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.fn)-v(xfe.xs2.etfn))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xfe.xs2.fn))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.c1n)-v(xfe.xs2.e1p))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.fp)-v(xfe.xs2.c1n))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.c1p)-v(xfe.xs2.e1n))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.fn)-v(xfe.xs2.c1p))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.n1p)-v(xfe.xs2.c1p))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.vcb)-v(xfe.xs2.n1p))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.n1n)-v(xfe.xs2.c1n))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.vcb)-v(xfe.xs2.n1n))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.dummy)-v(xfe.xs2.c1n))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.dummy)-v(xfe.xs2.c1p))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs2.e1p)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs2.gn)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs2.gn)-v(xfe.xs2.e1p)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs2.e1n)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs2.gn)-v(xfe.xs2.e1n)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.pg)-v(xfe.xs2.erg))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xfe.xs2.pg))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.vcb)-v(xfe.xs2.cb2))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.cb2)-v(xfe.xs2.cb3))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.n2n)-v(xfe.xs2.xg2.ep))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.n1p)-v(xfe.xs2.n2n))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.n2p)-v(xfe.xs2.xg2.en))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.n1n)-v(xfe.xs2.n2p))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.xg2.tail)-v(xfe.xs2.xg2.et))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xfe.xs2.xg2.tail))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(outn)-v(xfe.xs2.xg3.ep))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.n2p)-v(outn))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(outp)-v(xfe.xs2.xg3.en))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.n2n)-v(outp))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.xg3.tail)-v(xfe.xs2.xg3.et))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xfe.xs2.xg3.tail))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(vcc)-v(xfe.xs2.xgf.fp))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(outp)-v(vcc))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(vcc)-v(xfe.xs2.xgf.fn))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(outn)-v(vcc))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.xgf.fp)-v(xfe.xs2.xgf.etp))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xfe.xs2.xgf.fp))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.xgf.fn)-v(xfe.xs2.xgf.etn))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xfe.xs2.xgf.fn))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.xgf.dp)-v(xfe.xs2.xgf.eip))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.xgf.fp)-v(xfe.xs2.xgf.dp))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.xgf.dn)-v(xfe.xs2.xgf.ein))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.xgf.fn)-v(xfe.xs2.xgf.dn))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs2.xgf.eip)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs2.gn)-v(xfe.xs2.xgf.eip)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs2.xgf.ein)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xs2.gn)-v(xfe.xs2.xgf.ein)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(v(vcc)-v(xfe.xs2.xgf.dp))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(vcc)-v(xfe.xs2.xgf.dn))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.n1n)-v(xfe.ifb2))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.xgf.dp)-v(xfe.xs2.n1n))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.n1p)-v(xfe.ifb2))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xfe.xs2.xgf.dn)-v(xfe.xs2.n1p))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(abs(v(irb)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xdac.sf1)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(irb)-v(xfe.xdac.sf1)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.ifb1)-v(xfe.xdac.sf1)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(vddl)-v(xfe.xdac.sf1)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(vddl)-v(xfe.ifb1)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.ifb1)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xdac.s01)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(irb)-v(xfe.xdac.s01)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.ifb1)-v(xfe.xdac.s01)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(b0)-v(xfe.xdac.s01)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(b0)-v(xfe.ifb1)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xdac.s11)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(irb)-v(xfe.xdac.s11)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.ifb1)-v(xfe.xdac.s11)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(b1)-v(xfe.xdac.s11)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(b1)-v(xfe.ifb1)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xdac.s21)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(irb)-v(xfe.xdac.s21)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.ifb1)-v(xfe.xdac.s21)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(b2)-v(xfe.xdac.s21)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(b2)-v(xfe.ifb1)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xdac.sf2)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(irb)-v(xfe.xdac.sf2)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.ifb2)-v(xfe.xdac.sf2)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(vddl)-v(xfe.xdac.sf2)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(vddl)-v(xfe.ifb2)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.ifb2)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xdac.s02)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(irb)-v(xfe.xdac.s02)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.ifb2)-v(xfe.xdac.s02)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(b0)-v(xfe.xdac.s02)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(b0)-v(xfe.ifb2)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xdac.s12)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(irb)-v(xfe.xdac.s12)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.ifb2)-v(xfe.xdac.s12)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(b1)-v(xfe.xdac.s12)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(b1)-v(xfe.ifb2)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.xdac.s22)-0))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(irb)-v(xfe.xdac.s22)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(xfe.ifb2)-v(xfe.xdac.s22)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(b2)-v(xfe.xdac.s22)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(abs(v(b2)-v(xfe.ifb2)))
  if lim_t > lim_vds
    let lim_vds = lim_t
  end
  let lim_t = vecmax(v(iref)-v(xb.nrc))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xb.nrc)-v(xb.eref))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibias)-v(xb.nrc))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xb.hbh)-v(ibias))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(iref)-v(xb.hbh))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xb.cdr)-v(xb.edr))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibias)-v(xb.cdr))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xb.nb1)-0)
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xb.cq2)-v(xb.eq2))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xb.nb1)-v(xb.cq2))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xb.ncr)-v(xb.ncc))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xb.ncc)-v(xb.ecr))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(ibc)-v(xb.ncc))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  let lim_t = vecmax(v(xb.hch)-v(ibc))
  if lim_t > lim_vce
    let lim_vce = lim_t
  end
  let lim_t = vecmax(v(xb.ncr)-v(xb.hch))
  if lim_t > lim_vbc
    let lim_vbc = lim_t
  end
  set lim_vce = "$&lim_vce"
  set lim_vbc = "$&lim_vbc"
  set lim_vds = "$&lim_vds"

  * measure the boost
  ac dec 50 10meg 40g
  let gout = db(v(outp)-v(outn))
  meas ac g_dc find gout at=10meg
  meas ac g_5g find gout at=5g
  let boost = g_5g - g_dc

  * measure each stage's open-loop margin
  let t1 = -(v(q1p)-v(q1n))/(v(a1p)-v(a1n))
  let t2 = -(v(q2p)-v(q2n))/(v(a2p)-v(a2n))
  let m1 = mag(t1)
  let m2 = mag(t2)
  let p1 = 180 + cph(t1)
  let p2 = 180 + cph(t2)
  meas ac pm1 find p1 when m1=1 fall=1
  meas ac pm2 find p2 when m2=1 fall=1
  meas ac loop1 find m1 at=10meg
  meas ac loop2 find m2 at=10meg
  let ideal = 180 - 3*atan(sqrt(loop1^(2/3) - 1))
  echo "code $code boost $&boost dB, dc gain $&g_dc dB, L $&loop1 $&loop2, margin $&pm1 $&pm2 deg, ideal $&ideal deg"
  set boost_$code = "$&boost"
  set gain_$code = "$&g_dc"
  set loop_$code = "$&loop1"
  let pm = pm1
  if pm2 < pm1
    let pm = pm2
  end
  set margin_$code = "$&pm"
end

* report the figures
let boost_top_db = $boost_7
let boost_bottom_db = $boost_0
let dc_gain_top_db = $gain_7
let dc_gain_bottom_db = $gain_0
let loop_gain_top = $loop_7
let loop_gain_bottom = $loop_0
let boost_step_min_db = 100
let phase_margin_min_deg = $margin_0
let step = $boost_1 - $boost_0
if step < boost_step_min_db
  let boost_step_min_db = step
end
if $margin_1 < phase_margin_min_deg
  let phase_margin_min_deg = $margin_1
end
let step = $boost_2 - $boost_1
if step < boost_step_min_db
  let boost_step_min_db = step
end
if $margin_2 < phase_margin_min_deg
  let phase_margin_min_deg = $margin_2
end
let step = $boost_3 - $boost_2
if step < boost_step_min_db
  let boost_step_min_db = step
end
if $margin_3 < phase_margin_min_deg
  let phase_margin_min_deg = $margin_3
end
let step = $boost_4 - $boost_3
if step < boost_step_min_db
  let boost_step_min_db = step
end
if $margin_4 < phase_margin_min_deg
  let phase_margin_min_deg = $margin_4
end
let step = $boost_5 - $boost_4
if step < boost_step_min_db
  let boost_step_min_db = step
end
if $margin_5 < phase_margin_min_deg
  let phase_margin_min_deg = $margin_5
end
let step = $boost_6 - $boost_5
if step < boost_step_min_db
  let boost_step_min_db = step
end
if $margin_6 < phase_margin_min_deg
  let phase_margin_min_deg = $margin_6
end
let step = $boost_7 - $boost_6
if step < boost_step_min_db
  let boost_step_min_db = step
end
if $margin_7 < phase_margin_min_deg
  let phase_margin_min_deg = $margin_7
end
let vce_max_v = $lim_vce
let vbc_forward_max_v = $lim_vbc
let vds_max_v = $lim_vds
print boost_top_db boost_bottom_db boost_step_min_db phase_margin_min_deg
print loop_gain_top loop_gain_bottom dc_gain_top_db dc_gain_bottom_db
print vce_max_v vbc_forward_max_v vds_max_v
.endc
.end
