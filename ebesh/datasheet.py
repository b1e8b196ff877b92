import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ebesh import model, alpha, plots, spectrum, trim

TYPICAL = "tt"
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SPARE_COLOURS = ("tab:purple", "tab:orange", "tab:brown", "tab:olive")

# tolerances against the rounding of the printed figures
THD_AGREEMENT_DB = 0.01
MARGIN_AGREEMENT_DEG = 1e-3
OFFSET_AGREEMENT_MV = 1e-5
RATIO_AGREEMENT = 1e-5
RON_AGREEMENT = 1e-3
GAP_AGREEMENT_NS = 1e-4

PHASE_CORNERS = ("tt", "ss_cold", "ff_hot")
PHASE_INTERVALS = (
    ("clk_fall_to_p1e_fall_ns", "clk falls to p1e falls (sampling instant)"),
    ("p1e_fall_to_p1_fall_ns", "p1e falls to p1 falls"),
    ("gap_hold_ns", "p1 falls to p2 rises (gap)"),
    ("clk_rise_to_p2_fall_ns", "clk rises to p2 falls"),
    ("gap_track_ns", "p2 falls to p1e rises (gap)"),
    ("p1e_rise_to_p1_rise_ns", "p1e rises to p1 rises"),
    ("p1_high_ns", "p1 high (track)"),
    ("p2_high_ns", "p2 high (hold)"),
)
PHASE_HEADING = "### Phase timing"


@dataclass
class Limits:
    corners: list
    samples: int
    offset_mv: float
    phase_margin_deg: float


@dataclass
class Sample:
    corner: str
    number: int
    code: int
    held: dict
    park: dict
    ratio: float

    def sweep(self):
        return {code: self.held[0] + self.ratio * (self.park[code] - self.park[0])
                for code in range(trim.LOWEST, trim.HIGHEST + 1)}


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ValueError(f"can't read {what} {path}: {error.strerror or error}") from None


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} {text!r} is not finite")
    return value


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def _colour(corner, index):
    return COLOURS.get(corner, SPARE_COLOURS[index % len(SPARE_COLOURS)])


def _listed(corners):
    names = list(corners)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def read_limits(path=alpha.LIMITS):
    try:
        table = tomllib.loads(_read(path, "limits"))
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"can't read limits {path}: {error}") from None
    corners = [corner.get("name") for corner in table.get("corner", [])]
    if not corners or not all(corners):
        raise ValueError(f"{path} names no corners")
    rows = {row.get("name"): row for row in table.get("spec", [])}
    for name in ("offset", "phase_margin"):
        if name not in rows:
            raise ValueError(f"{path} has no {name} row")
    samples = rows["offset"].get("samples")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise ValueError(f"{path}: the offset row gives no sample count")
    if "max" not in rows["offset"] or "min" not in rows["phase_margin"]:
        raise ValueError(f"{path}: the offset row needs a max and the phase_margin row a min")
    return Limits(corners, samples, float(rows["offset"]["max"]), float(rows["phase_margin"]["min"]))


def netlist_kind(folder):
    text = _read(Path(folder) / "cells.spice", "cells file")
    if re.search(r"(?im)^\*\s*ebesh_core, extracted\b", text):
        return "extracted core"
    if re.search(r"(?im)^\s*\.subckt\s+ebesh_\w+", text):
        return "schematic"
    raise ValueError(f"{folder}/cells.spice holds no ebesh cell")


def common_kind(folders):
    kinds = {netlist_kind(folder) for folder in folders}
    if len(kinds) != 1:
        raise ValueError(f"the folders mix netlists ({', '.join(sorted(kinds))})")
    return kinds.pop()


def _folder(path, what):
    path = Path(path)
    if not path.is_dir():
        raise ValueError(f"{what} {path} is missing")
    return path


# spectrum of the worst corner

def read_figures(values_csv, row, corners):
    text = _read(values_csv, "values")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ValueError(f"{values_csv} lacks the columns row, where and value")
    figures = {}
    for number, line in enumerate(reader, 2):
        if line["row"] != row:
            continue
        where = (line["where"] or "").strip()
        if where not in corners:
            raise ValueError(f"{values_csv} line {number}: {row} at {where!r}, which is none of {', '.join(corners)}")
        if where in figures:
            raise ValueError(f"{values_csv} line {number}: {row} at {where} given twice")
        figures[where] = _number(line["value"], f"{values_csv} line {number}: {row}")
    missing = [corner for corner in corners if corner not in figures]
    if missing:
        raise ValueError(f"{values_csv} has no {row} figure at {', '.join(missing)}")
    return {corner: figures[corner] for corner in corners}


