import re

import pytest

from conftest import CASES, ROOT

BENCH = ROOT / "benches" / "swing.sp"
PINS = ("D", "D_N", "CK", "CK_N", "Q", "Q_N", "VBT", "GND", "VEE")


def instances(text):
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and fields[-1].startswith("cml_") and len(fields) == 11:
            cells[fields[0]] = (fields[-1], dict(zip(PINS, fields[1:10])))
    if not cells:
        raise ValueError("no library cell in the bench")
    return cells


def clocks(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^V\w+\s+(\w+)\s+0\s+(pulse|dc)\b", line, re.I)
        if match:
            found[match.group(1)] = match.group(2).lower()
    return {net for net, kind in found.items() if kind == "pulse"}


def measured(text):
    nets = set(re.findall(r"^meas tran \w+ find v\((\w+)\)", text, re.M))
    if not nets:
        raise ValueError("the bench measures no output")
    return nets


def faults(text):
    cells = instances(text)
    pulsed = clocks(text)
    read = measured(text)
    driver = {pins[pin]: name for name, (_, pins) in cells.items() for pin in ("Q", "Q_N")}
    found = []
    for name, (cell, pins) in cells.items():
        if pins["Q"] not in read:
            continue
        loads = [other for other, (_, opins) in cells.items() if (opins["D"], opins["D_N"]) == (pins["Q"], pins["Q_N"])]
        if not loads:
            found.append(f"{name}: no load on Q")
        for load in loads:
            lpins = cells[load][1]
            if lpins["CK"] not in pulsed or lpins["CK_N"] not in pulsed:
                found.append(f"{name}: load {load} is not clocked")
            elif (lpins["CK"], lpins["CK_N"]) != (pins["CK"], pins["CK_N"]):
                found.append(f"{name}: load {load} is not on the same clock")
        if cell.startswith("cml_lat"):
            master = driver.get(pins["D"])
            if master is None:
                found.append(f"{name}: D comes from no latch")
                continue
            mcell, mpins = cells[master]
            if mcell != cell or (mpins["CK"], mpins["CK_N"]) != (pins["CK_N"], pins["CK"]):
                found.append(f"{name}: D comes from {master}, not a {cell} on the inverted clock")
    return found


def test_every_output_is_read_in_clocked_use():
    assert faults(BENCH.read_text()) == []


def test_every_cell_of_the_bench_is_read():
    text = BENCH.read_text()
    read = {cells[1]["Q"] for cells in instances(text).values()} & measured(text)
    assert len(read) == 6


@pytest.mark.parametrize("case, fault", [
    ("swing_load_held.sp", "X1: load Xl1 is not clocked"),
    ("swing_latch_from_source.sp", "X1: D comes from no latch"),
    ("swing_master_same_clock.sp", "X1: D comes from Xm1, not a cml_lat_nx1_i0p5 on the inverted clock"),
    ("swing_load_inverted_clock.sp", "X1: load Xl1 is not on the same clock"),
    ("swing_no_load.sp", "X1: no load on Q"),
])
def test_a_bench_out_of_clocked_use_is_found(case, fault):
    assert faults((CASES / case).read_text()) == [fault]


def test_a_bench_without_cells_fails():
    with pytest.raises(ValueError, match="no library cell"):
        faults("* empty\n.end\n")


def test_a_bench_that_measures_nothing_fails():
    text = (CASES / "swing_load_held.sp").read_text()
    with pytest.raises(ValueError, match="measures no output"):
        faults(re.sub(r"^meas .*$", "", text, flags=re.M))
