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
   * - Crossing runs of the window bench
     - ``python3 -m daylight_sense_cells.studies.crossings --benches window --out doc/reference_crossings.csv``
     - ``doc/reference_crossings.csv``
   * - KLU against ngspice's default solver
     - ``python3 -m daylight_sense_cells.studies.solver --out doc/solver_comparison.csv``
     - ``doc/solver_comparison.csv``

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
leaves their value empty. A warning that dynamic gmin stepping gave up
counts as a failed run unless the log then reports that true gmin stepping
completed, since the operating point was then reached. The sign-off counts
it the same way. Every other stepping warning fails the run. Such rows
carry two more columns.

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
command in the table of studies, with ``--jobs 4`` and the project venv's
python, on the netlists that ``make build`` exported from the schematics of
the commit that holds the table. It took about 25 minutes on four cores of
a shared machine.

.. list-table:: Counts of the amplifier crossings
   :header-rows: 1

   * - Bench
     - Rows met
     - Runs met
   * - offset
     - 60 of 60
     - 60 of 60
   * - loop
     - 90 of 120
     - 30 of 40

Every figure that a run gave lies inside its limit. vos_mv lies between
14.461 mV (ff, typ, -40 C, 3.3 V) and 24.154 mV (ss, typ, 100 C, 2.0 V).
Over the loop runs that gave figures, settle_us reaches 150.4 us (tt, wcs,
100 C, 3.3 V), slew_ms 0.568 ms (fs, wcs, -40 C, 2.0 V), and pm_deg falls
to 48.0 degrees (fs, bcs, 100 C, 2.0 V).

Ten loop runs gave no figure. In each of them an operating point, the AC
operating point of the loop-gain sweep or a transient did not converge, so
the run fails all three rows. These are misses of the bench's start-up
procedure, not figures outside a limit, and they stand in signoff/pending.

.. list-table:: Loop runs without figures
   :header-rows: 1

   * - Process
     - Passives
     - Temperature
     - Supply
   * - tt
     - bcs
     - -40 C
     - 2.0 V
   * - tt
     - wcs
     - -40 C
     - 2.0 V
   * - sf
     - typ
     - 100 C
     - 3.3 V
   * - sf
     - wcs
     - 100 C
     - 3.3 V
   * - fs
     - typ
     - -40 C
     - 3.3 V
   * - fs
     - typ
     - 100 C
     - 3.3 V
   * - fs
     - bcs
     - -40 C
     - 2.0 V
   * - fs
     - bcs
     - -40 C
     - 3.3 V
   * - fs
     - wcs
     - -40 C
     - 3.3 V
   * - fs
     - wcs
     - 100 C
     - 3.3 V

An earlier run of the same command, on the bias block before its arming
devices grew for matching and with every stepping warning counted as a
failure, met 57 of 60 offset runs and none of the loop runs. The three
offset runs it missed (sf at -40 C and 3.3 V) did not converge at the start
of the sweep, and they converge in the run above.

Window bench at the crossings
-----------------------------

The window bench of the reference block measures the stage window's two
thresholds and the ratio of one code's current between them, on the
netlists ``dsc_reference.spice``, ``dsc_bias.spice`` and
``dsc_sense_array.spice``. The study runs it through the same ten
crossings at 2.0 V and 3.3 V and at -40, 27 and 100 C, 60 runs in all, and
judges ratio against the row window_ratio, 2.2 or more. The table also
holds vlow_v, vhigh_v, vmid_v and idd_na of each run to four significant
digits, for reading only. Its vmid_v is the operating point of the VMID
stack, which the window bench now prints as vmid_op_v, since it shows
nothing of the stack's drive. Rows and verdicts follow the rules above. The
reference block's guide, section Crossings outside the sign-off corners,
gives the results of ``doc/reference_crossings.csv``.

Solver comparison
-----------------

ngspice solves each step's matrix with its default Sparse solver unless
the deck's options name KLU. KLU shortens long runs, as the loop bench
below shows, yet the kit's ngspice start-up file warns that KLU does not
work correctly for every simulation. This study therefore runs every bench of a sign-off
configuration once with each solver and compares every figure the two runs
print. A configuration may set ``options = "klu"`` in its ``[spice]`` table
only where all of its benches agree. A bench that differs keeps the default
solver.

