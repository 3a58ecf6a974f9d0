from schlib import Sch
P6 = [("VDD","inout"),("VSS","inout"),("INP","in"),("INN","in"),("OUT","inout"),("TAIL","inout")]

def ota_lin(wd="2u"):
    s = Sch(P6, "presco_ota_lin", "osc_cells.py")
    s.text(0, -260, "presco_ota_lin: source-degenerated PMOS transconductor, G = gm1/(1+gm1*Rd) ~ 12.8 uS at 8.8 uA tail at 27 C (6 uA mirror + DIA = 1.5*S from presco_interp)", 0.25)
    s.text(0, -230, "Iout into OUT = G*(INP-INN); diode side of the load on the INP branch. All n-wells on TAIL (DR11).", 0.25)
    s.mos("p", "MDA", 0, 0, wd, "2u", "SA", "VSS", "TAIL", "TAIL", "degeneration, ohmic (gate at VSS, |Vgs| ~ 2 V): Rd ~ 30 kOhm, gm1*Rd ~ 0.6; W trims G")
    s.mos("p", "MDB", 600, 0, wd, "2u", "SB", "VSS", "TAIL", "TAIL", "same unit as MDA (matched Rd)")
    s.mos("p", "MPA[1:0]", 0, 200, "8u", "2u", "pa,DA", "INP", "SA,pa", "TAIL", "input unit 8u/2u, 2 in series: W/L = 2, if ~ 10-20 at 4 uA; 32 um2 per side, sigma(dVT) ~ 1.1 mV")
    s.mos("p", "MPB[1:0]", 600, 200, "8u", "2u", "pb,OUT", "INN", "SB,pb", "TAIL", "same unit as MPA, matched pair")
    s.mos("n", "MNA[3:0]", 0, 450, "4u", "4u", "DA,na[2:0]", "DA", "na[2:0],VSS", "VSS", "load unit 4u/4u, 4 in series: W/L = 1/4, strong inversion (Vgs ~ 1.15 V) so gm_load/G ~ 1; 64 um2 sets offset ~ 1 mV")
    s.mos("n", "MNB[3:0]", 600, 450, "4u", "4u", "OUT,nb[2:0]", "DA", "nb[2:0],VSS", "VSS", "mirror output, same unit as MNA; L = 16 um total for low gds")
    for i,(n) in enumerate(["TAIL","SA","SB","DA"]): s.cpar(f"C{i+1}", 1200, i*120, n)
    s.text(1150, -60, "wire loads 5 fF on internal nets", 0.25)
    s.write()

def ota_nl():
    s = Sch(P6, "presco_ota_nl", "osc_cells.py")
    s.text(0, -260, "presco_ota_nl: plain PMOS pair near weak inversion, the Van der Pol limiter: Gh = 2.35..2.55 G, vL close to sqrt(3)*n*phit", 0.25)
    s.text(0, -230, "Iout into OUT = Gh*(INP-INN)*(1-((INP-INN)/(2vL))^2); n-wells on the common source TAIL (DR11).", 0.25)
    s.mos("p", "MPA[1:0]", 0, 100, "10u", "0.5u", "DA", "INP", "TAIL", "TAIL", "input unit 10u/0.5u, 2 in parallel: W/L = 40, if ~ 1.5 at 1.6 uA per side, gm/Id ~ 20/V: Gh0 ~ 32 uS, small-signal eps ~ 0.45 at 27 C")
    s.mos("p", "MPB[1:0]", 600, 100, "10u", "0.5u", "OUT", "INN", "TAIL", "TAIL", "same unit as MPA, matched pair")
    s.mos("n", "MNA[3:0]", 0, 350, "4u", "4u", "DA,na[2:0]", "DA", "na[2:0],VSS", "VSS", "load unit 4u/4u, 4 in series: strong inversion, gm_load small against Gh")
    s.mos("n", "MNB[3:0]", 600, 350, "4u", "4u", "OUT,nb[2:0]", "DA", "nb[2:0],VSS", "VSS", "mirror output, same unit as MNA")
    for i,n in enumerate(["TAIL","DA"]): s.cpar(f"C{i+1}", 1200, i*120, n)
    s.text(1150, -60, "wire loads 5 fF on internal nets", 0.25)
    s.write()

