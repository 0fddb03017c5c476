"""The clk_word arithmetic of rtl/ against the modules of 64d7b63.

Each rewritten module is proven equal, cycle for cycle at its ports, to a reference in tests/cases
that holds the module as it was at 64d7b63 (renamed *_reference), with Yosys: equiv_make pairs the
registers and signals of the same name, equiv_simple proves the pairs from the ones before them
and equiv_induct proves the registers by induction, asynchronous resets made synchronous first
(async2sync). Where a SAT solver cannot prove the arithmetic in one go (the FFE's sum), the proof
goes through steps in tests/cases, each proven equal to the next. A short simulation with known
answers backs each proof, so that a factor of 2 or a swapped sign shows up as a number.
"""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"


def module_text(text, name):
    """The text of module `name` in a source file, from `module name` to its endmodule."""
    match = re.search(rf"^module {name} \(.*?^endmodule\n", text, re.S | re.M)
    assert match, f"no module {name}"
    return match.group(0)


def prove(workdir, sources, gold, gate, sequential=False):
    """Prove module gate equal to module gold; returns (proven, Yosys log)."""
    files = " ".join(str(s) for s in sources)
    steps = [f"read_slang {files} --top {gold} --top {gate}", "proc"]
    if sequential:
        steps.append("async2sync")
    steps += ["opt_clean", f"equiv_make {gold} {gate} equiv", "hierarchy -top equiv", "equiv_simple"]
    if sequential:
        steps.append("equiv_induct")
    steps.append("equiv_status -assert")
    run = subprocess.run(["yosys", "-p", "; ".join(steps)], capture_output=True, text=True, cwd=workdir,
                         timeout=600)
    return run.returncode == 0, run.stdout[-4000:] + run.stderr[-2000:]


def proven(workdir, sources, gold, gate, sequential=False):
    ok, log = prove(workdir, sources, gold, gate, sequential)
    assert ok, log
    return "Equivalence successfully proven!" in log


def simulate(workdir, bench, sources, top):
    vvp = workdir / f"{top}.vvp"
    bench_file = workdir / f"{top}.sv"
    bench_file.write_text(bench)
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(vvp), str(bench_file)]
                           + [str(s) for s in sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=workdir)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout.splitlines()


# FFE

FFE_STEPS = ["ffe_sum_reference", "ffe_sum_grouped", "ffe_sum_products", "ffe_sum_pairs"]


def ffe_sum_chain(workdir, rtl_text):
    """Prove the chain of FFE sum steps, the last against ffe_sum of rtl_text; False at the first miss."""
    rtl = workdir / "ffe.sv"
    rtl.write_text(rtl_text)
    steps = CASES / "ffe_sum_steps.sv"
    for gold, gate in zip(FFE_STEPS, FFE_STEPS[1:]):
        if not prove(workdir, [steps], gold, gate)[0]:
            return False
    return prove(workdir, [steps, rtl], FFE_STEPS[-1], "ffe_sum")[0]


def ffe_with_reference_sum(rtl_text):
    """rtl/ffe.sv with its ffe_sum in the form of the reference expression."""
    reference = module_text((CASES / "ffe_sum_steps.sv").read_text(), "ffe_sum_reference")
    return rtl_text.replace(module_text(rtl_text, "ffe_sum"),
                            reference.replace("module ffe_sum_reference (", "module ffe_sum ("))


def test_ffe_sum_steps_are_proven_equal_to_the_reference_expression(tmp_path):
    assert ffe_sum_chain(tmp_path, (RTL / "ffe.sv").read_text())


def test_ffe_with_the_reference_sum_is_proven_equal_to_the_old_module(tmp_path):
    # with the sum of each sample proven equal to the reference expression (above), this proves
    # rtl/ffe.sv equal to the module at 64d7b63: the word, tail, history and valid registers and
    # which codes and weights go into each sample's sum
    source = tmp_path / "ffe.sv"
    source.write_text(ffe_with_reference_sum((RTL / "ffe.sv").read_text()))
    assert proven(tmp_path, [CASES / "ffe_reference.sv", source], "ffe_reference", "ffe", sequential=True)


@pytest.mark.parametrize("line, broken", [
    # the main term's constant one off
    ("    r[14*4 +: 14] = with_main ? 14'(-1920) : 14'(-960);\n",
     "    r[14*4 +: 14] = with_main ? 14'(-1919) : 14'(-960);\n"),
    # one prefix span one bit short
    ("        assign span_g[l+1][i] = span_g[l][i] | (span_p[l][i] & span_g[l][i - (1 << l)]);\n",
     "        assign span_g[l+1][i] = span_g[l][i] | (span_p[l][i] & span_g[l][i - (1 << l) + (l == 3)]);\n"),
])
def test_ffe_sum_chain_fails_on_a_wrong_sum(tmp_path, line, broken):
    text = (RTL / "ffe.sv").read_text()
    assert line in text
    assert not ffe_sum_chain(tmp_path, text.replace(line, broken))


