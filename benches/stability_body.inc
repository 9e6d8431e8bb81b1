* Each stage is a two-port with the halves of its networks that it terminates,
* so its own stubs, decouplers, ground returns and CB-base path are all in the loop.
.param code=8 full_loss=0

* A 1 Tohm shunt on every node lets the operating point converge at slow_hot, where
* gmin and source stepping failed on the servo's integrator. It moves mu by under 1e-4.
.option method=gear rshunt=1e12

* The operating point also starts near the running bias. Without it gmin and source
* stepping gave up at one code at slow_hot, without the guesses for the VCAS ceiling at
* fast_cold_nominal and slow_hot, without the one for stage 1's midpoint at slow_hot and
* fast_hot, and without the servo's at fast_cold. The steer lines start near the supply with
* G at its largest loss and a quarter volt under it otherwise, because with the servo of
* the doubled error amplifier stepping gave up at one code or another at most corners.
.nodeset v(vbias)=0.9 v(vcas)=1.8 v(xbias.ceiling_ref)={vdd-0.7} v(xbias.ceiling_gate)=0.3 v(mid1)=0.95 v(mid_ce1)=0.95 v(xbias.servo)=1.05 v(xbias.ymid)=1.05 v(xbias.aout)=1.05
+ v(g1)={full_loss > 0.5 ? vdd-0.02 : vdd-0.25} v(g2)={full_loss > 0.5 ? vdd-0.02 : vdd-0.25}
+ v(g3)={full_loss > 0.5 ? vdd-0.02 : vdd-0.25}

* supply, reference, power-down and trim
vcc vcc 0 {vdd}
iref iref 0 {100u*iref_spread}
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

* gain control as the monitor sets it, or at its largest loss
* The largest loss is the state from release and from power-on until the servo hold ends,
* when a PMOS in the bias cell pulls each steer line to the push's supply against the push and
* the sinks. The drive adds a copy of that PMOS, gate at ground, on each line.
vfull gfull 0 {full_loss > 0.5 ? 0 : vdd}
xfull1 g1 gfull vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xfull2 g2 gfull vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xfull3 g3 gfull vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u

* stage 1 between ports 1 and 2
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
xmn1 p1 in_tank_a in_tank_b feed1 b1 0 input_network
xs1 b1 coll1 in_tank_a in_tank_b tank_a1 tank_b1 feed1 sup1 vccf1 cbb1 cbd1 vbias vcas g1 emitter1 gnd_feed1 gnd_sup1 gnd_cb1 0 mid_ce1 mid1 cascode_in
xlines1 mid_ce1 mid1 emitter1 gnd_rf1 0 stage1_lines
xmn3a coll1 na1 tank_a1 0 interstage_a
xmn3b tank_b1 fnext1 p2 0 interstage_b
lsup1 na1 lsup1_q {l_sup}
rsup1 lsup1_q sup1 {l_sup*ohm_per_h}
xret1 gnd_rf1 gnd_feed1 gnd_sup1 gnd_cb1 cbb1 cbd1 vstage vccf1 0 stage_returns l_cb={l_cb_in}
* feed decoupler of stage 2, as in its cell
xcfnext1 fnext1 dnext1 cap_cmim w=20u l=20u
xrdnext1 dnext1 gnext1 0 rsil w=2u l=0.5u
lgnext1 gnext1 0 {10p*l_scale}

* stage 2 between ports 3 and 4
vp3 p3 0 dc 0 ac 0 portnum 3 z0 50
vp4 p4 0 dc 0 ac 0 portnum 4 z0 50
* DC block equal to the tank capacitor of the stage before
xcblock2 p3 block2 cap_cmim w=2.4u l=2.4u
xmn3b_in block2 feed2 b2 0 interstage_b
xs2 b2 coll2 tank_a2 tank_b2 feed2 sup2 vccf2 cbb2 cbd2 vbias vcas g2 gnd_rf2 gnd_feed2 gnd_sup2 gnd_cb2 0 cascode
xmn4a coll2 na2 tank_a2 0 interstage_a
xmn4b tank_b2 fnext2 p4 0 interstage_b
lsup2 na2 lsup2_q {l_sup}
rsup2 lsup2_q sup2 {l_sup*ohm_per_h}
xret2 gnd_rf2 gnd_feed2 gnd_sup2 gnd_cb2 cbb2 cbd2 vstage vccf2 0 stage_returns
* feed decoupler of stage 3, as in its cell
xcfnext2 fnext2 dnext2 cap_cmim w=20u l=20u
xrdnext2 dnext2 gnext2 0 rsil w=2u l=0.5u
lgnext2 gnext2 0 {10p*l_scale}

* stage 3 between ports 5 and 6
vp5 p5 0 dc 0 ac 0 portnum 5 z0 50
vp6 p6 0 dc 0 ac 0 portnum 6 z0 50
* DC block equal to the tank capacitor of the stage before
xcblock3 p5 block3 cap_cmim w=2.4u l=2.4u
xmn4b_in block3 feed3 b3 0 interstage_b
xs3 b3 coll3 tank_a3 tank_b3 feed3 sup3 vccf3 cbb3 cbd3 vbias vcas g3 gnd_rf3 gnd_feed3 gnd_sup3 gnd_cb3 0 cascode
xmn5 coll3 na3 tank_a3 tank_b3 p6 0 output_network
lsup3 na3 lsup3_q {l_sup_out}
rsup3 lsup3_q sup3 {l_sup_out*ohm_per_h}
xret3 gnd_rf3 gnd_feed3 gnd_sup3 gnd_cb3 cbb3 cbd3 vstage vccf3 0 stage_returns

.control
* Where gmin and source stepping give up, the operating point comes from a transient that
* ramps every source over 1 us and runs to 5 us, about a power-up and its settling. The
* transient's default has no ramp and stalls at once on the HBTs' self-heating.
optran 1 1 1 10n 5u 1u
foreach state 0 1
  alterparam full_loss = $state
  if $state = 1
    set prefix = mu_full
  else
    set prefix = mu
  end
  let code = 0
  while code < 16
    alterparam code = $&code
    reset
    sp dec 100 1e9 300e9
    wrdata {$prefix}_s1_c{$&code}.txt s_1_1 s_2_1 s_1_2 s_2_2
    wrdata {$prefix}_s2_c{$&code}.txt s_3_3 s_4_3 s_3_4 s_4_4
    wrdata {$prefix}_s3_c{$&code}.txt s_5_5 s_6_5 s_5_6 s_6_6
    let code = code + 1
  end
end
.endc
