import importlib.util

import pytest

from conftest import ROOT, run

SCRIPT = ROOT / "doc" / "toggle_second.py"
spec = importlib.util.spec_from_file_location("toggle_second", SCRIPT)
toggle_second = importlib.util.module_from_spec(spec)
spec.loader.exec_module(toggle_second)

TCK = 200e-12
EDGE = 15e-12


def divider(swing_q, swing_qn, periods=12, every=1, step=1e-12):
    # a square clock with its rising crossings at (k + 0.5) TCK + EDGE / 2, and outputs that
    # change level just after each rising crossing (every `every` periods)
    times, q, qn, clock = [], [], [], []
    t = 0.0
    while t < (periods + 0.5) * TCK:
        phase = (t - TCK / 2 - EDGE / 2) / TCK
        clock.append(0.3 if (phase % 1.0) < 0.5 and phase >= 0 else -0.3)
        count = int(phase + 1) if phase >= 0 else 0
        state = (count // every) % 2
        q.append(0.0 if state == 0 else -swing_q)
        qn.append(-swing_qn if state == 0 else 0.0)
        times.append(t)
        t += step
    return times, q, qn, clock


def test_swing_just_above_limit_toggles():
    swing, toggles = toggle_second.judge(*divider(0.2701, 0.2705), EDGE)
    assert toggles and swing == pytest.approx(0.2701)


def test_swing_just_below_limit_does_not_toggle():
    swing, toggles = toggle_second.judge(*divider(0.2699, 0.29), EDGE)
    assert not toggles and swing == pytest.approx(0.2699)


def test_least_swing_in_both_orders():
    assert toggle_second.judge(*divider(0.28, 0.30), EDGE)[0] == pytest.approx(0.28)
    assert toggle_second.judge(*divider(0.30, 0.28), EDGE)[0] == pytest.approx(0.28)


def test_divide_by_four_does_not_toggle():
    swing, toggles = toggle_second.judge(*divider(0.3, 0.3, every=2), EDGE)
    assert not toggles


def test_too_few_clock_edges_fail():
    with pytest.raises(ValueError):
        toggle_second.judge(*divider(0.3, 0.3, periods=5), EDGE)


def test_garbled_wave_fails(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("0 0 0 -0.3\n")
    with pytest.raises(ValueError):
        toggle_second.read_wave(wave)
    wave.write_text("")
    with pytest.raises(ValueError):
        toggle_second.read_wave(wave)


def test_missing_run_folder_fails(tmp_path):
    result = run("python3", SCRIPT, "--run", tmp_path / "none", "--variant", "cml_dff_dup_nx1_i0p5",
                 "--out", tmp_path / "second.txt")
    assert result.returncode != 0
    assert "holds no run.sp" in result.stderr
    assert not (tmp_path / "second.txt").exists()


def test_run_without_rates_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* title\n.include cells.spice\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "run.log").write_text("toggle_ghz_cml_dff_dup_nx1_i0p5 = 4.5\n")
    result = run("python3", SCRIPT, "--run", tmp_path, "--variant", "cml_dff_dup_nx1_i0p5",
                 "--out", tmp_path / "second.txt")
    assert result.returncode != 0
    assert "toggle_above_ghz_cml_dff_dup_nx1_i0p5" in result.stderr
    assert not (tmp_path / "second.txt").exists()


def test_deck_without_cells_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* title\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "run.log").write_text("toggle_ghz_cml_dff_dup_nx1_i0p5 = 4.5\ntoggle_above_ghz_cml_dff_dup_nx1_i0p5 = 5\n")
    result = run("python3", SCRIPT, "--run", tmp_path, "--variant", "cml_dff_dup_nx1_i0p5",
                 "--out", tmp_path / "second.txt")
    assert result.returncode != 0
    assert "does not include cells.spice" in result.stderr
