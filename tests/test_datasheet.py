import pytest

from conftest import ROOT, run

GENERATOR = ROOT / "doc" / "datasheet.py"
PASSING_VBT = ("cml_bias_nx1_i0p5 tt 27 C: vbe 0.84349 V, hand 1.34349 V, simulated 1.34693 V, "
               "difference +3.45 mV, pass at a limit of 20 mV\n")


def test_missing_spec_run_fails(tmp_path):
    kit = tmp_path / "kit.csv"
    kit.write_text("cell\n")
    result = run("python3", GENERATOR, "--spec", tmp_path / "none", "--lef", ROOT / "lef", "--kit", kit,
                 "--second", tmp_path / "none.txt", "--bias-second", tmp_path / "none.txt", "--run", "test",
                 "--out", tmp_path / "datasheet.rst")
    assert result.returncode != 0
    assert "datasheet.py:" in result.stderr
    assert not (tmp_path / "datasheet.rst").exists()


def generate(tmp_path, spec, bias_text):
    # the generator on a spec folder, an empty kit table and second opinions of its own
    kit = tmp_path / "kit.csv"
    kit.write_text("cell\n")
    figures = tmp_path / "second.txt"
    figures.write_text("second_ghz_at = 4.5\n")
    bias = tmp_path / "vbt_second.txt"
    bias.write_text(bias_text)
    return run("python3", GENERATOR, "--spec", spec, "--lef", ROOT / "lef", "--kit", kit, "--second", figures,
               "--bias-second", bias, "--run", "test", "--out", tmp_path / "datasheet.rst")


def test_run_without_figures_fails(tmp_path):
    spec = tmp_path / "spec"
    (spec / "swing" / "tt_rate_2").mkdir(parents=True)
    (spec / "swing" / "tt_rate_2" / "run.log").write_text("no figures here\n")
    (spec / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n"
                                   "| swing | at least 0.27 | 0.3 | V | tt | 0.3 | 0.3 | met |\n")
    result = generate(tmp_path, spec, PASSING_VBT)
    assert result.returncode != 0
    assert "holds no figures" in result.stderr


@pytest.mark.parametrize("text", [PASSING_VBT.replace(" pass at", " fail at"), "", "garbled\n"])
def test_a_vbt_second_opinion_that_did_not_pass_fails(tmp_path, text):
    (tmp_path / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n")
    result = generate(tmp_path, tmp_path, text)
    assert result.returncode != 0
    assert "holds no passing VBT comparison" in result.stderr


def load():
    import importlib.util
    spec = importlib.util.spec_from_file_location("datasheet", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_hand_calculation_limit_both_sides_and_orders():
    datasheet = load()
    assert datasheet.agree(1.099, 1.0) and datasheet.agree(0.901, 1.0)
    assert not datasheet.agree(1.101, 1.0) and not datasheet.agree(0.899, 1.0)
    # a factor of 2 either way is caught
    assert not datasheet.agree(2.0, 1.0) and not datasheet.agree(1.0, 2.0)
    assert not datasheet.agree(1.0, 0.0)


def second(at=1, above=0, rate=4.5):
    return {"second_ghz_at": rate, "second_ghz_above": 5.0, "second_toggles_at": at,
            "second_toggles_above": above, "second_swing_at": 0.275, "second_swing_above": 0.26}


def test_toggle_second_opinion():
    import pytest
    datasheet = load()
    datasheet.check_toggle(4.5, second())
    with pytest.raises(ValueError, match="does not toggle at the found"):
        datasheet.check_toggle(4.5, second(at=0))
    with pytest.raises(ValueError, match="toggles one step above"):
        datasheet.check_toggle(4.5, second(above=1))
    with pytest.raises(ValueError, match="ran at"):
        datasheet.check_toggle(4.5, second(rate=4.6))
    missing = second()
    del missing["second_toggles_above"]
    with pytest.raises(ValueError, match="printed no"):
        datasheet.check_toggle(4.5, missing)


def test_garbled_second_file_fails(tmp_path):
    import pytest
    datasheet = load()
    path = tmp_path / "second.txt"
    path.write_text("second_ghz_at = 4.5\nnot a figure\n")
    with pytest.raises(ValueError, match="unread line"):
        datasheet.read_figures(path)
