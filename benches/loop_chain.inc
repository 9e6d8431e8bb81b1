* The fielna top level without its bias cell, for the loop benches, which break a loop at
* one of the bias cell's pins and so must reach the stages' side of that pin.
.subckt loop_chain rfin rfout vbias vcas vstage g1 g2 g3

* stages
xs1 b1 coll1 in_tank_a in_tank_b tank_a1 tank_b1 feed1 sup1 vccf1 cbb1 cbd1 vbias vcas g1 emitter1 gnd_feed1 gnd_sup1 gnd_cb1 0 mid_ce1 mid1 cascode_in
xlines1 mid_ce1 mid1 emitter1 gnd_rf1 0 stage1_lines
xs2 b2 coll2 tank_a2 tank_b2 feed2 sup2 vccf2 cbb2 cbd2 vbias vcas g2 gnd_rf2 gnd_feed2 gnd_sup2 gnd_cb2 0 cascode
xs3 b3 coll3 tank_a3 tank_b3 feed3 sup3 vccf3 cbb3 cbd3 vbias vcas g3 gnd_rf3 gnd_feed3 gnd_sup3 gnd_cb3 0 cascode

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
.ends loop_chain
