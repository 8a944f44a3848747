Input amplifier built-in offset

* Open loop as in the thesis's Figure 6.5 set-up
* VIN_S is held at VDD and VOUT_S is swept upwards, from 60 mV below VDD to
* 30 mV above it, so an amplifier without offset or with a negative one still
* gives a figure. vos_mv is VIN_S - VOUT_S where VG crosses VDD/2 on its way
* up. The bias block has its own supply, so idd_na is what the amplifier
* alone draws from VDD, VIN_S and VOUT_S there.
.param sweep_below = 60m sweep_above = 30m
.csparam supply = {vdd}
.csparam sweep_start = {vdd - sweep_below}
.csparam sweep_stop = {vdd + sweep_above}

* Bias block with its outputs held, as in the bias bench
Vbias vddb 0 {vdd}
.include bias_held.inc
.include transient.inc

* Amplifier with its inputs on sources
Vdd vdd 0 {vdd}
Vin vin_s 0 {vdd}
Vout vout_s 0 {vdd - sweep_below}
Xdut vdd 0 vin_s vout_s vbn vbp vg dsc_amplifier

* Sweep and figures
* The first sweep finds the crossing to 0.1 mV, the second one to 1 uV.
.control
dc vout $&sweep_start $&sweep_stop 0.1m
let drop = v(vin_s) - v(vout_s)
let half = supply / 2
meas dc coarse find drop when v(vg)=half rise=1
let fine_start = supply - coarse - 0.2m
let fine_stop = supply - coarse + 0.2m
set fine_start = "$&fine_start"
set fine_stop = "$&fine_stop"
set half = "$&half"
dc vout $fine_start $fine_stop 1u
let drop = v(vin_s) - v(vout_s)
let current = -(i(vdd) + i(vin) + i(vout))
meas dc vos find drop when v(vg)=$half rise=1
meas dc idd find current when v(vg)=$half rise=1
let vos_mv = vos * 1000
let idd_na = idd * 1e9
print vos_mv
print idd_na
.endc
.end
