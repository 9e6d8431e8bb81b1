Design notes
============

Fielna is three npn13G2 cascode stages between lumped matching networks, biased from one replica through a trimmed PMOS DAC. These notes explain the choices to a colleague who picks the design up. Every figure here is from the schematic, at the typical corner unless a corner is named. Figures of rows come from the CI run of commit 684af70 (the datasheet gives each one). The device figures (fT, fmax, noise optimum) come from scratch ngspice runs of one Nx = 4 device at its stage bias, typical models, which are not kept in the project.

Signal path
-----------

Each stage is a common-emitter npn13G2 (Nx = 4) under a common-base npn13G2 of the same size, at about 6.5 mA. That current sits a little below the peak of fT (about 350 GHz) and fmax (about 445 GHz), where the noise figure of the bare device is 4.2 dB at 145 GHz for a source of about 47 + j34 ohm. The CE emitter goes straight to the cell's RF ground pin. The CB base sits on VCAS through a small rppd resistor and a MIM decoupler, and the resistor damps the negative resistance that the CB-base path inductance makes at the CB emitter.

The networks follow the doubly-tuned transformer of "A D-Band Low-Noise-Amplifier in SiGe BiCMOS with Broadband Multi-Resonance Matching Networks" (Section II), realised as its T-equivalent. Between two stages there is a series line from the driving collector, a shunt stub that carries VCC to that collector, a series L-C tank that resonates in band and is the DC break, a shunt stub that carries bias to the next base, and a series line into that base. The input network MN1 is a series tank followed by a long shunt stub to the decoupled base feed and a short series line into the stage-1 base, which together take 50 ohm towards the noise optimum of stage 1. MN5 has the interstage topology with its own values and ends in 50 ohm. A resistive load R_L (rsil behind a MIM) sits at the collector of each stage for stability.

Every line and stub is a lumped inductor with a series resistance for a Q of 25 at 145 GHz, kept in the top netlist outside the cells. Each network is a subcircuit of its own in the top netlist (input_network, interstage_a and interstage_b on either side of the tank capacitor, output_network), and the one-stage and stability benches instantiate the same subcircuits, so every network value is written once. Magic extracts no inductance, so the ground returns (10 pH each), the CB-base paths (10 pH) and the supply feeds (30 pH) are lumped inductors in the top netlist too (subcircuit stage_returns).

Each stage cell brings out four RF ground pins: the emitter (gnd_rf), the CB-base decoupler (gnd_cb), the base-feed decoupler (gnd_feed) and the supply decoupler with R_L (gnd_sup). The split matters. With one shared return the decouplers resonated with it and stages 2 and 3 showed mu below 1 near 100 GHz. With the CB-base decoupler on the emitter's return, the return coupled the CB base to the emitter and gave a regenerative gain that grew with device speed: a bare stage then had an MSG of 11.2 dB at 145 GHz against 15.0 dB with separate returns, and the chain was not unconditionally stable at fast_cold (mu 0.37). Separate returns did not reduce the S21 drop at slow_cold, which stays at about 5 dB untrimmed.

Gain over corners
-----------------

The kit's HBT corners move a stage's available gain far more than any bias current can. At the stage's 6.5 mA an Nx = 4 cascode holds about 18 dB of MAG at 145 GHz at typical and only 11.5 dB with wcs devices at 85 C, and at fast_cold it is only conditionally stable. So the stages are designed for the slow, hot device, and a gain control G in every stage takes the excess out at the faster corners.

For slow_hot the returns and the CB-base path are drawn as short as the cells allow (see "Layout"), the CB base has 3.4 ohm of rsil in series, and no fixed load resistor sits at the collector. The networks were retuned with slow_hot as the design corner, first for gain with G off, then with the monitor in the loop over five corners at once (tt, slow_hot, slow_cold, fast_hot and fast_cold, trimmed as a tester would), weighing the band minimum of S21, S11 and the noise figure at typical and slow_cold, and the spread of S21 at 145 GHz.

G is an npn13G2 beside the CB device whose emitter shares the midpoint. When its base rises above VCAS it steers part of the CE current into the stage's supply node, so the CB device and the load see less of the signal while the supply current stays the same. The trim, which reads supply current, is therefore blind to G. The midpoint is a node of a few ohms, so G costs little when off (about 0.5 dB a stage at slow_hot for Nx = 2). Its base is decoupled and damped like the CB base, and 10 kohm of rppd inside the cell tie it to VCAS. Stages 2 and 3 steer with Nx = 4, so that the offset they need above VCAS stays under about 50 mV (VCAS sits only 0.09 to 0.13 V below VCC). Stage 1 steers with Nx = 1 and gets 0.4 of the monitor's push, because lower gain in stage 1 lets the later stages' noise through.

