# ------------------------------------------------------------------------------
# test_search.py: log bisection and the dynamic-range bench
# ------------------------------------------------------------------------------

import importlib.util
import math
import re
import sys
from pathlib import Path

import pytest

from moobia import bench, search

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("dr", ROOT / "benches" / "dr.py")
dr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dr)


def counted(function):
    calls = []

    def wrapper(amplitude):
        calls.append(amplitude)
        return function(amplitude)

    return wrapper, calls


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def test_known_crossing():
    function, calls = counted(lambda amplitude: amplitude ** 2)
    crossing = search.bisect_log(function, 10.0, 1.0, 100.0, 1e-3, 20)
    assert crossing.amplitude == pytest.approx(math.sqrt(10), rel=1e-3)
    assert crossing.low <= math.sqrt(10) <= crossing.high
    assert len(calls) == len(crossing.evaluations) == search.evaluations_needed(1.0, 100.0, 1e-3)


def test_falling_function():
    crossing = search.bisect_log(lambda amplitude: 1 / amplitude, 0.25, 1.0, 100.0, 1e-3, 20)
    assert crossing.amplitude == pytest.approx(4.0, rel=1e-3)


def test_dynamic_range_settings_fit_the_budget():
    # THD rising as the cube of amplitude, 1% at 4 * 10^(1/3) mVpp
    function, calls = counted(lambda mvpp: 0.1 * (mvpp / 4) ** 3)
    crossing = search.interpolate_log(function, dr.THD_TARGET_PCT, *dr.BRACKET_MVPP, dr.TOLERANCE, dr.MAX_TRANSIENTS)
    assert len(calls) <= 4
    assert crossing.amplitude == pytest.approx(4 * 10 ** (1 / 3), rel=0.03)


def test_bracket_ends_in_both_orders():
    forward = search.bisect_log(lambda amplitude: amplitude ** 2, 10.0, 1.0, 100.0, 1e-3, 20)
    backward = search.bisect_log(lambda amplitude: amplitude ** 2, 10.0, 100.0, 1.0, 1e-3, 20)
    assert forward.amplitude == backward.amplitude


@pytest.mark.parametrize("target", [0.5, 2e4])
def test_bracket_without_crossing(target):
    function, calls = counted(lambda amplitude: amplitude ** 2)
    with pytest.raises(search.SearchError, match="no crossing"):
        search.bisect_log(function, target, 1.0, 100.0, 1e-3, 20)
    assert len(calls) == 2


def test_value_not_finite():
    with pytest.raises(search.SearchError, match="not finite"):
        search.bisect_log(lambda amplitude: math.nan if amplitude > 5 else amplitude, 3.0, 1.0, 100.0, 1e-3, 20)


def test_budget_too_small_runs_nothing():
    function, calls = counted(lambda amplitude: amplitude)
    with pytest.raises(search.SearchError, match="needs 9 evaluations"):
        search.bisect_log(function, 3.0, 2.0, 40.0, 0.02, 8)
    assert not calls


@pytest.mark.parametrize("low, high", [(0.0, 10.0), (-1.0, 10.0), (5.0, 5.0), (1.0, math.inf)])
def test_bad_bracket(low, high):
    with pytest.raises(search.SearchError, match="bracket"):
        search.bisect_log(lambda amplitude: amplitude, 3.0, low, high, 1e-3, 20)


# ------------------------------------------------------------------------------
# Interpolating search
# ------------------------------------------------------------------------------

# THD from the 4 mVpp row to clipping: a gentle slope, then a knee near 6.5 mVpp
def knee(mvpp):
    return 0.05 * (mvpp / 2) ** 1.5 + (mvpp / 6.5) ** 12


@pytest.mark.parametrize("function, target", [
    (lambda amplitude: amplitude ** 2, 10.0),
    (lambda amplitude: 1 / amplitude, 0.25),
    (lambda amplitude: 1e-3 * math.exp(amplitude), 1.0),
    (knee, 1.0),
])
def test_interpolation_brackets_the_crossing(function, target):
    crossing = search.interpolate_log(function, target, 1.0, 40.0, 0.03, 12)
    assert crossing.high / crossing.low <= 1.03 ** 2 * (1 + 1e-12)
    assert (function(crossing.low) - target) * (function(crossing.high) - target) <= 0
    assert crossing.low <= crossing.amplitude <= crossing.high


def test_interpolated_crossing_of_a_power_law():
    crossing = search.interpolate_log(lambda amplitude: 0.1 * (amplitude / 4) ** 3, 1.0, 4.0, 10.0, 0.03, 8)
    assert crossing.amplitude == pytest.approx(4 * 10 ** (1 / 3), rel=1e-9)


def test_interpolation_closes_on_a_knee():
    function, calls = counted(knee)
    crossing = search.interpolate_log(function, 1.0, *dr.BRACKET_MVPP, dr.TOLERANCE, dr.MAX_TRANSIENTS)
    assert len(calls) <= 6
    exact = search.bisect_log(knee, 1.0, 6.0, 7.0, 1e-6, 40).amplitude
    assert crossing.amplitude == pytest.approx(exact, rel=0.03)


