import pathlib

import pytest

from geoflash import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SLOW = (CASES / "flow_timing_slow.rpt").read_text()
FAST = (CASES / "flow_timing_fast.rpt").read_text()
POWER = (CASES / "flow_power_typical.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
VCD = (CASES / "flow_activity.vcd").read_text()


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
    assert flow.activity_coverage(written(tmp_path, "power.rpt", POWER)) == (2650, 2733)


@pytest.mark.parametrize("old, new", [
    ("Power (Watts)", "Power"),
    ("3.5030e-03 100.0%", "3.0030e-03 100.0%"),
    ("Total                  2.5000e-03", "Total                  2.5OO0e-03"),
    ("rx_core report complete\n", ""),
    ("activity from the model run on 2650 of 2733 registers\n", ""),
])
def test_power_report_missing_or_garbled_fails(tmp_path, old, new):
    assert old in POWER
    path = written(tmp_path, "power.rpt", POWER.replace(old, new))
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(path)
        flow.activity_coverage(path)


# activity

def test_vcd_activity_known_answer(tmp_path):
    activity = flow.vcd_activity(written(tmp_path, "run.vcd", VCD), 1000, 2000)
    assert activity == {
        "clk_adc": (8, 0.5),
        "phase[0]": (4, 0.5),
        "phase[1]": (2, 0.5),
        "phase[2]": (1, 0.25),
        "u_capture.loads[0]": (1, 0.75),
        "u_capture.loads[1]": (1, 0.25),
    }
    tcl = flow.activity_tcl(activity, 1000, 250)
    assert "{clk_adc} {2 0.5}" in tcl
    assert "{phase[2]} {0.25 0.25}" in tcl
    assert "{u_capture.loads[0]} {0.25 0.75}" in tcl


def test_vcd_that_ends_early_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="ends before"):
        flow.vcd_activity(written(tmp_path, "run.vcd", VCD), 1000, 3000)


@pytest.mark.parametrize("old, new", [
    ("$var wire 3 \" phase [2:0] $end", "$var wire 3 \" phase [1:0] $end"),
    ("b1 $", "b1 %"),
    ("\t1ps", "\t1 parsec"),
])
def test_garbled_vcd_fails(tmp_path, old, new):
    assert old in VCD
    with pytest.raises(flow.FlowError):
        flow.vcd_activity(written(tmp_path, "run.vcd", VCD.replace(old, new)), 1000, 2000)
