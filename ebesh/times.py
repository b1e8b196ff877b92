import argparse
import json
import sys
from pathlib import Path


def check_seconds(report):
    """Wall time of each check of a signoff report."""
    try:
        data = json.loads(Path(report).read_text())
        return {name: float(result["seconds"]) for name, result in data["checks"].items()}
    except OSError as error:
        raise ValueError(f"can't read {report}: {error.strerror or error}") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{report} is not a signoff report with checks and their seconds ({error})") from None


def run_seconds(folder):
    """From the first file that signoff writes into a run folder to the last that the run leaves there."""
    files = [path for path in Path(folder).iterdir() if path.is_file()]
    start = Path(folder) / "cells.spice"
    if not start.is_file():
        raise ValueError(f"{folder} holds no cells.spice, so it is no run folder of a bench")
    return max(path.stat().st_mtime for path in files) - start.stat().st_mtime


def bench_seconds(spec_folder):
    """{bench: (runs, total seconds, longest seconds)} over the run folders of a spec check."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise ValueError(f"{spec_folder} is missing")
    found = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        times = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if times:
            found[bench.name] = (len(times), sum(times), max(times))
    if not found:
        raise ValueError(f"{spec_folder} holds no bench runs")
    return found


def table(checks, benches):
    lines = ["| bench | runs | ngspice and scripts, s | longest run, s |", "|---|---|---|---|"]
    for name, (runs, total, longest) in sorted(benches.items(), key=lambda pair: -pair[1][1]):
        lines.append(f"| {name} | {runs} | {total:.0f} | {longest:.0f} |")
    lines.append("")
    lines.append("| check | wall time, s |")
    lines.append("|---|---|")
    for name, seconds in checks.items():
        lines.append(f"| {name} | {seconds:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebesh.times")
    parser.add_argument("report", help="build/signoff/NAME/report.json")
    args = parser.parse_args(argv)
    try:
        checks = check_seconds(args.report)
        benches = bench_seconds(Path(args.report).parent / "spec")
    except ValueError as error:
        print(f"ebesh.times: {error}", file=sys.stderr)
        return 1
    print(table(checks, benches))
    return 0


if __name__ == "__main__":
    sys.exit(main())
