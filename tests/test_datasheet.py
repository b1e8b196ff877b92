import math
import shutil
import struct

import pytest

from ebesh import alpha, datasheet

# tests/cases/datasheet/ holds own test inputs, a cut-down run folder with made-up figures: held(code) and
# park(code) are straight lines in the trim logs, the thd record carries HD2 exactly 70 dB under the tone,
# and the model parameters are invented


@pytest.fixture
def limits(cases):
    return datasheet.read_limits(cases / "datasheet" / "limits.toml")


@pytest.fixture
def run(cases, tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(cases / "datasheet" / "run", copy)
    return copy


def spec(run):
    return run / "spec"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# limits

def test_limits_give_corners_samples_and_bars(limits):
    assert limits.corners == ["tt", "ss_cold", "ff_hot"]
    assert (limits.samples, limits.offset_mv, limits.phase_margin_deg) == (1, 3.0, 60.0)


def test_project_limits_read():
    project = datasheet.read_limits()
    assert project.samples == 30 and project.offset_mv == 3 and project.phase_margin_deg == 60


def test_limits_without_a_phase_margin_row_fail(cases, tmp_path):
    text = (cases / "datasheet" / "limits.toml").read_text().replace('name = "phase_margin"', 'name = "margin"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(ValueError, match="no phase_margin row"):
        datasheet.read_limits(tmp_path / "limits.toml")


# worst corner of the thd row

def test_thd_figures_and_worst_corner(run, limits):
    figures = datasheet.read_figures(spec(run) / "values.csv", "thd", limits.corners)
    assert figures == {"tt": -81.5, "ss_cold": -70.0, "ff_hot": -83.7}
    assert datasheet.worst_corner(figures) == "ss_cold"


@pytest.mark.parametrize("figures, expected", [
    ({"tt": -75.0, "ss_cold": -70.0}, "ss_cold"),
    ({"ss_cold": -70.0, "tt": -75.0}, "ss_cold"),
    ({"tt": -70.0, "ss_cold": -75.0}, "tt"),
    ({"ss_cold": -75.0, "tt": -70.0}, "tt"),
    ({"tt": -70.0, "ss_cold": -70.0}, "tt"),
])
def test_worst_corner_is_the_highest_in_either_order(figures, expected):
    assert datasheet.worst_corner(figures) == expected


def test_worst_corner_from_rows_in_the_other_order(run, limits):
    path = spec(run) / "values.csv"
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header] + rows[::-1]) + "\n")
    figures = datasheet.read_figures(path, "thd", limits.corners)
    assert list(figures) == limits.corners
    assert datasheet.worst_corner(figures) == "ss_cold"


@pytest.mark.parametrize("old, new, reason", [
    ("thd,ff_hot,-83.7", "thd,ff_cold,-83.7", "none of"),
    ("thd,ff_hot,-83.7", "function,ff_hot,-83.7", "no thd figure at ff_hot"),
    ("thd,ff_hot,-83.7", "thd,ff_hot,-83.7 dBc", "not a number"),
    ("thd,ff_hot,-83.7", "thd,ff_hot,nan", "not finite"),
    ("thd,ff_hot,-83.7", "thd,tt,-83.7", "given twice"),
])
def test_garbled_values_fail(run, limits, old, new, reason):
    edit(spec(run) / "values.csv", old, new)
    with pytest.raises(ValueError, match=reason):
        datasheet.read_figures(spec(run) / "values.csv", "thd", limits.corners)


def test_spectrum_settings_from_the_post_command():
    command = "bash -c 'python3 -m ebesh.spectrum thd $SIGNOFF_DIR/held.txt --first 1.497e-6 --period 500e-9 " \
              "--points 64 --cycles 31'"
    assert datasheet.spectrum_settings(command) == {"first": 1.497e-6, "period": 500e-9, "points": 64, "cycles": 31}
    with pytest.raises(ValueError, match="--cycles 0 times"):
        datasheet.spectrum_settings(command.replace(" --cycles 31", ""))
    with pytest.raises(ValueError, match="not the THD"):
        datasheet.spectrum_settings(command.replace("thd", "feedthrough"))


