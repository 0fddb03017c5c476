import importlib.util
import pathlib
import re

import pytest

from geoflash import wires

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_tool():
    spec = importlib.util.spec_from_file_location("wire_study_tool", ROOT / "tools" / "wire_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load_tool()

CONFIGURATION = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"

[[spec]]
name = "vertical_margin"
figure = "lane.margin_mv"
min = 20
unit = "mV"

[[spec]]
name = "ctle_pole"
figure = "ctle_ac.pole_ghz_wire2"
min = 6
unit = "GHz"

[[spec]]
name = "prbs_typical"
figure = "lane.errors"
max = 0
corners = ["tt"]

[[spec]]
name = "model_margin"
figure = "model.margin_mv"
stretch = true
unit = "mV"
"""


def write_run(folder, wire, rows, benches=None):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},{corner} wire={wire},{value},mV,schematic" for name, corner, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for bench, corners in (benches or {"lane": ["tt", "ss_hot"]}).items():
        for corner in corners:
            (spec / bench / f"{corner}_wire_{wire}").mkdir(parents=True)
    return folder


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "study.toml"
    path.write_text(CONFIGURATION)
    return path


@pytest.fixture
def runs(tmp_path):
    first = write_run(tmp_path / "wire1", "1.0", [("vertical_margin", "tt", 65.3),
                                                   ("vertical_margin", "ss_hot", 65.5),
                                                   ("prbs_typical", "tt", 0)])
    second = write_run(tmp_path / "wire2", "2.0", [("vertical_margin", "tt", 58.1),
                                                    ("vertical_margin", "ss_hot", 18.0),
                                                    ("prbs_typical", "tt", 2)])
    return first, second


def table_lines(text):
    return {tuple(line.split()[:2]): line for line in text.splitlines()
            if re.match(r"^[a-z_]+ +(tt|ss_hot) ", line)}


# wire setting

def test_setting_default_and_study():
    assert wires.setting({}) == 2.0
    assert wires.setting({"SIGNOFF_WIRE": "1.0"}) == 1.0
    assert wires.setting({"SIGNOFF_WIRE": "2"}) == 2.0


@pytest.mark.parametrize("text", ["two", "0", "-1", "nan"])
def test_setting_rejects(text):
    with pytest.raises(wires.WireError):
        wires.setting({"SIGNOFF_WIRE": text})


def test_only_the_sampling_network_and_interpolator_output_scale():
    loads = {}
    for line in (ROOT / "circuits" / "wires.sp").read_text().splitlines():
        if line.startswith(".param"):
            name, value = line.split(None, 1)[1].split("=", 1)
            loads[name.strip()] = value.strip()
    scaled = {name for name, value in loads.items() if "wire" in value}
    assert scaled == {"c_wire_ctle_out", "c_wire_hold", "c_wire_pi_out"}
    assert loads["c_wire_clock"] == "{15f*cspread}"
    assert loads["c_wire_comparator_out"] == "{3f*cspread}"


def test_deck_defaults_are_the_signed_off_setting():
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        settings = re.findall(r"^\.param wire=(\S+)", deck.read_text(), re.MULTILINE)
        assert all(float(value) == wires.WIRE for value in settings), deck.name
        assert "15f*wire" not in deck.read_text() and "3f*wire" not in deck.read_text(), deck.name


# the study table

def test_known_answer(config, runs, tmp_path):
    rst = tmp_path / "study.rst"
    assert study.main([str(runs[0]), str(runs[1]), "--config", str(config), "--rst", str(rst)]) == 0
    text = rst.read_text()
    lines = table_lines(text)
    assert lines[("vertical_margin", "tt")].split()[2:6] == ["65.3", "58.1", "-7.2", ">="]
    assert lines[("vertical_margin", "tt")].endswith("met")
    assert lines[("vertical_margin", "ss_hot")].split()[4] == "-47.5"
    assert lines[("vertical_margin", "ss_hot")].endswith("missed at wire 2")
    assert lines[("prbs_typical", "tt")].endswith("missed at wire 2")
    assert ("prbs_typical", "ss_hot") not in lines
    assert str(runs[0]) in text and str(runs[1]) in text
    assert "2 of 3 figures miss" in text


def test_run_order_does_not_matter(config, runs, tmp_path):
    texts = []
    for order in (runs, runs[::-1]):
        rst = tmp_path / f"order{len(texts)}.rst"
        assert study.main([str(order[0]), str(order[1]), "--config", str(config), "--rst", str(rst)]) == 0
        texts.append(table_lines(rst.read_text()))
    assert texts[0] == texts[1]


def test_missed_at_wire_one_only(config, tmp_path):
    first = write_run(tmp_path / "a", "1.0", [("vertical_margin", "tt", 12.0)], {"lane": ["tt"]})
    second = write_run(tmp_path / "b", "2.0", [("vertical_margin", "tt", 30.0)], {"lane": ["tt"]})
    corners, rows = study.load_configuration(config)
    lines = study.compare([study.read_run(first, corners), study.read_run(second, corners)],
                          corners, rows)
    line = next(line for line in lines if line["row"] == "vertical_margin")
    assert line["change"] == pytest.approx(18.0)
    assert line["status"] == "missed at wire 1"


def test_bench_without_figures_is_a_failure(config, tmp_path):
    first = write_run(tmp_path / "a", "1.0", [("vertical_margin", "tt", 40.0)], {"lane": ["tt"]})
    second = write_run(tmp_path / "b", "2.0", [], {"lane": ["tt"]})
    corners, rows = study.load_configuration(config)
    lines = study.compare([study.read_run(first, corners), study.read_run(second, corners)],
                          corners, rows)
    line = next(line for line in lines if line["row"] == "vertical_margin")
    assert line["wire2"] is None and line["change"] is None
    assert line["status"] == "no figure at wire 2"


def test_plot(config, tmp_path):
    first = write_run(tmp_path / "a", "1.0", [("vertical_margin", "tt", 65.3), ("model_margin", "tt", 55.0)])
    second = write_run(tmp_path / "b", "2.0", [("vertical_margin", "tt", 60.0), ("model_margin", "tt", 50.0)])
    png, rst = tmp_path / "img" / "study.png", tmp_path / "study.rst"
    png.parent.mkdir()
    assert study.main([str(first), str(second), "--config", str(config), "--rst", str(rst),
                       "--png", str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert ".. image:: img/study.png" in rst.read_text()


def test_plot_needs_a_margin(config, tmp_path):
    first = write_run(tmp_path / "a", "1.0", [("ctle_pole", "tt", 8.1)], {"ctle_ac": ["tt"]})
    second = write_run(tmp_path / "b", "2.0", [("ctle_pole", "tt", 8.0)], {"ctle_ac": ["tt"]})
    assert study.main([str(first), str(second), "--config", str(config), "--rst", str(tmp_path / "s.rst"),
                       "--png", str(tmp_path / "s.png")]) == 1


# missing or garbled input

def test_same_setting_twice_fails(config, runs, tmp_path):
    assert study.main([str(runs[0]), str(runs[0]), "--config", str(config),
                       "--rst", str(tmp_path / "s.rst")]) == 1


def test_missing_values_fail(config, runs, tmp_path):
    (runs[1] / "spec" / "values.csv").unlink()
    assert study.main([str(runs[0]), str(runs[1]), "--config", str(config),
                       "--rst", str(tmp_path / "s.rst")]) == 1
    assert not (tmp_path / "s.rst").exists()


def test_missing_run_fails(config, runs, tmp_path):
    assert study.main([str(runs[0]), str(tmp_path / "absent"), "--config", str(config),
                       "--rst", str(tmp_path / "s.rst")]) == 1


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("65.5", "sixty"),
    lambda text: text.replace("65.5", "nan"),
    lambda text: text.replace("row,where", "name,where"),
    lambda text: text.replace(",mV,schematic\n", ",mV\n", 1),
    lambda text: text.replace("ss_hot wire", "hot wire"),
    lambda text: text.replace("ss_hot wire=1.0", "ss_hot wire=2.0"),
    lambda text: text.replace("vertical_margin,ss_hot", "vertical_margin,tt"),
    lambda text: text.replace("vertical_margin,ss_hot", "unknown_row,ss_hot"),
    lambda text: "",
])
def test_garbled_values_fail(config, runs, tmp_path, edit):
    path = runs[0] / "spec" / "values.csv"
    path.write_text(edit(path.read_text()))
    assert study.main([str(runs[0]), str(runs[1]), "--config", str(config),
                       "--rst", str(tmp_path / "s.rst")]) == 1


def test_garbled_configuration_fails(runs, tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text("[[spec]\nname = ")
    assert study.main([str(runs[0]), str(runs[1]), "--config", str(config),
                       "--rst", str(tmp_path / "s.rst")]) == 1
