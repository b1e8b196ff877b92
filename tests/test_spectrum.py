import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ebesh import spectrum

ROOT = Path(__file__).resolve().parents[1]


def record(points=64, cycles=31, harmonics=None, amplitude=0.4, offset=0.8):
    n = np.arange(points)
    samples = offset + amplitude * np.sin(2 * math.pi * cycles * n / points)
    for order, (dbc, phase) in (harmonics or {}).items():
        samples += amplitude * 10 ** (dbc / 20) * np.sin(2 * math.pi * order * cycles * n / points + phase)
    return samples


def test_thd_of_known_harmonics():
    result = spectrum.thd(record(harmonics={2: (-70, 0.3), 3: (-80, 1.1)}), 31)
    assert result.thd_dbc == pytest.approx(10 * math.log10(1e-7 + 1e-8), abs=1e-6)
    assert result.hd(2) == pytest.approx(-70, abs=1e-6)
    assert result.hd(3) == pytest.approx(-80, abs=1e-6)


def test_aliased_high_harmonic_is_folded_and_counted():
    # 7 x 31 = 217 cycles folds to bin 25 of 64
    result = spectrum.thd(record(harmonics={7: (-75, 0.0)}), 31)
    assert spectrum.folded_bin(7 * 31, 64) == 25
    assert result.thd_dbc == pytest.approx(-75, abs=1e-6)
    assert result.hd(7) == pytest.approx(-75, abs=1e-6)


def test_harmonic_on_the_nyquist_bin_counts_once():
    # with 16 points harmonic 8 of an odd cycle count lands on Nyquist
    n = np.arange(16)
    samples = np.sin(2 * math.pi * 3 * n / 16) + 0.01 * np.cos(math.pi * n)
    result = spectrum.thd(samples, 3, harmonics=5)
    assert result.thd_dbc < -200
    result = spectrum.thd(samples, 3, harmonics=8)
    assert result.hd(8) == pytest.approx(10 * math.log10(0.01 ** 2 / 0.5), abs=1e-9)


def test_spur_off_the_harmonic_bins_is_left_out():
    n = np.arange(64)
    samples = record(harmonics={2: (-70, 0.0)}) + 0.4 * 1e-2 * np.sin(2 * math.pi * 5 * n / 64)
    assert spectrum.folded_bin(2 * 31, 64) == 2
    assert spectrum.thd(samples, 31).thd_dbc == pytest.approx(-70, abs=1e-6)


def test_thd_scales_with_power_not_amplitude():
    low = spectrum.thd(record(harmonics={3: (-60, 0.0)}), 31).thd_dbc
    high = spectrum.thd(record(harmonics={3: (-54, 0.0)}), 31).thd_dbc
    assert high - low == pytest.approx(6.0, abs=1e-6)


@pytest.mark.parametrize("points, cycles, reason", [
    (15, 7, "at least 16"),
    (64, 0, "DC"),
    (64, 64, "DC"),
    (64, 32, "Nyquist"),
    (64, 30, "share a factor"),
    (63, 21, "share a factor"),
    (16, 3, "another harmonic"),
    (64, 31.5, "whole number"),
])
def test_thd_rejects_bad_records(points, cycles, reason):
    samples = np.sin(2 * math.pi * 3 * np.arange(points) / points)
    with pytest.raises(ValueError, match=reason):
        spectrum.thd(samples, cycles)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_thd_rejects_non_finite_samples(bad):
    samples = record()
    samples[5] = bad
    with pytest.raises(ValueError, match="NaN or inf"):
        spectrum.thd(samples, 31)


def test_thd_rejects_a_record_without_the_tone():
    with pytest.raises(ValueError, match="no power"):
        spectrum.thd(np.full(64, 0.8), 31)


