Design notes
============

Fielna is three npn13G2 cascode stages between lumped matching networks, biased from one replica through a trimmed PMOS DAC. These notes explain the choices to a colleague who picks the design up. Every figure here is from the schematic, at the typical corner unless a corner is named. Figures of rows come from the CI run of commit 684af70 (the datasheet gives each one). The device figures (fT, fmax, noise optimum) come from scratch ngspice runs of one Nx = 4 device at its stage bias, typical models, which are not kept in the project.

Signal path
-----------

Each stage is a common-emitter npn13G2 (Nx = 4) under a common-base npn13G2 of the same size, at about 6.5 mA. That current sits a little below the peak of fT (about 350 GHz) and fmax (about 445 GHz), where the noise figure of the bare device is 4.2 dB at 145 GHz for a source of about 47 + j34 ohm. The CE emitter goes straight to the cell's RF ground pin. The CB base sits on VCAS through a small rppd resistor and a MIM decoupler, and the resistor damps the negative resistance that the CB-base path inductance makes at the CB emitter.

The networks follow the doubly-tuned transformer of "A D-Band Low-Noise-Amplifier in SiGe BiCMOS with Broadband Multi-Resonance Matching Networks" (Section II), realised as its T-equivalent. Between two stages there is a series line from the driving collector, a shunt stub that carries VCC to that collector, a series L-C tank that resonates in band and is the DC break, a shunt stub that carries bias to the next base, and a series line into that base. The input network MN1 is a series tank followed by a long shunt stub to the decoupled base feed and a short series line into the stage-1 base, which together take 50 ohm towards the noise optimum of stage 1. MN5 has the interstage topology with its own values and ends in 50 ohm. A resistive load R_L (rsil behind a MIM) sits at the collector of each stage for stability.

Every line and stub is a lumped inductor with a series resistance for a Q of 25 at 145 GHz, kept in the top netlist outside the cells. Each network is a subcircuit of its own in the top netlist (input_network, interstage_a and interstage_b on either side of the tank capacitor, output_network), and the one-stage and stability benches instantiate the same subcircuits, so every network value is written once. Magic extracts no inductance, so the ground returns (10 pH each), the CB-base paths (10 pH) and the supply feeds (30 pH) are lumped inductors in the top netlist too (subcircuit stage_returns).

Each stage cell brings out four RF ground pins: the emitter (gnd_rf), the CB-base decoupler (gnd_cb), the base-feed decoupler (gnd_feed) and the supply decoupler with R_L (gnd_sup). The split matters. With one shared return the decouplers resonated with it and stages 2 and 3 showed mu below 1 near 100 GHz. With the CB-base decoupler on the emitter's return, the return coupled the CB base to the emitter and gave a regenerative gain that grew with device speed: a bare stage then had an MSG of 11.2 dB at 145 GHz against 15.0 dB with separate returns, and the chain was not unconditionally stable at fast_cold (mu 0.37). Separate returns did not reduce the S21 drop at slow_cold, which stays at about 5 dB untrimmed.

Bias and trim
-------------

The reference current IREF (100 uA, ±15 %, flat over temperature) is drawn out of the iref pin through a diode-connected sg13_hv PMOS. A copy of it drives an NMOS mirror that sinks twice IREF from the line diode of the DAC. The DAC is 29 fixed units and 1, 2, 4 and 8 switched units, each unit one sg13_hv PMOS of 100 um2 of gate (20u/5u) carrying about 11.1 uA. A switched unit has its gate taken to the mirror line or to VCC, so that its drain keeps the full headroom. Mid-scale is the mean of codes 7 and 8 (36.5 units), which gives a step of 2.74 % and a span of ±20.5 %.

The kit draws the area of every npn13G2 instance with 10 % sigma, so a replica alone sets the summed stage current only to about 11.5 %. A servo therefore holds the summed current of the three stages at 49 times the DAC current. The stages are fed from VCC through seven rsil units in parallel inside the bias cell (pin vstage, 1.19 ohm, about 23 mV at mid-scale), and a quarter of the DAC current, turned round in NMOS units, flows from VCC through 28 of the same units in series. An error amplifier compares the two drops. Its NMOS pair (400u/20u a side) sits on the sense nodes, which are too close to VCC for a PMOS pair, and is folded into PMOS cascodes under rppd tops into a small NMOS mirror. Its output node carries 1 pF, the servo's own dominant pole, and steers a 2.5 uA tail between the replica base and VCC.

