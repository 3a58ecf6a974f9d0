v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 160 0 0 {name=p5 lab=INN}
C {opin.sym} -400 200 0 0 {name=p6 lab=CLK}
C {iopin.sym} -400 240 0 0 {name=p7 lab=T_C1}
C {iopin.sym} -400 280 0 0 {name=p8 lab=T_C2}
T {presco_comp: PMOS pair (tail T_C1, 4 uA) -> NMOS mirror -> NMOS CS (drain = T_C2, loaded by the 4 uA source) -> NOR(T_C2, ENB) -> CLK; CLK = (INP > INN) and EN} 0 -260 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPA[1:0] l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=T_C1}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=CD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=T_C1}
T {input unit 8u/2u, 2 parallel: W/L = 8, moderate inversion at 2 uA; 32 um2 per side, sigma(dVT) ~ 1.1 mV; wells on tail} 60 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPB[1:0] l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=T_C1}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=Y1}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=T_C1}
T {same unit as MPA} 660 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNA l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=CD}
C {lab_pin.sym} 20 280 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 250 0 0 {name=l11 lab=CD}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=VSS}
T {load unit 2u/4u: W/L = 1/2 at 2 uA, 8 um2 (sigma(dVT) ~ 2.5 mV, x gm_load/gm_in ~ 0.4 at the input)} 60 210 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l13 lab=Y1}
C {lab_pin.sym} 620 280 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 580 250 0 0 {name=l15 lab=CD}
C {lab_pin.sym} 620 250 0 1 {name=l16 lab=VSS}
T {mirror output, same unit} 660 210 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MNC[1:0] l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l17 lab=T_C2}
C {lab_pin.sym} 1220 280 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1180 250 0 0 {name=l19 lab=Y1}
C {lab_pin.sym} 1220 250 0 1 {name=l20 lab=VSS}
T {CS stage: 2 load units in parallel = 2x the mirror, balanced at T_C2 = 4 uA (no systematic offset); 16 um2 of gate on Y1 keeps the first stage fast} 1260 210 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 550 0 0 {name=MPE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 20 580 0 1 {name=l22 lab=ENB}
C {lab_pin.sym} -20 550 0 0 {name=l23 lab=EN}
C {lab_pin.sym} 20 550 0 1 {name=l24 lab=VDD}
T {ENB inverter, minimum-ish hv} 60 510 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MNE l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l25 lab=ENB}
C {lab_pin.sym} 20 780 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -20 750 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 20 750 0 1 {name=l28 lab=VSS}
T {ENB inverter} 60 710 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 550 0 0 {name=MPO1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 620 580 0 1 {name=l30 lab=no}
C {lab_pin.sym} 580 550 0 0 {name=l31 lab=ENB}
C {lab_pin.sym} 620 550 0 1 {name=l32 lab=VDD}
T {NOR pull-up (series pair), drives 200 fF in a few ns; small so that T_C2 carries little capacitance} 660 510 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=MPO2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l33 lab=no}
C {lab_pin.sym} 620 730 0 1 {name=l34 lab=CLK}
C {lab_pin.sym} 580 700 0 0 {name=l35 lab=T_C2}
C {lab_pin.sym} 620 700 0 1 {name=l36 lab=VDD}
T {NOR pull-up, input from T_C2 (~5 fF of gate)} 660 660 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=MNO1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l37 lab=CLK}
C {lab_pin.sym} 1220 730 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1180 700 0 0 {name=l39 lab=T_C2}
C {lab_pin.sym} 1220 700 0 1 {name=l40 lab=VSS}
T {NOR pull-down, input T_C2} 1260 660 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=MNO2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l41 lab=CLK}
C {lab_pin.sym} 1520 730 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1480 700 0 0 {name=l43 lab=ENB}
C {lab_pin.sym} 1520 700 0 1 {name=l44 lab=VSS}
T {NOR pull-down: CLK held low while EN is low} 1560 660 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l45 lab=CD}
C {lab_pin.sym} 2100 30 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 120 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 90 0 1 {name=l47 lab=Y1}
C {lab_pin.sym} 2100 150 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 240 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 210 0 1 {name=l49 lab=ENB}
C {lab_pin.sym} 2100 270 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 360 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 330 0 1 {name=l51 lab=no}
C {lab_pin.sym} 2100 390 0 1 {name=l52 lab=VSS}
T {wire loads 5 fF on internal nets} 2050 -60 0 0 0 0.25 0.25 {}
