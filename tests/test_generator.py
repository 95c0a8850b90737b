import pytest

from conftest import CASES, ROOT, run, variants


def generate(gen, tmp_path, variant, *options):
    result = run(gen, "--out", tmp_path, *options, variant)
    outputs = [tmp_path / "plan" / f"{variant}.json", tmp_path / "lef" / f"{variant}.lef",
               tmp_path / "plan" / f"{variant}.rules.txt"]
    return result, outputs


def refused(result, outputs, message, code=2):
    assert result.returncode == code, result.stderr
    assert message in result.stderr
    assert not any(path.exists() for path in outputs)


@pytest.mark.parametrize("variant", variants())
def test_variants_generate(gen, tmp_path, variant):
    result, outputs = generate(gen, tmp_path, variant)
    assert result.returncode == 0, result.stderr
    assert all(path.exists() for path in outputs)


@pytest.mark.parametrize("case, variant, message", [
    ("drives_nx0.toml", "cml_lat_nx0_i0p5", "Nx 0 outside 1..10"),
    ("drives_nx11.toml", "cml_lat_nx11_i0p5", "Nx 11 outside 1..10"),
    ("drives_icmax.toml", "cml_lat_nx1_i3p55", "3.55 mA is above npn13G2 ICMAX 3.5 mA"),
    ("drives_nx2.toml", "cml_lat_nx2_i7p1", "3.55 mA is above npn13G2 ICMAX 3.5 mA"),
])
def test_bad_drive(gen, tmp_path, case, variant, message):
    result, outputs = generate(gen, tmp_path, variant, "--drives", CASES / case)
    refused(result, outputs, message)


def test_unknown_cell(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_foo_nx1_i0p5")
    refused(result, outputs, "unknown cell cml_foo")


def test_unnamed_variant(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_lat")
    refused(result, outputs, "is not named")


@pytest.mark.parametrize("case, line", [
    ("rules_garbled_value.rules", "bad value 0,18"),
    ("rules_garbled_fields.rules", "Sal.b       SalBlock  space       0.42"),
])
def test_garbled_rule_row(gen, tmp_path, case, line):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5", "--rules", CASES / case)
    refused(result, outputs, line)


def test_missing_rule_table(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5", "--rules", tmp_path / "none.rules")
    refused(result, outputs, "missing rule table")


def test_garbled_pcell_table(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5", "--pcells", CASES / "pcells_garbled.pcells")
    refused(result, outputs, "cannot read: npn13G2 1 trans TRANS -2.450 -2.430 2.45O 2.880")


def test_missing_pcell_table(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5", "--pcells", tmp_path / "none.pcells")
    refused(result, outputs, "missing PCell table")


@pytest.mark.parametrize("case, rule", [
    ("rules_tight_npnG2_d1.rules", "npnG2.d1"),
    ("rules_tight_M1_b.rules", "M1.b"),
])
def test_tightened_rule_is_unsat(gen, tmp_path, case, rule):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5", "--rules", CASES / case)
    refused(result, outputs, f"unsat: {rule}\n", code=3)


def rows(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            found[fields[0]] = fields
    return found


@pytest.mark.parametrize("case", sorted(CASES.glob("rules_*.rules")), ids=lambda p: p.name)
def test_rule_cases_differ_in_one_row(case):
    table, copy = rows(ROOT / "rules" / "sg13g2.rules"), rows(case)
    assert table.keys() == copy.keys(), f"{case.name} lists other rules than rules/sg13g2.rules"
    changed = [name for name in table if table[name] != copy[name]]
    assert len(changed) == 1, f"{case.name} changes {changed}; keep it one row off the table"


def test_rule_report_states_every_row(gen, tmp_path):
    result, outputs = generate(gen, tmp_path, "cml_lat_nx1_i0p5")
    assert result.returncode == 0, result.stderr
    report = outputs[2].read_text().splitlines()
    states = {line.split()[0]: line.split()[3] for line in report if not line.startswith("#")}
    assert states.keys() == rows(ROOT / "rules" / "sg13g2.rules").keys()
    assert set(states.values()) <= {"binding", "slack", "unused", "read", "margin"}
    assert states["npnG2.b"] == "binding"


@pytest.mark.parametrize("variant", variants())
def test_no_rule_row_violated(gen, tmp_path, variant):
    result, outputs = generate(gen, tmp_path, variant)
    assert result.returncode == 0, result.stderr
    report = outputs[2].read_text()
    assert "VIOLATED" not in report, report
