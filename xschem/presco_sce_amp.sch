v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {presco_sce_amp: extractor amplifier, PMOS-input folded cascode} -800 -760 0 0 0.3 0.3 {}
T {INP = VCHS sits on the diode side of the load, so INP up raises OUT (= PB), which closes the extractor's loop negatively.
Each mV of input-referred offset moves I_X by about 2.6 % against VCHW = 109 mV, so the sinks and loads that set it are sized for area.} -800 -720 0 0 0.2 0.2 {}
C {iopin.sym} -800 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -520 0 0 {name=p2 lab=VSS}
C {iopin.sym} -800 -480 0 0 {name=p3 lab=EN}
C {iopin.sym} -800 -440 0 0 {name=p4 lab=INP}
C {iopin.sym} -800 -400 0 0 {name=p5 lab=INN}
C {iopin.sym} -800 -360 0 0 {name=p6 lab=OUT}
C {iopin.sym} -800 -320 0 0 {name=p7 lab=TAIL}
C {iopin.sym} -800 -280 0 0 {name=p8 lab=NB}
C {iopin.sym} -800 -240 0 0 {name=p9 lab=NBC}
C {iopin.sym} -800 -200 0 0 {name=p10 lab=PBC}
N -240 -600 20 -600 {lab=VDD}
N 20 -600 60 -600 {lab=VDD}
N 60 -600 220 -600 {lab=VDD}
N 220 -600 260 -600 {lab=VDD}
N 260 -600 620 -600 {lab=VDD}
N 620 -600 660 -600 {lab=VDD}
C {lab_pin.sym} -240 -600 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -240 360 220 360 {lab=VSS}
N 220 360 260 360 {lab=VSS}
N 260 360 620 360 {lab=VSS}
N 620 360 660 360 {lab=VSS}
C {lab_pin.sym} -240 360 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -520 0 0 {name=MEN l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -600 20 -550 {lab=VDD}
N 20 -520 60 -520 {lab=VDD}
N 60 -520 60 -600 {lab=VDD}
N -20 -520 -80 -520 {lab=EN}
C {lab_pin.sym} -80 -520 0 0 {name=l3 sig_type=std_logic lab=EN}
N 20 -490 20 -180 {lab=PG}
T {EN low: load off, OUT left to the mirror's pull-up} -200 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -520 0 0 {name=M7A[1:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -440 0 0 {name=M7B[1:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -600 220 -550 {lab=VDD}
N 220 -490 220 -470 {lab=la1[1:0]}
C {lab_wire.sym} 220 -480 0 1 {name=l4 sig_type=std_logic lab=la1[1:0]}
N 220 -520 260 -520 {lab=VDD}
N 220 -440 260 -440 {lab=VDD}
N 260 -600 260 -520 {lab=VDD}
N 260 -520 260 -440 {lab=VDD}
N 260 -440 260 -240 {lab=VDD}
N 140 -520 180 -520 {lab=PG}
N 140 -440 180 -440 {lab=PG}
N 140 -520 140 -440 {lab=PG}
N 140 -440 140 -180 {lab=PG}
T {load, diode side: 2 strings of 2 x 3u/4u (W/L 0.75 of one unit, 48 um2), 0.5 uA
same W/L as one mirror unit, so its VSD fits the PBC bias at every corner
(one string of two left M7 short of headroom: the loop settled unbalanced at ss_cold)
3 x 3 units cost 17 deg of phase margin (PG node)} 300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -240 0 0 {name=M9 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -410 220 -270 {lab=LA}
C {lab_wire.sym} 220 -300 0 1 {name=l6 sig_type=std_logic lab=LA}
N 220 -240 260 -240 {lab=VDD}
N 180 -240 160 -240 {lab=PBC}
C {lab_pin.sym} 160 -240 0 0 {name=l7 sig_type=std_logic lab=PBC}
T {wide-swing cascode unit} 300 -250 0 0 0.2 0.2 {}
N 220 -210 220 -180 {lab=PG}
N 20 -180 140 -180 {lab=PG}
N 140 -180 220 -180 {lab=PG}
N 220 -180 540 -180 {lab=PG}
C {lab_wire.sym} 380 -180 0 0 {name=l8 sig_type=std_logic lab=PG}
N 220 -180 220 -130 {lab=PG}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M5 l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 -100 140 -100 {lab=NBC}
C {lab_pin.sym} 140 -100 0 0 {name=l9 sig_type=std_logic lab=NBC}
N 220 -100 260 -100 {lab=VSS}
C {lab_pin.sym} 260 -100 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {NMOS cascode unit, 0.5 uA} 300 -110 0 0 0.2 0.2 {}
N 220 -70 220 120 {lab=FA}
C {lab_wire.sym} 220 40 0 1 {name=l11 sig_type=std_logic lab=FA}
N 220 120 220 150 {lab=FA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 180 0 0 {name=M3A[7:0] l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=M3B[7:0] l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 210 220 230 {lab=sa1[7:0]}
C {lab_wire.sym} 220 220 0 1 {name=l40 sig_type=std_logic lab=sa1[7:0]}
N 180 180 140 180 {lab=NB}
N 180 260 140 260 {lab=NB}
N 140 180 140 260 {lab=NB}
N 140 180 100 180 {lab=NB}
C {lab_pin.sym} 100 180 0 0 {name=l12 sig_type=std_logic lab=NB}
N 220 290 220 360 {lab=VSS}
N 220 180 260 180 {lab=VSS}
N 220 260 260 260 {lab=VSS}
N 260 180 260 260 {lab=VSS}
N 260 260 260 360 {lab=VSS}
T {folding sink: 8 strings of 2 x 4u/20u (W/L 0.8, two NB units), 1 uA, 1280 um2
its gm equals the pair's, so only area lowers its offset share
(2 x 2u/5u gave about 2.4 mV)} 300 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 60 0 0 {name=M1[7:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -220 60 -300 60 {lab=INP}
C {lab_pin.sym} -300 60 0 0 {name=l13 sig_type=std_logic lab=INP}
N -180 30 -180 0 {lab=TAIL}
N -180 0 -180 -40 {lab=TAIL}
C {lab_pin.sym} -180 -40 0 1 {name=l14 sig_type=std_logic lab=TAIL}
N -180 60 -140 60 {lab=TAIL}
N -140 60 -140 0 {lab=TAIL}
N -180 0 -140 0 {lab=TAIL}
N -180 90 -180 120 {lab=FA}
N -180 120 220 120 {lab=FA}
T {INP pair half: 8 x 4u/4u (128 um2), 0.5 uA, moderate inversion, well on TAIL
16 units cost 5 deg of phase margin for 0.1 mV} -480 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -520 0 0 {name=M8A[1:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -440 0 0 {name=M8B[1:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -600 620 -550 {lab=VDD}
N 620 -490 620 -470 {lab=lb1[1:0]}
C {lab_wire.sym} 620 -480 0 1 {name=l15 sig_type=std_logic lab=lb1[1:0]}
N 620 -520 660 -520 {lab=VDD}
N 620 -440 660 -440 {lab=VDD}
N 660 -600 660 -520 {lab=VDD}
N 660 -520 660 -440 {lab=VDD}
N 660 -440 660 -240 {lab=VDD}
N 540 -520 580 -520 {lab=PG}
N 540 -440 580 -440 {lab=PG}
N 540 -520 540 -440 {lab=PG}
N 540 -440 540 -180 {lab=PG}
T {load, output side: as the diode side} 700 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -240 0 0 {name=M10 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -410 620 -270 {lab=LB}
C {lab_wire.sym} 620 -300 0 1 {name=l17 sig_type=std_logic lab=LB}
N 620 -240 660 -240 {lab=VDD}
N 580 -240 560 -240 {lab=PBC}
C {lab_pin.sym} 560 -240 0 0 {name=l18 sig_type=std_logic lab=PBC}
N 620 -210 620 -160 {lab=OUT}
N 620 -160 620 -130 {lab=OUT}
N 620 -160 1000 -160 {lab=OUT}
C {lab_pin.sym} 1000 -160 0 1 {name=l19 sig_type=std_logic lab=OUT}
T {No added compensation: OUT drives PB (about 3 pF of mirror gates),
the dominant pole; see doc/notes/sce-loop-phase.md} 700 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=M6 l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 -100 540 -100 {lab=NBC}
C {lab_pin.sym} 540 -100 0 0 {name=l20 sig_type=std_logic lab=NBC}
N 620 -100 660 -100 {lab=VSS}
C {lab_pin.sym} 660 -100 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 620 -70 620 120 {lab=FB}
C {lab_wire.sym} 620 40 0 1 {name=l22 sig_type=std_logic lab=FB}
N 620 120 620 150 {lab=FB}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 180 0 0 {name=M4A[7:0] l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=M4B[7:0] l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 210 620 230 {lab=sb1[7:0]}
C {lab_wire.sym} 620 220 0 1 {name=l41 sig_type=std_logic lab=sb1[7:0]}
N 580 180 540 180 {lab=NB}
N 580 260 540 260 {lab=NB}
N 540 180 540 260 {lab=NB}
N 540 180 500 180 {lab=NB}
C {lab_pin.sym} 500 180 0 0 {name=l23 sig_type=std_logic lab=NB}
N 620 290 620 360 {lab=VSS}
N 620 180 660 180 {lab=VSS}
N 620 260 660 260 {lab=VSS}
N 660 180 660 260 {lab=VSS}
N 660 260 660 360 {lab=VSS}
T {folding sink, output side: as M3} 700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 60 0 0 {name=M2[7:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 780 60 720 60 {lab=INN}
C {lab_pin.sym} 720 60 0 0 {name=l24 sig_type=std_logic lab=INN}
N 820 30 820 0 {lab=TAIL}
N 820 0 820 -40 {lab=TAIL}
C {lab_pin.sym} 820 -40 0 1 {name=l25 sig_type=std_logic lab=TAIL}
N 820 60 860 60 {lab=TAIL}
N 860 60 860 0 {lab=TAIL}
N 820 0 860 0 {lab=TAIL}
N 820 90 820 120 {lab=FB}
N 820 120 620 120 {lab=FB}
T {INN pair half: as M1} 880 50 0 0 0.2 0.2 {}
