import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from homir import cells, loopgain
from homir.characterize import SPICEINIT
from homir.loopgain import C_LOAD, R_REF
from homir.ngspice import error_lines

BOLTZMANN = 1.380649e-23  # J/K
KELVIN = 273.15

PERIOD = 200e-6  # s, triangle period at 5 kHz
PERIODS = 50  # in one conversion
WINDOW = PERIODS * PERIOD  # s
SPLIT = 1 / (2 * PERIOD)  # Hz, slower noise moves the loop, faster noise moves single edges
INPUT_BAND = 0.1  # Hz, lower end of the amplifier's input noise figure

LOOP_SWEEP = (0.01, 1e6, 10)  # Hz, Hz, points a decade
COMPARATOR_SWEEP = (0.01, 1e8, 5)
LEAST_GAIN = 100  # a comparator below this gain at SPLIT is not at its crossing

SERVO = 1e-5  # A/V, the amplifier servo's current into SNS per volt of its hold node
SENSE = 1e3  # Ohm, in series with TRIV

# Top-level instances and board parts of each part at the duty node. Every other device
# is counted as other. The comparators' own noise is taken from their own runs.
GROUPS = {
    "amplifier": ("xamp",),
    "bias": ("xbias", "rib"),
    "arms": ("xarms", "xvaf"),
    "reference": ("rref",),
    "sensor": ("rsen",),
    "triangle": ("xdiv", "xtwg"),
}
PARTS = ("amplifier", "bias", "arms", "reference", "sensor", "comparator", "triangle", "other")
NEEDED = ("amplifier", "bias", "arms", "reference", "sensor", "comparator", "triangle")
SLICER = ("xcmp",)
TOP = ("xtwg", "xhi")
BOTTOM = ("xtwg", "xlo")

NOTE = ("* noise: estimated from ngspice .noise at the loop's 200 kOhm operating point, since ngspice has no "
        "periodic noise analysis and its devices are silent in transient")


class NoiseError(RuntimeError):
    """A noise run that failed, or an output that is missing, garbled or not plausible."""


@dataclass(frozen=True)
class Noise:
    """RMS code noise over one conversion, in Ohm of reading, by part."""

    amplifier: float
    bias: float
    arms: float
    reference: float
    sensor: float
    comparator: float
    triangle: float
    other: float
    amplifier_input: float  # V rms at the amplifier's input, INPUT_BAND to the loop's crossover
    jitter: float  # s, sigma of one slicing edge from the comparator alone
    turn_jitter: float  # s, sigma of the noisier triangle turn from its comparator alone
    cpu_seconds: float = 0.0

    @property
    def parts(self):
        return {name: getattr(self, name) for name in PARTS}

    @property
    def total(self):
        return float(np.sqrt(sum(value**2 for value in self.parts.values())))

    def lines(self):
        lines = [NOTE, f"noise_rms_ohm = {self.total:.4g}"]
        lines += [f"noise_{name}_ohm = {value:.4g}" for name, value in self.parts.items()]
        lines.append(f"noise_amplifier_input_uv = {self.amplifier_input * 1e6:.4g}")
        lines.append(f"noise_edge_jitter_ns = {self.jitter * 1e9:.4g}")
        lines.append(f"noise_turn_jitter_ns = {self.turn_jitter * 1e9:.4g}")
        return lines


# WINDOW AND LOOP

def sinc_squared(frequency, span=WINDOW):
    """|sinc(f T_w)|^2, the power response of a plain average over T_w."""
    return np.sinc(np.asarray(frequency, dtype=float) * span) ** 2


