import math
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import clocks, cosim, regmap  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"

ZERO_BANK = {"wpre": 0, "w1": 0, "w2": 0, "w3": 0, "dfe": 0, "dc": 0}
BANK_A = {"wpre": -9, "w1": 21, "w2": -6, "w3": 3, "dfe": 11, "dc": 5}
BANK_B = {"wpre": 14, "w1": -17, "w2": 8, "w3": -2, "dfe": -7, "dc": -13}


def compile_bench(workdir, bench, sources=RTL):
    target = workdir / f"{bench}.vvp"
    run = subprocess.run(
        ["iverilog", "-g2012", "-s", bench, "-o", str(target)]
        + [str(s) for s in sources] + [str(BENCHES / f"{bench}.sv")],
        capture_output=True, text=True,
    )
    assert run.returncode == 0, run.stderr
    return target


def thermometer(code):
    return (1 << code) - 1


def bubbled(code, rng):
    """Thermometer with its top two bits swapped where there is room: same ones count."""
    word = thermometer(code)
    if 1 <= code <= 14 and rng.random() < 0.5:
        word ^= (1 << (code - 1)) | (1 << code)
    return word


def run_core(workdir, stream, writes=(), encode=thermometer, extra=(), sources=RTL):
    """Run rx_core_tb on a stream of codes (even samples to A); returns its log lines."""
    assert len(stream) % 2 == 0
    vvp = compile_bench(workdir, "rx_core_tb", sources)
    stimulus = workdir / "stimulus.txt"
    stimulus.write_text("".join(
        f"{encode(stream[n]):04x} {encode(stream[n + 1]):04x}\n" for n in range(0, len(stream), 2)
    ))
    args = [f"+stimulus={stimulus}", f"+log={workdir / 'log.txt'}", *extra]
    if writes:
        program = workdir / "writes.txt"
        program.write_text("".join(f"{a:02x} {v:04x}\n" for a, v in writes))
        args.append(f"+writes={program}")
    run = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True, cwd=workdir)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = (workdir / "log.txt").read_text().splitlines()
    assert lines and lines[-1] == f"E {len(stream) // 2}", "testbench did not finish its stimulus"
    return lines


def valid_words(lines):
    words = []
    for line in lines:
        fields = line.split()
        if fields[0] == "W" and fields[2] == "1":
            words.append({
                "data": int(fields[3], 16),
                "levels": [int(v) for v in fields[4:20]],
                "codes": [int(v) for v in fields[20:36]],
                "errors": int(fields[36]),
                "link_up": int(fields[37]),
            })
    return words


def locate(stream, words):
    """Sample index of the first word taken wholly from the stream, and the words from
    there on that lie inside it. Each of those must hold the next 16 samples.
    """
    for lead, word in enumerate(words):
        places = [p for p in range(len(stream) - 15) if stream[p:p + 16] == word["codes"]]
        if places:
            break
    assert len(places) == 1, f"first word found at {places}"
    start = places[0]
    inside = words[lead:lead + (len(stream) - start) // 16]
    for j, word in enumerate(inside):
        assert word["codes"] == stream[start + 16 * j:start + 16 * j + 16], f"word {j} out of order"
    return start, inside


def bank_writes(bank_a, bank_b):
    codes = {"trims_a": [32] * 15, "trims_b": [32] * 15, "bank_a": bank_a, "bank_b": bank_b,
             "pi_code": 0, "cal_en": 0, "clk_en_a": 1, "clk_en_b": 1}
    return regmap.encode(codes)


def test_decode_counts_ones_through_bubbles(tmp_path):
    rng = random.Random(11)
    stream = [rng.randrange(16) for _ in range(2 * 96)]
    words = valid_words(run_core(tmp_path, stream, encode=lambda c: bubbled(c, rng)))
    _, inside = locate(stream, words)
    assert len(inside) >= 8


def test_demux_puts_a_before_b_and_oldest_in_bit_0(tmp_path):
    # A sees only codes 8..15 and B only 0..7, so every data word reads 0x5555
    rng = random.Random(5)
    stream = [rng.randrange(8, 16) if n % 2 == 0 else rng.randrange(8) for n in range(2 * 80)]
    start, words = locate(stream, valid_words(run_core(tmp_path, stream)))
    assert len(words) >= 6
    assert start % 2 == 0, "code 0 of a word must come from sub-ADC A"
    assert {w["data"] for w in words} == {0x5555}


def test_equaliser_matches_reference_with_separate_banks(tmp_path):
    rng = random.Random(3)
    stream = [rng.randrange(16) for _ in range(2 * 160)]
    lines = run_core(tmp_path, stream, writes=bank_writes(BANK_A, BANK_B))
    start, words = locate(stream, valid_words(lines))
    assert len(words) >= 15
    assert start % 2 == 0

    mismatched = 0
    for j in range(1, len(words)):
        begin = start + 16 * j
        previous = (words[j - 1]["data"] >> 15) & 1
        levels, decisions = cosim.equalise(stream[:begin + 17], BANK_A, BANK_B, previous, begin)
        assert words[j]["levels"] == levels, f"word {j}"
        assert words[j]["data"] == sum(b << k for k, b in enumerate(decisions)), f"word {j}"
        swapped, _ = cosim.equalise(stream[:begin + 17], BANK_B, BANK_A, previous, begin)
        mismatched += swapped != levels
    assert mismatched == len(words) - 1, "the reference must tell the banks apart"


def prbs7(count, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return bits


def test_prbs7_reference_is_maximal():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert len({tuple(bits[i:i + 7]) for i in range(127)}) == 127
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))


def test_prbs_through_core_locks_without_errors(tmp_path):
    stream = [12 if b else 3 for b in prbs7(2 * 128)]
    words = valid_words(run_core(tmp_path, stream))
    bits = [(w["data"] >> k) & 1 for w in words for k in range(16)]
    assert len(bits) >= 160
    assert words[-1]["errors"] == 0
    assert words[-1]["link_up"] == 1


