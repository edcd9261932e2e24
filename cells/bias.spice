* Bias and references

.subckt bias iref ibias ibc ir_boost ir_trim0 ir_trim1 ir_trim2 ir_tap0 ir_tap1 ir_tap2 ir_dlev vddl vcc gnd
* drive the tail line from iref
xqcd iref iref nrc gnd npn13G2 Nx=1          $ diode cascode holds the reference npn near V_CE 0.9 V
xqref nrc ibias eref gnd npn13G2 Nx=1
xrref eref gnd gnd rppd w=1u l=5.93u         $ 100 uA here puts 250 uA in a unit tail
xqbh hbh iref ibias gnd npn13G2 Nx=2
xrbh vcc hbh gnd rppd w=2u l=7.2u            $ 1 kohm drops 0.2 to 0.3 V, so the helper stays under 1.6 V at ff and out of saturation under the lane's base current
xrbl ibias gnd gnd rppd w=1u l=20u             $ 180 uA floor keeps the helper's drop above 0.18 V with no load
xcbl ibias gnd cap_cmim w=20u l=20u

* sink the DAC reference total
xrdr drr cdr gnd rppd w=1u l=8u
xqdr cdr ibias edr gnd npn13G2 Nx=1
xrdr2 edr gnd gnd rppd w=1u l=2.5u

* source 25 uA into every DAC reference
xmdd drr drr vcc vcc sg13_hv_pmos w=10u l=1u m=8
xmt0 ir_trim0 drr vcc vcc sg13_hv_pmos w=10u l=1u m=1
xmt1 ir_trim1 drr vcc vcc sg13_hv_pmos w=10u l=1u m=1
xmt2 ir_trim2 drr vcc vcc sg13_hv_pmos w=10u l=1u m=1
xmh0 ir_tap0 drr vcc vcc sg13_hv_pmos w=10u l=1u m=1
xmh1 ir_tap1 drr vcc vcc sg13_hv_pmos w=10u l=1u m=1
xmh2 ir_tap2 drr vcc vcc sg13_hv_pmos w=10u l=1u m=1
xmdl ir_dlev drr vcc vcc sg13_hv_pmos w=10u l=1u m=1

* run the delta-V_BE core
xq1 nb1 nb1 gnd gnd npn13G2 Nx=1
xq2 cq2 nb1 eq2 gnd npn13G2 Nx=1 m=8
xrc eq2 gnd gnd rppd w=1u l=4.15u            $ 54 mV over 1.07 kohm sets 50 uA
xrq2 pc cq2 gnd rppd w=1u l=38u              $ drops 0.5 V so the core npn stays under 1.6 V at ff
xmcd pc pc vcc vcc sg13_hv_pmos w=10u l=1u m=2
xmc1 nb1 pc vcc vcc sg13_hv_pmos w=10u l=1u m=2
xmst nb1 gnd vcc vcc sg13_hv_pmos w=0.35u l=20u   $ weak start-up, about 1 uA

* copy the core to ir_boost
xmib ir_boost pc vcc vcc sg13_hv_pmos w=10u l=1u m=1

* drive the ctle line ibc
xmic ncr pc vcc vcc sg13_hv_pmos w=10u l=1u m=10
xqcc ncr ncr ncc gnd npn13G2 Nx=1
xqcr ncc ibc ecr gnd npn13G2 Nx=1
xrcr ecr gnd gnd rppd w=1u l=2u
xqch hch ncr ibc gnd npn13G2 Nx=1
xrch vcc hch gnd rppd w=1u l=4u
xrcl ibc gnd gnd rppd w=1u l=40u
xccl ibc gnd cap_cmim w=20u l=20u
.ends
