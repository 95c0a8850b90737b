#!/usr/bin/env python3
# doc/toggle_second.py --run build/signoff/gleam/spec/toggle/tt --variant cml_dff_dup_nx1_i0p5
#                      --out build/doc/toggle_second.txt
import argparse
import os
import re
import subprocess
import sys
import tempfile

SWING_MIN = 0.27
PERIODS_SETTLE = 16
PERIODS_JUDGE = 8
LOADS = {"i0p5": "10f", "i1p5": "50f"}
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def fail(message):
    sys.exit(f"toggle_second.py: {message}")


def header(run_folder):
    # the run deck's lines up to its cells: models, options, temperature, parameters
    deck = os.path.join(run_folder, "run.sp")
    cells = os.path.join(run_folder, "cells.spice")
    if not os.path.isfile(deck) or not os.path.isfile(cells):
        fail(f"{run_folder} holds no run.sp and cells.spice of a toggle run")
    lines = []
    with open(deck) as handle:
        for line in handle:
            if line.strip().lower() == ".include cells.spice":
                lines.append(f".include {os.path.abspath(cells)}")
                return lines
            lines.append(line.rstrip("\n"))
    fail(f"{deck} does not include cells.spice")


def rates(run_folder, variant):
    # the found rate and the one a step above, as the toggle bench printed them
    found = {}
    log = os.path.join(run_folder, "run.log")
    if not os.path.isfile(log):
        fail(f"{run_folder} holds no run.log")
    with open(log) as handle:
        for line in handle:
            match = LINE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    names = [f"toggle_ghz_{variant}", f"toggle_above_ghz_{variant}"]
    for name in names:
        if name not in found:
            fail(f"{log} holds no {name}")
    low, high = (found[name] for name in names)
    if not 0 < low < high:
        fail(f"{log}: the search left {low} and {high} GHz, no rate to check")
    return [low, high]


def deck(head, variant, rate):
    drive = variant.rsplit("_", 1)[1]
    if drive not in LOADS:
        fail(f"no stated load for the drive of {variant}")
    load = f"cml_dff_dup_nx1_{drive}"
    tck = 1e-9 / rate
    edge = min(15e-12, tck / 4)
    stop = (PERIODS_SETTLE + PERIODS_JUDGE) * tck + tck / 2
    start = stop - PERIODS_JUDGE * tck
    step = min(2e-12, tck / 40)
    body = f"""
.subckt reference vbt vee
Vswing nswing 0 -0.3
XRLREF 0 nswing vee rppd w=1u l=2.065u b=0
FREF 0 vbt Vswing 1
XQREF vbt vbt nref vee npn13G2 Nx=1
XREREF nref vee vee rppd w=1u l=3.62u b=0
.ends
Vee vee 0 dc {{-vdd}}
Vhigh ckhigh 0 dc {{-vbe}}
Vlow cklow 0 dc {{-0.3 - vbe}}
Vck ck 0 pulse({{-0.3 - vbe}} {{-vbe}} {tck / 2:.6e} {edge:.6e} {edge:.6e} {tck / 2 - edge:.6e} {tck:.6e})
Vckn ckn 0 pulse({{-vbe}} {{-0.3 - vbe}} {tck / 2:.6e} {edge:.6e} {edge:.6e} {tck / 2 - edge:.6e} {tck:.6e})
Xr vbt vee reference
X1 qn q ck ckn q qn vbt 0 vee {variant}
Xrl vbtl vee reference
Xl q qn cklow ckhigh lq lqn vbtl 0 vee {load}
Cq q 0 {LOADS[drive]}
Cqn qn 0 {LOADS[drive]}
.ic v(q)=0 v(qn)=-0.3
.tran {step:.6e} {stop:.6e} 0 {step:.6e}
.control
set num_threads=1
option method=gear
run
wrdata {{wave}} v(q) v(qn) v(ck) v(ckn)
.endc
.end
"""
    return "\n".join(["* toggle_second: " + variant + f" as a divide-by-2 at {rate} GHz"] + head[1:]) + body