def window_rms(frequency, density, span=WINDOW, lobes=100, per_lobe=32, per_decade=200):
    """sqrt of the integral of density^2 |sinc(f T_w)|^2 over the band that frequency spans.

    density is an amplitude density, sampled on a rising grid and interpolated in log-log.
    The sinc's lobes are followed on a linear grid up to lobes / span, and past that
    sin^2 is replaced by its mean of one half, which a coarse grid could only alias.
    """
    frequency, density = _spectrum(frequency, density)
    low, high = frequency[0], frequency[-1]
    first = 1 / span
    edges = [low, min(max(first, low), high), min(max(lobes / span, low), high), high]
    pieces = []
    if edges[1] > edges[0]:
        pieces.append(np.geomspace(edges[0], edges[1], max(2, int(per_decade * np.log10(edges[1] / edges[0])) + 1)))
    if edges[2] > edges[1]:
        pieces.append(np.linspace(edges[1], edges[2], max(2, int(per_lobe * (edges[2] - edges[1]) * span) + 1)))
    if edges[3] > edges[2]:
        pieces.append(np.geomspace(edges[2], edges[3], max(2, int(per_decade * np.log10(edges[3] / edges[2])) + 1)))
    grid = np.unique(np.concatenate(pieces))

    power = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(density)))
    weight = np.where(grid < lobes / span, sinc_squared(grid, span), 0.5 / (np.pi * grid * span) ** 2)
    return float(np.sqrt(np.trapezoid(power * weight, grid)))


def duty_noise(frequency, density, amplifier, sensor, vdd, period=PERIOD):
    """|D_n| = |K_PWM A / (1 + L)| v_n for an amplitude density v_n at the amplifier's input."""
    amplifier = np.asarray(amplifier)
    loop = loopgain.loop_gain(frequency, amplifier, sensor, vdd, period)
    return np.abs(loopgain.pwm_gain(vdd) * amplifier / (1 + loop)) * np.asarray(density, dtype=float)


# EDGES AND TURNS

def edge_jitter(sigma_volts, vdd, period=PERIOD):
    """sigma_t of one crossing: the triangle spans VDD/2 in half a period."""
    slope = (vdd / 2) / (period / 2)
    return sigma_volts / slope


def edge_noise_ohm(sigma_volts, vdd, period=PERIOD, periods=PERIODS):
    """R_ref sqrt(2) sigma_t / (T sqrt(N)), with sigma_t = sigma_v over the triangle's slope.

    Each period's duty carries two independent slicing edges, and N periods average them.
    """
    sigma_t = edge_jitter(sigma_volts, vdd, period)
    return R_REF * np.sqrt(2) * sigma_t / (period * np.sqrt(periods))


def turn_noise_ohm(sigma_top, sigma_bottom, duty, vdd, period=PERIOD, periods=PERIODS):
    """R_ref 2 sqrt(D^2 sigma_top^2 + (1 - D)^2 sigma_bottom^2) / (T sqrt(N)), each sigma in time.

    A turn that comes late by t stretches the time on its own side of VCTRL by 2 t, the
    off-time at the top and the on-time at the bottom, and the period with it.
    """
    top = edge_jitter(sigma_top, vdd, period)
    bottom = edge_jitter(sigma_bottom, vdd, period)
    return R_REF * 2 * np.hypot(duty * top, (1 - duty) * bottom) / (period * np.sqrt(periods))


def ramp_noise_ohm(frequency, power, current, duty, period=PERIOD, periods=PERIODS):
    """R_ref sqrt(sum over k >= 1 of (sin(pi k D) / (pi k))^2 S_i(k / T) / (I^2 T_w)).

    The ramp's current noise S_i moves each crossing and turn by its charge since the last
    turn over I. The duty then weighs it by 1 - D over the on-time and by -D over the
    off-time, a square wave with lines at the harmonics of 1/T and none at DC, so slow
    changes of the slope cancel. White noise gives sqrt(D (1 - D) S_i / (2 T_w)) / I.
    """
    frequency, power = _spectrum(frequency, power)
    harmonics = np.arange(1, int(frequency[-1] * period) + 1)
    harmonics = harmonics[harmonics / period >= frequency[0]]
    if harmonics.size == 0:
        raise NoiseError("the current noise spectrum holds no harmonic of the triangle")
    weight = (np.sin(np.pi * harmonics * duty) / (np.pi * harmonics)) ** 2
    density = _resample(frequency, power, harmonics / period)
    return float(R_REF * np.sqrt(np.sum(weight * density) / (periods * period)) / current)


