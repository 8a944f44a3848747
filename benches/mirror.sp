Mirror ratio over the output range

* Bias point
* Each reference unit (W/L 2 um / 10 um for NMOS, 2 um / 2 um for PMOS)
* carries 1 nA, the sensor's bias current I_B, so the mirrors run in weak
* inversion as in the bias network. The reference's gate-source voltage is
* then 0.28 V (ff, 100 C) to 0.64 V (PMOS, ss, -40 C).
.param unit_current = 1n

* Supply and output drop
* The limits give the mirror row no supply table, so the control section
* sets VDD to 2.0 V and then 3.3 V itself. The corner's {vdd} is only the
* source's value before the first sweep. drop is the output's distance from
* the mirror's rail, which the sweeps step.
Vsupply vdd 0 {vdd}
Vdrop drop 0 0.5
Erail rail vdd drop 0 -1

* NMOS mirror at 1:1, two units each
Vin_n2_2 vdd feed_n2_2 0
Iin_n2_2 feed_n2_2 in_n2_2 {2 * unit_current}
Xn2_2 in_n2_2 out_n2_2 0 0 dsc_nmirror_w1u0_l10u0_r2_o2_d1
Vout_n2_2 drop out_n2_2 0

* NMOS mirror at 1:4
Vin_n1_4 vdd feed_n1_4 0
Iin_n1_4 feed_n1_4 in_n1_4 {1 * unit_current}
Xn1_4 in_n1_4 out_n1_4 0 0 dsc_nmirror_w1u0_l10u0_r1_o4_d1
Vout_n1_4 drop out_n1_4 0

* PMOS mirror at 1:1, source and well at the supply
Vin_p2_2 sink_p2_2 0 0
Iin_p2_2 in_p2_2 sink_p2_2 {2 * unit_current}
Xp2_2 in_p2_2 out_p2_2 vdd vdd dsc_pmirror_w1u0_l2u0_r2_o2_d1
Vout_p2_2 out_p2_2 rail 0

* PMOS mirror at 1:4
Vin_p1_4 sink_p1_4 0 0
Iin_p1_4 in_p1_4 sink_p1_4 {1 * unit_current}
Xp1_4 in_p1_4 out_p1_4 vdd vdd dsc_pmirror_w1u0_l2u0_r1_o4_d1
Vout_p1_4 out_p1_4 rail 0

* Sweeps and figures
* Turn off the transient fallback of op (optran, on by default in ngspice 45)
* with a step of 0 and keep Newton, gmin and source stepping. At these
* currents its short run can end far from the DC solution and still report
* success.
* worst() gives the element of largest magnitude with its sign, the larger
* one where a positive and a negative element tie.
* A sweep that fails or stops short leaves fewer points than its range
* holds, and the section then stops with an error and exit code 1 before
* any figure is printed. Results stay in the constant plot, and each sweep
* plot is destroyed once read.
.control
optran 1 1 1 0 10u 0
define worst(error) (abs(vecmax(error)) ge abs(vecmin(error))) * vecmax(error) + (abs(vecmax(error)) lt abs(vecmin(error))) * vecmin(error)
setplot const
let sweep_points = vector(2)
let sweep_points[0] = 11
let sweep_points[1] = 24
let worst_n2_2 = vector(2) * 0
let worst_n1_4 = vector(2) * 0
let worst_p2_2 = vector(2) * 0
let worst_p1_4 = vector(2) * 0
let index = 0

* Sweep the output at each supply
foreach supply 2.0 3.3
  alter vsupply dc = $supply
  let drop_end = $supply / 2
  dc vdrop 0.5 $&drop_end 0.05
  if length(v(drop)) ne sweep_points[index]
    echo Error: the output sweep at VDD $supply V stopped short
    quit 1
  end
  set run = $curplot
  let error_n2_2 = (i(vout_n2_2) / (i(vin_n2_2) * 2 / 2) - 1) * 100
  let error_n1_4 = (i(vout_n1_4) / (i(vin_n1_4) * 4 / 1) - 1) * 100
  let error_p2_2 = (i(vout_p2_2) / (i(vin_p2_2) * 2 / 2) - 1) * 100
  let error_p1_4 = (i(vout_p1_4) / (i(vin_p1_4) * 4 / 1) - 1) * 100
  let reference_n2_2 = v(in_n2_2)[0]
  let reference_n1_4 = v(in_n1_4)[0]
  let reference_p2_2 = v(vdd)[0] - v(in_p2_2)[0]
  let reference_p1_4 = v(vdd)[0] - v(in_p1_4)[0]

  * Keep the worst error of each mirror
  setplot const
  let worst_n2_2[index] = worst({$run}.error_n2_2)
  let worst_n1_4[index] = worst({$run}.error_n1_4)
  let worst_p2_2[index] = worst({$run}.error_p2_2)
  let worst_p1_4[index] = worst({$run}.error_p1_4)
  let vgs_n2_2_v = {$run}.reference_n2_2
  let vgs_n1_4_v = {$run}.reference_n1_4
  let vgs_p2_2_v = {$run}.reference_p2_2
  let vgs_p1_4_v = {$run}.reference_p1_4
  destroy $run
  let index = index + 1
end

* Print the NMOS mirror at 1:1
let worst_2v0_pct = worst_n2_2[0]
let worst_3v3_pct = worst_n2_2[1]
let ratio_error_pct = worst(worst_n2_2)
print vgs_n2_2_v worst_2v0_pct worst_3v3_pct ratio_error_pct

* Print the NMOS mirror at 1:4
let worst_2v0_pct = worst_n1_4[0]
let worst_3v3_pct = worst_n1_4[1]
let ratio_error_pct = worst(worst_n1_4)
print vgs_n1_4_v worst_2v0_pct worst_3v3_pct ratio_error_pct

* Print the PMOS mirror at 1:1
let worst_2v0_pct = worst_p2_2[0]
let worst_3v3_pct = worst_p2_2[1]
let ratio_error_pct = worst(worst_p2_2)
print vgs_p2_2_v worst_2v0_pct worst_3v3_pct ratio_error_pct

* Print the PMOS mirror at 1:4
let worst_2v0_pct = worst_p1_4[0]
let worst_3v3_pct = worst_p1_4[1]
let ratio_error_pct = worst(worst_p1_4)
print vgs_p1_4_v worst_2v0_pct worst_3v3_pct ratio_error_pct
.endc

.end
