import numpy as np
import pytest

from rxbench import ringstep

PERIOD = 250e-12


def stepped_edges(lead_ui, new_period=PERIOD * (1 - 150e-6), t_step=1.03e-9, count=16, settle=None):
    """Rising edges of a ring whose frequency steps at t_step and whose phase jumps by lead_ui."""
    edges = [index * PERIOD for index in range(5)]
    phase_at_step = t_step / PERIOD
    index = 5
    while len(edges) < count:
        ideal = t_step + (index - phase_at_step) * new_period
        lead = lead_ui / ringstep.UI_PER_CYCLE * new_period
        if settle is not None:
            lead *= 1 - np.exp(-(ideal - t_step) / settle)
        edges.append(ideal - lead)
        index += 1
    return np.array(edges)


def test_mean_period_known():
    rising = np.arange(4) * PERIOD
    falling = rising + 0.45 * PERIOD
    assert ringstep.mean_period(rising, falling) == pytest.approx(PERIOD, rel=1e-9)


def test_mean_period_half_factor_caught():
    # one list at twice the rate is not a steady clock
    rising = np.arange(4) * PERIOD
    falling = np.arange(7) * PERIOD / 2 + 0.1 * PERIOD
    with pytest.raises(ringstep.StepError):
        ringstep.mean_period(rising, falling)


def test_mean_period_too_short():
    with pytest.raises(ringstep.StepError):
        ringstep.mean_period([0.0, PERIOD], [])


def test_mean_period_garbled():
    with pytest.raises(ringstep.StepError):
        ringstep.mean_period([0.0, np.nan, PERIOD], [0.1e-12, PERIOD])
    with pytest.raises(ringstep.StepError):
        ringstep.mean_period([PERIOD, 0.0, 2 * PERIOD], [])


@pytest.mark.parametrize("lead", [0.02, -0.02, 0.005])
def test_jump_sign_and_size(lead):
    step = ringstep.phase_jump(stepped_edges(lead), 1.03e-9, 0.1e-9, 2e-9)
    assert step.jump_ui == pytest.approx(lead, abs=1e-6)
    assert step.after.period == pytest.approx(PERIOD * (1 - 150e-6), rel=1e-9)


def test_ideal_frequency_step_is_no_jump():
    step = ringstep.phase_jump(stepped_edges(0.0, new_period=PERIOD * 0.99), 1.03e-9, 0.1e-9, 2e-9)
    assert abs(step.jump_ui) < 1e-6
    assert step.settle_s == 0.0


def test_settling_time_follows_the_decay():
    fast = ringstep.phase_jump(stepped_edges(0.05, settle=0.1e-9, count=30), 1.03e-9, 1.2e-9, 2e-9)
    slow = ringstep.phase_jump(stepped_edges(0.05, settle=0.3e-9, count=30), 1.03e-9, 1.2e-9, 2e-9)
    assert 0.1e-9 < fast.settle_s < 0.4e-9
    assert 0.45e-9 < slow.settle_s < 1.0e-9
    assert fast.jump_ui == pytest.approx(0.05, rel=0.01)


def test_missing_edges_fail():
    with pytest.raises(ringstep.StepError):
        ringstep.phase_jump(stepped_edges(0.0)[:6], 1.03e-9, 0.1e-9, 2e-9)
    with pytest.raises(ringstep.StepError):
        ringstep.phase_jump([], 1.03e-9, 0.1e-9, 2e-9)


def merged(edges, duty=0.46):
    """ck0 edges with the ck4 edges between them, off the half period by a duty error."""
    edges = np.asarray(edges)
    halves = edges[:-1] + duty * np.diff(edges)
    return np.sort(np.concatenate([edges, halves]))


@pytest.mark.parametrize("lead", [0.03, -0.03])
def test_jump_from_two_clocks_ignores_duty(lead):
    edges = merged(stepped_edges(lead, count=20))
    step = ringstep.phase_jump(edges, 1.03e-9, 0.2e-9, 1.5e-9, edges_per_cycle=2)
    assert step.jump_ui == pytest.approx(lead, abs=2e-3)
    assert step.settle_s < 0.1e-9


def test_two_clock_fit_needs_four_edges():
    with pytest.raises(ringstep.StepError):
        ringstep.fit_line([0.0, 125e-12, 250e-12], phases=2)


def four_phases(edges, skews=(0.0, 0.26, 0.47, 0.74)):
    """ck0 edges with the ck2, ck4 and ck6 edges of each cycle at skewed fractions of it."""
    edges = np.asarray(edges)
    cycles = [edges[:-1] + fraction * np.diff(edges) for fraction in skews]
    return np.sort(np.concatenate(cycles + [edges[-1:]]))


