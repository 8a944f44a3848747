Developer guide
===============

This guide is for you when you change the library's code. It describes how
the package is laid out, how a cell goes from its name to its layout and
netlist, how you add a primitive or a block, and what the tests compare.
The README tells you how to install the tools and run the build.

The package
-----------

.. list-table:: Modules of daylight_sense_cells
   :header-rows: 1

   * - Module
     - Contents
   * - ``tech``
     - Layers and layout rules of SG13G2
   * - ``primitives``
     - One generator module for each primitive, the shared drawing of rows and guard rings, and ``names``, the cell name codec
   * - ``blocks``
     - One generator module for each block of the sensor, none drawn yet
   * - ``build``
     - Draws the layouts and writes the netlists of a sign-off configuration
   * - ``netlist``
     - The SPICE subcircuit of a generated cell
   * - ``ngspice``
     - ngspice runs with the kit's start-up file, and the readers of their figures
   * - ``checks``
     - The project's checks, described in the Project checks guide
   * - ``sizing``
     - Every figure of the sizing report, one function each
   * - ``studies``
     - The one-off studies, described in the Studies guide
   * - ``views``
     - The pictures and the primitives' datasheet
   * - ``templates``
     - jinja2 templates of the netlists, the datasheet and the sizing report

Coordinates are in microns. A generator asks ``tech.rule`` for every
dimension by the rule's name in the kit's SG13G2 Layout Rules document, so
each value in a drawing can be traced back to the document.

From a name to a cell
---------------------

A cell's name carries all its parameters. ``build`` reads the cells that a
configuration's ``[library]`` lists, finds the generator of each name, and
writes its layout to ``build/gds/CELL.gds`` and its netlist to
``build/spice/CELL.spice``. It looks a name up in the primitives first and
then in the blocks.

    python3 -m daylight_sense_cells.build signoff/primitives.toml
    python3 -m daylight_sense_cells.build signoff/primitives.toml --cell dsc_nmos_w1u0_l0u45_f3

With ``--clean`` it removes the old layouts and netlists first, so no cell
that is no longer listed stays behind.

Every generator module, of a primitive or of a block, offers the same four
names.

.. list-table:: What a generator module offers
   :header-rows: 1

   * - Name
     - Returns
   * - ``parse(name)``
     - The parameters of a cell name of this generator, or None for any other name
   * - ``draw(layout, **parameters)``
     - A new cell of the layout, named by the generator's ``cell_name``
   * - ``netlist_devices(**parameters)``
     - The devices of the cell's netlist
   * - ``PORTS`` or ``ports(**parameters)``
     - The subcircuit's ports in order

``build`` refuses a cell whose drawn name differs from the name it asked
for.

Cell names
~~~~~~~~~~

``primitives.names`` reads and writes the names of all primitives. Its
table ``PATTERNS`` gives each primitive module's word, whether an n or p
leads the word, and its fields in order, each as a letter, a parameter and
a kind: a size, a count or a flag. ``names.encode(primitive, **parameters)``
writes a name and ``names.decode(name)`` reads one back into the primitive
and its parameters. decode returns None for a name with an unknown prefix
or word, a field missing, garbled, out of order or extra, or a value
spelled otherwise than encode writes it. Each primitive's ``cell_name`` and
``parse`` are one call to the codec. The datasheet, Primitive library
datasheet, lists the name of every primitive.

Adding a primitive or a block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For a primitive, write its module under ``primitives``, add its pattern to
``names.PATTERNS`` under the module's name and add the module to
``primitives.GENERATORS``. Then give its design and its port table in the
datasheet template ``primitives.rst.j2``, in a list-table named
``ports-MODULE``. The datasheet refuses to render when a signed-off
primitive has no such table or when the table's ports differ from the
generator's.

A block module assembles one block of the sensor from the primitives and
offers the same four names with its own ``parse``. Add it to
``blocks.BLOCKS``, and ``build`` draws it as it draws a primitive.

Netlists
~~~~~~~~

``netlist.subckt`` writes each cell's subcircuit from the template
``subckt.sp.j2`` with the same device sizes as its drawing. A MOS device
gives w, l and ng, and any other device lists its own parameters. Devices
are repeated, never multiplied with m=, since ngspice can drop m= on a
subcircuit.

Rules and layers of the kit
---------------------------

``tech`` holds each rule value of the SG13G2 Layout Rules under the rule's
name, and the GDS layer of each drawing layer. ``checks.kit_rules`` reads
the same values from the kit's KLayout technology, so that the tests can
hold ``tech`` against the kit.