def test_spectrum_of_the_worst_corner(run, limits):
    data = datasheet.load_spectrum(run, limits.corners)
    assert (data["corner"], data["thd_dbc"], data["kind"]) == ("ss_cold", -70.0, "extracted core")


def test_record_that_disagrees_with_the_values_fails(run, limits):
    # the record gives -70 dBc, so a row of -76 dBc means the wrong record
    edit(spec(run) / "values.csv", "thd,ss_cold,-70.0", "thd,ss_cold,-76.0")
    with pytest.raises(ValueError, match="values.csv -76"):
        datasheet.load_spectrum(run, limits.corners)


def test_missing_record_fails(run, limits):
    (spec(run) / "thd" / "ss_cold" / "held.txt").unlink()
    with pytest.raises(ValueError, match="held.txt"):
        datasheet.load_spectrum(run, limits.corners)


# model parameters

def test_params_known_answer(run):
    corner, params = datasheet.read_params(spec(run) / "model_settle" / "ss_cold" / "params.txt")
    assert corner == "ss_cold"
    assert params.levels == [0.4, 0.6, 0.8, 1.0, 1.2]
    assert params.switch_ohm == [760, 790, 830, 880, 940]
    assert len(params.offsets) == 31
    levels, ohms = datasheet.ron_curve(params, "ss_cold")
    assert ohms[-1] == 940


@pytest.mark.parametrize("old, new, reason", [
    ("levels 5 0.4", "levels 6 0.4", "count of 6"),
    ("levels 5 0.4", "levels five 0.4", "not a count and numbers"),
    ("gain 1 0.9992", "gain 1 0,9992", "not a count and numbers"),
    ("gain 1 0.9992", "gain 1 0.9992\ngain 1 0.9992", "given twice"),
    ("for corner ss_cold", "for the slow corner", "names no corner"),
    ("levels 5 0.4 0.6 0.8 1.0 1.2", "levels 5 0.4 0.8 0.6 1.0 1.2", "do not rise"),
    ("switch_ohm 5 760.000000", "switch_ohm 5 0.760", "not track_tau/cs"),
    ("switch_ohm 5 760.000000 790.000000 830.000000 880.000000 940.000000\n", "", "lacks switch_ohm"),
])
def test_garbled_params_fail(run, old, new, reason):
    path = spec(run) / "model_settle" / "ss_cold" / "params.txt"
    edit(path, old, new)
    with pytest.raises(ValueError, match=reason):
        datasheet.ron_curve(datasheet.read_params(path)[1], path)


def test_ron_curves_carry_each_corner_budget(run, limits, cases):
    curves = datasheet.load_ron(run, limits.corners, alpha.budgets(cases / "datasheet" / "limits.toml"))
    assert list(curves) == ["tt", "ss_cold", "ff_hot"]
    # alpha <= 2^-13 in 245 ns on 1.5 pF, less the 1 kohm source
    assert curves["tt"][2] == pytest.approx(245e-9 / (1.5e-12 * 13 * math.log(2)) - 1e3, rel=1e-9)
    assert curves["ss_cold"][2] < curves["tt"][2] < curves["ff_hot"][2]
    assert list(curves["ff_hot"][1]) == [430, 440, 452, 468, 488]


def test_params_of_another_corner_fail(run, limits):
    shutil.copy(spec(run) / "model_settle" / "tt" / "params.txt", spec(run) / "model_settle" / "ff_hot" / "params.txt")
    with pytest.raises(ValueError, match="names corner tt, its folder ff_hot"):
        datasheet.load_ron(run, limits.corners, alpha.budgets())


def test_missing_params_fail(run, limits):
    shutil.rmtree(spec(run) / "model_settle" / "ff_hot")
    with pytest.raises(ValueError, match="can't read model parameters"):
        datasheet.load_ron(run, limits.corners, alpha.budgets())


# trim samples

def test_typical_sample_known_answer(run):
    sample = datasheet.read_sample(spec(run) / "trim" / "tt_sample_1", "tt", 1)
    assert sample.code == -4
    assert sample.ratio == pytest.approx(1.03, rel=1e-9)
    # the probes come from the typical session, the trimmed code from the corner session
    assert sample.held[-8] == pytest.approx(-2.244e-3, abs=1e-12)
    assert sample.held[-4] == pytest.approx(0.228e-3, abs=1e-12)
    sweep = sample.sweep()
    assert sweep[15] == pytest.approx(2.7e-3 + 15 * 0.618e-3, abs=1e-12)
    assert sweep[-15] == pytest.approx(2.7e-3 - 15 * 0.618e-3, abs=1e-12)
    assert sweep[0] == pytest.approx(2.7e-3, abs=1e-15)


