import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

LOWEST = -15
HIGHEST = 15
PROBES = (-8, 8)
MOVES = 2

# plausible held to parked ratios
RATIO_RANGE = (0.9, 1.5)

TYPICAL_TEMP = 27.0
TYPICAL_VDD = 1.8
AGREEMENT_V = 1e-6

TOP = Path(__file__).resolve().parents[1] / "cells" / "ebesh_th.spice"
FIXTURE = Path(__file__).resolve().parents[1] / "benches" / "fixture.spice"

PERIOD_NS = 500
PERIODS = 4
# read the held value 5 ns before the clock rises, ahead of the phase generator's delays
HELD_AT_NS = PERIODS * PERIOD_NS - 5


@dataclass
class Pick:
    code: int
    offset0: float
    step: float
    ideal: float


def _finite(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")


def _code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not LOWEST <= code <= HIGHEST:
        raise ValueError(f"trim code must be a whole number from {LOWEST} to {HIGHEST}, got {code!r}")
    return code


def pick_code(code_a, offset_a, code_b, offset_b, lowest=LOWEST, highest=HIGHEST):
    _finite(offset_a=offset_a, offset_b=offset_b)
    _code(code_a), _code(code_b)
    if code_a == code_b:
        raise ValueError(f"offsets were measured at one code ({code_a}), so the step is unknown")

    # offset(code) = offset0 + code*step
    step = (offset_b - offset_a) / (code_b - code_a)
    if not step > 0:
        raise ValueError(f"trim step is {step:.4g} V per code, but a positive code must raise vout")
    offset0 = offset_a - code_a * step
    ideal = -offset0 / step
    # a hair of rounding slack, so that an exact half code still clips onto the end
    if not lowest - 0.5 - 1e-9 <= ideal <= highest + 0.5 + 1e-9:
        raise ValueError(f"offset {offset0 * 1e3:.3f} mV needs code {ideal:.1f}, outside the reach "
                         f"{lowest} to {highest} at {step * 1e3:.3f} mV per code")
    code = min(max(math.floor(ideal + 0.5), lowest), highest)
    return Pick(code, offset0, step, ideal)


def code_to_pins(code):
    # sign-magnitude, trim4 high for a negative code
    code = _code(code)
    magnitude = abs(code)
    return tuple((magnitude >> bit) & 1 for bit in range(4)) + (int(code < 0),)


def verify(code, measure, lowest=LOWEST, highest=HIGHEST, moves=MOVES, known=None):
    # measure(codes) returns {code: offset} for a batch, so one simulator session serves a round
    _code(code)
    known = dict(known or {})

    def around(centre):
        wanted = [neighbour for neighbour in (centre - 1, centre, centre + 1) if lowest <= neighbour <= highest]
        missing = [neighbour for neighbour in wanted if neighbour not in known]
        if missing:
            found = measure(missing)
            for neighbour in missing:
                if neighbour not in found:
                    raise ValueError(f"no offset came back for code {neighbour}")
                _finite(**{f"offset at code {neighbour}": found[neighbour]})
                known[neighbour] = found[neighbour]
        return wanted

    for _ in range(moves):
        best = min(around(code), key=lambda neighbour: (abs(known[neighbour]), neighbour != code))
        if best == code:
            break
        code = best
    if code not in known:
        around(code)
    return code, known[code], known


def held_ratio(held, park, codes=PROBES):
    # the held output moves by the parked change times the noise gain 1 + Cpx/Cs of the flipped loop
    first, second = codes
    for code in codes:
        if code not in held:
            raise ValueError(f"no held offset for code {code}")
        if code not in park:
            raise ValueError(f"no parked offset for code {code}")
        _finite(**{f"held offset at code {code}": held[code], f"parked offset at code {code}": park[code]})
    held_change = held[second] - held[first]
    park_change = park[second] - park[first]
    if park_change == 0:
        raise ValueError(f"parked offset does not move from code {first} to {second}")
    ratio = held_change / park_change
    if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        raise ValueError(f"held change {held_change * 1e3:.4f} mV against parked {park_change * 1e3:.4f} mV "
                         f"from code {first} to {second} is a ratio of {ratio:.4g}, outside {RATIO_RANGE[0]:g} "
                         f"to {RATIO_RANGE[1]:g}")
    return ratio


def held_steps(held, park):
    ratio = held_ratio(held, park)
    parked_step = largest_step(park)
    return {"step": parked_step * ratio, "span": span(park) * ratio, "parked_step": parked_step, "ratio": ratio}


def largest_step(park):
    values = _sweep(park)
    return max(abs(values[code + 1] - values[code]) for code in range(LOWEST, HIGHEST))


def span(park):
    values = _sweep(park)
    return min(abs(values[HIGHEST] - values[0]), abs(values[LOWEST] - values[0]))


def _sweep(park):
    missing = [code for code in range(LOWEST, HIGHEST + 1) if code not in park]
    if missing:
        raise ValueError(f"code sweep lacks codes {missing}")
    for code in range(LOWEST, HIGHEST + 1):
        _finite(**{f"vout at code {code}": park[code]})
    return park


# header lines that differ between a corner and typical, with their typical form
_CORNER_LINES = (
    ("transistor parameters", r"(continuous/parameters_fet_)\w+(\.spice)", r"\1tt\2"),
    ("resistor parameters", r"(continuous/parameters_res_)\w+(\.spice)", r"\1nom\2"),
    ("capacitor parameters", r"(continuous/parameters_cap_)\w+(\.spice)", r"\1nom\2"),
    ("transistor corner", r"(corners/)\w+(\.spice)", r"\1tt\2"),
    ("specialized cells", r"(corners/)\w+(/specialized_cells\.spice)", r"\1tt\2"),
    ("passive corner", r"(rescap/)res_[a-z]+__cap_[a-z]+(\.spice)", r"\1res_typical__cap_typical\2"),
    ("linear passive corner", r"(rescap/)res_[a-z]+__cap_[a-z]+(__lin\.spice)", r"\1res_typical__cap_typical\2"),
)


def typical_header(text):
    lines = text.split("\n")

    def only(label, pattern):
        found = [index for index, line in enumerate(lines) if re.search(pattern, line)]
        if len(found) != 1:
            raise ValueError(f"header has {len(found)} {label} lines, expected exactly one")
        return found[0]

    only("seed", r"(?i)^\s*\.options?\b.*\bseed\s*=")
    for label, pattern, typical in _CORNER_LINES:
        include = r"(?i)^\s*\.include\s+[\"']?\S*" + pattern + r"[\"']?\s*$"
        index = only(label, include)
        lines[index] = re.sub(pattern, typical, lines[index])

    index = only("temperature", r"(?i)^\s*\.temp\s+\S+\s*$")
    if _number(lines[index].split()[1], "temperature") != TYPICAL_TEMP:
        lines[index] = f".temp {TYPICAL_TEMP:g}"
    index = only("vdd", r"(?i)^\s*\.param\s+vdd\s*=\s*\S+\s*$")
    if _number(lines[index].split("=", 1)[1], "vdd") != TYPICAL_VDD:
        lines[index] = f".param vdd={TYPICAL_VDD:g}"
    return "\n".join(lines)


def _number(text, what):
    try:
        value = float(text.strip())
    except ValueError:
        raise ValueError(f"{what} {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} {text.strip()!r} is not finite")
    return value


def label(code):
    return f"{'m' if code < 0 else 'p'}{abs(code)}"


def _set_code(code):
    pins = code_to_pins(code)
    return [f"alterparam b{bit}={value}" for bit, value in enumerate(pins)] + ["reset"]


def bench_deck(header, netlist, held_codes=(), park=False):
    lines = [
        "* ebesh trim bench",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        "",
        ".param b0=0 b1=0 b2=0 b3=0 b4=0",
        "xdut vin vout vcm clk ibias t0 t1 t2 t3 t4 vdd vss ebesh_th",
        "",
        "* supplies, reference, bias and the sar dac load of every bench",
        f".include {FIXTURE}",
        "",
        "* input shorted to vcm through the source impedance",
        "rsource vcm vin 1k",
        "",
        "* clock, track first",
        "vclock clock vss PULSE({vdd} 0 250n 1n 1n 249n 500n)",
        "rclock clock clk 50",
        "",
        "* trim code",
        *(f"vtrim{bit} t{bit} vss {{b{bit}*vdd}}" for bit in range(5)),
        "",
        ".ic v(vout)={vcm} v(vin)={vcm}",
        ".save v(vout) v(vcm)",
        "",
        "* tight reltol, since the held value rests on floating charge that the default of 1e-3 moves by about 1.6 mV",
        ".options reltol=1e-5",
        "",
        ".control",
        "set numdgt=12",
    ]
    for code in held_codes:
        name = label(code)
        lines += _set_code(code)
        lines += [
            f"tran 1n {PERIODS * PERIOD_NS}n",
            "let offset = v(vout) - v(vcm)",
            f"meas tran found_{name} find offset at={HELD_AT_NS}n",
            f"let held_{name} = found_{name}",
            f"print held_{name}",
            "destroy all",
        ]
    if park:
        # the dc value of the clock is high, so every operating point is the parked follower
        for code in range(LOWEST, HIGHEST + 1):
            name = label(code)
            lines += _set_code(code)
            lines += ["op", f"let park_{name} = v(vout) - v(vcm)", f"print park_{name}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


_FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|\berror:|failed!|timestep too small|aborted|interrupted due to error|"
                      r"is not available|no such command|unable to open|could not find|undefined parameter")
_VALUE = re.compile(r"^\s*(held|park)_([mp]\d+)\s*=\s*(\S+)\s*$")


def read_output(text, held_codes=(), park=False):
    for line in text.split("\n"):
        if _FAILURE.search(line):
            raise ValueError(f"ngspice reported: {line.strip()[:160]}")
    values = {}
    for line in text.split("\n"):
        match = _VALUE.match(line)
        if match:
            key = (match[1], match[2])
            if key in values:
                raise ValueError(f"{match[1]}_{match[2]} printed twice")
            values[key] = _number(match[3], f"{match[1]}_{match[2]}")
    held = {}
    for code in held_codes:
        if ("held", label(code)) not in values:
            raise ValueError(f"no held offset printed for code {code}")
        held[code] = values[("held", label(code))]
    parked = {}
    if park:
        for code in range(LOWEST, HIGHEST + 1):
            if ("park", label(code)) not in values:
                raise ValueError(f"no parked offset printed for code {code}")
            parked[code] = values[("park", label(code))]
    return held, parked


def run_deck(folder, stem, text):
    """Writes STEM.sp in folder, runs ngspice on it, keeps its output beside it, and returns (stdout, stderr)."""
    folder = Path(folder)
    deck = folder / f"{stem}.sp"
    deck.write_text(text)
    # separate pipes, so that a message on stderr never lands inside a printed number
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              errors="replace")
    except OSError as error:
        raise ValueError(f"can't start ngspice: {error}") from None
    (folder / f"{stem}.log").write_text(done.stdout)
    (folder / f"{stem}.err").write_text(done.stderr)
    if done.returncode != 0:
        raise ValueError(f"ngspice exited with {done.returncode} on {deck.name}")
    for line in (done.stdout + "\n" + done.stderr).split("\n"):
        if _FAILURE.search(line):
            raise ValueError(f"{deck.name}: ngspice reported: {line.strip()[:160]}")
    return done.stdout, done.stderr


