# ------------------------------------------------------------------------------
# model.py: parameter fits of the behavioural amplifier model
# ------------------------------------------------------------------------------
"""Fits of model/moobia.va to transistor runs: midband gain and the two
poles, a white plus flicker input noise density, the second and third
order terms of the output polynomial from the signed harmonics of sines,
and the linear range that the fitted limits leave."""

import math
from dataclasses import dataclass, fields

import numpy as np

from moobia import thd


class FitError(ValueError):
    """Data from which a parameter cannot be fitted."""


@dataclass
class Parameters:
    gain:      float
    f_hp:      float
    f_lp:      float
    white:     float
    flicker:   float
    a2:        float
    a3:        float
    x_sat:     float
    v_rest:    float
    v_low:     float
    v_high:    float
    i_supply:  float
    rectify:   float = 0.0
    shift_max: float = 10.0
    knee:      float = 10e-3
    x_max:     float = 1.0
    f_ripple:  float = 5.0

    def card(self, name="moobia_fit"):
        """The .model line of the compiled model."""
        values = " ".join(f"{field.name}={getattr(self, field.name):.9g}" for field in fields(self))
        return f".model {name} moobia_model {values}"


# ------------------------------------------------------------------------------
# Gain and poles
# ------------------------------------------------------------------------------

