import subprocess
import sys

import numpy as np
import pytest

from geoflash import lane, mismatch, trim


def square(period=250e-12, duty=0.5, start=10e-12, stop=1.3e-9, edge=20e-12, step=0.5e-12):
    t = np.arange(0, stop, step)
    phase = ((t - start) % period) / period
    v = np.where(phase < duty, 0.7, 0.0)
    width = max(1, int(edge / step))
    v = np.convolve(v, np.ones(width) / width, mode="same")
    return t, v


def test_crossings_falling_and_rising():
    t, v = square()
    falls = lane.crossings(t, v, 0.35, falling=True)
    rises = lane.crossings(t, v, 0.35, falling=False)
    assert np.allclose(np.diff(falls), 250e-12, atol=0.6e-12)
    assert np.allclose(np.diff(rises), 250e-12, atol=0.6e-12)

    # the high half is 125 ps, so a swapped edge shows
    first_rise = rises[rises > 50e-12][0]
    first_fall = falls[falls > first_rise][0]
    assert first_fall - first_rise == pytest.approx(125e-12, abs=1e-12)


def test_crossings_duty_known():
    t, v = square(duty=0.3)
    rises = lane.crossings(t, v, 0.35, falling=False)
    falls = lane.crossings(t, v, 0.35, falling=True)
    first_rise = rises[rises > 50e-12][0]
    first_fall = falls[falls > first_rise][0]
    assert first_fall - first_rise == pytest.approx(75e-12, abs=1e-12)


def test_crossings_flat_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(lane.LaneError):
        lane.crossings(t, np.zeros_like(t), 0.35, falling=True)


def test_choose_code_known_answers():
    step = lane.PI_PERIOD / lane.PI_CODES
    assert lane.choose_code(2021e-12, 2021e-12) == lane.PROBE_CODE
    assert lane.choose_code(2021e-12, 2021e-12 + 10 * step) == lane.PROBE_CODE + 10
    assert lane.choose_code(2021e-12, 2021e-12 + 30 * step) == lane.PROBE_CODE + 30

    # a peak one UI later needs the same code, since the banks alternate every UI
    assert lane.choose_code(2021e-12, 2021e-12 + lane.UI + 10 * step) == lane.PROBE_CODE + 10

    # the sampling edge later than the peak wraps forward within one UI
    assert lane.choose_code(2021e-12 + 4 * step, 2021e-12) == lane.PROBE_CODE + 60


def test_read_waves(tmp_path):
    path = tmp_path / "waves.txt"
    rows = np.array([[0.0, 1.0, 0.0, 2.0], [1e-12, 1.5, 1e-12, 2.5]])
    np.savetxt(path, rows)
    t, (first, second) = lane.read_waves(path, 2)
    assert np.allclose(t, [0, 1e-12])
    assert np.allclose(first, [1.0, 1.5])
    assert np.allclose(second, [2.0, 2.5])


def test_read_waves_missing_and_garbled(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.read_waves(tmp_path / "none.txt", 2)
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.zeros((3, 4)))
    with pytest.raises(lane.LaneError):
        lane.read_waves(path, 3)
    path.write_text("0 1 0 x\n")
    with pytest.raises(ValueError):
        lane.read_waves(path, 2)


def test_measured():
    text = "supply_current       =  -1.234000e-03 from=  8e-09 to=  5e-08\n"
    assert lane.measured(text, "supply_current") == pytest.approx(-1.234e-3)
    with pytest.raises(lane.LaneError):
        lane.measured("supply_current = failed\n", "other")
    with pytest.raises(ValueError):
        lane.measured("supply_current = failed\n", "supply_current")


def test_run_ngspice_fails_without_marker(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("no marker\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(lane.LaneError):
        lane.run_ngspice(deck)


def test_run_ngspice_fails_on_aborted_analysis(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "aborted\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1p 1n 0 1p\nprint v(nothere)\n"
        f"echo {lane.MARKER}\n.endc\n.end\n")
    with pytest.raises(lane.LaneError):
        lane.run_ngspice(deck)


def test_comparators_thresholds():
    rows = trim.lane_comparators()
    assert len(rows) == 30
    thresholds = {row["name"]: row["threshold_v"] for row in rows}
    assert thresholds["a0"] == pytest.approx(-0.140)
    assert thresholds["a7"] == pytest.approx(0.0)
    assert thresholds["b14"] == pytest.approx(0.140)
    assert {row["select"] for row in rows} == {f"xsa_{bank}.xc{i}" for bank in "ab" for i in range(15)}


def test_mismatch_offsets():
    values = mismatch.offsets()
    assert len(values) == 126
    spread = np.array(list(values.values()))
    assert 0.008 < spread.std() < 0.012
    assert values == mismatch.offsets()
    assert values["xsa_a.xc0.nin_p"] != values["xsa_b.xc0.nin_p"]


def test_mismatch_include_is_current():
    result = subprocess.run([sys.executable, "tools/gen_mismatch.py", "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert len(lane.mismatch_alters()) == 126


def test_sample_phase():
    peak = 1325e-12
    instant = lane.TX_START + 10 * lane.UI + 80e-12
    assert lane.sample_phase(instant, peak) == pytest.approx(1330e-12)
    assert lane.sample_phase(instant + lane.UI, peak) == pytest.approx(1330e-12)
    assert lane.sample_phase(instant - 20e-12, peak) == pytest.approx(1310e-12)
    assert lane.sample_phase(instant + 60e-12, peak) == pytest.approx(1265e-12)


def test_energy_per_bit():
    # 1 mA at 0.7 V and 1.3 mW of clock input is 2 mW, 0.25 pJ a bit at 8 Gb/s
    assert lane.energy_per_bit(1e-3, 0.7, 1.3e-3) == pytest.approx(0.25)
    assert lane.energy_per_bit(2e-3, 0.7, 0.0) == pytest.approx(0.175)
    with pytest.raises(lane.LaneError):
        lane.energy_per_bit(-1e-3, 0.7, 0.0)


def test_power_measures_known_load(tmp_path):
    # each pin is terminated in 50 ohm to its common mode, so it sits at cm +- 0.15 V with
    # +-3 mA, which is 0.45 mW a pin; the two 20 ps ramps of each 250 ps period carry a third
    # of that power; the supply feeds 1 mA into a resistor
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    lines = ["power", ".param vdd=0.7", "vdd avdd 0 {vdd}", "rload avdd 0 700"]
    lines += lane.clocks.quadrature_source_lines(nodes=lane.CLOCK_NODES)
    lines += ["vcm cm 0 {0.88*vdd}"]
    lines += [f"rterm_{node} {node} cm 50" for node in lane.CLOCK_NODES]
    lines += [".tran 1p 4.5n", ".control", "run"]
    lines += lane.power_measures((0.5e-9, 4.5e-9))
    lines += [f"echo {lane.MARKER}", ".endc", ".end"]
    deck = tmp_path / "power.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = lane.run_ngspice(deck)
    assert -lane.measured(text, "supply_current") == pytest.approx(1e-3, rel=1e-3)
    ramps = 2 * 20e-12 / 250e-12
    expected = 4 * 0.45e-3 * (1 - ramps * 2 / 3)
    assert lane.measured(text, "clock_power") == pytest.approx(expected, rel=0.01)
