import importlib.util
import math
import os
import pathlib
import re
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from geoflash import wires

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
VDD = 0.7
TAP = VDD / 6

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)
ERROR = re.compile(r"^\s*(pp)?error\b", re.IGNORECASE)
MARKER = re.compile(r"^\s*echo\s+(.*complete)\s*$")


class DeckFailed(RuntimeError):
    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = figures or {}


def committed_deck(bench):
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()

    # signoff drops the deck's own cells and includes, so the stand-ins take their place
    body, inside = [], False
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        if not inside and word not in (".include", ".lib"):
            body.append(line)
        if word == ".ends":
            inside = False
    markers = [MARKER.match(line).group(1) for line in body if MARKER.match(line)]
    if not markers:
        raise DeckFailed(f"{bench} echoes no completion marker")
    return lines[0], body, markers[-1]


def run_deck(folder, bench, cells, figures, **params):
    title, body, marker = committed_deck(bench)
    header = [
        title,
        f".include {MODELS}/ngspice/7nm_TT.pm",
        ".temp 25",
        f".param vdd={VDD} rspread=1 cspread=1",
        *(f".param {name}={value}" for name, value in params.items()),
        f".include {CASES / cells}",
    ]
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {MODELS}/osdi/bsimcmg.osdi\n")
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join(header + body) + "\n")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / f"{bench}.log").write_text(log)

    lines = log.splitlines()
    values = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if result.returncode != 0 or marker not in lines:
        raise DeckFailed(f"{bench} did not complete (exit {result.returncode})", values)
    errors = [line for line in lines if ERROR.match(line)]
    if errors:
        raise DeckFailed(f"{bench}: {errors[0].strip()}", values)
    missing = [name for name in figures if name not in values]
    if missing:
        raise DeckFailed(f"{bench} printed no {', '.join(missing)}", values)
    return values


def test_run_deck_rejects_missing_figure(tmp_path):
    with pytest.raises(DeckFailed, match="printed no"):
        run_deck(tmp_path, "input", "deck_input_termination.sp", ["return_loss_db", "absent_db"],
                 termination=50, pad="130f")


# return loss at the ball

def return_loss(side, pad, package=110e-15, frequency=4e9):
    impedance = 2 * side / (1 + 2j * math.pi * frequency * side * (pad + package))
    return -20 * math.log10(abs((impedance - 100) / (impedance + 100)))


def test_input_return_loss(tmp_path):
    figures = {}
    for side, pad in [(50, 130e-15), (100, 130e-15), (50, 260e-15)]:
        folder = tmp_path / f"{side}_{pad * 1e15:g}"
        folder.mkdir()
        figures[side, pad] = run_deck(folder, "input", "deck_input_termination.sp", ["return_loss_db"],
                                      termination=side, pad=f"{pad * 1e15:g}f")["return_loss_db"]
        assert figures[side, pad] == pytest.approx(return_loss(side, pad), abs=0.02)

    matched = figures[50, 130e-15]
    assert figures[100, 130e-15] < matched - 6
    assert figures[50, 260e-15] < matched - 3


def test_input_fails_without_termination_ground(tmp_path):
    with pytest.raises(DeckFailed) as failure:
        run_deck(tmp_path, "input", "deck_input_no_ground.sp", ["return_loss_db"],
                 termination=50, pad="130f")
    assert "return_loss_db" not in failure.value.figures


# equaliser small-signal response

def shelf_response(wire, frequency):
    s = 2j * np.pi * frequency
    load = 50e-15 + 8e-15 * wire + 2 * 2e-15
    divider = 1e3 * (1 + s * 2e3 * 100e-15) / (3e3 + s * 2e3 * 1e3 * 100e-15)
    gain = np.abs(divider * 5e-3 * 200 / (1 + s * 200 * load))
    pole = 1 / (2 * np.pi * 200 * load) / 1e9
    return gain, pole


