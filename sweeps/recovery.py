import argparse
import concurrent.futures
import multiprocessing
import os
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from homir import loop, pwm  # noqa: E402
from homir.loop import INTEGRATOR_START, LEAD, PARENTS, Board, Runner, deck  # noqa: E402
from homir.ngspice import SimulationError  # noqa: E402

CONFIG = ROOT / "signoff" / "homir.toml"
LIMITS = ROOT / "signoff" / "homir.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

OPEN, SHORT = 1e12, 1.0  # Ohm, the sensor's stand-ins on the board
CASES = {
    "open_400k": ("open", 400e3),
    "short_50k": ("short", 50e3),
    "powerup_50k": ("power-up", 50e3),
    "powerup_200k": ("power-up", 200e3),
    "powerup_400k": ("power-up", 400e3),
}
SETS = {
    "tt": [(case, "tt") for case in CASES],
    "corners": [(case, corner) for case in ("open_400k", "powerup_400k", "short_50k", "powerup_50k")
                for corner in ("ss_cold", "ff_hot")],
}

# STOP RULE
WINDOW = 10  # periods
TOLERANCE = 1e-3  # of the settled duty
AGREEMENT = 2e-4  # between consecutive estimates, of the estimate
RAIL = 1e-3  # a window this close to duty 0 or 1 sits at a rail
# Largest ratio of successive changes taken as convergence. It is a time constant of
# 200 windows, beyond any run's end, and it keeps rounding on a straight line out.
RATIO = 0.995

# RUNS
CHUNK = 20  # periods
LIMIT = 300e-3  # s of circuit time after the event
MAX_CHUNKS = 120  # 300 ms at the fastest triangle with room to spare
RAMP = 10e-6  # s
START = 2e-3  # s, the plain power-up deck before the chunks
SKIP = 0.2e-3  # s, the triangle's first turns after power-up are not counted
HOLD_PERIODS = 10
HOLD_RUNS = (3, 12)  # least and most runs before the sensor is connected
HOLD_RAIL = 1e-2  # the last two hold runs lie this close to the rail


class RecoveryError(ValueError):
    """Window duties that are garbled or too few for the stop rule, or a run that cannot go on."""


# EXTRAPOLATION AND STOP RULE

