Fielna datasheet
================

Fielna is a three-stage cascode low-noise amplifier for 135 to 160 GHz in IHP SG13G2, with a 4-bit production bias trim and a power-down input. It is delivered as a hard macro with 50 ohm RF ports.

Every figure on this page is from the schematic (the transistor netlists with estimated wire loads and lumped inductances), from runs made before the bias cell was drawn. None is from an extracted layout or from the behavioural model, which is not built yet. Each table names the run that made it.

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

The figures below are from the CI run (``.ci/run``, which calls ``signoff run signoff/fielna.toml``) on a clean clone of commit 684af70, on the schematic. "Typical" is the tt corner with the nominal reference. "Worst" is the worst over the five corners and both ends of the reference spread, after trim.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical
     - Worst (corner)
     - Status
   * - S21, 135 to 160 GHz, after trim
     - at least 17 dB
     - 18.4 dB
     - 1.35 dB (slow_hot)
     - missed at slow_cold and slow_hot
   * - S21, 10 mismatch samples at typical, after trim
     - at least 17 dB
     - 17.01 to 18.90 dB
     - 17.01 dB
     - met
   * - Noise figure, 135 to 160 GHz, 290 K source
     - at most 8.5 dB
     - 8.21 dB
     - 14.9 dB (slow_hot)
     - missed at slow_cold and slow_hot
   * - S11, 135 to 160 GHz
     - at most -7 dB
     - -7.83 dB
     - -6.08 dB (fast_cold)
     - missed at fast_cold
   * - S21 at 145 GHz against typical, after trim
     - at most 2.5 dB
     - 0.10 dB
     - 12.1 dB (slow_hot)
     - missed at every corner but tt
   * - S21 at 145 GHz against typical, before trim (reported)
     - none
     - 0.76 dB
     - 12.4 dB (slow_hot)
     - reported
   * - Transient gain at 145 GHz after power-down release, after trim
     - at least 17 dB
     - 18.2 dB
     - 5.0 dB (slow_hot)
     - met at tt, missed at the slow corners
   * - mu of each stage, 1 to 300 GHz, every trim code
     - above 1
     - 1.010
     - 1.008 (fast_cold)
     - met
   * - Supply current within 5 % of final after PD falls
     - at most 200 ns
     - 83.9 ns
     - 93.4 ns (slow_cold)
     - met
   * - Supply current in power-down, 85 C, 2.1 V
     - at most 5 uA
     - 0.8 nA
     - 2.6 nA (fast_hot)
     - met
   * - DC power
     - at most 90 mW
     - 45.6 mW
     - 
     - met
   * - CB device VCE at 2.1 V
     - at most 1.5 V
     - 1.08 V
     - 1.12 V (slow_cold)
     - met
   * - Base-current buffer phase margin
     - at least 45 deg
     - 75.5 deg
     - 70.5 deg (fast_cold)
     - met
   * - Trim step, largest, of mid-scale
     - at most 3 %
     - 2.73 %
     - 2.80 % (20 mismatch samples)
     - met
   * - Trim span below and above mid-scale
     - at least 20 %
     - 20.4 % and 20.3 %
     - 20.4 % (slow_hot) and 20.3 % (fast_hot)
     - met
   * - Model S21 against the transistors
     - at most 1 dB
     - 
     - 
     - model not built

The one-stage bench (``make stage``, outside CI, stage 2 between its networks with 50 ohm ports, at the nominal reference and code 8) gives S21 at 145 GHz of 2.76 dB at tt, 1.33 dB at slow_cold, -1.30 dB at slow_hot, 3.46 dB at fast_hot and 5.27 dB at fast_cold, a spread of 6.6 dB against the 0.7 dB that the plan budgeted for one stage.

At typical and code 8 the three stages draw 19.8 mA and the bias 3.05 mA, and each stage carries 1.009 times four times the replica current (``signoff sim signoff/fielna.toml headroom --corner tt --at vdd=2.0``). At slow_cold, 1.9 V and code 15 the CE devices keep at least 0.74 V of VCE, the CB devices see at most 1.12 V, the DAC units keep 0.93 V of VSD, about 0.6 V above saturation, and VCAS sits 0.19 V below VCC (``signoff sim signoff/fielna.toml headroom --corner slow_cold --at vdd=1.9``).

Curves
------

.. figure:: img/band.png

   S-parameters and noise figure at typical after trim (``make plots``, schematic).

.. figure:: img/trim.png

   Summed stage current against trim code at typical (``make plots``, schematic).

.. figure:: img/wake.png

   Supply current after power-down is released at typical (``make plots``, schematic).

Production trim
---------------

The tester measures the DC supply current at 27 C and 2.0 V at each trim code 0 to 15 and runs ``python3 -m fielna.trim READINGS --target AMPS``, where READINGS holds one ``code amps`` line a code. The target is 22.53 mA, the supply current of the typical part at mid-scale (the mean of codes 7 and 8), from the trim sweep of the sparam bench at typical. The procedure prints the code nearest the target, and ties go to the lower code. It prints no code and exits non-zero when a reading is missing, duplicated or unreadable, when the readings do not rise by at least half the mean step from one code to the next, or when the target lies more than half a step outside them. The code is then fused into trim0 to trim3.

Known limitations
-----------------

- Gain follows the HBT corner much more than the trim can correct. After trim, S21 at 145 GHz is 12.1 dB below typical at slow_hot and 8.3 dB above it at fast_cold. At slow_hot the stage device's fT falls from 333 to 240 GHz and its fmax from 414 to 262 GHz, which costs about 4 dB a stage, and more current does not help because the stages already sit at the peak of fT. The trim sets current density at 27 C and cannot see device speed.
- Noise figure exceeds 8.5 dB at the slow corners, and S11 exceeds -7 dB at fast_cold.
- On wake-up the supply current rises about 35 ns after PD falls and overshoots to about 40 mA for some 20 ns before it settles at 22.8 mA (typical). The supply must carry that pulse in every receive slot.
- The bias draws about 3.05 mA against a budget of about 2 mA.
- Every bench feeds IREF flat over temperature, and no PTAT share is built.
- The summed stage current spreads by about 11.5 % sigma over the kit's HBT mismatch, and the trim range covers this with little margin at the ends of the reference spread.
- The figures here predate the layout of the bias cell, and the behavioural model is not built yet.
