import pytest

from conftest import CASES, ROOT, run

CHECK = ROOT / "checks" / "leakage.py"
LIBRARY = CASES / "liberty_tt.lib"


def planted(tmp_path, *replacements):
    text = LIBRARY.read_text()
    for old, new in replacements:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "planted.lib"
    path.write_text(text)
    return path


def check(*args):
    return run("python3", CHECK, *args)


def test_case_library_passes():
    result = check(LIBRARY)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "cml_lat_nx1_i0p5 gleam_case_tt: cell_leakage_power 1.65 mW, tails 1 x 0.5 mA x 3.3 V = 1.65 mW" \
        in result.stdout
    assert "cml_dff_dup_nx1_i1p5 gleam_case_tt: cell_leakage_power 19.8 mW, tails 4 x 1.5 mA x 3.3 V" in result.stdout


@pytest.mark.parametrize("factor, code", [(1.099, 0), (1.101, 1), (0.901, 0), (0.899, 1)])
def test_either_side_of_ten_percent(tmp_path, factor, code):
    path = planted(tmp_path, ("cell_leakage_power : 19.8 ;", f"cell_leakage_power : {19.8 * factor:.5f} ;"))
    result = check(path)
    assert result.returncode == code, result.stdout + result.stderr
    assert ("FAIL cml_dff_dup_nx1_i1p5" in result.stdout) == bool(code)


@pytest.mark.parametrize("factor, code", [(1.099, 0), (1.101, 1), (0.901, 0), (0.899, 1)])
def test_leakage_state_either_side_of_ten_percent(tmp_path, factor, code):
    path = planted(tmp_path, ("value : 1.66 ;", f"value : {1.65 * factor:.5f} ;"))
    result = check(path)
    assert result.returncode == code, result.stdout + result.stderr
    assert ("FAIL cml_lat_nx1_i0p5 gleam_case_tt: leakage_power when 'CK & D'" in result.stdout) == bool(code)


def test_bias_charged_to_the_cell_fails(tmp_path):
    result = check(planted(tmp_path, ("cell_leakage_power : 1.65 ;", "cell_leakage_power : 3.30 ;")))
    assert result.returncode == 1
    assert "+100.00 %" in result.stdout


def test_leakage_unit_is_applied(tmp_path):
    microwatts = [("leakage_power_unit : \"1mW\"", "leakage_power_unit : \"1uW\""),
                  ("cell_leakage_power : 1.65 ;", "cell_leakage_power : 1650 ;"),
                  ("value : 1.64 ;", "value : 1640 ;"), ("value : 1.66 ;", "value : 1660 ;"),
                  ("cell_leakage_power : 19.8 ;", "cell_leakage_power : 19800 ;")]
    assert check(planted(tmp_path, *microwatts)).returncode == 0
    result = check(planted(tmp_path, microwatts[0]))
    assert result.returncode == 1
    assert "cell_leakage_power 0.00165 mW" in result.stdout


def test_missing_values_fail(tmp_path):
    result = check(planted(tmp_path, ("cell_leakage_power : 19.8 ;", "")))
    assert result.returncode == 1
    assert "FAIL cml_dff_dup_nx1_i1p5 gleam_case_tt: no cell_leakage_power value" in result.stdout
    result = check(planted(tmp_path, ("value : 1.64 ;", "")))
    assert result.returncode == 1
    assert "FAIL cml_lat_nx1_i0p5 gleam_case_tt: no leakage_power when '!CK & !D' value" in result.stdout


def test_unknown_variant_fails(tmp_path):
    result = check(planted(tmp_path, ("cell (cml_lat_nx1_i0p5)", "cell (cml_lat_nx2_i0p5)")))
    assert result.returncode == 1
    assert "cml_lat_nx2_i0p5 gleam_case_tt: not a variant of drives.toml" in result.stdout


def test_missing_and_garbled_inputs_are_refused(tmp_path):
    assert check(tmp_path / "none.lib").returncode == 2
    result = check(CASES / "liberty_garbled.lib")
    assert result.returncode == 2
    assert "line" in result.stderr
    assert check(planted(tmp_path, ("leakage_power_unit : \"1mW\" ;", ""))).returncode == 2
    assert check(planted(tmp_path, ("leakage_power_unit : \"1mW\"", "leakage_power_unit : \"1mA\""))).returncode == 2
    assert check(planted(tmp_path, ("cell_leakage_power : 1.65 ;", "cell_leakage_power : 1.6.5 ;"))).returncode == 2
    assert check(planted(tmp_path, ("nom_voltage : 3.3 ;", ""))).returncode == 2
    assert check(LIBRARY, "--drives", CASES / "drives_garbled.toml").returncode == 2


CORNER_MISS = pytest.mark.xfail(strict=True, reason="the 1.5 mA cells at ss and ff, and cml_dff_dup_nx1_i0p5 "
                                "at ss, are 10.1 to 15.5 % off the nominal tails, listed in signoff/pending")


@pytest.mark.parametrize("corner", ["tt", pytest.param("ss", marks=CORNER_MISS), pytest.param("ff", marks=CORNER_MISS)])
def test_built_libraries(corner):
    library = ROOT / "lib" / f"gleam_{corner}.lib"
    assert library.is_file(), f"no {library}: run make lib first"
    result = check(library)
    assert result.returncode == 0, result.stdout + result.stderr


def test_state_on_two_pg_pins_adds_up(tmp_path):
    state = '      when : "CK & D" ;\n      value : 1.66 ;\n    }'
    split = ('      when : "CK & D" ;\n      related_pg_pin : GND ;\n      value : 0.0 ;\n    }\n'
             '    leakage_power () {\n      when : "CK & D" ;\n      related_pg_pin : VEE ;\n'
             '      value : 1.66 ;\n    }')
    assert check(planted(tmp_path, (state, split))).returncode == 0
    result = check(planted(tmp_path, (state, split.replace("value : 0.0 ;", "value : 0.2 ;"))))
    assert result.returncode == 1
    assert "leakage_power when 'CK & D' 1.86 mW" in result.stdout
    assert check(planted(tmp_path, (state, split.replace("related_pg_pin : GND ;\n", "")))).returncode == 2
