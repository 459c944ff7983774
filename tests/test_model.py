# ------------------------------------------------------------------------------
# test_model.py: model parameter fits
# ------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from moobia import model


# ------------------------------------------------------------------------------
# Gain and noise
# ------------------------------------------------------------------------------

def test_midband_gain_known_answer():
    at_40 = 20 * math.log10(100 / math.hypot(1, 0.7 / 40) / math.hypot(1, 40 / 15e3))
    assert model.midband_gain(at_40, 40, 0.7, 15e3) == pytest.approx(100, rel=1e-12)
    assert model.midband_gain(at_40 - 20 * math.log10(2), 40, 0.7, 15e3) == pytest.approx(50, rel=1e-12)


@pytest.mark.parametrize("f_hp, f_lp", [(50, 15e3), (0.7, 30), (0, 15e3), (math.nan, 15e3)])
def test_midband_gain_refuses_poles_that_miss(f_hp, f_lp):
    with pytest.raises(model.FitError):
        model.midband_gain(40, 40, f_hp, f_lp)


def test_noise_fit_known_parts():
    frequency = np.logspace(0, 3.5, 71)
    white, flicker = model.fit_noise(frequency, np.sqrt(2e-15 + 5e-13 / frequency), 1, 2e3)
    assert white == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert flicker == pytest.approx(5e-13, rel=1e-6, abs=0)


def test_noise_fit_flat_spectrum():
    frequency = np.logspace(0, 3, 61)
    white, flicker = model.fit_noise(frequency, np.full_like(frequency, 50e-9), 1, 250)
    assert white == pytest.approx(2.5e-15, rel=1e-6, abs=0)
    assert flicker == pytest.approx(0, abs=1e-25)


@pytest.mark.parametrize("density", [np.full(61, math.nan), np.zeros(61), -np.ones(61)])
def test_noise_fit_refuses_garbled_spectrum(density):
    with pytest.raises(model.FitError):
        model.fit_noise(np.logspace(0, 3, 61), density, 1, 250)


def test_noise_fit_needs_points_in_band():
    with pytest.raises(model.FitError):
        model.fit_noise(np.array([1.0, 1e3]), np.array([1e-7, 1e-8]), 1, 250)


def test_scale_to_band_keeps_shape():
    white, flicker = model.scale_to_band(1e-15, 1e-13, 4e-12, 1, 250)
    assert white * 249 + flicker * math.log(250) == pytest.approx(4e-12, rel=1e-12, abs=0)
    assert flicker / white == pytest.approx(100, rel=1e-12)


@pytest.mark.parametrize("model_value, circuit, expected", [(1.1, 1.0, 10), (0.5, 1.0, -50), (2.0, 1.0, 100)])
def test_error_pct(model_value, circuit, expected):
    assert model.error_pct(model_value, circuit) == pytest.approx(expected)


def test_error_pct_refuses_zero_reference():
    with pytest.raises(model.FitError):
        model.error_pct(1.0, 0.0)


# ------------------------------------------------------------------------------
# Polynomial and linear range
# ------------------------------------------------------------------------------

def sine_record(peak, a2, a3, phase, rest=0.6):
    times = np.arange(0, 0.1, 10e-6)
    x = peak * np.sin(2 * math.pi * 40 * times + phase)
    return times, rest + x + a2 * x ** 2 + a3 * x ** 3


@pytest.mark.parametrize("a2, a3, phase", [(0.3, -0.8, 0.4), (-0.3, 0.8, 2.0), (0.05, 2.0, -1.0)])
def test_polynomial_known_terms_and_signs(a2, a3, phase):
    records = [model.signed_harmonics(*sine_record(peak, a2, a3, phase), 40, 2) for peak in (0.1, 0.2)]
    fitted = model.fit_polynomial(records)
    assert fitted == pytest.approx((a2, a3), rel=1e-6)


def test_polynomial_order_of_amplitudes():
    records = [model.signed_harmonics(*sine_record(peak, 0.2, -0.5, 0.3), 40, 2) for peak in (0.1, 0.25)]
    assert model.fit_polynomial(records) == pytest.approx(model.fit_polynomial(records[::-1]), rel=1e-12)


def test_polynomial_sees_a_doubled_term():
    single = [model.signed_harmonics(*sine_record(peak, 0.1, 0.4, 0.0), 40, 2) for peak in (0.1, 0.2)]
    double = [model.signed_harmonics(*sine_record(peak, 0.2, 0.8, 0.0), 40, 2) for peak in (0.1, 0.2)]
    assert model.fit_polynomial(double)[0] == pytest.approx(2 * model.fit_polynomial(single)[0], rel=1e-6)
    assert model.fit_polynomial(double)[1] == pytest.approx(2 * model.fit_polynomial(single)[1], rel=1e-3)


def test_polynomial_needs_two_different_amplitudes():
    record = model.signed_harmonics(*sine_record(0.2, 0.1, 0.1, 0.0), 40, 2)
    with pytest.raises(model.FitError):
        model.fit_polynomial([record])
    with pytest.raises(model.FitError):
        model.fit_polynomial([record, record])


def parameters_with(a2, a3):
    return model.Parameters(gain=101, f_hp=0.7, f_lp=15e3, white=1e-15, flicker=1e-12, a2=a2, a3=a3, x_sat=0.1,
                            v_rest=0.6, v_low=0.47, v_high=0.5, i_supply=10.4e-6, knee=0.04)


def test_monotonic_polynomial_passes():
    model.check_monotonic(parameters_with(-0.03, 0.05))


@pytest.mark.parametrize("a2, a3", [(-0.07, -3.0), (0.0, -2.0), (1.5, 0.0)])
def test_folding_polynomial_fails(a2, a3):
    with pytest.raises(model.FitError):
        model.check_monotonic(parameters_with(a2, a3))


def test_clamped_polynomial_never_folds():
    parameters = dataclasses.replace(parameters_with(-0.07, -0.3), x_max=0.6)
    model.check_monotonic(parameters)
    output = model.static_output(np.linspace(-5, 5, 10001), parameters)
    assert np.all(np.diff(output) >= -1e-12)


def test_linear_range_of_the_limits():
    low, high = model.linear_range(parameters_with(0.0, 0.0))
    share = 1 - 10 ** (-1 / 20)
    swing = 0.5 + 0.04 * math.log(share / (1 - share))
    assert high == pytest.approx(swing - 0.04 * math.log1p(math.exp((swing - 0.5) / 0.04)), abs=1e-4)
    assert low < high


def test_card_holds_every_parameter():
    parameters = parameters_with(-0.02, 0.05)
    card = parameters.card()
    assert card.startswith(".model moobia_fit moobia_model ")
    for name in ("gain=101 ", "f_hp=0.7 ", "x_sat=0.1 ", "v_high=0.5 ", "knee=0.04 ", "x_max=1"):
        assert name in card + " "
