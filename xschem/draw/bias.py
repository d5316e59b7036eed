"""Ring bias schematic.

Usage: python3 xschem/draw/bias.py [output.sch]
"""
from schematic import Schematic

P = dict(
    wcgm=4, lcgm=1.0, kcgm=4, wpm=4.0, lpm=1.0, rs_l=15, rs_w=0.69,
    ncgm=6,              # constant-gm share into the vbn diode, in units of the branch current
    ntail=9,             # each tail half, in units of the branch current
    wpair=10, lpair=0.5, rdeg_l=14.8, rdeg_w=1.41,
    npo=2, wpd=10,       # pair output mirror ratio and diode width
    wnd=5, lnd=0.5,      # vbn diode
    wpsr=5, wpr=2, wnr=1, wnsr=2.5,
    rmid_top=63.0, rmid_bot=57.0, rmid_w=0.35,
    nf3=3, nft=4, nfo=2,  # fingers of MP3, the tail halves and MPO
)

s = Schematic("bias", "Ring bias")
s.ports([("io", "vdd"), ("io", "vss"), ("in", "en"), ("in", "vctrl"),
         ("out", "vbn"), ("out", "vbp"), ("out", "ibias")])

w, lc, lp, wp = P["wcgm"], P["lcgm"], P["lpm"], P["wpm"]
# enable
s.section("enable", at=(0, 1700))
s.mos("MENP", "pfet_01v8", 1.0, 0.15, S="vdd", G="en", D="enb", B="vdd",
      reason="enable inverter", at=(0, 1800))
s.mos("MENN", "nfet_01v8", 0.5, 0.15, D="enb", G="en", S="vss", B="vss",
      reason="enable inverter", at=(0, 2000))

# constant-gm reference
s.section("constant-gm reference", at=(0, -250))
s.mos("MP1", "pfet_01v8_lvt", wp, lp, S="vdd", G="pb", D="nb", B="vdd",
      reason="mirror, long for matching, low threshold for headroom at slow and cold corners", at=(0, -100))
s.mos("MP2", "pfet_01v8_lvt", wp, lp, S="vdd", G="pb", D="pb", B="vdd",
      reason="mirror diode, same as its twin", at=(400, -100))
s.mos("MN1", "nfet_01v8", w, lc, D="nb", G="nb", S="vss", B="vss",
      reason="unit device, long for matching", at=(0, 150))
s.mos("MN2", "nfet_01v8", w * P["kcgm"], lc, D="pb", G="nb", S="ns", B="vss",
      reason="four units, sets gm with RS", at=(400, 150))
s.res("RS", "ns", "vss", P["rs_w"], P["rs_l"],
      reason="sets the reference gm, wide for matching", at=(420, 300))
s.mos("MOFF1", "pfet_01v8", 0.42, 0.15, S="vdd", G="en", D="pb", B="vdd",
      reason="turns the mirrors off while disabled", at=(800, -100))
s.mos("MOFF2", "nfet_01v8", 0.42, 0.15, D="nb", G="enb", S="vss", B="vss",
      reason="turns the reference off while disabled", at=(800, 150))

# start-up
s.section("start-up", at=(1200, -250))
s.mos("MSU1", "pfet_01v8", 0.42, 8.0, S="vdd", G="enb", D="sx", B="vdd",
      reason="long and weak, about a microampere when enabled", at=(1200, -100))
s.mos("MSU2", "nfet_01v8", 1.0, 1.0, D="sx", G="nb", S="vss", B="vss",
      reason="outruns the pull-up once the reference runs", at=(1200, 150))
s.mos("MSU3", "nfet_01v8", 0.42, 1.0, D="pb", G="sx", S="vss", B="vss",
      reason="pulls the mirror gate down until the loop starts", at=(1600, -100))
s.mos("MSU4", "nfet_01v8", 0.42, 0.15, D="sx", G="enb", S="vss", B="vss",
      reason="holds the start-up gate low while disabled", at=(1600, 150))

# mirror outputs
s.section("mirror outputs", at=(0, 500))
s.mos("MP3", "pfet_01v8_lvt", wp * P["ncgm"], lp, S="vdd", G="pb", D="vbn", B="vdd", nf=P["nf3"],
      reason="six units, the constant-gm share of the ring current", at=(0, 600))
s.mos("MP5", "pfet_01v8_lvt", wp, lp, S="vdd", G="pb", D="ibias", B="vdd",
      reason="one unit, 10 uA for the gm pump", at=(400, 600))
