"""RLGC model of the bench channel and the ladder that stands for it in ngspice."""

import math
import os
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, lsq_linear

# The whole loss sits in the first 250 ps of line so that the ladder stays short.
# The rest of the delay is a lossless T line, which costs no nodes.
DEFAULTS = {
    "loss_db": 14.0,
    "loss_frequency": 4e9,
    "conductor_share": 0.6,
    "dc_resistance": 3.0,
    "impedance": 50.0,
    "lossy_delay": 250e-12,
    "bulk_delay": 1e-9,
    "velocity": 1.6e8,
    "package_capacitance": 110e-15,
    "die_capacitance": 130e-15,
    "sections": 50,
    "rungs": 6,
    "fit_low": 1e8,
    "fit_high": 2e10,
}

INTEGER_KEYS = ("sections", "rungs")
COMPLETION_MARKER = "channel_run_complete"


def check_parameters(values):
    """Merge `values` over the defaults and reject anything the design cannot use."""
    unknown = sorted(set(values) - set(DEFAULTS))
    if unknown:
        raise ValueError(f"unknown channel parameter: {', '.join(unknown)}")
    merged = dict(DEFAULTS)
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{key} must be a number, got {value!r}")
        if key in INTEGER_KEYS and not isinstance(value, int):
            raise ValueError(f"{key} must be an integer, got {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{key} must be positive, got {value!r}")
        merged[key] = value
    if not 0 < merged["conductor_share"] < 1:
        raise ValueError("conductor_share must lie between 0 and 1")
    if merged["fit_low"] >= merged["fit_high"]:
        raise ValueError("fit_low must be below fit_high")
    if merged["rungs"] < 2 or merged["sections"] < 2:
        raise ValueError("the ladder needs at least two sections and two rungs")
    return merged


def load_parameters(path=None):
    """Parameters from a flat TOML file, or the defaults when `path` is None."""
    if path is None:
        return check_parameters({})
    text = Path(path).read_text()
    try:
        values = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from error
    return check_parameters(values)


@dataclass(frozen=True)
class Line:
    """Per-metre R(f) = r0 + rs*sqrt(f), L, G(f) = g1*f, C over `length` metres."""

    r0: float
    rs: float
    l: float
    g1: float
    c: float
    length: float

    def impedance(self, f):
        return self.r0 + self.rs * np.sqrt(f) + 2j * np.pi * f * self.l

    def admittance(self, f):
        return self.g1 * f + 2j * np.pi * f * self.c


@dataclass(frozen=True)
class Channel:
    line: Line
    bulk_delay: float
    tx_capacitance: float

    @property
    def z0(self):
        return math.sqrt(self.line.l / self.line.c)

    def abcd(self, f):
        f = np.asarray(f, dtype=float)
        return cascade(
            shunt_abcd(1j * 2 * np.pi * f * self.tx_capacitance),
            line_abcd(self.line.impedance(f), self.line.admittance(f), self.line.length),
            delay_abcd(self.z0, self.bulk_delay, f),
        )


def line_abcd(impedance, admittance, length):
    """Continuous line from its series impedance and shunt admittance per metre."""
    gamma = np.sqrt(impedance * admittance) * length
    zc = np.sqrt(impedance / admittance)
    ch, sh = np.cosh(gamma), np.sinh(gamma)
    return np.array([[ch, zc * sh], [sh / zc, ch]])


def delay_abcd(z0, delay, f):
    phase = 2 * np.pi * np.asarray(f, dtype=float) * delay
    return np.array([[np.cos(phase), 1j * z0 * np.sin(phase)],
                     [1j * np.sin(phase) / z0, np.cos(phase)]], dtype=complex)


def series_abcd(impedance):
    impedance = np.asarray(impedance, dtype=complex)
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.array([[one, impedance], [zero, one]])


def shunt_abcd(admittance):
    admittance = np.asarray(admittance, dtype=complex)
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.array([[one, zero], [admittance, one]])