# SPECTRA

def band_rms(frequency, power, low=0.0, high=np.inf):
    """sqrt of the integral of a power density over its points in [low, high], each interval a power law."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.ndim != 1 or frequency.shape != power.shape:
        raise NoiseError("frequency and power must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise NoiseError("a spectrum holds NaN or inf")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(power < 0):
        raise NoiseError("frequency must be positive and rising and the power not negative")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise NoiseError(f"fewer than two points between {low:.3g} and {high:.3g} Hz")
    f0, f1 = frequency[inside][:-1], frequency[inside][1:]
    p0, p1 = power[inside][:-1], power[inside][1:]

    trapezoid = (p0 + p1) * (f1 - f0) / 2
    positive = (p0 > 0) & (p1 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(p1 / p0) / np.log(f1 / f0)
        law = np.where(np.abs(slope + 1) < 1e-9, p0 * f0 * np.log(f1 / f0), (p1 * f1 - p0 * f0) / (slope + 1))
    return float(np.sqrt(np.sum(np.where(positive, law, trapezoid))))


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("a spectrum holds NaN or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise NoiseError("frequency must be positive and rising and the density positive")
    return frequency, density


def _resample(frequency, values, onto):
    """Log-log interpolation of a positive spectrum onto another grid inside its own."""
    return np.exp(np.interp(np.log(onto), np.log(frequency), np.log(values)))


# NGSPICE OUTPUT

def read_raw(path):
    """Vectors of an ngspice ASCII raw file of one plot, by name: real, or complex where flagged."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise NoiseError(f"{path} is empty")
    head, marker, values = text.partition("\nValues:\n")
    variables = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", head, re.M)
    flags = re.search(r"^Flags:\s*(\S+)", head, re.M)
    listed = head.partition("\nVariables:\n")[2]
    if not (marker and variables and points and flags and listed):
        raise NoiseError(f"{path} is not an ngspice ASCII raw file")
    count, length = int(variables.group(1)), int(points.group(1))
    rows = [line.split("\t") for line in listed.splitlines() if line.strip()]
    names = [row[2] for row in rows if len(row) >= 4 and row[1].isdigit()]
    if len(names) != count or len(rows) != count or length < 1:
        raise NoiseError(f"{path} lists {len(rows)} variables for {count}, with {length} points")

    tokens = values.split()
    if len(tokens) != length * (count + 1):
        raise NoiseError(f"{path} holds {len(tokens)} values for {length} points of {count} variables")
    table = np.array(tokens, dtype=object).reshape(length, count + 1)
    if any(index != str(number) for number, index in enumerate(table[:, 0])):
        raise NoiseError(f"{path} has its points out of order")
    try:
        if flags.group(1) == "complex":
            pairs = [[complex(*map(float, cell.split(","))) for cell in row] for row in table[:, 1:]]
            data = np.array(pairs, dtype=complex).reshape(length, count)
        elif flags.group(1) == "real":
            data = table[:, 1:].astype(float)
        else:
            raise NoiseError(f"{path} has flags {flags.group(1)}")
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{path} holds a value that is not a number ({error})") from error
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} holds NaN or inf")
    return {name: data[:, index] for index, name in enumerate(names)}


def device_totals(vectors):
    """Each device's output noise density, without the vectors of its separate noise sources.

    ngspice names a device's sources after the device's own total (onoise.m.X.1overf beside
    onoise.m.X, onoise_r.X_thermal beside onoise_r.X).
    """
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        cuts = [index for index, character in enumerate(name) if character in "._" and index > len("onoise")]
        if not any(name[:index] in known for index in cuts):
            totals[name] = vectors[name]
    if not totals:
        raise NoiseError("the noise output lists no device (was it run with a points-per-summary count?)")
    return totals