def midband_gain(gain_db_at, at_hz, f_hp, f_lp):
    """Midband gain (V/V) of one high-pass and one low-pass pole that gives
    the measured gain at at_hz."""
    for name, value in (("gain", gain_db_at), ("frequency", at_hz), ("high-pass pole", f_hp), ("low-pass pole", f_lp)):
        if not math.isfinite(value):
            raise FitError(f"{name} {value} is not finite")
    if not 0 < f_hp < at_hz < f_lp:
        raise FitError(f"poles {f_hp:g} Hz and {f_lp:g} Hz do not bracket {at_hz:g} Hz")
    return 10 ** (gain_db_at / 20) * math.hypot(1, f_hp / at_hz) * math.hypot(1, at_hz / f_lp)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def fit_noise(frequency, density, low, high):
    """White (V^2/Hz) and flicker (V^2/Hz at 1 Hz) parts of an input noise
    density (V/sqrt(Hz)), least squares on the relative error of the power
    at every simulated frequency from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise FitError("frequency and density differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise FitError("the spectrum holds a value that is not finite")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise FitError(f"fewer than three points from {low:g} Hz to {high:g} Hz")
    if np.any(density[inside] <= 0):
        raise FitError("the density is not positive in the band")

    # relative residuals: each row divided by its own power
    power = density[inside] ** 2
    basis = np.column_stack([np.ones_like(power), 1 / frequency[inside]]) / power[:, None]
    target = np.ones_like(power)
    white, flicker = np.linalg.lstsq(basis, target, rcond=None)[0]

    # one part alone where the other comes out negative
    if white < 0 or flicker < 0:
        column = 0 if flicker < 0 else 1
        alone = np.linalg.lstsq(basis[:, [column]], target, rcond=None)[0][0]
        white, flicker = (alone, 0.0) if column == 0 else (0.0, alone)
    if not (white >= 0 and flicker >= 0 and white + flicker > 0):
        raise FitError("no positive noise density fits the band")
    return float(white), float(flicker)


def scale_to_band(white, flicker, power, low, high):
    """White and flicker parts scaled so that their integral from low to
    high equals power (V^2)."""
    fitted = white * (high - low) + flicker * math.log(high / low)
    if not (fitted > 0 and power > 0 and math.isfinite(power)):
        raise FitError(f"cannot scale a band power of {fitted:g} V^2 to {power:g} V^2")
    return white * power / fitted, flicker * power / fitted


def error_pct(model, circuit):
    """Relative difference of the model from the circuit, in percent."""
    if not (math.isfinite(model) and math.isfinite(circuit) and circuit > 0):
        raise FitError(f"cannot compare {model} with {circuit}")
    return 100 * (model - circuit) / circuit


# ------------------------------------------------------------------------------
# Polynomial
# ------------------------------------------------------------------------------

def signed_harmonics(times, values, f0, periods):
    """Output fundamental X and the second and third harmonics of a sine
    record as the terms a2 X^2 / 2 and a3 X^3 / 4 of y = x + a2 x^2 + a3 x^3.
    The second is its part in phase with x^2, the third its whole amplitude
    signed by its phase."""
    times, values = thd.last_periods(times, values, f0, periods)
    phasors = thd.harmonic_coefficients(times, values, f0)
    fundamental = abs(phasors[0])
    if not fundamental > 0:
        raise FitError(f"no fundamental at {f0:g} Hz")

    # x = X sin(w t + phi) gives -(a2 X^2 / 2) cos(2 theta) and -(a3 X^3 / 4) sin(3 theta)
    phase = np.angle(phasors[0]) + math.pi / 2
    second = -np.real(phasors[1] * np.exp(-2j * phase))
    third = -np.real(phasors[2] * np.exp(-1j * (3 * phase - math.pi / 2)))

    # The part of the second harmonic in quadrature comes from the
    # rectifying high-pass, which the model carries apart.
    third = math.copysign(abs(phasors[2]), third)
    return float(fundamental), float(second), float(third)


def fit_polynomial(records):
    """a2 and a3 from (X, second, third) of two or more amplitudes, least
    squares on the harmonic amplitudes."""
    if len(records) < 2:
        raise FitError("the polynomial needs records at two amplitudes at least")
    fundamental = np.array([record[0] for record in records], dtype=float)
    second = np.array([record[1] for record in records], dtype=float)
    third = np.array([record[2] for record in records], dtype=float)
    if not np.all(np.isfinite(fundamental) & np.isfinite(second) & np.isfinite(third)) or np.any(fundamental <= 0):
        raise FitError("a harmonic is not finite or a fundamental is not positive")
    if np.ptp(fundamental) < 0.05 * np.max(fundamental):
        raise FitError("the amplitudes are too close together to fit two terms")

    # The cubic term adds 3 a3 X^3 / 4 to the fundamental, so the linear
    # amplitude is found again after each fit.
    linear = fundamental
    for _ in range(4):
        a2 = 2 * np.sum(second * linear ** 2) / np.sum(linear ** 4)
        a3 = 4 * np.sum(third * linear ** 3) / np.sum(linear ** 6)
        linear = fundamental - 0.75 * a3 * linear ** 3
    return float(a2), float(a3)


def check_monotonic(parameters, points=2001):
    """Refuse a polynomial that turns back within its reach, since the
    output would then fold back through rest."""
    reach = parameters.x_max + 5 * parameters.knee
    swing = np.linspace(-reach, reach, points)
    slope = 1 + 2 * parameters.a2 * swing + 3 * parameters.a3 * swing ** 2
    if np.any(slope <= 0):
        turn = swing[np.argmax(slope <= 0)]
        raise FitError(f"the polynomial turns back at {turn * 1e3:.4g} mV of swing")


# ------------------------------------------------------------------------------
# Linear range
# ------------------------------------------------------------------------------

def soft_clamp(value, low, high, knee):
    """value held between low and high by softplus knees of width knee."""
    over = value - high
    under = low - value
    return (value - (np.maximum(over, 0) + knee * np.log1p(np.exp(-np.abs(over) / knee)))
            + (np.maximum(under, 0) + knee * np.log1p(np.exp(-np.abs(under) / knee))))


def static_output(x, parameters):
    """Output deviation from rest for a swing x, the clamped polynomial and
    the soft limits of model/moobia.va, without the rectified shift."""
    x = soft_clamp(np.asarray(x, dtype=float), -parameters.x_max, parameters.x_max, parameters.knee)
    y = x + parameters.a2 * x ** 2 + parameters.a3 * x ** 3
    return soft_clamp(y, -parameters.v_low, parameters.v_high, parameters.knee)


def linear_range(parameters, window_db=1.0, points=20001):
    """Output deviations below and above rest (both positive, V) between
    which the incremental gain stays within window_db of its value at rest."""
    reach = 2 * max(parameters.v_low, parameters.v_high)
    swing = np.linspace(-reach, reach, points)
    output = static_output(swing, parameters)
    slope = np.gradient(output, swing)
    middle = points // 2
    if not (np.all(np.isfinite(slope)) and slope[middle] > 0):
        raise FitError("the output does not rise with the swing at rest")
    good = np.abs(20 * np.log10(np.maximum(slope / slope[middle], 1e-30))) <= window_db
    if not good[middle]:
        raise FitError("no linear range around rest")
    low = middle
    while low > 0 and good[low - 1]:
        low -= 1
    high = middle
    while high < points - 1 and good[high + 1]:
        high += 1
    if low == 0 or high == points - 1:
        raise FitError("the linear range reaches the end of the sweep")
    return float(-output[low]), float(output[high])
