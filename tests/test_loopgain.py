import numpy as np
import pytest

from homir import loopgain
from homir.figures import relative_change, worst_shift

VDD = 1.8
PERIOD = 200e-6
TAU = loopgain.C_LOAD * loopgain.R_REF / 2


def integrator(frequency, omega_u):
    return omega_u / (2j * np.pi * frequency)


def expected_margin(omega_u, sensor):
    """Closed form for A = w_u/s: |L| = 1 at w^2 (1 + w^2 tau^2) = (w_u R_ref / 2 R_sen)^2."""
    k = omega_u * loopgain.R_REF / (2 * sensor)
    u = (-1 + np.sqrt(1 + 4 * TAU**2 * k**2)) / (2 * TAU**2)
    omega = np.sqrt(u)
    return 90 - np.degrees(np.arctan(omega * TAU)) - np.degrees(omega * PERIOD / 2), omega


FREQUENCY = np.geomspace(0.01, 1e5, 4001)


@pytest.mark.parametrize("sensor", [50e3, 200e3, 400e3])
def test_integrator_margin(sensor):
    margin, f_c = loopgain.phase_margin(FREQUENCY, loopgain.loop_gain(FREQUENCY, integrator(FREQUENCY, 48), sensor, VDD, PERIOD))
    want, omega = expected_margin(48, sensor)
    assert margin == pytest.approx(want, abs=0.05)
    assert 2 * np.pi * f_c == pytest.approx(omega, rel=1e-3)


def test_margin_at_50k_is_near_plan():
    margin, f_c = loopgain.phase_margin(FREQUENCY, loopgain.loop_gain(FREQUENCY, integrator(FREQUENCY, 48), 50e3, VDD, PERIOD))
    assert 2 * np.pi * f_c == pytest.approx(212.0, rel=0.01)
    assert margin == pytest.approx(60.9, abs=0.1)


def test_faster_amplifier_loses_margin():
    slow = loopgain.worst_margin(FREQUENCY, integrator(FREQUENCY, 48), [50e3, 400e3], VDD, PERIOD)[0]
    fast = loopgain.worst_margin(FREQUENCY, integrator(FREQUENCY, 480), [50e3, 400e3], VDD, PERIOD)[0]
    assert fast < 45 < slow


def test_worst_margin_in_both_orders():
    amplifier = integrator(FREQUENCY, 48)
    forward = loopgain.worst_margin(FREQUENCY, amplifier, [50e3, 400e3], VDD, PERIOD)
    backward = loopgain.worst_margin(FREQUENCY, amplifier, [400e3, 50e3], VDD, PERIOD)
    assert forward == backward
    assert forward[1] == 50e3


def test_sign_of_bridge():
    assert loopgain.bridge(0, 200e3, VDD) == pytest.approx(-VDD * loopgain.R_REF / (4 * 200e3))
    assert loopgain.pwm_gain(VDD) * abs(loopgain.bridge(0, 50e3, VDD)) == pytest.approx(5.0)
    assert loopgain.pwm_gain(VDD) * abs(loopgain.bridge(0, 400e3, VDD)) == pytest.approx(0.625)


def test_positive_feedback_has_no_margin():
    gain = loopgain.loop_gain(FREQUENCY, -integrator(FREQUENCY, 48), 50e3, VDD, PERIOD)
    assert loopgain.phase_margin(FREQUENCY, gain)[0] < 0


@pytest.mark.parametrize("gain", [np.full(5, 2.0), np.full(5, 0.5), np.array([2, 1.5, np.nan, 0.5, 0.2])])
def test_no_crossing_fails(gain):
    with pytest.raises(ValueError):
        loopgain.crossing(np.geomspace(1, 1e4, 5), gain)


def test_crossing_needs_rising_frequency():
    with pytest.raises(ValueError):
        loopgain.crossing(np.array([1, 10, 5, 100.0]), np.array([4, 2, 1, 0.5]))


def test_worst_shift_in_both_orders():
    assert worst_shift([0.05, -0.12, 0.08]) == pytest.approx(0.12)
    assert worst_shift([0.08, -0.12, 0.05][::-1]) == pytest.approx(0.12)
    assert worst_shift([-0.01, 0.3]) == worst_shift([0.3, -0.01]) == pytest.approx(0.3)


@pytest.mark.parametrize("shifts", [[], [0.1, np.nan], [[0.1, 0.2]]])
def test_worst_shift_fails_on_garbage(shifts):
    with pytest.raises(ValueError):
        worst_shift(shifts)


def test_relative_change_is_symmetric():
    assert relative_change(0.40, 0.41) == pytest.approx(0.01 / 0.405)
    assert relative_change(0.41, 0.40) == relative_change(0.40, 0.41)
    with pytest.raises(ValueError):
        relative_change(0.4, float("nan"))
