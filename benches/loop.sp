Sense loop settling, slew and phase margin

* Landing codes c_lo and c_hi of the run's temperature and supply
.include loop_landings.inc

* Run parameters
* code is the pinned stage code, iload the sensed current and rise the
* current step at step_time. hold holds VG at vg_start through the start
* switches until hold_end. The guesses are start values for the operating
* point, which the control section takes from a settled run.
.param code = 7 iload = 1u rise = 0.1 step_time = 1 hold = 1 vg_start = 0.5 hold_end = 2u
.param vg_guess = 0.5 x_guess = 0.5 y_guess = 1.5 vin_guess = 2.0
.param vg_guess_probe = 0.5 x_guess_probe = 0.5 y_guess_probe = 1.5 vin_guess_probe = 2.0
.param bias_vbp_guess = 1 bias_vbn_guess = 1 bias_vcp_guess = 1 bias_vcn_guess = 1 bias_x_guess = 1 bias_ref_guess = 1 bias_pd_guess = 1 bias_arm_guess = 1 bias_nb_guess = 1 bias_na_guess = 1 bias_nw_guess = 1 bias_nv_guess = 1 well_guess = 1
.param bias_vbp_guess_probe = 1 bias_vbn_guess_probe = 1 bias_vcp_guess_probe = 1 bias_vcn_guess_probe = 1 bias_x_guess_probe = 1 bias_ref_guess_probe = 1 bias_pd_guess_probe = 1 bias_arm_guess_probe = 1 bias_nb_guess_probe = 1 bias_na_guess_probe = 1 bias_nw_guess_probe = 1 bias_nv_guess_probe = 1 well_guess_probe = 1
.param settled = 0
.csparam vdd = {vdd}

* Stage code
Vsel1 sel1 0 {code >= 1 ? vdd : 0}
Vseln1 seln1 0 {code >= 1 ? 0 : vdd}
Vsel2 sel2 0 {code >= 2 ? vdd : 0}
Vseln2 seln2 0 {code >= 2 ? 0 : vdd}
Vsel3 sel3 0 {code >= 3 ? vdd : 0}
Vseln3 seln3 0 {code >= 3 ? 0 : vdd}
Vsel4 sel4 0 {code >= 4 ? vdd : 0}
Vseln4 seln4 0 {code >= 4 ? 0 : vdd}
Vsel5 sel5 0 {code >= 5 ? vdd : 0}
Vseln5 seln5 0 {code >= 5 ? 0 : vdd}
Vsel6 sel6 0 {code >= 6 ? vdd : 0}
Vseln6 seln6 0 {code >= 6 ? 0 : vdd}
Vsel7 sel7 0 {code >= 7 ? vdd : 0}
Vseln7 seln7 0 {code >= 7 ? 0 : vdd}
Vsel8 sel8 0 {code >= 8 ? vdd : 0}
Vseln8 seln8 0 {code >= 8 ? 0 : vdd}
Vsel9 sel9 0 {code >= 9 ? vdd : 0}
Vseln9 seln9 0 {code >= 9 ? 0 : vdd}
Vsel10 sel10 0 {code >= 10 ? vdd : 0}
Vseln10 seln10 0 {code >= 10 ? 0 : vdd}
Vsel11 sel11 0 {code >= 11 ? vdd : 0}
Vseln11 seln11 0 {code >= 11 ? 0 : vdd}
Vsel12 sel12 0 {code >= 12 ? vdd : 0}
Vseln12 seln12 0 {code >= 12 ? 0 : vdd}

* Front end, as the sensor places it
* The pump drives the current into VIN, VDD is tied to VIN through a 0 V
* source, and the battery holds VOUT 20 mV below the corner's supply.
Ipump 0 vin DC {iload} PWL(0 {iload} {step_time} {iload} {step_time + 1u} {iload * (1 + rise)})
Vtie vin vdd 0
Vbattery vout 0 {vdd - 0.02}
Xdut vin vout vdd 0 vg sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 dsc_frontend

