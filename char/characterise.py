#!/usr/bin/env python3
import argparse
import ast
import concurrent.futures
import operator
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PORTS = ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VBT", "GND", "VEE"]
INPUTS = {"D": "D_N", "CK": "CK_N"}
OUTPUTS = ["Q", "Q_N"]

# stated largest load of a drive: one cml_dff_dup D input of the same drive plus this route load
ROUTE_LOAD_FF = {"nx1_i0p5": 10.0, "nx1_i1p5": 50.0}

SLEWS_PS = [4.0, 20.0, 70.0]
LOAD_SHARES = [0.0625, 0.5, 1.0]
CONSTRAINT_SLEWS_PS = [4.0, 70.0]

SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLED = 0.10
PUSH_OUT = 0.01
GLITCH = 0.01
REST_PS = 50.0

# offsets of D from the storing edge, positive towards the safe side
SEARCH_LOW_PS, SEARCH_HIGH_PS, SEARCH_STEPS = -50.0, 150.0, 8
REFERENCE_OFFSET_PS = 250.0

PREPARE_SLEW_PS = 20.0
SETTLE_PS = 250.0

# the HBTs heat themselves with a time constant near 5 ns at Nx=1, so a CK to Q delay depends on how
# long the cell held its state: edges that set a state up come 2 ns apart, as in signoff's arcs check
PREPARE_GAP_PS = 2000.0

# steps of at most 2 ps where delays and charges are read, long steps elsewhere
STEP_PS, MAX_STEP_PS, GRID_PS = 0.1, 50.0, 2.0
WALK = ["D", "CK", "D", "D", "D", "CK", "CK", "D", "CK", "D", "D", "CK", "CK", "CK", "D", "D"]
WALK_GAP_PS = 250.0

# VBT is stepped on top of the fixture's level for its capacitance; 10 mV moves a degenerated tail
# by about 2 %
BIAS_STEP_V = 0.01

# a guard against a hung ngspice only; a run killed by it fails
HANG_S = 1800

DATA = ["v(d)", "v(d_n)", "v(ck)", "v(ck_n)", "v(q)", "v(q_n)",
        "i(vd)", "i(vd_n)", "i(vck)", "i(vck_n)", "i(vmeas_vee)", "i(vstep_vbt)"]
VOLTAGE = {"D": "v(d)", "D_N": "v(d_n)", "CK": "v(ck)", "CK_N": "v(ck_n)", "Q": "v(q)", "Q_N": "v(q_n)"}
CURRENT = {"D": "i(vd)", "D_N": "i(vd_n)", "CK": "i(vck)", "CK_N": "i(vck_n)"}


class CharError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    res: str
    cap: str
    hbt: str
    vdd: float
    temp: float
    params: dict


@dataclass
class Project:
    kit: str
    cells: list
    corners: dict
    fixture: str
    levels: dict
    fixture_cells: list = field(default_factory=list)


@dataclass
class Edge:
    pin: str
    time: float
    value: int
    slew: float


@dataclass
class Run:
    name: str
    initial: dict
    edges: list
    loads: dict
    stop: float
    windows: list = field(default_factory=list)
    steps: list = field(default_factory=list)


@dataclass
class Setting:
    cell: str
    corner: Corner
    netlist: Path
    levels: dict
    rails: tuple
    fixture: str
    models: list
    folder: Path
    fixture_netlists: list = field(default_factory=list)


@dataclass
class Waveform:
    time: list
    columns: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.columns[name]


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read {path}: {error}")


def load_project(path):
    data = read_toml(path)
    corners = list(data.get("corner", []))
    kit = data.get("kit")
    if "include" in data:
        included = read_toml(ROOT / data["include"])
        corners += included.get("corner", [])
        kit = kit or included.get("kit")
    library = data.get("library", {})
    for key in ("cells", "fixture", "levels"):
        if key not in library:
            raise CharError(f"{path}: [library] has no {key}")
    # a corner may be split over the configuration and its include, as signoff merges them
    merged = {}
    for entry in corners:
        merged.setdefault(entry.get("name"), {}).update(entry)
    table = {}
    for entry in merged.values():
        try:
            corner = Corner(entry["name"], entry["process"], entry["res"], entry["cap"], entry["hbt"],
                            float(entry["vdd"]), float(entry["temp"]), dict(entry.get("params", {})))
        except KeyError as error:
            raise CharError(f"{path}: a corner has no {error}")
        table[corner.name] = corner
    if kit is None:
        raise CharError(f"{path}: no kit")
    # a cell judged by a bench of its own, such as cml_bias, has no arcs to characterise
    benched = {entry.get("name") for entry in data.get("cell", []) if "bench" in entry}
    cells = [cell for cell in library["cells"] if cell not in benched]
    # cells of the library that the fixture instantiates, whose netlists each deck includes
    fixture_cells = []
    for line in str(library["fixture"]).splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in library["cells"] and words[-1] not in fixture_cells:
            fixture_cells.append(words[-1])
    return Project(kit, cells, table, library["fixture"], dict(library["levels"]), fixture_cells)


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression, names):
    try:
        tree = ast.parse(str(expression), mode="eval")
    except SyntaxError:
        raise CharError(f"cannot read the level {expression!r}")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise CharError(f"cannot read the level {expression!r}")

    return walk(tree)


def corner_levels(project, corner):
    names = {"vdd": corner.vdd, **corner.params}
    levels = {}
    for pin in list(INPUTS) + list(INPUTS.values()) + OUTPUTS:
        if pin not in project.levels:
            raise CharError(f"[library] levels has no {pin}")
        pair = project.levels[pin]
        if len(pair) != 2:
            raise CharError(f"[library] levels of {pin} is not a pair")
        low, high = (evaluate(value, names) for value in pair)
        if not high > low:
            raise CharError(f"[library] levels of {pin}: {high} is not above {low}")
        levels[pin] = (low, high)
    for pin, complement in INPUTS.items():
        if levels[pin] != levels[complement]:
            raise CharError(f"{pin} and {complement} have different levels")
    if levels["Q"] != levels["Q_N"]:
        raise CharError("Q and Q_N have different levels")
    return levels


