Design failures
===============

Each failure met while designing, with its cause and its fix. Figures that describe a failure come from scratch ngspice runs of the cells and benches as they stood at the time, which are not kept in the project, and are on the schematic unless the note speaks of a drawn cell. The figures of the rows as they stand now are in the datasheet, with the run that made them.

Emitter bypass made the stages unstable below the band
-------------------------------------------------------

The first stage cells had their emitter degeneration resistor R_E bypassed to the RF ground by a MIM capacitor. Below the series resonance of that capacitor with the ground-return inductance the emitter looks capacitive, and a capacitive emitter reflects into the base as a negative resistance of about -ωT R_E² C_E (a few hundred ohms for 12.6 ohm and 0.8 pF). The stages then showed mu well below 1 between about 5 and 50 GHz.

Fix: R_E was first left unbypassed, which cost about 4 dB of chain gain at typical (S21 11 dB against 15 dB with R_E shorted, the networks unchanged). Together with the next failure this removed R_E altogether. The emitter now goes straight to the cell's RF ground pin, and the stage-1 base-feed decoupler is damped by a series rsil resistor so that the base never sees a lossless termination below the band.

Emitter degeneration buys less matching than estimated
-------------------------------------------------------

R_E was sized on the hand estimate that a 10 % area draw moves VBE by VT ln(1.1), about 2.5 mV, against the drop across R_E. A simulation of two stage devices with areas 1.0 and 1.1 on one base voltage gives a current ratio of 1.100 with no R_E, 1.075 with 4 ohm, 1.060 with 8 ohm and 1.048 with 12.6 ohm. The kit's area draw also scales the device's own emitter, base and collector resistances, and at the stage's current density those drops are larger than VT, so they follow the draw instead of absorbing it.

Fix: none that is cheap. Halving the spread cost about 4 dB of chain gain, so R_E was removed from the stages and from the replica. The summed stage current then spreads by about 11.5 % sigma over mismatch, and regulating that sum against the DAC current (second design review, case A2) is the fix. It is not built yet and stands in signoff/pending.

One RF ground pin a cell made stages 2 and 3 unstable
-----------------------------------------------------

With the emitter, the feed decoupler and the supply decoupler of a stage all returning through one lumped inductor, the decouplers and the supply feed resonated with that shared return, and stages 2 and 3 showed mu below 1 between 90 and 110 GHz.

Fix: each stage cell brings out three RF ground pins (emitter and CB-base decoupler, base-feed decoupler, supply decoupler and load), each with its own return inductance in the top netlist. A few ohms of rsil in each supply feed damp what remains of the resonance.

The CB-base decoupler on the emitter's return made gain follow device speed
---------------------------------------------------------------------------

With the CB-base decoupler and the CE emitter on one 10 pH return, the return coupled the CB base to the emitter. A bare stage showed S12 of -18 dB and an MSG of 11.2 dB at 145 GHz, the chain was not unconditionally stable at fast_cold (mu 0.37 at 148 GHz) and S21 at typical reached only 17.3 dB after a retune for gain.

Fix: the CB-base decoupler has a return pin of its own (gnd_cb), with its own 10 pH estimate. A bare stage then shows an MSG of 15.0 dB. After a retune S21 at typical is 18.5 to 19.1 dB, and mu stays above 1 at typical and at fast_cold (1.31 in band at fast_cold).

Gain collapses at slow_hot
--------------------------

After trim, S21 at 145 GHz is 6.5 dB at slow_hot against 18.6 dB at typical, and the band minimum is 1.4 dB. The operating point is sound (stage currents within 1 % of typical), and the networks are not detuned (the stage peaks move by about 5 GHz). The device is slow: with the wcs HBT library and a junction near 100 C, fT at the stage's bias falls from 333 to 240 GHz and fmax from 414 to 262 GHz, and each stage's available gain at 145 GHz falls by about 5 dB. Set back to typical one at a time, the HBT library alone recovers 9.1 dB and 27 C alone 4.4 dB, and both together all of it. Gain barely moves with trim code at slow_hot (5.5 to 6.5 dB from code 0 to 15), because the stages already sit at the peak of fT. A smaller part comes from VCAS, which drops 0.28 V below VCC at slow_hot and forward-biases the CE base-collector junction by 0.16 V, which costs about 1 dB.

Fix: the stages are now designed for the slow, hot device and a gain control takes the excess out at the faster corners (see the next notes and the design notes, "Gain over corners"). VCAS comes from two VBEs of a small stack, so it no longer falls with the supply.

The noise figure at slow_hot, try by try
----------------------------------------

The noise figure must stay at or under 8.5 dB from 135 to 160 GHz at every corner. At slow_hot it has missed in every design so far, and the three tries below are the records that the locked row carries. Each figure is the highest noise figure in band after trim, with the reference at 0.85 of nominal.

.. list-table::
   :header-rows: 1

   * - Try
     - Design
     - NF at slow_hot (dB)
     - Run
   * - 1
     - First cut, every stage stabilised by a fixed resistive loss
     - 14.89
     - CI run of 1774f88
   * - 2
     - Stages designed for the slow, hot device, with the speed monitor and a gain control in every stage (see "Gain collapses at slow_hot" above)
     - 11.1
     - sparam bench on the schematic stage cells, before they were drawn (the run is not kept)
   * - 3
     - Networks retuned on the extracted stage cells, weighted for noise
     - 11.18
     - CI runs of 4b19a5d and 96782a9

The floor is the slow device itself. The design review (finding 24) fitted the two-port noise parameters of the bare npn13G2 cascode, with no returns and ideal bias, from a sweep of source impedance, with wcs HBTs at 85 C. Its minimum noise figure at 160 GHz is 7.86 dB at best over Nx = 4 to 10 and 6.5 to 9 mA, and 8.25 dB for the Nx = 4 device at 6.5 mA that the stages use (7.16 dB at 145 GHz). The second stage adds about 0.7 dB behind a first stage with about 9 dB of available gain. So the chain sits at the 8.5 dB limit before any return, line or matching loss is counted. At typical the same fit gives 4.86 dB at best, and the chain reaches 7.43 dB there, which leaves about 2.5 dB for the embedding. The fit was made in that review and was not run again here. In our own scratch sweep of source impedance, stage 1 alone with its drawn returns has at least 7.4 dB at 145 GHz at slow_hot.

No fix is planned for slow_hot. The row stays printed as unmet with its best figure, and the noise at the other corners is the design's to improve. The stage 1 lines that met the row at the typical process at 85 C (see "The noise figure at the typical process at 85 C") also take slow_hot to 10.92 dB, the best figure so far (``signoff run signoff/fielna.toml`` on c22d63e).

Breakpoints collapsed the amplify transient
-------------------------------------------

The amplify bench first put breakpoints every sixteenth of a period over the tone's last 1.5 ns, through a PWL source on an idle node. At the first breakpoint the step fell to 1e-23 s at the replica's common-base device and the run stopped with "timestep too small".

Fix: the amplify transient has no maximum step and no breakpoints. Its truncation-error control takes about 30 points a period once the tone starts (0.23 ps steps at typical), and the gain reduction refuses a record with fewer than 8 points a period. The tone lasts 1 ns, and the run takes about 45 s of CPU time on an idle core.

Loop gain negative at DC at fast_cold
-------------------------------------

At fast_cold the bias_loop bench reads a loop gain of about -2.4e4 at DC, whose phase climbs from -180 to -90 degrees by 100 kHz, and the reduction refuses to give a phase margin. The same deck with self-heating switched off in every npn13G2 (a scratch copy) reads +1.0e4 at DC and 70.2 degrees at 195 MHz. At -20 C a device held at a fixed base voltage is electrothermally unstable: its current rises with junction temperature faster than the thermal resistance can shed the extra power. With the loop opened for Tian's method the replica is such a device, so the opened loop has a pole in the right half-plane, and a negative DC loop gain is what a stable closed loop then shows. The closed loop starts and settles at fast_cold (wake in 70 ns, trim step and span met).

Fix: the phase-margin reduction accepts a loop gain that starts on the negative real axis only when the Nyquist plot of T circles -1 exactly once counter-clockwise, which is the stable closed loop of an opened loop with one unstable pole. A regenerative loop circles it clockwise and is still refused. At fast_cold the margin is then 70.5 degrees at 194 MHz, close to the 70.2 degrees that the deck gives with self-heating off.

Gain control as an NMOS shunt cost 2 dB a stage when off
--------------------------------------------------------

The first gain control G was an sg13_hv NMOS from each stage output to the supply return, behind the load's DC block, with its gate on the control line. A 14 um device shunts about 100 ohm at 145 GHz with 2.1 V on its gate, which is the range the fast corners need, but off it still shunts 1.05 to 1.3 kohm, and its off loss grows with width (about 14.5 kohm um). At slow_hot the stage's own output resistance is high, so the off device alone took the available gain of one stage from 10.5 to 8.3 dB, and 6 to 7 dB over the chain where there is none to spare. The loss is in the device's gate and channel network: a larger gate resistor did not remove it.

Fix: G steers current instead. An npn13G2 beside the CB device takes part of the CE current from the midpoint into the supply when its base rises above VCAS. The midpoint is a node of a few ohms, so the off device costs about 0.5 dB a stage, and the supply current does not change with the setting. Scratch runs of one stage with the old networks.

The steer bases had no headroom for a push from VCC
----------------------------------------------------

The monitor first fed one shared line to all three steer bases through a 50 kohm level shift, and a PMOS copy pushed its current into that line. The three steer bases draw up to about 15 uA between them, which moved the line by hundreds of mV, and the line sits only 0.1 to 0.13 V below VCC once VCAS comes from the two-VBE stack (0.09 V at slow_cold). The push PMOS left saturation, and at fast_cold the offset of the steer bases stopped at about +0.05 V, where the chain needed about +0.09 V.

Fix: each stage has its own 10 kohm from VCAS to its steer base inside the cell, and the monitor drives each with its own current. The push devices are wide (40u/1u), and stages 2 and 3 steer with an Nx = 4 device, so that the offset they need stays under about +0.05 V. Scratch chain runs at the grid of HBT corner and temperature.

The monitor read ten times the real beta at -20 C
-------------------------------------------------

With the monitor device's collector on VCC it sat at about 1.6 V of VCE, where weak avalanche feeds back into the base. The base current it read gave a beta of 22000 at bcs and -20 C, against about 2200 at a stage's VCE.

Fix: the monitor device sits under a cascode on VCAS, so its VCE is 0.67 to 0.86 V, close to the stage CE device's. Its beta then follows the stage's (2224 at bcs and -20 C, 319 at wcs and 85 C).

The monitor's emitter sink ran out of headroom at 1.9 V
-------------------------------------------------------

The base current was read by a 10u/20u PMOS diode at about 0.1 uA, whose VSG (about 0.9 V) put the emitter near 0.1 V at 1.9 V and -20 C. The emitter sink then left saturation, the emitter current fell, and the monitor read a faster device than it had. At the slow_cold corner the steer offset was +0.047 V against +0.009 V at the same HBT corner and temperature at 2.0 V, and the trimmed S21 at 145 GHz fell 3.7 dB below typical.

Fix: the reading diode is wide and short (10u/2u, weakly inverted, about 0.3 V lower VSG), the copy gain is split between a PMOS and an NMOS mirror, and the emitter sink is 64u/2u.

