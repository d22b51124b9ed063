import math
from fractions import Fraction

import numpy as np
import pytest

from homir.trim import (CONVERSIONS, FULL, R_REF, TRIM_HIGH, TRIM_LOW, Trim, TrimError, clock_plan, counts, duty,
                        free_bound, larger, line, locked_bound, reading, trim, trim_bound)

CLOCK = Fraction(50_000_000)
F_TRI = 5000  # Hz
CLOCKS = 10_000  # a triangle period at 50 MHz and 5 kHz

# A PWM pulse 2000.9 clocks long, 4000.05 clocks after each falling TRI edge. With the
# clock's edges on whole clocks each pulse covers 2000 edges, 0.9 of a clock short.
ON_START = Fraction(400005, 100)
ON_TIME = Fraction(20009, 10)


def conversions(duty_value, total=500_000):
    on = round(duty_value * total)
    return [(on, total)] * CONVERSIONS


def mean_error(clocks, locked, phase=Fraction(0)):
    """Ohm, the mean duty of a trim reading against the pulse's own, times R_ref."""
    errors = []
    for clock in clocks:
        clock = Fraction(clock)
        # A locked triangle follows the clock, so its pulse keeps its place in clocks.
        scale = clock if locked else CLOCK
        period = CLOCKS / scale
        on, total = counts(period, ON_START / scale, ON_TIME / scale, clock, phase)
        errors.append(Fraction(on, total) - ON_TIME / CLOCKS)
    return float(sum(errors) / len(errors) * Fraction(R_REF))


# TRIM LINE

def test_exact_readings_give_the_exact_line():
    found = line(0.1, 0.8)
    assert found.gain == pytest.approx(500e3, rel=1e-12)
    assert found.offset == pytest.approx(0.0, abs=1e-6)
    assert found.resistance(0.4) == pytest.approx(200e3, rel=1e-12)


def test_line_passes_through_both_trim_points():
    found = line(0.125, 0.75)
    assert found.gain == pytest.approx(560e3, rel=1e-12)
    assert found.offset == pytest.approx(-20e3, rel=1e-12)
    assert found.resistance(0.125) == pytest.approx(TRIM_LOW, rel=1e-12)
    assert found.resistance(0.75) == pytest.approx(TRIM_HIGH, rel=1e-12)


def test_trim_from_counts():
    found = trim(conversions(0.1), conversions(0.8))
    assert found.convert(200_000, 500_000) == pytest.approx(200e3, rel=1e-12)
    assert found.convert(0, 500_000) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("gain_error, offset_error", [(0.02, 0.003), (-0.015, -0.002), (0.0, 0.004), (0.03, 0.0)])
def test_gain_and_offset_errors_are_removed_at_the_trim_points(gain_error, offset_error):
    def circuit(resistance):
        return resistance / R_REF * (1 + gain_error) + offset_error

    found = line(circuit(TRIM_LOW), circuit(TRIM_HIGH))
    assert found.gain == pytest.approx(R_REF / (1 + gain_error), rel=1e-12)
    assert found.offset == pytest.approx(-offset_error * R_REF / (1 + gain_error), rel=1e-9, abs=1e-9)
    for resistance in (TRIM_LOW, 141.4e3, TRIM_HIGH):
        assert found.resistance(circuit(resistance)) == pytest.approx(resistance, rel=1e-12)

    # Untrimmed, the same circuit reads a whole error off at 50 kOhm.
    untrimmed = circuit(TRIM_LOW) * R_REF
    assert abs(untrimmed - TRIM_LOW) == pytest.approx(abs(gain_error * TRIM_LOW + offset_error * R_REF), rel=1e-9)


def test_round_trip_through_the_counter():
    found = line(0.1 * 1.01 + 0.002, 0.8 * 1.01 + 0.002)
    bound = locked_bound(F_TRI)
    for resistance in (50e3, 100e3, 200e3, 300e3, 400e3):
        pulse = Fraction((resistance - found.offset) / found.gain) * CLOCKS
        period = CLOCKS / CLOCK
        on, total = counts(period, (CLOCKS - pulse) / 2 / CLOCK, pulse / CLOCK, CLOCK, Fraction(1, 3))
        assert total == 50 * CLOCKS
        assert abs(found.convert(on, total) - resistance) <= bound * found.gain / R_REF


# QUANTIZATION

def test_bounds_at_5_khz():
    assert locked_bound(F_TRI) == pytest.approx(50.0, rel=1e-12)
    assert free_bound(F_TRI) == pytest.approx(50.0 / 16, rel=1e-12)
    assert locked_bound(6.2e3) == pytest.approx(62.0, rel=1e-12)
    assert trim_bound(F_TRI) == pytest.approx(50.0, rel=1e-12)


@pytest.mark.parametrize("first, second", [(50.0, 3.125), (3.125, 50.0)])
def test_larger_bound_in_either_order(first, second):
    assert larger(first, second) == 50.0


def test_counter_model_counts_exactly():
    on, total = counts(CLOCKS / CLOCK, ON_START / CLOCK, ON_TIME / CLOCK, CLOCK)
    assert total == 500_000
    assert on == 50 * 2000
    on, total = counts(CLOCKS / CLOCK, ON_START / CLOCK, ON_TIME / CLOCK, CLOCK, Fraction(1, 2))
    assert on == 50 * 2001