def output_rails(levels):
    # an output's levels bound its 0 and 1 at 10 % of the swing from each rail
    low, high = levels
    swing = (high - low) / (1 - 2 * SETTLED)
    return low - SETTLED * swing, high + SETTLED * swing


def drive_of(cell):
    for drive in ROUTE_LOAD_FF:
        if cell.endswith("_" + drive):
            return drive
    raise CharError(f"{cell}: no stated load for its drive")


def is_flop(cell):
    return cell.startswith("cml_dff")


def model_lines(kit_root, corner):
    models = kit_root / "libs.tech" / "ngspice" / "models"
    sections = [("cornerMOSlv.lib", f"mos_{corner.process}"), ("cornerMOShv.lib", f"mos_{corner.process}"),
                ("cornerRES.lib", f"res_{corner.res}"), ("cornerCAP.lib", f"cap_{corner.cap}"),
                ("cornerHBT.lib", f"hbt_{corner.hbt}"), ("cornerDIO.lib", f"dio_{corner.process}")]
    lines = []
    for name, section in sections:
        path = models / name
        if not path.is_file():
            raise CharError(f"{path} is missing")
        if not re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", path.read_text(), re.M | re.I):
            raise CharError(f"{path} has no section {section}")
        lines.append(f".lib {path} {section}")
    pads = models / "sg13g2_bondpad.lib"
    if not pads.is_file():
        raise CharError(f"{pads} is missing")
    return lines + [f".include {pads}"]


def write_spiceinit(kit_root, folder):
    kit_init = kit_root / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_init.is_file():
        raise CharError(f"{kit_init} is missing")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for line in kit_init.read_text().splitlines():
        found = re.match(r"\s*osdi\s+'?([^'\s]+)'?", line)
        if found:
            path = Path(found.group(1).replace("$PDK_ROOT", str(kit_root.parent)).replace("$PDK", kit_root.name))
            if not path.is_file():
                raise CharError(f"{path}, named in {kit_init}, is missing")
            lines.append(f"osdi {path}")
    if len(lines) == 2:
        raise CharError(f"{kit_init} loads no OSDI model")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def check_netlist(path, cell, layout):
    if not path.is_file():
        raise CharError(f"{path} is missing: run signoff extract signoff/gleam.toml {cell}")
    if layout.is_file() and layout.stat().st_mtime > path.stat().st_mtime:
        raise CharError(f"{path} is older than {layout}: run signoff extract signoff/gleam.toml {cell}")
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text(), re.M | re.I)
    if not found:
        raise CharError(f"{path} has no subcircuit {cell}")
    ports = [port.upper() for port in found.group(1).split()]
    if ports != PORTS:
        raise CharError(f"{path}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")


def lef_area(path):
    try:
        found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    except OSError as error:
        raise CharError(f"cannot read {path}: {error}")
    if not found:
        raise CharError(f"{path} has no SIZE")
    return float(found.group(1)) * float(found.group(2))


# stimuli

def pwl_points(levels, initial, edges):
    low, high = levels
    level = (low, high)
    points = [(0.0, level[initial])]
    value = initial
    for edge in edges:
        ramp = edge.slew / (SLEW_HIGH - SLEW_LOW)
        start, stop = edge.time - ramp / 2, edge.time + ramp / 2
        if edge.value == value:
            raise CharError(f"{edge.pin} already is {value} at {edge.time} ps")
        if start <= points[-1][0]:
            raise CharError(f"{edge.pin} edge at {edge.time} ps overlaps the one before it or time zero")
        points += [(start, level[value]), (stop, level[edge.value])]
        value = edge.value
    return points


def source_points(run, pin, levels):
    if pin in INPUTS:
        return pwl_points(levels[pin], run.initial[pin], [edge for edge in run.edges if edge.pin == pin])
    true = next(name for name, complement in INPUTS.items() if complement == pin)
    edges = [Edge(pin, edge.time, 1 - edge.value, edge.slew) for edge in run.edges if edge.pin == true]
    return pwl_points(levels[pin], 1 - run.initial[true], edges)


def prepared(flop, old, new):
    """edges 2 ns apart that leave the cell holding old with new at D, ahead of a CK rise at
    the time returned"""
    gap = PREPARE_GAP_PS
    if flop:
        edges = [Edge("CK", gap, 1, PREPARE_SLEW_PS), Edge("D", 1.5 * gap, new, PREPARE_SLEW_PS),
                 Edge("CK", 2 * gap, 0, PREPARE_SLEW_PS)]
        return {"D": old, "CK": 0}, edges, 3 * gap
    edges = [Edge("CK", gap, 0, PREPARE_SLEW_PS), Edge("D", 2 * gap, new, PREPARE_SLEW_PS)]
    return {"D": old, "CK": 1}, edges, 3 * gap


def delay_run(name, flop, related, new, slew, output, load, shared):
    """shared: the other output carries the same load, else none"""
    loads = {other: load if shared else 0.0 for other in OUTPUTS}
    loads[output] = load
    if related == "D":
        if flop:
            raise CharError("a flip-flop has no D to Q arc")
        start, edges, moment = {"D": 1 - new, "CK": 1}, [], 100.0
    else:
        start, edges, moment = prepared(flop, 1 - new, new)
    edge = Edge(related, moment, new if related == "D" else 1, slew)
    stop = edge.time + PREPARE_GAP_PS
    return Run(name, start, edges + [edge], loads, stop, [(edge_window(edge)[0] - 40.0, edge.time + SETTLE_PS)]), edge


