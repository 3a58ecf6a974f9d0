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
T {presco_ota_nl: plain PMOS pair near weak inversion, the Van der Pol limiter: Gh = 2.35..2.55 G, vL close to sqrt(3)*n*phit} 0 -260 0 0 0 0.25 0.25 {}
T {Iout into OUT = Gh*(INP-INN)*(1-((INP-INN)/(2vL))^2); n-wells on the common source TAIL (DR11).} 0 -230 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MPA[1:0] l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 20 130 0 1 {name=l2 lab=DA}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=TAIL}
T {input unit 10u/0.5u, 2 in parallel: W/L = 40, if ~ 1.5 at 1.6 uA per side, gm/Id ~ 20/V: Gh0 ~ 32 uS, small-signal eps ~ 0.45 at 27 C} 60 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MPB[1:0] l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 620 130 0 1 {name=l6 lab=OUT}
C {lab_pin.sym} 580 100 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=TAIL}
T {same unit as MPA, matched pair} 660 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 350 0 0 {name=MNA[3:0] l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l9 lab=DA,na[2:0]}
C {lab_pin.sym} 20 380 0 1 {name=l10 lab=na[2:0],VSS}
C {lab_pin.sym} -20 350 0 0 {name=l11 lab=DA}
C {lab_pin.sym} 20 350 0 1 {name=l12 lab=VSS}
T {load unit 4u/4u, 4 in series: strong inversion, gm_load small against Gh} 60 310 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 350 0 0 {name=MNB[3:0] l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l13 lab=OUT,nb[2:0]}
C {lab_pin.sym} 620 380 0 1 {name=l14 lab=nb[2:0],VSS}
C {lab_pin.sym} 580 350 0 0 {name=l15 lab=DA}
C {lab_pin.sym} 620 350 0 1 {name=l16 lab=VSS}
T {mirror output, same unit as MNA} 660 310 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 1200 30 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 120 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 90 0 1 {name=l19 lab=DA}
C {lab_pin.sym} 1200 150 0 1 {name=l20 lab=VSS}
T {wire loads 5 fF on internal nets} 1150 -60 0 0 0 0.25 0.25 {}
