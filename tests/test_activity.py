import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxbench.kit import BenchError  # noqa: E402


spec = importlib.util.spec_from_file_location("flow_activity", ROOT / "flow" / "activity.py")
activity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(activity)


# a hand-written dump of a few nets with a known answer
KNOWN = """\
$version hand-written case of the activity reader $end
$timescale 1ps $end
 $scope module activity_tb $end
  $var wire 1 ! clk_ref $end
  $scope module dut $end
   $var wire 1 " net1 $end
   $var wire 2 # bus [1:0] $end
   $var wire 1 $ late $end
   $var wire 1 " net1_alias $end
   $scope module _123_ $end
    $var wire 1 % Y $end
   $upscope $end
  $upscope $end
 $upscope $end
$enddefinitions $end
#0
$dumpvars
0!
0"
b0 #
x$
0%
$end
#100
b10 #
#250
1"
1%
#500
0"
1$
#600
b1 #
#750
1"
#1000
0"
1!
"""


def known():
    return KNOWN


def read(text):
    return activity.read_vcd(text.splitlines(keepends=True))


def test_densities_and_duties_of_known_nets():
    found, window = read(known())
    assert window == pytest.approx(1e-9)
    # four toggles in a nanosecond, high for half of it
    assert found["net1"] == pytest.approx((4e9, 0.5))
    assert found["net1_alias"] == found["net1"]
    # bus[1] rises at 100 ps and falls at 600 ps; "b1" at 600 ps is 01
    assert found["bus[1]"] == pytest.approx((2e9, 0.5))
    assert found["bus[0]"] == pytest.approx((1e9, 0.4))
    # unknown to one is no toggle
    assert found["late"] == pytest.approx((0.0, 0.5))


def test_only_nets_of_the_logic_itself_are_read():
    found, _ = read(known())
    assert set(found) == {"net1", "net1_alias", "bus[1]", "bus[0]", "late"}


def test_timescale_sets_the_rate():
    found, window = read(known().replace("$timescale 1ps $end", "$timescale 10ps $end"))
    assert window == pytest.approx(1e-8)
    assert found["net1"] == pytest.approx((4e8, 0.5))


def test_a_reversed_range_names_bits_from_the_left():
    found, _ = read(known().replace("bus [1:0]", "bus [0:1]"))
    assert found["bus[0]"] == pytest.approx((2e9, 0.5))
    assert found["bus[1]"] == pytest.approx((1e9, 0.4))


def test_activity_file_round_trip(tmp_path):
    found, window = read(known())
    path = tmp_path / "activity.txt"
    activity.write_activity(found, window, path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#")
    assert lines[1].split() == ["window_s", "1.000000e-09"]
    rows = {line.split()[0]: [float(value) for value in line.split()[1:]] for line in lines[2:]}
    assert rows["bus[1]"] == pytest.approx([2e9, 0.5])


@pytest.mark.parametrize("old, new", [
    ("$timescale 1ps $end\n", ""),
    ("$timescale 1ps $end", "$timescale 3ps $end"),
    ("$enddefinitions $end\n", ""),
    ("  $scope module dut $end\n", "  $scope module other $end\n"),
    ("b10 #", "q10 #"),
    ("#250\n", "#25O\n"),
    ("#600\n", "#600\nb11\n"),
    ("bus [1:0]", "bus"),
    ("bus [1:0]", "bus [2:0]"),
    ("   $var wire 1 $ late $end\n", "   $var wire 1 $ late $end\n   $var wire 1 & silent $end\n"),
])
def test_bad_dump_fails(old, new):
    text = known()
    assert old in text
    with pytest.raises(BenchError):
        read(text.replace(old, new))


def test_an_empty_window_fails():
    text = known()
    body = text.index("#100")
    with pytest.raises(BenchError):
        read(text[:body])
