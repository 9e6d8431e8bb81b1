* Fielna top level and its matching networks
* Every line and stub carries the series resistance of a Q of 25 at 145 GHz.
* The supply stubs are left as inductors of the top level, where benches read the
* stage currents, so their values are global parameters shared with the benches.
.param ohm_per_h={2*3.14159265*145e9/25}
.param l_scale=1
.param l_sup=40.9p l_sup_out=42.4p
* drawn CB-base path of stage 1, shared with the benches like the supply stubs
.param l_cb_in=1.8p
* stage 1 mid-node and emitter lines
.param l_mid_in=22p l_emitter_in=7p

* MN1, 50 ohm to the noise match of stage 1, around the tank capacitor of cascode_in
* The feed stub is a shunt matching element on the feed decoupler, like the interstage
* feed stubs, and the tank and lin_b take the source on to the noise match.
.subckt input_network rfin tank_a tank_b feed base gnd
lin_a rfin lin_a_q 1.0p
rin_a lin_a_q tank_a {1.0p*ohm_per_h}
lin_b tank_b lin_b_q 36.5p
rin_b lin_b_q node {36.5p*ohm_per_h}
lfeed node lfeed_q 98.0p
rfeed lfeed_q feed {98.0p*ohm_per_h}
lin_c node lin_c_q 1.0p
rin_c lin_c_q base {1.0p*ohm_per_h}
cw node gnd 5f
.ends input_network

* MN3 and MN4, split at the series tank capacitor, which sits in the driving cell
* collector half, with the supply-stub end brought out
.subckt interstage_a coll supply_stub tank_a gnd
la coll la_q 47.5p
ra la_q supply_stub {47.5p*ohm_per_h}
ls supply_stub ls_q 18.2p
rs ls_q tank_a {18.2p*ohm_per_h}
cw supply_stub gnd 5f
.ends interstage_a

* base half, with the base feed stub
.subckt interstage_b tank_b feed base gnd
ls tank_b ls_q 11.4p
rs ls_q node {11.4p*ohm_per_h}
lfeed node lfeed_q 93.8p
rfeed lfeed_q feed {93.8p*ohm_per_h}
lc node lc_q 1.14p
rc lc_q base {1.14p*ohm_per_h}
cw node gnd 5f
.ends interstage_b

* MN5, stage 3 to 50 ohm, around the tank capacitor of stage 3
.subckt output_network coll supply_stub tank_a tank_b rfout gnd
la coll la_q 21.6p
ra la_q supply_stub {21.6p*ohm_per_h}
ls_a supply_stub ls_a_q 31.5p
rs_a ls_a_q tank_a {31.5p*ohm_per_h}
ls_b tank_b ls_b_q 28.5p
rs_b ls_b_q node {28.5p*ohm_per_h}
lout node lout_q 85.3p
rout lout_q gnd {85.3p*ohm_per_h}
lc node lc_q 1.87p
rc lc_q rfout {1.87p*ohm_per_h}
cw1 supply_stub gnd 5f
cw2 node gnd 5f
.ends output_network

* ground returns, CB-base path and supply feed of one stage
* Each return is the estimate from the drawn cells plus an allowance for the way from its pin
* to the ground plane of the level above. We take that way as a stack of cuts as wide as the pin
* from its own metal up to TopMetal2, the longest climb the plane can ask for: 2 pH from the
* Metal3 emitter pin, 1 pH from the Metal5 decoupler plates and 6 pH from the Metal1 end of the
* damping resistor. A sideways run at the level above is not in it.
* The CB-base path lies within the cell and already counts the TopVia1 that the level above
* places. It is the one estimate that differs between the cells (2.4 pH in cascode, l_cb_in in
* cascode_in). The supply feed is wiring of the level above and keeps its own estimate.
* Left lossless, the pessimistic case for stability.
* l_scale lets the stability margin run take every one of them 1.5 times higher.
.subckt stage_returns gnd_rf gnd_feed gnd_sup gnd_cb cbb cbd vcc vcc_feed gnd l_cb=2.4p
lgnd gnd_rf gnd {2.5p*l_scale}
lgfeed gnd_feed gnd {9p*l_scale}
lgsup gnd_sup gnd {1p*l_scale}
lgcb gnd_cb gnd {1p*l_scale}
lcb cbb cbd {l_cb*l_scale}
lvcc vcc vcc_feed {30p*l_scale}
.ends stage_returns

