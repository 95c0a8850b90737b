from conftest import ROOT, run


def test_generator_units(gen):
    unit = gen.parent / "gleam-unit"
    assert unit.exists(), "build/gen/gleam-unit is missing: run make first"
    result = run(unit, cwd=ROOT)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAIL" not in result.stdout
