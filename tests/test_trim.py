import importlib.util
import pathlib
import stat

import numpy as np
import pytest

from geoflash import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 0.7


def synthetic(offsets, step=0.003):
    """A stand-in for `decide`: each comparator's threshold error falls by `step` per code."""
    def decide(workdir, header, netlist, rows, vdd, cm, tag, wire=1.0):
        outputs = []
        for row in rows:
            offset = offsets[row["name"]] - (row["code"] - trim.MIDSCALE) * step
            outputs.append(row["difference"] > offset)
        return outputs
    return decide


def rows(*names):
    return [{"name": name, "select": None, "threshold_v": 0.0} for name in names]


# trim code and bits

def test_code_bits_lsb_first():
    assert trim.code_bits(37) == [1, 0, 1, 0, 0, 1]
    assert trim.code_bits(0) == [0] * 6
    assert trim.code_bits(63) == [1] * 6


@pytest.mark.parametrize("code", [-1, 64, 3.0, True, "32"])
def test_code_bits_rejects(code):
    with pytest.raises(ValueError):
        trim.code_bits(code)


def test_sar_decide_drops_bit_when_output_high():
    assert trim.sar_decide(32, 5, output_high=True) == 0
    assert trim.sar_decide(32, 5, output_high=False) == 32
    assert trim.sar_decide(44, 2, output_high=True) == 40


def test_sar_decide_rejects_trial_without_bit():
    with pytest.raises(ValueError):
        trim.sar_decide(32, 4, output_high=True)


# successive approximation on a synthetic comparator

def test_search_known_codes(monkeypatch):
    # a threshold error of 10 - 3 (c - 32) mV changes sign between codes 35 and 36
    monkeypatch.setattr(trim, "decide", synthetic({"up": 0.010, "down": -0.010, "zero": 0.0005}))
    codes = trim.search("unused", "header", "netlist", rows("up", "down", "zero"), VDD)
    assert codes == {"up": 35, "down": 28, "zero": 32}


def test_search_step_size_matters(monkeypatch):
    monkeypatch.setattr(trim, "decide", synthetic({"up": 0.010}, step=0.0015))
    assert trim.search("unused", "header", "netlist", rows("up"), VDD) == {"up": 38}


def test_search_rails(monkeypatch):
    monkeypatch.setattr(trim, "decide", synthetic({"high": 0.5, "low": -0.5}))
    codes = trim.search("unused", "header", "netlist", rows("high", "low"), VDD)
    assert codes == {"high": 63, "low": 0}


# offset bisection

def test_measure_offsets_known_answer(monkeypatch):
    monkeypatch.setattr(trim, "decide", synthetic({"p": 0.0234, "n": -0.0411}))
    found = trim.measure_offsets("unused", "header", "netlist",
                                 [dict(row, code=32) for row in rows("p", "n")], VDD)
    assert found["p"] == pytest.approx(0.0234, abs=0.00026)
    assert found["n"] == pytest.approx(-0.0411, abs=0.00026)


def test_measure_offsets_at_other_code_and_centre(monkeypatch):
    monkeypatch.setattr(trim, "decide", synthetic({"p": 0.0234}))
    found = trim.measure_offsets("unused", "header", "netlist",
                                 [dict(rows("p")[0], code=0, centre=0.12)], VDD,
                                 span=0.096, steps=8)
    assert found["p"] == pytest.approx(0.0234 + 32 * 0.003, abs=0.0004)


def test_measure_offsets_off_bracket_is_none(monkeypatch):
    monkeypatch.setattr(trim, "decide", synthetic({"far": 0.2, "near": -0.2}))
    found = trim.measure_offsets("unused", "header", "netlist",
                                 [dict(row, code=32) for row in rows("far", "near")], VDD,
                                 span=0.016, steps=5)
    assert found == {"far": None, "near": None}


def test_bisect_decide():
    assert trim.bisect_decide(-1.0, 1.0, 0.0, output_high=True) == (-1.0, 0.0)
    assert trim.bisect_decide(-1.0, 1.0, 0.0, output_high=False) == (0.0, 1.0)
    with pytest.raises(ValueError):
        trim.bisect_decide(-1.0, 1.0, 2.0, output_high=True)


# worst-of selection and reach

def test_worst_in_both_orders():
    assert trim.worst({"a": -0.005, "b": 0.003}) == ("a", -0.005)
    assert trim.worst({"b": 0.003, "a": -0.005}) == ("a", -0.005)
    assert trim.worst({"a": 0.002, "b": -0.007}) == ("b", -0.007)
    assert trim.worst({"b": -0.007, "a": 0.002}) == ("b", -0.007)


def test_worst_missing_value_wins():
    assert trim.worst({"a": 0.5, "b": None}) == ("b", None)
    with pytest.raises(ValueError):
        trim.worst({})


def test_reach_shorter_side_both_ways():
    assert trim.reach(0.100, 0.010, -0.070) == pytest.approx(0.080)
    assert trim.reach(0.070, -0.010, -0.100) == pytest.approx(0.080)
    assert trim.reach(0.100, 0.010, None) is None


# outputs read back from the simulator

def test_majority():
    assert trim.majority([0.7, 0.0, 0.69], VDD) is True
    assert trim.majority([0.0, 0.7, 0.01], VDD) is False
    for bad in ([], [0.7, 0.0], [0.7, float("nan"), 0.7]):
        with pytest.raises(trim.TrimError):
            trim.majority(bad, VDD)


