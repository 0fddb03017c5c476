#!/usr/bin/env python3
"""Reset test of rx_core in Icarus: prints unknown_outputs = N."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MARKER = "reset test complete"


def main():
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        sys.exit("logic: no sources in rtl/")
    bench = ROOT / "tests" / "rtl" / "reset_tb.sv"

    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic-")
    target = Path(folder) / "reset_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(target), *sources, str(bench)],
        capture_output=True, text=True,
    )
    if build.returncode != 0:
        sys.exit(f"logic: iverilog failed\n{build.stdout}{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    found = re.findall(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    if run.returncode != 0 or MARKER not in output or len(found) != 1:
        sys.exit(f"logic: reset test did not complete\n{output}")

    for line in output.splitlines():
        if line.startswith("unknown output "):
            print(line)
    print(f"unknown_outputs = {found[0]}")


if __name__ == "__main__":
    main()
