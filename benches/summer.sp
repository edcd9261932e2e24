data and error summers with their DACs behind 50 ohm, each loaded by a master latch
* written by benches/generate/summer.py
.include cells/summer.spice
.include cells/trim_dac.spice
.include cells/tap_dac.spice
.include cells/dlev_dac.spice
.include cells/cml_latch.spice
.include cells/bias.spice

* supplies, vcc ramped from 1.0 V in the transient
* A ramp shorter than 4 ns takes the bias cell's xqch over V_CE 1.6 V at ff, because ibc lags behind vcc.
vvcc vcc gnd dc {vdd} pwl(0 1.0 4n {vdd})
vddl vddl gnd dc {vddl}

* bias from 100 uA
iref_bias vcc iref 100u
xbias iref nb ibc irb irt iret irt2 irh ireh irh2 ird vddl vcc gnd bias

* drive the data at level E through 50 ohm, balanced until the pattern
* The pattern slots swing 125 mV a side at common modes of vcc-0.275 V and vcc-0.425 V, so each side
* reaches vcc-0.15 V and vcc-0.55 V.
vip ips vcc dc -0.3 ac 0.5 pwl(0 -0.3 228000p -0.3 228020p -0.150 228100p -0.150 228120p -0.400 228200p -0.400
+ 228220p -0.150 228300p -0.150 228320p -0.400 228400p -0.400 228420p -0.400 228500p -0.400 228520p -0.400
+ 228600p -0.400 228620p -0.150 228700p -0.150 228720p -0.150 228800p -0.150 228820p -0.150 228900p -0.150
+ 228920p -0.400 229000p -0.400 229020p -0.400 229100p -0.400 229120p -0.150 229200p -0.150 229220p -0.400
+ 229300p -0.400 229320p -0.150 229400p -0.150 229420p -0.150 229500p -0.150 229520p -0.400 229600p -0.400
+ 229620p -0.400 229700p -0.400 229720p -0.400 229800p -0.400 229820p -0.150 229900p -0.150 229920p -0.150
+ 230000p -0.150 230020p -0.150 230100p -0.150 230120p -0.400 230200p -0.400 230220p -0.150 230300p -0.150
+ 230320p -0.400 230400p -0.400 230420p -0.400 230500p -0.400 230520p -0.400 230600p -0.400 230620p -0.150
+ 230700p -0.150 230720p -0.150 230800p -0.150 230820p -0.150 230900p -0.150 230920p -0.400 231000p -0.400
+ 231020p -0.400 231100p -0.400 231120p -0.150 231200p -0.150 231220p -0.400 231300p -0.400 231320p -0.150
+ 231400p -0.150 231420p -0.150 231500p -0.150 231520p -0.400 231600p -0.400 231620p -0.400 231700p -0.400
+ 231720p -0.400 231800p -0.400 231820p -0.150 231900p -0.150 231920p -0.150 232000p -0.150 232020p -0.150
+ 232100p -0.150 232120p -0.400 232200p -0.400 232220p -0.150 232300p -0.150 232320p -0.400 232400p -0.400
+ 232420p -0.400 232500p -0.400 232520p -0.400 232600p -0.400 232620p -0.150 232700p -0.150 232720p -0.150
+ 232800p -0.150 232820p -0.150 232900p -0.150 232920p -0.400 233000p -0.400 233020p -0.400 233100p -0.400
+ 233120p -0.150 233200p -0.150 233220p -0.400 233300p -0.400 233320p -0.150 233400p -0.150 233420p -0.150
+ 233500p -0.150 233520p -0.400 233600p -0.400 233620p -0.400 233700p -0.400 233720p -0.400 233800p -0.400
+ 233820p -0.150 233900p -0.150 233920p -0.150 234000p -0.150 234020p -0.150 234100p -0.150 234120p -0.400
+ 234200p -0.400 234220p -0.150 234300p -0.150 234320p -0.400 234400p -0.400 234420p -0.400 234500p -0.400
+ 234520p -0.400 234600p -0.400 234620p -0.150 234700p -0.150 234720p -0.150 234800p -0.150 234820p -0.150
+ 234900p -0.150 234920p -0.400 235000p -0.400 235020p -0.400 235100p -0.400 235120p -0.150 235200p -0.150
+ 235220p -0.400 235300p -0.400 235320p -0.150 235400p -0.150 235420p -0.150 235500p -0.150 235520p -0.400
+ 235600p -0.400 235620p -0.400 235700p -0.400 235720p -0.400 235800p -0.400 235820p -0.150 235900p -0.150
+ 235920p -0.150 236000p -0.150 236020p -0.300 236100p -0.300 236120p -0.550 236200p -0.550 236220p -0.300
+ 236300p -0.300 236320p -0.550 236400p -0.550 236420p -0.550 236500p -0.550 236520p -0.550 236600p -0.550
+ 236620p -0.300 236700p -0.300 236720p -0.300 236800p -0.300 236820p -0.300 236900p -0.300 236920p -0.550
+ 237000p -0.550 237020p -0.550 237100p -0.550 237120p -0.300 237200p -0.300 237220p -0.550 237300p -0.550
+ 237320p -0.300 237400p -0.300 237420p -0.300 237500p -0.300 237520p -0.550 237600p -0.550 237620p -0.550
+ 237700p -0.550 237720p -0.550 237800p -0.550 237820p -0.300 237900p -0.300 237920p -0.300 238000p -0.300
+ 238020p -0.300 238100p -0.300 238120p -0.550 238200p -0.550 238220p -0.300 238300p -0.300 238320p -0.550
+ 238400p -0.550 238420p -0.550 238500p -0.550 238520p -0.550 238600p -0.550 238620p -0.300 238700p -0.300
+ 238720p -0.300 238800p -0.300 238820p -0.300 238900p -0.300 238920p -0.550 239000p -0.550 239020p -0.550
+ 239100p -0.550 239120p -0.300 239200p -0.300 239220p -0.550 239300p -0.550 239320p -0.300 239400p -0.300
+ 239420p -0.300 239500p -0.300 239520p -0.550 239600p -0.550 239620p -0.550 239700p -0.550 239720p -0.550
+ 239800p -0.550 239820p -0.300 239900p -0.300 239920p -0.300 240000p -0.300 240020p -0.300 240100p -0.300
+ 240120p -0.550 240200p -0.550 240220p -0.300 240300p -0.300 240320p -0.550 240400p -0.550 240420p -0.550
+ 240500p -0.550 240520p -0.550 240600p -0.550 240620p -0.300 240700p -0.300 240720p -0.300 240800p -0.300
+ 240820p -0.300 240900p -0.300 240920p -0.550 241000p -0.550 241020p -0.550 241100p -0.550 241120p -0.300
+ 241200p -0.300 241220p -0.550 241300p -0.550 241320p -0.300 241400p -0.300 241420p -0.300 241500p -0.300
+ 241520p -0.550 241600p -0.550 241620p -0.550 241700p -0.550 241720p -0.550 241800p -0.550 241820p -0.300
+ 241900p -0.300 241920p -0.300 242000p -0.300 242020p -0.300 242100p -0.300 242120p -0.550 242200p -0.550
+ 242220p -0.300 242300p -0.300 242320p -0.550 242400p -0.550 242420p -0.550 242500p -0.550 242520p -0.550
+ 242600p -0.550 242620p -0.300 242700p -0.300 242720p -0.300 242800p -0.300 242820p -0.300 242900p -0.300
+ 242920p -0.550 243000p -0.550 243020p -0.550 243100p -0.550 243120p -0.300 243200p -0.300 243220p -0.550
+ 243300p -0.550 243320p -0.300 243400p -0.300 243420p -0.300 243500p -0.300 243520p -0.550 243600p -0.550
+ 243620p -0.550 243700p -0.550 243720p -0.550 243800p -0.550 243820p -0.300 243900p -0.300 243920p -0.300
+ 244000p -0.300)
vin ins vcc dc -0.3 ac -0.5 pwl(0 -0.3 228000p -0.3 228020p -0.400 228100p -0.400 228120p -0.150
+ 228200p -0.150 228220p -0.400 228300p -0.400 228320p -0.150 228400p -0.150 228420p -0.150 228500p -0.150
+ 228520p -0.150 228600p -0.150 228620p -0.400 228700p -0.400 228720p -0.400 228800p -0.400 228820p -0.400
+ 228900p -0.400 228920p -0.150 229000p -0.150 229020p -0.150 229100p -0.150 229120p -0.400 229200p -0.400
+ 229220p -0.150 229300p -0.150 229320p -0.400 229400p -0.400 229420p -0.400 229500p -0.400 229520p -0.150
+ 229600p -0.150 229620p -0.150 229700p -0.150 229720p -0.150 229800p -0.150 229820p -0.400 229900p -0.400
+ 229920p -0.400 230000p -0.400 230020p -0.400 230100p -0.400 230120p -0.150 230200p -0.150 230220p -0.400
+ 230300p -0.400 230320p -0.150 230400p -0.150 230420p -0.150 230500p -0.150 230520p -0.150 230600p -0.150
+ 230620p -0.400 230700p -0.400 230720p -0.400 230800p -0.400 230820p -0.400 230900p -0.400 230920p -0.150
+ 231000p -0.150 231020p -0.150 231100p -0.150 231120p -0.400 231200p -0.400 231220p -0.150 231300p -0.150
+ 231320p -0.400 231400p -0.400 231420p -0.400 231500p -0.400 231520p -0.150 231600p -0.150 231620p -0.150
+ 231700p -0.150 231720p -0.150 231800p -0.150 231820p -0.400 231900p -0.400 231920p -0.400 232000p -0.400
+ 232020p -0.400 232100p -0.400 232120p -0.150 232200p -0.150 232220p -0.400 232300p -0.400 232320p -0.150
+ 232400p -0.150 232420p -0.150 232500p -0.150 232520p -0.150 232600p -0.150 232620p -0.400 232700p -0.400
+ 232720p -0.400 232800p -0.400 232820p -0.400 232900p -0.400 232920p -0.150 233000p -0.150 233020p -0.150
+ 233100p -0.150 233120p -0.400 233200p -0.400 233220p -0.150 233300p -0.150 233320p -0.400 233400p -0.400
+ 233420p -0.400 233500p -0.400 233520p -0.150 233600p -0.150 233620p -0.150 233700p -0.150 233720p -0.150
+ 233800p -0.150 233820p -0.400 233900p -0.400 233920p -0.400 234000p -0.400 234020p -0.400 234100p -0.400
+ 234120p -0.150 234200p -0.150 234220p -0.400 234300p -0.400 234320p -0.150 234400p -0.150 234420p -0.150
+ 234500p -0.150 234520p -0.150 234600p -0.150 234620p -0.400 234700p -0.400 234720p -0.400 234800p -0.400
+ 234820p -0.400 234900p -0.400 234920p -0.150 235000p -0.150 235020p -0.150 235100p -0.150 235120p -0.400
+ 235200p -0.400 235220p -0.150 235300p -0.150 235320p -0.400 235400p -0.400 235420p -0.400 235500p -0.400
+ 235520p -0.150 235600p -0.150 235620p -0.150 235700p -0.150 235720p -0.150 235800p -0.150 235820p -0.400
+ 235900p -0.400 235920p -0.400 236000p -0.400 236020p -0.550 236100p -0.550 236120p -0.300 236200p -0.300
+ 236220p -0.550 236300p -0.550 236320p -0.300 236400p -0.300 236420p -0.300 236500p -0.300 236520p -0.300
+ 236600p -0.300 236620p -0.550 236700p -0.550 236720p -0.550 236800p -0.550 236820p -0.550 236900p -0.550
+ 236920p -0.300 237000p -0.300 237020p -0.300 237100p -0.300 237120p -0.550 237200p -0.550 237220p -0.300
+ 237300p -0.300 237320p -0.550 237400p -0.550 237420p -0.550 237500p -0.550 237520p -0.300 237600p -0.300
+ 237620p -0.300 237700p -0.300 237720p -0.300 237800p -0.300 237820p -0.550 237900p -0.550 237920p -0.550
+ 238000p -0.550 238020p -0.550 238100p -0.550 238120p -0.300 238200p -0.300 238220p -0.550 238300p -0.550
+ 238320p -0.300 238400p -0.300 238420p -0.300 238500p -0.300 238520p -0.300 238600p -0.300 238620p -0.550
+ 238700p -0.550 238720p -0.550 238800p -0.550 238820p -0.550 238900p -0.550 238920p -0.300 239000p -0.300
+ 239020p -0.300 239100p -0.300 239120p -0.550 239200p -0.550 239220p -0.300 239300p -0.300 239320p -0.550
+ 239400p -0.550 239420p -0.550 239500p -0.550 239520p -0.300 239600p -0.300 239620p -0.300 239700p -0.300
+ 239720p -0.300 239800p -0.300 239820p -0.550 239900p -0.550 239920p -0.550 240000p -0.550 240020p -0.550
+ 240100p -0.550 240120p -0.300 240200p -0.300 240220p -0.550 240300p -0.550 240320p -0.300 240400p -0.300
+ 240420p -0.300 240500p -0.300 240520p -0.300 240600p -0.300 240620p -0.550 240700p -0.550 240720p -0.550
+ 240800p -0.550 240820p -0.550 240900p -0.550 240920p -0.300 241000p -0.300 241020p -0.300 241100p -0.300
+ 241120p -0.550 241200p -0.550 241220p -0.300 241300p -0.300 241320p -0.550 241400p -0.550 241420p -0.550
+ 241500p -0.550 241520p -0.300 241600p -0.300 241620p -0.300 241700p -0.300 241720p -0.300 241800p -0.300
+ 241820p -0.550 241900p -0.550 241920p -0.550 242000p -0.550 242020p -0.550 242100p -0.550 242120p -0.300
+ 242200p -0.300 242220p -0.550 242300p -0.550 242320p -0.300 242400p -0.300 242420p -0.300 242500p -0.300
+ 242520p -0.300 242600p -0.300 242620p -0.550 242700p -0.550 242720p -0.550 242800p -0.550 242820p -0.550
+ 242900p -0.550 242920p -0.300 243000p -0.300 243020p -0.300 243100p -0.300 243120p -0.550 243200p -0.550
+ 243220p -0.300 243300p -0.300 243320p -0.550 243400p -0.550 243420p -0.550 243500p -0.550 243520p -0.300
+ 243600p -0.300 243620p -0.300 243700p -0.300 243720p -0.300 243800p -0.300 243820p -0.550 243900p -0.550
+ 243920p -0.550 244000p -0.550)
rip ips inp 50
rin ins inn 50

