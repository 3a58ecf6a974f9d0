v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=INP}
C {iopin.sym} -400 160 0 0 {name=p5 lab=INN}
C {iopin.sym} -400 200 0 0 {name=p6 lab=OUT}
C {iopin.sym} -400 240 0 0 {name=p7 lab=TAIL}
C {iopin.sym} -400 280 0 0 {name=p8 lab=NB}
C {iopin.sym} -400 320 0 0 {name=p9 lab=NBC}
C {iopin.sym} -400 360 0 0 {name=p10 lab=PBC}
T {presco_sce_amp: PMOS-input folded cascode, inputs at 50-150 mV; INP = VCHS on the diode side of the load, so INP up -> OUT (= PB) up: negative feedback around the extractor.} -400 -200 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M1[7:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 20 230 0 1 {name=l2 lab=FA}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=TAIL}
T {INP pair half: 8 x 4u/4u (128 um2) for low offset, weak-moderate inversion at 0.5 uA, well on TAIL} 60 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M2[7:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 620 230 0 1 {name=l6 lab=FB}
C {lab_pin.sym} 580 200 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=TAIL}
T {INN pair half: 8 x 4u/4u} 660 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M3[1:0] l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l9 lab=FA}
C {lab_pin.sym} 20 630 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 20 600 0 1 {name=l12 lab=VSS}
T {folding sink 2 units: 1 uA} 60 560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M4[1:0] l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l13 lab=FB}
C {lab_pin.sym} 620 630 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 620 600 0 1 {name=l16 lab=VSS}
T {folding sink 2 units: 1 uA} 660 560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M5 l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l17 lab=PG}
C {lab_pin.sym} 20 510 0 1 {name=l18 lab=FA}
C {lab_pin.sym} -20 480 0 0 {name=l19 lab=NBC}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=VSS}
T {NMOS cascode unit, 0.5 uA} 60 440 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 480 0 0 {name=M6 l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 620 510 0 1 {name=l22 lab=FB}
C {lab_pin.sym} 580 480 0 0 {name=l23 lab=NBC}
C {lab_pin.sym} 620 480 0 1 {name=l24 lab=VSS}
T {NMOS cascode unit, 0.5 uA} 660 440 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=M9 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=LA}
C {lab_pin.sym} 20 390 0 1 {name=l26 lab=PG}
C {lab_pin.sym} -20 360 0 0 {name=l27 lab=PBC}
C {lab_pin.sym} 20 360 0 1 {name=l28 lab=VDD}
T {PMOS cascode unit (wide swing, PBC)} 60 320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 360 0 0 {name=M10 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l29 lab=LB}
C {lab_pin.sym} 620 390 0 1 {name=l30 lab=OUT}
C {lab_pin.sym} 580 360 0 0 {name=l31 lab=PBC}
C {lab_pin.sym} 620 360 0 1 {name=l32 lab=VDD}
T {PMOS cascode unit} 660 320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M7 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l34 lab=LA}
C {lab_pin.sym} -20 0 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=VDD}
T {load mirror unit, 0.5 uA: OUT up to VDD - 0.6 V} 60 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M8 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l38 lab=LB}
C {lab_pin.sym} 580 0 0 0 {name=l39 lab=PG}
C {lab_pin.sym} 620 0 0 1 {name=l40 lab=VDD}
T {load mirror unit} 660 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MEN l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l42 lab=PG}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=EN}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=VDD}
T {EN low: load off, OUT left to the mirror's pull-up} 1260 -40 0 0 0 0.2 0.2 {}
T {No added compensation: OUT drives PB, ~70 PMOS gates (~3 pF), the dominant pole; a MOS capacitor on OUT lowered the crossing but not the phase there (the weak branch's path), see doc/notes/sce-loop-phase.md} 1200 500 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l45 lab=FA}
C {lab_pin.sym} 0 930 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 870 0 1 {name=l47 lab=FB}
C {lab_pin.sym} 200 930 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l49 lab=PG}
C {lab_pin.sym} 400 930 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l51 lab=LA}
C {lab_pin.sym} 600 930 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l53 lab=LB}
C {lab_pin.sym} 800 930 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l55 lab=OUT}
C {lab_pin.sym} 1000 930 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l57 lab=TAIL}
C {lab_pin.sym} 1200 930 0 1 {name=l58 lab=VSS}
T {Wire loads (estimated): 2-5 fF} 0 820 0 0 0 0.2 0.2 {}
