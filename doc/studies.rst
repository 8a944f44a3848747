Studies
=======

A study is a command that characterises part of the design once, outside
CI, and writes a table under doc/ that the reports quote. You run a study
again by hand after a change that moves its figures, and commit the table
it writes. This guide tells you what each study runs and what its table
holds.

.. list-table:: The studies
   :header-rows: 1

   * - Study
     - Command
     - Table
   * - Arming devices of the bias start-up
     - ``python3 -m daylight_sense_cells.studies.arming --out doc/arming_study.csv``
     - ``doc/arming_study.csv``
   * - Crossing runs of the bias benches
     - ``python3 -m daylight_sense_cells.studies.crossings --out doc/bias_crossings.csv``
     - ``doc/bias_crossings.csv``
   * - Crossing runs of the amplifier benches
     - ``python3 -m daylight_sense_cells.studies.crossings --benches offset,loop --out doc/amplifier_crossings.csv``
     - ``doc/amplifier_crossings.csv``

Each study runs ngspice with one thread a deck and at most two decks at a
time.

Arming-device study
-------------------

The bias block's start-up follows Ultra-Low-Power Built-In Current Sensor
for Peak Detection, section 5.1, and the section Start-up of Peak current
sensor and layout primitives on SG13G2. An arming current moves the
start-up node X by the trigger swing of 0.3 V until the injection switch
conducts, and the recharge mirror of k·I_B then holds X back. The study
sweeps candidate arming networks over process, temperature and supply and
judges each one against this window.

.. list-table:: Window of the arming current
   :header-rows: 1

   * - Quantity
     - Bound
   * - Arming current at ss, -40 C
     - 50 fA or more, the least over both supplies and both X levels
   * - Arming current at ff, 100 C
     - Half of k·I_B or less, with k = 4 and I_B = 1.966 x 0.976 nA for rhigh at bcs, the greatest

Each run is one ngspice deck with one candidate at one process corner,
temperature and supply. A DC sweep sets X to both ends of the trigger
swing, VDD - 0.3 V and VDD where an NMOS pulls X down, 0 V and 0.3 V where a
PMOS pulls it up. An AC point at 1 MHz gives the capacitance that the
candidate adds to X. rhigh runs at wcs with mos_ss and at bcs with mos_ff,
the pairing that spreads a resistor-fed current the most.

The arming current is the PSP model's own drain current, ide, of the device
on X, positive when it moves X towards the trigger. ngspice's terminal
current of every PSP device here exceeds the model's drain current by
1e-15 S times V_DS, whatever ``.option gmin`` says, which is 2 fA to
3.3 fA on X. The study leaves that conductance out on X. Inside the bias
networks it stays in the simulation.

The summary has one row for each candidate.

.. list-table:: Columns of the arming study's summary
   :header-rows: 1

   * - Column
     - Content
   * - realizable
     - no where the candidate holds an ideal element
   * - i_ss_cold_fA
     - Least arming current at ss, -40 C over both supplies and both X levels
   * - i_ff_hot_nA
     - Greatest arming current at ff, 100 C
   * - window_closes
     - yes when both currents meet their bounds
   * - cold_margin
     - i_ss_cold over 50 fA
   * - hot_margin
     - Half of k·I_B with rhigh at bcs (3.84 nA) over i_ff_hot
   * - hot_margin_nominal_ib
     - Half of k·I_B at nominal I_B (1.95 nA) over i_ff_hot
   * - decades_cold_to_hot
     - log10 of i_ff_hot over i_ss_cold
   * - i_vdd_max_nA
     - Greatest current the candidate draws from VDD in any run
   * - c_x_fF
     - Greatest capacitance the candidate adds to X in any run

The decks, their logs and a CSV of every run go to ``build/arming/run/``.
With ``--only`` the study runs the candidates you name.

Crossing runs
-------------

