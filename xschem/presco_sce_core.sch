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
C {iopin.sym} -400 200 0 0 {name=p6 lab=VCHS}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VCHW}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VREF}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VREFF}
T {presco_sce_core: specific-current extractor branches (Heim-style tapped transistors), start-up, VREF filter. Sizes: 'OTA-C oscillator with low frequency variations...' section IV-A, eq. 10-13.} -400 -200 0 0 0 0.3 0.3 {}
T {Strong tapped transistor S2/S1 = 3 at I_X = 1 uA: if = 47 (exact eq. 10 = eq. 12), 70 (eq. 13); weak pair S5/S4 = 5 at I_X/16: VCHW = phit ln(6*11) = 108 mV, if <= 0.1.} -400 -150 0 0 0 0.3 0.3 {}
T {Strong branch, I_X = 2 PMOS units = 1.0 uA} 0 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MXP[1:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l2 lab=xs_a}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=PB}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
T {2 units: I_X = 1.0 uA} 60 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MXC[1:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l5 lab=xs_a}
C {lab_pin.sym} 20 350 0 1 {name=l6 lab=VREF}
C {lab_pin.sym} -20 320 0 0 {name=l7 lab=PBC}
C {lab_pin.sym} 20 320 0 1 {name=l8 lab=VDD}
T {2 cascode units} 60 280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MS2[2:0] l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=VREF}
C {lab_pin.sym} 20 470 0 1 {name=l10 lab=VCHS}
C {lab_pin.sym} -20 440 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=VSS}
T {S2 = 3 units in parallel (S = 1.5), saturated, diode at VREF} 60 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=MS1 l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l13 lab=VCHS}
C {lab_pin.sym} 20 590 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -20 560 0 0 {name=l15 lab=VREF}
C {lab_pin.sym} 20 560 0 1 {name=l16 lab=VSS}
T {S1 = 1 unit (S = 0.5), ohmic; unit 5u/10u: long L for ACM validity, W sets I_X = if * S1 * Isq ~ 1 uA at if = 47} 60 520 0 0 0 0.2 0.2 {}
T {Weak branch, two legs of I_X/16 = 62.5 nA: PMOS 8 units in series (S/8) under 8 cascode units in series} 700 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=MW1P[7:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l17 lab=VDD,w1p[6:0]}
C {lab_pin.sym} 720 230 0 1 {name=l18 lab=w1p[6:0],w1_a}
C {lab_pin.sym} 680 200 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 720 200 0 1 {name=l20 lab=VDD}
T {8 units in series: 0.5 uA / 8} 760 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 320 0 0 {name=MW1C[7:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l21 lab=w1_a,w1c[6:0]}
C {lab_pin.sym} 720 350 0 1 {name=l22 lab=w1c[6:0],WG1}
C {lab_pin.sym} 680 320 0 0 {name=l23 lab=PBC}
C {lab_pin.sym} 720 320 0 1 {name=l24 lab=VDD}
T {8 cascode units in series: same current density} 760 280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MW2P[7:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=VDD,w2p[6:0]}
C {lab_pin.sym} 1220 230 0 1 {name=l26 lab=w2p[6:0],w2_a}
C {lab_pin.sym} 1180 200 0 0 {name=l27 lab=PB}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=VDD}
T {8 units in series: 0.5 uA / 8} 1260 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 320 0 0 {name=MW2C[7:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l29 lab=w2_a,w2c[6:0]}
C {lab_pin.sym} 1220 350 0 1 {name=l30 lab=w2c[6:0],WG2}
C {lab_pin.sym} 1180 320 0 0 {name=l31 lab=PBC}
C {lab_pin.sym} 1220 320 0 1 {name=l32 lab=VDD}
T {8 cascode units in series} 1260 280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 440 0 0 {name=MW5B[19:0] l=3u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l33 lab=WG2}
C {lab_pin.sym} 1220 470 0 1 {name=l34 lab=VCHW}
C {lab_pin.sym} 1180 440 0 0 {name=l35 lab=WG2}
C {lab_pin.sym} 1220 440 0 1 {name=l36 lab=VSS}
T {upper S5 = 20 units, saturated, diode at WG2} 1260 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 560 0 0 {name=MW4B[3:0] l=3u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l37 lab=VCHW}
C {lab_pin.sym} 1220 590 0 1 {name=l38 lab=TAP1}
C {lab_pin.sym} 1180 560 0 0 {name=l39 lab=WG2}
C {lab_pin.sym} 1220 560 0 1 {name=l40 lab=VSS}
T {upper S4 = 4 units, ohmic: VCHW - TAP1 = phit ln(1 + S5/S4)} 1260 520 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 440 0 0 {name=MW5A[19:0] l=3u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l41 lab=WG1}
C {lab_pin.sym} 720 470 0 1 {name=l42 lab=TAP1}
C {lab_pin.sym} 680 440 0 0 {name=l43 lab=WG1}
C {lab_pin.sym} 720 440 0 1 {name=l44 lab=VSS}
T {lower S5 = 20 units, saturated, diode at WG1} 760 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 560 0 0 {name=MW4A[3:0] l=3u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l45 lab=TAP1}
C {lab_pin.sym} 720 590 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 680 560 0 0 {name=l47 lab=WG1}
C {lab_pin.sym} 720 560 0 1 {name=l48 lab=VSS}
T {lower S4 = 4 units, carries 2 I_X/16: TAP1 = phit ln(1 + 2 S5/S4), if = 0.09} 760 520 0 0 0 0.2 0.2 {}
T {weak unit 18u/3u (S = 6): 48 units, if <= 0.1 at 62.5 nA per leg} 700 660 0 0 0 0.2 0.2 {}
T {VREFF = VREF through a long-L pass device onto the 6 pF of presco_sce_cap (DR4), tau ~ 1.5 us} 1900 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 200 0 0 {name=MPASS l=30u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l49 lab=VREF}
C {lab_pin.sym} 1920 230 0 1 {name=l50 lab=VREFF}
C {lab_pin.sym} 1880 200 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1920 200 0 1 {name=l52 lab=VSS}
T {pass 0.6u/30u, gate on VDD: ~250 kOhm triode} 1960 160 0 0 0 0.2 0.2 {}
T {Start-up: pulls PB down while the sensed copy of the branch current is below ~20 % of its final value; released by that PMOS copy, not by a voltage that the start-up raises.} 0 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MINP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l62 lab=ENB}
C {lab_pin.sym} -20 900 0 0 {name=l63 lab=EN}
C {lab_pin.sym} 20 900 0 1 {name=l64 lab=VDD}
T {ENB inverter} 60 860 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1020 0 0 {name=MINN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l65 lab=ENB}
C {lab_pin.sym} 20 1050 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} -20 1020 0 0 {name=l67 lab=EN}
C {lab_pin.sym} 20 1020 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 900 0 0 {name=MSCP l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 520 930 0 1 {name=l70 lab=sc_a}
C {lab_pin.sym} 480 900 0 0 {name=l71 lab=PB}
C {lab_pin.sym} 520 900 0 1 {name=l72 lab=VDD}
T {sense copy: 1 unit, 0.5 uA when running} 560 860 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1020 0 0 {name=MSCC l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 990 0 1 {name=l73 lab=sc_a}
C {lab_pin.sym} 520 1050 0 1 {name=l74 lab=SNS}
C {lab_pin.sym} 480 1020 0 0 {name=l75 lab=PBC}
C {lab_pin.sym} 520 1020 0 1 {name=l76 lab=VDD}
T {cascode unit} 560 980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1140 0 0 {name=MSD l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1110 0 1 {name=l77 lab=SNS}
C {lab_pin.sym} 520 1170 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 480 1140 0 0 {name=l79 lab=SNS}
C {lab_pin.sym} 520 1140 0 1 {name=l80 lab=VSS}
T {NMOS unit diode} 560 1100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1140 0 0 {name=MSK[3:0] l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1110 0 1 {name=l81 lab=SU}
C {lab_pin.sym} 1020 1170 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 980 1140 0 0 {name=l83 lab=SNS}
C {lab_pin.sym} 1020 1140 0 1 {name=l84 lab=VSS}
T {4 units: sinks 4x the copy; beats the pull-up once the copy exceeds ~20 %} 1060 1100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=MSPU[3:0] l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l85 lab=VDD,su_p[2:0]}
C {lab_pin.sym} 1020 930 0 1 {name=l86 lab=su_p[2:0],SU}
C {lab_pin.sym} 980 900 0 0 {name=l87 lab=ENB}
C {lab_pin.sym} 1020 900 0 1 {name=l88 lab=VDD}
T {pull-up 4 x 0.3u/20u in series: ~0.3 uA when EN high} 1060 860 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 900 0 0 {name=MSOFF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l89 lab=SU}
C {lab_pin.sym} 1520 930 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1480 900 0 0 {name=l91 lab=ENB}
C {lab_pin.sym} 1520 900 0 1 {name=l92 lab=VSS}
T {EN low: SU held low} 1560 860 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1140 0 0 {name=MST l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1110 0 1 {name=l93 lab=PB}
C {lab_pin.sym} 1520 1170 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1480 1140 0 0 {name=l95 lab=SU}
C {lab_pin.sym} 1520 1140 0 1 {name=l96 lab=VSS}
T {start-up device 1u/1u: pulls PB hard (tens of uA) so the release comes within ~0.3 us; off (gate at 0) once released} 1560 1100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l97 lab=VREF}
C {lab_pin.sym} 0 1530 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1470 0 1 {name=l99 lab=VCHS}
C {lab_pin.sym} 200 1530 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1470 0 1 {name=l101 lab=VCHW}
C {lab_pin.sym} 400 1530 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1470 0 1 {name=l103 lab=TAP1}
C {lab_pin.sym} 600 1530 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1500 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 1470 0 1 {name=l105 lab=WG1}
C {lab_pin.sym} 800 1530 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 1 {name=l107 lab=WG2}
C {lab_pin.sym} 1000 1530 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l109 lab=xs_a}
C {lab_pin.sym} 1200 1530 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1500 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 1 {name=l111 lab=w1_a}
C {lab_pin.sym} 1400 1530 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 1500 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 1 {name=l113 lab=w2_a}
C {lab_pin.sym} 1600 1530 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 1500 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 1 {name=l115 lab=VREFF}
C {lab_pin.sym} 1800 1530 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 1 {name=l117 lab=ENB}
C {lab_pin.sym} 2000 1530 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 1500 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 1470 0 1 {name=l119 lab=SNS}
C {lab_pin.sym} 2200 1530 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 1500 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 1 {name=l121 lab=SU}
C {lab_pin.sym} 2400 1530 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 1500 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 1470 0 1 {name=l123 lab=sc_a}
C {lab_pin.sym} 2600 1530 0 1 {name=l124 lab=VSS}
T {Wire loads (estimated): 5 fF on branch nodes and VREF, 2-3 fF on short inner nets} 0 1420 0 0 0 0.2 0.2 {}
