"""The transistor lane: codes at the corner, then TX, channel, rx_afe and rx_core in one deck."""

import os
import pathlib
import subprocess

import numpy as np

from geoflash import clocks, cosim, equalizer, margin, prbs, pulse, regmap, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS_OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
MARKER = "lane_deck_done"

UI = 125e-12
PI_PERIOD = 250e-12
PI_CODES = 128
RESET_RELEASE = 0.5e-9
TX_START = 2.0e-9
PROBE_BITS = 100
LANE_BITS = 384
SETTLE_AFTER_TX = 6.0e-9
PROBE_CODE = 0
CLOCK_NODES = ("ckip", "ckin", "ckqp", "ckqn")
PULSE_SPAN = (7, 21)
# a 2 ps step costs about 60 % of a 1 ps run; at 3 ps and 5 ps the run at tt stopped on a
# time step too small once data reached the comparators
MAX_STEP = 2e-12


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
        "* bench transmitter, channel, board coupling and package",
    ]
    lines += prbs.tx_source_lines(bits, ui=UI, start=TX_START, nodes=("txp", "txn"), prefix="tx")
    lines += [
        "xchannel txp txn chp chn channel",
        "cacp chp ballp 10n",
        "cacn chn balln 10n",
        "xpackage ballp balln package",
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
        "xafe ballp balln ckip ckin ckqp ckqn en cal_en clk_en_a clk_en_b pi_quad0 pi_quad1",
        "+ " + " ".join(f"pi_therm{i}" for i in range(32)),
        "+ " + " ".join(f"trim_a{i}" for i in range(90)),
        "+ " + " ".join(f"trim_b{i}" for i in range(90)),
        "+ " + " ".join(f"therm_a{i}" for i in range(15)),
        "+ " + " ".join(f"therm_b{i}" for i in range(15)),
        "+ clk_adc avdd 0 rx_afe",
        "",
        "* logic",
    ]
    lines += cosim.deck_lines(vvp)
    lines += [
        "",
        f".tran 1p {stop:.4e} 0 {MAX_STEP:.0e}",
        "* 1 Tohm on every node: at -40 C the tails of the comparators in reset leak too little",
        "* for the operating point to converge",
        ".options method=gear klu rshunt=1e12",
        ".control",
    ]
    lines += mismatch_alters()
    lines += ["run"]
    lines += measures
    if saves:
        lines.append("wrdata waves.txt " + " ".join(saves))
    lines += [f"echo {MARKER}", ".endc", ".end", ""]
    return "\n".join(lines)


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


def crossings(t, v, level, falling):
    above = v > level
    index = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise LaneError("no clock edge found")
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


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


