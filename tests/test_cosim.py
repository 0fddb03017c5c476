import random
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from geoflash import clocks, cosim, regmap  # noqa: E402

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
    # the last port holds bits 284..256, cal_sel14 down to data5
    assert outputs[-1] == "core_o_data5" and outputs[-14] == "core_o_link_up"
    assert outputs[-12] == "core_o_data_valid" and outputs[-29] == "core_o_cal_sel14"
    assert len(outputs) == len(cosim.OUTPUTS) == 285
    assert " ck " in text and " bit0 " in text and " clk_adc " not in text


def test_deck_lines_bridge_the_complements_with_swapped_levels(tmp_path):
    lines = cosim.deck_lines(tmp_path / "rx.vvp")
    text = "\n".join(lines)
    assert ".model core_dacn dac_bridge(out_low={vdd} out_high=0" in text
    assert ".model core_dac dac_bridge(out_low=0 out_high={vdd}" in text
    bridged = {}
    for block in text.split("\nacore_out")[1:]:
        head, _, rest = block.partition("[")
        names = rest.replace("+", " ").replace("[", " ").replace("]", " ").split()
        model = names[-1]
        for name in names:
            if name.startswith("core_o_"):
                bridged.setdefault(name[len("core_o_"):], []).append(model)
    assert sorted(bridged) == sorted(cosim.OUTPUTS)
    assert all(len(models) == 1 for models in bridged.values())
    assert bridged["pi_selb7"] == ["core_dacn"] and bridged["pi_signb1"] == ["core_dacn"]
    assert bridged["pi_sel7"] == ["core_dac"] and bridged["pi_sign1"] == ["core_dac"]
    assert bridged["trim_a0"] == ["core_dac"]
    assert {name for name, models in bridged.items() if models == ["core_dacn"]} == cosim.INVERTED


def test_deck_lines_rejects_unknown_node():
    with pytest.raises(ValueError):
        cosim.deck_lines("rx.vvp", nodes={"clk": "ck"})
    with pytest.raises(ValueError):
        cosim.deck_lines("rx.vvp", nodes=lambda s: "bad name")


# through ngspice

PERIOD = 250e-12
CYCLES = 136
VDD = 0.7
MARKER = "cosim test complete"
STATIC = ([f"trim_a{j}" for j in range(90)] + [f"trim_b{j}" for j in range(90)]
          + ["cal_en", "clk_en_a", "clk_en_b"] + clocks.control_nets())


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


