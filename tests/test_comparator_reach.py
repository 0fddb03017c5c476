import importlib.util
import os
import pathlib
import stat
import subprocess
import sys

import pytest

from geoflash import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "comparator_reach.py"
VDD = 0.7


def load_bench():
    spec = importlib.util.spec_from_file_location("comparator_reach_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def logged_search(path):
    """A stand-in for `run_search` that reads its decisions from a search log of the bench."""
    calls = []

    def run(workdir, header, netlist, rows, vdd, cm, tag, bits, fill=True):
        calls.append((tag, [row["code"] for row in rows], bits, fill))
        return trim.read_search(path, len(rows), bits, trim.search_instants(bits))
    return run, calls


def planted_search(values):
    """A stand-in for `run_search` whose comparator turns high above `values[code]`."""
    def run(workdir, header, netlist, rows, vdd, cm, tag, bits, fill=True):
        made = []
        for row in rows:
            low, high = row["low"], row["low"] + row["lsb"] * 2**bits
            decisions = [(low + high) / 2 > values[row["code"]]]
            for _ in range(bits):
                probe = (low + high) / 2
                decisions.append(probe > values[row["code"]])
                low, high = (low, probe) if decisions[-1] else (probe, high)
            made.append(decisions)
        return made
    return run


# thresholds into figures

def test_reach_figures_shorter_side_either_way():
    down, up, nominal = bench.reach_figures({0: 0.0912, 27: -0.0003, 63: -0.0984})
    assert (down, up, nominal) == pytest.approx((0.0915, 0.0981, 0.0915))
    down, up, nominal = bench.reach_figures({0: 0.0984, 27: 0.0003, 63: -0.0912})
    assert (down, up, nominal) == pytest.approx((0.0981, 0.0915, 0.0915))


def test_reach_figures_of_a_swapped_trim_are_negative():
    down, up, nominal = bench.reach_figures({0: -0.0912, 27: 0.0003, 63: 0.0984})
    assert (down, up, nominal) == pytest.approx((-0.0915, -0.0981, -0.0981))
    down, up, nominal = bench.reach_figures({0: -0.0984, 27: -0.0003, 63: 0.0912})
    assert (down, up, nominal) == pytest.approx((-0.0981, -0.0915, -0.0981))


def test_reach_figures_need_every_code():
    with pytest.raises(trim.TrimError, match="27"):
        bench.reach_figures({0: 0.09, 27: None, 63: -0.09})
    with pytest.raises(trim.TrimError, match="63"):
        bench.reach_figures({0: 0.09, 27: 0.0})


# search logs of the bench at tt, on the design and with the trim gates swapped

@pytest.mark.parametrize("case, expected", [
    ("comparator_reach_tt.search", {0: 0.0909375, 27: -0.0003125, 63: -0.0984375}),
    ("comparator_reach_swapped_tt.search", {0: -0.0909375, 27: 0.0003125, 63: 0.0984375}),
])
def test_thresholds_from_a_search_log(monkeypatch, case, expected):
    run, calls = logged_search(CASES / case)
    monkeypatch.setattr(trim, "run_search", run)
    found = bench.thresholds("unused", "header", "netlist", VDD)
    assert calls == [("reach", [0, 27, 63], 9, False)]
    assert found == pytest.approx(expected, abs=1e-9)


def test_figures_of_the_logs_in_both_orders(monkeypatch):
    results = {}
    for case in ("comparator_reach_tt.search", "comparator_reach_swapped_tt.search"):
        monkeypatch.setattr(trim, "run_search", logged_search(CASES / case)[0])
        results[case] = bench.reach_figures(bench.thresholds("unused", "header", "netlist", VDD))
    assert results["comparator_reach_tt.search"] == pytest.approx((0.09125, 0.098125, 0.09125))
    assert results["comparator_reach_swapped_tt.search"] == pytest.approx((-0.09125, -0.098125, -0.098125))


@pytest.mark.parametrize("values", [
    {0: 0.0912, 27: 0.0, 63: -0.1700},
    {0: 0.1700, 27: 0.0, 63: -0.0912},
    {0: -0.1700, 27: 0.0, 63: 0.0912},
])
def test_a_search_against_its_bracket_fails(monkeypatch, values):
    monkeypatch.setattr(trim, "run_search", planted_search(values))
    with pytest.raises(trim.TrimError, match="off its bracket"):
        bench.thresholds("unused", "header", "netlist", VDD)


def test_bracket_holds_either_sign_with_room(monkeypatch):
    values = {0: -0.1297, 27: 0.0021, 63: 0.1302}
    monkeypatch.setattr(trim, "run_search", planted_search(values))
    found = bench.thresholds("unused", "header", "netlist", VDD)
    assert found == pytest.approx(values, abs=bench.SPAN / 2**bench.STEPS)


# the bench as signoff starts it

def environment(monkeypatch, folder):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(folder)), ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)


def figures(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            found[fields[0]] = float(fields[2])
    return found


def test_bench_prints_negative_figures_of_a_swapped_trim(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)
    monkeypatch.setattr(trim, "run_search", planted_search({0: -0.0950, 27: 0.0010, 63: 0.0850}))
    bench.main()
    printed = figures(capsys.readouterr().out)
    assert printed["reach_down_mv"] == pytest.approx(-96.0, abs=0.7)
    assert printed["reach_up_mv"] == pytest.approx(-84.0, abs=0.7)
    assert printed["reach_nominal_mv"] == pytest.approx(-96.0, abs=0.7)
    assert "cpu_s" in printed


def test_bench_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        bench.environment()


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("body, reason", [
    (f"echo {trim.MARKER}", "reach.search is missing"),
    (f"cp {CASES / 'trim_search_garbled.search'} reach.search; echo {trim.MARKER}", "does not parse"),
    (f"head -n 10 {CASES / 'comparator_reach_tt.search'} > reach.search; echo {trim.MARKER}",
     "no final codes"),
    (f"sed 's/^C 401 255 98$/C 401 255 99/' {CASES / 'comparator_reach_tt.search'} > reach.search; "
     f"echo {trim.MARKER}", "do not follow"),
])
def test_bench_fails_on_a_missing_or_garbled_search_log(tmp_path, body, reason):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, body)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    env = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", SIGNOFF_HEADER="header.spice",
               SIGNOFF_NETLIST="cells.spice", SIGNOFF_DIR=str(run_folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert reason in result.stderr
    assert "reach_nominal_mv" not in result.stdout
