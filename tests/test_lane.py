import subprocess
import sys

import numpy as np
import pytest

from geoflash import lane, mismatch, trim


def aperture_table(first, step=None):
    step = lane.PI_PERIOD / lane.PI_CODES if step is None else step
    return first + step * np.arange(lane.PI_CODES)


def test_choose_code_known_answers():
    step = lane.PI_PERIOD / lane.PI_CODES
    peak = 1328e-12
    # code 0 lands exactly on the peak when its aperture sits an integer number of UI past it
    on_peak = lane.TX_START + peak - lane.CLOCK_ORIGIN
    delays = aperture_table(on_peak % lane.PI_PERIOD)
    assert lane.choose_code(delays, peak) == 0

    # an aperture 10 steps early needs code 10, one 30 steps early code 30
    assert lane.choose_code(aperture_table((on_peak - 10 * step) % lane.PI_PERIOD), peak) == 10
    assert lane.choose_code(aperture_table((on_peak - 30 * step) % lane.PI_PERIOD), peak) == 30

    # a peak one UI later needs the same code, since the banks alternate every UI
    assert lane.choose_code(delays, peak + lane.UI) == 0

    # an aperture later than the peak wraps forward within one UI
    assert lane.choose_code(aperture_table((on_peak + 4 * step) % lane.PI_PERIOD), peak) == 60


def test_choose_code_uneven_steps():
    # steps of 1 and 3 ps: the nearest aperture wins in either order
    peak = 1328e-12
    on_peak = lane.TX_START + peak - lane.CLOCK_ORIGIN
    delays = np.cumsum(np.where(np.arange(lane.PI_CODES) % 2, 3e-12, 1e-12))
    delays += (on_peak - delays[20]) % lane.PI_PERIOD
    assert lane.choose_code(delays, peak) == 20
    delays = np.cumsum(np.where(np.arange(lane.PI_CODES) % 2, 1e-12, 3e-12))
    delays += (on_peak - delays[21] + 0.4e-12) % lane.PI_PERIOD
    assert lane.choose_code(delays, peak) == 21


def test_choose_code_bad_input():
    with pytest.raises(lane.LaneError):
        lane.choose_code(np.zeros(64), 1e-9)
    delays = aperture_table(0.0)
    delays[5] = np.nan
    with pytest.raises(lane.LaneError):
        lane.choose_code(delays, 1e-9)
    with pytest.raises(lane.LaneError):
        lane.choose_code(aperture_table(0.0), np.inf)


def test_subckt_ports(tmp_path):
    path = tmp_path / "block.sp"
    path.write_text("* x\n.subckt other a b\n.ends other\n.subckt block inp inn\n+ ck ckb\n"
                    "+ vdd vss\nr1 inp inn 1k\n.ends block\n")
    assert lane.subckt_ports(path, "block") == ["inp", "inn", "ck", "ckb", "vdd", "vss"]
    assert lane.subckt_ports(path, "other") == ["a", "b"]
    with pytest.raises(lane.LaneError):
        lane.subckt_ports(path, "missing")


def test_hold_instance_by_name():
    old = ["inp", "inn", "outp", "outn", "ck", "ckb", "cal", "vdd", "vss"]
    line = lane.hold_instance("xth_a", ("eqp", "eqn"), ("hp", "hn"), "ck_a", "ckb_a", "gate_a",
                              "gate_b", nodes=old)
    assert line == "xth_a eqp eqn hp hn ck_a ckb_a 0 vdd 0 track_hold"

    new = (["inp", "inn", "outp", "outn", "ck", "ckb", "cal"] + [f"cal_sel{k}" for k in range(15)]
           + [f"refp{k}" for k in range(15)] + [f"refn{k}" for k in range(15)]
           + ["gate", "lock", "vdd", "vss"])
    words = lane.hold_instance("xth_b", ("eqp", "eqn"), ("hp", "hn"), "ck_b", "ckb_b", "gate_b",
                               "gate_a", nodes=new).split()
    assert words[1:8] == ["eqp", "eqn", "hp", "hn", "ck_b", "ckb_b", "0"]
    assert words[8:23] == ["0"] * 15 and words[23:53] == ["vref"] * 30
    assert words[53:] == ["gate_b", "gate_a", "vdd", "0", "track_hold"]

    with pytest.raises(lane.LaneError):
        lane.hold_instance("x", ("a", "b"), ("c", "d"), "e", "f", "g", "h", nodes=["inp", "bias"])