def constraint_run(name, flop, check, new, clock_slew, data_slew, offset):
    """offset is the setup (D before the storing edge) or the hold (D after it), in ps"""
    old = 1 - new
    if flop and check == "setup":
        start, edges, clock = {"D": old, "CK": 0}, [Edge("CK", PREPARE_GAP_PS, 1, PREPARE_SLEW_PS),
                                                    Edge("CK", 2 * PREPARE_GAP_PS, 0, PREPARE_SLEW_PS)], \
            3 * PREPARE_GAP_PS
    elif flop:
        start, edges, clock = prepared(flop, new, old)
    else:
        start, edges, clock = {"D": old, "CK": 1}, [], 350.0 if check == "setup" else 150.0
    store = Edge("CK", clock, 1 if flop else 0, clock_slew)
    data = Edge("D", clock - offset if check == "setup" else clock + offset, new, data_slew)
    edges = sorted(edges + [store, data], key=lambda edge: edge.time)
    if check == "setup":
        stop = clock + max(-SEARCH_LOW_PS, SEARCH_HIGH_PS) + SETTLE_PS
    else:
        stop = clock + REFERENCE_OFFSET_PS + SETTLE_PS
    window = (min(edge_window(store)[0], edge_window(data)[0]) - 20.0, max(store.time, data.time) + 150.0)
    return Run(name, start, edges, {"Q": 0.0, "Q_N": 0.0}, stop, [window]), store, data


def walk_run(flop):
    state = {"D": 0, "CK": 0 if flop else 1}
    edges = []
    moment = 50.0
    if flop:
        edges.append(Edge("CK", moment, 1, PREPARE_SLEW_PS))
        state["CK"] = 1
        moment += WALK_GAP_PS
    first = len(edges)
    for pin in WALK:
        state[pin] = 1 - state[pin]
        edges.append(Edge(pin, moment, state[pin], PREPARE_SLEW_PS))
        moment += WALK_GAP_PS
    steps = [Edge("VBT", moment, 1, PREPARE_SLEW_PS), Edge("VBT", moment + WALK_GAP_PS, 0, PREPARE_SLEW_PS)]
    initial = {"D": 0, "CK": 0 if flop else 1}
    windows = [(edge_window(edge)[0] - 40.0, edge.time + 150.0) for edge in edges[first:] + steps]
    run = Run("walk", initial, edges, {"Q": 0.0, "Q_N": 0.0}, moment + 2 * WALK_GAP_PS, windows, steps)
    return run, edges[first:]


# ngspice

def grid_points(windows, stop):
    """a zigzag whose corners are breakpoints, so ngspice steps at most GRID_PS inside the windows"""
    points = [(0.0, 0.0)]
    for start, end in sorted(set(windows)):
        moment = max(start, points[-1][0] + GRID_PS)
        while moment <= min(end, stop):
            points.append((moment, 1e-3 * (len(points) % 2)))
            moment += GRID_PS
    points.append((max(stop, points[-1][0]) + 1e6, points[-1][1]))
    return points


def deck_text(setting, title, runs, start_apart=False):
    lines = [f"* {setting.cell} {title} at {setting.corner.name}"]
    lines += setting.models
    lines.append(f".temp {setting.corner.temp:g}")
    lines.append(f".param vdd={setting.corner.vdd:g}")
    for key, value in setting.corner.params.items():
        lines.append(f".param {key}={value:g}")
    lines.append(f'.include "{setting.netlist}"')
    lines += [f'.include "{path}"' for path in setting.fixture_netlists]
    lines += [line for line in setting.fixture.strip().splitlines() if line.strip()]
    lines += [f"vvee VEE 0 {-setting.corner.vdd:g}",
              "vmeas_vee vee_cell VEE 0",
              "vstep_vbt vbt_cell VBT pwl(0 0 1 0)",
              f"xdut d d_n ck ck_n q q_n vbt_cell 0 vee_cell {setting.cell}"]
    if start_apart:
        low, high = setting.levels["Q"]
        lines.append(f".ic v(q)={low:g} v(q_n)={high:g}")
    for pin in INPUTS:
        for name in (pin, INPUTS[pin]):
            low = setting.levels[name][0]
            lines.append(f"v{name.lower()} {name.lower()} 0 pwl(0 {low:g} 1 {low:g})")
    # a source's breakpoints come from its netlist line, not from alter, so one grid serves every run
    points = grid_points([window for run in runs for window in run.windows], max(run.stop for run in runs))
    lines.append("vgrid grid 0 pwl(")
    for index in range(0, len(points), 8):
        lines.append("+ " + " ".join(f"{moment * 1e-12:.6e} {level:g}" for moment, level in points[index:index + 8]))
    lines += ["+ )", "rgrid grid 0 1k",
              "cload_q q 0 1f", "cload_q_n q_n 0 1f", ".option method=gear reltol=1e-4 chgtol=1e-17", ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for run in runs:
        for pin in ("D", "D_N", "CK", "CK_N"):
            points = source_points(run, pin, setting.levels)
            points.append((1e12, points[-1][1]))
            text = " ".join(f"{moment * 1e-12:.6e} {level:.6g}" for moment, level in points)
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {text} ]")
        points = pwl_points((0.0, BIAS_STEP_V), 0, run.steps)
        points.append((1e12, points[-1][1]))
        text = " ".join(f"{moment * 1e-12:.6e} {level:.6g}" for moment, level in points)
        lines.append(f"alter @vstep_vbt[pwl] = [ {text} ]")
        for output in OUTPUTS:
            lines.append(f"alter cload_{output.lower()} = {run.loads[output] * 1e-15:.6e}")
        lines.append(f"tran {STEP_PS:g}p {run.stop:.3f}p 0 {MAX_STEP_PS:g}p")
        lines.append(f"wrdata {run.name}.txt {' '.join(DATA)}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


FAULTS = re.compile(r"error|aborted|timestep too small|singular matrix|could not find|can't find|no such vector",
                    re.I)
STEP_FAULT = re.compile(r"timestep too small", re.I)


def read_waveform(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CharError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise CharError(f"{path}: no data")
    header = lines[0].split()
    if header != ["time"] + DATA:
        raise CharError(f"{path}: columns {' '.join(header)}, expected time {' '.join(DATA)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise CharError(f"{path}: line {number} is garbled")
        if len(row) != len(header):
            raise CharError(f"{path}: line {number} has {len(row)} values, expected {len(header)}")
        if rows and row[0] < rows[-1][0]:
            raise CharError(f"{path}: time goes back at line {number}")
        rows.append(row)
    columns = list(zip(*rows))
    return Waveform([value * 1e12 for value in columns[0]], {name: list(columns[index + 1])
                                                             for index, name in enumerate(DATA)})


def simulate(setting, title, runs, environment, start_apart=False):
    """the runs' waveforms from one ngspice deck. A holding latch starts at its symmetric
    operating point, Q at Q_N; where ngspice stops with too small a step, the deck runs once
    more with Q and Q_N started at their levels (the clock edges before each measured
    edge set the state either way), and its first log is kept as deck_symmetric.log"""
    folder = setting.folder / title
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text(setting, title, runs, start_apart))
    for run in runs:
        (folder / f"{run.name}.txt").unlink(missing_ok=True)
    log = folder / "deck.log"
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=HANG_S)
    except FileNotFoundError:
        raise CharError("ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        raise CharError(f"{deck}: ngspice still ran after {HANG_S} s and was killed")
    if done.returncode != 0:
        raise CharError(f"{deck}: ngspice exited with {done.returncode}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if FAULTS.search(line):
            if STEP_FAULT.search(line) and not start_apart:
                log.replace(folder / "deck_symmetric.log")
                return simulate(setting, title, runs, environment, start_apart=True)
            raise CharError(f"{deck}: ngspice says {line.strip()!r}")
    return {run.name: read_waveform(folder / f"{run.name}.txt") for run in runs}


# measurements

def crossings(times, values, level):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before > 0 >= after:
            if before == after:
                continue
            share = before / (before - after)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), 1 if after > before else -1))
    return found


