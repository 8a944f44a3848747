Sense array
===========

The sense array is the sensor's sense element. It sits between VIN and VOUT
in series with the charge pump's output, and the sensor's loop moves its
gate voltage VG so that VIN - VOUT stays at the amplifier's offset. This
page tells you how the primitive is built, how you drive it, and what the
benches showed for the two signed-off instances.

Design
------

Stages
~~~~~~

The array has N binary-weighted sg13_hv_pmos stages. Stage k has 2^k times
the W/L of stage 0 at the same unit length. Every stage is built of one
unit finger, so the weights do not depend on the narrow-width effect. The
unit is W0 wide and L0/S long, where W0 and L0 are the width and length of
stage 0 and S is the largest power of two not above L0/W0. Stage 0 is S
units in series. A stage whose weight is below S is S/2^k units in series,
and a stage whose weight is S or more is 2^k/S units in parallel, in rows
of at most 64 fingers.

The cell name carries the stage count and the size of stage 0, so
``dsc_sense_n13_w1u0_l4u0`` has 13 stages and a stage 0 of W 1.0 µm and
L 4.0 µm. The two signed-off instances both use a unit of W 1.0 µm and
L 1.0 µm.

.. list-table:: Stage shapes of the signed-off instances
   :header-rows: 1

   * - Stage
     - ``dsc_sense_n4_w1u0_l2u0``
     - ``dsc_sense_n13_w1u0_l4u0``
   * - 0
     - 2 units in series, W/L 0.5
     - 4 units in series, W/L 0.25
   * - 1
     - 1 unit, W/L 1
     - 2 units in series, W/L 0.5
   * - 2
     - 2 units in parallel, W/L 2
     - 1 unit, W/L 1
   * - 3
     - 4 units in parallel, W/L 4
     - 2 units in parallel, W/L 2
   * - 4 to 8
     -
     - 4 to 64 units in parallel, one row
   * - 9 to 12
     -
     - 128 to 1024 units in parallel, in 2 to 16 rows of 64

Gate switches
~~~~~~~~~~~~~

Stage 0 is always on, and its gate is VG. Every stage k from 1 up has its
own gate net Gk and three switches of W 1.0 µm and L 1.0 µm. A transmission
gate, an NMOS with its gate on SELk and a PMOS with its gate on SELNk,
connects VG to Gk when SELk is high and SELNk low. A PMOS pull-up from Gk to
the well, with its gate on SELk, turns the stage off when SELk is low. A
deselected stage therefore has its gate at the well, not at VIN.

Bulk switch and keeper
~~~~~~~~~~~~~~~~~~~~~~

The n-well of every PMOS of the array is one net, WELL. The Ma/Mb bulk
switch ties it to the higher of VIN and VOUT. Ma runs from VIN to the well
with its gate on VOUT, and Mb from VOUT to the well with its gate on VIN.
The device that connects the higher side conducts once the difference
between VIN and VOUT passes a threshold.

In the regulated state VIN - VOUT is only the amplifier's offset, about
20 mV, and neither Ma nor Mb conducts. A first version of the array had no
other path to the well, and the stage ratio bench then found the well
floating up to 340 mV below VIN at ss_cold. The deselected stages, whose
gates sit on the well, conducted, and every shift of the well moved all
stages through the body effect. The keeper Mk, a PMOS from VIN to the well
with its gate on VG, now holds the well at VIN whenever the sense element
is on, that is whenever VG lies a threshold below VIN.

Ma, Mb and Mk share one row below the stages. Each has half a finger per
stage row of the array, at least 2 and at most 16 fingers of W 1.0 µm and
L 1.0 µm, so the 13-stage array has 16 fingers of each and the 4-stage
array 2. The earlier single fingers of 1 µm by 1 µm tied the well weakly.

Layout
~~~~~~

The array carries the whole sensed current, up to 1 mA, while the loop
holds its drop at about 20 mV, so its wiring must drop well under a
millivolt. The layout follows from that.

.. list-table:: Layers of the sense path
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - One strip per source or drain diffusion, down or up to its row track
   * - Metal2
     - One VIN track below and one VOUT track above every row, each run
       across the whole width of the strap field
   * - Metal3
     - Vertical VIN straps, 2 µm wide every 8 µm, with a row of Via2 at
       every VIN track
   * - Metal4
     - Vertical VOUT straps, 2 µm wide every 8 µm and 4 µm from the VIN
       straps, reached from every VOUT track through a Via2 and Via3 stack
   * - Metal5, TopMetal1
     - Two horizontal TopMetal1 feed bars, VIN below VOUT, each reaching
       every strap of its net through a via stack up from the strap

