# Latch thermal memory deck

import argparse
import sys
from pathlib import Path

# Put the project root on the path, so the script also runs as benches/generate/latch_memory.py.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.generate.deck import ps, wrap, write_deck

PERIOD = 200e-12
EDGE = 20e-12
FIRST_EDGE = 60e-12
DATA_LEAD = 50e-12
TEST_EDGE = 18
RUNS = (1, 4, 16)
LEVEL = 0.1
HIGH = 0.128
STEPS = 9
SETTLE = 25e-12
RESOLVED = 0.15
STOP = 3.75e-9
MAX_STEP = 0.25e-12


def bit_levels(run):
    """Signs of the decisions before the test edge: alternating, then `run` equal ones opposite to the test."""
    first = TEST_EDGE - run
    levels = [1 if (first - 1 - k) % 2 == 0 else -1 for k in range(first)]
    return levels + [-1] * run


def data_points(run, side):
    """PWL points of one input side: zero at the operating point, the decisions, then the test level."""
    levels = bit_levels(run)
    level = [f"{{vdd-0.25{'+' if sign * side > 0 else '-'}{LEVEL}}}" for sign in levels]
    level.append(f"{{vdd-0.25{'+' if side > 0 else '-'}test{run}/2}}")
    points = [("0", "{vdd-0.25}"), (ps(EDGE), level[0])]
    for k in range(1, len(level)):
        if level[k] != level[k - 1]:
            start = k * PERIOD - DATA_LEAD
            points += [(ps(start), level[k - 1]), (ps(start + EDGE), level[k])]
    return " ".join(f"{t} {value}" for t, value in points)


def copies(cell):
    lines = []
    for run in RUNS:
        lines += [f"* master {run}: alternating decisions, {run} low, then the test level",
                  wrap(f"vdp{run} dps{run} gnd pwl(", data_points(run, 1)),
                  wrap(f"vdn{run} dns{run} gnd pwl(", data_points(run, -1)),
                  f"rdp{run} dps{run} dp{run} 50",
                  f"rdn{run} dns{run} dn{run} 50",
                  f"xm{run} dp{run} dn{run} ck ckb qm{run} qmn{run} nb vcc gnd {cell} units=6",
                  f"xs{run} qm{run} qmn{run} ckb ck qs{run} qsn{run} nb vcc gnd {cell} units=6", ""]
    return "\n".join(lines)


def figures():
    lines = []
    for run in RUNS:
        lines += [f"let latch_memory_{run}_mv = 1e3*const.heated[{run}]",
                  f"let latch_memory_selft0_{run}_mv = 1e3*const.unheated[{run}]",
                  f"let thermal_memory_{run}_mv = latch_memory_{run}_mv - latch_memory_selft0_{run}_mv",
                  f"print latch_memory_{run}_mv", f"print latch_memory_selft0_{run}_mv",
                  f"print thermal_memory_{run}_mv"]
    return "\n".join(lines)


