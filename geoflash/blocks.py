"""Block parameters of the lane model, measured on transistor decks at one corner."""

import concurrent.futures
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

from geoflash import clocks, decks, pulse, trim, wires

ROOT = pathlib.Path(__file__).resolve().parent.parent
MARKER = "blocks_deck_done"
# one deck at a time by default, since signoff already starts a bench on every core and more
# workers only load them; BLOCK_WORKERS widens it on a machine of one's own
WORKERS = int(os.environ.get("BLOCK_WORKERS", "1"))
BANK = 15

# no bench measures random sampling jitter yet, so the model runs on this assumed figure
ASSUMED_JITTER = 0.3e-12

APERTURE_CODES = range(0, decks.PI_CODES, decks.APERTURE_STRIDE)

# all 90 rows share the step count of one in-run search, seven, since an eighth would take
# three decks of 30 rows in place of two of 45 within the connections of one d_cosim (about 290
# CPU s at tt for two). +-80 mV holds raw offsets up to 60 mV at code 32, read to 1.25 mV.
# Codes 0 and 63 lay 87 to 135 mV beyond the raw offset, on either side of zero, since a trim of
# the wrong sign is the design's fault for the logic to meet, not the bench's to refuse; their
# brackets of +-176 mV about zero read them to 2.75 mV, which moves the model's offset near the
# trimmed code, about 5 codes from 32, by a sixth of that. The offsets at codes 0 and 63 read one
# step further out (two on a few rows) than on a deck whose input stays put, because the
# comparator carries earlier inputs a few cycles on. Its tail floats in reset and starts each
# evaluation where they left it
TRIM_CODES = (0, trim.MIDSCALE, trim.CODES - 1)
OFFSET_SPAN = 0.080
OFFSET_STEPS = 7
TRIM_END_SPAN = 0.176

FULL_SCALE = 0.150
# differential source behind 50 ohm a side, halved at the pads by the termination. It is a
# slow ramp, not a DC sweep, because at -40 C every DC point needed gmin and source stepping.
# The run starts at zero, where the operating point converges, and the ramp moves 25 mV/ns at
# the pads, so the front end lags by a constant that the small-signal fit takes up in its
# intercept
DRIVE_RANGE = 1.0
DRIVE_POINTS = 401
RAMP_FALL = 1e-9
RAMP_REST = 2e-9
RAMP_TIME = 40e-9
RAMP_STEP = 10e-12
LINEAR_RANGE = 0.040
COMPRESSION = 0.05
# near zero input the ratio of output to line is all rounding, so compression is looked for
# only from one LSB out
COMPRESSION_FLOOR = 0.020

NOISE_START = 1e6
NOISE_STOP = 100e9
NOISE_LIMIT = 50e9
NOISE_POINTS = 20
BOLTZMANN = 1.380649e-23
# hold node, per side: Cs, 15 comparator inputs of 0.4 fF, and the hold wire before wire and
# cspread, as in the pulse deck
HOLD_CAPACITOR = 6e-15
COMPARATOR_INPUTS = 6e-15
HOLD_WIRE = 5e-15


class BlocksError(RuntimeError):
    pass


# deck helpers

def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    decks.spiceinit(folder)
    deck = folder / name
    deck.write_text(text)
    try:
        return decks.run_ngspice(deck, MARKER)
    except (decks.DeckError, RuntimeError) as error:
        raise BlocksError(str(error)) from error


