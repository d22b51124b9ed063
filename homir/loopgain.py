import numpy as np

R_REF = 500e3  # Ohm
C_LOAD = 10e-9  # F, at SNS


def pwm_gain(vdd):
    """K_PWM = 1 / (V_HI - V_LO) = 2 / VDD, duty per volt of VCTRL."""
    return 2.0 / vdd


def bridge(s, sensor, vdd):
    """H_B(s) = -(VDD R_ref / (4 R_sen)) / (1 + s C_L R_ref / 2), SNS per unit of duty at balance."""
    return -(vdd * R_REF / (4.0 * sensor)) / (1.0 + s * C_LOAD * R_REF / 2.0)


def pwm_delay(s, period):
    """exp(-s T/2): a naturally sampled triangle PWM acts about half a period late."""
    return np.exp(-s * period / 2.0)


def loop_gain(frequency, amplifier, sensor, vdd, period):
    """L = -A K_PWM H_B e^(-sT/2), positive at DC for negative feedback."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return -np.asarray(amplifier) * pwm_gain(vdd) * bridge(s, sensor, vdd) * pwm_delay(s, period)


def crossing(frequency, gain):
    """The frequency where |gain| first falls through 1, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequency.ndim != 1 or frequency.size != magnitude.size or frequency.size < 2:
        raise ValueError("frequency and gain must be equal one-dimensional arrays")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise ValueError("frequency must rise strictly and the gain be finite and non-zero")
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if below.size == 0:
        raise ValueError(f"|gain| never falls through 1 between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    k = below[0]
    x0, x1 = np.log(frequency[k]), np.log(frequency[k + 1])
    y0, y1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
    return float(np.exp(x0 - y0 * (x1 - x0) / (y1 - y0)))


def phase_margin(frequency, gain):
    """PM = 180 + arg L(f_c) in degrees, arg unwrapped from the lowest frequency and taken in (-360, 0] there.

    A loop whose gain has the wrong sign at DC then shows a negative margin.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain)
    f_c = crossing(frequency, gain)
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.ceil(phase[0] / (2 * np.pi))
    return float(180.0 + np.degrees(np.interp(np.log(f_c), np.log(frequency), phase))), f_c


def worst_margin(frequency, amplifier, sensors, vdd, period):
    """min over R_sen of the phase margin, with the sensor value that gives it."""
    margins = [(phase_margin(frequency, loop_gain(frequency, amplifier, sensor, vdd, period))[0], sensor)
               for sensor in sensors]
    return min(margins)