def test_clock_plan_spreads_about_one_percent():
    plan = clock_plan(500_000)
    assert len(plan) == CONVERSIONS
    assert np.all(np.diff(plan) > 0)
    assert np.mean(plan) == pytest.approx(50e6, rel=1e-12)
    assert 0.008 < (plan[-1] - plan[0]) / 50e6 < 0.012
    # Neighbouring clocks differ by a whole number of clocks a period and 1/16.
    steps = np.diff(plan) / 50e6 * CLOCKS
    assert steps == pytest.approx(np.full(CONVERSIONS - 1, 7.0625), rel=1e-9)


def test_locked_triangle_keeps_the_single_conversion_error():
    error = mean_error(clock_plan(500_000), locked=True)
    assert error == pytest.approx(-0.9 * locked_bound(F_TRI), rel=1e-9)
    assert abs(error) <= trim_bound(F_TRI)


@pytest.mark.parametrize("phase", [Fraction(0), Fraction(1, 4), Fraction(1, 2), Fraction(3, 4)])
def test_free_triangle_averages_below_one_clock(phase):
    # 5 kHz is a whole 10 000 clocks at 50 MHz, so without the spread every period
    # sees the same phase, as a locked triangle does.
    fixed = mean_error([CLOCK] * CONVERSIONS, locked=False, phase=phase)
    spread = mean_error(clock_plan(500_000), locked=False, phase=phase)
    assert abs(fixed) >= 0.09 * locked_bound(F_TRI)
    assert abs(spread) <= free_bound(F_TRI)
    assert abs(spread) <= 0.05 * locked_bound(F_TRI)


def test_free_triangle_at_minus_one_clock_fixed():
    assert mean_error([CLOCK] * CONVERSIONS, locked=False) == pytest.approx(-0.9 * locked_bound(F_TRI), rel=1e-9)


# GARBLED INPUT

@pytest.mark.parametrize("on_count, total_count", [
    (0, 0),
    (500_001, 500_000),
    (-1, 500_000),
    (100, -500_000),
    (100.0, 500_000),
    (100, 500_000.5),
    ("100", 500_000),
    (float("nan"), 500_000),
    (100, float("nan")),
    (None, 500_000),
    (True, 500_000),
    (100, FULL + 1),
])
def test_garbled_counts_raise(on_count, total_count):
    with pytest.raises(TrimError):
        duty(on_count, total_count)
    with pytest.raises(TrimError):
        line(0.1, 0.8).convert(on_count, total_count)


def test_overflow_flag_raises():
    assert duty(100, FULL) == pytest.approx(100 / FULL)
    with pytest.raises(TrimError):
        duty(100, FULL, overflow=True)
    with pytest.raises(TrimError):
        duty(100, 500_000, overflow=float("nan"))
    with pytest.raises(TrimError):
        reading(conversions(0.1)[:-1] + [(50_000, 500_000, True)])


@pytest.mark.parametrize("count", [0, 1, CONVERSIONS - 1, CONVERSIONS + 1])
def test_wrong_number_of_conversions_raises(count):
    with pytest.raises(TrimError):
        reading([(50_000, 500_000)] * count)


@pytest.mark.parametrize("conversion", [(50_000,), (50_000, 500_000, False, 1), "50000", 50_000, None])
def test_garbled_conversion_raises(conversion):
    with pytest.raises(TrimError):
        reading(conversions(0.1)[:-1] + [conversion])


@pytest.mark.parametrize("low, high", [(0.8, 0.1), (0.4, 0.4), (float("nan"), 0.8), (0.1, float("nan")),
                                       (0.1, math.inf), (-0.1, 0.8), (0.1, 1.2), (None, 0.8)])
def test_garbled_trim_readings_raise(low, high):
    with pytest.raises(TrimError):
        line(low, high)


def test_trim_readings_swapped_raise():
    with pytest.raises(TrimError):
        trim(conversions(0.8), conversions(0.1))


@pytest.mark.parametrize("value", [float("nan"), -1.0, 0.0, None, "fast"])
def test_garbled_frequencies_raise(value):
    with pytest.raises(TrimError):
        locked_bound(value)
    with pytest.raises(TrimError):
        free_bound(F_TRI, clock=value)


@pytest.mark.parametrize("first, second", [(float("nan"), 3.0), (3.0, float("nan")), (-1.0, 3.0), (3.0, None)])
def test_garbled_bounds_raise(first, second):
    with pytest.raises(TrimError):
        larger(first, second)


@pytest.mark.parametrize("total", [0, -1, 500_000.0, FULL + 1])
def test_garbled_clock_plan_raises(total):
    with pytest.raises(TrimError):
        clock_plan(total)


def test_pulse_outside_its_period_raises():
    with pytest.raises(TrimError):
        counts(CLOCKS / CLOCK, Fraction(9000) / CLOCK, Fraction(2000) / CLOCK, CLOCK)


def test_resistance_from_a_garbled_duty_raises():
    found = Trim(500e3, 0.0)
    for value in (float("nan"), 1.5, -0.1, None):
        with pytest.raises(TrimError):
            found.resistance(value)
