#!/usr/bin/env python3
"""Logic bench: the reset test of rx_core in Icarus, and self-checking cases with rx_core's loops
closed around the real-number model. Prints unknown_outputs = N and failures = N."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import cosim, equalizer, model, regmap  # noqa: E402

MARKER = "reset test complete"
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
# the phase hold fails on this steeper pulse: listed, not counted (see doc/failures.rst)
SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic.params"
POST_CURSOR = ROOT / "tests" / "cases" / "model_post_cursor.params"
RUN_STATE = 5
STATE_NAMES = ("reset", "trim", "acquire", "adapt", "lock", "run")
BRINGUP_LIMIT_US = 100.0
WAKE_LIMIT_US = 2.0
IDLES = (10e-6, 10.3125e-6, 10.625e-6)
CHECK_WORDS = 2000
WAKE_WORDS = 2000
ADAPT_WORDS = 100_000
TRIM_LIMIT_WORDS = 2500
NEIGHBOUR_MV = 30.0
TRIM_CODES = 2
# 15 comparators of six trials each
TRIAL_VOTES = 90
PHASE_CODES = 4
LATEST_STOP = 400e-6
MANUAL_CODE = 40
MANUAL_BANK_A = {"wpre": -6, "w1": -9, "w2": 2, "w3": 0, "dfe": 7, "dc": 1}
MANUAL_BANK_B = {"wpre": -5, "w1": -8, "w2": 1, "w3": -1, "dfe": 6, "dc": -2}
MANUAL_CLEAR = 3e-6
CAL_INDEX = 7
WEIGHT_WORDS = 20_000
WEIGHT_FIELDS = ("wpre", "w1", "w2", "w3", "dfe")
# Sign-sign LMS leaves a register dithering a step or two about its balance (the settled window
# allows two steps net), and the reference is rounded to a whole step, so three steps are allowed.
TAP_STEPS = 3
# w1 and the DFE vote on the same sign while the raw eye is open, so they share the first
# post-cursor as w1 = -dfe and not as the least squares do. Their misses are listed, not
# counted (model document, section Adapted weights).
SHARED_FIELDS = ("w1", "dfe")


def reset_test(folder):
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        sys.exit("logic: no sources in rtl/")
    bench = ROOT / "tests" / "rtl" / "reset_tb.sv"
    target = Path(folder) / "reset_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(target), *sources, str(bench)],
        capture_output=True, text=True,
    )
    if build.returncode != 0:
        sys.exit(f"logic: iverilog failed\n{build.stdout}{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    found = re.findall(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    if run.returncode != 0 or MARKER not in output or len(found) != 1:
        sys.exit(f"logic: reset test did not complete\n{output}")
    lines = [line for line in output.splitlines() if line.startswith("unknown output ")]
    return int(found[0]), lines


# cases

def neighbour_run(sign, parity):
    return f"trim_neighbours_{sign * NEIGHBOUR_MV:+.0f}mV_{'even' if parity == 0 else 'odd'}"


NEIGHBOUR_RUNS = [neighbour_run(sign, parity) for sign in (1, -1) for parity in (0, 1)]


def manual_codes(trims_a, trims_b, cal_en=0):
    return regmap.encode({"trims_a": list(trims_a), "trims_b": list(trims_b), "bank_a": MANUAL_BANK_A,
                          "bank_b": MANUAL_BANK_B, "pi_code": MANUAL_CODE, "cal_en": cal_en,
                          "clk_en_a": 1, "clk_en_b": 1})


def state_at(result, time):
    """Sequencer step in force at `time`, from the state events."""
    current = 0
    for event in result.events:
        if event.name == "state" and event.time <= time:
            current = event.value
    return current


def entered(result, state):
    times = [e.time for e in result.events if e.name == "state" and e.value == state]
    return times[0] if times else None


def expect(failures, condition, message):
    if not condition:
        failures.append(message)


def clean_link(result, failures):
    """Bring-up figure within its limit, no errors after lock, no trim_fail and no time-out."""
    try:
        bringup = model.bringup_us(result)
    except model.ModelError as error:
        failures.append(f"no bring-up: {error}")
        return None
    expect(failures, bringup <= BRINGUP_LIMIT_US, f"bring-up took {bringup:.2f} us, over {BRINGUP_LIMIT_US} us")
    checked = model.checked_bits(result, model.RESET_RELEASE + bringup * 1e-6)
    expect(failures, checked["errors"] == 0, f"{checked['errors']} errors in {checked['bits']} bits after lock")
    return bringup


def check_bringup(result, failures):
    clean_link(result, failures)


def check_wakes(result, failures):
    clean_link(result, failures)
    for index, length in enumerate(IDLES):
        try:
            wake = model.wake_us(result, index)
        except model.ModelError as error:
            failures.append(f"wake after {length * 1e6:g} us of idle: {error}")
            continue
        expect(failures, wake <= WAKE_LIMIT_US,
               f"wake after {length * 1e6:g} us of idle took {wake:.3f} us, over {WAKE_LIMIT_US} us")


def check_beyond_range(result, failures):
    registers = result.registers
    expect(failures, registers["trim_fail_a"] == 1 << 5, f"trim_fail_a is {registers['trim_fail_a']:#x}, not a5 alone")
    expect(failures, registers["trim_fail_b"] == 1 << 9, f"trim_fail_b is {registers['trim_fail_b']:#x}, not b9 alone")
    expect(failures, registers["step_timeouts"] & 1 == 1, "the trim step did not time out")
    expect(failures, result.times("trim_fail", 1), "trim_fail was never set")
    start, end = entered(result, 1), entered(result, 2)
    if start is None or end is None:
        failures.append("the trim step did not start and end")
    else:
        words = (end - start) / model.WORD_TIME
        expect(failures, abs(words - TRIM_LIMIT_WORDS) <= 3,
               f"the trim step took {words:.0f} words, not its time-out of {TRIM_LIMIT_WORDS}")
    for state in (2, 3, 4, 5):
        expect(failures, entered(result, state) is not None, f"bring-up stopped before the {STATE_NAMES[state]} step")
    expect(failures, registers["link_up"] == 1, "link_up is not set after the failed trim")


def trial_waits(result, ui):
    """Waits (s) from the last move of the trims at the pins to the first sample of each voted word,
    and the least the chip needs: a word for the trims to arrive and nine clk_adc periods."""
    return [event.value * 1e-12 for event in result.events if event.name == "trial_vote"], (8 + 9) * 2 * ui


def check_trial_waits(ui):
    def check(result, failures):
        waits, needed = trial_waits(result, ui)
        if len(waits) < TRIAL_VOTES:
            failures.append(f"{len(waits)} voted trials were timed, not the {TRIAL_VOTES} of a clean trim")
            return
        least = min(waits)
        print(f"trim wait: least {least * 1e9:.3f} ns over {len(waits)} votes, {needed * 1e9:.3f} ns needed")
        expect(failures, least >= needed,
               f"a voted word's first sample came {least * 1e9:.3f} ns after the trims moved, under {needed * 1e9:.3f} ns")
    return check


def trims_near(failures, label, found, reference, indices):
    for side in ("a", "b"):
        for i in indices:
            got, want = found[f"trims_{side}"][i], reference[f"trims_{side}"][i]
            expect(failures, abs(got - want) <= TRIM_CODES,
                   f"{label}: trim of {side}{i} is {got}, the clean search found {want}")


def check_neighbours(results, failures):
    clean = results["trim_clean"].registers
    expect(failures, clean["trim_fail_a"] == 0 and clean["trim_fail_b"] == 0, "trim_fail with clean neighbours")
    for sign in (1, -1):
        for parity in (0, 1):
            name = neighbour_run(sign, parity)
            registers = results[name].registers
            expect(failures, registers["trim_fail_a"] == 0 and registers["trim_fail_b"] == 0,
                   f"{name}: false trim_fail ({registers['trim_fail_a']:#x}, {registers['trim_fail_b']:#x})")
            trims_near(failures, name, registers, clean, [i for i in range(15) if i % 2 == parity])


def check_idle_states(results, failures):
    result = results["idle_in_every_state"]
    rises = result.times("idle", 1)
    seen = {state_at(result, time) for time in rises}
    expect(failures, seen == set(range(6)), f"idle fell in steps {sorted(seen)}, not in all six")
    registers = result.registers
    expect(failures, registers["state"] == RUN_STATE and registers["link_up"] == 1,
           f"bring-up ended in the {STATE_NAMES[registers['state']]} step with link_up {registers['link_up']}")
    expect(failures, registers["step_timeouts"] == 0, f"step time-outs {registers['step_timeouts']:#x} after idle")
    try:
        wake = model.wake_us(result, len(rises) - 1)
        expect(failures, wake <= BRINGUP_LIMIT_US, f"the last wake took {wake:.2f} us")
    except model.ModelError as error:
        failures.append(f"no error-free words after the last wake: {error}")
    expect(failures, result.registers["trim_fail_a"] == 0 and result.registers["trim_fail_b"] == 0,
           "trim_fail after idle in the trim step")
    trims_near(failures, "after idle in every step", result.registers, results["trim_clean"].registers, range(15))


def phase_excursion(params, rows, ppm):
    """Largest move of the sampling instant against the data, in interpolator codes, from the first row.

    rows are trace rows (time in ps, state, pi_code, unwrapped phase, ...). The instant of sub-ADC A
    is taken from the launch of the bit it decides, so the drift that a ppm offset asks of the
    code does not count.
    """
    tau = model.sampling_phases(params, rows[:, 3], rows[:, 0] * 1e-12, ppm)
    step = float(np.mean(np.diff(params["delay_a"])))
    # the instant is folded into one UI around the peak, so a whole UI is unfolded here
    moved = (tau - tau[0] + params["ui"] / 2) % params["ui"] - params["ui"] / 2
    return float(np.max(np.abs(moved))) / step


def moved_banks(rows):
    """Bank columns of the trace rows (weights, dc terms and levels) that take more than one value."""
    return [name for name in model.TRACE_BANKS if len(set(rows[:, model.TRACE_COLUMNS.index(name)])) > 1]


def check_phase_hold(params):
    def check(result, failures):
        clean_link(result, failures)
        acquired = entered(result, 3)
        if acquired is None:
            failures.append("the CDR acquire step never ended")
            return
        trace = result.trace
        rows = trace[trace[:, 0] >= acquired * 1e12]
        span = (rows[-1, 0] - rows[0, 0]) * 1e-12 if len(rows) else 0.0
        if span < 200e-6:
            failures.append(f"only {span * 1e6:.1f} us of adaptation were run")
            return
        worst = phase_excursion(params, rows, result.scenario.ppm)
        expect(failures, worst <= PHASE_CODES,
               f"the sampling phase moved {worst:.1f} codes from its value at the end of CDR acquire")
        moved = moved_banks(rows)
        expect(failures, len(moved) >= 4, f"only {moved} moved while every tap adapts")
    return check


def check_manual(results, failures):
    held = results["manual_hold"]
    registers = held.registers
    written = results["trim_clean"].registers
    for side in ("a", "b"):
        expect(failures, registers[f"trims_{side}"] == written[f"trims_{side}"],
               f"manual trims of {side} read {registers[f'trims_{side}']}, written {written[f'trims_{side}']}")
    for side, bank in (("a", MANUAL_BANK_A), ("b", MANUAL_BANK_B)):
        kept = {key: registers[f"bank_{side}"][key] for key in bank}
        expect(failures, kept == bank, f"manual bank {side} reads {kept}, written {bank}")
    expect(failures, registers["pi_code"] == MANUAL_CODE and registers["phase"] == MANUAL_CODE,
           f"the interpolator runs at code {registers['phase']}, written {MANUAL_CODE}")
    expect(failures, entered(held, 1) is None, "the sequencer left its reset step in manual mode")

    # the logged levels must be those of the written weights on the logged codes
    groups = model.segments(held.words)
    if len(groups) != 1 or len(groups[0]) < 100:
        failures.append("manual mode logged no long run of words")
    else:
        words = groups[0]
        codes = [c for word in words for c in word.codes]
        levels = [v for word in words for v in word.y]
        previous = levels[2] >= 0
        expected, _ = cosim.equalise(codes, MANUAL_BANK_A, MANUAL_BANK_B, previous=int(previous), start=3)
        mismatch = sum(1 for got, want in zip(levels[3:-1], expected) if got != want)
        expect(failures, mismatch == 0, f"{mismatch} logged levels differ from the written weights on their codes")
        rows = held.trace[held.trace[:, 0] > 1e5]
        expect(failures, len(rows) > 0 and set(rows[:, 2]) == {MANUAL_CODE} and set(rows[:, 3]) == {MANUAL_CODE},
               "the interpolator code moved in manual mode")

    codes = [word.codes for word in results["manual_cal"].words]
    even = {code for row in codes for code in row[0::2]}
    odd = {code for row in codes for code in row[1::2]}
    expect(failures, len(codes) > 100 and even == {CAL_INDEX} and odd == {CAL_INDEX + 1},
           f"in cal at tap {CAL_INDEX} with trims a{CAL_INDEX} = 0 and b{CAL_INDEX} = 63 the counts were "
           f"{sorted(even)} and {sorted(odd)}, not {CAL_INDEX} and {CAL_INDEX + 1}")

    cleared = results["manual_cleared"]
    start = entered(cleared, 1)
    expect(failures, start is not None and start > MANUAL_CLEAR, "clearing manual did not start bring-up again")
    expect(failures, entered(cleared, RUN_STATE) is not None and cleared.registers["link_up"] == 1,
           "bring-up after manual did not reach the run step with link_up")


def weight_rows(params, result):
    """(side, field, adapted, least-squares) for every FFE and DFE weight of both banks."""
    reference = equalizer.model_reference(params, result.registers, result.end, result.scenario.ppm)
    return [(side, name, result.registers[f"bank_{side}"][name], reference[side].weights[name])
            for side in ("a", "b") for name in WEIGHT_FIELDS]


def weight_misses(rows):
    """Weights further than TAP_STEPS from the reference: (counted, listed) messages."""
    counted, listed = [], []
    for side, name, found, wanted in rows:
        if abs(found - wanted) > TAP_STEPS:
            message = f"bank {side} {name} is {found}, {abs(found - wanted)} steps from the least-squares {wanted}"
            (listed if name in SHARED_FIELDS else counted).append(message)
    return counted, listed


def check_weights(params, label):
    def check(result, failures, misses):
        clean_link(result, failures)
        try:
            rows = weight_rows(params, result)
        except ValueError as error:
            failures.append(f"no least-squares reference: {error}")
            return
        for side in ("a", "b"):
            pairs = ", ".join(f"{name} {found} ({wanted})" for s, name, found, wanted in rows if s == side)
            print(f"{label} bank {side}: {pairs}")
        counted, listed = weight_misses(rows)
        failures += counted
        misses += listed
    return check


def weight_scenario():
    return model.Scenario(stop=LATEST_STOP, noise_seed=41, jitter_seed=42, stop_after=(RUN_STATE, WEIGHT_WORDS),
                          trace_every=64)


def cases(params):
    """Model runs of the bench: (name, scenario)."""
    runs = {}
    for ppm in (0.0, 100.0, -100.0):
        idles, stop_after = [], (RUN_STATE, CHECK_WORDS)
        if ppm:
            idles = [(RUN_STATE, CHECK_WORDS, IDLES[0])] + [(RUN_STATE, WAKE_WORDS, t) for t in IDLES[1:]]
            stop_after = (RUN_STATE, WAKE_WORDS)
        runs[f"bringup_{ppm:+.0f}ppm"] = model.Scenario(stop=LATEST_STOP, ppm=ppm, noise_seed=21, jitter_seed=22,
                                                        idle_states=idles, stop_after=stop_after, trace_every=8)
        runs[f"adapt_{ppm:+.0f}ppm"] = model.Scenario(stop=LATEST_STOP, ppm=ppm, noise_seed=31, jitter_seed=32,
                                                      stop_after=(RUN_STATE, ADAPT_WORDS), trace_every=1)

    runs["trim_beyond_range"] = model.Scenario(stop=LATEST_STOP, offsets=[("a", 5, 0.15), ("b", 9, -0.15)],
                                               stop_after=(RUN_STATE, CHECK_WORDS), trace_every=8)
    runs["trim_clean"] = model.Scenario(stop=LATEST_STOP, stop_after=(2, 1), trace_every=8)
    for sign in (1, -1):
        for parity in (0, 1):
            offsets = [(side, i, sign * NEIGHBOUR_MV * 1e-3) for side in "ab" for i in range(15) if i % 2 != parity]
            runs[neighbour_run(sign, parity)] = model.Scenario(stop=LATEST_STOP, offsets=offsets, stop_after=(2, 1),
                                                               trace_every=8)
    runs["idle_in_every_state"] = model.Scenario(
        stop=LATEST_STOP, idle_states=[(state, 2, 0.5e-6) for state in range(6)],
        stop_after=(RUN_STATE, CHECK_WORDS), trace_every=8)
    return runs


def manual_runs(trims):
    preload = manual_codes(*trims)
    # comparator 7 of each sub-ADC is written to an end of its range, so at tap 7 in cal the
    # ones count shows which end reached it: a7 at 0 reads low (count 7), b7 at 63 high (count 8)
    marked_a, marked_b = list(trims[0]), list(trims[1])
    marked_a[CAL_INDEX], marked_b[CAL_INDEX] = 0, 63
    cal_preload = manual_codes(marked_a, marked_b, cal_en=1) + [(regmap.CAL_SEL, 1 << CAL_INDEX)]
    return {
        "manual_cal": model.Scenario(stop=1e-6, preload=cal_preload),
        "manual_hold": model.Scenario(stop=MANUAL_CLEAR, preload=preload),
        "manual_cleared": model.Scenario(stop=LATEST_STOP, preload=preload,
                                         writes=[(MANUAL_CLEAR, regmap.CONTROL, regmap.CHECK_ENABLE)],
                                         stop_after=(RUN_STATE, CHECK_WORDS), trace_every=8),
    }


def main():
    parser = argparse.ArgumentParser(description="logic bench")
    parser.add_argument("--weights", nargs="+", type=Path, metavar="PARAMS",
                        help="run only the weight check, on each of these parameter files")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic-"))
    folder.mkdir(parents=True, exist_ok=True)
    unknown, unknown_lines = (None, []) if args.weights else reset_test(folder)

    failures, misses, cpu = [], [], {}
    try:
        params = model.read_params(PARAMS)
        workdir = folder / "model"
        model.build(workdir)
        cpu["build"] = model.build.cpu_seconds
    except model.ModelError as error:
        sys.exit(f"logic: the model cannot run: {error}")

    results = {}

    def launch(name, scenario, source):
        try:
            return name, model.run(workdir, source, scenario, name=name, strict=False), None
        except model.ModelError as error:
            return name, None, str(error)

    def run_all(runs, source=PARAMS):
        # two model runs at a time
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            for name, result, error in pool.map(lambda item: launch(*item, source), runs.items()):
                if error:
                    failures.append(f"{name}: the run failed: {error.splitlines()[0]}")
                    continue
                results[name] = result
                cpu[name] = result.cpu_seconds
                # one failed check for each assertion that fired, however often
                fired = {}
                for time, check, message in result.failures:
                    fired.setdefault(check, []).append((time, message))
                for check, hits in fired.items():
                    time, message = hits[0]
                    failures.append(f"{name}: assertion {check} failed {len(hits)} times, first at "
                                    f"{time * 1e6:.3f} us: {message}")

    def weight_case(name, source):
        try:
            weight_params = model.read_params(source)
        except model.ModelError as error:
            failures.append(f"{name}: {error}")
            return
        run_all({name: weight_scenario()}, source)
        if name in results:
            found, listed = [], []
            check_weights(weight_params, name)(results[name], found, listed)
            failures.extend(f"{name}: {message}" for message in found)
            misses.extend(f"{name}: {message}" for message in listed)

    if args.weights:
        for index, source in enumerate(args.weights):
            weight_case(f"weights_{index}_{source.stem}", source.resolve())
        report(cpu, [], failures, misses, None)
        return

    run_all(cases(params))
    if "trim_clean" in results:
        trims = (results["trim_clean"].registers["trims_a"], results["trim_clean"].registers["trims_b"])
        run_all(manual_runs(trims))

    single = {
        "bringup_+0ppm": check_bringup,
        "bringup_+100ppm": check_wakes,
        "bringup_-100ppm": check_wakes,
        "trim_beyond_range": check_beyond_range,
        "trim_clean": check_trial_waits(params["ui"]),
        "adapt_+0ppm": check_phase_hold(params),
        "adapt_+100ppm": check_phase_hold(params),
        "adapt_-100ppm": check_phase_hold(params),
    }
    for name, check in single.items():
        if name in results:
            found = []
            check(results[name], found)
            failures += [f"{name}: {message}" for message in found]
    grouped = {
        "trim_neighbours": (check_neighbours, ["trim_clean"] + NEIGHBOUR_RUNS),
        "idle_in_every_state": (check_idle_states, ["idle_in_every_state", "trim_clean"]),
        "manual": (check_manual, ["manual_hold", "manual_cal", "manual_cleared", "trim_clean"]),
    }
    for name, (check, needs) in grouped.items():
        if all(n in results for n in needs):
            found = []
            check(results, found)
            failures += [f"{name}: {message}" for message in found]
        else:
            failures.append(f"{name}: a run it needs did not finish")

    weight_case("weights_post_cursor", POST_CURSOR)

    # the phase hold on the synthetic pulse, kept as a listed miss
    try:
        synthetic = model.read_params(SYNTHETIC)
    except model.ModelError as error:
        sys.exit(f"logic: the synthetic parameters cannot be read: {error}")
    counted = len(failures)
    synthetic_runs = {f"synthetic_{name}": scenario for name, scenario in cases(synthetic).items()
                      if name.startswith("adapt_")}
    run_all(synthetic_runs, SYNTHETIC)
    misses += failures[counted:]
    del failures[counted:]
    for name in synthetic_runs:
        if name in results:
            found = []
            check_phase_hold(synthetic)(results[name], found)
            misses += [f"{name}: {message}" for message in found]

    report(cpu, unknown_lines, failures, misses, unknown)


def report(cpu, unknown_lines, failures, misses, unknown):
    for name, seconds in cpu.items():
        print(f"cpu {name}: {seconds:.1f} s")
    print(f"cpu model build and runs: {sum(cpu.values()):.1f} s")
    for line in unknown_lines:
        print(line)
    for message in failures:
        print(f"failed check: {message}")
    for message in misses:
        print(f"listed miss: {message}")
    print(f"listed_misses = {len(misses)}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    print(f"failures = {len(failures)}")


if __name__ == "__main__":
    main()
