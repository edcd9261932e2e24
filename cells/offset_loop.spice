* DC-offset canceller

.subckt offset_loop sp sn ip in ibias vcc gnd
* filter the data off the sense
* 100 kohm against the gates puts this pole near 5 MHz, well above the loop's corner, and keeps 5 GHz data
* 60 dB down, so the sense pair stays linear.
xrfp sp gp gnd rhigh w=0.5u l=34u
xrfn sn gn gnd rhigh w=0.5u l=34u

* sense the front-end output
* The gates draw no current through the filter, and 80 um2 a device holds the pair's offset near 1 mV.
xm1p ln gp s1 gnd sg13_hv_nmos w=20u l=4u
xm1n lp gn s1 gnd sg13_hv_nmos w=20u l=4u
xq1t s1 ibias e1t gnd npn13G2 Nx=1
xr1t e1t gnd gnd rhigh w=0.5u l=83u          $ 1 uA tail, rhigh like the loads so the drop holds at 0.6 V
xrlp vcc lp gnd rhigh w=0.5u l=367u          $ 1.1 Mohm gives a gain near 14 in weak inversion
xrln vcc ln gnd rhigh w=0.5u l=367u
xcl lp ln cap_cmim w=54u l=54u               $ 4.4 pF sets the dominant pole near 17 kHz

* convert to currents
xm2p mp lp s2 gnd sg13_hv_nmos w=20u l=1u     $ wide for weak inversion, 0.25 mS at 26 uA
xm2n mn ln s2 gnd sg13_hv_nmos w=20u l=1u
xq2t s2 ibias e2t gnd npn13G2 Nx=1
xr2t e2t gnd gnd rppd w=0.5u l=6.4u          $ 52 uA tail

* mirror each side twice
* The copies into the sink diodes are 21/20 of the other side's subtraction, so each diode idles near 1.5 uA.
xmdp mp mp vcc vcc sg13_hv_pmos w=4u l=2u m=20
xmap ap mp vcc vcc sg13_hv_pmos w=4u l=2u m=21
xmbp bp mp vcc vcc sg13_hv_pmos w=4u l=2u m=20
xmdn mn mn vcc vcc sg13_hv_pmos w=4u l=2u m=20
xman an mn vcc vcc sg13_hv_pmos w=4u l=2u m=21
xmbn bn mn vcc vcc sg13_hv_pmos w=4u l=2u m=20

* subtract the other side
* MOS mirrors match by area, where an npn13G2 pair would scatter its ratio by 14 %.
xmep bp bp gnd gnd sg13_hv_nmos w=10u l=2u
xmsp an bp gnd gnd sg13_hv_nmos w=10u l=2u
xmen bn bn gnd gnd sg13_hv_nmos w=10u l=2u
xmsn ap bn gnd gnd sg13_hv_nmos w=10u l=2u

* sink from the stage-1 output
* Twice the diode's emitter area and 90 times its degeneration make each mirror expansive: the sink idles near
* 7 uA, so the stage-1 output keeps its common mode, and reaches about 1.5 mA for the largest offsets.
xqdp ap ap edp gnd npn13G2 Nx=1
xredp edp gnd gnd rppd w=0.5u l=27u          $ 14 kohm
xqkp kp ap ekp gnd npn13G2 Nx=2               $ two emitters hold V_BE, so forward V_BC stays under 0.3 V at 1.4 mA
xrekp ekp gnd gnd rppd w=2u l=1.15u          $ 150 ohm, so the sink stays under about 1.5 mA
xqcp ip cb kp gnd npn13G2 Nx=1               $ one emitter, the least capacitance on the stage-1 node
xqdn an an edn gnd npn13G2 Nx=1
xredn edn gnd gnd rppd w=0.5u l=27u
xqkn kn an ekn gnd npn13G2 Nx=2
xrekn ekn gnd gnd rppd w=2u l=1.15u
xqcn in cb kn gnd npn13G2 Nx=1

* bias the cascodes two V_BE and 0.3 V up
* A ground-referred base keeps each sink's forward V_BC under 0.3 V at full current, and leaves the cascode
* under V_CE 1.5 V with the stage-1 node at its highest (ff).
xrcb vcc cb gnd rppd w=0.5u l=34u            $ about 40 uA
xqcb1 cb cb mcb gnd npn13G2 Nx=1
xqcb2 mcb mcb rcb gnd npn13G2 Nx=1
xrcb3 rcb gnd gnd rppd w=0.5u l=14.4u        $ 7.5 kohm
xccb cb gnd cap_cmim w=10u l=10u
.ends