def test_cosim_deck_proves_port_and_bank_order(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    vvp = cosim.build(tmp_path)
    codes = settings()
    regmap.write_codes(tmp_path / "codes.txt", codes)
    cosim.write_preset(tmp_path / "preset.txt", codes)
    # the comparator outputs change 40 ps into their half cycle, so each capture still takes the
    # decision before them
    cosim.write_latency(tmp_path / "latency.txt", (60.0, 50.0, 20.0, 10.0))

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
    # code 77: quadrant 2 (-i and -q), the 13 cells on phase b
    assert [measured[f"pi_sel{j}"] for j in range(32)] == [j < 13 for j in range(32)]
    assert [measured[f"pi_selb{j}"] for j in range(32)] == [j >= 13 for j in range(32)]
    assert [measured[f"pi_{name}"] for name in ("sign0", "sign1", "signb0", "signb1")] == [True, True, False, False]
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

    # the replay of the deck's own record gives its words, a picosecond late
    folder = tmp_path / "replay"
    folder.mkdir()
    for name in ("captures.txt", "codes.txt", "preset.txt"):
        shutil.copy(tmp_path / name, folder / name)
    samples = cosim.read_captures(folder / "captures.txt")
    capture = samples[cosim.word_starts(words, samples)[0]].time_ps
    replayed = cosim.replay(cosim.build_replay(folder), folder, capture)
    known = [word for word in replayed if not word.unknown]
    assert len(known) >= len(words) - 1
    for word, again in zip(words, known):
        assert again == word


# replay of a record in Icarus

HALF_PS = 125
RELEASE_PS = 560


def record_text(codes, release=RELEASE_PS, half=HALF_PS, first_edge=100):
    """captures.txt of a run whose A capture n and B capture n carry codes[2n] and codes[2n + 1].

    clk_adc starts low and rises first at first_edge; A is taken on each falling edge and B on
    the rising edge after it, as rx_core_cosim records them, and the reset field rises at
    `release`.
    """
    lines = ["0 0 0 0000 0000"]
    clock, reset, therm_a, therm_b, sample, edge = 0, 0, 0, 0, 0, 0
    while sample < len(codes):
        moment = first_edge + edge * half
        if not reset and moment > release:
            reset = 1
            lines.append(f"{release} {clock} 1 {therm_a:04x} {therm_b:04x}")
        clock ^= 1
        if clock == 0:
            therm_a = (1 << codes[sample]) - 1
            sample += 1
        elif sample % 2 == 1:
            therm_b = (1 << codes[sample]) - 1
            sample += 1
        lines.append(f"{moment} {clock} {reset} {therm_a:04x} {therm_b:04x}")
        edge += 1
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def replay_vvp(tmp_path_factory):
    return cosim.build_replay(tmp_path_factory.mktemp("replay_build"))


def replay_folder(folder, record, codes=None):
    folder.mkdir(parents=True, exist_ok=True)
    codes = codes or settings(cal_en=0, clk_en_a=1, clk_en_b=1)
    regmap.write_codes(folder / "codes.txt", codes)
    cosim.write_preset(folder / "preset.txt", codes)
    (folder / "captures.txt").write_text(record)
    return folder


def stream_codes(count, seed=8):
    rng = random.Random(seed)
    return [rng.randrange(16) for _ in range(count)]


def a_capture(folder, number):
    samples = cosim.read_captures(folder / "captures.txt")
    return [sample.time_ps for sample in samples if sample.side == "a"][number]


def test_replay_of_a_cut_record_matches_the_run_to_the_end(tmp_path, replay_vvp):
    stream = stream_codes(480)
    folder = replay_folder(tmp_path / "full", record_text(stream))
    capture = a_capture(folder, 20)
    full = cosim.replay(replay_vvp, folder, capture)
    samples = cosim.read_captures(folder / "captures.txt")
    starts = cosim.word_starts(full, samples)
    assert samples[starts[0]].time_ps == capture
    assert len([word for word in full if not word.unknown]) >= 12
    for word, start in zip(full[:12], starts):
        assert list(word.codes) == stream[start:start + 16]

    # cut the record after the capture that is sample 0 of word 11
    cut = starts[11]
    words = cosim.replay(replay_vvp, replay_folder(tmp_path / "cut", record_text(stream[:cut + 1])),
                         capture)
    assert words[:11] == full[:11]
    # word 11 needs its samples 1 to 15, and every later word as well
    assert words[11].unknown and all(word.unknown for word in words[11:])
    assert len(words) > 12

    # one capture fewer leaves word 10 without its pre-cursor sample
    shorter = cosim.replay(replay_vvp, replay_folder(tmp_path / "short", record_text(stream[:cut])),
                           capture)
    assert shorter[:10] == full[:10]
    assert shorter[10].unknown


@pytest.mark.parametrize("number", [0, 1, 7, 30])
def test_the_first_logged_word_starts_at_the_chosen_capture(tmp_path, replay_vvp, number):
    stream = stream_codes(300, seed=3)
    folder = replay_folder(tmp_path, record_text(stream))
    capture = a_capture(folder, number)
    words = cosim.replay(replay_vvp, folder, capture)
    samples = cosim.read_captures(folder / "captures.txt")
    starts = cosim.word_starts(words, samples)
    assert starts[0] is not None and samples[starts[0]].time_ps == capture
    assert list(words[0].codes) == stream[2 * number:2 * number + 16]


def test_replay_clock_continues_the_record(tmp_path):
    path = tmp_path / "captures.txt"
    path.write_text(record_text(stream_codes(64)))
    lead, half, rising = cosim.replay_clock(path, lead_cycles=4)
    assert half == HALF_PS and lead == 8 * HALF_PS
    # the record starts low and rises first at 100 ps, so the lead-in ends low
    assert rising[:4] == [HALF_PS, 3 * HALF_PS, 5 * HALF_PS, 7 * HALF_PS]
    assert rising[4] == lead + 100
    assert all(later - earlier == 2 * HALF_PS for earlier, later in zip(rising[4:], rising[5:]))


def test_replay_rejects_a_preset_that_the_preload_does_not_give(tmp_path, replay_vvp):
    folder = replay_folder(tmp_path, record_text(stream_codes(200)))
    wrong = settings(cal_en=0, clk_en_a=1, clk_en_b=1, pi_code=12)
    cosim.write_preset(folder / "preset.txt", wrong)
    with pytest.raises(RuntimeError, match="preload"):
        cosim.replay(replay_vvp, folder, a_capture(folder, 4))


def test_replay_fails_without_its_files(tmp_path, replay_vvp):
    folder = replay_folder(tmp_path, record_text(stream_codes(100)))
    capture = a_capture(folder, 4)
    (folder / "captures.txt").unlink()
    with pytest.raises(FileNotFoundError):
        cosim.replay(replay_vvp, folder, capture)
    text = record_text(stream_codes(100))
    folder = replay_folder(tmp_path / "garbled", text.replace("\n", "\n1000 1 0 0000\n", 30))
    with pytest.raises(ValueError, match="captures line"):
        cosim.replay(replay_vvp, folder, capture)


def test_replay_needs_room_for_reset_before_the_capture(tmp_path):
    folder = replay_folder(tmp_path, record_text(stream_codes(100)))
    with pytest.raises(ValueError, match="no room"):
        cosim.replay_release(folder / "captures.txt", a_capture(folder, 0), lead_cycles=4)
    lead, half, release = cosim.replay_release(folder / "captures.txt", a_capture(folder, 0))
    assert (lead, half) == (2 * cosim.LEAD_CYCLES * HALF_PS, HALF_PS) and 0 < release < lead


def test_preset_line_known_values():
    codes = settings(pi_code=77)
    fields = cosim.preset_line(codes).split()
    trim_a = int(fields[0], 16)
    assert [(trim_a >> (6 * i)) & 63 for i in range(15)] == codes["trims_a"]
    trim_b = int(fields[1], 16)
    assert [(trim_b >> (6 * i)) & 63 for i in range(15)] == codes["trims_b"]
    # quadrant 2, 13 cells on: both signs negative and cells 0 to 12 on phase b
    assert [int(field, 16) for field in fields[2:6]] == [3, 0, (1 << 13) - 1, 0xFFFFFFFF ^ ((1 << 13) - 1)]
    assert fields[6:] == [str(codes["cal_en"]), str(codes["clk_en_a"]), str(codes["clk_en_b"])]
    # quadrant 1: -i and +q, every cell on phase b
    assert cosim.preset_line(settings(pi_code=32)).split()[2:6] == ["1", "2", "ffffffff", "00000000"]
    assert cosim.preset_line(settings(cal_en=0, clk_en_a=1, clk_en_b=0)).split()[6:] == ["0", "1", "0"]
    with pytest.raises(ValueError):
        cosim.preset_line(settings(clk_en_a=2))
    with pytest.raises(ValueError):
        cosim.preset_line(settings(pi_code=128))
    with pytest.raises(ValueError):
        cosim.preset_line(settings(trims_a=[64] + [0] * 14))


def test_read_captures_orders_a_before_b(tmp_path):
    path = tmp_path / "captures.txt"
    path.write_text("0 0 0 0000 0000\n100 1 0 7fff 0000\n150 1 1 7fff 0000\n"
                    "200 0 1 0007 0000\n300 1 1 0007 00ff\n400 0 1 xxxx 00ff\n")
    samples = cosim.read_captures(path)
    assert [(s.side, s.time_ps, s.code) for s in samples] == [("a", 200, 3), ("b", 300, 8),
                                                             ("a", 400, None)]


@pytest.mark.parametrize("text", ["0 0 0 0000\n", "0 0 0 0000 0000", "100 0 0 0 0\n50 1 0 0 0\n",
                                  "0 1 0 0000 0000\n100 x 0 0000 0000\n", "0 0 0 0000 0000\n",
                                  "0 1 0 0000 0000\n100 0 0 0g00 0000\n"])
def test_read_captures_rejects_garbled(tmp_path, text):
    path = tmp_path / "captures.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        cosim.read_captures(path)


def test_word_starts_needs_one_match():
    samples = [cosim.Capture("a" if k % 2 == 0 else "b", k, k % 16) for k in range(64)]
    word = cosim.Word(0, 0, (0,) * 16, tuple(range(16)), 0)
    with pytest.raises(ValueError, match="3 places"):
        cosim.word_starts([word], samples[:48])
    assert cosim.word_starts([word], samples[:31]) == [0]
    shifted = cosim.Word(0, 0, (0,) * 16, tuple(range(1, 16)) + (0,), 0)
    with pytest.raises(ValueError, match="0 places"):
        cosim.word_starts([shifted], samples[:32])


def test_read_words_marks_unknown_words(tmp_path):
    known = "W 1000 00ff " + " ".join(["5"] * 16) + " " + " ".join(["3"] * 16) + " 0"
    unknown = "W 3000 xxff " + " ".join(["x"] * 16) + " " + " ".join(["3"] * 16) + " 0"
    path = tmp_path / "words.txt"
    path.write_text(known + "\n" + unknown + "\n")
    words = cosim.read_words(path)
    assert not words[0].unknown and words[0].data == 0xFF
    assert words[1].unknown and words[1].time_ps == 3000 and words[1].data is None


# routed capture latency

LATENCY_TABLE = """# corner sub_adc clock_min clock_max data_min data_max, in ps
slow a 96.00 120.00 20.00 25.00
slow b 87.00 106.00 21.00 27.00
fast a 58.00 75.00 12.00 15.00
fast b 57.00 70.00 13.00 16.00
typical a 71.00 90.00 16.00 19.00
typical b 68.00 83.00 17.00 21.00
"""


def test_capture_delays_take_the_late_side_of_each_process(tmp_path):
    table = tmp_path / "latency.txt"
    table.write_text(LATENCY_TABLE)
    assert cosim.capture_delays("ss", table) == (120.0, 106.0, 20.0, 21.0)
    assert cosim.capture_delays("ff", table) == (75.0, 70.0, 12.0, 13.0)
    assert cosim.capture_delays("tt", table) == (90.0, 83.0, 16.0, 17.0)
    with pytest.raises(ValueError, match="no flow corner"):
        cosim.capture_delays("nokit", table)
    table.write_text(LATENCY_TABLE.replace("fast b 57.00 70.00 13.00 16.00\n", ""))
    with pytest.raises(ValueError, match="fast b"):
        cosim.capture_delays("ss", table)
    with pytest.raises(ValueError, match="missing"):
        cosim.capture_delays("ss", tmp_path / "none.txt")


def test_committed_latency_table_reads():
    fall, rise, therm_a, therm_b = cosim.capture_delays("ss")
    assert 0 < therm_a < fall and 0 < therm_b < rise


LATENCY_BENCH = """`timescale 1ps/1ps
module latency_bench;
  logic [31:0] in0;
  logic [0:0]  in1;
  logic [31:0] out0, out1, out2, out3, out4, out5, out6, out7;
  logic [28:0] out8;

  rx_core_cosim cosim (
    .in0(in0), .in1(in1), .out0(out0), .out1(out1), .out2(out2), .out3(out3),
    .out4(out4), .out5(out5), .out6(out6), .out7(out7), .out8(out8)
  );

  initial begin
    #1 in0 = '0;
    in1 = '0;
    #999 in0[0] = 1'b1;
    #58   in0[18] = 1'b1;
    #67   in0[0] = 1'b0;
    #33   in0[3] = 1'b1;
    #92   in0[0] = 1'b1;
    #58   in0[19] = 1'b1;
    #67   in0[0] = 1'b0;
    #37   in0[4] = 1'b1;
    #88   in0[0] = 1'b1;
    #62   in0[20] = 1'b1;
    #63   in0[0] = 1'b0;
    #125  in0[0] = 1'b1;
    #200  $finish;
  end
endmodule
"""


def latency_run(folder, latency):
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "latency_bench.sv"
    bench.write_text(LATENCY_BENCH)
    vvp = cosim.compile_top(folder, "latency_bench", [bench, cosim.WRAPPER])
    if latency is not None:
        (folder / "latency.txt").write_text(latency)
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True)
    return run.stdout + run.stderr


