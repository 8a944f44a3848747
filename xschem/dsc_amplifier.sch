v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 2 40 -220 1140 -220 {}
L 2 1140 -220 1140 620 {}
L 2 40 620 1140 620 {}
L 2 40 -220 40 620 {}
T {Input amplifier dsc_amplifier} 80 -200 0 0 0.8 0.8 {}
T {Common-gate PMOS pair at 6:13 in one well on VOUT_S, NMOS mirror load, common-source output stage} 80 -140 0 0 0.4 0.4 {}
T {Common-gate pair} 220 -60 0 0 0.5 0.5 {}
T {Output stage} 780 -60 0 0 0.5 0.5 {}
T {Mirror load on VBN} 220 540 0 0 0.4 0.4 {}
N 280 40 280 170 {}
N 120 40 280 40 {}
N 620 40 620 170 {}
N 620 40 980 40 {}
N 320 200 460 200 {}
N 460 200 580 200 {}
N 280 230 280 260 {}
N 280 260 460 260 {}
N 460 260 460 200 {}
N 280 260 280 370 {}
N 620 230 620 300 {}
N 620 300 620 370 {}
N 620 300 720 300 {}
N 720 300 760 300 {}
N 760 300 760 400 {}
N 760 400 800 400 {}
N 720 260 720 300 {}
N 840 230 840 300 {}
N 840 300 840 370 {}
N 840 300 1040 300 {}
N 840 100 840 170 {}
N 840 100 1040 100 {}
N 280 430 280 500 {}
N 620 430 620 500 {}
N 840 430 840 500 {}
N 120 500 280 500 {}
N 280 500 620 500 {}
N 620 500 840 500 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 1 {name=MB
l=2u
w=32.5u
ng=13
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MA
l=2u
w=15u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=M4
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 400 0 1 {name=M3
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 400 0 0 {name=M5
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 200 0 0 {name=M6
l=1u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 720 230 0 0 {name=CC
model=cap_cmim
w=3.1e-6
l=3.1e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 280 200 0 1 {name=l1 sig_type=std_logic lab=VOUT_S}
C {lab_pin.sym} 620 200 0 0 {name=l2 sig_type=std_logic lab=VOUT_S}
C {lab_pin.sym} 240 400 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 660 400 0 1 {name=l4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 400 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 400 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l8 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 840 200 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 200 0 0 {name=l10 sig_type=std_logic lab=VG}
C {lab_pin.sym} 460 200 0 0 {name=l11 sig_type=std_logic lab=Y}
C {lab_pin.sym} 720 300 0 0 {name=l12 sig_type=std_logic lab=X}
C {ipin.sym} 120 40 0 0 {name=p1 lab=VOUT_S}
C {ipin.sym} 980 40 0 1 {name=p2 lab=VIN_S}
C {opin.sym} 1040 300 0 0 {name=p3 lab=VG}
C {iopin.sym} 1040 100 0 0 {name=p4 lab=VDD}
C {iopin.sym} 120 500 0 1 {name=p5 lab=VSS}
C {ipin.sym} 120 580 0 0 {name=p6 lab=VBN}
C {ipin.sym} 120 -20 0 0 {name=p7 lab=VBP}
