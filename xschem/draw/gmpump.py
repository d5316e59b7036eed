"""Transconductance pump schematic.

Usage: python3 xschem/draw/gmpump.py [output.sch]
"""
from schematic import Schematic

P = dict(
    rs_l=50,                    # degeneration resistor length (um)
    in_w=16, in_l=0.5,          # input pair
    ld_w=2, ld_l=0.5,           # pair load diodes and the fold mirror
    snk_w=1.85,                 # sink mirror width
    pl_w=0.84, pl_l=0.3, pl_model="pfet_01v8",   # source mirror
    sw_src=0.84,                # source switch width
    dump_l=100,                 # dump divider resistor length (um)
)

s = Schematic("gmpump", "Transconductance pump")
s.ports([("io", "vdd"), ("io", "vss"), ("in", "en"), ("io", "ibias"), ("in", "holdp"),
         ("in", "holdn"), ("in", "pulse"), ("io", "vctrl")])

s.section("bias input")
s.inv("Men", "en", "enb", reason="minimum size, static")
s.nmos("Mdiode", "ibias", "ibias", "vss", "vss", 2, 2, reason="takes the 10 uA bias, long for matching")
s.tg("Mbg", "ibias", "nb", "en", "enb", 0.42, 0.42, reason="connects the mirror while enabled")
s.nmos("Mnb_off", "nb", "enb", "vss", "vss", 0.42, 0.15, reason="holds the mirror off when disabled")
s.nmos("Mnb", "pb", "nb", "vss", "vss", 2, 2, reason="copies the bias to the pfet side")
s.pmos("Mpb", "pb", "pb", "vdd", "vdd", 4, 2, model="pfet_01v8_lvt", reason="tail mirror unit, lvt for headroom")
s.pmos("Mpb_off", "pb", "en", "vdd", "vdd", 0.42, 0.15, reason="holds the tails off when disabled")

s.section("degenerated pair")
s.pmos("Mtail1", "s1", "pb", "vdd", "vdd", 4, 2, model="pfet_01v8_lvt", reason="10 uA tail")
s.pmos("Mtail2", "s2", "pb", "vdd", "vdd", 4, 2, model="pfet_01v8_lvt", reason="10 uA tail")
s.res("Rdegen", "s1", "s2", 0.35, P["rs_l"],
      reason="50 kOhm sets gm to 20 uS with the output mirrors, same material as the filter resistor")
for k, hold in ((1, "holdp"), (2, "holdn")):
    s.pmos("Min%d" % k, "d%d" % k, hold, "s%d" % k, "s%d" % k, P["in_w"], P["in_l"], model="pfet_01v8_lvt",
           reason="wide lvt with body on source for the 0.3 V input level, gm well above the resistor")
for k in (1, 2):
    s.nmos("Mld%d" % k, "d%d" % k, "d%d" % k, "vss", "vss", P["ld_w"], P["ld_l"], model="nfet_01v8_lvt",
           reason="low diode voltage keeps the input pair saturated")

s.section("output mirrors")
s.nmos("Mosnk", "on", "d1", "vss", "vss", P["snk_w"], P["ld_l"], model="nfet_01v8_lvt",
       reason="sinks the holdp branch current, narrowed to cancel its higher drain voltage at 0.85 V")
s.nmos("Mofold", "d3", "d2", "vss", "vss", P["ld_w"], P["ld_l"], model="nfet_01v8_lvt",
       reason="copies the holdn branch current")
s.pmos("Mpdiode", "d3", "d3", "vdd", "vdd", P["pl_w"], P["pl_l"], model=P["pl_model"],
       reason="standard vt puts the fold drain near the diode voltage")
s.pmos("Mosrc", "op", "d3", "vdd", "vdd", P["pl_w"], P["pl_l"], model=P["pl_model"],
       reason="sources the holdn branch current")

s.section("steering")
s.nand2("Mpg", "pulse", "en", "pulseb", 0.42, 0.42, reason="pump only while enabled")
s.inv("Mpi", "pulseb", "pulsei", reason="minimum size")
s.pmos("Msrc_on", "vctrl", "pulseb", "op", "vdd", P["sw_src"], 0.15, reason="minimum size for low injection")
s.pmos("Msrc_dump", "dump", "dumpp", "op", "vdd", P["sw_src"], 0.15, reason="same as the vctrl switch")
s.nmos("Msnk_on", "vctrl", "pulsei", "on", "vss", 0.42, 0.15, reason="minimum size for low injection")
s.nmos("Msnk_dump", "dump", "dumpn", "on", "vss", 0.42, 0.15, reason="same as the vctrl switch")
s.nand2("Mdg", "pulseb", "en", "dumpp", 0.42, 0.42, reason="opens the dump switches when disabled")
s.inv("Mdi", "dumpp", "dumpn", reason="minimum size")

s.section("disabled output")
s.nmos("Mop_off", "op", "enb", "vss", "vss", 0.42, 0.15,
       reason="pulls the source branch low so its vctrl switch is reverse biased")
s.pmos("Mon_off", "on", "en", "vdd", "vdd", 0.42, 0.15,
       reason="pulls the sink branch high so its vctrl switch is reverse biased")

s.section("dump level")
s.pmos("Mdump_en", "dtop", "enb", "vdd", "vdd", 0.84, 0.15, reason="turns the divider off when disabled")
s.res("Rdump_top", "dtop", "dump", 0.35, P["dump_l"],
      reason="100 kOhm each side, mid supply near the lock point of vctrl")
s.res("Rdump_bot", "dump", "dbot", 0.35, P["dump_l"],
      reason="100 kOhm each side, mid supply near the lock point of vctrl")
s.nmos("Mdump_off", "dbot", "en", "vss", "vss", 0.42, 0.15, reason="turns the divider off when disabled")

s.section("wire loads")
for net, cap in (("nb", 3), ("pb", 3), ("s1", 2), ("s2", 2), ("d1", 2), ("d2", 2), ("d3", 2), ("op", 2),
                 ("on", 2), ("dump", 3), ("pulseb", 2), ("pulsei", 2), ("dumpp", 2), ("dumpn", 2)):
    s.wire(net, cap)

s.write()
