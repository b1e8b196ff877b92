import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ebesh import alpha as alpha_law
from ebesh import spectrum, trim

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "ebesh_th.sv"
STEP_BENCH = ROOT / "model" / "step_bench.sv"
RECORD_BENCH = ROOT / "model" / "record_bench.sv"
SETTLE_DECK = ROOT / "benches" / "settle.sp"
TOP = ROOT / "cells" / "ebesh_th.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"

LEVELS = (0.4, 0.6, 0.8, 1.0, 1.2)
SOURCE_OHM = 1e3
PERIOD = 500e-9
HALF = PERIOD / 2

# sampling network: three periods to wake the phase rails, then one level a period. Each level is fitted after
# its mirror about vcm, as near Nyquist, and vcm after both of its neighbours.
WARMUP = 3
ORDER = (0.6, 1.0, 0.6, 0.8, 1.0, 0.8, 0.4, 1.2, 0.4)
FITTED = (1, 2, 3, 5, 7, 8)
DRIVE_DELAY = 10e-9
# a small step late in each track, so the fitted time constant is that of the settled switch at the level
PROBE_DELAY = 150e-9
PROBE_STEP = 0.005
PROBE_SKIP = 4e-9
RETURN_DELAY = 50e-9
CS_STEP = 0.01
CS_STEP_DELAY = 150e-9
CHARGE_START = -10e-9
CHARGE_END = 145e-9
CS_END = 240e-9

# hold block: a step of level less vcm inserted behind the flipped capacitor
HOLD_START = 100e-9
HOLD_RECORD = 3e-6
HOLD_LEVELS = (1.2, 0.4)
LINEAR_SHARE = 0.02
TAIL_FROM = 200e-9
# an overshoot smaller than this is left to the tail
OVERSHOOT_SHARE = 0.005

RECORD_POINTS = 1024
RECORD_CYCLES = 497

NAMES = ("levels", "track_tau", "switch_ohm", "pedestal", "cs", "track_loss", "hold_delay", "gain", "slew", "knee",
         "hold_tau", "tail", "tail_tau", "offsets")
COUNTS = {"levels": 5, "track_tau": 5, "switch_ohm": 5, "pedestal": 5, "slew": 2, "knee": 2, "hold_tau": 2, "tail": 2,
          "tail_tau": 2, "offsets": 31}


