# Summer bench deck

import sys
from pathlib import Path

# Put the project root on the path, so the script also runs as benches/generate/summer.py.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.generate.deck import ps, wrap, write_deck

SLOT = 2e-9
EDGE = 20e-12
DATA_BITS = [1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1]
TAP_BITS = [1, 0, 0, 1, 1, 0, 1, 0, 0, 1]
# The summers' inputs sit 0.2 V below vcc, at the front-end buffer's outputs.
INPUT_LEVEL = -0.2


def slot_table():
    # step trim, h1 and dLev as (trim, h1, dlev, common mode, length)
    slots = [(0, 0, 0, None, SLOT), (-31, 16, 32, None, 20 * SLOT)]
    for trim in range(-31, 32):
        slots.append((trim, 16, 32, None, SLOT))
    slots += [(0, 0, 0, None, 10 * SLOT), (0, 31, 0, None, 10 * SLOT), (0, 0, 63, None, 10 * SLOT)]

    # add the pattern slots at two common modes
    pattern_start = len(slots)
    for common in (INPUT_LEVEL + 0.025, INPUT_LEVEL - 0.125):
        for trim, h1, dlev in [(0, 0, 0), (31, 31, 63), (-31, 31, 63), (0, 31, 0)]:
            slots.append((trim, h1, dlev, common, SLOT))
    return slots, pattern_start


def code_bits(value, width):
    unsigned = value % (1 << width)
    return [(unsigned >> k) & 1 for k in range(width)]


