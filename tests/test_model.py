import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import cosim, margin, model, prbs, regmap  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic.params"
UI = 125e-12
STEP = 2 * UI / 128
PATTERN = np.array(prbs.prbs7(127))
ZERO_BANK = {"wpre": 0, "w1": 0, "w2": 0, "w3": 0, "dfe": 0, "dc": 0}


# parameter files

def test_params_round_trip(tmp_path):
    params = model.read_params(SYNTHETIC)
    path = model.write_params(tmp_path / "copy.params", params, "copy")
    again = model.read_params(path)
    assert set(again) == set(model.KEYS)
    for key in model.ORDER:
        assert np.allclose(again[key], params[key], rtol=1e-11, atol=0), key
    assert again["corner"] == "tt" and again["offset_a"].shape == (15, 3)


def test_generated_params_check_passes_when_equal_and_fails_on_a_change_or_no_file(tmp_path):
    params = model.read_params(SYNTHETIC)
    target = model.generate_params(tmp_path / "made.params", params, "made")
    assert model.generate_params(target, params, "made", check=True) == target

    changed = dict(params, noise=2 * params["noise"])
    with pytest.raises(model.ModelError, match="out of date"):
        model.generate_params(target, changed, "made", check=True)
    with pytest.raises(model.ModelError, match="out of date"):
        model.generate_params(tmp_path / "none.params", params, "made", check=True)
    assert not (tmp_path / "none.params").exists()


def edited(tmp_path, change):
    lines = SYNTHETIC.read_text().splitlines()
    path = tmp_path / "edited.params"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def drop(name):
    return lambda lines: [line for line in lines if not line.startswith(name + " ")]


def garble(name):
    def change(lines):
        out = []
        for line in lines:
            if line.startswith(name + " "):
                fields = line.split()
                fields[5] = "0.1x"
                line = " ".join(fields)
            out.append(line)
        return out
    return change


def shorten(name):
    def change(lines):
        out = []
        for line in lines:
            if line.startswith(name + " "):
                fields = line.split()
                line = " ".join([name, str(int(fields[1]) - 1)] + fields[2:-1])
            out.append(line)
        return out
    return change


BAD_FILES = [
    ("missing noise", drop("noise"), "noise"),
    ("garbled delay_b", garble("delay_b"), "delay_b"),
    ("short ladder_a", shorten("ladder_a"), "ladder_a"),
    ("extra entry", lambda lines: lines + ["spare 1 0"], "spare"),
]


@pytest.mark.parametrize("case, change, name", BAD_FILES, ids=[case[0] for case in BAD_FILES])
def test_bad_parameter_file_fails_in_python(tmp_path, case, change, name):
    with pytest.raises(model.ModelError, match=name):
        model.read_params(edited(tmp_path, change))