def worst_corner(figures):
    # highest wins, the first listed on a tie
    if not figures:
        raise ValueError("no figures to pick the worst from")
    return max(figures, key=lambda corner: figures[corner])


def spectrum_settings(command):
    if "ebesh.spectrum thd" not in command:
        raise ValueError(f"post command is not the THD of ebesh.spectrum: {command.strip()[:120]!r}")
    settings = {}
    for name in ("first", "period", "points", "cycles"):
        found = re.findall(rf"--{name}[ =]([^\s'\"]+)", command)
        if len(found) != 1:
            raise ValueError(f"post command gives --{name} {len(found)} times, expected once")
        settings[name] = _number(found[0], f"--{name}")
    for name in ("points", "cycles"):
        if settings[name] != int(settings[name]):
            raise ValueError(f"--{name} {settings[name]} is not a whole number")
        settings[name] = int(settings[name])
    return settings


def load_spectrum(run, corners):
    spec = Path(run) / "spec"
    figures = read_figures(spec / "values.csv", "thd", corners)
    corner = worst_corner(figures)
    folder = _folder(spec / "thd" / corner, "thd folder")
    settings = spectrum_settings(_read(folder / "post.log.cmd", "post command"))
    record = folder / "held.txt"

    data = spectrum.read_wrdata(record)
    times, held = spectrum.column_pair(data, 2)
    instants = settings["first"] + np.arange(settings["points"]) * settings["period"]
    measured = spectrum.thd(spectrum.sample_at(times, held, instants), settings["cycles"]).thd_dbc
    if abs(measured - figures[corner]) > THD_AGREEMENT_DB:
        raise ValueError(f"{record} gives THD {measured:.4f} dBc, values.csv {figures[corner]:.4f} dBc at {corner}")
    return {"corner": corner, "corners": corners, "record": record, "settings": settings,
            "thd_dbc": figures[corner], "kind": netlist_kind(folder)}


def draw_spectrum(data, output):
    settings = data["settings"]
    title = (f"thd bench at {data['corner']}, worst of {len(data['corners'])} corners, {data['kind']}, "
             f"{settings['points']} held samples")
    plots.held_spectrum(data["record"], output, settings["first"], settings["period"], settings["points"],
                        settings["cycles"], title)
    _pyplot().close("all")


# on-resistance from the model parameters

def read_params(path):
    text = _read(path, "model parameters")
    lines = text.splitlines()
    named = re.search(r"\bcorner (\w+)", lines[0]) if lines and lines[0].startswith("#") else None
    if not named:
        raise ValueError(f"{path}: the first line names no corner")
    return named[1], model.read_parameters(path)


def ron_curve(params, where):
    levels, ohms = np.array(params.levels), np.array(params.switch_ohm)
    if np.any(np.diff(levels) <= 0):
        raise ValueError(f"{where}: levels do not rise")
    if np.any(ohms <= 0):
        raise ValueError(f"{where}: switch_ohm is not positive")
    if not params.cs > 0:
        raise ValueError(f"{where}: cs is not positive")

    # switch_ohm is track_tau/cs less the source, so a unit slip in either shows here
    expected = np.array(params.track_tau) / params.cs - alpha.SOURCE_OHM
    if np.any(np.abs(expected - ohms) > RON_AGREEMENT * (ohms + alpha.SOURCE_OHM)):
        raise ValueError(f"{where}: switch_ohm is not track_tau/cs less {alpha.SOURCE_OHM:g} ohm")
    return levels, ohms


def load_ron(run, corners, budgets):
    budget = {row.corner: row.ron_switches for row in budgets}
    curves = {}
    for corner in corners:
        if corner not in budget:
            raise ValueError(f"no Ron budget for corner {corner}")
        path = Path(run) / "spec" / "model_settle" / corner / "params.txt"
        named, params = read_params(path)
        if named != corner:
            raise ValueError(f"{path} names corner {named}, its folder {corner}")
        curves[corner] = (*ron_curve(params, path), budget[corner])
    return curves


