#!/usr/bin/env python3
# doc/pin_cap_second.py [--lib lib/gleam_tt.lib] [--cell cml_lat_nx1_i0p5] [--config signoff/gleam.toml]
# second opinion on the capacitance of pin D at tt, with the VBT fixture of the configuration
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "checks"))
import liberty  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))
import characterise  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
TOLERANCE = 0.30
POINTS = 7
DEVICE_CAPS = ("cbe", "cbc", "cbex", "cbcx")
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PIN = "D"


def fail(message):
    sys.exit(f"pin_cap_second.py: {message}")


def library_cap(path, cell, pin):
    library = liberty.read(path)
    units = library.lists("capacitive_load_unit")
    if units != [["1", "ff"]]:
        raise liberty.LibertyError(f"{path}: capacitive_load_unit is {units}, not (1, ff)")
    for group in library.children("cell"):
        if group.name == cell:
            for child in group.children("pin"):
                if child.name == pin:
                    value = child.number("capacitance")
                    if value is None:
                        raise liberty.LibertyError(f"{cell} pin {pin} has no capacitance")
                    return value
    raise liberty.LibertyError(f"{path} has no pin {pin} of {cell}")


def wiring(path, pin):
    # every capacitor of the extracted netlist with one plate on the pin, in fF
    total = 0.0
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 4 and fields[0].upper().startswith("C") and pin in fields[1:3]:
                total += float(fields[3]) * 1e15
    return total


def bases(path, pin):
    # npn13G2 instances whose base is the pin
    found = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 6 and fields[0].upper().startswith("X") and fields[5].lower() == "npn13g2" \
                    and fields[2] == pin:
                found.append(fields[0].lower())
    return found


def deck(netlist, cell, devices, levels, fixture, corner, models):
    vbe = corner.params["vbe"]
    lines = ["* pin capacitance of one input from the model's junction and diffusion capacitances"] + models
    lines += [f".include {netlist}", f".param vdd={corner.vdd:g}", f".param vbe={vbe:g}",
              f"Vee VEE 0 {-corner.vdd:g}"]
    lines += [line for line in fixture.strip().splitlines() if line.strip()]
    lines += ["Vd d 0 0", "Bdn dn 0 v = -0.3 - v(d)", f"Vck ck 0 {-vbe:g}", f"Vckn ckn 0 {-0.3 - vbe:g}",
              f"X1 d dn ck ckn q qn VBT GND VEE {cell}", ".control", "set num_threads=1"]
    for level in levels:
        lines += [f"alter vd dc = {level}", "op"]
        for device in devices:
            for name in DEVICE_CAPS:
                lines.append(f'echo "cap {level} {device} {name} = $&@q.x1.{device}.qnpn13g2[{name}]"')
    return "\n".join(lines + [".endc", ".end", ""])


def charge_over_swing(levels, caps):
    # trapezoids of C over V, divided by the swing
    area = sum((caps[k] + caps[k + 1]) / 2 * abs(levels[k + 1] - levels[k]) for k in range(len(levels) - 1))
    return area / abs(levels[-1] - levels[0])


def agree(table, second, tolerance=TOLERANCE):
    return second > 0 and abs(table - second) <= tolerance * second


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lib", default=os.path.join(ROOT, "lib", "gleam_tt.lib"))
    parser.add_argument("--cell", default="cml_lat_nx1_i0p5")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "gleam.toml"))
    parser.add_argument("--netlist", default=None)
    args = parser.parse_args()
    try:
        project = characterise.load_project(args.config)
        corner = project.corners.get("tt")
        if corner is None or "vbe" not in corner.params:
            fail(f"{args.config}: no tt corner with a vbe parameter")
        models = characterise.model_lines(KIT_ROOT, corner)
    except characterise.CharError as error:
        fail(str(error))
    netlist = args.netlist or os.path.join(ROOT, "build", "extracted", f"{args.cell}.spice")
    try:
        table = library_cap(args.lib, args.cell, PIN)
    except (OSError, liberty.LibertyError) as error:
        fail(str(error))
    if not os.path.isfile(netlist):
        fail(f"no netlist {netlist}")
    devices = bases(netlist, PIN)
    if not devices:
        fail(f"no npn13G2 of {netlist} has its base on {PIN}")
    levels = [-0.3 * k / (POINTS - 1) for k in range(POINTS)]
    with tempfile.TemporaryDirectory() as folder:
        try:
            characterise.write_spiceinit(KIT_ROOT, Path(folder))
        except characterise.CharError as error:
            fail(str(error))
        path = os.path.join(folder, "cap.sp")
        with open(path, "w") as handle:
            handle.write(deck(os.path.abspath(netlist), args.cell, devices, levels, project.fixture, corner, models))
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=600,
                                env=dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1"))
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^cap (\S+) (\S+) (\S+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            found[(float(match.group(1)), match.group(2), match.group(3))] = float(match.group(4))
    if result.returncode != 0 or len(found) != len(levels) * len(devices) * len(DEVICE_CAPS):
        fail(f"ngspice gave {len(found)} of {len(levels) * len(devices) * len(DEVICE_CAPS)} capacitances\n"
             + result.stdout[-1500:] + result.stderr[-1500:])
    caps = [sum(found[(level, d, n)] for d in devices for n in DEVICE_CAPS) * 1e15 for level in levels]
    devices_ff = charge_over_swing(levels, caps)
    wires_ff = wiring(netlist, PIN)
    second = devices_ff + wires_ff
    print(f"table = {table:.3f}")
    print(f"devices = {devices_ff:.3f}")
    print(f"wiring = {wires_ff:.3f}")
    print(f"second = {second:.3f}")
    if not agree(table, second):
        fail(f"{args.cell} pin {PIN}: the table's {table:.3f} fF is more than {TOLERANCE:.0%} off "
             f"{second:.3f} fF from the model and the extracted wiring")


if __name__ == "__main__":
    main()
