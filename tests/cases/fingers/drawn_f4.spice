* Generated netlist of a four-finger device, as the template writes it
.subckt dsc_pmos_w1u0_l0u4_f4 D G S B
XM1 D G S B sg13_hv_pmos w=4u l=0.4u ng=4
.ends dsc_pmos_w1u0_l0u4_f4
