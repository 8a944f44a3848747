v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 120 -60 140 -60 {}
L 4 120 0 140 0 {}
L 4 120 60 140 60 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VDD dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VSS dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VBP dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VCP dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=VBN dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=VCN dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=VLOW dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=VHIGH dir=out}
B 5 137.5 57.5 142.5 62.5 {name=VMID dir=out}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} -60 10 0 0 0.3 0.3 {}
T {VDD} -115 -107 0 0 0.2 0.2 {}
T {VSS} -115 -67 0 0 0.2 0.2 {}
T {VBP} -115 -27 0 0 0.2 0.2 {}
T {VCP} -115 13 0 0 0.2 0.2 {}
T {VBN} -115 53 0 0 0.2 0.2 {}
T {VCN} -115 93 0 0 0.2 0.2 {}
T {VLOW} 67 -67 0 0 0.2 0.2 {}
T {VHIGH} 55 -7 0 0 0.2 0.2 {}
T {VMID} 67 53 0 0 0.2 0.2 {}
