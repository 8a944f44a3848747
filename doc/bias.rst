Bias block
==========

The bias block dsc_bias gives every other block of the sensor its bias
current I_B of about 0.976 nA at 27 C. It is a constant-gm core with the
rhigh bias resistor, cascoded so that the current does not follow the
supply, and an armed start-up that brings it out of the off state within
20 ms at the slow corner and -40 C. The schematic is ``xschem/dsc_bias.sch``
and its symbol ``xschem/dsc_bias.sym``. The block has no layout yet.

.. figure:: images/dsc_bias.svg
   :width: 100%

   ``dsc_bias``, exported by ``make schematic-pictures`` from
   ``xschem/dsc_bias.sch``. The start-up is on the left, the constant-gm core
   and its cascode bias in the middle and the output mirrors on the right.

The schematic names only the internal nets on which the benches set their
start values (X, REF, PD, ARM, NA, NB, NV and NW). xschem writes the devices
into the netlist in the order the schematic file stores them, and the
start-up time moves with that order. An exploratory run of the same circuit
with its devices in drawing order and the device sizes of that time, which is
not kept, gave 7.44 ms instead of 7.83 ms at ss_cold and 2.0 V. The file
therefore keeps the device order of the earlier drawing, and the resizes of
the mirror devices (section Mismatch) and of the arming devices (section
Start-up under mismatch) changed sizes only. Keep that order when you edit
the schematic, or run the sign-off again.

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
   * - IBP1
     - output
     - I_B out of a cascoded PMOS mirror, for a consumer at up to about VDD - 1.2 V
   * - IBP4
     - output
     - 4 I_B out of a cascoded PMOS mirror, for the integrator's tails
   * - IBN1
     - output
     - I_B into a cascoded NMOS mirror, for a consumer at 0.5 V or more
   * - IBN4
     - output
     - 4 I_B into a cascoded NMOS mirror
   * - VBP, VCP
     - output
     - gate and cascode-gate lines of the PMOS mirrors, for local mirrors in a consumer
   * - VBN, VCN
     - output
     - gate and cascode-gate lines of the NMOS mirrors

Core
----

The core follows the constant-gm circuit of Ultra-Low-Power Built-In Current
Sensor for Peak Detection, section 5.1. MN1 (48/48 um, diode) and MN2 (four
times MN1) share their gate VBN, and the 36.7 MOhm rhigh serpentine sits in
MN2's source. Their bulks are on VSS, so in weak inversion the source enters
with slope 1 and I_B = ln(4) V_T / R without the slope factor. MP1 and MP2
(24/24 um) mirror the current between the two branches.

Each long device whose drain would otherwise sit far from its partner's is
cascoded. MN4 holds MN2's drain near MN1's V_GS, with its gate on VCN from
a stack of MN7 (1/4 um) over MN8 (8/8 um). MP4 holds MP2's drain near MP1's
V_SG, with its gate on VCP from the PMOS stack MP10 and MP11. MN7 and MP11
are a quarter of the cascode devices' W/L, which leaves MN2 and MP2 about
six V_T of drain voltage at 100 C. The output mirrors are cascoded from the
same lines. Exploratory runs of the core without cascodes, which are not
kept, drew a few percent more at 3.3 V than at 2.0 V, more than the 4 % that
the window leaves at its ends.

The devices are wide enough for weak inversion (W/L of 1 and more at 1 nA)
and large enough for matching. The mirror devices on VBP are units of
24/24 um (576 um2 of gate) and those on VBN units of 48/48 um (2304 um2),
with MN2, MPO4 and MNO4 four units each. Every output mirror uses the unit
of its line, because a long device and a short one of the same W/L do not
carry the same current. The section Mismatch explains the sizes. The drain
junctions' leakage at 100 C adds to the branch currents, so the cascodes
are 1/1 um. The larger mirror devices moved the current at ff_hot and 3.3 V
by 0.05 %, from 1.9497 nA to 1.9507 nA. MP5, MP10, MN8 and MN9 only set the
cascode gate levels and keep the 8/8 um of the first drawing.

Start-up
--------

The forced-off state has the PMOS gates at VDD, the NMOS gates at VSS and
the start-up node X at VDD. The arming circuit of attempt 8 of the
arming-device study (doc/arming_study.csv) pulls X down. The junction
leakage of MJ, a 20-finger NMOS with its gate off, flows through the
stacked PMOS diode MD1 and MD2. MM mirrors it into the NMOS diode MND, and
MA on the diode's gate pulls X. When X has fallen far enough, the
injection switches MS1 and MS2 (0.3/1 um PMOS, gates on X) pass current
into VBN and VCN, and the core starts. The recharge device MR (2/0.5 um
PMOS on VBP, about four times I_B) then pulls X back to VDD and turns the
switches off. MR is small so that X keeps a few femtofarads.

