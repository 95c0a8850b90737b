import re
import shutil

import pytest

from conftest import CASES, ROOT, run

GENERATOR = ROOT / "char" / "specify.py"
LIBRARY = CASES / "liberty_tt.lib"

# entries of the case library at the middle slew (0.02 ns) and the largest
# load (16 fF, 60 fF); setup and hold at the middle of both slews
EXPECTED = {
    "cml_lat_nx1_i0p5": [
        "(posedge CK => (Q +: D)) = (0.043, 0.042);",
        "(D +=> Q) = (0.034, 0.035);",
        "(posedge CK => (Q_N -: D)) = (0.044, 0.041);",
        "(D -=> Q_N) = (0.036, 0.038);",
        "$setuphold(negedge CK, posedge D, 0.015, -0.006);",
        "$setuphold(negedge CK, negedge D, 0.014, 0.003);",
    ],
    "cml_dff_dup_nx1_i1p5": [
        "(posedge CK => (Q +: D)) = (0.038, 0.037);",
        "(posedge CK => (Q_N -: D)) = (0.039, 0.036);",
        "$setuphold(posedge CK, posedge D, 0.022, -0.004);",
        "$setuphold(posedge CK, negedge D, 0.023, -0.002);",
    ],
}


def generate(out, library=LIBRARY, *variants):
    return run("python3", GENERATOR, "--lib", library, "--out", out, *variants)


def specify_lines(path):
    text = path.read_text()
    block = re.search(r"^  specify\n(.*?)^  endspecify\n", text, re.S | re.M)
    assert block, text
    return [line.split("//")[0].strip() for line in block.group(1).splitlines()]


def test_delays_are_the_chosen_entries(tmp_path):
    result = generate(tmp_path)
    assert result.returncode == 0, result.stderr
    for variant, lines in EXPECTED.items():
        path = tmp_path / f"{variant}.v"
        assert path.read_text().startswith(f"// written by char/specify.py from {LIBRARY}")
        assert f"module {variant} (" in path.read_text()
        assert specify_lines(path) == lines


def test_entry_is_stated_in_the_file(tmp_path):
    assert generate(tmp_path).returncode == 0
    text = (tmp_path / "cml_dff_dup_nx1_i1p5.v").read_text()
    assert "middle input slew and the largest load" in text
    assert "(Q +: D)) = (0.038, 0.037);  // slew 0.02 ns, load 60 fF" in text


@pytest.mark.parametrize("flags", [[], ["-gspecify"]])
def test_written_models_compile(tmp_path, flags):
    assert shutil.which("iverilog"), "iverilog is not installed"
    assert generate(tmp_path).returncode == 0
    for variant in EXPECTED:
        result = run("iverilog", *flags, "-o", tmp_path / f"{variant}.vvp", tmp_path / f"{variant}.v")
        assert result.returncode == 0, result.stderr
        assert "error" not in result.stderr.lower(), result.stderr


def test_path_delay_is_simulated(tmp_path):
    # the latch passes D to Q after the written 34 ps rise delay
    assert generate(tmp_path, LIBRARY, "cml_lat_nx1_i0p5").returncode == 0
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
  reg D = 0, CK = 1;
  wire Q, Q_N;
  cml_lat_nx1_i0p5 dut (D, !D, CK, !CK, Q, Q_N);
  initial begin
    #1 D = 1;
    #0.033 $display("before %b", Q);
    #0.002 $display("after %b", Q);
    $finish;
  end
