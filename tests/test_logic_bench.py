import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import model  # noqa: E402

UI = 125e-12
STEP = 2 * UI / 128


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


bench = load_bench()


def uniform_params():
    delay_a = 60e-12 + np.arange(128) * STEP
    tau = np.arange(0, 8 * UI + 0.5e-12, 1e-12)
    return {"ui": UI, "tx_start": 1e-9, "delay_a": delay_a, "delay_b": delay_a + UI, "pulse_tau": tau,
            "pulse_h": np.where((tau >= 2 * UI) & (tau < 3 * UI), 0.05, 0.0)}


def rows_for(phases, start_ps=2_000_000, every_ps=16_000):
    return np.array([[start_ps + n * every_ps, 5, p % 128, p] + [0] * (len(model.TRACE_COLUMNS) - 4)
                     for n, p in enumerate(phases)])


@pytest.mark.parametrize("phases, worst", [
    ([40, 43, 41, 35, 40], 5), ([40, 37, 39, 45, 40], 5), ([40, 41, 39, 42, 38], 2)])
def test_phase_excursion_takes_the_largest_move_either_way(phases, worst):
    assert bench.phase_excursion(uniform_params(), rows_for(phases), 0.0) == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("ppm", [100.0, -100.0])
def test_phase_excursion_leaves_out_the_drift_of_the_offset(ppm):
    # a line that is 100 ppm fast asks the code to fall 1 code every 19.5 ns, and the wrap with it
    times = np.arange(0, 200e-6, 16e-9)
    phases = [40 - int(round(t * ppm * 1e-6 / STEP)) for t in times]
    rows = rows_for(phases)
    assert bench.phase_excursion(uniform_params(), rows, ppm) <= 0.6
    # with the sign of the offset swapped the instant slides through the whole UI, half a UI at most
    assert bench.phase_excursion(uniform_params(), rows, -ppm) > 30


def test_moved_banks_names_the_bank_columns_that_move_and_no_trim():
    rows = rows_for([40] * 4)
    assert bench.moved_banks(rows) == []
    rows[2, model.TRACE_COLUMNS.index("w1_a")] = 1
    rows[1, model.TRACE_COLUMNS.index("level_b")] = 97
    rows[3, model.TRACE_COLUMNS.index("trim_b14")] = 33
    rows[3, model.TRACE_COLUMNS.index("trim_a0")] = 31
    assert bench.moved_banks(rows) == ["w1_a", "level_b"]


@pytest.mark.parametrize("found, reference", [(35, 32), (29, 32)])
def test_trims_near_flags_a_trim_three_codes_off(found, reference):
    failures = []
    trims = {"trims_a": [32] * 15, "trims_b": [32] * 15}
    moved = {"trims_a": [32] * 15, "trims_b": [32] * 14 + [found]}
    trims["trims_b"][14] = reference
    bench.trims_near(failures, "case", moved, trims, range(15))
    assert failures == [f"case: trim of b14 is {found}, the clean search found {reference}"]
    failures = []
    moved["trims_b"][14] = reference + (2 if found > reference else -2)
    bench.trims_near(failures, "case", moved, trims, range(15))
    assert failures == []


def beyond(fail_a, fail_b, trim_words):
    word = model.WORD_TIME
    events = [model.Event(t, "state", s) for t, s in
              ((1e-9, 0), (33e-9, 1), (33e-9 + trim_words * word, 2), (20e-6, 3), (30e-6, 4), (31e-6, 5))]
    events.append(model.Event(3e-6, "trim_fail", 1))
    registers = {"trim_fail_a": fail_a, "trim_fail_b": fail_b, "step_timeouts": 1, "link_up": 1}
    return model.Result(Path("."), model.Scenario(stop=40e-6), [], events, np.zeros((0, 19)), registers, [],
                        0.0, "", 40e-6)


def test_beyond_range_case_passes_its_known_answer():
    failures = []
    bench.check_beyond_range(beyond(1 << 5, 1 << 9, 2500), failures)
    assert failures == []


@pytest.mark.parametrize("fail_a, fail_b, words, reason", [
    (0, 1 << 9, 2500, "trim_fail_a"), (1 << 5, 1 << 8, 2500, "trim_fail_b"), (1 << 5, 1 << 9, 400, "time-out")])
def test_beyond_range_case_fails_on_a_wrong_record(fail_a, fail_b, words, reason):
    failures = []
    bench.check_beyond_range(beyond(fail_a, fail_b, words), failures)
    assert len(failures) == 1 and reason in failures[0]


def test_state_at_reads_the_step_in_force():
    result = beyond(0, 0, 2500)
    assert bench.state_at(result, 0.5e-9) == 0
    assert bench.state_at(result, 1e-6) == 1
    assert bench.state_at(result, 30.5e-6) == 4


