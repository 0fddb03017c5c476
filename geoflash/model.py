"""Real-number model around rx_core: block parameters, build, runs and the model's figures."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.stats import norm

from geoflash import cosim, margin, prbs

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
# packages first, so that every simulator sees them before their users
MODEL_SOURCES = ("model_params.sv", "transmitter.sv", "front_end.sv", "sampling_clock.sv", "rx_model.sv")

CODES = 128
COMPARATORS = 15
WORD_BITS = 16
WORD_TIME = 16 * 125e-12
RESET_RELEASE = 500e-12
MARKER = "model: run complete"
SIMULATORS = ("verilator", "icarus")

SCALARS = ("ui", "tx_start", "dc", "noise", "jitter")
ORDER = ("ui", "tx_start", "pulse_tau", "pulse_h", "dc", "clip_in", "clip_out", "delay_a", "delay_b",
         "offset_a", "offset_b", "ladder_a", "ladder_b", "noise", "jitter")
KEYS = ("corner",) + ORDER
MAX_PULSE = 8192
MAX_CLIP = 1024


class ModelError(RuntimeError):
    pass


class LinkDown(ModelError):
    """A run that completed, but whose link did not come up (or back) in its window.

    The design failed, not the bench: a bench reports it as a failed figure, not a crash.
    """


def _array(params, name, shape=None):
    try:
        value = np.asarray(params[name], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is not numeric") from None
    if shape is not None and value.shape != shape:
        raise ModelError(f"parameter {name} has shape {value.shape}, expected {shape}")
    if not np.all(np.isfinite(value)):
        raise ModelError(f"parameter {name} is not finite")
    return value


def check_params(params):
    """Validated copy of a parameter dict (arrays as numpy); raises ModelError naming the parameter."""
    if not isinstance(params, dict):
        raise ModelError("parameters must be a dict")
    missing = [key for key in KEYS if key not in params]
    extra = sorted(set(params) - set(KEYS))
    if missing:
        raise ModelError(f"parameter {missing[0]} is missing")
    if extra:
        raise ModelError(f"parameter {extra[0]} is not a model parameter")

    corner = params["corner"]
    if not isinstance(corner, str) or not re.fullmatch(r"[A-Za-z0-9_]{1,31}", corner):
        raise ModelError(f"parameter corner must be a short name, not {corner!r}")
    checked = {"corner": corner}
    for name in SCALARS:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ModelError(f"parameter {name} is not a number")
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite")
        checked[name] = float(value)
    if checked["ui"] <= 0:
        raise ModelError("parameter ui must be positive")
    for name in ("noise", "jitter"):
        if checked[name] < 0:
            raise ModelError(f"parameter {name} must not be negative")

    tau = _array(params, "pulse_tau")
    h = _array(params, "pulse_h")
    if tau.ndim != 1 or not 2 <= tau.size <= MAX_PULSE:
        raise ModelError(f"parameter pulse_tau must hold 2 to {MAX_PULSE} values")
    if h.shape != tau.shape:
        raise ModelError(f"parameter pulse_h holds {h.size} values, pulse_tau {tau.size}")
    step = np.diff(tau)
    if not np.all(step > 0) or np.max(np.abs(step - step.mean())) > 1e-3 * step.mean():
        raise ModelError("parameter pulse_tau is not a rising uniform grid")

    clip_in = _array(params, "clip_in")
    clip_out = _array(params, "clip_out")
    if clip_in.ndim != 1 or not 2 <= clip_in.size <= MAX_CLIP:
        raise ModelError(f"parameter clip_in must hold 2 to {MAX_CLIP} values")
    if clip_out.shape != clip_in.shape:
        raise ModelError(f"parameter clip_out holds {clip_out.size} values, clip_in {clip_in.size}")
    if not np.all(np.diff(clip_in) > 0):
        raise ModelError("parameter clip_in does not rise")
    if not np.all(np.diff(clip_out) > 0):
        raise ModelError("parameter clip_out does not rise")

    period = 2 * checked["ui"]
    for name in ("delay_a", "delay_b"):
        delays = _array(params, name, (CODES,))
        # a jump of half a period means the table was folded back into one period
        if np.max(np.abs(np.diff(delays))) > period / 2:
            raise ModelError(f"parameter {name} jumps by more than half a period between codes")
        checked[name] = delays
    for name in ("offset_a", "offset_b"):
        checked[name] = _array(params, name, (COMPARATORS, 3))
    for name in ("ladder_a", "ladder_b"):
        checked[name] = _array(params, name, (COMPARATORS,))
    checked.update(pulse_tau=tau, pulse_h=h, clip_in=clip_in, clip_out=clip_out)
    return checked


def write_params(path, params, title=None):
    """Write the parameter file that the model reads at time zero; returns its path.

    The first line is a comment (`title`, or the corner); then one entry a line, name, count
    and values in SI units, and a closing `end`.
    """
    checked = check_params(params)
    title = title or f"geoflash model parameters, corner {checked['corner']}"
    if "\n" in title or len(title) > 200:
        raise ModelError("the title must be one line of at most 200 characters")
    lines = [f"# {title}", f"corner {checked['corner']}"]
    for name in ORDER:
        values = np.atleast_1d(np.asarray(checked[name], dtype=float)).ravel()
        lines.append(f"{name} {values.size} " + " ".join(f"{v:.12g}" for v in values))
    lines.append("end")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def generate_params(target, params, title, check=False):
    """Write a generated parameter file, or with `check` raise ModelError if the committed one
    differs from what would be written."""
    target = Path(target)
    if not check:
        return write_params(target, params, title)
    with tempfile.TemporaryDirectory() as folder:
        fresh = write_params(Path(folder) / target.name, params, title)
        if not target.exists() or fresh.read_text() != target.read_text():
            raise ModelError(f"{target.name} is out of date")
    return target


def params_tool(target, make, title, description, argv=None):
    """Command line of a parameter generator: write `target` from make(), or with --check exit
    non-zero if the committed file is out of date."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--check", action="store_true", help="fail if the committed file differs")
    args = parser.parse_args(argv)
    try:
        generate_params(target, make(), title, check=args.check)
    except ModelError as error:
        raise SystemExit(str(error))
    if not args.check:
        print(f"wrote {target}")


