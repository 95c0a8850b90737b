import pytest

from conftest import ROOT, run

CHECK = ROOT / "study" / "coupling.py"
HEAD = ".subckt cml_lat_dup_nx1_i0p5 D D_N CK CK_N Q Q_N VBT GND VEE\nX1 GND y VEE rppd l=2u w=1u b=0\nX2 GND y_n VEE rppd l=2u w=1u b=0\n"


def netlist(tmp_path, lines, head=HEAD):
    path = tmp_path / "cell.spice"
    path.write_text("* extracted\n" + head + "\n".join(lines) + "\n.ends\n")
    return path


def test_capacitors_summed_in_either_order(tmp_path):
    result = run("python3", CHECK, netlist(tmp_path, ["Cw1 Q y 1e-15", "Cw2 y Q 0.5f", "Cw3 Q_N y_n 1e-16"]))
    assert result.returncode == 0, result.stderr
    assert "C(Q Y) = 1.5 fF" in result.stdout
    assert "C(Q_N Y_N) = 0.1 fF" in result.stdout


@pytest.mark.parametrize("value, code", [("1.99e-15", 0), ("2.01e-15", 1)])
def test_bound_from_both_sides(tmp_path, value, code):
    result = run("python3", CHECK, netlist(tmp_path, [f"Cw1 Q_N y_n {value}"]))
    assert result.returncode == code, result.stdout + result.stderr


def test_worst_pair_fails_whichever_comes_first(tmp_path):
    for lines in (["Cw1 Q y 3f", "Cw2 Q_N y_n 0.1f"], ["Cw1 Q_N y_n 0.1f", "Cw2 Q y 3f"]):
        assert run("python3", CHECK, netlist(tmp_path, lines)).returncode == 1


def test_no_coupling_is_zero(tmp_path):
    result = run("python3", CHECK, netlist(tmp_path, ["Cw1 Q VEE 1f"]))
    assert result.returncode == 0
    assert "C(Q Y) = 0.0 fF" in result.stdout


def test_refusals(tmp_path):
    assert run("python3", CHECK, tmp_path / "none.spice").returncode == 2
    garbled = run("python3", CHECK, netlist(tmp_path, ["Cw1 Q y 1,5f"]))
    assert garbled.returncode == 2 and "cannot read the value 1,5f" in garbled.stderr
    short = run("python3", CHECK, netlist(tmp_path, ["Cw1 Q y"]))
    assert short.returncode == 2
    other = run("python3", CHECK, netlist(tmp_path, ["Cw1 Q VEE 1f"], head=".subckt cml_lat_nx1_i0p5 Q Q_N\n"))
    assert other.returncode == 2 and "is not a circuit C cell" in other.stderr
    missing = run("python3", CHECK, netlist(tmp_path, ["Cw1 Q VEE 1f"], head=".subckt cml_lat_dup_nx1_i0p5 Q Q_N\n"))
    assert missing.returncode == 2 and "no net Y" in missing.stderr


def test_built_circuit_c_netlists():
    netlists = sorted((ROOT / "build" / "extracted").glob("cml_*_dup_*.spice"))
    assert len(netlists) >= 4, "run make study-tables first"
    result = run("python3", CHECK, *netlists)
    assert result.returncode == 0, result.stdout + result.stderr
