* CML latch

* Level K at the clock inputs: high vcc-0.86 V, low vcc-1.10 V (common mode vcc-0.98 V, 240 mV single-ended).
* The clock high sits one V_BE below vcc, so the clock pair's forward V_BC tracks the data pair's over corners.
.subckt cml_latch dp dn ckp ckn qp qn ibias vcc gnd units=6

* load the outputs
xrlp vcc qp gnd rppd w=1u l=3.5u m={units}  $ 0.97 kohm a unit, 240 mV keeps the next pair's forward V_BC under 0.3 V
xrln vcc qn gnd rppd w=1u l=3.5u m={units}

* track the input
xqdp qn dp ed gnd npn13G2 Nx=1
xqdn qp dn ed gnd npn13G2 Nx=1

* cancel the input pair's C_BC
* Each dummy puts a copy of the coupling from a data input to the opposite output, so the step that the output takes when
* this latch starts to track kicks both inputs alike and does not bias the driving latch's decision.
* One emitter matches the track device. Two overcompensated the kick, and the driving master then favoured the
* opposite of its own last decision by 2.2 to 3.2 mV.
xqxp qp dp dp gnd npn13G2 Nx=1
xqxn qn dn dn gnd npn13G2 Nx=1

* hold by regeneration
xqrp qn qp er gnd npn13G2 Nx=1
xqrn qp qn er gnd npn13G2 Nx=1

* steer the tail with the clock
xqcp ed ckp ct gnd npn13G2 Nx=2             $ 2 emitters lower V_BE so the tail keeps its V_CE
xqcn er ckn ct gnd npn13G2 Nx=2

* sink the tail
xqt ct ibias et gnd npn13G2 Nx=1 m={units}
xrt et gnd gnd rppd w=1u l=2u m={units}
.ends