def read_params(path):
    """Parameter dict from a file of write_params; raises ModelError on a missing or garbled file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read model parameters {path}: {error.strerror}") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ModelError(f"{path} does not start with a # line")
    tokens = " ".join(lines[1:]).split()
    position = 0

    def take(what):
        nonlocal position
        if position >= len(tokens):
            raise ModelError(f"parameter {what} is missing")
        position += 1
        return tokens[position - 1]

    if take("corner") != "corner":
        raise ModelError(f"found {tokens[0]} where corner was expected")
    params = {"corner": take("corner")}
    shapes = {"offset_a": (COMPARATORS, 3), "offset_b": (COMPARATORS, 3)}
    for name in ORDER:
        found = take(name)
        if found != name:
            raise ModelError(f"found {found} where {name} was expected")
        try:
            count = int(take(name))
        except ValueError:
            raise ModelError(f"parameter {name} has no count") from None
        if count < 1:
            raise ModelError(f"parameter {name} holds no values")
        values = []
        for index in range(count):
            try:
                values.append(float(take(name)))
            except ValueError:
                raise ModelError(f"value {index} of {name} is garbled") from None
        array = np.array(values)
        if name in SCALARS:
            if count != 1:
                raise ModelError(f"parameter {name} holds {count} values, expected 1")
            params[name] = float(array[0])
        elif name in shapes:
            if count != 45:
                raise ModelError(f"parameter {name} holds {count} values, expected 45")
            params[name] = array.reshape(shapes[name])
        else:
            params[name] = array
    if take("end") != "end":
        raise ModelError(f"found {tokens[position - 1]} where end was expected")
    if position != len(tokens):
        raise ModelError(f"extra entry {tokens[position]} after end")
    return check_params(params)


def sources():
    return sorted(str(p) for p in RTL.glob("*.sv")) + [str(MODEL / name) for name in MODEL_SOURCES]


def _simulator(simulator):
    simulator = simulator or SIMULATORS[0]
    if simulator not in SIMULATORS:
        raise ModelError(f"unknown simulator {simulator!r}, expected one of {', '.join(SIMULATORS)}")
    return simulator


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build(workdir, simulator=None):
    """Compile rx_core and model/ once in workdir; returns the path of the executable or .vvp file.

    Verilator builds a binary with --binary --timing on one job, Icarus a .vvp file.
    """
    simulator = _simulator(simulator)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    start = _cpu()
    if simulator == "verilator":
        tool = shutil.which("verilator")
        if tool is None:
            raise ModelError("verilator is not on PATH")
        target = workdir / "obj_dir" / "rx_model"
        command = [tool, "--binary", "--timing", "--top-module", "rx_model", "--Mdir", str(workdir / "obj_dir"),
                   "-o", "rx_model", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "-Wno-MULTIDRIVEN", "-Wno-ZERODLY", *sources()]
    else:
        tool = shutil.which("iverilog")
        if tool is None:
            raise ModelError("iverilog is not on PATH")
        target = workdir / "rx_model.vvp"
        command = [tool, "-g2012", "-s", "rx_model", "-o", str(target), *sources()]
    if target.exists():
        target.unlink()
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    if result.returncode != 0 or not target.exists():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-30:])
        raise ModelError(f"{simulator} build failed:\n{tail}")
    build.cpu_seconds = _cpu() - start
    return target


@dataclass
class Scenario:
    """One model run. Times are in seconds from time zero; reset is released at 0.5 ns.

    preload: register writes (addr, value) applied as the clk_word domain leaves reset, as the
    co-simulation wrapper does. writes: (time, addr, value) through the register port at the next clk_word.
    idles: (start, length). idle_states: (state, words, length), idle asserted `words` after the
    first entry into that sequencer step, in list order. offsets: (side, index, volts), the
    comparator's offset at trim code 32, its curve kept in slope. phases: (time, code), an
    open-loop interpolator code used from that time on in place of rx_core's. stop_after:
    (state, words), an earlier end that many words into that step once every idle of
    idle_states is over; `stop` stays the latest end. instants: events pi_code, pi_load and
    clock_code at each change of the code in the register, in the interpolator registers and in
    the clock.
    """

    stop: float
    ppm: float = 0.0
    noise_seed: int = 1
    jitter_seed: int = 2
    noise: bool = True
    jitter: bool = True
    preload: list = field(default_factory=list)
    writes: list = field(default_factory=list)
    idles: list = field(default_factory=list)
    idle_states: list = field(default_factory=list)
    offsets: list = field(default_factory=list)
    phases: list = field(default_factory=list)
    trace_every: int = 1
    stop_after: tuple = None
    instants: bool = False

    def text(self, preload_name="codes.txt"):
        ps = 1e12
        if not self.stop > RESET_RELEASE:
            raise ModelError("the scenario must stop after the release of reset")
        lines = [f"ppm {self.ppm:.9g}", f"seeds {int(self.noise_seed)} {int(self.jitter_seed)}",
                 f"noise {int(bool(self.noise))}", f"jitter {int(bool(self.jitter))}",
                 f"trace {int(self.trace_every)}"]
        if self.instants:
            lines.append("instants 1")
        if self.preload:
            lines.append(f"preload {preload_name}")
        for time, addr, value in self.writes:
            lines.append(f"write {time * ps:.6f} {addr:02x} {value:04x}")
        for start, length in self.idles:
            lines.append(f"idle {start * ps:.6f} {length * ps:.6f}")
        for state, words, length in self.idle_states:
            lines.append(f"idle_state {int(state)} {int(words)} {length * ps:.6f}")
        for side, index, volts in self.offsets:
            if side not in ("a", "b") or not 0 <= index < COMPARATORS:
                raise ModelError(f"bad offset override {side!r} {index!r}")
            lines.append(f"offset {side} {int(index)} {volts:.9g}")
        for time, code in self.phases:
            if not 0 <= code < CODES:
                raise ModelError(f"interpolator code {code} is outside 0..{CODES - 1}")
            lines.append(f"phase {time * ps:.6f} {int(code)}")
        if self.stop_after is not None:
            state, words = self.stop_after
            lines.append(f"stop_after {int(state)} {int(words)}")
        lines.append(f"stop {self.stop * ps:.6f}")
        lines.append("end")
        return "\n".join(lines) + "\n"


@dataclass
class Event:
    time: float
    name: str
    value: int


@dataclass
class Result:
    """Parsed outputs of one run: words (geoflash.cosim.Word), events, trace rows, final registers."""

    folder: Path
    scenario: Scenario
    words: list
    events: list
    trace: np.ndarray
    registers: dict
    failures: list
    cpu_seconds: float
    log: str
    end: float

    def times(self, name, value=None):
        return [e.time for e in self.events if e.name == name and (value is None or e.value == value)]


def read_events(path):
    """Events and assertion failures of a run: (events, failures)."""
    events, failures = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "E" and len(fields) == 4:
                events.append(Event(int(fields[1]) * 1e-12, fields[2], int(fields[3])))
                continue
            if fields[0] == "A" and len(fields) >= 4:
                failures.append((int(fields[1]) * 1e-12, fields[2], " ".join(fields[3:])))
                continue
        except ValueError:
            pass
        raise ModelError(f"{path} line {number} is garbled: {line!r}")
    return events, failures


BANK_FIELDS = ("wpre", "w1", "w2", "w3", "dfe", "dc", "level")
TRACE_BANKS = tuple(f"{name}_{side}" for side in ("a", "b") for name in BANK_FIELDS)
TRACE_TRIMS = tuple(f"trim_{side}{i}" for side in ("a", "b") for i in range(COMPARATORS))
TRACE_COLUMNS = ("time", "state", "pi_code", "phase", "frequency") + TRACE_BANKS + TRACE_TRIMS


def read_trace(path):
    """Trace rows as an integer array, one column a name of TRACE_COLUMNS; a row of the wrong
    length, a trim outside 0..63 or a field that is not an integer raises ModelError."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != len(TRACE_COLUMNS) + 1 or fields[0] != "T":
            raise ModelError(f"{path} line {number} is garbled: {line!r}")
        try:
            row = [int(v) for v in fields[1:]]
        except ValueError:
            raise ModelError(f"{path} line {number} is garbled: {line!r}") from None
        if not all(0 <= code <= 63 for code in row[-len(TRACE_TRIMS):]):
            raise ModelError(f"{path} line {number} holds a trim outside 0..63: {line!r}")
        rows.append(row)
    return np.array(rows, dtype=np.int64).reshape(-1, len(TRACE_COLUMNS))