def first_crossing(times, values, level, direction, after):
    for moment, sense in crossings(times, values, level):
        if sense == direction and moment >= after:
            return moment
    return None


def value_at(times, values, moment):
    if moment <= times[0]:
        return values[0]
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            share = (moment - times[index - 1]) / span if span else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def integral(times, values, start, stop):
    """trapezoid area between start and stop, in units of value x ps"""
    if stop <= start:
        return 0.0
    points = [(start, value_at(times, values, start))]
    points += [(moment, value) for moment, value in zip(times, values) if start < moment < stop]
    points.append((stop, value_at(times, values, stop)))
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def mean(times, values, start, stop):
    return integral(times, values, start, stop) / (stop - start)


def edge_window(edge):
    ramp = edge.slew / (SLEW_HIGH - SLEW_LOW)
    return edge.time - ramp / 2, edge.time + ramp / 2


def stepped_area(times, values, start, middle, stop, quiet=20.0):
    """area of values between start and stop above a baseline that steps at middle from the
    quiet level before start to the one before stop"""
    before = mean(times, values, start - quiet, start)
    after = mean(times, values, stop - quiet, stop)
    return integral(times, values, start, stop) - before * (middle - start) - after * (stop - middle)


def input_time(wave, setting, edge):
    low, high = setting.levels[edge.pin]
    start, stop = edge_window(edge)
    moment = first_crossing(wave.time, wave[VOLTAGE[edge.pin]], (low + high) / 2, 1 if edge.value else -1,
                            start - 1.0)
    if moment is None or moment > stop + 1.0:
        raise CharError(f"{edge.pin} does not switch at {edge.time} ps")
    return moment


def settles(wave, rails, output, value, stop):
    """the output ends past the far slew threshold towards value and at rest; whether it reaches
    its level is the logic check's to judge"""
    low, high = rails
    swing = high - low
    trace = wave[VOLTAGE[output]]
    end = value_at(wave.time, trace, stop)
    past = end >= low + SLEW_HIGH * swing if value else end <= low + SLEW_LOW * swing
    return past and abs(end - value_at(wave.time, trace, stop - REST_PS)) <= GLITCH * swing


def output_edge(wave, rails, output, value, after, stop):
    """50 % time and 20-80 % slew of an output edge towards value, on the swing from where the
    output stood at after to where it ends at stop"""
    trace = wave[VOLTAGE[output]]
    first, last = value_at(wave.time, trace, after), value_at(wave.time, trace, stop)
    swing = last - first
    direction = 1 if value else -1
    if swing * direction < (rails[1] - rails[0]) / 2:
        raise CharError(f"{output} does not switch after {after:.1f} ps")
    middle = first_crossing(wave.time, trace, first + swing / 2, direction, after)
    start = first_crossing(wave.time, trace, first + SLEW_LOW * swing, direction, after)
    end = first_crossing(wave.time, trace, first + SLEW_HIGH * swing, direction, after)
    if middle is None or start is None or end is None or not start <= middle <= end:
        raise CharError(f"{output} switches in steps after {after:.1f} ps")
    return middle, end - start


