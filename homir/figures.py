import numpy as np


def worst_shift(shifts):
    """max |shift|, the figure that a row on a shift is held to."""
    values = np.abs(np.asarray(shifts, dtype=float))
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"no finite shifts to pick the worst from: {shifts!r}")
    return float(values.max())


def relative_change(first, second):
    """|second - first| / mean, the change of a code between two conditions."""
    first, second = float(first), float(second)
    mean = (first + second) / 2
    if not (np.isfinite(first) and np.isfinite(second)) or mean == 0:
        raise ValueError(f"no relative change between {first} and {second}")
    return abs(second - first) / abs(mean)
