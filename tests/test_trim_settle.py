import numpy as np
import pytest

from geoflash import trim

VDD = 0.7
TAU = 0.4e-9
# the comparator's clock edge lags the clock source, so the first evaluation follows the change
LAG = 20e-12


def waves(start_v, final_v, tau=TAU, kick=0.005):
    """Replica gate differences of a stepped and a reference copy, with a clock."""
    time = np.arange(0.0, 3.2e-9, 1e-12)
    phase = ((time - trim.CLOCK_DELAY - LAG) % trim.CLOCK_PERIOD) / trim.CLOCK_PERIOD
    clock = np.where(phase < 0.5, VDD, 0.0)
    clock[time < trim.CLOCK_DELAY + LAG] = 0.0
    ripple = kick * np.sin(2 * np.pi * phase)
    change = trim.settle_change()
    moved = time > change
    stepped = np.full_like(time, start_v)
    stepped[moved] = final_v + (start_v - final_v) * np.exp(-(time[moved] - change) / tau)
    return time, clock, stepped + ripple, np.full_like(time, final_v) + ripple


def test_settle_error_known_answer():
    # the vote is read 9 periods after the first evaluation, which comes LAG after the change
    expected = 16 * 3e-3 * np.exp(-(9 * trim.CLOCK_PERIOD + LAG) / TAU)
    time, clock, stepped, reference = waves(0.010, 0.035)
    error = trim.settle_error(time, clock, stepped, reference, 16, 3e-3, VDD)
    assert error == pytest.approx(expected, rel=0.01)
    # one evaluation earlier would read 1.9 times more
    assert trim.settle_error(time, clock, stepped, reference, 16, 3e-3, VDD,
                             evaluations=8) == pytest.approx(expected * np.exp(0.625), rel=0.01)


def test_settle_error_falling_step_and_scale():
    expected = 16 * 3e-3 * np.exp(-(9 * trim.CLOCK_PERIOD + LAG) / TAU)
    error = trim.settle_error(*waves(0.035, 0.010), 16, 3e-3, VDD)
    assert error == pytest.approx(expected, rel=0.01)
    slower = 16 * 3e-3 * np.exp(-(9 * trim.CLOCK_PERIOD + LAG) / (2 * TAU))
    error = trim.settle_error(*waves(0.035, 0.010, tau=2 * TAU), 16, 3e-3, VDD)
    assert error == pytest.approx(slower, rel=0.01)


def test_settle_error_garbled_input_fails():
    time, clock, stepped, reference = waves(0.010, 0.035)
    broken = stepped.copy()
    broken[500] = np.nan
    with pytest.raises(trim.TrimError):
        trim.settle_error(time, clock, broken, reference, 16, 3e-3, VDD)
    with pytest.raises(trim.TrimError):
        trim.settle_error(time, clock, stepped[:-1], reference, 16, 3e-3, VDD)
    with pytest.raises(trim.TrimError):
        trim.settle_error(time, clock, reference, reference, 16, 3e-3, VDD)
    with pytest.raises(trim.TrimError):
        trim.settle_error(time[:2000], clock[:2000], stepped[:2000], reference[:2000], 16, 3e-3, VDD)
    with pytest.raises(trim.TrimError):
        trim.settle_error(time, np.zeros_like(clock), stepped, reference, 16, 3e-3, VDD)
    with pytest.raises(trim.TrimError):
        trim.settle_error(time, clock, stepped, reference, 16, -3e-3, VDD)


def test_largest_in_both_orders():
    assert trim.largest({"a": 2e-4, "b": 4e-4}) == ("b", 4e-4)
    assert trim.largest({"b": 4e-4, "a": 2e-4}) == ("b", 4e-4)
    assert trim.largest({"a": 5e-4, "b": 1e-4}) == ("a", 5e-4)
    assert trim.largest({"b": 1e-4, "a": 5e-4}) == ("a", 5e-4)
    with pytest.raises(trim.TrimError):
        trim.largest({"a": 1e-4, "b": None})
    with pytest.raises(trim.TrimError):
        trim.largest({"a": float("nan")})
    with pytest.raises(trim.TrimError):
        trim.largest({})