def run_checker(workdir, rows):
    vvp = compile_bench(workdir, "prbs7_check_tb", [ROOT / "rtl" / "prbs7_check.sv"])
    stimulus = workdir / "checker.txt"
    stimulus.write_text("".join(f"{word:04x} {valid:x} {clear:x}\n" for word, valid, clear in rows))
    run = subprocess.run(
        ["vvp", "-n", str(vvp), f"+stimulus={stimulus}", f"+log={workdir / 'checker.log'}"],
        capture_output=True, text=True,
    )
    assert run.returncode == 0, run.stderr
    lines = (workdir / "checker.log").read_text().splitlines()
    assert lines[-1] == "E" and len(lines) == len(rows) + 1
    return [tuple(int(v) for v in line.split()[1:]) for line in lines[:-1]]


def words_of(bits):
    return [sum(b << k for k, b in enumerate(bits[i:i + 16])) for i in range(0, len(bits) - 15, 16)]


def test_checker_clean_sequence_locks(tmp_path):
    rows = [(w, 1, 0) for w in words_of(prbs7(16 * 20))]
    result = run_checker(tmp_path, rows)
    assert all(errors == 0 for errors, _ in result)
    # the first word only fills the history, then eight clean words give lock
    assert [locked for _, locked in result[:10]] == [0] * 8 + [1, 1]
    assert result[-1][1] == 1


