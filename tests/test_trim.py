import importlib.util
import os
import pathlib
import stat
import subprocess

import numpy as np
import pytest

from geoflash import mismatch, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
VDD = 0.7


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


# in-run offset search

def bisection(offset, low, high, bits):
    """Decisions at every sample edge of a search over [low, high], warm-up first."""
    made = [(low + high) / 2 > offset]
    for _ in range(bits):
        probe = (low + high) / 2
        made.append(probe > offset)
        low, high = (low, probe) if made[-1] else (probe, high)
    return made


def synthetic_search(offsets, step=0.003):
    """A stand-in for `run_search`: each comparator's threshold error falls by `step` per code."""
    def run(workdir, header, netlist, rows, vdd, cm, tag, bits, fill=True):
        return [bisection(offsets[row["name"]] - (row["code"] - trim.MIDSCALE) * step,
                          row["low"], row["low"] + row["lsb"] * 2**bits, bits) for row in rows]
    return run


def test_search_codes_known_answer():
    # 100, high drops bit 2 and tries 010, low keeps it and tries 011, high drops bit 0
    assert trim.search_codes([True, True, False, True], 3) == [4, 2, 3, 2]
    assert trim.search_codes([False] * 4, 3) == [4, 6, 7, 7]
    assert trim.search_codes([True] * 4, 3) == [4, 2, 1, 0]
    with pytest.raises(trim.TrimError):
        trim.search_codes([True] * 3, 3)


@pytest.mark.parametrize("offset", [0.0123, -0.0871, 0.0004, -0.0004, 0.0799])
def test_search_codes_bracket_the_offset(offset):
    bits, low, lsb = 7, -0.08, 0.16 / 128
    code = trim.search_codes(bisection(offset, low, low + lsb * 2**bits, bits), bits)[-1]
    if -0.08 < offset < 0.08:
        assert low + code * lsb <= offset < low + (code + 1) * lsb
    else:
        assert code == 0


def test_measure_offsets_known_answer(monkeypatch):
    monkeypatch.setattr(trim, "run_search", synthetic_search({"p": 0.0234, "n": -0.0411}))
    found = trim.measure_offsets("unused", "header", "netlist",
                                 [dict(row, code=32) for row in rows("p", "n")], VDD)
    assert found["p"] == pytest.approx(0.0234, abs=0.00026)
    assert found["n"] == pytest.approx(-0.0411, abs=0.00026)


def test_measure_offsets_at_other_code_and_centre(monkeypatch):
    monkeypatch.setattr(trim, "run_search", synthetic_search({"p": 0.0234}))
    found = trim.measure_offsets("unused", "header", "netlist",
                                 [dict(rows("p")[0], code=0, centre=0.12)], VDD,
                                 span=0.096, steps=8)
    assert found["p"] == pytest.approx(0.0234 + 32 * 0.003, abs=0.0004)


@pytest.mark.parametrize("sign", [1, -1])
def test_measure_offsets_with_a_span_of_the_row_reads_either_sign(monkeypatch, sign):
    # a trim of either sign moves code 0 to either side of zero, 120 mV out
    monkeypatch.setattr(trim, "run_search", synthetic_search({"p": 0.0234, "q": -0.0031}, step=sign * 0.00375))
    found = trim.measure_offsets("unused", "header", "netlist",
                                 [dict(rows("p")[0], code=0, span=0.176), dict(rows("q")[0], code=32)], VDD,
                                 span=0.08, steps=7)
    assert found["p"] == pytest.approx(0.0234 + sign * 0.120, abs=0.176 / 128)
    assert found["q"] == pytest.approx(-0.0031, abs=0.08 / 128)


def test_measure_offsets_off_bracket_is_none(monkeypatch):
    monkeypatch.setattr(trim, "run_search", synthetic_search({"far": 0.2, "near": -0.2, "in": 0.01}))
    found = trim.measure_offsets("unused", "header", "netlist",
                                 [dict(row, code=32) for row in rows("far", "near", "in")], VDD,
                                 span=0.016, steps=5)
    assert found["far"] is None and found["near"] is None
    assert found["in"] == pytest.approx(0.01, abs=0.0005)


def test_measure_offsets_splits_decks(monkeypatch):
    names = [f"c{index}" for index in range(90)]
    offsets = {name: 0.001 * (index - 45) + 0.0003 for index, name in enumerate(names)}
    calls = []
    stand_in = synthetic_search(offsets)

    def run(workdir, header, netlist, rows, vdd, cm, tag, bits, fill=True):
        calls.append((tag, len(rows)))
        return stand_in(workdir, header, netlist, rows, vdd, cm, tag, bits, fill)

    monkeypatch.setattr(trim, "run_search", run)
    found = trim.measure_offsets("unused", "header", "netlist",
                                 [dict(row, code=32) for row in rows(*names)], VDD,
                                 span=0.08, steps=7)
    assert calls == [("offset_0", 45), ("offset_1", 45)]
    for name in names:
        assert found[name] == pytest.approx(offsets[name], abs=0.16 / 2**8)


