import math
import pathlib

import numpy as np
import pytest

from geoflash import model, phase_scan

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
UI = phase_scan.UI
CODE_STEP = phase_scan.PERIOD / phase_scan.CODES


def tt_params():
    return model.read_params(CASES / "model_tt.params")


def parabola(codes, top, height=0.140, curve=0.0001):
    return height - curve * (np.asarray(codes, dtype=float) - top) ** 2


# widest eye

@pytest.mark.parametrize("top", [21.3, 25.0, 27.0, 29.6, 32.9])
def test_widest_finds_the_top_of_a_parabola_on_either_side(top):
    codes = [19, 23, 27, 31, 35]
    assert phase_scan.widest(codes, parabola(codes, top)) == pytest.approx(top, abs=1e-6)


def test_widest_uses_the_five_codes_about_the_widest_of_a_longer_scan():
    codes = np.arange(7, 48, 4)
    eyes = parabola(codes, 38.5)
    # a code far from the top that does not fit the parabola is left out of the fit
    eyes[0] += 0.05 - eyes[0]
    assert phase_scan.widest(codes, eyes) == pytest.approx(38.5, abs=1e-6)


def test_widest_is_not_thrown_by_a_millivolt_at_one_code():
    codes = [19, 23, 27, 31, 35]
    for index in range(5):
        for error in (-0.001, 0.001):
            eyes = parabola(codes, 28.0, curve=0.00012)
            eyes[index] += error
            assert abs(phase_scan.widest(codes, eyes) - 28.0) < 1.5


@pytest.mark.parametrize("eyes", [
    [0.14, 0.13, 0.12, 0.11, 0.10],       # widest at the first code
    [0.10, 0.11, 0.12, 0.13, 0.14],       # widest at the last code
    [0.12, 0.11, 0.125, 0.11, 0.12],      # a valley, no top
])
def test_widest_refuses_a_scan_without_a_top(eyes):
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.widest([19, 23, 27, 31, 35], eyes)


@pytest.mark.parametrize("codes, eyes", [
    ([19, 23, 27, 31], [0.1, 0.12, 0.12, 0.1]),
    ([19, 23, 27, 31, 35], [0.1, 0.12, math.nan, 0.12, 0.1]),
    ([19, 27, 23, 31, 35], [0.1, 0.12, 0.13, 0.12, 0.1]),
    ([19, 23, 27, 31, 35], [0.1, 0.12, 0.13, 0.12]),
])
def test_widest_refuses_garbled_input(codes, eyes):
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.widest(codes, eyes)


# eyes of one code

def held(sides, base, main, pre, post):
    """Held values of one code for sides (alternating), pulses main on cursor 1 and 4."""
    values = np.array([base[side] for side in sides], dtype=float)
    cursor = values[phase_scan.BASELINE:]
    cursor_sides = sides[phase_scan.BASELINE:]
    first, second = cursor_sides[1], cursor_sides[4]
    cursor[1] += main[first]
    cursor[3] += pre[first]
    cursor[5] += post[first]
    cursor[4] += main[second]
    cursor[0] += pre[second]
    cursor[2] += post[second]
    return values


@pytest.mark.parametrize("sides", [[0, 1] * 4, [1, 0] * 4])
def test_pulse_eyes_subtract_both_neighbours_against_each_sides_own_baseline(sides):
    base = {0: -0.090, 1: -0.070}
    main = {0: 0.156, 1: 0.150}
    pre = {0: 0.005, 1: -0.004}
    post = {0: -0.006, 1: 0.002}
    values = held(np.array(sides), base, main, pre, post)
    eye_a, eye_b = phase_scan.pulse_eyes(values, sides)
    assert eye_a == pytest.approx(0.156 - 0.005 - 0.006)
    assert eye_b == pytest.approx(0.150 - 0.004 - 0.002)


def test_pulse_eyes_refuse_garbled_values():
    good = np.linspace(-0.09, 0.07, 8)
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.pulse_eyes(good[:7], [0, 1] * 3 + [0])
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.pulse_eyes(np.where(np.arange(8) == 3, np.nan, good), [0, 1] * 4)
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.pulse_eyes(good, [0, 1, 1, 0, 1, 0, 1, 0])
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.pulse_eyes(good, [0, 2] * 4)


# plan and model

def test_scan_codes_centre_on_the_code_and_refuse_others():
    assert phase_scan.scan_codes(27) == [19, 23, 27, 31, 35]
    assert phase_scan.scan_codes(2) == [-6, -2, 2, 6, 10]
    for code in (-1, 128, 27.0, True):
        with pytest.raises(phase_scan.PhaseScanError):
            phase_scan.scan_codes(code)


