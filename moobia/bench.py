# ------------------------------------------------------------------------------
# bench.py: settings, decks and ngspice runs of command benches
# ------------------------------------------------------------------------------
"""Shared parts of the command benches: the signoff environment, the
.spiceinit, the decks that more than one bench runs and one batch ngspice
run."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
OSDI_FOLDER = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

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


def write_spiceinit(folder, header, extra_osdi=()):
    """ngspice reads a .spiceinit in its working folder in place of any
    other, so the OSDI models are loaded here unless the header loads them."""
    lines = ["set num_threads=1"]
    if not re.search(r"^\s*\.?(pre_)?osdi\b", Path(header).read_text(), re.MULTILINE | re.IGNORECASE):
        libraries = sorted(OSDI_FOLDER.glob("*.osdi"))
        if not libraries:
            raise BenchError(f"{OSDI_FOLDER}: no OSDI libraries")
        lines += [f"osdi '{path}'" for path in libraries]
    for path in extra_osdi:
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such OSDI library (make model builds it)")
        lines.append(f"osdi '{Path(path).resolve()}'")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def head_lines(values, title, includes, extra=()):
    """Title, includes, extra lines and the supply and bias of a deck."""
    return "\n".join([
        f"* {title}, corner {values['SIGNOFF_CORNER']}",
        *[f".include {path}" for path in includes],
        f".param vdd={values['SIGNOFF_VDD']}",
        *extra,
        "",
        "* supply and bias",
        "vdd   vdd 0 {vdd}",
        "ibias ibias 0 1u",
        "",
    ])


def deck_head(values, title, pins):
    """Head of a deck on the transistors, with its operating-point pins."""
    return head_lines(values, title, [Path(values["SIGNOFF_HEADER"]).resolve(), Path(values["SIGNOFF_NETLIST"]).resolve(),
                                      ROOT / "ip" / "moobia.spice", ROOT / "benches" / "electrode.inc",
                                      ROOT / "benches" / pins])


def model_head(values, parameters, title):
    """Head of a deck on the compiled model with its fitted card."""
    return head_lines(values, f"{title}, model fitted", [Path(values["SIGNOFF_HEADER"]).resolve(),
                                                           ROOT / "benches" / "electrode.inc"], [parameters.card()])


def frame(values, parameters, title, pins):
    """Head, electrode cell and amplifier line of a deck on the transistors
    (parameters None) or on the fitted model."""
    if parameters is None:
        return deck_head(values, title, pins), "electrode", "xdut vdd 0 inp inn out ibias moobia"
    return model_head(values, parameters, title), "electrode_quiet", "ndut vdd 0 inp inn out ibias moobia_fit"


def noise_deck(values, output, title, parameters=None, analyses=""):
    """The noise bench's .noise run, after any analyses given as control lines."""
    head, electrode, amplifier = frame(values, parameters, title, "pins_ac.inc")
    return head + f"""
* electrodes, signal on the positive side only
vsp sp 0 dc 25m ac 1
vsn sn 0 dc -25m
xep sp inp {electrode}
xen sn inn {electrode}

{amplifier}
xadc out adc_cap

.option reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
{analyses}noise v(out) vsp dec 20 0.5 2e5
setplot noise1
wrdata {output} inoise_spectrum onoise_spectrum
.endc
.end
"""


def transient_deck(head, electrode, amplifier, sources, stop_s, step, output, saved="out", measures="", before=""):
    """A transient that writes v(out), after any control lines in before;
    step is the deck's text for it."""
    return head + f"""
{sources}
xep sp inp {electrode}
xen sn inn {electrode}

{amplifier}
xadc out adc_cap

.option reltol=1e-4 method=gear
.control
set wr_singlescale
set wr_vecnames
{before}save {saved}
tran {step} {stop_s:g} 0 {step}
wrdata {output} v(out)
{measures}.endc
.end
"""


def sine_sources(amplitude_mvpp):
    """Electrode sources of a differential sine, split evenly between the
    sides, whose peak on each side is the parameter side_peak."""
    return (f"* electrodes, {amplitude_mvpp:.6g} mVpp differential on 50 mV offset\n"
            f".param side_peak={amplitude_mvpp / 4:.9g}m\n"
            "vsp sp 0 dc 25m  sin(25m {side_peak} 40)\n"
            "vsn sn 0 dc -25m sin(-25m {-side_peak} 40)")


def sine_deck(values, amplitude_mvpp, output, stop_s=0.55, parameters=None, rest=False, step="50u"):
    """The THD bench at another amplitude, length or step, on the
    transistors or, with parameters, on the fitted model. With rest, a
    transistor deck first runs without signal and prints the mean shift
    against that run."""
    head, electrode, amplifier = frame(values, parameters, f"THD at {amplitude_mvpp:.6g} mVpp", "pins_tran.inc")
    sources = sine_sources(amplitude_mvpp)
    if parameters is not None:
        return transient_deck(head, electrode, amplifier, sources, stop_s, step, output)

    # output mean and peak against vmid, transistors only
    start = 0.75 * stop_s
    measures = f"""
* The stacks rectify the swing, so the output mean settles with the
* high-pass time constant (0.25 s at the lowest corner).
meas tran out_mean avg v(out) from={start:g} to={stop_s:g}
meas tran out_peak max v(out) from={stop_s - 0.05:g} to={stop_s:g}
meas tran vmid_end find v(xdut.xref.vmid) at={stop_s:g}
let offset_mv = (out_mean - vmid_end) * 1000
let peak_mv = (out_peak - vmid_end) * 1000
echo "offset_mv = $&offset_mv"
echo "peak_mv = $&peak_mv"
"""
    if not rest:
        return transient_deck(head, electrode, amplifier, sources, stop_s, step, output, "out xdut.xref.vmid", measures)

    # reset drops the save list, so each run saves after its reset
    before = f"""
* rest without signal, at the same step
alterparam side_peak=0
reset
save out
tran {step} {stop_s:g} 0 {step}
meas tran rest_start find v(out) at=0
meas tran rest_mean avg v(out) from={start:g} to={stop_s:g}
let rest_drift_mv = (rest_mean - rest_start) * 1000
echo "rest_drift_mv = $&rest_drift_mv"
set rest_plot = $curplot

* with signal
alterparam side_peak={amplitude_mvpp / 4:.9g}m
reset
"""
    measures += """let mean_shift_mv = (out_mean - {$rest_plot}.rest_mean) * 1000
echo "mean_shift_mv = $&mean_shift_mv"
"""
    return transient_deck(head, electrode, amplifier, sources, stop_s, step, output, "out xdut.xref.vmid", measures,
                          before)


def rest_deck(values, output, stop_s=0.55, step="50u"):
    """The transistors' THD deck without signal."""
    head, electrode, amplifier = frame(values, None, "rest without signal", "pins_tran.inc")
    return transient_deck(head, electrode, amplifier, sine_sources(0.0), stop_s, step, output)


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
# Command benches
# ------------------------------------------------------------------------------

def command_main(name, compute, environ):
    """Run compute(values, report), which returns a dict of figures, and
    print the report and the figures. Any failure prints what was reported
    and the error, prints no figure and gives exit status 1."""
    lines = []
    try:
        values = settings(environ)
        figures = compute(values, lines.append)
    except (BenchError, ValueError) as error:
        if lines:
            print("\n".join(lines))
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    lines += [f"{figure} = {value:.6g}" for figure, value in figures.items()]
    print("\n".join(lines))
    return 0
