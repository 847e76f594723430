import numpy as np
import pytest

from rxbench import channel, peaking

UI = channel.UI
EDGE = channel.EDGE
STEP = 1e-12
COUNT = 3600


def ramp_response(time, tau):
    time = np.maximum(time, 0)
    return time - tau * (1 - np.exp(-time / tau))


def lowpass_pulse(time, tau, delay, height):
    """The transmitter's trapezoid from t = 0 through a single pole and a delay, exactly."""
    shifted = time - delay
    wave = np.zeros_like(time)
    for corner, sign in ((-EDGE / 2, 1), (EDGE / 2, -1), (UI - EDGE / 2, -1), (UI + EDGE / 2, 1)):
        wave += sign * ramp_response(shifted - corner, tau)
    return height * wave / EDGE


def lowpass(tau, delay, height, step=25e6, stop=60e9):
    frequency = np.arange(0, stop + 1, step)
    return frequency, height * np.exp(-2j * np.pi * frequency * delay) / (1 + 2j * np.pi * frequency * tau)


@pytest.fixture(scope="module")
def first_order():
    tau, delay, height = 1 / (2 * np.pi * 5e9), 1.1e-9, 0.6
    time = np.arange(COUNT) * STEP
    return lowpass(tau, delay, height), lowpass_pulse(time, tau, delay, height)


def test_first_order_pulse(first_order):
    (frequency, response), exact = first_order
    pulse = peaking.bit_pulse(frequency, response, UI, EDGE, STEP, COUNT)
    assert np.max(np.abs(pulse - exact)) < 0.003 * exact.max()
    # peak near the delay plus one UI, about 0.8 of the height at 5 GHz
    assert exact.max() == pytest.approx(0.6 * 0.816, abs=0.005)
    assert np.argmax(pulse) * STEP == pytest.approx(1.1e-9 + UI, abs=15e-12)


def test_wrong_pulse_is_far_off(first_order):
    (frequency, response), exact = first_order
    pulse = peaking.bit_pulse(frequency, response, UI, EDGE, STEP, COUNT)
    assert peaking.fit_pct(pulse, exact) < 0.3
    assert peaking.fit_pct(2 * pulse, exact) > 90
    assert peaking.fit_pct(-pulse, exact) > 190
    assert peaking.fit_pct(np.roll(pulse, 62), exact) > 30
    slow = peaking.bit_pulse(frequency, response / (1 + 2j * np.pi * frequency * 30e-12), UI, EDGE, STEP, COUNT)
    assert peaking.fit_pct(slow, exact) > 10


def test_fit_in_either_order(first_order):
    _, exact = first_order
    early, late = 1100, 2000
    for first, second in ((0.02, 0.05), (0.05, 0.02)):
        bent = exact.copy()
        bent[early] += first * exact.max()
        bent[late] -= second * exact.max()
        assert peaking.fit_pct(bent, exact) == pytest.approx(5.0, rel=1e-6)


def test_code_pulses_add_the_residual(first_order):
    (frequency, response), exact = first_order
    responses = {code: (frequency, response * (1 + 0.1 * code)) for code in range(8)}
    residual = np.full(COUNT, 0.01)
    pulses = peaking.code_pulses(responses, residual, UI, EDGE, STEP)
    assert pulses.shape == (8 * COUNT,)
    base = peaking.bit_pulse(frequency, response, UI, EDGE, STEP, COUNT)
    for code in (0, 3, 7):
        block = pulses[code * COUNT:(code + 1) * COUNT]
        assert np.allclose(block, base * (1 + 0.1 * code) + 0.01, atol=1e-9)


def test_residual_makes_the_reference_exact(first_order):
    (frequency, response), exact = first_order
    responses = {code: (frequency, response) for code in range(8)}
    residual = exact - peaking.bit_pulse(frequency, response, UI, EDGE, STEP, COUNT)
    pulses = peaking.code_pulses(responses, residual, UI, EDGE, STEP)
    assert np.allclose(pulses[4 * COUNT:5 * COUNT], exact, atol=1e-12)