def test_ctle_ac_shelf(tmp_path):
    figures = run_deck(tmp_path, "ctle_ac", "deck_ctle_ac_shelf.sp",
                       ["dc_gain_db", "peaking_db_wire1", "peaking_db_wire2",
                        "pole_ghz_wire1", "pole_ghz_wire2"])

    # the deck's own grid, 100 points a decade from 10 MHz to 40 GHz
    frequency = 10 ** (7 + np.arange(0, 362) / 100)
    frequency = frequency[frequency <= 40e9 * (1 + 1e-9)]
    for wire in (1, 2):
        gain, pole = shelf_response(wire, frequency)
        if wire == 1:
            assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(gain[0]), abs=0.01)
        peaking = 20 * np.log10(gain.max() / gain[0])
        assert figures[f"peaking_db_wire{wire}"] == pytest.approx(peaking, abs=0.01)
        assert figures[f"pole_ghz_wire{wire}"] == pytest.approx(pole, rel=0.005)
    assert figures["dc_gain_db"] == pytest.approx(-20 * math.log10(3), abs=0.01)
    assert figures["pole_ghz_wire2"] < figures["pole_ghz_wire1"]


def test_ctle_ac_pole_beyond_sweep_is_flagged(tmp_path):
    figures = run_deck(tmp_path, "ctle_ac", "deck_ctle_ac_flat.sp",
                       ["pole_ghz_wire1", "pole_ghz_wire2"])
    assert figures["pole_ghz_wire1"] == -1
    assert figures["pole_ghz_wire2"] == -1


# equaliser headroom

def sweep_points():
    levels = TAP + np.arange(-152, 153, 2) * 1e-3
    steps = TAP + np.arange(-152, 153, 8) * 1e-3
    sweeps = [(level, TAP) for level in levels] + [(TAP, level) for level in levels]
    longrun = [(level, 2 * TAP - level) for level in steps]
    return sweeps, longrun


def headroom(nodes):
    sweeps, longrun = sweep_points()

    def worst(points):
        tail, pair = [], []
        for inp, inn in points:
            sp, sn, outp, outn = nodes(inp, inn)
            tail.append(min(VDD - sp, VDD - sn))
            pair.append(min(sp - outn, sn - outp))
        return 1000 * min(tail), 1000 * min(pair)

    tail_run, pair_run = worst(longrun)
    tail_all, pair_all = worst(sweeps + longrun)
    return tail_all, pair_all, tail_run, pair_run


def common_nodes(inp, inn):
    return (VDD + inp + inn) / 3, (2 * VDD + 2 * inp + inn) / 5, inn / 4, inp / 2


def mirror_nodes(inp, inn):
    return (2 * VDD + inp + 2 * inn) / 5, (VDD + inp + inn) / 3, (inp + inn) / 2, inp / 4


@pytest.mark.parametrize("cells, nodes", [
    ("deck_ctle_dc_common.sp", common_nodes),
    ("deck_ctle_dc_mirror.sp", mirror_nodes),
])
def test_ctle_dc_headroom(tmp_path, cells, nodes):
    # the common case takes its tail from sn in the inp sweep and its pair from sp in the long run,
    # the mirror case its tail from sp in the inn sweep and its pair from sn in the sweeps
    figures = run_deck(tmp_path, "ctle_dc", cells,
                       ["tail_vsd_min_mv", "pair_vsd_min_mv", "tail_vsd_longrun_mv",
                        "pair_vsd_longrun_mv", "pad_sweep_mv"])
    tail, pair, tail_run, pair_run = headroom(nodes)

    # the sweep can stop one step short of its end through rounding, which this tap does not
    assert figures["pad_sweep_mv"] == pytest.approx(304, abs=0.05)
    assert figures["tail_vsd_min_mv"] == pytest.approx(tail, abs=0.05)
    assert figures["pair_vsd_min_mv"] == pytest.approx(pair, abs=0.05)
    assert figures["tail_vsd_longrun_mv"] == pytest.approx(tail_run, abs=0.05)
    assert figures["pair_vsd_longrun_mv"] == pytest.approx(pair_run, abs=0.05)