def test_codes_below_zero_take_the_apertures_of_the_codes_one_period_up():
    params = tt_params()
    below = phase_scan.apertures(params, -6, 3e-9, 4)
    wrapped = phase_scan.apertures(params, 122, 3e-9, 4)
    assert [side for _, side in below] == [side for _, side in wrapped]
    assert np.allclose([time for time, _ in below], [time for time, _ in wrapped], rtol=0, atol=1e-18)
    below = phase_scan.apertures(params, -2, 3e-9, 2)[0][0]
    above = phase_scan.apertures(params, 2, 3e-9, 2)[0][0]
    assert (above - below) % UI == pytest.approx(4 * CODE_STEP, abs=2e-12)


def test_plan_holds_each_code_after_it_settles_and_lands_the_pulses_on_their_samples():
    params = tt_params()
    codes = phase_scan.scan_codes(27)
    scan = phase_scan.plan(params, codes)
    assert scan["bits"].sum() == 2 * len(codes) + 2
    for index, (times, sides) in enumerate(zip(scan["instants"], scan["sides"])):
        assert np.all(np.diff(times) > 0.9 * UI) and np.all(np.diff(times) < 1.1 * UI)
        assert np.all(sides[1:] != sides[:-1])
        cursor = times[phase_scan.BASELINE]
        if index:
            change = scan["changes"][index]
            assert cursor - change == pytest.approx(phase_scan.CODE_SETTLE)
            # every code starts 9 UI after the one before, so each carries the same tails
            assert cursor - scan["instants"][index - 1][phase_scan.BASELINE] == pytest.approx(
                9 * UI, abs=UI / 4)
            assert change - scan["instants"][index - 1][-1] >= phase_scan.CODE_GAP - 1e-15
            assert times[0] > scan["instants"][index - 1][-1] + phase_scan.CODE_GAP
        # each pulse peaks within half a UI of its main sample
        for offset, launch in zip(phase_scan.PULSE_OFFSETS, scan["launches"][index]):
            since = times[phase_scan.BASELINE + offset] - phase_scan.TX_START - launch * UI
            assert abs(since - scan["peak"]) <= UI / 2
    assert scan["stop"] > scan["instants"][-1][-1] + phase_scan.READ_DELAY


def model_top(params, code=27):
    codes = phase_scan.scan_codes(code)
    scan = phase_scan.plan(params, codes)
    eyes = phase_scan.scan_eyes(scan, [phase_scan.model_values(params, scan["bits"], times)
                                       for times in scan["instants"]])
    return phase_scan.widest(codes, eyes), eyes


def test_model_top_follows_its_pulse():
    # a pulse 8 ps later needs apertures 8 ps later, about 4.1 codes higher, and one 8 ps
    # earlier 4.1 codes lower. The eye falls faster on its early side, which pushes a top
    # found left of the middle up to 0.6 codes farther out
    params = tt_params()
    top, eyes = model_top(params)
    assert 26 < top < 30
    assert np.all((eyes > 0.10) & (eyes < 0.16))
    for shift in (8e-12, -8e-12):
        moved, _ = model_top(dict(params, pulse_tau=params["pulse_tau"] + shift))
        assert moved - top == pytest.approx(shift / CODE_STEP, abs=0.75)


# transistor held values

def track_hold(instants, values, offset, level=0.35, stop=None):
    """Gate and hold waves of a track-and-hold that opens `offset` after each instant and holds
    the given value for a UI."""
    stop = stop or instants[-1] + 4 * UI
    time = np.arange(0.0, stop, 1e-12)
    gate = np.full(time.size, 2 * level)
    hold = np.zeros(time.size)
    for instant, value in zip(instants, values):
        opening = instant + offset
        falling = (time >= opening - 5e-12) & (time < opening + 5e-12)
        gate[falling] = level - (time[falling] - opening) / 10e-12 * 2 * level
        holding = (time >= opening + 5e-12) & (time < opening + UI)
        gate[holding] = 0.0
        hold[(time >= opening) & (time < opening + UI)] = value
    return time, gate, hold


def test_held_values_read_each_opening_and_its_time():
    instants = 1e-9 + np.arange(4) * 250e-12
    values = np.array([0.01, -0.02, 0.03, -0.04])
    time, gate, hold = track_hold(instants, values, 6e-12)
    read, offsets = phase_scan.held_values(time, gate, hold, instants, 0.35)
    assert np.allclose(read, values)
    assert np.allclose(offsets, 6e-12, atol=0.2e-12)


