import numpy as np
import pytest

from geoflash import blocks, decks, pulse

KEYS = {"corner", "ui", "tx_start", "pulse_tau", "pulse_h", "dc", "clip_in", "clip_out",
        "delay_a", "delay_b", "offset_a", "offset_b", "ladder_a", "ladder_b", "noise", "jitter"}


def soft_clip(x, gain, low, high, intercept=0.0):
    """A line of slope gain bent by tanh towards -low below zero and +high above."""
    linear = gain * x
    bent = np.where(linear < 0, low * np.tanh(linear / low), high * np.tanh(linear / high))
    return bent + intercept


def five_percent_point():
    # tanh(u)/u falls to 0.95 at u, found by bisection
    low, high = 0.1, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if np.tanh(middle) / middle > 0.95 else (low, middle)
    return (low + high) / 2


# clip curve

def test_clip_curve_known_gain_and_intercept():
    drive = np.linspace(-0.5, 0.5, 401)
    held = soft_clip(drive, 0.45, 0.20, 0.26, intercept=0.002)
    clip_in, clip_out, gain, intercept = blocks.clip_curve(drive, held)
    assert gain == pytest.approx(0.45, rel=0.01)
    assert intercept == pytest.approx(0.002, abs=1e-4)
    assert np.allclose(clip_in, gain * drive + intercept)
    assert np.array_equal(clip_out, held)
    assert np.all(np.diff(clip_in) > 0)


def test_compression_points_known_on_each_side():
    drive = np.linspace(-0.5, 0.5, 2001)
    held = soft_clip(drive, 0.45, 0.20, 0.26, intercept=0.002)
    clip_in, clip_out, gain, intercept = blocks.clip_curve(drive, held)
    low, high = blocks.compression_points(clip_in, clip_out, intercept)
    point = five_percent_point()
    # the sides clip at different levels, so swapped sides fail
    assert low == pytest.approx(-point * 0.20 + 0.002, abs=1.5e-3)
    assert high == pytest.approx(point * 0.26 + 0.002, abs=1.5e-3)


def test_compression_points_none_when_straight():
    line = np.linspace(-0.2, 0.2, 81)
    assert blocks.compression_points(line, line, 0.0) == (None, None)


def test_clip_curve_rejects_inverted_gain():
    drive = np.linspace(-0.5, 0.5, 401)
    with pytest.raises(blocks.BlocksError, match="not positive"):
        blocks.clip_curve(drive, -soft_clip(drive, 0.45, 0.2, 0.2))


def test_clip_curve_rejects_sweep_inside_full_scale():
    drive = np.linspace(-0.2, 0.2, 161)
    with pytest.raises(blocks.BlocksError, match="full scale"):
        blocks.clip_curve(drive, soft_clip(drive, 0.45, 0.2, 0.2))


def test_clip_curve_takes_an_output_that_saturates_short_of_full_scale():
    drive = np.linspace(-0.5, 0.5, 401)
    held = 0.146 * np.tanh(0.4 * drive / 0.146)
    line, out, gain, _ = blocks.clip_curve(drive, held)
    assert gain == pytest.approx(0.4, rel=0.02)
    assert line[-1] > 0.15 and out[-1] < 0.15


@pytest.mark.parametrize("fault", ["nan", "falling", "short"])
def test_clip_curve_rejects_garbled_sweep(fault):
    drive = np.linspace(-0.5, 0.5, 401)
    held = soft_clip(drive, 0.45, 0.2, 0.2)
    if fault == "nan":
        held[10] = np.nan
    elif fault == "falling":
        drive = drive[::-1]
    else:
        held = held[:-1]
    with pytest.raises(blocks.BlocksError):
        blocks.clip_curve(drive, held)


def ramp_run(duplicate=True, short=False):
    start, stop = blocks.ramp_times()
    time = np.linspace(0.0, stop, 4401)
    if duplicate:
        time = np.sort(np.append(time, time[1000]))
    if short:
        time = time[time < stop - 1e-9]
    drive = np.interp(time, [0, start, stop], [0, -0.5, 0.5])
    return time, drive, 0.4 * drive


def test_ramp_sweep_even_grid_of_the_rising_ramp():
    drive, held = blocks.ramp_sweep(*ramp_run())
    assert drive.size == blocks.DRIVE_POINTS
    assert np.allclose(drive, np.linspace(-0.5, 0.5, blocks.DRIVE_POINTS))
    assert np.allclose(held, 0.4 * drive)


def test_ramp_sweep_rejects_a_short_run():
    with pytest.raises(blocks.BlocksError, match="ramp"):
        blocks.ramp_sweep(*ramp_run(short=True))


