v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@name @pinlist dsc_sense_array"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -280 140 -280 {}
L 4 140 -280 140 280 {}
L 4 140 280 -140 280 {}
L 4 -140 280 -140 -280 {}
L 4 -160 -240 -140 -240 {}
T {VIN} -135 -247 0 0 0.2 0.2 {}
L 4 -160 -200 -140 -200 {}
T {VOUT} -135 -207 0 0 0.2 0.2 {}
L 4 -160 -80 -140 -80 {}
T {VG} -135 -87 0 0 0.2 0.2 {}
L 4 140 -260 160 -260 {}
T {SEL1} 135 -267 0 1 0.2 0.2 {}
L 4 140 -220 160 -220 {}
T {SEL2} 135 -227 0 1 0.2 0.2 {}
L 4 140 -180 160 -180 {}
T {SEL3} 135 -187 0 1 0.2 0.2 {}
L 4 140 -140 160 -140 {}
T {SEL4} 135 -147 0 1 0.2 0.2 {}
L 4 140 -100 160 -100 {}
T {SEL5} 135 -107 0 1 0.2 0.2 {}
L 4 140 -60 160 -60 {}
T {SEL6} 135 -67 0 1 0.2 0.2 {}
L 4 140 -20 160 -20 {}
T {SEL7} 135 -27 0 1 0.2 0.2 {}
L 4 140 20 160 20 {}
T {SEL8} 135 13 0 1 0.2 0.2 {}
L 4 140 60 160 60 {}
T {SEL9} 135 53 0 1 0.2 0.2 {}
L 4 140 100 160 100 {}
T {SEL10} 135 93 0 1 0.2 0.2 {}
L 4 140 140 160 140 {}
T {SEL11} 135 133 0 1 0.2 0.2 {}
L 4 140 180 160 180 {}
T {SEL12} 135 173 0 1 0.2 0.2 {}
L 4 140 -240 160 -240 {}
T {SELN1} 135 -247 0 1 0.2 0.2 {}
L 4 140 -200 160 -200 {}
T {SELN2} 135 -207 0 1 0.2 0.2 {}
L 4 140 -160 160 -160 {}
T {SELN3} 135 -167 0 1 0.2 0.2 {}
L 4 140 -120 160 -120 {}
T {SELN4} 135 -127 0 1 0.2 0.2 {}
L 4 140 -80 160 -80 {}
T {SELN5} 135 -87 0 1 0.2 0.2 {}
L 4 140 -40 160 -40 {}
T {SELN6} 135 -47 0 1 0.2 0.2 {}
L 4 140 0 160 0 {}
T {SELN7} 135 -7 0 1 0.2 0.2 {}
L 4 140 40 160 40 {}
T {SELN8} 135 33 0 1 0.2 0.2 {}
L 4 140 80 160 80 {}
T {SELN9} 135 73 0 1 0.2 0.2 {}
L 4 140 120 160 120 {}
T {SELN10} 135 113 0 1 0.2 0.2 {}
L 4 140 160 160 160 {}
T {SELN11} 135 153 0 1 0.2 0.2 {}
L 4 140 200 160 200 {}
T {SELN12} 135 193 0 1 0.2 0.2 {}
L 4 0 280 0 300 {}
T {VSS} 5 260 0 0 0.2 0.2 {}
L 4 -160 -40 -140 -40 {}
T {WELL} -135 -47 0 0 0.2 0.2 {}
L 4 -160 -160 -140 -160 {}
T {VIN_S} -135 -167 0 0 0.2 0.2 {}
L 4 -160 -120 -140 -120 {}
T {VOUT_S} -135 -127 0 0 0.2 0.2 {}
B 5 -162.5 -242.5 -157.5 -237.5 {name=VIN dir=inout}
B 5 -162.5 -202.5 -157.5 -197.5 {name=VOUT dir=inout}
B 5 -162.5 -82.5 -157.5 -77.5 {name=VG dir=in}
B 5 157.5 -262.5 162.5 -257.5 {name=SEL1 dir=in}
B 5 157.5 -222.5 162.5 -217.5 {name=SEL2 dir=in}
B 5 157.5 -182.5 162.5 -177.5 {name=SEL3 dir=in}
B 5 157.5 -142.5 162.5 -137.5 {name=SEL4 dir=in}
B 5 157.5 -102.5 162.5 -97.5 {name=SEL5 dir=in}
B 5 157.5 -62.5 162.5 -57.5 {name=SEL6 dir=in}
B 5 157.5 -22.5 162.5 -17.5 {name=SEL7 dir=in}
B 5 157.5 17.5 162.5 22.5 {name=SEL8 dir=in}
B 5 157.5 57.5 162.5 62.5 {name=SEL9 dir=in}
B 5 157.5 97.5 162.5 102.5 {name=SEL10 dir=in}
B 5 157.5 137.5 162.5 142.5 {name=SEL11 dir=in}
B 5 157.5 177.5 162.5 182.5 {name=SEL12 dir=in}
B 5 157.5 -242.5 162.5 -237.5 {name=SELN1 dir=in}
B 5 157.5 -202.5 162.5 -197.5 {name=SELN2 dir=in}
B 5 157.5 -162.5 162.5 -157.5 {name=SELN3 dir=in}
B 5 157.5 -122.5 162.5 -117.5 {name=SELN4 dir=in}
B 5 157.5 -82.5 162.5 -77.5 {name=SELN5 dir=in}
B 5 157.5 -42.5 162.5 -37.5 {name=SELN6 dir=in}
B 5 157.5 -2.5 162.5 2.5 {name=SELN7 dir=in}
B 5 157.5 37.5 162.5 42.5 {name=SELN8 dir=in}
B 5 157.5 77.5 162.5 82.5 {name=SELN9 dir=in}
B 5 157.5 117.5 162.5 122.5 {name=SELN10 dir=in}
B 5 157.5 157.5 162.5 162.5 {name=SELN11 dir=in}
B 5 157.5 197.5 162.5 202.5 {name=SELN12 dir=in}
B 5 -2.5 297.5 2.5 302.5 {name=VSS dir=inout}
B 5 -162.5 -42.5 -157.5 -37.5 {name=WELL dir=inout}
B 5 -162.5 -162.5 -157.5 -157.5 {name=VIN_S dir=out}
B 5 -162.5 -122.5 -157.5 -117.5 {name=VOUT_S dir=out}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} -60 10 0 0 0.3 0.3 {}
