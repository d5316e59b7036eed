"""Block area estimate from devices"""

import argparse
import ast
import os
import re
import sys
import tomllib
from pathlib import Path

NETLISTS = Path("build/xschem")
CONFIG = Path("signoff/pll.toml")
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

# kit dimensions in um
DIFFUSION_UM = 0.29    # contacted diffusion beside a gate, as xschem's ad and as formulas take it
RES_HEAD_UM = 1.985    # res_high_po end region beyond the body, each end (kit's Magic device generator)
MIM_SPACING_UM = 1.2   # MiM capacitor to MiM capacitor (kit's Magic device generator)

KINDS = ("mos", "res", "mim", "cell")

# routing and well factor by kind
FACTORS = {
    "mos": (2.5, "wells and their spacing, substrate and well taps, guard rings, contacts and the "
                 "metal between devices, as in a hand-drawn analog block"),
    "res": (2.5, "strip spacing (0.48 um beside 0.35 um strips), the resistor's guard ring and its "
                 "head contacts' metal"),
    "mim": (1.2, "the kit's spacing is in the device area already; the plates' metal3 and metal4 "
                 "connections at the array's edge"),
    "cell": (1.5, "the cells' footprint holds their own wells; tap and fill cells and routing at "
                  "about two thirds of the row"),
}

MODELS = (
    (re.compile(r"sky130_fd_pr__[np]fet_\w+"), "mos"),
    (re.compile(r"sky130_fd_pr__res_high_po(_\w+)?"), "res"),
    (re.compile(r"sky130_fd_pr__cap_mim_m3_1"), "mim"),
    (re.compile(r"sky130_fd_sc_hd__\w+"), "cell"),
)

PARAMETER = re.compile(r"""(\w+)\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|\S+)""")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FUNCTIONS = {"int": int, "abs": abs, "min": min, "max": max}


class AreaError(Exception):
    """A netlist that cannot give an area estimate."""


# Netlist reading

def _lines(text):
    """Lines with continuations joined and comments taken out."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise AreaError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _evaluate(text, names, where):
    """The value of a number or a quoted expression in um, from the instance's own parameters."""
    text = text.strip("'\"{} ")
    if NUMBER.fullmatch(text):
        return float(text)

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return _evaluate(names[node.id.lower()], names, where)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else float("nan")}[type(node.op)]
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in FUNCTIONS and not node.keywords):
            return float(FUNCTIONS[node.func.id.lower()](*map(value, node.args)))
        raise AreaError(f"{where}: cannot evaluate '{text}'")

    try:
        result = value(ast.parse(text, mode="eval"))
    except (SyntaxError, RecursionError, TypeError):
        raise AreaError(f"{where}: cannot evaluate '{text}'") from None
    if result != result:
        raise AreaError(f"{where}: '{text}' divides by zero")
    return result


def read_devices(path, block):
    """(instance, kind, model, parameters) of each device of a block's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: netlist not found")
    lines = _lines(path.read_text(errors="replace"))

    # find the block's subcircuit
    starts = [n for n, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(block)}(\s|$)", line)]
    if len(starts) != 1:
        raise AreaError(f"{path}: {'no' if not starts else 'more than one'} .subckt {block}")
    ends = [n for n in range(starts[0] + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[n])]
    if not ends:
        raise AreaError(f"{path}: .subckt {block} has no .ends")

    devices = []
    for line in lines[starts[0] + 1:ends[0]]:
        if line.startswith("."):
            raise AreaError(f"{path}: '{line[:60]}' inside .subckt {block}")
        # skip estimated wire loads
        if line[0] in "cC":
            continue
        if line[0] not in "xX":
            raise AreaError(f"{path}: '{line[:60]}' is no kit device")
        head = PARAMETER.split(line, maxsplit=1)[0].split()
        parameters = {key.lower(): value for key, value in PARAMETER.findall(line)}
        if len(head) < 3:
            raise AreaError(f"{path}: '{line[:60]}' has no model")
        model = head[-1]
        kind = next((kind for pattern, kind in MODELS if pattern.fullmatch(model)), None)
        if kind is None:
            raise AreaError(f"{path}: {head[0]} is a {model}, which this estimate does not know")
        devices.append((head[0], kind, model, parameters))
    if not devices:
        raise AreaError(f"{path}: .subckt {block} holds no device")
    return devices


def read_lef(path):
    """{cell: (width, height)} in um from a LEF's MACRO and SIZE lines."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: LEF not found")
    sizes, macro = {}, None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) > 1:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro and len(words) >= 4 and words[2] == "BY":
            try:
                sizes[macro] = (float(words[1]), float(words[3]))
            except ValueError:
                raise AreaError(f"{path}: {macro} has the size '{line.strip()}'") from None
    return sizes


# Device areas

def _size(parameters, name, where):
    if name not in parameters:
        raise AreaError(f"{where}: no {name.upper()}")
    size = _evaluate(parameters[name], parameters, where)
    if size <= 0:
        raise AreaError(f"{where}: {name.upper()} = {size:g}")
    return size


