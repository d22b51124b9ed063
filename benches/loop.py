import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from homir import loopgain  # noqa: E402

SENSORS = np.geomspace(50e3, 400e3, 8)
PERIOD = 200e-6  # s, triangle period for the PWM delay term


def response(path):
    """Frequency and complex A from wrdata columns: frequency, real, imaginary."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected rows of frequency, real and imaginary parts")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supplies = {"": float(os.environ["SIGNOFF_VDD"]), "_lo": float(os.environ["SIGNOFF_VDD_LO"]),
                "_hi": float(os.environ["SIGNOFF_VDD_HI"])}
    worst = []
    for suffix, vdd in supplies.items():
        frequency, amplifier = response(folder / f"amp_ac{suffix}.dat")
        margin, sensor = loopgain.worst_margin(frequency, amplifier, SENSORS, vdd, PERIOD)
        f_c = loopgain.phase_margin(frequency, loopgain.loop_gain(frequency, amplifier, 50e3, vdd, PERIOD))[1]
        print(f"margin{suffix}_deg = {margin:.3f}")
        print(f"margin{suffix}_at_kohm = {sensor / 1e3:.1f}")
        print(f"crossover_50k{suffix}_rad_s = {2 * np.pi * f_c:.2f}")
        worst.append(margin)
    print(f"phase_margin_deg = {min(worst):.3f}")


if __name__ == "__main__":
    main()
