Fielna base-current buffer loop gain, Tian's method
.param tv=1 ti=0
.include cells/fielna.spice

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

* The chain is the fielna top level without its bias cell, so every stage's
* vbias pin can sit on the feed side of the break.

* stages
xs1 b1 coll1 in_tank_a in_tank_b tank_a1 tank_b1 feed1 sup1 vccf1 cbb1 cbd1 feed vcas g1 gnd_rf1 gnd_feed1 gnd_sup1 gnd_cb1 0 cascode_in
xs2 b2 coll2 tank_a2 tank_b2 feed2 sup2 vccf2 cbb2 cbd2 feed vcas g2 gnd_rf2 gnd_feed2 gnd_sup2 gnd_cb2 0 cascode
xs3 b3 coll3 tank_a3 tank_b3 feed3 sup3 vccf3 cbb3 cbd3 feed vcas g3 gnd_rf3 gnd_feed3 gnd_sup3 gnd_cb3 0 cascode

* networks
xmn1 rfin in_tank_a in_tank_b feed1 b1 0 input_network
xmn3a coll1 na1 tank_a1 0 interstage_a
xmn3b tank_b1 feed2 b2 0 interstage_b
xmn4a coll2 na2 tank_a2 0 interstage_a
xmn4b tank_b2 feed3 b3 0 interstage_b
xmn5 coll3 na3 tank_a3 tank_b3 rfout 0 output_network

* supply stubs
lsup1 na1 lsup1_q {l_sup}
rsup1 lsup1_q sup1 {l_sup*ohm_per_h}
lsup2 na2 lsup2_q {l_sup}
rsup2 lsup2_q sup2 {l_sup*ohm_per_h}
lsup3 na3 lsup3_q {l_sup_out}
rsup3 lsup3_q sup3 {l_sup_out*ohm_per_h}

* returns, CB-base paths and supply feeds
xret1 gnd_rf1 gnd_feed1 gnd_sup1 gnd_cb1 cbb1 cbd1 vstage vccf1 0 stage_returns l_cb={l_cb_in}
xret2 gnd_rf2 gnd_feed2 gnd_sup2 gnd_cb2 cbb2 cbd2 vstage vccf2 0 stage_returns
xret3 gnd_rf3 gnd_feed3 gnd_sup3 gnd_cb3 cbb3 cbd3 vstage vccf3 0 stage_returns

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
