"""Valid windows of the comparator outputs at the logic's input pins, against clk_adc there."""

import os
import re
from pathlib import Path

import numpy as np

from geoflash import clocks, decks, trim

ROOT = Path(__file__).resolve().parent.parent
SUB_ADC = ROOT / "circuits" / "sub_adc.sp"
PERIOD = clocks.PERIOD
COMPARATORS = 15
TRIM_BITS = 6
# the nearest code to balance, 0.08 mV from side b's replica gate
TRIM_CODE = trim.BALANCE_CODE
COMMON_MODE = clocks.INPUT_COMMON_MODE
SOURCE_OHMS = clocks.INPUT_RESISTANCE
MARKER = "capture deck complete"
LADDER_MARKER = "ladder deck complete"

# decisions
SMALL = 0.002
FULL_SCALE = 0.150
FULL_SCALE_PERIODS = 4
# the input changes this long after sub-ADC B's aperture, with edges of INPUT_EDGE, so that A
# tracks it for about 100 ps and B for a whole half period before either holds it
CHANGE_AFTER_B = 20e-12
INPUT_EDGE = 15e-12
# 1 ps at every corner: with the lane's 2 ps at tt the deck stopped on a time step too small
# inside a full-scale input edge, once the clock wires were no longer doubled with `wire`
TIME_STEP = 1e-12
GUARD_AFTER_B = 5e-12
GUARD_BEFORE_A = 80e-12
# The duty loop starts at its running level and the sub-ADC clocks at the enable, as in the
# aperture deck, whose clocks are within 0.01 % of their running duty cycle from 2.5 ns at ss_cold.
# clk_adc's duty cycle over the edges judged is printed.
LEAD = 8 * PERIOD
TAIL = PERIOD
# a held output that moves this far from its rail counts as changing
GLITCH_FRACTION = 0.1

# the trim replica is twice an input device, so its gate difference counts twice at the input
REPLICA_WEIGHT = 2.0
# The comparators' kickback onto the hold nodes and taps moves each threshold by several mV
# with the decisions of the other fourteen, so a small input is placed about the threshold that
# a successive approximation in the same run finds. The trials go round the comparators in the
# order of the small decisions, a period each, and every comparator's next trial moves by the
# next step from its own decision. Five steps from 8 mV left a comparator at ff_hot within 1 mV
# of the end of their range.
SEARCH_STEPS = (0.016, 0.008, 0.004, 0.002, 0.001, 0.0005)
SEARCH_SOURCE = ROOT / "benches" / "capture_search.sv"
SEARCH_LOG = "capture.search"
# bench source levels in LSBs, a two's complement code above -FULL_SCALE
LSB = 0.125e-3
CODE_BITS = 13
TRIALS = COMPARATORS * len(SEARCH_STEPS)
CAPTURE_LEVELS = 1 + 2 * COMPARATORS + FULL_SCALE_PERIODS
EDGE_TOLERANCE = 5e-12
SOURCE_TOLERANCE = LSB / 4


class CaptureError(RuntimeError):
    pass


# input sequence

def input_sequence(thresholds, offset=0.0, small=SMALL, full_scale=FULL_SCALE,
                   full_periods=FULL_SCALE_PERIODS):
    """Differential input of each clock period and the kind of each decision.

    Every comparator k rises and then falls at `small` about its own threshold (thresholds[k]
    plus the comparator's offset, both in V), from a start at -full_scale, and then the input
    alternates between +full_scale and -full_scale. Returns (values, kinds, targets), kinds
    being "start", "small" or "large" and targets the comparator a small decision is aimed at
    (-1 elsewhere).
    """
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (COMPARATORS,) or not np.all(np.isfinite(thresholds)):
        raise CaptureError(f"expected {COMPARATORS} finite thresholds")
    if np.any(np.diff(thresholds) <= 2 * small):
        raise CaptureError("thresholds must rise by more than twice the small input")
    if not small > 0 or not full_scale > abs(thresholds).max() + abs(offset):
        raise CaptureError("the full scale must lie beyond every threshold")
    values, kinds, targets = [-full_scale], ["start"], [-1]
    for k, threshold in enumerate(thresholds + offset):
        values += [threshold + small, threshold - small]
        kinds += ["small", "small"]
        targets += [k, k]
    for index in range(full_periods):
        values.append(full_scale if index % 2 == 0 else -full_scale)
        kinds.append("large")
        targets.append(-1)
    return np.array(values), kinds, np.array(targets)