* drive the taps at level D through 50 ohm, hp high until the pattern
vhp hps vcc pwl(0 0 228000p 0 228070p 0 228250p 0 228270p -0.24 228450p -0.24 228470p -0.24 228650p -0.24
+ 228670p 0 228850p 0 228870p 0 229050p 0 229070p -0.24 229250p -0.24 229270p 0 229450p 0 229470p -0.24
+ 229650p -0.24 229670p -0.24 229850p -0.24 229870p 0 230050p 0 230070p 0 230250p 0 230270p -0.24
+ 230450p -0.24 230470p -0.24 230650p -0.24 230670p 0 230850p 0 230870p 0 231050p 0 231070p -0.24
+ 231250p -0.24 231270p 0 231450p 0 231470p -0.24 231650p -0.24 231670p -0.24 231850p -0.24 231870p 0
+ 232050p 0 232070p 0 232250p 0 232270p -0.24 232450p -0.24 232470p -0.24 232650p -0.24 232670p 0 232850p 0
+ 232870p 0 233050p 0 233070p -0.24 233250p -0.24 233270p 0 233450p 0 233470p -0.24 233650p -0.24
+ 233670p -0.24 233850p -0.24 233870p 0 234050p 0 234070p 0 234250p 0 234270p -0.24 234450p -0.24
+ 234470p -0.24 234650p -0.24 234670p 0 234850p 0 234870p 0 235050p 0 235070p -0.24 235250p -0.24 235270p 0
+ 235450p 0 235470p -0.24 235650p -0.24 235670p -0.24 235850p -0.24 235870p 0 236050p 0 236070p 0 236250p 0
+ 236270p -0.24 236450p -0.24 236470p -0.24 236650p -0.24 236670p 0 236850p 0 236870p 0 237050p 0
+ 237070p -0.24 237250p -0.24 237270p 0 237450p 0 237470p -0.24 237650p -0.24 237670p -0.24 237850p -0.24
+ 237870p 0 238050p 0 238070p 0 238250p 0 238270p -0.24 238450p -0.24 238470p -0.24 238650p -0.24 238670p 0
+ 238850p 0 238870p 0 239050p 0 239070p -0.24 239250p -0.24 239270p 0 239450p 0 239470p -0.24 239650p -0.24
+ 239670p -0.24 239850p -0.24 239870p 0 240050p 0 240070p 0 240250p 0 240270p -0.24 240450p -0.24
+ 240470p -0.24 240650p -0.24 240670p 0 240850p 0 240870p 0 241050p 0 241070p -0.24 241250p -0.24 241270p 0
+ 241450p 0 241470p -0.24 241650p -0.24 241670p -0.24 241850p -0.24 241870p 0 242050p 0 242070p 0 242250p 0
+ 242270p -0.24 242450p -0.24 242470p -0.24 242650p -0.24 242670p 0 242850p 0 242870p 0 243050p 0
+ 243070p -0.24 243250p -0.24 243270p 0 243450p 0 243470p -0.24 243650p -0.24 243670p -0.24 243850p -0.24
+ 243870p 0 244050p 0)
vhn hns vcc pwl(0 -0.24 228000p -0.24 228070p -0.24 228250p -0.24 228270p 0 228450p 0 228470p 0 228650p 0
+ 228670p -0.24 228850p -0.24 228870p -0.24 229050p -0.24 229070p 0 229250p 0 229270p -0.24 229450p -0.24
+ 229470p 0 229650p 0 229670p 0 229850p 0 229870p -0.24 230050p -0.24 230070p -0.24 230250p -0.24 230270p 0
+ 230450p 0 230470p 0 230650p 0 230670p -0.24 230850p -0.24 230870p -0.24 231050p -0.24 231070p 0 231250p 0
+ 231270p -0.24 231450p -0.24 231470p 0 231650p 0 231670p 0 231850p 0 231870p -0.24 232050p -0.24
+ 232070p -0.24 232250p -0.24 232270p 0 232450p 0 232470p 0 232650p 0 232670p -0.24 232850p -0.24
+ 232870p -0.24 233050p -0.24 233070p 0 233250p 0 233270p -0.24 233450p -0.24 233470p 0 233650p 0 233670p 0
+ 233850p 0 233870p -0.24 234050p -0.24 234070p -0.24 234250p -0.24 234270p 0 234450p 0 234470p 0 234650p 0
+ 234670p -0.24 234850p -0.24 234870p -0.24 235050p -0.24 235070p 0 235250p 0 235270p -0.24 235450p -0.24
+ 235470p 0 235650p 0 235670p 0 235850p 0 235870p -0.24 236050p -0.24 236070p -0.24 236250p -0.24 236270p 0
+ 236450p 0 236470p 0 236650p 0 236670p -0.24 236850p -0.24 236870p -0.24 237050p -0.24 237070p 0 237250p 0
+ 237270p -0.24 237450p -0.24 237470p 0 237650p 0 237670p 0 237850p 0 237870p -0.24 238050p -0.24
+ 238070p -0.24 238250p -0.24 238270p 0 238450p 0 238470p 0 238650p 0 238670p -0.24 238850p -0.24
+ 238870p -0.24 239050p -0.24 239070p 0 239250p 0 239270p -0.24 239450p -0.24 239470p 0 239650p 0 239670p 0
+ 239850p 0 239870p -0.24 240050p -0.24 240070p -0.24 240250p -0.24 240270p 0 240450p 0 240470p 0 240650p 0
+ 240670p -0.24 240850p -0.24 240870p -0.24 241050p -0.24 241070p 0 241250p 0 241270p -0.24 241450p -0.24
+ 241470p 0 241650p 0 241670p 0 241850p 0 241870p -0.24 242050p -0.24 242070p -0.24 242250p -0.24 242270p 0
+ 242450p 0 242470p 0 242650p 0 242670p -0.24 242850p -0.24 242870p -0.24 243050p -0.24 243070p 0 243250p 0
+ 243270p -0.24 243450p -0.24 243470p 0 243650p 0 243670p 0 243850p 0 243870p -0.24 244050p -0.24)
rhp hps hp 50
rhn hns hn 50

