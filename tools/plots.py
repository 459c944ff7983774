#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py: datasheet curves from a sign-off run
# ------------------------------------------------------------------------------
"""Draws the datasheet curves: gain, phase and input noise from nominal runs
of the ac and noise benches at each corner (made by `make plots`), and THD
against amplitude and the ECG records from the last sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moobia import noise, record, thd  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
GAIN_FILE = "{runs}/ac_{corner}/spec/ac/{corner}/gain.txt"
NOISE_FILE = "{runs}/noise_{corner}/spec/noise/{corner}/spectrum.txt"
DR_LOG     = "{signoff}/spec/dr/{corner}/command.log"
MODEL_RUN  = "{signoff}/spec/model/tt"
TRANSIENT  = re.compile(r"^# transient \d+: (\S+) mVpp gives (\S+)% THD$")


def gain_curve(runs, corner):
    path = Path(GAIN_FILE.format(runs=runs, corner=corner))
    names, data = thd.read_wrdata(path)
    columns = (thd.column(path, names, data, name) for name in ("frequency", "gain", "phase"))
    return tuple(columns)


def thd_points(signoff, corner):
    """(mVpp, %) of every transient of the dynamic-range search."""
    path = Path(DR_LOG.format(signoff=signoff, corner=corner))
    if not path.is_file():
        raise thd.WrdataError(f"{path}: no such file")
    points = sorted((float(match[1]), float(match[2])) for match in map(TRANSIENT.match, path.read_text().splitlines())
                    if match)
    if len(points) < 3:
        raise thd.WrdataError(f"{path}: fewer than three THD transients")
    return points


def finish(figure, axes, ylabel, legend, out):
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc=legend, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def draw_gain(runs, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for corner in CORNERS:
        frequency, gain, phase = gain_curve(runs, corner)
        upper.semilogx(frequency, gain, label=corner)
        lower.semilogx(frequency, phase, label=corner)
    upper.set_xlim(1e-3, 1e6)
    upper.set_ylim(0, 50)
    upper.set_ylabel("Gain (dB)")
    upper.grid(True, which="both", linewidth=0.3)
    lower.set_ylim(-200, 200)
    lower.set_yticks(range(-180, 181, 90))
    finish(figure, lower, "Phase (deg)", "lower left", out)


def draw_thd(signoff, out):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        amplitude, percent = zip(*thd_points(signoff, corner))
        axes.loglog(amplitude, percent, marker="o", markersize=3, label=corner)
    axes.axhline(1.0, color="black", linewidth=0.6, linestyle="--")
    axes.set_xticks([4, 5, 6, 7, 8, 10])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Differential input at 40 Hz (mVpp)")
    axes.set_ylabel("THD (%)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def draw_records(axes, folder, records, xlabel):
    for name, label in records:
        times, out_v = record.read_wrdata(folder / name, "v(out)")
        axes.plot(times, out_v, linewidth=0.6, label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("out (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)


def draw_ecg(signoff, out):
    folder = Path(MODEL_RUN.format(signoff=signoff))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    draw_records(upper, folder, (("circuit_slow_rising.txt", "transistors"),
                                 ("model_slow_rising.txt", "model")), "Time (s), 60 beats/min, offset rising, tt")
    draw_records(lower, folder, (("circuit_fast_falling.txt", "transistors"),
                                 ("model_fast_falling.txt", "model")), "Time (s), 120 beats/min, offset falling, tt")
    figure.tight_layout()
    figure.savefig(out)


def draw_noise(runs, out):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        frequency, inoise, _ = noise.spectrum(NOISE_FILE.format(runs=runs, corner=corner))
        axes.loglog(frequency, inoise * 1e9, label=corner)
    axes.set_xlim(0.5, 1e5)
    finish(figure, axes, "Input noise (nV/sqrt(Hz))", "upper right", out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/plots")
    parser.add_argument("--signoff", default="build/signoff/moobia")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        draw_gain(args.runs, Path(args.out) / "gain.png")
        draw_noise(args.runs, Path(args.out) / "noise.png")
        draw_thd(args.signoff, Path(args.out) / "thd.png")
        draw_ecg(args.signoff, Path(args.out) / "ecg.png")
    except (thd.WrdataError, noise.NoiseError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