@pytest.mark.parametrize("bits, size", [(5, 60), (7, 45), (10, 30), (16, 15)])
def test_search_deck_rows(bits, size):
    assert trim.search_deck_rows(bits) == size
    assert size * (bits + 1) + 1 <= trim.SEARCH_CONNECTIONS


def test_read_search_case():
    # three comparators of an ngspice run, 8 bits over -64 to 64 mV
    decisions = trim.read_search(CASES / "trim_search.search", 3, 8, trim.search_instants(8))
    assert [trim.search_codes(made, 8)[-1] for made in decisions] == [124, 187, 59]
    assert decisions[1][:3] == [False, False, True]


def search_variant(tmp_path, edit):
    lines = (CASES / "trim_search.search").read_text().splitlines()
    path = tmp_path / "run.search"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines[1:],
    lambda lines: lines + ["C 1 2 3"],
    lambda lines: lines[:-1] + ["C 124 187 58"],
    lambda lines: lines[:-1] + ["C 124 187"],
    lambda lines: [line.replace("D 762 ", "D 790 ") for line in lines],
    lambda lines: [line.replace("D 762 011", "D 762 01") for line in lines],
    lambda lines: lines[:2] + ["D 512 101"] + lines[2:],
    lambda lines: lines[:3] + ["warning: late edge"] + lines[3:],
])
def test_read_search_rejects(tmp_path, edit):
    with pytest.raises(trim.TrimError):
        trim.read_search(search_variant(tmp_path, edit), 3, 8, trim.search_instants(8))


def test_read_search_missing_or_garbled(tmp_path):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.read_search(tmp_path / "absent.search", 3, 8, trim.search_instants(8))
    with pytest.raises(trim.TrimError, match="line 4"):
        trim.read_search(CASES / "trim_search_garbled.search", 3, 8, trim.search_instants(8))


def test_state_machine_in_icarus(tmp_path):
    # offsets of 10.3, 50.7, -3, 70 and 31.9 LSB in a 6-bit search
    vvp = tmp_path / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "offset_search_tb", "-o", str(vvp),
                            str(CASES / "offset_search_tb.sv"), str(trim.SEARCH_SOURCE)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    instants = [(150 + 250 * k) * 1e-12 for k in range(7)]
    decisions = trim.read_search(tmp_path / "tb.search", 5, 6, instants)
    assert [trim.search_codes(made, 6)[-1] for made in decisions] == [10, 50, 0, 63, 31]


def test_search_wrapper_ports_of_32_bits(tmp_path):
    text = trim.search_wrapper(90, 7, "offset.search")
    assert "input  logic [31:0] in0" in text and "input  logic [26:0] in2" in text
    assert "output logic [31:0] out18" in text and "output logic [21:0] out19" in text
    assert "out20" not in text and "in3" not in text
    assert "assign digital_in = {in2, in1, in0};" in text
    assert trim.build_search(tmp_path, "offset", 90, 7).exists()


def search_deck(rows, fill=True):
    search = {"bits": 3, "vvp": "/run/offset.vvp", "level": 0.35}
    return trim.deck_text("header.sp", "cells.sp", rows, 0.12, "out.data",
                          search=search, fill=fill).splitlines()


def test_search_deck_sources_and_bridges():
    row = {"name": "a9", "select": None, "threshold_v": 0.04, "code": 37, "low": -0.02, "lsb": 0.005}
    lines = search_deck([row] * 40)
    weights = "1*v(pr0_0) + 2*v(pr0_1) + 4*v(pr0_2)"
    assert f"bip0 sip0 0 v=0.120000 + (2.000000e-02 + 5.000000e-03*({weights}))/2" in lines
    assert f"bin0 sin0 0 v=0.120000 - (2.000000e-02 + 5.000000e-03*({weights}))/2" in lines
    assert "vrp0 srp0 0 0.140000" in lines and "rip0 sip0 ip0 300" in lines
    assert sum(line.startswith("xcmp") for line in lines) == 45
    assert sum(line.startswith("bip") for line in lines) == 40
    assert any("in_low=0.35 in_high=0.35" in line for line in lines)

    # 41 inputs and 120 outputs, in bridges of 32 and the d_cosim order of the wrapper
    inputs = [line for line in lines if line.startswith("asearch_in")]
    outputs = [line for line in lines if line.startswith("asearch_out")]
    assert len(inputs) == 2 and len(outputs) == 4
    assert inputs[1] == "asearch_in1 [op31 op32 op33 op34 op35 op36 op37 op38 op39]"
    cosim = lines[lines.index(next(line for line in lines if line.startswith("asearch ["))) + 1]
    assert cosim.startswith("+ [d_pr10_1 d_pr10_0 d_pr9_2 ") and " d_pr0_0 d_pr21_0 " in cosim
    stop = next(line for line in lines if line.startswith("tran")).split()[2]
    assert float(stop) == pytest.approx(trim.search_instants(3)[-1] + trim.SEARCH_TAIL)
    assert "save " + " ".join(f"v(ip{k}) v(in{k})" for k in range(40)) in lines


