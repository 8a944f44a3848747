* Bias block start-up

Vdd vdd 0 {vdd}
Vibp1 ibp1 0 0.5
Vibp4 ibp4 0 0.5
Vibn1 ibn1 0 {vdd - 0.5}
Vibn4 ibn4 0 {vdd - 0.5}
Xdut vdd 0 ibp1 ibp4 ibn1 ibn4 vbp vbn vcp vcn dsc_bias

* Force the off state at the start of the run
.ic v(vbp)={vdd} v(vcp)={vdd} v(vbn)=0 v(vcn)=0 v(xdut.x)={vdd}
+ v(xdut.nb)={vdd} v(xdut.nv)={vdd} v(xdut.na)=0 v(xdut.nw)=0

* Lead the arming circuit's femtoampere nodes to their level, which the
* forced state leaves alone, so the first operating point converges
.nodeset v(xdut.ref)={vdd - 0.35} v(xdut.pd)={vdd - 0.015} v(xdut.arm)=0.42

* Turn off the transient fallback of op (optran, on by default in ngspice
* 45). It can start the run from a state other than the forced one and
* still report success.
.control
optran 1 1 1 0 10u 0
save all @n.xdut.xms1.nsg13_hv_pmos[ids] @n.xdut.xms2.nsg13_hv_pmos[ids]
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
let injection = @n.xdut.xms1.nsg13_hv_pmos[ids] + @n.xdut.xms2.nsg13_hv_pmos[ids]
let inj_pct = abs(injection[length(injection) - 1]) / ib_end * 100
print inj_pct
.endc
.end
