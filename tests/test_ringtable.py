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
    values["decode"] = ringtable.nominal_decode()
    return values


def decode_wave(tail=0.3, on=0.302, dumped=0.53, decode=None):
    """Cell nodes stepped through the decode codes, each settled at its level by the sample time."""
    decode = decode or ringtable.nominal_decode()
    segment = ringtable.DECODE_SEGMENT
    time = np.linspace(0, segment * len(ringtable.DECODE_CODES), 40 * len(ringtable.DECODE_CODES) + 1)
    index = np.minimum((time / segment).astype(int), len(ringtable.DECODE_CODES) - 1)
    wave = {"time": time}
    for cell in ringtable.CELLS:
        states = np.array([cell in decode[code] for code in ringtable.DECODE_CODES])
        wave[cell] = np.where(states[index], on, dumped)
    return wave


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
    assert ringtable.decode_from_wave(decode_wave(), 0.3) == ringtable.nominal_decode()


def test_decode_reads_a_slip():
    slipped = ringtable.nominal_decode()
    slipped[512] = slipped[512] | {"unit9"}
    assert ringtable.decode_from_wave(decode_wave(decode=slipped), 0.3)[512] == slipped[512]
    assert "unit9" not in ringtable.decode_from_wave(decode_wave(), 0.3)[512]


def test_decode_follows_the_tail():
    # the same levels read against a tail 0.25 V lower are all dumped
    assert all(not cells for cells in ringtable.decode_from_wave(decode_wave(), 0.05).values())


def test_decode_rejects_a_cell_between_levels():
    wave = decode_wave()
    wave["unit2"] = np.where(wave["time"] > 0.1e-9, 0.35, wave["unit2"])
    with pytest.raises(ringtable.RingTableError):
        ringtable.decode_from_wave(wave, 0.3)


def test_decode_rejects_a_short_or_missing_wave():
    wave = decode_wave()
    short = {name: values[: len(values) // 2] for name, values in wave.items()}
    with pytest.raises(ringtable.RingTableError):
        ringtable.decode_from_wave(short, 0.3)
    del wave["unit15"]
    with pytest.raises(ringtable.RingTableError):
        ringtable.decode_from_wave(wave, 0.3)


def test_code_sources_step_each_bit():
    lines = ringtable.code_sources(0.7, [0, 3, 1], 1e-9)
    assert lines[0] == "vdac0 dac0 0 pwl 0 0 1e-09 0 1.02e-09 0.7"
    assert lines[1] == "vdac1 dac1 0 pwl 0 0 1e-09 0 1.02e-09 0.7 2e-09 0.7 2.02e-09 0"
    assert lines[9] == "vdac9 dac9 0 pwl 0 0"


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
    text = ringtable.nodeset_lines({"xdac.fine": 0.25, "ibdac": 0.32, "xbias.dac1": 0.6, "tail": 0.4}, "xring.")
    assert ".nodeset v(xring.xdac.fine)=0.25\n" in text
    assert ".nodeset v(ibdac)=0.32\n" in text
    assert ".nodeset v(xbias.dac1)=0.6\n" in text
    assert "tail" not in text
    with pytest.raises(ringtable.RingTableError):
        ringtable.nodeset_lines({"tail": 0.4})


def test_initial_solution_known():
    state = ringtable.initial_solution(log("ring_initial_solution.log"))
    assert state["xring.tail"] == pytest.approx(0.431)
    assert state["xring.xdac.unit9_on_m1"] == pytest.approx(-1.25e-5)
    assert state["ibdac"] == pytest.approx(0.32234)
    assert len(state) == 7
    assert not any("#" in node for node in state)


def test_initial_solution_garbled_and_missing():
    with pytest.raises(ringtable.RingTableError):
        ringtable.initial_solution(log("ring_initial_solution_garbled.log"))
    with pytest.raises(ringtable.RingTableError):
        ringtable.initial_solution("Transient analysis only\n")
    with pytest.raises(ringtable.RingTableError):
        ringtable.initial_solution("Initial Transient Solution\n----\n\nNode  Voltage\n----  -------\n\n\n")


def test_cell_of_names():
    assert ringtable.cell_of("xdac.unit1") == "unit1"
    assert ringtable.cell_of("xdac.unit10_dump_m2") == "unit10"
    assert ringtable.cell_of("xdac.bit5_c") == "bit5"
    assert ringtable.cell_of("xdac.fine") is None
    assert ringtable.cell_of("xdac.unit16") is None
    assert ringtable.cell_of("tail") is None


def test_code_nodeset_takes_on_cells_only():
    off = {"xdac.unit1": 0.65, "xdac.unit1_c": 0.22, "xdac.unit10": 0.68, "xdac.fine": 0.25}
    on = {"xdac.unit1": 0.38, "xdac.unit1_c": 0.21, "xdac.unit10": 0.39, "xdac.fine": 0.26}
    guess = ringtable.code_nodeset(off, on, {"unit1"})
    assert guess == {"xdac.unit1": 0.38, "xdac.unit1_c": 0.21, "xdac.unit10": 0.68, "xdac.fine": 0.25}


def test_full_code_edges_interpolate_the_span():
    low = {band: 3e9 * 1.06 ** band for band in range(8)}
    spans = {band: 0.105 - 0.0002 * band for band in range(8)}
    high = {band: low[band] * np.exp(spans[band]) for band in (0, 4, 7)}
    edges = ringtable.full_code_edges(low, high)
    for band in range(8):
        assert edges[band] == pytest.approx(low[band] * np.exp(spans[band]), rel=1e-12)
    assert edges[4] == high[4]
    # a span that bends between the measured bands is followed only at them
    high[4] *= 1.001
    assert ringtable.full_code_edges(low, high)[2] / edges[2] - 1 == pytest.approx(0.0005, rel=1e-3)


def test_full_code_edges_need_both_ends():
    low = {band: 3e9 + band * 1e8 for band in range(8)}
    with pytest.raises(ringtable.RingTableError):
        ringtable.full_code_edges(low, {0: 3.3e9})
    with pytest.raises(ringtable.RingTableError):
        ringtable.full_code_edges(low, {0: 3.3e9, 6: 4.0e9})
    with pytest.raises(ringtable.RingTableError):
        ringtable.full_code_edges({band: low[band] for band in range(7)}, {0: 3.3e9, 7: 4.2e9})
    with pytest.raises(ringtable.RingTableError):
        ringtable.full_code_edges(low, {0: 3.3e9, 7: float("nan")})
