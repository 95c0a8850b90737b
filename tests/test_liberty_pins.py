import re
import tomllib

import pytest

from conftest import CASES, ROOT, run

CHECK = ROOT / "checks" / "liberty_pins.py"
LIBRARY = CASES / "liberty_tt.lib"
CELLS = {"cml_lat_nx1_i0p5": "cml_lat", "cml_dff_dup_nx1_i1p5": "cml_dff_dup"}
PINS = [("D", "INPUT", "SIGNAL"), ("D_N", "INPUT", "SIGNAL"), ("CK", "INPUT", "SIGNAL"), ("CK_N", "INPUT", "SIGNAL"),
        ("Q", "OUTPUT", "SIGNAL"), ("Q_N", "OUTPUT", "SIGNAL"), ("VBT", "INPUT", "ANALOG"),
        ("GND", "INOUT", "GROUND"), ("VEE", "INOUT", "POWER")]


def views(tmp_path, pins=PINS, verilog=lambda text: text, cells=tuple(CELLS)):
    with open(ROOT / "signoff" / "gleam.toml", "rb") as handle:
        bias = tomllib.load(handle)["library"]["bias"]
    listed = ", ".join(f'"{cell}"' for cell in cells)
    supplies = ", ".join(f'{pin} = "{value}"' for pin, value in bias.items())
    (tmp_path / "config.toml").write_text(f"[library]\ncells = [{listed}]\nbias = {{{supplies}}}\n")
    for folder in ("extracted", "verilog", "lef"):
        (tmp_path / folder).mkdir(exist_ok=True)
    for cell, kind in CELLS.items():
        ports = [name for name, _, _ in PINS]
        (tmp_path / "extracted" / f"{cell}.spice").write_text(
            f"* {cell}\n.subckt {cell} {' '.join(ports[:6])}\n+ {' '.join(ports[6:])}\n"
            "XQ1 Q_N D NP VEE npn13g2 nx=1\n.ends\n")
        model = (ROOT / "verilog" / f"{kind}.v").read_text()
        model = re.sub(rf"^module {kind} \(", f"module {cell} (", model, flags=re.M)
        (tmp_path / "verilog" / f"{cell}.v").write_text(verilog(model))
        lef = [f"MACRO {cell}", "  CLASS BLOCK ;"]
        for name, direction, use in pins:
            lef += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                    "      LAYER Metal2 ;", "        RECT 0 0 1 1 ;", "    END", f"  END {name}"]
        (tmp_path / "lef" / f"{cell}.lef").write_text("\n".join(lef + [f"END {cell}", ""]))
    return ["--config", tmp_path / "config.toml", "--netlist", f"{tmp_path}/extracted/{{cell}}.spice", "--verilog", f"{tmp_path}/verilog/{{cell}}.v",
            "--lef", f"{tmp_path}/lef/{{cell}}.lef"]


def planted(tmp_path, old, new, count=1):
    text = LIBRARY.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / "planted.lib"
    path.write_text(text.replace(old, new, count))
    return path


def check(*args):
    return run("python3", CHECK, *args)


