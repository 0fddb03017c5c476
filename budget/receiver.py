"""Vertical margin budget of the split-phase receiver after the ADC-DSP reference receiver model.

The formulas are those of 'Proposed ADC-DSP Receiver Model (IEEE 802.3ck ad hoc contribution)',
section 'Formulas for ADC-DSP Reference Receiver Model'. Where its slide text reads two ways, the
function that uses the formula states the form taken.
"""

from collections.abc import Mapping

import numpy as np
from scipy.stats import norm

from geoflash.pulse import Pulse, cursors

# 8.2e-9 V^2/GHz
ETA0 = 8.2e-18
FULL_SCALE = 0.15
BITS = 4
WORST_OF = 254
TARGET_RATE = 1e-12
MAIN = 64
COMPARATORS = 15
TRIM_POINTS = (0, 32, 63)

# tap name and sample offset d, so that the tap multiplies x[k+d]
TAPS = (("main", 0), ("wpre", 1), ("w1", -1), ("w2", -2), ("w3", -3))
WEIGHT_RANGES = {"wpre": (-64, 63), "w1": (-64, 63), "w2": (-64, 63), "w3": (-64, 63),
                 "dfe": (-128, 127), "dc": (-128, 127)}

REQUIRED = ("ui", "pulse_tau", "pulse_h", "dc", "phase_a", "phase_b", "weights_a", "weights_b",
            "residual_a", "residual_b", "noise", "jitter", "clip_in", "clip_out")
OPTIONAL = ("full_scale", "bits", "worst_of", "eta0", "noise_bandwidth")

# block parameters of the model that the budget does not read
UNUSED = ("corner", "tx_start", "delay_a", "delay_b", "offset_a", "offset_b", "ladder_a",
          "ladder_b")


class BudgetError(ValueError):
    """Input the budget cannot use."""


def _number(value, name, positive=False, nonnegative=False):
    if isinstance(value, (bool, np.bool_)):
        raise BudgetError(f"{name} is a bool, not a number")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise BudgetError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number):
        raise BudgetError(f"{name} is not finite: {number}")
    if positive and not number > 0:
        raise BudgetError(f"{name} must be positive, not {number}")
    if nonnegative and number < 0:
        raise BudgetError(f"{name} must not be negative, not {number}")
    return number


def _integer(value, name, lowest=None, highest=None):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise BudgetError(f"{name} is not an integer: {value!r}")
    value = int(value)
    if lowest is not None and value < lowest or highest is not None and value > highest:
        raise BudgetError(f"{name} = {value} is outside {lowest}..{highest}")
    return value


def _array(value, name, shape=None, ndim=1):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise BudgetError(f"{name} is not a numeric array") from error
    if shape is not None and array.shape != shape:
        raise BudgetError(f"{name} has shape {array.shape}, not {shape}")
    if array.ndim != ndim or array.size == 0:
        raise BudgetError(f"{name} must be a non-empty {ndim}-d array")
    if not np.all(np.isfinite(array)):
        raise BudgetError(f"{name} holds NaN or infinity")
    return array


def _rising(value, name, minimum=2):
    array = _array(value, name)
    if array.size < minimum:
        raise BudgetError(f"{name} holds {array.size} values, fewer than {minimum}")
    if not np.all(np.diff(array) > 0):
        raise BudgetError(f"{name} is not rising")
    return array


# reference formulas

def sigma_q(bits, full_scale):
    """Quantization noise (V rms) of an ADC of `bits` bits over +-full_scale.

    sigma_Q^2 = (1/3) (A / (2^N - 1))^2, which is LSB^2/12 with LSB = 2A/(2^N - 1).
    """
    bits = _integer(bits, "bits", 1, 24)
    full_scale = _number(full_scale, "full_scale", positive=True)
    return full_scale / (np.sqrt(3.0) * (2**bits - 1))


def symbol_variance(levels=2):
    """sigma_X^2 = (L^2 - 1) / (3 (L - 1)^2) for L equally spaced levels, 1 for NRZ."""
    levels = _integer(levels, "levels", 2)
    return (levels**2 - 1) / (3.0 * (levels - 1) ** 2)


