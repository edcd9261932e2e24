Peaking stages, boost and loop margin over the boost codes
* written by benches/generate/peaking.py
.include cells/rx_pad.spice
.include cells/rx_term.spice
.include cells/ctle_stage.spice
.include cells/boost_dac.spice
.include cells/bias.spice
.include cells/offset_loop.spice
.include cells/ctle_buffer.spice
.include cells/summer.spice
.include cells/cml_latch.spice
.include cells/clk_buf.spice
.include cells/trim_dac.spice
.include cells/tap_dac.spice
.include cells/dlev_dac.spice
.include blocks/rx_frontend.spice
.include blocks/slicer.spice

* step gmin a hundred times apart
* Every code's operating point starts in dynamic gmin stepping. At ss the bias cell's Widlar device then stopped
* gmin and source stepping at code 2 with the offset loop in place, and steps a hundred times apart converge.
.option gminfactor=100

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* bias from the bench reference
iref vcc iref 100u
* 10 Mohm beside the ideal reference gives the Widlar diode's node a path while the operating point is
* stepped; at ss the patched reference of the boost fault stopped gmin and source stepping without it.
rirefs iref 0 10meg
xb iref ibias ibc irb it0 it1 it2 ih0 ih1 ih2 idl vddl vcc 0 bias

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
xfe padp padn outp outn cal b0 b1 b2 ibc ibias irb vddl vcc 0 rx_frontend

* hold the offset loop at its zero-input value
* The switch shorts the loop's low-pass output at the operating point and 1 F shorts it in ac, where ngspice
* takes the switch as open, so boost is the equaliser's own. The loop rows release both.
.model loop_hold sw vt=0.5 vh=0.2 ron=1 roff=1e15
vhold hold 0 dc 1
shold xfe.xol.lp xfe.xol.ln hold 0 loop_hold
chold xfe.xol.lp xfe.xol.ln 1

* load the front end as rx_lane does
* The three slicers, their DACs and clock buffers on a static clock, and the route to the summers.
cw_fep outp 0 12f $ estimated route, 60 um to the three summers
cw_fen outn 0 12f $ estimated route, 60 um to the three summers
vclkp clk_sp vcc 0
vclkn clk_sn vcc -0.3
rclkp clk_sp clkp 50
rclkn clk_sn clkn 50
xck_e clkp clkn cke_p cke_n ibias vcc 0 clk_buf
xck_o clkp clkn cko_p cko_n ibias vcc 0 clk_buf
cw_cke_p cke_p 0 6f $ estimated route, 30 um
cw_cke_n cke_n 0 6f $ estimated route, 30 um
cw_cko_p cko_p 0 6f $ estimated route, 30 um
cw_cko_n cko_n 0 6f $ estimated route, 30 um
xslice_e outp outn mo_p mo_n cke_p cke_n me_p me_n qe_p qe_n itap_e itrim_ep itrim_en ibias vcc 0 slicer
xslice_o outp outn me_p me_n cko_n cko_p mo_p mo_n qo_p qo_n itap_o itrim_op itrim_on ibias vcc 0 slicer
xslice_x outp outn mo_p mo_n cke_p cke_n mx_p mx_n qx_p qx_n itap_x itrim_xp itrim_xn ibias vcc 0 slicer legs=8
cw_me_p me_p 0 8f $ estimated route, 40 um to the odd tap
cw_me_n me_n 0 8f $ estimated route, 40 um to the odd tap
cw_mo_p mo_p 0 12f $ estimated route, 60 um to the even and error taps
cw_mo_n mo_n 0 12f $ estimated route, 60 um to the even and error taps
xtrim_e z z z z z z it0 itrim_ep itrim_en vddl vcc 0 trim_dac
xtrim_o z z z z z z it1 itrim_op itrim_on vddl vcc 0 trim_dac
xtrim_x z z z z z z it2 itrim_xp itrim_xn vddl vcc 0 trim_dac
xtap_e z z z z z ih0 itap_e vddl vddl vcc 0 tap_dac
xtap_o z z z z z ih1 itap_o vddl vddl vcc 0 tap_dac
xtap_x z z z z z ih2 itap_x vddl vddl vcc 0 tap_dac
xdlev z z z z z z idl itrim_xp itrim_xn vddl vcc 0 dlev_dac
vzero z 0 0