def load_table(path, vectors):
    """Sweep and columns of an ngspice wrdata file of `vectors` vectors."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BlocksError(f"{path.name} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlocksError(f"{path.name} does not parse: {error}") from error
    if table.shape[1] != 2 * vectors or table.shape[0] < 2:
        raise BlocksError(f"{path.name} holds {table.shape}, not {vectors} vectors")
    if not np.all(np.isfinite(table)):
        raise BlocksError(f"{path.name} holds values that are not numbers")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(vectors)]


def printed(text, names):
    """Values of `print` lines (name = value) in an ngspice log, one for every name."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0] in names:
            if parts[0] in found:
                raise BlocksError(f"{parts[0]} is printed twice")
            try:
                found[parts[0]] = float(parts[2])
            except ValueError as error:
                raise BlocksError(f"{parts[0]} reads {parts[2]!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise BlocksError(f"no value for {', '.join(missing)} in the log")
    if not all(np.isfinite(value) for value in found.values()):
        raise BlocksError("a printed value is not finite")
    return found


def corner_values(header_text):
    """Temperature in degrees C and cspread from a corner header."""
    temperature = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", header_text, re.M | re.I)
    cspread = re.search(r"^\s*\.param\b.*\bcspread\s*=\s*([-+0-9.eE]+)", header_text, re.M | re.I)
    if temperature is None or cspread is None:
        raise BlocksError("the header sets no .temp or no cspread")
    try:
        return float(temperature.group(1)), float(cspread.group(1))
    except ValueError as error:
        raise BlocksError(f"the header's temperature or cspread does not parse: {error}") from error


def corner_title():
    return os.environ.get("SIGNOFF_CORNER", "no corner")


# comparator offsets

def offset_rows(comparators):
    """One row a comparator and trim code, named like a3/32, with its bracket about zero."""
    spans = {TRIM_CODES[0]: TRIM_END_SPAN, TRIM_CODES[1]: OFFSET_SPAN, TRIM_CODES[2]: TRIM_END_SPAN}
    return [dict(row, name=f"{row['name']}/{code}", code=code, centre=0.0, span=spans[code])
            for code in TRIM_CODES for row in comparators]


def offset_arrays(values):
    """(offset_a, offset_b), each (15, 3) with a column for every code of TRIM_CODES.

    Every comparator is the same subcircuit, so the threshold must move one way with the code
    in all 30. That way is the design's, and a trim that raises the threshold reaches the model
    for the logic to meet, but a comparator that differs from the rest was read wrongly.
    """
    arrays = {}
    for bank in ("a", "b"):
        table = np.empty((BANK, len(TRIM_CODES)))
        for index in range(BANK):
            for column, code in enumerate(TRIM_CODES):
                name = f"{bank}{index}/{code}"
                value = values.get(name)
                if value is None or not np.isfinite(value):
                    raise BlocksError(f"offset {name} is missing or ran off its bracket")
                table[index, column] = value
        arrays[bank] = table

    falling = {f"{bank}{index}": bool(np.all(np.diff(arrays[bank][index]) < 0))
               for bank in ("a", "b") for index in range(BANK)}
    rising = {f"{bank}{index}": bool(np.all(np.diff(arrays[bank][index]) > 0))
              for bank in ("a", "b") for index in range(BANK)}
    for way in (falling, rising):
        if sum(way.values()) > len(way) / 2:
            odd = [name for name, kept in way.items() if not kept]
            if odd:
                raise BlocksError(f"the threshold of {', '.join(odd)} does not move with the trim code "
                                  f"as the other comparators' do")
            return arrays["a"], arrays["b"]
    raise BlocksError("the comparators' thresholds do not move one way with the trim code")


def measure_comparators(workdir, header, netlist, vdd):
    rows = offset_rows(trim.lane_comparators())
    return trim.measure_offsets(workdir / "offsets", header, netlist, rows, vdd,
                                span=OFFSET_SPAN, steps=OFFSET_STEPS, tag="offset")


# reference ladder

def ladder_deck(header, netlist):
    lines = [f"reference ladders at {corner_title()}", f".include {header}", f".include {netlist}",
             "", "vsup avdd 0 {vdd}", ""]
    for bank in ("a", "b"):
        taps = " ".join(f"{bank}_refp{i}" for i in range(BANK))
        mirrors = " ".join(f"{bank}_refn{i}" for i in range(BANK))
        lines += [f"xlad_{bank} {taps}", f"+ {mirrors}", "+ avdd 0 ref_ladder"]
    lines += ["", ".control", "op"]
    lines += [f"print v({bank}_ref{side}{i})" for bank in ("a", "b") for side in ("p", "n")
              for i in range(BANK)]
    lines += [f"echo {MARKER}", ".endc", ".end", ""]
    return "\n".join(lines)


def ladder_thresholds(text, bank):
    """refp_i - refn_i of one ladder from its printed tap voltages; they must rise with i."""
    names = [f"v({bank}_ref{side}{i})" for side in ("p", "n") for i in range(BANK)]
    values = printed(text, names)
    thresholds = np.array([values[f"v({bank}_refp{i})"] - values[f"v({bank}_refn{i})"]
                           for i in range(BANK)])
    if not np.all(np.diff(thresholds) > 0):
        raise BlocksError(f"ladder {bank} thresholds do not rise with the tap index")
    return thresholds


def measure_ladders(workdir, header, netlist):
    text = run_deck(workdir / "ladder", "ladder.sp", ladder_deck(header, netlist))
    return ladder_thresholds(text, "a"), ladder_thresholds(text, "b")


# front end, large signal and noise

def front_end_deck(header, netlist, wire, control, drive="dc 0 ac 1"):
    """Termination, CTLE and both T/Hs with static clocks, A tracking and B holding.

    The balls are driven by vdrive behind 50 ohm a side, floating about the termination's own
    tap, because the board coupling capacitors of the transmitter path pass no DC.
    """
    lines = decks.deck_head(f"front end at {corner_title()}", header, netlist, wire)
    lines += [
        "* drive at the balls",
        f"vdrive srcp srcn {drive}",
        "rsrc_p srcp ballp 50",
        "rsrc_n srcn balln 50",
        "xpackage ballp balln package",
    ]
    lines += decks.front_end_lines()
    lines += [
        "* static clocks behind the driver's 100 ohm",
    ]
    for name, level in (("ck_a", "{vdd}"), ("ckb_a", "0"), ("ck_b", "0"), ("ckb_b", "{vdd}")):
        lines += [f"v{name} {name}_src 0 {level}", f"r{name} {name}_src {name} 100",
                  f"c{name} {name} 0 {{c_wire_clock}}"]
    lines += [
        "",
        "vref vref_src 0 0.12",
        "rref vref_src vref 1k",
        "",
        "* track-and-holds with hold wires and comparator inputs",
        decks.hold_instance("xth_a", ("eqp", "eqn"), ("hold_ap", "hold_an"), "ck_a", "ckb_a",
                           "gate_a", "gate_b"),
        decks.hold_instance("xth_b", ("eqp", "eqn"), ("hold_bp", "hold_bn"), "ck_b", "ckb_b",
                           "gate_b", "gate_a"),
    ]
    for node in ("hold_ap", "hold_an", "hold_bp", "hold_bn"):
        lines += [f"cw_{node} {node} 0 {{c_wire_hold}}",
                  f"cc_{node} {node} 0 {{{COMPARATOR_INPUTS:g}*cspread}}"]
    lines += [
        "",
        "* 1 Tohm on every node, since the internal nodes of the dummy switches left the matrix",
        "* singular at -40 C",
        ".options rshunt=1e12",
        ".control",
    ]
    lines += control + [f"echo {MARKER}", ".endc", ".end", ""]
    return "\n".join(lines)


def clip_curve(drive, held, linear_range=LINEAR_RANGE, full_scale=FULL_SCALE):
    """clip_in and clip_out from a sweep of the held value against the pad differential.

    clip_in is the straight line fitted to the sweep within +-linear_range of zero input, so
    its intercept is the output at zero input; clip_out is the held value itself. Returns
    (clip_in, clip_out, gain, intercept).
    """
    drive = np.asarray(drive, dtype=float)
    held = np.asarray(held, dtype=float)
    if drive.ndim != 1 or drive.shape != held.shape or drive.size < 3:
        raise BlocksError("the sweep and its output must be equal 1-d arrays")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(held))):
        raise BlocksError("the sweep holds values that are not finite")
    if not np.all(np.diff(drive) > 0):
        raise BlocksError("the pad differential does not rise along the sweep")

    small = np.abs(drive) <= linear_range
    if np.count_nonzero(small) < 5 or drive[0] >= 0 or drive[-1] <= 0:
        raise BlocksError("too few sweep points about zero input for the small-signal fit")
    gain, intercept = np.polyfit(drive[small], held[small], 1)
    if not gain > 0:
        raise BlocksError(f"the front end's DC gain is {gain:.3g}, not positive")
    # the output itself may saturate short of full scale (ff_hot does at 0.146 V), which is the
    # compression the curve is for; the sweep must only carry the line past full scale
    line = gain * drive + intercept
    if not (line[0] < -full_scale and line[-1] > full_scale):
        raise BlocksError(f"the linear value spans {line[0]:.3f} to {line[-1]:.3f} V, "
                          f"inside the +-{full_scale:g} V full scale")
    return line, held, float(gain), float(intercept)


