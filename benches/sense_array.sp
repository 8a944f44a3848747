Sense array stage ratios

* Bias points
* Point A holds V_SG of every selected stage at 1.6 V. Point B is the gate
* voltage where the stages carry 15 nA per square.
.param vds = 20m
.param vsg_a = 1.6
.param density = 15n

* Stage weights
* Both arrays are built of units W 1.0 um by L 1.0 um. Stage 0 of the 4-stage
* array is 2 units in series (W/L 0.5), of the 13-stage array 4 units in
* series (W/L 0.25). Stage 1 has twice the W/L of stage 0.
.param wl0_n4 = 0.5
.param wl0_n13 = 0.25

* Newton iterations of op before gmin stepping
* The default of 100 failed at ss and -40 C before the well had its keeper.
.option itl1=500

* Values for the control section
.csparam supply = {vdd}
.csparam drop = {vds}
.csparam vg_a = {vdd - vsg_a}
.csparam target_n4 = {density * wl0_n4}
.csparam target_n13 = {density * wl0_n13}

* Well holders for the off-current run and the search for point B
* VG at VIN turns off the keeper too, and the well would then sag by a few
* millivolts and raise the off current it is meant to measure. In the
* search, VG passes within 0.4 V of VIN, where the keeper is off and the
* extracted 13-stage array's well floats up to 84 mV above VIN (ss_cold,
* VG 1.6 V), although no source of the deck lies above VIN. In these runs
* the resistors hold each well at VIN, as the keeper does at both points;
* in the measurements at points A and B they are 1e15 ohm, which is no path,
* and the printed well drops show where the keeper holds the well.
Rhold_n4 well_n4 vin_n4 1e15
Rhold_n13 well_n13 vin_n13 1e15

* 4-stage array, W 1.0 um, L 2.0 um
Vin_n4 vin_n4 0 {vdd}
Vout_n4 vout_n4 0 {vdd - vds}
Vg_n4 vg_n4 0 {vdd - vsg_a}
Vsel_n4_1 sel_n4_1 0 0
Vsel_n4_2 sel_n4_2 0 0
Vsel_n4_3 sel_n4_3 0 0
Vseln_n4_1 seln_n4_1 0 {vdd}
Vseln_n4_2 seln_n4_2 0 {vdd}
Vseln_n4_3 seln_n4_3 0 {vdd}
Xn4 vin_n4 vout_n4 vg_n4 sel_n4_1 sel_n4_2 sel_n4_3 seln_n4_1 seln_n4_2 seln_n4_3 0 well_n4
+ vin_s_n4 vout_s_n4 dsc_sense_n4_w1u0_l2u0

* 13-stage array, W 1.0 um, L 4.0 um
* The sense pins VIN_S and VOUT_S of both arrays are left open, so each
* reads the mesh at its own tap.
Vin_n13 vin_n13 0 {vdd}
Vout_n13 vout_n13 0 {vdd - vds}
Vg_n13 vg_n13 0 {vdd - vsg_a}
Vsel_n13_1 sel_n13_1 0 0
Vsel_n13_2 sel_n13_2 0 0
Vsel_n13_3 sel_n13_3 0 0
Vsel_n13_4 sel_n13_4 0 0
Vsel_n13_5 sel_n13_5 0 0
Vsel_n13_6 sel_n13_6 0 0
Vsel_n13_7 sel_n13_7 0 0
Vsel_n13_8 sel_n13_8 0 0
Vsel_n13_9 sel_n13_9 0 0
Vsel_n13_10 sel_n13_10 0 0
Vsel_n13_11 sel_n13_11 0 0
Vsel_n13_12 sel_n13_12 0 0
Vseln_n13_1 seln_n13_1 0 {vdd}
Vseln_n13_2 seln_n13_2 0 {vdd}
Vseln_n13_3 seln_n13_3 0 {vdd}
Vseln_n13_4 seln_n13_4 0 {vdd}
Vseln_n13_5 seln_n13_5 0 {vdd}
Vseln_n13_6 seln_n13_6 0 {vdd}
Vseln_n13_7 seln_n13_7 0 {vdd}
Vseln_n13_8 seln_n13_8 0 {vdd}
Vseln_n13_9 seln_n13_9 0 {vdd}
Vseln_n13_10 seln_n13_10 0 {vdd}
Vseln_n13_11 seln_n13_11 0 {vdd}
Vseln_n13_12 seln_n13_12 0 {vdd}
Xn13 vin_n13 vout_n13 vg_n13
+ sel_n13_1 sel_n13_2 sel_n13_3 sel_n13_4 sel_n13_5 sel_n13_6 sel_n13_7 sel_n13_8 sel_n13_9 sel_n13_10 sel_n13_11 sel_n13_12
+ seln_n13_1 seln_n13_2 seln_n13_3 seln_n13_4 seln_n13_5 seln_n13_6 seln_n13_7 seln_n13_8 seln_n13_9 seln_n13_10
+ seln_n13_11 seln_n13_12 0 well_n13 vin_s_n13 vout_s_n13 dsc_sense_n13_w1u0_l4u0

