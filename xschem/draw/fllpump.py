"""Frequency-locked pump schematic.

Usage: python3 xschem/draw/fllpump.py [output.sch]
"""
from schematic import Schematic

RES_L = 200     # reference resistor length (um)

s = Schematic("fllpump", "Frequency-locked loop pump")
s.ports([("io", "vdd"), ("io", "vss"), ("in", "en"), ("in", "up"), ("in", "dn"), ("io", "vctrl")])

s.section("enable and switch drive")
s.cell("inv_1", "xenb", {"A": "en", "Y": "enb"}, reason="enable inversion")
s.cell("nand2_1", "xupg", {"A": "up", "B": "en", "Y": "upgb"}, reason="source switch on only when enabled")
s.cell("nand2_1", "xdng", {"A": "dn", "B": "en", "Y": "dngb"}, reason="sink switch on only when enabled")
s.cell("inv_1", "xdni", {"A": "dngb", "Y": "dng"}, reason="sink switch drive")
for net, cap in (("enb", 2), ("upgb", 2), ("dngb", 1), ("dng", 2)):
    s.wire(net, cap)

s.section("resistor reference")
s.pmos("Mben", "rtop", "enb", "vdd", "vdd", 1, 0.15,
       reason="reference switch, drop small against the resistor")
s.res("Rref", "rtop", "nbias", 0.35, RES_L,
      reason="sets 5 uA from the supply less one gate-source voltage")
s.nmos("Mbdi", "nbias", "nbias", "vss", "vss", 2, 2,
       reason="long diode, 0.2 V overdrive at 5 uA")
s.nmos("Mboff", "nbias", "enb", "vss", "vss", 0.42, 0.15,
       reason="holds the mirror off while disabled")
s.nmos("Mbpm", "pbias", "nbias", "vss", "vss", 2, 2,
       reason="copies the reference to the pfet diode, matches the diode")
s.pmos("Mbpd", "pbias", "pbias", "vdd", "vdd", 6, 2,
       reason="pfet diode, three times the nfet width for equal overdrive")
s.pmos("Mbpoff", "pbias", "en", "vdd", "vdd", 0.42, 0.15,
       reason="holds the pfet mirror off while disabled")
for net, cap in (("rtop", 3), ("nbias", 3), ("pbias", 3)):
    s.wire(net, cap)

s.section("current sources and switches")
s.pmos("Mpsrc", "ps", "pbias", "vdd", "vdd", 6, 2,
       reason="source mirror, long for output resistance with 0.5 V headroom")
s.pmos("Mpsw", "vctrl", "upgb", "ps", "vdd", 0.84, 0.5,
       reason="source switch, long channel for low leakage at 105 C")
s.nmos("Mnsw", "vctrl", "dng", "ns", "vss", 0.42, 0.5,
       reason="sink switch, long channel for low leakage at 105 C")
s.nmos("Mnsrc", "ns", "nbias", "vss", "vss", 2, 2,
       reason="sink mirror, long for output resistance down to 0.5 V")
for net, cap in (("ps", 2), ("ns", 2)):
    s.wire(net, cap)
s.wire("vctrl", 5, reason="route to the filter")

s.write()
