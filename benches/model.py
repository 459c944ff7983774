# ------------------------------------------------------------------------------
# model.py: behavioural model fitted and checked against transistors
# ------------------------------------------------------------------------------
"""Fits model/moobia.va to the transistors at one corner, and compares the two
on integrated output noise and on the ten-second ECG records, which both
run. Works in $SIGNOFF_DIR."""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# project root on the path
sys.path.insert(0, str(ROOT))

from moobia import ecg, model, noise, record, search, thd  # noqa: E402
from moobia.bench import (BenchError, command_main, frame, noise_deck, rest_deck, run_ngspice, sine_deck,  # noqa: E402
                          transient_deck, write_spiceinit)

MODEL_OSDI           = ROOT / "build" / "model" / "moobia.osdi"
F0_HZ                = 40.0
PERIODS              = 2
FIT_MVPP             = (2.0, 4.0)
LIMIT_MVPP           = 6.0
LIMIT_LEAST_V        = 1e-3
LIMIT_SHARE          = 0.8
SINE_STOP_S          = 0.55
CLIP_MVPP            = 16.0
CLIP_STOP_S          = 0.15
SHIFT_MVPP           = 4.0
NONE_V               = 10.0
SATURATION_BRACKET_V = (5e-3, NONE_V)
RECTIFY_BRACKET      = (1e-3, 100.0)
SHIFT_MAX_BRACKET_V  = (1e-3, NONE_V)
MATCH_TOL            = 0.02
MATCH_RUNS           = 12
DRIFT_STOP_S         = 2.0
DRIFT_VOLTS          = 10e-3
DRIFT_STEP_S         = 1e-3
REACH_SHARE          = 1.5
BAND_LOW_HZ          = 1.0
BAND_HIGH_HZ         = 250.0
SHAPE_HIGH_HZ        = 2e3
NOMINAL_GAIN         = 100.0
RECORD_STEP_S        = 1e-3
RECORD_TOLERANCE_V   = 50e-9
LONG_SKIP_S          = 2.0
LINEAR_WINDOW_DB     = 1.0

# records: name, beats a minute, offset drift over ten seconds (V)
RECORDS              = (("slow_rising", 60, 50e-3), ("fast_falling", 120, -50e-3))
RECORD_S             = 10.0


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def small_signal_deck(values, parameters, output):
    """Operating point (transistors only), ac corners and the noise bench."""
    source = "circuit" if parameters is None else "model"
    operating_point = """op
let supply_ua = -i(vdd) * 1e6
let rest_v = v(out)
echo "circuit_supply_ua = $&supply_ua"
echo "circuit_rest_v = $&rest_v"
""" if parameters is None else ""
    analyses = operating_point + f"""ac dec 40 0.01 1e6
let gain = vdb(out)
meas ac gain_at_40 find gain at=40
let edge = gain_at_40 - 3
meas ac hp_edge when gain=edge rise=1
meas ac lp_edge when gain=edge fall=last
echo "{source}_gain_db = $&gain_at_40"
echo "{source}_hp_hz = $&hp_edge"
echo "{source}_lp_hz = $&lp_edge"
"""
    return noise_deck(values, output, f"{source} operating point, gain and noise", parameters, analyses)


def record_sources(folder, name, duration_s, rate_bpm, drift_volts):
    """Two PWL files holding half of the differential record each.

    Every PWL corner is a breakpoint that ngspice steps short after, so the
    sources keep only the points that a straight line cannot replace within
    50 nV."""
    times, heart, offset, beats = ecg.record(duration_s, rate_bpm, RECORD_STEP_S, drift_volts)
    differential = heart + offset
    kept = ecg.thin(times, differential / 2, RECORD_TOLERANCE_V)
    paths = []
    for side, sign, node in (("p", 1, "sp"), ("n", -1, "sn")):
        path = Path(folder) / f"{name}_{side}.inc"
        ecg.write_pwl(path, f"v{node}", node, "0", times[kept], sign * differential[kept] / 2)
        paths.append(path)
    return paths, times, heart, beats


