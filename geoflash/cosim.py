"""Co-simulation of rx_core in ngspice through d_cosim and Icarus.

The wrapper module rx_core_cosim has one input and one output vector. Bit j of
each is entry j of INPUTS or OUTPUTS, carried in wrapper port j // 32 at bit
j % 32, because ivlng passes at most 32 bits a port. Comparator i of a sub-ADC
takes trim_a(6i) to trim_a(6i+5), or trim_b, as its trim0 to trim5. cal_sel0 to
cal_sel14 select comparator k of both sub-ADCs in cal. They follow the trim search,
or the cal_sel register in manual mode, so the preload of regmap.write_codes keeps
them low.

The wrapper writes words.txt in ngspice's working folder, one line a valid word:

    W <time_ps> <data hex> <y0> .. <y15> <code0> .. <code15> <checker errors>

Sample 0 is the oldest and comes from sub-ADC A, odd samples from B. y is the
equalised level in 1/64 of 10 mV (y * 10 / 64 mV at the ADC input) and the
decision is y >= 0. The error count is the PRBS7 checker's at the same clk_word
edge, one word behind data.
"""

import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from geoflash import clocks, flow

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "benches" / "lane" / "rx_core_cosim.sv"
RTL = ROOT / "rtl"

INPUTS = (
    ["clk_adc", "rst_n", "idle"]
    + [f"therm_a{i}" for i in range(15)]
    + [f"therm_b{i}" for i in range(15)]
)
OUTPUTS = (
    [f"trim_a{j}" for j in range(90)]
    + [f"trim_b{j}" for j in range(90)]
    + ["cal_en"]
    + clocks.control_nets()
    + ["clk_en_a", "clk_en_b"]
    + [f"data{j}" for j in range(16)]
    + ["data_valid", "clk_word", "link_up"]
    + [f"cal_sel{k}" for k in range(15)]
)

# bridged with swapped levels, and inverted in the wrapper to match: d_cosim holds every output
# low in the operating point, which with all selects and signs low leaves every interpolator cell
# off and both pass devices of each phase on, and at ff_cold that operating point did not
# converge. With these inverted it is code 0
INVERTED = frozenset(["pi_signb0", "pi_signb1"] + [f"pi_selb{j}" for j in range(clocks.CELLS)])

PORT_BITS = 32
BRIDGE_DELAY = 1e-12
COSIM_DELAY = 3e-12
EDGE = 15e-12


def _namer(nodes):
    if nodes is None:
        return lambda signal: signal
    if callable(nodes):
        return nodes
    if isinstance(nodes, dict):
        unknown = set(nodes) - set(INPUTS) - set(OUTPUTS)
        if unknown:
            raise ValueError(f"nodes names no port of rx_core_cosim: {sorted(unknown)}")
        return lambda signal: nodes.get(signal, signal)
    raise ValueError("nodes must be None, a dict or a function")


def _vector(names, per_line=12):
    rows = [" ".join(names[i:i + per_line]) for i in range(0, len(names), per_line)]
    return ["+ " + row for row in rows]


def _cosim_order(nodes):
    """Node order of a d_cosim vector: ports in turn, each from its top bit down."""
    ordered = []
    for start in range(0, len(nodes), PORT_BITS):
        ordered += nodes[start:start + PORT_BITS][::-1]
    return ordered


