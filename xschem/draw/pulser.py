"""Pulser schematic.

Usage: python3 xschem/draw/pulser.py [output.sch]
"""
from schematic import Schematic

P = dict(
    unit_w=5, rb_l=78,          # reference mirror unit and resistor, same as the sampler
    ds_units=11, ds_c=1.75,     # hold edge ramp, mirror units and MIM side (um)
    d1_units=4, d1_c=3.2,       # pulse start ramp
    d2_units=1, d2_c=3.2,       # pulse width ramp
)

s = Schematic("pulser", "Detector pulser")
s.ports([("io", "vdd"), ("io", "vss"), ("in", "en"), ("in", "ref"), ("out", "refo"),
         ("out", "samp"), ("out", "sampb"), ("out", "pulse")])


def starved(name, a, c, units, cap, reason):
    """Current-starved rising ramp: a low charges c through the mirror, en low parks c high."""
    s.nmos(name + "n", c, a, name + "_r", "vss", 1, 0.15, reason="fast reset of the ramp node")
    s.nmos(name + "e", name + "_r", "en", "vss", "vss", 1, 0.15, reason="no reset when disabled")
    s.pmos(name + "h", c, "en", "vdd", "vdd", 0.42, 0.15, reason="parks the ramp node high when disabled")
    s.pmos(name + "p", c, a, name + "_m", "vdd", 2, 0.15, reason="ramp switch")
    s.pmos(name + "i", name + "_m", "pbias", "vdd", "vdd", P["unit_w"] * units, 1, nf=units,
           model="pfet_01v8_lvt", reason=reason)
    s.mim(name + "c", c, "vss", cap, cap, reason="ramp capacitor, MIM so the delay tracks the slope")


s.section("reference receiver")
s.inv("Mrx", "ref", "x1", 1, 2, reason="same receiver as the tap side for matched delay")
s.inv("Mro", "x1", "refo", 1, 2, reason="drives the pfd clock input")
s.inv("Men", "en", "enb", reason="minimum size, static")

s.section("delay reference")
s.pmos("Mref", "pbias", "pbias", "vdd", "vdd", P["unit_w"], 1, model="pfet_01v8_lvt",
       reason="mirror unit, same as the slope reference")
s.res("Rbias", "pbias", "rbot", 0.35, P["rb_l"], reason="same resistor as the slope reference")
s.nmos("Mref_en", "rbot", "en", "vss", "vss", 2, 0.15, reason="same as the slope reference")
s.pmos("Mref_off", "pbias", "en", "vdd", "vdd", 0.42, 0.15, reason="holds the mirror off when disabled")

s.section("hold edge path")
starved("Mds", "x1", "cs", P["ds_units"], P["ds_c"],
        reason="11 units so the hold edge matches the tap path delay")
s.inv("Mzs", "cs", "zs", 1, 2, reason="squares the ramp")
s.inv("Ma1", "zs", "za", 1, 2, reason="first of two stages to samp")
s.inv("Ma2", "za", "samp", 3, 6, reason="drives four switch gates")
s.tg("Mbt", "zs", "zd", "vdd", "vss", 1, 2, reason="matches one inverter delay")
s.inv("Mb2", "zd", "sampb", 3, 6, reason="drives four switch gates")
s.inv("Mk1", "samp", "sampb", 0.42, 0.42, reason="weak cross couple aligns the edges")
s.inv("Mk2", "sampb", "samp", 0.42, 0.42, reason="weak cross couple aligns the edges")

s.section("pump pulse")
starved("Md1", "zs", "c1", P["d1_units"], P["d1_c"],
        reason="4 units, pulse starts about 0.4 ns after the hold edge")
s.inv("Mz1", "c1", "z1", 1, 2, reason="squares the ramp")
starved("Md2", "z1", "c2", P["d2_units"], P["d2_c"],
        reason="one unit into 24 fF gives the 2 ns pulse, tracks the slope")
s.inv("Mz2", "c2", "z2", 1, 2, reason="squares the ramp")
s.inv("Mz2b", "z2", "z2b", reason="minimum size")
s.nor2("Mpo", "z1", "z2b", "pulse", 1, 4, reason="pulse between the two ramp edges, drives the pump steering")

s.section("wire loads")
for net, cap in (("x1", 2), ("refo", 5), ("cs", 2), ("zs", 2), ("za", 2), ("zd", 2),
                 ("samp", 10), ("sampb", 10), ("c1", 2), ("z1", 2), ("c2", 2), ("z2", 2), ("z2b", 2),
                 ("pulse", 5), ("pbias", 3)):
    s.wire(net, cap)

s.write()
