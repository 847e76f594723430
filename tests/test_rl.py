import numpy as np
import pytest

from rxbench import rl

FREQUENCY = np.geomspace(10e6, 20e9, 301)


def shunt_rc(resistance, capacitance, frequency=FREQUENCY):
    admittance = 1 / resistance + 2j * np.pi * frequency * capacitance
    return 1 / admittance


# impedance to return loss

def test_matched_load_has_no_reflection():
    assert rl.return_loss_db(np.array([100.0]))[0] > 200


@pytest.mark.parametrize("impedance", [50.0, 200.0])
def test_factor_of_two_gives_one_third(impedance):
    assert rl.return_loss_db(np.array([impedance]))[0] == pytest.approx(9.542, abs=0.002)


def test_reference_is_honoured():
    assert rl.return_loss_db(np.array([50.0]), reference=50.0)[0] > 200
    assert rl.return_loss_db(np.array([100.0]), reference=50.0)[0] == pytest.approx(9.542, abs=0.002)


def test_port_voltage_gives_impedance():
    # 100 ohm source, 1 V open circuit: 50 ohm leaves a third of a volt
    assert rl.differential_impedance(np.array([1 / 3]))[0] == pytest.approx(50.0)
    assert rl.differential_impedance(np.array([2 / 3]))[0] == pytest.approx(200.0)
    assert rl.differential_impedance(np.array([0.5]))[0] == pytest.approx(100.0)


# worst over the band

def test_shunt_capacitor_is_worst_at_the_top():
    # 100 ohm with 115 fF differential: |gamma| = wRC / sqrt(4 + (wRC)^2) at 8 GHz
    loss = rl.return_loss_db(shunt_rc(100.0, 115e-15))
    worst, frequency = rl.worst_over_band(FREQUENCY, loss, 50e6, 8e9)
    x = 2 * np.pi * 8e9 * 100 * 115e-15
    assert frequency == 8e9
    assert worst == pytest.approx(-20 * np.log10(x / np.sqrt(4 + x**2)), abs=0.05)


def test_series_capacitor_is_worst_at_the_bottom():
    # 100 ohm behind 100 pF: the reactance falls with frequency
    impedance = 100.0 + 1 / (2j * np.pi * FREQUENCY * 100e-12)
    loss = rl.return_loss_db(impedance)
    worst, frequency = rl.worst_over_band(FREQUENCY, loss, 50e6, 8e9)
    x = 1 / (2 * np.pi * 50e6 * 100e-12 * 100)
    assert frequency == 50e6
    assert worst == pytest.approx(-20 * np.log10(x / np.sqrt(4 + x**2)), abs=0.05)


def test_dip_inside_the_band_in_both_orders():
    loss = np.full(FREQUENCY.size, 20.0)
    inside = int(np.searchsorted(FREQUENCY, 3e9))
    loss[inside] = 7.0
    worst, frequency = rl.worst_over_band(FREQUENCY, loss, 50e6, 8e9)
    assert (worst, frequency) == (7.0, FREQUENCY[inside])
    loss[inside - 20] = 6.0
    worst, frequency = rl.worst_over_band(FREQUENCY, loss, 50e6, 8e9)
    assert (worst, frequency) == (6.0, FREQUENCY[inside - 20])


def test_dip_outside_the_band_is_ignored():
    loss = np.full(FREQUENCY.size, 20.0)
    loss[-1] = 3.0
    loss[0] = 4.0
    assert rl.worst_over_band(FREQUENCY, loss, 50e6, 8e9)[0] == pytest.approx(20.0)


# garbled input

@pytest.mark.parametrize("frequency, loss", [
    ([], []),
    ([1e9], [10.0]),
    ([1e9, 2e9, 3e9], [10.0, 11.0]),
    ([1e9, 3e9, 2e9], [10.0, 11.0, 12.0]),
    ([1e9, 2e9, 3e9], [10.0, np.nan, 12.0]),
])
def test_garbled_sweep_is_refused(frequency, loss):
    with pytest.raises(ValueError):
        rl.worst_over_band(frequency, loss, 1e9, 3e9)


def test_band_beyond_the_sweep_is_refused():
    loss = np.full(FREQUENCY.size, 20.0)
    with pytest.raises(ValueError):
        rl.worst_over_band(FREQUENCY, loss, 50e6, 40e9)


@pytest.mark.parametrize("values", [np.array([]), np.array([np.nan + 0j])])
def test_missing_impedance_is_refused(values):
    with pytest.raises(ValueError):
        rl.return_loss_db(values)
    with pytest.raises(ValueError):
        rl.differential_impedance(values)


# CTLE gain figures

def test_gain_figures_of_a_zero_and_two_poles():
    # zero at 2 GHz, poles at 8 and 40 GHz, DC gain 0.8
    s = 2j * np.pi * FREQUENCY
    transfer = 0.8 * (1 + s / (2 * np.pi * 2e9)) / ((1 + s / (2 * np.pi * 8e9)) * (1 + s / (2 * np.pi * 40e9)))
    figures = rl.gain_figures(FREQUENCY, transfer)
    at_nyquist = 20 * np.log10(np.abs(0.8 * (1 + 4j) / ((1 + 1j) * (1 + 0.2j))))
    assert figures["dc_db"] == pytest.approx(20 * np.log10(0.8), abs=0.01)
    assert figures["nyquist_db"] == pytest.approx(at_nyquist, abs=0.02)
    assert figures["peaking_db"] == pytest.approx(at_nyquist - 20 * np.log10(0.8), abs=0.02)
    assert figures["peak_db"] > figures["nyquist_db"]
    assert 8 < figures["peak_ghz"] < 40


