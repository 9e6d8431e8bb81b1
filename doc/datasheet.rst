Fielna datasheet
================

Fielna is a three-stage cascode low-noise amplifier for 135 to 160 GHz in IHP SG13G2, with a 4-bit production bias trim, a summed-current servo, an on-chip speed monitor that sets a gain control in every stage, and a power-down input. It is delivered as a hard macro with 50 ohm RF ports.

All three leaf cells are drawn. In the figures below the two stage cells are simulated from their Magic extraction (capacitance only), with the ground returns and CB-base paths as lumped inductors estimated from the drawn cells, and the bias cell from its schematic, for the reasons given under Known limitations. Signoff labels such rows "on the schematic", because one cell is. No figure is from the behavioural model, which is not built yet. Each table names the run that made it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply vcc
     - 1.9 to 2.1 V
   * - Temperature
     - -20 to 85 C
   * - Reference current out of iref
     - 100 uA ±15 %, flat over temperature, off while pd is high
   * - pd, trim0 to trim3
     - VCC-level static inputs (pd high is off)

The corners are tt (2.0 V, 27 C), slow_cold and slow_hot (ss MOS, wcs resistors, capacitors and HBTs, 1.9 V, -20 and 85 C) and fast_hot and fast_cold (ff, bcs, 2.1 V, 85 and -20 C). Each small-signal row is run with the reference at 0.85 and 1.15 of nominal at every corner, after the trim that the tester would pick at 27 C.

Performance
-----------

The figures below are from the CI run (``.ci/run``, which calls ``signoff run`` on every configuration in signoff/) on a clean clone of commit 4b19a5d, with the stage cells extracted and the bias cell on its schematic. "Typical" is the tt corner and "Worst" the worst over the five corners and both ends of the reference spread.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical
     - Worst (corner)
     - Status
   * - S21, 135 to 160 GHz, after trim
     - at least 17 dB
     - 21.01 dB
     - 17.30 dB (slow_hot)
     - met
   * - S21, mismatch samples at both ends of the reference spread (tt)
     - at least 17 dB
     - 
     - 18.02 dB
     - met, all 20 samples trimmed
   * - Noise figure, 135 to 160 GHz, 290 K source
     - at most 8.5 dB
     - 7.43 dB
     - 11.18 dB (slow_hot)
     - missed at slow_hot, 8.19 dB at slow_cold
   * - S11, 135 to 160 GHz
     - at most -7 dB
     - -7.94 dB
     - -7.23 dB (fast_cold)
     - met
   * - S21 at 145 GHz against typical, after trim
     - at most 2.5 dB
     - 0.11 dB
     - 2.09 dB (slow_cold)
     - met
   * - S21 at 145 GHz against typical, before trim (reported)
     - none
     - 1.00 dB
     - 2.96 dB
     - reported
   * - Transient gain at 145 GHz, tone from 200 ns after power-down release
     - at least 17 dB
     - 30.7 dB
     - 20.0 dB (slow_hot)
     - met, with G still settling (see Known limitations)
   * - mu of each stage, 1 to 300 GHz, every trim code, G set and at its largest loss
     - above 1
     - 1.014
     - 1.0099 (fast_cold)
     - met
   * - The same with every return and CB-base path 1.5 times its estimate
     - above 1
     - 1.014
     - 1.0099 (fast_cold)
     - met
   * - Supply current within 5 % of final after power-down release
     - at most 200 ns
     - 112 ns
     - 147 ns (slow_cold)
     - met
   * - Supply current in power-down, 85 C, 2.1 V
     - at most 5 uA
     - 0.14 uA
     - 0.19 uA (slow_cold process)
     - met
   * - DC power
     - at most 90 mW
     - 44.8 mW
     - 
     - met
   * - CB device VCE at 2.1 V
     - at most 1.5 V
     - 0.93 V
     - 0.98 V (slow_hot)
     - met
   * - Base-current buffer phase margin
     - at least 45 deg
     - 79.3 deg
     - 63.6 deg (fast_cold)
     - met
   * - Trim step, largest, of mid-scale
     - at most 3 %
     - 2.73 %
     - 2.79 % (20 mismatch samples)
     - met
   * - Trim span below and above mid-scale
     - at least 20 %
     - 
     - 20.42 % and 20.39 %
     - met
   * - Model S21 against the transistors
     - at most 1 dB
     - 
     - 
     - model not built

The amplify bench took 66 to 83 s of CPU time a corner (``signoff sim signoff/fielna.toml wake amplify --samples 0`` on the netlist of commit 35db458, schematic bias cell) and 319 to 388 s on the bias cell's extraction. The crossed corners (``make crossings``, outside CI) are given in the design notes.

Curves
------

.. figure:: img/band.png

   S-parameters and noise figure at typical after trim (``make plots`` on commit 4b19a5d, stage cells extracted, bias cell schematic).

.. figure:: img/trim.png

   Summed stage current against trim code at typical (the same run).

.. figure:: img/wake.png

   Supply current and the stage 2 steer offset after power-down is released at typical (``make plots`` on commit 4b19a5d). The current is within 5 % of its final value about 112 ns after release, and the steer offset reaches its setting after about 560 ns, from the side of less loss.

Production trim
---------------

The tester measures the DC supply current at 27 C and 2.0 V at each trim code 0 to 15 and runs ``python3 -m fielna.trim READINGS --target AMPS``, where READINGS holds one ``code amps`` line a code. The target is the supply current of the nominal typical part with no mismatch draw at mid-scale (the mean of codes 7 and 8), from the trim sweep of the sparam bench in the CI run above. Every part is trimmed against this one figure. The procedure prints the code nearest the target, and ties go to the lower code. It prints no code and exits non-zero when a reading is missing, duplicated or unreadable, when the readings do not rise by at least half the mean step from one code to the next, or when the target lies more than half a step outside them. The code is then fused into trim0 to trim3.

Gain control and speed monitor
------------------------------

The supply-current trim sets the stage current and cannot see device speed, so a gain control in every stage takes the excess gain out at the faster corners. It steers part of each stage's current past the common-base device into the supply, so the supply current, and with it the trim, does not depend on its setting. An on-chip monitor sets it from the base current of a device held at the replica's density, under a cascode at about a stage device's VCE. The monitor's currents come from a copy of the trim DAC, so they follow the trimmed current. The method relies on the kit pairing low current gain with low speed: a part whose beta and speed move apart is corrected only as well as that pairing holds. The monitor reads base current alone (its temperature input is not built), and on a grid of HBT corner and temperature it leaves the fast device at -20 C about 3 dB high and the slow one about 2.7 dB low.

Known limitations
-----------------

- The noise figure at slow_hot is 11.2 dB (8.5 dB needed). The slow, hot device's first stage alone has a noise figure of at least 7.4 dB at 145 GHz.
- The gain control does not rest at its largest loss on wake-up. It starts on the side of less loss and reaches its setting about 0.6 us after release, so for that time the gain is up to about 10 dB above its trimmed value, and at fast_cold a stage with G fully off is not unconditionally stable (mu 0.92 to 0.97 in scratch runs).
- The monitor has no temperature input yet (see above).
- The bias cell's figures in the table come from its schematic. Single benches on its extraction meet wake (104 to 188 ns), the transient gain (19.4 to 31.7 dB), the loops, the trim and stability, but with every return at 1.5 times its estimate stage 1's mu at fast_hot is 0.983, because the drawn gain-control lines couple into the steer bases.
- The behavioural model is not built yet.
