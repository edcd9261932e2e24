h1 loop from the even master to the odd summer, 5 GHz clock, with the error slicer
* written by benches/generate/dfe_loop.py
.include cells/summer.spice
.include cells/trim_dac.spice
.include cells/tap_dac.spice
.include cells/dlev_dac.spice
.include cells/cml_latch.spice
.include cells/clk_buf.spice
.include cells/bias.spice
.include blocks/slicer.spice

* supplies, vcc ramped from 1.0 V
vvcc vcc gnd pwl(0 1.0 1n {vdd})
vddl vddl gnd dc {vddl}

* bias from 100 uA
iref_bias vcc iref 100u
xbias iref nb ibc irb irte irto irtx irhe irho irhx ird vddl vcc gnd bias

* drive the clock after 10 ns of warm-up, 50 ohm a side, six periods then ck held low
* The even master holds its last decision once ck stays low.
vckp ckp_src vcc pulse(-0.3 0 10.05n 20p 20p 80p 200p 6)
vckn ckn_src vcc pulse(0 -0.3 10.05n 20p 20p 80p 200p 6)
rckp ckp_src ckp_in 50
rckn ckn_src ckn_in 50
xbuf ckp_in ckn_in ck ckb nb vcc gnd clk_buf
cw_ck ck gnd 20f $ estimated route, 100 um
cw_ckb ckb gnd 20f $ estimated route, 100 um

* drive the even and error summers with 5 mV that changes sign every even bit, 50 ohm a side
vep ep_src vcc pulse(-0.2975 -0.3025 10.08n 20p 20p 180p 400p)
ven en_src vcc pulse(-0.3025 -0.2975 10.08n 20p 20p 180p 400p)
rep ep_src ep 50
ren en_src en 50

* hold the odd summer's data input balanced, so its output is the tap alone
vo o_src vcc dc -0.3
rop o_src op 50
ron o_src on 50

* codes: trim 0, h1 full on the odd and error summers, zero on the even one to keep the loop open, dLev 32
xte gnd gnd gnd gnd gnd gnd irte itpe itne vddl vcc gnd trim_dac
xto gnd gnd gnd gnd gnd gnd irto itpo itno vddl vcc gnd trim_dac
xtx gnd gnd gnd gnd gnd gnd irtx itpx itnx vddl vcc gnd trim_dac
xhe gnd gnd gnd gnd gnd irhe itape vddl vddl vcc gnd tap_dac
xho vddl vddl vddl vddl vddl irho itapo vddl vddl vcc gnd tap_dac
xhx vddl vddl vddl vddl vddl irhx itapx vddl vddl vcc gnd tap_dac
xdx gnd gnd gnd gnd gnd vddl ird itpx itnx vddl vcc gnd dlev_dac

* even, odd and error slicers, each master feeding the opposite phase's summer taps
xeven ep en mpo mno ck ckb mpe mne qpe qne itape itpe itne nb vcc gnd slicer
xodd op on mpe mne ckb ck mpo mno qpo qno itapo itpo itno nb vcc gnd slicer
xerr ep en mpo mno ck ckb mpx mnx qpx qnx itapx itpx itnx nb vcc gnd slicer legs=8

* load the tap routes
cw_mpe mpe gnd 20f $ estimated tap route, 100 um
cw_mne mne gnd 20f $ estimated tap route, 100 um
cw_mpo mpo gnd 30f $ estimated tap route to two summers, 150 um
cw_mno mno gnd 30f $ estimated tap route to two summers, 150 um

* load each slave with a latch input
xle qpe qne ckb ck le lbe nb vcc gnd cml_latch units=6
xlo qpo qno ck ckb lo lbo nb vcc gnd cml_latch units=6
xlx qpx qnx ckb ck lx lbx nb vcc gnd cml_latch units=6

.control
tran 1p 12n 0 2p
let vck = v(ck)-v(ckb)
let vt = v(xodd.sp)-v(xodd.sn)

