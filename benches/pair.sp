Ratioed pair offset law

* Bias point
* Device A carries about 1 nA per square in both pairs. Its source-gate
* voltage is then 0.51 V at ff and 100 C and 0.75 V at ss and -40 C, the
* sources sit 0.25 V to 0.5 V below the well, and the law error stays within
* 1 %. At ten times the current it passes 5 % (moderate inversion).
.param gate_drop = 1.0
.param current_a1_b2 = 1n
.param current_a6_b13 = 5n

* Well and gate
Vwell well 0 {vdd}
Vgate gate 0 {vdd - gate_drop}

* Pair at 1:2, unit W 1.0 um and L 1.0 um
Ia1_b2_a well sa1_b2 {current_a1_b2}
Ia1_b2_b well sb1_b2 {current_a1_b2}
Xa1_b2 0 0 gate sa1_b2 sb1_b2 well dsc_ppair_w1u0_l1u0_a1_b2_d1

* Pair at 6:13, unit W 2.5 um and L 2.0 um
Ia6_b13_a well sa6_b13 {current_a6_b13}
Ia6_b13_b well sb6_b13 {current_a6_b13}
Xa6_b13 0 0 gate sa6_b13 sb6_b13 well dsc_ppair_w2u5_l2u0_a6_b13_d1

* Thermal voltage
* temper is the run's temperature in C, so this follows .temp.
Bthermal thermal 0 V = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19

* Operating point and figures
* Turn off the transient fallback of op (optran, on by default in ngspice 45),
* whose short run can end far from the DC solution and still report success.
* A failed operating point then leaves no vectors, so every let and print
* below stops with an ngspice error instead of a figure.
.control
optran 1 1 1 0 10u 0
op

* Print the 1:2 pair
let law_a1_b2_mv = ln(2) * v(thermal) * 1000
let offset_a1_b2_mv = (v(sa1_b2) - v(sb1_b2)) * 1000
let law_error_pct = (offset_a1_b2_mv / law_a1_b2_mv - 1) * 100
print law_a1_b2_mv offset_a1_b2_mv law_error_pct

* Print the 6:13 pair
* The Monte Carlo row takes one offset_mv a sample, so only this pair,
* the one the sensor's sizing uses, prints under that name.
let law_a6_b13_mv = ln(13 / 6) * v(thermal) * 1000
let offset_mv = (v(sa6_b13) - v(sb6_b13)) * 1000
let law_error_pct = (offset_mv / law_a6_b13_mv - 1) * 100
print law_a6_b13_mv offset_mv law_error_pct
.endc

.end
