v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {presco_interp: PTAT-steered current interpolator} -200 -720 0 0 0.3 0.3 {}
T {S = VT0 side of pair 0 + VT80 side of pair 80. DIA = DIB = 0.625 S sourced, DIN = 0.25 S sunk.} -200 -680 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=VPTAT}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=VT0}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=VT80}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=T_I0}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=T_I80}
C {opin.sym} -400 -320 0 0 {name=p8 lab=DIA}
C {opin.sym} -400 -280 0 0 {name=p9 lab=DIB}
C {opin.sym} -400 -240 0 0 {name=p10 lab=DIN}
N -200 -500 1120 -500 {lab=VDD}
N 1120 -500 1520 -500 {lab=VDD}
N 1520 -500 1720 -500 {lab=VDD}
N 1720 -500 1800 -500 {lab=VDD}
N -200 500 20 500 {lab=VSS}
N 20 500 420 500 {lab=VSS}
N 420 500 780 500 {lab=VSS}
N 780 500 920 500 {lab=VSS}
N 920 500 1000 500 {lab=VSS}
N 1000 500 1120 500 {lab=VSS}
N 1120 500 1320 500 {lab=VSS}
N 1320 500 1400 500 {lab=VSS}
C {lab_pin.sym} -200 -500 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 500 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MA1T[1:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MA1B[1:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MA2T[1:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MA2B[1:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair 0: 4u/2u units, 2 in series x 2 in parallel a side (W/L = 2, 32 um2), steers over about +-0.2 V; wells on the tail} -60 -340 0 0 0.2 0.2 {}
N 20 -260 60 -260 {lab=T_I0}
N 60 -260 120 -260 {lab=T_I0}
N 120 -260 220 -260 {lab=T_I0}
N 220 -260 260 -260 {lab=T_I0}
N 120 -260 120 -300 {lab=T_I0}
C {lab_pin.sym} 120 -300 3 1 {name=l3 sig_type=std_logic lab=T_I0}
N 20 -260 20 -230 {lab=T_I0}
N 20 -230 20 -200 {lab=T_I0}
N 20 -170 20 -150 {lab=pa[1:0]}
N 20 -150 20 -130 {lab=pa[1:0]}
C {lab_pin.sym} 20 -150 0 0 {name=l4 sig_type=std_logic lab=pa[1:0]}
N 20 -100 60 -100 {lab=T_I0}
N 60 -100 60 -260 {lab=T_I0}
N 20 -70 20 500 {lab=VSS}
N 220 -260 220 -230 {lab=T_I0}
N 220 -230 220 -200 {lab=T_I0}
N 220 -170 220 -150 {lab=pb[1:0]}
N 220 -150 220 -130 {lab=pb[1:0]}
C {lab_pin.sym} 220 -150 0 0 {name=l5 sig_type=std_logic lab=pb[1:0]}
N 220 -100 260 -100 {lab=T_I0}
N 260 -100 260 -260 {lab=T_I0}
N 220 -70 220 100 {lab=SUM}
N -20 -200 -60 -200 {lab=VPTAT}
N -60 -200 -60 -150 {lab=VPTAT}
N -60 -150 -60 -100 {lab=VPTAT}
N -60 -100 -20 -100 {lab=VPTAT}
N -60 -150 -100 -150 {lab=VPTAT}
C {lab_pin.sym} -100 -150 0 0 {name=l6 sig_type=std_logic lab=VPTAT}
N 180 -200 140 -200 {lab=VT0}
N 140 -200 140 -150 {lab=VT0}
N 140 -150 140 -100 {lab=VT0}
N 140 -100 180 -100 {lab=VT0}
N 140 -150 100 -150 {lab=VT0}
C {lab_pin.sym} 100 -150 0 0 {name=l7 sig_type=std_logic lab=VT0}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MB1T[1:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MB1B[1:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MB2T[1:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MB2B[1:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair 80: same units as pair 0} 340 -340 0 0 0.2 0.2 {}
N 420 -260 460 -260 {lab=T_I80}
N 460 -260 520 -260 {lab=T_I80}
N 520 -260 620 -260 {lab=T_I80}
N 620 -260 660 -260 {lab=T_I80}
N 520 -260 520 -300 {lab=T_I80}
C {lab_pin.sym} 520 -300 3 1 {name=l8 sig_type=std_logic lab=T_I80}
N 420 -260 420 -230 {lab=T_I80}
N 420 -230 420 -200 {lab=T_I80}
N 420 -170 420 -150 {lab=qa[1:0]}
N 420 -150 420 -130 {lab=qa[1:0]}
C {lab_pin.sym} 420 -150 0 0 {name=l9 sig_type=std_logic lab=qa[1:0]}
N 420 -100 460 -100 {lab=T_I80}
N 460 -100 460 -260 {lab=T_I80}
N 420 -70 420 500 {lab=VSS}
N 620 -260 620 -230 {lab=T_I80}
N 620 -230 620 -200 {lab=T_I80}
N 620 -170 620 -150 {lab=qb[1:0]}
N 620 -150 620 -130 {lab=qb[1:0]}
C {lab_pin.sym} 620 -150 0 0 {name=l10 sig_type=std_logic lab=qb[1:0]}
N 620 -100 660 -100 {lab=T_I80}
N 660 -100 660 -260 {lab=T_I80}
N 620 -70 620 100 {lab=SUM}
N 380 -200 340 -200 {lab=VPTAT}
N 340 -200 340 -150 {lab=VPTAT}
N 340 -150 340 -100 {lab=VPTAT}
N 340 -100 380 -100 {lab=VPTAT}
N 340 -150 300 -150 {lab=VPTAT}
C {lab_pin.sym} 300 -150 0 0 {name=l11 sig_type=std_logic lab=VPTAT}
N 580 -200 540 -200 {lab=VT80}
N 540 -200 540 -150 {lab=VT80}
N 540 -150 540 -100 {lab=VT80}
N 540 -100 580 -100 {lab=VT80}
N 540 -150 500 -150 {lab=VT80}
C {lab_pin.sym} 500 -150 0 0 {name=l12 sig_type=std_logic lab=VT80}
N 220 100 620 100 {lab=SUM}
N 620 100 780 100 {lab=SUM}
N 780 100 920 100 {lab=SUM}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MND[1:0] l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS diode, 2 units 4u/4u: Vgs about 0.9 V at S = 3 uA} 940 340 0 0 0.2 0.2 {}
N 920 100 920 200 {lab=SUM}
C {lab_pin.sym} 920 100 0 1 {name=l16 sig_type=std_logic lab=SUM}
N 920 200 920 270 {lab=SUM}
N 880 300 860 300 {lab=SUM}
N 860 300 860 200 {lab=SUM}
N 860 200 920 200 {lab=SUM}
N 920 300 920 330 {lab=VSS}
N 920 330 920 500 {lab=VSS}
N 920 200 1060 200 {lab=SUM}
N 1060 200 1260 200 {lab=SUM}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=MNO[1:0] l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of S for the PMOS mirror, 1:1} 1140 340 0 0 0.2 0.2 {}
N 1060 200 1060 300 {lab=SUM}
N 1060 300 1080 300 {lab=SUM}
N 1120 300 1120 330 {lab=VSS}
N 1120 330 1120 500 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=MNN l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half-width unit, 0.25 S sunk from the nl tail:
its current rises less than the lin tails, so eps falls
with temperature and the swing stays flat} 1340 340 0 0 0.2 0.2 {}
N 1260 200 1260 300 {lab=SUM}
N 1260 300 1280 300 {lab=SUM}
N 1320 300 1320 330 {lab=VSS}
N 1320 330 1320 500 {lab=VSS}
N 1320 270 1320 150 {lab=DIN}
N 1320 150 1900 150 {lab=DIN}
C {lab_pin.sym} 1900 150 0 1 {name=l13 sig_type=std_logic lab=DIN}
N 1120 270 1120 -260 {lab=PD}
N 1120 -260 1120 -340 {lab=PD}
N 1120 -340 1120 -370 {lab=PD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -400 0 0 {name=MPD[3:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS diode, 4 units 4u/4u (about 1 uA a unit at 85 C)} 1140 -470 0 0 0.2 0.2 {}
N 1120 -500 1120 -430 {lab=VDD}
N 1120 -430 1120 -400 {lab=VDD}
N 1080 -400 1060 -400 {lab=PD}
N 1060 -400 1060 -340 {lab=PD}
C {lab_pin.sym} 1060 -340 0 0 {name=l17 sig_type=std_logic lab=PD}
N 1060 -340 1120 -340 {lab=PD}
N 1120 -340 1460 -340 {lab=PD}
N 1460 -340 1660 -340 {lab=PD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=MPA[4:0] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 half-width units 2u/4u on the
4-unit diode: DIA = 0.625 S into the
lin A tail (15 mirror units + 0.625 S
flattens f over -20..85 C)} 1440 -660 0 0 0.2 0.2 {}
N 1520 -500 1520 -430 {lab=VDD}
N 1520 -430 1520 -400 {lab=VDD}
N 1460 -340 1460 -400 {lab=PD}
N 1460 -400 1480 -400 {lab=PD}
N 1520 -370 1520 -250 {lab=DIA}
N 1520 -250 1900 -250 {lab=DIA}
C {lab_pin.sym} 1900 -250 0 1 {name=l14 sig_type=std_logic lab=DIA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=MPB[4:0] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as MPA: DIB = 0.625 S into lin B} 1740 -470 0 0 0.2 0.2 {}
N 1720 -500 1720 -430 {lab=VDD}
N 1720 -430 1720 -400 {lab=VDD}
N 1660 -340 1660 -400 {lab=PD}
N 1660 -400 1680 -400 {lab=PD}
N 1720 -370 1720 -300 {lab=DIB}
N 1720 -300 1900 -300 {lab=DIB}
C {lab_pin.sym} 1900 -300 0 1 {name=l15 sig_type=std_logic lab=DIB}
