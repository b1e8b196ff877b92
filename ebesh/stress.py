import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.I)
KIT = re.compile(r"sky130_fd_pr__\w+$", re.I)
GROUND = {"0", "gnd"}
KIT_FILE = re.compile(r"/libs\.tech/|/sky130_fd_pr/")
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
PAIRS_PER_LINE = 16


def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s\$.*|;.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def read_netlist(path):
    """Subcircuits {name: (ports, instances)} and top-level instances, following .include of local files."""
    subcircuits, top, stack = {}, [], []
    files = [Path(path)]
    while files:
        file = files.pop(0)
        if not file.is_file():
            raise ValueError(f"netlist file {file} is missing")
        in_control = False
        for line in logical_lines(file.read_text()):
            words = line.split()
            first = words[0].lower()
            if first == ".control":
                in_control = True
            elif first == ".endc":
                in_control = False
            if in_control:
                continue
            if first in (".subckt", ".ends") or first.startswith(".inc"):
                if len(words) < 2 and first != ".ends":
                    raise ValueError(f"{file}: can't read {line!r}")
            if first.startswith(".inc"):
                name = words[1].strip("'\"")
                included = Path(name) if Path(name).is_absolute() else file.parent / name
                if not KIT_FILE.search(str(included)):
                    files.append(included)
            elif first == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                stack.append((words[1].lower(), ports, []))
            elif first == ".ends":
                if not stack:
                    raise ValueError(f"{file}: .ends without .subckt")
                name, ports, instances = stack.pop()
                subcircuits[name] = (ports, instances)
            elif first[0] in "xm":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                if len(nodes) < 2:
                    raise ValueError(f"{file}: can't read {line!r}")
                (stack[-1][2] if stack else top).append((first, nodes[:-1], nodes[-1]))
            elif not (first[0].isalpha() or first[0] == "."):
                raise ValueError(f"{file}: can't read {line!r}")
    if stack:
        raise ValueError(f"subcircuit {stack[-1][0]} has no .ends")
    return subcircuits, top


def flatten(subcircuits, instances, prefix="", mapping=None):
    """Every MOS as (path, drain, gate, source) with ngspice's flat node names."""
    mapping = mapping or {}

    def node(name):
        if name in GROUND:
            return "0"
        return mapping.get(name, prefix + name)

    devices = []
    for name, nodes, model in instances:
        path = prefix + name
        if name.startswith("m") or MOS.match(model):
            if len(nodes) != 4:
                raise ValueError(f"{path}: a MOS needs four nodes, not {len(nodes)}")
            devices.append((path, node(nodes[0]), node(nodes[1]), node(nodes[2])))
        elif KIT.match(model):
            continue
        elif model in subcircuits:
            ports, inner = subcircuits[model]
            if len(ports) != len(nodes):
                raise ValueError(f"{path}: {model} has {len(ports)} ports, the instance gives {len(nodes)}")
            devices += flatten(subcircuits, inner, path + ".", {port: node(net) for port, net in zip(ports, nodes)})
        else:
            raise ValueError(f"{path}: subcircuit {model} is not defined")
    return devices


def fine_windows(windows=(), edges=None, around=None):
    """(start, stop) of each window of fine steps: the given ones, and one around every edge."""
    found = list(windows)
    if edges:
        if not around:
            raise ValueError("edges need the window around them")
        first, every, last = edges
        before, after = around
        if every <= 0 or last < first:
            raise ValueError(f"edges from {first:g} every {every:g} to {last:g} are no sequence")
        for index in range(math.floor((last - first) / every + 1e-6) + 1):
            edge = first + index * every
            found.append((edge - before, edge + after))
    for start, stop in found:
        if stop <= start:
            raise ValueError(f"window from {start:g} to {stop:g} s is empty")
    return found


def grid_times(windows, step):
    """Every multiple of step inside a window, once each and in order."""
    if step <= 0:
        raise ValueError(f"fine step {step:g} s is not positive")
    indices = set()
    for start, stop in windows:
        indices.update(range(max(0, math.ceil(start / step - 1e-6)), math.floor(stop / step + 1e-6) + 1))
    return [index * step for index in sorted(indices)]


def grid_source(times):
    """A PWL on a node of its own with a corner at each time, since ngspice ends a step at every corner."""
    pairs = [f"{time:.10g} {index % 2}" for index, time in enumerate(times)]
    lines = ["vfine fine 0 pwl("]
    for start in range(0, len(pairs), PAIRS_PER_LINE):
        lines.append("+ " + " ".join(pairs[start:start + PAIRS_PER_LINE]))
    lines.append("+ )")
    return lines


