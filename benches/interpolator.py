#!/usr/bin/env python3
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import clocks  # noqa: E402

MARKER = "interpolator bench complete"
PERIOD = clocks.PERIOD
SETTLE = 6 * PERIOD
PERIODS_PER_CODE = 2
BIT_EDGE = 20e-12
# a 2 ps step limit moves the code steps by less than 0.05 ps against 1 ps, at half the cost
TIME_STEP = 2e-12
# the wrap is measured on a second visit to code 0 after code 127
SEQUENCE = list(range(clocks.CODES)) + [0]


def code_bits(code):
    """quad1, quad0 and therm0 .. therm31 levels (0 or 1) for one interpolator code."""
    if not 0 <= code < clocks.CODES:
        raise ValueError(f"code {code} out of range")
    quad, count = divmod(code, clocks.CELLS)
    therm = [1 if j < count else 0 for j in range(clocks.CELLS)]
    return [quad >> 1, quad & 1] + therm


def code_start(index):
    return SETTLE + index * PERIODS_PER_CODE * PERIOD


def windows():
    """Measuring window of every code: its last period, a full period after the code changed."""
    return [(code_start(index) + (PERIODS_PER_CODE - 1) * PERIOD, code_start(index + 1))
            for index in range(len(SEQUENCE))]


def control_lines():
    names = ["pi_quad1", "pi_quad0"] + [f"pi_therm{j}" for j in range(clocks.CELLS)]
    levels = np.array([code_bits(code) for code in SEQUENCE])
    lines = ["* interpolator code, one logic output of about 1 kohm per bit"]
    for column, name in enumerate(names):
        points = [f"0 {{{levels[0, column]}*vdd}}"]
        for index in range(1, len(SEQUENCE)):
            if levels[index, column] != levels[index - 1, column]:
                start = code_start(index) - BIT_EDGE
                points.append(f"{start:.6e} {{{levels[index - 1, column]}*vdd}}")
                points.append(f"{code_start(index):.6e} {{{levels[index, column]}*vdd}}")
        lines.append(f"v{name} {name}_src 0 pwl(" + " ".join(points) + ")")
        lines.append(f"r{name} {name}_src {name} 1k")
    return lines


