import numpy as np
import pytest

from homir.pwm import WaveformError, duty, read_wrdata

VDD = 1.8
THRESHOLD = VDD / 2
EDGE = 2e-9  # s, logic rise and fall
FALL = 0.49  # falling share of each triangle period


# SYNTHETIC WAVEFORMS

def logic(edges, initial, time, edge=EDGE):
    """Logic level sampled at time, with linear edges centred on each edge time."""
    points_t, points_v = [time[0]], [VDD * initial]
    level = initial
    for instant in edges:
        points_t += [instant - edge / 2, instant + edge / 2]
        points_v += [VDD * level, VDD * (1 - level)]
        level = 1 - level
    points_t.append(time[-1])
    points_v.append(VDD * level)
    return np.interp(time, points_t, points_v)


def grid(start, end, breakpoints, spacing=0.5e-6):
    """Uniform samples plus every edge corner, so linear interpolation is exact."""
    breakpoints = np.asarray(breakpoints)
    corners = np.concatenate([breakpoints - EDGE / 2, breakpoints + EDGE / 2])
    corners = corners[(corners > start) & (corners < end)]
    return np.unique(np.concatenate([np.arange(start, end, spacing), corners, [end]]))


def lengths(count, seed=7):
    """Unequal triangle periods near 200 us."""
    return np.random.default_rng(seed).uniform(180e-6, 220e-6, count)


def pwm(duties, periods, edge=EDGE, spacing=None):
    """TRI and gate for a comparator that switches on while the triangle is below VCTRL.

    Period k runs from top turn s[k] to s[k + 1]. The record starts 0.6 into
    period 0 and ends 0.6 into the last one, so the periods between hold
    whole pulses. Without a spacing the samples include every edge corner.
    """
    starts = np.concatenate([[0.0], np.cumsum(periods)])
    bottoms = starts[:-1] + FALL * periods
    on = bottoms - FALL * periods * duties
    off = bottoms + (1 - FALL) * periods * duties
    start = starts[0] + 0.6 * periods[0]
    end = starts[-2] + 0.6 * periods[-1]
    if spacing is None:
        time = grid(start, end, np.concatenate([starts, bottoms, on, off]))
    else:
        time = np.arange(start, end, spacing)

    direction_edges = np.sort(np.concatenate([starts[1:-1], bottoms[1:]]))
    direction = logic(direction_edges[direction_edges < end], 1, time, edge)

    gate_edges = np.column_stack([on, off])[duties > 0].ravel()
    gate_edges = gate_edges[(gate_edges > start) & (gate_edges < end)]
    initial = int(np.any((on < start) & (off > start)))
    gate = logic(gate_edges, initial, time, edge)
    return time, gate, direction, starts


def record(duty_value):
    """Ten whole periods at one duty, with partial periods either side."""
    periods = lengths(12)
    return pwm(np.full(12, duty_value), periods) + (periods,)


# KNOWN ANSWERS

@pytest.mark.parametrize("duty_value", [0.3, 0.7])
def test_known_duty_over_unequal_periods(duty_value):
    time, gate, direction, starts, periods = record(duty_value)
    reading = duty(time, gate, direction, THRESHOLD)

    assert reading.duty == pytest.approx(duty_value, abs=1e-9)
    assert reading.lengths == pytest.approx(periods[1:11], rel=1e-9)
    assert reading.on_times == pytest.approx(duty_value * periods[1:11], rel=1e-9)
    assert reading.starts == pytest.approx(starts[1:12], rel=1e-12)
    assert reading.frequency == pytest.approx(10 / periods[1:11].sum(), rel=1e-9)


def test_duty_weights_each_period_by_its_length():
    periods = lengths(12, seed=3)
    duties = np.linspace(0.1, 0.8, 12)
    time, gate, direction, _ = pwm(duties, periods)
    reading = duty(time, gate, direction, THRESHOLD)

    expected = (duties[1:11] * periods[1:11]).sum() / periods[1:11].sum()
    assert reading.duty == pytest.approx(expected, abs=1e-9)
    assert abs(expected - duties[1:11].mean()) > 1e-4


def test_first_periods_only():
    periods = lengths(12)
    duties = np.linspace(0.2, 0.6, 12)
    time, gate, direction, _ = pwm(duties, periods)
    reading = duty(time, gate, direction, THRESHOLD, periods=2)

    expected = (duties[1:3] * periods[1:3]).sum() / periods[1:3].sum()
    assert reading.duty == pytest.approx(expected, abs=1e-9)
    assert len(reading.on_times) == 2


