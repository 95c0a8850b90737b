import importlib.util

import pytest

from conftest import ROOT, run

SCRIPT = ROOT / "doc" / "vbt_second.py"
spec = importlib.util.spec_from_file_location("vbt_second", SCRIPT)
vbt_second = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vbt_second)

RUNS = sorted((ROOT / "build" / "signoff" / "gleam" / "spec" / "bias").glob("tt*"))
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def deck(folder, sections, cells=True):
    lines = ["* run at tt, 3.3 V, -40 C"]
    lines += [f".lib {MODELS}/{name}.lib {section}" for name, section in sections]
    lines += [".temp -40", ".param vdd=3.3", ".param vbe=0.845"]
    lines += [".include cells.spice"] if cells else []
    (folder / "run.sp").write_text("\n".join(lines + [".end"]) + "\n")
    (folder / "cells.spice").write_text("")


def test_limit_from_both_sides():
    assert vbt_second.agree(1.345, 1.345 + 0.0195) and vbt_second.agree(1.345, 1.345 - 0.0195)
    assert not vbt_second.agree(1.345, 1.345 + 0.0205) and not vbt_second.agree(1.345, 1.345 - 0.0205)


def test_garbled_ngspice_output_fails():
    assert vbt_second.read_op("vbt = 1.346935e+00\n", "vbt") == pytest.approx(1.346935)
    for text in ("vbt = 1.34.69e+00\n", "vbt = nan\n", "vbe = 0.84\n", ""):
        with pytest.raises(ValueError):
            vbt_second.read_op(text, "vbt")


def test_missing_run_folder_fails(tmp_path):
    result = run("python3", SCRIPT, "--run", tmp_path / "none", "--out", tmp_path / "vbt.txt")
    assert result.returncode == 2
    assert "holds no run.sp" in result.stderr
    assert not (tmp_path / "vbt.txt").exists()


def test_deck_without_cells_fails(tmp_path):
    deck(tmp_path, [("cornerHBT", "hbt_typ"), ("cornerRES", "res_typ")], cells=False)
    result = run("python3", SCRIPT, "--run", tmp_path)
    assert result.returncode == 2
    assert "does not include cells.spice" in result.stderr


def test_ss_run_refused(tmp_path):
    deck(tmp_path, [("cornerMOSlv", "mos_ss"), ("cornerRES", "res_wcs"), ("cornerHBT", "hbt_wcs")])
    result = run("python3", SCRIPT, "--run", tmp_path)
    assert result.returncode == 2
    assert "not a tt run" in result.stderr


@pytest.mark.skipif(not RUNS, reason="no tt run of the bias bench under build/signoff/gleam")
def test_tt_run(tmp_path):
    result = run("python3", SCRIPT, "--run", RUNS[0], "--out", tmp_path / "vbt.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "pass" in (tmp_path / "vbt.txt").read_text()
