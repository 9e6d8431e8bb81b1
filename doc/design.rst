Design notes
============

Fielna is three npn13G2 cascode stages between lumped matching networks, biased from one replica through a trimmed PMOS DAC, with a summed-current servo and a speed monitor that sets each stage's gain control. These notes explain the choices to a colleague who picks the design up. Figures are at the typical corner unless a corner is named. Figures of rows are given in the datasheet with the run that made them. Other figures come from the scratch runs named beside them, which are not kept in the project. The device figures (fT, fmax, noise optimum) come from scratch ngspice runs of one Nx = 4 device at its stage bias, typical models, which are not kept in the project.

Signal path
-----------

Each stage is a common-emitter npn13G2 (Nx = 4) under a common-base npn13G2 of the same size, at about 6.5 mA. That current sits a little below the peak of fT (about 350 GHz) and fmax (about 445 GHz), where the noise figure of the bare device is 4.2 dB at 145 GHz for a source of about 47 + j34 ohm. In stages 2 and 3 the CE emitter goes straight to the cell's RF ground pin and the CE collector straight to the CB emitter. The CB base sits on VCAS through a small rppd resistor and a MIM decoupler, and the resistor damps the negative resistance that the CB-base path inductance makes at the CB emitter.

Stage 1 sets the noise figure, and at the top of the band its CB device would add almost as much noise as its CE device without the lines below (38 % and 40 % of the output noise at 160 GHz at tt_hot, in a scratch .noise run with its per-device summary). The CB device's noise reaches the output through the capacitance at the midpoint, about 8 fF of drawn wiring besides the devices and G's emitter, and every 5 fF there costs about 0.3 dB. So in stage 1 the CE collector and the CB emitter are separate pins, and a 22 pH line between them (subcircuit stage1_lines, taken as a 70 ohm line with its 4.5 fF half at each end) resonates the midpoint's capacitance near the top of the band. G stays on the CB side, where it reads a few hundredths of a dB better than on the CE side. The line alone would move the input's power match away from its noise match (S11 at fast_cold near -5 dB), so a 7 pH line from the CE emitter to its return adds the real part that brings them back together. With both lines the amplifier reads 8.47 dB at tt_hot (85 C, 1.9 V) and 10.92 dB at slow_hot (see the datasheet for the run, and the failure notes for the tries).

The networks follow the doubly-tuned transformer of "A D-Band Low-Noise-Amplifier in SiGe BiCMOS with Broadband Multi-Resonance Matching Networks" (Section II), realised as its T-equivalent. Between two stages there is a series line from the driving collector, a shunt stub that carries VCC to that collector, a series L-C tank that resonates in band and is the DC break, a shunt stub that carries bias to the next base, and a series line into that base. The input network MN1 is a series tank (a 36.5 pH line and the 5.3 um MIM of the stage 1 cell) followed by a 98 pH shunt stub to the base-feed decoupler, right at the stage-1 base. Together they take 50 ohm to the noise optimum of stage 1. The stub is a matching element like the interstage feed stubs and carries the base bias. Its far end sits on the feed decoupler, which is an RF ground through its damping resistor and the 9 pH return. MN5 has the interstage topology with its own values and ends in 50 ohm. No fixed load sits at the collector. The gain control G steers current at the midpoint (see Gain over corners), and it is what gives the fast corners their loss.

Every line and stub is a lumped inductor with a series resistance for a Q of 25 at 145 GHz, kept in the top netlist outside the cells. None is longer than 150 pH, because a 70 ohm line in the kit's stack carries about 0.46 nH/mm and its quarter wave at 145 GHz is only about 120 pH. A lumped choke of a few nH would stand for a line that resonates several times in band. The longest are the feed stubs (93.8 pH between stages, 98 pH at the input). Each network is a subcircuit of its own in the top netlist (input_network, interstage_a and interstage_b on either side of the tank capacitor, output_network, and stage1_lines), and the one-stage and stability benches instantiate the same subcircuits, so every network value is written once. Magic extracts no inductance, so the ground returns, the CB-base paths and the supply feeds are lumped inductors in the top netlist too (subcircuit stage_returns), with the values given under Layout below.

Each stage cell brings out four RF ground pins: the emitter (gnd_rf), the CB-base decoupler (gnd_cb), the base-feed decoupler (gnd_feed) and the supply decoupler (gnd_sup). The split matters. With one shared return the decouplers resonated with it and stages 2 and 3 showed mu below 1 near 100 GHz. With the CB-base decoupler on the emitter's return, the return coupled the CB base to the emitter and gave a regenerative gain that grew with device speed: a bare stage then had an MSG of 11.2 dB at 145 GHz against 15.0 dB with separate returns, and the chain was not unconditionally stable at fast_cold (mu 0.37). Separate returns did not reduce the S21 drop at slow_cold, which stays at about 5 dB untrimmed.

Gain over corners
-----------------

The kit's HBT corners move a stage's available gain far more than any bias current can. At the stage's 6.5 mA an Nx = 4 cascode holds about 18 dB of MAG at 145 GHz at typical and only 11.5 dB with wcs devices at 85 C, and at fast_cold it is only conditionally stable. So the stages are designed for the slow, hot device, and a gain control G in every stage takes the excess out at the faster corners.

For slow_hot the returns and the CB-base path are drawn as short as the cells allow (see "Layout"), the CB base has 3.4 ohm of rsil in series, and no fixed load resistor sits at the collector. The networks were retuned with slow_hot as the design corner, first for gain with G off, then with the monitor in the loop over five corners at once, and last on the extracted stage cells with the drawn returns (tt, slow_hot, slow_cold, fast_hot and fast_cold, trimmed as a tester would), weighing the band minimum of S21, S11 and the noise figure at typical and slow_cold, and the spread of S21 at 145 GHz.

G is an npn13G2 beside the CB device whose emitter shares the midpoint. When its base rises above VCAS it steers part of the CE current into the stage's supply node, so the CB device and the load see less of the signal while the supply current stays the same. The trim, which reads supply current, is therefore blind to G. The midpoint is a node of a few ohms, so G costs little when off (about 0.5 dB a stage at slow_hot for Nx = 2). Its base is decoupled and damped like the CB base, and 10 kohm of rppd inside the cell tie it to VCAS. The control line (vgain) reaches the decoupler through 1 kohm of rppd, which keeps the bias cell's g1 to g3 lines off the steer bases at RF, since their spines couple about 90 fF into one another. The tie sits on the decoupler side of that resistor, so a given monitor current sets the same offset. The line's end sits a few millivolts further from VCAS (3.8 mV in stages 2 and 3 at fast_cold and code 14, where G's base current flows through the resistor too), and the monitor's outputs lose a little current to that rise, which moved the trimmed spread at fast_cold from 1.9 to 2.2 dB (see the failure notes). Stages 2 and 3 steer with Nx = 4, so that the offset they need above VCAS stays under about 50 mV (VCAS sits only 0.06 to 0.13 V below VCC). Stage 1 steers with Nx = 1 and gets 0.4 of the monitor's push, because lower gain in stage 1 lets the later stages' noise through.