def manual_results(bank_a, bank_b, even, odd):
    from geoflash import cosim

    rng = np.random.default_rng(3)
    codes = [int(c) for c in rng.integers(4, 12, size=16 * 200)]
    levels, _ = cosim.equalise(codes, bank_a, bank_b, previous=1, start=3)
    levels = [64, 64, 64] + levels + [64]
    words = []
    for n in range(200):
        y = tuple(levels[16 * n:16 * n + 16])
        data = sum(int(v >= 0) << k for k, v in enumerate(y))
        words.append(cosim.Word(200_000 + 2000 * n, data, y, tuple(codes[16 * n:16 * n + 16]), 0))
    trims = {"trims_a": list(range(20, 35)), "trims_b": list(range(30, 45))}
    banks = {f"bank_{side}": dict(bank, level=96) for side, bank in (("a", bench.MANUAL_BANK_A),
                                                                      ("b", bench.MANUAL_BANK_B))}
    hold_registers = dict(trims, **banks, pi_code=bench.MANUAL_CODE, phase=bench.MANUAL_CODE)
    trace = np.array([[2_000_000 + 16_000 * n, 0, bench.MANUAL_CODE, bench.MANUAL_CODE]
                      + [0] * (len(model.TRACE_COLUMNS) - 4)
                      for n in range(50)])
    hold = model.Result(Path("."), model.Scenario(stop=3e-6), words, [], trace, hold_registers, [], 0.0, "", 3e-6)
    cal_words = [cosim.Word(200_000 + 2000 * n, 0, (-1,) * 16, (even, odd) * 8, 0) for n in range(150)]
    cal = model.Result(Path("."), model.Scenario(stop=1e-6), cal_words, [], trace, {}, [], 0.0, "", 1e-6)
    events = [model.Event(t, "state", s) for t, s in ((4e-6, 1), (10e-6, 5))]
    cleared = model.Result(Path("."), model.Scenario(stop=20e-6), [], events, trace, {"link_up": 1}, [], 0.0, "",
                           20e-6)
    clean = model.Result(Path("."), model.Scenario(stop=1e-6), [], [], trace, trims, [], 0.0, "", 1e-6)
    return {"manual_hold": hold, "manual_cal": cal, "manual_cleared": cleared, "trim_clean": clean}


def test_manual_case_passes_its_known_answer():
    failures = []
    bench.check_manual(manual_results(bench.MANUAL_BANK_A, bench.MANUAL_BANK_B, 7, 8), failures)
    assert failures == []


@pytest.mark.parametrize("swap_banks, even, odd, reason", [
    (True, 7, 8, "levels differ"), (False, 8, 7, "in cal at tap 7")])
def test_manual_case_fails_on_swapped_banks_or_trims(swap_banks, even, odd, reason):
    banks = (bench.MANUAL_BANK_B, bench.MANUAL_BANK_A) if swap_banks else (bench.MANUAL_BANK_A, bench.MANUAL_BANK_B)
    failures = []
    bench.check_manual(manual_results(*banks, even, odd), failures)
    assert len(failures) == 1 and reason in failures[0]


def voted(waits_ps):
    events = [model.Event(1e-6 + n * 1e-8, "trial_vote", wait) for n, wait in enumerate(waits_ps)]
    return type("Result", (), {"events": events})()


def test_trial_waits_known_answer():
    # a word and nine periods: 2 ns and 2.25 ns at 8 GBd
    waits, needed = bench.trial_waits(voted([6500] * 90), UI)
    assert needed == pytest.approx(4.25e-9) and waits == [pytest.approx(6.5e-9)] * 90
    failures = []
    bench.check_trial_waits(UI)(voted([6500] * 89 + [4300]), failures)
    assert failures == []


@pytest.mark.parametrize("waits, reason", [([6500] * 89 + [4200], "under"), ([6500] * 89, "not the 90"),
                                           ([], "not the 90")])
def test_trial_waits_fail_on_a_short_wait_or_missing_votes(waits, reason):
    failures = []
    bench.check_trial_waits(UI)(voted(waits), failures)
    assert len(failures) == 1 and reason in failures[0]


def rows_off(offsets):
    return [("a", name, 10 + offset, 10) for name, offset in offsets.items()]


@pytest.mark.parametrize("offset", [4, -4])
def test_weight_misses_flag_a_weight_four_steps_off_either_way(offset):
    counted, listed = bench.weight_misses(rows_off({"wpre": offset, "w2": 3, "w3": -3}))
    assert counted == [f"bank a wpre is {10 + offset}, 4 steps from the least-squares 10"]
    assert listed == []


def test_weight_misses_list_the_shared_first_post_cursor():
    counted, listed = bench.weight_misses(rows_off({"w1": -5, "dfe": 7, "w3": 1}))
    assert counted == []
    assert listed == ["bank a w1 is 5, 5 steps from the least-squares 10",
                      "bank a dfe is 17, 7 steps from the least-squares 10"]


def test_post_cursor_parameters_are_up_to_date():
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "post_cursor_params.py"), "--check"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_wrong_sign_dfe_update_fails_the_weight_check(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("rtl", "model", "geoflash", "benches", "tests/cases"):
        shutil.copytree(ROOT / folder, tree / folder)
    patch = ROOT / "tests" / "faults" / "dfe_update_sign.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    run = subprocess.run([sys.executable, "benches/logic.py", "--weights", "tests/cases/model_post_cursor.params"],
                         cwd=tree, capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run")))
    assert run.returncode == 0, run.stderr
    found = re.findall(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    assert len(found) == 1 and int(found[0]) > 0, run.stdout
    assert "w2 is" in run.stdout