def test_corner_sample_known_answer(run):
    sample = datasheet.read_sample(spec(run) / "trim" / "ss_cold_sample_1", "ss_cold", 1)
    assert sample.code == 5
    assert sample.ratio == pytest.approx(0.62 / 0.6, rel=1e-9)
    assert sample.held[0] == pytest.approx(-3.3e-3, abs=1e-12)
    assert sample.held[5] == pytest.approx(-0.2e-3, abs=1e-12)
    assert sample.sweep()[10] == pytest.approx(-3.3e-3 + 10 * 0.62e-3, abs=1e-12)


def test_samples_of_every_corner(run, limits):
    samples, kind = datasheet.load_samples(run, limits.corners, limits.samples)
    assert kind == "extracted core"
    before = {corner: group[0].held[0] * 1e3 for corner, group in samples.items()}
    after = {corner: group[0].held[group[0].code] * 1e3 for corner, group in samples.items()}
    assert before == pytest.approx({"tt": 2.7, "ss_cold": -3.3, "ff_hot": 1.2})
    assert after == pytest.approx({"tt": 0.228, "ss_cold": -0.2, "ff_hot": -0.1})


@pytest.mark.parametrize("name, old, new, reason", [
    ("command.log", "offset_mv = 0.228000", "offset_mv = 0.846000", "the logs give offset_mv 0.228000"),
    ("command.log", "held_ratio = 1.030000", "held_ratio = 1.060000", "held_ratio"),
    ("command.log", "code = -4", "code = -4.5", "not a whole number"),
    ("command.log", "code = -4", "code -4", "not a figure"),
    ("03_corner.log", "park_p3 = ", "park_p3 = x", "not a number"),
    ("03_corner.log", "park_p3 = ", "park_q3 = ", "no parked offset printed for code 3"),
    ("03_corner.log", "held_m4 = ", "held_m5 = ", "no held offset printed for code -4"),
    ("03_corner.log", "park_p3 = ", "Error: no such vector park_p3\npark_p3 = ", "ngspice reported"),
    ("01_typical_probe.log", "held_p8 = ", "held_p7 = ", "code 8"),
    ("header.spice", ".temp 27", ".temp 105", "no held offset printed for code -8"),
])
def test_garbled_trim_sample_fails(run, name, old, new, reason):
    edit(spec(run) / "trim" / "tt_sample_1" / name, old, new)
    with pytest.raises(ValueError, match=reason):
        datasheet.read_sample(spec(run) / "trim" / "tt_sample_1", "tt", 1)


@pytest.mark.parametrize("name", ["command.log", "03_corner.log", "01_typical_probe.log", "typical_header.spice"])
def test_missing_trim_file_fails(run, name):
    (spec(run) / "trim" / "tt_sample_1" / name).unlink()
    with pytest.raises(ValueError, match="can't read|holds 0"):
        datasheet.read_sample(spec(run) / "trim" / "tt_sample_1", "tt", 1)


def test_missing_sample_fails(run, limits):
    with pytest.raises(ValueError, match="tt_sample_2 is missing"):
        datasheet.load_samples(run, limits.corners, 2)


def test_mixed_netlists_fail(run, limits):
    edit(spec(run) / "trim" / "ff_hot_sample_1" / "cells.spice", "* ebesh_core, extracted by Magic",
         ".subckt ebesh_core vin vout")
    with pytest.raises(ValueError, match="mix netlists"):
        datasheet.load_samples(run, limits.corners, limits.samples)


# phase margin

def test_margins_known_answer(run):
    margins = datasheet.read_margins(spec(run) / "loop" / "ss_cold" / "run.log")
    assert margins == {0.4: (81.0, 7.1e6), 0.8: (79.6, 7.1e6), 1.2: (81.1, 7.1e6)}