The feed bars sit at the current centroid. The rows of the large stages lie
next to the bars, half of each stage's rows on either side, and each stage
of one row goes to the side that carries fewer fingers so far. A row track
therefore meets a strap of its net at most 4 µm from any finger, and a
strap carries its share of the current at most half the array's height to
its bar. Each bar is a quarter of the strap field high, at most 10 µm, and
TopMetal1 has about a fifth of the sheet resistance of Metal3.

The sense pins VIN_S and VOUT_S read the mesh, not the bars. Each joins the
top end of a middle strap of its net through a short rhigh of w 0.5 µm and
l 1.0 µm, drawn by the project's rhigh primitive. The resistor keeps the
sense pin a net of its own for LVS. Note that the sense pins give the drop
across the devices only while they carry almost no current. The
amplifier's common-gate branches draw a few nanoamperes through them,
which drops a few tens of microvolts on about 3.2 kΩ.

The switched n-well has its n-well ring and a tie stripe between every two
rows. One closed substrate ring (VSS) runs around the whole well and the
NMOS switches. The PMOS switches sit in a column right of the stages, with
one Metal3 gate column per stage between them and the stage rows. The NMOS
switches sit right of the well, and the VG column and the select lines
right of the substrate ring.

The n-well ring carries a continuous row of contacts, which `make rings`
reads to see that the ring is closed. Each tie stripe instead takes single
contacts at a pitch of 2 µm, centre to centre, on the stripe's middle. The
pitch keeps the extraction of the array short. Magic's resistance
extraction treats the well and all its ties as one node and simplifies the
contacts on it in a time that grows with about the 2.6th power of their
count. The plan's section "Layout primitives" gives 34 minutes for 13,697
single contacts and 46 s for 3,635, and keeps a well under about 4,000
single contacts. If you add ties inside the well, give them the same pitch,
or use contact arrays at least 1.7 µm wide in both directions.

Ports
-----

Every port reaches the edge of the cell on its own layer, so you can wire
the array into a block without a router.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
     - Net
   * - VIN
     - TopMetal1
     - left
     - High side of the sense path, the lower feed bar
   * - VOUT
     - TopMetal1
     - right
     - Low side of the sense path, the upper feed bar
   * - VIN_S, VOUT_S
     - Metal3
     - top
     - Sense pins of VIN and VOUT at the devices, for the amplifier
   * - VG
     - Metal3
     - top
     - Gate of stage 0 and of the keeper, input of every transmission gate
   * - SEL1 to SEL(N-1), SELN1 to SELN(N-1)
     - Metal3
     - bottom
     - Select of stage k, high to switch it on, and its complement, in
       pairs at a pitch of 0.8 µm in the order SEL1, SELN1, SEL2 and on
   * - VSS
     - Metal1
     - bottom
     - Substrate ring
   * - WELL
     - Metal2
     - left
     - n-well ring, for monitoring only

The subcircuit's ports come in the order VIN VOUT VG SEL1 ... SEL(N-1)
SELN1 ... SELN(N-1) VSS WELL VIN_S VOUT_S.

Normal operation
----------------

Drive VIN and VOUT from the sense path, VG from the sensor's loop and VSS
from ground. Connect the amplifier's sense inputs to VIN_S and VOUT_S, so
that it regulates the drop across the devices and not across the wiring.
Drive each SELk and its SELNk as a complementary pair from the supply and
ground. Leave WELL to the bulk switch. The sensor selects the
stages with a thermometer code, so at code c stages 0 to c are on and the
array's W/L is 2^(c+1) - 1 times that of stage 0.

Benches
-------

Stage ratio bench
~~~~~~~~~~~~~~~~~

``benches/sense_array.sp`` is the bench of the row ``sense_stage_ratio``. It
runs both signed-off arrays with VIN at the supply, VOUT 20 mV below it and
the well left to the bulk switch and keeper. It reads the stage currents at
VOUT, which leaves out what flows from VIN through the keeper, the pull-ups
and the off transmission gates to VG.

Stage 0 cannot be deselected, so the bench first measures the off current
of every stage with VG at VIN. VG at VIN turns the keeper off too, and in
that run alone a resistor holds each well at VIN, as the keeper does in
every other run. With VG at a point and no stage selected the current is
that off current plus I(0), and with only stage k selected it is the same
plus I(k). Point A holds V_SG at 1.6 V. Point B is the gate voltage where
stage 0 carries 15 nA per square, found by twelve halvings of the gate
voltage. For every pair of adjacent stages and at both points the bench
takes I(k+1)/I(k)/2 - 1, and it prints the one of largest magnitude as
ratio_error_pct, once for each array.

