"""Bench quadrature clocks, the interpolator controls, the interpolator delay figures and the
aperture of the track-and-holds."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

PERIOD = 250e-12
CELLS = 32
CODES = 4 * CELLS

# the bench offsets its clocks to the termination common mode of the interpolator
COMMON_MODE_RATIO = 0.88
SWING = 0.6

ROOT = Path(__file__).resolve().parent.parent
TRACK_HOLD = ROOT / "circuits" / "track_hold.sp"
WIRES = ROOT / "circuits" / "wires.sp"

# aperture deck
APERTURE_MARKER = "aperture deck complete"
THRESHOLD_MARKER = "threshold deck complete"
# threshold as the kit notes read it: 300 nA a fin at |Vds| = 50 mV, source grounded
THRESHOLD_CURRENT = 300e-9
THRESHOLD_VDS = 0.05
COMPARATORS = 15
INPUT_COMMON_MODE = 0.12
INPUT_RESISTANCE = 300
# the clock enables come up after the operating point, as a reset release brings them up in the lane
ENABLE_AT = 0.5e-9
# From the operating point with the clocks gated, the duty loop's integrator starts 60 mV from
# where it runs at ss_cold and settles with a time constant of about 3.5 ns, so ck_a's duty was
# still 0.5 % short when the first code was read at 6.5 ns. The deck therefore starts the
# integrator at its running value, found by a secant on its drift at the end of two 2.5 ns runs
# from two starting values, and reads the first code once the duty loop's sense node (0.33 ns)
# has followed the enables. At ss_cold this start is 0.7 mV from the running value and ck_a's
# duty is within 0.01 % of it from 2.5 ns on.
DUTY_NODE = "duty_ctl"
LOOP_STARTS = (0.35, 0.38)
LOOP_RUN = 10 * PERIOD
LOOP_MARKER = "duty loop deck complete"
SETTLE = 12 * PERIOD
# Every code holds a whole number of half periods, one crossing of the interpolator output each,
# and changes CHANGE_LEAD before the crossing that follows. The schedule moves on by the nominal
# step for every code it steps, so that each change keeps its place between two crossings.
HALF = PERIOD / 2
# A crossing of the interpolator output follows the bench I clock's rising edge at code 0 by
# 88.7 ps at ss_cold and 68.4 ps at ff_cold, modulo half a period. The phase is set near the
# slow corner, where a step settles slowest.
CROSSING_PHASE = 85e-12
# At ss_cold the first crossing after a one-cell step is within 0.04 ps of its final delay 44 ps
# after the change (0.14 ps at 33 ps at tt), while a change up to about 70 ps after a crossing
# still moves the clock edge that the crossing is making by up to 0.1 ps (the driver takes 83 ps
# there). The lead splits the half period between the two.
CHANGE_LEAD = 50e-12
# from a crossing to the sampler clock edges and apertures it makes: 47 to 99 ps over the corners
EDGE_LAG = 70e-12
# crossings read at each code: the aperture deck reads both apertures, one a crossing
READ_SLOTS = 2
# The aperture deck steps four cells at a time, which disturbs four times as much: with a 75 ps
# lead and a 50 ps back gap an aperture read 0.68 ps off at tt. It leaves one crossing unread
# before each change, which falls 12.5 ps after that crossing and 112.5 ps ahead of the first
# crossing read.
APERTURE_TRAIL = 1
APERTURE_LEAD = CHANGE_LEAD + HALF / 2
# A code that enters another quadrant, where a phase changes sign, moves the output for up to
# 0.92 ns (at ss_hot), so it is read only after this many crossings. The code
# before it leaves its last crossing unread, since the change moves the clock edge that the
# crossing is still making (0.18 ps at ff_cold, 47 ps after the crossing), and so does a code
# held long, whose last crossing its settling is judged against (a one-cell change 73 ps after
# a crossing moved its aperture by 0.14 ps at ss_cold).
BOUNDARY_SKIP = 8
SETTLED_WITHIN = 0.05e-12
CODE_EDGE = 20e-12
TIME_STEP = 2e-12
# 1 Gohm on every node: with the interlocked track-and-holds at rest (both ckb low) the cold
# operating point of this deck failed gmin and source stepping; 1 nA a volt moves no edge
OPTIONS = "method=gear rshunt=1e9"


def quadrature_source_lines(nodes=("ckip", "ckin", "ckqp", "ckqn"), freq=4e9, phase_ps=0.0,
                            edge=20e-12, prefix="ck"):
    """ngspice lines for the bench I and Q clocks, square waves behind 50 ohm per side.

    Each side swings SWING volts open circuit around COMMON_MODE_RATIO * vdd, which is the
    termination common mode of the interpolator, so the pads see half of it. I rises at
    phase_ps (at the middle of its edge), and Q lags I by a quarter period. Every side
    rests at the common mode until its first edge.
    """
    if len(nodes) != 4:
        raise ValueError("four clock nodes are needed: ip, in, qp, qn")
    if freq <= 0 or edge <= 0:
        raise ValueError("frequency and edge must be positive")
    period = 1.0 / freq
    if edge >= period / 4:
        raise ValueError("edges do not fit in a quarter period")
    middle = f"{{{COMMON_MODE_RATIO}*vdd}}"
    low = f"{{{COMMON_MODE_RATIO}*vdd-{SWING / 2:g}}}"
    high = f"{{{COMMON_MODE_RATIO}*vdd+{SWING / 2:g}}}"
    start = (phase_ps * 1e-12) % period + period

    lines = []
    for suffix, node, shift, invert in (("ip", nodes[0], 0.0, False), ("in", nodes[1], 0.0, True),
                                        ("qp", nodes[2], period / 4, False),
                                        ("qn", nodes[3], period / 4, True)):
        first = start + shift
        up, down = (low, high) if invert else (high, low)
        # the first edge leaves the common mode halfway, then one period repeats for ever
        times = (first, first + edge / 2, first + period / 2 - edge / 2, first + period / 2 + edge / 2,
                 first + period - edge / 2, first + period + edge / 2)
        levels = (middle, up, up, down, down, up)
        points = " ".join(f"{moment:.6e} {level}" for moment, level in zip(times, levels))
        name = f"{prefix}{suffix}"
        lines.append(f"v{name} {name}_src 0 pwl(0 {middle} {points}) r={times[1]:.6e}")
        lines.append(f"r{name} {name}_src {node} 50")
    return lines


def edge_times(time, voltage, level, falling=False):
    """Times at which a waveform crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise ValueError("time and voltage must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    above = voltage > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def code_delays(reference, edges, windows, period=PERIOD):
    """Delay of the last edge in each window after the reference edge before it, modulo period.

    reference: times of the bench I clock's rising edges. edges: times of the measured edges.
    windows: (start, stop) per code. Every window must hold a measured edge with a reference
    edge before it.
    """
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    delays = []
    for number, (start, stop) in enumerate(windows):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size == 0:
            raise ValueError(f"no measured edge in window {number}")
        edge = inside[-1]
        before = reference[reference <= edge]
        if before.size == 0:
            raise ValueError(f"no reference edge before window {number}")
        delays.append((edge - before[-1]) % period)
    return np.array(delays)


def step_figures(delays, period=PERIOD):
    """Steps between successive codes and from the last code back to the first.

    delays are taken modulo period for codes 0 .. n-1 in order; each step is folded into
    half a period either side of zero, so a late wrap does not read as a huge step.
    Returns (steps, span), span being the unwrapped delay from the first code to the last.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 3:
        raise ValueError("at least three code delays are needed")
    if not np.all(np.isfinite(delays)):
        raise ValueError("a code delay is not finite")
    following = np.append(delays[1:], delays[0])
    steps = (following - delays + period / 2) % period - period / 2
    return steps, float(np.sum(steps[:-1]))


def sampling_figures(rises_a, falls_a, falls_b, windows, period=PERIOD):
    """Worst duty cycle of ck_a in percent and worst sampling skew between the sub-ADCs.

    In each window the last falling edge of ck_a (sub-ADC A samples) is paired with the last
    rising edge of ck_a and the last falling edge of ck_b (sub-ADC B samples) before it. The
    skew is how far B's sample sits from half a period before A's. The duty cycle farthest
    from 50 % and the skew of largest magnitude are returned, with their signs.
    """
    rises_a = np.asarray(rises_a, dtype=float)
    falls_a = np.asarray(falls_a, dtype=float)
    falls_b = np.asarray(falls_b, dtype=float)
    duties, skews = [], []
    for number, (start, stop) in enumerate(windows):
        inside = falls_a[(falls_a >= start) & (falls_a < stop)]
        if inside.size == 0:
            raise ValueError(f"no falling edge of ck_a in window {number}")
        fall = inside[-1]
        rise = rises_a[(rises_a < fall) & (rises_a > fall - period)]
        other = falls_b[(falls_b < fall) & (falls_b > fall - period)]
        if rise.size == 0 or other.size == 0:
            raise ValueError(f"ck_a or ck_b does not toggle within a period in window {number}")
        duties.append(100.0 * (fall - rise[-1]) / period)
        skews.append(fall - other[-1] - period / 2)
    duties = np.array(duties)
    skews = np.array(skews)
    return float(duties[np.argmax(np.abs(duties - 50.0))]), float(skews[np.argmax(np.abs(skews))])


# netlist reading

def subckt_lines(text, name):
    """Lines of one .subckt definition with continuation lines joined, comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    body, inside = [], False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        if inside:
            body.append(line)
            if words[0].lower() == ".ends":
                return body
    if inside:
        raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"no subcircuit {name}")


