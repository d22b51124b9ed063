import numpy as np
import pytest

from sweeps.recovery import RecoveryError, extrapolate, recovered, stop, windows

LIMIT = 0.4
RATIO = 0.9  # per window, a slow mode of about 19 ms over 2 ms windows


def geometric(count, limit=LIMIT, offset=0.1, ratio=RATIO):
    return limit + offset * ratio ** np.arange(count)


# EXTRAPOLATION

def test_geometric_limit_is_exact():
    assert extrapolate(geometric(3)) == pytest.approx(LIMIT, abs=1e-12)
    assert extrapolate(geometric(40, offset=-0.2, ratio=0.5)) == pytest.approx(LIMIT, abs=1e-12)


def test_alternating_sequence_converges():
    assert extrapolate(geometric(5, ratio=-0.6)) == pytest.approx(LIMIT, abs=1e-12)


def test_constant_sequence_is_its_own_limit():
    assert extrapolate([0.3, 0.3, 0.3]) == 0.3


@pytest.mark.parametrize("duties", [
    [0.1, 0.2, 0.3],  # straight line
    [0.3, 0.3, 0.31],  # step after a flat stretch
    geometric(3, ratio=1.5),  # growing away from the point
    [0.4, 0.5, 0.4],  # oscillation that does not decay
])
def test_no_estimate_without_geometric_convergence(duties):
    assert extrapolate(duties) is None


# STOP RULE

def test_stop_on_geometric_sequence():
    duties = geometric(60)
    index, estimate = stop(duties)
    assert estimate == pytest.approx(LIMIT, abs=1e-12)
    # first window within 0.1 % of the limit: 0.1 * 0.9^k <= 4e-4
    first = int(np.ceil(np.log(4e-4 / 0.1) / np.log(RATIO)))
    assert index == first
    assert abs(duties[index] - LIMIT) <= 1e-3 * LIMIT < abs(duties[index - 1] - LIMIT)


def test_stop_waits_for_agreement_of_estimates():
    # two modes: the estimate moves until the fast one has gone
    count = np.arange(80)
    duties = LIMIT + 0.02 * 0.95 ** count + 0.05 * 0.3 ** count
    index, estimate = stop(duties)
    assert estimate == pytest.approx(LIMIT, rel=2e-4)
    assert abs(duties[index] - estimate) <= 1e-3 * estimate
    previous = extrapolate(duties[:index])
    assert abs(estimate - previous) <= 2e-4 * estimate


@pytest.mark.parametrize("duties", [
    0.4 + 1e-3 * np.arange(40),  # steady drift
    0.4 + 0.01 * np.sin(np.arange(40)),  # undamped wander
    geometric(40, offset=1e-6, ratio=1.2),  # moving away from balance
    np.ones(40),  # held at duty 1
    np.zeros(40),  # held at duty 0
])
def test_never_settles(duties):
    assert stop(duties) is None


@pytest.mark.parametrize("duties", [
    [0.4, 0.41, 0.405],  # too short
    [],
    [0.4, np.nan, 0.41, 0.405],
    [0.4, np.inf, 0.41, 0.405],
    [[0.4, 0.41], [0.405, 0.402]],
    ["0.4", "high", "0.41", "0.405"],
    None,
])
def test_garbled_or_short_input_fails(duties):
    with pytest.raises(RecoveryError):
        stop(duties)


def test_extrapolation_needs_three_windows():
    with pytest.raises(RecoveryError):
        extrapolate([0.4, 0.41])


# RECOVERY TIME

def test_recovery_time_is_first_window_that_stays():
    starts = 2e-3 * np.arange(6)
    duties = [0.5, 0.4002, 0.41, 0.4003, 0.3999, 0.4001]
    assert recovered(starts, duties, 0.4) == pytest.approx(6e-3)


def test_recovery_time_none_when_last_window_outside():
    assert recovered([0.0, 2e-3], [0.4, 0.41], 0.4) is None


def test_recovery_time_rejects_mismatched_input():
    with pytest.raises(RecoveryError):
        recovered([0.0], [0.4, 0.41], 0.4)


# WINDOWS

def test_windows_of_whole_periods():
    lengths = np.full(25, 200e-6)
    on_times = np.concatenate([np.full(10, 40e-6), np.full(10, 80e-6), np.full(5, 100e-6)])
    starts = np.concatenate([[0.0], np.cumsum(lengths)[:-1]])
    times, duties = windows(starts, lengths, on_times)
    assert times == pytest.approx([0.0, 2e-3])
    assert duties == pytest.approx([0.2, 0.4])


@pytest.mark.parametrize("change", ["gap", "on_time", "length", "count"])
def test_garbled_periods_fail(change):
    lengths = np.full(20, 200e-6)
    on_times = np.full(20, 80e-6)
    starts = np.concatenate([[0.0], np.cumsum(lengths)[:-1]])
    if change == "gap":
        starts[12:] += 50e-6
    elif change == "on_time":
        on_times[3] = 250e-6
    elif change == "length":
        lengths[5] = 0.0
    else:
        on_times = on_times[:-1]
    with pytest.raises(RecoveryError):
        windows(starts, lengths, on_times)
