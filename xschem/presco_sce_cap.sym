v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

B 4 -120 -10 120 70 {}
B 5 -142.5 7.5 -137.5 12.5 {name=VREFF dir=inout}
L 4 -140 10 -120 10 {}
T {VREFF} -115 4 0 0 0 0.15 0.15 {}
B 5 -142.5 27.5 -137.5 32.5 {name=VCHW dir=inout}
L 4 -140 30 -120 30 {}
T {VCHW} -115 24 0 0 0 0.15 0.15 {}
B 5 -142.5 47.5 -137.5 52.5 {name=VSS dir=inout}
L 4 -140 50 -120 50 {}
T {VSS} -115 44 0 0 0 0.15 0.15 {}
T {@symname} -60 75 0 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0 0.2 0.2 {}
