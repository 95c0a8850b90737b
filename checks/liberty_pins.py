#!/usr/bin/env python3
# checks/liberty_pins.py LIB [LIB ...]
import argparse
import ast
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import liberty  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE_V = 1e-6


class Refused(Exception):
    pass


def read_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        bias = dict(config["library"]["bias"])
        # a cell judged by a bench of its own, such as cml_bias, has no Liberty
        benched = {cell.get("name") for cell in config.get("cell", []) if "bench" in cell}
        cells = [cell for cell in config["library"]["cells"] if cell not in benched]
        overrides = {cell["name"]: cell["bias"] for cell in config.get("cell", []) if "bias" in cell}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise Refused(f"{path}: no [library] cells and bias: {error}")
    return cells, bias, overrides


def voltage(expression, vdd):
    # a bias entry such as "0", "-vdd" or "vdd - 0.3"
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult)):
            left, right = value(node.left), value(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right}[type(node.op)]
        raise ValueError
    try:
        return value(ast.parse(str(expression), mode="eval"))
    except (SyntaxError, ValueError):
        raise Refused(f"bias value {expression!r} is not a voltage of vdd")


def supplies(bias, vdd):
    # the higher of the two supplies is the primary power
    levels = {name: voltage(value, vdd) for name, value in bias.items() if value != "open"}
    if len(levels) != 2:
        raise Refused(f"the bias names {len(levels)} supplies, not two")
    low, high = sorted(levels, key=levels.get)
    if levels[low] == levels[high]:
        raise Refused(f"supplies {low} and {high} of the bias are at one level")
    return levels, {high: "primary_power", low: "primary_ground"}


def subckt_ports(path, cell):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Refused(f"no netlist: {error}")
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise Refused(f"{path}: no .subckt {cell}")


def verilog_ports(path, module):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Refused(f"no Verilog model: {error}")
    return module_ports(text, module, path)