The speed monitor in the bias cell reads the base current of an Nx = 1 npn13G2 held at the replica's emitter density (89 uA at mid-scale) under a cascode on VCAS, so it sits at about a stage device's VCE. The kit ties low beta to low speed, and this reading is what the map turns into gain control. A copy of the trim DAC (0.22 of a unit) sets the monitor's currents, so they follow the trimmed current and not the reference spread. Each stage gets a fixed push (28 uA, stage 1 0.4 of it) less 220 times the base current (the drawn ratio; its 2 um fingers read within about 2 % of the 215 that the map was chosen with on 4 um devices), and that current flows in the stage's 10 kohm to VCAS. The outputs run from gates that hold the last reading through power-down, because the reading itself is far too slow to be taken again at every release (see Power-down). At slow_hot the base current wins and G is off. At fast_cold the push wins and G takes most of the excess out. There the push outputs work in triode, with only 30 to 40 mV between VCC and the lines of stages 2 and 3, so their current follows VCC less VCAS. At -20 C the VCAS ceiling (see Bias and trim) keeps that headroom the same at any supply, and G takes the same loss out at 1.9, 2.0 and 2.1 V. Two values set the map, the push (the width of one NMOS copy) and the base-current gain (the width of the three NMOS outputs). They were chosen on a grid of HBT corner (bcs, typ, wcs) and temperature (-20, 27, 85 C) at typical passives, MOS and supply, never on the five sign-off corners, to make S21 at 145 GHz as equal as possible over the grid. With the schematic stages the worst grid point sat 1.7 dB from the typical one. With the drawn stages and their retuned networks the grid leaves the fast device at -20 C about 3 dB high and the slow one about 2.7 dB low (scratch runs), because reading base current alone cannot tell a cold fast device from a warm slow one. The base-current gain was then raised from 200 to 215. With the VCAS ceiling the eight sign-off corners lie within 2.34 dB of typical, slow_cold being the farthest and the fast part at -20 C within 2.05 dB at every supply (the run of ``signoff run signoff/fielna.toml`` on 7decfb8, every cell extracted; the failure notes give the tries). The crossed corners test the map on points it was not designed on (see "Crossings").

The method relies on the kit pairing low beta with low speed. A part whose beta and speed move apart is trimmed only as well as that pairing holds, and the grid shows that temperature does not follow it exactly. The plan's temperature input (a VBE) is not built yet.

Crossings
---------

