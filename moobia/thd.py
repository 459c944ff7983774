# ------------------------------------------------------------------------------
# thd.py: harmonic distortion of a transient waveform
# ------------------------------------------------------------------------------
"""Total harmonic distortion (harmonics 2 to 9) of the last whole periods of an
ngspice wrdata waveform, by a least-squares fit of the harmonics."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

HARMONICS                = 9
SAMPLES_PER_TOP_HARMONIC = 4


class WrdataError(ValueError):
    """A wrdata file that cannot be read."""


class ThdError(ValueError):
    """A waveform that cannot be measured."""


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path, name_starts=None):
    """Column names and a 2-D array of a wrdata file written with
    wr_singlescale and wr_vecnames.

    ngspice writes some vector names with spaces in them (the r3_cmc noise
    sources, for example), so the header has more words than there are
    columns. With name_starts, a word that starts none of the given prefixes
    is joined to the name before it."""
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise WrdataError(f"{path}: empty file")

    # header
    header_number, header = numbered[0]
    names = []
    for word in header.split():
        if names and name_starts and not word.lower().startswith(tuple(name_starts)):
            names[-1] += " " + word
        else:
            names.append(word)
    if is_number(names[0]):
        raise WrdataError(f"{path}:{header_number}: no header of vector names (set wr_vecnames)")

    # rows
    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WrdataError(f"{path}:{number}: not a number in {line.strip()[:80]!r}") from None
        if len(values) != len(names):
            raise WrdataError(f"{path}:{number}: {len(values)} values, the header names {len(names)} columns")
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}:{number}: value not finite in {line.strip()[:80]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise WrdataError(f"{path}: {len(rows)} data rows, at least 2 needed")
    return names, np.array(rows)


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def column(path, names, data, name):
    lowered = [entry.lower() for entry in names]
    if name.lower() not in lowered:
        raise WrdataError(f"{path}: no column {name!r} (columns: {' '.join(names[:8])})")
    return data[:, lowered.index(name.lower())]


# ------------------------------------------------------------------------------
# Harmonic fit
# ------------------------------------------------------------------------------

def last_periods(times, values, f0, periods):
    """The samples of the last whole periods of f0."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if f0 <= 0 or periods < 1:
        raise ThdError(f"f0 {f0} Hz and {periods} periods: both must be positive")
    if np.any(np.diff(times) < 0):
        raise ThdError("time points do not increase")
    span = times[-1] - times[0]
    window = periods / f0
    if span < window * (1 - 1e-9):
        raise ThdError(f"waveform covers {span * f0:.3f} periods of {f0:g} Hz, {periods} needed")
    start = times[-1] - window
    keep = times >= start - window * 1e-9
    return times[keep], values[keep]


def harmonic_coefficients(times, values, f0, harmonics=HARMONICS):
    """Phasors of harmonics 1 to harmonics over a whole number of periods,
    each the complex P with b sin + c cos = Re(P exp(j k w t))."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    longest = np.max(np.diff(times)) if len(times) > 1 else math.inf
    if longest * harmonics * f0 * SAMPLES_PER_TOP_HARMONIC > 1:
        raise ThdError(f"time step of {longest:.3g} s is too coarse for harmonic {harmonics} of {f0:g} Hz")

    # trapezoid weights
    steps = np.diff(times)
    weights = np.zeros_like(times)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2

    # A slope term is fitted too, so the settling of the high-pass corner that
    # remains after start-up does not leak into the harmonics.
    middle = (times[0] + times[-1]) / 2
    span = times[-1] - times[0]
    columns = [np.ones_like(times), (times - middle) / span]
    for order in range(1, harmonics + 1):
        angle = 2 * math.pi * order * f0 * times
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns)
    root = np.sqrt(weights)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    return solution[3::2] - 1j * solution[2::2]


def harmonic_amplitudes(times, values, f0, harmonics=HARMONICS):
    """Peak amplitudes of harmonics 1 to harmonics over a whole number of periods."""
    return np.abs(harmonic_coefficients(times, values, f0, harmonics))


def distortion(times, values, f0, periods, harmonics=HARMONICS):
    """THD in percent and the fundamental's peak amplitude."""
    times, values = last_periods(times, values, f0, periods)
    amplitudes = harmonic_amplitudes(times, values, f0, harmonics)
    fundamental = amplitudes[0]
    if not fundamental > 0 or not np.all(np.isfinite(amplitudes)):
        raise ThdError(f"no fundamental at {f0:g} Hz")
    return 100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental, float(fundamental)


def measure_file(path, name, f0, periods):
    names, data = read_wrdata(path)
    if names[0].lower() != "time":
        raise WrdataError(f"{path}: first column is {names[0]!r}, not time")
    return distortion(data[:, 0], column(path, names, data, name), f0, periods)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--column", required=True, help="vector name in the header, such as v(out)")
    parser.add_argument("--f0", type=float, required=True, help="fundamental, Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record")
    args = parser.parse_args(argv)
    try:
        percent, fundamental = measure_file(args.file, args.column, args.f0, args.periods)
    except (WrdataError, ThdError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_pct = {percent:.6g}")
    print(f"fundamental_v = {fundamental:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
