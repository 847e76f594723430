import numpy as np
import pytest

from rxbench import characterise as ch
from rxbench import period, rawfile

UI = 62.5e-12
CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def known_pulse(t):
    """A pulse with 1.1 ns of latency, a 200 mV main cursor and a negative first post-cursor."""
    return 0.2 * np.exp(-(((t - 1.1e-9) / 20e-12) ** 2)) - 0.03 * np.exp(-(((t - 1.17e-9) / 25e-12) ** 2))


def step_wave(t_bit=0.2e-9, idle=0.003, amplitude=1.0):
    time = np.arange(0, 4e-9, 0.5e-12)
    wave = np.full_like(time, idle)
    for k in range(int(4e-9 / UI) + 1):
        wave += amplitude * known_pulse(time - t_bit - k * UI)
    return time, wave


# pulse from a step

def test_pulse_from_step_recovers_the_pulse():
    time, wave = step_wave()
    grid, pulse, level = ch.pulse_from_step(time, wave, 0.2e-9, UI, 1e-12, 2e-9)
    assert level == pytest.approx(0.003, abs=1e-6)
    assert np.max(np.abs(pulse - known_pulse(grid))) < 1e-3
    t_main, peak = ch.main_cursor(pulse, 1e-12)
    assert t_main == pytest.approx(1.1e-9 - 0.5e-12, abs=2e-12)
    assert peak == pytest.approx(0.2 - 0.03 * np.exp(-((70 / 25) ** 2)), rel=0.01)


def test_pulse_scales_with_the_step():
    time, wave = step_wave(amplitude=0.5)
    _, pulse, _ = ch.pulse_from_step(time, wave, 0.2e-9, UI, 1e-12, 2e-9)
    assert pulse.max() == pytest.approx(0.1, rel=0.02)


def test_falling_step_gives_a_negative_pulse():
    time, wave = step_wave(amplitude=-1.0)
    _, pulse, _ = ch.pulse_from_step(time, wave, 0.2e-9, UI, 1e-12, 2e-9)
    assert pulse.min() == pytest.approx(-0.2, rel=0.02)
    with pytest.raises(ch.CharacteriseError):
        ch.main_cursor(pulse, 1e-12)


def test_pulse_window_past_the_run_fails():
    time, wave = step_wave()
    with pytest.raises(ch.CharacteriseError):
        ch.pulse_from_step(time, wave, 0.2e-9, UI, 1e-12, 5e-9)


def test_step_at_the_start_has_no_quiet_level():
    time, wave = step_wave()
    with pytest.raises(ch.CharacteriseError):
        ch.pulse_from_step(time, wave, 0.0, UI, 1e-12, 2e-9)


