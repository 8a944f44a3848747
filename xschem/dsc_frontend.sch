v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 2 0 -200 1800 -200 {}
L 2 1800 -200 1800 700 {}
L 2 0 700 1800 700 {}
L 2 0 -200 0 700 {}
T {Front end dsc_frontend} 40 -180 0 0 0.8 0.8 {}
T {Bias, input amplifier and sense array. The stage code comes in on SEL1 to SEL12 and SELN1 to SELN12.} 40 -120 0 0 0.4 0.4 {}
T {The track and hold and the integrator join in a later part.} 40 -90 0 0 0.4 0.4 {}
N 100 220 160 220 {}
N 100 380 160 380 {}
N 940 300 1000 300 {}
N 1000 300 1100 300 {}
N 1100 300 1100 220 {}
N 1100 220 1240 220 {}
N 1000 300 1000 460 {}
C {xschem/dsc_bias.sym} 300 300 0 0 {name=xbias}
C {xschem/dsc_amplifier.sym} 800 300 0 0 {name=xamplifier}
C {xschem/dsc_sense_array.sym} 1400 300 0 0 {name=xarray}
C {lab_pin.sym} 160 220 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 380 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 160 1 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 160 1 0 {name=l4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 160 1 0 {name=l5 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 360 160 1 0 {name=l6 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 440 200 0 1 {name=l7 sig_type=std_logic lab=IBP1}
C {lab_pin.sym} 440 240 0 1 {name=l8 sig_type=std_logic lab=IBP4}
C {lab_pin.sym} 440 280 0 1 {name=l9 sig_type=std_logic lab=IBN1}
C {lab_pin.sym} 440 320 0 1 {name=l10 sig_type=std_logic lab=IBN4}
C {lab_pin.sym} 660 240 0 0 {name=l11 sig_type=std_logic lab=VIN_S}
C {lab_pin.sym} 660 280 0 0 {name=l12 sig_type=std_logic lab=VOUT_S}
C {lab_pin.sym} 660 320 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 660 360 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 780 180 1 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 420 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 140 0 0 {name=l17 sig_type=std_logic lab=VIN_S}
C {lab_pin.sym} 1240 180 0 0 {name=l18 sig_type=std_logic lab=VOUT_S}
C {lab_pin.sym} 1240 260 0 0 {name=l19 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 1400 600 3 0 {name=l20 sig_type=std_logic lab=VSS}
C {iopin.sym} 1240 60 0 1 {name=p1 lab=VIN}
C {iopin.sym} 1240 100 0 1 {name=p2 lab=VOUT}
C {iopin.sym} 100 220 0 1 {name=p3 lab=VDD}
C {iopin.sym} 100 380 0 1 {name=p4 lab=VSS}
C {opin.sym} 1000 460 0 0 {name=p5 lab=VG}
C {ipin.sym} 1560 40 0 1 {name=p6 lab=SEL1}
C {ipin.sym} 1560 80 0 1 {name=p7 lab=SEL2}
C {ipin.sym} 1560 120 0 1 {name=p8 lab=SEL3}
C {ipin.sym} 1560 160 0 1 {name=p9 lab=SEL4}
C {ipin.sym} 1560 200 0 1 {name=p10 lab=SEL5}
C {ipin.sym} 1560 240 0 1 {name=p11 lab=SEL6}
C {ipin.sym} 1560 280 0 1 {name=p12 lab=SEL7}
C {ipin.sym} 1560 320 0 1 {name=p13 lab=SEL8}
C {ipin.sym} 1560 360 0 1 {name=p14 lab=SEL9}
C {ipin.sym} 1560 400 0 1 {name=p15 lab=SEL10}
C {ipin.sym} 1560 440 0 1 {name=p16 lab=SEL11}
C {ipin.sym} 1560 480 0 1 {name=p17 lab=SEL12}
C {ipin.sym} 1560 60 0 1 {name=p18 lab=SELN1}
C {ipin.sym} 1560 100 0 1 {name=p19 lab=SELN2}
C {ipin.sym} 1560 140 0 1 {name=p20 lab=SELN3}
C {ipin.sym} 1560 180 0 1 {name=p21 lab=SELN4}
C {ipin.sym} 1560 220 0 1 {name=p22 lab=SELN5}
C {ipin.sym} 1560 260 0 1 {name=p23 lab=SELN6}
C {ipin.sym} 1560 300 0 1 {name=p24 lab=SELN7}
C {ipin.sym} 1560 340 0 1 {name=p25 lab=SELN8}
C {ipin.sym} 1560 380 0 1 {name=p26 lab=SELN9}
C {ipin.sym} 1560 420 0 1 {name=p27 lab=SELN10}
C {ipin.sym} 1560 460 0 1 {name=p28 lab=SELN11}
C {ipin.sym} 1560 500 0 1 {name=p29 lab=SELN12}