How it runs
~~~~~~~~~~~

For each configuration the study writes two copies under
``build/solver/``, ``NAME_default.toml`` and ``NAME_klu.toml``. They differ
from the original only in their ``[spice]`` options. The default copy drops
every ``klu`` word, so the study still compares both solvers once the
original sets KLU. The copy writer reads ``[spice]`` only as one table
with ``options`` on one line as a plain double-quoted string. It stops with
a message on any other form, on a ``[spice]`` table in an included file and
on a configuration that sets its own name.

Each run is one ``signoff sim`` call on one copy, with ``--samples 0`` and
one core, for one bench, one corner and one combination of the conditions
that the configuration's rows on that bench name with ``at``. The study
gives every condition that any row of the bench names, taking the
corner's own value where a row leaves one out, so that each call runs one
deck. Monte Carlo rows count through their corner runs alone. Each call has
its own folder under ``build/solver/runs/``, and what it printed lands
beside that folder with the suffix ``.txt``. The study runs three calls at
a time, the default and the KLU call of one run side by side.

``signoff sim`` extracts only the cells that the bench's deck instantiates.
A pair run, for instance, leaves only the two pair cells under its folder's
``cells/``. The primitive benches therefore run on the configuration as it
stands, and only the sense_array bench waits on the extraction of the
13-stage array.

The study reads every ``name = number`` line of each run's ngspice log
through the project's figure parser. A figure printed more than once is
compared occurrence by occurrence, as ``NAME#1``, ``NAME#2`` and so on.

Resolution and verdict
~~~~~~~~~~~~~~~~~~~~~~

A figure agrees when its default and KLU values differ by no more than its
resolution.

.. list-table:: Resolution of a figure
   :header-rows: 1

   * - Figure
     - Resolution
   * - Judged by a row with min and max
     - A thousandth of max minus min
   * - Judged by a row with one bound
     - A thousandth of that bound's magnitude
   * - Judged by a row whose one bound is 0
     - A thousandth of the larger magnitude of the two values
   * - Judged by no row
     - A thousandth of the larger magnitude of the two values, about four significant digits

Rows come from the configuration and from the limits file it includes.
Where several rows judge one figure, the finest resolution holds.

A figure also disagrees, whatever its values, in these cases.

* It is missing from one run.
* It is printed a different number of times by the two runs.
* Its line in either log holds no single finite number.
* Either run failed, as signoff reports it, or its log names another solver than the copy asked for.
* The two runs simulated different circuits, as when a layout was rebuilt between them. Magic's resistance extraction names the pieces of a net and orders the elements differently from one run to the next, so the study compares the elements' kinds, models and values with the node names left out.

The command exits with 1 when a figure of the call disagrees.

Command and table
~~~~~~~~~~~~~~~~~

You run the study from the project's root after ``make build``.

.. code-block:: sh

   python3 -m daylight_sense_cells.studies.solver [--configs signoff/sensor.toml,...] [--benches a,b] \
       [--corners tt,ss_cold,ff_hot] [--jobs 3] --out doc/solver_comparison.csv

Without ``--configs`` the study takes both sign-off configurations, without
``--benches`` every bench of each, and without ``--corners`` tt, ss_cold
and ff_hot. A call merges into an existing table. Its lines replace those
of the same configuration, bench and corner, and every other line stays.
The table's first lines say that it is generated and list each call that
wrote into it. At the end the command prints a verdict and the summed wall
times of each bench in the table.

.. list-table:: Columns of the solver table
   :header-rows: 1

   * - Column
     - Content
   * - config, bench, corner, at
     - The run, with at as signoff names the conditions, empty for the corner alone
   * - figure
     - The printed name, with ``#N`` for the Nth print of a repeated one
   * - default, klu
     - The two values, to ten significant digits
   * - difference
     - KLU value minus default value
   * - resolution
     - Largest difference that still agrees
   * - agrees
     - yes or no
   * - reason
     - Why the figure disagrees, empty where it agrees
   * - default_s, klu_s
     - Wall time of each ``signoff sim`` call, extraction included
   * - default_ngspice_s, klu_ngspice_s
     - ngspice's own time, from the file times of the run's command and log

