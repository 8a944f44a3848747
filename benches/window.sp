Stage window of the references

* The references run from the bias block's gate lines and print their three
* levels and their supply current. ratio is the current of one code of the
* sense array at VG = VLOW over its current at VG = VHIGH, at V_DS = 20 mV.
* Every stage is built of the same unit, so each code carries the same
* multiple of one unit's current at any VG and the ratio does not depend on
* the code. Code 4 (7.75 squares) keeps the current at the high threshold
* near 100 nA at 27 C, far above what the switched-off stages leak.
.param code = 4 vds = 20m

* Bias block and its output holders, as in the bias bench
* The bias block has its own supply, so idd_na is what the references alone
* draw from VDD.
Vbias vddb 0 {vdd}
Vibp1 ibp1 0 0.5
Vibp4 ibp4 0 0.5
Vibn1 ibn1 0 {vdd - 0.5}
Vibn4 ibn4 0 {vdd - 0.5}
Xbias vddb 0 ibp1 ibp4 ibn1 ibn4 vbp vbn vcp vcn dsc_bias
.nodeset v(vbp)={vdd - 0.6} v(vbn)=0.5 v(vcn)=1.15 v(vcp)={vdd - 1.55} v(xbias.x)={vdd}
+ v(xbias.ref)={vdd - 0.3} v(xbias.pd)={vdd - 0.015} v(xbias.arm)=0.35 v(xbias.nb)={vdd - 0.65}
+ v(xbias.na)=0.53 v(xbias.nw)=0.5 v(xbias.nv)={vdd - 0.6}

* References
Vdd vdd 0 {vdd}
Xdut vdd 0 vbp vcp vbn vcn vlow vhigh vmid dsc_reference

* Sense array at V_DS = 20 mV
* The gate follows VLOW while pick is 0 and VHIGH while pick is 1. It only
* reads the two levels, so the array does not load the references.
Vin vin 0 {vdd}
Vout vout 0 {vdd - vds}
Vpick pick 0 0
Bgate vg 0 V = v(vlow) + v(pick) * (v(vhigh) - v(vlow))
Xarray vin vout vg sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 0 well vin_s vout_s dsc_sense_array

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

* Operating points and figures
* Turn off the transient fallback of op (optran, on by default in ngspice 45),
* whose short run can end far from the DC solution and still report success.
* The array's current is taken where it leaves at VOUT, so the well's
* junction leakage to the substrate does not count.
.control
optran 1 1 1 0 10u 0
op
let vlow_v = v(vlow)
let vhigh_v = v(vhigh)
let vmid_v = v(vmid)
let idd_na = -i(vdd) * 1e9
let current_low = i(vout)
set current_low = "$&current_low"
print vlow_v
print vhigh_v
print vmid_v
print idd_na

* Move the gate to VHIGH
alter vpick dc = 1
op
let ratio = $current_low / i(vout)
print ratio
.endc
.end