The map was chosen on a grid, and the sign-off corners pair slow HBTs with slow passives and a low supply. The crossed corners try the points in between, outside CI, with ``make crossings`` (configuration crossings/fielna.toml, which adds four corners to the amplifier's). Each runs the small-signal bench after the 27 C trim at both ends of the reference spread, and the stability and headroom benches. The figures below are from ``signoff sim crossings/fielna.toml sparam stability headroom --samples 0`` at the four crossed corners on the circuit of c22d63e, with every cell extracted. They have not been run again since the servo's change in 7decfb8. Each small-signal figure is the worse of the two reference ends.

======================= ============================= ========= ========= ========= =============== ======
Crossing                Corner                        S21 min   S11 max   NF max    S21 at 145 GHz  mu
                                                      (dB)      (dB)      (dB)      from typical
                                                                                    (dB)
======================= ============================= ========= ========= ========= =============== ======
slow_cold_high          ss, wcs, 2.1 V, -20 C         19.26     -10.07    7.93      1.89            1.015
fast_hot_low            ff, bcs, 1.9 V, 85 C          21.00     -8.68     7.22      0.26            1.012
hbt_slow_passive_fast   tt MOS, HBT wcs, R and C bcs  21.56     -10.18    8.98      0.88            1.011
hbt_fast_passive_slow   tt MOS, HBT bcs, R and C wcs  20.01     -8.22     6.84      1.85            1.017
======================= ============================= ========= ========= ========= =============== ======

Every crossing holds S21, S11, the spread and mu, and no CB device sees more than 0.99 V at 2.1 V. The noise figure misses at the slow HBT with fast passives, for the reason that nf_band misses at slow_hot (the slow device's first stage), and the case is listed in signoff/pending. ``make crossings`` stops at that miss, because each ``signoff sim`` call there exits non-zero on a missed row, so the last crossing's benches were run by the command above. Two operating points of these runs came from the transient fallback. One is hbt_fast_passive_slow with the reference at 1.15, whose S21 minimum of 20.01 dB stands in the table against 22.65 dB at 0.85 (a scratch run with a guess for stage 1's midpoint converged and read 22.66 dB there). The other is one of the 32 points of the stability bench at fast_hot_low (code 8, G at its largest loss).

Bias and trim
-------------

The reference current IREF (100 uA, ±15 %, flat over temperature) is drawn out of the iref pin through a diode-connected sg13_hv PMOS. A copy of it drives an NMOS mirror that sinks twice IREF from the line diode of the DAC. The DAC is 29 fixed units and 1, 2, 4 and 8 switched units, each unit one sg13_hv PMOS of 100 um2 of gate (20u/5u) carrying about 11.1 uA. A switched unit has its gate taken to the mirror line or to VCC, so that its drain keeps the full headroom. Mid-scale is the mean of codes 7 and 8 (36.5 units), which gives a step of 2.74 % and a span of ±20.5 %.

The kit draws the area of every npn13G2 instance with 10 % sigma, so a replica alone sets the summed stage current only to about 11.5 %. A servo therefore holds the summed current of the three stages at 49 times the DAC current. The stages are fed from VCC through seven rsil units in parallel inside the bias cell (pin vstage, 1.19 ohm, about 23 mV at mid-scale), and a quarter of the DAC current, turned round in NMOS units, flows from VCC through 28 of the same units in series. An error amplifier compares the two drops. Its NMOS pair (1600u/5u a side, weakly inverted) sits on the sense nodes, which are too close to VCC for a PMOS pair, and is folded into PMOS cascodes under rppd tops into a small NMOS mirror. The pair's tail is 40 uA and the rppd tops are 12.5 kohm, so the fold runs at about 20 uA a side. Its output node carries 2 pF, the servo's own dominant pole, and steers a 2.5 uA tail between the replica base and VCC against a fixed reference, ymid, an NMOS diode at 72 uA.

The replica is an Nx = 1 npn13G2 at a quarter of a stage emitter's current under an Nx = 1 CB device on VCAS. Its 0.4 mA at mid-scale is a copy of the DAC current (a quarter-size NMOS copy of the DAC diodes into a PMOS diode, mirrored up by four), so the replica follows the code and the servo only corrects what the replica and the stages do not share. It sits with 58 kohm of rppd between VBIAS and its base and 80 ohm of rsil in its emitter. The steered current raises VBIAS above the replica's base through that resistance, so it sets the stage current against the replica's. The iref line feeds half the steered tail back into the replica base (1.25 uA), so that the two cancel with the servo at ymid whatever the reference. The pull that the replica needs at balance, about 0.7 uA, comes from an NMOS on the DAC copy's gate line. It follows the trimmed current, as the replica's own base current does, so the servo's balance does not move with the reference spread. Over the eight corners at both ends of the spread it lies within about 20 mV of ymid (scratch runs of the wake deck with the servo probed, on the reduced extraction of the bias cell with its devices edited in the netlist before 7decfb8 was drawn). The emitter resistor stands in for the stage device's larger ohmic drops, and the base resistance is larger than a matched IB drop would need, because at a quarter of the density the replica's beta is higher. The base-current buffer is unchanged: a PMOS senses the replica collector and drives an NMOS mirror that pulls VBIAS down against a PMOS pull-up of 2 IREF. The replica and buffer loop is the fast inner loop. Its Miller compensation (0.3 pF with 33.6 kohm) is the first cut's network scaled by four in impedance.

The servo loop is measured by its own bench (servo_loop), broken in the stages' supply feed. The bench also prints where the servo sits in its steering range (servo_balance_v) and the two sense drops. The error amplifier's offset is set by its input pair (about 0.08 mV a device) and, more, by its small mirror (about 0.2 mV referred to the input, a hand estimate that the 10u/7.5u mirror at 20 uA leaves about where the first 10u/10u mirror at 10 uA had it). The offset is a fixed gain error of each part, which the trim takes out, so it costs trim range rather than accuracy. In the trim runs the residual spread of the summed current over mismatch samples is about 1.4 % sigma, against about 11.5 % with the replica alone.

After power-down the servo capacitor is preset to ymid for 100 to 150 ns, and longer after power-on, while the inner loop brings the stages up and the DAC line and the error amplifier settle. During the hold the amplifier's output is parked on its own mirror node, apart from the capacitor, so its settling does not drag the preset. The preset switches are 40 um wide, because at -20 C and 1.9 V only their PMOS conducts at the servo's level. As they open they still leave the servo a few mV under ymid, which the 2 pF keeps small. At its doubled currents the error amplifier has settled by the end of the hold, so the servo then answers what error is left in the right direction at once. With the first amplifier at half the current its mirror node was still moving and drove the servo the wrong way for 40 to 60 ns (see the failure notes). A kick of about 60 ns after release speeds up the slow nodes: a second IREF drives the NMOS copy line, which then pulls the DAC line down at twice its running current and feeds the replica until the DAC copy is up, and about 3 uA pulls the monitor's reader from its parked level. The error amplifier's tail, its cascode bias and the steer tail hang on a second copy line that the kick leaves alone. The cascode bias diode is shorter than the cascodes (140u/4.375u against 40u/5u at a quarter of its current), because its gate charges through half a top resistor after release, and at 5 um long the cascode gates were still settling when the hold ended at -20 C below 2.1 V (see the failure notes). A MIM at vstage takes the shared feed back to ground at RF.

VCAS is two VBEs of an Nx = 1 stack plus the drop of 1.6 kohm of rppd under it, fed from VCC through 220 ohm of rppd behind the PMOS power-down header. The stack runs far below the stage density, so its VBEs sit below the stage pair's and the resistor lifts them back.

At -20 C the stack alone would leave VCAS only 38 to 63 mV under VCC, less as the supply falls, and the monitor's push outputs then lose current with the supply (see Gain over corners). A ceiling therefore holds VCAS at least about 65 mV under VCC. A PMOS diode from VCC carries a copy of the monitor's DAC copy (5.6 uA at mid-scale), and a second PMOS on the same gate, five fingers against the diode's two and at half its current, has its source on VCAS, sensed at its own pin (vcas_sense). Once VCAS comes within about 65 mV of VCC this device carries more than its 2.9 uA sink, its drain rises, and an NMOS pulls VCAS down, up to about 0.12 mA at 1.9 V and -20 C. The limit is a difference of VSG at two current densities, so it grows with temperature. At 27 C and typical VCAS sits 75 mV under VCC and the sink is off, and when hot it acts only on a fast part near 1.9 V. The ceiling_loop bench opens the loop at vcas_sense, and it holds 86.4 to 91.6 degrees at the four corners at -20 C, where VCAS sits 62 to 68 mV under VCC at code 8 (the run of ``signoff run signoff/fielna.toml`` on 7decfb8).

In the headroom bench of that run, at 1.9 V and code 15, the CE collector-base junction is forward biased by at most 0.106 V at slow_cold, 0.052 V at fast_cold_low and 0.013 V at slow_hot, with the CB devices out of saturation, and no CB device sees more than 0.97 V of VCE at 2.1 V.

The bias cell draws 2.37 mA at the typical corner, code 8 and 2.1 V (``signoff sim signoff/fielna.toml headroom --corner tt``, commit a0736a0, schematic bias cell), against 2.10 mA in the CI run of dcecfcf. The monitor's held reading adds under 1 uA, its refresh delay. The wake-up changes added the replica's DAC copy (0.1 mA), the second copy line (0.05 mA) and ymid (0.04 mA), which takes the cell about 0.2 mA over the plan's 2.2 mA. Before the speed monitor was added, scratch runs of the headroom bench split 1.89 mA of it as (in mA): IREF 0.10, its copy 0.10, the DAC line 0.20, the DAC 0.41 and its copy 0.10, the replica 0.40, the buffer 0.22, VCAS 0.28 and the servo amplifier 0.08. The monitor adds about 0.2 mA, and the VCAS ceiling about 9 uA, with its sink's current on top at -20 C.

Power-down
----------

PD is active high at VCC level. It pulls every PMOS mirror and buffer gate to VCC, opens the VCAS header, pulls VBIAS and VCAS to ground, parks the error amplifier's cascode gates at VCC and its mirror at ground, takes the VCAS ceiling's sink gate to ground, and opens the compensation capacitor, which is parked at 0 V so that the replica base need not slew it through its series resistor on wake-up. The reference that feeds iref is expected to share PD. The monitor's base-current reader is parked at VCC.

The part powers down in every transmit slot of a time-division radio, and its gain must be settled 200 ns after each release (row wake_gain). The speed monitor cannot read afresh in that time. Its reading node charges on the monitor device's base current, 0.04 uA at fast_cold, so even preset on the side of more loss its last approach (C n VT / I) takes about 115 ns, and bringing it under 20 ns would take five times the reading current (about 0.45 mA, far over the bias cell's budget) or a fifth of the node's capacitance, which its gates alone exceed. So the monitor keeps its last reading through power-down instead. The gates of its push outputs (nah) and of its sinks (kbh) follow their diodes through NMOS refresh switches only while the part receives. PD opens the switches within a few ns and cuts the push mirror at its common source, and the sinks' drains fall with VCAS, so both gates keep their charge through the transmit slot.

The held gates droop through the transmit slot. Every diffusion on a held gate is n+ in the substrate, so leakage pulls both gates towards ground, which is more push and less sink, that is more loss. After a 1 ms slot at fast_hot the push gate has fallen by over 100 mV and the gain 200 ns after release misses the wake_gain row (a run outside the benches). The benches simulate a 2 us slot, and their wake-up figures hold for that slot alone.

The table follows the steer lines g1 to g3 through a frame.

=============================== ============================ ============================ =================================
Event                           Push gate (nah)              Sinks' gate (kbh)            Steer lines
=============================== ============================ ============================ =================================
power-on, PD low                taken to ground by the       near ground, sinks off       pulled to the push supply until
                                power-on pulse, push at most                              the servo hold ends, then the
                                                                                          push alone: largest loss
refresh, about 1 us later       follows its diode            fills from the reading       fall to the setting from above
PD rises                        held                         held                         fall with VCAS
release                         held                         held                         pulled to the push supply until
                                                                                          the servo hold ends (100 to
                                                                                          150 ns), then the held setting
refresh, about 1 us later       follows its diode            follows its diode            move by the held error (a few mV,
                                                                                          towards less loss)
power-on, PD high               taken to ground by the       near ground                  fall with VCAS
                                power-on pulse
first release                   empty                        empty                        pulled to the push supply until
                                                                                          the servo hold ends, then the
                                                                                          push alone: largest loss
refresh, about 1 us later       follows its diode            fills from the reading       fall to the setting from above,
                                                                                          1.8 to 2.2 us after release
=============================== ============================ ============================ =================================

The pull-ups are three PMOS from the push supply to the lines, on while the servo hold runs (holdb low). They make the lines rise with VCAS, ahead of the stage current, and keep G at its largest loss through the stage current's overshoot, when G's base current would otherwise drag the lines below their setting. This is the largest-loss state that the stability benches check. The refresh delay is the gate of an NMOS charged by a copy of IREF, which PD empties at once, so the refresh closes only once the reader, parked at VCC through the transmit slot, has read again. The push's power-down switch has its gate (pdd) on a weak pull-up, so its edge at PD does not reach the push gate before the refresh has opened.

The wake bench trims each part at 27 C as the tester does and releases it at that code. Over the eight corners at both ends of the reference spread (the run of ``signoff run signoff/fielna.toml`` on 7decfb8, every cell extracted) the supply current is within 5 % of its final value 105 to 179 ns after release (rows wake and wake_trimmed), slow_hot with the reference 15 % low last, where the hold ends about 144 ns after release and the servo loop is slowest (0.8 MHz). At each corner's own reference no steer line falls more than 4.15 mV below its setting after release or after power-on (the stage 2 line at tt_hot, row wake_steer), and the gain 200 ns after release lies 0.05 to 0.55 dB from the settled S21 at the same code (18.4 to 23.1 dB, row wake_gain). With the reference 15 % low the stage 2 and 3 lines of the fast parts at -20 C below 2.1 V fall 9.1 and 12.3 mV below their setting for about 20 ns just after the hold ends (fast_cold_nominal and fast_cold_low, code 14), which no row judges and signoff/pending lists. The supply current peaks at 28.7 to 87.1 mA after release (fast_cold_nominal highest), which no row bounds (see the datasheet).

A radio may also power the part up with PD high, and then its first release finds nothing held. The supply current comes up as after any release, within 5 % of its final value 118 to 167 ns after release at code 8 (row wake_first), but G keeps its largest loss until the first refresh, and the gain 200 ns after release at the trimmed code is -0.32 to 16.97 dB (rows main_first and wake_gain_first, both missed; the same run). A reading cannot be made in that time. The reader itself is still 22 to 28 mV off 200 ns after release, the sinks' gate fills at ten times the base current, and a preset blind to beta either leaves the slow parts far under 17 dB or sets G at less loss than its setting at the fast corners, where mu with G off is 0.62 (a copy of the stability bench with the steer lines pulled to ground). The failure notes give the tries, and the datasheet tells the radio to power up with PD low or to release PD early enough.

Production trim
---------------

The tester reads the DC supply current at 27 C and 2.0 V at each of the 16 codes and runs the procedure in ``fielna.trim`` (``python3 -m fielna.trim READINGS --target AMPS``). It returns the code whose reading is nearest the target, and ties go to the lower code. It refuses to return a code for a missing, duplicated or garbled reading, for readings that do not rise by at least half the mean step from each code to the next, and for a target more than half a step beyond the readings. The target is one fixed figure, the mid-scale supply current (mean of codes 7 and 8) of the nominal typical part with no mismatch draw, which the datasheet gives. It is a number in the test program, and so in the production code too (``TARGET_AMPS`` in ``fielna/trim.py``, 22.26 mA). Every corner and every mismatch sample is trimmed against it, as a tester would, and never against a typical part that keeps the sample's own draw. The row trim_target holds the constant to the design: the trim_dac bench at tt, which is exactly the nominal part, prints the distance of its mid-scale supply current from the constant, and the row allows 0.5 %, about a fifth of a step. A change that moves the nominal current therefore fails the row, and the constant is then set again from that bench's supply_c7_ma and supply_c8_ma. The last setting read 21.981 and 22.556 mA at codes 7 and 8 (``signoff sim signoff/fielna.toml trim_dac --corner tt``, circuit of commit 7decfb8, reduced bias extraction), and the constant sits a little under their mean, so that the nominal part keeps code 7.

Each sparam and amplify call sweeps only its own part. The S21 spread row needs the trimmed S21 of the nominal part as well, and that part's code follows from the target without a sweep: the target ties its codes 7 and 8, and ties go to the lower code, so the sparam bench simulates the nominal part at code 7 (``NOMINAL_CODE``). The benches make the nominal part from the signoff header by taking every library section to its typical one without mismatch and dropping the seed (``fielna.spice.typical_header``).

In the trim sweep each code is held for 600 ns, and the reading is the mean over the last 100 ns. The carry from code 7 to code 8 settles slowest. At fast_cold its stage current is 0.10 % short of its settled value 500 ns after the step and 0.02 % short after 600 ns, against 0.045 % at slow_cold and 0.009 % at slow_hot after 500 ns, so the steps were left at 600 ns. These figures are scratch reductions of the records of ``signoff sim signoff/fielna.toml trim_dac --samples 0`` at tt, slow_cold, slow_hot and fast_cold on commit e4cb0b0 (reduced bias extraction), compared with the 16-run deck of commit 4626e8f at tt and fast_cold. The trim_dac bench steps through the codes in one transient with the same timing and reads each code's stage current over the same window. At tt its 16 readings lie within 0.01 % of 16 separate 1.5 us runs, and at fast_cold within 0.02 %, which moves the largest step there from 2.724 % to 2.739 %.

The trim sets current density at 27 C only. It cannot see device speed, so the gain still moves with the HBT corner after trim (see the datasheet for the trimmed S21 spread).

Layout
------

The three leaf cells are drawn, and the amplifier's runs simulate each from its extraction, the bias cell from a reduced one (see "Bias cell layout"). Both stages share one Magic script (``layout/stage.tcl``), called by ``layout/cascode.tcl`` and ``layout/cascode_in.tcl``, and nothing in it holds a device size. ``make layout`` first runs ``layout/devices.py``, which reads the cell's netlist and draws every device as the kit's own KLayout PCell, one at a time, with the netlist's values. It writes them into one GDS together with a table of each device's outline and terminal rectangles. Magic reads that GDS with ``gds readonly true``, places each device against the outlines of its neighbours, and draws the wires, cuts and pin labels from the terminal rectangles. A new resistor length, capacitor size or Nx is therefore drawn without an edit, and the script stops with an error where a feed resistor or the vgain tie no longer fits over its decoupler. The same script draws G at Nx = 4 in the stage 2 and 3 cell and at Nx = 1 in the stage 1 cell.

The npn13G2 devices come from the kit's PCell at the netlist's Nx. The fixed npn13G2 in the kit's sg13g2_pr library holds Nx = 1 only, and at Nx = 1 the PCell draws the same shapes (only the pin shapes differ).

The gain pair sits at the lower left. The CE device is on the bottom edge, and its emitter goes straight down to gnd_rf on a plate of Metal2 to Metal5 as wide as the device. The CB device sits on top of it upside down, so that its collector faces the CE collector and its base faces R_CB. In stages 2 and 3 the CE collector climbs to Metal3 and crosses over the CB collector to the CB emitter. In stage 1 the CE collector and the CB emitter each end in a Metal3 pin (mid_ce and mid), and the mid-node line of the level above joins them. The gain-control device G stands right beside the CB device and is turned the same way, so the two emitters line up and a Metal3 bridge joins them. Between the devices the bridge is as wide as they are tall, and mid runs 5.85 um from the CB emitter to G against 6.33 um from the CE collector to the CB emitter in stages 2 and 3. The bridge has no Metal2, so the CB emitter is joined to mid only through its own cuts (the layout fault removes them).

The output leaves the CB collector on Metal1, drops beside the mid strap (or, in stage 1, the gap where it would be) and climbs to its TopMetal1 pin under G, away from the Metal3, which keeps the CB collector-emitter coupling at 1.2 fF. The emitter plate stops at the middle of the emitter, which keeps the CE collector-emitter coupling at 2.6 fF. The G collector (supply) is a Metal1 plate under G out to a stack beside the supply decoupler, 2.65 um from its top plate, and R_sup comes up into the same stack from below G.

R_CB and R_steer lie directly over the two bases. The far end of R_CB is a Metal1 to Metal5 stack (cbb) under a TopMetal1 tab from the CB-base decoupler (cbd). The tab overlaps the cbb pad without a cut, because the top netlist keeps the CB-base path as an inductor between the two pins and the level above places the TopVia1 that joins them. The far end of R_steer climbs to TopMetal1 (steer_bias) and runs under the CB-base decoupler into the G-base decoupler, which stands beside it. The two base decouplers are joined at their bottom plates, and the gnd_cb pin is that joint. R_cas and the 10 kohm tie lie above them and meet at the vcas pin. The 1 kohm steer feed continues the tie's line past the G-base decoupler, and its far end is the vgain pin. The supply, feed and tank capacitors stand in a row under the base decouplers, with the feed resistors over the feed decoupler. Beside the narrow G of stage 1 the supply decoupler would reach under the vgain run, so there the row drops until the TopMetal1 spacing holds. Stage 1 adds its input tank capacitor over the tank capacitor.

The sizes are the bounding boxes of the drawn cells, and the areas are the area rows of ``signoff run signoff/cascode.toml -j 2`` and ``signoff run signoff/cascode_in.toml -j 2`` on commit 653d59a.

=========== ============== ============ ==============
Cell        Size (um)      Area (um2)   Budget (um2)
=========== ============== ============ ==============
cascode     83.9 x 45.6    3829         4500
cascode_in  78.4 x 48.6    3807         4500
=========== ============== ============ ==============

.. figure:: img/cascode.png
   :width: 100%

   The stage 2 and 3 cell, conductors and cuts only, drawn by ``make images`` from the built GDS.

Each cell has its own analog configuration (signoff/cascode.toml, signoff/cascode_in.toml), with the typical corner and the two extremes of gain (slow_hot, fast_cold). Its rows are the area and the CE base current of the cell alone at 6.5 mA of forced emitter current (12.5 uA at typical), which shows that the extracted devices bias up.

Drawn capacitance and gain
~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematics carried 5 fF on each RF node and 2 fF on each bias node as an estimate. Since the cells are drawn, the top level simulates their extraction and the schematics carry no estimate. The table gives the extracted capacitance of each node to everything else.

========== ============== ================ ================
Node       Estimate (fF)  cascode (fF)     cascode_in (fF)
========== ============== ================ ================
in         5              2.0              2.0
mid        5              10.5             4.6
mid_ce     none           none             3.4
base_cb    5              3.0              3.9
out        5              4.1              3.9
steer      none           3.1              1.9
supply     2              9.5              8.1
tank_a     5              2.7              1.5
tank_b     5              3.8              2.1
========== ============== ================ ================

Mid carries twice its estimate. In the stage 2 and 3 cell 3.1 fF of it is to the substrate, 2.6 fF to the emitter plate (gnd_rf), 1.2 fF to out, and 1.0 fF each to the CB base and the G base. The cell drawn before G was added gave mid 6.7 fF, so the bridge and the G emitter add about 3.8 fF. The collector itself carries less than its estimate, because the load DC block is gone. In the stage 1 cell the wider R_CB (see the failure notes) puts 3.9 fF on the CB base. The steer decoupler's node carries 12.3 fF (12.7 fF in stage 1), and the vgain pin beyond the 1 kohm feed 0.15 fF. The cascode rows from in to supply were read from Magic's extraction in ``signoff run signoff/cascode.toml -j 2`` on commit 653d59a (the 1 kohm feed moved none of them), and the cascode_in column from ``signoff run signoff/cascode_in.toml`` on c22d63e. In stage 1 the midpoint is split by its line, and the smaller input tank capacitor above the tank capacitor takes about 1.3 fF off tank_a and 1.8 fF off tank_b.

With the return values of the top netlist held as they were before the layout (scratch runs, stages extracted), the band minimum S21 at typical is 16.9 dB against 18.0 dB on the schematic with the estimates, so the extraction costs about 1 dB. The drawn returns (below) cost far more. With them the band minimum S21 at typical is 11.3 dB extracted and 12.8 dB on the schematic with the estimates. Most of it is the supply decoupler's return, which falls from the 10 pH that the networks were tuned with to 1 pH. With only that return put back to 10 pH the schematic gives 17.4 dB. The networks were then retuned on the extracted cells with the drawn returns and the monitor in the loop (see Gain over corners), and the band minimum S21 at typical is 20.46 dB in the CI run of dcecfcf. With MN1 retuned around a 98 pH feed stub it is 20.82 dB (``signoff sim signoff/fielna.toml sparam --corner tt --samples 0 -j 2`` on 653d59a, bias cell on its schematic).

Return and CB-base inductance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts no inductance, so the layout script records each return and the CB-base path as it draws them, segment by segment, and ``make inductance`` turns them into an estimate. Each segment is taken as a flat strip of its drawn length and width with a uniform current, and its partial self-inductance is Neumann's formula for two parallel filaments averaged over the width. For a long strip this is Grover's L = (mu0 l / 2 pi) (ln(2 l / w) + 1/2). A climb through cuts is a strip as tall as the dielectrics that it crosses in the kit's typical stack, and as wide as its pad. Segments add in series, and the mutual inductance between them is left out. The figures are the same in both cells.

The top netlist (subcircuit stage_returns) carries each return as the drawn estimate plus an allowance for the way from its pin to the ground plane of the level above, which is not drawn yet. We take that way as a stack of cuts as wide as the pin from the pin's own metal up to TopMetal2, the longest climb the plane can ask for. That is 8.2 um by 12.25 um from the Metal3 emitter pin (2 pH), 6.1 um by 21.2 um from a Metal5 plate edge (1 pH) and 10.2 um by 2 um from the Metal1 end of R_damp (6 pH). A sideways run at the level above is not in the allowance, and the stability margin bench takes every value 1.5 times higher.

============================ ===================================== ========= ========= ===========
Path                         Drawn segments (length x width, um)   Drawn     Allowance Top netlist
                                                                   (pH)      (pH)      (pH)
============================ ===================================== ========= ========= ===========
Emitter return, to gnd_rf    plate 3.32 x 12.25                    0.47      2         2.5
CB-base path, base to cbd    strap 2.92 x 7.50, R_CB 2.00 x 5.96,  2.42      none      2.4
                             climb to TopMetal1 5.35 x 5.96,
                             tab 2.48 x 5.96
Base decouplers, to gnd_cb   pin on the joint of the bottom plates 0         1         1
Supply decoupler, to gnd_sup pin on the bottom plate's edge        0         1         1
Feed decoupler, to gnd_feed  drop 3.03 x 1.96, climb 4.01 x 1.96,  2.94      6         9
                             R_damp 0.90 x 1.96
============================ ===================================== ========= ========= ===========

In stage 1 the 7 pH emitter line of the top netlist (stage1_lines) lies in series with the emitter return. It is a designed line like the networks' lines, so the stability margin bench leaves it at 7 pH and takes only the return 1.5 times higher.

Three more paths lie wholly inside the cell and are simulated as their extracted capacitance only, without inductance. Mid is 1.74 pH from the CE collector to the CB emitter and 3.68 pH on to G (2.27 pH to the Nx = 1 G of stage 1, where the 22 pH line of the top netlist takes the place of the first path). The G base to its decoupler is 5.36 pH (7.41 pH in stage 1, where the vgain run is longer), against 2.42 pH for the CB base. The G collector to the supply decoupler is 6.98 pH (5.24 pH in stage 1).

Bias cell layout
----------------

The bias cell is drawn in Magic by ``layout/bias.tcl`` from the kit's PCells, which ``layout/devices.py`` writes from ``cells/bias.spice``, so every device size comes from the netlist and a changed value redraws with ``make layout``. The devices sit in horizontal bands. A MOS band hangs its devices from one line at the top of their active areas, with the gate straps above that line, a well or substrate tie strip above the straps, and the bulk track on top of the strip. An NMOS device whose active area reaches more than 19 um below that strip (the error amplifier's input pair, 25 um fingers, and the monitor's xmon_a, one 20 um finger) gets a second substrate tie strip under it, along the gnd track of the channel below, broken where a stub to a lower track passes. The kit's latch-up rule LU.b (SG13G2 layout rules, section 7.2) allows 20 um from any part of N+ active to a substrate tie, and 1 um is kept in hand. Sources and drains drop to Metal2 tracks in a channel under the band and gates rise to tracks in a channel over it. Every track runs to the right, where each net that crosses bands, and each port, has a Metal3 spine. Spines whose spans do not overlap share a column. The ports are labelled at the top ends of their spines.

.. figure:: img/bias.png

   The bias cell, drawn by ``make images`` from the built GDS: the DAC array at the bottom, the error amplifier's input pair in the middle, the sense array at the top and the spine field at the right.

Each group of the netlist is placed by one procedure, which adds its devices to the bands it uses (group_dac, group_reference, group_logic, group_buffer, group_compensation, group_vcas, group_clamps, group_replica, group_servo, group_error_amp, group_hold, group_monitor). A device that no group places stops the build with its name, so a device added to the netlist, for example to the servo's hold logic, must be given a place. The hold logic is picked by name (xih, xis, xh and xvpc), so a new gate of that family joins its bands by itself.

From the bottom up, the cell holds:

- the DAC array, with the monitor's copy DAC beside its middle rows so that it sees the same gradients,
- the line driver with the control inverters and trim switches,
- the PMOS band of the reference, its copies, the replica's DAC-copy diode and clamps, and the NMOS band of the copy lines, the kick devices and the DAC copy's pull on the replica base, each with the VCAS ceiling's devices at its left end,
- the servo's NMOS band (DAC copy, the replica's DAC copy, tail, mirror, steering pair, hold logic, the monitor's copy diodes and the push gate's refresh switch) and PMOS band (fold cascodes, the monitor's push mirror with its power-down switch and the steer lines' pull-ups, hold logic),
- four rows of the error amplifier's input pair,
- four bands of long rppd laid along the band (the two fold tops side by side, the cascode bias top with the kick resistor, and the power-on and hold resistors),
- the MIMs and the shorter resistors,
- the base-current buffer loop in short bands of its own at the right end (buffer PMOS and NMOS, the HBTs of the replica, the VCAS stack and the monitor, R_B and the zero resistor), so that its nodes reach the spines in a few um, with the monitor's sink mirror, the refresh switch of its gate and the refresh delay at the left end of the buffer NMOS band,
- the sense array, at the top next to the vcc and vstage pins.

The DAC is an array of 5 by 9 units inside a ring of dummy units, all tied to VCC. Bit 0 takes the centre, and every other bit takes pairs of units placed point-symmetrically about it, so the centroid of each bit is the centre of the array. The pairs of each bit are picked one at a time as far as possible from the units that bit already holds, less half their distance from the centre, so that no bit ends up along one edge. The 29 fixed units are odd in number, so one fixed unit has a dummy as its mirror. The layout script prints the array (top row first, F fixed, D dummy):

.. code-block:: text

   D F F F F 3 2 F F
   3 2 F F 3 F F 1 F
   F F F 3 0 3 F F F
   F 1 F F 3 F F 2 3
   F F 2 3 F F F F F

The sense and reference rsil units of the servo form one array of 5 by 7 inside a ring of dummy units tied to ground. Each column holds one sense unit (S), on rows chosen so that the sense units are point-symmetric about the centre of the array, and the reference chain (R) runs through the other slots row by row, turning at each end. A sense unit therefore has reference units on every side, and the two groups share one centroid. The script prints the array, top row first:

.. code-block:: text

   R R R R S R R
   R S R R R R S
   R R R S R R R
   S R R R R S R
   R R S R R R R

The stages' summed current (about 20 mA) comes in at the vcc pin, runs down the vcc spine to the sense rows, through the seven sense units, and back up the vstage spine to its pin. The sense units' ends are strapped over their full 10 um width onto 6 um Metal2 tracks, and the vcc and vstage spines are 10 um of Metal3 with Metal4 over them. The current density in these straps is not checked by any run, so they should be measured against the kit's rule before tape-out.

One side of the input pair (1600u/5u, 64 fingers) would be one very wide PCell, so the Makefile asks ``layout/devices.py`` for sixteen PCells a side (100u/5u, four fingers each). LVS merges them into the one instance of the netlist, as it merges the fingers of every device, so the schematic keeps its single instance. The pieces sit in four rows of A B B A A B B A and B A A B B A A B with a dummy NMOS at each end of a row, so both sides share one centroid.

The reference diodes and their copies are placed A B B A between dummy PMOS, the NMOS copy sits in the middle of the four line-driver NMOS, and the reference unit of the DAC copy sits in the middle of its four diodes, between dummy NMOS. The seven R_B units of the replica are in one row between dummy resistors. The replica HBTs sit side by side between dummy HBTs, in the middle of the cell, about 110 um from the sense array and 320 um from the DAC, which both dissipate. The monitor's HBTs are in the same band, at its far end. Every dummy has all its terminals on one supply, so LVS drops it and the schematic carries none.

The cell is 258,940 um2 (bounding box), against a budget of 260,000 um2 (``signoff run signoff/bias.toml`` on commits 7decfb8 and 1352291; the second tie strips of 1352291 lie inside the channels and add no area). It was 259,825 um2 before the servo's change, which added about 1.4 um of height to the NMOS mirror band, and the fold tops at half their length now share one band, which took 7.5 um off. The VCAS ceiling's tracks made the two mirror bands 5.6 um taller, so the vstage decoupler is drawn 56.3 by 44.4 um instead of square, which takes the same off the MIM band.

Several nodes mattered on the extraction. Most of the buffer loop's lost margin came from 9.4 fF of coupling between ndrv and rbase, which a 1.6 um clearance around ndrv removed, and the loop holds 62.9 to 104.5 degrees at the five corners on the extraction (``signoff sim signoff/fielna.toml bias_loop --samples 0`` with the bias cell's layout key, commit 16c2f0a). The iref line's wiring sets the wake-up time, so its spine keeps 1.6 um from its neighbours too, and so does the servo spine, whose neighbours swing by a volt at release. The monitor's reading node runs at 0.04 to 0.5 uA, so its reader, first copy, clamp and kick sit at the right ends of the buffer bands just under the HBT band, which keeps the node to 46 fF. The gain-control lines g1 to g3 still run side by side on their port spines. With the sinks in the buffer band the spines start at the servo PMOS band, about 590 um long instead of about 700 um, and with the returns at 1.5 times their coupling took stage 1's mu at fast_hot to 0.983 on the layout of commit 16c2f0a. With today's stage cells the same bench reads 0.971 on that layout (commit 4626e8f) and 0.956 on the layout of commit a0736a0 (stage 1, code 15, G set; 1.012 with G at its largest loss), both from ``signoff sim signoff/fielna.toml stability_margin --corner fast_hot --samples 0`` with the bias cell's layout key. The sinks' move into the buffer band costs most of the difference, since a trial with them back in the copy band read 0.966 but drew the cell 260,739 um2 (see the failure notes). With the 1 kohm steer feeds of the stage cells the row holds on this layout, 1.0121 at fast_hot and 1.0098 at worst (CI run of d8748c5, reduced extraction). On the extraction of commit a0736a0 the buffer loop holds 67.7 degrees at fast_cold, the servo loop 57.7 to 74.0 degrees at fast_cold, tt and slow_hot, stability (returns at their estimate) reads 1.012 at fast_hot, and the power-down current at 85 C and 2.1 V is 0.26 uA at slow_cold (``signoff sim`` of bias_loop, servo_loop, stability and sleep at those corners, with the layout key).

