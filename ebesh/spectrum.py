import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HARMONICS = 10


@dataclass
class Distortion:
    thd_dbc: float
    harmonics_dbc: dict

    def hd(self, order):
        return self.harmonics_dbc[order]


def folded_bin(frequency_bin, points):
    folded = frequency_bin % points
    return min(folded, points - folded)


def _bin_power(spectrum, index, points):
    # one-sided power of a real record, so DC and Nyquist count once
    power = abs(spectrum[index]) ** 2 / points ** 2
    once = index == 0 or 2 * index == points
    return power if once else 2 * power


def thd(samples, cycles, harmonics=HARMONICS):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise ValueError(f"a record must be 1-d, got shape {samples.shape}")
    points = len(samples)
    if points < 16:
        raise ValueError(f"a record needs at least 16 samples, got {points}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds NaN or inf")
    if int(cycles) != cycles:
        raise ValueError(f"cycles must be a whole number for a coherent record, got {cycles!r}")
    cycles = int(cycles)
    fundamental = folded_bin(cycles, points)
    if fundamental == 0:
        raise ValueError(f"{cycles} cycles in {points} samples puts the fundamental at DC")
    if 2 * fundamental == points:
        raise ValueError(f"{cycles} cycles in {points} samples puts the fundamental at Nyquist")
    if math.gcd(cycles, points) != 1:
        raise ValueError(f"cycles {cycles} and points {points} share a factor, so harmonics fold onto each other")

    bins = {}
    for order in range(2, harmonics + 1):
        index = folded_bin(order * cycles, points)
        if index == 0:
            raise ValueError(f"harmonic {order} folds onto DC")
        if index == fundamental:
            raise ValueError(f"harmonic {order} folds onto the fundamental")
        if index in bins.values():
            raise ValueError(f"harmonic {order} folds onto the bin of another harmonic ({index})")
        bins[order] = index

    spectrum = np.fft.rfft(samples)
    carrier = _bin_power(spectrum, fundamental, points)
    if not carrier > 0:
        raise ValueError("record has no power at the fundamental")
    powers = {order: _bin_power(spectrum, index, points) for order, index in bins.items()}
    total = sum(powers.values())

    def dbc(power):
        return 10 * math.log10(power / carrier) if power > 0 else -math.inf

    return Distortion(dbc(total), {order: dbc(power) for order, power in powers.items()})


def _waveform(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError(f"times and values must be 1-d of equal length, got {times.shape} and {values.shape}")
    if len(times) < 2:
        raise ValueError(f"a waveform needs at least 2 points, got {len(times)}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds NaN or inf")
    if np.any(np.diff(times) <= 0):
        raise ValueError("waveform times are not increasing")
    return times, values


def sample_at(times, values, instants):
    times, values = _waveform(times, values)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if not np.all(np.isfinite(instants)):
        raise ValueError("sample instants hold NaN or inf")
    outside = (instants < times[0]) | (instants > times[-1])
    if np.any(outside):
        raise ValueError(f"sample instant {instants[outside][0]:.6g} s lies outside the waveform "
                         f"({times[0]:.6g} to {times[-1]:.6g} s)")
    return np.interp(instants, times, values)


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"can't read {path}: {error.strerror or error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path} line {number} is not a row of numbers: {line.strip()[:60]!r}") from None
        if rows and len(row) != len(rows[0]):
            raise ValueError(f"{path} line {number} has {len(row)} columns, the file has {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} is empty")
    data = np.array(rows)
    if data.shape[1] % 2:
        raise ValueError(f"{path} has {data.shape[1]} columns, not (scale, value) pairs")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds NaN or inf")
    return data


def column_pair(data, pair):
    # wrdata writes each vector as its own (scale, value) pair, counted from 1
    pairs = data.shape[1] // 2
    if not 1 <= pair <= pairs:
        raise ValueError(f"column pair {pair} asked, the file has {pairs}")
    return data[:, 2 * pair - 2], data[:, 2 * pair - 1]


def tone_ratio_db(times, output, input_, frequency, start, cycles, points_per_cycle=256):
    if not (frequency > 0 and math.isfinite(frequency)):
        raise ValueError(f"tone frequency must be positive, got {frequency!r}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
    count = int(cycles) * points_per_cycle
    instants = start + np.arange(count) / (points_per_cycle * frequency)
    rotation = np.exp(-2j * math.pi * frequency * (instants - start))

    def tone(values):
        sampled = sample_at(times, values, instants)
        # the held output droops through leakage, and a ramp over whole cycles still leaves a residue at the tone
        elapsed = instants - start
        residue = sampled - np.polyval(np.polyfit(elapsed, sampled, 1), elapsed)
        return 2 * abs(np.sum(residue * rotation)) / count, np.max(np.abs(sampled))

    reference, peak = tone(input_)
    # a rounding residue is no tone
    if not reference > 1e-9 * peak:
        raise ValueError("input has no tone at the given frequency")
    leak, _ = tone(output)
    if not leak > 0:
        raise ValueError("output has no tone at the given frequency")
    return 20 * math.log10(leak / reference)


def _record_path(name):
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        path = Path(folder) / path
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebesh.spectrum")
    commands = parser.add_subparsers(dest="command", required=True)
    distortion = commands.add_parser("thd", help="THD of a coherent record sampled from a wrdata file")
    distortion.add_argument("file")
    distortion.add_argument("--first", type=float, required=True, help="first sample instant, s")
    distortion.add_argument("--period", type=float, required=True, help="sample period, s")
    distortion.add_argument("--points", type=int, required=True)
    distortion.add_argument("--cycles", type=int, required=True)
    distortion.add_argument("--pair", type=int, default=2, help="column pair of the held output")
    leak = commands.add_parser("feedthrough", help="output tone against input tone from a wrdata file")
    leak.add_argument("file")
    leak.add_argument("--frequency", type=float, required=True)
    leak.add_argument("--start", type=float, required=True)
    leak.add_argument("--cycles", type=int, required=True)
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(_record_path(args.file))
        if args.command == "thd":
            if not args.period > 0:
                raise ValueError(f"sample period must be positive, got {args.period}")
            times, values = column_pair(data, args.pair)
            samples = sample_at(times, values, args.first + np.arange(args.points) * args.period)
            result = thd(samples, args.cycles)
            print(f"thd_dbc = {result.thd_dbc:.4f}")
            print(f"hd2_dbc = {result.hd(2):.4f}")
            print(f"hd3_dbc = {result.hd(3):.4f}")
        else:
            out_times, output = column_pair(data, 1)
            in_times, input_ = column_pair(data, 2)
            if not np.array_equal(out_times, in_times):
                raise ValueError("output and input columns have different time scales")
            ratio = tone_ratio_db(out_times, output, input_, args.frequency, args.start, args.cycles)
            print(f"feedthrough_db = {ratio:.4f}")
    except ValueError as error:
        print(f"ebesh.spectrum {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