* stage 1 lines between the CE collector and the CB emitter, and from the CE emitter to its return
* The mid-node line resonates the midpoint's capacitance near the top of the band, where it
* would let the CB device's noise through. The emitter line adds the real part that brings the
* input's power match back to its noise match. The mid-node line is a 70 ohm line, and its
* capacitance sits half at each end.
.subckt stage1_lines mid_ce mid emitter gnd_rf gnd
lmid mid_ce lmid_q {l_mid_in}
rmid lmid_q mid {l_mid_in*ohm_per_h}
cmid_ce mid_ce gnd {l_mid_in/4900/2}
cmid mid gnd {l_mid_in/4900/2}
lemitter emitter lemitter_q {l_emitter_in}
remitter lemitter_q gnd_rf {l_emitter_in*ohm_per_h}
.ends stage1_lines

.subckt fielna rfin rfout vcc gnd iref pd trim0 trim1 trim2 trim3

* bias, vfeed tied to vbias, vcas_sense to vcas, and the stages' supply feed through its sense resistor
xbias vcc gnd iref pd trim0 trim1 trim2 trim3 vbias vbias vcas vcas vstage g1 g2 g3 bias

* stages
xs1 b1 coll1 in_tank_a in_tank_b tank_a1 tank_b1 feed1 sup1 vccf1 cbb1 cbd1 vbias vcas g1 emitter1 gnd_feed1 gnd_sup1 gnd_cb1 gnd mid_ce1 mid1 cascode_in
xs2 b2 coll2 tank_a2 tank_b2 feed2 sup2 vccf2 cbb2 cbd2 vbias vcas g2 gnd_rf2 gnd_feed2 gnd_sup2 gnd_cb2 gnd cascode
xs3 b3 coll3 tank_a3 tank_b3 feed3 sup3 vccf3 cbb3 cbd3 vbias vcas g3 gnd_rf3 gnd_feed3 gnd_sup3 gnd_cb3 gnd cascode

* networks
xmn1 rfin in_tank_a in_tank_b feed1 b1 gnd input_network
xmn3a coll1 na1 tank_a1 gnd interstage_a
xmn3b tank_b1 feed2 b2 gnd interstage_b
xmn4a coll2 na2 tank_a2 gnd interstage_a
xmn4b tank_b2 feed3 b3 gnd interstage_b
xmn5 coll3 na3 tank_a3 tank_b3 rfout gnd output_network

* supply stubs
lsup1 na1 lsup1_q {l_sup}
rsup1 lsup1_q sup1 {l_sup*ohm_per_h}
lsup2 na2 lsup2_q {l_sup}
rsup2 lsup2_q sup2 {l_sup*ohm_per_h}
lsup3 na3 lsup3_q {l_sup_out}
rsup3 lsup3_q sup3 {l_sup_out*ohm_per_h}

* stage 1 lines
xlines1 mid_ce1 mid1 emitter1 gnd_rf1 gnd stage1_lines

* returns, CB-base paths and supply feeds
xret1 gnd_rf1 gnd_feed1 gnd_sup1 gnd_cb1 cbb1 cbd1 vstage vccf1 gnd stage_returns l_cb={l_cb_in}
xret2 gnd_rf2 gnd_feed2 gnd_sup2 gnd_cb2 cbb2 cbd2 vstage vccf2 gnd stage_returns
xret3 gnd_rf3 gnd_feed3 gnd_sup3 gnd_cb3 cbb3 cbd3 vstage vccf3 gnd stage_returns
.ends fielna
