v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=PB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=PBC}
C {iopin.sym} -400 200 0 0 {name=p6 lab=NB}
C {iopin.sym} -400 240 0 0 {name=p7 lab=NBC}
C {iopin.sym} -400 280 0 0 {name=p8 lab=PBL}
C {iopin.sym} -400 320 0 0 {name=p9 lab=T_AMP}
C {iopin.sym} -400 360 0 0 {name=p10 lab=T_LINA}
C {iopin.sym} -400 400 0 0 {name=p11 lab=T_LINB}
C {iopin.sym} -400 440 0 0 {name=p12 lab=T_NL}
C {iopin.sym} -400 480 0 0 {name=p13 lab=T_I0}
C {iopin.sym} -400 520 0 0 {name=p14 lab=T_I80}
C {iopin.sym} -400 560 0 0 {name=p15 lab=T_C1}
C {iopin.sym} -400 600 0 0 {name=p16 lab=T_C2}
T {presco_mirror: cascode bias legs (NB, NBC, PBC), PMOS cascode copies of the 0.5 uA unit into every tail, local leg PBL for the comparator (DR7). EN low: PB, NBC, PBL to VDD; NB, PBC to VSS (DR6).} -400 -200 0 0 0 0.3 0.3 {}
T {PMOS unit 3u/4u at 0.5 uA (if ~ 26, L >= 2u for output conductance), NMOS unit 2u/5u at 0.5 uA (if ~ 20): one unit size for every copy, counts are integers.} -400 -150 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MINP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {ENB inverter, min size: static current 0} 60 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MINN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 20 150 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MOFFPB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {EN low: PB to VDD, all copies off} 460 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 0 {name=MOFFPBL l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 420 150 0 1 {name=l14 lab=PBL}
C {lab_pin.sym} 380 120 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 420 120 0 1 {name=l16 lab=VDD}
T {EN low: PBL to VDD} 460 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 240 0 0 {name=MOFFNBC l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 420 270 0 1 {name=l18 lab=NBC}
C {lab_pin.sym} 380 240 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 420 240 0 1 {name=l20 lab=VDD}
T {EN low: NBC to VDD, NMOS cascodes open (DR6)} 460 200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MOFFNB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=NB}
C {lab_pin.sym} 820 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=VSS}
T {EN low: NB to VSS, sinks off} 860 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 120 0 0 {name=MOFFPBC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l25 lab=PBC}
C {lab_pin.sym} 820 150 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 780 120 0 0 {name=l27 lab=ENB}
C {lab_pin.sym} 820 120 0 1 {name=l28 lab=VSS}
T {EN low: PBC to VSS, PMOS cascodes open (DR6)} 860 80 0 0 0 0.2 0.2 {}
T {NB leg 0.5 uA: 1 PMOS unit (no PBC cascode: NB must not wait for PBC, which NB itself makes) into NMOS unit under its cascode} 0 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MNBP l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l30 lab=NB}
C {lab_pin.sym} -20 500 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 20 500 0 1 {name=l32 lab=VDD}
T {unit, 0.5 uA, gate PB only} 60 460 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 740 0 0 {name=MNBNC l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l33 lab=NB}
C {lab_pin.sym} 20 770 0 1 {name=l34 lab=nb_b}
C {lab_pin.sym} -20 740 0 0 {name=l35 lab=NBC}
C {lab_pin.sym} 20 740 0 1 {name=l36 lab=VSS}
T {NMOS cascode unit, matches the amp's} 60 700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 860 0 0 {name=MNBN l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l37 lab=nb_b}
C {lab_pin.sym} 20 890 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} -20 860 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 20 860 0 1 {name=l40 lab=VSS}
T {NMOS unit: NB, if ~ 20} 60 820 0 0 0 0.2 0.2 {}
T {NBC leg 0.5 uA: NMOS diode of 12 units in series (S/12) sets NBC so the sinks keep ~ 0.25 V of Vds} 600 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MNBCP l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 620 530 0 1 {name=l42 lab=NBC}
C {lab_pin.sym} 580 500 0 0 {name=l43 lab=PB}
C {lab_pin.sym} 620 500 0 1 {name=l44 lab=VDD}
T {unit, 0.5 uA, gate PB only (no PBC: no deadlock)} 660 460 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 740 0 0 {name=MNBCN[11:0] l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 710 0 1 {name=l45 lab=NBC,nbc_s[10:0]}
C {lab_pin.sym} 620 770 0 1 {name=l46 lab=nbc_s[10:0],nbc_sw}
C {lab_pin.sym} 580 740 0 0 {name=l47 lab=NBC}
C {lab_pin.sym} 620 740 0 1 {name=l48 lab=VSS}
T {12 NMOS units in series: S/12} 660 700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 860 0 0 {name=MNBCSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l49 lab=nbc_sw}
C {lab_pin.sym} 620 890 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 580 860 0 0 {name=l51 lab=EN}
C {lab_pin.sym} 620 860 0 1 {name=l52 lab=VSS}
T {opens the leg when EN low (NBC at VDD)} 660 820 0 0 0 0.2 0.2 {}
T {PBC leg 0.5 uA: PMOS diode of 10 units in series (S/10) gives the copies ~ 0.35 V of Vsd} 1200 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MPBCSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1220 530 0 1 {name=l54 lab=pbc_sw}
C {lab_pin.sym} 1180 500 0 0 {name=l55 lab=ENB}
C {lab_pin.sym} 1220 500 0 1 {name=l56 lab=VDD}
T {opens the leg when EN low (PBC at VSS)} 1260 460 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 620 0 0 {name=MPBCP[9:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l57 lab=pbc_sw,pbc_s[8:0]}
C {lab_pin.sym} 1220 650 0 1 {name=l58 lab=pbc_s[8:0],PBC}
C {lab_pin.sym} 1180 620 0 0 {name=l59 lab=PBC}
C {lab_pin.sym} 1220 620 0 1 {name=l60 lab=VDD}
T {10 PMOS units in series: S/10} 1260 580 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 740 0 0 {name=MPBCNC l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 710 0 1 {name=l61 lab=PBC}
C {lab_pin.sym} 1220 770 0 1 {name=l62 lab=pbc_b}
C {lab_pin.sym} 1180 740 0 0 {name=l63 lab=NBC}
C {lab_pin.sym} 1220 740 0 1 {name=l64 lab=VSS}
T {NMOS cascode unit} 1260 700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 860 0 0 {name=MPBCN l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l65 lab=pbc_b}
C {lab_pin.sym} 1220 890 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1180 860 0 0 {name=l67 lab=NB}
C {lab_pin.sym} 1220 860 0 1 {name=l68 lab=VSS}
T {NMOS unit sink, 0.5 uA} 1260 820 0 0 0 0.2 0.2 {}
T {PBL leg 0.5 uA: local PMOS diode for the comparator tails only (DR7)} 1800 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 500 0 0 {name=MPBLP l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1820 530 0 1 {name=l70 lab=PBL}
C {lab_pin.sym} 1780 500 0 0 {name=l71 lab=PBL}
C {lab_pin.sym} 1820 500 0 1 {name=l72 lab=VDD}
T {PMOS unit diode: PBL} 1860 460 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 740 0 0 {name=MPBLNC l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 710 0 1 {name=l73 lab=PBL}
C {lab_pin.sym} 1820 770 0 1 {name=l74 lab=pbl_b}
C {lab_pin.sym} 1780 740 0 0 {name=l75 lab=NBC}
C {lab_pin.sym} 1820 740 0 1 {name=l76 lab=VSS}
T {NMOS cascode unit} 1860 700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 860 0 0 {name=MPBLN l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l77 lab=pbl_b}
C {lab_pin.sym} 1820 890 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1780 860 0 0 {name=l79 lab=NB}
C {lab_pin.sym} 1820 860 0 1 {name=l80 lab=VSS}
T {NMOS unit sink, 0.5 uA} 1860 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MAMPP[1:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 20 1230 0 1 {name=l82 lab=t_amp_a}
C {lab_pin.sym} -20 1200 0 0 {name=l83 lab=PB}
C {lab_pin.sym} 20 1200 0 1 {name=l84 lab=VDD}
T {2 units: 1 uA: extractor amplifier tail} 60 1160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=MAMPC[1:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l85 lab=t_amp_a}
C {lab_pin.sym} 20 1350 0 1 {name=l86 lab=T_AMP}
C {lab_pin.sym} -20 1320 0 0 {name=l87 lab=PBC}
C {lab_pin.sym} 20 1320 0 1 {name=l88 lab=VDD}
T {2 cascode units, drain at 1.5-2.4 V} 60 1280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1260 0 0 {name=CPAMP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1230 0 1 {name=l89 lab=t_amp_a}
C {lab_pin.sym} 300 1290 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MLINAP[11:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 620 1230 0 1 {name=l92 lab=t_lina_a}
C {lab_pin.sym} 580 1200 0 0 {name=l93 lab=PB}
C {lab_pin.sym} 620 1200 0 1 {name=l94 lab=VDD}
T {12 units: 6 uA: lin OTA A tail (plus DIA)} 660 1160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1320 0 0 {name=MLINAC[11:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l95 lab=t_lina_a}
C {lab_pin.sym} 620 1350 0 1 {name=l96 lab=T_LINA}
C {lab_pin.sym} 580 1320 0 0 {name=l97 lab=PBC}
C {lab_pin.sym} 620 1320 0 1 {name=l98 lab=VDD}
T {12 cascode units, drain at 1.5-2.4 V} 660 1280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1260 0 0 {name=CPLINA model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1230 0 1 {name=l99 lab=t_lina_a}
C {lab_pin.sym} 900 1290 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MLINBP[11:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1220 1230 0 1 {name=l102 lab=t_linb_a}
C {lab_pin.sym} 1180 1200 0 0 {name=l103 lab=PB}
C {lab_pin.sym} 1220 1200 0 1 {name=l104 lab=VDD}
T {12 units: 6 uA: lin OTA B tail (plus DIB)} 1260 1160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1320 0 0 {name=MLINBC[11:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 1 {name=l105 lab=t_linb_a}
C {lab_pin.sym} 1220 1350 0 1 {name=l106 lab=T_LINB}
C {lab_pin.sym} 1180 1320 0 0 {name=l107 lab=PBC}
C {lab_pin.sym} 1220 1320 0 1 {name=l108 lab=VDD}
T {12 cascode units, drain at 1.5-2.4 V} 1260 1280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1260 0 0 {name=CPLINB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1230 0 1 {name=l109 lab=t_linb_a}
C {lab_pin.sym} 1500 1290 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1200 0 0 {name=MNLP[5:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1820 1230 0 1 {name=l112 lab=t_nl_a}
C {lab_pin.sym} 1780 1200 0 0 {name=l113 lab=PB}
C {lab_pin.sym} 1820 1200 0 1 {name=l114 lab=VDD}
T {6 units: 3 uA: limiter tail (plus DIN)} 1860 1160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1320 0 0 {name=MNLC[5:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l115 lab=t_nl_a}
C {lab_pin.sym} 1820 1350 0 1 {name=l116 lab=T_NL}
C {lab_pin.sym} 1780 1320 0 0 {name=l117 lab=PBC}
C {lab_pin.sym} 1820 1320 0 1 {name=l118 lab=VDD}
T {6 cascode units, drain at 1.5-2.4 V} 1860 1280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1260 0 0 {name=CPNL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 1 {name=l119 lab=t_nl_a}
C {lab_pin.sym} 2100 1290 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1200 0 0 {name=MI0P[3:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2420 1230 0 1 {name=l122 lab=t_i0_a}
C {lab_pin.sym} 2380 1200 0 0 {name=l123 lab=PB}
C {lab_pin.sym} 2420 1200 0 1 {name=l124 lab=VDD}
T {4 units: 2 uA: interpolator pair 0 C} 2460 1160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1320 0 0 {name=MI0C[3:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1290 0 1 {name=l125 lab=t_i0_a}
C {lab_pin.sym} 2420 1350 0 1 {name=l126 lab=T_I0}
C {lab_pin.sym} 2380 1320 0 0 {name=l127 lab=PBC}
C {lab_pin.sym} 2420 1320 0 1 {name=l128 lab=VDD}
T {4 cascode units, drain at 1.5-2.4 V} 2460 1280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1260 0 0 {name=CPI0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 1230 0 1 {name=l129 lab=t_i0_a}
C {lab_pin.sym} 2700 1290 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1200 0 0 {name=MI80P[3:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 3020 1230 0 1 {name=l132 lab=t_i80_a}
C {lab_pin.sym} 2980 1200 0 0 {name=l133 lab=PB}
C {lab_pin.sym} 3020 1200 0 1 {name=l134 lab=VDD}
T {4 units: 2 uA: interpolator pair 80 C} 3060 1160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1320 0 0 {name=MI80C[3:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1290 0 1 {name=l135 lab=t_i80_a}
C {lab_pin.sym} 3020 1350 0 1 {name=l136 lab=T_I80}
C {lab_pin.sym} 2980 1320 0 0 {name=l137 lab=PBC}
C {lab_pin.sym} 3020 1320 0 1 {name=l138 lab=VDD}
T {4 cascode units, drain at 1.5-2.4 V} 3060 1280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 1260 0 0 {name=CPI80 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3300 1230 0 1 {name=l139 lab=t_i80_a}
C {lab_pin.sym} 3300 1290 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MC1P[7:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 20 1630 0 1 {name=l142 lab=T_C1}
C {lab_pin.sym} -20 1600 0 0 {name=l143 lab=PBL}
C {lab_pin.sym} 20 1600 0 1 {name=l144 lab=VDD}
T {8 units on PBL: 4 uA, no cascode so comparator edges reach only PBL} 60 1560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1600 0 0 {name=MC2P[7:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 620 1630 0 1 {name=l146 lab=T_C2}
C {lab_pin.sym} 580 1600 0 0 {name=l147 lab=PBL}
C {lab_pin.sym} 620 1600 0 1 {name=l148 lab=VDD}
T {8 units on PBL: 4 uA, no cascode so comparator edges reach only PBL} 660 1560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l149 lab=PB}
C {lab_pin.sym} 0 2030 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 2000 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1970 0 1 {name=l151 lab=PBC}
C {lab_pin.sym} 200 2030 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 2000 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1970 0 1 {name=l153 lab=NB}
C {lab_pin.sym} 400 2030 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 2000 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1970 0 1 {name=l155 lab=NBC}
C {lab_pin.sym} 600 2030 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 2000 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1970 0 1 {name=l157 lab=PBL}
C {lab_pin.sym} 800 2030 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 2000 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 1 {name=l159 lab=ENB}
C {lab_pin.sym} 1000 2030 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2000 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 1 {name=l161 lab=nb_b}
C {lab_pin.sym} 1200 2030 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 2000 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 1970 0 1 {name=l163 lab=pbc_b}
C {lab_pin.sym} 1400 2030 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2000 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1970 0 1 {name=l165 lab=pbl_b}
C {lab_pin.sym} 1600 2030 0 1 {name=l166 lab=VSS}
T {Wire loads (estimated): 10 fF on the long PB and PBC lines, 5 fF on NB, NBC, PBL, 2-3 fF on inner nodes} 0 1920 0 0 0 0.2 0.2 {}