.. list-table:: Arming devices
   :header-rows: 1

   * - Device
     - Function
     - W/L now
     - W/L in the study
   * - MJ
     - junction leakage, gate off
     - 20/0.45 um, 20 fingers
     - 20/0.45 um, 20 fingers
   * - MD1, MD2
     - stacked PMOS diode
     - 0.6/20 um each
     - 0.3/10 um each
   * - MM
     - PMOS mirror
     - 2/2 um
     - 1/1 um
   * - MND
     - NMOS diode
     - 0.6/20 um
     - 0.3/10 um
   * - MA
     - arming device on X
     - 1.2/8 um
     - 0.3/2 um

MD1, MD2, MM and MND have four times the gate area of the study's devices
at the same W/L, and MA sixteen times, so that their threshold mismatch
spreads the start-up time less (section Start-up under mismatch). At the
same W/L the wider devices pass about twice the arming current of the
study's at ss and -40 C, and a sixth to a quarter more at ff and 100 C.
The table below gives the plan's start-up targets and the figures of the
schematic from the bias bench (section Results), which prints MA's drain
current in the running state as arm_na.

.. list-table:: Start-up targets
   :header-rows: 1

   * - Quantity
     - Target
     - Schematic
   * - Arming current at ss, -40 C
     - 50 fA or more
     - 609 fA (ss_cold, 2.0 V)
   * - Arming current at ff, 100 C
     - half of k·I_B or less, k = 4
     - 0.235 nA at 3.3 V, 10 % of 2 I_B = 2.35 nA (ff_hot_slow_passives)
   * - Injection left on after start-up
     - 1 % of I_B or less
     - 0.71 % (inj_pct, ff_hot_slow_passives, 100 C, 3.3 V)

Under mismatch the arming current at ff_hot spread from 0.087 nA to
0.113 nA at 2.0 V and from 0.201 nA to 0.262 nA at 3.3 V over the 20
samples of bias_current_mc, 7 % of 2 I_B at most.

Both injection switches must stay long enough to leak little at 100 C,
where their leakage adds to the core's current. An exploratory run with
0.4 um switches, which is not kept, brought the current at ff, bcs, 100 C
and 3.3 V to within a fraction of a percent of 2 nA. The 1 um switches
drawn now leave 2.5 %.

Benches
-------

The bias bench ``benches/bias.sp`` finds the running state of the core and
prints ib_na, the current of the 1:1 PMOS output IBP1, and inj_pct, the
current the two injection switches still pass in percent of it. IBP1 feeds
a source held at 0.5 V, the gate level of an NMOS diode that a consumer
such as the reference block presents, and the other outputs are held at
the levels of their consumers too. Node sets lead the operating point to
the running state of the core, which the startup bench reaches from the
forced-off state. The bench prints arm_na as well, MA's drain current in
the running state with X at VDD, which the recharge device must
overpower.

The startup bench ``benches/startup.sp`` starts the core in the forced-off
state, where the injection switches are off and only the arming current
can move X. Its figure t_ms is the later of two times at which the 1:1
output current first reaches a level. The first level is 90 % of its value
at the end of the 25 ms run, and the second is 0.45 nA, 90 % of the bias
window's low end. A core that has not started never reaches 0.45 nA, so
the measure fails, signoff voids the run and the row fails. For a core
that ends inside the window the 90 % crossing is the later one, and t_ms
is the time to 90 % of the final current. The bench prints ib_na and
inj_pct at the end of the run as well. The design target of inj_pct is 1 %
or less.

An exploratory run, which is not kept, showed the difference. It took the
netlist of the schematic before the arming resize with PMOS mirror units of
32/32 um and NMOS units of 8/8 um (section Mismatch), in which the core has
not started by the end of the run. It ran ``signoff sim
signoff/sensor.toml startup --corner ss_cold --schematic --at vdd=2.0`` on
it in place of the exported netlist.
The earlier bench, with the 90 % crossing alone, printed t_ms = 6.13 ms at
ib_na = 0.00063 and signoff reported bias_startup as met. The bench now
fails the measure and signoff reports the row as not measured. With MA's
gate tied to VSS both benches fail, since the output current never rises.

Shared bench parts
~~~~~~~~~~~~~~~~~~

The bias, startup, offset and window benches place the bias block from one
file, so its holders and start values are written once. Two more files hold
the stage-code sources and the solver options. Each bench includes them by
a relative path, as ``.include bias_held.inc``. signoff reads an include
from the deck's folder, and the crossing study and the tests copy the files
into their run folders.

.. list-table::
   :header-rows: 1

   * - File
     - What it places
     - What the bench must set first
   * - ``benches/bias_held.inc``
     - dsc_bias as Xbias, the holders Vibp1, Vibp4, Vibn1 and Vibn4, and the start values of the running state
     - .param vdd, and a source on vddb
   * - ``benches/stage_code.inc``
     - The 24 sources of SEL1 to SEL12 and SELN1 to SELN12 for the stage code
     - .param code and .param vdd
   * - ``benches/transient.inc``
     - .option itl1=500 and the control line ``optran 1 1 1 0 10u 0``
     - Nothing. Include it before the bench's own control section

The held bias block has these nodes.