def record_deck(values, parameters, sources, stop_s, output):
    head, electrode, amplifier = frame(values, parameters, f"ECG record, {stop_s:g} s", "pins_tran.inc")
    lines = f"* electrodes, ECG on a drifting offset\n.include {sources[0]}\n.include {sources[1]}"
    return transient_deck(head, electrode, amplifier, lines, stop_s, f"{RECORD_STEP_S:g}", output)


def drift_deck(values, parameters, output):
    head, electrode, amplifier = frame(values, parameters, "rising drift", "pins_tran.inc")
    lines = (f"* electrodes, {DRIFT_VOLTS / DRIFT_STOP_S * 1e3:g} mV/s differential drift from a 50 mV offset\n"
             f"vsp sp 0 pwl(0 25m {DRIFT_STOP_S:g} {25e-3 + DRIFT_VOLTS:.9g})\nvsn sn 0 dc -25m")
    return transient_deck(head, electrode, amplifier, lines, DRIFT_STOP_S, f"{DRIFT_STEP_S:g}", output)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def record_figures(path, rest, heart_times, heart, beats, skip_s, linear_peak):
    times, out = record.read_wrdata(path)
    reference = record.r_amplitudes(heart_times, heart, beats, skip_s)
    return record.figures(times, out, rest, beats, reference, NOMINAL_GAIN, skip_s, linear_peak)


def fit(values, folder, report, command):
    """Parameters fitted from the transistor runs, the circuit's output noise
    over the band, its figures to match and its small-signal figures."""
    spectrum = run_ngspice(folder, "circuit_small_signal", small_signal_deck(values, None, "circuit_spectrum.txt"),
                           "circuit_spectrum.txt", command)
    small = noise.read_figures(folder / "circuit_small_signal.log",
                       ["circuit_supply_ua", "circuit_rest_v", "circuit_gain_db", "circuit_hp_hz", "circuit_lp_hz"])
    frequency, inoise, onoise = noise.spectrum(spectrum)
    white, flicker = model.fit_noise(frequency, inoise, BAND_LOW_HZ, SHAPE_HIGH_HZ)
    input_power = noise.band_power(frequency, inoise, BAND_LOW_HZ, BAND_HIGH_HZ)
    white, flicker = model.scale_to_band(white, flicker, input_power, BAND_LOW_HZ, BAND_HIGH_HZ)
    circuit_noise = noise.band_rms(frequency, onoise, BAND_LOW_HZ, BAND_HIGH_HZ)
    gain = model.midband_gain(small["circuit_gain_db"], F0_HZ, small["circuit_hp_hz"], small["circuit_lp_hz"])

    # The stacks' leakage drops settle once the pins open, so the sines'
    # mean shifts are taken against the same deck without signal.
    path = run_ngspice(folder, "circuit_rest", rest_deck(values, "circuit_rest.txt", SINE_STOP_S), "circuit_rest.txt",
                       command)
    times, out = record.read_wrdata(path)
    settled = window_mean(times, out)
    rest_drift = settled - float(out[0])
    report(f"# circuit without signal: mean over the last periods {rest_drift * 1e3:.4g} mV from its start")

    # polynomial from two amplitudes, limits from a third
    harmonics, shifts, circuit_thd = [], {}, {}
    for amplitude in FIT_MVPP + (LIMIT_MVPP,):
        name = f"circuit_sine_{amplitude:g}"
        path = run_ngspice(folder, name, sine_deck(values, amplitude, f"{name}.txt", SINE_STOP_S), f"{name}.txt", command)
        times, out = record.read_wrdata(path)
        circuit_thd[amplitude] = thd.distortion(times, out, F0_HZ, PERIODS)[0]
        shifts[amplitude] = window_mean(times, out) - settled
        report(f"# circuit at {amplitude:g} mVpp: THD {circuit_thd[amplitude]:.4g}%, mean shift {shifts[amplitude] * 1e3:.4g} mV")
        if amplitude in FIT_MVPP:
            harmonics.append(model.signed_harmonics(times, out, F0_HZ, PERIODS))
            report("#   fundamental, second and third " + " ".join(f"{value:.6g}" for value in harmonics[-1]) + " V")
    a2, a3 = model.fit_polynomial(harmonics)

    # output limits from a clipped sine, against the operating point
    rest = small["circuit_rest_v"]
    path = run_ngspice(folder, "circuit_clip", sine_deck(values, CLIP_MVPP, "circuit_clip.txt", CLIP_STOP_S),
                       "circuit_clip.txt", command)
    times, out = record.read_wrdata(path)
    times, out = thd.last_periods(times, out, F0_HZ, PERIODS)
    v_high, v_low = float(out.max()) - rest, rest - float(out.min())
    if not (v_high > 0 and v_low > 0):
        raise BenchError(f"clipped sine from {out.min():.4g} V to {out.max():.4g} V does not straddle the rest {rest:.4g} V")

    supply = small["circuit_supply_ua"] * 1e-6 - 1e-6
    parameters = model.Parameters(gain=gain, f_hp=small["circuit_hp_hz"], f_lp=small["circuit_lp_hz"], white=white,
                                  flicker=flicker, a2=a2, a3=a3, x_sat=NONE_V, v_rest=rest, v_low=v_low, v_high=v_high,
                                  i_supply=max(supply, 0.0), x_max=REACH_SHARE * max(v_low, v_high))
    model.check_monotonic(parameters)

    # rising drift
    path = run_ngspice(folder, "circuit_drift", drift_deck(values, None, "circuit_drift.txt"), "circuit_drift.txt", command)
    excursion = drift_excursion(*record.read_wrdata(path), rest)
    report(f"# circuit under a {DRIFT_VOLTS / DRIFT_STOP_S * 1e3:g} mV/s rising drift: {excursion * 1e3:.4g} mV "
           f"after {DRIFT_STOP_S:g} s")
    circuit = {"thd": circuit_thd, "shift": shifts, "drift": excursion, "rest_drift": rest_drift}
    return parameters, circuit_noise, circuit, small


