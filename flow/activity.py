#!/usr/bin/env python3
"""Switching activity of the routed rx_core for the flow's power report, from a gate-level run of
the model that must decide and steer exactly as the same run around the RTL."""

import argparse
import dataclasses
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import flow, model  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
DUMP = ROOT / "flow" / "activity_dump.sv"
NETLIST = ROOT / "build" / "flow" / "results" / "asap7" / "rx_core" / "base" / "6_final.v"
CELL_MODELS = ("AO", "INVBUF", "OA", "SEQ", "SIMPLE")
WORD_PS = 2000
SETTLE_WORDS = 16
WINDOW_WORDS = 256
TRACED = ("pi_load", "clock_code")


def cell_sources():
    home = os.environ.get("FLOW_HOME")
    if not home:
        sys.exit("activity: FLOW_HOME is not set, so the platform's cell models cannot be found")
    folder = Path(home) / "platforms" / "asap7" / "verilog" / "stdcell"
    sources = []
    for group in CELL_MODELS:
        found = sorted(folder.glob(f"asap7sc7p5t_{group}_RVT_TT_*.v"))
        if len(found) != 1:
            sys.exit(f"activity: {len(found)} RVT models of the {group} cells in {folder}")
        sources += found
    return sources


def compile_model(target, design, defines=(), tops=("rx_model",)):
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", *(f"-D{name}" for name in defines)]
    for top in tops:
        command += ["-s", top]
    command += ["-o", str(target), *map(str, design), *(str(ROOT / "model" / name) for name in model.MODEL_SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    # Icarus leaves out the cells' specify blocks, which it reports line by line
    messages = [line for line in (result.stdout + result.stderr).splitlines() if "sorry: ifnone" not in line]
    if result.returncode != 0 or not target.exists():
        sys.exit("activity: iverilog failed\n" + "\n".join(messages[-30:]))


def traced_events(path, end_ps):
    try:
        events, failures = model.read_events(path)
    except (OSError, model.ModelError) as error:
        sys.exit(f"activity: {error}")
    if failures:
        sys.exit(f"activity: {path} holds assertion failures")
    return [(round(e.time * 1e12), e.name, e.value) for e in events if e.name in TRACED and e.time * 1e12 < end_ps]


def main():
    parser = argparse.ArgumentParser(description="gate-level activity of the routed rx_core")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="the RTL that the netlist was built from")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("activity.vcd", "summary.txt"):
        (folder / stale).unlink(missing_ok=True)
    netlist = arguments.netlist.resolve()
    if not netlist.exists():
        sys.exit(f"activity: no netlist at {netlist}")
    rtl = sorted(arguments.rtl.resolve().glob("*.sv"))
    if not rtl:
        sys.exit(f"activity: no RTL in {arguments.rtl}")

    # bring-up around the RTL, which places the window
    reference = folder / "rtl"
    reference.mkdir(exist_ok=True)
    compile_model(reference / "rx_model.vvp", rtl)
    scenario = dataclasses.replace(model.bringup_scenario(0.0), instants=True,
                                   stop_after=(model.RUN_STATE, SETTLE_WORDS + WINDOW_WORDS + 4))
    try:
        result = model.run(reference, PARAMS, scenario, name="run", simulator="icarus")
    except model.ModelError as error:
        sys.exit(f"activity: the RTL run failed: {error}")
    entered = result.times("state", model.RUN_STATE)
    if not entered:
        sys.exit("activity: the RTL run never reached the run step")
    start = round(entered[0] * 1e12) + SETTLE_WORDS * WORD_PS
    end = start + WINDOW_WORDS * WORD_PS
    if round(result.end * 1e12) < end:
        sys.exit("activity: the RTL run ends before the window does")

    # gate-level run on the same stimulus
    gates = folder / "gates"
    gates.mkdir(exist_ok=True)
    try:
        cells = flow.lvt_cells(cell_sources(), gates / "cells_lvt.v")
    except flow.FlowError as error:
        sys.exit(f"activity: {error}")
    compile_model(gates / "rx_gates.vvp", [gates / "cells_lvt.v", netlist, DUMP], defines=("GATE_LEVEL",),
                  tops=("rx_model", "activity_dump"))
    gate_scenario = dataclasses.replace(scenario, stop_after=None, stop=(end + WORD_PS) * 1e-12)
    (gates / "scenario.txt").write_text(gate_scenario.text())
    command = ["vvp", "-n", str(gates / "rx_gates.vvp"), f"+params={PARAMS}", "+scenario=scenario.txt",
               f"+window_start={start}", f"+window_end={end}"]
    began = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=gates)
    log = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - began
    cpu = usage.ru_utime + usage.ru_stime
    (gates / "gates.log").write_text(log)
    if os.waitstatus_to_exitcode(status) != 0 or f"activity: window to {end} ps" not in log:
        sys.exit("activity: the gate-level run gave no window\n" + "\n".join(log.splitlines()[-10:]))

    # the gate-level run must decide and steer as the RTL does
    try:
        words = flow.word_trace(reference / "run" / "words.txt", end)
        difference = flow.first_difference(words, flow.word_trace(gates / "words.txt", end), "word")
    except flow.FlowError as error:
        sys.exit(f"activity: {error}")
    loads = traced_events(reference / "run" / "events.txt", end)
    difference = difference or flow.first_difference(loads, traced_events(gates / "events.txt", end),
                                                     "interpolator event")
    if difference:
        sys.exit(f"activity: {difference}")
    if not (gates / "activity.vcd").exists():
        sys.exit("activity: the gate-level run wrote no VCD")

    lines = [
        f"activity: {cells} cell models bound to the LVT names, netlist {netlist}",
        f"activity: {len(words)} words and {len(loads)} interpolator events match the RTL run from reset "
        f"to {end / 1e6:.3f} us",
        f"activity: window of {WINDOW_WORDS} words from {start / 1e6:.3f} to {end / 1e6:.3f} us, "
        f"{SETTLE_WORDS} words into the run step",
        f"activity: gate-level run {cpu:.1f} CPU s and {wall:.1f} s wall, RTL run {result.cpu_seconds:.1f} CPU s",
    ]
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    os.replace(gates / "activity.vcd", folder / "activity.vcd")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