def edges(times, clock):
    # times at which the differential clock rises through zero, by linear interpolation
    found = []
    for k in range(1, len(times)):
        if clock[k - 1] < 0 <= clock[k]:
            dt = times[k] - times[k - 1]
            found.append(times[k - 1] + dt * (0 - clock[k - 1]) / (clock[k] - clock[k - 1]))
    return found


def level(times, values, at):
    # the value at a time, by linear interpolation
    for k in range(1, len(times)):
        if times[k] >= at:
            span = times[k] - times[k - 1]
            part = 0 if span == 0 else (at - times[k - 1]) / span
            return values[k - 1] + part * (values[k] - values[k - 1])
    raise ValueError(f"no sample at {at:.4e} s")


def judge(times, q, qn, clock, edge):
    # Q and Q_N read just before each of the last PERIODS_JUDGE + 1 rising clock edges
    # (2 ps before the edge starts, half an edge time before its zero crossing), as the
    # toggle bench reads them but from the clock's own crossings. The swing is the least
    # step between neighbouring reads of Q and of Q_N; the divider toggles when Q - Q_N
    # changes sign at every read and that swing is at least SWING_MIN
    rising = edges(times, clock)
    if len(rising) < PERIODS_JUDGE + 1:
        raise ValueError(f"{len(rising)} rising clock edges, fewer than {PERIODS_JUDGE + 1}")
    reads = [rising[k] - edge / 2 - 2e-12 for k in range(len(rising) - PERIODS_JUDGE - 1, len(rising))]
    q_at = [level(times, q, t) for t in reads]
    qn_at = [level(times, qn, t) for t in reads]
    swing = min(abs(b - a) for values in (q_at, qn_at) for a, b in zip(values, values[1:]))
    signs = [a - b > 0 for a, b in zip(q_at, qn_at)]
    alternates = all(x != y for x, y in zip(signs, signs[1:]))
    return swing, alternates and swing >= SWING_MIN


def read_wave(path):
    # wrdata columns: time and value, once for each vector
    times, q, qn, clock = [], [], [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 8:
                raise ValueError(f"wave line with {len(fields)} fields")
            values = [float(f) for f in fields]
            times.append(values[0])
            q.append(values[1])
            qn.append(values[3])
            clock.append(values[5] - values[7])
    if not times:
        raise ValueError("empty wave")
    return times, q, qn, clock


def spiceinit(folder):
    # the kit's compiled models, one thread a run
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    for model in models:
        if not os.path.isfile(os.path.join(osdi, model)):
            fail(f"the kit has no {model} in {osdi}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n" + "".join(f"osdi '{os.path.join(osdi, m)}'\n" for m in models))


def simulate(head, variant, rate, folder):
    path = os.path.join(folder, f"second_{rate}.sp")
    wave = os.path.join(folder, f"second_{rate}.txt")
    with open(path, "w") as handle:
        handle.write(deck(head, variant, rate).replace("{wave}", wave))
    env = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=1800,
                            env=env)
    if result.returncode != 0 or re.search(r"^Error|error:", result.stdout + result.stderr, re.M):
        fail(f"ngspice failed at {rate} GHz:\n{result.stderr[-2000:]}")
    try:
        times, q, qn, clock = read_wave(wave)
        tck = 1e-9 / rate
        return judge(times, q, qn, clock, min(15e-12, tck / 4))
    except (OSError, ValueError) as error:
        fail(f"at {rate} GHz: {error}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True)
    parser.add_argument("--variant", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    head = header(args.run)
    lines = []
    with tempfile.TemporaryDirectory() as folder:
        spiceinit(folder)
        for tag, rate in zip(("at", "above"), rates(args.run, args.variant)):
            swing, toggles = simulate(head, args.variant, rate, folder)
            lines += [f"second_ghz_{tag} = {rate:.6g}",
                      f"second_swing_{tag} = {swing:.6g}",
                      f"second_toggles_{tag} = {1 if toggles else 0}"]
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
