import argparse
import sys

import numpy as np

from ebesh import spectrum


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def held_output(record, output, first, period, points, title):
    data = spectrum.read_wrdata(record)
    times, source = spectrum.column_pair(data, 1)
    held_times, held = spectrum.column_pair(data, 2)
    instants = first + np.arange(points) * period
    samples = spectrum.sample_at(held_times, held, instants)

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    axes.plot(times * 1e6, source, color="0.6", linewidth=0.8, label="vin")
    axes.plot(held_times * 1e6, held, color="tab:blue", linewidth=0.8, label="vout")
    axes.plot(instants * 1e6, samples, "o", color="tab:red", markersize=3, label="held sample")
    axes.set_xlim(0, min(times[-1], instants[min(points - 1, 15)] + period) * 1e6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def held_spectrum(record, output, first, period, points, cycles, title):
    data = spectrum.read_wrdata(record)
    times, held = spectrum.column_pair(data, 2)
    samples = spectrum.sample_at(times, held, first + np.arange(points) * period)
    result = spectrum.thd(samples, cycles)
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:] *= 2
    dbc = 10 * np.log10(np.maximum(power / power[cycles % points], 1e-30))

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    frequency = np.arange(len(dbc)) / (points * period) / 1e3
    axes.vlines(frequency[1:], -160, dbc[1:], color="tab:blue", linewidth=1.2)
    for order in range(2, 11):
        index = spectrum.folded_bin(order * cycles, points)
        axes.annotate(str(order), (frequency[index], dbc[index]), fontsize=7, ha="center", va="bottom")
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"{title}, THD {result.thd_dbc:.1f} dBc", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebesh.plots")
    parser.add_argument("kind", choices=("held", "spectrum"))
    parser.add_argument("record", help="wrdata file with vin and vout")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--first", type=float, default=1.497e-6)
    parser.add_argument("--period", type=float, default=500e-9)
    parser.add_argument("--points", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=31)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        if args.kind == "held":
            held_output(args.record, args.output, args.first, args.period, args.points, args.title)
        else:
            held_spectrum(args.record, args.output, args.first, args.period, args.points, args.cycles, args.title)
    except ValueError as error:
        print(f"ebesh.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
