* Held bias block
*
* Places dsc_bias as Xbias with every output held at the level that its
* consumer presents, and sets the start values of the core's inner nodes.
* Include it with .include bias_held.inc after .param vdd. The bench drives
* the block's supply node vddb, so that it can give the block its own
* source or tie it to the supply of the block under test.
*
*   Node        Direction   Meaning
*   vddb        supply      VDD of the bias block, driven by the bench
*   ibp1 ibp4   output      PMOS current outputs, held at 0.5 V by Vibp1 and Vibp4
*   ibn1 ibn4   output      NMOS current outputs, held at VDD - 0.5 V by Vibn1 and Vibn4
*   vbp vcp     output      gate and cascode-gate lines of the PMOS mirrors
*   vbn vcn     output      gate and cascode-gate lines of the NMOS mirrors
*
* i(vibp1) is the 1:1 output current, and device probes name the core as
* @n.xbias.<device>. The parameter vdd must be set before the include.

* Output holders
Vibp1 ibp1 0 0.5
Vibp4 ibp4 0 0.5
Vibn1 ibn1 0 {vdd - 0.5}
Vibn4 ibn4 0 {vdd - 0.5}

* Bias block
Xbias vddb 0 ibp1 ibp4 ibn1 ibn4 vbp vbn vcp vcn dsc_bias

* Start values of the running state
* REF and ARM start at VDD - 0.3 V and 0.35 V, inside the span that the
* resized arming devices hold over process, rhigh and temperature. From the
* earlier VDD - 0.35 V and 0.42 V the operating point at sf, wcs rhigh,
* -40 C and 3.3 V needed true gmin stepping.
.nodeset v(vbp)={vdd - 0.6} v(vbn)=0.5 v(vcn)=1.15 v(vcp)={vdd - 1.55} v(xbias.x)={vdd}
+ v(xbias.ref)={vdd - 0.3} v(xbias.pd)={vdd - 0.015} v(xbias.arm)=0.35 v(xbias.nb)={vdd - 0.65}
+ v(xbias.na)=0.53 v(xbias.nw)=0.5 v(xbias.nv)={vdd - 0.6}
