import numpy as np
import pytest

from homir import noise
from homir.noise import NoiseError

VDD = 1.8
TEMP = 27.0
FOUR_KT = 4 * noise.BOLTZMANN * (TEMP + noise.KELVIN)

DEVICE = "onoise.m.xcmp.xn1.msky130_fd_pr__nfet_01v8"
RESISTOR = "onoise_r.xarms.x0.rbody"


def write_raw(path, names, rows, flags="real", points=None, count=None):
    """An ngspice ASCII raw file, one row of values a point, complex values as (re, im)."""
    lines = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names) if count is None else count}",
             f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        cells = [f"{value.real:.15e},{value.imag:.15e}" if flags == "complex" else f"{value:.15e}" for value in row]
        lines.append(f" {index}\t{cells[0]}")
        lines += [f"\t{cell}" for cell in cells[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def noise_vectors(devices, gain=1.0):
    """Output densities of devices, their separate sources, and the totals that ngspice would give."""
    vectors = {}
    for name, density in devices.items():
        vectors[name] = np.asarray(density, dtype=float)
        vectors[name + ("_thermal" if name.startswith("onoise_") else ".id")] = np.asarray(density, dtype=float)
    total = np.sqrt(sum(np.asarray(density, dtype=float) ** 2 for density in devices.values()))
    vectors["onoise_spectrum"] = total
    vectors["inoise_spectrum"] = total / np.abs(gain)
    return vectors


# WINDOW AND LOOP

def test_sinc_squared_known_points():
    span = 10e-3
    assert noise.sinc_squared(0.0, span) == pytest.approx(1.0)
    assert noise.sinc_squared([100.0, 200.0, 300.0], span) == pytest.approx([0, 0, 0], abs=1e-30)
    assert noise.sinc_squared(50.0, span) == pytest.approx((2 / np.pi) ** 2)
    assert noise.sinc_squared(-50.0, span) == pytest.approx(noise.sinc_squared(50.0, span))


@pytest.mark.parametrize("span", [10e-3, 1e-3])
def test_window_rms_of_white_noise(span):
    frequency = np.geomspace(1e-3, 1e7, 51)
    density = np.full_like(frequency, 100e-9)
    assert noise.window_rms(frequency, density, span) == pytest.approx(100e-9 / np.sqrt(2 * span), rel=3e-3)
    doubled = noise.window_rms(frequency, 2 * density, span)
    assert doubled == pytest.approx(2 * noise.window_rms(frequency, density, span))


def test_window_rms_of_a_band_below_the_first_null():
    frequency = np.geomspace(0.01, 1.0, 41)
    density = np.full_like(frequency, 1e-6)
    assert noise.window_rms(frequency, density) == pytest.approx(1e-6 * np.sqrt(0.99), rel=1e-3)


def test_window_rms_far_above_the_lobes():
    # sin^2 averages to one half, so the weight is 1 / (2 pi^2 f^2 T_w^2)
    frequency = np.geomspace(2e4, 1e6, 21)
    density = np.full_like(frequency, 1e-6)
    expected = 1e-6 * np.sqrt((1 / 2e4 - 1 / 1e6) / (2 * np.pi**2 * noise.WINDOW**2))
    assert noise.window_rms(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_window_rms_rejects_bad_spectra():
    frequency = np.geomspace(1, 1e3, 4)
    with pytest.raises(NoiseError):
        noise.window_rms(frequency, [1e-9, np.nan, 1e-9, 1e-9])
    with pytest.raises(NoiseError):
        noise.window_rms(frequency[::-1], np.full(4, 1e-9))
    with pytest.raises(NoiseError):
        noise.window_rms(frequency, np.zeros(4))
    with pytest.raises(NoiseError):
        noise.window_rms(frequency, np.full(3, 1e-9))


def test_duty_noise_follows_the_bridge_at_low_frequency():
    frequency = np.array([1e-4, 1e-3])
    amplifier = 48 / (2j * np.pi * frequency)
    duty = noise.duty_noise(frequency, np.ones(2), amplifier, 200e3, VDD)
    # sigma_R / R = 4 sigma_V / VDD, so the duty moves 4 R_sen / (VDD R_ref) per volt
    assert duty == pytest.approx(np.full(2, 4 * 200e3 / (VDD * noise.R_REF)), rel=1e-3)


# EDGES AND TURNS

def test_edge_jitter_by_hand():
    # 0.9 V in 100 us is 9 kV/s, so 90 uV is 10 ns
    assert noise.edge_jitter(90e-6, VDD, 200e-6) == pytest.approx(10e-9)
    assert noise.edge_jitter(90e-6, 2 * VDD, 200e-6) == pytest.approx(5e-9)


def test_edge_noise_ohm_by_hand():
    # 500 kOhm sqrt(2) 10 ns / (200 us sqrt(50))
    assert noise.edge_noise_ohm(90e-6, VDD, 200e-6, 50) == pytest.approx(5.0)
    assert noise.edge_noise_ohm(90e-6, VDD, 200e-6, 200) == pytest.approx(2.5)


def test_turn_noise_ohm_by_hand_and_weights():
    assert noise.turn_noise_ohm(90e-6, 90e-6, 0.5, VDD, 200e-6, 50) == pytest.approx(5.0)
    top = noise.turn_noise_ohm(90e-6, 0.0, 0.4, VDD, 200e-6, 50)
    bottom = noise.turn_noise_ohm(0.0, 90e-6, 0.4, VDD, 200e-6, 50)
    assert top == pytest.approx(2 * 0.4 * 10e-9 * noise.R_REF / (200e-6 * np.sqrt(50)))
    assert bottom == pytest.approx(1.5 * top)
    assert noise.turn_noise_ohm(0.0, 90e-6, 0.6, VDD) == pytest.approx(top)


def test_ramp_noise_of_white_current():
    frequency = np.geomspace(1.0, 1e9, 91)
    power = np.full_like(frequency, 1e-26)
    expected = noise.R_REF * np.sqrt(0.4 * 0.6 * 1e-26 / (2 * noise.WINDOW)) / 90e-9
    assert noise.ramp_noise_ohm(frequency, power, 90e-9, 0.4) == pytest.approx(expected, rel=1e-3)
    assert noise.ramp_noise_ohm(frequency, power, 45e-9, 0.6) == pytest.approx(2 * expected, rel=1e-3)


def test_ramp_noise_leaves_slow_current_out():
    frequency = np.geomspace(1.0, 1e9, 91)
    slow = np.where(frequency < 1e3, 1e-18, 1e-30)
    white = noise.ramp_noise_ohm(frequency, np.full_like(frequency, 1e-30), 90e-9, 0.4)
    assert noise.ramp_noise_ohm(frequency, slow, 90e-9, 0.4) == pytest.approx(white, rel=1e-6)


def test_ramp_noise_needs_a_harmonic():
    with pytest.raises(NoiseError):
        noise.ramp_noise_ohm(np.array([1.0, 10.0, 100.0]), np.full(3, 1e-26), 90e-9, 0.4)


# SPECTRA

def test_band_rms_of_white_and_power_laws():
    frequency = np.geomspace(1.0, 100.0, 5)
    assert noise.band_rms(frequency, np.full(5, 4e-12)) == pytest.approx(np.sqrt(4e-12 * 99))
    assert noise.band_rms(frequency, 1e-12 / frequency) == pytest.approx(np.sqrt(1e-12 * np.log(100)))
    assert noise.band_rms(frequency, 1e-12 / frequency**2) == pytest.approx(np.sqrt(1e-12 * 0.99))
    assert noise.band_rms(frequency, np.full(5, 4e-12), low=10.0) == pytest.approx(np.sqrt(4e-12 * 90))


def test_band_rms_failures():
    frequency = np.geomspace(1.0, 100.0, 5)
    with pytest.raises(NoiseError):
        noise.band_rms(frequency, np.full(5, 1e-12), low=50.0, high=60.0)
    with pytest.raises(NoiseError):
        noise.band_rms(frequency, [1e-12, np.nan, 1e-12, 1e-12, 1e-12])
    with pytest.raises(NoiseError):
        noise.band_rms(frequency, [1e-12, -1e-12, 1e-12, 1e-12, 1e-12])


# NGSPICE OUTPUT

def test_read_raw_real(tmp_path):
    path = write_raw(tmp_path / "noise.raw", ["frequency", "onoise_spectrum", "inoise_spectrum"],
                     [[1.0, 2e-6, 3e-9], [10.0, 1e-6, 2e-9]])
    vectors = noise.read_raw(path)
    assert list(vectors) == ["frequency", "onoise_spectrum", "inoise_spectrum"]
    assert vectors["frequency"] == pytest.approx([1.0, 10.0])
    assert vectors["onoise_spectrum"] == pytest.approx([2e-6, 1e-6])
    assert vectors["inoise_spectrum"] == pytest.approx([3e-9, 2e-9])


def test_read_raw_complex(tmp_path):
    path = write_raw(tmp_path / "ac.raw", ["frequency", "gain"],
                     [[1.0 + 0j, 4.6 - 774j], [10.0 + 0j, -0.5 + 77j]], flags="complex")
    vectors = noise.read_raw(path)
    assert vectors["gain"] == pytest.approx([4.6 - 774j, -0.5 + 77j])
    assert vectors["frequency"].real == pytest.approx([1.0, 10.0])


def test_read_raw_failures(tmp_path):
    names = ["frequency", "onoise_spectrum"]
    rows = [[1.0, 2e-6], [10.0, 1e-6]]
    with pytest.raises(NoiseError, match="missing"):
        noise.read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(NoiseError, match="empty"):
        noise.read_raw(tmp_path / "empty.raw")

    whole = write_raw(tmp_path / "whole.raw", names, rows).read_text()
    (tmp_path / "truncated.raw").write_text(whole[:whole.rindex("1.000000000000000e-06")])
    with pytest.raises(NoiseError, match="values"):
        noise.read_raw(tmp_path / "truncated.raw")
    (tmp_path / "garbled.raw").write_text(whole.replace("2.000000000000000e-06", "2.0000x0e-06"))
    with pytest.raises(NoiseError, match="not a number"):
        noise.read_raw(tmp_path / "garbled.raw")
    (tmp_path / "text.raw").write_text("ngspice: no such plot\n")
    with pytest.raises(NoiseError, match="not an ngspice"):
        noise.read_raw(tmp_path / "text.raw")

    with pytest.raises(NoiseError, match="NaN"):
        noise.read_raw(write_raw(tmp_path / "nan.raw", names, [[1.0, np.nan], [10.0, 1e-6]]))
    with pytest.raises(NoiseError, match="points"):
        noise.read_raw(write_raw(tmp_path / "count.raw", names, rows, points=3))
    with pytest.raises(NoiseError, match="variables"):
        noise.read_raw(write_raw(tmp_path / "listed.raw", names, rows, count=3))
    with pytest.raises(NoiseError, match="flags"):
        noise.read_raw(write_raw(tmp_path / "flags.raw", names, rows, flags="binary"))
    (tmp_path / "order.raw").write_text(whole.replace("\n 1\t", "\n 2\t"))
    with pytest.raises(NoiseError, match="order"):
        noise.read_raw(tmp_path / "order.raw")


def test_device_totals_drop_separate_sources():
    vectors = noise_vectors({DEVICE: [2e-6, 1e-6], RESISTOR: [1e-6, 1e-6], "onoise_rref": [3e-7, 3e-7]})
    vectors[DEVICE + ".1overf"] = np.array([1.9e-6, 0.9e-6])
    assert sorted(noise.device_totals(vectors)) == sorted([DEVICE, RESISTOR, "onoise_rref"])


def test_instance_path():
    assert noise.instance_path(DEVICE) == ("xcmp", "xn1", "msky130_fd_pr__nfet_01v8")
    assert noise.instance_path(RESISTOR) == ("xarms", "x0", "rbody")
    assert noise.instance_path("onoise_rref") == ("rref",)
    assert noise.instance_path("onoise.m.xtwg.xhi.xn1.msky130_fd_pr__nfet_01v8")[:2] == noise.TOP


def test_grouped_power_adds_up():
    vectors = noise_vectors({DEVICE: [2e-6, 1e-6], RESISTOR: [1e-6, 1e-6], "onoise_rref": [3e-7, 3e-7],
                             "onoise.m.xamp.xm2.msky130_fd_pr__nfet_01v8": [4e-6, 4e-6]})
    power, by_instance = noise.grouped_power(vectors)
    assert power["amplifier"] == pytest.approx([16e-12, 16e-12])
    assert power["arms"] == pytest.approx([1e-12, 1e-12])
    assert power["reference"] == pytest.approx([9e-14, 9e-14])
    assert power["other"] == pytest.approx([4e-12, 1e-12])
    assert power["sensor"] == pytest.approx([0, 0])
    assert by_instance["xcmp"] == pytest.approx([4e-12, 1e-12])


def test_grouped_power_fails_on_totals_that_do_not_add_up():
    vectors = noise_vectors({DEVICE: [2e-6, 1e-6], RESISTOR: [1e-6, 1e-6]})
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.01
    with pytest.raises(NoiseError, match="add up"):
        noise.grouped_power(vectors)
    del vectors[RESISTOR]
    del vectors[RESISTOR + "_thermal"]
    del vectors[DEVICE]
    del vectors[DEVICE + ".id"]
    with pytest.raises(NoiseError, match="no device"):
        noise.grouped_power(vectors)


def test_own_power_takes_one_instance_path():
    vectors = noise_vectors({"onoise.m.xtwg.xhi.xn1.msky130_fd_pr__nfet_01v8": [2e-6],
                             "onoise.m.xtwg.xlo.xn1.msky130_fd_pr__nfet_01v8": [1e-6],
                             "onoise.m.xtwg.xpr.msky130_fd_pr__pfet_01v8_lvt": [5e-7]})
    assert noise.own_power(vectors, noise.TOP) == pytest.approx([4e-12])
    assert noise.own_power(vectors, noise.BOTTOM) == pytest.approx([1e-12])


# COMPARATORS

def comparator_vectors(midband, corner=1e5, input_density=100e-9):
    frequency = np.geomspace(0.01, 1e8, 51)
    gain = midband / np.sqrt(1 + (frequency / corner) ** 2)
    vectors = noise_vectors({DEVICE: input_density * gain, "onoise_rref": 1e-3 * input_density * gain}, gain)
    vectors["frequency"] = frequency
    return vectors


def test_comparator_noise_by_hand():
    comparator = noise.comparator_noise(comparator_vectors(2e4), noise.SLICER, "slicer")
    assert comparator.midband == pytest.approx(2e4, rel=1e-3)
    assert comparator.referred == pytest.approx(np.full(51, 100e-9), rel=1e-6)
    # a single pole's noise bandwidth above SPLIT, (pi/2) f_p - SPLIT
    assert comparator.fast == pytest.approx(100e-9 * np.sqrt(np.pi / 2 * 1e5 - noise.SPLIT), rel=0.03)


def test_comparator_noise_failures():
    with pytest.raises(NoiseError, match="crossing"):
        noise.comparator_noise(comparator_vectors(50.0), noise.SLICER, "slicer")
    with pytest.raises(NoiseError, match="rolled off"):
        noise.comparator_noise(comparator_vectors(2e4, corner=1e9), noise.SLICER, "slicer")
    with pytest.raises(NoiseError, match="no noise"):
        noise.comparator_noise(comparator_vectors(2e4), noise.TOP, "top")


# CHECKS AND RESULT

def passives(arms_share=1.0):
    frequency = np.geomspace(0.01, 10.0, 31)
    amplifier = np.full(31, 1e3 + 0j)
    at_sns = FOUR_KT / noise.R_REF * (noise.R_REF / 2) ** 2
    thevenin = 250e3
    power = {"reference": at_sns * 1e6 * np.ones(31), "sensor": at_sns * 1e6 * np.ones(31),
             "arms": arms_share * FOUR_KT * thevenin * 1e6 * np.ones(31)}
    level = {"v(vdd)": 1.8, "v(va)": 0.9, "i(varms)": 0.9 / 500e3}
    return frequency, power, amplifier, level


def test_passives_at_4kt_r_pass():
    frequency, power, amplifier, level = passives()
    noise._check_passives(frequency, power, amplifier, TEMP, level)


@pytest.mark.parametrize("share", [0.0, 0.5, 2.0])
def test_arms_that_lost_their_noise_fail(share):
    frequency, power, amplifier, level = passives(share)
    with pytest.raises(NoiseError, match="arms"):
        noise._check_passives(frequency, power, amplifier, TEMP, level)


def test_reference_off_by_two_fails():
    frequency, power, amplifier, level = passives()
    power["reference"] = 2 * power["reference"]
    with pytest.raises(NoiseError, match="reference"):
        noise._check_passives(frequency, power, amplifier, TEMP, level)


def test_noise_lines_add_in_quadrature():
    result = noise.Noise(amplifier=3.0, bias=0.0, arms=0.0, reference=0.0, sensor=0.0, comparator=4.0,
                         triangle=12.0, other=0.0, amplifier_input=7.5e-6, jitter=13e-9, turn_jitter=15e-9)
    assert result.total == pytest.approx(13.0)
    lines = result.lines()
    assert "noise_rms_ohm = 13" in lines
    assert "noise_amplifier_input_uv = 7.5" in lines
    assert "noise_edge_jitter_ns = 13" in lines
    assert lines[0].startswith("*")
