Front end behind the channel, PRBS7 eye over the boost codes
* written by benches/generate/frontend_tran.py
.include cells/rx_pad.spice
.include cells/rx_term.spice
.include cells/ctle_stage.spice
.include cells/boost_dac.spice
.include cells/bias.spice
.include cells/offset_loop.spice
.include cells/ctle_buffer.spice
.include cells/summer.spice
.include cells/trim_dac.spice
.include cells/tap_dac.spice
.include cells/dlev_dac.spice
.include blocks/rx_frontend.spice
.include build/channel.spice

* ramp the supplies
* vcc starts at 2.0 V because the npn13G2 self-heating stops the operating point at full supply at ss. It starts
* no lower because the channel's common mode settles over several ns, and a deeper ramp leaves the pads so far
* below vcc that stage 1's input followers pass V_CE 1.6 V.
vvcc vcc 0 pwl(0 2.0 4n {vdd})
vvddl vddl 0 {vddl}

* bias from the bench reference
iref vcc iref 100u
xb iref ibias ibc irb it0 it1 it2 ih0 ih1 ih2 idl vddl vcc 0 bias

* set the boost code, stepped in the control block
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vcal cal 0 0

* drive PRBS7 at 800 mVppd, 50 ohm a side, 20 ps edges
* The open-circuit swing is twice the launched one, around vcc-0.4 V so that the pads sit near vcc-0.2 V.
vdcm dcm vcc -0.4
vdp dp dcm pwl(
+ 0.000000e+00 -0.400000 2.483333e-09 -0.400000 2.516667e-09 0.400000 2.683333e-09 0.400000 2.716667e-09 -0.400000
+ 3.083333e-09 -0.400000 3.116667e-09 0.400000 3.183333e-09 0.400000 3.216667e-09 -0.400000 3.283333e-09 -0.400000
+ 3.316667e-09 0.400000 3.383333e-09 0.400000 3.416667e-09 -0.400000 3.683333e-09 -0.400000 3.716667e-09 0.400000
+ 4.083333e-09 0.400000 4.116667e-09 -0.400000 4.283333e-09 -0.400000 4.316667e-09 0.400000 4.383333e-09 0.400000
+ 4.416667e-09 -0.400000 4.683333e-09 -0.400000 4.716667e-09 0.400000 4.783333e-09 0.400000 4.816667e-09 -0.400000
+ 4.883333e-09 -0.400000 4.916667e-09 0.400000 5.083333e-09 0.400000 5.116667e-09 -0.400000 5.283333e-09 -0.400000
+ 5.316667e-09 0.400000 5.583333e-09 0.400000 5.616667e-09 -0.400000 5.683333e-09 -0.400000 5.716667e-09 0.400000
+ 5.783333e-09 0.400000 5.816667e-09 -0.400000 5.883333e-09 -0.400000 5.916667e-09 0.400000 5.983333e-09 0.400000
+ 6.016667e-09 -0.400000 6.183333e-09 -0.400000 6.216667e-09 0.400000 6.683333e-09 0.400000 6.716667e-09 -0.400000
+ 6.783333e-09 -0.400000 6.816667e-09 0.400000 6.883333e-09 0.400000 6.916667e-09 -0.400000 7.283333e-09 -0.400000
+ 7.316667e-09 0.400000 7.583333e-09 0.400000 7.616667e-09 -0.400000 7.883333e-09 -0.400000 7.916667e-09 0.400000
+ 7.983333e-09 0.400000 8.016667e-09 -0.400000 8.183333e-09 -0.400000 8.216667e-09 0.400000 8.283333e-09 0.400000
+ 8.316667e-09 -0.400000 8.483333e-09 -0.400000 8.516667e-09 0.400000 8.683333e-09 0.400000 8.716667e-09 -0.400000
+ 8.783333e-09 -0.400000 8.816667e-09 0.400000 8.983333e-09 0.400000 9.016667e-09 -0.400000 9.083333e-09 -0.400000
+ 9.116667e-09 0.400000 9.183333e-09 0.400000 9.216667e-09 -0.400000 9.283333e-09 -0.400000 9.316667e-09 0.400000
+ 9.483333e-09 0.400000 9.516667e-09 -0.400000 9.583333e-09 -0.400000 9.616667e-09 0.400000 9.983333e-09 0.400000
+ 1.001667e-08 -0.400000 1.008333e-08 -0.400000 1.011667e-08 0.400000 1.028333e-08 0.400000 1.031667e-08 -0.400000
+ 1.058333e-08 -0.400000 1.061667e-08 0.400000 1.078333e-08 0.400000 1.081667e-08 -0.400000 1.088333e-08 -0.400000
+ 1.091667e-08 0.400000 1.098333e-08 0.400000 1.101667e-08 -0.400000 1.118333e-08 -0.400000 1.121667e-08 0.400000
+ 1.128333e-08 0.400000 1.131667e-08 -0.400000 1.138333e-08 -0.400000 1.141667e-08 0.400000 1.168333e-08 0.400000
+ 1.171667e-08 -0.400000 1.178333e-08 -0.400000 1.181667e-08 0.400000 1.208333e-08 0.400000 1.211667e-08 -0.400000
+ 1.228333e-08 -0.400000 1.231667e-08 0.400000 1.248333e-08 0.400000 1.251667e-08 -0.400000 1.268333e-08 -0.400000
+ 1.271667e-08 0.400000 1.278333e-08 0.400000 1.281667e-08 -0.400000 1.288333e-08 -0.400000 1.291667e-08 0.400000
+ 1.298333e-08 0.400000 1.301667e-08 -0.400000 1.308333e-08 -0.400000 1.311667e-08 0.400000 1.318333e-08 0.400000
+ 1.321667e-08 -0.400000 1.328333e-08 -0.400000 1.331667e-08 0.400000 1.398333e-08 0.400000 1.401667e-08 -0.400000
+ 1.458333e-08 -0.400000 1.461667e-08 0.400000 1.468333e-08 0.400000 1.471667e-08 -0.400000 1.518333e-08 -0.400000
+ 1.521667e-08 0.400000 1.538333e-08 0.400000 1.541667e-08 -0.400000 1.578333e-08 -0.400000 1.581667e-08 0.400000
+ 1.588333e-08 0.400000 1.591667e-08 -0.400000 1.598333e-08 -0.400000 1.601667e-08 0.400000 1.608333e-08 0.400000
+ 1.611667e-08 -0.400000 1.638333e-08 -0.400000 1.641667e-08 0.400000 1.678333e-08 0.400000 1.681667e-08 -0.400000
+ 1.698333e-08 -0.400000 1.701667e-08 0.400000 1.708333e-08 0.400000 1.711667e-08 -0.400000 1.738333e-08 -0.400000
+ 1.741667e-08 0.400000 1.748333e-08 0.400000 1.751667e-08 -0.400000 1.758333e-08 -0.400000 1.761667e-08 0.400000
+ 1.778333e-08 0.400000 1.781667e-08 -0.400000 1.798333e-08 -0.400000 1.801667e-08 0.400000 1.828333e-08 0.400000
+ 1.831667e-08 -0.400000 1.838333e-08 -0.400000 1.841667e-08 0.400000 1.848333e-08 0.400000 1.851667e-08 -0.400000
+ 1.858333e-08 -0.400000 1.861667e-08 0.400000 1.868333e-08 0.400000 1.871667e-08 -0.400000 1.888333e-08 -0.400000
+ 1.891667e-08 0.400000 1.938333e-08 0.400000 1.941667e-08 -0.400000 1.948333e-08 -0.400000 1.951667e-08 0.400000
+ 1.958333e-08 0.400000 1.961667e-08 -0.400000 1.998333e-08 -0.400000 2.001667e-08 0.400000 2.028333e-08 0.400000
+ 2.031667e-08 -0.400000 2.058333e-08 -0.400000 2.061667e-08 0.400000 2.068333e-08 0.400000 2.071667e-08 -0.400000
+ 2.088333e-08 -0.400000 2.091667e-08 0.400000 2.098333e-08 0.400000 2.101667e-08 -0.400000 2.118333e-08 -0.400000
+ 2.121667e-08 0.400000 2.138333e-08 0.400000 2.141667e-08 -0.400000 2.148333e-08 -0.400000 2.151667e-08 0.400000
+ 2.168333e-08 0.400000 2.171667e-08 -0.400000 2.178333e-08 -0.400000 2.181667e-08 0.400000 2.188333e-08 0.400000
+ 2.191667e-08 -0.400000 2.198333e-08 -0.400000 2.201667e-08 0.400000 2.218333e-08 0.400000 2.221667e-08 -0.400000
+ 2.228333e-08 -0.400000 2.231667e-08 0.400000 2.268333e-08 0.400000 2.271667e-08 -0.400000 2.278333e-08 -0.400000
+ 2.281667e-08 0.400000 2.298333e-08 0.400000 2.301667e-08 -0.400000 2.328333e-08 -0.400000 2.331667e-08 0.400000
+ 2.348333e-08 0.400000 2.351667e-08 -0.400000 2.358333e-08 -0.400000 2.361667e-08 0.400000 2.368333e-08 0.400000
+ 2.371667e-08 -0.400000 2.388333e-08 -0.400000 2.391667e-08 0.400000 2.398333e-08 0.400000 2.401667e-08 -0.400000
+ 2.408333e-08 -0.400000 2.411667e-08 0.400000 2.438333e-08 0.400000 2.441667e-08 -0.400000 2.448333e-08 -0.400000
+ 2.451667e-08 0.400000 2.478333e-08 0.400000 2.481667e-08 -0.400000 2.500000e-08 -0.400000
+ )
vdn dn dcm pwl(
+ 0.000000e+00 0.400000 2.483333e-09 0.400000 2.516667e-09 -0.400000 2.683333e-09 -0.400000 2.716667e-09 0.400000
+ 3.083333e-09 0.400000 3.116667e-09 -0.400000 3.183333e-09 -0.400000 3.216667e-09 0.400000 3.283333e-09 0.400000
+ 3.316667e-09 -0.400000 3.383333e-09 -0.400000 3.416667e-09 0.400000 3.683333e-09 0.400000 3.716667e-09 -0.400000
+ 4.083333e-09 -0.400000 4.116667e-09 0.400000 4.283333e-09 0.400000 4.316667e-09 -0.400000 4.383333e-09 -0.400000
+ 4.416667e-09 0.400000 4.683333e-09 0.400000 4.716667e-09 -0.400000 4.783333e-09 -0.400000 4.816667e-09 0.400000
+ 4.883333e-09 0.400000 4.916667e-09 -0.400000 5.083333e-09 -0.400000 5.116667e-09 0.400000 5.283333e-09 0.400000
+ 5.316667e-09 -0.400000 5.583333e-09 -0.400000 5.616667e-09 0.400000 5.683333e-09 0.400000 5.716667e-09 -0.400000
+ 5.783333e-09 -0.400000 5.816667e-09 0.400000 5.883333e-09 0.400000 5.916667e-09 -0.400000 5.983333e-09 -0.400000
+ 6.016667e-09 0.400000 6.183333e-09 0.400000 6.216667e-09 -0.400000 6.683333e-09 -0.400000 6.716667e-09 0.400000
+ 6.783333e-09 0.400000 6.816667e-09 -0.400000 6.883333e-09 -0.400000 6.916667e-09 0.400000 7.283333e-09 0.400000
+ 7.316667e-09 -0.400000 7.583333e-09 -0.400000 7.616667e-09 0.400000 7.883333e-09 0.400000 7.916667e-09 -0.400000
+ 7.983333e-09 -0.400000 8.016667e-09 0.400000 8.183333e-09 0.400000 8.216667e-09 -0.400000 8.283333e-09 -0.400000
+ 8.316667e-09 0.400000 8.483333e-09 0.400000 8.516667e-09 -0.400000 8.683333e-09 -0.400000 8.716667e-09 0.400000
+ 8.783333e-09 0.400000 8.816667e-09 -0.400000 8.983333e-09 -0.400000 9.016667e-09 0.400000 9.083333e-09 0.400000
+ 9.116667e-09 -0.400000 9.183333e-09 -0.400000 9.216667e-09 0.400000 9.283333e-09 0.400000 9.316667e-09 -0.400000
+ 9.483333e-09 -0.400000 9.516667e-09 0.400000 9.583333e-09 0.400000 9.616667e-09 -0.400000 9.983333e-09 -0.400000
+ 1.001667e-08 0.400000 1.008333e-08 0.400000 1.011667e-08 -0.400000 1.028333e-08 -0.400000 1.031667e-08 0.400000
+ 1.058333e-08 0.400000 1.061667e-08 -0.400000 1.078333e-08 -0.400000 1.081667e-08 0.400000 1.088333e-08 0.400000
+ 1.091667e-08 -0.400000 1.098333e-08 -0.400000 1.101667e-08 0.400000 1.118333e-08 0.400000 1.121667e-08 -0.400000
+ 1.128333e-08 -0.400000 1.131667e-08 0.400000 1.138333e-08 0.400000 1.141667e-08 -0.400000 1.168333e-08 -0.400000
+ 1.171667e-08 0.400000 1.178333e-08 0.400000 1.181667e-08 -0.400000 1.208333e-08 -0.400000 1.211667e-08 0.400000
+ 1.228333e-08 0.400000 1.231667e-08 -0.400000 1.248333e-08 -0.400000 1.251667e-08 0.400000 1.268333e-08 0.400000
+ 1.271667e-08 -0.400000 1.278333e-08 -0.400000 1.281667e-08 0.400000 1.288333e-08 0.400000 1.291667e-08 -0.400000
+ 1.298333e-08 -0.400000 1.301667e-08 0.400000 1.308333e-08 0.400000 1.311667e-08 -0.400000 1.318333e-08 -0.400000
+ 1.321667e-08 0.400000 1.328333e-08 0.400000 1.331667e-08 -0.400000 1.398333e-08 -0.400000 1.401667e-08 0.400000
+ 1.458333e-08 0.400000 1.461667e-08 -0.400000 1.468333e-08 -0.400000 1.471667e-08 0.400000 1.518333e-08 0.400000
+ 1.521667e-08 -0.400000 1.538333e-08 -0.400000 1.541667e-08 0.400000 1.578333e-08 0.400000 1.581667e-08 -0.400000
+ 1.588333e-08 -0.400000 1.591667e-08 0.400000 1.598333e-08 0.400000 1.601667e-08 -0.400000 1.608333e-08 -0.400000
+ 1.611667e-08 0.400000 1.638333e-08 0.400000 1.641667e-08 -0.400000 1.678333e-08 -0.400000 1.681667e-08 0.400000
+ 1.698333e-08 0.400000 1.701667e-08 -0.400000 1.708333e-08 -0.400000 1.711667e-08 0.400000 1.738333e-08 0.400000
+ 1.741667e-08 -0.400000 1.748333e-08 -0.400000 1.751667e-08 0.400000 1.758333e-08 0.400000 1.761667e-08 -0.400000
+ 1.778333e-08 -0.400000 1.781667e-08 0.400000 1.798333e-08 0.400000 1.801667e-08 -0.400000 1.828333e-08 -0.400000
+ 1.831667e-08 0.400000 1.838333e-08 0.400000 1.841667e-08 -0.400000 1.848333e-08 -0.400000 1.851667e-08 0.400000
+ 1.858333e-08 0.400000 1.861667e-08 -0.400000 1.868333e-08 -0.400000 1.871667e-08 0.400000 1.888333e-08 0.400000
+ 1.891667e-08 -0.400000 1.938333e-08 -0.400000 1.941667e-08 0.400000 1.948333e-08 0.400000 1.951667e-08 -0.400000
+ 1.958333e-08 -0.400000 1.961667e-08 0.400000 1.998333e-08 0.400000 2.001667e-08 -0.400000 2.028333e-08 -0.400000
+ 2.031667e-08 0.400000 2.058333e-08 0.400000 2.061667e-08 -0.400000 2.068333e-08 -0.400000 2.071667e-08 0.400000
+ 2.088333e-08 0.400000 2.091667e-08 -0.400000 2.098333e-08 -0.400000 2.101667e-08 0.400000 2.118333e-08 0.400000
+ 2.121667e-08 -0.400000 2.138333e-08 -0.400000 2.141667e-08 0.400000 2.148333e-08 0.400000 2.151667e-08 -0.400000
+ 2.168333e-08 -0.400000 2.171667e-08 0.400000 2.178333e-08 0.400000 2.181667e-08 -0.400000 2.188333e-08 -0.400000
+ 2.191667e-08 0.400000 2.198333e-08 0.400000 2.201667e-08 -0.400000 2.218333e-08 -0.400000 2.221667e-08 0.400000
+ 2.228333e-08 0.400000 2.231667e-08 -0.400000 2.268333e-08 -0.400000 2.271667e-08 0.400000 2.278333e-08 0.400000
+ 2.281667e-08 -0.400000 2.298333e-08 -0.400000 2.301667e-08 0.400000 2.328333e-08 0.400000 2.331667e-08 -0.400000
+ 2.348333e-08 -0.400000 2.351667e-08 0.400000 2.358333e-08 0.400000 2.361667e-08 -0.400000 2.368333e-08 -0.400000
+ 2.371667e-08 0.400000 2.388333e-08 0.400000 2.391667e-08 -0.400000 2.398333e-08 -0.400000 2.401667e-08 0.400000
+ 2.408333e-08 0.400000 2.411667e-08 -0.400000 2.438333e-08 -0.400000 2.441667e-08 0.400000 2.448333e-08 0.400000
+ 2.451667e-08 -0.400000 2.478333e-08 -0.400000 2.481667e-08 0.400000 2.500000e-08 0.400000
+ )
rdp dp dpad 50
rdn dn dpadn 50
cdp dpad 0 200f
cdn dpadn 0 200f
xch dpad dpadn padp padn 0 channel
xfe padp padn outp outn cal b0 b1 b2 ibc ibias irb vddl vcc 0 rx_frontend
* hold the offset loop at its zero-input value through the operating point
.model loop_hold sw vt=0.5 vh=0.2 ron=1 roff=1e15
vhold hold 0 dc 1 pwl(0 1 1p 0)
shold xfe.xol.lp xfe.xol.ln hold 0 loop_hold