* step the codes: zero, 40 ns to settle, trim -31..31 at h1 16 and dLev 32 in 2 ns slots, 20 ns slots of zero, full h1
* and full dLev, then the pattern in 2 ns slots
* Codes move in one transient, from an operating point at code zero, because the operating point at other
* codes often fails to converge.
vt0 t0 gnd pwl(0.000n 0 2.000n 0 2.020n {vddl} 44.000n {vddl} 44.020n 0 46.000n 0 46.020n {vddl}
+ 48.000n {vddl} 48.020n 0 50.000n 0 50.020n {vddl} 52.000n {vddl} 52.020n 0 54.000n 0 54.020n {vddl}
+ 56.000n {vddl} 56.020n 0 58.000n 0 58.020n {vddl} 60.000n {vddl} 60.020n 0 62.000n 0 62.020n {vddl}
+ 64.000n {vddl} 64.020n 0 66.000n 0 66.020n {vddl} 68.000n {vddl} 68.020n 0 70.000n 0 70.020n {vddl}
+ 72.000n {vddl} 72.020n 0 74.000n 0 74.020n {vddl} 76.000n {vddl} 76.020n 0 78.000n 0 78.020n {vddl}
+ 80.000n {vddl} 80.020n 0 82.000n 0 82.020n {vddl} 84.000n {vddl} 84.020n 0 86.000n 0 86.020n {vddl}
+ 88.000n {vddl} 88.020n 0 90.000n 0 90.020n {vddl} 92.000n {vddl} 92.020n 0 94.000n 0 94.020n {vddl}
+ 96.000n {vddl} 96.020n 0 98.000n 0 98.020n {vddl} 100.000n {vddl} 100.020n 0 102.000n 0 102.020n {vddl}
+ 104.000n {vddl} 104.020n 0 106.000n 0 106.020n {vddl} 108.000n {vddl} 108.020n 0 110.000n 0 110.020n {vddl}
+ 112.000n {vddl} 112.020n 0 114.000n 0 114.020n {vddl} 116.000n {vddl} 116.020n 0 118.000n 0 118.020n {vddl}
+ 120.000n {vddl} 120.020n 0 122.000n 0 122.020n {vddl} 124.000n {vddl} 124.020n 0 126.000n 0 126.020n {vddl}
+ 128.000n {vddl} 128.020n 0 130.000n 0 130.020n {vddl} 132.000n {vddl} 132.020n 0 134.000n 0 134.020n {vddl}
+ 136.000n {vddl} 136.020n 0 138.000n 0 138.020n {vddl} 140.000n {vddl} 140.020n 0 142.000n 0 142.020n {vddl}
+ 144.000n {vddl} 144.020n 0 146.000n 0 146.020n {vddl} 148.000n {vddl} 148.020n 0 150.000n 0 150.020n {vddl}
+ 152.000n {vddl} 152.020n 0 154.000n 0 154.020n {vddl} 156.000n {vddl} 156.020n 0 158.000n 0 158.020n {vddl}
+ 160.000n {vddl} 160.020n 0 162.000n 0 162.020n {vddl} 164.000n {vddl} 164.020n 0 166.000n 0 166.020n {vddl}
+ 168.000n {vddl} 168.020n 0 230.000n 0 230.020n {vddl} 234.000n {vddl} 234.020n 0 238.000n 0 238.020n {vddl}
+ 242.000n {vddl} 242.020n 0)
vt1 t1 gnd pwl(0.000n 0 44.000n 0 44.020n {vddl} 48.000n {vddl} 48.020n 0 52.000n 0 52.020n {vddl}
+ 56.000n {vddl} 56.020n 0 60.000n 0 60.020n {vddl} 64.000n {vddl} 64.020n 0 68.000n 0 68.020n {vddl}
+ 72.000n {vddl} 72.020n 0 76.000n 0 76.020n {vddl} 80.000n {vddl} 80.020n 0 84.000n 0 84.020n {vddl}
+ 88.000n {vddl} 88.020n 0 92.000n 0 92.020n {vddl} 96.000n {vddl} 96.020n 0 100.000n 0 100.020n {vddl}
+ 104.000n {vddl} 104.020n 0 108.000n 0 108.020n {vddl} 112.000n {vddl} 112.020n 0 116.000n 0 116.020n {vddl}
+ 120.000n {vddl} 120.020n 0 124.000n 0 124.020n {vddl} 128.000n {vddl} 128.020n 0 132.000n 0 132.020n {vddl}
+ 136.000n {vddl} 136.020n 0 140.000n 0 140.020n {vddl} 144.000n {vddl} 144.020n 0 148.000n 0 148.020n {vddl}
+ 152.000n {vddl} 152.020n 0 156.000n 0 156.020n {vddl} 160.000n {vddl} 160.020n 0 164.000n 0 164.020n {vddl}
+ 168.000n {vddl} 168.020n 0 230.000n 0 230.020n {vddl} 232.000n {vddl} 232.020n 0 238.000n 0 238.020n {vddl}
+ 240.000n {vddl} 240.020n 0)
vt2 t2 gnd pwl(0.000n 0 48.000n 0 48.020n {vddl} 56.000n {vddl} 56.020n 0 64.000n 0 64.020n {vddl}
+ 72.000n {vddl} 72.020n 0 80.000n 0 80.020n {vddl} 88.000n {vddl} 88.020n 0 96.000n 0 96.020n {vddl}
+ 104.000n {vddl} 104.020n 0 112.000n 0 112.020n {vddl} 120.000n {vddl} 120.020n 0 128.000n 0 128.020n {vddl}
+ 136.000n {vddl} 136.020n 0 144.000n 0 144.020n {vddl} 152.000n {vddl} 152.020n 0 160.000n 0 160.020n {vddl}
+ 168.000n {vddl} 168.020n 0 230.000n 0 230.020n {vddl} 232.000n {vddl} 232.020n 0 238.000n 0 238.020n {vddl}
+ 240.000n {vddl} 240.020n 0)
vt3 t3 gnd pwl(0.000n 0 56.000n 0 56.020n {vddl} 72.000n {vddl} 72.020n 0 88.000n 0 88.020n {vddl}
+ 104.000n {vddl} 104.020n 0 120.000n 0 120.020n {vddl} 136.000n {vddl} 136.020n 0 152.000n 0 152.020n {vddl}
+ 168.000n {vddl} 168.020n 0 230.000n 0 230.020n {vddl} 232.000n {vddl} 232.020n 0 238.000n 0 238.020n {vddl}
+ 240.000n {vddl} 240.020n 0)
vt4 t4 gnd pwl(0.000n 0 72.000n 0 72.020n {vddl} 104.000n {vddl} 104.020n 0 136.000n 0 136.020n {vddl}
+ 168.000n {vddl} 168.020n 0 230.000n 0 230.020n {vddl} 232.000n {vddl} 232.020n 0 238.000n 0 238.020n {vddl}
+ 240.000n {vddl} 240.020n 0)
vt5 t5 gnd pwl(0.000n 0 2.000n 0 2.020n {vddl} 104.000n {vddl} 104.020n 0 232.000n 0 232.020n {vddl}
+ 234.000n {vddl} 234.020n 0 240.000n 0 240.020n {vddl} 242.000n {vddl} 242.020n 0)
vh0 h0 gnd pwl(0.000n 0 188.000n 0 188.020n {vddl} 208.000n {vddl} 208.020n 0 230.000n 0 230.020n {vddl}
+ 236.000n {vddl} 236.020n 0 238.000n 0 238.020n {vddl})
vh1 h1 gnd pwl(0.000n 0 188.000n 0 188.020n {vddl} 208.000n {vddl} 208.020n 0 230.000n 0 230.020n {vddl}
+ 236.000n {vddl} 236.020n 0 238.000n 0 238.020n {vddl})
vh2 h2 gnd pwl(0.000n 0 188.000n 0 188.020n {vddl} 208.000n {vddl} 208.020n 0 230.000n 0 230.020n {vddl}
+ 236.000n {vddl} 236.020n 0 238.000n 0 238.020n {vddl})
vh3 h3 gnd pwl(0.000n 0 188.000n 0 188.020n {vddl} 208.000n {vddl} 208.020n 0 230.000n 0 230.020n {vddl}
+ 236.000n {vddl} 236.020n 0 238.000n 0 238.020n {vddl})
vh4 h4 gnd pwl(0.000n 0 2.000n 0 2.020n {vddl} 168.000n {vddl} 168.020n 0 188.000n 0 188.020n {vddl}
+ 208.000n {vddl} 208.020n 0 230.000n 0 230.020n {vddl} 236.000n {vddl} 236.020n 0 238.000n 0 238.020n {vddl})
vd0 d0 gnd pwl(0.000n 0 208.000n 0 208.020n {vddl} 228.000n {vddl} 228.020n 0 230.000n 0 230.020n {vddl}
+ 234.000n {vddl} 234.020n 0 238.000n 0 238.020n {vddl} 242.000n {vddl} 242.020n 0)
vd1 d1 gnd pwl(0.000n 0 208.000n 0 208.020n {vddl} 228.000n {vddl} 228.020n 0 230.000n 0 230.020n {vddl}
+ 234.000n {vddl} 234.020n 0 238.000n 0 238.020n {vddl} 242.000n {vddl} 242.020n 0)
vd2 d2 gnd pwl(0.000n 0 208.000n 0 208.020n {vddl} 228.000n {vddl} 228.020n 0 230.000n 0 230.020n {vddl}
+ 234.000n {vddl} 234.020n 0 238.000n 0 238.020n {vddl} 242.000n {vddl} 242.020n 0)
vd3 d3 gnd pwl(0.000n 0 208.000n 0 208.020n {vddl} 228.000n {vddl} 228.020n 0 230.000n 0 230.020n {vddl}
+ 234.000n {vddl} 234.020n 0 238.000n 0 238.020n {vddl} 242.000n {vddl} 242.020n 0)
vd4 d4 gnd pwl(0.000n 0 208.000n 0 208.020n {vddl} 228.000n {vddl} 228.020n 0 230.000n 0 230.020n {vddl}
+ 234.000n {vddl} 234.020n 0 238.000n 0 238.020n {vddl} 242.000n {vddl} 242.020n 0)
vd5 d5 gnd pwl(0.000n 0 2.000n 0 2.020n {vddl} 168.000n {vddl} 168.020n 0 208.000n 0 208.020n {vddl}
+ 228.000n {vddl} 228.020n 0 230.000n 0 230.020n {vddl} 234.000n {vddl} 234.020n 0 238.000n 0 238.020n {vddl}
+ 242.000n {vddl} 242.020n 0)

