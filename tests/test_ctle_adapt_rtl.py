"""rtl/ctle_adapt.sv in Icarus against a channel whose votes follow the code."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ctle_adapt.sv"

# The channel votes late on every voted pair below the target code and early
# above it, and alternately on the target itself. At a half-integer target both
# neighbours push towards each other, and +silent gives no votes at all. The
# data word is all zeros, so each of the adaptation's four pairs follows a run
# of two equal bits; with +single=1 each follows a single bit instead, which
# reverses the sense of every vote.
BENCH = """\
`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, enable = 0, cdr = 0, hold = 0;
  logic [2:0] start_code;
  logic [31:0] data_word = '0;
  logic [15:0] early = '0, late = '0;
  logic [2:0] code;
  logic done, fault;
  integer target2, start, held, drop_at, silent, unlocked, single, words, code2;

  ctle_adapt dut (.*);

  always #1 clk = ~clk;

  // target2 is twice the target code
  always @(negedge clk) begin
    early = '0;
    late = '0;
    code2 = 2 * code;
    if (!silent) begin
      if (code2 < target2) early = 16'hffff;
      else if (code2 > target2) late = 16'hffff;
      else if (words % 2) early = 16'hffff;
      else late = 16'hffff;
    end
  end

  initial begin
    if (!$value$plusargs("target2=%d", target2)) $fatal(1, "no target");
    if (!$value$plusargs("start=%d", start)) $fatal(1, "no start");
    if (!$value$plusargs("hold=%d", held)) held = 0;
    if (!$value$plusargs("drop_at=%d", drop_at)) drop_at = -1;
    if (!$value$plusargs("silent=%d", silent)) silent = 0;
    if (!$value$plusargs("unlocked=%d", unlocked)) unlocked = 0;
    if (!$value$plusargs("single=%d", single)) single = 0;
    if (single) data_word = 32'h02020202;
    start_code = start[2:0];
    hold = held[0];
    #5 rst_n = 1;
    repeat (3) @(posedge clk);
    $display("before %0d", code);
    cdr = 1;
    enable = !unlocked;
    for (words = 0; words < 12000 && !done && !fault; words++) begin
      @(posedge clk);
      if (words == drop_at) begin
        enable = 0;
        repeat (20) @(posedge clk);
        $display("dropped %0d", code);
        enable = !unlocked;
      end
    end
    $display("code %0d done %0d fault %0d windows %0d words %0d", code, done, fault, dut.windows, words);
    $finish;
  end
endmodule
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the adaptation's RTL cannot run")
    return path


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if not RTL.is_file():
        pytest.fail(f"missing {RTL}")
    folder = tmp_path_factory.mktemp("ctle_adapt")
    (folder / "tb.sv").write_text(BENCH)
    out = folder / "tb.vvp"
    proc = subprocess.run([tool("iverilog"), "-g2012", "-o", str(out), "-s", "tb", str(RTL), str(folder / "tb.sv")],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=120)
    assert proc.returncode == 0, proc.stdout.decode(errors="replace")
    return out


def run(image, target2, start, **plusargs):
    args = [tool("vvp"), "-n", str(image), f"+target2={target2}", f"+start={start}"]
    args += [f"+{name}={value}" for name, value in plusargs.items()]
    proc = subprocess.run(args, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=120)
    text = proc.stdout.decode(errors="replace")
    assert proc.returncode == 0, text
    result = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "code":
            result.update(zip(fields[0::2], (int(value) for value in fields[1::2])))
        elif fields and fields[0] in ("before", "dropped"):
            result[fields[0]] = int(fields[1])
    assert "done" in result, text
    return result


@pytest.mark.parametrize("target, start", [(3, 0), (3, 7), (5, 1), (1, 6)])
def test_settles_on_the_target_from_either_side(image, target, start):
    result = run(image, 2 * target, start)
    assert result["before"] == start
    assert (result["code"], result["done"], result["fault"]) == (target, 1, 0)


def test_votes_after_a_single_bit_count_the_other_way(image):
    # below the target every vote says late, which after a single bit steps down
    low = run(image, 12, 4, single=1)
    assert (low["code"], low["done"], low["fault"]) == (0, 1, 0)
    high = run(image, 2, 4, single=1)
    assert (high["code"], high["done"], high["fault"]) == (7, 1, 0)


def test_dither_between_two_codes_keeps_the_upper_on_a_tie(image):
    assert run(image, 5, 0)["code"] == 3
    assert run(image, 9, 7)["code"] == 5


def test_ends_pinned_after_four_windows(image):
    # from 2 to 7 takes five windows, and four more pressing on the end
    high = run(image, 20, 2)
    assert (high["code"], high["done"], high["fault"], high["windows"]) == (7, 1, 0, 9)
    low = run(image, -2, 5)
    assert (low["code"], low["done"], low["fault"], low["windows"]) == (0, 1, 0, 9)


def test_no_votes_time_out_after_32_windows(image):
    # 145 words a window, and the five-bit window count wraps as the fault is set
    result = run(image, 6, 4, silent=1)
    assert (result["code"], result["done"], result["fault"], result["windows"]) == (4, 0, 1, 0)
    assert 32 * 145 <= result["words"] < 32 * 145 + 4


def test_held_code_never_moves(image):
    result = run(image, 14, 2, hold=1)
    assert (result["code"], result["done"], result["fault"]) == (2, 0, 0)


def test_lost_enable_keeps_the_code(image):
    # the enable drops in the third window, when the code has moved twice
    result = run(image, 12, 0, drop_at=400)
    assert result["dropped"] == 2
    assert (result["code"], result["done"]) == (6, 1)


def test_starts_without_a_lock_after_4095_cdr_words(image):
    # a start code that keeps the eye closed never locks, so the CDR's time alone starts it
    result = run(image, 8, 0, unlocked=1)
    assert (result["code"], result["done"], result["fault"]) == (4, 1, 0)
    assert result["words"] > 4095 + 4 * 145
    locked = run(image, 8, 0)
    assert locked["code"] == 4 and locked["words"] < result["words"] - 4000
