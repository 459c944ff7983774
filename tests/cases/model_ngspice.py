# ------------------------------------------------------------------------------
# model_ngspice.py: stand-in simulator for the model bench
# ------------------------------------------------------------------------------
"""Answers the decks of benches/model.py with known waveforms, spectra and
measures, as set in fake.json in the working folder. Transistor decks follow
the "circuit" entries, model decks the card's parameters."""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

KNEE_V = 10e-3
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def softplus(value, knee):
    return np.maximum(value, 0) + knee * np.log1p(np.exp(-np.abs(value) / knee))


def clamp(value, low, high, knee=KNEE_V):
    return value - softplus(value - high, knee) + softplus(low - value, knee)


def response(frequency, gain, f_hp, f_lp):
    """Magnitude of one high-pass and one low-pass pole."""
    ratio = frequency / f_hp
    return gain * ratio / np.hypot(1, ratio) / np.hypot(1, frequency / f_lp)


def crossings(frequency, curve, level, rising):
    """Frequencies where curve passes level, by linear interpolation."""
    found = []
    for index in range(len(frequency) - 1):
        low, high = curve[index] - level, curve[index + 1] - level
        if (rising and low < 0 <= high) or (not rising and low > 0 >= high):
            share = low / (low - high)
            found.append(frequency[index] + share * (frequency[index + 1] - frequency[index]))
    return found


def number(text):
    """A SPICE number such as 50u or 0.55."""
    value, scale = re.fullmatch(r"([-+0-9.e]+?)([fpnum]?)", text).groups()
    return float(value) * SCALES[scale]


def read_pwl(path):
    numbers = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            numbers += [float(word) for word in line[1:].replace(")", " ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def segment_factor(times, segments):
    """Gain factor that holds from each segment's start time on."""
    starts = np.array([start for start, _ in segments])
    factors = np.array([factor for _, factor in segments])
    return factors[np.searchsorted(starts, times, side="right") - 1]


# ------------------------------------------------------------------------------
# Analyses
# ------------------------------------------------------------------------------

def small_signal(deck, amplifier, circuit, output):
    gain, f_hp, f_lp = amplifier["gain"], amplifier["f_hp"], amplifier["f_lp"]
    values = {"supply_ua": circuit["supply_ua"], "rest_v": circuit["rest_v"]}

    # ac sweep and its measures
    frequency = 0.01 * 10 ** (np.arange(0, 8 * 40 + 1) / 40)
    curve = 20 * np.log10(response(frequency, gain, f_hp, f_lp))
    for line in deck.splitlines():
        words = line.split()
        if line.startswith("meas ac") and "find gain at=" in line:
            at = float(line.split("at=")[1])
            values[words[2]] = float(np.interp(at, frequency, curve))
        elif line.startswith("let edge"):
            values["edge"] = values["gain_at_40"] - 3
        elif line.startswith("meas ac") and " when gain=edge " in line:
            kind, count = words[-1].split("=")
            found = crossings(frequency, curve, values["edge"], kind == "rise")
            values[words[2]] = found[-1] if count == "last" else found[int(count) - 1]
        elif line.startswith("echo"):
            name, variable = re.fullmatch(r'echo "(\w+) = \$&(\w+)"', line.strip()).groups()
            print(f"{name} = {values[variable]:.9e}")

    # noise
    grid = 0.5 * 10 ** (np.arange(0, int(20 * math.log10(2e5 / 0.5)) + 1) / 20)
    inoise = np.sqrt(amplifier["white"] + amplifier["flicker"] / grid)
    onoise = response(grid, gain, f_hp, f_lp) * inoise
    rows = "".join(f" {f:.12e} {i:.12e} {o:.12e}\n" for f, i, o in zip(grid, inoise, onoise))
    Path(output).write_text(" frequency inoise_spectrum onoise_spectrum\n" + rows)


def transient(deck, card, circuit, records, output):
    step, stop = (number(word) for word in re.search(r"^tran (\S+) (\S+)", deck, re.M).groups())
    rest = card["v_rest"] if card else circuit["rest_v"]
    sine = re.search(r"^\.param side_peak=(\S+)m$", deck, re.M)
    includes = re.findall(r"^\.include (\S+_[pn]\.inc)$", deck, re.M)

    if sine:
        # polynomial, output limits and rectified shift
        mvpp = 4 * float(sine[1])
        times = np.arange(0, round(stop / step) + 1) * step
        if card:
            swing = card["gain"] * mvpp / 2 * 1e-3
            poly = (card["a2"], card["a3"])
            low, high = card["v_low"], card["v_high"]
            shift = min(card["rectify"] * swing ** 2 / 2, card["shift_max"])
        else:
            swing = circuit["gain"] * mvpp / 2 * 1e-3
            poly = (circuit["a2"], circuit["a3"])
            low, high = circuit["v_low"], circuit["v_high"]
            shift = circuit["shift"].get(f"{mvpp:g}", 0.0)
        x = swing * np.sin(2 * math.pi * 40 * times)
        y = x + poly[0] * x ** 2 + poly[1] * x ** 3
        if not card and mvpp >= circuit["clip_mvpp"]:
            out = rest + np.clip(y, -circuit["clip_low"], circuit["clip_high"])
        else:
            out = rest + shift + clamp(y, -low, high)
        if not card and mvpp < circuit["clip_mvpp"]:
            # leakage drops settling once the pins open
            out = out + circuit["settle_v"] * (1 - np.exp(-times / circuit["settle_s"]))
    elif includes:
        # ECG record: the heart signal is the input less its known offset
        times, plus = read_pwl(includes[0])
        _, minus = read_pwl(includes[1])
        entry = records[output]
        offset = entry["start"] + entry["drift"] * times / entry["duration"]
        heart = plus - minus - offset
        gain = card["gain"] if card else circuit["gain"]
        out = rest + entry["baseline"] + gain * segment_factor(times, entry["segments"]) * heart
    else:
        # rising drift
        times = np.arange(0, round(stop / step) + 1) * step
        if card:
            drift = circuit["model_drift_v"] * circuit["drift_knee_v"] / (circuit["drift_knee_v"] + card["x_sat"])
        else:
            drift = circuit["drift_v"]
        out = rest + drift * times / times[-1]

    rows = "".join(f" {t:.12e} {v:.12e}\n" for t, v in zip(times, out))
    Path(output).write_text(" time v(out)\n" + rows)


def main():
    deck = Path(sys.argv[-1]).read_text()
    setup = json.loads(Path("fake.json").read_text())
    circuit = setup["circuit"]
    output = re.search(r"^wrdata (\S+)", deck, re.M)[1]
    model = re.search(r"^\.model moobia_fit moobia_model (.*)$", deck, re.M)
    card = {key: float(value) for key, value in (word.split("=") for word in model[1].split())} if model else None

    if "noise v(out)" in deck:
        small_signal(deck, card or circuit, circuit, output)
    else:
        transient(deck, card, circuit, setup["records"], output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