def test_sample_at_interpolates_linearly():
    times = np.array([0.0, 1e-9, 3e-9, 4e-9])
    values = np.array([0.0, 1.0, 3.0, -1.0])
    assert spectrum.sample_at(times, values, [0.5e-9, 2e-9, 3.5e-9, 4e-9]) == pytest.approx([0.5, 2.0, 1.0, -1.0])


@pytest.mark.parametrize("instants", [[-1e-12], [4.001e-9], [math.nan]])
def test_sample_at_rejects_instants_outside(instants):
    with pytest.raises(ValueError):
        spectrum.sample_at([0.0, 1e-9, 4e-9], [0.0, 1.0, 2.0], instants)


def test_sample_at_rejects_bad_waveforms():
    with pytest.raises(ValueError, match="not increasing"):
        spectrum.sample_at([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0], [0.5e-9])
    with pytest.raises(ValueError, match="not increasing"):
        spectrum.sample_at([0.0, 1e-9, 1e-9], [0.0, 1.0, 2.0], [0.5e-9])
    with pytest.raises(ValueError, match="NaN"):
        spectrum.sample_at([0.0, 1e-9, 2e-9], [0.0, math.nan, 2.0], [0.5e-9])
    with pytest.raises(ValueError, match="equal length"):
        spectrum.sample_at([0.0, 1e-9, 2e-9], [0.0, 1.0], [0.5e-9])
    with pytest.raises(ValueError, match="at least 2"):
        spectrum.sample_at([0.0], [0.0], [0.0])


def test_read_wrdata_pairs(cases):
    data = spectrum.read_wrdata(cases / "rc_step.txt")
    assert data.shape == (197, 4)
    times, source = spectrum.column_pair(data, 1)
    _, output = spectrum.column_pair(data, 2)
    assert source[0] == pytest.approx(0.4) and source[-1] == pytest.approx(1.2)
    assert output[-1] == pytest.approx(1.2 - 0.8 * math.exp(-8), abs=1e-3)
    with pytest.raises(ValueError, match="pair 3"):
        spectrum.column_pair(data, 3)
    with pytest.raises(ValueError, match="pair 0"):
        spectrum.column_pair(data, 0)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n\n", "empty"),
    ("0 0.8 0 0.8\n1e-9 0.8 1e-9 zz\n", "line 2 is not a row of numbers"),
    ("0 0.8 0 0.8\n1e-9 0.8 1e-9\n", "line 2 has 3 columns"),
    ("0 0.8 0\n1e-9 0.8 1e-9\n", "not \\(scale, value\\) pairs"),
    ("0 0.8 0 nan\n", "NaN"),
    ("t v(a) t v(b)\n0 0.8 0 0.8\n", "line 1 is not a row"),
])
def test_read_wrdata_rejects_garbled_files(tmp_path, text, reason):
    path = tmp_path / "record.data"
    path.write_text(text)
    with pytest.raises(ValueError, match=reason):
        spectrum.read_wrdata(path)


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="can't read"):
        spectrum.read_wrdata(tmp_path / "absent.data")


def tone_pair(leak_db, points=4000, frequency=968.75e3, seed=5):
    times = np.sort(np.random.default_rng(seed).uniform(0, 12e-6, points))
    times[0], times[-1] = 0.0, 12e-6
    phase = 2 * math.pi * frequency * times
    source = 0.8 + 0.4 * np.sin(phase)
    held = 0.8013 + 0.4 * 10 ** (leak_db / 20) * np.sin(phase + 0.7) + 2e-6 * np.sin(2 * math.pi * 2e6 * times)
    return times, held, source


def test_tone_ratio_of_known_feedthrough():
    times, held, source = tone_pair(-72.0)
    ratio = spectrum.tone_ratio_db(times, held, source, 968.75e3, 1e-6, 8)
    assert ratio == pytest.approx(-72.0, abs=0.05)
    assert spectrum.tone_ratio_db(times, source, held, 968.75e3, 1e-6, 8) == pytest.approx(72.0, abs=0.05)


