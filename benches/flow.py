#!/usr/bin/env python3
"""Flow bench: rx_core through the stock OpenROAD flow (make flow), and its figures read from the
flow's own logs and reports. The power figure takes the activity of every net from a gate-level
run of the routed netlist."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import flow  # noqa: E402

WORK = ROOT / "build" / "flow"
LOGS = WORK / "logs" / "asap7" / "rx_core" / "base"
REPORTS = WORK / "reports" / "asap7" / "rx_core" / "base"
LATENCY = ROOT / "benches" / "lane" / "capture_latency.txt"


def main():
    run = subprocess.run(["make", "flow"], cwd=ROOT)
    if run.returncode != 0:
        sys.exit(f"flow: make flow failed with exit code {run.returncode}")
    try:
        violations = flow.route_violations(LOGS / "5_2_route.log")
        slacks = flow.corner_slacks(REPORTS)
        electrical = flow.corner_violations(REPORTS)
        halves = flow.corner_half_periods(REPORTS)
        half_count, half_corner = flow.half_period_count(halves)
        power = flow.total_power_mw(REPORTS / "power_typical.rpt")
        simulated, clocked, nets = flow.net_coverage(REPORTS / "power_typical.rpt")
        latencies = flow.corner_latencies(REPORTS)
        drift, where = flow.latency_drift(flow.read_latency_table(LATENCY), latencies)
    except flow.FlowError as error:
        sys.exit(f"flow: {error}")
    summary = WORK / "activity" / "summary.txt"
    if not summary.exists():
        sys.exit(f"flow: {summary} is missing")
    print(summary.read_text(), end="")
    print(f"power activity: gate-level run at tt on {simulated} of {nets} nets, the clk_adc tree's {clocked} "
          f"from the clock")
    print(f"route_violations = {violations}")
    for corner in flow.CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
        slew, capacitance = electrical[corner]
        print(f"max_slew_violations_{corner} = {slew}")
        print(f"max_capacitance_violations_{corner} = {capacitance}")
    for corner in flow.CORNERS:
        pairs, inputs = halves[corner]
        for start, end, slack in pairs:
            print(f"half-period path at {corner}: {start} -> {end}, setup slack {slack * 1e3:.2f} ps")
        print(f"half-period inputs at {corner}: {inputs} comparator outputs, timed against the capture bench's windows")
    print(f"most half-period paths at {half_corner}")
    print(f"half_period_paths = {half_count}")
    print(f"power_mw = {power:.4f}")
    for corner in flow.LATENCY_CORNERS:
        for side in flow.SUB_ADCS:
            clock_min, clock_max, data_min, data_max = latencies[corner][side]
            print(f"capture {side} at {corner}: clock {clock_min:.2f} to {clock_max:.2f} ps, "
                  f"therm pin to D {data_min:.2f} to {data_max:.2f} ps")
    print(f"the lane's {LATENCY.relative_to(ROOT)} differs most at {where}")
    print(f"capture_latency_drift_ps = {drift:.2f}")


if __name__ == "__main__":
    main()
