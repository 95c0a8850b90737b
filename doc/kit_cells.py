#!/usr/bin/env python3
# doc/kit_cells.py OUT.csv [--lef LEF] [--liberty LIB]
import argparse
import csv
import os
import re
import sys

# kit cell and its clock pin
CELLS = (("sg13g2_dlhq_1", "GATE"), ("sg13g2_dfrbpq_1", "CLK"))
OUTPUT_PIN = "Q"
TARGET_LOAD_F = 10e-15

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
LEF = os.path.join(KIT, "lef", "sg13g2_stdcell.lef")
LIBERTY = os.path.join(KIT, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

COLUMNS = (
    "cell", "width_um", "height_um", "area_um2", "liberty_area",
    "ck_q_rise_ps", "ck_q_fall_ps", "slew_ps", "load_ff",
    "leakage_nw", "q_rise_energy_fj", "q_fall_energy_fj",
    "nom_voltage_v", "nom_temperature_c",
)


class KitError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise KitError(f"{path}: file not found")
    except OSError as error:
        raise KitError(f"{path}: cannot read: {error.strerror}")


def number(text, path, what):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise KitError(f"{path}: {what}: '{text}' is not a number")


# lef

def lef_size(text, path, cell):
    bodies = re.findall(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not bodies:
        raise KitError(f"{path}: no MACRO {cell}")
    if len(bodies) > 1:
        raise KitError(f"{path}: MACRO {cell} is defined {len(bodies)} times")
    body = re.sub(r"#[^\n]*", "", bodies[0])
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not size:
        raise KitError(f"{path}: MACRO {cell} has no SIZE")
    return number(size.group(1), path, f"{cell} SIZE"), number(size.group(2), path, f"{cell} SIZE")


# liberty syntax

TOKEN = re.compile(
    r'(?P<skip>\s+|/\*.*?\*/|//[^\n]*|\\[ \t]*\r?\n)'
    r'|(?P<string>"(?:[^"\\\n]|\\.)*")'
    r'|(?P<punct>[(){}:;,])'
    r'|(?P<word>[^\s(){}:;,"\\]+)',
    re.S,
)


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.simple = {}
        self.complex = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens_of(text, path):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise KitError(f"{path}: line {line}: cannot read '{text[position:position + 20].split()[0]}'")
        kind = match.lastgroup
        if kind == "string":
            tokens.append(("string", match.group()[1:-1], match.start()))
        elif kind != "skip":
            tokens.append((kind, match.group(), match.start()))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, text, path):
        self.text = text
        self.path = path
        self.tokens = tokens_of(text, path)
        self.index = 0

    def fail(self, what):
        if self.index < len(self.tokens):
            where = f"line {self.text.count(chr(10), 0, self.tokens[self.index][2]) + 1}"
        else:
            where = "end of file"
        raise KitError(f"{self.path}: {where}: {what}")

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            self.fail(f"expected '{expected}'" if expected else "unexpected end of file")
        kind, value, _ = self.tokens[self.index]
        if expected is not None and (kind != "punct" or value != expected):
            self.fail(f"expected '{expected}', found '{value}'")
        self.index += 1
        return value

    def library(self):
        name = self.take()
        if name != "library":
            self.fail(f"expected 'library', found '{name}'")
        group = self.statement(name)
        if not isinstance(group, Group):
            self.fail("library has no body")
        if self.index != len(self.tokens):
            self.fail("text after the end of the library")
        return group

    def statement(self, name):
        if self.peek() == ":":
            self.take(":")
            words = []
            while self.peek() not in (";", "}", None):
                words.append(self.take())
            if not words:
                self.fail(f"attribute {name} has no value")
            if self.peek() == ";":
                self.take(";")
            return (name, " ".join(words))
        self.take("(")
        args = []
        while self.peek() != ")":
            value = self.take()
            if value in ("(", "{", "}", ":", ";"):
                self.index -= 1
                self.fail(f"unbalanced arguments of {name}")
            if value != ",":
                args.append(value)
        self.take(")")
        if self.peek() != "{":
            if self.peek() == ";":
                self.take(";")
            return (name, args)
        self.take("{")
        group = Group(name, args)
        while self.peek() != "}":
            if self.peek() is None:
                self.fail(f"group {name} ({', '.join(args)}) is not closed")
            child = self.take()
            if child in ("(", ")", "{", ":", ";", ","):
                self.index -= 1
                self.fail(f"unexpected '{child}' in {name}")
            result = self.statement(child)
            if isinstance(result, Group):
                group.groups.append(result)
            elif isinstance(result[1], list):
                group.complex.setdefault(result[0], []).append(result[1])
            else:
                group.simple[result[0]] = result[1]
        self.take("}")
        return group


# liberty units

def si_scale(text, base, path, attribute):
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnumk]?)" + base + r"\s*", text, re.I if base == "F" else 0)
    if not match:
        raise KitError(f"{path}: {attribute} '{text}' is not a unit of {base}")
    prefix = match.group(2)
    if base != "F" and prefix not in PREFIXES:
        raise KitError(f"{path}: {attribute} '{text}' has an unknown prefix")
    return number(match.group(1), path, attribute) * PREFIXES[prefix.lower() if base == "F" else prefix]