def drift_excursion(times, out, rest):
    """Largest distance of the output from rest (V)."""
    return float(np.max(np.abs(out - rest)))


def window_mean(times, out):
    """Output mean over the last periods (V)."""
    return float(np.mean(thd.last_periods(times, out, F0_HZ, PERIODS)[1]))


def match(name, measure, target, bracket, report, misses):
    """The value of one parameter at which measure(value) meets target, by
    bisection over model runs. Where no value in the bracket reaches the
    target, the bracket end nearer to it is kept and its relative miss is
    entered in misses, which the bench prints for a row to judge."""
    count = 0
    seen = []

    def counted(value):
        nonlocal count
        count += 1
        result = measure(value, f"model_{name}_{count}")
        seen.append((value, result))
        return result

    try:
        crossing = search.bisect_log(counted, target, *bracket, MATCH_TOL, MATCH_RUNS)
    except search.SearchError as error:
        ends = [(value, result) for value, result in seen if result is not None and math.isfinite(result)]
        if len(ends) < 2 or len(ends) != len(seen) or not target:
            raise BenchError(f"{name} matches no transistor figure: {error}") from None
        value, result = min(ends, key=lambda pair: abs(pair[1] - target))
        misses[name] = 100 * abs(result - target) / abs(target)
        report(f"# {name} = {value:.6g} at its bracket end gives {result:.6g} against {target:.6g} "
               f"({misses[name]:.3g}% off)")
        return value
    report(f"# {name} = {crossing.amplitude:.6g} meets {target:.6g}")
    return crossing.amplitude


def sine_measure(values, trial, amplitude, figure, folder, command):
    """A function of one parameter's value that runs the model's sine with
    the parameters trial(value) and returns its mean shift (V) or its THD (%)."""
    def measure(value, name):
        parameters = trial(value)
        path = run_ngspice(folder, name, sine_deck(values, amplitude, f"{name}.txt", SINE_STOP_S, parameters),
                           f"{name}.txt", command)
        times, out = record.read_wrdata(path)
        if figure == "shift":
            return window_mean(times, out) - parameters.v_rest
        return thd.distortion(times, out, F0_HZ, PERIODS)[0]
    return measure


