import importlib.util
import pathlib
import re

import numpy as np
import pytest

from geoflash import clocks

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = clocks.PERIOD
STEP = PERIOD / clocks.CODES


def load_bench():
    spec = importlib.util.spec_from_file_location("interpolator_bench", ROOT / "benches" / "interpolator.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def square(time, rises, high_time, vdd=0.7, edge=10e-12):
    """Clock with 50 % crossings at each rise and rise + high_time, linear edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0.0, 1.0)
        down = np.clip((time - rise - high_time) / edge + 0.5, 0.0, 1.0)
        wave += up - down
    return vdd * wave


# edges

def test_edge_times_ramp():
    time = np.linspace(0.0, 100e-12, 101)
    voltage = np.where(time < 50e-12, 0.0, (time - 50e-12) * 1e10)
    assert clocks.edge_times(time, voltage, 0.1) == pytest.approx([60e-12], abs=1e-15)
    assert clocks.edge_times(time, voltage, 0.1, falling=True).size == 0


def test_edge_times_direction():
    time = np.linspace(0.0, 1e-9, 4001)
    voltage = np.sin(2 * np.pi * 4e9 * (time - 20e-12))
    rising = clocks.edge_times(time, voltage, 0.0)
    falling = clocks.edge_times(time, voltage, 0.0, falling=True)
    assert rising == pytest.approx([20e-12, 270e-12, 520e-12, 770e-12], abs=0.05e-12)
    assert falling == pytest.approx([145e-12, 395e-12, 645e-12, 895e-12], abs=0.05e-12)


@pytest.mark.parametrize("time, voltage", [
    ([0.0, 1e-12, 2e-12], [0.0, np.nan, 1.0]),
    ([0.0, 1e-12], [0.0, 1.0, 2.0]),
    ([0.0, 2e-12, 1e-12], [0.0, 1.0, 0.0]),
    ([], []),
])
def test_edge_times_rejects_bad_waveforms(time, voltage):
    with pytest.raises(ValueError):
        clocks.edge_times(time, voltage, 0.5)


# code delays and steps

def test_code_delays_known():
    reference = 100e-12 + PERIOD * np.arange(12)
    windows = [(100e-12 + k * 2 * PERIOD, 100e-12 + (k + 1) * 2 * PERIOD) for k in range(5)]
    wanted = np.array([30e-12, 240e-12, 5e-12, 130e-12, 249e-12])
    edges = [start + PERIOD + delay for (start, _), delay in zip(windows, wanted)]
    assert clocks.code_delays(reference, edges, windows) == pytest.approx(wanted, abs=1e-15)


def test_code_delays_takes_last_edge_in_window():
    reference = PERIOD * np.arange(4)
    edges = [10e-12, 260e-12 + 3e-12]
    assert clocks.code_delays(reference, edges, [(0.0, 2 * PERIOD)]) == pytest.approx([13e-12])


def test_code_delays_missing_edge_fails():
    reference = PERIOD * np.arange(4)
    with pytest.raises(ValueError):
        clocks.code_delays(reference, [10e-12], [(0.0, PERIOD), (PERIOD, 2 * PERIOD)])
    with pytest.raises(ValueError):
        clocks.code_delays([500e-12], [10e-12], [(0.0, PERIOD)])


def test_step_figures_uniform():
    delays = (37e-12 + STEP * np.arange(clocks.CODES)) % PERIOD
    steps, span = clocks.step_figures(delays)
    assert steps == pytest.approx(np.full(clocks.CODES, STEP), abs=1e-16)
    assert span == pytest.approx(127 * STEP, abs=1e-15)
    assert span * 1e12 == pytest.approx(248.047, abs=1e-3)


def test_step_figures_catches_reversal_and_large_step():
    delays = STEP * np.arange(clocks.CODES)
    delays[40] -= 3 * STEP
    delays[90] += 2.5 * STEP
    steps, span = clocks.step_figures(delays % PERIOD)
    assert np.min(steps) == pytest.approx(-2 * STEP)
    assert np.argmin(steps) == 39
    assert np.max(steps) == pytest.approx(4 * STEP)
    assert np.argmax(steps) == 40
    assert span == pytest.approx(127 * STEP)


def test_step_figures_wrap_step():
    delays = STEP * np.arange(clocks.CODES) * 0.99
    steps, span = clocks.step_figures(delays)
    assert steps[-1] == pytest.approx(PERIOD - 127 * 0.99 * STEP)
    assert span == pytest.approx(127 * 0.99 * STEP)


@pytest.mark.parametrize("delays", [[1e-12, 2e-12], [1e-12, np.inf, 3e-12], [[1e-12, 2e-12, 3e-12]]])
def test_step_figures_rejects_bad_delays(delays):
    with pytest.raises(ValueError):
        clocks.step_figures(delays)


# duty cycle and skew

def sampling_case(highs, skews):
    """ck_a edges with the given high times and ck_b falls with the given skews, one period a window."""
    rises, falls, falls_b, windows = [], [], [], []
    for index, (high, skew) in enumerate(zip(highs, skews)):
        start = (2 * index + 1) * PERIOD
        rise = start + 20e-12
        rises.append(rise)
        falls.append(rise + high)
        falls_b.append(rise + high - PERIOD / 2 - skew)
        windows.append((start, start + 2 * PERIOD))
    return rises, falls, falls_b, windows


def test_sampling_figures_known():
    duty, skew = clocks.sampling_figures(*sampling_case([0.52 * PERIOD], [3e-12]))
    assert duty == pytest.approx(52.0)
    assert skew == pytest.approx(3e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_sampling_figures_worst_in_both_orders(order):
    highs = [0.51 * PERIOD, 0.47 * PERIOD][::order]
    skews = [2e-12, -4e-12][::order]
    duty, skew = clocks.sampling_figures(*sampling_case(highs, skews))
    assert duty == pytest.approx(47.0)
    assert skew == pytest.approx(-4e-12)


def test_sampling_figures_missing_toggle_fails():
    rises, falls, falls_b, windows = sampling_case([0.5 * PERIOD], [0.0])
    with pytest.raises(ValueError):
        clocks.sampling_figures(rises, falls, [], windows)
    with pytest.raises(ValueError):
        clocks.sampling_figures(rises, [], falls_b, windows)


# bench clock source

def pwl_points(line):
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [float(value) for value in body[0::2]], body[1::2]


def test_quadrature_source_timing():
    lines = clocks.quadrature_source_lines(phase_ps=10.0)
    sources = [line for line in lines if line.startswith("v")]
    assert [line.split()[0] for line in sources] == ["vckip", "vckin", "vckqp", "vckqn"]
    first_edges = []
    for line in sources:
        times, levels = pwl_points(line)
        assert levels[0] == levels[1] == "{0.88*vdd}"
        first_edges.append(times[1])
    assert first_edges[0] == first_edges[1] == pytest.approx(PERIOD + 10e-12)
    assert first_edges[2] - first_edges[0] == pytest.approx(PERIOD / 4)
    times, levels = pwl_points(sources[0])
    assert levels[2] == "{0.88*vdd+0.3}"
    assert pwl_points(sources[1])[1][2] == "{0.88*vdd-0.3}"
    assert times[-1] - times[2] == pytest.approx(PERIOD)
    resistors = [line.split() for line in lines if line.startswith("r")]
    assert [row[2] for row in resistors] == ["ckip", "ckin", "ckqp", "ckqn"]
    assert all(row[3] == "50" for row in resistors)


def test_quadrature_source_rejects_bad_arguments():
    with pytest.raises(ValueError):
        clocks.quadrature_source_lines(nodes=("a", "b", "c"))
    with pytest.raises(ValueError):
        clocks.quadrature_source_lines(edge=80e-12)
    with pytest.raises(ValueError):
        clocks.quadrature_source_lines(freq=0)


# generated netlist

def test_phase_interp_netlist_is_current():
    assert clocks.main(["--check"]) == 0


def test_phase_interp_netlist_devices():
    text = clocks.phase_interp_netlist()
    devices = [line.split()[0] for line in text.splitlines() if line.startswith(("N", "n"))]
    assert len(devices) == len(set(devices))
    assert all(name.startswith("N") for name in devices)
    assert sum(name.startswith("Ntail") for name in devices) == clocks.CELLS
    values = [line for line in text.splitlines() if line.startswith(("r", "c"))]
    assert all("*rspread}" in line or "*cspread}" in line for line in values)


# whole bench extraction on synthetic waveforms

def test_code_bits():
    bench = load_bench()
    assert bench.code_bits(0) == [0, 0] + [0] * 32
    assert bench.code_bits(37) == [0, 1] + [1] * 5 + [0] * 27
    assert bench.code_bits(127) == [1, 1] + [1] * 31 + [0]
    with pytest.raises(ValueError):
        bench.code_bits(128)


def test_bench_figures_known_answer():
    bench = load_bench()
    step = 2.1e-12
    insertion = 70e-12
    stop = bench.code_start(len(bench.SEQUENCE))
    time = np.arange(0.0, stop, 0.5e-12)
    clock_i = np.sin(2 * np.pi * time / PERIOD)

    # ck_a falls at the insertion delay plus the code's step, high for 51 % of a period,
    # and ck_b falls 1.5 ps late of half a period before it
    falls = []
    for index, code in enumerate(bench.SEQUENCE):
        start = bench.code_start(index)
        for cycle in range(bench.PERIODS_PER_CODE):
            base = start + cycle * PERIOD
            falls.append(base + insertion + code * step)
    falls = np.array(falls)
    ck_a = square(time, falls - 0.51 * PERIOD, 0.51 * PERIOD)
    ck_b = square(time, falls - PERIOD, PERIOD / 2 + 1.5e-12)
    output = 0.1 * np.sin(2 * np.pi * time / PERIOD)
    figures = bench.figures(time, clock_i, ck_a, ck_b, 0.7, output)

    assert figures["swing_min_mv"] == pytest.approx(200.0, abs=0.5)
    assert figures["step_max_ps"] == pytest.approx(step * 1e12, abs=0.02)
    wrap = (PERIOD - 127 * step) * 1e12
    assert figures["step_min_ps"] == pytest.approx(min(wrap, step * 1e12), abs=0.02)
    assert figures["span_ps"] == pytest.approx(127 * step * 1e12, abs=0.05)
    assert figures["delay_code0_ps"] == pytest.approx(insertion * 1e12, abs=0.02)
    assert figures["duty_pct"] == pytest.approx(51.0, abs=0.01)
    assert figures["skew_ps"] == pytest.approx(-1.5, abs=0.02)


def test_bench_figures_swapped_clock_fails_or_moves():
    bench = load_bench()
    stop = bench.code_start(len(bench.SEQUENCE))
    time = np.arange(0.0, stop, 0.5e-12)
    clock_i = np.sin(2 * np.pi * time / PERIOD)
    falls = np.array([bench.code_start(i) + c * PERIOD + 70e-12
                      for i in range(len(bench.SEQUENCE)) for c in range(bench.PERIODS_PER_CODE)])
    ck_a = square(time, falls - PERIOD / 2, PERIOD / 2)
    ck_b = square(time, falls - PERIOD, PERIOD / 2)
    right = bench.figures(time, clock_i, ck_a, ck_b, 0.7)
    # measuring against the falling edge of the I clock moves the delay by half a period
    wrong = bench.figures(time, -clock_i, ck_a, ck_b, 0.7)
    assert right["delay_code0_ps"] == pytest.approx(70.0, abs=0.02)
    assert wrong["delay_code0_ps"] == pytest.approx(195.0, abs=0.02)


def test_read_waves_garbled_fails():
    bench = load_bench()
    with pytest.raises(ValueError):
        bench.read_waves(CASES / "interp_waves_garbled.txt", 2)
    with pytest.raises(OSError):
        bench.read_waves(CASES / "interp_waves_missing.txt", 2)
