import subprocess
import sys

import numpy as np
import pytest

from geoflash import cosim, decks, lane, mismatch, trim


def aperture_table(first, step=None):
    step = decks.PI_PERIOD / decks.PI_CODES if step is None else step
    return first + step * np.arange(decks.PI_CODES)


def test_choose_code_known_answers():
    step = decks.PI_PERIOD / decks.PI_CODES
    peak = 1328e-12
    # code 0 lands exactly on the peak when its aperture sits an integer number of UI past it
    on_peak = decks.TX_START + peak - decks.CLOCK_ORIGIN
    delays = aperture_table(on_peak % decks.PI_PERIOD)
    assert decks.choose_code(delays, peak) == 0

    # an aperture 10 steps early needs code 10, one 30 steps early code 30
    assert decks.choose_code(aperture_table((on_peak - 10 * step) % decks.PI_PERIOD), peak) == 10
    assert decks.choose_code(aperture_table((on_peak - 30 * step) % decks.PI_PERIOD), peak) == 30

    # a peak one UI later needs the same code, since the banks alternate every UI
    assert decks.choose_code(delays, peak + decks.UI) == 0

    # an aperture later than the peak wraps forward within one UI
    assert decks.choose_code(aperture_table((on_peak + 4 * step) % decks.PI_PERIOD), peak) == 60


def test_choose_code_uneven_steps():
    # steps of 1 and 3 ps: the nearest aperture wins in either order
    peak = 1328e-12
    on_peak = decks.TX_START + peak - decks.CLOCK_ORIGIN
    delays = np.cumsum(np.where(np.arange(decks.PI_CODES) % 2, 3e-12, 1e-12))
    delays += (on_peak - delays[20]) % decks.PI_PERIOD
    assert decks.choose_code(delays, peak) == 20
    delays = np.cumsum(np.where(np.arange(decks.PI_CODES) % 2, 1e-12, 3e-12))
    delays += (on_peak - delays[21] + 0.4e-12) % decks.PI_PERIOD
    assert decks.choose_code(delays, peak) == 21


def test_choose_code_bad_input():
    with pytest.raises(lane.LaneError):
        decks.choose_code(np.zeros(64), 1e-9)
    delays = aperture_table(0.0)
    delays[5] = np.nan
    with pytest.raises(lane.LaneError):
        decks.choose_code(delays, 1e-9)
    with pytest.raises(lane.LaneError):
        decks.choose_code(aperture_table(0.0), np.inf)


def test_subckt_ports(tmp_path):
    path = tmp_path / "block.sp"
    path.write_text("* x\n.subckt other a b\n.ends other\n.subckt block inp inn\n+ ck ckb\n"
                    "+ vdd vss\nr1 inp inn 1k\n.ends block\n")
    assert decks.subckt_ports(path, "block") == ["inp", "inn", "ck", "ckb", "vdd", "vss"]
    assert decks.subckt_ports(path, "other") == ["a", "b"]
    with pytest.raises(lane.LaneError):
        decks.subckt_ports(path, "missing")


def test_hold_instance_by_name():
    old = ["inp", "inn", "outp", "outn", "ck", "ckb", "cal", "vdd", "vss"]
    line = decks.hold_instance("xth_a", ("eqp", "eqn"), ("hp", "hn"), "ck_a", "ckb_a", "gate_a",
                              "gate_b", nodes=old)
    assert line == "xth_a eqp eqn hp hn ck_a ckb_a 0 vdd 0 track_hold"

    new = (["inp", "inn", "outp", "outn", "ck", "ckb", "cal"] + [f"cal_sel{k}" for k in range(15)]
           + [f"refp{k}" for k in range(15)] + [f"refn{k}" for k in range(15)]
           + ["gate", "lock", "vdd", "vss"])
    words = decks.hold_instance("xth_b", ("eqp", "eqn"), ("hp", "hn"), "ck_b", "ckb_b", "gate_b",
                               "gate_a", nodes=new).split()
    assert words[1:8] == ["eqp", "eqn", "hp", "hn", "ck_b", "ckb_b", "0"]
    assert words[8:23] == ["0"] * 15 and words[23:53] == ["vref"] * 30
    assert words[53:] == ["gate_b", "gate_a", "vdd", "0", "track_hold"]

    with pytest.raises(lane.LaneError):
        decks.hold_instance("x", ("a", "b"), ("c", "d"), "e", "f", "g", "h", nodes=["inp", "bias"])


def flat_tables(delay_a, skew=0.0):
    return (np.full(decks.PI_CODES, delay_a), np.full(decks.PI_CODES, delay_a + decks.UI + skew))


