import importlib.util

import pytest

from conftest import CASES, ROOT, run

SCRIPT = ROOT / "doc" / "pin_cap_second.py"
spec = importlib.util.spec_from_file_location("pin_cap_second", SCRIPT)
pin_cap_second = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pin_cap_second)


def test_limit_from_both_sides():
    assert pin_cap_second.agree(12.99, 10.0) and pin_cap_second.agree(7.01, 10.0)
    assert not pin_cap_second.agree(13.01, 10.0) and not pin_cap_second.agree(6.99, 10.0)
    assert not pin_cap_second.agree(2.0, 1.0) and not pin_cap_second.agree(1.0, 2.0)


@pytest.mark.parametrize("levels", [[0.0, -0.15, -0.3], [-0.3, -0.15, 0.0]])
def test_charge_over_swing_in_either_order(levels):
    assert pin_cap_second.charge_over_swing(levels, [5.0, 5.0, 5.0]) == pytest.approx(5.0)
    caps = [2.0, 4.0, 6.0] if levels[0] == 0.0 else [6.0, 4.0, 2.0]
    assert pin_cap_second.charge_over_swing(levels, caps) == pytest.approx(4.0)


def test_missing_library_fails(tmp_path):
    result = run("python3", SCRIPT, "--lib", tmp_path / "none.lib")
    assert result.returncode != 0
    assert "pin_cap_second.py:" in result.stderr


def test_garbled_library_fails():
    result = run("python3", SCRIPT, "--lib", CASES / "liberty_garbled.lib")
    assert result.returncode != 0
    assert "pin_cap_second.py:" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run("python3", SCRIPT, "--netlist", tmp_path / "none.spice")
    assert result.returncode != 0
    assert "no netlist" in result.stderr


def test_committed_tt_library():
    result = run("python3", SCRIPT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "second = " in result.stdout


def test_missing_configuration_fails(tmp_path):
    result = run("python3", SCRIPT, "--config", tmp_path / "none.toml")
    assert result.returncode != 0
    assert "pin_cap_second.py:" in result.stderr