@dataclass
class Parameters:
    levels: list
    track_tau: list
    switch_ohm: list
    pedestal: list
    cs: float
    track_loss: float
    hold_delay: float
    gain: float
    slew: list
    knee: list
    hold_tau: list
    tail: list
    tail_tau: list
    offsets: list

    def write(self, path, corner):
        lines = [f"# ebesh model parameters for corner {corner}, written by python3 -m ebesh.model from the block "
                 "simulations of the same run"]
        for name in NAMES:
            values = getattr(self, name)
            values = list(values) if isinstance(values, (list, tuple)) else [values]
            lines.append(f"{name} {len(values)} " + " ".join(f"{value:.9e}" for value in values))
        Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"can't read {path}: {error.strerror or error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        name = words[0]
        if name not in NAMES:
            raise ValueError(f"{path} line {number}: unknown parameter {name!r}")
        if name in found:
            raise ValueError(f"{path} line {number}: {name} given twice")
        try:
            count = int(words[1])
            values = [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise ValueError(f"{path} line {number}: {name} is not a count and numbers") from None
        if count != len(values) or count != COUNTS.get(name, 1):
            raise ValueError(f"{path} line {number}: {name} has {len(values)} values for a count of {count}, "
                             f"expected {COUNTS.get(name, 1)}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path} line {number}: {name} holds NaN or inf")
        found[name] = values if name in COUNTS else values[0]
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return Parameters(**found)


# ngspice

def _printed(text, names, source):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise ValueError(f"{source}: {name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ValueError(f"{source}: {name} = {found[0]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{source}: {name} is not finite")
    return values


def _pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {value:.6g}" for time, value in points)


def sampling_deck(header, netlist, vcm):
    # vin and the vout drive change while the plate they feed is cut off from them
    source = [(0.0, vcm)]
    drive = [(0.0, vcm)]
    for index, level in enumerate((vcm,) * WARMUP + ORDER):
        start = index * PERIOD
        if index:
            source += [(start - 100e-9, source[-1][1]), (start - 99e-9, level)]
        source += [(start + PROBE_DELAY, level), (start + PROBE_DELAY + 1e-9, level + PROBE_STEP)]
        held = level + PROBE_STEP
        fall = start + HALF
        drive += [(fall + DRIVE_DELAY, vcm), (fall + DRIVE_DELAY + 1e-9, held),
                  (fall + CS_STEP_DELAY, held), (fall + CS_STEP_DELAY + 1e-9, held + CS_STEP),
                  (start + PERIOD + RETURN_DELAY, held + CS_STEP), (start + PERIOD + RETURN_DELAY + 1e-9, vcm)]
    stop = (WARMUP + len(ORDER)) * PERIOD
    return "\n".join([
        "* ebesh model, sampling network",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        "",
        "xclock clk p1 p1b p1e p2 p2b vcm vdd vss ebesh_clkgen",
        "xsampling vin vout vcm inn p1 p1b p1e p2 p2b vdd vss ebesh_sampling",
        "",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vreference vcm 0 {vcm}",
        "vclock clock vss pulse({vdd} 0 250n 1n 1n 249n 500n)",
        "rclock clock clk 50",
        f"vsource source 0 pwl({_pwl(source)})",
        f"rsource source vin {SOURCE_OHM:g}",
        "",
        "* the op-amp's side held by the bench, so the charge into inn is the pedestal",
        f"vdrive vout 0 pwl({_pwl(drive)})",
        "vinn inn 0 {vcm}",
        "",
        ".options reltol=1e-5 vntol=1e-7",
        ".save v(clk) v(p1) v(p1e) v(p2) v(xsampling.xcore.a) i(vinn)",
        ".control",
        f"tran 0.1n {stop * 1e9:.1f}n 0 0.1n",
        "wrdata sampling.txt v(clk) v(p1) v(p1e) v(p2) v(xsampling.xcore.a) i(vinn)",
        ".endc",
        ".end",
        "",
    ])


def hold_deck(header, netlist, vcm):
    lines = [
        "* ebesh model, op-amp in the hold configuration",
        f".include {header}",
        f".include {netlist}",
        "",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vreference vcm 0 {vcm}",
        "",
    ]
    for index, level in enumerate(HOLD_LEVELS):
        step = level - vcm
        edge = f"pwl(0 0 {HOLD_START * 1e9:g}n 0 {HOLD_START * 1e9 + 0.5:g}n {step:.6g})"
        lines += [
            f"* step to {level:g} V",
            f"xamp{index} vcm inn{index} out{index} trimp{index} trimn{index} vbn{index} vdd vss ebesh_opamp",
            f"xtrim{index} vss vss vss vss vss trimp{index} trimn{index} vcm vbt{index} vdd vss ebesh_trimdac",
            f"xbias{index} ibias{index} vbn{index} vbt{index} vdd vss ebesh_bias",
            f"ireference{index} vdd ibias{index} {{ibias}}",
            f"xload{index} out{index} vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1",
            f"vflip{index} out{index} plate{index} {edge}",
            *(f"xcs{index}_{unit} inn{index} plate{index} sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1"
              for unit in range(8)),
            "* a noiseless 10 Mohm sets the operating point and carries the same step, so it draws nothing once settled",
            f"vpath{index} out{index} tap{index} {edge}",
            f"rpath{index} tap{index} inn{index} 10meg noisy=0",
            "",
        ]
    stop = HOLD_START + HOLD_RECORD
    lines += [
        ".options reltol=1e-5 vntol=1e-7",
        ".save " + " ".join(f"v(out{index})" for index in range(len(HOLD_LEVELS))),
        ".control",
        f"tran 0.2n {stop * 1e9:.1f}n 0 0.5n",
        "wrdata hold.txt " + " ".join(f"v(out{index})" for index in range(len(HOLD_LEVELS))),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def settle_deck(header, netlist, told):
    # the step row's own deck, with the corner's header and netlist in place of its includes
    try:
        body = SETTLE_DECK.read_text().split("\n")
    except OSError as error:
        raise ValueError(f"can't read {SETTLE_DECK}: {error.strerror or error}") from None
    kept = [line for line in body[1:] if not re.match(r"(?i)^\s*\.(include|end)\b", line)
            and not re.match(r"(?i)^\s*\.param\s+vdd\s*=", line)]
    return "\n".join([
        "* ebesh model, transistor step of the settle deck",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        f".include {FIXTURE}",
        *kept,
        f".param vdd={told['vdd']} vcm={told['vcm']} ibias={told['ibias']}",
        ".end",
        "",
    ])


# readers and fits

def _crossings(times, values, level, rising):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def _first_after(edges, moment, what, within=HALF):
    later = edges[(edges >= moment) & (edges < moment + within)]
    if not len(later):
        raise ValueError(f"no {what} within {within * 1e9:.0f} ns after {moment * 1e9:.1f} ns")
    return float(later[0])


def _integral(times, values, start, end):
    inside = (times > start) & (times < end)
    grid = np.concatenate([[start], times[inside], [end]])
    return float(np.trapezoid(np.interp(grid, times, values), grid))


@dataclass
class Sampling:
    levels: list
    track_tau: list
    pedestal: list
    cs: float
    track_loss: float
    hold_delay: float


def fit_sampling(data, vdd):
    if data.shape[1] != 12:
        raise ValueError(f"sampling record has {data.shape[1]} columns, expected 12")
    times = data[:, 0]
    clock, p1, p1e, p2, plate, current = (data[:, 2 * index + 1] for index in range(6))
    if np.any(np.diff(times) <= 0):
        raise ValueError("sampling record times are not increasing")
    half = vdd / 2
    clock_rise = _crossings(times, clock, half, True)
    clock_fall = _crossings(times, clock, half, False)
    p1_rise = _crossings(times, p1, half, True)
    p1e_fall = _crossings(times, p1e, half, False)
    p2_rise = _crossings(times, p2, half, True)

    taus, pedestals, capacitances, losses, delays = {}, {}, [], [], []
    for offset in FITTED:
        level = ORDER[offset]
        start = (WARMUP + offset) * PERIOD
        rise = _first_after(clock_rise, start - 5e-9, "clock rise", 20e-9) if start else 0.0
        fall = _first_after(clock_fall, start + HALF - 5e-9, "clock fall", 20e-9)
        on = _first_after(p1_rise, rise, "p1 rise")
        sampled = _first_after(p1e_fall, fall - 20e-9, "p1e fall", 40e-9)
        hold = _first_after(p2_rise, fall, "p2 rise", 40e-9)
        losses.append((fall - rise) - (sampled - on))
        delays.append(hold - fall)

        # the small step late in the track, where the lag at the sampling instant is set
        # The plate's own parasitic takes the first half of the step within a nanosecond, so the fit starts later,
        # and it ends before the falling clock kicks the plate.
        window = (times >= rise + PROBE_DELAY + PROBE_SKIP) & (times <= min(sampled, fall) - 0.5e-9)
        try:
            fitted = alpha_law.fit_settling(times[window], plate[window])
        except ValueError as error:
            raise ValueError(f"track at {level:g} V: {error}") from None
        if abs(fitted.final - level - PROBE_STEP) > 0.1 * PROBE_STEP or abs(fitted.final - fitted.initial) < 0.05 * PROBE_STEP:
            raise ValueError(f"track at {level:g} V moves from {fitted.initial:.5f} to {fitted.final:.5f} V "
                             f"on a step of {PROBE_STEP * 1e3:g} mV")
        taus.setdefault(level, []).append(fitted.tau)

        # charge that the inn source gives x, and the capacitance from the 10 mV step of the drive
        given = -_integral(times, current, fall + CHARGE_START, fall + CHARGE_END)
        taken = _integral(times, current, fall + CHARGE_END, fall + CS_END)
        capacitance = taken / CS_STEP
        if not 0.5e-12 < capacitance < 5e-12:
            raise ValueError(f"sampling capacitance at {level:g} V reads {capacitance:.4g} F")
        capacitances.append(capacitance)
        pedestals.setdefault(level, []).append(given)
    cs = float(np.mean(capacitances))
    return Sampling(levels=list(LEVELS), track_tau=[float(np.mean(taus[level])) for level in LEVELS],
                    pedestal=[float(np.mean(pedestals[level])) / cs for level in LEVELS], cs=cs,
                    track_loss=float(np.mean(losses)), hold_delay=float(np.mean(delays)))


@dataclass
class Step:
    start: float
    final: float
    slew: float
    knee: float
    hold_tau: float
    tail: float
    tail_tau: float


def fit_step(times, values, start_time):
    # v = final + tail*d*exp(-t/tail_tau) + fast part; the fast part ramps to a knee, then decays with hold_tau
    times, values = alpha_law._checked(times, values)
    before = times < start_time
    if not np.any(before) or times[-1] <= start_time + TAIL_FROM:
        raise ValueError("step record does not span the step and its tail")
    initial = float(values[before][-1])
    distance = float(values[-1]) - initial
    if abs(distance) < 1e-3:
        raise ValueError(f"step record moves only {distance * 1e3:.4f} mV")

    near = np.nonzero((times > start_time) & (np.abs(values - values[-1]) < LINEAR_SHARE * abs(distance)))[0]
    if not len(near):
        raise ValueError("step record never comes near its end")
    tail_start = start_time + max(TAIL_FROM, times[near[0]] - start_time + TAIL_FROM / 2)
    window = times >= tail_start
    try:
        slow = alpha_law.fit_settling(times[window], values[window])
    except ValueError as error:
        raise ValueError(f"tail: {error}") from None
    final = slow.final
    distance = final - initial
    tail_amplitude = slow.initial - slow.final
    tail = tail_amplitude * math.exp((tail_start - start_time) / slow.tau) / distance

    # fast part once the tail is taken away, from its knee: the overshoot's peak, or else the near point
    fast = values - final - tail_amplitude * np.exp(-(times - tail_start) / slow.tau)
    near = np.nonzero((times > start_time) & (np.abs(fast) < LINEAR_SHARE * abs(distance)))[0]
    if not len(near):
        raise ValueError("fast part never comes near its end")
    first = near[0]
    late = (times >= times[first]) & (times <= tail_start)
    beyond = late & (fast * np.sign(distance) > OVERSHOOT_SHARE * abs(distance))
    if np.any(beyond):
        first = int(np.argmax(np.where(beyond, np.abs(fast), -1.0)))
    # hold_tau from the time the knee takes to fall by e^3, since the decay is not exactly first order
    knee = float(fast[first])
    fallen = np.nonzero((times > times[first]) & (times <= tail_start) & (np.abs(fast) <= abs(knee) * math.exp(-3)))[0]
    if not len(fallen):
        raise ValueError(f"fast part does not fall from its knee of {knee * 1e3:.4f} mV by e^3 before the tail")
    hold_tau = (times[fallen[0]] - times[first]) / 3

    reached = times[first] - start_time
    aim = distance * (1 + tail)
    slew = abs(aim + knee) / reached
    return Step(start=initial, final=final, slew=slew, knee=knee / distance, hold_tau=hold_tau, tail=tail,
                tail_tau=slow.tau)


@dataclass
class Hold:
    gain: float
    slew: list
    knee: list
    hold_tau: list
    tail: list
    tail_tau: list


def fit_hold(data):
    if data.shape[1] != 2 * len(HOLD_LEVELS):
        raise ValueError(f"hold record has {data.shape[1]} columns, expected {2 * len(HOLD_LEVELS)}")
    steps = {}
    for index, level in enumerate(HOLD_LEVELS):
        times, values = spectrum.column_pair(data, index + 1)
        try:
            steps[level] = fit_step(times, values, HOLD_START)
        except ValueError as error:
            raise ValueError(f"hold step to {level:g} V: {error}") from None
    up, down = steps[max(HOLD_LEVELS)], steps[min(HOLD_LEVELS)]
    gain = (up.final - down.final) / (max(HOLD_LEVELS) - min(HOLD_LEVELS))
    if not 0.9 < gain < 1.1:
        raise ValueError(f"hold gain reads {gain:.5f}")
    return Hold(gain=gain, slew=[up.slew, down.slew], knee=[up.knee, down.knee], hold_tau=[up.hold_tau, down.hold_tau],
                tail=[up.tail, down.tail], tail_tau=[up.tail_tau, down.tail_tau])


def offsets_from(held, park):
    # the parked sweep scaled to the held output by the sample's own ratio, anchored at code 0
    ratio = trim.held_ratio(held, park)
    trim._sweep(park)
    if 0 not in held:
        raise ValueError("no held offset at code 0")
    return [held[0] + (park[code] - park[0]) * ratio for code in range(trim.LOWEST, trim.HIGHEST + 1)]


# the model in Icarus

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ValueError(f"{name} is not on PATH")
    return path


def run_model(folder, bench, parameters_path, stem, defines=()):
    folder = Path(folder)
    binary = folder / f"{stem}.vvp"
    command = [_tool("iverilog"), "-g2012", "-o", str(binary), *defines, str(bench), str(MODEL)]
    done = subprocess.run(command, capture_output=True, text=True, errors="replace")
    (folder / f"{stem}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.is_file():
        raise ValueError(f"iverilog failed on {bench.name}: {(done.stdout + done.stderr).strip()[:300]}")
    done = subprocess.run([_tool("vvp"), "-n", str(binary), f"+ebesh_params={parameters_path}"], cwd=folder,
                          capture_output=True, text=True, errors="replace")
    (folder / f"{stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)", done.stdout + done.stderr):
        raise ValueError(f"vvp failed on {bench.name}: {(done.stdout + done.stderr).strip()[:300]}")
    return done.stdout


def read_record(text, points=RECORD_POINTS):
    samples = {}
    for line in text.split("\n"):
        match = re.match(r"^held (\d+) = (\S+)$", line.strip())
        if match:
            index = int(match[1])
            if index in samples:
                raise ValueError(f"held sample {index} printed twice")
            try:
                samples[index] = float(match[2])
            except ValueError:
                raise ValueError(f"held sample {index} = {match[2]!r} is not a number") from None
    if sorted(samples) != list(range(points)):
        raise ValueError(f"model record has {len(samples)} of {points} samples")
    return [samples[index] for index in range(points)]


# the two command benches

def _environment():
    # no seed, since the model's benches draw no mismatch
    told = trim._environment(("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "VCM", "IBIAS"))
    for name in ("vdd", "vcm", "ibias"):
        try:
            float(told[name])
        except ValueError:
            raise ValueError(f"SIGNOFF_{name.upper()} = {told[name]!r} is not a number") from None
    if not Path(told["header"]).is_file():
        raise ValueError(f"header {told['header']} is missing")
    if not Path(told["netlist"]).is_file():
        raise ValueError(f"netlist {told['netlist']} is missing")
    return told


def characterise(told):
    folder = Path(told["dir"])
    header, netlist = Path(told["header"]).resolve(), Path(told["netlist"]).resolve()
    vdd, vcm = float(told["vdd"]), float(told["vcm"])

    trim.run_deck(folder, "sampling", sampling_deck(header, netlist, vcm))
    sampling = fit_sampling(spectrum.read_wrdata(folder / "sampling.txt"), vdd)

    trim.run_deck(folder, "hold", hold_deck(header, netlist, vcm))
    hold = fit_hold(spectrum.read_wrdata(folder / "hold.txt"))

    session = trim.Session(folder, netlist)
    held, park = session.run("offset", header, [0, *trim.PROBES], park=True)
    offsets = offsets_from(held, park)

    switch_ohm = [tau / sampling.cs - SOURCE_OHM for tau in sampling.track_tau]
    parameters = Parameters(**asdict(sampling), switch_ohm=switch_ohm, **asdict(hold), offsets=offsets)
    path = folder / "params.txt"
    parameters.write(path, told["corner"])
    return parameters, path


def ron_swing(switch_ohm):
    values = np.asarray(switch_ohm, dtype=float)
    if values.shape != (len(LEVELS),):
        raise ValueError(f"switch resistance has {values.size} values, expected one at each of {len(LEVELS)} levels")
    if not np.all(np.isfinite(values)):
        raise ValueError("switch resistance holds NaN or inf")
    return float(values.max() - values.min())


def settle_bench():
    told = _environment()
    folder = Path(told["dir"])
    parameters, path = characterise(told)
    model = _printed(run_model(folder, STEP_BENCH, path, "model_step"), ("error_mv", "held_fast", "held_slow"),
                     "model step")
    text, _ = trim.run_deck(folder, "transistor_step", settle_deck(Path(told["header"]).resolve(),
                                                                    Path(told["netlist"]).resolve(), told))
    transistor = _printed(text, ("error_mv", "held_fast", "held_slow"), "transistor step")
    return {
        "agreement_mv": abs(model["error_mv"] - transistor["error_mv"]),
        "model_error_mv": model["error_mv"],
        "transistor_error_mv": transistor["error_mv"],
        "held_difference_mv": 1e3 * abs(model["held_slow"] - transistor["held_slow"]),
        # S2 switches at vcm, so only S1 moves the fitted resistance with the level
        "ron_swing_ohm": ron_swing(parameters.switch_ohm),
    }


def thd_bench():
    told = _environment()
    folder = Path(told["dir"])
    _, path = characterise(told)
    samples = read_record(run_model(folder, RECORD_BENCH, path, "model_record"))
    result = spectrum.thd(samples, RECORD_CYCLES)
    return {"thd_dbc": result.thd_dbc, "hd2_dbc": result.hd(2), "hd3_dbc": result.hd(3)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebesh.model")
    parser.add_argument("bench", choices=("settle", "thd"))
    args = parser.parse_args(argv)
    try:
        figures = settle_bench() if args.bench == "settle" else thd_bench()
    except (ValueError, OSError) as error:
        print(f"ebesh.model {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
