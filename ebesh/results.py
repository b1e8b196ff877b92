import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def read_rows(configuration):
    """The [[spec]] rows of a configuration and the files it includes, in their order."""
    rows, files = [], [Path(configuration)]
    while files:
        path = files.pop(0)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ValueError(f"can't read {path}: {error}") from None
        if "include" in data:
            files.insert(0, Path(data["include"]))
        rows = data.get("spec", []) + rows if path != Path(configuration) else rows + data.get("spec", [])
    if not rows:
        raise ValueError(f"{configuration} has no [[spec]] rows")
    return rows


def read_values(path, corners=CORNERS):
    """{row: {corner: [values]}} and {row: netlist kinds} from signoff's values.csv."""
    values, kinds = {}, {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"can't read {path}: {error.strerror or error}") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise ValueError(f"{path} lacks the columns row, where, value and netlist")
    for number, line in enumerate(reader, 2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise ValueError(f"{path} line {number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: value is not finite")
        corner = (line["where"] or "").split()[0] if line["where"] else ""
        if corner not in corners:
            raise ValueError(f"{path} line {number}: corner {line['where']!r} is none of {', '.join(corners)}")
        values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
        kinds.setdefault(line["row"], set()).add(line["netlist"])
    return values, kinds


def worst(row, values):
    """The value that sets the row: least against a min, greatest against a max, else the largest magnitude."""
    if "min" in row:
        return min(values)
    if "max" in row:
        return max(values)
    return max(values, key=abs)


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit(row):
    parts = [f"{sign} {row[key]:g}" for key, sign in (("min", "≥"), ("max", "≤")) if key in row]
    return " and ".join(parts) or "reported"


def label(row, kinds, sources=None, netlist=None):
    """What a row's figure comes from: the bench's own source if given, else the netlist, else signoff's kind."""
    bench = row.get("figure", "").split(".")[0]
    if sources and bench in sources:
        return sources[bench]
    if netlist and kinds.get(row["name"]):
        return netlist
    return "/".join(sorted(kinds.get(row["name"], [])))


def parse_sources(pairs):
    sources = {}
    for pair in pairs:
        bench, separator, text = pair.partition("=")
        if not separator or not bench or not text:
            raise ValueError(f"source {pair!r} is not BENCH=TEXT")
        if bench in sources:
            raise ValueError(f"source of bench {bench} given twice")
        sources[bench] = text
    return sources


def table(rows, values, kinds, corners=CORNERS, sources=None, netlist=None):
    lines = ["| row | limit | unit | " + " | ".join(corners) + " | status |", "|---|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        found = values.get(row["name"], {})
        cells, missed = [], False
        for corner in corners:
            if corner in found and ("min" in row or "max" in row):
                value = worst(row, found[corner])
                missed |= not met(row, value)
                cells.append(f"{value:.4g}")
            elif corner in found:
                least, greatest = min(found[corner]), max(found[corner])
                cells.append(f"{least:.4g}" if least == greatest else f"{least:.4g} to {greatest:.4g}")
            else:
                cells.append("")
        if not found:
            status = "not run"
        elif row.get("stretch"):
            status = "stretch, " + ("missed" if missed else "met") if ("min" in row or "max" in row) else "reported"
        else:
            status = "missed" if missed else "met"
        kind = label(row, kinds, sources, netlist) if found else ""
        status += f" ({kind})" if kind else ""
        lines.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebesh.results")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/ebesh.toml")
    parser.add_argument("--corners", default=",".join(CORNERS), help="columns of the table, with commas between them")
    parser.add_argument("--ran", action="store_true", help="only the rows that have a figure")
    parser.add_argument("--source", action="append", default=[], metavar="BENCH=TEXT",
                        help="what the figures of a bench come from, for example model_thd=model")
    parser.add_argument("--netlist", help="what every other figure comes from, in place of signoff's netlist kind")
    args = parser.parse_args(argv)
    corners = tuple(name for name in args.corners.split(",") if name)
    try:
        rows = read_rows(args.config)
        values, kinds = read_values(args.values, corners)
        sources = parse_sources(args.source)
    except ValueError as error:
        print(f"ebesh.results: {error}", file=sys.stderr)
        return 1
    if args.ran:
        rows = [row for row in rows if row["name"] in values]
    print(table(rows, values, kinds, corners, sources, args.netlist))
    return 0


if __name__ == "__main__":
    sys.exit(main())
