import json
import os
import subprocess

import pytest

from conftest import ROOT

KLAYOUT_PATH = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout"


def draw(plan_path, out_path):
    env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / "draw" / "draw_cell.py"), "-rd", f"plan={plan_path}",
                           "-rd", f"out={out_path}"], capture_output=True, text=True, env=env, timeout=300)


@pytest.fixture(scope="module")
def plan():
    path = ROOT / "build" / "plan" / "cml_lat_nx1_i0p5.json"
    if not path.exists():
        pytest.fail("build/plan/cml_lat_nx1_i0p5.json is missing: run make first")
    return json.loads(path.read_text())


def test_draws_plan(plan, tmp_path):
    source = tmp_path / "plan.json"
    source.write_text(json.dumps(plan))
    result = draw(source, tmp_path / "cell.gds")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "cell.gds").stat().st_size > 0


def test_refuses_pcell_that_differs_from_plan(plan, tmp_path):
    hbt = next(inst for inst in plan["instances"] if inst["pcell"] == "npn13G2")
    layer, box = hbt["metal"][0]
    hbt["metal"][0] = [layer, [box[0], box[1], box[2] + 0.01, box[3]]]
    source = tmp_path / "plan.json"
    source.write_text(json.dumps(plan))
    result = draw(source, tmp_path / "cell.gds")
    assert result.returncode != 0
    assert f"{hbt['name']}: the npn13G2 PCell's {layer} differs from the plan" in result.stderr
    assert not (tmp_path / "cell.gds").exists()


def test_refuses_garbled_plan(tmp_path):
    source = tmp_path / "plan.json"
    source.write_text('{"cell": "x", "instances": [')
    result = draw(source, tmp_path / "cell.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_refuses_missing_plan(tmp_path):
    result = draw(tmp_path / "none.json", tmp_path / "cell.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_pcell_table_is_current(tmp_path):
    env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
    fresh = tmp_path / "sg13g2.pcells"
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "draw" / "pcell_table.py"), "-rd", f"out={fresh}"],
                            capture_output=True, text=True, env=env, timeout=300)
    assert result.returncode == 0, result.stderr
    assert fresh.read_text() == (ROOT / "rules" / "sg13g2.pcells").read_text(), "run make pcells"
