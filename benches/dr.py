# ------------------------------------------------------------------------------
# dr.py: dynamic range from 1%-THD input and noise
# ------------------------------------------------------------------------------
"""Dynamic range of the amplifier: the differential 40 Hz input that gives
1% THD over the input-referred noise from 1 Hz to 250 Hz. Runs one .noise
deck and a log-amplitude bisection of THD transients in $SIGNOFF_DIR."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# project root on the path
sys.path.insert(0, str(ROOT))

from moobia import noise, search, thd  # noqa: E402

OSDI_FOLDER    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
F0_HZ          = 40.0
PERIODS        = 2
THD_TARGET_PCT = 1.0
BRACKET_MVPP   = (2.0, 40.0)
TOLERANCE      = 0.03
MAX_TRANSIENTS = 8
BAND_LOW_HZ    = 1.0
BAND_HIGH_HZ   = 250.0

ERROR_LINE = re.compile(
    r"^\s*(Error\b(?!\s*=)|ERROR\b|Fatal|FATAL|error:)|simulation\(s\) aborted|Timestep too small|"
    r"no such command|is not a valid .* line|^\s*Undefined parameter|Unable to open|cannot open|"
    r"Too (few|many) parameters for subcircuit|unknown subckt|Could not find",
    re.MULTILINE | re.IGNORECASE)


class BenchError(RuntimeError):
    """A deck that cannot be written or a simulation that failed."""


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

def settings(environ):
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not environ.get(name):
            raise BenchError(f"environment variable {name} is not set")
        values[name] = environ[name]
    if not Path(values["SIGNOFF_DIR"]).is_dir():
        raise BenchError(f"SIGNOFF_DIR {values['SIGNOFF_DIR']}: no such folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} {values[name]}: no such file")
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        vdd = math.nan
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"SIGNOFF_VDD {values['SIGNOFF_VDD']!r} is not a positive number")
    values["SIGNOFF_VDD"] = f"{vdd:g}"
    return values


def write_spiceinit(folder, header):
    """ngspice reads a .spiceinit in its working folder in place of any
    other, so the OSDI models are loaded here unless the header loads them."""
    lines = ["set num_threads=1"]
    if not re.search(r"^\s*\.?(pre_)?osdi\b", Path(header).read_text(), re.MULTILINE | re.IGNORECASE):
        libraries = sorted(OSDI_FOLDER.glob("*.osdi"))
        if not libraries:
            raise BenchError(f"{OSDI_FOLDER}: no OSDI libraries")
        lines += [f"osdi '{path}'" for path in libraries]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_head(values, title, pins):
    return "\n".join([
        f"* {title}, corner {values['SIGNOFF_CORNER']}",
        f".include {Path(values['SIGNOFF_HEADER']).resolve()}",
        f".include {Path(values['SIGNOFF_NETLIST']).resolve()}",
        f".include {ROOT / 'ip' / 'moobia.spice'}",
        f".include {ROOT / 'benches' / 'electrode.inc'}",
        f".include {ROOT / 'benches' / pins}",
        f".param vdd={values['SIGNOFF_VDD']}",
        "",
        "* supply and bias",
        "vdd   vdd 0 {vdd}",
        "ibias ibias 0 1u",
        "",
    ])


def noise_deck(values, output):
    return deck_head(values, "dynamic range, input-referred noise", "pins_ac.inc") + f"""
* electrodes, signal on the positive side only
vsp sp 0 dc 25m ac 1
vsn sn 0 dc -25m
xep sp inp electrode
xen sn inn electrode

xdut vdd 0 inp inn out ibias moobia
xadc out adc_cap

.option reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
noise v(out) vsp dec 20 0.5 2e5
setplot noise1
wrdata {output} inoise_spectrum onoise_spectrum
.endc
.end
"""


def thd_deck(values, amplitude_mvpp, output):
    side_peak_mv = amplitude_mvpp / 4
    return deck_head(values, f"dynamic range, THD at {amplitude_mvpp:.6g} mVpp", "pins_tran.inc") + f"""
