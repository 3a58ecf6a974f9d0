from schlib import Sch, series, vec

CELL = "presco_mirror"
PORTS = "VDD VSS EN PB PBC NB NBC PBL T_AMP T_LINA T_LINB T_NL T_I0 T_I80 T_C1 T_C2".split()
PU = dict(w="3u", l="4u")      # PMOS unit: 0.5 uA, if ~ 26
NU = dict(w="2u", l="5u")      # NMOS unit: 0.5 uA, if ~ 20
SWN = dict(w="1u", l="0.5u")
SWP = dict(w="1u", l="0.5u")
K_NBC = 12
K_PBC = 10

s = Sch(PORTS, CELL, "presco_mirror.py")
s.text(-400, -200, "presco_mirror: cascode bias legs (NB, NBC, PBC), PMOS cascode copies of the 0.5 uA unit "
       "into every tail, local leg PBL for the comparator (DR7). EN low: PB, NBC, PBL to VDD; NB, PBC to VSS (DR6).", 0.3)
s.text(-400, -150, "PMOS unit 3u/4u at 0.5 uA (if ~ 26, L >= 2u for output conductance), NMOS unit 2u/5u at 0.5 uA (if ~ 20): "
       "one unit size for every copy, counts are integers.", 0.3)
# enable logic
s.mos("p", "MINP", 0, 0, SWP["w"], SWP["l"], "ENB", "EN", "VDD", "VDD", "ENB inverter, min size: static current 0")
s.mos("n", "MINN", 0, 120, SWN["w"], SWN["l"], "ENB", "EN", "VSS", "VSS")
s.mos("p", "MOFFPB", 400, 0, SWP["w"], SWP["l"], "PB", "EN", "VDD", "VDD", "EN low: PB to VDD, all copies off")
s.mos("p", "MOFFPBL", 400, 120, SWP["w"], SWP["l"], "PBL", "EN", "VDD", "VDD", "EN low: PBL to VDD")
s.mos("p", "MOFFNBC", 400, 240, SWP["w"], SWP["l"], "NBC", "EN", "VDD", "VDD", "EN low: NBC to VDD, NMOS cascodes open (DR6)")
s.mos("n", "MOFFNB", 800, 0, SWN["w"], SWN["l"], "NB", "ENB", "VSS", "VSS", "EN low: NB to VSS, sinks off")
s.mos("n", "MOFFPBC", 800, 120, SWN["w"], SWN["l"], "PBC", "ENB", "VSS", "VSS", "EN low: PBC to VSS, PMOS cascodes open (DR6)")

# NB leg: PMOS copy into a low-voltage-cascode NMOS diode
x = 0; y = 500
s.text(x, y - 120, "NB leg 0.5 uA: 1 PMOS unit (no PBC cascode: NB must not wait for PBC, which NB itself makes) into NMOS unit under its cascode")
s.mos("p", "MNBP", x, y, **PU, d="NB", g="PB", s="VDD", b="VDD", note="unit, 0.5 uA, gate PB only")
s.mos("n", "MNBNC", x, y + 240, **NU, d="NB", g="NBC", s="nb_b", b="VSS", note="NMOS cascode unit, matches the amp's")
s.mos("n", "MNBN", x, y + 360, **NU, d="nb_b", g="NB", s="VSS", b="VSS", note="NMOS unit: NB, if ~ 20")

# NBC leg: PMOS copy into a composite NMOS diode of K_NBC units in series
x = 600
s.text(x, y - 120, f"NBC leg 0.5 uA: NMOS diode of {K_NBC} units in series (S/{K_NBC}) sets NBC so the sinks keep ~ 0.25 V of Vds")
s.mos("p", "MNBCP", x, y, **PU, d="NBC", g="PB", s="VDD", b="VDD", note="unit, 0.5 uA, gate PB only (no PBC: no deadlock)")
t, b = series("NBC", "nbc_sw", "nbc_s", K_NBC)
s.mos("n", vec("MNBCN", K_NBC), x, y + 240, **NU, d=t, g="NBC", s=b, b="VSS", note=f"{K_NBC} NMOS units in series: S/{K_NBC}")
s.mos("n", "MNBCSW", x, y + 360, SWN["w"], SWN["l"], d="nbc_sw", g="EN", s="VSS", b="VSS", note="opens the leg when EN low (NBC at VDD)")

