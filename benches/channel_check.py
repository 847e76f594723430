"""Each channel variant's leg between 50 ohm ends: S21 by AC, pulse response by transient."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import channel, kit  # noqa: E402

FREQUENCY_STEP = 10e6
FREQUENCY_STOP = 20e9
PULSE_START = 100e-12
STOP = 4e-9
TIME_STEP = 0.25e-12

# pulse response against the inverse FFT of S21, fractions of the pulse peak
MAX_TOLERANCE = 0.03
RMS_TOLERANCE = 0.01


def bench_deck(setup, analysis, loss=channel.NOMINAL_DB):
    return (
        f"channel leg of {loss} dB between 50 ohm ends\n"
        + setup.includes()
        + channel.channel_leg(loss)
        + f"Rsource src in 50\nXleg in out {channel.leg_name(loss)}\nRload out 0 50\n"
        + analysis
        + ".end\n"
    )


def pulse_source(ui, edge, start):
    corners = [
        (0, 0), (start - edge / 2, 0), (start + edge / 2, 1),
        (start + ui - edge / 2, 1), (start + ui + edge / 2, 0),
    ]
    return "Vin src 0 PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in corners) + ")\n"


def run_ac(setup, loss=channel.NOMINAL_DB):
    points = int(round(FREQUENCY_STOP / FREQUENCY_STEP)) + 1
    analysis = (
        "Vin src 0 dc 0 ac 1\n.control\n"
        f"ac lin {points} 0 {FREQUENCY_STOP:g}\n"
        "let re = real(v(out))\nlet im = imag(v(out))\n"
        + kit.wrdata_lines("ac.txt", ["re", "im"])
        + ".endc\n"
    )
    name = f"ac_{loss}db"
    setup.run(name, bench_deck(setup, analysis.replace("ac.txt", f"{name}.txt"), loss))
    data = kit.read_wrdata(setup.workdir / f"{name}.txt", ["re", "im"])
    return data["time"], data["re"] + 1j * data["im"]


def run_pulse(setup, ui=channel.UI, edge=channel.EDGE, loss=channel.NOMINAL_DB):
    analysis = (
        pulse_source(ui, edge, PULSE_START)
        + ".control\n"
        + f"tran {TIME_STEP:g} {STOP:g} 0 {TIME_STEP:g}\n"
        + kit.wrdata_lines(f"pulse_{loss}db.txt", ["v(out)"])
        + ".endc\n"
    )
    setup.run(f"pulse_{loss}db", bench_deck(setup, analysis, loss))
    data = kit.read_wrdata(setup.workdir / f"pulse_{loss}db.txt", ["out"])
    return data["time"], data["out"]


def expected_pulse(frequency, response, ui, edge, start, time):
    """Inverse FFT of S21 times the trapezoid's spectrum, sampled at time."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 16 or frequency.shape != response.shape:
        raise kit.BenchError("S21 needs matching frequency and response vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise kit.BenchError("S21 holds non-numbers")
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or step <= 0 or not np.allclose(np.diff(frequency), step, rtol=1e-6):
        raise kit.BenchError("S21 must be on a uniform grid from 0 Hz")

    spectrum = ui * np.sinc(frequency * ui) * np.sinc(frequency * edge)
    spectrum = spectrum * np.exp(-2j * np.pi * frequency * (start + ui / 2))
    length = 2 * int(np.ceil(1 / (step * 0.25e-12) / 2))
    padded = np.zeros(length // 2 + 1, dtype=complex)
    if len(frequency) > len(padded):
        raise kit.BenchError("S21 runs past the resolution of the comparison")
    padded[: len(frequency)] = response * spectrum
    wave = np.fft.irfft(padded, length) * length * step
    grid = np.arange(length) / (length * step)
    return np.interp(time, grid, wave)


def compare_pulse(time, wave, frequency, response, ui=channel.UI, edge=channel.EDGE, start=PULSE_START):
    """Peak of the transient and its error against the AC response."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or len(time) < 16 or time.shape != wave.shape:
        raise kit.BenchError("pulse needs matching time and voltage vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise kit.BenchError("pulse waveform is garbled")
    peak = np.max(np.abs(wave))
    if peak <= 0:
        raise kit.BenchError("pulse waveform is flat")

    # uniform grid, so the RMS does not favour the busy stretches
    grid = np.arange(time[0], time[-1], 0.5e-12)
    error = np.interp(grid, time, wave) - expected_pulse(frequency, response, ui, edge, start, grid)
    return {
        "peak": peak,
        "error_max": np.max(np.abs(error)) / peak,
        "error_rms": np.sqrt(np.mean(error ** 2)) / peak,
    }


def check_variant(setup, loss):
    frequency, response = run_ac(setup, loss)
    s21 = 2 * response
    measured = -20 * np.log10(np.abs(np.interp(channel.REFERENCE, frequency, s21)))

    # netlist against its own ladder, and the ladder against the distributed line
    band = (frequency > 0) & (frequency <= 10e9)
    written = channel.leg_response(frequency[band], loss)
    line = channel.line_response(frequency[band], loss)
    netlist_error = np.max(np.abs(20 * np.log10(np.abs(s21[band] / written))))
    line_error = np.max(np.abs(20 * np.log10(np.abs(written / line))))

    time, wave = run_pulse(setup, loss=loss)
    result = compare_pulse(time, wave, frequency, response)
    return {
        f"loss_8g_db_{loss}db": measured,
        f"netlist_error_db_{loss}db": netlist_error,
        f"line_error_db_{loss}db": line_error,
        f"pulse_peak_mv_{loss}db": result["peak"] * 1e3,
        f"pulse_error_max_pct_{loss}db": result["error_max"] * 100,
        f"pulse_error_rms_pct_{loss}db": result["error_rms"] * 100,
    }, result


def main():
    setup = kit.Setup("channel", [], corner_name="tt")
    figures, failed = {}, []
    for loss in channel.LOSSES:
        found, result = check_variant(setup, loss)
        figures.update(found)
        if result["error_max"] > MAX_TOLERANCE or result["error_rms"] > RMS_TOLERANCE:
            failed.append(f"{loss} dB")
    kit.figures(**figures, cpu_s=setup.cpu_s)
    if failed:
        raise kit.BenchError(f"transient pulse response disagrees with the AC response at {', '.join(failed)}")
    return figures


if __name__ == "__main__":
    main()
