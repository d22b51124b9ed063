import argparse
import concurrent.futures
import math
import multiprocessing
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from homir.loop import LEAD, Board, Runner, cost, environment_vdd, run_in_process, workers  # noqa: E402
from homir.loopgain import R_REF  # noqa: E402
from homir.figures import relative_change, worst_shift  # noqa: E402
from homir.settle import settle  # noqa: E402

SENSOR = 200e3
WINDOW = 10  # periods of the window that the settled duty is taken over
STEP = (2e-3, 2e-3)  # V, finite-difference steps on SNS and VCTRL
MAX_RUNS = 12  # search runs, the window counting as one where the search goes on from it
SPREAD = 0.01  # the settling bench starts 1 % above and 1 % below
RIPPLE_PHASES = (0.0, 0.25, 0.5, 0.75)  # of a ripple cycle
RIPPLE_PERIODS = 2
RIPPLE_STEP = 0.1e-6  # two points on each half cycle of the ripple
RIPPLE_CORNERS = ("tt", "ss_cold")  # where the ripple row is judged

# The ripple followed from its onset, window by window. A shift that builds up as slow
# nodes move, such as the taps, which relax over about 8 ms at ss_cold, shows only in
# later windows. The ripple runs at exactly 1 MHz, free of the triangle, and each run
# takes two windows.
RIPPLE_CYCLE = 1e-6
FOLLOW = 17e-3  # s after the onset
CHUNK = 4  # periods a run

# Stops of the search, as the update and the window's agreement in parts of the duty,
# and the periods of each search run. Rows on the difference of two settled duties need
# the fine stop, with ten-period runs, since five-period runs see too little of the slow
# mode: their settled duties from starts 1 % above and below differed by 0.018 % at tt.
# A function window, a current and runs compared from one state need only the coarse
# stop, where four periods serve.
FINE_STOP = (5e-5, 1e-4, 10)
COARSE_STOP = (1e-3, 2e-3, 4)

# The supply row holds the change between two settled duties to 0.3 %, so each search
# may leave 0.05 %, a sixth of it, which four-period runs resolve: at ss_cold the change
# read 0.0172 % with them and 0.0114 % with five-period runs, which cost 8 % more.
SUPPLY_STOP = (5e-4, 1e-3, 4)

# Largest change of a reference, tap or bias node between pre-roll sections, against each
# stop. A 0.1 % stop is 0.4 mV of VCTRL, so those nodes need not rest to 20 uV for it.
QUIET = {FINE_STOP: 20e-6, SUPPLY_STOP: 100e-6, COARSE_STOP: 200e-6}

# Periods of the window from the settled state. The supply search's window is a run
# of its own four-period map, so its drift through the probed Jacobian is checked as
# well; ten periods there cost a sixth of each search and told its 0.05 % no better.
WINDOWS = {FINE_STOP: WINDOW, COARSE_STOP: WINDOW, SUPPLY_STOP: SUPPLY_STOP[2]}

# Least and most pre-roll runs of three periods after the first. The amplifier's inner
# nodes follow its mirror (about 0.5 ms) and are left out of the quiet nodes, so the
# least count holds them. Two runs (about 2.3 ms in all) leave about 1 % of their start,
# enough for the coarser stops.
CENTRING = {FINE_STOP: (4, 8), SUPPLY_STOP: (2, 8), COARSE_STOP: (2, 8)}


def folder(name):
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def settled(board, name, offset=0.0, stop=FINE_STOP):
    """Settle the loop from a start offset by a fraction of each slow state."""
    runner = Runner(board, folder(name))
    duty = board.sensor / R_REF
    # The search starts near the ideal balance, SNS at VA and the duty at R_sen/R_ref.
    runner.start(duty, scale=1 + offset, centring=CENTRING[stop], quiet=QUIET[stop])
    duty_tol, window_tol, periods = stop
    result = settle(runner, runner.slow(runner.anchor), STEP, periods, window_periods=WINDOWS[stop], max_runs=MAX_RUNS,
                    duty_tol=duty_tol, window_tol=window_tol, batch=runner.batch)
    print(f"* {name}: {result.runs} search runs, last update {result.change * 100:.5f} % of reading, "
          f"window agreement {result.agreement * 100:.5f} %, multipliers {np.round(result.multipliers, 4).tolist()}")
    return runner, result


def settled_duty(board, name, offset=0.0, stop=FINE_STOP):
    return settled(board, name, offset, stop)[1]