* electrodes, {amplitude_mvpp:.6g} mVpp differential on 50 mV offset
vsp sp 0 dc 25m  sin(25m {side_peak_mv:.9g}m 40)
vsn sn 0 dc -25m sin(-25m -{side_peak_mv:.9g}m 40)
xep sp inp electrode
xen sn inn electrode

xdut vdd 0 inp inn out ibias moobia
xadc out adc_cap

.option reltol=1e-4 method=gear
.control
set wr_singlescale
set wr_vecnames
save out xdut.xref.vmid
tran 20u 0.55 0 20u
wrdata {output} v(out)

* The stacks rectify the swing, so the output mean settles with the
* high-pass time constant (0.27 s at the lowest corner).
meas tran out_mean avg v(out) from=0.5 to=0.55
meas tran out_peak max v(out) from=0.5 to=0.55
meas tran vmid_end find v(xdut.xref.vmid) at=0.55
let offset_mv = (out_mean - vmid_end) * 1000
let peak_mv = (out_peak - vmid_end) * 1000
echo "offset_mv = $&offset_mv"
echo "peak_mv = $&peak_mv"
.endc
.end
"""


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_ngspice(folder, name, text, output, command="ngspice"):
    """Run one deck in batch mode and return the path of its wrdata file."""
    folder = Path(folder)
    deck, log, result = folder / f"{name}.sp", folder / f"{name}.log", folder / output
    deck.write_text(text)
    result.unlink(missing_ok=True)
    try:
        done = subprocess.run([command, "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{name}: cannot start {command}: {error}") from None
    log.write_text(done.stdout)
    errors = [line.strip() for line in done.stdout.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}: {'; '.join(errors[:3]) or 'see ' + str(log)}")
    if not result.is_file():
        raise BenchError(f"{name}: ngspice wrote no {output} (see {log})")
    return result


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def dynamic_range(values, report=print, command="ngspice"):
    folder = Path(values["SIGNOFF_DIR"])
    write_spiceinit(folder, values["SIGNOFF_HEADER"])

    # noise
    spectrum_file = run_ngspice(folder, "dr_noise", noise_deck(values, "dr_spectrum.txt"), "dr_spectrum.txt", command)
    frequency, inoise, _ = noise.spectrum(spectrum_file)
    noise_rms = noise.band_rms(frequency, inoise, BAND_LOW_HZ, BAND_HIGH_HZ)
    report(f"# input-referred noise over 1 Hz to 250 Hz: {noise_rms * 1e6:.6g} uVrms")

    # THD bisection
    count = 0

    def thd_at(amplitude_mvpp):
        nonlocal count
        count += 1
        output = f"dr_thd_{count}.txt"
        waveform = run_ngspice(folder, f"dr_thd_{count}", thd_deck(values, amplitude_mvpp, output), output, command)
        percent, _ = thd.measure_file(waveform, "v(out)", F0_HZ, PERIODS)
        report(f"# transient {count}: {amplitude_mvpp:.6g} mVpp gives {percent:.6g}% THD")
        return percent

    crossing = search.bisect_log(thd_at, THD_TARGET_PCT, *BRACKET_MVPP, TOLERANCE, MAX_TRANSIENTS)
    input_rms = crossing.amplitude * 1e-3 / (2 * math.sqrt(2))
    return 20 * math.log10(input_rms / noise_rms), crossing.amplitude, noise_rms


def main(argv=None, environ=None, command="ngspice"):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    lines = []
    try:
        values = settings(os.environ if environ is None else environ)
        dr_db, amplitude_mvpp, noise_rms = dynamic_range(values, lines.append, command)
    except (BenchError, search.SearchError, thd.WrdataError, thd.ThdError, noise.NoiseError) as error:
        if lines:
            print("\n".join(lines))
        print(f"dr: {error}", file=sys.stderr)
        return 1
    lines += [f"dr_db = {dr_db:.6g}", f"thd_amplitude_mvpp = {amplitude_mvpp:.6g}", f"noise_uvrms = {noise_rms * 1e6:.6g}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
