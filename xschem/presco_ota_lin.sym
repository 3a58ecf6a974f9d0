v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

B 4 -120 -10 120 140 {}
B 5 -142.5 7.5 -137.5 12.5 {name=VDD dir=inout}
L 4 -140 10 -120 10 {}
T {VDD} -115 4 0 0 0 0.15 0.15 {}
B 5 -142.5 27.5 -137.5 32.5 {name=VSS dir=inout}
L 4 -140 30 -120 30 {}
T {VSS} -115 24 0 0 0 0.15 0.15 {}
B 5 -142.5 47.5 -137.5 52.5 {name=INP dir=in}
L 4 -140 50 -120 50 {}
T {INP} -115 44 0 0 0 0.15 0.15 {}
B 5 -142.5 67.5 -137.5 72.5 {name=INN dir=in}
L 4 -140 70 -120 70 {}
T {INN} -115 64 0 0 0 0.15 0.15 {}
B 5 -142.5 87.5 -137.5 92.5 {name=OUT dir=inout}
L 4 -140 90 -120 90 {}
T {OUT} -115 84 0 0 0 0.15 0.15 {}
B 5 -142.5 107.5 -137.5 112.5 {name=TAIL dir=inout}
L 4 -140 110 -120 110 {}
T {TAIL} -115 104 0 0 0 0.15 0.15 {}
T {@symname} -60 145 0 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0 0.2 0.2 {}
