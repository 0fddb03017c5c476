"""PRBS7 pattern and the bench transmitter that sends it into the channel."""

import math
import numbers


def prbs7(count, state=0x7F):
    """`count` bits of x^7 + x^6 + 1.

    The register holds the last seven bits sent, newest in bit 0, and each new
    bit is bit 6 xor bit 5, so b[n] = b[n-7] ^ b[n-6]. From the all-ones state
    the pattern starts with six zeros and then a one.
    """
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count <= 0:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    if isinstance(state, bool) or not isinstance(state, numbers.Integral) or not 0 < state < 128:
        raise ValueError(f"state must be a nonzero 7-bit value, got {state!r}")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def _positive(name, value):
    if (isinstance(value, bool) or not isinstance(value, numbers.Real)
            or not math.isfinite(value) or value <= 0):
        raise ValueError(f"{name} must be positive, got {value!r}")
    return float(value)


def _bits(bits):
    checked = []
    for index, bit in enumerate(bits):
        if isinstance(bit, numbers.Integral) and not isinstance(bit, bool) and bit in (0, 1):
            checked.append(int(bit))
        else:
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
    if not checked:
        raise ValueError("no bits to send")
    return checked


def tx_levels(bits, ui=125e-12, start=0.0, edge=20e-12, swing=1.2, cm=0.35):
    """Breakpoints (time, p level, n level) of the open-circuit transmitter.

    Both sides sit at cm until `start`. The edge into bit k starts at
    start + k*ui and is linear over `edge` (0 to 100 %), and bit k then holds
    cm + swing/4 on the p side and cm - swing/4 on the n side for a one.
    """
    bits = _bits(bits)
    ui = _positive("ui", ui)
    edge = _positive("edge", edge)
    swing = _positive("swing", swing)
    if edge >= ui:
        raise ValueError(f"edge {edge!r} must be shorter than ui {ui!r}")
    if (isinstance(start, bool) or not isinstance(start, numbers.Real)
            or not math.isfinite(start) or start < 0):
        raise ValueError(f"start must be zero or positive, got {start!r}")
    if isinstance(cm, bool) or not isinstance(cm, numbers.Real) or not math.isfinite(cm):
        raise ValueError(f"cm must be a number, got {cm!r}")

    points = [(0.0, 0.0)]
    level = 0.0
    for k, bit in enumerate(bits):
        target = 1.0 if bit else -1.0
        if target == level:
            continue
        begin = start + k * ui
        if begin > points[-1][0]:
            points.append((begin, level))
        points.append((begin + edge, target))
        level = target
    quarter = swing / 4
    return [(t, cm + quarter * x, cm - quarter * x) for t, x in points]


def _pwl(name, node, pairs, per_line):
    text = [f"{t:.9g} {v:.9g}" for t, v in pairs]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(text), per_line):
        lines.append("+ " + " ".join(text[first:first + per_line]))
    lines[-1] += ")"
    return lines


def tx_source_lines(bits, ui=125e-12, start=0.0, edge=20e-12, swing=1.2, cm=0.35, rs=50.0,
                    nodes=("txp", "txn"), prefix="tx", per_line=6):
    """ngspice lines for the two PWL sides of the bench transmitter, each behind `rs`.

    The open-circuit swing is `swing` peak to peak differential, so half of it
    reaches a matched load.
    """
    rs = _positive("rs", rs)
    if (len(nodes) != 2 or not all(isinstance(n, str) and n for n in nodes)
            or not isinstance(prefix, str) or not prefix):
        raise ValueError("nodes must be two node names and prefix a name")
    if isinstance(per_line, bool) or not isinstance(per_line, numbers.Integral) or per_line < 1:
        raise ValueError(f"per_line must be a positive integer, got {per_line!r}")
    levels = tx_levels(bits, ui, start, edge, swing, cm)
    lines = []
    for side, node, column in (("p", nodes[0], 1), ("n", nodes[1], 2)):
        source = f"{prefix}_src{side}"
        lines += _pwl(f"v{prefix}{side}", source, [(row[0], row[column]) for row in levels], per_line)
        lines.append(f"r{prefix}{side} {source} {node} {rs:.9g}")
    return lines
