v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

B 4 -120 -10 120 340 {}
B 5 -142.5 7.5 -137.5 12.5 {name=VDD dir=inout}
L 4 -140 10 -120 10 {}
T {VDD} -115 4 0 0 0 0.15 0.15 {}
B 5 -142.5 27.5 -137.5 32.5 {name=VSS dir=inout}
L 4 -140 30 -120 30 {}
T {VSS} -115 24 0 0 0 0.15 0.15 {}
B 5 -142.5 47.5 -137.5 52.5 {name=EN dir=inout}
L 4 -140 50 -120 50 {}
T {EN} -115 44 0 0 0 0.15 0.15 {}
B 5 -142.5 67.5 -137.5 72.5 {name=PB dir=inout}
L 4 -140 70 -120 70 {}
T {PB} -115 64 0 0 0 0.15 0.15 {}
B 5 -142.5 87.5 -137.5 92.5 {name=PBC dir=inout}
L 4 -140 90 -120 90 {}
T {PBC} -115 84 0 0 0 0.15 0.15 {}
B 5 -142.5 107.5 -137.5 112.5 {name=NB dir=inout}
L 4 -140 110 -120 110 {}
T {NB} -115 104 0 0 0 0.15 0.15 {}
B 5 -142.5 127.5 -137.5 132.5 {name=NBC dir=inout}
L 4 -140 130 -120 130 {}
T {NBC} -115 124 0 0 0 0.15 0.15 {}
B 5 -142.5 147.5 -137.5 152.5 {name=PBL dir=inout}
L 4 -140 150 -120 150 {}
T {PBL} -115 144 0 0 0 0.15 0.15 {}
B 5 -142.5 167.5 -137.5 172.5 {name=T_AMP dir=inout}
L 4 -140 170 -120 170 {}
T {T_AMP} -115 164 0 0 0 0.15 0.15 {}
B 5 -142.5 187.5 -137.5 192.5 {name=T_LINA dir=inout}
L 4 -140 190 -120 190 {}
T {T_LINA} -115 184 0 0 0 0.15 0.15 {}
B 5 -142.5 207.5 -137.5 212.5 {name=T_LINB dir=inout}
L 4 -140 210 -120 210 {}
T {T_LINB} -115 204 0 0 0 0.15 0.15 {}
B 5 -142.5 227.5 -137.5 232.5 {name=T_NL dir=inout}
L 4 -140 230 -120 230 {}
T {T_NL} -115 224 0 0 0 0.15 0.15 {}
B 5 -142.5 247.5 -137.5 252.5 {name=T_I0 dir=inout}
L 4 -140 250 -120 250 {}
T {T_I0} -115 244 0 0 0 0.15 0.15 {}
B 5 -142.5 267.5 -137.5 272.5 {name=T_I80 dir=inout}
L 4 -140 270 -120 270 {}
T {T_I80} -115 264 0 0 0 0.15 0.15 {}
B 5 -142.5 287.5 -137.5 292.5 {name=T_C1 dir=inout}
L 4 -140 290 -120 290 {}
T {T_C1} -115 284 0 0 0 0.15 0.15 {}
B 5 -142.5 307.5 -137.5 312.5 {name=T_C2 dir=inout}
L 4 -140 310 -120 310 {}
T {T_C2} -115 304 0 0 0 0.15 0.15 {}
T {@symname} -60 345 0 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0 0.2 0.2 {}