def test_lane_timing_known_starts():
    settled = decks.TX_START + 21 * decks.UI
    assert lane.settled_time() == pytest.approx(settled)

    # an A instant 10 ps after the settled time starts the first word with every sample counted
    delay_a, delay_b = flat_tables((settled + 10e-12) % decks.PI_PERIOD)
    timing = lane.lane_timing(delay_a, delay_b, 5)
    assert timing["start"] == pytest.approx(settled + 10e-12)
    assert timing["skip"] == 0 and timing["bits"] == 256
    assert timing["window"][0] == pytest.approx(settled + 10e-12 - decks.UI / 2)
    assert timing["window"][1] - timing["window"][0] == pytest.approx(256 * decks.UI)
    assert timing["stop"] == pytest.approx(settled + 10e-12 + 256 * decks.UI + lane.CAPTURE_LAG)

    # 10 ps before it, the word starts there and its A sample is not counted
    delay_a, delay_b = flat_tables((settled - 10e-12) % decks.PI_PERIOD)
    timing = lane.lane_timing(delay_a, delay_b, 5)
    assert timing["start"] == pytest.approx(settled - 10e-12)
    assert timing["skip"] == 1 and timing["bits"] == 255
    assert timing["window"][0] == pytest.approx(settled - 10e-12 + decks.UI / 2)

    # with B 10 ps early, an A instant 120 ps before it leaves both samples of the pair out
    delay_a, delay_b = flat_tables((settled - 120e-12) % decks.PI_PERIOD, -10e-12)
    timing = lane.lane_timing(delay_a, delay_b, 4, words=4)
    assert timing["skip"] == 2 and timing["bits"] == 62
    assert timing["start"] == pytest.approx(settled - 120e-12)


def test_lane_timing_stays_inside_the_deck_limit_at_every_phase():
    for phase in np.arange(0, 250e-12, 5e-12):
        for skew in (-6e-12, 0.0, 6e-12):
            timing = lane.lane_timing(*flat_tables(phase, skew), 0)
            assert timing["stop"] <= lane.DECK_LIMIT
            assert timing["bits"] >= 254
            assert timing["window"][0] + decks.UI / 2 >= lane.settled_time()


def test_lane_timing_bad_input():
    delay_a, delay_b = flat_tables(20e-12)
    with pytest.raises(lane.LaneError):
        lane.lane_timing(delay_a, delay_b, 128)
    with pytest.raises(lane.LaneError):
        lane.lane_timing(delay_a, delay_b[:64], 0)
    with pytest.raises(lane.LaneError):
        lane.lane_timing(delay_a, delay_b, 0, words=0)


LADDER = """.subckt comparator a b trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
Nx a b c d nmos_lvt l=20n nfin=1
rleg0 top trim0 {200k*rspread}
rleg1 top trim1 {100k*rspread}
rdown top vss {200k*rspread}
rup mid vdd {1k*rspread}
rmid mid vss {3k*rspread}
.ends comparator
"""


def test_ladder_voltages_known_answer():
    resistors = lane.ladder_resistors(LADDER)
    assert ("top", "trim0", 2e5) in resistors
    # top: trim0 through 200 k, trim1 through 100 k, ground through 200 k
    levels = lane.ladder_voltages(0b10, 0.7, resistors)
    assert levels["top"] == pytest.approx(0.7 * 0.5)
    assert levels["mid"] == pytest.approx(0.7 * 0.75)
    levels = lane.ladder_voltages(0b01, 0.7, resistors)
    assert levels["top"] == pytest.approx(0.7 * 0.25)
    assert levels["mid"] == pytest.approx(0.7 * 0.75)


def test_ladder_of_the_comparator_moves_side_a_only():
    resistors = lane.ladder_resistors()
    levels = [lane.ladder_voltages(code, 0.7, resistors) for code in range(64)]
    side_a = np.array([level["trima"] for level in levels])
    assert np.all(np.diff(side_a) > 0)
    # about 1.5 mV a code from 0.080 V to 0.173 V, with side b's 0.12 V between codes 26 and 27
    assert np.diff(side_a) == pytest.approx(0.093 / 63, rel=0.02)
    assert side_a[0] == pytest.approx(0.080, abs=1e-3)
    assert {round(level["trimb"], 9) for level in levels} == {round(levels[0]["trimb"], 9)}
    assert levels[0]["trimb"] == pytest.approx(0.12, abs=1e-3)
    assert side_a[26] < levels[0]["trimb"] < side_a[27]
    assert trim.BALANCE_CODE == int(np.argmin(abs(side_a - levels[0]["trimb"])))
    with pytest.raises(lane.LaneError):
        lane.ladder_voltages(64, 0.7, resistors)


