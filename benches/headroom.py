#!/usr/bin/env python3
# post script of benches/headroom.sp, run by signoff in the bench's run folder
import glob
import os
import re
import sys

def fail(message):
    print(f"headroom.py: {message}", file=sys.stderr)
    sys.exit(1)


def subckts(path):
    # every npn13g2 of each cell: instance name and its c, b, e nets
    cells, current = {}, None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            head = fields[0].lower()
            if head == ".subckt":
                current = fields[1]
                cells[current] = {"ports": [f.lower() for f in fields[2:]], "hbts": []}
            elif head == ".ends":
                current = None
            elif current and head.startswith("x") and len(fields) >= 6 and fields[5].lower() == "npn13g2":
                cells[current]["hbts"].append((head, fields[1].lower(), fields[2].lower(), fields[3].lower()))
    return cells


def instances(path, cells):
    found = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower().startswith("x") and fields[-1] in cells:
                found.append((fields[0].lower(), [f.lower() for f in fields[1:-1]], fields[-1]))
    return found


def raw_voltages(path):
    # ngspice ascii rawfile of one operating point: every variable in order, then the values
    with open(path) as handle:
        text = handle.read()
    head, _, values = text.partition("\nValues:\n")
    _, _, variables = head.partition("\nVariables:\n")
    names = []
    for line in variables.splitlines():
        fields = line.split()
        if len(fields) >= 3:
            name = fields[1]
            names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    numbers = values.split()[1:]
    if not names or len(numbers) != len(names):
        fail(f"{path}: {len(numbers)} values for {len(names)} variables")
    return {name.lower(): float(value) for name, value in zip(names, numbers)}


def levels_of(cell):
    # tails take their base from VBT; clock pairs sit on a tail's collector; the rest is data level
    hbts = cell["hbts"]
    tails = {c for name, c, b, e in hbts if b == "vbt"}
    level = {}
    for name, c, b, e in hbts:
        level[name] = "tail" if b == "vbt" else "clock" if e in tails else "data"
    return level


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    cells = subckts(os.path.join(folder, "cells.spice"))
    placed = instances(os.path.join(folder, "run.sp"), cells)
    states = sorted(glob.glob(os.path.join(folder, "state_*.raw")))
    if not placed or len(states) != 4:
        fail(f"found {len(placed)} cells and {len(states)} states in {folder}")
    worst = {}

    def keep(key, value, pick=max):
        worst[key] = pick(worst[key], value) if key in worst else value

    for path in states:
        volts = raw_voltages(path)

        def node(instance, ports, cell, net):
            if net in ("0", "gnd"):
                return 0.0
            if net in cells[cell]["ports"]:
                outer = ports[cells[cell]["ports"].index(net)]
                return 0.0 if outer in ("0", "gnd") else volts[outer]
            return volts[f"{instance}.{net}"]

        for instance, ports, cell in placed:
            level = levels_of(cells[cell])
            for name, c, b, e in cells[cell]["hbts"]:
                try:
                    vc, vb, ve = (node(instance, ports, cell, net) for net in (c, b, e))
                    rise = volts[f"{instance}.{name}.t"]
                except KeyError as error:
                    fail(f"{path}: no voltage for {error} of {instance}.{name}")
                keep((cell, "vce_max"), vc - ve)
                keep((cell, "vbc_max"), vb - vc)
                keep((cell, "junction_max"), temp + rise)
                keep((cell, f"vce_{level[name]}"), vc - ve)
                keep((cell, f"vbc_{level[name]}"), vb - vc)
            out = [node(instance, ports, cell, net) for net in ("q", "q_n")]
            keep((cell, "level_high"), max(out), min)
            keep((cell, "level_low"), min(out), max)

    judged = ("vce_max", "vbc_max", "junction_max", "level_high", "level_low")
    order = list(dict.fromkeys(cell for instance, ports, cell in placed))
    for key in judged + ("vce_data", "vce_clock", "vce_tail", "vbc_data", "vbc_clock", "vbc_tail"):
        for cell in order:
            if (cell, key) not in worst:
                fail(f"no {key} of {cell} in the bench, which lacks that level")
            if key in judged:
                print(f"{key} = {worst[(cell, key)]:.4f}")
            print(f"{key}_{cell} = {worst[(cell, key)]:.4f}")


if __name__ == "__main__":
    main()