* Probe each drawn stage's loop without a break. G1, outside the loop, drives the G1 node with a current set
* by the stage's input alone. 1 F across the Gf output pair's bases (dp to dn) then opens the loop at the same
* operating point, and the G1 node's response over the stage input, opened over closed, is one plus the loop
* gain (Blackman's formula). The margin so carries the drawn wiring of every loop node. The extraction names
* Gf's inner nets xgf_dp and xgf_dn, so this probe needs the drawn stage.
cw1 xfe.xs1.xgf_dp xfe.xs1.xgf_dn 1e-21
cw2 xfe.xs2.xgf_dp xfe.xs2.xgf_dn 1e-21

* Open each stage's loop at the G1 node with the same cells: the AC source drives G2 through 1 F while
* 1 kH closes the loop at DC, and Gf returns into a copy of the G1 node's load (its rppd and common-mode
* resistor, the cascode collectors and a G2 input). The loads, the common-mode resistors, the cascode base and
* the mirror that sinks the G1 and Gf input tails copy the stage's own. A second bias and DAC keep the probes off
* the front end's own lines.
* The copies stay schematic when ctle_stage is extracted, so their margin is that of the loop without its drawn
* wiring, printed beside the drawn one. Stage 1's copy is loaded by an extracted stage 2.
xbp irefp ibiasp ibcp irbp pt0 pt1 pt2 ph0 ph1 ph2 pdl vddl vcc 0 bias
irefp vcc irefp 100u
rirefps irefp 0 10meg
xmpt pt0 pt0 0 0 sg13_lv_nmos w=2u l=2u m=7
vpt1 pt1 pt0 0
vpt2 pt2 pt0 0
vph0 ph0 pt0 0
vph1 ph1 pt0 0
vph2 ph2 pt0 0
vpdl pdl pt0 0
xdacp b0 b1 b2 irbp pfb1 pfb2 vddl vcc 0 boost_dac
xrcbp1 vcc vcbp 0 rppd w=1u l=6.2u
xqcbp1 vcbp vcbp cbp2 0 npn13G2 Nx=1
xrcbp2 cbp2 0 0 rppd w=1u l=88u
xqcbp3 cbp2 ibcp ecbp 0 npn13G2 Nx=1
xrcbp3 ecbp 0 0 rppd w=1u l=8.7u
xccbp vcbp 0 cap_cmim w=8u l=8u
xmpgn pgn pgn 0 0 sg13_lv_nmos w=8u l=0.5u
xmppm pgn ppg vcc vcc sg13_hv_pmos w=40u l=0.5u
xmppd ppg ppg vcc vcc sg13_hv_pmos w=40u l=0.5u
xqprg ppg ibcp eprg 0 npn13G2 Nx=1
xrprg eprg 0 0 rppd w=1u l=2u

* probe stage 1, loaded by a copy of stage 2
vac1 ac1 0 dc 0 ac 1
lb1p q1p a1p 1k
lb1n q1n a1n 1k
cb1p ac1 a1p 1
vac1n ac1n 0 dc 0 ac 1 180
cb1n ac1n a1n 1
xg21 a1p a1n m21p m21n ibcp 0 ctle_gain
xrm21 vcc t21 0 rppd w=4u l=0.8u
xl21 m21p m21n t21 0 ctle_load
xg31 m21p m21n o1p o1n ibcp 0 ctle_gain
xl31 o1p o1n vcc 0 ctle_load
xf1 o1p o1n q1p q1n pfb1 ibcp pgn vcc 0 ctle_feedback
xnext1 o1p o1n x1p x1n 0 ibcp nfb1 vcc 0 ctle_stage
inext1 nfb1 0 200u
xrm11 vcc t11 0 rppd w=8u l=1u
xl11 q1p q1n t11 0 ctle_load
xqc1p q1p vcbp c1p 0 npn13G2 Nx=2
xqc1n q1n vcbp c1n 0 npn13G2 Nx=2
xmc1p c1p pgn 0 0 sg13_lv_nmos w=7u l=0.5u m=2
xmc1n c1n pgn 0 0 sg13_lv_nmos w=7u l=0.5u m=2
xg2d1 q1p q1n d1p d1n ibcp 0 ctle_gain
xrmd1 vcc td1 0 rppd w=4u l=0.8u
xl2d1 d1p d1n td1 0 ctle_load

* probe stage 2, loaded by the summer pair copy
vac2 ac2 0 dc 0 ac 1
lb2p q2p a2p 1k
lb2n q2n a2n 1k
cb2p ac2 a2p 1
vac2n ac2n 0 dc 0 ac 1 180
cb2n ac2n a2n 1
xg22 a2p a2n m22p m22n ibcp 0 ctle_gain
xrm22 vcc t22 0 rppd w=4u l=0.8u
xl22 m22p m22n t22 0 ctle_load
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
xrm12 vcc t12 0 rppd w=8u l=1u
xl12 q2p q2n t12 0 ctle_load
xqc2p q2p vcbp c2p 0 npn13G2 Nx=2
xqc2n q2n vcbp c2n 0 npn13G2 Nx=2
xmc2p c2p pgn 0 0 sg13_lv_nmos w=7u l=0.5u m=2
xmc2n c2n pgn 0 0 sg13_lv_nmos w=7u l=0.5u m=2
xg2d2 q2p q2n d2p d2n ibcp 0 ctle_gain
xrmd2 vcc td2 0 rppd w=4u l=0.8u
xl2d2 d2p d2n td2 0 ctle_load

