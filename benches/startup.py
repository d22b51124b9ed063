import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from homir import pwm  # noqa: E402
from homir.loopgain import R_REF  # noqa: E402

SENSOR = 50e3
PERIODS = 10


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, (gate, direction) = pwm.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.dat", 2)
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


if __name__ == "__main__":
    main()
