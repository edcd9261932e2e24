latch thermal memory after runs of equal decisions, at 5 GHz behind clk_buf
* written by benches/generate/latch_memory.py
.include cells/clk_buf.spice
.include cells/cml_latch.spice
.include cells/bias.spice

.param tck=200p
.param tedge=20p
.param test1=0 test4=0 test16=0

* supplies
vcc vcc gnd dc {vdd}
vbias vcc_bias gnd dc {vdd}
vddl vddl gnd dc {vddl}

* bias the tails from 100 uA, as the lane does
iref_bias vcc_bias iref 100u
xbias iref nb ibc irb irt0 irt1 irt2 irh0 irh1 irh2 ird vddl vcc_bias gnd bias

* drive the clock, 50 ohm a side
* The clock starts high, so that at the operating point the masters track a zero input and every pair starts
* at the same temperature. A master that holds a decision there starts with a thermal memory of its own.
vckp ckp_src gnd pulse({vdd} {vdd-0.3} 50p {tedge} {tedge} {tck/2-tedge} {tck})
vckn ckn_src gnd pulse({vdd-0.3} {vdd} 50p {tedge} {tedge} {tck/2-tedge} {tck})
rckp ckp_src ckp_in 50
rckn ckn_src ckn_in 50
xbuf ckp_in ckn_in ck ckb nb vcc gnd clk_buf
cw_ck ck gnd 20f $ estimated route, 100 um
cw_ckb ckb gnd 20f $ estimated route, 100 um

* drive each master at 5 Gb/s, 200 mV differential, 50 ohm a side, each with its slave
* master 1: alternating decisions, 1 low, then the test level
vdp1 dps1 gnd pwl(0 {vdd-0.25} 20p {vdd-0.25+0.1} 150p {vdd-0.25+0.1} 170p {vdd-0.25-0.1} 350p {vdd-0.25-0.1}
+ 370p {vdd-0.25+0.1} 550p {vdd-0.25+0.1} 570p {vdd-0.25-0.1} 750p {vdd-0.25-0.1} 770p {vdd-0.25+0.1}
+ 950p {vdd-0.25+0.1} 970p {vdd-0.25-0.1} 1150p {vdd-0.25-0.1} 1170p {vdd-0.25+0.1} 1350p {vdd-0.25+0.1}
+ 1370p {vdd-0.25-0.1} 1550p {vdd-0.25-0.1} 1570p {vdd-0.25+0.1} 1750p {vdd-0.25+0.1} 1770p {vdd-0.25-0.1}
+ 1950p {vdd-0.25-0.1} 1970p {vdd-0.25+0.1} 2150p {vdd-0.25+0.1} 2170p {vdd-0.25-0.1} 2350p {vdd-0.25-0.1}
+ 2370p {vdd-0.25+0.1} 2550p {vdd-0.25+0.1} 2570p {vdd-0.25-0.1} 2750p {vdd-0.25-0.1} 2770p {vdd-0.25+0.1}
+ 2950p {vdd-0.25+0.1} 2970p {vdd-0.25-0.1} 3150p {vdd-0.25-0.1} 3170p {vdd-0.25+0.1} 3350p {vdd-0.25+0.1}
+ 3370p {vdd-0.25-0.1} 3550p {vdd-0.25-0.1} 3570p {vdd-0.25+test1/2})
vdn1 dns1 gnd pwl(0 {vdd-0.25} 20p {vdd-0.25-0.1} 150p {vdd-0.25-0.1} 170p {vdd-0.25+0.1} 350p {vdd-0.25+0.1}
+ 370p {vdd-0.25-0.1} 550p {vdd-0.25-0.1} 570p {vdd-0.25+0.1} 750p {vdd-0.25+0.1} 770p {vdd-0.25-0.1}
+ 950p {vdd-0.25-0.1} 970p {vdd-0.25+0.1} 1150p {vdd-0.25+0.1} 1170p {vdd-0.25-0.1} 1350p {vdd-0.25-0.1}
+ 1370p {vdd-0.25+0.1} 1550p {vdd-0.25+0.1} 1570p {vdd-0.25-0.1} 1750p {vdd-0.25-0.1} 1770p {vdd-0.25+0.1}
+ 1950p {vdd-0.25+0.1} 1970p {vdd-0.25-0.1} 2150p {vdd-0.25-0.1} 2170p {vdd-0.25+0.1} 2350p {vdd-0.25+0.1}
+ 2370p {vdd-0.25-0.1} 2550p {vdd-0.25-0.1} 2570p {vdd-0.25+0.1} 2750p {vdd-0.25+0.1} 2770p {vdd-0.25-0.1}
+ 2950p {vdd-0.25-0.1} 2970p {vdd-0.25+0.1} 3150p {vdd-0.25+0.1} 3170p {vdd-0.25-0.1} 3350p {vdd-0.25-0.1}
+ 3370p {vdd-0.25+0.1} 3550p {vdd-0.25+0.1} 3570p {vdd-0.25-test1/2})
rdp1 dps1 dp1 50
rdn1 dns1 dn1 50
xm1 dp1 dn1 ck ckb qm1 qmn1 nb vcc gnd cml_latch units=6
xs1 qm1 qmn1 ckb ck qs1 qsn1 nb vcc gnd cml_latch units=6

