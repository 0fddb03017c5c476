import random
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import cosim, regmap  # noqa: E402

BANK_A = {"wpre": -7, "w1": 18, "w2": -5, "w3": 2, "dfe": 9, "dc": 4}
BANK_B = {"wpre": 12, "w1": -15, "w2": 6, "w3": -3, "dfe": -5, "dc": -11}


def settings(**changes):
    codes = {
        "trims_a": [(5 * i + 1) % 64 for i in range(15)],
        "trims_b": [(63 - 3 * i) % 64 for i in range(15)],
        "bank_a": dict(BANK_A),
        "bank_b": dict(BANK_B),
        "pi_code": 77,
        "cal_en": 1,
        "clk_en_a": 0,
        "clk_en_b": 1,
    }
    codes.update(changes)
    return codes


# register map

def test_encode_known_words():
    writes = dict(regmap.encode(settings()))
    assert writes[regmap.CONTROL] == regmap.MANUAL | regmap.CAL_EN | regmap.CLK_EN_B | regmap.CHECK_ENABLE
    assert writes[regmap.PI_CODE] == 77
    assert writes[regmap.TRIM_A + 2] == 11
    assert writes[regmap.TRIM_B + 14] == 21
    assert writes[regmap.BANK_A + 0] == 0x79
    assert writes[regmap.BANK_A + 1] == 18
    assert writes[regmap.BANK_B + 4] == 0xFB
    assert writes[regmap.BANK_B + 5] == 0xF5
    assert len(writes) == 2 + 30 + 12


@pytest.mark.parametrize("change", [
    {"trims_a": [64] + [32] * 14},
    {"trims_b": [-1] + [32] * 14},
    {"trims_a": [32] * 14},
    {"bank_a": {**BANK_A, "wpre": 64}},
    {"bank_b": {**BANK_B, "w3": -65}},
    {"bank_a": {**BANK_A, "dfe": 128}},
    {"bank_b": {**BANK_B, "dc": -129}},
    {"bank_a": {**BANK_A, "w1": 1.5}},
    {"bank_b": {k: v for k, v in BANK_B.items() if k != "dc"}},
    {"bank_a": {**BANK_A, "w4": 0}},
    {"pi_code": 128},
    {"cal_en": 2},
    {"clk_en_a": True},
    {"spare": 0},
])
def test_encode_rejects_bad_fields(change):
    with pytest.raises(ValueError):
        regmap.encode(settings(**change))


def test_encode_takes_numpy_integers():
    codes = settings(pi_code=np.int64(77), trims_a=list(np.arange(15) * 4 + 1))
    assert regmap.encode(codes) == regmap.encode(settings(trims_a=[4 * i + 1 for i in range(15)]))


def test_encode_rejects_missing_key():
    codes = settings()
    del codes["pi_code"]
    with pytest.raises(ValueError):
        regmap.encode(codes)


def test_write_codes_format(tmp_path):
    path = regmap.write_codes(tmp_path / "codes.txt", settings())
    lines = path.read_text().splitlines()
    assert lines[0] == "00 002d"
    assert "35 0004" in lines and "3c 00fb" in lines


# word file

def word_line(time_ps=1000, data="a5c3", levels=None, codes=None, errors=0):
    levels = levels if levels is not None else list(range(-8, 8))
    codes = codes if codes is not None else list(range(16))
    return " ".join(["W", str(time_ps), data] + [str(v) for v in levels]
                    + [str(c) for c in codes] + [str(errors)]) + "\n"