def cascade(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = np.einsum("ijf,jkf->ikf", result, matrix)
    return result


def s21(abcd, reference=50.0):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2.0 / (a + b / reference + c * reference + d)


def loss_db(abcd, reference=50.0):
    return -20 * np.log10(np.abs(s21(abcd, reference)))


def design(parameters):
    """Solve the line so that the channel loses exactly loss_db at loss_frequency.

    The loss at loss_frequency is split between conductor and dielectric by
    conductor_share of the line attenuation, with the DC resistance held.
    """
    p = check_parameters(parameters)
    z0 = p["impedance"]
    length = p["velocity"] * p["lossy_delay"]
    f0 = p["loss_frequency"]
    r0 = p["dc_resistance"] / length

    def channel(attenuation):
        conductor = 2 * z0 * p["conductor_share"] * attenuation / length
        rs = (conductor - r0) / math.sqrt(f0)
        g1 = 2 * (1 - p["conductor_share"]) * attenuation / (z0 * length * f0)
        line = Line(r0, rs, z0 * p["lossy_delay"] / length, g1,
                    p["lossy_delay"] / (z0 * length), length)
        return Channel(line, p["bulk_delay"], p["package_capacitance"] + p["die_capacitance"])

    def error(attenuation):
        return loss_db(channel(attenuation).abcd([f0]), z0)[0] - p["loss_db"]

    least = p["dc_resistance"] / (2 * z0 * p["conductor_share"]) * 1.0001
    if error(least) >= 0:
        raise ValueError("the DC resistance alone exceeds the conductor share of the loss")
    upper = max(least * 2, 1.0)
    while error(upper) < 0:
        upper *= 2
        if upper > 1e3:
            raise ValueError("loss target cannot be reached")
    return channel(brentq(error, least, upper, xtol=1e-12))


@dataclass(frozen=True)
class Ladder:
    """Per-section element values of the lumped line.

    Each section is r0 and l in series with the skin rungs (r parallel l),
    then c to ground in parallel with the dielectric rungs (r in series with c).
    """

    sections: int
    r0: float
    l: float
    c: float
    skin: tuple
    dielectric: tuple

    def impedance(self, f):
        w = 2j * np.pi * np.asarray(f, dtype=float)
        z = self.r0 + w * self.l
        for r, l in self.skin:
            z = z + r * w * l / (r + w * l)
        return z

    def admittance(self, f, fraction=1.0):
        w = 2j * np.pi * np.asarray(f, dtype=float)
        y = w * self.c
        for r, c in self.dielectric:
            y = y + w * c / (1 + w * r * c)
        return y * fraction

    def abcd(self, f):
        series = series_abcd(self.impedance(f))
        shunt = shunt_abcd(self.admittance(f))
        half = shunt_abcd(self.admittance(f, 0.5))
        matrix = half
        for _ in range(self.sections - 1):
            matrix = cascade(matrix, series, shunt)
        return cascade(matrix, series, half)


def lumped_abcd(channel, ladder, f):
    """The channel as the netlist builds it, with the ladder in place of the line."""
    f = np.asarray(f, dtype=float)
    return cascade(shunt_abcd(1j * 2 * np.pi * f * channel.tx_capacitance), ladder.abcd(f),
                   delay_abcd(channel.z0, channel.bulk_delay, f))


def fit_ladder(channel, parameters):
    """Fit the skin and dielectric rungs to the real parts of Z and Y per metre.

    Rung corners are spread half a decade beyond the fit band on each side so
    that R and G keep rising at the band edges. The base inductance and
    capacitance are then set so that the reactances match the line at
    loss_frequency, which keeps the impedance near z0 at the Nyquist frequency.
    """
    p = check_parameters(parameters)
    line = channel.line
    count, sections = p["rungs"], p["sections"]
    band = np.logspace(math.log10(p["fit_low"]), math.log10(p["fit_high"]), 400)
    corners = np.logspace(math.log10(p["fit_low"]) - 0.5, math.log10(p["fit_high"]) + 0.5, count)
    taus = 1 / (2 * np.pi * corners)
    wt = np.outer(2 * np.pi * band, taus) ** 2
    shape = wt / (1 + wt)

    def weights(target):
        scale = 1 / target
        return lsq_linear(shape * scale[:, None], target * scale, bounds=(0, np.inf)).x

    skin = weights(line.rs * np.sqrt(band))
    dielectric = weights(line.g1 * band)

    w0 = 2 * np.pi * p["loss_frequency"]
    rung = 1j * w0 * taus / (1 + 1j * w0 * taus)
    l_base = line.l - float(np.sum(skin * rung).imag) / w0
    c_base = line.c - float(np.sum(dielectric * rung).imag) / w0
    if l_base <= 0 or c_base <= 0:
        raise ValueError("rungs leave no room for the base inductance or capacitance")

    step = line.length / sections
    keep = 1e-6
    skin_rungs = tuple((r * step, r * step * t) for r, t in zip(skin, taus) if r > keep * skin.max())
    dielectric_rungs = tuple((1 / (g * step), g * step * t)
                             for g, t in zip(dielectric, taus) if g > keep * dielectric.max())
    return Ladder(sections, line.r0 * step, l_base * step, c_base * step, skin_rungs, dielectric_rungs)


def netlist(parameters, source="tools/gen_channel.py"):
    """Text of benches/channel.sp for `parameters`."""
    p = check_parameters(parameters)
    channel = design(p)
    ladder = fit_ladder(channel, p)
    line = channel.line

    def value(x):
        return f"{x:.6e}"

    lines = [
        f"* generated by {source}, do not edit",
        f"* {p['loss_db']:g} dB at {p['loss_frequency'] / 1e9:g} GHz, lossy section totals "
        f"rdc {p['dc_resistance']:g} ohm, rs {line.rs * line.length:.6e} ohm/sqrt(Hz), "
        f"g1 {line.g1 * line.length:.6e} S/Hz, z0 {channel.z0:g} ohm",
        "",
        ".subckt channel_series a b",
        f"r_dc a m {value(ladder.r0)}",
        f"l_base m s0 {value(ladder.l)}",
    ]
    node = "s0"
    for k, (r, l) in enumerate(ladder.skin):
        after = "b" if k == len(ladder.skin) - 1 else f"s{k + 1}"
        lines.append(f"r_skin{k} {node} {after} {value(r)}")
        lines.append(f"l_skin{k} {node} {after} {value(l)}")
        node = after
    lines.append(".ends channel_series")

    for name, fraction in (("channel_shunt", 1.0), ("channel_half_shunt", 0.5)):
        lines += ["", f".subckt {name} a", f"c_base a 0 {value(ladder.c * fraction)}"]
        for k, (r, c) in enumerate(ladder.dielectric):
            lines.append(f"r_loss{k} a d{k} {value(r / fraction)}")
            lines.append(f"c_loss{k} d{k} 0 {value(c * fraction)}")
        lines.append(f".ends {name}")

    lines += [
        "",
        ".subckt channel txp txn rxp rxn",
        f"c_pkg_p txp 0 {value(p['package_capacitance'])}",
        f"c_pkg_n txn 0 {value(p['package_capacitance'])}",
        f"c_die_p txp 0 {value(p['die_capacitance'])}",
        f"c_die_n txn 0 {value(p['die_capacitance'])}",
    ]
    for side in ("p", "n"):
        nodes = [f"tx{side}"] + [f"{side}{i}" for i in range(1, ladder.sections + 1)]
        lines.append(f"x_{side}_head {nodes[0]} channel_half_shunt")
        for i in range(ladder.sections):
            lines.append(f"x_{side}_series{i} {nodes[i]} {nodes[i + 1]} channel_series")
            if i < ladder.sections - 1:
                lines.append(f"x_{side}_shunt{i} {nodes[i + 1]} channel_shunt")
        lines.append(f"x_{side}_tail {nodes[-1]} channel_half_shunt")
        lines.append(f"t_{side} {nodes[-1]} 0 rx{side} 0 z0={channel.z0:g} "
                     f"td={value(channel.bulk_delay)} rel=10")
    lines += [
        ".ends channel",
        "",
        ".subckt package ballp balln",
        f"c_ball_p ballp 0 {value(p['package_capacitance'])}",
        f"c_ball_n balln 0 {value(p['package_capacitance'])}",
        ".ends package",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, name="run"):
    """Run `deck` in batch mode in `folder` and return the log.

    ngspice can stop with exit code 0 after an error, so the deck must echo
    COMPLETION_MARKER as its last act and its absence is treated as a failure.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / f"{name}.cir"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, env=env, timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or COMPLETION_MARKER not in result.stdout:
        raise RuntimeError(f"ngspice failed on {path} (exit {result.returncode}), see {name}.log")
    return log


def read_table(path, columns):
    """Read an ngspice wrdata file as an array of `columns` columns."""
    rows = []
    for number, text in enumerate(Path(path).read_text().splitlines(), 1):
        if not text.strip():
            continue
        fields = text.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error
    if not rows:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return table


def read_response(path):
    """Complex response from a wrdata file of one complex vector (f, re, im per row)."""
    table = read_table(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def termination_deck(netlist_path, analysis, extra=""):
    """Deck driving txp through 50 ohm from 1 V, every other port terminated in 50 ohm."""
    return "\n".join([
        "channel between 50 ohm terminations",
        f".include {Path(netlist_path).resolve()}",
        "vs src 0 dc 0 ac 1" + extra,
        "rs src txp 50",
        "rtn txn 0 50",
        "rlp rxp 0 50",
        "rln rxn 0 50",
        "xch txp txn rxp rxn channel",
        ".control",
        analysis,
        f"echo {COMPLETION_MARKER}",
        ".endc",
        ".end",
        "",
    ])


def ac_response(netlist_path, folder, frequencies):
    """v(rxp) per volt of source behind 50 ohm, at the listed frequencies, from ngspice.

    s21 between 50 ohm terminations is twice this value.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if not Path(netlist_path).is_file():
        raise FileNotFoundError(netlist_path)
    if frequencies.size == 0 or np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    commands = []
    for index, f in enumerate(frequencies):
        commands += [f"ac lin 1 {f:.9e} {f:.9e}", f"wrdata point{index}.txt v(rxp)"]
    run_ngspice(termination_deck(netlist_path, "\n".join(commands)), folder, "ac_points")
    values = [read_response(Path(folder) / f"point{index}.txt")[1][0]
              for index in range(len(frequencies))]
    return np.array(values)


def ac_sweep(netlist_path, folder, step, points):
    """v(rxp) per source volt at step, 2*step ... points*step, and at 1 kHz as the DC value."""
    if not Path(netlist_path).is_file():
        raise FileNotFoundError(netlist_path)
    analysis = "\n".join([
        "ac lin 1 1e3 1e3",
        "wrdata dc.txt v(rxp)",
        f"ac lin {points} {step:.9e} {step * points:.9e}",
        "wrdata sweep.txt v(rxp)",
    ])
    run_ngspice(termination_deck(netlist_path, analysis), folder, "ac_sweep")
    _, dc = read_response(Path(folder) / "dc.txt")
    frequency, response = read_response(Path(folder) / "sweep.txt")
    if len(frequency) != points or not np.allclose(frequency, step * np.arange(1, points + 1)):
        raise ValueError("ngspice sweep is not on the requested grid")
    return frequency, response, float(dc[0].real)


def trapezoid_spectrum(f, width, edge, start):
    """Spectrum of a unit pulse that starts rising at `start`, 50 % width `width`, linear edges."""
    f = np.asarray(f, dtype=float)
    centre = start + (width + edge) / 2
    return width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def pulse_from_response(step, response, dc, width, edge, start, samples=16384):
    """Time response to the unit trapezoid pulse by inverse FFT of a response on a uniform grid.

    `response` holds the values at step, 2*step, ...; `dc` is the value at zero.
    Returns time and waveform over one period 1/step.
    """
    response = np.asarray(response, dtype=complex)
    if samples // 2 < len(response):
        raise ValueError("too few samples for the frequency grid")
    f = step * np.arange(len(response) + 1)
    spectrum = np.concatenate([[dc], response]) * trapezoid_spectrum(f, width, edge, start)
    period = 1 / step
    waveform = np.fft.irfft(spectrum, n=samples) * samples / period
    return np.arange(samples) * period / samples, waveform