def jitter_slopes(pulse, phase, first, last):
    """h_J in V/s at phase + n*ui for n = first..last, by the central difference of the reference.

    The reference divides the difference over +-Tb/M by 2/M, so its h_J is in volts per UI and
    A_DD and sigma_RJ are in UI. Here the difference is divided by 2*Tb/M, so h_J is in V/s and
    the jitter is in seconds, which gives the same product. M is the number of grid steps in a
    UI, and h is taken as zero outside the fitted span as the pulse fit assumes.
    """
    step = pulse.tau[1] - pulse.tau[0]
    instants = phase + np.arange(first, last + 1) * pulse.ui
    later = np.interp(instants + step, pulse.tau, pulse.h, left=0.0, right=0.0)
    earlier = np.interp(instants - step, pulse.tau, pulse.h, left=0.0, right=0.0)
    return (later - earlier) / (2 * step)


def sigma_j(h_j, jitter_rms, levels=2):
    """Jitter noise (V rms): sigma_J^2 = sigma_RJ^2 sigma_X^2 sum h_J^2 with A_DD = 0.

    h_j is in V/s and jitter_rms in seconds. Dual-Dirac jitter is not budgeted, because no bench
    measures it.
    """
    h_j = _array(h_j, "h_j")
    jitter_rms = _number(jitter_rms, "jitter_rms", nonnegative=True)
    return jitter_rms * np.sqrt(symbol_variance(levels) * np.sum(h_j**2))


def sigma_n(eta0, bandwidth=None, frequency=None, gain=None):
    """Input-referred noise (V rms): sigma_N^2 = eta0 * integral of |Hr Hctf|^2 df.

    eta0 is in V^2/Hz (ETA0 is 8.2e-9 V^2/GHz). Given `bandwidth` (Hz) alone, the response is
    taken as 1 up to it and 0 beyond, which is the reference's upper bound. Given `frequency`
    (Hz, rising from 0) and `gain` (the combined response at those frequencies), |gain|^2 is
    integrated by the trapezoid rule.
    """
    eta0 = _number(eta0, "eta0", nonnegative=True)
    if (bandwidth is None) == (frequency is None):
        raise BudgetError("give either bandwidth or frequency and gain")
    if bandwidth is not None:
        return np.sqrt(eta0 * _number(bandwidth, "bandwidth", positive=True))

    frequency = _rising(frequency, "frequency")
    if frequency[0] != 0:
        raise BudgetError("frequency must start at 0")
    try:
        gain = np.asarray(gain, dtype=complex)
    except (TypeError, ValueError) as error:
        raise BudgetError("gain is not a numeric array") from error
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
        raise BudgetError("gain must be finite and as long as frequency")
    power = np.abs(gain) ** 2
    return np.sqrt(eta0 * np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))


def alpha_ffe(weights):
    """Noise power gain of the FFE, sum of w^2, with weights relative to a main tap of 1."""
    return float(np.sum(_array(weights, "weights") ** 2))


def fom(signal, noise):
    """FOM = 20 log10(As/Ani) in dB."""
    signal = _number(signal, "signal", positive=True)
    noise = _number(noise, "noise", positive=True)
    return 20 * np.log10(signal / noise)


def q_inverse(rate):
    """Q^-1 of a one-sided Gaussian tail probability."""
    rate = _number(rate, "rate", positive=True)
    if not rate < 0.5:
        raise BudgetError(f"rate {rate} must be below 0.5")
    return float(norm.isf(rate))


# front end

def make_pulse(tau, h, dc, ui):
    """geoflash Pulse from the block parameters, with tau checked for a rising uniform grid."""
    ui = _number(ui, "ui", positive=True)
    tau = _rising(tau, "pulse_tau", minimum=3)
    h = _array(h, "pulse_h")
    if h.shape != tau.shape:
        raise BudgetError(f"pulse_h holds {h.size} values and pulse_tau {tau.size}")
    steps = np.diff(tau)
    if np.ptp(steps) > 1e-3 * steps[0]:
        raise BudgetError("pulse_tau is not a uniform grid")
    return Pulse(tau=tau, h=h, dc=_number(dc, "dc"), ui=ui, rms=0.0)