def compression_points(clip_in, clip_out, intercept, fraction=COMPRESSION,
                       floor=COMPRESSION_FLOOR):
    """clip_in at which the output falls `fraction` short of the line, below and above zero.

    Either side is None where the sweep never compresses that far.
    """
    linear = np.asarray(clip_in, dtype=float) - intercept
    actual = np.asarray(clip_out, dtype=float) - intercept
    points = []
    for side in (linear <= -floor, linear >= floor):
        index = np.flatnonzero(side)
        index = index[np.argsort(np.abs(linear[index]))]
        shortfall = 1 - actual[index] / linear[index]
        beyond = np.flatnonzero(shortfall >= fraction)
        if beyond.size == 0:
            points.append(None)
            continue
        k = beyond[0]
        if k == 0:
            points.append(float(linear[index[0]] + intercept))
            continue
        inner, outer = index[k - 1], index[k]
        weight = (fraction - shortfall[k - 1]) / (shortfall[k] - shortfall[k - 1])
        points.append(float(linear[inner] + weight * (linear[outer] - linear[inner]) + intercept))
    return tuple(points)


def ramp_times():
    """Start and end of the rising ramp, after the fall from zero and a rest at the bottom."""
    start = 2 * RAMP_FALL + RAMP_REST
    return start, start + RAMP_TIME


