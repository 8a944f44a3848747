Design review table
===================

This table tracks the findings of the design review of the sensor plan, as
the document "Design review of the sensor plan" reports them. The first
review ran once, before any design work, from the requirements and the plan
alone. It reported twelve faults, findings 1 to 12, each shown on a concrete
case with small kit simulations. The plan was fixed afterwards, and the fixed
plan is "Peak current sensor and layout primitives on SG13G2". A second
reading of that plan and a review of its changes added ten more findings, 13
to 22, which the section "Second reading" lists. Each row gives one finding,
the fix that plan adopted and the test, bench or sign-off row that covers it.

Reading the table
-----------------

The failing case restates the fault with the figures that matter. Every
finding is serious except finding 12, which the review marks minor. The fix
column gives the change in the fixed plan and the section of that plan where
you find it. The last column names the covering check. Row names such as
``sense_stage_ratio`` are rows of the locked limits in
``signoff/primitives.limits.toml`` and ``signoff/sensor.limits.toml``, and
corner names such as ss_cold are the corners defined there. Row names such as
``quiet_reading`` are the project's own rows, which the plan adds with their
limits in "Benches and figures". They enter ``signoff/sensor.toml`` with their
benches.

Where the covering check does not exist yet, the last column says which part
of the work brings it. Release 1 and release 2, part 1 bring the checks for
findings 5, 6, 7 and 10 and the sizing figures of findings 1, 2 and 3. The
other checks are still to come, and none of the checks of findings 13 to 22
exists yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test or run
   * - 1
     - The swapping integrator moves VSENSE the same way in both halves of a
       peak period. At ss_cold a strong landing moves it by 0.8 V to 1.3 V
       per half period, so VSENSE sits on a rail and the last two peak
       periods read about 0 mV at every corner.
     - serious
     - The integrator capacitor is reset to VMID at the start of every ctrl
       period, and the reading is the change of VSENSE over the period. The
       first fix subtracted the change over a quiet half period, which
       finding 14 dropped. See "Track and hold, integrator" and "Benches and
       figures".
     - The peak bench (row ``sense_step``) and one hand calculation of
       g_m·ΔVG·T_eff/C_int against the simulated step. The integrator gain at
       both landings is in the sizing report, with the test
       ``test_integrator_gain_by_hand``. The peak bench and the comparison
       with the simulated step come with the whole schematic in the later
       release 2 parts.
   * - 2
     - At 1 µA and tt, codes 2 to 7 all keep VG in the window, but peak runs
       started one code either side of the settled code test codes 2 and 3
       only. The top code, where a 10 % peak moves VG by 3.0 mV at ss_cold,
       was never run, and peak_mc was pinned to a low code.
     - serious
     - Run A starts at c_hi + 1 and lands at c_hi. Run B starts at c_lo - 1
       and lands at c_lo. peak_mc is pinned to c_hi of the typical corner.
       See "Benches and figures".
     - The peak and peak_mc benches (rows ``sense_step`` and
       ``sense_step_mc_mean``) come with the whole schematic in the later
       release 2 parts. The sizing table of c_lo and c_hi is in the sizing
       report, and ``test_vg_against_array_netlist`` compares its gate
       voltages with DC sweeps of the sense array's netlist at tt and
       ss_cold.
   * - 3
     - At the top landing VG is about 1.3 V at ss_cold, beyond the reach of
       the PMOS input half, so only half of a shared 4 nA tail works. g_m is
       then 20 nS, and with 500 µs peak edges the step is 27 mV to 36 mV.
     - serious
     - Each input half of the transconductor has its own 4 nA tail, C_int is
       1.0 pF and the budget uses T_eff = 0.75 ms. The NMOS half alone gives
       g_m of 38 nS or more at ss_cold. See "Track and hold, integrator".
     - An integrator bench at VG = 1.3 V and ss_cold with the PMOS half off
       comes with the track and hold and integrator in the later release 2
       parts. Peak run A at ss_cold (row ``sense_step``) comes with the
       whole schematic in the same parts.
   * - 4
     - The track-and-hold offset enters the two halves with opposite signs,
       and the transconductor offset adds to both. At tt on the weak landing
       the Monte Carlo mean of the step is 42 mV and the mean minus 2σ is
       negative.
     - serious
     - The live VG passes through a buffer matched to OP2, so the offsets of
       the two paths cancel. The transconductor's output currents and load
       are swapped instead of its inputs, so its own offset cancels over each
       ctrl period (finding 14). The first fix subtracted the quiet half
       period and sized the transconductor for a σ of 1.2 mV or less.
       Finding 14 dropped the subtraction, and the plan no longer states the
       σ. See "Track and hold, integrator".
     - Rows ``sense_step_mc_mean`` and ``sense_step_mc_sigma`` and the goal
       ``sense_step_mc_mean_minus_2sigma`` of 50 mV or more. They come with
       the peak_mc bench in the later release 2 parts.
   * - 5
     - The kit's rhigh model narrows the drawn width twice by 0.04 µm. The
       planned 13.2 mm at w = 0.5 µm gives 42.7 MΩ instead of 36 MΩ, so I_B
       is 0.84 nA at tt and 0.45 nA at wcs and -40 °C, below the 0.5 nA
       limit.
     - serious
     - The sizing counts squares on the effective width (about 11.3 mm plus
       the bend terms). Its test compares the result with a one-point
       simulation of the kit's rhigh. See "Bias current".
     - ``test_rhigh_model_matches_sizing`` compares the sizing with one-point
       simulations of the kit's rhigh, and ``test_drawn_width_counts_too_few_ohms``
       shows the error of counting on the drawn width. Row ``rhigh_value`` is
       met by the bias resistor's cell. Row ``bias_current`` is met at
       ss_cold on the bias block's schematic, whose layout is not drawn yet.
   * - 6
     - An off hv NMOS leaks 0.02 fA to 2 fA at ss and -40 °C, and its drain
       capacitance grows with its leakage, so a start-up armed by leakage
       needs seconds instead of 20 ms. A gate-biased arming device that
       passes enough at -40 °C passes 1.6 nA to 3.4 nA at ff and 100 °C,
       more than the recharge from a 1.9 nA core can overpower.
     - serious
     - The start-up uses a biased arming device, a recharge mirror of k·I_B
       with k = 4, an extracted start-up node of 2 fF or less and a 0.3 V
       trigger swing, with the window stated as targets. The first bias
       study has to show the window closed before the block is drawn. See
       "Start-up".
     - The arming-device study (doc/arming_study.csv) shows the window
       closed by a replica of junction leakage, attempt 8. Row
       ``bias_startup`` at ss_cold and ss_cold_fast_passives for both
       supplies, and row ``bias_current`` at ff_hot with the injection
       current printed as inj_pct, are met on the bias block's schematic.
       The start-up node's capacitance after extraction waits for the
       layout.
   * - 7
     - signoff's LVS merges fingers and accepts a 1 % width difference. A
       finger dropped from stage 7 or above changes the width by 0.78 % or
       less. A patch that edits the finger parameter also changes the
       reference netlist, so LVS stays clean.
     - serious
     - The patch removes the finger in the drawing code only, on a stage of
       50 fingers or fewer, so the width changes by 2 % or more. The
       finger-count test is a second fault entry on the same patch. See
       "Planted faults".
     - The finger-count test (``daylight_sense_cells/checks/fingers.py``
       with ``tests/test_fingers.py``) is the project's own check, because
       signoff's LVS, run on a scratch copy with ng=3 drawn as 4 fingers and
       ng=1 drawn as 3, passed. The planted fault sense_finger_dropped drops
       one of the 32 fingers of stage 7 in the drawing code. Its entries on
       lvs and on the finger-count test both catch it in ``signoff run
       signoff/primitives.toml``.
   * - 8
     - With the pair at 1:1 the closed loop drives VG to a rail, and VIN -
       VOUT becomes the on-voltage of the pinned stage. That is 10.2 mV to
       14.7 mV at ss and ff at 2.0 V, inside the 10 mV to 30 mV row, so the
       fault passes.
     - serious
     - The offset is measured open loop on the amplifier, as in the thesis's
       Figure 6.5 set-up, where the output crosses VDD/2. See "Benches and
       figures".
     - The planted fault pair_one_to_one, expected to fail row
       ``amp_offset`` at every corner. It comes with the amplifier and its
       offset bench in the later release 2 parts.
   * - 9
     - With hv devices only, a 1/0.45 µm NMOS at 0.6 V sinks 7.8 nA at ss
       and -40 °C while a PMOS of the same size sources 61 µA. A
       cross-coupled shifter never flips, and no clock reaches the sensor at
       ss_cold.
     - serious
     - The level shifter uses pull-ups current-limited by bias mirrors and a
       Schmitt trigger for the slow edge. See "Blocks".
     - A level shifter transient at ss, -40 °C and VDDL 0.6 V with VDD at
       2.0 V and 3.3 V, and at ff, 100 °C and VDDL 1.2 V, comes with the
       level shifter in the later release 2 parts. Every sensor transient at
       ss_cold (rows ``sense_step`` and ``stage_selection``) comes with the
       whole schematic in the same parts.
   * - 10
     - Stage 0 (W/L 0.25) carries at most 271 nA at 20 mV and 2.0 V, so the
       sense-array ratio cannot be taken at 1 µA and 20 mV. Forcing both
       gives a ratio of 1, an error of -50 %.
     - serious
     - Adjacent stages are driven from one gate voltage at V_DS = 20 mV, at
       V_SG = 1.6 V and at 15 nA per square, with the bulk switch in place.
       See "Benches and figures".
     - Row ``sense_stage_ratio``, from the sense_array bench, which drives
       adjacent stages from one gate voltage at 20 mV at both points. The
       bench found the well floating without the keeper that the array now
       has; see doc/sense_array.rst for the figures of each corner.
   * - 11
     - The plan's simulation table counted 8 supply runs where the rows
       imply 30 and a 120 ms stage run where its definition gives 168 ms,
       and it listed no range, drift or fault runs. Its own column summed to
       89 minutes. At the inverter-chain rate of 42 s per simulated
       millisecond the sensor runs would take hours, past the 30-minute
       bench time-out.
     - serious
     - Every run the locked rows imply is listed, stretch rows included. The
       stage bench ramps at one octave per two decisions (40 ms). The supply
       stretch row runs at 3.3 V and both temperature ends. The first
       extracted transient of the sensor is timed before any bench length is
       fixed. See "Simulation budget".
     - The bench wall-time table in the design document and the CI time on
       a 2-core machine. The benches and their lengths come with the later
       release 2 parts. The first timed transient of the extracted sensor,
       which gives the measured wall times, comes with release 3.
   * - 12
     - The common-gate branches draw from VIN and VOUT, so a supply figure
       from VDD and VDDL alone misses part of the sensor's current.
     - minor
     - idd_na is the current into VIN, VDD and VDDL minus the current
       leaving VOUT. See "Blocks" and "Benches and figures".
     - The supply bench (rows ``supply_current`` and
       ``supply_current_all_corners``), compared once with the sum of the
       block currents. It comes with the whole schematic in the later
       release 2 parts.

