from schlib import Sch, series, vec

CELL = "presco_sce_amp"
PORTS = "VDD VSS EN INP INN OUT TAIL NB NBC PBC".split()
PU = dict(w="3u", l="4u")       # PMOS mirror unit, 0.5 uA
NU = dict(w="2u", l="5u")       # NMOS mirror unit, 0.5 uA
IU = dict(w="4u", l="4u")       # input pair unit
N_IN = 8
N_CC = 0

s = Sch(PORTS, CELL, "presco_sce_amp.py")
s.text(-400, -200, "presco_sce_amp: PMOS-input folded cascode, inputs at 50-150 mV; INP = VCHS on the diode side of the load, "
       "so INP up -> OUT (= PB) up: negative feedback around the extractor.", 0.3)
x, y = 0, 200
s.mos("p", vec("M1", N_IN), x, y, **IU, d="FA", g="INP", s="TAIL", b="TAIL",
      note=f"INP pair half: {N_IN} x 4u/4u (128 um2) for low offset, weak-moderate inversion at 0.5 uA, well on TAIL")
s.mos("p", vec("M2", N_IN), x + 600, y, **IU, d="FB", g="INN", s="TAIL", b="TAIL",
      note=f"INN pair half: {N_IN} x 4u/4u")
s.mos("n", vec("M3", 2), x, y + 400, **NU, d="FA", g="NB", s="VSS", b="VSS", note="folding sink 2 units: 1 uA")
s.mos("n", vec("M4", 2), x + 600, y + 400, **NU, d="FB", g="NB", s="VSS", b="VSS", note="folding sink 2 units: 1 uA")
s.mos("n", "M5", x, y + 280, **NU, d="PG", g="NBC", s="FA", b="VSS", note="NMOS cascode unit, 0.5 uA")
s.mos("n", "M6", x + 600, y + 280, **NU, d="OUT", g="NBC", s="FB", b="VSS", note="NMOS cascode unit, 0.5 uA")
s.mos("p", "M9", x, y + 160, **PU, d="PG", g="PBC", s="LA", b="VDD", note="PMOS cascode unit (wide swing, PBC)")
s.mos("p", "M10", x + 600, y + 160, **PU, d="OUT", g="PBC", s="LB", b="VDD", note="PMOS cascode unit")
s.mos("p", "M7", x, y - 200, **PU, d="LA", g="PG", s="VDD", b="VDD", note="load mirror unit, 0.5 uA: OUT up to VDD - 0.6 V")
s.mos("p", "M8", x + 600, y - 200, **PU, d="LB", g="PG", s="VDD", b="VDD", note="load mirror unit")
s.mos("p", "MEN", x + 1200, y - 200, w="1u", l="0.5u", d="PG", g="EN", s="VDD", b="VDD",
      note="EN low: load off, OUT left to the mirror's pull-up")
if N_CC:
    s.mos("p", vec("MCC", N_CC), x + 1200, y + 160, w="10u", l="10u", d="VDD", g="OUT", s="VDD", b="VDD",
          note=f"compensation: {N_CC} x 10u/10u PMOS capacitor OUT to VDD (PB tracks VDD)")
s.text(1200, 500, "No added compensation: OUT drives PB, ~70 PMOS gates (~3 pF), the dominant pole; "
       "a MOS capacitor on OUT lowered the crossing but not the phase there (the weak branch's path), see doc/notes/sce-loop-phase.md")
loads = [("FA", "3f"), ("FB", "3f"), ("PG", "3f"), ("LA", "2f"), ("LB", "2f"), ("OUT", "5f"), ("TAIL", "3f")]
for i, (n, c) in enumerate(loads):
    s.cpar(f"CW{i}", 200 * i, 900, n, c)
s.text(0, 820, "Wire loads (estimated): 2-5 fF")
s.write(CELL)