def test_search_deck_without_fill():
    row = {"name": "a9", "select": "xsa_a.xc9", "threshold_v": 0.0, "code": 32, "low": -0.02, "lsb": 0.005}
    lines = search_deck([row, dict(row, select=None)], fill=False)
    assert sum(line.startswith("xcmp") for line in lines) == 2
    assert any(line.startswith("alter @n.xcmp0.nin_p[delvtrand]=") for line in lines)
    assert not any(line.startswith("alter @n.xcmp1.") for line in lines)


def probe_table(path, rows, decisions, bits, misplaced=0.0):
    time = np.linspace(0, trim.search_instants(bits)[-1] + trim.SEARCH_TAIL, 2001)
    columns = []
    for row, made in zip(rows, decisions):
        codes = trim.search_codes(made, bits)
        edges = [when + 20e-12 for when in trim.search_instants(bits)[1:]]
        code = np.array([codes[np.searchsorted(edges, when)] for when in time])
        difference = row["threshold_v"] + row["low"] + row["lsb"] * code + misplaced
        columns += [time, 0.12 + difference / 2, time, 0.12 - difference / 2]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_check_probes(tmp_path):
    rows = [{"name": "a", "threshold_v": 0.02, "low": -0.016, "lsb": 0.001},
            {"name": "b", "threshold_v": -0.1, "low": 0.08, "lsb": 0.001}]
    decisions = [bisection(0.0031, -0.016, 0.016, 5), bisection(0.0915, 0.08, 0.112, 5)]
    trim.check_probes(probe_table(tmp_path / "good.data", rows, decisions, 5), rows, decisions, 5)

    # another row's decisions, a difference a third of an LSB off, a missing file
    swapped = decisions[::-1]
    with pytest.raises(trim.TrimError, match="a: "):
        trim.check_probes(tmp_path / "good.data", rows, swapped, 5)
    with pytest.raises(trim.TrimError):
        trim.check_probes(probe_table(tmp_path / "off.data", rows, decisions, 5, 0.00033),
                          rows, decisions, 5)
    with pytest.raises(trim.TrimError, match="missing"):
        trim.check_probes(tmp_path / "absent.data", rows, decisions, 5)


def test_planted_offsets_read_back(tmp_path):
    # the lane's own mismatch of a11 and b1 against the same comparator without it, which
    # moves the offset by delvtrand of nin_p - nin_n + nref_n - nref_p (+31.3 and -32.3 mV). At
    # the balance code the replica pair is symmetric, so the input pair's shift reads back whole
    header = tmp_path / "header.spice"
    header.write_text(f".include {MODELS}/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n"
                      ".param rspread=1.0\n.param cspread=1.0\n")
    plain = {"name": "plain", "select": None, "threshold_v": 0.0, "code": trim.BALANCE_CODE}
    planted = [dict(plain, name=name, select=select) for name, select in
               (("a11", "xsa_a.xc11"), ("b1", "xsa_b.xc1"))]
    found = trim.measure_offsets(tmp_path / "run", header, ROOT / "circuits" / "comparator.sp",
                                 [plain] + planted, VDD, span=0.064, steps=8, tag="planted",
                                 fill=False)
    values = mismatch.offsets()
    for row in planted:
        device = {name: values[f"{row['select']}.{name}"] for name in mismatch.COMPARATOR}
        shift = device["nin_p"] - device["nin_n"] + device["nref_n"] - device["nref_p"]
        assert abs(shift) > 0.03
        assert found[row["name"]] - found["plain"] == pytest.approx(shift, abs=0.128 / 2**8)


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
    f"cp {CASES / 'trim_search.search'} planted.search; echo {trim.MARKER}",
])
def test_run_search_fails_on_a_bad_run(tmp_path, monkeypatch, body):
    # the last two complete but leave out the search log or the data file
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, body)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    row = dict(rows("a")[0], code=32, low=-0.064, lsb=0.0005)
    with pytest.raises(trim.TrimError):
        trim.run_search(tmp_path / "run", "header.sp", "cells.sp", [row] * 3, VDD, 0.12,
                        "planted", 8)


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


def test_edge_stop_known_answer():
    # the clock source of edge 6 starts at 1.6 ns, and the deck runs 80 ps past it
    assert trim.edge_stop(6) == pytest.approx(1.68e-9)
    assert trim.edge_stop(11) - trim.edge_stop(6) == pytest.approx(5 * trim.CLOCK_PERIOD)


