"""The transistor lane: codes at the corner, then TX, channel, rx_afe and rx_core in one deck."""

import os
import pathlib
import resource
import subprocess

import numpy as np

from geoflash import clocks, cosim, margin, prbs, pulse, regmap

ROOT = pathlib.Path(__file__).resolve().parent.parent
MARKER = "lane_deck_done"

UI = 125e-12
PI_PERIOD = 250e-12
PI_CODES = 128
WORD = 16 * UI
RESET_RELEASE = 0.5e-9
TX_START = 1.0e-9
PULSE_BITS = 96
# the logic's first valid word is logged about 14 ns after reset; words logged earlier than
# SETTLE after the transmitter starts hold samples taken before the channel had filled
FIRST_WORD = 14.5e-9
SETTLE = 12.0e-9
LANE_WORDS = 16
CLOCK_NODES = ("ckip", "ckin", "ckqp", "ckqn")
# the bench I clock crosses zero rising at this time modulo the clock period
CLOCK_ORIGIN = 0.0
PULSE_SPAN = (7, 21)
# the lane times every fourth code and takes the codes between on a line, since the pulse is
# flat within a few ps of its peak; the interpolator bench times every code
APERTURE_STRIDE = 4
# Newton fails on a step that runs into a comparator's evaluation edge, and the retries
# collapse to a time step too small: at tt from 3 ps up, at ff_cold already at 2 ps, while
# 1.5 ps held there over 40 cycles of 30 comparators
MAX_STEP = {"tt": 2e-12, "ss": 2e-12, "ff": 1.5e-12}


def max_step():
    """Largest time step of the lane and pulse decks at the corner's process."""
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    if process not in MAX_STEP:
        raise LaneError(f"no time step for process {process!r}")
    return MAX_STEP[process]


class LaneError(RuntimeError):
    pass


def spiceinit(workdir):
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def run_ngspice(deck, marker=MARKER):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or marker not in text:
        tail = "\n".join(text.splitlines()[-20:])
        raise LaneError(f"{deck.name} did not complete (exit {result.returncode}):\n{tail}")
    cosim.check_log(text, marker)

    # ngspice reaches the end of its control block even after an aborted analysis
    for sign in ("Timestep too small", "simulation(s) aborted", "Error:", "is not available"):
        if sign in text:
            line = next(line for line in text.splitlines() if sign in line)
            raise LaneError(f"{deck.name}: {line.strip()[-200:]}")
    return text


def measured(text, name):
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] == name and parts[1] == "=":
            return float(parts[2])
    raise LaneError(f"no measurement {name} in the log")


def mismatch_alters():
    lines = (ROOT / "circuits/mismatch.inc").read_text().splitlines()
    alters = [line for line in lines if line.startswith("alter ")]
    if len(alters) != 126:
        raise LaneError(f"circuits/mismatch.inc holds {len(alters)} alter lines, not 126")
    return alters


# the lane's instance paths of the front end and the pulse deck's own
FRONT_END_PATHS = {"@n.xafe.xctle.": "@n.xctle.", "@n.xafe.xsa_a.xth.": "@n.xth_a.",
                   "@n.xafe.xsa_b.xth.": "@n.xth_b."}


def front_end_alters():
    """The lane's mismatch of the CTLE and both track-and-hold switches, in the pulse deck's names.

    With them the pulse deck's dc is the lane's own offset at the CTLE output.
    """
    alters = []
    for line in mismatch_alters():
        for lane_path, own in FRONT_END_PATHS.items():
            if line.startswith("alter " + lane_path):
                alters.append(line.replace(lane_path, own, 1))
    if len(alters) != 6:
        raise LaneError(f"circuits/mismatch.inc holds {len(alters)} front-end alter lines, not 6")
    return alters


def transmitter_lines(bits):
    """Bench transmitter, channel, board coupling and package, ending at the balls."""
    lines = ["* bench transmitter, channel, board coupling and package"]
    lines += prbs.tx_source_lines(bits, ui=UI, start=TX_START, nodes=("txp", "txn"), prefix="tx")
    return lines + ["xchannel txp txn chp chn channel", "cacp chp ballp 10n", "cacn chn balln 10n",
                    "xpackage ballp balln package"]