def deck(cell="cml_latch", include="cells/cml_latch.spice"):
    runs = " ".join(str(run) for run in RUNS)
    steps = " ".join(str(step) for step in range(STEPS + 2))
    test_edge = FIRST_EDGE + TEST_EDGE * PERIOD
    tests = " ".join(f"test{run}=0" for run in RUNS)
    return f'''latch thermal memory after runs of equal decisions, at 5 GHz behind clk_buf
.include cells/clk_buf.spice
.include {include}
.include cells/bias.spice

.param tck={ps(PERIOD)}
.param tedge={ps(EDGE)}
.param {tests}

* supplies
vcc vcc gnd dc {{vdd}}
vbias vcc_bias gnd dc {{vdd}}
vddl vddl gnd dc {{vddl}}

* bias the tails from 100 uA, as the lane does
iref_bias vcc_bias iref 100u
xbias iref nb ibc irb irt0 irt1 irt2 irh0 irh1 irh2 ird vddl vcc_bias gnd bias

* drive the clock, 50 ohm a side
* The clock starts high, so that at the operating point the masters track a zero input and every pair starts
* at the same temperature. A master that holds a decision there starts with a thermal memory of its own.
vckp ckp_src gnd pulse({{vdd}} {{vdd-0.3}} 50p {{tedge}} {{tedge}} {{tck/2-tedge}} {{tck}})
vckn ckn_src gnd pulse({{vdd-0.3}} {{vdd}} 50p {{tedge}} {{tedge}} {{tck/2-tedge}} {{tck}})
rckp ckp_src ckp_in 50
rckn ckn_src ckn_in 50
xbuf ckp_in ckn_in ck ckb nb vcc gnd clk_buf
cw_ck ck gnd 20f $ estimated route, 100 um
cw_ckb ckb gnd 20f $ estimated route, 100 um

* drive each master at 5 Gb/s, {2 * LEVEL * 1e3:.0f} mV differential, 50 ohm a side, each with its slave
{copies(cell)}
.save v(ck) v(ckb) {" ".join(f"v(qm{run}) v(qmn{run})" for run in RUNS)}

.control
* search each master's smallest test level, with self-heating and without
* Each pass runs the upper bound, which must resolve, and zero, which must not, then bisects {STEPS} times.
foreach selft 1 0
  alterparam npn13G2 selft = $selft
  setplot const
  let low = vector({max(RUNS) + 1})*0
  let high = vector({max(RUNS) + 1})*0 + {HIGH}
  let try = vector({max(RUNS) + 1})*0
  foreach step {steps}

    * set the test levels
    setplot const
    foreach run {runs}
      if $step = 0
        let const.try[$run] = const.high[$run]
      else
        if $step = 1
          let const.try[$run] = 0
        else
          let const.try[$run] = (const.low[$run] + const.high[$run])/2
        end
      end
      let trial = const.try[$run]
      alterparam test$run = $&trial
    end
    reset
    tran {MAX_STEP * 1e12:g}p {STOP * 1e9:g}n
    if $step = 0
      if $selft = 1
        write limits_selft1.raw
      else
        write limits_selft0.raw
      end
    end

    * read each master {SETTLE * 1e12:.0f} ps after the test edge
    let vck = v(ck)-v(ckb)
    meas tran edge when vck=0 fall=1 from={ps(test_edge - 60e-12)} to={ps(test_edge + 80e-12)} > /dev/null
    let read = edge + {ps(SETTLE)}
    foreach run {runs}
      let vq = v(qm$run)-v(qmn$run)
      meas tran reading find vq at=$&read > /dev/null
      let resolved = reading ge {RESOLVED}
      let tried = const.try[$run]
      echo "latch memory: selft=$selft step $step run $run test $&tried V reads $&reading V"
      if $step = 0
        if resolved = 0
          echo "error: latch memory: master $run does not resolve the upper bound with selft=$selft"
        end
      else
        if $step = 1
          if resolved = 1
            echo "error: latch memory: master $run resolves a zero test level with selft=$selft"
          end
        else
          if resolved = 1
            let const.high[$run] = const.try[$run]
          else
            let const.low[$run] = const.try[$run]
          end
        end
      end
    end
    destroy all
  end
  setplot const
  if $selft = 1
    let heated = high
  else
    let unheated = high
  end
end

* print the figures
{figures()}
.endc
.end
'''


def main():
    parser = argparse.ArgumentParser(description="write the latch thermal memory deck")
    parser.add_argument("--cell", default="cml_latch", help="latch subcircuit to measure, for trials of a copy")
    parser.add_argument("--include", default="cells/cml_latch.spice", help="the file that defines it")
    parser.add_argument("--name", default="latch_memory", help="deck name under benches/")
    arguments = parser.parse_args()
    write_deck(arguments.name, deck(arguments.cell, arguments.include))


if __name__ == "__main__":
    main()
