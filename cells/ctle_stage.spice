* Peaking stage

.subckt ctle_load outp outn top gnd
* load a peaking node
xrlp top outp gnd rppd w=2u l=2.8u           $ 400 ohm puts the node 0.3 V below top
xrln top outn gnd rppd w=2u l=2.8u
xcl outp outn cap_cmim w=4u l=4u              $ cross capacitor and the drawn route set R*C near 32 ps a node
.ends

.subckt ctle_gain inp inn outp outn ibias gnd
* amplify without inversion
xqp outn inp ep gnd npn13G2 Nx=2
xqn outp inn en gnd npn13G2 Nx=2
xrep ep tail gnd rppd w=2u l=0.5u            $ 100 ohm sets Gm*R near 3, so Gf needs less current
xren en tail gnd rppd w=2u l=0.5u
xqt tail ibias et gnd npn13G2 Nx=1 m=6
xrt et gnd gnd rppd w=1u l=2u m=6
.ends

.subckt ctle_feedback inp inn outp outn ifb ibias gn vcc gnd
* follow the stage outputs down one V_BE
xqfp vcc inp fp gnd npn13G2 Nx=1
xqfn vcc inn fn gnd npn13G2 Nx=1
xrcp fp ctp gnd rppd w=1u l=2.2u            $ drops 0.15 V, enough for V_CE at ff and little enough for V_BC at ss
xrcn fn ctn gnd rppd w=1u l=2.2u
xqtp ctp ibias etp gnd npn13G2 Nx=1
xrtp etp gnd gnd rppd w=1u l=2u
xqtn ctn ibias etn gnd npn13G2 Nx=1
xrtn etn gnd gnd rppd w=1u l=2u

* convert to current, split tails
xqip dp fp eip gnd npn13G2 Nx=1
xqin dn fn ein gnd npn13G2 Nx=1
xrx eip ein gnd rppd w=1u l=8.6u             $ 2.3 kohm keeps the input current under 40 % of its tail at 250 mVpd
xmip eip gn gnd gnd sg13_lv_nmos w=8u l=0.5u
xmin ein gn gnd gnd sg13_lv_nmos w=8u l=0.5u

* scale by ifb over the input tail
* The diodes and the output pair form a translinear loop, so the fed-back current is linear in the output
* swing while its gain follows ifb. A plain pair on ifb saturates at a few tens of mV.
xqdp vcc vcc dp gnd npn13G2 Nx=1
xqdn vcc vcc dn gnd npn13G2 Nx=1
xqop outn dp ifb gnd npn13G2 Nx=1
xqon outp dn ifb gnd npn13G2 Nx=1
.ends

.subckt ctle_stage inp inn outp outn cal ibias ifb vcc gnd
* follow the inputs
* Each follower and each G1 device is two units, so that the pairs sit in common centroid (ABBA).
xqfpa vcc inp fp gnd npn13G2 Nx=2            $ 4 emitters a side lower the base resistance that the pads see and its noise
xqfpb vcc inp fp gnd npn13G2 Nx=2
xqfna vcc inn fn gnd npn13G2 Nx=2
xqfnb vcc inn fn gnd npn13G2 Nx=2
xrcfp fp ctfp gnd rppd w=2u l=3.6u           $ drops 0.25 V so the tail stays under V_CE 1.5 V at ff
xrcfn fn ctfn gnd rppd w=2u l=3.6u
xqtfp ctfp ibias etfp gnd npn13G2 Nx=1 m=2
xrtfp etfp gnd gnd rppd w=1u l=2u m=2
xqtfn ctfn ibias etfn gnd npn13G2 Nx=1 m=2
xrtfn etfn gnd gnd rppd w=1u l=2u m=2

