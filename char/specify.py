#!/usr/bin/env python3
# char/specify.py --out DIR [--lib LIB] [VARIANT ...]
import argparse
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
import liberty  # noqa: E402
from liberty_pins import Refused, module_ports  # noqa: E402

SLEWS = {"input_net_transition": "slew", "related_pin_transition": "reference slew",
         "constrained_pin_transition": "data slew"}
LOADS = {"total_output_net_capacitance": "load"}
RULE = ("// delays are the entry at the middle input slew and the largest load of each table,\n"
        "// setup, hold and width the entry at the middle slew of both pins (the lower of\n"
        "// the two middle entries where an axis has an even count)\n")


def cell_types(path):
    try:
        with open(path, "rb") as handle:
            drives = tomllib.load(handle)
        return {f"{cell['name']}_{drive}": cell["name"] for cell in drives["cell"] for drive in cell["drives"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise Refused(f"{path}: cannot read the drives: {error}")


def pick(group, templates, units, where):
    # the chosen entry of a table and the index values it sits at
    where = f"{where} {group.kind}"
    values = group.lists("values")
    if len(values) != 1 or not values[0]:
        raise Refused(f"{where}: {len(values)} values lists")
    rows = [liberty.numbers(row, where) for row in values[0]]
    if group.name == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise Refused(f"{where}: a scalar table with {sum(map(len, rows))} values")
        return rows[0][0], "scalar"
    if group.name not in templates:
        raise Refused(f"{where}: no template {group.name}")
    template = templates[group.name]

    axes = []
    for number in (1, 2, 3):
        variable = template.value(f"variable_{number}")
        if variable is None:
            break
        own = group.lists(f"index_{number}") or template.lists(f"index_{number}")
        if len(own) != 1:
            raise Refused(f"{where}: {len(own)} index_{number} lists")
        axes.append((variable, liberty.numbers(", ".join(own[0]), where)))
    if len(axes) not in (1, 2):
        raise Refused(f"{where}: {len(axes)} table axes")
    for variable, index in axes:
        if not index or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise Refused(f"{where}: the {variable} index does not rise")

    chosen = []
    for variable, index in axes:
        if variable in SLEWS:
            chosen.append((len(index) - 1) // 2)
        elif variable in LOADS:
            chosen.append(len(index) - 1)
        else:
            raise Refused(f"{where}: no rule for the axis {variable}")
    shape = [len(row) for row in rows] if len(axes) == 2 else [len(rows), len(rows[0])]
    wanted = [len(axes[1][1])] * len(axes[0][1]) if len(axes) == 2 else [1, len(axes[0][1])]
    if shape != wanted:
        raise Refused(f"{where}: values do not fit the index")
    value = rows[chosen[0]][chosen[1]] if len(axes) == 2 else rows[0][chosen[0]]
    at = ", ".join(f"{SLEWS.get(variable) or LOADS[variable]} {index[i]:g} {units[variable in LOADS]}"
                   for (variable, index), i in zip(axes, chosen))
    return value, at


def timing_groups(pin, where):
    for group in pin.children("timing"):
        related = (group.value("related_pin") or "").split()
        if len(related) != 1:
            raise Refused(f"{where}: timing with related_pin {related}")
        yield related[0], group.value("timing_type", "combinational"), group


class Writer:
    def __init__(self, library, templates, scale):
        self.library = library
        self.templates = templates
        self.units = units(library)
        self.scale = scale

    def time(self, value):
        # the table's own value: rounding to the timescale's precision could
        # carry an entry at a table's edge out of the table's range
        return f"{value * self.scale:.6g}"

    def pair(self, group, first, second, where):
        found = {kind: group.children(kind) for kind in (first, second)}
        for kind, tables in found.items():
            if len(tables) != 1:
                raise Refused(f"{where}: {len(tables)} {kind} tables")
        return [pick(found[kind][0], self.templates, self.units, where) for kind in (first, second)]

    def cell(self, cell, ports):
        where = f"{self.library.name} {cell.name}"
        storage = cell.children("ff") + cell.children("latch")
        if len(storage) > 1:
            raise Refused(f"{where}: {len(storage)} ff or latch groups")
        state = storage[0] if storage else None

        paths, checks = [], []
        for pin in cell.children("pin"):
            if len(pin.args) != 1:
                raise Refused(f"{where}: pin group of {len(pin.args)} pins")
            name = pin.name
            constraints = {}
            for related, kind, group in timing_groups(pin, f"{where} {name}"):
                here = f"{where} {name} from {related}"
                for terminal in (name, related):
                    if terminal not in ports:
                        raise Refused(f"{here}: {terminal} is not a port of the Verilog model")
                if kind in ("combinational", "rising_edge", "falling_edge"):
                    (rise, rise_at), (fall, fall_at) = self.pair(group, "cell_rise", "cell_fall", here)
                    path = self.path(name, related, kind, group, pin, state, here)
                    at = rise_at if rise_at == fall_at else f"{rise_at} (rise), {fall_at} (fall)"
                    paths.append(f"    {path} = ({self.time(rise)}, {self.time(fall)});  // {at}")
                elif kind in ("setup_rising", "setup_falling", "hold_rising", "hold_falling"):
                    check, edge = kind.split("_")
                    for table, data in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                        tables = group.children(table)
                        if len(tables) != 1:
                            raise Refused(f"{here} {kind}: {len(tables)} {table} tables")
                        key = (related, edge, data)
                        if check in constraints.setdefault(key, {}):
                            raise Refused(f"{here}: {kind} given twice")
                        constraints[key][check] = pick(tables[0], self.templates, self.units, f"{here} {kind}")
                elif kind == "min_pulse_width":
                    for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                        for found in group.children(table):
                            value, at = pick(found, self.templates, self.units, f"{here} {kind}")
                            checks.append(f"    $width({edge} {related}, {self.time(value)});  // {at}")
                else:
                    raise Refused(f"{here}: timing_type {kind} is not written")
            for (related, edge, data), found in constraints.items():
                reference = f"{'posedge' if edge == 'rising' else 'negedge'} {related}"
                if set(found) != {"setup", "hold"}:
                    raise Refused(f"{where} {name}: {'setup' if 'setup' in found else 'hold'} of {data} {name} "
                                  f"against {reference} has no partner for $setuphold")
                (setup, setup_at), (hold, hold_at) = found["setup"], found["hold"]
                at = setup_at if setup_at == hold_at else f"{setup_at} (setup), {hold_at} (hold)"
                checks.append(f"    $setuphold({reference}, {data} {name}, {self.time(setup)}, {self.time(hold)});"
                              f"  // {at}")
        if not paths:
            raise Refused(f"{where}: no delay arc")
        return ["  specify\n"] + [line + "\n" for line in paths + checks] + ["  endspecify\n"]

    def path(self, name, related, kind, group, pin, state, where):
        if kind == "combinational":
            sense = group.value("timing_sense", "non_unate")
            operator = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}.get(sense)
            if operator is None:
                raise Refused(f"{where}: timing_sense {sense}")
            return f"({related} {operator} {name})"
        if state is None:
            raise Refused(f"{where}: a {kind} arc in a cell with no ff or latch")
        data = state.value("next_state" if state.kind == "ff" else "data_in")
        if data is None or not re.fullmatch(r"\w+", data):
            raise Refused(f"{where}: {state.kind} data {data!r} is not a single pin")
        true, inverted = (state.args + ["", ""])[:2]
        function = (pin.value("function") or "").replace(" ", "")
        if function in (true, f"!{inverted}", f"{inverted}'"):
            polarity = "+:"
        elif function in (inverted, f"!{true}", f"{true}'"):
            polarity = "-:"
        else:
            raise Refused(f"{where}: function {function!r} is not a state of {state.kind} ({', '.join(state.args)})")
        edge = "posedge" if kind == "rising_edge" else "negedge"
        return f"({edge} {related} => ({name} {polarity} {data}))"


def units(library):
    # index units for the comments: "1ns" reads ns, capacitive_load_unit (1, ff) reads fF
    time, load = library.value("time_unit"), library.lists("capacitive_load_unit")
    if time is None or len(load) != 1 or len(load[0]) != 2 or load[0][1] not in ("ff", "pf"):
        raise Refused(f"{library.name}: no time_unit or capacitive_load_unit")
    scale, name = load[0]
    return re.sub(r"^1(?=[a-z])", "", time), ("" if scale == "1" else f"{scale} ") + name[0] + "F"


def timescale(text, where):
    match = re.search(r"`timescale\s+(\d+)\s*([munpf]?s)\s*/\s*(\d+)\s*([munpf]?s)", text)
    if match is None:
        raise Refused(f"{where}: no `timescale")
    return liberty.unit(match.group(1) + match.group(2), "s", where)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("variants", nargs="*")
    parser.add_argument("--lib", default="lib/gleam_tt.lib")
    parser.add_argument("--out", required=True)
    parser.add_argument("--drives", default=str(ROOT / "drives.toml"))
    parser.add_argument("--models", default=str(ROOT / "verilog"))
    args = parser.parse_args()

    try:
        types = cell_types(args.drives)
        try:
            library = liberty.read(args.lib)
            scale = liberty.unit(library.value("time_unit"), "s", "time_unit")
        except liberty.LibertyError as error:
            raise Refused(f"{args.lib}: {error}")
        templates = {group.name: group for group in library.children("lu_table_template")}
        cells = {cell.name: cell for cell in library.children("cell")}
        wanted = args.variants or sorted(cells)
        if not wanted:
            raise Refused(f"{args.lib}: no cell")

        written = {}
        for variant in wanted:
            if variant not in cells:
                raise Refused(f"{args.lib}: no cell {variant}")
            if variant not in types:
                raise Refused(f"{variant} is not a variant of drives.toml")
            model = Path(args.models) / f"{types[variant]}.v"
            try:
                text = model.read_text()
            except OSError as error:
                raise Refused(f"{variant}: {error}")
            unit = timescale(text, model)
            text, count = re.subn(rf"^module {types[variant]} \(", f"module {variant} (", text, flags=re.M)
            if count != 1 or text.count("endmodule") != 1:
                raise Refused(f"{model}: expected one module {types[variant]}")
            ports = module_ports(text, variant, model)
            writer = Writer(library, templates, scale / unit)
            try:
                block = writer.cell(cells[variant], ports)
            except liberty.LibertyError as error:
                raise Refused(f"{args.lib}: {error}")
            head, tail = text.rsplit("endmodule", 1)
            written[variant] = (f"// written by char/specify.py from {args.lib} and verilog/{model.name}\n" + RULE
                                + head + "\n" + "".join(block) + "endmodule" + tail)
    except Refused as error:
        print(f"specify.py: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for variant, text in written.items():
        handle, temporary = tempfile.mkstemp(dir=out, prefix=f".{variant}.", suffix=".v")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, out / f"{variant}.v")
        print(out / f"{variant}.v")
    return 0


if __name__ == "__main__":
    sys.exit(main())