def deck_lines(vvp, nodes=None, instance="core"):
    """ngspice lines that connect rx_core to the analog nodes of a deck.

    `nodes` gives the analog node of each port in INPUTS and OUTPUTS: a dict
    (ports it leaves out keep their own name) or a function of the port name.
    The deck must define `.param vdd`, and rst_n must be low when the run starts,
    since the flip-flops reset asynchronously and the preload runs on its rising
    edge. Inputs switch at vdd/2 with no band, because a band passes X, which
    Icarus takes as a clock edge.
    """
    name = _namer(nodes)
    analog_in = [name(s) for s in INPUTS]
    analog_out = [name(s) for s in OUTPUTS]
    for node in analog_in + analog_out:
        if not isinstance(node, str) or not node or any(c.isspace() for c in node):
            raise ValueError(f"bad node name {node!r}")
    digital_in = [f"{instance}_i_{s}" for s in INPUTS]
    digital_out = [f"{instance}_o_{s}" for s in OUTPUTS]

    # a dac_bridge of about 200 bits aborts ngspice in realloc, so the bridges
    # are cut into the same groups of 32 as the wrapper's ports
    lines = []
    for group, start in enumerate(range(0, len(INPUTS), PORT_BITS)):
        span = slice(start, start + PORT_BITS)
        lines.append(f"a{instance}_in{group} [")
        lines += _vector(analog_in[span]) + ["+ ] ["] + _vector(digital_in[span])
        lines.append(f"+ ] {instance}_adc")
    lines.append(
        f".model {instance}_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})"
    )

    lines.append(f"a{instance} [")
    lines += _vector(_cosim_order(digital_in)) + ["+ ] ["]
    lines += _vector(_cosim_order(digital_out)) + [f"+ ] {instance}_rtl"]
    lines.append(
        f'.model {instance}_rtl d_cosim simulation="ivlng" sim_args=["{Path(vvp)}"] '
        f"delay={COSIM_DELAY:g}"
    )

    for group, start in enumerate(range(0, len(OUTPUTS), PORT_BITS)):
        for suffix, inverted in (("", False), ("n", True)):
            chosen = [j for j in range(start, min(start + PORT_BITS, len(OUTPUTS)))
                      if (OUTPUTS[j] in INVERTED) == inverted]
            if not chosen:
                continue
            lines.append(f"a{instance}_out{group}{suffix} [")
            lines += _vector([digital_out[j] for j in chosen]) + ["+ ] ["]
            lines += _vector([analog_out[j] for j in chosen])
            lines.append(f"+ ] {instance}_dac{suffix}")
    # an unknown output reads as 0, so the sub-ADC clocks stay gated through the first
    # operating point; with both banks' comparators evaluating it often fails to converge
    lines.append(
        f".model {instance}_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 "
        f"t_rise={EDGE:g} t_fall={EDGE:g})"
    )
    lines.append(
        f".model {instance}_dacn dac_bridge(out_low={{vdd}} out_high=0 out_undef={{vdd}} "
        f"t_rise={EDGE:g} t_fall={EDGE:g})"
    )
    return lines


