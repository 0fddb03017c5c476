#!/usr/bin/env python3
"""Write benches/lane/capture_latency.txt, the routed clock latency of rx_core's capture registers
and the delay from the therm pins to them, from the flow's corner reports in build/flow."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import flow  # noqa: E402

REPORTS = ROOT / "build" / "flow" / "reports" / "asap7" / "rx_core" / "base"
TARGET = ROOT / "benches" / "lane" / "capture_latency.txt"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run whose routed design the reports are of")
    parser.add_argument("--reports", type=Path, default=REPORTS)
    parser.add_argument("--out", type=Path, default=TARGET)
    args = parser.parse_args(argv)
    try:
        text = flow.latency_table(flow.corner_latencies(args.reports), args.run)
    except flow.FlowError as error:
        raise SystemExit(f"capture_latency: {error}")
    args.out.write_text(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