def measure_delay(wave, setting, run, edge, output, value):
    start, _ = edge_window(edge)
    moment = input_time(wave, setting, edge)
    if not settles(wave, setting.rails, output, value, run.stop):
        raise CharError(f"{output} does not settle to {value} in {run.name}")
    middle, slew = output_edge(wave, setting.rails, output, value, start, run.stop)
    # energy drawn beyond the end state's static current, from just before the edge to the end of the run
    current = wave["i(vmeas_vee)"]
    static = mean(wave.time, current, run.stop - 20.0, run.stop)
    charge = integral(wave.time, current, start - 50.0, run.stop) - static * (run.stop - start + 50.0)
    return middle - moment, slew, setting.corner.vdd * charge * 1e-12 * 1e15


def retreat(times, values, start, direction):
    """largest move back against direction after start, from the furthest point reached so far"""
    furthest = None
    worst = 0.0
    for moment, value in zip(times, values):
        if moment < start:
            continue
        level = value * direction
        furthest = level if furthest is None else max(furthest, level)
        worst = max(worst, furthest - level)
    return worst


def excursion(times, values, start, stay, direction):
    """furthest move from stay against direction after start"""
    return max([0.0] + [(stay - value) * direction for moment, value in zip(times, values) if moment >= start])


def judge(test, reference, rails, stored, switches, events, starts):
    """whether the cell stores as in the reference run: both outputs end at the stored value; when
    the cell switches, Q is judged single-ended at 50 % of its own levels, as the arcs check measures
    a delay: its delay from its event pushed out under 1 % and no bounce 1 % of the swing beyond the
    reference; held outputs each move under 1 % of the swing beyond the reference"""
    low, high = rails
    swing = high - low
    stop = test.time[-1]
    for output, value in (("Q", stored), ("Q_N", 1 - stored)):
        if not settles(test, rails, output, value, stop):
            return False, f"{output} does not end at {value}"
    direction = 1 if stored else -1
    if switches:
        try:
            kept_moment = output_edge(reference, rails, "Q", stored, starts[1], reference.time[-1])[0]
        except CharError as error:
            raise CharError(f"in the reference run {error}")
        try:
            moment = output_edge(test, rails, "Q", stored, starts[0], stop)[0]
        except CharError as error:
            return False, str(error)
        delay, kept_delay = moment - events[0], kept_moment - events[1]
        if kept_delay <= 0:
            raise CharError("Q switches ahead of its event in the reference run")
        if delay > kept_delay * (1 + PUSH_OUT):
            return False, f"pushed out {100 * (delay / kept_delay - 1):.2f} %"
        bounce = retreat(test.time, test[VOLTAGE["Q"]], moment, direction)
        kept_bounce = retreat(reference.time, reference[VOLTAGE["Q"]], kept_moment, direction)
        if bounce - kept_bounce > GLITCH * swing:
            return False, f"Q bounces {1000 * bounce:.1f} mV"
        return True, "stores"
    for output, value in (("Q", stored), ("Q_N", 1 - stored)):
        sense = 1 if value else -1
        rail = high if value else low
        moved = excursion(test.time, test[VOLTAGE[output]], starts[0], rail, sense)
        kept_moved = excursion(reference.time, reference[VOLTAGE[output]], starts[1], rail, sense)
        if moved - kept_moved > GLITCH * swing:
            return False, f"{output} glitches {1000 * moved:.1f} mV"
    return True, "stores"


def least_passing(passes, low, high, steps):
    """least offset in [low, high] at which passes holds, by bisection; high must pass and low fail"""
    if not passes(high):
        raise CharError(f"fails even at {high:g} ps")
    if passes(low):
        raise CharError(f"passes already at {low:g} ps")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


# tasks

def walk_task(setting, environment):
    run, edges = walk_run(is_flop(setting.cell))
    wave = simulate(setting, "walk", [run], environment)["walk"]
    return walk_figures(wave, setting, edges, run.steps)


def walk_figures(wave, setting, edges, steps):
    """each input's charge over swing, averaged over the level of the other input, and the static
    power, overall and by CK and D"""
    charge = {pin: {} for pin in list(INPUTS) + list(INPUTS.values())}
    state = {"D": 0, "CK": 1}
    static = {}
    for index, edge in enumerate(edges):
        start, _ = edge_window(edge)
        moment = input_time(wave, setting, edge)
        stop = (edges[index + 1].time if index + 1 < len(edges) else wave.time[-1]) - 40.0
        other = state["CK" if edge.pin == "D" else "D"]
        for pin in (edge.pin, INPUTS[edge.pin]):
            low, high = setting.levels[pin]
            area = stepped_area(wave.time, wave[CURRENT[pin]], start - 10.0, moment, stop)
            charge[pin].setdefault(other, []).append(abs(area) * 1e-12 / (high - low) * 1e15)
        key = ("CK" if state["CK"] else "!CK") + " & " + ("D" if state["D"] else "!D")
        static.setdefault(key, []).append(mean(wave.time, wave["i(vmeas_vee)"], start - 30.0, start - 10.0))
        state[edge.pin] = edge.value
    for pin, values in charge.items():
        if not values:
            raise CharError(f"the walk never moves {pin}")
    samples = [value for values in static.values() for value in values]
    if not samples or min(samples) <= 0:
        raise CharError("the cell draws no current from VEE")
    power = setting.corner.vdd * 1e6
    # a pair that steers a tail takes the charge of its transistors' stored base charge as well,
    # so an input looks up to half again larger while the other input lets it steer
    capacitance = {pin: sum(sum(values) / len(values) for values in groups.values()) / len(groups)
                   for pin, groups in charge.items()}
    if not steps:
        raise CharError("the walk never steps VBT")
    bias = []
    for index, step in enumerate(steps):
        start, _ = edge_window(step)
        stop = (steps[index + 1].time if index + 1 < len(steps) else wave.time[-1]) - 40.0
        area = stepped_area(wave.time, wave["i(vstep_vbt)"], start - 10.0, step.time, stop)
        bias.append(abs(area) * 1e-12 / BIAS_STEP_V * 1e15)
    capacitance["VBT"] = sum(bias) / len(bias)
    return {"capacitance": capacitance,
            "leakage": power * sum(samples) / len(samples),
            "states": {key: power * sum(values) / len(values) for key, values in static.items()}}


