import argparse
import concurrent.futures
import multiprocessing
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.settled import CENTRING, FINE_STOP, MAX_RUNS, QUIET, STEP, WINDOWS  # noqa: E402
from homir import loop, pwm  # noqa: E402
from homir.loop import Board, Runner  # noqa: E402
from homir.loopgain import R_REF  # noqa: E402
from homir.ngspice import SimulationError  # noqa: E402
from homir.settle import SettleError, settle  # noqa: E402
from homir.trim import TRIM_HIGH, TRIM_LOW, TRIM_TEMPERATURE, TRIM_VDD, TrimError, line  # noqa: E402
from sweeps.recovery import RecoveryError, commit, corner_table, header, snapshot  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
READ = (100e3, 300e3)  # Ohm
SEARCHES = [("trim", TRIM_LOW), ("trim", TRIM_HIGH)] + [("read", sensor) for sensor in READ]

# The trimmed error at 100 kOhm takes the read duty's error once and the two trim
# duties' errors at 0.43 and 0.57 of theirs, so it is about twice one duty's error.
# The fine stop holds each duty to a few 1e-6: its starts 1 % above and below settled
# 0.00002 % apart at tt. Four-period runs with the supply stop left up to 0.006 % in a
# duty, which would take most of the 0.01 % that the trimmed error may spend.
STOP = FINE_STOP

# A search runs its finite-difference probes in series, so that four searches side by
# side stay at four processes.
JOBS = 4
NICE = 10


def name(kind, sensor):
    return f"{kind}_{sensor / 1e3:.0f}k"


@dataclass
class Search:
    corner: str
    name: str
    sensor: float
    duty: float = None
    runs: int = 0
    change: float = None
    agreement: float = None
    cpu: float = 0.0  # s
    note: str = ""


def search(corner, kind, sensor, vdd, folder, environment):
    """One settled duty in a process of its own, with the corner's cells and header from environment."""
    os.environ.update(environment)
    # Parents come from the snapshot, so that cells edited during a run of hours stay out of it.
    loop.ROOT = Path(environment["TRIM_CELLS"])
    result = Search(corner, name(kind, sensor), sensor)
    started = time.process_time()
    try:
        runner = Runner(Board(vdd, sensor), Path(folder))
        runner.start(sensor / R_REF, centring=CENTRING[STOP], quiet=QUIET[STOP])
        duty_tol, window_tol, periods = STOP
        settled = settle(runner, runner.slow(runner.anchor), STEP, periods, window_periods=WINDOWS[STOP],
                         max_runs=MAX_RUNS, duty_tol=duty_tol, window_tol=window_tol)
        result.duty, result.runs = settled.duty, settled.runs
        result.change, result.agreement = settled.change, settled.agreement
        print(f"* {corner} {result.name}: duty {settled.duty:.8f}, {settled.runs} search runs, last update "
              f"{settled.change * 100:.5f} % of reading, window agreement {settled.agreement * 100:.5f} %", flush=True)
    except (SettleError, SimulationError, pwm.WaveformError, OSError) as error:
        result.note = f"{type(error).__name__}: {error}"
        print(f"* {corner} {result.name}: failed, {result.note}", flush=True)
    result.cpu = time.process_time() - started
    return result


# TABLE

@dataclass
class Row:
    corner: str
    searches: dict  # name: Search
    label: str = ""  # commit
    ended: bool = False

    def trimmed(self):
        """The trim line and the trimmed error at each read sensor, or the reason there are none."""
        failed = [found.name for found in self.searches.values() if found.duty is None]
        if failed:
            return None, {}, f"no settled duty at {', '.join(failed)}"
        try:
            trim = line(self.searches[name("trim", TRIM_LOW)].duty, self.searches[name("trim", TRIM_HIGH)].duty)
            errors = {sensor: (trim.resistance(self.searches[name("read", sensor)].duty) - sensor) / sensor
                      for sensor in READ}
        except TrimError as error:
            return None, {}, str(error)
        return trim, errors, ""


def cells(row):
    if not row.ended:
        return [row.corner] + [""] * (len(SEARCHES) + 3 + len(READ)) + [row.label, "not ended yet"]
    trim, errors, reason = row.trimmed()
    duties = [f"{found.duty:.8f}" if found.duty is not None else "failed"
              for found in (row.searches[name(*pair)] for pair in SEARCHES)]
    gain = f"{trim.gain / 1e3:.3f}" if trim else ""
    offset = f"{trim.offset:+.1f}" if trim else ""
    error_cells = [f"{errors[sensor] * 100:+.4f}" if sensor in errors else "" for sensor in READ]
    runs = ", ".join(str(row.searches[name(*pair)].runs) for pair in SEARCHES)
    cpu = sum(found.cpu for found in row.searches.values()) / 60
    notes = [reason] + [f"{found.name}: {found.note}" for found in row.searches.values() if found.note]
    note = "; ".join(dict.fromkeys(filter(None, notes)))
    return [row.corner] + duties + [gain, offset] + error_cells + [runs, f"{cpu:.1f}", row.label, note.replace("|", "/")]


