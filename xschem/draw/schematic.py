"""Schematic drawing library for the xschem blocks.

Writes xschem schematics as text: kit devices, small gates built from them,
wire-load estimates and kit standard cells, each with a lab_pin exactly on
every pin, so no wires are needed. Devices go where `at=(x, y)` says, or else
on the next slot of a grid.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "sky130A" / "libs.tech" / "xschem" / "sky130_stdcells"

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# pin offsets from the symbol origin, rotation 0, no flip
NFET_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PFET_PINS = {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}
RES_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
MIM_PINS = {"c0": (0, -30), "c1": (0, 30)}
CAPA_PINS = {"p": (0, -30), "m": (0, 30)}
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}


def num(v):
    """Coordinate text, without a decimal point when it is whole."""
    v = float(v)
    return "%d" % v if v.is_integer() else repr(v)


def stdcell_pins(cell):
    """Pin positions of a kit standard cell, read from its xschem symbol."""
    text = (STDCELLS / f"{cell}.sym").read_text()
    pins = {}
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.M):
        x1, y1, x2, y2 = map(float, m.group(1, 2, 3, 4))
        pins[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


class Schematic:
    """One block schematic, written by xschem/draw/<block>.py."""

    def __init__(self, block, title, cols=5, dx=420, dy=260):
        self.block = block
        self.lines = [
            f"T {{{title}}} -400 -520 0 0 0.6 0.6 {{}}",
            f"T {{Drawn by xschem/draw/{block}.py; edit the script, not this file}} -400 -460 0 0 0.3 0.3 {{}}",
        ]
        self.labels = 0
        self.cols, self.dx, self.dy = cols, dx, dy
        self.slot = 0

    # placement
    def _place(self, at):
        if at is not None:
            return at
        c, r = self.slot % self.cols, self.slot // self.cols
        self.slot += 1
        return c * self.dx, r * self.dy

    def _label(self, x, y, net, right=False):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {num(x)} {num(y)} 0 {1 if right else 0} "
                          f"{{name=l{self.labels} lab={net}}}")

    def _pins(self, x, y, offsets, nets):
        for pin, net in nets.items():
            px, py = offsets[pin]
            self._label(x + px, y + py, net, px > 0)

    def _symbol(self, sym, x, y, attrs):
        self.lines.append(f"C {{{sym}}} {num(x)} {num(y)} 0 0 {{{attrs}}}")

    # text
    def note(self, text, x, y):
        """Short reason beside a device."""
        if text:
            self.lines.append(f"T {{{text}}} {num(x)} {num(y)} 0 0 0.2 0.2 {{}}")

    def section(self, text, at=None):
        """Heading; on the grid it starts a fresh row."""
        if at is None:
            if self.slot % self.cols:
                self.slot += self.cols - self.slot % self.cols
            x, y = self._place(None)
            self.slot += self.cols - 1
            y -= 60
        else:
            x, y = at
        self.lines.append(f"T {{{text}}} {num(x)} {num(y)} 0 0 0.4 0.4 {{}}")

    # ports
    def ports(self, ports, x=-400, y=-400, pitch=40):
        """Ports in netlist order, kind one of in, out, io."""
        for i, (kind, net) in enumerate(ports):
            self._symbol(PORT_SYMBOLS[kind], x, y + pitch * i, f"name=p{i + 1} lab={net}")

    # devices
    def mos(self, name, model, W, L, D, G, S, B, nf=1, reason="", at=None):
        """Kit MOSFET; the symbol computes the junction areas itself."""
        x, y = self._place(at)
        self._symbol(f"sky130_fd_pr/{model}.sym", x, y,
                     f"name={name} L={L} W={W} nf={nf} mult=1 model={model} spiceprefix=X")
        pins = NFET_PINS if model.startswith("nfet") else PFET_PINS
        self._pins(x, y, pins, {"D": D, "G": G, "S": S, "B": B})
        self.note(reason, x + 60, y + 40)

    def nmos(self, name, d, g, s, b, W, L, nf=1, reason="", model="nfet_01v8", at=None):
        self.mos(name, model, W, L, d, g, s, b, nf=nf, reason=reason, at=at)

    def pmos(self, name, d, g, s, b, W, L, nf=1, reason="", model="pfet_01v8", at=None):
        self.mos(name, model, W, L, d, g, s, b, nf=nf, reason=reason, at=at)

    def res(self, name, P, M, W, L, B="vss", reason="", at=None):
        """res_high_po, body to vss unless told."""
        x, y = self._place(at)
        self._symbol("sky130_fd_pr/res_high_po.sym", x, y,
                     f"name={name} W={W} L={L} model=res_high_po spiceprefix=X mult=1")
        self._pins(x, y, RES_PINS, {"P": P, "M": M, "B": B})
        self.note(reason, x + 40, y + 40)

    def mim(self, name, top, bottom, W, L, MF=1, reason="", at=None):
        """cap_mim_m3_1, c0 is the top plate."""
        x, y = self._place(at)
        self._symbol("sky130_fd_pr/cap_mim_m3_1.sym", x, y,
                     f"name={name} W={W} L={L} MF={MF} model=cap_mim_m3_1 spiceprefix=X")
        self._pins(x, y, MIM_PINS, {"c0": top, "c1": bottom})
        self.note(reason, x + 40, y + 40)

    def wire(self, net, fF, ground="vss", reason="wire estimate", at=None):
        """Wire-load estimate Cw_<net>, in fF."""
        x, y = self._place(at)
        self._symbol("capa.sym", x, y, f"name=Cw_{net} m=1 value={fF}f")
        self._pins(x, y, CAPA_PINS, {"p": net, "m": ground})
        self.note(reason, x + 40, y + 40)

    # gates from kit devices, nfet first
    def inv(self, name, a, y, wn=0.42, wp=0.84, reason=""):
        """Inverter <name>n, <name>p."""
        self.nmos(name + "n", y, a, "vss", "vss", wn, 0.15, reason=reason)
        self.pmos(name + "p", y, a, "vdd", "vdd", wp, 0.15, reason=reason)

    def tg(self, name, a, y, gn, gp, wn, wp, reason=""):
        """Transmission gate from a to y, nfet gate gn, pfet gate gp."""
        self.nmos(name + "n", y, gn, a, "vss", wn, 0.15, reason=reason)
        self.pmos(name + "p", y, gp, a, "vdd", wp, 0.15, reason=reason)

    def nand2(self, name, a, b, y, wn=0.84, wp=0.84, reason=""):
        """Two-input nand, series node <name>_x."""
        self.nmos(name + "na", y, a, name + "_x", "vss", wn, 0.15, reason=reason)
        self.nmos(name + "nb", name + "_x", b, "vss", "vss", wn, 0.15, reason=reason)
        self.pmos(name + "pa", y, a, "vdd", "vdd", wp, 0.15, reason=reason)
        self.pmos(name + "pb", y, b, "vdd", "vdd", wp, 0.15, reason=reason)

    def nor2(self, name, a, b, y, wn=0.42, wp=1.68, reason=""):
        """Two-input nor, series node <name>_x."""
        self.nmos(name + "na", y, a, "vss", "vss", wn, 0.15, reason=reason)
        self.nmos(name + "nb", y, b, "vss", "vss", wn, 0.15, reason=reason)
        self.pmos(name + "pa", y, a, name + "_x", "vdd", wp, 0.15, reason=reason)
        self.pmos(name + "pb", name + "_x", b, "vdd", "vdd", wp, 0.15, reason=reason)

    def cell(self, cell, name, pins, reason="", vdd="vdd", vss="vss", at=None):
        """Kit standard cell sky130_fd_sc_hd__<cell>; pins maps every logic pin to its net."""
        x, y = self._place(at)
        if at is None:
            x += 100
        pos = stdcell_pins(cell)
        if set(pos) != set(pins):
            raise ValueError(f"{cell}: pins {sorted(pos)}, given {sorted(pins)}")
        self._symbol(f"sky130_stdcells/{cell}.sym", x, y,
                     f"name={name} VGND={vss} VNB={vss} VPB={vdd} VPWR={vdd} prefix=sky130_fd_sc_hd__")
        self._pins(x, y, pos, pins)
        self.note(reason, x - 80, y + 50)

    # output
    def write(self, path=None):
        """Write to the path given on the command line, else to xschem/<block>.sch."""
        if path is None:
            path = sys.argv[1] if len(sys.argv) > 1 else ROOT / "xschem" / f"{self.block}.sch"
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w", encoding="utf-8", newline="\n") as f:
            f.write("\n".join(HEADER + self.lines) + "\n")