.. list-table::
   :header-rows: 1

   * - Node
     - Direction
     - Level or use
   * - vddb
     - supply
     - The block's VDD, driven by the bench
   * - ibp1, ibp4
     - output
     - PMOS current outputs, held at 0.5 V, the gate of a consumer's NMOS diode
   * - ibn1, ibn4
     - output
     - NMOS current outputs, held at VDD - 0.5 V
   * - vbp, vcp
     - output
     - Gate and cascode-gate lines of the PMOS mirrors
   * - vbn, vcn
     - output
     - Gate and cascode-gate lines of the NMOS mirrors

i(vibp1) is the 1:1 output current, and the device probes of the benches
name the core as ``@n.xbias.DEVICE``. The start values lead the operating
point to the running state, with REF at VDD - 0.3 V and ARM at 0.35 V
(section Start-up under mismatch).

The startup bench takes the same file and forces the off state with .ic
on top of it. The .ic values hold their nodes through the whole operating
point and override the start values there, so only REF, PD and ARM start
from the file's values.

The option ``itl1=500`` allows 500 Newton iterations of an operating point
before gmin stepping, where ngspice allows 100. The optran line turns off
the transient fallback of op, which is on by default in ngspice 45, since
its short run can end far from the DC solution and still report success.

The four benches were run once before and once after the change to the
shared parts with
``signoff sim signoff/sensor.toml bias startup offset window --corner
tt,ss_cold,ff_hot,ss_cold_fast_passives,ff_hot_slow_passives --at
vdd=2.0,3.3 --at temp=-40,27,100 -j 2``, with each row's samples, 2190 runs
each time. Every run reached its operating point and printed every figure
both times. The startup and offset benches moved, since REF and ARM now
start there at VDD - 0.3 V and 0.35 V instead of VDD - 0.35 V and 0.42 V.
The bias and window benches keep their start values and moved only in runs
where ``itl1=500`` let Newton iteration reach an operating point that
needed gmin stepping before. Reruns of six of the decks with each change
alone, which are not kept, separated the two causes.

.. list-table:: Worst figures that moved with the shared bench parts
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - bias_startup, ss_cold, -40 C, 2.0 V
     - 9.744 ms
     - 9.921 ms
   * - t_ms at -40 C, ss_cold at 3.3 V
     - 4.927 ms
     - 4.943 ms
   * - t_ms at -40 C, ss_cold_fast_passives at 2.0 V and 3.3 V
     - 8.176 ms and 3.717 ms
     - 8.234 ms and 3.719 ms
   * - bias_startup_mc, ss_cold, -40 C, 2.0 V, sample 17
     - 11.421 ms
     - 11.441 ms
   * - t_ms without mismatch, largest move (tt, 100 C, 2.0 V)
     - 1.970 ms
     - 2.045 ms
   * - ratio of the window bench, largest move (ff_hot_slow_passives, -40 C, 2.0 V)
     - 142.83
     - 142.68
   * - vmid_op_v of the window bench, largest move (ss_cold, -40 C, 2.0 V)
     - 1.0014 V
     - 1.0006 V
   * - arm_na of the bias bench, largest move (ss_cold, -40 C, 3.3 V, sample 16)
     - 2.472 pA
     - 2.496 pA

Each of the 200 start-up samples at -40 C stayed within 1.7 % of its
earlier t_ms. At 27 C and 100 C, 22 of the 400 samples moved by more than
10 %, in both directions, and 14 of them changed between a start within
0.2 ms and one of 1.2 ms to 7.0 ms. Which of the two a sample takes there
depends on where the first operating point leaves the femtoampere nodes of
the arming circuit, and the rerun of one such sample moved with the start
values of REF and ARM alone. No row samples the start-up at those
temperatures, and both kinds of start stay far inside 20 ms. The startup
bench's ib_na at the end of the run moved by 3.6 % at most, vos_mv and
idd_na of the offset bench by 0.013 % at most, and ib_na of the bias bench
by less than 0.001 %. bias_current, bias_current_mc, amp_offset,
amp_offset_mc and window_ratio kept their worst figures to the digits that
signoff prints.

``tests/test_bench_parts.py`` checks that each of the four benches
includes its parts, before its own control section for the solver
options, and holds no copy of them. It runs the stage-code part at codes 0,
5, 6 and 12 and without its parameter, which must fail, and a deck whose
held bias block is missing, which must fail as well.

Results
-------

These figures come from the schematic netlist with the resized mirror and
arming devices, where dsc_bias is judged until its layout exists. The
bias_current table comes from ``signoff sim signoff/sensor.toml bias
--schematic --corner CORNER --samples 0 --at vdd=2.0,3.3`` at each corner,
and the bias_startup table from ``signoff sim signoff/sensor.toml startup
--schematic --corner CORNER --at vdd=VDD``. ``signoff run
signoff/sensor.toml --only spec`` on the same schematic gave the same
figures, with bias_current from 0.5233 nA to 1.9507 nA, bias_startup at
9.74 ms at most, bias_current_mc from 0.5096 nA to 1.9917 nA and
bias_startup_mc at 11.42 ms at most, each met on the schematic. Those
start-up figures come from the startup bench's earlier start values of REF
and ARM. With the shared bench parts the bench gives 9.92 ms and
11.44 ms (section Shared bench parts).