def test_ctle_dc_fails_without_tail_node(tmp_path):
    with pytest.raises(DeckFailed) as failure:
        run_deck(tmp_path, "ctle_dc", "deck_ctle_dc_nosn.sp", ["tail_vsd_min_mv", "pair_vsd_min_mv"])
    assert "tail_vsd_min_mv" not in failure.value.figures
    assert "pair_vsd_min_mv" not in failure.value.figures


# equaliser long-run step

def step_response(gain, zero, poles, time):
    response = np.ones_like(time)
    for k, pole in enumerate(poles):
        others = np.prod([1 - other / pole for j, other in enumerate(poles) if j != k])
        response -= (1 - zero / pole) / others * np.exp(-time / pole)
    return gain * response


def longrun_step(shelf, load):
    # each pad sees 25 ohm into 110 fF and is loaded by the 25k divider
    pad = 25000 / 25025
    zero, shelf_pole = 20e3 * shelf, 4e3 * shelf
    # the output wire at the signed-off setting, and 4 fF of sampler inputs
    poles = [194e-12, 25 * 110e-15, 200 * (load + 8e-15 * wires.WIRE + 4e-15)]
    if shelf:
        poles.append(shelf_pole)
    time = np.arange(0, 2900e-12, 0.1e-12)
    out = pad * (-0.15 + 0.6 * step_response(0.5, zero, poles, time))
    return 300 * pad, 1000 * abs(out[-1]), 1000 * np.abs(out).max()


@pytest.mark.parametrize("shelf, transconductance, load", [
    (0, 12.5e-3, 488e-15),
    (20e-15, 12.5e-3, 0),
    (20e-15, -12.5e-3, 0),
])
def test_ctle_step(tmp_path, shelf, transconductance, load):
    figures = run_deck(tmp_path, "ctle_step", "deck_ctle_step_shelf.sp",
                       ["longrun_pad_mv", "longrun_out_mv", "peak_out_mv"],
                       shelf=shelf, transconductance=transconductance, load=load)
    pad, longrun, peak = longrun_step(shelf, load)
    assert figures["longrun_pad_mv"] == pytest.approx(pad, rel=0.002)
    assert figures["longrun_out_mv"] == pytest.approx(longrun, rel=0.002)
    assert figures["peak_out_mv"] == pytest.approx(peak, rel=0.01)
    if shelf:
        assert figures["peak_out_mv"] > 1.5 * figures["longrun_out_mv"]


def test_ctle_step_fails_without_outn(tmp_path):
    with pytest.raises(DeckFailed) as failure:
        run_deck(tmp_path, "ctle_step", "deck_ctle_step_no_outn.sp", ["longrun_out_mv"],
                 shelf=0, transconductance=12.5e-3, load=0)
    assert "longrun_out_mv" not in failure.value.figures


# track-and-hold

def ramp_crossing(start, tau, level, rising, edge=20e-12):
    # a full-swing ramp through the clock driver's RC
    slope = VDD / edge
    target = level if rising else VDD - level
    return start + brentq(lambda t: slope * (t - tau * (1 - math.exp(-t / tau))) - target, 0, edge)


def dominant_tau(switch, sample, source=300, wire=16e-15):
    conductance = np.array([[1 / source + 1 / switch, -1 / switch], [-1 / switch, 1 / switch]])
    rates = np.linalg.eigvals(np.diag([1 / wire, 1 / sample]) @ conductance)
    return 1 / rates.real.min()


HOLDS = ("hold3", "hold4", "hold5", "hold6", "hold8", "final")
# the clock wire and the comparator clock inputs, 15 fF each
RAIL = 100 * 30e-15


