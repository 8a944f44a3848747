References
==========

The reference block dsc_reference gives the comparators the two thresholds
of the stage window, VLOW and VHIGH, and gives the integrator's reset the
level VMID of about VDD/2. It draws its currents from the bias block's gate
lines. The schematic is ``xschem/dsc_reference.sch`` and its symbol
``xschem/dsc_reference.sym``. The block has no layout yet, so the sign-off
judges its schematic netlist.

.. figure:: images/dsc_reference.svg
   :width: 100%

   ``dsc_reference``, exported from ``xschem/dsc_reference.sch`` with the
   commands of ``make schematic-pictures``. The low threshold is on the
   left, the high threshold in the middle and the VMID stack on the right.

Design
------

The thresholds follow the plan's section Stage window and references and
use the diodes that the sizing code characterises (doc/sizing.rst, section
Stage window and references), so the landing codes of the sizing report
hold for the drawn block.

* VLOW is V_GS of the NMOS diode MND above VSS. A local PMOS mirror MPM on
  VBP, cascoded by MPC on VCP, feeds it with I_B.
* VHIGH is VDD minus V_SG of the PMOS diode MPD, whose well sits on VDD. A
  local NMOS mirror MNM on VBN, cascoded by MNC on VCN, draws I_B through it.
  VHIGH therefore moves up with VDD, and the sense element keeps an
  overdrive range of more than a factor of two at 3.3 V.
* VMID comes from a stack of six equal PMOS diodes MS1 to MS6 between VDD
  and VSS. Each sits in its own well tied to its source, so no device sees a
  body effect and the middle node rests at VDD/2.

The local mirrors copy the bias block's output mirrors device for device,
with the same units on each gate line, so they carry the same current as
IBP1 and IBN1 (doc/bias.rst, section Core).

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Size
     - Function
   * - MND
     - sg13_hv_nmos, W 1 um, L 1 um
     - Low-threshold diode, the sizing code's NMOS diode
   * - MPM
     - sg13_hv_pmos, 6 fingers of W 4 um, L 24 um
     - I_B into MND, the PMOS unit of VBP
   * - MPC
     - sg13_hv_pmos, W 1 um, L 1 um
     - Cascode of MPM on VCP
   * - MPD
     - sg13_hv_pmos, W 1 um, L 10 um
     - High-threshold diode, the sizing code's PMOS diode
   * - MNM
     - sg13_hv_nmos, 12 fingers of W 4 um, L 48 um
     - I_B out of MPD, the NMOS unit of VBN
   * - MNC
     - sg13_hv_nmos, W 1 um, L 1 um
     - Cascode of MNM on VCN
   * - MS1 to MS6
     - sg13_hv_pmos, W 0.3 um, L 30 um each
     - VMID stack, each device diode-connected with its well on its source

The stack's current grows steeply with VDD and temperature, so its length
and count are set at 3.3 V and 100 C. Exploratory runs of candidate stacks
on their own, which are not kept, gave these currents for the drawn stack.

.. list-table:: Current of the VMID stack, exploratory runs
   :header-rows: 1

   * - MOS corner, temperature
     - 2.0 V
     - 3.3 V
   * - tt, 27 C
     - 0.48 pA
     - 97 pA
   * - ff, 100 C
     - 33 pA
     - 1.27 nA
   * - ss, -40 C
     - 1.5 fA
     - 1.2 pA

A stack of four devices of the same size drew 13 nA at ff, 100 C and
3.3 V, and six devices of W 1 um, L 10 um drew 10 nA there.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 2.0 V to 3.3 V, ground and substrate
   * - VBP, VCP
     - input
     - Gate and cascode-gate lines of the bias block's PMOS mirrors
   * - VBN, VCN
     - input
     - Gate and cascode-gate lines of the bias block's NMOS mirrors
   * - VLOW
     - output
     - Low threshold of the stage window, about 0.42 V at tt
   * - VHIGH
     - output
     - High threshold of the stage window, VDD minus about 0.58 V at tt
   * - VMID
     - output
     - About VDD/2, for the integrator's reset

