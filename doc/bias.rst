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
with its devices in drawing order, which is not kept, gave 7.44 ms instead of
7.83 ms at ss_cold and 2.0 V. The file therefore keeps the device order of
the earlier drawing, so that the figures below still hold. Keep that order
when you edit the schematic, or run the sign-off again.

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
Sensor for Peak Detection, section 5.1. MN1 (8/8 um, diode) and MN2 (four
times MN1) share their gate VBN, and the 36.7 MOhm rhigh serpentine sits in
MN2's source. Their bulks are on VSS, so in weak inversion the source enters
with slope 1 and I_B = ln(4) V_T / R without the slope factor. MP1 and MP2
(8/8 um) mirror the current between the two branches.

Each long device whose drain would otherwise sit far from its partner's is
cascoded. MN4 holds MN2's drain near MN1's V_GS, with its gate on VCN from
a stack of MN7 (1/4 um) over MN8 (8/8 um). MP4 holds MP2's drain near MP1's
V_SG, with its gate on VCP from the PMOS stack MP10 and MP11. MN7 and MP11
are a quarter of the cascode devices' W/L, which leaves MN2 and MP2 about
six V_T of drain voltage at 100 C. The output mirrors are cascoded from the
same lines. Exploratory runs of the core without cascodes, which are not
kept, drew a few percent more at 3.3 V than at 2.0 V, more than the 4 % that
the window leaves at its ends.

The devices are wide enough for weak inversion (W/L of 1 and more at 1 nA),
long enough for matching (64 um2 of gate for the core's devices) and as
narrow as that allows, since the drain junctions' leakage at 100 C adds to
the branch currents. The cascodes are 1/1 um for the same reason.

Start-up
--------

The forced-off state has the PMOS gates at VDD, the NMOS gates at VSS and
the start-up node X at VDD. The arming circuit of attempt 8 of the
arming-device study (doc/arming_study.csv) pulls X down: the junction
leakage of a 20-finger NMOS with its gate off is mirrored through a stacked
PMOS diode and an NMOS diode into MA, a 0.3/2 um NMOS on X. It passes about
0.3 pA at ss and -40 C and 0.2 nA at ff and 100 C. When X has fallen far
enough, the injection switches MS1 and MS2 (0.3/1 um PMOS, gates on X)
pass current into VBN and VCN, and the core starts. The recharge device MR
(2/0.5 um PMOS on VBP, about four times I_B) then pulls X back to VDD and
turns the switches off. MR is small so that X keeps a few femtofarads.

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
forced-off state.

The startup bench ``benches/startup.sp`` starts the core in the forced-off
state, where the injection switches are off and only the arming current
can move X. Its figure t_ms is the time at which the 1:1 output current
first reaches 90 % of its value at the end of the 25 ms run. It prints
ib_na and inj_pct at the end of the run as well. The design target of
inj_pct is 1 % or less.

Results
-------

These figures come from ``signoff run signoff/sensor.toml`` on the
schematic netlist, where dsc_bias is judged until its layout exists.

.. list-table:: bias_current, ib_na at 2.0 V and 3.3 V and -40, 27, 100 C
   :header-rows: 1

   * - Corner
     - Least (nA)
     - Greatest (nA)
   * - tt
     - 0.654
     - 1.456
   * - ss_cold
     - 0.523
     - 1.163
   * - ff_hot
     - 0.873
     - 1.950
   * - ss_cold_fast_passives
     - 0.873
     - 1.938
   * - ff_hot_slow_passives
     - 0.523
     - 1.173

The window is 0.5 nA to 2.0 nA. The margins left are 4.6 % at the low end
(wcs rhigh at -40 C) and 2.5 % at the high end (bcs rhigh at 100 C, ff
devices, 3.3 V).

.. list-table:: bias_startup, t_ms at -40 C
   :header-rows: 1

   * - Corner
     - 2.0 V (ms)
     - 3.3 V (ms)
   * - ss_cold
     - 7.83
     - 3.10
   * - ss_cold_fast_passives
     - 7.22
     - 2.57

The most that the bias bench's inj_pct reached over the sign-off corners
was 0.71 % (ff, wcs rhigh, 100 C, 3.3 V, from ``signoff sim
signoff/sensor.toml bias --schematic --corner ff_hot_slow_passives``),
under the 1 % target.

Crossings
---------

``python3 -m daylight_sense_cells.studies.crossings`` runs both benches once,
outside CI, at the crossings the sign-off corners leave out: sf and fs, and each MOS
corner against each rhigh corner, at 2.0 V and 3.3 V. The run of this
schematic passed all 100 of its runs (doc/bias_crossings.csv). The least
current was 0.523 nA (tt, wcs, -40 C, 2.0 V), the greatest 1.944 nA (sf,
bcs, 100 C, 3.3 V), the longest start-up 7.53 ms (ss, typ rhigh, -40 C,
2.0 V) and the largest inj_pct 0.57 %.

What is not covered yet
-----------------------

Mismatch is not simulated: the rows of the bias block have no samples. The
benches run on the schematic only, since the layout is not drawn, so the
start-up node's capacitance after extraction is not known yet; the design
target is 2 fF or less. The startup bench reads the injection current from
device probes that name schematic instances, and it will need another
measure once it runs on an extracted netlist.