* Same blocks wired as in the front end, with Tian's probe in the VG wire
* The front end joins the amplifier's output and the array's gate inside,
* so the loop gain is taken on a copy of its three blocks. Vprobe and
* Iprobe carry no DC, so the copy's operating point is the front end's.
Ipump_probe 0 vin_probe DC {iload}
Vtie_probe vin_probe vdd_probe 0
Vbattery_probe vout_probe 0 {vdd - 0.02}
Xbias_probe vdd_probe 0 ibp1_probe ibp4_probe ibn1_probe ibn4_probe vbp_probe vbn_probe vcp_probe vcn_probe dsc_bias
Xamplifier_probe vdd_probe 0 vin_s_probe vout_s_probe vbn_probe vbp_probe vga_probe dsc_amplifier
Vprobe vg_probe vga_probe DC 0 AC 0
Iprobe 0 vg_probe DC 0 AC 0
Xarray_probe vin_probe vout_probe vg_probe sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 0 well_probe vin_s_probe vout_s_probe dsc_sense_array

* Start switches
* Each holds VG at vg_start until hold_end, so a run starts from a state whose
* operating point converges. With hold = 0 both stay open (1e15 ohm).
Vstart start 0 {vg_start}
Vhold hold_control 0 PWL(0 {hold} {hold_end} {hold} {hold_end + 1u} 0)
Shold vg start hold_control 0 start_switch
Shold_probe vg_probe start hold_control 0 start_switch
.model start_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* Start values
* The bias nodes take the bias bench's values. VG, the amplifier's high-gain
* node X, its diode node Y and VIN take those of a settled run, since the
* closed loop's operating point does not converge from farther away at ss
* and -40 C.
.nodeset v(xdut.vbp)={settled ? bias_vbp_guess : vdd - 0.6} v(xdut.vbn)={settled ? bias_vbn_guess : 0.5}
+ v(xdut.vcp)={settled ? bias_vcp_guess : vdd - 1.55} v(xdut.vcn)={settled ? bias_vcn_guess : 1.15}
+ v(xdut.xbias.x)={settled ? bias_x_guess : vdd} v(xdut.xbias.ref)={settled ? bias_ref_guess : vdd - 0.35}
+ v(xdut.xbias.pd)={settled ? bias_pd_guess : vdd - 0.015} v(xdut.xbias.arm)={settled ? bias_arm_guess : 0.42}
+ v(xdut.xbias.nb)={settled ? bias_nb_guess : vdd - 0.65} v(xdut.xbias.na)={settled ? bias_na_guess : 0.53}
+ v(xdut.xbias.nw)={settled ? bias_nw_guess : 0.5} v(xdut.xbias.nv)={settled ? bias_nv_guess : vdd - 0.6}
+ v(vg)={vg_guess} v(xdut.xamplifier.x)={x_guess} v(xdut.xamplifier.y)={y_guess} v(vin)={vin_guess}
+ v(xdut.well)={settled ? well_guess : vdd} v(vbp_probe)={settled ? bias_vbp_guess_probe : vdd - 0.6}
+ v(vbn_probe)={settled ? bias_vbn_guess_probe : 0.5} v(vcp_probe)={settled ? bias_vcp_guess_probe : vdd - 1.55}
+ v(vcn_probe)={settled ? bias_vcn_guess_probe : 1.15} v(xbias_probe.x)={settled ? bias_x_guess_probe : vdd}
+ v(xbias_probe.ref)={settled ? bias_ref_guess_probe : vdd - 0.35}
+ v(xbias_probe.pd)={settled ? bias_pd_guess_probe : vdd - 0.015}
+ v(xbias_probe.arm)={settled ? bias_arm_guess_probe : 0.42}
+ v(xbias_probe.nb)={settled ? bias_nb_guess_probe : vdd - 0.65} v(xbias_probe.na)={settled ? bias_na_guess_probe : 0.53}
+ v(xbias_probe.nw)={settled ? bias_nw_guess_probe : 0.5} v(xbias_probe.nv)={settled ? bias_nv_guess_probe : vdd - 0.6}
+ v(vg_probe)={vg_guess_probe} v(xamplifier_probe.x)={x_guess_probe} v(xamplifier_probe.y)={y_guess_probe}
+ v(vin_probe)={vin_guess_probe} v(well_probe)={settled ? well_guess_probe : vdd}
* Newton iterations of op before gmin stepping
.option itl1=500

