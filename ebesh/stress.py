import argparse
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
    return lines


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
            elif first[0] == "x":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                instance = (first, nodes[:-1], nodes[-1])
                (stack[-1][2] if stack else top).append(instance)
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
        if MOS.match(model):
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


def stress_deck(template, header, netlist, devices, parameters):
    """The template with the models and cells, every gate, drain and source node saved, and a stress line per MOS."""
    body = []
    for line in Path(template).read_text().split("\n")[1:]:
        match = re.match(r"""(?i)\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if match and not Path(match[1]).is_absolute():
            line = f".include {(Path(template).parent / match[1]).resolve()}"
        if line.strip().lower() != ".end":
            body.append(line)
    nodes = sorted({node for _, drain, gate, source in devices for node in (drain, gate, source)} - {"0"})
    lines = [f"* {Path(template).name} with stress probes", f".include {header}", f".include {netlist}", *body]
    # the last .param wins, and the template holds defaults for running it by hand
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines += [".save " + " ".join(f"v({node})" for node in nodes[start:start + 20]) for start in range(0, len(nodes), 20)]
    lines += [".control", "run", "let supply = vecmax(v(vdd))", "echo supply $&supply"]
    for index, (path, drain, gate, source) in enumerate(devices):
        lines.append(f"let stress{index} = max(vecmax(abs({probe(gate)}-{probe(source)})), vecmax(abs({probe(gate)}-{probe(drain)})))")
        lines.append(f"echo stress $&stress{index} {path}")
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


def read_stress(text, devices):
    """{device: largest gate-to-channel voltage} from the simulator's output."""
    found = {}
    for match in re.finditer(r"(?m)^stress (\S+) (\S+)$", text):
        try:
            value = float(match[1])
        except ValueError:
            raise ValueError(f"unreadable stress line: {match[0]!r}") from None
        if not np.isfinite(value):
            raise ValueError(f"stress of {match[2]} is not a number")
        found[match[2]] = value
    missing = [path for path, *_ in devices if path not in found]
    if missing:
        raise ValueError(f"no stress was printed for {len(missing)} devices, {missing[0]} first")
    return found


def gate_margin(stresses, vdd):
    """Supply less the largest gate-to-channel voltage, with the device that sets it."""
    if not stresses:
        raise ValueError("no MOS stress to judge")
    device = max(stresses, key=stresses.get)
    return vdd - stresses[device], device


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebesh.stress")
    parser.add_argument("template", help="the stimulus deck, which includes the top cell")
    args = parser.parse_args(argv)
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder, vdd = Path(environment("SIGNOFF_DIR")), float(environment("SIGNOFF_VDD"))
        parameters = {"vdd": vdd, "vcm": environment("SIGNOFF_VCM"), "ibias": environment("SIGNOFF_IBIAS")}
        subcircuits, top = read_netlist(args.template)
        cells, _ = read_netlist(netlist)
        devices = flatten(cells | subcircuits, top)
        deck = folder / "stress.sp"
        deck.write_text(stress_deck(args.template, header, netlist, devices, parameters))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        (folder / "stress.log").write_text(done.stdout + done.stderr)
        errors = [line for line in (done.stdout + done.stderr).split("\n") if FAILURE.search(line)]
        if done.returncode or errors:
            raise ValueError(f"ngspice failed: {(errors or [f'exit code {done.returncode}'])[0]}")
        supply = read_supply(done.stdout)
        if abs(supply - vdd) > 1e-6 * vdd:
            raise ValueError(f"the run held vdd at {supply:.6g} V, not the corner's {vdd:g} V")
        margin, device = gate_margin(read_stress(done.stdout, devices), vdd)
    except ValueError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"worst device {device} among {len(devices)}")
    print(f"gate_margin_mv = {1000 * margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