def test_ramp_source_rests_at_zero_then_rises_through_the_range():
    text = blocks.ramp_source()
    levels = [float(value) for value in text[4:-1].split()[1::2]]
    assert levels[0] == 0 and min(levels) == -blocks.DRIVE_RANGE
    assert levels[-1] == blocks.DRIVE_RANGE


# noise

def test_integrated_noise_flat_density():
    frequency = np.logspace(6, 11, 101)
    density = np.full_like(frequency, 4e-9)
    rms = blocks.integrated_noise(frequency, density, 25e9)
    assert rms == pytest.approx(4e-9 * np.sqrt(25e9 - 1e6), rel=1e-9)


def test_integrated_noise_single_pole():
    frequency = np.logspace(6, 11, 1001)
    density = 5e-9 / np.sqrt(1 + (frequency / 5e9) ** 2)
    expected = 5e-9 * np.sqrt(5e9 * (np.arctan(50e9 / 5e9) - np.arctan(1e6 / 5e9)))
    assert blocks.integrated_noise(frequency, density, 50e9) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("fault", ["beyond", "nan", "negative", "falling"])
def test_integrated_noise_rejects(fault):
    frequency = np.logspace(6, 11, 101)
    density = np.full_like(frequency, 4e-9)
    limit = 50e9
    if fault == "beyond":
        limit = 200e9
    elif fault == "nan":
        density[3] = np.nan
    elif fault == "negative":
        density[3] = -1e-9
    else:
        frequency = frequency[::-1]
    with pytest.raises(blocks.BlocksError):
        blocks.integrated_noise(frequency, density, limit)


def test_sampled_noise_known_answer():
    # 2 kT/C with 17 fF a side at 25 C
    assert blocks.sampled_noise(17e-15, 25.0) == pytest.approx(0.6959e-3, rel=1e-3)
    assert blocks.sampled_noise(34e-15, 25.0) == pytest.approx(0.6959e-3 / np.sqrt(2), rel=1e-3)
    assert blocks.sampled_noise(17e-15, -40.0) < blocks.sampled_noise(17e-15, 100.0)


def test_hold_capacitance_follows_wire_and_cspread():
    assert blocks.hold_capacitance(1.0, 1.0) == pytest.approx(17e-15)
    assert blocks.hold_capacitance(0.85, 2.0) == pytest.approx(0.85 * 22e-15)


def test_corner_values_from_header():
    header = ("* run at ff_cold\n.temp -40\n.param vdd=0.735\n"
              ".param rspread=0.85\n.param cspread=0.85\n")
    assert blocks.corner_values(header) == (-40.0, 0.85)
    with pytest.raises(blocks.BlocksError):
        blocks.corner_values(".param cspread=0.85\n")
    with pytest.raises(blocks.BlocksError):
        blocks.corner_values(".temp 25\n.param cspread=high\n")


# ladder

def ladder_log(bank="a", swap=None, drop=None, garble=None):
    lines = ["Circuit: reference ladders"]
    for i in range(15):
        refp, refn = 0.12 + (i - 7) * 0.0101, 0.12 - (i - 7) * 0.0099
        if i == swap:
            refp, refn = refn, refp
        for name, value in ((f"v({bank}_refp{i})", refp), (f"v({bank}_refn{i})", refn)):
            if name == drop:
                continue
            lines.append(f"{name} = {'1.2e-0x' if name == garble else f'{value:.9e}'}")
    return "\n".join(lines)


def test_ladder_thresholds_known_taps():
    thresholds = blocks.ladder_thresholds(ladder_log(), "a")
    assert np.allclose(thresholds, (np.arange(15) - 7) * 0.020, atol=1e-12)


def test_ladder_thresholds_reads_its_own_bank():
    with pytest.raises(blocks.BlocksError, match="no value"):
        blocks.ladder_thresholds(ladder_log("a"), "b")


@pytest.mark.parametrize("fault", [{"swap": 3}, {"swap": 7 + 4}, {"drop": "v(a_refn5)"},
                                   {"garble": "v(a_refp9)"}])
def test_ladder_thresholds_rejects(fault):
    with pytest.raises(blocks.BlocksError):
        blocks.ladder_thresholds(ladder_log(**fault), "a")


def test_ladder_deck_prints_every_tap():
    text = blocks.ladder_deck("header.spice", "cells.spice")
    assert text.count("print v(") == 60
    assert "xlad_a" in text and "xlad_b" in text and blocks.MARKER in text


# comparator offsets

def offset_value(bank, index, code):
    return {0: 0.090, 32: 0.0, 63: -0.090}[code] + (0.004 if bank == "b" else 0.0) + 1e-4 * index


def offset_values():
    return {f"{bank}{index}/{code}": offset_value(bank, index, code)
            for bank in ("a", "b") for index in range(15) for code in blocks.TRIM_CODES}


