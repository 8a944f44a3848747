Project checks
==============

Beside ``signoff``, the project runs checks of its own on the drawn layouts
and the netlists. Each one judges something that the sign-off leaves out or
judges too loosely. This guide tells you what each check judges, how you
run it and how it fails.

Every check prints one PASS or FAIL line for each cell it judges and exits
with 1 when any cell fails. A check that cannot judge a cell, because a
layout is missing or unreadable, a tool is missing or a netlist line is not
understood, counts that cell as failed. It never passes it or skips it.

.. list-table:: The checks
   :header-rows: 1

   * - Check
     - Command
     - What it judges
   * - Finger count
     - ``make fingers``
     - The fingers of each parallel MOS group of the extracted layout against the generated netlist
   * - Guard-ring closure
     - ``make rings``
     - Every guard ring is one closed loop around the devices it guards
   * - Well ties
     - ``make ties``
     - Every n-well has at most 4,000 single contact cuts on its ties
   * - Mirror diffusion
     - ``make diffusion``
     - Every active mirror finger has the same diffusion on both sides
   * - PCell comparison
     - ``make pcell-report``
     - W, L and finger count of every device against the kit's PCell
   * - Sense path current
     - ``python3 -m daylight_sense_cells.checks.current_path build/gds/CELL.gds ...``
     - Every level of the sense array's VIN and VOUT paths carries the path current
   * - Port reach
     - ``python3 -m daylight_sense_cells.checks.edge_ports build/gds/CELL.gds ...``
     - Every port can be reached from an edge of the cell on its own metal
   * - Netlist comparison
     - ``python3 -m daylight_sense_cells.checks.netlist_compare CELL REFERENCE NETLIST``
     - Two netlists of one cell hold the same circuit

The `make` targets build the layouts first and read the cells that
``signoff/primitives.toml`` lists.

Finger count
------------

signoff's LVS merges parallel fingers and compares only their summed width
within 1 %, so a finger lost in the drawing of a wide device passes it. The
finger-count check extracts each layout itself, so it also judges a layout
that fails LVS, and compares the parallel groups of MOS fingers of the
extraction with those of the generated netlist.

A group is the devices of one model and length that share their gate, their
bulk and their pair of diffusion nets. Each extracted device is one finger,
and a device of the generated netlist counts its ng. Extracted devices with
drain, gate and source all on the bulk are shorted dummies and are left out,
as LVS leaves them out. An internal net has a name of its own in each
netlist, so the check compares groups by their port nets and writes every
internal net as ``*``. The finger counts of the groups under one such key
must agree as sorted lists.

With ``--extracted`` the check reads a netlist that you name, with
``{cell}`` standing for the cell, instead of extracting the layout.

Guard-ring closure
------------------

Every guard ring carries a marker shape on the band it should fill. For
each marker polygon of a layout's top cell, flattened, the check asks that
the Activ, the Metal1 and the contact row in the band each close into one
loop around the ring's opening, and that the opening holds the cell's
devices, GatPoly over Activ.

You name GDS files or folders. A file that you name must hold a ring. In a
folder the check reads every ``*.gds`` file and skips those without a
marker, but the folder must yield at least one ring. An open ring fails
with the words "guard ring open", which the planted fault of an open ring
expects.

Well ties
---------

Magic's resistance extraction holds an n-well, its ties and the bulk of
every PMOS in it as one node. The time it takes to simplify the contact
resistors on that node grows with about the 2.6th power of the number of
cuts on the well's ties. The well of the 13-stage sense array, with 13,697
cuts, took 2,099 s, and a well of 3,635 cuts took 46 s. The check therefore
keeps every well at or below 4,000 single cuts.

A well is one merged NWell polygon of a layout's top cell, flattened. Its
ties are the Activ inside that polygon that pSD does not cover, the N+
Activ. Each Cont shape counts as one cut as drawn, so two abutting cuts
count as two. A cut counts once when it shares any area with the well's
ties, even if only part of it lies on them. A cut that only touches a
tie's edge does not count, and neither do cuts on the P+ Activ of the PMOS
sources and drains or on N+ Activ outside every well.