def halfway(shared, alone):
    # the other output's load moves a delay by up to 2 ps at the largest load: the table takes
    # the middle of its two bounds, the same load as this output and none
    return tuple((a + b) / 2 for a, b in zip(shared, alone))


def delay_task(setting, environment, related, new, loads):
    """both outputs' tables for one related pin and edge: a run with the same load on both outputs
    serves both, and each output has a run of its own with the other unloaded"""
    flop = is_flop(setting.cell)
    runs, edges = [], {}
    for slew_index, slew in enumerate(SLEWS_PS):
        for load_index, load in enumerate(loads):
            for name, output, shared in ((f"s{slew_index}l{load_index}shared", "Q", True),
                                         (f"s{slew_index}l{load_index}alone_q", "Q", False),
                                         (f"s{slew_index}l{load_index}alone_q_n", "Q_N", False)):
                run, edge = delay_run(name, flop, related, new, slew, output, load, shared)
                runs.append(run)
                edges[name] = (run, edge)
    title = f"delay_{related}_{'rise' if new else 'fall'}"
    waves = simulate(setting, title, runs, environment)
    tables = {}
    for output in OUTPUTS:
        value = new if output == "Q" else 1 - new
        suffix = output.lower()
        table = {}
        for name in (f"s{s}l{l}{kind}" for s in range(len(SLEWS_PS)) for l in range(len(loads))
                     for kind in ("shared", f"alone_{suffix}")):
            run, edge = edges[name]
            try:
                table[name] = measure_delay(waves[name], setting, run, edge, output, value)
            except CharError as error:
                raise CharError(f"{title} {name} {output}: {error}")
        grid = [[halfway(table[f"s{s}l{l}shared"], table[f"s{s}l{l}alone_{suffix}"]) for l in range(len(loads))]
                for s in range(len(SLEWS_PS))]
        tables[output] = {"delay": [[cell[0] for cell in row] for row in grid],
                          "slew": [[cell[1] for cell in row] for row in grid],
                          "energy": [[cell[2] for cell in row] for row in grid], "value": value}
    return tables


def constraint_task(setting, environment, check, new, clock_index, data_index):
    flop = is_flop(setting.cell)
    clock_slew, data_slew = CONSTRAINT_SLEWS_PS[clock_index], CONSTRAINT_SLEWS_PS[data_index]
    title = f"{check}_{'rise' if new else 'fall'}_c{clock_index}d{data_index}"
    # setup stores the new value; hold keeps the one from before D moves
    stored = new if check == "setup" else 1 - new
    switches = flop or check == "setup"
    # a latch's setup pushes out the D to Q delay, everything else the CK to Q delay
    timed_by_data = check == "setup" and not flop

    def trial(name, offset):
        run, store, data = constraint_run(name, flop, check, new, clock_slew, data_slew, offset)
        wave = simulate(setting, f"{title}/{name}", [run], environment)[name]
        event = input_time(wave, setting, data if timed_by_data else store)
        start = edge_window(store)[0] if not switches else min(edge_window(store)[0], edge_window(data)[0])
        return wave, event, start

    kept, kept_event, kept_start = trial("reference", REFERENCE_OFFSET_PS)
    steps = iter(range(SEARCH_STEPS + 2))

    def passes(offset):
        wave, event, start = trial(f"step{next(steps)}", offset)
        return judge(wave, kept, setting.rails, stored, switches, (event, kept_event), (start, kept_start))[0]

    try:
        return least_passing(passes, SEARCH_LOW_PS, SEARCH_HIGH_PS, SEARCH_STEPS)
    except CharError as error:
        raise CharError(f"{title}: {error}")


# liberty

def numbers(values, digits):
    return ", ".join(f"{value:.{digits}f}" for value in values)