* take the last even decision edge and the odd master's sampling instant one UI later
meas tran t_edge when vck=0 fall=6 > /dev/null
let t_sample = t_edge + 100p
let t_final = t_edge + 600p
meas tran v_start find vt at=t_edge > /dev/null
meas tran v_sample find vt at=t_sample > /dev/null
meas tran v_final find vt at=t_final > /dev/null
let dfe_settled_pct = 100*(v_sample - v_start)/(v_final - v_start)

* time the tap to 98 % after the edge
let v98 = v_start + 0.98*(v_final - v_start)
meas tran t98 when vt=v98 cross=last > /dev/null
let dfe_loop_ps = 1e12*(t98 - t_edge)
print dfe_settled_pct dfe_loop_ps

* find the worst device stress once vcc and the bias have settled
let after = time gt 8n
let vce_worst = 0
let vbc_worst = -1
let vds_worst = 0
let t = maximum((v(xeven.sn)-v(xeven.xsum.edp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xeven.xsum.bp)-v(xeven.sn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.sp)-v(xeven.xsum.edn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xeven.xsum.bn)-v(xeven.sp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.xsum.edp)-v(xeven.xsum.etp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xeven.xsum.edp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.xsum.edn)-v(xeven.xsum.etn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xeven.xsum.edn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(vcc)-v(xeven.xsum.fp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mpo)-v(vcc))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(vcc)-v(xeven.xsum.fn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mno)-v(vcc))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.xsum.gp)-v(xeven.xsum.esp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xeven.xsum.gp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.xsum.gn)-v(xeven.xsum.esn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xeven.xsum.gn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.xsum.cp)-v(itape))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xeven.xsum.gp)-v(xeven.xsum.cp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.xsum.cn)-v(itape))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xeven.xsum.gn)-v(xeven.xsum.cn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.sp)-v(xeven.xsum.cp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xeven.xsum.ncb)-v(xeven.sp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.sn)-v(xeven.xsum.cn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xeven.xsum.ncb)-v(xeven.sn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.xsum.dcr)-v(xeven.xsum.dcb))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xeven.xsum.dcr)-v(xeven.xsum.dcr))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.xsum.dcb)-v(xeven.xsum.ecb))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xeven.xsum.dcb))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mne)-v(xeven.xmaster.ed))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xeven.sp)-v(mne))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mpe)-v(xeven.xmaster.ed))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xeven.sn)-v(mpe))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mpe)-v(xeven.sp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xeven.sp)-v(mpe))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mne)-v(xeven.sn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xeven.sn)-v(mne))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mne)-v(xeven.xmaster.er))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mpe)-v(mne))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mpe)-v(xeven.xmaster.er))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mne)-v(mpe))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.xmaster.ed)-v(xeven.xmaster.ct))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(ck)-v(xeven.xmaster.ed))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.xmaster.er)-v(xeven.xmaster.ct))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(ckb)-v(xeven.xmaster.er))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.xmaster.ct)-v(xeven.xmaster.et))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xeven.xmaster.ct))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qne)-v(xeven.xslave.ed))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mpe)-v(qne))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qpe)-v(xeven.xslave.ed))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mne)-v(qpe))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qpe)-v(mpe))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mpe)-v(qpe))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qne)-v(mne))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mne)-v(qne))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qne)-v(xeven.xslave.er))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(qpe)-v(qne))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qpe)-v(xeven.xslave.er))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(qne)-v(qpe))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.xslave.ed)-v(xeven.xslave.ct))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(ckb)-v(xeven.xslave.ed))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.xslave.er)-v(xeven.xslave.ct))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(ck)-v(xeven.xslave.er))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xeven.xslave.ct)-v(xeven.xslave.et))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xeven.xslave.ct))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.sn)-v(xodd.xsum.edp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xodd.xsum.bp)-v(xodd.sn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.sp)-v(xodd.xsum.edn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xodd.xsum.bn)-v(xodd.sp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.xsum.edp)-v(xodd.xsum.etp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xodd.xsum.edp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.xsum.edn)-v(xodd.xsum.etn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xodd.xsum.edn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(vcc)-v(xodd.xsum.fp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mpe)-v(vcc))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(vcc)-v(xodd.xsum.fn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mne)-v(vcc))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.xsum.gp)-v(xodd.xsum.esp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xodd.xsum.gp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.xsum.gn)-v(xodd.xsum.esn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xodd.xsum.gn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.xsum.cp)-v(itapo))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xodd.xsum.gp)-v(xodd.xsum.cp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.xsum.cn)-v(itapo))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xodd.xsum.gn)-v(xodd.xsum.cn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.sp)-v(xodd.xsum.cp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xodd.xsum.ncb)-v(xodd.sp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.sn)-v(xodd.xsum.cn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xodd.xsum.ncb)-v(xodd.sn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.xsum.dcr)-v(xodd.xsum.dcb))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xodd.xsum.dcr)-v(xodd.xsum.dcr))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.xsum.dcb)-v(xodd.xsum.ecb))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xodd.xsum.dcb))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mno)-v(xodd.xmaster.ed))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xodd.sp)-v(mno))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mpo)-v(xodd.xmaster.ed))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xodd.sn)-v(mpo))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mpo)-v(xodd.sp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xodd.sp)-v(mpo))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mno)-v(xodd.sn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xodd.sn)-v(mno))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mno)-v(xodd.xmaster.er))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mpo)-v(mno))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mpo)-v(xodd.xmaster.er))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mno)-v(mpo))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.xmaster.ed)-v(xodd.xmaster.ct))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(ckb)-v(xodd.xmaster.ed))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.xmaster.er)-v(xodd.xmaster.ct))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(ck)-v(xodd.xmaster.er))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.xmaster.ct)-v(xodd.xmaster.et))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xodd.xmaster.ct))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qno)-v(xodd.xslave.ed))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mpo)-v(qno))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qpo)-v(xodd.xslave.ed))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mno)-v(qpo))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qpo)-v(mpo))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mpo)-v(qpo))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qno)-v(mno))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mno)-v(qno))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qno)-v(xodd.xslave.er))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(qpo)-v(qno))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qpo)-v(xodd.xslave.er))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(qno)-v(qpo))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.xslave.ed)-v(xodd.xslave.ct))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(ck)-v(xodd.xslave.ed))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.xslave.er)-v(xodd.xslave.ct))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(ckb)-v(xodd.xslave.er))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xodd.xslave.ct)-v(xodd.xslave.et))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xodd.xslave.ct))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.sn)-v(xerr.xsum.edp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xerr.xsum.bp)-v(xerr.sn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.sp)-v(xerr.xsum.edn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xerr.xsum.bn)-v(xerr.sp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.xsum.edp)-v(xerr.xsum.etp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xerr.xsum.edp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.xsum.edn)-v(xerr.xsum.etn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xerr.xsum.edn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(vcc)-v(xerr.xsum.fp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mpo)-v(vcc))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(vcc)-v(xerr.xsum.fn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mno)-v(vcc))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.xsum.gp)-v(xerr.xsum.esp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xerr.xsum.gp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.xsum.gn)-v(xerr.xsum.esn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xerr.xsum.gn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.xsum.cp)-v(itapx))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xerr.xsum.gp)-v(xerr.xsum.cp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.xsum.cn)-v(itapx))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xerr.xsum.gn)-v(xerr.xsum.cn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.sp)-v(xerr.xsum.cp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xerr.xsum.ncb)-v(xerr.sp))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.sn)-v(xerr.xsum.cn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xerr.xsum.ncb)-v(xerr.sn))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.xsum.dcr)-v(xerr.xsum.dcb))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xerr.xsum.dcr)-v(xerr.xsum.dcr))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.xsum.dcb)-v(xerr.xsum.ecb))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xerr.xsum.dcb))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mnx)-v(xerr.xmaster.ed))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xerr.sp)-v(mnx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mpx)-v(xerr.xmaster.ed))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xerr.sn)-v(mpx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mpx)-v(xerr.sp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xerr.sp)-v(mpx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mnx)-v(xerr.sn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xerr.sn)-v(mnx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mnx)-v(xerr.xmaster.er))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mpx)-v(mnx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(mpx)-v(xerr.xmaster.er))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mnx)-v(mpx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.xmaster.ed)-v(xerr.xmaster.ct))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(ck)-v(xerr.xmaster.ed))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.xmaster.er)-v(xerr.xmaster.ct))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(ckb)-v(xerr.xmaster.er))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.xmaster.ct)-v(xerr.xmaster.et))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xerr.xmaster.ct))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qnx)-v(xerr.xslave.ed))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mpx)-v(qnx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qpx)-v(xerr.xslave.ed))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mnx)-v(qpx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qpx)-v(mpx))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mpx)-v(qpx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qnx)-v(mnx))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(mnx)-v(qnx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qnx)-v(xerr.xslave.er))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(qpx)-v(qnx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(qpx)-v(xerr.xslave.er))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(qnx)-v(qpx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.xslave.ed)-v(xerr.xslave.ct))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(ckb)-v(xerr.xslave.ed))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.xslave.er)-v(xerr.xslave.ct))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(ck)-v(xerr.xslave.er))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xerr.xslave.ct)-v(xerr.xslave.et))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(nb)-v(xerr.xslave.ct))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(vcc)-v(xte.vb1))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(vcc)-v(vcc))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xte.vb1)-v(xte.vb2))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xte.vb1)-v(xte.vb1))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(itpe)-v(xte.xp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xte.vb1)-v(itpe))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(itne)-v(xte.xn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xte.vb1)-v(itne))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(vcc)-v(xto.vb1))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(vcc)-v(vcc))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xto.vb1)-v(xto.vb2))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xto.vb1)-v(xto.vb1))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(itpo)-v(xto.xp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xto.vb1)-v(itpo))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(itno)-v(xto.xn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xto.vb1)-v(itno))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(vcc)-v(xtx.vb1))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(vcc)-v(vcc))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xtx.vb1)-v(xtx.vb2))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xtx.vb1)-v(xtx.vb1))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(itpx)-v(xtx.xp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xtx.vb1)-v(itpx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(itnx)-v(xtx.xn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xtx.vb1)-v(itnx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(vcc)-v(xdx.vb1))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(vcc)-v(vcc))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(xdx.vb1)-v(xdx.vb2))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xdx.vb1)-v(xdx.vb1))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(itpx)-v(xdx.xp))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xdx.vb1)-v(itpx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum((v(itnx)-v(xdx.xn))*after)
if t > vce_worst
  let vce_worst = t
end
let t = maximum((v(xdx.vb1)-v(itnx))*after)
if t > vbc_worst
  let vbc_worst = t
end
let t = maximum(abs(v(irte)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.sf)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.xp)-v(xte.sf))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.vb2)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.s0)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.xp)-v(xte.s0))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.xn)-v(xte.s0))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.t0b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xte.t0b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.s1)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.xp)-v(xte.s1))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.xn)-v(xte.s1))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.t1b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xte.t1b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.s2)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.xp)-v(xte.s2))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.xn)-v(xte.s2))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.t2b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xte.t2b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.s3)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.xp)-v(xte.s3))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.xn)-v(xte.s3))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.t3b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xte.t3b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.s4)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.xp)-v(xte.s4))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.xn)-v(xte.s4))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.t4b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xte.t4b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.s5)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.xp)-v(xte.s5))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.xn)-v(xte.s5))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xte.t5b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xte.t5b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(irto)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.sf)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.xp)-v(xto.sf))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.vb2)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.s0)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.xp)-v(xto.s0))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.xn)-v(xto.s0))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.t0b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xto.t0b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.s1)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.xp)-v(xto.s1))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.xn)-v(xto.s1))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.t1b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xto.t1b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.s2)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.xp)-v(xto.s2))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.xn)-v(xto.s2))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.t2b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xto.t2b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.s3)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.xp)-v(xto.s3))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.xn)-v(xto.s3))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.t3b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xto.t3b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.s4)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.xp)-v(xto.s4))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.xn)-v(xto.s4))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.t4b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xto.t4b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.s5)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.xp)-v(xto.s5))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.xn)-v(xto.s5))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xto.t5b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xto.t5b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(irtx)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.sf)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.xp)-v(xtx.sf))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.vb2)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.s0)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.xp)-v(xtx.s0))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.xn)-v(xtx.s0))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.t0b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xtx.t0b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.s1)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.xp)-v(xtx.s1))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.xn)-v(xtx.s1))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.t1b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xtx.t1b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.s2)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.xp)-v(xtx.s2))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.xn)-v(xtx.s2))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.t2b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xtx.t2b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.s3)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.xp)-v(xtx.s3))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.xn)-v(xtx.s3))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.t3b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xtx.t3b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.s4)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.xp)-v(xtx.s4))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.xn)-v(xtx.s4))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.t4b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xtx.t4b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.s5)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.xp)-v(xtx.s5))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.xn)-v(xtx.s5))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xtx.t5b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xtx.t5b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(ird)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.sf)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.xp)-v(xdx.sf))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.vb2)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.s0)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.xp)-v(xdx.s0))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.xn)-v(xdx.s0))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.d0b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xdx.d0b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.s1)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.xp)-v(xdx.s1))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.xn)-v(xdx.s1))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.d1b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xdx.d1b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.s2)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.xp)-v(xdx.s2))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.xn)-v(xdx.s2))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.d2b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xdx.d2b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.s3)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.xp)-v(xdx.s3))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.xn)-v(xdx.s3))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.d3b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xdx.d3b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.s4)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.xp)-v(xdx.s4))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.xn)-v(xdx.s4))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.d4b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xdx.d4b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.s5)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.xp)-v(xdx.s5))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.xn)-v(xdx.s5))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xdx.d5b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xdx.d5b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(irhe)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(itape)-v(xhe.x))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.s0)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.x)-v(xhe.s0))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.s0))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.h0b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.h0b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.h0d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.h0d))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.s1)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.x)-v(xhe.s1))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.s1))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.h1b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.h1b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.h1d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.h1d))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.s2)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.x)-v(xhe.s2))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.s2))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.h2b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.h2b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.h2d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.h2d))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.s3)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.x)-v(xhe.s3))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.s3))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.h3b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.h3b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.h3d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.h3d))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.s4)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.x)-v(xhe.s4))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.s4))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.h4b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.h4b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhe.h4d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhe.h4d))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(irho)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(itapo)-v(xho.x))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.s0)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.x)-v(xho.s0))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.s0))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.h0b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.h0b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.h0d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.h0d))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.s1)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.x)-v(xho.s1))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.s1))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.h1b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.h1b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.h1d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.h1d))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.s2)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.x)-v(xho.s2))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.s2))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.h2b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.h2b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.h2d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.h2d))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.s3)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.x)-v(xho.s3))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.s3))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.h3b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.h3b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.h3d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.h3d))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.s4)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.x)-v(xho.s4))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.s4))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.h4b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.h4b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xho.h4d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xho.h4d))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(irhx)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(itapx)-v(xhx.x))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.s0)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.x)-v(xhx.s0))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.s0))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.h0b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.h0b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.h0d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.h0d))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.s1)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.x)-v(xhx.s1))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.s1))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.h1b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.h1b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.h1d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.h1d))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.s2)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.x)-v(xhx.s2))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.s2))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.h2b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.h2b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.h2d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.h2d))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.s3)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.x)-v(xhx.s3))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.s3))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.h3b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.h3b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.h3d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.h3d))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.s4)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.x)-v(xhx.s4))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.s4))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.h4b)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.h4b))*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(xhx.h4d)-0)*after)
if t > vds_worst
  let vds_worst = t
end
let t = maximum(abs(v(vddl)-v(xhx.h4d))*after)
if t > vds_worst
  let vds_worst = t
end
let slicer_vbc_max_v = vbc_worst
let slicer_vce_max_v = vce_worst
let slicer_vds_max_v = vds_worst
print slicer_vbc_max_v slicer_vce_max_v slicer_vds_max_v
.endc
.end
