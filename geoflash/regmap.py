"""Register map of rx_core and the codes.txt preload of the co-simulation wrapper."""

import numbers
from pathlib import Path

CONTROL = 0x00
PI_CODE = 0x01
STATUS = 0x02
ERRORS = 0x03
CAL_SEL = 0x04
CDR_GAIN = 0x05
CDR_OFFSET = 0x06
CDR_LOCK = 0x07
LMS_STEP = 0x08
LMS_CONTROL = 0x09
LIMITS = 0x0A
TRIM_A = 0x10
TRIM_B = 0x20
BANK_A = 0x30
BANK_B = 0x38
SEQUENCE = 0x40
FAIL_A = 0x41
FAIL_B = 0x42
FREQUENCY = 0x43
CAL_WORD = 0x44

# offset of the data level in a bank, adapted by the LMS and not preloaded
LEVEL = 6

BANK_FIELDS = ("wpre", "w1", "w2", "w3", "dfe", "dc")
FIELD_BITS = {"wpre": 7, "w1": 7, "w2": 7, "w3": 7, "dfe": 8, "dc": 8}

CAL_EN = 1 << 0
CLK_EN_A = 1 << 1
CLK_EN_B = 1 << 2
CHECK_ENABLE = 1 << 3
CHECK_CLEAR = 1 << 4
MANUAL = 1 << 5

KEYS = ("trims_a", "trims_b", "bank_a", "bank_b", "pi_code", "cal_en", "clk_en_a", "clk_en_b")


def _integer(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low}..{high}")
    return int(value)


def _bank(name, bank):
    if not isinstance(bank, dict):
        raise ValueError(f"{name} must be a dict of {', '.join(BANK_FIELDS)}")
    unknown = set(bank) - set(BANK_FIELDS)
    missing = set(BANK_FIELDS) - set(bank)
    if unknown or missing:
        raise ValueError(f"{name}: unknown {sorted(unknown)}, missing {sorted(missing)}")
    rows = []
    for offset, field in enumerate(BANK_FIELDS):
        bits = FIELD_BITS[field]
        value = _integer(f"{name}.{field}", bank[field], -(1 << (bits - 1)), (1 << (bits - 1)) - 1)
        rows.append((offset, value & ((1 << bits) - 1)))
    return rows


def _trims(name, trims):
    if not isinstance(trims, (list, tuple)) or len(trims) != 15:
        raise ValueError(f"{name} must hold 15 trim codes")
    return [_integer(f"{name}[{i}]", code, 0, 63) for i, code in enumerate(trims)]


def encode(codes):
    """Register writes (addr, value) for trims, weight banks, interpolator code and control.

    Weights are two's complement in the low 7 bits (wpre, w1 to w3) or 8 bits (dfe, dc).
    The control word selects manual mode, in which the sequencer stays in reset and
    the trims, weights and interpolator code are used as written, and it keeps the
    PRBS checker enabled and not cleared.
    """
    if not isinstance(codes, dict):
        raise ValueError("codes must be a dict")
    unknown = set(codes) - set(KEYS)
    missing = set(KEYS) - set(codes)
    if unknown or missing:
        raise ValueError(f"codes: unknown {sorted(unknown)}, missing {sorted(missing)}")

    control = MANUAL | CHECK_ENABLE
    for key, bit in (("cal_en", CAL_EN), ("clk_en_a", CLK_EN_A), ("clk_en_b", CLK_EN_B)):
        if _integer(key, codes[key], 0, 1):
            control |= bit

    writes = [(CONTROL, control), (PI_CODE, _integer("pi_code", codes["pi_code"], 0, 127))]
    for base, key in ((TRIM_A, "trims_a"), (TRIM_B, "trims_b")):
        writes += [(base + i, code) for i, code in enumerate(_trims(key, codes[key]))]
    for base, key in ((BANK_A, "bank_a"), (BANK_B, "bank_b")):
        writes += [(base + offset, value) for offset, value in _bank(key, codes[key])]
    return writes


def write_codes(path, codes):
    """Write codes.txt for the wrapper's preload, one "addr value" line in hex a register."""
    lines = [f"{addr:02x} {value:04x}\n" for addr, value in encode(codes)]
    Path(path).write_text("".join(lines))
    return Path(path)
