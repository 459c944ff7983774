# ------------------------------------------------------------------------------
# test_model_va.py: compiled model against its own fits
# ------------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from moobia import model, noise, thd
from moobia.bench import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "moobia.osdi"

KNOWN = model.Parameters(gain=100.0, f_hp=0.7, f_lp=15e3, white=2e-15, flicker=1e-12, a2=-0.2, a3=0.5,
                         x_sat=10.0, v_rest=0.6, v_low=0.9, v_high=0.9, i_supply=10e-6)


@pytest.fixture
def folder(tmp_path):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: run make model first")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\n")
    return tmp_path


def deck(parameters, source, analysis):
    return f"""* model test
{parameters.card()}
.include {ROOT / 'benches' / 'electrode.inc'}
vdd   vdd 0 1.2
ibias ibias 0 1u
{source}
xep sp inp electrode_quiet
xen sn inn electrode_quiet
ndut vdd 0 inp inn out ibias moobia_fit
cload out 0 2p
.control
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


def sine(folder, parameters, mvpp, name, stop=0.55):
    source = f"vsp sp 0 dc 25m sin(25m {mvpp / 4:.9g}m 40)\nvsn sn 0 dc -25m sin(-25m -{mvpp / 4:.9g}m 40)"
    analysis = f"save out\ntran 50u {stop:g} 0 50u\nwrdata {name}.txt v(out)"
    path = run_ngspice(folder, name, deck(parameters, source, analysis), f"{name}.txt")
    names, data = thd.read_wrdata(path)
    return data[:, 0], thd.column(path, names, data, "v(out)")


# ------------------------------------------------------------------------------
# Fits recover the parameters that the model was given
# ------------------------------------------------------------------------------

def test_polynomial_of_the_model(folder):
    records = [model.signed_harmonics(*sine(folder, KNOWN, mvpp, f"poly_{mvpp:g}", 0.3), 40, 2) for mvpp in (2.0, 4.0)]
    a2, a3 = model.fit_polynomial(records)
    assert a2 == pytest.approx(KNOWN.a2, rel=0.03)
    assert a3 == pytest.approx(KNOWN.a3, rel=0.05)


def mean_shift(times, out):
    return float(np.mean(thd.last_periods(times, out, 40, 2)[1])) - KNOWN.v_rest


def test_saturation_leaves_a_fast_swing_alone(folder):
    linear = dataclasses.replace(KNOWN, a2=0.0, a3=0.0)
    shifts = [mean_shift(*sine(folder, dataclasses.replace(linear, x_sat=x_sat), 4.0, f"shift_{x_sat:g}"))
              for x_sat in (10.0, 0.1)]
    assert abs(shifts[0]) < 1e-3
    assert abs(shifts[1]) < 1e-3


def drift(folder, parameters, slope, name):
    source = f"vsp sp 0 pwl(0 25m 2 {25e-3 + slope:.9g})\nvsn sn 0 dc -25m"
    analysis = f"save out\ntran 1m 2 0 1m\nwrdata {name}.txt v(out)"
    path = run_ngspice(folder, name, deck(parameters, source, analysis), f"{name}.txt")
    names, data = thd.read_wrdata(path)
    return thd.column(path, names, data, "v(out)") - parameters.v_rest


def test_saturation_slows_a_rising_drift_only(folder):
    linear = dataclasses.replace(KNOWN, a2=0.0, a3=0.0)
    saturated = dataclasses.replace(linear, x_sat=0.1)
    settled = 100 * 5e-3 / (2 * math.pi * 0.7)
    rising = drift(folder, linear, 10e-3, "rising_linear")
    assert rising[-1] == pytest.approx(settled, rel=0.02)
    assert drift(folder, saturated, 10e-3, "rising_saturated")[-1] > 1.5 * settled
    assert drift(folder, saturated, -10e-3, "falling_saturated")[-1] == pytest.approx(-settled, rel=0.02)


def droop(folder, parameters, name):
    """Droop (V) of a 10 mV, 20 ms output pulse on a rising drift that holds
    the slow swing at 0.1 V when x_sat is 0.1 V."""
    slope = 2 * math.pi * parameters.f_hp * (0.1 / math.sqrt(2)) / parameters.gain
    source = (f"vsp sp spulse pwl(0 25m 4 {25e-3 + 4 * slope:.9g})\n"
              "vpulse spulse 0 pulse(0 0.1m 3.5 1u 1u 20m 10)\nvsn sn 0 dc -25m")
    analysis = f"save out\ntran 0.1m 3.6 0 0.1m\nwrdata {name}.txt v(out)"
    path = run_ngspice(folder, name, deck(parameters, source, analysis), f"{name}.txt")
    names, data = thd.read_wrdata(path)
    times, out = data[:, 0], thd.column(path, names, data, "v(out)")
    return float(np.interp(3.502, times, out) - np.interp(3.5195, times, out))


def test_fast_swing_above_rest_sees_the_saturation_slope(folder):
    linear = dataclasses.replace(KNOWN, a2=0.0, a3=0.0)
    full = droop(folder, linear, "droop_linear")
    assert full == pytest.approx(10e-3 * (1 - math.exp(-0.0175 * 2 * math.pi * 0.7)), rel=0.1)
    ratio = droop(folder, dataclasses.replace(linear, x_sat=0.1), "droop_saturated") / full
    assert 0.2 < ratio < 0.5


def test_rectified_shift_follows_fast_swings_only(folder):
    linear = dataclasses.replace(KNOWN, a2=0.0, a3=0.0)
    rectified = dataclasses.replace(linear, rectify=2.0)
    limited = dataclasses.replace(rectified, shift_max=0.01)
    shift = mean_shift(*sine(folder, rectified, 4.0, "rectified"))
    assert 0.02 < shift < 2.0 * (0.2 ** 2 / 2)
    assert mean_shift(*sine(folder, limited, 4.0, "limited")) < 0.01
    settled = 100 * 5e-3 / (2 * math.pi * 0.7)
    assert drift(folder, rectified, -10e-3, "falling_rectified")[-1] == pytest.approx(-settled, rel=0.02)


def test_gain_and_poles_of_the_model(folder):
    source = "vsp sp 0 dc 25m ac 0.5\nvsn sn 0 dc -25m ac 0.5 180"
    analysis = """ac dec 40 0.01 1e6
