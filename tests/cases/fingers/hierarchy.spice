* Generated netlist with one level of hierarchy: two cells of two fingers in parallel
.subckt half D G S B
XM1 D G S B sg13_hv_pmos w=2u l=0.4u ng=2
.ends half
.subckt dsc_pmos_w1u0_l0u4_f4 D G S B
XH1 D G S B half
XH2 D G S B half
.ends dsc_pmos_w1u0_l0u4_f4
