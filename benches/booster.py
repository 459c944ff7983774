# ------------------------------------------------------------------------------
# booster.py: booster loop margins and step settling
# ------------------------------------------------------------------------------
"""Phase margins of the two booster loops of the OTA's regulated output
cascodes, each cut at its cascode gate in a copy of the OTA netlist, and the
settling of a small step of the closed amplifier. Works in $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# project root on the path
sys.path.insert(0, str(ROOT))

from moobia import booster  # noqa: E402
from moobia.bench import BenchError, command_main, deck_head, run_ngspice, write_spiceinit  # noqa: E402

CELL       = "ota"
OPEN_CELL  = "ota_open"
OPEN_FILE  = "ota_open.spice"

# loop name and cascode instance of ip/ota.spice
CASCODES   = (("n", "xcp"), ("p", "xpoc"))

AC_START   = 1.0
AC_STOP    = 1e10
AC_POINTS  = 20

# The last 200 us of the step run are fitted by a line, which takes up the
# high-pass droop and the drift after the pins open. A doublet tail of up to
# about 50 us still shows in the residuals at 10 and 20 time constants.
STEP_MV    = 0.5
STEP_AT_S  = 50e-6
EDGE_S     = 100e-9
BEFORE_S   = 40e-6
AFTER_S    = 600e-6
FINAL_S    = 200e-6
MAX_STEP_S = 200e-9
BAND       = 1e-3
MULTIPLES  = (5, 10, 20)

SAMPLER = """
* ADC sampler held tracking
vtrack  track  vdd dc 0
vtrackb trackb 0   dc 0
vreset  reset  0   dc 0
vcm     cm     0   {vdd/2}
xsn out track  sample 0   sg13_lv_nmos w=2u l=0.13u
xsp out trackb sample vdd sg13_lv_pmos w=4u l=0.13u
xrs cm  reset  sample 0   sg13_lv_nmos w=2u l=0.13u
xadc sample adc_cap
"""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def open_netlist(values, report):
    """Write the OTA with both booster loops cut and return the probe nets."""
    netlist = Path(values["SIGNOFF_NETLIST"]).read_text()
    schematic = (ROOT / "ip" / f"{CELL}.spice").read_text()
    lines, found = booster.open_gates(netlist, schematic, CELL, [cascode for _, cascode in CASCODES], OPEN_CELL)
    cuts = {}
    for (name, cascode), (net, cut, fingers) in zip(CASCODES, found):
        report(f"# loop {name}: {net} cut at the gates of {fingers} {cascode} fingers")
        cuts[name] = (net, cut)
    Path(values["SIGNOFF_DIR"], OPEN_FILE).write_text("\n".join(lines) + "\n")
    return cuts


def ac_deck(values, cuts):
    ports = " ".join(f"{net} {cut}" for net, cut in cuts.values())
    probes = "\n".join(f"vprobe_{name} {net} {cut} dc 0 ac 0\niprobe_{name} 0 {cut} dc 0 ac 0"
                       for name, (net, cut) in cuts.items())
    runs = []
    for name, (net, cut) in cuts.items():
        for run, (voltage, current) in (("voltage", (1, 0)), ("current", (0, 1))):
            runs.append(f"""alter vprobe_{name} acmag = {voltage}
alter iprobe_{name} acmag = {current}
ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}
let v_re = real(v({cut}))
let v_im = imag(v({cut}))
let i_re = real(i(vprobe_{name}))
let i_im = imag(i(vprobe_{name}))
wrdata booster_{name}_{run}.txt v_re v_im i_re i_im
""")
        runs.append(f"alter iprobe_{name} acmag = 0\n")
    return deck_head(values, "booster loops, Tian probes at the cascode gates", "pins_ac_blocks.inc") + f"""
.include {OPEN_FILE}

* electrodes at rest
vsp sp 0 dc 25m
vsn sn 0 dc -25m
xep sp inp electrode
xen sn inn electrode

* blocks, booster loops cut for AC only
xnet  vdd 0 inp inn sum_p sum_n out shifted vref vrefc ipr ipr input_network
xota  vdd 0 sum_p sum_n out shifted vbp vbpc vbn vbnc {ports}  {OPEN_CELL}
xbias vdd 0 ibias vbp vbpc vbn vbnc ipr                        bias_mirror
xref  vdd 0 vbn vref vrefc                                     reference

* Tian probes: series voltage from the booster, shunt current into the gate
{probes}
{SAMPLER}
.control
set wr_singlescale
set wr_vecnames
op

{"".join(runs)}.endc
.end
"""


def step_deck(values, output):
    half = STEP_MV / 2
    rise = STEP_AT_S + EDGE_S
    return deck_head(values, f"booster settling, {STEP_MV:g} mV differential step", "pins_tran.inc") + f"""
* electrodes, differential step through the electrode model
vsp sp 0 pwl(0 25m {STEP_AT_S:g} 25m {rise:g} {25 + half:g}m)
vsn sn 0 pwl(0 -25m {STEP_AT_S:g} -25m {rise:g} {-25 - half:g}m)
xep sp inp electrode
xen sn inn electrode

xdut vdd 0 inp inn out ibias moobia
{SAMPLER}
.option method=gear
.control
set wr_singlescale
set wr_vecnames
save out
tran 20n {STEP_AT_S + AFTER_S:g} 0 {MAX_STEP_S:g}
wrdata {output} v(out)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(values, report, command="ngspice"):
    folder = Path(values["SIGNOFF_DIR"])
    write_spiceinit(folder, values["SIGNOFF_HEADER"])
    figures = {}

    # booster loops
    cuts = open_netlist(values, report)
    last = f"booster_{list(cuts)[-1]}_current.txt"
    run_ngspice(folder, "booster_loops", ac_deck(values, cuts), last, command)
    margins = {}
    for name in cuts:
        margin, crossover, low_gain = booster.loop_margin(folder, name)
        report(f"# loop {name}: gain {low_gain:.4g} at {AC_START:g} Hz")
        margins[name] = (margin, crossover)
    name, margin = booster.worst(margins)
    for key, (value, crossover) in margins.items():
        figures[f"pm_{key}_deg"] = value
        figures[f"crossover_{key}_hz"] = crossover
    report(f"# worst booster loop: {name}")
    figures["phase_margin_deg"] = margin

    # step settling
    waveform = run_ngspice(folder, "booster_step", step_deck(values, "booster_step.txt"), "booster_step.txt", command)
    time, output = booster.read_step(waveform)
    result = booster.settling(time, output, STEP_AT_S, BEFORE_S, FINAL_S, BAND, MULTIPLES)
    report(f"# output slope over the final fit: {result['slope'] * 1e3:.4g} mV/s")
    figures["step_mv"] = result["step"] * 1e3
    figures["tau_us"] = result["tau"] * 1e6
    figures["settle_us"] = result["settle"] * 1e6
    for multiple, residual in result["residuals"].items():
        figures[f"residual_{multiple}tau_pct"] = residual * 100
    return figures


def main(argv=None, environ=None, command="ngspice"):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    def compute(values, report):
        try:
            return measure(values, report, command)
        except booster.BoosterError as error:
            raise BenchError(str(error)) from None

    return command_main("booster", compute, os.environ if environ is None else environ)


if __name__ == "__main__":
    sys.exit(main())
