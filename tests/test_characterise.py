import os
import shutil
import sys
from pathlib import Path

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "checks"))
import characterise as char  # noqa: E402
import liberty  # noqa: E402

CharError = char.CharError
RAILS = (-0.3, 0.0)
SWING = 0.3


def project():
    return char.load_project(ROOT / "signoff" / "gleam.toml")


def wave(times, **columns):
    names = {"q": "v(q)", "q_n": "v(q_n)", "d": "v(d)", "d_n": "v(d_n)", "ck": "v(ck)", "ck_n": "v(ck_n)",
             "i_d": "i(vd)", "i_d_n": "i(vd_n)", "i_ck": "i(vck)", "i_ck_n": "i(vck_n)", "i_vee": "i(vmeas_vee)",
             "i_vbt": "i(vstep_vbt)"}
    data = {name: [0.0] * len(times) for name in char.DATA}
    for key, values in columns.items():
        data[names[key]] = [values(moment) for moment in times] if callable(values) else list(values)
    return char.Waveform(list(times), data)


def ramp(start, stop, first, last):
    def value(moment):
        if moment <= start:
            return first
        if moment >= stop:
            return last
        return first + (last - first) * (moment - start) / (stop - start)
    return value


def grid(stop, step=0.5):
    return [index * step for index in range(int(stop / step) + 1)]


# configuration and levels

def test_corners_and_levels_come_from_the_configuration():
    found = project()
    assert sorted(found.corners) == ["ff", "ss", "tt"]
    assert [found.corners[name].vdd for name in ("tt", "ss", "ff")] == [3.3, 3.135, 3.465]
    levels = char.corner_levels(found, found.corners["ss"])
    assert levels["D"] == (-0.3, 0.0)
    assert levels["CK_N"] == pytest.approx((-1.059, -0.759))
    assert char.output_rails(levels["Q"]) == pytest.approx(RAILS)


@pytest.mark.parametrize("text", ["-0.3 -", "vcc", "__import__('os')", "2 ** 3", ""])
def test_a_garbled_level_fails(text):
    with pytest.raises(CharError):
        char.evaluate(text, {"vbe": 0.8})


def test_level_arithmetic():
    assert char.evaluate("-0.3 - vbe", {"vbe": 0.845}) == pytest.approx(-1.145)
    assert char.evaluate("-vdd / 2", {"vdd": 3.3}) == pytest.approx(-1.65)


def test_a_missing_level_fails():
    found = project()
    del found.levels["CK_N"]
    with pytest.raises(CharError, match="CK_N"):
        char.corner_levels(found, found.corners["tt"])


def test_a_level_pair_upside_down_fails():
    found = project()
    found.levels["D"] = ["0", "-0.3"]
    with pytest.raises(CharError, match="not above"):
        char.corner_levels(found, found.corners["tt"])


def test_a_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(CharError):
        char.load_project(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[library\ncells = [")
    with pytest.raises(CharError):
        char.load_project(garbled)
    lacking = tmp_path / "lacking.toml"
    lacking.write_text('kit = "ihp-sg13g2"\n[library]\ncells = ["x"]\nlevels = {}\n')
    with pytest.raises(CharError, match="fixture"):
        char.load_project(lacking)
    partial = tmp_path / "partial.toml"
    partial.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nlib = ["x.lib"]\n'
                       '[library]\ncells = ["x"]\nfixture = ""\nlevels = {}\n')
    with pytest.raises(CharError, match="a corner has no"):
        char.load_project(partial)


def test_a_cell_with_a_bench_of_its_own_is_not_characterised(tmp_path):
    assert "cml_bias_nx1_i0p5" not in project().cells
    assert "cml_lat_nx1_i0p5" in project().cells
    config = tmp_path / "bench.toml"
    config.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\nres = "typ"\ncap = "typ"\n'
                      'hbt = "typ"\nvdd = 3.3\ntemp = 27\n[library]\ncells = ["a", "b"]\nfixture = ""\nlevels = {}\n'
                      '[[cell]]\nname = "a"\nbench = "bias"\n[[cell]]\nname = "b"\nlegal = "1"\n')
    assert char.load_project(config).cells == ["b"]


def test_a_fixture_of_library_cells_brings_their_netlists(tmp_path):
    config = tmp_path / "fixture.toml"
    config.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\nres = "typ"\ncap = "typ"\n'
                      'hbt = "typ"\nvdd = 3.3\ntemp = 27\n[library]\ncells = ["a", "b"]\n'
                      'fixture = """\nXBIAS VBT GND VEEB b\nVEEB VEEB GND {-vdd}\nXOTHER VBT GND c\n"""\nlevels = {}\n'
                      '[[cell]]\nname = "b"\nbench = "bias"\n')
    found = char.load_project(config)
    assert found.cells == ["a"] and found.fixture_cells == ["b"]
    setting = setting_for()
    setting.fixture = found.fixture
    setting.fixture_netlists = [Path("netlists/b.spice")]
    run = char.Run("plain", {"D": 0, "D_N": 1, "CK": 0, "CK_N": 1}, [], {"Q": 1.0, "Q_N": 1.0}, 100.0)
    text = char.deck_text(setting, "test", [run])
    assert '.include "netlists/b.spice"' in text
    assert text.index('.include "netlists/b.spice"') < text.index("XBIAS VBT GND VEEB b")
    assert char.load_project(ROOT / "signoff" / "gleam.toml").fixture_cells == []


