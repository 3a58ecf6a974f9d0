v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
T {presco_mcap: sg13_hv NMOS capacitor, gate on TOP, S/D/B on VSS: C = Ac*C'ox*(1-1/(n*sqrt(1+ic))) (ref. eq. 15)} 0 -260 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MC[4:0] l=8.8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=TOP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {unit 10u/8.8u, 5 units: ~1.8 pF (plus ~0.3 pF of OTA gate and drain load = 2.1 pF per node) at TOP = 0.92 V (strong inversion, ic ~ 40, same device as the extractor's strong branch)} 60 -40 0 0 0 0.2 0.2 {}
