import pytest

from rxbench import kit


def test_every_group_follows_wire_scale_by_default():
    header = kit.header_text("tt", wire_scale=2.0)
    assert kit.group_defaults(header) == [".param wire_slicer={wire_scale}", ".param wire_clock={wire_scale}"]


def test_a_group_named_in_the_header_keeps_its_value():
    header = kit.header_text("tt", groups={"wire_clock": 2.0})
    assert ".param wire_clock=2.0" in header
    assert ".param wire_scale=1.0" in header
    assert kit.group_defaults(header) == [".param wire_slicer={wire_scale}"]


def test_unknown_group_and_missing_scale_fail():
    with pytest.raises(kit.BenchError):
        kit.header_text("tt", groups={"wire_ctle": 2.0})
    with pytest.raises(kit.BenchError):
        kit.group_defaults("* nokit\n.param vdd=0.7\n")