It also prints these figures for each array, with the cell written as n4
or n13 in the name.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``vg_b_CELL_v``
     - VG at point B, in V
   * - ``well_drop_a_CELL_mv``, ``well_drop_b_CELL_mv``
     - V(VIN) - V(WELL) with no stage selected, at each point, in mV
   * - ``worst_a_CELL_pct``, ``worst_b_CELL_pct``
     - Error of largest magnitude at each point, in percent
   * - ``worst_stage_CELL``
     - k of the worst pair k, k + 1
   * - ``wiring_current_CELL_ma``, ``wiring_CELL_mv``
     - Current of the wiring run's second operating point, and the wiring
       drop scaled to 1 mA
   * - ``wiring_mv``
     - The wiring drop at 1 mA, judged by the row ``sense_array_wiring``

A failed operating point, or one that leaves a well more than 1 mV above
VIN, stops the run with an error before any figure is printed. The search
for point B holds each well at VIN through a 1 Ω resistor, as the run of
the off current does. In the search VG passes within 0.4 V of VIN, where
the keeper is off and the well floats. In the extracted 13-stage array the
kit's device models then hold it above VIN, 1.6 mV at tt and VG 2.9 V and
84 mV at ss_cold and VG 1.6 V, although no source of the deck lies above
VIN. Tighter abstol and reltol did not move it. At points A and B the
resistor is no path, and the printed well drops show where the keeper holds
the well.

Wiring figure
~~~~~~~~~~~~~

After the ratio runs the bench selects every stage and sets VG to 0 V,
which puts the array deep in its linear region. There the drop of the
wiring follows the current in proportion. A first operating point at
20 mV finds the current, a second moves VOUT so that about 1 mA flows,
and the bench scales V(VIN, VOUT) - V(VIN_S, VOUT_S) to exactly 1 mA. The
sense pins carry no current in the bench. The row ``sense_array_wiring``
asks for 1 mV or less at every corner. The bench then returns to the ratio
runs' state.

The project's own check ``daylight_sense_cells.checks.current_path`` reads
the drawn layout. It follows VIN and VOUT from their ports down through
every via to the contacts, and for every level it counts the pieces or cuts
and measures the narrowest piece. Each level must carry 1.1 mA (1 mA and a
10 % peak) within the maximum current densities of the SG13G2 Process
Specification, section 2.15, when the current shares evenly over the
level's pieces, which the identical rows and straps give. It also gives a
hand estimate of the wiring figure from the drawn bars and straps, and
``make wiring-record`` writes the simulated figures of the last sign-off
run beside that estimate into ``doc/sense_array_wiring.csv``. A test holds
the two within 0.6 to 1.6 of each other at tt.

Results
~~~~~~~

Both arrays are extracted with wire resistance (parasitics = "rc") since
the layout drawn here. Each table below names the run that made it. The
runs were made on an 8-core machine that was doing other work at the same
time, so their wall times are only a guide.

The first attempt is the previous drawing, with one 0.6 µm Metal3 bus for
each of VIN and VOUT along the side of the rows, extracted with resistance
in sign-off run 2c0b09b939d4 (``signoff run signoff/primitives.toml --only
lvs,pex,spec`` on a copy with both arrays at parasitics = "rc"). The row
``sense_stage_ratio`` failed at every corner on the 13-stage array.

.. list-table:: ratio_error_pct, previous drawing, run 2c0b09b939d4
   :header-rows: 1

   * - Corner
     - n4
     - n13
   * - tt
     - -0.236
     - -28.28
   * - ss_cold
     - -0.253
     - -29.50
   * - ff_hot
     - -0.219
     - -27.01

The worst pair is stages 11 and 12 at point A, where the two buses and the
long Metal2 tracks drop several millivolts of the 20 mV. Its extraction
took 1403 s with 6,328 resistors in the 13-stage array, and the bench 1641 s.

The second attempt had 2 µm straps and feed bars a quarter of the strap
field high. signoff extracted it (2014 s, 17,765 resistors in the 13-stage
array, with ``--only pex`` on a configuration of the two arrays), and the
bench ran outside signoff on those netlists with the project's ngspice
runner and the corners' model sections. At tt the 13-stage array gave
-0.352 % and 0.349 mV. The 4-stage array gave 1.39 mV, over the 1 mV of
``sense_array_wiring``, since its one strap of each net reaches its bar
through only 40 Via3 and Via4 and 10 TopVia1, at 9 Ω and 2.2 Ω a cut. At
ss_cold the search for point B stopped on a well 84 mV above VIN, which
led to holding the wells in the search.