def test_checker_counts_injected_errors(tmp_path):
    # a self-synchronising checker counts a flipped bit three times
    bits = prbs7(16 * 30)
    for position in (100, 200, 300):
        bits[position] ^= 1
    rows = [(w, 1, 0) for w in words_of(bits)]
    result = run_checker(tmp_path, rows)
    assert result[-1][0] == 9
    assert result[(300 // 16) - 1][0] == 6
    assert result[-1][1] == 1


def test_checker_refuses_all_zero_input(tmp_path):
    rows = [(0, 1, 0)] * 16
    result = run_checker(tmp_path, rows)
    assert result[-1][0] == 15 * 16
    assert all(locked == 0 for _, locked in result)


def test_checker_clear_and_idle_words(tmp_path):
    bits = prbs7(16 * 12)
    bits[40] ^= 1
    words = words_of(bits)
    rows = [(w, 1, 0) for w in words[:6]] + [(0, 0, 0)] * 3 + [(0, 1, 1)] + [(w, 1, 0) for w in words[6:]]
    result = run_checker(tmp_path, rows)
    assert result[5][0] == 3
    assert result[8][0] == 3, "words without data_valid must not count"
    assert result[9] == (0, 0)
    assert result[-1][0] == 0


def read_registers(lines):
    return {int(f[1], 16): int(f[2], 16) for f in (line.split() for line in lines) if f[0] == "R"}


def test_registers_reset_values(tmp_path):
    # idle holds the sequencer in its reset step, so nothing moves the registers
    values = read_registers(run_core(tmp_path, [0] * 16, extra=["+read", "+idle"]))
    assert values[regmap.CONTROL] == 0x0008
    for i in range(15):
        assert values[regmap.TRIM_A + i] == 32
        assert values[regmap.TRIM_B + i] == 32
    for offset in range(6):
        assert values[regmap.BANK_A + offset] == 0
        assert values[regmap.BANK_B + offset] == 0
    assert values[regmap.BANK_A + regmap.LEVEL] == 96
    assert values[regmap.BANK_B + regmap.LEVEL] == 96
    assert values[regmap.CAL_SEL] == 0
    assert values[regmap.CDR_GAIN] == 0x002A
    assert values[regmap.CDR_OFFSET] == 0
    assert values[regmap.CDR_LOCK] == 0x0820
    assert values[regmap.LMS_STEP] == 0x7777
    assert values[regmap.LMS_CONTROL] == 0x7F81
    assert [values[regmap.LIMITS + s] for s in range(4)] == [2500, 5000, 30000, 500]
    assert values[regmap.STATUS] == 0x0008
    assert [values[a] for a in range(regmap.SEQUENCE, regmap.CAL_WORD + 1)] == [0] * 5
    assert values[0xC0] == 0 and values[0xC1] == 0


def test_registers_write_read_and_outputs(tmp_path):
    rng = random.Random(8)
    trims_a = [rng.randrange(64) for _ in range(15)]
    trims_b = [rng.randrange(64) for _ in range(15)]
    codes = {"trims_a": trims_a, "trims_b": trims_b, "bank_a": BANK_A, "bank_b": BANK_B,
             "pi_code": 83, "cal_en": 1, "clk_en_a": 0, "clk_en_b": 1}
    # stray bits above each field must be dropped
    def stray(addr):
        if regmap.TRIM_A <= addr < regmap.BANK_A:
            return 0xFFC0
        if addr in (regmap.BANK_A + 4, regmap.BANK_A + 5, regmap.BANK_B + 4, regmap.BANK_B + 5):
            return 0xFF00
        return 0xFF80 if addr != regmap.CONTROL else 0xFFE0

    writes = [(addr, value | stray(addr)) for addr, value in regmap.encode(codes)]
    writes += [(regmap.STATUS, 0xFFFF), (regmap.ERRORS, 0xFFFF), (0x3F, 0xFFFF)]
    lines = run_core(tmp_path, [0] * 16, writes=writes, extra=["+read", "+outputs"])
    values = read_registers(lines)

    for addr, value in regmap.encode(codes):
        assert values[addr] == value, f"register {addr:02x}"
    assert values[0x3F] == 0
    assert values[regmap.STATUS] & 0xFFF0 == 0

    fields = next(line.split() for line in lines if line.startswith("O "))
    trim_a, trim_b = int(fields[1], 16), int(fields[2], 16)
    assert [(trim_a >> 6 * i) & 63 for i in range(15)] == trims_a
    assert [(trim_b >> 6 * i) & 63 for i in range(15)] == trims_b
    assert [int(v) for v in fields[3:6]] == [1, 0, 1]
    assert controls_of(fields[6:10]) == clocks.code_controls(83)


def controls_of(fields):
    """Levels in clocks.CONTROLS order from pi_sign, pi_signb (decimal) and pi_sel, pi_selb (hex)."""
    sign, signb, sel, selb = int(fields[0]), int(fields[1]), int(fields[2], 16), int(fields[3], 16)
    levels = {}
    for name, word, width in (("sign", sign, 2), ("signb", signb, 2), ("sel", sel, 32), ("selb", selb, 32)):
        levels.update({f"{name}{bit}": word >> bit & 1 for bit in range(width)})
    return [levels[name] for name in clocks.CONTROLS]


def swept_controls(workdir, sources=RTL):
    """(code, levels) of every interpolator code written to the phase register in manual mode."""
    writes = regmap.encode({"trims_a": [32] * 15, "trims_b": [32] * 15, "bank_a": ZERO_BANK,
                            "bank_b": ZERO_BANK, "pi_code": 0, "cal_en": 0, "clk_en_a": 1,
                            "clk_en_b": 1})
    lines = run_core(workdir, [0] * 16, writes=writes, extra=["+codes"], sources=sources)
    rows = [line.split()[1:] for line in lines if line.startswith("P ")]
    assert [int(row[0]) for row in rows] == list(range(clocks.CODES))
    return [(int(row[0]), controls_of(row[1:])) for row in rows]


def test_interpolator_controls_match_the_python_mapping(tmp_path):
    for code, levels in swept_controls(tmp_path):
        assert levels == clocks.code_controls(code), f"code {code}"


def broken_core(tmp_path, line, replacement):
    """The RTL copied with one line of rx_core replaced; returns the sources."""
    broken = tmp_path / "rtl"
    broken.mkdir()
    for source in RTL:
        shutil.copy(source, broken / source.name)
    core = broken / "rx_core.sv"
    text = core.read_text()
    assert line in text
    core.write_text(text.replace(line, replacement))
    return sorted(broken.glob("*.sv"))


def test_controls_comparison_catches_swapped_signs(tmp_path):
    broken = broken_core(tmp_path, "      pi_sign  <= {pi_code[6], pi_code[6] ^ pi_code[5]};\n",
                         "      pi_sign  <= {pi_code[6] ^ pi_code[5], pi_code[6]};\n")
    wrong = [code for code, levels in swept_controls(tmp_path, broken)
             if levels != clocks.code_controls(code)]
    # the signs differ in quadrants 1 and 3 only
    assert wrong == list(range(32, 64)) + list(range(96, 128))


def run_reset(workdir, sources):
    vvp = compile_bench(workdir, "reset_tb", sources)
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    assert "reset test complete" in run.stdout, run.stdout + run.stderr
    return int(re.search(r"unknown_outputs = (\d+)", run.stdout).group(1))


def test_reset_leaves_no_unknown_output(tmp_path):
    assert run_reset(tmp_path, RTL) == 0


def test_reset_bench_catches_a_missing_reset(tmp_path):
    assert run_reset(tmp_path, broken_core(tmp_path, "        pi_sel[j]  <= 1'b0;\n", "")) >= 1


def test_synthesis_infers_no_latch(tmp_path):
    sources = " ".join(str(s) for s in RTL)
    script = (
        f"read_slang {sources} --top rx_core; synth -top rx_core; "
        "select -assert-none t:$_DLATCH* t:$dlatch* t:$_SR_*; "
        "select -assert-min 500 t:$_DFF*"
    )
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]


# bring-up against a behavioural front end

TRIM_MV = 2.5
TRIM_LIMIT = 1000


def expected_trim(offset_mv):
    """SAR answer for a comparator whose output reads high once the trim moves it past its offset."""
    return min(63, max(0, 32 + math.floor(offset_mv / TRIM_MV)))


@dataclass
class Bringup:
    states: list
    idles: list
    trims_a: list
    trims_b: list
    fail_a: int
    fail_b: int
    step_timeouts: int
    trim_fail: int
    timeout: int
    pi_code: int
    frequency: int
    link_up: int
    bank_a: list
    bank_b: list
    errors: int
    steps: tuple
    trace: list

    def entered(self, state):
        return next(word for word, value, _ in self.states if value == state)


def run_bringup(workdir, offsets, words, writes=(), extra=()):
    vvp = compile_bench(workdir, "bringup_tb")
    table = workdir / "offsets.txt"
    table.write_text("".join(f"{value:.4f}\n" for value in offsets))
    log = workdir / "bringup.log"
    args = [f"+offsets={table}", f"+words={words}", f"+log={log}", *extra]
    if writes:
        program = workdir / "writes.txt"
        program.write_text("".join(f"{a:02x} {v:04x}\n" for a, v in writes))
        args.append(f"+writes={program}")
    run = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True, cwd=workdir)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = [line.split() for line in log.read_text().splitlines()]
    assert rows and rows[-1][0] == "E" and int(rows[-1][1]) == words, "testbench did not finish"
    one = {row[0]: row[1:] for row in rows if row[0] in "TFPBKE"}
    fail_a, fail_b, timeouts, trim_fail, timeout = one["F"]
    return Bringup(
        states=[tuple(int(v) for v in row[1:]) for row in rows if row[0] == "S"],
        idles=[tuple(int(v) for v in row[1:]) for row in rows if row[0] == "I"],
        trims_a=[int(v) for v in one["T"][:15]],
        trims_b=[int(v) for v in one["T"][15:]],
        fail_a=int(fail_a, 16), fail_b=int(fail_b, 16), step_timeouts=int(timeouts, 16),
        trim_fail=int(trim_fail), timeout=int(timeout),
        pi_code=int(one["P"][0]), frequency=int(one["P"][1]), link_up=int(one["P"][2]),
        bank_a=[int(v) for v in one["B"][:7]], bank_b=[int(v) for v in one["B"][7:]],
        errors=int(one["E"][1]),
        steps=tuple(int(v) for v in one["K"]),
        trace=[row[1:] for row in rows if row[0] == "W"],
    )


def random_offsets(seed, spread=60.0):
    rng = random.Random(seed)
    return [rng.uniform(-spread, spread) for _ in range(30)]


