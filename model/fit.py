# Parameter fits of the class-C model

import math

import numpy as np
from scipy.optimize import curve_fit, minimize_scalar


class FitError(Exception):
    pass


def finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{what} is empty or holds a value that is not a number")
    return values


def stack_current(overdrive, drain, k, knee):
    """First-order current of the stack, the same law as the Verilog-A model's."""
    overdrive = np.maximum(np.asarray(overdrive, dtype=float), 0.0)
    drain = np.maximum(np.asarray(drain, dtype=float), 0.0)
    saturated = k * overdrive ** 2
    inside = overdrive - np.minimum(drain / knee, overdrive)
    return np.where(drain >= knee * overdrive, saturated, k * (overdrive ** 2 - inside ** 2))


def square_law(gate, current, low, high):
    """Fit current = k (gate - vt)^2 over gate voltages from low to high; returns k and vt."""
    gate = finite(gate, "the gate sweep")
    current = finite(current, "the drain current")
    if gate.shape != current.shape:
        raise FitError(f"the gate sweep has {gate.size} points and the current {current.size}")
    if not low < high:
        raise FitError(f"the fit range {low:.3f} to {high:.3f} V is empty")
    if np.any(np.diff(gate) <= 0):
        raise FitError("the gate sweep does not rise monotonically")
    if np.max(current) <= 0:
        raise FitError("the stack carries no current over the sweep")

    # fit where the stack conducts more than 1% of its current at the top of the range
    top = np.interp(high, gate, current)
    used = (gate >= low) & (gate <= high) & (current > 0.01 * top)
    if np.count_nonzero(used) < 5:
        raise FitError(f"only {np.count_nonzero(used)} points conduct between {low:.3f} and {high:.3f} V")
    x, y = gate[used], current[used]

    # start from the straight line through the square root
    slope, offset = np.polyfit(x, np.sqrt(y), 1)
    if slope <= 0:
        raise FitError("the square root of the current falls with the gate voltage")
    start = (slope ** 2, -offset / slope)

    def law(values, k, vt):
        return k * np.maximum(values - vt, 0.0) ** 2

    try:
        (k, vt), _ = curve_fit(law, x, y, p0=start, maxfev=2000)
    except RuntimeError as error:
        raise FitError(f"the square-law fit did not converge: {error}") from None
    if not (k > 0 and math.isfinite(vt) and 0 < vt < high):
        raise FitError(f"the square-law fit gave k = {k:.4g} A/V^2 and vt = {vt:.4g} V, which is no device")
    residual = np.sqrt(np.mean((law(x, k, vt) - y) ** 2)) / np.max(y)
    return float(k), float(vt), float(residual)


def knee_factor(gate, drain, current, k, vt):
    """Fit the triode entry factor with k and vt held; points are flat arrays of equal length."""
    gate = finite(gate, "the gate voltages")
    drain = finite(drain, "the drain voltages")
    current = finite(current, "the drain currents")
    if not gate.shape == drain.shape == current.shape:
        raise FitError("the gate, drain and current arrays differ in length")
    used = gate > vt + 0.05
    if np.count_nonzero(used) < 5:
        raise FitError("fewer than five points lie above threshold for the knee fit")

    def error(knee):
        model = stack_current(gate[used] - vt, drain[used], k, knee)
        return float(np.mean((model - current[used]) ** 2))

    found = minimize_scalar(error, bounds=(0.1, 10.0), method="bounded", options={"xatol": 1e-4})
    if not found.success or not 0.1 < found.x < 10.0:
        raise FitError(f"the knee fit ended at {found.x:.4g}, at the edge of its range")
    return float(found.x)


def crossing(amplitudes, difference, reach=2.0):
    """Amplitude at which the detector difference crosses zero.

    Inside the sampled amplitudes the points are interpolated. Outside, the two nearest points are extended
    by at most reach times the sampled span, and the second value returned is True."""
    amplitudes = finite(amplitudes, "the detector amplitudes")
    difference = finite(difference, "the detector difference")
    if amplitudes.shape != difference.shape or amplitudes.size < 2:
        raise FitError("the detector needs at least two amplitudes with one difference each")
    order = np.argsort(amplitudes)
    amplitudes, difference = amplitudes[order], difference[order]
    if np.any(np.diff(difference) <= 0):
        raise FitError("the detector difference does not rise with the drain amplitude")
    if difference[0] < 0 < difference[-1]:
        return float(np.interp(0.0, difference, amplitudes)), False

    # extend the nearest two points
    near = slice(-2, None) if difference[-1] <= 0 else slice(0, 2)
    slope = (difference[near][1] - difference[near][0]) / (amplitudes[near][1] - amplitudes[near][0])
    found = float(amplitudes[near][0] - difference[near][0] / slope)
    span = amplitudes[-1] - amplitudes[0]
    if not amplitudes[0] - reach * span <= found <= amplitudes[-1] + reach * span:
        raise FitError(f"the detector difference runs from {difference[0] * 1e3:.2f} to {difference[-1] * 1e3:.2f} mV "
                       f"between {amplitudes[0]:.3f} and {amplitudes[-1]:.3f} V, and its line crosses zero at "
                       f"{found:.3f} V, over {reach:g} times that span outside")
    return found, True


def network(drain, output, load):
    """Drain impedance of one side and the share of the drain power that reaches the load.

    drain and output are the complex node voltages when 1 A is drawn from the drain."""
    drain = complex(drain)
    impedance = -drain
    if not impedance.real > 0:
        raise FitError(f"the drain impedance {impedance:.4g} ohm has no positive real part")
    efficiency = abs(complex(output)) ** 2 / load / impedance.real
    if not 0 < efficiency <= 1:
        raise FitError(f"the network passes {100 * efficiency:.1f}% of the drain power, which is no passive network")
    return impedance, efficiency
