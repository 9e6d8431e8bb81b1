* Fielna stage 1 cascode
.subckt cascode_in in out in_tank_a in_tank_b tank_a tank_b feed supply vcc_feed cbb cbd vbias vcas vgain gnd_rf gnd_feed gnd_sup gnd_cb gnd mid_ce mid

* gain pair
* The CE collector and the CB emitter are separate pins. The level above joins them with a
* line that tunes out the midpoint's capacitance, through which the CB device's own noise
* reaches the output at the top of the band.
xqce mid_ce in gnd_rf gnd npn13G2 Nx=4
xqcb out base_cb mid gnd npn13G2 Nx=4

* base feed from vbias, copied by the bias replica
xrb vbias feed gnd rppd w=1u l=8u
* The feed decoupler is damped so that the base stub ends on a lossy node
* below band, where the stage would otherwise see an almost lossless termination.
xcfeed feed damp cap_cmim w=20u l=20u
xrdamp damp gnd_feed gnd rsil w=2u l=0.5u

* CB base
* The decoupler has a ground return of its own. On the emitter return it coupled
* the CB base to the CE emitter, a regenerative path that grows with device speed.
* R_CB is wider and shorter than in the cascode cell, which shortens the drawn CB-base
* path to 1.8 pH. That inductance, more than the damping, sets mu at high current.
xrcb base_cb cbb gnd rsil w=10u l=0.8u
xrcas vcas cbd gnd rppd w=1u l=2u
xccb cbd gnd_cb cap_cmim w=20u l=20u

* supply stub decoupler
* The series resistor damps the resonance of the decoupler with the supply feed
* and ground return inductances, which otherwise makes the stage unstable.
xrsup vcc_feed supply gnd rsil w=4u l=1.2u
xcsup supply gnd_sup cap_cmim w=20u l=20u

* gain control G
* G steers part of the CE current from the midpoint into the supply, so the stage
* current stays the same whatever its setting. Its base is decoupled and damped like
* the CB base, because a base left inductive makes a negative resistance at the midpoint.
xqg supply steer mid gnd npn13G2 Nx=1
* R_steer is as short as R_CB, because the base decouplers sit above the taller of the two.
xrsteer steer steer_bias gnd rsil w=6u l=0.8u
xcsteer steer_bias gnd_cb cap_cmim w=20u l=20u
* 10 kohm, so that the monitor's current into vgain sets the steer base above vcas
xrshift vcas steer_bias gnd rppd w=0.5u l=19u
* About 1 kohm between the control line and the decoupler. The bias cell's g1 to g3 lines
* couple into one another, and without it they reach the steer base at RF through the
* decoupler. The tie stays on the decoupler side, so the offset above vcas is unchanged.
xrgain vgain steer_bias gnd rppd w=0.5u l=1.7u

* series tank capacitors of the input network and of the network to stage 2
xcsin in_tank_a in_tank_b cap_cmim w=5.3u l=5.3u
xcs tank_a tank_b cap_cmim w=7.01u l=7.01u
.ends cascode_in
