"""The transistor lane: codes at the corner, then TX, channel, rx_afe and rx_core in one deck."""

import concurrent.futures
import os
import pathlib
import re
import resource
import shutil
import sys

import numpy as np

from geoflash import agreement, blocks, clocks, cosim, margin, model, phase_scan, prbs, regmap, wires
from geoflash.decks import (CLOCK_NODES, MARKER, PI_PERIOD, PULSE_SPAN, ROOT, TX_START, UI,
                            DeckError, max_step, measured, mismatch_alters, read_waves,
                            run_ngspice, spiceinit, subckt_ports, transmitter_lines)

LaneError = DeckError

WORD = 16 * UI
LANE_WORDS = 16
DECK_LIMIT = 36e-9
# the deck releases reset, and with it the sub-ADC clocks, this early; the replay releases its
# own where the words need it
RESET_RELEASE = 0.25e-9
RESET_EDGE = 20e-12
# the deck ends this long after the aperture of the sample that follows the last counted one,
# which sub-ADC A captures on the next falling clk_adc edge
CAPTURE_LAG = 0.25e-9
DUTY_NODE = "xafe.xclk.duty_ctl"
SUB_ADCS = ("xafe.xsa_a", "xafe.xsa_b")
COMPARATORS = 15
TRIM_BITS = 6
LADDER_LIMIT = 1e6


def settled_time():
    """The first instant whose sample has every bit of the pulse's span transmitted."""
    return TX_START + PULSE_SPAN[1] * UI


def lane_timing(delay_a, delay_b, code, words=LANE_WORDS):
    """Instants of a lane of `words` counted words at interpolator code `code`.

    The first word starts at sub-ADC A's instant within one UI of the settled time, and the
    samples of it before that time are not counted. Returns a dict: start (instant of the
    first word's sample 0), skip (samples of the first word not counted), bits, window
    (from half a UI before the first counted instant to half a UI after the last), stop.
    """
    delay_a = np.asarray(delay_a, dtype=float)
    delay_b = np.asarray(delay_b, dtype=float)
    if not 0 <= code < delay_a.size or delay_a.shape != delay_b.shape:
        raise LaneError(f"no aperture delays for code {code}")
    if isinstance(words, bool) or not isinstance(words, (int, np.integer)) or words < 1:
        raise LaneError(f"words must be a positive integer, not {words!r}")
    settled = settled_time()
    start = delay_a[code] + np.ceil((settled - UI - delay_a[code]) / PI_PERIOD) * PI_PERIOD
    skew = (delay_b[code] - delay_a[code]) % PI_PERIOD - UI
    instants = start + np.arange(16) * UI + np.where(np.arange(16) % 2, skew, 0.0)
    skip = int(np.count_nonzero(instants < settled))
    first = instants[skip]
    bits = 16 * words - skip
    stop = start + 16 * words * UI + CAPTURE_LAG
    return {"start": float(start), "skip": skip, "bits": bits, "stop": float(stop),
            "window": (float(first - UI / 2), float(first + (bits - 0.5) * UI))}


# trim ladder

def ladder_resistors(text=None):
    """Resistors of the comparator's trim ladder and midscale divider as (node, node, ohms).

    A resistor of 1 Mohm or more fails, since no layout of the comparator holds one.
    """
    text = text or (ROOT / "circuits/comparator.sp").read_text()
    inside, resistors = False, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "comparator"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "rR":
            value = re.fullmatch(r"\{([0-9.]+)([kmg]?)\*rspread\}", words[3]) if len(words) > 3 else None
            if value is None:
                raise LaneError(f"comparator resistor line not understood: {line.strip()}")
            scale = {"": 1.0, "k": 1e3, "m": 1e-3, "g": 1e9}[value.group(2)]
            ohms = float(value.group(1)) * scale
            if ohms >= LADDER_LIMIT:
                raise LaneError(f"comparator resistor of {ohms / 1e6:.2f} Mohm: {line.strip()}")
            resistors.append((words[1], words[2], ohms))
    if not resistors:
        raise LaneError("the comparator holds no trim ladder")
    return resistors


