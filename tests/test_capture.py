import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from geoflash import capture

CASES = Path(__file__).resolve().parent / "cases"

PS = 1e-12
VDD = 0.7
PERIOD = capture.PERIOD
THRESHOLDS = (np.arange(15) - 7) * 0.020
OFFSET = -0.001
SWITCH = 0.3
# clk_adc rises here and every period after; each aperture follows its clk_adc edge by APERTURE
RISE = 10 * PS
APERTURE = 5 * PS
EDGE = 10 * PS
STEP = 0.5 * PS
GARBLED = (capture.CaptureError, ValueError)


# edges against clk_adc

def test_edge_windows_known_answer():
    launches = RISE + PERIOD * np.arange(6)
    captures = launches + PERIOD / 2
    changes = launches[1:4] + np.array([60, 90, 45]) * PS
    delays, setups, holds = capture.edge_windows(changes, launches, captures)
    assert delays / PS == pytest.approx([60, 90, 45], abs=1e-6)
    assert setups / PS == pytest.approx([65, 35, 80], abs=1e-6)
    assert holds / PS == pytest.approx([185, 215, 170], abs=1e-6)
    # with the edges swapped every change comes after the edge meant to capture it
    delays, setups, holds = capture.edge_windows(changes, captures, launches)
    assert delays / PS == pytest.approx([185, 215, 170], abs=1e-6)
    assert setups / PS == pytest.approx([-60, -90, -45], abs=1e-6)


def test_worst_window_in_both_orders():
    for order in ((0, 1), (1, 0)):
        delays = np.array([60, 90])[list(order)] * PS
        setups = np.array([65, 35])[list(order)] * PS
        holds = np.array([185, 215])[list(order)] * PS
        worst = capture.worst_window(delays, setups, holds)
        assert worst["setup"] / PS == pytest.approx(35)
        assert worst["hold"] / PS == pytest.approx(185)
        assert worst["window"] / PS == pytest.approx(220)
        assert worst["delay_min"] / PS == pytest.approx(60)
        assert worst["delay_max"] / PS == pytest.approx(90)


def test_edge_windows_missing_edges_fail():
    launches = RISE + PERIOD * np.arange(4)
    captures = launches + PERIOD / 2
    with pytest.raises(capture.CaptureError):
        capture.edge_windows([5 * PS], launches, captures)
    with pytest.raises(capture.CaptureError):
        capture.edge_windows([launches[0] + 20 * PS], launches, captures)
    with pytest.raises(capture.CaptureError):
        capture.edge_windows([launches[-1] + 20 * PS], launches, captures[:-1])
    with pytest.raises(capture.CaptureError):
        capture.edge_windows([launches[1] + 300 * PS], launches[:2], captures)
    with pytest.raises(capture.CaptureError):
        capture.worst_window([], [], [])


# output moves

def ramp(time, points):
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


def test_transitions_edges_and_glitch():
    time = np.arange(0, 1000 * PS, STEP)
    wave = ramp(time, [(0, 0), (100 * PS, 0), (120 * PS, VDD), (400 * PS, VDD), (410 * PS, 0.8 * VDD),
                       (420 * PS, VDD), (700 * PS, VDD), (740 * PS, 0)])
    moves = capture.transitions(time, wave, VDD)
    edges = [move for move in moves if move[1] != 0]
    glitches = [move for move in moves if move[1] == 0]
    assert [edge[1] for edge in edges] == [1, -1]
    assert edges[0][0] / PS == pytest.approx(110, abs=0.01)
    assert edges[0][2] / PS == pytest.approx(16, abs=0.01)
    assert edges[1][0] / PS == pytest.approx(720, abs=0.01)
    assert edges[1][2] / PS == pytest.approx(32, abs=0.01)
    assert [glitch[0] / PS for glitch in glitches] == pytest.approx([405, 415], abs=0.01)


def test_transitions_from_a_start():
    # an output that leaves its operating point halfway is passed over before the start
    time = np.arange(0, 1000 * PS, STEP)
    wave = ramp(time, [(0, 0.5 * VDD), (100 * PS, 0.5 * VDD), (110 * PS, VDD), (500 * PS, VDD),
                       (520 * PS, 0)])
    with pytest.raises(capture.CaptureError):
        capture.transitions(time, wave, VDD)
    moves = capture.transitions(time, wave, VDD, start=300 * PS)
    assert len(moves) == 1 and moves[0][1] == -1
    assert moves[0][0] / PS == pytest.approx(510, abs=0.01)