def switch_params(switch=200, sample="20f", threshold=VDD / 2, errors=(0, 0, 0, 0, 0, 0),
                  calr="1m", taps=(0, 0, 0)):
    params = dict(switch=switch, sample=sample, threshold=threshold, calr=calr)
    params.update({name: f"{error}m" for name, error in zip(HOLDS, errors)})
    params.update({f"tap{k}": f"{tap}m" for k, tap in zip((0, 7, 14), taps)})
    return params


def test_track_hold_tau_and_break(tmp_path):
    figures = run_deck(tmp_path, "track_hold", "deck_track_hold_switch.sp",
                       ["tau_ps", "break_ps", "break_duty45_ps", "break_duty55_ps", "start_gate_mv"],
                       **switch_params(switch=1500))
    assert figures["tau_ps"] == pytest.approx(1e12 * dominant_tau(1500, 20e-15), rel=0.01)
    assert figures["start_gate_mv"] == pytest.approx(0, abs=0.01)

    # the stand-in's gate is vdd - ckb, so a gate passes 0.3 V where its ckb passes 0.4 V. At 50 %
    # the sampling rail rises and the other rail falls at 925 ps, both through 100 ohm into 45 fF;
    # at 45 % the falling rail starts 12.5 ps later, at 55 % 12.5 ps earlier
    for name, shift in (("break_ps", 0), ("break_duty45_ps", 12.5e-12), ("break_duty55_ps", -12.5e-12)):
        opened = ramp_crossing(925e-12, RAIL, 0.4, rising=True)
        closed = ramp_crossing(925e-12 + shift, RAIL, 0.4, rising=False)
        assert figures[name] == pytest.approx(1e12 * (closed - opened), abs=0.2)


def test_track_hold_settling_follows_duty(tmp_path):
    # the input steps at the start of each copy's track and the samples fall at the same instants,
    # so at 45 % the step has 12.5 ps less to settle. At 55 % the other copy still holds the input
    # when the step starts, which leaves no simple answer
    figures = run_deck(tmp_path, "track_hold", "deck_track_hold_switch.sp",
                       ["settle_error_mv", "settle_error_duty45_mv", "settle_error_duty55_mv"],
                       **switch_params(switch=2500))
    ratio = math.exp(12.5e-12 / dominant_tau(2500, 20e-15))
    assert figures["settle_error_mv"] > 10
    assert figures["settle_error_duty45_mv"] / figures["settle_error_mv"] == pytest.approx(ratio, rel=0.05)
    assert figures["settle_error_duty55_mv"] > 10


@pytest.mark.parametrize("errors, settle, pedestal", [
    ((2.0, 0.8, 0.4, -0.3, 0.1, 0), 1.2, 0.8),
    ((-0.5, 0.2, 1.5, -0.9, 0.4, 0), 2.4, 0.9),
    ((0.0, 0.3, 0.0, -0.2, -1.1, 0), 0.3, 1.1),
])
def test_track_hold_settle_and_pedestal(tmp_path, errors, settle, pedestal):
    # errors in mV added to outp in the holds read at 990, 1240, 1490, 1740 and 2240 ps,
    # the last one lasting to 4900 ps, in every copy alike
    figures = run_deck(tmp_path, "track_hold", "deck_track_hold_switch.sp",
                       ["settle_error_mv", "settle_error_duty45_mv", "settle_error_duty55_mv",
                        "pedestal_mv"], **switch_params(sample="5f", errors=errors))

    # 5 fF behind the 300 ohm source leaves nothing of the step at the first hold. At 55 % the
    # stand-in's two switches change over at one instant on the shared input, which moves the
    # held values by up to 10 uV
    assert figures["settle_error_mv"] == pytest.approx(settle, abs=0.002)
    assert figures["settle_error_duty45_mv"] == pytest.approx(settle, abs=0.002)
    assert figures["settle_error_duty55_mv"] == pytest.approx(settle, abs=0.015)
    assert figures["pedestal_mv"] == pytest.approx(pedestal, abs=0.01)