@pytest.mark.parametrize("seed", [4, 9])
def test_trim_finds_known_thresholds(tmp_path, seed):
    offsets = random_offsets(seed)
    result = run_bringup(tmp_path, offsets, 620)
    assert result.trims_a == [expected_trim(v) for v in offsets[:15]]
    assert result.trims_b == [expected_trim(v) for v in offsets[15:]]
    assert (result.fail_a, result.fail_b, result.step_timeouts, result.trim_fail) == (0, 0, 0, 0)
    # 15 comparators of one start word and six trials of six words each
    assert result.entered(2) - result.entered(1) == 15 * 37 + 1


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_sees_comparator_k_past_wrong_neighbours(tmp_path, sign):
    # alternate neighbours sit 30 mV off, so the ones count at tap k is off by one
    # whatever comparator k says
    rng = random.Random(31)
    offsets = [sign * (30.0 if j % 2 == 0 else -30.0) + rng.uniform(-4.0, 4.0) for j in range(30)]
    result = run_bringup(tmp_path, offsets, 620)
    assert result.trims_a == [expected_trim(v) for v in offsets[:15]]
    assert result.trims_b == [expected_trim(v) for v in offsets[15:]]
    assert result.trim_fail == 0


def test_trim_fail_beyond_range_times_out_and_bring_up_goes_on(tmp_path):
    offsets = random_offsets(6, spread=50.0)
    offsets[5] = 100.0          # a5 never reads high within the range
    offsets[15 + 9] = -100.0    # b9 always reads high
    writes = [(regmap.LIMITS, TRIM_LIMIT)]
    result = run_bringup(tmp_path, offsets, TRIM_LIMIT + 200, writes=writes)
    assert (result.fail_a, result.fail_b) == (1 << 5, 1 << 9)
    assert result.trim_fail == 1 and result.timeout == 1
    assert result.step_timeouts & 1 == 1
    assert result.trims_a[5] == 63 and result.trims_b[9] == 0
    good_a = [i for i in range(15) if i != 5]
    good_b = [i for i in range(15) if i != 9]
    assert [result.trims_a[i] for i in good_a] == [expected_trim(offsets[i]) for i in good_a]
    assert [result.trims_b[i] for i in good_b] == [expected_trim(offsets[15 + i]) for i in good_b]
    # the step ends at its time-out, and the CDR acquire follows
    assert TRIM_LIMIT <= result.entered(2) - result.entered(1) <= TRIM_LIMIT + 2
    assert result.states[-1][1] >= 2


# sign-sign LMS against a closed-loop equaliser in the testbench

FIELD = {name: offset for offset, name in enumerate(regmap.BANK_FIELDS + ("level",))}


