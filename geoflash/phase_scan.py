"""Phase of the widest eye from the held values of the transistor track-and-holds at a few
interpolator codes, against the model's held values at the same codes (design review R5, R18)."""

import argparse
import os
import pathlib
import resource
import sys

import numpy as np

from geoflash import agreement, clocks, decks, model, wires

ROOT = pathlib.Path(__file__).resolve().parent.parent
MARKER = "phase_scan_done"

UI = decks.UI
PERIOD = decks.PI_PERIOD
CODES = decks.PI_CODES

# five codes four apart, 8.3 ns and 109 CPU s at tt. The eye falls 2 to 8 mV from its top over
# four to eight codes, so a least-squares parabola through four or five of them finds the top
# to a fraction of a code, where one through three points followed every millivolt of error.
# A top up to about six codes from the middle code is found; beyond, the scan fails
SCAN_STEP = 4
SCAN_COUNT = 5
# the Mueller-Muller detector on 4-bit raw codes is zero over a band of about five codes, so the
# lane's code can sit six codes from the widest eye (ff_hot with the 27-device comparator). The
# scan is therefore centred on the model's widest code within this reach of the lane's code
CENTRE_REACH = 16

# the transmitter starts from rest with a step to its -1 level, and the first code is held
# once that step has passed the channel and the duty loop of the clock driver has settled.
# At 3 ns at tt the loop's control node is 1.3 mV short of its final 0.362 V, while the
# 5 mV dip after a quadrant step moved the openings by under 1 ps
FIRST_SAMPLE = 3.0e-9
# the interpolator settles for about a period after a quadrant change, so a code's first cursor is
# held a period and a half after its change, as in the aperture deck, and the change comes
# half a UI after the last held sample of the code before. Every code then starts 9 UI after
# the one before and carries the same tails of its pulses: a step of 8 UI where only
# thermometer bits change moved the top of the transistors' eye 0.7 codes at tt
CODE_SETTLE = 1.5 * PERIOD
CODE_GAP = 0.5 * UI
CODE_EDGE = 20e-12
TX_START = 0.0
# the held value is read in the middle of the hold phase, after the switch's charge has settled
READ_DELAY = 60e-12
# two isolated single-bit pulses a code, three UI apart, one whose main cursor lands on each
# track-and-hold; each is read with its pre- and post-cursor against the two held values
# before it
BASELINE = 2
CURSORS = 6
PULSE_OFFSETS = (1, 4)


class PhaseScanError(RuntimeError):
    pass


# codes and timing