def instance_path(name):
    """The instances above a device's noise vector, top first, without ngspice's device letter."""
    parts = name[len("onoise"):].lstrip("._").split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return tuple(parts)


def checked_totals(vectors):
    """device_totals, which must add up to ngspice's own total."""
    if "onoise_spectrum" not in vectors:
        raise NoiseError("the noise output has no onoise_spectrum")
    totals = device_totals(vectors)
    whole = sum(density**2 for density in totals.values())
    if not np.allclose(whole, vectors["onoise_spectrum"] ** 2, rtol=1e-6, atol=0):
        raise NoiseError("the devices' noise does not add up to ngspice's total")
    return totals


def grouped_power(vectors, groups=GROUPS):
    """Output power density of each part and of each top-level instance."""
    totals = checked_totals(vectors)
    owner = {instance: part for part, instances in groups.items() for instance in instances}
    power = {part: np.zeros_like(vectors["onoise_spectrum"], dtype=float) for part in list(groups) + ["other"]}
    by_instance = {}
    for name, density in totals.items():
        instance = instance_path(name)[0]
        by_instance[instance] = by_instance.get(instance, 0.0) + density**2
        power[owner.get(instance, "other")] += density**2
    return power, by_instance


def own_power(vectors, path):
    """Output power density of the devices under one instance path, such as ("xtwg", "xhi")."""
    totals = checked_totals(vectors)
    power = np.zeros_like(vectors["onoise_spectrum"], dtype=float)
    for name, density in totals.items():
        if instance_path(name)[:len(path)] == tuple(path):
            power += density**2
    return power


# DECK