def test_offset_arrays_place_bank_comparator_and_code():
    offset_a, offset_b = blocks.offset_arrays(offset_values())
    assert offset_a.shape == offset_b.shape == (15, 3)
    for column, code in enumerate(blocks.TRIM_CODES):
        for index in range(15):
            assert offset_a[index, column] == offset_value("a", index, code)
            assert offset_b[index, column] == offset_value("b", index, code)


def test_offset_arrays_reject_swapped_codes():
    values = offset_values()
    values["a4/0"], values["a4/63"] = values["a4/63"], values["a4/0"]
    with pytest.raises(blocks.BlocksError, match="a4"):
        blocks.offset_arrays(values)


def test_offset_arrays_take_a_trim_of_the_other_sign_in_every_comparator():
    values = offset_values()
    for bank in "ab":
        for index in range(15):
            first, last = f"{bank}{index}/0", f"{bank}{index}/63"
            values[first], values[last] = values[last], values[first]
    offset_a, offset_b = blocks.offset_arrays(values)
    assert np.all(np.diff(offset_a, axis=1) > 0) and np.all(np.diff(offset_b, axis=1) > 0)
    values["b9/0"], values["b9/63"] = values["b9/63"], values["b9/0"]
    with pytest.raises(blocks.BlocksError, match="b9"):
        blocks.offset_arrays(values)


@pytest.mark.parametrize("name", ["b14/63", "a0/32"])
def test_offset_arrays_reject_missing_or_off_bracket(name):
    values = offset_values()
    values[name] = None
    with pytest.raises(blocks.BlocksError, match=name):
        blocks.offset_arrays(values)
    del values[name]
    with pytest.raises(blocks.BlocksError, match=name):
        blocks.offset_arrays(values)


def test_offset_rows_bracket_each_code():
    comparators = [{"name": "a3", "select": "xsa_a.xc3", "threshold_v": -0.08}]
    rows = {row["name"]: row for row in blocks.offset_rows(comparators)}
    assert set(rows) == {"a3/0", "a3/32", "a3/63"}
    # the ends reach past 150 mV on either side of zero, so a trim of either sign reads
    assert rows["a3/0"]["span"] == rows["a3/63"]["span"] > 0.150
    assert rows["a3/32"]["span"] < rows["a3/0"]["span"]
    assert {row["centre"] for row in rows.values()} == {0.0}
    assert rows["a3/32"]["code"] == 32
    for row in rows.values():
        assert row["select"] == "xsa_a.xc3" and row["threshold_v"] == -0.08


# deck output

def test_printed_rejects_duplicate_and_garbled():
    assert blocks.printed("x = 1.5\ny = -2e-3\n", ["x", "y"]) == {"x": 1.5, "y": -2e-3}
    with pytest.raises(blocks.BlocksError, match="twice"):
        blocks.printed("x = 1\nx = 2\n", ["x"])
    with pytest.raises(blocks.BlocksError):
        blocks.printed("x = one\n", ["x"])
    with pytest.raises(blocks.BlocksError):
        blocks.printed("x = nan\n", ["x"])


def test_load_table_missing_and_garbled(tmp_path):
    with pytest.raises(blocks.BlocksError, match="missing"):
        blocks.load_table(tmp_path / "clip.txt", 2)
    (tmp_path / "clip.txt").write_text("0 1 0 2\n1 x 1 3\n")
    with pytest.raises(blocks.BlocksError):
        blocks.load_table(tmp_path / "clip.txt", 2)
    (tmp_path / "clip.txt").write_text("0 1 0\n1 2 1\n")
    with pytest.raises(blocks.BlocksError):
        blocks.load_table(tmp_path / "clip.txt", 2)


def test_front_end_deck_tracks_a_and_holds_b():
    text = blocks.front_end_deck("header.spice", "cells.spice", 1.0, ["op"])
    assert "klu" not in text
    assert "vckb_a ckb_a_src 0 0" in text and "vckb_b ckb_b_src 0 {vdd}" in text
    assert "rsrc_p srcp ballp 50" in text and "vdrive srcp srcn" in text
    assert text.count(" track_hold") == 2
    assert "vdrive srcp srcn dc 0 ac 1" in text


# jobs and assembly

def failing_job():
    raise decks.DeckError("deck did not complete")


def test_run_jobs_names_the_failing_part():
    with pytest.raises(blocks.BlocksError, match="^broken: deck did not complete"):
        blocks.run_jobs({"fine": (abs, (-2,)), "broken": (failing_job, ())})


def test_run_jobs_returns_results_and_costs():
    results, costs = blocks.run_jobs({"first": (abs, (-2,)), "second": (max, (3, 4))})
    assert results == {"first": 2, "second": 4}
    assert set(costs) == {"first", "second"} and all(cpu >= 0 for cpu, _ in costs.values())