def test_held_values_refuse_a_missing_opening_or_a_gate_that_is_not_holding():
    instants = 1e-9 + np.arange(4) * 250e-12
    time, gate, hold = track_hold(instants, np.zeros(4), 40e-12)
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.held_values(time, gate, hold, instants, 0.35)
    time, gate, hold = track_hold(instants, np.zeros(4), 0.0)
    gate[(time > instants[2] + 30e-12) & (time < instants[2] + 90e-12)] = 0.7
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.held_values(time, gate, hold, instants, 0.35)
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.held_values(time, np.zeros(time.size), hold, instants, 0.35)


@pytest.mark.parametrize("late_ps", [-6.0, 8.0])
def test_late_transistor_apertures_move_the_widest_code_down(late_ps):
    # switches that open later than the model's apertures hold later phases, so their eye tops
    # out at a lower code, by the delay over 1.95 ps a code
    params = tt_params()
    codes = phase_scan.scan_codes(27)
    scan = phase_scan.plan(params, codes)
    late = late_ps * 1e-12
    waves = {}
    for side in (0, 1):
        times = np.concatenate([t[s == side] for t, s in zip(scan["instants"], scan["sides"])])
        values = phase_scan.model_values(params, scan["bits"], times + late)
        waves[side] = track_hold(times, values, late, stop=scan["stop"])
    time = waves[0][0]
    gates = (waves[0][1], waves[1][1])
    holds = (waves[0][2], waves[1][2])
    values, openings = zip(*[phase_scan.transistor_values(time, gates, holds, t, s, 0.35)
                             for t, s in zip(scan["instants"], scan["sides"])])
    assert np.allclose(openings, late, atol=0.2e-12)
    lane_top = phase_scan.widest(codes, phase_scan.scan_eyes(scan, values))
    top, _ = model_top(params)
    assert lane_top - top == pytest.approx(-late / CODE_STEP, abs=0.75)


# waves file

def test_read_waves_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.read_waves(tmp_path / "waves.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("0 1 0 2\n1e-12 x 1e-12 3\n")
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.read_waves(path)
    rows = "\n".join(" ".join(f"{k * 1e-12:g} 0.1" for _ in range(3)) for k in range(20))
    path.write_text(rows + "\n")
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.read_waves(path)
    rows = "\n".join(" ".join(f"{k * 1e-12:g} 0.1" for _ in range(4)) for k in range(20))
    path.write_text(rows + "\n")
    time, columns = phase_scan.read_waves(path)
    assert time.size == 20 and len(columns) == 4


# deck

def cells_text():
    names = ("rx_termination", "ctle", "bias", "track_hold", "ref_ladder", "comparator",
             "phase_interp", "clock_driver")
    return "\n".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in names)


def test_deck_holds_the_real_front_end_clock_path_and_loads():
    params = tt_params()
    scan = phase_scan.plan(params, phase_scan.scan_codes(27))
    text = phase_scan.deck_text("header.spice", "cells.spice", 1.0, scan, cells_text())
    lines = text.splitlines()
    assert lines[0].startswith("phase scan")
    for needed in ("xchannel txp txn chp chn channel", "cacp chp ballp 10n",
                   "xpackage ballp balln package", "xterm ballp balln vcm avdd 0 rx_termination",
                   "xctle ballp balln eqp eqn ibias_ctle en avdd 0 ctle",
                   "+ pip pin ibias_pi avdd 0 phase_interp",
                   "xclk pip pin en_a en_b ck_a ckb_a ck_b ckb_b clk_adc avdd 0 clock_driver",
                   "xcs_a ckb_a avdd 0 comparator_clock_stage",
                   "xcs_b ckb_b avdd 0 comparator_clock_stage",
                   "rckip ckip_src ckip 50", "rpi_sign0 pi_sign0_src pi_sign0 1k",
                   f"echo {phase_scan.MARKER}"):
        assert needed in lines, needed
    # both track-and-holds, cross-locked, loaded by wires and 15 comparator inputs
    th_a = next(line for line in lines if line.startswith("xth_a "))
    th_b = next(line for line in lines if line.startswith("xth_b "))
    assert th_a.split()[1:7] == ["eqp", "eqn", "hold_ap", "hold_an", "ck_a", "ckb_a"]
    assert th_a.split()[-5:-1] == ["gate_a", "gate_b", "avdd", "0"]
    assert th_b.split()[-5:-1] == ["gate_b", "gate_a", "avdd", "0"]
    for node in ("hold_ap", "hold_an", "hold_bp", "hold_bn"):
        assert f"cc_{node} {node} 0 {{6f*cspread}}" in lines
        assert f"cw_{node} {node} 0 {{c_wire_hold}}" in lines
    # the lane's mismatch of the CTLE and both switches
    alters = [line for line in lines if line.startswith("alter ")]
    assert len(alters) == 6
    assert {line.split(".")[1] for line in alters} == {"xctle", "xth_a", "xth_b"}
    # no ideal switch, controlled source or delay between the blocks
    netlist = lines[:lines.index(".control")]
    assert not [line for line in netlist if line[:1].lower() in ("s", "w", "e", "g", "f", "h", "b", "t")]
    assert any(line.startswith(".tran 1p") for line in lines)