def long_run_level(pulse):
    """Level (V) that a long run of ones settles to: dc plus the DC sum of the cursors.

    The sum over cursors is averaged over every phase of the grid, which equals the integral of
    h over one UI. A run of zeros settles to 2*dc minus this level.
    """
    step = pulse.tau[1] - pulse.tau[0]
    return float(pulse.dc + np.sum(pulse.h) * step / pulse.ui)


def compress(level, clip_in, clip_out):
    """Held value that the front end gives for a linear value, clamped to the table's ends."""
    return np.interp(level, clip_in, clip_out)


def residual_offsets(offset, ladder, codes):
    """Threshold error (V) of each comparator after trim, against (i - 7) * 20 mV.

    offset has shape (15, 3) at trim codes 0, 32 and 63 and is interpolated piecewise linearly
    at each comparator's code. The error is ladder[i] + offset(code) less the nominal threshold.
    """
    offset = _array(offset, "offset", shape=(COMPARATORS, len(TRIM_POINTS)), ndim=2)
    ladder = _array(ladder, "ladder", shape=(COMPARATORS,))
    if len(codes) != COMPARATORS:
        raise BudgetError(f"codes holds {len(codes)} values, not {COMPARATORS}")
    codes = [_integer(code, f"code {index}", 0, 63) for index, code in enumerate(codes)]
    nominal = (np.arange(COMPARATORS) - 7) * 0.02
    trimmed = np.array([np.interp(code, TRIM_POINTS, row) for code, row in zip(codes, offset)])
    return ladder + trimmed - nominal


# margin

def _weights(value, name):
    if not isinstance(value, Mapping):
        raise BudgetError(f"{name} must be a mapping of wpre, w1, w2, w3 and dfe")
    unknown = set(value) - set(WEIGHT_RANGES)
    if unknown:
        raise BudgetError(f"{name} has unknown keys {sorted(unknown)}")
    weights = {}
    for key in ("wpre", "w1", "w2", "w3", "dfe"):
        if key not in value:
            raise BudgetError(f"{name} has no {key}")
        weights[key] = _integer(value[key], f"{name}[{key}]", *WEIGHT_RANGES[key])
    if "dc" in value:
        _integer(value["dc"], f"{name}[dc]", *WEIGHT_RANGES["dc"])
    weights["main"] = MAIN
    return weights


def _bank_cursors(pulse, phase, name):
    """Cursors n -> h(phase + n*ui) over the fitted span, with slopes h_J."""
    first = int(np.ceil((pulse.tau[0] - phase) / pulse.ui + 1e-9))
    last = int(np.floor((pulse.tau[-1] - phase) / pulse.ui - 1e-9))
    if not first <= 0 <= last:
        raise BudgetError(f"{name} = {phase:.4g} s puts the main cursor outside the pulse")
    values = cursors(pulse, phase, first, last)
    slopes = jitter_slopes(pulse, phase, first, last)
    indices = range(first, last + 1)
    return dict(zip(indices, values)), dict(zip(indices, slopes))


