v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -20 -120 -20 -100 {}
L 4 -20 100 -20 120 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 0 140 0 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VDD dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VIN_S dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VOUT_S dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VBN dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=VBP dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=VG dir=out}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} -60 10 0 0 0.3 0.3 {}
T {VDD} -15 -95 0 0 0.2 0.2 {}
T {VSS} -15 80 0 0 0.2 0.2 {}
T {VIN_S} -115 -67 0 0 0.2 0.2 {}
T {VOUT_S} -115 -27 0 0 0.2 0.2 {}
T {VBN} -115 13 0 0 0.2 0.2 {}
T {VBP} -115 53 0 0 0.2 0.2 {}
T {VG} 95 -7 0 0 0.2 0.2 {}