The kit states a rule's value in two files under
``libs.tech/klayout/tech/drc/rule_decks``. The main DRC deck reads its
values from the rule table ``sg13g2_tech_default.json``, where rule NW.a is
the key NW_a. The extra rule deck ``sg13g2_maximal.drc`` writes the value
into the message of each check, as in "Min. NWell width = 0.62". The main
deck also merges the PCell library's table
``python/sg13g2_pycell_lib/sg13g2_tech_mod.json`` under the default table,
and the reader does the same. The layer numbers are those of the layer
properties file that the technology file ``sg13g2.lyt`` names. A kit file
that is missing or holds nothing the reader can use raises KitFileError.

Running ngspice
---------------

The module ``ngspice`` runs every deck in batch mode in a run folder of its
own. The folder gets a copy of the kit's ngspice start-up file with one
simulator thread added, and ngspice runs there with PDK set to ihp-sg13g2
and one OpenMP thread. The log stays beside the deck with the suffix .log.
A run has no time limit.

.. code-block:: python

   result = ngspice.run(text, folder, "divider.sp")
   if result.failure:
       raise RuntimeError(result.failure)
   values = ngspice.figures(result.log, ["vout"])

.. list-table:: Functions of ngspice
   :header-rows: 1

   * - Function
     - Returns
   * - ``run(text, folder, name)``
     - The Result of a deck written into folder as name
   * - ``run_deck(deck, environment)``
     - The Result of a deck file already in its folder
   * - ``prepare(folder)``
     - The run environment, after writing the start-up file
   * - ``errors(log)``
     - The lines of a log that report a failure
   * - ``figures(text, names)``
     - {name: value} of figures printed once each
   * - ``figure_lists(text, names)``
     - {name: [values]} of figures printed a set number of times
   * - ``deck_body(path)``
     - The lines of a deck between its title and its .end
   * - ``write_deck(folder, name, header, netlists, body)``
     - The path of a deck of header lines, .include lines and a body

A missing ngspice, an unset PDK_ROOT or a missing start-up file raises
NgspiceError. A figure that is garbled, not finite, repeated or missing
raises FigureError.

The sizing command
------------------

``python3 -m daylight_sense_cells.sizing`` has three modes.

.. list-table:: Modes of the sizing command
   :header-rows: 1

   * - Mode
     - What it does
   * - ``--report doc/sizing.rst``
     - Writes the sizing report from the committed tables, as `make sizing-report` does
   * - ``--characterise daylight_sense_cells/data``
     - Runs ngspice on the sense unit and the reference diodes and writes their tables, as `make sizing-tables` does
   * - ``--bench-params CELL ... > benches/NAME_targets.inc``
     - Writes the sizing target of each rhigh or cap_cmim cell as .param lines for a bench

.. list-table:: Modules of the sizing package
   :header-rows: 1

   * - Module
     - Contents
   * - ``passives``
     - rhigh and cap_cmim sizes, corners and temperature
   * - ``offset``
     - Built-in offset of the ratioed pair and its mismatch
   * - ``devices``
     - ngspice tables of the sense unit and the reference diodes
   * - ``sense``
     - Stage count, stage window, VG per code, c_lo and c_hi
   * - ``bias``
     - Bias resistor and bias current over corners and temperature
   * - ``loop``
     - Start-up window, hold capacitor, integrator gain, supply budget
   * - ``report``
     - The generated sizing report

Pictures
--------

`make schematic-pictures` loads each block schematic in xschem and sources
``xschem/picture.tcl``, which writes the SVG named in the Tcl variable
``picture``. Without a display xschem does not measure texts, so the crop
follows wires, instances, lines and boxes only. Keep a sheet's title inside
its frame of lines.

`make pictures` draws the layout of each listed cell into
``doc/images/CELL.png``. It runs the script ``views/picture_klayout.py``
inside KLayout with the kit's layer properties, so the picture looks as the
cell does in KLayout with the SG13G2 technology, and fails on a picture
over 200 kB, since the pictures are committed.

    klayout -zz -r daylight_sense_cells/views/picture_klayout.py -rd gds=build/gds/CELL.gds -rd png=doc/images/CELL.png

Tests
-----

`make test` runs the whole pytest suite. Tests marked slow run a real tool
flow and take tens of seconds, and ``-m "not slow"`` leaves them out. The
simulation tests run ngspice on the kit's models with one thread each.

