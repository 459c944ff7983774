# ------------------------------------------------------------------------------
# test_model_bench.py: the model bench against a stand-in simulator
# ------------------------------------------------------------------------------

import contextlib
import importlib.util
import io
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from moobia import bench as decks
from moobia import ecg, model, record

ROOT = Path(__file__).resolve().parent.parent
FAKE = Path(__file__).resolve().parent / "cases" / "model_ngspice.py"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)
spec = importlib.util.spec_from_file_location("model_ngspice", FAKE)
stand_in = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stand_in)

CIRCUIT = {
    "gain": 100.0, "f_hp": 0.7, "f_lp": 15e3, "white": 2e-15, "flicker": 1e-12,
    "supply_ua": 11.0, "rest_v": 0.6,
    "a2": -0.05, "a3": 0.5, "v_low": 0.35, "v_high": 0.30,
    "clip_mvpp": 16.0, "clip_low": 0.40, "clip_high": 0.35,
    "shift": {"2": 0.004, "4": 0.02, "6": 0.03},
    "drift_v": 0.12, "model_drift_v": 0.3, "drift_knee_v": 0.05,
    "settle_v": -0.004, "settle_s": 0.25,
}

# Records: output baseline (V), factor on the first beat after the first
# 2 s and factor on the later beats, of the transistors and of the model.
# Beats before 2 s are 1.5 times too large and must not count.
LONG_SKIP_S = 2.0
LONG = {
    "larger first":  {"slow_rising":  ((0.12, 1.09, 1.01), (0.14, 1.03, 1.0)),
                      "fast_falling": ((0.05, 0.96, 0.99), (0.055, 0.98, 1.0))},
    "larger second": {"slow_rising":  ((0.05, 1.04, 1.01), (0.055, 1.02, 1.0)),
                      "fast_falling": ((0.12, 0.91, 0.99), (0.14, 0.97, 1.0))},
}

FIGURES = {
    "noise_error_pct", "noise_error_signed_pct", "noise_circuit_uvrms", "noise_model_uvrms", "gain_error_db",
    "hp_error_pct", "drift_circuit_mv", "drift_model_mv", "match_miss_pct",
    *(f"{kind}_{source}_{amplitude}mvpp_{unit}" for kind, unit in (("thd", "pct"), ("shift", "mv"))
      for source in ("circuit", "model") for amplitude in (2, 4, 6)),
    "linear_low_mv", "linear_high_mv",
    *(f"{prefix}_{name}" for prefix in ("record", "model_record")
      for name in ("excursion_mv", "r_error_pct", "r_error_abs_pct", "headroom_mv")),
    "record_excursion_diff_pct", "record_r_error_diff_pct",
    "gain", "f_hp_hz", "f_lp_hz", "white_nv", "flicker_nv_1hz", "a2_per_v", "a3_per_v2", "x_sat_mv",
    "rectify_per_v", "shift_max_mv", "v_rest_v", "v_low_mv", "v_high_mv", "v_clip_low_mv", "v_clip_high_mv",
    "i_supply_ua", "rest_drift_circuit_mv",
}


def segments(duration, rate, skip, first, later):
    """Factor 1.5 before the skip time, first on the first beat after it and
    later from the next beat on, changing halfway between beats."""
    beats = ecg.beat_times(duration, rate)
    index = int(np.argmax(beats >= skip))
    return [(0.0, 1.5), ((beats[index - 1] + beats[index]) / 2, first),
            ((beats[index] + beats[index + 1]) / 2, later)]


def setup(order, circuit=CIRCUIT):
    records = {}
    for name, rate, drift in model_bench.RECORDS:
        for source, (baseline, first, later) in zip(("circuit", "model"), LONG[order][name]):
            records[f"{source}_{name}.txt"] = {
                "start": 50e-3, "drift": drift, "duration": model_bench.RECORD_S, "baseline": baseline,
                "segments": segments(model_bench.RECORD_S, rate, LONG_SKIP_S, first, later)}
    return {"circuit": circuit, "records": records}


def environment(folder):
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* header\n.temp 27\n.control\npre_osdi /nowhere/psp103.osdi\n.endc\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"}