def test_transitions_garbled_input_fails():
    time = np.arange(0, 400 * PS, STEP)
    short = ramp(time, [(0, 0), (100 * PS, 0), (120 * PS, 0.6 * VDD)])
    with pytest.raises(capture.CaptureError):
        capture.transitions(time, short, VDD)
    wave = ramp(time, [(0, 0), (100 * PS, 0), (120 * PS, VDD)])
    wave[300] = np.nan
    with pytest.raises(GARBLED):
        capture.transitions(time, wave, VDD)
    with pytest.raises(GARBLED):
        capture.transitions(time, wave[:-1], VDD)


# input sequence and thresholds

def test_input_sequence_known_answer():
    values, kinds, targets = capture.input_sequence(THRESHOLDS, OFFSET)
    assert len(values) == 1 + 30 + capture.FULL_SCALE_PERIODS
    assert values[0] == pytest.approx(-0.150)
    assert values[1] == pytest.approx(-0.140 - 0.001 + 0.002)
    assert values[2] == pytest.approx(-0.140 - 0.001 - 0.002)
    assert values[29] == pytest.approx(0.140 - 0.001 + 0.002)
    assert list(values[31:]) == pytest.approx([0.150, -0.150, 0.150, -0.150])
    assert kinds[:3] == ["start", "small", "small"] and kinds[-1] == "large"
    assert list(targets[1:5]) == [0, 0, 1, 1]


def test_input_sequence_garbled_fails():
    with pytest.raises(capture.CaptureError):
        capture.input_sequence(THRESHOLDS[:14])
    with pytest.raises(capture.CaptureError):
        capture.input_sequence(THRESHOLDS[::-1])
    broken = THRESHOLDS.copy()
    broken[3] = np.nan
    with pytest.raises(capture.CaptureError):
        capture.input_sequence(broken)
    with pytest.raises(capture.CaptureError):
        capture.input_sequence(THRESHOLDS, full_scale=0.14)


def test_change_instants_known_answer():
    changes = capture.change_instants(140 * PS, 3, lead=1250 * PS)
    assert changes / PS == pytest.approx([1410, 1660, 1910])
    changes = capture.change_instants(240 * PS, 2, lead=1250 * PS)
    assert changes / PS == pytest.approx([1260, 1510])


def test_read_ladder():
    text = "\n".join([f"threshold{k} = {(k - 7) * 2e-2:.6e}" for k in range(15)] + ["replica = 5.0e-04"])
    thresholds, replica = capture.read_ladder("header\n" + text + "\nladder deck complete\n")
    assert thresholds == pytest.approx(THRESHOLDS)
    assert replica == pytest.approx(5e-4)
    with pytest.raises(capture.CaptureError):
        capture.read_ladder(text.replace("threshold4 =", "threshold 4 ="))
    with pytest.raises(capture.CaptureError):
        capture.read_ladder(text.replace("5.0e-04", "5.0e-04x"))


def test_value_indexes_and_levels():
    launches = np.array([100, 350, 600]) * PS
    apertures = launches + APERTURE
    changes = np.array([200, 450]) * PS
    values = np.array([-0.15, 0.005, -0.15])
    indexes = capture.value_indexes(launches, apertures, changes, values)
    assert list(indexes) == [0, 1, 2]
    levels = capture.expected_levels(indexes, values, THRESHOLDS)
    assert list(levels[1]) == [1] * 8 + [0] * 7
    assert not levels[0].any() and not levels[2].any()
    with pytest.raises(capture.CaptureError):
        capture.value_indexes(launches, apertures + 100 * PS, changes, values)
    with pytest.raises(capture.CaptureError):
        capture.value_indexes(launches, [], changes, values)


def test_bench_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(capture.CaptureError):
        capture.environment()


# the whole judgement on waves with known delays