def mcap(n=5, l="8.8u"):
    s = Sch([("TOP","inout"),("VSS","inout")], "presco_mcap", "osc_cells.py")
    s.text(0, -260, "presco_mcap: sg13_hv NMOS capacitor, gate on TOP, S/D/B on VSS: C = Ac*C'ox*(1-1/(n*sqrt(1+ic))) (ref. eq. 15)", 0.25)
    s.mos("n", f"MC[{n-1}:0]", 0, 0, "10u", l, "VSS", "TOP", "VSS", "VSS", f"unit 10u/{l}, {n} units: ~1.8 pF (plus ~0.3 pF of OTA gate and drain load = 2.1 pF per node) at TOP = 0.92 V (strong inversion, ic ~ 40, same device as the extractor's strong branch)")
    s.write()

def interp():
    s = Sch([("VDD","inout"),("VSS","inout"),("VPTAT","in"),("VT0","in"),("VT80","in"),("T_I0","inout"),("T_I80","inout"),("DIA","out"),("DIB","out"),("DIN","out")], "presco_interp", "osc_cells.py")
    s.text(0, -260, "presco_interp: current interpolator (ref. Fig. 4, eq. 17): S = I(VT0 side of pair 0) + I(VT80 side of pair 80) rises with VPTAT", 0.25)
    s.text(0, -230, "S -> NMOS 1:1 -> PMOS 4 : 6 : 6 : 1/2, so DIA = DIB = 1.5*S, DIN = S/8 (sourced into the lin A, lin B, nl tails)", 0.25)
    s.mos("p", "MA1[3:0]", 0, 0, "4u", "2u", "a1,VSS,a2,VSS", "VPTAT", "T_I0,a1,T_I0,a2", "T_I0", "pair 0 unit 4u/2u, 2 series x 2 parallel (W/L = 2, 32 um2): steering spans ~ +-0.2 V, wells on own tail")
    s.mos("p", "MA2[3:0]", 600, 0, "4u", "2u", "a3,SUM,a4,SUM", "VT0", "T_I0,a3,T_I0,a4", "T_I0", "same unit as MA1")
    s.mos("p", "MB1[3:0]", 1200, 0, "4u", "2u", "b1,VSS,b2,VSS", "VPTAT", "T_I80,b1,T_I80,b2", "T_I80", "pair 80, same unit as pair 0")
    s.mos("p", "MB2[3:0]", 1800, 0, "4u", "2u", "b3,SUM,b4,SUM", "VT80", "T_I80,b3,T_I80,b4", "T_I80", "same unit as MB1")
    s.mos("n", "MND[1:0]", 0, 300, "4u", "4u", "SUM", "SUM", "VSS", "VSS", "NMOS diode, 2 units 4u/4u in parallel, Vgs ~ 0.9 V at S = 3 uA")
    s.mos("n", "MNO[1:0]", 600, 300, "4u", "4u", "PD", "SUM", "VSS", "VSS", "NMOS output 1:1, same unit")
    s.mos("p", "MPD[3:0]", 0, 600, "4u", "4u", "PD", "PD", "VDD", "VDD", "PMOS diode, 4 units 4u/4u in parallel (about 1.1 uA per unit at 85 C in the whole circuit)")
    s.mos("p", "MPA[5:0]", 600, 600, "4u", "4u", "DIA", "PD", "VDD", "VDD", "6 units: DIA = 1.5*S into the lin A tail (6 uA + 1.5 S, S read from an operating point of the whole circuit; G ~ I^0.36 in a sweep of presco_ota_lin, doc/notes/osc-temp-correction-span.md)")
    s.mos("p", "MPB[5:0]", 1200, 600, "4u", "4u", "DIB", "PD", "VDD", "VDD", "6 units: DIB = 1.5*S into the lin B tail")
    s.mos("p", "MPN", 1800, 600, "2u", "4u", "DIN", "PD", "VDD", "VDD", "half-width unit 2u/4u: DIN = S/8 into the nl tail (3 uA + S/8: a small share, since eps rose with temperature at S/4)")
    for i,n in enumerate(["SUM","PD"]): s.cpar(f"C{i+1}", 2400, i*120, n)
    s.text(2350, -60, "wire loads 5 fF on internal nets", 0.25)
    s.write()