def code_source(name, node, levels, starts):
    points = [(0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [(starts[k], levels[k - 1]), (starts[k] + EDGE, levels[k])]
    body = " ".join(f"{t * 1e9:.3f}n {'{vddl}' if level else 0}" for t, level in points)
    return wrap(f"{name} {node} gnd pwl(", body)


def data_sources(slots, pattern_start, starts):
    # hold the inputs balanced until the pattern
    t_pattern = starts[pattern_start]
    dp = [f"0 {INPUT_LEVEL} {ps(t_pattern)} {INPUT_LEVEL}"]
    dn = [f"0 {INPUT_LEVEL} {ps(t_pattern)} {INPUT_LEVEL}"]
    hp = [f"0 0 {ps(t_pattern)} 0"]
    hn = [f"0 -0.24 {ps(t_pattern)} -0.24"]

    # play the data at 10 Gb/s and the tap at 5 Gb/s in each pattern slot
    for j, slot in enumerate(slots[pattern_start:]):
        t_slot = t_pattern + j * SLOT
        common = slot[3]
        for i, bit in enumerate(DATA_BITS):
            t = t_slot + 100e-12 * i
            high, low = (common + 0.125, common - 0.125) if bit else (common - 0.125, common + 0.125)
            dp += [f"{ps(t + EDGE)} {high:.3f}", f"{ps(t + 100e-12)} {high:.3f}"]
            dn += [f"{ps(t + EDGE)} {low:.3f}", f"{ps(t + 100e-12)} {low:.3f}"]
        for i, bit in enumerate(TAP_BITS):
            t = t_slot + 200e-12 * i + 50e-12
            high, low = ("0", "-0.24") if bit else ("-0.24", "0")
            hp += [f"{ps(t + EDGE)} {high}", f"{ps(t + 200e-12)} {high}"]
            hn += [f"{ps(t + EDGE)} {low}", f"{ps(t + 200e-12)} {low}"]

    return "\n".join([
        wrap(f"vip ips vcc dc {INPUT_LEVEL} ac 0.5 pwl(", " ".join(dp)),
        wrap(f"vin ins vcc dc {INPUT_LEVEL} ac -0.5 pwl(", " ".join(dn)),
        "rip ips inp 50", "rin ins inn 50", "",
        "* drive the taps at level D through 50 ohm, hp high until the pattern",
        wrap("vhp hps vcc pwl(", " ".join(hp)),
        wrap("vhn hns vcc pwl(", " ".join(hn)),
        "rhp hps hp 50", "rhn hns hn 50"])


def slot_end(starts, k):
    return int(round((starts[k + 1] - 0.1e-9) / 2e-12))


def main():
    # lay out the slots
    slots, pattern_start = slot_table()
    starts = [0.0]
    for slot in slots:
        starts.append(starts[-1] + slot[4])
    stop = starts[-1]
    print(f"summer: {len(slots)} slots, {stop * 1e9:.0f} ns")

    # write the code sources
    code_sources = []
    for name, column, width in (("t", 0, 6), ("h", 1, 5), ("d", 2, 6)):
        for k in range(width):
            levels = [code_bits(slot[column], width)[k] for slot in slots]
            code_sources.append(code_source(f"v{name}{k}", f"{name}{k}", levels, starts))
    code_sources = "\n".join(code_sources)
    sources = data_sources(slots, pattern_start, starts)

    # fill the deck
    text = f'''data and error summers with their DACs behind 50 ohm, each loaded by a master latch
.include cells/summer.spice
.include cells/trim_dac.spice
.include cells/tap_dac.spice
.include cells/dlev_dac.spice
.include cells/cml_latch.spice
.include cells/bias.spice

* supplies, vcc ramped from 1.0 V in the transient
* A ramp shorter than 4 ns takes the bias cell's xqch over V_CE 1.6 V at ff, because ibc lags behind vcc.
vvcc vcc gnd dc {{vdd}} pwl(0 1.0 4n {{vdd}})
vddl vddl gnd dc {{vddl}}

* bias from 100 uA
iref_bias vcc iref 100u
xbias iref nb ibc irb irt iret irt2 irh ireh irh2 ird vddl vcc gnd bias

* drive the data at level E through 50 ohm, balanced until the pattern
* The pattern slots swing 125 mV a side at common modes of vcc-0.275 V and vcc-0.425 V, so each side
* reaches vcc-0.15 V and vcc-0.55 V.
{sources}

* step the codes: zero, 40 ns to settle, trim -31..31 at h1 16 and dLev 32 in 2 ns slots, 20 ns slots of zero, full h1
* and full dLev, then the pattern in 2 ns slots
* Codes move in one transient, from an operating point at code zero, because the operating point at other
* codes often fails to converge.
{code_sources}

* measure each summer's supply through its own source
vms vcc vccs dc 0
vme vcc vcce dc 0

* data summer with trim and tap
xs inp inn hp hn outp outn itap itp itn nb vccs gnd summer
xt t0 t1 t2 t3 t4 t5 irt itp itn vddl vcc gnd trim_dac
xh h0 h1 h2 h3 h4 irh itap vddl vddl vcc gnd tap_dac
cw_outp outp gnd 4f $ estimated route, 20 um
cw_outn outn gnd 4f $ estimated route, 20 um
cw_itap itap gnd 4f $ estimated route, 20 um

* error summer with all three DACs
xe inp inn hp hn eoutp eoutn etap etp etn nb vcce gnd summer legs=8
xet t0 t1 t2 t3 t4 t5 iret etp etn vddl vcc gnd trim_dac
xeh h0 h1 h2 h3 h4 ireh etap vddl vddl vcc gnd tap_dac
xed d0 d1 d2 d3 d4 d5 ird etp etn vddl vcc gnd dlev_dac
cw_eoutp eoutp gnd 4f $ estimated route, 20 um
cw_eoutn eoutn gnd 4f $ estimated route, 20 um
cw_etap etap gnd 4f $ estimated route, 20 um

* master latches held in track mode at level K, clock through 50 ohm
vckp ckps vcc dc -0.85
vckn ckns vcc dc -1.1
rckp ckps ckp 50
rckn ckns ckn 50
xm outp outn ckp ckn qp qn nb vcc gnd cml_latch units=6
xme eoutp eoutn ckp ckn eqp eqn nb vcc gnd cml_latch units=6

* keep what the figures read, and check the devices once vcc and the bias have settled
.save i(vms) i(vme) v(outp) v(outn) v(eoutp) v(eoutn)
.param limits_start=8n

.control
* measure gain, bandwidth and supply current with every code at zero
op
let summer_ma = 1000*i(vms)
let error_summer_ma = 1000*i(vme)
print summer_ma error_summer_ma
ac dec 40 1meg 100g
let g = db(v(outp)-v(outn))
let ge = db(v(eoutp)-v(eoutn))
meas ac summer_gain_db find g at=1meg > /dev/null
meas ac error_gain_db find ge at=1meg > /dev/null
let g3 = summer_gain_db - 3
let ge3 = error_gain_db - 3
meas ac summer_bw_hz when g=g3 > /dev/null
meas ac error_bw_hz when ge=ge3 > /dev/null
let summer_bw_ghz = summer_bw_hz/1e9
let error_bw_ghz = error_bw_hz/1e9
print summer_gain_db summer_bw_ghz error_gain_db error_bw_ghz

* run the code steps and the pattern
tran 2p {stop * 1e9:.3f}n 0 10p
write limits.raw

* put both differential outputs on a 2 ps grid to read the slots
linearize v(outp) v(outn) v(eoutp) v(eoutn)
let vg = v(outp)-v(outn)
let ve = v(eoutp)-v(eoutn)
let vc = (v(eoutp)+v(eoutn))/2

* read each trim slot at its end
let dtrim = vector(63)
let etrim = vector(63)
let k = 0
while k < 63
  let ik = floor(({starts[2]} + (k+1)*{SLOT} - 0.1n)/2p)
  let dtrim[k] = vg[ik]
  let etrim[k] = ve[ik]
  let k = k + 1
end
let step = vector(62)
let k = 0
while k < 62
  let step[k] = abs(dtrim[k+1] - dtrim[k])
  let k = k + 1
end
let trim_step_max_mv = 1000*maximum(step)
let up = dtrim[62] - dtrim[31]
let down = dtrim[31] - dtrim[0]
let trim_range_mv = 1000*up
if down < up
  let trim_range_mv = 1000*down
end
let up = etrim[62] - etrim[31]
let down = etrim[31] - etrim[0]
let error_trim_range_mv = 1000*up
if down < up
  let error_trim_range_mv = 1000*down
end

* read the h1 and dLev steps and the error summer's common mode
let tap_max_mv = 1000*(vg[{slot_end(starts, 65)}] - vg[{slot_end(starts, 66)}])
let error_tap_max_mv = 1000*(ve[{slot_end(starts, 65)}] - ve[{slot_end(starts, 66)}])
let dlev_max_mv = 1000*(ve[{slot_end(starts, 65)}] - ve[{slot_end(starts, 67)}])
let error_cm_shift_mv = 1000*(vc[{slot_end(starts, 67)}] - vc[{slot_end(starts, 65)}])
print trim_step_max_mv trim_range_mv error_trim_range_mv tap_max_mv error_tap_max_mv dlev_max_mv error_cm_shift_mv
.endc
.end
'''
    write_deck("summer", text)


if __name__ == "__main__":
    main()
