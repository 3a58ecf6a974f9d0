v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {presco_sce_cap: VREFF filter and VCHW capacitors} -200 -260 0 0 0.3 0.3 {}
T {Large MOS capacitors of the extractor that need no matching: kept apart from the drawn core.} -200 -220 0 0 0.2 0.2 {}
C {iopin.sym} -200 -140 0 0 {name=p1 lab=VREFF}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=VCHW}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MCF[15:0] l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {16 x 10u/10u in inversion: ~6 pF, tau ~ 1.5 us with the pass device} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MCW[15:0] l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {16 x 10u/10u in depletion (~2 pF): slows the weak branch's positive-feedback path through INN} 460 -60 0 0 0.2 0.2 {}
N -20 0 -120 0 {lab=VREFF}
N 380 0 280 0 {lab=VCHW}
N 20 -30 60 -30 {lab=VSS}
N 60 -30 60 120 {lab=VSS}
N 20 0 60 0 {lab=VSS}
N 20 30 60 30 {lab=VSS}
N 420 -30 460 -30 {lab=VSS}
N 460 -30 460 120 {lab=VSS}
N 420 0 460 0 {lab=VSS}
N 420 30 460 30 {lab=VSS}
N -120 120 460 120 {lab=VSS}
C {lab_pin.sym} -120 0 0 0 {name=l1 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=VCHW}
C {lab_pin.sym} -120 120 0 0 {name=l3 sig_type=std_logic lab=VSS}
