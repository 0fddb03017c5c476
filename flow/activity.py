#!/usr/bin/env python3
"""Switching activity of rx_core for the flow's power report: the model at tt brings the link up
from reset, and a microsecond of the run step is written as a VCD and turned into
rtl_activity(BIT) entries of transitions per clk_adc period and duty."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import flow, model  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
DUMP = ROOT / "flow" / "activity_dump.sv"
PERIOD_PS = 250.0


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: activity.py FOLDER")
    folder = Path(sys.argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("activity.vcd", "activity.tcl"):
        (folder / stale).unlink(missing_ok=True)

    target = folder / "rx_activity.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "rx_model", "-s", "activity_dump", "-o", str(target),
                            *model.sources(), str(DUMP)], capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(f"activity: iverilog failed\n{build.stdout}{build.stderr}")

    (folder / "scenario.txt").write_text(model.bringup_scenario(0.0).text())
    run = subprocess.run(["vvp", "-n", str(target), f"+params={PARAMS}", "+scenario=scenario.txt"],
                         capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    (folder / "activity.log").write_text(log)
    start = re.findall(r"^activity: window from (\d+) ps$", log, re.MULTILINE)
    end = re.findall(r"^activity: window to (\d+) ps$", log, re.MULTILINE)
    if run.returncode != 0 or len(start) != 1 or len(end) != 1:
        sys.exit(f"activity: the model run gave no window\n{log[-2000:]}")
    start, end = float(start[0]), float(end[0])

    try:
        activity = flow.vcd_activity(folder / "activity.vcd", start, end)
        (folder / "activity.tcl").write_text(flow.activity_tcl(activity, end - start, PERIOD_PS))
    except flow.FlowError as error:
        sys.exit(f"activity: {error}")
    print(f"activity: {len(activity)} bits from {start / 1e6:.3f} to {end / 1e6:.3f} us of the model run at tt")


if __name__ == "__main__":
    main()