You name GDS files or folders, and in a folder the check reads every
``*.gds`` file::

    python3 -m daylight_sense_cells.checks.well_ties build/gds

It prints one line for each well with the file, the cell, the well's
bounding box in microns, its count and the limit. The last line gives the
number of wells and failures and the largest count. A well with more than
4,000 cuts fails. A layout without NWell passes with a line that says it
has no n-well. A missing file, a file that KLayout cannot read, a layout
with more or fewer than one top cell and a folder without a GDS file fail.

Mirror diffusion
----------------

The kit's hv models have no SA and SB parameters, so no bench sees a finger
whose diffusion differs between its two sides. This check reads the drawn
layout instead. A finger is a GatPoly over Activ. Its diffusion on one side
runs from its gate edge to the next gate on the same Activ island or, where
there is none, to the island's edge. Every active finger must have the
same diffusion on its left and on its right.

The mirror's name gives the finger count and the dummies, which are the
outermost gates at each end of the row, so a layout with another gate
count fails. Each island must be a rectangle with its gates across its full
height. A configuration that lists no mirror fails too.

PCell comparison
----------------

The PCell comparison draws the kit's SG13_dev PCell of each device of each
listed cell, extracts both layouts with the same extractor and compares
their sizes. Its report, PCell comparison of the primitives, describes the
method, lists every difference with its reason and tells you how to run it.
`make doc` copies the report into the documents.

Sense path current
------------------

The sense array carries the pump's whole current from VIN to VOUT, 1 mA with
a 10 % peak on top, so 1.1 mA by default or the value of ``--current-ma``.
The check traces VIN and VOUT from their port labels down through every
metal and cut of the flattened layout. Each level of a path, the contacts,
each metal and each via layer, must carry that current when it shares it
evenly over its pieces. The limits are the maximum current densities of the
SG13G2 Process Specification, section 2.15, for 11 years at 105 C. A metal
line up to the layer's narrow width carries a fixed current and a wider
line a current per micron of width, and a line below the layer's least
width carries nothing. A path with no piece on some level fails.

The same module gives a hand estimate of the sense array's wiring figure,
V(VIN, VOUT) - V(VIN_S, VOUT_S) at 1 mA, from the drawn feed bars, straps
and feed vias, with the typical sheet and via resistances of the process
specification, sections 2.13 and 2.14. ``make wiring-record`` writes the
figures that the sense_array bench printed in the last sign-off run beside
that estimate into ``doc/sense_array_wiring.csv``, and a test holds the two
within 0.6 to 1.6 of each other at tt, which catches a factor of 2 either
way.

Port reach
----------

Every port label on a metal of the layout's top cell must sit on a pin
shape, and that pin must see an edge of the cell on its own metal: the
straight lane from the pin to at least one of the four edges holds no other
shape of that metal. The check prints the edges each port reaches and fails
a port that is walled in, a port without a pin shape and a layout without
any port label.

Netlist comparison
------------------

The netlist comparison tells whether two netlists of one cell hold the same
circuit, whatever their internal nets are called. They do when the cell has
the same ports in the same order, and some one-to-one renaming of the
internal nets maps each kit device of one onto a device of the other with
the same model, the same parameters and the same net on each terminal. Port
nets keep their names. Drain and source are distinct terminals here, so a
device drawn the other way round counts as a difference.

The check searches the renaming by colour refinement. Each device starts
with the colour of its model and parameters, each port net with its name
and each internal net with a common colour. The colours are refined from
the neighbours' colours until they stop splitting, and nets left with equal
colours are then tried one pairing at a time. The bias schematic's tests
use it to hold the exported netlist against its reference.

How the checks read layouts and netlists
----------------------------------------

The finger count and the PCell comparison extract a layout flat with Magic
and the kit's Magic technology, the extractor that signoff's LVS uses too,
so that they can judge a layout that fails LVS.

The checks read netlists with a small SPICE reader of their own. It reads
the subcircuits of a netlist and flattens one of them into its kit devices.
It accepts only the forms that the project's generators and the extractor
write, and any other line is an error, so a netlist that the reader does
not understand can never pass a check.