def test_track_hold_fails_without_gate_node(tmp_path):
    with pytest.raises(DeckFailed) as failure:
        run_deck(tmp_path, "track_hold", "deck_track_hold_no_gate.sp", ["break_ps"],
                 **switch_params())
    assert "break_ps" not in failure.value.figures


# track-and-hold in calibration

@pytest.mark.parametrize("errors, taps, residuals", [
    ((0.6, -0.2, 0.3, 0.1, 0.2, 0.1), (0, 0, 0), (0.6, 0.6, 0.6)),
    ((0.1, 0.3, -0.4, 0.2, -0.5, -0.9), (0, 0, 0), (0.9, 0.9, 0.9)),
    ((0, 0, 0, 0, 0, 0), (1.5, -0.4, 0.2), (1.5, 0.4, 0.2)),
    ((0, 0, 0, 0, 0, 0), (0.2, 0.3, -1.5), (0.2, 0.3, 1.5)),
])
def test_th_cal_residual(tmp_path, errors, taps, residuals):
    # the stand-in ties the held pair to tap pair k, so the figure is the error added to outp,
    # read from 960 ps on, and at 4960 ps the last error, plus the offset put at refp of k
    figures = run_deck(tmp_path, "th_cal", "deck_track_hold_switch.sp",
                       ["residual_mv", "residual_k0_mv", "residual_k7_mv", "residual_k14_mv", "live_mv"],
                       **switch_params(errors=errors, taps=taps))
    for k, residual in zip((0, 7, 14), residuals):
        assert figures[f"residual_k{k}_mv"] == pytest.approx(residual, abs=0.005)
    assert figures["residual_mv"] == pytest.approx(max(residuals), abs=0.005)
    assert figures["live_mv"] == pytest.approx(150, abs=2)


def test_th_cal_void_without_live_data(tmp_path):
    # a switch that never closes leaves the other sub-ADC without data
    figures = run_deck(tmp_path, "th_cal", "deck_track_hold_switch.sp", ["residual_mv", "live_mv"],
                       **switch_params(threshold=1.0, errors=(0.1,) * 6))
    assert figures["live_mv"] < 100
    assert figures["residual_mv"] == 1000


# reference ladder

TAP_CAP = 5e-15 + 2 * 0.3e-15 + 2 * 0.05e-15 / VDD


def ladder_params(rlow=10.45e3, rhigh=1, late=1, refp_error=0, refn_error=0, calr="1m", sample="20f",
                  taps=(0, 0, 0)):
    params = dict(rlow=rlow, rhigh=rhigh, late=late, refp_error=f"{refp_error}m",
                  refn_error=f"{refn_error}m")
    params.update(switch_params(calr=calr, sample=sample, taps=taps))
    return params


def kick_recovery(resistance, late=1):
    # 0.1 fC on each tap, decaying to 2 mV. The deck's kicker crosses vdd/2 at 216.4 ps and 617.4 ps,
    # and what is left of the first kick at 590 ps sits in the reference for the second.
    tau = resistance * TAP_CAP
    kick = 0.1e-15 / TAP_CAP
    left = kick * math.exp(-(590e-12 - 216.4e-12) / tau)
    fall = 216.4e-12 - 210e-12 + tau * math.log(kick / 2e-3)
    rise = 617.4e-12 - 610e-12 + late * tau * math.log(kick / (2e-3 - left))
    return 1e12 * max(fall, rise)


