import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import check_netlists  # noqa: E402

HEAD = ".subckt cell a b vdd vss\n.param junction_area=9.18e-16 junction_perimeter=68n\n"
GOOD = "Nup b a vdd vdd pmos_slvt l=20n nfin=4\n+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}\n"


def problems(body, head=HEAD):
    return check_netlists.leaf_problems("cell", head + body + ".ends cell\n")


def test_rule_passes():
    assert problems(GOOD) == []


def test_literal_values_on_the_rule_pass():
    assert problems("Ndown b a vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n\n") == []


def test_missing_junction_fails():
    found = problems("Nup b a vdd vdd pmos_slvt l=20n nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter}\n")
    assert found == ["cell: Nup has no pdej"]


def test_bare_device_fails_on_every_junction():
    assert len(problems("Nup b a vdd vdd pmos_slvt l=20n nfin=4\n")) == 4


def test_fin_count_off_the_rule_fails():
    found = problems(GOOD.replace("asej={4*", "asej={2*"))
    assert len(found) == 1 and "asej" in found[0] and "off the rule" in found[0]


def test_doubled_perimeter_fails():
    found = problems(GOOD, HEAD.replace("junction_perimeter=68n", "junction_perimeter=136n"))
    assert len(found) == 2


def test_unreadable_expression_fails():
    found = problems(GOOD.replace("adej={4*junction_area}", "adej={4*area_unknown}"))
    assert len(found) == 1 and "cannot be read" in found[0]
