"""Loop filter schematic.

Usage: python3 xschem/draw/filter.py [output.sch]
"""
from schematic import Schematic

s = Schematic("filter", "Loop filter")
s.ports([("io", "vdd"), ("io", "vss"), ("io", "vctrl"), ("in", "hold"), ("in", "preset")])

s.inv("Mhi", "hold", "holdb", 1, 2, reason="drives the wide hold switch gate")
s.inv("Mpi", "preset", "presetb", reason="minimum size, static")

s.section("hold switch")
s.nmos("Mholdn", "vf", "holdb", "vctrl", "vss", 16, 0.15, nf=4,
       reason="wide so the switch stays near 0.3 kOhm against R at mid supply")
s.pmos("Mholdp", "vf", "hold", "vctrl", "vdd", 32, 0.15, nf=8, reason="carries the switch above 1 V")

s.section("filter")
s.res("Rz", "vf", "vc1", 1.41, 14.0, reason="3.5 kOhm")
s.mim("C1", "vc1", "vss", 30, 30, MF=55, reason="100 pF in 1.8 pF units")
s.mim("C2", "vf", "vss", 20, 20, MF=5, reason="4 pF in 0.8 pF units")

s.section("preset divider")
s.pmos("Mpre_top", "ptop", "presetb", "vdd", "vdd", 4, 0.15, reason="divider draws current only in preset")
s.res("Rpre_top", "ptop", "pmid", 0.35, 6, reason="6 kOhm each side, presets C1 within a few us")
s.res("Rpre_bot", "pmid", "pbot", 0.35, 6, reason="6 kOhm each side, presets C1 within a few us")
s.nmos("Mpre_bot", "pbot", "preset", "vss", "vss", 2, 0.15, reason="divider draws current only in preset")
s.tg("Mpre", "pmid", "vctrl", "preset", "presetb", 4, 8, reason="about 1 kOhm, small against the divider")

s.section("wire loads")
for net, cap in (("vf", 5), ("vc1", 5), ("pmid", 2), ("holdb", 2), ("presetb", 2)):
    s.wire(net, cap)

s.write()