def write_table(path, time, *waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def test_read_outputs_case():
    times = [0.3e-9, 0.55e-9, 0.8e-9]
    assert trim.read_outputs(CASES / "trim_outputs.data", 2, times, VDD) == [True, False]


def test_read_outputs_samples_the_right_instants(tmp_path):
    time = np.linspace(0, 1e-9, 101)
    late_high = np.where(time > 0.5e-9, VDD, 0.0)
    write_table(tmp_path / "run.data", time, late_high)
    assert trim.read_outputs(tmp_path / "run.data", 1, [0.6e-9, 0.7e-9, 0.8e-9], VDD) == [True]
    assert trim.read_outputs(tmp_path / "run.data", 1, [0.1e-9, 0.2e-9, 0.8e-9], VDD) == [False]


def test_read_outputs_missing_garbled_or_short(tmp_path):
    times = [0.3e-9, 0.55e-9, 0.8e-9]
    with pytest.raises(trim.TrimError):
        trim.read_outputs(tmp_path / "absent.data", 2, times, VDD)
    with pytest.raises(trim.TrimError):
        trim.read_outputs(CASES / "trim_outputs_garbled.data", 2, times, VDD)
    with pytest.raises(trim.TrimError):
        trim.read_outputs(CASES / "trim_outputs.data", 3, times, VDD)
    with pytest.raises(trim.TrimError):
        trim.read_outputs(CASES / "trim_outputs.data", 2, times + [5e-9], VDD)


def test_check_log():
    trim.check_log(f"...\n{trim.MARKER}\n", "deck")
    with pytest.raises(trim.TrimError):
        trim.check_log((CASES / "trim_aborted.log").read_text(), "deck")


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("body", [
    "cat " + str(CASES / "trim_aborted.log"),
    f"echo {trim.MARKER}; exit 1",
    f"echo {trim.MARKER}",
])
def test_decide_fails_on_a_bad_run(tmp_path, monkeypatch, body):
    # the last case completes but writes no data file
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, body)
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    row = dict(rows("a")[0], code=32, difference=0.0)
    with pytest.raises(trim.TrimError):
        trim.decide(tmp_path / "run", "header.sp", "cells.sp", [row], VDD, 0.12, "probe")


# decision time

def square(time, period, delay, vdd=VDD, edge=10e-12):
    phase = np.mod(time - delay, period)
    wave = np.clip(phase / edge + 0.5, 0, 1) - np.clip((phase - period / 2) / edge + 0.5, 0, 1)
    wave[time < delay - edge] = 0.0
    return vdd * wave


def test_decision_delays_known_answer():
    period = trim.CLOCK_PERIOD
    time = np.arange(0, 2e-9, 0.5e-12)
    clock = square(time, period, 0.1e-9)
    # outp toggles 40 ps after each rising edge
    output = square(time, 2 * period, 0.1e-9 + 40e-12)
    delays = trim.decision_delays(time, clock, output, VDD, start=0.3e-9)
    assert len(delays) >= 4
    assert [delay for delay, _ in delays] == pytest.approx([40e-12] * len(delays), abs=0.5e-12)
    assert {sense for _, sense in delays} == {1, -1}


def test_decision_delays_missing_decision():
    time = np.arange(0, 2e-9, 0.5e-12)
    clock = square(time, trim.CLOCK_PERIOD, 0.1e-9)
    with pytest.raises(trim.TrimError):
        trim.decision_delays(time, clock, np.zeros_like(time), VDD, start=0.3e-9)


def test_crossings_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    found = trim.crossings(time, np.array([0.0, 1.0, 1.0, 0.0]), 0.5)
    assert found == [(pytest.approx(0.5), 1), (pytest.approx(2.5), -1)]


# deck

def test_deck_levels_and_mismatch():
    row = {"name": "a9", "select": "xsa_a.xc9", "threshold_v": 0.04, "difference": 0.01, "code": 37}
    text = trim.deck_text("header.sp", "cells.sp", [row], 0.12, "out.data")
    lines = text.splitlines()
    assert "vip0 sip0 0 0.145000" in lines
    assert "vin0 sin0 0 0.095000" in lines
    assert "vrp0 srp0 0 0.140000" in lines
    assert "vrn0 srn0 0 0.100000" in lines
    assert "vcode37_0 code37_0 0 {vdd}" in lines
    assert "vcode37_1 code37_1 0 0" in lines
    assert any(line.startswith("alter @n.xcmp0.nin_p[delvtrand]=") for line in lines)
    assert sum(line.startswith("xcmp") for line in lines) == trim.BANK_SIZE
    assert not any(line.startswith("alter @n.xcmp1.") for line in lines)
    assert f"echo {trim.MARKER}" in lines


def test_lane_comparators():
    comparators = trim.lane_comparators()
    assert len(comparators) == 30
    by_name = {row["name"]: row for row in comparators}
    assert by_name["a0"]["threshold_v"] == pytest.approx(-0.14)
    assert by_name["b14"]["threshold_v"] == pytest.approx(0.14)
    assert by_name["b3"]["select"] == "xsa_b.xc3"


# bench

def load_bench():
    spec = importlib.util.spec_from_file_location("comparator_bench", ROOT / "benches" / "comparator.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_needs_its_environment(monkeypatch):
    bench = load_bench()
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        bench.environment()


def test_bench_require():
    bench = load_bench()
    assert bench.require({"a": 0.001}, "offset") == {"a": 0.001}
    with pytest.raises(trim.TrimError):
        bench.require({"a": 0.001, "b": None}, "offset")
