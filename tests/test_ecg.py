# ------------------------------------------------------------------------------
# test_ecg.py: synthetic ECG record and PWL source
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from moobia import ecg


def parse_pwl(path):
    # Comments are dropped and continuation lines joined, as ngspice reads a deck.
    cards = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    assert len(cards) == 1
    head, body = cards[0].split("(", 1)
    name, node_p, node_n, kind = head.split()
    assert kind.lower() == "pwl"
    assert body.rstrip().endswith(")")
    numbers = np.array([float(word) for word in body.rstrip()[:-1].split()])
    assert numbers.size % 2 == 0
    return name, node_p, node_n, numbers[0::2], numbers[1::2]


# ------------------------------------------------------------------------------
# Beats
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rate", [60, 72, 90, 120])
def test_rate_gives_beat_count(rate):
    beats = ecg.beat_times(10.0, rate)
    interval = 60.0 / rate
    assert beats.size == math.floor((10.0 - 0.3) / interval) + 1
    assert beats[0] == pytest.approx(0.3)
    assert np.diff(beats) == pytest.approx(np.full(beats.size - 1, interval))
    assert beats[-1] < 10.0


@pytest.mark.parametrize("duration, rate", [(10.0, 29.0), (10.0, 201.0), (0.0, 72.0), (-1.0, 72.0)])
def test_bad_rate_or_duration_fails(duration, rate):
    with pytest.raises(ValueError):
        ecg.beat_times(duration, rate)


def test_jitter_is_reproducible_and_bounded():
    first = ecg.beat_times(20.0, 72, jitter=0.1, seed=4)
    again = ecg.beat_times(20.0, 72, jitter=0.1, seed=4)
    other = ecg.beat_times(20.0, 72, jitter=0.1, seed=5)
    assert np.array_equal(first, again)
    assert not np.array_equal(first[:5], other[:5])
    intervals = np.diff(first)
    assert np.all(intervals >= 0.9 * 60 / 72) and np.all(intervals <= 1.1 * 60 / 72)
    assert np.ptp(intervals) > 0.01


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rate, jitter, r_volts", [(60, 0.0, 1e-3), (72, 0.0, 1e-3), (120, 0.2, 2e-3)])
def test_r_peak_at_beats(rate, jitter, r_volts):
    times, wave, _, beats = ecg.record(10.0, rate, jitter=jitter, r_volts=r_volts)
    at_beats = wave[np.searchsorted(times, beats)]
    assert times[np.searchsorted(times, beats)] == pytest.approx(beats, abs=1e-12)
    assert at_beats == pytest.approx(np.full(beats.size, r_volts), rel=1e-3)
    for beat, peak in zip(beats, at_beats):
        near = np.abs(times - beat) <= 15e-3
        assert np.max(wave[near]) == pytest.approx(peak, rel=1e-9)


def test_textbook_shape():
    beat = 1.0
    scale = 2.0
    points = beat + np.array([-0.9, -0.160, -0.040, 0.040, 0.250, 0.95])
    values = ecg.ecg(points, [beat], r_volts=scale * 1e-3) / scale
    far_before, p_wave, q_wave, s_wave, t_wave, far_after = values
    assert p_wave == pytest.approx(0.15e-3, rel=0.05)
    assert t_wave == pytest.approx(0.30e-3, rel=0.05)
    assert -0.15e-3 < q_wave < 0
    assert -0.40e-3 < s_wave < 0
    assert abs(far_before) < 1e-9 and abs(far_after) < 1e-9


def test_crowded_beats_fail():
    with pytest.raises(ValueError):
        ecg.ecg(np.linspace(0.0, 1.0, 101), [0.3, 0.4])


def test_offset_start_and_end():
    times = np.linspace(0.0, 10.0, 101)
    values = ecg.offset(times, start_volts=50e-3, drift_volts=50e-3, duration_s=10.0)
    assert values[0] == pytest.approx(50e-3)
    assert values[-1] == pytest.approx(100e-3)
    assert values[50] == pytest.approx(75e-3)
    falling = ecg.offset(times, start_volts=-20e-3, drift_volts=-30e-3)
    assert falling[0] == pytest.approx(-20e-3)
    assert falling[-1] == pytest.approx(-50e-3)


