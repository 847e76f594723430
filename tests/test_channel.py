import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxbench import channel, kit  # noqa: E402

spec = importlib.util.spec_from_file_location("channel_check", ROOT / "benches" / "channel_check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

CASES = ROOT / "tests" / "cases"
UI = channel.UI
EDGE = channel.EDGE
START = check.PULSE_START


def ramp_response(time, tau):
    """Unit-slope ramp from t = 0 through a single pole."""
    time = np.maximum(time, 0)
    return time - tau * (1 - np.exp(-time / tau))


def lowpass_pulse(time, tau, delay):
    """Trapezoid of the bench through a single pole and a delay, exactly."""
    shifted = time - delay
    wave = np.zeros_like(time)
    for corner, sign in ((START - EDGE / 2, 1), (START + EDGE / 2, -1),
                         (START + UI - EDGE / 2, -1), (START + UI + EDGE / 2, 1)):
        wave += sign * ramp_response(shifted - corner, tau)
    return wave / EDGE


@pytest.fixture(scope="module")
def lowpass():
    tau, delay = 1 / (2 * np.pi * 5e9), 0.7e-9
    frequency = np.arange(0, 100e9 + 1, 10e6)
    response = np.exp(-2j * np.pi * frequency * delay) / (1 + 2j * np.pi * frequency * tau)
    time = np.arange(0, 3e-9, 0.2e-12)
    return frequency, response, time, lowpass_pulse(time, tau, delay)


@pytest.fixture(scope="module")
def simulated():
    setup = kit.Setup("channel", [], corner_name="tt")
    frequency, response = check.run_ac(setup)
    time, wave = check.run_pulse(setup)
    return frequency, response, time, wave


# measurement on known signals

def test_known_lowpass_agrees(lowpass):
    frequency, response, time, wave = lowpass
    result = check.compare_pulse(time, wave, frequency, response)
    assert result["peak"] == pytest.approx(0.816, abs=0.005)
    assert result["error_max"] < 0.005
    assert result["error_rms"] < 0.001


def test_wrong_pulse_is_caught(lowpass):
    frequency, response, time, wave = lowpass
    for wrong in (2 * wave, -wave, np.interp(time - UI, time, wave)):
        result = check.compare_pulse(time, wrong, frequency, response)
        assert result["error_max"] > 0.3


def test_worst_error_in_either_order(lowpass):
    frequency, response, time, wave = lowpass
    early, late = np.argmin(np.abs(time - 0.5e-9)), np.argmin(np.abs(time - 2e-9))
    for first, second in ((0.02, 0.05), (0.05, 0.02)):
        bent = wave.copy()
        bent[early] += first * wave.max()
        bent[late] -= second * wave.max()
        result = check.compare_pulse(time, bent, frequency, response)
        assert result["error_max"] == pytest.approx(0.05 * wave.max() / bent.max(), rel=0.1)


def test_garbled_inputs_fail(lowpass):
    frequency, response, time, wave = lowpass
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(kit.BenchError):
        check.compare_pulse(time, broken, frequency, response)
    with pytest.raises(kit.BenchError):
        check.compare_pulse(time, wave, frequency[1:], response[1:])
    with pytest.raises(kit.BenchError):
        check.compare_pulse(time, wave, frequency ** 1.01, response)
    with pytest.raises(kit.BenchError):
        check.compare_pulse(time[:10], wave[:10], frequency, response)
    with pytest.raises(kit.BenchError):
        kit.read_wrdata(CASES / "no_such_file.txt", ["out"])
    with pytest.raises(kit.BenchError):
        kit.read_wrdata(CASES / "channel_garbled.txt", ["out"])


# channel leg in ngspice

def test_loss_at_8ghz(simulated):
    frequency, response, _, _ = simulated
    loss = -20 * np.log10(np.abs(2 * np.interp(8e9, frequency, response)))
    assert loss == pytest.approx(14.0, abs=0.5)


def test_netlist_matches_its_ladder(simulated):
    frequency, response, _, _ = simulated
    band = (frequency > 0) & (frequency <= 20e9)
    written = channel.leg_response(frequency[band])
    assert np.max(np.abs(2 * response[band] / written - 1)) < 1e-3


def test_ladder_follows_distributed_line():
    frequency = np.geomspace(10e6, 10e9, 200)
    ladder = channel.leg_response(frequency)
    line = channel.line_response(frequency)
    assert np.max(np.abs(20 * np.log10(np.abs(ladder / line)))) < 0.5


def test_pulse_matches_ac(simulated):
    frequency, response, time, wave = simulated
    result = check.compare_pulse(time, wave, frequency, response)
    assert result["error_max"] < check.MAX_TOLERANCE
    assert result["error_rms"] < check.RMS_TOLERANCE
    # 14 dB of loss leaves about 40 % of the matched 0.5 V
    assert 0.15 < result["peak"] < 0.25


# transmitter and far end

def source_corners(text, leg):
    line = next(row for row in text.splitlines() if row.startswith(f"Vtx{leg} "))
    values = [float(word) for word in line.split("PWL(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_transmitter_levels_and_edges():
    text = channel.transmitter([1, 0, 0, 1], start=0.5e-9, idle=0.2e-9)
    times, positive = source_corners(text, "p")
    _, negative = source_corners(text, "n")
    common = channel.COMMON_MODE
    assert positive[0] == negative[0] == common
    assert positive[-1] == negative[-1] == common
    assert np.allclose(positive + negative, 2 * common)
    assert set(np.round(positive, 6)) == {common, round(common + 0.3, 6), round(common - 0.3, 6)}
    assert times[1] == pytest.approx(0.3e-9)
    rising = np.argmax(positive > common)
    assert times[rising] - times[rising - 1] == pytest.approx(EDGE)
    assert (times[rising] + times[rising - 1]) / 2 == pytest.approx(0.5e-9)
    assert np.all(np.diff(times) > 0)


def test_transmitter_rejects_bad_input():
    with pytest.raises(ValueError):
        channel.transmitter([1, 2, 0])
    with pytest.raises(ValueError):
        channel.transmitter([1, 0], start=1e-9, idle=2e-9)
    with pytest.raises(ValueError):
        channel.transmitter([1, 0], ui=10e-12)


def test_far_end_names():
    text = channel.far_end([1, 0], outp="rxa", outn="rxb", prefix="ch")
    assert ".subckt channel_leg in out" in text
    assert "Xchlegp ch_chp rxa channel_leg" in text
    assert "Xchlegn ch_chn rxb channel_leg" in text
    assert "{200f*cap_scale}" in text and "{100n*cap_scale}" in text
    assert ".subckt" not in channel.far_end([1], with_subckt=False)


def test_far_end_swing_and_coupling_state():
    setup = kit.Setup("channel", [], corner_name="tt")
    bits = [1] * 12 + [0] * 12
    deck = (
        "far end into 50 ohm\n" + setup.includes()
        + channel.far_end(bits, start=0.3e-9)
        + "Rtermp padp 0 50\nRtermn padn 0 50\n"
        + "Rloadp tx_p 0 50\nRloadn tx_n 0 50\n"
        + channel.transmitter(bits, start=0.3e-9, outp="tx_p", outn="tx_n")
        + ".control\ntran 0.5p 3.5n 0 0.5p\n"
        + "let cap = v(fe_padp) - v(fe_chp)\nlet far = v(padp) - v(padn)\nlet near = v(tx_p) - v(tx_n)\n"
        + kit.wrdata_lines("far.txt", ["cap", "far", "near"])
        + ".endc\n.end\n"
    )
    setup.run("far", deck)
    data = kit.read_wrdata(setup.workdir / "far.txt", ["cap", "far", "near"])
    time = data["time"]

    # coupling capacitor starts at its DC state and stays there
    assert np.allclose(data["cap"], channel.COMMON_MODE, atol=2e-3)

    # idle until the first bit has crossed the channel
    assert np.max(np.abs(data["far"][time < 1.3e-9])) < 1e-3

    # 0.6 Vppd into a matched load, ones then zeros
    ones = data["near"][(time > 0.7e-9) & (time < 1.0e-9)]
    zeros = data["near"][(time > 1.45e-9) & (time < 1.75e-9)]
    assert np.mean(ones) == pytest.approx(0.3, abs=0.01)
    assert np.mean(zeros) == pytest.approx(-0.3, abs=0.01)
    assert np.max(data["far"]) > 0.15


# channel variants

# sha256 of channel_leg() before the variants were added
NOMINAL_LEG_SHA256 = "a5ec3da16ad63ff2c1293905b80d04b44cc73c7ad2a3a3549d81e7418b1739eb"


def test_nominal_leg_unchanged():
    import hashlib
    text = channel.channel_leg(14)
    assert text == channel.channel_leg()
    assert hashlib.sha256(text.encode()).hexdigest() == NOMINAL_LEG_SHA256
    assert channel.board(14) == channel.BOARD


@pytest.mark.parametrize("loss", channel.LOSSES)
def test_variant_loss(loss):
    assert channel.loss_db(loss=loss)[0] == pytest.approx(loss, abs=0.01)
    frequency = np.geomspace(10e6, 10e9, 200)
    ladder = channel.leg_response(frequency, loss)
    line = channel.line_response(frequency, loss)
    assert np.max(np.abs(20 * np.log10(np.abs(ladder / line)))) < 0.5


def test_variants_scale_the_board_only():
    short, long = channel.board(8), channel.board(24)
    assert short.delay < channel.BOARD.delay < long.delay
    for section in (short, long):
        ratio = section.delay / channel.BOARD.delay
        assert section.dc_ohms / channel.BOARD.dc_ohms == pytest.approx(ratio)
        assert section.skin_db / channel.BOARD.skin_db == pytest.approx(ratio)
        assert section.dielectric_db / channel.BOARD.dielectric_db == pytest.approx(ratio)
    assert channel.PACKAGE.delay == 80e-12


def test_variant_names():
    assert channel.channel_leg(8).startswith(".subckt channel_leg_8db in out")
    assert channel.channel_leg(8).rstrip().endswith(".ends channel_leg_8db")
    text = channel.far_end([1, 0], loss_db=20)
    assert "Xfelegp fe_chp padp channel_leg_20db" in text
    with pytest.raises(ValueError):
        channel.channel_leg(13)
    with pytest.raises(ValueError):
        channel.far_end([1], loss_db=30)


def test_longest_variant_pulse_matches_ac():
    setup = kit.Setup("channel_24db", [], corner_name="tt")
    frequency, response = check.run_ac(setup, 24)
    loss = -20 * np.log10(np.abs(2 * np.interp(8e9, frequency, response)))
    assert loss == pytest.approx(24.0, abs=0.05)
    time, wave = check.run_pulse(setup, loss=24)
    result = check.compare_pulse(time, wave, frequency, response)
    assert result["error_max"] < check.MAX_TOLERANCE
    assert result["error_rms"] < check.RMS_TOLERANCE
    assert 0.08 < result["peak"] < 0.15
