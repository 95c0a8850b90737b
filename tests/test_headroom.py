import os

import pytest

from conftest import ROOT, run

POST = ROOT / "benches" / "headroom.py"

CELLS = """.subckt cml_lat_nx1_i0p5 D D_N CK CK_N Q Q_N VBT GND VEE
XQ1 Q_N D np VEE npn13g2 nx=1
XQ2 Q D_N np VEE npn13g2 nx=1
XQ5 np CK nt VEE npn13g2 nx=1
XQ7 nt VBT ne VEE npn13g2 nx=1
.ends
"""


def raw(values, skip=0):
    names = list(values)
    lines = ["Title: test", "Plotname: Operating Point", f"No. Variables: {len(names)}", "No. Points: 1",
             "Variables:"]
    lines += [f"\t{i}\tv({name})\tvoltage" for i, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[names[0]]}"] + [f"\t{values[n]}" for n in names[1:len(names) - skip]]
    return "\n".join(lines) + "\n"


def case(tmp_path, q1_vce, q2_vce, skip=0, states=4):
    # Q1 and Q2 share the emitter np at -0.9 V; their collectors set their Vce
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text("X1 d dn ck ckn q1 qn1 vbt1 0 vee1 cml_lat_nx1_i0p5\n")
    values = {"d": 0.0, "dn": -0.3, "ck": -0.85, "ckn": -1.15, "q1": q2_vce - 0.9, "qn1": q1_vce - 0.9,
              "vbt1": -1.95, "vee1": -3.3, "x1.np": -0.9, "x1.nt": -1.7, "x1.ne": -2.8, "x1.xq1.t": 2.0,
              "x1.xq2.t": 3.0, "x1.xq5.t": 0.5, "x1.xq7.t": 1.0}
    for index in range(states):
        (tmp_path / f"state_{index}.raw").write_text(raw(values, skip))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    return run("python3", POST, cwd=tmp_path, env=env)


def figures(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}


@pytest.mark.parametrize("q1, q2", [(1.2, 0.6), (0.6, 1.2)])
def test_worst_vce_in_either_order(tmp_path, q1, q2):
    result = case(tmp_path, q1, q2)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["vce_max"] == pytest.approx(1.2)
    assert found["vce_data_cml_lat_nx1_i0p5"] == pytest.approx(1.2)
    # clock pair from np at -0.9 to nt at -1.7, tail from nt to ne at -2.8
    assert found["vce_clock_cml_lat_nx1_i0p5"] == pytest.approx(0.8)
    assert found["vce_tail_cml_lat_nx1_i0p5"] == pytest.approx(1.1)
    assert found["junction_max"] == pytest.approx(30.0)


def test_forward_vbc_and_levels(tmp_path):
    found = figures(case(tmp_path, 0.6, 1.2))
    # Q1: base D at 0, collector qn1 at -0.3
    assert found["vbc_data_cml_lat_nx1_i0p5"] == pytest.approx(0.3)
    assert found["level_high"] == pytest.approx(0.3)
    assert found["level_low"] == pytest.approx(-0.3)


def test_garbled_rawfile_fails(tmp_path):
    result = case(tmp_path, 1.2, 0.6, skip=1)
    assert result.returncode != 0
    assert "values for" in result.stderr


def test_missing_state_fails(tmp_path):
    result = case(tmp_path, 1.2, 0.6, states=3)
    assert result.returncode != 0
    assert "3 states" in result.stderr
