import json
import tomllib

import pytest

from conftest import CASES, ROOT, run, variants


def generate(gen, tmp_path, variant, *options):
    result = run(gen, "--out", tmp_path, *options, variant)
    outputs = [tmp_path / "plan" / f"{variant}.json", tmp_path / "lef" / f"{variant}.lef",
               tmp_path / "plan" / f"{variant}.rules.txt"]
    return result, outputs


def refused(result, outputs, message, code=2):
    assert result.returncode == code, result.stderr
    assert message in result.stderr
    assert not any(path.exists() for path in outputs)


@pytest.mark.parametrize("variant", variants())
def test_variants_generate(gen, tmp_path, variant):
    result, outputs = generate(gen, tmp_path, variant)
    assert result.returncode == 0, result.stderr
    assert all(path.exists() for path in outputs)


@pytest.mark.parametrize("case, variant, message", [
    ("drives_nx0.toml", "cml_lat_nx0_i0p5", "Nx 0 outside 1..10"),
    ("drives_nx11.toml", "cml_lat_nx11_i0p5", "Nx 11 outside 1..10"),
    ("drives_icmax.toml", "cml_lat_nx1_i3p55", "3.55 mA is above npn13G2 ICMAX 3.5 mA"),
    ("drives_nx2.toml", "cml_lat_nx2_i7p1", "3.55 mA is above npn13G2 ICMAX 3.5 mA"),
])
def test_bad_drive(gen, tmp_path, case, variant, message):
    result, outputs = generate(gen, tmp_path, variant, "--drives", CASES / case)
    refused(result, outputs, message)


