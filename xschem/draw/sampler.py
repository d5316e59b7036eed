"""Sampler schematic.

Usage: python3 xschem/draw/sampler.py [output.sch]
"""
from schematic import Schematic

P = dict(
    unit_w=5, rb_l=78,        # reference mirror unit and resistor, same as the pulser
    tail_nf=28,               # tail in mirror units
    rl_l=6.6,                 # load resistor length (um)
    sw_n=4, sw_p=2,           # sampling switch widths
    pair_w=8,                 # steering pair width
)

s = Schematic("sampler", "Detector sampler")
s.ports([("io", "vdd"), ("io", "vss"), ("in", "en"), ("in", "inp"), ("in", "inn"),
         ("in", "samp"), ("in", "sampb"), ("out", "holdp"), ("out", "holdn")])

s.section("tap receivers")
s.inv("Mrxp", "inp", "rp", 1, 2, reason="standard tap receiver, the ring load")
s.inv("Mrxn", "inn", "rn", 1, 2, reason="standard tap receiver, the ring load")
for side in "pn":
    prev = "r" + side
    for k, out in enumerate(("b%s1" % side, "b%s2" % side, "b" + side)):
        s.inv("Mbf%s%d" % (side, k + 1), prev, out, 1, 2,
              reason="three stages match the gates of the reference path")
        prev = out

s.section("enable")
s.inv("Men", "en", "enb", reason="minimum size, static")

s.section("slope reference")
s.pmos("Mref", "pbias", "pbias", "vdd", "vdd", P["unit_w"], 1, model="pfet_01v8_lvt",
       reason="mirror unit, lvt for headroom, long for matching")
s.res("Rbias", "pbias", "rbot", 0.35, P["rb_l"],
      reason="about 80 kOhm for 13 uA per unit, same material as the pulser and filter resistors")
s.nmos("Mref_en", "rbot", "en", "vss", "vss", 2, 0.15,
       reason="wide so its drop stays small against the resistor")
s.pmos("Mref_off", "pbias", "en", "vdd", "vdd", 0.42, 0.15,
       reason="holds the mirror off when disabled")

s.section("slope buffer")
s.pmos("Mtail", "tail", "pbias", "vdd", "vdd", P["unit_w"] * P["tail_nf"], 1, nf=P["tail_nf"],
       model="pfet_01v8_lvt",
       reason="28 mirror units, about 380 uA, slope is this current over the node capacitance")
s.pmos("Mpairp", "sp", "bp", "tail", "vdd", P["pair_w"], 0.15, nf=2,
       reason="steering switch, low drop at full tail current")
s.pmos("Mpairn", "sn", "bn", "tail", "vdd", P["pair_w"], 0.15, nf=2,
       reason="steering switch, low drop at full tail current")
for side in "pn":
    s.res("Rload" + side, "s" + side, "vss", 1.41, P["rl_l"],
          reason="1.8 kOhm, about 0.33 ns with the hold capacitor, settles within a 600 MHz half period")

s.section("switch drive gating")
s.tg("Mgaten", "samp", "swn", "en", "enb", 2, 2, reason="passes samp while enabled")
s.nmos("Mswn_off", "swn", "enb", "vss", "vss", 0.42, 0.15, reason="opens the switches when disabled")
s.tg("Mgatep", "sampb", "swp", "en", "enb", 2, 2, reason="passes sampb while enabled")
s.pmos("Mswp_off", "swp", "en", "vdd", "vdd", 0.42, 0.15, reason="opens the switches when disabled")

s.section("sampling switches")
for side in "pn":
    h, sl = "hold" + side, "s" + side
    s.nmos("Msw%sn" % side, h, "swn", sl, "vss", P["sw_n"], 0.15,
           reason="switch, nfet carries the track at the 0.3 V level, about 0.25 kOhm")
    s.pmos("Msw%sp" % side, h, "swp", sl, "vdd", P["sw_p"], 0.15,
           reason="complementary switch, cancels injection")
    s.nmos("Mdum%sn" % side, h, "swp", h, "vss", P["sw_n"] / 2, 0.15, reason="half-size dummy")
    s.pmos("Mdum%sp" % side, h, "swn", h, "vdd", P["sw_p"] / 2, 0.15, reason="half-size dummy")
    s.mim("Chold" + side, h, "vss", 7, 7, reason="hold capacitor 100 fF")
    s.nmos("Mhold_off" + side, h, "enb", "vss", "vss", 0.42, 0.15,
           reason="defines the hold node when disabled, minimum size for low leakage")

s.section("wire loads")
for net, cap in (("rp", 2), ("rn", 2), ("bp1", 2), ("bn1", 2), ("bp2", 2), ("bn2", 2), ("bp", 3), ("bn", 3),
                 ("sp", 3), ("sn", 3), ("holdp", 4), ("holdn", 4), ("tail", 2), ("swn", 5), ("swp", 5),
                 ("pbias", 2)):
    s.wire(net, cap)

s.write()
