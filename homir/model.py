import itertools
import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from homir.loopgain import C_LOAD, R_REF
from homir.trim import (CLOCK, TRIM_HIGH, TRIM_LOW, TRIM_TEMPERATURE, TRIM_TOLERANCE, TRIM_VDD, locked_bound,
                        trim_bound)

# BOARD
R_REF_TOLERANCE = 1e-3
R_REF_TEMPCO = 10e-6  # per C
SW_CHANGES = ((3e-12, 13e-12), (13e-12, 3e-12), (5e-12, 15e-12), (15e-12, 5e-12))  # F, C_SW at trim and at reading
SW_BOARD = 3e-12  # F, the benches' own SW capacitance

# READING
SENSORS = (50e3, 70.7e3, 100e3, 141.4e3, 200e3, 282.8e3, 400e3)  # Ohm
SUPPLIES = (1.62, 1.8, 1.98)  # V


class ModelError(ValueError):
    """Block parameters that are missing, garbled or out of any plausible range."""


@dataclass(frozen=True)
class Block:
    """What the block decks measured at one temperature and supply."""

    temp: float  # C
    vdd: float  # V
    duties: tuple  # servo points
    sense: tuple  # V, V(SNS) at balance at each servo point
    va: float  # V
    r_on: float  # Ohm
    off_current: float  # A, drawn from SW by the open switch cell
    f_tri: float  # Hz

    def level(self, duty):
        """V(SNS) at balance, interpolated over the servo points."""
        return float(np.interp(duty, self.duties, self.sense))

    def offset(self, duty):
        """V(SNS) - V(VA) at balance, the amplifier's offset with its finite gain."""
        return self.level(duty) - self.va


@dataclass(frozen=True)
class Parts:
    """The board's parts as built, each against its nominal value."""

    r_ref: float = 0.0  # tolerance, of R_ref at 27 C
    tempco: float = 0.0  # per C, of R_ref
    trim_low: float = 0.0  # tolerance, of the 50 kOhm trim resistor
    trim_high: float = 0.0  # tolerance, of the 400 kOhm trim resistor

    def reference(self, temp):
        return R_REF * (1 + self.r_ref) * (1 + self.tempco * (temp - TRIM_TEMPERATURE))


# LOOP

def duty(sensor, block, r_ref=R_REF, c_sw=SW_BOARD, c_load=C_LOAD, passes=8):
    """The settled duty from the charge that SNS balances each triangle period.

    I_ref T = D T V_S/(R_sen + R_on) + (1 - D) T I_off + C_SW (1 - D) I_ref T/C_L

    with I_ref = (VDD - V_S)/R_ref and V_S the balance level at D, which carries the
    amplifier's offset, its finite gain and the arms' ratio. The last term is SW following
    the SNS ramp through the thermistor once the precharge gate has opened.
    """
    value = sensor / r_ref
    for _ in range(passes):
        level = block.level(value)
        reference = (block.vdd - level) / r_ref
        ramp = c_sw * reference / c_load
        value = (reference - block.off_current - ramp) / (level / (sensor + block.r_on) - block.off_current - ramp)
    return value


# TRIM

def trim_line(low_duty, high_duty, low=TRIM_LOW, high=TRIM_HIGH):
    """(gain, offset) of R = gain D + offset through the two trim readings."""
    if not high_duty > low_duty:
        raise ModelError(f"trim readings {low_duty} and {high_duty} are in the wrong order")
    gain = (high - low) / (high_duty - low_duty)
    return gain, low - gain * low_duty


def trimmed_error(sensor, trim, read, parts, c_trim, c_read):
    """Reading error after trim, as a fraction, of the circuit and the board parts.

    The trim resistors are built at their own tolerance, and the host's line takes them
    at nominal value.
    """
    reference_trim = parts.reference(trim.temp)
    low = duty(TRIM_LOW * (1 + parts.trim_low), trim, reference_trim, c_trim)
    high = duty(TRIM_HIGH * (1 + parts.trim_high), trim, reference_trim, c_trim)
    return reading_error(sensor, low, high, duty(sensor, read, parts.reference(read.temp), c_read))


def reading_error(sensor, low_duty, high_duty, read_duty):
    """Fraction of reading that the trim line makes of a read duty."""
    gain, offset = trim_line(low_duty, high_duty)
    return (gain * read_duty + offset) / sensor - 1


# QUANTIZATION

