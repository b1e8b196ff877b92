import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from ebesh.spectrum import _record_path, _waveform, column_pair, read_wrdata

CS = 1.5e-12


@dataclass
class PlateFit:
    offset: float
    linear: float
    square: float
    peak_slope: float
    points: int

    def ron_ohm(self, cs=CS):
        return self.linear / cs

    def square_at_peak(self):
        return self.square * self.peak_slope ** 2

    def hd2_dbc(self, amplitude, frequency):
        # (dv/dt)^2 = A^2 w^2 (1 + cos 2wt) / 2, against the tone of amplitude A
        omega = 2 * math.pi * frequency
        second = abs(self.square) * amplitude ** 2 * omega ** 2 / 2
        return 20 * math.log10(second / amplitude) if second > 0 else -math.inf


def track_mask(times, phase, skip, guard):
    # track windows where the phase is above half its swing, less skip after each rise and guard before each fall
    times, phase = _waveform(times, phase)
    if not (skip >= 0 and guard >= 0):
        raise ValueError(f"skip and guard must not be negative, got {skip} and {guard}")
    threshold = (phase.min() + phase.max()) / 2
    high = phase > threshold
    mask = np.zeros_like(high)
    edges = np.flatnonzero(np.diff(high.astype(int))) + 1
    bounds = np.concatenate(([0], edges, [len(high)]))
    for start, end in zip(bounds[:-1], bounds[1:]):
        if not high[start]:
            continue
        # a window cut off by the record's ends has no known edge there
        if start == 0 or end == len(high):
            continue
        begin, finish = times[start] + skip, times[end - 1] - guard
        mask[start:end] = (times[start:end] >= begin) & (times[start:end] <= finish)
    return mask


def fit_plate(times, source, plate, mask, reference=0.0):
    times, source = _waveform(times, source)
    _, plate = _waveform(times, plate)
    mask = np.asarray(mask, dtype=bool)
    if mask.shape != times.shape:
        raise ValueError(f"mask must match the waveform, got {mask.shape} and {times.shape}")
    if mask.sum() < 3:
        raise ValueError(f"a fit of degree two needs at least 3 track points, got {mask.sum()}")
    slope = np.gradient(source, times)[mask]
    error = plate[mask] - reference
    design = np.column_stack((np.ones_like(slope), slope, slope ** 2))
    (offset, linear, square), *_ = np.linalg.lstsq(design, error, rcond=None)
    return PlateFit(offset, linear, square, float(np.max(np.abs(slope))), int(mask.sum()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebesh.slope",
                                     description="fits a plate voltage against the input's slope over track")
    parser.add_argument("file", help="wrdata file of the input, the plate and a track phase, in that order")
    parser.add_argument("--reference", type=float, default=0.8, help="level the plate is held to, V")
    parser.add_argument("--skip", type=float, default=60e-9, help="left out after each track start, s")
    parser.add_argument("--guard", type=float, default=2e-9, help="left out before each track end, s")
    parser.add_argument("--after", type=float, default=0.0, help="left out at the record's start, s")
    parser.add_argument("--amplitude", type=float, default=0.4, help="tone amplitude, V")
    parser.add_argument("--frequency", type=float, default=968.75e3, help="tone frequency, Hz")
    parser.add_argument("--cs", type=float, default=CS, help="sampling capacitor, F")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(_record_path(args.file))
        times, source = column_pair(data, 1)
        plate_times, plate = column_pair(data, 2)
        phase_times, phase = column_pair(data, 3)
        if not (np.array_equal(times, plate_times) and np.array_equal(times, phase_times)):
            raise ValueError("the columns have different time scales")
        mask = track_mask(times, phase, args.skip, args.guard) & (times >= args.after)
        result = fit_plate(times, source, plate, mask, args.reference)
    except ValueError as error:
        print(f"ebesh.slope: {error}", file=sys.stderr)
        return 1
    print(f"points = {result.points}")
    print(f"offset_mv = {1e3 * result.offset:.4f}")
    print(f"linear_s = {result.linear:.4g}")
    print(f"square_s2_per_v = {result.square:.4g}")
    print(f"ron_ohm = {result.ron_ohm(args.cs):.1f}")
    print(f"peak_slope_v_per_us = {1e-6 * result.peak_slope:.4f}")
    print(f"square_at_peak_mv = {1e3 * result.square_at_peak():.4f}")
    print(f"hd2_dbc = {result.hd2_dbc(args.amplitude, args.frequency):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