* Operating points and figures
* Turn off the transient fallback of op (optran, on by default in ngspice 45),
* whose short run can end far from the DC solution and still report success.
* A failed op still makes a new plot, with empty vectors, so after every op
* the section checks that the plot holds the VIN current and otherwise stops
* with an error and exit code 1 before any figure is printed.
* An op that reports a well above VIN, which no source in the deck can
* supply, stops the run in the same way.
* Results stay in the constant plot, and each op plot is destroyed once read.
.control
optran 1 1 1 0 10u 0
setplot const

let stages_n4 = 4
let stages_n13 = 13
let total_n4 = vector(26) * 0
let total_n13 = vector(26) * 0
let well_n4 = vector(2) * 0
let well_n13 = vector(2) * 0

* Find point B
* Stage 0 cannot be switched off by a select, so the current with no stage
* selected also holds the off current of every deselected stage. In the
* 13-stage array at ff and 100 C that is several nanoamperes, as much as the
* 3.75 nA that point B asks of stage 0. That off current is measured once
* with VG at VIN, where stage 0 is off as well, and taken from each current
* of the search, which leaves stage 0's own. Twelve halvings of the 1.6 V
* bracket leave the gate voltage within 0.2 mV of the point.
alter vg_n4 dc = $&supply
alter vg_n13 dc = $&supply
alter rhold_n4 = 1
alter rhold_n13 = 1
op
set solved = 0
if length(i(vout_n13)) = 1
  if v(well_n4) - v(vin_n4) < 1e-3
    if v(well_n13) - v(vin_n13) < 1e-3
      set solved = 1
    end
  end
end
if $solved = 0
  echo Error: operating point failed or left a well above VIN with every stage off
  quit 1
end
set run = $curplot
let off_here_n4 = i(vout_n4)
let off_here_n13 = i(vout_n13)
setplot const
let off_n4 = {$run}.off_here_n4
let off_n13 = {$run}.off_here_n13
destroy $run
let low_n4 = vg_a
let high_n4 = supply
let low_n13 = vg_a
let high_n13 = supply
let step = 0
while step < 12
  let middle_n4 = (low_n4 + high_n4) / 2
  let middle_n13 = (low_n13 + high_n13) / 2
  alter vg_n4 dc = $&middle_n4
  alter vg_n13 dc = $&middle_n13

  * Run with no stage selected
  op
  set solved = 0
  if length(i(vout_n13)) = 1
    if v(well_n4) - v(vin_n4) < 1e-3
      if v(well_n13) - v(vin_n13) < 1e-3
        set solved = 1
      end
    end
  end
  if $solved = 0
    echo Error: operating point failed or left a well above VIN in the search for point B
    quit 1
  end
  set run = $curplot
  let here_n4 = i(vout_n4)
  let here_n13 = i(vout_n13)

  * Move each bracket to the side that holds the target
  setplot const
  let stage0_n4 = {$run}.here_n4 - off_n4
  let stage0_n13 = {$run}.here_n13 - off_n13
  if stage0_n4 > target_n4
    let low_n4 = middle_n4
  else
    let high_n4 = middle_n4
  end
  if stage0_n13 > target_n13
    let low_n13 = middle_n13
  else
    let high_n13 = middle_n13
  end
  destroy $run
  let step = step + 1