def tran_line(text):
    return next(line for line in text.splitlines() if line.startswith("tran")).split()


def test_deck_stop_and_step():
    row = {"name": "a9", "select": None, "threshold_v": 0.04, "difference": 0.01, "code": 37}
    plain = tran_line(trim.deck_text("header.sp", "cells.sp", [row], 0.12, "out.data", 7))
    assert [float(value) for value in plain[2:]] == pytest.approx([1.865e-9, 0, 1.5e-12])
    ended = tran_line(trim.deck_text("header.sp", "cells.sp", [row], 0.12, "out.data", 7,
                                     stop=trim.edge_stop(6), step=2e-12))
    assert [float(value) for value in ended[2:]] == pytest.approx([1.68e-9, 0, 2e-12])


def decision_data(path, stop, delay=40e-12, lag=30e-12):
    """wrdata of one comparator deciding `delay` after each bank clock edge, to `stop`."""
    time = np.arange(0, stop, 0.5e-12)
    clock = square(time, trim.CLOCK_PERIOD, trim.CLOCK_DELAY + lag)
    output = square(time, 2 * trim.CLOCK_PERIOD, trim.CLOCK_DELAY + lag + delay)
    np.savetxt(path, np.column_stack([time, output, time, clock]))
    return path


@pytest.mark.parametrize("stop, expected", [(trim.edge_stop(6), 40e-12),
                                            (trim.edge_stop(6) - 60e-12, None)])
def test_decision_times_needs_the_last_edge(tmp_path, monkeypatch, stop, expected):
    # a deck that ends before the bank clock of its last edge leaves a cycle untimed
    data = decision_data(tmp_path / "made.data", stop)
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, f"cp {data} decision.data; echo {trim.MARKER}")
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    row = dict(rows("a9")[0], code=32, offset=0.0)
    if expected is None:
        with pytest.raises(trim.TrimError, match="3 timed decisions, not 4"):
            trim.decision_times(tmp_path / "run", "header.sp", "cells.sp", [row], VDD)
    else:
        found = trim.decision_times(tmp_path / "run", "header.sp", "cells.sp", [row], VDD)
        assert found["a9"] == pytest.approx(expected, abs=0.5e-12)
    deck = (tmp_path / "run" / "decision.sp").read_text()
    assert [float(value) for value in tran_line(deck)[2:]] == pytest.approx([1.68e-9, 0, 1.5e-12])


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


def test_bench_needs_its_process(monkeypatch, tmp_path):
    bench = load_bench()
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(SystemExit):
        bench.environment()
    monkeypatch.setenv("SIGNOFF_PROCESS", "sf")
    with pytest.raises(SystemExit, match="sf"):
        bench.main()


@pytest.mark.parametrize("name", ["RAW", "TRIMMED", "END"])
def test_bench_brackets_share_their_grid(name):
    # both brackets of a search read centre - span + (code + 0.5) * lsb on the same lsb
    (narrow_span, narrow_steps), (wide_span, wide_steps) = getattr(load_bench(), name).values()
    lsb = 2 * narrow_span / 2**narrow_steps
    assert 2 * wide_span / 2**wide_steps == pytest.approx(lsb)
    assert (wide_span - narrow_span) / lsb == pytest.approx(round((wide_span - narrow_span) / lsb))
    assert wide_span > narrow_span and wide_steps > narrow_steps


def same_figures(found, alone):
    return found.keys() == alone.keys() and all(
        (value is None and alone[name] is None)
        or (value is not None and alone[name] is not None and abs(value - alone[name]) < 1e-9)
        for name, value in found.items())


def counted_search(offsets, calls):
    stand_in = synthetic_search(offsets)

    def run(workdir, header, netlist, rows, vdd, cm, tag, bits, fill=True):
        calls.append((tag, bits, sorted(row["name"] for row in rows)))
        return stand_in(workdir, header, netlist, rows, vdd, cm, tag, bits, fill)
    return run


