v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {presco_ota_nl: Van der Pol limiter} -320 -200 0 0 0.3 0.3 {}
T {Plain PMOS pair near weak inversion into an NMOS mirror: Gh = 30.0 uS = 2.33 G, vL = 120 mV (cubic fit) at tt, 27 C.
Iout into OUT = Gh (INP - INN) (1 - ((INP - INN)/(2 vL))^2). All n-wells on the common source TAIL (DR11), VDD unused.} -320 -160 0 0 0.2 0.2 {}
C {iopin.sym} -120 -80 0 1 {name=p1 lab=VDD}
C {iopin.sym} -120 440 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 60 0 0 {name=p3 lab=INP}
C {ipin.sym} 580 60 0 1 {name=p4 lab=INN}
C {iopin.sym} 560 180 0 0 {name=p5 lab=OUT}
C {iopin.sym} -120 0 0 1 {name=p6 lab=TAIL}
N -120 0 20 0 {lab=TAIL}
N 20 0 220 0 {lab=TAIL}
N 220 0 460 0 {lab=TAIL}
N -120 440 -80 440 {lab=VSS}
N -80 440 240 440 {lab=VSS}
N 240 440 560 440 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=MPA[1:0] l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input 2 x 10u/0.5u in parallel (W/L = 40),
1.76 uA a side at tt (if ~ 1.6), gm/Id ~ 17/V} -160 30 0 1 0.2 0.2 {}
N 20 0 20 30 {lab=TAIL}
N 20 30 20 60 {lab=TAIL}
N -20 60 -100 60 {lab=INP}
N 20 90 20 180 {lab=DA}
N 20 180 160 180 {lab=DA}
C {lab_pin.sym} 20 180 0 0 {name=l1 sig_type=std_logic lab=DA}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 60 0 1 {name=MPB[1:0] l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same unit as MPA, matched pair} 640 30 0 0 0.2 0.2 {}
N 460 0 460 30 {lab=TAIL}
N 460 30 460 60 {lab=TAIL}
N 500 60 580 60 {lab=INN}
N 460 90 460 180 {lab=OUT}
N 460 180 560 180 {lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 300 0 1 {name=MNA[3:0] l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {load 4 x 4u/4u in series, strong
inversion: gm of the load small
against Gh} -160 270 0 1 0.2 0.2 {}
N 20 270 20 240 {lab=DA,na[2:0]}
C {lab_pin.sym} 20 240 0 1 {name=l2 sig_type=std_logic lab=DA,na[2:0]}
N 20 330 20 360 {lab=na[2:0],VSS}
C {lab_pin.sym} 20 360 0 1 {name=l3 sig_type=std_logic lab=na[2:0],VSS}
N 20 300 -80 300 {lab=VSS}
N -80 300 -80 440 {lab=VSS}
N 60 300 160 300 {lab=DA}
N 160 300 240 300 {lab=DA}
N 240 300 420 300 {lab=DA}
N 160 180 160 300 {lab=DA}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 300 0 0 {name=MNB[3:0] l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror output, same unit as MNA} 640 270 0 0 0.2 0.2 {}
N 460 270 460 240 {lab=OUT,nb[2:0]}
C {lab_pin.sym} 460 240 0 0 {name=l4 sig_type=std_logic lab=OUT,nb[2:0]}
N 460 330 460 360 {lab=nb[2:0],VSS}
C {lab_pin.sym} 460 360 0 0 {name=l5 sig_type=std_logic lab=nb[2:0],VSS}
N 460 300 560 300 {lab=VSS}
N 560 300 560 440 {lab=VSS}
