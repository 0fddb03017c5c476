"""Single-bit pulse response of the lane, fitted to a waveform that carries a known bit sequence."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Pulse:
    """Pulse response h(tau) of one NRZ bit with symbols of +1 and -1.

    tau is measured from the launch of the bit in seconds, h and dc are in volts and rms is
    the residual of the fit.
    """

    tau: np.ndarray
    h: np.ndarray
    dc: float
    ui: float
    rms: float


def _bits(bits):
    values = np.asarray(bits)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("bits must be a non-empty sequence")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError("bits must be 0 or 1")
    return values.astype(int)


def pulse_response(t, v, bits, ui, t0, span=(-2, 12), step=1e-12):
    """Least-squares pulse response from a waveform v(t) that carries `bits`.

    Bit k is launched at t0 + k*ui with level +1 for a 1 and -1 for a 0, so that
    v(t) = dc + sum_k a_k h(t - t0 - k*ui). h is fitted from span[0]*ui to span[1]*ui and taken
    as zero outside, so t0 should carry a known flight delay or span be widened to hold the
    whole pulse. The waveform is resampled at every phase of a grid of about `step`, and
    one linear fit with the cursors and dc as unknowns serves every phase. Samples that depend
    on a bit before the first or after the last one of `bits` are left out.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    levels = 2 * _bits(bits) - 1
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be 1-d arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")

    if not (ui > 0 and step > 0 and np.isfinite(t0)):
        raise ValueError("ui and step must be positive and t0 finite")
    first, last = (int(value) for value in span)
    if last <= first:
        raise ValueError(f"empty span {span}")

    # a simulator can write two points at one breakpoint, so keep the later one
    keep = np.append(np.diff(t) > 0, True)
    t, v = t[keep], v[keep]

    phases = max(1, int(round(ui / step)))
    offsets = np.arange(phases) * ui / phases
    cursors = np.arange(first, last)

    # sample indices covered by both the bits and the waveform
    lowest = max(last - 1, int(np.ceil((t[0] - t0) / ui - 1e-9)))
    highest = min(levels.size - 1 + first, int(np.floor((t[-1] - t0 - offsets[-1]) / ui + 1e-9)))
    rows = np.arange(lowest, highest + 1)
    unknowns = cursors.size + 1
    if rows.size < 2 * unknowns:
        raise ValueError(f"{rows.size} usable bits are too few for a span of {cursors.size} UI")

    design = np.ones((rows.size, unknowns))
    design[:, :-1] = levels[rows[:, None] - cursors[None, :]]
    if np.linalg.matrix_rank(design) < unknowns:
        raise ValueError("the bit sequence does not separate every cursor")

    instants = t0 + rows[:, None] * ui + offsets[None, :]
    samples = np.interp(instants.ravel(), t, v).reshape(instants.shape)
    if not np.ptp(samples) > 0:
        raise ValueError("waveform is flat")
    solution, _, _, _ = np.linalg.lstsq(design, samples, rcond=None)
    residual = samples - design @ solution
    rms = float(np.sqrt(np.mean(residual**2)))
    if rms > 0.25 * np.std(samples):
        raise ValueError("the bits do not explain the waveform, so t0 or the bits are misaligned")

    tau = (cursors[:, None] * ui + offsets[None, :]).ravel()
    return Pulse(
        tau=tau,
        h=solution[:-1].ravel(),
        dc=float(np.mean(solution[-1])),
        ui=float(ui),
        rms=rms,
    )


def peak_time(pulse):
    """tau of the largest value of h, which sets the sampling phase of the main cursor.

    An inverted pulse (a deeper trough than peak) raises, because the lane never searches
    polarity.
    """
    if pulse.h.size == 0 or not np.all(np.isfinite(pulse.h)):
        raise ValueError("pulse response is empty or not finite")
    if not np.max(pulse.h) > 0:
        raise ValueError("pulse response has no positive peak")
    if -np.min(pulse.h) > np.max(pulse.h):
        raise ValueError("pulse response is inverted")
    return float(pulse.tau[int(np.argmax(pulse.h))])


def cursors(pulse, phase, first=-1, last=4):
    """h at phase + j*ui for j = first..last, in volts, interpolated on the fitted grid.

    `phase` is the sampling instant of a bank measured from the launch of the bit it decides.
    Cursor j is the contribution of the bit launched j UI before that bit.
    """
    instants = phase + np.arange(first, last + 1) * pulse.ui
    if instants[0] < pulse.tau[0] or instants[-1] > pulse.tau[-1]:
        raise ValueError(
            f"cursors {first}..{last} at phase {phase:.4g} s fall outside the fitted span"
        )
    return np.interp(instants, pulse.tau, pulse.h)