def in_parallel(cases, stop=FINE_STOP):
    """Two searches at once, each in a process of its own with one ngspice thread."""
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers(len(cases)), mp_context=context) as pool:
        futures = {name: pool.submit(settled_duty, board, name, offset, stop) for name, board, offset in cases}
        return {name: future.result() for name, future in futures.items()}


def report(name, result):
    print(f"{name}_duty = {result.duty:.8f}")
    print(f"{name}_search_runs = {result.runs}")
    print(f"{name}_last_update_pct = {abs(result.change) * 100:.6f}")
    print(f"{name}_window_agreement_pct = {abs(result.agreement) * 100:.6f}")


def settling(vdd):
    """The same settled duty from starts 1 % above and 1 % below the ideal balance."""
    results = in_parallel([("above", Board(vdd, SENSOR), SPREAD), ("below", Board(vdd, SENSOR), -SPREAD)])
    for name, result in results.items():
        report(name, result)
    print(f"start_spread_pct = {relative_change(results['above'].duty, results['below'].duty) * 100:.6f}")


def supply(low, high):
    results = in_parallel([("low", Board(low, SENSOR), 0.0), ("high", Board(high, SENSOR), 0.0)], SUPPLY_STOP)
    for name, result in results.items():
        report(name, result)
    print(f"code_change_pct = {relative_change(results['low'].duty, results['high'].duty) * 100:.6f}")


def window(board, name, state, period):
    """Duty of RIPPLE_PERIODS periods from a given state, in a process of its own."""
    runner = Runner(board, folder(name), period=period)
    # A ripple edge costs about 56 time points, so the run ends soon after its last turn.
    return runner.simulate(state, RIPPLE_PERIODS, margin=1.02, tail=LEAD / 2).reading.duty


def settled_loop(vdd, corner):
    """The loop settled once at 200 kOhm: its duty, its supply current and, where the ripple row is judged, the ripple windows."""
    runner, result = settled(Board(vdd, SENSOR), "settle", stop=COARSE_STOP)
    report("settled", result)
    record = runner.log[-1]
    print(f"duty = {result.duty:.8f}")
    print(f"duty_ratio = {result.duty * R_REF / SENSOR:.8f}")
    print(f"supply_ua = {record.supply_current * 1e6:.6f}")
    print(f"analog_uw = {record.supply_current * vdd * 1e6:.6f}")

    if corner not in RIPPLE_CORNERS:
        print(f"* no ripple windows at {corner}: the ripple row is judged at {', '.join(RIPPLE_CORNERS)} only")
        return
    state, period = dict(record.state), float(np.mean(record.reading.lengths))

    # A whole number of ripple cycles in each triangle period, near 1 MHz, so that
    # every period sees the ripple at the same phase and nothing cancels.
    cycles = round(period / 1e-6)
    ripple_period = period / cycles
    print(f"ripple_period_ns = {ripple_period * 1e9:.4f}")

    # The quiet window and the four phases start from the same state side by side,
    # each with one ngspice thread. The quiet one takes the ripple runs' step.
    boards = {"quiet": Board(vdd, SENSOR, step=RIPPLE_STEP)}
    for phase in RIPPLE_PHASES:
        boards[f"phase{int(phase * 1000)}"] = Board(vdd, SENSOR, ripple=(ripple_period, phase * ripple_period),
                                                     step=RIPPLE_STEP)
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers(len(boards)), mp_context=context) as pool:
        futures = {name: pool.submit(window, board, name, state, period) for name, board in boards.items()}
        duties = {name: future.result() for name, future in futures.items()}

    quiet = duties.pop("quiet")
    print(f"quiet_duty = {quiet:.8f}")
    shifts = []
    for name, duty in duties.items():
        shift = (duty - quiet) / quiet * 100
        print(f"shift_{name}_pct = {shift:.6f}")
        shifts.append(shift)
    print(f"code_shift_pct = {worst_shift(shifts):.6f}")