def test_read_words_known_line(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text(word_line() + word_line(time_ps=3000, data="0001", errors=3))
    words = cosim.read_words(path)
    assert len(words) == 2
    assert words[0].data == 0xA5C3
    assert words[0].bits()[:4] == [1, 1, 0, 0]
    assert words[0].y[0] == -8 and words[0].codes[15] == 15
    assert words[1].time_ps == 3000 and words[1].errors == 3
    assert words[1].time == pytest.approx(3e-9)


@pytest.mark.parametrize("text", [
    "",
    word_line()[:-1],
    word_line().replace("W ", "X ", 1),
    word_line(data="a5c"),
    word_line(data="zz00"),
    word_line(codes=[16] + list(range(1, 16))),
    word_line(levels=[9000] + [0] * 15),
    word_line(errors=-1),
    " ".join(word_line().split()[:-1]) + "\n",
])
def test_read_words_rejects_garbled(tmp_path, text):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        cosim.read_words(path)


def test_read_words_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        cosim.read_words(tmp_path / "words.txt")


def test_check_log():
    cosim.check_log("x\ncosim test complete\n", "cosim test complete")
    with pytest.raises(RuntimeError):
        cosim.check_log("x\n", "cosim test complete")
    with pytest.raises(RuntimeError):
        cosim.check_log("FATAL: cannot open codes.txt\ncosim test complete\n", "cosim test complete")


# fixed-point reference

def test_equalise_known_values():
    # x = 1 3 -1 5 -3 7: sample 3 uses bank B and sample 4 bank A
    codes = [8, 9, 7, 10, 6, 11]
    bank_a = {"wpre": 2, "w1": -3, "w2": 0, "w3": 0, "dfe": 5, "dc": 1}
    bank_b = {"wpre": 0, "w1": 4, "w2": -2, "w3": 1, "dfe": -6, "dc": 0}
    levels, decisions = cosim.equalise(codes, bank_a, bank_b, previous=1)
    # sample 3: 64*5 + 4*(-1) - 2*3 + 1*1 - 4*(-6)*(+1) = 335
    # sample 4: 64*(-3) + 2*7 - 3*5 - 4*5*(+1) - 4*1 = -217
    assert levels == [335, -217]
    assert decisions == [1, 0]
    swapped, _ = cosim.equalise(codes, bank_b, bank_a, previous=1)
    assert swapped != levels


def test_equalise_rejects_bad_input():
    with pytest.raises(ValueError):
        cosim.equalise([8, 8, 16, 8, 8], BANK_A, BANK_B)
    with pytest.raises(ValueError):
        cosim.equalise([8] * 8, BANK_A, BANK_B, start=2)


# deck lines

def test_deck_lines_order_and_names(tmp_path):
    lines = cosim.deck_lines(tmp_path / "rx.vvp", nodes={"clk_adc": "ck", "data0": "bit0"})
    text = "\n".join(lines)
    assert 'sim_args=["' + str(tmp_path / "rx.vvp") + '"]' in text
    assert "in_low={vdd/2} in_high={vdd/2}" in text
    body = text[text.index("acore ["):text.index(".model core_rtl")]
    nodes = [n for n in body.replace("+", " ").replace("[", " ").replace("]", " ").split()
             if n.startswith("core_")]
    inputs = nodes[:len(cosim.INPUTS)]
    outputs = nodes[len(cosim.INPUTS):-1]
    # port 0 holds bits 31..0, port 1 bit 32
    assert inputs[0] == "core_i_therm_b13" and inputs[31] == "core_i_clk_adc"
    assert inputs[32] == "core_i_therm_b14"
    assert outputs[0] == "core_o_trim_a31" and outputs[31] == "core_o_trim_a0"
    assert outputs[-1] == "core_o_data7" and outputs[-12] == "core_o_link_up"
    assert outputs[-10] == "core_o_data_valid" and len(outputs) == len(cosim.OUTPUTS)
    assert " ck " in text and " bit0 " in text and " clk_adc " not in text


def test_deck_lines_rejects_unknown_node():
    with pytest.raises(ValueError):
        cosim.deck_lines("rx.vvp", nodes={"clk": "ck"})
    with pytest.raises(ValueError):
        cosim.deck_lines("rx.vvp", nodes=lambda s: "bad name")


# through ngspice

PERIOD = 250e-12
CYCLES = 104
VDD = 0.7
MARKER = "cosim test complete"
STATIC = ([f"trim_a{j}" for j in range(90)] + [f"trim_b{j}" for j in range(90)]
          + ["cal_en", "pi_quad0", "pi_quad1", "clk_en_a", "clk_en_b"]
          + [f"pi_therm{j}" for j in range(32)])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


def cosim_deck(vvp, stream, stop):
    lines = ["rx_core through d_cosim", f".param vdd={VDD}", "vsupply vdd 0 {vdd}",
             "vclk clk_adc 0 pulse(0 {vdd} 0 20p 20p 105p 250p)",
             f"vrst rst_n 0 {pwl([(0, 0), (1.2e-9, 0), (1.22e-9, VDD)])}",
             "vidle idle 0 0"]
    # comparator outputs move 40 ps into the half cycle that evaluates them
    for bank, offset in (("a", 40e-12), ("b", 40e-12 + PERIOD / 2)):
        for i in range(15):
            points = [(0.0, 0.0)]
            for m in range(CYCLES):
                code = stream[2 * m + (bank == "b")]
                t = m * PERIOD + offset
                points += [(t, points[-1][1]), (t + 20e-12, VDD if i < code else 0.0)]
            lines.append(f"vt{bank}{i} therm_{bank}{i} 0 {pwl(points)}")
    lines += cosim.deck_lines(vvp)
    lines += [f".tran 1p {stop:.4e}", ".control", "run"]
    lines += [f"meas tran s_{name} find v({name}) at={stop - 10e-12:.4e}" for name in STATIC]
    lines += ["wrdata data.txt v(clk_word) " + " ".join(f"v(data{k})" for k in range(16)),
              f"echo {MARKER}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_cosim_deck_proves_port_and_bank_order(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    vvp = cosim.build(tmp_path)
    codes = settings()
    regmap.write_codes(tmp_path / "codes.txt", codes)

    rng = random.Random(21)
    stream = [rng.randrange(16) for _ in range(2 * CYCLES)]
    stop = CYCLES * PERIOD
    (tmp_path / "deck.cir").write_text(cosim_deck(vvp.name, stream, stop))
    run = subprocess.run(["ngspice", "-b", "deck.cir"], capture_output=True, text=True,
                         cwd=tmp_path, timeout=600)
    log = run.stdout + run.stderr
    cosim.check_log(log, MARKER)
    assert "44 registers preloaded" in log

    # static outputs: trims, interpolator code and control bits
    measured = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].startswith("s_") and fields[1] == "=":
            measured[fields[0][2:]] = float(fields[2]) > VDD / 2
    assert set(measured) == set(STATIC)
    for bank in ("a", "b"):
        for i, trim in enumerate(codes[f"trims_{bank}"]):
            bits = [measured[f"trim_{bank}{6 * i + j}"] for j in range(6)]
            assert sum(b << j for j, b in enumerate(bits)) == trim, f"comparator {bank}{i}"
    assert [measured[f"pi_therm{j}"] for j in range(32)] == [j < 77 % 32 for j in range(32)]
    assert (measured["pi_quad1"], measured["pi_quad0"]) == (True, False)
    assert (measured["cal_en"], measured["clk_en_a"], measured["clk_en_b"]) == (True, False, True)

    # words: consecutive samples, A first, levels and decisions from the preloaded banks
    words = cosim.read_words(tmp_path / "words.txt")
    assert len(words) >= 5
    start = next(p for p in range(len(stream) - 15) if list(stream[p:p + 16]) == list(words[0].codes))
    assert start % 2 == 0, "code 0 must come from sub-ADC A"
    checked = 0
    for j, word in enumerate(words):
        begin = start + 16 * j
        if begin + 17 > len(stream):
            break
        assert list(word.codes) == stream[begin:begin + 16]
        if j == 0:
            continue
        previous = words[j - 1].bits()[15]
        levels, decisions = cosim.equalise(stream[:begin + 17], BANK_A, BANK_B, previous, begin)
        assert list(word.y) == levels, f"word {j}"
        assert word.bits() == decisions, f"word {j}"
        checked += 1
    assert checked >= 3

    # data pins: each logged word is on data0..15 in the half cycle before its edge
    table = [[float(v) for v in line.split()[1::2]]
             for line in (tmp_path / "data.txt").read_text().splitlines()[1:]]
    times = [float(line.split()[0]) for line in (tmp_path / "data.txt").read_text().splitlines()[1:]]
    for word in words[1:4]:
        when = word.time_ps * 1e-12 - 0.5e-9
        row = table[min(range(len(times)), key=lambda n: abs(times[n] - when))]
        pins = [int(v > VDD / 2) for v in row[1:17]]
        assert pins == word.bits(), f"word at {word.time_ps} ps"