def comp():
    s = Sch([("VDD","inout"),("VSS","inout"),("EN","in"),("INP","in"),("INN","in"),("CLK","out"),("T_C1","inout"),("T_C2","inout")], "presco_comp", "osc_cells.py")
    s.text(0, -260, "presco_comp: PMOS pair (tail T_C1, 4 uA) -> NMOS mirror -> NMOS CS (drain = T_C2, loaded by the 4 uA source) -> NOR(T_C2, ENB) -> CLK; CLK = (INP > INN) and EN", 0.25)
    s.mos("p", "MPA[1:0]", 0, 0, "8u", "2u", "CD", "INP", "T_C1", "T_C1", "input unit 8u/2u, 2 parallel: W/L = 8, moderate inversion at 2 uA; 32 um2 per side, sigma(dVT) ~ 1.1 mV; wells on tail")
    s.mos("p", "MPB[1:0]", 600, 0, "8u", "2u", "Y1", "INN", "T_C1", "T_C1", "same unit as MPA")
    s.mos("n", "MNA", 0, 250, "2u", "4u", "CD", "CD", "VSS", "VSS", "load unit 2u/4u: W/L = 1/2 at 2 uA, 8 um2 (sigma(dVT) ~ 2.5 mV, x gm_load/gm_in ~ 0.4 at the input)")
    s.mos("n", "MNB", 600, 250, "2u", "4u", "Y1", "CD", "VSS", "VSS", "mirror output, same unit")
    s.mos("n", "MNC[1:0]", 1200, 250, "2u", "4u", "T_C2", "Y1", "VSS", "VSS", "CS stage: 2 load units in parallel = 2x the mirror, balanced at T_C2 = 4 uA (no systematic offset); 16 um2 of gate on Y1 keeps the first stage fast")
    s.mos("p", "MPE", 0, 550, "1u", "0.5u", "ENB", "EN", "VDD", "VDD", "ENB inverter, minimum-ish hv")
    s.mos("n", "MNE", 0, 750, "0.5u", "0.5u", "ENB", "EN", "VSS", "VSS", "ENB inverter")
    s.mos("p", "MPO1", 600, 550, "2u", "0.5u", "no", "ENB", "VDD", "VDD", "NOR pull-up (series pair), drives 200 fF in a few ns; small so that T_C2 carries little capacitance")
    s.mos("p", "MPO2", 600, 700, "2u", "0.5u", "CLK", "T_C2", "no", "VDD", "NOR pull-up, input from T_C2 (~5 fF of gate)")
    s.mos("n", "MNO1", 1200, 700, "1u", "0.5u", "CLK", "T_C2", "VSS", "VSS", "NOR pull-down, input T_C2")
    s.mos("n", "MNO2", 1500, 700, "1u", "0.5u", "CLK", "ENB", "VSS", "VSS", "NOR pull-down: CLK held low while EN is low")
    for i,n in enumerate(["CD","Y1","ENB","no"]): s.cpar(f"C{i+1}", 2100, i*120, n)
    s.text(2050, -60, "wire loads 5 fF on internal nets", 0.25)
    s.write()

if __name__ == "__main__":
    ota_lin(); ota_nl(); mcap(); interp(); comp()
