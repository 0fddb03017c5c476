#!/usr/bin/env python3
"""Every block's shortest bench at the crossed corners, outside the sign-off run."""

import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import shlex
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# name: process, vdd, temperature, rspread and cspread
CROSSINGS = {
    "ss_hot_high_vdd": ("ss", 0.735, 100, 1.15),
    "ss_cold_high_vdd": ("ss", 0.735, -40, 1.15),
    "ff_hot_low_vdd": ("ff", 0.665, 100, 0.85),
    "ss_hot_fast_rc": ("ss", 0.665, 100, 0.85),
    "ss_cold_fast_rc": ("ss", 0.665, -40, 0.85),
    "ff_hot_slow_rc": ("ff", 0.735, 100, 1.15),
    "ff_cold_slow_rc": ("ff", 0.735, -40, 1.15),
}

# longest first, so that the short ones fill in behind them
BENCHES = ["interpolator", "comparator", "ctle_dc", "sub_adc_cal", "th_cal", "ref_ladder",
           "track_hold", "ctle_step", "ctle_ac", "input"]

TAIL_LINES = 12


class RunError(ValueError):
    pass


def configuration_text(crossings=CROSSINGS):
    """The project's configuration with every crossing added as a corner of its own."""
    lines = ['include = ["signoff/geoflash.toml"]', 'name = "crossings"',
             "# the benches' minutes leave little room over the locked corners' own run times",
             "patience = 3"]
    for name, (process, vdd, temperature, spread) in crossings.items():
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temperature}", f"params = {{ rspread = {spread}, cspread = {spread} }}"]
    return "\n".join(lines) + "\n"


def row_lines(console, bench, crossing):
    """signoff's own verdict on each row of a run, as it printed them, and its figure line."""
    figures = [line for line in console.splitlines() if line.startswith(f"{bench} {crossing}: ")]
    if len(figures) != 1:
        raise RunError(f"{len(figures)} figure lines for {bench} at {crossing}")
    rows = [line for line in console.splitlines() if line.startswith("row ")]
    if not rows:
        raise RunError(f"signoff printed no row for {bench} at {crossing}")
    unread = [line for line in rows if not re.match(r"row \w+, (met|missed|measured|not measured)\b", line)]
    if unread:
        raise RunError(f"unread row line {unread[0]!r}")
    return figures[0], rows


def tail(path, count=TAIL_LINES):
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError:
        return f"{path.name} is missing"
    return "\n".join(lines[-count:])


def run_one(bench, crossing, configuration, outdir):
    folder = outdir / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(configuration), bench, "--corner", crossing, "-j", "1",
               "--out", str(folder / "signoff")]
    with open(folder / "console.log", "w") as console:
        process = subprocess.Popen(command, cwd=ROOT, stdout=console, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    record = {"bench": bench, "crossing": crossing, "command": shlex.join(command),
              "returncode": os.waitstatus_to_exitcode(status),
              "cpu_s": round(usage.ru_utime + usage.ru_stime, 1)}
    record.update(read_run(folder, bench, crossing, record["returncode"]))
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def read_run(folder, bench, crossing, returncode):
    """signoff's lines for a completed run, or the cause of one that did not complete."""
    console = (folder / "console.log").read_text(errors="replace")
    try:
        if returncode != 0:
            raise RunError(f"signoff sim exited {returncode}")
        figures, rows = row_lines(console, bench, crossing)
        return {"status": "ran", "figures": figures, "rows": rows}
    except RunError as error:
        return {"status": "failed", "figures": "", "rows": [],
                "cause": f"{error}\n{tail(folder / 'console.log')}"}


def load_record(outdir, bench, crossing):
    """A run's record, read again from its console."""
    folder = outdir / crossing / bench
    if not (folder / "record.json").exists():
        return None
    record = json.loads((folder / "record.json").read_text())
    record.update(read_run(folder, record["bench"], record["crossing"], record["returncode"]))
    return record


def table(records):
    """Every run with its CPU, then signoff's own line for every row of it."""
    lines = ["| Bench | Crossing | Status | CPU s |", "|---|---|---|---|"]
    for record in records:
        lines.append(f"| {record['bench']} | {record['crossing']} | {record['status']} | "
                     f"{record['cpu_s']:.0f} |")
    lines += ["", f"Total CPU: {sum(record['cpu_s'] for record in records):.0f} s", ""]
    for record in records:
        if record["status"] == "ran":
            lines += [record["figures"]] + record["rows"] + [""]
        else:
            lines += [f"{record['bench']} at {record['crossing']} did not complete:", record["cause"], ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", nargs="+", choices=BENCHES, default=BENCHES)
    parser.add_argument("--crossing", nargs="+", choices=list(CROSSINGS), default=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=3, help="benches at a time, one ngspice each")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--keep", action="store_true",
                        help="take the record of a run already in its folder instead of running it again")
    parser.add_argument("--table", action="store_true", help="write the table from the records only")
    args = parser.parse_args(argv)

    outdir = pathlib.Path(args.out).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    configuration = outdir / "crossings.toml"
    # several invocations may share the folder, so a file already right is left alone
    if not configuration.exists() or configuration.read_text() != configuration_text():
        configuration.write_text(configuration_text())

    pairs = [(bench, crossing) for bench in args.bench for crossing in args.crossing]
    records, waiting = {}, []
    for pair in pairs:
        record = load_record(outdir, *pair) if (args.keep or args.table) else None
        if record:
            records[pair] = record
        elif not args.table:
            waiting.append(pair)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_one, bench, crossing, configuration, outdir): (bench, crossing)
                   for bench, crossing in waiting}
        for future in concurrent.futures.as_completed(futures):
            record = future.result()
            records[futures[future]] = record
            print(f"{record['bench']} {record['crossing']} {record['status']} "
                  f"cpu_s={record['cpu_s']:.0f}", flush=True)

    ordered = [records[pair] for pair in pairs if pair in records]
    text = table(ordered)
    (outdir / "runs.md").write_text(text + "\n")
    print(text)
    failed = [record for record in ordered if record["status"] != "ran"]
    absent = len(pairs) - len(ordered)
    if absent:
        print(f"{absent} runs have no record", file=sys.stderr)
    return 1 if failed or absent else 0


if __name__ == "__main__":
    sys.exit(main())
