import re
import sys

import pytest

from conftest import CASES, ROOT, run

TEMPLATE = ROOT / "cells" / "template.py"


def test_lists_variants():
    result = run("python3", TEMPLATE, "--list")
    assert result.returncode == 0
    assert "cml_lat_nx1_i0p5" in result.stdout.split()


def test_fills_cdl_from_drives(tmp_path):
    result = run("python3", TEMPLATE, "cml_lat_nx1_i1p5", tmp_path)
    assert result.returncode == 0, result.stderr
    cdl = (tmp_path / "cdl" / "cml_lat_nx1_i1p5.cdl").read_text()
    assert ".SUBCKT cml_lat_nx1_i1p5 D D_N CK CK_N Q Q_N VBT GND VEE" in cdl
    assert "XRL1 GND Q VEE rppd w=2u l=1.275u b=0" in cdl
    assert "XRE1 NE VEE VEE rppd w=2u l=2.005u b=0" in cdl
    assert "$" not in cdl
    verilog = (tmp_path / "verilog" / "cml_lat_nx1_i1p5.v").read_text()
    assert re.search(r"^module cml_lat_nx1_i1p5 \(", verilog, re.M)


def test_refuses_unknown_variant(tmp_path):
    result = run("python3", TEMPLATE, "cml_lat_nx9_i0p5", tmp_path)
    assert result.returncode == 2
    assert "not a variant" in result.stderr


def test_refuses_template_with_unknown_value(tmp_path):
    sys.path.insert(0, str(ROOT / "cells"))
    import template
    source = tmp_path / "broken.cdl.in"
    source.write_text("XRL1 GND Q VEE rppd w=${RL_W}u l=${RL_LENGTH}u b=0\n")
    with pytest.raises(SystemExit) as stop:
        template.fill(source, {"RL_W": "1"}, source.name)
    assert stop.value.code == 2


def test_refuses_garbled_drives(tmp_path):
    garbled = tmp_path / "drives.toml"
    garbled.write_text("[[drive]\nname = \n")
    result = run("python3", TEMPLATE, "--drives", garbled, "--list")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_fills_circuit_c_cdl(tmp_path):
    result = run("python3", TEMPLATE, "cml_lat_dup_nx1_i0p5", tmp_path)
    assert result.returncode == 0, result.stderr
    cdl = (tmp_path / "cdl" / "cml_lat_dup_nx1_i0p5.cdl").read_text()
    assert ".SUBCKT cml_lat_dup_nx1_i0p5 D D_N CK CK_N Q Q_N VBT GND VEE" in cdl
    assert "XQS1A Y_N Q NS1 VEE npn13G2 Nx=1" in cdl
    assert "XRE2 NE2 VEE VEE rppd w=1u l=3.62u b=0" in cdl
    assert "$" not in cdl
