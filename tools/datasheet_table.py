#!/usr/bin/env python3
import argparse
import csv
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# configuration, limits files whose [[spec]] rows it judges, and its run folder under build/signoff
CONFIGURATIONS = [
    ("biopreamp", ["signoff/biopreamp.limits.toml", "signoff/biopreamp.toml"]),
    ("opamp", ["signoff/opamp.limits.toml"]),
]

# what each bench simulates, for the source column
SOURCES = {
    "model": "model against the channel with the op-amp extracted",
    "logic_sim": "RTL and synthesised netlist in Icarus",
    "logic_flow": "routed block, OpenROAD at the slow and fast corners",
    "opamp_loop": "op-amp extracted",
}
CHANNEL_SOURCE = "channel with the op-amp extracted, other blocks schematic"


class TableError(Exception):
    pass


def spec_rows(paths):
    rows = []
    for path in paths:
        try:
            rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
    return rows


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                values.setdefault(record["row"], []).append((corner, float(record["value"])))
    except (OSError, KeyError, ValueError) as error:
        raise TableError(f"{path}: {error}") from None
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def number(value):
    return f"{value:.4g}"


def table_lines(configurations, run_root):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 14 9 9 9 14 15", "",
             "   * - Row", "     - Limit", "     - Least", "     - Typical", "     - Greatest",
             "     - Corners", "     - Source"]
    for name, paths in configurations:
        values = read_values(run_root / name / "spec" / "values.csv")
        for row in spec_rows(paths):
            if row["name"] not in values:
                raise TableError(f"row {row['name']} has no value in the {name} run")
            found = values[row["name"]]
            typical = [value for corner, value in found if corner == "tt"]
            corners = sorted({corner for corner, _ in found})
            about = row["about"] + (" (stretch)" if row.get("stretch") else "")
            if row.get("samples") and "mismatch" not in about:
                about += f", worst of {row['samples']} mismatch samples"
            bench = row["figure"].split(".")[0]
            lines += [f"   * - {about}", f"     - {limit_text(row)}",
                      f"     - {number(min(value for _, value in found))}",
                      f"     - {number(statistics.median(typical)) if typical else 'n/a'}",
                      f"     - {number(max(value for _, value in found))}",
                      f"     - {len(corners)}: {', '.join(corners)}",
                      f"     - {SOURCES.get(bench, CHANNEL_SOURCE)}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description="the datasheet's characteristics table from a signoff run")
    parser.add_argument("run", type=Path, help="build/signoff of a run of every configuration")
    parser.add_argument("out", type=Path)
    parser.add_argument("--source", required=True, help="a sentence naming the run")
    args = parser.parse_args()
    try:
        lines = table_lines(CONFIGURATIONS, args.run)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    head = ["..", "   Written by tools/datasheet_table.py; edit that script, not this file.", "",
            args.source, ""]
    args.out.write_text("\n".join(head + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
