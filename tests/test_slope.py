import math

import numpy as np
import pytest

from ebesh import slope

PERIOD = 500e-9
TONE = 968.75e3


def record(linear=1.4e-9, square=1.9e-17, periods=8, step=1e-9):
    times = np.arange(0.0, periods * PERIOD, step)
    source = 0.8 + 0.4 * np.sin(2 * math.pi * TONE * times)
    rate = 0.4 * 2 * math.pi * TONE * np.cos(2 * math.pi * TONE * times)
    track = (times % PERIOD) < PERIOD / 2
    phase = np.where(track, 1.8, 0.0)
    # in hold the plate leaves vcm, which the fit must not see
    plate = np.where(track, 0.8 + linear * rate + square * rate ** 2, 0.5)
    return times, source, plate, phase


def test_fit_returns_the_plate_law():
    times, source, plate, phase = record()
    mask = slope.track_mask(times, phase, 20e-9, 2e-9)
    result = slope.fit_plate(times, source, plate, mask, 0.8)
    assert result.linear == pytest.approx(1.4e-9, rel=1e-3)
    assert result.square == pytest.approx(1.9e-17, rel=1e-2)
    assert result.ron_ohm() == pytest.approx(933.3, rel=1e-3)
    assert abs(result.offset) < 1e-7


def test_square_part_and_second_harmonic_from_the_tone():
    times, source, plate, phase = record()
    result = slope.fit_plate(times, source, plate, slope.track_mask(times, phase, 20e-9, 2e-9), 0.8)
    peak = 0.4 * 2 * math.pi * TONE
    assert result.peak_slope == pytest.approx(peak, rel=1e-3)
    assert result.square_at_peak() == pytest.approx(1.9e-17 * peak ** 2, rel=1e-2)
    expected = 20 * math.log10(1.9e-17 * 0.4 * (2 * math.pi * TONE) ** 2 / 2)
    assert result.hd2_dbc(0.4, TONE) == pytest.approx(expected, abs=0.1)


def test_mask_drops_the_edges_and_cut_windows():
    times = np.arange(0.0, 1000e-9, 1e-9)
    phase = np.where((times > 100e-9) & (times < 400e-9), 1.0, 0.0)
    phase[times > 900e-9] = 1.0
    mask = slope.track_mask(times, phase, 50e-9, 10e-9)
    kept = times[mask]
    assert kept.min() >= 150e-9 and kept.max() <= 390e-9
    # the window still open at the record's end has no known fall
    assert not mask[times > 900e-9].any()


def test_too_few_track_points_fail():
    times, source, plate, phase = record(periods=2)
    with pytest.raises(ValueError, match="at least 3"):
        slope.fit_plate(times, source, plate, np.zeros_like(times, dtype=bool))


def test_command_reads_a_wrdata_file(tmp_path, capsys):
    times, source, plate, phase = record()
    path = tmp_path / "plate.txt"
    np.savetxt(path, np.column_stack([times, source, times, plate, times, phase]))
    assert slope.main([str(path), "--skip", "20e-9"]) == 0
    printed = capsys.readouterr().out
    assert "ron_ohm = 933" in printed
    assert slope.main([str(tmp_path / "missing.txt")]) == 1
