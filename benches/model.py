import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from homir import model, noise  # noqa: E402
from homir.characterize import Condition, operating_points, precharge, triangle_frequencies  # noqa: E402
from homir.model import Block  # noqa: E402
from homir.trim import TRIM_TEMPERATURE, TRIM_VDD  # noqa: E402

DRIFT_SENSORS = (50e3, 100e3, 141.4e3, 300e3, 400e3)
OFFSET_DUTY = 0.4
OFFSET_TEMPS = (-40.0, 27.0, 105.0)
NOISE_SENSOR = 200e3
PRECHARGE_PERIOD = 200e-6  # s, the precharge deck's fixed PWM


def setting(name):
    try:
        return os.environ[name]
    except KeyError:
        raise SystemExit(f"{name} is not set") from None


def label(sensor):
    return f"{sensor / 1e3:.0f}k"


def main():
    started = time.process_time()
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    temp = float(setting("SIGNOFF_TEMP"))
    vdd = float(setting("SIGNOFF_VDD"))
    supplies = sorted({float(setting("SIGNOFF_VDD_LO")), vdd, float(setting("SIGNOFF_VDD_HI"))})

    # CONDITIONS
    trim = Condition(TRIM_TEMPERATURE, TRIM_VDD)
    reads = [Condition(temp, supply) for supply in supplies]
    extremes = [Condition(corner, TRIM_VDD) for corner in OFFSET_TEMPS]
    conditions = list(dict.fromkeys([trim] + reads + extremes))

    # BLOCK DECKS
    points = operating_points(folder / "operating", conditions)
    frequencies = triangle_frequencies(folder / "triangle", list(dict.fromkeys([trim] + reads)))
    per_farad, off_worst = precharge(folder / "precharge", ROOT / "benches" / "precharge.sp", vdd)

    def block(condition, f_tri):
        point = points[condition]
        return Block(condition.temp, condition.vdd, tuple(map(float, point.duties)), tuple(map(float, point.sns)),
                     point.va, point.r_on, point.off_current, f_tri)

    f_read = frequencies[Condition(temp, vdd)]
    trim_block = block(trim, frequencies[trim])
    read_blocks = {condition.vdd: block(condition, frequencies[condition]) for condition in reads}
    # The residual is a charge at each opening, so its share of the reading grows with f_TRI.
    per_farad *= max(frequencies[condition] for condition in reads) * PRECHARGE_PERIOD
    parameters = folder / "parameters.json"
    model.save(parameters, trim_block, read_blocks, {"residual_per_farad": per_farad})
    trim_block, read_blocks = model.load(parameters)

    # ERROR AFTER TRIM
    lines = []
    errors = {}
    for sensor in model.SENSORS:
        case, value = model.error_after_trim(sensor, trim_block, read_blocks, per_farad)
        errors[sensor] = value
        supply, c_trim, c_read, _ = case
        lines.append(f"* {label(sensor)}: {value * 100:+.4f} % at {supply:g} V, C_SW {c_trim * 1e12:.0f} to "
                     f"{c_read * 1e12:.0f} pF")
    _, worst = model.worst(errors)
    print(f"error_after_trim_pct = {abs(worst) * 100:.4f}")
    for sensor, value in errors.items():
        print(f"error_{label(sensor)}_pct = {abs(value) * 100:.4f}")
    print("\n".join(lines))

    # CIRCUIT ALONE
    read = read_blocks[vdd]
    for sensor in DRIFT_SENSORS:
        print(f"drift_{label(sensor)}_pct = {model.circuit_drift(sensor, trim_block, read) * 100:+.4f}")
    for sensor in (50e3, 400e3):
        untrimmed = model.duty(sensor, read) * model.R_REF / sensor - 1
        print(f"untrimmed_{label(sensor)}_pct = {untrimmed * 100:+.4f}")
    quantization = model.quantization(50e3, read.f_tri, trim_block.f_tri)
    print(f"quantization_50k_pct = {quantization * 100:.4f}")

    # BLOCKS
    for corner in OFFSET_TEMPS:
        name = f"offset_{'m' if corner < 0 else ''}{abs(corner):.0f}_mv"
        print(f"{name} = {points[Condition(corner, TRIM_VDD)].offset(OFFSET_DUTY) * 1e3:+.4f}")
    print(f"f_tri_trim_hz = {trim_block.f_tri:.1f}")
    print(f"f_tri_read_hz = {f_read:.1f}")
    print(f"r_on_trim_ohm = {trim_block.r_on:.2f}")
    print(f"r_on_read_ohm = {read.r_on:.2f}")
    print(f"off_current_read_na = {read.off_current * 1e9:+.4f}")
    print(f"precharge_residual_pct_per_pf = {per_farad * 1e-12 * 100:.5f}")
    print(f"precharge_off_na = {off_worst * 1e9:.4f}")

    # NOISE
    estimate = noise.estimate(folder / "noise", sensor=NOISE_SENSOR, vdd=vdd, temp=temp)
    print("\n".join(estimate.lines()))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime + time.process_time() - started
    print(f"cpu_minutes = {cpu / 60:.2f}")


if __name__ == "__main__":
    main()
