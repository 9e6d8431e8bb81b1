Fielna wake-up from power-down
.include cells/fielna.spice

* supply ramped over 20 ns to spare the start-up a step of vdd
vsup vcc 0 pwl(0 0 20n {vdd})
rin rfin 0 50
rout rfout 0 50

* PD and the reference sink released at 3 us
* The part sits in power-down long after power-on, as in a radio's receive slot, so the
* release is measured apart from the power-on hold of the servo, which lasts about 0.7 us.
vpd pdin 0 pwl(0 0 20n {vdd} 3u {vdd} 3.001u 0)
rpd pdin pd 1k
iref iref 0 pwl(0 0 3u 0 3.001u {100u*iref_spread})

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
* The record runs 2 us past the release, because at the fast corners G settles
* with a tail that outlasts 1 us.
tran 0.1n 5u 0 2n uic
let isup = -i(vsup)
let steer_offset = v(xdut.g2) - v(xdut.vcas)
wrdata wake.txt isup v(pd) steer_offset
.endc
.end