def test_no_comparator_resistor_reaches_one_megohm():
    assert max(value for _, _, value in lane.ladder_resistors()) < 1e6
    with pytest.raises(lane.LaneError):
        lane.ladder_resistors(LADDER.replace("{200k*rspread}", "{1000k*rspread}", 1))
    with pytest.raises(lane.LaneError):
        lane.ladder_resistors(LADDER.replace("{100k*rspread}", "{1.2meg*rspread}"))


def test_ladder_rejects_what_it_cannot_read():
    with pytest.raises(lane.LaneError):
        lane.ladder_resistors(LADDER.replace("{100k*rspread}", "1meg"))
    with pytest.raises(lane.LaneError):
        lane.ladder_resistors(".subckt other a b\nr1 a b {1k*rspread}\n.ends other\n")
    with pytest.raises(lane.LaneError):
        lane.ladder_voltages(0, 0.7, lane.ladder_resistors(LADDER + "").__add__([("x", "y", 1e3)]))


def test_trim_conditions_name_every_comparator():
    codes = {"trims_a": list(range(15)), "trims_b": list(range(40, 55))}
    lines = lane.trim_conditions(codes, 0.7)
    assert len(lines) == 30 and all(line.startswith(".ic ") for line in lines)
    assert "v(xafe.xsa_a.xc0.trima)=" in lines[0] and "v(xafe.xsa_b.xc14.trimb)=" in lines[29]
    assert "v(xafe.xsa_a.xc0.lad0)=" in lines[0] and "tn0" not in lines[0]
    with pytest.raises(lane.LaneError):
        lane.trim_conditions({"trims_a": [0] * 14, "trims_b": [0] * 15}, 0.7)


def test_duty_condition_takes_the_nearest_timed_code():
    duty = {"codes": np.arange(0, 128, 4), "levels": 0.3 + np.arange(32) * 1e-3}
    assert lane.duty_condition(duty, 9) == ".ic v(xafe.xclk.duty_ctl)=0.302000"
    assert lane.duty_condition(duty, 127) == ".ic v(xafe.xclk.duty_ctl)=0.300000"
    assert lane.duty_condition(duty, 125) == ".ic v(xafe.xclk.duty_ctl)=0.331000"
    with pytest.raises(lane.LaneError):
        lane.duty_condition({"codes": np.arange(4), "levels": np.array([0.3, np.nan, 0.3, 0.3])}, 0)
    with pytest.raises(lane.LaneError):
        lane.duty_condition({"codes": np.arange(0), "levels": np.arange(0)}, 0)


def word(time_ps, unknown=False):
    if unknown:
        return cosim.Word(time_ps, None, None, None, None, unknown=True)
    return cosim.Word(time_ps, 0, (-1,) * 16, (3,) * 16, 0)


def test_counted_words_start_at_the_first_counted_capture():
    samples = [cosim.Capture("a" if k % 2 == 0 else "b", 170 + 125 * k, 3) for k in range(200)]
    words = [word(9000 + 2000 * n) for n in range(6)] + [word(21000, unknown=True)]
    starts = [16 * n + 4 for n in range(6)] + [None]
    first, chosen = lane.counted_words(words, starts, samples, 670, 3)
    assert first == 0 and chosen == words[:3]

    # a counted word that took an unknown input fails the lane, and so does a missing one
    with pytest.raises(lane.LaneError, match="capture"):
        lane.counted_words(words, starts, samples, 670, 7)
    with pytest.raises(lane.LaneError, match="capture"):
        lane.counted_words(words[:3], starts[:3], samples, 670, 4)
    with pytest.raises(lane.LaneError, match="does not start"):
        lane.counted_words(words, starts, samples, 920, 2)


def test_read_waves(tmp_path):
    path = tmp_path / "waves.txt"
    rows = np.array([[0.0, 1.0, 0.0, 2.0], [1e-12, 1.5, 1e-12, 2.5]])
    np.savetxt(path, rows)
    t, (first, second) = decks.read_waves(path, 2)
    assert np.allclose(t, [0, 1e-12])
    assert np.allclose(first, [1.0, 1.5])
    assert np.allclose(second, [2.0, 2.5])


def test_read_waves_missing_and_garbled(tmp_path):
    with pytest.raises(lane.LaneError):
        decks.read_waves(tmp_path / "none.txt", 2)
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.zeros((3, 4)))
    with pytest.raises(lane.LaneError):
        decks.read_waves(path, 3)
    path.write_text("0 1 0 x\n")
    with pytest.raises(ValueError):
        decks.read_waves(path, 2)