def run_lms(workdir, channel_a, channel_b, start_a, start_b, shifts, rate, mask, words, seed=5):
    """Channels are (main, post, pre, offset) in 10 mV; starts are the seven bank registers."""
    vvp = compile_bench(workdir, "lms_tb", [ROOT / "rtl" / "lms.sv"])
    setup = workdir / "setup.txt"
    setup.write_text(
        " ".join(str(v) for v in channel_a) + "\n" + " ".join(str(v) for v in channel_b) + "\n"
        + " ".join(str(v) for v in start_a) + "\n" + " ".join(str(v) for v in start_b) + "\n"
        + f"{shifts:04x} {rate:x} {mask:02x} {words} {seed}\n")
    log = workdir / "lms.log"
    run = subprocess.run(["vvp", "-n", str(vvp), f"+setup={setup}", f"+log={log}"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = [line.split() for line in log.read_text().splitlines()]
    assert rows[-1] == ["E", str(words)]
    return [[int(v) for v in row[2:16]] for row in rows if row[0] == "W"]


def bank(level=96, **fields):
    values = [0] * 7
    values[FIELD["level"]] = level
    for name, value in fields.items():
        values[FIELD[name]] = value
    return values


def settled_value(history, column, tail=100):
    values = [row[column] for row in history[-tail:]]
    return sum(values) / len(values), min(values), max(values)


@pytest.mark.parametrize("start", [(0, 0), (100, -80)])
def test_lms_dfe_tap_converges_from_both_sides(tmp_path, start):
    # post-cursors of 3 and -1 (10 mV units) on a main cursor of 6 need 4*dfe = 64*post
    history = run_lms(tmp_path, (6, 3, 0, 0), (6, -1, 0, 0), bank(dfe=start[0]), bank(dfe=start[1]),
                      shifts=0x4444, rate=0, mask=1 << FIELD["dfe"], words=400)
    for column, target in ((FIELD["dfe"], 48), (7 + FIELD["dfe"], -16)):
        mean, low, high = settled_value(history, column)
        assert abs(mean - target) <= 1.0 and target - 2 <= low and high <= target + 2


@pytest.mark.parametrize("field, targets, starts", [
    ("dc", (16, -48), [(0, 0), (40, -90)]),
    ("level", (80, 48), [(96, 20), (40, 120)]),
])
def test_lms_dc_and_level_converge_from_both_sides(tmp_path, field, targets, starts):
    # dc: offsets of 1 and -3 on a main cursor of 6; level: main cursors of 5 and 3
    channel_a, channel_b = ((6, 0, 0, 1), (6, 0, 0, -3)) if field == "dc" else ((5, 0, 0, 0), (3, 0, 0, 0))
    for start in starts:
        start_a = bank(**{field: start[0]}) if field == "dc" else bank(level=start[0])
        start_b = bank(**{field: start[1]}) if field == "dc" else bank(level=start[1])
        history = run_lms(tmp_path, channel_a, channel_b, start_a, start_b,
                          shifts=0x4444, rate=0, mask=1 << FIELD[field], words=400)
        for column, target in ((FIELD[field], targets[0]), (7 + FIELD[field], targets[1])):
            mean, low, high = settled_value(history, column)
            assert abs(mean - target) <= 1.0 and target - 2 <= low and high <= target + 2, (start, column)


@pytest.mark.parametrize("shifts, rate, per_word", [(0x4444, 0, 0.5), (0x5555, 0, 0.25), (0x4444, 1, 0.25)])
def test_lms_step_size_and_update_rate(tmp_path, shifts, rate, per_word):
    # far from its target every vote of the dfe tap agrees: 8 votes of 2^-shift a used word
    history = run_lms(tmp_path, (6, 3, 0, 0), (6, -1, 0, 0), bank(), bank(),
                      shifts=shifts, rate=rate, mask=1 << FIELD["dfe"], words=60)
    moved = history[50][FIELD["dfe"]] - history[10][FIELD["dfe"]]
    assert abs(moved - 40 * per_word) <= 1
    assert history[50][7 + FIELD["dfe"]] < 0


def test_lms_post_cursor_weight_moves_against_the_cursor(tmp_path):
    history = run_lms(tmp_path, (6, 3, 0, 0), (6, -1, 0, 0), bank(), bank(),
                      shifts=0x4444, rate=0, mask=1 << FIELD["w1"], words=400)
    mean_a, _, _ = settled_value(history, FIELD["w1"])
    mean_b, _, _ = settled_value(history, 7 + FIELD["w1"])
    # zero forcing gives -64*post/main = -32 and +10.7
    assert -40 <= mean_a <= -24
    assert 6 <= mean_b <= 16


# baud-rate Mueller-Muller CDR

def pulse_words(rng, cursors, count, amplitude=6.0):
    """Words of codes and ideal decisions for a pulse with (pre, main, post) cursors."""
    pre, main, post = cursors
    symbols = [rng.choice((-1, 1)) for _ in range(16 * count + 2)]
    rows = []
    for w in range(count):
        codes, decisions = [], 0
        for k in range(16):
            n = 16 * w + k + 1
            level = amplitude * (main * symbols[n] + post * symbols[n - 1] + pre * symbols[n + 1])
            codes.append(min(15, max(0, math.floor((level + 15) / 2 + 0.5))))
            decisions |= (symbols[n] > 0) << k
        rows.append((codes, decisions))
    return rows


def run_cdr(workdir, rows, kp_shift=10, ki_shift=4, lock_offset=0):
    vvp = compile_bench(workdir, "cdr_tb", [ROOT / "rtl" / "cdr.sv"])
    stimulus = workdir / "cdr.txt"
    lines = [f"{kp_shift:x} {ki_shift:x} {lock_offset & 0xFF:02x}"]
    for codes, decisions in rows:
        packed = sum(c << (4 * k) for k, c in enumerate(codes))
        lines.append(f"{packed:016x} {decisions:04x} 1")
    stimulus.write_text("\n".join(lines) + "\n")
    log = workdir / "cdr.log"
    run = subprocess.run(["vvp", "-n", str(vvp), f"+stimulus={stimulus}", f"+log={log}"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    out = [line.split() for line in log.read_text().splitlines()]
    assert out[-1] == ["E"] and len(out) == len(rows) + 1
    return [tuple(int(v) for v in row[1:]) for row in out[:-1]]


@pytest.mark.parametrize("cursors, expected", [((0.0, 1.0, 0.5), "up"), ((0.5, 1.0, 0.0), "down")])
def test_mm_detector_sign_on_early_and_late_pulse(tmp_path, cursors, expected):
    # a post-cursor larger than the pre-cursor means the sample is early, so the
    # phase must move later (code up)
    rows = pulse_words(random.Random(2), cursors, 60)
    votes = run_cdr(tmp_path, rows)[2:]
    ups = sum(row[0] for row in votes)
    downs = sum(row[1] for row in votes)
    if expected == "up":
        assert ups >= 0.95 * len(votes) and downs == 0
    else:
        assert downs >= 0.95 * len(votes) and ups == 0


@pytest.mark.parametrize("offset, expected", [(3, "down"), (-3, "up")])
def test_lock_offset_moves_the_detector_null(tmp_path, offset, expected):
    rows = pulse_words(random.Random(3), (0.3, 1.0, 0.3), 60)
    votes = run_cdr(tmp_path, rows, lock_offset=offset)[2:]
    ups = sum(row[0] for row in votes)
    downs = sum(row[1] for row in votes)
    assert (ups if expected == "up" else downs) >= 0.9 * len(votes)


def test_cdr_proportional_and_integral_paths_match_their_gains(tmp_path):
    rows = pulse_words(random.Random(4), (0.0, 1.0, 0.5), 80)
    kp_shift, ki_shift = 9, 5
    log = run_cdr(tmp_path, rows, kp_shift=kp_shift, ki_shift=ki_shift)
    fraction = frequency = 0
    ups = 0
    for up, down, phase_up, phase_down, logged_frequency in log:
        vote = up - down
        step = max(-4095, min(4095, frequency + (vote << kp_shift)))
        total = fraction + step
        predicted = (int(total >= 4096), int(total <= -4096))
        assert (phase_up, phase_down) == predicted
        assert logged_frequency == frequency
        fraction = total - 4096 * predicted[0] + 4096 * predicted[1]
        frequency += vote << ki_shift
        ups += phase_up
    # a steady early vote ramps the frequency by 32/4096 code a word
    assert log[-1][4] == (sum(row[0] for row in log[:-1])) << ki_shift
    assert ups > 20


LOCK_CODE = 40
CODE_PS = 250 / 128


@pytest.mark.parametrize("ppm", [100, -100])
def test_cdr_follows_a_frequency_offset_with_its_integrator(tmp_path, ppm):
    offsets = random_offsets(4)
    result = run_bringup(tmp_path, offsets, 3000, extra=[f"+ppm={ppm}", "+trace", f"+lock={LOCK_CODE}"])
    rows = [row for row in result.trace if int(row[0]) > 1500]
    # 100 ppm of a 2 ns word is 0.1024 code a word, 419 in 1/4096 code
    frequency = sum(int(row[7]) for row in rows) / len(rows)
    assert 0.85 * 419 <= frequency * (1 if ppm > 0 else -1) <= 1.15 * 419
    errors = []
    for row in rows:
        word, code = int(row[0]), int(row[6])
        drift = ppm * 1e-6 * (word * 2000 + 1350) / CODE_PS
        error = (code - LOCK_CODE - drift) % 64
        errors.append(error - 64 if error >= 32 else error)
    assert max(abs(e) for e in errors) <= 4
    steps, wraps, widest = result.steps
    assert steps >= 100 and wraps >= 1 and widest == 1


# whole bring-up and idle

FAST_BRINGUP = [
    (regmap.LMS_STEP, 0x5555), (regmap.LMS_CONTROL, 0x7F80),
    (regmap.LIMITS + 1, 1000), (regmap.LIMITS + 2, 1500), (regmap.LIMITS + 3, 256),
]


def test_bring_up_reaches_link_up(tmp_path):
    offsets = random_offsets(4)
    result = run_bringup(tmp_path, offsets, 2600, writes=FAST_BRINGUP)
    assert [state for _, state, _ in result.states] == [0, 1, 2, 3, 4, 5]
    assert result.link_up == 1 and result.timeout == 0 and result.trim_fail == 0
    assert result.trims_a == [expected_trim(v) for v in offsets[:15]]


def test_idle_in_every_bring_up_state(tmp_path):
    offsets = random_offsets(4)
    result = run_bringup(tmp_path, offsets, 3300, writes=FAST_BRINGUP,
                         extra=["+trace", "+idle_delay=2", "+idle_words=40"])
    assert {state for _, state, value in result.idles if value == 1} == {0, 1, 2, 3, 4, 5}

    rows = result.trace
    windows, start = [], None
    for n, row in enumerate(rows):
        if row[2] == "1" and start is None:
            start = n
        elif row[2] == "0" and start is not None:
            windows.append((start, n))
            start = None
    assert len(windows) == 6

    # state, time-out count, code, integrator, trims and weights all hold, and the clocks stop
    for begin, end in windows:
        held = rows[begin + 1]
        for row in rows[begin + 1:end]:
            assert row[3] == row[4] == "0", f"sub-ADC clocks run in idle at word {row[0]}"
            assert [row[1], row[6], row[7], row[8], row[9], row[10], row[11], row[12]] == \
                   [held[1], held[6], held[7], held[8], held[9], held[10], held[11], held[12]], \
                   f"something moved in idle at word {row[0]}"

    # after wake no weight moves until the CDR has settled again
    for begin, end in windows:
        if int(rows[begin][1]) < 3:
            continue
        settle = next(n for n in range(end, len(rows)) if rows[n][14] == "1")
        assert all(row[15] == "0" for row in rows[end:settle + 1])
        assert all(row[11] == rows[end][11] and row[12] == rows[end][12] for row in rows[end:settle + 2])
        assert settle - end < 600

    # the interrupted trim search starts again and still finds every threshold
    assert result.trims_a == [expected_trim(v) for v in offsets[:15]]
    assert result.trims_b == [expected_trim(v) for v in offsets[15:]]
    assert result.states[-1][1] == 5 and result.link_up == 1
    assert result.errors == 0


# the transistor lane's preload

def run_wrapper(workdir, codes, stream):
    vvp = workdir / "cosim_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "cosim_tb", "-o", str(vvp), str(BENCHES / "cosim_tb.sv"),
         str(cosim.WRAPPER)] + [str(s) for s in RTL],
        capture_output=True, text=True,
    )
    assert build.returncode == 0, build.stderr
    regmap.write_codes(workdir / "codes.txt", codes)
    # no clock tree, since the outputs are read 100 ps after each edge
    cosim.write_latency(workdir / "latency.txt", (0.0, 0.0, 0.0, 0.0))
    stimulus = workdir / "stimulus.txt"
    stimulus.write_text("".join(f"{thermometer(stream[n]):04x} {thermometer(stream[n + 1]):04x}\n"
                                for n in range(0, len(stream), 2)))
    run = subprocess.run(["vvp", "-n", str(vvp), f"+stimulus={stimulus}", f"+log={workdir / 'out.txt'}"],
                         capture_output=True, text=True, cwd=workdir)
    assert run.returncode == 0 and "FATAL" not in run.stdout, run.stdout + run.stderr
    assert f"{len(regmap.encode(codes))} registers preloaded" in run.stdout
    lines = (workdir / "out.txt").read_text().splitlines()
    assert lines[-1] == f"E {len(stream) // 2}"
    samples = []
    for line in lines[:-1]:
        _, time_ps, value = line.split()
        word = int(value, 16)
        # the complements leave the wrapper inverted, since their bridges swap levels
        samples.append({"time_ps": int(time_ps),
                        **{name: (word >> j) & 1 ^ (name in cosim.INVERTED)
                           for j, name in enumerate(cosim.OUTPUTS)}})
    return samples, cosim.read_words(workdir / "words.txt")


def test_preload_freezes_every_loop_and_matches_the_reference(tmp_path):
    rng = random.Random(17)
    codes = {"trims_a": [rng.randrange(64) for _ in range(15)],
             "trims_b": [rng.randrange(64) for _ in range(15)],
             "bank_a": BANK_A, "bank_b": BANK_B, "pi_code": 93,
             "cal_en": 0, "clk_en_a": 1, "clk_en_b": 1}
    stream = [rng.randrange(16) for _ in range(2 * 1240)]
    samples, words = run_wrapper(tmp_path, codes, stream)

    # from the end of reset on, every static output holds the preloaded value
    def field(sample, name, width):
        return sum(sample[f"{name}{j}"] << j for j in range(width))

    # reset ends at 1350 ps, and the clk_word domain, with the preload, at 6625 ps
    after = [sample for sample in samples if sample["time_ps"] > 6650]
    assert len(after) > 2000
    for sample in after:
        assert [field(sample, "trim_a", 90) >> 6 * i & 63 for i in range(15)] == codes["trims_a"]
        assert [field(sample, "trim_b", 90) >> 6 * i & 63 for i in range(15)] == codes["trims_b"]
        assert field(sample, "cal_sel", 15) == 0 and sample["cal_en"] == 0
        assert sample["clk_en_a"] == 1 and sample["clk_en_b"] == 1

    # the interpolator registers take the code on the next clk_word edge, at 8625 ps
    for sample in after:
        if sample["time_ps"] > 8650:
            assert [sample[net] for net in clocks.control_nets()] == clocks.code_controls(93)

    # levels and decisions of every word follow the fixed banks
    start = next(p for p in range(len(stream) - 15) if stream[p:p + 16] == list(words[0].codes))
    assert start % 2 == 0
    checked = 0
    for j, word in enumerate(words[1:], 1):
        begin = start + 16 * j
        if begin + 17 > len(stream):
            break
        assert list(word.codes) == stream[begin:begin + 16]
        previous = words[j - 1].bits()[15]
        levels, decisions = cosim.equalise(stream[:begin + 17], BANK_A, BANK_B, previous, begin)
        assert list(word.y) == levels and word.bits() == decisions, f"word {j}"
        checked += 1
    assert checked >= 140


def test_without_the_preload_the_sequencer_takes_over(tmp_path):
    # the same wrapper without manual mode must move the trims, so the check above can fail
    codes = {"trims_a": [32] * 15, "trims_b": [32] * 15, "bank_a": BANK_A, "bank_b": BANK_B,
             "pi_code": 93, "cal_en": 0, "clk_en_a": 1, "clk_en_b": 1}
    original = regmap.encode

    def without_manual(values):
        return [(a, v & ~regmap.MANUAL if a == regmap.CONTROL else v) for a, v in original(values)]

    regmap.encode = without_manual
    try:
        samples, _ = run_wrapper(tmp_path, codes, [0] * (2 * 400))
    finally:
        regmap.encode = original
    assert any(sample["cal_en"] for sample in samples)
    assert any(sum(s[f"cal_sel{k}"] for k in range(15)) == 1 for s in samples)


def test_register_map_matches_the_rtl():
    text = (ROOT / "rtl" / "regs.sv").read_text()
    rtl = {name: int(value, 16) for name, value in
           re.findall(r"localparam logic \[7:0\] (\w+)\s*= 8'h([0-9a-f]{2});", text)}
    python = {"CONTROL": regmap.CONTROL, "PI_CODE": regmap.PI_CODE, "STATUS": regmap.STATUS,
              "ERRORS": regmap.ERRORS, "CAL_SEL": regmap.CAL_SEL, "CDR_GAIN": regmap.CDR_GAIN,
              "CDR_OFFSET": regmap.CDR_OFFSET, "CDR_LOCK": regmap.CDR_LOCK, "LMS_STEP": regmap.LMS_STEP,
              "LMS_CONTROL": regmap.LMS_CONTROL, "LIMITS": regmap.LIMITS, "TRIM_A": regmap.TRIM_A,
              "TRIM_B": regmap.TRIM_B, "BANK_A": regmap.BANK_A, "BANK_B": regmap.BANK_B,
              "SEQUENCE": regmap.SEQUENCE, "FAIL_A": regmap.FAIL_A, "FAIL_B": regmap.FAIL_B,
              "FREQUENCY": regmap.FREQUENCY, "CAL_WORD": regmap.CAL_WORD}
    assert rtl == python
    assert "assign manual       = regfile[CONTROL[5:0]][5];" in text
    assert regmap.MANUAL == 1 << 5


def test_encode_selects_manual_mode():
    codes = {"trims_a": [32] * 15, "trims_b": [32] * 15, "bank_a": ZERO_BANK, "bank_b": ZERO_BANK,
             "pi_code": 0, "cal_en": 0, "clk_en_a": 1, "clk_en_b": 1}
    assert dict(regmap.encode(codes))[regmap.CONTROL] == 0x2E


def test_cdr_loop_latency_is_within_eight_words(tmp_path):
    vvp = compile_bench(tmp_path, "latency_tb")
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    assert "latency test complete" in run.stdout
    spans = [(int(edge) - int(sample)) / 2000 for _, sample, edge in
             (line.split() for line in run.stdout.splitlines() if line.startswith("L "))]
    assert len(spans) >= 16
    # every position in a word is seen, 0.125 word apart
    assert len({round(8 * s) for s in spans}) == 8
    # the detector register, the code register and the interpolator register follow
    assert max(spans) + 3 <= 8


@pytest.mark.parametrize("k", [0, 7, 14])
def test_cal_word_reads_comparator_k_in_manual_mode(tmp_path, k):
    # A sits one code above tap k and B at it, so comparator k reads 1 in A and 0 in B
    # while the ones count of both differs by one only
    control = regmap.MANUAL | regmap.CAL_EN | regmap.CLK_EN_A | regmap.CLK_EN_B | regmap.CHECK_ENABLE
    writes = [(regmap.CONTROL, control), (regmap.CAL_SEL, 1 << k)]
    stream = [k + 1 if n % 2 == 0 else k for n in range(2 * 64)]
    lines = run_core(tmp_path, stream, writes=writes, extra=["+read_after", "+outputs"])
    values = read_registers(lines)
    assert values[regmap.CAL_WORD] == 0x00FF
    assert values[regmap.CAL_SEL] == 1 << k
    assert values[regmap.SEQUENCE] & 0xF == 0
    fields = next(line.split() for line in lines if line.startswith("O "))
    assert int(fields[3]) == 1


def pi_load_edges(tmp_path, code):
    """clk_adc periods from the edge that writes PI_CODE to the edge at which the interpolator
    outputs change, and whether a clk_word edge rises there."""
    vvp = compile_bench(tmp_path, "pi_load_tb")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+code={code}"], capture_output=True, text=True)
    assert "pi load test complete" in run.stdout, run.stdout + run.stderr
    rows = [line.split() for line in run.stdout.splitlines() if line[:2] in ("R ", "W ", "C ", "S ")]
    rising = [int(row[1]) for row in rows if row[0] == "R"]
    words = [int(row[1]) for row in rows if row[0] == "W"]
    written = [int(row[1]) for row in rows if row[0] == "C" and int(row[2]) == code]
    loaded = [int(row[1]) for row in rows if row[0] == "S"]
    assert len(written) == 1 and len(loaded) == 1
    edges = [moment for moment in rising if written[0] < moment <= loaded[0]]
    return len(edges), loaded[0] in rising, loaded[0] in words


@pytest.mark.parametrize("code", [77, 32, 96])
def test_interpolator_code_loads_on_the_next_word_edge(tmp_path, code):
    # pi_code moves on a clk_word edge, and every select and sign bit changes together on the
    # clk_adc edge of the next clk_word edge, eight periods on. The model reads the new code at
    # the falling edge after that one and times the next period from it (test_model)
    periods, on_adc, on_word = pi_load_edges(tmp_path, code)
    assert (periods, on_adc, on_word) == (8, True, True)


def test_cdr_loop_latency_from_the_pins_to_the_interpolator(tmp_path):
    # one sample moved in a twin of rx_core, at each of 16 places in a word: its evaluation at
    # the therm pins, the clk_word edge that shows u_cdr's phase_up apart, and the clk_adc edge
    # at which pi_sel and pi_sign part
    vvp = compile_bench(tmp_path, "cdr_loop_tb")
    rows = []
    for sample in range(1500, 1532):
        run = subprocess.run(["vvp", "-n", str(vvp), f"+sample={sample}"], capture_output=True, text=True)
        assert "cdr loop test complete" in run.stdout, run.stdout + run.stderr
        found = {line.split()[0]: [int(v) for v in line.split()[1:]] for line in run.stdout.splitlines()
                 if line[:2] in ("V ", "L ")}
        assert set(found) == {"V", "L"}, f"sample {sample} moved nothing"
        evaluated, voted = found["V"]
        assert found["L"][:2] == [evaluated, found["L"][1]] and found["L"][2] == 1
        rows.append((evaluated, voted, found["L"][1]))
    latency = [(parted - evaluated) / 2000 for evaluated, _, parted in rows]
    print(f"CDR loop latency {min(latency):.3f} to {max(latency):.3f} words")
    # the detector register and the code register lie between phase_up and the interpolator
    assert all(parted - voted == 4000 for _, voted, parted in rows)
    # two whole words of samples, each 1/16 word later than the one before within its word
    assert len({round(16 * value) % 16 for value in latency}) == 16
    assert max(latency) - min(latency) == pytest.approx(15 / 16)
    assert max(latency) <= 8


# the capture against its reference copy from before the count moved to the word clock

CAPTURE_PAIR = [ROOT / "tests" / "cases" / name for name in
                ("capture_pair_tb.sv", "capture_pair.sv", "adc_capture_reference.sv")]


def capture_differences(tmp_path, capture, seed, words):
    target = tmp_path / "capture_pair.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "capture_pair_tb", "-o", str(target),
                            *[str(path) for path in CAPTURE_PAIR], str(capture)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(target), f"+seed={seed}", f"+words={words}"],
                         capture_output=True, text=True)
    found = re.search(r"checked (\d+) valid (\d+) cal_changes (\d+) differences (\d+)", run.stdout)
    assert found, run.stdout + run.stderr
    checked, valid, changes, differences = (int(value) for value in found.groups())
    # every clk_adc cycle is compared, most words are valid and cal_sel moves often
    assert checked == 8 * words - 4 and valid > 0.8 * words and changes > 0.1 * words
    return differences


