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
digits, for reading only. Rows and verdicts follow the rules above. The
reference block's guide, section Crossings outside the sign-off corners,
gives the results of ``doc/reference_crossings.csv``.