@pytest.mark.parametrize("function, target, crossing_at", [
    (lambda amplitude: 1e-3 * math.exp(amplitude), 1.0, math.log(1e3)),
    (lambda amplitude: 1 - math.exp(-amplitude / 5), 0.9, 5 * math.log(10)),
])
def test_one_sided_approach_is_cut_short(function, target, crossing_at):
    # Plain regula falsi creeps up on these crossings from one side in 11
    # and 12 calls.
    function, calls = counted(function)
    crossing = search.interpolate_log(function, target, 1.0, 40.0, 0.03, 8)
    assert crossing.low <= crossing_at <= crossing.high
    assert len(calls) <= 8


def test_interpolation_in_both_orders():
    forward = search.interpolate_log(knee, 1.0, 4.0, 10.0, 0.03, 8)
    backward = search.interpolate_log(knee, 1.0, 10.0, 4.0, 0.03, 8)
    assert forward.amplitude == backward.amplitude


def test_interpolation_keeps_to_its_budget():
    function, calls = counted(knee)
    with pytest.raises(search.SearchError, match="within 3 evaluations"):
        search.interpolate_log(function, 1.0, 2.0, 40.0, 0.03, 3)
    assert len(calls) == 3


@pytest.mark.parametrize("target", [0.5, 2e4])
def test_interpolation_without_crossing(target):
    function, calls = counted(lambda amplitude: amplitude ** 2)
    with pytest.raises(search.SearchError, match="no crossing"):
        search.interpolate_log(function, target, 1.0, 100.0, 0.03, 8)
    assert len(calls) == 2


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, None])
def test_interpolation_needs_positive_values(value):
    with pytest.raises(search.SearchError, match="not finite and positive"):
        search.interpolate_log(lambda amplitude: value if amplitude > 5 else amplitude, 3.0, 1.0, 100.0, 0.03, 8)


@pytest.mark.parametrize("target", [0.0, -1.0, math.inf])
def test_interpolation_needs_a_positive_target(target):
    with pytest.raises(search.SearchError, match="target"):
        search.interpolate_log(lambda amplitude: amplitude, target, 1.0, 100.0, 0.03, 8)


# ------------------------------------------------------------------------------
# Dynamic-range decks
# ------------------------------------------------------------------------------