def test_crossings_are_interpolated_between_samples():
    # Slow edges over a coarse grid: interpolation is exact, counting samples is not.
    time, gate, direction, _ = pwm(np.full(12, 0.3), lengths(12), edge=2e-6, spacing=0.37e-6)
    reading = duty(time, gate, direction, THRESHOLD)

    assert reading.duty == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("level, expected", [(0.0, 0.0), (VDD, 1.0)])
def test_switch_never_on_or_never_off(level, expected):
    time, _, direction, _, periods = record(0.5)
    reading = duty(time, np.full_like(time, level), direction, THRESHOLD)

    assert reading.duty == expected
    assert reading.on_times == pytest.approx(expected * periods[1:11], rel=1e-9)


# SWAPPED EDGE AND SIGN

def test_rising_direction_edge_changes_the_answer():
    # The gate is on only in the falling half here, so it is off at both turns
    # and a period taken from the bottom turn holds a shifted set of pulses.
    periods = lengths(12)
    starts = np.concatenate([[0.0], np.cumsum(periods)])
    widths = np.linspace(0.05, 0.4, 12) * periods
    on = starts[:-1] + 0.05 * periods
    off = on + widths
    bottoms = starts[:-1] + FALL * periods
    start, end = starts[0] + 0.6 * periods[0], starts[-2] + 0.6 * periods[-1]
    time = grid(start, end, np.concatenate([starts, bottoms, on, off]))
    direction_edges = np.sort(np.concatenate([starts[1:-1], bottoms[1:]]))
    direction = logic(direction_edges[direction_edges < end], 1, time)
    gate = logic(np.sort(np.concatenate([on[1:], off[1:]]))[:-2], 0, time)

    top = duty(time, gate, direction, THRESHOLD)
    bottom = duty(time, gate, VDD - direction, THRESHOLD)

    assert top.duty == pytest.approx(widths[1:11].sum() / periods[1:11].sum(), abs=1e-9)
    shifted = widths[2:11].sum() / (bottoms[11] - bottoms[1])
    assert bottom.duty == pytest.approx(shifted, abs=1e-9)
    assert abs(top.duty - bottom.duty) > 1e-3


def test_rising_direction_edge_on_a_locked_loop_raises():
    time, gate, direction, _, _ = record(0.3)
    with pytest.raises(WaveformError, match="top turn"):
        duty(time, gate, VDD - direction, THRESHOLD)


def test_runt_on_direction_raises():
    time, gate, direction, starts, periods = record(0.4)
    # a 0.2 us low-high runt just after the fifth top turn, as a metastable latch gives
    runt = (time > starts[5] + 1e-6) & (time < starts[5] + 1.2e-6)
    direction = np.where(runt, VDD, direction)
    with pytest.raises(WaveformError, match="runt"):
        duty(time, gate, direction, THRESHOLD)


def test_inverted_gate_raises():
    time, gate, direction, _, _ = record(0.3)
    with pytest.raises(WaveformError):
        duty(time, VDD - gate, direction, THRESHOLD)


# MISSING OR GARBLED WAVEFORMS

def garbled(name):
    time, gate, direction, _, _ = record(0.3)
    time, gate, direction = time.copy(), gate.copy(), direction.copy()
    middle = len(time) // 2
    if name == "empty":
        return np.array([]), np.array([]), np.array([])
    if name == "mismatched":
        return time, gate[:-1], direction
    if name == "nan":
        gate[middle] = np.nan
    if name == "inf":
        time[-1] = np.inf
    if name == "unsorted":
        time[middle], time[middle + 1] = time[middle + 1], time[middle]
    if name == "repeated":
        time[middle + 1] = time[middle]
    if name == "no top turn":
        direction[:] = VDD
    if name == "rising only":
        direction = np.where(time < time[middle], 0.0, VDD)
    if name == "chatter":
        on = np.flatnonzero((gate > THRESHOLD) & (time > 500e-6))
        gate[on[50]] = 0.0
    if name == "millivolts":
        gate *= 1000
    if name == "negative":
        direction -= VDD
    if name == "wrong node":
        direction *= 3
    return time, gate, direction


@pytest.mark.parametrize("name, message", [
    ("empty", "samples"),
    ("mismatched", "lengths differ"),
    ("nan", "NaN"),
    ("inf", "inf"),
    ("unsorted", "increasing"),
    ("repeated", "increasing"),
    ("no top turn", "no top turn"),
    ("rising only", "no top turn"),
    ("chatter", "chattering"),
    ("millivolts", "outside"),
    ("negative", "outside"),
    ("wrong node", "outside"),
])
def test_garbled_waveform_raises(name, message):
    time, gate, direction = garbled(name)
    with pytest.raises(WaveformError, match=message):
        duty(time, gate, direction, THRESHOLD)


