Fielna stage 2 at trimmed current, S21 at 145 GHz

* The reference is held at its nominal 100 uA whatever the corner, which is
* what the trim gives, so only the device and passive spread is left.
.param code=8
.include cells/fielna.spice

* supply, reference, power-down and trim
vcc vcc 0 {vdd}
iref iref 0 100u
vpd pd_drive 0 0
rpd pd_drive pd 1k
vtrim0 trim0_drive 0 {vdd*(code%2)}
vtrim1 trim1_drive 0 {vdd*(floor(code/2)%2)}
vtrim2 trim2_drive 0 {vdd*(floor(code/4)%2)}
vtrim3 trim3_drive 0 {vdd*floor(code/8)}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
xbias vcc 0 iref pd trim0 trim1 trim2 trim3 vbias vbias vcas vcas vstage g1 g2 g3 bias

* stage 2 with the second half of MN3 and all of MN4
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
* DC block equal to the tank capacitor of the stage before
xcblock2 p1 block2 cap_cmim w=2.4u l=2.4u
xmn3b_in block2 feed2 b2 0 interstage_b
xs2 b2 coll2 tank_a2 tank_b2 feed2 sup2 vccf2 cbb2 cbd2 vbias vcas g2 gnd_rf2 gnd_feed2 gnd_sup2 gnd_cb2 0 cascode
xmn4a coll2 na2 tank_a2 0 interstage_a
xmn4b tank_b2 fnext2 p2 0 interstage_b
lsup2 na2 lsup2_q {l_sup}
rsup2 lsup2_q sup2 {l_sup*ohm_per_h}
xret2 gnd_rf2 gnd_feed2 gnd_sup2 gnd_cb2 cbb2 cbd2 vstage vccf2 0 stage_returns
* feed decoupler of stage 3, as in its cell
xcfnext2 fnext2 dnext2 cap_cmim w=20u l=20u
xrdnext2 dnext2 gnext2 0 rsil w=2u l=0.5u
lgnext2 gnext2 0 10p

* Stages 1 and 3 stay in place with their networks and terminated ports, because the
* servo holds the summed current of all three stages and drives a lone stage 2 to
* nearly twice its current.
vp3 p3 0 dc 0 ac 0 portnum 3 z0 50
vp4 p4 0 dc 0 ac 0 portnum 4 z0 50
xmn1 p3 in_tank_a in_tank_b feed1 b1 0 input_network
xs1 b1 coll1 in_tank_a in_tank_b tank_a1 tank_b1 feed1 sup1 vccf1 cbb1 cbd1 vbias vcas g1 emitter1 gnd_feed1 gnd_sup1 gnd_cb1 0 mid_ce1 mid1 cascode_in
xlines1 mid_ce1 mid1 emitter1 gnd_rf1 0 stage1_lines
xmn3a coll1 na1 tank_a1 0 interstage_a
xmn3b tank_b1 fnext1 p4 0 interstage_b
lsup1 na1 lsup1_q {l_sup}
rsup1 lsup1_q sup1 {l_sup*ohm_per_h}
xret1 gnd_rf1 gnd_feed1 gnd_sup1 gnd_cb1 cbb1 cbd1 vstage vccf1 0 stage_returns l_cb={l_cb_in}
xcfnext1 fnext1 dnext1 cap_cmim w=20u l=20u
xrdnext1 dnext1 gnext1 0 rsil w=2u l=0.5u
lgnext1 gnext1 0 10p

vp5 p5 0 dc 0 ac 0 portnum 5 z0 50
vp6 p6 0 dc 0 ac 0 portnum 6 z0 50
xcblock3 p5 block3 cap_cmim w=2.4u l=2.4u
xmn4b_in block3 feed3 b3 0 interstage_b
xs3 b3 coll3 tank_a3 tank_b3 feed3 sup3 vccf3 cbb3 cbd3 vbias vcas g3 gnd_rf3 gnd_feed3 gnd_sup3 gnd_cb3 0 cascode
xmn5 coll3 na3 tank_a3 tank_b3 p6 0 output_network
lsup3 na3 lsup3_q {l_sup_out}
rsup3 lsup3_q sup3 {l_sup_out*ohm_per_h}
xret3 gnd_rf3 gnd_feed3 gnd_sup3 gnd_cb3 cbb3 cbd3 vstage vccf3 0 stage_returns

.control
op
let stage_ma = abs(l.xret2.lvcc#branch)*1000
echo "stage_ma = $&stage_ma"
sp lin 11 140e9 150e9
let s21_db = db(s_2_1)
meas sp s21_145_db find s21_db at=145e9
.endc

.end
