import numpy as np
import pytest

from geoflash.equalizer import least_squares, model_reference, zero_forcing
from geoflash.model import read_params

UNIT = 0.01


def weights(fit):
    return fit.weights


def test_precursor_reads_other_bank():
    h_a = [0.010, 0.080, 0.0]
    h_b = [0.020, 0.064, 0.0]
    fit = zero_forcing(h_a, h_b)
    assert weights(fit["a"]) == dict(wpre=-10, w1=0, w2=0, w3=0, dfe=0, dc=0)
    assert weights(fit["b"]) == dict(wpre=-16, w1=0, w2=0, w3=0, dfe=0, dc=0)
    assert fit["a"].main_mv == pytest.approx(80.0)
    assert fit["b"].main_mv == pytest.approx(64.0)
    assert fit["a"].cursors_mv[-2] == pytest.approx(-10 * 20 / 64)
    assert fit["b"].cursors_mv[-2] == pytest.approx(-16 * 10 / 64)
    assert fit["a"].isi_mv == pytest.approx(3.125)
    assert fit["b"].isi_mv == pytest.approx(2.5)

    swapped = zero_forcing(h_b, h_a)
    assert weights(swapped["a"]) == weights(fit["b"])
    assert weights(swapped["b"]) == weights(fit["a"])


def test_first_postcursor_goes_to_dfe():
    fit = zero_forcing([0.0, 0.080, 0.030], [0.0, 0.060, 0.020])
    assert weights(fit["a"]) == dict(wpre=0, w1=0, w2=0, w3=0, dfe=48, dc=0)
    assert weights(fit["b"]) == dict(wpre=0, w1=0, w2=0, w3=0, dfe=32, dc=0)
    assert fit["a"].isi_mv == pytest.approx(0.0, abs=1e-9)

    coarse = zero_forcing([0.0, 0.080, 0.030], [0.0, 0.060, 0.020], full_scale=0.3)
    assert coarse["a"].weights["dfe"] == 24
    assert coarse["a"].main_mv == pytest.approx(80.0)


def test_second_postcursor_reads_own_bank():
    fit = zero_forcing([0.0, 0.080, 0.0, 0.010], [0.0, 0.064, 0.0, 0.020])
    assert fit["a"].weights["w2"] == -8
    assert fit["b"].weights["w2"] == -20
    assert fit["a"].weights["wpre"] == fit["a"].weights["w3"] == 0


def test_offsets_mix_banks():
    fit = zero_forcing([0.0, 0.080], [0.0, 0.064], offset_a=0.005, offset_b=-0.0025)
    assert fit["a"].weights["dc"] == 8
    assert fit["b"].weights["dc"] == -4

    # wpre of A reads B's offset: 64*0.5 - 10*(-0.25) = 34.5, so dc = 9
    fit = zero_forcing([0.010, 0.080], [0.020, 0.064], offset_a=0.005, offset_b=-0.0025)
    assert fit["a"].weights["dc"] == 9
    assert fit["b"].weights["dc"] == -6


def simulate(h_a, h_b, fit, first=-1, count=40000, banks=("a", "b")):
    """Equalised samples of an unquantised lane with ideal decisions, in units of x.

    Even samples are taken by A and odd ones by B. `banks` names the weights used at each.
    """
    symbols = 2 * np.random.default_rng(11).integers(0, 2, count) - 1
    x = np.zeros(count)
    for parity, h in ((0, h_a), (1, h_b)):
        full = np.zeros(count)
        for index, value in enumerate(h):
            full += np.roll(symbols, first + index) * value / UNIT
        x[parity::2] = full[parity::2]

    k = np.arange(count)
    y = np.zeros(count)
    for parity in (0, 1):
        w = fit[banks[parity]].weights
        rows = k[parity::2]
        y[rows] = (
            64 * x[rows] + w["wpre"] * np.roll(x, -1)[rows] + w["w1"] * np.roll(x, 1)[rows]
            + w["w2"] * np.roll(x, 2)[rows] + w["w3"] * np.roll(x, 3)[rows]
            - 4 * w["dfe"] * np.roll(symbols, 1)[rows] - 4 * w["dc"]
        )
    return symbols, y


def regress(symbols, y, parity, cursors):
    rows = np.arange(16 + parity, len(y) - 16, 2)
    design = np.stack([symbols[rows - n] for n in cursors], axis=1)
    solution, *_ = np.linalg.lstsq(design, y[rows], rcond=None)
    return dict(zip(cursors, solution * 10 / 64))


def test_unequal_banks_against_time_domain_lane():
    h_a = [0.012, 0.080, 0.036, 0.014, 0.006, 0.003]
    h_b = [0.008, 0.070, 0.040, 0.018, 0.008, 0.002]
    fit = zero_forcing(h_a, h_b)
    assert fit["a"].weights != fit["b"].weights
    symbols, y = simulate(h_a, h_b, fit)
    cursors = list(range(-2, 8))
    for parity, bank in ((0, "a"), (1, "b")):
        measured = regress(symbols, y, parity, cursors)
        for n in cursors:
            assert measured[n] == pytest.approx(fit[bank].cursors_mv.get(n, 0.0), abs=1e-6)
        for n in (-1, 2, 3):
            assert abs(measured[n]) < 0.6
        worst = np.min(np.abs(y[np.arange(16 + parity, len(y) - 16, 2)])) * 10 / 64
        assert worst == pytest.approx(fit[bank].main_mv - fit[bank].isi_mv, abs=1e-6)

    symbols, y = simulate(h_a, h_b, fit, banks=("b", "a"))
    measured = regress(symbols, y, 0, cursors)
    assert max(abs(measured[n]) for n in (-1, 2, 3)) > 1.0


