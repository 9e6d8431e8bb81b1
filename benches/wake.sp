Fielna wake-up from power-down
.include cells/fielna.spice

* supply ramped over 20 ns to spare the start-up a step of vdd
vsup vcc 0 pwl(0 0 20n {vdd})
rin rfin 0 50
rout rfout 0 50

* A time-division radio's frame, shortened: power-on with PD low, a receive slot of 4 us, a
* transmit slot of 2 us in power-down, and the release at 6 us that the bench measures. The
* receive slot lets the monitor's held gates fill from nothing and settle at the slowest
* reading, and the transmit slot is several times the discharge of every power-down node. A
* real slot lasts 0.1 to 1 ms, and the held gates droop towards more loss through it, so the
* figures hold for this 2 us slot alone (design notes).
* The reference sink shares PD.
.param rx_end=4u release=6u
vpd pdin 0 pwl(0 0 {rx_end} 0 {rx_end+1n} {vdd} {release} {vdd} {release+1n} 0)
rpd pdin pd 1k
iref iref 0 pwl(0 0 20n {100u*iref_spread} {rx_end} {100u*iref_spread} {rx_end+1n} 0
+ {release} 0 {release+1n} {100u*iref_spread})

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
* uic, because an operating point with the HBTs off stalls on self-heating
* The record runs 3 us past the release, past the refresh of the held gates about 1 us in.
tran 0.1n 9u 0 2n uic
let isup = -i(vsup)
let steer1 = v(xdut.g1) - v(xdut.vcas)
let steer2 = v(xdut.g2) - v(xdut.vcas)
let steer3 = v(xdut.g3) - v(xdut.vcas)
wrdata wake.txt isup v(pd) steer1 steer2 steer3
.endc
.end