def quantization(sensor, f_read, f_trim, clock=CLOCK):
    """Fraction of reading, |e_R| + |(1 - x) e_50 + x e_400| with x placing R between the trim points."""
    place = (sensor - TRIM_LOW) / (TRIM_HIGH - TRIM_LOW)
    trim = trim_bound(f_trim, clock)
    return (locked_bound(f_read, clock) + abs((1 - place) * trim + place * trim)) / sensor


# SW PIN

def residual(c_trim, c_read, per_farad):
    """Fraction of reading, the precharge residual on the change of C_SW after trim, either sign."""
    return abs(per_farad) * abs(c_read - c_trim)


# WORST CASE

def worst(values):
    """(key, value) of the largest magnitude in a mapping."""
    if not values:
        raise ModelError("no case to pick the worst from")
    key = max(values, key=lambda name: (abs(values[name]), str(name)))
    return key, values[key]


def board_cases():
    """Every sign of the board parts' tolerances and drifts."""
    for signs in itertools.product((-1, 1), repeat=4):
        yield Parts(signs[0] * R_REF_TOLERANCE, signs[1] * R_REF_TEMPCO,
                    signs[2] * TRIM_TOLERANCE, signs[3] * TRIM_TOLERANCE)


def error_after_trim(sensor, trim, reads, per_farad, supplies=None):
    """Worst error after trim at one resistance, as a fraction, and the case that made it.

    Each case is a supply, a C_SW change and a sign of every board tolerance; the
    quantization bound and the precharge residual add to its magnitude.
    """
    supplies = supplies or sorted(reads)
    cases = {}
    for vdd in supplies:
        read = reads[vdd]
        for c_trim, c_read in SW_CHANGES:
            bound = quantization(sensor, read.f_tri, trim.f_tri) + residual(c_trim, c_read, per_farad)
            for parts in board_cases():
                error = trimmed_error(sensor, trim, read, parts, c_trim, c_read)
                cases[(vdd, c_trim, c_read, parts)] = math.copysign(abs(error) + bound, error)
    return worst(cases)


def circuit_drift(sensor, trim, read):
    """Error after trim of the circuit alone: exact parts, C_SW unchanged, no quantization."""
    return trimmed_error(sensor, trim, read, Parts(), SW_BOARD, SW_BOARD)


# PARAMETERS

FIELDS = {"temp": float, "vdd": float, "duties": list, "sense": list, "va": float, "r_on": float,
          "off_current": float, "f_tri": float}


def save(path, trim, reads, extra=None):
    data = {"trim": asdict(trim), "reads": [asdict(block) for block in reads.values()]} | (extra or {})
    Path(path).write_text(json.dumps(data, indent=1))


def load(path):
    """The trim block and the reading blocks by supply, from a parameter file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
        trim = block_from(data["trim"])
        reads = {block.vdd: block for block in map(block_from, data["reads"])}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ModelError(f"{path} is garbled: {error}") from error
    if not reads:
        raise ModelError(f"{path} holds no reading condition")
    return trim, reads


def block_from(entry):
    missing = [name for name in FIELDS if name not in entry]
    if missing:
        raise ModelError(f"block lacks {', '.join(missing)}")
    for name, kind in FIELDS.items():
        value = entry[name]
        numbers = value if kind is list else [value]
        if kind is list and not isinstance(value, list):
            raise ModelError(f"{name} must be a list, got {value!r}")
        if not all(isinstance(number, (int, float)) and not isinstance(number, bool) and math.isfinite(number)
                   for number in numbers):
            raise ModelError(f"{name} holds {value!r}")
    block = Block(entry["temp"], entry["vdd"], tuple(entry["duties"]), tuple(entry["sense"]), entry["va"],
                  entry["r_on"], entry["off_current"], entry["f_tri"])
    checks = [(1.0 < block.vdd < 2.5, "vdd"), (-60 <= block.temp <= 150, "temp"),
              (len(block.duties) >= 2 and len(block.duties) == len(block.sense), "servo points"),
              (all(a < b for a, b in zip(block.duties, block.duties[1:])), "servo points"),
              (all(0 < level < block.vdd for level in block.sense), "sense"), (0 < block.va < block.vdd, "va"),
              (0 <= block.r_on < 1e3, "r_on"), (abs(block.off_current) < 1e-6, "off_current"),
              (1e3 < block.f_tri < 2e4, "f_tri")]
    wrong = [name for ok, name in checks if not ok]
    if wrong:
        raise ModelError(f"block at {block.temp} C, {block.vdd} V has implausible {', '.join(dict.fromkeys(wrong))}")
    return block
