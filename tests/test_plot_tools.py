import importlib.util
import pathlib

import numpy as np
import pytest

from geoflash import cosim, model, regmap

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 125e-12


def load_tool(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


scan = load_tool("plot_margin")
training = load_tool("plot_training")


def words_of(bits, samples, start_ps=1000, step_ps=2000):
    words = []
    for index in range(len(bits) // 16):
        chunk = bits[16 * index:16 * index + 16]
        data = sum(bit << k for k, bit in enumerate(chunk))
        words.append(cosim.Word(start_ps + index * step_ps, data, tuple(samples[16 * index:16 * index + 16]),
                                (0,) * 16, 0))
    return words


def sent(offset, count):
    return [int(model.PATTERN[(i + offset) % 127]) for i in range(count)]


# margin scan

def test_fixed_figures_counts_against_the_given_alignment():
    bits = sent(5, 64)
    samples = [64 if bit else -64 for bit in bits]
    # a weak right bit of each polarity, and one wrong bit
    samples[3] = 32 if bits[3] else -32
    samples[10] = -samples[10]
    bits[10] ^= 1
    found = scan.fixed_figures(words_of(bits, samples), 5)
    assert found["bits"] == 64
    assert found["errors"] == 1
    assert found["margin_mv"] == pytest.approx(-10.0)
    samples[10] = -samples[10]
    bits[10] ^= 1
    assert scan.fixed_figures(words_of(bits, samples), 5)["margin_mv"] == pytest.approx(5.0)
    assert scan.fixed_figures(words_of(bits, samples), 6)["errors"] > 16


def test_fixed_figures_needs_words_and_samples():
    with pytest.raises(scan.ScanError):
        scan.fixed_figures([], 0)
    short = cosim.Word(1000, 0xffff, (64,) * 15, (0,) * 16, 0)
    with pytest.raises(scan.ScanError):
        scan.fixed_figures([short], 0)
    unknown = cosim.Word(1000, None, None, None, None, unknown=True)
    with pytest.raises(scan.ScanError):
        scan.fixed_figures([unknown], 0)


def test_bit_shift_takes_the_sampling_shift_out():
    reference = 1.0e-6
    assert scan.bit_shift(reference + 3.4 * UI, reference, 0.4 * UI, UI) == 3
    assert scan.bit_shift(reference - 2.3 * UI, reference, -0.3 * UI, UI) == -2
    # the shift with its sign swapped leaves 3.8 bits, which is no whole number
    with pytest.raises(scan.ScanError):
        scan.bit_shift(reference + 3.4 * UI, reference, -0.4 * UI, UI)
    with pytest.raises(scan.ScanError):
        scan.bit_shift(reference + 0.5 * UI, reference, 0.0, UI)
    with pytest.raises(scan.ScanError):
        scan.bit_shift(reference, reference, 0.0, 0.0)


def test_unwrapped_delay_carries_whole_periods():
    period = 2 * UI
    delays = np.arange(128) * period / 128
    assert scan.unwrapped_delay(delays, 5, period) == pytest.approx(delays[5])
    assert scan.unwrapped_delay(delays, -1, period) == pytest.approx(delays[127] - period)
    assert scan.unwrapped_delay(delays, 130, period) == pytest.approx(delays[2] + period)
    with pytest.raises(scan.ScanError):
        scan.unwrapped_delay(delays[:64], 5, period)


def test_zero_error_span_finds_both_walls():
    offsets = [-3, -2, -1, 0, 1, 2, 3]
    assert scan.zero_error_span(offsets, [5, 0, 0, 0, 0, 2, 9]) == (-2, 1)
    assert scan.zero_error_span(offsets, [9, 2, 0, 0, 0, 0, 5]) == (-1, 2)
    with pytest.raises(scan.ScanError):
        scan.zero_error_span(offsets, [5, 0, 0, 1, 0, 2, 9])
    with pytest.raises(scan.ScanError):
        scan.zero_error_span(offsets, [0, 0, 0, 0, 0, 2, 9])
    with pytest.raises(scan.ScanError):
        scan.zero_error_span(offsets, [5, 0, 0, 0, 0, 2])
    with pytest.raises(scan.ScanError):
        scan.zero_error_span([1, 2, 3], [4, 0, 4])


def test_scan_writes_step_the_code_and_wrap():
    writes, stop = scan.scan_writes(28, [-2, 0, 2], start=1e-6, settle=8, count=100)
    spacing = (8 + 100 + scan.SPARE_WORDS) * model.WORD_TIME
    assert [value for _, _, value in writes] == [26, 28, 30]
    assert all(addr == regmap.PI_CODE for _, addr, _ in writes)
    assert writes[1][0] - writes[0][0] == pytest.approx(spacing)
    assert stop == pytest.approx(1e-6 + 3 * spacing)
    writes, _ = scan.scan_writes(1, [-2, 0], start=1e-6, settle=8, count=100)
    assert [value for _, _, value in writes] == [127, 1]
    for code, offsets in ((128, [0]), (-1, [0]), (28, [2, 0]), (28, []), (28, [0, 40])):
        with pytest.raises(scan.ScanError):
            scan.scan_writes(code, offsets)


def test_point_words_takes_one_run_after_the_settling():
    words = words_of(sent(0, 16 * 10), [64] * 160)
    chosen = scan.point_words(words, words[2].time, 4)
    assert [word.time_ps for word in chosen] == [w.time_ps for w in words[3:7]]
    with pytest.raises(scan.ScanError):
        scan.point_words(words, words[2].time, 8)
    del words[5]
    with pytest.raises(scan.ScanError):
        scan.point_words(words, words[2].time, 4)


# training trace

def test_trace_columns_decode_the_banks():
    row = [15277, 3, 28, 28, -4] + [127, 64, 1, 0, 255, 128, 200] + [63, 0, 0, 0, 1, 127, 96]
    columns = training.trace_columns(np.array([row]))
    assert columns["time"][0] == pytest.approx(15.277e-9)
    assert columns["wpre_a"][0] == -1 and columns["w1_a"][0] == -64 and columns["w2_a"][0] == 1
    assert columns["dfe_a"][0] == -1 and columns["dc_a"][0] == -128 and columns["level_a"][0] == 200
    assert columns["wpre_b"][0] == 63 and columns["dfe_b"][0] == 1 and columns["dc_b"][0] == 127
    assert columns["frequency"][0] == -4 and columns["pi_code"][0] == 28
    with pytest.raises(training.TraceError):
        training.trace_columns(np.array([row[:-1]]))
    with pytest.raises(training.TraceError):
        training.trace_columns(np.zeros((0, len(row)), dtype=int))


def test_step_spans_from_the_state_events():
    events = [model.Event(1e-9, "state", 0), model.Event(30e-9, "state", 1), model.Event(40e-9, "link_up", 1),
              model.Event(800e-9, "state", 2), model.Event(2e-6, "state", 5)]
    spans = training.step_spans(events, 5e-6)
    assert spans == [(0, 1e-9, 30e-9), (1, 30e-9, 800e-9), (2, 800e-9, 2e-6), (5, 2e-6, 5e-6)]
    with pytest.raises(training.TraceError):
        training.step_spans([model.Event(1e-9, "link_up", 1)], 5e-6)
    with pytest.raises(training.TraceError):
        training.step_spans(events[::-1], 5e-6)
    with pytest.raises(training.TraceError):
        training.step_spans(events, 1e-6)
    with pytest.raises(training.TraceError):
        training.step_spans([model.Event(1e-9, "state", 9)], 5e-6)