def checked(values, least, name="duties"):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecoveryError(f"{name} are not numbers: {values!r}") from error
    if values.ndim != 1:
        raise RecoveryError(f"{name} must be one-dimensional, got shape {values.shape}")
    if values.size < least:
        raise RecoveryError(f"{values.size} {name}, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise RecoveryError(f"{name} contain NaN or inf")
    return values


def extrapolate(duties):
    """Aitken's estimate of the limit from the last three values.

    None where those three do not converge geometrically: a straight line, a step
    after a flat stretch, or a ratio of successive changes near 1 or above.
    """
    values = checked(duties, 3)
    first, second = values[-2] - values[-3], values[-1] - values[-2]
    if first == 0 and second == 0:
        return float(values[-1])
    if first == 0 or abs(second / first) > RATIO:
        return None
    return float(values[-1] - second**2 / (second - first))


def stop(duties, tolerance=TOLERANCE, agreement=AGREEMENT, rail=RAIL):
    """(index, estimate) of the first window at which the stop rule holds, or None.

    A window stops the run once it lies within tolerance of the estimate taken at it,
    and that estimate within agreement of the one before. A window at a rail never
    stops it, because a loop held at duty 0 or 1 gives a constant sequence too.
    """
    values = checked(duties, 4)
    previous = None
    for index in range(2, values.size):
        estimate = extrapolate(values[: index + 1])
        if (estimate is not None and previous is not None and rail < values[index] < 1 - rail
                and abs(values[index] - estimate) <= tolerance * abs(estimate)
                and abs(estimate - previous) <= agreement * abs(estimate)):
            return index, estimate
        previous = estimate
    return None


def recovered(starts, duties, final, tolerance=TOLERANCE):
    """Start of the first window from which every later window lies within tolerance of final."""
    duties = checked(duties, 1)
    starts = checked(starts, duties.size, "window starts")
    if starts.size != duties.size:
        raise RecoveryError(f"{starts.size} window starts for {duties.size} duties")
    outside = np.flatnonzero(np.abs(duties - final) > tolerance * abs(final))
    if outside.size and outside[-1] == duties.size - 1:
        return None
    return float(starts[outside[-1] + 1] if outside.size else starts[0])


def windows(starts, lengths, on_times, size=WINDOW):
    """Start and duty of each whole window of size periods."""
    lengths = checked(lengths, 1, "period lengths")
    on_times = checked(on_times, lengths.size, "on-times")
    starts = checked(starts, lengths.size, "period starts")
    if not starts.size == lengths.size == on_times.size:
        raise RecoveryError(f"{starts.size} starts, {lengths.size} lengths and {on_times.size} on-times")
    if np.any(lengths <= 0) or np.any(on_times < 0) or np.any(on_times > lengths * (1 + 1e-9)):
        raise RecoveryError("a period has no length, or an on-time outside it")
    if np.any(np.abs(starts[1:] - (starts[:-1] + lengths[:-1])) > 1e-3 * lengths[:-1]):
        raise RecoveryError("periods are not contiguous")
    count = lengths.size // size
    shape = (count, size)
    duty = on_times[: count * size].reshape(shape).sum(axis=1) / lengths[: count * size].reshape(shape).sum(axis=1)
    return starts[: count * size: size], duty


# HEADER AND CELLS

def corner_table():
    corners = tomllib.loads(LIMITS.read_text()).get("corner", [])
    return {corner["name"]: corner for corner in corners}


def header(corner):
    """The kit's models for one corner in the sign-off's header form, with its options."""
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    process = corner["process"]
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    lines = [f"* {corner['name']}"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
               ("mismatch_factor", 1))]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in files:
        if not (MODELS / name).is_file():
            raise RecoveryError(f"model file {MODELS / name} is missing")
        lines.append(f".include {MODELS / name}")
    lines.append(f".option seed=1 {options}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def snapshot(place):
    """Copies of every spice/homir*.spice, and an include file for the leaf cells among them."""
    files = sorted((ROOT / "spice").glob("homir*.spice"))
    missing = [name for name in PARENTS if name not in {path.stem for path in files}]
    if missing or len(files) == len(PARENTS):
        raise RecoveryError(f"spice/ lacks {', '.join(missing) or 'leaf cells'}")
    (place / "spice").mkdir(parents=True, exist_ok=True)
    for path in files:
        (place / "spice" / path.name).write_text(path.read_text())
    leaves = [place / "spice" / path.name for path in files if path.stem not in PARENTS]
    (place / "cells.spice").write_text("".join(f'.include "{path}"\n' for path in leaves))


def commit():
    """The checked-out commit, marked where the circuit or the code differs from it."""
    def git(*arguments):
        return subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode:
        return "unknown commit"
    paths = ["spice", "homir", "sweeps"]
    changed = git("diff", "--quiet", "HEAD", "--", *paths).returncode != 0
    changed |= bool(git("ls-files", "--others", "--exclude-standard", "--", *paths).stdout.strip())
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


# RUNS

@dataclass
class Trace:
    """Whole triangle periods of one case, on the time axis of its event."""

    starts: list = field(default_factory=list)
    lengths: list = field(default_factory=list)
    on_times: list = field(default_factory=list)

    def add(self, reading, offset):
        self.starts += list(offset + reading.starts[:-1])
        self.lengths += list(reading.lengths)
        self.on_times += list(reading.on_times)

    def end(self):
        return self.starts[-1] + self.lengths[-1]


def section_state(session, instant):
    time_axis = session.vector("time")
    return {name: float(np.interp(instant, time_axis, session.vector(name)))
            for name in session.names() if "#" not in name and name != "time"}


def power_up(board, folder):
    """Plain deck from a supply ramp, with the whole state at its last section."""
    runner = Runner(board, folder, straddle=True)
    path = Path(folder) / "start.sp"
    path.write_text(deck(Board(board.vdd, board.sensor, ramp=RAMP), {}, START, netlist=runner.netlist))
    runner.session.run(path)
    time_axis = runner.session.vector("time")
    counted = time_axis >= SKIP
    reading = pwm.duty(time_axis[counted], runner.session.vector("xdut.ph")[counted],
                       runner.session.vector("tri")[counted], board.vdd / 2, straddle=True)
    section = reading.starts[-1] - LEAD
    runner.period = float(np.mean(reading.lengths))
    trace = Trace()
    trace.add(reading, 0.0)
    print(f"* {folder.name}: power-up deck, {reading.lengths.size} periods counted, duty {reading.duty:.6f}", flush=True)
    return runner, trace, section_state(runner.session, section), section, reading.lengths.size


def loose_reading(session, vdd):
    """Duty between the first and last top turn and the state at the last section, period checks left out."""
    time_axis = session.vector("time")
    direction = session.vector("tri") > vdd / 2
    turns = time_axis[np.flatnonzero(direction[:-1] & ~direction[1:]) + 1]
    if turns.size < 2:
        raise RecoveryError("fewer than two top turns in a hold run")
    gate = (session.vector("xdut.ph") > vdd / 2).astype(float)
    inside = (time_axis >= turns[0]) & (time_axis <= turns[-1])
    duty = np.trapezoid(gate[inside], time_axis[inside]) / (turns[-1] - turns[0])
    return float(duty), section_state(session, turns[-1] - LEAD)


def hold(board, kind, folder):
    """Runs with the sensor open or shorted until the loop sits at its rail.

    A hold run whose periods pwm cannot read still hands on its state, since the hold
    only has to bring the loop to the rail. Such runs are counted for the table.
    """
    vdd = board.vdd
    stand_in = OPEN if kind == "open" else SHORT
    rail = 1.0 if kind == "open" else 0.0
    runner = Runner(Board(vdd, stand_in), folder / "hold", straddle=True)
    level = 0.75 * vdd + 0.05 if kind == "open" else 0.25 * vdd - 0.05
    state = {"sns": vdd if kind == "open" else 0.0, "xdut.triv": vdd / 4 - 0.1}
    state |= dict.fromkeys(INTEGRATOR_START, level)
    duties, unread = [], []
    least, most = HOLD_RUNS
    for count in range(most):
        remark = ""
        try:
            record = runner.simulate(state, HOLD_PERIODS, margin=1.6 if count == 0 else 1.15)
            duty, state = record.reading.duty, record.state
        except pwm.WaveformError as error:
            duty, state = loose_reading(runner.session, vdd)
            unread.append(str(error))
            remark = f", periods unread: {error}"
        duties.append(duty)
        print(f"* {folder.name}: hold run {runner.count}, duty {duty:.6f}, VCTRL {state['xdut.vctrl']:.4f} V{remark}",
              flush=True)
        if count + 1 >= least and all(abs(value - rail) <= HOLD_RAIL for value in duties[-2:]):
            note = f"{len(unread)} hold runs with unreadable periods ({unread[0]})" if unread else ""
            return runner, state, duty, HOLD_PERIODS * len(duties), note
    raise RecoveryError(f"with the sensor {kind} the loop did not sit at duty {rail:.0f} after {most} runs "
                        f"(duties {', '.join(f'{value:.4f}' for value in duties)})")


@dataclass
class Result:
    case: str
    corner: str
    status: str = "failed"
    recovery: float = None  # s after the event
    estimate: float = None  # extrapolated settled duty
    last: float = None  # duty of the last window
    simulated: float = 0.0  # s after the event
    held: float = None  # duty with the sensor open or shorted
    periods: int = 0  # every simulated period, hold and power-up deck included
    cpu: float = 0.0  # s
    chunk_cpu: float = 0.0  # s per period of the fine chunks
    note: str = ""


def run_case(case, corner, folder, environment, limit=LIMIT):
    os.environ.update(environment)
    # The runner takes the parent cells from ROOT/spice at every run. It is pointed at
    # the snapshot, so that cells edited in the tree during a run of hours stay out of it.
    loop.ROOT = Path(environment["RECOVERY_CELLS"])
    kind, sensor = CASES[case]
    result = Result(case, corner)
    started = time.process_time()
    folder = Path(folder)
    try:
        vdd = float(environment["RECOVERY_VDD"])
        board = Board(vdd, sensor)

        # START
        if kind == "power-up":
            runner, trace, state, offset, result.periods = power_up(board, folder)
        else:
            holder, state, result.held, result.periods, result.note = hold(board, kind, folder)
            runner = Runner(board, folder, session=holder.session, period=holder.period, straddle=True)
            trace, offset = Trace(), 0.0

        # CHUNKS
        chunk_started, chunk_periods = time.process_time(), 0
        final = None
        for _ in range(MAX_CHUNKS):
            remaining = int((limit - offset - LEAD) / runner.period)
            if remaining < 1:
                break
            periods = min(CHUNK, remaining)
            record = runner.simulate(state, periods, margin=1.15)
            trace.add(record.reading, offset)
            offset += record.reading.starts[-1] - LEAD
            state = record.state
            result.periods += periods
            chunk_periods += periods
            result.chunk_cpu = (time.process_time() - chunk_started) / chunk_periods
            starts, duties = windows(trace.starts, trace.lengths, trace.on_times)
            if duties.size == 0:
                continue
            np.savetxt(folder / "windows.csv", np.column_stack([starts * 1e3, duties]), fmt="%.6f,%.8f",
                       header="start_ms,duty", comments="")
            result.last, result.simulated = float(duties[-1]), trace.end()
            final = stop(duties) if duties.size >= 4 else None
            estimate = extrapolate(duties) if duties.size >= 3 else None
            result.estimate = final[1] if final else estimate
            print(f"* {folder.name}: {trace.end() * 1e3:.2f} ms, last windows {duties[-2:].round(6).tolist()}, estimate "
                  f"{'none' if estimate is None else f'{estimate:.6f}'}", flush=True)
            if final:
                break

        # VERDICT
        if result.last is None:
            raise RecoveryError("no whole window was simulated")
        remarks = [result.note] if result.note else []
        if min(result.last, 1 - result.last) <= RAIL:
            result.status = "latched" if limit >= LIMIT else "not settled"
            remarks.append(f"ends at duty {result.last:.6f} with the sensor connected")
        elif final:
            index, result.estimate = final
            result.recovery = recovered(starts[: index + 1], duties[: index + 1], result.estimate)
            result.status = "settled"
        else:
            result.status = "not settled"
            if result.estimate is not None:
                remarks.append(f"last estimate {result.estimate:.6f}, last window "
                               f"{(result.last / result.estimate - 1) * 100:+.4f} % off it")
            else:
                remarks.append("no geometric convergence in the last three windows")
        result.note = "; ".join(remarks)
    except (RecoveryError, SimulationError, pwm.WaveformError, OSError) as error:
        result.note = "; ".join(filter(None, [result.note, str(error)]))
    result.cpu = time.process_time() - started
    print(f"* {case} {corner}: {result.status} {result.note}", flush=True)
    return result


# TABLE

def row(result, label):
    kind, sensor = CASES[result.case]
    start = {"open": "open sensor", "short": "shorted sensor", "power-up": "supply ramp"}[kind]
    if result.held is not None:
        start += f", held at duty {result.held:.4f}"

    def number(value, scale=1.0, digits=6):
        return "" if value is None else f"{value * scale:.{digits}f}"

    return (f"| {result.case} | {result.corner} | {label} | {sensor / 1e3:.0f} | {start} | {result.status} | "
            f"{number(result.recovery, 1e3, 2)} | {number(result.estimate if result.status == 'settled' else None)} | "
            f"{number(result.last)} | "
            f"{result.simulated * 1e3:.1f} | {result.periods} | {result.cpu:.0f} | {result.chunk_cpu:.2f} | "
            f"{result.note.replace('|', '/')} |")


def table(results, label, limit):
    lines = [
        "| Case | Corner | Commit | Sensor (kOhm) | Start | Result | Recovery (ms) | Settled duty (extrapolated) | "
        "Last window duty | Simulated (ms) | Periods | CPU (s) | CPU per period (s) | Note |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [row(result, label) for result in results]
    text = [
        "Time from the event (the sensor connected, or the start of the supply ramp) to the start of the first "
        f"ten-period window from which every later window stays within {TOLERANCE * 100:g} % of the settled duty. "
        "The settled duty is extrapolated by Aitken's method from the last three windows, not simulated to the end. "
        f"A run stops once its last window lies within {TOLERANCE * 100:g} % of that estimate and the estimate "
        f"within {AGREEMENT * 100:g} % of the one before, or after {limit * 1e3:g} ms of circuit time. "
        "The CPU per period is that of the fine runs after the start.", "",
    ]
    return "\n".join(text + lines) + "\n"


TITLE = "# Recovery and start-up\n"


def write_set(path, name, text):
    """Put one set's table into the file between its own markers, keeping the other sets' tables."""
    begin, end = f"<!-- set {name}: written by sweeps/recovery.py -->\n", f"<!-- end of set {name} -->\n"
    old = path.read_text() if path.is_file() else TITLE
    if begin in old and end in old:
        head, rest = old.split(begin, 1)
        tail = rest.split(end, 1)[1]
    else:
        head, tail = old.rstrip("\n") + "\n\n", ""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(head + begin + f"## Set {name}\n\n" + text + end + tail)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="Markdown file for the table")
    parser.add_argument("--set", choices=sorted(SETS), default="tt")
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="only these cases of the set")
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--limit", type=float, default=LIMIT * 1e3, help="ms of circuit time after the event")
    parser.add_argument("--folder", default=str(ROOT / "build" / "recovery"))
    arguments = parser.parse_args()

    cases = [(case, corner) for case, corner in SETS[arguments.set] if not arguments.case or case in arguments.case]
    if not cases:
        parser.error(f"no case of set {arguments.set} was chosen")
    corners = corner_table()
    folder = Path(arguments.folder).resolve()
    environments = {}
    for corner in sorted({corner for _, corner in cases}):
        if corner not in corners:
            raise RecoveryError(f"corner {corner} is not in {LIMITS.name}")
        place = folder / corner
        place.mkdir(parents=True, exist_ok=True)
        (place / "header.spice").write_text(header(corners[corner]))
        snapshot(place)
        environments[corner] = {"SIGNOFF_HEADER": str(place / "header.spice"), "SIGNOFF_NETLIST": str(place / "cells.spice"),
                                "RECOVERY_VDD": str(corners[corner]["vdd"]), "RECOVERY_CELLS": str(place)}
    label = commit()

    # One case a process: the shared ngspice library holds a single circuit per process.
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, min(arguments.jobs, len(cases))), mp_context=context,
                                                max_tasks_per_child=1) as pool:
        futures = [pool.submit(run_case, case, corner, folder / corner / case, environments[corner],
                               arguments.limit * 1e-3) for case, corner in cases]
        results = [Result(case, corner, status="running", note="not ended yet") for case, corner in cases]
        index = {future: number for number, future in enumerate(futures)}
        # Each case's row is written as it ends, so a long set leaves its finished cases behind.
        for future in concurrent.futures.as_completed(futures):
            case, corner = cases[index[future]]
            try:
                results[index[future]] = future.result()
            except Exception as error:  # a crashed worker still gets its row
                results[index[future]] = Result(case, corner, note=f"{type(error).__name__}: {error}")
            text = table(results, label, arguments.limit * 1e-3)
            write_set(Path(arguments.out), arguments.set, text)

    print(text)
    return 0 if all(result.status == "settled" for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
