import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from geoflash.channel import read_table, run_ngspice, COMPLETION_MARKER  # noqa: E402
from geoflash.prbs import prbs7, tx_levels, tx_source_lines  # noqa: E402


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert len({tuple(bits[k:k + 7]) for k in range(127)}) == 127


def test_prbs7_first_bits_and_recurrence():
    bits = prbs7(20)
    assert bits[:14] == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert prbs7(7, state=0x01) == [0, 0, 0, 0, 0, 1, 1]
    longer = prbs7(200, state=0x35)
    assert all(longer[n] == longer[n - 7] ^ longer[n - 6] for n in range(7, 200))


def test_prbs7_longest_runs():
    bits = prbs7(127 + 8)
    runs = {0: 0, 1: 0}
    length = 1
    for previous, bit in zip(bits, bits[1:]):
        length = length + 1 if bit == previous else 1
        runs[bit] = max(runs[bit], length)
    assert runs == {0: 6, 1: 7}


@pytest.mark.parametrize("count, state", [(0, 0x7F), (-3, 0x7F), (2.5, 0x7F), (5, 0), (5, 0x80)])
def test_prbs7_rejects_bad_arguments(count, state):
    with pytest.raises(ValueError):
        prbs7(count, state)


def test_tx_levels_at_known_points():
    rows = tx_levels([1, 1, 0, 1], ui=125e-12, start=200e-12, edge=20e-12, swing=1.2, cm=0.35)
    times = [row[0] for row in rows]
    assert times == pytest.approx([0, 200e-12, 220e-12, 450e-12, 470e-12, 575e-12, 595e-12])
    assert [row[1] for row in rows] == pytest.approx([0.35, 0.35, 0.65, 0.65, 0.05, 0.05, 0.65])
    assert [row[2] for row in rows] == pytest.approx([0.35, 0.35, 0.05, 0.05, 0.65, 0.65, 0.05])


def test_tx_source_lines_in_ngspice(tmp_path):
    bits = [1, 0, 0, 1, 1, 1, 0, 1] * 3
    ui, start, edge = 125e-12, 300e-12, 20e-12
    lines = tx_source_lines(bits, ui=ui, start=start, edge=edge, nodes=("ap", "an"), prefix="bench",
                            per_line=3)
    assert sum(line.startswith("+") for line in lines) > 4
    deck = "\n".join(["bench transmitter", *lines, "rlp ap 0 50", "rln an 0 50", ".control",
                      "tran 1p 3.4n 0 1p", "wrdata tx.txt v(ap) v(an)",
                      f"echo {COMPLETION_MARKER}", ".endc", ".end", ""])
    run_ngspice(deck, tmp_path, "tx")
    table = read_table(tmp_path / "tx.txt", 4)
    time, p, n = table[:, 0], table[:, 1], table[:, 3]

    def at(t):
        return np.interp(t, time, p), np.interp(t, time, n)

    assert at(150e-12) == pytest.approx((0.175, 0.175), abs=1e-4)
    for k, bit in enumerate(bits):
        level = 0.325 if bit else 0.025
        assert at(start + (k + 0.6) * ui) == pytest.approx((level, 0.35 - level), abs=1e-4)

    # the 1 to 0 edge into bit 1 is centred 10 ps after its boundary
    centre = start + ui + edge / 2
    assert at(centre)[0] == pytest.approx(0.175, abs=1e-3)
    assert at(centre - 5e-12)[0] == pytest.approx(0.175 + 0.075, abs=1e-3)
    assert at(start + ui - 1e-12)[0] == pytest.approx(0.325, abs=1e-3)
    assert at(start + ui + edge + 1e-12)[0] == pytest.approx(0.025, abs=1e-3)


def test_tx_swing_into_matched_load():
    rows = tx_levels([0, 1], swing=1.2, cm=0.35)
    differential = [p - n for _, p, n in rows]
    assert max(differential) - min(differential) == pytest.approx(1.2)


@pytest.mark.parametrize("bits, options", [
    ([0, 2, 1], {}),
    ([0, 1, -1], {}),
    ([0, 0.5], {}),
    ([0, "1"], {}),
    ([0, True], {}),
    ([], {}),
    ([0, 1], {"ui": 0}),
    ([0, 1], {"ui": -125e-12}),
    ([0, 1], {"edge": 0}),
    ([0, 1], {"edge": 125e-12}),
    ([0, 1], {"edge": 200e-12}),
    ([0, 1], {"start": -1e-12}),
    ([0, 1], {"swing": 0}),
    ([0, 1], {"rs": 0}),
    ([0, 1], {"nodes": ("txp",)}),
])
def test_tx_source_lines_rejects_bad_input(bits, options):
    with pytest.raises(ValueError):
        tx_source_lines(bits, **options)
