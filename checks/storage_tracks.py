#!/usr/bin/env python3
# checks/storage_tracks.py PLAN.json [PLAN.json ...]
import argparse
import json
import sys

# same-polarity storage nets of the circuit C cells
PAIRS = {
    "cml_lat_dup": [("Q", "Y"), ("Q_N", "Y_N")],
    "cml_dff_dup": [("MX", "MY"), ("MX_N", "MY_N"), ("Q", "SY"), ("Q_N", "SY_N")],
}
PITCH = 0.42


class Refused(Exception):
    pass


def cell_of(variant):
    for cell in sorted(PAIRS, key=len, reverse=True):
        if variant.startswith(cell + "_nx"):
            return cell
    return None


def read_plan(path):
    try:
        with open(path) as handle:
            plan = json.load(handle)
        shapes = plan["shapes"]
        variant = plan["cell"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise Refused(f"{path}: cannot read the plan: {error}")
    wires = {}
    for shape in shapes:
        try:
            layer, net, box = shape["layer"], shape["net"], [float(v) for v in shape["box"]]
        except (KeyError, TypeError, ValueError) as error:
            raise Refused(f"{path}: garbled shape {shape}: {error}")
        if len(box) != 4 or box[2] <= box[0] or box[3] <= box[1]:
            raise Refused(f"{path}: garbled box of {net} on {layer}")
        if layer == "Metal3":
            wires.setdefault(net, []).append(box)
    return variant, wires


def closest(boxes_a, boxes_b):
    # least vertical gap between wires of the two nets that share some x
    least = None
    for a in boxes_a:
        for b in boxes_b:
            if a[0] >= b[2] or b[0] >= a[2]:
                continue
            gap = max(a[1], b[1]) - min(a[3], b[3])
            least = gap if least is None else min(least, gap)
    return least


def check(path):
    variant, wires = read_plan(path)
    cell = cell_of(variant)
    if cell is None:
        raise Refused(f"{path}: {variant} is not a circuit C cell")
    lines, failed = [], False
    for first, second in PAIRS[cell]:
        for net in (first, second):
            if net not in wires:
                raise Refused(f"{path}: no Metal3 wire of {net}")
        gap = closest(wires[first], wires[second])
        if gap is None:
            lines.append(f"{variant} {first} {second} no common span")
            continue
        # wires on adjacent tracks leave less than one pitch between them
        adjacent = gap < PITCH
        failed = failed or adjacent
        lines.append(f"{variant} {first} {second} gap {gap:.3f} um {'ADJACENT' if adjacent else 'apart'}")
    return lines, failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plans", nargs="+")
    args = parser.parse_args()
    failed = False
    for path in args.plans:
        try:
            lines, bad = check(path)
        except Refused as error:
            print(f"storage_tracks.py: {error}", file=sys.stderr)
            return 2
        print("\n".join(lines))
        failed = failed or bad
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
