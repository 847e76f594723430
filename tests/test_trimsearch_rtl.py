"""The Python counter against rtl/offset_counter.sv in Icarus, word for word."""

import random
import shutil
import subprocess
from pathlib import Path

import pytest

from rxbench import trimsearch

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "offset_counter.sv"

BENCH = """\
`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, clear = 0, step = 0;
  logic [7:0] decisions = '0;
  logic [6:0] code, midpoint;
  logic turned, dithered, rail_fault;
  integer file, count, clear_in, step_in, word_in;

  offset_counter dut (.*);

  always #1 clk = ~clk;

  initial begin
    file = $fopen("stimulus.txt", "r");
    #3 rst_n = 1;
    forever begin
      @(negedge clk);
      count = $fscanf(file, "%d %d %h\\n", clear_in, step_in, word_in);
      if (count != 3) begin
        $display("END");
        $finish;
      end
      clear = clear_in[0];
      step = step_in[0];
      decisions = word_in[7:0];
      @(posedge clk);
      #0.1 $display("STATE %0d %0d %0d %0d", code, midpoint, dithered, rail_fault);
    end
  end
endmodule
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the counter cannot be compared with its RTL")
    return path


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    if not RTL.is_file():
        pytest.fail(f"missing {RTL}")
    folder = tmp_path_factory.mktemp("offset_counter")
    (folder / "tb.sv").write_text(BENCH)
    subprocess.run([tool("iverilog"), "-g2012", "-o", "sim", "tb.sv", str(RTL)],
                   cwd=folder, check=True, capture_output=True, timeout=120)
    vvp = tool("vvp")

    def run(cycles):
        (folder / "stimulus.txt").write_text("".join(f"{c} {s} {w:02x}\n" for c, s, w in cycles))
        result = subprocess.run([vvp, "sim"], cwd=folder, capture_output=True, text=True, timeout=120, check=True)
        states = [tuple(int(value) for value in line.split()[1:])
                  for line in result.stdout.splitlines() if line.startswith("STATE")]
        assert "END" in result.stdout and len(states) == len(cycles)
        return states

    return run


def twin(cycles):
    counter = trimsearch.OffsetCounter()
    states = []
    for clear, step, word in cycles:
        if clear:
            counter.clear()
        elif step:
            counter.step(word)
        code, midpoint, dithered, fault = counter.state()
        states.append((code, midpoint, int(dithered), int(fault)))
    return states


def strobed(words):
    """Cycles of trim_control's run: a strobe every fourth word, the word held between."""
    cycles = []
    for word in words:
        cycles += [(0, 0, word)] * 3 + [(0, 1, word)]
    return cycles


def closed_loop(raw_mv, step_mv=1.0, steps=120):
    """Words a noise-free slicer with raw offset raw_mv makes as the twin's counter moves."""
    thresholds = [(raw_mv - step_mv * (code - 63.5)) * 1e-3 for code in range(128)]
    decide = trimsearch.threshold_decisions(thresholds)
    counter = trimsearch.OffsetCounter()
    words = []
    for _ in range(steps):
        word = int("".join(str(bit) for bit in decide(counter.code)), 2)
        words.append(word)
        counter.step(word)
    return words


ONES, ZEROS, TIE = 0xFF, 0x00, 0x5A

SEQUENCES = {
    "positive_offset": strobed(closed_loop(10.2)),
    "negative_offset": strobed(closed_loop(-23.6, 0.8)),
    "ties": strobed([TIE, 0x0F, 0xF0, ZEROS, TIE, 0x1F, 0x07, TIE, ONES, 0x3C] * 3),
    "upper_rail": strobed([ZEROS] * 90),
    "lower_rail_with_ties": strobed([ONES] * 70 + [TIE, ONES] * 8 + [ONES] * 4),
    "leaves_rail": strobed([ZEROS] * 70 + [ONES, ZEROS] * 6 + [ZEROS] * 20),
    "wide_dither": strobed([ZEROS] * 5 + ([ONES] * 3 + [ZEROS] * 3) * 3 + [ONES] * 2),
    "clear_midway": strobed([ONES] * 10) + [(1, 0, ONES)] + strobed([ZEROS, ONES] * 4),
}


def random_sequence(seed, length=400):
    generator = random.Random(seed)
    cycles = []
    for _ in range(length):
        word = generator.choice([ONES, ZEROS, TIE, generator.randrange(256)])
        cycles.append((int(generator.random() < 0.01), int(generator.random() < 0.4), word))
    return cycles


SEQUENCES.update({f"random_{seed}": random_sequence(seed) for seed in (1, 2, 3)})


@pytest.mark.parametrize("name", sorted(SEQUENCES))
def test_twin_matches_rtl(simulator, name):
    cycles = SEQUENCES[name]
    expected = twin(cycles)
    found = simulator(cycles)
    for index, (want, got) in enumerate(zip(expected, found)):
        assert got == want, f"{name}: cycle {index}: RTL (code, midpoint, dithered, fault) {got}, twin {want}"


def test_sequences_cover_dither_rail_and_ties():
    ends = {name: twin(cycles)[-1] for name, cycles in SEQUENCES.items()}
    assert ends["positive_offset"][2] == 1 and ends["positive_offset"][1] == 73
    assert ends["upper_rail"][0] == 127 and ends["upper_rail"][3] == 1
    assert ends["lower_rail_with_ties"][0] == 0 and ends["lower_rail_with_ties"][3] == 1
    assert ends["leaves_rail"][3] == 1
    assert ends["ties"][3] == 0
