#!/usr/bin/env python3
# study/coupling.py build/extracted/CELL.spice ... --out build/study/coupling.csv
import argparse
import csv
import os
import re
import sys

# Design review R16: a 1 V drop on Y must move X by at most a quarter of the
# 0.30 V swing (75 mV), half the differential that flips a CML pair, in a node of
# 25 fF: C(X, Y) / (25 fF + C(X, Y)) <= 0.075, so C(X, Y) <= 2.0 fF
BOUND_FF = 2.0

# same-polarity storage nets of each circuit C cell
PAIRS = {
    "cml_lat_dup": [("Q", "Y"), ("Q_N", "Y_N")],
    "cml_dff_dup": [("MX", "MY"), ("MX_N", "MY_N"), ("Q", "SY"), ("Q_N", "SY_N")],
}
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class Refused(Exception):
    pass


def farads(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)[fF]?", text)
    if not match:
        raise Refused(f"{where}: cannot read the value {text}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def read_netlist(path):
    if not os.path.isfile(path):
        raise Refused(f"no such netlist: {path}")
    variant, nets, caps = None, set(), {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            where = f"{path}:{number}"
            head = fields[0].lower()
            if head == ".subckt":
                if len(fields) < 2:
                    raise Refused(f"{where}: .subckt without a name")
                variant = fields[1]
                nets.update(name.lower() for name in fields[2:])
            elif head.startswith("c"):
                if len(fields) < 4:
                    raise Refused(f"{where}: cannot read {line.strip()}")
                a, b = fields[1].lower(), fields[2].lower()
                nets.update((a, b))
                key = tuple(sorted((a, b)))
                caps[key] = caps.get(key, 0.0) + farads(fields[3], where)
            elif head.startswith("x"):
                nets.update(name.lower() for name in fields[1:] if "=" not in name)
    if variant is None:
        raise Refused(f"{path}: no .subckt")
    return variant, nets, caps


def couplings(path):
    variant, nets, caps = read_netlist(path)
    cell = next((name for name in sorted(PAIRS, key=len, reverse=True) if variant.startswith(name + "_nx")), None)
    if cell is None:
        raise Refused(f"{path}: {variant} is not a circuit C cell")
    rows = []
    for first, second in PAIRS[cell]:
        for net in (first, second):
            if net.lower() not in nets:
                raise Refused(f"{path}: no net {net}")
        value = caps.get(tuple(sorted((first.lower(), second.lower()))), 0.0)
        rows.append({"variant": variant, "nets": f"{first} {second}", "coupling_ff": round(value * 1e15, 3)})
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--out")
    parser.add_argument("--bound", type=float, default=BOUND_FF)
    args = parser.parse_args()
    rows = []
    try:
        for path in args.netlists:
            rows += couplings(path)
    except Refused as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        return 2
    over = [row for row in rows if row["coupling_ff"] > args.bound]
    for row in rows:
        print(f"{row['variant']} C({row['nets']}) = {row['coupling_ff']} fF "
              f"(bound {args.bound:.1f}) {'OVER' if row in over else 'ok'}")
    if args.out:
        os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
        with open(args.out, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
