"""Tests of the threshold mismatch draw."""

import numpy as np
import pytest

from rxbench import mismatch

CELL = """\
.subckt cell a b vdd vss
Nsingle a b vss vss nmos_slvt l=20n nfin=1
Nquad b a vss vss nmos_lvt l=20n nfin=4
Nwide a b vdd vdd pmos_slvt l=20n nfin=16
.ends cell
"""


REVERSED_CELL = """\
.subckt cell a b vdd vss
Nwide a b vdd vdd pmos_slvt l=20n nfin=16
Nquad b a vss vss nmos_lvt l=20n nfin=4
Nsingle a b vss vss nmos_slvt l=20n nfin=1
.ends cell
"""


def deck(instances, cell=CELL):
    return cell + "".join(f"x{index} a b vdd vss cell\n" for index in instances)


def test_sigma_follows_fin_count():
    table = mismatch.draw(mismatch.devices(deck(range(2000))), "lane_a")
    for name, fins in (("nsingle", 1), ("nquad", 4), ("nwide", 16)):
        values = np.array([value for path, value in table.items() if path.endswith("." + name)])
        assert values.size == 2000
        # 2000 draws put one sigma of the sample sigma at 1.6 %
        assert np.std(values) == pytest.approx(0.015 / np.sqrt(fins), rel=0.07)


def test_draw_is_normal():
    device_list = mismatch.devices(deck(range(2000)))
    table = mismatch.draw(device_list, "lane_b")
    scaled = np.array([table[path] * np.sqrt(fins) / 0.015 for path, _, fins in device_list])
    assert abs(scaled.mean()) < 4 / np.sqrt(scaled.size)
    assert np.std(scaled) == pytest.approx(1.0, rel=0.05)
    # Within one sigma: 68.3 % for a normal draw, 57.7 % for a uniform one
    assert np.mean(np.abs(scaled) < 1) == pytest.approx(0.683, abs=0.025)


def test_same_seed_same_table():
    device_list = mismatch.devices(deck(range(50)))
    assert mismatch.draw(device_list, "lane_a") == mismatch.draw(device_list, "lane_a")


def test_other_seed_other_table():
    device_list = mismatch.devices(deck(range(50)))
    first = mismatch.draw(device_list, "lane_a")
    second = mismatch.draw(device_list, "lane_b")
    assert first.keys() == second.keys()
    assert all(first[path] != second[path] for path in first)


def test_draw_does_not_depend_on_device_order():
    forward = mismatch.draw(mismatch.devices(deck(range(10))), "lane_c")
    backward = mismatch.draw(mismatch.devices(deck(reversed(range(10)), REVERSED_CELL)), "lane_c")
    extended = mismatch.draw(mismatch.devices(deck([42] + list(range(10)))), "lane_c")
    assert forward == backward
    assert {path: extended[path] for path in forward} == forward
    assert list(forward) != list(backward)


def test_paths_follow_ngspice_names():
    text = CELL + ".subckt pair a b vdd vss\nxleft a b vdd vss cell\nxright b a vdd vss cell\n.ends\nxtop a b vdd vss pair\n"
    paths = [path for path, _, _ in mismatch.devices(text)]
    assert "n.xtop.xleft.nsingle" in paths
    assert "n.xtop.xright.nwide" in paths
    assert len(paths) == 6


@pytest.mark.parametrize("text", [
    "",
    "* resistors only\nr1 a b 1k\nc1 b 0 1f\n",
    CELL,
    CELL.replace("nfin=4", "nfin=four") + "x0 a b vdd vss cell\n",
    CELL.replace("Nquad b a vss vss nmos_lvt", "Nquad b a vss") + "x0 a b vdd vss cell\n",
    CELL.replace(" nfin=16", "") + "x0 a b vdd vss cell\n",
    CELL + "x0 a b vdd vss missing_cell\n",
])
def test_bad_netlist_fails(text):
    with pytest.raises(ValueError):
        mismatch.draw(mismatch.devices(text), "lane_a")