@pytest.mark.parametrize("name, inside, outside, beyond", [
    ("RAW", [0.0351, -0.0349, -0.0012], [0.0702, -0.0915], [0.131]),
    ("TRIMMED", [0.0025, -0.0043, 0.0061], [-0.0118, 0.0402], [-0.129]),
])
def test_bench_offsets_read_alike_in_both_brackets(monkeypatch, tmp_path, name, inside, outside,
                                                    beyond):
    # rows inside the narrow bracket end on the wide bracket's figure without a second deck,
    # rows off it on the wide bracket's figure, and rows beyond both are missing
    bench = load_bench()
    brackets = getattr(bench, name)
    offsets = {f"r{index}": value for index, value in enumerate(inside + outside + beyond)}
    table = [dict(rows(row)[0], code=trim.MIDSCALE) for row in offsets]
    calls = []
    monkeypatch.setattr(trim, "run_search", counted_search(offsets, calls))
    wide_span, wide_steps = brackets["wide"]
    alone = trim.measure_offsets(tmp_path, "header", "netlist", table, VDD, span=wide_span,
                                 steps=wide_steps)
    calls.clear()
    found = bench.bracketed_offsets(tmp_path, "header", "netlist", table, VDD, brackets, "run")
    off = sorted(f"r{index}" for index in range(len(inside), len(offsets)))
    assert calls == [("run", brackets["narrow"][1], sorted(offsets)), ("run_wide", wide_steps, off)]
    assert same_figures(found, alone)
    assert [found[row] is None for row in offsets] == [False] * len(inside + outside) + [True] * len(beyond)
    lsb = 2 * wide_span / 2**wide_steps
    for row, value in offsets.items():
        if found[row] is not None:
            assert found[row] == pytest.approx(value, abs=lsb / 2)


def test_bench_ends_read_alike_in_both_brackets(monkeypatch, tmp_path):
    # each end row carries its centre, the balance offset plus or minus END_OFFSET
    bench = load_bench()
    balance = {"a0": 0.0131, "a1": -0.0269}
    ends = {"a0/0": 0.0131 + 0.0913, "a0/63": 0.0131 - 0.0874,
            "a1/0": -0.0269 + 0.0402, "a1/63": -0.0269 - 0.1012}
    table = [dict(rows(row)[0], code=trim.MIDSCALE,
                  centre=balance[row.split("/")[0]] + (1 if row.endswith("/0") else -1) * bench.END_OFFSET)
             for row in ends]
    calls = []
    monkeypatch.setattr(trim, "run_search", counted_search(ends, calls))
    span, steps = bench.END["wide"]
    alone = trim.measure_offsets(tmp_path, "header", "netlist", table, VDD, span=span, steps=steps)
    calls.clear()
    found = bench.bracketed_offsets(tmp_path, "header", "netlist", table, VDD, bench.END, "ends")
    assert [call[0] for call in calls] == ["ends", "ends_wide"] and calls[1][2] == ["a1/0"]
    assert same_figures(found, alone)
    assert found["a0/0"] - balance["a0"] == pytest.approx(0.0913, abs=0.003)
    assert balance["a1"] - found["a1/63"] == pytest.approx(0.1012, abs=0.003)
    assert found["a1/0"] - balance["a1"] == pytest.approx(0.0402, abs=0.003)



# the sequencer's trim search

def test_vote_codes_known_answer():
    # high drops 32 to 16 and tries 24, low keeps 24 and tries 28, high, high, low, low
    codes, stuck = trim.vote_codes([True, False, True, True, False, False])
    assert codes == [32, 16, 24, 20, 18, 19, 19] and not stuck
    assert trim.vote_codes([True] * 6) == ([32, 16, 8, 4, 2, 1, 0], True)
    assert trim.vote_codes([False] * 6) == ([32, 48, 56, 60, 62, 63, 63], True)
    with pytest.raises(trim.TrimError):
        trim.vote_codes([True] * 5)


def test_word_vote_needs_five_of_eight():
    assert trim.word_vote([True] * 5 + [False] * 3) is True
    assert trim.word_vote([False] * 3 + [True] * 5) is True
    assert trim.word_vote([True] * 4 + [False] * 4) is False
    with pytest.raises(trim.TrimError):
        trim.word_vote([True] * 7)


def test_trim_search_instants():
    # clk_adc rises at 110 ps and every 250 ps; the first trial started 8 cycles before
    assert (trim.TRIAL_CYCLES, trim.SEQUENCER_TRIAL_CYCLES) == (18, 48)
    # the sequencer's voted word starts a word and nine periods after the trims, and later
    assert trim.SEQUENCER_READ_A == 26 >= 8 + 9 and trim.READ_A == 10 >= 9
    instants = trim.trim_search_instants()
    assert instants["a"][0][0] == pytest.approx(0.735e-9)
    assert instants["b"][0][0] == pytest.approx(0.860e-9)
    assert instants["a"][1][-1] == pytest.approx(0.110e-9 + 27 * 0.25e-9 + 0.125e-9)
    assert instants["trims"] == pytest.approx([(0.110 + 0.25 * (18 * j - 8)) * 1e-9 for j in range(1, 6)])
    assert instants["stop"] == pytest.approx(25.11e-9 + trim.SEARCH_TAIL)

    # a trial's code comes on the last read of B and 10.5 and 11 periods before the next
    # trial's first reads of A and B
    for trial, change in enumerate(instants["trims"]):
        assert change == pytest.approx(instants["b"][trial][-1])
        assert instants["a"][trial + 1][0] - change == pytest.approx(2.625e-9)
        assert instants["b"][trial + 1][0] - change == pytest.approx(2.75e-9)