def library_units(library, path):
    def simple(name):
        if name not in library.simple:
            raise KitError(f"{path}: library has no {name}")
        return library.simple[name]

    capacitance = library.complex.get("capacitive_load_unit")
    if not capacitance or len(capacitance[0]) != 2:
        raise KitError(f"{path}: library has no capacitive_load_unit (value, unit)")
    value, unit = capacitance[0]
    units = {
        "time": si_scale(simple("time_unit"), "s", path, "time_unit"),
        "voltage": si_scale(simple("voltage_unit"), "V", path, "voltage_unit"),
        "leakage": si_scale(simple("leakage_power_unit"), "W", path, "leakage_power_unit"),
        "capacitance": number(value, path, "capacitive_load_unit") * si_scale("1" + unit, "F", path, "capacitive_load_unit"),
    }

    # internal_power values carry no unit of their own, so they are read as
    # capacitive_load_unit times voltage_unit squared (the Liberty convention, as OpenSTA does)
    units["energy"] = units["capacitance"] * units["voltage"] ** 2
    units["nom_voltage"] = number(simple("nom_voltage"), path, "nom_voltage") * units["voltage"]
    units["nom_temperature"] = number(simple("nom_temperature"), path, "nom_temperature")
    return units


# liberty tables

def axis_values(text, path, what):
    values = [item.strip() for item in text.split(",")]
    if not values or "" in values:
        raise KitError(f"{path}: {what}: empty entry in '{text}'")
    return [number(item, path, what) for item in values]


def read_table(library, table, path, where):
    what = f"{where} {table.kind}"
    if len(table.args) != 1:
        raise KitError(f"{path}: {what}: no template named")
    name = table.args[0]
    variables = []
    indices = {}
    if name != "scalar":
        templates = [group for group in library.groups
                     if group.kind in ("lu_table_template", "power_lut_template") and group.args == [name]]
        if len(templates) != 1:
            raise KitError(f"{path}: {what}: template {name} is not defined once")
        template = templates[0]
        for position in (1, 2, 3):
            variable = template.simple.get(f"variable_{position}")
            if variable is None:
                break
            variables.append(variable)
            index = table.complex.get(f"index_{position}") or template.complex.get(f"index_{position}")
            if not index or len(index[0]) != 1:
                raise KitError(f"{path}: {what}: no index_{position}")
            indices[variable] = axis_values(index[0][0], path, f"{what} index_{position}")
    rows = table.complex.get("values")
    if not rows or len(rows) != 1:
        raise KitError(f"{path}: {what}: no values")
    grid = [axis_values(row, path, f"{what} values") for row in rows[0]]

    if not variables:
        if len(grid) != 1 or len(grid[0]) != 1:
            raise KitError(f"{path}: {what}: scalar table holds more than one value")
        return variables, indices, grid
    if len(variables) > 2:
        raise KitError(f"{path}: {what}: {len(variables)}-dimensional table")
    shape = [len(indices[variable]) for variable in variables]
    if len(variables) == 1:
        shape = [1] + shape
    if len(grid) != shape[0] or any(len(row) != shape[1] for row in grid):
        found = f"{len(grid)} rows of {'/'.join(sorted({str(len(row)) for row in grid}))}"
        raise KitError(f"{path}: {what}: values are {found}, indices want {shape[0]} x {shape[1]}")
    return variables, indices, grid


def closest_load(loads, target):
    # ties go to the lighter load
    return min(range(len(loads)), key=lambda position: (round(abs(loads[position] - target), 12), loads[position]))


def table_point(library, table, units, path, where):
    variables, indices, grid = read_table(library, table, path, where)
    what = f"{where} {table.kind}"
    if not variables:
        return grid[0][0], None
    slew_variable = next((variable for variable in variables if variable in SLEW_VARIABLES), None)
    load_variable = next((variable for variable in variables if variable in LOAD_VARIABLES), None)
    if slew_variable is None or load_variable is None or len(variables) != 2:
        raise KitError(f"{path}: {what}: template is not input slew by output load ({', '.join(variables)})")

    slew_position = 0
    load_position = closest_load(indices[load_variable], TARGET_LOAD_F / units["capacitance"])
    position = {slew_variable: slew_position, load_variable: load_position}
    value = grid[position[variables[0]]][position[variables[1]]]
    point = (indices[slew_variable][slew_position], indices[load_variable][load_position])
    return value, point


