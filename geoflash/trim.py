"""Comparator offset trim: successive approximation, offset and decision time in ngspice."""

import os
import pathlib
import subprocess

import numpy as np

from geoflash import mismatch

MARKER = "trim_run_complete"
BITS = 6
CODES = 1 << BITS
MIDSCALE = CODES // 2
BANK_SIZE = 15

CLOCK_PERIOD = 250e-12
CLOCK_DELAY = 100e-12
CLOCK_EDGE = 20e-12
WARMUP_CYCLES = 1
# devices are silent in a transient, so once the warm-up cycle has set the comparator's
# history every later cycle repeats its decision exactly
DECISION_CYCLES = 1
SAMPLE_LEAD = 15e-12
# at 2 ps, 30 comparators at ff_cold stopped on a time step too small at their first
# decisions; 1.5 ps held over 40 cycles there
TIME_STEP_MAX = 1.5e-12
INPUT_EDGE = 10e-12
INPUT_SHIFT = 50e-12

SOURCE_OHMS = 300.0
SOURCE_FARADS = 2e-15
OUTPUT_WIRE_FARADS = 3e-15
CLOCK_WIRE_FARADS = 15e-15

OFFSET_SPAN = 0.256
OFFSET_STEPS = 10
OVERDRIVE = 0.002


class TrimError(RuntimeError):
    pass


def lane_comparators():
    """The 30 lane comparators, named as the lane names them."""
    rows = []
    for bank in ("a", "b"):
        for index in range(15):
            rows.append({"name": f"{bank}{index}", "select": f"xsa_{bank}.xc{index}",
                         "threshold_v": (index - 7) * 0.020})
    return rows


def code_bits(code):
    """Trim bits of a code, bit 0 first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"trim code {code!r} is not an integer in 0..{CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def sar_decide(trial, bit, output_high):
    """Keep or drop `bit` of a trial code after a decision at zero overdrive.

    A higher code lowers the threshold, so an output that reads high at zero overdrive
    means the trial code is already too high and the bit is dropped.
    """
    code_bits(trial)
    if not (trial >> bit) & 1:
        raise ValueError(f"trial code {trial} does not hold bit {bit}")
    return trial & ~(1 << bit) if output_high else trial


def bisect_decide(low, high, probe, output_high):
    """Narrow the bracket [low, high] around an offset after one decision at `probe`.

    The output reads high when the applied difference lies above the comparator's own
    threshold, so a high output puts the offset below the probe.
    """
    if not low <= probe <= high:
        raise ValueError(f"probe {probe} lies outside [{low}, {high}]")
    return (low, probe) if output_high else (probe, high)


def bracketed(limits, bracket):
    """Centre of a final bisection bracket, or None when it ends against a limit."""
    low, high = bracket
    if low <= limits[0] or high >= limits[1]:
        return None
    return (low + high) / 2


def majority(levels, vdd):
    """Decision of a comparator from its output sampled once a cycle."""
    values = np.asarray(levels, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise TrimError("no usable output samples")
    if values.size % 2 == 0:
        raise TrimError("an even number of samples can tie")
    return int(np.count_nonzero(values > vdd / 2)) * 2 > values.size


def worst(values):
    """Name and value of the largest magnitude in a mapping; a missing value is the worst."""
    if not values:
        raise ValueError("nothing to pick a worst from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            return name, None
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def reach(offset_low_code, offset_mid_code, offset_high_code):
    """Shorter side of the trim's reach about midscale from offsets at codes 0, 32 and 63."""
    values = (offset_low_code, offset_mid_code, offset_high_code)
    if any(value is None for value in values):
        return None
    return min(offset_low_code - offset_mid_code, offset_mid_code - offset_high_code)


def sample_times(cycles=DECISION_CYCLES, warmup=WARMUP_CYCLES):
    """Instants just before each evaluation edge, after the warm-up cycles."""
    return [CLOCK_DELAY + (warmup + k + 1) * CLOCK_PERIOD - SAMPLE_LEAD for k in range(cycles)]


def load_table(path, columns):
    """An ngspice wrdata table with the given number of columns."""
    path = pathlib.Path(path)
    if not path.exists():
        raise TrimError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TrimError(f"{path} does not parse: {error}") from error
    if table.shape[1] != columns or table.shape[0] < 2:
        raise TrimError(f"{path} holds {table.shape[1]} columns, not {columns}")
    if not np.all(np.isfinite(table)):
        raise TrimError(f"{path} holds values that are not numbers")
    return table


def read_outputs(path, count, times, vdd):
    """Decisions of `count` comparators from a wrdata file of their outp nodes."""
    table = load_table(path, 2 * count)
    time = table[:, 0]
    if times[-1] > time[-1]:
        raise TrimError(f"{path} ends at {time[-1]:.3e} s, before the last sample")
    return [majority(np.interp(times, time, table[:, 2 * column + 1]), vdd)
            for column in range(count)]


