offset loop on the front end, static offsets and closed-loop response
.include cells/rx_pad.spice
.include cells/rx_term.spice
.include cells/ctle_stage.spice
.include cells/boost_dac.spice
.include cells/bias.spice
.include cells/offset_loop.spice
.include cells/ctle_buffer.spice
.include blocks/rx_frontend.spice

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* bias from the bench reference
iref vcc iref 100u
xb iref ibias ibc irb it0 it1 it2 ih0 ih1 ih2 idl vddl vcc 0 bias
xmt0 it0 it0 0 0 sg13_lv_nmos w=2u l=2u m=7
vt1 it1 it0 0
vt2 it2 it0 0
vh0 ih0 it0 0
vh1 ih1 it0 0
vh2 ih2 it0 0
vdl idl it0 0

* hold boost at code 0 and cal low
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vcal cal 0 0

* drive the pads from an idle far end, 50 ohm a side
vsp sp 0 dc {vdd-0.3} ac 0.5
vsn sn 0 dc {vdd-0.3} ac -0.5
rsp sp padp 50
rsn sn padn 50

* stand in for the stages' offset
* A current between stage 2's outputs offsets them as a mismatch inside the stage would, without the large
* input that a static difference at the pads puts on stage 1. 0.1 mA gives about 50 mV with the loop held.
ioffset xfe.out2n xfe.out2p dc 0

* place the front end
xfe padp padn outp outn cal b0 b1 b2 ibc ibias irb vddl vcc 0 rx_frontend

* hold the loop for the reference sweep
.model loop_hold sw vt=0.5 vh=0.2 ron=1 roff=1e15
vhold hold 0 dc 0
shold xfe.xol.lp xfe.xol.ln hold 0 loop_hold
* The loop's supply current is its tail, mirrors, cascode bias and the sinks fed through stage 1's loads.
.save v(outp) v(outn) @q.xfe.xol.xq1t.qnpn13g2[ic] @q.xfe.xol.xqcb1.qnpn13g2[ic] @q.xfe.xol.xqkp.qnpn13g2[ic] @q.xfe.xol.xqkn.qnpn13g2[ic] @n.xfe.xol.xmdp.nsg13_hv_pmos[ids] @n.xfe.xol.xmap.nsg13_hv_pmos[ids] @n.xfe.xol.xmbp.nsg13_hv_pmos[ids] @n.xfe.xol.xmdn.nsg13_hv_pmos[ids] @n.xfe.xol.xman.nsg13_hv_pmos[ids] @n.xfe.xol.xmbn.nsg13_hv_pmos[ids]

.control
set wr_singlescale
set wr_vecnames

* sweep the offset with the loop closed and held
dc ioffset -0.5m 0.5m 0.125m
let out = v(outp) - v(outn)
let loop = (abs(@q.xfe.xol.xq1t.qnpn13g2[ic]) + abs(@q.xfe.xol.xqcb1.qnpn13g2[ic]) + abs(@q.xfe.xol.xqkp.qnpn13g2[ic]) + abs(@q.xfe.xol.xqkn.qnpn13g2[ic]) + abs(@n.xfe.xol.xmdp.nsg13_hv_pmos[ids]) + abs(@n.xfe.xol.xmap.nsg13_hv_pmos[ids]) + abs(@n.xfe.xol.xmbp.nsg13_hv_pmos[ids]) + abs(@n.xfe.xol.xmdn.nsg13_hv_pmos[ids]) + abs(@n.xfe.xol.xman.nsg13_hv_pmos[ids]) + abs(@n.xfe.xol.xmbn.nsg13_hv_pmos[ids])) * 1e6
write limits_closed.raw
set closed = "$curplot"
alter vhold dc = 1
dc ioffset -0.5m 0.5m 0.125m
let held = v(outp) - v(outn)
let held_max_mv = held[8] * 1e3
let residual_max_mv = {$closed}.out[8] * 1e3
let residual_min_mv = {$closed}.out[0] * 1e3
let loop_idle_ua = {$closed}.loop[4]
let loop_range_ua = {$closed}.loop[8]
print loop_idle_ua loop_range_ua held_max_mv residual_max_mv residual_min_mv
alter vhold dc = 0

* take the closed loop's corner at zero offset
alter ioffset dc = 0
ac dec 20 1k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_10m find gain at=10meg
let below = gain - gain_10m + 3
meas ac loop_corner_hz when below=0 rise=1
.endc
.end