The sign-off corners hold the MOS and passive corners together at set
supplies and temperatures. The crossing runs take the bias and startup
benches once through the crossings that the sign-off leaves out: the
skewed MOS corners sf and fs, and each MOS corner against each rhigh
corner, at both supplies and at -40, 27 and 100 C. Each figure is judged
against the sign-off row of its bench, and the table is the one that the
sizing report and the bias block's guide show.

The runs read the schematic netlist ``build/xschem/dsc_bias.spice``, so
run `make schematics` first. Every deck runs in its own folder under
``build/crossings``. A run whose figure is missing or unreadable counts as
a failure.

Amplifier benches at the crossings
----------------------------------

The input amplifier dsc_amplifier has two benches. The offset bench
measures its built-in offset open loop with its own bias block, and the loop
bench closes the sense loop on the front end dsc_frontend at the two
landing codes c_lo and c_hi. The sign-off runs both at its five corners.
This study runs them once through the same ten crossings as the bias
benches, at 2.0 V and 3.3 V. You select the benches with ``--benches`` and
must then name the table with ``--out``. Without ``--benches`` the command
runs the bias and startup benches into ``doc/bias_crossings.csv`` as
before.

.. list-table:: Benches of the amplifier crossings
   :header-rows: 1

   * - Bench
     - Netlists
     - Figure and limit
     - Temperatures
     - Runs
   * - offset
     - ``dsc_amplifier.spice`` and ``dsc_bias.spice``
     - vos_mv from 10 to 30 mV
     - -40, 27 and 100 C
     - 60
   * - loop
     - ``dsc_frontend.spice``, which holds every block it needs
     - settle_us up to 200 us, slew_ms up to 2 ms, pm_deg from 45 degrees
     - -40 and 100 C
     - 40

.. list-table:: Crossings, process against passives
   :header-rows: 1

   * - MOS corner
     - rhigh and cap_cmim corners
   * - tt
     - bcs, wcs
   * - ss
     - typ
   * - ff
     - typ
   * - sf
     - typ, bcs, wcs
   * - fs
     - typ, bcs, wcs

The netlists come from ``build/xschem``, so run ``make build`` first. Each
run has its own folder under ``build/crossings``, and the study copies the
loop bench's landing table ``loop_landings.inc`` into every loop folder,
since the deck includes it by a relative path. The table picks the landing
codes by temperature and supply only, so a crossing takes the codes of the
sign-off corner at its temperature.

Rows and verdicts
~~~~~~~~~~~~~~~~~

The table has one row for each figure of each run, judged against that
figure's own limit. A run that ngspice reports as failed, or whose figures
are missing, garbled or printed twice, fails every one of its rows and
leaves their value empty. A stepping warning of ngspice counts as a failed
run, as in every ngspice run that goes through the project's ngspice
module. Such rows carry two more columns.

.. list-table:: Columns of a failed run's rows
   :header-rows: 1

   * - Column
     - Content
   * - reason
     - The exit code when it is not 0, and the first three distinct error lines of the log
   * - printed
     - What the run printed for the figure all the same, for reading only and never judged

The first line of the table names the command and the netlists.

Results
~~~~~~~

The table ``doc/amplifier_crossings.csv`` comes from one run of the
command in the table of studies, with ``--jobs 2`` and the project venv's
python, on the netlists that ``make build`` exported from the schematics of
the commit that added the table. It took 35 minutes on two cores of a
shared machine.

.. list-table:: Counts of the amplifier crossings
   :header-rows: 1

   * - Bench
     - Rows met
     - Runs met
   * - offset
     - 57 of 60
     - 57 of 60
   * - loop
     - 0 of 120
     - 0 of 40
   * - Both
     - 57 of 180
     - 57 of 100

The offset runs that gave a figure lie between 14.461 mV (ff, typ, -40 C,
3.3 V) and 24.154 mV (ss, typ, 100 C, 2.0 V). Three offset runs gave no
figure. In each of them the operating point at the start of the sweep did
not converge, after gmin stepping and source stepping had failed, so the
measures found no crossing of VDD/2 and ngspice exited with 1.

