#!/usr/bin/env python3
"""Trim reach of a comparator without mismatch, from thresholds at codes 0, the balance code and 63."""

import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import trim  # noqa: E402

CODES = (0, trim.BALANCE_CODE, trim.CODES - 1)
# the thresholds at codes 0 and 63 lie 87 to 102 mV either side of the balance threshold, and
# change sides when the trim runs the wrong way, so every code shares one bracket of +-160 mV
# about zero, read to 0.625 mV
SPAN = 0.160
STEPS = 9


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SystemExit(f"comparator_reach bench: {missing} is not set")


def thresholds(workdir, header, netlist, vdd):
    """Threshold in volts of one comparator at each code of CODES, all searched in one transient.

    A search that ends against an end of its bracket fails, because the threshold may lie beyond.
    """
    rows = [{"name": f"code{code}", "select": None, "threshold_v": 0.0, "code": code} for code in CODES]
    found = trim.measure_offsets(workdir, header, netlist, rows, vdd, span=SPAN, steps=STEPS,
                                 tag="reach", fill=False)
    missing = [f"code {code}" for code in CODES if found.get(f"code{code}") is None]
    if missing:
        raise trim.TrimError(f"the search ran off its bracket at {', '.join(missing)}")
    return {code: found[f"code{code}"] for code in CODES}


def reach_figures(values):
    """Reach towards code 0, reach towards code 63 and the shorter of the two, in volts.

    Both are signed, so a trim that moves the threshold the wrong way reads negative.
    """
    missing = [code for code in CODES if values.get(code) is None]
    if missing:
        raise trim.TrimError(f"no threshold at code {', '.join(map(str, missing))}")
    low, balance, high = (values[code] for code in CODES)
    return low - balance, balance - high, trim.reach(low, balance, high)


def main():
    header, netlist, workdir, vdd = environment()
    found = thresholds(workdir, header, netlist, vdd)
    down, up, nominal = reach_figures(found)
    print(f"reach_down_mv = {down * 1e3:.2f}")
    print(f"reach_up_mv = {up * 1e3:.2f}")
    print(f"reach_nominal_mv = {nominal * 1e3:.2f}")
    print("thresholds at codes " + ", ".join(map(str, CODES)) + ": "
          + ", ".join(f"{found[code] * 1e3:.2f}" for code in CODES) + " mV")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except trim.TrimError as error:
        print(f"comparator_reach bench failed: {error}", file=sys.stderr)
        sys.exit(1)