def draw_ron(curves, output):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    for index, (corner, (levels, ohms, budget)) in enumerate(curves.items()):
        colour = _colour(corner, index)
        axes.plot(levels, ohms, "o-", color=colour, markersize=3, linewidth=1, label=corner)
        axes.axhline(budget, color=colour, linestyle="--", linewidth=0.9)
    axes.plot([], [], "--", color="0.4", linewidth=0.9, label="budget")
    axes.set_yscale("log")
    axes.set_xlabel("input level (V)")
    axes.set_ylabel("Ron of S1 + S2 (ohm)")
    axes.set_title(f"model_settle bench at {_listed(curves)}, model parameters: Ron of S1 + S2", fontsize=9)
    axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


# trim samples

def read_command_log(path):
    figures = {}
    for number, line in enumerate(_read(path, "trim figures").splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            raise ValueError(f"{path} line {number} is not a figure: {line.strip()[:60]!r}")
        if match[1] in figures:
            raise ValueError(f"{path} line {number}: {match[1]} given twice")
        figures[match[1]] = match[2]
    for name in ("offset_mv", "untrimmed_mv", "held_ratio", "code"):
        if name not in figures:
            raise ValueError(f"{path} has no {name}")
    if not re.fullmatch(r"[-+]?\d+", figures["code"]):
        raise ValueError(f"{path}: code {figures['code']!r} is not a whole number")
    code = int(figures["code"])
    if not trim.LOWEST <= code <= trim.HIGHEST:
        raise ValueError(f"{path}: code {code} is outside {trim.LOWEST} to {trim.HIGHEST}")
    numbers = {name: _number(figures[name], f"{path}: {name}") for name in ("offset_mv", "untrimmed_mv", "held_ratio")}
    return code, numbers


def _session_log(folder, name):
    found = sorted(folder.glob(f"[0-9][0-9]_{name}.log"))
    if len(found) != 1:
        raise ValueError(f"{folder} holds {len(found)} {name} logs, expected one")
    return found[0]


def _printed(path, codes, park=False):
    try:
        return trim.read_output(_read(path, "ngspice log"), codes, park)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def read_sample(folder, corner, number):
    folder = _folder(folder, "trim sample")
    code, figures = read_command_log(folder / "command.log")
    typical = _read(folder / "header.spice", "header") == _read(folder / "typical_header.spice", "typical header")

    # at typical the probe codes were held only in the first session
    codes = [code, 0] + ([] if typical else list(trim.PROBES))
    held, park = _printed(_session_log(folder, "corner"), codes, park=True)
    if typical:
        probe_log = _session_log(folder, "typical_probe")
        probed, _ = _printed(probe_log, list(trim.PROBES) + [0])
        if abs(probed[0] - held[0]) > trim.AGREEMENT_V:
            raise ValueError(f"{probe_log}: offset at code 0 differs from the corner session's by more than 1 uV")
        held = {**probed, **held}
    try:
        ratio = trim.held_ratio(held, park)
        trim.largest_step(park)
    except ValueError as error:
        raise ValueError(f"{folder}: {error}") from None

    # the logs must give the figures that the bench printed
    checks = (("offset_mv", abs(held[code]) * 1e3, OFFSET_AGREEMENT_MV),
              ("untrimmed_mv", abs(held[0]) * 1e3, OFFSET_AGREEMENT_MV),
              ("held_ratio", ratio, RATIO_AGREEMENT))
    for name, value, tolerance in checks:
        if abs(value - figures[name]) > tolerance:
            raise ValueError(f"{folder}: the logs give {name} {value:.6f}, command.log {figures[name]:.6f}")
    return Sample(corner, number, code, held, park, ratio)


def load_samples(run, corners, count):
    samples, folders = {}, []
    for corner in corners:
        samples[corner] = []
        for number in range(1, count + 1):
            folder = Path(run) / "spec" / "trim" / f"{corner}_sample_{number}"
            samples[corner].append(read_sample(folder, corner, number))
            folders.append(folder)
    return samples, common_kind(folders)


def draw_offset_codes(samples, kind, output):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    codes = np.arange(trim.LOWEST, trim.HIGHEST + 1)
    for sample in samples:
        sweep = sample.sweep()
        axes.plot(codes, [sweep[code] * 1e3 for code in codes], color="tab:blue", linewidth=0.7, alpha=0.5)
    axes.plot([sample.code for sample in samples], [sample.held[sample.code] * 1e3 for sample in samples], "o",
              color="tab:red", markersize=3, label="held at the trimmed code")
    axes.plot([], [], color="tab:blue", linewidth=0.7, label="sweep of one sample")
    axes.axhline(0, color="0.3", linewidth=0.8)
    axes.set_xlim(trim.LOWEST - 0.5, trim.HIGHEST + 0.5)
    axes.set_xticks(range(trim.LOWEST, trim.HIGHEST + 1, 3))
    axes.set_xlabel("trim code")
    axes.set_ylabel("held offset (mV)")
    corner = samples[0].corner
    axes.set_title(f"trim bench at {corner}, {len(samples)} samples, {kind}: parked sweep scaled to the held output",
                   fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


def draw_offset_trim(samples, kind, limit_mv, output):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    ticks, labels = [], []
    for index, (corner, group) in enumerate(samples.items()):
        before = np.array([sample.held[0] for sample in group]) * 1e3
        after = np.array([sample.held[sample.code] for sample in group]) * 1e3
        left, right = index - 0.2, index + 0.2
        for start, end in zip(before, after):
            axes.plot([left, right], [start, end], color="0.75", linewidth=0.6)
        colour = _colour(corner, index)
        axes.plot(np.full(len(before), left), before, "o", color=colour, markersize=3, fillstyle="none")
        axes.plot(np.full(len(after), right), after, "o", color=colour, markersize=3)
        ticks += [left, right]
        labels += [f"{corner}\ncode 0", f"{corner}\ntrimmed"]
    for sign in (1, -1):
        axes.axhline(sign * limit_mv, color="tab:red", linestyle="--", linewidth=0.9)
    axes.set_xticks(ticks, labels, fontsize=8)
    axes.set_ylabel("held offset (mV)")
    axes.set_title(f"trim bench, {len(next(iter(samples.values())))} mismatch samples at each corner, {kind}, "
                   f"dashed the {limit_mv:g} mV limit", fontsize=9)
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


# hold-loop phase margin

_MARGIN = re.compile(r"held level (\S+) V: phase margin (\S+) deg at (\S+) Hz")
_WORST = re.compile(r"^\s*(?:\w+\.)?phase_margin_deg\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_margins(path):
    text = _read(path, "loop log")
    _printed(path, [])
    margins = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("held level"):
            continue
        match = _MARGIN.fullmatch(line.strip())
        if not match:
            raise ValueError(f"{path} line {number} is garbled: {line.strip()[:80]!r}")
        where = f"{path} line {number}"
        level = _number(match[1], f"{where}: level")
        if level in margins:
            raise ValueError(f"{where}: level {level:g} V given twice")
        margins[level] = (_number(match[2], f"{where}: phase margin"), _number(match[3], f"{where}: crossover"))
    if len(margins) < 2:
        raise ValueError(f"{path} gives {len(margins)} held levels, expected a sweep")

    # the bench prints its worst margin only when the operating point holds
    worst = _WORST.findall(text)
    if len(worst) != 1:
        raise ValueError(f"{path} prints phase_margin_deg {len(worst)} times, expected once")
    least = min(margin for margin, _ in margins.values())
    if abs(_number(worst[0], f"{path}: phase_margin_deg") - least) > MARGIN_AGREEMENT_DEG:
        raise ValueError(f"{path}: phase_margin_deg {worst[0]} is not the least margin of the levels, {least:g}")
    return dict(sorted(margins.items()))


def load_margins(run, corners):
    margins, folders = {}, []
    for corner in corners:
        folder = _folder(Path(run) / "spec" / "loop" / corner, "loop folder")
        margins[corner] = read_margins(folder / "run.log")
        folders.append(folder)
    return margins, common_kind(folders)


def draw_margins(margins, kind, limit_deg, output):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    for index, (corner, levels) in enumerate(margins.items()):
        axes.plot(list(levels), [margin for margin, _ in levels.values()], "o-", color=_colour(corner, index),
                  markersize=3, linewidth=1, label=corner)
    axes.axhline(limit_deg, color="tab:red", linestyle="--", linewidth=0.9, label=f"{limit_deg:g} deg limit")
    axes.set_xlabel("held level (V)")
    axes.set_ylabel("phase margin (deg)")
    axes.set_title(f"loop bench at {_listed(margins)}, {kind}: hold-loop phase margin, 4 pF load", fontsize=9)
    axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


# phase timing

_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_phases(path):
    text = _read(path, "phases log")
    # any ngspice error line in the log fails the read, through the trim reader's scan
    _printed(path, [])
    printed = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match[1].endswith("_ns"):
            if match[1] in printed:
                raise ValueError(f"{path} prints {match[1]} twice")
            printed[match[1]] = match[2]
    figures = {}
    for name in [name for name, _ in PHASE_INTERVALS] + ["gap_ns"]:
        if name not in printed:
            raise ValueError(f"{path} has no {name}")
        figures[name] = _number(printed[name], f"{path}: {name}")
    least = min(figures["gap_hold_ns"], figures["gap_track_ns"])
    if abs(figures["gap_ns"] - least) > GAP_AGREEMENT_NS:
        raise ValueError(f"{path}: gap_ns {figures['gap_ns']:g} is not the least of the two gaps, {least:g}")
    return figures


def load_phases(run, corners=PHASE_CORNERS):
    spec = Path(run) / "spec"
    gaps = read_figures(spec / "values.csv", "phase_gap", corners)
    phases, folders = {}, []
    for corner in corners:
        folder = _folder(spec / "phases" / corner, "phases folder")
        figures = read_phases(folder / "run.log")
        if abs(figures["gap_ns"] - gaps[corner]) > GAP_AGREEMENT_NS:
            raise ValueError(f"{folder}/run.log gives gap_ns {figures['gap_ns']:g}, "
                             f"values.csv {gaps[corner]:g} at {corner}")
        phases[corner] = figures
        folders.append(folder)
    return phases, common_kind(folders)


def phase_table(phases):
    corners = list(phases)
    lines = ["| interval | " + " | ".join(f"{corner}, ns" for corner in corners) + " |",
             "|---" * (len(corners) + 1) + "|"]
    for name, label in PHASE_INTERVALS:
        lines.append(f"| {label} | " + " | ".join(f"{phases[corner][name]:.2f}" for corner in corners) + " |")
    return lines


def with_phase_table(text, table, where="document"):
    lines = text.split("\n")
    headings = [number for number, line in enumerate(lines) if line.strip() == PHASE_HEADING]
    if len(headings) != 1:
        raise ValueError(f"{where} has {len(headings)} {PHASE_HEADING!r} headings, expected one")
    start = headings[0] + 1
    while start < len(lines) and not lines[start].startswith("|"):
        if lines[start].startswith("#"):
            raise ValueError(f"{where}: the phase timing section holds no table")
        start += 1
    if start == len(lines) or not lines[start].startswith("| interval |"):
        raise ValueError(f"{where}: the phase timing section holds no table")
    end = start
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    return "\n".join(lines[:start] + table + lines[end:])


def build(run, output, limits=alpha.LIMITS, kit=None, document=None):
    run = _folder(run, "run folder")
    _folder(Path(run) / "spec", "spec folder")
    settings = read_limits(limits)
    corners = settings.corners

    # every input is read and checked before anything is drawn
    worst_spectrum = load_spectrum(run, corners)
    ron = load_ron(run, corners, alpha.budgets(limits, kit))
    samples, trim_kind = load_samples(run, corners, settings.samples)
    if TYPICAL not in samples:
        raise ValueError(f"the limits name no corner {TYPICAL}")
    margins, loop_kind = load_margins(run, corners)
    if document is not None:
        phases, _ = load_phases(run)
        text = with_phase_table(_read(document, "datasheet"), phase_table(phases), document)

    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    draw_spectrum(worst_spectrum, output / "held_spectrum_worst.png")
    draw_ron(ron, output / "ron_levels.png")
    draw_offset_codes(samples[TYPICAL], trim_kind, output / "offset_codes.png")
    draw_offset_trim(samples, trim_kind, settings.offset_mv, output / "offset_trim.png")
    draw_margins(margins, loop_kind, settings.phase_margin_deg, output / "phase_margin_levels.png")
    if document is not None:
        Path(document).write_text(text)
    return worst_spectrum["corner"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebesh.datasheet",
                                     description="the datasheet's plots and phase timing table from a run")
    parser.add_argument("run", help="signoff's run folder, holding spec/")
    parser.add_argument("output", help="folder for the PNGs")
    parser.add_argument("--limits", default=str(alpha.LIMITS))
    parser.add_argument("--document", help="datasheet whose phase timing table is rewritten from the run")
    args = parser.parse_args(argv)
    try:
        build(args.run, args.output, args.limits, document=args.document)
    except (ValueError, OSError) as error:
        print(f"ebesh.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
