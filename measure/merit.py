"""In-band intercept and the filter figure of merit."""
import math
import re
from pathlib import Path

from .response import MeasurementError

REFERENCE_OHMS = 50.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise MeasurementError(f"{name} must be positive, not {value:g}")
    return value


def rms_dbm(volts_rms, ohms=REFERENCE_OHMS):
    """Power in dBm of an rms voltage across the reference resistance."""
    volts_rms = _positive("an rms voltage", volts_rms)
    return 10 * math.log10(volts_rms ** 2 / _positive("a resistance", ohms) / 1e-3)


def tone_dbm(peak, ohms=REFERENCE_OHMS):
    """Power in dBm of a sine of the given peak voltage."""
    return rms_dbm(_positive("a tone's peak voltage", peak) / math.sqrt(2), ohms)


def intercept_from_im3(amplitude, im3_dbc):
    """Input intercept, in the amplitude's units, from one tone amplitude and its IM3.

    Where IM3 rises at 2 dB per dB of the tones, the products reach the tones' level at
    amplitude * 10^(-IM3 / 40).
    """
    amplitude = _positive("a tone amplitude", amplitude)
    im3_dbc = _number("IM3", im3_dbc)
    if im3_dbc >= 0:
        raise MeasurementError(f"IM3 of {im3_dbc:g} dBc is not below the tones, so there is no intercept "
                               "to extrapolate")
    return amplitude * 10 ** (-im3_dbc / 40)


def worst(results, key="intercept"):
    """The result with the lowest intercept (or other key); the first one on a tie."""
    results = list(results)
    if not results:
        raise MeasurementError("no results to pick the worst from")
    for result in results:
        if key not in result:
            raise MeasurementError(f"a result has no {key}: {result!r}")
        _number(key, result[key])
    return min(results, key=lambda result: float(result[key]))


def intermodulation_snr_db(iip3_dbm, noise_dbm):
    """Signal-to-noise ratio at the tone level where IM3 equals the noise, in dB.

    IM3 rises 3 dB for every dB of the tones and meets them at the IIP3, so it reaches the noise
    2/3 (IIP3 - N) below the tones.
    """
    return 2 / 3 * (_number("IIP3", iip3_dbm) - _number("the noise", noise_dbm))


def figure_of_merit(power, order, bandwidth, iip3_dbm, noise_dbm):
    """Power over order, bandwidth and the intermodulation-limited SNR, in joules."""
    power = _positive("the power", power)
    bandwidth = _positive("the bandwidth", bandwidth)
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise MeasurementError(f"the filter order must be a positive whole number, not {order!r}")
    snr = intermodulation_snr_db(iip3_dbm, noise_dbm)
    return power / (order * bandwidth * 10 ** (snr / 10))


def printed_figure(log, name):
    """The one value that a bench printed on a line of its own as 'name = number'."""
    path = Path(log)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()
             if re.match(rf"{re.escape(name)}\s*=", line.strip())]
    if len(lines) != 1:
        raise MeasurementError(f"{path} prints {name} {len(lines)} times, not once")
    found = re.fullmatch(rf"{re.escape(name)}\s*=\s*({NUMBER})", lines[0])
    if not found:
        raise MeasurementError(f"{path}: unparsed line {lines[0]!r}")
    return _number(name, found.group(1))
