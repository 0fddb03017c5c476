"""Figures of rx_core's OpenROAD flow, read from its own reports and logs, and the checks of the
gate-level run whose activity its power is reported with."""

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


# half-period paths

# the one register pair that crosses between the edges of clk_adc: hold_early_a on the rising edge
# into hold_phase_a on the falling edge
NAMED_PAIR = ("u_capture.hold_early_a", "u_capture.hold_phase_a")


def half_period_paths(source):
    """(register pairs, input pairs) of one corner's timing report that are timed over half a
    clk_adc period: the pairs as a list of (start, end, worst setup slack in ns) with cell names,
    the inputs as a count."""
    text = _text(source)
    _complete(text, source)
    counts = re.findall(r"^half-period register paths (\S+)\s*$", text, re.MULTILINE)
    inputs = re.findall(r"^half-period input paths (\S+)\s*$", text, re.MULTILINE)
    if len(counts) != 1 or len(inputs) != 1:
        raise FlowError(f"{source} does not give its half-period path counts once")
    if not counts[0].isdigit() or not inputs[0].isdigit():
        raise FlowError(f"{source}: half-period path count {counts[0]!r} or {inputs[0]!r} is not a count")
    unit = time_unit_ns(text, source)
    pairs = []
    for line in re.findall(r"^half-period register path .*$", text, re.MULTILINE):
        match = re.fullmatch(rf"half-period register path (\S+) -> (\S+) slack {NUMBER}", line)
        if not match:
            raise FlowError(f"{source}: garbled half-period path {line!r}")
        pairs.append((match.group(1), match.group(2), float(match.group(3)) * unit))
    if len(pairs) != int(counts[0]):
        raise FlowError(f"{source} counts {counts[0]} half-period register paths and lists {len(pairs)}")
    return pairs, int(inputs[0])


def corner_half_periods(folder):
    """{corner: half_period_paths} from timing_slow.rpt and timing_fast.rpt in folder."""
    return _per_corner(folder, half_period_paths)


def is_named_pair(pair):
    """True when (start, end) are the cells of NAMED_PAIR, with or without synthesis suffixes."""
    return all(re.fullmatch(re.escape(name) + r"(\$\S*)?", cell) for name, cell in zip(NAMED_PAIR, pair[:2]))


def half_period_count(found):
    """(count, corner) of the corner with the most half-period register paths, from
    corner_half_periods. Every corner must time the named pair over half a period, since a count
    of one that is another pair would hide a broken rule."""
    count, worst = -1, None
    for corner, (pairs, _) in found.items():
        if not any(is_named_pair(pair) for pair in pairs):
            raise FlowError(f"the {corner} corner does not time {' -> '.join(NAMED_PAIR)} over half a period")
        if len(pairs) > count:
            count, worst = len(pairs), corner
    if worst is None:
        raise FlowError("no corner gives half-period paths")
    return count, worst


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

CELL_SUFFIX = "_ASAP7_75t_R"
LVT_SUFFIX = "_ASAP7_75t_L"


def lvt_cells(sources, target):
    """Write the platform's RVT behavioural cell models to target under their LVT names.

    Every module name ending in _ASAP7_75t_R takes the _L ending; the logic and the
    primitives are kept. Returns the number of cells written.
    """
    texts = []
    for source in sources:
        texts.append(_text(source))
    text = "\n".join(texts)
    cells = re.findall(rf"^\s*module\s+(\w+){CELL_SUFFIX}\b", text, re.MULTILINE)
    if not cells:
        raise FlowError("the cell models hold no _ASAP7_75t_R module")
    if len(set(cells)) != len(cells):
        raise FlowError("a cell is modelled twice")
    Path(target).write_text(re.sub(rf"(\w+){CELL_SUFFIX}\b", rf"\1{LVT_SUFFIX}", text))
    return len(cells)