Steering in stage 1 raised the noise figure
-------------------------------------------

With the same push on all three stages, stage 1 took a third of the gain reduction. Its lower gain let the later stages' noise through, and at typical the noise figure rose from 7.0 dB with G off to 8.4 dB with G set by the monitor (8.9 dB at slow_cold). Scratch chain runs.

Fix: stage 1 gets 0.4 of the push, and stages 2 and 3 take most of the gain out. The noise figure at typical is then about 7.3 dB, and 7.9 dB at slow_cold. Stage 1 keeps a G of its own (Nx = 1), because the full-loss state must hold mu above 1 at fast_cold.

The wake bench ended before the servo had settled
-------------------------------------------------

The wake bench released power-down 80 ns after power-on and ended 400 ns later. After release the supply current sat at about 10.5 mA for several hundred ns before it rose to its final 21.9 mA, and the bench, which ended on that plateau, read it as settled and reported 70 ns. A run to 3 us showed the rise and a settling time of 755 ns.

Fix of the bench: power-down is released 3 us after power-on and the record runs 1 us past it, so the plateau shows. The circuit is not fixed yet: the replica runs from the iref line, so after release the inner loop brings the stages to the replica's current, and the servo, whose bandwidth is about 1 MHz, has to supply the rest. The wake row stands in signoff/pending.

The servo stayed dead after power-on
------------------------------------

Every trim code read 8.3 mA, because the error amplifier's cascode gate bias rose with vcc at power-on and took about 300 ns to come back down, while the servo was already released.

Fix: a faster cascode bias, an NMOS diode pull-down switched by pdb, and a power-on RC that stretches the servo hold to about 100 ns.

The servo had a DC loop gain of 7
---------------------------------

The servo loop bench read 84 degrees at 0.75 MHz, but a DC loop gain of only 6.9. The cascodes of the folded amplifier sat at the edge of saturation (2.2 uS of output conductance), because the long NMOS mirror held its node at 1.28 V.

Fix: a mirror with a lower VGS. The DC loop gain is now 120 to 150.

The servo started far from its balance after power-down
--------------------------------------------------------

The replica runs at a quarter of the stage density, where its beta is higher and its ohmic drops are smaller, so a matched base drop of VT ln 4 left the servo's balance point spread by 0.11 V over the corners, and up to about 60 % of start error at wake-up.

Fix: 78 ohm of rsil in the replica's emitter, a 58 kohm base chain and 0.5 uA fed into the replica base. The balance point now spreads from -11 to +15 mV. The wake row is still missed (see "The wake bench ended before the servo had settled").

The current dipped after the servo hold
---------------------------------------

After the hold the supply current fell by 20 to 37 %, because the DAC line (about 30 pF of gates on twice IREF) and the amplifier's tail settled slowly.

Fix: two more line copies and four times the tail current during the hold.

Parked cascode gates drew 90 uA in power-down
---------------------------------------------

Parking the error amplifier's PMOS cascode gates at ground in power-down would have opened a path of about 90 uA from vcc through the rppd tops. This was found by reading the netlist, before any run showed it.

Fix: the gates are parked at vcc. The power-down current is 0.05 to 0.14 uA.

The trim rows read an unsettled servo
-------------------------------------

With 400 ns transients the trim bench read the stage current before the servo had settled (step 3.02 % at tt, spans 15.6 and 16.7 % at slow_hot).

Fix: the trim, power and headroom benches run 1.5 us, and the trim sweep holds each code for 600 ns.

The CE junction of the first VCAS was forward biased at typical
---------------------------------------------------------------

The first two-VBE VCAS left the CE collector-base junction 0.07 to 0.27 V forward at 2.1 V, and still 0.043 V forward at slow_hot and 1.9 V after a first change.

Fix: 1.6 kohm under the stack and 220 ohm above it. The junction is 0.084 V forward at slow_cold and 1.9 V, and reverse biased at slow_hot.

The extracted bias cell failed its operating point
--------------------------------------------------

On the extracted bias cell the loop bench at fast_cold and the small-signal run of the typical part failed their operating point (gmin and source stepping both failed, and one run ended in NaN).

Fix: ``.nodeset`` lines that start the operating point near the running bias. The schematic results are the same with and without them.

The drawn bias cell outgrew its area budget
-------------------------------------------

The first layout of the netlist with the wake-up kick and the second copy line passed DRC and LVS but came to 304,050 um2 (``signoff run signoff/bias.toml``) against the budget of 260,000 um2. The new hold RC put a 160 um rppd upright in the passives band, which took that band to 187 um in height, and the wider, shorter input pair (1600u/5u a side, eight pieces of 200u) made its rows 263 um wide.

Fix: the hold and kick resistors lie along the long-resistor bands, each side of the pair is drawn as sixteen pieces of 100u in rows of A B B A A B B A and B A A B B A A B, and the Metal3 spines are 0.4 um on a 0.8 um pitch. The same run then read 254,634 um2, and 257,500 um2 once the iref spine was given room (see the wake note below).

The buffer loop lost its margin on the extracted bias cell
----------------------------------------------------------

With the extracted bias cell the bias_loop bench kept 1.0 degree of phase margin at fast_cold, against 54 on the schematic. The loop nodes (sense, ndrv, rbase, comp, zero) sat in the mirror bands, the passives band and the HBT band, and met on Metal3 spines 150 to 330 um long, with 140 to 300 fF each.

The loop's devices were first gathered into bands of their own beside the HBT band, at the right end where the spines are, which brought those nodes to 40 to 90 fF and the margin to 40.1 degrees. What was left came from coupling rather than from load. Scratch runs on the extracted netlist, with one capacitor at a time removed, showed that the 9.4 fF between ndrv and rbase alone cost 11 degrees (51.4 degrees without it), while all of ndrv's 19 fF to ground cost 1. Both nets had tracks side by side in the same channels, 0.4 um apart, and rbase is fed through the 58 kohm of R_B, so a few fF are enough to move it.

Fix: ndrv is drawn with 1.6 um of clearance on each side of its tracks and its spine, which takes its coupling to rbase to 2 fF. ``signoff sim signoff/fielna.toml bias_loop`` at the five corners then reads 50.6 to 101.5 degrees on the extracted cell (fast_cold lowest) and 63.2 to 109.0 with ``--schematic``.

The extracted loop bench failed its operating point at slow_hot
---------------------------------------------------------------

Once the loop bands moved, the bias_loop bench on the extracted cell at slow_hot failed gmin and source stepping and then the transient operating point, and was stopped after 16 minutes. The same deck on the schematic converges in seconds, and the extracted one converged before the bands moved, so the path depends on how the devices happen to be numbered.

Fix: the bench's ``.nodeset`` also starts sense, ndrv and rbase near their running values (1.15, 1.1 and 0.85 V). The operating point then converges in about 25 s and agrees with the schematic's within a millivolt.

Wake-up on the extracted bias cell took twice as long at slow_cold
------------------------------------------------------------------

With the loop bands in place, ``signoff sim signoff/fielna.toml wake`` read 185 ns at slow_cold on the extracted cell against 93 ns on the schematic (limit 200 ns). After release the supply current overshot to 48 mA and stayed there until about 70 ns, because the replica's sense node came down late and the buffer held vbias at its top. The iref line, which IREF alone pulls down at wake-up, carried 387 fF of wiring, half of it on its port spine between the trim3 and g1 spines and the rest on Metal2 tracks that ran 260 um from the mirror band to the spines. Scratch runs on the extracted netlist with the iref wiring scaled read 106 ns with none of it, 105 ns with 137 fF and 184 ns with 274 fF, so the start-up is a race whose outcome changes abruptly between the last two.

Fix, in part: the iref spine keeps 1.6 um of clearance on each side, and the mirror and servo bands are set to the right end like the loop bands, which takes the iref line to 198 fF. The extracted cell now reads 177 ns at slow_cold (128 to 138 ns at tt and fast_cold), which meets the row with 23 ns to spare. Getting below the step needs the iref line faster or the kick longer, which is left for a change of the netlist.

Drawing rules met while drawing the cells
-----------------------------------------

The first layouts of the three cells failed the kit's DRC deck in ways that a script makes easy:

- Magic placed the outer vias of the emitter plate 0.015 to 0.03 um from the metal edge (V2.c1, M3.c1 to M5.c1) and left 0.37 um of TopMetal1 around a TopVia1 where 0.42 um is needed (TV1.d). The via areas are now drawn inside the metal by a margin.
- A Tcl integer division put resistor stubs beside their heads (M1.a). Sizes are now floating point.
- One tie at the end of each MOS band left parts of the DAC and the line driver over 20 um from a tie (LU.a) and the HV tie short of NWell enclosure (NW.e1). Every MOS band now has a tie strip.
- The error amplifier's input pair (25 um fingers) and the monitor's xmon_a (one 20 um finger), hung from their bands' strips, kept the lowest 5.8 um and 0.8 um of their active areas over 20 um from a substrate tie (LU.b). The kit's deck, as the sign-off runs it, passes an N+ shape when any part of it is in reach, so only a check of every part (``make latchup``, on the layout of 6e147f4) showed the 11 parts. Such a device now gets a second strip under it.
- Abutted rppd bodies (EXTB.b) and an R_CB 0.2 um from the CB device (pSD.b) now keep 0.4 um.
- Fixed device positions overlapped once a value changed (R_sup on R_G, then a capacitor row into the devices), which LVS caught as shorts, and in stage 1 the supply decoupler ran under the vgain wire. Every device is now placed from its neighbours' outlines.

The trimmed S21 spread, try by try
----------------------------------

The row asks S21 at 145 GHz within 2.5 dB of the trimmed typical value at every corner and both ends of the reference spread. Each try below gives the distance from typical at 0.85 and 1.15 of the nominal reference, in dB, from ``signoff sim signoff/fielna.toml sparam --corner CORNER --samples 0`` on the commit named.

.. list-table::
   :header-rows: 1

   * - Try
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - 1: monitor on the first-cut bias, one push for all stages, Nx = 2 steering (a753240)
     - 0.45, 0.08
     - 1.71, 2.12
     - 0.01, 0.67
     - 1.48, 0.03
     - 4.55, 1.31
   * - 2: servo and two-VBE VCAS, Nx = 4 steering in stages 2 and 3, stage 1 at 0.4 of the push
     - 0.13, 0.15
     - 1.34, 1.33
     - 0.09, 0.10
     - 1.47, 1.75
     - 0.94, 1.29
   * - 3: networks retuned with the monitor in the loop over five corners (1b5027b)
     - 0.12, 0.14
     - 1.70, 1.70
     - 0.74, 0.74
     - 0.72, 0.98
     - 1.29, 1.00
   * - 4: drawn stage cells (extracted) and drawn returns, networks retuned on them
     - 0.11, 0.12
     - 2.26, 2.28
     - 0.15, 0.14
     - 0.04, 0.28
     - 2.66, 2.43
   * - 5: as 4, base-current gain of the map 215 instead of 200 (dcecfcf, CI run)
     - 0.11, 0.12
     - 2.27, 2.29
     - 0.84, 0.83
     - 0.11, 0.35
     - 2.20, 1.97

