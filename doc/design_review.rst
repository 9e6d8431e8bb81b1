Design review
=============

The plan was reviewed twice before any circuit was drawn, and once more after its revision, by reading it against the specification and working concrete cases by hand. Nothing was simulated in the reviews. The first review's eleven findings were fixed in the plan before the first circuit. The second review raised four cases, which were checked against the first circuits. The table keeps each failing case, how serious it is, what was done, and the bench or test that now covers it.

Severity is *serious* where the case would miss a binding row or stop the amplifier working in some part, and *moderate* where it would mislead a bench or a budget.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An emitter-follower helper puts the Nx = 1 reference at about 1.7 V VCE, so it runs about 31 K hotter than an Nx = 4 stage device. Each stage then carries about 5.3 mA instead of 6.5 mA and the trim span misses 20 %.
     - serious
     - The reference is a replica cascode, so its CE device sits near the stage's VCE and density.
     - ``trim_dac`` at every corner with self-heating on; ``headroom`` prints the stage current over four times the replica current (``stage_ratio``).
   * - 2
     - At 1.9 V and -20 C a two-VBE reference collector leaves about 0.1 V for the DAC source and its power-down switch.
     - serious
     - A PMOS common-source base-current buffer keeps the replica collector one VSG below VCC, and power-down acts on gates, never in series.
     - ``headroom`` prints every bias source's VSD at slow_cold; ``trim_dac`` at slow_cold.
   * - 3
     - A two-diode VCAS needs 1.93 V at slow_cold, and at 0.1 mA the CB VCE reaches 1.57 V at 85 C and 2.1 V.
     - serious
     - VCAS is an rppd drop below VCC behind a PMOS power-down header, with a standing sink.
     - Row ``vce_cb`` at 2.1 V at every corner; ``headroom`` prints each CE VCE at slow_cold.
   * - 4
     - An HBT trim DAC with a 10 % sigma area draw per instance passes the 3 % step in about 13 % of samples.
     - serious
     - The DAC is built from equal sg13_hv PMOS units of at least 100 um2 each, one instance a unit.
     - Row ``trim_step_mismatch`` (20 samples at typical).
   * - 5
     - With gain set by device speed, slow_hot and fast_cold move S21 at 145 GHz by about -8 and +9 dB over three stages at trimmed current.
     - serious
     - The resistive-load fix did not work (an R_L low enough to set the gain left each stage about 6 dB of MAG). The stages are now designed for the slow, hot device, and a gain control in every stage, set by an on-chip speed monitor, takes the excess out at the faster corners (design notes, "Gain over corners").
     - Rows ``s21_trimmed_spread`` (met, 2.29 dB at worst in the CI run of dcecfcf) and ``s21_untrimmed_spread`` at both reference ends.
   * - 6
     - With 29 fixed units no code gives 36.5 units, so a single mid-scale code gives 18.9 % up or 19.4 % down.
     - moderate
     - Mid-scale is the mean of codes 7 and 8. Code 8 is the untrimmed default.
     - Known-answer test of the trim DAC reduction, with codes 7 and 8 in both orders.
   * - 7
     - Magic extracts no inductance, so a stability bench on extracted cells is blind to the CB-base and ground-return inductance that sets mu near 300 GHz.
     - moderate
     - CB-base and ground-return inductances stay in the top netlist as lumped elements, and stages 2 and 3 have rppd in series with the CB base.
     - Row ``stability`` at every corner and code, and the project row ``stability_inductance_margin`` with every return and CB-base path 1.5 times its drawn estimate, met at every corner on the extraction of every cell.
   * - 8
     - With IREF missing every reading ties, and code 0 is returned as a success. With the reference 22 % low, code 15 reads 0.94 of target and is returned.
     - moderate
     - A flat set, a set that does not rise by half a step per code, or a target more than half a step outside the readings is an error.
     - ``tests/test_trim.py``.
   * - 9
     - The bias budget came to 3.35 mA before the buffer, against 2.5 mA planned.
     - moderate
     - Every branch is budgeted (IREF, replica, VCAS, buffer).
     - ``headroom`` prints each branch current.
   * - 10
     - Three 40 ns poles in series settle to 5 % in about 252 ns.
     - moderate
     - The sum of the chain's time constants, plus each decoupled node's charge time, stays under 40 ns.
     - Row ``wake`` at every corner, with the reference at its low end at the slow corners.
   * - 11
     - A global maximum step of 0.35 ps over a 200 ns transient takes 2 to 10 minutes a run.
     - moderate
     - No global maximum step. The plan's breakpoints over the tone's last 1.5 ns made the step collapse (see the failure notes), so the run relies on the truncation-error control, which takes about 30 points a period. The gain is taken over the last 20 periods of a 1 ns tone.
     - ``amplify`` prints its CPU time (``cpu_s``). With one trim sweep a call and the bias cell's reduced extraction it takes about 28 to 33 s a corner (design notes, "Run time").

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - A PMOS common-source buffer that senses the replica collector and drives VBIAS against an NMOS pull-down is regenerative, because the CE device and the PMOS each invert and the cascode does not. Out of power-down the bias stays off, and once kicked it runs to saturation. An operating point can still converge on the unstable balance.
     - serious
     - The sensing PMOS drives an NMOS mirror that pulls VBIAS down against a standing PMOS pull-up, which adds the missing inversion.
     - Row ``bias_loop`` (phase margin from Tian's loop gain, which would read a negative loop gain at low frequency for a regenerative loop); row ``wake``, which starts the bias from power-down at every corner. At fast_cold the opened loop reads negative at DC for an electrothermal reason (see the failure notes), and the reduction tells that case from a regenerative loop by the direction in which T circles -1.
   * - A2
     - With the stage current set by HBT area matching, the replica's 10 % draw and the stages' 5.8 % average give about 11.5 % sigma on the total. With the reference 15 % low, more than a third of parts cannot reach the target within the trim range, and the trim returns no code.
     - serious
     - A summed-current servo holds the stages' current against the trimmed DAC (residual about 1.4 % sigma). Emitter degeneration was tried first and dropped (see the failure notes).
     - Row ``s21_band_mismatch`` (10 samples at each end of the reference spread, each trimmed); every sample is trimmed and met at every landing since the servo (17.20 dB at worst on the extraction of every cell; the design failure notes give the stage 3 CB's area draw as the sensitivity that remains).
   * - A3
     - R_L tracks the slow HBT only while resistors and HBTs are slow together. With HBT wcs and resistors bcs the two R_L-loaded stages lose nearly 5 dB.
     - serious
     - Gain no longer rests on R_L. The crossed corners, with HBTs and passives on opposite sides, are run by ``make crossings``.
     - ``make crossings`` outside CI (design notes, "Crossings"): every crossing holds S21, S11 and the spread; the noise figure at slow HBTs with fast passives is listed in signoff/pending.
   * - A4
     - The plan relies on a PTAT share of the bias to hold gm over temperature, but no block generates one. A bench IREF with a slope would hide this.
     - serious
     - Every bench feeds IREF flat over temperature, and the port table says so. The revised plan drops the PTAT share, because the speed monitor covers temperature; the monitor's own temperature input is not built yet.
     - Rows ``s21_trimmed_spread`` at slow_hot and fast_hot (met); listed in signoff/pending as the monitor's missing temperature input.

Review of the revised plan
--------------------------

After the first landing the plan was revised (stages for the slow device, gain control and speed monitor, summed-current servo, VCAS from two VBEs) and reviewed again in the same way, with two more findings from a reading of the landed netlists and logs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Each mismatch sample was trimmed against a typical part that kept the sample's own mismatch draw, so the target moved with the sample. Against the fixed nominal target three of ten samples at the low reference end could not be trimmed.
     - serious
     - One fixed target, the mid-scale supply current of the nominal typical part with no mismatch draw, for every corner and sample. The summed-current servo holds the stage current against the DAC, so the trim range covers HBT mismatch.
     - Row ``s21_band_mismatch`` (10 samples at each end of the reference spread, each trimmed); ``tests/test_production.py`` and ``tests/test_spice.py`` (the nominal header).
   * - 13
     - A 10 pH estimate on every emitter return is heavy degeneration at 145 GHz. Moving it to 4 pH gave 2.1 dB at typical.
     - moderate
     - Every return and CB-base path is estimated from the drawn cells, and stability must hold with all of them 1.5 times higher.
     - Project row ``stability_inductance_margin`` at every corner (bench ``stability_margin``), met after stage 1's CB base was shortened (see the failure notes); ``make inductance``.
   * - 14
     - The plan text still described the regenerative buffer.
     - serious (text only)
     - The plan describes the landed buffer with its NMOS mirror.
     - Rows ``bias_loop`` and ``wake`` at every corner.
   * - 15
     - One slope of gain against base current misses the corners by about 4 dB, and slow_cold and 85 C at typical do not even fall in order.
     - serious
     - The monitor's map is designed on a grid of HBT corner and temperature, never on the sign-off corners. The monitor built so far reads base current alone, without the temperature input, and on the drawn stages the grid leaves about 3 dB high at bcs and -20 C and 2.7 dB low at wcs and -20 C.
     - Row ``s21_trimmed_spread`` at every corner and both reference ends; ``make crossings`` on points the map was not designed on.
   * - 16
     - Two VBEs need about 1.85 V at -20 C, so a plain two-diode VCAS leaves no room at 1.9 V.
     - serious
     - VCAS is two VBEs of a small stack plus a resistor drop, clipped by the supply at slow_cold, with the CE junction at most 0.15 V forward there and reverse biased at slow_hot.
     - ``headroom`` prints each CE and CB collector-base bias at slow_cold and slow_hot and at 1.9 V; row ``vce_cb``.
   * - 17
     - Stability at fast_cold leans on G, which stage 1 lacked and which stays off during wake.
     - serious
     - G in every stage, stage 1 included. Stability is measured with G as the monitor sets it and at its largest loss. G now rests at its largest loss through wake-up (findings 19, 25 and 26).
     - Row ``stability`` (both gain-control states, met at every corner); ``wake`` prints ``gain_settle_ns``; project rows ``wake_gain`` and ``wake_steer``.
   * - 18
     - The replica's CB device sits on VCAS with its collector-base junction forward biased.
     - moderate
     - Kept, because the stage-to-replica ratio error stays small, and checked again with the new VCAS.
     - ``headroom`` prints ``stage_ratio`` and ``servo_ratio`` at every corner.

Third review
------------

The second landing was read as netlists, logs and waveforms, and run again on a clean clone, with the stage cells extracted and the bias cell on its schematic. The revised plan was then read once more against the landed netlists and notes, which added findings 25 to 28. Nothing was simulated in that last reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - 200 ns after release the tone's gain was 7.6 to 10.9 dB above the part's settled S21 at 145 GHz at every corner but slow_hot (30.71 dB against 21.25 dB at tt), because G passed through off during wake-up. With G off at fast_cold the stages sit at mu 0.92 to 0.97.
     - serious
     - G rests at its largest loss through release and reaches its setting from that side (see findings 25 and 26).
     - Project row ``wake_gain`` (amplify, tone gain 200 ns after release against the same part's S21 at 145 GHz, at most 1 dB) at every corner, met with 0.55 dB at worst (slow_cold); row ``stability`` with G at its largest loss and settled.
   * - 20
     - The servo loop's phase margin was measured but no row read it, so CI never ran the bench.
     - moderate
     - Project row ``servo_loop``, at least 45 degrees.
     - Row ``servo_loop`` at every corner, met with 57.4 degrees at worst (fast_cold).
   * - 21
     - MN1's 2.15 nH shunt stub is several wavelengths of line at 145 GHz, so it stands for a choke that no line can give and flatters S11 and NF at the band edges.
     - moderate
     - No line or stub above 150 pH. MN1 is retuned with its feed stub as a matching element.
     - ``tests/test_networks.py`` (every inductor of the top netlist at most 150 pH; the longest is the 98 pH input feed stub); rows ``s11_band`` and ``nf_band`` at every corner on the retuned MN1.
   * - 22
     - A whole run on the bias cell's finger-by-finger extraction costs about 415 CPU-minutes, so the amplifier was judged on the bias schematic. Every sparam and amplify call also simulated the nominal part only to find the trim target.
     - serious
     - The amplifier reads a reduced extraction of the bias cell (parallel fingers merged with their summed size, shorted dummies dropped, capacitors of 0.1 fF or more kept) through the ``extracted`` key. The trim target is a constant of the production code, held to the nominal part by a row at typical.
     - The whole sign-off run with every cell extracted, inside CI's 30 minutes; ``tests/test_reduction.py``; project rows ``trim_target`` and ``trim_nominal_code`` at typical.
   * - 23
     - The drawn g1 to g3 lines coupled 90 to 96 fF into one another, which took stage 1's mu at fast_hot to 0.983 with the returns at 1.5 times.
     - serious
     - Each steer feed in the stage cells carries about 1 kohm of rppd, which isolates the steer decoupler from the line.
     - Project row ``stability_inductance_margin`` on the extraction of every cell, met with 1.0098 at worst (fast_cold, at 1 GHz).
   * - 24
     - The slow, hot device's own noise floor sits at the 8.5 dB limit at 160 GHz (a two-port noise fit of the bare cascode gives 7.86 dB at best, and the second stage adds about 0.7 dB).
     - serious (row out of reach)
     - None for the row. It carries its three recorded tries (design failure notes, "The noise figure at slow_hot, try by try") and stays printed as unmet.
     - Row ``nf_band`` at every corner.
   * - 25
     - A monitor that reads afresh at every release cannot leave full loss in time: its reading node charges on 0.04 to 0.5 uA, so its last approach alone takes about 115 ns at fast_cold.
     - serious
     - The monitor keeps its last reading through power-down on switched gates and refreshes it while the part receives, because a reading node fast enough would take five times the reading current (design notes, "Power-down").
     - Project row ``wake_gain`` at every corner.
   * - 26
     - In power-down the push hung on the parked DAC line, so for about 90 ns after release G sat between its states, and at power-on with PD low it started off.
     - serious
     - The steer lines are pulled to the push's supply, the largest loss, until the servo hold ends after release and after power-on, and the push gate starts at its strongest at power-on.
     - Project row ``wake_steer`` (how far each steer offset falls below its settled value once the supply current is at half its final value, after release and after power-on, at most 5 mV) at every corner, met with 3.18 mV at worst (fast_hot).
   * - 27
     - The reduced extraction keeps the g-line coupling of finding 23.
     - serious
     - As finding 23.
     - As finding 23.
   * - 28
     - A 150 pH lumped line stands for no real line: on 70 ohm it is 112 degrees at 145 GHz, and the 93.8 pH feed stubs read two to three times their lumped reactance as lines.
     - moderate
     - Kept as the specification's lumped abstraction, bounded at 150 pH. The datasheet states the limit (faithful to about 30 degrees at 160 GHz). A line-based view of the networks is later work.
     - None yet; listed in signoff/pending.

Found in the landed design
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Fast part at -20 C: S21 3.2 to 3.9 dB above typical at 2.0 and 1.9 V, as the push loses headroom under VCC.
     - serious
     - VCAS ceiling, at least 65 mV under VCC.
     - Corners fast_cold_nominal and fast_cold_low; row ``ceiling_loop``.
   * - 30
     - Power-on with PD high: nothing held at the first release; gain 200 ns later -1.2 to 17.2 dB.
     - serious
     - None within the monitor; datasheet: power up with PD low or release early.
     - Rows ``wake_first`` (met), ``main_first`` and ``wake_gain_first`` (pending).
   * - 31
     - Typical process at 85 C, 1.9 V: noise figure 8.70 dB at 160 GHz. Stage 1's CB noise passes the midpoint's capacitance.
     - serious
     - Stage 1: 22 pH mid-node line, 7 pH emitter line; 8.47 dB.
     - Corner tt_hot; row ``nf_band``.
   * - 32
     - Reference 15 % low, trimmed to code 14: wake-up 201 to 250 ns.
     - serious
     - Servo balance from the DAC copy, error amplifier at twice its current, 2 pF, wider preset switches; 179 ns at worst.
     - Row ``wake_trimmed``.
   * - 33
     - Bias cell: the lowest 5.8 um of the input pair's fingers and 0.8 um of xmon_a over 20 um from a substrate tie (LU.b).
     - serious
     - Second tie strip under such NMOS.
     - ``make latchup``; planted fault ``bias_deep_tie``.