def ladder_voltages(code, vdd, resistors):
    """Node voltages of the trim ladder and divider at a trim code, with the trim bits driven."""
    if not 0 <= code < 1 << TRIM_BITS:
        raise LaneError(f"trim code {code} is outside 0..{(1 << TRIM_BITS) - 1}")
    fixed = {"vdd": vdd, "vss": 0.0}
    for bit in range(TRIM_BITS):
        level = (code >> bit) & 1
        fixed[f"trim{bit}"] = level * vdd
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)} - set(fixed))
    index = {node: position for position, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    current = np.zeros(len(nodes))
    for first, second, value in resistors:
        for here, there in ((first, second), (second, first)):
            if here not in index:
                continue
            conductance[index[here], index[here]] += 1 / value
            if there in index:
                conductance[index[here], index[there]] -= 1 / value
            else:
                current[index[here]] += fixed[there] / value
    if np.linalg.matrix_rank(conductance) < len(nodes):
        raise LaneError("a trim ladder node has no resistive path to a driven node")
    return dict(zip(nodes, np.linalg.solve(conductance, current)))


def trim_conditions(codes, vdd, text=None):
    """.ic lines that start every trim node of both sub-ADCs at its preloaded code."""
    resistors = ladder_resistors(text)
    lines = []
    for path, side in zip(SUB_ADCS, ("trims_a", "trims_b")):
        trims = list(codes[side])
        if len(trims) != COMPARATORS:
            raise LaneError(f"{side} holds {len(trims)} codes, not {COMPARATORS}")
        for index, trim in enumerate(trims):
            voltages = ladder_voltages(int(trim), vdd, resistors)
            lines.append(".ic " + " ".join(f"v({path}.xc{index}.{node})={value:.6f}"
                                           for node, value in voltages.items()))
    return lines


def duty_condition(duty, code):
    """.ic line of the duty loop at the mean the aperture deck found at the nearest timed code."""
    codes = np.asarray(duty["codes"], dtype=int)
    values = np.asarray(duty["levels"], dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape or codes.size == 0:
        raise LaneError("no duty loop levels from the aperture deck")
    if not np.all(np.isfinite(values)):
        raise LaneError("a duty loop level is not finite")
    distance = np.abs((codes - code + 64) % 128 - 64)
    return f".ic v({DUTY_NODE})={values[int(np.argmin(distance))]:.6f}"


# the supply node is avdd, not vdd: on an instance line of more than about a hundred
# nodes ngspice turns a node named like a parameter into that parameter
def deck_text(header, netlist, vvp, bits, stop, vdd, wire, saves, measures, conditions):
    lines = [
        f"lane {os.environ.get('SIGNOFF_CORNER', 'tt')}",
        f".include {header}",
        f".include {netlist}",
        f".param wire={wire}",
        f".include {ROOT / 'circuits/wires.sp'}",
        f".include {ROOT / 'circuits/sub_adc.sp'}",
        f".include {ROOT / 'circuits/rx_afe.sp'}",
        f".include {ROOT / 'benches/channel.sp'}",
        "",
        "* supply and static controls",
        "vdd avdd 0 {vdd}",
        "ren en avdd 1k",
        "",
    ]
    lines += transmitter_lines(bits)
    lines += [
        "",
        "* bench quadrature clocks",
    ]
    lines += clocks.quadrature_source_lines(nodes=CLOCK_NODES)
    lines += [
        "",
        "* reset of the logic",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + RESET_EDGE:.4e} {vdd})",
        "ridle idle 0 1k",
        "",
        "* receiver",
    ]
    lines += afe_instance()
    lines += [
        "",
        "* logic",
    ]
    lines += cosim.deck_lines(vvp)
    lines += ["", "* trim nodes and duty loop at their operating point"] + conditions
    lines += [
        "",
        f".tran 1p {stop:.4e} 0 {max_step():.2e}",
        "* 10 Gohm on every node, 70 pA at most: the operating point with 1 Tohm failed at",
        "* ss_cold with the doubled wire loads and at ff_cold before the interpolator's complements",
        "* were inverted. reltol 2e-3 saved 9 % of a 64-bit run at tt and left its margin as it was",
        ".options method=gear klu rshunt=1e10 reltol=2e-3",
        ".control",
    ]
    lines += mismatch_alters()
    lines += ["run"]
    lines += measures
    if saves:
        lines.append("wrdata waves.txt " + " ".join(saves))
    lines += [f"echo {MARKER}", ".endc", ".end", ""]
    return "\n".join(lines)