class Session:
    def __init__(self, folder, netlist):
        self.folder = Path(folder)
        self.netlist = Path(netlist).resolve()
        self.count = 0

    def run(self, name, header, held_codes=(), park=False):
        held_codes = list(dict.fromkeys(held_codes))
        self.count += 1
        stem = f"{self.count:02d}_{name}"
        stdout, _ = run_deck(self.folder, stem, bench_deck(Path(header).resolve(), self.netlist, held_codes, park))
        try:
            return read_output(stdout, held_codes, park)
        except ValueError as error:
            raise ValueError(f"{stem}.sp: {error}") from None


def _environment(names=("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "VCM", "IBIAS", "SEED")):
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise ValueError(f"environment lacks {', '.join(missing)}")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def procedure():
    told = _environment()
    folder = Path(told["dir"])
    corner_path = Path(told["header"])
    try:
        corner_text = corner_path.read_text()
    except OSError as error:
        raise ValueError(f"can't read the corner header: {error}") from None
    if not Path(told["netlist"]).is_file():
        raise ValueError(f"netlist {told['netlist']} is missing")

    # the header must be the corner's that signoff names
    temp = re.findall(r"(?im)^\s*\.temp\s+(\S+)\s*$", corner_text)
    vdd = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", corner_text)
    if [_number(value, "header temperature") for value in temp] != [_number(told["temp"], "SIGNOFF_TEMP")]:
        raise ValueError(f"header temperature {temp} is not SIGNOFF_TEMP {told['temp']}")
    if [_number(value, "header vdd") for value in vdd] != [_number(told["vdd"], "SIGNOFF_VDD")]:
        raise ValueError(f"header vdd {vdd} is not SIGNOFF_VDD {told['vdd']}")

    typical_text = typical_header(corner_text)
    at_typical = typical_text == corner_text
    if told["corner"] == "tt" and not at_typical:
        raise ValueError("at corner tt the typical header differs from the corner's")
    typical_path = folder / "typical_header.spice"
    typical_path.write_text(typical_text)
    session = Session(folder, told["netlist"])

    # trim at typical with the sample's own draw
    probes = list(PROBES) + [0] * at_typical
    held, _ = session.run("typical_probe", typical_path, probes)
    pick = pick_code(PROBES[0], held[PROBES[0]], PROBES[1], held[PROBES[1]])
    code, _, _ = verify(pick.code, lambda codes: session.run("typical_verify", typical_path, codes)[0], known=held)

    # measure at the corner, with the probe codes held again unless the corner is typical
    wanted = [code, 0] + [probe for probe in PROBES if not at_typical]
    corner_held, park = session.run("corner", corner_path, wanted, park=True)
    if at_typical:
        if abs(corner_held[0] - held[0]) > AGREEMENT_V:
            raise ValueError(f"untrimmed offset at typical {held[0] * 1e3:.6f} mV and at the corner "
                             f"{corner_held[0] * 1e3:.6f} mV differ by more than 1 uV")
        corner_held = {**held, **corner_held}

    # the sweep is parked, so its steps are scaled to the held output
    steps = held_steps(corner_held, park)
    return {
        "offset_mv": abs(corner_held[code]) * 1e3,
        "untrimmed_mv": abs(corner_held[0]) * 1e3,
        "step_mv": steps["step"] * 1e3,
        "span_mv": steps["span"] * 1e3,
        "parked_step_mv": steps["parked_step"] * 1e3,
        "held_ratio": steps["ratio"],
        "code": code,
    }


def main():
    try:
        figures = procedure()
    except (ValueError, OSError) as error:
        print(f"ebesh.trim: {error}", file=sys.stderr)
        return 1
    for name in ("offset_mv", "untrimmed_mv", "step_mv", "span_mv", "parked_step_mv", "held_ratio"):
        print(f"{name} = {figures[name]:.6f}")
    print(f"code = {figures['code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
