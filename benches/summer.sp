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
vip ips vcc dc -0.2 ac 0.5 pwl(0 -0.2 228000p -0.2 228020p -0.050 228100p -0.050 228120p -0.300 228200p -0.300
+ 228220p -0.050 228300p -0.050 228320p -0.300 228400p -0.300 228420p -0.300 228500p -0.300 228520p -0.300
+ 228600p -0.300 228620p -0.050 228700p -0.050 228720p -0.050 228800p -0.050 228820p -0.050 228900p -0.050
+ 228920p -0.300 229000p -0.300 229020p -0.300 229100p -0.300 229120p -0.050 229200p -0.050 229220p -0.300
+ 229300p -0.300 229320p -0.050 229400p -0.050 229420p -0.050 229500p -0.050 229520p -0.300 229600p -0.300
+ 229620p -0.300 229700p -0.300 229720p -0.300 229800p -0.300 229820p -0.050 229900p -0.050 229920p -0.050
+ 230000p -0.050 230020p -0.050 230100p -0.050 230120p -0.300 230200p -0.300 230220p -0.050 230300p -0.050
+ 230320p -0.300 230400p -0.300 230420p -0.300 230500p -0.300 230520p -0.300 230600p -0.300 230620p -0.050
+ 230700p -0.050 230720p -0.050 230800p -0.050 230820p -0.050 230900p -0.050 230920p -0.300 231000p -0.300
+ 231020p -0.300 231100p -0.300 231120p -0.050 231200p -0.050 231220p -0.300 231300p -0.300 231320p -0.050
+ 231400p -0.050 231420p -0.050 231500p -0.050 231520p -0.300 231600p -0.300 231620p -0.300 231700p -0.300
+ 231720p -0.300 231800p -0.300 231820p -0.050 231900p -0.050 231920p -0.050 232000p -0.050 232020p -0.050
+ 232100p -0.050 232120p -0.300 232200p -0.300 232220p -0.050 232300p -0.050 232320p -0.300 232400p -0.300
+ 232420p -0.300 232500p -0.300 232520p -0.300 232600p -0.300 232620p -0.050 232700p -0.050 232720p -0.050
+ 232800p -0.050 232820p -0.050 232900p -0.050 232920p -0.300 233000p -0.300 233020p -0.300 233100p -0.300
+ 233120p -0.050 233200p -0.050 233220p -0.300 233300p -0.300 233320p -0.050 233400p -0.050 233420p -0.050
+ 233500p -0.050 233520p -0.300 233600p -0.300 233620p -0.300 233700p -0.300 233720p -0.300 233800p -0.300
+ 233820p -0.050 233900p -0.050 233920p -0.050 234000p -0.050 234020p -0.050 234100p -0.050 234120p -0.300
+ 234200p -0.300 234220p -0.050 234300p -0.050 234320p -0.300 234400p -0.300 234420p -0.300 234500p -0.300
+ 234520p -0.300 234600p -0.300 234620p -0.050 234700p -0.050 234720p -0.050 234800p -0.050 234820p -0.050
+ 234900p -0.050 234920p -0.300 235000p -0.300 235020p -0.300 235100p -0.300 235120p -0.050 235200p -0.050
+ 235220p -0.300 235300p -0.300 235320p -0.050 235400p -0.050 235420p -0.050 235500p -0.050 235520p -0.300
+ 235600p -0.300 235620p -0.300 235700p -0.300 235720p -0.300 235800p -0.300 235820p -0.050 235900p -0.050
+ 235920p -0.050 236000p -0.050 236020p -0.200 236100p -0.200 236120p -0.450 236200p -0.450 236220p -0.200
+ 236300p -0.200 236320p -0.450 236400p -0.450 236420p -0.450 236500p -0.450 236520p -0.450 236600p -0.450
+ 236620p -0.200 236700p -0.200 236720p -0.200 236800p -0.200 236820p -0.200 236900p -0.200 236920p -0.450
+ 237000p -0.450 237020p -0.450 237100p -0.450 237120p -0.200 237200p -0.200 237220p -0.450 237300p -0.450
+ 237320p -0.200 237400p -0.200 237420p -0.200 237500p -0.200 237520p -0.450 237600p -0.450 237620p -0.450
+ 237700p -0.450 237720p -0.450 237800p -0.450 237820p -0.200 237900p -0.200 237920p -0.200 238000p -0.200
+ 238020p -0.200 238100p -0.200 238120p -0.450 238200p -0.450 238220p -0.200 238300p -0.200 238320p -0.450
+ 238400p -0.450 238420p -0.450 238500p -0.450 238520p -0.450 238600p -0.450 238620p -0.200 238700p -0.200
+ 238720p -0.200 238800p -0.200 238820p -0.200 238900p -0.200 238920p -0.450 239000p -0.450 239020p -0.450
+ 239100p -0.450 239120p -0.200 239200p -0.200 239220p -0.450 239300p -0.450 239320p -0.200 239400p -0.200
+ 239420p -0.200 239500p -0.200 239520p -0.450 239600p -0.450 239620p -0.450 239700p -0.450 239720p -0.450
+ 239800p -0.450 239820p -0.200 239900p -0.200 239920p -0.200 240000p -0.200 240020p -0.200 240100p -0.200
+ 240120p -0.450 240200p -0.450 240220p -0.200 240300p -0.200 240320p -0.450 240400p -0.450 240420p -0.450
+ 240500p -0.450 240520p -0.450 240600p -0.450 240620p -0.200 240700p -0.200 240720p -0.200 240800p -0.200
+ 240820p -0.200 240900p -0.200 240920p -0.450 241000p -0.450 241020p -0.450 241100p -0.450 241120p -0.200
+ 241200p -0.200 241220p -0.450 241300p -0.450 241320p -0.200 241400p -0.200 241420p -0.200 241500p -0.200
+ 241520p -0.450 241600p -0.450 241620p -0.450 241700p -0.450 241720p -0.450 241800p -0.450 241820p -0.200
+ 241900p -0.200 241920p -0.200 242000p -0.200 242020p -0.200 242100p -0.200 242120p -0.450 242200p -0.450
+ 242220p -0.200 242300p -0.200 242320p -0.450 242400p -0.450 242420p -0.450 242500p -0.450 242520p -0.450
+ 242600p -0.450 242620p -0.200 242700p -0.200 242720p -0.200 242800p -0.200 242820p -0.200 242900p -0.200
+ 242920p -0.450 243000p -0.450 243020p -0.450 243100p -0.450 243120p -0.200 243200p -0.200 243220p -0.450
+ 243300p -0.450 243320p -0.200 243400p -0.200 243420p -0.200 243500p -0.200 243520p -0.450 243600p -0.450
+ 243620p -0.450 243700p -0.450 243720p -0.450 243800p -0.450 243820p -0.200 243900p -0.200 243920p -0.200
+ 244000p -0.200)
vin ins vcc dc -0.2 ac -0.5 pwl(0 -0.2 228000p -0.2 228020p -0.300 228100p -0.300 228120p -0.050
+ 228200p -0.050 228220p -0.300 228300p -0.300 228320p -0.050 228400p -0.050 228420p -0.050 228500p -0.050
+ 228520p -0.050 228600p -0.050 228620p -0.300 228700p -0.300 228720p -0.300 228800p -0.300 228820p -0.300
+ 228900p -0.300 228920p -0.050 229000p -0.050 229020p -0.050 229100p -0.050 229120p -0.300 229200p -0.300
+ 229220p -0.050 229300p -0.050 229320p -0.300 229400p -0.300 229420p -0.300 229500p -0.300 229520p -0.050
+ 229600p -0.050 229620p -0.050 229700p -0.050 229720p -0.050 229800p -0.050 229820p -0.300 229900p -0.300
+ 229920p -0.300 230000p -0.300 230020p -0.300 230100p -0.300 230120p -0.050 230200p -0.050 230220p -0.300
+ 230300p -0.300 230320p -0.050 230400p -0.050 230420p -0.050 230500p -0.050 230520p -0.050 230600p -0.050
+ 230620p -0.300 230700p -0.300 230720p -0.300 230800p -0.300 230820p -0.300 230900p -0.300 230920p -0.050
+ 231000p -0.050 231020p -0.050 231100p -0.050 231120p -0.300 231200p -0.300 231220p -0.050 231300p -0.050
+ 231320p -0.300 231400p -0.300 231420p -0.300 231500p -0.300 231520p -0.050 231600p -0.050 231620p -0.050
+ 231700p -0.050 231720p -0.050 231800p -0.050 231820p -0.300 231900p -0.300 231920p -0.300 232000p -0.300
+ 232020p -0.300 232100p -0.300 232120p -0.050 232200p -0.050 232220p -0.300 232300p -0.300 232320p -0.050
+ 232400p -0.050 232420p -0.050 232500p -0.050 232520p -0.050 232600p -0.050 232620p -0.300 232700p -0.300
+ 232720p -0.300 232800p -0.300 232820p -0.300 232900p -0.300 232920p -0.050 233000p -0.050 233020p -0.050
+ 233100p -0.050 233120p -0.300 233200p -0.300 233220p -0.050 233300p -0.050 233320p -0.300 233400p -0.300
+ 233420p -0.300 233500p -0.300 233520p -0.050 233600p -0.050 233620p -0.050 233700p -0.050 233720p -0.050
+ 233800p -0.050 233820p -0.300 233900p -0.300 233920p -0.300 234000p -0.300 234020p -0.300 234100p -0.300
+ 234120p -0.050 234200p -0.050 234220p -0.300 234300p -0.300 234320p -0.050 234400p -0.050 234420p -0.050
+ 234500p -0.050 234520p -0.050 234600p -0.050 234620p -0.300 234700p -0.300 234720p -0.300 234800p -0.300
+ 234820p -0.300 234900p -0.300 234920p -0.050 235000p -0.050 235020p -0.050 235100p -0.050 235120p -0.300
+ 235200p -0.300 235220p -0.050 235300p -0.050 235320p -0.300 235400p -0.300 235420p -0.300 235500p -0.300
+ 235520p -0.050 235600p -0.050 235620p -0.050 235700p -0.050 235720p -0.050 235800p -0.050 235820p -0.300
+ 235900p -0.300 235920p -0.300 236000p -0.300 236020p -0.450 236100p -0.450 236120p -0.200 236200p -0.200
+ 236220p -0.450 236300p -0.450 236320p -0.200 236400p -0.200 236420p -0.200 236500p -0.200 236520p -0.200
+ 236600p -0.200 236620p -0.450 236700p -0.450 236720p -0.450 236800p -0.450 236820p -0.450 236900p -0.450
+ 236920p -0.200 237000p -0.200 237020p -0.200 237100p -0.200 237120p -0.450 237200p -0.450 237220p -0.200
+ 237300p -0.200 237320p -0.450 237400p -0.450 237420p -0.450 237500p -0.450 237520p -0.200 237600p -0.200
+ 237620p -0.200 237700p -0.200 237720p -0.200 237800p -0.200 237820p -0.450 237900p -0.450 237920p -0.450
+ 238000p -0.450 238020p -0.450 238100p -0.450 238120p -0.200 238200p -0.200 238220p -0.450 238300p -0.450
+ 238320p -0.200 238400p -0.200 238420p -0.200 238500p -0.200 238520p -0.200 238600p -0.200 238620p -0.450
+ 238700p -0.450 238720p -0.450 238800p -0.450 238820p -0.450 238900p -0.450 238920p -0.200 239000p -0.200
+ 239020p -0.200 239100p -0.200 239120p -0.450 239200p -0.450 239220p -0.200 239300p -0.200 239320p -0.450
+ 239400p -0.450 239420p -0.450 239500p -0.450 239520p -0.200 239600p -0.200 239620p -0.200 239700p -0.200
+ 239720p -0.200 239800p -0.200 239820p -0.450 239900p -0.450 239920p -0.450 240000p -0.450 240020p -0.450
+ 240100p -0.450 240120p -0.200 240200p -0.200 240220p -0.450 240300p -0.450 240320p -0.200 240400p -0.200
+ 240420p -0.200 240500p -0.200 240520p -0.200 240600p -0.200 240620p -0.450 240700p -0.450 240720p -0.450
+ 240800p -0.450 240820p -0.450 240900p -0.450 240920p -0.200 241000p -0.200 241020p -0.200 241100p -0.200
+ 241120p -0.450 241200p -0.450 241220p -0.200 241300p -0.200 241320p -0.450 241400p -0.450 241420p -0.450
+ 241500p -0.450 241520p -0.200 241600p -0.200 241620p -0.200 241700p -0.200 241720p -0.200 241800p -0.200
+ 241820p -0.450 241900p -0.450 241920p -0.450 242000p -0.450 242020p -0.450 242100p -0.450 242120p -0.200
+ 242200p -0.200 242220p -0.450 242300p -0.450 242320p -0.200 242400p -0.200 242420p -0.200 242500p -0.200
+ 242520p -0.200 242600p -0.200 242620p -0.450 242700p -0.450 242720p -0.450 242800p -0.450 242820p -0.450
+ 242900p -0.450 242920p -0.200 243000p -0.200 243020p -0.200 243100p -0.200 243120p -0.450 243200p -0.450
+ 243220p -0.200 243300p -0.200 243320p -0.450 243400p -0.450 243420p -0.450 243500p -0.450 243520p -0.200
+ 243600p -0.200 243620p -0.200 243700p -0.200 243720p -0.200 243800p -0.200 243820p -0.450 243900p -0.450
+ 243920p -0.450 244000p -0.450)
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
