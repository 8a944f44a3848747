v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MP1
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 230 0 1 {name=p2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 200 0 0 {name=p3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 200 0 1 {name=p4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 200 0 0 {name=MP2
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 170 0 1 {name=p5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 230 0 1 {name=p6 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 200 0 0 {name=p7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 480 200 0 1 {name=p8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MP5
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 170 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 230 0 1 {name=p10 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 700 200 0 0 {name=p11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 740 200 0 1 {name=p12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 200 0 0 {name=MP10
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 170 0 1 {name=p13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 230 0 1 {name=p14 sig_type=std_logic lab=NV}
C {lab_pin.sym} 960 200 0 0 {name=p15 sig_type=std_logic lab=NV}
C {lab_pin.sym} 1000 200 0 1 {name=p16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 200 0 0 {name=MP11
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 170 0 1 {name=p17 sig_type=std_logic lab=NV}
C {lab_pin.sym} 1260 230 0 1 {name=p18 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1220 200 0 0 {name=p19 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1260 200 0 1 {name=p20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MP4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 170 0 1 {name=p21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1520 230 0 1 {name=p22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1480 200 0 0 {name=p23 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1520 200 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MN4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 1 {name=p25 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 430 0 1 {name=p26 sig_type=std_logic lab=NA}
C {lab_pin.sym} 180 400 0 0 {name=p27 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 400 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 400 0 0 {name=MN2
l=8u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 370 0 1 {name=p29 sig_type=std_logic lab=NA}
C {lab_pin.sym} 480 430 0 1 {name=p30 sig_type=std_logic lab=NR}
C {lab_pin.sym} 440 400 0 0 {name=p31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 400 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MN1
l=8u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 370 0 1 {name=p33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 430 0 1 {name=p34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 400 0 0 {name=p35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 400 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 400 0 0 {name=MN7
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 370 0 1 {name=p37 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1000 430 0 1 {name=p38 sig_type=std_logic lab=NW}
C {lab_pin.sym} 960 400 0 0 {name=p39 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1000 400 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 400 0 0 {name=MN8
l=8u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 370 0 1 {name=p41 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1260 430 0 1 {name=p42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=p43 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1260 400 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MN9
l=8u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 370 0 1 {name=p45 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1520 430 0 1 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=p47 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 400 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MR
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 1 {name=p49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 630 0 1 {name=p50 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 600 0 0 {name=p51 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 600 0 1 {name=p52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 600 0 0 {name=MS1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 570 0 1 {name=p53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 630 0 1 {name=p54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 600 0 0 {name=p55 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 600 0 1 {name=p56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=MS2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 570 0 1 {name=p57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 630 0 1 {name=p58 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 700 600 0 0 {name=p59 sig_type=std_logic lab=X}
C {lab_pin.sym} 740 600 0 1 {name=p60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 600 0 0 {name=MJ
l=0.45u
w=20u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 570 0 1 {name=p61 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1000 630 0 1 {name=p62 sig_type=std_logic lab=REF}
C {lab_pin.sym} 960 600 0 0 {name=p63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 600 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 600 0 0 {name=MD1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 570 0 1 {name=p65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 630 0 1 {name=p66 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 600 0 0 {name=p67 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1260 600 0 1 {name=p68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=MD2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 570 0 1 {name=p69 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1520 630 0 1 {name=p70 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1480 600 0 0 {name=p71 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 600 0 1 {name=p72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MM
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 1 {name=p73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 830 0 1 {name=p74 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 180 800 0 0 {name=p75 sig_type=std_logic lab=REF}
C {lab_pin.sym} 220 800 0 1 {name=p76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 800 0 0 {name=MND
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 770 0 1 {name=p77 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 480 830 0 1 {name=p78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 800 0 0 {name=p79 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 480 800 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MA
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 770 0 1 {name=p81 sig_type=std_logic lab=X}
C {lab_pin.sym} 740 830 0 1 {name=p82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 800 0 0 {name=p83 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 740 800 0 1 {name=p84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 800 0 0 {name=MPO1
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 770 0 1 {name=p85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 830 0 1 {name=p86 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 960 800 0 0 {name=p87 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1000 800 0 1 {name=p88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 800 0 0 {name=MPC1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 770 0 1 {name=p89 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 1260 830 0 1 {name=p90 sig_type=std_logic lab=IBP1}
C {lab_pin.sym} 1220 800 0 0 {name=p91 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1260 800 0 1 {name=p92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=MPO4
l=8u
w=32u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 770 0 1 {name=p93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 830 0 1 {name=p94 sig_type=std_logic lab=NO4}
C {lab_pin.sym} 1480 800 0 0 {name=p95 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 800 0 1 {name=p96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MPC4
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 970 0 1 {name=p97 sig_type=std_logic lab=NO4}
C {lab_pin.sym} 220 1030 0 1 {name=p98 sig_type=std_logic lab=IBP4}
C {lab_pin.sym} 180 1000 0 0 {name=p99 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 220 1000 0 1 {name=p100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1000 0 0 {name=MNO1
l=8u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 970 0 1 {name=p101 sig_type=std_logic lab=NN1}
C {lab_pin.sym} 480 1030 0 1 {name=p102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1000 0 0 {name=p103 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 1000 0 1 {name=p104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=MNC1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 970 0 1 {name=p105 sig_type=std_logic lab=IBN1}
C {lab_pin.sym} 740 1030 0 1 {name=p106 sig_type=std_logic lab=NN1}
C {lab_pin.sym} 700 1000 0 0 {name=p107 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 740 1000 0 1 {name=p108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1000 0 0 {name=MNO4
l=8u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 970 0 1 {name=p109 sig_type=std_logic lab=NN4}
C {lab_pin.sym} 1000 1030 0 1 {name=p110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1000 0 0 {name=p111 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1000 1000 0 1 {name=p112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1000 0 0 {name=MNC4
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 970 0 1 {name=p113 sig_type=std_logic lab=IBN4}
C {lab_pin.sym} 1260 1030 0 1 {name=p114 sig_type=std_logic lab=NN4}
C {lab_pin.sym} 1220 1000 0 0 {name=p115 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1260 1000 0 1 {name=p116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1500 1200 0 0 {name=R1
w=0.5e-6
l=99.73e-6
model=rhigh
body=VSS
spiceprefix=X
b=112
m=1
}
C {lab_pin.sym} 1500 1170 0 1 {name=p117 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1500 1230 0 1 {name=p118 sig_type=std_logic lab=VSS}
C {iopin.sym} 40 200 0 0 {name=p100 lab=VDD}
C {iopin.sym} 40 240 0 0 {name=p101 lab=VSS}
C {opin.sym} 40 280 0 0 {name=p102 lab=IBP1}
C {opin.sym} 40 320 0 0 {name=p103 lab=IBP4}
C {opin.sym} 40 360 0 0 {name=p104 lab=IBN1}
C {opin.sym} 40 400 0 0 {name=p105 lab=IBN4}
C {opin.sym} 40 440 0 0 {name=p106 lab=VBP}
C {opin.sym} 40 480 0 0 {name=p107 lab=VBN}
C {opin.sym} 40 520 0 0 {name=p108 lab=VCP}
C {opin.sym} 40 560 0 0 {name=p109 lab=VCN}
