v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {presco_ota_lin: degenerated PMOS transconductor} -320 -400 0 0 0.3 0.3 {}
T {G = gm1/(1 + gm1 Rd) = 12.87 uS at tt, 27 C on a 7.55 uA tail (15 mirror units + DIA = 0.625 S from presco_interp).
Iout into OUT = G (INP - INN), diode side of the load on the INP branch. All n-wells on TAIL (DR11), VDD unused.} -320 -360 0 0 0.2 0.2 {}
C {iopin.sym} -120 -280 0 1 {name=p1 lab=VDD}
C {iopin.sym} -120 440 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 80 0 0 {name=p3 lab=INP}
C {ipin.sym} 580 80 0 1 {name=p4 lab=INN}
C {iopin.sym} 560 190 0 0 {name=p5 lab=OUT}
C {iopin.sym} -120 -200 0 1 {name=p6 lab=TAIL}
N -120 -200 20 -200 {lab=TAIL}
N 20 -200 120 -200 {lab=TAIL}
N 120 -200 220 -200 {lab=TAIL}
N 220 -200 360 -200 {lab=TAIL}
N 360 -200 460 -200 {lab=TAIL}
N -120 440 -80 440 {lab=VSS}
N -80 440 240 440 {lab=VSS}
N 240 440 560 440 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MDA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {degeneration, ohmic (gate on VSS,
|Vgs| ~ 2 V): Rd ~ 30 kOhm,
gm1 Rd ~ 0.6, W trims G} -160 -150 0 1 0.2 0.2 {}
N 20 -200 20 -150 {lab=TAIL}
N 20 -150 20 -120 {lab=TAIL}
N -20 -120 -60 -120 {lab=VSS}
C {lab_pin.sym} -60 -120 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 20 -90 20 -60 {lab=SA}
N 20 -60 20 -20 {lab=SA}
C {lab_pin.sym} 20 -20 0 1 {name=l2 sig_type=std_logic lab=SA}
N 20 -60 -80 -60 {lab=SA}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -120 0 1 {name=MDB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same unit as MDA (matched Rd)} 640 -150 0 0 0.2 0.2 {}
N 460 -200 460 -150 {lab=TAIL}
N 460 -150 460 -120 {lab=TAIL}
N 500 -120 540 -120 {lab=VSS}
C {lab_pin.sym} 540 -120 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 460 -90 460 -60 {lab=SB}
N 460 -60 460 -20 {lab=SB}
C {lab_pin.sym} 460 -20 0 0 {name=l4 sig_type=std_logic lab=SB}
N 460 -60 560 -60 {lab=SB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=MPA[1:0] l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input 2 x 8u/2u in series (W/L = 2),
if ~ 10-20 at 3.8 uA a side; 32 um2
a side, sigma(dVT) ~ 1.1 mV} -160 50 0 1 0.2 0.2 {}
N 20 50 20 20 {lab=SA,pa}
C {lab_pin.sym} 20 20 0 1 {name=l5 sig_type=std_logic lab=SA,pa}
N 20 110 20 150 {lab=pa,DA}
C {lab_pin.sym} 20 150 0 1 {name=l6 sig_type=std_logic lab=pa,DA}
N -20 80 -100 80 {lab=INP}
N 20 80 120 80 {lab=TAIL}
N 120 80 120 -200 {lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 80 0 1 {name=MPB[1:0] l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same unit as MPA, matched pair} 640 50 0 0 0.2 0.2 {}
N 460 50 460 20 {lab=SB,pb}
C {lab_pin.sym} 460 20 0 0 {name=l7 sig_type=std_logic lab=SB,pb}
N 460 110 460 150 {lab=pb,OUT}
C {lab_pin.sym} 460 150 0 0 {name=l8 sig_type=std_logic lab=pb,OUT}
N 500 80 580 80 {lab=INN}
N 460 80 360 80 {lab=TAIL}
N 360 80 360 -200 {lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 300 0 1 {name=MNA[3:0] l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {load 4 x 4u/4u in series (W/L = 1/4):
strong inversion, Vgs ~ 1.15 V, so
gm_load/G ~ 1; 64 um2 keeps the
offset near 1 mV} -160 270 0 1 0.2 0.2 {}
N 20 270 20 240 {lab=DA,na[2:0]}
C {lab_pin.sym} 20 240 0 1 {name=l9 sig_type=std_logic lab=DA,na[2:0]}
N 20 330 20 360 {lab=na[2:0],VSS}
C {lab_pin.sym} 20 360 0 1 {name=l10 sig_type=std_logic lab=na[2:0],VSS}
N 20 300 -80 300 {lab=VSS}
N -80 300 -80 440 {lab=VSS}
N 60 300 160 300 {lab=DA}
N 160 300 240 300 {lab=DA}
N 240 300 420 300 {lab=DA}
N 160 300 160 260 {lab=DA}
C {lab_pin.sym} 160 260 3 1 {name=l11 sig_type=std_logic lab=DA}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 300 0 0 {name=MNB[3:0] l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror output, same unit as MNA,
L = 16 um in all for low gds} 640 270 0 0 0.2 0.2 {}
N 460 270 460 240 {lab=OUT,nb[2:0]}
C {lab_pin.sym} 460 240 0 0 {name=l12 sig_type=std_logic lab=OUT,nb[2:0]}
N 460 330 460 360 {lab=nb[2:0],VSS}
C {lab_pin.sym} 460 360 0 0 {name=l13 sig_type=std_logic lab=nb[2:0],VSS}
N 460 300 560 300 {lab=VSS}
N 560 300 560 440 {lab=VSS}
