Fielna datasheet
================

Fielna is a three-stage cascode low-noise amplifier for 135 to 160 GHz in IHP SG13G2, with a 4-bit production bias trim, a summed-current servo, an on-chip speed monitor that sets a gain control in every stage, and a power-down input. It is delivered as a hard macro with 50 ohm RF ports.

All three leaf cells are drawn, and every figure below comes from their extraction (capacitance only). The two stage cells are simulated from Magic's netlist, with the ground returns and CB-base paths as lumped inductors estimated from the drawn cells, and the bias cell from Magic's netlist with its parallel fingers merged. No figure is from the behavioural model, which is not built yet. Each table names the run that made it.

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

The corners are tt (2.0 V, 27 C), slow_cold and slow_hot (ss MOS, wcs resistors, capacitors and HBTs, 1.9 V, -20 and 85 C), fast_hot and fast_cold (ff, bcs, 2.1 V, 85 and -20 C), fast_cold_nominal and fast_cold_low (ff, bcs, -20 C, at 2.0 and 1.9 V), and tt_hot (tt MOS, typical passives and HBTs, 1.9 V, 85 C). Each small-signal row is run with the reference at 0.85 and 1.15 of nominal at every corner, after the trim that the tester would pick at 27 C.

Performance
-----------

The figures below are from the run of ``signoff run signoff/fielna.toml`` on commit 7decfb8 (every cell extracted). "Typical" is the tt corner and "Worst" the worst over the eight corners and both ends of the reference spread.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical
     - Worst (corner)
     - Status
   * - S21, 135 to 160 GHz, after trim
     - at least 17 dB
     - 21.08 dB
     - 17.35 dB (slow_hot)
     - met
   * - S21, mismatch samples at both ends of the reference spread (tt)
     - at least 17 dB
     - 
     - 19.43 dB
     - met at tt, all 20 samples trimmed; run at tt only, and samples at slow_hot fall below 17 dB
   * - Noise figure, 135 to 160 GHz, 290 K source
     - at most 8.5 dB
     - 7.31 dB
     - 10.92 dB (slow_hot)
     - missed at slow_hot, 8.47 dB at tt_hot and 8.04 dB at slow_cold
   * - S11, 135 to 160 GHz
     - at most -7 dB
     - -9.19 dB
     - -7.81 dB (fast_cold_low)
     - met
   * - S21 at 145 GHz against typical, after trim
     - at most 2.5 dB
     - 0.10 dB
     - 2.34 dB (slow_cold)
     - met
   * - S21 at 145 GHz against typical, before trim (reported)
     - none
     - 0.96 dB
     - 3.07 dB (slow_cold)
     - reported
   * - Transient gain at 145 GHz, tone from 200 ns after power-down release
     - at least 17 dB
     - 20.95 dB
     - 18.40 dB (slow_cold)
     - met
   * - The same, distance from the settled S21 at 145 GHz at the same code
     - at most 1 dB
     - 0.34 dB
     - 0.55 dB (slow_cold)
     - met
   * - Transient gain at 145 GHz, tone from 200 ns after the first release from a power-on with PD high
     - at least 17 dB
     - 10.17 dB
     - -0.32 dB (slow_hot)
     - missed at every corner
   * - The same, distance from the settled S21 at 145 GHz at the same code
     - at most 1 dB
     - 11.12 dB
     - 20.85 dB (slow_hot)
     - missed
   * - mu of each stage, 1 to 300 GHz, every trim code, G set and at its largest loss
     - above 1
     - 1.014
     - 1.0098 (fast_cold)
     - met
   * - The same with every return and CB-base path 1.5 times its estimate
     - above 1
     - 1.014
     - 1.0098 (fast_cold_nominal)
     - met
   * - Supply current within 5 % of final after power-down release, at the code trimmed at 27 C, both ends of the reference spread
     - at most 200 ns
     - 130 ns
     - 179 ns (slow_hot, reference 0.85)
     - met
   * - The same after the first release from a power-on with PD high
     - at most 200 ns
     - 130 ns
     - 167 ns (slow_cold)
     - met
   * - Fall of a steer offset below its setting during wake-up
     - at most 5 mV
     - 2.82 mV
     - 4.15 mV (tt_hot)
     - met at each corner's own reference; 9.1 and 12.3 mV at fast_cold_nominal and fast_cold_low with the reference 0.85, where no row judges it
   * - Supply current in power-down, 85 C, 2.1 V
     - at most 5 uA
     - 0.19 uA
     - 0.26 uA (slow_cold process)
     - met
   * - DC power
     - at most 90 mW
     - 45.2 mW
     - 
     - met
   * - CB device VCE at 2.1 V
     - at most 1.5 V
     - 0.93 V
     - 0.97 V (slow_cold)
     - met
   * - Base-current buffer phase margin
     - at least 45 deg
     - 78.3 deg
     - 60.1 deg (fast_cold_low)
     - met
   * - Summed-current servo phase margin
     - at least 45 deg
     - 75.7 deg
     - 69.7 deg (fast_cold_low)
     - met
   * - VCAS ceiling phase margin, at -20 C where it acts
     - at least 45 deg
     - 
     - 86.4 deg (fast_cold_low)
     - met
   * - Trim step, largest, of mid-scale
     - at most 3 %
     - 2.72 %
     - 2.91 % (slow_hot), 2.83 % over 20 mismatch samples at tt
     - met
   * - Trim span below and above mid-scale
     - at least 20 %
     - 20.11 % and 20.40 %
     - 20.11 % (tt) and 20.29 % (slow_hot)
     - met
   * - Model S21 against the transistors
     - at most 1 dB
     - 
     - 
     - model not built

