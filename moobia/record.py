# ------------------------------------------------------------------------------
# record.py: R-wave gain error and excursion of an output record
# ------------------------------------------------------------------------------
"""R-wave gain error and output excursion of an amplifier record from an ngspice
wrdata file, given the beat times of its ECG input."""

import argparse
import sys
from pathlib import Path

import numpy as np

from moobia import ecg, thd

PEAK_HALF_WIDTH_S  = 15e-3
BASELINE_END_S     = 60e-3
BASELINE_SPAN_S    = 20e-3
SAMPLES_PER_WINDOW = 3


class RecordError(ValueError):
    """A record or beats file that cannot be measured."""


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_columns(path, names):
    """Time points and the named columns of a wrdata file."""
    header, data = thd.read_wrdata(path)
    if header[0].lower() != "time":
        raise thd.WrdataError(f"{path}: first column is {header[0]!r}, not time")
    times = data[:, 0]
    if np.any(np.diff(times) < 0):
        raise thd.WrdataError(f"{path}: time points do not increase")
    return times, {name: thd.column(path, header, data, name) for name in names}


def read_wrdata(path, column):
    """Time points and one column of a wrdata file."""
    times, columns = read_columns(path, [column])
    return times, columns[column]


def read_beats(path):
    """Beat times from the '* beats:' line of a file written by moobia.ecg, or
    from a file holding only the times."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    marked = [(number, line.split(":", 1)[1]) for number, line in enumerate(lines, start=1)
              if line.lower().startswith("* beats:")]
    listed = marked or [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]

    beats = []
    for number, text in listed:
        try:
            beats += [float(word) for word in text.split()]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a beat time in {text.strip()[:80]!r}") from None
    if not beats:
        raise RecordError(f"{path}: no beat times")
    beats = np.array(beats)
    if not np.all(np.isfinite(beats)) or np.any(np.diff(beats) <= 0):
        raise RecordError(f"{path}: beat times must be finite and increasing")
    return beats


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


def number_or_column(text, columns):
    try:
        return float(text)
    except ValueError:
        return columns[text]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file of the record")
    parser.add_argument("--beats", required=True, help="file of beat times, such as the moobia.ecg include file")
    parser.add_argument("--out", default="v(out)", help="output column")
    parser.add_argument("--rest", required=True, help="resting output, V, or its column")
    parser.add_argument("--input", help="input ECG column, without the electrode offset")
    parser.add_argument("--r-volts", type=float, default=1e-3,
                        help="R wave of the synthetic input, used when there is no --input column")
    parser.add_argument("--gain", type=float, default=100.0)
    parser.add_argument("--skip", type=float, default=2.0, help="settling time left out, s")
    parser.add_argument("--linear-peak", type=float, help="largest linear output swing from rest, V")
    args = parser.parse_args(argv)
    try:
        beats = read_beats(args.beats)
        wanted = [args.out] + [name for name in (args.rest, args.input) if name and not thd.is_number(name)]
        times, columns = read_columns(args.file, wanted)

        # Input R amplitudes
        if args.input:
            source = columns[args.input]
        else:
            source = ecg.ecg(times, beats, args.r_volts)
        input_r = r_amplitudes(times, source, beats, args.skip)

        result = figures(times, columns[args.out], number_or_column(args.rest, columns), beats, input_r,
                         args.gain, args.skip, args.linear_peak)
    except (ValueError, OSError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
