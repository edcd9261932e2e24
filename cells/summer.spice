* DFE summer

.subckt summer inp inn hp hn outp outn itap itrimp itrimn ibias vcc gnd units=3 legs=5
* load the outputs
* The error summer takes legs=8 so that dlev_dac's fixed 1.0 mA, drawn through its lower loads, leaves its
* common mode where five legs put the data summers'. Its gain, h1 and trim steps fall to 5/8 with the loads.
xrlp vcc outp gnd rppd w=1u l=3.9u m={legs}   $ 1.07 kohm a leg
xrln vcc outn gnd rppd w=1u l=3.9u m={legs}

* join the DAC routes
xrwp itrimp outp gnd rsil w=4u l=2u          $ kit resistor as the short route to the trim and dLev DACs
xrwn itrimn outn gnd rsil w=4u l=2u

* shift the data inputs down
* Each base sits 0.25 V below its input on a 6k over 47k divider, bypassed so the shift is flat in frequency.
* This keeps the data pair's forward V_BC near 0.15 V with h1, dLev and trim at full scale. Each divider draws
* 44 uA from the front-end output, 130 uA with all three summers.
xrup inp bp gnd rppd w=0.5u l=11u            $ 5 kohm at the base keeps its time constant near 0.85 ns
xrgp bp gnd gnd rppd w=0.5u l=90u
xcsp inp bp cap_cmim w=10u l=10u
xcbp bp gnd cap_cmim w=3.6u l=3.6u           $ keeps the bypassed ratio within 6 % of the loaded divider at every corner
xrun inn bn gnd rppd w=0.5u l=11u
xrgn bn gnd gnd rppd w=0.5u l=90u
xcsn inn bn cap_cmim w=10u l=10u
xcbn bn gnd cap_cmim w=3.6u l=3.6u

* amplify the data, split tails
xqdp outn bp edp gnd npn13G2 Nx=1
xqdn outp bn edn gnd npn13G2 Nx=1
xrde edp edn gnd rppd w=1u l=0.55u            $ sets the data summers' gain near 0 dB
xqtp edp ibias etp gnd npn13G2 Nx=1 m={units}
xrtp etp gnd gnd rppd w=1u l=2u m={units}
xqtn edn ibias etn gnd npn13G2 Nx=1 m={units}
xrtn etn gnd gnd rppd w=1u l=2u m={units}

* follow the tap inputs down one V_BE and 0.1 V
* The extra drop keeps the tap pair's forward V_BC near 0.2 V under its cascode. It was 0.25 V, which left
* itap 0.35 V at slow_cold, too little for tap_dac's cascode to stay saturated. The capacitor passes the edges so
* that the drop adds no delay to the h1 loop.
xqfp vcc hp fp gnd npn13G2 Nx=1
xqfn vcc hn fn gnd npn13G2 Nx=1
xrfp fp gp gnd rppd w=1u l=1.6u               $ 0.42 kohm on the sink's 0.25 mA
xrfn fn gn gnd rppd w=1u l=1.6u
xcfp fp gp cap_cmim w=5u l=5u
xcfn fn gn cap_cmim w=5u l=5u
xrqp gp kp gnd rppd w=1u l=3u                $ takes 0.2 V off the sinks, near V_CE 1.6 V at fast_hot
xqsp kp ibias esp gnd npn13G2 Nx=1
xrsp esp gnd gnd rppd w=1u l=2u
xrqn gn kn gnd rppd w=1u l=3u
xqsn kn ibias esn gnd npn13G2 Nx=1
xrsn esn gnd gnd rppd w=1u l=2u

* subtract the previous decision
xqhp cp gp itap gnd npn13G2 Nx=1
xqhn cn gn itap gnd npn13G2 Nx=1

* cascode the tap pair
* The cascode takes the output swing off the tap pair, which would otherwise see V_CE near 1.7 V with its
* emitters two V_BE below vcc.
xqcp outp ncb cp gnd npn13G2 Nx=1
xqcn outn ncb cn gnd npn13G2 Nx=1

* bias the cascode base near the output common mode
xrcb vcc ncb gnd rppd w=1u l=4.4u            $ 1.2 kohm at one unit tail, 0.3 V below vcc
xrcd ncb dcr gnd rppd w=1u l=6u              $ with the diode, holds the bias npn near V_CE 0.8 V
xqcd dcr dcr dcb gnd npn13G2 Nx=1
xqcb dcb ibias ecb gnd npn13G2 Nx=1
xrcbe ecb gnd gnd rppd w=1u l=2u
xccb ncb vcc cap_cmim w=6u l=6u
.ends
