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


# interpolator netlist

def test_phase_interp_ports_follow_the_controls():
    text = (ROOT / "circuits" / "phase_interp.sp").read_text()
    ports = clocks.subckt_ports(text, "phase_interp")
    assert ports == (["ckip", "ckin", "ckqp", "ckqn"] + list(clocks.CONTROLS)
                     + ["outp", "outn", "ibias", "vdd", "vss"])
    # the deck's instance line is positional
    instance = " ".join(line[1:] if line.startswith("+") else line for line in clocks.clock_path_lines()
                        if line.startswith(("xpi", "+")))
    assert instance.split()[1:-1] == (["ckip", "ckin", "ckqp", "ckqn"] + clocks.control_nets()
                                      + ["pip", "pin", "ibias_pi", "avdd", "0"])


def test_phase_interp_cells():
    text = (ROOT / "circuits" / "phase_interp.sp").read_text()
    cell = clocks.mos_devices(clocks.subckt_lines(text, "phase_interp_cell"))
    assert len(cell) == 7
    gates = sorted(device[2] for device in cell)
    assert gates == sorted(["ibias", "sel", "selb", "phase_a_p", "phase_a_n", "phase_b_p", "phase_b_n"])
    # the select puts the cell on phase b
    steer = {device[2]: device[1] for device in cell if device[2] in ("sel", "selb")}
    assert steer == {"sel": "source_b", "selb": "source_a"}
    body = clocks.subckt_lines(text, "phase_interp")
    instances = [line.split() for line in body if line.lower().startswith("x")]
    assert len(instances) == clocks.CELLS
    for j, words in enumerate(instances):
        assert words[-1] == "phase_interp_cell"
        assert words[7:9] == [f"sel{j}", f"selb{j}"]
    devices = clocks.mos_devices(body)
    assert len(devices) + clocks.CELLS * len(cell) == 233
    values = [line for line in text.splitlines() if line.startswith(("r", "c"))]
    assert all("*rspread}" in line or "*cspread}" in line for line in values)


# netlist reading

OLD_TRACK_HOLD = """* first cut, gate inside
.subckt track_hold inp inn outp outn ck ckb cal vdd vss
Nsw_p inp gate outp vss nmos_lvt l=20n nfin=24
Nsw_n inn gate outn vss nmos_lvt l=20n nfin=24
.ends track_hold
"""

NEW_TRACK_HOLD = """* interlocked version
.subckt track_hold inp inn outp outn ck ckb cal
+ cal_sel0 cal_sel1 cal_sel2 refp0 refp1 refp2
+ refn0 refn1 refn2 gate lock vdd vss
Nsw_p inp gate outp vss nmos_lvt l=20n nfin=16 $ 16 fins
Nsw_n inn gate outn vss nmos_lvt l=20n nfin=16
Ndum_p outp dgate outp vss nmos_lvt l=20n nfin=8
.ends track_hold
"""


def test_subckt_ports_both_versions():
    old = (ROOT / "circuits" / "track_hold.sp").read_text()
    assert clocks.subckt_ports(old, "track_hold")[:7] == ["inp", "inn", "outp", "outn", "ck", "ckb", "cal"]
    ports = clocks.subckt_ports(NEW_TRACK_HOLD, "track_hold")
    assert ports[7:10] == ["cal_sel0", "cal_sel1", "cal_sel2"]
    assert ports[-4:] == ["gate", "lock", "vdd", "vss"]
    with pytest.raises(ValueError):
        clocks.subckt_ports(NEW_TRACK_HOLD, "comparator")
    with pytest.raises(ValueError):
        clocks.subckt_ports(NEW_TRACK_HOLD.replace(".ends track_hold", ""), "track_hold")


def test_track_hold_line_connects_by_name():
    ports = clocks.subckt_ports(NEW_TRACK_HOLD, "track_hold")
    nets = {"inp": "eqp", "inn": "eqn", "outp": "hp", "outn": "hn", "ck": "ck_a", "ckb": "ckb_a",
            "gate": "gate_a", "lock": "gate_b", "vdd": "avdd", "vss": "0", "ref": "tap_a"}
    words = clocks.track_hold_line("xth_a", ports, nets).split()
    assert words[0] == "xth_a" and words[-1] == "track_hold"
    connected = dict(zip(ports, words[1:-1]))
    assert connected["cal"] == connected["cal_sel2"] == "0"
    assert connected["refp1"] == connected["refn0"] == "tap_a"
    assert (connected["gate"], connected["lock"]) == ("gate_a", "gate_b")
    assert (connected["outp"], connected["ckb"]) == ("hp", "ckb_a")
    del nets["lock"]
    with pytest.raises(ValueError):
        clocks.track_hold_line("xth_a", ports, nets)


