* Bias block output current

* Bias block with its outputs held
Vbias vddb 0 {vdd}
.include bias_held.inc
.include transient.inc

* Operating point and figure
.control
op
let ib_na = i(vibp1) * 1e9
print ib_na

* Report what the injection switches still pass, in percent of the output
* current, so that the 1 % target can be read at every corner. The device
* probes name schematic instances.
let inj_pct = abs(@n.xbias.xms1.nsg13_hv_pmos[ids] + @n.xbias.xms2.nsg13_hv_pmos[ids]) / i(vibp1) * 100
print inj_pct

* Report the arming current that the recharge device must overpower, for
* the target of half of k I_B with k = 4 at ff and 100 C
let arm_na = @n.xbias.xma.nsg13_hv_nmos[ids] * 1e9
print arm_na
.endc
.end