@pytest.mark.parametrize("refp_error, refn_error, taps, tap_error", [
    (2.0, -0.5, (0.3, -0.1, 0.2), 0.3),
    (0.5, -3.0, (0.1, 0.2, -0.4), 0.4),
])
def test_ref_ladder_static(tmp_path, refp_error, refn_error, taps, tap_error):
    # the errors are added at refp11 and refn11 alone, and the stand-in T/H adds its offsets at refp
    # of tap pairs 0, 7 and 14 when it selects them
    figures = run_deck(tmp_path, "ref_ladder", "deck_ref_ladder_buffered.sp",
                       ["current_ma", "cm_v", "level_error_mv", "cal_tap_error_mv"],
                       **ladder_params(refp_error=refp_error, refn_error=refn_error, taps=taps))
    assert figures["current_ma"] == pytest.approx(1000 * VDD / 70e3, rel=0.001)
    assert figures["cm_v"] == pytest.approx(0.12, abs=1e-5)
    assert figures["level_error_mv"] == pytest.approx(max(abs(refp_error), abs(refn_error)), abs=0.005)
    assert figures["cal_tap_error_mv"] == pytest.approx(tap_error, abs=0.005)


@pytest.mark.parametrize("calr", [2e3, 4e3])
def test_ref_ladder_cal_settling(tmp_path, calr):
    # each select moves the tap pair by 20 mV, through calr into 20 fF on each side, 10 ps into the
    # select edge
    figures = run_deck(tmp_path, "ref_ladder", "deck_ref_ladder_buffered.sp",
                       ["cal_settle_ps", "cal_tap_error_mv"],
                       **ladder_params(rlow=1, rhigh=1, calr=calr))
    assert figures["cal_settle_ps"] == pytest.approx(10 + calr * 20e-3 * math.log(20 / 0.5), abs=1)
    assert figures["cal_tap_error_mv"] < 0.005


def test_ref_ladder_open_hold_nodes_miss_the_row(tmp_path):
    # hold nodes that no tap reaches sit at 0 V, so tap pair 0 (-140 mV) shows in full, and every
    # window stays off by more than 0.5 mV
    figures = run_deck(tmp_path, "ref_ladder", "deck_ref_ladder_no_hold.sp",
                       ["cal_tap_error_mv", "cal_settle_ps"], **ladder_params())
    assert figures["cal_tap_error_mv"] == pytest.approx(140, abs=0.01)
    assert figures["cal_settle_ps"] == pytest.approx(1000, abs=1)


@pytest.mark.parametrize("rlow, rhigh, late", [
    (10.45e3, 1, 1),
    (1, 10.45e3, 1),
    (5.225e3, 1, 1),
    (10.45e3, 1, 1.3),
    (1, 10.45e3, 0.7),
])
def test_ref_ladder_kickback(tmp_path, rlow, rhigh, late):
    figures = run_deck(tmp_path, "ref_ladder", "deck_ref_ladder_buffered.sp",
                       ["recovery_ps", "tap_recovery_ps"],
                       **ladder_params(rlow=rlow, rhigh=rhigh, late=late))
    expected = kick_recovery(max(rlow, rhigh), late)
    assert figures["recovery_ps"] == pytest.approx(expected, abs=3)
    assert figures["tap_recovery_ps"] == pytest.approx(expected, abs=3)


def test_ref_ladder_void_when_thresholds_do_not_move(tmp_path):
    # every tap alike moves no threshold, which voids the threshold figure but not the tap figure
    figures = run_deck(tmp_path, "ref_ladder", "deck_ref_ladder_buffered.sp",
                       ["recovery_ps", "tap_recovery_ps"], **ladder_params(rhigh=10.45e3))
    assert figures["recovery_ps"] == 1000
    assert figures["tap_recovery_ps"] == pytest.approx(kick_recovery(10.45e3), abs=3)


# sub-ADC in cal

