Fielna summed-current servo loop gain, Tian's method
.param tv=1 ti=0
.include cells/fielna.spice
.include $ROOT/benches/loop_chain.inc

vsup vcc 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
iref iref 0 {100u*iref_spread}
rsrc rfin 0 50
rload rfout 0 50

* code 8
vt0 tin0 0 0
vt1 tin1 0 0
vt2 tin2 0 0
vt3 tin3 0 {vdd}
rt0 tin0 trim0 1k
rt1 tin1 trim1 1k
rt2 tin2 trim2 1k
rt3 tin3 trim3 1k

* loop broken in the stages' supply feed, between the sense resistor (drive) and
* the stages (feed)
xbias vcc 0 iref pd trim0 trim1 trim2 trim3 vbias vbias vcas vcas drive g1 g2 g3 bias
vtian feed drive dc 0 ac {tv}
itian 0 feed dc 0 ac {ti}

xchain rfin rfout vbias vcas feed 0 0 0 loop_chain

.control
op
* where the servo sits in its steering range, and the stage current it holds
let servo_balance_v = v(xbias.servo) - v(xbias.ymid)
let sense_drop_v = v(vcc) - v(drive)
let ref_drop_v = v(vcc) - v(xbias.ref)
print servo_balance_v sense_drop_v ref_drop_v
ac dec 20 1k 10G
alter itian acmag=1
alter vtian acmag=0
ac dec 20 1k 10G
wrdata loop.txt ac1.v(feed) ac1.i(vtian) ac2.v(feed) ac2.i(vtian)
.endc
.end
