"""Comparator offset trim: successive approximation, offset and decision time in ngspice."""

import os
import pathlib
import re
import subprocess

import numpy as np

from geoflash import mismatch

SEARCH_SOURCE = pathlib.Path(__file__).resolve().parent.parent / "benches" / "offset_search.sv"
TRIM_SOURCE = pathlib.Path(__file__).resolve().parent.parent / "benches" / "trim_search.sv"
MARKER = "trim_run_complete"
BITS = 6
CODES = 1 << BITS
MIDSCALE = CODES // 2
# the code whose side-a replica gate lies nearest the side-b midscale, where the trim adds no offset
BALANCE_CODE = 27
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
# a deck that ends on a read clock edge runs this long past that edge's source, beyond the
# bank clock's crossing at every corner (31 ps after the source at tt)
EDGE_LEAD = 80e-12

SOURCE_OHMS = 300.0
SOURCE_FARADS = 2e-15
OUTPUT_WIRE_FARADS = 3e-15
CLOCK_WIRE_FARADS = 15e-15

OFFSET_SPAN = 0.256
OFFSET_STEPS = 10
OVERDRIVE = 0.002

# in-run offset search. Devices are silent in a transient, so one decision a step is
# enough after the warm-up cycle. outp holds its decision through the reset half cycle,
# so it is read there and the next difference settles long before the following evaluation
SEARCH_SAMPLE_DELAY = 35e-12
SEARCH_TAIL = 20e-12
SAMPLE_TOLERANCE = 5e-12
PROBE_TOLERANCE = 0.25
MAX_SEARCH_BITS = 16
PORT_BITS = 32
# a d_cosim instance of 400 connections aborted ngspice in realloc and one of 397 ran, so
# a search deck takes whole banks within 384
SEARCH_CONNECTIONS = 384
BRIDGE_DELAY = 1e-12
COSIM_DELAY = 3e-12

# the sequencer's search, in clk_adc cycles as rtl/sequencer.sv and rtl/adc_capture.sv time
# it: a trial of six words of eight decisions, voted on sub-ADC A's evaluations 26 to 33
# after the trial's edge (read on the falling edges) and B's 26.5 to 33.5 (read on the
# rising edges 27 to 34). The chip waits a word for the trims to arrive before their settling.
VOTE_WORD = 8
VOTE_MAJORITY = 5
SEQUENCER_TRIAL_WORDS = 6
SEQUENCER_TRIAL_CYCLES = SEQUENCER_TRIAL_WORDS * VOTE_WORD
SEQUENCER_READ_A = 26
# The bench drives the trims at the trial's edge and its transient is noiseless, so it reads
# the settling and then the voted word, A's evaluations 10 to 17 and B's 10.5 to 17.5, and its
# trial ends on the rising edge of its last read (cycle 18), where the sequencer's runs 48
# cycles. Each step then starts from trim nodes that have settled 18 cycles in place of 48,
# which is harsher, never gentler. Row comparator_trim_settle holds the error 9 cycles after a
# 16-code step within 0.5 mV. The settle deck reads at most 0.018 mV there (ss_cold), and at tt
# the error shrinks to 0.31 of itself each cycle, so a few nV are left after 18 cycles, and
# about 2 uV for a trim that only just meets the row
READ_A = 10
READ_B = 11
TRIAL_CYCLES = READ_B + VOTE_WORD - 1
# two evaluations of each sub-ADC ahead of the first trial's votes
FIRST_CYCLE = 8
TRIM_EDGE = 15e-12
PIN_TOLERANCE = 0.05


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


