differential return loss at the pads, untrimmed termination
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

* Drive both pads from 50 ohm sources in antiphase. The sources sit at vcc-0.4 V, so the pads settle at their
* common mode of vcc-0.2 V. Their ac amplitudes of +1 and -1 make s11dd = v(padp)-v(padn)-1.
vsp sp 0 dc {vdd-0.4} ac 1
vsn sn 0 dc {vdd-0.4} ac 1 180
rsp sp padp 50
rsn sn padn 50
xfe padp padn outp outn cal b0 b1 b2 ibc ibias irb vddl vcc 0 rx_frontend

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

.control
op
let vl = v(vddl)
set vlow = "$&vl"

* sweep the return loss at the bottom and top boost codes
ac dec 50 100meg 5g
let rl_db = -db(v(padp) - v(padn) - 1)
let rl_min = vecmin(rl_db)
set rl_bottom = "$&rl_min"
alter vb0 dc = $vlow
alter vb1 dc = $vlow
alter vb2 dc = $vlow
ac dec 50 100meg 5g
let rl_db = -db(v(padp) - v(padn) - 1)
let rl_min = vecmin(rl_db)
echo "return loss: $rl_bottom dB at code 0, $&rl_min dB at code 7"

* report the worse code
let return_loss_min_db = rl_min
if $rl_bottom < rl_min
  let return_loss_min_db = $rl_bottom
end
print return_loss_min_db
* the CPU time of the deck's analyses
rusage time
.endc
.end
