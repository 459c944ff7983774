#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pr_sizing.py: device figures behind the pseudo-resistor choice
# ------------------------------------------------------------------------------
"""Prints, at the four locked corners, the one-device figures that chose the
controlled pseudo-resistor: stack device current against gate drive and
source level, follower source-gate voltage, thin-oxide gate current, the
thick PMOS gate drive a 0.35 pA device needs, and n-well leakage."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

# name: process, passives, temperature
CORNERS = {
    "tt":      ("tt", "typ", 27),
    "ss_cold": ("ss", "wcs", 0),
    "ss_hot":  ("ss", "wcs", 70),
    "ff_hot":  ("ff", "bcs", 70),
}

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def header(corner):
    process, passives, temp = CORNERS[corner]
    dio = "tt" if process == "tt" else process
    return f"""* pseudo-resistor device figures at {corner}
.lib {MODELS / 'cornerMOSlv.lib'} mos_{process}
.lib {MODELS / 'cornerMOShv.lib'} mos_{process}
.lib {MODELS / 'cornerDIO.lib'} dio_{dio}
.option reltol=1e-4 gmin=1e-15
.temp {temp}
"""


BODY = """
* stack device at two source levels, 0.15 V across it
vsa sa 0 0.25
vda da 0 0.40
vga ga 0 0.65
xstack_a da ga sa 0 sg13_hv_nmos w=0.3u l=10u ng=1
vsb sb 0 0.45
vdb db 0 0.60
vgb gb 0 0.85
xstack_b db gb sb 0 sg13_hv_nmos w=0.3u l=10u ng=1

* follower at 1 nA, well on its source
vm m 0 0.25
ifollow 0 u 1n
xfollow 0 m u u sg13_hv_pmos w=4u l=1u ng=1

* thin-oxide PMOS, gate 0.2 V below its source
vst st 0 0.3
vdt dt 0 0.2
vgt gt 0 0.1
xthin dt gt st st sg13_lv_pmos w=1u l=1u ng=1

* thick PMOS, 0.1 V across it, gate swept below its source
vsp sp 0 0.3
vdp dp 0 0.2
vgp gp 0 0.3
xthick dp gp sp sp sg13_hv_pmos w=1u l=1u ng=1

* n-well of 3 um square, 0.3 V reverse
vwell well 0 0.3
xwell well 0 ddnwpsub w=3u l=3u

.control
op
let stack_low_pa  = -i(vda) * 1e12
let stack_high_pa = -i(vdb) * 1e12
let follower_vsg  = v(u) - v(m)
let thin_gate_fa  = abs(i(vgt)) * 1e15
let well_fa       = -i(vwell) * 1e15
echo "stack_low_pa = $&stack_low_pa"
echo "stack_high_pa = $&stack_high_pa"
echo "follower_vsg = $&follower_vsg"
echo "thin_gate_fa = $&thin_gate_fa"
echo "well_fa = $&well_fa"
dc vgp 0.4 -0.2 -0.002
let thick_pa = i(vdp) * 1e12
meas dc gate_at when thick_pa=0.35 cross=1
let thick_vsg = 0.3 - gate_at
echo "thick_vsg = $&thick_vsg"
.endc
.end
"""


def spiceinit():
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {OSDI / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))


def simulate(corner, folder):
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(header(corner) + BODY)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    if result.returncode != 0 or len(figures) != 6:
        sys.exit(f"pr_sizing: ngspice at {corner} gave {len(figures)} of 6 figures\n{result.stdout[-2000:]}")
    return figures


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

ROWS = [
    ("stack_low_pa",  "stack device, VGS 0.4 V, source 0.25 V (pA)"),
    ("stack_high_pa", "stack device, VGS 0.4 V, source 0.45 V (pA)"),
    ("follower_vsg",  "follower source-gate voltage at 1 nA (V)"),
    ("thin_gate_fa",  "thin-oxide PMOS gate current, VSG 0.2 V (fA)"),
    ("thick_vsg",     "thick PMOS source-gate voltage for 0.35 pA (V)"),
    ("well_fa",       "n-well of 9 um2 at 0.3 V reverse (fA)"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args()
    with tempfile.TemporaryDirectory() as root:
        table = {}
        for corner in CORNERS:
            folder = Path(root) / corner
            folder.mkdir()
            table[corner] = simulate(corner, folder)
    print(f"{'Figure':<48}" + "".join(f"{corner:>10}" for corner in CORNERS))
    for key, label in ROWS:
        print(f"{label:<48}" + "".join(f"{table[corner][key]:>10.3g}" for corner in CORNERS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
