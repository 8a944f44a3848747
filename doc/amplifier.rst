Input amplifier and sense loop
==============================

The input amplifier dsc_amplifier holds the sense array's drain-source
voltage at its built-in offset, so that the array's gate voltage VG carries
the sensed current. Together with the sense array it forms the sense loop.
The front end dsc_frontend places the bias block, the amplifier and the sense
array as the sensor will. The schematics are ``xschem/dsc_amplifier.sch``
and ``xschem/dsc_frontend.sch``, and the sense array enters as the block
``dsc_sense_array`` with the symbol ``xschem/dsc_sense_array.sym``. None of
these blocks has a layout of its own yet, so the sign-off judges their
schematic netlists.

.. figure:: images/dsc_amplifier.svg
   :width: 100%

   ``dsc_amplifier``, exported by ``make schematic-pictures``. The
   common-gate pair is on the left, the mirror load below it and the output
   stage on the right.

Design
------

The amplifier follows the two-stage circuit of Ultra-Low-Power Built-In
Current Sensor for Peak Detection, section 5.3: a common-gate PMOS input
stage with an NMOS mirror load, followed by a common-source stage.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Size
     - Function
   * - MB
     - sg13_hv_pmos, 13 fingers of W 2.5 um, L 2 um
     - Device B of the pair dsc_ppair_w2u5_l2u0_a6_b13_d1, diode-connected, source on VOUT_S
   * - MA
     - sg13_hv_pmos, 6 fingers of W 2.5 um, L 2 um
     - Device A of the pair, source on VIN_S, drain on the high-gain node X
   * - M4, M3
     - sg13_hv_nmos, W 8 um, L 8 um
     - Mirror load on the bias line VBN, under MB and MA
   * - M5
     - sg13_hv_nmos, W 1 um, L 1 um
     - Common-source stage, gate on X, drain on VG
   * - M6
     - sg13_hv_pmos, 2 fingers of W 4 um, L 1 um
     - Current source of the output stage on the bias line VBP
   * - CC
     - cap_cmim, 3.1 um x 3.1 um
     - Miller capacitor from VG to X

The pair's gates share the diode node Y. Both devices carry the mirror
load's current, so they balance where VIN_S - VOUT_S = ln(13/6)·V_T, about
20 mV at 27 C. A larger drop lets MA carry more than M3 takes, X rises, M5
pulls VG down, and the sense array conducts more. The pair's two devices
share one well, so the slope factor drops out of the offset (see the sizing
report, section Built-in offset).

The well of the pair sits on VOUT_S and not on VDD. The sensor's VDD is
tied to VIN, which moves with the sensed current, while the battery holds
VOUT still. With the well on VDD, the diode node Y followed every move of
VIN through MB's body, and Y's pole (1/g_m of MB against the gate area of
both devices) fell near 13 kHz, inside the loop's bandwidth at the high
landing. On VOUT_S nothing moves Y, and MA alone takes the signal. VIN_S
then sits up to 25 mV above the well, which passes femtoamperes.

The loop's gain rises by a factor of 20 to 70 between the low landing c_lo,
where the sense element is in strong inversion, and the high landing c_hi,
where it is in weak inversion. The Miller capacitor sets the unity-gain
frequency at c_lo, which the settling limit binds, and the output stage's
transconductance on the array's gate capacitance sets the second pole at
c_hi, which the phase margin binds. M6 is short so that its drain adds
little capacitance to VG; a 64 um wide, 8 um long current source of the
same current, in an exploratory run that is not kept, cost about 20 degrees
of margin at c_hi.

The output stage draws about 13 times I_B, more than the plan's budget
foresaw. The amplifier's supply current at balance is printed by the offset
bench as idd_na. At tt, 27 C and 3.3 V it is 15.7 nA against the 12 nA of
the plan's Blocks table.

Ports
-----

.. list-table:: dsc_amplifier
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - Supply of the output stage, ground
   * - VIN_S, VOUT_S
     - input
     - Sense pins of the array, the high and the low side of the sense element
   * - VBN, VBP
     - input
     - Gate lines of the bias block's NMOS and PMOS mirrors
   * - VG
     - output
     - Gate voltage of the sense array

.. list-table:: dsc_frontend
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VIN, VOUT
     - inout
     - The sense path, from the pump to the battery. Keep the capacitance
       from VIN to VSS at 20 pF or less.
   * - VDD, VSS
     - supply
     - Supply, tied to VIN in the application, and ground
   * - VG
     - output
     - Gate voltage of the sense array
   * - SEL1 to SEL12, SELN1 to SELN12
     - input
     - Stage code, each pair driven complementary from VDD and VSS