def worst(values):
    """Name and value of the largest magnitude in a mapping; a missing value is the worst."""
    if not values:
        raise ValueError("nothing to pick a worst from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            return name, None
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def reach(offset_low_code, offset_balance_code, offset_high_code):
    """Shorter side of the trim's reach from offsets at code 0, the balance code and code 63."""
    values = (offset_low_code, offset_balance_code, offset_high_code)
    if any(value is None for value in values):
        return None
    return min(offset_low_code - offset_balance_code, offset_balance_code - offset_high_code)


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


def deck_text(header, netlist, rows, cm, output, cycles=None, clock_probe=False,
              search=None, fill=True, sequencer=None, stop=None, step=TIME_STEP_MAX):
    """One deck with every comparator in `rows` on banks of 15 sharing a clock net.

    Each row holds the comparator's name, select, threshold_v, code and difference (the
    applied inp - inn less its threshold), and may hold a swing by which the difference
    alternates each cycle. Banks left short are filled with comparators at midscale and
    zero input, so every clock net carries 15 loads, unless `fill` is false.

    With `search` (bits, vvp and the decision level) the difference of each row is instead
    low + lsb * code, from the row's own low and lsb and the code that the compiled
    offset search sets after every decision.

    With `sequencer` (vvp, the decision level and rows_a) the trim bits of each row come
    from the compiled trim search, and the banks from row rows_a on are clocked half a
    period after the others.

    A deck without a search ends at `stop` if given, in place of a lead after `cycles`, and
    every deck takes time steps of at most `step`.
    """
    count = len(rows)
    banks = -(-count // BANK_SIZE)
    if sequencer is not None:
        stop = trim_search_instants()["stop"]
    elif search is None:
        cycles = WARMUP_CYCLES + DECISION_CYCLES if cycles is None else cycles
        stop = CLOCK_DELAY + cycles * CLOCK_PERIOD + SAMPLE_LEAD if stop is None else stop
    else:
        stop = search_instants(search["bits"])[-1] + SEARCH_TAIL
    lines = [f"trim run of {count} comparators", f".include {header}", f".include {netlist}",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", ""]

    # clock, a two-stage driver per bank
    lines += [f"vclk clksrc 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} "
              f"{CLOCK_PERIOD / 2 - CLOCK_EDGE:.4g} {CLOCK_PERIOD:.4g})",
              "rclk clksrc clkin 100"]
    late = [] if sequencer is None else range(sequencer["rows_a"] // BANK_SIZE, banks)
    if late:
        lines += [f"vclkb clksrcb 0 pulse(0 {{vdd}} {CLOCK_DELAY + CLOCK_PERIOD / 2:.4g} {CLOCK_EDGE:.4g} "
                  f"{CLOCK_EDGE:.4g} {CLOCK_PERIOD / 2 - CLOCK_EDGE:.4g} {CLOCK_PERIOD:.4g})",
                  "rclkb clksrcb clkinb 100"]
    for bank in range(banks):
        source = "clkinb" if bank in late else "clkin"
        lines += [f"Nckm{bank}_p ckm{bank} {source} vdd vdd pmos_lvt l=20n nfin=8",
                  f"Nckm{bank}_n ckm{bank} {source} vss vss nmos_lvt l=20n nfin=6",
                  f"Nck{bank}_p ck{bank} ckm{bank} vdd vdd pmos_lvt l=20n nfin=24",
                  f"Nck{bank}_n ck{bank} ckm{bank} vss vss nmos_lvt l=20n nfin=16",
                  f"cck{bank} ck{bank} 0 {{{CLOCK_WIRE_FARADS:.4g}*cspread}}"]
    lines.append("")

    # trim levels, one set per code in use
    slots = [dict(row) for row in rows]
    for _ in range(banks * BANK_SIZE - count if fill else 0):
        slots.append({"code": MIDSCALE, "threshold_v": 0.0, "difference": 0.0, "select": None})
    static = slots if sequencer is None else slots[count:]
    for code in sorted({slot["code"] for slot in static}):
        for bit, level in enumerate(code_bits(code)):
            lines.append(f"vcode{code}_{bit} code{code}_{bit} 0 {'{vdd}' if level else '0'}")
    lines.append("")

    # comparators with their sources and loads
    shift = CLOCK_DELAY + CLOCK_PERIOD / 2 + INPUT_SHIFT
    alters = []
    for k, slot in enumerate(slots):
        threshold = slot["threshold_v"]
        levels = {"rp": f"{cm + threshold / 2:.6f}", "rn": f"{cm - threshold / 2:.6f}"}
        sources = {}
        if search is not None and k < count:
            weights = " + ".join(f"{1 << bit}*v(pr{k}_{bit})" for bit in range(search["bits"]))
            applied = f"({threshold + slot['low']:.6e} + {slot['lsb']:.6e}*({weights}))"
            sources = {pin: f"b{pin}{k} s{pin}{k} 0 v={cm:.6f} {sign} {applied}/2"
                       for pin, sign in (("ip", "+"), ("in", "-"))}
        elif slot.get("swing", 0.0):
            applied = threshold + slot["difference"]
            first, second = applied + slot["swing"], applied - slot["swing"]
            levels.update({pin: f"pulse({cm + sign * first / 2:.6f} {cm + sign * second / 2:.6f} "
                                    f"{shift:.4g} {INPUT_EDGE:.4g} {INPUT_EDGE:.4g} "
                                    f"{CLOCK_PERIOD - INPUT_EDGE:.4g} {2 * CLOCK_PERIOD:.4g})"
                               for pin, sign in (("ip", 1), ("in", -1))})
        else:
            applied = threshold + slot["difference"]
            levels.update({"ip": f"{cm + applied / 2:.6f}", "in": f"{cm - applied / 2:.6f}"})
        sources.update({pin: f"v{pin}{k} s{pin}{k} 0 {source}" for pin, source in levels.items()})
        for pin in ("ip", "in", "rp", "rn"):
            lines += [sources[pin],
                      f"r{pin}{k} s{pin}{k} {pin}{k} {SOURCE_OHMS:g}",
                      f"c{pin}{k} {pin}{k} 0 {SOURCE_FARADS:.3g}"]
        if sequencer is not None and k < count:
            trims = " ".join(f"tp{k}_{bit}" for bit in range(BITS))
        else:
            trims = " ".join(f"code{slot['code']}_{bit}" for bit in range(BITS))
        lines += [f"xcmp{k} ip{k} in{k} rp{k} rn{k} ck{k // BANK_SIZE} {trims} op{k} on{k} vdd vss comparator",
                  f"cop{k} op{k} 0 {{{OUTPUT_WIRE_FARADS:.4g}*cspread}}",
                  f"Nlogic{k}_p lg{k} op{k} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Nlogic{k}_n lg{k} op{k} vss vss nmos_lvt l=20n nfin=2"]
        if slot["select"] is not None:
            alters += mismatch.alter_lines(select={slot["select"]: f"xcmp{k}"})

    checks = []
    if sequencer is not None:
        lines += [""] + trim_search_lines(count, sequencer)
        vectors = "v(vdd) " + " ".join(f"v(tp{k}_{bit})" for k in range(count) for bit in range(BITS))
        checks = trim_check_lines(count)
    elif search is None:
        vectors = " ".join(f"v(op{k})" for k in range(count))
    else:
        lines += [""] + search_lines(count, search)
        vectors = " ".join(f"v(ip{k}) v(in{k})" for k in range(count))
    if clock_probe:
        vectors += " " + " ".join(f"v(ck{bank})" for bank in range(banks))
    lines += ["", ".options klu", ".control", f"save {vectors}"] + alters + [
        f"tran 0.5p {stop:.4g} 0 {step:.3g}"] + checks + (
        [f"wrdata {output} {vectors}"] if sequencer is None else []) + [
        "rusage all",
        f"echo {MARKER}",
        ".endc", ".end", ""]
    return "\n".join(lines)


def search_lines(count, search):
    """Bridges, sample clock and the compiled offset search of an in-run search deck.

    The sample clock only times the bench's own state machine. Every bridge reads at one
    level, because a band between in_low and in_high passes X, which Icarus takes as an edge.
    """
    bits = search["bits"]
    edge = 5e-12
    first = search_instants(bits)[0] - edge / 2
    analog_in = ["smp"] + [f"op{k}" for k in range(count)]
    digital_in = ["d_smp"] + [f"d_op{k}" for k in range(count)]
    digital_out = [f"d_pr{k}_{bit}" for k in range(count) for bit in range(bits)]
    analog_out = [f"pr{k}_{bit}" for k in range(count) for bit in range(bits)]
    level = search["level"]
    lines = [f"vsmp smp 0 pulse(0 {2 * level:.4g} {first:.4g} {edge:.3g} {edge:.3g} "
             f"{CLOCK_PERIOD / 2 - edge:.4g} {CLOCK_PERIOD:.4g})"]

    # bridges of 200 bits or so abort ngspice in realloc, so all go in groups of 32
    for group, start in enumerate(range(0, len(analog_in), PORT_BITS)):
        lines += [f"asearch_in{group} [{' '.join(analog_in[start:start + PORT_BITS])}]",
                  f"+ [{' '.join(digital_in[start:start + PORT_BITS])}] search_adc"]
    lines += [f"asearch [{' '.join(cosim_order(digital_in))}]",
              f"+ [{' '.join(cosim_order(digital_out))}] search_cosim"]
    for group, start in enumerate(range(0, len(digital_out), PORT_BITS)):
        lines += [f"asearch_out{group} [{' '.join(digital_out[start:start + PORT_BITS])}]",
                  f"+ [{' '.join(analog_out[start:start + PORT_BITS])}] search_dac"]
    lines += [f".model search_adc adc_bridge(in_low={level:.6g} in_high={level:.6g} "
              f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})",
              f'.model search_cosim d_cosim simulation="ivlng" sim_args=["{search["vvp"]}"] '
              f"delay={COSIM_DELAY:g}",
              f".model search_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 "
              f"t_rise={INPUT_EDGE:g} t_fall={INPUT_EDGE:g})"]
    return lines


def cosim_order(nodes):
    """Node order of a d_cosim vector: ports of 32 bits in turn, each from its top bit down."""
    ordered = []
    for start in range(0, len(nodes), PORT_BITS):
        ordered += nodes[start:start + PORT_BITS][::-1]
    return ordered


def wrapper_text(top, rows, width, body):
    """Top module `top` of a search with `rows` decisions and a clock in, `width` bits out, in
    ports of 32 bits at most; `body` holds the lines that use digital_in and digital_out."""
    def ports(direction, name, bits):
        sizes = [min(PORT_BITS, bits - start) for start in range(0, bits, PORT_BITS)]
        return ([f"  {direction} logic [{size - 1}:0] {name}{index}" for index, size in enumerate(sizes)],
                [f"{name}{index}" for index in reversed(range(len(sizes)))])

    inputs, input_names = ports("input ", "in", rows + 1)
    outputs, output_names = ports("output", "out", width)
    return "\n".join([
        "`timescale 1ps/1ps", "",
        f"module {top} (",
        ",\n".join(inputs + outputs),
        ");", "",
        f"  logic [{rows}:0] digital_in;",
        f"  logic [{width - 1}:0] digital_out;",
        f"  assign digital_in = {{{', '.join(input_names)}}};",
        f"  assign {{{', '.join(output_names)}}} = digital_out;", ""] + body + ["", "endmodule", ""])


def search_wrapper(rows, bits, log):
    """Top module of the offset search for `rows` comparators."""
    return wrapper_text("offset_search_top", rows, rows * bits, [
        f'  offset_search #(.ROWS({rows}), .BITS({bits}), .LOG("{log}")) search (',
        "    .sample(digital_in[0]),",
        f"    .high(digital_in[{rows}:1]),",
        "    .probe(digital_out)",
        "  );"])


def compile_wrapper(workdir, tag, top, text, source):
    """Compile a search wrapper with its module; returns the .vvp path."""
    workdir = pathlib.Path(workdir)
    wrapper = workdir / f"{tag}_search.sv"
    target = workdir / f"{tag}.vvp"
    wrapper.write_text(text)
    if target.exists():
        target.unlink()
    run = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(target),
                          str(wrapper), str(source)], capture_output=True, text=True)
    if run.returncode != 0 or not target.exists():
        raise TrimError(f"iverilog failed on {wrapper.name}:\n{run.stdout}{run.stderr}")
    return target


