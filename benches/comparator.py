#!/usr/bin/env python3
"""Offset, trim and decision time of the 30 lane comparators at one corner."""

import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import decks, trim  # noqa: E402

# each search takes the narrow bracket first and searches the rows that run off it again over
# the wide one. Both brackets read on one grid, so a row inside the narrow one ends on the
# figure that the wide one gives, without the wide one's probes beyond it
RAW = {"narrow": (0.064, 6), "wide": (0.128, 7)}
TRIMMED = {"narrow": (0.008, 4), "wide": (0.128, 8)}
# the thresholds at codes 0 and 63 lie 87 to 105 mV from the balance threshold at tt
END_OFFSET = 0.096
END = {"narrow": (0.048, 4), "wide": (0.096, 5)}


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                os.environ["SIGNOFF_PROCESS"])
    except KeyError as missing:
        raise SystemExit(f"comparator bench: {missing} is not set")


def require(values, what):
    missing = sorted(name for name, value in values.items() if value is None)
    if missing:
        raise trim.TrimError(f"{what} ran off its bracket for {', '.join(missing)}")
    return values


def bracketed_offsets(workdir, header, netlist, rows, vdd, brackets, tag):
    """Offsets over the narrow bracket, and over the wide one for the rows that ran off it."""
    span, steps = brackets["narrow"]
    found = trim.measure_offsets(workdir / tag, header, netlist, rows, vdd,
                                 span=span, steps=steps, tag=tag)
    off = [row for row in rows if found[row["name"]] is None]
    if off:
        span, steps = brackets["wide"]
        found.update(trim.measure_offsets(workdir / f"{tag}_wide", header, netlist, off, vdd,
                                          span=span, steps=steps, tag=f"{tag}_wide"))
    return found


def main():
    header, netlist, workdir, vdd, process = environment()
    if process not in decks.MAX_STEP:
        raise SystemExit(f"comparator bench: no time step for process {process!r}")
    comparators = trim.lane_comparators()
    names = [row["name"] for row in comparators]

    def offsets(rows, brackets, tag):
        return bracketed_offsets(workdir, header, netlist, rows, vdd, brackets, tag)

    # untrimmed, at the balance code
    raw = require(offsets([dict(row, code=trim.BALANCE_CODE) for row in comparators], RAW, "raw"),
                  "raw offset")

    # the sequencer's search, then the residual
    codes, stuck = trim.sequencer_search(workdir / "search", header, netlist, comparators, vdd)
    trimmed = require(offsets([dict(row, code=codes[row["name"]]) for row in comparators], TRIMMED,
                              "trimmed"), "trimmed offset")

    # both ends of the trim range, bracketed from the balance offset
    ends = [dict(row, name=f"{row['name']}/0", code=0, centre=raw[row["name"]] + END_OFFSET)
            for row in comparators]
    ends += [dict(row, name=f"{row['name']}/{trim.CODES - 1}", code=trim.CODES - 1,
                  centre=raw[row["name"]] - END_OFFSET) for row in comparators]
    end_offsets = offsets(ends, END, "ends")
    low = {name: end_offsets[f"{name}/0"] for name in names}
    high = {name: end_offsets[f"{name}/{trim.CODES - 1}"] for name in names}
    reaches = require({name: trim.reach(low[name], raw[name], high[name]) for name in names}, "trim reach")
    steps = {name: (low[name] - high[name]) / (trim.CODES - 1) for name in names}

    # decision at 2 mV about the trimmed threshold
    decision = trim.decision_times(workdir / "decision", header, netlist,
                                   [dict(row, code=codes[row["name"]], offset=trimmed[row["name"]])
                                    for row in comparators], vdd)
    rate = trim.analysis_rate((workdir / "decision" / "decision.log").read_text(), trim.edge_stop(6))

    # a 16-code trim step at the first voted decision, scaled by the steeper half of the range.
    # Only this deck takes the lane's longer time step at tt and ss. It reads slow replica gate
    # voltages, which moved by 0.02 uV at most, where the same step moved a trimmed offset by 2 mV
    trials = dict(zip(names, trim.settle_steps(len(names))))
    slopes = {name: max((low[name] - raw[name]) / trim.BALANCE_CODE,
                        (raw[name] - high[name]) / (trim.CODES - 1 - trim.BALANCE_CODE)) for name in names}
    settle = trim.trim_settling(workdir / "settle", header, netlist,
                                [dict(row, start=trials[row["name"]][0], final=trials[row["name"]][1],
                                      step_v=slopes[row["name"]]) for row in comparators], vdd,
                                step=decks.MAX_STEP[process])
    (workdir / "settle.txt").write_text("name start final settle_mv\n" + "".join(
        f"{name} {trials[name][0]} {trials[name][1]} {settle[name] * 1e3:.3f}\n" for name in names))

    rows = ["name code raw_mv trimmed_mv code0_mv code63_mv reach_mv step_mv decision_ps"]
    for name in names:
        rows.append(f"{name} {codes[name]} {raw[name] * 1e3:.2f} {trimmed[name] * 1e3:.2f} "
                    f"{low[name] * 1e3:.2f} {high[name] * 1e3:.2f} {reaches[name] * 1e3:.2f} "
                    f"{steps[name] * 1e3:.3f} {decision[name] * 1e12:.1f}")
    (workdir / "comparators.txt").write_text("\n".join(rows) + "\n")

    worst_raw = trim.worst(raw)
    worst_trimmed = trim.worst(trimmed)
    shortest = min(reaches, key=reaches.get)
    steepest = max(steps, key=steps.get)
    slowest = max(decision, key=decision.get)
    print(f"offset_raw_mv = {abs(worst_raw[1]) * 1e3:.2f}")
    print(f"offset_trimmed_mv = {abs(worst_trimmed[1]) * 1e3:.2f}")
    print(f"trim_range_mv = {reaches[shortest] * 1e3:.2f}")
    print(f"trim_step_mv = {steps[steepest] * 1e3:.3f}")
    sharpest = max(slopes, key=slopes.get)
    print(f"trim_step_steepest_mv = {slopes[sharpest] * 1e3:.3f}")
    print(f"decision_ps = {decision[slowest] * 1e12:.1f}")
    unsettled, settle_worst = trim.largest(settle)
    print(f"trim_settle_mv = {settle_worst * 1e3:.3f}")
    print(f"cpu_s_per_ns = {rate:.2f}")
    print(f"worst of 30: raw {worst_raw[0]}, trimmed {worst_trimmed[0]}, reach {shortest}, "
          f"step {steepest}, decision {slowest}, settling {unsettled}; at an end of the range: "
          f"{', '.join(stuck) or 'none'}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except trim.TrimError as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
