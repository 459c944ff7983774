# ------------------------------------------------------------------------------
# ecg.py: synthetic ECG record and electrode offset
# ------------------------------------------------------------------------------
"""Synthetic ECG record with a drifting electrode offset, written as an ngspice
PWL voltage source."""

import math
from pathlib import Path

import numpy as np

RATE_MIN_BPM         = 30.0
RATE_MAX_BPM         = 200.0
JITTER_MAX           = 0.5
SIGMAS_KEPT          = 8.0
PAIRS_PER_LINE       = 4
BEAT_CLEARANCE_STEPS = 0.01
R_SIGMAS_APART       = 15.0

# Offset from the R peak (s), amplitude for a 1 mV R wave (V), sigma (s).
WAVES = {
    "P": (-0.160,  0.15e-3, 0.025),
    "Q": (-0.040, -0.10e-3, 0.008),
    "R": ( 0.000,  1.00e-3, 0.010),
    "S": ( 0.040, -0.25e-3, 0.010),
    "T": ( 0.250,  0.30e-3, 0.040),
}


# ------------------------------------------------------------------------------
# Beats and waveforms
# ------------------------------------------------------------------------------

def beat_times(duration_s, rate_bpm, first_s=0.3, jitter=0.0, seed=1):
    """R-peak times (s) from first_s to the end of the record."""
    if not duration_s > 0 or not math.isfinite(duration_s):
        raise ValueError(f"duration {duration_s} s: must be positive")
    if not RATE_MIN_BPM <= rate_bpm <= RATE_MAX_BPM:
        raise ValueError(f"rate {rate_bpm} beats/min: outside {RATE_MIN_BPM:g} to {RATE_MAX_BPM:g}")
    if not 0 <= jitter < JITTER_MAX:
        raise ValueError(f"jitter {jitter}: must be at least 0 and below {JITTER_MAX}")
    if not 0 <= first_s < duration_s:
        raise ValueError(f"first beat at {first_s} s: outside the {duration_s} s record")

    interval = 60.0 / rate_bpm
    generator = np.random.default_rng(seed)
    beats = [first_s]
    while True:
        following = beats[-1] + interval * (1 + jitter * generator.uniform(-1.0, 1.0))
        if following >= duration_s:
            break
        beats.append(following)
    return np.array(beats)


def gaussian_sum(times, centres, amplitudes, sigma):
    """Sum of Gaussians of one width, each evaluated only near its centre."""
    total = np.zeros_like(times)
    reach = SIGMAS_KEPT * sigma
    for centre, amplitude in zip(centres, amplitudes):
        low, high = np.searchsorted(times, [centre - reach, centre + reach])
        part = times[low:high]
        total[low:high] += amplitude * np.exp(-0.5 * ((part - centre) / sigma) ** 2)
    return total


