"""Deck helpers shared by the lane and its block measurements: timing, front end, pulse."""

import os
import pathlib
import subprocess

import numpy as np

from geoflash import cosim, prbs, pulse

ROOT = pathlib.Path(__file__).resolve().parent.parent
MARKER = "lane_deck_done"

UI = 125e-12
PI_PERIOD = 250e-12
PI_CODES = 128
TX_START = 1.0e-9
PULSE_BITS = 96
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
    process = os.environ.get("SIGNOFF_PROCESS")
    if process not in MAX_STEP:
        raise DeckError(f"no time step for process {process!r}")
    return MAX_STEP[process]


class DeckError(RuntimeError):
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
        raise DeckError(f"{deck.name} did not complete (exit {result.returncode}):\n{tail}")
    cosim.check_log(text, marker)

    # ngspice reaches the end of its control block even after an aborted analysis
    for sign in ("Timestep too small", "simulation(s) aborted", "Error:", "is not available"):
        if sign in text:
            line = next(line for line in text.splitlines() if sign in line)
            raise DeckError(f"{deck.name}: {line.strip()[-200:]}")
    return text


def measured(text, name):
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] == name and parts[1] == "=":
            return float(parts[2])
    raise DeckError(f"no measurement {name} in the log")


def mismatch_alters():
    lines = (ROOT / "circuits/mismatch.inc").read_text().splitlines()
    alters = [line for line in lines if line.startswith("alter ")]
    if len(alters) != 126:
        raise DeckError(f"circuits/mismatch.inc holds {len(alters)} alter lines, not 126")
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
        raise DeckError(f"circuits/mismatch.inc holds {len(alters)} front-end alter lines, not 6")
    return alters


def transmitter_lines(bits, start=TX_START):
    """Bench transmitter, channel, board coupling and package, ending at the balls."""
    lines = ["* bench transmitter, channel, board coupling and package"]
    lines += prbs.tx_source_lines(bits, ui=UI, start=start, nodes=("txp", "txn"), prefix="tx")
    return lines + ["xchannel txp txn chp chn channel", "cacp chp ballp 10n", "cacn chn balln 10n",
                    "xpackage ballp balln package"]



def read_waves(path, count):
    if not path.exists():
        raise DeckError(f"{path.name} is missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise DeckError(f"{path.name} has {data.shape} columns, expected {2 * count}")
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
        raise DeckError(f"expected {PI_CODES} finite aperture delays")
    if not np.isfinite(peak):
        raise DeckError("the pulse peak is not finite")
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
        raise DeckError("codes and delays must be two equal 1-d sequences of two or more")
    if not (np.all(np.isfinite(delays)) and np.all(np.diff(codes) > 0)):
        raise DeckError("codes must rise and delays be finite")
    if codes[0] < 0 or codes[-1] >= PI_CODES:
        raise DeckError(f"codes must lie in 0..{PI_CODES - 1}")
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
            raise DeckError(f"track_hold pin {port} has no connection in the pulse deck")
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
    raise DeckError(f"no subcircuit {name} in {path}")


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
