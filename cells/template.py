#!/usr/bin/env python3
import argparse
import re
import string
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def fail(message):
    print(f"template.py: {message}", file=sys.stderr)
    sys.exit(2)


def read_drives(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {path}: {error}")


def variants(drives):
    names = []
    for cell in drives.get("cell", []):
        names += [f"{cell['name']}_{drive}" for drive in cell["drives"]]
    return names


def values(drives, variant):
    for cell in drives.get("cell", []):
        for name in cell["drives"]:
            if variant == f"{cell['name']}_{name}":
                drive = next((d for d in drives.get("drive", []) if d["name"] == name), None)
                if drive is None:
                    fail(f"{variant}: drive {name} is not in drives.toml")
                return cell["name"], {
                    "VARIANT": variant,
                    "NX": str(drive["nx"]),
                    "ITAIL_MA": f"{drive['itail_ma']:g}",
                    "RL_OHM": f"{drive['rl_ohm']:g}",
                    "RE_OHM": f"{drive['re_ohm']:g}",
                    "RL_W": f"{drive['rl_w']:g}",
                    "RL_L": f"{drive['rl_l']:g}",
                    "RE_W": f"{drive['re_w']:g}",
                    "RE_L": f"{drive['re_l']:g}",
                }
    fail(f"{variant} is not a variant of drives.toml")


def fill(template, mapping, what):
    try:
        return string.Template(template.read_text()).substitute(mapping)
    except KeyError as error:
        fail(f"{what}: no value for {error}")
    except ValueError as error:
        fail(f"{what}: {error}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("variant", nargs="?")
    parser.add_argument("out", nargs="?")
    parser.add_argument("--list", action="store_true")
    parser.add_argument("--drives", default=str(ROOT / "drives.toml"))
    args = parser.parse_args()
    drives = read_drives(args.drives)
    if args.list:
        print("\n".join(variants(drives)))
        return
    if not args.variant or not args.out:
        parser.error("give VARIANT and OUT_FOLDER, or --list")

    cell, mapping = values(drives, args.variant)
    cdl_template = ROOT / "cells" / f"{cell}.cdl.in"
    verilog_source = ROOT / "verilog" / f"{cell}.v"
    for path in (cdl_template, verilog_source):
        if not path.exists():
            fail(f"{args.variant}: missing {path.relative_to(ROOT)}")

    cdl = fill(cdl_template, mapping, cdl_template.name)
    verilog, count = re.subn(rf"^module {cell} \(", f"module {args.variant} (", verilog_source.read_text(), flags=re.M)
    if count != 1:
        fail(f"{verilog_source.name}: expected one module {cell}")

    out = Path(args.out)
    (out / "cdl").mkdir(parents=True, exist_ok=True)
    (out / "verilog").mkdir(parents=True, exist_ok=True)
    (out / "cdl" / f"{args.variant}.cdl").write_text(cdl)
    (out / "verilog" / f"{args.variant}.v").write_text(
        f"// written by cells/template.py from verilog/{cell}.v\n" + verilog)


if __name__ == "__main__":
    main()