The drawing described above, with 3 µm straps and 10 µm bars, is signed
off in run e1a415fc2583 (``signoff run signoff/primitives.toml``, SIGNOFF
PASS, 39 min 52 s in all, of which 1770 s of extraction).

.. list-table:: Sense array figures, run e1a415fc2583
   :header-rows: 1

   * - Corner
     - ratio_error_pct, n4
     - ratio_error_pct, n13
     - wiring_mv, n4
     - wiring_mv, n13
   * - tt
     - -0.088
     - -0.363
     - 0.619
     - 0.293
   * - ss_cold
     - -0.095
     - -0.388
     - 0.618
     - 0.293
   * - ff_hot
     - -0.082
     - -0.337
     - 0.619
     - 0.293

The worst pair is again stages 11 and 12 at point A, now at -0.39 %. The
well sits within 0.014 mV of VIN at both points in every run. The hand
estimate of the wiring figure from the drawn bars, straps and feed vias is
0.345 mV for the 13-stage array and 0.653 mV for the 4-stage array, 1.18
and 1.05 times the simulated figures (``doc/sense_array_wiring.csv``).

The generated netlists, with ``signoff sim build/sense_only.toml
sense_array --corner C --schematic`` on a configuration of the two arrays,
give these errors in percent. Their wiring figure is zero.

.. list-table:: Schematic netlists
   :header-rows: 1

   * - Corner
     - n4 at A
     - n4 at B
     - n13 at A
     - n13 at B
     - VG at B, n13
   * - tt
     - 0.0002
     - -0.021
     - 0.0002
     - -0.021
     - 2.694 V
   * - ss_cold
     - 0.0009
     - -0.051
     - 0.0009
     - -0.051
     - 1.263 V
   * - ff_hot
     - -0.0003
     - -0.010
     - -0.0002
     - -0.053
     - 1.545 V

The sense_array bench takes about 8 minutes a corner on one thread on the
extracted 13-stage array, in its 41 operating points of 2,139 devices.

Bulk switch deck
~~~~~~~~~~~~~~~~

``benches/bulk_switch.sp`` characterises the bulk switch of the 13-stage
array on its generated netlist. It is not a sign-off bench. The higher of
VIN and VOUT sits at 2.0 V or 3.3 V and the other 0.5 V below it, in both
directions, with every stage deselected and with every stage selected, and
with VG at 0 V and at the higher side. For each case it prints the well
voltage, its distance from the higher side, and the largest forward bias
of any P+ net of the array into the well. The requirements are a well
within 0.1 V of the higher side and no junction forward-biased by more than
0.3 V.

``tests/test_bulk_switch.py`` runs the deck at tt, ss and ff, each at -40,
27 and 100 C. The table comes from ``.venv/bin/python -m pytest -s
tests/test_bulk_switch.py``.

.. list-table:: Largest distance of the well from the higher side, in mV, over the cases the loop can hold
   :header-rows: 1

   * - Process
     - -40 C
     - 27 C
     - 100 C
   * - tt
     - 0.000
     - 0.000
     - 0.042
   * - ss
     - -0.021
     - 0.001
     - 0.083
   * - ff
     - 0.000
     - 0.000
     - 0.026

The largest forward bias is the same figure in every run but ss at -40 C,
where it is 0.001 mV, so both requirements hold with a wide margin. With
the single-finger Ma, Mb and Mk of the first version the largest distance
was 1.22 mV, at ss and 100 C.

Limits
------

With VOUT above VIN and VG low, the keeper holds the well at VIN while Mb
pulls it towards VOUT, and the well stays 480 mV to 499 mV below VOUT over
the nine process and temperature runs of the 16-finger devices (458 mV to
499 mV with the single fingers of the first version). That breaks both requirements of the
bulk switch. The sensor's loop does not hold this state: with VOUT above
VIN the amplifier drives VG up to turn the sense element off, and the
keeper turns off with it. The test keeps these cases as expected failures,
and the case stands in signoff/pending as a miss.

The keeper only holds the well while VG is a threshold below VIN. During
start-up, before the loop has pulled VG down, the well is left to the bulk
switch and to leakage, as in the first version.