def scan_codes(code, step=SCAN_STEP, count=SCAN_COUNT):
    """The scanned codes, centred on `code`, unwrapped (they may run below 0 or past 127)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise PhaseScanError(f"code {code!r} is not an interpolator code")
    if step < 1 or count < 5 or count % 2 == 0:
        raise PhaseScanError("the scan needs an odd count of five or more codes, a step apart")
    half = count // 2
    return [int(code) + step * offset for offset in range(-half, half + 1)]


def apertures(params, code, start, count):
    """The first `count` aperture instants of both track-and-holds at or after `start`, in
    order, with their side (0 for A, 1 for B), from the model's aperture tables."""
    found = []
    for side, name in enumerate(("delay_a", "delay_b")):
        delays = np.asarray(params[name], dtype=float)
        if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
            raise PhaseScanError(f"{name} must hold {CODES} finite delays")
        delay = delays[code % CODES] + (code // CODES) * PERIOD
        first = int(np.ceil((start - delay) / PERIOD))
        found += [(delay + (first + n) * PERIOD, side) for n in range(count)]
    found.sort()
    return found[:count]


def plan(params, codes, first=FIRST_SAMPLE):
    """Code changes, held instants and transmitted bits of the scan.

    Each code holds BASELINE + CURSORS samples at the model's apertures, alternating between
    the track-and-holds: the baseline while the code settles, where the input is flat, then
    two single-bit pulses whose main cursors land on the second and fifth cursor sample.
    """
    if len(codes) < 2:
        raise PhaseScanError("the scan needs two or more codes")
    peak = float(params["pulse_tau"][int(np.argmax(params["pulse_h"]))])
    changes, instants, sides, launches = [], [], [], []
    for index, code in enumerate(codes):
        start = first if index == 0 else instants[-1][-1] + CODE_GAP + CODE_SETTLE
        held = apertures(params, code, start - BASELINE * UI + UI / 4, BASELINE + CURSORS)
        times = np.array([time for time, _ in held])
        changes.append(0.0 if index == 0 else times[BASELINE] - CODE_SETTLE)
        instants.append(times)
        sides.append(np.array([side for _, side in held]))
        launches.append([int(np.rint((times[BASELINE + offset] - TX_START - peak) / UI))
                         for offset in PULSE_OFFSETS])
    stop = instants[-1][-1] + READ_DELAY + 20e-12
    bits = np.zeros(int(np.ceil((stop - TX_START) / UI)) + 1, dtype=int)
    # every code carries the tails of the pulses of the code before it, so the first code gets
    # a pair as far ahead of its own
    pitch = launches[1][0] - launches[0][0]
    lead = [launch - pitch for launch in launches[0]]
    if min(lead) < 0:
        raise PhaseScanError("the first code is held too early for the pulses ahead of it")
    for pair in [lead] + launches:
        bits[pair] = 1
    for index in range(1, len(codes)):
        if changes[index] < instants[index - 1][-1] + CODE_GAP - 1e-15:
            raise PhaseScanError("a code changes before the code ahead of it is held")
    return {"codes": list(codes), "changes": np.array(changes), "instants": instants,
            "sides": sides, "bits": bits, "launches": launches, "stop": stop, "peak": peak}


# deck

def code_source_lines(codes, changes):
    """Interpolator control sources stepping through `codes` at `changes`, behind 1 kohm."""
    names = clocks.control_nets()
    levels = np.array([clocks.code_controls(code % CODES) for code in codes])
    lines = []
    for column, name in enumerate(names):
        points = [f"0 {{{levels[0, column]}*vdd}}"]
        for index in range(1, len(codes)):
            if levels[index, column] != levels[index - 1, column]:
                points.append(f"{changes[index] - CODE_EDGE:.6e} {{{levels[index - 1, column]}*vdd}}")
                points.append(f"{changes[index]:.6e} {{{levels[index, column]}*vdd}}")
        lines.append(f"v{name} {name}_src 0 pwl(" + " ".join(points) + ")")
        lines.append(f"r{name} {name}_src {name} 1k")
    return lines


def deck_text(header, netlist, wire, scan, netlist_text):
    ports = clocks.subckt_ports(netlist_text, "track_hold")
    lines = [
        f"phase scan {os.environ.get('SIGNOFF_CORNER', 'tt')}",
        f".include {header}",
        f".include {netlist}",
        f".param wire={wire:g}",
        f".include {ROOT / 'circuits/wires.sp'}",
        f".include {ROOT / 'benches/channel.sp'}",
        clocks.comparator_clock_stage(netlist_text),
        "",
        "* supply, and the clock enables released as the lane's reset releases them",
        "vdd avdd 0 {vdd}",
        "ren en avdd 1k",
        f"ven en_src 0 pwl(0 0 {clocks.ENABLE_AT:.4e} 0 {clocks.ENABLE_AT + CODE_EDGE:.4e} {{vdd}})",
        "ren_a en_src en_a 1k",
        "ren_b en_src en_b 1k",
        "",
    ]
    lines += decks.transmitter_lines([int(bit) for bit in scan["bits"]], start=TX_START)
    lines += [
        "",
        "* front end",
        "xterm ballp balln vcm avdd 0 rx_termination",
        "xbias ibias_ctle ibias_pi en avdd 0 bias",
        "xctle ballp balln eqp eqn ibias_ctle en avdd 0 ctle",
        "ceq_p eqp 0 {c_wire_ctle_out}",
        "ceq_n eqn 0 {c_wire_ctle_out}",
        "",
        "* bench quadrature clocks",
    ]
    lines += clocks.quadrature_source_lines()
    lines += ["", "* interpolator code"] + code_source_lines(scan["codes"], scan["changes"])
    lines += [""] + clocks.clock_path_lines() + [
        "",
        "* ladder taps, used only in cal",
        "vref vref_src 0 0.12",
        "rref vref_src vref 1k",
        "",
        "* track-and-holds, their hold wires and the inputs and clock stages of 15 comparators",
    ]
    for side, other in (("a", "b"), ("b", "a")):
        nets = {"inp": "eqp", "inn": "eqn", "outp": f"hold_{side}p", "outn": f"hold_{side}n",
                "ck": f"ck_{side}", "ckb": f"ckb_{side}", "gate": f"gate_{side}",
                "lock": f"gate_{other}", "vdd": "avdd", "vss": "0", "ref": "vref"}
        lines.append(clocks.track_hold_line(f"xth_{side}", ports, nets))
        lines.append(f"xcs_{side} ckb_{side} avdd 0 comparator_clock_stage")
        for node in (f"hold_{side}p", f"hold_{side}n"):
            lines += [f"cw_{node} {node} 0 {{c_wire_hold}}", f"cc_{node} {node} 0 {{6f*cspread}}"]
    saves = ["v(gate_a)", "v(gate_b)", "v(hold_ap)-v(hold_an)", "v(hold_bp)-v(hold_bn)"]
    lines += [
        "",
        f".tran 1p {scan['stop']:.6e} 0 {decks.max_step():.2e}",
        "* the aperture deck's options, under which the interlocked track-and-holds at rest find",
        "* their operating point. klu took a tenth off the CPU time at tt",
        f".options {clocks.OPTIONS} klu",
        ".control",
    ]
    lines += decks.front_end_alters()
    lines += [
        "run",
        "wrdata waves.txt " + " ".join(saves),
        f"echo {MARKER}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# held values

def read_waves(path, count=4):
    path = pathlib.Path(path)
    if not path.exists():
        raise PhaseScanError(f"{path.name} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PhaseScanError(f"{path.name} does not parse: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 10:
        raise PhaseScanError(f"{path.name} holds {data.shape}, not {count} vectors")
    if not np.all(np.isfinite(data)):
        raise PhaseScanError(f"{path.name} holds values that are not numbers")
    time = data[:, 0]
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], [data[keep, 2 * k + 1] for k in range(count)]


def held_values(time, gate, hold, instants, level, limit=UI / 4):
    """Hold differential READ_DELAY after the switch opening nearest each model instant, and
    each opening's time from that instant.

    The switch opens where its gate falls through `level`. An opening farther than `limit`
    from the model's instant, or a gate that is not low when the value is read, fails.
    """
    openings = clocks.edge_times(time, gate, level, falling=True)
    if openings.size == 0:
        raise PhaseScanError("the track-and-hold never opens")
    values, offsets = [], []
    for instant in np.atleast_1d(instants):
        nearest = openings[np.argmin(np.abs(openings - instant))]
        if abs(nearest - instant) > limit:
            raise PhaseScanError(f"no switch opening within {limit * 1e12:.0f} ps of "
                                 f"{instant * 1e9:.4f} ns")
        read = nearest + READ_DELAY
        if read > time[-1] or np.interp(read, time, gate) > level:
            raise PhaseScanError(f"the switch opened at {nearest * 1e9:.4f} ns is not holding "
                                 f"{READ_DELAY * 1e12:.0f} ps later")
        values.append(float(np.interp(read, time, hold)))
        offsets.append(nearest - instant)
    return np.array(values), np.array(offsets)


def transistor_values(time, gates, holds, instants, sides, level):
    """One code's held values of both track-and-holds at the model's instants, and the mean
    time of the cursors' switch openings from those instants.

    The baseline is held while the code settles, and the first period after a quadrant change
    moved an opening by up to half a UI (54 ps at tt), so only the cursors must lie within a
    quarter UI of the model's instants. The input is flat between the pulses.
    """
    instants = np.asarray(instants, dtype=float)
    sides = np.asarray(sides)
    held = np.empty(instants.size)
    offsets = np.empty(instants.size)
    cursor = np.arange(instants.size) >= BASELINE
    for side in (0, 1):
        for chosen, limit in ((~cursor & (sides == side), UI / 2), (cursor & (sides == side), UI / 4)):
            held[chosen], offsets[chosen] = held_values(time, gates[side], holds[side],
                                                        instants[chosen], level, limit)
    return held, float(np.mean(offsets[cursor]))


def pulse_eyes(values, sides):
    """Inner eye of each track-and-hold from one code's held values (V).

    values: BASELINE + CURSORS held values in time order, sides: 0 or 1 for each, alternating.
    The first pulse's main cursor is at cursor 1, the second's at cursor 4, so each side holds
    one main cursor, its own pre-cursor (from the other pulse) and its post-cursor. The eye is
    the main step less the magnitudes of both neighbours, each against the side's own baseline:
    2 (h0 - |h-1| - |h1|) for a pulse of -1 to +1. Returns (eye of side 0, eye of side 1).
    """
    values = np.asarray(values, dtype=float)
    sides = np.asarray(sides)
    if values.shape != (BASELINE + CURSORS,) or sides.shape != values.shape:
        raise PhaseScanError(f"a code needs {BASELINE + CURSORS} held values and their sides")
    if not np.all(np.isfinite(values)):
        raise PhaseScanError("a held value is not finite")
    if not (set(sides.tolist()) <= {0, 1} and np.all(sides[1:] != sides[:-1])):
        raise PhaseScanError("held values must alternate between the track-and-holds")
    base = {sides[0]: values[0], sides[1]: values[1]}
    cursor = values[BASELINE:]
    eyes = {}
    for main in PULSE_OFFSETS:
        side = sides[BASELINE + main]
        # the other pulse lands three UI away, so this side's pre-cursor is two samples
        # after or four before, and its post-cursor two or four after the main one
        pre = main + 2 if main == PULSE_OFFSETS[0] else main - 4
        post = main + 4 if main == PULSE_OFFSETS[0] else main - 2
        step = cursor - base[side]
        eyes[side] = step[main] - abs(step[pre]) - abs(step[post])
    return eyes[0], eyes[1]


# widest eye

def widest(codes, eyes, reach=2):
    """Code of the widest eye: the top of a least-squares parabola through the scanned codes
    within `reach` places of the widest one, four or more of them.

    The eye falls faster on its early side than on its late one, so a parabola through all five
    codes of a scan whose top lies four codes late put it 0.8 codes short. Without the code two
    places beyond the top on the far side it lands within 0.2 codes there, and 0.6 codes
    farther out for a top four codes early. The widest scanned code must not be an end of the
    scan, and the parabola must open downward with its top inside the codes it was fitted to.
    """
    codes = np.asarray(codes, dtype=float)
    eyes = np.asarray(eyes, dtype=float)
    if codes.ndim != 1 or codes.shape != eyes.shape or codes.size < 5:
        raise PhaseScanError("five or more codes with one eye each are needed")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(eyes))):
        raise PhaseScanError("a code or eye is not finite")
    if not np.all(np.diff(codes) > 0):
        raise PhaseScanError("the codes must rise")
    top = int(np.argmax(eyes))
    if top in (0, codes.size - 1):
        raise PhaseScanError(f"the widest eye is at code {codes[top]:g}, an end of the scan")
    chosen = slice(max(top - reach, 0), min(top + reach + 1, codes.size))
    x, y = codes[chosen], eyes[chosen]
    if x.size < 4:
        raise PhaseScanError("fewer than four codes about the widest eye")
    # centred and scaled, so the fit is well conditioned at any code
    middle, scale = x.mean(), np.ptp(x) / 2
    curve, slope, _ = np.polyfit((x - middle) / scale, y, 2)
    if not curve < 0:
        raise PhaseScanError("the eyes do not fall away from a top")
    vertex = middle - scale * slope / (2 * curve)
    if not x[0] <= vertex <= x[-1]:
        raise PhaseScanError(f"the parabola's top at code {vertex:.2f} lies outside "
                             f"codes {x[0]:g} to {x[-1]:g}")
    return float(vertex)