# the supply node is avdd, not vdd: on an instance line of more than about a hundred
# nodes ngspice turns a node named like a parameter into that parameter
def deck_text(header, netlist, vvp, bits, stop, vdd, wire, saves, measures):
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
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {vdd})",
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
    lines += [
        "",
        f".tran 1p {stop:.4e} 0 {max_step():.2e}",
        "* 1 Tohm on every node: at -40 C the tails of the comparators in reset leak too little",
        "* for the operating point to converge. reltol 2e-3 saved 9 % of a 64-bit run at tt and",
        "* left its margin as it was",
        ".options method=gear klu rshunt=1e12 reltol=2e-3",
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


def read_waves(path, count):
    if not path.exists():
        raise LaneError(f"{path.name} is missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise LaneError(f"{path.name} has {data.shape} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def sample_phase(instant, peak):
    """The instant as a delay from the launch of the bit it decides, the one nearest the peak."""
    offset = (instant - TX_START - peak + UI / 2) % UI - UI / 2
    return peak + offset


def choose_code(delays_a, peak):
    """Interpolator code whose sub-ADC A aperture lands nearest the pulse peak, modulo one UI.

    delays_a[c] is the delay from a rising zero crossing of the bench I clock to sub-ADC A's
    aperture at code c, and `peak` the pulse's peak time after the launch of its bit. Ties
    go to the lower code.
    """
    delays = np.asarray(delays_a, dtype=float)
    if delays.shape != (PI_CODES,) or not np.all(np.isfinite(delays)):
        raise LaneError(f"expected {PI_CODES} finite aperture delays")
    if not np.isfinite(peak):
        raise LaneError("the pulse peak is not finite")
    offsets = (CLOCK_ORIGIN + delays - TX_START - peak + UI / 2) % UI - UI / 2
    # codes c and c + 64 both land on a peak, one UI apart, so ties within 1 fs go to the lower
    return int(np.argmin(np.round(np.abs(offsets) * 1e15)))


def every_code(codes, delays):
    """Delays at all PI_CODES codes, linear between measured codes and across the wrap.

    `delays` must run on without the modulo of the clock period, so code c + PI_CODES is
    code c one period later.
    """
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape or codes.size < 2:
        raise LaneError("codes and delays must be two equal 1-d sequences of two or more")
    if not (np.all(np.isfinite(delays)) and np.all(np.diff(codes) > 0)):
        raise LaneError("codes must rise and delays be finite")
    if codes[0] < 0 or codes[-1] >= PI_CODES:
        raise LaneError(f"codes must lie in 0..{PI_CODES - 1}")
    known = np.append(codes, codes[0] + PI_CODES)
    values = np.append(delays, delays[0] + PI_PERIOD)
    return np.interp(np.arange(PI_CODES), known, values)


def hold_instance(name, inputs, outputs, ck, ckb, gate, lock, nodes=None):
    """Instance line of circuits/track_hold.sp, with its pins connected by name.

    cal is held low, every cal_sel pin low and every tap pin at the common-mode reference, so
    the block samples as in the lane. gate and lock, where the block has them, cross-connect
    the two track-and-holds.
    """
    ports = nodes or subckt_ports(ROOT / "circuits/track_hold.sp", "track_hold")
    named = {"inp": inputs[0], "inn": inputs[1], "outp": outputs[0], "outn": outputs[1],
             "ck": ck, "ckb": ckb, "cal": "0", "gate": gate, "lock": lock, "vdd": "vdd", "vss": "0"}
    pins = []
    for port in ports:
        if port in named:
            pins.append(named[port])
        elif port.startswith("cal_sel"):
            pins.append("0")
        elif port.startswith(("refp", "refn")):
            pins.append("vref")
        else:
            raise LaneError(f"track_hold pin {port} has no connection in the pulse deck")
    return f"{name} " + " ".join(pins) + " track_hold"


def subckt_ports(path, name):
    """Port names of subcircuit `name` in a SPICE file, continuation lines included."""
    lines = pathlib.Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return ports
    raise LaneError(f"no subcircuit {name} in {path}")


def deck_head(title, header, netlist, wire):
    """Title, corner, netlist, wire loads, channel and supply of a front-end deck."""
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".param wire={wire}",
        f".include {ROOT / 'circuits/wires.sp'}",
        f".include {ROOT / 'benches/channel.sp'}",
        "",
        "vsup vdd 0 {vdd}",
        "ren en vdd 1k",
        "",
    ]


def front_end_lines():
    """Termination, bias and CTLE from the balls to eqp/eqn, with the CTLE's output wire."""
    return [
        "",
        "* front end",
        "xterm ballp balln vcm vdd 0 rx_termination",
        "xbias ibias_ctle ibias_pi en vdd 0 bias",
        "* interpolator bias input",
        "Npi_diode ibias_pi ibias_pi 0 0 nmos_lvt l=20n nfin=8",
        "xctle ballp balln eqp eqn ibias_ctle en vdd 0 ctle",
        "ceq_p eqp 0 {c_wire_ctle_out}",
        "ceq_n eqn 0 {c_wire_ctle_out}",
        "",
    ]


def pulse_deck(header, netlist, bits, stop, wire):
    """Transmitter, channel and front end into both track-and-holds, clocked at 4 GHz."""
    lines = deck_head(f"pulse response {os.environ.get('SIGNOFF_CORNER', 'tt')}", header, netlist,
                      wire)
    lines += transmitter_lines(bits)
    lines += front_end_lines()
    lines += [
        "* sampling clocks on opposite edges, behind about the 100 ohm of the driver's buffers",
    ]
    period = 2 * UI
    for name, delay in (("ck_a", 0.0), ("ckb_a", UI), ("ck_b", UI), ("ckb_b", 0.0)):
        lines += [f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay + 20e-12:.4e} 15p 15p "
                  f"{UI - 15e-12:.4e} {period:.4e})",
                  f"r{name} {name}_src {name} 100",
                  f"c{name} {name} 0 {{c_wire_clock}}"]
    lines += [
        "",
        "* ladder taps, used only in cal",
        "vref vref_src 0 0.12",
        "rref vref_src vref 1k",
        "",
        "* both track-and-holds with their hold wires and comparator inputs (0.4 fF each)",
        hold_instance("xth_a", ("eqp", "eqn"), ("hold_ap", "hold_an"), "ck_a", "ckb_a",
                      "gate_a", "gate_b"),
        hold_instance("xth_b", ("eqp", "eqn"), ("hold_bp", "hold_bn"), "ck_b", "ckb_b",
                      "gate_b", "gate_a"),
    ]
    for node in ("hold_ap", "hold_an", "hold_bp", "hold_bn"):
        lines += [f"cw_{node} {node} 0 {{c_wire_hold}}", f"cc_{node} {node} 0 {{6f*cspread}}"]
    lines += [
        "",
        f".tran 1p {stop:.4e} 0 {max_step():.2e}",
        ".options method=gear klu",
        ".control",
    ]
    lines += front_end_alters()
    lines += [
        "run",
        "wrdata pulse.txt v(eqp)-v(eqn)",
        f"echo {MARKER}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure_pulse(workdir, header, netlist, wire):
    """Pulse response at the track-and-hold input, fitted to a run of PULSE_BITS of PRBS7."""
    folder = workdir / "pulse"
    folder.mkdir(exist_ok=True)
    spiceinit(folder)
    bits = prbs.prbs7(PULSE_BITS)
    deck = folder / "pulse.sp"
    deck.write_text(pulse_deck(header, netlist, bits, TX_START + PULSE_BITS * UI, wire))
    run_ngspice(deck)
    t, (v,) = read_waves(folder / "pulse.txt", 1)
    return pulse.pulse_response(t, v, bits, UI, TX_START, span=PULSE_SPAN)


def lane_timing(words=LANE_WORDS):
    """Stop time of a lane that logs `words` words after settling, and the end of settling."""
    first = max(RESET_RELEASE + FIRST_WORD, TX_START + SETTLE)
    return first + (words - 0.5) * WORD, TX_START + SETTLE


def preload_codes(registers):
    """The codes that the logic found on the model, in the form of geoflash.regmap.write_codes."""
    banks = {side: {field: registers[f"bank_{side}"][field] for field in regmap.BANK_FIELDS}
             for side in ("a", "b")}
    return {"trims_a": list(registers["trims_a"]), "trims_b": list(registers["trims_b"]),
            "bank_a": banks["a"], "bank_b": banks["b"], "pi_code": int(registers["pi_code"]),
            "cal_en": 0, "clk_en_a": 1, "clk_en_b": 1}


def main():
    # the block parameters depend on this module, so they are loaded here
    from geoflash import agreement, blocks, model

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    # the wire-load study sets LANE_WIRE and `make lane-cost` a short LANE_WORDS; signoff runs
    # neither
    wire = float(os.environ.get("LANE_WIRE", "1"))
    count = int(os.environ.get("LANE_WORDS", LANE_WORDS))
    spiceinit(workdir)
    report = open(workdir / "lane_report.txt", "w", buffering=1)

    # the model bench's block measurements and its bring-up at 0 ppm give the codes
    params = blocks.measure(workdir / "blocks", header, netlist, vdd, wire)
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

    # the lane
    vvp = cosim.build(workdir)
    stop, settle_time = lane_timing(count)
    lane_bits = prbs.prbs7(int(np.ceil((stop - TX_START) / UI)) + 1)
    regmap.write_codes(workdir / "codes.txt", codes)
    window = (settle_time, stop)
    deck = workdir / "lane.sp"
    deck.write_text(deck_text(header, netlist, vvp.name, lane_bits, stop, vdd, wire,
                              ["v(xafe.eqp)-v(xafe.eqn)"], power_measures(window)))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run_ngspice(deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    deck_cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    current = -measured(text, "supply_current")
    clock_power = measured(text, "clock_power")

    print(f"window start {window[0]:.4e} stop {window[1]:.4e}", file=report)
    words = cosim.read_words(workdir / "words.txt")
    settle = sum(1 for word in words if word.time < window[0])
    if len(words) - settle < count:
        raise LaneError(f"{len(words) - settle} words after settling, {count} expected")
    figures = margin.lane_figures(words[:settle + count], lane_bits, settle)
    energy = energy_per_bit(current, vdd, clock_power)

    # the model on the same bits with the same codes, noise off and the phase open loop, one word
    # longer, since its word clock may start a clk_adc cycle before the lane's
    replay = model.run(workdir / "model", params_path,
                       model.replay_scenario(regmap.encode(codes), stop + WORD),
                       name="replay")
    try:
        # the model's own window finds its alignment, then its samples of the lane's bits
        own, model_first = agreement.model_margin(replay.words, lane_bits, window, count)
        shift = agreement.sample_shift(figures["offset"], own["offset"])
        model_words = agreement.same_bits(replay.words, model_first, shift, count)
        replayed = margin.lane_figures(model_words, lane_bits, 0)
        if replayed["offset"] != figures["offset"]:
            raise agreement.AgreementError("the model's samples moved to the lane's bits align elsewhere")
        differing, largest = agreement.code_differences(words[settle:settle + count], model_words)
        time, (wave,) = read_waves(workdir / "waves.txt", 1)
        instants_a = agreement.instants(params["delay_a"], code, *window)
        instants_b = agreement.instants(params["delay_b"], code, *window)
        eye_lane, eye_model = agreement.lane_eye(time, wave, instants_a, instants_b, lane_bits,
                                                 params, t_peak)
        error = agreement.error_pct(replayed["margin_mv"], figures["margin_mv"])
        # R5: the code of the widest eye at the ADC input, from the transistors' waveform and
        # from the model, on the same bits and instants
        scan = (params["delay_a"], params["delay_b"], lane_bits, params, t_peak, window)
        widest = int(np.argmax(agreement.code_scan(time, wave, *scan)))
        widest_model = int(np.argmax(agreement.model_scan(*scan)))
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
    print(f"code_scan_widest_lane = {widest}")
    print(f"code_scan_widest_model = {widest_model}")
    print(f"code_scan_distance = {agreement.code_distance(widest, widest_model)}")
    print(f"pi_code = {code}")
    print(f"skew_ps = {skew * 1e12:.3f}")
    print(f"supply_mw = {current * vdd * 1e3:.4f}")
    print(f"clock_input_mw = {clock_power * 1e3:.4f}")
    print(f"deck_cpu_s = {deck_cpu:.1f}")
    print(f"deck_cpu_s_per_bit = {deck_cpu / figures['bits']:.3f}")
    print(f"deck_cpu_s_per_bit_time = {deck_cpu * UI / stop:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    report.close()
