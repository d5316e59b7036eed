"""Ring oscillator schematic.

Usage: python3 xschem/draw/ring.py [output.sch]
"""
from schematic import Schematic

P = dict(
    wn=6, wp=16, l=0.3, lp=0.35,          # main inverter
    wxn=1.8, wxp=4.8,                     # cross-coupled pair
    wns=48, wps=128, ls=0.5,              # starving devices
    nfns=6, nfps=16, nfp=2,               # fingers
    cmim=[3.4, 4.85, 6.9],                # side of square MIM for bits 0, 1, 2 (um)
    wsw=[1, 2, 4],                        # bank switch widths
    wtg=4.0,                              # stage 0 bias gate width
    ckn=4, ckp=12,                        # enable charge compensation MIM sides
)

s = Schematic("ring", "Ring oscillator with band bank")
s.ports([("io", "vdd"), ("io", "vss"), ("in", "vbn"), ("in", "vbp"), ("in", "en"),
         ("in", "band0"), ("in", "band1"), ("in", "band2")] +
        [("out", "ph%d" % p) for p in (0, 45, 90, 135, 180, 225, 270, 315)])

# stage k: input a to output oa, input b to output ob
stages = [("ph135", "ph0", "ph315", "ph180"),
          ("ph0", "ph225", "ph180", "ph45"),
          ("ph225", "ph90", "ph45", "ph270"),
          ("ph90", "ph315", "ph270", "ph135")]
l = P["l"]
for k, (a, oa, b, ob) in enumerate(stages):
    x0 = 200 + 1400 * k
    s.section("stage %d" % k, at=(x0, -300))
    for h, (inp, out, other) in enumerate(((a, oa, ob), (b, ob, oa))):
        hx = x0 + 700 * h
        t, u = "ab"[h], "AB"[h]
        vt, vb = "vt%s%d" % (t, k), "vb%s%d" % (t, k)
        s.mos("MPS%s%d" % (u, k), "pfet_01v8_lvt", P["wps"], P["ls"],
              S="vdd", G="vbpg" if k == 0 else "vbp", D=vt, B="vdd", nf=P["nfps"], at=(hx, -200),
              reason="pull-up starve, long for low flicker, wide so it starves lightly")
        s.mos("MP%s%d" % (u, k), "pfet_01v8_lvt", P["wp"], P["lp"],
              S=vt, G=inp, D=out, B="vdd", nf=P["nfp"], at=(hx, 0),
              reason="low threshold at its shortest length for flicker, 2.7x the nfet for equal edges")
        s.mos("MN%s%d" % (u, k), "nfet_01v8", P["wn"], l,
              D=out, G=inp, S=vb, B="vss", at=(hx, 200),
              reason="2x min L for flicker")
        s.mos("MPX%s%d" % (u, k), "pfet_01v8_lvt", P["wxp"], P["lp"],
              S=vt, G=other, D=out, B="vdd", at=(hx + 350, 0),
              reason="latch at 0.3 of the inverter, from the same starved rail, breaks the common-mode state")
        s.mos("MNX%s%d" % (u, k), "nfet_01v8", P["wxn"], l,
              D=out, G=other, S=vb, B="vss", at=(hx + 350, 200),
              reason="latch at 0.3 of the inverter")
        s.mos("MNS%s%d" % (u, k), "nfet_01v8", P["wns"], P["ls"],
              D=vb, G="vbng" if k == 0 else "vbn", S="vss", B="vss", nf=P["nfns"], at=(hx, 400),
              reason="pull-down starve, long for low flicker, wide so it starves lightly")
        s.wire(vt, 2, at=(hx + 350, -200))
        s.wire(vb, 2, at=(hx + 350, 400))