* measure each summer's supply through its own source
vms vcc vccs dc 0
vme vcc vcce dc 0

* data summer with trim and tap
xs inp inn hp hn outp outn itap itp itn nb vccs gnd summer
xt t0 t1 t2 t3 t4 t5 irt itp itn vddl vcc gnd trim_dac
xh h0 h1 h2 h3 h4 irh itap vddl vddl vcc gnd tap_dac
cw_outp outp gnd 4f $ estimated route, 20 um
cw_outn outn gnd 4f $ estimated route, 20 um
cw_itap itap gnd 4f $ estimated route, 20 um

* error summer with all three DACs
xe inp inn hp hn eoutp eoutn etap etp etn nb vcce gnd summer legs=8
xet t0 t1 t2 t3 t4 t5 iret etp etn vddl vcc gnd trim_dac
xeh h0 h1 h2 h3 h4 ireh etap vddl vddl vcc gnd tap_dac
xed d0 d1 d2 d3 d4 d5 ird etp etn vddl vcc gnd dlev_dac
cw_eoutp eoutp gnd 4f $ estimated route, 20 um
cw_eoutn eoutn gnd 4f $ estimated route, 20 um
cw_etap etap gnd 4f $ estimated route, 20 um

* master latches held in track mode at level K, clock through 50 ohm
vckp ckps vcc dc -0.85
vckn ckns vcc dc -1.1
rckp ckps ckp 50
rckn ckns ckn 50
xm outp outn ckp ckn qp qn nb vcc gnd cml_latch units=6
xme eoutp eoutn ckp ckn eqp eqn nb vcc gnd cml_latch units=6