.. list-table:: What the tests compare
   :header-rows: 1

   * - Tests
     - What they hold against what
   * - ``test_names``
     - Every primitive's name round-trips through the codec, and garbled names are refused
   * - ``test_build``
     - A block module made in the test draws and netlists through ``build`` like a primitive
   * - ``test_datasheet``
     - The datasheet's worst values in both orders, its run tag, and the template's port tables against the generators
   * - ``test_rhigh``
     - The serpentine's body is one polygon whose centre line is (b + 1) l + b (2 w + ps), the length the extractor turns back into the model's l, and sizes the rules refuse fail
   * - ``test_mos_taps``
     - Every part of each tapped MOS cell's Activ within 20 µm of a tie of its bulk, measured on a disc around each tie, with rows just inside and just past the one-tap and two-tap lengths, and hand-drawn Activ just inside and just past the reach, off a tie's corner and with no tie
   * - ``test_cmim``
     - Each unit is one MIM with its Vmim cuts MIM.d inside it under both plates, the netlist holds one cap_cmim a unit, the Metal4 shield covers the bottom plate in strips that Slt.c allows, and units the rules refuse fail
   * - ``test_tech_rules``
     - Every rule, the grid, the database unit and every layer of ``tech`` against the kit under $PDK_ROOT, then the kit file reader on small files written in the test
   * - ``test_ring_closure``, ``test_well_ties``, ``test_diffusion``, ``test_fingers``, ``test_current_path``, ``test_edge_ports``, ``test_pcell_compare``
     - Each check on inputs that must pass and on damaged or garbled inputs that must fail
   * - ``test_ngspice``
     - The figure readers on good and broken output, one real run of a resistor divider against its hand value, and a deck with an unknown dot command, which must fail
   * - ``test_pair_law``
     - ln(m) V_T at 27 C worked out by hand against the term that the pair bench computes and against the offset that ngspice measures on the generated netlists at tt
   * - ``test_mirror_bench``
     - The mirror bench's worst ratio error against the same error worked out from the models' drain currents
   * - ``test_sense_array_bench``
     - The sense array bench's worst ratio error at point A against the same error worked out from the models' drain currents
   * - ``test_bulk_switch``
     - The sense array's bulk switch against the well and junction requirements
   * - ``test_sizing``
     - Each sizing function against numbers worked out by hand in the test and against kit simulations
   * - ``test_arming``
     - Two candidates of the arming study against simulations written in the test, the window judge, the summary and the reading of ngspice's output
   * - ``test_solver``
     - The solver study's resolution rule, its verdicts in both orders and on missing, garbled and failed runs, its configuration copies, and its circuit comparison of extracted netlists with renamed nodes
   * - ``test_bias_schematic``, ``test_crossings``, ``test_sizing_crossings``
     - The bias schematic against its reference netlist, the netlist comparison, the crossing runner and its summary in the sizing report
   * - ``test_startup_bench``
     - The startup bench's t_ms on a stand-in core, in both orders of its two crossings and with end currents just above and below its floor
   * - ``test_amplifier``
     - The amplifier schematic's pair devices and nets against the pair cell its layout will place, and the 1:1 fault patch applied to a copy
   * - ``test_sense_array_block``
     - The sense array block's netlist around its primitive, on good, garbled and missing netlists
   * - ``test_loop_bench``
     - The loop bench's own control lines against a loop of known gain and a first-order step, its choice of the worst landing in both orders, the landing table and its lookup, and (slow) the bench's regulated drop and VG at tt against the sizing code
   * - ``test_bench_parts``
     - Each bench includes the shared held bias block, stage-code sources and transient options and holds no copy of them, the stage-code sources turn on the stages up to the code, and a deck without its part fails
   * - ``test_reference``
     - The window bench's own control lines on stand-in blocks, with ratios just past and just inside the row's limit, swapped thresholds and a missing block, and (slow) the bench's thresholds at tt against the sizing code's, with the landing codes recomputed from them

Bench tests
~~~~~~~~~~~

The bench tests read the bench itself after the kit's models, so each
circuit is written only once, and work out the bench's figure a second
time by other means.

The mirror test runs ``benches/mirror.sp`` on the generated netlists at tt
and 27 C. It then steps the same points once more, each as an operating
point of its own, reads the drain current of every reference and output
device from the models, and works out the worst error from those. The unit
counts come from the cell names. Stand-in mirrors with a known error law
then check the deck's own choice of the worst error, in both orders of
sign, sweep end and supply.

The sense array test runs ``benches/sense_array.sp`` on the generated
netlists at tt and 27 C, with a parameter line for vdd after the models. A
second control section selects each stage of the 4-stage array in turn at
point A and reads the drain current of the selected stage's devices from
the models. The worst ratio error at point A is worked out from those
currents and held against the bench's worst_a_n4_pct and worst_stage_n4. At
point B it reads stage 1 alone and holds it to the current the bench
searched for.

