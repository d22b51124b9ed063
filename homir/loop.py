import concurrent.futures
import multiprocessing
import os
import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from homir import pwm
from homir.fingers import merge_file
from homir.loopgain import C_LOAD, R_REF
from homir.ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("homir_amp", "homir_twg", "homir")

# The Poincare section lies this long before a top turn, where the switch is off for
# any duty below about 0.9 and no comparator is deciding.
LEAD = 10e-6

# A run from a known period simulates its periods times this, and LEAD past them: it
# ends soon after the top turn that closes its last period, whose section it needs.
# The runs of one search change the triangle's period by far less than the 3 %
# (0.15 us a period at tt) and the extra LEAD leave, and a run that came out short
# would fail on its missing periods. The 15 % and four LEAD that were left before
# cost about an eighth of every search run. Only a pre-roll's first run, whose
# period is not yet known, keeps a wide margin.
MARGIN = 1.03
FIRST_MARGIN = 1.6

# Nodes that carry each slow state. SW follows SNS through the thermistor within a
# microsecond, so it moves with it.
SNS_NODES = re.compile(r"^(sns|sw)$")
INTEGRATOR_START = ("xdut.vctrl", "xdut.xamp.stage2", "xdut.xamp.xrf.rb")
INTEGRATOR_NODES = re.compile(r"^xdut\.(vctrl|xamp\.stage2|xamp\.xrf\.\w+)$")

# Nodes that the pre-roll waits for: the references, the taps and the bias. Logic nodes
# are left out, since inner nodes of the Schmitt triggers float on leakage at ss_cold and
# sat 25 to 36 mV apart from section to section. The amplifier's inner nodes follow its
# input error and the integrator, which every re-centring moves, so they changed by 30 to
# 250 uV from section to section at ss_cold and at 1.62 V however long the pre-roll ran;
# they are left to the pre-roll's least number of runs, eight times the mirror's 0.5 ms.
QUIET_NODES = re.compile(r"^xdut\.(va|vhi|vlo|nbias|pbias|x(div|arms|bias)\.\S+|xtwg\.(ota_\w+|ref_\w+|sense|dn_ref))$")


@dataclass
class Board:
    """The readout on its board: supply, sensor and, when asked, a square ripple on VDD or a power-up ramp."""

    vdd: float
    sensor: float
    ripple: tuple = None  # (period, delay) of a 100 mV peak-to-peak square, 1 ns edges
    step: float = 0.5e-6  # largest transient step
    ramp: float = None  # s, rise of the supply and the bias current from zero
    sw_capacitance: float = 3e-12  # F, the SW pin and its wiring

    def sources(self):
        bias = "IB vdd ibias 100n"
        if self.ripple and self.ramp:
            raise ValueError("a board takes either a supply ripple or a power-up ramp")
        if self.ramp:
            supply = f"VSUP vsup 0 PWL(0 0 {self.ramp:.6g} {self.vdd})"
            bias = f"IB vdd ibias PWL(0 0 {self.ramp:.6g} 100n)"
        elif self.ripple:
            period, delay = self.ripple
            low, high = self.vdd - 0.05, self.vdd + 0.05
            supply = f"VSUP vsup 0 PULSE({low} {high} {delay:.6g} 1n 1n {period / 2 - 1e-9:.6g} {period:.6g})"
        else:
            supply = f"VSUP vsup 0 {self.vdd}"
        return f"""
* BOARD
{supply}
RSUP vsup vdd 1
XDUT sns sw ibias pwm tri vdd 0 homir
RREF vdd sns {R_REF:.6g}
CL sns 0 {C_LOAD:.6g}
RSEN sns sw {self.sensor:.6g}
CSNS sns 0 3p
CSW sw 0 {self.sw_capacitance:.6g}
{bias}
RIB vdd ibias 100meg
CIB vdd ibias 1p
CPWM pwm 0 20f
CTRI tri 0 20f
"""