def build_search(workdir, tag, rows, bits):
    """Compile the offset search for one deck; returns the .vvp path."""
    return compile_wrapper(workdir, tag, "offset_search_top",
                           search_wrapper(rows, bits, f"{tag}.search"), SEARCH_SOURCE)


def simulate(workdir, header, netlist, rows, cm, tag, cycles=None, clock_probe=False,
             search=None, fill=True, sequencer=None, stop=None, step=TIME_STEP_MAX):
    """Run one deck and return the path of its wrdata file."""
    return run_deck(workdir, tag, lambda output: deck_text(header, netlist, rows, cm, output, cycles,
                                                           clock_probe, search, fill, sequencer,
                                                           stop, step))


def run_deck(workdir, tag, text):
    """Write `text(output)`, a deck that writes its wrdata to `output`, as workdir/tag.sp, run it
    and check its log; returns the path of the wrdata file."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    deck = workdir / f"{tag}.sp"
    data = workdir / f"{tag}.data"
    if data.exists():
        data.unlink()
    deck.write_text(text(data.name))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{tag}.log").write_text(log)
    if result.returncode != 0:
        raise TrimError(f"{deck.name} exited with {result.returncode}")
    check_log(log, deck.name)
    return data


def trim_edge(index):
    """Instant at which the bench's clk_adc rises through vdd/2 for the index-th time."""
    return CLOCK_DELAY + CLOCK_EDGE / 2 + index * CLOCK_PERIOD