def test_switch_fins():
    assert clocks.switch_fins(NEW_TRACK_HOLD) == 16
    assert clocks.switch_fins((ROOT / "circuits" / "track_hold.sp").read_text()) == 24
    with pytest.raises(ValueError):
        clocks.switch_fins(NEW_TRACK_HOLD.replace("Nsw_p inp", "Nsw_p inn"))


def test_comparator_clock_stage():
    text = (ROOT / "circuits" / "comparator.sp").read_text()
    stage = clocks.comparator_clock_stage(text).splitlines()
    assert stage[0] == ".subckt comparator_clock_stage ck vdd vss"
    devices = {line.split()[0]: line for line in stage if line.startswith("N")}
    # the clock inverter, and the tail and reset devices that its output drives
    assert set(devices) == {"Nckb_p", "Nckb_n", "Ntail", "Nrst_da", "Nrst_db", "Nrst_xa", "Nrst_xb"}
    assert devices["Nckb_n"].endswith("nfin=150")
    assert devices["Ntail"].split()[1:5] == ["tail", "ckb", "vdd", "vdd"]
    assert "c_ckb ckb vss {2.25f*cspread}" in stage
    with pytest.raises(ValueError):
        clocks.comparator_clock_stage(text.replace(" ck ", " clk ").replace(" ck vdd", " clk vdd"))


# switch threshold and aperture

def test_threshold_from_sweep_known():
    gate = np.linspace(0.0, 0.6, 301)
    # 300 nA a fin at 0.25 V, 70 mV a decade
    current = 300e-9 * np.exp((gate - 0.25) * np.log(10) / 0.07)
    assert clocks.threshold_from_sweep(gate, current, 1) == pytest.approx(0.25, abs=1e-4)
    # four fins need four times the current, 42 mV later; the sign of the current does not matter
    assert clocks.threshold_from_sweep(gate, -4 * current, 4) == pytest.approx(0.25, abs=1e-4)
    assert clocks.threshold_from_sweep(gate, current, 4) == pytest.approx(0.25 + 0.07 * np.log10(4), abs=1e-4)


@pytest.mark.parametrize("gate, current", [
    (np.linspace(0, 0.6, 10), np.full(10, 1e-9)),
    (np.linspace(0, 0.6, 10), np.full(10, 1e-3)),
    (np.linspace(0, 0.6, 3), [1e-9, np.nan, 1e-3]),
    (np.linspace(0.6, 0, 3), [1e-9, 1e-6, 1e-3]),
])
def test_threshold_from_sweep_rejects(gate, current):
    with pytest.raises(ValueError):
        clocks.threshold_from_sweep(gate, current, 1)


def test_aperture_times_known():
    time = np.linspace(0.0, 100e-12, 1001)
    # gate falls 0.7 V in 20 ps from 40 ps; the hold node sits at 0.12 V and kicks down 10 mV
    gate = np.clip(0.7 - (time - 40e-12) / 20e-12 * 0.7, 0.0, 0.7)
    hold = 0.12 - 0.01 * (time > 50e-12)
    # gate - hold = 0.25 V where the gate is at 0.37 V, 9.43 ps into the fall
    instant = clocks.aperture_times(time, gate, hold, 0.25)
    assert instant == pytest.approx([40e-12 + (0.7 - 0.37) / 0.7 * 20e-12], abs=0.02e-12)
    # the gate alone against Vth would read 2.3 ps late
    assert clocks.edge_times(time, gate, 0.25, falling=True)[0] - instant[0] == pytest.approx(
        0.12 / 0.7 * 20e-12, abs=0.05e-12)
    rising = clocks.aperture_times(time, 0.7 - gate, hold, 0.25)
    assert rising.size == 0


def test_aperture_figures_known():
    reference = 10e-12 + PERIOD * np.arange(20)
    windows = [(10e-12 + 2 * k * PERIOD, 10e-12 + (2 * k + 2) * PERIOD) for k in range(6)]
    wanted_a = 200e-12 + 12e-12 * np.arange(6)
    skews = np.array([1e-12, -2e-12, 0.5e-12, 3e-12, 0.0, -1e-12])
    apertures_a = [start + delay for (start, _), delay in zip(windows, wanted_a)]
    # B opens half a period before A, plus its skew
    apertures_b = [moment - PERIOD / 2 + skew for moment, skew in zip(apertures_a, skews)]
    delay_a, delay_b, skew = clocks.aperture_figures(reference, apertures_a, apertures_b, windows)
    # A crosses the period at the fifth code and stays continuous
    assert delay_a == pytest.approx(wanted_a, abs=1e-16)
    assert delay_b == pytest.approx(wanted_a - PERIOD / 2 + skews, abs=1e-16)
    assert skew == pytest.approx(skews, abs=1e-16)


