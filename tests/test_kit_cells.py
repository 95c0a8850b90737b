import csv
import os
import sys
from pathlib import Path

import pytest

from conftest import ROOT, run

SCRIPT = ROOT / "doc" / "kit_cells.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_LEF = KIT / "lef" / "sg13g2_stdcell.lef"
KIT_LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CLOCKS = {"sg13g2_dlhq_1": "GATE", "sg13g2_dfrbpq_1": "CLK"}

ROWS = ('"101, 102, 103, 104"', '"201, 202, 203, 204"')
ENERGY_ROWS = ('"0.011, 0.012, 0.013, 0.014"', '"0.021, 0.022, 0.023, 0.024"')


def lef_text(cells=tuple(CLOCKS)):
    sizes = {"sg13g2_dlhq_1": "8.16 BY 3.78", "sg13g2_dfrbpq_1": "12.96 BY 3.78"}
    macros = [f"MACRO {cell}\n  CLASS CORE ;\n  SIZE {sizes[cell]} ;\nEND {cell}\n" for cell in cells]
    return "VERSION 5.7 ;\n" + "\n".join(macros) + "END LIBRARY\n"


def liberty_text(cells=tuple(CLOCKS), loads="0.001, 0.009, 0.05, 0.2", rows=ROWS,
                 capacitance="1,pf", time="1ps", variables=("input_net_transition", "total_output_net_capacitance"),
                 slews="0.01, 0.05"):
    index = {"input_net_transition": slews, "total_output_net_capacitance": loads}
    values = ", \\\n          ".join(rows)
    energies = ", \\\n          ".join(ENERGY_ROWS)

    def table(kind, body):
        return (f"        {kind} (test_table) {{\n"
                f"          index_1 (\"{index[variables[0]]}\");\n"
                f"          index_2 (\"{index[variables[1]]}\");\n"
                f"          values ( \\\n          {body} \\\n          );\n"
                f"        }}\n")

    text = [
        "library (test_typ) {\n",
        "  delay_model : table_lookup;\n",
        f"  capacitive_load_unit ({capacitance});\n",
        '  leakage_power_unit : "1nW";\n',
        f'  time_unit : "{time}";\n',
        '  voltage_unit : "1V";\n',
        "  nom_temperature : 27;\n",
        "  nom_voltage : 1.2;\n",
        "  lu_table_template (test_table) {\n",
        f"    variable_1 : {variables[0]};\n",
        f"    variable_2 : {variables[1]};\n",
        "  }\n",
    ]
    for cell in cells:
        clock = CLOCKS[cell]
        text += [
            f"  cell ({cell}) {{\n",
            "    area : 30.8448;\n",
            "    cell_leakage_power : 0.25;\n",
            "    pin (Q) {\n",
            '      direction : "output";\n',
            "      timing () {\n",
            f'        related_pin : "{clock}";\n',
            "        timing_type : rising_edge;\n",
            table("cell_rise", values),
            table("cell_fall", values),
            "      }\n",
            "      internal_power () {\n",
            f'        related_pin : "{clock}";\n',
            table("rise_power", energies),
            table("fall_power", energies),
            "      }\n",
            "    }\n",
            "  }\n",
        ]
    text.append("}\n")
    return "".join(text)


def kit_cells(tmp_path, lef=None, liberty=None):
    lef_path = tmp_path / "cells.lef"
    liberty_path = tmp_path / "cells.lib"
    if lef is not None:
        lef_path.write_text(lef)
    if liberty is not None:
        liberty_path.write_text(liberty)
    output = tmp_path / "kit_cells.csv"
    result = run(sys.executable, SCRIPT, output, "--lef", lef_path, "--liberty", liberty_path)
    rows = {}
    if result.returncode == 0:
        with open(output) as handle:
            rows = {row["cell"]: row for row in csv.DictReader(handle)}
    return result, rows


def refused(result, path, words):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert str(path) in lines[0]
    assert words in lines[0], lines[0]


# real kit

def test_kit_figures(tmp_path):
    assert KIT_LEF.is_file(), f"{KIT_LEF} is missing"
    assert KIT_LIBERTY.is_file(), f"{KIT_LIBERTY} is missing"
    output = tmp_path / "kit_cells.csv"
    result = run(sys.executable, SCRIPT, output, "--lef", KIT_LEF, "--liberty", KIT_LIBERTY)
    assert result.returncode == 0, result.stderr
    print(output.read_text())
    with open(output) as handle:
        rows = {row["cell"]: row for row in csv.DictReader(handle)}
    assert set(rows) == set(CLOCKS)

    assert (rows["sg13g2_dlhq_1"]["width_um"], rows["sg13g2_dlhq_1"]["height_um"]) == ("8.16", "3.78")
    assert (rows["sg13g2_dfrbpq_1"]["width_um"], rows["sg13g2_dfrbpq_1"]["height_um"]) == ("12.96", "3.78")
    for cell, row in rows.items():
        figures = {name: float(value) for name, value in row.items() if name != "cell"}
        assert figures["area_um2"] == pytest.approx(figures["width_um"] * figures["height_um"])
        assert figures["liberty_area"] == pytest.approx(figures["area_um2"], rel=1e-3)
        assert 30 < figures["ck_q_rise_ps"] < 1000, cell
        assert 30 < figures["ck_q_fall_ps"] < 1000, cell
        assert figures["slew_ps"] == pytest.approx(18.6)
        assert figures["load_ff"] == pytest.approx(1.0)
        assert 0.01 < figures["leakage_nw"] < 100, cell
        assert 0.1 < figures["q_rise_energy_fj"] < 1000, cell
        assert 0.1 < figures["q_fall_energy_fj"] < 1000, cell
        assert figures["nom_voltage_v"] == pytest.approx(1.2)
        assert figures["nom_temperature_c"] == pytest.approx(25)


