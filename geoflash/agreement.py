"""Model against transistors on the lane's own bits: margin, codes and eye at the ADC input."""

import numpy as np

from geoflash import margin
from geoflash.cosim import Word


class AgreementError(ValueError):
    pass


def error_pct(model_mv, lane_mv):
    """Difference of the model's worst-bit margin from the lane's, in percent of the lane's."""
    for name, value in (("model margin", model_mv), ("lane margin", lane_mv)):
        if isinstance(value, bool) or not np.isfinite(value):
            raise AgreementError(f"{name} is not a finite number: {value!r}")
    if lane_mv <= 0:
        raise AgreementError(f"the lane margin of {lane_mv} mV leaves no base for a percentage")
    return 100.0 * abs(model_mv - lane_mv) / lane_mv


def sample_shift(lane_offset, model_offset, period=127, limit=16):
    """Samples from the lane's stream to the model's sample of the same bit.

    Each run is aligned once to the PRBS (geoflash.margin.lane_figures gives the offset of its
    first counted sample in the pattern), so lane sample i and model sample i + shift carry the same
    bit. The word clocks of the two may start a clk_adc cycle apart, which moves the samples two
    places within the words; more than a word apart means that the runs do not match.
    """
    for name, value in (("lane offset", lane_offset), ("model offset", model_offset)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise AgreementError(f"{name} is not an integer: {value!r}")
    shift = (lane_offset - model_offset) % period
    if shift > period // 2:
        shift -= period
    if abs(shift) > limit:
        raise AgreementError(f"the model decides the lane's bits {shift} samples away, more than a word")
    return int(shift)


def same_bits(model_words, model_first, shift, count):
    """The model's samples of the lane's bits, as `count` words: its stream from word model_first
    moved by `shift` samples (sample_shift), each word timed by the model word of its first sample."""
    stop = 16 * model_first + shift + 16 * count
    if 16 * model_first + shift < 0 or stop > 16 * len(model_words):
        raise AgreementError("the model's words do not hold every bit of the lane's")
    bits = [bit for word in model_words for bit in word.bits()]
    ys = [value for word in model_words for value in word.y]
    codes = [code for word in model_words for code in word.codes]
    words = []
    for start in range(16 * model_first + shift, stop, 16):
        data = sum(bit << k for k, bit in enumerate(bits[start:start + 16]))
        words.append(Word(model_words[start // 16].time_ps, data, tuple(ys[start:start + 16]),
                          tuple(codes[start:start + 16]), 0))
    return words


def code_differences(lane_words, model_words, skip=0):
    """Samples whose ADC code differs between two equally long runs of words, and the largest step,
    leaving out the first `skip` samples."""
    lane = np.array([code for word in lane_words for code in word.codes])[skip:]
    model = np.array([code for word in model_words for code in word.codes])[skip:]
    if lane.size == 0 or lane.shape != model.shape:
        raise AgreementError(f"{lane.size} lane samples against {model.size} of the model")
    steps = np.abs(lane - model)
    return int(np.count_nonzero(steps)), int(steps.max())


def instants(delays, code, start, stop, period=250e-12):
    """Sampling instants of one sub-ADC in [start, stop) at a fixed interpolator code (s)."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or not 0 <= code < delays.size or not np.isfinite(delays[code]):
        raise AgreementError(f"no aperture delay for code {code}")
    if not stop > start:
        raise AgreementError("the window is empty")
    first = int(np.ceil((start - delays[code]) / period))
    last = int(np.ceil((stop - delays[code]) / period))
    return delays[code] + np.arange(first, last) * period


def decided_bits(times, bits, tx_start, peak, ui):
    """Index of the bit that each sampling instant decides: the one whose pulse peak lies nearest."""
    index = np.rint((np.asarray(times) - tx_start - peak) / ui).astype(int)
    if np.any(index < 0) or np.any(index >= len(bits)):
        raise AgreementError("a sampling instant falls outside the transmitted bits")
    return index


def eye_height(values, bits):
    """Inner eye height: the least value of a 1 less the largest value of a 0 (V)."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.shape != bits.shape or values.size == 0:
        raise AgreementError("values and bits must be equal, non-empty sequences")
    if not np.all(np.isfinite(values)):
        raise AgreementError("values hold NaN or infinity")
    ones, zeros = values[bits == 1], values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise AgreementError("the bits hold only one value")
    return float(ones.min() - zeros.max())


def held_values(params, bits, times):
    """The model's T/H input without noise: dc plus the pulse of every bit, through the clip curve."""
    tau = np.asarray(params["pulse_tau"], dtype=float)
    h = np.asarray(params["pulse_h"], dtype=float)
    levels = 2 * np.asarray(bits, dtype=float) - 1
    launches = params["tx_start"] + np.arange(levels.size) * params["ui"]
    values = np.full(len(times), params["dc"], dtype=float)
    for position, time in enumerate(times):
        since = time - launches
        inside = (since >= tau[0]) & (since <= tau[-1])
        values[position] += np.sum(levels[inside] * np.interp(since[inside], tau, h))
    return np.interp(values, params["clip_in"], params["clip_out"])


def lane_eye(time, wave, instants_a, instants_b, bits, params, peak):
    """Eye height at the ADC input from a transistor waveform and from the model, both sub-ADCs."""
    times = np.sort(np.concatenate([instants_a, instants_b]))
    if times[0] < time[0] or times[-1] > time[-1]:
        raise AgreementError("a sampling instant falls outside the saved waveform")
    decided = np.asarray(bits)[decided_bits(times, bits, params["tx_start"], peak, params["ui"])]
    lane = eye_height(np.interp(times, time, wave), decided)
    model = eye_height(held_values(params, bits, times), decided)
    return lane, model


def model_margin(words, sent_bits, window, count):
    """The model's figures over the words the lane counts: logged from window[0], `count` of them,
    and the index of the first of them."""
    settle = sum(1 for word in words if word.time < window[0])
    if len(words) - settle < count:
        raise AgreementError(f"the model logged {len(words) - settle} words after settling, {count} expected")
    return margin.lane_figures(words[:settle + count], sent_bits, settle), settle
