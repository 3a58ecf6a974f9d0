v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

B 4 -120 -10 120 220 {}
B 5 -142.5 7.5 -137.5 12.5 {name=VDD dir=inout}
L 4 -140 10 -120 10 {}
T {VDD} -115 4 0 0 0 0.15 0.15 {}
B 5 -142.5 27.5 -137.5 32.5 {name=VSS dir=inout}
L 4 -140 30 -120 30 {}
T {VSS} -115 24 0 0 0 0.15 0.15 {}
B 5 -142.5 47.5 -137.5 52.5 {name=VPTAT dir=in}
L 4 -140 50 -120 50 {}
T {VPTAT} -115 44 0 0 0 0.15 0.15 {}
B 5 -142.5 67.5 -137.5 72.5 {name=VT0 dir=in}
L 4 -140 70 -120 70 {}
T {VT0} -115 64 0 0 0 0.15 0.15 {}
B 5 -142.5 87.5 -137.5 92.5 {name=VT80 dir=in}
L 4 -140 90 -120 90 {}
T {VT80} -115 84 0 0 0 0.15 0.15 {}
B 5 -142.5 107.5 -137.5 112.5 {name=T_I0 dir=inout}
L 4 -140 110 -120 110 {}
T {T_I0} -115 104 0 0 0 0.15 0.15 {}
B 5 -142.5 127.5 -137.5 132.5 {name=T_I80 dir=inout}
L 4 -140 130 -120 130 {}
T {T_I80} -115 124 0 0 0 0.15 0.15 {}
B 5 -142.5 147.5 -137.5 152.5 {name=DIA dir=out}
L 4 -140 150 -120 150 {}
T {DIA} -115 144 0 0 0 0.15 0.15 {}
B 5 -142.5 167.5 -137.5 172.5 {name=DIB dir=out}
L 4 -140 170 -120 170 {}
T {DIB} -115 164 0 0 0 0.15 0.15 {}
B 5 -142.5 187.5 -137.5 192.5 {name=DIN dir=out}
L 4 -140 190 -120 190 {}
T {DIN} -115 184 0 0 0 0.15 0.15 {}
T {@symname} -60 225 0 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0 0.2 0.2 {}