Results
~~~~~~~

The results below come from two calls on a shared machine, three calls at
a time, on the netlists ``make build`` left in ``build/``. The sensor's
benches ran on the schematics in ``build/xschem``. The primitive benches
ran on the layouts that were in ``build/gds`` at the time.

* ``python3 -m daylight_sense_cells.studies.solver --configs signoff/sensor.toml --jobs 3 --out doc/solver_comparison.csv``
* ``python3 -m daylight_sense_cells.studies.solver --configs signoff/primitives.toml --benches pair,mirror,rhigh,cmim --jobs 3 --out doc/solver_comparison.csv``

Times are sums over a bench's runs at tt, ss_cold and ff_hot, in seconds.

.. list-table:: Solver verdict per bench
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs per solver
     - Figures that agree
     - Wall time, default
     - Wall time, KLU
     - ngspice, default
     - ngspice, KLU
   * - primitives
     - pair
     - 9
     - 54 of 54
     - 13.9
     - 14.9
     - 1.8
     - 2.1
   * - primitives
     - mirror
     - 3
     - 48 of 48
     - 6.7
     - 6.8
     - 1.0
     - 0.9
   * - primitives
     - rhigh
     - 3
     - 18 of 18
     - 5.2
     - 5.3
     - 0.6
     - 0.6
   * - primitives
     - cmim
     - 3
     - 18 of 18
     - 5.2
     - 4.9
     - 0.6
     - 0.4
   * - sensor
     - bias
     - 18
     - 46 of 54
     - 15.6
     - 15.6
     - 4.2
     - 4.2
   * - sensor
     - startup
     - 8
     - 29 of 48
     - 8.8
     - 8.9
     - 4.1
     - 4.3
   * - sensor
     - offset
     - 9
     - 45 of 45
     - 11.9
     - 11.8
     - 6.2
     - 6.3
   * - sensor
     - loop
     - 3
     - 54 of 54
     - 164.4
     - 74.9
     - 162.1
     - 72.8
   * - sensor
     - window
     - 6
     - 28 of 30
     - 7.1
     - 7.3
     - 3.3
     - 3.8

The pair, mirror, rhigh, cmim, offset and loop benches agree in every
figure. Only the loop bench runs long enough for the solver to matter, and
KLU takes it from 164.4 s to 74.9 s. The other benches run for seconds,
mostly in signoff's own start-up and netlist preparation and, for the
primitives, in extraction, so their wall times show no gain.

The bias, startup and window benches differ, so the sensor configuration
keeps the default solver. Every figure that differs is listed below. No
run failed, and none differs through a missing or garbled figure.

.. list-table:: Figures that differ between the solvers
   :header-rows: 1

   * - Bench
     - Corner and conditions
     - Figure
     - Default
     - KLU
     - Resolution
   * - bias
     - tt, -40 C, 2.0 V
     - arm_na
     - 0.0006982
     - 0.0007052
     - 7.1e-07
   * - bias
     - tt, -40 C, 3.3 V
     - arm_na
     - 0.001571
     - 0.001627
     - 1.6e-06
   * - bias
     - ss_cold, -40 C, 2.0 V
     - arm_na
     - 0.0006088
     - 0.0005996
     - 6.1e-07
   * - bias
     - ss_cold, -40 C, 3.3 V
     - arm_na
     - 0.002068
     - 0.002084
     - 2.1e-06
   * - bias
     - ss_cold, 27 C, 3.3 V
     - arm_na
     - 0.02116
     - 0.02118
     - 2.1e-05
   * - bias
     - ff_hot, -40 C, 2.0 V
     - arm_na
     - 0.0008297
     - 0.0008468
     - 8.5e-07
   * - bias
     - ff_hot, -40 C, 3.3 V
     - arm_na
     - 0.004583
     - 0.004561
     - 4.6e-06
   * - bias
     - ff_hot, 27 C, 2.0 V
     - arm_na
     - 0.008517
     - 0.008487
     - 8.5e-06
   * - startup
     - tt, -40 C, 2.0 V
     - t_ms
     - 8.583
     - 8.701
     - 0.02
   * - startup
     - tt, -40 C, 3.3 V
     - t_ms
     - 5.303
     - 5.327
     - 0.02
   * - startup
     - ss_cold, -40 C, 2.0 V
     - t_ms
     - 9.744
     - 9.822
     - 0.02
   * - startup
     - ss_cold, -40 C, 3.3 V
     - t_ms
     - 4.927
     - 4.952
     - 0.02
   * - startup
     - ff_hot, -40 C, 2.0 V
     - t_ms
     - 7.143
     - 7.186
     - 0.02
   * - startup
     - ff_hot, -40 C, 3.3 V
     - t_ms
     - 2.957
     - 2.935
     - 0.02
   * - startup
     - tt, 27 C, 2.0 V
     - t_floor
     - 0.0004029
     - 0.0004035
     - 4.0e-07
   * - window
     - tt, 3.3 V
     - ratio
     - 195.0301
     - 195.0323
     - 0.0022
   * - window
     - ss_cold, 2.0 V
     - vmid_v
     - 1.00138
     - 0.99973
     - 0.001

