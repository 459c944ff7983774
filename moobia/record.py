# ------------------------------------------------------------------------------
# record.py: R-wave gain error and excursion of an output record
# ------------------------------------------------------------------------------
"""R-wave gain error and output excursion of an amplifier record from an ngspice
wrdata file, given the beat times of its ECG input."""

import numpy as np

from moobia import thd

PEAK_HALF_WIDTH_S  = 15e-3
BASELINE_END_S     = 60e-3
BASELINE_SPAN_S    = 20e-3
SAMPLES_PER_WINDOW = 3


class RecordError(ValueError):
    """A record that cannot be measured."""


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_wrdata(path, column="v(out)"):
    """Time points and one column of a wrdata file."""
    header, data = thd.read_wrdata(path)
    if header[0].lower() != "time":
        raise thd.WrdataError(f"{path}: first column is {header[0]!r}, not time")
    times = data[:, 0]
    if np.any(np.diff(times) < 0):
        raise thd.WrdataError(f"{path}: time points do not increase")
    return times, thd.column(path, header, data, column)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def window_mean(times, signal, start, stop):
    """Time-weighted mean of signal from start to stop."""
    inside = (times > start) & (times < stop)
    points = np.concatenate([[start], times[inside], [stop]])
    values = np.concatenate([[np.interp(start, times, signal)], signal[inside], [np.interp(stop, times, signal)]])
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))


def r_amplitudes(times, signal, beats, skip_s):
    """R-wave amplitude of every beat from skip_s on whose windows lie inside
    the record: the peak within 15 ms of the beat over the mean of the 20 ms
    that end 60 ms before it."""
    times = np.asarray(times, dtype=float)
    signal = np.asarray(signal, dtype=float)
    beats = np.asarray(beats, dtype=float)
    if times.ndim != 1 or times.size < 2 or signal.shape != times.shape:
        raise RecordError(f"{times.size} time points and {signal.size} values")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(signal)) or np.any(np.diff(times) < 0):
        raise RecordError("time points and values must be finite, times increasing")

    amplitudes = []
    for beat in beats:
        start = beat - BASELINE_END_S - BASELINE_SPAN_S
        stop = beat + PEAK_HALF_WIDTH_S
        if beat < skip_s or start < times[0] or stop > times[-1]:
            continue

        # Peak and PR baseline
        near = (times >= beat - PEAK_HALF_WIDTH_S) & (times <= stop)
        before = (times >= start) & (times <= beat - BASELINE_END_S)
        if min(np.count_nonzero(near), np.count_nonzero(before)) < SAMPLES_PER_WINDOW:
            raise RecordError(f"beat at {beat:.6g} s: time steps too coarse for its windows")
        baseline = window_mean(times, signal, start, beat - BASELINE_END_S)
        amplitudes.append(float(np.max(signal[near])) - baseline)
    return np.array(amplitudes)


def figures(times, out, rest, beats, input_r_volts, gain=100.0, skip_s=2.0, linear_peak_volts=None):
    """Excursion, worst R-wave gain error and headroom of an output record.

    input_r_volts is the R amplitude of the input, one value for all beats or
    one per beat that r_amplitudes measures on this record."""
    times = np.asarray(times, dtype=float)
    out = np.asarray(out, dtype=float)
    rest = np.broadcast_to(np.asarray(rest, dtype=float), out.shape)
    if not gain > 0:
        raise RecordError(f"gain {gain}: must be positive")
    if not np.all(np.isfinite(rest)):
        raise RecordError("rest level must be finite")

    output_r = r_amplitudes(times, out, beats, skip_s)
    if output_r.size == 0:
        raise RecordError(f"no beat from {skip_s:g} s on lies inside the record")
    input_r = np.asarray(input_r_volts, dtype=float).ravel()
    if input_r.size not in (1, output_r.size):
        raise RecordError(f"{input_r.size} input R amplitudes for {output_r.size} measured beats")
    reference = gain * np.broadcast_to(input_r, output_r.shape)
    if not np.all(np.isfinite(reference)) or np.any(reference <= 0):
        raise RecordError("input R amplitudes must be positive")

    errors = 100 * (output_r / reference - 1)
    excursion_mv = 1e3 * float(np.max(np.abs(out - rest)))
    result = {
        "excursion_mv":   excursion_mv,
        "r_error_pct":    float(errors[np.argmax(np.abs(errors))]),
        "beats_measured": int(output_r.size),
    }
    if linear_peak_volts is not None:
        result["headroom_mv"] = 1e3 * linear_peak_volts - excursion_mv
    return result