def _check_inputs(inputs):
    if not isinstance(inputs, Mapping):
        raise BudgetError("inputs must be a mapping")
    missing = [key for key in REQUIRED if key not in inputs]
    if missing:
        raise BudgetError(f"inputs lack {', '.join(missing)}")
    unknown = set(inputs) - set(REQUIRED) - set(OPTIONAL) - set(UNUSED)
    if unknown:
        raise BudgetError(f"inputs hold unknown keys {sorted(unknown)}")

    ui = _number(inputs["ui"], "ui", positive=True)
    checked = {
        "pulse": make_pulse(inputs["pulse_tau"], inputs["pulse_h"], inputs["dc"], ui),
        "phase": {bank: _number(inputs[f"phase_{bank}"], f"phase_{bank}") for bank in "ab"},
        "weights": {bank: _weights(inputs[f"weights_{bank}"], f"weights_{bank}") for bank in "ab"},
        "residual": {
            bank: _array(inputs[f"residual_{bank}"], f"residual_{bank}", shape=(COMPARATORS,))
            for bank in "ab"
        },
        "noise": _number(inputs["noise"], "noise", nonnegative=True),
        "jitter": _number(inputs["jitter"], "jitter", nonnegative=True),
        "clip_in": _rising(inputs["clip_in"], "clip_in"),
        "clip_out": _rising(inputs["clip_out"], "clip_out"),
        "full_scale": _number(inputs.get("full_scale", FULL_SCALE), "full_scale", positive=True),
        "bits": _integer(inputs.get("bits", BITS), "bits", 1, 12),
        "worst_of": _integer(inputs.get("worst_of", WORST_OF), "worst_of", 2),
        "eta0": _number(inputs.get("eta0", ETA0), "eta0", nonnegative=True),
        "noise_bandwidth": _number(inputs.get("noise_bandwidth", 0.5 / ui), "noise_bandwidth",
                                   positive=True),
    }
    if checked["clip_in"].shape != checked["clip_out"].shape:
        raise BudgetError("clip_in and clip_out differ in length")
    return checked


def _bank_margin(own, other, data):
    """Budget lines of one bank in volts. own and other name the deciding and the other bank."""
    weights = data["weights"][own]
    unit = data["full_scale"] / (2 ** data["bits"] - 1)
    taps = [(name, offset, weights[name] / MAIN, own if offset % 2 == 0 else other)
            for name, offset in TAPS]
    heights, slopes = data["cursors"], data["slopes"]

    # equalised pulse
    span = sorted(set(heights["a"]) | set(heights["b"]))
    equalised = {}
    for n in range(span[0] - 1, span[-1] + 4):
        equalised[n] = sum(weight * heights[bank].get(n + offset, 0.0)
                           for _, offset, weight, bank in taps)
    equalised[1] -= 4 * weights["dfe"] * unit / MAIN
    main = equalised.pop(0)
    isi = sum(abs(value) for value in equalised.values())
    isi_rms = np.sqrt(sum(value**2 for value in equalised.values()))

    absolute = np.array([abs(weight) for _, _, weight, _ in taps])
    alpha = alpha_ffe([weight for _, _, weight, _ in taps])
    quantization = absolute.sum() * unit

    # thresholds seen by every sample, and half a step of the dc term
    worst_residual = {bank: np.max(np.abs(data["residual"][bank])) for bank in "ab"}
    offset = sum(abs(weight) * worst_residual[bank] for _, _, weight, bank in taps)
    offset += 2 * unit / MAIN

    # slope at the eye centre: steepest data pattern on each sample, jitter independent per sample
    peak_slope = [abs(weight) * sum(abs(value) for value in slopes[bank].values())
                  for _, _, weight, bank in taps]
    jitter = data["jitter"] * np.sqrt(np.sum(np.square(peak_slope)))
    sigma_jitter = np.sqrt(sum(
        (weight * sigma_j(list(slopes[bank].values()), data["jitter"])) ** 2
        for _, _, weight, bank in taps))

    sigma_noise = np.sqrt(alpha) * data["sigma_n"]
    noise = q_inverse(1.0 / data["worst_of"]) * sigma_noise

    # the bit after a long run: only that bit is opposite, every other sample sits on the run
    clipping = 0.0
    for sign in (1, -1):
        run = data["pulse"].dc + sign * (data["long_run"] - data["pulse"].dc)
        error = 0.0
        for _, tap_offset, weight, bank in taps:
            linear = run - 2 * sign * heights[bank].get(tap_offset, 0.0)
            held = compress(linear, data["clip_in"], data["clip_out"])
            held = np.clip(held, -data["full_scale"], data["full_scale"])
            error += abs(weight) * abs(linear - held)
        clipping = max(clipping, error)

    sigma_quantization = sigma_q(data["bits"], data["full_scale"])
    ani = np.sqrt(alpha * (data["sigma_n"] ** 2 + sigma_quantization**2)
                  + sigma_jitter**2 + isi_rms**2)
    left = main - isi - quantization - offset - jitter - noise - clipping
    deterministic = main - isi - quantization - offset - clipping
    combined = np.sqrt(sigma_noise**2 + sigma_jitter**2)
    return {
        "main": main, "isi": isi, "quantization": quantization, "offset": offset,
        "jitter": jitter, "noise": noise, "clipping": clipping, "left": left,
        "alpha_ffe": alpha, "sum_abs_weights": float(absolute.sum()),
        "sigma_noise_ffe": sigma_noise, "sigma_jitter_ffe": sigma_jitter,
        "sigma_isi": isi_rms, "ani": ani, "fom_db": fom(main, ani) if main > 0 else -np.inf,
        "margin_1e12": deterministic - q_inverse(TARGET_RATE) * combined,
    }


