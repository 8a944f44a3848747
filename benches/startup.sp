* Bias block start-up

* Bias block with its outputs held
Vbias vddb 0 {vdd}
.include bias_held.inc
.include transient.inc

* Force the off state at the start of the run
* The .ic values hold these nodes through the whole operating point, so
* they override the running-state start values of the include there. REF,
* PD and ARM, the arming circuit's femtoampere nodes, keep the include's
* start values, which lead the first operating point to their level.
.ic v(vbp)={vdd} v(vcp)={vdd} v(vbn)=0 v(vcn)=0 v(xbias.x)={vdd}
+ v(xbias.nb)={vdd} v(xbias.nv)={vdd} v(xbias.na)=0 v(xbias.nw)=0

* Run and figures
.control
save all @n.xbias.xms1.nsg13_hv_pmos[ids] @n.xbias.xms2.nsg13_hv_pmos[ids]
tran 20u 25m
meas tran ib_end find i(vibp1) at=25m
let ib_na = ib_end * 1e9
print ib_na

* Take t_ms as the later of the 90 % crossing and a crossing of 0.45 nA,
* 90 % of the bias window's low end. A core that has not started never
* reaches that level, and the failed measure voids the run.
meas tran t_start when i(vibp1)=0.9*ib_end rise=1
meas tran t_floor when i(vibp1)=0.45n rise=1
let t_ms = (t_start + t_floor + abs(t_start - t_floor)) / 2 * 1e3
print t_ms
let injection = @n.xbias.xms1.nsg13_hv_pmos[ids] + @n.xbias.xms2.nsg13_hv_pmos[ids]
let inj_pct = abs(injection[length(injection) - 1]) / ib_end * 100
print inj_pct
.endc
.end