The replica is an Nx = 1 npn13G2 at a quarter of a stage emitter's current (0.4 mA, fed from the iref line) under an Nx = 1 CB device on VCAS, with 58 kohm of rppd between VBIAS and its base and 80 ohm of rsil in its emitter. The steered current raises VBIAS above the replica's base through that resistance, so it sets the stage current against the replica's, and a fixed 0.5 uA fed into the replica base puts the servo at the middle of its range at every corner. The emitter resistor stands in for the stage device's larger ohmic drops, and the base resistance is larger than a matched IB drop would need, because at a quarter of the density the replica's beta is higher. The base-current buffer is unchanged: a PMOS senses the replica collector and drives an NMOS mirror that pulls VBIAS down against a PMOS pull-up of 2 IREF. The replica and buffer loop is the fast inner loop. Its Miller compensation (0.3 pF with 33.6 kohm) is the first cut's network scaled by four in impedance.

The servo loop is measured by its own bench (servo_loop), broken in the stages' supply feed. The bench also prints where the servo sits in its steering range (servo_balance_v) and the two sense drops. The error amplifier's offset is set by its input pair (about 0.08 mV a device) and, more, by its small mirror (about 0.2 mV referred to the input), which has to be small so that its node comes up within the wake-up hold. In the trim runs the residual spread of the summed current over mismatch samples is about 1.4 % sigma, against about 11.5 % with the replica alone.

After power-down the servo output is tied to its balance point for about 25 ns, and after power-on for about 100 ns, so that it does not wind up while the inner loop brings the stages up. During the hold two more NMOS copies pull the DAC line and the error amplifier's tail runs at four times its current, so that the DAC copy and the amplifier are settled when the servo starts. A MIM at vstage takes the shared feed back to ground at RF.

VCAS is two VBEs of an Nx = 1 stack plus the drop of 1.6 kohm of rppd under it, fed from VCC through 220 ohm of rppd behind the PMOS power-down header. The stack runs far below the stage density, so its VBEs sit below the stage pair's and the resistor lifts them back. At 1.9 V and -20 C the supply clips VCAS, and the CE collector-base junction is then forward biased by 0.084 V with the CB device out of saturation (0.95 V of VCE). At 85 C and 1.9 V the CE junction stays reverse biased (by 11 mV at code 15), and no CB device sees more than 0.98 V of VCE at 2.1 V.

The bias cell draws 1.89 mA at the typical corner, code 8 and 2.1 V (in mA): IREF 0.10, its copy 0.10, the DAC line 0.20, the DAC 0.41 and its copy 0.10, the replica 0.40, the buffer 0.22, VCAS 0.28 and the servo amplifier 0.08.

Power-down
----------

PD is active high at VCC level. It pulls every PMOS mirror and buffer gate to VCC, opens the VCAS header, pulls VBIAS and VCAS to ground, parks the error amplifier's cascode gates at VCC and its mirror at ground, and opens the compensation capacitor, which is parked at 0 V so that the replica base need not slew it through its series resistor on wake-up. The reference that feeds iref is expected to share PD.

Production trim
---------------

The tester reads the DC supply current at 27 C and 2.0 V at each of the 16 codes and runs the procedure in ``fielna.trim`` (``python3 -m fielna.trim READINGS --target AMPS``). It returns the code whose reading is nearest the target, and ties go to the lower code. It refuses to return a code for a missing, duplicated or garbled reading, for readings that do not rise by at least half the mean step from each code to the next, and for a target more than half a step beyond the readings. The target is one fixed figure, the mid-scale supply current (mean of codes 7 and 8) of the nominal typical part with no mismatch draw, which the datasheet gives. Every corner and every mismatch sample is trimmed against it, as a tester would, and never against a typical part that keeps the sample's own draw. The benches make the nominal part from the signoff header by taking every library section to its typical one without mismatch and dropping the seed (``fielna.spice.typical_header``). In the trim sweep each code is held for 600 ns, which the servo needs to settle a step, and the reading is the mean over the last 100 ns.

The trim sets current density at 27 C only. It cannot see device speed, so the gain still moves with the HBT corner after trim (see the datasheet for the trimmed S21 spread).
