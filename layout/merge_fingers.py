# Parallel fingers of an extracted netlist merged into one device

import argparse
import collections
import sys


class NetlistError(Exception):
    pass


def device_key(fields):
    """Model, gate, bulk, length, finger width and the two channel terminals in either order."""
    drain, gate, source, bulk, model = fields[1:6]
    try:
        params = dict(item.split("=", 1) for item in fields[6:])
        length, width = params["l"], params["w"]
        areas = {drain: float(params["ad"]), source: float(params["as"])}
        perimeters = {drain: float(params["pd"]), source: float(params["ps"])}
    except (KeyError, ValueError) as error:
        raise NetlistError(f"device {fields[0]} lacks a size or junction: {error}") from None
    if drain == source:
        raise NetlistError(f"device {fields[0]} has its drain on its source")
    key = (model, gate, bulk, length, width, *sorted((drain, source)))
    return key, areas, perimeters


def merge(lines):
    """Lines of the netlist with every group of parallel fingers written as one device (nf)."""
    groups = {}
    order = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and "fet_" in fields[5]:
            key, areas, perimeters = device_key(fields)
            group = groups.get(key)
            if group is None:
                group = groups[key] = {"name": fields[0], "count": 0,
                                       "area": collections.Counter(), "perimeter": collections.Counter()}
                order.append(("device", key))
            group["count"] += 1
            group["area"].update(areas)
            group["perimeter"].update(perimeters)
        else:
            order.append(("line", line))

    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        model, gate, bulk, length, width, first, second = item
        group = groups[item]
        count = group["count"]
        merged.append(
            f"{group['name']} {first} {gate} {second} {bulk} {model} "
            f"ad={group['area'][first]:.6g} pd={group['perimeter'][first]:.6g} "
            f"as={group['area'][second]:.6g} ps={group['perimeter'][second]:.6g} "
            f"w={float(width) * count:.6g} l={length} nf={count}\n")
    return merged


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    before = sum(1 for line in lines if line[:1] in "Xx")
    after = sum(1 for line in merged if line[:1] in "Xx")
    with open(args.output, "w") as handle:
        handle.write(f"* {args.netlist} with parallel fingers merged by layout/merge_fingers.py\n")
        handle.writelines(merged)
    print(f"merge_fingers: {before} devices written as {after}")


if __name__ == "__main__":
    main()