def synthetic(small_a=60 * PS, small_b=70 * PS, large=40 * PS, glitch=None, stuck=None, values=None):
    """Waves of both sub-ADCs whose outputs move a fixed delay after each aperture."""
    if values is None:
        values, kinds, targets = capture.input_sequence(THRESHOLDS, OFFSET)
    else:
        kinds, targets = ["start"] + ["probe"] * (len(values) - 1), [-1] + list(range(len(values) - 1))
    apertures_b = (RISE + PERIOD / 2 + APERTURE) % PERIOD
    changes = capture.change_instants(apertures_b, len(values) - 1)
    stop = changes[-1] + 2 * PERIOD
    time = np.arange(0, stop, STEP)
    rises = RISE + PERIOD * np.arange(int(stop / PERIOD) + 1)
    waves = {"time": time}
    clock = []
    for rise in rises:
        clock += [(rise - EDGE / 2, 0), (rise + EDGE / 2, VDD),
                  (rise + PERIOD / 2 - EDGE / 2, VDD), (rise + PERIOD / 2 + EDGE / 2, 0)]
    waves["clk_adc"] = ramp(time, [(0, 0)] + clock)
    inputs = ramp(time, [(0, values[0])] + [(moment + shift, values[index + shift_index])
                                             for index, moment in enumerate(changes)
                                             for shift, shift_index in ((-5 * PS, 0), (5 * PS, 1))])
    for side, launches, small in (("a", rises, small_a), ("b", rises + PERIOD / 2, small_b)):
        apertures = launches + APERTURE
        # the gate falls through the threshold at each aperture and rises half a period later
        gate = []
        for aperture in apertures:
            gate += [(aperture - 4 * PS, VDD), (aperture + 4 * PS, 0),
                     (aperture + PERIOD / 2 - 4 * PS, 0), (aperture + PERIOD / 2 + 4 * PS, VDD)]
        shift = SWITCH + capture.COMMON_MODE - VDD / 2
        waves[f"gate_{side}"] = ramp(time, [(0, VDD)] + gate) + shift
        held = np.interp(apertures, time, inputs)
        hold = ramp(time, [(0, values[0])] + [(aperture + shift_ps * PS, level)
                                               for aperture, before, level in
                                               zip(apertures[1:], held[:-1], held[1:])
                                               for shift_ps, level in ((-1, before), (1, level))])
        waves[f"xsa_{side}.holdp"] = capture.COMMON_MODE + hold / 2
        waves[f"xsa_{side}.holdn"] = capture.COMMON_MODE - hold / 2
        indexes = np.searchsorted(changes, apertures, side="right")
        for k in range(15):
            decisions = held > THRESHOLDS[k] + OFFSET
            if stuck == (side, k):
                decisions[:] = False
            points = [(0, VDD * decisions[0])]
            for number in range(1, len(apertures)):
                if decisions[number] != decisions[number - 1]:
                    aimed = kinds[indexes[number]] == "small" and targets[indexes[number]] == k
                    middle = apertures[number] + (small if aimed else large)
                    points += [(middle - EDGE / 2, VDD * decisions[number - 1]),
                               (middle + EDGE / 2, VDD * decisions[number])]
            if glitch is not None and glitch[0] == (side, k):
                level = VDD * decisions[glitch[1]]
                middle = launches[glitch[1]] + glitch[2]
                dip = 0.7 * VDD if level else 0.3 * VDD
                points = sorted(points + [(middle - 5 * PS, level), (middle, dip), (middle + 5 * PS, level)])
            waves[f"therm_{side}{k}"] = ramp(time, points)
    return waves, values, kinds, targets, changes


def judge(waves, values, kinds, targets, changes):
    return capture.judge(waves, VDD, values, kinds, targets, changes, THRESHOLDS, OFFSET, SWITCH)


def test_judge_known_answer():
    result = judge(*synthetic())
    figures = result["figures"]
    # A: launch on the rising clk_adc edge, small decisions 65 ps after it, captured 125 ps after it
    assert figures["capture_setup_a_ps"] == pytest.approx(60, abs=0.6)
    assert figures["capture_hold_a_ps"] == pytest.approx(170, abs=0.6)
    assert figures["window_a_ps"] == pytest.approx(230, abs=1.2)
    assert figures["window_start_a_ps"] == pytest.approx(-60, abs=0.6)
    assert figures["input_delay_max_a_ps"] == pytest.approx(65, abs=0.6)
    # the same edges after the capturing edge before them
    assert figures["change_earliest_a_ps"] == pytest.approx(170, abs=0.6)
    assert figures["change_latest_a_ps"] == pytest.approx(190, abs=0.6)
    assert figures["input_delay_min_a_ps"] == pytest.approx(45, abs=0.6)
    # B: launch on the falling edge, small decisions 75 ps after it
    assert figures["capture_setup_b_ps"] == pytest.approx(50, abs=0.6)
    assert figures["capture_hold_b_ps"] == pytest.approx(170, abs=0.6)
    assert figures["input_delay_max_b_ps"] == pytest.approx(75, abs=0.6)
    assert figures["transition_a_ps"] == pytest.approx(8, abs=0.5)
    assert figures["glitches_a"] == 0
    assert figures["clk_adc_duty_min_pct"] == pytest.approx(50, abs=0.2)
    assert figures["clk_adc_duty_max_pct"] == pytest.approx(50, abs=0.2)
    assert {row[5] for row in result["edges"]} == {"small", "large", "other"}