* master 4: alternating decisions, 4 low, then the test level
vdp4 dps4 gnd pwl(0 {vdd-0.25} 20p {vdd-0.25-0.1} 150p {vdd-0.25-0.1} 170p {vdd-0.25+0.1} 350p {vdd-0.25+0.1}
+ 370p {vdd-0.25-0.1} 550p {vdd-0.25-0.1} 570p {vdd-0.25+0.1} 750p {vdd-0.25+0.1} 770p {vdd-0.25-0.1}
+ 950p {vdd-0.25-0.1} 970p {vdd-0.25+0.1} 1150p {vdd-0.25+0.1} 1170p {vdd-0.25-0.1} 1350p {vdd-0.25-0.1}
+ 1370p {vdd-0.25+0.1} 1550p {vdd-0.25+0.1} 1570p {vdd-0.25-0.1} 1750p {vdd-0.25-0.1} 1770p {vdd-0.25+0.1}
+ 1950p {vdd-0.25+0.1} 1970p {vdd-0.25-0.1} 2150p {vdd-0.25-0.1} 2170p {vdd-0.25+0.1} 2350p {vdd-0.25+0.1}
+ 2370p {vdd-0.25-0.1} 2550p {vdd-0.25-0.1} 2570p {vdd-0.25+0.1} 2750p {vdd-0.25+0.1} 2770p {vdd-0.25-0.1}
+ 3550p {vdd-0.25-0.1} 3570p {vdd-0.25+test4/2})
vdn4 dns4 gnd pwl(0 {vdd-0.25} 20p {vdd-0.25+0.1} 150p {vdd-0.25+0.1} 170p {vdd-0.25-0.1} 350p {vdd-0.25-0.1}
+ 370p {vdd-0.25+0.1} 550p {vdd-0.25+0.1} 570p {vdd-0.25-0.1} 750p {vdd-0.25-0.1} 770p {vdd-0.25+0.1}
+ 950p {vdd-0.25+0.1} 970p {vdd-0.25-0.1} 1150p {vdd-0.25-0.1} 1170p {vdd-0.25+0.1} 1350p {vdd-0.25+0.1}
+ 1370p {vdd-0.25-0.1} 1550p {vdd-0.25-0.1} 1570p {vdd-0.25+0.1} 1750p {vdd-0.25+0.1} 1770p {vdd-0.25-0.1}
+ 1950p {vdd-0.25-0.1} 1970p {vdd-0.25+0.1} 2150p {vdd-0.25+0.1} 2170p {vdd-0.25-0.1} 2350p {vdd-0.25-0.1}
+ 2370p {vdd-0.25+0.1} 2550p {vdd-0.25+0.1} 2570p {vdd-0.25-0.1} 2750p {vdd-0.25-0.1} 2770p {vdd-0.25+0.1}
+ 3550p {vdd-0.25+0.1} 3570p {vdd-0.25-test4/2})
rdp4 dps4 dp4 50
rdn4 dns4 dn4 50
xm4 dp4 dn4 ck ckb qm4 qmn4 nb vcc gnd cml_latch units=6
xs4 qm4 qmn4 ckb ck qs4 qsn4 nb vcc gnd cml_latch units=6