* load with the even, odd and error summers as in the lane, their DACs at code zero and the taps balanced
cw_outp outp 0 12f $ estimated route, 60 um to the three summers
cw_outn outn 0 12f $ estimated route, 60 um to the three summers
vtap hp vcc -0.12
xse outp outn hp hp sep sen tape trimep trimen ibias vcc 0 summer
xso outp outn hp hp sop son tapo trimop trimon ibias vcc 0 summer
xsx outp outn hp hp sxp sxn tapx trimxp trimxn ibias vcc 0 summer legs=8
xte z z z z z z it0 trimep trimen vddl vcc 0 trim_dac
xto z z z z z z it1 trimop trimon vddl vcc 0 trim_dac
xtx z z z z z z it2 trimxp trimxn vddl vcc 0 trim_dac
xhe z z z z z ih0 tape vddl vddl vcc 0 tap_dac
xho z z z z z ih1 tapo vddl vddl vcc 0 tap_dac
xhx z z z z z ih2 tapx vddl vddl vcc 0 tap_dac
xdl z z z z z z idl trimxp trimxn vddl vcc 0 dlev_dac
vzero z 0 0

* keep the outputs that the eye reads
.save v(outp) v(outn)

.control
set ui = 1e-10
compose pattern values 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0
let peak = 0

