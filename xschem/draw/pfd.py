"""Phase detector schematic.

Usage: python3 xschem/draw/pfd.py [output.sch]
"""
from schematic import Schematic

RES_L = 14      # discriminator resistor length (um)
CAP_WL = 4      # discriminator capacitor side (um)
NDLY = 5        # delay cells a discriminator

s = Schematic("pfd", "Dead-zone phase detector")
s.ports([("io", "vdd"), ("io", "vss"), ("in", "en"), ("in", "ref"), ("in", "fb"), ("in", "clear"),
         ("out", "up"), ("out", "dn"), ("out", "seen")])

s.section("phase detector with delayed reset")
s.cell("dfrtp_1", "xup", {"CLK": "ref", "D": "vdd", "RESET_B": "rstb", "Q": "upr"},
       reason="kit flip-flop, set by the reference edge")
s.cell("dfrtp_1", "xdn", {"CLK": "fb", "D": "vdd", "RESET_B": "rstb", "Q": "dnr"},
       reason="kit flip-flop, set by the divided edge")
s.cell("nand2_1", "xboth", {"A": "upr", "B": "dnr", "Y": "bothb"},
       reason="both flip-flops set")
s.cell("dlygate4sd3_1", "xdly", {"A": "bothb", "X": "bothd"},
       reason="reset delay lets both flip-flops settle and meets the reset pulse width")
s.cell("and2_1", "xrst", {"A": "bothd", "B": "en", "X": "rstb"},
       reason="reset also held while disabled")
for net, cap in (("upr", 3), ("dnr", 3), ("bothb", 2), ("bothd", 2), ("rstb", 3)):
    s.wire(net, cap)


def discriminator(tag, pulse, outp):
    """Pass pulse only after it has lasted one RC delay, so short pulses never reach the pump."""
    nb, top, mid, det = f"{tag}b", f"{tag}c", f"{tag}r", f"{tag}d"
    s.cell("inv_1", f"x{tag}inv", {"A": pulse, "Y": nb}, reason="drives the delay line and the gate")
    prev = nb
    for k in range(NDLY):
        nxt = f"{tag}g{k + 1}"
        s.cell("dlygate4sd3_1", f"x{tag}dly{k + 1}", {"A": prev, "X": nxt},
               reason="kit delay cell, faster at the slow hot corner than at typical")
        s.wire(nxt, 1)
        prev = nxt
    s.pmos(f"M{tag}chg", mid, prev, "vdd", "vdd", 1, 0.15,
           reason="charge switch, on-resistance small against the resistor")
    s.res(f"R{tag}", mid, top, 0.35, RES_L,
          reason="with the capacitor, restores the dead zone at the slow hot corner")
    s.nmos(f"M{tag}dis", top, prev, "vss", "vss", 1, 0.15,
           reason="fast discharge so the next pulse starts from zero")
    s.mim(f"C{tag}", top, "vss", CAP_WL, CAP_WL,
          reason="RC stage capacitor, rises with the resistor at the slow corner")
    s.pmos(f"M{tag}thp", det, top, "vdd", "vdd", 0.84, 0.15,
           reason="threshold inverter at mid supply, twice the nfet")
    s.nmos(f"M{tag}thn", det, top, "vss", "vss", 0.42, 0.15,
           reason="threshold inverter, minimum nfet")
    s.cell("nor2_1", f"x{tag}gate", {"A": nb, "B": det, "Y": outp},
           reason="passes the part of the pulse after the delay")
    for net, cap in ((nb, 2), (mid, 2), (top, 3), (det, 2)):
        s.wire(net, cap)


s.section("pulse-width discriminators")
discriminator("pu", "upr", "up")
discriminator("pd", "dnr", "dn")
s.wire("up", 5, reason="route to the pump")
s.wire("dn", 5, reason="route to the pump")

s.section("seen catcher")
s.cell("or2_1", "xany", {"A": "up", "B": "dn", "X": "anyp"}, reason="any passed pulse")
s.cell("inv_1", "xenb", {"A": "en", "Y": "enb"}, reason="enable inversion")
s.cell("nor2_1", "xclr", {"A": "clear", "B": "enb", "Y": "clrb"}, reason="clear or disable resets seen")
s.cell("dfrtp_1", "xseen", {"CLK": "anyp", "D": "vdd", "RESET_B": "clrb", "Q": "seen"},
       reason="kit flip-flop holds seen until clear")
for net, cap in (("anyp", 2), ("enb", 2), ("clrb", 2)):
    s.wire(net, cap)
s.wire("seen", 5, reason="route to the logic")

s.write()
