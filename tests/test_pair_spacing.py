import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "study"))
import spacing  # noqa: E402

KLAYOUT_PATH = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout"
LOADS = {"X", "XN", "Y", "YN"}
NAMES = {"X": "Q", "XN": "Q_N"}


def latch(place):
    # circuit C: P1 and S2 collect on X, XN; P2 and S1 on Y, YN
    devices = {
        "P1a": ("XN", "D", "NP1"), "P1b": ("X", "DN", "NP1"),
        "P2a": ("YN", "D", "NP2"), "P2b": ("Y", "DN", "NP2"),
        "S1a": ("YN", "X", "NS1"), "S1b": ("Y", "XN", "NS1"),
        "S2a": ("XN", "Y", "NS2"), "S2b": ("X", "YN", "NS2"),
    }
    return [{"x": place[name][0], "y": place[name][1], "c": c, "b": b, "e": e}
            for name, (c, b, e) in devices.items()]


def spread(offset=40.0, **moved):
    # X side on the left, Y side offset to the right
    place = {"P1a": (0, 0), "P1b": (5.8, 0), "S2a": (0, 6.2), "S2b": (5.8, 6.2),
             "P2a": (offset + 5.8, 0), "P2b": (offset, 0), "S1a": (offset + 5.8, 6.2), "S1b": (offset, 6.2)}
    place.update(moved)
    return place


def test_distances_of_a_spread_latch():
    rows = spacing.spacing("cell", latch(spread()), LOADS, NAMES)
    assert len(rows) == 1
    row = rows[0]
    assert row["latch"] == "Q/Q_N"
    assert row["storage_pair_1_um"] == row["storage_pair_2_um"] == 5.8
    assert row["x_y_any_um"] == 34.2
    assert row["s1_s2_um"] == 34.2


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_pairs_in_either_order(reverse):
    place = spread(S1a=(47.0, 6.2))
    devices = latch(place)
    if reverse:
        devices.reverse()
    row = spacing.spacing("cell", devices, LOADS, NAMES)[0]
    assert sorted([row["storage_pair_1_um"], row["storage_pair_2_um"]]) == [5.8, 7.0]
    assert row["x_y_any_um"] == 34.2


@pytest.mark.parametrize("gap, short", [(spacing.LIMIT_UM - 0.01, True), (spacing.LIMIT_UM + 0.01, False)])
def test_limit_from_both_sides(gap, short):
    rows = spacing.spacing("cell", latch(spread(offset=5.8 + gap)), LOADS, NAMES)
    assert bool(spacing.below(rows)) == short


def test_pass_pair_beside_the_other_storage_pair_fails():
    # P1b (collects X) one pitch from S1b (collects Y)
    rows = spacing.spacing("cell", latch(spread(P1b=(34.2, 0))), LOADS, NAMES)
    assert rows[0]["x_y_any_um"] == 5.8
    assert spacing.below(rows)


def test_same_polarity_apart_from_any():
    # S1a collects on YN, which holds the same bit as XN; P1b collects on X
    place = spread(S1a=(5.8 + 23.0, 6.2))
    row = spacing.spacing("cell", latch(place), LOADS, NAMES)[0]
    assert row["x_y_any_um"] == 23.0
    assert row["x_y_same_polarity_um"] == round(((23.0 + 5.8) ** 2) ** 0.5, 3)


def test_no_storage_pairs_is_refused():
    devices = [d for d in latch(spread()) if d["e"] not in ("NS1", "NS2")]
    with pytest.raises(spacing.Refused):
        spacing.spacing("cell", devices, LOADS, NAMES)


def pair_spacing(*paths, tmp_path):
    env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH, TMPDIR=str(tmp_path))
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / "study" / "pair_spacing.py"), "-rd",
                           "gds=" + " ".join(str(p) for p in paths), "-rd", f"out={tmp_path / 'spacing.csv'}"],
                          capture_output=True, text=True, env=env, timeout=300)


def test_missing_gds_is_refused(tmp_path):
    result = pair_spacing(tmp_path / "none.gds", tmp_path=tmp_path)
    assert result.returncode == 2
    assert "no such GDS" in result.stderr


def test_gds_without_storage_hbts_is_refused(tmp_path):
    gds = ROOT / "build" / "gds" / "cml_lat_nx1_i0p5.gds"
    assert gds.exists(), "run make first"
    result = pair_spacing(gds, tmp_path=tmp_path)
    assert result.returncode == 2
    assert "no storage HBTs joining two sides of a latch" in result.stderr


def test_built_circuit_c_cells(tmp_path):
    cells = sorted((ROOT / "build" / "gds").glob("cml_*_dup_*.gds"))
    assert len(cells) >= 4, "run make first"
    result = pair_spacing(*cells, tmp_path=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "BELOW" not in result.stdout