* keep what the figures read, and check the devices once vcc and the bias have settled
.save i(vms) i(vme) v(outp) v(outn) v(eoutp) v(eoutn)
.param limits_start=8n

.control
* measure gain, bandwidth and supply current with every code at zero
op
let summer_ma = 1000*i(vms)
let error_summer_ma = 1000*i(vme)
print summer_ma error_summer_ma
ac dec 40 1meg 100g
let g = db(v(outp)-v(outn))
let ge = db(v(eoutp)-v(eoutn))
meas ac summer_gain_db find g at=1meg > /dev/null
meas ac error_gain_db find ge at=1meg > /dev/null
let g3 = summer_gain_db - 3
let ge3 = error_gain_db - 3
meas ac summer_bw_hz when g=g3 > /dev/null
meas ac error_bw_hz when ge=ge3 > /dev/null
let summer_bw_ghz = summer_bw_hz/1e9
let error_bw_ghz = error_bw_hz/1e9
print summer_gain_db summer_bw_ghz error_gain_db error_bw_ghz

* run the code steps and the pattern
tran 2p 244.000n 0 10p
write limits.raw

* put both differential outputs on a 2 ps grid to read the slots
linearize v(outp) v(outn) v(eoutp) v(eoutn)
let vg = v(outp)-v(outn)
let ve = v(eoutp)-v(eoutn)
let vc = (v(eoutp)+v(eoutn))/2

