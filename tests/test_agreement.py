import math

import numpy as np
import pytest

from geoflash import agreement
from geoflash.cosim import Word

UI = 125e-12


def params(scale=1.0):
    # one clean cursor of 80 mV peaking 1 ns after launch, 2 mV of dc, clip curve scaled by `scale`
    tau = np.arange(0.8e-9, 1.2e-9 + 0.5e-12, 1e-12)
    h = np.clip(0.080 * (1 - np.abs(tau - 1e-9) / UI), 0, None)
    line = np.linspace(-0.4, 0.4, 9)
    return {"pulse_tau": tau, "pulse_h": h, "dc": 0.002, "ui": UI, "tx_start": 1e-9,
            "clip_in": line, "clip_out": scale * line}


def test_error_pct_is_symmetric_about_the_lane_margin():
    assert agreement.error_pct(50.0, 40.0) == pytest.approx(25.0)
    assert agreement.error_pct(30.0, 40.0) == pytest.approx(25.0)
    assert agreement.error_pct(40.0, 40.0) == 0.0


@pytest.mark.parametrize("model_mv, lane_mv", [(10.0, 0.0), (10.0, -5.0), (math.nan, 40.0), (10.0, math.inf)])
def test_error_pct_refuses_a_margin_it_cannot_use(model_mv, lane_mv):
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct(model_mv, lane_mv)


def coded(codes, first_time_ps=2000):
    # words whose samples are level 2*code - 15, decided by sign, as the logic logs them
    ys = [2 * int(code) - 15 for code in codes]
    return [Word(first_time_ps + 2000 * n, sum(int(y >= 0) << k for k, y in enumerate(ys[16 * n:16 * n + 16])),
                 tuple(ys[16 * n:16 * n + 16]), tuple(int(c) for c in codes[16 * n:16 * n + 16]), 0)
            for n in range(len(codes) // 16)]


@pytest.mark.parametrize("shift", [2, -2])
def test_model_samples_of_the_lanes_bits_in_both_directions(shift):
    # the model's stream carries the lane's codes `shift` samples later, one of them 3 codes off
    rng = np.random.default_rng(5)
    lane_codes = rng.integers(0, 16, 64)
    model_codes = rng.integers(0, 16, 96)
    model_codes[16 + shift:16 + shift + 64] = lane_codes
    model_codes[16 + shift + 10] = (lane_codes[10] + 3) % 16
    moved = agreement.same_bits(coded(model_codes), 1, shift, 4)
    planted = lane_codes.copy()
    planted[10] = (lane_codes[10] + 3) % 16
    assert [w.codes for w in moved] == [w.codes for w in coded(planted)]
    assert [w.y for w in moved] == [w.y for w in coded(planted)]
    assert [w.data for w in moved] == [w.data for w in coded(planted)]
    assert agreement.code_differences(coded(lane_codes), moved) == (1, 3)
    assert agreement.code_differences(coded(lane_codes), moved, skip=10) == (1, 3)
    assert agreement.code_differences(coded(lane_codes), moved, skip=11) == (0, 0)
    # the wrong direction compares other bits and finds many differences
    wrong = agreement.same_bits(coded(model_codes), 1, -shift, 4)
    assert agreement.code_differences(coded(lane_codes), wrong)[0] > 20


def test_sample_shift_from_the_prbs_offsets_in_both_orders():
    assert agreement.sample_shift(40, 38) == 2
    assert agreement.sample_shift(38, 40) == -2
    assert agreement.sample_shift(1, 125) == 3
    assert agreement.sample_shift(125, 1) == -3


@pytest.mark.parametrize("offsets", [(40, 10), (10, 40), (True, 3), (2.0, 3), (None, 3)])
def test_sample_shift_refuses_runs_that_do_not_match(offsets):
    with pytest.raises(agreement.AgreementError):
        agreement.sample_shift(*offsets)


def test_model_samples_need_the_models_bits():
    codes = list(range(16)) * 4
    with pytest.raises(agreement.AgreementError):
        agreement.same_bits(coded(codes), 0, -2, 4)
    with pytest.raises(agreement.AgreementError):
        agreement.same_bits(coded(codes), 1, 0, 4)
    with pytest.raises(agreement.AgreementError):
        agreement.code_differences([], coded(codes))
    with pytest.raises(agreement.AgreementError):
        agreement.code_differences(coded(codes), coded(codes)[:3])


def test_instants_follow_the_code_and_stay_in_the_window():
    delays = np.arange(128) * 250e-12 / 128
    times = agreement.instants(delays, 64, 1e-9, 2e-9)
    assert times[0] == pytest.approx(1e-9 + 125e-12)
    assert np.allclose(np.diff(times), 250e-12)
    assert times[-1] < 2e-9
    with pytest.raises(agreement.AgreementError):
        agreement.instants(delays, 128, 1e-9, 2e-9)


def test_eye_height_takes_the_inner_eye_and_notices_swapped_bits():
    values = [0.05, -0.04, 0.06, -0.05]
    assert agreement.eye_height(values, [1, 0, 1, 0]) == pytest.approx(0.09)
    assert agreement.eye_height(values, [0, 1, 0, 1]) == pytest.approx(-0.11)
    with pytest.raises(agreement.AgreementError):
        agreement.eye_height(values, [1, 1, 1, 1])
    with pytest.raises(agreement.AgreementError):
        agreement.eye_height([0.05, math.nan], [1, 0])


def test_held_values_give_the_cursor_through_the_clip_curve():
    bits = [1, 0, 1, 1, 0]
    times = 1e-9 + 1e-9 + np.arange(5) * UI
    values = agreement.held_values(params(), bits, times)
    assert np.allclose(values, 0.002 + 0.080 * (2 * np.array(bits) - 1))
    halved = agreement.held_values(params(0.5), bits, times)
    assert np.allclose(halved, values / 2)


def test_decided_bit_is_the_one_whose_peak_is_nearest():
    times = 1e-9 + 1e-9 + np.array([0.0, UI, 2 * UI + 40e-12])
    assert list(agreement.decided_bits(times, [0] * 8, 1e-9, 1e-9, UI)) == [0, 1, 2]
    with pytest.raises(agreement.AgreementError):
        agreement.decided_bits(times, [0, 1], 1e-9, 1e-9, UI)
