#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import clocks, wires  # noqa: E402

PERIOD = clocks.PERIOD
# the wrap is measured on a second visit to code 0 after code 127
SEQUENCE = list(range(clocks.CODES)) + [0]
# three crossings a code hold a whole high pulse of every sampler clock and its complement
READ_SLOTS = 3
# two codes in the middle of a quadrant, held as long as a boundary code, show the settling of
# an ordinary step
HELD = (16, 48)
# a period's duty counts as settled within this of its value at code 0
DUTY_SETTLED_PCT = 0.5


def schedule():
    return clocks.code_schedule(SEQUENCE, read=READ_SLOTS, held=HELD)


def windows():
    return schedule()["windows"]


def duty_cycles(rises, falls, period=PERIOD):
    """(fall time, high time in percent of a period) of every pulse with both edges found."""
    rises = np.asarray(rises, dtype=float)
    pulses = []
    for fall in np.asarray(falls, dtype=float):
        rise = rises[(rises < fall) & (rises > fall - period)]
        if rise.size:
            pulses.append((fall, 100.0 * (fall - rise[-1]) / period))
    if not pulses:
        raise ValueError("no whole clock pulse")
    return np.array(pulses)


def worst_duty(pulses, windows):
    """Duty cycle farthest from 50 % over the last pulse in each window."""
    duties = []
    for number, (start, stop) in enumerate(windows):
        inside = pulses[(pulses[:, 0] >= start) & (pulses[:, 0] < stop)]
        if inside.size == 0:
            raise ValueError(f"no whole clock pulse in window {number}")
        duties.append(inside[-1, 1])
    duties = np.array(duties)
    return float(duties[np.argmax(np.abs(duties - 50.0))])


def settled_time(pulses, final, start, tolerance=DUTY_SETTLED_PCT):
    """Time after start from which every pulse stays within tolerance of the final duty."""
    late = np.nonzero(np.abs(pulses[:, 1] - final) > tolerance)[0]
    if late.size == 0:
        return 0.0
    if late[-1] + 1 >= len(pulses):
        raise ValueError("the duty cycle never settles")
    return float(pulses[late[-1] + 1, 0] - start)


def wrapped_steps(delays):
    """Steps over codes 0 .. 127 in order, the last replaced by the measured wrap to code 0."""
    steps, span = clocks.step_figures(delays[:-1])
    steps[-1] = (delays[-1] - delays[-2] + PERIOD / 2) % PERIOD - PERIOD / 2
    return steps, span


def figures(waves, vdd, threshold, plan):
    """Every printed figure from the waves of the aperture deck and its code schedule."""
    spans = plan["windows"]
    time = waves["time"]
    reference = clocks.edge_times(time, waves["clock_i"], 0.0)
    falls_a = clocks.edge_times(time, waves["ck_a"], vdd / 2, falling=True)
    rises_a = clocks.edge_times(time, waves["ck_a"], vdd / 2)
    falls_b = clocks.edge_times(time, waves["ck_b"], vdd / 2, falling=True)
    rises_b = clocks.edge_times(time, waves["ck_b"], vdd / 2)

    # steps at the falling edge of ck_a
    delays = clocks.code_delays(reference, falls_a, spans)
    steps, span = wrapped_steps(delays)
    _, skew = clocks.sampling_figures(rises_a, falls_a, falls_b, spans)
    pulses_a = duty_cycles(rises_a, falls_a)
    pulses_b = duty_cycles(rises_b, falls_b)
    results = {
        "step_max_ps": float(np.max(steps)) * 1e12,
        "step_min_ps": float(np.min(steps)) * 1e12,
        "span_ps": span * 1e12,
        "duty_a_pct": worst_duty(pulses_a, spans),
        "duty_b_pct": worst_duty(pulses_b, spans),
        "skew_ps": skew * 1e12,
        "delay_code0_ps": float(delays[0]) * 1e12,
        "code0_repeat_ps": float((delays[-1] - delays[0] + PERIOD / 2) % PERIOD - PERIOD / 2) * 1e12,
    }
    for name, wave in (("ckb_a", waves["ckb_a"]), ("ckb_b", waves["ckb_b"])):
        rises = clocks.edge_times(time, wave, vdd / 2)
        falls = clocks.edge_times(time, wave, vdd / 2, falling=True)
        results[f"duty_{name}_pct"] = worst_duty(duty_cycles(rises, falls), spans)

    # duty loop start-up, while code 0 is held
    start = reference[0] if reference.size else 0.0
    first = spans[0]
    settle = 0.0
    for pulses in (pulses_a, pulses_b):
        held = pulses[pulses[:, 0] < first[1]]
        final = held[held[:, 0] >= first[0], 1]
        if final.size == 0:
            raise ValueError("no whole clock pulse at code 0")
        settle = max(settle, settled_time(held, final[-1], start))
    results["duty_settled_ns"] = settle * 1e9

    # aperture of each track-and-hold
    apertures = [clocks.aperture_times(time, waves[f"gate_{side}"],
                                       (waves[f"hold_{side}p"] + waves[f"hold_{side}n"]) / 2, threshold)
                 for side in ("a", "b")]
    aperture = clocks.aperture_result(waves, threshold, spans)
    aperture_steps, aperture_span = wrapped_steps(aperture["delay_a"])
    results.update({
        "switch_vth_mv": threshold * 1e3,
        "aperture_delay_code0_a_ps": float(aperture["delay_a"][0]) * 1e12,
        "aperture_delay_code0_b_ps": float(aperture["delay_b"][0]) * 1e12,
        "aperture_skew_ps": float(aperture["skew"][np.argmax(np.abs(aperture["skew"]))]) * 1e12,
        "aperture_step_max_ps": float(np.max(aperture_steps)) * 1e12,
        "aperture_step_min_ps": float(np.min(aperture_steps)) * 1e12,
        "aperture_span_ps": aperture_span * 1e12,
        "aperture_after_ck_ps": float(np.mean((aperture["delay_a"] - delays + PERIOD / 2) % PERIOD
                                              - PERIOD / 2)) * 1e12,
    })

    # settling after a code step, at the codes held long
    ordinary = plan["held"] & ~plan["boundary"]
    settle, read = clocks.code_settling(reference, apertures, plan, ordinary)
    results.update(code_settle_ps=settle * 1e12, code_read_ps=read * 1e12)
    settle, read = clocks.code_settling(reference, apertures, plan, plan["boundary"])
    results.update(boundary_settle_ps=settle * 1e12, boundary_read_ps=read * 1e12)
    return results


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    plan = schedule()
    waves, threshold, log, cpu = clocks.run_aperture_deck(workdir, header, netlist, wires.setting(),
                                                          SEQUENCE, schedule=plan)
    for name, value in figures(waves, vdd, threshold, plan).items():
        print(f"{name} = {value:.4f}")
    print(f"duty_loop_start_v = {waves['loop_start']:.4f}")

    currents = [line for line in log.splitlines() if line.strip().startswith("supply_current")]
    if len(currents) != 1:
        raise RuntimeError("no supply current in the ngspice output")
    current = float(currents[0].split("=")[1].split()[0])
    # interpolator, clock driver, bias block and the sampler clock loads
    print(f"power_mw = {abs(current) * vdd * 1e3:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    # the stepped-code deck alone, by ngspice's own count, over the time it simulates
    print(f"cpu_s_per_ns = {clocks.transient_seconds(log) / (plan['stop'] * 1e9):.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"interpolator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
