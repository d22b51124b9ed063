import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from homir.cells import includes, instances
from homir.loopgain import C_LOAD, R_REF
from homir.ngspice import SimulationError, error_lines

DUTIES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)  # servo points of the operating-point deck, evenly spaced
MAX_LINES = 10000  # of an ngspice log that is read
TRIANGLE_STOP = 0.4e-3  # s, two top turns after the release at every corner
TRIANGLE_LONG_STOP = 1.0e-3  # s, for a triangle that starts late
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

BOARD = """
* SUPPLY
VSUP vsup 0 1.8
RSUP vsup vdd 1
EHALF half 0 vsup 0 0.5

* BIAS
IB vdd ibias 100n
RIB vdd ibias 100meg
CIB vdd ibias 1p
"""


@dataclass(frozen=True)
class Condition:
    """A temperature and a supply at which the blocks are characterized."""

    temp: float  # C
    vdd: float  # V

    @property
    def key(self):
        return f"t{self.temp:g}_v{self.vdd:g}"


@dataclass
class OperatingPoint:
    """The bridge side of the loop at one condition, from the operating-point deck."""

    duties: np.ndarray  # servo points
    sns: np.ndarray  # V, V(SNS) with VCTRL held where the comparator slices the taps at each duty
    va: float  # V
    vhi: float  # V
    vlo: float  # V
    r_on: float  # Ohm, the switch closed, 18 uA through it from a 50 kOhm sensor
    off_current: float  # A, drawn from SW by the open switch cell at mid-supply

    def sense(self, duty):
        """V(SNS) at balance for a duty, interpolated over the servo points."""
        return float(np.interp(duty, self.duties, self.sns))

    def offset(self, duty):
        """V(SNS) - V(VA) at balance: the amplifier's offset with its finite gain, against the arms' own level."""
        return self.sense(duty) - self.va


def run(deck, folder, name, excused=None):
    """Run a deck in batch ngspice and return what it printed as name = value.

    excused matches error lines that the caller handles itself, such as measures that may not find their event.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = (folder / f"{name}.sp").resolve()
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()[:MAX_LINES]
    errors = [line for line in error_lines(lines) if not (excused and re.search(excused, line))]
    if status.returncode or errors:
        raise SimulationError(f"{path}: {errors[0] if errors else f'ngspice exited with {status.returncode}'}")
    return printed(lines, path)


_VALUE = re.compile(r"^\s*([a-z_][a-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


def printed(lines, source="log"):
    values = {}
    for line in lines:
        match = _VALUE.match(line)
        if match:
            name, text = match.groups()
            try:
                values[name.lower()] = float(text)
            except ValueError as error:
                raise SimulationError(f"{source}: unreadable value in '{line}'") from error
    return values


def preamble(title):
    return f"* {title}\n{includes()}"


def control(lines):
    return "\n.control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"


def take(values, name, source):
    if name not in values or not np.isfinite(values[name]):
        raise SimulationError(f"{source} printed no {name}")
    return values[name]


# OPERATING POINTS

def operating_deck(conditions, duties=DUTIES):
    """VCTRL held by a servo through SNS at the comparator's level for each duty, and the switch closed."""
    deck = preamble("homir model operating points")
    deck += """.option gmin=1e-15
""" + BOARD + """
* SERVO
* drives SNS through 250 kOhm so that VCTRL sits where the comparator slices the taps
* at the duty set by VD; the 1 F integrator makes it open at any frequency
VD dset 0 0.4
BTGT tgt 0 V=v(vlo)+v(dset)*(v(vhi)-v(vlo))
BERR err 0 V=v(vctrl)-v(tgt)
RSV err hold 1meg
CSV hold 0 1
BSP drive 0 V=v(va)-v(hold)
RDRV drive sns 250k
CSNS sns 0 10n

* TRIANGLE AND COMPARATOR HELD
RTRI half triv 10k
VON swon 0 1.8
RON swon cmp_in 10k

* SENSOR SIDE
* fed from mid-supply through a 50 kOhm sensor, VSWM meters what the cell draws from SW
RSEN half sw_meter 50k
VSWM sw_meter sw 0

* DUT
""" + instances(XDRV_IN="cmp_in", XCMP_OUT="cmp_free")
    # The sign-off's reltol leaves V(SNS) about 90 uV loose at an operating point, as much
    # as the offsets read here, so these points converge far tighter.
    lines = ["save sns va vhi vlo sw vctrl half swon i(vswm)", "option reltol=1e-5"]
    first, last = duties[0], duties[-1]
    step = (last - first) / (len(duties) - 1)
    # Single operating points failed now and then at -40 C, where a DC sweep, which starts
    # each point from the one before, converges.
    for index, condition in enumerate(conditions):
        lines += [f"alter VSUP dc={condition.vdd:g}", f"alter VON dc={condition.vdd:g}", f"option temp={condition.temp:g}",
                  f"dc VD {first:g} {last + step / 2:g} {step:g}", "let offsets = v(sns)-v(va)",
                  f"let c{index}_points = length(offsets)", f"print c{index}_points"]
        lines += [f"let c{index}_d{number}_offset = offsets[{number}]" for number in range(len(duties))]
        lines += ["print " + " ".join(f"c{index}_d{number}_offset" for number in range(len(duties)))]
        lines += [f"let c{index}_va = v(va)[0]", f"let c{index}_vhi = v(vhi)[0]", f"let c{index}_vlo = v(vlo)[0]",
                  f"let c{index}_ron = v(sw)[0]/i(vswm)[0]",
                  f"print c{index}_va c{index}_vhi c{index}_vlo c{index}_ron",
                  f"alter VD dc={first:g}",
                  f"dc VON {condition.vdd:g} {-condition.vdd / 2:g} {-condition.vdd:g}",
                  "let gate = v(swon)", "let open = length(gate) - 1",
                  f"let c{index}_gate = gate[open]", f"let c{index}_off = i(vswm)[open]",
                  f"print c{index}_gate c{index}_off"]
    return deck + control(lines)


