v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 80 -120 80 {}
L 4 120 -100 140 -100 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
L 4 120 100 140 100 {}
L 4 -60 -140 -60 -120 {}
L 4 -20 -140 -20 -120 {}
L 4 20 -140 20 -120 {}
L 4 60 -140 60 -120 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VDD dir=inout}
B 5 -142.5 77.5 -137.5 82.5 {name=VSS dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=IBP1 dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=IBP4 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=IBN1 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=IBN4 dir=out}
B 5 -62.5 -142.5 -57.5 -137.5 {name=VBP dir=out}
B 5 -22.5 -142.5 -17.5 -137.5 {name=VBN dir=out}
B 5 17.5 -142.5 22.5 -137.5 {name=VCP dir=out}
B 5 57.5 -142.5 62.5 -137.5 {name=VCN dir=out}
T {VDD} -115 -87 0 0 0.2 0.2 {}
T {VSS} -115 73 0 0 0.2 0.2 {}
T {IBP1} 115 -107 0 1 0.2 0.2 {}
T {IBP4} 115 -67 0 1 0.2 0.2 {}
T {IBN1} 115 -27 0 1 0.2 0.2 {}
T {IBN4} 115 13 0 1 0.2 0.2 {}
T {VBP} -55 -115 1 0 0.2 0.2 {}
T {VBN} -15 -115 1 0 0.2 0.2 {}
T {VCP} 25 -115 1 0 0.2 0.2 {}
T {VCN} 65 -115 1 0 0.2 0.2 {}
T {@symname} -60 20 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