* master 16: alternating decisions, 16 low, then the test level
vdp16 dps16 gnd pwl(0 {vdd-0.25} 20p {vdd-0.25-0.1} 150p {vdd-0.25-0.1} 170p {vdd-0.25+0.1}
+ 350p {vdd-0.25+0.1} 370p {vdd-0.25-0.1} 3550p {vdd-0.25-0.1} 3570p {vdd-0.25+test16/2})
vdn16 dns16 gnd pwl(0 {vdd-0.25} 20p {vdd-0.25+0.1} 150p {vdd-0.25+0.1} 170p {vdd-0.25-0.1}
+ 350p {vdd-0.25-0.1} 370p {vdd-0.25+0.1} 3550p {vdd-0.25+0.1} 3570p {vdd-0.25-test16/2})
rdp16 dps16 dp16 50
rdn16 dns16 dn16 50
xm16 dp16 dn16 ck ckb qm16 qmn16 nb vcc gnd cml_latch units=6
xs16 qm16 qmn16 ckb ck qs16 qsn16 nb vcc gnd cml_latch units=6

.save v(ck) v(ckb) v(qm1) v(qmn1) v(qm4) v(qmn4) v(qm16) v(qmn16)

.control
* search each master's smallest test level, with self-heating and without
* Each pass runs the upper bound, which must resolve, and zero, which must not, then bisects 9 times.
foreach selft 1 0
  alterparam npn13G2 selft = $selft
  setplot const
  let low = vector(17)*0
  let high = vector(17)*0 + 0.128
  let try = vector(17)*0
  foreach step 0 1 2 3 4 5 6 7 8 9 10

    * set the test levels
    setplot const
    foreach run 1 4 16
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
    tran 0.25p 3.75n
    if $step = 0
      if $selft = 1
        write limits_selft1.raw
      else
        write limits_selft0.raw
      end
    end

    * read each master 25 ps after the test edge
    let vck = v(ck)-v(ckb)
    meas tran edge when vck=0 fall=1 from=3600p to=3740p > /dev/null
    let read = edge + 25p
    foreach run 1 4 16
      let vq = v(qm$run)-v(qmn$run)
      meas tran reading find vq at=$&read > /dev/null
      let resolved = reading ge 0.15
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
let latch_memory_1_mv = 1e3*const.heated[1]
let latch_memory_selft0_1_mv = 1e3*const.unheated[1]
let thermal_memory_1_mv = latch_memory_1_mv - latch_memory_selft0_1_mv
print latch_memory_1_mv
print latch_memory_selft0_1_mv
print thermal_memory_1_mv
let latch_memory_4_mv = 1e3*const.heated[4]
let latch_memory_selft0_4_mv = 1e3*const.unheated[4]
let thermal_memory_4_mv = latch_memory_4_mv - latch_memory_selft0_4_mv
print latch_memory_4_mv
print latch_memory_selft0_4_mv
print thermal_memory_4_mv
let latch_memory_16_mv = 1e3*const.heated[16]
let latch_memory_selft0_16_mv = 1e3*const.unheated[16]
let thermal_memory_16_mv = latch_memory_16_mv - latch_memory_selft0_16_mv
print latch_memory_16_mv
print latch_memory_selft0_16_mv
print thermal_memory_16_mv
.endc
.end