let gain = vdb(out)
meas ac gain_at_40 find gain at=40
let edge = gain_at_40 - 3
meas ac hp_edge when gain=edge rise=1
meas ac lp_edge when gain=edge fall=last
echo "gain_db = $&gain_at_40"
echo "hp_hz = $&hp_edge"
echo "lp_hz = $&lp_edge"
wrdata ac.txt gain"""
    run_ngspice(folder, "ac", deck(KNOWN, source, analysis), "ac.txt")
    figures = noise.read_figures(folder / "ac.log", ["gain_db", "hp_hz", "lp_hz"])
    assert figures["hp_hz"] == pytest.approx(KNOWN.f_hp, rel=0.01)
    assert figures["lp_hz"] == pytest.approx(KNOWN.f_lp, rel=0.01)
    assert model.midband_gain(figures["gain_db"], 40, figures["hp_hz"], figures["lp_hz"]) == pytest.approx(100, rel=2e-3)


def test_noise_of_the_model(folder):
    source = "vsp sp 0 dc 25m ac 1\nvsn sn 0 dc -25m"
    analysis = "noise v(out) vsp dec 20 1 1e4\nsetplot noise1\nwrdata spectrum.txt inoise_spectrum onoise_spectrum"
    path = run_ngspice(folder, "noise", deck(KNOWN, source, analysis), "spectrum.txt")
    frequency, inoise, _ = noise.spectrum(path)
    for at in (1.0, 10.0, 1e3):
        expected = math.sqrt(KNOWN.white + KNOWN.flicker / at)
        assert noise.density_at(frequency, inoise, at) == pytest.approx(expected, rel=0.01, abs=0)
    white, flicker = model.fit_noise(frequency, inoise, 1, 2e3)
    assert white == pytest.approx(KNOWN.white, rel=0.02, abs=0)
    assert flicker == pytest.approx(KNOWN.flicker, rel=0.02, abs=0)
