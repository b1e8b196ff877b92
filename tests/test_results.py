import pytest

from ebesh import results

LIMITS = """
kind = "models"
[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -66
unit = "dBc"
[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 60
unit = "deg"
[[spec]]
name = "gain_error"
figure = "settle.gain_error_pct"
stretch = true
unit = "%"
"""

VALUES = """row,where,value,unit,netlist
thd,tt,-90.2,dBc,schematic
thd,ss_cold,-60.5,dBc,schematic
phase_margin,tt,74.5,deg,schematic
phase_margin,ff_hot,68.1,deg,schematic
gain_error,tt,-0.02,%,schematic
gain_error,ss_cold,0.01,%,schematic
"""


@pytest.fixture
def files(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "park"\nfigure = "loop.park_deg"\nmin = 45\n')
    (tmp_path / "values.csv").write_text(VALUES)
    return tmp_path


def test_rows_of_the_lock_come_first(files):
    assert [row["name"] for row in results.read_rows("config.toml")] == ["thd", "phase_margin", "gain_error", "park"]


def test_worst_follows_the_limit_in_either_order():
    assert results.worst({"max": -66}, [-90.0, -60.0]) == -60.0
    assert results.worst({"max": -66}, [-60.0, -90.0]) == -60.0
    assert results.worst({"min": 60}, [74.0, 61.0]) == 61.0
    assert results.worst({"min": 60}, [61.0, 74.0]) == 61.0
    assert results.worst({}, [0.01, -0.02]) == -0.02


def test_table_marks_a_miss_and_a_row_not_run(files):
    text = results.table(results.read_rows("config.toml"), *results.read_values("values.csv"))
    thd = next(line for line in text.splitlines() if line.startswith("| thd "))
    assert "-60.5" in thd and "missed (schematic)" in thd
    assert "| phase_margin | ≥ 60 | deg | 74.5 |  | 68.1 | met (schematic) |" in text
    assert "| park | ≥ 45 |" in text and "not run" in text
    assert "| gain_error | reported | % | -0.02 | 0.01 |  | reported (schematic) |" in text


def test_garbled_values_fail(files):
    (files / "values.csv").write_text("row,where,value,unit,netlist\nthd,tt,abc,dBc,schematic\n")
    with pytest.raises(ValueError, match="not a number"):
        results.read_values("values.csv")
    (files / "values.csv").write_text("row,value\nthd,1\n")
    with pytest.raises(ValueError, match="lacks the columns"):
        results.read_values("values.csv")
    (files / "values.csv").write_text("row,where,value,unit,netlist\nthd,nokit,1,dBc,schematic\n")
    with pytest.raises(ValueError, match="corner"):
        results.read_values("values.csv")


def test_missing_files_fail(files):
    with pytest.raises(ValueError, match="can't read"):
        results.read_values("absent.csv")
    assert results.main(["absent.csv", "--config", "config.toml"]) == 1


def test_other_corners_make_the_columns(files):
    renamed = VALUES.replace(",tt,", ",fast_hot_low,").replace(",ss_cold,", ",slow_cold_high,").replace(",ff_hot,", ",slow_cold_high,")
    (files / "values.csv").write_text(renamed)
    corners = ("slow_cold_high", "fast_hot_low")
    text = results.table(results.read_rows("config.toml"), *results.read_values("values.csv", corners), corners)
    assert text.splitlines()[0] == "| row | limit | unit | slow_cold_high | fast_hot_low | status |"
    assert "| thd | ≤ -66 | dBc | -60.5 | -90.2 | missed (schematic) |" in text
    with pytest.raises(ValueError, match="corner"):
        results.read_values("values.csv")


def test_ran_keeps_only_rows_with_figures(files, capsys):
    assert results.main(["values.csv", "--config", "config.toml", "--ran"]) == 0
    text = capsys.readouterr().out
    assert "| thd |" in text and "| park |" not in text


def test_sources_name_what_each_figure_comes_from(files):
    rows = results.read_rows("config.toml")
    text = results.table(rows, *results.read_values("values.csv"), sources={"loop": "model"}, netlist="extracted core")
    assert "| phase_margin | ≥ 60 | deg | 74.5 |  | 68.1 | met (model) |" in text
    assert "missed (extracted core)" in text
    assert "| park | ≥ 45 |" in text and "not run |" in text


def test_garbled_sources_fail(files):
    with pytest.raises(ValueError, match="BENCH=TEXT"):
        results.parse_sources(["loop"])
    with pytest.raises(ValueError, match="twice"):
        results.parse_sources(["loop=model", "loop=schematic"])
    assert results.main(["values.csv", "--config", "config.toml", "--source", "=model"]) == 1
