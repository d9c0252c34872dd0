"""Loop gain from the two runs of a Tian probe, and its phase margin."""
import numpy as np

from .response import MeasurementError


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T from the voltage-injection run (v1, i1) and the current-injection run (v2, i2).

    The probe is a series source `vprobe DRIVE LOAD dc 0 ac 1` (run 1) and a current source
    `iprobe 0 DRIVE ac 1` (run 2), with DRIVE on the amplifier's side of the break. v is v(DRIVE) and
    i is i(vprobe) in each run. T is positive at low frequency for a negative-feedback loop.
    """
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    if not (v1.shape == i1.shape == v2.shape == i2.shape) or v1.ndim != 1 or len(v1) < 2:
        raise MeasurementError("the two Tian runs need equal-length vectors")
    if not all(np.all(np.isfinite(x)) for x in (v1, i1, v2, i2)):
        raise MeasurementError("a Tian run holds a value that is not finite")
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(freq, gain):
    """Worst phase margin in degrees over the falls of |T| through 1, and the frequency of that fall.

    Each margin is 180 degrees plus the phase of T there, folded into -180 to 180 degrees, so a loop
    of the wrong sign shows a negative margin. Loops through other integrators make the phase at low
    frequency anything, so only the crossovers count.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.shape != gain.shape or len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("loop gain needs rising frequencies and one value each")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("loop gain holds a value that is zero or not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below one at the lowest frequency; no crossover")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0] + 1
    if len(falls) == 0:
        raise MeasurementError("loop gain never falls below one")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    worst = None
    for k in falls:
        share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
        crossover = float(np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1]))))
        margin = 180.0 + phase[k - 1] + share * (phase[k] - phase[k - 1])
        margin = (margin + 180.0) % 360.0 - 180.0
        if worst is None or margin < worst[0]:
            worst = (float(margin), crossover)
    return worst