REGISTER_COUNTS = {"trims_a": 15, "trims_b": 15, "bank_a": 7, "bank_b": 7, "pi_code": 1, "phase": 1,
                   "frequency": 1, "trim_fail_a": 1, "trim_fail_b": 1, "step_timeouts": 1, "state": 1,
                   "check_errors": 1, "link_up": 1, "words": 1, "failures": 1}


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def decode_bank(raw):
    """Bank registers (wpre, w1, w2, w3, dfe, dc, level) as signed weights and an unsigned level."""
    widths = (7, 7, 7, 7, 8, 8, 0)
    return {n: (signed(v, w) if w else int(v)) for n, v, w in zip(BANK_FIELDS, raw, widths)}


def read_registers(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        name = fields[0]
        if name not in REGISTER_COUNTS or name in found or len(fields) - 1 != REGISTER_COUNTS[name]:
            raise ModelError(f"{path}: garbled line {line!r}")
        try:
            values = [int(v) for v in fields[1:]]
        except ValueError:
            raise ModelError(f"{path}: garbled line {line!r}") from None
        found[name] = values if len(values) > 1 else values[0]
    missing = set(REGISTER_COUNTS) - set(found)
    if missing:
        raise ModelError(f"{path} has no {sorted(missing)[0]}")
    found["bank_a"] = decode_bank(found["bank_a"])
    found["bank_b"] = decode_bank(found["bank_b"])
    return found


def run(workdir, params_path, scenario, name="run", simulator=None, strict=True):
    """Run the model built by build(workdir) on one scenario in workdir/name; returns a Result.

    A missing marker, a $fatal, a crash or (with strict) an assertion failure raises ModelError.
    """
    simulator = _simulator(simulator)
    workdir = Path(workdir).resolve()
    executable = workdir / ("obj_dir/rx_model" if simulator == "verilator" else "rx_model.vvp")
    if not executable.exists():
        raise ModelError(f"no model build in {workdir}")
    params_path = Path(params_path).resolve()
    if not params_path.exists():
        raise ModelError(f"no model parameters at {params_path}")
    folder = workdir / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "scenario.txt").write_text(scenario.text())
    if scenario.preload:
        (folder / "codes.txt").write_text("".join(f"{a:02x} {v:04x}\n" for a, v in scenario.preload))

    plusargs = [f"+params={params_path}", "+scenario=scenario.txt"]
    command = [str(executable), *plusargs] if simulator == "verilator" else ["vvp", "-n", str(executable), *plusargs]
    # wait4 gives this child's own CPU, so runs side by side in threads keep their figures apart
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder)
    log = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu_seconds = usage.ru_utime + usage.ru_stime
    (folder / "model.log").write_text(log)
    for line in log.splitlines():
        if "FATAL" in line.upper() or "%Error" in line:
            raise ModelError(f"model stopped: {line.strip()}")
    if process.returncode != 0 or MARKER not in log:
        tail = "\n".join(log.splitlines()[-10:])
        raise ModelError(f"model run {name} did not complete (exit {process.returncode}):\n{tail}")

    try:
        words = cosim.read_words(folder / "words.txt")
    except ValueError as error:
        if "holds no words" not in str(error):
            raise ModelError(f"words of {name}: {error}") from None
        words = []
    events, failures = read_events(folder / "events.txt")
    reported = re.search(r"model: assertion failures = (\d+)", log)
    if reported is None or int(reported.group(1)) != len(failures):
        raise ModelError(f"model run {name}: the assertion count and the event file disagree")
    end = re.search(r"model: run complete at (\d+) ps", log)
    outcome = Result(folder, scenario, words, events, read_trace(folder / "trace.txt"),
                     read_registers(folder / "registers.txt"), failures, cpu_seconds, log,
                     int(end.group(1)) * 1e-12)
    if strict and failures:
        time, check, message = failures[0]
        raise ModelError(f"model run {name}: {len(failures)} assertion failures, first at "
                         f"{time * 1e6:.4f} us: {check}: {message}")
    return outcome


