# Front-end transient bench deck

import sys
from pathlib import Path

# Put the project root on the path, so the script also runs as benches/generate/frontend_tran.py.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from benches.generate.deck import write_deck
from model.prbs import prbs, pwl_points

CHANNEL = "build/channel.spice"
UNIT_INTERVAL = 100e-12
START = 2e-9
BIT_COUNT = 230
FIRST = 90
WINDOW = 127
POINTS_PER_LINE = 5


def pwl_source(name, plus, minus, times, values):
    """A PWL voltage source with a few corners a line."""
    corners = [f"{time:.6e} {value:.6f}" for time, value in zip(times, values)]
    lines = [" ".join(corners[index:index + POINTS_PER_LINE]) for index in range(0, len(corners), POINTS_PER_LINE)]
    return "\n".join([f"{name} {plus} {minus} pwl("] + [f"+ {line}" for line in lines] + ["+ )"])


def main():
    # drive PRBS7 from START, and keep WINDOW bits from bit FIRST
    bits = np.array(prbs(7, BIT_COUNT))
    times, values = pwl_points(bits, UNIT_INTERVAL, edge_20_80=20e-12, low=-0.4, high=0.4, start=START)
    window_start = START + FIRST * UNIT_INTERVAL
    stop = START + (FIRST + WINDOW + 50) * UNIT_INTERVAL
    plus = pwl_source("vdp", "dp", "dcm", times, values)
    minus = pwl_source("vdn", "dn", "dcm", times, -values)
    pattern = " ".join(str(int(b)) for b in bits[FIRST - 60:FIRST + WINDOW + 20])
    print(f"frontend_tran: {BIT_COUNT} bits, window {window_start * 1e9:g} to {stop * 1e9:g} ns")

    # fill the deck
    text = f'''Front end behind the channel, PRBS7 eye over the boost codes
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
.include {CHANNEL}

* ramp the supplies
* vcc starts at 2.0 V because the npn13G2 self-heating stops the operating point at full supply at ss. It starts
* no lower because the channel's common mode settles over several ns, and a deeper ramp leaves the pads so far
* below vcc that stage 1's input followers pass V_CE 1.6 V.
vvcc vcc 0 pwl(0 2.0 4n {{vdd}})
vvddl vddl 0 {{vddl}}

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
{plus}
{minus}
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
set ui = {UNIT_INTERVAL:g}
compose pattern values {pattern}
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
  tran 2p {stop:g} {window_start:g} 2p
  write limits_code{{$code}}.raw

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
    while k < {WINDOW}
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
'''
    write_deck("frontend_tran", text)


if __name__ == "__main__":
    main()
