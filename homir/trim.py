"""Two-point trim of the readout and the host's conversion from counts to Ohm.

The trim is taken at 27 C and 1.8 V with trim resistors of 50 and 400 kOhm (0.01 %).
Each trim reading is the mean duty of 16 conversions, one at each clock of the plan,
and the trim is the line R = gain D + offset through the two readings.

Quantization. A conversion counts each PWM pulse to within one clock, so it can be
off by up to one clock per triangle period, R_ref f_TRI / f_CLK in resistance (50 Ohm
at 5 kHz and 50 MHz). When the triangle runs free of the counting clock, spreading the
clock by about 1 % over the 16 conversions moves the PWM edges' phase against the
clock, and the mean is off by about 1/16 of a clock per period. When the triangle is
locked to the clock, it follows every clock of the plan and each conversion sees the
same phase, so the mean keeps the single conversion's error of up to one clock per
period. The error model takes the larger of the two bounds for the trim readings.
"""

import math
from dataclasses import dataclass

import numpy as np

from homir.loopgain import R_REF

# TRIM CONDITIONS
TRIM_TEMPERATURE = 27.0  # C
TRIM_VDD = 1.8  # V
TRIM_LOW = 50e3  # Ohm
TRIM_HIGH = 400e3  # Ohm
TRIM_TOLERANCE = 1e-4  # of each trim resistor

# COUNTER
CLOCK = 50e6  # Hz
PERIODS = 50  # triangle periods a conversion
WIDTH = 20  # bits of on_count and total_count
FULL = 2**WIDTH - 1

# CLOCK PLAN
CONVERSIONS = 16  # a trim reading
SPREAD = 0.01  # of the clock, over the plan


class TrimError(ValueError):
    """Counts, readings or a clock plan that are garbled, flagged or in the wrong order."""


# QUANTIZATION BOUNDS

def locked_bound(f_tri, clock=CLOCK):
    """Ohm, one clock per triangle period: a single conversion, or a trim reading with the triangle locked to the clock."""
    return R_REF * _positive(f_tri, "triangle frequency") / _positive(clock, "clock")


def free_bound(f_tri, clock=CLOCK, conversions=CONVERSIONS):
    """Ohm, 1/16 of a clock per triangle period: a trim reading with the triangle free of the spread clock."""
    return locked_bound(f_tri, clock) / conversions


def larger(first, second):
    """The larger of two bounds."""
    first, second = _positive(first, "bound", zero=True), _positive(second, "bound", zero=True)
    return max(first, second)


def trim_bound(f_tri, clock=CLOCK):
    """Ohm, the bound the error model takes for each trim reading, the larger of the locked and free ones."""
    return larger(locked_bound(f_tri, clock), free_bound(f_tri, clock))


# CLOCK PLAN

def clock_plan(total_count, center=CLOCK, count=CONVERSIONS, spread=SPREAD):
    """The counting clocks of one trim reading, in Hz, ascending around center.

    total_count is a conversion's total at center. Between neighbouring clocks the
    clocks a triangle period moves by a whole number plus 1/count, so that a triangle
    free of the clock shows count evenly spaced phase advances across the reading,
    and the plan spans about spread of the clock.
    """
    total = _count(total_count, "total_count")
    if total == 0:
        raise TrimError("total_count is 0, no triangle period was counted")
    clocks = total / PERIODS
    whole = round(clocks * spread / (count - 1))
    step = (whole + 1 / count) / clocks
    _positive(center, "clock")
    return [center * (1 + step * (index - (count - 1) / 2)) for index in range(count)]


# COUNTER MODEL