def centre(params, code, reach=CENTRE_REACH):
    """The model's widest code within `reach` codes of `code`, in 0 to 127, on a scan of every
    code; it must not be an end of that scan."""
    codes = [int(code) + offset for offset in range(-reach, reach + 1)]
    scan = plan(params, codes)
    eyes = scan_eyes(scan, [model_values(params, scan["bits"], times) for times in scan["instants"]])
    top = int(np.argmax(eyes))
    if top in (0, len(codes) - 1):
        raise PhaseScanError(f"the model's widest eye near code {code} is at code {codes[top]}, "
                             f"{reach} codes away")
    return codes[top] % CODES


def model_values(params, bits, times):
    """The model's held values of the scan's bits at `times`, its transmitter at TX_START."""
    own = dict(params, tx_start=TX_START)
    return agreement.held_values(own, bits, np.asarray(times, dtype=float))


def scan_eyes(scan, values):
    """Eye of each code (V): the mean of the two track-and-holds' eyes.

    The pulse that comes second in a code carries the first one's tail, and the order of the
    sides alternates from code to code, so the narrower eye would zigzag along the scan. Where
    the two eyes differ by the skew alone, their mean tops out where the narrower one does.
    """
    return np.array([np.mean(pulse_eyes(values[index], sides))
                     for index, sides in enumerate(scan["sides"])])


