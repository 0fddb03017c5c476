#!/usr/bin/env python3
"""Every specification row at every corner, from one signoff values.csv, as doc/results.rst."""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]
SOURCES = {"model": "model", "logic": "RTL simulation", "flow": "routed layout, extracted"}
TYPICAL = "tt"


class TableError(Exception):
    pass


def load_configuration(path, root=ROOT):
    corners, benches, rows = [], {}, []
    pending = [pathlib.Path(path)]
    while pending:
        part = pending.pop(0)
        try:
            data = tomllib.loads(part.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"configuration {part}: {error}") from None
        pending += [root / name for name in data.get("include", [])]
        corners += [corner["name"] for corner in data.get("corner", [])]
        benches.update((bench["name"], bench) for bench in data.get("bench", []))
        rows += data.get("spec", [])
    if not corners or not rows:
        raise TableError(f"configuration {path} has no corner or no row")

    for row in rows:
        if "name" not in row or "." not in row.get("figure", ""):
            raise TableError(f"configuration {path}: a row without a name or a figure (BENCH.NAME)")
        if bench_of(row) not in benches:
            raise TableError(f"row {row['name']}: there is no bench {bench_of(row)}")
        if unknown := [name for name in row.get("corners", []) if name not in corners]:
            raise TableError(f"row {row['name']}: there is no corner {', '.join(unknown)}")
    return corners, benches, rows


def bench_of(row):
    return row["figure"].split(".")[0]


def measured_at(row, benches, corners):
    if "corners" in row:
        return list(row["corners"])
    if benches[bench_of(row)].get("no_corners"):
        return [TYPICAL]
    return list(corners)


def read_values(path, rows, corners):
    try:
        table = list(csv.reader(pathlib.Path(path).read_text().splitlines()))
    except OSError as error:
        raise TableError(f"values {path}: {error}") from None
    if not table or table[0] != HEADER:
        raise TableError(f"values {path}: the first line is not {','.join(HEADER)}")

    units = {row["name"]: row.get("unit", "") for row in rows}
    values = {}
    for number, fields in enumerate(table[1:], start=2):
        where = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise TableError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        name, corner, text, unit = fields[:4]
        if name not in units:
            raise TableError(f"{where}: no row {name!r} in the configuration")
        if corner not in corners:
            raise TableError(f"{where}: no corner {corner!r} in the configuration")
        if (name, corner) in values:
            raise TableError(f"{where}: {name} at {corner} a second time")
        if unit != units[name]:
            raise TableError(f"{where}: {name} in {unit!r}, where the configuration has {units[name]!r}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise TableError(f"{where}: {name} at {corner} is {text!r}, not a number")
        values[(name, corner)] = value
    return values


def check_coverage(rows, benches, corners, values):
    for row in rows:
        found = {corner for name, corner in values if name == row["name"]}
        expected = set(measured_at(row, benches, corners))
        if not found:
            raise TableError(f"row {row['name']} has no value")
        if missing := [corner for corner in corners if corner in expected - found]:
            raise TableError(f"row {row['name']} has no value at {', '.join(missing)}")
        if extra := [corner for corner in corners if corner in found - expected]:
            raise TableError(f"row {row['name']} has a value at {', '.join(extra)}, where it is not measured")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        return "no limit"
    return ", ".join(parts) + " (stretch)" * bool(row.get("stretch"))


def source_of(row):
    return SOURCES.get(bench_of(row), "schematic")


def table_lines(rows, corners, values):
    lines = []
    for row in rows:
        cells = [f"{values[(row['name'], corner)]:.4g}" if (row["name"], corner) in values else ""
                 for corner in corners]
        lines.append([row.get("about") or row["name"], limit_text(row), row.get("unit", ""), *cells,
                      source_of(row)])
    return lines


def escape(text):
    # escape an underscore only at the end of a word, where it would make a hyperlink reference
    return re.sub(r"([\\*`|]|_(?=\W|$))", r"\\\1", text)


def render(lines, corners, run):
    text = [
        f".. Generated by tools/results_table.py from the values.csv of {run}.",
        "   Do not edit this file. Run make results-table to write it again.",
        "",
        f".. list-table:: Specification rows at each corner, {escape(run)}",
        "   :header-rows: 1",
        f"   :widths: 40 14 8 {' '.join(['8'] * len(corners))} 14",
        "",
    ]
    for cells in [["Row", "Limit", "Unit", *corners, "Source"]] + lines:
        text.append(f"   * - {escape(cells[0])}".rstrip())
        text += [f"     - {escape(cell)}".rstrip() for cell in cells[1:]]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=pathlib.Path, help="values.csv of a signoff run")
    parser.add_argument("--run", required=True, help='the run the values come from, e.g. "the CI run of 2c34dbc"')
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / "signoff" / "geoflash.toml")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "results.rst")
    args = parser.parse_args(argv)
    try:
        if not args.run.strip():
            raise TableError("--run names no run")
        corners, benches, rows = load_configuration(args.config)
        values = read_values(args.values, rows, corners)
        check_coverage(rows, benches, corners, values)
        args.output.write_text(render(table_lines(rows, corners, values), corners, args.run.strip()))
    except TableError as error:
        print(f"results table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
