import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ebesh_ctrl.sv"
MODEL = ROOT / "model" / "ebesh_th.sv"
PARAMS = ROOT / "tests" / "cases" / "model_params_logic.txt"
TIMEOUT_S = 300


def read_count(text, name):
    """The whole number that a bench printed once as `name = N`."""
    pattern = re.compile(rf"\s*{re.escape(name)}\s*=(.*)")
    values = [match.group(1).strip() for match in map(pattern.fullmatch, text.splitlines()) if match]
    if not values:
        raise ValueError(f"no line '{name} = N' in the bench's output")
    if len(values) > 1:
        raise ValueError(f"'{name}' printed {len(values)} times, so the bench ran more than once or is garbled")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise ValueError(f"'{name} = {values[0]}' holds no count")
    return int(values[0])


def simulate(folder, name, top, sources, plusargs=()):
    """Compile one bench with Icarus, run it in folder and return what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ValueError(f"{tool} is not on PATH, so the {name} bench can't run")
    for source in sources:
        if not Path(source).is_file():
            raise ValueError(f"{source} is missing, so the {name} bench can't run")

    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    commands = [
        ["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources)],
        ["vvp", "-n", str(image), *plusargs],
    ]
    output = ""
    for command in commands:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise ValueError(f"{command[0]} of the {name} bench ran over {TIMEOUT_S} s") from None
        output += result.stdout + result.stderr
        log.write_text(output)
        if result.returncode != 0:
            tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
            raise ValueError(f"{command[0]} of the {name} bench exited with {result.returncode} (see {log}):\n{tail}")
    return result.stdout


def complaints(text):
    return [line for line in text.splitlines() if line.startswith(("failed:", "unknown:"))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebesh.logic")
    parser.add_argument("folder", nargs="?", help="run folder, $SIGNOFF_DIR when it is not given")
    parser.add_argument("--model", type=Path, default=MODEL, help="the macro's model (model/ebesh_th.sv)")
    args = parser.parse_args(argv)

    try:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("no run folder given and SIGNOFF_DIR is not set")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)

        logic = simulate(folder, "logic", "ebesh_ctrl_tb",
                         [RTL, args.model.resolve(), ROOT / "tb" / "ebesh_ctrl_tb.sv"],
                         [f"+ebesh_params={PARAMS}"])
        failures = read_count(logic, "failures")
        reset = simulate(folder, "reset", "ebesh_ctrl_reset_tb", [RTL, ROOT / "tb" / "ebesh_ctrl_reset_tb.sv"])
        unknown = read_count(reset, "unknown_outputs")
    except (OSError, ValueError) as error:
        print(f"ebesh.logic: {error}", file=sys.stderr)
        return 1

    for line in complaints(logic) + complaints(reset):
        print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