# stimuli

def test_an_edge_is_a_ramp_centred_on_its_time():
    points = char.pwl_points((-0.3, 0.0), 0, [char.Edge("D", 100.0, 1, 20.0)])
    flat = [value for point in points for value in point]
    assert flat == pytest.approx([0.0, -0.3, 100.0 - 50 / 3, -0.3, 100.0 + 50 / 3, 0.0])


def test_the_complement_moves_against_its_pin():
    run = char.Run("x", {"D": 0, "CK": 1}, [char.Edge("D", 100.0, 1, 20.0)], {"Q": 0, "Q_N": 0}, 300.0)
    levels = {"D": (-0.3, 0.0), "D_N": (-0.3, 0.0)}
    assert [level for _, level in char.source_points(run, "D_N", levels)] == [0.0, 0.0, -0.3]


def test_overlapping_or_idle_edges_fail():
    with pytest.raises(CharError, match="overlaps"):
        char.pwl_points((-0.3, 0.0), 0, [char.Edge("D", 100.0, 1, 20.0), char.Edge("D", 130.0, 0, 20.0)])
    with pytest.raises(CharError, match="already"):
        char.pwl_points((-0.3, 0.0), 0, [char.Edge("D", 100.0, 0, 20.0)])
    with pytest.raises(CharError, match="time zero"):
        char.pwl_points((-0.3, 0.0), 0, [char.Edge("D", 10.0, 1, 70.0)])


def test_states_are_set_up_two_nanoseconds_apart():
    run, edge = char.delay_run("x", True, "CK", 1, 10.0, "Q", 5.0, False)
    moments = [item.time for item in run.edges]
    assert [b - a for a, b in zip(moments, moments[1:])] == [1000.0, 1000.0, 2000.0]
    assert edge is run.edges[-1] and run.loads == {"Q": 5.0, "Q_N": 0.0}
    run, _ = char.delay_run("x", False, "D", 0, 10.0, "Q_N", 5.0, True)
    assert run.loads == {"Q": 5.0, "Q_N": 5.0}
    with pytest.raises(CharError):
        char.delay_run("x", True, "D", 1, 10.0, "Q", 5.0, True)


def test_the_grid_steps_inside_its_windows_only():
    points = char.grid_points([(100.0, 110.0)], 500.0)
    inside = [moment for moment, _ in points if 100.0 <= moment <= 110.0]
    assert inside == [100.0, 102.0, 104.0, 106.0, 108.0, 110.0]
    assert points[-1][0] > 500.0


# measurements

