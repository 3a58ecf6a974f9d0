from schlib import Sch, series, vec

CELL = "presco_sce_core"
PORTS = "VDD VSS EN PB PBC VCHS VCHW VREF VREFF".split()
PU = dict(w="3u", l="4u")       # PMOS mirror unit, 0.5 uA (same as presco_mirror)
NU = dict(w="2u", l="5u")       # NMOS mirror unit
SU = dict(w="5u", l="10u")      # strong-branch unit, S = 0.5
WU = dict(w="18u", l="3u")      # weak-branch unit, S = 6
SW = dict(w="1u", l="0.5u")
N_S1, N_S2 = 1, 3               # strong tapped transistor: S2/S1 = 3
N_S4, N_S5 = 4, 20              # each weak tapped transistor: S5/S4 = 5
K_W = 8                          # weak leg PMOS: 8 units in series = 0.5 uA / 8 = I_X / 16

s = Sch(PORTS, CELL, "presco_sce_core.py")
s.text(-400, -200, "presco_sce_core: specific-current extractor branches (Heim-style tapped transistors), start-up, VREF filter. "
       "Sizes: 'OTA-C oscillator with low frequency variations...' section IV-A, eq. 10-13.", 0.3)
s.text(-400, -150, "Strong tapped transistor S2/S1 = 3 at I_X = 1 uA: if = 47 (exact eq. 10 = eq. 12), 70 (eq. 13); "
       "weak pair S5/S4 = 5 at I_X/16: VCHW = phit ln(6*11) = 108 mV, if <= 0.1.", 0.3)

# strong branch
x, y = 0, 200
s.text(x, y - 120, "Strong branch, I_X = 2 PMOS units = 1.0 uA")
s.mos("p", vec("MXP", 2), x, y, **PU, d="xs_a", g="PB", s="VDD", b="VDD", note="2 units: I_X = 1.0 uA")
s.mos("p", vec("MXC", 2), x, y + 120, **PU, d="VREF", g="PBC", s="xs_a", b="VDD", note="2 cascode units")
s.mos("n", vec("MS2", N_S2), x, y + 240, **SU, d="VREF", g="VREF", s="VCHS", b="VSS",
      note=f"S2 = {N_S2} units in parallel (S = 1.5), saturated, diode at VREF")
s.mos("n", vec("MS1", N_S1), x, y + 360, **SU, d="VCHS", g="VREF", s="VSS", b="VSS",
      note=f"S1 = {N_S1} unit (S = 0.5), ohmic; unit 5u/10u: long L for ACM validity, W sets I_X = if * S1 * Isq ~ 1 uA at if = 47")

# weak branch: two stacked tapped transistors
x = 700
s.text(x, y - 120, "Weak branch, two legs of I_X/16 = 62.5 nA: PMOS 8 units in series (S/8) under 8 cascode units in series")
t, b = series("VDD", "w1_a", "w1p", K_W)
s.mos("p", vec("MW1P", K_W), x, y, **PU, d=b, g="PB", s=t, b="VDD", note="8 units in series: 0.5 uA / 8")
t, b = series("w1_a", "WG1", "w1c", K_W)
s.mos("p", vec("MW1C", K_W), x, y + 120, **PU, d=b, g="PBC", s=t, b="VDD", note="8 cascode units in series: same current density")
t, b = series("VDD", "w2_a", "w2p", K_W)
s.mos("p", vec("MW2P", K_W), x + 500, y, **PU, d=b, g="PB", s=t, b="VDD", note="8 units in series: 0.5 uA / 8")
t, b = series("w2_a", "WG2", "w2c", K_W)
s.mos("p", vec("MW2C", K_W), x + 500, y + 120, **PU, d=b, g="PBC", s=t, b="VDD", note="8 cascode units in series")
s.mos("n", vec("MW5B", N_S5), x + 500, y + 240, **WU, d="WG2", g="WG2", s="VCHW", b="VSS",
      note=f"upper S5 = {N_S5} units, saturated, diode at WG2")
s.mos("n", vec("MW4B", N_S4), x + 500, y + 360, **WU, d="VCHW", g="WG2", s="TAP1", b="VSS",
      note=f"upper S4 = {N_S4} units, ohmic: VCHW - TAP1 = phit ln(1 + S5/S4)")