# band bank and wire loads on every node
nodes = ["ph0", "ph45", "ph90", "ph135", "ph180", "ph225", "ph270", "ph315"]
for j, n in enumerate(nodes):
    x0 = 200 + 700 * j
    y0 = 800
    s.wire(n, 15, reason="ring node wire estimate", at=(x0, y0))
    for i in range(3):
        sw = "sw%d_%s" % (i, n)
        y = y0 + 200 + 300 * i
        c = P["cmim"][i]
        s.mim("CB%d_%s" % (i, n), n, sw, c, c, at=(x0, y),
              reason="bank bit %d, binary weight, bit 0 adds about 0.15 of the code 0 node capacitance" % i)
        s.mos("MSW%d_%s" % (i, n), "nfet_01v8", P["wsw"][i], 0.15,
              D=sw, G="band%d" % i, S="vss", B="vss", at=(x0 + 150, y + 60),
              reason="min L switch, width scaled with its capacitor, small to keep the off capacitance low")
        s.wire(sw, 3, reason="bank switch node wire estimate", at=(x0 + 400, y + 60))

# enable: gate the starving bias and hold a known state
ye = 2200
s.section("enable, stage 0 bias switch and held start state", at=(200, ye - 150))
s.mos("MENP", "pfet_01v8", 1.0, 0.15, S="vdd", G="en", D="enb", B="vdd", at=(200, ye),
      reason="enable inverter")
s.mos("MENN", "nfet_01v8", 0.5, 0.15, D="enb", G="en", S="vss", B="vss", at=(200, ye + 200),
      reason="enable inverter")
s.mos("MTGN", "nfet_01v8_lvt", P["wtg"], 0.35, D="vbn", G="en", S="vbng", B="vss", at=(600, ye),
      reason="passes vbn to stage 0, low threshold so it conducts at slow and cold corners")
s.mos("MTGP", "pfet_01v8_lvt", P["wtg"], 0.35, S="vbn", G="enb", D="vbng", B="vdd", at=(600, ye + 200),
      reason="low threshold, passes vbn to stage 0")
s.mos("MOFFN", "nfet_01v8", 0.5, 0.15, D="vbng", G="enb", S="vss", B="vss", at=(1000, ye),
      reason="turns the stage 0 pull-down starves off while disabled")
s.mos("MTGP2", "pfet_01v8_lvt", P["wtg"], 0.35, S="vbp", G="enb", D="vbpg", B="vdd", at=(1400, ye),
      reason="passes vbp to stage 0, low threshold so it conducts at slow and cold corners")
s.mos("MTGN2", "nfet_01v8_lvt", P["wtg"], 0.35, D="vbp", G="en", S="vbpg", B="vss", at=(1400, ye + 200),
      reason="low threshold, passes vbp to stage 0")
s.mos("MOFFP", "pfet_01v8", 0.5, 0.15, S="vdd", G="en", D="vbpg", B="vdd", at=(1800, ye),
      reason="turns the stage 0 pull-up starves off while disabled")
s.mim("CKN", "en", "vbn", P["ckn"], P["ckn"], at=(2200, ye + 300),
      reason="returns to vbn the charge that the stage 0 gates take at the enable edge")
s.mim("CKP", "enb", "vbp", P["ckp"], P["ckp"], at=(2600, ye + 300),
      reason="takes from vbp the charge that the stage 0 gates give at the enable edge")
s.wire("enb", 3, at=(2200, ye))
s.wire("vbng", 5, reason="bias line wire estimate", at=(2400, ye))
s.wire("vbpg", 5, reason="bias line wire estimate", at=(2600, ye))
s.wire("vbn", 20, reason="bias line wire estimate", at=(2800, ye))
s.wire("vbp", 20, reason="bias line wire estimate", at=(3000, ye))
# stage 0 is unpowered, every node is held in the state that stages 1 to 3 agree with
for j, n in enumerate(["ph0", "ph45", "ph90", "ph135"]):
    s.mos("MRP_%s" % n, "pfet_01v8", 0.42, 0.15, S="vdd", G="en", D=n, B="vdd", at=(200 + 400 * j, ye + 500),
          reason="min size, holds the start state")
for j, n in enumerate(["ph180", "ph225", "ph270", "ph315"]):
    s.mos("MRN_%s" % n, "nfet_01v8", 0.42, 0.15, D=n, G="enb", S="vss", B="vss", at=(200 + 400 * j, ye + 750),
          reason="min size, holds the start state")

s.write()