Each output is a diode's gate or a stack node and is meant for gates only.
VLOW and VHIGH can source or sink no more than a fraction of I_B without
moving, and VMID far less (section What is not covered yet).

Benches
-------

The window bench ``benches/window.sp`` places the reference block with the
bias block and the sense array. The bias block has its own supply and its
outputs are held as in the bias bench, so idd_na is the current that the
references alone draw from VDD. The bench takes the held bias block, the
stage-code sources and the solver options from the shared bench parts
``benches/bias_held.inc``, ``benches/stage_code.inc`` and
``benches/transient.inc`` (the bias guide, section Shared bench parts).
The bench prints these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - vlow_v, vhigh_v
     - The two thresholds at the operating point
   * - vmid_op_v
     - VMID at the operating point, with no load. It shows no drive
   * - idd_na
     - Current into the block's VDD pin, in nA
   * - ratio
     - Current of code 4 of the sense array with VG at VLOW over its current with VG at VHIGH

VMID comes from a symmetric stack of diodes, so its operating point sits at
VDD/2 whatever current the stack can pass. vmid_op_v tells you only that
the stack is balanced, not that VMID can charge anything. The bench printed
it as vmid_v before, a name that read like a figure of the output. The
drive of VMID is judged by the row integrator_reset, with the integrator as
its load (section What is not covered yet).

For ratio the array's VIN sits at VDD and its VOUT 20 mV lower, and a
behavioural source drives VG to VLOW and then to VHIGH. It reads both
levels without loading them. The current is taken where it leaves at VOUT,
so the well's junction leakage does not count.

Every stage of the array is built of the same unit, so each code carries
the same multiple of one unit's current at any VG, and the ratio does not
depend on the code. Only the leakage of the stages that are off adds to the
current at VHIGH and lowers the ratio, the more so the smaller the code.
Code 4 (7.75 squares) carries about 100 nA at VHIGH at tt. Exploratory runs
of the bench at other codes, which are not kept, gave these ratios.

.. list-table:: ratio by code, exploratory runs
   :header-rows: 1

   * - Corner, supply
     - Code 0
     - Code 4
     - Code 12
   * - tt, 2.0 V
     - 98.9
     - 99.7
     - 99.7
   * - ff_hot, 3.3 V
     - 42.3
     - 112.2
     - 118.8
   * - ff_hot_slow_passives, 3.3 V
     - 48.8
     - 172.5
     - 188.6

The row window_ratio of ``signoff/sensor.toml`` asks a ratio of 2.2 or more
at every corner and at 2.0 V and 3.3 V. Neighbouring codes differ by a
factor of about 2, so a stage added at the low threshold or removed at the
high threshold then always lands inside the window.

Results
-------

The figures below come from ``signoff sim signoff/sensor.toml window
--schematic``, which ran all five corners at 2.0 V and 3.3 V on the
schematic netlist. The bench of that run printed the VMID column as
vmid_v, the operating point that it now prints as vmid_op_v. The row
window_ratio is met on the schematic at every corner, with 62.7 at least
(ff_hot, 2.0 V).

.. list-table:: window bench, every corner
   :header-rows: 1

   * - Corner
     - VDD
     - VLOW
     - VHIGH
     - VMID
     - ratio
     - idd_na
   * - tt
     - 2.0 V
     - 0.421 V
     - 1.423 V
     - 1.000 V
     - 99.7
     - 1.96
   * - tt
     - 3.3 V
     - 0.421 V
     - 2.723 V
     - 1.650 V
     - 195.0
     - 2.06
   * - ss_cold
     - 2.0 V
     - 0.540 V
     - 1.299 V
     - 1.001 V
     - 135.5
     - 1.05
   * - ss_cold
     - 3.3 V
     - 0.540 V
     - 2.599 V
     - 1.650 V
     - 288.2
     - 1.05
   * - ff_hot
     - 2.0 V
     - 0.288 V
     - 1.554 V
     - 1.000 V
     - 62.7
     - 3.91
   * - ff_hot
     - 3.3 V
     - 0.288 V
     - 2.853 V
     - 1.650 V
     - 112.2
     - 5.19
   * - ss_cold_fast_passives
     - 2.0 V
     - 0.554 V
     - 1.282 V
     - 1.001 V
     - 83.2
     - 1.75
   * - ss_cold_fast_passives
     - 3.3 V
     - 0.554 V
     - 2.582 V
     - 1.650 V
     - 179.5
     - 1.75
   * - ff_hot_slow_passives
     - 2.0 V
     - 0.265 V
     - 1.582 V
     - 1.000 V
     - 97.8
     - 2.36
   * - ff_hot_slow_passives
     - 3.3 V
     - 0.266 V
     - 2.881 V
     - 1.650 V
     - 172.5
     - 3.63