s.mos("n", vec("MW5A", N_S5), x, y + 240, **WU, d="WG1", g="WG1", s="TAP1", b="VSS",
      note=f"lower S5 = {N_S5} units, saturated, diode at WG1")
s.mos("n", vec("MW4A", N_S4), x, y + 360, **WU, d="TAP1", g="WG1", s="VSS", b="VSS",
      note=f"lower S4 = {N_S4} units, carries 2 I_X/16: TAP1 = phit ln(1 + 2 S5/S4), if = 0.09")
s.text(x, y + 460, "weak unit 18u/3u (S = 6): 48 units, if <= 0.1 at 62.5 nA per leg")

# VREF filter (DR4)
x = 1900
s.text(x, y - 120, "VREFF = VREF through a long-L pass device onto ~6 pF of NMOS capacitance (DR4), tau ~ 1.5 us")
s.mos("n", "MPASS", x, y, w="0.6u", l="30u", d="VREF", g="VDD", s="VREFF", b="VSS",
      note="pass 0.6u/30u, gate on VDD: ~250 kOhm triode")
s.mos("n", vec("MCF", 16), x, y + 200, w="10u", l="10u", d="VSS", g="VREFF", s="VSS", b="VSS",
      note="16 x 10u/10u NMOS capacitor in inversion: ~6 pF")

s.mos("n", vec("MCW", 16), x, y + 480, w="10u", l="10u", d="VSS", g="VCHW", s="VSS", b="VSS",
      note="16 x 10u/10u NMOS in depletion on VCHW (~2 pF): slows the weak branch's positive-feedback path through INN (xloop PM 68.9-69.6 deg with it, doc/notes/sce-loop-phase.md)")

# start-up
x, y = 0, 900
s.text(x, y - 120, "Start-up: pulls PB down while the sensed copy of the branch current is below ~20 % of its final value; "
       "released by that PMOS copy, not by a voltage that the start-up raises.")
s.mos("p", "MINP", x, y, **SW, d="ENB", g="EN", s="VDD", b="VDD", note="ENB inverter")
s.mos("n", "MINN", x, y + 120, **SW, d="ENB", g="EN", s="VSS", b="VSS")
s.mos("p", "MSCP", x + 500, y, **PU, d="sc_a", g="PB", s="VDD", b="VDD", note="sense copy: 1 unit, 0.5 uA when running")
s.mos("p", "MSCC", x + 500, y + 120, **PU, d="SNS", g="PBC", s="sc_a", b="VDD", note="cascode unit")
s.mos("n", "MSD", x + 500, y + 240, **NU, d="SNS", g="SNS", s="VSS", b="VSS", note="NMOS unit diode")
s.mos("n", vec("MSK", 4), x + 1000, y + 240, **NU, d="SU", g="SNS", s="VSS", b="VSS",
      note="4 units: sinks 4x the copy; beats the pull-up once the copy exceeds ~20 %")
t, b = series("VDD", "SU", "su_p", 4)
s.mos("p", vec("MSPU", 4), x + 1000, y, w="0.3u", l="20u", d=b, g="ENB", s=t, b="VDD",
      note="pull-up 4 x 0.3u/20u in series: ~0.3 uA when EN high")
s.mos("n", "MSOFF", x + 1500, y, **SW, d="SU", g="ENB", s="VSS", b="VSS", note="EN low: SU held low")
s.mos("n", "MST", x + 1500, y + 240, w="1u", l="1u", d="PB", g="SU", s="VSS", b="VSS",
      note="start-up device 1u/1u: pulls PB hard (tens of uA) so the release comes within ~0.3 us; off (gate at 0) once released")

loads = [("VREF", "5f"), ("VCHS", "5f"), ("VCHW", "5f"), ("TAP1", "5f"), ("WG1", "3f"), ("WG2", "3f"),
         ("xs_a", "2f"), ("w1_a", "2f"), ("w2_a", "2f"), ("VREFF", "5f"), ("ENB", "3f"), ("SNS", "2f"),
         ("SU", "2f"), ("sc_a", "2f")]
for i, (n, c) in enumerate(loads):
    s.cpar(f"CW{i}", 200 * i, 1500, n, c)
s.text(0, 1420, "Wire loads (estimated): 5 fF on branch nodes and VREF, 2-3 fF on short inner nets")
s.write(CELL)
