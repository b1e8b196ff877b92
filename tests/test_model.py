import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ebesh import model

CASES = Path(__file__).parent / "cases"


def parameters(**changes):
    values = dict(levels=[0.4, 0.6, 0.8, 1.0, 1.2], track_tau=[2.0e-9, 2.05e-9, 2.1e-9, 2.15e-9, 2.2e-9],
                  switch_ohm=[250.0, 281.0, 312.0, 344.0, 375.0], pedestal=[3e-4, 2e-4, 0.0, -1e-4, -3e-4],
                  cs=1.6e-12, track_loss=4e-9, hold_delay=7e-9, gain=0.9995, slew=[4e6, 5e6], knee=[-0.02, 0.01],
                  hold_tau=[15e-9, 12e-9], tail=[3e-4, 5e-4], tail_tau=[3.5e-7, 2.5e-7],
                  offsets=[1e-3 + 0.6e-3 * code for code in range(-15, 16)])
    values.update(changes)
    return model.Parameters(**values)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    written = parameters()
    written.write(tmp_path / "params.txt", "tt")
    text = (tmp_path / "params.txt").read_text()
    assert text.startswith("# ebesh model parameters for corner tt, written by python3 -m ebesh.model")
    read = model.read_parameters(tmp_path / "params.txt")
    assert read.slew == pytest.approx([4e6, 5e6])
    assert read.offsets[0] == pytest.approx(1e-3 - 15 * 0.6e-3)
    assert read.offsets[-1] == pytest.approx(1e-3 + 15 * 0.6e-3)
    assert read.gain == pytest.approx(0.9995)


def test_parameter_file_missing_name_fails(tmp_path):
    parameters().write(tmp_path / "params.txt", "tt")
    kept = [line for line in (tmp_path / "params.txt").read_text().splitlines() if not line.startswith("gain ")]
    (tmp_path / "params.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(ValueError, match="lacks gain"):
        model.read_parameters(tmp_path / "params.txt")


@pytest.mark.parametrize("line, message", [
    ("gain 1 0.99x", "not a count and numbers"),
    ("slew 2 4e6", "expected 2"),
    ("gain 1 nan", "NaN"),
    ("speed 1 3", "unknown parameter"),
])
def test_parameter_file_garbled_fails(tmp_path, line, message):
    parameters().write(tmp_path / "params.txt", "tt")
    name = line.split()[0]
    kept = [text for text in (tmp_path / "params.txt").read_text().splitlines() if not text.startswith(name + " ")]
    (tmp_path / "params.txt").write_text("\n".join(kept + [line]) + "\n")
    with pytest.raises(ValueError, match=message):
        model.read_parameters(tmp_path / "params.txt")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError, match="can't read"):
        model.read_parameters(tmp_path / "none.txt")


# hold step

def synthetic_step(initial, final, slew, knee, hold_tau, tail, tail_tau, start=100e-9, length=3e-6, step=0.2e-9):
    times = np.arange(0, start + length, step)
    elapsed = np.maximum(times - start, 0)
    distance = final - initial
    aim = final + tail * distance
    corner = aim + knee * distance
    ramp = abs(corner - initial) / slew
    fast = np.where(elapsed < ramp, initial + (corner - initial) * elapsed / ramp,
                    aim + (corner - aim) * np.exp(-(elapsed - ramp) / hold_tau))
    values = fast + tail * distance * (np.exp(-elapsed / tail_tau) - 1)
    values[times < start] = initial
    return times, values


@pytest.mark.parametrize("initial, final, knee", [(0.8, 1.2, -0.02), (0.8, 0.4, 0.0125), (0.8, 0.4, -0.02)])
def test_fit_step_recovers_known_curve(initial, final, knee):
    times, values = synthetic_step(initial, final, slew=4e6, knee=knee, hold_tau=15e-9, tail=4e-4, tail_tau=3e-7)
    fitted = model.fit_step(times, values, 100e-9)
    assert fitted.final == pytest.approx(final, abs=2e-6)
    assert fitted.tail == pytest.approx(4e-4, rel=0.05)
    assert fitted.tail_tau == pytest.approx(3e-7, rel=0.05)
    assert fitted.hold_tau == pytest.approx(15e-9, rel=0.1)
    assert fitted.slew == pytest.approx(4e6, rel=0.05)
    assert fitted.knee == pytest.approx(knee, abs=0.002)


def test_fit_step_tail_sign_follows_the_curve():
    times, values = synthetic_step(0.8, 1.2, slew=4e6, knee=-0.02, hold_tau=15e-9, tail=-4e-4, tail_tau=3e-7)
    assert model.fit_step(times, values, 100e-9).tail == pytest.approx(-4e-4, rel=0.05)


def test_fit_step_without_a_step_fails():
    times = np.arange(0, 3.2e-6, 1e-9)
    with pytest.raises(ValueError, match="moves only"):
        model.fit_step(times, np.full_like(times, 0.8), 100e-9)


def test_fit_step_short_record_fails():
    times, values = synthetic_step(0.8, 1.2, 4e6, -0.02, 15e-9, 4e-4, 3e-7, length=150e-9)
    with pytest.raises(ValueError, match="does not span"):
        model.fit_step(times, values, 100e-9)