def drift_measure(values, parameters, folder, command):
    def measure(value, name):
        trial = dataclasses.replace(parameters, x_sat=value)
        path = run_ngspice(folder, name, drift_deck(values, trial, f"{name}.txt"), f"{name}.txt", command)
        return drift_excursion(*record.read_wrdata(path), parameters.v_rest)
    return measure


def fit_slow_and_fast(values, parameters, circuit, folder, report, command, misses):
    """x_sat from the rising drift, then the rectified shift from the sines
    and the limits from THD, each matched over model runs."""
    x_sat = match("x_sat", drift_measure(values, parameters, folder, command), circuit["drift"],
                  SATURATION_BRACKET_V, report, misses)
    parameters = dataclasses.replace(parameters, x_sat=x_sat)
    rectify = match("rectify", sine_measure(values, lambda value: dataclasses.replace(parameters, rectify=value), SHIFT_MVPP, "shift",
                                         folder, command),
                    circuit["shift"][SHIFT_MVPP], RECTIFY_BRACKET, report, misses)
    parameters = dataclasses.replace(parameters, rectify=rectify)
    shift_max = match("shift_max", sine_measure(values, lambda value: dataclasses.replace(parameters, shift_max=value), LIMIT_MVPP,
                                           "shift", folder, command),
                      circuit["shift"][LIMIT_MVPP], SHIFT_MAX_BRACKET_V, report, misses)
    parameters = dataclasses.replace(parameters, shift_max=shift_max)
    def drawn_in(amount):
        return dataclasses.replace(parameters, v_low=parameters.v_low - amount, v_high=parameters.v_high - amount)

    draw_in = match("draw_in", sine_measure(values, drawn_in, LIMIT_MVPP, "thd", folder, command),
                    circuit["thd"][LIMIT_MVPP], (LIMIT_LEAST_V, LIMIT_SHARE * min(parameters.v_low, parameters.v_high)),
                    report, misses)
    return drawn_in(draw_in)


def worst_record(results):
    """The largest excursion and R-wave error of the records, each with its
    sign, and the smallest headroom."""
    worst = {key: max((result[key] for result in results), key=abs) for key in ("excursion_mv", "r_error_pct")}
    worst["headroom_mv"] = min(result["headroom_mv"] for result in results)
    return worst


