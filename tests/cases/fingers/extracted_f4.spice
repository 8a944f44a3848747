* Extracted netlist of the same device, one line per finger
.subckt dsc_pmos_w1u0_l0u4_f4 D G S B
X0 D G S B sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.4u pre_layout=0
X1 D G S B sg13_hv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.4u pre_layout=0
X2 S G D B sg13_hv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u
+ w=1u l=0.4u pre_layout=0
X3 S G D B sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.4u pre_layout=0
X4 B B B B sg13_hv_pmos w=1u l=0.4u pre_layout=0
Cw0 B D 5.768e-17
Rfloat0 untied_substrate 0 1e15
.ends dsc_pmos_w1u0_l0u4_f4
