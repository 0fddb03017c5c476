from types import SimpleNamespace

import numpy as np
import pytest

from geoflash.margin import align, lane_figures
from geoflash.prbs import prbs7

SENT = np.array(prbs7(381))


def make_words(bits, y):
    bits = np.asarray(bits)
    y = np.asarray(y)
    words = []
    for start in range(0, len(bits), 16):
        data = sum(int(bit) << position for position, bit in enumerate(bits[start:start + 16]))
        words.append({"data": data, "y": [int(value) for value in y[start:start + 16]]})
    return words


def lane(offset, count=256, level=100):
    expected = SENT[(np.arange(count) + offset) % 127]
    y = np.where(expected == 1, level, -level)
    return expected, y


@pytest.mark.parametrize("offset", [5, 100])
def test_align_known_offset(offset):
    received, _ = lane(offset, count=64)
    received = received.copy()
    received[[3, 40]] ^= 1
    assert align(SENT, received) == offset


def test_clean_lane():
    bits, y = lane(37)
    figures = lane_figures(make_words(bits, y), SENT, settle_words=0)
    assert figures["errors"] == 0
    assert figures["bits"] == 256
    assert figures["offset"] == 37
    assert figures["margin_mv"] == pytest.approx(100 * 10 / 64)


@pytest.mark.parametrize("first, second", [(13, 20), (20, 13)])
def test_worst_bit_in_either_order(first, second):
    bits, y = lane(9)
    y[40] = first if bits[40] else -first
    y[201] = second if bits[201] else -second
    figures = lane_figures(make_words(bits, y), SENT, settle_words=0)
    assert figures["errors"] == 0
    assert figures["margin_mv"] == pytest.approx(13 * 10 / 64)
    assert figures["worst_bit"] == (40 if first < second else 201)
    assert figures["margin_a_mv"] == pytest.approx(first * 10 / 64)
    assert figures["margin_b_mv"] == pytest.approx(second * 10 / 64)


def test_wrong_bit_counts_and_goes_negative():
    bits, y = lane(64)
    bits = bits.copy()
    bits[77] ^= 1
    y[77] = 30 if bits[77] else -30
    figures = lane_figures(make_words(bits, y), SENT, settle_words=0)
    assert figures["errors"] == 1
    assert figures["margin_mv"] == pytest.approx(-30 * 10 / 64)
    assert figures["worst_bit"] == 77


def test_settling_words_are_dropped():
    bits, y = lane(3, count=320)
    bits = bits.copy()
    bits[:32] = 0
    y[:32] = -5
    figures = lane_figures(make_words(bits, y), SENT, settle_words=2)
    assert figures["errors"] == 0
    assert figures["bits"] == 288
    assert figures["offset"] == 35


@pytest.mark.parametrize("skip", [1, 2])
def test_skipped_samples_are_left_out(skip):
    bits, y = lane(40)
    bits = bits.copy()
    # the samples before the first counted one are wrong and would set the margin
    bits[:skip] ^= 1
    y[:skip] = np.where(bits[:skip] == 1, 2, -2)
    y[5] = 17 if bits[5] else -17
    y[8] = 23 if bits[8] else -23
    figures = lane_figures(make_words(bits, y), SENT, settle_words=0, skip=skip)
    assert figures["errors"] == 0
    assert figures["bits"] == 256 - skip
    assert figures["offset"] == 40 + skip
    assert figures["worst_bit"] == 5 - skip
    # sample 5 is from sub-ADC B and sample 8 from A, whatever the skip
    assert figures["margin_b_mv"] == pytest.approx(17 * 10 / 64)
    assert figures["margin_a_mv"] == pytest.approx(23 * 10 / 64)
    with_them = lane_figures(make_words(bits, y), SENT, settle_words=0)
    assert with_them["errors"] == skip


@pytest.mark.parametrize("skip", [-1, 16, 1.0, True])
def test_bad_skip_raises(skip):
    bits, y = lane(40)
    with pytest.raises(ValueError):
        lane_figures(make_words(bits, y), SENT, settle_words=0, skip=skip)


