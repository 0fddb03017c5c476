#!/usr/bin/env python3
"""Margin scan on the real-number model: worst-bit margin and PRBS7 errors against the
interpolator code, stepped in manual mode about the code that bring-up locked."""

import argparse
import sys
import tempfile
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from geoflash import lane, margin, model, regmap  # noqa: E402

OFFSETS = tuple(range(-48, 49))
SETTLE_WORDS = 8
POINT_WORDS = 2000
SCAN_START = 1e-6
# a point's words start this far past its settling, so a write that lands a word late still
# leaves POINT_WORDS before the next one
SPARE_WORDS = 4


class ScanError(RuntimeError):
    pass


# plan

def scan_writes(code, offsets, start=SCAN_START, settle=SETTLE_WORDS, count=POINT_WORDS):
    """pi_code writes that step through code + offset, and the time at which the scan stops."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < model.CODES:
        raise ScanError(f"code {code!r} is not an interpolator code")
    offsets = list(offsets)
    if not offsets or any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise ScanError("the offsets must rise")
    # the model unwraps the phase only across steps shorter than a quarter period. The jump from
    # the locked code to the first offset may be read a period off, which moves every point alike
    if any(b - a >= model.CODES // 4 for a, b in zip(offsets, offsets[1:])):
        raise ScanError("a step between offsets of a quarter period or more can hide a wrap")
    spacing = (settle + count + SPARE_WORDS) * model.WORD_TIME
    writes = [(start + index * spacing, regmap.PI_CODE, (code + offset) % model.CODES)
              for index, offset in enumerate(offsets)]
    return writes, start + len(offsets) * spacing


def unwrapped_delay(delays, code, period):
    """Aperture of an unwrapped interpolator code (s): the table's delay plus whole periods."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (model.CODES,):
        raise ScanError(f"a delay table holds {model.CODES} codes, not {delays.shape}")
    return float(delays[code % model.CODES] + (code // model.CODES) * period)


# figures of a point

def point_words(words, after, count):
    """The first `count` words logged after `after` (s); they must follow one another."""
    chosen = [word for word in words if word.time > after][:count]
    if len(chosen) < count:
        raise ScanError(f"{len(chosen)} words after {after * 1e6:.4f} us, {count} needed")
    if any(word.unknown for word in chosen):
        raise ScanError(f"an unknown word after {after * 1e6:.4f} us")
    gaps = np.diff([word.time for word in chosen])
    if gaps.size and gaps.max() > model.WORD_GAP:
        raise ScanError(f"the words after {after * 1e6:.4f} us are not one run")
    return chosen


def bit_shift(first_time, reference_time, sampling_shift, ui, tolerance=0.1):
    """Whole bits from the reference point's first sample to this point's, its sampling shift
    (s, later is positive) taken out, so a sample keeps the bit it took at the locked code."""
    if not ui > 0:
        raise ScanError("the unit interval must be positive")
    bits = (first_time - sampling_shift - reference_time) / ui
    whole = round(bits)
    if abs(bits - whole) > tolerance:
        raise ScanError(f"the words lie {bits:.3f} bits from the reference, not a whole number")
    return int(whole)


def fixed_figures(words, offset, pattern=model.PATTERN):
    """Errors, bits and worst-bit margin (mV) of words whose bit i was sent as
    pattern[(i + offset) % period]: margin.lane_figures with the alignment given."""
    pattern = np.asarray(pattern)
    if not words:
        raise ScanError("no words to check")
    received, samples = [], []
    for word in words:
        if word.unknown or word.y is None or len(word.y) != model.WORD_BITS:
            raise ScanError(f"the word at {word.time * 1e6:.4f} us has no {model.WORD_BITS} samples")
        received.extend(word.bits())
        samples.extend(word.y)
    received, samples = np.array(received), np.array(samples)
    expected = pattern[(np.arange(received.size) + offset) % pattern.size]
    margins = (2 * expected - 1) * samples * margin.MV_PER_UNIT
    return {"errors": int(np.count_nonzero(received != expected)), "bits": int(received.size),
            "margin_mv": float(margins.min())}


def zero_error_span(offsets, errors):
    """Lowest and highest offset of the error-free run about offset 0; each must have a point
    with errors beyond it, so that both walls of the scan were found."""
    offsets = list(offsets)
    errors = list(errors)
    if len(offsets) != len(errors) or 0 not in offsets:
        raise ScanError("the scan needs one error count an offset, offset 0 among them")
    centre = offsets.index(0)
    if errors[centre]:
        raise ScanError(f"{errors[centre]} errors at the locked code")
    low = high = centre
    while low > 0 and errors[low - 1] == 0:
        low -= 1
    while high < len(offsets) - 1 and errors[high + 1] == 0:
        high += 1
    if low == 0 or high == len(offsets) - 1:
        raise ScanError("the error-free run reaches an end of the scan")
    return offsets[low], offsets[high]


# runs

def scan(workdir, params_path, params, registers, noise, offsets=OFFSETS, count=POINT_WORDS):
    """One scan run in manual mode with the codes that bring-up found; figures a point."""
    codes = lane.preload_codes(registers)
    code = codes["pi_code"]
    writes, stop = scan_writes(code, offsets, count=count)
    scenario = model.Scenario(stop=stop, ppm=0.0, noise_seed=11, jitter_seed=12, noise=noise, jitter=noise,
                              preload=regmap.encode(codes), writes=writes, trace_every=0)
    result = model.run(workdir, params_path, scenario, name="scan_noise" if noise else "scan_noise_free")
    applied = result.times("write")
    if len(applied) != len(writes):
        raise ScanError(f"{len(applied)} of {len(writes)} pi_code writes were applied")

    period = 2 * params["ui"]
    windows = [point_words(result.words, at + SETTLE_WORDS * model.WORD_TIME, count) for at in applied]
    reference = windows[list(offsets).index(0)]
    received = np.array([bit for word in reference for bit in word.bits()])
    aligned = margin.align(model.PATTERN, received)
    points = []
    for offset, words in zip(offsets, windows):
        shift = (unwrapped_delay(params["delay_a"], code + offset, period)
                 - unwrapped_delay(params["delay_a"], code, period))
        bits = bit_shift(words[0].time, reference[0].time, shift, params["ui"])
        found = fixed_figures(words, (aligned + bits) % margin.PERIOD)
        found.update(offset=offset, shift=shift, time=words[-1].time)
        points.append(found)
    return code, points, result


def plot(points, clean, estimates, code, params, span, target):
    offsets = np.array([point["offset"] for point in points])
    bits = points[0]["bits"]
    noisy = np.array([point["margin_mv"] for point in points])
    ratio = np.array([point["errors"] / point["bits"] for point in points])

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0), dpi=100,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(offsets, [point["margin_mv"] for point in clean], color="grey", linewidth=1,
               label="noise-free run")
    upper.plot(offsets, noisy, ".-", color="tab:blue", linewidth=0.8, markersize=3,
               label=f"with noise and jitter, {bits} bits a point")
    upper.plot(offsets, estimates, "--", color="tab:red", linewidth=1,
               label="estimate at 1e-12 from the noise-free run")
    upper.axhline(0, color="black", linewidth=0.6)
    upper.axvspan(span[0], span[1], color="tab:green", alpha=0.08)
    upper.set_ylim(-80, 100)
    upper.set_ylabel("worst-bit margin (mV)")
    upper.grid(True, alpha=0.4)
    upper.legend(loc="upper right", fontsize=7)

    floor = 1 / bits
    errored = ratio > 0
    lower.semilogy(offsets[errored], ratio[errored], "o", color="tab:blue", markersize=3)
    lower.semilogy(offsets[~errored], np.full((~errored).sum(), floor), "v", color="tab:blue",
                   markerfacecolor="none", markersize=3, label=f"no error in {bits} bits")
    lower.axvspan(span[0], span[1], color="tab:green", alpha=0.08)
    low_ps = next(p["shift"] for p in points if p["offset"] == span[0]) * 1e12
    high_ps = next(p["shift"] for p in points if p["offset"] == span[1]) * 1e12
    lower.annotate(f"no error from {span[0]:+d} to {span[1]:+d} codes\n"
                   f"({low_ps:+.1f} to {high_ps:+.1f} ps, sub-ADC A's table)",
                   ((span[0] + span[1]) / 2, floor * 30), ha="center", fontsize=8)
    lower.set_ylim(floor / 3, 1)
    lower.set_ylabel("errors / bits")
    lower.set_xlabel(f"interpolator code offset from the locked code {code}")
    lower.grid(True, alpha=0.4)
    lower.legend(loc="lower right", fontsize=7)
    upper.set_title(f"Margin scan on the model, {params['corner']}, manual mode about pi_code {code}\n"
                    "(tools/plot_margin.py)", fontsize=9)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=ROOT / "tests" / "cases" / "model_tt.params")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "img" / "margin_scan_tt.png")
    parser.add_argument("--workdir", type=Path, help="keep the model runs here")
    parser.add_argument("--simulator", choices=model.SIMULATORS, default=None)
    args = parser.parse_args(argv)

    started = time.process_time()
    workdir = args.workdir or Path(tempfile.mkdtemp(prefix="margin-scan-"))
    try:
        params = model.read_params(args.params)
        model.build(workdir, args.simulator)
        bringup = model.run(workdir, args.params, model.bringup_scenario(0.0), name="bringup",
                            simulator=args.simulator)
        print(f"bring-up at 0 ppm: {model.bringup_us(bringup):.3f} us, pi_code {bringup.registers['pi_code']}")
        code, points, noisy_run = scan(workdir, args.params, params, bringup.registers, noise=True)
        _, clean, clean_run = scan(workdir, args.params, params, bringup.registers, noise=False)
        estimates = []
        for point in clean:
            registers = dict(clean_run.registers, phase=code + point["offset"])
            estimate, sigmas = model.margin_1e12_mv(point["margin_mv"], params, registers, point["time"], 0.0)
            estimates.append(estimate)
            if point["offset"] == 0:
                locked = sigmas
        span = zero_error_span([p["offset"] for p in points], [p["errors"] for p in points])
    except (model.ModelError, ScanError) as error:
        sys.exit(f"margin scan: {error}")

    plot(points, clean, estimates, code, params, span, args.output)
    for point, free, estimate in zip(points, clean, estimates):
        print(f"offset {point['offset']:+3d} shift {point['shift'] * 1e12:+7.2f} ps errors {point['errors']:5d} "
              f"in {point['bits']} margin {point['margin_mv']:7.2f} mV noise-free {free['margin_mv']:7.2f} mV "
              f"at 1e-12 {estimate:7.2f} mV")
    print(f"noise {params['noise'] * 1e3:.3f} mV rms at the hold node, jitter {params['jitter'] * 1e12:.2f} ps rms "
          f"(assumed); at the locked code {locked['sigma_mv']:.3f} mV of sigma (sub-ADC {locked['side']}, "
          f"{locked['slope_mv_per_ps']:.3f} mV/ps, FFE gain {locked['ffe_gain']:.3f}), times {locked['q']:.3f}")
    print(f"no error from {span[0]:+d} to {span[1]:+d} codes; cpu of the model build and runs "
          f"{model.build.cpu_seconds + bringup.cpu_seconds + noisy_run.cpu_seconds + clean_run.cpu_seconds:.1f} s, "
          f"of this script {time.process_time() - started:.1f} s")
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