* Both landings, then the slew
* Turn off the transient fallback of op (optran, on by default in ngspice 45),
* whose short run can end far from the DC solution and still report success.
* Vectors that outlive an analysis live in the const plot.
.control
optran 1 1 1 0 10u 0
setplot const
let settle_us = 0
let pm_deg = 360
let index = 0
let start_value = 0

foreach code_value $&landing_low $&landing_high
  setplot const
  if index = 0
    let start_value = landing_low_vg
  else
    let start_value = landing_high_vg
  end
  alterparam code = $code_value
  alterparam vg_start = $&start_value
  alterparam hold = 1
  alterparam step_time = 1
  reset

  * Settle both loops from the held start
  tran 1u 1.5m
  let last = length(v(vg)) - 1
  let vg_end = v(vg)[last]
  let x_end = v(xdut.xamplifier.x)[last]
  let y_end = v(xdut.xamplifier.y)[last]
  let vin_end = v(vin)[last]
  let vg_end_probe = v(vg_probe)[last]
  let x_end_probe = v(xamplifier_probe.x)[last]
  let y_end_probe = v(xamplifier_probe.y)[last]
  let vin_end_probe = v(vin_probe)[last]
  set vg_end = "$&vg_end"
  set x_end = "$&x_end"
  set y_end = "$&y_end"
  set vin_end = "$&vin_end"
  set vg_end_probe = "$&vg_end_probe"
  set x_end_probe = "$&x_end_probe"
  set y_end_probe = "$&y_end_probe"
  set vin_end_probe = "$&vin_end_probe"
  alterparam vg_guess = $vg_end
  alterparam x_guess = $x_end
  alterparam y_guess = $y_end
  alterparam vin_guess = $vin_end
  alterparam vg_guess_probe = $vg_end_probe
  alterparam x_guess_probe = $x_end_probe
  alterparam y_guess_probe = $y_end_probe
  alterparam vin_guess_probe = $vin_end_probe
  let value = v(xdut.vbp)[last]
  set value = "$&value"
  alterparam bias_vbp_guess = $value
  let value = v(xdut.vbn)[last]
  set value = "$&value"
  alterparam bias_vbn_guess = $value
  let value = v(xdut.vcp)[last]
  set value = "$&value"
  alterparam bias_vcp_guess = $value
  let value = v(xdut.vcn)[last]
  set value = "$&value"
  alterparam bias_vcn_guess = $value
  let value = v(xdut.xbias.x)[last]
  set value = "$&value"
  alterparam bias_x_guess = $value
  let value = v(xdut.xbias.ref)[last]
  set value = "$&value"
  alterparam bias_ref_guess = $value
  let value = v(xdut.xbias.pd)[last]
  set value = "$&value"
  alterparam bias_pd_guess = $value
  let value = v(xdut.xbias.arm)[last]
  set value = "$&value"
  alterparam bias_arm_guess = $value
  let value = v(xdut.xbias.nb)[last]
  set value = "$&value"
  alterparam bias_nb_guess = $value
  let value = v(xdut.xbias.na)[last]
  set value = "$&value"
  alterparam bias_na_guess = $value
  let value = v(xdut.xbias.nw)[last]
  set value = "$&value"
  alterparam bias_nw_guess = $value
  let value = v(xdut.xbias.nv)[last]
  set value = "$&value"
  alterparam bias_nv_guess = $value
  let value = v(xdut.well)[last]
  set value = "$&value"
  alterparam well_guess = $value
  let value = v(vbp_probe)[last]
  set value = "$&value"
  alterparam bias_vbp_guess_probe = $value
  let value = v(vbn_probe)[last]
  set value = "$&value"
  alterparam bias_vbn_guess_probe = $value
  let value = v(vcp_probe)[last]
  set value = "$&value"
  alterparam bias_vcp_guess_probe = $value
  let value = v(vcn_probe)[last]
  set value = "$&value"
  alterparam bias_vcn_guess_probe = $value
  let value = v(xbias_probe.x)[last]
  set value = "$&value"
  alterparam bias_x_guess_probe = $value
  let value = v(xbias_probe.ref)[last]
  set value = "$&value"
  alterparam bias_ref_guess_probe = $value
  let value = v(xbias_probe.pd)[last]
  set value = "$&value"
  alterparam bias_pd_guess_probe = $value
  let value = v(xbias_probe.arm)[last]
  set value = "$&value"
  alterparam bias_arm_guess_probe = $value
  let value = v(xbias_probe.nb)[last]
  set value = "$&value"
  alterparam bias_nb_guess_probe = $value
  let value = v(xbias_probe.na)[last]
  set value = "$&value"
  alterparam bias_na_guess_probe = $value
  let value = v(xbias_probe.nw)[last]
  set value = "$&value"
  alterparam bias_nw_guess_probe = $value
  let value = v(xbias_probe.nv)[last]
  set value = "$&value"
  alterparam bias_nv_guess_probe = $value
  let value = v(well_probe)[last]
  set value = "$&value"
  alterparam well_guess_probe = $value
  alterparam settled = 1
  alterparam hold = 0
  reset

  * Regulated drop and VG of the front end
  op
  let drop = (v(vin) - v(vout)) * 1000
  set drop = "$&drop"
  set vg_regulated = "$&v(vg)"
  setplot const
  if index = 0
    let code_low = $code_value
    let drop_low_mv = $drop
    let vg_low = $vg_regulated
    print code_low drop_low_mv vg_low
  else
    let code_high = $code_value
    let drop_high_mv = $drop
    let vg_high = $vg_regulated
    print code_high drop_high_mv vg_high
  end

  * Loop gain by Tian's method, a voltage and a current injection
  alter vprobe acmag = 1
  ac dec 20 1 10Meg
  let voltage_ratio = -v(vga_probe) / v(vg_probe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 10Meg
  let current_ratio = i(vprobe) / (1 - i(vprobe))
  if index = 0
    let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
  else
    let loop_gain = (ac3.voltage_ratio * current_ratio - 1) / (ac3.voltage_ratio + current_ratio + 2)
  end
  let loop_gain_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac crossover when loop_gain_db = 0 fall=1
  meas ac crossover_phase find loop_phase when loop_gain_db = 0 fall=1
  let margin = 180 + crossover_phase
  set margin = "$&margin"
  alter iprobe acmag = 0

  * Step of the sensed current at 100 us
  alterparam step_time = 100u
  reset
  tran 1u 1.1m
  let final = v(vg)[length(v(vg)) - 1]
  meas tran before find v(vg) at=99u
  let band = 0.1 * abs(final - before)
  let outside = abs(v(vg) - final) - band
  meas tran leaves when outside = 0 cross=last
  let settle = (leaves - 100u) * 1e6
  set settle = "$&settle"
  setplot const
  if $settle > settle_us
    let settle_us = $settle
  end
  if $margin < pm_deg
    let pm_deg = $margin
  end
  let index = index + 1
end

* Slew from VSS at 100 nA with code 12, VG released at 10 us
setplot const
alterparam code = 12
alterparam iload = 100n
alterparam vg_start = 0
alterparam hold = 1
alterparam hold_end = 10u
alterparam step_time = 1
reset
tran 2u 3m
meas tran enters when v(vg) = $&const.landing_threshold rise=1
let slew = (enters - 10u) * 1000
set slew = "$&slew"
setplot const
let slew_ms = $slew
print settle_us
print slew_ms
print pm_deg
.endc
.end