def circuit_lines(text):
    """Element lines and analysis settings of a deck, outside the includes and comments."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*") or words[0].lower() in (".include", ".param", ".end", "wrdata"):
            continue
        lines.append(" ".join(words))
    return lines


def values_for(folder):
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* header\n.temp 27\n.param vdd=1.2\n.control\npre_osdi /nowhere/psp103.osdi\n.endc\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}


def test_deck_head(tmp_path):
    values = bench.settings(values_for(tmp_path))
    lines = bench.sine_deck(values, 4.0, "out.txt").splitlines()
    assert lines[0].startswith("* ")
    assert lines[1:6] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}",
                          f".include {ROOT / 'ip' / 'moobia.spice'}", f".include {ROOT / 'benches' / 'electrode.inc'}",
                          f".include {ROOT / 'benches' / 'pins_tran.inc'}"]
    assert ".param vdd=1.2" in lines


def test_thd_deck_is_the_thd_bench(tmp_path):
    values = bench.settings(values_for(tmp_path))
    text = (ROOT / "benches" / "thd.sp").read_text()
    step = re.search(r"^tran (\S+) 2 0 ", text, re.M)[1]
    deck = bench.sine_deck(values, 4.0, "out.txt", stop_s=2, rest=True, step=step)
    assert circuit_lines(deck) == circuit_lines(text)
    assert ".param side_peak=1m" in text.splitlines()
    assert ".param side_peak=2.5m" in bench.sine_deck(values, 10.0, "out.txt").splitlines()


def test_sine_deck_rest_runs_first_without_signal(tmp_path):
    values = bench.settings(values_for(tmp_path))
    lines = circuit_lines(bench.sine_deck(values, 6.0, "out.txt", rest=True, step="20u"))
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert [lines[index] for index in runs] == ["tran 20u 0.55 0 20u"] * 2
    assert lines[runs[0] - 3:runs[0]] == ["alterparam side_peak=0", "reset", "save out"]
    assert lines[runs[1] - 3:runs[1]] == ["alterparam side_peak=1.5m", "reset", "save out xdut.xref.vmid"]
    assert "meas tran rest_mean avg v(out) from=0.4125 to=0.55" in lines
    assert "meas tran out_mean avg v(out) from=0.4125 to=0.55" in lines
    assert "let mean_shift_mv = (out_mean - {$rest_plot}.rest_mean) * 1000" in lines[runs[1]:]


def test_sine_deck_without_rest_prints_no_mean_shift(tmp_path):
    values = bench.settings(values_for(tmp_path))
    deck = bench.sine_deck(values, 4.0, "out.txt")
    assert [line for line in deck.splitlines() if line.startswith("tran ")] == ["tran 50u 0.55 0 50u"]
    assert "mean_shift" not in deck and "alterparam" not in deck


def test_rest_deck_has_no_signal(tmp_path):
    values = bench.settings(values_for(tmp_path))
    lines = bench.rest_deck(values, "rest.txt").splitlines()
    assert ".param side_peak=0m" in lines
    assert [line for line in lines if line.startswith("tran ")] == ["tran 50u 0.55 0 50u"]
    assert "wrdata rest.txt v(out)" in lines


def test_noise_deck_is_the_noise_bench(tmp_path):
    values = bench.settings(values_for(tmp_path))
    noise_bench = circuit_lines((ROOT / "benches" / "noise.sp").read_text())
    deck = circuit_lines(bench.noise_deck(values, "out.txt", "dynamic range, input-referred noise"))
    elements = [line for line in noise_bench if re.match(r"[a-z]", line) and not line.startswith(("set", "let", "meas", "echo", "op", "ac "))]
    assert [line for line in deck if line in elements] == [line for line in elements if not line.startswith("noise")]
    assert "noise v(out) vsp dec 20 0.5 2e5" in deck


# ------------------------------------------------------------------------------
# Dynamic-range runs against a fake simulator
# ------------------------------------------------------------------------------

FAKE = '''#!{python}
import math, re, sys
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
output = re.search(r"^wrdata (\\S+)", deck, re.M)[1]
if "{mode}" == "error":
    print("Error: unknown subckt: xdut")
if "{mode}" == "silent":
    sys.exit(0)
if "noise v(out)" in deck:
    rows = [0.5 * 10 ** (k / 20) for k in range(113)]
    text = " frequency inoise_spectrum onoise_spectrum\\n"
    text += "".join(f" {{f:.8e}} 5.0e-08 5.0e-06\\n" for f in rows)
else:
    peak = float(re.search(r"^\\.param side_peak=(\\S+)m$", deck, re.M)[1]) * 4
    distortion = 0.1 * (peak / 4) ** 3 / 100
    text = " time v(out)\\n"
    for step in range(7501):
        t = step * 10e-6
        angle = 2 * math.pi * 40 * t
        text += f" {{t:.8e}} {{0.6 + 0.1 * math.sin(angle) + 0.1 * distortion * math.sin(3 * angle):.10e}}\\n"
Path(output).write_text(text)
sys.exit({status})
'''


def fake_ngspice(folder, mode="normal", status=0):
    path = folder / "fake_ngspice"
    path.write_text(FAKE.format(python=sys.executable, mode=mode, status=status))
    path.chmod(0o755)
    return str(path)


def test_dynamic_range_known_answer(tmp_path, capsys):
    command = fake_ngspice(tmp_path)
    assert dr.main([], values_for(tmp_path), command) == 0
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}
    crossing_mvpp = 4 * 10 ** (1 / 3)
    noise_v = 50e-9 * math.sqrt(249)
    assert figures["noise_uvrms"] == pytest.approx(noise_v * 1e6, rel=1e-5)
    assert figures["thd_amplitude_mvpp"] == pytest.approx(crossing_mvpp, rel=0.03)
    expected = 20 * math.log10(crossing_mvpp * 1e-3 / (2 * math.sqrt(2)) / noise_v)
    assert figures["dr_db"] == pytest.approx(expected, abs=20 * math.log10(1.03))
    assert len(re.findall(r"# transient \d+:", out)) <= 8
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"


@pytest.mark.parametrize("mode, status, message", [
    ("normal", 1, "exited with 1"),
    ("error", 0, "unknown subckt"),
    ("silent", 0, "wrote no dr_spectrum.txt"),
])
def test_simulator_failure(tmp_path, capsys, mode, status, message):
    command = fake_ngspice(tmp_path, mode, status)
    assert dr.main([], values_for(tmp_path), command) == 1
    captured = capsys.readouterr()
    assert "dr_db" not in captured.out
    assert message in captured.err


def test_missing_environment(tmp_path, capsys):
    values = values_for(tmp_path)
    del values["SIGNOFF_NETLIST"]
    assert dr.main([], values, "false") == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err
    values = values_for(tmp_path)
    (tmp_path / "cells.spice").unlink()
    assert dr.main([], values, "false") == 1
    assert "no such file" in capsys.readouterr().err


def test_osdi_lines_written_without_header_osdi(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.temp 27\n")
    assert any(bench.OSDI_FOLDER.glob("*.osdi")), f"{bench.OSDI_FOLDER}: no OSDI libraries in the PDK"
    bench.write_spiceinit(tmp_path, header)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert any(line.startswith("osdi '") and "psp103.osdi" in line for line in lines)


def test_missing_osdi_libraries_fail(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.temp 27\n")
    monkeypatch.setattr(bench, "OSDI_FOLDER", tmp_path / "osdi")
    with pytest.raises(bench.BenchError, match="no OSDI libraries"):
        bench.write_spiceinit(tmp_path, header)