@pytest.mark.parametrize(
    "h_a, h_b, name",
    [
        ([0.090, 0.080], [0.0, 0.080], "wpre"),
        ([0.0, 0.080, 0.090], [0.0, 0.080, 0.0], "dfe"),
        ([0.0, 0.040, 0.0, 0.050], [0.0, 0.080], "w2"),
    ],
)
def test_out_of_range_raises(h_a, h_b, name):
    with pytest.raises(ValueError, match=name):
        zero_forcing(h_a, h_b)


def test_offset_out_of_range_raises():
    with pytest.raises(ValueError, match="dc"):
        zero_forcing([0.0, 0.080], [0.0, 0.080], offset_a=0.1)


@pytest.mark.parametrize(
    "arguments",
    [
        dict(h_a=[], h_b=[0.0, 0.08]),
        dict(h_a=[0.0, np.nan], h_b=[0.0, 0.08]),
        dict(h_a=[0.0, 0.08], h_b=[0.0, 0.08], first=1),
        dict(h_a=[0.0, -0.08], h_b=[0.0, 0.08]),
        dict(h_a=[[0.0, 0.08]], h_b=[0.0, 0.08]),
        dict(h_a=[0.0, 0.08], h_b=[0.0, 0.08], full_scale=0.0),
        dict(h_a=[0.0, 0.08], h_b=[0.0, 0.08], offset_b=np.nan),
    ],
)
def test_bad_input_raises(arguments):
    with pytest.raises(ValueError):
        zero_forcing(**arguments)


# least squares

def test_least_squares_known_answer():
    # bank A: cursors 1, 8, 3 and B: 2, 6, 2 in 10 mV. Only wpre reaches a cursor outside 0 and 1,
    # so wpre of A minimises (2 w)^2 + (6 w + 64)^2, w = -9.6, where zero forcing gives -10.7,
    # and dfe takes 64 times the first post-cursor over 4
    fit = least_squares([0.01, 0.08, 0.03], [0.02, 0.06, 0.02])
    assert fit["a"].weights == dict(wpre=-10, w1=0, w2=0, w3=0, dfe=48)
    assert fit["b"].weights == dict(wpre=-16, w1=0, w2=0, w3=0, dfe=32)
    assert fit["a"].main_mv == pytest.approx(76.875)
    assert fit["b"].main_mv == pytest.approx(52.5)

    swapped = least_squares([0.02, 0.06, 0.02], [0.01, 0.08, 0.03])
    assert swapped["a"].weights == fit["b"].weights
    assert swapped["b"].weights == fit["a"].weights

    inverted = least_squares([0.01, 0.08, -0.03], [0.02, 0.06, -0.02])
    assert inverted["a"].weights["dfe"] == -48 and inverted["b"].weights["dfe"] == -32


def test_least_squares_noise_enters_as_a_variance():
    # 30 mV rms is 3 units: w = -384 / (40 + 9) = -7.8, where a ridge of 3 would give -8.9
    fit = least_squares([0.01, 0.08, 0.03], [0.02, 0.06, 0.02], noise=0.03)
    assert fit["a"].weights["wpre"] == -8
    assert fit["a"].weights["dfe"] == 48


def test_least_squares_trades_w1_against_the_dfe():
    # cursor 2 of A (2 units) is cancelled exactly by w1 on the post-cursor of B (4 units), and
    # the DFE then takes back w1 times the main cursor of B: w1 = -32, dfe = -32 * 8 / 4
    h_a, h_b = [0.0, 0.08, 0.0, 0.02], [0.0, 0.08, 0.04, 0.0]
    free = least_squares(h_a, h_b)["a"].weights
    assert free == dict(wpre=0, w1=-32, w2=0, w3=0, dfe=-64)


def test_model_reference_on_the_tt_parameters():
    params = read_params("tests/cases/model_tt.params")
    registers = {"phase": 28}
    fit = model_reference(params, registers, 100e-6, 0.0)
    assert fit["a"].main_mv == pytest.approx(fit["b"].main_mv, rel=0.02)
    assert 60 < fit["a"].main_mv < 90
    assert set(fit["a"].weights) == {"wpre", "w1", "w2", "w3", "dfe"}


@pytest.mark.parametrize(
    "arguments",
    [
        dict(h_a=[], h_b=[0.0, 0.08]),
        dict(h_a=[0.0, np.nan], h_b=[0.0, 0.08]),
        dict(h_a=[0.0, -0.08], h_b=[0.0, 0.08]),
        dict(h_a=[0.0, 0.08], h_b=[0.0, 0.08], noise=-0.001),
        dict(h_a=[0.0, 0.08], h_b=[0.0, 0.08], noise=np.nan),
        dict(h_a=[0.0, 0.08], h_b=[0.0, 0.08], full_scale=0.0),
        dict(h_a=[0.0, 0.08, 0.10], h_b=[0.0, 0.08, 0.10]),
    ],
)
def test_least_squares_bad_input_raises(arguments):
    with pytest.raises(ValueError):
        least_squares(**arguments)


def test_model_reference_garbled_ladder_raises():
    params = read_params("tests/cases/model_tt.params")
    params["ladder_b"] = params["ladder_b"][::-1].copy()
    with pytest.raises(ValueError, match="ladders"):
        model_reference(params, {"phase": 28}, 100e-6, 0.0)