def test_missing_parameter_file_fails_in_python(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_params(tmp_path / "none.params")


def test_parameter_checks_name_the_parameter():
    params = model.read_params(SYNTHETIC)
    params["delay_a"] = np.mod(params["delay_a"], 2 * UI)
    with pytest.raises(model.ModelError, match="delay_a"):
        model.check_params(params)
    params = model.read_params(SYNTHETIC)
    params["offset_b"] = params["offset_b"][:14]
    with pytest.raises(model.ModelError, match="offset_b"):
        model.check_params(params)


# the model in the simulator

@pytest.fixture(scope="session")
def built(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("model")
    model.build(workdir)
    return workdir


@pytest.mark.parametrize("case, change, name", BAD_FILES, ids=[case[0] for case in BAD_FILES])
def test_bad_parameter_file_stops_the_model(built, tmp_path, case, change, name):
    path = edited(tmp_path, change)
    with pytest.raises(model.ModelError, match=rf"(?i)fatal.*{name}"):
        model.run(built, path, model.Scenario(stop=2e-9), name="bad")


def test_missing_parameter_file_stops_the_model(built, tmp_path):
    (tmp_path / "scenario.txt").write_text(model.Scenario(stop=2e-9).text())
    executable = built / "obj_dir" / "rx_model" if (built / "obj_dir").exists() else None
    command = ([str(executable)] if executable else ["vvp", "-n", str(built / "rx_model.vvp")])
    run = subprocess.run(command + [f"+params={tmp_path / 'none.params'}", "+scenario=scenario.txt"],
                         capture_output=True, text=True, cwd=tmp_path)
    output = run.stdout + run.stderr
    assert "cannot open" in output and "none.params" in output
    assert model.MARKER not in output


def clean_pulse_params(amplitude=0.055):
    """One clean cursor of a whole UI, no ISI, zero offsets, B's taps 10 mV below A's."""
    tau = np.arange(0, 8 * UI + 0.5e-12, 1e-12)
    h = np.where((tau >= 2 * UI) & (tau < 3 * UI), amplitude, 0.0)
    ladder = (np.arange(15) - 7) * 20e-3
    delay_a = 60e-12 + np.arange(128) * STEP
    return {
        "corner": "tt", "ui": UI, "tx_start": 1e-9, "pulse_tau": tau, "pulse_h": h, "dc": 0.0,
        "clip_in": np.array([-1.0, 1.0]), "clip_out": np.array([-1.0, 1.0]),
        "delay_a": delay_a, "delay_b": delay_a + UI,
        "offset_a": np.zeros((15, 3)), "offset_b": np.zeros((15, 3)),
        "ladder_a": ladder, "ladder_b": ladder - 10e-3, "noise": 0.0, "jitter": 0.0,
    }


def manual_preload(code):
    return regmap.encode({"trims_a": [32] * 15, "trims_b": [32] * 15, "bank_a": ZERO_BANK,
                          "bank_b": ZERO_BANK, "pi_code": code, "cal_en": 0, "clk_en_a": 1, "clk_en_b": 1})


def expected_levels(words):
    bits = np.array([b for w in words for b in w.bits()])
    offset = margin.align(PATTERN, bits)
    sent = PATTERN[(np.arange(bits.size) + offset) % 127]
    # a: +-55 mV over taps at (i-7)*20 mV gives 10 or 5 ones; b's taps sit 10 mV lower: 11 or 5
    levels = np.where(sent == 1, 64 * 5, -64 * 5)
    levels[1::2] = np.where(sent[1::2] == 1, 64 * 7, -64 * 5)
    return sent, levels


def run_clean(built, tmp_path, name, stop, ppm=0.0, phases=(), code=None, params=None):
    params = clean_pulse_params() if params is None else params
    path = model.write_params(tmp_path / "clean.params", params)
    middle = np.abs(((params["delay_a"] - params["tx_start"]) % UI) - UI / 2)
    code = int(np.argmin(middle)) if code is None else code
    scenario = model.Scenario(stop=stop, ppm=ppm, noise=False, jitter=False, preload=manual_preload(code),
                              phases=list(phases))
    return model.run(built, path, scenario, name=name), code


def test_clean_cursor_gives_known_levels(built, tmp_path):
    result, _ = run_clean(built, tmp_path, "clean", 0.6e-6)
    words = result.words[4:]
    assert len(words) > 250
    sent, levels = expected_levels(words)
    received = np.array([b for w in words for b in w.bits()])
    y = np.array([v for w in words for v in w.y])
    assert np.array_equal(received, sent)
    assert np.array_equal(y, levels)
    figures = margin.lane_figures(words, PATTERN, 0)
    assert figures["errors"] == 0 and figures["margin_mv"] == pytest.approx(320 * 10 / 64)
    assert figures["margin_a_mv"] == pytest.approx(50.0) and figures["margin_b_mv"] == pytest.approx(50.0)


def test_b_table_a_period_early_gives_the_same_samples(built, tmp_path):
    # B's aperture listed 125 ps ahead of A's is the same instant as 125 ps behind it, so B
    # must still sample half a clock period after A
    params = clean_pulse_params()
    params["delay_b"] = params["delay_a"] - UI
    result, _ = run_clean(built, tmp_path, "b_early", 0.6e-6, params=params)
    words = result.words[4:]
    sent, levels = expected_levels(words)
    assert np.array_equal(np.array([b for w in words for b in w.bits()]), sent)
    assert np.array_equal(np.array([v for w in words for v in w.y]), levels)


@pytest.mark.parametrize("ppm", [-100.0, 100.0])
def test_phase_runs_on_across_the_wrap(built, tmp_path, ppm):
    # the interpolator follows the line open loop, one code each time the line has moved a
    # code, so the code passes 127 to 0 (or 0 to 127) twice with no sample lost or doubled
    params = clean_pulse_params()
    middle = np.abs(((params["delay_a"] - params["tx_start"]) % UI) - UI / 2)
    start = int(np.argmin(middle))
    direction = -1 if ppm > 0 else 1
    per_code = STEP / (abs(ppm) * 1e-6)
    steps = 270
    phases = [((j + 0.5) * per_code, (start + direction * (j + 1)) % 128) for j in range(steps)]
    stop = steps * per_code + 0.2e-6
    result, _ = run_clean(built, tmp_path, f"wrap{ppm:+.0f}", stop, ppm, phases, start)
    groups = model.segments(result.words)
    assert len(groups) == 1
    words = groups[0][4:]
    assert len(words) * 2e-9 > 5e-6
    figures = margin.lane_figures(words, PATTERN, 0)
    assert figures["errors"] == 0
    assert figures["bits"] == 16 * len(words)
    assert result.registers["phase"] == start + direction * steps
    assert abs(result.registers["phase"] // 128) == 2
    _, levels = expected_levels(words)
    assert np.array_equal(np.array([v for w in words for v in w.y]), levels)


def test_register_moved_in_idle_is_an_assertion_failure(built, tmp_path):
    params = clean_pulse_params()
    path = model.write_params(tmp_path / "clean.params", params)
    scenario = model.Scenario(stop=0.8e-6, noise=False, jitter=False, preload=manual_preload(20),
                              idles=[(0.3e-6, 0.3e-6)], writes=[(0.45e-6, regmap.PI_CODE, 21)])
    with pytest.raises(model.ModelError, match="idle_hold: register 01 moved"):
        model.run(built, path, scenario, name="idle_write")
    held = model.run(built, path, scenario, name="idle_write", strict=False)
    assert [check for _, check, _ in held.failures] == ["idle_hold"]
    calm = model.run(built, path, model.Scenario(stop=0.8e-6, noise=False, jitter=False, preload=manual_preload(20),
                                                 idles=[(0.3e-6, 0.3e-6)]), name="idle_calm")
    assert calm.failures == [] and calm.times("idle", 0) == [pytest.approx(0.6e-6)]


def test_lost_lock_after_bring_up_is_an_assertion_failure(built):
    # the link locks near code 113 here, and an open-loop sweep from there through more than a UI
    # puts samples on the crossings, which drops the link without any register write
    sweep = [(5e-6 + j * 50e-9, (113 - 4 * j) % 128) for j in range(40)]
    scenario = model.Scenario(stop=12e-6, noise=False, jitter=False, phases=sweep, stop_after=(5, 2500))
    result = model.run(built, SYNTHETIC, scenario, name="lost_lock", strict=False)
    locked = result.times("state", 5)
    assert locked and locked[0] < 5e-6 and result.end > 7e-6
    assert 100 <= result.trace[result.trace[:, 0] < 5e6][-1, 2] <= 127
    assert "lock_hold" in {check for _, check, _ in result.failures}
    assert all(time > 5e-6 for time, _, _ in result.failures)


# distinct codes, none the same with the sub-ADCs or the comparator order swapped
TRIMS_A = [2 * i + 2 for i in range(15)]
TRIMS_B = [63 - 2 * i for i in range(15)]


def test_trace_holds_the_preloaded_trims_at_their_comparators(built, tmp_path):
    path = model.write_params(tmp_path / "clean.params", clean_pulse_params())
    codes = {"trims_a": TRIMS_A, "trims_b": TRIMS_B, "bank_a": ZERO_BANK, "bank_b": ZERO_BANK, "pi_code": 20,
             "cal_en": 0, "clk_en_a": 1, "clk_en_b": 1}
    scenario = model.Scenario(stop=0.2e-6, noise=False, jitter=False, preload=regmap.encode(codes))
    result = model.run(built, path, scenario, name="trims")
    rows = result.trace[result.trace[:, 0] > 50_000]
    assert len(rows) > 50
    first = model.TRACE_COLUMNS.index("trim_a0")
    assert model.TRACE_COLUMNS[first:first + 30] == model.TRACE_TRIMS
    for name, wanted in zip(model.TRACE_TRIMS, TRIMS_A + TRIMS_B):
        assert set(rows[:, model.TRACE_COLUMNS.index(name)]) == {wanted}, name
    assert result.registers["trims_a"] == TRIMS_A and result.registers["trims_b"] == TRIMS_B


TRACE_LINE = "T 15277 3 28 28 -4 127 64 1 0 255 128 200 63 0 0 0 1 127 96 " \
    + " ".join(str(code) for code in TRIMS_A + TRIMS_B)


def test_read_trace_known_answer(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(TRACE_LINE + "\n" + TRACE_LINE.replace("T 15277 3", "T 17277 4") + "\n")
    trace = model.read_trace(path)
    assert trace.shape == (2, 49) and len(model.TRACE_COLUMNS) == 49
    row = dict(zip(model.TRACE_COLUMNS, trace[1]))
    assert row["time"] == 17277 and row["state"] == 4 and row["frequency"] == -4 and row["level_b"] == 96
    assert row["trim_a0"] == 2 and row["trim_a1"] == 4 and row["trim_a14"] == 30
    assert row["trim_b0"] == 63 and row["trim_b1"] == 61 and row["trim_b14"] == 35


@pytest.mark.parametrize("line", [
    TRACE_LINE.rsplit(" ", 1)[0],
    TRACE_LINE + " 32",
    TRACE_LINE.rsplit(" ", 1)[0] + " 3x",
    TRACE_LINE.rsplit(" ", 1)[0] + " 64",
    TRACE_LINE.replace(" 2 4 6 ", " -2 4 6 "),
    TRACE_LINE.replace("T ", "W ", 1),
    "",
], ids=["short", "long", "not_a_number", "trim_64", "trim_negative", "wrong_tag", "blank"])
def test_read_trace_fails_on_a_garbled_row(tmp_path, line):
    path = tmp_path / "trace.txt"
    path.write_text(TRACE_LINE + "\n" + line + "\n")
    with pytest.raises(model.ModelError, match="line 2"):
        model.read_trace(path)


# figures on synthetic records

def words_from(bits_in_error, count, start_ps=10_000, y=300, period_ps=2000, offset=5):
    """Words of PRBS7 from a given offset; listed words carry one wrong bit."""
    words = []
    for n in range(count):
        sent = [int(PATTERN[(16 * n + k + offset) % 127]) for k in range(16)]
        if n in bits_in_error:
            sent[3] ^= 1
        data = sum(b << k for k, b in enumerate(sent))
        levels = tuple(y if b else -y for b in sent)
        words.append(cosim.Word(start_ps + n * period_ps, data, levels, (7,) * 16, 0))
    return words


def result_with(words, events, end=None):
    events = [model.Event(t, name, value) for t, name, value in events]
    end = end if end is not None else words[-1].time + 1e-9
    return model.Result(Path("."), model.Scenario(stop=end), words, events, np.zeros((0, 19)), {}, [], 0.0, "",
                        end)


def test_bringup_time_from_last_wrong_word():
    words = words_from({2, 40}, 800)
    result = result_with(words, [(20e-9, "link_up", 1)])
    # word 41 is logged at 10 ns + 41 * 2 ns
    assert model.bringup_us(result) == pytest.approx((10e-9 + 41 * 2e-9 - 0.5e-9) * 1e6)


def test_bringup_time_waits_for_link_up():
    words = words_from({2}, 800)
    result = result_with(words, [(0.5e-6, "link_up", 1)])
    assert model.bringup_us(result) == pytest.approx(0.5 - 0.0005)


@pytest.mark.parametrize("events, reason", [
    ([(20e-9, "link_up", 1), (1e-6, "trim_fail", 1)], "trim_fail"),
    ([(20e-9, "link_up", 1), (1e-6, "timeout", 1)], "timeout"),
    ([(20e-9, "link_up", 1), (1.2e-6, "link_up", 0)], "link_up"),
    ([], "link_up"),
])
def test_bringup_fails_without_a_clean_link(events, reason):
    with pytest.raises(model.ModelError, match=reason):
        model.bringup_us(result_with(words_from(set(), 800), events))


def test_bringup_fails_when_the_window_ends_in_errors():
    words = words_from({795}, 800)
    with pytest.raises(model.ModelError, match="error-free"):
        model.bringup_us(result_with(words, [(20e-9, "link_up", 1)]))


def test_wake_times_of_two_wakes():
    first = words_from({3}, 400, start_ps=1_000_000)
    second = words_from({30}, 400, start_ps=3_000_000)
    events = [(0.5e-6, "link_up", 1), (0.9e-6, "idle", 1), (0.99e-6, "idle", 0), (1.8e-6, "idle", 1),
              (2.99e-6, "idle", 0)]
    result = result_with(first + second, events)
    assert model.wake_us(result, 0) == pytest.approx((1e-6 + 4 * 2e-9 - 0.99e-6) * 1e6)
    assert model.wake_us(result, 1) == pytest.approx((3e-6 + 31 * 2e-9 - 2.99e-6) * 1e6)
    with pytest.raises(model.ModelError, match="no wake 2"):
        model.wake_us(result, 2)


def test_checked_bits_counts_every_segment_and_takes_the_worst_margin():
    low = words_from({7}, 300, start_ps=1_000_000, y=200)
    high = words_from(set(), 300, start_ps=2_000_000, y=400)
    for words in (low + high, [w for w in high] + [cosim.Word(w.time_ps + 2_000_000, w.data, w.y, w.codes, 0)
                                                   for w in low]):
        figures = model.checked_bits(result_with(words, []), 0.5e-6, words[-1].time + 1e-9)
        assert figures["bits"] == 600 * 16
        assert figures["errors"] == 1
        assert figures["margin_mv"] == pytest.approx(-200 * 10 / 64)


def test_checked_bits_fails_on_no_words():
    with pytest.raises(model.ModelError, match="no words"):
        model.checked_bits(result_with(words_from(set(), 10), []), 1.0)


def test_slope_and_ffe_gain():
    params = clean_pulse_params()
    tau = params["pulse_tau"]
    # a triangle rising 2 mV/ps for 50 ps, then falling
    params["pulse_h"] = np.clip(np.minimum(tau - 200e-12, 300e-12 - tau), 0, None) * 2e9
    assert model.slope_rms(params, 220e-12) == pytest.approx(2e9, rel=1e-6)
    assert model.slope_rms(params, 280e-12) == pytest.approx(2e9, rel=1e-6)
    assert model.ffe_gain({"wpre": 0, "w1": 48, "w2": 0, "w3": 0}) == pytest.approx(1.25)


@pytest.mark.parametrize("banks", [(0, 48), (48, 0)])
def test_margin_1e12_takes_the_worse_bank(banks):
    params = clean_pulse_params()
    params["noise"] = 1e-3
    bank = {side: dict(ZERO_BANK, level=96, w1=w) for side, w in zip("ab", banks)}
    registers = {"phase": 10, "bank_a": bank["a"], "bank_b": bank["b"]}
    estimate, sigmas = model.margin_1e12_mv(40.0, params, registers, 1e-6, 0.0)
    assert sigmas["side"] == ("b" if banks[1] else "a")
    assert estimate == pytest.approx(40.0 - 7.0345 * 1.25, abs=1e-3)
    assert sigmas["noise_mv"] == pytest.approx(1.0) and sigmas["jitter_mv"] == 0.0


# the model bench's figures

def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def fake_run(bringup_error, wake_errors, y, check_words=800, ppm=100.0):
    """Bring-up words with one wrong word, then three idles, each wake with one wrong word."""
    words = words_from({bringup_error}, check_words, y=y)
    events = [(20e-9, "link_up", 1)]
    start = words[-1].time + 2e-9
    for error in wake_errors:
        events += [(start, "idle", 1), (start + 0.1e-6, "idle", 0)]
        wake = words_from({error}, 400, start_ps=round((start + 0.11e-6) * 1e12), y=y)
        words += wake
        start = wake[-1].time + 2e-9
    result = result_with(words, events)
    result.scenario = model.Scenario(stop=result.end, ppm=ppm)
    result.registers = {"phase": 10, "bank_a": dict(ZERO_BANK, level=96), "bank_b": dict(ZERO_BANK, level=96)}
    return result


@pytest.mark.parametrize("order", [0, 1])
def test_bench_figures_take_the_worst_run(order):
    bench = load_bench()
    slow, fast = fake_run(90, (3, 20, 5), 200, 900), fake_run(40, (50, 4, 6), 300, 800, -100.0)
    plus, minus = (slow, fast) if order == 0 else (fast, slow)
    plus.scenario.ppm, minus.scenario.ppm = 100.0, -100.0
    results = {"bringup_+0ppm": fake_run(10, (), 250), "bringup_+100ppm": plus, "bringup_-100ppm": minus,
               "noise_free_+100ppm": fake_run(10, (), 256)}
    params = clean_pulse_params()
    params["noise"] = 1e-3
    found = bench.figures(results, params)
    assert found["bringup_us"] == pytest.approx((10e-9 + 91 * 2e-9 - 0.5e-9) * 1e6)
    assert found["wake_us"] == pytest.approx((0.01e-6 + 51 * 2e-9) * 1e6)
    # 900 and 800 words, less those up to and including the last wrong one
    assert found["bits"] == (800 - 41) * 16
    assert found["errors"] == 0
    assert found["margin_mv"] == pytest.approx(200 * 10 / 64)
    assert found["margin_1e12_mv"] == pytest.approx(256 * 10 / 64 - 7.0345, abs=1e-3)


@pytest.mark.parametrize("failing", ["bringup_+0ppm", "bringup_-100ppm", "noise_free_+100ppm"])
def test_bench_reports_a_link_that_does_not_come_up(failing):
    bench = load_bench()
    results = {"bringup_+0ppm": fake_run(10, (), 250), "bringup_+100ppm": fake_run(90, (3, 20, 5), 200),
               "bringup_-100ppm": fake_run(40, (50, 4, 6), 300, ppm=-100.0),
               "noise_free_+100ppm": fake_run(10, (), 256)}
    results[failing].events.append(model.Event(1e-6, "trim_fail", 1))
    found = bench.figures(results, clean_pulse_params())
    assert list(found["down"]) == [f"bring-up of {failing}"]
    assert "trim_fail" in found["down"][f"bring-up of {failing}"]
    # no bits were checked after a bring-up that did not finish, and no other figure exists
    assert found["bits"] == 0
    assert not {"bringup_us", "wake_us", "errors", "margin_mv"} & set(found)


@pytest.mark.parametrize("order", [0, 1])
def test_bench_leaves_out_the_wake_of_a_link_that_does_not_come_back(order):
    bench = load_bench()
    # the second wake at one offset ends in errors: its last 250 words hold a wrong one
    broken, good = fake_run(90, (3, 399, 5), 200), fake_run(40, (50, 4, 6), 300, ppm=-100.0)
    plus, minus = (broken, good) if order == 0 else (good, broken)
    plus.scenario.ppm, minus.scenario.ppm = 100.0, -100.0
    results = {"bringup_+0ppm": fake_run(10, (), 250), "bringup_+100ppm": plus, "bringup_-100ppm": minus,
               "noise_free_+100ppm": fake_run(10, (), 256)}
    params = clean_pulse_params()
    params["noise"] = 1e-3
    found = bench.figures(results, params)
    ppm = "+100" if order == 0 else "-100"
    assert list(found["down"]) == [f"wake after 10.3125 us at {ppm} ppm"]
    assert "wake_us" not in found
    assert found["bringup_us"] == pytest.approx((10e-9 + 91 * 2e-9 - 0.5e-9) * 1e6)
    # 800 words in each run, less those up to and including its last wrong one
    assert found["bits"] == (800 - 91) * 16


@pytest.mark.parametrize("failing", ["bringup_+0ppm", "bringup_-100ppm"])
def test_bench_reports_a_run_that_fails_an_assertion(failing):
    bench = load_bench()
    results = {"bringup_+0ppm": fake_run(10, (), 250), "bringup_+100ppm": fake_run(90, (3, 20, 5), 200),
               "bringup_-100ppm": fake_run(40, (50, 4, 6), 300, ppm=-100.0),
               "noise_free_+100ppm": fake_run(10, (), 256)}
    results[failing].failures = [(54.1881e-6, "lock_hold", "link_up fell after lock")]
    found = bench.figures(results, clean_pulse_params())
    assert list(found["down"]) == [f"assertions of {failing}"]
    assert "lock_hold" in found["down"][f"assertions of {failing}"]
    assert "54.1881 us" in found["down"][f"assertions of {failing}"]
    assert found["bits"] == 0
    assert not {"bringup_us", "wake_us", "errors", "margin_mv"} & set(found)


def test_clock_takes_a_new_code_on_the_edge_that_loads_it(built, tmp_path):
    # as in the RTL alone (test_rtl's pi_load test), the interpolator registers take the code
    # eight clk_adc periods after the register moves. The clock reads it at B's edge, half a
    # period after the load, and times the next period from it
    params = clean_pulse_params()
    path = model.write_params(tmp_path / "clean.params", params)
    scenario = model.Scenario(stop=40e-9, noise=False, jitter=False, preload=manual_preload(40),
                              writes=[(20e-9, regmap.PI_CODE, 77)], instants=True)
    result = model.run(built, path, scenario, name="instants")
    written = result.times("pi_code", 77)
    loaded = result.times("pi_load", 77)
    clocked = result.times("clock_code", 77)
    assert len(written) == len(loaded) == len(clocked) == 1
    period = 2 * params["ui"]
    assert loaded[0] - written[0] == pytest.approx(8 * period, abs=0.5e-12)
    assert clocked[0] - loaded[0] == pytest.approx(period / 2, abs=2e-12)