# failures

def test_missing_lef_fails(tmp_path):
    result, _ = kit_cells(tmp_path, liberty=liberty_text())
    refused(result, tmp_path / "cells.lef", "not found")


def test_missing_liberty_fails(tmp_path):
    result, _ = kit_cells(tmp_path, lef=lef_text())
    refused(result, tmp_path / "cells.lib", "not found")


def test_cell_missing_from_lef_fails(tmp_path):
    result, _ = kit_cells(tmp_path, lef=lef_text(cells=("sg13g2_dlhq_1",)), liberty=liberty_text())
    refused(result, tmp_path / "cells.lef", "sg13g2_dfrbpq_1")


def test_cell_missing_from_liberty_fails(tmp_path):
    result, _ = kit_cells(tmp_path, lef=lef_text(), liberty=liberty_text(cells=("sg13g2_dfrbpq_1",)))
    refused(result, tmp_path / "cells.lib", "sg13g2_dlhq_1")


@pytest.mark.parametrize("rows, words", [
    (('"101, 102, 103, 104"', '"201, 202, 203"'), "values are"),
    (('"101, 102, 103, 104"',), "values are"),
    (('"101, 1o2, 103, 104"', '"201, 202, 203, 204"'), "'1o2' is not a number"),
    (('"101, 102,, 104"', '"201, 202, 203, 204"'), "empty entry"),
    (('"101, 102, 103, 104"', '"201, 202, 203, 204'), "cannot read"),
])
def test_garbled_table_fails(tmp_path, rows, words):
    result, _ = kit_cells(tmp_path, lef=lef_text(), liberty=liberty_text(rows=rows))
    refused(result, tmp_path / "cells.lib", words)


def test_unclosed_values_fail(tmp_path):
    liberty = liberty_text().replace("          );\n", "\n", 1)
    result, _ = kit_cells(tmp_path, lef=lef_text(), liberty=liberty)
    refused(result, tmp_path / "cells.lib", "line")


def test_missing_unit_fails(tmp_path):
    liberty = liberty_text().replace('  time_unit : "1ps";\n', "")
    result, _ = kit_cells(tmp_path, lef=lef_text(), liberty=liberty)
    refused(result, tmp_path / "cells.lib", "time_unit")


# load index choice

@pytest.mark.parametrize("loads, capacitance, position, load_ff", [
    ("0.001, 0.009, 0.05, 0.2", "1,pf", 1, 9),
    ("0.2, 0.05, 0.009, 0.001", "1,pf", 2, 9),
    ("0.0005, 0.004, 0.0115, 0.3", "1,pf", 2, 11.5),
    ("0.3, 0.0115, 0.004, 0.0005", "1,pf", 1, 11.5),
    ("1, 9, 50, 200", "1,ff", 1, 9),
    ("200, 50, 9, 1", "1,ff", 2, 9),
])
def test_load_closest_to_10ff(tmp_path, loads, capacitance, position, load_ff):
    result, rows = kit_cells(tmp_path, lef=lef_text(), liberty=liberty_text(loads=loads, capacitance=capacitance))
    assert result.returncode == 0, result.stderr
    for row in rows.values():
        assert float(row["load_ff"]) == pytest.approx(load_ff)
        assert float(row["slew_ps"]) == pytest.approx(0.01)
        assert float(row["ck_q_rise_ps"]) == pytest.approx(101 + position)
        assert float(row["ck_q_fall_ps"]) == pytest.approx(101 + position)
        # energy is read in capacitive_load_unit times voltage_unit squared
        scale = 1000 if capacitance == "1,pf" else 1
        assert float(row["q_rise_energy_fj"]) == pytest.approx((0.011 + 0.001 * position) * scale)


def test_units_are_converted(tmp_path):
    result, rows = kit_cells(tmp_path, lef=lef_text(), liberty=liberty_text(time="1ns"))
    assert result.returncode == 0, result.stderr
    row = rows["sg13g2_dfrbpq_1"]
    assert float(row["ck_q_rise_ps"]) == pytest.approx(102e3)
    assert float(row["slew_ps"]) == pytest.approx(10)
    assert float(row["leakage_nw"]) == pytest.approx(0.25)
    assert float(row["nom_temperature_c"]) == pytest.approx(27)


def test_load_first_template_reads_by_column(tmp_path):
    variables = ("total_output_net_capacitance", "input_net_transition")
    transposed = ('"101, 201"', '"102, 202"', '"103, 203"', '"104, 204"')
    liberty = liberty_text(variables=variables, rows=transposed).replace(
        '"0.011, 0.012, 0.013, 0.014", \\\n          "0.021, 0.022, 0.023, 0.024"',
        '"0.011, 0.021", \\\n          "0.012, 0.022", \\\n          "0.013, 0.023", \\\n          "0.014, 0.024"')
    result, rows = kit_cells(tmp_path, lef=lef_text(), liberty=liberty)
    assert result.returncode == 0, result.stderr
    for row in rows.values():
        assert float(row["ck_q_rise_ps"]) == pytest.approx(102)
        assert float(row["q_fall_energy_fj"]) == pytest.approx(12)
