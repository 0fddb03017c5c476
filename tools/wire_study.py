#!/usr/bin/env python3
"""Every row of two signoff runs, one at wire 1 and one at wire 2, side by side."""

import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import wires  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?: wire=(?P<wire>[0-9.eE+-]+))?$")
# the vertical margins of the lane and of the model, plotted against corner
MARGIN_ROWS = {"vertical_margin": "lane", "model_margin": "model"}
LOADS = (1.0, 2.0)


class StudyError(RuntimeError):
    pass


def load_configuration(path, root=ROOT):
    """Corner names in order and the [[spec]] rows of a configuration and its includes, whose
    paths are relative to the project's root as signoff takes them."""
    corners, rows, pending = [], [], [pathlib.Path(path)]
    while pending:
        part = pending.pop(0)
        try:
            data = tomllib.loads(pathlib.Path(part).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"configuration {part}: {error}") from None
        include = data.get("include", [])
        pending += [root / name for name in ([include] if isinstance(include, str) else include)]
        corners += [corner["name"] for corner in data.get("corner", [])]
        rows += data.get("spec", [])
    if not corners or not rows:
        raise StudyError(f"configuration {path} names no corner or no row")
    return corners, rows


def parse_where(text, corners):
    match = WHERE.match(text.strip())
    if not match or match["corner"] not in corners:
        raise StudyError(f"unknown corner in {text!r}")
    wire = None if match["wire"] is None else float(match["wire"])
    return match["corner"], wire


def read_run(folder, corners):
    """The run's wire setting, its values by row and corner, and the corners each bench ran."""
    spec = pathlib.Path(folder) / "spec"
    path = spec / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{folder}: no values ({error})") from None
    settings, values = set(), {}
    table = list(csv.reader(lines))
    if not table or table[0] != VALUES_HEADER:
        raise StudyError(f"{path}: not signoff's values table")
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise StudyError(f"{path}:{number}: {len(fields)} fields")
        row, where, text = fields[:3]
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{path}:{number}: value {text!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}:{number}: value {text!r}")
        corner, wire = parse_where(where, corners)
        settings.add(wire)
        if (row, corner) in values:
            raise StudyError(f"{path}:{number}: {row} at {corner} twice")
        values[(row, corner)] = value

    # a bench that ran has a folder for each corner, whether or not it printed its figures
    ran = {}
    for bench in sorted(spec.iterdir()) if spec.is_dir() else []:
        if not bench.is_dir():
            continue
        for run in bench.iterdir():
            corner, wire = parse_where(run.name.replace("_wire_", " wire="), corners)
            settings.add(wire)
            ran.setdefault(bench.name, set()).add(corner)
    if not ran:
        raise StudyError(f"{folder}: no bench ran")
    settings = {wires.WIRE if wire is None else wire for wire in settings}
    if len(settings) != 1:
        raise StudyError(f"{folder}: runs at wire {sorted(settings)}")
    return {"folder": str(folder), "wire": settings.pop(), "values": values, "ran": ran}


def judge(row, value):
    if value is None:
        return "no figure"
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return "reported"
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed (stretch)" if row.get("stretch") else "missed"
    return "met"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f">= {low:g}"
    elif high is not None:
        text = f"<= {high:g}"
    else:
        text = "reported"
    return f"{text} (stretch)" if row.get("stretch") and (low is not None or high is not None) else text


def compare(runs, corners, rows):
    """One line a row and corner that either run measured or should have measured."""
    by_wire = {run["wire"]: run for run in runs}
    if sorted(by_wire) != list(LOADS):
        raise StudyError(f"the runs are at wire {sorted(run['wire'] for run in runs)}, not 1 and 2")
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        allowed = row.get("corners", corners)
        for corner in corners:
            expected = [corner in run["ran"].get(bench, ()) and corner in allowed
                        for run in (by_wire[1.0], by_wire[2.0])]
            found = [run["values"].get((row["name"], corner)) for run in (by_wire[1.0], by_wire[2.0])]
            if not any(expected) and all(value is None for value in found):
                continue
            verdicts = [judge(row, value) for value in found]
            change = None if None in found else found[1] - found[0]
            lines.append({"row": row["name"], "corner": corner, "unit": row.get("unit", ""),
                          "limit": limit_text(row), "wire1": found[0], "wire2": found[1],
                          "change": change, "status": status_text(verdicts)})
    known = {row["name"] for row in rows}
    for run in runs:
        unknown = sorted({name for name, _ in run["values"]} - known)
        if unknown:
            raise StudyError(f"{run['folder']}: rows {', '.join(unknown)} are not in the configuration")
    if not lines:
        raise StudyError("the runs measured no row of the configuration")
    return lines