def test_judge_worst_in_both_orders():
    # the slower sub-ADC sets its own figure whichever side it is
    figures = judge(*synthetic(small_a=70 * PS, small_b=60 * PS))["figures"]
    assert figures["capture_setup_a_ps"] == pytest.approx(50, abs=0.6)
    assert figures["capture_setup_b_ps"] == pytest.approx(60, abs=0.6)


def test_judge_counts_a_glitch_as_a_change():
    waves = synthetic(glitch=(("a", 3), 20, 30 * PS))
    figures = judge(*waves)["figures"]
    assert figures["glitches_a"] == 2
    # the dip starts at 25 ps and ends at 35 ps after the launch, against 45 ps of the earliest edge
    assert figures["capture_hold_a_ps"] == pytest.approx(125 + 26, abs=1.5)
    assert figures["capture_hold_b_ps"] == pytest.approx(170, abs=0.6)


def test_judge_fails_on_a_wrong_or_missing_decision():
    with pytest.raises(capture.CaptureError):
        judge(*synthetic(stuck=("b", 9)))
    waves, values, kinds, targets, changes = synthetic()
    del waves["therm_a4"]
    with pytest.raises(KeyError):
        judge(waves, values, kinds, targets, changes)
    waves, values, kinds, targets, changes = synthetic()
    with pytest.raises(capture.CaptureError):
        judge(waves, values, kinds, targets, changes + 120 * PS)


# threshold search

def test_trial_decisions_known_answer():
    centres = THRESHOLDS + OFFSET + np.where(np.arange(15) % 3 == 0, 0.0015, -0.0015)
    values = np.concatenate([[-0.15], centres])
    waves, _, _, _, changes = synthetic(values=values)
    trials = {k + 1: k for k in range(15)}
    above = capture.trial_decisions(waves, VDD, values, changes, SWITCH, trials)
    assert [above[k + 1] for k in range(15)] == [k % 3 == 0 for k in range(15)]
    # each value read on its own comparator: comparator 3 sits 20 mV above value 3's
    shifted = capture.trial_decisions(waves, VDD, values, changes, SWITCH, {3: 3, 4: 2})
    assert shifted == {3: False, 4: True}
    with pytest.raises(capture.CaptureError):
        capture.trial_decisions(waves, VDD, values[:10], changes[:9], SWITCH, trials)
    with pytest.raises(capture.CaptureError):
        capture.trial_decisions(waves, VDD, values, changes, SWITCH, {40: 0})


def test_bracketed():
    history = np.array([[True, False, True], [False, False, True], [True, True, False]])
    capture.bracketed(history)
    with pytest.raises(capture.CaptureError):
        capture.bracketed(np.array([[True, False, True], [True, False, False]]))
    with pytest.raises(capture.CaptureError):
        capture.bracketed(np.array([[False, True], [False, False]]))


# decks

def test_capture_deck_loads_and_wires():
    source = capture.source_lines(2e-9, VDD, "/run/capture.vvp")
    deck = capture.deck_text("header.spice", "cells.spice", 2, source, 0.37, 10e-9, 2e-12)
    lines = deck.splitlines()
    assert ".param wire=2" in lines
    assert sum(line.endswith("sub_adc") for line in lines) == 2
    assert sum(line.startswith("Nlogic_") and line.endswith("nfin=2") for line in lines) == 2 * 31
    assert any(line.startswith("cclk_adc clk_adc 0 {c_wire_comparator_out}") for line in lines)
    assert ".ic v(xclk.duty_ctl)=0.370000" in lines
    # 30 comparators of six trim bits at the balance code, 27 = 0b011011
    assert capture.TRIM_CODE == 27
    trims = [line.split() for line in lines if line.startswith("rt")]
    assert len(trims) == 180
    assert sum(words[2] == "avdd" for words in trims) == 30 * 4
    assert "rin_eqp eqp_src eqp 300" in lines and "rin_eqn eqn_src eqn 300" in lines
    # the bench clocks set no breakpoints
    assert sum(line.startswith("bck") for line in lines) == 4
    assert not any(line.startswith(("vckip", "vckin", "vckqp", "vckqn")) for line in lines)