def trial_edges():
    """clk_adc rising-edge indices at which each trial of the bench's search starts.

    The first trial starts FIRST_CYCLE cycles before the bench's first edge: its code is
    the reset code that the trims hold from time zero, so no step precedes its votes.
    """
    return [trial * TRIAL_CYCLES - FIRST_CYCLE for trial in range(BITS)]


def trim_search_instants():
    """Instants of the search: trim changes, reads of sub-ADC A and B, and the deck's end."""
    starts = trial_edges()
    return {
        "trims": [trim_edge(start) for start in starts[1:]],
        "a": [[trim_edge(start + cycle) + CLOCK_PERIOD / 2 for cycle in range(READ_A, READ_A + VOTE_WORD)]
              for start in starts],
        "b": [[trim_edge(start + cycle) for cycle in range(READ_B, READ_B + VOTE_WORD)]
              for start in starts],
        "stop": trim_edge(starts[-1] + READ_B + VOTE_WORD - 1) + SEARCH_TAIL,
    }


def vote_codes(votes):
    """Codes and end-of-range flag of one comparator's search from its six votes.

    Entry j of the codes is the trial code of trial j and the last entry is the final
    code. As in the sequencer, a high vote drops the trial bit, and a comparator whose
    votes never changed has run into an end of the range.
    """
    if len(votes) != BITS:
        raise TrimError(f"{len(votes)} votes for a search of {BITS} bits")
    code = MIDSCALE
    codes = [code]
    for trial, high in enumerate(votes):
        bit = 1 << (BITS - 1 - trial)
        if high:
            code &= ~bit
        code |= bit >> 1
        codes.append(code)
    return codes, len(set(votes)) == 1


def word_vote(word):
    """Majority of the eight decisions of one word, as the sequencer counts it."""
    if len(word) != VOTE_WORD:
        raise TrimError(f"a word of {len(word)} decisions")
    return sum(word) >= VOTE_MAJORITY