def test_aperture_figures_missing_aperture_fails():
    reference = PERIOD * np.arange(6)
    windows = [(0.0, 2 * PERIOD), (2 * PERIOD, 4 * PERIOD)]
    with pytest.raises(ValueError):
        clocks.aperture_figures(reference, [100e-12, 600e-12], [400e-12], windows)


def test_check_log():
    clocks.check_log("...\naperture deck complete\n", 0, clocks.APERTURE_MARKER)
    aborted = (CASES / "trim_aborted.log").read_text() + clocks.APERTURE_MARKER
    with pytest.raises(RuntimeError):
        clocks.check_log(aborted, 0, clocks.APERTURE_MARKER)
    with pytest.raises(RuntimeError):
        clocks.check_log("doAnalyses: TRAN:  Timestep too small\n" + clocks.APERTURE_MARKER, 0,
                         clocks.APERTURE_MARKER)
    with pytest.raises(RuntimeError):
        clocks.check_log("no marker here", 0, clocks.APERTURE_MARKER)
    with pytest.raises(RuntimeError):
        clocks.check_log(clocks.APERTURE_MARKER, 1, clocks.APERTURE_MARKER)


def test_transient_seconds():
    log = "Note: run\nTransient analysis time = 53.7336\n\nTransient timepoints = 35527\n"
    assert clocks.transient_seconds(log) == pytest.approx(53.7336)
    for bad in ("Transient timepoints = 35527\n", "Transient analysis time = fast\n",
                "Transient analysis time = 0\n", log + log):
        with pytest.raises(ValueError):
            clocks.transient_seconds(bad)


def controls(code):
    return dict(zip(clocks.CONTROLS, clocks.code_controls(code)))


def test_code_controls_known_answers():
    zero = controls(0)
    assert [zero[name] for name in ("sign0", "sign1", "signb0", "signb1")] == [0, 0, 1, 1]
    assert all(zero[f"sel{j}"] == 0 and zero[f"selb{j}"] == 1 for j in range(clocks.CELLS))
    # quadrant 1, five cells on: -i and +q, the five on phase a
    code = controls(37)
    assert (code["sign0"], code["sign1"]) == (1, 0)
    assert [code[f"sel{j}"] for j in range(clocks.CELLS)] == [0] * 5 + [1] * 27
    code = controls(64)
    assert (code["sign0"], code["sign1"]) == (1, 1)
    assert all(code[f"sel{j}"] == 0 for j in range(clocks.CELLS))
    code = controls(127)
    assert (code["sign0"], code["sign1"]) == (0, 1)
    assert [code[f"sel{j}"] for j in range(clocks.CELLS)] == [0] * 31 + [1]
    for value in range(clocks.CODES):
        levels = controls(value)
        assert all(levels[f"{name}b{bit}"] == 1 - levels[f"{name}{bit}"]
                   for name, width in (("sign", 2), ("sel", clocks.CELLS)) for bit in range(width))
    for bad in (-1, 128):
        with pytest.raises(ValueError):
            clocks.code_controls(bad)


def cell_phases(code):
    """+i, +q, -i or -q (0 to 3) of every cell."""
    levels = controls(code)
    return [(3 if levels["sign1"] else 1) if levels[f"sel{j}"] else (2 if levels["sign0"] else 0)
            for j in range(clocks.CELLS)]


def test_code_step_moves_one_cell_a_quarter_turn():
    for code in range(clocks.CODES):
        after = (code + 1) % clocks.CODES
        moved = [(old, new) for old, new in zip(cell_phases(code), cell_phases(after)) if old != new]
        assert len(moved) == 1, f"code {code}"
        assert (moved[0][1] - moved[0][0]) % 4 == 1, f"code {code}"
    assert sum(phase == 0 for phase in cell_phases(0)) == clocks.CELLS
    assert sum(phase == 2 for phase in cell_phases(64)) == clocks.CELLS


