v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=TAIL}
T {presco_ota_lin: source-degenerated PMOS transconductor, G = gm1/(1+gm1*Rd) ~ 12.8 uS at 8.8 uA tail at 27 C (6 uA mirror + DIA = 1.5*S from presco_interp)} 0 -260 0 0 0 0.25 0.25 {}
T {Iout into OUT = G*(INP-INN); diode side of the load on the INP branch. All n-wells on TAIL (DR11).} 0 -230 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MDA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=SA}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=TAIL}
T {degeneration, ohmic (gate at VSS, |Vgs| ~ 2 V): Rd ~ 30 kOhm, gm1*Rd ~ 0.6; W trims G} 60 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MDB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=SB}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=TAIL}
T {same unit as MDA (matched Rd)} 660 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPA[1:0] l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=SA,pa}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=pa,DA}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=TAIL}
T {input unit 8u/2u, 2 in series: W/L = 2, if ~ 10-20 at 4 uA; 32 um2 per side, sigma(dVT) ~ 1.1 mV} 60 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPB[1:0] l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=SB,pb}
C {lab_pin.sym} 620 230 0 1 {name=l14 lab=pb,OUT}
C {lab_pin.sym} 580 200 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=TAIL}
T {same unit as MPA, matched pair} 660 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 450 0 0 {name=MNA[3:0] l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l17 lab=DA,na[2:0]}
C {lab_pin.sym} 20 480 0 1 {name=l18 lab=na[2:0],VSS}
C {lab_pin.sym} -20 450 0 0 {name=l19 lab=DA}
C {lab_pin.sym} 20 450 0 1 {name=l20 lab=VSS}
T {load unit 4u/4u, 4 in series: W/L = 1/4, strong inversion (Vgs ~ 1.15 V) so gm_load/G ~ 1; 64 um2 sets offset ~ 1 mV} 60 410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=MNB[3:0] l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l21 lab=OUT,nb[2:0]}
C {lab_pin.sym} 620 480 0 1 {name=l22 lab=nb[2:0],VSS}
C {lab_pin.sym} 580 450 0 0 {name=l23 lab=DA}
C {lab_pin.sym} 620 450 0 1 {name=l24 lab=VSS}
T {mirror output, same unit as MNA; L = 16 um total for low gds} 660 410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 1200 30 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 120 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 90 0 1 {name=l27 lab=SA}
C {lab_pin.sym} 1200 150 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 240 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 210 0 1 {name=l29 lab=SB}
C {lab_pin.sym} 1200 270 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 360 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 330 0 1 {name=l31 lab=DA}
C {lab_pin.sym} 1200 390 0 1 {name=l32 lab=VSS}
T {wire loads 5 fF on internal nets} 1150 -60 0 0 0 0.25 0.25 {}