def stress_deck(template, header, netlist, devices, parameters, grid=(), floor=None):
    """The template with the models and cells, every gate, drain and source node saved, and a margin line per MOS."""
    body, in_control = [], False
    for line in Path(template).read_text().split("\n")[1:]:
        word = line.strip().lower()
        if word == ".control":
            raise ValueError(f"{template} has a .control section of its own")
        match = re.match(r"""(?i)\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if match and not Path(match[1]).is_absolute():
            line = f".include {(Path(template).parent / match[1]).resolve()}"
        if word != ".end":
            body.append(line)
    nodes = sorted({node for _, drain, gate, source in devices for node in (drain, gate, source)} - {"0"})
    lines = [f"* {Path(template).name} with stress probes", f".include {header}", f".include {netlist}", *body]
    # the last .param wins, and the template holds defaults for running it by hand
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    if grid:
        lines += grid_source(grid)
    lines += [".save " + " ".join(f"v({node})" for node in nodes[start:start + 20]) for start in range(0, len(nodes), 20)]
    lines += [".control", "run", "let supply = vecmax(v(vdd))", "echo supply $&supply"]
    if floor is None:
        lines.append("let reference = v(vdd)")
    else:
        # below the floor, a device is judged against the floor instead of the supply at that instant
        lines.append(f"let reference = (v(vdd) + {floor} + abs(v(vdd) - {floor}))/2")
    for path, drain, gate, source in devices:
        lines.append(f"let source_side = abs({probe(gate)}-{probe(source)})")
        lines.append(f"let drain_side = abs({probe(gate)}-{probe(drain)})")
        lines.append("let room = reference - (source_side + drain_side + abs(source_side - drain_side))/2")
        lines.append("let margin = vecmin(room)")
        lines.append("let instant = vecmax((room le margin) * time)")
        lines.append(f"echo margin $&margin $&instant {path}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def probe(node):
    return "0" if node == "0" else f"v({node})"


def read_supply(text):
    match = re.search(r"(?m)^supply (\S+)$", text)
    if not match:
        raise ValueError("the run printed no supply level")
    try:
        return float(match[1])
    except ValueError:
        raise ValueError(f"unreadable supply line: {match[0]!r}") from None


def read_margins(text, devices):
    """{device: (least margin of its gate to the supply reference, time of it)} from the simulator's output."""
    found = {}
    for match in re.finditer(r"(?m)^margin (\S+) (\S+) (\S+)$", text):
        try:
            value, instant = float(match[1]), float(match[2])
        except ValueError:
            raise ValueError(f"unreadable margin line: {match[0]!r}") from None
        if not (np.isfinite(value) and np.isfinite(instant)):
            raise ValueError(f"margin of {match[3]} is not a number")
        found[match[3]] = (value, instant)
    missing = [path for path, *_ in devices if path not in found]
    if missing:
        raise ValueError(f"no margin was printed for {len(missing)} devices, {missing[0]} first")
    return found


def gate_margin(margins):
    """The least margin over every device, with the device that sets it and when."""
    if not margins:
        raise ValueError("no MOS margin to judge")
    device = min(margins, key=lambda name: margins[name][0])
    return *margins[device], device


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebesh.stress")
    parser.add_argument("template", help="the stimulus deck, which includes the top cell")
    parser.add_argument("--fine", help="step ceiling inside the windows, such as 10p")
    parser.add_argument("--window", nargs=2, action="append", default=[], metavar=("START", "STOP"))
    parser.add_argument("--edges", nargs=3, metavar=("FIRST", "EVERY", "LAST"), help="clock edges to put a window around")
    parser.add_argument("--around", nargs=2, metavar=("BEFORE", "AFTER"), help="window around each edge")
    parser.add_argument("--floor", help="least supply to judge against while the supply ramps, in V")
    args = parser.parse_args(argv)
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder, vdd = Path(environment("SIGNOFF_DIR")), float(environment("SIGNOFF_VDD"))
        parameters = {"vdd": vdd, "vcm": environment("SIGNOFF_VCM"), "ibias": environment("SIGNOFF_IBIAS")}
        windows = fine_windows(
            [tuple(spice_number(value) for value in window) for window in args.window],
            [spice_number(value) for value in args.edges] if args.edges else None,
            [spice_number(value) for value in args.around] if args.around else None)
        if windows and not args.fine:
            raise ValueError("windows need --fine")
        grid = grid_times(windows, spice_number(args.fine)) if windows else []
        floor = spice_number(args.floor) if args.floor else None
        subcircuits, top = read_netlist(args.template)
        cells, _ = read_netlist(netlist)
        devices = flatten(cells | subcircuits, top)
        deck = folder / "stress.sp"
        deck.write_text(stress_deck(args.template, header, netlist, devices, parameters, grid, floor))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        (folder / "stress.log").write_text(done.stdout + done.stderr)
        errors = [line for line in (done.stdout + done.stderr).split("\n") if FAILURE.search(line)]
        if done.returncode or errors:
            raise ValueError(f"ngspice failed: {(errors or [f'exit code {done.returncode}'])[0]}")
        supply = read_supply(done.stdout)
        if abs(supply - vdd) > 1e-6 * vdd:
            raise ValueError(f"the run held vdd at {supply:.6g} V, not the corner's {vdd:g} V")
        margin, instant, device = gate_margin(read_margins(done.stdout, devices))
    except ValueError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"worst device {device} among {len(devices)}, at {1e9 * instant:.3f} ns")
    print(f"gate_margin_mv = {1000 * margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
