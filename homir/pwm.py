from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, garbled or does not hold the periods asked for."""


@dataclass(frozen=True)
class PulseReading:
    duty: float  # total on-time / total time
    on_times: np.ndarray  # s, per period
    lengths: np.ndarray  # s, per period
    starts: np.ndarray  # s, top turns bounding the periods
    frequency: float  # Hz, mean over the periods


def duty(time, gate, direction, threshold, periods=None, straddle=False):
    """D = sum(t_on) / sum(T) over whole triangle periods from top turn to top turn.

    A top turn is a falling crossing of direction. The gate must be off at every
    top turn unless it stays on for the whole period (duty 1), and no period may be
    shorter than half the median, which would be a runt on the direction signal.
    With straddle, a gate on at a top turn counts in each period for its own part,
    as it does while the loop comes down from duty 1 after an open sensor.
    """
    time, gate, direction = _checked(time, gate, direction, threshold)

    turns = _crossings(time, direction, threshold, rising=False)
    if turns.size == 0:
        raise WaveformError("direction has no falling crossing (no top turn)")
    available = turns.size - 1
    if periods is None:
        periods = available
    elif not isinstance(periods, (int, np.integer)) or periods < 1:
        raise WaveformError(f"periods must be a positive integer, got {periods!r}")
    periods = int(periods)
    if periods < 1 or available < periods:
        raise WaveformError(f"{available} whole periods after the first top turn, {periods} needed")
    if available > 1:
        spans = np.diff(turns)
        if spans.min() < 0.5 * np.median(spans):
            runt = turns[np.argmin(spans)]
            raise WaveformError(f"direction has a runt at {runt:.6g} s: a period of {spans.min():.3g} s "
                                f"against a median of {np.median(spans):.3g} s")
    starts = turns[: periods + 1]

    intervals = _on_intervals(time, gate, threshold)
    on_times = np.empty(periods)
    for k in range(periods):
        on_times[k] = _on_time(intervals, starts[k], starts[k + 1], k, straddle)

    lengths = np.diff(starts)
    total = starts[-1] - starts[0]
    return PulseReading(
        duty=float(on_times.sum() / total),
        on_times=on_times,
        lengths=lengths,
        starts=starts,
        frequency=float(periods / total),
    )


def read_wrdata(path, count=None):
    """Columns t, v1, t, v2, ... of an ngspice wrdata file -> (t, [v1, v2, ...]).

    A header line (set wr_vecnames) is skipped. Every row must hold 2*count
    numbers and every repeated time column must equal the first one.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from error

    rows = [line.split() for line in lines if line.strip()]
    if rows and not _numeric(rows[0][0]):
        rows = rows[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data rows")

    width = len(rows[0]) if count is None else 2 * int(count)
    if width < 2 or width % 2:
        raise WaveformError(f"{path}: {len(rows[0])} columns, expected pairs of time and value")
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise WaveformError(f"{path}: data row {number} has {len(row)} columns, expected {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number ({error})") from error
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: NaN or inf in the data")

    time = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], time):
            raise WaveformError(f"{path}: time column {column + 1} differs from column 1")
    return time, [table[:, column] for column in range(1, width, 2)]


# INPUT CHECKS

def _checked(time, gate, direction, threshold):
    """Reject arrays that cannot be a logic waveform pair."""
    try:
        threshold = float(threshold)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"threshold must be a number, got {threshold!r}") from error
    if not np.isfinite(threshold) or threshold <= 0:
        raise WaveformError(f"threshold must be positive and finite, got {threshold}")

    arrays = []
    for name, values in (("time", time), ("gate", gate), ("direction", direction)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1:
            raise WaveformError(f"{name} must be one-dimensional, got shape {values.shape}")
        if values.size < 2:
            raise WaveformError(f"{name} has {values.size} samples")
        if not np.all(np.isfinite(values)):
            raise WaveformError(f"{name} contains NaN or inf")
        arrays.append(values)
    time, gate, direction = arrays

    if not time.size == gate.size == direction.size:
        raise WaveformError(f"lengths differ: time {time.size}, gate {gate.size}, direction {direction.size}")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time is not strictly increasing")

    # Logic levels far outside 0..VDD mean a wrong node or unit (mV, current).
    low, high = -0.5 * threshold, 3.0 * threshold
    for name, values in (("gate", gate), ("direction", direction)):
        if values.min() < low or values.max() > high:
            raise WaveformError(
                f"{name} spans {values.min():.4g} to {values.max():.4g} V, outside {low:.4g} to {high:.4g} V"
            )
    return time, gate, direction


# EDGES

def _crossings(time, values, threshold, rising):
    """t where values crosses threshold, linearly interpolated between samples."""
    high = values > threshold
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)


def _on_intervals(time, gate, threshold):
    """(start, end) of each stretch with gate above threshold, clipped to the record."""
    rises = _crossings(time, gate, threshold, rising=True)
    falls = _crossings(time, gate, threshold, rising=False)
    if gate[0] > threshold:
        rises = np.concatenate(([time[0]], rises))
    if gate[-1] > threshold:
        falls = np.concatenate((falls, [time[-1]]))
    return np.column_stack((rises, falls))


def _on_time(intervals, start, end, k, straddle=False):
    """t_on of one period, which must hold at most one on-interval, or two where they may straddle its ends."""
    overlap = np.minimum(intervals[:, 1], end) - np.maximum(intervals[:, 0], start)
    inside = intervals[overlap > 0]
    if len(inside) == 0:
        return 0.0
    if len(inside) == 1 and inside[0, 0] <= start and inside[0, 1] >= end:
        return end - start
    if straddle:
        if len(inside) > 2:
            raise WaveformError(f"period {k} has {len(inside)} on-intervals (chattering gate)")
        return float(overlap[overlap > 0].sum())
    if inside[0, 0] < start or inside[-1, 1] > end:
        raise WaveformError(f"gate is on at a top turn of period {k} but not for the whole period (swapped direction edge?)")
    if len(inside) > 1:
        raise WaveformError(f"period {k} has {len(inside)} on-intervals (chattering gate)")
    return inside[0, 1] - inside[0, 0]


def _numeric(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