def read_trim_search(path, rows, rows_a):
    """Decisions, codes and end-of-range flags of every row from the log of the trim search.

    The log holds "T <time_ps> <codes>" for every trim change (the first at time zero),
    "A <time_ps> <decisions>" and "B <time_ps> <decisions>" for each read of sub-ADC A
    and B, row 0 first, then "C <final codes>" and "F <flags>". Anything else, a read or
    trim change away from its instant, or codes and flags that do not follow from the
    decisions fail.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise TrimError(f"{path} is missing")
    widths = {"A": rows_a, "B": rows - rows_a}
    reads = {"A": [], "B": []}
    trims, final, flags = [], None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if flags is not None:
            raise TrimError(f"{path} line {number} follows the flags")
        if (len(fields) == 3 and fields[0] in widths and fields[1].isdigit()
                and len(fields[2]) == widths[fields[0]] and set(fields[2]) <= {"0", "1"}):
            reads[fields[0]].append((int(fields[1]) * 1e-12, [value == "1" for value in fields[2]]))
        elif (len(fields) == rows + 2 and fields[0] == "T" and final is None
              and all(field.isdigit() for field in fields[1:])):
            trims.append((int(fields[1]) * 1e-12, [int(value) for value in fields[2:]]))
        elif len(fields) == rows + 1 and fields[0] == "C" and all(f.isdigit() for f in fields[1:]):
            final = [int(value) for value in fields[1:]]
        elif (len(fields) == 2 and fields[0] == "F" and final is not None
              and len(fields[1]) == rows and set(fields[1]) <= {"0", "1"}):
            flags = [value == "1" for value in fields[1]]
        else:
            raise TrimError(f"{path} line {number} does not parse: {line!r}")
    if flags is None:
        raise TrimError(f"{path} ends without final codes and flags")

    instants = trim_search_instants()
    expected = {"A": [when for trial in instants["a"] for when in trial],
                "B": [when for trial in instants["b"] for when in trial]}
    for bank, made in reads.items():
        if len(made) != len(expected[bank]):
            raise TrimError(f"{path} holds {len(made)} reads of sub-ADC {bank}, not {len(expected[bank])}")
        for (when, _), due in zip(made, expected[bank]):
            if abs(when - due) > SAMPLE_TOLERANCE:
                raise TrimError(f"{path}: sub-ADC {bank} read at {when:.4e} s, not {due:.4e} s")
    if len(trims) != BITS or trims[0][0] != 0.0:
        raise TrimError(f"{path} holds {len(trims)} trim changes, not {BITS} from time zero")
    for (when, _), due in zip(trims[1:], instants["trims"]):
        if abs(when - due) > SAMPLE_TOLERANCE:
            raise TrimError(f"{path}: a trim change at {when:.4e} s, not {due:.4e} s")

    decisions = []
    for row in range(rows):
        bank, column = ("A", row) if row < rows_a else ("B", row - rows_a)
        levels = [made[column] for _, made in reads[bank]]
        decisions.append([levels[VOTE_WORD * trial:VOTE_WORD * (trial + 1)] for trial in range(BITS)])
    for row, words in enumerate(decisions):
        codes, stuck = vote_codes([word_vote(word) for word in words])
        if codes[:BITS] != [codes_at[row] for _, codes_at in trims] or codes[-1] != final[row]:
            raise TrimError(f"{path}: the codes of row {row} do not follow from its decisions")
        if stuck != flags[row]:
            raise TrimError(f"{path}: the end-of-range flag of row {row} does not follow from its votes")
    return {"decisions": decisions, "codes": final, "stuck": flags, "trials": [c for _, c in trims]}


def trim_search_wrapper(rows, rows_a, log):
    """Top module of the trim search for `rows` comparators."""
    return wrapper_text("trim_search_top", rows, rows * BITS, [
        f"  logic [{rows * BITS - 1}:0] trim;", "",
        "  // the top bridge of every row swaps its levels, so the operating point, which",
        "  // d_cosim starts with every output low, holds the reset code 32",
        f"  assign digital_out = trim ^ {{{rows}{{6'b100000}}}};", "",
        f"  trim_search #(.ROWS({rows}), .ROWS_A({rows_a}), .FIRST({FIRST_CYCLE}), .TRIAL({TRIAL_CYCLES}),",
        f'                .LOG("{log}")) search (',
        "    .clk_adc(digital_in[0]),",
        f"    .high(digital_in[{rows}:1]),",
        "    .trim(trim)",
        "  );"])


def build_trim_search(workdir, tag, rows, rows_a):
    """Compile the trim search for one deck; returns the .vvp path."""
    return compile_wrapper(workdir, tag, "trim_search_top",
                           trim_search_wrapper(rows, rows_a, f"{tag}.search"), TRIM_SOURCE)


def trim_search_lines(count, sequencer):
    """Bridges, compiled trim search and trim checks of a deck that runs the sequencer's search.

    clk_adc is read at the source of sub-ADC A's clock. Every bridge reads at one level,
    because a band between in_low and in_high passes X, which Icarus takes as an edge.
    """
    analog_in = ["clksrc"] + [f"op{k}" for k in range(count)]
    digital_in = ["d_clk"] + [f"d_op{k}" for k in range(count)]
    digital_out = [f"d_tr{k}_{bit}" for k in range(count) for bit in range(BITS)]
    analog_out = [f"tr{k}_{bit}" for k in range(count) for bit in range(BITS)]
    level = sequencer["level"]
    lines = []
    for group, start in enumerate(range(0, len(analog_in), PORT_BITS)):
        lines += [f"atrim_in{group} [{' '.join(analog_in[start:start + PORT_BITS])}]",
                  f"+ [{' '.join(digital_in[start:start + PORT_BITS])}] trim_adc"]
    lines += [f"atrim [{' '.join(cosim_order(digital_in))}]",
              f"+ [{' '.join(cosim_order(digital_out))}] trim_cosim"]
    for group, start in enumerate(range(0, len(digital_out), PORT_BITS)):
        span = slice(start, start + PORT_BITS)
        pairs = [(digital, analog) for digital, analog in zip(digital_out[span], analog_out[span])]
        for model, top in (("trim_dac", False), ("trim_dac_top", True)):
            chosen = [pair for pair in pairs if pair[0].endswith(f"_{BITS - 1}") == top]
            if chosen:
                lines += [f"atrim_out{group}{'t' if top else ''} [{' '.join(d for d, _ in chosen)}]",
                          f"+ [{' '.join(a for _, a in chosen)}] {model}"]
    lines += [f"rtr{k}_{bit} tr{k}_{bit} tp{k}_{bit} {SOURCE_OHMS:g}"
              for k in range(count) for bit in range(BITS)]
    lines += [f".model trim_adc adc_bridge(in_low={level:.6g} in_high={level:.6g} "
              f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})",
              f'.model trim_cosim d_cosim simulation="ivlng" sim_args=["{sequencer["vvp"]}"] '
              f"delay={COSIM_DELAY:g}",
              f".model trim_dac dac_bridge(out_low=0 out_high={2 * level:.6g} out_undef={level:.6g} "
              f"t_rise={TRIM_EDGE:g} t_fall={TRIM_EDGE:g})",
              f".model trim_dac_top dac_bridge(out_low={2 * level:.6g} out_high=0 out_undef={level:.6g} "
              f"t_rise={TRIM_EDGE:g} t_fall={TRIM_EDGE:g})"]
    return lines


def trim_check_lines(count):
    """Control lines that measure the code on every row's trim pins in the middle of each vote."""
    lines = []
    for k in range(count):
        weights = " + ".join(f"{1 << bit}*v(tp{k}_{bit})" for bit in range(BITS))
        lines.append(f"let pins{k} = ({weights}) / v(vdd)")
    middles = [trim_edge(start + READ_A + VOTE_WORD // 2) for start in trial_edges()]
    for trial, when in enumerate(middles):
        lines += [f"meas tran pins{k}_{trial} find pins{k} at={when:.6g}" for k in range(count)]
    return lines


def read_trim_pins(log, count):
    """Codes read on the trim pins, [row][trial], from the meas lines of a search deck."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0].startswith("pins"):
            try:
                found[fields[0]] = float(fields[2])
            except ValueError as error:
                raise TrimError(f"trim pins: {line!r} does not parse") from error
    pins = []
    for k in range(count):
        names = [f"pins{k}_{trial}" for trial in range(BITS)]
        missing = [name for name in names if name not in found]
        if missing:
            raise TrimError(f"trim pins: no measurement of {', '.join(missing)}")
        pins.append([found[name] for name in names])
    return pins


def search_folder(workdir, tag):
    """The deck's folder, made if missing, and its search log, removed if left from a run before."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / f"{tag}.search"
    if log.exists():
        log.unlink()
    return workdir, log


def sequencer_search(workdir, header, netlist, comparators, vdd, cm=0.12, tag="search"):
    """Trim code of every comparator by the sequencer's own search, inside one transient.

    Every comparator sits at its own threshold with zero difference. Sub-ADC A's rows
    (names starting with "a") come first and fill whole banks, and sub-ADC B's banks are
    clocked half a period later, as on the chip. Returns the codes and the names of the
    comparators whose votes never changed.
    """
    rows = [dict(row, code=MIDSCALE, difference=0.0) for row in comparators]
    rows_a = next((k for k, row in enumerate(rows) if not row["name"].startswith("a")), len(rows))
    if rows_a % BANK_SIZE or any(row["name"].startswith("a") for row in rows[rows_a:]):
        raise TrimError("sub-ADC A's comparators must come first and fill whole banks")
    if len(rows) * (BITS + 1) + 1 > SEARCH_CONNECTIONS:
        raise TrimError(f"{len(rows)} comparators exceed one trim search deck")
    workdir, log = search_folder(workdir, tag)
    vvp = build_trim_search(workdir, tag, len(rows), rows_a)
    sequencer = {"vvp": vvp, "level": vdd / 2, "rows_a": rows_a}
    simulate(workdir, header, netlist, rows, cm, tag, sequencer=sequencer, fill=False)
    found = read_trim_search(log, len(rows), rows_a)
    pins = read_trim_pins((workdir / f"{tag}.log").read_text(), len(rows))
    for row, applied, trials in zip(rows, pins, zip(*found["trials"])):
        error = max(abs(value - code) for value, code in zip(applied, trials))
        if error > PIN_TOLERANCE:
            raise TrimError(f"{row['name']}: the trim pins are {error:.2f} codes away from the search")
    codes = {row["name"]: code for row, code in zip(rows, found["codes"])}
    stuck = [row["name"] for row, flag in zip(rows, found["stuck"]) if flag]
    return codes, stuck


def search_instants(bits):
    """Sample edges of an in-run search, one after the warm-up decision and one a bit."""
    return [CLOCK_DELAY + (k + 0.5) * CLOCK_PERIOD + SEARCH_SAMPLE_DELAY for k in range(bits + 1)]


def search_codes(decisions, bits):
    """Codes of one row's search from its decisions at every sample edge, warm-up first.

    Entry j is the code set after sample edge j, so evaluation j + 1 sees it and the last
    entry is the final code. It repeats the bench's state machine, a successive
    approximation MSB first that drops a bit when the output reads high.
    """
    if len(decisions) != bits + 1:
        raise TrimError(f"{len(decisions)} decisions for a search of {bits} bits")
    code = 1 << (bits - 1)
    codes = [code]
    for step, high in enumerate(decisions[1:]):
        bit = bits - 1 - step
        if high:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
        codes.append(code)
    return codes


def read_search(path, rows, bits, instants):
    """Decisions of every row at each sample edge, from the log of the offset search.

    The log holds a line "D <time_ps> <decisions, row 0 first>" for each sample edge, then
    "C <final code of row 0> ...". Anything else, a decision that is not 0 or 1, an edge
    away from its instant or final codes that do not follow from the decisions fail.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise TrimError(f"{path} is missing")
    edges, codes = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if codes is not None:
            raise TrimError(f"{path} line {number} follows the final codes")
        if (len(fields) == 3 and fields[0] == "D" and fields[1].isdigit()
                and len(fields[2]) == rows and set(fields[2]) <= {"0", "1"}):
            edges.append((int(fields[1]) * 1e-12, [value == "1" for value in fields[2]]))
        elif len(fields) == rows + 1 and fields[0] == "C" and all(f.isdigit() for f in fields[1:]):
            codes = [int(value) for value in fields[1:]]
        else:
            raise TrimError(f"{path} line {number} does not parse: {line!r}")
    if len(edges) != bits + 1 or codes is None:
        raise TrimError(f"{path} holds {len(edges)} sample edges of {bits + 1}"
                        + ("" if codes is not None else " and no final codes"))
    for (when, _), expected in zip(edges, instants):
        if abs(when - expected) > SAMPLE_TOLERANCE:
            raise TrimError(f"{path}: a sample edge at {when:.4e} s, not {expected:.4e} s")
    decisions = [[levels[row] for _, levels in edges] for row in range(rows)]
    if [search_codes(made, bits)[-1] for made in decisions] != codes:
        raise TrimError(f"{path}: the final codes do not follow from the decisions")
    return decisions


def check_probes(path, rows, decisions, bits):
    """Raise unless every row's applied difference followed its own search.

    The difference is read just before each evaluation edge, where it must lie within a
    quarter LSB of low + lsb * code.
    """
    table = load_table(path, 4 * len(rows))
    time = table[:, 0]
    instants = [CLOCK_DELAY + k * CLOCK_PERIOD for k in range(bits + 1)]
    if instants[-1] > time[-1]:
        raise TrimError(f"{path} ends at {time[-1]:.3e} s, before the last evaluation")
    for k, row in enumerate(rows):
        codes = search_codes(decisions[k], bits)
        applied = np.interp(instants, time, table[:, 4 * k + 1] - table[:, 4 * k + 3])
        expected = [row["threshold_v"] + row["low"] + row["lsb"] * codes[max(j - 1, 0)]
                    for j in range(bits + 1)]
        error = np.max(np.abs(applied - expected))
        if error > PROBE_TOLERANCE * row["lsb"]:
            raise TrimError(f"{row['name']}: the applied difference is {error * 1e3:.3f} mV "
                            "away from its search code")


def search_deck_rows(bits):
    """Rows of one search deck, whole banks within the connections of one d_cosim."""
    return max((SEARCH_CONNECTIONS - 1) // ((bits + 1) * BANK_SIZE), 1) * BANK_SIZE


def run_search(workdir, header, netlist, rows, vdd, cm, tag, bits, fill=True):
    """Decisions of every row at each sample edge of one in-run search deck.

    Every row holds low and lsb, its applied difference less threshold at code 0 and a
    code step.
    """
    if not 1 <= bits <= MAX_SEARCH_BITS:
        raise ValueError(f"a search of {bits} bits")
    workdir, log = search_folder(workdir, tag)
    vvp = build_search(workdir, tag, len(rows), bits)
    data = simulate(workdir, header, netlist, rows, cm, tag,
                    search={"bits": bits, "vvp": vvp, "level": vdd / 2}, fill=fill)
    decisions = read_search(log, len(rows), bits, search_instants(bits))
    check_probes(data, rows, decisions, bits)
    return decisions


def measure_offsets(workdir, header, netlist, comparators, vdd, cm=0.12,
                    span=OFFSET_SPAN, steps=OFFSET_STEPS, tag="offset", fill=True):
    """Input-referred offset in volts of each comparator at its own code and threshold.

    Every row carries a `code` and may carry a `centre` (default 0) and its own `span`
    (default `span`). The offset is the applied difference, less the threshold, at which the
    output turns high, found to 2 * span / 2**steps by a successive approximation over
    centre +- span inside one transient, every comparator stepped by its own decisions. A
    result that ends against either end of its bracket is returned as None, because the true
    offset may lie outside.
    """
    rows = [dict(row, low=row.get("centre", 0.0) - row.get("span", span),
                 lsb=2 * row.get("span", span) / 2**steps) for row in comparators]
    size = search_deck_rows(steps)
    decisions = []
    for start in range(0, len(rows), size):
        part = tag if len(rows) <= size else f"{tag}_{start // size}"
        decisions += run_search(workdir, header, netlist, rows[start:start + size], vdd, cm,
                                part, steps, fill)
    offsets = {}
    for row, made in zip(rows, decisions):
        code = search_codes(made, steps)[-1]
        offsets[row["name"]] = None if code in (0, 2**steps - 1) else row["low"] + (code + 0.5) * row["lsb"]
    return offsets


def decision_times(workdir, header, netlist, comparators, vdd, cm=0.12,
                   overdrive=OVERDRIVE, cycles=7):
    """Worst delay in seconds from the rising ck edge to the outp edge, per comparator.

    Every row carries its `code` and its measured `offset`; the input alternates between
    offset + overdrive and offset - overdrive about the threshold, so outp moves each cycle.
    The evaluations from the third to the last but one are timed, and the deck ends on the
    last edge, which only closes the cycle before it.
    """
    rows = [dict(row, difference=row["offset"], swing=overdrive) for row in comparators]
    data = simulate(workdir, header, netlist, rows, cm, "decision", cycles, clock_probe=True,
                    stop=edge_stop(cycles - 1))
    banks = -(-len(rows) // BANK_SIZE)
    table = load_table(data, 2 * (len(rows) + banks))
    time = table[:, 0]
    start = CLOCK_DELAY + 2 * CLOCK_PERIOD
    result = {}
    for k, row in enumerate(rows):
        clock = table[:, 2 * (len(rows) + k // BANK_SIZE) + 1]
        delays = decision_delays(time, clock, table[:, 2 * k + 1], vdd, start)
        if len(delays) != cycles - 3:
            raise TrimError(f"{row['name']}: {len(delays)} timed decisions, not {cycles - 3}")
        if {sense for _, sense in delays} != {1, -1}:
            raise TrimError(f"{row['name']} did not move outp both ways")
        result[row["name"]] = max(delay for delay, _ in delays)
    return result


# trim step settling

# the trim bits move with the clock source edge that starts evaluation N, ahead of the
# comparator's own clock edge. The sequencer's first voted decision is evaluation N + 26, a
# word for the trims to arrive and their settling after it; the bench reads evaluation N + 9,
# the settling alone
SETTLE_WARMUP_CYCLES = 2
SETTLE_EVALUATIONS = 9
SETTLE_SWING = 0.15
SETTLE_CODES = 16
# 16 codes move the replica gates apart by about 25 mV
SETTLE_LEAST_MOVE = 1e-3
SETTLE_STARTS = (16, 24, 31, 32, 0, 47, 8, 40, 15, 20, 4, 36, 12, 28, 44)
TRIM_SOURCE_OHMS = 1e3
TRIM_EDGE = 20e-12


def settle_change():
    """Instant at which the trim bits of a settling deck start to move."""
    return CLOCK_DELAY + SETTLE_WARMUP_CYCLES * CLOCK_PERIOD


def settle_steps(count):
    """(start, final) codes of `count` comparators, 16-code steps up and down in turn."""
    steps = []
    for index in range(count):
        start = SETTLE_STARTS[(index // 2) % len(SETTLE_STARTS)]
        pair = (start, start + SETTLE_CODES)
        steps.append(pair if index % 2 == 0 else pair[::-1])
    return steps


def edge_stop(edge):
    """Stop time of a deck whose last read is the rising clock edge of index `edge`."""
    return CLOCK_DELAY + edge * CLOCK_PERIOD + EDGE_LEAD


def analysis_rate(log, simulated):
    """CPU seconds a simulated ns of a transient, from the rusage report in an ngspice log."""
    found = re.findall(r"^Transient analysis time = ([0-9.eE+-]+)\s*$", log, flags=re.M)
    if len(found) != 1:
        raise TrimError(f"{len(found)} transient analysis times in the log, not one")
    seconds = float(found[0])
    if not np.isfinite(seconds) or seconds <= 0 or simulated <= 0:
        raise TrimError(f"a transient of {seconds} CPU s for {simulated} s simulated")
    return seconds / (simulated * 1e9)


def settle_deck_text(header, netlist, rows, vdd, cm, output, step=TIME_STEP_MAX):
    """A deck with a stepped and a reference copy of every row, both clocked.

    The stepped copy starts at the row's start code and its trim bits move to the final code
    at settle_change() with TRIM_EDGE edges. The reference copy holds the final code
    throughout. Every trim bit of both is driven through TRIM_SOURCE_OHMS, since the ladder's
    current through the source moves its output by about 0.2 mV. Both see an input that
    alternates by SETTLE_SWING, so they decide the same way in every cycle. The deck ends on
    the voted edge.
    """
    cycles = SETTLE_WARMUP_CYCLES + SETTLE_EVALUATIONS + 1
    copies = []
    for row in rows:
        base = dict(row, difference=0.0, swing=SETTLE_SWING)
        copies += [dict(base, code=row["start"]), dict(base, code=row["final"])]
    text = deck_text(header, netlist, copies, cm, output, cycles, clock_probe=True,
                     stop=edge_stop(cycles - 1), step=step)
    change = settle_change()
    lines, sources = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("xcmp") and words[0][4:].isdigit():
            k = int(words[0][4:])
            if k < len(copies):
                index, name = k // 2, ("step", "hold")[k % 2]
                start = code_bits(rows[index]["start"] if name == "step" else rows[index]["final"])
                final = code_bits(rows[index]["final"])
                for bit in range(BITS):
                    net = f"{name}{index}_{bit}"
                    words[6 + bit] = net
                    first, last = start[bit] * vdd, final[bit] * vdd
                    sources += [f"v{net} s{net} 0 pwl(0 {first:g} {change:.4g} "
                                f"{first:g} {change + TRIM_EDGE:.4g} {last:g})",
                                f"r{net} s{net} {net} {TRIM_SOURCE_OHMS:g}"]
                line = " ".join(words)
        lines.append(line)
    banks = -(-len(copies) // BANK_SIZE)
    vectors = " ".join(f"v(xcmp{k}.trima) v(xcmp{k}.trimb)" for k in range(len(copies)))
    vectors += " " + " ".join(f"v(ck{bank})" for bank in range(banks))
    text = "\n".join(lines)
    text = re.sub(r"^save .*$", f"save {vectors}", text, flags=re.M)
    text = re.sub(r"^wrdata (\S+) .*$", lambda match: f"wrdata {match.group(1)} {vectors}", text,
                  flags=re.M)
    return text.replace(".options klu", "\n".join(sources + ["", ".options klu"]), 1)


def settle_error(time, clock, stepped, reference, codes, step_v, vdd,
                 change=None, evaluations=SETTLE_EVALUATIONS):
    """Threshold error in volts at the first voted decision after a trim step.

    `stepped` and `reference` are the replica gate differences (trima - trimb) of a copy
    that steps by `codes` codes at `change` and of one that holds the final code. Each is
    read at evaluation edges (rising `clock`), so the kick of every decision cancels: the
    stepped copy at the last edge before the change, both at the edge `evaluations` after
    the first one that follows it. The remaining difference is scaled by `step_v`, the
    threshold step a code, over the step's size in volts.
    """
    change = settle_change() if change is None else change
    arrays = [np.asarray(values, dtype=float) for values in (time, clock, stepped, reference)]
    if len({values.shape for values in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise TrimError("settling waveforms of unequal or no length")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise TrimError("settling waveforms hold values that are not numbers")
    if not codes > 0 or not step_v > 0:
        raise TrimError(f"a step of {codes} codes at {step_v} V a code")
    time, clock, stepped, reference = arrays
    edges = [when for when, sense in crossings(time, clock, vdd / 2) if sense > 0]
    before = [when for when in edges if when < change]
    after = [when for when in edges if when >= change]
    if not before or len(after) <= evaluations or after[0] - change > CLOCK_PERIOD / 2:
        raise TrimError("no evaluation edge before the trim step or at its vote")
    voted = after[evaluations]
    initial = np.interp(before[-1], time, stepped)
    settled = np.interp(voted, time, reference)
    left = np.interp(voted, time, stepped) - settled
    size = abs(settled - initial)
    if size < SETTLE_LEAST_MOVE:
        raise TrimError(f"the trim step moved the replica gates by {size * 1e3:.3f} mV only")
    return abs(left) / size * codes * step_v


def trim_settling(workdir, header, netlist, rows, vdd, cm=0.12, tag="settle", step=TIME_STEP_MAX):
    """Threshold error in volts at the first voted decision after a trim step, per row.

    Every row holds name, select, threshold_v, start and final codes and step_v, the
    comparator's threshold step a code. The deck takes time steps of at most `step`.
    """
    data = run_deck(workdir, tag,
                    lambda output: settle_deck_text(header, netlist, rows, vdd, cm, output, step))
    count = 2 * len(rows)
    banks = -(-count // BANK_SIZE)
    table = load_table(data, 2 * (2 * count + banks))
    time = table[:, 0]
    errors = {}
    for index, row in enumerate(rows):
        columns = [2 * (2 * k + side) + 1 for k in (2 * index, 2 * index + 1) for side in (0, 1)]
        stepped = table[:, columns[0]] - table[:, columns[1]]
        reference = table[:, columns[2]] - table[:, columns[3]]
        clock = table[:, 2 * (2 * count + (2 * index) // BANK_SIZE) + 1]
        errors[row["name"]] = settle_error(time, clock, stepped, reference,
                                           abs(row["final"] - row["start"]), row["step_v"], vdd)
    return errors


def largest(values):
    """Name and value of the largest entry; a missing or non-finite entry fails."""
    if not values:
        raise TrimError("nothing to pick the largest from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise TrimError(f"{name} has no value")
    name = max(values, key=values.get)
    return name, values[name]