@pytest.mark.parametrize("seed", [1, 2])
def test_capture_matches_its_reference_cycle_for_cycle(tmp_path, seed):
    assert capture_differences(tmp_path, ROOT / "rtl" / "adc_capture.sv", seed, 20000) == 0


@pytest.mark.parametrize("line, replacement", [
    ("((j < 5) ? cal_sel_last : cal_sel)", "((j < 4) ? cal_sel_last : cal_sel)"),
    ("    else            hold_early <= phase == 3'd5 && running;",
     "    else            hold_early <= phase == 3'd4 && running;"),
    ("      else            hold_word_b[j] <= hold_early;", "      else            hold_word_b[j] <= hold_load;"),
    ("      else            hold_word_a[j] <= hold_phase_a;", "      else            hold_word_a[j] <= hold_early_a;"),
    ("    else if (run_load) running <= run_next;", "    else if (run_load) running <= run;"),
    ("    else            word_early <= phase == 3'd1;", "    else            word_early <= phase == 3'd0;"),
])
def test_capture_comparison_catches_a_shifted_readback_or_load(tmp_path, line, replacement):
    text = (ROOT / "rtl" / "adc_capture.sv").read_text()
    assert line in text
    broken = tmp_path / "adc_capture.sv"
    broken.write_text(text.replace(line, replacement))
    assert capture_differences(tmp_path, broken, 1, 2000) > 0


