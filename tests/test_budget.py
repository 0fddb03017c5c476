import numpy as np
import pytest

import budget
from budget import BudgetError

UI = 125e-12
PEAK = 60e-12
HEIGHT = 0.1


def triangle(dc=0.0):
    # cursors 0.05, 0.1, 0.05 V at the peak phase, feet on cursors -2 and +2
    tau = np.arange(-375, 626) * 1e-12
    h = HEIGHT * np.clip(1 - np.abs(tau - PEAK) / (2 * UI), 0, None)
    return tau, h


def inputs(**changes):
    tau, h = triangle()
    residual_a = np.zeros(15)
    residual_a[3] = -0.002
    residual_b = np.zeros(15)
    residual_b[9] = 0.001
    weights = dict(wpre=-32, w1=0, w2=0, w3=0, dfe=80)
    values = dict(
        corner="tt", ui=UI, pulse_tau=tau, pulse_h=h, dc=0.0, phase_a=PEAK, phase_b=PEAK,
        weights_a=weights, weights_b=dict(weights), residual_a=residual_a,
        residual_b=residual_b, noise=0.5e-3, jitter=1e-12, clip_in=[-0.3, 0.0, 0.3],
        clip_out=[-0.27, 0.0, 0.27],
    )
    values.update(changes)
    return values


@pytest.mark.parametrize(
    "bits, full_scale, expected_mv",
    [(4, 0.15, 5.77), (5, 0.2, 3.72), (8, 0.2, 0.45)],
)
def test_sigma_q_known_answers(bits, full_scale, expected_mv):
    assert 1e3 * budget.sigma_q(bits, full_scale) == pytest.approx(expected_mv, abs=0.01)


def test_sigma_n_reference_bound_and_one_pole():
    assert 1e3 * budget.sigma_n(budget.ETA0, bandwidth=56e9) == pytest.approx(0.6776, abs=1e-4)

    pole = 5e9
    frequency = np.linspace(0, 1000 * pole, 2_000_001)
    gain = 1 / (1 + 1j * frequency / pole)
    expected = np.sqrt(budget.ETA0 * pole * np.arctan(1000))
    assert budget.sigma_n(budget.ETA0, frequency=frequency, gain=gain) == pytest.approx(expected)


def test_alpha_ffe_and_fom():
    assert budget.alpha_ffe([1.0, -0.25, 0.125]) == pytest.approx(1.078125)
    assert budget.fom(0.1, 0.01) == pytest.approx(20.0)
    assert budget.fom(0.01, 0.1) == pytest.approx(-20.0)


def test_sigma_j_of_linear_slope():
    tau = np.arange(-200, 201) * 1e-12
    pulse = budget.make_pulse(tau, 2.5e9 * tau, 0.0, UI)
    slopes = budget.jitter_slopes(pulse, 0.0, 0, 0)
    assert slopes == pytest.approx([2.5e9])
    assert 1e3 * budget.sigma_j(slopes, 2e-12) == pytest.approx(5.0)

    falling = budget.make_pulse(tau, -2.5e9 * tau, 0.0, UI)
    assert budget.jitter_slopes(falling, 0.0, 0, 0) == pytest.approx([-2.5e9])


def test_margin_of_triangle_line_by_line():
    result = budget.margin(inputs())
    expected = dict(
        main_mv=75.0, isi_mv=25.0, quantization_mv=15.0, offset_mv=2.8125,
        jitter_mv=1.2 * np.sqrt(1.25), noise_mv=2.657425 * 0.5 * np.sqrt(1.25),
        clipping_mv=5.0, sigma_j_mv=0.4 * np.sqrt(2.5 * 1.25), alpha_ffe=1.25,
        sigma_q_mv=5.773503, long_run_mv=200.0,
    )
    for key, value in expected.items():
        assert result[key] == pytest.approx(value, rel=1e-5), key
    assert result["margin_mv"] == pytest.approx(24.36031, abs=1e-4)
    assert result["margin_1e12_mv"] == pytest.approx(20.8467, abs=1e-3)
    assert result["fom_db"] == pytest.approx(9.2568, abs=1e-3)
    assert result["bank"] == "a"
    assert result["margin_b_mv"] - result["margin_a_mv"] == pytest.approx(0.5)
    assert result["long_run_inside"] is False
    assert budget.margin(inputs(pulse_h=0.7 * triangle()[1]))["long_run_inside"] is True
    assert any("assumed jitter" in line for line in budget.report(result))