def test_fit_step_garbled_record_fails():
    times, values = synthetic_step(0.8, 1.2, 4e6, -0.02, 15e-9, 4e-4, 3e-7)
    values[500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        model.fit_step(times, values, 100e-9)


def test_fit_hold_gain_and_directions():
    up_times, up = synthetic_step(0.8, 1.1996, 4e6, -0.02, 15e-9, 3e-4, 3.5e-7)
    _, down = synthetic_step(0.8, 0.4004, 5e6, 0.01, 12e-9, 5e-4, 2.5e-7)
    data = np.column_stack([up_times, up, up_times, down])
    hold = model.fit_hold(data)
    assert hold.gain == pytest.approx(0.7992 / 0.8, abs=1e-5)
    assert hold.slew[0] == pytest.approx(4e6, rel=0.05)
    assert hold.slew[1] == pytest.approx(5e6, rel=0.05)
    assert hold.tail[0] < hold.tail[1]


def test_fit_hold_wrong_columns_fails():
    with pytest.raises(ValueError, match="columns"):
        model.fit_hold(np.zeros((10, 3)))


# sampling network

def synthetic_sampling(taus, pedestals, cs=1.6e-12, vdd=1.8, step=0.05e-9):
    count = model.WARMUP + len(model.ORDER)
    times = np.arange(0, count * model.PERIOD, step)
    phase = np.mod(times, model.PERIOD)
    clock = np.where(phase < model.HALF, vdd, 0.0)
    p1 = np.where((phase > 3e-9) & (phase < model.HALF + 3e-9), vdd, 0.0)
    p1e = np.where((phase > 2e-9) & (phase < model.HALF + 1.5e-9), vdd, 0.0)
    p2 = np.where((phase > model.HALF + 7e-9) & (phase < model.PERIOD - 1e-9), vdd, 0.0)
    plate = np.full_like(times, 0.8)
    current = np.zeros_like(times)
    previous = 0.8
    for index in range(count):
        level = 0.8 if index < model.WARMUP else model.ORDER[index - model.WARMUP]
        start = index * model.PERIOD
        tau = taus.get(level, 2e-9)
        track = (times >= start + 3e-9) & (times < start + model.HALF + 1.5e-9)
        plate[track] = level + (previous - level) * np.exp(-(times[track] - start - 3e-9) / 0.3e-9)
        probe = track & (times >= start + model.PROBE_DELAY + 1e-9)
        plate[probe] += model.PROBE_STEP * (1 - np.exp(-(times[probe] - start - model.PROBE_DELAY - 1e-9) / tau))
        hold = (times >= start + model.HALF + 1.5e-9) & (times < start + model.PERIOD)
        plate[hold] = level + model.PROBE_STEP
        previous = level
        fall = start + model.HALF
        # a charge pulse into x at the hold start and the 10 mV capacitance step later
        given = pedestals.get(level, 0.0) * cs
        pulse = (times >= fall + 8e-9) & (times < fall + 10e-9)
        current[pulse] = -given / 2e-9
        pulse = (times >= fall + model.CS_STEP_DELAY) & (times < fall + model.CS_STEP_DELAY + 2e-9)
        current[pulse] = cs * model.CS_STEP / 2e-9
    return np.column_stack([times, clock, times, p1, times, p1e, times, p2, times, plate, times, current])


def test_fit_sampling_recovers_known_network():
    taus = {0.4: 2.0e-9, 0.6: 2.05e-9, 0.8: 2.1e-9, 1.0: 2.2e-9, 1.2: 2.4e-9}
    pedestals = {0.4: 3e-4, 0.6: 1e-4, 0.8: 0.0, 1.0: -2e-4, 1.2: -5e-4}
    fitted = model.fit_sampling(synthetic_sampling(taus, pedestals), 1.8)
    assert fitted.cs == pytest.approx(1.6e-12, rel=0.01)
    for level, tau, pedestal in zip(fitted.levels, fitted.track_tau, fitted.pedestal):
        assert tau == pytest.approx(taus[level], rel=0.03)
        assert pedestal == pytest.approx(pedestals[level], rel=0.03, abs=2e-6)
    assert fitted.hold_delay == pytest.approx(7e-9, abs=0.2e-9)


def test_fit_sampling_pedestal_sign():
    fitted = model.fit_sampling(synthetic_sampling({}, {0.4: -1e-3, 1.2: 1e-3}), 1.8)
    assert fitted.pedestal[0] < 0 < fitted.pedestal[-1]


def test_fit_sampling_without_clock_edges_fails():
    data = synthetic_sampling({}, {})
    data[:, 1] = 0.0
    with pytest.raises(ValueError, match="clock"):
        model.fit_sampling(data, 1.8)


def test_fit_sampling_wrong_columns_fails():
    with pytest.raises(ValueError, match="columns"):
        model.fit_sampling(np.zeros((100, 10)), 1.8)


# resistance swing

@pytest.mark.parametrize("values, swing", [
    ([250.0, 281.0, 312.0, 344.0, 375.0], 125.0),
    ([375.0, 344.0, 312.0, 281.0, 250.0], 125.0),
    ([300.0, 280.0, 350.0, 290.0, 310.0], 70.0),
])
def test_ron_swing_is_greatest_less_least(values, swing):
    assert model.ron_swing(values) == pytest.approx(swing)


@pytest.mark.parametrize("values, message", [
    ([250.0, 281.0, 312.0, 344.0], "4 values"),
    ([250.0, 281.0, float("nan"), 344.0, 375.0], "NaN"),
])
def test_ron_swing_of_a_garbled_fit_fails(values, message):
    with pytest.raises(ValueError, match=message):
        model.ron_swing(values)


def test_settle_bench_prints_the_swing_of_the_fit(monkeypatch, tmp_path):
    told = {"dir": str(tmp_path), "header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "cells.spice"),
            "vdd": "1.8", "vcm": "0.8", "ibias": "1e-05", "corner": "tt"}
    fitted = parameters(switch_ohm=[260.0, 240.0, 300.0, 330.0, 410.0])
    printed = "error_mv = 0.05\nheld_fast = 1.19\nheld_slow = 1.19005\n"
    monkeypatch.setattr(model, "_environment", lambda: told)
    monkeypatch.setattr(model, "characterise", lambda _: (fitted, tmp_path / "params.txt"))
    monkeypatch.setattr(model, "run_model", lambda *_: printed)
    monkeypatch.setattr(model, "settle_deck", lambda *_: "")
    monkeypatch.setattr(model.trim, "run_deck", lambda *_: (printed, ""))
    assert model.settle_bench()["ron_swing_ohm"] == pytest.approx(170.0)


# offsets and records

def test_offsets_scaled_to_the_held_output():
    park = {code: 1e-3 + 0.6e-3 * code for code in range(-15, 16)}
    held = {0: 2e-3, -8: 2e-3 - 8 * 0.6e-3 * 1.05, 8: 2e-3 + 8 * 0.6e-3 * 1.05}
    offsets = model.offsets_from(held, park)
    assert len(offsets) == 31
    assert offsets[15] == pytest.approx(2e-3)
    assert offsets[30] - offsets[29] == pytest.approx(0.6e-3 * 1.05)


def test_offsets_with_a_short_sweep_fail():
    park = {code: 0.6e-3 * code for code in range(-15, 15)}
    held = {0: 0.0, -8: -8 * 0.6e-3, 8: 8 * 0.6e-3}
    with pytest.raises(ValueError, match="lacks codes"):
        model.offsets_from(held, park)


def test_read_record():
    text = "\n".join(f"held {index} = {0.8 + 1e-3 * index:.6e}" for index in range(16))
    assert model.read_record(text, 16)[3] == pytest.approx(0.803)


@pytest.mark.parametrize("text, message", [
    ("\n".join(f"held {index} = 0.8" for index in range(15)), "15 of 16"),
    ("\n".join(f"held {index} = 0.8" for index in range(16)) + "\nheld 3 = 0.8", "twice"),
    ("\n".join(f"held {index} = {'0.8x' if index == 4 else '0.8'}" for index in range(16)), "not a number"),
])
def test_read_record_garbled_fails(text, message):
    with pytest.raises(ValueError, match=message):
        model.read_record(text, 16)


# the model in Icarus

def test_model_step_matches_its_equations(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    written = parameters(knee=[0.0, 0.0], slew=[1e9, 1e9])
    written.write(tmp_path / "params.txt", "test")
    text = model.run_model(tmp_path, model.STEP_BENCH, tmp_path / "params.txt", "step")
    printed = model._printed(text, ("held_fast", "held_slow", "error_mv"), "model step")

    # held = vcm + gain*(v - vcm) + pedestal(v) - pedestal(vcm) + offset(0), with the tail still on it
    held = 0.8 + 0.9995 * 0.4 + (-3e-4) + 1e-3
    distance = held - (0.8 + 1e-3)
    late = 2000e-9 - 1000e-9 - 3e-9 - 7e-9
    early = 500e-9 - 250e-9 - 3e-9 - 7e-9
    assert printed["held_slow"] == pytest.approx(held + 3e-4 * distance * math.exp(-late / 3.5e-7), abs=1e-7)
    expected = 1e3 * 3e-4 * distance * (math.exp(-early / 3.5e-7) - math.exp(-late / 3.5e-7))
    assert printed["error_mv"] == pytest.approx(expected, rel=0.02)


def test_model_without_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError, match="vvp failed"):
        model.run_model(tmp_path, model.STEP_BENCH, tmp_path / "none.txt", "step")


def test_model_with_garbled_parameter_file_fails(tmp_path):
    parameters().write(tmp_path / "params.txt", "test")
    text = (tmp_path / "params.txt").read_text().replace("hold_tau 2", "hold_tau 1")
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(ValueError, match="vvp failed"):
        model.run_model(tmp_path, model.STEP_BENCH, tmp_path / "params.txt", "step")


def test_environment_must_be_complete(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "VCM", "IBIAS"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(ValueError, match="environment lacks"):
        model._environment()
