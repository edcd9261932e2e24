Front end and slicers behind the channel at 800 mVppd, codes at zero and full scale
.include cells/rx_pad.spice
.include cells/rx_term.spice
.include cells/ctle_stage.spice
.include cells/boost_dac.spice
.include cells/bias.spice
.include cells/offset_loop.spice
.include cells/ctle_buffer.spice
.include cells/summer.spice
.include cells/cml_latch.spice
.include cells/trim_dac.spice
.include cells/tap_dac.spice
.include cells/dlev_dac.spice
.include cells/clk_buf.spice
.include blocks/rx_frontend.spice
.include blocks/slicer.spice
.include build/channel.spice

.param boost=0 cal=0 h1=0 dlev=0 te=0 to=0 tx=0

* supplies and the bench reference
vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}
iiref vcc iref 100u

* hold each code on its pins
.subckt code d0 d1 d2 d3 d4 d5 gnd value=0
v0 d0 gnd {vddl*(floor(value/1)-2*floor(value/2))}
v1 d1 gnd {vddl*(floor(value/2)-2*floor(value/4))}
v2 d2 gnd {vddl*(floor(value/4)-2*floor(value/8))}
v3 d3 gnd {vddl*(floor(value/8)-2*floor(value/16))}
v4 d4 gnd {vddl*(floor(value/16)-2*floor(value/32))}
v5 d5 gnd {vddl*(floor(value/32)-2*floor(value/64))}
.ends
xboost b0 b1 b2 bx3 bx4 bx5 0 code value={boost}
xcal cal0 cx1 cx2 cx3 cx4 cx5 0 code value={cal}
xte te0 te1 te2 te3 te4 te5 0 code value={te}
xto to0 to1 to2 to3 to4 to5 0 code value={to}
xtx tx0 tx1 tx2 tx3 tx4 tx5 0 code value={tx}
xhe he0 he1 he2 he3 he4 hex 0 code value={h1}
xho ho0 ho1 ho2 ho3 ho4 hox 0 code value={h1}
xhx hx0 hx1 hx2 hx3 hx4 hxx 0 code value={h1}
xdl dl0 dl1 dl2 dl3 dl4 dl5 0 code value={dlev}

* Drive 800 mVppd through the channel, 50 ohm a side with 20 ps edges and 200 fF of pad. The pads start at the
* long-run level of one sign, take a 4 ns run of the other and then 1 ns runs. The front end is symmetric, and
* the even and odd trims take opposite signs, so the one long-run level meets every combination of sign and code.
vdcm dcm vcc -0.4
vdp dsp dcm pwl(0 -0.4 0.2n -0.4 0.233n 0.4 4.2n 0.4 4.233n -0.4
+ 5.2n -0.4 5.233n 0.4 6.2n 0.4 6.233n -0.4)
vdn dsn dcm pwl(0 0.4 0.2n 0.4 0.233n -0.4 4.2n -0.4 4.233n 0.4
+ 5.2n 0.4 5.233n -0.4 6.2n -0.4 6.233n 0.4)
rdp dsp dpp 50
rdn dsn dpn 50
cdp dpp 0 200f
cdn dpn 0 200f
xch dpp dpn padp padn 0 channel

* clock at 5 GHz, 50 ohm a side
vckp cksp vcc pulse(0 -0.3 0 33p 33p 67p 200p)
vckn cksn vcc pulse(-0.3 0 0 33p 33p 67p 200p)
rckp cksp clkp 50
rckn cksn clkn 50

* the lane's front, as in rx_lane
xbias iref ibias ibc ir_boost ir_trim0 ir_trim1 ir_trim2 ir_tap0 ir_tap1 ir_tap2 ir_dlev vddl vcc 0 bias
xfe padp padn fep fen cal0 b0 b1 b2 ibc ibias ir_boost vddl vcc 0 rx_frontend
* hold the offset loop at its zero-input value through the operating point
.model loop_hold sw vt=0.5 vh=0.2 ron=1 roff=1e15
vhold hold 0 dc 1 pwl(0 1 1p 0)
shold xfe.xol.lp xfe.xol.ln hold 0 loop_hold
xck_e clkp clkn cke_p cke_n ibias vcc 0 clk_buf
xck_o clkp clkn cko_p cko_n ibias vcc 0 clk_buf
xslice_e fep fen mo_p mo_n cke_p cke_n me_p me_n qe_p qe_n itap_e itrim_ep itrim_en ibias vcc 0 slicer
xslice_o fep fen me_p me_n cko_n cko_p mo_p mo_n qo_p qo_n itap_o itrim_op itrim_on ibias vcc 0 slicer
xslice_x fep fen mo_p mo_n cke_p cke_n mx_p mx_n qx_p qx_n itap_x itrim_xp itrim_xn ibias vcc 0 slicer legs=8
xtrim_e te0 te1 te2 te3 te4 te5 ir_trim0 itrim_ep itrim_en vddl vcc 0 trim_dac
xtrim_o to0 to1 to2 to3 to4 to5 ir_trim1 itrim_op itrim_on vddl vcc 0 trim_dac
xtrim_x tx0 tx1 tx2 tx3 tx4 tx5 ir_trim2 itrim_xp itrim_xn vddl vcc 0 trim_dac
xtap_e he0 he1 he2 he3 he4 ir_tap0 itap_e vddl vddl vcc 0 tap_dac
xtap_o ho0 ho1 ho2 ho3 ho4 ir_tap1 itap_o vddl vddl vcc 0 tap_dac
xtap_x hx0 hx1 hx2 hx3 hx4 ir_tap2 itap_x vddl vddl vcc 0 tap_dac
xdlev dl0 dl1 dl2 dl3 dl4 dl5 ir_dlev itrim_xp itrim_xn vddl vcc 0 dlev_dac

* load each slave as a demultiplexer input does
xle qe_p qe_n cke_n cke_p le_p le_n ibias vcc 0 cml_latch units=2
xlo qo_p qo_n cko_p cko_n lo_p lo_n ibias vcc 0 cml_latch units=2
xlx qx_p qx_n cke_n cke_p lx_p lx_n ibias vcc 0 cml_latch units=2

.control
* run every code at zero, then at full scale, then in calibration
tran 2p 11n
write zero.raw

alterparam boost=7
alterparam h1=31
alterparam dlev=63
alterparam te=31
alterparam to=32
alterparam tx=31
reset
tran 2p 11n
write full.raw

alterparam cal=1
alterparam h1=0
alterparam dlev=0
alterparam te=32
alterparam to=31
alterparam tx=32
reset
tran 2p 11n
write cal.raw
.endc
.end
