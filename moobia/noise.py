# ------------------------------------------------------------------------------
# noise.py: band noise, folding and contributions of .noise spectra
# ------------------------------------------------------------------------------
"""Integration of ngspice .noise densities over a band, aliasing by ideal
sampling, the largest device contributions and the noise efficiency factor.

Band integrals interpolate each density log-log between the simulated points
(a power law on every interval) and integrate that exactly. Folded spectra
are integrated by the trapezoid rule on a fine log grid."""

import math
import re
from pathlib import Path

import numpy as np

from moobia.thd import WrdataError, read_wrdata

BOLTZMANN     = 1.380649e-23
CHARGE        = 1.602176634e-19
FOLD_POINTS   = 4000
NOISE1_STARTS = ("frequency", "inoise_", "onoise_")


class NoiseError(ValueError):
    """A noise result that cannot be read or integrated."""


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_noise_table(path):
    """Frequencies and a dict of density columns of a noise1 wrdata file."""
    names, data = read_wrdata(path, NOISE1_STARTS)
    if names[0].lower() != "frequency":
        raise WrdataError(f"{path}: first column is {names[0]!r}, not frequency")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise WrdataError(f"{path}: frequencies must be positive and increase")
    if np.any(data[:, 1:] < 0):
        row, col = np.argwhere(data[:, 1:] < 0)[0]
        raise WrdataError(f"{path}: negative density in column {names[col + 1]!r} at {frequency[row]:g} Hz")
    columns = {}
    for index, name in enumerate(names[1:], start=1):
        columns.setdefault(name, []).append(data[:, index])
    return frequency, columns


def spectrum(path):
    """Frequencies, input-referred and output densities of spectrum.txt."""
    frequency, columns = read_noise_table(path)
    densities = []
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise WrdataError(f"{path}: no column {name!r}")
        density = columns[name][0]
        if np.any(density <= 0):
            raise WrdataError(f"{path}: {name} is not positive at {frequency[np.argmin(density)]:g} Hz")
        densities.append(density)
    return frequency, densities[0], densities[1]


def read_figures(path, names):
    """Values of 'name = number' lines, every name required and finite."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match[1] not in names:
            continue
        if not match[2]:
            raise NoiseError(f"{path}:{number}: no value for {match[1]}")
        try:
            value = float(match[2])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}:{number}: value not finite in {line.strip()!r}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"{path}: no line for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Band integrals
# ------------------------------------------------------------------------------

def density_at(frequency, density, at):
    """Density interpolated log-log, zero where either neighbour is zero."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    at = np.asarray(at, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        result = np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))
    return np.where(np.isfinite(result), result, 0.0)


def check_density(density):
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("noise density must be finite and not negative")


def check_band(frequency, low, high):
    if not 0 < low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz is empty")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside the spectrum, "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")


def band_power(frequency, density, low, high):
    """Integral of density squared (V^2) from low to high, power law on every interval."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    check_density(density)
    check_band(frequency, low, high)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    power = density_at(frequency, density, points) ** 2
    total = 0.0
    for f1, f2, p1, p2 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        if p1 <= 0 or p2 <= 0:
            total += (p1 + p2) / 2 * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def band_rms(frequency, density, low, high):
    return math.sqrt(band_power(frequency, density, low, high))


def folded_power(frequency, density, rate, low, high):
    """In-band power (V^2) from low to high after ideal sampling at rate.
    Images above the last simulated frequency are not counted."""
    if not 0 < low < high <= rate / 2:
        raise NoiseError(f"band {low:g} to {high:g} Hz does not fit below {rate / 2:g} Hz")
    check_density(np.asarray(density, dtype=float))
    check_band(frequency, low, high)
    top = frequency[-1]
    grid = np.geomspace(low, high, FOLD_POINTS)
    folded = density_at(frequency, density, grid) ** 2
    for image in range(1, int(top // rate) + 2):
        for alias in (image * rate - grid, image * rate + grid):
            inside = alias <= top
            folded[inside] += density_at(frequency, density, alias[inside]) ** 2
    return float(np.sum((folded[1:] + folded[:-1]) / 2 * np.diff(grid)))


# ------------------------------------------------------------------------------
# Contributions
# ------------------------------------------------------------------------------

def device_totals(columns):
    """The per-device output density columns of a noise1 plot.

    ngspice gives each device a total, onoise_<device>, and one column for
    each of its noise sources, onoise_<device>_<source>. A total is told
    apart by the source columns that extend its name. A column that extends
    no other name stands for a device of its own."""
    names = [name for name in columns if name.lower().startswith("onoise_") and name.lower() != "onoise_spectrum"]
    parents = {name for name in names if any(other.startswith(name + "_") for other in names)}
    children = {name for name in names if any(name.startswith(parent + "_") for parent in parents)}
    return {name[len("onoise_"):]: columns[name][0] for name in names if name in parents or name not in children}


def device_label(name):
    """xdut.xota.xm1 (nsg13_hv_pmos) from n.xdut.xota.xm1.nsg13_hv_pmos."""
    parts = name.split(".")
    if len(parts) >= 3 and len(parts[0]) == 1:
        return f"{'.'.join(parts[1:-1])} ({parts[-1]})"
    return name


def largest_contributions(frequency, totals, low, high, count=5):
    """(name, output rms) of the largest devices over the band, largest first."""
    if not totals:
        raise NoiseError("no device contributions in the noise1 plot")
    ranked = sorted(((band_rms(frequency, density, low, high), name) for name, density in totals.items()),
                    key=lambda pair: (-pair[0], pair[1]))
    return [(name, rms) for rms, name in ranked[:count]]


# ------------------------------------------------------------------------------
# Noise efficiency factor
# ------------------------------------------------------------------------------

def nef(vrms, supply_a, temp_c, bandwidth):
    if not (vrms > 0 and supply_a > 0 and bandwidth > 0):
        raise NoiseError(f"noise {vrms:g} V, supply {supply_a:g} A and bandwidth {bandwidth:g} Hz must be positive")
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise NoiseError(f"temperature {temp_c:g} C is below absolute zero")
    thermal = BOLTZMANN * kelvin
    ut = thermal / CHARGE
    return vrms * math.sqrt(2 * supply_a / (math.pi * ut * 4 * thermal * bandwidth))