The front end leaves the bias block's outputs IBP1, IBP4, IBN1 and IBN4 for
the track and hold and the integrator, which join it in a later part, and
the array's WELL to the array's own bulk switch.

The block dsc_sense_array is the primitive dsc_sense_n13_w1u0_l4u0 under
the block's name, with the primitive's ports. ``make schematics`` writes its
netlist into ``build/xschem/dsc_sense_array.spice`` from the primitive's
generated netlist and adds it to every exported netlist that places it
(daylight_sense_cells.blocks.sense_array).

Offset bench
------------

``benches/offset.sp`` runs the amplifier open loop, as in the thesis's
Figure 6.5 set-up. VIN_S is held at VDD and VOUT_S is swept upwards, first in
0.1 mV steps and then in 1 uV steps around the crossing. vos_mv is
VIN_S - VOUT_S where VG crosses VDD/2. The bias block has a supply of its
own, so idd_na is what the amplifier alone draws from VDD, VIN_S and VOUT_S
at that point.

Loop bench
----------

``benches/loop.sp`` runs the front end with the pump as a current source
into VIN, VDD tied to VIN through a 0 V source, and the battery 20 mV below
the corner's supply at VOUT. The codes c_lo and c_hi come from
``benches/loop_landings.inc``, which the sizing code writes for every
temperature and supply of the corners
(``python3 -m daylight_sense_cells.sizing --loop-landings benches/loop_landings.inc``).
A run at a temperature and supply without an entry stops with an error.

The closed loop's operating point does not converge from ordinary start
values at ss and -40 C, since the loop gain is near 10^5 and the amplifier's
node X has little conductance. The bench therefore starts each landing with
VG held at the sizing code's value through a switch, releases it after
2 us, lets the loop settle for 1.5 ms, and takes VG, X, Y, VIN and the bias
block's nodes of the settled run as start values of the operating point.
Every analysis after that runs on the closed loop with the switch open
(1e15 ohm).

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Definition
   * - drop_low_mv, vg_low, drop_high_mv, vg_high
     - Regulated drop VIN - VOUT and VG at 1 uA with the code pinned at c_lo and at c_hi
   * - settle_us
     - After a 10 % current step at 1 uA, the time until VG stays within 10 % of its final move, the larger of c_lo and c_hi
   * - slew_ms
     - With code 12 at 100 nA, VG released from VSS, the time until VG reaches the window's low threshold
   * - pm_deg
     - Phase margin of the loop at c_lo and c_hi, the smaller

The front end joins the amplifier's output and the array's gate inside, so
no probe can cut the loop there. The bench places a copy of the front end's
three blocks, wired as the front end wires them, with Tian's probe (a 0 V
source and a current source) in the VG wire, and takes the loop gain from a
voltage injection and a current injection
(T = (T_v·T_i - 1)/(T_v + T_i + 2)). The probe carries no DC, so the copy
keeps the front end's operating point. tests/test_loop_bench.py runs the
bench's own control lines on a loop with a known gain, and on a first-order
step, and compares them with the exact figures.

Results
-------

The figures below come from ``signoff run signoff/sensor.toml`` on a fresh
clone of commit f9ca91a, on the schematic netlists. idd_na at 27 C comes
from ``signoff sim signoff/sensor.toml offset --schematic`` on the same
schematics, since the sign-off run keeps only the rows' figures.

.. list-table:: Offset and loop on the schematic, sign-off corners
   :header-rows: 1

   * - Corner
     - vos_mv at -40 C, 27 C, 100 C
     - idd_na at 27 C
     - c_lo, c_hi
     - settle_us
     - slew_ms
     - pm_deg
   * - tt, 3.3 V
     - 14.57, 18.82, 22.95
     - 15.66
     - 1, 7
     - 163.2
     - 0.29
     - 58.0
   * - ss_cold, 2.0 V
     - 15.19, 19.54, 24.11
     - 11.54
     - 2, 8
     - 92.1
     - 0.59
     - 56.6
   * - ff_hot, 2.0 V
     - 15.12, 19.47, 23.96
     - 22.09
     - 2, 7
     - 17.5
     - 0.12
     - 49.5
   * - ss_cold_fast_passives, 2.0 V
     - 15.21, 19.57, 24.21
     - 19.25
     - 2, 8
     - 45.2
     - 0.35
     - 50.6
   * - ff_hot_slow_passives, 3.3 V
     - 14.44, 18.41, 20.86
     - 13.48
     - 1, 7
     - 167.3
     - 0.20
     - 59.6