def test_unknown_cell(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_foo_nx1_i0p5")
    refused(result, outputs, "unknown cell cml_foo")


def test_unnamed_variant(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_lat")
    refused(result, outputs, "is not named")


@pytest.mark.parametrize("case, line", [
    ("rules_garbled_value.rules", "bad value 0,18"),
    ("rules_garbled_fields.rules", "Sal.b       SalBlock  space       0.42"),
])
def test_garbled_rule_row(gen, tmp_path, case, line):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5", "--rules", CASES / case)
    refused(result, outputs, line)


def test_missing_rule_table(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5", "--rules", tmp_path / "none.rules")
    refused(result, outputs, "missing rule table")


def test_garbled_pcell_table(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5", "--pcells", CASES / "pcells_garbled.pcells")
    refused(result, outputs, "cannot read: npn13G2 1 trans TRANS -2.450 -2.430 2.45O 2.880")


def test_missing_pcell_table(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5", "--pcells", tmp_path / "none.pcells")
    refused(result, outputs, "missing PCell table")


@pytest.mark.parametrize("case, rule", [
    ("rules_tight_npnG2_d1.rules", "npnG2.d1"),
    ("rules_tight_M1_b.rules", "M1.b"),
])
def test_tightened_rule_is_unsat(gen, tmp_path, case, rule):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5", "--rules", CASES / case)
    refused(result, outputs, f"unsat: {rule}\n", code=3)


def rows(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            found[fields[0]] = fields
    return found


@pytest.mark.parametrize("case", sorted(CASES.glob("rules_*.rules")), ids=lambda p: p.name)
def test_rule_cases_differ_in_one_row(case):
    table, copy = rows(ROOT / "rules" / "sg13g2.rules"), rows(case)
    assert table.keys() == copy.keys(), f"{case.name} lists other rules than rules/sg13g2.rules"
    changed = [name for name in table if table[name] != copy[name]]
    assert len(changed) == 1, f"{case.name} changes {changed}; keep it one row off the table"


def test_rule_report_states_every_row(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5")
    assert result.returncode == 0, result.stderr
    report = outputs[2].read_text().splitlines()
    states = {line.split()[0]: line.split()[3] for line in report if not line.startswith("#")}
    assert states.keys() == rows(ROOT / "rules" / "sg13g2.rules").keys()
    assert set(states.values()) <= {"binding", "slack", "unused", "read", "margin"}
    assert states["TRANS.strict"] == "binding"
    assert states["M1.e.width"] == states["M1.e.run"] == "read"


# listed miss: a 1.5 um Metal1 rail carries 1.5 mA to one tile edge, less than two
# tails of 1.5 mA, four of 0.5 mA or cml_bias draw (signoff/pending, library:limit:rail_current)
RAIL_MISS = {"cml_lat_dup_nx1_i1p5", "cml_dff_dup_nx1_i0p5", "cml_dff_dup_nx1_i1p5", "cml_bias_nx1_i0p5"}


@pytest.mark.parametrize("variant", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason="JMAXM1 rail margin, listed in signoff/pending"))
    if name in RAIL_MISS else name for name in variants()])
def test_no_rule_row_violated(gen, tmp_path, variant):
    result, outputs = generate(gen, tmp_path, variant)
    assert result.returncode == 0, result.stderr
    report = outputs[2].read_text()
    assert "VIOLATED" not in report, report


@pytest.mark.parametrize("case, variant, message", [
    ("drives_tile_tracks_fraction.toml", "cml_lat_nx1_i0p5", "tile_tracks 64.7 is not a whole number"),
    ("drives_vbt_track_outside.toml", "cml_lat_nx1_i0p5", "vbt_track 99 is outside the 64-track tile"),
    ("drives_garbled.toml", "cml_lat_nx1_i0p5", "drives_garbled.toml:19: cannot read: itail_ma 0.5"),
])
def test_bad_drive_file(gen, tmp_path, case, variant, message):
    result, outputs = generate(gen, tmp_path, variant, "--drives", CASES / case)
    refused(result, outputs, message)


def test_missing_drive_file(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5", "--drives", tmp_path / "none.toml")
    refused(result, outputs, "none.toml: cannot read")


# each limit from both sides: the case just inside must not be refused for that limit
@pytest.mark.parametrize("inside, outside, message", [
    (("drives_via_1p60.toml", "cml_lat_nx1_i1p6"), ("drives_via_1p65.toml", "cml_lat_nx1_i1p65"),
     "the collector bar of Q1 holds 4 vias, needs 5"),
    (("drives_rppd_a_0p500.toml", "cml_lat_nx1_i0p4"), ("drives_rppd_a_rl_0p495.toml", "cml_lat_nx1_i0p4"),
     "rl_w below Rppd.a"),
    (("drives_rppd_a_0p500.toml", "cml_lat_nx1_i0p4"), ("drives_rppd_a_re_0p495.toml", "cml_lat_nx1_i0p4"),
     "re_w below Rppd.a"),
    (("drives_imrppd_1p20.toml", "cml_lat_nx1_i0p6"), ("drives_imrppd_1p21.toml", "cml_lat_nx1_i0p605"),
     "rl_w carries 1.210000 mA/um, above IMRPPD"),
])
def test_limit_from_both_sides(gen, tmp_path, inside, outside, message):
    result, outputs = generate(gen, tmp_path / "outside", outside[1], "--drives", CASES / outside[0])
    refused(result, outputs, message)
    result, _ = generate(gen, tmp_path / "inside", inside[1], "--drives", CASES / inside[0])
    assert message.split(" holds")[0].split(" carries")[0].split(" below")[0] not in result.stderr, result.stderr


def test_via_limit_inside_generates(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i1p6", "--drives", CASES / "drives_via_1p60.toml")
    assert result.returncode == 0, result.stderr
    assert all(path.exists() for path in outputs)


def test_rppd_width_inside_generates(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p4", "--drives", CASES / "drives_rppd_a_0p500.toml")
    assert result.returncode == 0, result.stderr


def test_imrppd_inside_meets_the_head_first(gen, tmp_path):
    # at 1.2 mA/um the load's head holds too few vias, a tighter limit than IMRPPD
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p6", "--drives", CASES / "drives_imrppd_1p20.toml")
    refused(result, outputs, "RL1 head holds 1 vias, needs 2")


def test_stage_out_of_placements_names_the_stage(gen, tmp_path):
    # cml_lat_nx1_i0p5 routes on its third placement, so one placement is too few
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5", "--placements", "1")
    refused(result, outputs, "cml_lat_nx1_i0p5 stage A (lat|nx1_i0p5", code=3)
    assert "does not route within 1 placements" in result.stderr
    assert "unsat: " in result.stderr


def test_bad_placement_count(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5", "--placements", "1x")
    refused(result, outputs, "--placements 1x is not a count")


def instances(variant):
    plan = json.loads((ROOT / "build" / "plan" / f"{variant}.json").read_text())
    return {inst["name"]: inst for inst in plan["instances"]}


# stages drawn mirrored hold their pairs in the mirrored order
@pytest.mark.parametrize("cell, stage, flipped", [
    ("cml_lat", "A", False), ("cml_lat_dup", "A", False), ("cml_lat_dup", "B", True),
    ("cml_dff_dup", "MA", False), ("cml_dff_dup", "MB", True), ("cml_dff_dup", "SA", False),
    ("cml_dff_dup", "SB", True)])
def test_pairs_side_by_side_in_one_order(cell, stage, flipped):
    for drive in ("nx1_i0p5", "nx1_i1p5"):
        devices = instances(f"{cell}_{drive}")
        for left, right in (("Q1", "Q2"), ("Q3", "Q4"), ("Q5", "Q6")):
            a, b = devices[f"{stage}.{left}"], devices[f"{stage}.{right}"]
            if flipped:
                a, b = b, a
            assert a["y"] == b["y"], f"{cell}_{drive}: {left} and {right} in different rows"
            assert b["x"] > a["x"], f"{cell}_{drive}: {stage}.{left} and {right} out of order"
            # base vias mirrored about the pair's centre
            base_a, base_b = devices[f"{stage}.{left}.B"], devices[f"{stage}.{right}.B"]
            assert round(base_a["x"] - a["x"], 3) == round(b["x"] - base_b["x"], 3)


def test_one_multi_variant_run_writes_every_variant(gen, tmp_path):
    names = ["cml_lat_nx1_i1p5", "cml_lat_dup_nx1_i1p5"]
    result = run(gen, "--out", tmp_path, *names)
    assert result.returncode == 0, result.stderr
    for name in names:
        assert (tmp_path / "lef" / f"{name}.lef").exists()


def test_one_bad_variant_leaves_no_output(gen, tmp_path):
    result = run(gen, "--out", tmp_path, "cml_lat_nx1_i1p5", "cml_foo_nx1_i0p5")
    assert result.returncode == 2
    assert not (tmp_path / "lef" / "cml_lat_nx1_i1p5.lef").exists()


def ring_end_gaps(plan, width_limit, run_limit):
    """(net, gap, run) of every Metal1 shape not on VEE that runs beside a ring side strip
    for longer than run_limit, where the strip is wider than width_limit"""
    strips = []
    for inst in plan["instances"]:
        if inst["name"].endswith((".ring_left", ".ring_right")):
            width = float(inst["params"]["w"].rstrip("u"))
            length = float(inst["params"]["l"].rstrip("u"))
            strips.append((inst["x"], inst["y"], inst["x"] + width, inst["y"] + length, width))
    assert strips, f"{plan['cell']}: no ring side strips in the plan"
    found = []
    for shape in plan["shapes"]:
        if shape["layer"] != "Metal1" or shape["net"] == "VEE":
            continue
        x1, y1, x2, y2 = shape["box"]
        for sx1, sy1, sx2, sy2, width in strips:
            run = min(y2, sy2) - max(y1, sy1)
            gap = max(sx1 - x2, x1 - sx2)
            if width > width_limit and run > run_limit and gap >= 0:
                found.append((shape["net"], round(gap, 3), round(run, 3)))
    return found


# M1.e holds beside a line wider than M1.e.width over a run longer than M1.e.run
@pytest.mark.parametrize("variant", variants())
def test_wide_track_ends_keep_m1e_from_the_ring(variant):
    plan = json.loads((ROOT / "build" / "plan" / f"{variant}.json").read_text())
    table = rows(ROOT / "rules" / "sg13g2.rules")
    space, width, run = (float(table[name][3]) for name in ("M1.e", "M1.e.width", "M1.e.run"))
    close = [found for found in ring_end_gaps(plan, width, run) if found[1] < space - 1e-6]
    assert not close, f"{variant}: (net, gap, run) closer than M1.e {space} um to the ring: {close}"


def strip_plan(strip_width, shapes):
    ring = {"name": "A.ring_left", "params": {"w": f"{strip_width}u", "l": "10.0u"}, "x": 0.2, "y": 1.0}
    return {"cell": "test", "instances": [ring],
            "shapes": [{"layer": "Metal1", "net": net, "box": box} for net, box in shapes]}


def test_ring_end_gaps_take_runs_and_strips_just_past_the_bounds():
    shapes = [("A", [0.88, 2.0, 3.0, 3.0]), ("B", [0.88, 4.0, 3.0, 5.005]), ("VEE", [0.88, 6.0, 3.0, 8.0])]
    assert ring_end_gaps(strip_plan(0.5, shapes), 0.3, 1.0) == [("B", 0.18, 1.005)]
    assert ring_end_gaps(strip_plan(0.3, shapes), 0.3, 1.0) == []
    assert ring_end_gaps(strip_plan(0.305, shapes), 0.3, 1.0) == [("B", 0.375, 1.005)]


def test_ring_end_gaps_need_the_ring():
    with pytest.raises(AssertionError, match="no ring side strips"):
        ring_end_gaps({"cell": "test", "instances": [], "shapes": []}, 0.3, 1.0)


# the pairs of nets whose Metal3 wires gleam-gen keeps a free track apart where their
# spans meet, by cell (the clear lists of gen/src/topology.cpp)
CLEAR = {
    "cml_dff_dup": [("CK", "Q"), ("CK", "Q_N"), ("CK_N", "Q"), ("CK_N", "Q_N"), ("D", "D_N"), ("CK", "CK_N"),
                    ("MX", "MX_N")],
}


def crowded_links(plan, free_gap):
    """(net, net, gap, run) of the Metal3 wires of a pair of the cell's clear list whose
    spans meet and whose space is under free_gap"""
    kind = next((kind for kind in CLEAR if plan["cell"].startswith(kind + "_")), None)
    if kind is None:
        raise ValueError(f"{plan['cell']}: no clear list for this cell")
    pairs = {frozenset(pair) for pair in CLEAR[kind]}
    wires = []
    for shape in plan["shapes"]:
        if shape["layer"] != "Metal3":
            continue
        box = shape["box"]
        if len(box) != 4 or not all(isinstance(v, (int, float)) for v in box) or box[0] >= box[2] or box[1] >= box[3]:
            raise ValueError(f"{plan['cell']}: garbled box of {shape['net']}")
        wires.append((shape["net"], box))
    missing = sorted({net for pair in pairs for net in pair} - {net for net, _ in wires})
    if missing:
        raise ValueError(f"{plan['cell']}: no Metal3 wire of {', '.join(missing)}")
    found = []
    for i, (a, box_a) in enumerate(wires):
        for b, box_b in wires[i + 1:]:
            if frozenset((a, b)) not in pairs:
                continue
            run = min(box_a[2], box_b[2]) - max(box_a[0], box_b[0])
            gap = max(box_a[1], box_b[1]) - min(box_a[3], box_b[3])
            if run > 0 and gap < free_gap - 1e-6:
                found.append((a, b, round(gap, 3), round(run, 3)))
    return found


def free_track_gap():
    """the space between two single-track Metal3 wires with one free track between them"""
    pitch = tomllib.loads((ROOT / "drives.toml").read_text())["template"]["metal1_pitch"]
    table = rows(ROOT / "rules" / "sg13g2.rules")
    return 2 * pitch - float(table["M3.a"][3])


@pytest.mark.parametrize("variant", [v for v in variants() if v.startswith(tuple(CLEAR))])
def test_the_clear_pairs_keep_a_free_metal3_track(variant):
    plan = json.loads((ROOT / "build" / "plan" / f"{variant}.json").read_text())
    assert crowded_links(plan, free_track_gap()) == []


def link_plan(cell, wires):
    return {"cell": cell, "shapes": [{"layer": "Metal3", "net": net, "box": box} for net, box in wires]}


def wire(y, x1=2.0, x2=40.0):
    return [x1, y - 0.1, x2, y + 0.1]


def flip_flop_wires(**moved):
    """one wire of each net of the clear list, far apart, with some moved to another y"""
    ys = {"CK": 5.0, "CK_N": 7.0, "Q": 9.0, "Q_N": 11.0, "D": 13.0, "D_N": 15.0, "MX": 17.0, "MX_N": 19.0}
    ys.update(moved)
    return [(net, wire(y)) for net, y in ys.items()]


@pytest.mark.parametrize("order", ["clock first", "output first"])
def test_a_clock_beside_an_output_is_found_in_either_order(order):
    wires = flip_flop_wires(Q=5.42)
    if order == "output first":
        wires = [wires[2]] + wires[:2] + wires[3:]
    found = crowded_links(link_plan("cml_dff_dup_nx1_i1p5", wires), 0.64)
    assert [sorted(pair[:2]) for pair in found] == [["CK", "Q"]]
    assert found[0][2:] == (0.22, 38.0)


@pytest.mark.parametrize("space, count", [(0.635, 1), (0.64, 0)])
def test_the_free_track_either_side_of_its_bound(space, count):
    wires = flip_flop_wires(MX_N=17.2 + space)
    assert len(crowded_links(link_plan("cml_dff_dup_nx1_i0p5", wires), 0.64)) == count


def test_other_neighbours_and_apart_spans_are_not_found():
    wires = flip_flop_wires(D=5.42) + [("SY_N", wire(9.42))]
    wires = [(net, wire(12.42, 12, 30) if net == "CK_N" else box) for net, box in wires]
    wires = [(net, wire(12.0, 2, 10) if net == "Q_N" else box) for net, box in wires]
    assert crowded_links(link_plan("cml_dff_dup_nx1_i1p5", wires), 0.64) == []


def test_crowded_links_refuse_garbled_and_missing_input():
    with pytest.raises(ValueError, match="no clear list"):
        crowded_links(link_plan("cml_lat_dup_nx1_i0p5", flip_flop_wires()), 0.64)
    with pytest.raises(ValueError, match="no Metal3 wire of MX_N"):
        crowded_links(link_plan("cml_dff_dup_nx1_i0p5", flip_flop_wires()[:-1]), 0.64)
    with pytest.raises(ValueError, match="garbled box of Q"):
        crowded_links(link_plan("cml_dff_dup_nx1_i0p5", [("Q", [5, 2, 1, 3])]), 0.64)
