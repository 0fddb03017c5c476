import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from geoflash import channel  # noqa: E402

NETLIST = ROOT / "benches" / "channel.sp"
GENERATOR = ROOT / "tools" / "gen_channel.py"


@pytest.fixture(scope="module")
def model():
    parameters = channel.load_parameters()
    line = channel.design(parameters)
    return parameters, line, channel.fit_ladder(line, parameters)


@pytest.fixture(scope="module")
def spice_loss(tmp_path_factory):
    frequencies = np.array([1e9, 4e9, 8e9])
    response = channel.ac_response(NETLIST, tmp_path_factory.mktemp("ac"), frequencies)
    return frequencies, -20 * np.log10(np.abs(2 * response))


def test_formula_meets_loss_target(model):
    _, line, _ = model
    assert channel.loss_db(line.abcd([4e9]))[0] == pytest.approx(14.0, abs=1e-6)
    assert line.z0 == pytest.approx(50.0)


def test_loss_split_and_dc_resistance(model):
    _, line, _ = model
    f = 4e9
    conductor = (line.line.r0 + line.line.rs * np.sqrt(f)) * line.line.length / 100
    dielectric = line.line.g1 * f * line.line.length * 50 / 2
    assert conductor / (conductor + dielectric) == pytest.approx(0.6, abs=1e-9)
    assert line.line.r0 * line.line.length == pytest.approx(3.0)


def test_spice_loss_against_formula(model, spice_loss):
    _, line, _ = model
    frequencies, loss = spice_loss
    formula = channel.loss_db(line.abcd(frequencies))
    assert loss[1] == pytest.approx(14.0, abs=0.2)
    assert np.abs(loss[:2] - formula[:2]).max() < 0.3


def test_spice_matches_lumped_model(model, spice_loss):
    _, line, ladder = model
    frequencies, loss = spice_loss
    lumped = channel.loss_db(channel.lumped_abcd(line, ladder, frequencies))
    assert np.abs(loss - lumped).max() < 0.02


def test_tolerance_catches_wrong_section_count(model):
    _, line, ladder = model
    f = np.array([1e9, 4e9])
    short = channel.Ladder(ladder.sections // 2, ladder.r0, ladder.l, ladder.c, ladder.skin,
                           ladder.dielectric)
    doubled = channel.Ladder(ladder.sections, 2 * ladder.r0, ladder.l, ladder.c,
                             tuple((2 * r, 2 * l) for r, l in ladder.skin), ladder.dielectric)
    formula = channel.loss_db(line.abcd(f))
    for wrong in (short, doubled):
        assert np.abs(channel.loss_db(channel.lumped_abcd(line, wrong, f)) - formula).max() > 1.0


def test_spice_dc_resistance(tmp_path):
    response = channel.ac_response(NETLIST, tmp_path, [1e3])
    resistance = 50 / response[0].real - 100
    assert resistance == pytest.approx(3.0, abs=0.05)


def test_package_capacitance(tmp_path):
    deck = "\n".join([
        "package capacitance",
        f".include {NETLIST}",
        "vs src 0 dc 0 ac 1",
        "rs src ballp 50",
        "rt src2 balln 50",
        "vt src2 0 dc 0",
        "xpkg ballp balln package",
        ".control",
        "ac lin 1 1e9 1e9",
        "wrdata pkg.txt v(ballp)",
        f"echo {channel.COMPLETION_MARKER}",
        ".endc",
        ".end",
        "",
    ])
    channel.run_ngspice(deck, tmp_path, "pkg")
    _, response = channel.read_response(tmp_path / "pkg.txt")
    capacitance = (1 / response[0] - 1).imag / (2 * np.pi * 1e9 * 50)
    assert capacitance == pytest.approx(110e-15, rel=1e-3)


def test_pulse_against_inverse_fft(tmp_path):
    start, width, edge = 100e-12, 125e-12, 20e-12
    pwl = (f" pwl(0 0 {start:.6e} 0 {start + edge:.6e} 1 {start + width:.6e} 1 "
           f"{start + width + edge:.6e} 0)")
    deck = channel.termination_deck(NETLIST, "tran 0.5p 4n 0 0.5p\nwrdata pulse.txt v(rxp)", pwl)
    channel.run_ngspice(deck, tmp_path, "pulse")
    table = channel.read_table(tmp_path / "pulse.txt", 2)
    step, points = 50e6, 1000
    _, response, dc = channel.ac_sweep(NETLIST, tmp_path / "sweep", step, points)
    time, waveform = channel.pulse_from_response(step, response, dc, width, edge, start)

    peak = np.argmax(table[:, 1])
    expected = np.argmax(waveform)
    assert table[peak, 1] == pytest.approx(waveform[expected], rel=0.03)
    assert abs(table[peak, 0] - time[expected]) < 3e-12
    assert 1.2e-9 < table[peak, 0] < 1.6e-9
    assert 0.1 < table[peak, 1] < 0.3