Tries 1 to 3 are on the schematic, and tries 4 and 5 on the extracted stage cells. Try 1 missed at fast_cold, because the monitor's emitter sink ran out of headroom at 1.9 V and the push out of headroom near VCC (see the notes above). Tries 2 and 3 met the row. Try 4 missed at fast_cold by 0.16 dB. The extracted midpoint carries 8.7 to 10.5 fF against the 5 fF estimate, and the drawn supply-decoupler return is 1 pH against the 10 pH the networks had been tuned with, so the networks were retuned, and the map, chosen on the grid, then left the fast, cold device high. In try 5 the map's base-current gain was raised, so that G takes less out at the typical and slow points, which brings the fast and slow corners closer to typical, and the row is met (2.29 dB at slow_cold). Try 5 is from the CI run of dcecfcf, with the stage cells extracted and the bias cell on its schematic.

What limits the row is the monitor's map at -20 C. On the grid of HBT corner and temperature, reading base current alone leaves the fast device high and the slow device low at -20 C, by 2 to 3 dB on the drawn cells. A temperature input, which the plan gives the monitor, is the fix that is not built yet.

Stage 1 lost its stability margin to the CB-base path
-----------------------------------------------------

With every return and the CB-base path at 1.5 times its estimate, stage 1 at code 15 with G as the monitor sets it showed mu of 0.992 at 144.5 GHz at tt and 0.968 at 147.9 GHz at fast_hot. That is the highest stage current the trim can reach, on the fast device. Everywhere else the lowest mu is the 1 GHz value of 1.010 to 1.019, which none of the returns moves.

In a scratch copy of the margin bench at fast_hot we set each inductor of stage_returns back to its estimate in turn and left the others at 1.5 times. The CB-base path alone brought mu to 1.083 and the CB-base decoupler's return to 1.014. The supply and feed returns, the supply feed and the next stage's feed return moved it by less than 0.005, and the emitter return at its estimate made it worse (0.925), because it degenerates the CE device. The steer base plays no part: R_steer twice as long moved mu by less than 0.001, and G off took it down to 0.71. The minimum comes from the inductive CB base, whose negative resistance at the CB emitter grows with fT.

Each try trades some of that regeneration for margin, so every one was checked on the chain as well, with the small-signal decks of the sparam bench rerun at their trimmed codes on the extracted stage cells. The table gives mu of stage 1 at fast_hot and code 15 (scratch, one stage) and the change in the band minimum of S21 and in the largest noise figure over the five corners.

.. list-table::
   :header-rows: 1

   * - Try
     - mu
     - S21 band minimum (dB)
     - NF (dB)
   * - 1: R_CB twice as long (6u x 3.2u)
     - 1.002
     - -0.22 to -0.67
     - +0.09 to +0.34 (8.68 at slow_cold)
   * - 2: CB-base decoupler 14 um instead of 20 um square
     - 1.128
     - -0.26 to -0.43
     - +0.07 to +0.10
   * - 3: CB-base path 10 % shorter, R_CB unchanged
     - 1.005
     - -0.03 to -0.05
     - +0.01 (8.505 at slow_cold)
   * - 4: R_CB 10u x 0.8u and R_steer 0.8u long, path drawn at 1.78 pH
     - 1.031
     - +0.03 to +0.51
     - -0.05 to -0.28

Tries 1 and 2 damp the base and cost gain and noise everywhere. A shorter path needs less damping, and R_CB is both a noise source and a series loss in the CB base, so try 4 shortens the path and lowers R_CB together.

Fix: R_CB in the stage 1 cell is 10u x 0.8u of rsil (1.46 ohm against 3.36 ohm), so its far end, the cbb stack and the TopMetal1 tab over it are 10 um wide. R_steer is 0.8u long (2.43 ohm), because the base decouplers sit above the taller of the two resistors and would otherwise lengthen the tab. The drawn CB-base path is then 1.78 pH against 2.42 pH, and the top netlist gives stage 1 its own value (l_cb_in, 1.8 pH). The cascode cell is unchanged. The runs below are ``signoff sim signoff/fielna.toml BENCH --corner CORNER -j 2`` with ``--samples 0`` for sparam, stage cells extracted and the bias cell on its schematic. The small-signal figures are the worse of the two reference ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - mu, 1.5 times (above 10 GHz)
     - S21 band minimum (dB)
     - NF (dB)
     - S11 (dB)
     - S21 spread at 145 GHz (dB)
   * - tt
     - 1.014 (1.075)
     - 20.49
     - 7.56
     - -8.41
     - 0.12
   * - slow_cold
     - 1.015 (1.093)
     - 17.83
     - 8.38
     - -8.94
     - 2.24
   * - slow_hot
     - 1.019 (1.082)
     - 16.52
     - 11.39
     - -10.00
     - 0.60
   * - fast_hot
     - 1.012 (1.026)
     - 20.05
     - 7.40
     - -7.96
     - 0.35
   * - fast_cold
     - 1.010 (1.068)
     - 22.36
     - 5.92
     - -7.20
     - 2.19

The stability row at the estimates keeps its 1 GHz values (1.010 to 1.019). S21 at slow_hot still misses 17 dB at the 160 GHz edge, and the noise figure at slow_hot still misses 8.5 dB.

The servo restarted from its unpowered mirror node
--------------------------------------------------

After power-down the servo hold tied the servo output to the error amplifier's mirror node, which was still at 0 V when the hold ended. The servo then slewed at about 1 V/us to its running 1.03 V, and the supply current sat near 10 mA for about 0.6 us: 530 and 628 ns at the fast corners, and still drifting 1 us after release at tt and at both slow corners (CI run of dcecfcf).

Three fixes were tried before the one that holds:

- The servo capacitor returned to the mirror node, with a 50 ns hold. Wake took 136 to 379 ns (met at tt only), and the trim span at slow_hot fell to 18.5 and 19.1 %.
- A replica at the stage density fed from a DAC copy. Wake took 126 to 193 ns at every corner, but the servo kept too little range for the trim (13.1 % up at slow_hot). Four times the steering restored the range, and wake then took 175 to 267 ns, because the DAC line needed about 90 ns to come down from vcc and the end of the hold moved the mirror node by 0.3 V.
- A transmission gate that kept the servo capacitor's charge through power-down gave 358 ns, and it cannot help the first wake-up after power-on.

Fix: the steer pair compares the servo with a fixed reference, ymid, a diode at the density of the amplifier's mirror, and the hold presets the servo capacitor to ymid. During the hold the amplifier's output is parked on its own mirror node, apart from the capacitor, so its settling cannot drag the preset. The error pair is now 1600u/5u instead of 400u/20u and weakly inverted, because the old pair's gate capacitance on the tail took several hundred ns to settle. The amplifier's tail, its cascode bias and the steer tail hang on a second copy line. For about 60 ns after release a second IREF drives the first copy line, which then pulls the DAC line down at twice its running current. The hold lasts 100 to 150 ns. With these changes wake took 77 to 104 ns at code 8 (``signoff sim signoff/fielna.toml wake``, schematic bias cell, commit 370d583).

The servo's balance moved with the trim code
--------------------------------------------

With the replica on the iref line, the servo supplied the whole trim, so its balance point sat away from ymid at the ends of the code range (46 mV at slow_cold and code 14). The amplify bench, which powers up at code 14 there, saw the current 15 % low 200 ns after release.

Fix: the replica current is a copy of the DAC current (an NMOS copy of the DAC diodes into a PMOS diode, 4 IREF at mid-scale), so the balance stays within a few mV of ymid at every code. The copy is up only about 50 ns after release, and without current the replica's buffer loop wound up and drove the stages to 56 mA. Two ways of bridging that time failed: a transmission gate that switched the replica's gate from the iref line to the copy made the operating point fail to converge at some codes, and a 10 kohm resistor in place of the second switch loaded the iref line during the kick (main fell to 8.7 dB at slow_cold). The kick now also pulls the copy's diode from the first copy line.

The speed monitor took microseconds to read
-------------------------------------------

With wake met, the transient gain of the main row was still 11.3 dB at tt, against 20.4 dB in an AC run of the same part at the same code. The tone itself settled within 0.15 ns, and trapezoidal integration gave the same figure, so the gap was in the circuit. The operating point and the transient disagreed on G: the monitor's reading node starts at vcc after power-down, and only the monitor device's base current, 0.04 to 0.5 uA, pulled it down through about 1.1 pF of mirror gates. The node took about 3 us to reach its reading, and until then G stayed at its largest loss. The bench's tone starts 200 ns after release.

Fix: the reading diode and its first copy are 5u/1u and 50u/1u instead of 10u/2u and 100u/2u, and the wake-up kick pulls about 3 uA from the reading node and pushes about 3 uA into the sink mirror's gate. The sink mirror needed three tries, because the map depends on its ratio over temperature:

- 2u/1u into 43u/1u (same ratio) read about 18 % less than the old 2u/4u into 43u/4u at tt, and after a width correction slow_cold still fell 2.75 dB below typical (row limit 2.5 dB).
- The old 4 um long mirror kept the map, but its gate node still took over 1 us to settle, so the wake bench found the steer offset drifting at the end of its record.
- Equal 2u/2u fingers, two in the diode and 43 in each sink, read within 1 % of the old mirror at tt and slow_cold and 1.6 % high at fast_cold. The trimmed S21 spread was 2.28 dB at worst (fast_cold), main read 18.6 to 27.0 dB, wake 102 to 140 ns and G settled 460 to 525 ns after release (``signoff sim signoff/fielna.toml sparam wake amplify --samples 0``, stage cells extracted, schematic bias cell, commit 8459e95).

Each 43-finger sink drew about 90 um wide, and the drawn bias cell grew to 460,000 um2 against its 260,000 um2 budget. The sinks are now 22 fingers of 4u/2u on a one-finger diode of the same size, a ratio of 22 instead of 21.5, which fits the existing bands (253,360 um2).

Operating points failed at random codes
---------------------------------------

After these changes gmin and source stepping gave up at one or two of the 32 operating points of the stability bench, and at one code of the S-parameter bench, each time at a different code when the netlist changed slightly. The decks that build a part in ``fielna/spice.py`` now carry a 1 Tohm shunt on every node, as the stability body already did, and the stability body also starts its operating point near the running bias (vbias 0.9 V, vcas 1.8 V).

After the monitor's sink mirror was redrawn, the CI run of 2c247e9 found one of the 32 operating points of the stability benches at slow_cold failing again (code 9 with G at its largest loss). Scratch runs of those 32 points at the five corners with more start values (22 bias nodes), a 10 Gohm shunt, 50 gmin and source steps, a gmin of 1e-11 and 500 iterations each still left one or two points failing somewhere. Every failure was at the largest loss, where the bench cut the monitor's outputs off and drove the steer bases from vcas plus 0.15 V through 1 kohm. The open outputs ran to a rail at the pA level, and with a 10 kohm load on them, as the stages give, codes 1 and 3 at slow_hot still failed.

Fix of the bench: the monitor's outputs see 10 kohm to vcas, and the drive is written as its Norton equivalent, 150 uA across 1 kohm from vcas, which is the same circuit without a source branch. All 32 points then converged at the five corners in both stability benches on the netlist of e55d00a and after the band-edge retune. With the monitor's layout changes merged (the netlist of 35db458), the CI run of e46aa65 found code 11 at its largest loss failing at tt, in the same way.