def cell_files(netlist=None):
    """The leaf cells come from the sign-off netlist, or a copy of it; their parents are the project's own files."""
    return [netlist or os.environ["SIGNOFF_NETLIST"]] + [str(ROOT / "spice" / f"{name}.spice") for name in PARENTS]


# The shooting search differentiates runs a few millivolts apart, so each run's duty
# must not scatter with the tolerances. ngspice's truncation tolerance of 7 let the
# triangle's latch answer its turns up to 0.4 us early: a five-period duty at tt and
# 1.62 V moved by 0.1 %, and at ss_cold and 1.98 V one turn in five came 0.17 us
# early. A tolerance of 2 with a charge tolerance of 1e-15 C and reltol 1e-4 costs
# 0.57 of the older set (reltol 3e-5, 1e-17 C) a period, and the settled duty at tt
# and 1.62 V moved by 0.00005 % against it. A charge tolerance of 1e-14 C moved the
# five-period duty by 0.09 %, and device bypass moved the settled duty by 0.006 %.
# The pre-roll, the searches and the windows all run with this set. KLU in place of
# ngspice's own sparse solver cut a five-period run at tt by 26 % and a ripple window
# by 25 %, with the same time points and the duty moved by 0.00001 %.
OPTIONS = ".option reltol=1e-4 chgtol=1e-15 trtol=2 klu"


def merged_netlist(folder):
    """The sign-off netlist with the drawn cells' parallel fingers merged, written into folder.

    The merged fingers cost a quarter less per period and moved the settled duty at tt
    by 0.00006 %.
    """
    path = Path(folder) / "cells_merged.spice"
    merge_file(os.environ["SIGNOFF_NETLIST"], path, os.environ["SIGNOFF_HEADER"])
    return str(path)


def preamble(title, board, netlist=None):
    """The deck's title, the kit and the cells, the whole-loop options and the board."""
    lines = [f"* {title}", f'.include "{os.environ["SIGNOFF_HEADER"]}"']
    lines += [f'.include "{path}"' for path in cell_files(netlist)]
    lines.append(OPTIONS)
    lines.append(board.sources())
    return lines


