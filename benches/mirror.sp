Mirror ratio with the output held at the reference's gate voltage
* An ideal current feeds the diode-connected reference of each mirror. A
* unity-gain follower holds the output drain at the reference's gate, so
* both devices see the same drain-source voltage, and a 0 V source in series
* measures the output current. A second 0 V source measures the input.
*   ratio_error_pct = (I_out / (I_in * o / r) - 1) * 100

* Bias point
* Each reference unit (W/L 2 um / 2 um) carries 1 nA, the sensor's bias
* current I_B, so the mirrors run in weak inversion as in the bias network.
* The drain-source voltage is then the gate-source voltage, 0.23 V (NMOS,
* ff, 100 C) to 0.64 V (PMOS, ss, -40 C), which in the kit's models stays
* at least 0.1 V above the saturation voltage at all three corners.
.param unit_current = 1n

* Supply
Vsupply vdd 0 {vdd}

* NMOS mirror at 1:1, two units each
Vin_n2_2 vdd feed_n2_2 0
Iin_n2_2 feed_n2_2 in_n2_2 {2 * unit_current}
Xn2_2 in_n2_2 out_n2_2 0 0 dsc_nmirror_w1u0_l2u0_r2_o2_d1
Ehold_n2_2 hold_n2_2 0 in_n2_2 0 1
Vout_n2_2 hold_n2_2 out_n2_2 0

* NMOS mirror at 1:4
Vin_n1_4 vdd feed_n1_4 0
Iin_n1_4 feed_n1_4 in_n1_4 {1 * unit_current}
Xn1_4 in_n1_4 out_n1_4 0 0 dsc_nmirror_w1u0_l2u0_r1_o4_d1
Ehold_n1_4 hold_n1_4 0 in_n1_4 0 1
Vout_n1_4 hold_n1_4 out_n1_4 0

* PMOS mirror at 1:1, source and well at the supply
Vin_p2_2 sink_p2_2 0 0
Iin_p2_2 in_p2_2 sink_p2_2 {2 * unit_current}
Xp2_2 in_p2_2 out_p2_2 vdd vdd dsc_pmirror_w1u0_l2u0_r2_o2_d1
Ehold_p2_2 hold_p2_2 0 in_p2_2 0 1
Vout_p2_2 out_p2_2 hold_p2_2 0

* PMOS mirror at 1:4
Vin_p1_4 sink_p1_4 0 0
Iin_p1_4 in_p1_4 sink_p1_4 {1 * unit_current}
Xp1_4 in_p1_4 out_p1_4 vdd vdd dsc_pmirror_w1u0_l2u0_r1_o4_d1
Ehold_p1_4 hold_p1_4 0 in_p1_4 0 1
Vout_p1_4 out_p1_4 hold_p1_4 0

* Operating point and figures
* Turn off the transient fallback of op (optran, on by default in ngspice 45)
* with a step of 0 and keep Newton, gmin and source stepping. At these
* currents its short run can end far from the DC solution and still report
* success. A failed op then leaves no vectors, so every let and print below
* stops with an ngspice error instead of a figure.
.control
optran 1 1 1 0 10u 0
op

* Print the NMOS mirror at 1:1
let vds_n2_2_v = v(in_n2_2)
let ratio_error_pct = (i(vout_n2_2) / (i(vin_n2_2) * 2 / 2) - 1) * 100
print vds_n2_2_v ratio_error_pct

* Print the NMOS mirror at 1:4
let vds_n1_4_v = v(in_n1_4)
let ratio_error_pct = (i(vout_n1_4) / (i(vin_n1_4) * 4 / 1) - 1) * 100
print vds_n1_4_v ratio_error_pct

* Print the PMOS mirror at 1:1
let vds_p2_2_v = v(vdd) - v(in_p2_2)
let ratio_error_pct = (i(vout_p2_2) / (i(vin_p2_2) * 2 / 2) - 1) * 100
print vds_p2_2_v ratio_error_pct

* Print the PMOS mirror at 1:4
let vds_p1_4_v = v(vdd) - v(in_p1_4)
let ratio_error_pct = (i(vout_p1_4) / (i(vin_p1_4) * 4 / 1) - 1) * 100
print vds_p1_4_v ratio_error_pct
.endc

.end