Second reading
--------------

A second reading of the plan listed five cases, findings 13 to 17, worked by
reading the plan alone. The plan was fixed for them. A further review of the
changed plan, from the requirements and the plan alone, found five more
faults, findings 18 to 22, which refine those fixes. The plan was fixed for
these as well, so the fix column gives the rule that the plan now states.
Where a later finding changed or extended a first fix, the row of 13 to 17
names it. All ten findings are serious. Their figures are those of the
review document, and nothing was simulated for them in the project.

None of the blocks these findings concern is built yet. Only the bias block
and the layout primitives exist, so every covering check below is still to
come, and the last column names the part of release 2 that brings it. The
benches on the whole sensor (peak, reset, code_change, peak_edge, stage and
supply) need the whole schematic, which follows part 5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test or run
   * - 13
     - The counter's reset code was not defined, and the obvious code 0
       leaves only stage 0 (W/L 0.25) on. That passes less than 40 µA even
       with VG at 0 V, so at 100 µA the pump stops charging, or drives VIN
       above 3.3 V, through the reset and for about 16 ms after it.
     - serious
     - While RST_N is asserted the counter holds code 12, every stage on,
       and VG is held at VSS, so the array drops less than 1 mV at 100 µA.
       After the release the selection removes one stage per decision.
       Finding 21 added the blanking after the release. See "Supplies, ports
       and operating conditions" and "Blocks".
     - The reset bench, which holds RST_N low for 3 ms at 100 µA and at
       100 nA (rows ``reset_drop``, ``reset_settle`` and ``reset_quiet``).
       The counter comes in part 4, and the bench needs the whole schematic,
       after part 5.
   * - 14
     - A 3 mV transconductor offset at 38 nS drives 114 pA into 1 pF, so
       VSENSE moves 114 mV per half period with no peak, about 230 mV before
       the reset with the inputs swapped. A real peak at the high landing
       reads 75 mV. Every peak figure took off the quiet period, and the
       drift row runs without mismatch, so no row saw it.
     - serious
     - The transconductor's output currents are swapped together with its
       load, never its inputs, so its offset and the load's mismatch cancel
       over each ctrl period. The reading is VSENSE just before the next
       reset minus VSENSE just after this one, with nothing subtracted.
       Finding 22 added the follower on VSENSE. See "Track and hold,
       integrator" and "Benches and figures".
     - Rows ``quiet_reading`` on the peak bench and ``quiet_reading_mc`` on
       the peak_mc bench. The integrator and the front end's Monte Carlo
       come in part 5, and the peak bench needs the whole schematic, after
       part 5.
   * - 15
     - At tt, 2.0 V and code 8, a slowly falling DC current removes a stage.
       VG drops by about 38 mV while a hold capacitor keeps the old value,
       so VSENSE reads -38 mV over 0.5 ms, against -5.3 mV over 0.75 ms for
       a real peak at code 7. No port shows the code change.
     - serious
     - The integrator is held at VMID through a ctrl period whose decision
       found VG outside the window. Finding 19 widened this rule. See "Track
       and hold, integrator".
     - The code_change bench, with a slowly falling and a slowly rising DC
       current (rows ``code_change_quiet`` and ``code_change_seen``). The
       integrator comes in part 5 and the counter's window flag in part 4.
       The bench needs the whole schematic, after part 5.
   * - 16
     - The comparators decided at 90°, with the peak at full height. At
       code 2 near 1.35 µA a peak pulls VG below the low threshold, a stage
       is added and VG jumps to about 0.8 V, so the peak reverses its own
       step.
     - serious
     - The decision moves out of the peak. Finding 20 set the final edge.
       See "Stage window and references" and "Timing".
     - The peak_edge bench, with VG 10 mV above the low threshold at c_lo
       (rows ``peak_at_low_edge`` and ``peak_keeps_code``). The comparators
       come in part 3 and the clock generator in part 4. The bench needs the
       whole schematic, after part 5.
   * - 17
     - The phase of ctrl against the peak was not defined. A peak that
       starts on an even CLK edge fills the swapped half of ctrl and moves
       VSENSE the other way, and the user cannot tell which CLK edge resets
       the integrator.
     - serious
     - CLK rising edges are counted from the release of RST_N, ctrl goes
       high on every odd edge, and the pump starts its peaks on odd edges. A
       peak raises the reading, which is taken just before the next odd
       edge. See "Supplies, ports and operating conditions" and "Timing".
     - The peak bench, driven from CLK and RST_N with its peak on an odd
       edge (rows ``sense_step`` and ``quiet_reading``). The clock generator
       and the level shifters come in part 4, and the bench needs the whole
       schematic, after part 5.
   * - 18
     - The falling run of the code_change bench lowered the current by 5 %
       from 10 mV below the high threshold. The element is in weak inversion
       there, so VG moves by only 1.4 mV to 2.1 mV, no stage is removed, and
       ``code_change_seen`` fails on a correct sensor.
     - serious
     - The falling run lowers the current by 30 % over two ctrl periods and
       the rising run raises it by 10 %. See "Benches and figures".
     - The code_change bench (row ``code_change_seen``). It needs the whole
       schematic, after part 5.
   * - 19
     - After a stage is added at 3.3 V, VG moves by about 1.1 V. A loop
       that just meets ``loop_settle`` is still 3.5 mV off at the end of
       the one blanked period, and the integrator's gain of about 110 turns
       that into -380 mV in the next reading.
     - serious
     - The integrator stays in reset through every ctrl period whose
       starting decision, or the decision before it, found VG outside the
       window. Such a period reads zero, and the loop has a whole blanked
       period to settle. See "Track and hold, integrator" and "Timing".
     - The code_change bench (row ``code_change_quiet``) and run B of the
       peak bench, which lands this way (row ``quiet_reading``). The
       integrator comes in part 5 and the window flag and reset pulse in
       part 4. Both benches need the whole schematic, after part 5.
   * - 20
     - A decision at 270° falls at the end of a 500 µs fall edge. With VG
       10 mV above the low threshold the loop still lags the peak by about
       17 mV there, so a stage is added.
     - serious
     - The comparators decide at the odd rising edge of CLK (0°), 500 µs
       after the peak's fall has ended. See "Stage window and references"
       and "Timing".
     - The peak_edge bench (rows ``peak_at_low_edge`` and
       ``peak_keeps_code``). The comparators come in part 3 and the clock
       generator in part 4. The bench needs the whole schematic, after
       part 5.
   * - 21
     - After the release of RST_N at 100 µA, code 12 stays valid and
       nothing is blanked while VG rises for 2 ms to 9 ms on 3.4 pF of gate.
       The first readings are about +1.5 V, a false peak. At 100 nA
       decisions are lost during the rise, and the landing takes more than
       13 decisions.
     - serious
     - The first two ctrl periods after the release are blanked, and the
       two-decision rule blanks while VG rises. The amplifier's output stage
       slews VG into the window within one ctrl period, so the landing takes
       at most 13 decisions at 100 nA. See "Track and hold, integrator".
     - The reset bench (rows ``reset_quiet`` and ``reset_settle``), which
       needs the whole schematic, after part 5. The loop bench (row
       ``loop_slew``) comes with the amplifier and sense loop in part 2.
   * - 22
     - VSENSE was the bare 1 pF integration node. A 2.2 pF load on the pin
       cuts the high landing's reading from 150 mV to 50 mV, and the
       leakage of the switches on the node, 14 pA at ff and 100 °C, reads
       28 mV in every quiet period.
     - serious
     - A unity-gain follower of about 2 nA drives VSENSE, the benches load
       the pin with 2 pF, and the reset and swap switches on the integration
       node are sized for leakage. See "Track and hold, integrator".
     - The peak and peak_mc benches with the 2 pF load (rows
       ``quiet_reading`` and ``quiet_reading_mc``) and the drift bench
       (stretch row ``integrator_drift``). The integrator and the front
       end's Monte Carlo come in part 5, and the peak bench needs the whole
       schematic, after part 5.

How the table is kept
---------------------

When the test, bench or fault entry that covers a finding lands, you update
the last column of its row to name it in place of the part that brings it.
Several findings of the second reading share a bench, so when such a bench
lands you update every row that names it. If a covering test fails, the
finding goes on ``signoff/pending``.

The plan states one such case in advance. If no candidate arming device
closes the start-up window of finding 6, the ``bias_startup`` row stays on
the pending list with the best figure after three recorded attempts.
