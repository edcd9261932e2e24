differential return loss at the pads, untrimmed termination
.include cells/rx_pad.spice
.include cells/rx_term.spice

* supplies
vvcc vcc gnd {vdd}
vvddl vddl gnd {vddl}

* Drive both pads from 50 ohm sources in antiphase. The sources sit at vcc-0.4 V, so the pads settle at their
* common mode of vcc-0.2 V. Their ac amplitudes of +1 and -1 make s11dd = v(pp)-v(pn)-1.
vsp sp gnd dc {vdd-0.4} ac 1 pulse({vdd-0.8} {vdd} 100p 20p 20p 480p 1n)
vsn sn gnd dc {vdd-0.4} ac 1 180 pulse({vdd} {vdd-0.8} 100p 20p 20p 480p 1n)
rsp sp pp 50
rsn sn pn 50

* pads and termination
xpadp pp vcc gnd rx_pad
xpadn pn vcc gnd rx_pad
xterm pp pn vcc gnd rx_term

* route to the first stage
rw_pp pp fip 2 $ estimated route, 20 um
rw_pn pn fin 2 $ estimated route, 20 um
cw_fip fip gnd 4f $ estimated route, 20 um
cw_fin fin gnd 4f $ estimated route, 20 um

* Stand in for the first stage's input followers until cells/ctle_stage.spice exists
xqfp vcc fip fep gnd npn13G2 Nx=2
xqfn vcc fin fen gnd npn13G2 Nx=2
xqtp fep nb tep gnd npn13G2 Nx=2 m=2
xrtp tep gnd gnd rppd w=1u l=2u m=2
xqtn fen nb ten gnd npn13G2 Nx=2 m=2
xrtn ten gnd gnd rppd w=1u l=2u m=2
cg1p fep gnd 20f $ G1 base load, estimated
cg1n fen gnd 20f $ G1 base load, estimated

* tail line stand-in, one unit at 250 uA
iref_tail vcc nref 250u
xqref nref nb eref gnd npn13G2 Nx=1
xrref eref gnd gnd rppd w=1u l=2u
xqbh vcc nref nb gnd npn13G2 Nx=1
xrbh nb gnd gnd rppd w=1u l=40u

.control
* sweep the return loss
ac dec 50 100meg 5g
let s11dd = v(pp) - v(pn) - 1
let rl_db = -db(s11dd)
let return_loss_min_db = vecmin(rl_db)
print return_loss_min_db

* stress the input devices with 800 mVppd at the pads
tran 1p 3n
let vce_fol = v(vcc) - v(fep)
let vce_foln = v(vcc) - v(fen)
let vbc_fol = v(fip) - v(vcc)
let vbc_foln = v(fin) - v(vcc)
let vce_max_v = vecmax(vce_fol + (vce_foln - vce_fol) * (vce_foln gt vce_fol))
let vbc_fwd_max_v = vecmax(vbc_fol + (vbc_foln - vbc_fol) * (vbc_foln gt vbc_fol))
print vce_max_v vbc_fwd_max_v
.endc
.end
