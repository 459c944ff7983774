# ------------------------------------------------------------------------------
# search.py: searches in log amplitude for a target crossing
# ------------------------------------------------------------------------------
"""Searches on a log scale for the amplitude where a monotone function
crosses a target value: plain bisection, and an interpolating search for
positive functions that are nearly straight on log-log axes."""

import math
from dataclasses import dataclass, field


class SearchError(ValueError):
    """A search that cannot find its crossing."""


@dataclass
class Crossing:
    amplitude: float
    low: float
    high: float
    evaluations: list = field(default_factory=list)


def evaluations_needed(low, high, tolerance):
    """Evaluations, the two bracket ends included, that bring the geometric
    middle of the bracket within tolerance of the crossing."""
    width = abs(math.log(high / low))
    count = 2
    while math.exp(width / 2) - 1 > tolerance:
        width /= 2
        count += 1
    return count


def check_bracket(low, high, tolerance):
    """The bracket ends in increasing order."""
    if not (math.isfinite(low) and math.isfinite(high) and low > 0 and high > 0 and low != high):
        raise SearchError(f"bracket {low:g} to {high:g} must be two different positive amplitudes")
    if not tolerance > 0:
        raise SearchError(f"tolerance {tolerance:g} must be positive")
    return min(low, high), max(low, high)


def bisect_log(function, target, low, high, tolerance, max_evaluations):
    """Amplitude where function(amplitude) crosses target, within a relative
    tolerance. Every call of function counts against max_evaluations."""
    low, high = check_bracket(low, high, tolerance)
    needed = evaluations_needed(low, high, tolerance)
    if needed > max_evaluations:
        raise SearchError(f"bracket {low:g} to {high:g} needs {needed} evaluations for a tolerance of "
                          f"{tolerance:g}, at most {max_evaluations} allowed")

    evaluations = []

    def offset(amplitude):
        value = function(amplitude)
        if value is None or not math.isfinite(value):
            raise SearchError(f"value {value} at amplitude {amplitude:g} is not finite")
        evaluations.append((amplitude, value))
        return value - target

    # bracket ends
    low_offset = offset(low)
    high_offset = offset(high)
    if low_offset == 0:
        return Crossing(low, low, low, evaluations)
    if high_offset == 0:
        return Crossing(high, high, high, evaluations)
    if (low_offset > 0) == (high_offset > 0):
        raise SearchError(f"no crossing of {target:g} between amplitude {low:g} (value {evaluations[0][1]:g}) "
                          f"and {high:g} (value {evaluations[1][1]:g})")

    # halving
    while math.sqrt(high / low) - 1 > tolerance:
        middle = math.sqrt(low * high)
        middle_offset = offset(middle)
        if middle_offset == 0:
            return Crossing(middle, middle, middle, evaluations)
        if (middle_offset > 0) == (low_offset > 0):
            low, low_offset = middle, middle_offset
        else:
            high = middle
    return Crossing(math.sqrt(low * high), low, high, evaluations)


def interpolate_log(function, target, low, high, tolerance, max_evaluations):
    """Amplitude where a positive function(amplitude) crosses target, within a
    relative tolerance, by interpolation between the bracket ends on log-log
    axes. Each new amplitude lies at least two tolerance steps inside the
    bracket, so a good interpolation closes it with its next evaluation,
    and the crossing returned is interpolated within the last bracket.
    Where one end moves twice in a row, the other end's offset from the
    target is halved for the next interpolation (the Illinois rule), so the
    search cannot creep up on the crossing from one side. A search that
    needs more than max_evaluations calls fails."""
    low, high = check_bracket(low, high, tolerance)
    if not (math.isfinite(target) and target > 0):
        raise SearchError(f"target {target:g} must be positive")
    if max_evaluations < 2:
        raise SearchError(f"{max_evaluations} evaluations cannot hold both bracket ends")
    evaluations = []

    def value_at(amplitude):
        if len(evaluations) == max_evaluations:
            raise SearchError(f"no crossing of {target:g} within {max_evaluations} evaluations, "
                              f"last bracket {low:g} to {high:g}")
        value = function(amplitude)
        if value is None or not math.isfinite(value) or value <= 0:
            raise SearchError(f"value {value} at amplitude {amplitude:g} is not finite and positive")
        evaluations.append((amplitude, value))
        return value

    # bracket ends
    low_value = value_at(low)
    high_value = value_at(high)
    for amplitude, value in ((low, low_value), (high, high_value)):
        if value == target:
            return Crossing(amplitude, amplitude, amplitude, evaluations)
    if (low_value > target) == (high_value > target):
        raise SearchError(f"no crossing of {target:g} between amplitude {low:g} (value {low_value:g}) "
                          f"and {high:g} (value {high_value:g})")
    rising = high_value > low_value

    # interpolation of the log offsets from the target
    def crossing_between(low_weight=1.0, high_weight=1.0):
        low_offset = low_weight * math.log(low_value / target)
        high_offset = high_weight * math.log(high_value / target)
        return low * (high / low) ** (low_offset / (low_offset - high_offset))

    step = (1 + tolerance) ** 2
    low_weight = high_weight = 1.0
    last_side = None
    while high / low > step:
        inner_low, inner_high = low * step, high / step
        if inner_low > inner_high:
            middle = math.sqrt(low * high)
        else:
            middle = min(max(crossing_between(low_weight, high_weight), inner_low), inner_high)
        value = value_at(middle)
        if value == target:
            return Crossing(middle, middle, middle, evaluations)
        below = (value < target) == rising
        if below:
            low, low_value, low_weight = middle, value, 1.0
            high_weight = high_weight / 2 if last_side is True else 1.0
        else:
            high, high_value, high_weight = middle, value, 1.0
            low_weight = low_weight / 2 if last_side is False else 1.0
        last_side = below
    return Crossing(crossing_between(), low, high, evaluations)
