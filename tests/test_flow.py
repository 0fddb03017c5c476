import pathlib
import subprocess
import sys

import pytest

from geoflash import flow, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SLOW = (CASES / "flow_timing_slow.rpt").read_text()
FAST = (CASES / "flow_timing_fast.rpt").read_text()
POWER = (CASES / "flow_power_typical.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def reports(folder, slow=SLOW, fast=FAST):
    (folder / "timing_slow.rpt").write_text(slow)
    (folder / "timing_fast.rpt").write_text(fast)
    return folder


def written(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def path_block(side, slack):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return (f"Startpoint: a (rising edge-triggered flip-flop clocked by clk_adc)\nEndpoint: b\n"
            f"Path Group: clk_adc\nPath Type: {side}\n\n  Delay    Time   Description\n"
            f"         {slack:.2f}   slack ({verdict})\n\n\n")


def timing(setups, holds, unit="ps", corner="slow"):
    text = f"rx_core corner {corner}\n time 1{unit}\n"
    text += f"worst slack max {min(setups):.2f}\nworst slack min {min(holds):.2f}\n"
    text += "".join(path_block("max", s) for s in setups) + "".join(path_block("min", h) for h in holds)
    return text + "rx_core report complete\n"


# timing

def test_corner_slacks_known_answer(tmp_path):
    slacks = flow.corner_slacks(reports(tmp_path))
    assert slacks["slow"] == pytest.approx((-0.0124, 0.0031), abs=1e-9)
    assert slacks["fast"] == pytest.approx((0.0316, -0.0047), abs=1e-9)


def test_swapped_corner_files_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="corner fast"):
        flow.corner_slacks(reports(tmp_path, slow=FAST, fast=SLOW))


def test_worst_path_of_unequal_slacks_in_both_orders(tmp_path):
    for setups, holds in (([-12.4, 42.75], [17.2, 3.1]), ([42.75, -12.4], [3.1, 17.2])):
        path = written(tmp_path, "timing.rpt", timing(setups, holds))
        assert flow.worst_slacks(path) == pytest.approx((-0.0124, 0.0031), abs=1e-9)


def test_time_unit_scales_the_slack(tmp_path):
    path = written(tmp_path, "timing.rpt", timing([-0.5], [0.25], unit="ns"))
    assert flow.worst_slacks(path) == pytest.approx((-0.5, 0.25), abs=1e-9)


def test_timer_and_paths_that_disagree_fail(tmp_path):
    text = timing([-12.4, 42.75], [3.1]).replace("worst slack max -12.40", "worst slack max 42.75")
    with pytest.raises(flow.FlowError, match="worst max path"):
        flow.worst_slacks(written(tmp_path, "timing.rpt", text))


def test_slack_with_the_wrong_verdict_fails(tmp_path):
    text = SLOW.replace("-12.40   slack (VIOLATED)", "12.40   slack (VIOLATED)")
    with pytest.raises(flow.FlowError, match="marked VIOLATED"):
        flow.worst_slacks(written(tmp_path, "timing.rpt", text))


@pytest.mark.parametrize("cut", [
    "worst slack min 3.10\n",
    " time 1ps\n",
    "rx_core report complete\n",
    "Path Type: min\n",
])
def test_timing_report_missing_a_section_fails(tmp_path, cut):
    assert cut in SLOW
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(written(tmp_path, "timing.rpt", SLOW.replace(cut, "")))


def test_garbled_worst_slack_fails(tmp_path):
    text = SLOW.replace("worst slack max -12.40", "worst slack max -12.4O")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.worst_slacks(written(tmp_path, "timing.rpt", text))


def test_missing_corner_report_fails(tmp_path):
    (tmp_path / "timing_slow.rpt").write_text(SLOW)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.corner_slacks(tmp_path)


def test_empty_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="empty"):
        flow.corner_slacks(reports(tmp_path, fast=""))


# electrical violations

def test_corner_violations_known_answer(tmp_path):
    assert flow.corner_violations(reports(tmp_path)) == {"slow": (2, 0), "fast": (0, 1)}


def test_swapped_corner_files_fail_for_violations(tmp_path):
    with pytest.raises(flow.FlowError, match="corner"):
        flow.corner_violations(reports(tmp_path, slow=FAST, fast=SLOW))


