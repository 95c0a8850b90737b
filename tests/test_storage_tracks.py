import json

import pytest

from conftest import ROOT, run

CHECK = ROOT / "checks" / "storage_tracks.py"


def plan(tmp_path, wires, cell="cml_lat_dup_nx1_i0p5", name="plan.json"):
    shapes = [{"layer": "Metal3", "net": net, "box": box, "pin": False} for net, box in wires]
    shapes.append({"layer": "Metal3", "net": "VBT", "box": [0, 5.78, 50, 5.98], "pin": True})
    path = tmp_path / name
    path.write_text(json.dumps({"cell": cell, "shapes": shapes}))
    return path


def track(y, x1=2.0, x2=40.0):
    return [x1, y - 0.1, x2, y + 0.1]


APART = [("Q", track(18.48)), ("Y", track(16.38)), ("Q_N", track(7.98)), ("Y_N", track(18.90 + 0.84))]


def test_apart_passes(tmp_path):
    result = run("python3", CHECK, plan(tmp_path, APART))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Q Y gap 1.900 um apart" in result.stdout


@pytest.mark.parametrize("order", ["Q first", "Y first"])
def test_adjacent_fails_in_either_order(tmp_path, order):
    wires = [("Q", track(12.60)), ("Y", track(13.02)), ("Q_N", track(7.98)), ("Y_N", track(20.58))]
    if order == "Y first":
        wires = wires[1:2] + wires[:1] + wires[2:]
    result = run("python3", CHECK, plan(tmp_path, wires))
    assert result.returncode == 1
    assert "Q Y gap 0.220 um ADJACENT" in result.stdout


@pytest.mark.parametrize("gap, code", [(0.41, 1), (0.43, 0)])
def test_gap_either_side_of_one_pitch(tmp_path, gap, code):
    wires = [("Q", track(10.0)), ("Y", track(10.2 + gap)), ("Q_N", track(5.0)), ("Y_N", track(20.0))]
    result = run("python3", CHECK, plan(tmp_path, wires))
    assert result.returncode == code, result.stdout + result.stderr


def test_no_common_span_is_apart(tmp_path):
    wires = [("Q", track(12.60, 2, 10)), ("Y", track(13.02, 12, 30)), ("Q_N", track(7.98)), ("Y_N", track(20.58))]
    result = run("python3", CHECK, plan(tmp_path, wires))
    assert result.returncode == 0
    assert "Q Y no common span" in result.stdout


def test_worst_of_several_wires(tmp_path):
    wires = [("Q", track(5.0)), ("Q", track(12.60)), ("Y", track(13.02)), ("Q_N", track(7.98)), ("Y_N", track(20.58))]
    result = run("python3", CHECK, plan(tmp_path, wires))
    assert result.returncode == 1


def test_missing_wire_is_refused(tmp_path):
    result = run("python3", CHECK, plan(tmp_path, APART[:3]))
    assert result.returncode == 2
    assert "no Metal3 wire of Y_N" in result.stderr


def test_other_cell_is_refused(tmp_path):
    result = run("python3", CHECK, plan(tmp_path, APART, cell="cml_lat_nx1_i0p5"))
    assert result.returncode == 2
    assert "is not a circuit C cell" in result.stderr


def test_garbled_and_missing_plans_are_refused(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "cml_lat_dup_nx1_i0p5", "shapes": [{"layer": "Metal3", "net": "Q", "box": [1, 2')
    assert run("python3", CHECK, garbled).returncode == 2
    assert run("python3", CHECK, tmp_path / "none.json").returncode == 2
    bad_box = plan(tmp_path, [("Q", [5, 2, 1, 3])] + APART[1:])
    result = run("python3", CHECK, bad_box)
    assert result.returncode == 2
    assert "garbled box of Q" in result.stderr


def test_built_circuit_c_plans():
    plans = sorted((ROOT / "build" / "plan").glob("cml_*_dup_*.json"))
    assert plans, "no circuit C plan in build/plan: run make first"
    result = run("python3", CHECK, *plans)
    assert result.returncode == 0, result.stdout + result.stderr


def test_planted_adjacent_storage_tracks(tmp_path):
    copy = tmp_path / "copy"
    result = run("rsync", "-a", "--exclude", "build", "--exclude", ".venv", "--exclude", ".git", f"{ROOT}/", copy)
    assert result.returncode == 0, result.stderr
    result = run("patch", "-p1", "-i", ROOT / "tests" / "faults" / "storage_tracks_apart.patch", cwd=copy)
    assert result.returncode == 0, result.stdout + result.stderr
    python = ROOT / ".venv" / "bin" / "python"
    for step in (("cmake", "-S", "gen", "-B", "build/gen", f"-DPython3_EXECUTABLE={python}"),
                 ("cmake", "--build", "build/gen", "-j", "2")):
        result = run(*step, cwd=copy)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    variants = ["cml_lat_dup_nx1_i0p5", "cml_lat_dup_nx1_i1p5"]
    result = run(copy / "build" / "gen" / "gleam-gen", "--out", copy / "build", *variants, cwd=copy)
    assert result.returncode == 0, result.stderr
    result = run("python3", CHECK, *[copy / "build" / "plan" / f"{name}.json" for name in variants])
    assert result.returncode == 1, result.stdout + result.stderr