def test_inverse_fft_of_known_responses():
    step, points = 50e6, 1000
    start, width, edge = 100e-12, 125e-12, 20e-12
    f = step * np.arange(1, points + 1)

    time, flat = channel.pulse_from_response(step, np.ones(points), 1.0, width, edge, start)
    assert flat.max() == pytest.approx(1.0, abs=0.02)
    high = time[flat > 0.5]
    assert high[0] == pytest.approx(start + edge / 2, abs=2e-12)
    assert high[-1] - high[0] == pytest.approx(width, abs=3e-12)

    delay = 400e-12
    _, late = channel.pulse_from_response(step, 0.5 * np.exp(-2j * np.pi * f * delay), 0.5,
                                          width, edge, start)
    assert late.max() == pytest.approx(0.5, abs=0.01)
    assert time[late > 0.25][0] - high[0] == pytest.approx(delay, abs=2e-12)


def test_generator_is_deterministic_and_committed(tmp_path):
    outputs = []
    for name in ("first.sp", "second.sp"):
        path = tmp_path / name
        subprocess.run([sys.executable, str(GENERATOR), "--output", str(path)], check=True,
                       capture_output=True)
        outputs.append(path.read_bytes())
    assert outputs[0] == outputs[1]
    assert outputs[0] == NETLIST.read_bytes()
    text = outputs[0].decode()
    assert text.splitlines()[0].startswith("* generated by tools/gen_channel.py")
    for banned in ("ltra", "txl", "cpl", "cspread", "rspread"):
        assert banned not in text.lower()


@pytest.mark.parametrize("content", [
    "loss_db = ",
    "loss_db = 14.0\nloss_db = 15.0\n",
    "[channel\n",
    "loss_db = 'fourteen'\n",
    "loss_db = -14.0\n",
    "loss_db = true\n",
    "lossdb = 14.0\n",
    "conductor_share = 1.2\n",
    "sections = 50.5\n",
    "sections = 0\n",
    "fit_low = 3e10\n",
    "dc_resistance = 400.0\n",
])
def test_bad_parameter_file_raises(tmp_path, content):
    path = tmp_path / "channel.toml"
    path.write_text(content)
    with pytest.raises(ValueError):
        channel.design(channel.load_parameters(path))
    result = subprocess.run([sys.executable, str(GENERATOR), "--parameters", str(path),
                             "--output", str(tmp_path / "out.sp")], capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.sp").exists()


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.load_parameters(tmp_path / "absent.toml")
    result = subprocess.run([sys.executable, str(GENERATOR), "--parameters",
                             str(tmp_path / "absent.toml"), "--output", str(tmp_path / "out.sp")],
                            capture_output=True)
    assert result.returncode != 0


def test_parameter_file_is_applied(tmp_path):
    path = tmp_path / "channel.toml"
    path.write_text("loss_db = 10.0\nsections = 40\n")
    parameters = channel.load_parameters(path)
    line = channel.design(parameters)
    assert channel.loss_db(line.abcd([4e9]))[0] == pytest.approx(10.0, abs=1e-6)
    assert channel.fit_ladder(line, parameters).sections == 40


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.ac_response(tmp_path / "absent.sp", tmp_path, [1e9])
    with pytest.raises(FileNotFoundError):
        channel.ac_sweep(tmp_path / "absent.sp", tmp_path, 50e6, 10)


def test_ngspice_without_marker_fails(tmp_path):
    deck = f"broken include\n.include {tmp_path / 'absent.sp'}\nxch a b c d channel\n" \
           f".control\nac lin 1 1e9 1e9\necho {channel.COMPLETION_MARKER}\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        channel.run_ngspice(deck, tmp_path, "broken")
    with pytest.raises(RuntimeError):
        channel.run_ngspice("quiet deck\nr1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path, "quiet")


@pytest.mark.parametrize("content", ["", "1.0 2.0\n", "1.0 2.0 x\n", "1.0 nan 2.0\n"])
def test_garbled_table_raises(tmp_path, content):
    path = tmp_path / "table.txt"
    path.write_text(content)
    with pytest.raises(ValueError):
        channel.read_response(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.read_table(tmp_path / "absent.txt", 2)


def test_generator_check_mode(tmp_path):
    committed = subprocess.run([sys.executable, str(GENERATOR), "--check"], capture_output=True)
    assert committed.returncode == 0
    stale = tmp_path / "stale.sp"
    stale.write_text(NETLIST.read_text().replace("channel_series", "channel_step", 1))
    for path in (stale, tmp_path / "absent.sp"):
        result = subprocess.run([sys.executable, str(GENERATOR), "--check", "--output", str(path)],
                                capture_output=True)
        assert result.returncode != 0


def test_differential_loss_equals_single_ended(tmp_path, spice_loss):
    deck = "\n".join([
        "channel driven differentially",
        f".include {NETLIST}",
        "vp srcp 0 dc 0 ac 0.5",
        "vn srcn 0 dc 0 ac 0.5 180",
        "rsp srcp txp 50",
        "rsn srcn txn 50",
        "rlp rxp 0 50",
        "rln rxn 0 50",
        "xch txp txn rxp rxn channel",
        ".control",
        "ac lin 1 4e9 4e9",
        "wrdata diff.txt v(rxp)-v(rxn)",
        f"echo {channel.COMPLETION_MARKER}",
        ".endc",
        ".end",
        "",
    ])
    channel.run_ngspice(deck, tmp_path, "diff")
    _, response = channel.read_response(tmp_path / "diff.txt")
    assert -20 * np.log10(np.abs(2 * response[0])) == pytest.approx(spice_loss[1][1], abs=1e-3)