# run

def run(workdir, header, netlist, vdd, wire, params, code):
    """The scan at the corner of header and netlist around interpolator code `code`.

    params is the model's parameter dict (geoflash.model.read_params). Returns a dict of the
    codes, the eyes of transistors and model (V), the widest code of each, the distance
    between them in codes and the CPU seconds of the deck.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        params = model.check_params(params)
    except model.ModelError as error:
        raise PhaseScanError(f"model parameters: {error}") from None
    codes = scan_codes(centre(params, code))
    scan = plan(params, codes)

    # model
    model_eyes = scan_eyes(scan, [model_values(params, scan["bits"], times)
                                  for times in scan["instants"]])
    model_top = widest(codes, model_eyes)

    # transistors
    decks.spiceinit(workdir)
    netlist_text = pathlib.Path(netlist).read_text()
    deck = workdir / "phase_scan.sp"
    deck.write_text(deck_text(header, netlist, wire, scan, netlist_text))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        decks.run_ngspice(deck, MARKER)
    except decks.DeckError as error:
        raise PhaseScanError(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    time, (gate_a, gate_b, hold_a, hold_b) = read_waves(workdir / "waves.txt")
    held = [transistor_values(time, (gate_a, gate_b), (hold_a, hold_b), times, sides, vdd / 2)
            for times, sides in zip(scan["instants"], scan["sides"])]
    lane_eyes = scan_eyes(scan, [values for values, _ in held])
    lane_top = widest(codes, lane_eyes)

    return {"codes": [code % CODES for code in codes], "eyes_lane": lane_eyes,
            "eyes_model": model_eyes, "widest_lane": lane_top % CODES,
            "widest_model": model_top % CODES, "distance": abs(lane_top - model_top),
            "openings": np.array([offset for _, offset in held]), "cpu_s": cpu,
            "stop": scan["stop"]}


def report_lines(result):
    """Figures as name = value, one value a line; the k-th code of the scan has suffix _k."""
    lines = []
    for index, code in enumerate(result["codes"]):
        lines += [f"code_scan_code_{index} = {code}",
                  f"code_scan_eye_lane_mv_{index} = {result['eyes_lane'][index] * 1e3:.2f}",
                  f"code_scan_eye_model_mv_{index} = {result['eyes_model'][index] * 1e3:.2f}",
                  f"code_scan_opening_ps_{index} = {result['openings'][index] * 1e12:.2f}"]
    return lines + [
        f"code_scan_widest_lane = {result['widest_lane']:.2f}",
        f"code_scan_widest_model = {result['widest_model']:.2f}",
        f"code_scan_distance = {result['distance']:.2f}",
        f"code_scan_cpu_s = {result['cpu_s']:.1f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="phase scan at the corner of $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    parser.add_argument("params", help="model parameter file of the same corner")
    parser.add_argument("code", type=int, help="the lane's interpolator code")
    parser.add_argument("--wire", type=float, default=wires.WIRE)
    parser.add_argument("--out", default="phase_scan_run")
    args = parser.parse_args(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            print(f"{name} is not set", file=sys.stderr)
            return 1
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    try:
        params = model.read_params(args.params)
        result = run(args.out, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                     args.wire, params, args.code)
    except (PhaseScanError, model.ModelError) as error:
        print(f"phase scan failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
