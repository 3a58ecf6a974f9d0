v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VPTAT}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VT0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VT80}
C {iopin.sym} -400 200 0 0 {name=p6 lab=T_I0}
C {iopin.sym} -400 240 0 0 {name=p7 lab=T_I80}
C {opin.sym} -400 280 0 0 {name=p8 lab=DIA}
C {opin.sym} -400 320 0 0 {name=p9 lab=DIB}
C {opin.sym} -400 360 0 0 {name=p10 lab=DIN}
T {presco_interp: current interpolator (ref. Fig. 4, eq. 17): S = I(VT0 side of pair 0) + I(VT80 side of pair 80) rises with VPTAT} 0 -260 0 0 0 0.25 0.25 {}
T {S -> NMOS 1:1 -> PMOS 4 : 6 : 6 : 1/2, so DIA = DIB = 1.5*S, DIN = S/8 (sourced into the lin A, lin B, nl tails)} 0 -230 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MA1[3:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=T_I0,a1,T_I0,a2}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=a1,VSS,a2,VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VPTAT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=T_I0}
T {pair 0 unit 4u/2u, 2 series x 2 parallel (W/L = 2, 32 um2): steering spans ~ +-0.2 V, wells on own tail} 60 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MA2[3:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=T_I0,a3,T_I0,a4}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=a3,SUM,a4,SUM}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=VT0}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=T_I0}
T {same unit as MA1} 660 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MB1[3:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=T_I80,b1,T_I80,b2}
C {lab_pin.sym} 1220 30 0 1 {name=l10 lab=b1,VSS,b2,VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=VPTAT}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=T_I80}
T {pair 80, same unit as pair 0} 1260 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MB2[3:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=T_I80,b3,T_I80,b4}
C {lab_pin.sym} 1820 30 0 1 {name=l14 lab=b3,SUM,b4,SUM}
C {lab_pin.sym} 1780 0 0 0 {name=l15 lab=VT80}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=T_I80}
T {same unit as MB1} 1860 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MND[1:0] l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=SUM}
C {lab_pin.sym} 20 330 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=SUM}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {NMOS diode, 2 units 4u/4u in parallel, Vgs ~ 0.9 V at S = 3 uA} 60 260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MNO[1:0] l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l21 lab=PD}
C {lab_pin.sym} 620 330 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l23 lab=SUM}
C {lab_pin.sym} 620 300 0 1 {name=l24 lab=VSS}
T {NMOS output 1:1, same unit} 660 260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPD[3:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l26 lab=PD}
C {lab_pin.sym} -20 600 0 0 {name=l27 lab=PD}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=VDD}
T {PMOS diode, 4 units 4u/4u in parallel (about 1.1 uA per unit at 85 C in the whole circuit)} 60 560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MPA[5:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 620 630 0 1 {name=l30 lab=DIA}
C {lab_pin.sym} 580 600 0 0 {name=l31 lab=PD}
C {lab_pin.sym} 620 600 0 1 {name=l32 lab=VDD}
T {6 units: DIA = 1.5*S into the lin A tail (6 uA + 1.5 S, S read from an operating point of the whole circuit; G ~ I^0.36 in a sweep of presco_ota_lin, doc/notes/osc-temp-correction-span.md)} 660 560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MPB[5:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1220 630 0 1 {name=l34 lab=DIB}
C {lab_pin.sym} 1180 600 0 0 {name=l35 lab=PD}
C {lab_pin.sym} 1220 600 0 1 {name=l36 lab=VDD}
T {6 units: DIB = 1.5*S into the lin B tail} 1260 560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MPN l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1820 630 0 1 {name=l38 lab=DIN}
C {lab_pin.sym} 1780 600 0 0 {name=l39 lab=PD}
C {lab_pin.sym} 1820 600 0 1 {name=l40 lab=VDD}
T {half-width unit 2u/4u: DIN = S/8 into the nl tail (3 uA + S/8: a small share, since eps rose with temperature at S/4)} 1860 560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l41 lab=SUM}
C {lab_pin.sym} 2400 30 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 120 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 90 0 1 {name=l43 lab=PD}
C {lab_pin.sym} 2400 150 0 1 {name=l44 lab=VSS}
T {wire loads 5 fF on internal nets} 2350 -60 0 0 0 0.25 0.25 {}
