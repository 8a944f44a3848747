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

Both run ngspice with one thread a deck and at most two decks at a time.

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
