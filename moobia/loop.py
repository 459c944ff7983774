# ------------------------------------------------------------------------------
# loop.py: loop gain and phase margin from Tian probes
# ------------------------------------------------------------------------------
"""Loop gain from the two AC runs of a series voltage probe and a shunt
current probe at one node, and the phase margin of each switch state."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

STATES = ("closed", "open")


class LoopError(ValueError):
    """A probe file that cannot be read, or a loop with no crossover."""


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise LoopError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in ("frequency", *names) if name not in header]
    if missing:
        raise LoopError(f"{path}: no column {', '.join(missing)} in header {lines[0].strip()!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise LoopError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < 4:
        raise LoopError(f"{path}: {len(rows)} points, at least 4 needed")
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in ("frequency", *names)}


def tian(voltage_run_current, current_run_current, current_run_voltage):
    """Return ratio at the probed node.

    The node's driving side is taken as unilateral (an OTA output), so three of
    Tian's four responses fix it: the probe current of the voltage run, and the
    probe current and node voltage of the current run."""
    i1 = np.asarray(voltage_run_current)
    i2 = np.asarray(current_run_current)
    v2 = np.asarray(current_run_voltage)
    return (-i2 * (1 + i2) + i1 * v2) / ((1 + i2) ** 2 - i1 * v2)


def phase_margin(frequency, gain):
    """Phase margin (deg) and crossover (Hz) at the first unity crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no crossover above it")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise LoopError(f"loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    ratio = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    log_f = math.log(frequency[index - 1]) + ratio * (math.log(frequency[index]) - math.log(frequency[index - 1]))
    crossing_phase = phase[index - 1] + ratio * (phase[index] - phase[index - 1])

    # The unwrapped phase starts from the first point's principal value, and
    # a loop that turns by a full circle below crossover (a low-frequency zero
    # pair) lands 360 deg off. The margin is taken back into (-180, 180].
    margin = (180.0 + crossing_phase + 180.0) % 360.0 - 180.0
    return margin, math.exp(log_f)


def state_margin(folder, state):
    voltage = read_columns(Path(folder) / f"loop_{state}_voltage.txt", ("i_re", "i_im"))
    current = read_columns(Path(folder) / f"loop_{state}_current.txt", ("i_re", "i_im", "v_re", "v_im"))
    if not np.allclose(voltage["frequency"], current["frequency"], rtol=1e-9):
        raise LoopError(f"{state}: the two probe runs have different frequencies")
    gain = tian(voltage["i_re"] + 1j * voltage["i_im"],
                current["i_re"] + 1j * current["i_im"],
                current["v_re"] + 1j * current["v_im"])
    return phase_margin(voltage["frequency"], gain)


def worst(margins):
    """State and margin of the smallest phase margin."""
    if not margins:
        raise LoopError("no switch state measured")
    state = min(margins, key=lambda name: margins[name][0])
    return state, margins[state][0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        margins = {state: state_margin(args.folder, state) for state in STATES}
        state, margin = worst(margins)
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, (value, crossover) in margins.items():
        print(f"pm_{name}_deg = {value:.2f}")
        print(f"crossover_{name}_hz = {crossover:.4g}")
    print(f"# worst phase margin with the ADC switch {state}")
    print(f"phase_margin_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
