* Fielna stage 2 and 3 cascode
.subckt cascode in out tank_a tank_b feed supply vcc_feed cbb cbd vbias vcas vgain gnd_rf gnd_feed gnd_sup gnd_cb gnd

* gain pair
xqce mid in gnd_rf gnd npn13G2 Nx=4
xqcb out base_cb mid gnd npn13G2 Nx=4

* base feed from vbias, copied by the bias replica
xrb vbias feed gnd rppd w=1u l=8u
* damped like the stage 1 feed decoupler
xcfeed feed damp cap_cmim w=20u l=20u
xrdamp damp gnd_feed gnd rsil w=2u l=0.5u

* CB base
* The resistor in series with the CB base damps the negative resistance that the
* CB-base path inductance makes at the CB emitter. The decoupler returns on its
* own pin, away from the CE emitter, for the reason given in the stage 1 cell.
xrcb base_cb cbb gnd rsil w=6u l=1.6u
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
xqg supply steer mid gnd npn13G2 Nx=4
xrsteer steer steer_bias gnd rsil w=6u l=1.6u
xcsteer steer_bias gnd_cb cap_cmim w=20u l=20u
* 10 kohm, so that the monitor's current into vgain sets the steer base above vcas
xrshift vcas steer_bias gnd rppd w=0.5u l=19u
* About 1 kohm between the control line and the decoupler. The bias cell's g1 to g3 lines
* couple into one another, and without it they reach the steer base at RF through the
* decoupler. The tie stays on the decoupler side, so the offset above vcas is unchanged.
xrgain vgain steer_bias gnd rppd w=0.5u l=1.7u

* series tank capacitor of the output network
xcs tank_a tank_b cap_cmim w=7.01u l=7.01u
.ends cascode