def test_settle_steps_are_sixteen_codes_both_ways():
    steps = trim.settle_steps(30)
    assert all(abs(final - start) == 16 and 0 <= min(start, final) and max(start, final) < 64
               for start, final in steps)
    assert sum(final > start for start, final in steps) == 15
    assert steps[0] == (16, 32) and steps[1] == (32, 16)
    assert len(set(steps)) == 30


def test_settle_deck_steps_one_copy_only():
    rows = [dict(row, start=start, final=final, step_v=3e-3)
            for row, (start, final) in zip(trim.lane_comparators()[:2], [(16, 32), (47, 31)])]
    text = trim.settle_deck_text("header.sp", "netlist.sp", rows, VDD, 0.12, "settle.data")
    lines = text.splitlines()
    stepped = next(line for line in lines if line.startswith("xcmp0 "))
    reference = next(line for line in lines if line.startswith("xcmp1 "))
    assert " step0_0 step0_1 step0_2 step0_3 step0_4 step0_5 " in stepped
    assert " hold0_0 hold0_1 hold0_2 hold0_3 hold0_4 hold0_5 " in reference
    assert "code32_0" not in reference
    assert " step1_4 " in next(line for line in lines if line.startswith("xcmp2 "))
    # code 16 to 32: bit 4 falls and bit 5 rises at the change
    change = f"{trim.settle_change():.4g}"
    assert f"vstep0_4 sstep0_4 0 pwl(0 0.7 {change} 0.7" in text
    assert f"vstep0_5 sstep0_5 0 pwl(0 0 {change} 0" in text
    # the reference copy holds code 32 through the same source
    assert f"vhold0_5 shold0_5 0 pwl(0 0.7 {change} 0.7" in text
    assert "save v(xcmp0.trima) v(xcmp0.trimb)" in text and "rusage all" in text
    assert text.count("\nrstep") == 12 and text.count("\nrhold") == 12
    tran = next(line for line in lines if line.startswith("tran")).split()
    assert [float(value) for value in tran[2:]] == pytest.approx([2.93e-9, 0, 1.5e-12])
    longer = trim.settle_deck_text("header.sp", "netlist.sp", rows, VDD, 0.12, "settle.data", step=2e-12)
    assert "tran 0.5p 2.93e-09 0 2e-12" in longer.splitlines()


@pytest.mark.parametrize("early, fails", [(0.0, False), (70e-12, True)])
def test_settle_deck_ends_on_the_voted_edge(early, fails):
    # the voted edge is the tenth after the change, edge 11 of the deck
    time, clock, stepped, reference = waves(0.010, 0.035)
    stop = trim.edge_stop(trim.SETTLE_WARMUP_CYCLES + trim.SETTLE_EVALUATIONS) - early
    kept = time <= stop
    cut = [values[kept] for values in (time, clock, stepped, reference)]
    if fails:
        with pytest.raises(trim.TrimError):
            trim.settle_error(*cut, 16, 3e-3, VDD)
    else:
        assert trim.settle_error(*cut, 16, 3e-3, VDD) == pytest.approx(
            trim.settle_error(time, clock, stepped, reference, 16, 3e-3, VDD))


def test_analysis_rate_known_answer():
    log = "Total analysis time (seconds) = 14.8913\nTransient analysis time = 11.4064\n"
    assert trim.analysis_rate(log, 1.865e-9) == pytest.approx(6.116, rel=1e-3)


@pytest.mark.parametrize("log", ["", "Transient analysis time = fast\n",
                                 "Transient analysis time = 1.0\nTransient analysis time = 2.0\n",
                                 "Transient analysis time = 0\n"])
def test_analysis_rate_garbled_log_fails(log):
    with pytest.raises(trim.TrimError):
        trim.analysis_rate(log, 1e-9)