# figures

PATTERN = np.array(prbs.prbs7(margin.PERIOD))
Q_1E12 = float(norm.isf(1e-12))
# words of one run are one interpolated word period apart, 2 ns give or take the code steps
WORD_GAP = 1.5 * WORD_TIME
ALIGN_WORDS = 256


def segments(words, start=0.0, end=math.inf):
    """Runs of consecutive words logged from `start` up to `end` (s), split where words are missing."""
    groups = []
    for word in words:
        if not start <= word.time <= end:
            continue
        if groups and word.time - groups[-1][-1].time < WORD_GAP:
            groups[-1].append(word)
        else:
            groups.append([word])
    return groups


def word_errors(group):
    """Wrong bits in each word of a run against PRBS7, aligned once on the run's last words."""
    if not group:
        raise ModelError("no words to check")
    received = np.array([bit for word in group for bit in word.bits()])
    tail = received[-ALIGN_WORDS * WORD_BITS:]
    offset = margin.align(PATTERN, tail)
    # the tail starts tail_start bits into the run, so shift the offset back to the run's start
    tail_start = received.size - tail.size
    expected = PATTERN[(np.arange(received.size) - tail_start + offset) % margin.PERIOD]
    return (received != expected).reshape(-1, WORD_BITS).sum(axis=1)