@pytest.mark.parametrize("old, new, reason", [
    ("phase margin 79.6 deg at 7.1E+06 Hz", "phase margin 79.6 deg", "garbled"),
    ("phase margin 79.6 deg", "phase margin nan deg", "not finite"),
    ("held level 1.2 V", "held level 0.4 V", "given twice"),
    ("ac10.phase_margin_deg", "ac10.phase_margin", "0 times"),
    ("ac10.phase_margin_deg = 7.96", "ac10.phase_margin_deg = 7.95", "not the least margin"),
    ("tail_vds", "Error: measure hold_crossover failed\ntail_vds", "ngspice reported"),
])
def test_garbled_loop_log_fails(run, old, new, reason):
    edit(spec(run) / "loop" / "ss_cold" / "run.log", old, new)
    with pytest.raises(ValueError, match=reason):
        datasheet.read_margins(spec(run) / "loop" / "ss_cold" / "run.log")


def test_missing_loop_corner_fails(run, limits):
    shutil.rmtree(spec(run) / "loop" / "ff_hot")
    with pytest.raises(ValueError, match="loop folder .*ff_hot is missing"):
        datasheet.load_margins(run, limits.corners)


# phase timing

PHASE_TABLE = """\
| interval | tt, ns | ss_cold, ns | ff_hot, ns |
|---|---|---|---|
| clk falls to p1e falls (sampling instant) | 1.40 | 2.66 | 0.97 |
| p1e falls to p1 falls | 1.78 | 3.40 | 1.11 |
| p1 falls to p2 rises (gap) | 4.25 | 8.06 | 2.71 |
| clk rises to p2 falls | 1.65 | 3.08 | 1.13 |
| p2 falls to p1e rises (gap) | 3.88 | 7.08 | 2.54 |
| p1e rises to p1 rises | 0.37 | 0.68 | 0.27 |
| p1 high (track) | 247.28 | 245.21 | 248.05 |
| p2 high (hold) | 244.22 | 238.97 | 246.41 |"""


def test_phases_known_answer(run):
    figures = datasheet.read_phases(spec(run) / "phases" / "ss_cold" / "run.log")
    assert figures["clk_fall_to_p1e_fall_ns"] == 2.66
    assert (figures["gap_hold_ns"], figures["gap_track_ns"], figures["gap_ns"]) == (8.06, 7.08, 7.08)
    assert (figures["p1_high_ns"], figures["p2_high_ns"]) == (245.21, 238.97)


def test_phase_table_from_the_run(run):
    phases, kind = datasheet.load_phases(run)
    assert list(phases) == ["tt", "ss_cold", "ff_hot"]
    assert kind == "extracted core"
    assert "\n".join(datasheet.phase_table(phases)) == PHASE_TABLE


def test_gap_is_the_least_of_either_gap(run):
    # the hold gap made the smaller, so the least is checked against the other gap too
    path = spec(run) / "phases" / "tt" / "run.log"
    edit(path, "gap_hold_ns         =  4.25000e+00", "gap_hold_ns         =  3.50000e+00")
    edit(path, "gap_ns              =  3.88000e+00", "gap_ns              =  3.50000e+00")
    assert datasheet.read_phases(path)["gap_ns"] == 3.5
    edit(path, "gap_ns              =  3.50000e+00", "gap_ns              =  3.88000e+00")
    with pytest.raises(ValueError, match="not the least of the two gaps, 3.5"):
        datasheet.read_phases(path)


@pytest.mark.parametrize("old, new, reason", [
    ("p2_high_ns          =  2.44220e+02\n", "", "has no p2_high_ns"),
    ("gap_track_ns        =  3.88000e+00", "gap_track_ns        =   failed", "not a number"),
    ("gap_ns              =  3.88000e+00", "gap_ns              =  4.25000e+00", "not the least"),
    ("p1_high_ns          =  2.47280e+02", "p1_high_ns = 247.28\np1_high_ns = 247.28", "twice"),
    ("clk_rise_s", "Error: measure clk_rise_s failed\nclk_rise_s", "ngspice reported"),
])
def test_garbled_phases_log_fails(run, old, new, reason):
    edit(spec(run) / "phases" / "tt" / "run.log", old, new)
    with pytest.raises(ValueError, match=reason):
        datasheet.load_phases(run)