def ramp_source():
    start, stop = ramp_times()
    points = [(0.0, 0.0), (RAMP_FALL, 0.0), (2 * RAMP_FALL, -DRIVE_RANGE),
              (start, -DRIVE_RANGE), (stop, DRIVE_RANGE)]
    return "pwl(" + " ".join(f"{moment:.4e} {level:g}" for moment, level in points) + ")"


def ramp_sweep(time, drive, held, points=DRIVE_POINTS):
    """The pad differential and the held value on an even grid of the rising ramp."""
    start, stop = ramp_times()
    if not (time[0] <= start and time[-1] >= stop - RAMP_STEP and np.all(np.diff(time) >= 0)):
        raise BlocksError("the ramp run does not cover its rising ramp")

    # ngspice can write two points at one breakpoint, so the later one is kept
    keep = np.append(np.diff(time) > 0, True)
    time, drive, held = time[keep], drive[keep], held[keep]
    grid = np.linspace(start, stop, points)
    return np.interp(grid, time, drive), np.interp(grid, time, held)


def measure_clip(workdir, header, netlist, wire):
    _, stop = ramp_times()
    control = [f"tran {RAMP_STEP:g} {stop:.4e} 0 {RAMP_STEP:g}",
               "wrdata clip.txt v(ballp)-v(balln) v(hold_ap)-v(hold_an)"]
    folder = workdir / "clip"
    run_deck(folder, "clip.sp", front_end_deck(header, netlist, wire, control, ramp_source()))
    time, (drive, held) = load_table(folder / "clip.txt", 2)
    return clip_curve(*ramp_sweep(time, drive, held))


def integrated_noise(frequency, density, limit):
    """rms volts of a density in V/sqrt(Hz), integrated from its first frequency to `limit`."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise BlocksError("frequency and density must be equal 1-d arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise BlocksError("the noise spectrum holds values that are not finite")
    if not (np.all(np.diff(frequency) > 0) and frequency[0] > 0 and np.all(density >= 0)):
        raise BlocksError("frequencies must rise from above zero and densities be positive")
    if not frequency[0] < limit <= frequency[-1]:
        raise BlocksError(f"the spectrum does not reach {limit:.3g} Hz")
    inside = frequency < limit
    power = density**2
    points = np.append(frequency[inside], limit)
    values = np.append(power[inside], np.interp(limit, frequency, power))
    return float(np.sqrt(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)))


def sampled_noise(capacitance, temperature):
    """Differential rms of kT/C sampled on two hold nodes of `capacitance` each, at deg C."""
    if not (capacitance > 0 and temperature > -273.15):
        raise BlocksError("capacitance and absolute temperature must be positive")
    return float(np.sqrt(2 * BOLTZMANN * (temperature + 273.15) / capacitance))


def hold_capacitance(cspread, wire):
    return (HOLD_CAPACITOR + COMPARATOR_INPUTS + HOLD_WIRE * wire) * cspread


def measure_noise(workdir, header, netlist, wire):
    # no KLU here, because it breaks .noise
    control = [f"noise v(eqp,eqn) vdrive dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
               "setplot noise1",
               "wrdata noise.txt onoise_spectrum"]
    folder = workdir / "noise"
    run_deck(folder, "noise.sp", front_end_deck(header, netlist, wire, control))
    frequency, (density,) = load_table(folder / "noise.txt", 1)
    temperature, cspread = corner_values(pathlib.Path(header).read_text())
    capacitance = hold_capacitance(cspread, wire)
    front_end = integrated_noise(frequency, density, NOISE_LIMIT)
    sampled = sampled_noise(capacitance, temperature)
    return {"front_end": front_end, "sampled": sampled, "capacitance": capacitance,
            "temperature": temperature, "total": float(np.hypot(front_end, sampled))}


# clocks

def measure_apertures(workdir, header, netlist, vdd, wire):
    """Aperture delays of clocks.aperture_delays, with the duty loop's level over each code."""
    result = clocks.aperture_delays(pathlib.Path(workdir) / "aperture", header, netlist, vdd, wire,
                                    codes=APERTURE_CODES)
    result["duty"] = result["loop_levels"]
    return result