def ecg(times, beats, r_volts=1e-3):
    """ECG waveform (V) on a baseline of 0 V, with R peaks of r_volts at the beats."""
    times = np.asarray(times, dtype=float)
    beats = np.asarray(beats, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise ValueError("times must be finite and in increasing order")
    if beats.ndim != 1 or not np.all(np.isfinite(beats)):
        raise ValueError("beat times must be finite")
    if np.any(np.diff(beats) < R_SIGMAS_APART * WAVES["R"][2]):
        raise ValueError(f"beat times must increase by at least {R_SIGMAS_APART * WAVES['R'][2]:g} s")
    scale = r_volts / WAVES["R"][1]

    # P, Q, S and T waves
    others = np.zeros_like(times)
    at_beats = np.zeros_like(beats)
    for name, (shift, amplitude, sigma) in WAVES.items():
        if name == "R":
            continue
        centres = beats + shift
        amplitudes = np.full_like(beats, amplitude * scale)
        others += gaussian_sum(times, centres, amplitudes, sigma)
        at_beats += gaussian_sum(beats, centres, amplitudes, sigma)

    # R waves
    # Each R amplitude takes off what the other waves add at its beat, so the
    # value at the beat is r_volts. Neighbouring R waves are too far to matter.
    _, _, sigma = WAVES["R"]
    return others + gaussian_sum(times, beats, r_volts - at_beats, sigma)


def offset(times, start_volts=50e-3, drift_volts=50e-3, duration_s=None):
    """Differential electrode offset (V), moving linearly from start_volts by
    drift_volts over duration_s, which defaults to the last time point."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no time points")
    if duration_s is None:
        duration_s = float(times[-1])
    if not duration_s > 0 or not math.isfinite(duration_s):
        raise ValueError(f"duration {duration_s} s: must be positive")
    return start_volts + drift_volts * times / duration_s


def record(duration_s, rate_bpm, step_s=0.5e-3, drift_volts=50e-3, seed=1,
           jitter=0.0, start_volts=50e-3, r_volts=1e-3):
    """Times, ECG, electrode offset and beat times of one record."""
    if not 0 < step_s <= WAVES["R"][2] / 4:
        raise ValueError(f"step {step_s} s: must be positive and resolve the R wave")
    beats = beat_times(duration_s, rate_bpm, jitter=jitter, seed=seed)

    # Time grid with the beats on it
    # Grid points next to a beat are dropped, so the printed times stay apart.
    count = max(1, round(duration_s / step_s))
    grid = np.linspace(0.0, duration_s, count + 1)
    after = np.clip(np.searchsorted(beats, grid), 0, beats.size - 1)
    before = np.clip(after - 1, 0, beats.size - 1)
    nearest = np.minimum(np.abs(grid - beats[after]), np.abs(grid - beats[before]))
    keep = nearest > BEAT_CLEARANCE_STEPS * step_s
    times = np.union1d(grid[keep], beats)

    return times, ecg(times, beats, r_volts), offset(times, start_volts, drift_volts, duration_s), beats


# ------------------------------------------------------------------------------
# PWL source
# ------------------------------------------------------------------------------

def thin(times, volts, tolerance_volts):
    """Indices of the points that a PWL source keeps so that the straight
    line between two kept points passes within tolerance_volts of every
    point dropped between them. Both ends are kept."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.size == 0 or volts.shape != times.shape:
        raise ValueError(f"{times.size} times and {volts.size} values")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(volts)) or np.any(np.diff(times) <= 0):
        raise ValueError("times and values must be finite, times strictly increasing")
    if not (math.isfinite(tolerance_volts) and tolerance_volts > 0):
        raise ValueError(f"tolerance {tolerance_volts} V: must be positive")

    def chord_error(start, end):
        inner = slice(start + 1, end)
        slope = (volts[end] - volts[start]) / (times[end] - times[start])
        chord = volts[start] + slope * (times[inner] - times[start])
        return float(np.max(np.abs(chord - volts[inner]), initial=0.0))

    kept, start = [0], 0
    while start < times.size - 1:
        end = start + 1
        while end + 1 < times.size and chord_error(start, end + 1) <= tolerance_volts:
            end += 1
        kept.append(end)
        start = end
    return np.array(kept)


def write_pwl(path, name, node_p, node_n, times, volts):
    """Write one ngspice PWL voltage source."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError("no time points")
    if volts.shape != times.shape:
        raise ValueError(f"{times.size} times but {volts.size} values")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(volts)):
        raise ValueError("times and values must be finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must be in strictly increasing order")
    if not name[:1].lower() == "v" or not all(word and word.split() == [word] for word in (name, node_p, node_n)):
        raise ValueError(f"source {name!r} {node_p!r} {node_n!r}: needs a v name and two node names")

    # Text of the pairs
    stamps = [f"{t:.12e}" for t in times]
    if np.any(np.diff([float(stamp) for stamp in stamps]) <= 0):
        raise ValueError("times too close to stay apart in print")
    pairs = [f"{stamp} {v:.12e}" for stamp, v in zip(stamps, volts)]

    lines = [f"{name} {node_p} {node_n} pwl("]
    for first in range(0, len(pairs), PAIRS_PER_LINE):
        lines.append("+ " + "  ".join(pairs[first:first + PAIRS_PER_LINE]))
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")
