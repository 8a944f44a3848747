v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 2 -80 -250 2600 -250 {}
L 2 2600 -250 2600 880 {}
L 2 -80 880 2600 880 {}
L 2 -80 -250 -80 880 {}
T {Bias block dsc_bias} 0 -220 0 0 0.8 0.8 {}
T {Constant-gm core with rhigh resistor, cascode bias, armed start-up and cascoded output mirrors} 0 -165 0 0 0.4 0.4 {}
T {Start-up} 0 -70 0 0 0.5 0.5 {}
T {Constant-gm core} 1020 -70 0 0 0.5 0.5 {}
T {Cascode bias} 1380 -70 0 0 0.5 0.5 {}
T {Output mirrors} 1740 -70 0 0 0.5 0.5 {}
N 0 0 160 0 {}
N 0 820 180 820 {}
N 40 590 160 590 {}
N 40 590 40 700 {}
N 100 80 120 80 {}
N 100 80 100 240 {}
N 100 240 120 240 {}
N 100 240 100 300 {}
N 100 640 120 640 {}
N 160 0 180 0 {}
N 160 0 160 50 {}
N 160 80 180 80 {}
N 160 110 160 210 {}
N 160 240 180 240 {}
N 160 270 160 300 {}
N 100 300 160 300 {}
N 160 300 160 330 {}
N 160 330 160 590 {}
N 160 330 280 330 {}
N 160 590 160 610 {}
N 160 640 180 640 {}
N 160 670 160 700 {}
N 40 700 160 700 {}
N 180 0 340 0 {}
N 180 0 180 80 {}
N 180 80 180 240 {}
N 180 640 180 820 {}
N 180 820 340 820 {}
N 280 80 300 80 {}
N 280 80 280 330 {}
N 280 590 340 590 {}
N 280 590 280 640 {}
N 280 640 300 640 {}
N 340 0 360 0 {}
N 340 0 340 50 {}
N 340 80 360 80 {}
N 340 110 340 560 {}
N 340 560 340 590 {}
N 340 560 460 560 {}
N 340 590 340 610 {}
N 340 640 360 640 {}
N 340 670 340 820 {}
N 340 820 360 820 {}
N 360 0 520 0 {}
N 360 0 360 80 {}
N 360 640 360 820 {}
N 360 820 520 820 {}
N 460 560 460 640 {}
N 460 640 480 640 {}
N 460 80 480 80 {}
N 520 0 540 0 {}
N 520 0 520 50 {}
N 520 80 540 80 {}
N 520 110 520 360 {}
N 520 360 520 610 {}
N 520 360 640 360 {}
N 520 640 540 640 {}
N 520 670 520 820 {}
N 520 820 540 820 {}
N 540 0 700 0 {}
N 540 0 540 80 {}
N 540 640 540 820 {}
N 540 820 1060 820 {}
N 640 80 660 80 {}
N 640 80 640 360 {}
N 640 360 820 360 {}
N 700 0 720 0 {}
N 700 0 700 50 {}
N 700 80 720 80 {}
N 700 110 700 570 {}
N 700 570 1080 570 {}
N 720 0 880 0 {}
N 720 0 720 80 {}
N 820 80 840 80 {}
N 820 80 820 360 {}
N 880 0 900 0 {}
N 880 0 880 50 {}
N 880 80 900 80 {}
N 880 110 880 540 {}
N 880 540 1200 540 {}
N 900 0 1060 0 {}
N 900 0 900 80 {}
N 1060 0 1080 0 {}
N 1060 0 1060 80 {}
N 1060 80 1060 240 {}
N 1060 640 1060 820 {}
N 1060 820 1080 820 {}
N 1080 0 1260 0 {}
N 1080 0 1080 50 {}
N 1060 80 1080 80 {}
N 1080 110 1080 210 {}
N 1060 240 1080 240 {}
N 1080 270 1080 570 {}
N 1080 570 1080 610 {}
N 1080 570 1140 570 {}
N 1060 640 1080 640 {}
N 1080 670 1080 820 {}
N 1080 820 1280 820 {}
N 1120 80 1140 80 {}
N 1120 240 1140 240 {}
N 1120 640 1140 640 {}
N 1140 80 1140 140 {}
N 1140 140 1200 140 {}
N 1140 170 1380 170 {}
N 1140 170 1140 240 {}
N 1140 570 1200 570 {}
N 1140 570 1140 640 {}
N 1200 80 1200 140 {}
N 1200 140 1260 140 {}
N 1200 480 1200 540 {}
N 1200 540 1560 540 {}
N 1200 570 1380 570 {}
N 1200 570 1200 640 {}
N 1200 80 1220 80 {}
N 1200 480 1220 480 {}
N 1200 640 1220 640 {}
N 1260 0 1280 0 {}
N 1260 0 1260 50 {}
N 1260 80 1280 80 {}
N 1260 110 1260 140 {}
N 1260 140 1260 450 {}
N 1260 140 1560 140 {}
N 1260 480 1280 480 {}
N 1260 510 1260 610 {}
N 1260 640 1280 640 {}
N 1260 670 1260 760 {}
N 1280 0 1440 0 {}
N 1280 0 1280 80 {}
N 1280 480 1280 640 {}
N 1280 640 1280 820 {}
N 1280 820 1440 820 {}
N 1380 80 1380 120 {}
N 1380 120 1440 120 {}
N 1380 170 1740 170 {}
N 1380 170 1380 240 {}
N 1380 240 1380 300 {}
N 1380 300 1440 300 {}
N 1380 570 2100 570 {}
N 1380 570 1380 640 {}
N 1380 80 1400 80 {}
N 1380 240 1400 240 {}
N 1380 640 1400 640 {}
N 1440 0 1460 0 {}
N 1440 0 1440 50 {}
N 1440 80 1460 80 {}
N 1440 110 1440 120 {}
N 1440 120 1440 210 {}
N 1440 240 1460 240 {}
N 1440 270 1440 300 {}
N 1440 300 1440 610 {}
N 1440 640 1460 640 {}
N 1440 670 1440 820 {}
N 1440 820 1460 820 {}
N 1460 0 1620 0 {}
N 1460 0 1460 80 {}
N 1460 80 1460 240 {}
N 1460 640 1460 820 {}
N 1460 820 1620 820 {}
N 1560 80 1560 140 {}
N 1560 140 1740 140 {}
N 1560 420 1620 420 {}
N 1560 420 1560 480 {}
N 1560 480 1560 540 {}
N 1560 540 2100 540 {}
N 1560 590 1620 590 {}
N 1560 590 1560 640 {}
N 1560 80 1580 80 {}
N 1560 480 1580 480 {}
N 1560 640 1580 640 {}
N 1620 0 1640 0 {}
N 1620 0 1620 50 {}
N 1620 80 1640 80 {}
N 1620 110 1620 420 {}
N 1620 420 1620 450 {}
N 1620 480 1640 480 {}
N 1620 510 1620 590 {}
N 1620 590 1620 610 {}
N 1620 640 1640 640 {}
N 1620 670 1620 820 {}
N 1620 820 1640 820 {}
N 1640 0 1800 0 {}
N 1640 0 1640 80 {}
N 1640 480 1640 640 {}
N 1640 640 1640 820 {}
N 1640 820 2160 820 {}
N 1740 80 1740 140 {}
N 1740 140 1920 140 {}
N 1740 170 1920 170 {}
N 1740 170 1740 240 {}
N 1740 80 1760 80 {}
N 1740 240 1760 240 {}
N 1800 0 1820 0 {}
N 1800 0 1800 50 {}
N 1800 80 1820 80 {}
N 1800 110 1800 210 {}
N 1800 240 1820 240 {}
N 1800 270 1800 330 {}
N 1800 330 2480 330 {}
N 1820 0 1980 0 {}
N 1820 0 1820 80 {}
N 1820 80 1820 240 {}
N 1920 80 1920 140 {}
N 1920 140 2480 140 {}
N 1920 170 2480 170 {}
N 1920 170 1920 240 {}
N 1920 80 1940 80 {}
N 1920 240 1940 240 {}
N 1980 0 2000 0 {}
N 1980 0 1980 50 {}
N 1980 80 2000 80 {}
N 1980 110 1980 210 {}
N 1980 240 2000 240 {}
N 1980 270 1980 300 {}
N 1980 300 2480 300 {}
N 2000 0 2000 80 {}
N 2000 80 2000 240 {}
N 2100 480 2100 540 {}
N 2100 540 2280 540 {}
N 2100 570 2280 570 {}
N 2100 570 2100 640 {}
N 2100 480 2120 480 {}
N 2100 640 2120 640 {}
N 2160 360 2480 360 {}
N 2160 360 2160 450 {}
N 2160 480 2180 480 {}
N 2160 510 2160 610 {}
N 2160 640 2180 640 {}
N 2160 670 2160 820 {}
N 2160 820 2180 820 {}
N 2180 480 2180 640 {}
N 2180 640 2180 820 {}
N 2180 820 2340 820 {}
N 2280 480 2280 540 {}
N 2280 540 2480 540 {}
N 2280 570 2480 570 {}
N 2280 570 2280 640 {}
N 2280 480 2300 480 {}
N 2280 640 2300 640 {}
N 2340 390 2480 390 {}
N 2340 390 2340 450 {}
N 2340 480 2360 480 {}
N 2340 510 2340 610 {}
N 2340 640 2360 640 {}
N 2340 670 2340 820 {}
N 2340 820 2360 820 {}
N 2360 480 2360 640 {}
N 2360 640 2360 820 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 80 0 0 {name=MP1
l=24u
w=24u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 80 0 1 {name=MP2
l=24u
w=24u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 80 0 0 {name=MP5
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 80 0 0 {name=MP10
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 240 0 0 {name=MP11
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 240 0 1 {name=MP4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 480 0 0 {name=MN4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 640 0 0 {name=MN2
l=48u
w=192u
ng=48
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 640 0 1 {name=MN1
l=48u
w=48u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=MN7
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 640 0 0 {name=MN8
l=8u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 640 0 0 {name=MN9
l=8u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 80 0 0 {name=MR
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 80 0 0 {name=MS1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 80 0 0 {name=MS2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 640 0 0 {name=MJ
l=0.45u
w=20u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 80 0 0 {name=MD1
l=20u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 240 0 0 {name=MD2
l=20u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 80 0 0 {name=MM
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 640 0 0 {name=MND
l=20u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 640 0 0 {name=MA
l=8u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 80 0 0 {name=MPO1
l=24u
w=24u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 240 0 0 {name=MPC1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 80 0 0 {name=MPO4
l=24u
w=96u
ng=24
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 240 0 0 {name=MPC4
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 640 0 0 {name=MNO1
l=48u
w=48u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 480 0 0 {name=MNC1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 640 0 0 {name=MNO4
l=48u
w=192u
ng=48
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 480 0 0 {name=MNC4
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 1260 790 0 1 {name=R1
w=0.5e-6
l=99.73e-6
model=rhigh
body=VSS
spiceprefix=X
b=112
m=1
}
C {lab_wire.sym} 160 180 0 0 {name=l1 sig_type=std_logic lab=PD}
C {lab_wire.sym} 160 420 0 0 {name=l2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 100 640 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 340 420 0 0 {name=l4 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 460 80 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 520 420 0 0 {name=l6 sig_type=std_logic lab=X}
C {lab_wire.sym} 1080 190 0 1 {name=l7 sig_type=std_logic lab=NB}
C {lab_wire.sym} 1260 525 0 0 {name=l8 sig_type=std_logic lab=NA}
C {lab_wire.sym} 1440 200 0 0 {name=l9 sig_type=std_logic lab=NV}
C {lab_wire.sym} 1620 525 0 0 {name=l10 sig_type=std_logic lab=NW}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 820 0 1 {name=p2 lab=VSS}
C {opin.sym} 2480 330 0 0 {name=p3 lab=IBP1}
C {opin.sym} 2480 300 0 0 {name=p4 lab=IBP4}
C {opin.sym} 2480 360 0 0 {name=p5 lab=IBN1}
C {opin.sym} 2480 390 0 0 {name=p6 lab=IBN4}
C {opin.sym} 2480 140 0 0 {name=p7 lab=VBP}
C {opin.sym} 2480 570 0 0 {name=p8 lab=VBN}
C {opin.sym} 2480 170 0 0 {name=p9 lab=VCP}
C {opin.sym} 2480 540 0 0 {name=p10 lab=VCN}