Second fix of the bench: where gmin and source stepping give up, the operating point now comes from ngspice's transient operating point with its sources ramped over 1 us and a run of 5 us, about a power-up and its settling. Without the ramp the transient stalls at once on the HBTs' self-heating, as the first runs showed. At tt it is used once in each bench (code 11 at the largest loss), and that point's S21 at 145 GHz, 9.13 dB, lies between codes 10 and 12 (9.07 and 9.26 dB). mu is then 1.0099 (fast_cold) to 1.0188 (slow_hot) in both benches at the five corners (``signoff sim signoff/fielna.toml stability stability_margin --samples 0``, stage cells extracted, schematic bias cell). The bench still depends on a fallback at some point somewhere, so a netlist change can again move which point needs it.

The monitor is slow on the extracted bias cell
----------------------------------------------

With the bias cell's layout key in the amplifier's configuration, the full run on the layout of commit aad96b6 (stopped during the trim mismatch samples) met the buffer loop (71 to 105 degrees) and wake at fast_cold (119 ns), but the wake bench found the steer offset still moving at the end of its 1 us record at the other four corners, and the amplify bench read 11.4 dB at tt, 9.0 dB at slow_cold, 0.7 dB at slow_hot, 12.6 dB at fast_hot and 18.4 dB at fast_cold.

The reading node bmon was the slow one. Its devices sat in three bands, the clamp and kick in the copy bands, the reader and its copy in the servo band and the HBT at the top, so bmon ran on a Metal3 spine about 440 um long and carried 152 fF of wiring, 46 fF of it to pdb and 42 fF to rcopy. Both swing by a volt or more at release. In a wake run at tt on the commit 1033953 layout, bmon rose to 2.30 V, above vcc, as pdb came up, the kick spent most of its 60 ns bringing it back, and it stood at 1.58 V when the kick ended against 1.40 V settled. The base current alone then took about 700 ns to pull it the rest of the way, and G settled 1088 ns after release against 507 ns on the schematic. The sink mirror's node kb carried 190 fF, which mattered less, because its gates already hold several hundred fF.

Fix: the reader, its first copy, its clamp and its kick are placed at the right ends of the buffer bands, just under the HBT band, which takes bmon to 46 fF with no large coupling. The sink mirror stays in the copy bands, so kb now runs from there to the reader's copy and carries 259 fF. At slow_cold and code 14, where the base current is small, kb then lagged (a tone 200 ns after release read 13.8 dB), so the kick into kb is twice as strong (its source 2u/1u instead of 1u/1u). The map is untouched, since the kick ends about 60 ns after release and no device of the copy chain changed. The servo spine keeps 1.6 um from its neighbours, see the note after the next.

On the netlist and layout of commit 16c2f0a, with the bias cell extracted, G settles 598 to 662 ns after release, and a tone 200 ns after release reads 19.4 dB (slow_hot) to 31.7 dB (fast_hot). The stronger kick takes kb past its setting at the fast corners, so G approaches from the side of less loss by more than on the schematic, and the tone at fast_hot sees about 11 dB more gain than the settled part.

A try that also moved the sink mirror and its diode into the buffer NMOS band brought kb down to 205 fF, but the servo then overshot after the hold and wake read 229 ns at tt and 183 ns at fast_cold. We did not find which coupling did it. Among the changes, the steer spine ran beside the hdr spine (26 fF) without kb between them, and R_B's two ends gained 14 fF.

The amplify transient held an 8 ps step
---------------------------------------

On the extracted bias cell each amplify corner took 760 to 920 s of CPU. The deck's tran line gave no maximum step, and ngspice then takes the smaller of the print step and a fiftieth of the span from the save start to the end, which with the save start 0.41 ns before the end is 8.3 ps. The whole 225 ns before the tone ran at that step, about 27,000 points, and the matrix load of the flat extracted cell (686 MOS, 1762 capacitors) made each point several times dearer than on the schematic.

A maximum step of 1 ns alone let the run jump over the start of the tone and write one row. The deck now gives a maximum step of 1 ns and a source with two breakpoints, 10 ps before the tone start and at it, so the step is a fraction of a period when the tone begins. Scratch runs of the tt deck of commit 1033953 on the old extraction read 11.4477 dB in 907 s with the 8.3 ps step and 11.4487 dB in 119 s with the new settings, and the slow_hot deck of commit 16c2f0a read 19.407 dB with the old step (924 s) against 19.396 dB with the new. A whole amplify corner, with its two trim sweeps of about 100 s each, then takes 319 to 388 s of CPU on the extraction (``signoff sim signoff/fielna.toml amplify --samples 0 -j 1`` at the five corners, three runs at once on a shared machine).

Not fixed: every other run that simulates the bias cell pays the same price a point. The tester's trim sweep of the tt amplify run took 97 s of analysis on the extraction and 20 s on the schematic, with the same 2277 points and about 10,900 iterations, and 76 s of the 97 went to loading the matrix. A full run holds about 70 such sweeps (two in each sparam and amplify call, with the sparam mismatch samples), and the trim_dac bench runs 16 transients of its own in each of its 25 calls, so on 8 cores the run is likely to stay above 30 minutes until the extraction carries fewer devices. The extraction lists every finger as a device (686 MOS against 163 instances in the schematic), with the 110 dummies, the input pair's 128 fingers and the sink mirror's 66 among them. A scratch copy of the extraction with the parallel devices of each net set merged into one (123 MOS, every capacitor and junction area kept) ran the same sweep in 20 s and read the 16 codes within 0.02 % of the extraction. Signing off on such a netlist needs the cell's own extraction key and a look at what it does to the mismatch draws, since it merges separate instances such as the DAC units.

Wake-up at slow_cold on the extracted bias cell, again
------------------------------------------------------

The original extraction already read 200.4 ns at slow_cold (limit 200 ns), and moving the monitor's reader took it to 209 ns. After release the kick line, and the monitor's emitter before it, coupled 38 to 39 fF into the servo spine as they fell, which pulled the servo 60 mV below its preset, and the hold ended before the preset had won it back. The hold itself ended about 20 ns later than on the schematic, because the drawn hold node carries about 0.12 pF of wiring.

Fix: the servo spine keeps 1.6 um from its neighbours, which takes its coupling to the kick line to 8 fF, and the hold resistor is 142 um instead of 160 um, so that the drawn hold ends 102 to 152 ns after release as the schematic's did. The wake bench then reads 188 ns at slow_cold and 104 to 150 ns at the other corners, with the monitor as it is now. The cell is 256,570 um2 (``signoff run signoff/bias.toml``).

Stage 1 lost its margin to the drawn gain-control lines
-------------------------------------------------------

With the extracted bias cell, the stability_margin bench at fast_hot reads mu of 0.983 at 151 GHz for stage 1 with G as the monitor sets it, at codes 12 to 15 (0.985 to 0.983), against 1.012 (1.026 above 10 GHz) with the schematic bias cell. With G held at its largest loss, where the bench drives the steer bases through 1 kohm and leaves the bias cell's lines off, the same run reads 1.012. The g1, g2 and g3 port spines run side by side for about 700 um and carry 172 to 234 fF each, 96 fF between g1 and g2 and 90 fF between g2 and g3. In a scratch copy of the fast_hot deck at code 15, taking out the couplings between the lines gave 1.001, and taking out every wiring capacitor of the three lines gave 1.012 (1.016 in band). The lines are the same as in the layout of commit 1033953, so the monitor's move did not cause it.

Not fixed: the steer base sees the control line's wiring at RF through its decoupler. In the same scratch deck, 1 kohm in series with each line between the bias cell and the stage brought mu back to 1.012 (1.024 in band), so a resistor at each port, or more decoupling at the steer base in the stage cells, should isolate it. Such a resistor carries only the net current into the steer base's 10 kohm, about 10 uA at most, so 1 kohm moves the bias cell's side by about 10 mV, which the push devices' headroom (0.1 to 0.3 V below vcc) should take. The top level's own routing of these lines will add to the load.

A 1.6 um clearance around the g1 spine, tried in the layout, took the cell to 259,379 um2 and moved mu at fast_hot only from 0.983 to 0.985 (``signoff sim signoff/fielna.toml stability_margin --corner fast_hot --samples 0`` on the extraction), so it was not kept. The amplifier's configuration runs the bias cell from its schematic, where the row is met, and the item stands in signoff/pending with the rest of the extraction's figures.

The wake record ended inside G's settling tail
----------------------------------------------

With the sink mirror drawn as 22 fingers of 4 um, the wake bench refused a figure at fast_hot and fast_cold: the steer offset moved by about 0.8 mV between the last two 200 ns windows of the 1 us record, against its 0.75 mV guard, while the supply current had settled long before.

Fix of the bench: the record runs 2 us past the release. G then settles 472 to 545 ns after release and the supply current 102 to 161 ns (``signoff sim signoff/fielna.toml wake``, schematic bias cell).


S21 fell off at the 160 GHz edge at slow_hot
--------------------------------------------

With the CB-base path shortened, S21 at slow_hot was 19.8 dB at 145 GHz but 16.50 dB at 160 GHz, against 17 dB (``signoff sim signoff/fielna.toml sparam --corner slow_hot --samples 0`` on 1033953, stage cells extracted, bias cell on its schematic). The slow, hot device rolls off above 150 GHz, and the networks came from an optimisation weighted for noise at the middle of the band. The faster corners had 1 to 5 dB of band minimum to spare.