def change_instants(aperture_b, count, lead=LEAD, after=CHANGE_AFTER_B, period=PERIOD):
    """Instants of the input changes, one a period from the first after `lead`.

    aperture_b is sub-ADC B's aperture modulo the period (s); each change falls `after` it.
    """
    if not np.isfinite(aperture_b) or count < 1:
        raise CaptureError("an aperture and at least one change are needed")
    phase = (aperture_b + after) % period
    first = lead + (phase - lead) % period
    return first + period * np.arange(count)


# decks

def ladder_deck(header, netlist, code=TRIM_CODE):
    """Operating point of one ladder and one comparator at a trim code, for the thresholds."""
    taps = " ".join([f"refp{k}" for k in range(COMPARATORS)] + [f"refn{k}" for k in range(COMPARATORS)])
    bits = " ".join("avdd" if (code >> bit) & 1 else "0" for bit in range(TRIM_BITS))
    lines = [
        "ladder taps and trim replica gates",
        f".include {header}",
        f".include {netlist}",
        "vdd avdd 0 {vdd}",
        f"xlad {taps} avdd 0 ref_ladder",
        f"vcm cm 0 {COMMON_MODE:g}",
        f"xc cm cm refp7 refn7 0 {bits} outp outn avdd 0 comparator",
        ".control",
        "op",
    ]
    for k in range(COMPARATORS):
        lines += [f"let threshold{k} = v(refp{k})-v(refn{k})", f"print threshold{k}"]
    lines += ["let replica = v(xc.trima)-v(xc.trimb)", "print replica", f"echo {LADDER_MARKER}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_ladder(text):
    """Thresholds (V, tap pair differences) and the replica gate difference from the ladder deck."""
    found = {}
    for name, value in re.findall(r"^\s*(threshold\d+|replica)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError as error:
            raise CaptureError(f"unreadable {name} {value!r}") from error
    missing = [name for name in [f"threshold{k}" for k in range(COMPARATORS)] + ["replica"]
               if name not in found]
    if missing:
        raise CaptureError(f"the ladder deck printed no {', '.join(missing)}")
    return np.array([found[f"threshold{k}"] for k in range(COMPARATORS)]), found["replica"]


def sub_adc_line(side, other, ports):
    """Instance line of circuits/sub_adc.sp for one side, twelve nodes a line."""
    named = {"inp": "eqp", "inn": "eqn", "ck": f"ck_{side}", "ckb": f"ckb_{side}", "cal": "cal",
             "gate": f"gate_{side}", "lock": f"gate_{other}", "avdd": "avdd", "vss": "0"}
    nodes = []
    for port in ports:
        if port in named:
            nodes.append(named[port])
        elif re.fullmatch(r"cal_sel\d+", port):
            nodes.append("cal")
        elif re.fullmatch(r"trim\d+", port):
            nodes.append(f"t{side}{port[4:]}")
        elif re.fullmatch(r"therm\d+", port):
            nodes.append(f"therm_{side}{port[5:]}")
        else:
            raise CaptureError(f"sub_adc port {port} has no connection")
    rows = [" ".join(nodes[start:start + 12]) for start in range(0, len(nodes), 12)]
    return [f"xsa_{side} " + rows[0]] + ["+ " + row for row in rows[1:]] + ["+ sub_adc"]


def logic_input(name, node):
    """The logic's input load on a pin, a 2-fin inverter as the comparator bench takes it."""
    return [f"Nlogic_{name}_p lg_{name} {node} avdd avdd pmos_lvt l=20n nfin=2",
            f"Nlogic_{name}_n lg_{name} {node} 0 0 nmos_lvt l=20n nfin=2"]


OUTPUTS = [f"therm_{side}{k}" for side in ("a", "b") for k in range(COMPARATORS)]
PROBES = ["clk_adc", "gate_a", "gate_b", "xsa_a.holdp", "xsa_a.holdn", "xsa_b.holdp", "xsa_b.holdn",
          "eqp_src", "eqn_src"]


def quadrature_lines():
    """The bench quadrature clocks as behavioural sources of the same repeated waveforms.

    Every corner of a pwl source is a breakpoint, after which ngspice cuts the step to a tenth,
    and the four clocks' eight corners a period cost about a tenth of the deck's time points.
    A behavioural source sets none.
    """
    lines = []
    for line in clocks.quadrature_source_lines():
        if line.startswith("r"):
            lines.append(line)
            continue
        found = re.fullmatch(r"v(\S+) (\S+) 0 pwl\((.*)\) r=(\S+)", line)
        if not found:
            raise CaptureError(f"unreadable clock source {line!r}")
        name, node, points, repeat = found.groups()
        words = points.split()
        if len(words) % 2 or len(words) < 4:
            raise CaptureError(f"unreadable clock source {line!r}")
        last, repeat = float(words[-2]), float(repeat)
        if not 0 < repeat < last:
            raise CaptureError(f"clock source {name} does not repeat within its points")
        period = last - repeat
        phase = (f"time < {last:.6e} ? time : {repeat:.6e} + (time - {repeat:.6e}) - "
                 f"{period:.6e}*floor((time - {repeat:.6e})/{period:.6e})")
        lines.append(f"b{name} {node} 0 v=pwl({phase}, {', '.join(words)})")
    return lines


def deck_text(header, netlist, wire, source, loop_start, stop, time_step):
    """The capture deck: both sub-ADCs on the clock path, driven by the bench input `source`."""
    ports = decks.subckt_ports(SUB_ADC, "sub_adc")
    lines = [
        "capture windows of both sub-ADCs",
        f".include {header}",
        f".include {netlist}",
        f".param wire={wire:g}",
        f".include {clocks.WIRES}",
        f".include {SUB_ADC}",
        "",
        "rcal cal 0 1k",
        "* sub-ADC clocks enabled after the operating point, as in the aperture deck",
    ] + clocks.supply_lines() + ["", "* bench quadrature clocks at interpolator code 0"]
    lines += quadrature_lines()
    lines += clocks.code_source_lines([0], [0.0])
    lines += [""] + clocks.clock_path_lines()
    lines += ["", "* equaliser output: the bench input behind the equaliser's resistance and wire"]
    lines += source
    lines += ["ceq_p eqp 0 {c_wire_ctle_out}", "ceq_n eqn 0 {c_wire_ctle_out}", ""]
    lines += ["* trim bits at the code, one logic output of about 1 kohm each"]
    for side in ("a", "b"):
        for bit in range(COMPARATORS * TRIM_BITS):
            level = "avdd" if (TRIM_CODE >> (bit % TRIM_BITS)) & 1 else "0"
            lines.append(f"rt{side}{bit} t{side}{bit} {level} 1k")
    lines += ["", "* sub-ADCs, each gate holding the other's switch open"]
    lines += sub_adc_line("a", "b", ports) + sub_adc_line("b", "a", ports)
    lines += ["", "* logic inputs"]
    for node in OUTPUTS + ["clk_adc"]:
        lines += logic_input(node, node)
    vectors = [f"v({node})" for node in OUTPUTS + PROBES]
    lines += [
        "",
        f".ic v(xclk.{clocks.DUTY_NODE})={loop_start:.6f}",
        f".tran 1p {stop:.6e} 0 {time_step:.2e}",
        "* 1 Tohm on every node, as in the lane: with 1 Gohm the operating point failed at ff_cold",
        ".options method=gear klu rshunt=1e12",
        ".control",
        "save " + " ".join(vectors),
        "run",
        "rusage trantime",
        "wrdata waves.txt " + " ".join(vectors),
        f"echo {MARKER}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# in-run threshold search

def source_lines(first_edge, vdd, vvp, edge=INPUT_EDGE, cm=COMMON_MODE, ohms=SOURCE_OHMS):
    """Bench input set by the compiled search: its sample clock, bridges and the source.

    The sample clock only times the state machine, `first_edge` ahead of the first input
    change by the bridge and d_cosim delays and half the input edge. Every bridge reads at
    one level, because a band between in_low and in_high passes X. All code bits ramp over
    the same edge, so the source moves linearly from one level to the next.
    """
    clock_edge = 5e-12
    analog_in = ["smp"] + [f"therm_a{k}" for k in range(COMPARATORS)]
    digital_in = ["d_smp"] + [f"d_therm_a{k}" for k in range(COMPARATORS)]
    digital_out = [f"d_code{bit}" for bit in range(CODE_BITS)]
    analog_out = [f"code{bit}" for bit in range(CODE_BITS)]
    weights = [f"{1 << bit}*v(code{bit})" for bit in range(CODE_BITS - 1)]
    count = f"({' + '.join(weights)} - {1 << (CODE_BITS - 1)}*v(code{CODE_BITS - 1}))"
    difference = f"({LSB:.6e}*{count} - {FULL_SCALE:.6e})"
    lines = [f"vsmp smp 0 pulse(0 {vdd:.4g} {first_edge - clock_edge / 2:.6e} {clock_edge:.3g} "
             f"{clock_edge:.3g} {PERIOD / 2 - clock_edge:.4g} {PERIOD:.4g})",
             f"asearch_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] search_adc",
             f"asearch [{' '.join(trim.cosim_order(digital_in))}] [{' '.join(trim.cosim_order(digital_out))}] "
             "search_cosim",
             f"asearch_out [{' '.join(digital_out)}] [{' '.join(analog_out)}] search_dac",
             f".model search_adc adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} "
             f"rise_delay={trim.BRIDGE_DELAY:g} fall_delay={trim.BRIDGE_DELAY:g})",
             f'.model search_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={trim.COSIM_DELAY:g}',
             f".model search_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge:g} t_fall={edge:g})"]
    for node, sign in (("eqp", "+"), ("eqn", "-")):
        lines += [f"b{node} {node}_src 0 v={cm:.6f} {sign} {difference}/2",
                  f"rin_{node} {node}_src {node} {ohms:g}"]
    return lines


def sample_lead(edge=INPUT_EDGE):
    """Time from the sample clock's crossing to the middle of the input change it sets."""
    return trim.BRIDGE_DELAY + trim.COSIM_DELAY + edge / 2


def search_wrapper(centres, log=SEARCH_LOG):
    """Top module of the search with its starting thresholds (LSBs) as a parameter."""
    if len(centres) != COMPARATORS:
        raise CaptureError(f"{len(centres)} starting thresholds, not {COMPARATORS}")
    words = ", ".join(f"32'h{int(c) & 0xffffffff:08x}" for c in reversed(centres))
    return trim.wrapper_text("capture_search_top", COMPARATORS, CODE_BITS, [
        "  capture_search #(",
        f"    .COMPARATORS({COMPARATORS}), .STEPS({len(SEARCH_STEPS)}),",
        f"    .FIRST_STEP({round(SEARCH_STEPS[0] / LSB)}), .SMALL({round(SMALL / LSB)}),",
        f"    .FULL({round(FULL_SCALE / LSB)}), .FULL_PERIODS({FULL_SCALE_PERIODS}), .WIDTH({CODE_BITS}),",
        f"    .CENTRES({{{words}}}),",
        f'    .LOG("{log}")',
        "  ) search (",
        "    .sample(digital_in[0]),",
        f"    .high(digital_in[{COMPARATORS}:1]),",
        "    .code(digital_out)",
        "  );"])


def search_levels(centres, decisions):
    """Every level of the search and capture sequence (LSBs) and the thresholds found.

    centres: starting thresholds; decisions: the decision of each trial in turn, True for a
    one. It repeats the bench's state machine.
    """
    centres = [int(c) for c in centres]
    if len(centres) != COMPARATORS or len(decisions) != TRIALS:
        raise CaptureError(f"{len(centres)} thresholds and {len(decisions)} decisions, not "
                           f"{COMPARATORS} and {TRIALS}")
    steps = [round(step / LSB) for step in SEARCH_STEPS]
    levels = []
    for trial, high in enumerate(decisions):
        k = trial % COMPARATORS
        levels.append(centres[k])
        centres[k] += -steps[trial // COMPARATORS] if high else steps[trial // COMPARATORS]
    small, full = round(SMALL / LSB), round(FULL_SCALE / LSB)
    levels.append(-full)
    for centre in centres:
        levels += [centre + small, centre - small]
    levels += [full if index % 2 == 0 else -full for index in range(FULL_SCALE_PERIODS)]
    return levels, centres


def read_search_log(path):
    """Edges (time in s, decisions row 0 first, level) and found thresholds from the search log."""
    path = Path(path)
    if not path.exists():
        raise CaptureError(f"{path} is missing")
    edges, centres = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if (len(fields) == 4 and fields[0] == "E" and fields[1].isdigit()
                and len(fields[2]) == COMPARATORS and set(fields[2]) <= {"0", "1"}
                and re.fullmatch(r"-?\d+", fields[3])):
            edges.append((int(fields[1]) * 1e-12, [bit == "1" for bit in fields[2]], int(fields[3])))
        elif (len(fields) == COMPARATORS + 1 and fields[0] == "C" and centres is None
              and all(re.fullmatch(r"-?\d+", field) for field in fields[1:])):
            centres = [int(field) for field in fields[1:]]
        else:
            raise CaptureError(f"{path} line {number} does not parse: {line!r}")
    if len(edges) != TRIALS + CAPTURE_LEVELS or centres is None:
        raise CaptureError(f"{path} holds {len(edges)} edges of {TRIALS + CAPTURE_LEVELS}"
                           + ("" if centres is not None else " and no thresholds"))
    return edges, centres


def check_search(edges, found, start, changes, lead=None):
    """Decisions of every trial, once the log is shown to follow the bench's state machine.

    The decision of trial j is read at edge j + 1. Levels or thresholds that do not follow
    from the decisions, or an edge away from its change less `lead`, fail.
    """
    lead = sample_lead() if lead is None else lead
    if len(edges) != len(changes):
        raise CaptureError(f"{len(edges)} search edges for {len(changes)} input changes")
    for (when, _, _), change in zip(edges, changes):
        if abs(when - (change - lead + trim.BRIDGE_DELAY)) > EDGE_TOLERANCE:
            raise CaptureError(f"a search edge at {when * 1e12:.1f} ps, away from the change at "
                               f"{change * 1e12:.1f} ps")
    decisions = [edges[trial + 1][1][trial % COMPARATORS] for trial in range(TRIALS)]
    levels, centres = search_levels(start, decisions)
    if [level for _, _, level in edges] != levels or centres != list(found):
        raise CaptureError("the search log does not follow from its own decisions")
    return decisions


def check_source(waves, values, changes, tolerance=SOURCE_TOLERANCE, edge=INPUT_EDGE):
    """Fail unless the bench source holds every value between changes and moves at each change."""
    time = waves["time"]
    source = waves["eqp_src"] - waves["eqn_src"]
    ends = list(changes[1:]) + [changes[-1] + PERIOD]
    middles = [changes[0] / 2] + [(start + end) / 2 for start, end in zip(changes, ends)]
    if middles[-1] > time[-1]:
        raise CaptureError("the run ends before the last input value")
    held = np.interp(middles, time, source)
    error = np.max(np.abs(held - np.asarray(values)))
    if error > tolerance:
        raise CaptureError(f"the bench source is {error * 1e3:.3f} mV away from its values")
    for index, change in enumerate(changes):
        before, after = values[index], values[index + 1]
        if abs(after - before) < 8 * LSB:
            continue
        window = (time > change - edge) & (time < change + edge)
        middle = clocks.edge_times(time[window], source[window], (before + after) / 2,
                                   falling=after < before)
        if middle.size != 1 or abs(middle[0] - change) > 2e-12:
            raise CaptureError(f"the input change at {change * 1e12:.1f} ps is not centred on it")


# edges and windows

def transitions(time, wave, vdd, fraction=GLITCH_FRACTION, start=-np.inf):
    """Every move of an output from `start` on as (time, sense, 10 to 90 % time) in order.

    A crossing of vdd/2 is an edge, sense +1 rising or -1 falling. A crossing of the band
    `fraction` of vdd from either rail that belongs to no edge is a glitch, sense 0 and no
    transition time, since a held output that leaves its rail is still changing. Moves before
    `start`, where the outputs may still be leaving their operating point, are passed over.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    levels = (fraction * vdd, (1 - fraction) * vdd)
    band = {(level, falling): clocks.edge_times(time, wave, level, falling=falling)
            for level in levels for falling in (False, True)}
    found, used = [], {key: set() for key in band}
    for sense in (1, -1):
        falling = sense < 0
        start_level, end_level = (levels[1], levels[0]) if falling else levels
        for moment in clocks.edge_times(time, wave, vdd / 2, falling=falling):
            if moment < start:
                continue
            starts, ends = band[(start_level, falling)], band[(end_level, falling)]
            before = np.nonzero(starts <= moment)[0]
            after = np.nonzero(ends >= moment)[0]
            if before.size == 0 or after.size == 0:
                raise CaptureError(f"an output edge at {moment * 1e12:.1f} ps does not reach a rail")
            used[(start_level, falling)].add(int(before[-1]))
            used[(end_level, falling)].add(int(after[0]))
            found.append((float(moment), sense, float(ends[after[0]] - starts[before[-1]])))
    for key, moments in band.items():
        for index, moment in enumerate(moments):
            if index not in used[key] and moment >= start:
                found.append((float(moment), 0, float("nan")))
    return sorted(found)


def edge_windows(changes, launches, captures, period=PERIOD):
    """Each output change against the launching and capturing clk_adc edges.

    changes: times of output edges (s). launches: clk_adc edges that start the evaluations
    (rising for sub-ADC A, falling for B). captures: the edges that capture (falling for A,
    rising for B). For each change, the launch is the last launching edge before it, the change
    is captured by the first capturing edge after that launch (setup = capture - change), and it
    ends the value taken by the last capturing edge before that launch (hold = change -
    capture). Returns arrays (delay after launch, setup, hold).
    """
    changes = np.asarray(changes, dtype=float)
    launches = np.asarray(launches, dtype=float)
    captures = np.asarray(captures, dtype=float)
    delays, setups, holds = [], [], []
    for change in changes:
        earlier = launches[launches < change]
        if earlier.size == 0:
            raise CaptureError(f"no launching edge before the output edge at {change * 1e12:.1f} ps")
        launch = earlier[-1]
        if change - launch >= period:
            raise CaptureError(f"an output edge {(change - launch) * 1e12:.1f} ps after its launch")
        previous = captures[captures < launch]
        following = captures[captures > launch]
        if previous.size == 0 or following.size == 0:
            raise CaptureError(f"no capturing edge either side of the launch at {launch * 1e12:.1f} ps")
        delays.append(change - launch)
        setups.append(following[0] - change)
        holds.append(change - previous[-1])
    return np.array(delays), np.array(setups), np.array(holds)


def worst_window(delays, setups, holds):
    """Worst setup and hold room and the window they leave, with the delay range (s)."""
    if len(delays) == 0:
        raise CaptureError("no output edge to judge")
    setup, hold = float(np.min(setups)), float(np.min(holds))
    return {"setup": setup, "hold": hold, "window": setup + hold,
            "delay_min": float(np.min(delays)), "delay_max": float(np.max(delays))}


def value_indexes(launches, apertures, input_changes, values, slack=PERIOD / 4):
    """Index of the input value that each launch's evaluation takes.

    The evaluation takes what its sub-ADC held at the aperture nearest the launch, that is the
    value set by the last input change before that aperture (0 before the first change).
    """
    launches = np.asarray(launches, dtype=float)
    apertures = np.asarray(apertures, dtype=float)
    if apertures.size == 0:
        raise CaptureError("no aperture to match the launches with")
    nearest = apertures[np.argmin(np.abs(apertures[None, :] - launches[:, None]), axis=1)]
    far = np.abs(nearest - launches) > slack
    if np.any(far):
        raise CaptureError(f"no aperture within {slack * 1e12:.0f} ps of the launch at "
                           f"{launches[far][0] * 1e12:.1f} ps")
    indexes = np.searchsorted(np.asarray(input_changes, dtype=float), nearest, side="right")
    if np.any(indexes >= len(values)):
        raise CaptureError("more input changes than values")
    return indexes


def expected_levels(indexes, values, thresholds, offset=0.0):
    """Decision (0 or 1) of every comparator for each value index: above its threshold."""
    values = np.asarray(values, dtype=float)[np.asarray(indexes)]
    return (values[:, None] > np.asarray(thresholds, dtype=float)[None, :] + offset).astype(int)


def captured_levels(time, waves, captures, vdd):
    """Level (0 or 1) of each output at each capturing edge."""
    return np.array([[int(np.interp(capture, time, wave) > vdd / 2) for wave in waves]
                     for capture in captures])


# bench

def measure(workdir, header, netlist, vdd, wire=2):
    """Run the aperture, ladder and capture decks at the corner; return figures and edges."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # aperture at code 0 and the duty loop's running level, from the aperture deck
    plan = clocks.code_schedule([0], trail=clocks.APERTURE_TRAIL, lead=clocks.APERTURE_LEAD)
    waves, switch_threshold, _, cpu = clocks.run_aperture_deck(workdir / "aperture", header, netlist,
                                                               wire, [0], schedule=plan)
    aperture_b = float(clocks.aperture_result(waves, switch_threshold, plan["windows"])["delay_b"][0]) % PERIOD
    # the run ends on the window's last instant, which rounding can put a hair short of it
    first, last = plan["windows"][0]
    loop_start = float(clocks.window_means(waves["time"], waves["loop"],
                                           [(first, min(last, waves["time"][-1]))])[0])

    # thresholds at the corner
    decks.spiceinit(workdir)
    (workdir / "ladder.sp").write_text(ladder_deck(header, netlist))
    text, used = clocks.run_ngspice(workdir, "ladder.sp", LADDER_MARKER)
    cpu += used
    taps, replica = read_ladder(text)
    start = [round(centre / LSB) for centre in taps - REPLICA_WEIGHT * replica]

    # one run: the search, then the capture sequence about the thresholds it found
    folder = workdir / "capture"
    folder.mkdir(exist_ok=True)
    decks.spiceinit(folder)
    vvp = trim.compile_wrapper(folder, "capture", "capture_search_top", search_wrapper(start),
                               SEARCH_SOURCE)
    changes = change_instants(aperture_b, TRIALS + CAPTURE_LEVELS)
    stop = changes[-1] + PERIOD + TAIL
    source = source_lines(changes[0] - sample_lead(), vdd, vvp)
    (folder / "capture.sp").write_text(deck_text(header, netlist, wire, source, loop_start, stop,
                                                 TIME_STEP))
    log, used = clocks.run_ngspice(folder, "capture.sp", MARKER)
    cpu += used
    waves = clocks.read_waves(folder / "waves.txt", OUTPUTS + PROBES)

    edges, found = read_search_log(folder / SEARCH_LOG)
    decisions = check_search(edges, found, start, changes)
    values = np.concatenate([[-FULL_SCALE], LSB * np.array([level for _, _, level in edges])])
    check_source(waves, values, changes)
    trials = {trial + 1: trial % COMPARATORS for trial in range(TRIALS)}
    read = trial_decisions(waves, vdd, values, changes, switch_threshold, trials)
    if [read[trial + 1] for trial in range(TRIALS)] != decisions:
        trial = next(t for t in range(TRIALS) if read[t + 1] != decisions[t])
        raise CaptureError(f"the search read comparator {trial % COMPARATORS} of trial {trial} "
                           "other than the capturing edge did")
    bracketed(np.reshape(decisions, (len(SEARCH_STEPS), COMPARATORS)))

    centres = LSB * np.array(found)
    sequence, kinds, targets = input_sequence(centres)
    if not np.allclose(values[TRIALS + 1:], sequence, rtol=0, atol=LSB / 4):
        raise CaptureError("the capture sequence does not run about the thresholds found")
    kinds = ["lead"] + ["search"] * TRIALS + kinds
    targets = np.concatenate([[-1] * (TRIALS + 1), targets])
    result = judge(waves, vdd, values, kinds, targets, changes, centres, 0.0, switch_threshold,
                   start=changes[TRIALS])
    result["figures"]["threshold_shift_mv"] = float(np.max(np.abs(centres - taps))) * 1e3
    result["cpu_s"] = cpu
    result["cpu_s_per_ns"] = clocks.transient_seconds(log) / (stop * 1e9)
    result["loop_start_v"] = loop_start
    result["replica_mv"] = replica * 1e3
    result["thresholds"] = centres
    return result


def trial_decisions(waves, vdd, values, changes, switch_threshold, trials, start=LEAD):
    """Decision of sub-ADC A's comparator on each value it is tried on, True for a one.

    trials maps a value's index to the comparator tried on it; the decision is that
    comparator's output at the capturing edge after the launch that takes the value.
    """
    time = waves["time"]
    launches = clocks.edge_times(time, waves["clk_adc"], vdd / 2)
    captures = clocks.edge_times(time, waves["clk_adc"], vdd / 2, falling=True)
    launches = launches[launches > start]
    hold_cm = (waves["xsa_a.holdp"] + waves["xsa_a.holdn"]) / 2
    apertures = clocks.aperture_times(time, waves["gate_a"], hold_cm, switch_threshold)
    guard("a", apertures, changes)
    indexes = value_indexes(launches, apertures, changes, values)
    decisions = {}
    for launch, index in zip(launches, indexes):
        following = captures[captures > launch]
        if index in trials and following.size:
            decisions[index] = bool(np.interp(following[0], time, waves[f"therm_a{trials[index]}"]) > vdd / 2)
    missing = [index for index in trials if index not in decisions]
    if missing:
        raise CaptureError(f"the run holds no decision on value {missing[0]}")
    return decisions


def bracketed(history):
    """Fail where a comparator decided alike on every trial, so its threshold lies off the range."""
    history = np.asarray(history, dtype=bool)
    stuck = np.nonzero(np.all(history, axis=0) | np.all(~history, axis=0))[0]
    if stuck.size:
        raise CaptureError(f"comparator {stuck[0]} decided alike on every trial, so its threshold lies "
                           f"more than {sum(SEARCH_STEPS) * 1e3:.1f} mV from the tap pair's")


def judge(waves, vdd, values, kinds, targets, changes, thresholds, offset, switch_threshold,
          start=LEAD):
    """Figures and the table of output edges of both sub-ADCs from the capture deck's waves."""
    time = waves["time"]
    clock_rises = clocks.edge_times(time, waves["clk_adc"], vdd / 2)
    clock_falls = clocks.edge_times(time, waves["clk_adc"], vdd / 2, falling=True)
    figures, rows = {}, []
    for side, launches, captures in (("a", clock_rises, clock_falls), ("b", clock_falls, clock_rises)):
        launches = launches[launches > start]
        if launches.size == 0:
            raise CaptureError(f"no launch of sub-ADC {side.upper()} after {start * 1e12:.1f} ps")
        hold_cm = (waves[f"xsa_{side}.holdp"] + waves[f"xsa_{side}.holdn"]) / 2
        apertures = clocks.aperture_times(time, waves[f"gate_{side}"], hold_cm, switch_threshold)
        guard(side, apertures, changes)
        indexes = value_indexes(launches, apertures, changes, values)
        outputs = [waves[f"therm_{side}{k}"] for k in range(COMPARATORS)]

        # every capture reads the decision that its input sets
        following = np.array([captures[captures > launch][0] if np.any(captures > launch) else np.nan
                              for launch in launches])
        judged = np.isfinite(following)
        expected = expected_levels(indexes[judged], values, thresholds, offset)
        read = captured_levels(time, outputs, following[judged], vdd)
        wrong = np.argwhere(read != expected)
        if wrong.size:
            number, k = wrong[0]
            raise CaptureError(f"sub-ADC {side.upper()} comparator {k} captured {read[number, k]} at "
                               f"{following[judged][number] * 1e12:.1f} ps, not {expected[number, k]}")

        # output moves with the decision that made them
        edges, seen = [], set()
        for k, wave in enumerate(outputs):
            # the evaluation before the first judged launch may still be moving its outputs
            for moment, sense, slew in transitions(time, wave, vdd, start=launches[0]):
                number = np.searchsorted(launches, moment) - 1
                if number < 0:
                    raise CaptureError(f"output {side}{k} moves before the first launch")
                index = indexes[number]
                if kinds[index] == "small" and targets[index] == k:
                    kind = "small"
                elif kinds[index] == "large":
                    kind = "large"
                else:
                    kind = "other"
                seen.add((k, sense, kind))
                edges.append((k, moment, sense, slew, kind, float(values[index] - thresholds[k] - offset)))
        missing = [(k, sense, kind) for k in range(COMPARATORS) for sense in (1, -1)
                   for kind in ("small", "large") if (k, sense, kind) not in seen]
        if missing:
            k, sense, kind = missing[0]
            raise CaptureError(f"sub-ADC {side.upper()} comparator {k} has no {kind} "
                               f"{'rising' if sense > 0 else 'falling'} edge ({len(missing)} missing)")

        delays, setups, holds = edge_windows([edge[1] for edge in edges], launches, captures)
        worst = worst_window(delays, setups, holds)
        slews = np.array([edge[3] for edge in edges if edge[2] != 0])
        figures.update({
            f"change_earliest_{side}_ps": float(np.min(holds)) * 1e12,
            f"change_latest_{side}_ps": float(np.max(holds)) * 1e12,
            f"capture_setup_{side}_ps": worst["setup"] * 1e12,
            f"capture_hold_{side}_ps": worst["hold"] * 1e12,
            f"window_{side}_ps": worst["window"] * 1e12,
            f"window_start_{side}_ps": -worst["setup"] * 1e12,
            f"window_end_{side}_ps": worst["hold"] * 1e12,
            f"input_delay_min_{side}_ps": worst["delay_min"] * 1e12,
            f"input_delay_max_{side}_ps": worst["delay_max"] * 1e12,
            f"transition_{side}_ps": float(np.max(slews)) * 1e12,
            f"glitches_{side}": sum(1 for edge in edges if edge[2] == 0),
        })
        for edge, delay, setup, hold in zip(edges, delays, setups, holds):
            rows.append((side, *edge, delay, setup, hold))
    duty = clk_duty(clock_rises[clock_rises > start], clock_falls[clock_falls > start])
    figures.update(clk_adc_duty_min_pct=duty[0], clk_adc_duty_max_pct=duty[1])
    return {"figures": figures, "edges": rows}


def guard(side, apertures, changes, after=GUARD_AFTER_B, before=GUARD_BEFORE_A, edge=INPUT_EDGE):
    """Fail where an input change comes too close after B's aperture or too close before A's."""
    for change in changes:
        prior = apertures[apertures < change]
        later = apertures[apertures > change]
        if side == "b" and (prior.size == 0 or change - edge / 2 - prior[-1] < after):
            raise CaptureError(f"the input change at {change * 1e12:.1f} ps is not {after * 1e12:.0f} ps "
                               "after sub-ADC B's aperture")
        if side == "a" and (later.size == 0 or later[0] - change - edge / 2 < before):
            raise CaptureError(f"the input change at {change * 1e12:.1f} ps is not {before * 1e12:.0f} ps "
                               "ahead of sub-ADC A's aperture")


def clk_duty(rises, falls, period=PERIOD):
    """Least and greatest high time of clk_adc in percent of the period, over whole pulses."""
    highs = [fall - rises[rises < fall][-1] for fall in falls if np.any(rises < fall)]
    highs = [high for high in highs if high < period]
    if not highs:
        raise CaptureError("clk_adc shows no whole high pulse")
    return 100.0 * min(highs) / period, 100.0 * max(highs) / period


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise CaptureError(f"{missing} is not set")