def deck(board, initial, stop, netlist=None):
    lines = preamble("homir settled loop", board, netlist)
    lines += [f".ic v({node})={volts:.9g}" for node, volts in sorted(initial.items())]
    lines.append(f".tran {board.step / 2:.6g} {stop:.6g} 0 {board.step:.6g}")
    lines += [".save all", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Record:
    """One run: the duty over its whole periods and the whole circuit's state at its section."""

    reading: pwm.PulseReading
    state: dict
    supply_current: float  # A, mean over the periods
    levels: tuple  # V, the triangle's lowest and highest points over the periods
    points: int = 0  # time points of the run
    cpu_seconds: float = 0.0  # of the simulation alone
    span: float = 0.0  # s, simulated


@dataclass
class Runner:
    """Simulates the readout from a full set of node voltages, period by period.

    A run starts at a section, LEAD before a top turn, and ends at the section before
    the top turn that closes its last whole period. The slow states are V(SNS) and the
    integrator's output V(VCTRL) at the section.
    """

    board: Board
    folder: Path
    session: Session = None
    anchor: dict = field(default_factory=dict)
    searched: int = 0  # records before the search began
    period: float = 200e-6
    count: int = 0
    straddle: bool = False  # read periods whose gate is on at a top turn, see pwm.duty
    log: list = field(default_factory=list)
    netlist: str = None  # the leaf cells as the runs include them

    def __post_init__(self):
        self.folder = Path(self.folder)
        self.folder.mkdir(parents=True, exist_ok=True)

        self.netlist = merged_netlist(self.folder)
        if self.session is None:
            self.session = open_session(self.folder / "ngspice.log")

    def simulate(self, initial, periods, margin=MARGIN, tail=LEAD):
        self.count += 1
        record = run_deck(self.session, self.board, self.folder / f"run{self.count}.sp", self.netlist, initial,
                          periods, margin, self.period, self.straddle, tail)
        return self._keep(record)

    def _keep(self, record):
        self.period = float(np.mean(record.reading.lengths))
        self.log.append(record)
        return record

    def batch(self, targets, periods):
        """The runs from several targets side by side, each but the first in a process of its own.

        Every run starts from the sections recorded before the batch.
        """
        initials = [self.shifted(np.asarray(target, dtype=float)) for target in targets]
        first = self.count + 1
        self.count += len(targets)
        jobs = [(self.board, self.folder / f"run{first + index}.sp", self.netlist, initial, periods, MARGIN,
                 self.period, self.straddle) for index, initial in enumerate(initials)]
        context = multiprocessing.get_context("spawn")
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers(len(jobs) - 1, spare=1), mp_context=context) as pool:
            futures = [pool.submit(run_in_process, *job) for job in jobs[1:]]
            records = [run_deck(self.session, *jobs[0])] + [future.result() for future in futures]

        answers = []
        for index, (target, record) in enumerate(zip(targets, records)):
            self._keep(record)
            answers.append(self._announce(first + index, target, record, periods))
        return answers

    def _announce(self, number, target, record, periods):
        """Print a search run and return its end state and duty."""
        end = self.slow(record.state)
        print(f"* {self.folder.name} run {number}: SNS {target[0]:.6f} -> {end[0]:.6f} V, VCTRL {target[1]:.6f} -> "
              f"{end[1]:.6f} V, duty {record.reading.duty:.7f} over {periods} periods{cost(record)}", flush=True)
        return end, record.reading.duty

    def start(self, duty, scale=1.0, periods=3, centring=(4, 8), quiet=20e-6):
        """Pre-roll from an operating point with the triangle held under its bottom threshold.

        The operating point leaves the Miller node wherever the open loop's DC gain puts it,
        so the slow states are put back on their start after each pre-roll run: SNS at VA,
        and VCTRL where it slices the last run's triangle at the given duty, both scaled.
        The triangle's turns lie off the quarter points of VDD by tens of mV at the
        corners, and a start that far from balance cost the search several runs at ff_hot.
        This goes on for at least the first count of runs and at most the second, until no
        node of QUIET_NODES moves by more than quiet between two sections.
        """
        vdd = self.board.vdd
        initial = {"sns": vdd / 2 * scale, "sw": vdd / 2 * scale, "xdut.triv": vdd / 4 - 0.1}
        initial |= dict.fromkeys(INTEGRATOR_START, (vdd / 4 + duty * vdd / 2) * scale)
        record = self.simulate(initial, periods, margin=FIRST_MARGIN)
        least, most = centring
        for count in range(most):
            low, high = record.levels
            target = np.array([record.state["xdut.va"], low + duty * (high - low)]) * scale
            previous = record.state
            record = self.simulate(moved(previous, target - self.slow(previous), simple_slope(previous)), periods)
            change, node = max((abs(record.state[name] - previous[name]), name) for name in previous
                               if QUIET_NODES.match(name))
            print(f"* {self.folder.name} centring run {self.count}: largest change of a fast node {change * 1e6:.1f} uV "
                  f"({node})", flush=True)
            if count + 1 >= least and change < quiet:
                break
        self.anchor = record.state
        self.searched = len(self.log)
        return record

    def slow(self, state):
        return np.array([state["sns"], state["xdut.vctrl"]])

    def shifted(self, target):
        """A full state for the target, from the recorded section whose slow states lie nearest.

        Every node is moved along the slow manifold, the plane on which the sections of
        the search's runs lie once their fast nodes have settled. Moving only the two slow
        nodes would leave the amplifier's slower inner nodes (the mirror, near 0.5 ms)
        where another balance put them, and their relaxation then shifts the integrator
        differently in each run.
        """
        sections = [record.state for record in self.log[self.searched:]] or [self.anchor]
        base = min(sections, key=lambda state: np.sum((self.slow(state) - target) ** 2))
        return moved(base, target - self.slow(base), self.manifold())

    def manifold(self):
        """d(node)/d(slow states) fitted to the search's sections, or the two slow node groups alone."""
        sections = [record.state for record in self.log[self.searched:]]
        if len(sections) >= 3:
            slow = np.array([self.slow(state) for state in sections])
            design = np.column_stack([np.ones(len(sections)), slow - slow.mean(axis=0)])
            if np.linalg.cond(design) < 1e6:
                names = list(sections[0])
                nodes = np.array([[state[name] for name in names] for state in sections])
                fit = np.linalg.lstsq(design, nodes, rcond=None)[0]
                return dict(zip(names, fit[1:].T))
        return simple_slope(self.anchor)

    def __call__(self, target, periods):
        target = np.asarray(target, dtype=float)
        record = self.simulate(self.shifted(target), periods)
        return self._announce(self.count, target, record, periods)