def crossings(time, values, level):
    """Times at which a waveform crosses `level`, with +1 for rising and -1 for falling."""
    above = values > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        found.append((time[index] + fraction * (time[index + 1] - time[index]),
                      1 if above[index + 1] else -1))
    return found


def decision_delays(time, clock, output, vdd, start):
    """Delay from each rising clock edge after `start` to the output edge it causes.

    The input alternates every cycle, so every evaluation must move the output; a cycle
    without an output edge raises.
    """
    edges = [when for when, sense in crossings(time, clock, vdd / 2) if sense > 0 and when >= start]
    moves = crossings(time, output, vdd / 2)
    if len(edges) < 2:
        raise TrimError("fewer than two clock edges to time decisions against")
    delays = []
    for this, following in zip(edges[:-1], edges[1:]):
        inside = [(when, sense) for when, sense in moves if this < when < following]
        if not inside:
            raise TrimError(f"no decision in the cycle at {this:.4e} s")
        delays.append((inside[0][0] - this, inside[0][1]))
    return delays


def check_log(text, name):
    if MARKER not in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise TrimError(f"{name} did not complete:\n{tail}")


def spiceinit(workdir):
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def deck_text(header, netlist, rows, cm, output, wire=1.0, cycles=None, clock_probe=False):
    """One deck with every comparator in `rows` on banks of 15 sharing a clock net.

    Each row holds the comparator's name, select, threshold_v, code and difference (the
    applied inp - inn less its threshold), and may hold a swing by which the difference
    alternates each cycle. Banks left short are filled with comparators at midscale and
    zero input, so every clock net carries 15 loads.
    """
    count = len(rows)
    banks = -(-count // BANK_SIZE)
    cycles = WARMUP_CYCLES + DECISION_CYCLES if cycles is None else cycles
    stop = CLOCK_DELAY + cycles * CLOCK_PERIOD + SAMPLE_LEAD
    lines = [f"trim run of {count} comparators", f".include {header}", f".include {netlist}",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", ""]

    # clock, a two-stage driver per bank
    lines += [f"vclk clksrc 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} "
              f"{CLOCK_PERIOD / 2 - CLOCK_EDGE:.4g} {CLOCK_PERIOD:.4g})",
              "rclk clksrc clkin 100"]
    for bank in range(banks):
        lines += [f"Nckm{bank}_p ckm{bank} clkin vdd vdd pmos_lvt l=20n nfin=8",
                  f"Nckm{bank}_n ckm{bank} clkin vss vss nmos_lvt l=20n nfin=6",
                  f"Nck{bank}_p ck{bank} ckm{bank} vdd vdd pmos_lvt l=20n nfin=24",
                  f"Nck{bank}_n ck{bank} ckm{bank} vss vss nmos_lvt l=20n nfin=16",
                  f"cck{bank} ck{bank} 0 {{{CLOCK_WIRE_FARADS * wire:.4g}*cspread}}"]
    lines.append("")

    # trim levels, one set per code in use
    slots = [dict(row) for row in rows]
    for _ in range(banks * BANK_SIZE - count):
        slots.append({"code": MIDSCALE, "threshold_v": 0.0, "difference": 0.0, "select": None})
    for code in sorted({slot["code"] for slot in slots}):
        for bit, level in enumerate(code_bits(code)):
            lines.append(f"vcode{code}_{bit} code{code}_{bit} 0 {'{vdd}' if level else '0'}")
    lines.append("")

    # comparators with their sources and loads
    shift = CLOCK_DELAY + CLOCK_PERIOD / 2 + INPUT_SHIFT
    alters = []
    for k, slot in enumerate(slots):
        threshold = slot["threshold_v"]
        applied = threshold + slot["difference"]
        swing = slot.get("swing", 0.0)
        references = {"rp": f"{cm + threshold / 2:.6f}", "rn": f"{cm - threshold / 2:.6f}"}
        if swing:
            first, second = applied + swing, applied - swing
            inputs = {pin: f"pulse({cm + sign * first / 2:.6f} {cm + sign * second / 2:.6f} "
                           f"{shift:.4g} {INPUT_EDGE:.4g} {INPUT_EDGE:.4g} "
                           f"{CLOCK_PERIOD - INPUT_EDGE:.4g} {2 * CLOCK_PERIOD:.4g})"
                      for pin, sign in (("ip", 1), ("in", -1))}
        else:
            inputs = {"ip": f"{cm + applied / 2:.6f}", "in": f"{cm - applied / 2:.6f}"}
        for pin, source in {**inputs, **references}.items():
            lines += [f"v{pin}{k} s{pin}{k} 0 {source}",
                      f"r{pin}{k} s{pin}{k} {pin}{k} {SOURCE_OHMS:g}",
                      f"c{pin}{k} {pin}{k} 0 {SOURCE_FARADS:.3g}"]
        trims = " ".join(f"code{slot['code']}_{bit}" for bit in range(BITS))
        lines += [f"xcmp{k} ip{k} in{k} rp{k} rn{k} ck{k // BANK_SIZE} {trims} op{k} on{k} vdd vss comparator",
                  f"cop{k} op{k} 0 {{{OUTPUT_WIRE_FARADS * wire:.4g}*cspread}}",
                  f"Nlogic{k}_p lg{k} op{k} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Nlogic{k}_n lg{k} op{k} vss vss nmos_lvt l=20n nfin=2"]
        if slot["select"] is not None:
            alters += mismatch.alter_lines(select={slot["select"]: f"xcmp{k}"})

    vectors = " ".join(f"v(op{k})" for k in range(count))
    if clock_probe:
        vectors += " " + " ".join(f"v(ck{bank})" for bank in range(banks))
    lines += ["", ".options klu", ".control", f"save {vectors}"] + alters + [
        f"tran 0.5p {stop:.4g} 0 {TIME_STEP_MAX:.3g}",
        f"wrdata {output} {vectors}",
        f"echo {MARKER}",
        ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(workdir, header, netlist, rows, cm, tag, wire=1.0, cycles=None, clock_probe=False):
    """Run one deck and return the path of its wrdata file."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    deck = workdir / f"{tag}.sp"
    data = workdir / f"{tag}.data"
    if data.exists():
        data.unlink()
    deck.write_text(deck_text(header, netlist, rows, cm, data.name, wire, cycles, clock_probe))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{tag}.log").write_text(log)
    if result.returncode != 0:
        raise TrimError(f"{deck.name} exited with {result.returncode}")
    check_log(log, deck.name)
    return data


def decide(workdir, header, netlist, rows, vdd, cm, tag, wire=1.0):
    """Decision of every row (True for outp high), by majority over several cycles."""
    data = simulate(workdir, header, netlist, rows, cm, tag, wire)
    return read_outputs(data, len(rows), sample_times(), vdd)


def search(workdir, header, netlist, comparators, vdd, cm=0.12, wire=1.0):
    """Trim code of every comparator, by successive approximation at its own threshold."""
    codes = {row["name"]: 0 for row in comparators}
    for bit in reversed(range(BITS)):
        rows = [dict(row, code=codes[row["name"]] | (1 << bit), difference=0.0) for row in comparators]
        outputs = decide(workdir, header, netlist, rows, vdd, cm, f"search_bit{bit}", wire)
        for row, high in zip(rows, outputs):
            codes[row["name"]] = sar_decide(row["code"], bit, high)
    return codes


def measure_offsets(workdir, header, netlist, comparators, vdd, cm=0.12, wire=1.0,
                    span=OFFSET_SPAN, steps=OFFSET_STEPS, tag="offset"):
    """Input-referred offset in volts of each comparator at its own code and threshold.

    Every row carries a `code` and may carry a `centre` (default 0). The offset is the
    applied difference, less the threshold, at which the output turns high, found by
    bisection over centre +- span. A result that ends against either end of its bracket
    is returned as None, because the true offset may lie outside.
    """
    limits = {row["name"]: (row.get("centre", 0.0) - span, row.get("centre", 0.0) + span)
              for row in comparators}
    brackets = dict(limits)
    for step in range(steps):
        rows = [dict(row, difference=sum(brackets[row["name"]]) / 2) for row in comparators]
        outputs = decide(workdir, header, netlist, rows, vdd, cm, f"{tag}_step{step}", wire)
        for row, high in zip(rows, outputs):
            brackets[row["name"]] = bisect_decide(*brackets[row["name"]], row["difference"], high)
    return {name: bracketed(limits[name], bracket) for name, bracket in brackets.items()}


def decision_times(workdir, header, netlist, comparators, vdd, cm=0.12, wire=1.0,
                   overdrive=OVERDRIVE, cycles=7):
    """Worst delay in seconds from the rising ck edge to the outp edge, per comparator.

    Every row carries its `code` and its measured `offset`; the input alternates between
    offset + overdrive and offset - overdrive about the threshold, so outp moves each cycle.
    """
    rows = [dict(row, difference=row["offset"], swing=overdrive) for row in comparators]
    data = simulate(workdir, header, netlist, rows, cm, "decision", wire, cycles, clock_probe=True)
    banks = -(-len(rows) // BANK_SIZE)
    table = load_table(data, 2 * (len(rows) + banks))
    time = table[:, 0]
    start = CLOCK_DELAY + 2 * CLOCK_PERIOD
    result = {}
    for k, row in enumerate(rows):
        clock = table[:, 2 * (len(rows) + k // BANK_SIZE) + 1]
        delays = decision_delays(time, clock, table[:, 2 * k + 1], vdd, start)
        if {sense for _, sense in delays} != {1, -1}:
            raise TrimError(f"{row['name']} did not move outp both ways")
        result[row["name"]] = max(delay for delay, _ in delays)
    return result
