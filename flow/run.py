#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "ebesh_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
DERATE = 0.05
FLOW_TIMEOUT_S = 1200
STEP_TIMEOUT_S = 300

STA_SCRIPT = """\
read_liberty {library}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 3 -digits 3
"""

ANTENNA_SCRIPT = """\
read_db {odb}
check_antennas
"""


def one_match(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise ValueError(f"no {what} in the report")
    if len(found) > 1:
        raise ValueError(f"{what} appears {len(found)} times in the report")
    return found[0]


def read_slacks(text):
    """(setup, hold) worst slack in ns from report_worst_slack -max and -min."""
    slacks = []
    for kind in ("max", "min"):
        value = one_match(rf"^worst slack {kind} (\S+)\s*$", text, f"worst {kind} slack")
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"worst {kind} slack '{value}' is no number") from None
        if not math.isfinite(slack):
            raise ValueError(f"worst {kind} slack is {value}, so no path was timed")
        slacks.append(slack)
    return tuple(slacks)


def read_antennas(text):
    """Nets that break the antenna rule, from check_antennas."""
    return int(one_match(r"Found (\d+) net violations", text, "antenna net count"))


def read_drc(metrics):
    """Violations left by detailed routing, from the route step's metrics."""
    try:
        data = json.loads(Path(metrics).read_text())
    except OSError as error:
        raise ValueError(f"can't read {metrics}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{metrics} is not JSON ({error})") from None
    value = data.get("detailedroute__route__drc_errors") if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{metrics} holds no count of detailed-routing violations ({value!r})")
    return value


def run(command, log, timeout, cwd=None):
    try:
        with open(log, "w") as out:
            result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ValueError(f"{command[0]} ran over {timeout} s (see {log})") from None
    text = Path(log).read_text()
    if result.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-8:])
        raise ValueError(f"{' '.join(map(str, command[:3]))} exited with {result.returncode} (see {log}):\n{tail}")
    return text


def library(flow_home, folder, corner):
    name = f"{corner.upper()}_LIB_FILES"
    text = run(["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", f"print-{name}"],
               folder / f"print_{corner}.log", STEP_TIMEOUT_S)
    paths = one_match(rf"^{name}: (.+)$", text, name).split()
    if len(paths) != 1 or not Path(paths[0]).is_file():
        raise ValueError(f"{name} must name one Liberty file that exists, not {paths}")
    return paths[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/run.py")
    parser.add_argument("folder", nargs="?", help="work folder, $SIGNOFF_DIR when it is not given")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("no work folder given and SIGNOFF_DIR is not set")
        folder = Path(folder).resolve()
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise ValueError("FLOW_HOME does not point at the OpenROAD flow")
        if not os.environ.get("PDK_ROOT"):
            raise ValueError("PDK_ROOT is not set")
        for tool in ("make", "yosys", "openroad", "sta"):
            if shutil.which(tool) is None:
                raise ValueError(f"{tool} is not on PATH")

        # the flow, from scratch
        folder.mkdir(parents=True, exist_ok=True)
        for stage in ("objects", "logs", "reports", "results"):
            shutil.rmtree(folder / stage, ignore_errors=True)
        start = time.monotonic()
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", f"NUM_CORES={args.cores}"],
            folder / "flow.log", FLOW_TIMEOUT_S)
        seconds = time.monotonic() - start

        results = folder / "results" / PLATFORM / DESIGN / "base"
        logs = folder / "logs" / PLATFORM / DESIGN / "base"
        for name in ("6_final.v", "6_final.spef", "6_final.odb"):
            if not (results / name).is_file():
                raise ValueError(f"the flow left no {name} in {results}")

        # one corner loaded at a time
        slacks = {}
        for corner in CORNERS:
            script = folder / f"sta_{corner}.tcl"
            script.write_text(STA_SCRIPT.format(
                library=library(flow_home, folder, corner), netlist=results / "6_final.v", design=DESIGN, sdc=SDC,
                spef=results / "6_final.spef", early=1 - DERATE, late=1 + DERATE))
            slacks[corner] = read_slacks(run(["sta", "-no_init", "-exit", str(script)],
                                             folder / f"sta_{corner}.log", STEP_TIMEOUT_S))

        script = folder / "antennas.tcl"
        script.write_text(ANTENNA_SCRIPT.format(odb=results / "6_final.odb"))
        antennas = read_antennas(run(["openroad", "-no_init", "-exit", str(script)],
                                     folder / "antennas.log", STEP_TIMEOUT_S))
        drc = read_drc(logs / "5_2_route.json")
    except (OSError, ValueError) as error:
        print(f"flow/run.py: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.3f}")
    for corner in CORNERS:
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.3f}")
    print(f"route_violations = {drc + antennas}")
    print(f"flow run took {seconds:.0f} s in {folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