* amplify in G1 and its cascode
xq1pa c1n fp e1p gnd npn13G2 Nx=1
xq1pb c1n fp e1p gnd npn13G2 Nx=1
xq1na c1p fn e1n gnd npn13G2 Nx=1
xq1nb c1p fn e1n gnd npn13G2 Nx=1
xre1 e1p e1n gnd rppd w=1u l=9.8u            $ 2.6 kohm sets G1's gain below the step
xqc1p n1p vcb c1p gnd npn13G2 Nx=2
xqc1n n1n vcb c1n gnd npn13G2 Nx=2

* shelve G1's low frequencies
* The channel's skin loss leaves a long tail of small post-cursors that neither the peaking loop nor the one
* DFE tap can cancel. Above about 1 GHz the branch returns the degeneration to 2.3 kohm, where G1 keeps the
* stage output inside Gf's range, so the two stages lower only the band below 0.1 GHz, by 1.8 dB.
xrz1 e1p z1p gnd rppd w=0.5u l=18.6u         $ 19 kohm in all against xre1 sets the step's depth
xcz1 z1p z1n cap_cmim w=4.5u l=4.5u           $ 31 fF centres the step at 0.25 GHz at tt and 0.2 GHz at ss
xrz2 z1n e1n gnd rppd w=0.5u l=18.6u

* steer G1's tails into the dummy pair
xqdp c1n dummy e1p gnd npn13G2 Nx=2
xqdn c1p dummy e1n gnd npn13G2 Nx=2

* sink G1's split tails
xmt1p e1p gn gnd gnd sg13_lv_nmos w=7u l=0.5u m=2
xmt1n e1n gn gnd gnd sg13_lv_nmos w=7u l=0.5u m=2
xmg gn gn gnd gnd sg13_lv_nmos w=8u l=0.5u
xmpm gn pg vcc vcc sg13_hv_pmos w=40u l=0.5u
xmpd pg pg vcc vcc sg13_hv_pmos w=40u l=0.5u     $ wide so the reference npn clears saturation at ss
xqrg pg ibias erg gnd npn13G2 Nx=1
xrrg erg gnd gnd rppd w=1u l=2u

* bias the cascode base 0.24 V below vcc at ff and 0.27 V at ss
* Half of the drop comes from a tail on the ibias line, so it grows with temperature as the loop's nodes fall.
* This holds the forward V_BC of the cascode and of G1 under 0.2 V at ff and near 0.25 V at ss.
xrcb1 vcc vcb gnd rppd w=1u l=6.2u
xqcb1 vcb vcb cb2 gnd npn13G2 Nx=1
xrcb2 cb2 gnd gnd rppd w=1u l=88u
xqcb3 cb2 ibias ecb gnd npn13G2 Nx=1
xrcb3 ecb gnd gnd rppd w=1u l=8.7u
xccb vcb gnd cap_cmim w=8u l=8u

* set the dummy bases, low in operation and above G1's bases in cal
xrd1 vcc dummy gnd rppd w=0.5u l=96u
xrd2 dummy gnd gnd rppd w=0.5u l=186u
xmcal2 dummy calb gnd gnd sg13_hv_nmos w=2u l=0.5u
xrcal vcc calb gnd rppd w=0.5u l=96u
xmcal1 calb cal gnd gnd sg13_hv_nmos w=2u l=0.5u

* close the peaking loop
* Common-mode resistors, which the differential signal does not see, lower the G1 node by about 0.05 V and the
* G2 node by about 0.1 V. This keeps the forward V_BC of G2, G3 and the G1 cascode under 0.2 V at ff with the
* output at its long-run swing, and leaves the output where the next stage and the summers expect it.
xrm1 vcc t1 gnd rppd w=8u l=1u               $ 41 ohm
xl1 n1p n1n t1 gnd ctle_load
xg2 n1p n1n n2p n2n ibias gnd ctle_gain
xrm2 vcc t2 gnd rppd w=4u l=0.8u             $ 70 ohm
xl2 n2p n2n t2 gnd ctle_load
xg3 n2p n2n outp outn ibias gnd ctle_gain
xl3 outp outn vcc gnd ctle_load
xgf outp outn n1p n1n ifb ibias gn vcc gnd ctle_feedback
.ends