* read each trim slot at its end
let dtrim = vector(63)
let etrim = vector(63)
let k = 0
while k < 63
  let ik = floor((4.2e-08 + (k+1)*2e-09 - 0.1n)/2p)
  let dtrim[k] = vg[ik]
  let etrim[k] = ve[ik]
  let k = k + 1
end
let step = vector(62)
let k = 0
while k < 62
  let step[k] = abs(dtrim[k+1] - dtrim[k])
  let k = k + 1
end
let trim_step_max_mv = 1000*maximum(step)
let up = dtrim[62] - dtrim[31]
let down = dtrim[31] - dtrim[0]
let trim_range_mv = 1000*up
if down < up
  let trim_range_mv = 1000*down
end
let up = etrim[62] - etrim[31]
let down = etrim[31] - etrim[0]
let error_trim_range_mv = 1000*up
if down < up
  let error_trim_range_mv = 1000*down
end

* read the h1 and dLev steps and the error summer's common mode
let tap_max_mv = 1000*(vg[93950] - vg[103950])
let error_tap_max_mv = 1000*(ve[93950] - ve[103950])
let dlev_max_mv = 1000*(ve[93950] - ve[113950])
let error_cm_shift_mv = 1000*(vc[113950] - vc[93950])
print trim_step_max_mv trim_range_mv error_trim_range_mv tap_max_mv error_tap_max_mv dlev_max_mv error_cm_shift_mv
.endc
.end
