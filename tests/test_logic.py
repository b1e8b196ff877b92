import shutil

import pytest

from ebesh import logic

PORTS = ("input real vin, output real vout, input real vcm, input logic clk, input real ibias, "
         "input logic trim0, trim1, trim2, trim3, trim4, input real vdd, input real vss")


def test_count_from_a_good_log():
    text = "failed: trim reads 00010 after a write of 00001, expected 00001\nfailures = 3\n"
    assert logic.read_count(text, "failures") == 3
    assert logic.read_count("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", ["failures = 2\nunknown_outputs = 7\n", "unknown_outputs = 7\nfailures = 2\n"])
def test_each_count_from_its_own_line(text):
    assert logic.read_count(text, "failures") == 2
    assert logic.read_count(text, "unknown_outputs") == 7


def test_missing_line_fails():
    with pytest.raises(ValueError, match="no line 'failures = N'"):
        logic.read_count("failed: read back 10000 after a write of 00001, expected 00001\n", "failures")


@pytest.mark.parametrize("value", ["x", "3.5", "-1", "", "2 3", "1e3"])
def test_garbled_count_fails(value):
    with pytest.raises(ValueError, match="holds no count"):
        logic.read_count(f"failures = {value}\n", "failures")


def test_doubled_line_fails():
    with pytest.raises(ValueError, match="printed 2 times"):
        logic.read_count("failures = 0\nfailures = 0\n", "failures")


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert logic.main([str(tmp_path / "run")]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err


def need_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH to run the logic benches")


def test_benches_pass(tmp_path, capsys):
    need_icarus()
    assert logic.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "unknown_outputs = 0"]


@pytest.mark.parametrize("body, reason", [
    ("initial $fatal(1, \"no parameters\");", "vvp of the logic bench exited with 1"),
    ("initial #1 $finish(0);", "no line 'failures = N'"),
    ("initial begin", "iverilog of the logic bench exited"),
])
def test_broken_model_fails(tmp_path, capsys, body, reason):
    need_icarus()
    model = tmp_path / "ebesh_th.sv"
    model.write_text(f"`timescale 1ns / 1ps\nmodule ebesh_th ({PORTS});\n    {body}\nendmodule\n")
    assert logic.main([str(tmp_path / "run"), "--model", str(model)]) == 1
    assert reason in capsys.readouterr().err