end
let vg_b_n4 = (low_n4 + high_n4) / 2
let vg_b_n13 = (low_n13 + high_n13) / 2
alter rhold_n4 = 1e15
alter rhold_n13 = 1e15

* Measure every stage at both points
* Index point * 13 + stage of total holds the VIN current with that stage
* selected, stage 0 standing for no stage selected.
let point = 0
while point < 2
  if point = 0
    alter vg_n4 dc = $&vg_a
    alter vg_n13 dc = $&vg_a
  else
    alter vg_n4 dc = $&vg_b_n4
    alter vg_n13 dc = $&vg_b_n13
  end
  let stage = 0
  while stage < 13

    * Select this stage in each array that has it
    if stage > 0
      alter vsel_n13_$&stage dc = $&supply
      alter vseln_n13_$&stage dc = 0
      if stage < 4
        alter vsel_n4_$&stage dc = $&supply
        alter vseln_n4_$&stage dc = 0
      end
    end
    op
    set solved = 0
    if length(i(vout_n13)) = 1
      if v(well_n4) - v(vin_n4) < 1e-3
        if v(well_n13) - v(vin_n13) < 1e-3
          set solved = 1
        end
      end
    end
    if $solved = 0
      echo Error: operating point failed or left a well above VIN in the stage measurement
      quit 1
    end
    set run = $curplot
    let here_n4 = i(vout_n4)
    let here_n13 = i(vout_n13)
    let drop_n4 = v(vin_n4) - v(well_n4)
    let drop_n13 = v(vin_n13) - v(well_n13)
    let gate_n4 = v(vg_n4)
    let gate_n13 = v(vg_n13)

    * Keep the current, the well with no stage selected, and VG at point B
    setplot const
    let index = point * 13 + stage
    let total_n4[index] = {$run}.here_n4
    let total_n13[index] = {$run}.here_n13
    if stage = 0
      let well_n4[point] = {$run}.drop_n4
      let well_n13[point] = {$run}.drop_n13
    end
    if point = 1
      let vg_b_n4 = {$run}.gate_n4
      let vg_b_n13 = {$run}.gate_n13
    end
    destroy $run

    * Deselect it again
    if stage > 0
      alter vsel_n13_$&stage dc = 0
      alter vseln_n13_$&stage dc = $&supply
      if stage < 4
        alter vsel_n4_$&stage dc = 0
        alter vseln_n4_$&stage dc = $&supply
      end
    end
    let stage = stage + 1
  end
  let point = point + 1
end

* Measure the wiring drop with every stage on
* VG at VSS and every stage selected put the array deep in its linear
* region, where the drop of the wiring follows the current in proportion. A
* first run at 20 mV finds the current, a second moves VOUT so that about
* 1 mA flows, and the drop between the main pins and the sense pins is
* scaled to exactly 1 mA. The sense pins carry no current here.
let wiring_target = 1m
alter vg_n4 dc = 0
alter vg_n13 dc = 0
let stage = 1
while stage < 13
  alter vsel_n13_$&stage dc = $&supply
  alter vseln_n13_$&stage dc = 0
  if stage < 4
    alter vsel_n4_$&stage dc = $&supply
    alter vseln_n4_$&stage dc = 0
  end
  let stage = stage + 1