def deck(header, netlist, stop):
    therm = " ".join(f"pi_therm{j}" for j in range(clocks.CELLS))
    lines = [
        "interpolator delay over all codes",
        f".include {header}",
        f".include {netlist}",
        "* doubled wire loads on the interpolator output and the sampler clocks",
        ".param wire=2",
        "",
        "* supply and enables",
        "vdd vdd 0 {vdd}",
        "ren en vdd 1k",
        "ren_a en_a vdd 1k",
        "ren_b en_b vdd 1k",
        "",
        "* bias block; the ctle mirror diode it sinks from is a pmos diode here",
        "xbias ibias_ctle ibias_pi en vdd 0 bias",
        "Nctle_diode ibias_ctle ibias_ctle vdd vdd pmos_lvt l=20n nfin=10",
        "",
        "* bench quadrature clocks",
    ]
    lines += clocks.quadrature_source_lines(nodes=("ckip", "ckin", "ckqp", "ckqn"))
    lines += [""] + control_lines() + [
        "",
        "* interpolator and clock driver with their wires",
        "xpi ckip ckin ckqp ckqn pi_quad0 pi_quad1",
        f"+ {therm}",
        "+ pip pin ibias_pi vdd 0 phase_interp",
        "cpi_p pip 0 {10f*wire*cspread}",
        "cpi_n pin 0 {10f*wire*cspread}",
        "xclk pip pin en_a en_b ck_a ckb_a ck_b ckb_b clk_adc vdd 0 clock_driver",
        "",
        "* sampler loads as capacitors: 64 fins of switch gate and the gate pass devices on ck,",
        "* 32 fins of dummy and 15 comparator clock pins of about 1.5 fF on ckb, and the wires",
        "cck_a ck_a 0 {4f+15f*wire*cspread}",
        "cck_b ck_b 0 {4f+15f*wire*cspread}",
        "cckb_a ckb_a 0 {2f+22.5f+15f*wire*cspread}",
        "cckb_b ckb_b 0 {2f+22.5f+15f*wire*cspread}",
        "cclk_adc clk_adc 0 {3f*wire*cspread+0.5f}",
        "",
        ".save v(ckip_src) v(ckin_src) v(ck_a) v(ck_b) v(pip) v(pin) i(vdd)",
        f".tran {TIME_STEP:g} {stop:.6e}",
        ".options method=gear",
        ".control",
        "run",
        "wrdata waves.txt v(ckip_src,ckin_src) v(ck_a) v(ck_b) v(pip,pin)",
        "meas tran supply_current avg i(vdd) from=" + f"{SETTLE:.6e} to={stop:.6e}",
        f"echo {MARKER}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_waves(path, columns):
    """Time and columns of an ngspice wrdata file with `columns` vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"unreadable wave file {path}: {error}") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise ValueError(f"{path} holds {data.shape} values, not {columns} vectors")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def figures(time, clock_i, ck_a, ck_b, vdd, output=None):
    """Every printed figure from the bench waveforms; output is the interpolator's differential."""
    reference = clocks.edge_times(time, clock_i, 0.0)
    falls_a = clocks.edge_times(time, ck_a, vdd / 2, falling=True)
    rises_a = clocks.edge_times(time, ck_a, vdd / 2)
    falls_b = clocks.edge_times(time, ck_b, vdd / 2, falling=True)

    spans = windows()
    delays = clocks.code_delays(reference, falls_a, spans)
    # codes 0 .. 127 in order, then the wrap back to the second visit of code 0
    steps, span = clocks.step_figures(delays[:-1])
    wrap = (delays[-1] - delays[-2] + PERIOD / 2) % PERIOD - PERIOD / 2
    steps[-1] = wrap

    duty, skew = clocks.sampling_figures(rises_a, falls_a, falls_b, spans)
    results = {
        "step_max_ps": float(np.max(steps)) * 1e12,
        "step_min_ps": float(np.min(steps)) * 1e12,
        "span_ps": span * 1e12,
        "duty_pct": duty,
        "skew_ps": skew * 1e12,
        "delay_code0_ps": float(delays[0]) * 1e12,
        "code0_repeat_ps": float((delays[-1] - delays[0] + PERIOD / 2) % PERIOD - PERIOD / 2) * 1e12,
    }
    if output is not None:
        swings = [np.ptp(output[(time >= start) & (time < stop)]) for start, stop in spans]
        results["swing_min_mv"] = float(np.min(swings)) * 1e3
    return results


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")

    stop = code_start(len(SEQUENCE))
    (workdir / "interpolator.sp").write_text(deck(header, netlist, stop))
    run = subprocess.run(["ngspice", "-b", "interpolator.sp"], cwd=workdir,
                         capture_output=True, text=True)
    (workdir / "interpolator.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or MARKER not in run.stdout:
        raise RuntimeError(f"ngspice did not complete (exit {run.returncode}), "
                           f"see {workdir / 'interpolator.log'}")

    time, (clock_i, ck_a, ck_b, output) = read_waves(workdir / "waves.txt", 4)
    for name, value in figures(time, clock_i, ck_a, ck_b, vdd, output).items():
        print(f"{name} = {value:.4f}")
    currents = [line for line in run.stdout.splitlines() if line.strip().startswith("supply_current")]
    if len(currents) != 1:
        raise RuntimeError("no supply current in the ngspice output")
    current = float(currents[0].split("=")[1].split()[0])
    # interpolator, clock driver, bias block and the sampler clock loads
    print(f"power_mw = {abs(current) * vdd * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"interpolator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