The speed monitor in the bias cell reads the base current of an Nx = 1 npn13G2 held at the replica's emitter density (89 uA at mid-scale) under a cascode on VCAS, so it sits at about a stage device's VCE. The kit ties low beta to low speed, and this reading is what the map turns into gain control. A copy of the trim DAC (0.22 of a unit) sets the monitor's currents, so they follow the trimmed current and not the reference spread. Each stage gets a fixed push (28 uA, stage 1 0.4 of it) less 200 times the base current, and that current flows in the stage's 10 kohm to VCAS. At slow_hot the base current wins and G is off. At fast_cold the push wins and G takes most of the excess out. Two values set the map, the push (the width of one NMOS copy) and the base-current gain (the width of the three NMOS outputs). They were chosen on a grid of HBT corner (bcs, typ, wcs) and temperature (-20, 27, 85 C) at typical passives, MOS and supply, never on the five sign-off corners, to make S21 at 145 GHz as equal as possible over the grid. On that grid the worst point sits 1.7 dB from the typical one (scratch runs). The crossed corners then test the map on points it was not designed on (see "Crossings").

The method relies on the kit pairing low beta with low speed. A part whose beta and speed move apart is trimmed only as well as that pairing holds, and the grid shows that temperature does not follow it exactly: at -20 C the map leaves the fast devices about 1 dB high and the slow ones about 1.7 dB low.

Bias and trim
-------------

The reference current IREF (100 uA, ±15 %, flat over temperature) is drawn out of the iref pin through a diode-connected sg13_hv PMOS. A copy of it drives an NMOS mirror that sinks twice IREF from the line diode of the DAC. The DAC is 29 fixed units and 1, 2, 4 and 8 switched units, each unit one sg13_hv PMOS of 100 um2 of gate (20u/5u) carrying about 11.1 uA. A switched unit has its gate taken to the mirror line or to VCC, so that its drain keeps the full headroom. Mid-scale is the mean of codes 7 and 8 (36.5 units), which gives a step of 2.74 % and a span of ±20.5 %.

The kit draws the area of every npn13G2 instance with 10 % sigma, so a replica alone sets the summed stage current only to about 11.5 %. A servo therefore holds the summed current of the three stages at 49 times the DAC current. The stages are fed from VCC through seven rsil units in parallel inside the bias cell (pin vstage, 1.19 ohm, about 23 mV at mid-scale), and a quarter of the DAC current, turned round in NMOS units, flows from VCC through 28 of the same units in series. An error amplifier compares the two drops. Its NMOS pair (400u/20u a side) sits on the sense nodes, which are too close to VCC for a PMOS pair, and is folded into PMOS cascodes under rppd tops into a small NMOS mirror. Its output node carries 1 pF, the servo's own dominant pole, and steers a 2.5 uA tail between the replica base and VCC.

The replica is an Nx = 1 npn13G2 at a quarter of a stage emitter's current (0.4 mA, fed from the iref line) under an Nx = 1 CB device on VCAS, with 58 kohm of rppd between VBIAS and its base and 80 ohm of rsil in its emitter. The steered current raises VBIAS above the replica's base through that resistance, so it sets the stage current against the replica's, and a fixed 0.5 uA fed into the replica base puts the servo at the middle of its range at every corner. The emitter resistor stands in for the stage device's larger ohmic drops, and the base resistance is larger than a matched IB drop would need, because at a quarter of the density the replica's beta is higher. The base-current buffer is unchanged: a PMOS senses the replica collector and drives an NMOS mirror that pulls VBIAS down against a PMOS pull-up of 2 IREF. The replica and buffer loop is the fast inner loop. Its Miller compensation (0.3 pF with 33.6 kohm) is the first cut's network scaled by four in impedance.

The servo loop is measured by its own bench (servo_loop), broken in the stages' supply feed. The bench also prints where the servo sits in its steering range (servo_balance_v) and the two sense drops. The error amplifier's offset is set by its input pair (about 0.08 mV a device) and, more, by its small mirror (about 0.2 mV referred to the input), which has to be small so that its node comes up within the wake-up hold. In the trim runs the residual spread of the summed current over mismatch samples is about 1.4 % sigma, against about 11.5 % with the replica alone.