.. list-table:: bias_current, ib_na at 2.0 V and 3.3 V and -40, 27, 100 C
   :header-rows: 1

   * - Corner
     - Least (nA)
     - Greatest (nA)
   * - tt
     - 0.655
     - 1.457
   * - ss_cold
     - 0.523
     - 1.165
   * - ff_hot
     - 0.874
     - 1.951
   * - ss_cold_fast_passives
     - 0.874
     - 1.939
   * - ff_hot_slow_passives
     - 0.524
     - 1.174

The window is 0.5 nA to 2.0 nA. The margins left are 4.7 % at the low end
(wcs rhigh at -40 C) and 2.5 % at the high end (bcs rhigh at 100 C, ff
devices, 3.3 V).

.. list-table:: bias_startup, t_ms at -40 C
   :header-rows: 1

   * - Corner
     - 2.0 V (ms)
     - 3.3 V (ms)
   * - ss_cold
     - 9.92
     - 4.94
   * - ss_cold_fast_passives
     - 8.23
     - 3.72

The table comes from the run of section Shared bench parts. The bench's
earlier start values of REF and ARM gave 9.74 ms, 4.93 ms, 8.18 ms and
3.72 ms.

The first drawing started in 7.83 ms at ss_cold and 2.0 V. The larger gate
area on VBP of the resized mirrors slowed the start-up to 13.34 ms, because
the core's own nanoamperes must pull it down, and the larger arming devices
brought it back to 9.74 ms with their stronger arming current. The
sections Mismatch and Start-up under mismatch give the figures of each
size.

The most that the bias bench's inj_pct reached over the sign-off corners
was 0.71 % (ff, wcs rhigh, 100 C, 3.3 V, from ``signoff sim
signoff/sensor.toml bias --schematic --corner ff_hot_slow_passives``),
under the 1 % target.

Mismatch
--------

The row bias_current_mc of ``signoff/sensor.toml`` holds every one of 20
mismatch samples inside the window of 0.5 nA to 2.0 nA at the two ends of
the window. These are ss_cold (-40 C, wcs rhigh) and ff_hot (100 C, bcs
rhigh), each at 2.0 V and 3.3 V. The corner runs leave room for the current
to fall by 4.5 % at ss_cold and to rise by 2.5 % at ff_hot and 3.3 V, and
the samples must fit into that room.

How mismatch enters
~~~~~~~~~~~~~~~~~~~

In weak inversion a threshold change dV of one device changes its current
by dV / (n V_T), with a slope factor n of about 1.5. The core fixes the
current through MN2 and the resistor, and IBP1 copies it through MP1 and
MPO1, so to first order

.. code-block:: text

   dI_B / I_B = [(dV_P1 - dV_P2) + (dV_N1 - dV_N2)] / (n V_T ln 4) + (dV_P1 - dV_PO1) / (n V_T)

where dV is the change of each device's threshold magnitude. The core's
terms are divided by ln 4, the output mirror's are not, and MP1 appears in
both, since it is the core's diode and the reference of every PMOS output.
The kit gives a threshold sigma of 4.5 mV um / sqrt(W L) for sg13_hv_pmos
and 7 mV um / sqrt(W L) for sg13_hv_nmos.

.. list-table:: Weight and threshold sigma of the devices that set IBP1
   :header-rows: 1

   * - Device
     - Weight (per n V_T)
     - Sigma, first drawing (mV)
     - Sigma, now (mV)
   * - MP1
     - 1.72
     - 0.56 (8/8 um)
     - 0.19 (24/24 um)
   * - MP2
     - 0.72
     - 0.56 (8/8 um)
     - 0.19 (24/24 um)
   * - MPO1
     - 1.00
     - 0.56 (8/8 um)
     - 0.19 (24/24 um)
   * - MN1
     - 0.72
     - 0.88 (8/8 um)
     - 0.15 (48/48 um)
   * - MN2
     - 0.72
     - 0.44 (32/8 um)
     - 0.07 (192/48 um)

With n = 1.5 the first drawing gives a sigma of 4.6 % at -40 C (V_T of
20.1 mV) and 2.9 % at 100 C (32.2 mV). The PMOS devices carry three
quarters of the variance and MP1 alone half of it. The cascodes MP4, MN4
and MPC1 and the devices that only set the cascode gates enter through
their drain voltage alone. An exploratory run, which is not kept, switched
off the mismatch of all but one group of devices with the kit's instance
parameter mm_ok and ran 60 seeds of the bias bench at ff_hot and 3.3 V.
It gave 1.30 % for MN1 and MN2, 1.87 % for MP1 and MP2, 1.14 % for MPO1
and MPC1, 0.01 % for the cascodes MP4 and MN4, 0.02 % for the start-up
devices and 0.07 % for the resistor, against 2.87 % with all devices. At
ss_cold and 2.0 V, MPO1 alone gave the same 1.91 % as MPO1 and MPC1
together. With all devices, 100 seeds gave 4.85 % at ss_cold and 2.0 V and
2.89 % at ff_hot and 3.3 V.

