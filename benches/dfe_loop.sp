h1 loop from the even master to the odd summer, 5 GHz clock, with the error slicer
.include cells/summer.spice
.include cells/trim_dac.spice
.include cells/tap_dac.spice
.include cells/dlev_dac.spice
.include cells/cml_latch.spice
.include cells/clk_buf.spice
.include cells/bias.spice
.include blocks/slicer.spice

* shunt every node as the probes do
* Without it the operating point at fast_hot fails dynamic gmin, true gmin and source stepping. With the bias
* cell's tail-line reference it failed again at tt and fast_hot (time step too small at xbias.xqw1), and gmin
* steps a hundred times apart, as in the lane deck, let true gmin stepping converge at both.
.option rshunt=1e12 gminfactor=100

* supplies
vvcc vcc gnd dc {vdd}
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
vep ep_src vcc pulse(-0.1975 -0.2025 10.08n 20p 20p 180p 400p)
ven en_src vcc pulse(-0.2025 -0.1975 10.08n 20p 20p 180p 400p)
rep ep_src ep 50
ren en_src en 50

* hold the odd summer's data input balanced, so its output is the tap alone
vo o_src vcc dc -0.2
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

* keep the vectors that the figures read
.save v(ck) v(ckb) v(xodd.sp) v(xodd.sn)

.control
tran 1p 12n 0 2p
write limits.raw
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
.endc
.end