def test_tone_ratio_ignores_a_drooping_hold():
    times, held, source = tone_pair(-90.0)
    drooping = held - 100.0 * times
    assert spectrum.tone_ratio_db(times, drooping, source, 968.75e3, 1e-6, 8) == pytest.approx(-90.0, abs=0.1)


def test_tone_ratio_rejects_bad_requests():
    times, held, source = tone_pair(-72.0)
    with pytest.raises(ValueError, match="outside"):
        spectrum.tone_ratio_db(times, held, source, 968.75e3, 1e-6, 20)
    with pytest.raises(ValueError, match="positive"):
        spectrum.tone_ratio_db(times, held, source, 0.0, 1e-6, 4)
    with pytest.raises(ValueError, match="whole number"):
        spectrum.tone_ratio_db(times, held, source, 968.75e3, 1e-6, 2.5)
    with pytest.raises(ValueError, match="no tone"):
        spectrum.tone_ratio_db(times, held, np.full_like(times, 0.8), 968.75e3, 1e-6, 4)


def write_columns(path, *pairs):
    rows = np.column_stack([column for pair in pairs for column in pair])
    np.savetxt(path, rows, fmt="%.12e")


def run_command(*args, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "ebesh.spectrum", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def held_staircase(samples, period, first):
    # each sample held flat over most of its period, as the held output is read
    times, values = [], []
    for index, value in enumerate(samples):
        start = first - period / 2 + index * period
        times += [start, start + 0.9 * period]
        values += [value, value]
    return np.array(times), np.array(values)


def test_thd_command_reads_the_second_pair(tmp_path):
    period, first = 500e-9, 10.25e-6
    samples = record(harmonics={2: (-70, 0.3), 3: (-80, 1.1)})
    times, held = held_staircase(samples, period, first)
    write_columns(tmp_path / "thd.data", (times, np.full_like(held, 0.8)), (times, held))
    done = run_command("thd", "thd.data", "--first", str(first), "--period", str(period), "--points", "64",
                       "--cycles", "31", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["thd_dbc"]) == pytest.approx(-69.586, abs=1e-3)
    assert float(figures["hd2_dbc"]) == pytest.approx(-70.0, abs=1e-3)
    assert float(figures["hd3_dbc"]) == pytest.approx(-80.0, abs=1e-3)


def test_feedthrough_command_puts_output_first(tmp_path):
    times, held, source = tone_pair(-90.0)
    write_columns(tmp_path / "feed.data", (times, held), (times, source))
    done = run_command("feedthrough", str(tmp_path / "feed.data"), "--frequency", "968.75e3", "--start", "1e-6",
                       "--cycles", "8", folder="/nonexistent")
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "feedthrough_db"
    assert float(value) == pytest.approx(-90.0, abs=0.1)


@pytest.mark.parametrize("content", [None, "", "0 0.8 0 0.8\n1e-9 garbled\n"])
def test_commands_fail_without_a_figure(tmp_path, content):
    if content is not None:
        (tmp_path / "bad.data").write_text(content)
    for args in (["thd", "bad.data", "--first", "0", "--period", "1e-9", "--points", "64", "--cycles", "31"],
                 ["feedthrough", "bad.data", "--frequency", "1e6", "--start", "0", "--cycles", "1"]):
        done = run_command(*args, folder=tmp_path)
        assert done.returncode != 0
        assert done.stdout == ""
        assert "bad.data" in done.stderr


def test_thd_command_fails_when_the_record_runs_past_the_file(tmp_path):
    times = np.linspace(0, 10e-6, 50)
    write_columns(tmp_path / "short.data", (times, times), (times, np.sin(times * 1e6)))
    done = run_command("thd", "short.data", "--first", "1e-6", "--period", "500e-9", "--points", "64",
                       "--cycles", "31", folder=tmp_path)
    assert done.returncode != 0
    assert "outside the waveform" in done.stderr
    assert done.stdout == ""
