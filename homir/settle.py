from dataclasses import dataclass

import numpy as np


class SettleError(RuntimeError):
    """The shooting search did not find a settled loop, or its window disagrees."""


@dataclass(frozen=True)
class Settled:
    state: np.ndarray  # V, SNS and integrator at a top turn
    duty: float  # measured over the window
    predicted: float  # settled duty predicted by the last Newton update
    runs: int  # search runs, the window excluded
    change: float  # last update's predicted duty change, relative to the duty
    agreement: float  # (window duty - predicted) / predicted
    multipliers: np.ndarray  # |eigenvalues| of the map's estimated Jacobian, ascending


def settle(run, start, step, periods, window_periods=10, max_runs=8, duty_tol=5e-5, window_tol=1e-4, batch=None):
    """x* = P(x*), found by Newton on G(x) = P(x) - x with Broyden updates.

    run(state, periods) returns the state at the last top turn and the duty over
    those periods. The search stops when the predicted duty change of a Newton
    update, grad(D) . dx, is below duty_tol of the duty. A window run from the
    settled state must then agree with the predicted duty within window_tol, and
    where it is as long as a search run, its own drift must call for an update
    below window_tol through the finite-difference Jacobian, or the search goes on.
    batch(states, periods), where given, runs the finite-difference runs side by side
    and returns their (state, duty) pairs in order.
    """
    start = np.asarray(start, dtype=float)
    if start.ndim != 1 or not np.all(np.isfinite(start)):
        raise ValueError(f"start must be a finite vector, got {start!r}")
    size = start.size
    step = np.broadcast_to(np.asarray(step, dtype=float), (size,)).copy()
    if not np.all(np.isfinite(step)) or np.any(step <= 0):
        raise ValueError(f"step must be positive and finite, got {step!r}")
    if max_runs < size + 1:
        raise ValueError(f"max_runs {max_runs} leaves no room for the {size + 1} finite-difference runs")

    def shoot(state, count):
        return checked(state, *run(state.copy(), count))

    def checked(state, end, duty):
        try:
            end, duty = np.asarray(end, dtype=float), float(duty)
        except (TypeError, ValueError) as error:
            raise SettleError(f"run from {state} returned state {end!r} and duty {duty!r}") from error
        if end.shape != state.shape or not np.all(np.isfinite(end)) or not np.isfinite(duty):
            raise SettleError(f"run from {state} returned state {end} and duty {duty}")
        return end, duty

    # FINITE-DIFFERENCE JACOBIAN
    x = start
    probes = [x] + [x + step[i] * np.eye(size)[i] for i in range(size)]
    if batch is None:
        results = [shoot(probe, periods) for probe in probes]
    else:
        answers = list(batch([probe.copy() for probe in probes], periods))
        if len(answers) != len(probes):
            raise SettleError(f"batch returned {len(answers)} runs for {len(probes)} states")
        results = [checked(probe, *answer) for probe, answer in zip(probes, answers)]
    end, d = results[0]
    g = end - x
    jacobian = np.empty((size, size))
    gradient = np.empty(size)
    for i in range(size):
        probe_end, probe_duty = results[i + 1]
        jacobian[:, i] = (probe_end - probes[i + 1] - g) / step[i]
        gradient[i] = (probe_duty - d) / step[i]
    runs = size + 1

    probed_jacobian, probed_gradient = jacobian.copy(), gradient.copy()
    while True:
        # NEWTON WITH BROYDEN UPDATES
        while True:
            dx = _newton_step(jacobian, g)
            change = float(gradient @ dx)
            predicted = d + change
            relative = abs(change) / abs(predicted) if predicted else abs(change)
            if abs(change) <= duty_tol * abs(predicted):
                break
            if runs >= max_runs:
                raise _not_settled(runs, x, "last update moves the duty by", relative, duty_tol)

            x_next = x + dx
            end, d_next = shoot(x_next, periods)
            runs += 1
            g_next = end - x_next
            jacobian += np.outer(g_next - g - jacobian @ dx, dx) / (dx @ dx)
            gradient += (d_next - d - gradient @ dx) * dx / (dx @ dx)
            x, g, d = x_next, g_next, d_next

        # STABILITY OF THE SETTLED STATE
        # A fixed point with a multiplier outside the unit circle is a periodic
        # orbit that the circuit would leave, so it must never count as settled.
        multipliers = np.sort(np.abs(np.linalg.eigvals(jacobian + np.eye(size))))
        if multipliers[-1] >= 1:
            raise SettleError(f"settled state is unstable, map multipliers {multipliers}")

        # WINDOW
        settled = x + dx
        end, window = shoot(settled, window_periods)
        agreement = (window - predicted) / predicted if predicted else window
        if not abs(window - predicted) <= window_tol * abs(predicted):
            raise SettleError(
                f"window duty {window:.7f} disagrees with predicted {predicted:.7f} by {agreement:.3e} of reading, "
                f"limit {window_tol:.1e}"
            )
        if window_periods != periods:
            break

        # Broyden updates after a long step can leave the slow direction of the Jacobian
        # too steep, and the stop rule then holds short of the fixed point, where the
        # window still agrees because the slow mode hardly moves in it. The window is a
        # run of the map too, so its drift through the probed Jacobian must call for less
        # than the window's tolerance as well; otherwise the search goes on from there.
        g_window = end - settled
        change_window = float(probed_gradient @ _newton_step(probed_jacobian, g_window))
        if abs(change_window) <= window_tol * abs(window):
            break
        if runs >= max_runs:
            raise _not_settled(runs, settled, "the window's drift calls for", abs(change_window) / abs(window),
                               window_tol)
        runs += 1
        x, g, d = settled, g_window, window
        jacobian, gradient = probed_jacobian.copy(), probed_gradient.copy()

    return Settled(
        state=settled,
        duty=window,
        predicted=predicted,
        runs=runs,
        change=relative,
        agreement=agreement,
        multipliers=multipliers,
    )


def _not_settled(runs, state, cause, relative, limit):
    return SettleError(f"not settled after {runs} runs at state {state}: {cause} {relative:.3e} of reading, "
                       f"limit {limit:.1e}")


def _newton_step(jacobian, g):
    """dx = -J^-1 G."""
    if np.linalg.cond(jacobian) > 1e12:
        raise SettleError(f"singular Jacobian {jacobian.tolist()}, the map has no isolated fixed point")
    try:
        dx = np.linalg.solve(jacobian, -g)
    except np.linalg.LinAlgError as error:
        raise SettleError(f"singular Jacobian {jacobian.tolist()}, the map has no isolated fixed point") from error
    if not np.all(np.isfinite(dx)):
        raise SettleError(f"Newton step is not finite for Jacobian {jacobian.tolist()}")
    return dx