Thresholds against the sizing code and the thesis
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The measured thresholds agree with the sizing code's (doc/sizing.rst,
section Stage window and references) within 2 mV at every corner, so the
sizing report's landing codes c_lo and c_hi hold for the drawn block. The
test ``test_codes_from_measured_thresholds_against_sizing`` recomputes the
codes from the bench's thresholds at tt and compares them (section Tests).

.. list-table:: Thresholds at 2.0 V
   :header-rows: 1

   * - Source
     - VLOW
     - VHIGH
   * - Window bench, over the five corners
     - 0.265 V to 0.554 V
     - 1.282 V to 1.582 V
   * - Sizing code, over the five corners
     - 0.265 V to 0.554 V
     - 1.282 V to 1.583 V
   * - Window bench, tt
     - 0.421 V
     - 1.423 V
   * - The plan, from the thesis's comparator tests (section 6.4)
     - 0.400 V
     - 1.400 V
   * - The thesis's generated references, mean of 1000 samples (Figures 6.9 and 6.10)
     - 0.251 V
     - 1.472 V

The thesis's generated low reference sits 170 mV below this block's at tt,
about at the block's fast hot corners. Its spread under mismatch was
15.0 mV for the low and 37.7 mV for the high reference. ``signoff sim
signoff/sensor.toml window --schematic --corner tt --samples 20 --at
vdd=2.0`` gave a sigma of 6.7 mV for VLOW (0.412 V to 0.435 V) and 1.3 mV
for VHIGH (1.421 V to 1.427 V) over 20 samples, with the ratio from 92.7 to
110.1. No row holds the thresholds under mismatch.

The bench's ratio departs from the sizing report's window ratio (table
Reach of the drawn array) by up to 12 %, from 62.7 against 71 at ff_hot and
2.0 V to 135.5 against 125 at ss_cold and 2.0 V. The sizing code takes the
unit's current at the pair's offset for the corner's temperature (15.4 mV
at -40 C and 24.6 mV at 100 C) and counts no leakage of the stages that are
off, while the bench holds 20 mV at every temperature as the row asks. No
run separated the two causes.

Supply current
~~~~~~~~~~~~~~

The plan's Blocks table budgets 3 nA at 27 C for the references. The block
draws 1.96 nA at 2.0 V and 2.06 nA at 3.3 V at tt and 27 C, two currents of
I_B and the stack's share. At 100 C the current follows I_B, which is
nearly twice as large, and the stack adds up to 1.3 nA at 3.3 V, so the
block draws 5.19 nA at ff_hot and 3.3 V. The whole sensor's limit of
100 nA and its supply row are not built yet.

Crossings outside the sign-off corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off runs the window bench at its five corners only. The table
``doc/reference_crossings.csv`` holds one further run of the bench at each
of the ten crossings that those corners leave out (the studies guide,
section Crossing runs), at 2.0 V and 3.3 V and at -40, 27 and 100 C. It
comes from ``python3 -m daylight_sense_cells.studies.crossings --benches
window --out doc/reference_crossings.csv --jobs 2``, run once outside CI
with the project venv's python on the netlists that ``make build`` exported
from the schematics of the commit that holds the table. The study judges
ratio against the row window_ratio and records the three levels and idd_na
beside it. The table's column vmid_v holds the operating point of VMID,
which the bench now prints as vmid_op_v.