def test_aperture_deck_connects_both_versions():
    comparator = (ROOT / "circuits" / "comparator.sp").read_text()
    for text, gate in ((NEW_TRACK_HOLD, "v(gate_a)"), (OLD_TRACK_HOLD, "v(xth_a.gate)"),
                       ((ROOT / "circuits" / "track_hold.sp").read_text(), "v(gate_a)")):
        ports = clocks.subckt_ports(text, "track_hold")
        deck = clocks.aperture_deck("h.spice", "n.spice", 1, [0, 5], ports, comparator_text=comparator)
        assert deck.splitlines()[0].startswith("aperture")
        assert ".param wire=1" in deck
        assert gate in deck.split("wrdata")[1].splitlines()[0]
        assert "xcs_a ckb_a avdd 0 comparator_clock_stage" in deck
    full = clocks.aperture_deck("h.spice", "n.spice", 2, [0], ports, full_comparators=True)
    assert sum(line.startswith("xc") and line.endswith(" comparator") for line in full.splitlines()) == 30


# whole bench extraction on synthetic waveforms

def steady_edges(bench, offset):
    """Edges a period apart, each moved by the change of offset(code) at a code change.

    An edge belongs to the last code whose change precedes it by more than the lead, the lag
    and less a quarter period, as the schedule's windows place it.
    """
    changes = bench.schedule()["changes"]
    reach = clocks.CHANGE_LEAD + clocks.EDGE_LAG - clocks.HALF / 2

    def code_at(moment):
        index = np.searchsorted(changes, moment - reach, side="right") - 1
        return bench.SEQUENCE[max(index, 0)]

    stop = bench.schedule()["stop"]
    current = bench.SEQUENCE[0]
    edges = [PERIOD + offset(current) % PERIOD]
    while edges[-1] < stop:
        code = code_at(edges[-1] + PERIOD)
        change = (offset(code) - offset(current) + PERIOD / 2) % PERIOD - PERIOD / 2
        edges.append(edges[-1] + PERIOD + change)
        current = code
    return np.array(edges)


def clock_from_edges(time, rises, falls, vdd=0.7, edge=20e-12):
    """Clock with 50 % crossings at alternate rises and falls, linear edges, low before the first."""
    wave = np.zeros_like(time)
    level = 0
    for moment, sign in sorted([(t, 1) for t in rises] + [(t, -1) for t in falls]):
        if (sign > 0) != (level == 0):
            continue
        wave += sign * np.clip((time - moment) / edge + 0.5, 0.0, 1.0)
        level += sign
    return vdd * wave


# ck_a falls 20 ps ahead of the edge phase that the schedule expects, so that its aperture and the
# 19 ps that the 2.1 ps steps gain on the nominal step over the sweep stay inside every window
INSERTION = (clocks.CROSSING_PHASE + clocks.EDGE_LAG - 20e-12) % PERIOD


def synthetic_waves(bench, step=2.1e-12, insertion=INSERTION, duty=0.51, skew_b=1.5e-12, gate_delay=9e-12):
    """Waves of the aperture deck with known timing, 0.5 ps apart.

    ck_a falls at the insertion delay plus the code's steps and is high for `duty` of a period;
    ck_b falls half a period before ck_a plus skew_b. Each switch gate is 0.7 V and low for half
    a period, centred crossing gate_delay after its clock's fall, and the hold nodes sit at 0.12 V.
    """
    stop = bench.schedule()["stop"]
    time = np.arange(0.0, stop, 0.5e-12)
    clock_i = np.sin(2 * np.pi * (time - PERIOD) / PERIOD) * (time >= PERIOD)

    def timed(shift):
        return steady_edges(bench, lambda code: insertion + code * step + shift)

    shift_b = -PERIOD / 2 + skew_b
    ck_a = clock_from_edges(time, timed(-duty * PERIOD), timed(0.0))
    ck_b = clock_from_edges(time, timed(shift_b - PERIOD / 2), timed(shift_b))
    hold = np.full_like(time, 0.12)
    return {"time": time, "clock_i": clock_i, "ck_a": ck_a, "ck_b": ck_b,
            "ckb_a": 0.7 - ck_a, "ckb_b": 0.7 - ck_b,
            "gate_a": 0.7 - clock_from_edges(time, timed(gate_delay), timed(gate_delay + PERIOD / 2)),
            "hold_ap": hold, "hold_an": hold,
            "gate_b": 0.7 - clock_from_edges(time, timed(shift_b + gate_delay),
                                             timed(shift_b + gate_delay + PERIOD / 2)),
            "hold_bp": hold, "hold_bn": hold}