def word_trace(source, end_ps):
    """(time_ps, data) of every word that a model run logged before end_ps, data as printed.

    Both the model's own words.txt and the gate-level testbench's shorter lines are read, since
    a line starts with W, the time and the data in either.
    """
    words = []
    for number, line in enumerate(_text(source).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 3 or fields[0] != "W" or not fields[1].isdigit() \
                or not re.fullmatch(r"[0-9a-fA-FxXzZ]{4}", fields[2]):
            raise FlowError(f"{source} line {number} is garbled: {line!r}")
        time_ps = int(fields[1])
        if words and time_ps <= words[-1][0]:
            raise FlowError(f"{source} line {number} is not later than the line before")
        if time_ps < end_ps:
            words.append((time_ps, fields[2]))
    return words


def first_difference(reference, simulated, what):
    """None when the two traces are equal, otherwise the first difference, in words."""
    for index, (expected, found) in enumerate(zip(reference, simulated)):
        if expected != found:
            return f"{what} {index} is {found} in the gate-level run and {expected} in the RTL run"
    if len(reference) != len(simulated):
        return f"the gate-level run has {len(simulated)} {what}s and the RTL run {len(reference)}"
    return None


def net_coverage(source):
    """(simulated, clocked, nets) of a power report: the signal nets whose pins took their activity
    from the gate-level run, those that took the clock's, and all of them. Anything else fails."""
    text = _text(source)
    _complete(text, source)
    found = re.findall(r"^activity from the gate-level run on (\d+) of (\d+) nets, from the clock on (\d+)$",
                       text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{source} does not say once where the activity of its nets came from")
    simulated, nets, clocked = (int(v) for v in found[0])
    if simulated == 0 or simulated + clocked != nets:
        raise FlowError(f"{source}: {nets - simulated - clocked} of {nets} nets have no activity from the "
                        f"gate-level run or the clock")
    return simulated, clocked, nets


# capture latency

LATENCY_CORNERS = ("slow", "fast", "typical")
SUB_ADCS = ("a", "b")
LATENCY_FIELDS = ("clock_min", "clock_max", "data_min", "data_max")


def capture_latency(source):
    """{sub_adc: (clock_min, clock_max, data_min, data_max)} in ps from one corner's report: the
    clock latency of the registers that take a sub-ADC's comparator outputs, and the delay from
    the therm pins to their D pins, each the earliest and the latest of its registers."""
    text = _text(source)
    _complete(text, source)
    found = {}
    for line in re.findall(r"^capture .*$", text, re.MULTILINE):
        match = re.fullmatch(rf"capture (\w+) clock {NUMBER} {NUMBER} data {NUMBER} {NUMBER} ps", line)
        if not match or match.group(1) not in SUB_ADCS:
            raise FlowError(f"{source}: garbled capture line {line!r}")
        if match.group(1) in found:
            raise FlowError(f"{source} gives the capture of sub-ADC {match.group(1)} twice")
        values = tuple(float(v) for v in match.groups()[1:])
        if not values[0] <= values[1] or not values[2] <= values[3] or values[0] <= 0 or values[2] < 0:
            raise FlowError(f"{source}: capture line out of order or below zero: {line!r}")
        found[match.group(1)] = values
    missing = [side for side in SUB_ADCS if side not in found]
    if missing:
        raise FlowError(f"{source} gives no capture latency of sub-ADC {', '.join(missing)}")
    return found


def corner_latencies(folder):
    """{corner: capture_latency} over timing_slow.rpt, timing_fast.rpt and power_typical.rpt."""
    found = {}
    for corner in LATENCY_CORNERS:
        path = Path(folder) / (f"power_{corner}.rpt" if corner == "typical" else f"timing_{corner}.rpt")
        text = _text(path)
        if report_corner(text, path) != corner:
            raise FlowError(f"{path} is the report of corner {report_corner(text, path)}")
        found[corner] = capture_latency(path)
    return found


def latency_table(latencies, run):
    """Text of the lane's capture latency file, from corner_latencies of the run named."""
    lines = [f"# generated by tools/capture_latency.py from the routed design of {run}; do not edit",
             "# corner sub_adc clock_min clock_max data_min data_max, in ps"]
    for corner in LATENCY_CORNERS:
        for side in SUB_ADCS:
            lines.append(" ".join([corner, side] + [f"{v:.2f}" for v in latencies[corner][side]]))
    return "\n".join(lines) + "\n"


def read_latency_table(source):
    """The latency file as corner_latencies gives it; every corner and sub-ADC exactly once."""
    found = {}
    for number, line in enumerate(_text(source).splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 6 or fields[0] not in LATENCY_CORNERS or fields[1] not in SUB_ADCS:
                raise ValueError
            values = tuple(float(v) for v in fields[2:])
        except ValueError:
            raise FlowError(f"{source} line {number} is garbled: {line!r}") from None
        if fields[1] in found.setdefault(fields[0], {}):
            raise FlowError(f"{source} gives {fields[0]} {fields[1]} twice")
        found[fields[0]][fields[1]] = values
    for corner in LATENCY_CORNERS:
        for side in SUB_ADCS:
            if side not in found.get(corner, {}):
                raise FlowError(f"{source} has no line for {corner} {side}")
    return found


def latency_drift(committed, routed):
    """(largest difference in ps, where) between two sets of capture latencies."""
    drift, where = -1.0, None
    for corner in LATENCY_CORNERS:
        for side in SUB_ADCS:
            for field, old, new in zip(LATENCY_FIELDS, committed[corner][side], routed[corner][side]):
                if abs(new - old) > drift:
                    drift, where = abs(new - old), f"{corner} {side} {field}"
    return drift, where