LINES = (("main", "main_mv"), ("isi", "isi_mv"), ("quantization", "quantization_mv"),
         ("offset", "offset_mv"), ("jitter", "jitter_mv"), ("noise", "noise_mv"),
         ("clipping", "clipping_mv"), ("left", "margin_mv"))


def margin(inputs):
    """Worst-bit vertical margin at the ADC input after FFE and DFE, line by line in mV.

    inputs holds the model's block parameters (ui, pulse_tau, pulse_h, dc, noise, jitter,
    clip_in, clip_out, and the unused delay, offset and ladder arrays may stay in) and the
    equaliser setting: phase_a and phase_b (s after the launch of the bit each sub-ADC decides),
    weights_a and weights_b (integer wpre, w1, w2, w3 and dfe, with dc allowed), and residual_a
    and residual_b (15 threshold errors after trim in V, see residual_offsets). full_scale,
    bits, worst_of (bits over which the noise peak is taken), eta0 and noise_bandwidth are
    optional.

    Bank A equalises f[k] = 64 x[k] + wpre x[k+1] + w1 x[k-1] + w2 x[k-2] + w3 x[k-3], where the
    odd offsets read samples of bank B at its own phase, and B the same way round. The lines are:

    - main: the equalised main cursor.
    - isi: the sum of |residual cursors| after the DFE tap.
    - quantization: sum|w| times half an LSB.
    - offset: sum|w| times the worst threshold error of the sub-ADC each tap reads, and half
      a step of the dc term, which is taken to cancel the mean offsets and dc. Gain and skew
      between the sub-ADCs are carried by each bank's own cursors.
    - jitter: the jitter times the steepest slope a data pattern gives on each sample, summed
      in power over the taps because each sample has its own aperture.
    - noise: Q^-1(1/worst_of) times sigma_N through the FFE. sigma_N is the larger of the
      measured noise and eta0 over noise_bandwidth (default the Nyquist frequency), so the
      budget never counts less than the reference receiver's noise.
    - clipping: the bit after a long run of either sign, every other sample at the run's level,
      each tap's sample mapped through the compression curve and the ADC's full scale.
    - margin: the main cursor less every other line.

    The slide text gives Ani^2 as alpha_FFE^2 sigma_in^2 + sigma_Q^2 + sigma_J^2 + sigma_ISI^2.
    alpha_FFE is already the power gain sum w^2, so the form used here passes the noise and
    quantization at the ADC through alpha_FFE once, and the jitter tap by tap (each tap at its
    own bank's slopes), and adds the residual ISI after equalisation: Ani^2 = alpha_FFE
    (sigma_N^2 + sigma_Q^2) + sigma_J,FFE^2 + sigma_ISI^2.

    margin_1e12_mv is an estimate: the margin without its noise and jitter lines, less
    Q^-1(1e-12) times the rms of noise and jitter through the FFE. The jitter is an assumed
    figure until a bench measures it.

    Returns the lines of the worst bank, its name (bank), margin_a_mv and margin_b_mv, the
    sigmas in mV (sigma_q_mv, sigma_n_mv, sigma_n_eta0_mv, sigma_j_mv, sigma_noise_ffe_mv),
    alpha_ffe, fom_db, the long-run level of ones (long_run_mv), whether runs of both signs
    stay inside the full scale (long_run_inside) and the assumed jitter (jitter_ps).
    Raises BudgetError on any input it cannot use.
    """
    data = _check_inputs(inputs)
    pulse = data["pulse"]
    data["cursors"], data["slopes"] = {}, {}
    for bank in "ab":
        data["cursors"][bank], data["slopes"][bank] = _bank_cursors(
            pulse, data["phase"][bank], f"phase_{bank}")
    data["long_run"] = long_run_level(pulse)
    sigma_eta0 = sigma_n(data["eta0"], bandwidth=data["noise_bandwidth"])
    data["sigma_n"] = max(data["noise"], sigma_eta0)

    banks = {"a": _bank_margin("a", "b", data), "b": _bank_margin("b", "a", data)}
    worst = min(banks, key=lambda bank: banks[bank]["left"])
    lines = banks[worst]

    result = {key: 1e3 * lines[name] for name, key in LINES}
    result.update(
        bank=worst,
        margin_a_mv=1e3 * banks["a"]["left"],
        margin_b_mv=1e3 * banks["b"]["left"],
        margin_1e12_mv=1e3 * lines["margin_1e12"],
        alpha_ffe=lines["alpha_ffe"],
        sum_abs_weights=lines["sum_abs_weights"],
        fom_db=lines["fom_db"],
        sigma_q_mv=1e3 * sigma_q(data["bits"], data["full_scale"]),
        sigma_n_mv=1e3 * data["sigma_n"],
        sigma_n_eta0_mv=1e3 * sigma_eta0,
        sigma_noise_ffe_mv=1e3 * lines["sigma_noise_ffe"],
        sigma_j_mv=1e3 * lines["sigma_jitter_ffe"],
        sigma_isi_mv=1e3 * lines["sigma_isi"],
        long_run_mv=1e3 * data["long_run"],
        long_run_inside=bool(
            abs(data["long_run"]) <= data["full_scale"]
            and abs(2 * pulse.dc - data["long_run"]) <= data["full_scale"]),
        jitter_ps=1e12 * data["jitter"],
        worst_of=data["worst_of"],
    )
    return result