def status_text(verdicts):
    if verdicts[0] == verdicts[1]:
        return verdicts[0]
    return ", ".join(f"{verdict} at wire {load:g}" for verdict, load in zip(verdicts, LOADS)
                     if verdict not in ("met", "reported"))


def number(value):
    return "-" if value is None else f"{value:.4g}"


def change_text(value):
    return "-" if value is None else f"{value:+.3g}"


def commit():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {result.stdout.strip()}"


def simple_table(header, body):
    widths = [max(len(cell) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(cells) for cells in body] + [rule]


def report_text(lines, runs, source, image=None):
    by_wire = {run["wire"]: run for run in runs}
    missed = [line for line in lines if line["status"] not in ("met", "reported")]
    text = [
        "Wire-load study",
        "===============",
        "",
        "ASAP7 has no analog layout rules here, so the CTLE output to both track-and-holds, the hold",
        "nodes to their comparators and the interpolator output carry twice their estimated wire",
        "loads in place of a layout (``wire`` 2), and every other net keeps its estimated load. The",
        "table gives every row of the benches that were run, at each corner they were run at and at",
        "both settings, with the change from ``wire`` 1 to ``wire`` 2. A row that misses its limit,",
        "or a run that gave no figure, is named in the last column.",
        "",
        f"The runs are ``signoff sim`` with ``--at wire=1`` in ``{by_wire[1.0]['folder']}`` and with",
        f"``--at wire=2`` in ``{by_wire[2.0]['folder']}``, on {source}. This page",
        "is generated by ``tools/wire_study.py`` (``make wire-study``).",
        "",
    ]
    if missed:
        text += [f"{len(missed)} of {len(lines)} figures miss their limit or are missing at one "
                 "setting at least.", ""]
    else:
        text += [f"All {len(lines)} figures meet their limits at both settings.", ""]
    header = ["Row", "Corner", "Wire 1", "Wire 2", "Change", "Limit", "Unit", "Status"]
    body = [[line["row"], line["corner"], number(line["wire1"]), number(line["wire2"]),
             change_text(line["change"]), line["limit"], line["unit"] or "-", line["status"]]
            for line in lines]
    text += simple_table(header, body)
    if image:
        text += ["", f".. image:: {image}", "   :alt: vertical margin against corner at wire 1 and 2"]
    return "\n".join(text) + "\n"


def plot(lines, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    margins = [line for line in lines if line["row"] in MARGIN_ROWS]
    if not margins:
        raise StudyError("neither run holds a vertical margin to plot")
    figure, axes = plt.subplots(figsize=(4.5, 2.8), dpi=100)
    positions = {corner: index for index, corner in enumerate(corners)}
    for row, bench in MARGIN_ROWS.items():
        for load, style in ((1.0, "--"), (2.0, "-")):
            points = [(positions[line["corner"]], line[f"wire{load:g}"]) for line in margins
                      if line["row"] == row and line[f"wire{load:g}"] is not None]
            if points:
                x, y = zip(*points)
                axes.plot(x, y, style, marker="o", markersize=3, label=f"{bench}, wire {load:g}")
    axes.set_xticks(range(len(corners)), corners, fontsize=7)
    axes.set_ylabel("worst-bit margin (mV)", fontsize=8)
    axes.tick_params(axis="y", labelsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs=2, type=pathlib.Path, help="signoff sim --out folders")
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / "signoff" / "geoflash.toml")
    parser.add_argument("--rst", type=pathlib.Path, required=True)
    parser.add_argument("--png", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        corners, rows = load_configuration(args.config)
        runs = [read_run(folder, corners) for folder in args.runs]
        lines = compare(runs, corners, rows)
        image = None
        if args.png:
            plot(lines, corners, args.png)
            image = pathlib.Path("img") / args.png.name
        args.rst.write_text(report_text(lines, runs, commit(), image))
    except StudyError as error:
        print(f"wire study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