def test_source_reads_its_code_in_lsbs():
    # every bit high is -1 in two's complement, one LSB below -150 mV
    source = capture.source_lines(2e-9, VDD, "/run/capture.vvp")
    line = next(line for line in source if line.startswith("beqp"))
    expression = line.split("v=", 1)[1].replace("v(code12)", "1").replace("{", "").replace("}", "")
    expression = re.sub(r"v\(code\d+\)", "1", expression)
    assert eval(expression) == pytest.approx(capture.COMMON_MODE + (-0.150 - 0.000125) / 2, abs=1e-9)
    zero = re.sub(r"v\(code\d+\)", "0", line.split("v=", 1)[1])
    assert eval(zero) == pytest.approx(capture.COMMON_MODE - 0.075, abs=1e-9)
    negative = next(line for line in source if line.startswith("beqn")).split("v=", 1)[1]
    assert eval(re.sub(r"v\(code\d+\)", "0", negative)) == pytest.approx(capture.COMMON_MODE + 0.075, abs=1e-9)
    # the sample clock crosses half the supply at the instant asked for
    clock = next(line for line in source if line.startswith("vsmp")).split("(")[1].split()
    assert float(clock[2]) + float(clock[3]) / 2 == pytest.approx(2e-9, abs=1e-15)


def run_sources(tmp_path, lines, vectors, stop=1.6e-9):
    deck = tmp_path / "sources.sp"
    deck.write_text("\n".join(["behavioural clocks", f".param vdd={VDD}", *lines,
                               f".tran 0.5p {stop:g} 0 0.5p", ".control", "run",
                               "wrdata sources.txt " + " ".join(f"v({name})" for name in vectors),
                               ".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    data = np.loadtxt(tmp_path / "sources.txt", ndmin=2)
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(vectors)}


def test_quadrature_lines_repeat_the_bench_clocks(tmp_path):
    original = capture.clocks.quadrature_source_lines()
    behavioural = capture.quadrature_lines()
    assert sum(line.startswith("bck") for line in behavioural) == 4
    renamed = [re.sub(r"^(\S+) (\S+)_src", r"\1_pwl \2_pwl", line) for line in original
               if line.startswith("v")]
    loads = [f"r{node} {node} 0 1k" for node in ("ckip_src", "ckin_src", "ckqp_src", "ckqn_src",
                                                   "ckip_pwl", "ckin_pwl", "ckqp_pwl", "ckqn_pwl")]
    nodes = ["ckip", "ckin", "ckqp", "ckqn"]
    lines = [line for line in behavioural if line.startswith("b")] + renamed + loads
    vectors = [f"{node}_src" for node in nodes] + [f"{node}_pwl" for node in nodes]
    time, waves = run_sources(tmp_path, lines, vectors)
    for node in nodes:
        assert np.max(np.abs(waves[f"{node}_src"] - waves[f"{node}_pwl"])) < 1e-6
    # I rises once a period after its first edge, Q a quarter period later
    middle = capture.clocks.COMMON_MODE_RATIO * VDD
    rising = capture.clocks.edge_times(time, waves["ckip_src"] - waves["ckin_src"], 0.0)
    assert np.allclose(rising[1:], PERIOD + PERIOD * np.arange(1, len(rising)), rtol=0, atol=0.05 * PS)
    quadrature = capture.clocks.edge_times(time, waves["ckqp_src"] - waves["ckqn_src"], 0.0)
    assert np.allclose(quadrature[1:], rising[1:len(quadrature)] + PERIOD / 4, rtol=0, atol=0.05 * PS)
    assert waves["ckip_src"][0] == pytest.approx(middle, abs=1e-9)


def test_quadrature_lines_garbled_fail(monkeypatch):
    monkeypatch.setattr(capture.clocks, "quadrature_source_lines",
                        lambda: ["vckip ckip_src 0 pwl(0 0.6 1e-10) r=5e-11"])
    with pytest.raises(capture.CaptureError):
        capture.quadrature_lines()
    monkeypatch.setattr(capture.clocks, "quadrature_source_lines",
                        lambda: ["vckip ckip_src 0 pwl(0 0.6 1e-10 0.7) r=2e-10"])
    with pytest.raises(capture.CaptureError):
        capture.quadrature_lines()
    monkeypatch.setattr(capture.clocks, "quadrature_source_lines",
                        lambda: ["vckip ckip_src 0 pwl(0 0.6 1e-10 0.7)"])
    with pytest.raises(capture.CaptureError):
        capture.quadrature_lines()


def test_check_source_known_answer():
    time = np.arange(0, 1.2e-9, 0.5 * PS)
    changes = np.array([300, 550, 800]) * PS
    values = [-0.15, 0.01, 0.0102, -0.02]
    points = [(0, values[0])]
    for change, before, after in zip(changes, values[:-1], values[1:]):
        points += [(change - 7.5 * PS, before), (change + 7.5 * PS, after)]
    source = ramp(time, points)
    waves = {"time": time, "eqp_src": 0.12 + source / 2, "eqn_src": 0.12 - source / 2}
    capture.check_source(waves, values, changes)
    with pytest.raises(capture.CaptureError):
        capture.check_source(waves, [2 * value for value in values], changes)
    with pytest.raises(capture.CaptureError):
        capture.check_source(waves, values, changes + 4 * PS)
    flipped = {"time": time, "eqp_src": waves["eqn_src"], "eqn_src": waves["eqp_src"]}
    with pytest.raises(capture.CaptureError):
        capture.check_source(flipped, values, changes)


def test_sub_adc_line_fails_on_an_unknown_port():
    with pytest.raises(capture.CaptureError):
        capture.sub_adc_line("a", "b", ["inp", "inn", "spare"])


# the deck's in-run search

SHIFTS = [-240, -120, -5, 40, 150, 60, 4, -4, 128, 40, 60, -30, 1, -1, 240]
STARTS = [-900 + 130 * k for k in range(15)]


@pytest.fixture(scope="module")
def search_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capture_search")
    vvp = folder / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "capture_search_tb", "-o", str(vvp),
                            str(CASES / "capture_search_tb.sv"), str(capture.SEARCH_SOURCE)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "tb.search"


def edge_changes(edges):
    return np.array([when for when, _, _ in edges]) + capture.sample_lead() - capture.trim.BRIDGE_DELAY


def test_search_finds_known_thresholds(search_log):
    edges, found = capture.read_search_log(search_log)
    decisions = capture.check_search(edges, found, STARTS, edge_changes(edges))
    thresholds = np.array(STARTS) + np.array(SHIFTS)
    # a comparator decides one only above its threshold, so the search ends within its last step
    assert np.all(np.array(found) - thresholds >= -4) and np.all(np.array(found) - thresholds <= 4)
    capture.bracketed(np.reshape(decisions, (len(capture.SEARCH_STEPS), 15)))
    # the capture sequence: a start at -150 mV, 2 mV either side of each threshold, then full scale
    levels = [level for _, _, level in edges]
    assert levels[capture.TRIALS] == -1200
    assert levels[capture.TRIALS + 1:capture.TRIALS + 3] == [found[0] + 16, found[0] - 16]
    assert levels[-4:] == [1200, -1200, 1200, -1200]
    values, _, _ = capture.input_sequence(capture.LSB * np.array(found))
    assert np.allclose(capture.LSB * np.array(levels[capture.TRIALS:]), values)


def test_search_log_that_disagrees_fails(search_log, tmp_path):
    edges, found = capture.read_search_log(search_log)
    changes = edge_changes(edges)
    with pytest.raises(capture.CaptureError):
        capture.check_search(edges, found, [start + 4 for start in STARTS], changes)
    with pytest.raises(capture.CaptureError):
        capture.check_search(edges, found, STARTS, changes + 10 * PS)
    flipped = list(edges)
    when, decided, level = flipped[20]
    flipped[20] = (when, [not bit for bit in decided], level)
    with pytest.raises(capture.CaptureError):
        capture.check_search(flipped, found, STARTS, changes)
    # a comparator that never changes its mind lies off the search's reach
    history = np.reshape(capture.check_search(edges, found, STARTS, changes), (6, 15))
    history[:, 3] = True
    with pytest.raises(capture.CaptureError):
        capture.bracketed(history)


@pytest.mark.parametrize("edit", ["drop", "garble", "extra_centres", "bits"])
def test_read_search_log_garbled_fails(search_log, tmp_path, edit):
    lines = search_log.read_text().splitlines()
    if edit == "drop":
        lines = lines[:-1]
    elif edit == "garble":
        lines[5] = lines[5].replace("E ", "E x")
    elif edit == "extra_centres":
        lines.append(next(line for line in lines if line.startswith("C")))
    else:
        lines[7] = lines[7].replace(" ", " 2", 2)
    broken = tmp_path / "broken.search"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(capture.CaptureError):
        capture.read_search_log(broken)
    with pytest.raises(capture.CaptureError):
        capture.read_search_log(tmp_path / "missing.search")
