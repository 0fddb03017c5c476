#!/usr/bin/env python3
"""Model bench: block parameters at the corner, then rx_core on the real-number model.

Prints bringup_us, wake_us, errors, bits, margin_mv and margin_1e12_mv, each from the model.
When a run's link does not come up, or a run fails one of the model's assertions, it says why
and prints bits = 0 alone: the run completed, and the design, not the bench, failed.
With --params FILE it skips the block measurements and runs the model on that file.
"""

import argparse
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import budget  # noqa: E402
from geoflash import model, wires  # noqa: E402

PPMS = (0.0, 100.0, -100.0)
IDLES = (10e-6, 10.3125e-6, 10.625e-6)
# 6600 words are 105 600 bits after lock, and each wake gets 4 us before the next idle
CHECK_WORDS = model.CHECK_WORDS
WAKE_WORDS = 2000
RUN_STATE = model.RUN_STATE


@dataclass
class Run:
    name: str
    scenario: model.Scenario


def runs():
    """The bench's model runs: bring-up at each offset, with the wakes at +-100 ppm, and a noise-free run."""
    chosen = []
    for ppm in PPMS:
        idles, stop_after = [], None
        if ppm:
            idles = [(RUN_STATE, CHECK_WORDS, IDLES[0])] + [(RUN_STATE, WAKE_WORDS, length) for length in IDLES[1:]]
            stop_after = (RUN_STATE, WAKE_WORDS)
        chosen.append(Run(f"bringup_{ppm:+.0f}ppm", model.bringup_scenario(ppm, idles, stop_after)))
    chosen.append(Run("noise_free_+100ppm", model.bringup_scenario(100.0, noise=False)))
    return chosen


def lock_time(result):
    """Start of the words after bring-up: the bring-up figure's own instant."""
    return model.RESET_RELEASE + model.bringup_us(result) * 1e-6


def figures(results, params):
    """The bench's figures from finished runs, keyed by run name (see runs()).

    A run whose link does not come up in its window, or does not come back in a wake's window,
    or that fails one of the model's assertions (a link that drops after lock, say), is the
    design's failure and not the bench's: its reason goes under "down" and the figures that need
    that link are left out. Bits count only on runs that came up and kept every assertion, so a
    bring-up that did not finish or broke one leaves bits at 0.
    """
    down = {}
    bringups = {}
    for name, result in results.items():
        if result.failures:
            time, check, message = result.failures[0]
            down[f"assertions of {name}"] = (f"{len(result.failures)} failures, first at {time * 1e6:.4f} us: "
                                             f"{check}: {message}")
            continue
        try:
            value = model.bringup_us(result)
        except model.LinkDown as error:
            down[f"bring-up of {name}"] = str(error)
            continue
        if not name.startswith("noise_free"):
            bringups[name] = value
    if down:
        return {"down": down, "bits": 0}

    wakes = {}
    checks = {}
    for ppm in (100.0, -100.0):
        name = f"bringup_{ppm:+.0f}ppm"
        result = results[name]
        for index, length in enumerate(IDLES):
            wake = f"{length * 1e6:g} us at {ppm:+.0f} ppm"
            try:
                wakes[wake] = model.wake_us(result, index)
            except model.LinkDown as error:
                down[f"wake after {wake}"] = str(error)
        checks[name] = model.checked_bits(result, lock_time(result))

    noise_free = results["noise_free_+100ppm"]
    clean = model.checked_bits(noise_free, lock_time(noise_free))
    estimate, sigmas = model.margin_1e12_mv(clean["margin_mv"], params, noise_free.registers, noise_free.end,
                                            noise_free.scenario.ppm)
    found = {
        "down": down,
        "bringup_us": max(bringups.values()),
        "errors": sum(c["errors"] for c in checks.values()),
        "bits": min(c["bits"] for c in checks.values()),
        "margin_mv": min(c["margin_mv"] for c in checks.values()),
        "margin_1e12_mv": estimate,
        "noise_free_margin_mv": clean["margin_mv"],
        "sigmas": sigmas,
        "bringups": bringups,
        "wakes": wakes,
    }
    if not down:
        found["wake_us"] = max(wakes.values())
    return found