@pytest.mark.parametrize("old, new", [
    ("max slew violations 2\n", ""),
    ("max capacitance violations 0\n", ""),
    ("max slew violations 2", "max slew violations two"),
    ("max capacitance violations 0", "max capacitance violations -1"),
    ("max slew violations 2\n", "max slew violations 2\nmax slew violations 0\n"),
    ("rx_core report complete", "rx_core report cut"),
])
def test_violation_counts_missing_or_garbled_fail(tmp_path, old, new):
    assert old in SLOW
    with pytest.raises(flow.FlowError):
        flow.corner_violations(reports(tmp_path, slow=SLOW.replace(old, new)))


# routing

def test_route_violations_are_the_last_iteration(tmp_path):
    assert flow.route_violations(written(tmp_path, "route.log", ROUTE)) == 3


@pytest.mark.parametrize("text", [
    ROUTE.replace("Number of violations", "Number of shorts"),
    ROUTE.replace("Number of violations = 3.", "Number of violations = three."),
    ROUTE.replace("Elapsed time", "Stopped"),
    "",
])
def test_route_log_missing_or_garbled_fails(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(written(tmp_path, "route.log", text))


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(tmp_path / "route.log")


# power

def test_total_power_known_answer(tmp_path):
    assert flow.total_power_mw(written(tmp_path, "power.rpt", POWER)) == pytest.approx(3.503, abs=1e-9)
    assert flow.net_coverage(written(tmp_path, "power.rpt", POWER)) == (602, 9, 611)


@pytest.mark.parametrize("old, new", [
    ("Power (Watts)", "Power"),
    ("3.5030e-03 100.0%", "3.0030e-03 100.0%"),
    ("Total                  2.5000e-03", "Total                  2.5OO0e-03"),
    ("rx_core report complete\n", ""),
])
def test_power_report_missing_or_garbled_fails(tmp_path, old, new):
    assert old in POWER
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(written(tmp_path, "power.rpt", POWER.replace(old, new)))


@pytest.mark.parametrize("old, new", [
    ("activity from the gate-level run on 602 of 611 nets, from the clock on 9\n", ""),
    ("on 602 of 611 nets", "on 601 of 611 nets"),
    ("on 602 of 611 nets", "on 602 of 612 nets"),
    ("on 602 of 611 nets", "on 6O2 of 611 nets"),
    ("from the clock on 9", "from the clock on 10"),
    ("on 602 of 611 nets, from the clock on 9", "on 0 of 9 nets, from the clock on 9"),
    ("activity from the gate-level run on 602 of 611 nets, from the clock on 9\n",
     "activity from the gate-level run on 602 of 611 nets, from the clock on 9\n" * 2),
    ("rx_core report complete\n", ""),
])
def test_net_coverage_short_of_the_design_or_garbled_fails(tmp_path, old, new):
    assert old in POWER
    with pytest.raises(flow.FlowError):
        flow.net_coverage(written(tmp_path, "power.rpt", POWER.replace(old, new)))


# gate-level activity

CELLS = """`timescale 1ns/10ps
`celldefine
module INVx1_ASAP7_75t_R (Y, A);
\toutput Y;
\tinput A;
\tnot (Y, A);
endmodule
`endcelldefine
"""


def test_cells_take_the_lvt_names(tmp_path):
    second = CELLS.replace("INVx1", "BUFx2").replace("not (Y, A)", "buf (Y, A)")
    sources = [written(tmp_path, "a.v", CELLS), written(tmp_path, "b.v", second)]
    assert flow.lvt_cells(sources, tmp_path / "cells.v") == 2
    text = (tmp_path / "cells.v").read_text()
    assert "module INVx1_ASAP7_75t_L (Y, A);" in text
    assert "module BUFx2_ASAP7_75t_L (Y, A);" in text
    assert "_ASAP7_75t_R" not in text
    assert "not (Y, A);" in text and "buf (Y, A);" in text


@pytest.mark.parametrize("texts", [
    [CELLS.replace("_ASAP7_75t_R", "_ASAP7_75t_SL")],
    [CELLS, CELLS],
    [""],
])
def test_cells_missing_or_twice_fail(tmp_path, texts):
    sources = [written(tmp_path, f"{n}.v", text) for n, text in enumerate(texts)]
    with pytest.raises(flow.FlowError):
        flow.lvt_cells(sources, tmp_path / "cells.v")


def test_missing_cell_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.lvt_cells([tmp_path / "none.v"], tmp_path / "cells.v")


RTL_WORDS = ("W 23776 0000 " + " ".join(["0"] * 33) + "\n"
             "W 25776 5555 " + " ".join(["-3"] * 16 + ["7"] * 16) + " 0\n"
             "W 27776 f54c " + " ".join(["2"] * 16 + ["9"] * 16) + " 0\n")
GATE_WORDS = "W 23776 0000\nW 25776 5555\nW 27776 f54c\n"


def test_word_traces_of_both_testbenches_agree(tmp_path):
    rtl = flow.word_trace(written(tmp_path, "rtl.txt", RTL_WORDS), 27776)
    gates = flow.word_trace(written(tmp_path, "gates.txt", GATE_WORDS), 27776)
    assert rtl == gates == [(23776, "0000"), (25776, "5555")]
    assert flow.first_difference(rtl, gates, "word") is None


def test_word_traces_that_differ_name_the_word(tmp_path):
    rtl = flow.word_trace(written(tmp_path, "rtl.txt", RTL_WORDS), 30000)
    for changed in (GATE_WORDS.replace("f54c", "f54d"), GATE_WORDS.replace("27776 f54c", "27777 f54c"),
                    GATE_WORDS.replace("5555", "55x5")):
        gates = flow.word_trace(written(tmp_path, "gates.txt", changed), 30000)
        assert "word" in flow.first_difference(rtl, gates, "word")
        assert "word" in flow.first_difference(gates, rtl, "word")
    shorter = flow.word_trace(written(tmp_path, "gates.txt", GATE_WORDS.rsplit("W", 1)[0]), 30000)
    assert "2 words" in flow.first_difference(rtl, shorter, "word")


@pytest.mark.parametrize("text", [
    "W 23776\n",
    "W 23776 00g0\n",
    "V 23776 0000\n",
    "W 25776 0000\nW 23776 0000\n",
    "",
])
def test_garbled_word_trace_fails(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.word_trace(written(tmp_path, "words.txt", text), 30000)


def compiled(folder, defines=()):
    folder.mkdir()
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    sources += [str(ROOT / "model" / name) for name in model.MODEL_SOURCES]
    command = ["iverilog", "-g2012", *(f"-D{name}" for name in defines), "-s", "rx_model",
               "-o", str(folder / "rx_model.vvp"), *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


def simulated(folder, scenario):
    (folder / "scenario.txt").write_text(scenario)
    return subprocess.run(["vvp", "-n", "rx_model.vvp", f"+params={CASES / 'model_tt.params'}",
                           "+scenario=scenario.txt"], capture_output=True, text=True, cwd=folder)


SHORT_RUN = "ppm 0\nseeds 11 12\nnoise 1\njitter 1\ninstants 1\nstop 1000000\nend\n"


def test_gate_level_testbench_gives_the_model_words(tmp_path):
    reference = compiled(tmp_path / "model")
    gates = compiled(tmp_path / "gates", ["GATE_LEVEL"])
    for folder in (reference, gates):
        assert "model: run complete" in simulated(folder, SHORT_RUN).stdout
    words = flow.word_trace(reference / "words.txt", 1000000)
    assert len(words) > 100 and len({data for _, data in words}) > 2
    assert flow.first_difference(words, flow.word_trace(gates / "words.txt", 1000000), "word") is None


def test_gate_level_testbench_refuses_a_preload(tmp_path):
    gates = compiled(tmp_path / "gates", ["GATE_LEVEL"])
    (gates / "codes.txt").write_text("00 0028\n")
    run = simulated(gates, SHORT_RUN.replace("stop", "preload codes.txt\nstop"))
    assert "model: run complete" not in run.stdout
    assert "netlist does not keep" in run.stdout + run.stderr


# capture latency

def latency_reports(folder):
    reports(folder)
    written(folder, "power_typical.rpt", POWER)
    return folder


def test_corner_latencies_known_answer(tmp_path):
    latencies = flow.corner_latencies(latency_reports(tmp_path))
    assert latencies["slow"]["a"] == (96.72, 119.98, 20.28, 25.67)
    assert latencies["slow"]["b"] == (87.16, 105.80, 20.49, 27.66)
    assert latencies["fast"]["b"] == (57.23, 70.10, 12.62, 16.68)
    assert latencies["typical"]["a"] == (71.27, 90.35, 15.77, 19.56)


def test_corner_latencies_need_the_power_report_of_typical(tmp_path):
    reports(tmp_path)
    with pytest.raises(flow.FlowError, match="power_typical.rpt is missing"):
        flow.corner_latencies(tmp_path)
    written(tmp_path, "power_typical.rpt", SLOW)
    with pytest.raises(flow.FlowError, match="corner slow"):
        flow.corner_latencies(tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("capture b clock 87.16 105.80 data 20.49 27.66 ps\n", "", "no capture latency of sub-ADC b"),
    ("capture b clock", "capture c clock", "garbled"),
    ("data 20.28 25.67 ps", "data 20.28 ps", "garbled"),
    ("clock 96.72 119.98", "clock 119.98 96.72", "out of order"),
    ("capture b clock", "capture a clock", "twice"),
    ("rx_core report complete\n", "", "stops before its end"),
])
def test_capture_latency_rejects_garbled(tmp_path, old, new, message):
    assert old in SLOW
    with pytest.raises(flow.FlowError, match=message):
        flow.capture_latency(written(tmp_path, "timing.rpt", SLOW.replace(old, new, 1)))


def test_latency_table_reads_back(tmp_path):
    latencies = flow.corner_latencies(latency_reports(tmp_path))
    text = flow.latency_table(latencies, "the run of a test")
    assert text.startswith("# generated by tools/capture_latency.py from the routed design of the run of a test")
    assert flow.read_latency_table(written(tmp_path, "latency.txt", text)) == latencies


@pytest.mark.parametrize("old, new, message", [
    ("fast b 57.23", "fast c 57.23", "garbled"),
    ("typical a 71.27 90.35 15.77 19.56\n", "", "no line for typical a"),
    ("slow a 96.72 119.98 20.28 25.67", "slow a 96.72 119.98 20.28", "garbled"),
    ("slow b 87.16", "slow a 87.16", "twice"),
])
def test_read_latency_table_rejects_garbled(tmp_path, old, new, message):
    text = flow.latency_table(flow.corner_latencies(latency_reports(tmp_path)), "a test")
    assert old in text
    with pytest.raises(flow.FlowError, match=message):
        flow.read_latency_table(written(tmp_path, "latency.txt", text.replace(old, new)))


def test_latency_drift_finds_the_largest_difference_in_both_orders(tmp_path):
    latencies = flow.corner_latencies(latency_reports(tmp_path))
    moved = {corner: dict(sides) for corner, sides in latencies.items()}
    moved["fast"]["b"] = (57.23, 73.10, 12.62, 16.68)
    moved["slow"]["a"] = (96.72, 119.98, 19.28, 25.67)
    assert flow.latency_drift(latencies, moved) == (pytest.approx(3.0), "fast b clock_max")
    assert flow.latency_drift(moved, latencies) == (pytest.approx(3.0), "fast b clock_max")
    assert flow.latency_drift(latencies, latencies) == (0.0, "slow a clock_min")


def test_capture_latency_tool_writes_the_table(tmp_path):
    (tmp_path / "reports").mkdir()
    folder = latency_reports(tmp_path / "reports")
    target = tmp_path / "capture_latency.txt"
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "capture_latency.py"), "--run", "a test",
                          "--reports", str(folder), "--out", str(target)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert target.read_text() == flow.latency_table(flow.corner_latencies(folder), "a test")
    (folder / "timing_fast.rpt").unlink()
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "capture_latency.py"), "--run", "a test",
                          "--reports", str(folder), "--out", str(tmp_path / "other.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "timing_fast.rpt is missing" in run.stderr
    assert not (tmp_path / "other.txt").exists()


# half-period paths

SEQ_LIBRARY = "/opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib"


def timed_pairs(tmp_path, clock="create_clock -name clk_adc -period 250 -waveform {0 112.5} [get_ports clk_adc]",
                exception="set_multicycle_path -setup 2 -from [get_cells next_rise] -to [get_cells late_fall]"):
    script = tmp_path / "pairs.tcl"
    script.write_text("\n".join([
        f"read_liberty {SEQ_LIBRARY}",
        f"read_verilog {CASES / 'half_period_pairs.v'}",
        "link_design half_period_pairs",
        clock,
        "set_clock_uncertainty -setup 22 [get_clocks clk_adc]",
        "set_input_delay -clock clk_adc 30 [get_ports din]",
        exception,
        "report_units",
        f"source {ROOT / 'flow' / 'half_period.tcl'}",
        "write_half_period_paths stdout",
        "puts \"rx_core report complete\"",
    ]) + "\n")
    run = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    report = tmp_path / "timing.rpt"
    report.write_text(run.stdout)
    return report


@pytest.mark.parametrize("waveform", ["{0 112.5}", "{0 125}", "{0 137.5}"])
def test_half_period_paths_known_answer(tmp_path, waveform):
    clock = f"create_clock -name clk_adc -period 250 -waveform {waveform} [get_ports clk_adc]"
    pairs, inputs = flow.half_period_paths(timed_pairs(tmp_path, clock=clock))
    # rise to fall and fall to rise; the whole-period pairs and the multicycle pair are left out
    assert [pair[:2] for pair in pairs] == [("catch_fall", "catch_rise"), ("launch_rise", "catch_fall")]
    assert inputs == 1
    # the high phase sets each pair's room: rise to fall gets the high phase, fall to rise the rest
    high = float(waveform.strip("{}").split()[1])
    room = {pair[:2]: pair[2] * 1e3 for pair in pairs}
    assert room[("launch_rise", "catch_fall")] - room[("catch_fall", "catch_rise")] == pytest.approx(
        2 * high - 250, abs=15)
    assert 0 < room[("launch_rise", "catch_fall")] < high - 22


def test_half_period_paths_count_a_pair_without_its_multicycle(tmp_path):
    pairs, _ = flow.half_period_paths(timed_pairs(tmp_path, exception=""))
    assert ("next_rise", "late_fall") in [pair[:2] for pair in pairs] and len(pairs) == 3


def test_half_period_paths_without_the_clock_fail(tmp_path):
    clock = "create_clock -name other -period 250 [get_ports clk_adc]"
    with pytest.raises(flow.FlowError):
        flow.half_period_paths(timed_pairs(tmp_path, clock=clock, exception=""))


def test_half_period_count_takes_the_worse_corner_in_both_orders(tmp_path):
    assert flow.half_period_count(flow.corner_half_periods(reports(tmp_path))) == (2, "fast")
    swapped = {"slow": flow.half_period_paths(written(tmp_path, "a.rpt", FAST)),
               "fast": flow.half_period_paths(written(tmp_path, "b.rpt", SLOW))}
    assert flow.half_period_count(swapped) == (2, "slow")
    pairs, inputs = flow.half_period_paths(written(tmp_path, "c.rpt", SLOW))
    assert len(pairs) == 1 and flow.is_named_pair(pairs[0]) and inputs == 30
    assert pairs[0][2] == pytest.approx(0.01742)


def test_half_period_count_needs_the_named_pair(tmp_path):
    other = SLOW.replace("u_capture.hold_early_a$_DFF_PN0_", "u_capture.hold_early$_DFF_PN0_")
    with pytest.raises(flow.FlowError, match="hold_phase_a"):
        flow.half_period_count(flow.corner_half_periods(reports(tmp_path, slow=other)))
    assert not flow.is_named_pair(("u_capture.hold_early_ab", "u_capture.hold_phase_a"))
    assert not flow.is_named_pair(("u_capture.hold_phase_a", "u_capture.hold_early_a"))


@pytest.mark.parametrize("old, new", [
    ("half-period register paths 1\n", ""),
    ("half-period input paths 30\n", ""),
    ("half-period register paths 1", "half-period register paths one"),
    ("half-period register paths 1", "half-period register paths 2"),
    ("half-period register path u_capture", "half-period register path  u_capture"),
    (" slack 17.42\n", "\n"),
    (" slack 17.42\n", " slack -\n"),
    ("half-period input paths 30\n", "half-period input paths 30\nhalf-period input paths 0\n"),
    ("rx_core report complete", "rx_core report cut"),
])
def test_half_period_paths_missing_or_garbled_fail(tmp_path, old, new):
    assert old in SLOW
    with pytest.raises(flow.FlowError):
        flow.corner_half_periods(reports(tmp_path, slow=SLOW.replace(old, new)))
