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


# signoff's own lines

CONSOLE = """interpolator ss_hot_high_vdd: step_max_ps=2.5458, step_min_ps=0.2651
row interpolator_step, met on the schematic: 2.5458 ps (at most 4) at ss_hot_high_vdd
row interpolator_monotonic, met on the schematic: 0.2651 ps (at least 0.1) at ss_hot_high_vdd
Not a sign-off.
"""


def test_rows_are_signoffs_own_lines():
    figures, rows = crossings.row_lines(CONSOLE, "interpolator", "ss_hot_high_vdd")
    assert figures.startswith("interpolator ss_hot_high_vdd: step_max_ps=2.5458")
    assert rows == CONSOLE.splitlines()[1:3]


@pytest.mark.parametrize("text", [
    "",
    CONSOLE.replace("interpolator ss_hot_high_vdd:", "interpolator ff_hot_low_vdd:"),
    "\n".join(CONSOLE.splitlines()[:1]),
    CONSOLE.replace("row interpolator_step, met", "row interpolator_step met"),
])
def test_rows_reject_a_console_they_cannot_read(text):
    with pytest.raises(crossings.RunError):
        crossings.row_lines(text, "interpolator", "ss_hot_high_vdd")


def test_missed_row_is_kept_as_signoff_printed_it():
    text = CONSOLE.replace("met on the schematic: 0.2651", "missed on the schematic: 0.0651")
    _, rows = crossings.row_lines(text, "interpolator", "ss_hot_high_vdd")
    assert "missed on the schematic: 0.0651" in rows[1]


@pytest.mark.parametrize("console, returncode", [(CONSOLE, 1), ("Traceback\n", 0)])
def test_run_that_did_not_complete_fails_with_its_tail(tmp_path, console, returncode):
    (tmp_path / "console.log").write_text(console)
    found = crossings.read_run(tmp_path, "interpolator", "ss_hot_high_vdd", returncode)
    assert found["status"] == "failed" and found["rows"] == []
    assert console.splitlines()[-1] in found["cause"]


def test_table_lists_every_run_and_its_rows(tmp_path):
    (tmp_path / "console.log").write_text(CONSOLE)
    ran = dict(bench="interpolator", crossing="ss_hot_high_vdd", cpu_s=900.0,
               **crossings.read_run(tmp_path, "interpolator", "ss_hot_high_vdd", 0))
    failed = dict(bench="input", crossing="ff_hot_low_vdd", cpu_s=3.0, status="failed", figures="",
                  rows=[], cause="signoff sim exited 1")
    text = crossings.table([ran, failed])
    assert "| interpolator | ss_hot_high_vdd | ran | 900 |" in text
    assert "| input | ff_hot_low_vdd | failed | 3 |" in text
    assert "Total CPU: 903 s" in text
    assert CONSOLE.splitlines()[2] in text
    assert "input at ff_hot_low_vdd did not complete:" in text
