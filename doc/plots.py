import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from homir import loopgain  # noqa: E402

PERIOD = 200e-6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("loop", type=Path, help="folder of a loop bench run, holding amp_ac.dat")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--label", required=True, help="the run, printed under the plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "loop_margin.png")
    arguments = parser.parse_args()

    table = np.loadtxt(arguments.loop / "amp_ac.dat")
    frequency, amplifier = table[:, 0], table[:, 1] + 1j * table[:, 2]
    sensors = np.geomspace(50e3, 400e3, 15)
    margins = [loopgain.phase_margin(frequency, loopgain.loop_gain(frequency, amplifier, sensor, arguments.vdd, PERIOD))[0]
               for sensor in sensors]

    figure, (bode, margin) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for sensor in (50e3, 200e3, 400e3):
        gain = loopgain.loop_gain(frequency, amplifier, sensor, arguments.vdd, PERIOD)
        bode.loglog(frequency, np.abs(gain), label=f"{sensor / 1e3:.0f} kOhm")
    bode.axhline(1, color="grey", lw=0.5)
    bode.set_xlim(0.1, 1e3)
    bode.set_ylim(1e-2, 1e4)
    bode.set_xlabel("Hz")
    bode.set_ylabel("|L|")
    bode.legend(fontsize=7)
    margin.semilogx(sensors / 1e3, margins, "o-")
    margin.set_xticks([50, 100, 200, 400], ["50", "100", "200", "400"])
    margin.minorticks_off()
    margin.axhline(45, color="red", lw=0.8)
    margin.set_xlabel("R_sen (kOhm)")
    margin.set_ylabel("phase margin (deg)")
    figure.suptitle(arguments.label, fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