def synthetic_results():
    tau = np.arange(-125, 2500) * 1e-12
    h = 0.1 * np.exp(-(((tau - 150e-12) / 60e-12) ** 2))
    response = pulse.Pulse(tau=tau, h=h, dc=0.001, ui=125e-12, rms=1e-4)
    codes = np.arange(0, 128, 4)
    apertures = {"codes": codes, "delay_a": 80e-12 + codes * 1.95e-12,
                 "delay_b": 205e-12 + codes * 1.95e-12, "duty": 0.4 + codes * 1e-4}
    drive = np.linspace(-0.5, 0.5, 401)
    clip = blocks.clip_curve(drive, soft_clip(drive, 0.4, 0.2, 0.2))
    thresholds = (np.arange(15) - 7) * 0.020
    noise = {"front_end": 6e-4, "sampled": 7e-4, "capacitance": 17e-15, "temperature": 25.0,
             "total": float(np.hypot(6e-4, 7e-4))}
    results = {"pulse": response, "aperture": apertures, "offsets": offset_values(),
               "ladder": (thresholds, thresholds + 1e-4), "clip": clip, "noise": noise}
    return results, {name: (1.0, 1.0) for name in results}


def test_measure_assembles_the_interface(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(blocks, "run_jobs", lambda jobs: synthetic_results())
    parameters = blocks.measure(tmp_path, "header.spice", "cells.spice", 0.7)
    assert set(parameters) == KEYS
    assert parameters["corner"] == "tt" and parameters["jitter"] == blocks.ASSUMED_JITTER
    assert parameters["ui"] == 125e-12 and parameters["tx_start"] == 1.0e-9
    assert parameters["delay_a"].shape == parameters["delay_b"].shape == (128,)
    assert parameters["delay_a"][8] == pytest.approx(80e-12 + 8 * 1.95e-12)
    assert parameters["delay_b"][10] == pytest.approx(205e-12 + 10 * 1.95e-12)
    assert parameters["offset_b"][3, 0] == offset_value("b", 3, 0)
    assert parameters["ladder_b"][0] == pytest.approx(-0.14 + 1e-4)
    assert parameters["noise"] == pytest.approx(np.hypot(6e-4, 7e-4))
    assert (tmp_path / "blocks_report.txt").read_text().count("assumed") == 1


def test_measure_needs_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(blocks, "run_jobs", lambda jobs: synthetic_results())
    with pytest.raises(blocks.BlocksError, match="SIGNOFF_CORNER"):
        blocks.measure(tmp_path, "header.spice", "cells.spice", 0.7)


def test_measure_rejects_other_aperture_codes(tmp_path, monkeypatch):
    results, costs = synthetic_results()
    results["aperture"]["codes"] = np.arange(0, 128, 8)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(blocks, "run_jobs", lambda jobs: (results, costs))
    with pytest.raises(blocks.BlocksError, match="codes"):
        blocks.measure(tmp_path, "header.spice", "cells.spice", 0.7)


# duty loop of the aperture deck


# each bench measures its own blocks

def corner_files(folder, bench, netlist_line="xa a b ctle"):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* header\n.include models.pm\n.temp 27\n")
    netlist.write_text(f"* The cells of bench {bench}\n{netlist_line}\n")
    return header, netlist


def test_every_bench_measures_its_own_blocks(tmp_path, monkeypatch):
    calls = []

    def fake_blocks(workdir, header, netlist, vdd, wire, corner):
        calls.append(workdir)
        (workdir / "blocks_report.txt").write_text("measured\n")
        return {"corner": corner, "delay_a": np.arange(3.0)}, {"codes": np.arange(2), "levels": np.ones(2)}

    monkeypatch.setattr(blocks, "measure_blocks", fake_blocks)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    for bench in ("lane", "model", "lane"):
        run = tmp_path / "geoflash" / "spec" / bench / "tt"
        header, netlist = corner_files(run, bench)
        monkeypatch.setenv("SIGNOFF_DIR", str(run))
        blocks.measure_lane(run / "blocks", header, netlist, 0.7, 2)
    assert calls == [tmp_path / "geoflash" / "spec" / bench / "tt" / "blocks" for bench in ("lane", "model", "lane")]
    # nothing beside the run folders
    assert sorted(path.name for path in (tmp_path / "geoflash").iterdir()) == ["spec"]


def test_blocks_need_the_corner(tmp_path, monkeypatch):
    header, netlist = corner_files(tmp_path / "model", "model")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(blocks.BlocksError, match="SIGNOFF_CORNER"):
        blocks.measure_lane(tmp_path / "blocks", header, netlist, 0.7, 2)