# PBC leg: NMOS sink from NB into a composite PMOS diode of K_PBC units in series
x = 1200
s.text(x, y - 120, f"PBC leg 0.5 uA: PMOS diode of {K_PBC} units in series (S/{K_PBC}) gives the copies ~ 0.35 V of Vsd")
s.mos("p", "MPBCSW", x, y, SWP["w"], SWP["l"], d="pbc_sw", g="ENB", s="VDD", b="VDD", note="opens the leg when EN low (PBC at VSS)")
t, b = series("pbc_sw", "PBC", "pbc_s", K_PBC)
s.mos("p", vec("MPBCP", K_PBC), x, y + 120, **PU, d=b, g="PBC", s=t, b="VDD", note=f"{K_PBC} PMOS units in series: S/{K_PBC}")
s.mos("n", "MPBCNC", x, y + 240, **NU, d="PBC", g="NBC", s="pbc_b", b="VSS", note="NMOS cascode unit")
s.mos("n", "MPBCN", x, y + 360, **NU, d="pbc_b", g="NB", s="VSS", b="VSS", note="NMOS unit sink, 0.5 uA")

# PBL leg
x = 1800
s.text(x, y - 120, "PBL leg 0.5 uA: local PMOS diode for the comparator tails only (DR7)")
s.mos("p", "MPBLP", x, y, **PU, d="PBL", g="PBL", s="VDD", b="VDD", note="PMOS unit diode: PBL")
s.mos("n", "MPBLNC", x, y + 240, **NU, d="PBL", g="NBC", s="pbl_b", b="VSS", note="NMOS cascode unit")
s.mos("n", "MPBLN", x, y + 360, **NU, d="pbl_b", g="NB", s="VSS", b="VSS", note="NMOS unit sink, 0.5 uA")

# tail copies: N units + N cascode units
tails = [("T_AMP", 2, "1 uA: extractor amplifier tail"), ("T_LINA", 12, "6 uA: lin OTA A tail (plus DIA)"),
         ("T_LINB", 12, "6 uA: lin OTA B tail (plus DIB)"), ("T_NL", 6, "3 uA: limiter tail (plus DIN)"),
         ("T_I0", 4, "2 uA: interpolator pair 0 C"), ("T_I80", 4, "2 uA: interpolator pair 80 C")]
y = 1200
for i, (port, n, why) in enumerate(tails):
    x = 600 * i
    a = port.lower() + "_a"
    s.mos("p", vec("M" + port[2:] + "P", n), x, y, **PU, d=a, g="PB", s="VDD", b="VDD",
          note=f"{n} units: {why}")
    s.mos("p", vec("M" + port[2:] + "C", n), x, y + 120, **PU, d=port, g="PBC", s=a, b="VDD",
          note=f"{n} cascode units, drain at 1.5-2.4 V")
    s.cpar(f"CP{port[2:]}", x + 300, y + 60, a, "2f")
y = 1600
for i, port in enumerate(["T_C1", "T_C2"]):
    x = 600 * i
    s.mos("p", vec("M" + port[2:] + "P", 8), x, y, **PU, d=port, g="PBL", s="VDD", b="VDD",
          note="8 units on PBL: 4 uA, no cascode so comparator edges reach only PBL")

# wire loads
loads = [("PB", "10f"), ("PBC", "10f"), ("NB", "5f"), ("NBC", "5f"), ("PBL", "5f"), ("ENB", "3f"),
         ("nb_b", "2f"), ("pbc_b", "2f"), ("pbl_b", "2f")]
for i, (n, c) in enumerate(loads):
    s.cpar(f"CW{i}", 200 * i, 2000, n, c)
s.text(0, 1920, "Wire loads (estimated): 10 fF on the long PB and PBC lines, 5 fF on NB, NBC, PBL, 2-3 fF on inner nodes")
s.write(CELL)
