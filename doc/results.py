#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results.py  datasheet table of every row from a sign-off
# ----------------------------------------------------------------------------
"""Writes the datasheet's table of characteristics from the values that
`signoff run` left under build/signoff/NAME/spec/values.csv, with the limits
of the configurations that it ran.

    python3 doc/results.py RUN_LABEL [--build build] > table.md
"""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/azowellbias.toml", "signoff/ota.toml")
CORNERS = ("typ", "slow_cold", "fast_hot")
# The configuration's netlist column names the schematic for every bench, but
# signoff simulates the drawn OTA from its extracted layout wherever a bench
# holds it, and the logic rows come from Verilog and from the routed layout.
SOURCES = {
    "loop":       "schematic, extracted OTA",
    "monitor":    "schematic, extracted OTA",
    "ota_loop":   "extracted OTA",
    "startup":    "schematic, extracted OTA",
    "sequencing": "schematic, extracted OTA",
    "vddio_late": "schematic, extracted OTA",
    "model":      "model against schematic, extracted OTA",
    "logic_sim":  "RTL and gate netlist",
    "logic_flow": "routed layout",
    "ota_open":   "extracted OTA",
}
# Where a bench found nothing to measure against, its figure is a clipped 0,
# so the cell names what its runs print instead: bench, flag, text
NOTHING_FOUND = {
    "monitor": ("crossing_inside", "no crossing in range"),
}


class ResultsError(RuntimeError):
    pass


# ---- limits ------------------------------------------------------------------
def rows_of(config):
    """Every [[spec]] row of a configuration and of the files it includes."""
    path = ROOT / config
    data = tomllib.loads(path.read_text())
    rows = list(data.get("spec", []))
    include = data.get("include")
    if include:
        rows = rows_of(include) + rows
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}" if row["min"] != row["max"] else f"exactly {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    raise ResultsError(f"row {row['name']} has no limit")


def margin(row, value):
    """Distance to the nearer bound, positive where the row is met."""
    gaps = []
    if "max" in row:
        gaps.append(row["max"] - value)
    if "min" in row:
        gaps.append(value - row["min"])
    return min(gaps)


# ---- values ------------------------------------------------------------------
def read_values(build, name):
    path = build / "signoff" / name / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"no values at {path}")
    values = defaultdict(list)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            for key in ("row", "where", "value", "netlist"):
                if key not in record:
                    raise ResultsError(f"{path}: no column {key}")
            try:
                number = float(record["value"])
            except ValueError:
                raise ResultsError(f"{path}: row {record['row']} has the value {record['value']!r}")
            values[record["row"]].append((record["where"], number, record["netlist"]))
    return values


def corner_of(where):
    for corner in CORNERS:
        if where == corner or where.startswith((corner + " ", corner + ",")):
            return corner
    return where.split()[0].rstrip(",")


def run_log(build, name, bench, where):
    folder = re.sub(r"[ =]", "_", where)
    path = build / "signoff" / name / "spec" / bench / folder / "run.log"
    if not path.is_file():
        raise ResultsError(f"no run log at {path}")
    return path


def printed(path, figure):
    found = re.findall(rf"^{figure} = (\S+)$", path.read_text(), re.MULTILINE)
    if not found:
        raise ResultsError(f"{path}: no line '{figure} = number'")
    try:
        return float(found[-1])
    except ValueError:
        raise ResultsError(f"{path}: {figure} reads {found[-1]!r}")


def nothing_found(build, name, row, entries):
    """The bench's text where none of a corner's runs found what the row measures against."""
    bench = row["figure"].split(".")[0]
    if bench not in NOTHING_FOUND or not entries:
        return None
    flag, text = NOTHING_FOUND[bench]
    runs = [where for where, _, _ in entries if ", " not in where]
    if not runs:
        return None
    if any(printed(run_log(build, name, bench, where), flag) for where in runs):
        return None
    return text


def source_of(row, netlists):
    bench = row["figure"].split(".")[0]
    return f"{SOURCES.get(bench, ' and '.join(sorted(set(netlists))))}, `{bench}`"


def cell(row, entries, nothing=None):
    """Worst value at one corner, with the count of samples where there are several."""
    if not entries:
        return ""
    worst = min(entries, key=lambda entry: margin(row, entry[1]))
    if nothing and worst[1] == 0:
        return nothing
    text = f"{worst[1]:.4g}"
    if nothing:
        text = f"{nothing}, {text}"
    # a statistic over samples names itself after a comma ("typ, sigma of 20 samples")
    if ", " in worst[0]:
        text += f" ({worst[0].split(', ', 1)[1]})"
    elif len(entries) > 1:
        text += f" (worst of {len(entries)})"
    return text


# ---- table -------------------------------------------------------------------
def table(build, label):
    lines = [f"| Row | Limit | typ | slow_cold | fast_hot | Margin | Source |",
             "|---|---|---|---|---|---|---|"]
    missing = []
    for config in CONFIGS:
        name = Path(config).stem
        values = read_values(build, name)
        for row in rows_of(config):
            if row.get("stretch"):
                continue
            found = values.get(row["name"])
            if not found:
                missing.append(row["name"])
                continue
            by_corner = defaultdict(list)
            for where, number, netlist in found:
                by_corner[corner_of(where)].append((where, number, netlist))
            worst = min((entry[1] for entry in found), key=lambda v: margin(row, v))
            unit = f" {row['unit']}" if row.get("unit") else ""
            lines.append("| " + " | ".join([
                row.get("about", row["name"]).replace("|", "/"),
                limit_text(row),
                *(cell(row, by_corner.get(corner, []),
                       nothing_found(build, name, row, by_corner.get(corner, [])))
                  for corner in CORNERS),
                f"{margin(row, worst):.4g}{unit}",
                source_of(row, [entry[2] for entry in found]),
            ]) + " |")
    text = "\n".join(lines) + "\n"
    text += f"\nWritten by `doc/results.py` from the values of {label}.\n"
    if missing:
        text += "\nRows with no value in that run: " + ", ".join(f"`{m}`" for m in missing) + ".\n"
    return text, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table of every row")
    parser.add_argument("label", help="the run that made the values, as the datasheet names it")
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    try:
        text, missing = table(Path(args.build), args.label)
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as failure:
        print(f"results: {failure}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