def test_crossings_interpolate_and_keep_their_sense():
    times = [0.0, 10.0, 20.0, 30.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert char.crossings(times, values, 0.25) == [(2.5, 1), (17.5, -1), (22.5, 1)]
    assert char.first_crossing(times, values, 0.25, -1, 0.0) == 17.5
    assert char.first_crossing(times, values, 0.25, 1, 5.0) == 22.5
    assert char.first_crossing(times, values, 5.0, 1, 0.0) is None


@pytest.mark.parametrize("low", [-0.3, -0.27])
def test_output_edge_takes_its_thresholds_on_the_swing_it_makes(low):
    found = wave(grid(600.0), q=ramp(200.0, 300.0, low, 0.0), q_n=ramp(200.0, 300.0, 0.0, low))
    assert char.output_edge(found, RAILS, "Q", 1, 100.0, 600.0) == pytest.approx((250.0, 60.0))
    assert char.output_edge(found, RAILS, "Q_N", 0, 100.0, 600.0) == pytest.approx((250.0, 60.0))


@pytest.mark.parametrize("swing, switches", [(0.1501, True), (0.1499, False)])
def test_an_output_must_swing_half_the_levels(swing, switches):
    found = wave(grid(600.0), q=ramp(200.0, 300.0, -swing, 0.0))
    if switches:
        assert char.output_edge(found, RAILS, "Q", 1, 100.0, 600.0)[0] == pytest.approx(250.0)
    else:
        with pytest.raises(CharError, match="does not switch"):
            char.output_edge(found, RAILS, "Q", 1, 100.0, 600.0)


def test_the_baseline_steps_at_the_edge():
    times = grid(400.0)
    # a 1 uA step at 200 ps with 10 fC in a pulse on top of it
    current = [1e-6 * (moment >= 200.0) + (1e-3 if 195.0 <= moment < 205.0 else 0.0) for moment in times]
    area = char.stepped_area(times, current, 150.0, 200.0, 350.0)
    assert area * 1e-12 == pytest.approx(1e-14, rel=0.06)


def test_halfway_is_the_same_in_either_order():
    assert char.halfway((10.0, 30.0, 1.0), (12.0, 20.0, -1.0)) == (11.0, 25.0, 0.0)
    assert char.halfway((12.0, 20.0, -1.0), (10.0, 30.0, 1.0)) == (11.0, 25.0, 0.0)


def pair(times, delay, event=100.0, bounce=0.0):
    """Q rising and Q_N falling, crossing at event + delay, with Q - Q_N falling back by bounce"""
    middle = event + delay
    q = ramp(middle - 10.0, middle + 10.0, -0.3, 0.0)
    q_n = ramp(middle - 10.0, middle + 10.0, 0.0, -0.3)

    def dip(moment):
        return -bounce / 2 if middle + 30.0 <= moment < middle + 40.0 else 0.0

    return wave(times, q=lambda moment: q(moment) + dip(moment), q_n=lambda moment: q_n(moment) - dip(moment))


@pytest.mark.parametrize("share, stores", [(1.0099, True), (1.0101, False)])
def test_push_out_either_side_of_one_percent(share, stores):
    times = grid(400.0, 0.05)
    kept = pair(times, 20.0)
    test = pair(times, 20.0 * share)
    ok, why = char.judge(test, kept, RAILS, 1, True, (100.0, 100.0), (50.0, 50.0))
    assert ok is stores, why


def test_push_out_is_judged_on_q_alone():
    # Q_N late by 5 % while Q keeps its time: the arcs check measures Q single-ended, and so does judge
    times = grid(400.0, 0.05)
    kept = pair(times, 20.0)
    late = pair(times, 21.0)
    test = wave(times, q=kept["v(q)"], q_n=late["v(q_n)"])
    ok, why = char.judge(test, kept, RAILS, 1, True, (100.0, 100.0), (50.0, 50.0))
    assert ok, why
    test = wave(times, q=late["v(q)"], q_n=kept["v(q_n)"])
    assert char.judge(test, kept, RAILS, 1, True, (100.0, 100.0), (50.0, 50.0))[0] is False


def test_a_reference_run_that_does_not_switch_fails_the_search():
    times = grid(400.0, 0.05)
    still = wave(times, q=lambda moment: 0.0, q_n=lambda moment: -0.3)
    with pytest.raises(char.CharError, match="reference run"):
        char.judge(still, still, RAILS, 1, True, (100.0, 100.0), (50.0, 50.0))


@pytest.mark.parametrize("extra, stores", [(0.0099, True), (0.0101, False)])
def test_q_bounce_either_side_of_one_percent_of_the_swing(extra, stores):
    times = grid(400.0, 0.05)
    # Q takes half of the pair's bounce
    kept = pair(times, 20.0, bounce=0.02)
    test = pair(times, 20.0, bounce=0.02 + extra * 2 * SWING)
    ok, why = char.judge(test, kept, RAILS, 1, True, (100.0, 100.0), (50.0, 50.0))
    assert ok is stores, why


def held(times, bump_q, bump_q_n):
    """Q high and Q_N low, each bumped towards the other for 10 ps"""
    def bumped(level, size, sense):
        return lambda moment: level - sense * (size if 120.0 <= moment < 130.0 else 0.0)
    return wave(times, q=bumped(0.0, bump_q, 1), q_n=bumped(-0.3, bump_q_n, -1))


@pytest.mark.parametrize("output", ["Q", "Q_N"])
@pytest.mark.parametrize("extra, stores", [(0.0029, True), (0.0031, False)])
def test_a_held_output_either_side_of_one_percent(output, extra, stores):
    times = grid(400.0)
    kept = held(times, 0.05, 0.04)
    test = held(times, 0.05 + extra * (output == "Q"), 0.04 + extra * (output == "Q_N"))
    ok, why = char.judge(test, kept, RAILS, 1, False, (100.0, 100.0), (50.0, 50.0))
    assert ok is stores, why
    if not stores:
        assert why.startswith(output + " ")


@pytest.mark.parametrize("level, stores", [(-0.0599, True), (-0.0601, False)])
def test_an_output_must_end_past_its_slew_threshold(level, stores):
    test = wave(grid(400.0), q=lambda moment: level, q_n=lambda moment: -0.3)
    assert char.judge(test, test, RAILS, 1, False, (100.0, 100.0), (50.0, 50.0))[0] is stores
    test = wave(grid(400.0), q=lambda moment: 0.0, q_n=lambda moment: -0.3 - level)
    assert char.judge(test, test, RAILS, 1, False, (100.0, 100.0), (50.0, 50.0))[0] is stores


@pytest.mark.parametrize("drift, stores", [(0.0029, True), (0.0031, False)])
def test_an_output_must_end_at_rest(drift, stores):
    test = wave(grid(400.0), q=ramp(350.0, 400.0, -drift, 0.0), q_n=lambda moment: -0.3)
    assert char.judge(test, test, RAILS, 1, False, (100.0, 100.0), (50.0, 50.0))[0] is stores


def test_bisection_takes_a_fixed_count_and_gives_the_least_pass():
    calls = []

    def passes(offset):
        calls.append(offset)
        return offset >= 23.3

    found = char.least_passing(passes, -50.0, 150.0, 10)
    assert len(calls) == 12
    assert 23.3 <= found <= 23.3 + 200.0 / 2 ** 10


def test_bisection_refuses_a_bracket_that_does_not_hold():
    with pytest.raises(CharError, match="fails even"):
        char.least_passing(lambda offset: False, -50.0, 150.0, 11)
    with pytest.raises(CharError, match="passes already"):
        char.least_passing(lambda offset: True, -50.0, 150.0, 11)


def setting_for(cell="cml_lat_nx1_i0p5", vdd=3.3):
    corner = char.Corner("tt", "tt", "typ", "typ", "typ", vdd, 27.0, {"vbe": 0.845})
    levels = {"D": (-0.3, 0.0), "D_N": (-0.3, 0.0), "CK": (-1.145, -0.845), "CK_N": (-1.145, -0.845),
              "Q": (-0.27, -0.03), "Q_N": (-0.27, -0.03)}
    return char.Setting(cell, corner, Path("none.spice"), levels, RAILS, "", [], Path("none"))


@pytest.mark.parametrize("charges", [(8.0, 5.0, 6.0), (5.0, 8.0, 6.0)])
def test_the_walk_weighs_each_level_of_the_other_input_alike(charges):
    edges = [char.Edge("D", 200.0, 1, 20.0), char.Edge("CK", 450.0, 0, 20.0), char.Edge("D", 700.0, 0, 20.0),
             char.Edge("D", 950.0, 1, 20.0)]
    pulses = []
    for edge, size in zip([edges[0], edges[2], edges[3]], charges):
        # size fF over 0.3 V, pushed in during 10 ps, on top of a base current that steps
        amplitude = size * 1e-15 * 0.3 / 10e-12
        pulses.append((edge.time, -amplitude if edge.value else amplitude))

    def current(moment):
        base = 2e-6 if 200.0 <= moment < 700.0 else 1e-6
        return base + sum(size for centre, size in pulses if centre - 5.0 <= moment < centre + 5.0)

    def data(moment):
        if moment < 450.0:
            return ramp(183.3, 216.7, -0.3, 0.0)(moment)
        if moment < 820.0:
            return ramp(683.3, 716.7, 0.0, -0.3)(moment)
        return ramp(933.3, 966.7, -0.3, 0.0)(moment)

    steps = [char.Edge("VBT", 1200.0, 1, 20.0), char.Edge("VBT", 1450.0, 0, 20.0)]

    def bias(moment):
        # 2 fF over 10 mV in and out, above a base current that follows the step
        pulse = 2e-15 * 0.01 / 10e-12
        base = 1e-6 if 1200.0 <= moment < 1450.0 else 0.0
        return base - pulse * (1195.0 <= moment < 1205.0) + pulse * (1445.0 <= moment < 1455.0)

    found = wave(grid(1700.0, 0.25), d=data, i_d=current, ck=ramp(433.3, 466.7, -0.845, -1.145),
                 i_vee=lambda moment: 5e-4, i_vbt=bias)
    figures = char.walk_figures(found, setting_for(), edges, steps)
    transparent, held = charges[0], (charges[1] + charges[2]) / 2
    assert figures["capacitance"]["D"] == pytest.approx((transparent + held) / 2, rel=0.02)
    assert figures["capacitance"]["VBT"] == pytest.approx(2.0, rel=0.02)
    assert figures["capacitance"]["CK"] == pytest.approx(0.0, abs=1e-9)
    assert figures["leakage"] == pytest.approx(1650.0)
    assert set(figures["states"]) == {"CK & !D", "CK & D", "!CK & D", "!CK & !D"}


def test_a_walk_that_never_moves_a_pin_fails():
    times = grid(400.0)
    found = wave(times, d=ramp(183.3, 216.7, -0.3, 0.0), i_vee=lambda moment: 5e-4)
    with pytest.raises(CharError, match="never moves CK"):
        char.walk_figures(found, setting_for(), [char.Edge("D", 200.0, 1, 20.0)], [])


def test_a_walk_that_never_steps_vbt_fails():
    edges = [char.Edge("D", 200.0, 1, 20.0), char.Edge("CK", 450.0, 0, 20.0)]
    found = wave(grid(700.0), d=ramp(183.3, 216.7, -0.3, 0.0), ck=ramp(433.3, 466.7, -0.845, -1.145),
                 i_vee=lambda moment: 5e-4)
    with pytest.raises(CharError, match="never steps VBT"):
        char.walk_figures(found, setting_for(), edges, [])


def test_a_cell_drawing_nothing_fails():
    edges = [char.Edge("D", 200.0, 1, 20.0), char.Edge("CK", 450.0, 0, 20.0)]
    found = wave(grid(700.0), d=ramp(183.3, 216.7, -0.3, 0.0), ck=ramp(433.3, 466.7, -0.845, -1.145))
    with pytest.raises(CharError, match="no current"):
        char.walk_figures(found, setting_for(), edges, [])


def test_the_load_axis_reaches_the_stated_load():
    assert char.load_axis(34.7)[-1] == 35.0
    assert char.load_axis(35.0)[-1] == 35.0
    assert char.load_axis(35.001)[-1] == 36.0
    assert char.load_axis(34.7)[0] == 2.188


# files

def data_file(path, rows, header=None):
    header = header or ["time"] + char.DATA
    lines = [" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def rows(count=3):
    return [[index * 1e-12] + [0.0] * len(char.DATA) for index in range(count)]


def test_a_data_file_is_read_in_picoseconds(tmp_path):
    data_file(tmp_path / "a.txt", rows())
    assert char.read_waveform(tmp_path / "a.txt").time == pytest.approx([0.0, 1.0, 2.0])


def test_a_missing_garbled_or_short_data_file_fails(tmp_path):
    with pytest.raises(CharError, match="cannot read"):
        char.read_waveform(tmp_path / "none.txt")
    data_file(tmp_path / "header.txt", rows(), ["time", "v(q)"])
    with pytest.raises(CharError, match="columns"):
        char.read_waveform(tmp_path / "header.txt")
    data_file(tmp_path / "garbled.txt", rows())
    text = (tmp_path / "garbled.txt").read_text().replace("0.000000e+00", "nan?", 3)
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(CharError, match="garbled"):
        char.read_waveform(tmp_path / "garbled.txt")
    backwards = rows()
    backwards[2][0] = 0.0
    data_file(tmp_path / "back.txt", backwards)
    with pytest.raises(CharError, match="back"):
        char.read_waveform(tmp_path / "back.txt")
    data_file(tmp_path / "short.txt", rows(1))
    with pytest.raises(CharError, match="no data"):
        char.read_waveform(tmp_path / "short.txt")


def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


def simulate_with(tmp_path, body):
    setting = setting_for()
    setting.folder = tmp_path / "work"
    run = char.Run("r", {"D": 0, "CK": 1}, [], {"Q": 0.0, "Q_N": 0.0}, 100.0)
    return char.simulate(setting, "t", [run], fake_ngspice(tmp_path, body))


def test_ngspice_exiting_with_an_error_fails(tmp_path):
    with pytest.raises(CharError, match="exited with 1"):
        simulate_with(tmp_path, "exit 1")


def test_an_error_in_the_log_fails(tmp_path):
    with pytest.raises(CharError, match="Timestep too small"):
        simulate_with(tmp_path, "echo 'doAnalyses: TRAN:  Timestep too small'")


# a fake ngspice that stops on a deck without a start for the outputs and writes data for one with it
APART = "grep -q '^.ic v(q)=-0.27 v(q_n)=-0.03$' deck.sp && printf '%s\\n%s\\n%s\\n' '{header}' '{line}' '{later}' > r.txt || echo '{fault}'"


def apart_body(fault):
    header = " ".join(["time"] + char.DATA)
    line = " ".join(["0"] * (len(char.DATA) + 1))
    later = " ".join(["1e-12"] + ["0"] * len(char.DATA))
    return APART.format(header=header, line=line, later=later, fault=fault)


def test_a_step_fault_reruns_the_deck_with_the_outputs_apart(tmp_path):
    found = simulate_with(tmp_path, apart_body("doAnalyses: TRAN:  Timestep too small"))
    assert found["r"].time == [0.0, 1.0]
    assert "Timestep too small" in (tmp_path / "work" / "t" / "deck_symmetric.log").read_text()


def test_another_fault_is_not_rerun(tmp_path):
    with pytest.raises(CharError, match="singular matrix"):
        simulate_with(tmp_path, apart_body("singular matrix"))


def test_the_outputs_start_apart_only_on_a_rerun():
    setting = setting_for()
    setting.levels = dict(setting.levels, Q=(-0.28, -0.02), Q_N=(-0.28, -0.02))
    run = char.Run("plain", {"D": 0, "D_N": 1, "CK": 0, "CK_N": 1}, [], {"Q": 1.0, "Q_N": 1.0}, 100.0)
    assert ".ic " not in char.deck_text(setting, "test", [run])
    text = char.deck_text(setting, "test", [run], start_apart=True)
    assert ".ic v(q)=-0.28 v(q_n)=-0.02\n" in text
    assert text.index(".ic ") < text.index(".control")


def test_a_run_that_writes_nothing_fails(tmp_path):
    with pytest.raises(CharError, match="cannot read"):
        simulate_with(tmp_path, "exit 0")


def test_a_hung_ngspice_is_killed_and_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "HANG_S", 1)
    with pytest.raises(CharError, match="killed"):
        simulate_with(tmp_path, "sleep 5")


def test_a_run_that_writes_its_data_is_read(tmp_path):
    header = " ".join(["time"] + char.DATA)
    line = " ".join(["0"] * (len(char.DATA) + 1))
    later = " ".join(["1e-12"] + ["0"] * len(char.DATA))
    found = simulate_with(tmp_path, f"printf '%s\\n%s\\n%s\\n' '{header}' '{line}' '{later}' > r.txt")
    assert found["r"].time == [0.0, 1.0]


def test_a_netlist_must_exist_be_fresh_and_have_the_ports(tmp_path):
    netlist, layout = tmp_path / "c.spice", tmp_path / "c.gds"
    with pytest.raises(CharError, match="signoff extract"):
        char.check_netlist(netlist, "c", layout)
    netlist.write_text(".subckt c D D_N CK CK_N Q Q_N VBT GND VEE\n.ends\n")
    char.check_netlist(netlist, "c", layout)
    layout.write_text("")
    os.utime(netlist, (1000, 1000))
    with pytest.raises(CharError, match="older"):
        char.check_netlist(netlist, "c", layout)
    netlist.write_text(".subckt c D_N D CK CK_N Q Q_N VBT GND VEE\n.ends\n")
    with pytest.raises(CharError, match="ports"):
        char.check_netlist(netlist, "c", layout)


def test_the_area_comes_from_the_lef(tmp_path):
    assert char.lef_area(ROOT / "lef" / "cml_lat_nx1_i0p5.lef") == pytest.approx(25.44 * 26.88)
    (tmp_path / "x.lef").write_text("MACRO x\nEND x\n")
    with pytest.raises(CharError, match="SIZE"):
        char.lef_area(tmp_path / "x.lef")


# liberty

def results(flop, loads):
    grid5 = [[float(row + column) for column in range(len(loads))] for row in range(len(char.SLEWS_PS))]
    entry = {"delay": grid5, "slew": grid5, "energy": grid5}
    delays = {}
    for related in (["CK"] if flop else ["D", "CK"]):
        for new in (1, 0):
            for output in char.OUTPUTS:
                delays[(related, new, output)] = entry
    square = [[1.0] * len(char.CONSTRAINT_SLEWS_PS)] * len(char.CONSTRAINT_SLEWS_PS)
    return {"walk": {"capacitance": {pin: 7.0 for pin in ("D", "D_N", "CK", "CK_N", "VBT")}, "leakage": 1650.0,
                     "states": {"CK & D": 1650.0}},
            "delays": delays, "constraints": {(check, new): square for check in ("setup", "hold") for new in (1, 0)}}


def test_the_liberty_reads_back():
    corner = project().corners["tt"]
    loads = {"nx1_i0p5": char.load_axis(34.7)}
    cells = ["cml_lat_nx1_i0p5", "cml_dff_dup_nx1_i0p5"]
    text = char.liberty_text(corner, cells, {"cml_lat_nx1_i0p5": results(False, loads["nx1_i0p5"]),
                                             "cml_dff_dup_nx1_i0p5": results(True, loads["nx1_i0p5"])},
                             {cell: 100.0 for cell in cells}, loads)
    assert text.splitlines()[0] == "/* generated by char/characterise.py, do not edit */"
    library = liberty.parse(text)
    assert library.name == "gleam_tt" and library.number("nom_voltage") == 3.3
    assert ["VEE", "-3.3"] in library.lists("voltage_map") and ["GND", "0"] in library.lists("voltage_map")
    latch, flop = library.children("cell")
    assert [pin.value("pg_type") for pin in latch.children("pg_pin")] == ["primary_power", "primary_ground"]
    assert latch.children("latch")[0].value("enable") == "CK"
    assert flop.children("ff")[0].value("clocked_on") == "CK"

    def kinds(cell, name):
        pin = next(pin for pin in cell.children("pin") if pin.name == name)
        return sorted((timing.value("related_pin"), timing.value("timing_type") or "combinational")
                      for timing in pin.children("timing"))

    assert kinds(latch, "D") == [("CK", "hold_falling"), ("CK", "setup_falling")]
    assert kinds(flop, "D") == [("CK", "hold_rising"), ("CK", "setup_rising")]
    assert kinds(latch, "Q_N") == [("CK", "rising_edge"), ("D", "combinational")]
    assert kinds(flop, "Q") == [("CK", "rising_edge")]
    vbt = next(pin for pin in latch.children("pin") if pin.name == "VBT")
    assert vbt.value("direction") == "input" and not vbt.children("timing")
    q = next(pin for pin in latch.children("pin") if pin.name == "Q")
    assert q.number("max_capacitance") == 35.0


# runs

def test_an_unset_kit_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert char.main(["--corners", "tt", "--out", str(tmp_path / "lib")]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_a_kit_that_is_not_there_fails(tmp_path, capsys):
    config = tmp_path / "nokit.toml"
    text = (ROOT / "signoff" / "gleam.toml").read_text().replace('include = "signoff/gleam.limits.toml"', "")
    limits = (ROOT / "signoff" / "gleam.limits.toml").read_text().split("# binding rows")[0]
    config.write_text(limits.replace('kit = "ihp-sg13g2"', 'kit = "nokit"') + "\n" + text)
    assert char.main(["--config", str(config), "--out", str(tmp_path / "lib")]) == 1
    assert "kit nokit" in capsys.readouterr().err


def test_an_unknown_corner_or_cell_fails(tmp_path, capsys):
    assert char.main(["--corners", "xx", "--out", str(tmp_path)]) == 1
    assert "no corner xx" in capsys.readouterr().err
    assert char.main(["--cells", "cml_nand", "--out", str(tmp_path)]) == 1
    assert "cml_nand is not in" in capsys.readouterr().err


def test_a_failed_cell_writes_no_liberty(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(char, "check_netlist", lambda *arguments: None)
    monkeypatch.setattr(char, "characterise", lambda *arguments: (
        {}, {}, {"cml_lat_nx1_i0p5/ss": ["walk: Q does not settle to 1 in walk"]}))
    out = tmp_path / "lib"
    assert char.main(["--corners", "tt", "ss", "--out", str(out)]) == 1
    assert "FAIL cml_lat_nx1_i0p5/ss: walk" in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


def test_charge_over_swing_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    found = project()
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / found.kit
    netlist = tmp_path / "plain.spice"
    netlist.write_text(".subckt plain D D_N CK CK_N Q Q_N VBT GND VEE\n"
                       "c1 D VEE 10f\nc2 D_N VEE 20f\nc3 CK VEE 5f\nc4 CK_N VEE 15f\nc5 VBT VEE 3f\n"
                       "r1 GND Q 1k\nr2 GND Q_N 1k\nr3 GND VEE 3.3k\n.ends\n")
    corner = found.corners["tt"]
    levels = char.corner_levels(found, corner)
    setting = char.Setting("plain", corner, netlist, levels, char.output_rails(levels["Q"]), found.fixture,
                           char.model_lines(kit, corner), tmp_path / "work")
    char.write_spiceinit(kit, tmp_path / "spice")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(tmp_path / "spice"))
    figures = char.walk_task(setting, environment)
    assert figures["capacitance"] == pytest.approx({"D": 10.0, "D_N": 20.0, "CK": 5.0, "CK_N": 15.0, "VBT": 3.0},
                                                   rel=0.01)
    assert figures["leakage"] == pytest.approx(3300.0, rel=0.001)


def test_a_clean_run_writes_one_liberty_per_corner(tmp_path, monkeypatch, capsys):
    loads = char.load_axis(34.7)
    monkeypatch.setattr(char, "check_netlist", lambda *arguments: None)
    monkeypatch.setattr(char, "characterise", lambda *arguments: (
        {("cml_lat_nx1_i0p5", "tt"): results(False, loads)}, {"tt": {"nx1_i0p5": loads}}, {}))
    out = tmp_path / "lib"
    assert char.main(["--corners", "tt", "--cells", "cml_lat_nx1_i0p5", "--out", str(out)]) == 0
    assert [path.name for path in out.iterdir()] == ["gleam_tt.lib"]
    written = out / "gleam_tt.lib"
    assert written.stat().st_mode & 0o044 == 0o044
    assert liberty.parse(written.read_text()).children("cell")[0].name == "cml_lat_nx1_i0p5"
