#!/usr/bin/env python3
"""Training trace of a bring-up on the real-number model: interpolator code, CDR integrator,
weights, data levels and comparator trims of both sub-ADCs against time, with the sequencer's
steps."""

import argparse
import dataclasses
import io
import sys
import tempfile
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from geoflash import model  # noqa: E402

STEPS = {0: "reset", 1: "trim", 2: "CDR acquire", 3: "LMS adapt", 4: "PRBS lock", 5: "run"}
STEP_COLOURS = {0: "0.85", 1: "tab:orange", 2: "tab:purple", 3: "tab:green", 4: "tab:red", 5: "tab:blue"}
TAPS = ("wpre", "w1", "w2", "w3", "dfe", "dc")
TAP_COLOURS = dict(zip(TAPS, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")))
# the plot ends this far into the run step, and main prints the ranges after it
RUN_SHOWN = 2e-6


class TraceError(RuntimeError):
    pass


def trace_columns(trace):
    """Trace rows of geoflash.model.read_trace as named columns: time in s, the bank registers
    decoded as geoflash.model.decode_bank does (signed weights, unsigned level), and the trims
    both by name (trim_a0) and as trims_a and trims_b, one row a trace row and one column a
    comparator."""
    trace = np.asarray(trace)
    if trace.ndim != 2 or trace.shape[1] != len(model.TRACE_COLUMNS):
        raise TraceError(f"a trace row holds {len(model.TRACE_COLUMNS)} columns, not {trace.shape[1:]}")
    if trace.shape[0] == 0:
        raise TraceError("the trace is empty")
    columns = {name: trace[:, index] for index, name in enumerate(model.TRACE_COLUMNS)}
    columns["time"] = columns["time"] * 1e-12
    for side in ("a", "b"):
        raw = np.stack([columns[f"{name}_{side}"] for name in TAPS + ("level",)], axis=1)
        decoded = [model.decode_bank(row) for row in raw]
        for name in TAPS + ("level",):
            columns[f"{name}_{side}"] = np.array([bank[name] for bank in decoded])
        trims = np.stack([columns[f"trim_{side}{i}"] for i in range(model.COMPARATORS)], axis=1)
        if trims.min() < 0 or trims.max() > 63:
            raise TraceError(f"a trim of sub-ADC {side.upper()} is outside 0..63")
        columns[f"trims_{side}"] = trims
    return columns


def trims_settled(columns, spans):
    """Time (s) of the first trace row that holds the final trims, and the trims of the last
    trace row, per sub-ADC.

    The final codes reach the pins on the edge that ends the trim step, so a move may first show
    in the row after it. Raises TraceError when a trim moves later than that.
    """
    trim_ends = [stop for state, _, stop in spans if state == 1]
    if not trim_ends:
        raise TraceError("the run has no trim step")
    trim_end = trim_ends[-1]
    time = columns["time"]
    moved = np.zeros(len(time), dtype=bool)
    for side in ("a", "b"):
        moved[1:] |= np.any(np.diff(columns[f"trims_{side}"], axis=0) != 0, axis=1)
    if not moved.any():
        raise TraceError("no trim moved in the trace")
    last = np.flatnonzero(moved)[-1]
    if time[last - 1] >= trim_end:
        raise TraceError(f"a trim moved between {time[last - 1] * 1e6:.3f} and {time[last] * 1e6:.3f} us, "
                         f"after the trim step ended at {trim_end * 1e6:.3f} us")
    return float(time[last]), {side: [int(code) for code in columns[f"trims_{side}"][-1]] for side in ("a", "b")}


def step_spans(events, end):
    """(state, start, stop) of every sequencer step from the run's state events, the last one
    closed at `end` (s)."""
    entries = [(event.time, event.value) for event in events if event.name == "state"]
    if not entries:
        raise TraceError("the run logged no sequencer step")
    times = [entry[0] for entry in entries]
    if any(b < a for a, b in zip(times, times[1:])):
        raise TraceError("the step entries are out of order")
    if times[-1] > end:
        raise TraceError(f"a step starts at {times[-1] * 1e6:.3f} us, after the end at {end * 1e6:.3f} us")
    unknown = sorted({value for _, value in entries} - set(STEPS))
    if unknown:
        raise TraceError(f"step {unknown[0]} is not a sequencer step")
    stops = times[1:] + [end]
    return [(value, start, stop) for (start, value), stop in zip(entries, stops)]


def plot(columns, spans, registers, corner, shown, target):
    micro = columns["time"] * 1e6
    keep = columns["time"] <= shown
    micro = micro[keep]

    figure = plt.figure(figsize=(8.0, 8.8), dpi=100)
    grid = figure.add_gridspec(7, 2, width_ratios=[4, 1.1], height_ratios=[0.3, 1.2, 1.2, 1.2, 0.8, 0.35, 1.5],
                               hspace=0.15, wspace=0.42)
    strip = figure.add_subplot(grid[0, 0])
    phase = figure.add_subplot(grid[1, 0], sharex=strip)
    bank_a = figure.add_subplot(grid[2, 0], sharex=strip)
    bank_b = figure.add_subplot(grid[3, 0], sharex=strip)
    levels = figure.add_subplot(grid[4, 0], sharex=strip)
    final = figure.add_subplot(grid[2:4, 1])
    search = grid[6, :].subgridspec(1, 2, wspace=0.08)
    search_a = figure.add_subplot(search[0, 0])
    search_b = figure.add_subplot(search[0, 1], sharex=search_a, sharey=search_a)

    # sequencer steps
    for state, start, stop in spans:
        if start > shown:
            continue
        stop = min(stop, shown)
        strip.broken_barh([(start * 1e6, (stop - start) * 1e6)], (0, 1), color=STEP_COLOURS[state],
                          label=f"{STEPS[state]} {start * 1e6:.3f} us")
        for axis in (phase, bank_a, bank_b, levels):
            axis.axvline(start * 1e6, color="0.6", linewidth=0.6, linestyle=":")
    strip.set_yticks([])
    strip.set_ylim(0, 1)
    strip.legend(loc="lower left", bbox_to_anchor=(0, 1.05), ncol=3, fontsize=7, frameon=False,
                 handlelength=1.2, columnspacing=1.0)
    figure.suptitle(f"Bring-up on the model, {corner}, 0 ppm: sequencer step entries, pi_code, weights, "
                    "levels and trims (tools/plot_training.py)", fontsize=9, y=0.99)

    # interpolator and CDR integrator
    phase.step(micro, columns["pi_code"][keep], where="post", color="black", linewidth=1, label="pi_code")
    phase.set_ylabel("pi_code", fontsize=8)
    integrator = phase.twinx()
    integrator.step(micro, columns["frequency"][keep], where="post", color="tab:cyan", linewidth=0.6)
    integrator.set_ylabel("CDR integrator", fontsize=7, color="tab:cyan")
    integrator.tick_params(axis="y", labelsize=7, colors="tab:cyan")

    # weights
    for axis, side in ((bank_a, "a"), (bank_b, "b")):
        for name in TAPS:
            axis.step(micro, columns[f"{name}_{side}"][keep], where="post", color=TAP_COLOURS[name],
                      linewidth=0.8, label=name)
        axis.set_ylabel(f"bank {side.upper()} weights", fontsize=8)
        axis.set_ylim(-4.5, 4.5)
    bank_a.legend(loc="upper left", ncol=len(TAPS), fontsize=6, frameon=False, handlelength=1.2,
                  columnspacing=0.8)

    # data levels
    for side, style in (("a", "-"), ("b", "--")):
        levels.step(micro, columns[f"level_{side}"][keep], style, where="post", color="tab:gray", linewidth=0.9,
                    label=f"level {side.upper()}")
    levels.set_ylabel("level", fontsize=8)
    levels.legend(loc="lower right", fontsize=7)
    levels.set_xlabel("time (us)", fontsize=8)
    levels.set_xlim(0, shown * 1e6)
    for axis in (strip, phase, bank_a, bank_b):
        plt.setp(axis.get_xticklabels(), visible=False)
    for axis in (phase, bank_a, bank_b, levels):
        axis.tick_params(labelsize=7)
        axis.grid(True, alpha=0.3)

    # trim search, on its own time scale so that every comparator's steps can be read
    trim_start, trim_stop = [(start, stop) for state, start, stop in spans if state == 1][-1]
    margin = 0.08 * (trim_stop - trim_start)
    window = columns["time"] <= trim_stop + margin
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, model.COMPARATORS))
    for axis, side in ((search_a, "a"), (search_b, "b")):
        axis.axvspan(trim_start * 1e6, trim_stop * 1e6, color=STEP_COLOURS[1], alpha=0.12, linewidth=0)
        for i in range(model.COMPARATORS):
            axis.step(columns["time"][window] * 1e6, columns[f"trims_{side}"][window, i], where="post",
                      color=colours[i], linewidth=0.7)
        axis.set_title(f"sub-ADC {side.upper()} trims in the trim step", fontsize=8)
        axis.set_xlabel("time (us)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, alpha=0.3)
    search_a.set_xlim(0, (trim_stop + margin) * 1e6)
    search_a.set_ylim(0, 63)
    search_a.set_yticks([0, 16, 32, 48, 63])
    search_a.set_ylabel("trim code", fontsize=8)
    plt.setp(search_b.get_yticklabels(), visible=False)
    scale = plt.cm.ScalarMappable(cmap=matplotlib.colors.ListedColormap(colours),
                                  norm=matplotlib.colors.Normalize(-0.5, model.COMPARATORS - 0.5))
    bar = figure.colorbar(scale, ax=[search_a, search_b], fraction=0.025, pad=0.015, ticks=[0, 7, 14])
    bar.set_label("comparator", fontsize=8)
    bar.ax.tick_params(labelsize=7)

    # trims at the end of the run
    index = np.arange(len(registers["trims_a"]))
    final.plot(index, registers["trims_a"], ".-", linewidth=0.6, markersize=3, label="sub-ADC A")
    final.plot(index, registers["trims_b"], ".-", linewidth=0.6, markersize=3, label="sub-ADC B")
    final.axhline(32, color="0.5", linewidth=0.6, linestyle=":")
    final.set_ylim(0, 63)
    final.set_xlabel("comparator", fontsize=8)
    final.set_ylabel("trim code", fontsize=8)
    final.set_xticks([0, 7, 14])
    final.set_title("trims at the end\nof the run", fontsize=8)
    final.tick_params(labelsize=7)
    final.legend(loc="lower center", fontsize=7)
    final.grid(True, alpha=0.3)

    # a 256-colour palette keeps the committed figure near a third of its RGBA size
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", bbox_inches="tight")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB")
    target.parent.mkdir(parents=True, exist_ok=True)
    image.quantize(256, method=Image.Quantize.FASTOCTREE, dither=Image.Dither.NONE).save(target, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=ROOT / "tests" / "cases" / "model_tt.params")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "img" / "training_trace_tt.png")
    parser.add_argument("--workdir", type=Path, help="keep the model run here")
    parser.add_argument("--simulator", choices=model.SIMULATORS, default=None)
    args = parser.parse_args(argv)

    started = time.process_time()
    workdir = args.workdir or Path(tempfile.mkdtemp(prefix="training-trace-"))
    try:
        params = model.read_params(args.params)
        model.build(workdir, args.simulator)
        # a trim trial lasts six words, so the trace is taken every word to show each one
        scenario = dataclasses.replace(model.bringup_scenario(0.0), trace_every=1)
        result = model.run(workdir, args.params, scenario, name="bringup", simulator=args.simulator)
        bringup = model.bringup_us(result)
        columns = trace_columns(result.trace)
        spans = step_spans(result.events, result.end)
        settled, final = trims_settled(columns, spans)
    except (model.ModelError, TraceError) as error:
        sys.exit(f"training trace: {error}")

    run_entry = next((start for state, start, _ in spans if state == 5), None)
    if run_entry is None:
        sys.exit("training trace: the run step was never reached")
    for side in ("a", "b"):
        if final[side] != result.registers[f"trims_{side}"]:
            sys.exit(f"training trace: the trace ends with trims_{side} {final[side]}, the registers hold "
                     f"{result.registers[f'trims_{side}']}")
    shown = min(run_entry + RUN_SHOWN, result.end)
    plot(columns, spans, result.registers, params["corner"], shown, args.output)

    for state, start, stop in spans:
        print(f"{STEPS[state]}: {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    print(f"bring-up {bringup:.3f} us, run ends at {result.end * 1e6:.3f} us, plotted to {shown * 1e6:.3f} us")
    later = columns["time"] > shown
    if later.any():
        print(f"after {shown * 1e6:.3f} us: pi_code {columns['pi_code'][later].min()} to "
              f"{columns['pi_code'][later].max()}, every weight of both banks within "
              f"{max(np.abs(columns[f'{n}_{s}'][later]).max() for n in TAPS for s in 'ab')} of 0, levels "
              f"{min(columns[f'level_{s}'][later].min() for s in 'ab')} to "
              f"{max(columns[f'level_{s}'][later].max() for s in 'ab')}")
    shown_rows = ~later
    print(f"to {shown * 1e6:.3f} us: every weight within "
          f"{max(np.abs(columns[f'{n}_{s}'][shown_rows]).max() for n in TAPS for s in 'ab')} of 0")
    trim_stop = [stop for state, _, stop in spans if state == 1][-1]
    print(f"trims final from {settled * 1e6:.3f} us, the trim step ends at {trim_stop * 1e6:.3f} us")
    for side in ("a", "b"):
        print(f"final trims_{side} {final[side]}")
    print(f"trace every {result.scenario.trace_every} words, {len(columns['time'])} rows; cpu of the model "
          f"build and run {model.build.cpu_seconds + result.cpu_seconds:.1f} s, of this script "
          f"{time.process_time() - started:.1f} s")
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