.control
set units=degrees
let vl = @vddl[dc]
set vlow = "$&vl"
set step_min = 100
set margin_min = 1000
set copy_min = 1000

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

  * measure the boost, the closed drawn loops and the copies
  ac dec 50 10meg 40g
  let gout = db(v(outp)-v(outn))
  meas ac g_dc find gout at=10meg
  meas ac g_5g find gout at=5g
  let boost = g_5g - g_dc
  let closed1 = (v(xfe.xs1.n1p)-v(xfe.xs1.n1n))/(v(xfe.inp)-v(xfe.inn))
  let closed2 = (v(xfe.xs2.n1p)-v(xfe.xs2.n1n))/(v(xfe.midp)-v(xfe.midn))
  set closed = "$curplot"
  let c1 = -(v(q1p)-v(q1n))/(v(a1p)-v(a1n))
  let c2 = -(v(q2p)-v(q2n))/(v(a2p)-v(a2n))
  let mc1 = mag(c1)
  let mc2 = mag(c2)
  let pc1 = 180 + cph(c1)
  let pc2 = 180 + cph(c2)
  meas ac cm1 find pc1 when mc1=1 fall=1
  meas ac cm2 find pc2 when mc2=1 fall=1
  meas ac cl1 find mc1 at=10meg
  meas ac cl2 find mc2 at=10meg
  let copy = cm1
  if cm2 < cm1
    let copy = cm2
  end
  set boost = "$&boost"
  set g_dc = "$&g_dc"
  set copy = "$&copy"
  set copies = "loop gain $&cl1 $&cl2, margin $&cm1 $&cm2 deg"

  * open both drawn loops and take each loop gain
  alter cw1 = 1
  alter cw2 = 1
  ac dec 50 10meg 40g
  let t1 = (v(xfe.xs1.n1p)-v(xfe.xs1.n1n))/(v(xfe.inp)-v(xfe.inn))/{$closed}.closed1 - 1
  let t2 = (v(xfe.xs2.n1p)-v(xfe.xs2.n1n))/(v(xfe.midp)-v(xfe.midn))/{$closed}.closed2 - 1
  let m1 = mag(t1)
  let m2 = mag(t2)
  let p1 = 180 + cph(t1)
  let p2 = 180 + cph(t2)
  meas ac pm1 find p1 when m1=1 fall=1
  meas ac pm2 find p2 when m2=1 fall=1
  meas ac loop1 find m1 at=10meg
  meas ac loop2 find m2 at=10meg
  let ideal = 180 - 3*atan(sqrt(loop1^(2/3) - 1))
  echo "code $code boost $boost dB, dc gain $g_dc dB, L $&loop1 $&loop2, margin $&pm1 $&pm2 deg, ideal $&ideal deg"
  echo "copies at code $code: $copies"
  alter cw1 = 1e-21
  alter cw2 = 1e-21

  * keep the smallest step and margins
  if $code > 0
    let step = $boost - $previous
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set previous = "$boost"
  set boost_$code = "$boost"
  set gain_$code = "$g_dc"
  set loop_$code = "$&loop1"
  let margin = pm1
  if pm2 < pm1
    let margin = pm2
  end
  if margin < $margin_min
    set margin_min = "$&margin"
  end
  if $copy < $copy_min
    set copy_min = "$copy"
  end
end

* measure the closed offset loop at code 0
* Code 0 has the least boost and the most DC gain, so its corner is the highest (75 kHz against 41 kHz at code 7
* at tt on the extracted stage).
set corner_max = 0
set error_max = 0
foreach code 0
  alter vb0 dc = 0
  alter vb1 dc = 0
  alter vb2 dc = 0
  ac dec 20 1k 100meg
  let held = db(v(outp)-v(outn))
  meas ac held_dc find held at=1k
  set held_value = "$&held_dc"
  alter vhold dc = 0
  alter chold = 1e-21
  ac dec 20 1k 100meg
  let closed = db(v(outp)-v(outn))
  meas ac closed_10m find closed at=10meg
  let below = closed - closed_10m + 3
  meas ac corner when below=0 rise=1
  let error = abs(closed_10m - $held_value)
  echo "offset loop at code $code: corner $&corner Hz, closed gain at 10 MHz $&closed_10m dB, held DC gain $held_value dB"
  if corner > $corner_max
    set corner_max = "$&corner"
  end
  if error > $error_max
    set error_max = "$&error"
  end
  alter vhold dc = 1
  alter chold = 1
end

* report the figures
let boost_top_db = $boost_7
let boost_bottom_db = $boost_0
let boost_step_min_db = $step_min
let phase_margin_min_deg = $margin_min
let phase_margin_copy_min_deg = $copy_min
let loop_gain_top = $loop_7
let loop_gain_bottom = $loop_0
let dc_gain_top_db = $gain_7
let dc_gain_bottom_db = $gain_0
print boost_top_db boost_bottom_db boost_step_min_db phase_margin_min_deg phase_margin_copy_min_deg
print loop_gain_top loop_gain_bottom dc_gain_top_db dc_gain_bottom_db
let loop_corner_hz = $corner_max
let loop_gain_error_db = $error_max
print loop_corner_hz loop_gain_error_db
* the CPU time of the deck's analyses
rusage time
.endc
.end