def operating_points(folder, conditions, duties=DUTIES):
    values = run(operating_deck(conditions, duties), folder, "operating")
    points = {}
    for index, condition in enumerate(conditions):
        source = f"operating point at {condition.temp:g} C, {condition.vdd:g} V"
        if take(values, f"c{index}_points", source) != len(duties):
            raise SimulationError(f"{source}: the sweep gave {values[f'c{index}_points']:g} points for {len(duties)}")
        if abs(take(values, f"c{index}_gate", source)) > 1e-6:
            raise SimulationError(f"{source}: the switch's off point has its gate at {values[f'c{index}_gate']:g} V")
        va = take(values, f"c{index}_va", source)
        sns = va + np.array([take(values, f"c{index}_d{number}_offset", source) for number in range(len(duties))])
        points[condition] = OperatingPoint(np.asarray(duties, dtype=float), sns, va,
                                           take(values, f"c{index}_vhi", source), take(values, f"c{index}_vlo", source),
                                           take(values, f"c{index}_ron", source), take(values, f"c{index}_off", source))
        if not 0 < points[condition].r_on < 1e3:
            raise SimulationError(f"{source}: switch on-resistance {points[condition].r_on} Ohm")
    return points


# TRIANGLE FREQUENCY

def triangle_deck(conditions, stop=None, settle=0.0):
    """The triangle generator running on its own, the loop's other blocks held still."""
    stop = stop or TRIANGLE_STOP
    deck = preamble("homir model triangle frequency")
    deck += """.option chgtol=1e-17
""" + BOARD + """
* TRIANGLE RELEASED
* A free oscillator has no operating point, and held between the taps its latch can settle
* half-set, so that the ramp barely moves. TRIV is held below VLO for the operating point,
* which sets the latch to rise, and let go at once.
ELOW low 0 vsup 0 0.2
VREL rel 0 PWL(0 1 1u 0)
BHOLD triv low I=v(rel)*(v(triv)-v(low))/10k

* LOOP HELD
VSNS half sns 0
VON swon 0 0
RON swon cmp_in 10k
RTRI half tri_held 10k
CTRI tri 0 20f

* DUT
""" + instances(XDRV_IN="cmp_in", XCMP_OUT="cmp_free", XCMP_INN="tri_held")
    lines = ["save tri vsup"]
    for index, condition in enumerate(conditions):
        lines += [f"alter VSUP dc={condition.vdd:g}", f"option temp={condition.temp:g}",
                  f"tran 0.1u {stop:g} 0 0.5u",
                  f"let half_level = {condition.vdd / 2:g}",
                  f"meas tran c{index}_first when v(tri)=$&half_level fall=1 td={settle:g}",
                  f"meas tran c{index}_last when v(tri)=$&half_level fall=2 td={settle:g}",
                  "destroy all"]
    return deck + control(lines)


def triangle_frequencies(folder, conditions):
    """f_TRI at each condition. A condition whose triangle starts too late for the short run gets a longer one."""
    frequencies = {}
    pending = list(conditions)
    for stop, name in ((TRIANGLE_STOP, "triangle"), (TRIANGLE_LONG_STOP, "triangle_long")):
        if not pending:
            break
        values = run(triangle_deck(pending, stop=stop), folder, name, excused=r"^Error: measure\s+c\d+_(first|last)\s")
        late = []
        for index, condition in enumerate(pending):
            first, last = values.get(f"c{index}_first"), values.get(f"c{index}_last")
            if first is None or last is None:
                late.append(condition)
                continue
            frequency = 1 / (last - first)
            if not 2e3 < frequency < 10e3:
                raise SimulationError(f"triangle at {condition.temp:g} C, {condition.vdd:g} V runs at {frequency} Hz")
            frequencies[condition] = frequency
        pending = late
    if pending:
        raise SimulationError("no whole triangle period at " + ", ".join(f"{c.temp:g} C, {c.vdd:g} V" for c in pending))
    return frequencies


# PRECHARGE

def precharge_deck(text, vdd):
    """The precharge bench's deck on the sign-off's header and cells at the supply vdd."""
    body = [line for line in text.splitlines()
            if not line.lower().startswith(".include") and not line.lower().startswith(".param vdd=")]
    return body[0] + "\n" + includes() + f".param vdd={vdd:g}\n" + "\n".join(body[1:]) + "\n"


def precharge(folder, deck_path, vdd):
    """Residual per F as a fraction of reading, and the cell's off current in A, both as worst magnitudes."""
    values = run(precharge_deck(Path(deck_path).read_text(), vdd), folder, "precharge")
    source = f"precharge deck at {vdd:g} V"
    residual = take(values, "residual_pct_per_pf", source) * 1e-2 / 1e-12
    off = take(values, "cell_off_na", source) * 1e-9
    return residual, off