We retuned the networks on a linear model of the chain. Each stage cell with the bias cell was measured as a multiport at the trimmed code of every corner (ports on the cell's RF pins, the DC fed through large chokes), and the lumped networks were solved around those blocks. The model gave the bench's S21 and S11 within 0.02 dB, and every candidate was then run on the bench's own small-signal decks, which also give the noise figure.

Try 1 (f36e2ee) shortened the collector line of the interstage networks and lengthened their tank line, which moves the interstage peak up, and made lin_c 5 % longer to hold S11 at fast_cold. The band minimum at slow_hot rose to 17.62 dB and every small-signal row held, but with the returns at 1.5 times stage 1 at code 15 showed mu of 0.995 at 158 GHz at fast_hot. The interstages are shared by stages 1 and 2, so more edge gain for the slow device is also more regeneration in stage 1 of the fast one. In a scratch copy of the margin deck (stage 1, code 15, fast_hot, 1 GHz steps) the old values give 1.0155 at 153 GHz, and taking try 1's values one at a time showed that the shorter collector line (0.998) and the longer lin_c (1.010) cost most of it.

Fix: try 2 (e359a28) was optimised with that mu as a constraint, and it takes part of the edge from the input and output networks. The table gives each inductance in pH. Only the changed ones are listed.

.. list-table::
   :header-rows: 1

   * - Line
     - Before
     - Try 1
     - Try 2
   * - input_network lin_a
     - 2.5
     - 2.5
     - 2.76
   * - input_network lin_b
     - 5.09
     - 5.09
     - 4.61
   * - input_network lin_c
     - 49.0
     - 51.5
     - 50.5
   * - interstage_a la
     - 52.8
     - 44.4
     - 47.5
   * - interstage_a ls
     - 11.4
     - 18.2
     - 18.2
   * - interstage_b ls
     - 11.4
     - 12.7
     - 11.4
   * - interstage_b lfeed
     - 93.8
     - 102.6
     - 93.8
   * - interstage_b lc
     - 1.07
     - 1.07
     - 1.14
   * - output_network la
     - 19.9
     - 19.9
     - 21.6
   * - output_network ls_b
     - 31.5
     - 31.5
     - 28.5
   * - output_network lout
     - 77.2
     - 77.2
     - 85.3
   * - output_network lc
     - 1.7
     - 1.7
     - 1.87
   * - l_sup
     - 43.6
     - 37.3
     - 40.9
   * - l_sup_out
     - 43.7
     - 43.7
     - 42.4

The runs below are ``signoff sim signoff/fielna.toml BENCH --corner CORNER -j 1`` with ``--samples 0`` for sparam, on e359a28, stage cells extracted and the bias cell on its schematic. The small-signal figures are the worse of the two reference ends, and mu is the lowest over stages, codes and both states of G.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 band minimum (dB)
     - NF (dB)
     - S11 (dB)
     - S21 spread at 145 GHz (dB)
     - mu
     - mu, 1.5 times
   * - tt
     - 21.01 (137 GHz)
     - 7.43
     - -7.94
     - 0.11
     - 1.014
     - 1.014
   * - slow_cold
     - 18.88 (160 GHz)
     - 8.19
     - -8.41
     - 2.09
     - 1.015
     - 1.015
   * - slow_hot
     - 17.30 (160 GHz)
     - 11.18
     - -9.41
     - 0.69
     - 1.019
     - 1.019
   * - fast_hot
     - 20.49 (139 GHz)
     - 7.29
     - -7.94
     - 0.47
     - 1.012
     - 1.012
   * - fast_cold
     - 22.81 (140 GHz)
     - 5.86
     - -7.23
     - 2.04
     - 1.010
     - 1.010

The noise figure is lower at every corner (8.19 dB against 8.35 dB at slow_cold), and S11 at fast_cold and the spread at slow_cold are a little better than before. S11 is higher at the other corners, by up to 0.6 dB at slow_hot and slow_cold, and the spread at fast_hot grew from 0.33 to 0.47 dB. S21 at 145 GHz at slow_hot is 20.5 dB against 19.8 dB. Stage 1's lowest mu in band at fast_hot with the returns at 1.5 times is 1.015 at 155 GHz, and every other minimum in the table is the 1 GHz value.

Before the stability benches' largest-loss drive was rewritten, code 10 with G at its largest loss failed to converge at slow_hot with these values. With the rewritten drive (see "Operating points failed at random codes") every point converges at the five corners, and the mu figures in the table are from ``signoff sim signoff/fielna.toml stability stability_margin --samples 0`` on df3c004.

Trim code steps of 500 ns
-------------------------

With the trim_dac bench made one stepped transient, the trim sweep was to be shortened from 600 ns a code to 500 ns, which would take about 15 % off every trim sweep. The records of the stepped bench at 600 ns were reduced again with the averaging window ending 500 ns after each step (``signoff sim signoff/fielna.toml trim_dac --samples 0`` at tt, slow_cold, slow_hot and fast_cold, commit e4cb0b0, reduced bias extraction). At fast_cold the carry from code 7 to code 8 left the stage current 0.10 % short, against 0.02 % at 600 ns, and at slow_cold 0.045 % short. The servo has not settled a step in 500 ns at the fast corner, so the sweep keeps 600 ns a code and its lead of 800 ns.

MN1's feed stub was a choke that no line can give
-------------------------------------------------

MN1 ended its shunt stub on the base-feed decoupler as a 2154.5 pH RF choke, and the tank with a 50.5 pH series line into the base made the noise match. A 70 ohm line in the kit's stack carries about 0.46 nH/mm, so the stub stood for about 4.7 mm of line, several wavelengths at 145 GHz. As a lumped inductor it was a choke that no line can give, and it hid the loss that a real stub adds to the match. The longest line elsewhere is 93.8 pH.

We retuned MN1 with the stub as a matching element on the linear model of the chain (see "S21 fell off at the 160 GHz edge at slow_hot"), extended for noise. The chain without MN1 was measured in ngspice at the trimmed code of every corner and reference end, as a five-port (the stage-1 base, rfout, both plates of the input tank capacitor and the feed decoupler), and as a two-port from the stage-1 base whose noise parameters were fitted to six source impedances. MN1, the tank capacitor and the feed decoupler were then taken as one passive network at the corner's temperature. On the old values the model gave the bench's S21 within 0.01 dB, S11 within 0.02 dB and the noise figure within 0.04 dB.

With the stub held at each length and the other three lines optimised, the model gave (worst over the corners and both reference ends, noise at slow_hot left out of the worst):

.. list-table::
   :header-rows: 1

   * - Stub (pH)
     - S21 band minimum (dB)
     - S11 (dB)
     - NF at slow_cold (dB)
     - NF at slow_hot (dB)
   * - 40
     - 17.19
     - -9.95
     - 8.62
     - 11.72
   * - 60
     - 17.39
     - -8.63
     - 8.37
     - 11.39
   * - 80
     - 17.42
     - -7.84
     - 8.29
     - 11.28
   * - 100
     - 17.39
     - -7.40
     - 8.27
     - 11.25
   * - 120
     - 17.30
     - -7.39
     - 8.29
     - 11.28
   * - 150
     - 17.23
     - -6.92
     - 8.31
     - 11.30

A short stub misses the noise figure at slow_cold, and a long one misses S11 at fast_cold. Every optimum drove lin_a and lin_c to their lower bound and put the whole series line next to the tank, so the stub lands right at the base. Letting the tank capacitor move by -20 to +40 fF gained about 0.01 dB of noise figure, and the optimiser added nothing at the stub node when allowed up to 75 fF there, so the stage 1 cell keeps its tank capacitor.

Fix: lin_a 1 pH, lin_b 36.5 pH, lfeed 98 pH and lin_c 1 pH. The runs below are ``signoff sim signoff/fielna.toml sparam --corner CORNER --samples 0 -j 2``, stage cells extracted and the bias cell on its schematic, before on 4626e8f and after on 653d59a (which also adds the steer feed resistors of the next note). Each figure is the worse of the two reference ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 band minimum (dB)
     - S11 (dB)
     - NF (dB)
     - S21 spread at 145 GHz (dB)
   * - tt
     - 21.01, 20.82
     - -7.94, -8.27
     - 7.43, 7.52
     - 0.11, 0.11
   * - slow_cold
     - 18.88, 18.78
     - -8.41, -9.04
     - 8.19, 8.24
     - 2.09, 2.04
   * - slow_hot
     - 17.30, 17.37
     - -9.41, -10.23
     - 11.18, 11.22
     - 0.69, 0.56
   * - fast_hot
     - 20.49, 20.31
     - -7.94, -7.92
     - 7.29, 7.43
     - 0.47, 0.47
   * - fast_cold
     - 22.81, 22.86
     - -7.23, -7.50
     - 5.86, 5.97
     - 2.04, 2.24

On the bias cell's full extraction (the same runs with the layout key on the bias cell, 653d59a) every figure of the table comes out the same within 0.001 dB. Every row holds except nf_band at slow_hot, which was out of reach before, and the whole bench with its mismatch samples (``signoff sim signoff/fielna.toml sparam -j 2`` on 2f23cb6) puts s21_band_mismatch at 18.92 dB at worst over the 20 samples at typical. The noise figure is 0.04 to 0.14 dB higher. In the model the stub's own loss (its Q of 25) costs about 0.06 dB at slow_hot and slow_cold, and a lossless stub of the same value would sit 0.01 to 0.02 dB below the old choke. With slow_hot weighted three times more, the optimiser found nothing below 11.25 dB there in the model, and the chosen values read 11.22 dB on the bench.

The steer feed resistors on the full extraction
-----------------------------------------------

Each stage cell now feeds its steer decoupler from the vgain pin through 1 kohm of rppd (0.5 um by 1.7 um), drawn in line with the 10 kohm tie past the G-base decoupler, with the tie on the decoupler side (see "Stage 1 lost its margin to the drawn gain-control lines"). The stability benches were then run with the bias cell's full Magic extraction, through the layout key on the bias cell in a working copy of the amplifier's configuration that is not committed: ``signoff sim signoff/fielna.toml stability stability_margin --corner CORNER -j 2`` on 653d59a, stage cells extracted. Each lowest mu is the 1 GHz value of stage 1 with G as the monitor sets it, as on the schematic bias cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - mu
     - mu, 1.5 times
     - mu above 10 GHz, 1.5 times
   * - tt
     - 1.0136
     - 1.0136
     - 1.101 (stage 3, 89 GHz)
   * - slow_cold
     - 1.0152
     - 1.0152
     - 1.099 (stage 3, 85 GHz)
   * - slow_hot
     - 1.0188
     - 1.0188
     - 1.087 (stage 3, 93 GHz)
   * - fast_hot
     - 1.0121
     - 1.0121
     - 1.076 (stage 1, 170 GHz)
   * - fast_cold
     - 1.0098
     - 1.0098
     - 1.077 (stage 3, 295 GHz)

On the bias cell's schematic the same runs give the same figures within 0.001, so the extraction's line coupling no longer shows in mu. At fast_hot stage 1 now reads 1.076 above 10 GHz, against 0.983 at 151 GHz before. The retuned MN1 of the note above changed stage 1's input termination in the same commit, and it carries part of that gain. A scratch run of the margin bench with the new MN1 and the stage cells of 4626e8f, without the feed resistors, read 1.036 above 10 GHz at fast_hot (stage 1, code 13, 166 GHz) and 1.050 at fast_cold (stage 1, code 0, 178 GHz), on the same extraction. The resistors therefore add about 0.04 of margin in band on top of the new input network.

The resistor moved the gain map a little. On the linear model with the same MN1 values, the old and new stage extractions give trimmed S21 at 145 GHz 0.28 dB higher at fast_cold, 0.06 dB higher at fast_hot, and 0.06 dB and 0.11 dB lower at typical and slow_cold, so the spread at fast_cold went from 1.90 to 2.24 dB. The operating point at fast_cold and code 14 (bias cell on its schematic) shows why. G's base current, about 2.2 uA in stages 2 and 3, now flows through the 1 kohm as well, so the pins sit 1.5 mV further above VCAS, and the monitor's outputs do not hold their current against that rise. The offset at the steer decoupler fell from 17.9 to 15.5 mV in stages 2 and 3 and from -16.4 to -16.0 mV in stage 1. The push outputs sit within about 0.1 V of VCC (VCAS is 0.09 to 0.13 V below it), which is the likely reason. The row still holds (2.24 dB against 2.5 dB). More headroom or output resistance at the monitor's outputs, in the bias cell, would take the shift away, and so would a map chosen with the resistor in place.

The one-stage bench ran its stage at 11.7 mA
--------------------------------------------

The one-stage bench (``make stage``) held only stage 2 on the bias cell, and it read 11.7 mA of stage current at typical and code 8, with S21 at 145 GHz of 0.37 dB (``signoff sim signoff/fielna.toml stage --corner tt -j 2`` on 4626e8f). The servo holds the summed current of three stages, so with one stage present it drove that stage towards the whole target. No row reads the bench, so nothing had failed.

Fix: stages 1 and 3 stay in the bench with their networks and terminated ports, as in the stability benches. Stage 2 then runs at 6.60 to 6.79 mA over the five corners, and its S21 at 145 GHz between 50 ohm ports is 0.19 to 1.85 dB (the same command at each corner, on 1bd7bf1).

The monitor's held gates, try by try
------------------------------------

The speed monitor now holds its push and sink gates through power-down (see "Power-down" in the design notes). The figures in this note come from scratch runs of the wake bench on the netlists as they stood, stage cells extracted, bias cell on its schematic unless the extraction is named.

A 4u PMOS switch in each push output's drain took 19 mV off the steer offset at tt (-63 mV against -44 mV). The push devices sit only 0.1 to 0.15 V below vcc, so even a drop of tens of mV moves their current. One wide switch now cuts the push mirror at its common source, with the diode on the same node, so its drop does not move the ratio.

Sink switches in the drains, closed by the kick, let the steer bases fall 7.7 mV below their setting at fast_cold after release. The drains sat at ground through power-down and drew their charge from the steer lines as the switches closed, while the stage current was still overshooting. A switch in the common source closed by the end of the servo hold fixed the schematic, and then pull-ups replaced it (see below).

A PMOS alone as the refresh switch of the push gate barely conducts at slow_cold, where the gate sits about 1 V below vcc. After 5 us the gate had risen only to 0.1 V. The switch is an NMOS, which injects towards more push and so towards more loss as it opens.

With the push's power-down switch on PD itself, its gate edge reached the push gate through the drains before the refresh had opened, and the held gate stood 4.4 mV low at tt. Its gate (pdd) now rises through a weak pull-up, and the held gate lands within 0.3 mV.

A PMOS gate as the refresh delay's capacitor, tied to vcc, rose with the supply at power-on, so the refresh closed at once while the push gate was still at ground. The capacitor is the gate of an NMOS to ground.

A weaker park of the reader, tried so that the refresh could open more slowly, let the kick pull the reader down at PD, and the sinks' gate was held 9 mV high, which put G 10 mV below its setting after release. The park is as it was, and the refresh opens within a few ns of PD.

The drawn cell first grew to 268,590 um2 against its 260,000 um2 budget, because every new net costs a track in each channel of every band that it enters, and the copy band became the widest. Moving the sink mirror with its refresh switch and the delay into the buffer NMOS band, where there is width to spare, and sharing one switch among the push outputs brought it to 259,530 um2. On that layout, with the sinks' source switch on holdb in the buffer band, the wake bench read 297 ns at tt on the extraction: the holdb line, which rises by a volt as the servo hold ends, pulled the stage current from 22 to 13.6 mA. The switch was moved back to the copy band (wake 128 ns at tt on the extraction), but that cell was 260,442 um2.

On the extraction the steer lines also lagged vcas at release, and the stage current reached half its value while the stage 1 line was still 16 mV below its setting. Both were fixed together. Three PMOS pull the lines to the push's supply until the servo hold ends, and the sinks have no switch at all: while the pull-ups hold the lines near vcc the sinks cannot take G off, and in power-down their drains are at ground with vcas. The cell is 259,120 um2.

Not fixed: on the extraction the sinks in the buffer band cost stage 1 some of its margin with the returns at 1.5 times. At fast_hot, code 15, ``signoff sim signoff/fielna.toml stability_margin --corner fast_hot --samples 0`` with the bias cell's layout key reads 0.956 on commit a0736a0 against 0.971 for the layout before the held reading (commit 4626e8f), both with today's stage cells. Three scratch layouts, run through the same bench, tried to win it back. Putting the sink nearest the loop for line g1, so that its track is the shortest, read 0.960. One drain switch a push output in place of the common source switch, so that the three lines share no source node, read 0.956. The sinks back in the copy band read 0.966, but that cell was 260,739 um2. So most of the loss is the lines' tracks in the buffer band, and the rest comes with the held reading. The series resistance at each steer base, which the stage cells are to get, is expected to isolate the lines from both.

With the 1 kohm steer feeds in the stage cells and the reduced extraction of this layout, the margin row reads 1.0121 at fast_hot and 1.0098 at worst (fast_cold, at 1 GHz), met at every corner (CI run of d8748c5), so the sinks stay in the buffer band.

The small-signal operating point failed on the held gates
---------------------------------------------------------

The first whole run with the held reading (``signoff run signoff/fielna.toml`` on d60fcaf, every cell extracted) lost one sparam point: at fast_hot with the reference at 0.85, the untrimmed part at code 8 failed gmin stepping, source stepping and the transient operating point, and every node read NaN. The push and sink gates (nah, kbh) are reached only through their refresh switches, NMOS devices that pass the push gate's 1.7 V or so with little gate drive, so at DC those nodes hang on a very small conductance.

Fix: the small-signal decks give both gates a starting guess beside the existing ones for vbias and vcas. A fixed 1.7 V on the push gate mended fast_hot, but the crossed corner fast_hot_low (1.9 V) then failed in the same way, so the push gate's guess is taken 0.45 V under the corner's supply and the sinks' gate's at 0.55 V. The guess only starts the solver. Where gmin and source stepping still give up, the operating point now comes from a transient that ramps every source over 1 us, as in the stability benches. ``signoff sim signoff/fielna.toml sparam amplify`` measured every point at the five corners and all 20 samples with the same figures as before, and ``signoff sim crossings/fielna.toml sparam`` every point of the four crossed corners.

One mismatch sample lost 4.6 dB to its stage 3 CB device
---------------------------------------------------------

With every cell extracted (``signoff sim signoff/fielna.toml sparam --corner tt --samples 10 -j 2``, commit 287f545, reduced bias extraction), the row s21_band_mismatch read 16.52 dB on tt sample 6 at both ends of the reference spread, against 19.87 to 23.74 dB on the other nine and 21.04 dB on the nominal part. Its S21 is 4.2 to 5.1 dB low over the band. The trim code (14 and 3) and the steer offsets of stages 2 and 3 (-44.6 and -53.5 mV from VCAS) are those of a normal part, and the servo holds the summed stage current.

The kit draws one area factor for every npn13G2 instance, with a sigma of 10 % whatever its Nx, and scales every current, capacitance and resistance of the device with it. In sample 6 the CB device of stage 3 drew 0.658 (-3.4 sigma) and its G drew 1.139. We read the draws with ``show`` and set areas back one at a time with ``alter`` in scratch copies of the bench's small-signal deck at code 14. Setting the stage 3 CB back to 1 recovers 4.12 dB, and its G as well 4.49 dB. Every stage device at 1 gives 21.47 dB, and the six bias-cell HBTs at 1 move S21 by 0.02 dB. The two draws alone, put on the nominal part, give 16.78 dB.

The table gives the voltage gain of each section at 145 GHz, base to base, with the trimmed operating point of each stage. The nominal part is at the same reference end and code.

======================== ================ ================
Figure                   Nominal part     Sample 6
======================== ================ ================
input network (dB)       -1.24            -1.76
stage 1 (dB)             11.68            13.20
stage 2 (dB)             6.12             4.54
stage 3 (dB)             4.73             0.55
S21 (dB)                 21.28            16.53
CE current (mA)          6.59, 6.67, 6.67 7.00, 6.05, 6.93
share taken by G (%)     0.7, 30.8, 30.8  0.6, 32.3, 41.2
======================== ================ ================

Stage 3 loses in two ways, and the figures below are for the CB draw alone on the nominal part (stage 3 gain 0.65 dB against 4.73 dB). At the midpoint the CE current divides between the CB and G emitters, and the small CB has a larger emitter impedance (18.6 + j11.5 ohm against 12.4 + j12.3 ohm at 145 GHz) and a higher VBE, so G takes 40 % of the DC current instead of 31 % and the CB gets 52 % of the AC current instead of 63 % (-1.7 dB). At the collector the CB's junction capacitances are part of the output tank, and at 0.66 of their value they detune it, so the same emitter current gives 83 ohm of transimpedance instead of 105 ohm (-2.1 dB). Scaling the CB's collector capacitances alone by 0.658 costs 1.8 dB, and its resistances alone by 1/0.658 cost 3.1 dB (re 1.4 dB, rb 0.8 dB, rc 0.7 dB). With G held off the same CB still costs 3.5 dB, and the CB-base path inductance plays no part (3.8 dB lost with it at zero). Near the nominal part S21 at 145 GHz moves by about 1 dB for every 10 % of the stage 3 CB's area, by 0.6 dB for the stage 2 CB and by 0.3 dB for each G. The CE devices matter less, because the servo and the feed give each stage a current that follows its CE area.

Neither the trim nor the monitor can see this. The trim and the servo read the summed supply current, and G returns its current to the supply node, so the sum is the same whatever the split. The monitor reads the base current of its own device in the bias cell, which follows the HBT corner of the whole die and not the area of one stage's CB. Its outputs are those of a normal part. The 10 kohm feed even holds the stage 3 steer base about 9 mV below stage 2's, because the larger G draws more base current, but G still takes 41 %.

Sample 7 reads 3.0 dB above the trimmed typical S21 at 145 GHz for the same reason with the other sign. Its stage 3 CB drew 1.176 and its stage 2 CB 1.058, with both G near or below 1, and setting these four back to 1 takes off 1.96 dB. The other 0.8 dB is left with every stage HBT at 1, where the steer offsets of stages 2 and 3 sit about 7 mV below nominal. It comes from the bias cell's MOS and resistor draws, which set the monitor's push, and we did not separate them further. The bias-cell HBTs, the monitor device among them (0.753), move S21 by 0.02 dB. No row samples the S21 spread.

The kit's model for this device is a stand-in. The kit maintainers track the missing geometry scaling in the IHP Open PDK issue "HBT local mismatch is not Pelgrom-scaled: fixed 10 % area sigma, independent of emitter geometry", and an open change to the kit ("HBT: General update mismatch parameter") replaces the area factor by separate draws that fall with the square root of m times Nx (for one unit, cjc 1.0 %, cjcp 2.8 %, re 5.5 %, rbx 1.0 % and is 3.8 %). Under those figures an Nx = 4 CB would see its collector capacitance spread by about 0.5 % and its re by about 3 %, far from the 34 % and 52 % of sample 6. A real part therefore has the same sensitivity but a much smaller spread. The row samples the kit as installed, so the design must hold against it.

Fix, tried in scratch copies and not applied: in the stage 2 and 3 cell, xqcb and xqg each become four npn13G2 of Nx = 1 in parallel, drawn as separate devices, so that the kit draws each unit on its own and the sigma of each device's area halves. In the kit's proposed model the change would be neutral, because four Nx = 1 units and one Nx = 4 device then spread alike. We ran the sparam bench's own script on scratch netlists made from the extraction of commit 287f545, with the wiring of the Nx = 4 devices kept, so the wiring of four devices at mid and at the collector is not in these figures. The nominal part's band minimum is 21.37 dB (21.04 dB before). With the kit's draws on seeds 1 to 10 at both ends of the reference spread the band minimum is 19.74 to 22.55 dB (16.52 to 23.74 dB before), and S21 at 145 GHz lies within 1.40 dB of the trimmed typical value. The split changes the order of the draws, so those are other parts. To follow the same ten parts we wrote every stage HBT's area into the netlist, each original draw taken as the same number of sigma of the four-unit device. Sample 6 then reads 19.55 dB at both ends and sample 7 reads 23.09 dB, and the ten parts span 19.55 to 23.09 dB (16.54 to 23.73 dB with the areas written out for the single devices, which confirms that method).

The split is not free at the corners. In the kit's model each unit brings its own substrate network (300 ohm plus 100 ohm per Nx, and its own capacitance) and the four units carry 1.3 times the collector-substrate capacitance of one Nx = 4 device. At slow_hot the band minimum, which sits at 160 GHz, falls from 17.43 dB to 15.25 dB (16.34 dB with two units of Nx = 2), and the S21 spread at slow_cold grows from 2.09 dB to 2.42 dB (2.24 dB with two units). With two units, shortening the supply stubs of stages 2 and 3 by 5 or 10 % left slow_hot at 16.42 dB, so the loss is in the added substrate network and not in the tuning. mu is unchanged at the five corners (1.0099 to 1.0188, stage 1 at 1 GHz), from the stability bench's own decks run with the four-unit netlist. The split therefore holds the mismatch row only together with a retune of the stage 2 and 3 networks for the slow, hot device, which was not done.

A larger CB makes the stage less sensitive in a real part as well. With the CB and G at Nx = 7, S21 at 145 GHz hardly moves with the stage 3 CB's area (0.8 dB down at 0.75 and 1.6 dB down at 1.25), but the band minimum of the nominal part falls to 16.60 dB, because the CB's collector capacitance is part of the interstage and output tanks. That change needs the networks retuned and was not pursued.

On the merged design, with the 1 kohm steer feeds, the held monitor and the bias cell's new layout, the extractions list their devices in another order, so the kit's draws fall on other instances and the ten samples are other parts again. There the row is met, at 17.20 dB at worst (tt sample 1 at 1.15 of the reference, ``signoff sim signoff/fielna.toml sparam`` on 9ed6b70). The sensitivity is unchanged, so a later change that reorders the draws can miss the row again, and the split with a retune of the stage 2 and 3 networks stays the fix to build.

The gain control lost its push at -20 C below 2.1 V
---------------------------------------------------

A fast part at -20 C read S21 at 145 GHz 2.33 dB above the trimmed typical value at 2.1 V, 3.17 dB at 2.0 V and 3.93 dB at 1.9 V, against the 2.5 dB of the row (reference at 0.85 and code 14, ``signoff sim signoff/fielna.toml sparam --samples 0`` on bb93dc4 with the corners fast_cold_nominal and fast_cold_low added, every cell extracted). The sign-off corners ran the fast process at 2.1 V only. At -20 C the two-VBE stack leaves VCAS only 38 to 63 mV under VCC, and the steer lines of stages 2 and 3 sit at VCAS plus their offset, so the monitor's push outputs, which source the lines from VCC, ran with 20 to 35 mV across them, deep in triode. Their current fell with the supply, and with it the steer offset of stages 2 and 3 (+17.3 mV at 2.1 V, +9.2 mV at 2.0 V and +1.3 mV at 1.9 V at the line). No push from VCC can serve a line that sits within about 13 mV of it, so the fix holds VCAS itself further down at -20 C, where the CE devices of a fast part have the headroom to spare.

Fix: a ceiling in the bias cell. A PMOS pair compares VCAS with VCC, the sensing device at a fifth of the reference diode's current density, and an NMOS sink pulls VCAS down once it comes within about 65 mV of VCC. The limit grows with temperature, so the sink rests off at typical and at 85 C except for a fast part near 1.9 V. The tries, all but the last on the schematic bias cell with the stage cells extracted, are in the table. The figures are S21 at 145 GHz from the trimmed typical value at 0.85 and 1.15 of the reference, in dB, from ``signoff sim`` of sparam at the corners named.

.. list-table::
   :header-rows: 1

   * - Try
     - fast_cold (2.1 V)
     - fast_cold_nominal (2.0 V)
     - fast_cold_low (1.9 V)
     - slow_cold
   * - before the fix (bb93dc4, extracted)
     - 2.33, 2.09
     - 3.17, 2.95
     - 3.93, 3.74
     - 2.04, 2.06
   * - 1: the comparator on the gate of the VCAS header
     - VCAS 67 mV under VCC
     - 60 mV
     - 57 mV
     - 
   * - 2: a sink on VCAS, sense at a sixteenth of the density
     - VCAS 95 mV under VCC
     - 94 mV
     - 94 mV
     - 95 mV
   * - 3: a sense at a fifth, single-finger devices
     - 2.12, 1.92
     - 2.05, 1.84
     - 1.93, 1.72
     - 2.25, 2.25
   * - 4: drawn as 30u against 70u, 10 um fingers
     - 
     - 2.69, 2.49
     - 
     - 
   * - 5: 20u against 50u, 10 um fingers, extracted
     - 2.15, 1.94
     - 2.07, 1.87
     - 1.96, 1.75
     - 2.24, 2.24

Try 1 moved the gate of the header, which sits in triode, so the loop had little gain: VCAS still followed the supply (the table gives VCC less VCAS from scratch operating points), and the header's gate rose at tt as well, where it took 4 mV more off VCAS. Try 2 held VCAS at 94 to 95 mV under VCC at every supply and process, which would take far more gain out at -20 C than the map was chosen for, and it acted at 85 C too (123 mV at fast_hot). Try 3 balances the fast and slow parts at -20 C. Lowering VCAS costs the slow, cold part a little: at slow_cold the sink takes VCAS from 55 mV to 62 to 66 mV under VCC (codes 8 and 14), the CE collector-base junction of stage 1 is then 0.100 V forward at 1.9 V and code 15 (0.088 V before), and the part's S21 falls by 0.2 dB. In try 4 the devices drawn with three and seven fingers sat about 9 mV lower in moderate inversion, which left the fast part at 2.0 V at 2.69 dB. Try 5 is the drawn cell.

The ceiling is a loop, so VCAS is sensed on a pin of its own (vcas_sense, tied to vcas in the top netlist), where the ceiling_loop bench opens it. It holds 85.7 to 91.3 degrees at the four corners at -20 C, and the row does not run elsewhere, because there the sink is off and there is no loop to measure.

The wake-up at the fast, cold part below 2.1 V rests on the error amplifier's cascode bias
------------------------------------------------------------------------------------------

On the design before the ceiling, with the new corners added, the supply current came within 5 % of its final value 199.9 ns after release at fast_cold_low and 198.0 ns at fast_cold_nominal (``signoff sim signoff/fielna.toml wake`` on bb93dc4), against 106 ns at fast_cold. After the servo hold ends, about 104 ns after release, the current rises again to about 7 % above its final value, and it is back within 5 % only near 200 ns. Every layout of the ceiling in the bands below the buffer loop read 202 to 207 ns there (in the mirror bands, the DAC edge bands and the servo bands), and the old circuit with only the vstage decoupler redrawn read 204.6 ns. With the ceiling's sink gate grounded in the extracted netlist the wake-up time moved by 0.1 ns, so the ceiling's action plays no part, and the layout's small changes decide on which side of 200 ns the tail falls.

Scratch runs of the extracted netlist show the cause. Deleting the wiring capacitance of the error amplifier's cascode gates (vpc, 287 fF) or of its mirror node (y1, 143 fF) brings the figure to 108 ns, and none of the other nodes of the amplifier and the servo that we tried does. The cascode gates charge through the 12 kohm of the bias top, and the 160u/5u diode put about 2.4 pF of gate on them by its area, so after release they settle with a time constant of 25 to 50 ns and at 1.9 V they are still settling when the hold ends. The amplifier's output then drifts, and the servo moves the wrong way for a while.

Tries, each on the extraction at every corner:

- The ceiling at the left ends of the buffer loop's bands: 112 ns at fast_cold_low, but the buffer loop fell from 62.5 to 51.5 degrees at fast_cold and a steer line fell 9.25 mV below its setting at power-on at tt (the row allows 5 mV).
- The cascode bias diode at 80u/2.5u, a quarter of its gate: 107 ns at fast_cold_low and fast_cold_nominal, but 220 ns at slow_cold and 188 ns at fast_hot. With the amplifier settled, the servo now answers the hold's release at once, and at those corners it overshoots.
- The diode at 150u/4.6875u: 188 ns at fast_cold_low and 189 ns at slow_cold.
- The diode at 140u/4.375u: 107 ns at fast_cold_low and fast_cold_nominal, 193 ns at slow_cold, and every other corner as before. The current's second rise now peaks at 3.8 % at fast_cold_low.

The last is built. Not fixed: the wake row's margin at slow_cold falls from 21 ns (CI run of d8748c5) to 7 ns, and at every tight corner it is set by the servo's answer to the release of its hold, which moved by tens of ns with the layout.

The small-signal operating point failed on the ceiling
------------------------------------------------------

With the ceiling, gmin and source stepping gave up on some small-signal decks (tt with the reference at 0.85 and code 14, and three mismatch samples at tt) and on the stability decks at fast_cold_nominal and slow_hot, and the transient operating point took over. That one leaves the monitor's held gates unsettled, and two of the mismatch samples read 17.66 and 18.97 dB against 19.96 dB and more for the rest. Fix: the decks guess the ceiling's reference diode one VSG under the supply and its sink gate at 0.3 V, a little above its rest. A guess of 0.5 V for the gate still failed on one sample. Every operating point of the whole run then converges without the transient fallback.

The first release after a power-on in power-down finds nothing held
-------------------------------------------------------------------

A radio that powers the chip up with its receiver off holds PD high from power-on, and its first release follows no receive slot. The benches had always powered the part up with PD low. Run that way (bench wake_first and the first-release run of bench amplify, ``signoff run signoff/fielna.toml`` on 2804572, every cell extracted), the supply current is within 5 % of its final value 101 to 185 ns after release, but the gain at 145 GHz 200 ns after release is -1.20 dB at slow_hot, 7.56 dB at slow_cold, 8.90 dB at fast_hot, 10.21 dB at tt and 16.82 to 17.20 dB at the three fast, cold corners, against 17 dB. Nothing has been read, so the held gates are empty (the push gate at ground, the sinks' gate near ground), G stays at its largest loss until the first refresh about 1 us after release, and every steer line is within 3 mV of its setting only 1.78 to 2.21 us after release. The rows main_first and wake_gain_first keep this case.

A reading cannot be made in time. The sinks' gate carries about 3 pF and fills at ten times the monitor's base current, 0.1 to 0.7 uA. The reading itself is not settled either: with the gate disconnected, the reader's diode (kb) is still 22 to 28 mV above its final value 200 ns after release, as it comes back from the wake-up kick (tt, slow_cold and fast_hot). A few millivolts on the held gates decide the gain at the slow corners, since the line current is the difference of push and sink. In one try below the sinks' gate stood 6 mV and the push gate 11 mV short of their settled values at slow_cold 200 ns after release (code 8), and the gain at the trimmed code was 4.2 dB under the settled S21. G must not stand at less loss than its setting at the fast corners either. With G off, a copy of the stability bench whose steer lines are pulled to ground gives mu of 0.62 at fast_cold (stage 2, code 11) and 0.81 at fast_hot on the extraction, against 1.0098 with G set.

Tries, each with the devices added to the reduced extraction of the bias cell (not drawn) and run at the seven corners with the amplify bench and a copy of wake_first:

- The refresh at the end of the servo hold while nothing is held, from a latch cleared at power-on and set by the first refresh, with a PMOS pulling rfd up. The latch set as soon as rfd passed its threshold, so rfd stopped at 1.1 V and the switches passed little. At the hold's end the empty gates shared their charge with their diodes, the supply current rose 15 to 27 % above its final value, and the wake-up took 228 to 326 ns. slow_hot stopped on a time step too small.
- Both gates following their diodes from release while nothing is held, through NMOS switches on the latch (4u for the push gate and 1u for the sinks' gate). Every steer line stays on the side of more loss, and the supply current settles in 100 to 186 ns. The gain 200 ns after release is 15.73 dB at tt, 9.95 dB at slow_cold, 11.93 dB at slow_hot and 19.51 to 20.11 dB at the fast corners. A PMOS switch for the push gate left it about 90 mV short at slow_cold, where neither device type conducts well at mid-supply. Drawn in the mirror bands, the latch and switches add 9 um of height, and the cell would be 263,214 um2 against its 260,000 um2 budget.
- The same, with a current into the reading node during the servo hold. Its ratio to the base current goes with beta, so it overfills at the fast corners when it is large enough for the slow ones. From a copy of the DAC's gate line (4.4u/5u) slow_cold reads 15.33 dB and fast_hot 26.73 dB (6.0 dB above its settled S21). From a copy of the push diode (4u/1u) slow_cold reads 18.56 dB but tt 25.60 dB and fast_hot 27.80 dB (4.5 and 7.1 dB above). At 6u/1u every corner reads 19.9 to 31.7 dB, and slow_cold moves by 8 dB between the two sizes.
- A reading path at four times the current while nothing is held, with a copy of the reader's mirror at three times its width and a diode at three times its size. The reader's node then carries four times the gate and reads more slowly. The first release reads 0.76 to 19.35 dB at six corners (the run at fast_hot stopped), and the ordinary release loses 0.6 dB at tt.
- A follower from the reader's diode onto the sinks' gate. It carries the reader's own error and reads 6.20 to 14.85 dB at tt and the slow corners. At fast_hot it took the stage 2 line 5.7 mV past its setting, and the amplify runs at the four fast corners stopped.
- G off until the first reading, with pull-downs on the steer lines. The gain is 20.0 to 39.6 dB at every corner, but G off is the state in which mu falls to 0.62.

Not fixed. The only safe try is the second, which still misses at three corners and does not fit the cell's area. A reading within 200 ns would need a monitor of another kind. The datasheet asks a radio that needs the gain in its first slot to power the part up with PD low, or to release PD 2.3 us before that slot.

The noise figure at the typical process at 85 C
-----------------------------------------------

The sign-off corners ran the typical process at 27 C only. At the typical process at 85 C, which the temperature range allows, the noise figure peaked at 160 GHz at 8.70 dB at 1.9 V, 8.65 dB at 2.0 V and 8.60 dB at 2.1 V, against 8.5 dB (code 7 and both ends of the reference spread, every cell extracted, on the circuit of d76cc01). The corner tt_hot (85 C, 1.9 V) now keeps the case. A scratch .noise run with its per-device summary at 160 GHz put 40 % of the output noise in stage 1's CE device and 38 % in its CB device, with stage 2 at about 13 %. The CB device's noise reaches the output through the capacitance at the midpoint, 8.8 fF of drawn wiring besides the devices and G's emitter, and 5 fF more there cost 0.33 dB.

Three tries, each run at the eight corners and at the crossed corner of slow HBTs with fast passives, on the small-signal decks of the sparam bench at their trimmed codes with every cell extracted:

- MN1 retuned for the top of the band, the series line from 30 to 43 pH and the feed stub from 85 to 112 pH. The noise figure at tt_hot stayed at 8.69 to 8.78 dB, because the network already sat at stage 1's noise match.
- A line between the CE collector and the CB emitter, added to the extracted cell. It read 8.38 dB at 10 pH and 8.13 dB at 20 pH (slow_hot 10.80 and 10.46 dB), but S11 at fast_cold rose to -5.7 and -4.1 dB, as the input's power match moved away from its noise match. Retuning MN1 brought S11 under -7.3 dB only with the noise figure back at 8.57 dB.
- The same line with a second line in the CE emitter, whose real part brings the power match back to the noise match, drawn with the CE collector and the CB emitter as separate pins. The drawn cell has less capacitance on the CB side (4.6 fF) but 3.4 fF on the collector side, and a line of 16 pH (a 70 ohm line, its capacitance half at each end) with a 5 pH emitter line read 8.51 dB. Retuning the two lines with the input tank capacitor, the best that kept S11 under -7.8 dB at every corner was 8.46 dB.

Fix: the third try, with a 22 pH mid-node line, a 7 pH emitter line and the input tank capacitor at 5.3 um instead of 5.88 um. In the run of ``signoff run signoff/fielna.toml`` on c22d63e the noise figure is 8.47 dB at tt_hot and lower at every corner than before (slow_hot 10.92 dB against 11.22 dB, tt 7.31 dB against 7.51 dB), S11 is -7.81 dB at worst against -7.49 dB, and mu is unchanged. S21 at slow_hot moves from 17.37 to 17.35 dB and the trimmed spread at slow_cold from 2.24 to 2.34 dB, both still within their rows. The crossed corner of slow HBTs with fast passives reads 8.98 dB against 9.26 dB (``signoff sim crossings/fielna.toml sparam``). The margin at tt_hot is 0.03 dB. Two more steps were left out: halving R_CB read another 0.07 dB in a scratch run, but the wider resistor shorts the cbb and cbd pins in the drawn cell, and narrowing the bridge to G took 0.7 fF off the CB side at the cost of inductance in G's emitter that the simulation does not see.

The line's two nodes needed guesses in the stability benches' operating point (at slow_hot and fast_hot the transient fallback took over without them), and the ceiling loop bench needed one for vbias at fast_cold_low. The operating point stays fragile. Two points of the crossed corners still fall back to the transient (see the design notes, "Crossings"). The same guess in the small-signal decks mended the crossed one, but it sent mismatch sample 9 at tt to the fallback (18.29 dB against 20.03 dB without it), and other guesses for the midpoint or the monitor's held gates moved the fallback to other corners of the stability benches, so the small-signal decks have no guess for the midpoint.

Wake-up at the trimmed code with the reference 15 % low
-------------------------------------------------------

The wake bench ran every corner at code 8 with the reference at the corner's own end of its spread. A part with the reference 15 % low is trimmed to code 14, and there the supply current came within 5 % of its final value 203.5 ns after release at slow_cold, 204.4 ns at fast_cold and 201.8 ns at fast_cold_nominal, and in scratch runs of the wake deck at code 14 with the reference at 0.85 it took 250 ns at fast_hot (circuit of 39c168f, every cell extracted). The wake bench now trims each part as the tester does, and the row wake_trimmed judges both ends of the spread.

Scratch runs of the wake deck with the servo's nodes probed showed three causes.

- The steer tail and the 0.5 uA feed into the replica base came from the iref line, while the pull that the replica needs follows the trimmed DAC current. The servo's balance therefore sat 1 to 17 mV above ymid with the reference low and 13 to 20 mV below it with the reference high.
- The hold switches left the servo 7 to 17 mV under ymid as they opened (the NMOS channel charge wins). With the reference high this cancelled most of the balance error, and with it low it doubled it, so the current fell to 14 to 16 % under its final value at the fast corners just after the hold.
- The error amplifier's fold was still settling when the hold ended. Its mirror node moved by 30 mV after the hold, and the current that its gate capacitance drew drove the servo the wrong way for 40 to 60 ns (25 mV down at fast_hot while the stage current was low).

Tries, in scratch runs of the wake deck with the devices changed in the reduced extraction of the bias cell (no new wiring), at the eight corners with codes 14 and 3 at the two ends of the spread:

- Ideal hold switches: fast_cold at 0.85 went from 204 to 197 ns, but fast_cold at 1.15 from 105 to 165 ns, since the switches' charge no longer cancelled the balance error there.
- The steer tail, the feed and ymid all from DAC lines: the balance no longer moved with the spread, but those lines come up late after release and the preset followed them, 288 ns at slow_hot.
- Hold switches of 4 um: 243 ns at fast_hot, and at slow_cold the preset was 32 mV short.
- The feed at half the steer tail, which cancels it at ymid whatever the reference, and a pull from the DAC copy for what the replica needs: the balance stopped moving with the spread, but with the amplifier still settling the worst was 266 ns.
- The error amplifier at twice its currents with 2 pF on the servo node: 115 to 157 ns with the reference low, but 170 to 180 ns with it high and 223 ns at slow_cold, where the preset charged too slowly.
- Both together, with ymid at 72 uA to charge the larger capacitor and the tail and cascode sink twice as wide: 177 to 199 ns at worst for pulls of 0.62 to 0.68 um, but G settled only 1.8 us after release at the fast, cold corners with the reference low, because the extra gate on ncopy2 slowed that line and the monitor's kick then left its reader short. The same currents from devices of the same gate area at half the length read 179 ns at worst.

On the drawn cell three more faults showed in the whole run. With 20 um hold switches the first release after a power-on took 202.9 ns at slow_cold, because at -20 C and 1.9 V only the PMOS conducts at the servo's level and the 2 pF preset was 14 mV short when the hold ended. The trim span below mid-scale fell to 19.94 % at tt_hot, because the 10u/10u mirror at twice its current held its gate about 0.15 V above the output and the difference in VDS gave the servo a systematic offset of about 0.17 mV. A 10u/5u mirror removed it but moved the balance, and slow_hot then took 192 to 195 ns. And the small-signal and stability decks fell back to the transient operating point at several corners until the servo node, ymid, the amplifier's output and the steer lines got guesses.

Fix: the last try, with the pull 0.72 um wide, 40 um hold switches and a 10u/7.5u mirror. In the run of ``signoff run signoff/fielna.toml`` on 7decfb8 the supply current is within 5 % of its final value 105 to 179 ns after release at both ends of the spread (slow_hot with the reference low last), the first release after a power-on takes 118 to 167 ns, and no operating point falls back to the transient. The nominal part draws 0.17 mA more, so the trim target moved to 22.26 mA. Two figures moved the wrong way within their rows: the largest trim step at slow_hot is 2.91 % against 2.73 %, since the DAC copy's pull changes with each code and the servo at slow_hot has not quite caught up 600 ns later, and the steer drop at tt_hot is 4.15 mV against 3.16 mV. The gain 200 ns after the first release after a power-on is lower by 0.2 to 0.4 dB at tt and at the fast corners (16.89 and 16.97 dB at fast_cold_nominal and fast_cold_low, which held 17.23 and 17.33 dB), because the old circuit's supply current was still 2 to 3 % above its final value at that time; the worst corner moved from -0.91 to -0.32 dB. With the reference 15 % low the stage 2 and 3 lines of the fast parts at -20 C below 2.1 V fall 9.1 and 12.3 mV below their setting for about 20 ns after the hold. They fell 7.1 and 7.8 mV on the old circuit at code 14, and no row judges that point, so it is listed in signoff/pending.
