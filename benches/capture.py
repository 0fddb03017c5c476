#!/usr/bin/env python3
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import capture  # noqa: E402

# doubled wire loads on the sampling network and the interpolator output
WIRE = 2


def main():
    header, netlist, workdir, vdd = capture.environment()
    result = capture.measure(workdir, header, netlist, vdd, wire=WIRE)

    rows = ["side comparator time_ps sense transition_ps kind overdrive_mv delay_ps setup_ps hold_ps"]
    for side, k, moment, sense, slew, kind, overdrive, delay, setup, hold in result["edges"]:
        rows.append(f"{side} {k} {moment * 1e12:.2f} {sense:+d} {slew * 1e12:.2f} {kind} "
                    f"{overdrive * 1e3:.2f} {delay * 1e12:.2f} {setup * 1e12:.2f} {hold * 1e12:.2f}")
    (workdir / "edges.txt").write_text("\n".join(rows) + "\n")

    for name, value in result["figures"].items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"replica_mv = {result['replica_mv']:.3f}")
    print(f"duty_loop_start_v = {result['loop_start_v']:.4f}")
    print(f"cpu_s_per_ns = {result['cpu_s_per_ns']:.2f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (capture.CaptureError, RuntimeError, ValueError) as error:
        print(f"capture bench failed: {error}", file=sys.stderr)
        sys.exit(1)