end
let pass = 0
let drive_n4 = drop
let drive_n13 = drop
while pass < 2
  let vout_set_n4 = supply - drive_n4
  let vout_set_n13 = supply - drive_n13
  alter vout_n4 dc = $&vout_set_n4
  alter vout_n13 dc = $&vout_set_n13
  op
  if length(i(vout_n13)) = 0
    echo Error: operating point failed in the wiring measurement
    quit 1
  end
  set run = $curplot
  let here_n4 = i(vout_n4)
  let here_n13 = i(vout_n13)
  let pins_n4 = v(vin_n4) - v(vout_n4) - v(vin_s_n4) + v(vout_s_n4)
  let pins_n13 = v(vin_n13) - v(vout_n13) - v(vin_s_n13) + v(vout_s_n13)
  setplot const
  let current_n4 = {$run}.here_n4
  let current_n13 = {$run}.here_n13
  let drop_n4 = {$run}.pins_n4
  let drop_n13 = {$run}.pins_n13
  destroy $run
  if current_n4 <= 0
    echo Error: no current flows through the 4-stage array in the wiring measurement
    quit 1
  end
  if current_n13 <= 0
    echo Error: no current flows through the 13-stage array in the wiring measurement
    quit 1
  end
  let drive_n4 = drive_n4 * wiring_target / current_n4
  let drive_n13 = drive_n13 * wiring_target / current_n13
  let pass = pass + 1
end
let wiring_n4 = drop_n4 * wiring_target / current_n4
let wiring_n13 = drop_n13 * wiring_target / current_n13

* Restore the ratio runs' state: no stage selected, VOUT 20 mV below VIN
let vout_set_n4 = supply - drop
alter vout_n4 dc = $&vout_set_n4
alter vout_n13 dc = $&vout_set_n4
let stage = 1
while stage < 13
  alter vsel_n13_$&stage dc = 0
  alter vseln_n13_$&stage dc = $&supply
  if stage < 4
    alter vsel_n4_$&stage dc = 0
    alter vseln_n4_$&stage dc = $&supply
  end
  let stage = stage + 1
end

* Work out and print the figures of each array
foreach cell n4 n13
  let count = stages_{$cell}
  let error_a = 0
  let error_b = 0
  let worst = 0
  let worst_stage = 0
  let point = 0
  while point < 2
    let base = point * 13
    let stage = 0
    while stage < count - 1

      * Take the currents of stages k and k + 1
      * Stage 0's own current leaves out the off current of the others.
      if stage = 0
        let lower = total_{$cell}[base] - off_{$cell}
      else
        let lower = total_{$cell}[base + stage] - total_{$cell}[base]
      end
      let upper = total_{$cell}[base + stage + 1] - total_{$cell}[base]
      let error = (upper / lower / 2 - 1) * 100

      * Keep the largest magnitude at this point and overall
      if point = 0
        if abs(error) > abs(error_a)
          let error_a = error
        end
      else
        if abs(error) > abs(error_b)
          let error_b = error
        end
      end
      if abs(error) > abs(worst)
        let worst = error
        let worst_stage = stage
      end
      let stage = stage + 1
    end
    let point = point + 1
  end

  * Print this array
  * worst_stage is k of the worst pair k, k + 1. The well drop is
  * V(VIN) - V(WELL) with no stage selected.
  let vg_b_{$cell}_v = vg_b_{$cell}
  let well_drop_a_{$cell}_mv = well_{$cell}[0] * 1000
  let well_drop_b_{$cell}_mv = well_{$cell}[1] * 1000
  let worst_a_{$cell}_pct = error_a
  let worst_b_{$cell}_pct = error_b
  let worst_stage_{$cell} = worst_stage
  let ratio_error_pct = worst
  let wiring_current_{$cell}_ma = current_{$cell} * 1000
  let wiring_{$cell}_mv = wiring_{$cell} * 1000
  let wiring_mv = wiring_{$cell}_mv
  print vg_b_{$cell}_v well_drop_a_{$cell}_mv well_drop_b_{$cell}_mv
  print worst_a_{$cell}_pct worst_b_{$cell}_pct worst_stage_{$cell} ratio_error_pct
  print wiring_current_{$cell}_ma wiring_{$cell}_mv wiring_mv
end
.endc

.end