# rx_afe pins whose deck node has another name; every other pin keeps its own
AFE_NODES = {"padp": "ballp", "padn": "balln", "cal": "cal_en", "en_a": "clk_en_a",
             "en_b": "clk_en_b", "vss": "0"}


def afe_instance():
    """Instance lines of rx_afe, its pins connected by name, twelve to a line."""
    nodes = [AFE_NODES.get(port, port) for port in subckt_ports(ROOT / "circuits/rx_afe.sp", "rx_afe")]
    rows = [" ".join(nodes[start:start + 12]) for start in range(0, len(nodes), 12)]
    return ["xafe " + rows[0]] + ["+ " + row for row in rows[1:]] + ["+ rx_afe"]


def power_measures(window):
    """Control lines for the supply current and the power the bench clocks deliver to the pins."""
    span = f"from={window[0]:.4e} to={window[1]:.4e}"
    inputs = " + ".join(f"v({node})*(v({node}_src)-v({node}))" for node in CLOCK_NODES)
    return [
        f"meas tran supply_current avg i(vdd) {span}",
        f"let clock_input_power = ({inputs})/50",
        f"meas tran clock_power avg clock_input_power {span}",
    ]


def energy_per_bit(current, vdd, clock_power):
    """pJ a bit from the supply current drawn, the supply and the clock input power."""
    if current < 0 or clock_power < 0:
        raise LaneError("negative supply current or clock input power")
    return (current * vdd + clock_power) * UI * 1e12


def preload_codes(registers):
    """The codes that the logic found on the model, in the form of geoflash.regmap.write_codes."""
    banks = {side: {field: registers[f"bank_{side}"][field] for field in regmap.BANK_FIELDS}
             for side in ("a", "b")}
    return {"trims_a": list(registers["trims_a"]), "trims_b": list(registers["trims_b"]),
            "bank_a": banks["a"], "bank_b": banks["b"], "pi_code": int(registers["pi_code"]),
            "cal_en": 0, "clk_en_a": 1, "clk_en_b": 1}


def counted_words(words, starts, samples, capture_ps, count):
    """The `count` replayed words from the first one logged, whose sample 0 must be the A capture
    at capture_ps. A counted word that is unknown or missing fails the lane."""
    first = next((number for number, start in enumerate(starts) if start is not None), None)
    if first is None or samples[starts[first]].time_ps != capture_ps:
        raise LaneError(f"the first replayed word does not start at the capture at {capture_ps} ps")
    chosen = words[first:first + count]
    if len(chosen) < count or any(word.unknown for word in chosen):
        raise LaneError("a counted word holds a sample that the deck did not capture")
    return first, chosen


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    # `make lane-cost` sets a short LANE_WORDS, which signoff never does
    wire = wires.setting()
    count = int(os.environ.get("LANE_WORDS", LANE_WORDS))
    spiceinit(workdir)
    report = open(workdir / "lane_report.txt", "w", buffering=1)

    # the model bench's block measurements and its bring-up at 0 ppm give the codes
    params, duty = blocks.measure_lane(workdir / "blocks", header, netlist, vdd, wire)
    run_lane(workdir, header, netlist, vdd, wire, count, params, duty, report)
    report.close()


