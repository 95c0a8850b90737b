#!/usr/bin/env python3
# doc/vbt_second.py --run build/signoff/gleam/spec/bias/tt_temp_-40 [--out build/doc/vbt_second.txt]
import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))
import characterise  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELL = "cml_bias_nx1_i0p5"
DRIVE = "nx1_i0p5"
LIMIT = 0.020
TYPICAL = {"mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"}
LIB = re.compile(r"^\.lib\s+\S+\s+(\S+)\s*$", re.I)
VALUE = re.compile(r"^(vbt|vbe)\s*=\s*(\S+)$")


def fail(message):
    print(f"vbt_second.py: {message}", file=sys.stderr)
    sys.exit(2)


def drive(path):
    try:
        with open(path, "rb") as handle:
            drives = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    for entry in drives.get("drive", []):
        if entry.get("name") == DRIVE:
            try:
                return float(entry["itail_ma"]) * 1e-3, float(entry["re_ohm"])
            except (KeyError, TypeError, ValueError) as error:
                fail(f"{path}: drive {DRIVE} has no usable {error}")
    fail(f"{path} has no drive {DRIVE}")


def header(run_folder):
    # the run deck's lines ahead of its cells, at 27 C and only with the typical models
    deck = os.path.join(run_folder, "run.sp")
    cells = os.path.join(run_folder, "cells.spice")
    if not os.path.isfile(deck) or not os.path.isfile(cells):
        fail(f"{run_folder} holds no run.sp and cells.spice of a bias run")
    lines, sections = [], []
    with open(deck) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.strip().lower() == ".include cells.spice":
                break
            match = LIB.match(line.strip())
            if match:
                sections.append(match.group(1).lower())
            if not line.strip().lower().startswith(".temp"):
                lines.append(line)
        else:
            fail(f"{deck} does not include cells.spice")
    odd = [s for s in sections if s not in TYPICAL]
    if odd or not {"hbt_typ", "res_typ"} <= set(sections):
        fail(f"{deck} is not a tt run: its model sections are {' '.join(sections) or 'none'}")
    for name in ("vdd", "vbe"):
        if not any(re.match(rf"^\.param\s+{name}\s*=", line.strip(), re.I) for line in lines):
            fail(f"{deck} sets no {name} ahead of its cells")
    return lines + [".temp 27"]


def op_deck(title, head, circuit, name, expression):
    # one operating point of the circuit, printing the expression as name
    control = [".control", "set num_threads=1", "op", f"let {name} = {expression}", f"print {name}", ".endc", ".end"]
    return "\n".join([f"* vbt_second: {title}"] + head[1:] + [""] + circuit + control) + "\n"


def cell_deck(head, cells):
    circuit = [f".include {cells}", "Vee VEE 0 dc {-vdd}", f"X1 VBT 0 VEE {CELL}"]
    return op_deck(f"{CELL} alone at 27 C", head, circuit, "vbt", "v(VBT) - v(VEE)")


def device_deck(head, itail, re_ohm):
    # The servo feeds itail into the collector and drives the base until the collector sits at
    # -2 vbe, so Ic is exactly itail at a tail's own Vce: the collector of a clock pair at -vbe
    # over an emitter at its RE drop above VEE. The model's self-heating moves Vbe by some 20 mV
    # between that point and a collector on GND, so the bias matters.
    circuit = ["Vee VEE 0 dc {-vdd}", f"Vemitter emitter 0 dc {{-vdd + {itail * re_ohm:.6g}}}",
               "Vcollector target 0 dc {-2 * vbe}", f"Itail target collector {itail:.6g}",
               "XQ collector base emitter VEE npn13G2 Nx=1", "Eservo base emitter collector target 1e4"]
    return op_deck(f"one npn13G2 at Ic = {itail * 1e3:g} mA and 27 C", head, circuit, "vbe", "v(base) - v(emitter)")


def read_op(text, name):
    found = None
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match and match.group(1) == name:
            try:
                found = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled ngspice line: {line.strip()}") from None
    if found is None:
        raise ValueError(f"no {name} in the ngspice output")
    if not 0 < found < 3:
        raise ValueError(f"{name} = {found} V")
    return found


def agree(hand, simulated):
    return abs(simulated - hand) <= LIMIT


def simulate(text, name):
    with tempfile.TemporaryDirectory() as folder:
        try:
            characterise.write_spiceinit(KIT_ROOT, Path(folder))
        except characterise.CharError as error:
            fail(str(error))
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        env = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                                    timeout=600, env=env)
        except (OSError, subprocess.TimeoutExpired) as error:
            fail(f"ngspice did not run: {error}")
    if result.returncode != 0 or re.search(r"^Error|error:", result.stdout + result.stderr, re.M):
        fail(f"ngspice failed on the {name} deck:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    try:
        return read_op(result.stdout, name)
    except ValueError as error:
        fail(f"{error}\n{result.stdout[-1500:]}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True)
    parser.add_argument("--drives", default=os.path.join(ROOT, "drives.toml"))
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    itail, re_ohm = drive(args.drives)
    head = header(args.run)
    simulated = simulate(cell_deck(head, os.path.abspath(os.path.join(args.run, "cells.spice"))), "vbt")
    vbe = simulate(device_deck(head, itail, re_ohm), "vbe")

    hand = vbe + itail * re_ohm
    passed = agree(hand, simulated)
    line = (f"{CELL} tt 27 C: vbe {vbe:.5f} V, hand {hand:.5f} V, simulated {simulated:.5f} V, "
            f"difference {(simulated - hand) * 1e3:+.2f} mV, {'pass' if passed else 'fail'} "
            f"at a limit of {LIMIT * 1e3:g} mV")
    print(line)
    if args.out:
        os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
        with open(args.out, "w") as handle:
            handle.write(line + "\n")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