After power-down the servo output is tied to its balance point for about 25 ns, and after power-on for about 100 ns, so that it does not wind up while the inner loop brings the stages up. During the hold two more NMOS copies pull the DAC line and the error amplifier's tail runs at four times its current, so that the DAC copy and the amplifier are settled when the servo starts. A MIM at vstage takes the shared feed back to ground at RF.

VCAS is two VBEs of an Nx = 1 stack plus the drop of 1.6 kohm of rppd under it, fed from VCC through 420 ohm of rppd behind the PMOS power-down header. The stack runs far below the stage density, so its VBEs sit below the stage pair's and the resistor lifts them back. At 1.9 V and -20 C the supply clips VCAS, and the CE collector-base junction is then forward biased by about 0.05 V with the CB device out of saturation. At 85 C the CE junction stays reverse biased, and no CB device sees more than about 1.04 V of VCE at 2.1 V.

The bias cell draws about 1.9 mA at the typical corner and code 8: IREF 0.10, its copy 0.10, the DAC line 0.20, the DAC 0.41 and its copy 0.10, the replica 0.40, the buffer 0.22, VCAS 0.31 and the servo amplifier 0.08.

Power-down
----------

PD is active high at VCC level. It pulls every PMOS mirror and buffer gate to VCC, opens the VCAS header, pulls VBIAS and VCAS to ground, parks the error amplifier's cascode gates at VCC and its mirror at ground, and opens the compensation capacitor, which is parked at 0 V so that the replica base need not slew it through its series resistor on wake-up. The reference that feeds iref is expected to share PD.

Production trim
---------------

The tester reads the DC supply current at 27 C and 2.0 V at each of the 16 codes and runs the procedure in ``fielna.trim`` (``python3 -m fielna.trim READINGS --target AMPS``). It returns the code whose reading is nearest the target, and ties go to the lower code. It refuses to return a code for a missing, duplicated or garbled reading, for readings that do not rise by at least half the mean step from each code to the next, and for a target more than half a step beyond the readings. The target is one fixed figure, the mid-scale supply current (mean of codes 7 and 8) of the nominal typical part with no mismatch draw, which the datasheet gives. Every corner and every mismatch sample is trimmed against it, as a tester would, and never against a typical part that keeps the sample's own draw. The benches make the nominal part from the signoff header by taking every library section to its typical one without mismatch and dropping the seed (``fielna.spice.typical_header``). In the trim sweep each code is held for 600 ns, which the servo needs to settle a step, and the reading is the mean over the last 100 ns.

The trim sets current density at 27 C only. It cannot see device speed, so the gain still moves with the HBT corner after trim (see the datasheet for the trimmed S21 spread).

Bias cell layout
----------------

The bias cell is drawn in Magic by ``layout/bias.tcl`` from the kit's PCells, which ``layout/devices.py`` writes from ``cells/bias.spice``, so every device size comes from the netlist and a changed value redraws with ``make layout``. The devices sit in horizontal bands. A MOS band hangs its devices from one line at the top of their active areas, with the gate straps above that line, a well or substrate tie strip above the straps, and the bulk track on top of the strip. Sources and drains drop to Metal2 tracks in a channel under the band and gates rise to tracks in a channel over it. Every track runs to the right, where each net that crosses bands, and each port, has a Metal3 spine. Spines whose spans do not overlap share a column. The ports are labelled at the top ends of their spines.

.. figure:: img/bias.png

   The bias cell, drawn by ``make images`` from the built GDS: the DAC array at the bottom, the error amplifier's input pair in the middle, the sense array at the top and the spine field at the right.

Each group of the netlist is placed by one procedure, which adds its devices to the bands it uses (group_dac, group_reference, group_logic, group_buffer, group_compensation, group_vcas, group_clamps, group_replica, group_servo, group_error_amp, group_hold, group_monitor). A device that no group places stops the build with its name, so a device added to the netlist, for example to the servo's hold logic, must be given a place. The hold logic is picked by name (xih, xis, xh and xvpc), so a new gate of that family joins its bands by itself.

From the bottom up, the cell holds:

- the DAC array, with the monitor's copy DAC beside its middle rows so that it sees the same gradients,
- the line driver with the control inverters and trim switches,
- the PMOS band of the reference, buffer, compensation switch, VCAS header, replica feed and clamps, and the NMOS band below them in the same order with the monitor's mirrors,
- the servo's NMOS band (DAC copy, tail, mirror, steering pair, hold logic) and PMOS band (fold cascodes, monitor outputs, hold logic),
- four rows of the error amplifier's input pair,
- the HBTs of the replica, the VCAS stack and the monitor,
- four bands of long rppd laid along the band (the fold tops, the cascode bias top, the zero resistor and the power-on resistor),
- the MIMs with R_B and the shorter resistors,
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

One side of the input pair (400u/20u, 16 fingers) would be a PCell 327 um wide, so the Makefile asks ``layout/devices.py`` for eight PCells a side (50u/20u, two fingers each). LVS merges them into the one instance of the netlist, as it merges the fingers of every device, so the schematic keeps its single instance. The sixteen pieces sit in four rows of A B B A and B A A B with a dummy NMOS at each end of a row, so both sides share one centroid.

The reference diodes and their copies are placed A B B A between dummy PMOS, the NMOS copy sits in the middle of the four line-driver NMOS, and the reference unit of the DAC copy sits in the middle of its four diodes, between dummy NMOS. The seven R_B units of the replica are in one row between dummy resistors. The replica HBTs sit side by side between dummy HBTs, in the middle of the cell, about 110 um from the sense array and 320 um from the DAC, which both dissipate. The monitor's HBTs are in the same band, at its far end. Every dummy has all its terminals on one supply, so LVS drops it and the schematic carries none.

The cell is 247,427 um2 (bounding box), against a budget of 260,000 um2. The device outlines take about 46,000 um2 of it. The bands are as wide as the input pair's rows (250 um), so the narrow bands leave much of the box empty, and a second column of bands is the obvious way to recover it.

The extracted cell holds the same operating point as the schematic (the 18 bias nodes printed from the loop bench at fast_cold agree within microvolts), but its wiring slows both loops. The loop nodes carry 140 to 300 fF each (sense 281 fF, rbase 238 fF, vbias 222 fF, servo 203 fF, ndrv 181 fF, zero 163 fF, comp 136 fF), mostly on Metal3 spines of 150 to 330 um, and the replica base is the worst of them, because R_B (58 kohm) feeds it. The figures below are from ``signoff sim signoff/fielna.toml BENCH --corner tt`` on the schematic and on the extraction.

.. list-table::
   :header-rows: 1

   * - Bench, tt unless named
     - Schematic
     - Extracted
   * - trim_dac step, span down, span up
     - 2.96 %, 21.42 %, 21.93 %
     - 3.16 %, 21.96 %, 23.19 %
   * - trim_dac step, worst of 20 samples
     - 3.07 %
     - 3.32 %
   * - bias_loop phase margin, unity-gain frequency
     - 72.6 deg, 70.2 MHz
     - no figure (T is not real at 1 kHz), about 32 deg at 50 MHz read from the bench's output
   * - bias_loop phase margin, fast_cold
     - 54.1 deg, 102 MHz
     - 1.0 deg, 74 MHz
   * - servo_loop phase margin, unity-gain frequency
     - 65.5 deg, 1.27 MHz
     - 66.7 deg, 1.06 MHz
   * - servo_loop balance, sense drop
     - 7.1 mV, 22.6 mV
     - 7.1 mV, 22.6 mV
   * - wake
     - no figure (supply current still drifts at the end of the record)
     - no figure (the same)
   * - headroom at code 15 and 2.1 V: vce_cb_max, vsd_dac, servo_balance
     - 0.939 V, 0.810 V, 42.0 mV
     - 0.939 V, 0.810 V, 40.6 mV (scratch copy of the bench without its branch-current probes)

The headroom bench reads the bias cell's branch currents from its devices by name, which the extraction does not keep, so on the drawn cell it stops before printing. Its voltages hold to within a few millivolts of the schematic's.

The operating point is unchanged, so the larger extracted step and spans point at settling. Each trim reading is the mean over the last 100 ns of a 600 ns code, and the slower loops have likely not settled by then. The bias loop is the real problem: at fast_cold the extracted wiring leaves it with almost no margin. A trial floorplan with the replica, R_B, the compensation capacitor and the servo's steering pair in adjacent bands did worse (about 15 deg at tt read the same way), so the margin is not lost to spine length alone, and the coupling that costs it is not found yet. The loop bench must also read the inner loop apart from the servo. At its lowest frequency (1 kHz) the servo still turns the loop gain away from the real axis, by about 7 degrees on the schematic and 15 degrees on the extraction, which the bench's reading refuses.