The offset's Monte Carlo at tt (30 samples at each temperature) gives a
sigma of 1.17 mV at -40 C, 1.13 mV at 27 C and 1.09 mV at 100 C, and the
mean plus and minus three sigma lies between 11.32 mV and 26.46 mV, inside
the 10 mV to 30 mV of amp_offset_mc.

The planted fault ``tests/faults/pair_one_to_one.patch`` gives device B the
six units of device A, in the schematic and in the pair cell that
daylight_sense_cells/blocks/amplifier.py names for the block's layout. The
sign-off runs spec:amp_offset on that copy and expects it to fail at every
corner.

Design attempts
---------------

Each attempt below was an exploratory run of the amplifier and the sense
array's netlists outside the sign-off, at the corner that binds. None of
these runs is kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Pair's well on VDD, output stage 4 I_B, CC 8 um x 8 um
     - Phase margin 35 degrees at c_hi at tt and 2.0 V; the diode node Y has its pole near 13 kHz
   * - 2
     - Pair's well on VOUT_S
     - Phase margin 66 degrees at c_hi at tt and 2.0 V, but settling 465 us at c_lo at tt and 3.3 V
   * - 3
     - CC 3.5 um x 3.5 um, output stage current source 8/1 um instead of 64/8 um
     - Settling 160 us to 165 us at c_lo at 3.3 V, phase margin 45 to 51 degrees at ff_hot c_hi
   * - 4
     - Resized bias block (its NMOS unit 48/48 um), which lowers the mirror load's current
     - Settling 206 us at tt; CC then went to 3.1 um x 3.1 um, the figures above

Compensation
------------

The plan's section "Sense loop" asks 45 degrees of phase margin at every
landing the loop can reach, with 0 pF and 20 pF on VIN. The drawn amplifier
has a single Miller capacitor CC, sized for the settling at c_lo, while the
array's gate capacitance grows about 30 times from code 7 to code 12. Its
margin therefore falls to 16 to 34 degrees at codes 11 and 12. The three
attempts below add Miller capacitance that the upper select lines switch in,
so that the compensation follows the array, and a slew boost of the output
stage. None of them is adopted yet, and ``xschem/dsc_amplifier.sch`` stays as
drawn. Attempt 3 raised every phase margin at codes 11 and 12 above 57
degrees. It still misses the slew to the high threshold and the c_hi
landing at 1 uA with 20 pF on VIN, it settles up to 7.5 us slower at the
c_lo landings, and its offset was not run under mismatch. It is the
starting point for the next drawing, which the loop bench over all sixteen
cases must judge.

How the figures were made
~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt's schematics were exported with the Makefile's xschem command
into a folder outside the build, and
``python -m daylight_sense_cells.blocks.sense_array build/spice FOLDER``
added the sense array. A copy of the loop bench of commit fefe272 ran one
case per ngspice run (``ngspice -b run.sp``, one thread) under the corner's
model header as the sign-off writes it. Each run pins the code and the
sensed current and places the case's capacitance from VIN to VSS on the
front end and on the probe copy. The hold start, Tian's probe and the 10 %
step are the bench's own, and settle_us is taken after the step at the
case's own code and current. The slew run holds VG at VSS until 10 us with
code 12 at 100 nA and times VG until it passes the corner's VHIGH from the
window bench (reference guide, section Results). idd_na and vos_mv come from
the offset bench of the same commit, with the new select pins at VSS.

A case is a code and a current. The runs cover c_lo and c_hi at 1 uA,
code 12 and code 11 at 100 uA and code 12 at 10 uA, each with 0 pF and
20 pF on VIN, at 2.0 V and 3.3 V. The drawn amplifier and attempt 3 ran at
all five corners, and attempt 1 at tt, ss_cold and ff_hot.

Attempts
~~~~~~~~

