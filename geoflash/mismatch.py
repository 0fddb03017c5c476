"""Fixed-seed threshold mismatch of the lane's input-pair and sampling-switch devices."""

import numpy as np

SIGMA_V = 0.010
BASE_SEED = 7001

PAIR = ("nin_p", "nin_n")
SWITCH = ("nsw_p", "nsw_n")
COMPARATOR = ("nin_p", "nin_n", "nref_p", "nref_n")


def instances():
    """Every mismatched instance of rx_afe, in seed order, with its device names."""
    rows = [("xctle", PAIR)]
    for bank in ("a", "b"):
        rows.append((f"xsa_{bank}.xth", SWITCH))
        rows += [(f"xsa_{bank}.xc{i}", COMPARATOR) for i in range(15)]
    return rows


def offsets():
    """delvtrand in volts for every device, keyed by its path below rx_afe."""
    values = {}
    for index, (instance, devices) in enumerate(instances()):
        rng = np.random.default_rng(BASE_SEED + index)
        for device, value in zip(devices, rng.normal(0.0, SIGMA_V, len(devices))):
            values[f"{instance}.{device}"] = float(value)
    return values


def alter_lines(prefix="xafe", select=None):
    """ngspice `alter` lines for the devices below `prefix`.

    `select` maps a path below rx_afe (such as 'xsa_a.xc3') to the instance path that
    holds it in another deck; paths it leaves out are skipped.
    """
    lines = []
    for path, value in offsets().items():
        instance, device = path.rsplit(".", 1)
        if select is None:
            where = f"{prefix}.{instance}" if prefix else instance
        elif instance in select:
            where = select[instance]
        else:
            continue
        lines.append(f"alter @n.{where}.{device}[delvtrand]={value:.6e}")
    return lines
