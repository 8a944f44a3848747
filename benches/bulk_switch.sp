Bulk switch of the 13-stage sense array

* Sources, set by the control section for each case
Vin vin 0 2.0
Vout vout 0 2.0
Vg vg 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vsel8 sel8 0 0
Vsel9 sel9 0 0
Vsel10 sel10 0 0
Vsel11 sel11 0 0
Vsel12 sel12 0 0
Vseln1 seln1 0 0
Vseln2 seln2 0 0
Vseln3 seln3 0 0
Vseln4 seln4 0 0
Vseln5 seln5 0 0
Vseln6 seln6 0 0
Vseln7 seln7 0 0
Vseln8 seln8 0 0
Vseln9 seln9 0 0
Vseln10 seln10 0 0
Vseln11 seln11 0 0
Vseln12 seln12 0 0

* 13-stage array
* The caller puts the models, the temperature and this cell's netlist in
* front of the deck, which is a characterisation and not a sign-off bench.
Xdut vin vout vg sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 0 well vin_s vout_s
+ dsc_sense_n13_w1u0_l4u0

* Newton iterations of op before gmin stepping, as in the sense_array bench
.option itl1=500

* Operating points and figures
* optran is off for the reason given in the sense_array bench. A failed op
* leaves a plot with empty vectors, so the section stops with an error and
* exit code 1 before it prints that case's figures.
.control
optran 1 1 1 0 10u 0
foreach supply 2v0 3v3
  strcmp other $supply 3v3
  if $other = 0
    let high = 3.3
  else
    let high = 2.0
  end
  foreach higher vin vout
    foreach select none all
      foreach gate vglow vghigh

        * Set the sense path
        setplot const
        strcmp other $higher vin
        if $other = 0
          alter vin dc = $&high
          let low = high - 0.5
          alter vout dc = $&low
        else
          alter vout dc = $&high
          let low = high - 0.5
          alter vin dc = $&low
        end

        * Set the selects and the gate
        strcmp other $select all
        let stage = 1
        while stage < 13
          if $other = 0
            alter vsel$&stage dc = $&high
            alter vseln$&stage dc = 0
          else
            alter vsel$&stage dc = 0
            alter vseln$&stage dc = $&high
          end
          let stage = stage + 1
        end
        strcmp other $gate vghigh
        if $other = 0
          alter vg dc = $&high
        else
          alter vg dc = 0
        end

        * Solve, and stop on a failed op
        op
        set solved = 0
        if length(v(well)) = 1
          set solved = 1
        end
        if $solved = 0
          echo Error: operating point failed at {$higher}_{$supply}_{$select}_{$gate}
          quit 1
        end

        * Work out the figures of this case
        * The case reads HIGHER_SUPPLY_SELECT_GATE, such as vout_3v3_all_vghigh.
        * forward is the largest bias of a P+ net of the array over the well.
        set case = {$higher}_{$supply}_{$select}_{$gate}
        let well_{$case}_v = v(well)
        let gap_{$case}_v = const.high - v(well)
        let bias = vector(19) * 0
        let bias[0] = v(vin) - v(well)
        let bias[1] = v(vout) - v(well)
        let bias[2] = v(vg) - v(well)
        let bias[3] = v(xdut.s0n1) - v(well)
        let bias[4] = v(xdut.s0n2) - v(well)
        let bias[5] = v(xdut.s0n3) - v(well)
        let bias[6] = v(xdut.s1n1) - v(well)
        let stage = 1
        while stage < 13
          let bias[stage + 6] = v(xdut.g$&stage) - v(well)
          let stage = stage + 1
        end
        let forward_{$case}_v = vecmax(bias)
        print well_{$case}_v gap_{$case}_v forward_{$case}_v
        destroy $curplot
      end
    end
  end
end
.endc

.end