The window bench printed the operating point of VMID as vmid_v when this
study ran. It now prints it as vmid_op_v.

At each startup run at -40 C, t_start and t_floor differ along with t_ms,
in seconds where t_ms is in milliseconds. The table gives t_ms for those
runs and lists them once. arm_na is the arming current in nanoamperes. Its
differing values lie between 0.6 pA and 4.6 pA at -40 C and between
8.5 pA and 21 pA at 27 C, within a few times ngspice's default abstol of
1 pA. No row judges arm_na, so its resolution is a thousandth of its own
value. t_ms differs by up to 1.4 % at tt, -40 C and
2.0 V, within the 3 % by which the same figure moves with abstol and with
the start values of the arming nodes in the open item on the start-up
order.

The sense_array bench
~~~~~~~~~~~~~~~~~~~~~

The third call ran the sense_array bench on the arrays with their tie
stripes at a 2 µm pitch, each run extracting both arrays with wire
resistance.

* ``python3 -m daylight_sense_cells.studies.solver --configs signoff/primitives.toml --benches sense_array --jobs 3 --out doc/solver_comparison.csv``

.. list-table:: Solver verdict of the sense_array bench
   :header-rows: 1

   * - Corner
     - Figures that agree
     - Wall time, default
     - Wall time, KLU
   * - tt
     - 14 of 20
     - 267.5
     - 90.6
   * - ss_cold
     - 14 of 20
     - 293.9
     - 387.7
   * - ff_hot
     - 14 of 20
     - 232.3
     - 82.8

The figures that rows judge, ratio_error_pct and wiring_mv, agree within
a millionth of their values at every corner. The well drops at points A
and B and the worst ratio error at point B differ by more than their four
significant digits. The largest moves are well_drop_b_n13_mv, 0.021 µV
against -6.46 µV at ss_cold, and worst_b_n13_pct, -0.0573 % against
-0.0641 % at ff_hot. KLU was faster at tt and ff_hot and slower at
ss_cold.

The two runs of a pair extract the array each on their own, and Magic
names and orders the extracted elements differently each time. To see
whether the differences come from the solver or from that order, the deck
of the default run at ss_cold was run again by ngspice alone, once as it
was, once with ``klu`` added to its ``.option`` line, and once with the
default solver on the KLU run's netlist. With the default solver, the
other netlist moved well_drop_b_n13_mv from -0.020 µV to -0.040 µV and
worst_b_n13_pct from -0.05224 % to -0.05198 %. KLU on the same netlist
moved them to -6.45 µV and -0.05295 %. The solver therefore causes the
larger part of the difference. These three runs were made by hand and are
not part of the study's command.

The sense_array bench differs, so the primitives configuration keeps the
default solver. Both configurations keep it, and the differences stand in
``signoff/pending`` as ``miss:solver:sense_array_klu`` and
``miss:solver:sensor_klu``.

Not run
~~~~~~~

The corners ss_cold_fast_passives and ff_hot_slow_passives of the sensor
configuration, and the samples of the Monte Carlo rows, are not in the
table.