def clean_start(group, minimum_words):
    """Index of the first word of the error-free run that ends the group; raises if it is short."""
    wrong = word_errors(group)
    bad = np.flatnonzero(wrong)
    first = int(bad[-1]) + 1 if bad.size else 0
    if len(group) - first < minimum_words:
        raise LinkDown(f"the words end with {len(group) - first} error-free words, "
                       f"fewer than the {minimum_words} the window needs")
    return first


def _window_end(result, after):
    rises = [t for t in result.times("idle", 1) if t > after]
    return min(rises) if rises else result.end


def bringup_us(result, minimum_words=500):
    """Bring-up time in us, from the release of rst_n to error-free words that last.

    The check window runs from reset to the first rise of idle, or to the end of the run. The
    time is taken to the later of two instants: the logging of the first word of the
    error-free run (against the sent PRBS7, aligned once) that reaches the end of the window,
    and the last rise of link_up before that end. link_up must still be set at the end of the
    window, and trim_fail and timeout must never have been set; otherwise, or when fewer than
    `minimum_words` error-free words end the window, LinkDown is raised.
    """
    end = _window_end(result, 0.0)
    for name in ("trim_fail", "timeout"):
        raised = [t for t in result.times(name, 1) if t <= end]
        if raised:
            raise LinkDown(f"bring-up set {name} at {raised[0] * 1e6:.3f} us")
    rises = [t for t in result.times("link_up", 1) if t <= end]
    falls = [t for t in result.times("link_up", 0) if t <= end]
    if not rises or (falls and falls[-1] > rises[-1]):
        raise LinkDown("link_up is not set at the end of the bring-up window")
    groups = segments(result.words, 0.0, end)
    if not groups or end - groups[-1][-1].time > WORD_GAP:
        raise LinkDown("no words reach the end of the bring-up window")
    group = groups[-1]
    start = group[clean_start(group, minimum_words)].time
    return (max(start, rises[-1]) - RESET_RELEASE) * 1e6