Magic keeps every finger of the bias cell as a device of its own (686 MOS and 1743 capacitors against 163 instances in the schematic), and on that netlist loading the matrix takes most of every time point. The amplifier therefore simulates a reduced extraction, which ``make reduced`` builds from the GDS with ``signoff extract signoff/bias.toml bias`` and ``layout/reduction.py`` into build/reduced/bias.spice. The reduction merges the parallel fingers of each device, those on the same nets (drain and source either way round) with the same model and length, into one device of the summed width and finger count, with the junction areas and perimeters summed on the side where they belong. Each device then keeps the mismatch draw of its whole gate, as in the schematic, where the kit scales the sigma with the gate area. Note that the 29 fixed DAC units share their nets and become one device too, whose sigma is that of the 29 units together. Shorted dummies, with every terminal on one net, and capacitors under 0.1 fF are dropped, and every other line is kept as Magic wrote it. Any line that the script cannot read stops the build. On the layout of commit 4626e8f it leaves 118 MOS of 686 (it drops 144 shorted dummies, 110 of them MOS) and 1077 of 1743 capacitors, with 99.8 % of the capacitance. signoff matches the reduced netlist against the schematic and against Magic's capacitance in every run.

The reduced and the full extraction give the same figures (``signoff sim signoff/fielna.toml BENCH --corner CORNER --samples 0`` on commit e4cb0b0, and the same with the bias cell's ``extracted`` key removed). The CPU times are those of the whole ``signoff sim`` call, which includes about 5 s of extraction and matching.

================ ========== ============================ ============ ============ ========== ==========
Bench            Corner     Figure                       Full         Reduced      CPU full   CPU reduced
================ ========== ============================ ============ ============ ========== ==========
headroom         tt         vce_cb_max_v at 2.1 V        0.93328      0.93328      44 s       12 s
bias_loop        tt         pm_deg                       78.537       78.561       25 s       11 s
wake             tt         settle_ns, gain_settle_ns    111.5, 614.0 111.3, 615.1 48 s       12 s
wake             slow_cold  settle_ns, gain_settle_ns    188.2, 598.1 187.5, 600.2 49 s       13 s
sparam           tt         s21_min_db at 0.85, 1.15     21.044,      21.043,      186 s      32 s
                                                         21.048       21.048
servo_loop       tt         pm_deg                       65.793       65.626       21 s       11 s
stability        fast_cold  mu_min                       1.0099       1.0099       290 s      51 s
stability_margin fast_hot   mu_min                       0.97176      0.97292      352 s      48 s
amplify          tt         gain_db                      29.037       29.236       160 s      28 s
================ ========== ============================ ============ ============ ========== ==========

In the sparam runs the noise figure, S11 and the two spreads agree within 0.001 dB, and the 16 readings of the tester's trim sweep within 0.0001 mA. The amplify figure differs by 0.2 dB because the tone 200 ns after release meets G while it is still moving (see "Power-down"), so a shift of a nanosecond in the wake-up moves it.

The headroom bench reads the branch currents that an extraction keeps: the iref pin through a 0 V source, the DAC copy from the drop across its reference units, and the replica, VCAS stack and monitor from their HBTs. The MOS-only branches are printed together.

Run time
--------

CI must finish within 30 minutes on 8 cores with every cell extracted. A whole run of the amplifier's configuration holds 36 sparam calls (the eight corners at both ends of the reference spread, and ten mismatch samples at each end at tt), 28 trim_dac calls (the eight corners and 20 samples at tt), 24 wake calls (the eight corners at their own reference and at both ends of its spread), eight calls each of amplify, stability, stability_margin, wake_first, sleep, headroom, bias_loop and servo_loop, four of ceiling_loop, one power call, and the eight sleep runs of the power-down fault. Each sparam, amplify and wake call sweeps the trim of its own part once, and trim_dac steps through the codes in one transient of 10.4 us. An amplify call also runs the first release after a power-on with PD high, one transient more.

The table gives the CPU time in seconds of one ``signoff sim signoff/fielna.toml BENCH --corner CORNER --samples 0 -j 1`` call on commit e4cb0b0, with the reduced bias extraction. A sparam call covers both ends of the reference spread, and a sleep call its one point at 85 C and 2.1 V. Every call includes about 5 s of signoff's own extraction and matching (a sleep call took 6.2 s, of which its ngspice run was 0.9 s), which a whole run spends once. The machine was shared, at a load average of 3 to 4 on 8 cores.

================ ====== ========== ========= ========= =========
Bench            tt     slow_cold  slow_hot  fast_hot  fast_cold
================ ====== ========== ========= ========= =========
sparam           32.3   30.5       37.2      35.5      35.6
amplify          27.8   29.4       27.8      28.7      32.6
stability        39.9   52.9       54.4      54.9      50.9
stability_margin 47.8   49.5       40.8      47.9      47.7
trim_dac         11.4   13.9       12.6      13.8      13.1
wake             12.1   10.9       10.3      11.3      11.5
headroom         11.5   10.3       9.8       11.2      9.8
bias_loop        10.6   15.7       10.6      8.6       7.3
servo_loop       11.1   12.1       9.4       9.4       9.4
sleep            6.2    6.2        5.9       6.2       5.9
power            7.6
================ ====== ========== ========= ========= =========

With 5 s taken off each call, the benches of a whole run add up to about 22 CPU minutes: sparam 7.4 (the 20 samples at about 15 s each), stability 3.8, stability_margin 3.5, trim_dac 2.7 (the samples at about 6 s each), amplify 2.0, and the rest 2.4 together. The bias cell's own configuration took 68 s of CPU (``signoff run signoff/bias.toml -j 2``), DRC, LVS and its fault included. These are estimates from single calls. The CI run of commit 96782a9 took 154 CPU minutes for benches that would take about 35 minutes by this estimate (the bias cell's schematic costs about what its reduced extraction costs, see below), so CPU time under CI's full load and CI's other steps weigh heavily, and only a whole CI run can confirm the budget. The whole run of the amplifier's configuration on a537d71 (``signoff run signoff/fielna.toml``, seven corners, every cell extracted) took 7 min 3 s of wall time and 49 CPU minutes on 8 cores. With the first release after a power-on with PD high (wake_first and the second transient of each amplify call) its rows took 464 s on 2804572, where the amplify calls reported 68 to 90 s of ngspice CPU time each (79.9 s at tt, against 63.0 s in the CI run of caa2ad7). With tt_hot as an eighth corner the whole run on c22d63e took 8 min 9 s of wall time and 61 CPU minutes, and its rows 472 s. The wake bench now trims each part and runs at both ends of the reference spread besides the corner's own, 24 calls of about 45 s, and the whole run on 7decfb8 took 10 min 20 s of wall time and 78 CPU minutes.

The reduced extraction costs about what the schematic did. On the schematic a sparam call at tt took 29.3 s and an amplify call 31.6 s, against 32.3 s and 27.8 s on the reduced extraction, and on Magic's full extraction the same calls took 186 s and 160 s. The fixed trim target saved one trim sweep in each sparam and amplify call: at slow_cold the production code of commit 4626e8f took 45.6 s for a sparam call and 34.2 s for an amplify call on the reduced extraction, against 30.5 s and 29.4 s now, with the same figures and codes. A trim_dac call of 16 transients of 1.5 us took 32.9 s at tt against 11.4 to 14.5 s for the stepped transient.