def sub_adc_cal():
    spec = importlib.util.spec_from_file_location("sub_adc_cal", BENCHES / "sub_adc_cal.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cal_waves(error_of_time, tap_difference=0.06, edges=16):
    # ckb rises from 0 to VDD in 20 ps from 175 ps on each 250 ps, so it passes VDD/2 at 185 ps
    time = np.arange(0, edges * 250e-12 + 1e-12, 1e-12)
    phase = np.mod(time - 175e-12, 250e-12)
    ckb = np.clip(phase / 20e-12, 0, 1) * VDD * (phase < 125e-12)
    ckb += VDD * np.clip(1 - (phase - 125e-12) / 20e-12, 0, 1) * (phase >= 125e-12)
    refp = 0.12 + tap_difference / 2 + 0 * time
    refn = 0.12 - tap_difference / 2 + 0 * time
    holdp = refp + error_of_time(time) / 2
    holdn = refn - error_of_time(time) / 2
    return np.column_stack([time, ckb, holdp, holdn, refp, refn])


def test_sub_adc_cal_errors_at_each_rising_ckb():
    bench = sub_adc_cal()
    # a 1 mV/ns ramp in the hold-node difference, so each error names its own instant
    errors = bench.decision_errors(cal_waves(lambda t: t * 1e6), VDD, start=0.6e-9, minimum=12)
    instants = 185e-12 + 250e-12 * np.arange(2, 16)
    assert errors == pytest.approx(instants * 1e6, abs=2e-7)
    assert bench.worst(errors) == pytest.approx(instants[-1] * 1e6, abs=2e-7)


def test_sub_adc_cal_error_sign():
    bench = sub_adc_cal()
    # hold nodes 0.5 mV below the tap pair difference give -0.5 mV, not the sum of the two
    errors = bench.decision_errors(cal_waves(lambda t: -0.5e-3 + 0 * t, tap_difference=-0.12), VDD)
    assert errors == pytest.approx(-0.5e-3, abs=1e-9)


@pytest.mark.parametrize("values, expected", [([0.2e-3, -0.9e-3], 0.9e-3), ([-0.9e-3, 0.2e-3], 0.9e-3),
                                              ([0.7e-3, -0.1e-3], 0.7e-3), ([-0.1e-3, 0.7e-3], 0.7e-3)])
def test_sub_adc_cal_worst_in_both_orders(values, expected):
    assert sub_adc_cal().worst(values) == pytest.approx(expected)


def test_sub_adc_cal_refuses_bad_waves(tmp_path):
    bench = sub_adc_cal()
    good = cal_waves(lambda t: 0 * t)
    with pytest.raises(bench.BenchError, match="fewer than"):
        bench.decision_errors(good[:800], VDD)
    garbled = good.copy()
    garbled[100, 3] = np.nan
    with pytest.raises(bench.BenchError, match="not numbers"):
        bench.decision_errors(garbled, VDD)
    with pytest.raises(bench.BenchError, match="shape"):
        bench.decision_errors(good[:, :5], VDD)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.load_waves(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("1e-12 0.1 oops\n")
    with pytest.raises(bench.BenchError, match="parse"):
        bench.load_waves(tmp_path / "garbled.txt")
    with pytest.raises(bench.BenchError):
        bench.worst([])


def test_sub_adc_cal_refuses_aborted_runs():
    bench = sub_adc_cal()
    with pytest.raises(bench.BenchError, match="did not complete"):
        bench.check_log("doAnalyses: TRAN:  Timestep too small\n", "cal_k0.sp")
    with pytest.raises(bench.BenchError, match="Timestep too small"):
        bench.check_log(f"doAnalyses: TRAN:  Timestep too small\n{bench.MARKER}\n", "cal_k0.sp")
    bench.check_log(f"{bench.MARKER}\n", "cal_k0.sp")


def test_sub_adc_cal_early_instant():
    bench = sub_adc_cal()
    # ckb passes 10 % of VDD 2 ps into its edge, 8 ps ahead of the middle
    waves = cal_waves(lambda t: t * 1e6)
    middle = bench.decision_errors(waves, VDD)
    early = bench.decision_errors(waves, VDD, fraction=0.1)
    assert middle - early == pytest.approx(8e-12 * 1e6, abs=1e-8)
