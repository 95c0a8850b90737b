import importlib.util
import os

import pytest

from conftest import ROOT, run

CHECK = ROOT / "checks" / "bias_track.py"
spec = importlib.util.spec_from_file_location("bias_track", CHECK)
bias_track = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_track)

TRACK_Y, PITCH, WIDTH = 5.88, 0.42, 25.44
WIRE = (0.0, 5.78, WIDTH, 5.98)
PAD = (8.18, 5.735, 8.38, 6.025)
LABEL = ("VBT", 0.3, 5.88)


def merged(*boxes):
    return [(min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))]


def judge(polygons, labels=(LABEL,)):
    return bias_track.judge("cell", WIDTH, polygons, list(labels), TRACK_Y, PITCH)


def test_wire_with_its_via_pad_passes():
    assert judge(merged(WIRE, PAD) + [(4.0, 6.62, 20.0, 6.82)]) == []


def test_one_track_off_fails():
    off = (0.0, 5.78 + PITCH, WIDTH, 5.98 + PITCH)
    failures = judge([off], [("VBT", 0.3, 5.88 + PITCH)])
    assert any("the template's track is at y = 5.880" in f for f in failures)


@pytest.mark.parametrize("left, right", [(0.5, WIDTH), (0.0, WIDTH - 0.5)])
def test_short_of_either_edge_fails(left, right):
    failures = judge([(left, 5.78, right, 5.98)], [("VBT", 1.0, 5.88)])
    assert any("not the whole tile" in f for f in failures)


def test_second_net_on_the_track_fails():
    failures = judge([(0.0, 5.78, 12.0, 5.98), (12.5, 5.78, WIDTH, 5.98)], [LABEL, ("Q", 20.0, 5.88)])
    assert any("lies on the VBT track" in f for f in failures)
    assert any("not the whole tile" in f for f in failures)


def test_net_labelled_on_vbt_fails():
    failures = judge([WIRE], [LABEL, ("GND", 10.0, 5.88)])
    assert failures == ["cell: net GND is labelled on VBT's Metal3"]


def test_shape_touching_vbt_out_of_its_track_fails():
    failures = judge(merged(WIRE, (10.0, 5.78, 10.2, 8.0)))
    assert any("out of its track" in f for f in failures)


def test_no_label_fails():
    assert judge([WIRE], []) == ["cell: no VBT label on Metal3"]


def test_label_off_metal_fails():
    failures = judge([WIRE], [("VBT", 0.3, 12.0)])
    assert any("is on no Metal3 shape" in f for f in failures)


def klayout(tmp_path, *gds):
    return run("klayout", "-zz", "-r", CHECK, "-rd", "gds=" + " ".join(str(g) for g in gds),
               "-rd", f"drives={ROOT / 'drives.toml'}", env=dict(os.environ, HOME=str(tmp_path)))


def write_gds(tmp_path, label):
    script = tmp_path / "write.py"
    path = tmp_path / "cell.gds"
    script.write_text(
        "import pya\n"
        "layout = pya.Layout()\nlayout.dbu = 0.001\ntop = layout.create_cell('cell')\n"
        f"top.shapes(layout.layer(30, 0)).insert(pya.DBox(0, 5.78, {WIDTH}, 5.98))\n"
        + (f"top.shapes(layout.layer(30, 25)).insert(pya.DText('{label}', pya.DTrans(0.3, 5.88)))\n" if label else "")
        + f"layout.write('{path}')\n")
    result = run("klayout", "-zz", "-r", script, env=dict(os.environ, HOME=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    return path


def test_gds_with_vbt_passes(tmp_path):
    result = klayout(tmp_path, write_gds(tmp_path, "VBT"))
    assert result.returncode == 0, result.stdout + result.stderr


def test_gds_without_vbt_label_fails(tmp_path):
    result = klayout(tmp_path, write_gds(tmp_path, None))
    assert result.returncode == 1
    assert "no VBT label" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = klayout(tmp_path, tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no GDS" in result.stderr


def test_garbled_drives_fails(tmp_path):
    drives = tmp_path / "drives.toml"
    drives.write_text("[template]\nvbt_track = 14.5\nmetal1_pitch = 0.42\n")
    result = run("klayout", "-zz", "-r", CHECK, "-rd", f"gds={write_gds(tmp_path, 'VBT')}", "-rd", f"drives={drives}",
                 env=dict(os.environ, HOME=str(tmp_path)))
    assert result.returncode == 2
    assert "whole number" in result.stderr


def test_built_cells():
    gds = sorted((ROOT / "build" / "gds").glob("*.gds"))
    assert gds, "no GDS in build/gds: run make first"
    result = run("klayout", "-zz", "-r", CHECK, "-rd", "gds=" + " ".join(str(g) for g in gds))
    assert result.returncode == 0, result.stdout + result.stderr
