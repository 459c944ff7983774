# ------------------------------------------------------------------------------
# test_record.py: R-wave gain error and excursion of output records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from moobia import ecg, record

REST = 0.6
GAIN = 100.0


@pytest.fixture(scope="module")
def source():
    times, wave, _, beats = ecg.record(10.0, 72)
    return times, wave, beats, record.r_amplitudes(times, wave, beats, 2.0)


def per_beat(times, beats, factors):
    # Each beat's factor holds from halfway after the beat before it.
    edges = (beats[1:] + beats[:-1]) / 2
    return np.asarray(factors)[np.searchsorted(edges, times)]


def write_wrdata(path, times, columns):
    names = ["time"] + list(columns)
    rows = "".join(" " + "  ".join(f"{value:.12e}" for value in row) + "\n"
                   for row in zip(times, *columns.values()))
    path.write_text(" " + " ".join(f"{name:<15}" for name in names) + "\n" + rows)
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_input_r_amplitudes(source):
    times, wave, beats, input_r = source
    assert input_r.size == np.count_nonzero(beats >= 2.0)
    assert input_r == pytest.approx(np.full(input_r.size, 1e-3), rel=0.01)


def test_exact_gain_with_ramp(source):
    times, wave, beats, input_r = source
    ramp = 10e-3 * times / 10.0
    result = record.figures(times, REST + GAIN * wave + ramp, REST, beats, input_r, GAIN)
    assert result["r_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert result["beats_measured"] == input_r.size
    assert result["excursion_mv"] == pytest.approx(1e3 * (GAIN * 1e-3 + 10e-3 * beats[-1] / 10.0), rel=1e-6)
    assert "headroom_mv" not in result


def test_rest_column_and_headroom(source):
    times, wave, beats, input_r = source
    rest = REST + 2e-3 * times / 10.0
    result = record.figures(times, rest + GAIN * wave, rest, beats, input_r, GAIN, linear_peak_volts=0.08)
    assert result["excursion_mv"] == pytest.approx(100.0, rel=1e-6)
    assert result["headroom_mv"] == pytest.approx(-20.0, rel=1e-5)
    assert result["r_error_pct"] == pytest.approx(0.0, abs=0.05)


def test_excursion_below_rest(source):
    # The baseline sits 150 mV below rest, so the R peaks stay below it too.
    times, wave, beats, input_r = source
    out = REST - 0.15 + GAIN * wave
    result = record.figures(times, out, REST, beats, input_r, GAIN, linear_peak_volts=0.2)
    expected = 1e3 * (0.15 - GAIN * float(np.min(wave)))
    assert float(np.max(out)) < REST
    assert result["excursion_mv"] == pytest.approx(expected, rel=1e-9)
    assert result["headroom_mv"] == pytest.approx(200.0 - expected, rel=1e-9)
    assert result["r_error_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("factor, expected", [(2.0, 100.0), (0.5, -50.0), (1.01, 1.0)])
def test_gain_error_is_seen(source, factor, expected):
    times, wave, beats, input_r = source
    result = record.figures(times, REST + factor * GAIN * wave, REST, beats, input_r, GAIN)
    assert result["r_error_pct"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("first, second, expected", [
    (1.03, 0.95, -5.0),
    (0.95, 1.03, -5.0),
    (1.05, 0.97, 5.0),
    (0.97, 1.05, 5.0),
])
def test_worst_beat_whatever_the_order(source, first, second, expected):
    times, wave, beats, input_r = source
    factors = np.ones(beats.size)
    factors[-4], factors[-2] = first, second
    out = REST + GAIN * wave * per_beat(times, beats, factors)
    result = record.figures(times, out, REST, beats, input_r, GAIN)
    assert result["r_error_pct"] == pytest.approx(expected, abs=0.01)


def test_beats_before_skip_or_outside_are_left_out(source):
    times, wave, beats, _ = source
    factors = np.ones(beats.size)
    factors[0] = 3.0
    out = REST + GAIN * wave * per_beat(times, beats, factors)
    late = beats[-1] - 10e-3
    inside = times <= late
    shifted = np.append(beats, late + 0.5)
    measured = record.r_amplitudes(times[inside], wave[inside], shifted, 2.0)
    result = record.figures(times[inside], out[inside], REST, shifted, measured, GAIN)
    assert result["beats_measured"] == np.count_nonzero((beats >= 2.0) & (beats < late))
    assert result["r_error_pct"] == pytest.approx(0.0, abs=0.01)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_no_beat_qualifies_fails(source):
    times, wave, beats, input_r = source
    with pytest.raises(ValueError):
        record.figures(times, REST + GAIN * wave, REST, beats, 1e-3, GAIN, skip_s=12.0)


def test_input_count_mismatch_fails(source):
    times, wave, beats, input_r = source
    with pytest.raises(ValueError):
        record.figures(times, REST + GAIN * wave, REST, beats, input_r[:-1], GAIN)


def test_coarse_record_fails(source):
    times, wave, beats, _ = source
    coarse = times[::100]
    with pytest.raises(ValueError):
        record.r_amplitudes(coarse, wave[::100], beats, 2.0)


def test_not_finite_output_fails(source):
    times, wave, beats, input_r = source
    out = REST + GAIN * wave
    out[len(out) // 2] = np.nan
    with pytest.raises(ValueError):
        record.figures(times, out, REST, beats, input_r, GAIN)


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def wrdata(tmp_path_factory, source):
    times, wave, beats, _ = source
    ramp = 5e-3 * times / 10.0
    columns = {"v(out)": REST + 2 * GAIN * wave + ramp, "v(ref)": np.full_like(times, REST)}
    return write_wrdata(tmp_path_factory.mktemp("record") / "out.txt", times, columns)


def test_figures_from_file(wrdata, source):
    times, wave, beats, input_r = source
    read_times, out = record.read_wrdata(wrdata)
    assert read_times == pytest.approx(times, rel=1e-11)
    result = record.figures(read_times, out, REST, beats, input_r, GAIN, linear_peak_volts=0.3)
    assert result["r_error_pct"] == pytest.approx(100.0, abs=0.2)
    assert result["excursion_mv"] == pytest.approx(200.0 + 5.0 * beats[-1] / 10.0, abs=1e-3)
    assert result["headroom_mv"] == pytest.approx(300.0 - result["excursion_mv"], abs=1e-6)
    assert record.read_wrdata(wrdata, "v(ref)")[1] == pytest.approx(np.full(times.size, REST), rel=1e-12)


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "no column", "time not first", "time falls"])
def test_bad_files_fail(wrdata, tmp_path, case):
    lines = wrdata.read_text().splitlines()
    path = tmp_path / "bad.txt"
    column = "v(out)"
    if case == "empty":
        path.write_text("")
    elif case == "garbled":
        lines[len(lines) // 2] = " 3.1e+00  oops  0.6"
    elif case == "no column":
        column = "v(gone)"
    elif case == "time not first":
        lines[0] = lines[0].replace("time", "freq")
    elif case == "time falls":
        lines[5], lines[6] = lines[6], lines[5]
    if case not in ("missing", "empty"):
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        record.read_wrdata(path, column)
