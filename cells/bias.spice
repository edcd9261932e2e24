* Bias and references

.subckt bias iref ibias ibc ir_boost ir_trim0 ir_trim1 ir_trim2 ir_tap0 ir_tap1 ir_tap2 ir_dlev vddl vcc gnd
* take a PTAT current from iref
* The Widlar pair makes V_T ln(8 iref / I) across xrw, so its current scales as T/R. The bench's fixed
* 100 uA enters only through the logarithm, which moves the current 3 % against the rppd corner's 10 %.
xqw1 iref iref gnd gnd npn13G2 Nx=1
xqw2 cw iref ew gnd npn13G2 Nx=1 m=8
xrw ew gnd gnd rppd w=1u l=5.32u             $ 72 mV sets 50 uA at tt
xrwc pw cw gnd rppd w=1u l=23u               $ drops 0.3 V so xqw2 stays under V_CE 1.5 V at fast_hot
xmwd pw pw vcc vcc sg13_hv_pmos w=10u l=2u m=4
xmwr nref pw vcc vcc sg13_hv_pmos w=10u l=2u m=4   $ wide and long, saturated with 0.55 V at slow_cold

* drive the tail line
* Every CML load is rppd and every tail is an npn13G2 on the ibias line with an rppd emitter resistor, so the
* swing is the tail's emitter voltage times a ratio. That voltage is held near 133 mV at every corner: xrref
* carries the PTAT current and xrvb's V_BE/R, which cancel in temperature, and both scale as 1/R.
xqcd nref nref nrc gnd npn13G2 Nx=1          $ diode cascode holds the reference npn near V_CE 0.8 V
xqref nrc ibias eref gnd npn13G2 Nx=1
xrref eref gnd gnd rppd w=1u l=5.78u
xrvb ibias eref gnd rppd w=1u l=47.7u
xcbl ibias gnd cap_cmim w=20u l=20u

* help the tail line with a bleed that tracks it
* The bleed is a replica of two unit tails, so the helper's collector drop is their emitter voltage times
* xrbh over the replica's resistor, 0.32 V at every corner. The lane's base current adds about 0.1 V at
* slow_cold, where the helper still has 0.1 V of reverse V_BC, and fast_hot keeps it near V_CE 1.45 V.
xqbh hbh nref ibias gnd npn13G2 Nx=2
xrbh vcc hbh gnd rppd w=2u l=5.1u
xqbl ibias ibias ebl gnd npn13G2 Nx=1 m=2
xrbl ebl gnd gnd rppd w=1u l=2u m=2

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
* The bleed replicates a unit tail of the PTAT line, so the helper's drop grows with temperature as its V_BE
* falls: 0.34 V at 105 C keeps it near V_CE 1.35 V at fast_hot, 0.25 V at 0 C keeps it out of saturation.
xqch hch ncr ibc gnd npn13G2 Nx=1
xrch vcc hch gnd rppd w=1u l=4u
xqcl ibc ibc ecl gnd npn13G2 Nx=1
xrcl ecl gnd gnd rppd w=1u l=2u
xccl ibc gnd cap_cmim w=20u l=20u
.ends
