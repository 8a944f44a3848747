* Bias block output current

Vdd vdd 0 {vdd}
Vibp1 ibp1 0 0.5
Vibp4 ibp4 0 0.5
Vibn1 ibn1 0 {vdd - 0.5}
Vibn4 ibn4 0 {vdd - 0.5}
Xdut vdd 0 ibp1 ibp4 ibn1 ibn4 vbp vbn vcp vcn dsc_bias
.nodeset v(vbp)={vdd - 0.6} v(vbn)=0.5 v(vcn)=1.15 v(vcp)={vdd - 1.55} v(xdut.x)={vdd}
+ v(xdut.ref)={vdd - 0.3} v(xdut.pd)={vdd - 0.015} v(xdut.arm)=0.35 v(xdut.nb)={vdd - 0.65}
+ v(xdut.na)=0.53 v(xdut.nw)=0.5 v(xdut.nv)={vdd - 0.6}

* Operating point and figure
* Turn off the transient fallback of op (optran, on by default in ngspice 45),
* whose short run can end far from the DC solution and still report success.
.control
optran 1 1 1 0 10u 0
op
let ib_na = i(vibp1) * 1e9
print ib_na

* Report what the injection switches still pass, in percent of the output
* current, so that the 1 % target can be read at every corner. The device
* probes name schematic instances.
let inj_pct = abs(@n.xdut.xms1.nsg13_hv_pmos[ids] + @n.xdut.xms2.nsg13_hv_pmos[ids]) / i(vibp1) * 100
print inj_pct

* Report the arming current that the recharge device must overpower, for
* the target of half of k I_B with k = 4 at ff and 100 C
let arm_na = @n.xdut.xma.nsg13_hv_nmos[ids] * 1e9
print arm_na
.endc
.end