@pytest.mark.parametrize("old, new, reason", [
    ("phase_gap,ss_cold,7.08", "phase_gap,ss_cold,7.5", "gives gap_ns 7.08, values.csv 7.5 at ss_cold"),
    ("phase_gap,ff_hot,2.54,ns,schematic\n", "", "no phase_gap figure at ff_hot"),
    ("phase_gap,ff_hot,2.54", "phase_gap,ff_cold,2.54", "none of"),
])
def test_values_that_miss_or_disagree_fail(run, old, new, reason):
    edit(spec(run) / "values.csv", old, new)
    with pytest.raises(ValueError, match=reason):
        datasheet.load_phases(run)


def test_missing_phases_corner_fails(run):
    shutil.rmtree(spec(run) / "phases" / "ff_hot")
    with pytest.raises(ValueError, match="phases folder .*ff_hot is missing"):
        datasheet.load_phases(run)


def test_table_replaces_only_the_phase_timing_table(cases):
    text = (cases / "datasheet" / "datasheet.md").read_text()
    table = ["| interval | tt, ns |", "|---|---|", "| p1 high (track) | 247.28 |"]
    lines = datasheet.with_phase_table(text, table).split("\n")
    start = lines.index("| interval | tt, ns |")
    assert lines[start - 2:start + 5] == ["The table gives the phase edges at half the supply.", "", *table, "",
                                          "The gaps come from res_high_po and MIM delays."]
    assert "9.99" not in "\n".join(lines)
    assert lines[-4:] == ["| pin | direction |", "|---|---|", "| vin | input |", ""]


@pytest.mark.parametrize("old, new, reason", [
    ("### Phase timing", "### Phases", "0 '### Phase timing' headings"),
    ("| interval |", "| edge |", "holds no table"),
])
def test_document_without_the_table_fails(cases, old, new, reason):
    text = (cases / "datasheet" / "datasheet.md").read_text().replace(old, new)
    with pytest.raises(ValueError, match=reason):
        datasheet.with_phase_table(text, ["| interval |"])


# whole command

def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_command_draws_every_plot(run, cases, tmp_path):
    output = tmp_path / "datasheet"
    assert datasheet.main([str(run), str(output), "--limits", str(cases / "datasheet" / "limits.toml")]) == 0
    names = sorted(path.name for path in output.iterdir())
    assert names == ["held_spectrum_worst.png", "offset_codes.png", "offset_trim.png", "phase_margin_levels.png",
                     "ron_levels.png"]
    for name in names:
        assert png_size(output / name) == (700, 320)


def test_command_rewrites_the_phase_table(run, cases, tmp_path):
    document = tmp_path / "datasheet.md"
    shutil.copy(cases / "datasheet" / "datasheet.md", document)
    arguments = [str(run), str(tmp_path / "datasheet"), "--limits", str(cases / "datasheet" / "limits.toml")]
    assert datasheet.main(arguments + ["--document", str(document)]) == 0
    assert PHASE_TABLE in document.read_text()


def test_command_leaves_the_document_when_a_phases_corner_is_missing(run, cases, tmp_path, capsys):
    shutil.rmtree(spec(run) / "phases" / "ss_cold")
    document = tmp_path / "datasheet.md"
    shutil.copy(cases / "datasheet" / "datasheet.md", document)
    output = tmp_path / "datasheet"
    arguments = [str(run), str(output), "--limits", str(cases / "datasheet" / "limits.toml")]
    assert datasheet.main(arguments + ["--document", str(document)]) == 1
    assert "phases/ss_cold is missing" in capsys.readouterr().err
    assert document.read_text() == (cases / "datasheet" / "datasheet.md").read_text()
    assert not output.exists()


def test_command_draws_nothing_when_an_input_is_missing(run, cases, tmp_path, capsys):
    shutil.rmtree(spec(run) / "model_settle" / "ss_cold")
    output = tmp_path / "datasheet"
    assert datasheet.main([str(run), str(output), "--limits", str(cases / "datasheet" / "limits.toml")]) == 1
    assert "ss_cold/params.txt" in capsys.readouterr().err
    assert not output.exists()


def test_command_fails_on_a_missing_run(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "nowhere"), str(tmp_path / "out")]) == 1
    assert "run folder" in capsys.readouterr().err
