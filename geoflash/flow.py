"""Figures of rx_core's OpenROAD flow, read from its own reports and logs, and the switching
activity of the model run that its power is reported with."""

import re
from pathlib import Path

CORNERS = ("slow", "fast")
COMPLETE = "rx_core report complete"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
POWER_UNITS = {"Watts": 1e3, "mW": 1.0, "uW": 1e-3}


class FlowError(Exception):
    pass


def _text(source):
    path = Path(source)
    if not path.exists():
        raise FlowError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowError(f"{path} is empty")
    return text


def _complete(text, name):
    if COMPLETE not in text:
        raise FlowError(f"{name} stops before its end")


def time_unit_ns(text, name="report"):
    """The report's time unit in ns, from OpenSTA's report_units."""
    found = re.findall(r"^\s*time\s+1(fs|ps|ns|us)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{name} does not give its time unit once")
    return TIME_UNITS[found[0]]


def worst_slacks(source):
    """(setup, hold) worst slack in ns of one corner's timing report.

    The worst of the paths reported for each path group must agree with the timer's own worst
    slack, and each path's verdict with its sign.
    """
    text = _text(source)
    _complete(text, source)
    unit = time_unit_ns(text, source)
    paths = {"max": [], "min": []}
    for block in text.split("Startpoint:")[1:]:
        side = re.search(r"^Path Type: (max|min)\s*$", block, re.MULTILINE)
        slack = re.search(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$", block, re.MULTILINE)
        if not side or not slack:
            raise FlowError(f"{source} holds a path without its type or slack")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise FlowError(f"{source}: a slack of {value} is marked {slack.group(2)}")
        paths[side.group(1)].append(value)
    slacks = []
    for side in ("max", "min"):
        stated = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(stated) != 1:
            raise FlowError(f"{source} does not give its worst {side} slack once")
        try:
            stated = float(stated[0])
        except ValueError:
            raise FlowError(f"{source}: worst {side} slack {stated[0]!r} is not a number") from None
        if not paths[side]:
            raise FlowError(f"{source} reports no {side} path")
        worst = min(paths[side])
        if abs(worst - stated) > 0.011:
            raise FlowError(f"{source}: the worst {side} path has {worst}, the timer's worst slack is {stated}")
        slacks.append(worst * unit)
    return tuple(slacks)


def report_corner(text, name="report"):
    """The corner that a timing or power report names in its first line."""
    found = re.match(r"rx_core corner (\w+)\n", text)
    if not found:
        raise FlowError(f"{name} names no corner")
    return found.group(1)


def _per_corner(folder, read):
    """{corner: read(path)} over timing_slow.rpt and timing_fast.rpt in folder, each checked
    to be the report of its own corner."""
    found = {}
    for corner in CORNERS:
        path = Path(folder) / f"timing_{corner}.rpt"
        text = _text(path)
        if report_corner(text, path) != corner:
            raise FlowError(f"{path} is the report of corner {report_corner(text, path)}")
        found[corner] = read(path)
    return found


def corner_slacks(folder):
    """{corner: (setup, hold)} in ns from timing_slow.rpt and timing_fast.rpt in folder."""
    return _per_corner(folder, worst_slacks)


def electrical_violations(source):
    """(max slew, max capacitance) violation counts of one corner's timing report."""
    text = _text(source)
    _complete(text, source)
    counts = []
    for check in ("slew", "capacitance"):
        found = re.findall(rf"^max {check} violations (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{source} does not give its max {check} violations once")
        if not found[0].isdigit():
            raise FlowError(f"{source}: max {check} violations {found[0]!r} is not a count")
        counts.append(int(found[0]))
    return tuple(counts)


def corner_violations(folder):
    """{corner: (max slew, max capacitance)} from timing_slow.rpt and timing_fast.rpt in folder."""
    return _per_corner(folder, electrical_violations)


def route_violations(source):
    """Violations left by the detailed router: the count of its last iteration in the route log."""
    text = _text(source)
    counts = re.findall(r"Number of violations = (\S+)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError(f"{source} gives no violation count")
    if "Elapsed time" not in text:
        raise FlowError(f"{source} stops before its end")
    last = counts[-1].rstrip(".")
    if not last.isdigit():
        raise FlowError(f"{source}: violation count {last!r} is not a number")
    return int(last)


def total_power_mw(source):
    """Total power in mW of a power report (OpenSTA report_power)."""
    text = _text(source)
    _complete(text, source)
    header = re.search(r"^\s+Power\s+Power\s+Power\s+Power \((\w+)\)\s*$", text, re.MULTILINE)
    if not header or header.group(1) not in POWER_UNITS:
        raise FlowError(f"{source} has no power table with its unit")
    totals = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+", text, re.MULTILINE)
    if len(totals) != 1:
        raise FlowError(f"{source} does not give its total power once")
    internal, switching, leakage, total = (float(v) for v in totals[0])
    if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-12:
        raise FlowError(f"{source}: the total power is not the sum of its parts")
    return total * POWER_UNITS[header.group(1)]


# activity

def _bits(declaration):
    """Bit names of a VCD variable: ('name', [indices]) from 'name [7:0]' or 'name'."""
    found = re.fullmatch(r"(\S+?)\s*(?:\[(-?\d+):(-?\d+)\])?", declaration.strip())
    if not found:
        raise FlowError(f"VCD variable {declaration!r} is garbled")
    name, msb, lsb = found.groups()
    if msb is None:
        return name, None
    msb, lsb = int(msb), int(lsb)
    step = -1 if msb >= lsb else 1
    return name, list(range(msb, lsb + step, step))


def vcd_activity(source, start_ps, end_ps):
    """{bit name: (toggles, high time fraction)} of every bit of a VCD over [start_ps, end_ps].

    Names are hierarchical below the VCD's second scope (the design under test), joined with '.'
    as synthesis names flattened registers, with the bit index in brackets.
    """
    if not end_ps > start_ps:
        raise FlowError("the activity window is empty")
    path = Path(source)
    if not path.exists():
        raise FlowError(f"{path} is missing")
    scale = None
    scopes, variables, ignored = [], {}, set()
    state = {}
    now = None
    header = True
    with path.open() as lines:
        for number, line in enumerate(lines, 1):
            line = line.strip()
            if not line:
                continue
            if header:
                if line.startswith("$timescale"):
                    rest = line[len("$timescale"):].replace("$end", "").strip()
                    if not rest:
                        rest = next(lines).strip()
                    scale = _timescale_ps(rest)
                elif line.startswith("$scope"):
                    scopes.append(line.split()[2])
                elif line.startswith("$upscope"):
                    scopes.pop()
                elif line.startswith("$var"):
                    fields = line.split()
                    if len(fields) < 6 or fields[-1] != "$end":
                        raise FlowError(f"{path} line {number} is garbled: {line!r}")
                    width, code = int(fields[2]), fields[3]
                    if fields[1] not in ("wire", "reg", "logic"):
                        ignored.add(code)
                        continue
                    name, indices = _bits(" ".join(fields[4:-1]))
                    prefix = ".".join(scopes[2:] + [name])
                    names = [prefix] if indices is None else [f"{prefix}[{i}]" for i in indices]
                    if len(names) != width:
                        raise FlowError(f"{path} line {number}: {width} bits declared as {len(names)}")
                    variables.setdefault(code, []).append(names)
                elif line.startswith("$enddefinitions"):
                    header = False
                    if scale is None:
                        raise FlowError(f"{path} gives no timescale")
                    for code, groups in variables.items():
                        state[code] = {"value": "x" * len(groups[0]), "since": start_ps,
                                       "toggles": [0] * len(groups[0]), "high": [0.0] * len(groups[0])}
                continue
            if line.startswith("#"):
                now = int(line[1:]) * scale
                if now > end_ps:
                    break
                continue
            if line.startswith("$"):
                continue
            if line[0] in "bB":
                value, code = line[1:].split()
            elif line[0] in "rR":
                continue
            else:
                value, code = line[0], line[1:]
            if code in ignored:
                continue
            if code not in state or now is None:
                raise FlowError(f"{path} line {number} changes an unknown variable: {line!r}")
            _change(state[code], value.lower(), max(now, start_ps), now > start_ps)
    if header:
        raise FlowError(f"{path} ends in its header")
    if now is None or now < end_ps - 0.01 * (end_ps - start_ps):
        raise FlowError(f"{path} ends before the window does")
    activity = {}
    span = end_ps - start_ps
    for code, record in state.items():
        _change(record, record["value"], end_ps, False)
        for names in variables[code]:
            for bit, name in enumerate(names):
                activity[name] = (record["toggles"][bit], record["high"][bit] / span)
    return activity


def _timescale_ps(text):
    found = re.fullmatch(r"(1|10|100)\s*(fs|ps|ns|us)", text.replace("$end", "").strip())
    if not found:
        raise FlowError(f"VCD timescale {text!r} is garbled")
    return int(found.group(1)) * {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}[found.group(2)]


def _change(record, value, time, counted):
    old = record["value"]
    width = len(old)
    value = value.rjust(width, "0" if value[0] in "01" else value[0])[-width:]
    elapsed = time - record["since"]
    for bit in range(width):
        if old[bit] == "1":
            record["high"][bit] += elapsed
        if counted and old[bit] in "01" and value[bit] in "01" and old[bit] != value[bit]:
            record["toggles"][bit] += 1
    record["value"] = value
    record["since"] = time


def activity_tcl(activity, span_ps, period_ps):
    """Tcl that sets rtl_activity(NAME) to {transitions per period, duty} for each bit."""
    if not span_ps > 0 or not period_ps > 0:
        raise FlowError("the activity window or the clock period is not positive")
    lines = ["array set rtl_activity {"]
    for name in sorted(activity):
        if re.search(r"[{}\\\s]", name):
            raise FlowError(f"bit name {name!r} cannot be written as a Tcl word")
        toggles, duty = activity[name]
        rate = toggles * period_ps / span_ps
        lines.append(f"  {{{name}}} {{{rate:.6g} {min(max(duty, 0.0), 1.0):.6g}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def activity_coverage(source):
    """(annotated, registers) of a power report: the registers whose activity came from the model run."""
    text = _text(source)
    found = re.findall(r"^activity from the model run on (\d+) of (\d+) registers$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{source} does not say once where its activity came from")
    annotated, registers = (int(v) for v in found[0])
    if not 0 < annotated <= registers:
        raise FlowError(f"{source}: activity on {annotated} of {registers} registers")
    return annotated, registers
