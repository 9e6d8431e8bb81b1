Fielna base-current buffer loop gain, Tian's method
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

* loop broken between the buffer output (drive) and the replica side (feed)
xbias vcc 0 iref pd trim0 trim1 trim2 trim3 drive feed vcas vcas vstage g1 g2 g3 bias
vtian feed drive dc 0 ac {tv}
itian 0 feed dc 0 ac {ti}

xchain rfin rfout feed vcas vstage g1 g2 g3 loop_chain

* start the operating point near the running state; with the drawn bias cell at fast_cold the
* default path fails gmin and source stepping and settles elsewhere, and at slow_hot it needs
* the loop's inner nodes too
.nodeset v(feed)=0.95 v(drive)=0.95 v(vcas)=1.9 v(xbias.sense)=1.15 v(xbias.ndrv)=1.1 v(xbias.rbase)=0.85
.control
op
* from 10 Hz, below the servo's integrator, which the break at vbias also sees, so that
* the loop gain is real at the start of the sweep
ac dec 20 10 10G
alter itian acmag=1
alter vtian acmag=0
ac dec 20 10 10G
wrdata loop.txt ac1.v(feed) ac1.i(vtian) ac2.v(feed) ac2.i(vtian)
.endc
.end
