import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.settled import COARSE_STOP, NICE, in_parallel  # noqa: E402
from homir import model  # noqa: E402
from homir.characterize import Condition, operating_points  # noqa: E402
from homir.loop import Board, environment_vdd  # noqa: E402
from homir.model import Block  # noqa: E402

SENSORS = (50e3, 200e3, 400e3)


def main():
    os.nice(NICE)
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = environment_vdd()

    # MODEL
    condition = Condition(temp, vdd)
    point = operating_points(folder / "operating", [condition])[condition]
    # the triangle's frequency does not enter the settled duty
    block = Block(temp, vdd, tuple(map(float, point.duties)), tuple(map(float, point.sns)), point.va, point.r_on,
                  point.off_current, f_tri=float("nan"))
    predicted = {sensor: model.duty(sensor, block) for sensor in SENSORS}

    # TRANSISTORS
    cases = [(f"loop_{sensor / 1e3:.0f}k", Board(vdd, sensor), 0.0) for sensor in SENSORS]
    results = in_parallel(cases, COARSE_STOP)

    differences = {}
    for (name, board, _), sensor in zip(cases, SENSORS):
        result = results[name]
        differences[sensor] = predicted[sensor] / result.duty - 1
        print(f"{name}_duty = {result.duty:.8f}")
        print(f"{name}_model_duty = {predicted[sensor]:.8f}")
        print(f"{name}_difference_pct = {differences[sensor] * 100:+.4f}")
        print(f"{name}_search_runs = {result.runs}")
    _, value = model.worst(differences)
    print(f"worst_pct = {abs(value) * 100:.4f}")

    cpu = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
              for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"cpu_minutes = {cpu / 60:.2f}")


if __name__ == "__main__":
    main()
