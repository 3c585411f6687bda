# Parameter fits of the class-C model

import math

import numpy as np
import pytest

from model.fit import FitError, crossing, knee_factor, network, square_law, stack_current


def test_square_law_fitted_back():
    print("fit: a known square law comes back from its own curve")
    gate = np.arange(0, 1.4 + 1e-9, 0.01)
    current = 0.31 * np.maximum(gate - 0.57, 0.0) ** 2
    k, vt, residual = square_law(gate, current, 0.5, 1.2)
    assert k == pytest.approx(0.31, rel=1e-4)
    assert vt == pytest.approx(0.57, abs=1e-4)
    assert residual < 1e-4


def test_square_law_ignores_the_tail_below_threshold():
    print("fit: a sub-threshold tail a thousand times below the peak does not move the fit")
    gate = np.arange(0, 1.4 + 1e-9, 0.01)
    current = 0.25 * np.maximum(gate - 0.6, 0.0) ** 2 + 1e-7 * np.exp((gate - 0.6) / 0.04).clip(max=1.0)
    k, vt, _ = square_law(gate, current, 0.5, 1.2)
    assert k == pytest.approx(0.25, rel=0.02)
    assert vt == pytest.approx(0.6, abs=0.005)


@pytest.mark.parametrize("garble", ["nan", "short", "flat", "falling", "empty range"])
def test_square_law_rejects_garbled_input(garble):
    print(f"fit: the square law must refuse {garble} input")
    gate = np.arange(0, 1.4 + 1e-9, 0.01)
    current = 0.3 * np.maximum(gate - 0.55, 0.0) ** 2
    low, high = 0.5, 1.2
    if garble == "nan":
        current[70] = np.nan
    elif garble == "short":
        current = current[:-3]
    elif garble == "flat":
        current = np.zeros_like(gate)
    elif garble == "falling":
        gate = gate[::-1]
    else:
        low, high = 1.2, 0.5
    with pytest.raises(FitError):
        square_law(gate, current, low, high)


def test_knee_fitted_back():
    print("fit: a known triode entry comes back from a grid of curves")
    gate, drain = np.meshgrid(np.arange(0.4, 1.3, 0.02), np.arange(0.05, 1.8, 0.05))
    current = stack_current(gate - 0.58, drain, 0.27, 1.45)
    assert knee_factor(gate.ravel(), drain.ravel(), current.ravel(), 0.27, 0.58) == pytest.approx(1.45, rel=1e-3)


def test_knee_rejects_garbled_input():
    print("fit: the knee must refuse unequal arrays and a sweep that never conducts")
    gate = np.linspace(0.4, 1.2, 20)
    with pytest.raises(FitError):
        knee_factor(gate, gate[:-1], gate, 0.3, 0.55)
    with pytest.raises(FitError):
        knee_factor(gate * 0.1, gate, gate, 0.3, 0.55)


def test_stack_current_is_continuous_at_the_knee():
    print("fit: the first-order law joins saturation at the knee and is zero at zero drain")
    overdrive, knee, k = 0.4, 1.5, 0.3
    assert stack_current(overdrive, knee * overdrive, k, knee) == pytest.approx(k * overdrive ** 2)
    assert stack_current(overdrive, knee * overdrive * (1 - 1e-9), k, knee) == pytest.approx(k * overdrive ** 2)
    assert stack_current(overdrive, 0.0, k, knee) == 0.0
    assert stack_current(-0.1, 1.0, k, knee) == 0.0


@pytest.mark.parametrize("order", ["rising", "reversed"])
def test_detector_crossing(order):
    print(f"fit: the detector's zero crossing, amplitudes given {order}")
    amplitudes = np.array([1.0, 1.2, 1.45])
    difference = 0.15 * (amplitudes - 1.29)
    if order == "reversed":
        amplitudes, difference = amplitudes[::-1], difference[::-1]
    assert crossing(amplitudes, difference) == (pytest.approx(1.29, abs=1e-9), False)


@pytest.mark.parametrize("target", [0.7, 1.9])
def test_detector_crossing_extended(target):
    print(f"fit: a crossing at {target} V, outside the sampled amplitudes, comes from the nearest two points")
    amplitudes = np.array([1.0, 1.2, 1.45])
    difference = 0.15 * (amplitudes - target)
    assert crossing(amplitudes, difference) == (pytest.approx(target, abs=1e-9), True)


def test_detector_crossing_rejects_garbled_input():
    print("fit: a detector far from zero, falling with amplitude or holding a NaN is refused")
    with pytest.raises(FitError):
        crossing([1.0, 1.2, 1.4], [-0.03, -0.0299, -0.0298])
    with pytest.raises(FitError):
        crossing([1.0, 1.2, 1.4], [0.03, 0.0, -0.03])
    with pytest.raises(FitError):
        crossing([1.0, 1.2], [-0.01, math.nan])


def test_network_efficiency():
    print("fit: drain impedance and the share of power reaching a 50 ohm load")
    impedance = complex(71.0, -13.0)
    output = math.sqrt(0.81 * 50 * impedance.real)
    found, efficiency = network(-impedance, output, 50.0)
    assert found == impedance
    assert efficiency == pytest.approx(0.81)


def test_network_rejects_active_or_lossless_results():
    print("fit: a drain impedance with no real part, or a gain above one, is refused")
    with pytest.raises(FitError):
        network(complex(5.0, 2.0), 1.0, 50.0)
    with pytest.raises(FitError):
        network(complex(-70.0, 0.0), 100.0, 50.0)