def test_worst_bank_in_both_orders():
    first = budget.margin(inputs())
    swapped = budget.margin(inputs(residual_a=inputs()["residual_b"],
                                   residual_b=inputs()["residual_a"]))
    assert (first["bank"], swapped["bank"]) == ("a", "b")
    assert swapped["margin_mv"] == pytest.approx(first["margin_mv"])
    assert swapped["margin_a_mv"] == pytest.approx(first["margin_b_mv"])

    # a larger DFE error on one bank
    heavy = dict(wpre=-32, w1=0, w2=0, w3=0, dfe=70)
    light = dict(wpre=-32, w1=0, w2=0, w3=0, dfe=80)
    flat = np.zeros(15)
    one = budget.margin(inputs(weights_a=heavy, weights_b=light, residual_a=flat, residual_b=flat))
    two = budget.margin(inputs(weights_a=light, weights_b=heavy, residual_a=flat, residual_b=flat))
    assert (one["bank"], two["bank"]) == ("a", "b")
    assert one["isi_mv"] == pytest.approx(25.0 + 4 * 10 * 10 / 64)
    assert two["isi_mv"] == pytest.approx(one["isi_mv"])


def test_long_run_level():
    tau, h = triangle()
    assert budget.long_run_level(budget.make_pulse(tau, h, 0.01, UI)) == pytest.approx(0.21)
    assert budget.long_run_level(budget.make_pulse(tau, -h, 0.0, UI)) == pytest.approx(-0.2)


def test_clipping_follows_dc_of_long_run():
    result = budget.margin(inputs(dc=0.02))
    # ones: main sample at 0.02 V held at 0.018 and pre-tap sample at 0.12 V held at 0.108
    assert result["clipping_mv"] == pytest.approx(2.0 + 0.5 * 12.0)


def test_residual_offsets():
    offset = np.tile([0.03, 0.0, -0.03], (15, 1))
    ladder = (np.arange(15) - 7) * 0.02
    ladder[0] += 0.001
    codes = [32] * 15
    codes[14] = 48
    residual = budget.residual_offsets(offset, ladder, codes)
    assert residual[0] == pytest.approx(0.001)
    assert residual[14] == pytest.approx(-0.03 * 16 / 31)
    with pytest.raises(BudgetError):
        budget.residual_offsets(offset[:, :2], ladder, codes)
    with pytest.raises(BudgetError):
        budget.residual_offsets(offset, ladder, [64] * 15)


@pytest.mark.parametrize(
    "changes",
    [
        dict(pulse_h=None),
        dict(noise=-1e-3),
        dict(jitter=-1e-12),
        dict(jitter=float("nan")),
        dict(pulse_h=np.full(1001, np.nan)),
        dict(pulse_tau=np.arange(1001)[::-1] * 1e-12),
        dict(pulse_tau=np.arange(1001) ** 1.1 * 1e-12),
        dict(pulse_h=np.zeros(1000)),
        dict(residual_a=np.zeros(14)),
        dict(weights_a=dict(wpre=-32, w1=0, w2=0, dfe=80)),
        dict(weights_b=dict(wpre=-32.5, w1=0, w2=0, w3=0, dfe=80)),
        dict(weights_b=dict(wpre=-65, w1=0, w2=0, w3=0, dfe=80)),
        dict(weights_a=[-32, 0, 0, 0, 80]),
        dict(clip_out=[-0.27, 0.27]),
        dict(clip_in=[0.3, 0.0, -0.3]),
        dict(phase_b=2e-9),
        dict(phase_a="late"),
        dict(full_scale=0.0),
        dict(gain=1.0),
    ],
)
def test_garbled_inputs_fail(changes):
    values = inputs(**changes)
    if values.get("pulse_h") is None:
        del values["pulse_h"]
    with pytest.raises(BudgetError):
        budget.margin(values)


def test_garbled_arguments_fail():
    with pytest.raises(BudgetError):
        budget.margin([("ui", UI)])
    with pytest.raises(BudgetError):
        budget.sigma_q(0, 0.15)
    with pytest.raises(BudgetError):
        budget.sigma_q(4, -0.15)
    with pytest.raises(BudgetError):
        budget.sigma_n(budget.ETA0)
    with pytest.raises(BudgetError):
        budget.sigma_j([float("nan")], 1e-12)
    with pytest.raises(BudgetError):
        budget.fom(0.1, 0.0)


def test_agrees_with_zero_forcing_fit():
    from geoflash.equalizer import zero_forcing
    from geoflash.pulse import cursors

    tau = np.arange(-375, 1251) * 1e-12
    h = 0.12 * np.where(np.abs(tau - 300e-12) < 240e-12,
                        0.5 + 0.5 * np.cos(np.pi * (tau - 300e-12) / 240e-12), 0.0)
    pulse = budget.make_pulse(tau, h, 0.0, UI)

    # cursor -2 of either bank is zero, so the fit sees the whole pulse
    phases = {"a": 300e-12, "b": 290e-12}
    fits = zero_forcing(*(cursors(pulse, phases[bank], -2, 5)[1:] for bank in "ab"))
    result = budget.margin(inputs(
        pulse_tau=tau, pulse_h=h, phase_a=phases["a"], phase_b=phases["b"],
        weights_a=fits["a"].weights, weights_b=fits["b"].weights))
    worst = fits[result["bank"]]
    assert result["main_mv"] == pytest.approx(worst.main_mv)
    assert result["isi_mv"] == pytest.approx(worst.isi_mv)
    assert result["margin_a_mv"] != pytest.approx(result["margin_b_mv"])