def test_lane_timing():
    stop, settle = lane.lane_timing()
    assert settle == pytest.approx(lane.TX_START + lane.SETTLE)
    first = max(lane.RESET_RELEASE + lane.FIRST_WORD, settle)
    # words are logged every 2 ns from the first, and the run stops half a word after the last
    assert stop == pytest.approx(first + (lane.LANE_WORDS - 0.5) * 2e-9)
    assert lane.LANE_WORDS * 16 >= 254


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


def test_pulse_deck_carries_the_lanes_front_end_mismatch_under_its_own_names():
    alters = lane.front_end_alters()
    lanes = {line.split("=")[0]: line.split("=")[1] for line in lane.mismatch_alters()}
    assert lanes["alter @n.xafe.xctle.nin_p[delvtrand]"] == \
        next(line.split("=")[1] for line in alters if line.startswith("alter @n.xctle.nin_p["))
    assert lanes["alter @n.xafe.xsa_b.xth.nsw_n[delvtrand]"] == \
        next(line.split("=")[1] for line in alters if line.startswith("alter @n.xth_b.nsw_n["))
    assert not any("xafe" in line for line in alters)
    deck = lane.pulse_deck("h.spice", "n.spice", [1, 0, 1], 1e-9, 1.0)
    assert deck.index(alters[0]) < deck.index("\nrun\n")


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


def test_afe_instance_reaches_every_pin():
    nodes = " ".join(lane.afe_instance()).replace("+ ", "").split()[1:-1]
    ports = lane.subckt_ports(lane.ROOT / "circuits/rx_afe.sp", "rx_afe")
    assert len(nodes) == len(ports)
    assert nodes[:2] == ["ballp", "balln"] and nodes[-1] == "0" and "avdd" in nodes

    # every pin meets the bench, a static control or a port of the logic
    bench = {"ballp", "balln", "en", "avdd", "0", *lane.CLOCK_NODES}
    logic = set(lane.cosim.INPUTS) | set(lane.cosim.OUTPUTS)
    assert [node for node in nodes if node not in bench | logic] == []


def test_max_step_by_process(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert lane.max_step() == pytest.approx(1.5e-12)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert lane.max_step() == pytest.approx(2e-12)
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(lane.LaneError):
        lane.max_step()


def test_every_code_known_line():
    step = lane.PI_PERIOD / lane.PI_CODES
    codes = list(range(0, lane.PI_CODES, 4))
    delays = [70e-12 + code * step for code in codes]
    full = lane.every_code(codes, delays)
    assert full.shape == (lane.PI_CODES,)
    assert full[6] == pytest.approx(70e-12 + 6 * step)
    # codes 125 to 127 lie between code 124 and code 0 one period later
    assert full[126] == pytest.approx(70e-12 + 126 * step)


def test_every_code_uneven():
    # a 4 ps step after code 4 and 1 ps steps elsewhere, in either order
    full = lane.every_code([0, 4, 8], [0.0, 4e-12, 20e-12])
    assert full[2] == pytest.approx(2e-12) and full[6] == pytest.approx(12e-12)
    full = lane.every_code([0, 4, 8], [0.0, 16e-12, 20e-12])
    assert full[2] == pytest.approx(8e-12) and full[6] == pytest.approx(18e-12)


def test_every_code_bad_input():
    with pytest.raises(lane.LaneError):
        lane.every_code([0, 4], [0.0])
    with pytest.raises(lane.LaneError):
        lane.every_code([4, 0], [0.0, 1e-12])
    with pytest.raises(lane.LaneError):
        lane.every_code([0, 4], [0.0, np.nan])
    with pytest.raises(lane.LaneError):
        lane.every_code([0, 130], [0.0, 1e-12])