def run(values, report, command="ngspice"):
    folder = Path(values["SIGNOFF_DIR"])
    write_spiceinit(folder, values["SIGNOFF_HEADER"], [MODEL_OSDI])
    out = {}

    # fit
    parameters, circuit_noise, circuit, small = fit(values, folder, report, command)
    clipped = parameters.v_low, parameters.v_high
    misses = {}
    parameters = fit_slow_and_fast(values, parameters, circuit, folder, report, command, misses)
    out["match_miss_pct"] = max(misses.values(), default=0.0)
    report(f"# noise compared over {BAND_LOW_HZ:g} Hz to {BAND_HIGH_HZ:g} Hz at the output")
    report("# " + parameters.card())

    # model small signal and noise
    spectrum = run_ngspice(folder, "model_small_signal", small_signal_deck(values, parameters, "model_spectrum.txt"),
                           "model_spectrum.txt", command)
    fitted = noise.read_figures(folder / "model_small_signal.log", ["model_gain_db", "model_hp_hz", "model_lp_hz"])
    frequency, _, onoise = noise.spectrum(spectrum)
    model_noise = noise.band_rms(frequency, onoise, BAND_LOW_HZ, BAND_HIGH_HZ)
    signed = model.error_pct(model_noise, circuit_noise)
    out["noise_error_pct"] = abs(signed)
    out["noise_error_signed_pct"] = signed
    out["noise_circuit_uvrms"] = circuit_noise * 1e6
    out["noise_model_uvrms"] = model_noise * 1e6
    out["gain_error_db"] = fitted["model_gain_db"] - small["circuit_gain_db"]
    out["hp_error_pct"] = model.error_pct(fitted["model_hp_hz"], small["circuit_hp_hz"])

    # model drift
    path = run_ngspice(folder, "model_drift", drift_deck(values, parameters, "model_drift.txt"), "model_drift.txt", command)
    out["drift_circuit_mv"] = circuit["drift"] * 1e3
    out["drift_model_mv"] = drift_excursion(*record.read_wrdata(path), parameters.v_rest) * 1e3

    # model distortion at the fit amplitudes
    for amplitude in FIT_MVPP + (LIMIT_MVPP,):
        name = f"model_sine_{amplitude:g}"
        path = run_ngspice(folder, name, sine_deck(values, amplitude, f"{name}.txt", parameters=parameters), f"{name}.txt", command)
        times, wave = record.read_wrdata(path)
        out[f"thd_circuit_{amplitude:g}mvpp_pct"] = circuit["thd"][amplitude]
        out[f"thd_model_{amplitude:g}mvpp_pct"] = thd.distortion(times, wave, F0_HZ, PERIODS)[0]
        out[f"shift_circuit_{amplitude:g}mvpp_mv"] = circuit["shift"][amplitude] * 1e3
        out[f"shift_model_{amplitude:g}mvpp_mv"] = (window_mean(times, wave) - parameters.v_rest) * 1e3
    out["rest_drift_circuit_mv"] = circuit["rest_drift"] * 1e3
    low, high = model.linear_range(parameters, LINEAR_WINDOW_DB)
    peak = min(low, high)
    out["linear_low_mv"] = low * 1e3
    out["linear_high_mv"] = high * 1e3

    # ten-second records, transistors and model
    results = {"circuit": [], "model": []}
    for name, rate, drift in RECORDS:
        sources, times, heart, beats = record_sources(folder, name, RECORD_S, rate, drift)
        both = {}
        for source in ("circuit", "model"):
            output = f"{source}_{name}.txt"
            dut = None if source == "circuit" else parameters
            rest = small["circuit_rest_v"] if source == "circuit" else parameters.v_rest
            path = run_ngspice(folder, f"{source}_{name}", record_deck(values, dut, sources, RECORD_S, output),
                               output, command)
            both[source] = record_figures(path, rest, times, heart, beats, LONG_SKIP_S, peak)
            results[source].append(both[source])
            report(f"# {source} {name}, {rate} beats a minute, offset drift {drift * 1e3:+g} mV: "
                   + ", ".join(f"{key} {value:.4g}" for key, value in both[source].items()))
        excursion = abs(model.error_pct(both["model"]["excursion_mv"], both["circuit"]["excursion_mv"]))
        r_error = abs(both["model"]["r_error_pct"] - both["circuit"]["r_error_pct"])
        out["record_excursion_diff_pct"] = max(out.get("record_excursion_diff_pct", 0.0), excursion)
        out["record_r_error_diff_pct"] = max(out.get("record_r_error_diff_pct", 0.0), r_error)
    for source, prefix in (("circuit", "record"), ("model", "model_record")):
        worst = worst_record(results[source])
        out[f"{prefix}_excursion_mv"] = worst["excursion_mv"]
        out[f"{prefix}_r_error_pct"] = worst["r_error_pct"]
        out[f"{prefix}_r_error_abs_pct"] = abs(worst["r_error_pct"])
        out[f"{prefix}_headroom_mv"] = worst["headroom_mv"]

    # fitted parameters
    out.update({
        "gain": parameters.gain, "f_hp_hz": parameters.f_hp, "f_lp_hz": parameters.f_lp,
        "white_nv": math.sqrt(parameters.white) * 1e9, "flicker_nv_1hz": math.sqrt(parameters.flicker) * 1e9,
        "a2_per_v": parameters.a2, "a3_per_v2": parameters.a3, "x_sat_mv": parameters.x_sat * 1e3,
        "rectify_per_v": parameters.rectify, "shift_max_mv": parameters.shift_max * 1e3,
        "v_rest_v": parameters.v_rest, "v_low_mv": parameters.v_low * 1e3, "v_high_mv": parameters.v_high * 1e3,
        "v_clip_low_mv": clipped[0] * 1e3, "v_clip_high_mv": clipped[1] * 1e3,
        "i_supply_ua": parameters.i_supply * 1e6,
    })
    return out


def main(argv=None, environ=None, command="ngspice"):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    return command_main("model", lambda values, report: run(values, report, command),
                        os.environ if environ is None else environ)


if __name__ == "__main__":
    sys.exit(main())