def test_measured():
    text = "supply_current       =  -1.234000e-03 from=  8e-09 to=  5e-08\n"
    assert decks.measured(text, "supply_current") == pytest.approx(-1.234e-3)
    with pytest.raises(lane.LaneError):
        decks.measured("supply_current = failed\n", "other")
    with pytest.raises(ValueError):
        decks.measured("supply_current = failed\n", "supply_current")


def test_run_ngspice_fails_without_marker(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("no marker\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(lane.LaneError):
        decks.run_ngspice(deck)


def test_run_ngspice_fails_on_aborted_analysis(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "aborted\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1p 1n 0 1p\nprint v(nothere)\n"
        f"echo {decks.MARKER}\n.endc\n.end\n")
    with pytest.raises(lane.LaneError):
        decks.run_ngspice(deck)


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
    assert len(decks.mismatch_alters()) == 126


def test_pulse_deck_carries_the_lanes_front_end_mismatch_under_its_own_names():
    alters = decks.front_end_alters()
    lanes = {line.split("=")[0]: line.split("=")[1] for line in decks.mismatch_alters()}
    assert lanes["alter @n.xafe.xctle.nin_p[delvtrand]"] == \
        next(line.split("=")[1] for line in alters if line.startswith("alter @n.xctle.nin_p["))
    assert lanes["alter @n.xafe.xsa_b.xth.nsw_n[delvtrand]"] == \
        next(line.split("=")[1] for line in alters if line.startswith("alter @n.xth_b.nsw_n["))
    assert not any("xafe" in line for line in alters)
    deck = decks.pulse_deck("h.spice", "n.spice", [1, 0, 1], 1e-9, 1.0)
    assert deck.index(alters[0]) < deck.index("\nrun\n")


def test_sample_phase():
    peak = 1325e-12
    instant = decks.TX_START + 10 * decks.UI + 80e-12
    assert decks.sample_phase(instant, peak) == pytest.approx(1330e-12)
    assert decks.sample_phase(instant + decks.UI, peak) == pytest.approx(1330e-12)
    assert decks.sample_phase(instant - 20e-12, peak) == pytest.approx(1310e-12)
    assert decks.sample_phase(instant + 60e-12, peak) == pytest.approx(1265e-12)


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
    lines += [f"echo {decks.MARKER}", ".endc", ".end"]
    deck = tmp_path / "power.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = decks.run_ngspice(deck)
    assert -decks.measured(text, "supply_current") == pytest.approx(1e-3, rel=1e-3)
    ramps = 2 * 20e-12 / 250e-12
    expected = 4 * 0.45e-3 * (1 - ramps * 2 / 3)
    assert decks.measured(text, "clock_power") == pytest.approx(expected, rel=0.01)


def test_afe_instance_reaches_every_pin():
    nodes = " ".join(lane.afe_instance()).replace("+ ", "").split()[1:-1]
    ports = decks.subckt_ports(lane.ROOT / "circuits/rx_afe.sp", "rx_afe")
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
    monkeypatch.delenv("SIGNOFF_PROCESS")
    with pytest.raises(lane.LaneError):
        lane.max_step()


def test_every_code_known_line():
    step = decks.PI_PERIOD / decks.PI_CODES
    codes = list(range(0, decks.PI_CODES, 4))
    delays = [70e-12 + code * step for code in codes]
    full = decks.every_code(codes, delays)
    assert full.shape == (decks.PI_CODES,)
    assert full[6] == pytest.approx(70e-12 + 6 * step)
    # codes 125 to 127 lie between code 124 and code 0 one period later
    assert full[126] == pytest.approx(70e-12 + 126 * step)


def test_every_code_uneven():
    # a 4 ps step after code 4 and 1 ps steps elsewhere, in either order
    full = decks.every_code([0, 4, 8], [0.0, 4e-12, 20e-12])
    assert full[2] == pytest.approx(2e-12) and full[6] == pytest.approx(12e-12)
    full = decks.every_code([0, 4, 8], [0.0, 16e-12, 20e-12])
    assert full[2] == pytest.approx(8e-12) and full[6] == pytest.approx(18e-12)


def test_every_code_bad_input():
    with pytest.raises(lane.LaneError):
        decks.every_code([0, 4], [0.0])
    with pytest.raises(lane.LaneError):
        decks.every_code([4, 0], [0.0, 1e-12])
    with pytest.raises(lane.LaneError):
        decks.every_code([0, 4], [0.0, np.nan])
    with pytest.raises(lane.LaneError):
        decks.every_code([0, 130], [0.0, 1e-12])
