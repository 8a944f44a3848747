Resistance of the rhigh serpentines

.include rhigh_targets.inc

* Targets
* Each target rides on a source of its own, since the control language
* cannot read a .param. The sources drive nothing.
Vtarget_short target_short 0 {target_dsc_rhigh_w0u5_l10u0_b0}
Vtarget_bends target_bends 0 {target_dsc_rhigh_w1u0_l20u0_b5}
Vtarget_bias target_bias 0 {target_dsc_rhigh_w0u5_l99u73_b112}

* Straight resistor, w 0.5 um, l 10 um
Vshort drive_short 0 1
Xshort drive_short 0 0 dsc_rhigh_w0u5_l10u0_b0

* Serpentine, w 1.0 um, six segments of 20 um
Vbends drive_bends 0 1
Xbends drive_bends 0 0 dsc_rhigh_w1u0_l20u0_b5

* Bias resistor of the sensor, w 0.5 um, 113 segments of 99.73 um
Vbias drive_bias 0 1
Xbias drive_bias 0 0 dsc_rhigh_w0u5_l99u73_b112

* Operating point and figures
.control
op

* Print the straight resistor
let r_short_ohm = v(drive_short) / -i(vshort)
let error_pct = (r_short_ohm / v(target_short) - 1) * 100
print r_short_ohm error_pct

* Print the serpentine
let r_bends_ohm = v(drive_bends) / -i(vbends)
let error_pct = (r_bends_ohm / v(target_bends) - 1) * 100
print r_bends_ohm error_pct

* Print the bias resistor
let r_bias_ohm = v(drive_bias) / -i(vbias)
let error_pct = (r_bias_ohm / v(target_bias) - 1) * 100
print r_bias_ohm error_pct
.endc

.end