def run_lane(workdir, header, netlist, vdd, wire, count, params, duty, report):
    params_path = model.write_params(workdir / "model.params", params)
    model.build(workdir / "model")
    bringup = model.run(workdir / "model", params_path, model.bringup_scenario(0.0), name="bringup")
    codes = preload_codes(bringup.registers)
    code = codes["pi_code"]
    print(f"model bring-up {model.bringup_us(bringup):.3f} us, codes {codes}", file=report)

    t_peak = float(params["pulse_tau"][int(np.argmax(params["pulse_h"]))])
    skew = ((params["delay_b"][code] - params["delay_a"][code]) % PI_PERIOD) - UI
    print(f"pi code {code}, skew {skew * 1e12:.2f} ps, peak {t_peak * 1e12:.1f} ps,"
          f" dc {params['dc'] * 1e3:.2f} mV", file=report)

    # the deck, from a settled start to the capture of the sample after the last counted one
    timing = lane_timing(params["delay_a"], params["delay_b"], code, count)
    stop, window = timing["stop"], timing["window"]
    if count == LANE_WORDS and stop > DECK_LIMIT:
        raise LaneError(f"the deck would run {stop * 1e9:.2f} ns, more than {DECK_LIMIT * 1e9:g}")
    print(f"first word at {timing['start']:.4e}, {timing['skip']} of its samples before the "
          f"settled time, stop {stop:.4e}", file=report)
    vvp = cosim.build(workdir)
    # the deck sends what it needs, and the figures align against a whole PRBS period at least
    sent = int(np.ceil((stop - TX_START) / UI)) + 1
    lane_bits = prbs.prbs7(max(sent, 2 * margin.PERIOD))
    regmap.write_codes(workdir / "codes.txt", codes)
    cosim.write_preset(workdir / "preset.txt", codes)
    process = os.environ.get("SIGNOFF_PROCESS")
    if process is None:
        raise LaneError("SIGNOFF_PROCESS is not set, so the routed capture latency has no corner")
    try:
        latency = cosim.capture_delays(process)
    except ValueError as error:
        raise LaneError(f"capture latency: {error}") from None
    cosim.write_latency(workdir / "latency.txt", latency)
    print("capture edges {:.2f} ps (a, falling) and {:.2f} ps (b, rising) after the clk_adc pin, "
          "comparator outputs {:.2f} and {:.2f} ps".format(*latency), file=report)
    conditions = trim_conditions(codes, vdd) + [duty_condition(duty, code)]
    deck = workdir / "lane.sp"
    deck.write_text(deck_text(header, netlist, vvp.name, lane_bits[:sent], stop, vdd, wire,
                              ["v(xafe.eqp)-v(xafe.eqn)"], power_measures(window), conditions))
    # R5: the held-value scan of the phase runs beside the deck in a worker of its own
    sys.stdout.flush()
    with concurrent.futures.ProcessPoolExecutor(max_workers=1) as pool:
        scan_job = pool.submit(phase_scan.run, workdir / "phase_scan", header, netlist, vdd, wire,
                               params, code)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = run_ngspice(deck)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            scan = scan_job.result()
        except phase_scan.PhaseScanError as error:
            raise LaneError(f"phase scan: {error}") from None
    if "outputs preset from preset.txt" not in text:
        raise LaneError("the co-simulation did not preset the trims and the interpolator code")
    if "rx_core_cosim: capture edges" not in text:
        raise LaneError("the co-simulation did not take the routed capture latency")
    deck_cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    current = -measured(text, "supply_current")
    clock_power = measured(text, "clock_power")

    # rx_core again from reset on the recorded comparator outputs, unknown after the deck's end
    folder = workdir / "replay"
    folder.mkdir(exist_ok=True)
    for name in ("captures.txt", "codes.txt", "preset.txt"):
        shutil.copy(workdir / name, folder / name)
    try:
        samples = cosim.read_captures(folder / "captures.txt")
        capture = cosim.first_capture(samples, round(timing["start"] * 1e12))
        words = cosim.replay(cosim.build_replay(folder), folder, capture)
        starts = cosim.word_starts(words, samples)
    except (RuntimeError, ValueError) as error:
        raise LaneError(f"replay: {error}") from None
    first, lane_words = counted_words(words, starts, samples, capture, count)
    skip = timing["skip"]
    print(f"window start {window[0]:.4e} stop {window[1]:.4e}, counted words from replayed "
          f"word {first} logged at {lane_words[0].time:.4e}", file=report)
    figures = margin.lane_figures(lane_words, lane_bits, 0, skip=skip)
    energy = energy_per_bit(current, vdd, clock_power)

    # the model on the same bits with the same codes, noise off and the phase open loop. Its
    # first logged word comes later than the lane's first counted one, so its samples of the
    # lane's bits are taken two PRBS periods on, where the bits and the ones before them repeat
    # and fall to the same sub-ADC, and it runs a word past them, since its words may start up
    # to half a word later
    later = 2 * margin.PERIOD * UI
    model_stop = lane_words[-1].time + later + 2 * WORD
    replay = model.run(workdir / "model", params_path,
                       model.replay_scenario(regmap.encode(codes), model_stop), name="replay")
    try:
        # the model's own words from there find its alignment, then its samples of the lane's bits
        model_window = (lane_words[0].time + later - WORD / 2, model_stop)
        own, model_first = agreement.model_margin(replay.words, lane_bits, model_window, count)
        shift = agreement.sample_shift((figures["offset"] - skip) % margin.PERIOD, own["offset"])
        model_words = agreement.same_bits(replay.words, model_first, shift, count)
        replayed = margin.lane_figures(model_words, lane_bits, 0, skip=skip)
        if replayed["offset"] != figures["offset"]:
            raise agreement.AgreementError("the model's samples moved to the lane's bits align elsewhere")
        differing, largest = agreement.code_differences(lane_words, model_words, skip=skip)
        time, (wave,) = read_waves(workdir / "waves.txt", 1)
        instants_a = agreement.instants(params["delay_a"], code, *window)
        instants_b = agreement.instants(params["delay_b"], code, *window)
        if instants_a.size + instants_b.size != figures["bits"]:
            raise agreement.AgreementError(f"{instants_a.size + instants_b.size} instants in the "
                                           f"window for {figures['bits']} counted bits")
        eye_lane, eye_model = agreement.lane_eye(time, wave, instants_a, instants_b, lane_bits,
                                                 params, t_peak)
        error = agreement.error_pct(replayed["margin_mv"], figures["margin_mv"])
    except agreement.AgreementError as failure:
        raise LaneError(f"model against lane: {failure}") from None

    print(f"errors = {figures['errors']}")
    print(f"bits = {figures['bits']}")
    print(f"margin_mv = {figures['margin_mv']:.3f}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"model_margin_mv = {replayed['margin_mv']:.3f}")
    print(f"model_error_pct = {error:.2f}")
    print(f"model_errors = {replayed['errors']}")
    print(f"codes_differing = {differing}")
    print(f"codes_largest_step = {largest}")
    print(f"model_sample_shift = {shift}")
    print(f"eye_height_lane_mv = {eye_lane * 1e3:.2f}")
    print(f"eye_height_model_mv = {eye_model * 1e3:.2f}")
    print("\n".join(phase_scan.report_lines(scan)))
    print(f"pi_code = {code}")
    print(f"skew_ps = {skew * 1e12:.3f}")
    print("routed capture latency: edges {:.2f} ps (a) and {:.2f} ps (b), therm pins to D "
          "{:.2f} and {:.2f} ps".format(*latency))
    print(f"supply_mw = {current * vdd * 1e3:.4f}")
    print(f"clock_input_mw = {clock_power * 1e3:.4f}")
    # a short deck's cost a bit compared, scaled to the deck of LANE_WORDS words at this code
    full = lane_timing(params["delay_a"], params["delay_b"], code)
    rate = deck_cpu / stop
    print(f"deck_ns = {stop * 1e9:.3f}")
    print(f"deck_cpu_s = {deck_cpu:.1f}")
    print(f"deck_cpu_s_per_ns = {rate * 1e-9:.2f}")
    print(f"deck_cpu_s_per_bit = {deck_cpu / figures['bits']:.3f}")
    print(f"deck_cpu_s_per_bit_full = {rate * full['stop'] / full['bits']:.3f}")
    print(f"deck_cpu_s_per_bit_time = {rate * UI:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")
