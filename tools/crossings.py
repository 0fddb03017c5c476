#!/usr/bin/env python3
"""Every block's shortest bench at the crossed corners, outside the sign-off run."""

import argparse
import concurrent.futures
import csv
import json
import os
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib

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

CONFIGURATIONS = ["signoff/geoflash.limits.toml", "signoff/frontend.toml", "signoff/sampler.toml",
                  "signoff/comparator.toml", "signoff/clock.toml"]

TAIL_LINES = 12
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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


def parse_console(console, bench, crossing):
    """Figures that signoff sim showed for one bench at one crossing, and how many it left off."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(crossing)}: (.*)$")
    found = [match.group(1) for match in map(pattern.match, console.splitlines()) if match]
    if len(found) != 1:
        raise RunError(f"{len(found)} figure lines for {bench} at {crossing}")
    text, left_off = found[0], 0
    more = re.search(r" and (\d+) more$", text)
    if more:
        text, left_off = text[:more.start()], int(more.group(1))
    figures = {}
    for item in text.split(", "):
        match = re.fullmatch(rf"(\w+)=({NUMBER})", item.strip())
        if not match:
            raise RunError(f"unparsed figure {item!r} of {bench} at {crossing}")
        figures[match.group(1)] = float(match.group(2))
    return figures, left_off


def parse_log(text):
    """Every 'name = number' line of a bench's own log, the last value of a name kept."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def parse_figures(console, log, bench, crossing):
    """Full-precision figures from the bench's log, held to what signoff sim showed."""
    shown, left_off = parse_console(console, bench, crossing)
    if not shown:
        raise RunError(f"no figures for {bench} at {crossing}")
    figures = parse_log(log)
    for name, value in shown.items():
        if name not in figures:
            raise RunError(f"{name} of {bench} at {crossing} is not in its log")
        if abs(figures[name] - value) > 1e-3 * abs(value) + 1e-12:
            raise RunError(f"{name} of {bench} at {crossing} is {value} on the console, "
                           f"{figures[name]} in its log")
    if len(figures) != len(shown) + left_off:
        raise RunError(f"{len(figures)} figures in the log of {bench} at {crossing}, "
                       f"{len(shown) + left_off} on the console")
    return figures


def tail(path, count=TAIL_LINES):
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError:
        return f"{path.name} is missing"
    return "\n".join(lines[-count:])


def bench_logs(folder, bench, crossing):
    run = folder / "signoff" / "spec" / bench / crossing
    return [path for path in (run / "run.log", run / "command.log") if path.exists()]