def budget_margin(params, result):
    """Budget of the corner at the registers that the logic found on the model (budget.margin)."""
    registers = result.registers
    inputs = dict(params)
    for side in ("a", "b"):
        inputs[f"phase_{side}"] = model.sampling_phase(params, registers, result.end, result.scenario.ppm, side)
        inputs[f"weights_{side}"] = {name: registers[f"bank_{side}"][name]
                                     for name in ("wpre", "w1", "w2", "w3", "dfe")}
        inputs[f"residual_{side}"] = budget.residual_offsets(params[f"offset_{side}"],
                                                             params[f"ladder_{side}"],
                                                             registers[f"trims_{side}"])
    try:
        return budget.margin(inputs)
    except budget.BudgetError as error:
        raise model.ModelError(f"budget: {error}") from None


def measured_params(workdir):
    # the block benches live in their own module, so a missing one fails here
    try:
        from geoflash import blocks
    except ImportError as error:
        raise model.ModelError(f"the block measurements cannot be loaded: {error}") from None

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise model.ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    wire = wires.setting()
    return blocks.measure(workdir / "blocks", header, netlist, vdd, wire)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, help="run the model on this parameter file")
    parser.add_argument("--simulator", choices=model.SIMULATORS, default=None)
    args = parser.parse_args()

    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="model-"))
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        if args.params:
            params = model.read_params(args.params)
            source = args.params
        else:
            params = measured_params(workdir)
            source = model.write_params(workdir / "model.params", params,
                                        title=f"geoflash model parameters, corner {params['corner']}, measured "
                                              f"by benches/model.py on the schematic")
            print(f"model parameters measured at {params['corner']} and written to {source}")

        model.build(workdir, args.simulator)
        print(f"cpu build: {model.build.cpu_seconds:.1f} s")
        results = {}
        for run in runs():
            # an assertion that fails is the design's, so it is reported with the figures
            result = model.run(workdir, source, run.scenario, name=run.name, simulator=args.simulator,
                               strict=False)
            results[run.name] = result
            print(f"cpu {run.name}: {result.cpu_seconds:.1f} s for {result.end * 1e6:.1f} us simulated")
        found = figures(results, params)
    except model.ModelError as error:
        sys.exit(f"model: {error}")

    for what, reason in found["down"].items():
        print(f"the design failed on the model: {what}: {reason}")
    if "bringup_us" not in found:
        # no bring-up, wake, error or margin figure exists without a link; bits checked after lock are none
        print(f"bits = {found['bits']}")
        return
    for name, value in found["bringups"].items():
        print(f"bring-up {name}: {value:.3f} us")
    for name, value in found["wakes"].items():
        print(f"wake after {name}: {value:.3f} us")
    sigmas = found["sigmas"]
    print(f"the runs add {params['noise'] * 1e3:.3f} mV rms of noise at the hold node and {params['jitter'] * 1e12:.3f} ps "
          f"rms of sampling jitter (assumed, not measured); the noise-free run adds neither")
    print(f"bringup_us = {found['bringup_us']:.3f}")
    if "wake_us" in found:
        print(f"wake_us = {found['wake_us']:.3f}")
    print(f"errors = {found['errors']}")
    print(f"bits = {found['bits']}")
    print(f"margin_mv = {found['margin_mv']:.2f}")
    print(f"margin_1e12_mv = {found['margin_1e12_mv']:.2f}")
    print(f"margin_1e12_mv is an estimate: noise-free margin {found['noise_free_margin_mv']:.2f} mV less "
          f"{sigmas['q']:.3f} sigma of {sigmas['sigma_mv']:.3f} mV (sub-ADC {sigmas['side']}), from noise "
          f"{sigmas['noise_mv']:.3f} mV rms and jitter {sigmas['jitter_ps']:.3f} ps rms (assumed, not measured) "
          f"times {sigmas['slope_mv_per_ps']:.3f} mV/ps, through an FFE gain of {sigmas['ffe_gain']:.3f}")
    try:
        found_budget = budget_margin(params, results["noise_free_+100ppm"])
    except model.ModelError as error:
        sys.exit(f"model: {error}")
    for line in budget.report(found_budget):
        print(f"budget: {line}")
    print(f"budget_margin_mv = {found_budget['margin_mv']:.2f}")

if __name__ == "__main__":
    main()