def test_case_library_passes(tmp_path):
    result = check(LIBRARY, *views(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "2 cells, 0 failures" in result.stdout


def test_extra_pin_fails(tmp_path):
    extra = "    pin (EN) {\n      direction : input ;\n    }\n    pin (D_N) {"
    result = check(planted(tmp_path, "    pin (D_N) {", extra), *views(tmp_path))
    assert result.returncode == 1
    assert "cml_lat_nx1_i0p5 gleam_case_tt: pin EN is not a port of the extracted netlist" in result.stdout


@pytest.mark.parametrize("pin", ["D_N", "VBT"])
def test_missing_pin_fails(tmp_path, pin):
    text = LIBRARY.read_text()
    path = tmp_path / "planted.lib"
    path.write_text(re.sub(rf"    pin \({pin}\) \{{.*?\n    \}}\n", "", text, count=1, flags=re.S))
    result = check(path, *views(tmp_path))
    assert result.returncode == 1
    assert f"cml_lat_nx1_i0p5 gleam_case_tt: port {pin} of the extracted netlist is not a Liberty pin" in result.stdout
    assert "cml_dff_dup_nx1_i1p5 gleam_case_tt: port" not in result.stdout


def test_output_written_input_in_lef_fails(tmp_path):
    pins = [(name, "INPUT" if name == "Q_N" else direction, use) for name, direction, use in PINS]
    result = check(LIBRARY, *views(tmp_path, pins=pins))
    assert result.returncode == 1
    assert "pin Q_N is output in Liberty but INPUT in LEF" in result.stdout


def test_output_written_input_in_verilog_fails(tmp_path):
    result = check(LIBRARY, *views(tmp_path, verilog=lambda text: text.replace(
        "input D, D_N, CK, CK_N;\n  output Q, Q_N;", "input D, D_N, CK, CK_N, Q;\n  output Q_N;")))
    assert result.returncode == 1
    assert "pin Q is output in Liberty but input in Verilog" in result.stdout


def test_rail_missing_from_lef_fails(tmp_path):
    pins = [pin for pin in PINS if pin[0] != "VEE"]
    result = check(LIBRARY, *views(tmp_path, pins=pins))
    assert result.returncode == 1
    assert "pg_pin VEE is not a LEF pin" in result.stdout


def test_gnd_declared_a_ground_fails(tmp_path):
    result = check(planted(tmp_path, "pg_type : primary_power", "pg_type : primary_ground"), *views(tmp_path))
    assert result.returncode == 1
    assert "cml_lat_nx1_i0p5 gleam_case_tt: pg_pin GND at 0 V has pg_type primary_ground, not primary_power" \
        in result.stdout


def test_rails_swapped_fail(tmp_path):
    text = LIBRARY.read_text().replace("primary_power", "swap").replace("primary_ground", "primary_power")
    path = tmp_path / "swapped.lib"
    path.write_text(text.replace("swap", "primary_ground"))
    result = check(path, *views(tmp_path))
    assert result.returncode == 1
    assert "pg_pin VEE at -3.3 V has pg_type primary_power, not primary_ground" in result.stdout


def test_pg_pin_on_the_wrong_voltage_fails(tmp_path):
    result = check(planted(tmp_path, "voltage_name : GND", "voltage_name : VEE"), *views(tmp_path))
    assert result.returncode == 1
    assert "pg_pin GND is on VEE = -3.3 V, the bias puts it at 0 V" in result.stdout


@pytest.mark.parametrize("old, new", [
    ("voltage_map (VEE, -3.3)", "voltage_map (VEE, 3.3)"),
    ("voltage_map (VEE, -3.3)", "voltage_map (VEE, -3.135)"),
    ("voltage_map (GND, 0) ;", ""),
    ("voltage_map (GND, 0) ;", "voltage_map (GND, 0) ;\n  voltage_map (VBT, -1.955) ;"),
    ("voltage_map (GND, 0) ;", "voltage_map (GND, 0) ;\n  voltage_map (GND, 0) ;"),
])
def test_wrong_voltage_map_fails(tmp_path, old, new):
    result = check(planted(tmp_path, old, new), *views(tmp_path))
    assert result.returncode == 1
    assert "gleam_case_tt: voltage_map" in result.stdout


def test_voltage_map_follows_nom_voltage(tmp_path):
    path = planted(tmp_path, "nom_voltage : 3.3 ;", "nom_voltage : 3.135 ;")
    result = check(path, *views(tmp_path))
    assert result.returncode == 1
    assert "the bias at nom_voltage 3.135 asks for GND 0, VEE -3.135" in result.stdout
    path.write_text(path.read_text().replace("voltage_map (VEE, -3.3)", "voltage_map (VEE, -3.135)"))
    assert check(path, *views(tmp_path)).returncode == 0


def test_wrong_related_power_pin_fails(tmp_path):
    result = check(planted(tmp_path, "related_power_pin : GND", "related_power_pin : VEE"), *views(tmp_path))
    assert result.returncode == 1
    assert "pin D has related_power_pin VEE, which is no primary_power of the bias" in result.stdout


def test_cells_against_the_configuration(tmp_path):
    result = check(LIBRARY, *views(tmp_path, cells=list(CELLS) + ["cml_lat_dup_nx1_i0p5"]))
    assert result.returncode == 1
    assert "gleam_case_tt: no cell cml_lat_dup_nx1_i0p5, which" in result.stdout
    result = check(LIBRARY, *views(tmp_path, cells=list(CELLS)[:1]))
    assert result.returncode == 1
    assert "gleam_case_tt: cell cml_dff_dup_nx1_i1p5 is not listed in" in result.stdout


def test_a_cell_with_a_bench_of_its_own_needs_no_liberty(tmp_path):
    arguments = views(tmp_path, cells=list(CELLS) + ["cml_bias_nx1_i0p5"])
    config = tmp_path / "config.toml"
    config.write_text(config.read_text() + '[[cell]]\nname = "cml_bias_nx1_i0p5"\nbench = "bias"\n')
    result = check(LIBRARY, *arguments)
    assert result.returncode == 0, result.stdout + result.stderr
    config.write_text(config.read_text().replace('bench = "bias"', 'legal = "1"'))
    result = check(LIBRARY, *arguments)
    assert result.returncode == 1
    assert "gleam_case_tt: no cell cml_bias_nx1_i0p5, which" in result.stdout


def test_missing_netlist_fails(tmp_path):
    arguments = views(tmp_path)
    (tmp_path / "extracted" / "cml_dff_dup_nx1_i1p5.spice").unlink()
    result = check(LIBRARY, *arguments)
    assert result.returncode == 1
    assert "cml_dff_dup_nx1_i1p5 gleam_case_tt: no netlist" in result.stdout


def test_missing_and_garbled_libraries_are_refused(tmp_path):
    arguments = views(tmp_path)
    assert check(tmp_path / "none.lib", *arguments).returncode == 2
    result = check(CASES / "liberty_garbled.lib", *arguments)
    assert result.returncode == 2
    assert "liberty_garbled.lib: line" in result.stderr
    result = check(planted(tmp_path, "direction : output ;", "direction output ;"), *arguments)
    assert result.returncode == 2
    empty = tmp_path / "empty.lib"
    empty.write_text("library (gleam_case_tt) {\n  nom_voltage : 3.3 ;\n}\n")
    assert check(empty, *arguments).returncode == 2


def test_missing_and_garbled_configurations_are_refused(tmp_path):
    arguments = views(tmp_path)
    for config in (tmp_path / "none.toml", CASES / "drives_garbled.toml", ROOT / "drives.toml"):
        result = check(LIBRARY, *arguments, "--config", config)
        assert result.returncode == 2
        assert "no [library] cells and bias" in result.stderr
    (tmp_path / "config.toml").write_text(
        '[library]\ncells = ["cml_lat_nx1_i0p5"]\nbias = {GND = "0", VEE = "-vdd / 2", VBT = "open"}\n')
    assert check(LIBRARY, *arguments).returncode == 2


def test_every_library_is_read(tmp_path):
    arguments = views(tmp_path)
    result = check(LIBRARY, tmp_path / "none.lib", *arguments)
    assert result.returncode == 2
    assert "2 cells, 0 failures" in result.stdout


def test_built_libraries():
    libraries = sorted((ROOT / "lib").glob("gleam_*.lib"))
    assert libraries, "no lib/gleam_*.lib: run char/characterise.py first"
    result = check(*libraries)
    assert result.returncode == 0, result.stdout + result.stderr