def fake_ngspice(folder, configuration):
    (folder / "fake.json").write_text(json.dumps(configuration))
    path = folder / "fake_ngspice"
    path.write_text(f"#!/bin/sh\nexec {sys.executable} {FAKE} \"$@\"\n")
    path.chmod(0o755)
    return str(path)


def run_bench(folder, configuration, monkeypatch, capsys):
    osdi = folder / "moobia.osdi"
    osdi.write_bytes(b"")
    monkeypatch.setattr(model_bench, "MODEL_OSDI", osdi)
    status = model_bench.main([], environment(folder), fake_ngspice(folder, configuration))
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines()
                                                      if " = " in line and not line.startswith("#"))}
    return status, figures, captured


def excursion_mv(folder, name, rest):
    times, out = record.read_wrdata(folder / name, "v(out)")
    return 1e3 * float(np.max(np.abs(out - rest)))


def output_noise_uvrms(configuration):
    """Fine trapezoid of the stand-in's output noise from 1 Hz to 250 Hz."""
    frequency = np.geomspace(1, 250, 200001)
    ratio = frequency / configuration["f_hp"]
    magnitude = configuration["gain"] * ratio / np.hypot(1, ratio) / np.hypot(1, frequency / configuration["f_lp"])
    power = magnitude ** 2 * (configuration["white"] + configuration["flicker"] / frequency)
    return 1e6 * math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


@pytest.fixture(scope="module", params=sorted(LONG))
def bench(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_bench")
    monkeypatch = pytest.MonkeyPatch()
    osdi = folder / "moobia.osdi"
    osdi.write_bytes(b"")
    monkeypatch.setattr(model_bench, "MODEL_OSDI", osdi)
    command = fake_ngspice(folder, setup(request.param))
    try:
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = model_bench.main([], environment(folder), command)
    finally:
        monkeypatch.undo()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.getvalue().splitlines()
                                                      if " = " in line and not line.startswith("#"))}
    return request.param, folder, status, figures, out.getvalue() + err.getvalue()


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_bench_prints_every_figure(bench):
    order, folder, status, figures, text = bench
    assert status == 0, text
    assert set(figures) == FIGURES
    assert all(math.isfinite(value) for value in figures.values())


def test_small_signal_and_supply(bench):
    order, folder, status, figures, text = bench
    assert figures["f_hp_hz"] == pytest.approx(CIRCUIT["f_hp"], rel=0.01)
    assert figures["f_lp_hz"] == pytest.approx(CIRCUIT["f_lp"], rel=0.01)
    assert figures["gain"] == pytest.approx(CIRCUIT["gain"], rel=1e-3)
    assert figures["gain_error_db"] == pytest.approx(0, abs=1e-3)
    assert figures["hp_error_pct"] == pytest.approx(0, abs=0.5)
    assert figures["v_rest_v"] == pytest.approx(CIRCUIT["rest_v"], rel=1e-9)
    assert figures["i_supply_ua"] == pytest.approx(CIRCUIT["supply_ua"] - 1.0, rel=1e-9)


def test_output_noise(bench):
    order, folder, status, figures, text = bench
    expected = output_noise_uvrms(CIRCUIT)
    assert figures["noise_circuit_uvrms"] == pytest.approx(expected, rel=2e-3)
    assert figures["noise_model_uvrms"] == pytest.approx(expected, rel=2e-3)
    assert figures["noise_error_pct"] == pytest.approx(0, abs=0.2)
    assert figures["white_nv"] == pytest.approx(math.sqrt(CIRCUIT["white"]) * 1e9, rel=0.01)
    assert figures["flicker_nv_1hz"] == pytest.approx(math.sqrt(CIRCUIT["flicker"]) * 1e9, rel=0.01)