What the row needs
~~~~~~~~~~~~~~~~~~

Each end of the window is one-sided. For all 20 samples to stay inside
with a probability of 95 %, each sample may leave it with a probability of
0.26 %, so the room at each end must be 2.8 sigma. That needs a sigma of
1.6 % or less at ss_cold and 0.9 % or less at ff_hot and 3.3 V, a third of
what the first drawing had, or about nine times its gate area where the
weights are.

Centring the current does not buy that. The geometric centre of the window
is 1.0 nA, and moving the current there would take 1.0 % from the low end
and give it to the high end, leaving about 3.5 % at each. The sigma at
-40 C is 1.7 times the one at 100 C, so the room is best split in that
proportion, about 4.4 % and 2.6 %. The current already stands at 4.5 % and
2.5 %, and the 0.1 % between the two is not worth a new resistor. The
resistor R1 is therefore not changed, and dsc_rhigh_w0u5_l99u73_b112 stays
its layout primitive.

The gate area has a cost in start-up time. Exploratory start-up runs at
ss_cold and 2.0 V over PMOS units of 8 um to 32 um and NMOS units of 8 um to
48 um, which are not kept, showed that the gate area on VBP slows the
start-up and the gate area on VBN shortens it. In the slow runs MR had
pulled X back and ended the injection before the core had started. A larger
VBN holds the injected charge longer while MN2 pulls VBP down. With a PMOS unit of 32 um and
NMOS units of 8 um to 24 um the core had not reached its current by the end
of the 25 ms run, and for NMOS units up to 20 um the startup bench of that
time still printed a t_ms of 6.1 ms to 6.7 ms. The bench now fails such a
run (section Benches).

Attempts
~~~~~~~~

Each attempt keeps W/L, the device order and every net, and changes only
the sizes of the mirror devices. The figures come from ``signoff sim
signoff/sensor.toml bias --corner CORNER --schematic --samples 20 --at
vdd=VDD`` for the four combinations, and the start-up figures from ``signoff
sim signoff/sensor.toml startup --corner CORNER --schematic --at vdd=VDD``,
run on the schematic of each attempt.

1. Core device area. MP1, MP2, MPO1, MN1 and MN2 three times as wide and
   as long, nine times the gate area. An exploratory run with only these
   devices enlarged, which is not kept, moved IBN1 to 0.83 I_B to 0.86 I_B
   and IBP4 to 4.10 I_B to 4.22 I_B, because the 8/8 um output devices no
   longer match the long ones. The attempt therefore builds MPO4, MNO1 and
   MNO4 from the same units (PMOS and NMOS units of 24/24 um). It meets the
   row, but the start-up takes 19.51 ms at ss_cold and 2.0 V, closer to the
   limit than the 5 % that the device order alone moves it.
2. Start-up from the VBN side. As attempt 1 with NMOS units of 40/40 um. It
   meets the row, and the start-up takes 15.70 ms.
3. As attempt 2 with NMOS units of 48/48 um. It meets the row, and the
   start-up takes 13.34 ms. This is the schematic now, apart from the
   arming devices (section Start-up under mismatch).

.. list-table:: bias_current_mc, ib_na over the 20 samples
   :header-rows: 1

   * - Schematic
     - Corner, supply
     - Least (nA)
     - Greatest (nA)
     - Sigma (%)
   * - First drawing
     - ss_cold, 2.0 V
     - 0.4754
     - 0.5852
     - 5.9
   * - First drawing
     - ss_cold, 3.3 V
     - 0.4757
     - 0.5855
     - 5.9
   * - First drawing
     - ff_hot, 2.0 V
     - 1.8266
     - 2.0693
     - 3.5
   * - First drawing
     - ff_hot, 3.3 V
     - 1.8417
     - 2.0851
     - 3.5
   * - Attempt 1
     - ss_cold, 2.0 V
     - 0.5073
     - 0.5435
     - 1.97
   * - Attempt 1
     - ss_cold, 3.3 V
     - 0.5075
     - 0.5438
     - 1.97
   * - Attempt 1
     - ff_hot, 2.0 V
     - 1.8987
     - 1.9799
     - 1.17
   * - Attempt 1
     - ff_hot, 3.3 V
     - 1.9136
     - 1.9953
     - 1.17
   * - Attempt 2
     - ss_cold, 2.0 V
     - 0.5099
     - 0.5421
     - 1.65
   * - Attempt 2
     - ss_cold, 3.3 V
     - 0.5101
     - 0.5423
     - 1.65
   * - Attempt 2
     - ff_hot, 2.0 V
     - 1.9058
     - 1.9770
     - 0.99
   * - Attempt 2
     - ff_hot, 3.3 V
     - 1.9207
     - 1.9924
     - 0.98
   * - Attempt 3
     - ss_cold, 2.0 V
     - 0.5096
     - 0.5417
     - 1.58
   * - Attempt 3
     - ss_cold, 3.3 V
     - 0.5099
     - 0.5419
     - 1.58
   * - Attempt 3
     - ff_hot, 2.0 V
     - 1.9053
     - 1.9763
     - 0.95
   * - Attempt 3
     - ff_hot, 3.3 V
     - 1.9202
     - 1.9917
     - 0.94