def workers(jobs, spare=0):
    """Processes for jobs side by side, no more than the cores this process may use, less those spared.

    More simulations than cores cost more CPU each, and gain nothing on a machine with few cores.
    """
    return max(1, min(jobs, len(os.sched_getaffinity(0)) - spare))


def cost(record):
    """A run's time points and CPU seconds for each period it simulated."""
    periods = record.span / np.mean(record.reading.lengths)
    return f", {record.points / periods:.0f} points and {record.cpu_seconds / periods:.2f} CPU-s a period"


def open_session(log):
    session = Session(log)
    for setting in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"):
        session.command(setting)
    return session


def run_deck(session, board, path, netlist, initial, periods, margin, period, straddle, tail=LEAD):
    """One run from a full set of node voltages: its duty over whole periods and its state at the last section."""
    stop = LEAD + periods * period * margin + tail
    path.write_text(deck(board, initial, stop, netlist))
    before = resource.getrusage(resource.RUSAGE_SELF)
    session.run(path)
    after = resource.getrusage(resource.RUSAGE_SELF)
    time = session.vector("time")
    reading = pwm.duty(time, session.vector("xdut.ph"), session.vector("tri"), board.vdd / 2, periods,
                       straddle=straddle)
    section = reading.starts[-1] - LEAD
    state = {name: float(np.interp(section, time, session.vector(name)))
             for name in session.names() if "#" not in name and name != "time"}
    window = (time >= reading.starts[0]) & (time <= reading.starts[-1])
    current = -np.trapezoid(session.vector("vsup#branch")[window], time[window]) / (reading.starts[-1] - reading.starts[0])
    triangle = session.vector("xdut.triv")[window]
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return Record(reading, state, float(current), (float(triangle.min()), float(triangle.max())), time.size, cpu,
                  float(time[-1]))


_SESSIONS = {}


def run_in_process(board, path, *arguments):
    """run_deck in a worker process, with one ngspice session kept for the process's life."""
    if "session" not in _SESSIONS:
        _SESSIONS["session"] = open_session(Path(path).parent / f"ngspice_{os.getpid()}.log")
    return run_deck(_SESSIONS["session"], board, Path(path), *arguments)


def simple_slope(state):
    """Each slow state moves its own nodes only."""
    return {name: np.array([1.0, 0.0]) if SNS_NODES.match(name) else np.array([0.0, 1.0])
            for name in state if SNS_NODES.match(name) or INTEGRATOR_NODES.match(name)}


def moved(state, delta, slope):
    """The state with every node moved by its slope times the change of the slow states."""
    return {name: volts + slope.get(name, np.zeros(2)) @ delta for name, volts in state.items()}


def environment_vdd(name="SIGNOFF_VDD"):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{name} is not set to a number") from error
