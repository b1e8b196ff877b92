import json
import os

import pytest

from ebesh import times


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "cells.spice", (start, start))
    os.utime(folder / "run.log", (end, end))


@pytest.fixture
def report(tmp_path):
    make_run(tmp_path / "spec" / "thd" / "tt", 1000.0, 1040.0)
    make_run(tmp_path / "spec" / "thd" / "ss_cold", 1000.0, 1075.0)
    make_run(tmp_path / "spec" / "function" / "tt", 1000.0, 1005.0)
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"spec": {"seconds": 412.5}, "lock": {"seconds": 0.1}}}))
    return path


def test_bench_times_add_up_per_bench(report):
    benches = times.bench_seconds(report.parent / "spec")
    assert benches["thd"] == (2, pytest.approx(115.0), pytest.approx(75.0))
    assert benches["function"] == (1, pytest.approx(5.0), pytest.approx(5.0))


def test_longest_run_in_either_order(tmp_path):
    make_run(tmp_path / "spec" / "loop" / "a", 0.0, 30.0)
    make_run(tmp_path / "spec" / "loop" / "b", 0.0, 10.0)
    make_run(tmp_path / "other" / "loop" / "a", 0.0, 10.0)
    make_run(tmp_path / "other" / "loop" / "b", 0.0, 30.0)
    assert times.bench_seconds(tmp_path / "spec")["loop"][2] == pytest.approx(30.0)
    assert times.bench_seconds(tmp_path / "other")["loop"][2] == pytest.approx(30.0)


def test_table_lists_longest_bench_first(report):
    text = times.table(times.check_seconds(report), times.bench_seconds(report.parent / "spec"))
    assert text.index("| thd |") < text.index("| function |")
    assert "| spec | 412 |" in text or "| spec | 413 |" in text


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{not json")
    with pytest.raises(ValueError, match="not a signoff report"):
        times.check_seconds(path)
    path.write_text(json.dumps({"checks": {"spec": {}}}))
    with pytest.raises(ValueError, match="not a signoff report"):
        times.check_seconds(path)


def test_missing_report_and_folder_fail(tmp_path):
    with pytest.raises(ValueError, match="can't read"):
        times.check_seconds(tmp_path / "absent.json")
    with pytest.raises(ValueError, match="missing"):
        times.bench_seconds(tmp_path / "absent")
    (tmp_path / "spec" / "thd" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="no run folder"):
        times.bench_seconds(tmp_path / "spec")


def test_main_exits_nonzero_on_a_missing_report(tmp_path):
    assert times.main([str(tmp_path / "report.json")]) == 1