The crossed corners (``make crossings``, outside CI) are given in the design notes.

Power-down and wake-up
----------------------

PD high removes the bias and leaves 0.16 to 0.26 uA at 85 C and 2.1 V. The speed monitor keeps its last reading through power-down, so after a release the gain returns to its setting without a fresh reading. Until the servo's hold ends, 100 to 150 ns after release, the gain-control lines are held at the largest loss, and G then comes down to its held setting from that side. The reading is refreshed about 1 us after each release.

The wake-up figures below hold for an ideal 100 uA reference (scaled by the corner's spread) that steps to its value within 1 ns of PD's fall, for an ideal supply, and for PD held high at least 2 us, the benches' transmit slot. A reference that comes up more slowly, or a supply with series impedance, lengthens the wake-up and raises the peak current. With the reference from an NMOS mirror that starts with PD and 0.5 nH in series with the supply, a fast, cold part trimmed to code 14 (reference 15 % low) was not within 5 % of its final current 200 ns after release. A shorter transmit slot failed too: after 0.5 us of PD high at tt the supply current was not within 5 % of its final value 200 ns after release, because the hold and preset RCs had not charged. Both cases come from runs outside the benches on the bias cell before its servo was changed (commit 39c168f), and they have not been run on this one. The benches keep the ideal reference and supply and the 2 us slot.

The held reading droops towards more loss through the transmit slot, so a long slot costs gain after release. After a 1 ms slot at fast_hot the held push gate has fallen by over 100 mV, and the gain 200 ns after release is more than 1 dB below the settled S21 (also a run outside the benches). The gain recovers at the refresh.

Nothing is held at power-on. With PD low the monitor starts at its largest loss and reaches its setting once the first reading is made, about 1 us after the supply is up. With PD high no reading is made until PD is released. That first release brings the supply current up like any other, but G stays at its largest loss until the first refresh and reaches its setting 1.8 to 2.2 us after release, so the gain 200 ns after release misses 17 dB at every corner (second table). A radio that needs the gain in its first receive slot must power the part up with PD low and keep it low for a receive slot (the benches use 4 us), or release PD at least 2.3 us before that slot.

The first table gives a release as a radio sees it in every frame. The benches power the part up with PD low, run a 4 us receive slot, assert PD for a 2 us transmit slot and release it. The gain is the transient gain of a -40 dBm tone at 145 GHz that starts 200 ns after release, and its distance is taken from the same part's settled small-signal S21 at the same code. "G settled" is the time after release at which every steer line stays within 3 mV of its final value. The supply current, G settling and the peak come from the wake bench, which trims each part at 27 C as the tester does and releases it at that code, with the reference at both ends of its spread (the code is in parentheses). G settling and the peak are the larger of the two ends. At the nominal reference tt and tt_hot trim to code 7 and settle in 130 and 132 ns. The gain comes from the amplify bench at the corner's own reference and trimmed code. All figures are from the run of ``signoff run signoff/fielna.toml`` on commit 7decfb8 (every cell extracted), benches wake and amplify.

.. list-table::
   :header-rows: 1

   * - Corner
     - Within 5 %, reference 0.85 (ns, code)
     - Within 5 %, reference 1.15 (ns, code)
     - G settled (ns)
     - Peak supply current (mA)
     - Gain at 200 ns (dB)
     - Distance from settled S21 (dB)
   * - tt
     - 130 (14)
     - 129 (3)
     - 152
     - 53.7
     - 20.95
     - 0.34
   * - slow_cold
     - 139 (14)
     - 166 (3)
     - 186
     - 55.0
     - 18.40
     - 0.55
   * - slow_hot
     - 179 (14)
     - 168 (3)
     - 683
     - 36.6
     - 20.20
     - 0.34
   * - fast_hot
     - 133 (14)
     - 105 (2)
     - 121
     - 56.2
     - 20.75
     - 0.23
   * - fast_cold
     - 113 (14)
     - 113 (2)
     - 115
     - 85.3
     - 23.08
     - 0.08
   * - fast_cold_nominal
     - 115 (14)
     - 114 (2)
     - 149
     - 87.1
     - 23.00
     - 0.08
   * - fast_cold_low
     - 116 (14)
     - 115 (2)
     - 129
     - 86.1
     - 22.90
     - 0.05
   * - tt_hot
     - 130 (14)
     - 131 (3)
     - 154
     - 44.0
     - 21.75
     - 0.34

At slow_hot G is off, so its lines still move after 200 ns without moving the gain. The supply current overshoots to 1.3 to 3.9 times its final value (21.8 to 22.6 mA at the trimmed codes) between 19 and 92 ns after release, which the chip's supply network must carry.

The second table gives the first release after a power-on with PD high. PD follows the supply up and is released 2 us later, with no receive slot before it, and the figures are taken as above, from the same run, benches wake_first and amplify.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current within 5 % (ns)
     - G settled (ns)
     - Peak supply current (mA)
     - Gain at 200 ns (dB)
     - Distance from settled S21 (dB)
   * - tt
     - 130
     - 1820
     - 53.3
     - 10.17
     - 11.12
   * - slow_cold
     - 167
     - 2044
     - 48.4
     - 8.22
     - 10.73
   * - slow_hot
     - 164
     - 2201
     - 27.8
     - -0.32
     - 20.85
   * - fast_hot
     - 129
     - 1775
     - 48.4
     - 9.16
     - 11.82
   * - fast_cold
     - 119
     - 1843
     - 74.9
     - 16.79
     - 6.37
   * - fast_cold_nominal
     - 119
     - 1850
     - 85.2
     - 16.89
     - 6.19
   * - fast_cold_low
     - 118
     - 1862
     - 86.5
     - 16.97
     - 5.98
   * - tt_hot
     - 132
     - 1834
     - 40.9
     - 6.14
     - 15.95

Curves
------

.. figure:: img/band.png

   S-parameters and noise figure at typical after trim (``make plots`` on the circuit of commit 7decfb8, every cell extracted).

.. figure:: img/trim.png

   Summed stage current against trim code at typical (the same run).

.. figure:: img/wake.png

   Supply current and the three steer offsets after power-down is released at typical, code 7, in the radio frame above (the same run). Until the servo hold ends the lines are pulled towards the push's supply, which at this corner holds them a little above zero, and then they come down to their held setting.

Production trim
---------------

The tester measures the DC supply current at 27 C and 2.0 V at each trim code 0 to 15 and runs ``python3 -m fielna.trim READINGS --target AMPS``, where READINGS holds one ``code amps`` line a code. The target is 22.26 mA, the mid-scale supply current (the mean of codes 7 and 8) of the nominal typical part with no mismatch draw. It is a constant of the procedure (``TARGET_AMPS``), and the trim_target row holds it within 0.5 % of the simulated nominal part (0.04 % in the run of 7decfb8). Every part is trimmed against this one figure. The procedure prints the code nearest the target, and ties go to the lower code, so the nominal part takes code 7. It prints no code and exits non-zero when a reading is missing, duplicated or unreadable, when the readings do not rise by at least half the mean step from one code to the next, or when the target lies more than half a step outside them. The code is then fused into trim0 to trim3.

At 27 C the trim picks code 14 for every part with the reference 15 % low, and code 2 at the fast corners and 3 elsewhere with it 15 % high (the run of 7decfb8), so the range covers the reference spread with one code to spare at the top and two at the bottom.

Gain control and speed monitor
------------------------------

The supply-current trim sets the stage current and cannot see device speed, so a gain control in every stage takes the excess gain out at the faster corners. It steers part of each stage's current past the common-base device into the supply, so the supply current, and with it the trim, does not depend on its setting. An on-chip monitor sets it from the base current of a device held at the replica's density, under a cascode at about a stage device's VCE. The monitor's currents come from a copy of the trim DAC, so they follow the trimmed current. At -20 C its push outputs source their current from VCC with little headroom, so a ceiling holds VCAS at least about 65 mV under VCC there, and the gain control takes the same loss out at any supply: a fast part at -20 C lies 2.04, 1.96 and 1.84 dB from typical at 2.1, 2.0 and 1.9 V. The method relies on the kit pairing low current gain with low speed: a part whose beta and speed move apart is corrected only as well as that pairing holds. The monitor reads base current alone (its temperature input is not built), and on a grid of HBT corner and temperature it leaves the fast device at -20 C about 3 dB high and the slow one about 2.7 dB low.

Matching networks
-----------------

Every line and stub is a lumped inductor with a Q of 25 at 145 GHz, as the specification models them, and none exceeds 150 pH, about a quarter wavelength of a 70 ohm line in the kit's stack at 145 GHz. A lumped inductor stands for a line faithfully only up to about 30 degrees of electrical length at 160 GHz (about 37 pH at 70 ohm). The input network's 98 pH feed stub and the interstage networks' 94 pH feed stubs are longer, and drawn as lines they read two to three times their lumped reactance. The level above must therefore draw these stubs to their lumped reactance in band, not to their length, and a view of the networks as lines is not part of this release. Stage 1 has two short lines of its own, 22 pH between the CE collector and the CB emitter and 7 pH from the CE emitter to its return, both well inside that limit.

Known limitations
-----------------

- The noise figure at slow_hot is 10.9 dB (8.5 dB needed), and 9.0 dB at the crossed corner of slow HBTs with fast passives. The slow, hot device's own noise floor sits at the limit (see the design failure notes). At the typical process at 85 C and 1.9 V it is 8.47 dB, only 0.03 dB inside the limit, so a part at 85 C keeps little margin at the top of the band.
- S21 depends on the area of the common-base device in stages 2 and 3, about 1 dB for 10 % of the stage 3 device's area, and neither the trim nor the monitor sees it. The kit draws that area with 10 % sigma for every instance. Mismatch is run at tt only, where the worst of the 20 mismatch samples holds 19.43 dB against 17 dB (the run of 7decfb8), but the draws fall on other instances whenever the netlists change, and one sample of an earlier layout read 16.52 dB. At slow_hot the nominal part holds only 17.35 dB, less than the spread that the area draw gives, and trimmed mismatch samples at slow_hot fall below 17 dB. The design failure notes give the mechanism and a fix that is not built yet.
- After a power-on with PD high the first release leaves the gain at the largest loss until the first reading (see "Power-down and wake-up"). The design failure notes give the tries and why no preset can stand in for the reading within 200 ns.
- The monitor has no temperature input yet (see above).
- The held reading droops towards more loss through each transmit slot. After a 1 ms slot at fast_hot the gain 200 ns after release is more than 1 dB below the settled S21 until the refresh about 1 us after release. The wake-up figures hold for the benches' 2 us slot, an ideal reference and an ideal supply (see "Power-down and wake-up").
- The behavioural model is not built yet.