The first drawing has 6 samples below 0.5 nA at ss_cold and 4 above 2.0 nA
at ff_hot. The row's 20 seeds are fixed, but they draw other numbers when
the device sizes change, so the least and greatest sample of one attempt do
not carry over to the next. An exploratory run of the bias bench over 100
seeds on the schematic of attempt 3, which is not kept, gave a sigma of
1.34 % at ss_cold and 2.0 V and 0.80 % at ff_hot and 3.3 V. The room is then
3.3 sigma at the low end and 3.2 sigma at the high end, and a run of 20
samples stays inside at each end with a probability of about 98 %.

.. list-table:: bias_startup, t_ms at -40 C for each schematic
   :header-rows: 1

   * - Schematic
     - ss_cold, 2.0 V (ms)
     - ss_cold, 3.3 V (ms)
     - ss_cold_fast_passives, 2.0 V (ms)
     - ss_cold_fast_passives, 3.3 V (ms)
   * - First drawing
     - 7.83
     - 3.10
     - 7.22
     - 2.57
   * - Attempt 1
     - 19.51
     - 11.74
     - 15.07
     - 8.28
   * - Attempt 2
     - 15.70
     - 8.53
     - 12.69
     - 6.20
   * - Attempt 3
     - 13.34
     - 5.80
     - 11.34
     - 4.46

The bias_startup row runs without mismatch. Under mismatch the start-up
spreads widely, mostly through the arming devices. ``signoff sim
signoff/sensor.toml startup --corner CORNER --schematic --samples 20
--at vdd=2.0`` gave the following spans, with the startup bench of that
time, which took the 90 % crossing alone.

.. list-table:: t_ms under mismatch, 20 samples at 2.0 V
   :header-rows: 1

   * - Schematic
     - ss_cold (ms)
     - ss_cold_fast_passives (ms)
   * - First drawing
     - 5.40 to 15.43
     - 4.80 to 14.78
   * - Attempt 1
     - 16.26 to 24.65
     - 12.05 to 24.21
   * - Attempt 2
     - 12.64 to 23.55
     - 9.68 to 21.86
   * - Attempt 3
     - 10.12 to 22.16
     - 8.24 to 20.83

In one sample of attempt 1 at ss_cold the core had not reached its current
by the end of the run (0.150 nA). An exploratory run on the schematic of
attempt 3 with mismatch on the arming devices MJ, MD1, MD2, MM, MND and MA
alone, which is not kept, spread t_ms from 8.12 ms to 19.69 ms over the same
20 seeds, while the mirror devices alone moved it by 0.5 %. The section
Start-up under mismatch takes this up.

Start-up under mismatch
-----------------------

The row bias_startup_mc of ``signoff/sensor.toml`` holds every one of 20
mismatch samples at 20 ms or less, at ss_cold and ss_cold_fast_passives
(-40 C, rhigh at wcs and at bcs) and 2.0 V, where the start-up is slowest.
The limits file checks bias_startup at the same corners without mismatch.
On the schematic of attempt 3 (section Mismatch) the row failed. With the
startup bench of section Benches, ``signoff sim signoff/sensor.toml
startup --corner CORNER --schematic --samples 20 --at vdd=2.0`` gave
10.12 ms to 22.42 ms at ss_cold and 8.24 ms to 20.83 ms at
ss_cold_fast_passives. Sample 17 took longest at both corners. At ss_cold
its current ends at 0.493 nA, so its time is that of the 0.45 nA crossing,
22.42 ms, where the earlier bench printed 22.16 ms.

Where the spread comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the forced-off state MA discharges X at a nearly constant rate, its
drain current over the capacitance of X. The injection switches conduct
once X has fallen by about 0.8 V, and the core then takes about 5 ms more
to reach 90 % of its current. In the nominal run of attempt 3 at ss_cold
and 2.0 V, X fell from 2.0 V to 1.5 V in 4.40 ms at an arming current of
317 fA, which puts about 2.8 fF on X, and t_ms was 13.34 ms.

Exploratory runs of the row's 20 seeds at ss_cold and 2.0 V, which are not
kept, printed the threshold shift that the kit drew for each arming device
(its instance parameter delvto) and MA's drain current at the start of the
run. The start-up time follows the inverse of the arming current I_arm,

.. code-block:: text

   t_ms = 6.15 ms + 2203 fA ms / I_arm       (R^2 = 0.991 over the 20 seeds)

