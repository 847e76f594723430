"""Return loss and CTLE gain figures from AC sweeps."""

import numpy as np


def _sweep(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("a sweep needs at least two frequencies")
    if values.shape != frequency.shape:
        raise ValueError(f"{values.size} values for {frequency.size} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise ValueError("sweep holds non-numbers")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    return frequency, values


def differential_impedance(port_voltage, source_voltage=1.0, reference=100.0):
    """Impedance behind a port whose source has the reference impedance."""
    port_voltage = np.asarray(port_voltage, dtype=complex)
    if port_voltage.size == 0 or not np.all(np.isfinite(port_voltage)):
        raise ValueError("no port voltage")
    return reference * port_voltage / (source_voltage - port_voltage)


def return_loss_db(impedance, reference=100.0):
    """-20 log10 |gamma|, infinite for an exact match."""
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.size == 0 or not np.all(np.isfinite(impedance)):
        raise ValueError("no impedance")
    gamma = np.abs((impedance - reference) / (impedance + reference))
    with np.errstate(divide="ignore"):
        return -20.0 * np.log10(gamma)


def value_at(frequency, values, target):
    """Linear interpolation in log frequency, only inside the sweep."""
    frequency, values = _sweep(frequency, values)
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target:g} Hz lies outside the sweep")
    return np.interp(np.log(target), np.log(frequency), values)


def worst_over_band(frequency, return_loss, low, high):
    """Least return loss from low to high, band edges interpolated.

    Returns the figure in dB and the frequency where it falls.
    """
    frequency, return_loss = _sweep(frequency, np.asarray(return_loss, dtype=float))
    # an exact match counts as 1000 dB so that the edges can be interpolated
    finite = np.where(np.isinf(return_loss), 1e3, return_loss)
    return min(_band_points(frequency, finite, low, high), key=lambda item: item[0])


def _band_points(frequency, values, low, high):
    """(value, frequency) at both band edges, interpolated, and at every sweep point between them."""
    if not low < high:
        raise ValueError("empty band")
    inside = (frequency > low) & (frequency < high)
    points = [(value_at(frequency, values, low), low), (value_at(frequency, values, high), high)]
    return points + list(zip(values[inside], frequency[inside]))


def gain_figures(frequency, transfer, nyquist=8e9):
    """DC gain, peak and Nyquist gain of a transfer function, in dB and GHz."""
    frequency, transfer = _sweep(frequency, np.asarray(transfer, dtype=complex))
    magnitude = np.abs(transfer)
    if np.any(magnitude == 0):
        raise ValueError("transfer function has a zero point")
    gain_db = 20.0 * np.log10(magnitude)
    peak = int(np.argmax(gain_db))
    dc_db = gain_db[0]
    nyquist_db = value_at(frequency, gain_db, nyquist)
    return {
        "dc_db": dc_db,
        "peak_db": gain_db[peak],
        "peak_ghz": frequency[peak] / 1e9,
        "nyquist_db": nyquist_db,
        "peaking_db": nyquist_db - dc_db,
    }


# band over which the trim short's leak is read
LEAK_BAND = (50e6, 8e9)


def short_leak(frequency, open_response, closed_response, low, high):
    """Largest ratio of the response with the trim short closed to the response with it open, low to high.

    Returns the ratio and the frequency where it falls. Both responses are
    from the same source to the same output, so the ratio is the share of the
    far end's signal that the closed short leaves.
    """
    frequency, open_response = _sweep(frequency, np.asarray(open_response, dtype=complex))
    _, closed_response = _sweep(frequency, np.asarray(closed_response, dtype=complex))
    if np.any(np.abs(open_response) == 0):
        raise ValueError("the open response has a zero point")
    ratio = np.abs(closed_response) / np.abs(open_response)
    return max(_band_points(frequency, ratio, low, high), key=lambda item: item[0])


def tail_margins(log, names):
    """Headroom of each tail over saturation, V_DS minus V_DSAT in mV.

    The deck prints one line `tail NAME VDS VDSAT` (volts) for every tail.
    """
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "tail":
            continue
        if len(fields) != 4:
            raise ValueError(f"garbled tail line {line!r}")
        try:
            vds, vdsat = float(fields[2]), float(fields[3])
        except ValueError as exc:
            raise ValueError(f"garbled tail line {line!r}") from exc
        if not (np.isfinite(vds) and np.isfinite(vdsat)) or vdsat <= 0:
            raise ValueError(f"tail line out of range {line!r}")
        if fields[1] in found:
            raise ValueError(f"tail {fields[1]} printed twice")
        found[fields[1]] = (vds - vdsat) * 1e3
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no operating point for tail {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_label(code, low_bias):
    """Name of one peaking code and bias mode in decks and figures, c4 or low_c0."""
    return f"{'low_' if low_bias else ''}c{code}"


def peak_pins(code, low_bias, vdd):
    """Levels of the CTLE's peak0 to peak2 and lowbias pins."""
    if not 0 <= code <= 7:
        raise ValueError(f"peaking code {code} outside 0 to 7")
    levels = {f"peak{bit}": ((code >> bit) & 1) * vdd for bit in range(3)}
    levels["lowbias"] = vdd if low_bias else 0.0
    return levels


def worst_run(results):
    """The run whose figure, the first of its tuple, is least."""
    if not results:
        raise ValueError("no runs")
    for name, result in results.items():
        if not np.isfinite(result[0]):
            raise ValueError(f"run {name} has no figure")
    return min(results, key=lambda name: results[name][0])