def subckt_ports(text, name):
    """Port names of a subcircuit, in order."""
    ports = [word for word in subckt_lines(text, name)[0].split()[2:] if "=" not in word]
    if not ports:
        raise ValueError(f"subcircuit {name} has no ports")
    return ports


def mos_devices(lines):
    """(name, drain, gate, source, bulk, model, nfin) of every transistor in a subcircuit body."""
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        if not words[0].lower().startswith("n") or len(words) < 6:
            continue
        fins = [word for word in words[6:] if word.lower().startswith("nfin=")]
        if len(fins) != 1:
            raise ValueError(f"device {words[0]} has no single nfin")
        devices.append((words[0], *words[1:6], int(fins[0].split("=")[1])))
    return devices


def switch_fins(text, name="track_hold"):
    """Fins of the sampling switch: the device gated by the gate node between inp and outp."""
    found = [device for device in mos_devices(subckt_lines(text, name))
             if device[2] == "gate" and {device[1], device[3]} == {"inp", "outp"}]
    if len(found) != 1:
        raise ValueError(f"{len(found)} sampling switches between inp and outp in {name}")
    return found[0][6]


def comparator_clock_stage(text, count=COMPARATORS, name="comparator"):
    """Subcircuit comparator_clock_stage (ck vdd vss): the clock inverters of `count` comparators.

    The stage keeps every device gated by the comparator's ck port, and every device gated by
    what those drive, with its own local capacitors. The comparators sharing one clock net are
    merged into one copy of `count` times the fins and capacitance, since they share every node.
    """
    lines = subckt_lines(text, name)
    ports = subckt_ports(text, name)
    for port in ("ck", "vdd", "vss"):
        if port not in ports:
            raise ValueError(f"{name} has no port {port}")
    devices = mos_devices(lines)
    first = [device for device in devices if device[2] == "ck"]
    if not first:
        raise ValueError(f"no device of {name} is gated by ck")
    driven = {device[1] for device in first} - {"vdd", "vss"}
    second = [device for device in devices if device[2] in driven]
    kept = first + second
    nodes = {node for device in kept for node in device[1:5]} - {"ck", "vdd", "vss"}
    body = [".subckt comparator_clock_stage ck vdd vss"]
    for device_name, drain, gate, source, bulk, model, fins in kept:
        body.append(f"{device_name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins * count}")
    for line in lines[1:-1]:
        words = line.split()
        if words[0].lower().startswith("c") and len(words) >= 4 and words[1] in nodes and words[2] == "vss":
            value = re.fullmatch(r"\{([0-9.]+)f\*cspread\}", words[3])
            if not value:
                raise ValueError(f"unexpected capacitor value in {line}")
            body.append(f"{words[0]} {words[1]} vss {{{float(value.group(1)) * count:g}f*cspread}}")
    body.append(".ends comparator_clock_stage")
    return "\n".join(body)