def wake_us(result, index, minimum_words=250):
    """Wake time in us after the index-th fall of idle (0 first).

    From the fall of the idle input to the logging of the first word of the error-free run
    (against the sent PRBS7, aligned once) that lasts to the end of that wake's window, which is
    the next rise of idle or the end of the run. Raises LinkDown when the window ends in errors
    or holds fewer than `minimum_words` error-free words, and ModelError when there is no such
    wake.
    """
    falls = sorted(result.times("idle", 0))
    if not 0 <= index < len(falls):
        raise ModelError(f"the run has {len(falls)} wakes, no wake {index}")
    fall = falls[index]
    end = _window_end(result, fall)
    groups = segments(result.words, fall, end)
    if len(groups) != 1:
        raise LinkDown(f"the words after wake {index} are not one run ({len(groups)} runs)")
    group = groups[0]
    if end - group[-1].time > WORD_GAP:
        raise LinkDown(f"the words after wake {index} stop before the end of its window")
    return (group[clean_start(group, minimum_words)].time - fall) * 1e6


def checked_bits(result, start, end=None):
    """Errors, bits and worst-bit margin (mV) of the words logged from `start` up to `end` (s).

    Each run of consecutive words is aligned once against the sent PRBS7 by
    geoflash.margin.lane_figures, so every bit counts, and the margin is its definition.
    """
    end = _window_end(result, start) if end is None else end
    groups = [g for g in segments(result.words, start, end) if len(g) >= 2]
    if not groups:
        raise ModelError("no words to check")
    figures = [margin.lane_figures(g, PATTERN, 0) for g in groups]
    return {
        "errors": sum(f["errors"] for f in figures),
        "bits": sum(f["bits"] for f in figures),
        "margin_mv": min(f["margin_mv"] for f in figures),
    }