def report(result):
    """Text lines of a margin() result, with the sigmas the 1e-12 estimate assumes."""
    labels = {
        "main_mv": "equalised main cursor",
        "isi_mv": "residual ISI after FFE and DFE, peak",
        "quantization_mv": "quantization through the FFE, peak",
        "offset_mv": "residual comparator offset and interleave mismatch",
        "jitter_mv": "jitter, assumed rms times slope",
        "noise_mv": f"noise at the worst of {result['worst_of']} bits",
        "clipping_mv": "clipping after a long run",
        "margin_mv": "margin left",
    }
    lines = [f"budget_{key} {result[key]:.2f}  # {label}, bank {result['bank']}"
             for key, label in labels.items()]
    lines.append(
        f"budget_margin_1e12_mv {result['margin_1e12_mv']:.2f}  # estimate, assuming "
        f"sigma_N {result['sigma_noise_ffe_mv']:.3f} mV and sigma_J {result['sigma_j_mv']:.3f} mV "
        f"after the FFE from {result['jitter_ps']:.2f} ps rms of assumed jitter")
    lines.append(
        f"budget_sigma_q_mv {result['sigma_q_mv']:.2f}  budget_sigma_n_eta0_mv "
        f"{result['sigma_n_eta0_mv']:.3f}  budget_alpha_ffe {result['alpha_ffe']:.4f}  "
        f"budget_fom_db {result['fom_db']:.2f}  budget_long_run_mv {result['long_run_mv']:.1f}")
    return lines