def test_gain_figures_refuse_a_dead_output():
    with pytest.raises(ValueError):
        rl.gain_figures(FREQUENCY, np.zeros(FREQUENCY.size, dtype=complex))


# tail headroom

TAILS = ["stage1p", "stage1n"]


def test_tail_margin_is_vds_less_vdsat():
    log = "tail stage1p 0.167 0.107\nnoise\ntail stage1n 0.140 0.127\n"
    margins = rl.tail_margins(log, TAILS)
    assert margins["stage1p"] == pytest.approx(60.0)
    assert margins["stage1n"] == pytest.approx(13.0)


def test_tail_in_triode_is_negative():
    margins = rl.tail_margins("tail stage1p 0.080 0.110\ntail stage1n 0.2 0.1\n", TAILS)
    assert margins["stage1p"] == pytest.approx(-30.0)


@pytest.mark.parametrize("log", [
    "tail stage1p 0.167 0.107\n",
    "",
    "tail stage1p 0.167 0.107\ntail stage1n 0.140\n",
    "tail stage1p 0.167 0.107\ntail stage1n 0.140 nan\n",
    "tail stage1p 0.167 0.107\ntail stage1n 0.140 x\n",
    "tail stage1p 0.167 0.107\ntail stage1n 0.140 0\n",
    "tail stage1p 0.167 0.107\ntail stage1p 0.167 0.107\ntail stage1n 0.14 0.1\n",
])
def test_missing_or_garbled_tail_is_refused(log):
    with pytest.raises(ValueError):
        rl.tail_margins(log, TAILS)


def test_peak_pins_of_the_reset_code_and_short_reach():
    assert rl.peak_pins(4, False, 0.7) == {"peak0": 0.0, "peak1": 0.0, "peak2": 0.7, "lowbias": 0.0}
    assert rl.peak_pins(3, True, 0.7) == {"peak0": 0.7, "peak1": 0.7, "peak2": 0.0, "lowbias": 0.7}
    assert rl.run_label(3, True) == "low_c3" and rl.run_label(7, False) == "c7"


def test_peak_pins_outside_the_code_range_fail():
    with pytest.raises(ValueError):
        rl.peak_pins(8, False, 0.7)


@pytest.mark.parametrize("results, worst", [
    ({"c0": (9.0, 8e9), "c7": (11.0, 8e9)}, "c0"),
    ({"c0": (11.0, 8e9), "c7": (9.0, 8e9)}, "c7"),
])
def test_worst_run_in_both_orders(results, worst):
    assert rl.worst_run(results) == worst


def test_worst_run_of_nothing_or_a_non_number_fails():
    with pytest.raises(ValueError):
        rl.worst_run({})
    with pytest.raises(ValueError):
        rl.worst_run({"c0": (float("nan"), 8e9)})


# trim short's leak

def test_short_leak_of_a_flat_one_percent():
    response = 1 / (1 + 1j * FREQUENCY / 5e9)
    ratio, _ = rl.short_leak(FREQUENCY, response, 0.01 * response, *rl.LEAK_BAND)
    assert ratio == pytest.approx(0.01, rel=1e-6)


def test_short_leak_of_a_capacitive_path_is_largest_at_the_top():
    response = np.ones_like(FREQUENCY, dtype=complex)
    closed = 1j * FREQUENCY / 800e9
    ratio, where = rl.short_leak(FREQUENCY, response, closed, *rl.LEAK_BAND)
    assert where == pytest.approx(8e9)
    assert ratio == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("peak", [200e6, 3e9])
def test_short_leak_bump_inside_the_band_in_both_orders(peak):
    other = 3e9 if peak == 200e6 else 200e6
    closed = 0.002 + 0.05 * np.exp(-np.log(FREQUENCY / peak) ** 2 / 0.01) \
        + 0.02 * np.exp(-np.log(FREQUENCY / other) ** 2 / 0.01)
    ratio, where = rl.short_leak(FREQUENCY, np.ones_like(FREQUENCY), closed, *rl.LEAK_BAND)
    assert where == pytest.approx(peak, rel=0.03)
    assert ratio == pytest.approx(0.052, rel=0.01)


def test_short_leak_is_not_the_inverse_ratio():
    ratio, _ = rl.short_leak(FREQUENCY, 2 * np.ones_like(FREQUENCY), np.ones_like(FREQUENCY), *rl.LEAK_BAND)
    assert ratio == pytest.approx(0.5)


@pytest.mark.parametrize("closed", [np.full(300, 0.01), np.full(301, np.nan)])
def test_short_leak_garbled_sweep_is_refused(closed):
    with pytest.raises(ValueError):
        rl.short_leak(FREQUENCY, np.ones_like(FREQUENCY), closed, *rl.LEAK_BAND)


def test_short_leak_dead_open_response_or_band_outside_is_refused():
    with pytest.raises(ValueError):
        rl.short_leak(FREQUENCY, np.zeros_like(FREQUENCY), np.ones_like(FREQUENCY), *rl.LEAK_BAND)
    with pytest.raises(ValueError):
        rl.short_leak(FREQUENCY, np.ones_like(FREQUENCY), np.ones_like(FREQUENCY), 1e6, 8e9)
