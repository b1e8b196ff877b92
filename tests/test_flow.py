import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

REPORT = """\
OpenSTA 3.1.0
Found 5 unannotated drivers.
worst slack max {setup}
worst slack min {hold}
Startpoint: sdi (input port clocked by sclk)
"""


@pytest.mark.parametrize("setup, hold", [("4.1587", "0.7225"), ("0.7225", "4.1587"), ("-0.0312", "12.5")])
def test_slacks_from_a_good_report(setup, hold):
    assert flow.read_slacks(REPORT.format(setup=setup, hold=hold)) == (float(setup), float(hold))


def test_missing_slack_fails():
    with pytest.raises(ValueError, match="no worst min slack"):
        flow.read_slacks("worst slack max 4.1587\n")
    with pytest.raises(ValueError, match="no worst max slack"):
        flow.read_slacks("")


@pytest.mark.parametrize("value, reason", [("4.1x", "no number"), ("INF", "no path was timed"), ("nan", "no path")])
def test_garbled_slack_fails(value, reason):
    with pytest.raises(ValueError, match=reason):
        flow.read_slacks(REPORT.format(setup=value, hold="0.5"))


def test_doubled_slack_fails():
    with pytest.raises(ValueError, match="appears 2 times"):
        flow.read_slacks(REPORT.format(setup="1.0", hold="0.5") + "worst slack min 0.2\n")


def test_antenna_count():
    text = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow.read_antennas(text) == 2
    with pytest.raises(ValueError, match="no antenna net count"):
        flow.read_antennas("[ERROR ORD-0007] 6_final.odb does not exist.\n")
    with pytest.raises(ValueError, match="appears 2 times"):
        flow.read_antennas(text + text)


def test_drc_count(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 21,
                                   "detailedroute__route__drc_errors": 3}))
    assert flow.read_drc(metrics) == 3


def test_missing_or_garbled_drc_fails(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    with pytest.raises(ValueError, match="can't read"):
        flow.read_drc(metrics)
    metrics.write_text("{not json")
    with pytest.raises(ValueError, match="not JSON"):
        flow.read_drc(metrics)
    for value in (None, "3", 2.5, -1, True):
        metrics.write_text(json.dumps({"detailedroute__route__drc_errors": value}))
        with pytest.raises(ValueError, match="no count"):
            flow.read_drc(metrics)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1
    assert "no work folder" in capsys.readouterr().err