def document(rows, corners, wall, jobs):
    heads = (["Corner"] + [f"Duty at {sensor / 1e3:.0f} kOhm ({kind})" for kind, sensor in SEARCHES]
             + ["Gain (kOhm)", "Offset (Ohm)"] + [f"Error at {sensor / 1e3:.0f} kOhm (% of reading)" for sensor in READ]
             + ["Search runs", "CPU minutes", "Commit", "Note"])
    table = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    table += ["| " + " | ".join(cells(row)) + " |" for row in rows]
    duty_tol, window_tol, periods = STOP
    ended = [row for row in rows if row.ended]
    reads = ", ".join(f"{corner} at {settings['temp']} C and {settings['vdd']} V" for corner, settings in corners.items())
    cpu = sum(found.cpu for row in ended for found in row.searches.values()) / 60
    text = [
        "# Drift after trim",
        "",
        "This file is generated by `sweeps/trim_drift.py` (`make trim-drift`).",
        "",
        "We trim the whole loop on transistors at 27 C and 1.8 V with 50 and 400 kOhm and read it at 100 and "
        "300 kOhm at each corner's own temperature and supply. The error is that of the trim line through the two "
        "trim duties, applied to the read duty, in % of reading. Board parts are exact and the counter's "
        "quantization is left out, so the table holds the circuit's own drift after trim.",
        "",
        "\n".join(table),
        "",
        "Each corner ran four shooting searches of the settled loop at 1 Ohm supply resistance and 3 pF on SW, "
        f"with the corner's process, resistors and capacitors in both the trim searches (27 C, 1.8 V) and the read "
        f"searches ({reads}). "
        "The cells are the schematics of `spice/`, with the drawn cells unextracted, as in the recovery runs. "
        f"Every search stopped at an update below {duty_tol * 100:g} % of the duty with {periods}-period runs, "
        f"followed by a {WINDOWS[STOP]}-period window that agreed within {window_tol * 100:g} %, and took at most "
        f"{MAX_RUNS} search runs after its pre-roll. The search runs are listed in the order of the duty columns. "
        f"The searches ran {jobs} at a time at nice {NICE}, each in a process of its own with one ngspice thread "
        f"and its finite-difference probes in series. The corners shown as ended took {cpu:.0f} CPU-minutes "
        f"and the run {wall / 60:.0f} minutes of wall time.",
    ]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="Markdown file for the table")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--folder", default=str(ROOT / "build" / "trim_drift"))
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= JOBS:
        parser.error(f"--jobs must lie between 1 and {JOBS}")
    os.nice(NICE)
    started = time.monotonic()

    # HEADERS AND CELLS
    table = corner_table()
    chosen = [corner for corner in CORNERS if not arguments.corner or corner in arguments.corner]
    missing = [corner for corner in chosen if corner not in table]
    if missing:
        raise RecoveryError(f"corners {', '.join(missing)} are not in the limits")
    folder = Path(arguments.folder).resolve()
    jobs = []
    for corner in chosen:
        place = folder / corner
        place.mkdir(parents=True, exist_ok=True)
        snapshot(place)
        trim_corner = table[corner] | {"name": f"{corner} at trim", "temp": TRIM_TEMPERATURE, "vdd": TRIM_VDD}
        for kind, settings in (("trim", trim_corner), ("read", table[corner])):
            (place / f"header_{kind}.spice").write_text(header(settings))
        for kind, sensor in SEARCHES:
            vdd = TRIM_VDD if kind == "trim" else float(table[corner]["vdd"])
            environment = {"SIGNOFF_HEADER": str(place / f"header_{kind}.spice"),
                           "SIGNOFF_NETLIST": str(place / "cells.spice"), "TRIM_CELLS": str(place),
                           "OMP_NUM_THREADS": "1"}
            jobs.append((corner, kind, sensor, vdd, str(place / name(kind, sensor)), environment))
    label = commit()

    # SEARCHES
    rows = {corner: Row(corner, {}, label) for corner in chosen}
    out = Path(arguments.out)
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(arguments.jobs, len(jobs)), mp_context=context,
                                                max_tasks_per_child=1) as pool:
        futures = {pool.submit(search, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            corner, kind, sensor = futures[future][:3]
            try:
                found = future.result()
            except Exception as error:  # a crashed worker still gets its cell
                found = Search(corner, name(kind, sensor), sensor, note=f"{type(error).__name__}: {error}")
            row = rows[corner]
            row.searches[found.name] = found
            # Each corner's row is written as its fourth search ends.
            if len(row.searches) == len(SEARCHES):
                row.ended = True
                out.parent.mkdir(parents=True, exist_ok=True)
                out.write_text(document(list(rows.values()), {corner: table[corner] for corner in chosen},
                                        time.monotonic() - started, arguments.jobs))

    text = document(list(rows.values()), {corner: table[corner] for corner in chosen}, time.monotonic() - started,
                    arguments.jobs)
    out.write_text(text)
    print(text)
    return 0 if all(row.trimmed()[0] for row in rows.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