@pytest.mark.parametrize("lead", [0.02, -0.02])
def test_jump_from_four_phases_ignores_skew(lead):
    edges = four_phases(stepped_edges(lead, count=20))
    step = ringstep.phase_jump(edges, 1.03e-9, 0.2e-9, 0.4e-9, edges_per_cycle=4)
    assert step.jump_ui == pytest.approx(lead, abs=1e-3)
    # only the edges of the cycle that holds the step lie between the two lines
    assert step.settle_s < PERIOD


def test_four_phase_fit_needs_six_edges_and_known_phases():
    with pytest.raises(ringstep.StepError):
        ringstep.fit_line(np.arange(5) * 62.5e-12, phases=4)
    with pytest.raises(ringstep.StepError):
        ringstep.fit_line(np.arange(8) * 62.5e-12, phases=3)


def test_eight_phases_recover_period_and_start():
    skews = np.array([0.0, 0.13, 0.25, 0.38, 0.5, 0.62, 0.76, 0.87])
    edges = np.concatenate([(cycle + skews) * PERIOD for cycle in range(3)])
    line = ringstep.fit_line(edges, phases=8)
    assert line.period == pytest.approx(PERIOD / 8, rel=1e-9)
    # the start is the mean of each phase's lag behind its share of the period
    assert line.start == pytest.approx((skews - np.arange(8) / 8).mean() * PERIOD, abs=1e-15)


def test_kt_over_c_known_triangle():
    # 4 GHz triangle between 0.4 and 0.7 V: slew 0.6 V / 250 ps, halves in antiphase
    time = np.linspace(0, 1e-9, 4001)
    phase = (time * 4e9) % 1.0
    wave_p = 0.4 + 0.3 * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)
    wave_n = 1.1 - wave_p
    current = 8 * 100e-15 * 0.3 * 4e9
    jitter = ringstep.kt_over_c_jitter(time, wave_p, wave_n, 4e9, current, 27.0)
    assert jitter.node_f == pytest.approx(100e-15, rel=1e-3)
    assert jitter.slew_v_per_s == pytest.approx(0.6 / 250e-12, rel=0.01)
    noise = np.sqrt(ringstep.BOLTZMANN * 300.15 / 100e-15)
    assert jitter.cycle_s == pytest.approx(2 * noise / (0.6 / 250e-12), rel=0.02)
    # twice the current into the same swing means twice the capacitance
    double = ringstep.kt_over_c_jitter(time, wave_p, wave_n, 4e9, 2 * current, 27.0)
    assert double.cycle_s == pytest.approx(jitter.cycle_s / np.sqrt(2), rel=1e-6)


def test_kt_over_c_garbled():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ringstep.StepError):
        ringstep.kt_over_c_jitter(time, np.zeros(11), np.zeros(11), 4e9, 1e-3, 25.0)
    with pytest.raises(ringstep.StepError):
        ringstep.kt_over_c_jitter(time, np.full(11, np.nan), np.zeros(11), 4e9, 1e-3, 25.0)


def test_tracked_jitter_scales_with_bandwidth():
    wide = ringstep.tracked_jitter(0.1e-12, 4e9, 8e6)
    narrow = ringstep.tracked_jitter(0.1e-12, 4e9, 2e6)
    assert narrow == pytest.approx(2 * wide)
    assert wide == pytest.approx(0.1e-12 * np.sqrt(4e9 / (4 * np.pi * 8e6)))


def test_mean_period_least_one():
    rising = np.arange(2) * PERIOD
    falling = rising[:1] + 0.45 * PERIOD
    assert ringstep.mean_period(rising, falling, least=1) == pytest.approx(PERIOD, rel=1e-9)
    with pytest.raises(ringstep.StepError):
        ringstep.mean_period(rising, falling)
    with pytest.raises(ringstep.StepError):
        ringstep.mean_period(rising, falling, least=0)


def test_kt_over_c_weighs_both_edges_alike():
    # rises in 60% of the period and falls in 40%, so the falling slew is 1.5 times the rising
    time = np.linspace(0, 0.9e-9, 3601)
    phase = (time * 4e9 + 0.3) % 1.0
    wave_p = 0.4 + 0.3 * np.where(phase < 0.6, phase / 0.6, (1 - phase) / 0.4)
    wave_n = 1.1 - wave_p
    jitter = ringstep.kt_over_c_jitter(time, wave_p, wave_n, 4e9, 1e-3, 27.0)
    rising, falling = 0.3 / (0.6 * 250e-12), 0.3 / (0.4 * 250e-12)
    assert jitter.slew_v_per_s == pytest.approx(0.5 * (rising + falling), rel=0.01)
