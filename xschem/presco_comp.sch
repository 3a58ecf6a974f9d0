v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {presco_comp: V1 - V2 comparator, rail-to-rail CLK} -200 -560 0 0 0.3 0.3 {}
T {PMOS pair (T_C1, 6 uA) into an NMOS mirror, NMOS CS on Z with T_C2 (6 uA) through a
PMOS cascode, NOR with ENB: CLK = (INP > INN) and EN} -200 -520 0 0 0.2 0.2 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -260 0 0 {name=p6 lab=CLK}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=T_C1}
C {iopin.sym} -400 -180 0 0 {name=p8 lab=T_C2}
N -100 -300 920 -300 {lab=VDD}
N 920 -300 960 -300 {lab=VDD}
N 960 -300 1420 -300 {lab=VDD}
N 1420 -300 1500 -300 {lab=VDD}
C {lab_pin.sym} -100 -300 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -100 460 120 460 {lab=VSS}
N 120 460 320 460 {lab=VSS}
N 320 460 620 460 {lab=VSS}
N 620 460 920 460 {lab=VSS}
N 920 460 1120 460 {lab=VSS}
N 1120 460 1420 460 {lab=VSS}
N 1420 460 1500 460 {lab=VSS}
C {lab_pin.sym} -100 460 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MPA[1:0] l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MPB[1:0] l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input units 16u/1u, 2 a side: W/L 32, near weak inversion
at 3 uA a side, for the most gm on Y1 per fF; 32 um2 a side
as before (sigma dVT ~ 1.1 mV), wells on the tail} -60 -260 0 0 0.2 0.2 {}
N 120 -160 220 -160 {lab=T_C1}
N 220 -160 320 -160 {lab=T_C1}
N 220 -160 220 -200 {lab=T_C1}
C {lab_pin.sym} 220 -200 3 1 {name=l3 sig_type=std_logic lab=T_C1}
N 120 -160 120 -130 {lab=T_C1}
N 120 -130 120 -100 {lab=T_C1}
N 320 -160 320 -130 {lab=T_C1}
N 320 -130 320 -100 {lab=T_C1}
N 80 -100 40 -100 {lab=INP}
C {lab_pin.sym} 40 -100 0 0 {name=l4 sig_type=std_logic lab=INP}
N 280 -100 240 -100 {lab=INN}
C {lab_pin.sym} 240 -100 0 0 {name=l5 sig_type=std_logic lab=INN}
N 120 -70 120 100 {lab=CD}
N 120 100 120 130 {lab=CD}
N 120 100 180 100 {lab=CD}
C {lab_pin.sym} 180 100 0 1 {name=l23 sig_type=std_logic lab=CD}
N 320 -70 320 100 {lab=Y1}
N 320 100 320 130 {lab=Y1}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MNA l=3.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MNB l=3.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load 1u/3.5u: W/L 0.29 puts it in strong
inversion, its gm far under the pair's, so the dVT
between the two (sigma ~ 5 mV) reaches the input at
about 0.3; small gates keep CD fast; CD also biases
the cascode} -60 260 0 0 0.2 0.2 {}
N 120 130 120 140 {lab=CD}
N 120 140 120 170 {lab=CD}
N 80 200 80 140 {lab=CD}
N 80 140 120 140 {lab=CD}
N 120 200 120 230 {lab=VSS}
N 120 230 120 460 {lab=VSS}
N 280 200 240 200 {lab=CD}
C {lab_pin.sym} 240 200 0 0 {name=l6 sig_type=std_logic lab=CD}
N 320 130 320 170 {lab=Y1}
N 320 200 320 230 {lab=VSS}
N 320 230 320 460 {lab=VSS}
N 320 100 560 100 {lab=Y1}
N 560 100 560 200 {lab=Y1}
N 560 200 580 200 {lab=Y1}
C {lab_pin.sym} 560 100 0 1 {name=l12 sig_type=std_logic lab=Y1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNC[1:0] l=1u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {CS 2 x 0.6u/1u: 1.2 um2 on Y1 keeps Y1 fast;
W/L 1.2 sets where on Y1's swing Z turns, and
with it the balance of the two CLK delays} 660 230 0 0 0.2 0.2 {}
N 620 200 620 230 {lab=VSS}
N 620 230 620 460 {lab=VSS}
N 620 170 620 0 {lab=Z}
N 620 0 620 -70 {lab=Z}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MPC l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode 1u/0.5u, gate on CD: holds T_C2 at
CD + VSG (2.3-2.5 V) while the CS conducts, so
the tail's heavy T_C2 net hardly moves and only
Z swings on the CLK edges} 660 -160 0 0 0.2 0.2 {}
N 620 -130 620 -200 {lab=T_C2}
C {lab_pin.sym} 620 -200 3 1 {name=l13 sig_type=std_logic lab=T_C2}
N 580 -100 540 -100 {lab=CD}
C {lab_pin.sym} 540 -100 0 0 {name=l14 sig_type=std_logic lab=CD}
N 620 -100 660 -100 {lab=VDD}
C {lab_pin.sym} 660 -100 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 620 0 720 0 {lab=Z}
N 720 0 820 0 {lab=Z}
C {lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=Z}
N 820 0 880 0 {lab=Z}
N 820 0 820 200 {lab=Z}
N 820 200 880 200 {lab=Z}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MPO1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPO2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MNO1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MNO2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NOR: series pull-up 1u/1u, about 17 ns rise into 200 fF.
The weak pull-up delays the CLK rise by a few ns, which
offsets the longer fall of Y1 from the tail voltage} 960 -240 0 0 0.2 0.2 {}
T {ENB pull-down: CLK held low while EN is low} 1000 260 0 0 0.2 0.2 {}
N 920 -300 920 -130 {lab=VDD}
N 920 -130 920 -100 {lab=VDD}
N 880 -100 850 -100 {lab=ENB}
C {lab_pin.sym} 850 -100 0 0 {name=l17 sig_type=std_logic lab=ENB}
N 920 -70 920 -50 {lab=no}
N 920 -50 920 -30 {lab=no}
C {lab_pin.sym} 920 -50 0 1 {name=l18 sig_type=std_logic lab=no}
N 920 0 960 0 {lab=VDD}
N 960 0 960 -300 {lab=VDD}
N 920 30 920 120 {lab=CLK}
N 920 120 920 170 {lab=CLK}
N 920 120 1120 120 {lab=CLK}
N 1120 120 1120 170 {lab=CLK}
N 1120 120 1250 120 {lab=CLK}
C {lab_pin.sym} 1250 120 0 1 {name=l19 sig_type=std_logic lab=CLK}
N 920 200 920 230 {lab=VSS}
N 920 230 920 460 {lab=VSS}
N 1080 200 1050 200 {lab=ENB}
C {lab_pin.sym} 1050 200 0 0 {name=l20 sig_type=std_logic lab=ENB}
N 1120 200 1120 230 {lab=VSS}
N 1120 230 1120 460 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=MPE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MNE l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ENB inverter, near minimum} 1440 -160 0 0 0.2 0.2 {}
N 1420 -300 1420 -130 {lab=VDD}
N 1420 -130 1420 -100 {lab=VDD}
N 1420 -70 1420 50 {lab=ENB}
N 1420 50 1420 170 {lab=ENB}
N 1420 50 1500 50 {lab=ENB}
C {lab_pin.sym} 1500 50 0 1 {name=l21 sig_type=std_logic lab=ENB}
N 1420 200 1420 230 {lab=VSS}
N 1420 230 1420 460 {lab=VSS}
N 1380 -100 1340 -100 {lab=EN}
N 1340 -100 1340 50 {lab=EN}
N 1340 50 1340 200 {lab=EN}
N 1340 200 1380 200 {lab=EN}
N 1340 50 1300 50 {lab=EN}
C {lab_pin.sym} 1300 50 0 0 {name=l22 sig_type=std_logic lab=EN}
