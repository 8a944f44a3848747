v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 2 40 -220 1240 -220 {}
L 2 1240 -220 1240 820 {}
L 2 40 820 1240 820 {}
L 2 40 -220 40 820 {}
T {References dsc_reference} 80 -200 0 0 0.8 0.8 {}
T {Low threshold from an NMOS diode, high threshold from a PMOS diode below VDD, VMID from a diode stack} 80 -140 0 0 0.4 0.4 {}
T {Low threshold} 220 -60 0 0 0.5 0.5 {}
T {High threshold} 520 -60 0 0 0.5 0.5 {}
T {VMID stack} 860 -60 0 0 0.5 0.5 {}
N 120 0 320 0 {}
N 320 0 620 0 {}
N 620 0 920 0 {}
N 120 700 320 700 {}
N 320 700 620 700 {}
N 620 700 920 700 {}
N 320 0 320 50 {}
N 320 110 320 150 {}
N 320 210 320 300 {}
N 320 300 320 570 {}
N 280 600 240 600 {}
N 240 600 240 300 {}
N 240 300 320 300 {}
N 320 300 420 300 {}
N 320 630 320 700 {}
N 620 0 620 50 {}
N 620 110 620 200 {}
N 620 200 620 470 {}
N 580 80 540 80 {}
N 540 80 540 200 {}
N 540 200 620 200 {}
N 620 200 720 200 {}
N 620 530 620 570 {}
N 620 630 620 700 {}
N 920 0 920 20 {}
N 880 50 860 50 {}
N 860 50 860 100 {}
N 920 80 920 100 {}
N 920 100 920 120 {}
N 860 100 920 100 {}
N 880 150 860 150 {}
N 860 150 860 200 {}
N 920 180 920 200 {}
N 920 200 920 220 {}
N 860 200 920 200 {}
N 880 250 860 250 {}
N 860 250 860 300 {}
N 920 280 920 300 {}
N 920 300 920 320 {}
N 860 300 920 300 {}
N 880 350 860 350 {}
N 860 350 860 400 {}
N 920 380 920 400 {}
N 920 400 920 420 {}
N 860 400 920 400 {}
N 880 450 860 450 {}
N 860 450 860 500 {}
N 920 480 920 500 {}
N 920 500 920 520 {}
N 860 500 920 500 {}
N 880 550 860 550 {}
N 860 550 860 600 {}
N 920 580 920 700 {}
N 860 600 920 600 {}
N 920 300 1020 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 80 0 0 {name=MPM
l=24u
w=24u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 180 0 0 {name=MPC
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MND
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 80 0 0 {name=MPD
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MNC
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MNM
l=48u
w=48u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 50 0 0 {name=MS1
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 150 0 0 {name=MS2
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=MS3
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 350 0 0 {name=MS4
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 450 0 0 {name=MS5
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 550 0 0 {name=MS6
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 80 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 80 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 180 0 0 {name=l3 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 320 180 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 600 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 80 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l7 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 620 500 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 600 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 50 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 150 0 1 {name=l14 sig_type=std_logic lab=S1}
C {lab_pin.sym} 920 250 0 1 {name=l15 sig_type=std_logic lab=S2}
C {lab_pin.sym} 920 350 0 1 {name=l16 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 920 450 0 1 {name=l17 sig_type=std_logic lab=S4}
C {lab_pin.sym} 920 550 0 1 {name=l18 sig_type=std_logic lab=S5}
C {lab_pin.sym} 920 100 0 1 {name=l19 sig_type=std_logic lab=S1}
C {lab_pin.sym} 920 200 0 1 {name=l20 sig_type=std_logic lab=S2}
C {lab_pin.sym} 920 400 0 1 {name=l21 sig_type=std_logic lab=S4}
C {lab_pin.sym} 920 500 0 1 {name=l22 sig_type=std_logic lab=S5}
C {iopin.sym} 120 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 120 700 0 1 {name=p2 lab=VSS}
C {ipin.sym} 120 760 0 0 {name=p3 lab=VBP}
C {ipin.sym} 320 760 0 0 {name=p4 lab=VCP}
C {ipin.sym} 520 760 0 0 {name=p5 lab=VBN}
C {ipin.sym} 720 760 0 0 {name=p6 lab=VCN}
C {opin.sym} 420 300 0 0 {name=p7 lab=VLOW}
C {opin.sym} 720 200 0 0 {name=p8 lab=VHIGH}
C {opin.sym} 1020 300 0 0 {name=p9 lab=VMID}