def test_record_offset_spans_the_record():
    times, _, electrode, _ = ecg.record(4.0, 72, drift_volts=-40e-3)
    assert times[0] == 0.0 and times[-1] == pytest.approx(4.0)
    assert electrode[0] == pytest.approx(50e-3)
    assert electrode[-1] == pytest.approx(10e-3)


# ------------------------------------------------------------------------------
# PWL source
# ------------------------------------------------------------------------------

def test_pwl_reads_back_equal(tmp_path):
    times, wave, electrode, _ = ecg.record(3.0, 72)
    volts = wave + electrode
    path = tmp_path / "ecg.inc"
    ecg.write_pwl(path, "vecg", "sp", "sn", times, volts)
    name, node_p, node_n, read_times, read_volts = parse_pwl(path)
    assert (name, node_p, node_n) == ("vecg", "sp", "sn")
    assert np.all(np.diff(read_times) > 0)
    assert read_times == pytest.approx(times, rel=1e-9, abs=1e-15)
    assert read_volts == pytest.approx(volts, rel=1e-9)
    assert max(len(line) for line in path.read_text().splitlines()) < 200


@pytest.mark.parametrize("times, volts", [
    ([0.0, 2e-3, 1e-3], [0.0, 1.0, 2.0]),
    ([0.0, 1e-3, 1e-3], [0.0, 1.0, 2.0]),
    ([0.0, 1e-3, 2e-3], [0.0, math.nan, 2.0]),
    ([0.0, 1e-3, math.nan], [0.0, 1.0, 2.0]),
    ([], []),
    ([0.0, 1e-3], [0.0]),
])
def test_bad_pwl_fails(tmp_path, times, volts):
    path = tmp_path / "bad.inc"
    with pytest.raises(ValueError):
        ecg.write_pwl(path, "vecg", "sp", "sn", times, volts)
    assert not path.exists()


# ------------------------------------------------------------------------------
# Thinned PWL points
# ------------------------------------------------------------------------------

def test_thin_ramp_keeps_its_ends():
    times = np.linspace(0.0, 1.0, 101)
    assert list(ecg.thin(times, 3e-3 * times, 1e-9)) == [0, 100]


def test_thin_keeps_within_tolerance():
    times, heart, offset, _ = ecg.record(4.0, 90, 1e-3, 20e-3)
    volts = heart + offset
    for tolerance in (1e-8, 1e-7):
        kept = ecg.thin(times, volts, tolerance)
        assert kept[0] == 0 and kept[-1] == times.size - 1 and np.all(np.diff(kept) > 0)
        error = np.abs(np.interp(times, times[kept], volts[kept]) - volts)
        assert tolerance / 10 < error.max() <= tolerance
    assert ecg.thin(times, volts, 1e-7).size < ecg.thin(times, volts, 1e-8).size < times.size


def test_thin_keeps_a_lone_corner():
    times = np.arange(11.0)
    volts = np.zeros(11)
    volts[4] = 1.0
    assert list(ecg.thin(times, volts, 0.01)) == [0, 3, 4, 5, 10]
    assert list(ecg.thin(times[::-1] * -1, volts[::-1], 0.01)) == [0, 5, 6, 7, 10]


@pytest.mark.parametrize("times, volts, tolerance", [
    ([0.0, 1.0], [0.0], 1e-9),
    ([0.0, 0.0, 1.0], [0.0, 1.0, 2.0], 1e-9),
    ([0.0, 1.0], [0.0, math.nan], 1e-9),
    ([0.0, 1.0], [0.0, 1.0], 0.0),
    ([], [], 1e-9),
])
def test_bad_thin_input_fails(times, volts, tolerance):
    with pytest.raises(ValueError):
        ecg.thin(times, volts, tolerance)