def test_stuck_at_zero_counts_errors():
    count = 256
    words = make_words(np.zeros(count, dtype=int), np.full(count, -40))
    figures = lane_figures(words, SENT, settle_words=0)
    assert figures["errors"] >= 100
    assert figures["margin_mv"] == pytest.approx(-40 * 10 / 64)


def test_inverted_lane_counts_errors():
    bits, y = lane(20)
    figures = lane_figures(make_words(1 - bits, -y), SENT, settle_words=0)
    assert figures["errors"] >= 80
    assert figures["margin_mv"] < 0


def test_attribute_records():
    bits, y = lane(0, count=32)
    words = [SimpleNamespace(**word) for word in make_words(bits, y)]
    assert lane_figures(words, SENT, settle_words=0)["bits"] == 32


def garble(case):
    bits, y = lane(11, count=64)
    words = make_words(bits, y)
    sent, settle = SENT, 0
    if case == "no_y":
        del words[1]["y"]
    elif case == "short_y":
        words[2]["y"] = words[2]["y"][:15]
    elif case == "text_y":
        words[2]["y"] = "garbled"
    elif case == "float_y":
        words[0]["y"][4] = 1.5
    elif case == "wide_data":
        words[0]["data"] |= 1 << 16
    elif case == "text_data":
        words[0]["data"] = "0x1234"
    elif case == "sign":
        words[3]["y"][7] = -words[3]["y"][7]
    elif case == "few_words":
        settle = 3
    elif case == "empty":
        words = []
    elif case == "none":
        words = None
    elif case == "short_sent":
        sent = SENT[:100]
    elif case == "aperiodic_sent":
        sent = SENT.copy()
        sent[200] ^= 1
    elif case == "sent_values":
        sent = 2 * SENT
    elif case == "settle":
        settle = -1
    return words, sent, settle


@pytest.mark.parametrize(
    "case",
    [
        "no_y", "short_y", "text_y", "float_y", "wide_data", "text_data", "sign", "few_words",
        "empty", "none", "short_sent", "aperiodic_sent", "sent_values", "settle",
    ],
)
def test_garbled_input_raises(case):
    words, sent, settle = garble(case)
    with pytest.raises(ValueError):
        lane_figures(words, sent, settle)


def test_probe_to_lane():
    from geoflash.equalizer import zero_forcing
    from geoflash.pulse import cursors, peak_time, pulse_response

    ui, tau, skew = 125e-12, 50e-12, 3e-12

    def step(t):
        x = np.maximum(t, 0.0) / tau
        return 0.12 * (1 - (1 + x) * np.exp(-x))

    def channel(t):
        return step(t) - step(t - ui)

    def waveform(bits, times):
        levels = 2 * np.asarray(bits) - 1
        return sum(level * channel(times - k * ui) for k, level in enumerate(levels))

    probe_bits = np.array(prbs7(254))
    t = np.arange(0, 256 * ui, 0.5e-12)
    pulse = pulse_response(t, waveform(probe_bits, t), probe_bits, ui, 0.0)
    phase = peak_time(pulse)
    fit = zero_forcing(cursors(pulse, phase), cursors(pulse, phase + skew))

    count = 400
    sent = np.array(prbs7(count))
    instants = np.arange(count) * ui + phase + np.where(np.arange(count) % 2, skew, 0.0)
    codes = np.clip(np.floor(waveform(sent, instants) / 0.02) + 8, 0, 15)
    x = 2 * codes.astype(int) - 15

    y = np.zeros(count, dtype=int)
    decisions = np.zeros(count, dtype=int)
    for k in range(3, count - 1):
        w = fit["ab"[k % 2]].weights
        f = 64 * x[k] + w["wpre"] * x[k + 1] + w["w1"] * x[k - 1] + w["w2"] * x[k - 2]
        f += w["w3"] * x[k - 3]
        y[k] = f - 4 * w["dfe"] * (2 * decisions[k - 1] - 1) - 4 * w["dc"]
        decisions[k] = int(y[k] >= 0)

    words = make_words(decisions[16:384], y[16:384])
    figures = lane_figures(words, sent, settle_words=1)
    assert figures["errors"] == 0
    assert figures["offset"] == 32
    predicted = min(fit[bank].main_mv - fit[bank].isi_mv for bank in "ab")
    assert abs(figures["margin_mv"] - predicted) < 15
