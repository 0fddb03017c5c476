#!/usr/bin/env python3
"""Hold-node error against tap pair k in one sub_adc in cal, with PRBS7 data at its input."""

import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import mismatch, prbs, trim, wires  # noqa: E402

MARKER = "sub_adc_cal_done"
TAPS = (0, 7, 14)
PERIOD = 250e-12
UI = 125e-12
EDGE = 20e-12
SAMPLE_RISE = 175e-12
STOP = 4.0e-9
START = 0.6e-9
MIN_DECISIONS = 12
EARLY = 0.1
CM = 0.12
FULL = 0.075
BITS = 40
DATA_EDGE = 30e-12
TRIM_BITS = 6
COMPARATORS = 15
ABORTS = ("Timestep too small", "simulation(s) aborted", "Error:", "is not available")


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SystemExit(f"sub_adc_cal bench: {missing} is not set")


def rising_edges(time, values, level, start):
    """Times after `start` at which a waveform rises through `level`, interpolated."""
    above = values > level
    edges = []
    for index in np.flatnonzero(~above[:-1] & above[1:]):
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        when = time[index] + fraction * (time[index + 1] - time[index])
        if when >= start:
            edges.append(when)
    return np.array(edges)


def decision_errors(table, vdd, start=START, minimum=MIN_DECISIONS, fraction=0.5):
    """(holdp - holdn) - (refp_k - refn_k) where ckb rises through `fraction` of vdd after `start`.

    Columns: time, ckb, holdp, holdn, refp_k, refn_k.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 6 or table.shape[0] < 2:
        raise BenchError(f"the waves hold shape {table.shape}, not rows of 6 columns")
    if not np.all(np.isfinite(table)):
        raise BenchError("the waves hold values that are not numbers")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchError("the time column does not increase")
    edges = rising_edges(time, table[:, 1], fraction * vdd, start)
    if len(edges) < minimum:
        raise BenchError(f"{len(edges)} rising edges of ckb after {start:.3e} s, fewer than {minimum}")
    error = table[:, 2] - table[:, 3] - table[:, 4] + table[:, 5]
    return np.interp(edges, time, error)


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite errors to take the worst of")
    return float(np.max(np.abs(values)))


def load_waves(path):
    try:
        table = trim.load_table(path, 10)
    except trim.TrimError as error:
        raise BenchError(str(error)) from error
    # wrdata writes a time column ahead of every vector
    return np.column_stack([table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7], table[:, 9]])


def wrapped(words, count):
    return ["+ " + " ".join(words[first:first + count]) for first in range(0, len(words), count)]


def data_lines():
    """PRBS7 on both sides of the equaliser output, its load resistors and wire."""
    bits = prbs.prbs7(BITS)
    pairs = [(0.0, bits[0])]
    for index in range(1, BITS):
        if bits[index] != bits[index - 1]:
            edge = index * UI
            pairs += [(edge - DATA_EDGE / 2, bits[index - 1]), (edge + DATA_EDGE / 2, bits[index])]
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = [f"{when:.6e} {CM + sign * FULL * (2 * bit - 1):.6e}" for when, bit in pairs]
        lines.append(f"vdata{side} data{side} 0 pwl(")
        lines += wrapped(points, 6)
        lines[-1] += ")"
        lines.append(f"rdata{side} data{side} eq{side} {{220*rspread}}")
        lines.append(f"cdata{side} eq{side} 0 {{c_wire_ctle_out}}")
    return lines


def deck_text(header, netlist, tap):
    select = ["sel_on" if index == tap else "sel_off" for index in range(COMPARATORS)]
    trims = ["trim_hi" if bit == TRIM_BITS - 1 else "trim_lo"
             for _ in range(COMPARATORS) for bit in range(TRIM_BITS)]
    therms = [f"therm{index}" for index in range(COMPARATORS)]
    lines = [
        f"sub_adc in cal at tap pair {tap}",
        f".include {header}",
        f".include {netlist}",
        f".param wire={wires.setting():g}",
        f".include {ROOT / 'circuits/wires.sp'}",
        f".include {ROOT / 'circuits/sub_adc.sp'}",
        "",
        "* supply, cal, tap select and midscale trims",
        "vdd avdd 0 {vdd}",
        "vhigh high 0 {vdd}",
        "rcal high cal 1k",
        "rsel_on high sel_on 1k",
        "rsel_off sel_off 0 1k",
        "rtrim_hi high trim_hi 1k",
        "rtrim_lo trim_lo 0 1k",
        "rlock lock 0 1k",
        "",
        "* clock rails through the driver's 100 ohm, ckb low at the start so the comparators reset;",
        "* ck also carries the other sub-ADC's 15 comparator clocks",
        f"vckb ckb_src 0 pulse(0 {{vdd}} {SAMPLE_RISE:.4e} {EDGE:.4e} {EDGE:.4e} "
        f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        f"vck ck_src 0 pulse({{vdd}} 0 {SAMPLE_RISE:.4e} {EDGE:.4e} {EDGE:.4e} "
        f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        "rckb ckb_src ckb 100",
        "rck ck_src ck 100",
        "cckb ckb 0 {c_wire_clock}",
        "cck ck 0 {c_wire_clock+15f}",
        "",
        "* equaliser output, 220 ohm loads and the shared wire",
    ]
    lines += data_lines()
    lines += [
        "",
        "xsa eqp eqn ck ckb cal",
        *wrapped(select, 8),
        *wrapped(trims, TRIM_BITS * 2),
        *wrapped(therms, 8),
        "+ gate lock avdd 0 sub_adc",
        "",
        f".tran 1p {STOP:.4e} 0 1p",
        "* 1 Tohm on every node: at -40 C the comparator tails leak too little for the operating point",
        ".options method=gear rshunt=1e12",
        ".control",
    ]
    select_paths = {"xsa_a.xth": "xsa.xth"}
    select_paths.update({f"xsa_a.xc{index}": f"xsa.xc{index}" for index in range(COMPARATORS)})
    lines += mismatch.alter_lines(select=select_paths)
    lines += [
        "run",
        f"wrdata waves.txt v(ckb) v(xsa.holdp) v(xsa.holdn) v(xsa.refp{tap}) v(xsa.refn{tap})",
        f"echo {MARKER}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def spiceinit(workdir):
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def check_log(text, name):
    # ngspice reaches the end of its control block even after an aborted analysis
    if MARKER not in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{name} did not complete:\n{tail}")
    for sign in ABORTS:
        if sign in text:
            line = next(line for line in text.splitlines() if sign in line)
            raise BenchError(f"{name}: {line.strip()[-200:]}")


def simulate(workdir, header, netlist, tap):
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    deck = workdir / f"cal_k{tap}.sp"
    deck.write_text(deck_text(header, netlist, tap))
    (workdir / "waves.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    text = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{deck.name} exited {result.returncode}")
    check_log(text, deck.name)
    return load_waves(workdir / "waves.txt")


def main():
    header, netlist, workdir, vdd = environment()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    errors, early = {}, {}
    for tap in TAPS:
        table = simulate(workdir / f"k{tap}", header, netlist, tap)
        values = decision_errors(table, vdd)
        errors[tap] = worst(values)
        # the same error where ckb starts to rise, ahead of the evaluation kick
        early[tap] = worst(decision_errors(table, vdd, fraction=EARLY))
        rows = "\n".join(f"{value * 1e3:.4f}" for value in values)
        (workdir / f"errors_k{tap}_mv.txt").write_text(rows + "\n")
        print(f"decisions_k{tap} = {len(values)}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for tap in TAPS:
        print(f"cal_error_k{tap}_mv = {errors[tap] * 1e3:.4f}")
    print(f"cal_error_mv = {max(errors.values()) * 1e3:.4f}")
    print(f"cal_error_early_mv = {max(early.values()) * 1e3:.4f}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as failure:
        print(f"sub_adc_cal bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