def track_hold_line(instance, ports, nets):
    """Instance line of track_hold with each port connected by name.

    nets maps inp, inn, outp, outn, ck, ckb, gate, lock, vdd, vss and the reference node
    (key "ref") to deck nodes; cal and cal_sel* go to ground and refp*/refn* to the reference.
    """
    nodes = []
    for port in ports:
        if port in ("cal",) or re.fullmatch(r"cal_sel\d+", port):
            nodes.append("0")
        elif re.fullmatch(r"ref[pn]\d+", port):
            nodes.append(nets["ref"])
        elif port in nets:
            nodes.append(nets[port])
        else:
            raise ValueError(f"track_hold port {port} has no connection")
    return f"{instance} " + " ".join(nodes) + " track_hold"


# threshold and aperture

def threshold_from_sweep(gate_voltage, drain_current, fins, per_fin=THRESHOLD_CURRENT):
    """Gate voltage at which |drain current| first reaches per_fin * fins, log-interpolated."""
    gate_voltage = np.asarray(gate_voltage, dtype=float)
    current = np.abs(np.asarray(drain_current, dtype=float))
    if gate_voltage.ndim != 1 or gate_voltage.shape != current.shape or gate_voltage.size < 2:
        raise ValueError("sweep vectors must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(gate_voltage)) and np.all(np.isfinite(current))):
        raise ValueError("sweep holds a value that is not finite")
    if np.any(np.diff(gate_voltage) <= 0):
        raise ValueError("gate voltage must increase")
    if fins < 1:
        raise ValueError("at least one fin")
    target = per_fin * fins
    above = np.nonzero(current >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise ValueError("the sweep does not cross the threshold current")
    k = above[0]
    low, high = np.log(max(current[k - 1], 1e-30)), np.log(current[k])
    return float(gate_voltage[k - 1] + (np.log(target) - low) / (high - low)
                 * (gate_voltage[k] - gate_voltage[k - 1]))


def aperture_times(time, gate, hold, threshold):
    """Instants at which gate minus hold falls through the switch threshold."""
    return edge_times(time, np.asarray(gate, dtype=float) - np.asarray(hold, dtype=float),
                      threshold, falling=True)


def unwrapped(delays, period=PERIOD):
    """Delays taken modulo period, made continuous by folding each step into half a period."""
    delays = np.asarray(delays, dtype=float)
    steps = (np.diff(delays) + period / 2) % period - period / 2
    return np.concatenate([delays[:1], delays[0] + np.cumsum(steps)])


def aperture_figures(reference, apertures_a, apertures_b, windows, period=PERIOD):
    """Insertion delay of each T/H aperture from the bench I clock, and the skew, per window.

    Delays are the last aperture in each window after the last reference edge before it, the
    first in [0, period) and the others continuous with it. The skew is how far B's aperture
    sits from half a period away from A's, folded into half a period either side.
    """
    delay_a = unwrapped(code_delays(reference, apertures_a, windows, period), period)
    delay_b = unwrapped(code_delays(reference, apertures_b, windows, period), period)
    skew = (delay_b - delay_a) % period - period / 2
    skew = (skew + period / 2) % period - period / 2
    return delay_a, delay_b, skew


# code sequence

# interpolator controls as rx_core drives them: the phase signs (high takes -i on phase a and
# -q on phase b) and a select a cell (high puts the cell on phase b), each with its complement
CONTROLS = (["sign0", "sign1", "signb0", "signb1"] + [f"sel{j}" for j in range(CELLS)]
            + [f"selb{j}" for j in range(CELLS)])


def code_controls(code):
    """Levels (0 or 1) of CONTROLS for one interpolator code."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} out of range")
    quad, count = divmod(code, CELLS)
    quad0, quad1 = quad & 1, quad >> 1
    signs = [quad0 ^ quad1, quad1]
    selects = [int(j < count) ^ quad0 for j in range(CELLS)]
    return signs + [1 - sign for sign in signs] + selects + [1 - select for select in selects]


def supply_lines():
    """Supply, sub-ADC clock enables released after the operating point, and the bias block."""
    return [
        "vdd avdd 0 {vdd}",
        "ren en avdd 1k",
        f"ven en_src 0 pwl(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + CODE_EDGE:.4e} {{vdd}})",
        "ren_a en_src en_a 1k",
        "ren_b en_src en_b 1k",
        "",
        "* bias block, with a pmos diode in place of the ctle mirror it sinks from",
        "xbias ibias_ctle ibias_pi en avdd 0 bias",
        "Nctle_diode ibias_ctle ibias_ctle avdd avdd pmos_lvt l=20n nfin=10",
    ]


def control_nets():
    return [f"pi_{name}" for name in CONTROLS]


def crosses_quadrant(previous, code):
    return previous // CELLS != code // CELLS


def code_schedule(sequence, settle=SETTLE, read=READ_SLOTS, skip=BOUNDARY_SKIP, held=(), trail=0,
                  lead=CHANGE_LEAD):
    """Change instants, read windows and settling spans of every code in sequence.

    The first code is there from time zero and the first change falls after settle, `lead`
    before a crossing. A code holds `read` half periods, and `skip` more when it enters another
    quadrant or its index is in held. `trail` crossings are left unread before every change, and
    at least one before a change into another quadrant and after a code held long.
    A boundary code is read at its end, a held one at its start as an ordinary code. Windows and
    spans are in the time of the clock edges and apertures, a quarter period either side of the
    crossings they hold; a span holds every crossing of its code that may be read.
    Returns a dict: changes (s, the first at zero), windows, spans, boundary and held (a flag a
    code) and stop (s, the end of the last window).
    """
    sequence = [int(code) for code in sequence]
    if not sequence:
        raise ValueError("an empty code sequence")
    for code in sequence:
        code_controls(code)
    if read < 1 or skip < 0 or trail < 0 or not 0 < lead < HALF:
        raise ValueError("a code must read at least one crossing and skip none or more")
    held = set(held)
    if 0 in held:
        raise ValueError("the first code is held by the settling time")

    counts, firsts, skipped, boundaries = [], [], [], []
    for index, code in enumerate(sequence):
        entering = index > 0 and crosses_quadrant(sequence[index - 1], code)
        leaving = index + 1 < len(sequence) and crosses_quadrant(code, sequence[index + 1])
        long = entering or index in held
        count = read + skip if long else read
        # the last crossing before a change into another quadrant, or out of a code held long,
        # stays unread
        unread = max(int(leaving or long), trail)
        counts.append(count + unread)
        firsts.append(skip if entering else 0)
        skipped.append(unread)
        boundaries.append(entering)

    # the first change lands a lead before a crossing, at or after the settling time
    first = settle + (CROSSING_PHASE - lead - settle) % HALF
    starts = [first - counts[0] * HALF]
    for index in range(1, len(sequence)):
        steps = (sequence[index] - sequence[index - 1]) % CODES
        starts.append(starts[-1] + counts[index - 1] * HALF + steps * PERIOD / CODES)

    windows, spans = [], []
    for start, count, first_read, skip in zip(starts, counts, firsts, skipped):
        edge = start + lead + EDGE_LAG
        windows.append((edge + first_read * HALF - HALF / 2,
                        edge + (first_read + read - 1) * HALF + HALF / 2))
        spans.append((edge - HALF / 2, edge + (count - skip - 1) * HALF + HALF / 2))
    return {"changes": np.array([0.0] + starts[1:]), "windows": windows, "spans": spans,
            "boundary": np.array(boundaries),
            "held": np.array([index in held for index in range(len(sequence))]),
            "stop": windows[-1][1]}


def code_source_lines(sequence, changes):
    """Interpolator control sources, one logic output of about 1 kohm a bit, each change centred
    on its instant."""
    if len(changes) != len(sequence):
        raise ValueError("one change instant a code is needed")
    names = control_nets()
    levels = np.array([code_controls(code) for code in sequence])
    lines = []
    for column, name in enumerate(names):
        points = [f"0 {{{levels[0, column]}*vdd}}"]
        for index in range(1, len(sequence)):
            if levels[index, column] != levels[index - 1, column]:
                middle = changes[index]
                points.append(f"{middle - CODE_EDGE / 2:.6e} {{{levels[index - 1, column]}*vdd}}")
                points.append(f"{middle + CODE_EDGE / 2:.6e} {{{levels[index, column]}*vdd}}")
        lines.append(f"v{name} {name}_src 0 pwl(" + " ".join(points) + ")")
        lines.append(f"r{name} {name}_src {name} 1k")
    return lines


def clock_path_lines():
    """Interpolator and clock driver on their interpolator code nets, with the wires of rx_afe."""
    nets = control_nets()
    return [
        "* interpolator and clock driver with the wires of rx_afe",
        "xpi ckip ckin ckqp ckqn " + " ".join(nets[:4]),
        "+ " + " ".join(nets[4:4 + CELLS]),
        "+ " + " ".join(nets[4 + CELLS:]),
        "+ pip pin ibias_pi avdd 0 phase_interp",
        "cpi_p pip 0 {c_wire_pi_out}",
        "cpi_n pin 0 {c_wire_pi_out}",
        "xclk pip pin en_a en_b ck_a ckb_a ck_b ckb_b clk_adc avdd 0 clock_driver",
        "cck_a ck_a 0 {c_wire_clock}",
        "cckb_a ckb_a 0 {c_wire_clock}",
        "cck_b ck_b 0 {c_wire_clock}",
        "cckb_b ckb_b 0 {c_wire_clock}",
        "cclk_adc clk_adc 0 {c_wire_comparator_out}",
    ]


# aperture deck

def aperture_deck(header, netlist, wire, sequence, track_hold_ports, full_comparators=False,
                  comparator_text=None, schedule=None, time_step=TIME_STEP, options=OPTIONS,
                  loop_start=None, marker=APERTURE_MARKER):
    """Text of the deck that clocks two T/Hs from the interpolator and clock driver, with the
    duty loop's integrator started at loop_start (V) when given."""
    schedule = code_schedule(sequence) if schedule is None else schedule
    stop = schedule["stop"]
    settled = schedule["windows"][0][0]
    interlocked = "gate" in track_hold_ports and "lock" in track_hold_ports
    lines = [
        "aperture of the track-and-holds over the interpolator codes",
        f".include {header}",
        f".include {netlist}",
        f".param wire={wire:g}",
        f".include {WIRES}",
    ]
    if not full_comparators:
        lines.append(comparator_clock_stage(comparator_text))
    lines += [
        "",
        "* supply, enables released after the operating point",
    ] + supply_lines() + ["", "* bench quadrature clocks"]
    lines += quadrature_source_lines()
    lines += ["", "* interpolator code"] + code_source_lines(sequence, schedule["changes"])
    lines += [""] + clock_path_lines() + [
        "",
        "* equaliser output: its common mode behind its output resistance, and its wire",
        f"veq eq_src 0 {INPUT_COMMON_MODE:g}",
        f"req_p eq_src eqp {INPUT_RESISTANCE}",
        f"req_n eq_src eqn {INPUT_RESISTANCE}",
        "ceq_p eqp 0 {c_wire_ctle_out}",
        "ceq_n eqn 0 {c_wire_ctle_out}",
        "",
        "* ladder taps at the common mode",
        f"vtap tap_src 0 {INPUT_COMMON_MODE:g}",
        "rtap_a tap_src tap_a 1k",
        "rtap_b tap_src tap_b 1k",
        "",
        "* track-and-holds, connected by port name",
    ]
    for side, other in (("a", "b"), ("b", "a")):
        nets = {"inp": "eqp", "inn": "eqn", "outp": f"hold_{side}p", "outn": f"hold_{side}n",
                "ck": f"ck_{side}", "ckb": f"ckb_{side}", "gate": f"gate_{side}",
                "lock": f"gate_{other}", "vdd": "avdd", "vss": "0", "ref": f"tap_{side}"}
        lines.append(track_hold_line(f"xth_{side}", track_hold_ports, nets))
    lines += ["", "* hold wires and comparators"]
    for side in ("a", "b"):
        if full_comparators:
            lines += [f"chold_{side}p hold_{side}p 0 {{c_wire_hold}}",
                      f"chold_{side}n hold_{side}n 0 {{c_wire_hold}}"]
            for k in range(COMPARATORS):
                lines += [f"xc{k}_{side} hold_{side}p hold_{side}n tap_{side}_hi tap_{side}_lo ckb_{side}"
                          f" 0 0 0 0 0 0 out{k}_{side} outb{k}_{side} avdd 0 comparator",
                          f"cout{k}_{side} out{k}_{side} 0 {{c_wire_comparator_out}}"]
            lines += [f"rtap_{side}_hi tap_{side} tap_{side}_hi 10",
                      f"itap_{side}_hi 0 tap_{side}_hi 1m",
                      f"rtap_{side}_lo tap_{side} tap_{side}_lo 10",
                      f"itap_{side}_lo tap_{side}_lo 0 1m"]
        else:
            # comparator inputs taken as 0.3 fF each, as in the track-and-hold bench
            lines += [f"chold_{side}p hold_{side}p 0 {{c_wire_hold+{0.3 * COMPARATORS:g}f}}",
                      f"chold_{side}n hold_{side}n 0 {{c_wire_hold+{0.3 * COMPARATORS:g}f}}",
                      f"xcs_{side} ckb_{side} avdd 0 comparator_clock_stage"]
    gate_a = "v(gate_a)" if interlocked else "v(xth_a.gate)"
    gate_b = "v(gate_b)" if interlocked else "v(xth_b.gate)"
    vectors = ["v(ckip_src,ckin_src)", "v(ck_a)", "v(ck_b)", "v(ckb_a)", "v(ckb_b)", gate_a,
               "v(hold_ap)", "v(hold_an)", gate_b, "v(hold_bp)", "v(hold_bn)"]
    lines += [
        "",
        ".save v(ckip_src) v(ckin_src) v(ck_a) v(ck_b) v(ckb_a) v(ckb_b) i(vdd)",
        f".save {gate_a} {gate_b} v(hold_ap) v(hold_an) v(hold_bp) v(hold_bn)",
        f".save v(xclk.{DUTY_NODE})",
    ]
    if loop_start is not None:
        lines.append(f".ic v(xclk.{DUTY_NODE})={loop_start:.6f}")
    lines += [
        f".tran {time_step:g} {stop:.6e}",
        f".options {options}",
        ".control",
        "run",
        "rusage trantime",
        "wrdata waves.txt " + " ".join(vectors),
        f"wrdata loop.txt v(xclk.{DUTY_NODE})",
        f"meas tran supply_current avg i(vdd) from={settled:.6e} to={stop:.6e}",
        f"echo {marker}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


WAVE_NAMES = ("clock_i", "ck_a", "ck_b", "ckb_a", "ckb_b", "gate_a", "hold_ap", "hold_an",
              "gate_b", "hold_bp", "hold_bn")


def threshold_deck(header, fins):
    return "\n".join([
        "sampling switch threshold",
        f".include {header}",
        f"vdrain drain 0 {THRESHOLD_VDS:g}",
        "vgate gate 0 0",
        f"Nswitch drain gate 0 0 nmos_lvt l=20n nfin={fins}",
        ".control",
        "dc vgate 0 0.6 0.002",
        "wrdata threshold.txt i(vdrain)",
        f"echo {THRESHOLD_MARKER}",
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(workdir, deck_name, marker):
    """Run one deck in workdir; return its log text and the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", deck_name], cwd=workdir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run.stdout + run.stderr
    Path(workdir, Path(deck_name).stem + ".log").write_text(text)
    check_log(text, run.returncode, marker, deck_name)
    return text, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def transient_seconds(text):
    """CPU seconds of the transient analysis, from the line that ngspice's rusage trantime prints."""
    found = re.findall(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} transient analysis times in the ngspice output, not one")
    try:
        seconds = float(found[0])
    except ValueError as error:
        raise ValueError(f"unreadable transient analysis time {found[0]!r}") from error
    if not np.isfinite(seconds) or seconds <= 0:
        raise ValueError(f"transient analysis time {seconds} is not positive")
    return seconds


def check_log(text, returncode, marker, name="deck"):
    """Fail on a non-zero exit, a missing completion marker or an aborted analysis."""
    if returncode != 0:
        raise RuntimeError(f"ngspice exited {returncode} on {name}")
    if marker not in text:
        raise RuntimeError(f"{name} did not reach its completion marker")
    for sign in ("Timestep too small", "aborted", "Error:"):
        if sign in text:
            raise RuntimeError(f"{name}: ngspice reported '{sign}'")


def read_waves(path, names):
    """Columns of an ngspice wrdata file, by name; the first name's time is the time."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"unreadable wave file {path}: {error}") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 10:
        raise ValueError(f"{path} holds {data.shape} values, not {len(names)} vectors")
    waves = {"time": data[:, 0]}
    waves.update({name: data[:, 2 * k + 1] for k, name in enumerate(names)})
    return waves


def switch_threshold(workdir, header, fins):
    """Threshold of the sampling switch at the corner, from a DC sweep of a lone device."""
    workdir = Path(workdir)
    (workdir / "threshold.sp").write_text(threshold_deck(header, fins))
    _, cpu = run_ngspice(workdir, "threshold.sp", THRESHOLD_MARKER)
    data = np.loadtxt(workdir / "threshold.txt", ndmin=2)
    return threshold_from_sweep(data[:, 0], data[:, 1], fins), cpu


def run_aperture_deck(workdir, header, netlist, wire, sequence, full_comparators=False,
                      schedule=None, time_step=TIME_STEP, options=OPTIONS):
    """Build and run the aperture deck; return its waves, threshold, log and CPU seconds."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    netlist_text = Path(netlist).read_text()
    # the port list comes from the simulated netlist, and from the block's own file if absent
    try:
        ports = subckt_ports(netlist_text, "track_hold")
        track_hold_text = netlist_text
    except ValueError:
        track_hold_text = TRACK_HOLD.read_text()
        ports = subckt_ports(track_hold_text, "track_hold")
    if f" {DUTY_NODE} " not in " ".join(subckt_lines(netlist_text, "clock_driver")) + " ":
        raise ValueError(f"clock_driver has no node {DUTY_NODE} to start the duty loop at")
    threshold, cpu = switch_threshold(workdir, header, switch_fins(track_hold_text))
    comparator_text = None if full_comparators else netlist_text

    # duty loop start
    levels, drifts = [], []
    for number, start in enumerate(LOOP_STARTS):
        probe = {"changes": np.array([0.0]), "windows": [(0.0, LOOP_RUN)], "stop": LOOP_RUN}
        name = f"loop{number}.sp"
        (workdir / name).write_text(aperture_deck(header, netlist, wire, sequence[:1], ports, full_comparators,
                                                  comparator_text, probe, time_step, options, start,
                                                  LOOP_MARKER))
        _, loop_cpu = run_ngspice(workdir, name, LOOP_MARKER)
        cpu += loop_cpu
        level, drift = loop_drift(*read_loop(workdir / "loop.txt"))
        levels.append(level)
        drifts.append(drift)
    start = loop_secant(levels, drifts)

    deck = aperture_deck(header, netlist, wire, sequence, ports, full_comparators, comparator_text,
                         schedule, time_step, options, start)
    (workdir / "aperture.sp").write_text(deck)
    log, deck_cpu = run_ngspice(workdir, "aperture.sp", APERTURE_MARKER)
    waves = read_waves(workdir / "waves.txt", WAVE_NAMES)
    waves["loop"] = read_loop(workdir / "loop.txt")[1]
    waves["loop_start"] = start
    return waves, threshold, log, cpu + deck_cpu


def read_loop(path):
    """Time and voltage of the duty loop's integrator from the deck's loop file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"unreadable loop file {path}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise ValueError(f"{path} holds {data.shape} values, not one vector")
    return data[:, 0], data[:, 1]


def loop_drift(time, voltage, period=PERIOD):
    """Mean level (V) and slope (V/s) of the integrator over the last clock period, which
    averages out its ripple."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise ValueError("loop waveform must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))) or np.any(np.diff(time) <= 0):
        raise ValueError("loop waveform must be finite with increasing time")
    if time[-1] - time[0] < period:
        raise ValueError("the loop waveform is shorter than a period")
    start = time[-1] - period
    inside = time > start
    moments = np.concatenate([[start], time[inside]])
    levels = np.concatenate([[np.interp(start, time, voltage)], voltage[inside]])
    level = np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(moments)) / period
    return float(level), float((voltage[-1] - levels[0]) / period)


def loop_secant(levels, drifts):
    """Integrator voltage at which the drift through two (level, drift) points is zero.

    Each point is taken at the end of a run, so that the sense node's lag adds to the drift in
    proportion to it and leaves the zero in place.
    """
    (first, second), (drift_first, drift_second) = levels, drifts
    if not np.all(np.isfinite([first, second, drift_first, drift_second])):
        raise ValueError("a loop level or drift is not finite")
    if first == second or drift_first == drift_second:
        raise ValueError("two distinct loop levels with distinct drifts are needed")
    start = first - drift_first * (second - first) / (drift_second - drift_first)
    if not 0.0 < start < 1.0:
        raise ValueError(f"the duty loop would start at {start:.3f} V, off the supply range")
    return float(start)


def aperture_delays(workdir, header, netlist, vdd, wire, codes=None, full_comparators=False):
    """Insertion delay from the bench I clock to each T/H aperture at every code, and the skew.

    Returns a dict: codes, delay_a and delay_b (s, per code), skew (s, B against A), threshold
    (V, of the sampling switch at the corner) and cpu_s (CPU seconds of both ngspice runs).
    """
    codes = list(range(CODES)) if codes is None else list(codes)
    schedule = code_schedule(codes, trail=APERTURE_TRAIL, lead=APERTURE_LEAD)
    waves, threshold, _, cpu = run_aperture_deck(workdir, header, netlist, wire, codes,
                                                 full_comparators, schedule)
    result = aperture_result(waves, threshold, schedule["windows"])
    # the lane starts its duty loop where this deck had it at the lane's code
    loop_levels = window_means(*read_loop(Path(workdir) / "loop.txt"), schedule["windows"])
    result.update(codes=np.array(codes), threshold=threshold, cpu_s=cpu, vdd=vdd,
                  loop_levels=loop_levels)
    return result


def window_means(time, values, windows):
    """Mean of a waveform over each (start, stop) window, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    means = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2 or not (time[0] <= start and time[-1] >= stop):
            raise ValueError(f"the waveform does not cover the window {start:.4e} to {stop:.4e}")
        grid = np.concatenate([[start], time[inside], [stop]])
        wave = np.interp(grid, time, values)
        means.append(float(np.sum(np.diff(grid) * (wave[1:] + wave[:-1]) / 2) / (stop - start)))
    return np.array(means)


def aperture_result(waves, threshold, windows):
    """Per-window aperture delays and skew from the waves of the aperture deck."""
    time = waves["time"]
    reference = edge_times(time, waves["clock_i"], 0.0)
    apertures_a = aperture_times(time, waves["gate_a"], (waves["hold_ap"] + waves["hold_an"]) / 2,
                                 threshold)
    apertures_b = aperture_times(time, waves["gate_b"], (waves["hold_bp"] + waves["hold_bn"]) / 2,
                                 threshold)
    delay_a, delay_b, skew = aperture_figures(reference, apertures_a, apertures_b, windows)
    return {"delay_a": delay_a, "delay_b": delay_b, "skew": skew}



# settling after a code step

def settled_after(moments, values, change, within=SETTLED_WITHIN):
    """Time after change of the last value farther than `within` from the last one, zero if none:
    every later value stays within it."""
    moments = np.asarray(moments, dtype=float)
    values = np.asarray(values, dtype=float)
    if moments.ndim != 1 or moments.shape != values.shape or moments.size < 2:
        raise ValueError("settling needs two or more values, one an instant")
    if not (np.all(np.isfinite(moments)) and np.all(np.isfinite(values))):
        raise ValueError("a settling value is not finite")
    if np.any(np.diff(moments) <= 0) or moments[0] < change:
        raise ValueError("instants must increase and follow the change")
    far = np.nonzero(np.abs(values - values[-1]) > within)[0]
    return float(moments[far[-1]] - change) if far.size else 0.0


def span_delays(reference, edges, span, period=PERIOD):
    """Instants of the edges in a span and their delays after the reference edge before each,
    kept within half a period of the last delay."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= span[0]) & (edges < span[1])]
    if inside.size < 2:
        raise ValueError(f"{inside.size} edges in a settling span")
    delays = []
    for edge in inside:
        before = reference[reference <= edge]
        if before.size == 0:
            raise ValueError("no reference edge before a settling edge")
        delays.append((edge - before[-1]) % period)
    delays = np.array(delays)
    return inside, delays[-1] + (delays - delays[-1] + period / 2) % period - period / 2


def code_settling(reference, edge_sets, schedule, flags, period=PERIOD):
    """Worst settling time and earliest read after a change, over the flagged codes.

    For each flagged code and each set of edges, the settling time runs from the change to the
    last edge in the code's span whose delay lies farther than SETTLED_WITHIN from the delay of
    its last edge; the read time runs from the change to the first edge in the code's window.
    Every edge read is settled when the settling time is the shorter.
    """
    indexes = np.nonzero(np.asarray(flags, dtype=bool))[0]
    if indexes.size == 0:
        raise ValueError("no code to judge the settling on")
    settle, read = 0.0, np.inf
    for index in indexes:
        change = schedule["changes"][index]
        start, stop = schedule["windows"][index]
        for edges in edge_sets:
            edges = np.asarray(edges, dtype=float)
            moments, delays = span_delays(reference, edges, schedule["spans"][index], period)
            settle = max(settle, settled_after(moments, delays, change))
            inside = edges[(edges >= start) & (edges < stop)]
            if inside.size == 0:
                raise ValueError(f"no edge in the window of code index {index}")
            read = min(read, float(inside[0] - change))
    return settle, read