def test_fitted_polynomial_limits_and_matches(bench):
    order, folder, status, figures, text = bench
    assert figures["a2_per_v"] == pytest.approx(CIRCUIT["a2"], rel=0.01)
    assert figures["a3_per_v2"] == pytest.approx(CIRCUIT["a3"], rel=0.01)
    assert figures["v_clip_low_mv"] == pytest.approx(1e3 * CIRCUIT["clip_low"], rel=1e-6)
    assert figures["v_clip_high_mv"] == pytest.approx(1e3 * CIRCUIT["clip_high"], rel=1e-6)
    assert figures["v_low_mv"] == pytest.approx(1e3 * CIRCUIT["v_low"], abs=1.5)
    assert figures["v_high_mv"] == pytest.approx(1e3 * CIRCUIT["v_high"], abs=1.5)

    # x_sat where the stand-in's model drift meets the transistors'
    knee = CIRCUIT["drift_knee_v"]
    x_sat = knee * (CIRCUIT["model_drift_v"] / CIRCUIT["drift_v"] - 1)
    assert figures["x_sat_mv"] == pytest.approx(1e3 * x_sat, rel=0.03)
    assert figures["drift_model_mv"] == pytest.approx(figures["drift_circuit_mv"], rel=0.03)
    assert figures["drift_circuit_mv"] == pytest.approx(1e3 * CIRCUIT["drift_v"], rel=1e-9)

    # rectify from the 4 mVpp shift, whose swing is 0.2 V
    assert figures["rectify_per_v"] == pytest.approx(2 * CIRCUIT["shift"]["4"] / 0.2 ** 2, rel=0.03)


def test_mean_shifts_against_the_settled_rest(bench):
    order, folder, status, figures, text = bench
    # the stand-in's output without signal over the last two periods
    times = np.arange(10000, 11001) * 50e-6
    settling = CIRCUIT["settle_v"] * (1 - np.exp(-times / CIRCUIT["settle_s"]))
    assert figures["rest_drift_circuit_mv"] == pytest.approx(1e3 * float(np.mean(settling)), abs=1e-3)
    assert figures["rest_drift_circuit_mv"] < -3

    # the settling cancels, and the stand-in's shaped sine adds its own mean
    for amplitude in (2, 4, 6):
        x = CIRCUIT["gain"] * amplitude / 2 * 1e-3 * np.sin(2 * math.pi * 40 * times)
        shaped = stand_in.clamp(x + CIRCUIT["a2"] * x ** 2 + CIRCUIT["a3"] * x ** 3, -CIRCUIT["v_low"], CIRCUIT["v_high"])
        expected = CIRCUIT["shift"][str(amplitude)] + float(np.mean(shaped))
        assert figures[f"shift_circuit_{amplitude}mvpp_mv"] == pytest.approx(1e3 * expected, abs=1e-3)


def record_errors(order, gain):
    """Expected R-wave error of each record, transistors and model: the first
    beat after the skip time has the larger factor."""
    errors = {"circuit": [], "model": []}
    for name, _, _ in model_bench.RECORDS:
        for source, (_, first, _) in zip(("circuit", "model"), LONG[order][name]):
            scale = 1 if source == "circuit" else gain / 100
            errors[source].append(100 * (first * scale - 1))
    return errors


@pytest.mark.parametrize("source, prefix, rest", [("circuit", "record", "circuit"), ("model", "model_record", "model")])
def test_worst_record(bench, source, prefix, rest):
    order, folder, status, figures, text = bench
    rest_v = CIRCUIT["rest_v"] if rest == "circuit" else figures["v_rest_v"]
    excursions = [excursion_mv(folder, f"{source}_{name}.txt", rest_v) for name, _, _ in model_bench.RECORDS]
    assert abs(excursions[0] - excursions[1]) > 10
    assert figures[f"{prefix}_excursion_mv"] == pytest.approx(max(excursions), rel=1e-6)

    # the largest error after the skip time, with its sign
    worst = max(record_errors(order, figures["gain"])[source], key=abs)
    assert figures[f"{prefix}_r_error_pct"] == pytest.approx(worst, abs=0.05)
    assert figures[f"{prefix}_r_error_abs_pct"] == pytest.approx(abs(worst), abs=0.05)


@pytest.mark.parametrize("prefix", ["record", "model_record"])
def test_headroom_takes_the_smaller_side(bench, prefix):
    order, folder, status, figures, text = bench
    low, high = figures["linear_low_mv"], figures["linear_high_mv"]
    assert abs(low - high) > 10
    assert figures[f"{prefix}_headroom_mv"] == pytest.approx(min(low, high) - figures[f"{prefix}_excursion_mv"],
                                                            abs=1e-3)


