import numpy as np
import pytest

from geoflash.prbs import prbs7
from geoflash.pulse import Pulse, cursors, peak_time, pulse_response

UI = 125e-12
TAU = 30e-12
DELAY = 40e-12
AMPLITUDE = 0.06
DC = 0.012
T0 = 200e-12


def step(x):
    x = np.maximum(np.asarray(x, dtype=float), 0.0)
    return 1.0 - (1.0 + x / TAU) * np.exp(-x / TAU)


def true_pulse(tau):
    return AMPLITUDE * (step(tau - DELAY) - step(tau - DELAY - UI))


def waveform(bits, t0=T0):
    # uneven time steps, as a transient simulator writes them
    rng = np.random.default_rng(3)
    t = np.cumsum(rng.uniform(0.2e-12, 0.8e-12, 200000))
    t = t[t < t0 + (len(bits) + 2) * UI]
    levels = 2 * np.asarray(bits) - 1
    v = np.full_like(t, DC)
    for k, level in enumerate(levels):
        v += level * true_pulse(t - t0 - k * UI)
    return t, v


@pytest.fixture(scope="module")
def probe():
    bits = np.array(prbs7(300))
    return (bits, *waveform(bits))


@pytest.fixture(scope="module")
def fitted(probe):
    bits, t, v = probe
    return pulse_response(t, v, bits, UI, T0)


def test_known_pulse_and_dc(fitted):
    error = np.max(np.abs(fitted.h - true_pulse(fitted.tau)))
    assert error < 2e-4 * AMPLITUDE
    assert fitted.dc == pytest.approx(DC, abs=1e-6)
    assert fitted.rms < 1e-5
    assert fitted.tau[0] == pytest.approx(-2 * UI)
    assert fitted.tau[1] - fitted.tau[0] == pytest.approx(1e-12)


def test_repeated_time_points(probe):
    bits, t, v = probe
    t = np.insert(t, 5000, t[5000])
    v = np.insert(v, 5000, v[5000])
    fitted = pulse_response(t, v, bits, UI, T0, span=(0, 6))
    assert fitted.h == pytest.approx(true_pulse(fitted.tau), abs=2e-4 * AMPLITUDE)


def test_peak_time(fitted):
    grid = np.arange(0, 4 * UI, 0.01e-12)
    expected = grid[np.argmax(true_pulse(grid))]
    assert peak_time(fitted) == pytest.approx(expected, abs=1e-12)


def test_cursors_at_phase(fitted):
    phase = peak_time(fitted)
    values = cursors(fitted, phase, first=-1, last=4)
    expected = true_pulse(phase + np.arange(-1, 5) * UI)
    assert values == pytest.approx(expected, abs=2e-4 * AMPLITUDE)
    assert np.argmax(values) == 1


def test_late_launch_time_moves_pulse_earlier(probe):
    bits, t, v = probe
    early = pulse_response(t, v, bits, UI, T0)
    late = pulse_response(t, v, bits, UI, T0 + UI)
    assert peak_time(late) == pytest.approx(peak_time(early) - UI, abs=1e-12)


def test_coarse_grid(probe):
    bits, t, v = probe
    fitted = pulse_response(t, v, bits, UI, T0, span=(0, 6), step=UI / 5)
    assert fitted.tau.size == 30
    assert fitted.h == pytest.approx(true_pulse(fitted.tau), abs=2e-4 * AMPLITUDE)


def test_inverted_pulse_raises(probe):
    bits, t, v = probe
    fitted = pulse_response(t, -v, bits, UI, T0)
    assert fitted.dc == pytest.approx(-DC, abs=1e-6)
    with pytest.raises(ValueError, match="inverted"):
        peak_time(fitted)


def test_dead_lane_raises(probe):
    bits, t, v = probe
    with pytest.raises(ValueError, match="flat"):
        pulse_response(t, np.full_like(v, DC), bits, UI, T0)
    flat = Pulse(tau=np.arange(10) * 1e-12, h=np.zeros(10), dc=0.0, ui=UI, rms=0.0)
    with pytest.raises(ValueError, match="peak"):
        peak_time(flat)


def test_cursor_outside_span_raises(fitted):
    with pytest.raises(ValueError, match="outside"):
        cursors(fitted, peak_time(fitted), first=-4, last=4)
    with pytest.raises(ValueError, match="outside"):
        cursors(fitted, peak_time(fitted), first=-1, last=11)


@pytest.mark.parametrize(
    "case",
    ["empty", "nan", "length", "order", "too_few", "late", "not_binary", "constant", "span"],
)
def test_bad_input_raises(case, probe):
    bits, t, v = probe
    arguments = dict(t=t, v=v, bits=bits, ui=UI, t0=T0)
    if case == "empty":
        arguments.update(t=np.array([]), v=np.array([]))
    elif case == "nan":
        v = v.copy()
        v[1000] = np.nan
        arguments.update(v=v)
    elif case == "length":
        arguments.update(v=v[:-1])
    elif case == "order":
        arguments.update(t=t[::-1].copy())
    elif case == "too_few":
        arguments.update(bits=bits[:30])
    elif case == "late":
        arguments.update(t0=t[-1] - 100 * UI)
    elif case == "not_binary":
        arguments.update(bits=2 * bits)
    elif case == "constant":
        arguments.update(bits=np.ones(300, dtype=int))
    elif case == "span":
        arguments.update(span=(3, 3))
    with pytest.raises(ValueError):
        pulse_response(**arguments)