def table(kind, template, rows, digits, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{"]
    body = [f'"{numbers(row, digits)}"' for row in rows]
    joint = ", \\\n" + pad + " " * 10
    lines.append(f"{pad}  values ({joint.join(body)}) ;")
    lines.append(f"{pad}}}")
    return lines


def template_lines(kind, name, variables, indices):
    lines = [f"  {kind} ({name}) {{"]
    for number, variable in enumerate(variables, 1):
        lines.append(f"    variable_{number} : {variable} ;")
    for number, index in enumerate(indices, 1):
        lines.append(f'    index_{number} ("{numbers(index, 3)}") ;')
    return lines + ["  }"]


def timing_lines(related, sense, kind, tables, template, energy_template):
    lines = ["      timing () {", f'        related_pin : "{related}" ;']
    if kind:
        lines.append(f"        timing_type : {kind} ;")
    if sense:
        lines.append(f"        timing_sense : {sense} ;")
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += table(name, template, tables[name], 2, 8)
    lines.append("      }")
    lines += ["      internal_power () {", f'        related_pin : "{related}" ;']
    lines += table("rise_power", energy_template, tables["rise_power"], 4, 8)
    lines += table("fall_power", energy_template, tables["fall_power"], 4, 8)
    return lines + ["      }"]


def arc_tables(delays, related, output):
    rising = 1 if output == "Q" else 0
    rise, fall = delays[(related, rising, output)], delays[(related, 1 - rising, output)]
    return {"cell_rise": rise["delay"], "rise_transition": rise["slew"], "rise_power": rise["energy"],
            "cell_fall": fall["delay"], "fall_transition": fall["slew"], "fall_power": fall["energy"]}


def cell_lines(cell, result, area, load):
    flop = is_flop(cell)
    drive = drive_of(cell)
    template, energy_template = f"delay_{drive}", f"energy_{drive}"
    walk = result["walk"]
    lines = [f"  cell ({cell}) {{", f"    area : {area:.4f} ;", f"    cell_leakage_power : {walk['leakage']:.2f} ;"]
    for state, value in sorted(walk["states"].items()):
        lines += ["    leakage_power () {", f'      when : "{state}" ;', f"      value : {value:.2f} ;", "    }"]
    lines += ["    pg_pin (GND) {", "      voltage_name : GND ;", "      pg_type : primary_power ;", "    }",
              "    pg_pin (VEE) {", "      voltage_name : VEE ;", "      pg_type : primary_ground ;", "    }"]
    if flop:
        lines += ["    ff (IQ, IQN) {", '      clocked_on : "CK" ;', '      next_state : "D" ;', "    }"]
    else:
        lines += ["    latch (IQ, IQN) {", '      enable : "CK" ;', '      data_in : "D" ;', "    }"]
    edge = "rising" if flop else "falling"
    for pin in ("D", "D_N", "CK", "CK_N"):
        lines += [f"    pin ({pin}) {{", "      direction : input ;", "      related_power_pin : GND ;",
                  "      related_ground_pin : VEE ;", f"      capacitance : {walk['capacitance'][pin]:.3f} ;"]
        if pin == "CK":
            lines.append("      clock : true ;")
        if pin == "D":
            for check in ("setup", "hold"):
                lines += ["      timing () {", '        related_pin : "CK" ;',
                          f"        timing_type : {check}_{edge} ;"]
                lines += table("rise_constraint", "constraint", result["constraints"][(check, 1)], 2, 8)
                lines += table("fall_constraint", "constraint", result["constraints"][(check, 0)], 2, 8)
                lines.append("      }")
        lines.append("    }")
    lines += ["    pin (VBT) {", "      direction : input ;", f"      capacitance : {walk['capacitance']['VBT']:.3f} ;",
              "    }"]
    for output in OUTPUTS:
        lines += [f"    pin ({output}) {{", "      direction : output ;",
                  f'      function : "{"IQ" if output == "Q" else "IQN"}" ;', "      related_power_pin : GND ;",
                  "      related_ground_pin : VEE ;", f"      max_capacitance : {load:.3f} ;"]
        if not flop:
            sense = "positive_unate" if output == "Q" else "negative_unate"
            lines += timing_lines("D", sense, None, arc_tables(result["delays"], "D", output), template,
                                  energy_template)
        lines += timing_lines("CK", None, "rising_edge", arc_tables(result["delays"], "CK", output), template,
                              energy_template)
        lines.append("    }")
    return lines + ["  }"]


def liberty_text(corner, cells, results, areas, loads):
    lines = ["/* generated by char/characterise.py, do not edit */", f"library (gleam_{corner.name}) {{",
             "  delay_model : table_lookup ;", '  time_unit : "1ps" ;', '  voltage_unit : "1V" ;',
             '  current_unit : "1mA" ;', '  pulling_resistance_unit : "1kohm" ;', '  leakage_power_unit : "1uW" ;',
             "  capacitive_load_unit (1, ff) ;", "  nom_process : 1 ;", f"  nom_voltage : {corner.vdd:g} ;",
             f"  nom_temperature : {corner.temp:g} ;", "  voltage_map (GND, 0) ;",
             f"  voltage_map (VEE, {-corner.vdd:g}) ;", f"  operating_conditions ({corner.name}) {{",
             "    process : 1 ;", f"    voltage : {corner.vdd:g} ;", f"    temperature : {corner.temp:g} ;", "  }",
             f"  default_operating_conditions : {corner.name} ;"]
    for direction in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{direction} : 50 ;", f"  output_threshold_pct_{direction} : 50 ;",
                  f"  slew_lower_threshold_pct_{direction} : {100 * SLEW_LOW:g} ;",
                  f"  slew_upper_threshold_pct_{direction} : {100 * SLEW_HIGH:g} ;"]
    lines.append("  slew_derate_from_library : 1 ;")
    for drive in sorted(loads):
        lines += template_lines("lu_table_template", f"delay_{drive}",
                                ["input_net_transition", "total_output_net_capacitance"], [SLEWS_PS, loads[drive]])
        lines += template_lines("power_lut_template", f"energy_{drive}",
                                ["input_transition_time", "total_output_net_capacitance"], [SLEWS_PS, loads[drive]])
    lines += template_lines("lu_table_template", "constraint", ["related_pin_transition", "constrained_pin_transition"],
                            [CONSTRAINT_SLEWS_PS, CONSTRAINT_SLEWS_PS])
    for cell in cells:
        lines += cell_lines(cell, results[cell], areas[cell], loads[drive_of(cell)][-1])
    return "\n".join(lines + ["}"]) + "\n"


# run

def load_axis(largest):
    # whole femtofarads at the top, so the stated load is on the axis
    top = float(int(largest) + (0 if largest == int(largest) else 1))
    return [round(share * top, 3) for share in LOAD_SHARES]


class Pool:
    def __init__(self, jobs):
        self.executor = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
        self.failures = {}

    def run(self, tasks):
        """tasks maps a key (cell, corner, what) to a callable; returns the results that came back"""
        futures = {self.executor.submit(task): key for key, task in tasks.items()}
        results = {}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
            except CharError as error:
                self.failures.setdefault(f"{key[0]}/{key[1]}", []).append(f"{key[2]}: {error}")
            except Exception as error:
                self.failures.setdefault(f"{key[0]}/{key[1]}", []).append(
                    f"{key[2]}: {type(error).__name__}: {error}")
        return results


def characterise(project, corner_names, cells, jobs, work, netlists, kit_root):
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(work / "spice"))
    write_spiceinit(kit_root, work / "spice")
    drives = sorted({drive_of(cell) for cell in cells})
    flops = {drive: f"cml_dff_dup_{drive}" for drive in drives}
    pool = Pool(jobs)
    settings = {}
    for name in corner_names:
        corner = project.corners[name]
        levels = corner_levels(project, corner)
        models = model_lines(kit_root, corner)
        for cell in sorted(set(cells) | set(flops.values())):
            folder = work / name / cell
            shutil.rmtree(folder, ignore_errors=True)
            settings[(cell, name)] = Setting(cell, corner, netlists / f"{cell}.spice", levels,
                                             output_rails(levels["Q"]), project.fixture, models, folder,
                                             [netlists / f"{other}.spice" for other in project.fixture_cells])

    walks = pool.run({(cell, name, "walk"): (lambda s=setting: walk_task(s, environment))
                      for (cell, name), setting in settings.items()})
    loads = {}
    for name in corner_names:
        for drive, flop in flops.items():
            if (flop, name, "walk") in walks:
                loads[(name, drive)] = load_axis(walks[(flop, name, "walk")]["capacitance"]["D"] + ROUTE_LOAD_FF[drive])

    tasks = {}
    for name in corner_names:
        for cell in cells:
            setting = settings[(cell, name)]
            axis = loads.get((name, drive_of(cell)))
            if axis is None:
                pool.failures.setdefault(f"{cell}/{name}", []).append(
                    f"no load axis: {flops[drive_of(cell)]} did not characterise")
                continue
            related_pins = ["CK"] if is_flop(cell) else ["D", "CK"]
            for related in related_pins:
                for new in (1, 0):
                    tasks[(cell, name, ("delay", related, new))] = (
                        lambda s=setting, r=related, n=new, a=axis: delay_task(s, environment, r, n, a))
            for check in ("setup", "hold"):
                for new in (1, 0):
                    for clock_index in range(len(CONSTRAINT_SLEWS_PS)):
                        for data_index in range(len(CONSTRAINT_SLEWS_PS)):
                            tasks[(cell, name, ("constraint", check, new, clock_index, data_index))] = (
                                lambda s=setting, c=check, n=new, i=clock_index, j=data_index:
                                constraint_task(s, environment, c, n, i, j))
    measured = pool.run(tasks)
    pool.executor.shutdown()

    results = {}
    for name in corner_names:
        for cell in cells:
            if f"{cell}/{name}" in pool.failures or (cell, name, "walk") not in walks:
                continue
            delays = {key[2][1:] + (output,): table for key, value in measured.items()
                      if key[:2] == (cell, name) and key[2][0] == "delay" for output, table in value.items()}
            constraints = {}
            for check in ("setup", "hold"):
                for new in (1, 0):
                    constraints[(check, new)] = [[measured[(cell, name, ("constraint", check, new, i, j))]
                                                  for j in range(len(CONSTRAINT_SLEWS_PS))]
                                                 for i in range(len(CONSTRAINT_SLEWS_PS))]
            results[(cell, name)] = {"walk": walks[(cell, name, "walk")], "delays": delays,
                                     "constraints": constraints}
    return results, {name: {drive: loads[(name, drive)] for drive in drives if (name, drive) in loads}
                     for name in corner_names}, pool.failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty of the CML cells from ngspice on their extracted netlists")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--cells", nargs="+", help="default: every cell of [library] cells")
    parser.add_argument("--out", default="lib")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--config", default="signoff/gleam.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", default="build/char")
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    try:
        if arguments.jobs < 1:
            raise CharError("--jobs must be at least 1")
        project = load_project(ROOT / arguments.config)
        cells = arguments.cells or project.cells
        for cell in cells:
            if cell not in project.cells:
                raise CharError(f"{cell} is not in [library] cells of {arguments.config}")
        for name in arguments.corners:
            if name not in project.corners:
                raise CharError(f"no corner {name} in {arguments.config}")
        if not os.environ.get("PDK_ROOT"):
            raise CharError("PDK_ROOT is not set: the kit comes from the environment")
        pdk_root = Path(os.environ["PDK_ROOT"])
        kit_root = pdk_root / project.kit
        if not kit_root.is_dir():
            raise CharError(f"kit {project.kit} is not under {pdk_root}")
        netlists = ROOT / arguments.netlists
        drives = {drive_of(cell) for cell in cells}
        areas = {}
        for cell in sorted(set(cells) | {f"cml_dff_dup_{drive}" for drive in drives}):
            check_netlist(netlists / f"{cell}.spice", cell, ROOT / "build" / "gds" / f"{cell}.gds")
            areas[cell] = lef_area(ROOT / "lef" / f"{cell}.lef")
        results, loads, failures = characterise(project, arguments.corners, cells, arguments.jobs,
                                                ROOT / arguments.work, netlists, kit_root)
    except CharError as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    if failures:
        for key in sorted(failures):
            for message in failures[key]:
                print(f"characterise.py: FAIL {key}: {message}", file=sys.stderr)
        print(f"characterise.py: {len(failures)} cell and corner pairs failed, no Liberty written", file=sys.stderr)
        return 1
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    umask = os.umask(0)
    os.umask(umask)
    written = []
    for name in arguments.corners:
        corner = project.corners[name]
        text = liberty_text(corner, cells, {cell: results[(cell, name)] for cell in cells}, areas, loads[name])
        handle, temporary = tempfile.mkstemp(prefix=f".gleam_{name}.", suffix=".lib", dir=out)
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o666 & ~umask)
        written.append((Path(temporary), out / f"gleam_{name}.lib"))
    for temporary, final in written:
        os.replace(temporary, final)
        print(f"wrote {final.relative_to(ROOT) if final.is_relative_to(ROOT) else final}")
    print(f"characterised {len(cells)} cells at {' '.join(arguments.corners)} in {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
