"""Divider schematic.

Usage: python3 xschem/draw/divider.py [output.sch]
"""
from schematic import Schematic

s = Schematic("divider", "FLL divider by 8 or 12")
s.ports([("io", "vdd"), ("io", "vss"), ("in", "en"), ("in", "inp"), ("in", "inn"),
         ("in", "ratio12"), ("out", "out")])


def inv(name, a, y, wn, wp, reason, l=0.15):
    s.pmos(f"M{name}p", y, a, "vdd", "vdd", wp, l, reason=reason)
    s.nmos(f"M{name}n", y, a, "vss", "vss", wn, l, reason=reason)


def tspc(tag, c, d, nb, w, reason):
    """Rising-edge TSPC flip-flop, nb is the inverted sampled data, held high by en low."""
    x, y = f"x{tag}", f"y{tag}"
    s.pmos(f"M{tag}p1", f"a{tag}", d, "vdd", "vdd", w["p1"], 0.15, reason=reason["p1"])
    s.pmos(f"M{tag}p2", x, c, f"a{tag}", "vdd", w["p1"], 0.15, reason="series pair with p1")
    s.nmos(f"M{tag}n1", x, d, "vss", "vss", w["n1"], 0.15, reason=reason["n1"])
    s.pmos(f"M{tag}p3", y, c, "vdd", "vdd", w["p3"], 0.15, reason=reason["p3"])
    s.nmos(f"M{tag}n2", y, x, f"b{tag}", "vss", w["n2"], 0.15, reason=reason["n2"])
    s.nmos(f"M{tag}n3", f"b{tag}", c, "vss", "vss", w["n2"], 0.15, reason="series pair with n2")
    s.pmos(f"M{tag}p4", nb, y, "vdd", "vdd", w["p4"], 0.15, reason=reason["p4"])
    s.nmos(f"M{tag}n4", nb, y, f"e{tag}", "vss", w["n4"], 0.15, reason=reason["n4"])
    s.nmos(f"M{tag}n5", f"e{tag}", c, "vss", "vss", w["n4"], 0.15, reason="series pair with n4")
    s.pmos(f"M{tag}pr", nb, "en", "vdd", "vdd", 0.42, 0.15,
           reason="minimum reset, holds nb high while the clock is stopped")
    for net, cap in ((x, 1.5), (y, 1.5), (nb, 2)):
        s.wire(net, cap)


fast = {"p1": 1.2, "n1": 0.6, "p3": 1.0, "n2": 1.2, "p4": 1.2, "n4": 1.2}
fast_reason = {
    "p1": "series pull-up of the input latch, twice n1 for the 1 GHz edge",
    "n1": "input latch pull-down, half the series pull-up",
    "p3": "precharge sized to restore y within a quarter period",
    "n2": "series discharge of y in the high phase at 1 GHz",
    "p4": "output pull-up drives the feedback and the static inverter",
    "n4": "series output pull-down matched to p4",
}
slow = {"p1": 0.84, "n1": 0.42, "p3": 0.64, "n2": 0.64, "p4": 0.84, "n4": 0.64}
slow_reason = {
    "p1": "series pull-up, half speed needed after the first stage",
    "n1": "minimum width input pull-down",
    "p3": "precharge, small because this stage runs at half rate",
    "n2": "series discharge, small because this stage runs at half rate",
    "p4": "output pull-up for the feedback and the static inverter",
    "n4": "series output pull-down",
}

s.section("tap receivers and tap buffer")
inv("rxp", "inp", "rp", 1, 2, "standard tap receiver, the ring load")
inv("rxn", "inn", "rn", 1, 2, "standard tap receiver, the ring load")
s.pmos("Mgp1", "ckb", "rp", "vdd", "vdd", 1, 0.15, reason="clock gate pull-up, one receiver load")
s.pmos("Mgp2", "ckb", "en", "vdd", "vdd", 1, 0.15, reason="enable pull-up of the clock gate")
s.nmos("Mgn1", "ckb", "rp", "gn1", "vss", 1, 0.15, reason="series pull-down of the clock gate")
s.nmos("Mgn2", "gn1", "en", "vss", "vss", 1, 0.15, reason="series pull-down of the clock gate")
s.pmos("Mdp1", "ckd", "rn", "vdd", "vdd", 1, 0.15, reason="dummy gate so both receivers see one load")
s.pmos("Mdp2", "ckd", "en", "vdd", "vdd", 1, 0.15, reason="dummy gate so both receivers see one load")
s.nmos("Mdn1", "ckd", "rn", "dn1", "vss", 1, 0.15, reason="dummy gate so both receivers see one load")
s.nmos("Mdn2", "dn1", "en", "vss", "vss", 1, 0.15, reason="dummy gate so both receivers see one load")
inv("ckb", "ckb", "ck", 1, 2, "clock driver for the four clock gates of the first stage")
for net, cap in (("rp", 2), ("rn", 2), ("ckb", 2), ("ckd", 1), ("ck", 4)):
    s.wire(net, cap)

s.section("first divide by 2")
tspc("1", "ck", "nb1", "nb1", fast, fast_reason)
inv("q1", "nb1", "c2", 0.6, 1.2, "static output, clocks the second stage")
s.wire("c2", 3)

s.section("second divide by 2")
tspc("2", "c2", "nb2", "nb2", slow, slow_reason)
inv("q2", "nb2", "c3", 0.84, 1.68, "static output, sharp edge for the last stage")
s.wire("c3", 4)

s.section("divide by 2 or 3")
# next state of the first flip-flop is not (qa or (qb and ratio12))
s.pmos("Mfpa", "fa", "qa", "vdd", "vdd", 0.84, 0.15, reason="series pull-up of the select gate")
s.pmos("Mfpb", "da", "qb", "fa", "vdd", 0.84, 0.15, reason="parallel pull-up, qb branch")
s.pmos("Mfpr", "da", "ratio12", "fa", "vdd", 0.84, 0.15, reason="parallel pull-up, ratio branch")
s.nmos("Mfna", "da", "qa", "vss", "vss", 0.42, 0.15, reason="minimum pull-down, qa branch")
s.nmos("Mfnb", "da", "qb", "fb", "vss", 0.64, 0.15, reason="series pull-down, qb branch")
s.nmos("Mfnr", "fb", "ratio12", "vss", "vss", 0.64, 0.15, reason="series pull-down, ratio branch")
s.wire("da", 2)
tspc("a", "c3", "da", "nba", slow, slow_reason)
inv("qa", "nba", "qa", 0.42, 0.84, "static copy of the first state bit")
# two gate delays give the second flip-flop hold margin against the first
inv("ha", "qa", "qah", 0.42, 0.84, "hold delay, minimum size")
inv("hb", "qah", "qad", 0.42, 0.84, "hold delay, minimum size")
s.wire("qah", 1)
s.wire("qad", 1)
tspc("b", "c3", "qad", "nbb", slow, slow_reason)
inv("qb", "nbb", "qb", 0.42, 0.84, "static copy of the second state bit")
for net, cap in (("qa", 3), ("qb", 3)):
    s.wire(net, cap)

s.section("output driver")
inv("o1", "qb", "ob", 0.64, 1.28, "first buffer stage, fanout about three")
inv("o2", "ob", "out", 1.5, 3, "drives the pfd and the logic counter")
s.wire("ob", 2)
s.wire("out", 5, reason="route to the pfd and the logic")

s.write()