def compile_top(workdir, top, benches):
    """Compile `benches` and rtl/*.sv with Icarus into workdir/top.vvp; returns its path."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sources = [str(bench) for bench in benches] + sorted(str(p) for p in RTL.glob("*.sv"))
    target = workdir / f"{top}.vvp"
    run = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(target)] + sources,
        capture_output=True, text=True,
    )
    if run.returncode != 0 or not target.exists():
        raise RuntimeError(f"iverilog failed:\n{run.stdout}{run.stderr}")
    return target


def build(workdir):
    """Compile the wrapper and rtl/*.sv with Icarus into workdir; returns the .vvp path."""
    return compile_top(workdir, "rx_core_cosim", [WRAPPER])


# routed capture latency

LATENCY = ROOT / "benches" / "lane" / "capture_latency.txt"
# the flow's Liberty corner for the process of each of the lane's corners
FLOW_CORNERS = {"tt": "typical", "ss": "slow", "ff": "fast"}


def capture_delays(process, table=LATENCY):
    """(fall, rise, therm_a, therm_b) in ps for the wrapper's latency.txt at a corner of this process.

    The capture edges take the latest clock arrival at each sub-ADC's registers and the comparator
    outputs the earliest arrival at their D pins, since the late side of the capture, where the
    comparators' next decision comes, has the least room.
    """
    if process not in FLOW_CORNERS:
        raise ValueError(f"no flow corner for process {process!r}")
    try:
        latency = flow.read_latency_table(table)[FLOW_CORNERS[process]]
    except flow.FlowError as error:
        raise ValueError(str(error)) from None
    return latency["a"][1], latency["b"][1], latency["a"][2], latency["b"][2]


def write_latency(path, delays):
    path = Path(path)
    path.write_text(" ".join(f"{delay:.2f}" for delay in delays) + "\n")
    return path


REPLAY = ROOT / "benches" / "lane" / "rx_core_replay.sv"
TRIM_BITS = 6


def preset_line(codes):
    """preset.txt of the wrapper: trim_a, trim_b, pi_sign, pi_signb, pi_sel, pi_selb, cal_en,
    clk_en_a and clk_en_b in hex, as rx_core drives them from the preload of regmap.write_codes."""
    fields = []
    for side in ("trims_a", "trims_b"):
        trims = [int(code) for code in codes[side]]
        if len(trims) != 15 or any(not 0 <= code < 1 << TRIM_BITS for code in trims):
            raise ValueError(f"{side} must hold 15 codes of {TRIM_BITS} bits")
        fields.append(sum(code << (TRIM_BITS * index) for index, code in enumerate(trims)))
    code = int(codes["pi_code"])
    if not 0 <= code < clocks.CODES:
        raise ValueError(f"interpolator code {code} is outside 0..{clocks.CODES - 1}")
    levels = dict(zip(clocks.CONTROLS, clocks.code_controls(code)))
    for name, width in (("sign", 2), ("signb", 2), ("sel", clocks.CELLS), ("selb", clocks.CELLS)):
        fields.append(sum(levels[f"{name}{bit}"] << bit for bit in range(width)))
    for name in ("cal_en", "clk_en_a", "clk_en_b"):
        if codes[name] not in (0, 1):
            raise ValueError(f"{name} must be 0 or 1")
        fields.append(int(codes[name]))
    widths = (23, 23, 1, 1, 8, 8, 1, 1, 1)
    return " ".join(f"{value:0{width}x}" for value, width in zip(fields, widths)) + "\n"


def write_preset(path, codes):
    path = Path(path)
    path.write_text(preset_line(codes))
    return path


def build_replay(workdir):
    """Compile the replay testbench, the wrapper and rtl/*.sv; returns the .vvp path."""
    return compile_top(workdir, "rx_core_replay", [REPLAY, WRAPPER])


# clk_adc cycles that the replay runs ahead of the record, more than reset release needs
LEAD_CYCLES = 56
# the first word that rx_core logs after reset takes its sample 0 from the A capture on the
# falling clk_adc edge just before rising edge 49 after the release (the first is number 1):
# two edges of the clk_adc synchroniser, eight of the release's wait, four to the first
# clk_word edge and a word to the second, where the clk_word domain leaves reset, two words
# to the run enable, then the capture path
FIRST_WORD_RISING = 49


def _clock_lines(path):
    """(time_ps, clk_adc) of every line of captures.txt, and the half period at its end."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 5 or not fields[0].isdigit() or fields[1] not in ("0", "1"):
            raise ValueError(f"captures line {number} has no time and known clock: {line!r}")
        rows.append((int(fields[0]), int(fields[1])))
    changes = [moment for (moment, level), (_, before) in zip(rows[1:], rows) if level != before]
    if len(changes) < 17:
        raise ValueError("captures.txt holds too few clock edges for a replay")
    half = int(round(float(np.median(np.diff(changes[-17:])))))
    return rows, half


def replay_clock(path, lead_cycles=LEAD_CYCLES):
    """Lead-in, half period and the rising clk_adc edges of a replay of captures.txt, on the
    replay's time (the record's time plus the lead-in), as rx_core_replay makes them."""
    rows, half = _clock_lines(path)
    lead = 2 * lead_cycles * half
    edges = lead // half - 1
    level = rows[0][1] if edges % 2 else 1 - rows[0][1]
    rising = []
    for step in range(1, edges + 1):
        level = 1 - level
        if level:
            rising.append(step * half)
    for moment, value in rows:
        if value != level and value:
            rising.append(moment + lead)
        level = value
    return lead, half, rising


def replay_release(path, capture_ps, lead_cycles=LEAD_CYCLES):
    """Lead-in, half period and reset release (replay time, ps) that make the A capture at
    capture_ps (record time) sample 0 of the first word the replay logs."""
    lead, half, rising = replay_clock(path, lead_cycles)
    after = [index for index, moment in enumerate(rising) if moment > capture_ps + lead]
    if not after or after[0] < FIRST_WORD_RISING:
        raise ValueError(f"no room for reset release before the capture at {capture_ps} ps")
    index = after[0] - FIRST_WORD_RISING
    return lead, half, (rising[index] + rising[index + 1]) // 2


def replay(vvp, folder, capture_ps):
    """Run the replay in `folder`, which holds captures.txt, codes.txt and preset.txt, with the
    first logged word starting at the A capture at capture_ps. Returns the words it logged,
    unknown ones included, on the record's time."""
    folder = Path(folder)
    lead, half, release = replay_release(folder / "captures.txt", capture_ps)
    run = subprocess.run(["vvp", "-n", str(Path(vvp).resolve()), f"+lead={lead}",
                          f"+half={half}", f"+release={release}"],
                         cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / "replay.log").write_text(text)
    if run.returncode != 0 or "FATAL" in text or "rx_core_replay:" not in text:
        tail = "\n".join(text.splitlines()[-10:])
        raise RuntimeError(f"the replay of rx_core failed (exit {run.returncode}):\n{tail}")
    words = read_words(folder / "words.txt")
    return [replace(word, time_ps=word.time_ps - lead) for word in words]


def check_log(text, marker):
    """Raise unless an ngspice log ends its run with `marker` and Icarus reported no fatal error.

    ngspice keeps running after $fatal in the wrapper and exits with 0, so the log
    is the only record of it.
    """
    if "FATAL:" in text:
        line = next(line for line in text.splitlines() if "FATAL:" in line)
        raise RuntimeError(f"rx_core_cosim stopped: {line.strip()}")
    if marker not in text:
        raise RuntimeError(f"ngspice did not reach {marker!r}")


@dataclass(frozen=True)
class Word:
    time_ps: int
    data: int
    y: tuple
    codes: tuple
    errors: int
    unknown: bool = False

    @property
    def time(self):
        """Time of the clk_word edge that logged the word, in seconds."""
        return self.time_ps * 1e-12

    def bits(self):
        """Decisions, oldest first."""
        return [(self.data >> k) & 1 for k in range(16)]


def _parse(line, number):
    fields = line.split()
    if len(fields) != 36 or fields[0] != "W":
        raise ValueError(f"words line {number}: expected W and 35 fields, got {line!r}")
    # a word that took an unknown input prints x digits; it keeps only its time
    if any(letter in field for field in fields[2:] for letter in "xX"):
        if not fields[1].isdigit():
            raise ValueError(f"words line {number}: bad time: {line!r}")
        return Word(int(fields[1]), None, None, None, None, unknown=True)
    try:
        time_ps = int(fields[1])
        if len(fields[2]) != 4:
            raise ValueError("data is not 4 hex digits")
        data = int(fields[2], 16)
        y = tuple(int(v) for v in fields[3:19])
        codes = tuple(int(v) for v in fields[19:35])
        errors = int(fields[35])
    except ValueError as error:
        raise ValueError(f"words line {number}: {error}: {line!r}") from None
    if time_ps < 0 or errors < 0 or any(not 0 <= c <= 15 for c in codes):
        raise ValueError(f"words line {number}: value out of range: {line!r}")
    if any(abs(value) > 6000 for value in y):
        raise ValueError(f"words line {number}: level out of range: {line!r}")
    return Word(time_ps, data, y, codes, errors)


def read_words(path):
    """Parse words.txt; raises FileNotFoundError or ValueError on a garbled or empty file."""
    text = Path(path).read_text()
    words = [_parse(line, n) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not words:
        raise ValueError(f"{path} holds no words")
    if not text.endswith("\n"):
        raise ValueError(f"{path} ends in a partial line")
    return words


def level(code):
    """ADC level x = 2 code - 15, in 10 mV."""
    if not 0 <= code <= 15:
        raise ValueError(f"code {code} is outside 0..15")
    return 2 * code - 15


def equalise(codes, bank_a, bank_b, previous=0, start=3):
    """FFE and DFE of rx_core on a stream of codes whose sample 0 is from sub-ADC A.

    Returns (levels, decisions) for samples start .. len(codes) - 2. `previous` is
    the decision of sample start - 1.
    """
    if start < 3:
        raise ValueError("the post-cursor taps need three samples before start")
    x = [level(c) for c in codes]
    levels, decisions = [], []
    last = previous
    for k in range(start, len(x) - 1):
        bank = bank_b if k % 2 else bank_a
        f = (64 * x[k] + bank["wpre"] * x[k + 1] + bank["w1"] * x[k - 1]
             + bank["w2"] * x[k - 2] + bank["w3"] * x[k - 3])
        y = f - 4 * bank["dfe"] * (1 if last else -1) - 4 * bank["dc"]
        last = int(y >= 0)
        levels.append(y)
        decisions.append(last)
    return levels, decisions


@dataclass(frozen=True)
class Capture:
    side: str
    time_ps: int
    code: object


def _record_field(text, bits, number):
    if any(letter in text for letter in "xXzZ"):
        return None
    try:
        value = int(text, 16 if bits > 1 else 2)
    except ValueError:
        raise ValueError(f"captures line {number}: {text!r} is not a value") from None
    if not 0 <= value < 1 << bits:
        raise ValueError(f"captures line {number}: {text!r} is out of range")
    return value


def read_captures(path):
    """Samples that rx_core captures, from captures.txt, in the order it takes them.

    Sub-ADC A is taken on a falling clk_adc edge and B on the rising edge after it, so the list
    starts with the first A capture of the record. A code is the ones count of the comparator
    outputs, None where one of them is unknown.
    """
    text = Path(path).read_text()
    if not text.endswith("\n"):
        raise ValueError(f"{path} ends in a partial line")
    samples, clock, last = [], None, -1
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 5:
            raise ValueError(f"captures line {number}: expected 5 fields, got {line!r}")
        try:
            moment = int(fields[0])
        except ValueError:
            raise ValueError(f"captures line {number}: bad time {fields[0]!r}") from None
        if moment < last:
            raise ValueError(f"captures line {number} goes back in time")
        last = moment
        level = _record_field(fields[1], 1, number)
        _record_field(fields[2], 1, number)
        therm_a = _record_field(fields[3], 15, number)
        therm_b = _record_field(fields[4], 15, number)
        if level is None:
            raise ValueError(f"captures line {number}: clk_adc is unknown")
        if clock is not None and level != clock:
            if level == 0:
                code = None if therm_a is None else bin(therm_a).count("1")
                samples.append(Capture("a", moment, code))
            elif samples:
                code = None if therm_b is None else bin(therm_b).count("1")
                samples.append(Capture("b", moment, code))
        clock = level
    if not samples:
        raise ValueError(f"{path} holds no capture")
    return samples


def first_capture(samples, instant_ps):
    """The first A capture after an instant (ps): the falling clk_adc edge that takes the
    sample of sub-ADC A's aperture at that instant."""
    for sample in samples:
        if sample.side == "a" and sample.time_ps > instant_ps:
            return sample.time_ps
    raise ValueError(f"no A capture after {instant_ps} ps")


def word_starts(words, samples):
    """Index in `samples` (read_captures) of sample 0 of each known word.

    The codes of the known words must match one stretch of the captures exactly, starting on an
    A capture; a second match or none raises.
    """
    known = [word for word in words if not word.unknown]
    if not known:
        raise ValueError("no known word to place among the captures")
    first = words.index(known[0])
    if any(word.unknown for word in words[first:first + len(known)]):
        raise ValueError("known words are not one run")
    stream = [code for word in known for code in word.codes]
    codes = [sample.code for sample in samples]
    matches = [position for position in range(len(samples) - len(stream) + 1)
               if samples[position].side == "a" and codes[position:position + len(stream)] == stream]
    if len(matches) != 1:
        raise ValueError(f"the words match the captures at {len(matches)} places, not one")
    starts = [None] * len(words)
    for number in range(len(known)):
        starts[first + number] = matches[0] + 16 * number
    return starts