def test_best_code_in_either_order():
    rising = {code: 100 + 10 * code - (code == 7) * 40 for code in range(8)}
    assert peaking.best_code(rising) == 6
    falling = {code: 200 - 10 * code for code in range(8)}
    assert peaking.best_code(falling) == 0
    middle = {code: -abs(code - 3) for code in range(8)}
    assert peaking.best_code(middle) == 3
    assert peaking.best_code({code: 5.0 for code in range(8)}) == 0


def test_garbled_inputs_fail(first_order):
    (frequency, response), exact = first_order
    with pytest.raises(peaking.PeakingError):
        peaking.bit_pulse(frequency[1:], response[1:], UI, EDGE, STEP, COUNT)
    broken = response.copy()
    broken[10] = np.nan
    with pytest.raises(peaking.PeakingError):
        peaking.bit_pulse(frequency, broken, UI, EDGE, STEP, COUNT)
    with pytest.raises(peaking.PeakingError):
        peaking.bit_pulse(frequency[:10], response[:10], UI, EDGE, STEP, COUNT)
    # a coarse grid would fold the pulse onto itself
    coarse, coarse_response = lowpass(1e-11, 1e-9, 0.6, step=500e6)
    with pytest.raises(peaking.PeakingError):
        peaking.bit_pulse(coarse, coarse_response, UI, EDGE, STEP, COUNT)
    with pytest.raises(peaking.PeakingError):
        peaking.code_pulses({code: (frequency, response) for code in range(7)}, exact, UI, EDGE, STEP)
    with pytest.raises(peaking.PeakingError):
        peaking.fit_pct(exact[:-1], exact)
    with pytest.raises(peaking.PeakingError):
        peaking.fit_pct(exact, -exact)
    with pytest.raises(peaking.PeakingError):
        peaking.best_code({code: 1.0 for code in range(1, 8)})
    with pytest.raises(peaking.PeakingError):
        peaking.best_code({code: float("nan") if code == 2 else 1.0 for code in range(8)})


def test_other_channel_takes_the_reference_codes_ratio(first_order):
    (frequency, response), _ = first_order
    longer = np.exp(-2j * np.pi * frequency * 0.3e-9) / (1 + 2j * np.pi * frequency * 10e-12)
    codes = {code: (frequency, response * (1 + 0.1 * code) * (1 + 2j * np.pi * frequency * code * 1e-12))
             for code in range(8)}
    other = (frequency, codes[4][1] * longer)
    found = peaking.through_channel(codes, 4, other)
    for code in (0, 4, 7):
        assert np.allclose(found[code][1][1:], codes[code][1][1:] * longer[1:])
    # the pulse through the other channel is the code's pulse delayed 0.3 ns and slowed
    direct = peaking.bit_pulse(frequency, codes[7][1] * longer, UI, EDGE, STEP, COUNT)
    scaled = peaking.bit_pulse(*found[7], UI, EDGE, STEP, COUNT)
    assert np.max(np.abs(direct - scaled)) < 1e-6 * direct.max()
    with pytest.raises(peaking.PeakingError):
        peaking.through_channel(codes, 9, other)
    with pytest.raises(peaking.PeakingError):
        peaking.through_channel(codes, 4, (frequency[:-1], other[1][:-1]))


def test_pad_spread_in_either_order(first_order):
    (frequency, response), _ = first_order
    for low, high in ((0.99, 1.03), (1.03, 0.99)):
        pads = {code: (frequency, response) for code in range(8)}
        pads[1] = (frequency, response * low)
        pads[6] = (frequency, response * high)
        assert peaking.pad_spread(pads, 4, 20e9) == pytest.approx(0.03)
    pads[2] = (frequency, np.where(frequency > 25e9, 2 * response, response))
    assert peaking.pad_spread(pads, 4, 20e9) == pytest.approx(0.03)
    assert peaking.pad_spread(pads, 4, 30e9) == pytest.approx(1.0)
    with pytest.raises(peaking.PeakingError):
        peaking.pad_spread(pads, 8, 20e9)
