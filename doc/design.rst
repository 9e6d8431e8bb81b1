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

The reference current IREF (100 uA, ±15 %, flat over temperature) is drawn out of the iref pin through a diode-connected sg13_hv PMOS. A copy of it drives an NMOS mirror that sinks four times IREF from the line diode of the DAC, so that the 44 DAC gates (about 11 pF) settle quickly after power-down. The DAC is 29 fixed units and 1, 2, 4 and 8 switched units, each unit one sg13_hv PMOS of 100 um2 of gate carrying about 44.4 uA. A switched unit has its gate taken to the mirror line or to VCC, so that its drain keeps the full headroom. Mid-scale is the mean of codes 7 and 8 (36.5 units), which gives a step of 2.74 % and a span of ±20.5 %.

The DAC current runs a replica cascode: an Nx = 1 npn13G2 CE device with four R_B units in series under an Nx = 1 CB device on VCAS. The stage has four times the emitter and one quarter of the base resistor, so each stage carries four times the DAC current. The replica's CE device sits at the stage's VCE and density, so its junction heats like the stage's, and the stage current stays within about 1 % of four times the replica current at every corner.

The base-current buffer senses the replica collector with a PMOS whose source is on VCC. That PMOS drives an NMOS mirror, which pulls VBIAS down against a standing PMOS pull-up of three times IREF. The extra inversion of the mirror is what makes the loop negative. Without it (a PMOS that drives VBIAS directly against a pull-down) the loop is regenerative and latches. The sense node sits one VSG below VCC, which leaves the DAC about 0.9 V at slow_cold. The loop is compensated by a 1.2 pF Miller capacitor with 8.4 kohm in series, from the sense node to the replica base, which gives 70.5 to 86.7 degrees of phase margin over the corners with the stage decouplers on VBIAS. The pull-up hangs on the small iref line, so that VBIAS comes up first on wake-up and the loop then follows the DAC current up instead of catching an overshoot.

VCAS is a 350 ohm rppd drop below VCC, behind a PMOS power-down header, carrying a 0.4 mA sink plus the CB base currents. It sits 0.19 to 0.22 V below VCC over the corners. The CB device then sees at most about 1.12 V, and the CE device keeps at least 0.74 V at slow_cold and 1.9 V.

Power-down
----------

PD is active high at VCC level. It pulls every PMOS mirror and buffer gate to VCC, opens the VCAS header, pulls VBIAS and VCAS to ground, and opens the compensation capacitor, which is parked at 0 V so that the replica base need not slew it through its series resistor on wake-up. The reference that feeds iref is expected to share PD. Supply current in power-down is a few nA at 85 C and 2.1 V, and the supply current settles within 5 % of its final value 60 to 95 ns after PD falls.

Production trim
---------------

The tester reads the DC supply current at 27 C and 2.0 V at each of the 16 codes and runs the procedure in ``fielna.trim`` (``python3 -m fielna.trim READINGS --target AMPS``). It returns the code whose reading is nearest the target, and ties go to the lower code. It refuses to return a code for a missing, duplicated or garbled reading, for readings that do not rise by at least half the mean step from each code to the next, and for a target more than half a step beyond the readings. The target is the typical part's mid-scale supply current, the mean of codes 7 and 8, which the datasheet gives.

The trim sets current density at 27 C only. It cannot see device speed, so the gain still moves with the HBT corner after trim (see the datasheet for the trimmed S21 spread).

Bias cell layout
----------------

The bias cell is drawn in Magic by ``layout/bias.tcl`` from the kit's PCells, which ``layout/devices.py`` writes from ``cells/bias.spice``, so every device size comes from the netlist and a changed value redraws with ``make layout``. The devices sit in horizontal bands. A MOS band hangs its devices from one line at the top of their active areas, with the gate straps above that line, a well or substrate tie strip above the straps, and the bulk track on top of the strip. Sources and drains drop to Metal2 tracks in a channel under the band and gates rise to tracks in a channel over it. Every track runs to the right, where each net that crosses bands, and each port, has a Metal3 spine. The ports are labelled at the top ends of their spines.

.. figure:: img/bias.png

   The bias cell, drawn by ``make images`` from the built GDS: the DAC array at the bottom, the replica and the compensation capacitor at the top left, and the spine field at the right.

Each group of the netlist is placed by one procedure, which adds its devices to the bands it uses (group_dac, group_reference, group_logic, group_buffer, group_compensation, group_vcas, group_clamps, group_replica). A new group, such as the summed-current servo, gets a procedure of its own and either joins existing bands or declares new ones, and the channels and spines follow from its nets.

From the bottom up, the cell holds the DAC array, the line driver with the control inverters and trim switches, the PMOS band of the reference, buffer, compensation switch, VCAS header and clamps, the NMOS band below them in the same order, the R_B units, and the replica HBTs with the compensation capacitor and its resistor. The power-down clamps sit beside the nodes they clamp, because clamps drawn with the logic at the far end of the cell made long spines on the loop nodes and cost 2 degrees of phase margin. The cell is 51,843 um2 (bounding box), against a budget of 55,000 um2.

The DAC is an array of 5 by 9 units inside a ring of dummy units, all tied to VCC. Bit 0 takes the centre, and every other bit takes pairs of units placed point-symmetrically about it, so the centroid of each bit is the centre of the array. The pairs of each bit are picked one at a time as far as possible from the units that bit already holds, less half their distance from the centre, so that no bit ends up along one edge. The 29 fixed units are odd in number, so one fixed unit has a dummy as its mirror. The layout script prints the array (top row first, F fixed, D dummy):

.. code-block:: text

   D F F F F 3 2 F F
   3 2 F F 3 F F 1 F
   F F F 3 0 3 F F F
   F 1 F F 3 F F 2 3
   F F 2 3 F F F F F

The reference diodes and their copies are placed A B B A between dummy PMOS, and the NMOS copy sits in the middle of the four line-driver NMOS, between dummy NMOS. The four R_B units of the replica are in one row between dummy resistors, and the two replica HBTs sit side by side between dummy HBTs, at the top of the cell, as far as it allows from the line driver, the VCAS sink and the DAC. Every dummy has all its terminals on one supply, so LVS drops it and the schematic carries none.

The extracted wiring lowers the phase margin of the base-current buffer loop. The sense node, which collects the drains of the whole DAC, carries about 0.41 pF of wiring, and the other loop nodes 50 to 100 fF each (ndrv, vbias, rbase, zero, comp). The margin still clears the 45 degree limit at every corner run.

.. list-table::
   :header-rows: 1

   * - Bench, tt unless named
     - Schematic
     - Extracted
   * - bias_loop phase margin
     - 75.5 deg
     - 63.9 deg
   * - bias_loop phase margin, fast_cold
     - 70.5 deg
     - 56.2 deg
   * - bias_loop unity-gain frequency
     - 143 MHz
     - 109 MHz
   * - trim_step, trim_span_down, trim_span_up
     - 2.73 %, 20.43 %, 20.34 %
     - 2.73 %, 20.43 %, 20.34 %
   * - trim_step_mismatch, worst of 20 samples
     - 2.81 %
     - 2.83 %

Note that the extracted netlist has one device for each finger, so its mismatch samples draw differently from the schematic's.
