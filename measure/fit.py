"""Fits of the opamp model's transconductors and conductances."""
import numpy as np

from .response import MeasurementError


def _sweep(voltage, current, points=9):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or len(voltage) < points:
        raise MeasurementError(f"a sweep needs at least {points} points of equal-length voltage and current")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasurementError("a sweep holds a value that is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise MeasurementError("a sweep's voltage must rise from point to point")
    return voltage, current


def _refine(error, low, high):
    """Golden-section search for the minimum of error between two grid neighbours, on a log scale."""
    low, high = np.log(low), np.log(high)
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if error(np.exp(a)) < error(np.exp(b)):
            high = b
        else:
            low = a
    return float(np.exp((low + high) / 2))


def odd_part(voltage, current):
    """The part of a sweep that is odd about zero, on the sweep's positive half.

    Offsets and even-order terms drop out, so a pair's small mismatch does not bend the fit.
    """
    voltage, current = _sweep(voltage, current)
    if voltage[0] > -voltage[-1] * 0.999 or voltage[-1] < -voltage[0] * 0.999:
        raise MeasurementError("a sweep must be symmetric about zero")
    positive = voltage[voltage > 0]
    mirror = np.interp(-positive, voltage, current)
    return positive, (np.interp(positive, voltage, current) - mirror) / 2


def small_signal_tanh(voltage, current, span):
    """Peak current and knee voltage of i = peak * tanh(v / knee) whose first- and third-order terms
    at zero are the sweep's.

    The odd part within +-span of zero is fitted by least squares with a1 v + a3 v^3 + a5 v^5. A tanh
    has a1 = peak / knee and a3 = -a1 / (3 knee^2), so knee = sqrt(-a1 / (3 a3)) and peak = a1 knee.
    The spread is the rms distance from the whole sweep's odd part, over its largest value.
    """
    positive, odd = odd_part(voltage, current)
    inside = positive <= span
    if np.count_nonzero(inside) < 6:
        raise MeasurementError(f"fewer than 6 points of the sweep's positive half within {span:g} V of zero")
    x = positive[inside]
    a1, a3, _ = np.linalg.lstsq(np.vstack([x, x ** 3, x ** 5]).T, odd[inside], rcond=None)[0]
    if a1 <= 0:
        raise MeasurementError("the sweep's slope at zero is not positive; check the sweep's sign")
    if a3 >= 0:
        raise MeasurementError("the sweep does not compress at zero, so no tanh matches it")
    knee = float(np.sqrt(-a1 / (3 * a3)))
    peak = float(a1 * knee)
    spread = float(np.sqrt(np.mean((odd - peak * np.tanh(positive / knee)) ** 2)) / np.max(np.abs(odd)))
    return peak, knee, spread


def slope(voltage, current, span):
    """Small-signal conductance: least-squares slope of the sweep within +-span of zero."""
    voltage, current = _sweep(voltage, current, points=3)
    inside = np.abs(voltage) <= span
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than 3 points within {span:g} V of zero")
    return float(np.polyfit(voltage[inside], current[inside], 1)[0])


def drain_factor(headroom, saturation, vout):
    """Share of each side of a pair whose drains sit at +-vout/2 around a common mode.

    headroom is the source-to-drain voltage at the common mode; a side's current goes as
    tanh(vsd / saturation), and the tail current is shared in that ratio.
    """
    near = np.tanh((headroom - vout / 2) / saturation)
    far = np.tanh((headroom + vout / 2) / saturation)
    return (near - far) / (near + far)


def triode_fit(voltage, current, tail, headroom, span=0.02):
    """Saturation voltage of a pair's drain factor and the conductance left beside it.

    The sweep drives the pair's two drains apart by voltage and reads the difference of the
    currents driven into them: current = tail * drain_factor(headroom, saturation, voltage) - g * voltage.
    The slope within +-span of zero is kept exactly, so the drain factor takes only the bend.
    """
    positive, odd = odd_part(voltage, current)
    if tail <= 0 or headroom <= 0:
        raise MeasurementError("a drain factor needs a positive tail current and headroom")
    total = -slope(voltage, current, span)
    if total <= 0:
        raise MeasurementError("the sweep's conductance at zero is not positive")

    def residual(saturation):
        step = 1e-4
        pair = -tail * (drain_factor(headroom, saturation, step) - drain_factor(headroom, saturation, -step)) / (2 * step)
        conductance = total - pair
        model = tail * drain_factor(headroom, saturation, positive) - conductance * positive
        return float(np.sum((model - odd) ** 2)), conductance

    # A wide drain factor can stand in for more than the whole conductance, so only saturation
    # voltages that leave a positive conductance beside it are candidates.
    saturations = np.geomspace(headroom / 100, headroom * 10, 300)
    errors = [error if conductance > 0 else np.inf
              for error, conductance in map(residual, saturations)]
    best = int(np.argmin(errors))
    if not np.isfinite(errors[best]):
        raise MeasurementError("the conductance beside the drain factor is not positive")
    if best in (0, len(saturations) - 1) or not np.all(np.isfinite(errors[best - 1:best + 2])):
        raise MeasurementError("the saturation voltage lies at the edge of its search")
    saturation = _refine(lambda saturation: residual(saturation)[0], saturations[best - 1],
                         saturations[best + 1])
    error, conductance = residual(saturation)
    return saturation, conductance, float(np.sqrt(error / len(positive)) / np.max(np.abs(odd)))