endmodule
""")
    result = run("iverilog", "-gspecify", "-o", tmp_path / "bench.vvp", bench, tmp_path / "cml_lat_nx1_i0p5.v")
    assert result.returncode == 0, result.stderr
    result = run("vvp", "-n", tmp_path / "bench.vvp")
    assert "before 0" in result.stdout and "after 1" in result.stdout, result.stdout


def test_missing_and_garbled_drives_and_models_fail(tmp_path):
    result = run("python3", GENERATOR, "--lib", LIBRARY, "--out", tmp_path, "--drives", CASES / "drives_garbled.toml")
    assert result.returncode == 2
    result = run("python3", GENERATOR, "--lib", LIBRARY, "--out", tmp_path, "--models", tmp_path / "none")
    assert result.returncode == 2
    assert "cml_lat.v" in result.stderr or "cml_dff_dup.v" in result.stderr
    model = tmp_path / "models" / "cml_lat.v"
    model.parent.mkdir()
    model.write_text((ROOT / "verilog" / "cml_lat.v").read_text().replace("output Q, Q_N;", "output Q;"))
    result = run("python3", GENERATOR, "--lib", LIBRARY, "--out", tmp_path, "--models", model.parent,
                 "cml_lat_nx1_i0p5")
    assert result.returncode == 2
    assert "no direction for Q_N" in result.stderr
    assert not list(tmp_path.glob("*.v"))


def test_missing_and_garbled_libraries_fail(tmp_path):
    result = generate(tmp_path, tmp_path / "none.lib")
    assert result.returncode == 2
    result = generate(tmp_path, CASES / "liberty_garbled.lib")
    assert result.returncode == 2
    assert "line" in result.stderr
    assert not list(tmp_path.glob("*.v"))


@pytest.mark.parametrize("old, new, says", [
    ('values ("0.030, 0.034, 0.041", \\', 'values ("0.030, 0.034", \\', "values do not fit the index"),
    ("cell_rise (delay_3x3)", "cell_rise (delay_4x4)", "no template delay_4x4"),
    ('index_2 ("5, 30, 60") ;', 'index_2 ("60, 30, 5") ;', "total_output_net_capacitance index does not rise"),
    ('index_2 ("2, 8, 16") ;', 'index_2 ("2, 16, 16") ;', "total_output_net_capacitance index does not rise"),
    ("timing_type : hold_falling ;", "timing_type : recovery_falling ;", "timing_type recovery_falling"),
    ('data_in : "D" ;', 'data_in : "D & D_N" ;', "is not a single pin"),
    ('related_pin : "CK" ;\n        timing_type : rising_edge ;',
     'related_pin : "VBT" ;\n        timing_type : rising_edge ;', "VBT is not a port of the Verilog model"),
])
def test_unwritable_tables_fail(tmp_path, old, new, says):
    text = LIBRARY.read_text()
    assert old in text
    path = tmp_path / "planted.lib"
    path.write_text(text.replace(old, new, 1))
    result = generate(tmp_path / "out", path)
    assert result.returncode == 2
    assert says in result.stderr
    assert not (tmp_path / "out").exists()


def test_built_tt_library(tmp_path):
    library = ROOT / "lib" / "gleam_tt.lib"
    assert library.exists(), "no lib/gleam_tt.lib: run char/characterise.py first"
    result = generate(tmp_path, library)
    assert result.returncode == 0, result.stderr
    written = sorted(tmp_path.glob("*.v"))
    assert len(written) == 6
    result = run("iverilog", "-gspecify", "-o", tmp_path / "all.vvp", *written)
    assert result.returncode == 0, result.stderr


def test_even_slew_axis_takes_the_lower_middle(tmp_path):
    text = LIBRARY.read_text()
    old = ('          index_2 ("5, 30, 60") ;\n          values ("0.024, 0.029, 0.035", \\\n'
           '                  "0.025, 0.030, 0.038", \\\n                  "0.027, 0.032, 0.040") ;')
    new = ('          index_1 ("0.01, 0.02, 0.04, 0.08") ;\n          index_2 ("5, 30, 60") ;\n'
           '          values ("0.024, 0.029, 0.035", "0.025, 0.030, 0.0381", "0.027, 0.032, 0.0401", \\\n'
           '                  "0.029, 0.034, 0.0421") ;')
    assert old in text
    path = tmp_path / "even.lib"
    path.write_text(text.replace(old, new, 1))
    assert generate(tmp_path, path, "cml_dff_dup_nx1_i1p5").returncode == 0
    assert specify_lines(tmp_path / "cml_dff_dup_nx1_i1p5.v")[0] == "(posedge CK => (Q +: D)) = (0.0381, 0.037);"
