"""Offset budget from the kit's matching constants."""
import math
import re
from pathlib import Path

import numpy as np

from .response import MeasurementError

CONSTANT = re.compile(r"^\+\s*sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def matching_constants(text):
    """Threshold matching constants in V um, by device name, from the kit's global model file."""
    constants = {name: float(value) for name, value in CONSTANT.findall(text)}
    if not constants:
        raise MeasurementError("no threshold matching constant found in the model file")
    return constants


def kit_constants(header):
    """Matching constants from the models_global file that a signoff header includes."""
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == ".include" and fields[1].endswith("models_global.spice"):
            return matching_constants(Path(fields[1].strip('"')).read_text())
    raise MeasurementError(f"{header} includes no models_global.spice")


def pair_sigma(constant, width, length):
    """Threshold sigma of the difference between two equal devices, in V."""
    if constant <= 0 or width <= 0 or length <= 0:
        raise MeasurementError("matching constant, width and length must be positive")
    return math.sqrt(2) * constant / math.sqrt(width * length)


def input_referred(constant, width, length, gm, gm_input):
    """A pair's threshold sigma referred to the opamp input through its gm against the input pair's."""
    if gm <= 0 or gm_input <= 0:
        raise MeasurementError("transconductances must be positive")
    return pair_sigma(constant, width, length) * gm / gm_input


def total(contributions):
    """Root-sum-square of independent contributions."""
    values = np.asarray(list(contributions), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError("contributions must be finite, non-negative and not empty")
    return float(np.sqrt(np.sum(values ** 2)))


def sample_sigma(values):
    """Standard deviation of mismatch samples, with Bessel's correction."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasurementError("a sigma needs three finite samples or more")
    return float(np.std(values, ddof=1))
