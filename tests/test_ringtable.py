from pathlib import Path

import numpy as np
import pytest

from rxbench import ringtable

CASES = Path(__file__).parent / "cases"
LSB = 2e-7
BASE = 1e-3


def log(name="ringtable_dac.log"):
    return (CASES / name).read_text()


def cells():
    values = ringtable.parse_cells(log())
    values["decode"] = ringtable.parse_decode(log(), 0.35, 0.7)
    return values


def test_parse_cells_known():
    values = ringtable.parse_cells(log())
    assert values["base"] == pytest.approx(BASE)
    assert values["bit0"] == pytest.approx(LSB)
    assert values["bit5"] == pytest.approx(32 * LSB)
    assert values["unit15"] == pytest.approx(64 * LSB)


def test_parse_cells_garbled_and_missing():
    with pytest.raises(ringtable.RingTableError):
        ringtable.parse_cells(log("ringtable_dac_garbled.log"))
    with pytest.raises(ringtable.RingTableError):
        ringtable.parse_cells(log().replace("@r.xdac.runit3[i]", "@r.xdac.rother[i]"))
    with pytest.raises(ringtable.RingTableError):
        ringtable.parse_cells("nothing printed")


def test_decode_matches_design():
    assert ringtable.parse_decode(log(), 0.35, 0.7) == ringtable.nominal_decode()


def test_decode_rejects_a_cell_between_levels():
    text = log().replace("v(xdac.unit2) = 6.600000e-01", "v(xdac.unit2) = 4.500000e-01", 1)
    with pytest.raises(ringtable.RingTableError):
        ringtable.parse_decode(text, 0.35, 0.7)


def test_dac_currents_known():
    current = ringtable.dac_currents(cells())
    assert current[0] == pytest.approx(BASE)
    assert current[1] - current[0] == pytest.approx(LSB)
    assert current[64] - current[63] == pytest.approx(LSB)
    assert current[1023] - current[0] == pytest.approx(1023 * LSB)
    assert np.all(np.diff(current) > 0)


def test_decode_slip_breaks_monotonicity():
    decode = ringtable.nominal_decode()
    # unit 9 decoded like unit 8: on from code 512
    decode[512] = decode[512] | {"unit9"}
    current = ringtable.dac_currents(cells(), decode)
    steps = np.diff(current)
    assert steps[511] == pytest.approx(65 * LSB)
    assert steps[575] == pytest.approx(-63 * LSB)


def test_ring_table_power_law():
    values = cells()
    current = ringtable.dac_currents(values)
    points = {}
    for band in range(8):
        scale = 3e9 * 1.07 ** band
        for code in (0, 1023):
            points[(band, code)] = scale * (current[code] / BASE) ** 0.8
    table = ringtable.ring_table(values, points).reshape(8, 1024)
    expected = 3e9 * 1.07 ** 2 * (current[700] / BASE) ** 0.8
    assert table[2, 700] == pytest.approx(expected, rel=1e-9)
    assert table[7, 0] == pytest.approx(points[(7, 0)])
    low, high = ringtable.steps_ppm(table)
    assert 0 < low < high


def test_ring_table_needs_two_codes_a_band():
    values = cells()
    points = {(band, 0): 3e9 + band * 1e8 for band in range(8)}
    with pytest.raises(ringtable.RingTableError):
        ringtable.ring_table(values, points)


def test_least_overlap_both_orders():
    rows = np.array([np.linspace(1.0, 1.2, 1024) * 1.1 ** band for band in range(8)])
    forward = ringtable.least_overlap(rows)
    assert forward == pytest.approx(min(1.2 * 1.1 ** b - 1.1 ** (b + 1) for b in range(7)))
    assert ringtable.least_overlap(rows[::-1]) == pytest.approx(forward)
    gap = rows.copy()
    gap[5:] *= 1.2
    assert ringtable.least_overlap(gap) < 0


def test_nodeset_lines_prefix():
    text = ringtable.nodeset_lines({"xdac.fine": 0.25, "ibdac": 0.32, "tail": 0.4}, "xring.")
    assert ".nodeset v(xring.xdac.fine)=0.25\n" in text
    assert ".nodeset v(ibdac)=0.32\n" in text
    assert "tail" not in text
    with pytest.raises(ringtable.RingTableError):
        ringtable.nodeset_lines({"tail": 0.4})
