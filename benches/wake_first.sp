Fielna first release after a power-on in power-down
.include cells/fielna.spice

* supply ramped over 20 ns to spare the start-up a step of vdd
vsup vcc 0 pwl(0 0 20n {vdd})
rin rfin 0 50
rout rfout 0 50

* The radio powers the chip up with the receiver off: PD follows the supply up and is released
* 2 us later, with no receive slot before it, so the monitor has made no reading yet. The
* reference sink shares PD.
.param release=2u
vpd pdin 0 pwl(0 0 20n {vdd} {release} {vdd} {release+1n} 0)
rpd pdin pd 1k
iref iref 0 pwl(0 0 {release} 0 {release+1n} {100u*iref_spread})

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
save i(vsup) v(pd) v(xdut.vcas) v(xdut.g1) v(xdut.g2) v(xdut.g3)
* The record runs 3 us past the release, past the refresh of the held gates about 1 us in.
tran 0.1n 5u 0 2n uic
let isup = -i(vsup)
let steer1 = v(xdut.g1) - v(xdut.vcas)
let steer2 = v(xdut.g2) - v(xdut.vcas)
let steer3 = v(xdut.g3) - v(xdut.vcas)
wrdata wake_first.txt isup v(pd) steer1 steer2 steer3
.endc
.end
