#!/usr/bin/env python3
# checks/leakage.py LIB [LIB ...]
import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import liberty  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TAILS = {"cml_lat": 1, "cml_lat_dup": 2, "cml_dff_dup": 4}
LIMIT = 0.10


class Refused(Exception):
    pass


def read_tails(path):
    try:
        with open(path, "rb") as handle:
            drives = tomllib.load(handle)
        itail = {drive["name"]: float(drive["itail_ma"]) * 1e-3 for drive in drives["drive"]}
        variants = {}
        for cell in drives["cell"]:
            for drive in cell["drives"]:
                variants[f"{cell['name']}_{drive}"] = (cell["name"], itail[drive])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise Refused(f"{path}: cannot read the drives: {error}")
    return variants


def leakages(cell):
    # cell_leakage_power, then each state; groups of one state on different
    # pg pins add up
    found = [("cell_leakage_power", cell.number("cell_leakage_power"))]
    states = {}
    for group in cell.children("leakage_power"):
        when = group.value("when", "")
        states.setdefault(when, []).append(group)
    for when, groups in states.items():
        label = f"leakage_power when {when!r}" if when else "leakage_power"
        pins = [group.value("related_pg_pin") for group in groups]
        if len(groups) > 1 and (None in pins or len(set(pins)) != len(pins)):
            raise liberty.LibertyError(f"{cell.name}: {len(groups)} {label} groups on the same pins")
        values = [group.number("value") for group in groups]
        found.append((label, None if None in values else sum(values)))
    return found


def check_library(path, variants):
    try:
        library = liberty.read(path)
        vdd = library.number("nom_voltage")
        unit = liberty.unit(library.value("leakage_power_unit"), "W", "leakage_power_unit")
    except liberty.LibertyError as error:
        raise Refused(f"{path}: {error}")
    if vdd is None or vdd <= 0:
        raise Refused(f"{path}: no positive nom_voltage")
    cells = library.children("cell")
    if not cells:
        raise Refused(f"{path}: no cell")

    lines, failed = [], False
    for cell in cells:
        if cell.name not in variants:
            lines.append(f"FAIL {cell.name} {library.name}: not a variant of drives.toml")
            failed = True
            continue
        kind, itail = variants[cell.name]
        if kind not in TAILS:
            lines.append(f"FAIL {cell.name} {library.name}: no tail count for {kind}")
            failed = True
            continue
        expected = TAILS[kind] * itail * vdd
        basis = f"{TAILS[kind]} x {itail * 1e3:g} mA x {vdd:g} V = {expected * 1e3:.5g} mW"
        try:
            found = leakages(cell)
        except liberty.LibertyError as error:
            raise Refused(f"{path}: {error}")
        for label, value in found:
            if value is None:
                lines.append(f"FAIL {cell.name} {library.name}: no {label} value")
                failed = True
                continue
            power = value * unit
            deviation = power / expected - 1
            bad = abs(deviation) > LIMIT
            failed = failed or bad
            lines.append(f"{'FAIL ' if bad else ''}{cell.name} {library.name}: {label} {power * 1e3:.5g} mW, "
                         f"tails {basis}, {deviation * 100:+.2f} %")
    return lines, failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("libraries", nargs="+")
    parser.add_argument("--drives", default="drives.toml")
    args = parser.parse_args()

    try:
        variants = read_tails(ROOT / args.drives)
    except Refused as error:
        print(f"leakage.py: {error}", file=sys.stderr)
        return 2
    refused = failed = False
    for path in args.libraries:
        try:
            lines, bad = check_library(path, variants)
        except Refused as error:
            print(f"leakage.py: {error}", file=sys.stderr)
            refused = True
            continue
        print("\n".join(lines))
        failed = failed or bad
    return 2 if refused else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