@pytest.mark.parametrize("periods, message", [(11, "10 whole periods"), (0, "positive"), (-1, "positive"), (2.5, "positive")])
def test_periods_not_available_raises(periods, message):
    time, gate, direction, _, _ = record(0.3)
    with pytest.raises(WaveformError, match=message):
        duty(time, gate, direction, THRESHOLD, periods=periods)


@pytest.mark.parametrize("threshold", [0.0, -0.9, np.nan, "half"])
def test_bad_threshold_raises(threshold):
    time, gate, direction, _, _ = record(0.3)
    with pytest.raises(WaveformError):
        duty(time, gate, direction, threshold)


def test_two_dimensional_input_raises():
    time, gate, direction, _, _ = record(0.3)
    with pytest.raises(WaveformError):
        duty(time, np.column_stack([gate, gate]), direction, THRESHOLD)


# NGSPICE WRDATA FILES

def write_wrdata(path, time, *signals, header=None):
    """Rows as ngspice wrdata writes them with numdgt=14: t, v1, t, v2, ..."""
    lines = []
    if header:
        lines.append("".join(f" {name:<21}" for name in header))
    for row in zip(*[column for signal in signals for column in (time, signal)]):
        lines.append("".join(f" {value:.14e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("header", [None, ["time", "v(gate)", "time", "v(tri)"]])
def test_wrdata_round_trip(tmp_path, header):
    time, gate, direction, _, _ = record(0.7)
    path = tmp_path / "wave.txt"
    write_wrdata(path, time, gate, direction, header=header)

    read_time, (read_gate, read_direction) = read_wrdata(path, 2)

    assert read_time == pytest.approx(time, rel=1e-13)
    assert read_gate == pytest.approx(gate, rel=1e-13, abs=1e-15)
    assert duty(read_time, read_gate, read_direction, THRESHOLD).duty == pytest.approx(0.7, abs=1e-9)


def test_wrdata_truncated_row_raises(tmp_path):
    time, gate, direction, _, _ = record(0.7)
    path = tmp_path / "wave.txt"
    write_wrdata(path, time, gate, direction)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(path, 2)


def test_wrdata_truncated_number_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.0 0.0 0.0 \n 1.0e-6 1.8 1.0e-6 1.8 \n 2.0e-6 1.8 2.0e-6 1.8e- \n")
    with pytest.raises(WaveformError, match="number"):
        read_wrdata(path, 2)


def test_wrdata_time_columns_disagree_raises(tmp_path):
    time, gate, direction, _, _ = record(0.7)
    path = tmp_path / "wave.txt"
    shifted = time.copy()
    shifted[100] += 1e-9
    lines = [f" {a:.14e}  {b:.14e}  {c:.14e}  {d:.14e} " for a, b, c, d in zip(time, gate, shifted, direction)]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="time column"):
        read_wrdata(path, 2)


def test_wrdata_fewer_signals_than_expected_raises(tmp_path):
    time, gate, direction, _, _ = record(0.7)
    path = tmp_path / "wave.txt"
    write_wrdata(path, time, gate, direction)
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(path, 3)


@pytest.mark.parametrize("text", ["", "\n\n", " time v(gate) time v(tri)\n", " 0.0 0.0 0.0 0.0 \n"])
def test_wrdata_empty_raises(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path, 2)


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt", 2)


def test_straddle_reads_a_gate_on_across_a_top_turn_in_each_period():
    # triangle period 10 with top turns (falls of direction) at 10, 20 and 30; the gate
    # is on from 8 to 13 and from 18 to 24, as the loop comes down from duty 1
    time = np.linspace(0.0, 35.0, 35001)
    direction = np.where((time % 10.0) < 5.0, 0.0, 1.8)
    gate = np.where(((time >= 8.0) & (time < 13.0)) | ((time >= 18.0) & (time < 24.0)), 1.8, 0.0)
    with pytest.raises(WaveformError, match="top turn"):
        duty(time, gate, direction, 0.9)
    reading = duty(time, gate, direction, 0.9, straddle=True)
    assert reading.on_times == pytest.approx([5.0, 4.0], abs=2e-3)


def test_straddle_still_rejects_a_chattering_gate():
    time = np.linspace(0.0, 20.0, 20001)
    direction = np.where((time % 10.0) < 5.0, 0.0, 1.8)
    gate = np.where(((time % 2.0) >= 1.0), 1.8, 0.0)
    with pytest.raises(WaveformError, match="chattering"):
        duty(time, gate, direction, 0.9, straddle=True)
