import json
import math

import pytest

from homir import model
from homir.characterize import printed, take
from homir.model import Block, ModelError, Parts
from homir.ngspice import SimulationError
from homir.trim import locked_bound, trim_bound


def ideal(vdd=1.8, temp=27.0, f_tri=5e3, offset=0.0, r_on=0.0, off_current=0.0):
    duties = (0.1, 0.4, 0.8)
    return Block(temp, vdd, duties, tuple(vdd / 2 + offset for _ in duties), vdd / 2, r_on, off_current, f_tri)


def entry(**changes):
    return {"temp": 27.0, "vdd": 1.8, "duties": [0.1, 0.8], "sense": [0.9, 0.9], "va": 0.9, "r_on": 30.0,
            "off_current": 1e-12, "f_tri": 5e3} | changes


# QUANTIZATION

def test_clock_bound_is_50_ohm_at_5_khz_and_50_mhz():
    assert locked_bound(5e3, 50e6) == pytest.approx(50.0, rel=1e-12)


def test_trim_readings_take_the_locked_bound():
    assert trim_bound(5e3, 50e6) == pytest.approx(50.0, rel=1e-12)


def test_bound_at_50_kohm_is_0_2_percent():
    assert model.quantization(50e3, 5e3, 5e3, 50e6) == pytest.approx(0.002, rel=1e-12)


def test_bound_moves_with_the_read_frequency():
    assert model.quantization(400e3, 6e3, 5e3, 50e6) == pytest.approx((60 + 50) / 400e3, rel=1e-12)


def test_trim_readings_50_ohm_high_and_reading_50_ohm_low_at_50_kohm():
    low, high = 50e3 / model.R_REF, 400e3 / model.R_REF
    shift = 50 / model.R_REF
    error = model.reading_error(50e3, low + shift, high + shift, low - shift)
    assert error == pytest.approx(-0.002, rel=1e-9)


# LOOP

def test_ideal_loop_reads_the_ratio():
    for sensor in (50e3, 200e3, 400e3):
        assert model.duty(sensor, ideal(), c_sw=0.0) == pytest.approx(sensor / model.R_REF, rel=1e-12)


def test_sw_ramp_costs_its_share_of_reading():
    sensor = 50e3
    bare = model.duty(sensor, ideal(), c_sw=0.0)
    loaded = model.duty(sensor, ideal(), c_sw=10e-12)
    share = (1 - bare) * 10e-12 / model.C_LOAD
    assert loaded / bare - 1 == pytest.approx(-share, rel=0.02)


def test_offset_moves_reading_by_four_over_vdd():
    sensor = 200e3
    shifted = model.duty(sensor, ideal(offset=1e-3), c_sw=0.0) / (sensor / model.R_REF) - 1
    assert shifted == pytest.approx(-4e-3 / 1.8, rel=0.01)


def test_trim_removes_a_constant_offset_and_on_resistance():
    block = ideal(offset=2e-3, r_on=40.0)
    for sensor in (50e3, 141.4e3, 400e3):
        assert abs(model.trimmed_error(sensor, block, block, Parts(), 0.0, 0.0)) < 1e-12


def test_sw_ramp_leaves_a_bow_of_a_third_of_its_share():
    error = model.trimmed_error(141.4e3, ideal(), ideal(), Parts(), 3e-12, 3e-12)
    assert error == pytest.approx(-0.33 * 3e-12 / model.C_LOAD, rel=0.05)


def test_reference_drift_reads_through_the_trim():
    trim, read = ideal(), ideal(temp=105.0)
    parts = Parts(tempco=10e-6)
    error = model.trimmed_error(200e3, trim, read, parts, 0.0, 0.0)
    assert error == pytest.approx(1 / (1 + 10e-6 * 78) - 1, rel=1e-3)


# WORST CASE

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert model.worst({"a": 0.1, "b": -0.3}) == ("b", -0.3)
    assert model.worst({"b": -0.3, "a": 0.1}) == ("b", -0.3)
    assert model.worst({"a": 0.3, "b": -0.1}) == ("a", 0.3)
    assert model.worst({"b": -0.1, "a": 0.3}) == ("a", 0.3)


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        model.worst({})


def test_error_after_trim_picks_the_worse_supply_in_either_order():
    trim = ideal()
    quiet, drifted = ideal(vdd=1.62, temp=105.0), ideal(vdd=1.98, temp=105.0, offset=1e-3)
    for reads in ({1.62: quiet, 1.98: drifted}, {1.98: drifted, 1.62: quiet}):
        case, value = model.error_after_trim(100e3, trim, reads, 0.0)
        assert case[0] == 1.98
    case, value = model.error_after_trim(100e3, trim, {1.62: drifted, 1.98: quiet}, 0.0)
    assert case[0] == 1.62


def test_error_after_trim_picks_the_worse_sw_change():
    trim = ideal()
    case, _ = model.error_after_trim(50e3, trim, {1.8: ideal()}, 0.0)
    assert abs(case[2] - case[1]) == pytest.approx(10e-12)


def test_error_after_trim_adds_the_bounds():
    trim = ideal()
    _, value = model.error_after_trim(50e3, trim, {1.8: ideal()}, 0.0)
    assert abs(value) > model.quantization(50e3, 5e3, 5e3)
    _, with_residual = model.error_after_trim(50e3, trim, {1.8: ideal()}, 1e8)
    assert abs(with_residual) == pytest.approx(abs(value) + 1e8 * 10e-12, rel=1e-9)


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(path, ideal(), {1.8: ideal(), 1.98: ideal(vdd=1.98)})
    trim, reads = model.load(path)
    assert trim == ideal() and sorted(reads) == [1.8, 1.98]


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.load(tmp_path / "parameters.json")


@pytest.mark.parametrize("text", ["", "{", "[]", '{"trim": {}}', '{"trim": 1, "reads": []}'])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        model.load(path)


@pytest.mark.parametrize("changes", [{"va": "0.9"}, {"f_tri": float("nan")}, {"r_on": True}, {"duties": 0.1},
                                     {"sense": [0.9, 2.5]}, {"f_tri": 50.0}, {"duties": [0.8, 0.1]}])
def test_implausible_block_fails(tmp_path, changes):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"trim": entry(), "reads": [entry(**changes)]}))
    with pytest.raises(ModelError):
        model.load(path)


def test_parameter_file_without_reading_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"trim": entry(), "reads": []}))
    with pytest.raises(ModelError, match="no reading"):
        model.load(path)


# BENCH OUTPUT

def test_bench_output_is_read_by_name():
    values = printed(["c0_va = 9.000000e-01", "noise line", "c0_ron = 2.8e+01"])
    assert values == {"c0_va": 0.9, "c0_ron": 28.0}


def test_garbled_bench_value_fails():
    with pytest.raises(SimulationError):
        printed(["c0_va = 9.0.1"])


@pytest.mark.parametrize("values", [{}, {"c0_va": math.nan}, {"c0_vb": 0.9}])
def test_missing_bench_value_fails(values):
    with pytest.raises(SimulationError):
        take(values, "c0_va", "operating point")