.. list-table:: Failed offset runs, figure vos_mv
   :header-rows: 1

   * - Process
     - Passives
     - Temperature
     - Supply
     - Value
   * - sf
     - typ
     - -40 C
     - 3.3 V
     - none
   * - sf
     - bcs
     - -40 C
     - 3.3 V
     - none
   * - sf
     - wcs
     - -40 C
     - 3.3 V
     - none

No loop run passed, so each of the 40 runs fails its three rows, settle_us,
slew_ms and pm_deg, with no value. In 33 runs the only error is ngspice's
warning that dynamic gmin stepping failed, after which true gmin stepping
completed. In the other 7 runs an operating point, the AC operating point
of the loop-gain sweep or a transient did not converge, so parts of the
control section ran on no solution. The table below gives the figures that
each run printed all the same. They are not results. Those of the 7
non-converged runs are not even consistent, since a margin near 89 degrees
there comes from a landing whose AC analysis failed. Over the 33 runs with
only the warning, the printed settling reaches 167.76 us (fs, wcs, 100 C,
3.3 V), the printed slew 0.56838 ms (fs, wcs, -40 C, 2.0 V) and the printed
margin falls to 48.036 degrees (fs, bcs, 100 C, 2.0 V).

.. list-table:: Failed loop runs, each with settle_us, slew_ms and pm_deg failed and no value
   :header-rows: 1

   * - Process
     - Passives
     - Temperature
     - Supply
     - Cause
     - Printed settle_us
     - Printed slew_ms
     - Printed pm_deg
   * - tt
     - bcs
     - -40 C
     - 2.0 V
     - Stepping warning
     - 41.464
     - 0.33112
     - 52.494
   * - tt
     - bcs
     - -40 C
     - 3.3 V
     - Stepping warning
     - 45.327
     - 0.32418
     - 53.344
   * - tt
     - bcs
     - 100 C
     - 2.0 V
     - Stepping warning
     - 18.375
     - 0.12598
     - 48.255
   * - tt
     - bcs
     - 100 C
     - 3.3 V
     - Operating point and AC point failed
     - 58.978
     - 0.12434
     - 49.473
   * - tt
     - wcs
     - -40 C
     - 2.0 V
     - Operating point, AC point and transient failed
     - 84.354
     - 0.55059
     - 88.715
   * - tt
     - wcs
     - -40 C
     - 3.3 V
     - Stepping warning
     - 92.387
     - 0.53887
     - 59.151
   * - tt
     - wcs
     - 100 C
     - 2.0 V
     - Stepping warning
     - 37.799
     - 0.20979
     - 54.685
   * - tt
     - wcs
     - 100 C
     - 3.3 V
     - Stepping warning
     - 150.41
     - 0.20664
     - 55.95
   * - ss
     - typ
     - -40 C
     - 2.0 V
     - Stepping warning
     - 66.999
     - 0.46946
     - 53.826
   * - ss
     - typ
     - -40 C
     - 3.3 V
     - Stepping warning
     - 73.576
     - 0.46049
     - 54.531
   * - ss
     - typ
     - 100 C
     - 2.0 V
     - Stepping warning
     - 29.192
     - 0.17203
     - 50.644
   * - ss
     - typ
     - 100 C
     - 3.3 V
     - Stepping warning
     - 149.29
     - 0.17027
     - 51.632
   * - ff
     - typ
     - -40 C
     - 2.0 V
     - Stepping warning
     - 57.526
     - 0.41234
     - 57.756
   * - ff
     - typ
     - -40 C
     - 3.3 V
     - Stepping warning
     - 63.401
     - 0.40248
     - 58.593
   * - ff
     - typ
     - 100 C
     - 2.0 V
     - Stepping warning
     - 26.122
     - 0.16325
     - 52.99
   * - ff
     - typ
     - 100 C
     - 3.3 V
     - Stepping warning
     - 111.79
     - 0.15939
     - 56.167
   * - sf
     - typ
     - -40 C
     - 2.0 V
     - Stepping warning
     - 58.509
     - 0.42616
     - 56.345
   * - sf
     - typ
     - -40 C
     - 3.3 V
     - Stepping warning
     - 64.014
     - 0.41674
     - 57.119
   * - sf
     - typ
     - 100 C
     - 2.0 V
     - Stepping warning
     - 26.396
     - 0.16552
     - 52.022
   * - sf
     - typ
     - 100 C
     - 3.3 V
     - Operating point, AC point and transient failed
     - 101.28
     - 0.16278
     - 89.315
   * - sf
     - bcs
     - -40 C
     - 2.0 V
     - Stepping warning
     - 39.511
     - 0.32021
     - 53.083
   * - sf
     - bcs
     - -40 C
     - 3.3 V
     - Stepping warning
     - 43.173
     - 0.3132
     - 53.957
   * - sf
     - bcs
     - 100 C
     - 2.0 V
     - Stepping warning
     - 17.73
     - 0.12426
     - 48.5
   * - sf
     - bcs
     - 100 C
     - 3.3 V
     - Stepping warning
     - 65.99
     - 0.12239
     - 50.054
   * - sf
     - wcs
     - -40 C
     - 2.0 V
     - Stepping warning
     - 80.368
     - 0.53222
     - 59.08
   * - sf
     - wcs
     - -40 C
     - 3.3 V
     - Stepping warning
     - 88.011
     - 0.52037
     - 59.777
   * - sf
     - wcs
     - 100 C
     - 2.0 V
     - Stepping warning
     - 36.526
     - 0.20675
     - 54.96
   * - sf
     - wcs
     - 100 C
     - 3.3 V
     - Stepping warning
     - 144.07
     - 0.20303
     - 56.774
   * - fs
     - typ
     - -40 C
     - 2.0 V
     - Stepping warning
     - 64.765
     - 0.45498
     - 55.197
   * - fs
     - typ
     - -40 C
     - 3.3 V
     - Stepping warning
     - 70.953
     - 0.44576
     - 55.917
   * - fs
     - typ
     - 100 C
     - 2.0 V
     - Stepping warning
     - 28.439
     - 0.17002
     - 51.527
   * - fs
     - typ
     - 100 C
     - 3.3 V
     - AC point and transient failed
     - 120.01
     - 0.16789
     - 89.405
   * - fs
     - bcs
     - -40 C
     - 2.0 V
     - Operating point, AC point and transient failed
     - 43.725
     - 0.3417
     - 88.412
   * - fs
     - bcs
     - -40 C
     - 3.3 V
     - Operating point, AC point and transient failed
     - 47.851
     - 0.33484
     - 88.502
   * - fs
     - bcs
     - 100 C
     - 2.0 V
     - Stepping warning
     - 19.107
     - 0.12754
     - 48.036
   * - fs
     - bcs
     - 100 C
     - 3.3 V
     - Operating point and transient failed
     - 4.9076
     - 0.12605
     - 49.095
   * - fs
     - wcs
     - -40 C
     - 2.0 V
     - Stepping warning
     - 88.972
     - 0.56838
     - 57.93
   * - fs
     - wcs
     - -40 C
     - 3.3 V
     - Stepping warning
     - 97.55
     - 0.5568
     - 58.567
   * - fs
     - wcs
     - 100 C
     - 2.0 V
     - Stepping warning
     - 39.283
     - 0.21252
     - 54.443
   * - fs
     - wcs
     - 100 C
     - 3.3 V
     - Stepping warning
     - 167.76
     - 0.2097
     - 55.456

The stepping warning is not particular to the crossings. The same decks,
run through the study's ``run_one`` at the five sign-off corners into
``build/crossings_signed`` and kept in no table, each gave the warning and
no other error. The loop bench's own slow test
``test_regulated_drop_and_gate_against_sizing`` fails at tt on the same
warning.
