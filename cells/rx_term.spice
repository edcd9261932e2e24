* Input termination

.subckt rx_term inp inn vcc gnd
* terminate each side to vcc
xrp inp vcc gnd rppd w=20u l=3.58u    $ 50 ohm with both heads, 20 um keeps 6 mA peak and the match well inside limits
xrn inn vcc gnd rppd w=20u l=3.58u
.ends