def choose_code(sample_a, t_peak):
    """Interpolator code whose sub-ADC A samples sit on the pulse's peak, modulo one UI."""
    step = PI_PERIOD / PI_CODES
    shift = (t_peak - sample_a) % UI
    return (PROBE_CODE + int(round(shift / step))) % PI_CODES


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    wire = float(os.environ.get("LANE_WIRE", "1"))
    spiceinit(workdir)
    report = open(workdir / "lane_report.txt", "w", buffering=1)

    # comparator trims at their own thresholds
    trimdir = workdir / "trim"
    trimdir.mkdir(exist_ok=True)
    spiceinit(trimdir)
    trims = trim.search(trimdir, header, netlist, trim.lane_comparators(), vdd)
    trims_a = [trims[f"a{i}"] for i in range(15)]
    trims_b = [trims[f"b{i}"] for i in range(15)]
    print(f"trims a {trims_a}\ntrims b {trims_b}", file=report)

    vvp = cosim.build(workdir)
    zero = {"wpre": 0, "w1": 0, "w2": 0, "w3": 0, "dfe": 0, "dc": 0}

    # probe run: ADC input and sampling clocks at a known code
    probe_bits = prbs.prbs7(PROBE_BITS)
    regmap.write_codes(workdir / "codes.txt", {
        "trims_a": trims_a, "trims_b": trims_b, "bank_a": zero, "bank_b": zero,
        "pi_code": PROBE_CODE, "cal_en": 0, "clk_en_a": 1, "clk_en_b": 1})
    stop = TX_START + PROBE_BITS * UI
    deck = workdir / "probe.sp"
    deck.write_text(deck_text(header, netlist, vvp, probe_bits, stop, vdd, wire,
                              ["v(xafe.eqp)-v(xafe.eqn)", "v(xafe.xsa_a.xth.gate)", "v(xafe.xsa_b.xth.gate)"], []))
    run_ngspice(deck)
    t, (v_adc, ck_a, ck_b) = read_waves(workdir / "waves.txt", 3)
    (workdir / "waves.txt").rename(workdir / "probe_waves.txt")
    falls_a = crossings(t, ck_a, vdd / 2, falling=True)
    falls_b = crossings(t, ck_b, vdd / 2, falling=True)
    falls_a = falls_a[falls_a > TX_START]
    falls_b = falls_b[falls_b > TX_START]
    skew = ((falls_b[0] - falls_a[0]) % PI_PERIOD) - UI

    response = pulse.pulse_response(t, v_adc, probe_bits, UI, TX_START, span=PULSE_SPAN)
    t_peak = TX_START + pulse.peak_time(response)
    code = choose_code(falls_a[0], t_peak)
    step = PI_PERIOD / PI_CODES
    delay = ((code - PROBE_CODE) % PI_CODES) * step
    phase_a = sample_phase(falls_a[0] + delay, t_peak - TX_START)
    phase_b = sample_phase(falls_b[0] + delay, t_peak - TX_START)
    cursors_a = pulse.cursors(response, phase_a)
    cursors_b = pulse.cursors(response, phase_b)
    fit = equalizer.zero_forcing(cursors_a, cursors_b, offset_a=response.dc, offset_b=response.dc)
    print(f"pi code {code}, skew {skew * 1e12:.2f} ps, peak {(t_peak - TX_START) * 1e12:.1f} ps,"
          f" dc {response.dc * 1e3:.2f} mV, fit rms {response.rms * 1e3:.2f} mV", file=report)
    print(f"cursors a {cursors_a}\ncursors b {cursors_b}", file=report)
    for bank in ("a", "b"):
        print(f"bank {bank} {fit[bank]}", file=report)

    # the lane
    lane_bits = prbs.prbs7(LANE_BITS)
    regmap.write_codes(workdir / "codes.txt", {
        "trims_a": trims_a, "trims_b": trims_b, "bank_a": fit["a"].weights, "bank_b": fit["b"].weights,
        "pi_code": code, "cal_en": 0, "clk_en_a": 1, "clk_en_b": 1})
    stop = TX_START + LANE_BITS * UI
    window = (TX_START + SETTLE_AFTER_TX, stop)
    measures = power_measures(window)
    deck = workdir / "lane.sp"
    deck.write_text(deck_text(header, netlist, vvp, lane_bits, stop, vdd, wire,
                              ["v(xafe.eqp)-v(xafe.eqn)"], measures))
    text = run_ngspice(deck)
    current = -measured(text, "supply_current")
    clock_power = measured(text, "clock_power")

    print(f"window start {window[0]:.4e} stop {window[1]:.4e}", file=report)
    words = cosim.read_words(workdir / "words.txt")
    settle = sum(1 for word in words if word.time < window[0])
    figures = margin.lane_figures(words, lane_bits, settle)
    energy = energy_per_bit(current, vdd, clock_power)

    print(f"errors = {figures['errors']}")
    print(f"bits = {figures['bits']}")
    print(f"margin_mv = {figures['margin_mv']:.3f}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"pi_code = {code}")
    print(f"skew_ps = {skew * 1e12:.3f}")
    print(f"supply_mw = {current * vdd * 1e3:.4f}")
    print(f"clock_input_mw = {clock_power * 1e3:.4f}")
    report.close()
