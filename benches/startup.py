import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from homir import pwm  # noqa: E402
from homir.loop import Board, environment_vdd, merged_netlist, preamble  # noqa: E402
from homir.loopgain import R_REF  # noqa: E402
from homir.ngspice import SimulationError, error_lines  # noqa: E402

SENSOR = 50e3
PERIODS = 10
RAMP = 10e-6  # s, rise of the supply and the bias current from zero
RUN = Path(__file__).with_suffix(".sp")  # the run and its checks


def deck(vdd, folder):
    """The whole circuit on its board from power-up, its fingers merged as in the settled-loop runs.

    Merged fingers give the same currents and charges at about a quarter less cost a
    period (homir/fingers.py).
    """
    lines = preamble("homir start-up from a supply ramp at 50 kOhm", Board(vdd, SENSOR, ramp=RAMP),
                     merged_netlist(folder))
    lines.append(f".param rref={R_REF:.6g} rsen={SENSOR:.6g}")
    return "\n".join(lines) + "\n" + RUN.read_text()


def simulate(vdd, folder):
    """Run the deck in ngspice's batch mode, one thread, and print its checks."""
    path = folder / "startup_run.sp"
    path.write_text(deck(vdd, folder))
    log = folder / "startup_run.log"
    with log.open("w") as stream:
        # Line-buffered, so that a message on stderr cannot land inside a printed number.
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (errors := error_lines(text.splitlines())):
        raise SimulationError(f"ngspice exited with {done.returncode} on {path}: "
                              f"{errors[0] if done.returncode == 0 else 'see ' + str(log)}")
    for line in text.splitlines():
        if line.startswith(("check at", "run_ms", "checks")):
            print(f"* {line.strip()}", flush=True)


def main():
    vdd = environment_vdd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    simulate(vdd, folder)
    time, (gate, direction) = pwm.read_wrdata(folder / "startup.dat", 2)
    reading = pwm.duty(time, gate, direction, vdd / 2)
    if reading.lengths.size < 2 * PERIODS:
        raise pwm.WaveformError(f"{reading.lengths.size} whole periods at the end of the run, {2 * PERIODS} needed")

    # last ten periods, and the ten before them to show the drift
    last = reading.on_times[-PERIODS:].sum() / reading.lengths[-PERIODS:].sum()
    before = reading.on_times[-2 * PERIODS:-PERIODS].sum() / reading.lengths[-2 * PERIODS:-PERIODS].sum()
    print(f"duty = {last:.8f}")
    print(f"duty_ratio = {last * R_REF / SENSOR:.8f}")
    print(f"drift_pct = {abs(last - before) / last * 100:.6f}")
    print(f"f_tri_hz = {PERIODS / reading.lengths[-PERIODS:].sum():.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
