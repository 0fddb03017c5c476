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

# every trim differs from every other, and none reads the same with its sub-ADC or comparator
# order reversed
TRIMS_A = [2 * i + 2 for i in range(15)]
TRIMS_B = [63 - 2 * i for i in range(15)]


def trace_row(time_ps=15277, state=3, trims_a=TRIMS_A, trims_b=TRIMS_B):
    return [time_ps, state, 28, 28, -4] + [127, 64, 1, 0, 255, 128, 200] + [63, 0, 0, 0, 1, 127, 96] \
        + list(trims_a) + list(trims_b)


def test_trace_columns_decode_the_banks():
    row = trace_row()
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


def test_trace_columns_put_each_trim_at_its_comparator_and_sub_adc():
    columns = training.trace_columns(np.array([trace_row(), trace_row(16277, trims_a=[32] * 15)]))
    assert columns["trim_a0"][0] == 2 and columns["trim_a14"][0] == 30
    assert columns["trim_b0"][0] == 63 and columns["trim_b14"][0] == 35
    assert columns["trims_a"][0].tolist() == TRIMS_A and columns["trims_b"][0].tolist() == TRIMS_B
    assert columns["trims_a"][1].tolist() == [32] * 15 and columns["trims_b"][1].tolist() == TRIMS_B
    assert columns["wpre_a"][0] == -1 and columns["level_b"][0] == 96


@pytest.mark.parametrize("trims_a, trims_b", [([64] + TRIMS_A[1:], TRIMS_B), (TRIMS_A, TRIMS_B[:-1] + [-1])])
def test_trace_columns_fail_on_a_trim_out_of_range(trims_a, trims_b):
    with pytest.raises(training.TraceError, match="outside 0..63"):
        training.trace_columns(np.array([trace_row(trims_a=trims_a, trims_b=trims_b)]))


def search_trace(last_move_ps):
    """Rows every 2 ns: trims at 32, then comparator 0 of A searched to 27 and of B to 40, the
    last move in the row at last_move_ps."""
    rows = []
    for time_ps in range(2000, 20001, 2000):
        trims_a, trims_b = [32] * 15, [32] * 15
        if time_ps >= 6000:
            trims_a[0], trims_b[0] = 24, 48
        if time_ps >= last_move_ps:
            trims_a[0], trims_b[0] = 27, 40
        rows.append(trace_row(time_ps, 1 if time_ps < 12000 else 2, trims_a, trims_b))
    return training.trace_columns(np.array(rows))


SEARCH_SPANS = [(0, 0.0, 2e-9), (1, 2e-9, 12e-9), (2, 12e-9, 20e-9)]


def test_trims_settled_known_answer():
    settled, final = training.trims_settled(search_trace(10000), SEARCH_SPANS)
    assert settled == pytest.approx(10e-9)
    assert final == {"a": [27] + [32] * 14, "b": [40] + [32] * 14}
    # the final codes reach the pins on the edge that ends the step, so the next row may show them
    settled, _ = training.trims_settled(search_trace(12000), SEARCH_SPANS)
    assert settled == pytest.approx(12e-9)


def test_trims_settled_fails_on_a_move_after_the_step_or_no_move():
    with pytest.raises(training.TraceError, match="after the trim step"):
        training.trims_settled(search_trace(14000), SEARCH_SPANS)
    still = training.trace_columns(np.array([trace_row(t, 1) for t in (2000, 4000)]))
    with pytest.raises(training.TraceError, match="no trim moved"):
        training.trims_settled(still, SEARCH_SPANS)
    with pytest.raises(training.TraceError, match="no trim step"):
        training.trims_settled(search_trace(10000), [(0, 0.0, 2e-9), (2, 2e-9, 20e-9)])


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