def settled_search(offset, step, tau, first_read, trial_cycles):
    """The search's code for one comparator whose trim node lags its code by tau (ps)."""
    level, target, since, code = 32.0, 32.0, 0.0, trim.MIDSCALE
    for trial in range(trim.BITS):
        start = trial * trial_cycles * 250.0
        level = target + (level - target) * np.exp(-(start - since) / tau)
        target, since = float(code), start
        highs = 0
        for read in range(trim.VOTE_WORD):
            when = start + (first_read + read) * 250.0
            node = target + (level - target) * np.exp(-(when - since) / tau)
            highs += offset - step * (node - 32.0) < 0.0
        bit = 1 << (trim.BITS - 1 - trial)
        if highs >= trim.VOTE_MAJORITY:
            code &= ~bit
        code |= bit >> 1
    return code


SEQUENCER_SHIFT = trim.SEQUENCER_READ_A - trim.READ_A


def sequencer_stimulus(step=3000.0, tau=1900.0):
    """Offsets in microvolts of a0..a14 and b0..b14.

    Each bank holds an offset beyond the trim range (a4 never reads high, b5 always does)
    and, for the bench's trial, four whose code changes if the votes are taken one cycle
    early, four if one cycle late and two if the trial is a cycle shorter or longer. Two are
    drawn among those that end on the same code under the sequencer's trial, whose votes come
    16 evaluations later on settled nodes, and the last two end on another code there. The
    timing groups can also end on another code under the sequencer's trial.
    """
    rng = np.random.default_rng(21)
    draws = [int(value) for value in rng.integers(-70000, 70000, 2000)]
    banks = []
    for first_read, stuck, place in ((10.0, 150000, 4), (10.5, -150000, 5)):
        def code(offset, shift=0.0, cycles=trim.TRIAL_CYCLES):
            return settled_search(offset, step, tau, first_read + shift, cycles)

        same = [value for value in draws
                if code(value, SEQUENCER_SHIFT, cycles=trim.SEQUENCER_TRIAL_CYCLES) == code(value)]
        other = [value for value in draws if value not in same]
        groups = [(4, draws, lambda value: code(value, -1) != code(value)),
                  (4, draws, lambda value: code(value, 1) != code(value)),
                  (2, draws, lambda value: code(value, cycles=trim.TRIAL_CYCLES - 1) != code(value)
                   or code(value, cycles=trim.TRIAL_CYCLES + 1) != code(value)),
                  (2, same, lambda value: True),
                  (2, other, lambda value: True)]
        bank = []
        for count, pool, picked in groups:
            bank += [value for value in pool if value not in bank and picked(value)][:count]
        bank.insert(place, stuck)
        banks.append(bank)
        draws = draws[1000:]
    return banks[0] + banks[1]


@pytest.fixture(scope="module")
def sequencer_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sequencer")
    step, tau = 3000.0, 1900.0
    offsets = sequencer_stimulus(step, tau)
    (folder / "stimulus.txt").write_text(" ".join(f"{value:g}" for value in [step, tau] + offsets) + "\n")
    vvp = folder / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "trim_sequencer_tb", "-o", str(vvp),
                            f"-Ptrim_sequencer_tb.TRIAL={trim.TRIAL_CYCLES}",
                            str(CASES / "trim_sequencer_tb.sv"), str(trim.TRIM_SOURCE)]
                           + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")),
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp), "+stimulus=stimulus.txt", "+log=chip.txt"],
                         capture_output=True, text=True, cwd=folder)
    assert run.returncode == 0 and "FATAL" not in run.stdout, run.stdout + run.stderr
    lines = (folder / "chip.txt").read_text().splitlines()
    chip = {name: int(code) for name, code in (line.split() for line in lines[:-1])}
    fields = lines[-1].split()
    assert fields[0] == "fail"
    # trim_fail is printed from comparator 14 down
    failed = [f"a{14 - k}" for k, flag in enumerate(fields[1]) if flag == "1"]
    failed += [f"b{14 - k}" for k, flag in enumerate(fields[2]) if flag == "1"]
    return {"offsets": offsets, "step": step, "tau": tau, "chip": chip, "failed": sorted(failed),
            "log": folder / "bench.search"}