def test_deck_steps_the_code_at_the_planned_changes():
    params = tt_params()
    scan = phase_scan.plan(params, phase_scan.scan_codes(27))
    lines = phase_scan.code_source_lines(scan["codes"], scan["changes"])
    source = {line.split()[0]: line for line in lines if line.startswith("v")}
    # 27 to 31 moves cells 27 to 30 onto phase b, and 31 to 35 enters quadrant 1, which turns
    # phase a to -i and moves cell 31 alone
    assert f"{scan['changes'][4]:.6e} {{1*vdd}}" in source["vpi_sign0"]
    assert source["vpi_sign0"].count("{1*vdd}") == 1
    assert f"{scan['changes'][4]:.6e} {{0*vdd}}" in source["vpi_signb0"]
    assert "{1*vdd}" not in source["vpi_sign1"]
    assert f"{scan['changes'][3]:.6e} {{1*vdd}}" in source["vpi_sel27"]
    assert source["vpi_sel27"].count("{1*vdd}") == 1
    assert f"{scan['changes'][4]:.6e} {{1*vdd}}" in source["vpi_sel31"]
    assert source["vpi_sel31"].count("{1*vdd}") == 1
    assert source["vpi_sel18"].startswith("vpi_sel18 pi_sel18_src 0 pwl(0 {1*vdd}")
    assert "{0*vdd}" not in source["vpi_sel18"]
    assert source["vpi_selb18"].startswith("vpi_selb18 pi_selb18_src 0 pwl(0 {0*vdd}")


# run and command

def test_run_refuses_garbled_parameters_before_it_simulates(tmp_path):
    params = dict(tt_params())
    del params["delay_b"]
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.run(tmp_path, "header.spice", "cells.spice", 0.7, 1.0, params, 27)
    params = dict(tt_params(), pulse_h=np.full(tt_params()["pulse_h"].size, np.nan))
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.run(tmp_path, "header.spice", "cells.spice", 0.7, 1.0, params, 27)
    assert not (tmp_path / "phase_scan.sp").exists()


def test_command_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert phase_scan.main([str(CASES / "model_tt.params"), "27", "--out", str(tmp_path)]) == 1
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    garbled = tmp_path / "garbled.params"
    garbled.write_text("# garbled\ncorner tt\nui 1 x\n")
    assert phase_scan.main([str(garbled), "27", "--out", str(tmp_path)]) == 1
    assert phase_scan.main([str(tmp_path / "missing.params"), "27", "--out", str(tmp_path)]) == 1
    assert "phase scan failed" in capsys.readouterr().err


def test_report_prints_one_figure_a_line():
    result = {"codes": [19, 23, 27], "eyes_lane": np.array([0.1, 0.12, 0.11]),
              "eyes_model": np.array([0.1, 0.13, 0.1]), "openings": np.array([1e-13, 0, -2e-13]),
              "widest_lane": 24.5, "widest_model": 23.25, "distance": 1.25, "cpu_s": 101.0}
    lines = phase_scan.report_lines(result)
    assert "code_scan_distance = 1.25" in lines
    assert "code_scan_eye_lane_mv_1 = 120.00" in lines
    assert all(len(line.split(" = ")) == 2 and " " not in line.split(" = ")[1] for line in lines)


def test_centre_finds_the_model_top_from_either_side():
    # the widest eye of a scan of every code, not the parabola of model_top, whose five codes
    # four apart land up to 1.4 codes away on a top as flat as this one (27 and 28 within 0.01 mV)
    params = tt_params()
    codes = list(range(19, 36))
    scan = phase_scan.plan(params, codes)
    eyes = phase_scan.scan_eyes(scan, [phase_scan.model_values(params, scan["bits"], times)
                                       for times in scan["instants"]])
    found = phase_scan.centre(params, 27)
    assert found == codes[int(np.argmax(eyes))]
    assert phase_scan.centre(params, found - 6) == found
    assert phase_scan.centre(params, found + 6) == found


def test_centre_refuses_a_top_beyond_its_reach():
    params = tt_params()
    found = phase_scan.centre(params, 27)
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.centre(params, found - 10, reach=4)
    with pytest.raises(phase_scan.PhaseScanError):
        phase_scan.centre(params, found + 10, reach=4)