All 60 runs reached their operating points and gave every figure, and all
60 meet the row's 2.2. No case misses.

.. list-table:: window bench at the crossings
   :header-rows: 1

   * - Figure
     - 2.0 V
     - 3.3 V
   * - ratio, least
     - 60.4 (sf, bcs, 100 C)
     - 112.4 (sf, bcs, 100 C)
   * - ratio, greatest
     - 146.0 (fs, wcs, -40 C)
     - 295.7 (fs, wcs, -40 C)
   * - VLOW
     - 0.275 V to 0.546 V
     - 0.276 V to 0.546 V
   * - VHIGH
     - 1.291 V to 1.570 V
     - 2.591 V to 2.869 V
   * - VMID
     - 0.999 V to 1.001 V
     - 1.650 V
   * - idd_na
     - 1.05 to 3.89
     - 1.05 to 4.82

The window is widest at ff with typical passives at 100 C, where VLOW is
least and VHIGH greatest, and narrowest at ss with typical passives at
-40 C. Both thresholds stay inside the span of the five sign-off corners
at both supplies (section Results). The three least ratios, from 60.4 to
63.1, all fall at 2.0 V and 100 C with bcs passives, and the least lies a
little below the sign-off corners' least of 62.7. At 27 C the block draws
2.79 nA at most (sf, bcs, 3.3 V), inside the 3 nA budget.

Tests
-----

``tests/test_reference.py`` holds these tests.

.. list-table::
   :header-rows: 1

   * - Test
     - What it compares
   * - ``test_ratio_either_side_of_the_limit``
     - The bench's control lines on stand-in blocks whose ratio is 2.19 and 2.21, just past and just inside the row's limit, and whose supply current is known
   * - ``test_vmid_is_printed_as_an_operating_point_only``
     - The bench's control lines on the same stand-ins, which must print vmid_op_v and no vmid_v
   * - ``test_ratio_takes_the_low_threshold_over_the_high``
     - The same stand-ins with the thresholds swapped, which must give the reciprocal
   * - ``test_array_without_current_at_the_high_threshold_fails``
     - A stand-in array that passes no current at VHIGH, which must fail the run
   * - ``test_bench_without_the_reference_block_fails``
     - A deck without the block's netlist, which must fail before ngspice runs
   * - ``test_codes_from_measured_thresholds_against_sizing`` (slow)
     - The window bench at tt, 2.0 V and 3.3 V, on the exported netlists. VLOW and VHIGH within 5 mV of the sizing code's, the code table and c_lo, c_hi recomputed from them against the sizing code's own, the ratio within 10 % of the sizing code's, VMID within 1 % of VDD/2 and idd_na within the 3 nA budget

The 5 mV tolerance is less than half of what a factor of 2 in either
diode's current moves its threshold at tt (24 mV for the NMOS and 30 mV for
the PMOS diode), which the test checks from the diode table. A swapped
window leaves no valid code, which the test checks as well. Exploratory
runs with MND at half its width and with MPD at twice its length, which are
not kept, failed the threshold comparison at both supplies.

What is not covered yet
-----------------------

The block has no layout, and every figure comes from the schematic. The
row window_ratio stands in signoff/pending until the layout exists.

VMID is a high-impedance node. At 2.0 V and -40 C the stack passes
femtoamperes, so any current drawn from VMID, such as the charge that the
integrator's reset switch moves, shifts it for a long time. The integrator
must take VMID through a gate or a buffer. This is settled with the
integrator, which comes later.

No bench measures the drive of VMID yet. The plan (Peak current sensor and
layout primitives on SG13G2, section Benches and figures) defines it in
the row integrator_reset, where integrator.reset_mv must be 50 mV or less
at every corner. reset_mv is the largest distance of the integration node
from VMID at the end of a reset pulse, started from either end of the
output range. The row stands in signoff/pending as
unbuilt:row:integrator_reset until the integrator and its bench exist.

The thresholds and VMID are checked at the crossings outside the sign-off
corners only by the one study run above, and under mismatch by no row.