def run_one(bench, crossing, configuration, outdir):
    folder = outdir / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(configuration), bench, "--corner", crossing, "-j", "1",
               "--out", str(folder / "signoff")]
    with open(folder / "console.log", "w") as console:
        process = subprocess.Popen(command, cwd=ROOT, stdout=console, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    record = {"bench": bench, "crossing": crossing, "command": shlex.join(command),
              "returncode": process.returncode, "cpu_s": round(usage.ru_utime + usage.ru_stime, 1)}
    record.update(judge_run(folder, bench, crossing, process.returncode))
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def judge_run(folder, bench, crossing, returncode):
    """Figures of a completed run, or the cause of one that did not complete."""
    console = (folder / "console.log").read_text(errors="replace")
    try:
        if returncode != 0:
            raise RunError(f"signoff sim exited {returncode}")
        if re.search(r"^SIGNOFF (ERROR|FAIL)", console, re.MULTILINE):
            raise RunError("signoff sim reported an error")
        logs = bench_logs(folder, bench, crossing)
        if len(logs) != 1:
            raise RunError(f"{len(logs)} logs of {bench} at {crossing}")
        log = logs[0].read_text(errors="replace")
        return {"status": "ran", "figures": parse_figures(console, log, bench, crossing)}
    except RunError as error:
        cause = [str(error), tail(folder / "console.log")]
        cause += [f"{path.name}:\n{tail(path)}" for path in bench_logs(folder, bench, crossing)]
        return {"status": "failed", "figures": {}, "cause": "\n".join(cause)}


def load_record(outdir, bench, crossing):
    """A run's record, judged again from its logs."""
    folder = outdir / crossing / bench
    if not (folder / "record.json").exists():
        return None
    record = json.loads((folder / "record.json").read_text())
    record.update(judge_run(folder, bench, crossing, record["returncode"]))
    return record


def limits(root=ROOT):
    """Specification rows by figure: (row name, min, max, stretch)."""
    rows = {}
    for name in CONFIGURATIONS:
        with open(root / name, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows.setdefault(row["figure"], []).append(
                    (row["name"], row.get("min"), row.get("max"), bool(row.get("stretch"))))
    return rows


def verdict(value, low, high):
    if value is None:
        return "not run"
    if (low is not None and value < low) or (high is not None and value > high):
        return "miss"
    return "met"


def worst(values, low, high):
    """The crossing whose figure lies nearest its limit, or furthest past it."""
    scored = []
    for crossing, value in values.items():
        if value is None:
            continue
        room = []
        if low is not None:
            room.append(value - low)
        if high is not None:
            room.append(high - value)
        if room:
            scored.append((min(room), crossing))
    if not scored:
        return None
    return min(scored)[1]


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "reported"


def table(records, crossings, rows):
    """Markdown tables of every run and every figure, with the specification's rows beside them."""
    lines = ["| Bench | Crossing | Status | CPU s |", "|---|---|---|---|"]
    for record in records:
        lines.append(f"| {record['bench']} | {record['crossing']} | {record['status']} | "
                     f"{record['cpu_s']:.0f} |")
    lines += ["", f"Total CPU: {sum(record['cpu_s'] for record in records):.0f} s", ""]

    by_bench = {}
    for record in records:
        by_bench.setdefault(record["bench"], {})[record["crossing"]] = record
    lines.append("| Figure | Row | Limit | " + " | ".join(crossings) + " | Worst |")
    lines.append("|---" * (len(crossings) + 4) + "|")
    misses = []
    for bench in [bench for bench in BENCHES if bench in by_bench]:
        names = []
        for record in by_bench[bench].values():
            names += [name for name in record["figures"] if name not in names]
        for name in names:
            figure = f"{bench}.{name}"
            for row, low, high, stretch in rows.get(figure, [(None, None, None, False)]):
                values = {crossing: by_bench[bench].get(crossing, {}).get("figures", {}).get(name)
                          for crossing in crossings}
                cells = []
                for crossing in crossings:
                    record = by_bench[bench].get(crossing)
                    value = values[crossing]
                    if record is None:
                        cells.append("not run")
                    elif record["status"] != "ran":
                        cells.append("failed")
                    elif value is None:
                        cells.append("missing")
                    else:
                        judged = "" if row is None or stretch else verdict(value, low, high)
                        cells.append(f"{value:g}" + (" (miss)" if judged == "miss" else ""))
                        if judged == "miss":
                            misses.append((row, crossing, value))
                limit = "" if row is None else limit_text(low, high) + (" (stretch)" if stretch else "")
                chosen = worst(values, low, high) if row else None
                lines.append(f"| {figure} | {row or ''} | {limit} | " + " | ".join(cells)
                             + f" | {chosen or ''} |")
    return "\n".join(lines) + "\n", misses


def write_outputs(outdir, records, crossings):
    text, misses = table(records, crossings, limits())
    (outdir / "figures.md").write_text(text)
    with open(outdir / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "crossing", "status", "cpu_s", "figure", "value"])
        for record in records:
            for name, value in record["figures"].items() or [("", "")]:
                writer.writerow([record["bench"], record["crossing"], record["status"],
                                 record["cpu_s"], name, value])
    return text, misses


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
    records, pending = {}, []
    for pair in pairs:
        record = load_record(outdir, *pair) if (args.keep or args.table) else None
        if record:
            records[pair] = record
        elif not args.table:
            pending.append(pair)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_one, bench, crossing, configuration, outdir): (bench, crossing)
                   for bench, crossing in pending}
        for future in concurrent.futures.as_completed(futures):
            record = future.result()
            records[futures[future]] = record
            print(f"{record['bench']} {record['crossing']} {record['status']} "
                  f"cpu_s={record['cpu_s']:.0f}", flush=True)

    ordered = [records[pair] for pair in pairs if pair in records]
    text, misses = write_outputs(outdir, ordered, args.crossing)
    print(text, end="")
    failed = [record for record in ordered if record["status"] != "ran"]
    for record in failed:
        print(f"{record['bench']} at {record['crossing']} did not complete:\n{record['cause']}\n",
              file=sys.stderr)
    absent = len(pairs) - len(ordered)
    if absent:
        print(f"{absent} runs have no record", file=sys.stderr)
    return 1 if failed or misses or absent else 0


if __name__ == "__main__":
    sys.exit(main())
