Capacitance of the MIM arrays

.include cmim_targets.inc

* Targets
* Each target rides on the AC value of a source of its own, since the
* control language cannot read a .param. The sources drive nothing.
Vtarget_small target_small 0 dc 0 ac {target_dsc_cmim_w5u0_l5u0_r2_c2}
Vtarget_hold target_hold 0 dc 0 ac {target_dsc_cmim_w18u2_l18u2_r2_c2}
Vtarget_integrator target_integrator 0 dc 0 ac {target_dsc_cmim_w18u2_l18u2_r1_c2}

* Array of 2 x 2 units of 5 um
Vsmall top_small 0 dc 0 ac 1
Xsmall top_small bottom_small 0 dsc_cmim_w5u0_l5u0_r2_c2
Vsense_small bottom_small 0 0

* Hold capacitor, 2 x 2 units of 18.2 um
Vhold top_hold 0 dc 0 ac 1
Xhold top_hold bottom_hold 0 dsc_cmim_w18u2_l18u2_r2_c2
Vsense_hold bottom_hold 0 0

* Integrator capacitor, 1 x 2 units of 18.2 um
Vintegrator top_integrator 0 dc 0 ac 1
Xintegrator top_integrator bottom_integrator 0 dsc_cmim_w18u2_l18u2_r1_c2
Vsense_integrator bottom_integrator 0 0

* Small-signal run and figures
.control
ac lin 1 1k 1k

* Print the 2 x 2 array
let c_small_ff = mag(i(vsense_small)) / (2 * pi * real(frequency)) * 1e15
let error_pct = (c_small_ff * 1e-15 / mag(v(target_small)) - 1) * 100
print c_small_ff error_pct

* Print the hold capacitor
let c_hold_ff = mag(i(vsense_hold)) / (2 * pi * real(frequency)) * 1e15
let error_pct = (c_hold_ff * 1e-15 / mag(v(target_hold)) - 1) * 100
print c_hold_ff error_pct

* Print the integrator capacitor
let c_integrator_ff = mag(i(vsense_integrator)) / (2 * pi * real(frequency)) * 1e15
let error_pct = (c_integrator_ff * 1e-15 / mag(v(target_integrator)) - 1) * 100
print c_integrator_ff error_pct
.endc

.end