def test_bench_search_finds_the_sequencer_codes(sequencer_run):
    # rx_core trims one comparator at a time through adc_capture in trials of 48 cycles, the
    # bench's search trims all 30 at once in trials of 18. On trim nodes that lag by 1.9 ns
    # both must end on their own known answers, which differ only on two comparators a bank
    names = [row["name"] for row in trim.lane_comparators()]
    found = trim.read_trim_search(sequencer_run["log"], 30, 15)
    bench = dict(zip(names, found["codes"]))
    chip = sequencer_run["chip"]
    differing = sorted(name for name in names if bench[name] != chip[name])
    assert {"a13", "a14", "b13", "b14"} <= set(differing)
    assert not {"a11", "a12", "b11", "b12", "a4", "b5"} & set(differing)
    assert [name for name, flag in zip(names, found["stuck"]) if flag] == ["a4", "b5"]
    assert sequencer_run["failed"] == ["a4", "b5"]
    assert bench["a4"] == chip["a4"] == 63 and bench["b5"] == chip["b5"] == 0

    # the known answers, with the bench's votes on A's evaluations 10 to 17 and B's 10.5 to
    # 17.5, and the sequencer's 16 evaluations later
    offsets = sequencer_run["offsets"]
    assert min(offsets) < -60000 and max(offsets) > 60000 and len(set(offsets)) == 30
    reads = [10.0 if k < 15 else 10.5 for k in range(30)]
    expected = {(shift, cycles): [settled_search(offset, sequencer_run["step"], sequencer_run["tau"],
                                                 read + shift, cycles)
                                  for offset, read in zip(offsets, reads)]
                for shift, cycles in ((0, trim.TRIAL_CYCLES), (SEQUENCER_SHIFT, trim.SEQUENCER_TRIAL_CYCLES))}
    assert found["codes"] == expected[0, trim.TRIAL_CYCLES]
    assert [chip[name] for name in names] == expected[SEQUENCER_SHIFT, trim.SEQUENCER_TRIAL_CYCLES]
    assert differing == sorted(name for name, bench_code, chip_code in
                               zip(names, *expected.values()) if bench_code != chip_code)
    assert len(set(found["codes"])) > 15


def search_log_variant(tmp_path, source, edit):
    path = tmp_path / "run.search"
    path.write_text("\n".join(edit(source.read_text().splitlines())) + "\n")
    return path


def shift_first_read(lines):
    first = next(k for k, line in enumerate(lines) if line.startswith("A "))
    kind, when, levels = lines[first].split()
    return lines[:first] + [f"{kind} {int(when) + 250} {levels}"] + lines[first + 1:]


def flip_row(lines):
    flipped = []
    for line in lines:
        if line.startswith("B "):
            kind, when, levels = line.split()
            line = f"{kind} {when} {'1' if levels[0] == '0' else '0'}{levels[1:]}"
        flipped.append(line)
    return flipped


def garble_first_time(lines):
    first = next(k for k, line in enumerate(lines) if line.startswith("A "))
    kind, when, levels = lines[first].split()
    return lines[:first] + [f"{kind} {when[:-1]}x {levels}"] + lines[first + 1:]


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines[:-2],
    lambda lines: lines[1:],
    lambda lines: [line for line in lines if not line.startswith("B ")][:-1] + lines[-1:],
    lambda lines: lines + ["C 1 2 3"],
    lambda lines: lines[:-2] + ["C " + " ".join(str(int(code) ^ 1) for code in lines[-2].split()[1:])]
    + lines[-1:],
    lambda lines: lines[:-1] + ["F " + "0" * 30],
    lambda lines: lines[:-1] + ["F " + "1" * 29],
    lambda lines: lines[:3] + ["warning: late edge"] + lines[3:],
    garble_first_time,
    shift_first_read,
    flip_row,
])
def test_read_trim_search_rejects(sequencer_run, tmp_path, edit):
    with pytest.raises(trim.TrimError):
        trim.read_trim_search(search_log_variant(tmp_path, sequencer_run["log"], edit), 30, 15)


def test_read_trim_search_missing(tmp_path):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.read_trim_search(tmp_path / "absent.search", 30, 15)


@pytest.mark.parametrize("cycles, stops", [(0, True), (17, True), (18, False)])
def test_trim_search_refuses_a_trial_that_ends_before_its_last_vote(tmp_path, cycles, stops):
    vvp = tmp_path / "search.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "trim_search", f"-Ptrim_search.TRIAL={cycles}",
                            "-o", str(vvp), str(trim.TRIM_SOURCE)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=tmp_path)
    assert ("FATAL" in run.stdout + run.stderr) == stops
    assert (run.returncode != 0) == stops


def test_trim_search_wrapper_ports_of_32_bits(tmp_path):
    text = trim.trim_search_wrapper(30, 15, "search.search")
    assert "input  logic [30:0] in0" in text and "in1" not in text
    assert "output logic [31:0] out4" in text and "output logic [19:0] out5" in text
    assert "assign digital_out = trim ^ {30{6'b100000}};" in text
    assert ".ROWS(30), .ROWS_A(15), .FIRST(8), .TRIAL(18)," in text
    assert trim.build_trim_search(tmp_path, "search", 30, 15).exists()


def sequencer_deck():
    rows = [dict(row, code=trim.MIDSCALE, difference=0.0) for row in trim.lane_comparators()]
    sequencer = {"vvp": "/run/search.vvp", "level": 0.35, "rows_a": 15}
    return trim.deck_text("header.sp", "cells.sp", rows, 0.12, "out.data", sequencer=sequencer,
                          fill=False).splitlines()