def sampling_phases(params, phases, times, ppm, side="a"):
    """Sampling instants of a sub-ADC from the launch of the bit nearest the pulse peak (s).

    Each is the A (or B) edge nearest times[i] (s) at the unwrapped interpolator phase phases[i].
    """
    period = 2 * params["ui"]
    phases = np.asarray(phases, dtype=np.int64)
    times = np.asarray(times, dtype=float)
    delays = np.asarray(params["delay_a" if side == "a" else "delay_b"])
    base = delays[phases % CODES] + (phases // CODES) * period
    instants = np.round((times - base) / period) * period + base
    spacing = params["ui"] / (1 + ppm * 1e-6)
    peak = params["pulse_tau"][int(np.argmax(params["pulse_h"]))]
    since = instants - params["tx_start"]
    return since - np.round((since - peak) / spacing) * spacing


def sampling_phase(params, registers, time, ppm, side="a"):
    """Sampling instant of a sub-ADC at the final registers' phase, at the edge nearest `time` (s)."""
    return float(sampling_phases(params, [registers["phase"]], [time], ppm, side)[0])


def slope_rms(params, tau):
    """rms of the waveform's slope at a sampling instant over random data (V/s): every cursor's slope."""
    tau_grid, h = params["pulse_tau"], params["pulse_h"]
    slope = np.gradient(h, tau_grid)
    ui = params["ui"]
    first = math.ceil((tau_grid[0] - tau) / ui)
    last = math.floor((tau_grid[-1] - tau) / ui)
    instants = tau + np.arange(first, last + 1) * ui
    return float(np.sqrt(np.sum(np.interp(instants, tau_grid, slope) ** 2)))


def ffe_gain(bank):
    """Noise gain of the FFE: sqrt of the sum of squared weights over the main tap's square."""
    weights = [bank[name] for name in ("wpre", "w1", "w2", "w3")]
    return math.sqrt(64 ** 2 + sum(w * w for w in weights)) / 64


def margin_1e12_mv(noise_free_margin_mv, params, registers, time, ppm):
    """Estimated margin at 1e-12 (mV) and the sigmas it assumes.

    The noise-free worst-bit margin less Q^-1(1e-12) times the rms of the hold-node noise and
    of the jitter (times the rms slope of the waveform at each sub-ADC's sampling instant),
    scaled by the FFE's noise gain of the bank. The worse sub-ADC sets the figure. The jitter is
    the parameter file's, an assumed figure.
    """
    worst = None
    for side in ("a", "b"):
        tau = sampling_phase(params, registers, time, ppm, side)
        slope = slope_rms(params, tau)
        jitter_v = params["jitter"] * slope
        total = math.hypot(params["noise"], jitter_v)
        gain = ffe_gain(registers[f"bank_{side}"])
        estimate = noise_free_margin_mv - Q_1E12 * total * gain * 1e3
        sigmas = {"side": side, "noise_mv": params["noise"] * 1e3, "jitter_ps": params["jitter"] * 1e12,
                  "slope_mv_per_ps": slope * 1e-9, "jitter_mv": jitter_v * 1e3, "ffe_gain": gain,
                  "sigma_mv": total * gain * 1e3, "q": Q_1E12}
        if worst is None or estimate < worst[0]:
            worst = (estimate, sigmas)
    return worst


# bring-up as the model bench runs it; the lane takes its codes from the run at 0 ppm
RUN_STATE = 5
BRINGUP_STOP = 300e-6
CHECK_WORDS = 6600


def bringup_scenario(ppm, idle_states=(), stop_after=None, noise=True):
    """Bring-up from reset at `ppm`, with the model bench's seeds."""
    return Scenario(stop=BRINGUP_STOP, ppm=ppm, noise_seed=11, jitter_seed=12, noise=noise, jitter=noise,
                    idle_states=list(idle_states), stop_after=stop_after or (RUN_STATE, CHECK_WORDS),
                    trace_every=8)


def replay_scenario(preload, stop):
    """The lane's own run: its preload in manual mode, at 0 ppm, without noise or jitter."""
    return Scenario(stop=stop, ppm=0.0, noise=False, jitter=False, preload=list(preload))
