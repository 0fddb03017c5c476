"""Zero-forcing and least-squares weights for the two sub-ADC banks of the split-phase equalizer.

The lane takes its weights from the logic's LMS on the model. The zero-forcing fit is the reference
for the margin and budget tests of the equaliser's arithmetic, and the least-squares fit the one
against which the logic bench checks the weights that the LMS adapts.
"""

from dataclasses import dataclass

import numpy as np

MAIN = 64
FFE_RANGE = (-64, 63)
TERM_RANGE = (-128, 127)
LEVELS = 15

# tap name and sample offset d, so that the tap multiplies x[k+d]
TAPS = (("wpre", 1), ("w1", -1), ("w2", -2), ("w3", -3))
OFFSETS = dict(TAPS)
FORCED = (-1, 2, 3)


@dataclass(frozen=True)
class BankFit:
    """Integer weights of one bank and what they are predicted to give.

    cursors_mv maps n to the equalised response to the bit n UI before the decided one, with
    the DFE applied at n = 1. isi_mv is the sum of the magnitudes at every n other than 0.
    """

    weights: dict
    main_mv: float
    isi_mv: float
    cursors_mv: dict


def _cursor_table(values, first, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-d sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    if not first <= 0 < first + array.size:
        raise ValueError(f"{name} must include the main cursor")
    return {first + index: float(value) for index, value in enumerate(array)}


def _check(name, value, limits):
    if not limits[0] <= value <= limits[1]:
        raise ValueError(f"{name} = {value} is outside {limits[0]}..{limits[1]}")
    return value


def _tap_input(own, other, name, n):
    """Cursor n + d of the sample read by tap `name`. Odd offsets d read the other bank."""
    offset = OFFSETS[name]
    return (other if offset % 2 else own).get(n + offset, 0.0)


def _response(own, other, weights, n):
    """Response of f at bank `own` to the bit n UI earlier, in units of x."""
    total = MAIN * own.get(n, 0.0)
    for name, _ in TAPS:
        total += weights[name] * _tap_input(own, other, name, n)
    return total


def _bank_fit(weights, response, unit):
    scale = unit * 1e3 / MAIN
    cursors_mv = {n: value * scale for n, value in response.items()}
    return BankFit(
        weights=weights,
        main_mv=cursors_mv[0],
        isi_mv=sum(abs(value) for n, value in cursors_mv.items() if n != 0),
        cursors_mv=cursors_mv,
    )


def _fit_bank(own, other, offset_own, offset_other, unit):
    free = [name for name, _ in TAPS if name != "w1"]
    matrix = np.zeros((len(FORCED), len(free)))
    target = np.zeros(len(FORCED))
    for row, n in enumerate(FORCED):
        for column, name in enumerate(free):
            matrix[row, column] = _tap_input(own, other, name, n)
        target[row] = -MAIN * own.get(n, 0.0)
    if np.linalg.cond(matrix) > 1e9:
        raise ValueError("pulse response leaves the zero-forcing system singular")
    exact = np.linalg.solve(matrix, target)

    weights = {name: 0 for name, _ in TAPS}
    for name, value in zip(free, exact):
        weights[name] = _check(name, int(round(value)), FFE_RANGE)

    support = sorted(set(own) | set(other))
    lowest, highest = support[0] - 1, support[-1] + 3
    response = {n: _response(own, other, weights, n) for n in range(lowest, highest + 1)}

    weights["dfe"] = _check("dfe", int(round(response.get(1, 0.0) / 4)), TERM_RANGE)
    response[1] = response.get(1, 0.0) - 4 * weights["dfe"]

    offset = MAIN * offset_own + weights["w2"] * offset_own
    offset += (weights["wpre"] + weights["w1"] + weights["w3"]) * offset_other
    weights["dc"] = _check("dc", int(round(offset / 4)), TERM_RANGE)

    return _bank_fit(weights, response, unit)


def zero_forcing(h_a, h_b, first=-1, offset_a=0.0, offset_b=0.0, full_scale=0.15):
    """Integer weights of both banks from their sampled pulse responses.

    h_a[i] is the pulse at the sampling instant of bank A, for the bit launched first + i UI
    before the bit that A decides (cursor first + i, volts at the ADC input), and h_b likewise
    for bank B. Sample k of bank A is equalised as

        f[k] = 64 x[k] + wpre x[k+1] + w1 x[k-1] + w2 x[k-2] + w3 x[k-3]

    where x[k] and x[k-2] were taken by A and x[k+1], x[k-1], x[k-3] by B. The response of
    f at A to cursor n is therefore

        g_A[n] = 64 h_A[n] + wpre h_B[n+1] + w1 h_B[n-1] + w2 h_A[n-2] + w3 h_B[n-3]

    and g_B is the same with the banks exchanged. wpre, w2 and w3 zero g at n = -1, 2 and 3.
    w1 is left at zero because the DFE cancels the first post-cursor without the noise and
    quantization gain of an FFE tap. dfe cancels g[1] and dc cancels the static offsets
    offset_a and offset_b (volts at the input of each bank). x is counted in full_scale/15,
    which is 10 mV for the +-150 mV ADC.

    Returns {"a": BankFit, "b": BankFit}. Raises ValueError when a weight falls outside its
    range (wpre, w1, w2, w3 in -64..63, dfe and dc in -128..127).
    """
    if not full_scale > 0:
        raise ValueError("full_scale must be positive")
    for name, value in (("offset_a", offset_a), ("offset_b", offset_b)):
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    unit = full_scale / LEVELS
    bank_a = {n: value / unit for n, value in _cursor_table(h_a, first, "h_a").items()}
    bank_b = {n: value / unit for n, value in _cursor_table(h_b, first, "h_b").items()}
    if bank_a[0] <= 0 or bank_b[0] <= 0:
        raise ValueError("main cursor must be positive")
    return {
        "a": _fit_bank(bank_a, bank_b, offset_a / unit, offset_b / unit, unit),
        "b": _fit_bank(bank_b, bank_a, offset_b / unit, offset_a / unit, unit),
    }


def _least_squares_bank(own, other, variance, unit):
    free = [name for name, _ in TAPS]
    support = sorted(set(own) | set(other))
    rows = [n for n in range(support[0] - 1, support[-1] + 4) if n not in (0, 1)]
    matrix = np.array([[_tap_input(own, other, name, n) for name in free] for n in rows])
    target = np.array([-MAIN * own.get(n, 0.0) for n in rows])

    # the noise on every tap's input enters as a ridge of its variance; with none, lstsq takes
    # the least-norm solution, which holds a tap that no cursor reaches at zero
    ridge = np.sqrt(variance) * np.eye(len(free))
    exact, *_ = np.linalg.lstsq(np.vstack([matrix, ridge]), np.concatenate([target, np.zeros(len(free))]),
                                rcond=None)

    weights = {name: _check(name, int(round(value)), FFE_RANGE) for name, value in zip(free, exact)}
    response = {n: _response(own, other, weights, n) for n in range(support[0] - 1, support[-1] + 4)}
    weights["dfe"] = _check("dfe", int(round(response[1] / 4)), TERM_RANGE)
    response[1] -= 4 * weights["dfe"]

    return _bank_fit(weights, response, unit)


def least_squares(h_a, h_b, first=-1, full_scale=0.15, noise=0.0):
    """Integer FFE and DFE weights of both banks that minimise the squared error at the slicer.

    h_a and h_b are the sampled pulse responses as for zero_forcing, and the equalised sample
    and its cursors g_A[n], g_B[n] are the same. With random data the mean squared error
    against the decided level is

        sum over n other than 0 and 1 of g[n]^2  +  sigma^2 (64^2 + wpre^2 + w1^2 + w2^2 + w3^2)

    since the data level takes g[0] and the DFE takes g[1]. sigma is `noise` (volts rms at the
    ADC input, uncorrelated from sample to sample, quantization included) in units of x. The
    four FFE weights minimise it and are rounded to integers; dfe is then g[1] / 4, rounded.

    Returns {"a": BankFit, "b": BankFit} with wpre, w1, w2, w3 and dfe. Raises ValueError on
    input that is empty, not finite or without a positive main cursor, on a negative noise and
    when a weight falls outside its register's range.
    """
    if not full_scale > 0:
        raise ValueError("full_scale must be positive")
    if not np.isfinite(noise) or noise < 0:
        raise ValueError("noise must be finite and not negative")
    unit = full_scale / LEVELS
    bank_a = {n: value / unit for n, value in _cursor_table(h_a, first, "h_a").items()}
    bank_b = {n: value / unit for n, value in _cursor_table(h_b, first, "h_b").items()}
    if bank_a[0] <= 0 or bank_b[0] <= 0:
        raise ValueError("main cursor must be positive")
    variance = (noise / unit) ** 2
    return {
        "a": _least_squares_bank(bank_a, bank_b, variance, unit),
        "b": _least_squares_bank(bank_b, bank_a, variance, unit),
    }


def model_reference(params, registers, time, ppm, first=-2, last=8):
    """least_squares at the model's locked phase: both banks' cursors from the model's pulse.

    Each bank's pulse is sampled at the instant that the registers' interpolator phase gives
    (geoflash.model.sampling_phase at `time`), x is counted in half the mean ladder step, and
    the noise is the model's held-value noise with the quantization of one ladder step.
    """
    from geoflash import model

    ladder = np.concatenate([np.diff(params["ladder_a"]), np.diff(params["ladder_b"])])
    if ladder.size == 0 or not np.all(ladder > 0):
        raise ValueError("the ladders do not rise")
    step = float(np.mean(ladder))
    spacing = params["ui"] / (1 + ppm * 1e-6)
    cursors = {}
    for side in ("a", "b"):
        tau = model.sampling_phase(params, registers, time, ppm, side) + np.arange(first, last + 1) * spacing
        if tau[0] < params["pulse_tau"][0] or tau[-1] > params["pulse_tau"][-1]:
            raise ValueError(f"cursors {first}..{last} of bank {side} fall outside the pulse")
        cursors[side] = np.interp(tau, params["pulse_tau"], params["pulse_h"])
    noise = float(np.hypot(params["noise"], step / np.sqrt(12)))
    return least_squares(cursors["a"], cursors["b"], first=first, full_scale=LEVELS * step / 2, noise=noise)
