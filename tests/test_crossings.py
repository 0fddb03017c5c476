import importlib.util
import json
import pathlib
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_tool():
    spec = importlib.util.spec_from_file_location("crossings_tool", ROOT / "tools" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = load_tool()

LOCKED = {("ss", 0.665, 1.15), ("ff", 0.735, 0.85), ("tt", 0.70, 1.0)}


# crossings as corners

def test_every_crossing_leaves_the_locked_corners():
    corners = tomllib.loads(crossings.configuration_text())["corner"]
    assert len(corners) == 7
    for corner in corners:
        rspread, cspread = corner["params"]["rspread"], corner["params"]["cspread"]
        assert rspread == cspread
        assert (corner["process"], corner["vdd"], rspread) not in LOCKED


def test_passives_opposite_the_transistors():
    corners = {corner["name"]: corner for corner in tomllib.loads(crossings.configuration_text())["corner"]}
    assert corners["ss_hot_fast_rc"]["params"]["rspread"] == 0.85
    assert corners["ss_hot_fast_rc"]["vdd"] == 0.665
    assert corners["ff_cold_slow_rc"]["params"]["cspread"] == 1.15
    assert corners["ff_cold_slow_rc"]["temp"] == -40
    assert corners["ff_hot_low_vdd"]["vdd"] == 0.665
    assert corners["ss_cold_high_vdd"]["vdd"] == 0.735


# console and logs

CONSOLE = """input ss_hot_fast_rc: return_loss_db=15.999
row return_loss, met on the schematic: 15.99927 dB (at least 12) at ss_hot_fast_rc
input ff_hot_slow_rc: return_loss_db=11.5
"""
LOG = """No. of Data Rows : 400
return_loss_db = 1.5999270797e+01
input_complete
"""


def test_console_takes_its_own_crossing():
    assert crossings.parse_console(CONSOLE, "input", "ss_hot_fast_rc") == ({"return_loss_db": 15.999}, 0)
    assert crossings.parse_console(CONSOLE, "input", "ff_hot_slow_rc") == ({"return_loss_db": 11.5}, 0)


def test_console_with_figures_left_off():
    text = "track_hold ff_hot_low_vdd: hold345=0.14841, open_a45=9.4498e-10, level45=-0.15 and 14 more\n"
    shown, left_off = crossings.parse_console(text, "track_hold", "ff_hot_low_vdd")
    assert shown == {"hold345": 0.14841, "open_a45": 9.4498e-10, "level45": -0.15}
    assert left_off == 14


@pytest.mark.parametrize("text", [
    "",
    "input ss_hot_high_vdd: return_loss_db=15\n",
    "input ss_hot_fast_rc: return_loss_db=nan\n",
    "input ss_hot_fast_rc: return_loss_db=\n",
    "input ss_hot_fast_rc: return_loss_db=15 pole=3\n",
    "input ss_hot_fast_rc: return_loss_db=15\ninput ss_hot_fast_rc: return_loss_db=16\n",
])
def test_console_rejects(text):
    with pytest.raises(crossings.RunError):
        crossings.parse_console(text, "input", "ss_hot_fast_rc")


def test_log_figures_keep_full_precision():
    log = "hold345             =  1.483018e-01\nDoing analysis at TEMP = 100.0 and TNOM = 27.0\nspan_ps = 248.4918\n"
    assert crossings.parse_log(log) == {"hold345": 0.1483018, "span_ps": 248.4918}


def test_figures_from_the_log():
    assert crossings.parse_figures(CONSOLE, LOG, "input", "ss_hot_fast_rc") == {"return_loss_db": 15.999270797}


@pytest.mark.parametrize("log", [
    "",
    "return_loss_db = 1.6999e+01\n",
    "return_loss_db = 1.5999e+01\nstray = 3\n",
])
def test_figures_reject_a_log_that_disagrees(log):
    with pytest.raises(crossings.RunError):
        crossings.parse_figures(CONSOLE, log, "input", "ss_hot_fast_rc")


def test_figures_left_off_come_from_the_log():
    console = "ctle_step ss_hot_fast_rc: longrun_pad_mv=273.82 and 2 more\n"
    log = "longrun_pad_mv = 2.7382e+02\nlongrun_out_mv = 7.1064e+01\npeak_out_mv = 7.1090e+01\n"
    assert crossings.parse_figures(console, log, "ctle_step", "ss_hot_fast_rc") == {
        "longrun_pad_mv": 273.82, "longrun_out_mv": 71.064, "peak_out_mv": 71.09}
    with pytest.raises(crossings.RunError):
        crossings.parse_figures(console, "longrun_pad_mv = 2.7382e+02\n", "ctle_step", "ss_hot_fast_rc")


# runs

def fake_run(tmp_path, console, log=LOG):
    folder = tmp_path / "ss_hot_fast_rc" / "input"
    (folder / "signoff" / "spec" / "input" / "ss_hot_fast_rc").mkdir(parents=True)
    (folder / "console.log").write_text(console)
    (folder / "signoff" / "spec" / "input" / "ss_hot_fast_rc" / "run.log").write_text(log)
    return folder


def test_judge_run_completed(tmp_path):
    folder = fake_run(tmp_path, CONSOLE)
    result = crossings.judge_run(folder, "input", "ss_hot_fast_rc", 0)
    assert result == {"status": "ran", "figures": {"return_loss_db": 15.999270797}}


@pytest.mark.parametrize("console, returncode", [
    (CONSOLE, 1),
    (CONSOLE + "SIGNOFF ERROR: the deck never printed\n", 0),
    ("input ss_hot_fast_rc: \n", 0),
    ("", 0),
])
def test_judge_run_failed_keeps_the_log(tmp_path, console, returncode):
    folder = fake_run(tmp_path, console, log=LOG + "doAnalyses: TRAN:  Timestep too small\n")
    result = crossings.judge_run(folder, "input", "ss_hot_fast_rc", returncode)
    assert result["status"] == "failed"
    assert result["figures"] == {}
    assert "Timestep too small" in result["cause"]


def test_judge_run_without_a_log(tmp_path):
    folder = fake_run(tmp_path, CONSOLE)
    (folder / "signoff" / "spec" / "input" / "ss_hot_fast_rc" / "run.log").unlink()
    assert crossings.judge_run(folder, "input", "ss_hot_fast_rc", 0)["status"] == "failed"


# limits

def test_verdict():
    assert crossings.verdict(13.0, 12, None) == "met"
    assert crossings.verdict(11.0, 12, None) == "miss"
    assert crossings.verdict(3.0, None, 4) == "met"
    assert crossings.verdict(5.0, None, 4) == "miss"
    assert crossings.verdict(-7.0, None, -6.6) == "met"
    assert crossings.verdict(-6.0, None, -6.6) == "miss"
    assert crossings.verdict(251.0, 246, 250) == "miss"
    assert crossings.verdict(245.0, 246, 250) == "miss"
    assert crossings.verdict(None, 246, 250) == "not run"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    names = ["ss_hot_high_vdd", "ff_cold_slow_rc"][::order]
    low = dict(zip(names, [14.0, 12.5][::order]))
    assert crossings.worst(low, 12, None) == "ff_cold_slow_rc"
    high = dict(zip(names, [3.9, 2.0][::order]))
    assert crossings.worst(high, None, 4) == "ss_hot_high_vdd"
    band = dict(zip(names, [249.5, 246.8][::order]))
    assert crossings.worst(band, 246, 250) == "ss_hot_high_vdd"


def test_worst_skips_runs_without_a_figure():
    assert crossings.worst({"a": None, "b": 13.0}, 12, None) == "b"
    assert crossings.worst({"a": None}, 12, None) is None


def test_limits_are_the_specification_rows():
    rows = crossings.limits()
    assert ("return_loss", 12, None, False) in rows["input.return_loss_db"]
    assert ("interpolator_span", 246, 250, False) in rows["interpolator.span_ps"]
    assert ("comparator_offset_raw", None, None, True) in rows["comparator.offset_raw_mv"]


# table

def test_table_marks_misses_failures_and_absent_runs():
    records = [
        {"bench": "input", "crossing": "ss_hot_fast_rc", "status": "ran", "cpu_s": 2.0,
         "figures": {"return_loss_db": 11.0}},
        {"bench": "input", "crossing": "ff_hot_slow_rc", "status": "failed", "cpu_s": 1.0,
         "figures": {}, "cause": "x"},
    ]
    rows = {"input.return_loss_db": [("return_loss", 12, None, False)]}
    text, misses = crossings.table(records, ["ss_hot_fast_rc", "ff_hot_slow_rc", "ss_cold_fast_rc"], rows)
    assert misses == [("return_loss", "ss_hot_fast_rc", 11.0)]
    line = [row for row in text.splitlines() if row.startswith("| input.return_loss_db")][0]
    assert "11 (miss)" in line and "failed" in line and "not run" in line
    assert "Total CPU: 3 s" in text


def test_records_are_judged_again(tmp_path):
    folder = fake_run(tmp_path, CONSOLE)
    record = {"bench": "input", "crossing": "ss_hot_fast_rc", "returncode": 0, "cpu_s": 3.0,
              "status": "failed", "figures": {}}
    (folder / "record.json").write_text(json.dumps(record))
    loaded = crossings.load_record(tmp_path, "input", "ss_hot_fast_rc")
    assert loaded["status"] == "ran"
    assert loaded["figures"] == {"return_loss_db": 15.999270797}
    assert crossings.load_record(tmp_path, "input", "ff_hot_low_vdd") is None
