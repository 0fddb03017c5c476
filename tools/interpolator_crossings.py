#!/usr/bin/env python3
"""Interpolator bench at the crossed corners, outside the sign-off run."""

import argparse
import importlib.util
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import clocks  # noqa: E402

CELLS = ["phase_interp", "clock_driver", "bias", "track_hold", "comparator"]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice"

# name: process, vdd, temperature, rspread, cspread
CROSSINGS = {
    "ss_hot_high_vdd": ("SS", 0.735, 100, 1.15, 1.15),
    "ss_cold_high_vdd": ("SS", 0.735, -40, 1.15, 1.15),
    "ff_hot_low_vdd": ("FF", 0.665, 100, 0.85, 0.85),
    "ss_hot_fast_rc": ("SS", 0.665, 100, 0.85, 0.85),
    "ss_cold_fast_rc": ("SS", 0.665, -40, 0.85, 0.85),
    "ff_hot_slow_rc": ("FF", 0.735, 100, 1.15, 1.15),
    "ff_cold_slow_rc": ("FF", 0.735, -40, 1.15, 1.15),
}


def header_text(name, process, vdd, temperature, rspread, cspread):
    return (f"* {name}\n"
            f".include {PDK / f'7nm_{process}.pm'}\n"
            ".option seed=1\n"
            f".temp {temperature}\n"
            f".param vdd={vdd}\n"
            f".param rspread={rspread}\n"
            f".param cspread={cspread}\n")


def prepare(name, outdir):
    process, vdd, temperature, rspread, cspread = CROSSINGS[name]
    workdir = outdir / name
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(header_text(name, process, vdd, temperature, rspread, cspread))
    netlist = workdir / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
    return workdir, header, netlist, vdd, temperature


def run_codes(name, outdir, codes):
    """Duty cycles and apertures from the bench's deck at a few codes only."""
    workdir, header, netlist, vdd, _ = prepare(name, outdir)
    spec = importlib.util.spec_from_file_location("interpolator_bench", ROOT / "benches" / "interpolator.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    waves, threshold, _, cpu = clocks.run_aperture_deck(workdir, header, netlist, bench.WIRE, codes)
    # the step figures need every code, so only these are kept
    kept = ("duty_a_pct", "duty_b_pct", "duty_ckb_a_pct", "duty_ckb_b_pct", "duty_settled_ns",
            "aperture_delay_code0_a_ps", "aperture_skew_ps", "aperture_after_ck_ps")
    every = bench.figures(waves, vdd, threshold, clocks.code_windows(len(codes)))
    figures = {key: every[key] for key in kept}
    figures["cpu_s"] = cpu
    text = "".join(f"{key} = {value:.4f}\n" for key, value in figures.items())
    (workdir / "figures.txt").write_text(f"codes {codes}\n" + text)
    return figures


def run(name, outdir):
    workdir, header, netlist, vdd, temperature = prepare(name, outdir)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(workdir), SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=name,
                       SIGNOFF_TEMP=str(temperature))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "interpolator.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    (workdir / "figures.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: {result.stderr.strip()}")
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", default=list(CROSSINGS))
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--codes", type=int, nargs="+",
                        help="run the deck at these codes only and print duty cycles and apertures")
    args = parser.parse_args(argv)
    outdir = pathlib.Path(args.out)
    failed = 0
    for name in args.names:
        try:
            figures = run_codes(name, outdir, args.codes) if args.codes else run(name, outdir)
        except (RuntimeError, ValueError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(name + " " + " ".join(f"{key}={float(value):.4f}" for key, value in figures.items()),
              flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