def test_records_largest_difference(bench):
    order, folder, status, figures, text = bench
    errors = record_errors(order, figures["gain"])
    r_differences = [abs(model - circuit) for circuit, model in zip(errors["circuit"], errors["model"])]
    excursion_differences = []
    for name, _, _ in model_bench.RECORDS:
        circuit = excursion_mv(folder, f"circuit_{name}.txt", CIRCUIT["rest_v"])
        model = excursion_mv(folder, f"model_{name}.txt", figures["v_rest_v"])
        excursion_differences.append(100 * abs(model - circuit) / circuit)
    assert abs(r_differences[0] - r_differences[1]) > 1
    assert figures["record_r_error_diff_pct"] == pytest.approx(max(r_differences), abs=0.05)
    assert figures["record_excursion_diff_pct"] == pytest.approx(max(excursion_differences), rel=1e-4)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_unmatched_parameter_prints_its_miss(tmp_path, monkeypatch, capsys):
    # A drift larger than any x_sat in the bracket gives the model
    circuit = dict(CIRCUIT, drift_v=0.35)
    status, figures, captured = run_bench(tmp_path, setup("larger first", circuit), monkeypatch, capsys)
    assert status == 0, captured.err
    # the smallest x_sat drifts furthest
    assert figures["x_sat_mv"] == pytest.approx(1e3 * model_bench.SATURATION_BRACKET_V[0], rel=1e-9)
    miss = 100 * abs(figures["drift_model_mv"] - 350) / 350
    assert miss > 10
    assert figures["match_miss_pct"] == pytest.approx(miss, rel=1e-3)
    assert "x_sat = " in captured.out and "% off" in captured.out


def test_matched_parameters_miss_nothing(bench):
    order, folder, status, figures, text = bench
    assert figures["match_miss_pct"] == 0


def test_bench_fails_without_compiled_model(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(model_bench, "MODEL_OSDI", tmp_path / "missing.osdi")
    assert model_bench.main([], environment(tmp_path), "false") == 1
    captured = capsys.readouterr()
    assert "no such OSDI library" in captured.err
    assert "noise_error_pct" not in captured.out


def test_bench_fails_on_simulator_error(tmp_path, capsys, monkeypatch):
    osdi = tmp_path / "moobia.osdi"
    osdi.write_bytes(b"")
    monkeypatch.setattr(model_bench, "MODEL_OSDI", osdi)
    assert model_bench.main([], environment(tmp_path), "false") == 1
    captured = capsys.readouterr()
    assert "exited with 1" in captured.err
    assert "noise_error_pct" not in captured.out


def test_bench_needs_its_environment(tmp_path, capsys):
    values = environment(tmp_path)
    del values["SIGNOFF_HEADER"]
    assert model_bench.main([], values, "false") == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_model_deck_uses_the_fitted_card(tmp_path):
    parameters = model.Parameters(gain=101, f_hp=0.7, f_lp=15e3, white=1e-15, flicker=1e-12, a2=0.0, a3=0.0,
                                  x_sat=0.1, v_rest=0.6, v_low=0.47, v_high=0.5, i_supply=10.4e-6)
    values = decks.settings(environment(tmp_path))
    deck = decks.sine_deck(values, 4.0, "out.txt", parameters=parameters)
    assert parameters.card() in deck.splitlines()
    assert "ndut vdd 0 inp inn out ibias moobia_fit" in deck
    assert ".param side_peak=1m" in deck.splitlines()
    assert "xdut" not in deck


def test_small_signal_deck_measures_both_corners(tmp_path):
    values = decks.settings(environment(tmp_path))
    lines = model_bench.small_signal_deck(values, None, "out.txt").splitlines()
    assert "meas ac hp_edge when gain=edge rise=1" in lines
    assert "meas ac lp_edge when gain=edge fall=last" in lines
    assert 'echo "circuit_hp_hz = $&hp_edge"' in lines
    assert 'echo "circuit_lp_hz = $&lp_edge"' in lines
    assert lines.index("op") < lines.index("ac dec 40 0.01 1e6") < lines.index("noise v(out) vsp dec 20 0.5 2e5")