# release of the clk_adc registers over the edges that the reset exception allows

def release_runs(tmp_path, args, sources=RTL):
    vvp = compile_bench(tmp_path, "release_order_tb", sources)
    found = []
    for arg in args:
        run = subprocess.run(["vvp", "-n", str(vvp), arg], capture_output=True, text=True)
        match = re.search(r"release (edge|seed) (\d+) first (-?\d+) words (\d+) order errors (\d+)", run.stdout)
        assert match, run.stdout + run.stderr
        first, words, errors = (int(value) for value in match.groups()[2:])
        assert words == 4
        found.append((first, errors))
    return found


def test_every_release_edge_gives_a_before_b_and_one_word_alignment(tmp_path):
    runs = release_runs(tmp_path, [f"+edge={edge}" for edge in range(8)] + [f"+seed={seed}" for seed in range(1, 9)])
    assert all(errors == 0 for _, errors in runs)
    # the first valid word starts at the same sample whichever edges released the registers
    assert len({first for first, _ in runs}) == 1


def test_release_order_catches_a_phase_of_its_own_on_the_falling_edge(tmp_path):
    # a falling-edge counter that starts with its own release sets a's loads in place of the pair
    text = (ROOT / "rtl" / "adc_capture.sv").read_text()
    line = ("  (* keep *) always_ff @(negedge clk_adc)\n"
            "    hold_phase_a <= hold_early_a;\n")
    assert line in text
    broken = tmp_path / "adc_capture.sv"
    broken.write_text(text.replace(line, (
        "  logic [2:0] count_a;\n"
        "  always_ff @(negedge clk_adc or negedge adc_rst_n)\n"
        "    if (!adc_rst_n) begin count_a <= '0; hold_phase_a <= 1'b0; end\n"
        "    else begin count_a <= count_a + 3'd1; hold_phase_a <= count_a == 3'd5 && running; end\n")))
    sources = [path for path in RTL if path.name != "adc_capture.sv"] + [broken]
    runs = release_runs(tmp_path, [f"+edge={edge}" for edge in range(8)], sources)
    assert sum(errors > 0 for _, errors in runs) >= 4