so a sample whose arming current is half the nominal one needs about
7 ms more. In weak inversion a threshold shift dV changes I_arm by a factor
of exp(-dV / (n V_T)), with n V_T near 26 mV at -40 C. A linear fit of
t_ms on the six threshold shifts (R^2 = 0.978) gives the weights in the
table, and each device's share of the spread is its weight times its
threshold sigma. MA, the smallest device, carries more than half of the
variance. MM and MND each carry about a sixth, and MJ and the stacked
diode little.

.. list-table:: Share of each arming device in the spread of t_ms at ss_cold and 2.0 V
   :header-rows: 1

   * - Device
     - W/L before (um)
     - Sigma (mV)
     - Weight (ms/mV)
     - Share (ms)
     - W/L now (um)
     - Sigma (mV)
     - Weight (ms/mV)
     - Share (ms)
   * - MJ
     - 20/0.45
     - 2.33
     - 0.107
     - 0.25
     - 20/0.45
     - 2.33
     - -0.030
     - 0.07
   * - MD1
     - 0.3/10
     - 2.60
     - -0.080
     - 0.21
     - 0.6/20
     - 1.30
     - -0.068
     - 0.09
   * - MD2
     - 0.3/10
     - 2.60
     - -0.159
     - 0.41
     - 0.6/20
     - 1.30
     - -0.147
     - 0.19
   * - MM
     - 1/1
     - 4.50
     - 0.344
     - 1.55
     - 2/2
     - 2.25
     - 0.187
     - 0.42
   * - MND
     - 0.3/10
     - 4.04
     - -0.393
     - 1.59
     - 0.6/20
     - 2.02
     - -0.208
     - 0.42
   * - MA
     - 0.3/2
     - 9.04
     - 0.322
     - 2.91
     - 1.2/8
     - 2.26
     - 0.237
     - 0.54

The shares add up, as root of the sum of squares, to 3.7 ms before and
0.83 ms now. The 20 samples gave a sigma of 2.95 ms before, and 100 seeds of
the schematic now gave 0.87 ms. A positive weight means that a sample
whose threshold magnitude is higher starts later. The weights of the
diodes MND, MD1 and MD2 are negative, since a higher threshold there
raises the gate drive that the diode passes on to its mirror device.

With the device order kept, each seed draws the same standardised shifts
for the arming devices before and after the resize, scaled by the new
sigma. Sample 17, whose MA is 2.5 sigma slow, is the slowest in both.

Attempt
~~~~~~~

Exploratory runs over the row's 20 seeds at ss_cold and 2.0 V, which are
not kept, tried other sizes first. They showed that the arming current
depends on the devices' width as well as on their W/L. With MA at 0.6/4 um,
MND at 0.6/20 um, MM at 2/2 um and the stacked diode kept at 0.3/10 um, the
nominal arming current fell to 161 fA and the slowest sample took 24.9 ms.
With the stacked diode at 0.6/20 um as well it rose to 385 fA, and the
slowest sample took 15.9 ms.

1. Gate area of the arming devices. MD1, MD2 and MND at 0.6/20 um, MM at
   2/2 um, four times their gate area, and MA at 1.2/8 um, sixteen times,
   each at its W/L of the study. MJ stays. In the bias bench at ss_cold
   and 2.0 V the arming current rose from 317 fA to 609 fA. The
   capacitance of X, from its fall at the start of the nominal start-up
   run, rose from about 2.8 fF to 3.4 fF. The attempt meets the row, and
   this is the schematic now.

The figures of attempt 1 come from the commands of sections Results and
Mismatch, and from ``signoff sim signoff/sensor.toml startup --corner
CORNER --schematic --samples 20 --at vdd=2.0``, run with the benches of
section Benches. Before the attempt, the start-up figures come from the
same commands, the bias rows' figures from sections Results and Mismatch
as they stood, and the arming currents from exploratory runs of the bias
bench, which are not kept. Running that command with ``--at
vdd=3.3`` also gave 4.50 ms to 5.58 ms at ss_cold and 3.34 ms to 4.28 ms at
ss_cold_fast_passives.

.. list-table:: bias_startup_mc, t_ms over the 20 samples at 2.0 V
   :header-rows: 1

   * - Schematic
     - Corner
     - Least (ms)
     - Greatest (ms)
     - Sigma (ms)
   * - Attempt 3 of section Mismatch
     - ss_cold
     - 10.12
     - 22.42
     - 2.95
   * - Attempt 3 of section Mismatch
     - ss_cold_fast_passives
     - 8.24
     - 20.83
     - 2.95
   * - Attempt 1
     - ss_cold
     - 8.77
     - 11.42
     - 0.62
   * - Attempt 1
     - ss_cold_fast_passives
     - 7.24
     - 9.62
     - 0.56