def test_bench_figures_known_answer():
    bench = load_bench()
    step, insertion = 2.1e-12, INSERTION
    waves = synthetic_waves(bench, step, insertion)
    figures = bench.figures(waves, 0.7, 0.25, bench.schedule())
    assert figures["step_max_ps"] == pytest.approx(step * 1e12, abs=0.02)
    wrap = (PERIOD - 127 * step) * 1e12
    assert figures["step_min_ps"] == pytest.approx(min(wrap, step * 1e12), abs=0.02)
    assert figures["span_ps"] == pytest.approx(127 * step * 1e12, abs=0.05)
    assert figures["delay_code0_ps"] == pytest.approx(insertion * 1e12, abs=0.02)
    assert figures["duty_a_pct"] == pytest.approx(51.0, abs=0.01)
    assert figures["duty_b_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["duty_ckb_a_pct"] == pytest.approx(49.0, abs=0.01)
    assert figures["skew_ps"] == pytest.approx(-1.5, abs=0.02)
    # a gate edge of 0.7 V in 20 ps reaches hold + Vth = 0.37 V 0.57 ps before its centre
    aperture = insertion + 9e-12 - (0.5 - 0.33 / 0.7) * 20e-12
    assert figures["aperture_delay_code0_a_ps"] == pytest.approx(aperture * 1e12, abs=0.02)
    assert figures["aperture_delay_code0_b_ps"] == pytest.approx(
        ((aperture + PERIOD / 2 + 1.5e-12) % PERIOD) * 1e12, abs=0.02)
    assert figures["aperture_skew_ps"] == pytest.approx(1.5, abs=0.02)
    assert figures["aperture_step_max_ps"] == pytest.approx(step * 1e12, abs=0.02)
    assert figures["aperture_span_ps"] == pytest.approx(127 * step * 1e12, abs=0.05)
    assert figures["aperture_after_ck_ps"] == pytest.approx((aperture - insertion) * 1e12, abs=0.02)
    assert figures["duty_settled_ns"] == pytest.approx(0.0)
    # Nothing settles in the synthetic waves. Held code 16 is read a lead and a lag after its
    # change, plus how far its aperture trails the schedule's own edge phase, and a boundary
    # code eight crossings later.
    assert figures["code_settle_ps"] == figures["boundary_settle_ps"] == 0.0
    trail = aperture + 16 * (step - PERIOD / clocks.CODES) - clocks.CROSSING_PHASE - clocks.EDGE_LAG
    trail = (trail + clocks.HALF / 2) % clocks.HALF - clocks.HALF / 2
    # B's aperture, 1.5 ps later in its half period, may be the first read
    assert figures["code_read_ps"] == pytest.approx((clocks.CHANGE_LEAD + clocks.EDGE_LAG + trail) * 1e12 + 0.75,
                                                    abs=0.8)
    assert figures["boundary_read_ps"] - figures["code_read_ps"] == pytest.approx(
        clocks.BOUNDARY_SKIP * clocks.HALF * 1e12, abs=10.0)


def test_bench_figures_swapped_clock_moves():
    bench = load_bench()
    waves = synthetic_waves(bench)
    right = bench.figures(waves, 0.7, 0.25, bench.schedule())
    # timing against the falling edge of the I clock moves the delay by half a period
    waves["clock_i"] = -waves["clock_i"]
    wrong = bench.figures(waves, 0.7, 0.25, bench.schedule())
    moved = (wrong["delay_code0_ps"] - right["delay_code0_ps"]) % (PERIOD * 1e12)
    assert moved == pytest.approx(125.0, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_duty_both_orders(order):
    bench = load_bench()
    duties = [52.0, 47.0][::order]
    pulses = np.array([[100e-12, duties[0]], [600e-12, duties[1]]])
    spans = [(0.0, 500e-12), (500e-12, 1000e-12)]
    assert bench.worst_duty(pulses, spans) == pytest.approx(47.0)
    with pytest.raises(ValueError):
        bench.worst_duty(pulses[:1], spans)


def test_settled_time():
    bench = load_bench()
    pulses = np.array([[t * 1e-9, duty] for t, duty in ((1, 40.0), (2, 48.0), (3, 49.8), (4, 50.2), (5, 50.0))])
    assert bench.settled_time(pulses, 50.0, 0.5e-9) == pytest.approx(2.5e-9)
    with pytest.raises(ValueError):
        bench.settled_time(pulses[:2], 50.0, 0.0)


def test_read_waves_garbled_fails():
    with pytest.raises(ValueError):
        clocks.read_waves(CASES / "interp_waves_garbled.txt", ("a", "b"))
    with pytest.raises(OSError):
        clocks.read_waves(CASES / "interp_waves_missing.txt", ("a", "b"))


# code schedule

def test_code_schedule_places_changes_between_crossings():
    plan = clocks.code_schedule([0, 1, 2, 5], settle=10 * PERIOD, read=3)
    changes = plan["changes"]
    assert changes[0] == 0.0
    # the first change leads a crossing of code 1, one nominal step after code 0's
    lead = (changes[1] + clocks.CHANGE_LEAD - clocks.CROSSING_PHASE - STEP) % clocks.HALF
    assert min(lead, clocks.HALF - lead) == pytest.approx(0.0, abs=1e-16)
    assert changes[1] >= 10 * PERIOD
    assert np.diff(changes)[1:] == pytest.approx([3 * clocks.HALF + STEP, 3 * clocks.HALF + 3 * STEP], abs=1e-16)
    # each window holds three crossings' edges, a quarter period clear of the neighbours'
    for change, (start, stop) in zip(changes[1:], plan["windows"][1:]):
        assert start == pytest.approx(change + clocks.CHANGE_LEAD + clocks.EDGE_LAG - clocks.HALF / 2)
        assert stop - start == pytest.approx(3 * clocks.HALF)
    assert plan["stop"] == plan["windows"][-1][1]
    assert not plan["boundary"].any() and not plan["held"].any()


def test_code_schedule_boundary_and_held_codes():
    plan = clocks.code_schedule([30, 31, 32, 33, 34], read=2, skip=8, held=[3])
    changes, windows, spans = plan["changes"], plan["windows"], plan["spans"]
    assert list(plan["boundary"]) == [False, False, True, False, False]
    assert list(plan["held"]) == [False, False, False, True, False]
    # code 31 holds a third crossing and leaves it unread
    assert changes[2] - changes[1] == pytest.approx(3 * clocks.HALF + STEP)
    assert windows[1][1] - windows[1][0] == pytest.approx(2 * clocks.HALF)
    assert spans[1][1] - windows[1][1] == pytest.approx(0.0, abs=1e-18)
    # code 32 enters quadrant 1 and is read after eight crossings, code 33 from its change on,
    # and both leave their last crossing unread
    assert changes[3] - changes[2] == pytest.approx(11 * clocks.HALF + STEP)
    assert windows[2][0] - spans[2][0] == pytest.approx(8 * clocks.HALF)
    assert spans[2][1] == pytest.approx(windows[2][1])
    assert changes[4] - changes[3] == pytest.approx(11 * clocks.HALF + STEP)
    assert windows[3][0] == pytest.approx(spans[3][0])
    assert spans[3][1] - spans[3][0] == pytest.approx(10 * clocks.HALF)


def test_code_schedule_wrap_moves_one_step():
    plan = clocks.code_schedule([126, 127, 0, 1], read=3)
    assert list(plan["boundary"]) == [False, False, True, False]
    assert plan["changes"][2] - plan["changes"][1] == pytest.approx(4 * clocks.HALF + STEP)


@pytest.mark.parametrize("sequence, arguments", [
    ([], {}),
    ([0, 128], {}),
    ([0, 1], {"read": 0}),
    ([0, 1], {"skip": -1}),
    ([0, 1], {"held": [0]}),
])
def test_code_schedule_rejects(sequence, arguments):
    with pytest.raises(ValueError):
        clocks.code_schedule(sequence, **arguments)


def test_code_source_lines_centre_each_change():
    lines = clocks.code_source_lines([31, 32], [0.0, 5e-9])
    sign = next(line for line in lines if line.startswith("vpi_sign0 "))
    times, levels = pwl_points(sign)
    assert times == pytest.approx([0.0, 5e-9 - clocks.CODE_EDGE / 2, 5e-9 + clocks.CODE_EDGE / 2])
    assert levels == ["{0*vdd}", "{0*vdd}", "{1*vdd}"]
    select = next(line for line in lines if line.startswith("vpi_selb31 "))
    assert pwl_points(select)[1] == ["{1*vdd}", "{1*vdd}", "{0*vdd}"]
    held = next(line for line in lines if line.startswith("vpi_sel30 "))
    assert pwl_points(held)[1] == ["{1*vdd}"]
    assert "rpi_sel30 pi_sel30_src pi_sel30 1k" in lines
    with pytest.raises(ValueError):
        clocks.code_source_lines([31, 32], [0.0])


# settling after a code step

def test_settled_after_known():
    moments = 1e-9 + np.arange(6) * 125e-12
    # 0.3, 0.08, 0.06, -0.02, 0.01 and 0 ps from the last: the 0.06 ps at 250 ps is the last far one
    values = 20e-12 + np.array([0.3, 0.08, 0.06, -0.02, 0.01, 0.0]) * 1e-12
    assert clocks.settled_after(moments, values, 1e-9) == pytest.approx(250e-12)
    assert clocks.settled_after(moments, values, 1e-9, within=0.1e-12) == pytest.approx(0.0)
    assert clocks.settled_after(moments, values, 0.9e-9, within=0.07e-12) == pytest.approx(100e-12 + 125e-12)


@pytest.mark.parametrize("moments, values, change", [
    ([1e-9], [1e-12], 0.0),
    ([1e-9, 2e-9], [1e-12], 0.0),
    ([1e-9, 2e-9], [1e-12, np.nan], 0.0),
    ([2e-9, 1e-9], [1e-12, 1e-12], 0.0),
    ([1e-9, 2e-9], [1e-12, 1e-12], 1.5e-9),
])
def test_settled_after_rejects(moments, values, change):
    with pytest.raises(ValueError):
        clocks.settled_after(moments, values, change)


def settling_plan():
    """Two held codes, each with one change and a span of six edges, a period apart."""
    changes = np.array([0.0, 2e-9, 5e-9])
    spans = [(0.0, 1e-9), (2e-9, 4e-9), (5e-9, 7e-9)]
    windows = [(0.0, 1e-9), (2e-9, 2.6e-9), (5e-9, 5.6e-9)]
    return {"changes": changes, "spans": spans, "windows": windows}


def settling_edges(tails):
    """Edges 30 ps after the reference in every period of codes 1 and 2, each code's first edges
    off by its tail (ps), read 100 ps after the change."""
    edges = []
    for start, tail in zip((2e-9, 5e-9), tails):
        for number in range(6):
            edges.append(start + 100e-12 + number * PERIOD + (tail[number] if number < len(tail) else 0.0) * 1e-12)
    return np.array(edges)


@pytest.mark.parametrize("order", [1, -1])
def test_code_settling_worst_in_both_orders(order):
    reference = np.arange(0, 40) * PERIOD + 70e-12
    tails = [[0.4, 0.2, 0.06], [0.5, 0.03]][::order]
    edges = settling_edges(tails)
    plan = settling_plan()
    flags = [False, True, True]
    settle, read = clocks.code_settling(reference, [edges], plan, flags)
    # the edge 0.06 ps off, two periods after the first read of its code, is the last far one
    assert settle == pytest.approx(100e-12 + 2 * PERIOD + 0.06e-12, abs=1e-16)
    # the earliest read is the first edge of the code whose first edge is 0.4 ps late
    assert read == pytest.approx(100.4e-12, abs=1e-16)
    # a second set of edges that settles later sets the figure
    later = settling_edges([[0.0], [0.0, 0.0, 0.0, 0.2]])
    settle, _ = clocks.code_settling(reference, [edges, later], plan, flags)
    assert settle == pytest.approx(100e-12 + 3 * PERIOD + 0.2e-12, abs=1e-16)


def test_code_settling_rejects():
    reference = np.arange(0, 40) * PERIOD + 70e-12
    edges = settling_edges([[0.0], [0.0]])
    plan = settling_plan()
    with pytest.raises(ValueError):
        clocks.code_settling(reference, [edges], plan, [False, False, False])
    with pytest.raises(ValueError):
        clocks.code_settling(reference, [edges[:7]], plan, [False, True, True])
    with pytest.raises(ValueError):
        clocks.code_settling(reference[reference > 3e-9], [edges], plan, [False, True, False])


# duty loop start

def test_loop_drift_known():
    time = np.linspace(0.0, 1.5e-9, 1501)
    # 20 mV/ns of drift under a 5 mV ripple at the clock rate, which a whole period averages out
    voltage = 0.3 + 2e7 * time + 0.005 * np.sin(2 * np.pi * time / PERIOD + 0.3)
    level, drift = clocks.loop_drift(time, voltage)
    assert drift == pytest.approx(2e7, rel=1e-3)
    # the level is the mean over the last period, half a period before the end
    assert level == pytest.approx(0.3 + 2e7 * (1.5e-9 - PERIOD / 2), abs=1e-5)
    assert clocks.loop_drift(time, -voltage)[1] == pytest.approx(-2e7, rel=1e-3)


@pytest.mark.parametrize("time, voltage", [
    (np.linspace(0.0, 0.2e-9, 50), np.zeros(50)),
    (np.linspace(0.0, 1e-9, 50), np.full(49, 0.3)),
    (np.linspace(1e-9, 0.0, 50), np.zeros(50)),
    (np.linspace(0.0, 1e-9, 50), np.append(np.zeros(49), np.nan)),
])
def test_loop_drift_rejects(time, voltage):
    with pytest.raises(ValueError):
        clocks.loop_drift(time, voltage)


@pytest.mark.parametrize("order", [1, -1])
def test_loop_secant_known(order):
    # drift = 2e9 * (0.362 - v): zero at 0.362 V, from starts on either side in either order
    starts = (0.34, 0.38)[::order]
    drifts = [2e9 * (0.362 - start) for start in starts]
    assert clocks.loop_secant(starts, drifts) == pytest.approx(0.362, abs=1e-9)


@pytest.mark.parametrize("starts, drifts", [
    ((0.34, 0.34), (1e7, -1e7)),
    ((0.34, 0.38), (1e7, 1e7)),
    ((0.34, 0.38), (1e7, np.nan)),
    ((0.34, 0.38), (1e7, 0.99e7)),
])
def test_loop_secant_rejects(starts, drifts):
    with pytest.raises(ValueError):
        clocks.loop_secant(starts, drifts)


def test_read_loop(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("".join(f" {k * 1e-12:.6e}  {0.3 + k * 1e-4:.6e}\n" for k in range(20)))
    time, voltage = clocks.read_loop(path)
    assert time[-1] == pytest.approx(19e-12) and voltage[-1] == pytest.approx(0.3019)
    with pytest.raises(ValueError):
        clocks.read_loop(CASES / "interp_waves_garbled.txt")
    with pytest.raises(OSError):
        clocks.read_loop(tmp_path / "absent.txt")


def test_aperture_deck_starts_the_duty_loop():
    ports = clocks.subckt_ports(NEW_TRACK_HOLD, "track_hold")
    comparator = (ROOT / "circuits" / "comparator.sp").read_text()
    deck = clocks.aperture_deck("h.spice", "n.spice", 1, [0, 5], ports, comparator_text=comparator,
                                loop_start=0.3621)
    assert ".ic v(xclk.duty_ctl)=0.362100" in deck.splitlines()
    assert "wrdata loop.txt v(xclk.duty_ctl)" in deck
    plain = clocks.aperture_deck("h.spice", "n.spice", 1, [0, 5], ports, comparator_text=comparator)
    assert ".ic" not in plain


def test_code_schedule_trailing_crossing_and_lead():
    lead = clocks.CHANGE_LEAD + clocks.HALF / 2
    plan = clocks.code_schedule([0, 4, 8], read=2, trail=1, lead=lead)
    changes, windows, spans = plan["changes"], plan["windows"], plan["spans"]
    # three crossings a code, the last unread, and every change a lead before the next crossing
    assert np.diff(changes)[1:] == pytest.approx([3 * clocks.HALF + 4 * STEP], abs=1e-16)
    assert windows[1][0] == pytest.approx(changes[1] + lead + clocks.EDGE_LAG - clocks.HALF / 2)
    assert windows[1][1] - windows[1][0] == pytest.approx(2 * clocks.HALF)
    assert spans[1] == pytest.approx(windows[1])
    assert changes[2] - windows[1][1] == pytest.approx(clocks.HALF - lead - clocks.EDGE_LAG + clocks.HALF / 2 + 4 * STEP)
    with pytest.raises(ValueError):
        clocks.code_schedule([0, 4], lead=clocks.HALF)
    with pytest.raises(ValueError):
        clocks.code_schedule([0, 4], trail=-1)


def test_window_means_known_values():
    time = np.linspace(0, 4e-9, 401)
    wave = np.where(time < 2e-9, 0.3, 0.5) + 0.01 * np.sin(2 * np.pi * time / 250e-12)
    means = clocks.window_means(time, wave, [(0.5e-9, 1.5e-9), (2.5e-9, 3.5e-9), (1.5e-9, 2.5e-9)])
    assert means == pytest.approx([0.3, 0.5, 0.4], abs=2e-3)
    with pytest.raises(ValueError):
        clocks.window_means(time, wave, [(3.5e-9, 4.5e-9)])
    with pytest.raises(ValueError):
        clocks.window_means(time[:1], wave[:1], [(0.0, 1e-9)])
