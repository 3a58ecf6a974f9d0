v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {presco_sce_core: extractor branches, start-up and VREF pass device} -600 -760 0 0 0.3 0.3 {}
T {Tapped transistors after "OTA-C oscillator with low frequency variations", section IV-A, eq. 10-13.
Strong S2/S1 = 3 at I_X = 1 uA: if = 47. Weak S5/S4 = 5 at I_X/16: VCHW = phit ln(6 * 11) = 108 mV, if <= 0.1.
Series-parallel arrays of one unit keep each ratio exact while the ohmic parts get the area that matching needs.} -600 -720 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=EN}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=PB}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=PBC}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=VCHS}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=VCHW}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=VREF}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=VREFF}
N -200 -540 20 -540 {lab=VDD}
N 20 -540 60 -540 {lab=VDD}
N 60 -540 420 -540 {lab=VDD}
N 420 -540 460 -540 {lab=VDD}
N 460 -540 820 -540 {lab=VDD}
N 820 -540 860 -540 {lab=VDD}
N 860 -540 1220 -540 {lab=VDD}
N 1220 -540 1260 -540 {lab=VDD}
N 1260 -540 1420 -540 {lab=VDD}
N 1420 -540 1460 -540 {lab=VDD}
C {lab_pin.sym} -200 -540 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -200 240 20 240 {lab=VSS}
N 20 240 420 240 {lab=VSS}
N 420 240 1220 240 {lab=VSS}
N 1220 240 1420 240 {lab=VSS}
N 1420 240 1620 240 {lab=VSS}
N 1620 240 1820 240 {lab=VSS}
N 1820 240 2020 240 {lab=VSS}
C {lab_pin.sym} -200 240 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {Strong branch} -40 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=MXPA[3:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -380 0 0 {name=MXPB[3:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -540 20 -490 {lab=VDD}
N 20 -430 20 -410 {lab=xp_m[3:0]}
C {lab_wire.sym} 20 -420 0 1 {name=l3 sig_type=std_logic lab=xp_m[3:0]}
N 20 -460 60 -460 {lab=VDD}
N 20 -380 60 -380 {lab=VDD}
N 20 -300 60 -300 {lab=VDD}
N 60 -540 60 -460 {lab=VDD}
N 60 -460 60 -380 {lab=VDD}
N 60 -380 60 -300 {lab=VDD}
N -20 -460 -60 -460 {lab=PB}
N -20 -380 -60 -380 {lab=PB}
N -60 -460 -60 -380 {lab=PB}
N -60 -460 -100 -460 {lab=PB}
C {lab_pin.sym} -100 -460 0 0 {name=l4 sig_type=std_logic lab=PB}
T {I_X source: 4 strings of 2 x 3u/4u,
W/L of two mirror units (1.0 uA), 96 um2:
its VT sets I_X against every tail copy} 100 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MXC[1:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -350 20 -330 {lab=xs_a}
C {lab_wire.sym} 20 -340 0 1 {name=l5 sig_type=std_logic lab=xs_a}
N -20 -300 -40 -300 {lab=PBC}
C {lab_pin.sym} -40 -300 0 0 {name=l6 sig_type=std_logic lab=PBC}
T {2 cascode units} 100 -310 0 0 0.2 0.2 {}
N 20 -270 20 -250 {lab=VREF}
N 20 -250 20 -230 {lab=VREF}
N 20 -250 -60 -250 {lab=VREF}
N -60 -250 -100 -250 {lab=VREF}
C {lab_pin.sym} -100 -250 0 0 {name=l7 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MS2A[5:0] l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MS2B[5:0] l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -170 20 -150 {lab=s2_m[5:0]}
C {lab_wire.sym} 20 -160 0 1 {name=l8 sig_type=std_logic lab=s2_m[5:0]}
T {S2: 6 strings of 2 x 5u/10u (S = 1.5), saturated, diode at VREF, 600 um2} 100 -210 0 0 0.2 0.2 {}
N 20 -90 20 -70 {lab=VCHS}
N 20 -70 20 -50 {lab=VCHS}
N 20 -70 100 -70 {lab=VCHS}
C {lab_pin.sym} 100 -70 0 1 {name=l9 sig_type=std_logic lab=VCHS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 0 {name=MS1A[1:0] l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MS1B[1:0] l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 10 20 30 {lab=s1_m[1:0]}
C {lab_wire.sym} 20 20 0 1 {name=l10 sig_type=std_logic lab=s1_m[1:0]}
N 20 90 20 240 {lab=VSS}
T {S1: 2 strings of 2 x 5u/10u (S = 0.5), ohmic, 200 um2.
At one unit its VT mismatch against S2 moved I_X by 1.7 %} 100 -10 0 0 0.2 0.2 {}
N -20 -200 -60 -200 {lab=VREF}
N -20 -120 -60 -120 {lab=VREF}
N -20 -20 -60 -20 {lab=VREF}
N -20 60 -60 60 {lab=VREF}
N -60 -250 -60 -200 {lab=VREF}
N -60 -200 -60 -120 {lab=VREF}
N -60 -120 -60 -20 {lab=VREF}
N -60 -20 -60 60 {lab=VREF}
N 20 -200 50 -200 {lab=VSS}
C {lab_pin.sym} 50 -200 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 20 -120 50 -120 {lab=VSS}
C {lab_pin.sym} 50 -120 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 20 -20 50 -20 {lab=VSS}
C {lab_pin.sym} 50 -20 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 20 60 50 60 {lab=VSS}
C {lab_pin.sym} 50 60 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {Weak branch, two legs of I_X/16 = 62.5 nA} 360 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -460 0 0 {name=MW1P[7:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -490 0 1 {name=l15 sig_type=std_logic lab=VDD,w1p[6:0]}
C {lab_pin.sym} 420 -430 0 1 {name=l16 sig_type=std_logic lab=w1p[6:0],w1_a}
N 380 -460 360 -460 {lab=PB}
C {lab_pin.sym} 360 -460 0 0 {name=l17 sig_type=std_logic lab=PB}
N 420 -460 460 -460 {lab=VDD}
N 420 -380 460 -380 {lab=VDD}
N 460 -540 460 -460 {lab=VDD}
N 460 -460 460 -380 {lab=VDD}
T {8 units in series, 0.5 uA / 8} 480 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -380 0 0 {name=MW1C[7:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -410 0 1 {name=l18 sig_type=std_logic lab=w1_a,w1c[6:0]}
N 380 -380 360 -380 {lab=PBC}
C {lab_pin.sym} 360 -380 0 0 {name=l19 sig_type=std_logic lab=PBC}
T {8 cascode units in series} 480 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -350 0 1 {name=l20 sig_type=std_logic lab=w1c[6:0],WG1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MW5A[19:0] l=3u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 -280 420 -230 {lab=WG1}
N 420 -280 340 -280 {lab=WG1}
C {lab_pin.sym} 420 -280 0 1 {name=l21 sig_type=std_logic lab=WG1}
N 340 -280 340 -200 {lab=WG1}
N 340 -200 340 -80 {lab=WG1}
N 340 -80 340 0 {lab=WG1}
N 340 -200 380 -200 {lab=WG1}
N 340 -80 380 -80 {lab=WG1}
N 340 0 380 0 {lab=WG1}
N 420 -200 450 -200 {lab=VSS}
C {lab_pin.sym} 450 -200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {lower S5: 20 units, saturated, diode at WG1} 480 -240 0 0 0.2 0.2 {}
N 420 -170 420 -140 {lab=TAP1}
N 420 -140 420 -110 {lab=TAP1}
N 420 -140 500 -140 {lab=TAP1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -80 0 0 {name=MW4AA[7:0] l=3u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MW4AB[7:0] l=3u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 -50 420 -30 {lab=w4a_m[7:0]}
C {lab_wire.sym} 420 -40 0 1 {name=l23 sig_type=std_logic lab=w4a_m[7:0]}
N 420 30 420 240 {lab=VSS}
N 420 -80 450 -80 {lab=VSS}
C {lab_pin.sym} 450 -80 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 420 0 450 0 {lab=VSS}
C {lab_pin.sym} 450 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {lower S4: 8 strings of 2 x 18u/3u (S = 24, four units' worth), ohmic,
carries 2 I_X/16. Four units gave 0.6 mV of VCHW spread with S4 of the upper leg:
the ohmic part is the one weak inversion makes sensitive} 480 -20 0 0 0.2 0.2 {}
N 500 -140 500 100 {lab=TAP1}
N 500 100 820 100 {lab=TAP1}
C {lab_wire.sym} 660 100 0 0 {name=l26 sig_type=std_logic lab=TAP1}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -460 0 0 {name=MW2P[7:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -490 0 1 {name=l27 sig_type=std_logic lab=VDD,w2p[6:0]}
C {lab_pin.sym} 820 -430 0 1 {name=l28 sig_type=std_logic lab=w2p[6:0],w2_a}
N 780 -460 760 -460 {lab=PB}
C {lab_pin.sym} 760 -460 0 0 {name=l29 sig_type=std_logic lab=PB}
N 820 -460 860 -460 {lab=VDD}
N 820 -380 860 -380 {lab=VDD}
N 860 -540 860 -460 {lab=VDD}
N 860 -460 860 -380 {lab=VDD}
T {as the first leg} 880 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -380 0 0 {name=MW2C[7:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -410 0 1 {name=l30 sig_type=std_logic lab=w2_a,w2c[6:0]}
N 780 -380 760 -380 {lab=PBC}
C {lab_pin.sym} 760 -380 0 0 {name=l31 sig_type=std_logic lab=PBC}
C {lab_pin.sym} 820 -350 0 1 {name=l32 sig_type=std_logic lab=w2c[6:0],WG2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MW5B[19:0] l=3u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 -280 820 -230 {lab=WG2}
N 820 -280 740 -280 {lab=WG2}
C {lab_pin.sym} 820 -280 0 1 {name=l33 sig_type=std_logic lab=WG2}
N 740 -280 740 -200 {lab=WG2}
N 740 -200 740 -80 {lab=WG2}
N 740 -80 740 0 {lab=WG2}
N 740 -200 780 -200 {lab=WG2}
N 740 -80 780 -80 {lab=WG2}
N 740 0 780 0 {lab=WG2}
N 820 -200 850 -200 {lab=VSS}
C {lab_pin.sym} 850 -200 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {upper S5: 20 units, saturated, diode at WG2} 880 -240 0 0 0.2 0.2 {}
N 820 -170 820 -140 {lab=VCHW}
N 820 -140 820 -110 {lab=VCHW}
N 820 -140 960 -140 {lab=VCHW}
C {lab_pin.sym} 960 -140 0 1 {name=l35 sig_type=std_logic lab=VCHW}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -80 0 0 {name=MW4BA[7:0] l=3u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MW4BB[7:0] l=3u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 -50 820 -30 {lab=w4b_m[7:0]}
C {lab_wire.sym} 820 -40 0 1 {name=l36 sig_type=std_logic lab=w4b_m[7:0]}
N 820 30 820 100 {lab=TAP1}
N 820 -80 850 -80 {lab=VSS}
C {lab_pin.sym} 850 -80 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 820 0 850 0 {lab=VSS}
C {lab_pin.sym} 850 0 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {upper S4: as the lower, ohmic: VCHW - TAP1 = phit ln(1 + S5/S4)} 880 -20 0 0 0.2 0.2 {}
T {weak unit 18u/3u (S = 6), if <= 0.1 at 62.5 nA per leg} 360 160 0 0 0.2 0.2 {}
T {Start-up} 1160 -620 0 0 0.25 0.25 {}
T {Pulls PB down while the sensed copy of the branch current is below about 20 % of its final value.
It is released by that PMOS copy, not by a voltage that the start-up itself raises.} 1160 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -460 0 0 {name=MINP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 -540 1220 -490 {lab=VDD}
N 1220 -460 1260 -460 {lab=VDD}
N 1260 -540 1260 -460 {lab=VDD}
N 1180 -460 1160 -460 {lab=EN}
C {lab_pin.sym} 1160 -460 0 0 {name=l39 sig_type=std_logic lab=EN}
N 1220 -430 1220 150 {lab=ENB}
C {lab_wire.sym} 1220 -200 0 1 {name=l40 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 180 0 0 {name=MINN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1180 180 1160 180 {lab=EN}
C {lab_pin.sym} 1160 180 0 0 {name=l41 sig_type=std_logic lab=EN}
N 1220 210 1220 240 {lab=VSS}
N 1220 180 1250 180 {lab=VSS}
C {lab_pin.sym} 1250 180 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {ENB inverter} 1240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -460 0 0 {name=MSCP l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -380 0 0 {name=MSCC l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 -540 1420 -490 {lab=VDD}
N 1420 -430 1420 -410 {lab=sc_a}
C {lab_wire.sym} 1420 -420 0 1 {name=l43 sig_type=std_logic lab=sc_a}
N 1420 -460 1460 -460 {lab=VDD}
N 1420 -380 1460 -380 {lab=VDD}
N 1460 -540 1460 -460 {lab=VDD}
N 1460 -460 1460 -380 {lab=VDD}
N 1380 -460 1360 -460 {lab=PB}
C {lab_pin.sym} 1360 -460 0 0 {name=l44 sig_type=std_logic lab=PB}
N 1380 -380 1360 -380 {lab=PBC}
C {lab_pin.sym} 1360 -380 0 0 {name=l45 sig_type=std_logic lab=PBC}
T {sense copy, one unit and its cascode, 0.5 uA when running} 1480 -500 0 0 0.2 0.2 {}
N 1420 -350 1420 100 {lab=SNS}
C {lab_wire.sym} 1420 -200 0 1 {name=l46 sig_type=std_logic lab=SNS}
N 1420 100 1420 150 {lab=SNS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 180 0 0 {name=MSD l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 180 1360 180 {lab=SNS}
N 1360 180 1360 100 {lab=SNS}
N 1360 100 1420 100 {lab=SNS}
N 1420 100 1540 100 {lab=SNS}
N 1420 210 1420 240 {lab=VSS}
N 1420 180 1450 180 {lab=VSS}
C {lab_pin.sym} 1450 180 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {NMOS unit diode} 1300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 180 0 0 {name=MSK[3:0] l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1540 100 1540 180 {lab=SNS}
N 1540 180 1580 180 {lab=SNS}
N 1620 210 1620 240 {lab=VSS}
N 1620 180 1650 180 {lab=VSS}
C {lab_pin.sym} 1650 180 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {4 units sink 4x the copy,
beating the pull-up once the copy exceeds about 20 %} 1500 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -460 0 0 {name=MSPU[3:0] l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -490 0 1 {name=l49 sig_type=std_logic lab=VDD,su_p[2:0]}
C {lab_pin.sym} 1620 -430 0 1 {name=l50 sig_type=std_logic lab=su_p[2:0],SU}
N 1580 -460 1560 -460 {lab=ENB}
C {lab_pin.sym} 1560 -460 0 0 {name=l51 sig_type=std_logic lab=ENB}
N 1620 -460 1660 -460 {lab=VDD}
C {lab_pin.sym} 1660 -460 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {pull-up 4 x 0.3u/20u in series,
about 0.3 uA when EN is high} 1680 -500 0 0 0.2 0.2 {}
N 1620 150 1620 60 {lab=SU}
N 1620 60 1820 60 {lab=SU}
N 1620 60 1620 -300 {lab=SU}
C {lab_pin.sym} 1620 -300 0 1 {name=l53 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 180 0 0 {name=MSOFF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 60 1820 150 {lab=SU}
N 1820 60 1940 60 {lab=SU}
N 1780 180 1760 180 {lab=ENB}
C {lab_pin.sym} 1760 180 0 0 {name=l54 sig_type=std_logic lab=ENB}
N 1820 210 1820 240 {lab=VSS}
N 1820 180 1850 180 {lab=VSS}
C {lab_pin.sym} 1850 180 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {EN low holds SU low} 1740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 180 0 0 {name=MST l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1940 60 1940 180 {lab=SU}
N 1940 180 1980 180 {lab=SU}
N 2020 150 2020 100 {lab=PB}
C {lab_pin.sym} 2020 100 0 1 {name=l56 sig_type=std_logic lab=PB}
N 2020 210 2020 240 {lab=VSS}
N 2020 180 2050 180 {lab=VSS}
C {lab_pin.sym} 2050 180 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {start-up device 1u/1u pulls PB with tens of uA,
so the release comes within about 0.3 us} 1940 260 0 0 0.2 0.2 {}
T {VREFF} 2200 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -300 0 0 {name=MPASS l=30u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2220 -330 2220 -360 {lab=VREF}
C {lab_pin.sym} 2220 -360 0 1 {name=l58 sig_type=std_logic lab=VREF}
N 2220 -270 2220 -240 {lab=VREFF}
C {lab_pin.sym} 2220 -240 0 1 {name=l59 sig_type=std_logic lab=VREFF}
N 2180 -300 2160 -300 {lab=VDD}
C {lab_pin.sym} 2160 -300 0 0 {name=l60 sig_type=std_logic lab=VDD}
N 2220 -300 2250 -300 {lab=VSS}
C {lab_pin.sym} 2250 -300 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {pass 0.6u/30u, gate on VDD: about 250 kOhm in triode,
onto the 6 pF of presco_sce_cap (tau about 1.5 us)} 2280 -340 0 0 0.2 0.2 {}