.. list-table:: Attempts, worst figures over the corners that ran
   :header-rows: 1

   * - Attempt
     - Change
     - Phase margin, codes 11 and 12
     - Phase margin, c_hi at 1 uA, 0 pF and 20 pF
     - settle_us, c_lo at 1 uA
     - slew_ms
     - idd_na, vos_mv at tt, 27 C
   * - Drawn
     - CC 3.1 um x 3.1 um
     - 15.8 (ff_hot, 2.0 V, code 12, 100 uA)
     - 49.5 and 25.3 (ff_hot, 2.0 V)
     - 167.3 (ff_hot_slow_passives, 3.3 V)
     - 2.67 (ss_cold, 3.3 V)
     - 15.66, 18.82
   * - 1
     - Bank of CB9 to CB12, 1, 2, 4 and 8 units of CC, each through an NMOS switch of W 1 um, L 1 um from X, gated by SEL9 to SEL12. Slew boost as in the table below, with MD of W 1 um
     - 55.8 (ff_hot, 2.0 V, code 12, 100 uA)
     - 45.7 and 22.1 (ff_hot, 2.0 V)
     - 163.3 (tt, 3.3 V)
     - 2.25 (ss_cold, 3.3 V)
     - 15.81, 18.82
   * - 2
     - Switches of W 0.3 um, L 0.45 um and MD of W 0.3 um, to take load off X. Runs at c_hi only
     - not run
     - 55.9 at tt and 48.1 at ff_hot (2.0 V, 0 pF)
     - not run
     - not run
     - not run
   * - 3
     - Attempt 2 with M5 of W 0.3 um and CC 3.2 um x 3.2 um, so that c_hi keeps its margin
     - 57.2 (ff_hot, 2.0 V, code 12, 100 uA)
     - 49.6 and 26.2 (ff_hot, 2.0 V)
     - 170.7 (tt, 3.3 V)
     - 2.24 (ss_cold, 3.3 V)
     - 15.81, 18.85

In attempt 1 the added devices on X cost 3.3 to 3.8 degrees at c_hi, and
attempt 2 found that the bank alone and the boost alone each cost about 0.8
degrees there at tt and 2.0 V. CC at 3.15 um instead of 3.2 um in attempt 3
left c_hi 0.15 degrees short at tt and 2.0 V with 165.5 us of settling at c_lo
at tt and 3.3 V. Each degree of margin at c_hi costs settling at c_lo, since
CC sets both.

Attempt 3 against the drawn amplifier, in all 105 cases that gave a figure
in both, raised the phase margin in every case but one (c_lo at ff_hot and
2.0 V, 85.8 to 85.7 degrees) and shortened the slew at every corner. It
settles slower in 32 cases, among them 163.2 us to 170.7 us at c_lo at tt and 3.3 V,
101.2 us to 105.9 us at c_lo at ss_cold and 3.3 V, and 30.1 us to 38.8 us at
code 12 and 10 uA at ff_hot and 2.0 V. All of these stay under the 200 us of
loop_settle. The offset bench gave attempt 3 between 14.47 mV and
24.24 mV over the five corners at -40 C, 27 C and 100 C.

.. list-table:: Devices that attempt 3 adds to dsc_amplifier
   :header-rows: 1

   * - Device
     - Size
     - Function
   * - CB9, CB10, CB11, CB12
     - cap_cmim, 3.1 um, 4.38 um, 6.2 um and 8.77 um square
     - Miller capacitors from VG, 1, 2, 4 and 8 units of CC
   * - MS9 to MS12
     - sg13_hv_nmos, W 0.3 um, L 0.45 um
     - Switch from each capacitor's lower plate to X, gate on SEL9 to SEL12
   * - MD, ML
     - sg13_hv_nmos W 0.3 um, L 1 um, and sg13_hv_pmos W 1 um, L 8 um on VBP
     - Detector of X at VSS. ML's 0.12 nA pulls BOOST high once MD, gated by X, sinks less
   * - M7, M8
     - sg13_hv_nmos W 1 um, L 1 um, and sg13_hv_pmos 8 fingers of W 4 um, L 1 um on VBP
     - Follower from BOOST onto VG, fed by a current limit of about four times M6
   * - M5, CC
     - W 0.3 um, L 1 um, and 3.2 um x 3.2 um
     - Resized from the drawn W 1 um and 3.1 um x 3.1 um

The follower stops about one threshold below BOOST, so it cannot lift VG past
the high threshold on its own. A reset clamp that holds VG at VSS would meet
the boost's current, up to the limit of M8, unless it also holds BOOST low.

.. list-table:: Ports of dsc_amplifier in attempts 1 to 3
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS, VIN_S, VOUT_S, VBN, VBP, VG
     - as drawn
     - In this order, as in the drawn amplifier
   * - SEL9, SEL10, SEL11, SEL12
     - input
     - Upper select lines, appended after VG. dsc_frontend wires its own SEL9 to SEL12 to them, so its ports stay as they are

Slew
~~~~

