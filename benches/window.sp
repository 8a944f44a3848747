Stage window of the references

* The references run from the bias block's gate lines and print their three
* levels and their supply current. ratio is the current of one code of the
* sense array at VG = VLOW over its current at VG = VHIGH, at V_DS = 20 mV.
* Every stage is built of the same unit, so each code carries the same
* multiple of one unit's current at any VG and the ratio does not depend on
* the code. Code 4 (7.75 squares) keeps the current at the high threshold
* near 100 nA at 27 C, far above what the switched-off stages leak.
.param code = 4 vds = 20m

* Bias block with its outputs held, as in the bias bench
* The bias block has its own supply, so idd_na is what the references alone
* draw from VDD.
Vbias vddb 0 {vdd}
.include bias_held.inc
.include transient.inc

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
.include stage_code.inc

* Operating points and figures
* The array's current is taken where it leaves at VOUT, so the well's
* junction leakage to the substrate does not count.
.control
op
let vlow_v = v(vlow)
let vhigh_v = v(vhigh)
let idd_na = -i(vdd) * 1e9
let current_low = i(vout)
set current_low = "$&current_low"
print vlow_v
print vhigh_v
print idd_na

* Print VMID as an operating point only
* VMID comes from a symmetric stack of diodes, so it sits at VDD/2 whatever
* current the stack can pass, and vmid_op_v shows nothing of its drive. The
* row integrator_reset judges the drive, with the integrator as its load.
let vmid_op_v = v(vmid)
print vmid_op_v

* Move the gate to VHIGH
alter vpick dc = 1
op
let ratio = $current_low / i(vout)
print ratio
.endc
.end