s.mos("MNTA", "nfet_01v8", w * P["ntail"], lc, D="sa", G="nb", S="vss", B="vss", nf=P["nft"],
      reason="nine units, tail half of the control pair", at=(800, 600))
s.mos("MNTB", "nfet_01v8", w * P["ntail"], lc, D="sb", G="nb", S="vss", B="vss", nf=P["nft"],
      reason="nine units, tail half of the control pair", at=(1200, 600))

# control pair
s.section("control pair", at=(0, 900))
s.mos("MCA", "nfet_01v8_lvt", P["wpair"], P["lpair"], D="pd", G="vctrl", S="sa", B="vss",
      reason="low threshold for tail headroom, wide for gain", at=(0, 1000))
s.mos("MCB", "nfet_01v8_lvt", P["wpair"], P["lpair"], D="vdd", G="vmid", S="sb", B="vss",
      reason="same as its twin", at=(400, 1000))
s.res("RDEG", "sa", "sb", P["rdeg_w"], P["rdeg_l"],
      reason="degeneration sets the pair gain and its linear range", at=(820, 1000))
s.mos("MPD", "pfet_01v8_lvt", P["wpd"], lp, S="vdd", G="pd", D="pd", B="vdd",
      reason="pair output diode, wide to keep the pair out of triode", at=(1200, 1000))
s.mos("MPO", "pfet_01v8_lvt", P["wpd"] * P["npo"], lp, S="vdd", G="pd", D="vbn", B="vdd", nf=P["nfo"],
      reason="twice the diode, adds the pair current to the ring current", at=(1600, 1000))
s.mos("MPDOFF", "pfet_01v8", 0.42, 0.15, S="vdd", G="en", D="pd", B="vdd",
      reason="defines the diode while disabled", at=(2000, 1000))
s.res("RM1", "vdd", "vmid", P["rmid_w"], P["rmid_top"],
      reason="divider top, puts vmid at the window centre", at=(0, 1300))
s.res("RM2", "vmid", "vmidb", P["rmid_w"], P["rmid_bot"],
      reason="divider bottom, long for a low divider current", at=(400, 1300))
s.mos("MMID", "nfet_01v8", 1.0, 0.15, D="vmidb", G="en", S="vss", B="vss",
      reason="opens the divider while disabled", at=(800, 1300))

# vbn diode and replica half-stage
s.section("ring bias outputs", at=(1200, 1500))
s.mos("MND", "nfet_01v8", P["wnd"], P["lnd"], D="vbn", G="vbn", S="vss", B="vss",
      reason="vbn diode, about a tenth of a ring starve device", at=(1200, 1800))
s.mos("MNOFF", "nfet_01v8", 0.42, 0.15, D="vbn", G="enb", S="vss", B="vss",
      reason="holds vbn low while disabled", at=(1600, 1800))
s.mos("MPSR", "pfet_01v8_lvt", P["wpsr"], 0.5, S="vdd", G="vbp", D="r1", B="vdd",
      reason="replica pull-up starve, 1/26 of a ring starve so the ring pull-up slightly leads", at=(2000, 1600))
s.mos("MPR", "pfet_01v8_lvt", P["wpr"], 0.35, S="r1", G="vss", D="vbp", B="vdd",
      reason="replica inverter pfet, held on, wider than scale so the starves set the current", at=(2000, 1800))
s.mos("MNR", "nfet_01v8", P["wnr"], 0.3, D="vbp", G="en", S="r3", B="vss",
      reason="replica inverter nfet, wider than scale, opens the replica while disabled", at=(2000, 2000))
s.mos("MNSR", "nfet_01v8", P["wnsr"], P["lnd"], D="r3", G="vbn", S="vss", B="vss",
      reason="replica pull-down starve, 1/19 of a ring starve", at=(2000, 2200))
s.mos("MPOFF", "pfet_01v8", 0.42, 0.15, S="vdd", G="en", D="vbp", B="vdd",
      reason="holds vbp high while disabled", at=(2400, 1800))

# wire estimates
nets = ["nb", "pb", "ns", "sx", "sa", "sb", "pd", "vmid", "vmidb", "enb", "r1", "r3", "vbn", "vbp"]
for i, n in enumerate(nets):
    s.wire(n, 3, at=(2800 + 150 * (i % 7), -100 + 300 * (i // 7)))

s.write()
