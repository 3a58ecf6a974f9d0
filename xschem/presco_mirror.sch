v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {presco_mirror: cascode bias legs and tail copies} -200 -420 0 0 0.3 0.3 {}
T {PMOS unit 3u/4u at 0.5 uA (if ~ 26, L >= 2u for output conductance), NMOS unit 2u/5u at 0.5 uA (if ~ 20).
One unit size for every copy, so every count is an integer. EN low: PB, NBC, PBL to VDD; NB, PBC to VSS.} -200 -380 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=PB}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=PBC}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=NB}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=NBC}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=PBL}
C {iopin.sym} -400 20 0 0 {name=p9 lab=T_AMP}
C {iopin.sym} -400 60 0 0 {name=p10 lab=T_LINA}
C {iopin.sym} -400 100 0 0 {name=p11 lab=T_LINB}
C {iopin.sym} -400 140 0 0 {name=p12 lab=T_NL}
C {iopin.sym} -400 180 0 0 {name=p13 lab=T_I0}
C {iopin.sym} -400 220 0 0 {name=p14 lab=T_I80}
C {iopin.sym} -400 260 0 0 {name=p15 lab=T_C1}
C {iopin.sym} -400 300 0 0 {name=p16 lab=T_C2}
T {enable} 0 -200 0 0 0.25 0.25 {}
N -100 -100 20 -100 {lab=VDD}
N 20 -100 320 -100 {lab=VDD}
N 320 -100 520 -100 {lab=VDD}
N 520 -100 720 -100 {lab=VDD}
N 720 -100 800 -100 {lab=VDD}
C {lab_pin.sym} -100 -100 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -100 250 20 250 {lab=VSS}
N 20 250 150 250 {lab=VSS}
N 150 250 920 250 {lab=VSS}
N 920 250 1120 250 {lab=VSS}
N 1120 250 1200 250 {lab=VSS}
C {lab_pin.sym} -100 250 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MINP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MINN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ENB inverter, minimum size, no static current} 40 -60 0 0 0.2 0.2 {}
N 20 -100 20 -30 {lab=VDD}
N 20 -30 20 0 {lab=VDD}
N 20 30 20 80 {lab=ENB}
N 20 80 20 120 {lab=ENB}
N 20 150 20 180 {lab=VSS}
N 20 180 20 250 {lab=VSS}
N -20 0 -60 0 {lab=EN}
N -60 0 -60 80 {lab=EN}
N -60 80 -60 150 {lab=EN}
N -60 150 -20 150 {lab=EN}
N -60 80 -100 80 {lab=EN}
C {lab_pin.sym} -100 80 0 0 {name=l3 sig_type=std_logic lab=EN}
N 20 80 100 80 {lab=ENB}
C {lab_pin.sym} 100 80 3 0 {name=l4 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MOFFPB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {EN low: PB to VDD, all copies off} 340 -60 0 0 0.2 0.2 {}
N 320 -100 320 -30 {lab=VDD}
N 320 -30 320 0 {lab=VDD}
N 320 30 320 70 {lab=PB}
C {lab_pin.sym} 320 70 0 0 {name=l5 sig_type=std_logic lab=PB}
N 280 0 250 0 {lab=EN}
C {lab_pin.sym} 250 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MOFFPBL l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {EN low: PBL to VDD} 540 30 0 0 0.2 0.2 {}
N 520 -100 520 -30 {lab=VDD}
N 520 -30 520 0 {lab=VDD}
N 520 30 520 70 {lab=PBL}
C {lab_pin.sym} 520 70 0 0 {name=l7 sig_type=std_logic lab=PBL}
N 480 0 450 0 {lab=EN}
C {lab_pin.sym} 450 0 0 0 {name=l8 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MOFFNBC l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {EN low: NBC to VDD, NMOS cascodes open (DR6)} 740 -60 0 0 0.2 0.2 {}
N 720 -100 720 -30 {lab=VDD}
N 720 -30 720 0 {lab=VDD}
N 720 30 720 70 {lab=NBC}
C {lab_pin.sym} 720 70 0 0 {name=l9 sig_type=std_logic lab=NBC}
N 680 0 650 0 {lab=EN}
C {lab_pin.sym} 650 0 0 0 {name=l10 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=MOFFNB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {EN low: NB to VSS, sinks off} 940 180 0 0 0.2 0.2 {}
N 920 120 920 80 {lab=NB}
C {lab_pin.sym} 920 80 0 0 {name=l11 sig_type=std_logic lab=NB}
N 920 150 920 180 {lab=VSS}
N 920 180 920 250 {lab=VSS}
N 880 150 850 150 {lab=ENB}
C {lab_pin.sym} 850 150 0 0 {name=l12 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 150 0 0 {name=MOFFPBC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {EN low: PBC to VSS, PMOS cascodes open (DR6)} 1140 100 0 0 0.2 0.2 {}
N 1120 120 1120 80 {lab=PBC}
C {lab_pin.sym} 1120 80 0 0 {name=l13 sig_type=std_logic lab=PBC}
N 1120 150 1120 180 {lab=VSS}
N 1120 180 1120 250 {lab=VSS}
N 1080 150 1050 150 {lab=ENB}
C {lab_pin.sym} 1050 150 0 0 {name=l14 sig_type=std_logic lab=ENB}
T {bias legs, 0.5 uA each} 0 340 0 0 0.25 0.25 {}
N -200 400 20 400 {lab=VDD}
N 20 400 420 400 {lab=VDD}
N 420 400 820 400 {lab=VDD}
N 820 400 860 400 {lab=VDD}
N 860 400 1220 400 {lab=VDD}
N 1220 400 1420 400 {lab=VDD}
N 1420 400 1460 400 {lab=VDD}
C {lab_pin.sym} -200 400 0 0 {name=l15 sig_type=std_logic lab=VDD}
N -200 1000 -120 1000 {lab=VSS}
N -120 1000 20 1000 {lab=VSS}
N 20 1000 60 1000 {lab=VSS}
N 60 1000 120 1000 {lab=VSS}
N 120 1000 420 1000 {lab=VSS}
N 420 1000 460 1000 {lab=VSS}
N 460 1000 520 1000 {lab=VSS}
N 520 1000 820 1000 {lab=VSS}
N 820 1000 860 1000 {lab=VSS}
N 860 1000 920 1000 {lab=VSS}
N 920 1000 1100 1000 {lab=VSS}
N 1100 1000 1220 1000 {lab=VSS}
N 1220 1000 1260 1000 {lab=VSS}
N 1260 1000 1300 1000 {lab=VSS}
N 1300 1000 1400 1000 {lab=VSS}
C {lab_pin.sym} -200 1000 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {NB leg: no PBC cascode,
so NB never waits for PBC,
which NB itself makes} -300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MNBP l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MNBNC l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 850 0 0 {name=MNBN l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit, gate PB only} 40 470 0 0 0.2 0.2 {}
T {cascode unit, as in the amplifier} 80 680 0 0 0.2 0.2 {}
T {NB: NMOS unit diode through its cascode, if ~ 20} 80 880 0 0 0.2 0.2 {}
N 20 400 20 470 {lab=VDD}
N 20 470 20 500 {lab=VDD}
N 20 530 20 600 {lab=NB}
N 20 600 20 670 {lab=NB}
N 20 730 20 780 {lab=nb_b}
N 20 780 20 820 {lab=nb_b}
N 20 850 20 880 {lab=VSS}
N 20 880 20 1000 {lab=VSS}
N 20 700 60 700 {lab=VSS}
N 60 700 60 1000 {lab=VSS}
N -20 500 -50 500 {lab=PB}
C {lab_pin.sym} -50 500 0 0 {name=l17 sig_type=std_logic lab=PB}
N -20 700 -40 700 {lab=NBC}
C {lab_pin.sym} -40 700 0 0 {name=l18 sig_type=std_logic lab=NBC}
N -20 850 -60 850 {lab=NB}
N -60 850 -60 600 {lab=NB}
N -60 600 20 600 {lab=NB}
C {lab_pin.sym} 20 600 0 1 {name=l19 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 780 0 1 {name=l20 sig_type=std_logic lab=nb_b}
T {NBC leg: NMOS diode of 12 units
in series (S/12), so the sinks keep
about 0.25 V of Vds} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=MNBCP l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MNBCN[11:0] l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 880 0 0 {name=MNBCSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit, gate PB only (no PBC: no deadlock)} 440 440 0 0 0.2 0.2 {}
T {12 units in series} 480 680 0 0 0.2 0.2 {}
T {opens the leg when EN is low} 440 910 0 0 0.2 0.2 {}
N 420 400 420 470 {lab=VDD}
N 420 470 420 500 {lab=VDD}
N 420 530 420 600 {lab=NBC}
C {lab_pin.sym} 420 600 0 0 {name=l21 sig_type=std_logic lab=NBC}
N 380 500 350 500 {lab=PB}
C {lab_pin.sym} 350 500 0 0 {name=l22 sig_type=std_logic lab=PB}
N 420 670 420 640 {lab=NBC,nbc_s[10:0]}
C {lab_pin.sym} 420 640 0 1 {name=l23 sig_type=std_logic lab=NBC,nbc_s[10:0]}
N 420 730 420 760 {lab=nbc_s[10:0],nbc_sw}
C {lab_pin.sym} 420 760 0 1 {name=l24 sig_type=std_logic lab=nbc_s[10:0],nbc_sw}
N 420 700 460 700 {lab=VSS}
N 460 700 460 1000 {lab=VSS}
N 380 700 350 700 {lab=NBC}
C {lab_pin.sym} 350 700 0 0 {name=l25 sig_type=std_logic lab=NBC}
N 420 850 420 820 {lab=nbc_sw}
C {lab_pin.sym} 420 820 0 1 {name=l26 sig_type=std_logic lab=nbc_sw}
N 420 880 420 910 {lab=VSS}
N 420 910 420 1000 {lab=VSS}
N 380 880 350 880 {lab=EN}
C {lab_pin.sym} 350 880 0 0 {name=l27 sig_type=std_logic lab=EN}
T {PBC leg: PMOS diode of 10 units
in series (S/10), so the copies keep
about 0.35 V of Vsd} 700 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MPBCSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 650 0 0 {name=MPBCP[9:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MPBCNC l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 920 0 0 {name=MPBCN l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the leg when EN is low} 840 470 0 0 0.2 0.2 {}
T {10 units in series} 880 620 0 0 0.2 0.2 {}
T {cascode unit} 880 770 0 0 0.2 0.2 {}
T {sink unit} 880 950 0 0 0.2 0.2 {}
N 820 400 820 470 {lab=VDD}
N 820 470 820 500 {lab=VDD}
N 820 530 820 560 {lab=pbc_sw}
C {lab_pin.sym} 820 560 0 1 {name=l28 sig_type=std_logic lab=pbc_sw}
N 780 500 750 500 {lab=ENB}
C {lab_pin.sym} 750 500 0 0 {name=l29 sig_type=std_logic lab=ENB}
N 820 620 820 590 {lab=pbc_sw,pbc_s[8:0]}
C {lab_pin.sym} 820 590 0 1 {name=l30 sig_type=std_logic lab=pbc_sw,pbc_s[8:0]}
N 820 650 860 650 {lab=VDD}
N 860 650 860 400 {lab=VDD}
N 820 680 820 710 {lab=pbc_s[8:0],PBC}
C {lab_pin.sym} 820 710 0 1 {name=l31 sig_type=std_logic lab=pbc_s[8:0],PBC}
N 780 650 750 650 {lab=PBC}
C {lab_pin.sym} 750 650 0 0 {name=l32 sig_type=std_logic lab=PBC}
N 820 770 820 740 {lab=PBC}
C {lab_pin.sym} 820 740 0 1 {name=l33 sig_type=std_logic lab=PBC}
N 820 800 860 800 {lab=VSS}
N 860 800 860 1000 {lab=VSS}
N 780 800 750 800 {lab=NBC}
C {lab_pin.sym} 750 800 0 0 {name=l34 sig_type=std_logic lab=NBC}
N 820 830 820 860 {lab=pbc_b}
N 820 860 820 890 {lab=pbc_b}
C {lab_pin.sym} 820 860 0 0 {name=l35 sig_type=std_logic lab=pbc_b}
N 820 920 820 950 {lab=VSS}
N 820 950 820 1000 {lab=VSS}
N 780 920 750 920 {lab=NB}
C {lab_pin.sym} 750 920 0 0 {name=l36 sig_type=std_logic lab=NB}
T {PBL leg: local PMOS diode that
feeds only the comparator tails (DR7)} 1100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MPBLP l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MPBLNC l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 920 0 0 {name=MPBLN l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PMOS unit diode: PBL} 1240 440 0 0 0.2 0.2 {}
T {cascode unit} 1280 770 0 0 0.2 0.2 {}
T {sink unit} 1280 950 0 0 0.2 0.2 {}
N 1220 400 1220 470 {lab=VDD}
N 1220 470 1220 500 {lab=VDD}
N 1220 530 1220 560 {lab=PBL}
N 1220 560 1220 770 {lab=PBL}
N 1180 500 1160 500 {lab=PBL}
N 1160 500 1160 560 {lab=PBL}
N 1160 560 1220 560 {lab=PBL}
C {lab_pin.sym} 1160 560 0 0 {name=l37 sig_type=std_logic lab=PBL}
N 1220 800 1260 800 {lab=VSS}
N 1260 800 1260 1000 {lab=VSS}
N 1180 800 1150 800 {lab=NBC}
C {lab_pin.sym} 1150 800 0 0 {name=l38 sig_type=std_logic lab=NBC}
N 1220 830 1220 860 {lab=pbl_b}
N 1220 860 1220 890 {lab=pbl_b}
C {lab_pin.sym} 1220 860 0 1 {name=l39 sig_type=std_logic lab=pbl_b}
N 1220 920 1220 950 {lab=VSS}
N 1220 950 1220 1000 {lab=VSS}
N 1180 920 1150 920 {lab=NB}
C {lab_pin.sym} 1150 920 0 0 {name=l40 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=MPBLD[7:0] l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PBL decoupling, 8 x 10u/10u in inversion (~4 pF):
the 24 copy units couple each comparator edge
into PBL through Cgd; without it PBL stepped 30 mV
and the T_C2 rise lagged the fall} 1500 480 0 0 0.2 0.2 {}
N 1420 400 1420 470 {lab=VDD}
N 1420 470 1420 500 {lab=VDD}
N 1420 530 1460 530 {lab=VDD}
N 1460 530 1460 400 {lab=VDD}
N 1220 560 1300 560 {lab=PBL}
N 1300 560 1360 560 {lab=PBL}
N 1360 560 1360 500 {lab=PBL}
N 1360 500 1380 500 {lab=PBL}
T {tail copies: PB unit over its PBC cascode unit} 0 1090 0 0 0.25 0.25 {}
N -200 1150 20 1150 {lab=VDD}
N 20 1150 60 1150 {lab=VDD}
N 60 1150 320 1150 {lab=VDD}
N 320 1150 360 1150 {lab=VDD}
N 360 1150 620 1150 {lab=VDD}
N 620 1150 660 1150 {lab=VDD}
N 660 1150 920 1150 {lab=VDD}
N 920 1150 960 1150 {lab=VDD}
N 960 1150 1220 1150 {lab=VDD}
N 1220 1150 1260 1150 {lab=VDD}
N 1260 1150 1520 1150 {lab=VDD}
N 1520 1150 1560 1150 {lab=VDD}
N 1560 1150 1820 1150 {lab=VDD}
N 1820 1150 2020 1150 {lab=VDD}
C {lab_pin.sym} -200 1150 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1250 0 0 {name=MAMPP[1:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1370 0 0 {name=MAMPC[1:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 units: 1 uA,
extractor amplifier} 70 1190 0 0 0.2 0.2 {}
N 20 1150 20 1220 {lab=VDD}
N 20 1220 20 1250 {lab=VDD}
N 20 1280 20 1310 {lab=t_amp_a}
N 20 1310 20 1340 {lab=t_amp_a}
C {lab_pin.sym} 20 1310 0 1 {name=l67 sig_type=std_logic lab=t_amp_a}
N 20 1370 60 1370 {lab=VDD}
N 60 1370 60 1150 {lab=VDD}
N 20 1400 20 1430 {lab=T_AMP}
C {lab_pin.sym} 20 1430 0 1 {name=l43 sig_type=std_logic lab=T_AMP}
N -20 1250 -40 1250 {lab=PB}
C {lab_pin.sym} -40 1250 0 0 {name=l44 sig_type=std_logic lab=PB}
N -20 1370 -40 1370 {lab=PBC}
C {lab_pin.sym} -40 1370 0 0 {name=l45 sig_type=std_logic lab=PBC}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1250 0 0 {name=MLINAP[14:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1370 0 0 {name=MLINAC[14:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {15 units: 7.5 uA, lin A (plus DIA);
the copies follow I_X, which rises
about 30 % over 50 K, and carry most
of the temperature correction} 370 1190 0 0 0.2 0.2 {}
N 320 1150 320 1220 {lab=VDD}
N 320 1220 320 1250 {lab=VDD}
N 320 1280 320 1310 {lab=t_lina_a}
N 320 1310 320 1340 {lab=t_lina_a}
C {lab_pin.sym} 320 1310 0 1 {name=l68 sig_type=std_logic lab=t_lina_a}
N 320 1370 360 1370 {lab=VDD}
N 360 1370 360 1150 {lab=VDD}
N 320 1400 320 1430 {lab=T_LINA}
C {lab_pin.sym} 320 1430 0 1 {name=l46 sig_type=std_logic lab=T_LINA}
N 280 1250 260 1250 {lab=PB}
C {lab_pin.sym} 260 1250 0 0 {name=l47 sig_type=std_logic lab=PB}
N 280 1370 260 1370 {lab=PBC}
C {lab_pin.sym} 260 1370 0 0 {name=l48 sig_type=std_logic lab=PBC}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1250 0 0 {name=MLINBP[14:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1370 0 0 {name=MLINBC[14:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {15 units: 7.5 uA,
lin B (plus DIB)} 670 1190 0 0 0.2 0.2 {}
N 620 1150 620 1220 {lab=VDD}
N 620 1220 620 1250 {lab=VDD}
N 620 1280 620 1310 {lab=t_linb_a}
N 620 1310 620 1340 {lab=t_linb_a}
C {lab_pin.sym} 620 1310 0 1 {name=l69 sig_type=std_logic lab=t_linb_a}
N 620 1370 660 1370 {lab=VDD}
N 660 1370 660 1150 {lab=VDD}
N 620 1400 620 1430 {lab=T_LINB}
C {lab_pin.sym} 620 1430 0 1 {name=l49 sig_type=std_logic lab=T_LINB}
N 580 1250 560 1250 {lab=PB}
C {lab_pin.sym} 560 1250 0 0 {name=l50 sig_type=std_logic lab=PB}
N 580 1370 560 1370 {lab=PBC}
C {lab_pin.sym} 560 1370 0 0 {name=l51 sig_type=std_logic lab=PBC}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1250 0 0 {name=MNLP[6:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1370 0 0 {name=MNLC[6:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {7 units: 3.5 uA, limiter
(less the 0.25 S that DIN sinks)} 970 1190 0 0 0.2 0.2 {}
N 920 1150 920 1220 {lab=VDD}
N 920 1220 920 1250 {lab=VDD}
N 920 1280 920 1310 {lab=t_nl_a}
N 920 1310 920 1340 {lab=t_nl_a}
C {lab_pin.sym} 920 1310 0 1 {name=l70 sig_type=std_logic lab=t_nl_a}
N 920 1370 960 1370 {lab=VDD}
N 960 1370 960 1150 {lab=VDD}
N 920 1400 920 1430 {lab=T_NL}
C {lab_pin.sym} 920 1430 0 1 {name=l52 sig_type=std_logic lab=T_NL}
N 880 1250 860 1250 {lab=PB}
C {lab_pin.sym} 860 1250 0 0 {name=l53 sig_type=std_logic lab=PB}
N 880 1370 860 1370 {lab=PBC}
C {lab_pin.sym} 860 1370 0 0 {name=l54 sig_type=std_logic lab=PBC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1250 0 0 {name=MI0P[3:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1370 0 0 {name=MI0C[3:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 units: 2 uA,
interpolator pair 0 C} 1270 1190 0 0 0.2 0.2 {}
N 1220 1150 1220 1220 {lab=VDD}
N 1220 1220 1220 1250 {lab=VDD}
N 1220 1280 1220 1310 {lab=t_i0_a}
N 1220 1310 1220 1340 {lab=t_i0_a}
C {lab_pin.sym} 1220 1310 0 1 {name=l71 sig_type=std_logic lab=t_i0_a}
N 1220 1370 1260 1370 {lab=VDD}
N 1260 1370 1260 1150 {lab=VDD}
N 1220 1400 1220 1430 {lab=T_I0}
C {lab_pin.sym} 1220 1430 0 1 {name=l55 sig_type=std_logic lab=T_I0}
N 1180 1250 1160 1250 {lab=PB}
C {lab_pin.sym} 1160 1250 0 0 {name=l56 sig_type=std_logic lab=PB}
N 1180 1370 1160 1370 {lab=PBC}
C {lab_pin.sym} 1160 1370 0 0 {name=l57 sig_type=std_logic lab=PBC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1250 0 0 {name=MI80P[3:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1370 0 0 {name=MI80C[3:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 units: 2 uA,
interpolator pair 80 C} 1570 1190 0 0 0.2 0.2 {}
N 1520 1150 1520 1220 {lab=VDD}
N 1520 1220 1520 1250 {lab=VDD}
N 1520 1280 1520 1310 {lab=t_i80_a}
N 1520 1310 1520 1340 {lab=t_i80_a}
C {lab_pin.sym} 1520 1310 0 1 {name=l72 sig_type=std_logic lab=t_i80_a}
N 1520 1370 1560 1370 {lab=VDD}
N 1560 1370 1560 1150 {lab=VDD}
N 1520 1400 1520 1430 {lab=T_I80}
C {lab_pin.sym} 1520 1430 0 1 {name=l58 sig_type=std_logic lab=T_I80}
N 1480 1250 1460 1250 {lab=PB}
C {lab_pin.sym} 1460 1250 0 0 {name=l59 sig_type=std_logic lab=PB}
N 1480 1370 1460 1370 {lab=PBC}
C {lab_pin.sym} 1460 1370 0 0 {name=l60 sig_type=std_logic lab=PBC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1250 0 0 {name=MC1P[11:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {12 units on PBL: 6 uA comparator
first stage, no cascode, so the
comparator edges reach only PBL} 1700 1350 0 0 0.2 0.2 {}
N 1820 1150 1820 1220 {lab=VDD}
N 1820 1220 1820 1250 {lab=VDD}
N 1820 1280 1820 1310 {lab=T_C1}
C {lab_pin.sym} 1820 1310 0 1 {name=l61 sig_type=std_logic lab=T_C1}
N 1780 1250 1760 1250 {lab=PBL}
C {lab_pin.sym} 1760 1250 0 0 {name=l62 sig_type=std_logic lab=PBL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1250 0 0 {name=MC2P[11:0] l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {12 units on PBL: 6 uA,
comparator CS stage load} 2060 1190 0 0 0.2 0.2 {}
N 2020 1150 2020 1220 {lab=VDD}
N 2020 1220 2020 1250 {lab=VDD}
N 2020 1280 2020 1310 {lab=T_C2}
C {lab_pin.sym} 2020 1310 0 1 {name=l63 sig_type=std_logic lab=T_C2}
N 1980 1250 1960 1250 {lab=PBL}
C {lab_pin.sym} 1960 1250 0 0 {name=l64 sig_type=std_logic lab=PBL}