def ripple_windows(vdd):
    """Every two-period window from the ripple's onset against the same window of a quiet run from the same state."""
    runner, result = settled(Board(vdd, SENSOR), "settle", stop=COARSE_STOP)
    report("settled", result)
    start = {name: volts for name, volts in runner.log[-1].state.items() if name != "vsup"}
    period = float(np.mean(runner.log[-1].reading.lengths))
    chunks = math.ceil(FOLLOW / (CHUNK * period))
    states, periods, onsets = {}, {}, {}
    for name in ("quiet", "ripple"):
        folder(name).mkdir(parents=True, exist_ok=True)
        states[name], periods[name], onsets[name] = start, period, 0.0

    shifts, starts = [], []
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers(2), mp_context=context) as pool:
        for chunk in range(chunks):
            # The ripple goes on at its own phase from each run's first instant.
            boards = {"quiet": Board(vdd, SENSOR, step=RIPPLE_STEP),
                      "ripple": Board(vdd, SENSOR, ripple=(RIPPLE_CYCLE, -(onsets["ripple"] % RIPPLE_CYCLE)),
                                      step=RIPPLE_STEP)}
            futures = {name: pool.submit(run_in_process, board, folder(name) / f"chunk{chunk + 1}.sp", runner.netlist,
                                         states[name], CHUNK, 1.02, periods[name], False, LEAD / 2)
                       for name, board in boards.items()}
            records = {name: future.result() for name, future in futures.items()}

            for pair in range(CHUNK // 2):
                periods_of_window = slice(2 * pair, 2 * pair + 2)
                duty = {name: record.reading.on_times[periods_of_window].sum()
                        / record.reading.lengths[periods_of_window].sum() for name, record in records.items()}
                shift = (duty["ripple"] - duty["quiet"]) / duty["quiet"] * 100
                starts.append(onsets["ripple"] + records["ripple"].reading.starts[2 * pair])
                shifts.append(shift)
                print(f"* window {len(shifts)} from {starts[-1] * 1e3:.3f} ms: quiet {duty['quiet']:.8f}, "
                      f"ripple {duty['ripple']:.8f}, shift {shift:+.5f} %", flush=True)
            tap = {node: (records["ripple"].state[f"xdut.{node}"] - records["quiet"].state[f"xdut.{node}"]) * 1e3
                   for node in ("vlo", "vhi")}
            bottom = (records["ripple"].levels[0] - records["quiet"].levels[0]) * 1e3
            print(f"* run {chunk + 1}: VLO {tap['vlo']:+.4f} mV, VHI {tap['vhi']:+.4f} mV, bottom turn "
                  f"{bottom:+.4f} mV against the quiet run, ripple run{cost(records['ripple'])}", flush=True)

            for name, record in records.items():
                states[name] = {node: volts for node, volts in record.state.items() if node != "vsup"}
                periods[name] = float(np.mean(record.reading.lengths))
                onsets[name] += record.reading.starts[-1] - LEAD

    worst = int(np.argmax(np.abs(shifts)))
    print(f"windows = {len(shifts)}")
    print(f"followed_ms = {onsets['ripple'] * 1e3:.3f}")
    print(f"first_shift_pct = {abs(shifts[0]):.6f}")
    print(f"worst_window_ms = {starts[worst] * 1e3:.3f}")
    print(f"code_shift_pct = {worst_shift(shifts):.6f}")


def sw_capacitance(vdd):
    """The settled duty with the least and the most SW capacitance of a battery-pack cable."""
    boards = {name: Board(vdd, SENSOR, sw_capacitance=farads) for name, farads in (("sw3p", 3e-12), ("sw15p", 15e-12))}
    results = in_parallel([(name, board, 0.0) for name, board in boards.items()])
    for name, result in results.items():
        report(name, result)
    change = relative_change(results["sw3p"].duty, results["sw15p"].duty)
    print(f"duty_change_pct = {change * 100:.6f}")
    print(f"duty_change_pct_per_pf = {change * 100 / 12:.6f}")


# The searches and windows yield to the sign-off's other runs. The start-up run is the
# longest single simulation, and while more than twenty search runs and windows shared six
# cores it kept about 57 % of one, so it ended the whole run (commit 96fa06c). The
# processes that the searches start inherit this.
NICE = 5


def main():
    os.nice(NICE)
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("settled", "settling", "supply", "sw_capacitance", "ripple_windows"))
    bench = parser.parse_args().bench
    vdd = environment_vdd()
    if bench == "settled":
        settled_loop(vdd, os.environ.get("SIGNOFF_CORNER", ""))
    elif bench == "settling":
        settling(vdd)
    elif bench == "ripple_windows":
        ripple_windows(vdd)
    elif bench == "supply":
        supply(environment_vdd("SIGNOFF_VDD_LO"), environment_vdd("SIGNOFF_VDD_HI"))
    else:
        sw_capacitance(vdd)

    # The searches run in processes of their own, which count once they have ended.
    cpu = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
              for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"cpu_minutes = {cpu / 60:.2f}")


if __name__ == "__main__":
    main()