def deck(sensor, vdd, temp, header, netlist, start=None):
    """The readout at its operating point for one sensor value.

    Without start it only solves and writes the operating point. With start, a set of node
    voltages from that run, it sets them as nodesets and runs the .ac and the .noise
    analyses, each of which solves the operating point again.
    """
    duty = sensor / R_REF
    loop_start, loop_stop, loop_points = LOOP_SWEEP
    comparator_start, comparator_stop, comparator_points = COMPARATOR_SWEEP
    instances = cells.instances(XAMP_INP="inp", XCMP_INN="trip", XDRV_IN="0", XARMS_VDD="vdd_arms")
    nodesets = "".join(f".nodeset v({node})={volts:.9g}\n" for node, volts in (start or {}).items())
    if start is None:
        analyses = "op\nwrite start.raw\n"
    else:
        analyses = f"""op
write op.raw v(vdd) v(sns) v(va) v(vctrl) v(vlo) v(vhi) v(cmp) v(sw) v(triv) v(xtwg.above_slow) i(varms) i(vtriv)
ac dec {loop_points} {loop_start:g} {loop_stop:g}
let gain = v(vctrl)/(v(inp)-v(va))
write ac.raw gain
noise v(duty) vnin dec {loop_points} {loop_start:g} {loop_stop:g} 1
setplot noise1
write loop_noise.raw
noise v(cmp) vtrip dec {comparator_points} {comparator_start:g} {comparator_stop:g} 1
setplot noise3
write slicer_noise.raw
noise v(xtwg.above_slow) vtriv dec {comparator_points} {comparator_start:g} {comparator_stop:g} 1
setplot noise5
write top_noise.raw
noise v(triv,triv_source) vtriv dec {comparator_points} {comparator_start:g} {comparator_stop:g} 1
setplot noise7
write ramp_noise.raw
alter vturn dc=0
noise v(xtwg.below_slow) vtriv dec {comparator_points} {comparator_start:g} {comparator_stop:g} 1
setplot noise9
write bottom_noise.raw
"""
    return f"""* homir noise at the loop's operating point
{cells.includes(netlist, header)}
* KLU breaks .noise
.option sparse

* BOARD
* The supply is ideal here. Through the board's 1 Ohm, the crowbar current of the Schmitt
* trigger behind a threshold comparator held at its crossing fed back to the taps, which
* halved that comparator's gain and carried its noise to VA.
VSUP vdd 0 {vdd:.6g}
IB vdd ibias 100n
RIB vdd ibias 100meg
CIB vdd ibias 1p
RREF vdd sns {R_REF:.6g}
CL sns 0 {C_LOAD:.6g}
CSNS sns 0 3p
CPWM pwm 0 20f
CTRI tri 0 20f
VARMS vdd vdd_arms 0

* SENSOR
* The switched thermistor as its mean conductance D/R_sen, whose current noise D 4kT/R_sen
* is that of the thermistor switched in for a share D of the time. SW stays on the
* thermistor with the switch off, without noise.
RSEN sns 0 {sensor / duty:.6g}
RSWOFF sns sw {sensor:.6g} noisy=0
CSW sw 0 3p

* AMPLIFIER SERVO
* Holds VCTRL where it slices the taps at D, through a current into SNS. Its pole at
* 1.6 nHz leaves it open at every frequency swept.
VNIN inp sns dc 0 ac 1
BERR err 0 V=v(vctrl)-(v(vlo)+{duty:.9g}*(v(vhi)-v(vlo)))
RSV err hold 1meg noisy=0
CSV hold 0 100
BSV sns 0 I={SERVO:.6g}*v(hold)

* DUTY
* The duty is (VCTRL - VLO)/(VHI - VLO), so the loop's noise is taken at this sum, which
* carries the taps' noise beside VCTRL's.
BDUTY duty 0 V=v(vctrl)-{1 - duty:.9g}*v(vlo)-{duty:.9g}*v(vhi)

* SLICER SERVO
* The comparator's triangle input is a source near VCTRL, moved until the output sits
* at mid-supply, so that the comparator is biased at its crossing.
BERR2 err2 0 V=v(cmp)-{vdd / 2:.6g}
RSV2 err2 hold2 1meg noisy=0
CSV2 hold2 0 100
BTRIP trip_set 0 V={vdd / 4 + duty * vdd / 2:.6g}+v(hold2)
VTRIP trip trip_set dc 0 ac 0
* the driver's input, which is held low here
CDRV cmp 0 3f

* TURN SERVO
* An oscillator has no operating point, so TRIV is a source, moved until the top
* threshold comparator (VTURN 1) or the bottom one (VTURN 0) sits at its crossing.
VTURN turn 0 1
BERR3 err3 0 V=v(turn)*(v(xtwg.above_slow)-{vdd / 2:.6g})+(1-v(turn))*(v(xtwg.below_slow)-{vdd / 2:.6g})
RSV3 err3 hold3 1meg noisy=0
CSV3 hold3 0 100
BTRIV triv_set 0 V=v(turn)*{3 * vdd / 4:.6g}+(1-v(turn))*{vdd / 4:.6g}+(1-2*v(turn))*v(hold3)
VTRIV triv_source triv_set dc 0 ac 0
* The ramp's current noise is read across this resistor.
RSENSE triv_source triv {SENSE:g} noisy=0
{nodesets}
* READOUT
{instances}
.control
set num_threads=1
set filetype=ascii
option temp={temp:.6g}
{analyses}.endc
.end
"""


OUTPUTS = ("start.raw", "op.raw", "ac.raw", "loop_noise.raw", "slicer_noise.raw", "top_noise.raw", "ramp_noise.raw",
           "bottom_noise.raw")