def test_ffe_proof_fails_on_a_wrong_tap_order(tmp_path):
    text = ffe_with_reference_sum((RTL / "ffe.sv").read_text())
    line = "      .around ({code[k-3], code[k-2], code[k-1], code[k+1]}),\n"
    assert line in text
    source = tmp_path / "ffe.sv"
    source.write_text(text.replace(line, "      .around ({code[k-2], code[k-3], code[k-1], code[k+1]}),\n"))
    assert not prove(tmp_path, [CASES / "ffe_reference.sv", source], "ffe_reference", "ffe", sequential=True)[0]


def level(code):
    return 2 * code - 15


def ffe_expected(taps, window):
    """64 x[k] + w0 x[k+1] + w1 x[k-1] + w2 x[k-2] + w3 x[k-3]; window holds codes k-3 .. k+1."""
    x = [level(c) for c in window]
    return 64 * x[3] + taps[0] * x[4] + taps[1] * x[2] + taps[2] * x[1] + taps[3] * x[0]


# (weights w0 .. w3, codes of samples k-3 .. k+1, sum of sample k): the weights and codes at the
# ends of their ranges, the most negative and most positive sums (-4800, 4800), and a sum by hand,
# 64 (2*9-15) - 20 (2*4-15) + 7 (2*12-15) + 0 (2*3-15) - 1 (2*15-15) = 192 + 140 + 63 - 15 = 380
FFE_CASES = [
    ([-64, -64, -64, -64], [15, 15, 15, 15, 15], 64 * 15 - 4 * 64 * 15),
    ([-64, -64, -64, -64], [15, 15, 15, 0, 15], -4800),
    ([-64, -64, -64, -64], [0, 0, 0, 15, 0], 4800),
    ([63, 63, 63, 63], [15, 15, 15, 15, 15], 64 * 15 + 4 * 63 * 15),
    ([63, 63, 63, 63], [0, 0, 0, 0, 0], -64 * 15 - 4 * 63 * 15),
    ([-64, 63, -64, 63], [0, 15, 0, 0, 15], -64 * 15 - 64 * 15 - 63 * 15 - 64 * 15 - 63 * 15),
    ([-20, 7, 0, -1], [15, 3, 12, 9, 4], 380),
    ([0, 0, 0, 0], [7, 7, 7, 8, 7], 64),
    ([1, 0, 0, 0], [0, 0, 0, 7, 8], -64 + 1),
]

FFE_BENCH = """
module ffe_tb;
  logic clk_word = 1'b0, rst_n = 1'b0, codes_valid = 1'b1, run = 1'b1;
  logic [15:0][3:0] codes = '0;
  logic [3:0][6:0] taps_a = '0, taps_b = '0;
  logic [15:0][13:0] sums;
  logic [15:0][3:0] sums_codes;
  logic sums_valid;

  ffe dut (.*);

  task automatic word(input logic [15:0][3:0] next);
    codes = next;
    #5 clk_word = 1'b1;
    #5 clk_word = 1'b0;
  endtask

  initial begin
    #1 rst_n = 1'b1;
CASES_HERE
    $finish;
  end
endmodule
"""


def test_ffe_known_sums(tmp_path):
    # each case's codes go to samples 12 to 15 of a word and sample 0 of the next for the sum of
    # sample 15 (bank b), and to samples 11 to 15 of a word for the sum of sample 14 (bank a)
    lines = []
    for n, (taps, window, total) in enumerate(FFE_CASES):
        assert ffe_expected(taps, window) == total
        packed = sum((t & 0x7F) << (7 * i) for i, t in enumerate(taps))
        first = [0] * 16
        first[12:16] = window[:4]
        second = [window[4]] + [0] * 15
        word_a = sum(c << (4 * k) for k, c in enumerate(first))
        word_b = sum(c << (4 * k) for k, c in enumerate(second))
        # sample 14 (bank a) sees codes 11 .. 15 of the first word
        shifted = [0] * 16
        shifted[11:16] = window
        word_c = sum(c << (4 * k) for k, c in enumerate(shifted))
        lines += [
            f"    taps_b = 28'h{packed:07x}; taps_a = 28'h{packed:07x};",
            f"    word(64'h{word_a:016x}); word(64'h{word_b:016x});",
            f"    $display(\"S {n} 15 %0d\", $signed(sums[15]));",
            f"    word(64'h{word_c:016x}); word(64'h0);",
            f"    $display(\"S {n} 14 %0d\", $signed(sums[14]));",
        ]
    out = simulate(tmp_path, FFE_BENCH.replace("CASES_HERE", "\n".join(lines)), [RTL / "ffe.sv"], "ffe_tb")
    got = {(int(n), int(k)): int(v) for tag, n, k, v in (line.split() for line in out) if tag == "S"}
    assert got == {(n, k): case[2] for n, case in enumerate(FFE_CASES) for k in (14, 15)}
