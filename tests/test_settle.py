import numpy as np
import pytest

from homir.settle import SettleError, settle

# Dyadic numbers throughout, so that the zero-drift starts below are exactly zero.
FIXED = np.array([0.75, 0.5])  # V, SNS and integrator
DUTY = 0.4
SLOPE = np.array([0.25, -0.5])  # duty per V
SLOW = np.array([[0.875, 0.0625], [0.015625, 0.9375]])  # per ten periods, eigenvalues 0.862 and 0.950
STEP = [1e-3, 1e-3]


class Loop:
    """x_(k+1) = x* + A (x_k - x*) per ten periods, duty D* + c . (x - x*) over each."""

    def __init__(self, matrix=SLOW, bend=0.0, bias=None):
        self.matrix = np.asarray(matrix)
        self.bend = bend  # quadratic term, V^-1
        self.bias = bias  # added to the duty of runs of this many periods
        self.calls = []

    def __call__(self, state, periods):
        self.calls.append(periods)
        assert periods % 10 == 0
        offset = np.asarray(state, dtype=float) - FIXED
        duties = []
        for _ in range(periods // 10):
            duties.append(DUTY + SLOPE @ offset + self.bend * (offset @ offset))
            offset = self.matrix @ offset + self.bend * offset * offset
        duty = float(np.mean(duties))
        if self.bias is not None and periods == self.bias[0]:
            duty += self.bias[1]
        return FIXED + offset, duty


def drift(loop, start):
    end, duty = loop(np.asarray(start, dtype=float), 10)
    loop.calls.clear()
    return end - start, duty


# CONVERGENCE

@pytest.mark.parametrize("offset", [[0.05, -0.03], [-0.03, 0.05], [0.2, 0.05]])
def test_linear_loop_settles_at_its_fixed_point(offset):
    loop = Loop()
    result = settle(loop, FIXED + offset, STEP, 10)

    assert result.state == pytest.approx(FIXED, abs=1e-9)
    assert result.duty == pytest.approx(DUTY, rel=1e-9)
    assert result.predicted == pytest.approx(DUTY, rel=1e-9)
    assert result.change < 5e-5
    assert abs(result.agreement) < 1e-9
    assert result.multipliers == pytest.approx(np.sort(np.abs(np.linalg.eigvals(SLOW))), abs=1e-6)
    assert result.runs == 4
    assert loop.calls == [10] * 4 + [10]


def test_start_at_the_right_duty_returns_the_newton_state():
    # SLOPE . offset is zero here, so the first update predicts no duty change.
    # The search stops at once but returns the updated state, not the start.
    loop = Loop()
    result = settle(loop, FIXED + [0.2, 0.1], STEP, 10)

    assert result.runs == 3
    assert result.state == pytest.approx(FIXED, abs=1e-9)
    assert result.duty == pytest.approx(DUTY, rel=1e-9)


@pytest.mark.parametrize("relative, runs", [(4e-5, 3), (-4e-5, 3), (6e-5, 4), (-6e-5, 4)])
def test_stop_rule_is_the_predicted_duty_change(relative, runs):
    # From FIXED + offset the first update is -offset, worth -SLOPE . offset of duty.
    offset = np.array([relative * DUTY / SLOPE[0], 0.0])
    loop = Loop()
    result = settle(loop, FIXED + offset, STEP, 10)

    assert result.runs == runs
    if runs == 3:
        assert result.change == pytest.approx(abs(relative), rel=1e-3)
    assert result.state == pytest.approx(FIXED, abs=1e-9)


def test_bent_loop_settles_through_broyden_updates():
    loop = Loop(bend=0.2)
    result = settle(loop, FIXED + [0.05, -0.03], STEP, 10)

    assert result.state == pytest.approx(FIXED, abs=1e-5)
    assert result.duty == pytest.approx(DUTY, rel=1e-4)
    assert 5 <= result.runs <= 8
    assert len(loop.calls) == result.runs + 1


# FINITE-DIFFERENCE RUNS SIDE BY SIDE

def test_batch_gives_the_same_search_as_runs_one_by_one():
    alone = settle(Loop(bend=0.2), FIXED + [0.05, -0.03], STEP, 10)

    loop = Loop(bend=0.2)
    batches = []

    def batch(states, periods):
        batches.append([state.copy() for state in states])
        return [loop(state, periods) for state in reversed(states)][::-1]

    together = settle(loop, FIXED + [0.05, -0.03], STEP, 10, batch=batch)

    assert len(batches) == 1
    assert batches[0][0] == pytest.approx(FIXED + [0.05, -0.03])
    assert batches[0][2] - batches[0][0] == pytest.approx([0.0, STEP[1]])
    assert together.state == pytest.approx(alone.state, abs=1e-12)
    assert together.runs == alone.runs


@pytest.mark.parametrize("answers", [lambda runs: runs[:2], lambda runs: [(runs[0][0], float("nan"))] + runs[1:]])
def test_batch_that_loses_or_garbles_a_run_fails(answers):
    loop = Loop()

    def batch(states, periods):
        return answers([loop(state, periods) for state in states])

    with pytest.raises(SettleError):
        settle(loop, FIXED + [0.05, -0.03], STEP, 10, batch=batch)


# ZERO DRIFT IN ONE STATE (R4)

@pytest.mark.parametrize("state, offset", [
    (0, [2.0 ** -7, 2.0 ** -6]),  # SNS drift zero
    (1, [2.0 ** -6, 2.0 ** -8]),  # integrator drift zero
])
def test_zero_drift_in_one_state_does_not_stop_the_search(state, offset):
    loop = Loop()
    start = FIXED + offset
    change, duty = drift(loop, start)
    assert change[state] == 0.0
    assert abs(change[1 - state]) > 1e-4
    assert abs(duty - DUTY) / DUTY > 1e-3

    result = settle(loop, start, STEP, 10)

    assert result.runs >= 4
    assert result.state == pytest.approx(FIXED, abs=1e-9)
    assert result.duty == pytest.approx(DUTY, rel=1e-9)


# NO CONVERGENCE

def test_loop_without_fixed_point_raises():
    def run(state, periods):
        return state + [1e-3, 2e-3], DUTY

    with pytest.raises(SettleError, match="singular"):
        settle(run, FIXED, STEP, 10)


def test_newton_divergence_raises_within_the_run_count():
    calls = []

    def run(state, periods):
        calls.append(periods)
        offset = state - FIXED
        return state - 0.2 * np.arctan(offset / 0.01) * 0.01, DUTY + SLOPE @ offset

    with pytest.raises(SettleError, match="not settled after 8 runs"):
        settle(run, FIXED + [0.05, -0.04], STEP, 10)
    assert len(calls) == 8


@pytest.mark.parametrize("max_runs", [3, 4, 5])
def test_run_count_is_never_exceeded(max_runs):
    loop = Loop(bend=0.5)
    with pytest.raises(SettleError, match=f"after {max_runs} runs"):
        settle(loop, FIXED + [0.1, -0.08], STEP, 10, max_runs=max_runs)
    assert len(loop.calls) == max_runs


def test_too_few_runs_for_the_jacobian_is_refused():
    with pytest.raises(ValueError):
        settle(Loop(), FIXED, STEP, 10, max_runs=2)


@pytest.mark.parametrize("step", [[0.0, 1e-3], [1e-3, -1e-3], [np.nan, 1e-3]])
def test_bad_step_is_refused(step):
    with pytest.raises(ValueError):
        settle(Loop(), FIXED, step, 10)


@pytest.mark.parametrize("matrix", [
    [[1.05, 0.0], [0.0, 0.9]],
    [[0.9, 0.0], [0.0, 1.05]],
    [[0.95, 0.4], [-0.4, 0.95]],  # complex pair, modulus 1.03
])
def test_unstable_loop_raises(matrix):
    loop = Loop(matrix=matrix)
    with pytest.raises(SettleError, match="unstable"):
        settle(loop, FIXED + [0.05, -0.03], STEP, 10)
    assert len(loop.calls) <= 8


def test_fixed_point_at_unit_multiplier_raises():
    loop = Loop(matrix=[[1.0, 0.0], [0.0, 0.9]])
    with pytest.raises(SettleError):
        settle(loop, FIXED + [0.05, -0.03], STEP, 10)


# WINDOW

@pytest.mark.parametrize("bias", [5e-5, -5e-5])
def test_window_disagreeing_with_the_prediction_raises(bias):
    loop = Loop(bias=(20, bias))
    with pytest.raises(SettleError, match="window duty"):
        settle(loop, FIXED + [0.05, -0.03], STEP, 10, window_periods=20)
    assert loop.calls[-1] == 20
    assert len(loop.calls) == 5


@pytest.mark.parametrize("bias", [3e-5, -3e-5])
def test_window_within_tolerance_passes(bias):
    loop = Loop(bias=(20, bias))
    result = settle(loop, FIXED + [0.05, -0.03], STEP, 10, window_periods=20)

    assert result.duty == pytest.approx(DUTY + bias, rel=1e-9)
    assert result.agreement == pytest.approx(bias / DUTY, rel=1e-6)


def test_window_with_no_duty_raises():
    loop = Loop(bias=(20, np.nan))
    with pytest.raises(SettleError, match="duty nan"):
        settle(loop, FIXED + [0.05, -0.03], STEP, 10, window_periods=20)


def test_run_returning_a_garbled_state_raises():
    def run(state, periods):
        return np.array([np.inf, 0.5]), DUTY

    with pytest.raises(SettleError, match="returned state"):
        settle(run, FIXED, STEP, 10)


# WINDOW DRIFT

class Kicked(Loop):
    """Linear loop whose end state is pushed once, on the given call."""

    def __init__(self, kick, call):
        super().__init__()
        self.kick = np.asarray(kick)
        self.call = call

    def __call__(self, state, periods):
        end, duty = super().__call__(state, periods)
        if len(self.calls) == self.call:
            end = end + self.kick
        return end, duty


@pytest.mark.parametrize("kick", [[0.0, 3e-3], [0.0, -3e-3], [3e-3, 0.0]])
def test_window_that_drifts_sends_the_search_on(kick):
    # The fifth call is the window. Its pushed end state looks like an unsettled loop,
    # so the search must take it as a run and settle again.
    loop = Kicked(kick, 5)
    result = settle(loop, FIXED + [0.05, -0.03], STEP, 10)

    assert result.runs > 4
    assert len(loop.calls) == result.runs + 1
    assert result.state == pytest.approx(FIXED, abs=1e-9)
    assert result.duty == pytest.approx(DUTY, rel=1e-9)


def test_window_drift_within_the_stop_passes():
    loop = Kicked([1e-7, 1e-7], 5)
    result = settle(loop, FIXED + [0.05, -0.03], STEP, 10)

    assert result.runs == 4
    assert len(loop.calls) == 5