.. list-table:: The other bias rows on the schematic of attempt 1
   :header-rows: 1

   * - Row
     - Figures
     - Before the attempt
   * - bias_current
     - 0.5233 nA to 1.9507 nA over every corner, -40, 27 and 100 C, 2.0 V and 3.3 V
     - the same
   * - bias_current_mc at ss_cold
     - 0.5096 nA to 0.5417 nA at 2.0 V, 0.5099 nA to 0.5419 nA at 3.3 V
     - the same
   * - bias_current_mc at ff_hot
     - 1.9053 nA to 1.9763 nA at 2.0 V, 1.9202 nA to 1.9917 nA at 3.3 V
     - the same
   * - bias_startup
     - 9.74 ms and 4.93 ms at ss_cold, 8.18 ms and 3.72 ms at ss_cold_fast_passives, at 2.0 V and 3.3 V
     - 13.34 ms, 5.80 ms, 11.34 ms and 4.46 ms
   * - Arming current at ss, -40 C and 2.0 V (arm_na)
     - 609 fA
     - 317 fA
   * - Arming current at ff, 100 C and 3.3 V (arm_na)
     - 0.235 nA, 10 % of 2 I_B
     - 0.188 nA, 8 % of 2 I_B
   * - Largest inj_pct
     - 0.71 %
     - 0.71 %

``signoff sim signoff/sensor.toml startup --corner ss_cold --schematic
--samples 100 --at vdd=2.0`` on the schematic of attempt 1 gave 8.20 ms to
12.98 ms with a sigma of 0.87 ms and a mean of 9.78 ms. The slowest of
100 samples leaves 7 ms to the row's limit.

The bias bench's start values of REF and ARM moved to VDD - 0.3 V and
0.35 V with this attempt. In exploratory operating points at eight
process, rhigh and temperature points and both supplies, which are not
kept, the larger devices held REF from VDD - 0.07 V to VDD - 0.39 V and ARM
from 0.19 V to 0.42 V. With the earlier start values the operating point
at sf, typ and wcs rhigh, -40 C and 3.3 V needed true gmin stepping, whose
warning voids a crossing run. The startup bench kept its start values
until the benches took the held bias block from one file (section Shared
bench parts), and it now starts REF and ARM at the same values.

An exploratory power-up run at ss_cold, which is not kept, ramped VDD from
0 V to 2.0 V in 1 ms with every node at 0 V. The core reached 0.45 nA after
1.73 ms, against 0.52 ms with the arming devices of the study, and REF
approached its level from below, where MM passes more than at its level.

Crossings
---------

``python3 -m daylight_sense_cells.studies.crossings --out
doc/bias_crossings.csv`` runs both benches once, outside CI, at the
crossings the sign-off corners leave out: sf and fs, and each MOS corner
against each rhigh corner, at 2.0 V and 3.3 V. The committed table
doc/bias_crossings.csv comes from the schematic now, with the resized
mirror and arming devices and the benches of section Benches. It passed
all 100 of its runs, with a least current of 0.523 nA (fs, wcs, -40 C,
2.0 V), a greatest of 1.945 nA (sf, bcs, 100 C, 3.3 V), a longest start-up
of 9.85 ms (sf, wcs, -40 C, 2.0 V) and a largest inj_pct of 0.57 % (ff,
typ rhigh, 100 C, 3.3 V).

The table of the first drawing had a longest start-up of 7.53 ms (ss, typ
rhigh, -40 C, 2.0 V), and a run on the schematic of attempt 3 (section
Mismatch), whose table was not committed, had 12.39 ms at the same
crossing. The currents moved by less than 0.1 %.

What is not covered yet
-----------------------

The bias_startup_mc row samples 2.0 V only. At 3.3 V the start-up is about
half as long (section Start-up under mismatch).

The startup bench fails a run whose core stays below 0.45 nA, but a core
that settled at a wrong level above 0.45 nA would still print a t_ms.
Read ib_na of the same run beside t_ms, and compare it with the bias
bench's figure.

The start-up time depends on where the first operating point leaves the
femtoampere nodes of the arming circuit, since ngspice's default abstol of
1 pA stops short of balancing them. Exploratory runs at ss_cold and 2.0 V
with other start values of REF and ARM and with an abstol of 1e-17, which
are not kept, gave 9.74 ms to 10.04 ms, against 9.74 ms with the bench's
earlier start values. The present start values give 9.92 ms (section
Shared bench parts).

The bench starts the arming circuit at its operating point. A slower
power-up of VDD, or one that leaves REF above its level, is simulated only
in the one exploratory run of section Start-up under mismatch.

The bias bench's operating point did not converge for a few mismatch seeds
outside the row's 20 in exploratory runs at ss_cold and 2.0 V, seeds 29 and
36 of the first drawing and seed 97 of attempt 3. On the schematic now,
``signoff sim signoff/sensor.toml bias --corner ss_cold --schematic
--samples 100 --at vdd=2.0`` converged for all 100 seeds, from 0.5082 nA
to 0.5439 nA.

The benches run on the schematic only, since the layout is not drawn, so
the start-up node's capacitance after extraction is not known yet. The
design target is 2 fF or less, and the schematic's devices alone put about
3.4 fF on X (section Start-up under mismatch), 2.8 fF before the arming
resize. The start-up time of the row includes that capacitance. The
startup bench reads the injection current, and the bias bench the arming
current, from device probes that name schematic instances, and both will
need another measure once they run on an extracted netlist.