The bulk switch test runs ``benches/bulk_switch.sp`` on the 13-stage
array's generated netlist at tt, ss and ff, each at -40, 27 and 100 C. It
reads the figures of all sixteen cases and holds them to two requirements:
the well within 0.1 V of the higher of VIN and VOUT, and no P+ net of the
array more than 0.3 V above the well.

The arming test sets the fixed-gate stack against a gate sweep of the same
stack and of one device of a quarter of its length. The recommended
junction-referenced candidate meets a gate sweep of its arming device
alone.

Sizing tests
~~~~~~~~~~~~

Each sizing function is checked against numbers worked out by hand in the
test, with the numbers in comments, and against kit simulations where a
hand figure is not enough. The committed bench targets must equal what the
generator writes now.

.. list-table:: Simulations of the sizing tests
   :header-rows: 1

   * - Comparison
     - Tolerance
     - What it catches
   * - rhigh and cap_cmim against one-point runs at typ, bcs and wcs
     - 0.1 %
     - A factor of 2, a resistor counted on its drawn width (19 %)
   * - Pair offset sigma against the pair bench's Monte Carlo
     - Factor 1.5
     - A factor of 2, sqrt(2) between one device and a pair
   * - VG per code against DC sweeps of the sense array's netlist
     - Current within 25 %
     - A factor of 2 in current, a code off by one, each unit at V_DS/S (30 %)
   * - Device tables against a fresh characterisation
     - 1e-4
     - A stale table after a kit or deck change

CI time
-------

CI must end within 60 minutes on a machine with two cores. ``.ci/run``
calls ``make check``, which builds once and then runs four parts at the
same time, each into its own log under ``build/check/``. When all have
ended it prints each log whole, then the wall time and exit code of each
part. A part's wall time on two cores is longer than on eight, since the
four parts share the cores.

.. list-table:: Parts of make check
   :header-rows: 1

   * - Part
     - Runs
   * - tests
     - The pytest suite
   * - checks
     - The finger count, the guard-ring closure, the well-tie count and the mirror diffusion
   * - primitives
     - The PCell comparison, then ``signoff run signoff/primitives.toml``
   * - sensor
     - ``signoff run signoff/sensor.toml``

The table gives the wall times of three runs of ``.ci/run`` on a clean
clone with an empty HOME, one with all eight cores of the machine and two
pinned to two of them with ``taskset -c 0,1``. All exited with 0, with
``SIGNOFF PASS`` for the primitives and ``SIGNOFF OPEN`` for the sensor.
The eight-core run was made on commit 7ec8c66 and the first two-core run on
9f7e6d7, which differs from it only in documents and pictures. Both passed
953 tests with 9 xfailed. The second two-core run was made on ce43d6f,
after the benches took their shared include files, and passed 971 tests
with 9 xfailed.

.. list-table:: CI wall time in seconds
   :header-rows: 1

   * - Part
     - Eight cores, 7ec8c66
     - Two cores, 9f7e6d7
     - Two cores, ce43d6f
   * - tests
     - 103
     - 248
     - 240
   * - checks
     - 11
     - 21
     - 25
   * - primitives
     - 351
     - 783
     - 850
   * - sensor
     - 93
     - 496
     - 526
   * - whole ``.ci/run``, the build included
     - 363
     - 796
     - 866

Inside the primitives' sign-off, the first two-core run took 44 s for DRC,
30 s for LVS, 112 s for extraction, 713 s for the benches and 25 s for the
planted faults, and the second 42 s, 31 s, 90 s, 777 s and 27 s. The benches are mostly the sense_array bench on the
13-stage array extracted with wire resistance, about 250 s to 300 s at
each corner on one core. Before the n-well tie stripes took their 2 µm
contact pitch, the same CI run took 61 minutes on two cores, with 2,211 s
of extraction, almost all of it the 13-stage array's well.

Time left for the sensor
~~~~~~~~~~~~~~~~~~~~~~~~

The second two-core run leaves about 45 minutes of the 60, or about 90
core-minutes when both cores are busy. The plan's section "Simulation
budget" asks for about 690 ms of the whole sensor and 240 ms of the front
end in roughly 80 core-minutes, after about 20 minutes of DRC, LVS and
extraction of the blocks and the sensor. If those 20 minutes take both
cores, about 50 core-minutes remain for the 930 ms of simulation, which
is about 3.2 s of one core per simulated millisecond against the plan's
5 s. Either the sensor's benches run that fast, or the primitives' sign-off
gets shorter. Time the CI again on two cores after you add a bench or a
layout, and add the run to this table.
