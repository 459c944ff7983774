# ------------------------------------------------------------------------------
# dr.py: dynamic range from 1%-THD input and noise
# ------------------------------------------------------------------------------
"""Dynamic range of the amplifier: the differential 40 Hz input that gives
1% THD over the input-referred noise from 1 Hz to 250 Hz. Runs one .noise
deck and a log-log interpolating search of THD transients in $SIGNOFF_DIR."""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# project root on the path
sys.path.insert(0, str(ROOT))

from moobia import noise, search, thd  # noqa: E402
from moobia.bench import command_main, noise_deck, run_ngspice, sine_deck, write_spiceinit  # noqa: E402

F0_HZ          = 40.0
PERIODS        = 2
THD_TARGET_PCT = 1.0
BRACKET_MVPP   = (4.0, 10.0)
TOLERANCE      = 0.03
MAX_TRANSIENTS = 8
BAND_LOW_HZ    = 1.0
BAND_HIGH_HZ   = 250.0


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def dynamic_range(values, report=print, command="ngspice"):
    folder = Path(values["SIGNOFF_DIR"])
    write_spiceinit(folder, values["SIGNOFF_HEADER"])

    # noise
    spectrum_file = run_ngspice(folder, "dr_noise", noise_deck(values, "dr_spectrum.txt", "dynamic range, input-referred noise"), "dr_spectrum.txt", command)
    frequency, inoise, _ = noise.spectrum(spectrum_file)
    noise_rms = noise.band_rms(frequency, inoise, BAND_LOW_HZ, BAND_HIGH_HZ)
    report(f"# input-referred noise over 1 Hz to 250 Hz: {noise_rms * 1e6:.6g} uVrms")

    # THD search
    count = 0

    def thd_at(amplitude_mvpp):
        nonlocal count
        count += 1
        output = f"dr_thd_{count}.txt"
        waveform = run_ngspice(folder, f"dr_thd_{count}", sine_deck(values, amplitude_mvpp, output), output, command)
        percent, _ = thd.measure_file(waveform, "v(out)", F0_HZ, PERIODS)
        report(f"# transient {count}: {amplitude_mvpp:.6g} mVpp gives {percent:.6g}% THD")
        return percent

    # The THD row's 4 mVpp holds the low end below 1%, and 10 mVpp asks for
    # +/- 0.5 V at the output, past its linear swing at every corner.
    crossing = search.interpolate_log(thd_at, THD_TARGET_PCT, *BRACKET_MVPP, TOLERANCE, MAX_TRANSIENTS)
    input_rms = crossing.amplitude * 1e-3 / (2 * math.sqrt(2))
    return 20 * math.log10(input_rms / noise_rms), crossing.amplitude, noise_rms


def main(argv=None, environ=None, command="ngspice"):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    def compute(values, report):
        dr_db, amplitude_mvpp, noise_rms = dynamic_range(values, report, command)
        return {"dr_db": dr_db, "thd_amplitude_mvpp": amplitude_mvpp, "noise_uvrms": noise_rms * 1e6}

    return command_main("dr", compute, os.environ if environ is None else environ)


if __name__ == "__main__":
    sys.exit(main())
