* Receiver input pad

.subckt rx_pad pad vcc gnd
* clamp to both rails
xdvdd vcc pad gnd diodevdd_2kv
xdvss vcc pad gnd diodevss_2kv

* Pad metal, an ideal capacitor because the kit's bondpad model is empty. The diodes add 49 fF at vcc-0.2 V
* (ac at tt), so 151 fF of metal makes the 200 fF that the pad presents at its common mode.
cpad_metal pad gnd 151f
.ends