def _count(parameters, where):
    """Parallel copies: m, else the kit's mult or MF."""
    key = next((key for key in ("m", "mult", "mf") if key in parameters), None)
    count = _evaluate(parameters[key], parameters, where) if key else 1.0
    if count < 1 or count != int(count):
        raise AreaError(f"{where}: {key} = {count:g}")
    return count


def device_area(kind, model, parameters, lef=None, where="device"):
    """Drawn area in um2 of one instance, its copies included."""
    count = _count(parameters, where)
    if kind == "mos":
        # add the junctions given to the gate, else a contacted diffusion each side of each finger
        width, length = _size(parameters, "w", where), _size(parameters, "l", where)
        if "ad" in parameters and "as" in parameters:
            junctions = sum(_evaluate(parameters[key], parameters, where) for key in ("ad", "as"))
        else:
            junctions = width * 2 * DIFFUSION_UM
        return count * (width * length + junctions)
    if kind == "res":
        # count the body and both heads
        width, length = _size(parameters, "w", where), _size(parameters, "l", where)
        return count * width * (length + 2 * RES_HEAD_UM)
    if kind == "mim":
        # add half the spacing on every side
        width, length = _size(parameters, "w", where), _size(parameters, "l", where)
        return count * (width + MIM_SPACING_UM) * (length + MIM_SPACING_UM)
    if kind == "cell":
        if lef is None or model not in lef:
            raise AreaError(f"{where}: {model} has no size in the LEF")
        width, height = lef[model]
        return count * width * height
    raise AreaError(f"{where}: unknown device kind {kind}")


def block_area(path, block, lef=None):
    """({kind: device area in um2}, {kind: instance count}) of one block."""
    areas, counts = dict.fromkeys(KINDS, 0.0), dict.fromkeys(KINDS, 0)
    for instance, kind, model, parameters in read_devices(path, block):
        areas[kind] += device_area(kind, model, parameters, lef, f"{path}: {instance}")
        counts[kind] += 1
    return areas, counts


def estimate(areas):
    """Block area in um2 with each kind's routing and well factor."""
    return sum(area * FACTORS[kind][0] for kind, area in areas.items())


# Blocks and table

def undrawn_blocks(config):
    """The configuration's leaf blocks that have no layout."""
    config = Path(config)
    if not config.is_file():
        raise AreaError(f"{config}: configuration not found")
    try:
        settings = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AreaError(f"{config}: {error}") from None
    drawn = {cell.get("name") for cell in settings.get("cell", []) if cell.get("layout")}
    return [name for name in settings.get("library", {}).get("cells", []) if name not in drawn], sorted(drawn)


def table(rows, drawn):
    """The printed estimate, one block a row."""
    out = ["Area estimate from devices, not a layout: each device's drawn area, summed by kind and",
           "multiplied by its kind's routing and well factor. Wire-load capacitors are left out.", ""]
    for kind in KINDS:
        out.append(f"  factor {kind:<5} {FACTORS[kind][0]:>4.1f}  {FACTORS[kind][1]}")
    out += ["", f"{'block':<10}{'instances':>10}" + "".join(f"{kind + '_um2':>11}" for kind in KINDS)
            + f"{'devices_um2':>13}{'estimate_um2':>14}"]
    totals = dict.fromkeys(KINDS, 0.0)
    for block, areas, counts in rows:
        out.append(f"{block:<10}{sum(counts.values()):>10}" + "".join(f"{areas[kind]:>11.0f}" for kind in KINDS)
                   + f"{sum(areas.values()):>13.0f}{estimate(areas):>14.0f}")
        for kind in KINDS:
            totals[kind] += areas[kind]
    out.append(f"{'total':<10}{'':>10}" + "".join(f"{totals[kind]:>11.0f}" for kind in KINDS)
               + f"{sum(totals.values()):>13.0f}{estimate(totals):>14.0f}")
    if drawn:
        out += ["", f"Drawn, so left out here (take its area from the layout): {', '.join(drawn)}"]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate each block's area from its devices (not a layout).")
    parser.add_argument("blocks", nargs="*", help="blocks to estimate (default: every block of the configuration without a layout)")
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of BLOCK.spice")
    parser.add_argument("--config", type=Path, default=CONFIG, help="configuration that lists the blocks")
    parser.add_argument("--lef", type=Path, help="standard-cell LEF (default: the kit's sky130_fd_sc_hd)")
    parser.add_argument("--out", type=Path, help="also write the table to this file")
    args = parser.parse_args(argv)
    try:
        blocks, drawn = (args.blocks, []) if args.blocks else undrawn_blocks(args.config)
        lef_path = args.lef or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LEF
        lef = None
        rows = []
        for block in blocks:
            path = args.netlists / f"{block}.spice"
            # read the kit's cell sizes only where a block uses them
            if lef is None and re.search(r"sky130_fd_sc_hd__", path.read_text(errors="replace") if path.is_file() else ""):
                lef = read_lef(lef_path)
            rows.append((block, *block_area(path, block, lef)))
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    text = table(rows, drawn)
    print(text)
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