def test_garbled_step_wave_fails():
    time, wave = step_wave()
    wave[100] = np.nan
    with pytest.raises(ch.CharacteriseError):
        ch.pulse_from_step(time, wave, 0.2e-9, UI, 1e-12, 2e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.pulse_from_step(time[::-1], wave, 0.2e-9, UI, 1e-12, 2e-9)


def test_main_cursor_between_samples():
    samples = 1.0 - 0.01 * (np.arange(20) - 7.3) ** 2
    t_main, peak = ch.main_cursor(samples, 2.0)
    assert t_main == pytest.approx(14.6)
    assert peak == pytest.approx(1.0)


def test_settled_bits_counts_the_tail():
    step = 1e-12
    grid = np.arange(0, 4e-9, step)
    pulse = np.where(np.abs(grid - 1e-9) < 31e-12, 0.2, 0.0)
    pulse += np.where((grid > 1.03e-9) & (grid < 1.03e-9 + 10 * UI), 0.01, 0.0)
    assert ch.settled_bits(pulse, step, UI, 0.01) == 10


# thresholds

def test_flip_point_in_any_order():
    levels = np.linspace(-0.05, 0.05, 41)
    decisions = (levels > 0.0123).astype(int)
    assert ch.flip_point(levels, decisions) == pytest.approx(0.0125, abs=1.3e-3)
    order = np.random.default_rng(3).permutation(levels.size)
    assert ch.flip_point(levels[order], decisions[order]) == pytest.approx(ch.flip_point(levels, decisions))


def test_flip_point_takes_the_middle_of_a_dither_zone():
    levels = np.array([-2.0, -1.0, 0.0, 1.0, 2.0, 3.0])
    decisions = np.array([0, 0, 1, 0, 1, 1])
    assert ch.flip_point(levels, decisions, max_zone=1.5) == pytest.approx(0.5)
    with pytest.raises(ch.CharacteriseError):
        ch.flip_point(levels, decisions, max_zone=0.5)


@pytest.mark.parametrize("decisions", [[1, 1, 0, 0], [0, 0, 0, 0], [1, 1, 1, 1], [0, 2, 1, 1]])
def test_flip_point_refuses_what_does_not_rise(decisions):
    with pytest.raises(ch.CharacteriseError):
        ch.flip_point([1.0, 2.0, 3.0, 4.0], decisions)


def test_flip_point_refuses_missing_values():
    with pytest.raises(ch.CharacteriseError):
        ch.flip_point([1.0, 2.0, 3.0], [0, 1])
    with pytest.raises(ch.CharacteriseError):
        ch.flip_point(None, [0, 1])


def test_input_offset_signs():
    # a slicer that flips at +5 mV on an input idling at +2 mV needs 3 mV more signal
    assert ch.input_offset(0.005, 0.002, 0.0) == pytest.approx(-0.003)
    assert ch.input_offset(0.005, 0.002, 0.001) == pytest.approx(-0.004)


def test_trim_table_from_a_linear_slicer():
    voltages = (np.arange(128) - 63.5) * 1e-3
    codes = [0, 16, 32, 48, 63, 64, 88, 108, 127]
    gain = 0.9
    thresholds = [0.004 - gain * voltages[c] for c in codes]
    table = ch.trim_table(codes, thresholds, voltages)
    assert table == pytest.approx(gain * voltages, abs=1e-9)


def test_trim_table_refuses_gaps_and_falls():
    voltages = (np.arange(128) - 63.5) * 1e-3
    with pytest.raises(ch.CharacteriseError):
        ch.trim_table([0, 63, 127], [0.06, 0.0, -0.06], voltages)
    with pytest.raises(ch.CharacteriseError):
        ch.trim_table([0, 63, 64, 127], [0.06, 0.001, -0.001, -0.06], voltages[::-1])
    with pytest.raises(ch.CharacteriseError):
        ch.trim_table([0, 63, 64, 127], [-0.06, 0.001, -0.001, 0.06], voltages)


# ring table

def dac_currents(base, binary, units):
    codes = np.arange(1024)
    low = np.array([sum(binary[bit] for bit in range(6) if code >> bit & 1) for code in range(64)])
    return base + low[codes & 63] + np.concatenate(([0.0], np.cumsum(units)))[codes >> 6]


def synthetic_ring(currents, exponent=0.7, base=2.9e9, unit=0.06):
    # every band bit removes the same share of capacitance, so the period falls linearly with the band
    period = {band: (1 - unit * band) / base for band in range(8)}
    return lambda band, code: currents[code] ** exponent / (period[band] * currents[512] ** exponent)


def test_ring_table_from_currents_and_runs():
    currents = dac_currents(27e-6, [4.6e-9 * 2 ** b for b in range(6)], [295e-9] * 15)
    truth = synthetic_ring(currents)
    points = {(band, code): truth(band, code) for band, code in ((4, 512), (5, 512), (5, 896))}
    table, exponent = ch.ring_table(currents, points, 5)
    assert exponent == pytest.approx(0.7, rel=1e-6)
    # band 7 lies outside the measured bands and its period comes from the fit
    for band, code in ((5, 300), (0, 0), (7, 1023)):
        assert table[band * 1024 + code] == pytest.approx(truth(band, code), rel=1e-3)


def test_ring_table_keeps_a_falling_current_and_refuses_one_band():
    currents = dac_currents(27e-6, [4.6e-9 * 2 ** b for b in range(6)], [295e-9] * 15)
    points = {(5, 512): 4.0e9, (5, 896): 4.2e9}
    with pytest.raises(ch.CharacteriseError):
        ch.ring_table(currents, points, 5)

    # the dent stays in the table for the model's check to report
    dented = currents.copy()
    dented[600] = dented[599] - 1e-9
    table, _ = ch.ring_table(dented, {**points, (4, 512): 3.7e9}, 5)
    assert table[5 * 1024 + 600] < table[5 * 1024 + 599] < table[5 * 1024 + 601]
    dented[700] = -1e-9
    with pytest.raises(ch.CharacteriseError):
        ch.ring_table(dented, {**points, (4, 512): 3.7e9}, 5)


# hand-over

@pytest.mark.parametrize("phase_ui", [-0.3, 0.0, 0.2])
def test_transmitter_start_places_the_sampling_instant(phase_ui):
    edge, delay, t_main = 0.1234e-9, 12e-12, 1.15e-9
    start = ch.transmitter_start(edge, delay, t_main, phase_ui, UI, earliest=0.3e-9)
    assert 0.3e-9 <= start < 0.3e-9 + UI
    after_cursor = (edge + delay - (start + t_main)) / UI
    assert (after_cursor - phase_ui) % 1.0 == pytest.approx(0.0, abs=1e-9) or \
        (after_cursor - phase_ui) % 1.0 == pytest.approx(1.0, abs=1e-9)


def test_later_phase_moves_the_transmitter_earlier():
    a = ch.transmitter_start(0.0, 0.0, 1.15e-9, 0.0, UI, earliest=0.3e-9)
    b = ch.transmitter_start(0.0, 0.0, 1.15e-9, 0.1, UI, earliest=0.3e-9)
    assert (a - b) % UI == pytest.approx(0.1 * UI)


def test_transmitter_start_refuses_non_numbers():
    with pytest.raises(ch.CharacteriseError):
        ch.transmitter_start(0.0, float("nan"), 1e-9, 0.0, UI, 0.3e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.transmitter_start(0.0, 0.0, 1e-9, None, UI, 0.3e-9)


def test_agreement_in_both_directions():
    assert ch.agree_pct(90.0, 100.0) == pytest.approx(10.0)
    assert ch.agree_pct(110.0, 100.0) == pytest.approx(10.0)
    assert ch.agree_pct(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(ch.CharacteriseError):
        ch.agree_pct(50.0, -3.0)


def test_ring_error_sign():
    assert ch.ring_error_ppm(4.0004e9, 4.0e9) == pytest.approx(100.0)
    assert ch.ring_error_ppm(3.9996e9, 4.0e9) == pytest.approx(-100.0)
    with pytest.raises(ch.CharacteriseError):
        ch.ring_error_ppm(4e9, 0.0)


# final state of a run

def write_raw(path, names, rows):
    head = [
        "Title: case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:",
    ]
    head += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    head.append("Binary:")
    path.write_bytes(("\n".join(head) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_raw_last_point(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(xlane.a)", "v(xlane.b)"], [[0, 0.1, 0.2], [1e-12, 0.3, 0.4], [2e-12, 0.5, 0.6]])
    assert rawfile.read_last(path) == {"time": 2e-12, "v(xlane.a)": 0.5, "v(xlane.b)": 0.6}


def test_raw_cut_short_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], [[0, 0.1], [1e-12, 0.3]])
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(rawfile.RawError):
        rawfile.read_last(path)


def test_raw_garbled_and_missing_fail(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read_last(CASES / "garbled_raw.txt")
    with pytest.raises(rawfile.RawError):
        rawfile.read_last(tmp_path / "absent.raw")


# clock phases

def phase_edges(skews, period=250e-12, cycles=6):
    return {k: np.array([1e-9 + n * period + k * period / 8 + skews[k] for n in range(cycles)]) for k in range(8)}


def test_phase_skews_known():
    skews = [0, 1.5e-12, -2e-12, 0, 3e-12, 0, -1e-12, 14e-12]
    found = ch.phase_skews(phase_edges(skews), 4e9)
    assert found == pytest.approx(skews, abs=1e-15)


def test_phase_skews_need_every_phase():
    edges = phase_edges([0] * 8)
    del edges[5]
    with pytest.raises(ch.CharacteriseError):
        ch.phase_skews(edges, 4e9)
    edges = phase_edges([0] * 8)
    edges[3] = np.array([np.nan])
    with pytest.raises(ch.CharacteriseError):
        ch.phase_skews(edges, 4e9)


def test_delay_after_takes_the_latest_reference():
    reference = np.array([1.0, 1.25, 1.5, 1.75, 2.0]) * 1e-9
    assert ch.delay_after(reference, np.array([1.284e-9, 1.784e-9])) == pytest.approx(34e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.delay_after(reference, np.array([0.5e-9]))


def test_table_scale_one_run_is_the_ratio():
    row = np.linspace(3.9e9, 4.1e9, 1024)
    assert ch.table_scale(row, {512: row[512] * 1.001}, 4.0e9) == pytest.approx(1.001)


def test_table_scale_two_runs_follow_the_slope_to_the_lock():
    # true ring rises 60 ppm a code, the row 100 ppm a code; both runs near 4 GHz
    codes = np.arange(1024)
    row = 4.0e9 * (1 + 100e-6 * (codes - 500))
    true = 4.0e9 * (1 + 500e-6 + 60e-6 * (codes - 500))
    factor = ch.table_scale(row, {505: true[505], 495: true[495]}, 4.0e9)
    lock = int(np.argmin(np.abs(row * factor - 4.0e9)))
    assert abs(row[lock] * factor / true[lock] - 1) < 20e-6
    # the one-run factor from code 505 would be 200 ppm off at that code
    single = true[505] / row[505]
    assert abs(row[lock] * single / true[lock] - 1) > 150e-6


def test_table_scale_order_of_runs_does_not_matter():
    codes = np.arange(1024)
    row = 4.0e9 * (1 + 100e-6 * (codes - 500))
    true = 4.0e9 * (1 + 300e-6 + 70e-6 * (codes - 500))
    a = ch.table_scale(row, {510: true[510], 503: true[503]}, 4.0e9)
    b = ch.table_scale(row, {503: true[503], 510: true[510]}, 4.0e9)
    assert a == pytest.approx(b)


def test_table_scale_rejects_bad_input():
    row = np.linspace(3.9e9, 4.1e9, 1024)
    with pytest.raises(ch.CharacteriseError):
        ch.table_scale(row, {}, 4.0e9)
    with pytest.raises(ch.CharacteriseError):
        ch.table_scale(row, {2000: 4e9}, 4.0e9)
    with pytest.raises(ch.CharacteriseError):
        ch.table_scale(row, {10: float("nan")}, 4.0e9)
    with pytest.raises(ch.CharacteriseError):
        ch.table_scale(-row, {10: 4e9}, 4.0e9)


# falling codes of the ring table, as the model's assertion counts them

def test_falling_codes_counts_within_bands_only():
    rows = np.tile(np.linspace(3.5e9, 4.5e9, 8), 2)
    assert ch.falling_codes(rows, codes=8) == 0
    # the drop from the top of the first band to the bottom of the next is not a code step
    slipped = rows.copy()
    slipped[4] = slipped[3]          # holds
    slipped[8 + 6] = slipped[8 + 4]  # falls
    assert ch.falling_codes(slipped, codes=8) == 2


def test_falling_codes_refuses_a_garbled_table():
    with pytest.raises(ch.CharacteriseError):
        ch.falling_codes(np.ones(12), codes=8)
    with pytest.raises(ch.CharacteriseError):
        ch.falling_codes(np.array([1.0, np.nan] * 4), codes=8)


def test_supply_sensitivity_known_and_signed():
    # 4 GHz moving by 1000 ppm over 10 mV is 100 ppm/mV
    assert ch.supply_ppm_per_mv(4.002e9, 3.998e9, 0.005) == pytest.approx(100.0, rel=1e-6)
    assert ch.supply_ppm_per_mv(3.998e9, 4.002e9, 0.005) == pytest.approx(-100.0, rel=1e-6)
    assert ch.supply_ppm_per_mv(4.002e9, 3.998e9, 0.010) == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("args", [(float("nan"), 4e9, 0.005), (4e9, 0.0, 0.005), (4e9, 4e9, 0.0), (None, 4e9, 0.005)])
def test_supply_sensitivity_refuses_garbled_runs(args):
    with pytest.raises(ch.CharacteriseError):
        ch.supply_ppm_per_mv(*args)


def test_lock_band_picks_the_code_nearest_mid_range():
    codes = np.arange(1024)
    rows = [3.6e9 + 0.001e9 * codes * (1 + band / 10) + band * 0.15e9 for band in range(3)]
    table = np.concatenate(rows)
    nearest = [int(np.argmin(np.abs(row - 4e9))) for row in rows]
    band, code = ch.lock_band(table, 4e9)
    assert band == int(np.argmin(np.abs(np.array(nearest) - 512))) and code == nearest[band]
    # equally near, 12 codes below and above mid-range: the lower band, in either order of the rows
    row = 3.5e9 + 1e6 * codes
    below, above = row, row - (row[524] - row[500])
    assert ch.lock_band(np.concatenate([below, above]), row[500]) == (0, 500)
    assert ch.lock_band(np.concatenate([above, below]), row[500]) == (0, 524)
    # one code nearer wins whatever its place
    assert ch.lock_band(np.concatenate([above, row - (row[501] - row[500])]), row[500]) == (1, 501)


@pytest.mark.parametrize("table", [np.full(1000, 4e9), np.array([4e9] * 1023 + [float("nan")]), np.zeros((2, 1024))])
def test_lock_band_refuses_a_garbled_table(table):
    with pytest.raises(ch.CharacteriseError):
        ch.lock_band(table, 4e9)


def clock_phases(period_s, step, stop, count=8, swing=0.55):
    """Clipped sines as clock phases, sampled on a grid of step."""
    time = np.arange(0.0, stop, step)
    waves = [np.clip(0.5 + 0.7 * np.sin(2 * np.pi * (time / period_s - k / count)), 0, 1) * swing for k in range(count)]
    return time, waves


def test_phases_frequency_reads_a_coarse_grid_closely():
    time, waves = clock_phases(250.3e-12, 3e-12, 1.3e-9)
    found = ch.phases_frequency(time, waves, 0.275, 3)
    assert found == pytest.approx(1 / 250.3e-12, rel=5e-6)
    # a straight line between time points reads the same edges worse
    straight = []
    for wave in waves:
        edges = period.crossings(time, wave, 0.275)[-4:]
        straight.append(3 / (edges[-1] - edges[0]))
    assert abs(found * 250.3e-12 - 1) < abs(np.mean(straight) * 250.3e-12 - 1)


def test_cubic_crossings_known_edges():
    # the sine crosses mid-swing rising at every whole period
    time, waves = clock_phases(250e-12, 3e-12, 1.0e-9, count=1)
    edges = ch.cubic_crossings(time, waves[0], 0.275)
    assert edges == pytest.approx([250e-12, 500e-12, 750e-12], abs=2e-15)


def test_phases_frequency_refuses_short_or_garbled_runs():
    time, waves = clock_phases(250e-12, 3e-12, 0.6e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.phases_frequency(time, waves, 0.275, 3)
    time, waves = clock_phases(250e-12, 3e-12, 1.3e-9)
    waves[2] = waves[2].copy()
    waves[2][10] = float("nan")
    with pytest.raises(ch.CharacteriseError):
        ch.phases_frequency(time, waves, 0.275, 3)
    with pytest.raises(ch.CharacteriseError):
        ch.phases_frequency(time, [], 0.275, 3)


# slicer noise from its integrating nodes

def integrating_slicer(count=2, node_f=1.0e-15, gm=5e-4, current=5e-6, window=20e-12, vdd=0.7):
    """Waveforms of a slicer whose nodes fall at current / (2 C) while its pair holds gm over each window."""
    time = np.arange(0, 250e-12 * (count + 1), 0.5e-12)
    common = np.full_like(time, vdd)
    drawn = np.zeros_like(time)
    transconductance = np.full_like(time, 1e-6)
    windows = []
    for k in range(count):
        start = 100e-12 + k * 250e-12
        end = start + window
        windows.append((start, end))
        inside = (time >= start) & (time <= end)
        held = (time > end) & (time < start + 200e-12)
        common[inside] = vdd - current / (2 * node_f) * (time[inside] - start)
        common[held] = vdd - current / (2 * node_f) * window
        drawn[inside] = current
        transconductance[inside] = gm
    return time, common + 0.001, common - 0.001, drawn, transconductance, windows


def expected_sigma(node_f, gm_integral, temp_c=26.85, gamma=1.0):
    kt = ch.BOLTZMANN * (temp_c + 273.15)
    return np.sqrt(4 * kt * gamma / gm_integral + 2 * kt * node_f / gm_integral ** 2)


def test_slicer_noise_known_node_and_pair():
    time, p, n, drawn, gm, windows = integrating_slicer()
    found = ch.slicer_noise(time, p, n, drawn, gm, windows, 26.85)
    assert found.node_f == pytest.approx(1.0e-15, rel=0.01)
    assert found.gm_integral_f == pytest.approx(1.0e-14, rel=0.01)
    assert found.gain == pytest.approx(10.0, rel=0.02)
    assert found.window_s == pytest.approx(20e-12, rel=0.01)
    assert found.sigma_v == pytest.approx(expected_sigma(1.0e-15, 1.0e-14), rel=0.01)
    # 1.32 mV, of which the precharge's kT/C gives 0.29 mV
    assert 1.25e-3 < found.sigma_v < 1.4e-3


def test_slicer_noise_follows_the_pair_the_node_and_the_temperature():
    time, p, n, drawn, gm, windows = integrating_slicer(gm=1e-3, node_f=2.0e-15)
    strong = ch.slicer_noise(time, p, n, drawn, gm, windows, 26.85)
    assert strong.node_f == pytest.approx(2.0e-15, rel=0.01)
    assert strong.sigma_v == pytest.approx(expected_sigma(2.0e-15, 2.0e-14), rel=0.01)
    hot = ch.slicer_noise(time, p, n, drawn, gm, windows, 126.85)
    assert hot.sigma_v == pytest.approx(strong.sigma_v * np.sqrt(400 / 300), rel=0.01)
    loud = ch.slicer_noise(time, p, n, drawn, gm, windows, 26.85, gamma=2.0)
    assert loud.sigma_v > strong.sigma_v * 1.3


@pytest.mark.parametrize("case", ["none", "short", "nan", "rising", "outside", "gamma", "no_gm"])
def test_slicer_noise_refuses_garbled_runs(case):
    time, p, n, drawn, gm, windows = integrating_slicer()
    temp, gamma = 25.0, 1.0
    if case == "none":
        windows = []
    elif case == "short":
        gm = gm[:-1]
    elif case == "nan":
        p = p.copy()
        p[10] = np.nan
    elif case == "rising":
        p, n = 1.4 - p, 1.4 - n
    elif case == "outside":
        windows = [windows[0], (windows[1][0], 1e-9)]
    elif case == "gamma":
        gamma = 0.0
    elif case == "no_gm":
        gm = -gm
    with pytest.raises(ch.CharacteriseError):
        ch.slicer_noise(time, p, n, drawn, gm, windows, temp, gamma)


def test_integration_windows_from_clock_and_latch():
    time = np.arange(0, 1e-9, 0.5e-12)
    clock = np.where((time % 250e-12) >= 100e-12, 0.55, 0.0)
    clock = np.where((time % 250e-12) >= 225e-12, 0.0, clock)
    out_p = np.full_like(time, 0.7)
    out_n = np.full_like(time, 0.7)
    for k in range(4):
        edge = 100e-12 + k * 250e-12
        falling = (time > edge + 40e-12) & (time < edge + 125e-12)
        (out_p if k % 2 else out_n)[falling] = 0.7 - 2e9 * (time[falling] - edge - 40e-12)
    windows = ch.integration_windows(time, clock, out_p, out_n, 0.275, 0.05)
    assert len(windows) == 4
    for k, (start, end) in enumerate(windows):
        assert start == pytest.approx(100e-12 + k * 250e-12, abs=0.6e-12)
        assert end - start == pytest.approx(65e-12, abs=1.1e-12)


def test_integration_windows_refuse_garbled_waves():
    time = np.arange(0, 1e-9, 0.5e-12)
    flat = np.zeros_like(time)
    with pytest.raises(ch.CharacteriseError):
        ch.integration_windows(time, flat, flat[:-1], flat, 0.275, 0.05)
    with pytest.raises(ch.CharacteriseError):
        ch.integration_windows(time, flat, flat, flat, 0.275, 0.0)
    assert ch.integration_windows(time, flat, flat + 0.7, flat + 0.7, 0.275, 0.05) == []