def counts(period, on_start, on_time, clock, phase=0, periods=PERIODS):
    """(on_count, total_count) of one conversion of an ideal PWM waveform.

    The conversion starts at a falling TRI edge at t = 0 and lasts periods whole
    triangle periods. PWM is high from on_start to on_start + on_time after each
    falling edge. The clock's rising edges lie at (n + phase) / clock. An edge in
    [0, periods period) counts in the total, and in the on count while PWM is high.
    Exact for Fraction arguments.
    """
    if not 0 < period or not 0 <= on_start or not 0 <= on_time or on_start + on_time > period:
        raise TrimError(f"PWM pulse from {on_start} for {on_time} does not fit a period of {period}")

    def edges(begin, end):
        return math.ceil(end * clock - phase) - math.ceil(begin * clock - phase)

    total = edges(0, periods * period)
    on = sum(edges(index * period + on_start, index * period + on_start + on_time) for index in range(periods))
    return on, total


# HOST

def duty(on_count, total_count, overflow=False):
    """D = on_count / total_count of one conversion."""
    if overflow not in (False, True, 0, 1) or isinstance(overflow, float):
        raise TrimError(f"overflow must be a flag, got {overflow!r}")
    if overflow:
        raise TrimError(f"conversion flagged overflow (on_count {on_count}, total_count {total_count})")
    on, total = _count(on_count, "on_count"), _count(total_count, "total_count")
    if total == 0:
        raise TrimError("total_count is 0")
    if on > total:
        raise TrimError(f"on_count {on} exceeds total_count {total}")
    return on / total


def reading(conversions, count=CONVERSIONS):
    """Mean duty of one trim reading, from (on_count, total_count[, overflow]) of each conversion."""
    try:
        conversions = list(conversions)
    except TypeError as error:
        raise TrimError(f"conversions must be a sequence, got {conversions!r}") from error
    if len(conversions) != count:
        raise TrimError(f"{len(conversions)} conversions, a trim reading takes {count}")
    duties = []
    for conversion in conversions:
        if isinstance(conversion, (str, bytes)) or not hasattr(conversion, "__len__") or len(conversion) not in (2, 3):
            raise TrimError(f"a conversion is (on_count, total_count[, overflow]), got {conversion!r}")
        duties.append(duty(*conversion))
    return math.fsum(duties) / count


@dataclass(frozen=True)
class Trim:
    """R = gain D + offset."""

    gain: float  # Ohm per unit of duty
    offset: float  # Ohm

    def resistance(self, duty_value):
        """Ohm at a duty."""
        return self.gain * _duty_value(duty_value, "duty") + self.offset

    def convert(self, on_count, total_count, overflow=False):
        """Ohm from one conversion's counts."""
        return self.resistance(duty(on_count, total_count, overflow))


def line(low_duty, high_duty, low=TRIM_LOW, high=TRIM_HIGH):
    """The trim line through (low_duty, low) and (high_duty, high)."""
    low_duty, high_duty = _duty_value(low_duty, "low trim reading"), _duty_value(high_duty, "high trim reading")
    low, high = _positive(low, "low trim resistor"), _positive(high, "high trim resistor")
    if not low < high:
        raise TrimError(f"trim resistors {low} and {high} Ohm are in the wrong order or equal")
    if not low_duty < high_duty:
        raise TrimError(f"trim readings {low_duty} at {low:g} Ohm and {high_duty} at {high:g} Ohm "
                        "are in the wrong order or equal")
    gain = (high - low) / (high_duty - low_duty)
    return Trim(gain, low - gain * low_duty)


def trim(low_conversions, high_conversions):
    """The trim from the 16 conversions at each trim resistor."""
    return line(reading(low_conversions), reading(high_conversions))


# CHECKS

def _count(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise TrimError(f"{name} must be an integer count, got {value!r}")
    if not 0 <= value <= FULL:
        raise TrimError(f"{name} {value} lies outside 0 to {FULL}")
    return int(value)


def _duty_value(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise TrimError(f"{name} must be a number, got {value!r}") from error
    if not 0 <= value <= 1:
        raise TrimError(f"{name} {value} lies outside 0 to 1")
    return value


def _positive(value, name, zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise TrimError(f"{name} must be a number, got {value!r}") from error
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise TrimError(f"{name} must be positive and finite, got {value}")
    return value