def run(folder, name, text):
    """Write a deck and run it in batch mode; returns the child CPU seconds."""
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise NoiseError(f"ngspice could not be started: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = error_lines(log.splitlines())
    if done.returncode or errors:
        raise NoiseError(f"ngspice: {errors[0] if errors else f'exit {done.returncode}'} (see {folder / name}.log)")
    # A failed operating point falls back to a transient one, which for this deck is no balance at all.
    if "Transient op started" in log:
        raise NoiseError(f"the operating point did not converge (see {folder / name}.log)")
    if re.search(r"\bKLU\b", log):
        raise NoiseError("ngspice used KLU, which breaks .noise")
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def node_voltages(vectors):
    """Node voltages of an operating point written whole, without devices' inner nodes and branch currents."""
    return {name[2:-1]: float(value[0].real) for name, value in vectors.items()
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


# ESTIMATE

def _setting(value, name):
    if value is not None:
        return value
    try:
        return os.environ[name]
    except KeyError as error:
        raise NoiseError(f"{name} is not set") from error


def _checked_point(point, sensor, vdd):
    duty = sensor / R_REF
    needed = ("v(vdd)", "v(vctrl)", "v(vlo)", "v(vhi)", "v(sns)", "v(va)", "v(cmp)", "v(sw)", "v(triv)",
              "v(xtwg.above_slow)", "i(varms)", "i(vtriv)")
    missing = [name for name in needed if name not in point]
    if missing:
        raise NoiseError(f"the operating point lacks {', '.join(missing)}")
    level = {name: float(point[name][0]) for name in needed}
    target = level["v(vlo)"] + duty * (level["v(vhi)"] - level["v(vlo)"])
    if abs(level["v(vctrl)"] - target) > 5e-3:
        raise NoiseError(f"VCTRL sits at {level['v(vctrl)']:.4f} V, not at its crossing {target:.4f} V")
    if abs(level["v(sns)"] - level["v(va)"]) > 20e-3:
        raise NoiseError(f"SNS sits {1e3 * (level['v(sns)'] - level['v(va)']):.1f} mV from VA")
    if abs(level["v(sw)"] - level["v(sns)"]) > 10e-3:
        raise NoiseError(f"SW sits {1e3 * (level['v(sw)'] - level['v(sns)']):.1f} mV from SNS, so the switch is on")
    for node in ("v(cmp)", "v(xtwg.above_slow)"):
        if abs(level[node] - vdd / 2) > 0.1:
            raise NoiseError(f"{node} sits at {level[node]:.3f} V, off its comparator's crossing")
    if abs(level["v(triv)"] - level["v(vhi)"]) > 50e-3:
        raise NoiseError(f"TRIV sits at {level['v(triv)']:.3f} V, far from the top tap at {level['v(vhi)']:.3f} V")
    if not 0.2 * vdd < level["v(vhi)"] - level["v(vlo)"] < 0.8 * vdd:
        raise NoiseError(f"the taps sit at {level['v(vlo)']:.3f} and {level['v(vhi)']:.3f} V")
    if not level["i(varms)"] > 0:
        raise NoiseError(f"the arms draw {level['i(varms)']:.3g} A")
    if not 10e-9 < abs(level["i(vtriv)"]) < 1e-6:
        raise NoiseError(f"the ramp current is {abs(level['i(vtriv)']):.3g} A")
    return level


def _needed(name, vectors, names):
    missing = [vector for vector in names if vector not in vectors]
    if missing:
        raise NoiseError(f"{name} lacks {', '.join(missing)}")
    if vectors[names[0]].size < 2:
        raise NoiseError(f"{name} holds a single point")


def _same_grid(first, second, what):
    if first.shape != second.shape or not np.allclose(first, second, rtol=1e-9):
        raise NoiseError(f"{what} were not swept on one grid")


@dataclass(frozen=True)
class Comparator:
    """A comparator at its crossing: its gain from the input source and its own noise referred to that input."""

    frequency: np.ndarray
    gain: np.ndarray
    midband: float  # gain at SPLIT
    referred: np.ndarray  # V/sqrt(Hz)
    fast: float  # V rms above SPLIT


def comparator_noise(vectors, path, name):
    frequency = vectors["frequency"].real
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    own = own_power(vectors, path)
    if not np.all(own > 0):
        raise NoiseError(f"the {name} makes no noise")
    midband = float(_resample(frequency, gain, SPLIT))
    if midband < LEAST_GAIN:
        raise NoiseError(f"the {name}'s gain is {midband:.3g} at {SPLIT:g} Hz, so it is not at its crossing")

    # A 1/f^2 roll-off past the sweep adds the last density times the last frequency.
    tail = own[-1] * frequency[-1]
    fast = band_rms(frequency, own, low=SPLIT) ** 2
    if tail > 0.1 * fast:
        raise NoiseError(f"the {name}'s noise has not rolled off by {frequency[-1]:.3g} Hz")
    return Comparator(frequency, gain, midband, np.sqrt(own) / np.abs(gain), float(np.sqrt(fast + tail) / midband))


def estimate(folder, sensor=200e3, vdd=None, temp=None, header=None, netlist=None):
    """RMS code noise over one conversion, by part, from ngspice .noise at the loop's operating point.

    Noise at the duty node below half the triangle frequency moves the loop: each part is
    referred to the amplifier's input through A from the deck's own .ac, carried to the
    duty by K_PWM A / (1 + L), and averaged by the conversion's sinc window. Faster noise,
    and each comparator's own noise over its bandwidth, moves single edges or turns by
    sigma_v over the triangle's slope, independently, without the loop's suppression.
    Flicker noise is taken from the sweep's start at 0.01 Hz, so the figure is the spread
    of conversions over about 100 s.
    """
    started = time.process_time()
    folder = Path(folder)
    vdd = float(_setting(vdd, "SIGNOFF_VDD"))
    temp = float(_setting(temp, "SIGNOFF_TEMP"))
    header = Path(_setting(header, "SIGNOFF_HEADER")).resolve()
    netlist = Path(_setting(netlist, "SIGNOFF_NETLIST")).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise NoiseError(f"{path} is missing")
    if not 0 < sensor < R_REF:
        raise NoiseError(f"a {sensor:.4g} Ohm sensor has no duty below 1")
    duty = sensor / R_REF

    # RUNS
    # Every analysis solves the operating point again, by seconds of gmin stepping from
    # scratch, so a first run solves it once and the second starts each analysis from it.
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    child_cpu = run(folder, "start", deck(sensor, vdd, temp, str(header), str(netlist)))
    start = node_voltages(read_raw(folder / "start.raw"))
    if not start:
        raise NoiseError("the first run wrote no node voltages")
    child_cpu += run(folder, "noise", deck(sensor, vdd, temp, str(header), str(netlist), start))

    level = _checked_point(read_raw(folder / "op.raw"), sensor, vdd)
    response = read_raw(folder / "ac.raw")
    _needed("ac.raw", response, ("frequency", "gain"))
    runs = {}
    for name in ("loop", "slicer", "top", "bottom", "ramp"):
        runs[name] = read_raw(folder / f"{name}_noise.raw")
        _needed(f"{name}_noise.raw", runs[name], ("frequency", "onoise_spectrum", "inoise_spectrum"))

    # AMPLIFIER RESPONSE
    loop = runs["loop"]
    frequency = loop["frequency"].real
    _same_grid(frequency, response["frequency"].real, "the .ac and the .noise")
    amplifier = response["gain"]
    if np.any(np.abs(amplifier) <= 0):
        raise NoiseError("the amplifier's response is zero somewhere")
    # The noise run's own gain from the same source must agree. Above a few kHz VA follows
    # the input through the pair's capacitance, so the two part there.
    band = (frequency >= 0.1) & (frequency <= SPLIT)
    if not np.allclose((loop["onoise_spectrum"] / loop["inoise_spectrum"])[band], np.abs(amplifier[band]), rtol=2e-3):
        raise NoiseError("the .noise gain disagrees with the .ac response")
    crossover = loopgain.crossing(frequency, loopgain.loop_gain(frequency, amplifier, sensor, vdd, PERIOD))
    slow = frequency <= SPLIT

    def carried_ohm(input_density):
        duty_density = duty_noise(frequency[slow], input_density[slow], amplifier[slow], sensor, vdd)
        return R_REF * window_rms(frequency[slow], duty_density)

    # COMPARATORS
    slicer = comparator_noise(runs["slicer"], SLICER, "slicing comparator")
    top = comparator_noise(runs["top"], TOP, "top threshold comparator")
    bottom = comparator_noise(runs["bottom"], BOTTOM, "bottom threshold comparator")
    shaping = np.abs(_resample(slicer.frequency, slicer.gain, frequency)) / slicer.midband

    # PARTS AT THE DUTY NODE
    power, _ = grouped_power(loop)
    ohms = {}
    for part, output in power.items():
        if part in NEEDED and not np.all(output > 0):
            raise NoiseError(f"the {part} makes no noise at the duty node")
        if not np.any(output > 0):
            ohms[part] = 0.0
            continue
        edges = edge_noise_ohm(band_rms(frequency, output * shaping**2, low=SPLIT), vdd)
        # The taps' fast noise moves one turn a period, not two slicing edges.
        if part == "triangle":
            edges *= np.sqrt(2)
        ohms[part] = float(np.hypot(carried_ohm(np.sqrt(output) / np.abs(amplifier)), edges))

    # COMPARATOR AND RAMP PARTS
    # Slow comparator noise adds to VCTRL, or to a tap with the weight that the duty gives it.
    def comparator_ohm(comparator, weight):
        at_duty = weight * _resample(comparator.frequency, comparator.referred, frequency)
        return carried_ohm(at_duty / np.abs(amplifier))

    ohms["comparator"] = float(np.hypot(comparator_ohm(slicer, 1.0), edge_noise_ohm(slicer.fast, vdd)))
    # The falling ramp's source is the one that conducts at the top turn, and it stands in
    # for both ramps. Its path has one mirror more than the rising ramp's.
    ramp = runs["ramp"]
    ramp_ohm = ramp_noise_ohm(ramp["frequency"].real, ramp["onoise_spectrum"] ** 2 / SENSE**2,
                              abs(level["i(vtriv)"]), duty)
    ohms["triangle"] = float(np.sqrt(ohms["triangle"]**2 + comparator_ohm(top, duty)**2
                                     + comparator_ohm(bottom, 1 - duty)**2
                                     + turn_noise_ohm(top.fast, bottom.fast, duty, vdd)**2 + ramp_ohm**2))

    _check_passives(frequency, power, amplifier, temp, level)
    referred = power["amplifier"] / np.abs(amplifier) ** 2
    result = Noise(**ohms,
                   amplifier_input=band_rms(frequency, referred, INPUT_BAND, crossover),
                   jitter=edge_jitter(slicer.fast, vdd),
                   turn_jitter=edge_jitter(max(top.fast, bottom.fast), vdd),
                   cpu_seconds=child_cpu + time.process_time() - started)
    for part in NEEDED:
        value = getattr(result, part)
        if not (np.isfinite(value) and value > 0):
            raise NoiseError(f"the {part} part is {value}")
    return result


def _check_passives(frequency, power, amplifier, temp, level):
    """The board parts must give 4kT R_ref/2 at SNS, and the poly arms 4kT R at VA, R their Thevenin resistance.

    The kit's poly resistors are subcircuits, so a model that lost its noise would leave
    the arms' part at zero or far off without any error from ngspice.
    """
    four_kt = 4 * BOLTZMANN * (temp + KELVIN)
    low = frequency <= 1.0
    for part in ("reference", "sensor"):
        referred = np.mean(power[part][low] / np.abs(amplifier[low]) ** 2)
        expected = four_kt / R_REF * (R_REF / 2) ** 2
        if not 0.97 < referred / expected < 1.03:
            raise NoiseError(f"the {part}'s noise at SNS is {referred / expected:.3f} of 4kT R_ref/2")

    vdd, va, current = level["v(vdd)"], level["v(va)"], level["i(varms)"]
    thevenin = (vdd - va) * va / (vdd * current)
    referred = np.mean(power["arms"][low] / np.abs(amplifier[low]) ** 2)
    if not 0.95 < referred / (four_kt * thevenin) < 1.05:
        raise NoiseError(f"the arms' noise at VA is {referred / (four_kt * thevenin):.3f} of 4kT R"
                         f" with R = {thevenin / 1e3:.1f} kOhm")
