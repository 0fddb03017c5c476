#!/usr/bin/env python3
"""Offset, trim and decision time of the 30 lane comparators at one corner."""

import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import trim  # noqa: E402

RAW_SPAN = 0.128
RAW_STEPS = 7
TRIMMED_SPAN = 0.016
TRIMMED_STEPS = 5
END_SPAN = 0.096
END_STEPS = 5


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SystemExit(f"comparator bench: {missing} is not set")


def require(values, what):
    missing = sorted(name for name, value in values.items() if value is None)
    if missing:
        raise trim.TrimError(f"{what} ran off its bracket for {', '.join(missing)}")
    return values


def main():
    header, netlist, workdir, vdd = environment()
    comparators = trim.lane_comparators()
    names = [row["name"] for row in comparators]

    def offsets(rows, span, steps, tag):
        return trim.measure_offsets(workdir / tag, header, netlist, rows, vdd,
                                    span=span, steps=steps, tag=tag)

    # untrimmed, at the balance code
    raw = require(offsets([dict(row, code=trim.BALANCE_CODE) for row in comparators],
                          RAW_SPAN, RAW_STEPS, "raw"), "raw offset")

    # the sequencer's search, then the residual, measured again wide where it ran off the narrow bracket
    codes, stuck = trim.sequencer_search(workdir / "search", header, netlist, comparators, vdd)
    trimmed = offsets([dict(row, code=codes[row["name"]]) for row in comparators],
                      TRIMMED_SPAN, TRIMMED_STEPS, "trimmed")
    wide = [dict(row, code=codes[row["name"]]) for row in comparators if trimmed[row["name"]] is None]
    if wide:
        trimmed.update(offsets(wide, RAW_SPAN, RAW_STEPS + 1, "trimmed_wide"))
    require(trimmed, "trimmed offset")

    # both ends of the trim range, bracketed from the balance offset
    ends = [dict(row, name=f"{row['name']}/0", code=0, centre=raw[row["name"]] + END_SPAN)
            for row in comparators]
    ends += [dict(row, name=f"{row['name']}/{trim.CODES - 1}", code=trim.CODES - 1,
                  centre=raw[row["name"]] - END_SPAN) for row in comparators]
    end_offsets = offsets(ends, END_SPAN, END_STEPS, "ends")
    low = {name: end_offsets[f"{name}/0"] for name in names}
    high = {name: end_offsets[f"{name}/{trim.CODES - 1}"] for name in names}
    reaches = require({name: trim.reach(low[name], raw[name], high[name]) for name in names}, "trim reach")
    steps = {name: (low[name] - high[name]) / (trim.CODES - 1) for name in names}

    # decision at 2 mV about the trimmed threshold
    decision = trim.decision_times(workdir / "decision", header, netlist,
                                   [dict(row, code=codes[row["name"]], offset=trimmed[row["name"]])
                                    for row in comparators], vdd)
    rate = trim.analysis_rate((workdir / "decision" / "decision.log").read_text(), trim.deck_stop(7))

    # a 16-code trim step at the first voted decision, scaled by the steeper half of the range
    trials = dict(zip(names, trim.settle_steps(len(names))))
    slopes = {name: max((low[name] - raw[name]) / trim.BALANCE_CODE,
                        (raw[name] - high[name]) / (trim.CODES - 1 - trim.BALANCE_CODE)) for name in names}
    settle = trim.trim_settling(workdir / "settle", header, netlist,
                                [dict(row, start=trials[row["name"]][0], final=trials[row["name"]][1],
                                      step_v=slopes[row["name"]]) for row in comparators], vdd)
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