def test_wrapper_delays_the_capture_edges_by_the_routed_latency(tmp_path):
    # falling edges 40 ps late, rising 70, therm_a 5 ps and therm_b 10
    log = latency_run(tmp_path, "40 70 5 10\n")
    assert "FATAL" not in log and "capture edges 40.00 ps (fall) and 70.00 ps (rise)" in log
    rows = [line.split() for line in (tmp_path / "captures.txt").read_text().splitlines()]
    # the first known level at once, then every edge late
    assert rows[0] == ["1", "0", "0", "0000", "0000"]
    edges = [(int(row[0]), row[1], int(row[3], 16), int(row[4], 16)) for row in rows[1:]]
    # pin edges at 1000, 1125, 1250, 1375, 1500, 1625, 1750
    assert [(time, clock) for time, clock, _, _ in edges] == [
        (1070, "1"), (1165, "0"), (1320, "1"), (1415, "0"), (1570, "1"), (1665, "0"), (1820, "1")]
    # therm_a changes 33 ps after a falling pin edge, 2 ps ahead of that edge at its register,
    # and 37 ps after the next, 2 ps behind it; therm_b 58 and 62 ps after rising pin edges
    assert [therm_a for _, clock, therm_a, _ in edges if clock == "0"] == [1, 1, 3]
    assert [therm_b for _, clock, _, therm_b in edges if clock == "1"] == [1, 3, 3, 7]


@pytest.mark.parametrize("latency", [None, "40 70 5\n", "40 -70 5 10\n", "forty 70 5 10\n"])
def test_wrapper_needs_its_latency(tmp_path, latency):
    log = latency_run(tmp_path, latency)
    assert "FATAL" in log and "latency.txt" in log