def timed(job, *args):
    """Result of a job with the CPU seconds of its ngspice runs and its wall seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = job(*args)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result, cpu, time.monotonic() - start


def run_jobs(jobs, workers=WORKERS):
    """Run every job in its own worker process, so the CPU of each one's ngspice runs is its own."""
    # a forked worker flushes what it inherited in the stdout buffer when it ends
    sys.stdout.flush()
    sys.stderr.flush()
    done, costs = {}, {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(timed, job, *args) for name, (job, args) in jobs.items()}
        for name, future in futures.items():
            try:
                done[name], cpu, wall = future.result()
            except Exception as error:
                for other in futures.values():
                    other.cancel()
                raise BlocksError(f"{name}: {error}") from error
            costs[name] = (cpu, wall)
    return done, costs


def measure(workdir, header, netlist, vdd, wire=wires.WIRE):
    """Block parameters of the model at the corner of header and netlist."""
    return measure_lane(workdir, header, netlist, vdd, wire)[0]


def measure_lane(workdir, header, netlist, vdd, wire=wires.WIRE):
    """Block parameters of the model, and the duty loop's level at each timed code as a dict of
    codes and levels (V), which the lane deck starts from."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BlocksError("SIGNOFF_CORNER is not set")
    return measure_blocks(workdir, header, netlist, vdd, wire, corner)


def measure_blocks(workdir, header, netlist, vdd, wire, corner):
    """The block decks at the corner, into workdir."""

    # longest first, so the short decks fill in behind them
    jobs = {
        "aperture": (measure_apertures, (workdir, header, netlist, vdd, wire)),
        "offsets": (measure_comparators, (workdir, header, netlist, vdd)),
        "pulse": (decks.measure_pulse, (workdir, header, netlist, wire)),
        "clip": (measure_clip, (workdir, header, netlist, wire)),
        "noise": (measure_noise, (workdir, header, netlist, wire)),
        "ladder": (measure_ladders, (workdir, header, netlist)),
    }
    results, costs = run_jobs(jobs)

    response = results["pulse"]
    apertures = results["aperture"]
    if list(apertures["codes"]) != list(APERTURE_CODES):
        raise BlocksError("the aperture deck measured other codes than it was given")
    try:
        delay_a = decks.every_code(APERTURE_CODES, apertures["delay_a"])
        delay_b = decks.every_code(APERTURE_CODES, apertures["delay_b"])
    except decks.DeckError as error:
        raise BlocksError(f"aperture: {error}") from error
    offset_a, offset_b = offset_arrays(results["offsets"])
    ladder_a, ladder_b = results["ladder"]
    clip_in, clip_out, gain, intercept = results["clip"]
    noise = results["noise"]

    parameters = {
        "corner": corner,
        "ui": decks.UI,
        "tx_start": decks.TX_START,
        "pulse_tau": np.asarray(response.tau),
        "pulse_h": np.asarray(response.h),
        "dc": float(response.dc),
        "clip_in": clip_in,
        "clip_out": clip_out,
        "delay_a": delay_a,
        "delay_b": delay_b,
        "offset_a": offset_a,
        "offset_b": offset_b,
        "ladder_a": ladder_a,
        "ladder_b": ladder_b,
        "noise": noise["total"],
        "jitter": ASSUMED_JITTER,
    }
    report = report_lines(parameters, response, gain, intercept, noise, costs)
    (workdir / "blocks_report.txt").write_text("\n".join(report) + "\n")
    duty = {"codes": np.asarray(apertures["codes"]), "levels": np.asarray(apertures["duty"])}
    return parameters, duty


def report_lines(parameters, response, gain, intercept, noise, costs):
    mv, ps = 1e3, 1e12
    lines = [f"corner {parameters['corner']}", "", "part cpu_s wall_s"]
    lines += [f"{name} {cpu:.1f} {wall:.1f}" for name, (cpu, wall) in costs.items()]
    lines += [f"all {sum(cpu for cpu, _ in costs.values()):.1f}", ""]

    # pulse and apertures
    delay_a, delay_b = parameters["delay_a"], parameters["delay_b"]
    peak = pulse.peak_time(response)
    code = decks.choose_code(delay_a, peak)
    phase = decks.sample_phase(decks.CLOCK_ORIGIN + delay_a[code], peak)
    main = pulse.cursors(response, phase)[1]
    skew = (delay_b[code] - delay_a[code]) % decks.PI_PERIOD - decks.UI
    lines += [
        f"pulse peak {np.max(response.h) * mv:.2f} mV at {peak * ps:.1f} ps, "
        f"dc {response.dc * mv:.3f} mV, fit rms {response.rms * mv:.3f} mV",
        f"main cursor {main * mv:.2f} mV at code {code} (phase {phase * ps:.1f} ps), "
        f"skew of b against a {skew * ps:.2f} ps",
    ]
    for index in (0, 64):
        lines.append(f"aperture delay at code {index}: a {delay_a[index] * ps:.2f} ps, "
                     f"b {delay_b[index] * ps:.2f} ps")
    lines.append("")

    # comparators and ladders
    lines.append(f"offsets in mV at codes {TRIM_CODES}, read to {2 * OFFSET_SPAN / 2**OFFSET_STEPS * mv:.2f} mV "
                 f"at code {TRIM_CODES[1]} and {2 * TRIM_END_SPAN / 2**OFFSET_STEPS * mv:.2f} mV at the ends")
    for bank in ("a", "b"):
        offsets = parameters[f"offset_{bank}"]
        middle = offsets[:, 1]
        steps = (offsets[:, 0] - offsets[:, 2]) / (trim.CODES - 1)
        lines.append(f"bank {bank} at code 32: worst {np.max(np.abs(middle)) * mv:.1f} mV, "
                     f"rms {np.sqrt(np.mean(middle**2)) * mv:.1f} mV, "
                     f"step {np.min(steps) * mv:.2f} to {np.max(steps) * mv:.2f} mV")
        lines += [f"  {bank}{index} " + " ".join(f"{value * mv:.2f}" for value in row)
                  for index, row in enumerate(offsets)]
    for bank in ("a", "b"):
        values = " ".join(f"{value * mv:.2f}" for value in parameters[f"ladder_{bank}"])
        lines.append(f"ladder {bank} thresholds in mV: {values}")
    lines.append("")

    # front end
    clip_in, clip_out = parameters["clip_in"], parameters["clip_out"]
    points = compression_points(clip_in, clip_out, intercept)
    shortfall = [1 - (clip_out[end] - intercept) / (clip_in[end] - intercept) for end in (0, -1)]
    lines += [
        f"front end gain from the pads {gain:.4f}, output at zero input on the ramp "
        f"{intercept * mv:.3f} mV",
        f"clip ends: in {clip_in[0] * mv:.1f} out {clip_out[0] * mv:.1f} mV, "
        f"in {clip_in[-1] * mv:.1f} out {clip_out[-1] * mv:.1f} mV, "
        f"short of the line by {shortfall[0]:.1%} and {shortfall[1]:.1%}",
        f"{COMPRESSION:.0%} compression at clip_in "
        + ", ".join("not reached" if point is None else f"{point * mv:.1f} mV" for point in points),
        f"noise at the hold node {noise['total'] * mv:.3f} mV rms, of which the front end with "
        f"its 50 ohm source to {NOISE_LIMIT / 1e9:g} GHz {noise['front_end'] * mv:.3f} mV and "
        f"kT/C {noise['sampled'] * mv:.3f} mV ({noise['capacitance'] * 1e15:.2f} fF a side at "
        f"{noise['temperature']:g} C); comparator noise is not measured",
        f"jitter {parameters['jitter'] * ps:.2f} ps rms, assumed, not measured",
    ]
    return lines
