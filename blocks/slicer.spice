* Slicer of one phase

.subckt slicer inp inn hp hn ckp ckn mp mn qp qn itap itrimp itrimn ibias vcc gnd units=3 legs=5
* sum the data, the tap and the trim
xsum inp inn hp hn sp sn itap itrimp itrimn ibias vcc gnd summer units={units} legs={legs}
cw_sp sp gnd 4f $ estimated route, 20 um
cw_sn sn gnd 4f $ estimated route, 20 um

* sample on ckp high
xmaster sp sn ckp ckn mp mn ibias vcc gnd cml_latch units=6

* hold on ckn high
xslave mp mn ckn ckp qp qn ibias vcc gnd cml_latch units=6
.ends