The boost does not reach the 2 ms of loop_slew at ss_cold and 3.3 V. In
attempt 1 at that corner the follower lifted VG to 0.92 V in the first
0.36 ms and then let go, because VG's rise feeds the bank's Miller current
into X and holds X near M5's threshold (0.53 V, against 0.60 V when
settled). From there VG rose at 0.86 V/ms, which is the first stage's spare
current into about 17 times CC. Without the boost the bank alone took
2.73 ms. A boost that detects the pair's input at its rail, instead of X,
and also pulls X down would avoid this, but it was not drawn.

Phase margin against VIN capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump drives VIN as a current source, so capacitance on VIN adds a pole
at the array's conductance, which the c_hi landing at 1 uA feels most among
the cases above. The table gives the drawn amplifier's margin and settling
at that landing against the capacitance, from the same one-case runs of the
loop bench. At tt the landing is code 7 at 3.3 V, and at ss_cold code 8 at
2.0 V. The runs are in ``doc/images/phase_margin_vin.csv``, and
``.venv/bin/python doc/images/phase_margin_vin.py`` draws the figure from
them. The table holds at c_hi and 1 uA at tt and ss_cold only. The front
end is specified for 0 pF to 20 pF on VIN. With more, the loop at the high
landing of 100 nA at ff_hot and 2.0 V oscillates in some mismatch samples
with the array's extracted netlist.

.. list-table:: Drawn amplifier, c_hi at 1 uA
   :header-rows: 1

   * - Capacitance on VIN
     - Phase margin at tt, 3.3 V
     - settle_us at tt, 3.3 V
     - Phase margin at ss_cold, 2.0 V
     - settle_us at ss_cold, 2.0 V
   * - 0 pF
     - 58.0
     - 6.4
     - 56.6
     - 9.3
   * - 2 pF
     - 56.7
     - 6.6
     - 55.9
     - 9.5
   * - 5 pF
     - 54.9
     - 6.8
     - 54.8
     - 9.6
   * - 10 pF
     - 51.8
     - 7.0
     - 53.1
     - 9.7
   * - 20 pF
     - 46.0
     - 7.5
     - 49.6
     - 10.0
   * - 50 pF
     - 32.3
     - 13.3
     - 39.9
     - 16.0
   * - 100 pF
     - 20.1
     - 27.7
     - 27.9
     - 25.8
   * - 200 pF
     - 11.1
     - 59.2
     - 15.6
     - 57.4
   * - 500 pF
     - 4.7
     - 202.8
     - 5.5
     - 199.4
   * - 1 nF
     - 2.4
     - 506.7
     - 1.9
     - 744.1

.. figure:: images/phase_margin_vin.png
   :width: 100%

   Phase margin of the drawn amplifier at c_hi and 1 uA against the
   capacitance on VIN.

The code-following bank does not help here, since the c_hi landing at 1 uA
sits at code 7 or 8. With 20 pF the drawn amplifier keeps 46.0 and 49.6
degrees at tt and ss_cold, but only 25.3 degrees at ff_hot and 2.0 V, and
attempt 3 gives 26.2 degrees there.

Not run
~~~~~~~

The attempts ran on schematics only, without Monte Carlo of the offset, and
not at 100 nA or at codes 9 and 10. These runs gave no figure because the
bench's start-up did not converge: the drawn amplifier at code 11 and
100 uA with 20 pF at ss_cold and 2.0 V, attempt 3 at c_lo and 0 pF at
ss_cold and 2.0 V, and attempt 1 at code 11 and 100 uA at ss_cold and 3.3 V.
Five other runs of code 11 at 100 uA gave figures only when the start was
allowed 3 ms instead of 1.5 ms, and they are not in the counts above. The
drawn amplifier had 26.2 degrees at tt and 2.0 V with 0 pF and 33.7 degrees
at ss_cold and 3.3 V with 0 pF and 20 pF, and attempt 3 had 76.4 degrees at
ss_cold and 3.3 V with both.

What was not run
----------------

The benches ran on the schematic netlists only. No block of the front end
has a layout yet, so the rows stand in signoff/pending for the missing
layout. The reset clamp that holds VG at VSS while RST_N is asserted is not
drawn yet, so the loop bench's slew starts from a bench switch on VG instead.
The crossing runs outside the sign-off are described in doc/studies.rst.
Every offset run met its limit there, and every loop run that gave figures
met all three rows, but ten loop runs gave no figure because the bench's
start-up procedure did not converge, which stands in signoff/pending.