def test_sequencer_deck():
    lines = sequencer_deck()
    assert sum(line.startswith("xcmp") for line in lines) == 30
    assert "xcmp0 ip0 in0 rp0 rn0 ck0 tp0_0 tp0_1 tp0_2 tp0_3 tp0_4 tp0_5 op0 on0 vdd vss comparator" in lines
    assert any(line.startswith("xcmp29 ") and " ck1 tp29_0 " in line for line in lines)
    assert not any(line.startswith("vcode") for line in lines)
    assert "rtr7_3 tr7_3 tp7_3 300" in lines

    # sub-ADC B's bank is clocked half a period later
    assert "Nckm0_p ckm0 clkin vdd vdd pmos_lvt l=20n nfin=8" in lines
    assert "Nckm1_p ckm1 clkinb vdd vdd pmos_lvt l=20n nfin=8" in lines
    assert any(line.startswith("vclkb clksrcb 0 pulse(0 {vdd} 2.25e-10 ") for line in lines)

    # clk_adc and 30 outputs in, 180 trim bits out, the top bit of each row on swapped levels
    assert lines[lines.index(next(l for l in lines if l.startswith("atrim_in0"))) + 1].startswith("+ [d_clk d_op0 ")
    top = [line for line in lines if line.endswith(" trim_dac_top")]
    assert len(top) == 6 and all("tr" in line for line in top)
    assert any(line.startswith(".model trim_dac_top dac_bridge(out_low=0.7 out_high=0 ") for line in lines)
    assert sum(line.startswith("meas tran pins") for line in lines) == 180
    assert any(line.startswith("let pins29 = (1*v(tp29_0) + 2*v(tp29_1)") for line in lines)
    stop = next(line for line in lines if line.startswith("tran")).split()[2]
    assert float(stop) == pytest.approx(trim.trim_search_instants()["stop"])
    assert not any(line.startswith("wrdata") for line in lines)


def test_read_trim_pins():
    log = "\n".join(f"pins{k}_{trial}             =  {32 + k + trial:.6e}"
                    for k in range(2) for trial in range(6))
    assert trim.read_trim_pins(log, 2) == [[32.0 + k + trial for trial in range(6)] for k in range(2)]
    with pytest.raises(trim.TrimError, match="pins1_5"):
        trim.read_trim_pins(log.replace("pins1_5 ", "pins1_9 "), 2)
    with pytest.raises(trim.TrimError, match="does not parse"):
        trim.read_trim_pins(log.replace("3.300000e+01", "nan?"), 2)


@pytest.mark.parametrize("body", [
    "cat " + str(CASES / "trim_aborted.log"),
    f"echo {trim.MARKER}; exit 1",
    f"echo {trim.MARKER}",
    f"cp $SEARCH_LOG search.search; echo {trim.MARKER}",
    f"cp $SEARCH_LOG search.search; echo pins0_0 = 3.2e+01; echo {trim.MARKER}",
])
def test_sequencer_search_fails_on_a_bad_run(sequencer_run, tmp_path, monkeypatch, body):
    # the last three complete but leave out the search log or the trim pins
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, body)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setenv("SEARCH_LOG", str(sequencer_run["log"]))
    with pytest.raises(trim.TrimError):
        trim.sequencer_search(tmp_path / "run", "header.sp", "cells.sp", trim.lane_comparators(), VDD)


def test_sequencer_search_reads_codes_and_pins(sequencer_run, tmp_path, monkeypatch):
    # a run whose pins follow the search's trial codes, then one whose pins lag a code
    found = trim.read_trim_search(sequencer_run["log"], 30, 15)
    pins = "; ".join(f"echo pins{k}_{trial} = {found['trials'][trial][k]}"
                     for k in range(30) for trial in range(6))
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    fake_ngspice(bin_folder, f"cp {sequencer_run['log']} search.search; {pins}; echo {trim.MARKER}")
    codes, stuck = trim.sequencer_search(tmp_path / "run", "header.sp", "cells.sp",
                                         trim.lane_comparators(), VDD)
    names = [row["name"] for row in trim.lane_comparators()]
    assert codes == dict(zip(names, found["codes"])) and stuck == ["a4", "b5"]

    lagging = pins.replace(f"echo pins3_2 = {found['trials'][2][3]}",
                           f"echo pins3_2 = {found['trials'][2][3] - 0.2}")
    fake_ngspice(bin_folder, f"cp {sequencer_run['log']} search.search; {lagging}; echo {trim.MARKER}")
    with pytest.raises(trim.TrimError, match="a3"):
        trim.sequencer_search(tmp_path / "run2", "header.sp", "cells.sp", trim.lane_comparators(), VDD)
