#!/usr/bin/env python3
# doc/datasheet.py --spec build/signoff/gleam/spec --lef lef --kit build/kit/kit_cells.csv
#                  --second build/doc/toggle_second.txt --run "TEXT" --out doc/datasheet.rst
import argparse
import csv
import json
import os
import re
import sys

VARIANTS = ["cml_lat_nx1_i0p5", "cml_lat_nx1_i1p5", "cml_lat_dup_nx1_i0p5", "cml_lat_dup_nx1_i1p5",
            "cml_dff_dup_nx1_i0p5", "cml_dff_dup_nx1_i1p5"]
CORNERS = ["tt", "ss", "ff"]
EXTREMES = [("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125)]
NOMINAL_MA = {"i0p5": 0.5, "i1p5": 1.5}
RL_OHM = {"i0p5": 600.0, "i1p5": 200.0}
VDD = {"tt": 3.3, "ss": 3.135, "ff": 3.465}
KIT = {"cml_lat": "sg13g2_dlhq_1", "cml_lat_dup": "sg13g2_dlhq_1", "cml_dff_dup": "sg13g2_dfrbpq_1"}
HAND_TOLERANCE = 0.10
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def fail(message):
    sys.exit(f"datasheet.py: {message}")


def figures(folder):
    # every "name = value" line a bench printed in one run folder
    found = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = LINE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    if not found:
        fail(f"{folder} holds no figures")
    return found


# spec/values.csv holds each figure but not the variant that printed it, so each
# variant's figures are read from the "name = value" lines of the run logs
class Runs:
    def __init__(self, spec):
        self.spec = spec
        self.cache = {}

    def get(self, bench, corner, at=""):
        folder = os.path.join(self.spec, bench, corner + (f"_{at}" if at else ""))
        if folder not in self.cache:
            if not os.path.isdir(folder):
                fail(f"no run folder {folder}")
            self.cache[folder] = figures(folder)
        return self.cache[folder]

    def value(self, bench, corner, name, at=""):
        found = self.get(bench, corner, at)
        if name not in found:
            fail(f"{bench} at {corner} {at} printed no {name}")
        return found[name]


def agree(measured, hand, tolerance=HAND_TOLERANCE):
    # a measured figure within a relative tolerance of its hand calculation
    if hand == 0:
        return False
    return abs(measured - hand) <= tolerance * abs(hand)


def check_toggle(found_rate, second):
    # the second transient toggles at the found rate and not one step above
    for name in ("second_ghz_at", "second_toggles_at", "second_toggles_above", "second_swing_at",
                 "second_swing_above", "second_ghz_above"):
        if name not in second:
            raise ValueError(f"the second transient printed no {name}")
    if abs(second["second_ghz_at"] - found_rate) > 1e-6 * max(1.0, found_rate):
        raise ValueError(f"the second transient ran at {second['second_ghz_at']} GHz, the search found {found_rate}")
    if second["second_toggles_at"] != 1:
        raise ValueError(f"the second transient does not toggle at the found {found_rate} GHz")
    if second["second_toggles_above"] != 0:
        raise ValueError(f"the second transient toggles one step above, at {second['second_ghz_above']} GHz")


def read_figures(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if not match:
                raise ValueError(f"{path}: unread line {line.strip()!r}")
            found[match.group(1)] = float(match.group(2))
    return found


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def drive_of(variant):
    return variant.rsplit("_", 1)[1]


def cell_of(variant):
    return variant.rsplit("_nx", 1)[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", required=True)
    parser.add_argument("--lef", required=True)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--second", required=True)
    parser.add_argument("--bias-second", required=True)
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    runs = Runs(args.spec)

    try:
        with open(os.path.join(args.spec, "table.md")) as handle:
            summary = [line.strip() for line in handle if line.startswith("|")][2:]
        with open(args.kit, newline="") as handle:
            kit = {row["cell"]: row for row in csv.DictReader(handle)}
        areas = {}
        for variant in VARIANTS:
            with open(os.path.join(args.lef, f"{variant}.lef")) as handle:
                size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", handle.read(), re.M)
            if not size:
                raise ValueError(f"{variant}.lef has no SIZE")
            areas[variant] = (float(size.group(1)), float(size.group(2)))
        second = read_figures(args.second)
        with open(args.bias_second) as handle:
            bias_second = handle.read().strip()
        if not re.search(r" pass at a limit of ", bias_second) or "\n" in bias_second:
            raise ValueError(f"{args.bias_second} holds no passing VBT comparison")
    except (OSError, ValueError, KeyError) as error:
        fail(str(error))
    if not summary:
        fail("table.md holds no rows")

    out = [
        ".. generated by doc/datasheet.py from the spec check of signoff run signoff/gleam.toml; do not edit",
        "",
        "Datasheet",
        "=========",
        "",
        "The cells are current-mode latches and flip-flops between GND (0 V) and VEE, with data",
        "at L1 (GND to GND - 0.30 V) and clocks at L2, one Vbe lower. Every tail takes its",
        "current from VBT. Each figure below comes from the spec check of",
        f"``signoff run signoff/gleam.toml`` {args.run}, on the netlists extracted from the",
        "layout. In the benches of the latches and flip-flops VBT comes from the stand-in",
        "reference of the logic check, an unbuffered 0.5 mA replica, one for each cell; cml_bias,",
        "which drives VBT in a block, is judged by a bench of its own (Tail bias, below).",
        "",
        "Each output is loaded by one cml_dff_dup input of its own drive and a route load of",
        "10 fF at 0.5 mA or 50 fF at 1.5 mA. This is the largest load the swing rows are",
        "stated for.",
        "",
        "Corners",
        "-------",
        "",
    ]
    out += table(["Corner", "Models", "VEE (V)", "Temperature (C)"],
                 [["tt", "typical", "-3.300", "27, and -40 and 125 for headroom"],
                  ["ss", "slow, resistors and capacitors worst case", "-3.135", "125, and -40 for headroom"],
                  ["ff", "fast, resistors and capacitors best case", "-3.465", "-40, and 125 for headroom"]])

    out += ["Specification", "-------------", "",
            "Binding rows gate the sign-off and stretch rows gate nothing. Worst is the worst value",
            "over every variant, corner and condition, and Where names the run it came from.", ""]
    rows = []
    for line in summary:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != 8:
            fail(f"table.md row has {len(cells)} fields: {line}")
        row, limit, worst, unit, where, least, greatest, status = cells
        rows.append([row, limit + (f" {unit}" if unit else ""), worst, where, status])
    out += table(["Row", "Limit", "Worst", "Where", "Status"], rows)

    out += ["Swing", "-----", "",
            "Single-ended swing of Q and Q_N (the smaller) with data alternating, in V, from",
            "``benches/swing.sp`` in the runs ``spec/swing/CORNER_rate_RATE``. Each cell is in",
            "clocked use: a latch is the slave of a master-slave pair of its variant, and each",
            "output drives the D input of a clocked cml_dff_dup. The levels are read 2 ps before",
            "the rising clock edges, at which that load stores.", ""]
    rows = []
    for variant in VARIANTS:
        row = [variant]
        for corner in CORNERS:
            for rate in (2, 4, 6):
                found = runs.get("swing", corner, f"rate_{rate}")
                row.append(f"{min(found[f'swing_{variant}_q'], found[f'swing_{variant}_q_n']):.3f}")
        rows.append(row)
    out += table(["Variant"] + [f"{c} {r} Gbit/s" for c in CORNERS for r in (2, 4, 6)], rows)

    out += ["Tails and power", "---------------", "",
            "Tail current is each tail's collector current (the least of the cell's tails), power the",
            "cell's supply current times VEE, both at the corner's own temperature, from",
            "``benches/headroom.sp`` in the runs ``spec/headroom/CORNER``.", ""]
    rows = []
    for variant in VARIANTS:
        row = [variant]
        for corner in CORNERS:
            found = runs.get("headroom", corner)
            ratios = [v for k, v in found.items() if k.startswith(f"tail_ratio_{variant}_")]
            if not ratios:
                fail(f"headroom at {corner} printed no tail of {variant}")
            row.append(f"{min(ratios) * NOMINAL_MA[drive_of(variant)]:.3f}")
            row.append(f"{runs.value('headroom', corner, f'power_mw_{variant}'):.2f}")
        rows.append(row)
    out += table(["Variant"] + [f"{c} {what}" for c in CORNERS for what in ("tail (mA)", "power (mW)")], rows)

    out += ["Tail bias", "---------", "",
            "cml_bias_nx1_i0p5 is stated for a fanout of nine 1.5 mA tails beside one 0.5 mA tail.",
            "Its bench holds a cml_lat of each drive and eight more 1.5 mA tails on one cml_bias;",
            "fanout 1 is the two latches alone. VBT is above VEE in V, the tail currents are each",
            "latch's supply current over its nominal Itail, the swing is static, in V, and start-up",
            "is the time until VBT stays within 1 % after a 1 ns ramp of every supply. From",
            "``benches/bias.sp`` in the runs ``spec/bias/CORNER_temp_T``.", ""]
    rows = []
    for corner in CORNERS:
        for temp in (-40, 125):
            found = runs.get("bias", corner, f"temp_{temp}")
            names = ["vbt", "vbt_f9", "tail05_f1", "tail15_f1", "tail05_f9", "tail15_f9", "swing05_f9", "swing15_f9",
                     "ibias_ma", "start_ns"]
            for name in names:
                if name not in found:
                    fail(f"bias at {corner} temp_{temp} printed no {name}")
            rows.append([f"{corner} {temp} C", f"{found['vbt']:.4f} / {found['vbt_f9']:.4f}",
                         f"{found['tail05_f1']:.3f} / {found['tail05_f9']:.3f}",
                         f"{found['tail15_f1']:.3f} / {found['tail15_f9']:.3f}",
                         f"{found['swing05_f9']:.3f} / {found['swing15_f9']:.3f}",
                         f"{found['ibias_ma']:.2f}", f"{found['start_ns']:.2f}"])
    out += table(["Corner", "VBT fanout 1 / 9", "0.5 mA tail 1 / 9", "1.5 mA tail 1 / 9", "Swing 0.5 / 1.5 mA",
                  "Own current (mA)", "Start-up (ns)"], rows)

    out += ["Timing", "------", "",
            "CK-to-Q delay at the 50 % differential crossing, and the highest clock at which a",
            "divide-by-2 of the cell still swings 0.27 V, from ``benches/delay.sp`` and",
            "``benches/toggle.sp`` in the runs ``spec/delay/CORNER`` and ``spec/toggle/CORNER``.",
            "A latch's toggle rate is that of two latches as master and slave. The search takes",
            "7 bisection steps between 2 and 40 GHz, so the rate found lies within 0.3 GHz below",
            "the highest passing clock.",
            "",
            "Clock and data edges are characterised up to 70 ps (20 to 80 %), the largest",
            "slew of the Liberty tables. With slower clock edges a flip-flop can pass a new bit on",
            "the falling edge, so the clock must stay within that slew.", ""]
    rows = []
    for variant in VARIANTS:
        row = [variant]
        for corner in CORNERS:
            row.append(f"{runs.value('delay', corner, f'ck_q_ps_{variant}'):.1f}")
            rate = runs.value("toggle", corner, f"toggle_ghz_{variant}")
            if rate > 0:
                row.append(f"{rate:.2f}")
            else:
                swing = runs.value("toggle", corner, f"toggle_swing_above_{variant}")
                row.append(f"below 2 ({swing:.3f} V at 2 GHz)")
        rows.append(row)
    out += table(["Variant"] + [f"{c} {what}" for c in CORNERS for what in ("CK-Q (ps)", "toggle (GHz)")], rows)

    out += ["Headroom", "--------", "",
            "Largest static Vce and forward Vbc of each level's npn13G2 over four input states, in V,",
            "at the lowest and highest supply and both temperature ends. The data level holds the",
            "pass and storage pairs, the clock level the clock pairs and the tail level the tails.",
            "No npn13G2 may exceed 1.6 V Vce or 0.40 V forward Vbc. From ``benches/headroom.sp``",
            "in the runs ``spec/headroom/CORNER_temp_T``.", ""]
    rows = []
    for variant in VARIANTS:
        for level in ("data", "clock", "tail"):
            row = [variant, level]
            for corner, temp in EXTREMES:
                at = f"temp_{temp}"
                vce = runs.value("headroom", corner, f"vce_{level}_{variant}", at)
                vbc = runs.value("headroom", corner, f"vbc_{level}_{variant}", at)
                row.append(f"{vce:.3f} / {vbc:.3f}")
            rows.append(row)
    out += table(["Variant", "Level"] + [f"{c} {t} C Vce / Vbc" for c, t in EXTREMES], rows)

    out += ["Self-heating", "------------", "",
            "Hottest junction from the HBT model's thermal node, in C, at each temperature end. The",
            "model is stated for -40 to 125 C. From the runs ``spec/headroom/CORNER_temp_T``.", ""]
    rows = []
    for variant in VARIANTS:
        rows.append([variant] + [f"{runs.value('headroom', c, f'junction_max_{variant}', f'temp_{t}'):.1f}"
                                 for c, t in EXTREMES])
    out += table(["Variant"] + [f"{c} {t} C" for c, t in EXTREMES], rows)

    out += ["Area and the kit's cells", "------------------------", "",
            "Area from the cell's LEF, delay and power from the runs at tt named above. The kit's figures are from its LEF and its typical Liberty",
            "(1.20 V, 25 C), clock-to-Q at 18.6 ps input slew and 1 fF load, the table point",
            "nearest 10 fF. A kit cell draws only leakage at rest, a CML cell its tails' current",
            "at every clock rate.", ""]
    rows = []
    for variant in VARIANTS:
        width, height = areas[variant]
        name = KIT[cell_of(variant)]
        rows.append([variant, f"{width:.2f} x {height:.2f}", f"{width * height:.1f}",
                     f"{runs.value('delay', 'tt', f'ck_q_ps_{variant}'):.1f}",
                     f"{runs.value('headroom', 'tt', f'power_mw_{variant}') * 1000:.0f} uW", name])
    for name in ("sg13g2_dlhq_1", "sg13g2_dfrbpq_1"):
        if name not in kit:
            fail(f"{args.kit} has no {name}")
        row = kit[name]
        delay = max(float(row["ck_q_rise_ps"]), float(row["ck_q_fall_ps"]))
        rows.append([name, f"{float(row['width_um']):.2f} x {float(row['height_um']):.2f}",
                     f"{float(row['area_um2']):.1f}", f"{delay:.1f}",
                     f"{float(row['leakage_nw']):.2f} nW leakage", "kit"])
    out += table(["Cell", "Size (um)", "Area (um2)", "CK-Q at tt (ps)", "Power at rest", "Compared with"], rows)

    # second opinions at one point each; the datasheet is not written when one differs
    lat = "cml_lat_nx1_i0p5"
    ratio = runs.value("headroom", "tt", f"tail_ratio_{lat}_q7")
    itail = ratio * NOMINAL_MA["i0p5"]
    power = runs.value("headroom", "tt", f"power_mw_{lat}")
    high = runs.value("headroom", "tt", f"level_high_{lat}")
    low = runs.value("headroom", "tt", f"level_low_{lat}")
    if not agree(power, itail * VDD["tt"]):
        fail(f"power of {lat} at tt: {power:.4f} mW measured, {itail * VDD['tt']:.4f} mW from Itail x VEE")
    if not agree(high - low, itail * RL_OHM["i0p5"] / 1000):
        fail(f"swing of {lat} at tt: {high - low:.4f} V measured, {itail * RL_OHM['i0p5'] / 1000:.4f} V from Itail x RL")
    dff = "cml_dff_dup_nx1_i0p5"
    rate = runs.value("toggle", "tt", f"toggle_ghz_{dff}")
    try:
        check_toggle(rate, second)
    except ValueError as error:
        fail(f"toggle rate of {dff} at tt: {error}")
    out += ["Second opinions", "---------------", "",
            "Each at one point, from the runs at tt (spec/headroom/tt and spec/toggle/tt); the",
            "datasheet is not written when a figure is more than 10 % off its hand calculation",
            "or the second transient disagrees.", "",
            f"Power of {lat}: one tail of {itail:.4f} mA (its collector current) from",
            f"{VDD['tt']:.3f} V gives {itail * VDD['tt']:.3f} mW, against {power:.3f} mW",
            "measured from the cell's own supply.",
            "",
            f"Swing of {lat}: {itail:.4f} mA through the 600 ohm load gives",
            f"{itail * RL_OHM['i0p5'] / 1000:.3f} V, against a static swing of {high - low:.3f} V",
            f"({high:.3f} V high, {low:.3f} V low).",
            "",
            f"Toggle rate of {dff}: the search found {rate:.3f} GHz. doc/toggle_second.py ran one",
            "divider of the cell alone on the same extracted netlist, at that rate and one search",
            f"step above ({second['second_ghz_above']:.3f} GHz), and read the outputs before each rising",
            f"clock crossing: {second['second_swing_at']:.4f} V at the found rate (toggles) and",
            f"{second['second_swing_above']:.4f} V one step above (below 0.27 V).",
            "",
            "VBT of cml_bias_nx1_i0p5 at tt and 27 C, by ``doc/vbt_second.py`` on the extracted cell",
            "against Vbe of one npn13G2 at 0.5 mA plus 0.5 mA through the 1000 ohm RE:",
            "",
            f"    {bias_second}",
            ""]

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write("\n".join(out).rstrip() + "\n")


if __name__ == "__main__":
    main()
