v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {presco_mcap: NMOS capacitor on a core node} -160 -140 0 0 0.3 0.3 {}
T {Gate on TOP, drain, source and bulk on VSS. C = Ac C'ox (1 - 1/(n sqrt(1 + ic))) (reference eq. 15).} -160 -100 0 0 0.2 0.2 {}
C {iopin.sym} -120 0 0 1 {name=p1 lab=TOP}
C {iopin.sym} -120 80 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MC[4:0] l=8.66u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {5 units 10u/8.66u in strong inversion:
C = 1.70 pF with its wiring at TOP = VREFF = 0.813 V (tt),
and about 0.3 pF of OTA load adds on each node.
L set so that f is centred on the extracted top (corrected rules)} 100 -30 0 0 0.2 0.2 {}
N -120 0 -20 0 {lab=TOP}
N 20 -30 20 0 {lab=VSS}
N 20 0 20 30 {lab=VSS}
N 20 30 20 80 {lab=VSS}
N -120 80 20 80 {lab=VSS}
