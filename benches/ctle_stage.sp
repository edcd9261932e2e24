One peaking stage, boost and closed-loop peak over the boost codes
.include cells/ctle_stage.spice
.include cells/boost_dac.spice
.include cells/bias.spice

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
xdac b0 b1 b2 irb ifb1 ifb2 vddl vcc 0 boost_dac

* drive at the pads' common mode
* 25 ohm a side is the bench driver's 50 ohm in parallel with the 50 ohm termination.
vsp sp 0 dc {vdd-0.2} ac 0.5
vsn sn 0 dc {vdd-0.2} ac -0.5
rsp sp inp 25
rsn sn inn 25

* stage under test
xdut inp inn midp midn cal ibc ifb1 vcc 0 ctle_stage

* load with the second stage over its estimated route
cw_midp midp 0 4f
cw_midn midn 0 4f
xnext midp midn outp outn 0 ibc ifb2 vcc 0 ctle_stage

.control
op
let vl = v(vddl)
set vlow = "$&vl"
let node_g1 = v(xdut.n1p)
let node_out = v(midp)
echo "operating point: G1 node $&node_g1 V, stage output $&node_out V"
set step_min = 100

* sweep the codes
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

  * measure boost and peak
  ac dec 50 10meg 40g
  let gain = db((v(midp)-v(midn))/(v(inp)-v(inn)))
  meas ac g_dc find gain at=10meg
  meas ac g_5g find gain at=5g
  meas ac g_peak max gain
  meas ac f_peak max_at gain
  let boost = g_5g - g_dc
  let peak = g_peak - g_dc
  let ghz = f_peak/1e9
  echo "code $code boost $&boost dB, dc gain $&g_dc dB, peak $&peak dB at $&ghz GHz"

  * keep the smallest step
  if $code > 0
    let step = boost - $previous
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set previous = "$&boost"
  set boost_$code = "$&boost"
end

* report the figures
let boost_top_db = $boost_7
let boost_bottom_db = $boost_0
let boost_step_min_db = $step_min
let peak_top_db = peak
let peak_top_ghz = ghz
print boost_top_db boost_bottom_db boost_step_min_db peak_top_db peak_top_ghz
.endc
.end