def pins_named(cell, name):
    pins = []
    for pin in cell.children("pin"):
        if name in [arg.strip() for arg in pin.args]:
            pins.append(pin)
    return pins


def related_to(group, clock):
    return clock in group.simple.get("related_pin", "").split()


def single(groups, path, what):
    if not groups:
        raise KitError(f"{path}: {what}: not found")
    if len(groups) > 1:
        raise KitError(f"{path}: {what}: found {len(groups)} times")
    return groups[0]


def cell_row(library, units, cell_name, clock, path):
    cell = single([group for group in library.children("cell") if group.args == [cell_name]],
                  path, f"cell {cell_name}")
    output = single(pins_named(cell, OUTPUT_PIN), path, f"{cell_name} pin {OUTPUT_PIN}")
    where = f"{cell_name} {OUTPUT_PIN}"

    # clock to q arc
    arcs = [timing for timing in output.children("timing") if related_to(timing, clock)]
    if len(arcs) > 1:
        arcs = [timing for timing in arcs if timing.simple.get("timing_type") in ("rising_edge", "falling_edge")]
    arc = single(arcs, path, f"{where} timing arc from {clock}")
    points = []
    delays = {}
    for kind in ("cell_rise", "cell_fall"):
        table = single(arc.children(kind), path, f"{where} {kind} from {clock}")
        delays[kind], point = table_point(library, table, units, path, f"{where} from {clock}")
        points.append((kind, point))

    # output internal energy
    energies = {"rise_power": None, "fall_power": None}
    powers = [power for power in output.children("internal_power") if related_to(power, clock)]
    if powers:
        power = single(powers, path, f"{where} internal_power from {clock}")
        for kind in energies:
            tables = power.children(kind)
            if tables:
                table = single(tables, path, f"{where} {kind} from {clock}")
                energies[kind], point = table_point(library, table, units, path, f"{where} internal_power from {clock}")
                if point is not None:
                    points.append((kind, point))

    # every table must be read at the same slew and load
    if len({point for _, point in points}) != 1:
        listed = ", ".join(f"{kind} at {point[0]:g}/{point[1]:g}" for kind, point in points)
        raise KitError(f"{path}: {where}: tables resolve to different points ({listed})")
    slew, load = points[0][1]

    if "area" not in cell.simple:
        raise KitError(f"{path}: cell {cell_name} has no area")
    if "cell_leakage_power" not in cell.simple:
        raise KitError(f"{path}: cell {cell_name} has no cell_leakage_power")
    leakage = number(cell.simple["cell_leakage_power"], path, f"{cell_name} cell_leakage_power")

    def femtojoules(value):
        return None if value is None else value * units["energy"] / 1e-15

    return {
        "liberty_area": number(cell.simple["area"], path, f"{cell_name} area"),
        "ck_q_rise_ps": delays["cell_rise"] * units["time"] / 1e-12,
        "ck_q_fall_ps": delays["cell_fall"] * units["time"] / 1e-12,
        "slew_ps": slew * units["time"] / 1e-12,
        "load_ff": load * units["capacitance"] / 1e-15,
        "leakage_nw": leakage * units["leakage"] / 1e-9,
        "q_rise_energy_fj": femtojoules(energies["rise_power"]),
        "q_fall_energy_fj": femtojoules(energies["fall_power"]),
        "nom_voltage_v": units["nom_voltage"],
        "nom_temperature_c": units["nom_temperature"],
    }


def shown(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.10g}"
    return value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("--lef", default=LEF)
    parser.add_argument("--liberty", default=LIBERTY)
    options = parser.parse_args()

    try:
        lef_text = read_text(options.lef)
        library = Parser(read_text(options.liberty), options.liberty).library()
        units = library_units(library, options.liberty)
        rows = []
        for cell, clock in CELLS:
            width, height = lef_size(lef_text, options.lef, cell)
            row = {"cell": cell, "width_um": width, "height_um": height, "area_um2": round(width * height, 6)}
            row.update(cell_row(library, units, cell, clock, options.liberty))
            rows.append(row)
        try:
            with open(options.output, "w", newline="") as handle:
                writer = csv.writer(handle, lineterminator="\n")
                writer.writerow(COLUMNS)
                for row in rows:
                    writer.writerow([shown(row[column]) for column in COLUMNS])
        except OSError as error:
            raise KitError(f"{options.output}: cannot write: {error.strerror}")
    except KitError as error:
        print(f"kit_cells.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
