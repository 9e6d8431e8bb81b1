Fielna DC power at code 8
.include cells/fielna.spice

* supply ramped over 20 ns to spare the start-up a step of vdd
vsup vcc 0 pwl(0 0 20n {vdd})
rin rfin 0 50
rout rfout 0 50

vpd pdin 0 0
rpd pdin pd 1k
iref iref 0 pwl(0 0 20n 0 30n {100u*iref_spread})

* code 8
vt0 tin0 0 0
vt1 tin1 0 0
vt2 tin2 0 0
vt3 tin3 0 {vdd}
rt0 tin0 trim0 1k
rt1 tin1 trim1 1k
rt2 tin2 trim2 1k
rt3 tin3 trim3 1k

xdut rfin rfout vcc 0 iref pd trim0 trim1 trim2 trim3 fielna

.option method=gear
.control
* uic, because an operating point with the HBTs off stalls on self-heating
tran 0.1n 1500n 0 10n uic
let isup = -i(vsup)
* the summed-current servo settles in about 1 us from power-on
meas tran isup_mean avg isup from=1300n to=1500n
let pdc_mw = isup_mean * v(vcc)[length(time)-1] * 1e3
print pdc_mw
.endc
.end