* make the eyes here first
* A vector made in a transient's plot is lost when the loop returns to tran1, so each code's eye is kept in the
* constants plot, which every plot reaches.
let eye_3 = 0
let eye_4 = 0
let eye_5 = 0
let eye_6 = 0

foreach code 3 4 5 6
  * apply the code
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  let lv0 = 1.2*bit0
  let lv1 = 1.2*bit1
  let lv2 = 1.2*bit2
  alter vb0 dc = $&lv0
  alter vb1 dc = $&lv1
  alter vb2 dc = $&lv2

  * run past the warm-up and keep the window only
  tran 2p 2.87e-08 1.1e-08 2p
  write limits_code{$code}.raw

  * find the widest eye over the sampling offsets
  linearize v(outp) v(outn)
  let vd = v(outp) - v(outn)
  let swing = vecmax(abs(vd))
  if swing > peak
    let peak = swing
  end
  let best = -10
  let offset = 3900
  while offset < 4200
    let high = 10
    let low = -10
    let high_inverted = -10
    let low_inverted = 10
    let k = 0
    while k < 127
      let sample = vd[(k*100 + offset)/2]
      if pattern[k + 60] > 0.5
        let high = min(high, sample)
        let high_inverted = max(high_inverted, sample)
      else
        let low = max(low, sample)
        let low_inverted = min(low_inverted, sample)
      end
      let k = k + 1
    end
    let eye = max(high - low, low_inverted - high_inverted)
    if eye > best
      let best = eye
      let best_offset = offset
    end
    let offset = offset + 4
  end
  let eye_now = 1000*best
  let eye_$code = eye_now
  echo "code $code eye $&eye_now mV at offset $&best_offset ps, swing $&swing V"
  setplot tran1
end

* report the figures
let frontend_eye_mv_code3 = eye_3
let frontend_eye_mv_code4 = eye_4
let frontend_eye_mv_code5 = eye_5
let frontend_eye_mv_code6 = eye_6
let frontend_peak_mv = 1000*peak
print frontend_eye_mv_code3 frontend_eye_mv_code4 frontend_eye_mv_code5 frontend_eye_mv_code6
print frontend_peak_mv
.endc
.end