def module_ports(text, module, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    pattern = rf"\bmodule\s+{re.escape(module)}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;(.*?)\bendmodule\b"
    match = re.search(pattern, text, re.S)
    if match is None:
        raise Refused(f"{path}: no module {module}")
    header, body = match.groups()

    directions, order = {}, []
    current = None
    for item in header.split(","):
        words = re.sub(r"\[[^\]]*\]", " ", item).split()
        if not words:
            continue
        if words[0] in ("input", "output", "inout"):
            current = words[0]
        name = words[-1]
        order.append(name)
        if current:
            directions[name] = current
    for direction, names in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
        for item in names.split(","):
            words = [word for word in re.sub(r"\[[^\]]*\]", " ", item).split()
                     if word not in ("wire", "reg", "logic", "signed")]
            if len(words) != 1 or words[0] not in order:
                raise Refused(f"{path}: cannot read the {direction} declaration {item.strip()!r}")
            if words[0] in directions:
                raise Refused(f"{path}: {words[0]} is declared twice")
            directions[words[0]] = direction
    undeclared = [name for name in order if name not in directions]
    if undeclared:
        raise Refused(f"{path}: no direction for {' '.join(undeclared)}")
    return directions


def lef_pins(path, macro):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Refused(f"no LEF: {error}")
    words = re.sub(r"#[^\n]*", " ", text).replace(";", " ; ").split()
    try:
        start = next(i for i in range(len(words) - 1) if words[i] == "MACRO" and words[i + 1] == macro)
        end = next(i for i in range(start, len(words) - 1) if words[i] == "END" and words[i + 1] == macro)
    except StopIteration:
        raise Refused(f"{path}: no MACRO {macro}")

    pins, name, index = {}, None, start + 2
    while index < end:
        word = words[index]
        if name is None and word == "PIN":
            name = words[index + 1]
            if name in pins:
                raise Refused(f"{path}: PIN {name} twice")
            pins[name] = {"DIRECTION": None, "USE": "SIGNAL"}
            index += 2
            continue
        if name is not None:
            if word == "END" and words[index + 1] == name:
                name = None
                index += 2
                continue
            if word in ("DIRECTION", "USE"):
                pins[name][word] = words[index + 1]
        index += 1
    if name is not None:
        raise Refused(f"{path}: PIN {name} has no END")
    return pins


def check_cell(cell, vdd, voltage_map, args, bias, overrides):
    name = cell.name
    failures = []
    signal, power = {}, {}
    for group in cell.groups:
        if group.kind in ("bus", "bundle"):
            failures.append(f"{group.kind} ({group.name}) is not read by this check")
        if group.kind not in ("pin", "pg_pin"):
            continue
        for index, pin in enumerate(group.args):
            if pin in signal or pin in power or pin in group.args[:index]:
                failures.append(f"pin {pin} is declared twice")
            (signal if group.kind == "pin" else power)[pin] = group
    levels, types = supplies(overrides.get(name, bias), vdd)
    fed = {pin for pin, value in overrides.get(name, bias).items() if value == "open"}

    # pin set against the extracted netlist
    views = {}
    for view, reader, pattern in (("netlist", subckt_ports, args.netlist), ("Verilog", verilog_ports, args.verilog),
                                  ("LEF", lef_pins, args.lef)):
        path = ROOT / pattern.format(cell=name)
        try:
            views[view] = reader(path, name)
        except Refused as error:
            failures.append(str(error))
    ports = views.get("netlist")
    if ports is not None:
        liberty_pins = set(signal) | set(power)
        for pin in sorted(liberty_pins - set(ports)):
            failures.append(f"pin {pin} is not a port of the extracted netlist")
        for pin in [port for port in ports if port not in liberty_pins]:
            failures.append(f"port {pin} of the extracted netlist is not a Liberty pin")

    # signal directions against Verilog and LEF
    verilog, lef = views.get("Verilog"), views.get("LEF")
    for pin, group in signal.items():
        direction = group.value("direction")
        if direction not in ("input", "output", "inout"):
            failures.append(f"pin {pin} has direction {direction}")
            continue
        if pin in fed and direction != "input":
            failures.append(f"pin {pin} is fed by the bias but is a Liberty {direction}")
        if pin in levels:
            failures.append(f"supply {pin} is a signal pin, not a pg_pin")
            continue
        if verilog is not None:
            if pin in verilog:
                if verilog[pin] != direction:
                    failures.append(f"pin {pin} is {direction} in Liberty but {verilog[pin]} in Verilog")
            elif pin not in fed:
                failures.append(f"pin {pin} is not a port of the Verilog model")
        if lef is not None:
            if pin not in lef:
                failures.append(f"pin {pin} is not a LEF pin")
            elif (lef[pin]["DIRECTION"] or "").lower() != direction:
                found = lef[pin]["DIRECTION"] or "no DIRECTION"
                failures.append(f"pin {pin} is {direction} in Liberty but {found} in LEF")
        for attribute, wanted in (("related_power_pin", "primary_power"), ("related_ground_pin", "primary_ground")):
            related = group.value(attribute)
            if related is not None and types.get(related) != wanted:
                failures.append(f"pin {pin} has {attribute} {related}, which is no {wanted} of the bias")
    if verilog is not None:
        for pin in sorted(set(verilog) - set(signal)):
            failures.append(f"Verilog port {pin} is not a Liberty signal pin")
    if lef is not None:
        for pin in sorted(set(lef) - set(signal) - set(power)):
            failures.append(f"LEF pin {pin} is not a Liberty pin")

    # pg pins against the bias
    for pin in sorted(set(levels) - set(power) - set(signal)):
        failures.append(f"supply {pin} of the bias has no pg_pin")
    for pin, group in power.items():
        pg_type, voltage_name = group.value("pg_type"), group.value("voltage_name")
        if pin not in levels:
            failures.append(f"pg_pin {pin} is no supply of the bias")
            continue
        if pg_type != types[pin]:
            failures.append(f"pg_pin {pin} at {levels[pin]:g} V has pg_type {pg_type}, not {types[pin]}")
        if voltage_name not in voltage_map:
            failures.append(f"pg_pin {pin} has voltage_name {voltage_name}, which the voltage_map lacks")
        elif abs(voltage_map[voltage_name] - levels[pin]) > TOLERANCE_V:
            failures.append(f"pg_pin {pin} is on {voltage_name} = {voltage_map[voltage_name]:g} V, "
                            f"the bias puts it at {levels[pin]:g} V")
        # the LEF's USE of a rail is not compared: signoff's lef check takes GND for a
        # ground by its name and refuses USE POWER on it
        if lef is not None and pin not in lef:
            failures.append(f"pg_pin {pin} is not a LEF pin")
    return failures


def check_library(path, args, listed, bias, overrides):
    try:
        library = liberty.read(path)
        vdd = library.number("nom_voltage")
        pairs = library.lists("voltage_map")
    except liberty.LibertyError as error:
        raise Refused(f"{path}: {error}")
    if vdd is None or vdd <= 0:
        raise Refused(f"{path}: no positive nom_voltage")
    cells = library.children("cell")
    if not cells:
        raise Refused(f"{path}: no cell")

    failures = []
    voltage_map = {}
    for pair in pairs:
        try:
            name, level = pair[0], float(pair[1])
        except (IndexError, ValueError):
            raise Refused(f"{path}: garbled voltage_map {pair}")
        if len(pair) != 2 or name in voltage_map:
            failures.append(f"voltage_map ({', '.join(pair)}) is repeated or has extra values")
        voltage_map[name] = level
    levels, _ = supplies(bias, vdd)
    if set(voltage_map) != set(levels) or any(abs(voltage_map[pin] - levels[pin]) > TOLERANCE_V for pin in levels):
        wanted = ", ".join(f"{pin} {levels[pin]:g}" for pin in sorted(levels))
        found = ", ".join(f"{pin} {voltage_map[pin]:g}" for pin in sorted(voltage_map)) or "nothing"
        failures.append(f"voltage_map holds {found}, the bias at nom_voltage {vdd:g} asks for {wanted}")

    names = [cell.name for cell in cells]
    failures += [f"no cell {name}, which {args.config} lists" for name in listed if name not in names]
    failures += [f"cell {name} is not listed in {args.config}" for name in names if name not in listed]

    lines = [f"{library.name}: {message}" for message in failures]
    for cell in cells:
        try:
            found = check_cell(cell, vdd, voltage_map, args, bias, overrides)
        except liberty.LibertyError as error:
            raise Refused(f"{path}: {error}")
        lines += [f"{cell.name} {library.name}: {message}" for message in found]
    return lines, len(cells)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("libraries", nargs="+")
    parser.add_argument("--config", default="signoff/gleam.toml")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--verilog", default="build/verilog/{cell}.v")
    parser.add_argument("--lef", default="lef/{cell}.lef")
    args = parser.parse_args()

    refused = failed = False
    try:
        listed, bias, overrides = read_config(ROOT / args.config)
    except Refused as error:
        print(f"liberty_pins.py: {error}", file=sys.stderr)
        return 2
    for path in args.libraries:
        try:
            lines, count = check_library(path, args, listed, bias, overrides)
        except Refused as error:
            print(f"liberty_pins.py: {error}", file=sys.stderr)
            refused = True
            continue
        for line in lines:
            print(f"FAIL {line}")
        failed = failed or bool(lines)
        print(f"{path}: {count} cells, {len(lines)} failures")
    return 2 if refused else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
